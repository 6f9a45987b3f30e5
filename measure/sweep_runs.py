"""Figures of a signoff sweep as one table."""
import argparse
import csv
import datetime
import hashlib
import io
import os
import re
import subprocess
import sys

from measure.common import MeasureError, read_table

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FOLDER = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_temp_(?P<temp>-?[0-9.]+))?"
                    r"(?:_sample_(?P<seed>\d+))?$")
KEYS = ["corner", "temp", "vdd", "seed", "status", "op_fallbacks"]


def log_figures(path):
    """Every `name = number` line of a log, the last value of each name kept, in first-seen order."""
    out = {}
    with open(path) as f:
        for ln in f:
            m = FIGURE.match(ln.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def deck_settings(path):
    """Temperature, supply and mismatch seed (None at nominal) from a run's deck."""
    temp = vdd = seed = None
    mismatch = False
    with open(path) as f:
        for ln in f:
            s = ln.strip().lower()
            if s.startswith(".temp"):
                temp = float(s.split()[1])
            elif s.startswith(".param vdd="):
                vdd = float(s.split("=", 1)[1])
            elif s.startswith(".param mc_mm_switch="):
                mismatch = s.split("=", 1)[1].strip() == "1"
            elif s.startswith(".option seed="):
                seed = int(s.split("=", 1)[1])
    if temp is None or vdd is None:
        raise MeasureError(f"{path}: no .temp or vdd")
    return temp, vdd, (seed if mismatch else None)


ERROR = re.compile(r"^\s*Error|aborted|not finished")


def first_error(path):
    """The first error line of an ngspice log, or None."""
    if not os.path.isfile(path):
        return "no run.log"
    with open(path, errors="replace") as f:
        for ln in f:
            if ERROR.search(ln):
                return ln.strip()
    return None


def read_run(folder, has_post):
    """One run folder as a row: settings, status and figures."""
    name = os.path.basename(folder.rstrip("/"))
    m = FOLDER.match(name)
    if not m:
        raise MeasureError(f"{folder}: not a run folder name")
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise MeasureError(f"{folder}: no run.sp")
    temp, vdd, seed = deck_settings(deck)
    row = {"corner": m.group("corner"), "temp": temp, "vdd": vdd,
           "seed": "" if seed is None else seed, "status": "ok", "op_fallbacks": 0}
    log = os.path.join(folder, "run.log")
    post = os.path.join(folder, "post.log")
    figures = {}
    if os.path.isfile(log):
        with open(log, errors="replace") as f:
            row["op_fallbacks"] = f.read().count("Transient op started")
        figures.update(log_figures(log))
    error = first_error(log)
    if error:
        row["status"] = "failed: " + error
    elif has_post:
        if not os.path.isfile(post):
            row["status"] = "failed: no post.log"
        else:
            with open(post, errors="replace") as f:
                text = f.read()
            if "measure error" in text:
                row["status"] = "failed: " + text.strip().splitlines()[-1]
            figures.update(log_figures(post))
    if row["status"] == "ok" and not figures:
        row["status"] = "failed: no figures"
    return row, figures, folder


def collect(runs, has_post, samples, nominal):
    """Rows of every run folder under `runs`, sorted by corner, temperature and seed. There must
    be exactly `samples` mismatch runs and `nominal` runs without mismatch."""
    if not os.path.isdir(runs):
        raise MeasureError(f"{runs}: missing")
    folders = sorted(os.path.join(runs, n) for n in os.listdir(runs)
                     if os.path.isdir(os.path.join(runs, n)))
    rows = [read_run(f, has_post) for f in folders]
    got = sum(1 for r in rows if r[0]["seed"] != "")
    if got != samples or len(rows) - got != nominal:
        raise MeasureError(f"{runs}: {got} mismatch and {len(rows) - got} nominal runs, "
                           f"expected {samples} and {nominal}")
    rows.sort(key=lambda r: (r[0]["corner"], r[0]["temp"], str(r[0]["seed"]).zfill(12)))
    return rows


def netlist_hash(folder):
    """A short hash of each cell netlist that signoff simulated (its OUT/netlists folder), as
    'cell=hash' words ('cell(layout)=hash' for an extracted layout), so tables made from other
    benches can be compared cell by cell."""
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: missing")
    names = sorted(n for n in os.listdir(folder) if n.endswith(".spice"))
    if not names:
        raise MeasureError(f"{folder}: no netlists")
    words = []
    for name in names:
        with open(os.path.join(folder, name), "rb") as f:
            digest = hashlib.sha256(f.read()).hexdigest()[:8]
        kind = "" if ".schematic." in name else "(layout)"
        words.append(f"{name.split('.')[0]}{kind}={digest}")
    return " ".join(words)


def working_commit(root):
    """The commit, and the source files that differ from it, as one phrase."""
    head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("git: no commit")
    status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", "cells", "benches",
                             "measure", "signoff", "sweeps/characterise.toml", "rtl"],
                            capture_output=True, text=True).stdout.splitlines()
    changed = sorted(ln[3:].split(" -> ")[-1] for ln in status if ln.strip())
    if not changed:
        return head.stdout.strip()
    return f"{head.stdout.strip()} with uncommitted changes to {', '.join(changed)}"


