"""supply bench: supply current enabled and powered down, from a transient.

Reads supply.dat (columns time, idd = current drawn from vdd in A, en = v(en)/vdd). Each span over
which en holds still is judged by the time-weighted mean of idd over its second half. The active
figure is that of the longest span with en = 1; the powered-down figure is the worst of the spans
with en = 0, each of which is printed in time order too.
Prints idd_active_ma, idd_pd_ua and idd_pd_ua_1, idd_pd_ua_2, ...
Run: python3 -m measure.supply [RUN_FOLDER]
"""
import os

from measure.common import MeasureError, emit, main, read_table, segments, tmean


def supply(t, idd, en):
    """The active current and the list of powered-down currents, in time order."""
    active, longest, down = None, 0.0, []
    for val, i0, i1 in segments(en):
        a, b = t[i0], t[i1 - 1]
        if val == 1 and b - a > longest:
            longest = b - a
            active = tmean(t, idd, (a + b) / 2, b)
        elif val == 0:
            down.append(tmean(t, idd, (a + b) / 2, b))
    if active is None or not down:
        raise MeasureError("the record needs a span with en = 1 and one with en = 0")
    return active, down


def run(folder):
    d = read_table(os.path.join(folder, "supply.dat"), ["time", "idd", "en"])
    active, down = supply(d["time"], d["idd"], d["en"])
    emit("idd_active_ma", active * 1e3)
    for k, value in enumerate(down, start=1):
        emit(f"idd_pd_ua_{k}", value * 1e6)
    emit("idd_pd_ua", max(down) * 1e6)


if __name__ == "__main__":
    main(run)
