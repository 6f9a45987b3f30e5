"""Reading ngspice `wrdata` tables (with `set wr_singlescale` and `set wr_vecnames`) and printing
figures. Every defect of an input is an error: a missing file, a missing column, a non-number, a
ragged or empty table."""
import math
import os
import sys


class MeasureError(Exception):
    """The input can't give the figure."""


def run_dir(argv):
    """The run folder: the first argument, else $SIGNOFF_DIR, else the current folder."""
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", ".")


def read_table(path, columns):
    """Columns of a wrdata file as lists of floats, by header name. Names in `columns` must all be
    present; a name that appears twice (a complex vector) is refused."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names} (complex data?)")
    idx = {}
    for c in columns:
        if c not in names:
            raise MeasureError(f"{path}: no column '{c}' (has {names})")
        idx[c] = names.index(c)
    out = {c: [] for c in columns}
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{n}: {len(row)} fields, header has {len(names)}")
        for c, i in idx.items():
            try:
                v = float(row[i])
            except ValueError:
                raise MeasureError(f"{path}:{n}: '{row[i]}' is not a number") from None
            if not math.isfinite(v):
                raise MeasureError(f"{path}:{n}: '{row[i]}' is not finite")
            out[c].append(v)
    if len(out[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return out


def read_log_values(path, names):
    """The last value printed as `name = number` for each name in a log; a missing one is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path) as f:
        for ln in f:
            if "=" not in ln:
                continue
            key, _, val = ln.partition("=")
            key = key.strip()
            if key in names:
                try:
                    found[key] = float(val.split()[0])
                except (ValueError, IndexError):
                    raise MeasureError(f"{path}: '{ln.strip()}' has no number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {missing}")
    return found


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    print(f"{name} = {value:.6g}")


def main(fn):
    """Run fn(run_folder); any MeasureError ends the program with exit 2 and its message."""
    try:
        fn(run_dir(sys.argv))
    except MeasureError as e:
        print(f"measure error: {e}", file=sys.stderr)
        print(f"measure error: {e}")
        sys.exit(2)


def mean(xs):
    if not xs:
        raise MeasureError("mean of nothing")
    return sum(xs) / len(xs)


def segments(key):
    """Spans over which the rounded (integer) value of `key` holds still: (value, i0, i1), i1 excluded."""
    out = []
    start, cur = 0, round(key[0])
    for i in range(1, len(key)):
        v = round(key[i])
        if v != cur:
            out.append((cur, start, i))
            start, cur = i, v
    out.append((cur, start, len(key)))
    return out


def stable_segments(t, key, min_dur):
    """Segments of `key` (rounded to integers) that hold for at least min_dur seconds; shorter
    ones (edges passing through other values) are dropped. (value, i0, i1), i1 excluded."""
    return [s for s in segments(key) if t[s[2] - 1] - t[s[1]] >= min_dur]


def tmean(t, v, ta, tb):
    """Time-weighted mean of v over [ta, tb] (trapezoids over the samples inside)."""
    if tb <= ta:
        raise MeasureError(f"empty window [{ta:.4g}, {tb:.4g}]")
    pts = [(x, y) for x, y in zip(t, v) if ta <= x <= tb]
    if len(pts) < 2:
        raise MeasureError(f"fewer than two samples in [{ta:.4g}, {tb:.4g}]")
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def settle_time(t, v, t0, t1, share=0.01):
    """Time from t0 until v stays within share * |final| of final, where final is the mean of the
    last tenth of the record [t0, t1]. If v is outside the band at the record's last sample, the
    whole record length is returned (not settled within it), and so it is if v strays outside the
    band anywhere in the last tenth, which then can't stand for the final value."""
    ta = t1 - (t1 - t0) / 10
    final = tmean(t, v, ta, t1)
    band = share * abs(final)
    if band == 0:
        raise MeasureError("final value 0: no band to settle into")
    if any(abs(y - final) > band for x, y in zip(t, v) if ta <= x <= t1):
        return t1 - t0, final
    last_out = None
    for x, y in zip(t, v):
        if t0 <= x <= t1 and abs(y - final) > band:
            last_out = x
    if last_out is None:
        return 0.0, final
    return last_out - t0, final
