"""bw bench: -3 dB bandwidth at 28 dB.

Reads bw.dat (columns frequency, mag: |vout/vin| from the pins). The reference is the gain at the
lowest frequency; the bandwidth is the first frequency where the gain falls below it by 3.0103 dB,
interpolated linearly in log-frequency and dB between the two points around it.
Run: python3 -m measure.bw [RUN_FOLDER]
"""
import math
import os

from measure.common import MeasureError, emit, main, read_table


def bandwidth(freq, mag):
    if any(m <= 0 for m in mag):
        raise MeasureError("a gain magnitude is not positive")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies do not rise")
    ref = 20 * math.log10(mag[0])
    target = ref - 10 * math.log10(2)
    db = [20 * math.log10(m) for m in mag]
    for i in range(1, len(freq)):
        if db[i] < target:
            f0, f1 = math.log10(freq[i - 1]), math.log10(freq[i])
            x = (target - db[i - 1]) / (db[i] - db[i - 1])
            return 10 ** (f0 + x * (f1 - f0))
    raise MeasureError(f"the gain never falls 3 dB below {ref:.2f} dB up to {freq[-1]:.3g} Hz")


def run(folder):
    t = read_table(os.path.join(folder, "bw.dat"), ["frequency", "mag"])
    emit("bw_mhz", bandwidth(t["frequency"], t["mag"]) / 1e6)
    emit("gain28_db", 20 * math.log10(t["mag"][0]))


if __name__ == "__main__":
    main(run)
