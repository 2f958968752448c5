# ============================================================================
# core.py  Drawn core: pair, tank switches and bank
# ============================================================================
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Sizes, as in circuits/xcore.sp, tswitch.sp and bank.sp
# ----------------------------------------------------------------------------
# w, l, ng and m as written in the schematic. A device is drawn as one cell
# of ng times m fingers.
PAIR_P    = dict(w=168.0, l=0.13, ng=84,  m=1)     # xmp1, xmp2
PAIR_N    = dict(w=104.0, l=0.13, ng=52,  m=1)     # xmn1, xmn2
COUPLE    = dict(w=24.0,  l=24.0)                  # xcc1, xcc2
FEED      = dict(w=2.0,   l=3.5,  b=0)             # xrf1, xrf2

SWITCH    = {"s1": dict(w=10.0,  l=0.6,  ng=1,  m=68),
             "s2": dict(w=10.0,  l=0.6,  ng=1,  m=36),
             "s3": dict(w=10.0,  l=0.6,  ng=1,  m=22)}
GATE_FEED = dict(w=0.5,   l=40.0, b=0)             # xrg1 to xrg3

UNIT      = dict(w=11.9,  l=11.9)                  # bank unit capacitor
UNIT_W    = [12.57, 12.07, 11.9]                   # unit width of bits 0, 1, 2
BANK_SW   = [dict(w=40.0,  l=0.13, ng=16, m=1),    # xsw0
             dict(w=80.0,  l=0.13, ng=32, m=1),    # xsw1
             dict(w=160.0, l=0.13, ng=64, m=1)]    # xsw2
INV_N     = dict(w=0.5,   l=0.13)
INV_P     = dict(w=1.0,   l=0.13)
GATE_N    = dict(w=0.5,   l=0.13)                  # transmission gate
GATE_P    = dict(w=0.5,   l=0.13)
PULL      = dict(w=0.3,   l=0.13)                  # plate pull-downs
PLATE_R   = dict(w=0.5,   l=12.0, b=7)             # xrp*
MID_R     = dict(w=0.5,   l=16.0, b=11)            # xrmidhi, xrmidlo

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
UNIT_NG   = 4        # fingers of one interdigitated pair unit
COLUMNS   = 14       # pair units in a full row, even
STRIPE    = 5.0      # target pitch of the source and drain straps
GAP       = 0.6      # space between straps of different nets
DRAIN_W   = 0.21     # pair drain stripe width, Metal2
RISER     = 6        # a Metal3 riser on every sixth pair unit of each half,
RISER_AT  = 2        # from this unit, so A and B risers stand 3 units apart
BAR_POLY  = (0.10, 0.55)   # pair gate bar above the active: poly,
BAR_M1    = (0.32, 0.48)   # and its contacts and Metal1
SPINE     = 4.0      # switch spine width
# switch straps: highest metal and drain-source gap. S3 (off in the parallel
# mode, its path in series with the winding) keeps Metal2 and Metal3 only.
STRAP     = {"s1": dict(top="tm2", gap=2.0), "s3": dict(top="m3", gap=5.0),
             "s2": dict(top="tm2", gap=2.0)}
BUS       = 3.0      # tank bus width, TopMetal2 only
PAD       = 6.0      # height of the TopMetal2 port pads
CAP_GAP   = 1.0      # Metal5 gap between bank units
LANE      = 1.0      # pitch of the vertical Metal2 lanes
TRACK     = 0.5      # pitch of the control channel tracks

OUT = os.environ.get("CORE_GDS", "build/core.gds")

# ----------------------------------------------------------------------------
# Layers, via rules and kit cells
# ----------------------------------------------------------------------------
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import (snap, nm, box, vias, stack, label, um, pcell, shapes, place,
                  mos, tap, resistor, METAL, VIA, DENSE)

ly, top, L = draw.start("core")


def fingers(spec):
    return spec["ng"] * spec["m"], spec["w"] * spec["m"]


def column_cx(c):
    return (c[0] + c[2]) / 2


# Columns keep the cell's 0.16 um, because a wider column closes on the
# gate poly and adds gate-drain capacitance. Vias land on short pads.
def landing(c, y1, y2):
    cx = column_cx(c)
    box("m1", cx - 0.105, y1, cx + 0.105, y2)
    vias("v1", cx - 0.105, y1, cx + 0.105, y2, ex=0.01, ey=0.05, sy=DENSE["v1"])


def widen(c, width, y1=None, y2=None):
    cx = column_cx(c)
    box("m1", cx - width / 2, c[1] if y1 is None else y1,
        cx + width / 2, c[3] if y2 is None else y2)


