"""settle bench: worst settling time after an adjacent gain-code change.

Reads settle.dat (columns time, vod = voutp - voutn, gain = the code on the gain pins). Each
change of the gain code between stable codes (held >= 50 ns) starts a record that ends at the next
change; 'final' is the mean of the record's last tenth, and the settling time is the time from the
change until vod stays within 1% of |final| (measure.common.settle_time). A negative code marks
a stretch that is not a gain setting (the bench swaps retained trim codes there): changes into or
out of it are not measured. Every other change must be adjacent (one code up or down).
Prints settle_ns (the worst), settle_from and settle_to (its codes) and changes (how many).
Run: python3 -m measure.settle [RUN_FOLDER]
"""
import os

from measure.common import MeasureError, emit, main, read_table, settle_time, stable_segments


def settling(t, vod, gain, min_hold=50e-9):
    segs = stable_segments(t, gain, min_hold)
    if len(segs) < 2:
        raise MeasureError("no gain change in the record")
    worst = None
    n = 0
    for prev, cur in zip(segs, segs[1:]):
        if prev[0] < 0 or cur[0] < 0:
            continue
        n += 1
        if abs(cur[0] - prev[0]) != 1:
            raise MeasureError(f"change {prev[0]} -> {cur[0]} is not adjacent")
        t0 = t[prev[2]]                 # first sample after the old code stopped holding
        t1 = t[cur[2] - 1]
        ts, _ = settle_time(t, vod, t0, t1)
        if worst is None or ts > worst[0]:
            worst = (ts, prev[0], cur[0])
    if worst is None:
        raise MeasureError("no measurable gain change in the record")
    return worst, n


def run(folder):
    d = read_table(os.path.join(folder, "settle.dat"), ["time", "vod", "gain"])
    (ts, a, b), n = settling(d["time"], d["vod"], d["gain"])
    emit("settle_ns", ts * 1e9)
    emit("settle_from", a)
    emit("settle_to", b)
    emit("changes", n)


if __name__ == "__main__":
    main(run)
