# ============================================================================
# bias.py  Drawn replica bias: mirrors, replica and start-up
# ============================================================================
import os
import sys

# ----------------------------------------------------------------------------
# Sizes, as in circuits/bias.sp
# ----------------------------------------------------------------------------
# w is the width of one drawn unit. Matched devices are drawn as units of
# one size, and a device is as many units as listed in its count.
LOGIC_N   = dict(w=0.5,  l=0.13, ng=1)        # xmie, xmdi1, xmdi2, xmdi3, xmil, xmvl, xmve
LOGIC_P   = dict(w=1.0,  l=0.13, ng=1)        # xpie, xpdi1, xpdi2, xpdi3, xpvr, xpil
REF_UNIT  = dict(w=4.0,  l=1.0,  ng=2)        # xmref 1, xmcopy 2
REF_COUNT = dict(ref=1, copy=2)
RS_UNIT   = dict(w=0.5,  l=8.0,  b=0)         # xrsref 1, xrscop 2 in parallel
COPY_EN   = dict(w=4.0,  l=0.13, ng=2)        # xmcen
MIR_UNIT  = dict(w=4.0,  l=0.5,  ng=1)        # one finger of the pg mirror
MIR_COUNT = dict(dio=8, src=23, thr=2)        # xpdio, xpsrc, xpthr
RD_UNIT   = dict(w=0.5,  l=13.0, b=0)         # one degeneration unit a finger
MIR_OFF   = dict(w=1.0,  l=0.13, ng=1)        # xpoff
SENSE_SW  = dict(w=1.0,  l=0.13, ng=1)        # xmsw
SENSE     = dict(w=2.4,  l=1.0,  ng=1)        # xmsen
EXCESS    = dict(w=2.0,  l=1.0,  ng=1)        # xmex
BOOST_N   = dict(w=5.0,  l=1.0,  ng=1)        # xmbo
BOOST_PD  = dict(w=8.0,  l=0.5,  ng=2)        # xpbd
BOOST_P   = dict(w=24.0, l=0.5,  ng=6)        # xpbo
START     = dict(w=32.0, l=0.13, ng=16)       # xpbst1, xpbst2
VBN_OFF   = dict(w=2.0,  l=0.13, ng=1)        # xnoff
REPLICA   = dict(w=6.0,  l=0.13, ng=3)        # xmrepp, xmrepn
REP_CAP   = dict(w=4.2,  l=4.2)               # xcrepp, xcrepn
REP_FEED  = dict(w=0.5,  l=15.0, b=0)         # xrrepp, xrrepn
CM_TAP    = dict(w=0.5,  l=25.0, b=0)         # xrcmp, xrcmn
CM_SENSE  = dict(w=8.0,  l=0.26, ng=4)        # xpcm
CM_SINK   = dict(w=0.5,  l=8.0,  ng=1)        # xmcs
VBN_PULL  = dict(w=0.5,  l=8.0,  ng=1)        # xpvs
VBN_SENSE = dict(w=2.0,  l=0.13, ng=1)        # xmvs
VBN_HOLD  = dict(w=1.0,  l=0.13, ng=1)        # xmvk
VBN_CAP   = dict(w=4.2,  l=4.2)               # xcvbn

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
UNIT_GAP  = 0.3      # active space between units of one group
GROUP_GAP = 0.6      # space between groups, as between the core's units
PAD_R     = 0.4      # gate pad beyond the active, for devices with no free column
TRACK     = 0.5      # pitch of the Metal3 channel tracks
ROW_GAP   = 0.8      # space between a channel and the rows next to it
GUTTER    = 0.6      # pitch of the Metal4 verticals beside the rows
TAB       = 1.7      # TopMetal1 tab of a capacitor's top plate, over TM1.a

OUT = os.environ.get("BIAS_GDS", "build/bias.gds")

# ----------------------------------------------------------------------------
# Layers, via rules and kit cells
# ----------------------------------------------------------------------------
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import (snap, nm, box, vias, stack, label, um, pcell, shapes, place,
                  mos, tap, resistor, METAL, VIA, DENSE)

ly, top, L = draw.start("bias")


def column_cx(c):
    return (c[0] + c[2]) / 2


