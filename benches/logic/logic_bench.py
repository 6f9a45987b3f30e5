"""Logic bench around the model"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model_deck import ModelError, card, instance, mean_defaults, ngspice  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", f) for f in ("sar_icg.sv", "sar_ctrl.sv")]
CHECK_SV = [os.path.join(ROOT, "benches", "cosim", "sar_ctrl_check.sv"),
            os.path.join(HERE, "sar_ctrl_checker.sv")]
RESET_FIGURE = os.path.join(HERE, "reset_figure.sh")

VDD = 1.8
TCLK = 200e-9
EDGE = 1e-9
MID = 64
VOTES = 5
VOTED = (2, 0, 0, 2, 4, 4)   # bits below this are majorities of VOTES strobes, by step
STROBES = sum(7 + (VOTES - 1) * v for v in VOTED)
SOURCE = 1e3          # each source leg
MARGIN = 5.0          # comparator widths between a decision's input and its trip point
HEADROOM = 2.0        # on the unsettled share: step 3 leaves 0.059 of a step, estimated 0.050
PUSH = 0.1            # cmp_vn 0.18 V: every voted trial is within 9.3 mV (step 4, offsets a)

# calibration steps: searched code, its DAC, stage-1 tap, stage-2 tap, shorts (sh1, sh2, shb)
STEPS = (
    ("tb", "tb", 0, 0, (1, 1, 1)),
    ("t2", "t2", 0, 14, (1, 1, 0)),
    ("t1", "t1", 18, 14, (1, 0, 0)),
    ("d1", "d1", 18, 14, (0, 0, 0)),
    ("d2[0]", "d2", 0, 14, (0, 0, 0)),
    ("d2[1]", "d2", 14, 14, (0, 0, 0)),
)
CODES = [s[0] for s in STEPS]
DAC_PINS = ("tb", "t2", "t1", "d1", "d2")
TAPS1 = (0, 14, 18)
LOGIC_PINS = ([f"s1_{t}" for t in TAPS1] + [f"s2_{t}" for t in range(15)] + ["sh1", "sh2", "shb"]
              + [f"{d}{k}" for d in DAC_PINS for k in range(7)])

# co-simulation vectors, MSB first (benches/cosim/sar_ctrl_check.sv)
DIN = ["report", "cmp_out", "gain4", "gain3", "gain2", "gain1", "gain0", "cal_start", "en",
       "rst_n", "clk"]
DOUT = (["cal_start_seen", "push_down", "push_up", "cmp_en", "cmp_clk"]
        + [f"{d}{k}" for d in ("d2", "d1", "t1", "t2", "tb") for k in range(6, -1, -1)]
        + ["shb", "sh2", "sh1"] + [f"s2_{t}" for t in range(14, -1, -1)]
        + ["s1_18", "s1_14", "s1_0", "cal_done"])


class BenchError(Exception):
    """A simulation or an input that can't give the figure."""


def say(text):
    print(f"logic: {text}", flush=True)


# ---------------- model parameters ----------------

def ladder2(tap):
    """Stage 2's string split at a tap for its nominal gain. x0 = 13.04 k at 0 dB and x14 = 1.00 k
    at 14 dB give R0 = 5.0 k and 31.08 k from N to the output end."""
    total, r0 = 31.08e3, 5.0e3
    gain = 10 ** (tap / 20)
    rab = (total - r0 * gain) / (1 + gain)
    return rab, total - rab


def nominal():
    """The model at the cells' typical values, no offsets; what is not set here (the input shunt,
    swing, output common mode and power-down terms) keeps the model's default."""
    unit = 800.0                                   # ladder1 unit at tt
    p = mean_defaults()
    p.update({"r0_1": 5 * unit, "rsh_1": 300.0, "a0_1": 1e3, "gbw_1": 1e8, "vos_1": 0.0, "kt_1": -7e3})
    for tap, above in ((0, 22), (14, 4), (18, 1)):
        p[f"rab1_{tap}"] = above * unit
        p[f"rf1_{tap}"] = (49 - above) * unit
    p.update({"r0_2": 5e3, "rsh_2": 300.0, "a0_2": 1e3, "gbw_2": 1e8, "vos_2": 0.0, "kt_2": -7e3})
    for tap in range(15):
        p[f"rab2_{tap}"], p[f"rf2_{tap}"] = ladder2(tap)
    p.update({"r0_b": 5e3, "rab_b": 5e3, "rf_b": 10e3, "rsh_b": 300.0, "a0_b": 1e3, "gbw_b": 1e8,
              "vos_b": 0.0, "kt_b": -7e3})
    for dac in ("tb", "t2", "t1", "d1", "d2"):
        for k in range(7):
            p[f"i{dac}_{k}"] = 15.6e-9 * 2 ** k
    p.update({"cmp_trip": 0.0, "cmp_width": 10e-6})
    return p