# ----------------------------------------------------------------------------
# Strapped power device
# ----------------------------------------------------------------------------
# Drain and source straps alternate over the fingers on Metal2 up to the
# strap's top metal (Metal4 on the bank switches, STRAP on the tank switches)
# and leave on opposite sides into spines, so no strap crosses the other net.
def strap_plan(spec):
    ng, w = fingers(spec)
    pitch = snap(0.16 + 2 * 0.11 + spec["l"])
    cw = 0.21
    edge_l = 0.15 - cw / 2
    edge_r = 0.15 + ng * pitch + cw / 2
    return dict(ng=ng, w=w, pitch=pitch, cw=cw, edge_l=edge_l, edge_r=edge_r,
                left=edge_l - 0.45 - SPINE, right=edge_r + 0.45 + SPINE)


def strapped(kind, spec, x, y, left="D", strap=None):
    plan = strap_plan(spec)
    dev = mos(kind, plan["w"], spec["l"], plan["ng"], x, y)
    cols, wf, cw = dev["columns"], dev["wf"], plan["cw"]
    assert abs(dev["pitch"] - plan["pitch"]) < 1e-6, "finger pitch differs from the plan"
    el, er = x + plan["edge_l"], x + plan["edge_r"]

    st = strap or dict(top="m4", gap=GAP)
    n = max(2, 2 * int(wf / (2 * STRIPE) + 0.5))
    gap = st["gap"]
    # the top metals run the full strap width, so the gap holds their space
    assert st["top"] not in ("tm1", "tm2") or gap >= 2.0, "top metals closer than TM2.b"
    sw = snap((wf - 0.2 - (n - 1) * gap) / n)
    spines = {"L": (x + plan["left"], y + 0.1, el - 0.45, y + wf - 0.1),
              "R": (er + 0.45, y + 0.1, x + plan["right"], y + wf - 0.1)}
    levels = METAL[1:METAL.index(st["top"]) + 1]
    for k in range(n):
        y1 = y + 0.1 + k * (sw + gap)
        net = "D" if k % 2 == 0 else "S"
        if net == left:
            x1, x2 = spines["L"][0], er
        else:
            x1, x2 = el, spines["R"][2]
        vx1, vx2 = max(x1, spines["L"][2] + 0.3), min(x2, spines["R"][0] - 0.3)
        for i, metal in enumerate(levels):
            if metal in ("tm1", "tm2"):
                # top metals stopped short of the other net's spine
                tx1, tx2 = (x1, er + 0.45 - 2.1) if net == left else (el - 0.45 + 2.1, x2)
                box(metal, tx1, y1, tx2, y1 + sw)
                vias(VIA[i], max(tx1, vx1), y1, min(tx2, vx2), y1 + sw)
                continue
            box(metal, x1, y1, x2, y1 + sw)
            if i:
                vias(VIA[i], vx1, y1, vx2, y1 + sw, sx=DENSE[VIA[i]])
        for i, c in enumerate(cols):
            if (i % 2 == 1) == (net == "D"):
                landing(c, y1, y1 + sw)
    for s in spines.values():
        stack("m2", "m4", *s, dense=True)

    # gate bar under the fingers, on poly and Metal1 only, kept low and thin
    # because the lowest strap runs along it
    g = dev["gates"]
    box("poly", g[0][0], y - 0.75, g[-1][2], y - 0.1)
    vias("cont", g[0][0], y - 0.68, g[-1][2], y - 0.52, ex=0.07, ey=0.0)
    box("m1", g[0][0], y - 0.75, g[-1][2], y - 0.45)
    if kind == "nmosHV":
        box("tgo", el - 0.6, y - 1.25, er + 0.6, y + wf + 0.5)
    return dict(spines=spines, gate=(g[0][0], y - 0.75, g[-1][2], y - 0.45),
                x1=spines["L"][0], x2=spines["R"][2], wf=wf)


# ----------------------------------------------------------------------------
# Switch row geometry
# ----------------------------------------------------------------------------
# s1, s3 and s2 share the t3 and t2 spines, which sit between them.
ORDER = (("s1", "D"), ("s3", "S"), ("s2", "D"))
plans = {name: strap_plan(SWITCH[name]) for name, _ in ORDER}
row_width = sum(p["right"] - p["left"] for p in plans.values()) - 2 * SPINE
XB = snap(row_width / 2 - SPINE / 2)     # outer spine centres at -XB and +XB

