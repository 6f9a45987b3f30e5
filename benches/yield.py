"""Calibration yield on the behavioural model"""
import math
import os
import random
import re
import resource
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
for _path in (ROOT, BENCHES):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import model_deck  # noqa: E402
from model_deck import op_voltages  # noqa: E402
import model_offsets  # noqa: E402
import model_stages  # noqa: E402
from drift import logic_pins, with_root  # noqa: E402
from measure import drift, noise  # noqa: E402
from measure.common import MeasureError, emit, read_table  # noqa: E402

CALIB_DECK = os.path.join(BENCHES, "calib.sp")
COSIM = os.path.join(ROOT, "build", "logic", "sar_ctrl_cosim.vvp")
NOISE_SWEEP = "dec 5 1k 3g"
NOISE_INCLUDES = ("cells/vga_analog.spice", "benches/include/chip_bias.spice",
                  "benches/include/static_controls.spice", "benches/include/ac_stimulus.spice",
                  "benches/include/dut.spice")

# taps (stage 1, stage 2) and closed shorts of calibration steps 1 to 6, trims at mid-code
NOISE_SETUPS = {1: ((0, 0), ("sh1", "sh2", "shb")), 2: ((0, 14), ("sh1", "sh2")),
                3: ((18, 14), ("sh1",)), 4: ((18, 14), ()), 5: ((0, 14), ()), 6: ((14, 14), ())}

GAINS = tuple(range(29))
LIMITS_MV = {"ok_5mv": 5.0, "ok_3mv": 3.0}
EXTERNAL_SPAN = 5e-3

# timeline: benches/calib.sp's clock, reset, en and cal_start; the gain pins then step through
# every gain after cal_done, and each gain's pins are read near the end of its dwell
TIMING_SOURCES = ("vclk", "vrst", "ven", "vcs")
PERIOD = 200e-9
SWEEP_AT = 24.0e-6
DWELL = 100e-9
READ_BEFORE = 10e-9
TSTOP = SWEEP_AT + len(GAINS) * DWELL
EDGE = 1e-9

# set-up of each calibration step from the logic pins (levels over vdd), for the decision noise
STEP_SETUPS = (
    "l(shb)",
    "l(sh2)*(1-l(shb))",
    "l(sh1)*(1-l(sh2))",
    "(1-l(sh1))*l(s1_18)",
    "(1-l(sh1))*l(s1_0)*l(s2_14)",
    "(1-l(sh1))*l(s1_14)*l(s2_14)",
)


OP_RAW = "op.raw"


class BenchError(Exception):
    """A run that can't give the figures."""


def say(text):
    print(f"yield: {text}", flush=True)


# ---- inputs