# offset sets: opamp offsets, source legs (vinp above and vinn below vdd/2), comparator trip
SETS = {
    "a": {"vos_b": 1.7e-3, "vos_2": -2.3e-3, "vos_1": 1.9e-3, "src": (3.1e-3, 1.9e-3),
          "cmp_trip": 0.8e-3},
    "b": {"vos_b": -2.9e-3, "vos_2": 3.5e-3, "vos_1": -2.1e-3, "src": (-1.7e-3, -2.1e-3),
          "cmp_trip": -1.1e-3},
    "c": {"vos_b": 3.1e-3, "vos_2": 0.94e-3, "vos_1": -1.4e-3, "src": (1.6e-3, 0.6e-3),
          "cmp_trip": -0.22e-3},
    "d": {"vos_b": -0.6e-3, "vos_2": -4.1e-3, "vos_1": 0.7e-3, "src": (-1.5e-3, -1.8e-3),
          "cmp_trip": 0.2e-3},
}


def parameters(name):
    p = nominal()
    for k, v in SETS[name].items():
        if k != "src":
            p[k] = v
    return p


# ---------------- expected searches from the model's DC points ----------------

def levels(step, codes):
    """Logic pin levels (0/1) at a step's set-up with the given codes (tb t2 t1 d1 d2 pins)."""
    _, _, tap1, tap2, shorts = STEPS[step]
    lv = {f"s1_{t}": int(t == tap1) for t in TAPS1}
    lv.update({f"s2_{t}": int(t == tap2) for t in range(15)})
    lv.update(dict(zip(("sh1", "sh2", "shb"), shorts)))
    for dac, code in zip(DAC_PINS, codes):
        lv.update({f"{dac}{k}": (code >> k) & 1 for k in range(7)})
    return lv


def pin_codes(step, finals):
    """Codes on the five DACs during a step, the searched one at mid-code."""
    work = [finals[i] if i < step else MID for i in range(6)]
    return work[:4] + [work[5] if step == 5 else work[4]]


