"""Operating conditions of the datasheet"""
import contextlib
import io
import os
import re
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
for _path in (ROOT, BENCHES):
    if _path not in sys.path:
        sys.path.insert(0, _path)

from drift import with_root  # noqa: E402
from model_deck import ModelError, ngspice  # noqa: E402
from measure import calib, gain  # noqa: E402
from measure.common import MeasureError, emit, read_log_values  # noqa: E402

DECKS = {"gain": os.path.join(BENCHES, "gain.sp"), "calib": os.path.join(BENCHES, "calib.sp")}
SOURCES = ("vsp", "vsn")
CLOCK = "vclk"


def say(text):
    print(f"conditions: {text}", flush=True)


def cards(text):
    """The deck's lines with each '+' continuation joined to its card."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def shift_source(lines, shift):
    """The source legs' cards with their common mode moved by shift (V)."""
    found = 0
    out = []
    for ln in lines:
        if ln.split()[:1] and ln.split()[0].lower() in SOURCES:
            ln, n = re.subn(r"\{vdd/2", "{vdd/2%+.6g" % shift, ln)
            if n == 0:
                raise ModelError(f"source card '{ln[:40]}' has no vdd/2 term")
            found += 1
        out.append(ln)
    if found != len(SOURCES):
        raise ModelError(f"{found} source cards found, expected {len(SOURCES)}")
    return out


def set_clock(lines, high_ns, period_ns):
    """The clock card with another high time and period (1 ns edges, first rise at 100 ns)."""
    out, found = [], 0
    for ln in lines:
        if ln.split()[:1] == [CLOCK]:
            ln = (f"{CLOCK} clk 0 pulse(0 {{vdd}} 100n 1n 1n {high_ns - 1:g}n {period_ns:g}n)")
            found += 1
        out.append(ln)
    if found != 1:
        raise ModelError(f"{found} clock cards found, expected 1")
    return out


def deck(name, header, netlist, edit):
    """A sign-off deck as signoff would run it, with its cards edited."""
    with open(DECKS[name]) as f:
        title, _, body = f.read().partition("\n")
    lines = edit(cards(with_root(body)))
    return f"{title} ({name}, conditions)\n{header.rstrip()}\n.include {netlist}\n" + "\n".join(lines)


@contextlib.contextmanager
def figures_to(folder):
    """Print the figures and keep them in folder/post.log, as a deck bench's post step does, so
    the sweep collector reads this run like the others (its deck run.sp, its log run.log)."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        yield
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(text.getvalue())
    print(text.getvalue(), end="", flush=True)


def run_gain(env, header, shift):
    say(f"gain at the 29 codes, input common mode vdd/2 {shift * 1e3:+g} mV")
    ngspice(env["DIR"], "run.sp", deck("gain", header, env["NETLIST"],
                                       lambda lines: shift_source(lines, shift)), "run.log")
    codes = list(gain.CODES)
    values = read_log_values(os.path.join(env["DIR"], "run.log"),
                             [f"gdb_{k}" for k in codes] + [f"gsdb_{k}" for k in codes])
    with figures_to(env["DIR"]):
        emit("err_db", gain.gain_error({k: values[f"gdb_{k}"] for k in codes}))
        emit("step_err_db", gain.step_error({k: values[f"gsdb_{k}"] for k in codes}))


def run_calib(env, header, edit, what):
    say(f"calibration, then offset and step gain, {what}")
    ngspice(env["DIR"], "run.sp", deck("calib", header, env["NETLIST"], edit), "run.log")
    with figures_to(env["DIR"]):
        calib.run(env["DIR"])


def run(env, args):
    with open(env["HEADER"]) as f:
        header = f.read()
    mode = args[0] if args else ""
    if mode == "gain_cm" and len(args) == 2:
        run_gain(env, header, float(args[1]))
    elif mode == "calib_cm" and len(args) == 2:
        shift = float(args[1])
        run_calib(env, header, lambda lines: shift_source(lines, shift),
                  f"input common mode vdd/2 {shift * 1e3:+g} mV")
    elif mode == "calib_clock" and len(args) == 3:
        high, period = float(args[1]), float(args[2])
        run_calib(env, header, lambda lines: set_clock(lines, high, period),
                  f"clock high {high:g} ns of {period:g} ns")
    else:
        raise ModelError("usage: conditions.py gain_cm SHIFT | calib_cm SHIFT | "
                         "calib_clock HIGH_NS PERIOD_NS")


if __name__ == "__main__":
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("HEADER", "NETLIST", "DIR")}
    try:
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise ModelError(f"not run by signoff: no SIGNOFF_{', SIGNOFF_'.join(missing)}")
        run(env, sys.argv[1:])
    except (ModelError, MeasureError, OSError, ValueError) as e:
        print(f"conditions error: {e}", file=sys.stderr)
        print(f"conditions error: {e}")
        sys.exit(2)