def comparator_noise_deck(header, netlist):
    """The comparator alone (benches/include/comparator_alone.spice) and its .noise run."""
    lines = ["yield noise: the comparator alone", header.rstrip("\n"), f".include {netlist}",
             "vdd vdd 0 {vdd}", ".include $ROOT/benches/include/comparator_alone.spice",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"noise v(xcn.pop, xcn.pon) vcin {NOISE_SWEEP}", "setplot previous",
             "wrdata noise_cmp.dat onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return with_root("\n".join(lines))


def noise_deck(header, netlist, vdd, nodesets):
    """The whole circuit as benches/noise.sp places it, comparator on, with nodesets at the
    circuit's operating point, and a .noise run at each calibration set-up; no KLU, which breaks
    .noise."""
    lines = ["yield noise: the whole circuit at the six calibration set-ups", header.rstrip("\n"),
             f".include {netlist}"]
    lines += [f".include $ROOT/{p}" for p in NOISE_INCLUDES]
    lines += [f".nodeset {name}={value:.9g}" for name, value in sorted(nodesets.items())]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, (taps, shorts) in NOISE_SETUPS.items():
        levels = model_offsets.pin_levels(taps, shorts)
        lines += [f"alter v_{p} dc={vdd if v else 0}" for p, v in sorted(levels.items())]
        lines += [f"alter v_cmp_en dc={vdd:.9g}",
                  f"noise v(voutp, voutn) vsp {NOISE_SWEEP}", "setplot previous",
                  f"wrdata noise_s{k}.dat onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return with_root("\n".join(lines))


def decision_noise(header, netlist, vdd, folder, op_raw):
    """Decision noise (V rms) at calibration steps 1 to 6, from this run's own .noise estimate at
    its corner, devices nominal: the comparator alone, then the whole circuit at each set-up."""
    nominal = model_stages.nominal_header(header)
    model_deck.ngspice(folder, "comparator.sp", comparator_noise_deck(nominal, netlist),
                       "comparator.log")
    nodesets = op_voltages(op_raw)
    model_deck.ngspice(folder, "noise.sp", noise_deck(nominal, netlist, vdd, nodesets))
    _, _, _, total = noise.decision_noise(folder, tuple(NOISE_SETUPS))
    return [total[k] for k in sorted(NOISE_SETUPS)]


def sample_seed(text):
    """The run's mismatch seed as an integer; the run without mismatch is 0."""
    if text is None or text.strip() == "":
        return 0
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise MeasureError(f"seed '{text}' is not a whole number")
    return int(text)


def draws(seed, periods):
    """The sample's external offset (V, uniform within +/-5 mV) and a unit Gaussian value for
    each clock period, from a generator seeded by the sample."""
    rng = random.Random(seed)
    offset = rng.uniform(-EXTERNAL_SPAN, EXTERNAL_SPAN)
    return offset, [rng.gauss(0.0, 1.0) for _ in range(periods)]


def timing_sources():
    """The clock, reset, en and cal_start sources of benches/calib.sp, as written there."""
    with open(CALIB_DECK) as f:
        text = f.read()
    out = []
    for name in TIMING_SOURCES:
        found = re.findall(rf"^{name}\s.*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{CALIB_DECK}: {len(found)} lines for {name}, expected one")
        out.append(found[0])
    return out


# ---- deck parts

def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def steps_pwl(start, step, values, edge=EDGE):
    """PWL points holding values[k] from start + k*step (values[0] from time 0)."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = start + k * step
            points += [(t - edge, values[k - 1]), (t, values[k])]
    return points


def gain_sources(vdd):
    """The gain pins: 0 dB through the calibration, then each gain for one dwell."""
    lines = []
    for bit in range(4, -1, -1):
        levels = [0.0] + [vdd if (g >> bit) & 1 else 0.0 for g in GAINS]
        points = steps_pwl(SWEEP_AT - DWELL, DWELL, levels)
        lines.append(f"vg{bit} gain{bit} 0 {pwl(points)}")
    return lines


def read_times():
    return {g: SWEEP_AT + (g + 1) * DWELL - READ_BEFORE for g in GAINS}


def noise_sources(unit, rms):
    """Decision noise on cmp_vn: a unit value held for each clock period (changing at the falling
    edges, away from the strobes), times the rms of the step whose set-up the pins show."""
    points = steps_pwl(0.0, PERIOD, list(unit))
    scale = " + ".join(f"{r:.6g}*{s}" for r, s in zip(rms, STEP_SETUPS))
    scale = re.sub(r"\bl\((\w+)\)", r"(v(\1)/v(vdd))", scale)
    return [f"vun unoise 0 {pwl(points)}",
            f"bvn cmp_vn 0 v = v(unoise) * ({scale})"]


def cosim_deck(params, vdd, offset, unit, rms, pins):
    lines = ["yield: the model calibrating with sar_ctrl in co-simulation",
             f".param vdd={vdd:.9g}",
             ".include $ROOT/benches/include/logic_cosim.spice",
             "vdd vdd 0 {vdd}"]
    lines += timing_sources() + gain_sources(vdd)
    lines += model_offsets.source_lines(offset)
    lines += ["rsp sp vinp 1k", "rsn sn vinn 1k", "clp voutp 0 1p", "cln voutn 0 1p"]
    lines += noise_sources(unit, rms)
    lines.append(model_deck.card(params).rstrip("\n"))
    lines.append(model_deck.instance({"vss": "0"}).rstrip("\n"))
    lines.append(".save v(vdd) v(cal_done) " + " ".join(f"v({p})" for p in pins))
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 2n {TSTOP:.9g} 0 10n",
              "let caldone = v(cal_done) / v(vdd)"]
    lines += [f"let {drift.PIN_PREFIX}{p} = v({p}) / v(vdd)" for p in pins]
    lines.append("wrdata pins.dat caldone " + " ".join(f"{drift.PIN_PREFIX}{p}" for p in pins))
    lines += [".endc", ".end"]
    return with_root("\n".join(lines))


# ---- figures

def done_before(table, t):
    """cal_done rose before time t."""
    return any(c >= 0.5 and x < t for x, c in zip(table["time"], table["caldone"]))


def codes_of(levels):
    return {dac: drift.code_of(levels, dac) for dac in model_deck.DACS}


def figures(offsets):
    """ok_5mv and ok_3mv (1 when every gain's |offset| is within the limit) and worst_mv."""
    if set(offsets) != set(GAINS):
        raise MeasureError(f"offsets at {len(offsets)} gains, expected {len(GAINS)}")
    worst = max(abs(v) for v in offsets.values()) * 1e3
    if not math.isfinite(worst):
        raise MeasureError("an offset is not finite")
    out = {name: 1 if worst <= limit else 0 for name, limit in LIMITS_MV.items()}
    out["worst_mv"] = worst
    return out


# ---- run

def calibrate(folder, params, vdd, offset, unit, rms):
    """The model calibrating with sar_ctrl; the logic pin levels at each gain afterwards."""
    pins = [p for p in logic_pins() if p in model_deck.PORTS]
    model_deck.ngspice(folder, "cosim.sp", cosim_deck(params, vdd, offset, unit, rms, pins))
    table = read_table(os.path.join(folder, "pins.dat"),
                       ["time", "caldone"] + [f"{drift.PIN_PREFIX}{p}" for p in pins])
    if not done_before(table, SWEEP_AT):
        raise BenchError(f"cal_done did not rise before {SWEEP_AT * 1e6:g} us")
    levels = {g: drift.levels_at(table, pins, t) for g, t in read_times().items()}
    for g, lv in levels.items():
        closed = [s for s in ("sh1", "sh2", "shb") if lv[s]]
        if closed:
            raise BenchError(f"gain {g}: shorts {closed} closed after the calibration")
    return levels


def run():
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("HEADER", "NETLIST", "DIR", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not run by signoff: no SIGNOFF_{', SIGNOFF_'.join(missing)}")
    for path in (COSIM, model_deck.OSDI):
        if not os.path.isfile(path):
            raise BenchError(f"{path} missing: run make")
    with open(env["HEADER"]) as f:
        header = f.read()
    work, netlist = env["DIR"], env["NETLIST"]
    vdd = model_offsets.header_vdd(header)
    seed = sample_seed(os.environ.get("SIGNOFF_SEED"))

    # per-sample parameters from the transistors; the whole circuit's point with every short
    # closed and the comparator on is kept as the noise run's nodesets
    stage, circuit = model_offsets.sample_params(header, netlist, work, OP_RAW)
    trip = model_offsets.comparator_trip(header, netlist, os.path.join(work, "cmp"))
    params = model_offsets.model_params(stage, circuit, trip)

    # decision noise from this run's own .noise estimate
    say(".noise at the comparator and the six calibration set-ups")
    rms = decision_noise(header, netlist, vdd, os.path.join(work, "noise"),
                         os.path.join(work, "circuit", OP_RAW))

    # calibrate the model with its own external offset and decision noise
    offset, unit = draws(seed, math.ceil(TSTOP / PERIOD) + 1)
    say(f"model calibrating with sar_ctrl, external offset {offset * 1e3:+.3f} mV, seed {seed}")
    levels = calibrate(os.path.join(work, "cosim"), params, vdd, offset, unit, rms)

    # residual output offset at every gain, codes kept
    say("residual offset at the 29 gains")
    states = [(f"g{g}", levels[g]) for g in GAINS]
    out = model_offsets.model_outputs(params, vdd, offset, states, os.path.join(work, "residual"))
    offsets = {g: out[f"g{g}"] for g in GAINS}

    # record every gain's residual for the datasheet's plot
    with open(os.path.join(work, "residual.csv"), "w") as f:
        f.write("corner,sample,gain,offset_mv\n")
        for g in GAINS:
            f.write(f"{env['CORNER']},{seed},{g},{offsets[g] * 1e3:.6g}\n")

    for name, value in figures(offsets).items():
        emit(name, value)
    emit("external_mv", offset * 1e3)
    for k, value in zip(sorted(NOISE_SETUPS), rms):
        emit(f"noise_s{k}_mv", value * 1e3)
    emit("cmp_trip_mv", trip * 1e3)
    for k in model_offsets.STAGES:
        emit(f"vos_{k}_mv", circuit[f"vos_{k}"] * 1e3)
        emit(f"step_{k}_mv", model_offsets.trim_step(circuit, k) * 1e3)
        emit(f"rsh_{k}_ohm", circuit[f"rsh_{k}"])
    for dac in model_deck.DACS:
        emit(f"lsb_{dac}_na", model_offsets.dac_lsb(circuit, dac) * 1e9)
    for dac, code in codes_of(levels[0]).items():
        emit(f"code_{dac if dac != 'd2' else 'd2_0'}", code)
    emit("code_d2_1", codes_of(levels[28])["d2"])
    for g in (0, 14, 28):
        emit(f"offset_{g}db_mv", offsets[g] * 1e3)
    cpu = sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))
    say(f"{cpu:.1f} s of CPU (this script and its ngspice runs)")


if __name__ == "__main__":
    try:
        run()
    except (BenchError, MeasureError, model_deck.ModelError) as e:
        print(f"yield error: {e}", file=sys.stderr)
        print(f"yield error: {e}")
        sys.exit(2)
