"""Crossings runner"""
import argparse
import csv
import datetime
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.common import MeasureError, read_log_values  # noqa: E402
from measure.sweep_runs import netlist_hash  # noqa: E402

CONFIG = "sweeps/crossings.toml"
OUT = "build/crossings"
TREE = "build/crossings/tree"
CSV_PATH = "sweeps/results/crossings.csv"
DOC_PATH = "doc/crossings.md"
COMMAND = "make crossings"
RUNNER = "python3 scripts/crossings.py --jobs 3 --calibrations 2"

# benches, longest first; calib and wake calibrate and run without mismatch
BENCHES = ("wake", "calib", "settle", "gain", "loop", "bw")
CALIBRATING = ("calib", "wake")

# table columns: (heading, row, bench)
COLUMNS = (("gain_error", "gain_error", "gain"),
           ("bandwidth_28db", "bandwidth_28db", "bw"),
           ("stability", "stability", "loop"),
           ("settling", "settling", "settle"),
           ("cal_offset, function_tt", "function_tt", "calib"),
           ("function", "function", "calib"),
           ("wake", "wake", "wake"))

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (\S+)(?: [^(]*)? \((.+?)\) at (\S+)")
FIELDS = ["crossing", "process", "vdd", "temp", "res", "cap", "bench", "row", "value", "unit",
          "limit", "status", "netlist"]


def say(text):
    print(f"crossings: {text}", flush=True)


def crossings():
    """The corners that sweeps/crossings.toml adds, in its order."""
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        corners = tomllib.load(f).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings: no [[corner]] in {CONFIG}")
    return corners


def run_name(bench, corner):
    return f"{bench}.{corner}"


def start(bench, corner):
    """Start one signoff sim in its own out folder; its printed output goes to NAME.log."""
    name = run_name(bench, corner)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
           "--out", os.path.join(ROOT, OUT, name)]
    if bench in CALIBRATING:
        cmd += ["--samples", "0"]
    log = open(os.path.join(ROOT, OUT, f"{name}.log"), "w")
    log.write("$ " + " ".join(cmd) + "\n")
    log.flush()
    proc = subprocess.Popen(cmd, cwd=os.path.join(ROOT, TREE), stdout=log,
                            stderr=subprocess.STDOUT)
    return proc, log


def run_all(corners, jobs, calibrations):
    """Run every bench at every crossing, at most `jobs` at a time, `calibrations` of them
    calibrating."""
    pending = [(b, c["name"]) for b in BENCHES for c in corners]
    running = {}
    while pending or running:
        # start what fits
        busy_cal = sum(1 for b, _ in running if b in CALIBRATING)
        for job in list(pending):
            if len(running) >= jobs:
                break
            if job[0] in CALIBRATING and busy_cal >= calibrations:
                continue
            pending.remove(job)
            running[job] = (*start(*job), time.time())
            busy_cal += job[0] in CALIBRATING
            say(f"started {job[0]} at {job[1]} ({len(pending)} waiting)")

        # reap what ended
        time.sleep(2)
        for job, (proc, log, t0) in list(running.items()):
            if proc.poll() is None:
                continue
            log.write(f"exit {proc.returncode}\n")
            log.close()
            del running[job]
            say(f"{job[0]} at {job[1]} ended in {time.time() - t0:.0f} s, exit {proc.returncode}")


def read_run(bench, corner):
    """Rows that signoff judged in one run, and calib's step gain error, which it leaves out
    without mismatch."""
    name = run_name(bench, corner)
    log_path = os.path.join(ROOT, OUT, f"{name}.log")
    rows = {}
    if os.path.isfile(log_path):
        with open(log_path) as f:
            for ln in f:
                m = ROW_LINE.match(ln.strip())
                if m:
                    rows[m.group(1)] = {"value": m.group(3), "limit": m.group(4),
                                        "status": m.group(2)}

    # take units and netlists from signoff's values table
    values = os.path.join(ROOT, OUT, name, "spec", "values.csv")
    if os.path.isfile(values):
        with open(values) as f:
            for r in csv.DictReader(f):
                if r["row"] in rows:
                    rows[r["row"]]["unit"] = r["unit"]
                    rows[r["row"]]["netlist"] = r["netlist"]

    if bench == "calib":
        post = os.path.join(ROOT, OUT, name, "spec", "calib", corner, "post.log")
        try:
            got = read_log_values(post, ["gain_err_db"])
            rows["function"] = {"value": f"{got['gain_err_db']:.5g}", "unit": "dB",
                                "netlist": rows.get("function_tt", {}).get("netlist", ""),
                                "limit": "at most 0.3",
                                "status": "not judged (signoff leaves sampled rows out "
                                          "at --samples 0)"}
        except MeasureError as e:
            say(f"calib at {corner}: {e}")
    return rows


