"""stage1 bench figures

The deck prints `gdb_K = G` and `rin_K = R` for K = 0 and 14: the gain in dB at 100 kHz from stage
1's input pins to its outputs, and the differential input resistance in ohm, with the K dB tap
selected. err_db = max over K of |G_K - K|. rin_step_db is how much the attenuation of the
specified source (1 kohm in each leg) changes from the 0 dB tap to the 14 dB tap, which a gain
step from the source EMF sees on top of the step from the pins.
Run: python3 -m measure.stage1 [RUN_FOLDER]
"""
import math
import os

from measure.common import MeasureError, emit, main, read_log_values
from measure.gain import gain_error

TAPS = (0, 14)
SOURCE_OHM = 2000.0


def tap_error(gains_db):
    """gains_db: {tap in dB: measured dB}; both taps must be there."""
    return gain_error(gains_db, TAPS)


def source_loss_db(rin_ohm):
    """Attenuation in dB (negative) of a differential input resistance fed from the source."""
    if not rin_ohm > 0:
        raise MeasureError(f"input resistance {rin_ohm} ohm is not positive")
    return 20 * math.log10(rin_ohm / (rin_ohm + SOURCE_OHM))


def rin_step(rin_by_tap):
    """rin_by_tap: {tap in dB: ohm}; the source's attenuation at 14 dB less that at 0 dB."""
    missing = [k for k in TAPS if k not in rin_by_tap]
    if missing:
        raise MeasureError(f"no input resistance for taps {missing}")
    return source_loss_db(rin_by_tap[14]) - source_loss_db(rin_by_tap[0])


def run(folder):
    names = [f"gdb_{k}" for k in TAPS] + [f"rin_{k}" for k in TAPS]
    vals = read_log_values(os.path.join(folder, "run.log"), names)
    emit("err_db", tap_error({k: vals[f"gdb_{k}"] for k in TAPS}))
    rin = {k: vals[f"rin_{k}"] for k in TAPS}
    step = rin_step(rin)
    for k in TAPS:
        emit(f"rin_{k}db_kohm", rin[k] / 1000)
    emit("rin_step_db", step)


if __name__ == "__main__":
    main(run)
