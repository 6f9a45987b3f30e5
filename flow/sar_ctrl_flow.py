#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
THREADS = 2
DERATES = (r"set_timing_derate -early 0\.95", r"set_timing_derate -late 1\.05")


class FlowError(Exception):
    """The flow failed, or a report can't give a figure."""


def say(text):
    print(f"flow: {text}", flush=True)


def make_args(*targets):
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    return ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", *targets]


def flow_vars(names):
    """Variables as the flow sees them, from its own print-NAME targets."""
    run = subprocess.run(make_args(*(f"print-{n}" for n in names)), capture_output=True, text=True)
    if run.returncode != 0:
        raise FlowError(f"make print-*: exit {run.returncode}\n{run.stderr}")
    found = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            found[name] = value.strip()
    missing = [n for n in names if not found.get(n)]
    if missing:
        raise FlowError(f"the flow's configuration sets no {', '.join(missing)}")
    return found


def run_flow(log_path):
    """Synthesis to the final report; ORFS's own output goes to the log."""
    with open(log_path, "w") as log:
        proc = subprocess.Popen(make_args("finish"), stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        for line in proc.stdout:
            log.write(line)
            if line.startswith("Running "):
                say(line.strip())
        proc.wait()
    if proc.returncode != 0:
        raise FlowError(f"the flow stopped (exit {proc.returncode}): see {log_path}")


def count_drc_report(path):
    """Violations listed in the detailed router's report (empty when there are none)."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path) as f:
        return sum(1 for line in f if line.strip().startswith("violation type:"))


def read_metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: no count {name} (found {value!r})")
    return value


def route_violations(metrics_path, drc_report):
    """DRC violations after detailed routing plus nets that break the antenna rule."""
    if not os.path.isfile(metrics_path):
        raise FlowError(f"{metrics_path}: missing")
    try:
        with open(metrics_path) as f:
            metrics = json.load(f)
    except json.JSONDecodeError as err:
        raise FlowError(f"{metrics_path}: {err}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{metrics_path}: not a table of metrics")
    drc = read_metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    antenna = read_metric(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    listed = count_drc_report(drc_report)
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics say {drc}")
    return drc + antenna


def sta_script(lib, results, sdc, sdc_out):
    return "\n".join([
        f"read_liberty {{{lib}}}",
        f"read_db {{{results}/6_final.odb}}",
        f"read_spef {{{results}/6_final.spef}}",
        "set ::clock_tree_built 1",
        f"source {{{sdc}}}",
        "check_setup -verbose",
        f"write_sdc -no_timestamp {{{sdc_out}}}",
        "puts \"slack setup [worst_slack -max]\"",
        "puts \"slack hold [worst_slack -min]\"",
        "report_checks -path_delay min_max -format full_clock_expanded -group_path_count 5",
        "",
    ])


def worst_slack(text):
    """The worse of the setup and hold slack that one session printed."""
    found = {}
    for kind, value in re.findall(r"^slack (setup|hold) (\S+)$", text, re.M):
        if kind in found:
            raise FlowError(f"two {kind} slack lines")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack '{value}' is not a number") from None
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack line")
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise FlowError(f"{kind} slack {found[kind]}: no path was timed")
    return min(found.values())


def check_session(text, sdc_out):
    """The session's constraints are complete and carry both derates."""
    warnings = re.findall(r"^Warning: There (?:is|are) .*$", text, re.M)
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))
    if not os.path.isfile(sdc_out):
        raise FlowError(f"{sdc_out}: missing")
    with open(sdc_out) as f:
        written = f.read()
    for derate in DERATES:
        if not re.search(derate, written):
            raise FlowError(f"{sdc_out}: no '{derate}' (the 5% derate)")


def corner_slack(corner, lib, results, sdc):
    """Worst slack on the final layout with one corner's Liberty loaded."""
    folder = os.path.join(WORK, "sta")
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, f"{corner}.tcl")
    log = os.path.join(folder, f"{corner}.log")
    sdc_out = os.path.join(folder, f"{corner}.sdc")
    with open(script, "w") as f:
        f.write(sta_script(lib, results, sdc, sdc_out))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
                          "-exit", script], cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"openroad at {corner}: exit {run.returncode}, see {log}")
    check_session(run.stdout, sdc_out)
    return worst_slack(run.stdout)


def main():
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SAR_CTRL_SDC"]
    found = flow_vars(names)
    corners = found["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is '{found['CORNERS']}', not slow and fast")
    libs = flow_vars([f"{c.upper()}_LIB_FILES" for c in corners])

    # Start from an empty work folder
    for name in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(WORK, name), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    log = os.path.join(WORK, "flow.log")
    say(f"running the stock flow on sar_ctrl in {os.path.relpath(WORK, ROOT)} "
        f"(log {os.path.relpath(log, ROOT)})")
    start = time.monotonic()
    run_flow(log)
    say(f"flow done in {time.monotonic() - start:.0f} s")

    # Read routing violations
    violations = route_violations(os.path.join(found["LOG_DIR"], "5_2_route.json"),
                                  os.path.join(found["REPORTS_DIR"], "5_route_drc.rpt"))

    # Time the final layout at each corner
    slack = {}
    for corner in corners:
        lib = libs[f"{corner.upper()}_LIB_FILES"].split()
        if len(lib) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, got {lib}")
        say(f"timing the final layout at the {corner} corner ({os.path.basename(lib[0])})")
        slack[corner] = corner_slack(corner, lib[0], found["RESULTS_DIR"], found["SAR_CTRL_SDC"])

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as err:
        print(f"flow: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