def active_width(spec):
    return 0.3 + spec["ng"] * snap(0.16 + 2 * 0.11 + spec["l"])


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------
# A MOS group is a run of units under one poly gate bar. Column nets run
# source, drain, source and so on, unless given. Nets on the row's supply
# reach the tap strip on Metal1, nets in the row's down set drop on Metal2
# into the channel below, and every other net rises on Metal2 into the
# channel above. Resistor and capacitor pins reach their channels on Metal4.
def group(kind, spec, units, gate, pad="C"):
    return dict(type="mos", kind=kind, spec=spec, units=units, gate=gate, pad=pad)


def unit(d, s, ng, flip=False):
    nets = [s if k % 2 == 0 else d for k in range(ng + 1)]
    return nets[::-1] if flip else nets


def dummy(kind, spec, supply):
    return group(kind, spec, [[supply] * (spec["ng"] + 1)], supply, pad=None)


def mirror_order():
    # 33 fingers, mirror-symmetric about the centre line: xpsrc on the
    # centre finger, xpdio and xpthr spread over both halves
    half = ["src"] * 16
    for k in (1, 5, 10, 14):
        half[k] = "dio"
    half[8] = "thr"
    return half[::-1] + ["src"] + half


MIR_NETS = {"dio": ("pg", "sdio"), "src": ("vbn", "ssrc"), "thr": ("thr", "sthr")}
order = mirror_order()
assert {k: order.count(k) for k in MIR_COUNT} == MIR_COUNT

# reference and copy units C R C, with their resistor units below in the same order
ref_order = ["copy", "ref", "copy"]
assert {k: ref_order.count(k) for k in REF_COUNT} == REF_COUNT
REF_NETS = {"ref": ("iref", "sref"), "copy": ("mcd", "scop")}

