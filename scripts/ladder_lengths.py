"""Design calculation for the gain ladders: tap positions and poly segment lengths.

Each stage is an inverting opamp-R stage: input pin -> R0 -> node N -> string of total R_T to the
opamp output; the opamp's summing input is switched to a tap at distance x (ohm) from N. The tap
switch carries no DC current, so the gain from the pins is G(x) = (R_T - x) / (R0 + x).

Stage 2 and the buffer: segment lengths of sky130_fd_pr__res_high_po at W = WIDE_W, one of the
widths the kit makes, at tt (the kit model's formula, r_high_po below); stage 2's R0 and 0 dB
feedback part are split into pieces so that each tap's two sides hold near equal shares of head
resistance. Stage 2's taps are placed high by the stage's own loss at each tap (STAGE2_GDB below),
so at tt the chain's gain error no longer grows with the stage-2 tap. The gains of the printed
string are given at the four corners against those targets, and the ladder2 cell is compared with
the printed lengths. Stage 1 (design review F2) is built from identical units: their counts are
picked here, and every tap's gain is printed at the four corners for it and for the strings of
unlike lengths (the first cut of stage 1, stage 2 as printed and the ladder2 cell).
Run: python3 scripts/ladder_lengths.py
"""
import math

WIDE_W = 2.85                  # um: stage 2's and the buffer's resistors (a kit width)
R0_PIECES, FB_PIECES = 4, 15   # stage 2: R0 and the 0 dB feedback part in equal pieces

# The whole circuit's gain in dB at codes 0 to 14 (stage 1 at its 0 dB tap, stage 2 at taps 0 to
# 14), from `signoff sim signoff/vga.toml gain --corner tt` at commit 8fd1919, whose string has
# exact ratios. The opamp's finite loop gain takes more as the stage's noise gain rises, 0.036 dB
# more at 14 dB than at 0 dB, so each tap is placed high by its loss against the 0 dB tap.
STAGE2_GDB = [-0.04585, 0.95332, 1.9524, 2.9511, 3.9501, 4.9483, 5.9463, 6.9441, 7.9418, 8.9389,
              9.9366, 10.934, 11.929, 12.924, 13.918]
STAGE2_TARGET = {k: k + STAGE2_GDB[0] - (g - k) for k, g in enumerate(STAGE2_GDB)}


def db(g):
    return 10 ** (g / 20)


def taps(r0, x_top, g_top, gains):
    """Tap positions (ohm from N) for the gains in dB; x_top fixes the highest gain's tap."""
    r_t = db(g_top) * (r0 + x_top) + x_top
    return r_t, {g: (r_t - db(g) * r0) / (1 + db(g)) for g in gains}


def segments(r_t, x):
    """Segments from N up the string, between consecutive taps, then the last to the output."""
    pts = sorted(x.items(), key=lambda kv: kv[1])
    out, prev = [], 0.0
    for g, xv in pts:
        out.append((f"N..tap{g}" if prev == 0 else f"..tap{g}", xv - prev))
        prev = xv
    out.append(("..out", r_t - prev))
    return out


def stage2_taps(r0, x_top, g_top, gains):
    """Stage 2's taps at their targets: R_T and {nominal dB: ohm from N}."""
    r_t, x = taps(r0, x_top, STAGE2_TARGET[g_top], [STAGE2_TARGET[g] for g in gains])
    return r_t, {g: x[STAGE2_TARGET[g]] for g in gains}


def stage2_string(r0, x_top, g_top, gains):
    """Stage 2's side as printed: (w, l) of each resistor from the input pin, node N and the taps
    marked by position, as string_of_cell() gives them."""
    r_t, x = stage2_taps(r0, x_top, g_top, gains)
    chain = [(WIDE_W, unit_length(WIDE_W, r0 / R0_PIECES))] * R0_PIECES
    marks = {"N": len(chain)}
    for label, r in segments(r_t, x):
        if label == "..out":
            chain += [(WIDE_W, unit_length(WIDE_W, r / FB_PIECES))] * FB_PIECES
        else:
            chain.append((WIDE_W, unit_length(WIDE_W, r)))
            marks[int(label.split("tap")[1])] = len(chain)
    return chain, marks