def provenance(target, command, commit, netlists, note=None):
    """The first line of a results file: what made it, from which commit and netlists, a note
    if any, and when."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    note = f"note: {note} | " if note else ""
    return (f"# generated by `make {target}`: {command} | commit {commit} | netlists {netlists} | "
            f"{note}{date}")


def table(rows, first_line):
    """The CSV text: provenance line, header, one row per run."""
    names = []
    for _, figs, _ in rows:
        names += [n for n in figs if n not in names]
    buf = io.StringIO()
    buf.write(first_line + "\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(KEYS + names)
    for row, figs, _ in rows:
        w.writerow([row[k] for k in KEYS] + [f"{figs[n]:.6g}" if n in figs else "" for n in names])
    return buf.getvalue()


def columns_table(rows, data, columns, scale, first_line):
    """The CSV text of chosen columns of each good run's data file, one row per run and column."""
    buf = io.StringIO()
    buf.write(first_line + "\n")
    w = csv.writer(buf, lineterminator="\n")
    width = None
    for row, _, folder in rows:
        if row["status"] != "ok":
            continue
        d = read_table(os.path.join(folder, data), columns)
        for c in columns:
            if width is None:
                width = len(d[c])
                w.writerow(["corner", "temp", "seed", "column"] + [f"v{k}" for k in range(width)])
            if len(d[c]) != width:
                raise MeasureError(f"{folder}: {len(d[c])} rows in {data}, expected {width}")
            w.writerow([row["corner"], row["temp"], row["seed"], c]
                       + [f"{x * scale:.6g}" for x in d[c]])
    return buf.getvalue()


def main(argv=None):
    p = argparse.ArgumentParser(description="Collect a signoff sweep's figures into a CSV table.")
    p.add_argument("--runs", required=True, help="the bench's run folders (OUT/spec/BENCH)")
    p.add_argument("--samples", type=int, default=0, help="mismatch runs expected")
    p.add_argument("--nominal", type=int, default=0, help="runs without mismatch expected")
    p.add_argument("--post", action="store_true", help="the bench has a post script")
    p.add_argument("--target", required=True)
    p.add_argument("--command", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--commit")
    p.add_argument("--note", help="a caveat for the first line")
    p.add_argument("--data", help="data file of each run for --columns")
    p.add_argument("--columns", nargs="*", default=[])
    p.add_argument("--scale", type=float, default=1.0)
    p.add_argument("--columns-out")
    a = p.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        print(f"sweep_runs: reading {a.runs}")
        rows = collect(a.runs, a.post, a.samples, a.nominal)
        first = provenance(a.target, a.command, a.commit or working_commit(root),
                           netlist_hash(os.path.join(a.runs, "..", "..", "netlists")), a.note)
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out, "w") as f:
            f.write(table(rows, first))
        print(f"sweep_runs: {len(rows)} runs written to {a.out}")
        if a.columns:
            text = columns_table(rows, a.data, a.columns, a.scale, first)
            with open(a.columns_out, "w") as f:
                f.write(text)
            print(f"sweep_runs: {', '.join(a.columns)} written to {a.columns_out}")
    except MeasureError as e:
        print(f"sweep_runs: error: {e}", file=sys.stderr)
        return 2
    failed = [r for r, _, _ in rows if r["status"] != "ok"]
    for r in failed:
        print(f"sweep_runs: {r['corner']} seed {r['seed']}: {r['status']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
