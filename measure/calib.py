"""calib bench: output offset and step gain after the whole circuit's own calibration.

Reads calib.dat, columns:
  time; vod = voutp - voutn; vid = vinp - vinn (at the pins); gain = the code on the gain pins;
  step = 1 while the 20 mV input step is applied (0 otherwise); caldone = v(cal_done)/vdd;
  sh1 sh2 shb = the short controls / vdd; vn1 vn2 vnb = the differential voltage across each short;
  ctb ct2 ct1 cd1 cd2 = the codes on the five DACs' bit lines (sum of 2^k v(bit k)/vdd).
After cal_done first rises, each gain 0, 14 and 28 must appear with step 0 and then step 1, each
held >= 200 ns. Over the last 30% of each such span: offset = mean vod at step 0; the step gain is
(mean vod at step 1 - mean vod at step 0) / (the same of vid), from the pins.
Prints offset_mv (worst |offset| of the three gains), gain_err_db (worst |gain - nominal|), the
offset and gain at each, the final codes (d2_0 seen at 0 dB, d2_1 at 28 dB), end_codes (how many
final codes sit at 0 or 127), and short1_mv, short2_mv, shortb_mv: the largest |voltage| across
each short while it was closed during the calibration (from 100 ns after it closed).
Run: python3 -m measure.calib [RUN_FOLDER]
"""
import math
import os

from measure.common import MeasureError, emit, main, read_table, stable_segments, tmean

COLS = ["time", "vod", "vid", "gain", "step", "caldone", "sh1", "sh2", "shb",
        "vn1", "vn2", "vnb", "ctb", "ct2", "ct1", "cd1", "cd2"]
GAINS = (0, 14, 28)


def last_part(t, i0, i1, share=0.3):
    a, b = t[i0], t[i1 - 1]
    return b - share * (b - a), b


def short_voltages(d, done_i):
    t = d["time"]
    out = {}
    for sh, vn in (("sh1", "vn1"), ("sh2", "vn2"), ("shb", "vnb")):
        worst, closed_at = None, None
        for i in range(done_i):
            if d[sh][i] >= 0.5:
                if closed_at is None:
                    closed_at = t[i]
                if t[i] - closed_at >= 100e-9:
                    worst = max(worst or 0.0, abs(d[vn][i]))
            else:
                closed_at = None
        if worst is None:
            raise MeasureError(f"{sh} never closed for 100 ns during the calibration")
        out[sh] = worst
    return out


def analyse(d):
    t = d["time"]
    done = [i for i, x in enumerate(d["caldone"]) if x >= 0.5]
    if not done:
        raise MeasureError("cal_done never rose")
    i_done = done[0]
    tail = {k: v[i_done:] for k, v in d.items()}
    key = [10 * g + s for g, s in zip(tail["gain"], tail["step"])]
    spans = {}
    for val, i0, i1 in stable_segments(tail["time"], key, 200e-9):
        spans[val] = (i0, i1)               # the last span of each (gain, step) pair
    res = {}
    for g in GAINS:
        for s in (0, 1):
            if 10 * g + s not in spans:
                raise MeasureError(f"no span at gain {g} with step {s} after cal_done")
        w0 = last_part(tail["time"], *spans[10 * g])
        w1 = last_part(tail["time"], *spans[10 * g + 1])
        off = tmean(tail["time"], tail["vod"], *w0)
        dvo = tmean(tail["time"], tail["vod"], *w1) - off
        dvi = tmean(tail["time"], tail["vid"], *w1) - tmean(tail["time"], tail["vid"], *w0)
        if dvi == 0 or dvo / dvi <= 0:
            raise MeasureError(f"gain {g}: step response {dvo:.3g} V for {dvi:.3g} V in")
        res[g] = (off, 20 * math.log10(dvo / dvi), w0, w1)
    codes = {}
    for name, col in (("tb", "ctb"), ("t2", "ct2"), ("t1", "ct1"), ("d1", "cd1")):
        codes[name] = tail[col][-1]
    for name, g in (("d2_0", 0), ("d2_1", 28)):
        i = max(j for j, x in enumerate(tail["time"]) if x <= res[g][2][1])
        codes[name] = tail["cd2"][i]
    for k, v in codes.items():
        if abs(v - round(v)) > 0.05:
            raise MeasureError(f"code {k} = {v:.3f} is not a whole number")
        codes[k] = round(v)
    return res, codes, short_voltages(d, i_done)


def run(folder):
    d = read_table(os.path.join(folder, "calib.dat"), COLS)
    res, codes, shorts = analyse(d)
    emit("offset_mv", max(abs(res[g][0]) for g in GAINS) * 1e3)
    emit("gain_err_db", max(abs(res[g][1] - g) for g in GAINS))
    for g in GAINS:
        emit(f"offset_{g}db_mv", res[g][0] * 1e3)
        emit(f"gain_{g}db", res[g][1])
    for k, v in codes.items():
        emit(f"code_{k}", v)
    emit("end_codes", sum(1 for v in codes.values() if v in (0, 127)))
    emit("short1_mv", shorts["sh1"] * 1e3)
    emit("short2_mv", shorts["sh2"] * 1e3)
    emit("shortb_mv", shorts["shb"] * 1e3)


if __name__ == "__main__":
    main(run)
