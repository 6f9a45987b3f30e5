"""Design calculation for the gain ladders: tap positions and poly segment lengths.

Each stage is an inverting opamp-R stage: input pin -> R0 -> node N -> string of total R_T to the
opamp output; the opamp's summing input is switched to a tap at distance x (ohm) from N. The tap
switch carries no DC current, so the gain from the pins is G(x) = (R_T - x) / (R0 + x), a ratio of
like resistors. Segment resistances are turned into lengths of sky130_fd_pr__res_high_po, W = 1 um,
with the fit R(L) = A + B*L taken from an ngspice operating point of the kit model at tt
(A = 380 ohm for the head and end, B = 324.8 ohm/um). Run: python3 scripts/ladder_lengths.py
"""
A_OHM, B_OHM_PER_UM = 380.0, 324.8
MAX_PIECE_OHM = 10000.0        # longer segments are split into equal pieces of at most this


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


def pieces(r):
    n = max(1, int(-(-r // MAX_PIECE_OHM)))
    return n, (r / n - A_OHM) / B_OHM_PER_UM


def report(name, r0, x_top, g_top, gains):
    r_t, x = taps(r0, x_top, g_top, gains)
    print(f"{name}: R0 = {r0:.0f}  R_T = {r_t:.1f}  R0 length {pieces(r0)[1]:.3f} um")
    for g in gains:
        print(f"  tap {g:2d} dB at x = {x[g]:9.1f} ohm  input R = {r0 + x[g]:8.1f}")
    for label, r in segments(r_t, x):
        n, length = pieces(r)
        print(f"  segment {label:12s} {r:9.1f} ohm = {n} x L {length:.3f} um")


if __name__ == "__main__":
    report("stage 1", 4000.0, 1000.0, 18, [0, 14, 18])
    report("stage 2", 5000.0, 1000.0, 14, list(range(15)))
    print(f"buffer: R0 5000 ohm = L {(5000 - A_OHM) / B_OHM_PER_UM:.3f} um; "
          f"Rf 10000 ohm = L {(10000 - A_OHM) / B_OHM_PER_UM:.3f} um")
