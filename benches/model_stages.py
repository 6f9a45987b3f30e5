"""Stage parameters of the behavioural model, from block runs"""
import math
import os
import re

from model_deck import TAPS1, TAPS2, ModelError, ngspice
from measure.common import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = 1e3      # the bench's source leg
STRING_V = 0.2    # across each string alone
AC_TAP = 14       # tap of stages 1 and 2 in the AC run


# each block's AC drive: stage 1 from the 1 kohm legs, stages 2 and b from ideal sources, since
# an opamp's output drives them in the chain
BLOCK_RUNS = {
    "1": "stage 1 alone (stage1_core with its DACs, 1 kohm source legs, loaded by stage 2's string)",
    "1z": "stage 1 alone on its 0 dB tap (a second stage1_core, input shunt closed)",
    "2": "stage 2 alone (ladder2 and its ota with their DACs, loaded by the buffer's string)",
    "b": "buffer alone (ladderb and its ota with its DAC, 1 pF and the comparator on each output)",
    "s2": "stage 2's string alone (ladder2 between forced ends, taps open)",
    "sb": "the buffer's string alone (ladderb between forced ends)",
}


# a DAC's seven bit pins at mid-code (64)
MID_CODE = "0 0 0 0 0 0 hi"


def block_lines():
    """The three stages as separate blocks beside one bias block, each with its own AC drive,
    its own trim DACs at mid-code and its next stage's input as the load, and the strings of
    stage 2 and the buffer alone between forced ends."""
    taps2 = " ".join("hi" if t == AC_TAP else "0" for t in TAPS2)
    off2 = " ".join("0" for _ in TAPS2)
    return f"""* bias block from the chip's switched 10 uA
vhi hi 0 {{vdd}}
xcb vdd vref hi ibias 0 chip_bias
xbias ibias hi vcm vtr io1 io2 iob icmp id1 id2 itb it2 it1 vdd 0 bias

* stage 1 alone: 1 kohm legs, taps 0/14/18 by g1_0/g1_14/g1_18, input short open
v1p s1p 0 dc {{vdd/2}} ac 0.5
v1n s1n 0 dc {{vdd/2}} ac 0.5 180
r1p s1p vin1p {SOURCE:g}
r1n s1n vin1n {SOURCE:g}
vg10 g1_0 0 0
vg114 g1_14 0 {{vdd}}
vg118 g1_18 0 0
xs1 vin1p vin1n o1p o1n o1n o1p n1p n1n tp1 tn1 vtr vcm io1 g1_0 g1_14 g1_18 0 vdd 0 stage1_core
xdt1 {MID_CODE} tp1 tn1 it1 vdd 0 dac7
xdd1 {MID_CODE} n1p n1n id1 vdd 0 dac7
xl1 o1p o1n q1p q1n q1p q1n l1p l1n {taps2} 0 vdd 0 ladder2
vq1p q1p 0 {{vdd/2}}
vq1n q1n 0 {{vdd/2}}

* stage 1 again, on its 0 dB tap with its input shunt closed, for the shunt's resistance; its
* opamp takes the comparator's 10 uA line (the comparator is off here) and its trim nodes no DAC,
* which the input resistance does not see
v1zp s1zp 0 dc {{vdd/2}} ac 0.5
v1zn s1zn 0 dc {{vdd/2}} ac 0.5 180
r1zp s1zp vin1zp {SOURCE:g}
r1zn s1zn vin1zn {SOURCE:g}
xs1z vin1zp vin1zn o1zp o1zn o1zn o1zp n1zp n1zn tp1z tn1z vtr vcm icmp hi 0 0 0 vdd 0 stage1_core
xl1z o1zp o1zn q1p q1n q1p q1n l1zp l1zn {taps2} 0 vdd 0 ladder2

* stage 2 alone: ideal drive, 14 dB tap, loaded by the buffer's string
v2p in2p 0 dc {{vdd/2}} ac 0.5
v2n in2n 0 dc {{vdd/2}} ac 0.5 180
xl2 in2p in2n s2p s2n o2n o2p n2p n2n {taps2} 0 vdd 0 ladder2
xo2 s2p s2n o2p o2n tp2 tn2 vtr vcm io2 vdd 0 ota
xdt2 {MID_CODE} tp2 tn2 it2 vdd 0 dac7
xdd2 {MID_CODE} n2p n2n id2 vdd 0 dac7
xl2b o2p o2n q2p q2n q2p q2n 0 vdd 0 ladderb
vq2p q2p 0 {{vdd/2}}
vq2n q2n 0 {{vdd/2}}

* buffer alone: ideal drive, 1 pF and the comparator (powered down) on its outputs
vbp inbp 0 dc {{vdd/2}} ac 0.5
vbn inbn 0 dc {{vdd/2}} ac 0.5 180
xlb inbp inbn sbp sbn obn obp 0 vdd 0 ladderb
xob sbp sbn obp obn tpb tnb vtr vcm iob vdd 0 ota
xdtb {MID_CODE} tpb tnb itb vdd 0 dac7
cbp obp 0 1p
cbn obn 0 1p
xcmp obp obn 0 0 cmpo icmp vdd 0 comparator

* strings alone: AC 1 V across each
vtop top  0 dc {{vdd/2+{STRING_V / 2}}} ac 1
vbot bot  0 dc {{vdd/2-{STRING_V / 2}}} ac 0
va2p top a2p dc 0
va2n top a2n dc 0
vr2p r2sp 0 {{vdd/2}}
vr2n r2sn 0 {{vdd/2}}
xr2 a2p a2n r2sp r2sn bot bot r2p r2n {off2} 0 vdd 0 ladder2
vabp top abp dc 0
vabn top abn dc 0
xrb abp abn qbp qbn bot bot 0 vdd 0 ladderb
"""


