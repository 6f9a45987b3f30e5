"""Decision noise at the comparator input, from .noise."""
import math
import os

from measure.common import MeasureError, emit, main, read_log_values, read_table

SETUPS = (1, 2, 3, 4, 5, 6)


def power(f, density):
    """Integral of density^2 over f, in V^2, with density^2 taken as a power of f between
    neighbouring points (exact for the slopes of poles and 1/f, so a coarse grid serves)."""
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError("frequencies do not rise")
    total = 0.0
    for a, b, x, y in zip(f, f[1:], density, density[1:]):
        low, high = x * x, y * y
        if low <= 0 or high <= 0 or a <= 0:
            total += (b - a) * (low + high) / 2
            continue
        slope = math.log(high / low) / math.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += low * a * math.log(b / a)
        else:
            total += low * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def same_grid(f, g, what):
    # check two spectra share their frequencies
    if len(f) != len(g) or any(abs(a - b) > 1e-6 * a for a, b in zip(f, g)):
        raise MeasureError(f"{what}: frequencies differ from the comparator's")


def comparator(d):
    """Preamp gain by frequency (output over input-referred density), its low-frequency value,
    and the comparator's own input-referred rms noise (V)."""
    gain = []
    for o, i in zip(d["onoise_spectrum"], d["inoise_spectrum"]):
        if i <= 0:
            raise MeasureError("comparator input noise is not positive")
        gain.append(o / i)
    g0 = gain[0]
    if g0 <= 0:
        raise MeasureError("comparator gain is not positive")
    own = math.sqrt(power(d["frequency"], d["onoise_spectrum"])) / g0
    return gain, g0, own


def vga_rms(f, density, gain, g0):
    """rms of the VGA's output noise as the comparator sees it: weighted by its preamp's gain
    relative to the low-frequency gain (V)."""
    weighted = [x * g / g0 for x, g in zip(density, gain)]
    return math.sqrt(power(f, weighted))


def poly_ratio(poly, ideal, r_poly, r_ideal):
    """Noise power per ohm of the poly resistor over that of the ideal one (1 = thermal noise)."""
    if r_poly <= 0 or r_ideal <= 0:
        raise MeasureError("resistor values not positive")
    ratios = [(p * p / r_poly) / (q * q / r_ideal) for p, q in zip(poly, ideal) if q > 0]
    if not ratios:
        raise MeasureError("ideal resistor shows no noise")
    return sum(ratios) / len(ratios)


def decision_noise(folder, setups=SETUPS):
    """The comparator's low-frequency gain and own noise (V), and for each set-up the VGA's
    noise as the comparator sees it and the total (V rms), from noise_cmp.dat and
    noise_s<k>.dat in folder."""
    cmp = read_table(os.path.join(folder, "noise_cmp.dat"),
                     ["frequency", "onoise_spectrum", "inoise_spectrum"])
    gain, g0, own = comparator(cmp)
    vga, total = {}, {}
    for k in setups:
        d = read_table(os.path.join(folder, f"noise_s{k}.dat"), ["frequency", "onoise_spectrum"])
        same_grid(cmp["frequency"], d["frequency"], f"set-up {k}")
        vga[k] = vga_rms(d["frequency"], d["onoise_spectrum"], gain, g0)
        total[k] = math.hypot(vga[k], own)
    return g0, own, vga, total


def figures(folder):
    """Every figure of one run, by name."""
    log = read_log_values(os.path.join(folder, "run.log"),
                          [f"lsb_mv_s{k}" for k in SETUPS] + ["r_poly_ohm", "r_ideal_ohm"])
    g0, own, vgas, totals = decision_noise(folder)
    out = {"cmp_gain": g0, "cmp_own_mv": own * 1e3}
    worst, worst_k = None, None
    for k in SETUPS:
        vga, total = vgas[k], totals[k]
        lsb = abs(log[f"lsb_mv_s{k}"]) * 1e-3
        if lsb == 0:
            raise MeasureError(f"set-up {k}: the trim step is zero")
        out[f"s{k}_vga_mv"] = vga * 1e3
        out[f"s{k}_total_mv"] = total * 1e3
        out[f"s{k}_lsb_mv"] = lsb * 1e3
        out[f"s{k}_noise_lsb"] = total / lsb
        if worst is None or total / lsb > worst:
            worst, worst_k = total / lsb, k
    out["noise_lsb_max"] = worst
    out["noise_lsb_max_setup"] = worst_k
    rp = read_table(os.path.join(folder, "noise_rpoly.dat"), ["frequency", "onoise_spectrum"])
    ri = read_table(os.path.join(folder, "noise_rideal.dat"), ["frequency", "onoise_spectrum"])
    out["poly_noise_ratio"] = poly_ratio(rp["onoise_spectrum"], ri["onoise_spectrum"],
                                         log["r_poly_ohm"], log["r_ideal_ohm"])
    return out


def run(folder):
    for name, value in figures(folder).items():
        emit(name, value)


if __name__ == "__main__":
    main(run)
