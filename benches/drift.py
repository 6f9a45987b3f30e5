"""Trim codes kept across temperature"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import calib, drift  # noqa: E402
from measure.common import MeasureError, emit, read_table  # noqa: E402

CALIB_DECK = os.path.join(ROOT, "benches", "calib.sp")
STATIC_PINS = os.path.join(ROOT, "benches", "include", "static_controls.spice")
COSIM = os.path.join(ROOT, "build", "logic", "sar_ctrl_gates.vvp")

# calib.sp runs the top cell as benches/include/top.spice places it; vga_analog's logic pins are
# nets inside that instance
TOP_INCLUDE = ".include $ROOT/benches/include/top.spice"
TOP_INSTANCE = "x1"

# hold deck timeline: en rises at 0.5 us, then 0, 14 and 28 dB
EN_AT = 0.5e-6
SCHEDULE = ((0.0, 0), (4.0e-6, 14), (6.5e-6, 28))
TSTOP = 9.0e-6
EDGE = 1e-9


class BenchError(Exception):
    """A simulation or a deck that can't give the figures."""


def say(text):
    print(f"drift: {text}", flush=True)


def tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def with_temp(header, temp):
    """The header with its one .temp line set to temp."""
    lines = header.splitlines()
    at = [i for i, ln in enumerate(lines) if re.match(r"\s*\.temp\b", ln, re.I)]
    if len(at) != 1:
        raise BenchError(f"header has {len(at)} .temp lines, expected one")
    lines[at[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def with_root(text):
    """Deck text with $ROOT set, and each .include under $ROOT inlined the same way."""
    out = []
    for ln in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", ln, re.I)
        if m:
            with open(os.path.join(ROOT, m.group(1))) as f:
                out.append(with_root(f.read()).rstrip("\n"))
        else:
            out.append(ln.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def logic_pins():
    """vga_analog's logic pins, as benches/include/static_controls.spice names them."""
    with open(STATIC_PINS) as f:
        pins = re.findall(r"^v_(\S+)\s", f.read(), re.M)
    if not pins:
        raise BenchError(f"{STATIC_PINS}: no logic pins")
    return pins


def calib_deck(header, netlist, pins):
    """benches/calib.sp as signoff would run it (its title, the header, the cells, its body), and
    one more record, pins.dat: every logic pin over vdd, as sar_ctrl drives it."""
    with open(CALIB_DECK) as f:
        title, _, body = f.read().partition("\n")
    lines = with_root(body).splitlines()
    at_control = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    at_endc = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    if len(at_control) != 1 or len(at_endc) != 1:
        raise BenchError(f"{CALIB_DECK}: expected one .control block")

    # save the pins and write them after calib.sp's own record
    if TOP_INCLUDE not in body.splitlines():
        raise BenchError(f"{CALIB_DECK}: no '{TOP_INCLUDE}'")
    nodes = [f"v({TOP_INSTANCE}.{p})" for p in pins]
    record = [f"let {drift.PIN_PREFIX}{p} = {n} / v(vdd)" for p, n in zip(pins, nodes)]
    record.append("wrdata pins.dat " + " ".join(f"{drift.PIN_PREFIX}{p}" for p in pins))
    lines[at_endc[0]:at_endc[0]] = record
    lines[at_control[0]:at_control[0]] = [".save " + " ".join(nodes)]
    return f"{title}\n{header}.include {netlist}\n" + "\n".join(lines) + "\n"


def pwl_source(name, node, values):
    """A source holding values[k] from SCHEDULE[k]'s time on, with EDGE transitions."""
    if all(v == values[0] for v in values):
        return f"{name} {node} 0 dc {values[0]}"
    pts = [f"0 {values[0]}"]
    for (t, _), v0, v1 in zip(SCHEDULE[1:], values, values[1:]):
        if v1 != v0:
            pts += [f"{t:.6g} {v0}", f"{t + EDGE:.6g} {v1}"]
    return f"{name} {node} 0 pwl(" + " ".join(pts) + ")"


def hold_deck(header, netlist, levels):
    """The circuit with the logic pins held at the calibration's levels for each gain (codes kept),
    +5 mV at the source, at 0, 14 and 28 dB."""
    names = sorted(levels[0])

    lines = ["drift hold: kept trim codes as static levels, +5 mV source offset, 0/14/28 dB",
             header.rstrip("\n"),
             f".include {netlist}"]
    lines += [f".include $ROOT/{p}" for p in
              ("cells/vga_analog.spice", "benches/include/chip_bias.spice", "benches/include/dut.spice")]
    lines += [".option reltol=1e-5 klu",
              "vdd  vdd  0 {vdd}",
              "vref vref 0 {vdd}",
              f"ven  en   0 pwl(0 0 {EN_AT:.6g} 0 {EN_AT + 5e-9:.6g} {{vdd}})",
              "vsp sp 0 dc {vdd/2+2.5m}",
              "vsn sn 0 dc {vdd/2-2.5m}"]

    # add the logic pins and the gain record
    for n in names:
        lines.append(pwl_source(f"v_{n}", n, ["{vdd}" if levels[g][n] else "0"
                                               for _, g in SCHEDULE]))
    lines.append(pwl_source("v_gain_rec", "gain_rec", [str(g) for _, g in SCHEDULE]))

    lines += [".save v(voutp) v(voutn) v(vdd) v(gain_rec)",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1n {TSTOP:.6g} 0 5n",
              "let vod = v(voutp) - v(voutn)",
              "let gain = v(gain_rec)",
              "let cm = (v(voutp) + v(voutn)) / 2 / v(vdd)",
              "wrdata hold.dat vod gain cm",
              ".endc",
              ".end"]
    return with_root("\n".join(lines))


def ngspice(folder, deck_name, text):
    """Write a deck in its own folder and run ngspice there; the log is ngspice.log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on {deck} (see ngspice.log beside it)")


def calibrate(work, header, netlist, temp):
    """Run the calibration; its figures, its codes, and the logic pin levels at each gain."""
    say(f"calibrating at {temp:g} C (benches/calib.sp)")
    folder = os.path.join(work, f"cal_{tag(temp)}")
    pins = logic_pins()
    ngspice(folder, "calib.sp", calib_deck(with_temp(header, temp), netlist, pins))
    d = read_table(os.path.join(folder, "calib.dat"), calib.COLS)
    res, codes, _ = calib.analyse(d)

    # take the pins at the end of each gain's offset window
    table = read_table(os.path.join(folder, "pins.dat"),
                       ["time"] + [f"{drift.PIN_PREFIX}{p}" for p in pins])
    levels = {g: drift.levels_at(table, pins, res[g][2][1]) for g in calib.GAINS}
    for g, lv in levels.items():
        drift.check_codes(lv, codes, g)
    return res, codes, levels


def hold(work, header, netlist, levels, temp):
    say(f"holding the codes at {temp:g} C")
    folder = os.path.join(work, f"hold_{tag(temp)}")
    ngspice(folder, "hold.sp", hold_deck(with_temp(header, temp), netlist, levels))
    d = read_table(os.path.join(folder, "hold.dat"), drift.COLS)
    if d["time"][-1] < TSTOP * (1 - 1e-6):
        raise BenchError(f"hold at {temp:g} C: record ends at {d['time'][-1] * 1e6:.3f} us")
    return drift.offsets(d)


def run(args):
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("HEADER", "NETLIST", "DIR", "TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not run by signoff: no SIGNOFF_{', SIGNOFF_'.join(missing)}")
    if not os.path.isfile(COSIM):
        raise BenchError(f"{COSIM} missing: run make logic")
    with open(env["HEADER"]) as f:
        header = f.read()
    temps = args.temps if args.temps else [float(env["TEMP"])]

    # calibrate and keep the codes
    res, codes, levels = calibrate(env["DIR"], header, env["NETLIST"], args.cal_temp)
    emit("cal_temp_c", args.cal_temp)
    emit("cal_offset_mv", max(abs(res[g][0]) for g in calib.GAINS) * 1e3)
    for k, v in codes.items():
        emit(f"code_{k}", v)
    emit("end_codes", sum(1 for v in codes.values() if v in (0, 127)))

    # hold them at each temperature
    overall = 0.0
    for temp in temps:
        offs = hold(env["DIR"], header, env["NETLIST"], levels, temp)
        for g in drift.GAINS:
            emit(f"offset_{g}db_mv_{tag(temp)}", offs[g] * 1e3)
        emit(f"worst_mv_{tag(temp)}", drift.worst(offs) * 1e3)
        overall = max(overall, drift.worst(offs))
    emit("offset_mv", overall * 1e3)


def temp_list(text):
    return [float(x) for x in text.split(",") if x.strip()]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Trim codes kept across temperature")
    parser.add_argument("--cal-temp", type=float, default=27.0)
    parser.add_argument("--temps", type=temp_list, default=None)
    try:
        run(parser.parse_args())
    except (BenchError, MeasureError) as e:
        print(f"drift error: {e}", file=sys.stderr)
        print(f"drift error: {e}")
        sys.exit(2)
