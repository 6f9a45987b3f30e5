#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.common import (MeasureError, read_log_values, read_table,  # noqa: E402
                            settle_time, stable_segments)
from measure.wake import wake_records  # noqa: E402

VENV = os.path.join(ROOT, "build", "plots-venv")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = range(29)
RESPONSE_CODES = (0, 14, 28)
OFFSET_COLUMNS = ("corner", "sample", "gain", "offset_mv")
SIZE_IN = (8, 5)
DPI = 100


def run_folder(runs, bench, corner="tt"):
    """The folder of one run of a bench made by `make datasheet-runs`."""
    return os.path.join(runs, bench, "spec", bench, corner)


def gain_steps(runs):
    """Gain in dB at every code, by corner, from each gain run's log (gdb_K)."""
    out = {}
    for corner in CORNERS:
        log = os.path.join(run_folder(runs, "gain", corner), "run.log")
        values = read_log_values(log, [f"gdb_{k}" for k in CODES])
        out[corner] = [values[f"gdb_{k}"] for k in CODES]
    return out


def responses(runs):
    """Frequency and gain in dB from the pins at 0, 14 and 28 dB."""
    folder = run_folder(runs, "datasheet_response")
    out = {}
    for code in RESPONSE_CODES:
        d = read_table(os.path.join(folder, f"response_{code}.dat"), ["frequency", "gdb"])
        out[code] = (d["frequency"], d["gdb"])
    return out


def gain_changes(t, gain, min_hold=50e-9):
    """Each measurable change of the gain code as (from, to, start, end): from the first sample
    after the old code stopped holding to the last sample of the new one. Stretches of negative
    code are not gain settings, so changes into or out of them are left out."""
    segments = stable_segments(t, gain, min_hold)
    out = []
    for prev, cur in zip(segments, segments[1:]):
        if prev[0] < 0 or cur[0] < 0:
            continue
        out.append((prev[0], cur[0], t[prev[2]], t[cur[2] - 1]))
    if not out:
        raise MeasureError("no gain change in the record")
    return out


def slowest_change(t, vod, gain):
    """The gain change that takes longest to settle within 1%: (from, to, start, end, time,
    final)."""
    worst = None
    for a, b, t0, t1 in gain_changes(t, gain):
        ts, final = settle_time(t, vod, t0, t1)
        if worst is None or ts > worst[4]:
            worst = (a, b, t0, t1, ts, final)
    return worst


def window(t, values, t0, t1):
    """The samples of each column in values with t0 <= t <= t1, and their times."""
    idx = [i for i, x in enumerate(t) if t0 <= x <= t1]
    if len(idx) < 2:
        raise MeasureError(f"fewer than two samples in [{t0:.4g}, {t1:.4g}]")
    return [t[i] for i in idx], [[v[i] for i in idx] for v in values]


def read_offsets(path):
    """Rows (corner, sample, gain, offset_mv) of a residual offset table, with '#' lines skipped.
    A missing file, a missing column, a gain outside 0 to 28 or a non-number is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (the residual offset table, columns "
                           f"{', '.join(OFFSET_COLUMNS)})")
    with open(path, newline="") as f:
        reader = csv.DictReader(ln for ln in f if not ln.startswith("#"))
        if reader.fieldnames is None:
            raise MeasureError(f"{path}: empty")
        missing = [c for c in OFFSET_COLUMNS if c not in reader.fieldnames]
        if missing:
            raise MeasureError(f"{path}: no column {missing} (has {reader.fieldnames})")
        rows = []
        for n, row in enumerate(reader, start=2):
            try:
                gain = int(row["gain"])
                offset = float(row["offset_mv"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{n}: gain '{row['gain']}' or offset "
                                   f"'{row['offset_mv']}' is not a number") from None
            if gain not in CODES:
                raise MeasureError(f"{path}:{n}: gain {gain} outside 0 to 28")
            if offset != offset or abs(offset) == float("inf"):
                raise MeasureError(f"{path}:{n}: offset is not finite")
            rows.append((row["corner"], row["sample"], gain, offset))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def provenance(path):
    """The first line of the datasheet's results table, which names its runs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (made by `make datasheet-runs`)")
    with open(path) as f:
        return f.readline().strip()


