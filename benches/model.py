"""Behavioural model against the transistors"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from drift import with_root  # noqa: E402
from model_deck import ModelError, card, defaults, ngspice, require_osdi, seeded  # noqa: E402
from model_offsets import offset_check, sample_params  # noqa: E402
from model_stages import origin, stage_params  # noqa: E402
from measure.common import MeasureError, emit  # noqa: E402
from measure.gain import CODES  # noqa: E402

GAIN_DECK = os.path.join(ROOT, "benches", "gain.sp")
FREQUENCY = "1meg"
SOURCE = 1e3     # the bench's source leg drives stage 1; stage 2 is driven by stage 1's opamp
CODES_FULL = 127
OFFSET_SCALE_MV = 5.0


def say(text):
    print(f"model: {text}", flush=True)


def gain_deck(header, netlist, model_card=None):
    """benches/gain.sp at 1 MHz, on the circuit, or on the model where model_card is given."""
    with open(GAIN_DECK) as f:
        title, _, body = f.read().partition("\n")
    ac = re.findall(r"^\s*ac lin 1 100k 100k\s*$", body, re.M)
    dut = re.findall(r"^\.include \$ROOT/benches/include/dut\.spice\s*$", body, re.M)
    if len(ac) != 1 or len(dut) != 1:
        raise ModelError(f"{GAIN_DECK}: expected one 100 kHz ac line and one dut include")
    body = re.sub(r"^(\s*)ac lin 1 100k 100k\s*$", rf"\1ac lin 1 {FREQUENCY} {FREQUENCY}", body,
                  flags=re.M)
    if model_card is not None:
        body = body.replace("benches/include/dut.spice", "benches/include/model_dut.spice")
        body = model_card + body
    return f"{title} (at {FREQUENCY})\n{header.rstrip()}\n.include {netlist}\n{with_root(body)}"


def read_gains(log_text, what):
    gains = {}
    for m in re.finditer(r"^gdb_(\d+) = (\S+)\s*$", log_text, re.M):
        try:
            gains[int(m.group(1))] = float(m.group(2))
        except ValueError:
            raise ModelError(f"{what}: '{m.group(0)}' has no number") from None
    missing = [k for k in CODES if k not in gains]
    if missing:
        raise ModelError(f"{what}: no gain for codes {missing}")
    return gains


def gain_diff(model_db, circuit_db):
    """Worst |model - circuit| gain over the 29 codes, and its code."""
    worst = max(CODES, key=lambda k: abs(model_db[k] - circuit_db[k]))
    return abs(model_db[worst] - circuit_db[worst]), worst


def nominal_card(stages):
    """The model card for the gain comparison: the stages' network and opamps; the trims, offsets
    and comparator don't act on the small-signal gain and are left at the model's defaults."""
    params = defaults()
    params.update({k: v for k, v in stages.items() if k in params})
    return card(params)


def write_parameters(folder, params, stages=()):
    """The model's parameters of this run, one `name value` line each, for the record; each
    parameter of the block runs is followed by the run that gave it, and printed in the log."""
    with open(os.path.join(folder, "model_parameters.txt"), "w") as f:
        for name in sorted(params):
            where = f"  # {origin(name)}" if name in stages else ""
            f.write(f"{name} {params[name]:.9g}{where}\n")
    for name in sorted(stages):
        say(f"{name} = {params[name]:.6g} from {origin(name)}")


def d_steps(stages, circuit):
    """Each d trim's input-referred step in mV: the mean differential current step, 2 sum(I_k)/127,
    times R0 plus the resistance that drives the stage."""
    steps = {}
    for dac, r0, rs in (("d1", stages["r0_1"], SOURCE), ("d2", stages["r0_2"], 0.0)):
        full = sum(circuit[f"i{dac}_{k}"] for k in range(7))
        if not full > 0:
            raise ModelError(f"{dac}: no bit current")
        steps[dac] = 2 * full / CODES_FULL * (r0 + rs) * 1e3
    return steps


def run_gain(env, header):
    say("stage parameters from block runs (stages/stages.sp)")
    stages = stage_params(header, env["NETLIST"], env["DIR"])
    write_parameters(env["DIR"], stages, stages)
    for name in ("a0_1", "a0_2", "a0_b", "gbw_1", "gbw_2", "gbw_b", "r0_1", "r0_2", "r0_b",
                 "rin_1", "vsw_1", "vsw_2", "vsw_b"):
        emit(name, stages[name])

    say("circuit gain at 1 MHz, 29 codes, from nodesets at its first operating point")
    folder = os.path.join(env["DIR"], "circuit")
    log = ngspice(folder, "gain.sp", seeded(gain_deck(header, env["NETLIST"]), folder, "gain"))
    circuit = read_gains(log, "circuit")

    say("model gain at 1 MHz, 29 codes")
    log = ngspice(os.path.join(env["DIR"], "model"), "gain.sp",
                  gain_deck(header, env["NETLIST"], nominal_card(stages)))
    model = read_gains(log, "model")

    diff, code = gain_diff(model, circuit)
    emit("circuit_gain_28db", circuit[28])
    emit("model_gain_28db", model[28])
    emit("worst_code", code)
    emit("gain_diff_db", diff)


def run_trim(env, header):
    say("block parameters: the block runs and the whole circuit's trim set-ups")
    stages, circuit = sample_params(header, env["NETLIST"], env["DIR"])
    write_parameters(env["DIR"], {**stages, **circuit}, stages)
    steps = d_steps(stages, circuit)
    for dac, mv in steps.items():
        emit(f"{dac}_step_mv", mv)
    emit("d_lsb_mv", max(steps.values()))


def offset_error_pct(pairs):
    """Worst |model - circuit| over the larger of |circuit| and the 5 mV offset limit, in %."""
    if not pairs:
        raise ModelError("offset check: no gains")
    return max(abs(m - c) / max(abs(c), OFFSET_SCALE_MV) * 100 for c, m in pairs.values())


def run_offset(env, header):
    say("offsets: the circuit against the model, fixed unequal codes, 0/14/28 dB")
    found = offset_check(header, env["NETLIST"], env["DIR"])
    write_parameters(env["DIR"], found["params"],
                     [k for k in found["stage"] if k in found["params"]])
    for gain, (circuit_mv, model_mv) in sorted(found["pairs"].items()):
        emit(f"circuit_offset_{gain}db_mv", circuit_mv)
        emit(f"model_offset_{gain}db_mv", model_mv)
    emit("offset_diff_mv", found["offset_diff_mv"])
    emit("offset_err_pct", offset_error_pct(found["pairs"]))


def run(env, part):
    """gain: the gain comparison (without mismatch); trim: the d trims' step that the model takes;
    with a mismatch sample, the offset comparison, which needs the sample's own offsets."""
    require_osdi()
    with open(env["HEADER"]) as f:
        header = f.read()
    if part == "trim":
        run_trim(env, header)
    elif env.get("SEED"):
        run_offset(env, header)
    else:
        run_gain(env, header)


if __name__ == "__main__":
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("HEADER", "NETLIST", "DIR", "SEED")}
    try:
        missing = [k for k, v in env.items() if not v and k != "SEED"]
        if missing:
            raise ModelError(f"not run by signoff: no SIGNOFF_{', SIGNOFF_'.join(missing)}")
        part = sys.argv[1] if len(sys.argv) > 1 else "gain"
        if part not in ("gain", "trim"):
            raise ModelError(f"unknown part {part}: gain or trim")
        run(env, part)
    except (ModelError, MeasureError, OSError) as e:
        print(f"model error: {e}", file=sys.stderr)
        print(f"model error: {e}")
        sys.exit(2)
