"""gain bench: worst |gain - nominal| over the 29 steps, and the worst step from the source.

The deck prints, for each code K = 0..28, `gdb_K = G`, the gain in dB at 100 kHz from the input
pins (vinp - vinn) to the outputs, and `gsdb_K = S`, the gain from the source EMF (sp - sn), whose
1 kohm legs see the input resistance of each tap.
err_db = max over K of |G_K - K|; step_err_db = max over K = 1..28 of |S_K - S_(K-1) - 1|.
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


def step_error(gains_db, codes=CODES):
    """gains_db: {code: measured dB}; worst |adjacent step - 1 dB| over the codes in order."""
    missing = [k for k in codes if k not in gains_db]
    if missing:
        raise MeasureError(f"no gain for codes {missing}")
    order = sorted(codes)
    if len(order) < 2:
        raise MeasureError("fewer than two codes: no step")
    return max(abs(gains_db[b] - gains_db[a] - (b - a)) for a, b in zip(order, order[1:]))


def run(folder):
    names = [f"gdb_{k}" for k in CODES] + [f"gsdb_{k}" for k in CODES]
    vals = read_log_values(os.path.join(folder, "run.log"), names)
    emit("err_db", gain_error({k: vals[f"gdb_{k}"] for k in CODES}))
    emit("step_err_db", step_error({k: vals[f"gsdb_{k}"] for k in CODES}))


if __name__ == "__main__":
    main(run)