ROWS = [
    # enable and common-mode logic, the boost's NMOS and the vbn filter
    dict(name="nlogic", supply="vss", items=[
        group("nmos", LOGIC_N, [unit("enb", "vss", 1)], "en"),
        group("nmos", CM_SINK, [unit("cmok", "vss", 1)], "iref"),
        group("nmos", VBN_HOLD, [unit("cmok", "vss", 1)], "vlow"),
        group("nmos", VBN_SENSE, [unit("vlow", "vss", 1)], "vbn"),
        group("nmos", LOGIC_N, [unit("vlow", "svl", 1)], "vlowb", pad="R"),
        group("nmos", LOGIC_N, [unit("svl", "vss", 1)], "en"),
        group("nmos", LOGIC_N, [unit("vlowb", "vss", 1)], "vlow"),
        group("nmos", LOGIC_N, [unit("cmokb", "vss", 1)], "cmok"),
        group("nmos", LOGIC_N, [unit("bstoff", "sdi", 1)], "cmokb", pad="R"),
        group("nmos", LOGIC_N, [unit("sdi", "vss", 1)], "en"),
        group("nmos", VBN_OFF, [unit("vbn", "vss", 1)], "enb"),
        group("nmos", COPY_EN, [unit("pg", "mcd", 2)], "en", pad="R"),
        group("nmos", SENSE_SW, [unit("thr", "sen", 1)], "en", pad="R"),
        group("nmos", SENSE, [unit("sen", "vss", 1)], "pg"),
        group("nmos", EXCESS, [unit("thr", "vss", 1)], "thr"),
        group("nmos", BOOST_N, [unit("pb", "vss", 1)], "thr"),
        dict(type="cap", spec=VBN_CAP, top="vbn", bottom="vss")]),
    # enable and common-mode logic, start-up boost and the boost's PMOS
    dict(name="plogic", supply="vdd", down={"vlowb"}, items=[
        group("pmos", LOGIC_P, [unit("enb", "vdd", 1)], "en"),
        group("pmos", CM_SENSE, [unit("cmok", "vdd", 4)], "tcm"),
        group("pmos", VBN_PULL, [unit("vlow", "vdd", 1)], "vss"),
        group("pmos", LOGIC_P, [unit("vlow", "vdd", 1)], "en"),
        group("pmos", LOGIC_P, [unit("vlowb", "vdd", 1)], "vlow"),
        group("pmos", LOGIC_P, [unit("cmokb", "vdd", 1)], "cmok"),
        group("pmos", LOGIC_P, [unit("bstoff", "vdd", 1)], "cmokb"),
        group("pmos", LOGIC_P, [unit("bstoff", "vdd", 1)], "en"),
        group("pmos", MIR_OFF, [unit("pg", "vdd", 1)], "en"),
        group("pmos", START, [unit("bst", "vdd", 16)], "enb"),
        group("pmos", START, [unit("vbn", "bst", 16)], "bstoff", pad="R"),
        group("pmos", BOOST_PD, [unit("pb", "vdd", 2)], "pb"),
        group("pmos", BOOST_P, [unit("vbn", "vdd", 6)], "pb")]),
    # reference and copy degeneration
    dict(name="nres", pitch=active_width(REF_UNIT) + GROUP_GAP, items=
        [dict(type="poly", spec=RS_UNIT)]
        + [dict(type="vres", spec=RS_UNIT, pins=(REF_NETS[k][1], "vss")) for k in ref_order]
        + [dict(type="poly", spec=RS_UNIT)]),
    # reference and copy
    dict(name="nref", supply="vss", down={"sref", "scop"},
         pitch=active_width(REF_UNIT) + GROUP_GAP, items=
        [dummy("nmos", REF_UNIT, "vss")]
        + [group("nmos", REF_UNIT, [unit(*REF_NETS[k], 2)], "iref") for k in ref_order]
        + [dummy("nmos", REF_UNIT, "vss")]),
    # mirror degeneration, one unit under every finger
    dict(name="pres", pitch=active_width(MIR_UNIT) + UNIT_GAP, items=
        [dict(type="poly", spec=RD_UNIT)]
        + [dict(type="vres", spec=RD_UNIT, pins=(MIR_NETS[k][1], "vdd")) for k in order]
        + [dict(type="poly", spec=RD_UNIT)]),
    # pg mirror
    dict(name="pmir", supply="vdd", down={"sdio", "ssrc", "sthr"}, items=
        [dummy("pmos", MIR_UNIT, "vdd"),
         group("pmos", MIR_UNIT, [unit(*MIR_NETS[k], 1, flip=i > 16)
                                  for i, k in enumerate(order)], "pg"),
         dummy("pmos", MIR_UNIT, "vdd")]),
    # replica halves as the core's NMOS unit, each between dummies at the
    # outer end next to its coupling cap, with the gate feeds between them
    dict(name="replica", supply="vss", items=[
        dummy("nmos", REPLICA, "vss"),
        group("nmos", REPLICA, [unit("vbn", "vss", 3)], "grepp"),
        dummy("nmos", REPLICA, "vss"),
        dict(type="hres", spec=REP_FEED, pins=("grepp", "vfb")),
        dict(type="hres", spec=REP_FEED, pins=("vfb", "grepn")),
        dummy("nmos", REPLICA, "vss"),
        group("nmos", REPLICA, [unit("vbn", "vss", 3, flip=True)], "grepn"),
        dummy("nmos", REPLICA, "vss")]),
]
# pins on the block's edges, bottom first in each list
BOTTOM_PINS = ["vss", "vdd", "iref", "en"]
TOP_PINS = ["vfb", "vbn"]
SUPPLY = {"vss": "ptap1", "vdd": "ntap1"}


# ----------------------------------------------------------------------------
# Item sizes
# ----------------------------------------------------------------------------
def rppd_size(spec):
    return pcell("rppd", {"w": um(spec["w"]), "l": um(spec["l"]), "b": str(spec["b"])}).bbox()


def item_width(item):
    t = item["type"]
    if t == "mos":
        n = len(item["units"])
        w = n * active_width(item["spec"]) + (n - 1) * UNIT_GAP
        return w + (PAD_R + 0.18 if item["pad"] == "R" else 0.0)
    if t in ("vres", "poly"):
        return 0.9
    if t == "hres":
        return item["spec"]["l"] + 1.22
    if t == "cap":
        return item["spec"]["w"] + 2.8 + TAB


def item_height(item):
    # below and above the row base
    t = item["type"]
    if t == "mos":
        return 1.7, item["spec"]["w"] / item["spec"]["ng"] + 0.8
    if t in ("vres", "poly"):
        return 0.65, item["spec"]["l"] + 0.65
    if t == "hres":
        return 0.0, 0.9
    if t == "cap":
        return 0.7, item["spec"]["l"] + 0.7


