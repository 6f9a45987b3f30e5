"""stage1 bench: stage 1 alone, worst |gain - nominal| at its 0 and 14 dB taps.

The deck prints `gdb_K = G` for K = 0 and 14: the gain in dB at 100 kHz from stage 1's input pins
to its outputs with the K dB tap selected. err_db = max over K of |G_K - K|.
Run: python3 -m measure.stage1 [RUN_FOLDER]
"""
import os

from measure.common import emit, main, read_log_values
from measure.gain import gain_error

TAPS = (0, 14)


def tap_error(gains_db):
    """gains_db: {tap in dB: measured dB}; both taps must be there."""
    return gain_error(gains_db, TAPS)


def run(folder):
    vals = read_log_values(os.path.join(folder, "run.log"), [f"gdb_{k}" for k in TAPS])
    emit("err_db", tap_error({k: vals[f"gdb_{k}"] for k in TAPS}))


if __name__ == "__main__":
    main(run)
