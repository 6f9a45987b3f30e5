"""stage1_core layout"""
import math
import os
import re
import sys

import klayout.db as db

# ---- the ota's devices as cells/ota.spice gives them: name: drain, gate, source, kind (n, nl for
# lvt, p, pl), w, l, nf, m. A resize is a change of its line here.
OTA = {
    "xmb0": ("ib", "ib", "vss", "n", 2.8, 0.5, 1, 1),
    "xmt": ("t", "ib", "vss", "n", 2.8, 0.5, 1, 12),
    "xms1": ("outp", "ib", "vss", "n", 2.8, 0.5, 1, 25),
    "xms2": ("outn", "ib", "vss", "n", 2.8, 0.5, 1, 25),
    "xmet": ("te", "ib", "vss", "n", 2.8, 0.5, 1, 3),
    "xmat1": ("sa1", "ib", "vss", "n", 2.8, 0.5, 1, 2),
    "xmat2": ("sa2", "ib", "vss", "n", 2.8, 0.5, 1, 2),
    "xmbq": ("vbq", "ib", "vss", "n", 1.4, 0.5, 1, 1),
    "xmbqd": ("vbq", "vbq", "vdd", "pl", 2, 2, 1, 1),
    "xmir": ("vcas", "vbq", "vdd", "pl", 2, 2, 1, 1),
    "xmbd": ("vcas", "vcas", "bb", "nl", 1.7, 0.5, 1, 1),
    "xm1p0": ("d1", "inp", "t", "nl", 10, 0.5, 1, 1),
    "xm1n0": ("d2", "inn", "t", "nl", 10, 0.5, 1, 1),
    "xm1p1": ("d1", "inp", "t", "nl", 10, 0.5, 1, 1),
    "xm1n1": ("d2", "inn", "t", "nl", 10, 0.5, 1, 1),
    "xm1p2": ("d1", "inp", "t", "nl", 10, 0.5, 1, 1),
    "xm1n2": ("d2", "inn", "t", "nl", 10, 0.5, 1, 1),
    "xm1p3": ("d1", "inp", "t", "nl", 10, 0.5, 1, 1),
    "xm1n3": ("d2", "inn", "t", "nl", 10, 0.5, 1, 1),
    "xmr1": ("dr", "inp", "t", "nl", 10, 0.5, 1, 1),
    "xmr2": ("dr", "inn", "t", "nl", 10, 0.5, 1, 1),
    "xmcr": ("vbp", "vcas", "dr", "nl", 7, 0.5, 1, 1),
    "xmc1": ("a1", "vcas", "d1", "nl", 20, 0.5, 1, 1),
    "xmc2": ("a2", "vcas", "d2", "nl", 20, 0.5, 1, 1),
    "xmbpd": ("vbp", "vbp", "vdd", "pl", 8, 2, 1, 10),
    "xmf1": ("a1", "vbp", "vdd", "pl", 8, 2, 1, 22),
    "xmf2": ("a2", "vbp", "vdd", "pl", 8, 2, 1, 22),
    "xml1": ("a1", "vcmfb", "vdd", "pl", 6, 1.5, 1, 8),
    "xml2": ("a2", "vcmfb", "vdd", "pl", 6, 1.5, 1, 8),
    "xma1": ("d1", "trp", "sa1", "nl", 20, 0.5, 1, 1),
    "xma2": ("d2", "trn", "sa2", "nl", 20, 0.5, 1, 1),
    "xmo1": ("outp", "a1", "vdd", "pl", 90, 0.5, 6, 1),
    "xmo2": ("outn", "a2", "vdd", "pl", 90, 0.5, 6, 1),
    "xme1": ("vcmfb", "vs", "te", "nl", 10, 0.5, 1, 1),
    "xme2": ("ve2", "vcm", "te", "nl", 10, 0.5, 1, 1),
    "xmed1": ("vcmfb", "vcmfb", "vdd", "pl", 6, 1.5, 1, 8),
    "xmed2": ("ve2", "ve2", "vdd", "pl", 6, 1.5, 1, 8),
    "xmpd1": ("x", "ib", "vss", "n", 0.7, 0.5, 1, 1),
    "xmpd2a": ("x", "vss", "xm", "p", 0.42, 7.9, 1, 1),
    "xmpd2b": ("xm", "vss", "vdd", "p", 0.42, 7.9, 1, 1),
    "xmpd3": ("y", "x", "vss", "n", 0.42, 0.15, 1, 1),
    "xmpd4": ("y", "x", "vdd", "p", 0.84, 0.15, 1, 1),
    "xmpu0": ("a1", "y", "vdd", "p", 0.42, 0.15, 1, 1),
    "xmpu1": ("a2", "y", "vdd", "p", 0.42, 0.15, 1, 1),
    "xmpu2": ("vcmfb", "y", "vdd", "p", 0.42, 0.15, 1, 1),
    "xmpu3": ("vbp", "y", "vdd", "p", 0.42, 0.15, 1, 1),
    "xmpu4": ("vbq", "y", "vdd", "p", 0.42, 0.15, 1, 1),
}
XOTA = {"inp": "sump", "inn": "sumn"}       # the ota instance's inputs in stage1_core
RES = {  # name: bottom head, top head, w, l (res_high_po)
    "xrb": ("t", "bb", 0.69, 105), "xrd": ("sa1", "sa2", 0.69, 42),
    "xrt1a": ("trp", "rt1", 0.69, 97), "xrt1b": ("vtr", "rt1", 0.69, 97),
    "xrt2a": ("trn", "rt2", 0.69, 97), "xrt2b": ("vtr", "rt2", 0.69, 97),
    "xrz1": ("a1", "z1", 1.41, 11.5), "xrz2": ("a2", "z2", 1.41, 11.5),
    "xrs1": ("outp", "vs", 0.69, 126), "xrs2": ("outn", "vs", 0.69, 126),
}
CAPS = {  # name: top plate, bottom plate, w, l (cap_mim_m3_1)
    "xcc1": ("z1", "outp", 24.5, 24.5), "xcc2": ("z2", "outn", 24.5, 24.5),
    "xcs1": ("outp", "vs", 7, 7), "xcs2": ("outn", "vs", 7, 7),
}