def report(name, r0, x_top, g_top, gains):
    """Stage 2's string at W = WIDE_W: taps, then each segment's length at tt."""
    r_t, x = stage2_taps(r0, x_top, g_top, gains)
    print(f"{name}: R0 = {r0:.0f} as {R0_PIECES} x L {unit_length(WIDE_W, r0 / R0_PIECES):.3f} um, "
          f"R_T = {r_t:.1f}, W = {WIDE_W} um")
    for g in gains:
        print(f"  tap {g:2d} dB at x = {x[g]:9.1f} ohm  input R = {r0 + x[g]:8.1f}  "
              f"target {STAGE2_TARGET[g]:.4f} dB")
    for label, r in segments(r_t, x):
        n = FB_PIECES if label == "..out" else 1
        print(f"  segment {label:12s} {r:9.1f} ohm = {n} x L {unit_length(WIDE_W, r / n):.3f} um")


# ---- like units (design review F2)
# The kit's res_high_po is a head of 345.8/(weff + 0.1558) ohm with no temperature coefficient in
# series with a body of rs*(l + 0.247)/weff that has one; both move with the res corner, weff with
# the process's poly CD. Segments of unlike length change their ratio across corners, a string of
# identical units keeps it. r_high_po() is the kit model's formula (models_resistors.spice and the
# parameters_res files); the four corners are the specification's.
CORNERS = {  # name: (poly CD shift in m, body ohm/sq, head factor, temperature in C)
    "tt": (0.0, 325.0, 1.0, 27.0),
    "ss_cold": (5.5e-9, 370.0, 1.125, -40.0),
    "ss_hot": (5.5e-9, 370.0, 1.125, 85.0),
    "ff_cold": (-5.5e-9, 280.0, 0.875, -40.0),
}
UNIT_W = 1.41          # um: a head's mismatch (6.3 %/sqrt(W) of 345.8/(W + 0.16) ohm) falls as
                       # W^-1.5; at 0.69 um stage 1's gain spread was 0.07 dB sigma
UNIT_OHM = 800.0       # at tt: R0 = 5 units = 4.0 kohm, the 18 dB tap one unit above N
TOL_DB = 0.05          # each of the 0 and 14 dB gains within this of nominal at every corner


def r_high_po(w, l, corner):
    """Resistance (ohm) of one sky130_fd_pr__res_high_po of w x l um at a corner."""
    cd, rs, head, temp = CORNERS[corner]
    weff = w + (-0.001 + cd * 2e6) - 0.0672 * max(0.69 - w, 0.0) + 2 * cd
    dt = temp - 30.0
    body = rs * (1 + 0.514e-3 * dt + 0.122e-5 * dt * dt) * (l + 0.247) / weff
    return 345.8312 * head / (weff + 0.1558) + body


def unit_length(w, r_target):
    """Body length of a unit of r_target ohm at tt, by bisection, on a 10 nm grid (half of it,
    the unit's centre line in the layout, stays on the kit's 5 nm grid)."""
    lo, hi = 0.2, 200.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if r_high_po(w, mid, "tt") < r_target else (lo, mid)
    return round((lo + hi) / 2 / 0.01) * 0.01


def gain_db(r_t, x, r0):
    return 20 * math.log10((r_t - x) / (r0 + x))


