"""Behavioural model decks"""
import math
import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_VA = os.path.join(ROOT, "model", "vga_model.va")
OSDI = os.path.join(ROOT, "build", "model", "vga_model.osdi")

TAPS1 = (0, 14, 18)
TAPS2 = tuple(range(15))
DACS = ("tb", "t2", "t1", "d1", "d2")
BITS = tuple(range(7))

# the model's ports: vga_analog's, in its order, then the decision noise input
PORTS = (["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "en"]
         + [f"s1_{t}" for t in TAPS1] + [f"s2_{t}" for t in TAPS2] + ["sh1", "sh2", "shb"]
         + [f"{d}{k}" for d in DACS for k in BITS] + ["cmp_clk", "cmp_en", "cmp_out", "cmp_vn"])


class ModelError(Exception):
    """The model can't be built, parameterised or run."""


def parameter_names():
    """Every parameter that the model declares, in its order."""
    with open(MODEL_VA) as f:
        names = re.findall(r"\bparameter\s+real\s+(\w+)", f.read())
    if not names:
        raise ModelError(f"{MODEL_VA}: no parameters")
    return names


def defaults():
    """Every declared parameter's default value in the model's own text."""
    with open(MODEL_VA) as f:
        text = f.read()
    out = {}
    for name in parameter_names():
        m = re.search(rf"\bparameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)([a-zA-Z]?)\b", text)
        if not m or m.group(2) not in SCALE:
            raise ModelError(f"model: no default for {name}")
        out[name] = float(m.group(1)) * SCALE[m.group(2)]
    return out


SCALE = {"": 1.0, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def side_stems():
    """The network values that the model takes side by side: r0_1 for r0_1p and r0_1n, ..."""
    names = set(parameter_names())
    return {n[:-1] for n in names if n[-1] in "pn" and n[:-1] not in names
            and {n[:-1] + "p", n[:-1] + "n"} <= names}


def mean_defaults():
    """The model's defaults with each side-by-side pair given once, by its mean's name."""
    out = defaults()
    for stem in side_stems():
        out[stem] = (out.pop(stem + "p") + out.pop(stem + "n")) / 2
    return out


def sided(params):
    """The parameters with each side-by-side network value (r0_1p, r0_1n, ...) taken from its mean
    (r0_1) where only the mean is given, and the means of those then left out."""
    out = dict(params)
    stems = side_stems()
    for stem in stems:
        for side in "pn":
            if stem + side not in out and stem in out:
                out[stem + side] = out[stem]
    for stem in stems:
        out.pop(stem, None)
    return out


def card(params, name="vgam"):
    """A .model card of vga_model; every declared parameter must be given, and only those (a
    network value given only as its mean serves both sides)."""
    params = sided(params)
    names = parameter_names()
    missing = [n for n in names if n not in params]
    unknown = [n for n in params if n not in names]
    if missing or unknown:
        raise ModelError(f"model card: missing {missing}, unknown {unknown}")
    body = [f"+ {n}={params[n]:.9g}" for n in names]
    return f".model {name} vga_model\n" + "\n".join(body) + "\n"


def instance(nodes=None, label="nvga", model="vgam"):
    """An instance line; nodes maps a port to another node name, the rest keep the port's name."""
    nodes = nodes or {}
    words = [nodes.get(p, p) for p in PORTS]
    lines, line = [], f"{label}"
    for w in words + [model]:
        if len(line) + len(w) > 96:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return "\n".join(lines) + "\n"


def require_osdi():
    if not os.path.isfile(OSDI):
        raise ModelError(f"{OSDI} missing: run make model")


def ngspice(folder, deck_name, text, log_name="ngspice.log"):
    """Write a deck into its folder and run ngspice there; a non-zero exit or an error line fails."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(folder, log_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(log + ".err", "w") as err:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"ngspice {os.path.relpath(deck, os.path.dirname(folder))}: {cpu:.1f} s of CPU",
          flush=True)
    with open(log) as f:
        text = f.read()
    with open(log + ".err") as f:
        errors = f.read()
    bad = [ln for ln in (text + "\n" + errors).splitlines()
           if re.match(r"\s*(error|fatal)\b", ln, re.I) or "simulation(s) aborted" in ln
           or "Timestep too small" in ln]
    if rc != 0 or bad:
        raise ModelError(f"ngspice on {deck}: exit {rc}; {bad[:2]} (see {log})")
    return text


def op_voltages(path):
    """Node voltages of an operating point written by ngspice as an ascii raw file: {v(node):
    value}, device-internal nodes left out."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        count = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ModelError(f"{path}: not an ascii raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1:
        raise ModelError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(w) for w in words[1:]]
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    return {n: v for n, v in zip(names, values)
            if n.startswith("v(") and "#" not in n and math.isfinite(v)}


def seeded(text, folder, name):
    """A deck with .nodeset lines at its own first operating point, which a short run of the
    same deck gives (folder/name.seed.sp); a sweep of many operating points then starts each one
    near its answer instead of stepping gmin from zero."""
    at = text.lower().index(".control")
    end = text.lower().index(".endc", at)
    seed = (text[:at] + ".control\nset num_threads=1\nop\nset filetype=ascii\n"
            f"write {name}.seed.raw\n" + text[end:])
    ngspice(folder, f"{name}.seed.sp", seed, f"{name}.seed.log")
    nodesets = op_voltages(os.path.join(folder, f"{name}.seed.raw"))
    lines = "".join(f".nodeset {k}={v:.9g}\n" for k, v in sorted(nodesets.items()))
    return text[:at] + lines + text[at:]
