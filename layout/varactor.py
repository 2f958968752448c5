# ============================================================================
# varactor.py  Drawn varactor pair with its coupling caps and gate bias
# ============================================================================
import os
import sys

# ----------------------------------------------------------------------------
# Sizes, as in circuits/varactor.sp
# ----------------------------------------------------------------------------
COUPLE    = dict(w=38.7,  l=77.4, m=2)             # XCP1 and XCP2, XCN1 and XCN2
CELL      = dict(w=2.0,   l=0.35, ng=1, m=53)      # XMP, XMN cells
FEED      = dict(w=0.5,   l=19.0, b=3)             # XRP, XRN
DIODE_P   = dict(w=1.0,   l=1.0)                   # xpgb
DIODE_N   = dict(w=1.0,   l=1.0)                   # xngb1, xngb2
BIAS_R    = dict(w=0.5,   l=49.365, b=7)           # xrgb, 400 um in eight legs
HOLD      = dict(w=58.0,  l=58.0)                  # xcgb

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The tn side is drawn at x = +u and the tp side is its mirror image.
DUMMIES   = 1        # dummy cells at each end of a row
PITCH     = 1.24     # cell pitch along a row, Activ space 0.21 um
U_CAP     = 38.0     # inner edge of the coupling capacitor
ROW_IN    = 1.0      # row start past the inner capacitor edge
PAD       = (4.0, 6.0)   # TopMetal2 tank pad, width and height
PAD_GAP   = 2.0      # Metal5 plate edge to the pad
CAP_GAP   = 1.2      # between capacitor halves, so their plates abut
BUS       = (0.0, 1.5)   # vtune bus, Metal3, along the bottom edge
SUB       = (2.5, 3.5)   # ptap strip under the whole block
NTAP      = (4.6, 5.6)   # ntap strip of the varactor rows
Y_ROW     = 6.6      # bottom of the varactor active
GATE_M1   = (0.30, 0.60)   # gate bar above the active
GATE_M2   = (0.20, 0.70)   # gp strap over it
Y_CAP     = 11.0     # bottom of the coupling capacitor
VGB       = (9.0, 9.6)     # vgb line, Metal3, across the centre
Y_DIODE   = 5.0      # bottom of the diode active
BAR       = (4.3, 4.6)     # diode links under the active, Metal1
Y_BIAS_R  = 11.0     # bottom leg of xrgb
Y_HOLD    = 18.6     # bottom of xcgb
DROPS     = 3        # vtune drops from each row to the bus
VSS_PIN_X = 10.0
VDD_TAP_X = -6.0
X_PGB     = -4.0
X_NGB1    = 1.0
X_NGB2    = 4.0

OUT = os.environ.get("VARACTOR_GDS", "build/varactor.gds")

# ----------------------------------------------------------------------------
# Layers, via rules and kit cells
# ----------------------------------------------------------------------------
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import klayout.db as db
from draw import snap, nm, box, vias, stack, label, um, pcell, shapes, tap

ly, top, L = draw.start("varactor")


def put(name, params, u, y, sign=1, rotation=0):
    # kit cell at x = sign * u, mirrored about x = 0 on the tp side
    cell = pcell(name, params)
    trans = db.Trans(rotation, False, nm(u), nm(y))
    if sign < 0:
        trans = db.Trans(2, True, 0, 0) * trans
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def sbox(layer, sign, u1, y1, u2, y2):
    box(layer, sign * u1, y1, sign * u2, y2)


def svias(via, sign, u1, y1, u2, y2, **kw):
    vias(via, sign * u1, y1, sign * u2, y2, **kw)


def sstack(low, high, sign, u1, y1, u2, y2):
    stack(low, high, sign * u1, y1, sign * u2, y2)


def ubox(b, sign):
    # a shape found in x back in the side's own u
    u1, u2 = sorted((sign * b[0], sign * b[2]))
    return (u1, b[1], u2, b[3])