def header_vdd(header):
    """The supply that the header sets (its one .param vdd line)."""
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"header has {len(found)} '.param vdd' lines, expected one")
    return float(found[0])


# overdrive for the swing: twice the supply at each stage's output, were it linear
SWING_DRIVE = {"1": ("v1p", "v1n", 2 / 5.0), "2": ("v2p", "v2n", 2 / 5.0), "b": ("vbp", "vbn", 1.0)}


def swing_lines(vdd):
    """Operating points with each block's input overdriven either way: the opamps' clipped
    differential outputs, echo lines str_sw_<stage>_<pos|neg>."""
    lines = []
    for sign, tag in ((1, "pos"), (-1, "neg")):
        for stage, (sp, sn, scale) in SWING_DRIVE.items():
            half = sign * scale * vdd / 2
            lines += [f"alter {sp} dc={vdd / 2 + half:.9g}", f"alter {sn} dc={vdd / 2 - half:.9g}"]
        lines.append("op")
        for stage, (op, on) in OUTPUTS.items():
            lines += [f"let x = v({op}) - v({on})", f'echo "str_sw_{stage}_{tag} = $&x"']
    return lines


def shunt_lines():
    """Echo lines str_sh_<side>_<i|in|n> and str_sh_vd of the AC run's first point (1 kHz), from
    the copy of stage 1 on its 0 dB tap."""
    lines = []
    for side in "pn":
        for key, expr in (("i", f"(v(s1z{side}) - v(vin1z{side})) / {SOURCE:g}"),
                          ("in", f"v(vin1z{side})"), ("n", f"v(n1z{side})")):
            lines += [f"let x = real(({expr})[0])", f'echo "str_sh_{side}_{key} = $&x"']
    lines.append("let x = real((v(vin1zp) - v(vin1zn))[0])")
    lines.append('echo "str_sh_vd = $&x"')
    return lines


def analysis_lines(vdd, swing=True):
    """The block runs: one AC sweep (strings, opamp gains and stage 1's input shunt at its first
    point, the stages' responses) and, when asked, the swing points."""
    return "\n".join(["set wr_singlescale", "set wr_vecnames", "ac dec 8 1k 1g",
                       string_prints(), ac_lines(), low_prints(), "wrdata stages_ac.dat g1 g2 gb"]
                      + shunt_lines() + (swing_lines(vdd) if swing else []))