# ----------------------------------------------------------------------------
# Vertical plan, bottom up
# ----------------------------------------------------------------------------
pn_ng, pn_w = fingers(PAIR_N)
pp_ng, pp_w = fingers(PAIR_P)
wf_n = snap(pn_w / pn_ng)
wf_p = snap(pp_w / pp_ng)
units_n = pn_ng // UNIT_NG
units_p = pp_ng // UNIT_NG
assert pn_ng % UNIT_NG == 0 and pp_ng % UNIT_NG == 0
rows_n = -(-2 * units_n // COLUMNS)
rows_p = -(-2 * units_p // COLUMNS)
row_n = wf_n + 4.7
row_p = wf_p + 4.7

unit_active = UNIT_NG * (0.16 + 2 * 0.11 + max(PAIR_P["l"], PAIR_N["l"])) + 0.3
unit_pitch_x = snap(unit_active + 0.6)
grid_x0 = -(COLUMNS + 2) * unit_pitch_x / 2
grid_x1 = -grid_x0

# inner tank buses at -XI and +XI, just clear of the pairs and the bank switches
bank_half = max((p["right"] - p["left"]) / 2 for p in map(strap_plan, BANK_SW))
XI = snap(max(grid_x1 + 5.0, bank_half + 1.0 + max(UNIT_W) / 2 + 0.6))

bits = [1, 2, 4]
unit_pitch = UNIT["l"] + 1.2 + CAP_GAP
bank_h = sum(bits) * unit_pitch

Y_STRIP = 0.0
Y_BANK = 26.0
Y_CC = Y_BANK + bank_h + 8.0
Y_NMOS = Y_CC + COUPLE["l"] + 4.0
Y_PMOS = Y_NMOS + rows_n * row_n + 3.0
Y_SW = Y_PMOS + rows_p * row_p + 5.0
Y_TOP = Y_SW + snap(SWITCH["s1"]["w"] / SWITCH["s1"]["ng"]) + 1.8 + PAD

# vertical Metal2 lanes under the bank columns
left_lanes = ["vdd", "a0", "g0", "a1", "g1", "a2", "g2"]
right_lanes = ["vss", "bp0", "bp1", "bp2"]
LX = {net: -XI - 3.0 - k * LANE for k, net in enumerate(left_lanes)}
LX.update({net: XI + 3.0 + k * LANE for k, net in enumerate(right_lanes)})
lane_y = {}


def lane_jog(net, y1, y2, x_to):
    # Metal3 from the lane to a target that holds Metal2 and Metal3
    x = LX[net]
    lane_y.setdefault(net, []).append((y1 + y2) / 2)
    box("m3", min(x - 0.1, x_to), y1, max(x + 0.1, x_to), y2)
    box("m2", x - 0.1, y1, x + 0.1, y2)
    vias("v2", x - 0.1, y1, x + 0.1, y2, ex=0.005, ey=0.05)


# ----------------------------------------------------------------------------
# Transformer switches
# ----------------------------------------------------------------------------
edge = -row_width / 2
sw = {}
for name, left in ORDER:
    sw[name] = strapped("nmosHV", SWITCH[name], edge - plans[name]["left"], Y_SW, left, STRAP[name])
    edge = sw[name]["spines"]["R"][0]
wf_s = sw["s1"]["wf"]
ports = [("tp", sw["s1"]["spines"]["L"]), ("t3", sw["s1"]["spines"]["R"]),
         ("t2", sw["s3"]["spines"]["R"]), ("tn", sw["s2"]["spines"]["R"])]
for net, s in ports:
    stack("m4", "m5", s[0], s[1], s[2], s[3], dense=True)
    stack("m5", "tm2", s[0], s[1], s[2], Y_TOP)
    label("tm2", net, (s[0] + s[2]) / 2, Y_TOP - PAD / 2)

# guard ladder: strips above and below the row, one under every spine
ring_b = Y_SW - 2.6
ring_t = Y_SW + wf_s + 1.2
rx1, rx2 = ports[0][1][0] - 1.5, ports[-1][1][2] + 1.5
tap("ptap1", rx1, ring_b, rx2, ring_b + 1.0)
tap("ptap1", rx1, ring_t, rx2, ring_t + 1.0)
for net, s in ports:
    cx = (s[0] + s[2]) / 2
    tap("ptap1", cx - 0.5, ring_b + 1.4, cx + 0.5, ring_t - 0.4)
    box("m1", cx - 0.42, ring_b + 0.5, cx + 0.42, ring_t + 0.5)

# gate feeds, vertical, outside the tank buses
feed_x = {"s1": -XB - SPINE / 2 - 3.0, "s3": -XB - SPINE / 2 - 5.0,
          "s2": XB + SPINE / 2 + 2.5}
feed_pin = {"s1": "sw1", "s3": "sw3", "s2": "sw2"}
gate_y = {"s1": (Y_SW - 0.75, Y_SW - 0.45), "s2": (Y_SW - 0.75, Y_SW - 0.45),
          "s3": (Y_SW - 1.95, Y_SW - 1.45)}
for name in ("s1", "s3", "s2"):
    pins = resistor(GATE_FEED, feed_x[name], Y_TOP - PAD - GATE_FEED["l"])
    low, high = pins[0], pins[1]
    if low[1] > high[1]:
        low, high = high, low
    stack("m1", "m2", low[0], low[1] - 0.05, low[2], low[3] + 0.05)
    gx1, gy1, gx2, gy2 = sw[name]["gate"]
    ya, yg = gate_y[name]
    px = (low[0] + low[2]) / 2
    box("m2", px - 0.2, low[1], px + 0.2, yg)
    # each feed lands on the near end of its gate bar
    end = (gx1, gx1 + 1.0) if px < gx1 else (gx2 - 1.0, gx2)
    if name == "s3":
        # s3 reaches its gate on Metal3 under the s1 gate bar
        box("m3", px - 0.2, ya, end[1], yg)
        vias("v2", px - 0.2, ya, px + 0.2, yg)
        box("m3", end[0], ya, end[1], gy2)
        stack("m1", "m3", end[0], gy1, end[1], gy2)
    else:
        box("m2", min(px - 0.2, end[0]), ya, max(px + 0.2, end[1]), yg)
        vias("v1", end[0], gy1, end[1], gy2)
    stack("m1", "m2", high[0], high[1] - 0.05, high[2], high[3] + 0.05)
    label("m2", feed_pin[name], (high[0] + high[2]) / 2, (high[1] + high[3]) / 2)

# tank buses, from the outer spines in to the blocks and down to the bank
bus_bottom = Y_BANK - 1.0
link = (Y_SW - 5.5, Y_SW - 2.5)
for sign in (-1, 1):
    cx = sign * XI
    box("tm2", cx - BUS / 2, bus_bottom, cx + BUS / 2, link[1])
    box("tm2", cx, link[0], sign * XB, link[1])
    box("tm2", sign * XB - SPINE / 2, link[0], sign * XB + SPINE / 2, Y_SW + 1.0)


def climb(cx, y1, y2):
    # Metal4 strap end up to the TopMetal2 bus
    box("m5", cx - BUS / 2, y1, cx + BUS / 2, y2)
    vias("v4", cx - BUS / 2, y1, cx + BUS / 2, y2)
    vias("tv1", cx - BUS / 2, y1, cx + BUS / 2, y2, ex=0.42, ey=0.1)
    ym = (y1 + y2) / 2
    box("tm1", cx - BUS / 2, ym - 1.1, cx + BUS / 2, ym + 1.1)
    vias("tv2", cx - BUS / 2, ym - 1.1, cx + BUS / 2, ym + 1.1)

# ----------------------------------------------------------------------------
# Cross-coupled pairs
# ----------------------------------------------------------------------------
# Units of UNIT_NG fingers alternate A, B along a row, so tp and tn mirror
# about the centre line. Every column keeps its net in every row, and a dummy
# closes each row end.
col_x = [grid_x0 + c * unit_pitch_x for c in range(COLUMNS + 2)]
col_net = {}
m3_rows = []
row_units = {}     # active columns of each row, by its base


def drain_stripes(yb, wf):
    s = min(DRAIN_W, snap((wf - 0.2 - GAP) / 2))
    return {"A": (yb + 0.1, yb + 0.1 + s), "B": (yb + wf - 0.1 - s, yb + wf - 0.1)}


def riser_cols(net):
    # A risers on every RISER-th unit from RISER_AT, B risers on the mirror units
    return [u + 1 if net == "A" else COLUMNS - u for u in range(RISER_AT, COLUMNS, RISER)]


def pair_rows(kind, units, wf, y0, rows):
    row_h = wf + 4.7
    total = 2 * units
    tap_kind = "ntap1" if kind == "pmos" else "ptap1"
    bases = []
    for r in range(rows):
        yb = y0 + r * row_h + 1.7
        bases.append(yb)
        count = min(COLUMNS, total - r * COLUMNS)
        offset = (COLUMNS - count) // 2
        row_units[yb] = range(offset + 1, offset + count + 1)
        # a tap strip under every row keeps each device near a tie
        tap(tap_kind, grid_x0 - 0.2, yb - 1.7, grid_x1 + 0.2, yb - 0.7)
        box("m1", grid_x0 - 1.6, yb - 1.62, grid_x1 + 1.6, yb - 0.78)
        stripes = drain_stripes(yb, wf)
        # the stripes stop at the last active unit, short of the dummies
        for y1, y2 in stripes.values():
            box("m2", col_x[offset + 1], y1, col_x[offset + count] + unit_active, y2)
        # Metal4 straps on the two lowest pmos rows only, tp then tn, because
        # every further strap adds about 3 fF to the tank and the risers
        # already join the rows.
        m4_net = {0: "A", 1: "B"}.get(len(m3_rows))
        if m4_net:
            sign = -1 if m4_net == "A" else 1
            y1, y2 = (yb + 0.1, yb + wf / 2) if sign < 0 else (yb + wf / 2, yb + wf - 0.1)
            reach = [col_x[c] + unit_active / 2 for c in riser_cols(m4_net)]
            x1, x2 = (-XI - BUS / 2, max(reach) + 0.25) if sign < 0 else (min(reach) - 0.25, XI + BUS / 2)
            box("m4", x1, y1, x2, y2)
            climb(sign * XI, y1, y2)
        ga = (yb + wf + 1.25, yb + wf + 1.55)
        gb = (yb + wf + 2.35, yb + wf + 2.65)
        if kind == "nmos":
            # gate lines out to the gate columns
            box("m2", grid_x0, ga[0], grid_x1, ga[1])
            box("m2", grid_x0, gb[0], grid_x1, gb[1])
        if kind == "pmos":
            box("psd", col_x[0] - 0.18, yb - 0.3, col_x[-1] + unit_active + 0.18, yb + wf + 0.3)
        for c in range(COLUMNS + 2):
            dev = mos(kind, wf * UNIT_NG, PAIR_P["l"] if kind == "pmos" else PAIR_N["l"],
                      UNIT_NG, col_x[c], yb)
            cols, g = dev["columns"], dev["gates"]
            active = offset <= c - 1 < offset + count
            for i, col in enumerate(cols):
                if i % 2 == 0:
                    widen(col, 0.16, yb - 1.0, yb + wf)
                elif not active:
                    widen(col, 0.16, yb - 1.0, yb + wf + BAR_M1[1])
            bx1, bx2 = g[0][0] - 0.1, g[-1][2] + 0.1
            box("poly", bx1, yb + wf + BAR_POLY[0], bx2, yb + wf + BAR_POLY[1])
            vias("cont", bx1, yb + wf + BAR_M1[0], bx2, yb + wf + BAR_M1[1], ex=0.07, ey=0.0)
            box("m1", bx1, yb + wf + BAR_M1[0], bx2, yb + wf + BAR_M1[1])
            if not active:
                continue
            net = "A" if (c - 1) % 2 == 0 else "B"
            col_net[c] = net
            stripe = stripes[net]
            # landings of at least 0.29 um hold their Via1 on a narrow stripe
            mid = (stripe[0] + stripe[1]) / 2
            for d in cols[1::2]:
                landing(d, min(max(stripe[0], stripe[1] - 0.4), mid - 0.145),
                        max(stripe[1], mid + 0.145))
            if kind == "pmos":
                # No gate lines in the pmos rows: the gate bar reaches the
                # other half's stripe inside the unit, on Metal2 up to the
                # top stripe or on Metal3 down to the bottom one, over the
                # unit's first source column (a Metal2 pad of 0.15 um2).
                gate = "B" if net == "A" else "A"
                gx = column_cx(cols[0])
                gy = (yb + wf + BAR_M1[0], yb + wf + BAR_M1[0] + 0.29)
                up = "m2" if gate == "B" else "m3"
                stack("m1", up, gx - 0.15, gy[0], gx + 0.15, gy[1])
                box("m2", gx - 0.15, gy[0], gx + 0.15, gy[0] + 0.5)
                box(up, gx - 0.15, stripes[gate][0], gx + 0.15, gy[1])
                if up == "m3":
                    vias("v2", gx - 0.15, stripes[gate][0], gx + 0.15, stripes[gate][1], ex=0.05, ey=0.01)
                continue
            cx = column_cx(cols[1])
            line = ga if net == "A" else gb
            box("m1", cx - 0.15, yb + wf + BAR_M1[0], cx + 0.15, line[1])
            vias("v1", cx - 0.15, line[0], cx + 0.15, line[1], ex=0.055, ey=0.05)
        m3_rows.append((kind, yb, wf, ga, gb, m4_net))

    # side taps
    ytop = y0 + rows * row_h
    for xa in (grid_x0 - 1.6, grid_x1 + 0.6):
        tap(tap_kind, xa, y0 - 0.2, xa + 1.0, ytop - 0.6)
    if kind == "pmos":
        box("nwell", grid_x0 - 2.2, y0 - 0.6, grid_x1 + 2.2, ytop - 0.2)
    return bases, ytop


pmos_bases, pmos_top = pair_rows("pmos", units_p, wf_p, Y_PMOS, rows_p)
nmos_bases, nmos_top = pair_rows("nmos", units_n, wf_n, Y_NMOS, rows_n)

# substrate ring of the nmos pair, top and bottom
tap("ptap1", grid_x0 - 1.6, nmos_top + 0.2, grid_x1 + 1.6, nmos_top + 1.2)
tap("ptap1", grid_x0 - 1.6, Y_NMOS - 1.6, grid_x1 + 1.6, Y_NMOS - 0.6)
for xa in (grid_x0 - 1.6, grid_x1 + 0.6):
    box("m1", xa + 0.08, Y_NMOS - 1.0, xa + 0.92, nmos_top + 0.6)

# Metal3 risers through both arrays, on every RISER-th unit from RISER_AT for
# A and on the mirror units for B, each from its lowest stripe to its highest
for c, net in col_net.items():
    if c not in riser_cols(net):
        continue
    d = col_x[c] + unit_active / 2
    rows = [row for row in m3_rows if c in row_units[row[1]]]
    ends = [drain_stripes(yb, wf)[net] for kind, yb, wf, ga, gb, m4_net in rows]
    box("m3", d - 0.25, min(e[0] for e in ends), d + 0.25, max(e[1] for e in ends))
    for kind, yb, wf, ga, gb, m4_net in rows:
        stripe = drain_stripes(yb, wf)[net]
        vias("v2", d - 0.25, stripe[0], d + 0.25, stripe[1], ex=0.05, ey=0.01)
        if m4_net == net:
            half = (yb + 0.1, yb + wf / 2) if net == "A" else (yb + wf / 2, yb + wf - 0.1)
            vias("v3", d - 0.25, half[0], d + 0.25, half[1])

# pmos supply to the vdd lane, nmos ring to the vss lane
yv = pmos_bases[0] - 1.6
stack("m1", "m3", grid_x0 - 1.52, yv, grid_x0 - 0.68, yv + 0.4)
lane_jog("vdd", yv, yv + 0.4, grid_x0 - 0.68)
ys = nmos_top + 0.3
stack("m1", "m3", grid_x1 + 0.9, ys, grid_x1 + 1.4, ys + 0.8)
lane_jog("vss", ys, ys + 0.8, grid_x1 + 0.9)

# ----------------------------------------------------------------------------
# Coupling capacitors and gate feeds
# ----------------------------------------------------------------------------
# xcc2 (tp to gn2) sits on the tp side, xcc1 (tn to gn1) on the tn side.
cc_y = Y_CC
gn_x = {"gn2": grid_x0 - 2.8, "gn1": grid_x1 + 2.2}
for sign, gate_net in ((-1, "gn2"), (1, "gn1")):
    mx1 = 1.5 if sign > 0 else -1.5 - COUPLE["w"]
    place("cmim", {"w": um(COUPLE["w"]), "l": um(COUPLE["l"])}, mx1, cc_y)
    mx2 = mx1 + COUPLE["w"]
    outer = mx2 if sign > 0 else mx1
    # top plate to its tank bus
    tx1, tx2 = sorted((outer - sign * 2.0, sign * (XI + BUS / 2)))
    yc = cc_y + COUPLE["l"] / 2
    box("tm1", tx1, yc - 1.5, tx2, yc + 1.5)
    vias("tv2", sign * XI - BUS / 2, yc - 1.5, sign * XI + BUS / 2, yc + 1.5)
    # bottom plate tab to the gate column
    gx = gn_x[gate_net]
    tab = sorted((outer + sign * 0.6, gx + (0.6 if sign > 0 else 0.0)))
    ty1, ty2 = cc_y + COUPLE["l"] - 4.0, cc_y + COUPLE["l"] - 1.0
    box("m5", tab[0] - (0.6 if sign > 0 else 0), ty1, tab[1], ty2)
    stack("m3", "m5", gx, ty1, gx + 0.6, ty2)
    # gate lines of the nmos rows to the column
    for kind, yb, wf, ga, gb, m4_net in m3_rows:
        if kind != "nmos":
            continue
        line = ga if gate_net == "gn1" else gb
        x1, x2 = (grid_x1, gx + 0.6) if sign > 0 else (gx, grid_x0)
        box("m2", min(x1, x2), line[0], max(x1, x2), line[1])
        vias("v2", gx, line[0], gx + 0.6, line[1], ex=0.05, ey=0.05)
    box("m3", gx, ty1 - 1.5, gx + 0.6, nmos_bases[-1] + wf_n + 2.65)
    # feed resistor outside the gate column
    rx = gx + 1.6 if sign > 0 else gx - 1.0 - FEED["w"]
    pins = resistor(FEED, rx, ty1 - FEED["l"] - 1.0)
    low, high = sorted(pins, key=lambda p: p[1])
    stack("m1", "m3", high[0], high[1] - 0.05, high[2], high[3] + 0.05)
    box("m3", min(gx, high[0]), high[1] - 0.05, max(gx + 0.6, high[2]), high[3] + 0.05)
    stack("m1", "m3", low[0], low[1] - 0.05, low[2], low[3] + 0.05)
    if sign < 0:
        vbn_y = (low[1] - 0.05, low[3] + 0.05)
        vbn_x1 = low[0]
    else:
        box("m3", vbn_x1, vbn_y[0], low[2], vbn_y[1])

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
# Units stack under the tank buses, bit 0 at the top, and every bit's switch
# sits between its two groups.
y = Y_BANK + bank_h
for bit, count in enumerate(bits):
    y_hi = y
    y_lo = y - count * unit_pitch
    for sign in (-1, 1):
        cx = sign * XI
        for k in range(count):
            my = y_hi - (k + 1) * unit_pitch + 0.6 + CAP_GAP / 2
            place("cmim", {"w": um(UNIT_W[bit]), "l": um(UNIT["l"])}, cx - UNIT_W[bit] / 2, my)
            vias("tv2", cx - BUS / 2, my + 0.41, cx + BUS / 2, my + UNIT["l"] - 0.41)
        # one Metal5 plate for the group
        box("m5", cx - UNIT_W[bit] / 2 - 0.6, y_lo + CAP_GAP / 2,
            cx + UNIT_W[bit] / 2 + 0.6, y_hi - CAP_GAP / 2)
    spec = BANK_SW[bit]
    ng, w = fingers(spec)
    wf = snap(w / ng)
    plan = strap_plan(spec)
    y_sw = snap((y_hi + y_lo) / 2 - wf / 2)
    dev = strapped("nmos", spec, -(plan["left"] + plan["right"]) / 2, y_sw, "D")
    for side, sign in (("L", -1), ("R", 1)):
        s = dev["spines"][side]
        stack("m4", "m5", *s)
        edge = sign * (XI - UNIT_W[bit] / 2 - 0.6)
        box("m5", min(s[0], edge), s[1], max(s[2], edge), s[3])
    # substrate strip under the switch, tied to the vss lane
    sy = y_sw - 2.6
    tap("ptap1", dev["x1"], sy, dev["x2"], sy + 1.0)
    stack("m1", "m3", dev["x2"] - 1.0, sy + 0.1, dev["x2"] - 0.1, sy + 0.9)
    lane_jog("vss", sy + 0.1, sy + 0.9, dev["x2"] - 1.0)
    # control nets to the lanes
    gx1, gy1, gx2, gy2 = dev["gate"]
    lane_jog(f"g{bit}", gy1, gy2, gx1 + 1.0)
    stack("m1", "m3", gx1, gy1, gx1 + 1.0, gy2)
    s = dev["spines"]["L"]
    lane_jog(f"a{bit}", s[1], s[1] + 0.6, s[0] + 1.0)
    s = dev["spines"]["R"]
    lane_jog(f"bp{bit}", s[1], s[1] + 0.6, s[2] - 1.0)
    y = y_lo

# ----------------------------------------------------------------------------
# Bank control
# ----------------------------------------------------------------------------
# One row of small devices under a channel of Metal3 tracks. Device pins rise
# on Metal2 and resistor pins drop on Metal4, so the two never meet.
devices = []
for bit in range(3):
    b, bn, g, d, a, bp = f"b{bit}", f"bn{bit}", f"g{bit}", f"d{bit}", f"a{bit}", f"bp{bit}"
    devices += [("nmos", INV_N, "vss", b, bn), ("nmos", INV_N, "vss", bn, g),
                ("nmos", GATE_N, d, bn, "vmid"), ("nmos", PULL, "vss", g, a),
                ("nmos", PULL, "vss", g, bp)]
for bit in range(3):
    b, bn, g, d = f"b{bit}", f"bn{bit}", f"g{bit}", f"d{bit}"
    devices += [("pmos", INV_P, "vdd", b, bn), ("pmos", INV_P, "vdd", bn, g),
                ("pmos", GATE_P, d, g, "vmid")]
resistors = []
for bit in range(3):
    resistors += [(PLATE_R, f"a{bit}", f"d{bit}"), (PLATE_R, f"bp{bit}", f"d{bit}")]
resistors += [(MID_R, "vdd", "vmid"), (MID_R, "vmid", "vss")]

nets = ["vss", "vdd", "vmid"]
for bit in range(3):
    nets += [f"b{bit}", f"bn{bit}", f"g{bit}", f"d{bit}", f"a{bit}", f"bp{bit}"]
slot = 2.0
n_nmos = sum(1 for dv in devices if dv[0] == "nmos")
strip_w = len(devices) * slot + 3.0
x0 = -strip_w / 2
ch0 = Y_STRIP + 3.0
track = {net: ch0 + k * TRACK for k, net in enumerate(nets)}
pins = {net: [] for net in nets}


def rise(net, x, y):
    box("m2", x - 0.1, y, x + 0.1, track[net] + 0.145)
    vias("v2", x - 0.1, track[net] - 0.125, x + 0.1, track[net] + 0.125, ex=0.005, ey=0.03)
    pins[net].append(x)


for i, (kind, spec, s_net, g_net, d_net) in enumerate(devices):
    x = x0 + i * slot + (3.0 if kind == "pmos" else 0.0)
    dev = mos(kind, spec["w"], spec["l"], 1, x, Y_STRIP)
    s, dd = dev["columns"]
    gate = dev["gates"][0]
    w = dev["wf"]
    for col, net in ((s, s_net), (dd, d_net)):
        cx = column_cx(col)
        widen(col, 0.26, Y_STRIP - 0.05, Y_STRIP + max(w, 0.3) + 0.05)
        vias("v1", cx - 0.13, Y_STRIP, cx + 0.13, Y_STRIP + max(w, 0.3), ex=0.03, ey=0.05)
        rise(net, cx, Y_STRIP - 0.05)
    gx = column_cx(dd) + 0.6
    gy = Y_STRIP + w + 0.45
    box("poly", gate[0], gate[3] - 0.05, gate[2], gy + 0.35)
    box("poly", gate[0], gy, gx + 0.18, gy + 0.35)
    box("poly", gx - 0.18, gy - 0.05, gx + 0.18, gy + 0.40)
    box("cont", gx - 0.08, gy + 0.095, gx + 0.08, gy + 0.255)
    box("m1", gx - 0.18, gy - 0.005, gx + 0.18, gy + 0.355)
    vias("v1", gx - 0.18, gy - 0.005, gx + 0.18, gy + 0.355, ex=0.085, ey=0.05)
    rise(g_net, gx, gy)
    if kind == "pmos":
        box("psd", s[0] - 0.25, Y_STRIP - 0.3, dd[2] + 0.25, Y_STRIP + w + 0.3)

# wells and taps of the strip
nx1, nx2 = x0 - 1.5, x0 + n_nmos * slot - 0.6
px1, px2 = x0 + n_nmos * slot + 1.0, x0 + len(devices) * slot + 3.6
tap("ptap1", nx1, Y_STRIP - 2.0, nx2, Y_STRIP - 1.0)
stack("m1", "m2", nx1 + 0.1, Y_STRIP - 1.9, nx1 + 0.6, Y_STRIP - 1.1)
rise("vss", nx1 + 0.35, Y_STRIP - 1.9)
tap("ntap1", px1 + 0.3, Y_STRIP - 2.4, px2 - 0.3, Y_STRIP - 1.4)
stack("m1", "m2", px1 + 0.4, Y_STRIP - 2.3, px1 + 0.9, Y_STRIP - 1.5)
rise("vdd", px1 + 0.65, Y_STRIP - 2.3)
box("nwell", px1, Y_STRIP - 2.8, px2, Y_STRIP + 2.4)

# resistor row over the channel
ry = track[nets[-1]] + 2.0
widths = [pcell("rppd", {"w": um(spec["w"]), "l": um(spec["l"]), "b": str(spec["b"])}).bbox().width() / 1000
          for spec, _, _ in resistors]
x = -(sum(widths) + 1.5 * (len(widths) - 1)) / 2 + 0.2
for (spec, n1, n2), width in zip(resistors, widths):
    rpins = resistor(spec, x, ry)
    for pin, net in zip(sorted(rpins), (n1, n2)):
        stack("m1", "m4", pin[0], pin[1] - 0.05, pin[2], pin[3] + 0.05)
        cx = (pin[0] + pin[2]) / 2
        box("m4", cx - 0.1, track[net] - 0.145, cx + 0.1, pin[1])
        vias("v3", cx - 0.1, track[net] - 0.125, cx + 0.1, track[net] + 0.125, ex=0.005, ey=0.03)
        pins[net].append(cx)
    x += snap(width + 1.5)

# tracks, extended to the lanes
for net in nets:
    xs = list(pins[net])
    if net in LX:
        xs.append(LX[net])
        ytr = track[net]
        top_y = max(lane_y.get(net, [ytr]))
        box("m2", LX[net] - 0.1, ytr - 0.145, LX[net] + 0.1, top_y + 0.2)
        vias("v2", LX[net] - 0.1, ytr - 0.125, LX[net] + 0.1, ytr + 0.125, ex=0.005, ey=0.03)
    box("m3", min(xs) - 0.2, track[net] - 0.125, max(xs) + 0.2, track[net] + 0.125)
    if net.startswith("b") and not net.startswith("bn") and not net.startswith("bp"):
        label("m3", net, min(xs) - 0.1, track[net])

# the vss lane ends on the switch ring
box("m2", LX["vss"] - 0.1, max(lane_y["vss"]), LX["vss"] + 0.1, ring_b + 1.0)
vias("v1", LX["vss"] - 0.1, ring_b + 0.1, LX["vss"] + 0.1, ring_b + 0.9, ex=0.005, ey=0.05)
label("m3", "vdd", LX["vdd"], track["vdd"])
label("m3", "vss", LX["vss"], track["vss"])

# ----------------------------------------------------------------------------
# Pins at the bottom edge
# ----------------------------------------------------------------------------
# The bias, varactor and buffer sit under the core in the macro, so the tank
# buses run on down to the bottom edge, and vbn leaves the body on the tp side
# and drops to the same edge.
Y_EDGE = Y_STRIP - 2.8
for sign, net in ((-1, "tp"), (1, "tn")):
    cx = sign * XI
    box("tm2", cx - BUS / 2, Y_EDGE, cx + BUS / 2, bus_bottom)
    label("tm2", net, cx, Y_EDGE + PAD / 2)
VBN_X = -XI - 16.0
box("m3", VBN_X - 0.5, vbn_y[0], vbn_x1, vbn_y[1])
box("m3", VBN_X - 0.5, Y_EDGE, VBN_X + 0.5, vbn_y[1])
label("m3", "vbn", VBN_X, Y_EDGE + 0.5)

# bank code and supplies drop on Metal4 from their tracks, each where no
# resistor drop comes down past its track
def clear_x(net, x):
    taken = db.Region(top.begin_shapes_rec(L["m4"]))
    while True:
        lane = db.Region(db.Box(nm(x - 0.32), nm(Y_EDGE), nm(x + 0.32), nm(track[net] + 0.36)))
        if (taken & lane).is_empty():
            return x
        x += 0.5


drops = {net: clear_x(net, min(pins[net])) for net in ("b0", "b1", "b2")}
drops.update(vdd=LX["vdd"], vss=LX["vss"])
for net, x in drops.items():
    box("m4", x - 0.1, Y_EDGE, x + 0.1, track[net] + 0.145)
    vias("v3", x - 0.1, track[net] - 0.125, x + 0.1, track[net] + 0.125, ex=0.005, ey=0.03)
    label("m4", net, x, Y_EDGE + 0.5)

ly.write(OUT)
