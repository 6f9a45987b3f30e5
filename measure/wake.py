"""wake bench: worst time from enable until the output is within 1% of final, codes kept.

Reads wake.dat (columns time, vod = voutp - voutn, en = v(en)/vdd, caldone = v(cal_done)/vdd,
cm = (voutp + voutn)/2/vdd). Each rising edge of en (through 0.5) while cal_done is 1 starts a
record that ends where en falls again or the data ends; 'final' is the mean of the record's last
tenth and the wake time is the time from the edge until vod stays within 1% of |final|
(measure.common.settle_time). Each span with en low after cal_done rose gives the outputs' state
in power-down: the means of vod and cm over its last tenth.
Prints wake_ns (the worst) and wakes (how many), and pd_vod_mv (the largest |vod|), pd_cm_min and
pd_cm_max (over vdd) of the power-down spans.
Run: python3 -m measure.wake [RUN_FOLDER]
"""
import os

from measure.common import MeasureError, emit, main, read_table, settle_time


def edges(t, x, rising):
    out = []
    for i in range(1, len(t)):
        if rising and x[i - 1] < 0.5 <= x[i] or not rising and x[i - 1] >= 0.5 > x[i]:
            out.append(i)
    return out


def wake_records(t, vod, en, caldone):
    """Each wake with the codes kept as (start, end, time to 1%, final): from the rising edge of
    en to the sample before it falls again, or to the end of the data."""
    ups = [i for i in edges(t, en, True) if caldone[i] >= 0.5]
    if not ups:
        raise MeasureError("no enable edge with the calibration done")
    downs = edges(t, en, False)
    out = []
    for i in ups:
        later = [j for j in downs if j > i]
        end = later[0] - 1 if later else len(t) - 1
        ts, final = settle_time(t, vod, t[i], t[end])
        out.append((t[i], t[end], ts, final))
    return out


def wake_times(t, vod, en, caldone):
    return [ts for _, _, ts, _ in wake_records(t, vod, en, caldone)]


def powerdown_levels(t, vod, cm, en, caldone):
    """(vod, cm) over the last tenth of each span with en low that starts after cal_done rose."""
    downs = [i for i in edges(t, en, False) if caldone[i] >= 0.5]
    if not downs:
        raise MeasureError("no power-down after the calibration")
    ups = edges(t, en, True)
    out = []
    for i in downs:
        later = [j for j in ups if j > i]
        end = later[0] - 1 if later else len(t) - 1
        start = t[end] - 0.1 * (t[end] - t[i])
        idx = [k for k in range(i, end + 1) if t[k] >= start]
        if len(idx) < 2:
            raise MeasureError(f"power-down span at {t[i]:.3g} s too short")
        out.append((sum(vod[k] for k in idx) / len(idx), sum(cm[k] for k in idx) / len(idx)))
    return out


def run(folder):
    d = read_table(os.path.join(folder, "wake.dat"), ["time", "vod", "en", "caldone", "cm"])
    res = wake_times(d["time"], d["vod"], d["en"], d["caldone"])
    emit("wake_ns", max(res) * 1e9)
    emit("wakes", len(res))
    levels = powerdown_levels(d["time"], d["vod"], d["cm"], d["en"], d["caldone"])
    emit("pd_vod_mv", max(abs(v) for v, _ in levels) * 1e3)
    emit("pd_cm_min", min(c for _, c in levels))
    emit("pd_cm_max", max(c for _, c in levels))


if __name__ == "__main__":
    main(run)
