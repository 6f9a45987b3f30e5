"""Output offset with held trim codes"""
from measure.common import MeasureError, read_table, stable_segments, tmean

COLS = ["time", "vod", "gain", "cm"]
GAINS = (0, 14, 28)

# window at the end of each gain's span, and what the run must show
WINDOW = 0.2
MIN_SPAN = 1e-6
CM_RANGE = (0.35, 0.65)

# logic pin records: name prefix, and how far from 0 or 1 of vdd a level may sit
PIN_PREFIX = "pin_"
LEVEL_TOLERANCE = 0.1


def offsets(d, share=WINDOW, min_span=MIN_SPAN):
    """Mean vod (V) over the last `share` of the last span at each gain, by gain."""
    t = d["time"]

    # find the last held span of each gain code
    spans = {}
    for g, i0, i1 in stable_segments(t, d["gain"], 200e-9):
        spans[g] = (i0, i1)

    out = {}
    for g in GAINS:
        if g not in spans:
            raise MeasureError(f"no span at gain {g}")
        i0, i1 = spans[g]
        ta, tb = t[i0], t[i1 - 1]
        if tb - ta < min_span:
            raise MeasureError(f"gain {g}: span of {(tb - ta) * 1e9:.0f} ns, shorter than "
                               f"{min_span * 1e9:.0f} ns")
        wa = tb - share * (tb - ta)

        # refuse a window where the outputs sit off their common mode (amplifier not running)
        cms = [c for x, c in zip(t, d["cm"]) if wa <= x <= tb]
        if not cms or min(cms) < CM_RANGE[0] or max(cms) > CM_RANGE[1]:
            lo, hi = (min(cms), max(cms)) if cms else (float("nan"), float("nan"))
            raise MeasureError(f"gain {g}: output common mode {lo:.3f} to {hi:.3f} of vdd in "
                               f"the window, outside {CM_RANGE}")
        out[g] = tmean(t, d["vod"], wa, tb)
    return out


def worst(offs):
    """The largest |offset| of a set of offsets."""
    if not offs:
        raise MeasureError("no offsets")
    return max(abs(v) for v in offs.values())


def read(path):
    return offsets(read_table(path, COLS))


def levels_at(table, pins, t):
    """Logic levels (0/1) of the pins at the last record point at or before t; a pin between
    the levels is an error."""
    times = table["time"]
    at = [i for i, x in enumerate(times) if x <= t]
    if not at or times[-1] < t:
        raise MeasureError(f"the pin record does not cover {t * 1e6:.3f} us")
    i = at[-1]
    out = {}
    for p in pins:
        v = table[f"{PIN_PREFIX}{p}"][i]
        if abs(v) <= LEVEL_TOLERANCE:
            out[p] = 0
        elif abs(v - 1) <= LEVEL_TOLERANCE:
            out[p] = 1
        else:
            raise MeasureError(f"pin {p} at {v:.3f} of vdd at {t * 1e6:.3f} us")
    return out


def code_of(levels, name):
    return sum(levels[f"{name}{b}"] << b for b in range(7))


def check_codes(levels, codes, gain):
    """The pins at a gain carry the calibration's codes (d2 checked where its code was read,
    0 and 28 dB) with every short open."""
    names = ["tb", "t2", "t1", "d1"]
    expect = {n: codes[n] for n in names}
    if gain == 0:
        expect["d2"] = codes["d2_0"]
    elif gain == 28:
        expect["d2"] = codes["d2_1"]
    for n, c in expect.items():
        if code_of(levels, n) != c:
            raise MeasureError(f"gain {gain}: pins carry {n} code {code_of(levels, n)}, "
                               f"the calibration gave {c}")
    closed = [s for s in ("sh1", "sh2", "shb") if levels[s]]
    if closed:
        raise MeasureError(f"gain {gain}: shorts {closed} closed after the calibration")
