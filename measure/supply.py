"""supply bench: supply current enabled and powered down, from a transient.

Reads supply.dat (columns time, idd = current drawn from vdd in A, en = v(en)/vdd). The active
figure is the time-weighted mean of idd over the second half of the last span with en = 1; the
powered-down figure the same over the last span with en = 0.
Prints idd_active_ma and idd_pd_ua.
Run: python3 -m measure.supply [RUN_FOLDER]
"""
import os

from measure.common import MeasureError, emit, main, read_table, segments, tmean


def supply(t, idd, en):
    spans = {1: None, 0: None}
    for val, i0, i1 in segments(en):
        if val in spans:
            spans[val] = (t[i0], t[i1 - 1])
    if spans[1] is None or spans[0] is None:
        raise MeasureError("the record needs a span with en = 1 and one with en = 0")
    out = {}
    for val, (a, b) in spans.items():
        out[val] = tmean(t, idd, (a + b) / 2, b)
    return out[1], out[0]


def run(folder):
    d = read_table(os.path.join(folder, "supply.dat"), ["time", "idd", "en"])
    act, pd = supply(d["time"], d["idd"], d["en"])
    emit("idd_active_ma", act * 1e3)
    emit("idd_pd_ua", pd * 1e6)


if __name__ == "__main__":
    main(run)