def row_pins(row):
    # nets that leave the row upwards and downwards
    up, down = set(), set()
    supply = row.get("supply")
    for item in row["items"]:
        t = item["type"]
        if t == "mos":
            for nets in item["units"]:
                for net in nets:
                    if net == supply:
                        continue
                    (down if net in row.get("down", ()) else up).add(net)
            if item["pad"]:
                up.add(item["gate"])
        elif t == "vres":
            up.add(item["pins"][0])
            down.add(item["pins"][1])
        elif t == "hres":
            up.update(item["pins"])
        elif t == "cap":
            up.update((item["top"], item["bottom"]))
    return up, down


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Channel k lies under row k; the last one is the top edge.
channel_nets = [set() for _ in range(len(ROWS) + 1)]
channel_nets[0].update(BOTTOM_PINS)
channel_nets[-1].update(TOP_PINS)
for k, row in enumerate(ROWS):
    up, down = row_pins(row)
    channel_nets[k].update(down)
    channel_nets[k + 1].update(up)


def track_order(k, nets):
    if k == 0:
        return BOTTOM_PINS + sorted(nets - set(BOTTOM_PINS))
    if k == len(ROWS):
        # an empty track keeps the replica gates off vfb
        return sorted(nets - set(TOP_PINS)) + [None] + TOP_PINS
    # tcm takes the top track, beside vss, because vbn and pg coupled
    # 13 fF into it from the neighbouring tracks
    order = sorted(nets - {"tcm"})
    return order + ["tcm"] if "tcm" in nets else order


# nets in more than one channel, and the supplies, get a Metal4 vertical
spread = {}
for k, nets in enumerate(channel_nets):
    for net in nets:
        spread.setdefault(net, []).append(k)
gutter_nets = [net for net in sorted(spread) if len(spread[net]) > 1 or net in SUPPLY]
gutter_nets.sort(key=lambda net: (net not in SUPPLY, net))

# ----------------------------------------------------------------------------
# Horizontal plan
# ----------------------------------------------------------------------------
def row_plan(row):
    items = row["items"]
    widths = [item_width(i) for i in items]
    if "pitch" in row:
        xs = [(k - (len(items) - 1) / 2) * row["pitch"] - widths[k] / 2 for k in range(len(items))]
    else:
        total = sum(widths) + GROUP_GAP * (len(items) - 1)
        xs, x = [], -total / 2
        for w in widths:
            xs.append(x)
            x += w + GROUP_GAP
    return [snap(x) for x in xs], widths