def git(*args):
    return subprocess.check_output(["git", *args], cwd=ROOT, text=True)


def snapshot():
    """Copy the working tree (tracked and untracked files, not build/) to TREE and build what the
    benches need there, so that edits made during the run don't reach it. Returns the commit and
    the tracked files that differ from it."""
    tree = os.path.join(ROOT, TREE)
    shutil.rmtree(tree, ignore_errors=True)
    files = git("ls-files", "-co", "--exclude-standard", "-z").split("\0")
    for rel in filter(None, files):
        if not os.path.isfile(os.path.join(ROOT, rel)):
            continue
        os.makedirs(os.path.dirname(os.path.join(tree, rel)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, rel), os.path.join(tree, rel))
    with open(os.path.join(ROOT, OUT, "tree.diff"), "w") as f:
        f.write(git("diff", "HEAD"))
    subprocess.check_call(["make", "-s", "all"], cwd=tree)
    changed = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return git("rev-parse", "--short", "HEAD").strip(), changed


def netlists(corners):
    """Every cell netlist of the runs as signoff's short hashes; a cell with two is a problem."""
    words = set()
    for c in corners:
        for bench in BENCHES:
            try:
                words |= set(netlist_hash(os.path.join(ROOT, OUT, run_name(bench, c["name"]),
                                                       "netlists")).split())
            except MeasureError as e:
                say(f"{bench} at {c['name']}: {e}")
    cells = [w.split("=")[0] for w in words]
    twice = sorted({x for x in cells if cells.count(x) > 1})
    return " ".join(sorted(words)), twice


