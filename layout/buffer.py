# ============================================================================
# buffer.py  Drawn tank buffer, two mirrored sides
# ============================================================================
import os
import sys

# ----------------------------------------------------------------------------
# Sizes, as in circuits/buffer.sp
# ----------------------------------------------------------------------------
COUPLE    = dict(w=10.0,  l=10.0)                  # xcc_p, xcc_n
FEED      = dict(w=0.5,   l=20.0, b=1)             # xrfb_p, xrfb_n
STAGE1_P  = dict(w=16.0,  l=0.13, ng=16)           # xp1
STAGE1_N  = dict(w=8.0,   l=0.13, ng=8)            # xn1
STAGE2_P  = dict(w=7.7,   l=0.13, ng=7)            # xp2
STAGE2_N  = dict(w=3.5,   l=0.13, ng=3)            # xn2
SWITCH_P  = dict(w=0.5,   l=0.13, ng=1)            # xsp
SWITCH_N  = dict(w=0.5,   l=0.13, ng=1)            # xsn
PARK      = dict(w=0.3,   l=0.13, ng=1)            # xpd
ENABLE_P  = dict(w=0.5,   l=0.13, ng=1)            # xenp
ENABLE_N  = dict(w=0.3,   l=0.13, ng=1)            # xenn

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Heights, bottom up. The bottom edge carries the pins, the top edge the
# coupling capacitors. u is the distance from the centre line.
Y_EN      = (0.5, 0.8)       # en line, Metal4
Y_ENB     = (1.3, 1.6)       # enb line, Metal4
Y_FB      = (1.55, 1.85)     # fb line to the resistor, Metal1
Y_PTAP    = (2.0, 3.0)
Y_NMOS    = 4.6              # top of the nmos actives
CHANNEL   = 2.4              # gate channel between the rows
Y_PMOS    = Y_NMOS + CHANNEL # bottom of the pmos actives
Y_NTAP    = (Y_PMOS + 1.7, Y_PMOS + 2.7)
Y_CAP     = Y_PMOS + 4.2     # lower edge of the capacitor's Metal5
Y_FEED    = 2.6              # resistor body start, its pins below
PAD       = (4.0, 6.0)       # tank pin pad, width and height

U_STAGE2  = 2.9              # stage 2 inner edge
GAP_MID   = 1.2              # between the stages, holds the mid connector
GAP_PARK  = 0.7
GAP_HEAD  = 1.06             # between park and switch, holds the enb head
U_OUT     = 2.4              # out connector and pin
U_VDD     = 1.45             # vdd pin
U_EN      = -0.8             # en pin, left of the centre line
WIRE      = 0.3              # width of the connectors and signal pin stubs
RAIL      = 0.5              # width of the vdd and vss pin stubs