# ----------------------------------------------------------------------------
# Derived plan
# ----------------------------------------------------------------------------
cells = CELL["m"] + 2 * DUMMIES
row_u0 = U_CAP + ROW_IN
row_u1 = row_u0 + (cells - 1) * PITCH + 1.03
row_top = Y_ROW + CELL["w"]
cap_span = COUPLE["m"] * COUPLE["w"] + (COUPLE["m"] - 1) * CAP_GAP
cap_plate = (U_CAP - 0.6, U_CAP + cap_span + 0.6)
y_pad = Y_CAP + COUPLE["l"] / 2
u_pad = (cap_plate[1] + PAD_GAP, cap_plate[1] + PAD_GAP + PAD[0])
u_stack = (U_CAP - 3.2, U_CAP - 1.2)
feed_u = u_stack[0] - 0.8 - 2.54
hold_half = HOLD["w"] / 2
assert feed_u - 0.2 > hold_half + 0.6 + 1.0, "gate feed runs into xcgb"
assert row_u1 < cap_plate[1], "row longer than its capacitor"

# ----------------------------------------------------------------------------
# One side of the pair
# ----------------------------------------------------------------------------
# Source, drain and well of every cell are vtune. The cells' gates rise to
# their own contacts on a Metal1 bar, and a Metal2 strap over it carries gp
# in to the stack at the inner capacitor corner, where the feed resistor
# also lands. Each end of the row holds a dummy with its gate on its own
# outer column.
for sign, tank, gate in ((1, "tn", "gn"), (-1, "tp", "gp")):
    # halves side by side on one Metal5 plate, top plates bridged on TopMetal1
    for k in range(COUPLE["m"]):
        put("cmim", {"w": um(COUPLE["w"]), "l": um(COUPLE["l"])},
            U_CAP + k * (COUPLE["w"] + CAP_GAP), Y_CAP, sign)
    for k in range(1, COUPLE["m"]):
        gap_u = U_CAP + k * (COUPLE["w"] + CAP_GAP) - CAP_GAP
        sbox("tm1", sign, gap_u - 1.0, Y_CAP + 0.27, gap_u + CAP_GAP + 1.0, Y_CAP + COUPLE["l"] - 0.27)

    first = DUMMIES
    last = cells - DUMMIES - 1
    for k in range(cells):
        u = row_u0 + k * PITCH
        put("pmos", {"w": um(CELL["w"]), "l": um(CELL["l"]), "ng": "1"}, u, Y_ROW, sign)
        for cu in (0.07, 0.80):
            sbox("m1", sign, u + cu, NTAP[1] - 0.1, u + cu + 0.16, Y_ROW)
        sbox("poly", sign, u + 0.34, row_top, u + 0.69, row_top + GATE_M1[1])
        sbox("cont", sign, u + 0.435, row_top + 0.37, u + 0.595, row_top + 0.53)
        if first <= k <= last:
            continue
        # dummy gate tied to its outer column
        outer = 0.07 if k < first else 0.80
        pad = (min(outer, 0.34), max(outer + 0.16, 0.69))
        sbox("m1", sign, u + pad[0], row_top + GATE_M1[0], u + pad[1], row_top + GATE_M1[1])
        sbox("m1", sign, u + outer, row_top - 0.1, u + outer + 0.16, row_top + GATE_M1[0])

    bar = (row_u0 + first * PITCH + 0.29, row_u0 + last * PITCH + 0.74)
    sbox("m1", sign, bar[0], row_top + GATE_M1[0], bar[1], row_top + GATE_M1[1])
    svias("v1", sign, bar[0], row_top + GATE_M1[0], bar[1], row_top + GATE_M1[1], ex=0.05, ey=0.055)
    strap = (row_top + GATE_M2[0], row_top + GATE_M2[1])
    sbox("m2", sign, u_stack[0], strap[0], bar[1], strap[1])

    # wells, implant and taps of the row
    sbox("psd", sign, row_u0 - 0.18, Y_ROW - 0.3, row_u1 + 0.18, row_top + 0.3)
    sbox("nwell", sign, row_u0 - 1.0, NTAP[0] - 0.4, row_u1 + 1.0, row_top + 0.4)
    x1, x2 = sorted((sign * (row_u0 - 0.5), sign * (row_u1 + 0.5)))
    tap("ntap1", x1, NTAP[0], x2, NTAP[1])
    sbox("m2", sign, row_u0 - 0.4, NTAP[0] + 0.1, row_u1 + 0.4, NTAP[1] - 0.1)
    svias("v1", sign, row_u0 - 0.4, NTAP[0] + 0.1, row_u1 + 0.4, NTAP[1] - 0.1)
    span = row_u1 - row_u0 - 4.0
    for d in range(DROPS):
        du = row_u0 + 2.0 + span * d / (DROPS - 1)
        sbox("m3", sign, du - 0.3, BUS[0], du + 0.3, NTAP[1] - 0.1)
        svias("v2", sign, du - 0.3, NTAP[0] + 0.1, du + 0.3, NTAP[1] - 0.1)

    # gate stack up to the capacitor's top plate
    sstack("m2", "tm1", sign, u_stack[0], strap[0], u_stack[1], Y_CAP + 2.0)
    sbox("tm1", sign, u_stack[0], Y_CAP, U_CAP + 3.0, Y_CAP + 2.0)

    # feed resistor beside the stack, both pins at its foot
    feed_y = strap[1] + 0.45
    cell, trans = put("rppd", {"w": um(FEED["w"]), "l": um(FEED["l"]), "b": str(FEED["b"])},
                      feed_u, feed_y, sign)
    pins = sorted(ubox(b, sign) for b in shapes(cell, "m1", trans))
    inner, outer = pins[0], pins[-1]
    sstack("m1", "m2", sign, outer[0], outer[1] - 0.05, outer[2], outer[3] + 0.05)
    sbox("m2", sign, outer[0], strap[0], u_stack[0] + 0.5, outer[3])
    sstack("m1", "m3", sign, inner[0], inner[1] - 0.05, inner[2], inner[3] + 0.05)
    sbox("m3", sign, inner[0], VGB[0], inner[2], max(VGB[1], inner[3]))

    # tank pad off the bottom plate's outer edge
    py = (y_pad - PAD[1] / 2, y_pad + PAD[1] / 2)
    sbox("m5", sign, cap_plate[1] - 0.5, py[0], u_pad[1], py[1])
    sstack("m5", "tm2", sign, u_pad[0], py[0], u_pad[1], py[1])
    label("tm2", tank, sign * (u_pad[0] + u_pad[1]) / 2, y_pad)