def collect(corners, info):
    """Write the CSV and the document; return how many expected figures are missing, and
    count a cell simulated in two versions as one more."""
    records, missing = [], 0
    hashes, twice = netlists(corners)
    if twice:
        say(f"cells simulated in two versions: {', '.join(twice)}")
        missing += 1
    for c in corners:
        for bench in BENCHES:
            rows = read_run(bench, c["name"])
            expected = [r for _, r, b in COLUMNS if b == bench]
            for row in expected:
                if row not in rows:
                    missing += 1
                    log = f"{OUT}/{run_name(bench, c['name'])}.log"
                    rows[row] = {"value": "", "unit": "", "limit": "",
                                 "status": f"no figure (see {log})"}
            for row, r in rows.items():
                records.append({"crossing": c["name"], "process": c.get("process", ""),
                                "vdd": c.get("vdd", ""), "temp": c.get("temp", ""),
                                "res": c.get("res", "typical"), "cap": c.get("cap", "typical"),
                                "bench": bench, "row": row, "value": r["value"],
                                "unit": r.get("unit", ""), "limit": r["limit"],
                                "status": r["status"], "netlist": r.get("netlist", "")})

    # write the figures
    os.makedirs(os.path.dirname(os.path.join(ROOT, CSV_PATH)), exist_ok=True)
    with open(os.path.join(ROOT, CSV_PATH), "w", newline="") as f:
        f.write(f"# generated by `{COMMAND}`: {RUNNER} | {provenance(info)} | netlists {hashes} | "
                f"{info['date']}\n")
        w = csv.DictWriter(f, fieldnames=FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows(records)
    say(f"wrote {CSV_PATH} ({len(records)} figures)")

    # write the document
    with open(os.path.join(ROOT, DOC_PATH), "w") as f:
        f.write(document(corners, records, info, hashes))
    say(f"wrote {DOC_PATH}")
    return missing


def cell(r):
    if not r or not r["value"]:
        return "no figure"
    if r["status"].startswith("missed"):
        return f"**{r['value']} miss**"
    if r["status"].startswith("not judged"):
        return f"{r['value']} (not judged)"
    return r["value"]


def provenance(info):
    text = f"commit {info['commit']}"
    if info["changed"]:
        text += (" with uncommitted changes to " + ", ".join(info["changed"]) +
                 f" (a copy of the working tree, its diff in {OUT}/tree.diff)")
    return text


def netlist_words(hashes):
    drawn = sorted({w.split("=")[0][:-len("(layout)")] for w in hashes.split()
                    if w.split("=")[0].endswith("(layout)")})
    if not drawn:
        return "Every figure is from the schematics (transistors with estimated wire loads)."
    return (f"The benches simulated {', '.join(drawn)} extracted from the layout and every other "
            "cell from its schematic with estimated wire loads.")


def document(corners, records, info, hashes):
    by = {(r["crossing"], r["row"]): r for r in records}
    heads = [h for h, _, _ in COLUMNS]
    limits = []
    for _, row, _ in COLUMNS:
        found = [r for r in records if r["row"] == row and r["limit"]]
        limits.append(f"{found[0]['limit']} {found[0]['unit']}".strip() if found else "")
    misses = sorted({(r["crossing"], r["row"]) for r in records
                     if r["status"].startswith("missed")})
    lines = [
        "# Crossings",
        "",
        f"Generated by `{COMMAND}` (scripts/crossings.py) on {info['date']}, from "
        f"{provenance(info)}. Do not edit this page: run the target again.",
        "",
        "Each crossing below is a corner of sweeps/crossings.toml that the four sign-off corners "
        "leave out. Every row's bench ran once at each crossing through "
        f"`signoff sim {CONFIG} BENCH --corner CROSSING`, and the calib and wake benches ran "
        "without mismatch (`--samples 0`). " + netlist_words(hashes) + " A figure in bold is a "
        "row that signoff reported as missed at that crossing.",
        "",
        "| crossing | process | vdd (V) | temp (C) | passives |",
        "|---|---|---|---|---|",
    ]
    for c in corners:
        res = c.get("res", "typical")
        lines.append(f"| {c['name']} | {c.get('process', '')} | {c.get('vdd', '')} | "
                     f"{c.get('temp', '')} | {res} |")
    lines += ["", "| crossing | " + " | ".join(heads) + " |",
              "|---|" + "---|" * len(heads),
              "| limit | " + " | ".join(limits) + " |"]
    for c in corners:
        lines.append(f"| {c['name']} | " +
                     " | ".join(cell(by.get((c["name"], row))) for _, row, _ in COLUMNS) + " |")
    lines += [
        "",
        "The cal_offset row is judged with two mismatch samples in sign-off. Here calib ran "
        "without mismatch, so its output offset stands against the 5 mV limit of function_tt, "
        "which signoff judged at each crossing. With `--samples 0` signoff leaves out the "
        "function row (it has samples), so its figure is the calib bench's printed step gain "
        "error, shown against the 0.3 dB limit and marked as not judged.",
        "",
    ]
    if misses:
        lines.append(f"Signoff reported {len(misses)} misses: " +
                     ", ".join(f"{row} at {c}" for c, row in misses) + ".")
    else:
        lines.append("Signoff reported no miss.")
    lines += ["", f"Each run's printed output and run folder are under {OUT}/, and every figure "
              f"is in {CSV_PATH}. Signoff simulated these cell netlists (short hashes of each "
              f"file): {hashes}.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run every row's bench at each crossing")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--calibrations", type=int, default=2)
    parser.add_argument("--collect-only", action="store_true",
                        help="write the CSV and the document from the last run's output")
    args = parser.parse_args()
    corners = crossings()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    info_path = os.path.join(ROOT, OUT, "run.json")

    # refuse to run beside another crossings run, which would share its folders
    lock = open(os.path.join(ROOT, OUT + ".lock"), "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        raise SystemExit(f"crossings: another run holds {OUT}.lock")

    # run every bench at every crossing
    if not args.collect_only:
        # clear the last run's output, then copy the working tree
        for name in os.listdir(os.path.join(ROOT, OUT)):
            path = os.path.join(ROOT, OUT, name)
            if name.endswith(".log"):
                os.remove(path)
            elif os.path.isdir(path) and name.split(".")[0] in BENCHES:
                shutil.rmtree(path)
        say(f"copying the working tree to {TREE}")
        commit, changed = snapshot()
        info = {"commit": commit, "changed": changed,
                "date": datetime.datetime.now(datetime.timezone.utc).strftime(
                    "%Y-%m-%d %H:%M UTC")}
        with open(info_path, "w") as f:
            json.dump(info, f)
        say(f"{len(BENCHES) * len(corners)} runs of {CONFIG}, commit {info['commit']}")
        run_all(corners, args.jobs, args.calibrations)
    with open(info_path) as f:
        info = json.load(f)

    # collect the figures
    missing = collect(corners, info)
    if missing:
        say(f"{missing} figures missing: a run failed")
        sys.exit(1)
    say("done")


if __name__ == "__main__":
    main()