def dc_deck(params, src, step, finals):
    """DC points of the model at a step's set-up, its DAC at every code, earlier codes final."""
    dac = STEPS[step][1]
    lv = levels(step, pin_codes(step, finals))
    lines = [f"logic bench: model DC points of step {step + 1} ({STEPS[step][0]})",
             card(params).rstrip("\n"),
             f"vdd vdd 0 dc {VDD}",
             f"vsp sp 0 dc {VDD / 2 + src[0]:.9g}",
             f"vsn sn 0 dc {VDD / 2 - src[1]:.9g}",
             f"rsp sp vinp {SOURCE:g}",
             f"rsn sn vinn {SOURCE:g}",
             "vvn cmp_vn 0 dc 0",
             f"ven en 0 dc {VDD}",
             f"vcmp_en cmp_en 0 dc {VDD}",
             "vcmp_clk cmp_clk 0 dc 0"]
    lines += [f"v_{pin} {pin} 0 dc {VDD * lv[pin]:g}" for pin in LOGIC_PINS]
    lines.append(instance({"vss": "0"}).rstrip("\n"))
    lines += ["clp voutp 0 1p", "cln voutn 0 1p", ".control", "set num_threads=1"]
    previous = None
    for code in range(128):
        for k in range(7):
            bit = (code >> k) & 1
            if previous is None or bit != (previous >> k) & 1:
                lines.append(f"alter v_{dac}{k} dc={VDD * bit:g}")
        previous = code
        lines += ["op", "let vd = v(voutp) - v(voutn)", f'echo "point_{code} = $&vd"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text):
    """{code: V(voutp, voutn)} from a DC deck's log; every code 0..127 exactly once."""
    found = {}
    for m in re.finditer(r"^point_(\d+) = (\S+)\s*$", text.replace("\r", "\n"), re.M):
        code = int(m.group(1))
        try:
            value = float(m.group(2))
        except ValueError:
            raise BenchError(f"'{m.group(0)}' has no number") from None
        if not math.isfinite(value):
            raise BenchError(f"'{m.group(0)}' is not finite")
        if code in found or code > 127:
            raise BenchError(f"point {code} repeated or out of range")
        found[code] = value
    if len(found) != 128:
        raise BenchError(f"{128 - len(found)} of 128 DC points missing")
    return found


def residue(params, step):
    """Share of a step at the comparator's input still unsettled one clock later: e^(-T/tau) of
    the slowest stage at the step's set-up (closed-loop tau = noise gain / 2 pi GBW; a short
    across N puts half its resistance beside each leg), times HEADROOM."""
    _, _, tap1, tap2, shorts = STEPS[step]
    stages = ((params["r0_1"] + SOURCE, params[f"rab1_{tap1}"], params[f"rf1_{tap1}"],
               params["rsh_1"], shorts[0], params["gbw_1"]),
              (params["r0_2"], params[f"rab2_{tap2}"], params[f"rf2_{tap2}"], params["rsh_2"],
               shorts[1], params["gbw_2"]),
              (params["r0_b"], params["rab_b"], params["rf_b"], params["rsh_b"], shorts[2],
               params["gbw_b"]))
    tau = 0.0
    for r_in, rab, rf, rsh, shorted, gbw in stages:
        r_n = r_in * rsh / (2 * r_in + rsh) if shorted else r_in
        tau = max(tau, (1 + rf / (rab + r_n)) / (2 * math.pi * gbw))
    return HEADROOM * math.exp(-(TCLK - 2 * EDGE) / tau)


def search(points, trip, margin, unsettled=0.0, before=None):
    """The SAR of one step on the model's points: its sense (1 = a rising code raises the
    comparator input), each trial code with its comparator answer, and the final code.
    A decision closer to the trip point than margin, plus the unsettled share of the step since
    the previous strobe (cubed for a step's first decision, three clocks after its set-up, from
    the input before it), can't be predicted, so it is an error."""
    slope = points[127] - points[0]
    if slope == 0:
        raise BenchError("the searched code does not move the output")
    sense = int(slope > 0)
    code, trials, previous = 0, [], None
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        v = points[trial] - trip
        if previous is not None:
            left = unsettled * abs(v - previous)
        elif before is not None:
            left = unsettled ** 3 * abs(v - before)
        else:
            left = 0.0
        if abs(v) < margin + left:
            raise BenchError(f"trial {trial}: comparator input {v * 1e6:.1f} uV from its trip, "
                             f"inside {margin * 1e6:.0f} uV + {left * 1e6:.0f} uV unsettled")
        answer = int(v > 0)
        trials.append((trial, answer))
        previous = v
        if answer != sense:
            code = trial
    return sense, trials, code


def decisions(step):
    """Bit and vote (1..VOTES, or 0 for one strobe) of each strobe of a step's search."""
    out = []
    for bit in range(6, -1, -1):
        out += [(bit, v + 1) for v in range(VOTES)] if bit < VOTED[step] else [(bit, 0)]
    return out


def expect(work, name):
    """Expected senses, finals and strobe-by-strobe codes and answers of one offset set."""
    params, src = parameters(name), SETS[name]["src"]
    margin = MARGIN * params["cmp_width"]
    finals, senses, strobes, before = [], [], [], None
    for step in range(6):
        folder = os.path.join(work, f"dc_{name}", f"step{step + 1}")
        try:
            text = ngspice(folder, "dc.sp", dc_deck(params, src, step, finals))
        except ModelError as e:
            raise BenchError(str(e)) from None
        points = read_points(text)
        try:
            sense, trials, final = search(points, params["cmp_trip"], margin,
                                          residue(params, step), before)
        except BenchError as e:
            raise BenchError(f"offsets {name}, step {step + 1}: {e}") from None
        before = points[final] - params["cmp_trip"]

        # a pushed vote must turn over
        by_bit = dict(zip(range(6, -1, -1), trials))
        for bit in range(VOTED[step]):
            trial = by_bit[bit][0]
            if abs(points[trial] - params["cmp_trip"]) > PUSH * VDD / 2:
                raise BenchError(f"offsets {name}, step {step + 1}: vote at code {trial} is "
                                 f"beyond half the push")

        for bit, vote in decisions(step):
            trial, answer = by_bit[bit]
            codes = pin_codes(step, finals)
            codes[min(step, 4)] = trial
            strobes.append((codes, answer, step, vote))
        finals.append(final)
        senses.append(sense)
    return {"senses": senses, "finals": finals, "strobes": strobes}


def plan_text(exp, starts, completed, abandoned, sweep, flips):
    """The checker's plan for one run, as $readmemh reads it (bytes in hex)."""
    if len(exp["strobes"]) != STROBES:
        raise BenchError(f"{len(exp['strobes'])} strobes planned, not {STROBES}")
    out = ["// starts, completed, abandoned, gain sweep, vote flips",
           " ".join(f"{v:02x}" for v in (starts, completed, abandoned, int(sweep), flips)),
           "// final codes " + " ".join(CODES),
           " ".join(f"{v:02x}" for v in exp["finals"]),
           "// each strobe: tb t2 t1 d1 d2 pins, comparator answer, s1 (one-hot), s2 tap, "
           "shorts (sh1 sh2 shb), step - 1, vote (0 for one strobe)"]
    first = {}
    for n, (codes, answer, step, vote) in enumerate(exp["strobes"]):
        _, _, tap1, tap2, shorts = STEPS[step]
        setup = [1 << TAPS1.index(tap1), tap2, shorts[0] << 2 | shorts[1] << 1 | shorts[2]]
        first.setdefault(step, n)
        out.append(" ".join(f"{v:02x}" for v in codes + [answer] + setup + [step, vote])
                   + f"  // step {step + 1} strobe {n - first[step]}")
    return "\n".join(out) + "\n"


# ---------------- co-simulation runs ----------------

class Timeline:
    """Host pin levels over time. Every change lands 50 ns before a rising clock edge."""

    def __init__(self):
        self.events = {p: [(0.0, 0)] for p in DIN if p not in ("cmp_out", "clk")}
        self.t = 0.0

    def at(self, clocks):
        self.t = round(clocks) * TCLK + 0.25 * TCLK
        return self

    def wait(self, clocks):
        return self.at(self.t / TCLK + clocks)

    def set(self, pin, level):
        self.events[pin].append((self.t, int(level)))
        return self

    def gain(self, code):
        for k in range(5):
            self.set(f"gain{k}", (code >> k) & 1)
        return self

    def source(self, pin):
        pts = []
        level = self.events[pin][0][1]
        for t, v in self.events[pin]:
            if v != level:
                pts += [f"{t:.9g} {VDD * level:g}", f"{t + EDGE:.9g} {VDD * v:g}"]
                level = v
        if not pts:
            return f"v_{pin} {pin} 0 dc {VDD * level:g}"
        return f"v_{pin} {pin} 0 pwl(0 {VDD * self.events[pin][0][1]:g} " + " ".join(pts) + ")"


def vector(nodes, prefix=""):
    words, lines, line = [prefix + n for n in nodes], [], "+"
    for w in words:
        if len(line) + len(w) > 96:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return "\n".join(lines)


def cosim_deck(title, params, src, timeline, stop, vvp, plan, host=None):
    lines = [f"logic bench: {title}",
             card(params).rstrip("\n"),
             f"vdd vdd 0 dc {VDD}",
             f"vsp sp 0 dc {VDD / 2 + src[0]:.9g}",
             f"vsn sn 0 dc {VDD / 2 - src[1]:.9g}",
             f"rsp sp vinp {SOURCE:g}",
             f"rsn sn vinn {SOURCE:g}",
             f"bvn cmp_vn 0 v = {PUSH:g} * (v(push_up) - v(push_down))",
             f"v_clk clk 0 pulse(0 {VDD:g} {TCLK / 2:.9g} {EDGE:g} {EDGE:g} "
             f"{TCLK / 2 - EDGE:.9g} {TCLK:.9g})"]
    lines += [timeline.source(p) for p in timeline.events]
    lines.append(instance({"vss": "0"}).rstrip("\n"))
    lines += ["clp voutp 0 1p", "cln voutn 0 1p"]

    # bridges and the logic with its checker
    lines += [f".model logic_in adc_bridge in_low={VDD / 2:g} in_high={VDD / 2:g} "
              f"rise_delay={EDGE:g} fall_delay={EDGE:g}",
              f".model logic_out dac_bridge out_low=0 out_high={VDD:g} t_rise={EDGE:g} "
              f"t_fall={EDGE:g}",
              f'.model checked d_cosim simulation="ivlng" sim_args=["{vvp}" "+plan+{plan}"'
              + "".join(f' "+host_{k}={v:g}"' for k, v in sorted((host or {}).items())) + "]",
              "alin [", vector(DIN), "+ ] [", vector(DIN, "d_"), "+ ] logic_in",
              "acheck [", vector(DIN, "d_"), "+ ] [", vector(DOUT, "d_"), "+ ] checked",
              "alout [", vector(DOUT, "d_"), "+ ] [", vector(DOUT), "+ ] logic_out"]
    lines += [".control", "set num_threads=1", f"tran {EDGE:g} {stop:.9g} 0 {5 * EDGE:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_report(text):
    """The checker's report line: failures, starts, completed, abandoned, gain codes seen."""
    text = text.replace("\r", "\n")
    found = re.findall(r"^sar_ctrl_check: failures (\d+) starts (\d+) completed (\d+) "
                       r"abandoned (\d+) gains (\d+) pushed (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} checker reports in the log, expected one")
    return dict(zip(("failures", "starts", "completed", "abandoned", "gains", "pushed"),
                    (int(v) for v in found[0])))


def calibration_clocks():
    """Clocks from a start edge to cal_done: 8 to the first strobe, 2 after each set-up change."""
    return 8 + STROBES + 2 * (len(STEPS) - 1)


def cases():
    """Each run: offset set, timeline, stop time, the counts the checker must see, and the
    checker's host on clk (requests, gap and phase as it takes them) or None."""
    runs = []
    cal = calibration_clocks()

    # held cal_start: one calibration, then every gain code
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).at(5).set("cal_start", 1)
    t.wait(cal + 12)
    for g in range(32):
        t.gain(g).wait(1)
    t.wait(2).set("report", 1)
    runs.append(("held_start", "a", t, t.t + 2 * TCLK, (1, 1, 0, True, 0), None))

    # three calibrations back to back, each held until the host reads cal_done = 1
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).wait(3 * (cal + 20)).set("report", 1)
    host = {"requests": 3, "gap": 2, "phase": 150, "after": 5}
    runs.append(("back_to_back", "b", t, t.t + 2 * TCLK, (3, 3, 0, False, 0), host))

    # a second request from a host on clk: raised 1 ns after an edge, cal_done read at the next
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).wait(2 * (cal + 20)).set("report", 1)
    host = {"requests": 2, "gap": 3, "phase": 1, "after": 5}
    runs.append(("host_on_clk", "c", t, t.t + 2 * TCLK, (2, 2, 0, False, 0), host))

    # one clock low between requests
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).wait(3 * (cal + 20)).set("report", 1)
    host = {"requests": 3, "gap": 1, "phase": 1, "after": 5}
    runs.append(("one_clock_gap", "d", t, t.t + 2 * TCLK, (3, 3, 0, False, 0b00100), host))

    # cal_start before en: the calibration runs once en rises
    t = Timeline().at(1).set("rst_n", 1).at(2).set("cal_start", 1).at(12).set("en", 1)
    t.wait(cal + 12).set("cal_start", 0).wait(4)
    for g in (31, 15, 14, 0, 29, 28, 30):
        t.gain(g).wait(1)
    t.wait(2).set("report", 1)
    runs.append(("start_before_en", "b", t, t.t + 2 * TCLK, (1, 1, 0, False, 0), None))

    # en falling in step 4 with cal_start held: abandoned, then run again once en is back
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).at(5).set("cal_start", 1)
    t.wait(10).set("cal_start", 0).wait(cal)
    t.gain(20).wait(2).set("cal_start", 1).wait(3 + 50).set("en", 0).wait(10).set("en", 1)
    t.wait(cal + 12).set("cal_start", 0).gain(3).wait(2).set("report", 1)
    runs.append(("en_falls", "c", t, t.t + 2 * TCLK, (3, 2, 1, False, 0b10001), None))

    # a one-clock request just before en falls: it runs once en is back
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).at(10).set("cal_start", 1)
    t.wait(1).set("cal_start", 0).wait(1).set("en", 0).wait(20).set("en", 1)
    t.wait(cal + 12).set("report", 1)
    runs.append(("pulse_before_en_falls", "a", t, t.t + 2 * TCLK, (1, 1, 0, False, 0), None))

    # reset in step 5: codes to mid-code, cal_done low, then a new calibration
    t = Timeline().at(1).set("rst_n", 1).at(2).set("en", 1).at(5).set("cal_start", 1)
    t.wait(10).set("cal_start", 0).wait(cal).gain(25).wait(2).set("cal_start", 1)
    t.wait(3 + 80).set("rst_n", 0).set("cal_start", 0).wait(5).gain(9).wait(2).gain(17)
    t.wait(3).set("rst_n", 1).wait(10).set("cal_start", 1).wait(cal + 12)
    t.set("cal_start", 0).gain(6).wait(2).set("report", 1)
    runs.append(("reset", "d", t, t.t + 2 * TCLK, (3, 2, 1, False, 0b01010), None))
    return runs