# vgb line between the two feeds
box("m3", -feed_u - 0.5, VGB[0], feed_u + 0.5, VGB[1])

# ----------------------------------------------------------------------------
# Substrate strip and vtune bus
# ----------------------------------------------------------------------------
edge = u_pad[1] - 2.0
tap("ptap1", -edge, SUB[0], edge, SUB[1])
box("m2", -edge + 0.1, SUB[0] + 0.1, edge - 0.1, SUB[1] - 0.1)
vias("v1", -edge + 0.1, SUB[0] + 0.1, edge - 0.1, SUB[1] - 0.1)
reach = row_u1 - 1.5
box("m3", -reach, BUS[0], reach, BUS[1])
label("m3", "vtune", 0.0, (BUS[0] + BUS[1]) / 2)

# ----------------------------------------------------------------------------
# Gate bias chain on the centre line
# ----------------------------------------------------------------------------
# xpgb, xngb1 and xngb2 stand in one row, each gate tied to its drain
# column at the top and each link made under the active on Metal1.
pgb, pt = put("pmos", {"w": um(DIODE_P["w"]), "l": um(DIODE_P["l"]), "ng": "1"}, X_PGB, Y_DIODE)
ngb1, n1t = put("nmos", {"w": um(DIODE_N["w"]), "l": um(DIODE_N["l"]), "ng": "1"}, X_NGB1, Y_DIODE)
ngb2, n2t = put("nmos", {"w": um(DIODE_N["w"]), "l": um(DIODE_N["l"]), "ng": "1"}, X_NGB2, Y_DIODE)
top_d = Y_DIODE + DIODE_N["w"]
left_col, right_col = (0.07, 0.23), (1.45, 1.61)


def diode_gate(x, drain):
    # gate contact above the active, joined to the drain column
    box("poly", x + 0.34, top_d, x + 1.34, top_d + 0.60)
    box("cont", x + 0.76, top_d + 0.36, x + 0.92, top_d + 0.52)
    c = drain
    box("m1", min(x + c[0], x + 0.68), top_d + 0.30, max(x + c[1], x + 1.0), top_d + 0.60)
    box("m1", x + c[0], top_d - 0.1, x + c[1], top_d + 0.30)