plans = [row_plan(row) for row in ROWS]
half_span = max(max(abs(x) for x in xs + [x + w for x, w in zip(xs, ws)]) for xs, ws in plans)
X_GUT = snap(half_span + 2.5)
GX = {}
for k, net in enumerate(gutter_nets):
    side = -1 if k % 2 == 0 else 1
    GX[net] = side * (X_GUT + (k // 2) * GUTTER)
gutter_edge = X_GUT + ((len(gutter_nets) + 1) // 2) * GUTTER

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------
track_y = {}
channel_y = []
y = 0.0
row_base = []
for k in range(len(ROWS) + 1):
    nets = track_order(k, channel_nets[k])
    # the replica gates share one track, each on its own side
    if "grepn" in nets:
        nets.remove("grepn")
    for j, net in enumerate(nets):
        if net:
            track_y[(k, net)] = snap(y + 0.125 + j * TRACK)
    if (k, "grepp") in track_y:
        track_y[(k, "grepn")] = track_y[(k, "grepp")]
    channel_y.append((y, y + len(nets) * TRACK - 0.25))
    y = y + len(nets) * TRACK - 0.25
    if k == len(ROWS):
        break
    below = max(item_height(i)[0] for i in ROWS[k]["items"])
    above = max(item_height(i)[1] for i in ROWS[k]["items"])
    base = snap(y + ROW_GAP + below)
    row_base.append(base)
    y = base + above + ROW_GAP
Y_TOP = channel_y[-1][1]

# ----------------------------------------------------------------------------
# Pins, tracks and gutters
# ----------------------------------------------------------------------------
pins = []     # (channel, net, x, y, metal)
strips = []   # (net, y1, y2, x1, x2)


def pin(channel, net, x, y, metal):
    pins.append((channel, net, x, y, metal))


def m4_pin(channel, net, p):
    # resistor or plate pin up to Metal4
    stack("m1", "m4", p[0], p[1] - 0.05, p[2], p[3] + 0.05)
    cx = (p[0] + p[2]) / 2
    yb = p[3] + 0.05 if channel > 0 and track_y.get((channel, net), -1) > p[3] else p[1] - 0.05
    pin(channel, net, cx, yb, "m4")


# ----------------------------------------------------------------------------
# MOS groups
# ----------------------------------------------------------------------------
def draw_group(item, x, y0, k, row):
    spec = item["spec"]
    wf = snap(spec["w"] / spec["ng"])
    supply = row.get("supply")
    down = row.get("down", set())
    gates = []
    cols_all = []
    ux = x
    for nets in item["units"]:
        dev = mos(item["kind"], spec["w"], spec["l"], spec["ng"], ux, y0)
        cols = dev["columns"]
        assert len(cols) == len(nets)
        gates += dev["gates"]
        cols_all.append((cols, nets))
        ux += active_width(spec) + UNIT_GAP
    ar = ux - UNIT_GAP
    is_dummy = item["pad"] is None

    pads = []
    for cols, nets in cols_all:
        for c, net in zip(cols, nets):
            cx = column_cx(c)
            if net == supply:
                box("m1", c[0], y0 - 1.0, c[2], y0 + wf + (0.48 if is_dummy else 0.0))
                continue
            box("m1", cx - 0.105, y0, cx + 0.105, y0 + wf)
            vias("v1", cx - 0.105, y0, cx + 0.105, y0 + wf, ex=0.01, ey=0.05, sy=DENSE["v1"])
            if net in down:
                box("m2", cx - 0.1, y0 - 0.05, cx + 0.1, y0 + wf + 0.05)
                pin(k, net, cx, y0 + wf + 0.05, "m2")
            else:
                box("m2", cx - 0.1, y0 - 0.05, cx + 0.1, y0 + wf + 0.05)
                pin(k + 1, net, cx, y0 - 0.05, "m2")
        if item["pad"] == "C":
            # the free column nearest the unit's centre, so mirrored units
            # keep mirrored pads
            free = [column_cx(c) for c, net in zip(cols, nets) if net == supply or net in down]
            assert free, "no free column for the gate pad"
            mid = (column_cx(cols[0]) + column_cx(cols[-1])) / 2
            pads.append(min(free, key=lambda cx: (round(abs(cx - mid), 3), cx)))
    if item["pad"] == "R":
        pads.append(ar + PAD_R)

    # gate bar over the fingers, out to the pads
    bx1, bx2 = gates[0][0] - 0.1, gates[-1][2] + 0.1
    if pads:
        bx1, bx2 = min(bx1, min(pads) - 0.18), max(bx2, max(pads) + 0.18)
    box("poly", bx1, y0 + wf + 0.10, bx2, y0 + wf + 0.55)
    if is_dummy:
        vias("cont", bx1, y0 + wf + 0.32, bx2, y0 + wf + 0.48, ex=0.07, ey=0.0)
        c0, c1 = cols_all[0][0][0], cols_all[-1][0][-1]
        box("m1", c0[0], y0 + wf + 0.32, c1[2], y0 + wf + 0.48)
    for gx in pads:
        vias("cont", gx - 0.08, y0 + wf + 0.32, gx + 0.08, y0 + wf + 0.48, ex=0.0, ey=0.0)
        box("m1", gx - 0.15, y0 + wf + 0.32, gx + 0.15, y0 + wf + 0.80)
        vias("v1", gx - 0.15, y0 + wf + 0.51, gx + 0.15, y0 + wf + 0.80, ex=0.055, ey=0.05)
        box("m2", gx - 0.1, y0 + wf + 0.51, gx + 0.1, y0 + wf + 0.80)
        pin(k + 1, item["gate"], gx, y0 + wf + 0.51, "m2")
    return x, ar, wf


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------
def draw_vres(item, x, y0, k):
    spec = item["spec"]
    if item["type"] == "poly":
        box("poly", x + 0.2, y0 - 0.43, x + 0.2 + spec["w"], y0 + spec["l"] + 0.43)
        return
    rp = sorted(resistor(spec, x + 0.2, y0), key=lambda p: p[1])
    m4_pin(k, item["pins"][1], rp[0])
    m4_pin(k + 1, item["pins"][0], rp[1])


def draw_hres(item, x, y0, k):
    spec = item["spec"]
    rp = sorted(resistor(spec, x + spec["l"] + 0.61, y0 + 0.2, rotation=1), key=lambda p: p[0])
    for p, net in zip(rp, item["pins"]):
        stack("m1", "m4", p[0] - 0.05, p[1], p[2] + 0.05, p[3])
        pin(k + 1, net, (p[0] + p[2]) / 2, p[3], "m4")


def plate_tab(x1, y1, x2, y2):
    # Metal5 down to Metal4
    stack("m4", "m5", x1, y1, x2, y2)


def top_tab(x1, y1):
    # TopMetal1 down to Metal4 on a Metal5 island
    stack("m4", "m5", x1, y1, x1 + TAB, y1 + TAB)
    box("tm1", x1, y1, x1 + TAB, y1 + TAB)
    vias("tv1", x1, y1, x1 + TAB, y1 + TAB)


def draw_cap(spec, mx, my, k, top_net, bottom_net, tab_side=1, top_pad=None):
    # MIM at (mx, my); the bottom plate tab and the top plate tab leave on
    # opposite sides, the bottom one on tab_side
    w, l = spec["w"], spec["l"]
    cell, trans = place("cmim", {"w": um(w), "l": um(l)}, mx, my)
    plate = shapes(cell, "tm1", trans)[0]
    ty = my + l + 0.6
    if tab_side > 0:
        bx = mx + w + 0.6
        box("m5", bx - 0.1, my + l - 0.9, bx + 1.0, my + l + 0.6)
        plate_tab(bx + 0.3, my + l - 0.9, bx + 1.0, my + l + 0.6)
        pin(k + 1, bottom_net, bx + 0.65, my + l + 0.6, "m4")
    else:
        bx = mx - 0.6
        box("m5", bx - 1.0, my + l - 0.9, bx + 0.1, my + l + 0.6)
        plate_tab(bx - 1.0, my + l - 0.9, bx - 0.3, my + l + 0.6)
        pin(k + 1, bottom_net, bx - 0.65, my + l + 0.6, "m4")
    if top_pad is not None:
        return
    # top plate tab on the other side, clear of the bottom plate
    pt = plate[3]
    if tab_side > 0:
        tx = mx - 0.6 - 0.6 - TAB
        box("tm1", tx, pt - TAB, plate[0] + 0.5, pt)
    else:
        tx = mx + w + 0.6 + 0.6
        box("tm1", plate[2] - 0.5, pt - TAB, tx + TAB, pt)
    top_tab(tx, pt - TAB)
    box("m4", tx + TAB / 2 - 0.2, pt, tx + TAB / 2 + 0.2, my + l + 0.6)
    pin(k + 1, top_net, tx + TAB / 2, my + l + 0.6, "m4")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
for k, (row, (xs, widths)) in enumerate(zip(ROWS, plans)):
    y0 = row_base[k]
    mos_span = []
    for item, x, w in zip(row["items"], xs, widths):
        t = item["type"]
        if t == "mos":
            x1, x2, wf = draw_group(item, x, y0, k, row)
            mos_span += [x1, x2]
        elif t in ("vres", "poly"):
            draw_vres(item, x, y0, k)
        elif t == "hres":
            draw_hres(item, x, y0, k)
        elif t == "cap":
            # bottom plate tab on the left, top plate tab on the right
            draw_cap(item["spec"], x + 1.6, y0, k, item["top"], item["bottom"],
                     tab_side=-1)
    if not mos_span:
        continue
    # tap strip under the row, out to its supply's vertical
    supply = row["supply"]
    sx1, sx2 = min(mos_span) - 0.8, max(mos_span) + 0.8
    sy = y0 - 1.7
    tap(SUPPLY[supply], sx1, sy, sx2, sy + 1.0)
    gx = GX[supply]
    box("m1", min(sx1, gx - 0.3) + 0.08, sy + 0.08, max(sx2, gx + 0.3) - 0.08, sy + 0.92)
    stack("m1", "m4", gx - 0.2, sy + 0.08, gx + 0.2, sy + 0.92)
    strips.append((supply, sy + 0.08, sy + 0.92))
    if supply == "vdd":
        above = max(item_height(i)[1] for i in row["items"] if i["type"] == "mos")
        box("nwell", sx1 - 0.4, sy - 0.4, sx2 + 0.4, y0 + above - 0.5)
        box("psd", min(mos_span) - 0.18, y0 - 0.3, max(mos_span) + 0.18, y0 + above - 0.5)

# ----------------------------------------------------------------------------
# Replica caps, tank pads and common-mode taps
# ----------------------------------------------------------------------------
# xcrepp sits outside the verticals on the tp side, xcrepn mirrors it, and
# each tank pad covers its cap's plates on TopMetal2. The tap resistor hangs
# from a TopMetal1 tab on the cap's outer side, so the tank net gains only
# the tab and its via stack. tcm is only the average of the two, so it runs
# on Metal4 down the block's edge to the sense gate's channel.
k_rep = len(ROWS) - 1
k_cm = [k for k, nets in enumerate(channel_nets) if "tcm" in nets]
assert len(k_cm) == 1, "tcm must be in one channel"
cap_y = row_base[k_rep] - 0.6
plate_top = cap_y + REP_CAP["l"] - 0.21
for sign, net, gate in ((-1, "tp", "grepp"), (1, "tn", "grepn")):
    inner = gutter_edge + 3.0
    mx = -inner - REP_CAP["w"] if sign < 0 else inner
    draw_cap(REP_CAP, mx, cap_y, k_rep, net, gate, tab_side=-sign, top_pad=True)
    px1, px2 = mx - 0.6, mx + REP_CAP["w"] + 0.6
    py1, py2 = cap_y - 0.6, cap_y + REP_CAP["l"] + 0.6
    box("tm2", px1, py1, px2, py2)
    vias("tv2", mx + 0.21, cap_y + 0.21, mx + REP_CAP["w"] - 0.21, cap_y + REP_CAP["l"] - 0.21)
    label("tm2", net, (px1 + px2) / 2, (py1 + py2) / 2)

    # tap resistor under its top plate tab
    if sign < 0:
        tx = mx - 1.2 - TAB
        box("tm1", tx, plate_top - TAB, mx + 0.71, plate_top)
    else:
        tx = mx + REP_CAP["w"] + 1.2
        box("tm1", mx + REP_CAP["w"] - 0.71, plate_top - TAB, tx + TAB, plate_top)
    top_tab(tx, plate_top - TAB)
    ry = plate_top - TAB + 0.22 - CM_TAP["l"]
    foot, head = sorted(resistor(CM_TAP, tx + TAB / 2 - CM_TAP["w"] / 2, ry), key=lambda p: p[1])
    stack("m1", "m4", head[0] - 0.05, head[1], head[2] + 0.05, head[3])
    m4_pin(k_cm[0], "tcm", foot)
X_EDGE = inner + REP_CAP["w"] + 1.2 + TAB

# ----------------------------------------------------------------------------
# Risers, tracks and verticals
# ----------------------------------------------------------------------------
reach = {}
for channel, net, x, y, metal in pins:
    ty = track_y[(channel, net)]
    y1, y2 = (y, ty + 0.145) if ty > y else (ty - 0.145, y)
    box(metal, x - 0.1, y1, x + 0.1, y2)
    via = "v2" if metal == "m2" else "v3"
    vias(via, x - 0.1, ty - 0.125, x + 0.1, ty + 0.125, ex=0.005, ey=0.03)
    reach.setdefault((channel, net), []).append(x)

for net in gutter_nets:
    gx = GX[net]
    ys = []
    for k in spread[net]:
        reach.setdefault((k, net), []).append(gx)
        ty = track_y[(k, net)]
        vias("v3", gx - 0.1, ty - 0.125, gx + 0.1, ty + 0.125, ex=0.005, ey=0.03)
        ys += [ty - 0.145, ty + 0.145]
    ys += [y for s, y1, y2 in strips if s == net for y in (y1, y2)]
    box("m4", gx - 0.1, min(ys), gx + 0.1, max(ys))

top_reach = len(ROWS)
assert max(reach[(top_reach, "grepp")]) + 0.3 + 0.25 < min(reach[(top_reach, "grepn")]) - 0.3, \
    "replica gate tracks overlap"
for (channel, net), xs in reach.items():
    ty = track_y[(channel, net)]
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    if net in BOTTOM_PINS and channel == 0:
        x1, x2 = min(x1, -gutter_edge), max(x2, gutter_edge)
    box("m3", x1, ty - 0.125, x2, ty + 0.125)

# pins on the edge tracks
for k, names in ((0, BOTTOM_PINS), (len(ROWS), TOP_PINS)):
    for net in names:
        label("m3", net, 0.0, track_y[(k, net)])

ly.write(OUT)
print(f"bias: {2 * X_EDGE:.2f} x {Y_TOP:.2f} um, rows at {row_base}")