def compile_checker(work):
    vvp = os.path.join(work, "sar_ctrl_check.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "sar_ctrl_check", "-o", vvp]
    rc = subprocess.call(cmd + CHECK_SV + RTL, stdout=sys.stderr, stderr=sys.stderr)
    if rc != 0 or not os.path.isfile(vvp):
        raise BenchError(f"iverilog exit {rc}")
    return vvp


def pushed_bits(flips):
    """Each voted bit of a calibration with the number of its votes that flips turns over."""
    out = []
    for step in range(len(STEPS)):
        for bit in range(VOTED[step] - 1, -1, -1):
            out.append((step, bit, bin(flips & ((1 << VOTES) - 1)).count("1")))
    return out


def run_case(work, vvp, case, expected):
    name, set_name, timeline, stop, counts, host = case
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    flips = counts[-1]
    if flips:
        bits = pushed_bits(flips)
        say(f"{name}: votes pushed per calibration, by step and bit: "
            + ", ".join(f"{s + 1}.{b} {n}" for s, b, n in bits)
            + f" ({sum(n for _, _, n in bits)} in all)")
    plan = os.path.join(folder, "plan.hex")
    with open(plan, "w") as f:
        f.write(plan_text(expected[set_name], *counts))
    deck = cosim_deck(f"{name}, offsets {set_name}", parameters(set_name),
                      SETS[set_name]["src"], timeline, stop, vvp, plan, host)
    try:
        text = ngspice(folder, "cosim.sp", deck)
    except ModelError as e:
        raise BenchError(str(e)) from None
    report = read_report(text)
    for ln in re.findall(r"^sar_ctrl_check: FAIL .*$", text.replace("\r", "\n"), re.M)[:3]:
        say(f"{name}: {ln[len('sar_ctrl_check: '):]}")
    say(f"{name} (offsets {set_name}): {report['failures']} failed checks, "
        f"{report['starts']} started, {report['completed']} completed, "
        f"{report['abandoned']} abandoned, {report['pushed']} votes pushed")
    return report["failures"]


def reset_figure():
    """Run the Icarus reset test and pass its figures on."""
    out = subprocess.run(["bash", RESET_FIGURE], stdout=subprocess.PIPE, text=True)
    sys.stdout.write(out.stdout)
    sys.stdout.flush()
    if out.returncode != 0:
        raise BenchError(f"{RESET_FIGURE}: exit {out.returncode}")


def main(argv):
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("no run folder: give one, or run under signoff")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    say("reset test (Icarus, RTL and kit cells)")
    reset_figure()

    say("building sar_ctrl with its checker")
    vvp = compile_checker(work)

    expected = {}
    for name in SETS:
        exp = expect(work, name)
        expected[name] = exp
        say(f"offsets {name}: senses {''.join(map(str, exp['senses']))}, expected codes "
            + " ".join(f"{c} {v}" for c, v in zip(CODES, exp["finals"])))
    if len({tuple(e["senses"]) for e in expected.values()}) != 1:
        raise BenchError("the model's senses differ between offset sets")

    failures = 0
    for case in cases():
        failures += run_case(work, vvp, case, expected)
    print(f"failures = {failures}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, ModelError, OSError) as e:
        print(f"logic: error: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
