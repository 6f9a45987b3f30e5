"""Code steps of the five trim DACs."""
import os

from measure.common import MeasureError, emit, main, read_table

DACS = ("t1", "t2", "tb", "d1", "d2")
CODES = 128
MID = 63


def code_currents(d):
    # check the sweep covers every code once, in order
    codes = d["code"]
    if len(codes) != CODES:
        raise MeasureError(f"{len(codes)} codes, expected {CODES}")
    for k, c in enumerate(codes):
        if abs(c - k) > 1e-6:
            raise MeasureError(f"row {k} holds code {c:g}")
    return {name: d[f"i_{name}"] for name in DACS}


def steps(currents):
    """LSB (full scale / 127, signed) and each code step in LSB."""
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("full scale is zero")
    return lsb, [(b - a) / lsb for a, b in zip(currents, currents[1:])]


def worst_step(step_lsb):
    """The step farthest from 1 LSB, as (step, lower code)."""
    k = max(range(len(step_lsb)), key=lambda i: abs(step_lsb[i] - 1))
    return step_lsb[k], k


def figures(d):
    """Every figure of one run, by name."""
    out = {}
    mid_err, worst_err = [], []
    for name, cur in code_currents(d).items():
        lsb, st = steps(cur)
        w, wk = worst_step(st)
        out[f"{name}_lsb_na"] = lsb * 1e9
        out[f"{name}_worst_step_lsb"] = w
        out[f"{name}_worst_step_code"] = wk
        out[f"{name}_mid_step_lsb"] = st[MID]
        out[f"{name}_vout_min_v"] = min(d[f"v_{name}p"] + d[f"v_{name}n"])
        mid_err.append(abs(st[MID] - 1))
        worst_err.append(abs(w - 1))
    out["mid_step_err_lsb"] = max(mid_err)
    out["worst_step_err_lsb"] = max(worst_err)
    return out


def run(folder):
    cols = ["code"] + [f"i_{n}" for n in DACS] + [f"v_{n}{s}" for n in DACS for s in "pn"]
    d = read_table(os.path.join(folder, "dac_steps.dat"), cols)
    for name, value in figures(d).items():
        emit(name, value)


if __name__ == "__main__":
    main(run)