def nominal_header(header):
    """The header with the mismatch switched off, so the blocks take the corner's nominal
    devices; a header that draws no mismatch is returned as it is."""
    found = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header, re.M | re.I)
    if len(found) > 1:
        raise ModelError(f"header has {len(found)} '.param MC_MM_SWITCH' lines")
    return re.sub(r"^(\s*\.param\s+mc_mm_switch\s*=\s*)\S+", r"\g<1>0", header,
                  flags=re.M | re.I)


def deck(header, netlist, swing=True):
    """Each stage alone with its bias block, and the strings alone, at the 14 dB taps."""
    vdd = header_vdd(header)
    return f"""model stages: each stage alone and the strings alone, at the 14 dB taps
{header.rstrip()}
.include {netlist}
.include {ROOT}/benches/include/chip_bias.spice
vdd  vdd  0 {{vdd}}
vref vref 0 {{vdd}}
{block_lines()}
.option klu
.control
set num_threads=1
{analysis_lines(vdd, swing)}
.endc
.end
"""


# each string's current, its input end, R0's far end (N), its taps and its output end; stage 1's
# in its own block (current from the source leg, the string ending on the opposite opamp output)
OPPOSITE = {"p": "n", "n": "p"}
STRINGS = {
    "1": ("(v(s1{s}) - v(vin1{s})) / %g" % SOURCE, "v(vin1{s})", "v(n1{s})",
          [(t, f"v(xs1.a{t}{{s}})") for t in TAPS1], "v(o1{o})"),
    "2": ("i(va2{s})", "v(top)", "v(r2{s})", [(t, f"v(xr2.a{t}{{s}})") for t in TAPS2], "v(bot)"),
    "b": ("i(vab{s})", "v(top)", "v(xrb.nb{s})", [(None, "v(qb{s})")], "v(bot)"),
}
OUTPUTS = {"1": ("o1p", "o1n"), "2": ("o2p", "o2n"), "b": ("obp", "obn")}


def ac_lines():
    """Each stage's gain from its own input, and each opamp's gain from its summing nodes."""
    return "\n".join([
        "let g1 = mag((v(o1p) - v(o1n)) / (v(vin1p) - v(vin1n)))",
        "let g2 = mag((v(o2p) - v(o2n)) / (v(in2p) - v(in2n)))",
        "let gb = mag((v(obp) - v(obn)) / (v(inbp) - v(inbn)))",
        "let a1 = mag((v(o1p) - v(o1n)) / (v(xs1.sump) - v(xs1.sumn)))",
        "let a2 = mag((v(o2p) - v(o2n)) / (v(s2p) - v(s2n)))",
        "let ab = mag((v(obp) - v(obn)) / (v(sbp) - v(sbn)))"])


def low_prints():
    """The first point's values (1 kHz), which the model takes as DC: echo lines str_low_*."""
    lines = []
    for q in ("g1", "g2", "gb", "a1", "a2", "ab"):
        lines += [f"let x = {q}[0]", f'echo "str_low_{q} = $&x"']
    return "\n".join(lines)


def string_prints():
    """Echo lines str_<stage><side>_<i|top|n|t<tap>|bot> of the AC run's first point."""
    lines = []
    for stage, (current, top, node_n, taps, bot) in STRINGS.items():
        for side in "pn":
            named = [("i", current), ("top", top), ("n", node_n), ("bot", bot)]
            named += [(f"t{'' if t is None else t}", node) for t, node in taps]
            for key, expr in named:
                lines.append(f"let x = real(({expr.format(s=side, o=OPPOSITE[side])})[0])")
                lines.append(f'echo "str_{stage}{side}_{key} = $&x"')
    return "\n".join(lines)