diode_gate(X_PGB, right_col)
diode_gate(X_NGB1, left_col)
diode_gate(X_NGB2, left_col)

# links under the active: vdd tap to xpgb, gb1, gb2
box("m1", VDD_TAP_X + 0.1, BAR[0], X_PGB + left_col[1], BAR[1])
box("m1", X_PGB + right_col[0], BAR[0], X_NGB1 + left_col[1], BAR[1])
box("m1", X_NGB1 + right_col[0], BAR[0], X_NGB2 + left_col[1], BAR[1])
for x, c in ((X_PGB, left_col), (X_PGB, right_col), (X_NGB1, left_col),
             (X_NGB1, right_col), (X_NGB2, left_col)):
    box("m1", x + c[0], BAR[0], x + c[1], Y_DIODE + 0.1)

# xngb2 source up to the vgb line
sx = X_NGB2 + (right_col[0] + right_col[1]) / 2
box("m1", X_NGB2 + right_col[0], top_d - 0.1, X_NGB2 + right_col[1], VGB[1])
stack("m1", "m3", sx - 0.15, VGB[0], sx + 0.15, VGB[1])

# xpgb well and its vdd tap, with the vdd pin straight down on Metal4
tap("ntap1", VDD_TAP_X, BAR[0] + 0.1, VDD_TAP_X + 1.0, top_d + 0.4)
box("nwell", VDD_TAP_X - 0.5, SUB[1] + 0.6, X_PGB + 1.68 + 0.5, top_d + 0.8)
vx = (VDD_TAP_X + 0.08, VDD_TAP_X + 0.92)
stack("m1", "m4", vx[0], BAR[0] + 0.2, vx[1], top_d + 0.3)
box("m4", vx[0], 0.0, vx[1], top_d + 0.3)
label("m4", "vdd", (vx[0] + vx[1]) / 2, 0.5)

# vss pin straight down from the substrate strip on Metal4
stack("m2", "m4", VSS_PIN_X - 0.5, SUB[0] + 0.1, VSS_PIN_X + 0.5, SUB[1] - 0.1)
box("m4", VSS_PIN_X - 0.5, 0.0, VSS_PIN_X + 0.5, SUB[1] - 0.1)
label("m4", "vss", VSS_PIN_X, 0.5)

# xrgb folded into eight legs along x, pins at its right end
bias_r = {"w": um(BIAS_R["w"]), "l": um(BIAS_R["l"]), "b": str(BIAS_R["b"])}
rb = pcell("rppd", bias_r).bbox().transformed(db.Trans(1, False, 0, 0))
rcell, rtrans = put("rppd", bias_r, snap(hold_half - 4.0 - rb.right / 1000),
                    snap(Y_BIAS_R - rb.bottom / 1000), 1, 1)
rpins = sorted(shapes(rcell, "m1", rtrans), key=lambda b: b[1])
low, high = rpins[0], rpins[-1]
stack("m1", "m3", low[0], low[1] - 0.05, low[2], low[3] + 0.05)
lx = (low[0] + low[2]) / 2
box("m3", lx - 0.2, VGB[0], lx + 0.2, low[3])

# xcgb, bottom plate on vss, top plate down to the vgb line at x = 0
put("cmim", {"w": um(HOLD["w"]), "l": um(HOLD["l"])}, -hold_half, Y_HOLD)
hold_plate = Y_HOLD - 0.6
stack("m3", "tm1", -1.0, hold_plate - 2.6, 1.0, hold_plate - 0.6)
box("m3", -1.0, VGB[0], 1.0, hold_plate - 0.6)
box("tm1", -1.0, hold_plate - 2.6, 1.0, Y_HOLD + 2.0)

vss_x = (hold_half - 2.4, hold_half - 0.9)
stack("m1", "m2", high[0], high[1] - 0.05, high[2], high[3] + 0.05)
box("m2", high[0], high[1], vss_x[1], high[3])
box("m2", vss_x[0], SUB[0] + 0.1, vss_x[1], hold_plate + 0.3)
stack("m2", "m5", vss_x[0], hold_plate - 1.7, vss_x[1], hold_plate + 0.3)

ly.write(OUT)
