"""Model offsets from the transistor circuit"""
import os
import re
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
for _path in (ROOT, BENCHES):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import model_deck  # noqa: E402
import model_stages  # noqa: E402
from model_stages import header_vdd, stage_params  # noqa: E402
from drift import logic_pins, with_root  # noqa: E402
from measure.common import MeasureError, read_log_values  # noqa: E402

# nets, trim DACs and input shorts as cells/vga_analog.spice places them (the stage outputs are
# nets of vga_analog, the rest of its chain xc)
DAC_INSTANCES = {"tb": "xdtb", "t2": "xdt2", "t1": "xdt1", "d1": "xdd1", "d2": "xdd2"}
SINK_PROBE = "@m.x1.xc.{inst}.xs{bit}.msky130_fd_pr__nfet_01v8[id]"
STAGES = {
    "1": {"n": ("x1.xc.n1p", "x1.xc.n1n"), "out": ("x1.o1p", "x1.o1n"), "trim": "t1",
          "sum": ("x1.xc.xs1.sump", "x1.xc.xs1.sumn"),
          "short": ("x1.xc.xs1", "stage1_core", "np", "nn")},
    "2": {"n": ("x1.xc.n2p", "x1.xc.n2n"), "out": ("x1.o2p", "x1.o2n"), "trim": "t2",
          "sum": ("x1.xc.s2p", "x1.xc.s2n"), "short": ("x1.xc.xl2", "ladder2", "np", "nn")},
    "b": {"n": ("x1.xc.xlb.nbp", "x1.xc.xlb.nbn"), "out": ("voutp", "voutn"), "trim": "tb",
          "sum": ("x1.xc.sbp", "x1.xc.sbn"), "short": ("x1.xc.xlb", "ladderb", "nbp", "nbn")},
}

# trim set-up: every short open, stage 1 on its 14 dB tap (its input shunt open, so the source
# current is its string's) and stage 2 on its 0 dB tap, d codes at mid-code, every t DAC at each
# of these codes. These taps keep each opamp's output within some tens of millivolts, where its
# offset is that of the small-signal states that the model predicts. Then one point with every
# short closed, both stages at 0 dB, every code at mid-code and the comparator on, for the
# shorts' resistance; it is calibration step 1's set-up, so the yield's .noise run starts from it.
TRIM_TAPS = (14, 0)
SHORT_TAPS = (0, 0)
TRIM_CODES = (56, 72)

# the sample's string ratios: the AC point of the second trim point, shorts open; each string's
# nodes from its input end to the output end that it feeds back from (o: the
# opposite side), as cells/vga_analog.spice names them; stage 1's current is read in the source
# leg (SOURCE_LEG ohm), so its resistances are the sample's own
SOURCE_LEG = 1e3
RATIO_NODES = {
    "1": ("v(vin{s})", "v(x1.xc.n1{s})", [(t, "v(x1.xc.xs1.a%d{s})" % t) for t in (0, 14, 18)],
          "v(x1.o1{o})"),
    "2": ("v(x1.o1{s})", "v(x1.xc.n2{s})", [(t, "v(x1.xc.xl2.a%d{s})" % t) for t in range(15)],
          "v(x1.o2{o})"),
    "b": ("v(x1.o2{s})", "v(x1.xc.xlb.nb{s})", [(None, "v(x1.xc.sb{s})")], "v(vout{o})"),
}
OPPOSITE = {"p": "n", "n": "p"}

# offset row: fixed unequal codes, +5 mV at the source, 0, 14 and 28 dB
CHECK_CODES = {"tb": 61, "t2": 67, "t1": 58, "d1": 71}
CHECK_D2 = {0: 55, 14: 55, 28: 75}
CHECK_TAPS = {0: (0, 0), 14: (0, 14), 28: (14, 14)}
CHECK_OFFSET = 5e-3

# the comparator's smooth sign: far narrower than the decision noise
CMP_WIDTH = 10e-6


def say(text):
    print(f"model_offsets: {text}", flush=True)


# ---- netlist reading