# ---- kit layers, by name from the kit's KLayout layer properties
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def kit_layers(path):
    """{'met1.drawing': (68, 20), ...} read from the .lyp file."""
    text = open(path).read()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        src = re.search(r"<source>(\d+)/(\d+)@\d+</source>", block)
        if name and src:
            out.setdefault(name.group(1).split(" - ")[0], (int(src.group(1)), int(src.group(2))))
    return out


KL = kit_layers(LYP)
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("stage1_core")
LAY = {}


def lay(name):
    if name not in LAY:
        LAY[name] = ly.layer(*KL[name])
    return LAY[name]


def um(v):
    return int(round(v * 1000))


DRAW = [True]      # the first of two passes only collects each channel's nets
FLIP = [None]      # a row drawn upside down is mirrored about this height


def fy(y):
    return y if FLIP[0] is None else 2 * FLIP[0] - y


def box(layer, x1, y1, x2, y2):
    """One rectangle (um) on a kit layer such as 'met1.drawing'."""
    y1, y2 = fy(y1), fy(y2)
    if DRAW[0]:
        top.shapes(lay(layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, x, y, text):
    y = fy(y)
    if DRAW[0]:
        top.shapes(lay(layer)).insert(db.Text(text, db.Trans(um(x), um(y))))


# ---- transistor: diffusion W tall, gate L wide, source column left, drain right, gate contact
# above the diffusion (moved sideways by gdx, when the columns sit too close for its via)
DX = 0.29          # diffusion beyond the gate: junction areas w*0.29, as the schematic gives
CX = 0.145         # contact column centre from the gate edge: 0.06 to the gate, 0.06 to the edge
YG = 0.32          # gate contact centre above the diffusion: 0.235 from licon to p+ diffusion


def contacts_column(cx, y1, y2):
    """licon, li, mcon and met1 along a diffusion edge from y1 to y2; met1 stops 0.03 short of y2."""
    n = max(1, int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1)
    y0 = (y1 + y2) / 2 - (n - 1) * 0.17
    for i in range(n):
        box("licon1.drawing", cx - 0.085, y0 + i * 0.34 - 0.085, cx + 0.085, y0 + i * 0.34 + 0.085)
    l1, l2 = y0 - 0.185, y0 + (n - 1) * 0.34 + 0.185
    box("li1.drawing", cx - 0.085, l1, cx + 0.085, l2)
    m1, m2 = max(l1, y1 + 0.09), min(l2, y2 - 0.09)
    nm = max(1, int((m2 - m1 - 0.17) / 0.36 + 1e-6) + 1)
    m0 = (m1 + m2) / 2 - (nm - 1) * 0.18
    for i in range(nm):
        box("mcon.drawing", cx - 0.085, m0 + i * 0.36 - 0.085, cx + 0.085, m0 + i * 0.36 + 0.085)
    box("met1.drawing", cx - 0.13, min(m0 - 0.145, y2 - 0.35), cx + 0.13, y2 - 0.03)
    return min(m0 - 0.145, y2 - 0.35)


def via1(x, y):
    """via1 with 0.26 x 0.32 pads of met1 and met2 (0.055 and 0.085 enclosures)."""
    box("via.drawing", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1.drawing", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2.drawing", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    box("via2.drawing", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2.drawing", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box("met3.drawing", x - 0.31, y - 0.2, x + 0.31, y + 0.2)


def via3(x, y):
    box("via3.drawing", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3.drawing", x - 0.31, y - 0.2, x + 0.31, y + 0.2)
    box("met4.drawing", x - 0.31, y - 0.2, x + 0.31, y + 0.2)


def poly_contact(x, y):
    """licon on poly with its npc, li, mcon and a 0.32 um met1 pad."""
    box("licon1.drawing", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc.drawing", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li1.drawing", x - 0.165, y - 0.1, x + 0.165, y + 0.1)
    box("mcon.drawing", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1.drawing", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def mos(x, yt, w, l, gdx=0.0):
    """A transistor whose gate is centred at x and whose diffusion runs from yt - w up to yt.
    Returns its terminals: the met1 columns' lowest points and the points where a via1 may sit."""
    hl, yb, yc = l / 2, yt - w, yt + YG
    box("diff.drawing", x - hl - DX, yb, x + hl + DX, yt)
    low = {t: contacts_column(x + s * (hl + CX), yb, yt) for t, s in (("S", -1), ("D", 1))}
    xg = x + gdx
    box("poly.drawing", x - hl, yb - 0.13, x + hl, yc + 0.165)
    if gdx or hl < 0.135:
        box("poly.drawing", min(x - hl, xg - 0.135), yc - 0.165, max(x + hl, xg + 0.135), yc + 0.165)
    poly_contact(xg, yc)
    return {"S": (x - hl - CX, yt - 0.19), "D": (x + hl + CX, yt - 0.19), "G": (xg, yc),
            "low": low, "x1": min(x - hl - DX, xg - 0.16), "x2": max(x + hl + DX, xg + 0.16),
            "yb": yb, "yt": yt}


def tap_rail(x1, x2, yc, kind):
    """A tap strip centred at yc with its 0.48 um met1 rail: 'p' ties the substrate (psdm),
    'n' an n-well (nsdm)."""
    box("tap.drawing", x1, yc - 0.205, x2, yc + 0.205)
    box("psdm.drawing" if kind == "p" else "nsdm.drawing", x1 - 0.125, yc - 0.33, x2 + 0.125, yc + 0.33)
    n = int((x2 - x1 - 0.41) / 0.34 + 1e-6) + 1
    x0 = (x1 + x2) / 2 - (n - 1) * 0.17
    for i in range(n):
        box("licon1.drawing", x0 + i * 0.34 - 0.085, yc - 0.085, x0 + i * 0.34 + 0.085, yc + 0.085)
    l1, l2 = x0 - 0.165, x0 + (n - 1) * 0.34 + 0.165
    box("li1.drawing", l1, yc - 0.085, l2, yc + 0.085)
    nm = int((l2 - l1 - 0.17) / 0.36 + 1e-6) + 1
    m0 = (l1 + l2) / 2 - (nm - 1) * 0.18
    for i in range(nm):
        box("mcon.drawing", m0 + i * 0.36 - 0.085, yc - 0.085, m0 + i * 0.36 + 0.085, yc + 0.085)
    box("met1.drawing", x1, yc - 0.24, x2, yc + 0.24)


# ---- res_high_po: vertical, body from yb to yb + l, a 2.08 um head with 0.19 x 2 um contact slots
# at each end; the implants (psdm, npc, rpm) are drawn over whole groups by resistor_marks()
HEAD = 2.08


def resistor(xc, yb, w, l):
    """Body from yb to yb + l. Returns the heads' li spans (x1, x2, y1, y2), bottom then top."""
    box("poly.drawing", xc - w / 2, yb - HEAD, xc + w / 2, yb + l + HEAD)
    box("poly.res", xc - w / 2, yb, xc + w / 2, yb + l)
    n = int((w - 0.16 + 0.52) / 0.71 + 1e-6)
    heads = []
    for y1, y2 in ((yb - 2.0, yb), (yb + l, yb + l + 2.0)):
        for i in range(n):
            sx = xc + (i - (n - 1) / 2) * 0.71
            box("licon1.drawing", sx - 0.095, y1, sx + 0.095, y2)
        box("li1.drawing", xc - w / 2, y1 - 0.08, xc + w / 2, y2 + 0.08)
        heads.append((xc - w / 2, xc + w / 2, y1 - 0.08, y2 + 0.08))
    return heads


def head_contact(head, y):
    """mcons across a head at height y, under a 0.32 um tall met1 strip over the head's width.
    Returns the number of mcons."""
    x1, x2, _, _ = head
    n = max(1, int((x2 - x1 - 0.17 - 0.1) / 0.36 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (n - 1) * 0.18
    for i in range(n):
        box("mcon.drawing", x0 + i * 0.36 - 0.085, y - 0.085, x0 + i * 0.36 + 0.085, y + 0.085)
    box("met1.drawing", x0 - 0.145, y - 0.16, x0 + (n - 1) * 0.36 + 0.145, y + 0.16)
    return n


def resistor_marks(x1, y1, x2, y2):
    """psdm, npc and rpm over a group of resistors whose poly spans x1..x2, y1..y2."""
    box("psdm.drawing", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc.drawing", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("rpm.drawing", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


# ---- MIM capacitor (cap_mim_m3_1): capm w x l on its met3 bottom plate, met4 top plate over a
# via3 array; the bottom plate reaches 1.8 um below capm (other met3 keeps 1.34 um from capm)
def mim(x1, y1, w, l):
    box("capm.drawing", x1, y1, x1 + w, y1 + l)
    box("met3.drawing", x1 - 0.2, y1 - 1.8, x1 + w + 0.2, y1 + l + 0.2)
    nx, ny = int((w - 0.8 + 0.2) / 0.4 + 1e-6), int((l - 0.8 + 0.2) / 0.4 + 1e-6)
    ox, oy = x1 + (w - (nx * 0.4 - 0.2)) / 2, y1 + (l - (ny * 0.4 - 0.2)) / 2
    for i in range(nx):
        for j in range(ny):
            box("via3.drawing", ox + i * 0.4, oy + j * 0.4, ox + i * 0.4 + 0.2, oy + j * 0.4 + 0.2)
    box("met4.drawing", x1 + 0.195, y1 + 0.195, x1 + w - 0.195, y1 + l - 0.195)


# ---- routing: a met2 drop from each pin to its net's met3 track in a channel (one track a net in
# each channel, in the order the nets first appear), met4 spines joining a net's tracks in
# several channels, and the supply rails joined by met4 spines at fixed places
PINS, RAILS, CHAN, NETS1, CH_Y0 = [], [], {}, {}, {}
POWER_X = {}       # net: [x of its spines], set by the floorplan
# the summing nodes take the lowest tracks over the switches, apart, with a logic level between,
# and the outer tracks of the array's channel; their spines keep apart
FIRST = {"CS": ["np", "g0", "nn", "g14", "sump", "g18", "sumn", "sh", "a0p", "a14p", "a18p",
                "ctlb_sh", "a18n", "a14n", "a0n"],
         "C2": ["sump", "sa1", "d1", "trp", "sa2", "d2", "trn", "t", "dr", "sumn"]}
APART = {"sump": "sumn", "np": "nn", "a0p": "a0n", "a14p": "a14n", "a18p": "a18n", "qp": "qn"}


def pin(chan, net, x, y):
    """A met2 pad at (x, y), drawn by the caller, that drops to net's track in chan."""
    PINS.append((chan, net, x, fy(y)))


def channel(name, y0):
    """Tracks 0.8 um apart from y0 + 0.8; returns the channel's top."""
    CH_Y0[name] = y0
    nets = NETS1.get(name, [])
    CHAN[name] = {n: y0 + 0.8 * (i + 1) for i, n in enumerate(nets)}
    return y0 + 0.8 * (len(nets) + 1) + 0.4


def spine_slots(spans, fixed):
    """An x for each spine (net: (y1, y2, preferred x)): the nearest 1 um step from its preferred
    place whose spine would keep 1 um from every spine placed before it over the same heights."""
    placed = [(x, y1, y2) for x, y1, y2 in fixed]
    out = {}
    for net, (y1, y2, xp) in sorted(spans.items(), key=lambda kv: kv[1][0] - kv[1][1]):
        far = [out[n] for n in out if APART.get(n) == net or APART.get(net) == n]
        for k in range(400):
            x = round(xp) + (k + 1) // 2 * (1 if k % 2 else -1)
            if all(abs(x - px) >= 1.0 or y2 < py1 - 1 or y1 > py2 + 1 for px, py1, py2 in placed) \
                    and all(abs(x - fx) >= 4.0 for fx in far):
                break
        else:
            sys.exit(f"no place for the spine of {net}")
        placed.append((x, y1, y2))
        out[net] = x
    return out


def route():
    """Drops, tracks and spines, once every row has given its pins."""
    if not DRAW[0]:
        # give the nets whose pins come from above the channel's upper tracks, so that no drop
        # from above crosses one from below
        down = {(ch, net) for ch, net, _, y in PINS if y > CH_Y0[ch]}
        for ch, net, _, _ in PINS:
            NETS1.setdefault(ch, [])
            if net not in NETS1[ch]:
                NETS1[ch].append(net)
        for ch in NETS1:
            first = FIRST.get(ch, [])
            NETS1[ch].sort(key=lambda n: (first.index(n) if n in first else len(first), (ch, n) in down))
        return
    # drop each pin to its track, and refuse drops of two nets that meet
    xs, crossed = {}, []
    for ch, net, x, y in PINS:
        yt = CHAN[ch][net]
        box("met2.drawing", x - 0.07, y, x + 0.07, yt)
        xs.setdefault((ch, net), []).append(x)
        for c2, n2, x2, y2 in PINS:
            if c2 == ch and n2 != net and abs(x2 - x) < 0.36 and \
                    min(y, yt) < max(y2, CHAN[c2][n2]) and min(y2, CHAN[c2][n2]) < max(y, yt):
                crossed.append(f"{net} and {n2} in {ch} at x = {x:.3f}")
    if crossed:
        sys.exit("drops cross: " + "; ".join(crossed))
    # put one via2 under each group of a net's drops that lie close together
    for (ch, net), v in xs.items():
        v.sort()
        last = None
        for x in v:
            if last is not None and x - last < 0.6:
                box("met2.drawing", last, CHAN[ch][net] - 0.185, x + 0.07, CHAN[ch][net] + 0.185)
                continue
            via2(x, CHAN[ch][net])
            last = x
    # join each net's tracks in several channels by a spine, and the supply rails by theirs
    chans = {}
    for ch, net in xs:
        chans.setdefault(net, []).append(ch)
    spans = {}
    for net, chs in chans.items():
        if len(chs) > 1 and net not in POWER_X:
            ys = [CHAN[c][net] for c in chs]
            px = [x for (c, n), v in xs.items() if n == net for x in v]
            spans[net] = (min(ys), max(ys), sum(px) / len(px))
    fixed = []        # (x, y1, y2, net, rails crossed)
    for net, xl in POWER_X.items():
        for i, x in enumerate(xl):
            rails = [r for r in RAILS if r[0] == net and r[1] + 0.3 <= x <= r[2] - 0.3]
            ys = [r[3] for r in rails] + ([CHAN[c][net] for c in chans.get(net, [])] if i == 0 else [])
            fixed.append((x, min(ys), max(ys), net, rails))
    sx = spine_slots(spans, [f[:3] for f in fixed])
    for x, y1, y2, net, rails in fixed:
        for c in chans.get(net, []):
            if y1 <= CHAN[c][net] <= y2:
                xs[(c, net)].append(x)
                via3(x, CHAN[c][net])
        box("met4.drawing", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)
        for r in rails:
            via1(x, r[3])
            via2(x, r[3])
            via3(x, r[3])
    for net, x in sx.items():
        y1, y2, _ = spans[net]
        box("met4.drawing", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)
        for c in chans[net]:
            xs[(c, net)].append(x)
            via3(x, CHAN[c][net])
    # draw each track over its drops and spines
    for (ch, net), v in xs.items():
        x1, x2, y = min(v) - 0.2, max(v) + 0.2, CHAN[ch][net]
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        box("met3.drawing", x1, y - 0.2, x2, y + 0.2)
    for n, r1, r2, yr in RAILS:
        assert any(f[3] == n and (n, r1, r2, yr) in f[4] for f in fixed), f"{n} rail at {yr} unjoined"


# ---- a row of transistors of one kind, tops aligned, over its tap rail; dummies at the ends
def dev(name, d, g, s, kind, w, l):
    """One transistor of a row: kind n, nl (lvt), p or pl (lvt)."""
    return {"name": name, "d": d, "g": g, "s": s, "k": kind, "w": w, "l": l}


def gdx_of(l):
    """Gate contact offset: short gates move their contact to the left of the source column."""
    return 0.0 if l >= 0.5 else -(l / 2 + DX + 0.3)


def row_width(items, gap=0.5):
    x = 0.0
    for it in items:
        if isinstance(it, float):
            x += it
        else:
            hl = it["l"] / 2
            x += max(hl + DX, -gdx_of(it["l"]) + 0.16) + hl + DX + gap
    return x - gap


def mos_row(x0, yrail, yt, chan, items, rail_to=None, gap=0.5):
    """Transistors left to right from x0 (a float in items is a gap), their diffusion tops at yt,
    over a tap rail at yrail tied to vss (n) or vdd (p). Sources or drains on the rail's net run
    down to it; neighbours with one gate net share a met1 bus with one pin; every other terminal
    is a pin of chan."""
    kind = items[0]["k"][0]
    rail = "vss" if kind == "n" else "vdd"
    x, devs, group = x0, [], 0
    for it in items:
        if isinstance(it, float):
            x += it
            group += 1
            continue
        hl, gdx = it["l"] / 2, gdx_of(it["l"])
        xc = x + max(hl + DX, -gdx + 0.16)
        d = mos(xc, yt, it["w"], it["l"], gdx)
        d.update(it)
        d["x"], d["group"] = xc, group
        devs.append(d)
        x = xc + hl + DX + gap
    x_end = x - gap
    ygb = yt + YG
    runs = [[]]
    for d in devs:
        if d["name"] == "dum":
            runs.append([])
        elif runs[-1] and runs[-1][-1]["g"] == d["g"] and runs[-1][-1]["group"] == d["group"]:
            runs[-1].append(d)
        else:
            runs.append([d])
    for run in runs:
        for d in run:
            d["bus"] = len(run) > 1
    for d in devs:
        dummy = d["name"] == "dum"
        for t in ("S", "D"):
            net = rail if dummy else d[t.lower()]
            tx, ty = d[t]
            if net == rail:
                box("met1.drawing", tx - 0.13, yrail, tx + 0.13, d["low"][t] + 0.1)
            elif d.get("bus") and net == d["g"]:
                box("met1.drawing", tx - 0.13, ty, tx + 0.13, ygb)
            else:
                via1(tx, ty)
                pin(chan, net, tx, ty)
        if dummy:
            box("met1.drawing", d["S"][0] - 0.13, yt - 0.35, d["D"][0] + 0.13, ygb + 0.16)
        elif not d["bus"]:
            via1(*d["G"])
            pin(chan, d["g"], *d["G"])
    # a gate bus for each run of neighbours on one net, with its pin at the run's middle
    for run in runs:
        if len(run) > 1:
            xg = [d["G"][0] for d in run]
            xb = xg + [d[t][0] for d in run for t in ("S", "D") if d[t.lower()] == d["g"]]
            box("met1.drawing", min(xb) - 0.16, ygb - 0.16, max(xb) + 0.16, ygb + 0.16)
            xm = xg[len(xg) // 2]
            via1(xm, ygb)
            pin(chan, run[0]["g"], xm, ygb)
    # implants, threshold marks, well and the tap rail
    x1, x2 = devs[0]["x1"], devs[-1]["x2"]
    yb = min(d["yb"] for d in devs)
    box("nsdm.drawing" if kind == "n" else "psdm.drawing", x1 - 0.125, yrail + 0.33, x2 + 0.125, yt + 0.125)
    run = []
    for d in devs + [None]:
        if d is not None and d["k"].endswith("l"):
            run.append(d)
        elif run:
            box("lvtn.drawing", run[0]["x"] - run[0]["l"] / 2 - DX - 0.18, yb - 0.18,
                run[-1]["x"] + run[-1]["l"] / 2 + DX + 0.18, yt + 0.18)
            run = []
    # in a row taller than 13 um, a second tap rail over the gate contacts keeps every diffusion
    # within 15 um of a tap; a met1 strap at the right end joins it to the lower one
    r1, r2 = x1, x2 + 0.8
    if rail_to is not None:
        r1, r2 = min(r1, rail_to), max(r2, rail_to)
    yrs = (yrail, yt + 1.15) if yt - yb > 13.0 else (yrail,)
    if kind == "p":
        box("nwell.drawing", r1 - 0.4, yrail - 0.4, r2 + 0.4, max(yrs[-1], yt) + 0.6)
    for yr in yrs:
        tap_rail(r1, r2, yr, "p" if kind == "n" else "n")
    box("met1.drawing", r2 - 0.4, yrail, r2, yrs[-1])
    RAILS.append((rail, r1, r2, fy(yrail)))
    return {d["name"] + str(i): d for i, d in enumerate(devs)}, x_end


# ---- ladder1 and the input shunt: rows of like units with two dummies at each end. Side p's
# string runs left to right in one row and side n's in the row under it, mirrored, so unit k of
# both sides shares a column. Unit k of a string joins node k-1 to node k (ladder1: node 0 the
# input pin, 5 N, 6 the 18 dB tap, 9 the 14 dB tap, 27 the 0 dB tap, 54 the string's end).
# The shunt's two halves share a row over the ladder, the switch between their inner ends.
# Consecutive units sit in neighbouring columns and join at alternate faces. Every link is one
# shape (a met1 bar over the two heads' contacts with a via1 pad at its middle, where a tap
# leaves), and a string's end is half of it, so each tap part holds as many links as units.
UNIT_W, UNIT_L, PITCH = 1.41, 2.27, 2.72
CC_PITCH = 2.4     # the common-centroid rows: half of it keeps one row's drops from the other's
LADDER_UNITS = 54
LADDER_NODES = {0: "in", 5: "n", 6: "a18", 9: "a14", 27: "a0", 54: "end"}
SHUNT_UNITS = 27
SHUNT_FIRST = 13   # shunt units from inp to the switch; the others run from the switch to inn
UNIT_OHM = 787.4   # one unit at tt, 27 C (ngspice operating point of the kit's model)
TAP_NODES = {0: 27, 14: 9, 18: 6}
LINKS = {}         # (string, node): ohm from unit k to the node's pad, and from the pad to unit k+1


def kit_resistances(path):
    """Sheet (ohm/sq) and contact (ohm a cut) values of the first variant of Magic's ngspice
    extraction style, the typical one."""
    text = open(path).read()
    start = text.index("style ngspice")
    typical = text[start:text.index("variants (hrhc)", start)]
    sheet = {m.group(1): int(m.group(2)) / 1000 for m in re.finditer(
        r"^\s*resist\s+\((all\w+)\)/\w+\s+(\d+)\s*$", typical, re.M)}
    cut = {m.group(1): int(m.group(2)) / 1000 for m in re.finditer(
        r"^\s*contact\s+(\w+)\s+(\d+)\s*$", typical, re.M)}
    return sheet, cut


# link resistances use the met1 sheet (allm1) and the mcon cut of Magic's technology file, 0.125
# ohm/sq and 9.3 ohm in its typical style
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
SHEET, CUT = kit_resistances(TECH)


def half_link(head, xh, xm, yc):
    """The head contact of the unit at xh and a met1 bar from it to xm at height yc. Returns its
    resistance from the drawn shapes: the mcons in parallel and the bar from their inner edge."""
    n = head_contact(head, yc)
    bar = 0.32
    box("met1.drawing", min(xh, xm), yc - bar / 2, max(xh, xm), yc + bar / 2)
    inner = (n - 1) * 0.18 + 0.085
    return CUT["mcon"] / n + SHEET["allm1"] * (abs(xm - xh) - inner) / bar


def ladder_row(x0, yb, ncols, strings, chan_up, chan_down):
    """One row of units, bodies from yb, columns PITCH apart from x0. strings: (name, nodes, first
    column, pins, labels): unit k joins nodes[k-1] to nodes[k] in column first + k - 1; the nodes
    numbered in pins drop to a channel, those in labels are port labels. Columns that no string
    takes hold dummies. Returns the poly's x extent."""
    yt = yb + UNIT_L
    face = {"top": (yt + 1.0, chan_up), "bot": (yb - 1.0, chan_down)}
    taken = {}
    for name, nodes, first, pins, labels in strings:
        heads = {}
        for k in range(1, len(nodes)):
            col = first + k - 1
            taken[col] = name
            heads[k] = resistor(x0 + col * PITCH, yb, UNIT_W, UNIT_L)
        for k, net in enumerate(nodes):
            # node 0 and the even nodes at the top face, the odd ones at the bottom
            f = "top" if k % 2 == 0 else "bot"
            yc, chan = face[f]
            hi = 1 if f == "top" else 0
            xm = x0 + (first + k - 0.5) * PITCH
            lo_ohm = half_link(heads[k][hi], xm - PITCH / 2, xm, yc) if k > 0 else 0.0
            hi_ohm = half_link(heads[k + 1][hi], xm + PITCH / 2, xm, yc) if k < len(nodes) - 1 else 0.0
            LINKS[(name, k)] = (lo_ohm, hi_ohm)
            via1(xm, yc)
            if k in pins:
                pin(chan, net, xm, yc)
            if k in labels:
                label("met1.label", xm, yc, net)
    for c in range(ncols):
        if c in taken:
            continue
        # dummies: both heads joined, the outer pair on a substrate tap beside the row's end
        x = x0 + c * PITCH
        heads = resistor(x, yb, UNIT_W, UNIT_L)
        head_contact(heads[0], yb - 1.0)
        head_contact(heads[1], yt + 1.0)
        box("met1.drawing", x - 0.16, yb - 1.0, x + 0.16, yt + 1.0)
        if c in (0, ncols - 1):
            xt, xd = (x - 2.2, x + PITCH) if c == 0 else (x + 2.2, x - PITCH)
            tap_rail(xt - 0.4, xt + 0.4, yb + UNIT_L / 2, "p")
            box("met1.drawing", min(xt, xd), yb + UNIT_L / 2 - 0.16, max(xt, xd), yb + UNIT_L / 2 + 0.16)
    x1, x2 = x0 - UNIT_W / 2, x0 + (ncols - 1) * PITCH + UNIT_W / 2
    resistor_marks(x1, yb - HEAD, x2, yt + HEAD)
    return x1, x2


def ladder_string(side):
    """ladder1's side p or n: the nodes of its 54 units, pins at the input, N and the taps, port
    labels at both ends and at N."""
    nodes = [LADDER_NODES.get(k, "u%d" % k) + side for k in range(LADDER_UNITS + 1)]
    pins = {k for k in LADDER_NODES if k != LADDER_UNITS}
    return ("ladder" + side, nodes, 2, pins, {0, 5, LADDER_UNITS})


def shunt_strings():
    """The shunt's halves: inp to the switch's node qp, and qn to inn, side by side in one row."""
    first = ["inp"] + ["q%d" % k for k in range(1, SHUNT_FIRST)] + ["qp"]
    second = ["qn"] + ["q%d" % k for k in range(SHUNT_FIRST + 1, SHUNT_UNITS)] + ["inn"]
    return [("shunt_inp", first, 2, {0, SHUNT_FIRST}, set()),
            ("shunt_inn", second, 2 + SHUNT_FIRST, {0, SHUNT_UNITS - SHUNT_FIRST}, set())]


def link_report():
    """Each ladder1 tap part's link resistance and the gain error that it causes, from LINKS."""
    def total(name, nodes):
        return sum(sum(LINKS[(name, j)]) for j in nodes)

    print(f"stage1_core links: met1 {SHEET['allm1']:g} ohm/sq, mcon {CUT['mcon']:g} ohm a cut "
          f"(Magic, typical), unit {UNIT_OHM:g} ohm")
    for side in "pn":
        name = "ladder" + side
        for tap, k in TAP_NODES.items():
            r_in = total(name, range(k)) + LINKS[(name, k)][0]
            r_fb = LINKS[(name, k)][1] + total(name, range(k + 1, LADDER_UNITS + 1))
            units_fb = LADDER_UNITS - k
            error = 20 * math.log10((units_fb * UNIT_OHM + r_fb) / (k * UNIT_OHM + r_in) * k / units_fb)
            print(f"stage1_core links: side {side} tap {tap} dB input {r_in:.2f} ohm ({k} units) "
                  f"feedback {r_fb:.2f} ohm ({units_fb} units) gain error {error:+.4f} dB")
    shunt = sum(sum(v) for (n, _), v in LINKS.items() if n.startswith("shunt"))
    print(f"stage1_core links: shunt {shunt:.2f} ohm ({SHUNT_UNITS} units)")


# ---- tap switches, the input short and the shunt's switch (cells/stage1_core.spice): the
# inverter and the transmission gate of each, in a row of their own over the ladder
SWITCHES = [  # name, a, b, ctl, (inverter n, p widths), (gate n, p widths)
    ("s0p", "a0p", "sump", "g0", (0.42, 0.84), (1.0, 2.0)),
    ("s14p", "a14p", "sump", "g14", (0.42, 0.84), (1.0, 2.0)),
    ("s18p", "a18p", "sump", "g18", (0.42, 0.84), (1.0, 2.0)),
    ("s0n", "a0n", "sumn", "g0", (0.42, 0.84), (1.0, 2.0)),
    ("s14n", "a14n", "sumn", "g14", (0.42, 0.84), (1.0, 2.0)),
    ("s18n", "a18n", "sumn", "g18", (0.42, 0.84), (1.0, 2.0)),
    ("sh", "np", "nn", "sh", (0.84, 1.68), (6.0, 12.0)),
    ("sq", "qp", "qn", "g0", (0.84, 1.68), (10.0, 20.0)),
]
FINGER_MAX = 12.0  # wider gates are drawn as equal fingers, so the row stays as tall as the short's


def units(name, part=None):
    """The drawn units of an ota device: nf fingers of w/nf, m times; part 0 or 1 gives the first
    or second half of them (a device split about the centre line)."""
    d, g, s, kind, w, l, nf, m = (XOTA.get(v, v) for v in OTA[name])
    u = [dev(name, d, g, s, kind, w / nf, l) for _ in range(nf * m)]
    if part is None:
        return u
    h = len(u) // 2
    return u[:h] if part == 0 else u[h:]


def split(name, n):
    """A device drawn as n parallel units of w/n (a common-centroid array takes them apart)."""
    d, g, s, kind, w, l, nf, m = (XOTA.get(v, v) for v in OTA[name])
    assert nf == 1 and m == 1
    return [dev(name, d, g, s, kind, w / n, l) for _ in range(n)]


def dummy(like):
    return dev("dum", "", "", "", like["k"], like["w"], like["l"])


def switch_devices():
    """The switches' transistors for their own row: NMOS (inverters, then gates) left of the
    centre, PMOS (gates, then inverters) right of it, the shunt's and the short's gates at the far
    end of each."""
    p_inv, p_tg, n_inv, n_tg = [], [], [], []
    for name, a, b, ctl, (wni, wpi), (wnt, wpt) in SWITCHES:
        ctlb = "ctlb_" + name
        p_inv.append(dev(name, ctlb, ctl, "vdd", "p", wpi, 0.15))
        n_inv.append(dev(name, ctlb, ctl, "vss", "n", wni, 0.15))
        fingers = math.ceil(max(wnt, wpt) / FINGER_MAX - 1e-9)
        p_tg += [dev(name, a, ctlb, b, "pl", wpt / fingers, 0.35) for _ in range(fingers)]
        n_tg += [dev(name, a, ctl, b, "nl", wnt / fingers, 0.15) for _ in range(fingers)]
    return n_inv[::-1] + [1.0] + n_tg[::-1], p_tg + [1.0] + p_inv


def rows_ota():
    """The ota's rows, bottom to top: (name, items). Rows 2a and 2b hold the common-centroid array;
    rows 4b and 4c each hold half of the fixed loads."""
    a1, a2, r1, r2 = split("xma1", 2), split("xma2", 2), split("xmr1", 2), split("xmr2", 2)
    p = [units(f"xm1p{i}")[0] for i in range(4)]
    n = [units(f"xm1n{i}")[0] for i in range(4)]
    o2a = [a1[0], a2[0], p[0], n[0], n[1], p[1], r1[0], r2[0]]
    o2b = [a2[1], a1[1], n[2], p[2], p[3], n[3], r2[1], r1[1]]
    o3 = units("xmc1") + units("xme1") + units("xmbd") + units("xmcr") + units("xme2") + units("xmc2")
    # put the diode in the mirror row's middle and the second-stage sinks at its ends, padding
    # one side with dummies so that the two halves mirror about the centre line
    left = units("xmat1") + units("xmt", 0) + units("xmet", 0) + units("xmbq")
    right = units("xmpd1") + units("xmet", 1) + units("xmt", 1) + units("xmat2")
    pad = [dummy(left[0])] * abs(len(left) - len(right))
    left, right = (left + pad, right) if len(left) < len(right) else (left, pad + right)
    o1 = units("xms1") + left + units("xmb0") + right + units("xms2")
    o4a = (units("xmo1") + units("xml1") + units("xmed1") + units("xmbqd") + units("xmir")
           + units("xmed2") + units("xml2") + units("xmo2"))
    o4b = units("xmf1", 0) + units("xmbpd", 0) + units("xmf2", 0)
    o4c = units("xmf1", 1) + units("xmbpd", 1) + units("xmf2", 1)
    pd = units("xmpd2b") + units("xmpd2a") + units("xmpd4") + sum(
        (units(f"xmpu{i}") for i in range(5)), [])
    ends = lambda r: [dummy(r[0])] + r + [dummy(r[-1])]
    return [("O2a", ends(o2a)), ("O2b", ends(o2b)), ("O3", ends(o3)),
            ("O1", ends(o1) + [1.2] + units("xmpd3")), ("O4b", ends(o4b)), ("O4c", ends(o4c)),
            ("O4a", ends(o4a) + [1.5] + pd)]


def centred(items):
    """x0 that centres the row's first part (up to a gap of more than 1 um) on x = 0."""
    cut = next((i for i, it in enumerate(items) if isinstance(it, float) and it > 1.0), len(items))
    main = [it for it in items[:cut] if not isinstance(it, float) or it <= 1.0]
    return -row_width(main) / 2


def res_pins(x, heads, nets, chans):
    """Pins of a bank or Rz resistor's two heads: the bottom one at x - 0.5, the top one at x + 0.5
    (each drops through the strip's own column); a net None leaves that head to a jumper."""
    for h, net, ch, dx in zip(heads, nets, chans, (-0.5, 0.5)):
        yc = h[2] + 0.6 if dx < 0 else h[3] - 0.6
        head_contact(h, yc)
        box("met1.drawing", x - 0.66, yc - 0.16, x + 0.66, yc + 0.16)
        if net:
            via1(x + dx, yc)
            pin(ch, net, x + dx, yc)


def mim_row(y):
    """The MIMs over the ota, each Miller cap above its own half with its Rz beside it."""
    out = {}
    xs = {"xcs1": -2.0 - CAPS["xcs1"][2], "xcs2": 2.0}
    xs["xcc1"] = xs["xcs1"] - 4.0 - CAPS["xcc1"][2]
    xs["xcc2"] = xs["xcs2"] + CAPS["xcs2"][2] + 4.0
    for name, x1 in xs.items():
        t, b, w, l = CAPS[name]
        mim(x1, y, w, l)
        # bottom plate: a via2 on its reach below capm; top plate: a met4 tab further down with
        # a via3 onto a met3 island and a via2
        xb, xt = x1 + 1.0, x1 + w - 1.0
        via2(xb, y - 1.4)
        pin("C4a", b, xb, y - 1.4)
        if t.startswith("z"):
            out[name] = (x1, y, w, l)
            continue
        box("met4.drawing", xt - 0.3, y - 2.9, xt + 0.3, y + 0.5)
        via3(xt, y - 2.6)
        via2(xt, y - 2.6)
        pin("C4a", t, xt, y - 2.6)
    for rz, cc, side in (("xrz1", "xcc1", -1), ("xrz2", "xcc2", 1)):
        a, z, w, l = RES[rz]
        x1, y1, cw, cl = out[cc]
        x = x1 - 3.0 if side < 0 else x1 + cw + 3.0
        yb = y1 + cl - l - HEAD - 1.0
        heads = resistor(x, yb, w, l)
        resistor_marks(x - w / 2, yb - HEAD, x + w / 2, yb + l + HEAD)
        res_pins(x, heads, (a, None), ("C4a", None))
        yz = heads[1][3] - 0.6
        via1(x + 0.5 * side, yz)
        via2(x + 0.5 * side, yz)
        via3(x + 0.5 * side, yz)
        xe = x1 + 1.0 if side < 0 else x1 + cw - 1.0
        box("met4.drawing", min(x + 0.5 * side, xe) - 0.2, yz - 0.2, max(x + 0.5 * side, xe) + 0.2, yz + 0.2)
    return y + max(CAPS[n][3] for n in CAPS)


def bank(x0, yb):
    """The ota's long resistors, side by side from x0, bodies from yb, each head's pin explicit."""
    order = [("xrs1", "C1", "C3"), ("xrs2", "C1", None), ("xrb", "C1", "C3"),
             ("xrt1a", "C2", None), ("xrt1b", None, None), ("xrt2b", None, None),
             ("xrt2a", "C2", None), ("xrd", "C1", "C2")]
    top_y = yb
    for i, (name, cb, ct) in enumerate(order):
        a, b, w, l = RES[name]
        x = x0 + i * 2.0
        heads = resistor(x, yb, w, l)
        res_pins(x, heads, (a if cb else None, b if ct else None), (cb, ct))
        top_y = max(top_y, yb + l + HEAD)
        if name in ("xrs2", "xrt1b", "xrt2a"):       # vs, rt1, rt2 join neighbouring top heads
            box("met1.drawing", x - 2.0, heads[1][3] - 0.76, x, heads[1][3] - 0.44)
        if name == "xrt2b":                          # vtr joins the two bottom heads
            box("met1.drawing", x - 2.0, heads[0][2] + 0.44, x, heads[0][2] + 0.76)
            label("met1.label", x - 1.0, heads[0][2] + 0.6, "vtr")
    resistor_marks(x0 - 0.345, yb - HEAD, x0 + (len(order) - 1) * 2.0 + 0.345, top_y)
    return x0 + len(order) * 2.0


def build():
    """Every row bottom to top, then the routing."""
    PINS.clear()
    RAILS.clear()
    # draw side n's row (mirrored) over its channel, side p's row over the channel that both sides'
    # N and 0 and 14 dB taps share, then the shunt's row (mirrored) between two channels
    face = HEAD + 2.7
    xl, xs = -20.5 * PITCH, -(SHUNT_FIRST + 1.5) * PITCH     # ladder within the block's width, shunt's middle at x = 0
    y = channel("CLB", 0.0)
    yb = y + face
    FLIP[0] = yb + UNIT_L / 2
    ladder_row(xl, yb, LADDER_UNITS + 4, [ladder_string("n")], "CLB", "CLM")
    FLIP[0] = None
    y = channel("CLM", yb + UNIT_L + face - 0.4)
    yb = y + face
    ladder_row(xl, yb, LADDER_UNITS + 4, [ladder_string("p")], "CLT", "CLM")
    y = channel("CLT", yb + UNIT_L + face - 0.4)
    yb = y + face
    FLIP[0] = yb + UNIT_L / 2
    ladder_row(xs, yb, SHUNT_UNITS + 4, shunt_strings(), "CLT", "CLU")
    FLIP[0] = None
    y = channel("CLU", yb + UNIT_L + face - 0.4)
    # draw the switches' row (NMOS left, PMOS right, the transmission gates in the middle)
    sn, sp = switch_devices()
    wmax = max(it["w"] for it in sn + sp if not isinstance(it, float))
    yrail, yt = y + 0.8, y + 0.8 + 0.6 + wmax
    xn = -1.5 - row_width(sn)
    mos_row(xn, yrail, yt, "CS", sn)
    mos_row(1.5, yrail, yt, "CS", sp)
    POWER_X["vdd"] = [1.5 + row_width(sp) / 2]
    POWER_X["vss"] = [0.0, xn + row_width(sn) / 2]
    y = channel("CS", yt + 1.6)
    y_bank = yrail + 2.6
    # draw the ota's rows, each under its channel. Rows 2a and 2b (the common-centroid array)
    # face one channel: 2b is drawn upside down, half a pitch to the right, so that no drop from
    # one row meets a drop from the other
    right = 0.0
    for name, items in rows_ota():
        wmax = max(it["w"] for it in items if not isinstance(it, float))
        cc = name in ("O2a", "O2b")
        gap = CC_PITCH - 0.5 - 2 * DX if cc else 0.5
        x = -row_width(items, gap) / 2 + (CC_PITCH / 2 if name == "O2b" else 0.0) if cc \
            else centred(items)
        if name == "O2b":
            yt = 0.6 + wmax
            FLIP[0] = (y + yt + 1.6) / 2
            mos_row(x, 0.0, yt, "C2", items, gap=gap)
            y, FLIP[0] = 2 * FLIP[0] + 1.2, None
            continue
        yrail, yt = y + 0.8, y + 0.8 + 0.6 + wmax
        chan = "C2" if cc else "C" + name[1:]
        rail_to = POWER_X["vdd"][0] + 1.0 if name.startswith("O4") else None
        _, xe = mos_row(x, yrail, yt, chan, items, rail_to, gap)
        right = max(right, xe)
        y = channel(chan, yt + 1.6)
        if name == "O1":
            label("met1.label", 0.0, yt + YG, "ib")
    # draw the MIMs over the rows and the long resistors at the right, then the wiring
    ytop = mim_row(y + 3.0)
    bank(right + 4.0, y_bank)
    route()
    return ytop


# ---- ports labelled on metal in the top cell: on their tracks, rails and heads
def port_labels():
    for ch, net in (("C1", "outp"), ("C1", "outn"), ("C2", "trp"), ("C2", "trn"), ("C3", "vcm"),
                    ("CS", "g0"), ("CS", "g14"), ("CS", "g18"), ("CS", "sh")):
        x = min(x for c, n, x, _ in PINS if c == ch and n == net)
        label("met3.label", x, CHAN[ch][net], net)
    for net, xl in POWER_X.items():
        y = min(yr for n, r1, r2, yr in RAILS if n == net and r1 + 0.3 <= xl[0] <= r2 - 0.3)
        label("met4.label", xl[0], y, net)


def main(out):
    # collect each channel's nets, then draw
    DRAW[0] = False
    build()
    print(f"stage1_core: {len(PINS)} pins in {len(NETS1)} channels")
    DRAW[0] = True
    LINKS.clear()
    build()
    port_labels()
    link_report()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    box_um = top.dbbox()
    print(f"stage1_core: {box_um.width():.1f} x {box_um.height():.1f} um; wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/stage1_core.gds")