def pick_units(r0_units=5, x18_units=1):
    """Unit counts: R_T - R0 even (the 0 dB tap exact), the 14 dB tap within TOL_DB, the 18 dB
    tap x18_units above N; of those, the string whose 18 dB tap lands nearest 18 dB."""
    best = None
    for n_t in range(r0_units + 2, 100, 2):
        for n14 in range(x18_units + 1, (n_t - r0_units) // 2):
            e14 = gain_db(n_t, n14, r0_units) - 14
            e18 = abs(gain_db(n_t, x18_units, r0_units) - 18)
            if abs(e14) <= TOL_DB and (best is None or e18 < best[0]):
                best = (e18, n_t, n14)
    _, n_t, n14 = best
    return {"R0": r0_units, "x18": x18_units, "x14": n14, "x0": (n_t - r0_units) // 2, "R_T": n_t}


def like_units_report():
    u = pick_units()
    l_u = unit_length(UNIT_W, UNIT_OHM)
    print(f"stage 1 in like units: res_high_po W = {UNIT_W} um, L = {l_u:.3f} um "
          f"({r_high_po(UNIT_W, l_u, 'tt'):.1f} ohm at tt); units from N: "
          + ", ".join(f"{k} {v}" for k, v in u.items()))
    for c in CORNERS:
        ru = r_high_po(UNIT_W, l_u, c)
        g = [gain_db(u["R_T"] * ru, u[t] * ru, u["R0"] * ru) for t in ("x0", "x14", "x18")]
        print(f"  {c:8s} unit {ru:6.1f} ohm, R0 {u['R0'] * ru:6.0f}: gains {g[0]:+.4f} {g[1]:.4f} "
              f"{g[2]:.4f} dB, errors {g[0]:+.4f} {g[1] - 14:+.4f} dB")
    assert all(abs(e) <= TOL_DB for e in (gain_db(u["R_T"], u["x0"], u["R0"]),
                                           gain_db(u["R_T"], u["x14"], u["R0"]) - 14))


def string_of_cell(path, side="p"):
    """Side `side` of a stage's string as its cell gives it: the resistors (w, l) in order from
    the input pin, and the position in that order of node N and of each tap ({dB: index})."""
    edges = {}
    for ln in open(path):
        f = ln.split()
        if len(f) > 5 and f[0].startswith("xr") and f[4] == "sky130_fd_pr__res_high_po":
            w, l = (float(t.split("=")[1]) for t in f[5:7])
            edges.setdefault(f[1], []).append((f[2], w, l))
            edges.setdefault(f[2], []).append((f[1], w, l))
    chain, prev, node, marks = [], None, "in" + side, {}
    while True:
        nxt = [e for e in edges.get(node, []) if e[0] != prev]
        if not nxt:
            break
        prev, (node, w, l) = node, nxt[0]
        chain.append((w, l))
        if node == "n" + side:
            marks["N"] = len(chain)
        if node.startswith("a") and node.endswith(side) and node[1:-1].isdigit():
            marks[int(node[1:-1])] = len(chain)
    return chain, marks


def unlike_report(name, chain, marks, target=None):
    """Worst |gain - target| and worst |step - target step| over the corners for a string given
    as its resistors (w, l) from the input pin, with node N and the taps marked by position; the
    target of each tap is its nominal gain unless given ({dB: dB})."""
    target = target or {k: float(k) for k in marks if k != "N"}
    worst_g, worst_s = (0.0, ""), (0.0, "")
    for c in CORNERS:
        r = [r_high_po(w, l, c) for w, l in chain]
        r0, rest = sum(r[:marks["N"]]), r[marks["N"]:]
        r_t = sum(rest)
        g = {k: gain_db(r_t, sum(r[marks["N"]:i]), r0) for k, i in marks.items() if k != "N"}
        for k in g:
            if abs(g[k] - target[k]) > worst_g[0]:
                worst_g = (abs(g[k] - target[k]), f"{k} dB at {c}")
            step = g[k + 1] - g[k] - (target[k + 1] - target[k]) if k + 1 in g else 0.0
            if abs(step) > worst_s[0]:
                worst_s = (abs(step), f"{k} to {k + 1} dB at {c}")
    step = f", worst step error {worst_s[0]:.4f} dB ({worst_s[1]})" if worst_s[1] else ""
    print(f"{name}: worst error against target {worst_g[0]:.4f} dB ({worst_g[1]}){step}")


if __name__ == "__main__":
    stage2 = (5000.0, 1000.0, 14, list(range(15)))
    report("stage 2", *stage2)
    print(f"buffer: four units a side of 5000 ohm = L {unit_length(WIDE_W, 5000.0):.3f} um at W = {WIDE_W} um")
    print()
    like_units_report()
    # strings of unlike lengths: the first cut of stage 1 (W = 1 um), stage 2 as printed, ladder2 as its cell is
    first_cut = [(1.0, 11.145), (1.0, 1.909), (1.0, 6.336)] + [(1.0, 21.798)] * 2 + [(1.0, 21.776)] * 3
    unlike_report("stage 1, first cut", first_cut, {"N": 1, 18: 2, 14: 3, 0: 5})
    printed = stage2_string(*stage2)
    unlike_report(f"stage 2 as printed (W = {WIDE_W} um)", *printed, STAGE2_TARGET)
    cell = string_of_cell("cells/ladder2.spice")
    unlike_report("ladder2 (cells/ladder2.spice)", *cell, STAGE2_TARGET)
    same = all(abs(a[0] - b[0]) < 1e-9 and abs(a[1] - b[1]) < 1e-9
               for a, b in zip(printed[0], cell[0])) and len(printed[0]) == len(cell[0])
    print(f"ladder2 cell {'matches' if same and printed[1] == cell[1] else 'differs from'} the printed string")