def subckts(text):
    """Subcircuits of a SPICE netlist: name -> (ports, instance lines), lower case."""
    lines = []
    for ln in text.lower().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        words = ln.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            cur = words[1]
            out[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            cur = None
        elif cur is not None and words[0].startswith("x"):
            out[cur][1].append(words)
    return out


def switch_devices(cells, name, net_a, net_b, path=""):
    """Transistors of subckt `name` with drain and source on net_a and net_b, found through its
    sub-blocks: (instance path, model)."""
    if name not in cells:
        raise MeasureError(f"netlist has no subckt {name}")
    found = []
    for words in cells[name][1]:
        plain = [w for w in words if "=" not in w]
        inst, nodes, model = plain[0], plain[1:-1], plain[-1]
        here = f"{path}{inst}"
        if model in cells:
            ports = cells[model][0]
            if len(ports) != len(nodes):
                raise MeasureError(f"{name}: {inst} has {len(nodes)} nodes, {model} {len(ports)}")
            inner = {n: p for p, n in zip(ports, nodes)}
            if net_a in inner and net_b in inner:
                found += switch_devices(cells, model, inner[net_a], inner[net_b], here + ".")
        elif re.match(r"sky130_fd_pr__[np]fet", model) and len(nodes) == 4:
            if {nodes[0], nodes[2]} == {net_a, net_b}:
                found.append((here, model))
    return found


def short_current(cells, stage):
    """An expression for the current through a stage's closed input short. The kit's models give
    @m[id] as the channel current's magnitude whichever way it flows, so the sum is the size of
    the current, which runs from the higher side to the lower."""
    inst, cell, net_a, net_b = STAGES[stage]["short"]
    devices = switch_devices(cells, cell, net_a, net_b)
    if not devices:
        raise MeasureError(f"no switch between {net_a} and {net_b} in {cell}")
    return " + ".join(f"abs(@m.{inst}.{path}.m{model}[id])" for path, model in devices)


# ---- decks

def pin_levels(taps, shorts=(), codes=None):
    """Every logic pin of vga_analog at 0 or 1: stage taps (s1, s2), closed shorts, DAC codes."""
    codes = codes or {}
    levels = {p: 0 for p in logic_pins()}
    levels[f"s1_{taps[0]}"] = 1
    levels[f"s2_{taps[1]}"] = 1
    for sh in shorts:
        levels[sh] = 1
    for dac in model_deck.DACS:
        code = codes.get(dac, 64)
        for bit in model_deck.BITS:
            levels[f"{dac}{bit}"] = (code >> bit) & 1
    unknown = [p for p in levels if p not in logic_pins()]
    if unknown:
        raise MeasureError(f"pins {unknown} are not vga_analog's")
    return levels


def source_lines(offset):
    return [f"vsp sp 0 dc {{vdd/2+{offset / 2:.9g}}} ac 0.5",
            f"vsn sn 0 dc {{vdd/2-{offset / 2:.9g}}} ac 0.5 180"]


def control_op(name, levels, vdd, probes, values_file, offset=None, analysis=("op",)):
    """Control lines: set the pins (and the source), run the analysis lines (an operating point,
    or lines that end in the operating point's plot), append the probes to the values file as
    name_probe = value."""
    lines = [f"alter v_{p} dc={vdd if v else 0}" for p, v in sorted(levels.items())]
    if offset is not None:
        lines += [f"alter vsp dc={vdd / 2 + offset / 2:.12g}",
                  f"alter vsn dc={vdd / 2 - offset / 2:.12g}"]
    lines += list(analysis)
    for probe, expr in probes:
        lines.append(f"let {name}_{probe} = {expr}")
    lines.append(f"print {' '.join(f'{name}_{p}' for p, _ in probes)} >> {values_file}")
    return lines


def circuit_deck(header, netlist, control):
    """The whole circuit as the benches instantiate it, logic pins static, source at vdd/2."""
    lines = ["model offsets: the whole circuit at static logic levels, operating points",
             header.rstrip("\n"),
             f".include {netlist}"]
    lines += [f".include $ROOT/{p}" for p in
              ("cells/vga_analog.spice", "benches/include/chip_bias.spice",
               "benches/include/dut.spice", "benches/include/static_controls.spice")]
    lines += ["vdd  vdd  0 {vdd}", "vref vref 0 {vdd}", "ven  en   0 {vdd}"] + source_lines(0.0)
    # KLU: a fifth less CPU than the default solver on these operating points, the same values
    # keepopinfo: an AC point leaves its operating point's plot, so one point serves both
    lines += [".option klu keepopinfo", ".control", "set numdgt=12"] + control + [".endc", ".end"]
    return with_root("\n".join(lines))


def model_deck_text(params, vdd, offset, states, values_file):
    """The model alone at static logic levels, one operating point for each state."""
    first = states[0][1]
    lines = ["model offsets: the behavioural model at static logic levels",
             f".param vdd={vdd:.9g}",
             "vdd vdd 0 {vdd}",
             "ven en 0 {vdd}",
             "vvn cmp_vn 0 0",
             "rsp sp vinp 1k",
             "rsn sn vinn 1k",
             "clp voutp 0 1p",
             "cln voutn 0 1p"] + source_lines(offset)
    lines += [f"v_{p} {p} 0 dc {vdd if v else 0}" for p, v in sorted(first.items())
              if p in model_deck.PORTS]
    lines.append(model_deck.card(params).rstrip("\n"))
    lines.append(model_deck.instance({"vss": "0"}).rstrip("\n"))
    lines += [".control", "set numdgt=12"]
    for name, levels in states:
        used = {p: v for p, v in levels.items() if p in model_deck.PORTS}
        lines += control_op(name, used, vdd, [("vod", "v(voutp) - v(voutn)")], values_file)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_outputs(params, vdd, offset, states, folder):
    """voutp - voutn of the model (V) in each named state of the logic pins."""
    model_deck.require_osdi()
    values = os.path.join(folder, "values.txt")
    os.makedirs(folder, exist_ok=True)
    if os.path.exists(values):
        os.remove(values)
    model_deck.ngspice(folder, "model.sp",
                       model_deck_text(params, vdd, offset, states, "values.txt"))
    got = read_log_values(values, [f"{name}_vod" for name, _ in states])
    return {name: got[f"{name}_vod"] for name, _ in states}


# ---- per-sample parameters

def trim_probes(cells):
    probes = []
    for k, st in STAGES.items():
        (np_, nn), (op, on), (sp, sn) = st["n"], st["out"], st["sum"]
        probes += [(f"vn{k}", f"v({np_}) - v({nn})"), (f"vo{k}", f"v({op}) - v({on})"),
                   (f"vu{k}", f"v({sp}) - v({sn})"),
                   (f"cm{k}", f"(v({op}) + v({on}) - v(vdd)) / 2"),
                   (f"ish{k}", short_current(cells, k))]
    for dac, inst in DAC_INSTANCES.items():
        probes += [(f"i{dac}_{b}", SINK_PROBE.format(inst=inst, bit=b)) for b in model_deck.BITS]
    return probes


def trim_ops(vdd, probes, values_file, write_op=None):
    """The two trim operating points, op1 and op2 (TRIM_CODES on every t DAC), and the shorts'
    point sh; with write_op, the shorts' point is written as an ascii raw file of that name."""
    lines = []
    for n, code in enumerate(TRIM_CODES, start=1):
        levels = pin_levels(TRIM_TAPS, (), {"tb": code, "t2": code, "t1": code})
        # the second point's operating point comes from the AC point of the string ratios
        analysis = ("op",) if n == 1 else ratio_lines(values_file) + ["setplot previous"]
        lines += control_op(f"op{n}", levels, vdd, probes, values_file, analysis=analysis)
    levels = pin_levels(SHORT_TAPS, ("sh1", "sh2", "shb"))
    levels["cmp_en"] = 1
    lines += control_op("sh", levels, vdd, probes, values_file)
    if write_op:
        lines += ["set filetype=ascii", f"write {write_op}"]
    return lines


def check_ops(vdd, values_file):
    """The offset row's operating points, chk0, chk14 and chk28."""
    lines = []
    for gain, taps in CHECK_TAPS.items():
        codes = dict(CHECK_CODES, d2=CHECK_D2[gain])
        lines += control_op(f"chk{gain}", pin_levels(taps, (), codes), vdd,
                            [("vod", "v(voutp) - v(voutn)")], values_file, CHECK_OFFSET)
    return lines


def input_error(vo, vu, inv_a0):
    """vos + kt*(I_op - I_on) of a stage whose opamp has vu across its summing nodes and vo at its
    output: the model's opamp gives vo = a0 (vu + e). vu is the circuit's own, so the sample's
    network needs no model."""
    return vo * inv_a0 - vu


def trim_current(bits, code):
    """I_op - I_on of a DAC at a code, from its bit currents (bit 0 first)."""
    return sum(i if (code >> b) & 1 else -i for b, i in enumerate(bits))


def fit_line(x, y):
    """Offset and slope of the line through two points."""
    if x[0] == x[1]:
        raise MeasureError("trim currents equal at both codes: no slope")
    slope = (y[1] - y[0]) / (x[1] - x[0])
    return y[0] - slope * x[0], slope


def dac_lsb(params, dac):
    """A DAC's LSB as the sweeps take it: the differential full scale over 127 codes."""
    return 2 * sum(params[f"i{dac}_{b}"] for b in model_deck.BITS) / 127


def trim_step(params, stage):
    """An opamp's input-referred trim step for one code of its t DAC."""
    return params[f"kt_{stage}"] * dac_lsb(params, STAGES[stage]["trim"])


def short_resistance(across, through):
    """Voltage across a closed short over the current through it, both summed over the runs."""
    if through <= 0 or across <= 0:
        raise MeasureError(f"short: {across:.4g} V across, {through:.4g} A through")
    return across / through


def params_from_ops(v, stage):
    """Model parameters from the two trim operating points and the shorts' point (values named
    op1_..., op2_..., sh_...)."""
    out = {}

    # bit currents: the mean of op1 and op2
    for dac in model_deck.DACS:
        for b in model_deck.BITS:
            currents = [v[f"op{n}_i{dac}_{b}"] for n in (1, 2)]
            if min(currents) <= 0:
                raise MeasureError(f"{dac} bit {b}: sink current {currents} A")
            out[f"i{dac}_{b}"] = sum(currents) / 2

    # vos and kt: the line through op1 and op2; rsh: from the shorts' point
    for k, st in STAGES.items():
        inv_a0 = 1.0 / stage[f"a0_{k}"]
        errors, trims = [], []
        for n, code in enumerate(TRIM_CODES, start=1):
            bits = [v[f"op{n}_i{st['trim']}_{b}"] for b in model_deck.BITS]
            errors.append(input_error(v[f"op{n}_vo{k}"], v[f"op{n}_vu{k}"], inv_a0))
            trims.append(trim_current(bits, code))
        out[f"vos_{k}"], out[f"kt_{k}"] = fit_line(trims, errors)
        out[f"vcmo_{k}"] = sum(v[f"op{n}_cm{k}"] for n in (1, 2)) / 2
        if out[f"kt_{k}"] >= 0:
            raise MeasureError(f"stage {k}: trim transfer {out[f'kt_{k}']:.4g} V/A, expected < 0")
        out[f"rsh_{k}"] = short_resistance(abs(v[f"sh_vn{k}"]), v[f"sh_ish{k}"])
    return out


def ratio_names():
    """The AC point's values: rt_<stage><side>_<in|n|t<tap>|end>."""
    names = [f"rt_1{side}_src" for side in "pn"]
    for k, (_, _, taps, _) in RATIO_NODES.items():
        for side in "pn":
            names += [f"rt_{k}{side}_{key}" for key in
                      ["in", "n"] + [f"t{'' if t is None else t}" for t, _ in taps] + ["end"]]
    return names


def ratio_lines(values_file):
    """Control lines of the AC point at 1 kHz that gives the sample's string ratios, at the
    present pins (the shares along a string don't depend on its tap; stage 1 must be off its 0 dB
    tap, where the input shunt would take part of the source current)."""
    lines = ["ac lin 1 1k 1k"]
    names = []
    for side in "pn":
        lines.append(f"let rt_1{side}_src = real(v(s{side}))")
        names.append(f"rt_1{side}_src")
    for k, (top, node_n, taps, end) in RATIO_NODES.items():
        for side in "pn":
            named = [("in", top), ("n", node_n)]
            named += [(f"t{'' if t is None else t}", node) for t, node in taps] + [("end", end)]
            for key, expr in named:
                name = f"rt_{k}{side}_{key}"
                lines.append(f"let {name} = real({expr.format(s=side, o=OPPOSITE[side])})")
                names.append(name)
    for i in range(0, len(names), 12):
        lines.append(f"print {' '.join(names[i:i + 12])} >> {values_file}")
    return lines


def sample_network(v, stage):
    """The sample's own network, side by side: each string's drops at the AC point as shares of
    the string (from its input end), times that side's total (stage 1's from its current in the
    source leg, the others' from the block runs); and the means."""
    out = {}
    for k, (_, _, taps, _) in RATIO_NODES.items():
        for side in "pn":
            def at(key):
                return v[f"rt_{k}{side}_{key}"]
            span = at("in") - at("end")
            if abs(span) < 1e-9:
                raise MeasureError(f"stage {k} side {side}: no signal across its string")
            share_n = (at("in") - at("n")) / span
            if k == "b":
                total = stage[f"r0_b{side}"] + stage[f"rab_b{side}"] + stage[f"rf_b{side}"]
                share_t = (at("in") - at("t")) / span
                out[f"r0_b{side}"] = share_n * total
                out[f"rab_b{side}"] = (share_t - share_n) * total
                out[f"rf_b{side}"] = (1 - share_t) * total
                continue
            first = taps[0][0]
            if k == "1":
                current = (at("src") - at("in")) / SOURCE_LEG
                if abs(current) < 1e-15:
                    raise MeasureError(f"stage 1 side {side}: no current in the source leg")
                total = span / current
            else:
                total = (stage[f"r0_{k}{side}"] + stage[f"rab{k}_{first}{side}"]
                         + stage[f"rf{k}_{first}{side}"])
            out[f"r0_{k}{side}"] = share_n * total
            for t, _ in taps:
                share_t = (at("in") - at(f"t{t}")) / span
                out[f"rab{k}_{t}{side}"] = (share_t - share_n) * total
                out[f"rf{k}_{t}{side}"] = (1 - share_t) * total
    for name in [n for n in out if n.endswith("p")]:
        out[name[:-1]] = (out[name] + out[name[:-1] + "n"]) / 2
    bad = [name for name, value in out.items() if not value > 0]
    if bad:
        raise MeasureError(f"sample network: not positive: {bad}")
    return out


def run_circuit(header, netlist, folder, with_check, write_op=None):
    """One ngspice run of the whole circuit: the trim operating points (the shorts' point written
    as write_op when given), the offset row's when asked, and the string ratios; every value by
    name."""
    with open(netlist) as f:
        cells = subckts(f.read())
    vdd = header_vdd(header)
    probes = trim_probes(cells)
    control = trim_ops(vdd, probes, "values.txt", write_op)
    names = [f"{op}_{p}" for op in ("op1", "op2", "sh") for p, _ in probes]
    if with_check:
        control += check_ops(vdd, "values.txt")
        names += [f"chk{g}_vod" for g in CHECK_TAPS]
    names += ratio_names()
    os.makedirs(folder, exist_ok=True)
    values = os.path.join(folder, "values.txt")
    if os.path.exists(values):
        os.remove(values)
    model_deck.ngspice(folder, "circuit.sp", circuit_deck(header, netlist, control))
    return read_log_values(values, names)


def sample_params(header_text, netlist_path, work_folder, write_op=None):
    """The stage parameters from the block runs, and this sample's circuit parameters from one
    ngspice run of the whole circuit (its shorts' point written as write_op when given):
    (stage, circuit)."""
    say("block runs: each stage alone and the strings alone, nominal (one ngspice run)")
    stage = stage_params(header_text, netlist_path, work_folder, swing=False)
    say("whole circuit: the trim set-ups and the string ratios (one ngspice run)")
    v = run_circuit(header_text, netlist_path, os.path.join(work_folder, "circuit"),
                    with_check=False, write_op=write_op)
    stage = dict(stage, **sample_network(v, stage))
    return stage, params_from_ops(v, stage)


def model_params(stage, circuit, cmp_trip, cmp_width=CMP_WIDTH):
    """A full parameter set of the model: the stages' network and opamps, this sample's circuit
    parameters and the comparator's trip point; what no run gives (the power-down terms) keeps the
    model's default, and what stage_params gives beyond the model's parameters is left out."""
    params = model_deck.defaults()
    params.update({k: v for k, v in stage.items() if k in params})
    params.update(circuit)
    params["cmp_trip"] = cmp_trip
    params["cmp_width"] = cmp_width
    return params


def check_states():
    return [(f"chk{g}", pin_levels(taps, (), dict(CHECK_CODES, d2=CHECK_D2[g])))
            for g, taps in CHECK_TAPS.items()]


def compare(transistor, model):
    """Each gain's pair (transistor, model) in mV, and the worst |model - transistor| in mV."""
    if set(transistor) != set(model) or not transistor:
        raise MeasureError(f"gains {sorted(transistor)} against {sorted(model)}")
    pairs = {g: (transistor[g] * 1e3, model[g] * 1e3) for g in sorted(transistor)}
    return pairs, max(abs(m - t) for t, m in pairs.values())


def offset_check(header_text, netlist_path, work_folder, stage=None):
    """The model against the transistors on DC output offset at 0, 14 and 28 dB, with fixed
    unequal trim codes and +5 mV at the source, for this sample. Without stage, the
    stage parameters come from the block runs first."""
    if stage is None:
        say("block runs: each stage alone and the strings alone, nominal (one ngspice run)")
        stage = stage_params(header_text, netlist_path, work_folder, swing=False)
    say("whole circuit: trim set-up, string ratios and fixed codes at 0, 14 and 28 dB "
        "(one ngspice run)")
    v = run_circuit(header_text, netlist_path, os.path.join(work_folder, "circuit"), True)
    stage = dict(stage, **sample_network(v, stage))
    params = model_params(stage, params_from_ops(v, stage), cmp_trip=0.0)

    say("model at the same codes")
    vdd = header_vdd(header_text)
    model = model_outputs(params, vdd, CHECK_OFFSET, check_states(),
                          os.path.join(work_folder, "model"))
    transistor = {g: v[f"chk{g}_vod"] for g in CHECK_TAPS}
    pairs, diff = compare(transistor, {g: model[f"chk{g}"] for g in CHECK_TAPS})

    figures = {"offset_diff_mv": diff}
    for g, (t, m) in pairs.items():
        figures[f"transistor_{g}db_mv"] = t
        figures[f"model_{g}db_mv"] = m
    return {"offset_diff_mv": diff, "pairs": pairs, "figures": figures, "params": params,
            "stage": stage}


# ---- comparator

CMP_DECK = os.path.join(BENCHES, "cmp_offset.sp")

# search of benches/cmp_offset.sp cut to 12 halvings of +/-10 mV (a bracket of 4.9 uV), about
# 13 sigma of the comparator's offset either side
CMP_SEARCH = {"set lo = -0.04": "set lo = -0.01", "set hi = 0.04": "set hi = 0.01",
              "repeat 16": "repeat 12",
              "print vos_mv bracket_uv ones_seen": "print vos_mv bracket_uv ones_seen > cmp.txt"}
CMP_SPAN_MV = 10.0


def comparator_deck(header, netlist):
    """benches/cmp_offset.sp as signoff would run it, with the shorter search."""
    with open(CMP_DECK) as f:
        title, _, body = f.read().partition("\n")
    for old, new in CMP_SEARCH.items():
        if len(re.findall(rf"^\s*{re.escape(old)}\s*$", body, re.M)) != 1:
            raise MeasureError(f"{CMP_DECK}: expected one line '{old}'")
        body = re.sub(rf"^(\s*){re.escape(old)}\s*$", rf"\g<1>{new}", body, flags=re.M)
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{with_root(body)}"


def trip_from(values):
    """The comparator's trip point (V) from the search's vos_mv and bracket_uv; a search that
    ends against either end of its span can't give it."""
    vos, bracket = values["vos_mv"], values["bracket_uv"]
    if not 0 < bracket < 100:
        raise MeasureError(f"comparator search bracket {bracket:g} uV")
    if abs(vos) >= CMP_SPAN_MV - 2 * bracket * 1e-3:
        raise MeasureError(f"comparator offset {vos:g} mV at the end of the +/-{CMP_SPAN_MV:g} "
                           "mV search")
    return vos * 1e-3


def comparator_trip(header_text, netlist_path, work_folder):
    """The comparator's input offset from its block bench (one short ngspice run): the model's
    cmp_trip."""
    say("comparator offset (benches/cmp_offset.sp, 12 halvings)")
    os.makedirs(work_folder, exist_ok=True)
    result = os.path.join(work_folder, "cmp.txt")
    if os.path.exists(result):
        os.remove(result)
    model_deck.ngspice(work_folder, "cmp.sp", comparator_deck(header_text, netlist_path))
    return trip_from(read_log_values(result, ["vos_mv", "bracket_uv"]))
