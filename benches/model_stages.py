"""Stage parameters of the behavioural model"""
import math
import os
import re

from model_deck import TAPS1, TAPS2, ModelError, ngspice
from measure.common import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = 1e3      # the bench's source leg
STRING_V = 0.2    # across each string alone
AC_TAP = 14       # tap of stages 1 and 2 in the AC run


def string_lines():
    """Stage 2's and the buffer's strings alone between two forced ends, taps open, for their
    networks. Stage 1's is read in the circuit itself, whose source legs are ideal 1 kohm
    resistors: a copy of stage1_core alone, its opamp open, made every operating point slow."""
    off2 = " ".join("0" for _ in TAPS2)
    return f"""* strings alone: AC 1 V across each, read at 1 kHz
vtop top  0 dc {{vdd/2+{STRING_V / 2}}} ac 1
vbot bot  0 dc {{vdd/2-{STRING_V / 2}}} ac 0
va2p top a2p dc 0
va2n top a2n dc 0
vq2p q2p 0 {{vdd/2}}
vq2n q2n 0 {{vdd/2}}
xr2 a2p a2n q2p q2n bot bot r2p r2n {off2} 0 vdd 0 ladder2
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


def tap_alters(vdd):
    """Control lines that put the whole circuit's stages on their AC taps, shorts open."""
    lines = [f"alter v_s1_{t} dc={vdd if t == AC_TAP else 0}" for t in TAPS1]
    lines += [f"alter v_s2_{t} dc={vdd if t == AC_TAP else 0}" for t in TAPS2]
    return lines + [f"alter v_{sh} dc=0" for sh in ("sh1", "sh2", "shb")]


def analysis_lines():
    """One AC run: the strings at its first point, the stages' gains and the opamps' gains."""
    return "\n".join(["set wr_singlescale", "set wr_vecnames", "ac dec 8 1k 1g",
                       string_prints(), ac_lines(), low_prints(),
                       "wrdata stages_ac.dat g1 g2 gb"])


def deck(header, netlist):
    """The strings alone, and the whole circuit as the benches instantiate it with its stages on
    their 14 dB taps and trims at mid-code, for the opamps' gain and the stages' poles."""
    return f"""model stages: the strings alone, and the circuit at its 14 dB taps
{header.rstrip()}
.include {netlist}
.include {ROOT}/cells/vga_analog.spice
.include {ROOT}/benches/include/chip_bias.spice
.include {ROOT}/benches/include/dut.spice
.include {ROOT}/benches/include/static_controls.spice
vdd  vdd  0 {{vdd}}
vref vref 0 {{vdd}}
ven  en   0 {{vdd}}
vsp sp 0 dc {{vdd/2}} ac 0.5
vsn sn 0 dc {{vdd/2}} ac 0.5 180
{string_lines()}
.option klu
.control
set num_threads=1
{chr(10).join(tap_alters(header_vdd(header)))}
{analysis_lines()}
.endc
.end
"""


# each string's current, its input end, R0's far end (N), its taps and its output end; stage 1's
# in the circuit (current from the source leg, the string ending on the opposite opamp output)
OPPOSITE = {"p": "n", "n": "p"}
STRINGS = {
    "1": ("(v(s{s}) - v(vin{s})) / %g" % SOURCE, "v(vin{s})", "v(x1.xc.n1{s})",
          [(t, f"v(x1.xc.xs1.a{t}{{s}})") for t in TAPS1], "v(x1.xc.o1{o})"),
    "2": ("i(va2{s})", "v(top)", "v(r2{s})", [(t, f"v(xr2.a{t}{{s}})") for t in TAPS2], "v(bot)"),
    "b": ("i(vab{s})", "v(top)", "v(xrb.nb{s})", [(None, "v(qb{s})")], "v(bot)"),
}