def read_points(log_text, swing=True):
    """{name: value} of the deck's str_* echo lines; every expected name must be there."""
    found = {}
    for m in re.finditer(r"^(str_\w+) = (\S+)\s*$", log_text, re.M):
        try:
            value = float(m.group(2))
        except ValueError:
            raise ModelError(f"stages: '{m.group(0)}' has no number") from None
        if not math.isfinite(value):
            raise ModelError(f"stages: '{m.group(0)}' is not finite")
        found[m.group(1)] = value
    need = [f"str_low_{q}" for q in ("g1", "g2", "gb", "a1", "a2", "ab")]
    need += [f"str_sh_{side}_{k}" for side in "pn" for k in ("i", "in", "n")] + ["str_sh_vd"]
    if swing:
        need += [f"str_sw_{stage}_{tag}" for stage in OUTPUTS for tag in ("pos", "neg")]
    for stage, (_, _, _, taps, _) in STRINGS.items():
        for side in "pn":
            need += [f"str_{stage}{side}_{k}" for k in ("i", "top", "n", "bot")]
            need += [f"str_{stage}{side}_t{'' if t is None else t}" for t, _ in taps]
    missing = [n for n in need if n not in found]
    if missing:
        raise ModelError(f"stages: {len(missing)} values missing, first {missing[0]}")
    return found


def network(points, stage, tap):
    """R0 and the resistances from N to the tap and from the tap to the output end of each side
    (keys r0_p, r0_n, ...) and their means (r0, rab, rf); each drop along the string over the
    string's current (the n side carries the opposite signs)."""
    out = {}
    for side in "pn":
        def at(key):
            return points[f"str_{stage}{side}_{key}"]
        i = at("i")
        if abs(i) < 1e-15:
            raise ModelError(f"stages: string {stage}{side} carries no current ({i:g} A)")
        vt = at(f"t{'' if tap is None else tap}")
        out[f"r0_{side}"] = (at("top") - at("n")) / i
        out[f"rab_{side}"] = (at("n") - vt) / i
        out[f"rf_{side}"] = (vt - at("bot")) / i
    for key in ("r0", "rab", "rf"):
        out[key] = (out[f"{key}_p"] + out[f"{key}_n"]) / 2
    return out


def corner_frequency(freqs, gains, low):
    """The -3 dB frequency of a low-pass magnitude against its low-frequency value, interpolated
    in log f."""
    if len(freqs) < 2 or len(freqs) != len(gains):
        raise ModelError("stages: AC table too short")
    if not gains[0] > low / math.sqrt(2):
        raise ModelError("stages: the AC table starts above the -3 dB point")
    target = low / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(zip(freqs, gains), zip(freqs[1:], gains[1:])):
        if g0 >= target > g1:
            x = (g0 - target) / (g0 - g1)
            return math.exp(math.log(f0) + x * (math.log(f1) - math.log(f0)))
    raise ModelError("stages: no -3 dB point in the AC run")