def ensure_matplotlib():
    """Import matplotlib, or run this script again in a venv of its own that has it."""
    try:
        import matplotlib
        return matplotlib
    except ImportError:
        if os.path.abspath(sys.prefix) == VENV:
            raise
    python = os.path.join(VENV, "bin", "python")
    if not os.path.isfile(python):
        print(f"datasheet plots: making {VENV}", flush=True)
        subprocess.run([sys.executable, "-m", "venv", VENV], check=True)
    if subprocess.run([python, "-c", "import matplotlib"], capture_output=True).returncode != 0:
        print("datasheet plots: installing matplotlib in the venv", flush=True)
        subprocess.run([python, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
    os.execv(python, [python, os.path.abspath(__file__)] + sys.argv[1:])


def figure(plt, rows=1, cols=1, **kw):
    return plt.subplots(rows, cols, figsize=SIZE_IN, dpi=DPI, **kw)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    print(f"datasheet plots: wrote {path} ({os.path.getsize(path) // 1024} kB)", flush=True)


def plot_gain(plt, gains, path):
    fig, (left, right) = figure(plt, 1, 2)
    for corner, values in gains.items():
        left.plot(CODES, values, marker=".", label=corner)
        right.plot(CODES, [g - k for k, g in zip(CODES, values)], marker=".", label=corner)
    for limit in (-0.3, 0.3):
        right.axhline(limit, color="grey", linestyle="--", linewidth=1)
    left.set(xlabel="gain code", ylabel="gain at 100 kHz (dB)", title="Gain from the pins")
    right.set(xlabel="gain code", ylabel="gain - code (dB)", title="Gain error, limit 0.3 dB",
              ylim=(-0.4, 0.4))
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    save(fig, path)
    plt.close(fig)


def plot_response(plt, curves, path):
    fig, ax = figure(plt)
    for code, (f, gdb) in curves.items():
        ax.semilogx(f, gdb, label=f"{code} dB")
    ax.set(xlabel="frequency (Hz)", ylabel="gain from the pins (dB)",
           title="Frequency response at tt", ylim=(-30, 35))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    save(fig, path)
    plt.close(fig)


def plot_transients(plt, settle, wake, path):
    fig, (left, right) = figure(plt, 1, 2)

    # slowest gain change, from 20 ns before it to 250 ns after
    t, vod, gain = settle["time"], settle["vod"], settle["gain"]
    a, b, t0, _, ts, final = slowest_change(t, vod, gain)
    tw, (vw,) = window(t, [vod], t0 - 20e-9, t0 + 250e-9)
    left.plot([(x - t0) * 1e9 for x in tw], [v * 1e3 for v in vw])
    for edge in (0.99, 1.01):
        left.axhline(final * edge * 1e3, color="grey", linestyle="--", linewidth=1)
    left.axvline(ts * 1e9, color="tab:red", linewidth=1)
    left.set(xlabel="time from the gain change (ns)", ylabel="voutp - voutn (mV)",
             title=f"Gain change {a} to {b} dB, 20 mV in: {ts * 1e9:.0f} ns to 1%")

    # every wake, as a share of its final value
    t, vod = wake["time"], wake["vod"]
    for t0, t1, ts, final in wake_records(t, vod, wake["en"], wake["caldone"]):
        tw, (vw,) = window(t, [vod], t0, min(t1, t0 + 2e-6))
        right.plot([(x - t0) * 1e6 for x in tw], [100 * v / final for v in vw],
                   label=f"final {final * 1e3:.0f} mV: {ts * 1e9:.0f} ns")
    for edge in (99, 101):
        right.axhline(edge, color="grey", linestyle="--", linewidth=1)
    right.set(xlabel="time from en rising (us)", ylabel="output / final (%)",
              title="Wake with codes kept, 20 mV in", ylim=(90, 110))
    right.legend(fontsize=8)
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
    save(fig, path)
    plt.close(fig)


def plot_calibration(plt, calib, path):
    fig, (top, bottom) = figure(plt, 2, 1, sharex=True)
    t = [x * 1e6 for x in calib["time"]]
    done = [x for x, c in zip(t, calib["caldone"]) if c >= 0.5]
    if not done:
        raise MeasureError("calib.dat: cal_done never rose")
    top.plot(t, [v * 1e3 for v in calib["vod"]], linewidth=0.8)
    top.set(ylabel="voutp - voutn (mV)",
            title="Calibration at tt, +5 mV external offset, then 0, 14 and 28 dB")
    for name, label in (("ctb", "tb"), ("ct2", "t2"), ("ct1", "t1"), ("cd1", "d1"), ("cd2", "d2")):
        bottom.plot(t, calib[name], linewidth=0.8, label=label)
    bottom.set(xlabel="time (us)", ylabel="trim code", ylim=(0, 127))
    bottom.legend(fontsize=8, ncol=5, loc="lower right")
    for ax in (top, bottom):
        ax.axvline(done[0], color="tab:red", linewidth=1)
        ax.grid(True, alpha=0.3)
    top.annotate("cal_done", (done[0], 0.9), xycoords=("data", "axes fraction"),
                 xytext=(4, 0), textcoords="offset points",
                 color="tab:red", fontsize=8)
    save(fig, path)
    plt.close(fig)


def plot_offsets(plt, rows, path):
    """Residual output offset at every gain, one colour a corner, from read_offsets."""
    fig, ax = figure(plt)
    for corner in sorted({r[0] for r in rows}):
        mine = [r for r in rows if r[0] == corner]
        ax.plot([r[2] for r in mine], [r[3] for r in mine], ".", label=corner, alpha=0.6)
    for limit, style in ((5, "--"), (3, ":")):
        for sign in (-1, 1):
            ax.axhline(sign * limit, color="grey", linestyle=style, linewidth=1)
    ax.set(xlabel="gain code", ylabel="residual output offset (mV)",
           title="Residual offset after calibration, every sample")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, path)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description="Draw the datasheet's plots from its runs.")
    p.add_argument("--runs", default=os.path.join(ROOT, "build", "datasheet"),
                   help="the run folders of `make datasheet-runs`")
    p.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    p.add_argument("--results", default=os.path.join(ROOT, "sweeps", "results", "datasheet.csv"))
    p.add_argument("--offsets", help="residual offset table (corner, sample, gain, offset_mv)")
    a = p.parse_args(argv)

    matplotlib = ensure_matplotlib()
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        print(f"datasheet plots: runs of {provenance(a.results)}", flush=True)
        os.makedirs(a.out, exist_ok=True)

        # read every run first, so a missing one draws nothing
        gains = gain_steps(a.runs)
        curves = responses(a.runs)
        settle = read_table(os.path.join(run_folder(a.runs, "settle"), "settle.dat"),
                            ["time", "vod", "gain"])
        wake = read_table(os.path.join(run_folder(a.runs, "wake"), "wake.dat"),
                          ["time", "vod", "en", "caldone"])
        calib = read_table(os.path.join(run_folder(a.runs, "calib"), "calib.dat"),
                           ["time", "vod", "caldone", "ctb", "ct2", "ct1", "cd1", "cd2"])
        offsets = read_offsets(a.offsets) if a.offsets else None

        # draw them
        plot_gain(plt, gains, os.path.join(a.out, "gain_steps.png"))
        plot_response(plt, curves, os.path.join(a.out, "frequency_response.png"))
        plot_transients(plt, settle, wake, os.path.join(a.out, "settle_wake.png"))
        plot_calibration(plt, calib, os.path.join(a.out, "calibration.png"))
        if offsets:
            plot_offsets(plt, offsets, os.path.join(a.out, "residual_offset.png"))
        else:
            print("datasheet plots: residual offset not drawn (no --offsets table given)")
    except MeasureError as e:
        print(f"datasheet plots: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
