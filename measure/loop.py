"""loop bench: phase margin of every opamp loop.

Differential loops, by Middlebrook's double injection (Tian's form) at a break between an ota's
outputs and its feedback strings. The deck writes, per loop X:
  loop_X_v.dat  frequency vo_re vo_im vf_re vf_im   voltage injection: differential voltages on the
                                                     ota side (vo) and on the string side (vf)
  loop_X_i.dat  frequency ir_re ir_im               current injection of 1 (differential): the part
                                                     that flows into the ota's outputs
  Tv = -vo/vf,  Ti = ir/(1 - ir),  T = (Tv Ti - 1)/(Tv + Ti + 2).
Common-mode loops, from the closed-loop response H of the output common mode to the opamp's
common-mode reference (the CMFB amplifier compares the sensed output with it, so H = T/(1+T)):
  loop_X_h.dat  frequency h_re h_im                 T = H/(1 - H).
Phase margin = 180 deg + phase(T) where |T| first falls through 1 (phase unwrapped from the
lowest frequency, where T must be above 1 with its phase within 90 deg of 0).
Prints pm_X for each loop found and pm_deg, the worst.
Run: python3 -m measure.loop [RUN_FOLDER]
"""
import cmath
import glob
import math
import os
import re

from measure.common import MeasureError, emit, main, read_table


def tian(vo, vf, ir):
    out = []
    for a, b, c in zip(vo, vf, ir):
        if b == 0 or c == 1:
            raise MeasureError("degenerate injection data")
        tv = -a / b
        ti = c / (1 - c)
        out.append((tv * ti - 1) / (tv + ti + 2))
    return out


def from_closed_loop(h):
    out = []
    for x in h:
        if x == 1:
            raise MeasureError("H = 1: loop gain infinite")
        out.append(x / (1 - x))
    return out


def phase_margin(freq, t):
    """Phase margin in degrees of the loop gain t (complex list) over rising freq."""
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies do not rise")
    mag = [abs(x) for x in t]
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at {freq[0]:.3g} Hz: no loop gain to cross")
    ph = [math.degrees(cmath.phase(x)) for x in t]
    if abs(ph[0]) > 90:
        raise MeasureError(f"phase {ph[0]:.1f} deg at {freq[0]:.3g} Hz: positive feedback or a wrong break")
    un = [ph[0]]
    for p in ph[1:]:
        d = p - un[-1]
        d -= 360 * round(d / 360)
        un.append(un[-1] + d)
    for i in range(1, len(freq)):
        if mag[i] <= 1 < mag[i - 1]:
            m0, m1 = math.log10(mag[i - 1]), math.log10(mag[i])
            x = m0 / (m0 - m1)
            return 180 + un[i - 1] + x * (un[i] - un[i - 1])
    raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:.3g} Hz")


def cplx(tab, name):
    return [complex(r, i) for r, i in zip(tab[name + "_re"], tab[name + "_im"])]


def loop_margins(folder):
    pms = {}
    for vpath in sorted(glob.glob(os.path.join(folder, "loop_*_v.dat"))):
        name = re.match(r"loop_(.+)_v\.dat", os.path.basename(vpath)).group(1)
        v = read_table(vpath, ["frequency", "vo_re", "vo_im", "vf_re", "vf_im"])
        i = read_table(os.path.join(folder, f"loop_{name}_i.dat"), ["frequency", "ir_re", "ir_im"])
        if v["frequency"] != i["frequency"]:
            raise MeasureError(f"loop {name}: the two runs' frequencies differ")
        pms[name] = phase_margin(v["frequency"], tian(cplx(v, "vo"), cplx(v, "vf"), cplx(i, "ir")))
    for hpath in sorted(glob.glob(os.path.join(folder, "loop_*_h.dat"))):
        name = re.match(r"loop_(.+)_h\.dat", os.path.basename(hpath)).group(1)
        h = read_table(hpath, ["frequency", "h_re", "h_im"])
        pms[name] = phase_margin(h["frequency"], from_closed_loop(cplx(h, "h")))
    return pms


EXPECTED = ["dm1", "dm2", "dmb", "cm1", "cm2", "cmb"]


def run(folder):
    pms = loop_margins(folder)
    missing = [n for n in EXPECTED if n not in pms]
    if missing:
        raise MeasureError(f"no data for loops {missing}")
    for n in EXPECTED:
        emit(f"pm_{n}", pms[n])
    emit("pm_deg", min(pms.values()))


if __name__ == "__main__":
    main(run)