OUT = os.environ.get("BUFFER_GDS", "build/buffer.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import snap, box, vias, stack, label, um, pcell, shapes, mos, tap, place

ly, top, L = draw.start("buffer")

# channel tracks: pmos gate bar, middle track, nmos gate bar
BAR_P = (Y_PMOS - 0.67, Y_PMOS - 0.41)
BAR_N = (Y_NMOS + 0.41, Y_NMOS + 0.67)
T_MID = (Y_NMOS + 1.05, Y_NMOS + 1.35)
STRIP_P = (Y_PMOS + 0.1, Y_PMOS + 0.4)
STRIP_N = (Y_NMOS - 0.4, Y_NMOS - 0.1)


def active_size(kind, spec):
    cell = pcell(kind, {"w": um(spec["w"]), "l": um(spec["l"]), "ng": str(spec["ng"])})
    a = shapes(cell, "activ", draw.db.Trans())[0]
    return a[2] - a[0], a[3] - a[1]


# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------
# Each side is drawn by the same code with s = -1 (positive side, left) and
# s = +1 (negative side, right), in u along the row.
class Side:
    def __init__(self, s):
        self.s = s

    def box(self, layer, u1, y1, u2, y2):
        box(layer, self.s * u1, y1, self.s * u2, y2)

    def vias(self, via, u1, y1, u2, y2, **kw):
        vias(via, self.s * u1, y1, self.s * u2, y2, **kw)

    def stack(self, low, high, u1, y1, u2, y2):
        stack(low, high, self.s * u1, y1, self.s * u2, y2)

    def mos(self, kind, spec, u0, row):
        width, height = active_size(kind, spec)
        y = Y_PMOS if row == "p" else Y_NMOS - height
        x = u0 if self.s > 0 else -(u0 + width)
        dev = mos(kind, spec["w"], spec["l"], spec["ng"], x, y)
        cols = sorted(self.s * (c[0] + c[2]) / 2 for c in dev["columns"])
        gates = sorted(self.s * (g[0] + g[2]) / 2 for g in dev["gates"])
        return dict(cols=cols, gates=gates, y1=y, y2=y + height, u0=u0, u1=u0 + width)

    def column(self, u, y1, y2, width=0.16):
        self.box("m1", u - width / 2, y1, u + width / 2, y2)

    def landing(self, u, strip):
        self.column(u, strip[0], strip[1], 0.21)
        self.vias("v1", u - 0.105, strip[0], u + 0.105, strip[1], ex=0.01, ey=0.05)

    def head(self, u, track, up_to="m3"):
        # contact on a poly track, then a via stack on 0.3 um pads
        self.box("poly", u - 0.15, track[0], u + 0.15, track[1])
        self.box("cont", u - 0.08, track[0] + 0.07, u + 0.08, track[0] + 0.23)
        self.box("m1", u - 0.15, track[0], u + 0.15, track[1])
        pad = (track[0] - 0.1, track[1] + 0.1)
        self.box("m2", u - 0.15, pad[0], u + 0.15, pad[1])
        self.vias("v1", u - 0.15, track[0], u + 0.15, track[1], ex=0.05, ey=0.05)
        if up_to == "m3":
            self.box("m3", u - 0.15, pad[0], u + 0.15, pad[1])
            self.vias("v2", u - 0.15, pad[0], u + 0.15, pad[1], ex=0.05, ey=0.1)
        return pad


# ----------------------------------------------------------------------------
# Placement along the row
# ----------------------------------------------------------------------------
w_p2 = active_size("pmos", STAGE2_P)[0]
w_p1 = active_size("pmos", STAGE1_P)[0]
w_pd = active_size("nmos", PARK)[0]
w_sw = active_size("nmos", SWITCH_N)[0]
U_STAGE1 = snap(U_STAGE2 + w_p2 + GAP_MID)
U_PARK = snap(U_STAGE1 + w_p1 + GAP_PARK)
U_SWITCH = snap(U_PARK + w_pd + GAP_HEAD)
U_MID = snap(U_STAGE1 - GAP_MID / 2)                 # mid connector and vss pin
U_ENB = snap(U_PARK + w_pd + GAP_HEAD / 2)           # enb head
U_EN_HEAD = snap(U_SWITCH + w_sw + 0.55)             # en head
U_FEED = snap(U_EN_HEAD + 1.15)                      # resistor poly, inner edge
U_EDGE = snap(U_FEED + 1.18 + 0.2 + 0.6)             # pad outer edge
U_TAP_P = snap(U_SWITCH - 0.2)
U_TAP_N = snap(U_SWITCH + w_sw + 0.2)


def half(s):
    side = Side(s)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    p2 = side.mos("pmos", STAGE2_P, U_STAGE2, "p")
    n2 = side.mos("nmos", STAGE2_N, U_STAGE2, "n")
    p1 = side.mos("pmos", STAGE1_P, U_STAGE1, "p")
    n1 = side.mos("nmos", STAGE1_N, U_STAGE1, "n")
    pd = side.mos("nmos", PARK, U_PARK, "n")
    sp = side.mos("pmos", SWITCH_P, U_SWITCH, "p")
    sn = side.mos("nmos", SWITCH_N, U_SWITCH, "n")

    # ------------------------------------------------------------------------
    # Inverters
    # ------------------------------------------------------------------------
    # Sources on the even columns, counted from the centre line, run to the
    # tap strips; drains land on Metal2 strips across the row.
    for dev, row in ((p2, "p"), (n2, "n"), (p1, "p"), (n1, "n")):
        for k, u in enumerate(dev["cols"]):
            if k % 2 == 0:
                if row == "p":
                    side.column(u, dev["y2"] - 0.05, Y_NTAP[0] + 0.3)
                else:
                    side.column(u, Y_PTAP[1] - 0.3, dev["y1"] + 0.05)
            else:
                side.landing(u, STRIP_P if row == "p" else STRIP_N)

    # gate bars, each on its own fingers in poly and along both devices in
    # Metal1, joined by one link at the outer end
    def gates(p, n):
        for dev, poly, cont in ((p, (Y_PMOS - 0.70, Y_PMOS - 0.10), (Y_PMOS - 0.62, Y_PMOS - 0.46)),
                                (n, (Y_NMOS + 0.10, Y_NMOS + 0.70), (Y_NMOS + 0.46, Y_NMOS + 0.62))):
            g1, g2 = dev["gates"][0] - 0.165, dev["gates"][-1] + 0.165
            side.box("poly", g1, poly[0], g2, poly[1])
            side.vias("cont", g1, cont[0], g2, cont[1], ex=0.07, ey=0.0)
        u1 = min(p["gates"][0], n["gates"][0]) - 0.165
        u2 = max(p["gates"][-1], n["gates"][-1]) + 0.165
        side.box("m1", u1, BAR_P[0], u2, BAR_P[1])
        side.box("m1", u1, BAR_N[0], u2, BAR_N[1])
        side.box("m1", u2 - 0.6, BAR_N[0], u2, BAR_P[1])
        return u1, u2

    bars2 = gates(p2, n2)
    bars1 = gates(p1, n1)

    # out: strips to the connector, connector down to the pin
    o1, o2 = U_OUT - WIRE / 2, U_OUT + WIRE / 2
    side.box("m2", o1, STRIP_P[0], p2["cols"][1::2][-1] + 0.15, STRIP_P[1])
    side.box("m2", o1, STRIP_N[0], n2["cols"][1::2][-1] + 0.15, STRIP_N[1])
    side.box("m2", o1, STRIP_N[0], o2, STRIP_P[1])
    side.vias("v2", o1, STRIP_N[0], o2, STRIP_N[1], ex=0.05, ey=0.055)
    side.box("m3", o1, 0.0, o2, STRIP_N[1])

    # mid: stage 1 drains, connector, stage 2 gates and the switches
    m1_, m2_ = U_MID - WIRE / 2, U_MID + WIRE / 2
    side.box("m2", m1_, STRIP_P[0], sp["cols"][0] + 0.15, STRIP_P[1])
    side.box("m2", m1_, STRIP_N[0], n1["cols"][1::2][-1] + 0.15, STRIP_N[1])
    side.box("m2", m1_, STRIP_N[0], m2_, STRIP_P[1])
    side.box("m2", bars2[1] - 0.6, T_MID[0], m2_, T_MID[1])
    side.vias("v1", bars2[1] - 0.6, T_MID[0], bars2[1], T_MID[1], ex=0.05, ey=0.055)

    # ------------------------------------------------------------------------
    # Switches and park device
    # ------------------------------------------------------------------------
    # The switch pair shares its columns through the channel on Metal1: mid
    # on the inner column, fb on the outer one, down to the fb line.
    inner, outer = sp["cols"]
    side.column(inner, sn["y1"], sp["y2"])
    side.landing(inner, STRIP_P)
    side.column(outer, Y_FB[0], sp["y2"])
    # park device: drain up to the stage 1 gate bar, source to the tap strip
    drain, source = pd["cols"]
    side.column(drain, pd["y1"], BAR_N[1])
    side.box("m1", bars1[1] - 0.3, BAR_N[0], drain + 0.08, BAR_N[1])
    side.column(source, Y_PTAP[1] - 0.3, pd["y1"] + 0.05)

    # enb: park and pmos switch gates on one poly track under the pmos row
    track_p = (Y_PMOS - 0.70, Y_PMOS - 0.40)
    gp, gs = pd["gates"][0], sp["gates"][0]
    side.box("poly", gp - 0.065, pd["y2"], gp + 0.065, track_p[1])
    side.box("poly", gs - 0.065, track_p[0], gs + 0.065, sp["y1"])
    side.box("poly", gp - 0.065, track_p[0], gs + 0.065, track_p[1])
    pad = side.head(U_ENB, track_p)
    side.box("m3", U_ENB - 0.15, Y_ENB[0], U_ENB + 0.15, pad[1])
    side.vias("v3", U_ENB - 0.15, Y_ENB[0], U_ENB + 0.15, Y_ENB[1], ex=0.05, ey=0.05)

    # en: nmos switch gate out under the fb column
    track_n = (Y_NMOS + 0.40, Y_NMOS + 0.70)
    gn = sn["gates"][0]
    side.box("poly", gn - 0.065, sn["y2"], gn + 0.065, track_n[1])
    side.box("poly", gn - 0.065, track_n[0], U_EN_HEAD, track_n[1])
    pad = side.head(U_EN_HEAD, track_n)
    side.box("m3", U_EN_HEAD - 0.15, Y_EN[0], U_EN_HEAD + 0.15, pad[1])
    side.vias("v3", U_EN_HEAD - 0.15, Y_EN[0], U_EN_HEAD + 0.15, Y_EN[1], ex=0.05, ey=0.05)

    # ------------------------------------------------------------------------
    # Feedback resistor
    # ------------------------------------------------------------------------
    # Standing at the outer edge with its pins at the bottom: gate on the
    # inner pin, up to the middle track; fb on the outer pin, down and in
    # under it.
    x = U_FEED if s > 0 else -(U_FEED + 1.18)
    pins = draw.resistor(FEED, x, Y_FEED)
    pins = sorted((sorted((s * p[0], s * p[2])), p[1], p[3]) for p in pins)
    (gu, gy1, gy2), (fu, fy1, fy2) = [((a + b) / 2, y1, y2) for (a, b), y1, y2 in pins]
    side.vias("v1", gu - 0.15, gy1, gu + 0.15, gy2, ex=0.05, ey=0.05)
    side.box("m2", gu - 0.15, gy1, gu + 0.15, T_MID[1])
    side.box("m1", fu - 0.23, Y_FB[0], fu + 0.23, fy2)
    side.box("m1", outer - 0.08, Y_FB[0], fu + 0.23, Y_FB[1])

    # ------------------------------------------------------------------------
    # Coupling capacitor and gate riser
    # ------------------------------------------------------------------------
    # Top plate is the gate. Its TopMetal1 tab drops past the bottom plate to
    # a Metal5 island and a Metal3 riser onto the stage 1 gate link, so the
    # gate node is the tab, the riser and the middle track.
    riser = snap(bars1[1] - 0.9)
    cap_u = snap(riser + 0.82 - COUPLE["w"] - 0.04)
    x = cap_u if s > 0 else -(cap_u + COUPLE["w"])
    place("cmim", {"w": um(COUPLE["w"]), "l": um(COUPLE["l"])}, x, Y_CAP + 0.6)
    side.box("tm1", riser - 0.82, Y_CAP - 1.4, riser + 0.82, Y_CAP + 1.0)
    side.box("tv1", riser - 0.21, Y_CAP - 0.8, riser + 0.21, Y_CAP - 0.38)
    side.stack("m3", "m5", riser - 0.6, Y_CAP - 1.4, riser + 0.6, Y_CAP - 0.25)
    side.box("m3", riser - 0.15, T_MID[0], riser + 0.15, Y_CAP - 0.25)
    side.box("m2", riser - 0.15, T_MID[0], gu + 0.15, T_MID[1])
    side.vias("v2", riser - 0.15, T_MID[0], riser + 0.15, T_MID[1], ex=0.05, ey=0.055)
    side.vias("v1", bars1[1] - 0.6, T_MID[0], bars1[1], T_MID[1], ex=0.05, ey=0.055)

    # bottom plate out to the tank pad on the outer edge
    pad_y = (Y_CAP + 5.6 - PAD[1] / 2, Y_CAP + 5.6 + PAD[1] / 2)
    pu = U_EDGE - PAD[0]
    side.box("m5", cap_u + COUPLE["w"], pad_y[0], U_EDGE, pad_y[1])
    side.box("tm1", pu, pad_y[0], U_EDGE, pad_y[1])
    side.box("tm2", pu, pad_y[0], U_EDGE, pad_y[1])
    side.vias("tv1", pu, pad_y[0], U_EDGE, pad_y[1])
    side.vias("tv2", pu, pad_y[0], U_EDGE, pad_y[1])

    # ------------------------------------------------------------------------
    # Supply and pin stubs
    # ------------------------------------------------------------------------
    side.stack("m1", "m3", U_VDD - RAIL / 2, Y_NTAP[0] + 0.1, U_VDD + RAIL / 2, Y_NTAP[1] - 0.1)
    side.box("m3", U_VDD - RAIL / 2, 0.0, U_VDD + RAIL / 2, Y_NTAP[1] - 0.1)
    side.stack("m1", "m3", U_MID - RAIL / 2, Y_PTAP[0] + 0.1, U_MID + RAIL / 2, Y_PTAP[1] - 0.1)
    side.box("m3", U_MID - RAIL / 2, 0.0, U_MID + RAIL / 2, Y_PTAP[1] - 0.1)
    return dict(pad=((s * pu + s * U_EDGE) / 2, sum(pad_y) / 2))


# ----------------------------------------------------------------------------
# Sides
# ----------------------------------------------------------------------------
left = half(-1)
right = half(1)

# ----------------------------------------------------------------------------
# Enable inverter on the centre line
# ----------------------------------------------------------------------------
# Source on the left column, enb drain on the right one, gate poly straight
# through the channel and out to the left on the middle track.
w_ep, h_ep = active_size("pmos", ENABLE_P)
w_en, h_en = active_size("nmos", ENABLE_N)
ep = mos("pmos", ENABLE_P["w"], ENABLE_P["l"], 1, -w_ep / 2, Y_PMOS)
en = mos("nmos", ENABLE_N["w"], ENABLE_N["l"], 1, -w_en / 2, Y_NMOS - h_en)
src, drn = [(c[0] + c[2]) / 2 for c in ep["columns"]]
box("m1", src - 0.08, Y_PMOS + h_ep - 0.05, src + 0.08, Y_NTAP[0] + 0.3)
box("m1", src - 0.08, Y_PTAP[1] - 0.3, src + 0.08, Y_NMOS - h_en + 0.05)
box("m1", drn - 0.08, Y_NMOS - h_en, drn + 0.08, Y_PMOS + h_ep)
box("poly", -0.065, Y_NMOS + 0.18, 0.065, Y_PMOS - 0.18)
box("poly", U_EN - 0.15, T_MID[0], 0.065, T_MID[1])
Side(1).head(U_EN, T_MID)
box("m3", U_EN - 0.15, 0.0, U_EN + 0.15, T_MID[1] + 0.1)
vias("v3", U_EN - 0.15, Y_EN[0], U_EN + 0.15, Y_EN[1], ex=0.05, ey=0.05)
# enb rises from the joined drains to its line
ex1, ex2 = drn - 0.08, drn + 0.22
stack("m1", "m3", ex1, Y_NMOS + 0.35, ex2, Y_NMOS + 0.85)
box("m3", ex1, Y_ENB[0], ex2, Y_NMOS + 0.85)
vias("v3", ex1, Y_ENB[0], ex2, Y_ENB[1], ex=0.05, ey=0.05)

# ----------------------------------------------------------------------------
# Lines, taps and wells across the centre line
# ----------------------------------------------------------------------------
box("m4", -(U_EN_HEAD + 0.15), Y_EN[0], U_EN_HEAD + 0.15, Y_EN[1])
box("m4", -(U_ENB + 0.15), Y_ENB[0], U_ENB + 0.15, Y_ENB[1])
tap("ptap1", -U_TAP_P, Y_PTAP[0], U_TAP_P, Y_PTAP[1])
tap("ntap1", -U_TAP_N, Y_NTAP[0], U_TAP_N, Y_NTAP[1])
box("nwell", -(U_TAP_N + 0.3), Y_PMOS - 0.4, U_TAP_N + 0.3, Y_NTAP[1] + 0.3)

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
label("tm2", "inp", *left["pad"])
label("tm2", "inn", *right["pad"])
label("m3", "outp", -U_OUT, 0.15)
label("m3", "outn", U_OUT, 0.15)
label("m3", "en", U_EN, 0.15)
label("m3", "vdd", -U_VDD, 0.15)
label("m3", "vss", -U_MID, 0.15)

ly.write(OUT)
