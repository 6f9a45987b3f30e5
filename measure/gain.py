"""gain bench: worst |gain - nominal| over the 29 steps.

The deck prints `gdb_K = G` for each code K = 0..28: the gain in dB at 100 kHz from the input pins
(vinp - vinn) to the outputs. err_db = max over K of |G_K - K|.
Run: python3 -m measure.gain [RUN_FOLDER]
"""
import os

from measure.common import MeasureError, emit, main, read_log_values

CODES = range(29)


def gain_error(gains_db, codes=CODES):
    """gains_db: {code in dB: measured dB}; every one of codes must be there."""
    missing = [k for k in codes if k not in gains_db]
    if missing:
        raise MeasureError(f"no gain for codes {missing}")
    return max(abs(gains_db[k] - k) for k in codes)


def run(folder):
    vals = read_log_values(os.path.join(folder, "run.log"), [f"gdb_{k}" for k in CODES])
    emit("err_db", gain_error({k: vals[f"gdb_{k}"] for k in CODES}))


if __name__ == "__main__":
    main(run)