def parameters(points, ac, swing=True):
    """The model's network and opamp parameters from the AC run's first point (the strings and the
    opamps' gains) and its stage responses (the -3 dB points)."""
    p = {}
    s1 = {t: network(points, "1", t) for t in TAPS1}
    s2 = {t: network(points, "2", t) for t in TAPS2}
    sb = network(points, "b", None)
    # each network value as the mean of both sides (r0_1, ...) and side by side (r0_1p, r0_1n)
    for suffix in ("", "p", "n"):
        key = f"_{suffix}" if suffix else ""
        p[f"r0_1{suffix}"] = s1[0]["r0" + key]
        p[f"r0_2{suffix}"] = s2[0]["r0" + key]
        p[f"r0_b{suffix}"] = sb["r0" + key]
        for t in TAPS1:
            p[f"rab1_{t}{suffix}"], p[f"rf1_{t}{suffix}"] = s1[t]["rab" + key], s1[t]["rf" + key]
        for t in TAPS2:
            p[f"rab2_{t}{suffix}"], p[f"rf2_{t}{suffix}"] = s2[t]["rab" + key], s2[t]["rf" + key]
        p[f"rab_b{suffix}"], p[f"rf_b{suffix}"] = sb["rab" + key], sb["rf" + key]

    # opamp gain at 1 kHz
    for stage in ("1", "2", "b"):
        p[f"a0_{stage}"] = points[f"str_low_a{stage}"]

    # GBW from each stage's -3 dB point and its feedback factor at the AC taps
    beta = {
        "1": (SOURCE + p["r0_1"] + p[f"rab1_{AC_TAP}"])
             / (SOURCE + p["r0_1"] + p[f"rab1_{AC_TAP}"] + p[f"rf1_{AC_TAP}"]),
        "2": (p["r0_2"] + p[f"rab2_{AC_TAP}"])
             / (p["r0_2"] + p[f"rab2_{AC_TAP}"] + p[f"rf2_{AC_TAP}"]),
        "b": (p["r0_b"] + p["rab_b"]) / (p["r0_b"] + p["rab_b"] + p["rf_b"]),
    }
    for stage in ("1", "2", "b"):
        f3 = corner_frequency(ac["frequency"], ac[f"g{stage}"], points[f"str_low_g{stage}"])
        p[f"gbw_{stage}"] = f3 / (beta[stage] + 1 / p[f"a0_{stage}"])
        p[f"f3db_{stage}"] = f3

    # input shunt of stage 1 (with its switch), from the 0 dB point: on each side the source
    # current less the string's (through that side's own R0), against the voltage across the
    # inputs
    rin = 0.0
    for side, sign in (("p", 1.0), ("n", -1.0)):
        def at(key):
            return points[f"str_sh_{side}_{key}"]
        def tap(key):
            return points[f"str_1{side}_{key}"]
        r0 = (tap("top") - tap("n")) / tap("i")
        source = at("i")
        shunt = source - (at("in") - at("n")) / r0
        if not abs(shunt) > 0.05 * abs(source):
            raise ModelError(f"stages: stage 1's input shunt takes {shunt:.3g} A of {source:.3g} A "
                             f"on side {side} at its 0 dB tap")
        rin += sign * points["str_sh_vd"] / shunt / 2
    p["rin_1"] = rin

    # clipped differential output of each opamp, the smaller of the two polarities
    for stage in OUTPUTS if swing else ():
        pos, neg = points[f"str_sw_{stage}_pos"], points[f"str_sw_{stage}_neg"]
        if not (pos > 0 > neg):
            raise ModelError(f"stages: stage {stage} overdriven gives {pos:g} and {neg:g} V")
        p[f"vsw_{stage}"] = min(pos, -neg)

    bad = [k for k, v in p.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise ModelError(f"stages: parameters not positive: {bad}")
    return p


def origin(name):
    """The block run that gives a parameter of the stage deck."""
    m = re.match(r"(?:r0|rab|rf|a0|gbw|f3db|rin|vsw)_?(1|2|b)", name)
    if not m:
        raise ModelError(f"stages: no block run gives {name}")
    stage = m.group(1)
    if name.startswith(("r0", "rab", "rf")) and stage in ("2", "b"):
        return BLOCK_RUNS["s" + stage]
    if name.startswith("rin"):
        return BLOCK_RUNS["1z"] + ": source current less the string's at 1 kHz"
    what = {"a0": "gain from its summing nodes at 1 kHz", "gbw": "-3 dB point over its feedback "
            "factor", "f3db": "-3 dB point",
            "vsw": "operating points with the input overdriven either way"}
    key = next((k for k in what if name.startswith(k)), None)
    return BLOCK_RUNS[stage] + (f": {what[key]}" if key else ": its string's node voltages")


def read_ac(path):
    """The AC run's table: frequency and each stage's gain."""
    return read_table(path, ["frequency", "g1", "g2", "gb"])


def from_run(log_text, folder, swing=True):
    """The parameters from a run of analysis_lines in folder, whose log is log_text."""
    return parameters(read_points(log_text, swing), read_ac(os.path.join(folder, "stages_ac.dat")),
                      swing)


def stage_params(header, netlist, work, swing=True):
    """Run the block deck in work/stages, its devices nominal at the header's corner, and return
    the model's network and opamp parameters (and the -3 dB frequencies f3db_*, which the model
    does not take); without swing, the opamps' clipping levels are left out."""
    folder = os.path.join(work, "stages")
    log = ngspice(folder, "stages.sp", deck(nominal_header(header), netlist, swing))
    return from_run(log, folder, swing)