def ac_lines():
    """Each stage's gain from its own input, and each opamp's gain from its summing nodes, in the
    whole circuit (x1 as benches/include/dut.spice names it)."""
    return "\n".join([
        "let g1 = mag((v(x1.xc.o1p) - v(x1.xc.o1n)) / (v(vinp) - v(vinn)))",
        "let g2 = mag((v(x1.xc.o2p) - v(x1.xc.o2n)) / (v(x1.xc.o1p) - v(x1.xc.o1n)))",
        "let gb = mag((v(voutp) - v(voutn)) / (v(x1.xc.o2p) - v(x1.xc.o2n)))",
        "let a1 = mag((v(x1.xc.o1p) - v(x1.xc.o1n)) / (v(x1.xc.xs1.sump) - v(x1.xc.xs1.sumn)))",
        "let a2 = mag((v(x1.xc.o2p) - v(x1.xc.o2n)) / (v(x1.xc.s2p) - v(x1.xc.s2n)))",
        "let ab = mag((v(voutp) - v(voutn)) / (v(x1.xc.sbp) - v(x1.xc.sbn)))"])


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


def read_points(log_text):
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
    for stage, (_, _, _, taps, _) in STRINGS.items():
        for side in "pn":
            need += [f"str_{stage}{side}_{k}" for k in ("i", "top", "n", "bot")]
            need += [f"str_{stage}{side}_t{'' if t is None else t}" for t, _ in taps]
    missing = [n for n in need if n not in found]
    if missing:
        raise ModelError(f"stages: {len(missing)} values missing, first {missing[0]}")
    return found


def network(points, stage, tap):
    """R0 and the resistances from N to the tap and from the tap to the output end, as the mean of
    the two sides; each drop along the string over the string's current (the n side carries the
    opposite signs)."""
    out = {"r0": 0.0, "rab": 0.0, "rf": 0.0}
    for side in "pn":
        def at(key):
            return points[f"str_{stage}{side}_{key}"]
        i = at("i")
        if abs(i) < 1e-15:
            raise ModelError(f"stages: string {stage}{side} carries no current ({i:g} A)")
        vt = at(f"t{'' if tap is None else tap}")
        out["r0"] += (at("top") - at("n")) / i / 2
        out["rab"] += (at("n") - vt) / i / 2
        out["rf"] += (vt - at("bot")) / i / 2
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


def parameters(points, ac):
    """The model's network and opamp parameters from the AC run's first point (the strings and the
    opamps' gains) and its stage responses (the -3 dB points)."""
    p = {}
    s1 = {t: network(points, "1", t) for t in TAPS1}
    s2 = {t: network(points, "2", t) for t in TAPS2}
    sb = network(points, "b", None)
    p["r0_1"] = s1[0]["r0"]
    p["r0_2"] = s2[0]["r0"]
    p["r0_b"] = sb["r0"]
    for t in TAPS1:
        p[f"rab1_{t}"], p[f"rf1_{t}"] = s1[t]["rab"], s1[t]["rf"]
    for t in TAPS2:
        p[f"rab2_{t}"], p[f"rf2_{t}"] = s2[t]["rab"], s2[t]["rf"]
    p["rab_b"], p["rf_b"] = sb["rab"], sb["rf"]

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

    bad = [k for k, v in p.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise ModelError(f"stages: parameters not positive: {bad}")
    return p


def read_ac(path):
    """The AC run's table: frequency and each stage's gain."""
    return read_table(path, ["frequency", "g1", "g2", "gb"])


def from_run(log_text, folder):
    """The parameters from a run of analysis_lines in folder, whose log is log_text."""
    return parameters(read_points(log_text), read_ac(os.path.join(folder, "stages_ac.dat")))


def stage_params(header, netlist, work):
    """Run the stage deck in work/stages and return the model's network and opamp parameters
    (and the -3 dB frequencies f3db_*, which the model does not take)."""
    folder = os.path.join(work, "stages")
    return from_run(ngspice(folder, "stages.sp", deck(header, netlist)), folder)
