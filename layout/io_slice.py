"""lisca I/O slice layout"""

import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes each preprocessed module to a fixed name
# in the temporary folder and removes it, so two layout runs at once (the
# test cases run side by side) removed each other's files; each run takes
# a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lisca_pycell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/io_slice.gds"
W = 80.0                       # slice pitch
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: ((19, 0), 0.19, 0.29, 0.05), 2: ((29, 0), 0.19, 0.29, 0.05), 3: ((49, 0), 0.19, 0.29, 0.05),
       4: ((66, 0), 0.19, 0.29, 0.05), 5: ((125, 0), 0.42, 0.42, 0.42), 6: ((133, 0), 0.9, 1.06, 0.5)}
POLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
PMOS = ("pmosHV", {"w": "25u", "l": "0.5u", "ng": "1"}, 1.18, 0.5, 25.0)
NMOS = ("nmosHV", {"w": "10u", "l": "0.6u", "ng": "1"}, 1.28, 0.6, 10.0)

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("io_slice")
variants = {}
holes = {6: db.Region(), 7: db.Region()}


def g(v):
    """um to database units on the 5 nm grid."""
    return int(round(v * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(level, x1, y1, x2, y2):
    """An array of the cut above metal level, centred in the box with its enclosure."""
    layer, size, space, enc = CUT[level]
    pitch = size + space
    nx, ny = int((x2 - x1 - 2 * enc + space) / pitch), int((y2 - y1 - 2 * enc + space) / pitch)
    ox, oy = (x1 + x2 - nx * pitch + space) / 2, (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def stack(x1, y1, x2, y2, low, high, vias=True):
    """Metal from level low to high over one box, with cut arrays between."""
    for level in range(low, high + 1):
        rect(METAL[level], x1, y1, x2, y2)
        if vias and level < high:
            cuts(level, x1, y1, x2, y2)


def pcell(name, params, x, y, rot=0, mirror=False):
    """One kit PCell, drawn once for each parameter set."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = db.Trans(2, True, g(x), g(y)) if mirror else db.Trans(rot, False, g(x), g(y))
    top.insert(db.CellInstArray(variants[key].cell_index(), trans))


def label(level, text, x, y, port=True):
    """A text on the metal's pin purpose (a port) or its text purpose (a net name)."""
    layer = (METAL[level][0], 2 if port else 25)
    top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(g(x), g(y))))
    if port:
        rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def tap(kind, x1, y1, x2, y2):
    """An ntap1 or ptap1 strip, drawn along its longer side."""
    w, l = min(x2 - x1, y2 - y1), max(x2 - x1, y2 - y1)
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    if x2 - x1 >= y2 - y1 and x2 - x1 > w:
        pcell(kind, params, x2, y1, rot=1)
    else:
        pcell(kind, params, x1, y1)


def ring(kind, x1, y1, x2, y2):
    """A 1 um tap ring with the outer box given; the sides abut at the corners."""
    tap(kind, x1, y1, x1 + 1, y2)
    tap(kind, x2 - 1, y1, x2, y2)
    tap(kind, x1 + 1, y1, x2 - 1, y1 + 1)
    tap(kind, x1 + 1, y2 - 1, x2 - 1, y2)
    # close the corners: a PCell's Metal1 may stop short of its ends
    for cx, cy in ((x1, y1), (x2 - 1, y1), (x1, y2 - 1), (x2 - 1, y2 - 1)):
        rect(METAL[1], cx + 0.08 if cx == x1 else cx - 0.5, cy + 0.08, cx + 1.5 if cx == x1 else cx + 0.92, cy + 0.92)


def finger(dev, x, y, mirror=False):
    """One single-finger device with its active area from x; returns the gate's x range."""
    name, params, wa, length, _ = dev
    pcell(name, params, x + wa if mirror else x, y, mirror=mirror)
    return x + 0.34, x + 0.34 + length


def row(dev, taps, pairs, x0, y0, gap, drain_gap):
    """Pairs of fingers, sources inward around a tap strip (if taps), drains
    outward; returns source and drain column x ranges and gate x ranges."""
    name, params, wa, length, h = dev
    inner = 2 * gap + 1.0 if taps else gap
    pitch = 2 * wa + inner + drain_gap
    sources, drains, gates = [], [], []
    for k in range(pairs):
        a = x0 + k * pitch
        b = a + wa + inner
        gates.append(finger(dev, a, y0, mirror=True))
        if taps:
            tap(taps, a + wa + gap, y0, a + wa + gap + 1.0, y0 + h)
        gates.append(finger(dev, b, y0))
        sources.append((a + wa - 0.43, b + 0.43))
        if name == "pmosHV" and k > 0:                              # one pSD over the drain gap
            rect((14, 0), a - drain_gap - 0.18, y0 - 0.4, a + 0.18, y0 + h + 0.4)
        drains.append((a if k == 0 else a - drain_gap - 0.43, a + 0.43))
    drains.append((x0 + pairs * pitch - drain_gap - 0.43, x0 + pairs * pitch - drain_gap))
    return sources, drains, gates


def columns(boxes, y1, y2, down=None, up=None):
    """M1 to M5 columns over the active rows y1..y2 with cuts, stretched down or up."""
    for x1, x2 in boxes:
        stack(x1, y1 + 0.1, x2, y2 - 0.1, 1, 5)
        stack(x1, y1 if down is None else down, x2, y2 if up is None else up, 1, 5, vias=False)


def poly_bar(gates, y1, y2, ties=(), tie_to=None):
    """A gate strap of poly over y1..y2 joining the gates; ties are x places where
    a contact and an M1 stub reach to y tie_to."""
    rect(POLY, gates[0][0], y1, gates[-1][1], y2)
    for x in ties:
        contact(x, (y1 + y2) / 2)
        rect(METAL[1], x - 0.13, (y1 + y2) / 2, x + 0.13, tie_to)


def contact(x, y, poly=False):
    """One contact with a 0.26 um M1 pad, and a poly pad under it if asked."""
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL[1], x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if poly:
        rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via_up(x, y, low, high, half=0.2):
    """A one-cut stack at a point, from metal level low to high."""
    for level in range(low, high + 1):
        rect(METAL[level], x - half, y - half, x + half, y + half)
        if level < high:
            size = CUT[level][1] / 2
            rect(CUT[level][0], x - size, y - size, x + size, y + size)


def slits(level, x1, x2, y1, y2, count, length=10.0):
    """Holes of count x length um spread over x1..x2, at y1..y2."""
    step = (x2 - x1) / count
    for k in range(count):
        xc = x1 + (k + 0.5) * step
        holes[level].insert(db.Box(g(xc - length / 2), g(y1), g(xc + length / 2), g(y2)))


def wire(level, points, width=0.3):
    """A Manhattan path on one metal level."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(METAL[level], min(xa, xb) - width / 2, min(ya, yb) - width / 2,
             max(xa, xb) + width / 2, max(ya, yb) + width / 2)


# draw the output PMOS: two rows of 12 pairs around ntap strips, sources to
# the middle bar under the VDD bus; fingers 1 to 4 of row 2 are on PGATE
P_X0 = 14.04
p_ring = (P_X0 - 3.0, 1.5, P_X0 + 51.92 + 3.0, 70.5)
P_D1 = (3.3, 7.3)
P_ROW1 = 7.8
P_S = (34.1, 38.1)
P_ROW2 = 39.4
P_D2 = (64.9, 68.9)
ps, pd, pg1 = row(PMOS, "ntap1", 12, P_X0, P_ROW1, 0.3, 0.4)
_, _, pg2 = row(PMOS, "ntap1", 12, P_X0, P_ROW2, 0.3, 0.4)
ring("ntap1", *p_ring)
rect(NWELL, p_ring[0] - 0.62, p_ring[1] - 0.62, p_ring[2] + 0.62, p_ring[3] + 0.62)
rect(TGO, p_ring[0] - 0.62, p_ring[1] - 0.62, p_ring[2] + 0.62, p_ring[3] + 0.62)
columns(pd, P_ROW1, P_ROW1 + 25, down=P_D1[1] - 0.1)
columns(ps, P_ROW1, P_ROW1 + 25, up=P_S[0] + 0.1)
columns(ps, P_ROW2, P_ROW2 + 25, down=P_S[1] - 0.1)
columns(pd, P_ROW2, P_ROW2 + 25, up=P_D2[0] + 0.1)
stack(pd[0][0], P_D1[0], pd[-1][1], P_D1[1], 1, 6)             # drains, row 1
stack(pd[0][0], P_D2[0], pd[-1][1], P_D2[1], 1, 5)             # drains, row 2
stack(p_ring[0] + 0.5, P_S[0], p_ring[2] - 0.5, P_S[1], 1, 5)  # sources and ring
ties = [(x1 + x2) / 2 for x1, x2 in pd[1:-1]]
poly_bar(pg1, P_ROW1 + 25.1, P_ROW1 + 25.9, ties, P_S[0] + 0.2)
poly_bar(pg2[4:], P_ROW2 - 0.9, P_ROW2 - 0.1, ties[2:], P_S[1] - 0.2)
poly_bar(pg2[:4], P_ROW2 - 0.9, P_ROW2 - 0.1)
rect(POLY, P_X0 - 1.0, P_ROW2 - 0.9, pg2[0][0], P_ROW2 - 0.1)
contact(P_X0 - 0.7, P_ROW2 - 0.5)
via_up(P_X0 - 0.7, P_ROW2 - 0.5, 1, 2)
wire(2, [(P_X0 - 0.7, P_ROW2 - 0.5), (2.5, P_ROW2 - 0.5)])

# draw the slice clamp: one row of 16 pairs, centred on the slice under the
# VDD strap; both straps cover the whole row, so every finger reaches its bus
# through the same stack
C_PAIRS = 16
C_LEN = C_PAIRS * (2 * NMOS[2] + 0.8) - 0.4                      # 53.36 um
C_X0, C_Y0 = (W - C_LEN) / 2, 72.5
c_ring = (C_X0 - 2.5, C_Y0, C_X0 + C_LEN + 10.1, C_Y0 + 23.0)
C_D = (C_Y0 + 1.6, C_Y0 + 5.6)
C_ROW = C_Y0 + 6.1
C_S = (C_Y0 + 17.4, C_Y0 + 21.4)
cs, cd, cg = row(NMOS, None, C_PAIRS, C_X0, C_ROW, 0.4, 0.4)
ring("ptap1", *c_ring)
rect(TGO, c_ring[0] - 0.3, c_ring[1] - 0.3, c_ring[2] + 0.3, c_ring[3] + 0.3)
columns(cd, C_ROW, C_ROW + 10, down=C_D[1] - 0.1)
columns(cs, C_ROW, C_ROW + 10, up=C_S[0] + 0.1)
stack(cd[0][0], C_D[0], cd[-1][1], C_D[1], 1, 6)
stack(c_ring[0] + 0.5, C_S[0], cd[-1][1], C_S[1], 1, 5)
rect(METAL[1], cd[-1][1], C_S[0], cd[-1][1] + 3.1, C_S[1])       # to the inverter NMOS
poly_bar(cg, C_ROW + 10.1, C_ROW + 10.9)
rect(POLY, C_X0 - 1.0, C_ROW + 10.1, cg[0][0], C_ROW + 10.9)
rect(POLY, cg[-1][1], C_ROW + 10.1, cd[-1][1] + 0.8, C_ROW + 10.9)
C_GL, C_GR = (C_X0 - 0.7, C_ROW + 10.5), (cd[-1][1] + 0.5, C_ROW + 10.5)
contact(*C_GL)
contact(*C_GR)

# draw the local inverter, right of the clamp row
XR = cd[-1][1]
IN_L = 1.2                                                       # inverter NMOS 2u/1.2u
IN_X, IP_X = XR + 1.0, XR + 4.5                                  # NWell 1 um from the NMOS (NW.d1 0.62)
IN_G = IN_X + 0.34 + IN_L / 2                                    # its gate's centre
pcell(NMOS[0], {"w": "2u", "l": f"{IN_L:g}u", "ng": "1"}, IN_X, C_ROW + 5.0)
pcell(PMOS[0], {"w": "12u", "l": "0.5u", "ng": "1"}, IP_X, C_ROW)
tap("ntap1", IP_X + 1.48, C_ROW, IP_X + 2.48, C_ROW + 12)
rect(NWELL, IP_X - 0.62, C_ROW - 0.62, IP_X + 3.1, C_ROW + 12.62)
rect(METAL[1], IN_X + 0.07, C_ROW + 5.0, IN_X + 0.33, C_GR[1] + 0.13)     # NMOS drain to gate
rect(METAL[1], C_GR[0], C_GR[1] - 0.13, IN_X + 0.33, C_GR[1] + 0.13)
rect(METAL[1], IN_X + IN_L + 0.35, C_ROW + 5.0, IN_X + IN_L + 0.61, C_S[0] + 0.2)   # NMOS source to VSS
rect(METAL[1], IP_X + 0.95, C_ROW, IP_X + 2.4, C_ROW + 12)               # PMOS source and tap
rect(METAL[1], IP_X + 0.95, C_D[1] - 0.2, IP_X + 2.4, C_ROW)
rect(METAL[1], cd[-1][1], C_D[0], IP_X + 2.4, C_D[1])                    # VDD bar to the inverter
via_up(IN_X + 0.2, C_ROW + 7.5, 1, 2)                                    # PMOS drain to gate
via_up(IP_X + 0.15, C_ROW + 7.5, 1, 2)
wire(2, [(IN_X + 0.2, C_ROW + 7.5), (IP_X + 0.15, C_ROW + 7.5)])
rect(POLY, IN_X + 0.34, C_ROW + 4.2, IN_X + 0.34 + IN_L, C_ROW + 5.0)     # inverter gates
contact(IN_G, C_ROW + 4.45)
rect(POLY, IP_X + 0.34, C_ROW + 12.0, IP_X + 0.84, C_ROW + 12.75)
contact(IP_X + 0.59, C_ROW + 12.5)
via_up(IN_G, C_ROW + 4.45, 1, 3)
via_up(IP_X + 0.59, C_ROW + 12.5, 1, 3)
wire(3, [(IN_G, C_ROW + 4.45), (IN_G, C_ROW + 12.5), (IP_X + 0.59, C_ROW + 12.5)])
label(1, "gate", IN_X + 0.2, C_ROW + 6.0, port=False)

# draw the output NMOS: four rows of 12 pairs around ptap strips, drains to
# the bars under the PAD crossbars, sources to the bars between them;
# fingers 21 to 24 of row B are on NGATE
N_X0, N_Y0 = 12.84, 97.0
n_ring = (N_X0 - 3.0, N_Y0, N_X0 + 54.32 + 3.0, N_Y0 + 70.4)
N_SA = (N_Y0 + 1.6, N_Y0 + 5.6)
N_ROWA = N_Y0 + 6.9
N_D = (N_Y0 + 17.4, N_Y0 + 21.4)
N_ROWB = N_Y0 + 21.9
N_SB = (N_Y0 + 33.2, N_Y0 + 37.2)
N_ROWC = N_Y0 + 38.5
N_D2 = (N_Y0 + 49.0, N_Y0 + 53.0)
N_ROWD = N_Y0 + 53.5
N_SD = (N_Y0 + 64.8, N_Y0 + 68.8)
ns, nd, ng_a = row(NMOS, "ptap1", 12, N_X0, N_ROWA, 0.3, 0.4)
_, _, ng_b = row(NMOS, "ptap1", 12, N_X0, N_ROWB, 0.3, 0.4)
_, _, ng_c = row(NMOS, "ptap1", 12, N_X0, N_ROWC, 0.3, 0.4)
_, _, ng_d = row(NMOS, "ptap1", 12, N_X0, N_ROWD, 0.3, 0.4)
ring("ptap1", *n_ring)
rect(TGO, n_ring[0] - 0.3, n_ring[1] - 0.3, n_ring[2] + 0.3, n_ring[3] + 0.3)
columns(ns, N_ROWA, N_ROWA + 10, down=N_SA[1] - 0.1)
columns(nd, N_ROWA, N_ROWA + 10, up=N_D[0] + 0.1)
columns(nd, N_ROWB, N_ROWB + 10, down=N_D[1] - 0.1)
columns(ns, N_ROWB, N_ROWB + 10, up=N_SB[0] + 0.1)
columns(ns, N_ROWC, N_ROWC + 10, down=N_SB[1] - 0.1)
columns(nd, N_ROWC, N_ROWC + 10, up=N_D2[0] + 0.1)
columns(nd, N_ROWD, N_ROWD + 10, down=N_D2[1] - 0.1)
columns(ns, N_ROWD, N_ROWD + 10, up=N_SD[0] + 0.1)
stack(n_ring[0] + 0.5, N_SA[0], n_ring[2] - 0.5, N_SA[1], 1, 5)
stack(nd[0][0], N_D[0], nd[-1][1], N_D[1], 1, 6)
stack(n_ring[0] + 0.5, N_SB[0], n_ring[2] - 0.5, N_SB[1], 1, 5)
stack(nd[0][0], N_D2[0], nd[-1][1], N_D2[1], 1, 6)
stack(n_ring[0] + 0.5, N_SD[0], n_ring[2] - 0.5, N_SD[1], 1, 5)
nties = [(x1 + x2) / 2 for x1, x2 in nd[1:-1]]
poly_bar(ng_a, N_ROWA - 0.9, N_ROWA - 0.1, nties, N_SA[1] - 0.2)
poly_bar(ng_b[:20], N_ROWB + 10.1, N_ROWB + 10.9, nties[:9], N_SB[0] + 0.2)
poly_bar(ng_b[20:], N_ROWB + 10.1, N_ROWB + 10.9)
poly_bar(ng_c, N_ROWC - 0.9, N_ROWC - 0.1, nties, N_SB[1] - 0.2)
poly_bar(ng_d, N_ROWD + 10.1, N_ROWD + 10.9, nties, N_SD[0] + 0.2)
N_XE = N_X0 + 54.32
rect(POLY, ng_b[-1][1], N_ROWB + 10.1, N_XE + 1.0, N_ROWB + 10.9)
contact(N_XE + 0.7, N_ROWB + 10.5)
via_up(N_XE + 0.7, N_ROWB + 10.5, 1, 2)
wire(2, [(N_XE + 0.7, N_ROWB + 10.5), (77.5, N_ROWB + 10.5)])

# draw the pull-down along the slice: left end gate, right end to the NMOS ring
R_Y = n_ring[3] + 2.7
pcell("rhigh", {"w": "0.5u", "l": "68u", "b": "0"}, 74.0, R_Y - 0.25, rot=1)
R_L, R_R = (74.0 - 68.28, R_Y), (74.0 + 0.28, R_Y)
wire(1, [R_R, (R_R[0], R_Y - 1.5), (n_ring[2] - 1.5, R_Y - 1.5), (n_ring[2] - 1.5, n_ring[3] - 0.5)], width=0.46)
# draw the capacitor: top plate (TopMetal1) ESD_RC, bottom plate to VSS by a tab
M_X, M_Y = 31.0, n_ring[3] + 5.7
pcell("cmim", {"w": "18u", "l": "18u"}, M_X, M_Y)
rect(METAL[5], M_X - 7.0, M_Y + 4.0, M_X - 0.6, M_Y + 14.0)
stack(M_X - 6.8, M_Y + 4.0, M_X - 1.64, M_Y + 14.0, 5, 7)
rect(METAL[6], M_X + 7.0, M_Y + 17.82, M_X + 11.0, M_Y + 21.6)
E_Y = M_Y + 22.3
stack(M_X + 7.0, M_Y + 19.6, M_X + 11.0, M_Y + 21.6, 5, 6)
stack(M_X + 7.5, M_Y + 19.6, M_X + 10.5, E_Y + 0.5, 2, 5)
rect(METAL[2], 0, E_Y - 0.5, W, E_Y + 0.5)                               # ESD_RC bus
label(2, "ESD_RC", 40.0, E_Y)

# route the margins: PGATE (Metal3) and gate (Metal4) on the left, NGATE
# (Metal3) and ESD_RC (Metal4) on the right
H = E_Y + 3.0
via_up(2.5, P_ROW2 - 0.5, 2, 3)
wire(3, [(2.5, P_ROW2 - 0.5), (2.5, H - 1.0)])
via_up(2.5, H - 1.0, 2, 3)
rect(METAL[2], 2.2, H - 1.3, 2.8, H)
label(2, "PGATE", 2.5, H - 0.5)
via_up(77.5, N_ROWB + 10.5, 2, 3)
wire(3, [(77.5, N_ROWB + 10.5), (77.5, H - 1.0)])
via_up(77.5, H - 1.0, 2, 3)
rect(METAL[2], 77.2, H - 1.3, 77.8, H)
label(2, "NGATE", 77.5, H - 0.5)
via_up(C_GL[0], C_GL[1], 1, 2)
wire(2, [C_GL, (4.5, C_GL[1])])
label(2, "gate", 7.0, C_GL[1], port=False)
via_up(4.5, C_GL[1], 2, 4)
wire(4, [(4.5, C_GL[1]), (4.5, R_Y)])
via_up(4.5, R_Y, 1, 4)
wire(1, [(4.5, R_Y), R_L], width=0.46)
via_up(75.5, E_Y, 2, 4)
wire(4, [(75.5, E_Y), (75.5, C_ROW + 12.5), (IP_X + 0.59, C_ROW + 12.5)])
via_up(IP_X + 0.59, C_ROW + 12.5, 3, 4)

# draw the top metals: TopMetal1 VDD bus, strap, PAD islands and side
# columns, VSS islands; TopMetal2 PAD plate and VSS bus
V_BUS = (P_D1[1] + 1.7, P_D2[0] - 1.7)
rect(METAL[6], 0, V_BUS[0], W, V_BUS[1])
label(6, "VDD", 40.0, (V_BUS[0] + V_BUS[1]) / 2)
cuts(5, p_ring[0] + 0.5, P_S[0], p_ring[2] - 0.5, P_S[1])
rect(METAL[6], 29.0, V_BUS[1] - 1.0, 51.0, p_ring[3] + 1.0)
rect(METAL[6], cd[0][0] - 0.6, p_ring[3] + 1.0, cd[-1][1] + 0.6, C_D[1])
XL, XR_ = cd[0][0] - 0.6 - 1.64, cd[-1][1] + 0.6 + 1.64
rect(METAL[6], 1.0, P_D2[0], 27.36, P_D2[1])
rect(METAL[6], 52.64, P_D2[0], W - 1.0, P_D2[1])
cuts(5, pd[0][0], P_D2[0], 27.36, P_D2[1])
cuts(5, 52.64, P_D2[0], pd[-1][1], P_D2[1])
rect(METAL[6], 1.0, P_D2[0], XL, N_D2[1])
rect(METAL[6], XR_, P_D2[0], W - 1.0, N_D2[1])
rect(METAL[6], 1.0, N_D[0], W - 1.0, N_D[1])
rect(METAL[6], 1.0, N_D2[0], W - 1.0, N_D2[1])
rect(METAL[6], XL + 1.64, C_S[0], XR_ - 1.64, N_SA[1])
cuts(5, XL + 1.64, C_S[0], cd[-1][1], C_S[1])
cuts(5, XL + 1.64, N_SA[0], XR_ - 1.64, N_SA[1])
rect(METAL[6], XL + 1.64, N_SB[0], XR_ - 1.64, N_SB[1])              # between the PAD columns
cuts(5, XL + 1.64, N_SB[0], XR_ - 1.64, N_SB[1])
rect(METAL[6], n_ring[0] + 0.5, N_SD[0], n_ring[2] - 0.5, N_SD[1])
cuts(5, n_ring[0] + 0.5, N_SD[0], n_ring[2] - 0.5, N_SD[1])
V_TM2 = (c_ring[3], n_ring[3] + 0.5)
PAD_TOP = C_S[0] - 5.0
rect(METAL[7], 2.6, 0, W - 2.6, PAD_TOP)
label(7, "PAD", 40.0, 1.0)
cuts(6, pd[0][0], P_D1[0], pd[-1][1], P_D1[1])
cuts(6, 2.6, P_D2[0], XL, PAD_TOP)
cuts(6, XR_, P_D2[0], W - 2.6, PAD_TOP)
rect(METAL[7], 0, V_TM2[0], W, V_TM2[1])
rect(METAL[7], XL + 1.64, C_S[0], XR_ - 1.64, V_TM2[0])
rect(METAL[7], M_X - 6.8, V_TM2[1] - 1.0, M_X - 1.64, M_Y + 14.0)
label(7, "VSS", 40.0, N_Y0 + 3.0)
cuts(6, XL + 1.64, C_S[0], XR_ - 1.64, N_SA[1])
cuts(6, XL + 1.64, N_SB[0], XR_ - 1.64, N_SB[1])
cuts(6, n_ring[0] + 0.5, N_SD[0], n_ring[2] - 0.5, N_SD[1])
cuts(6, M_X - 6.8, M_Y + 4.0, M_X - 1.64, M_Y + 14.0)

# cut slits: no plate wider than 30 um (Slt.c)
slits(6, 0, W, 21.0, 24.0, 3)                                            # VDD bus
slits(6, 0, W, 48.5, 51.5, 3)
slits(7, 2.6, W - 2.6, 27.0, 30.0, 3)                                    # PAD plate
slits(7, 2.6, W - 2.6, 56.0, 59.0, 3)
slits(7, 0, W, N_D[0] + 0.5, N_D[0] + 3.5, 3)                            # VSS bus
slits(7, 0, W, N_D2[0] + 0.5, N_D2[0] + 3.5, 3)
for level in (6, 7):
    layer = layout.layer(*METAL[level])
    plate = db.Region(top.shapes(layer)) - holes[level]
    top.shapes(layer).clear()
    top.shapes(layer).insert(plate.merged())

rect((189, 0), 0, 0, W, H)                                               # cell boundary
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"io_slice: {W:g} x {H:g} um, {len(variants)} PCell variants, written to {OUT}")
