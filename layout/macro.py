# ============================================================================
# macro.py  Drawn oscillator: core, bias, varactor and buffer joined
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import snap, nm, box, vias, stack, label

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core's tank ports face the transformer at the top edge. The blocks hang
# under the core in this order, so the buffer's outputs reach the bottom edge,
# which faces the divider.
STACK     = ["bias", "varactor", "buffer"]
GAP_MIN   = 4.0      # least space between blocks
TRUNK     = 3.0      # tank trunk width, TopMetal2
TRUNK_OUT = 3.0      # trunk clearance from the widest block
SPINE     = 4.0      # supply spine width, TopMetal1
TRACK_W   = {"vdd": 1.0, "vss": 1.0}
TRACK     = 0.6      # signal track width, Metal3
PITCH     = 1.4      # track pitch in a channel
COLUMN    = 1.2      # pitch of the signal columns, Metal4
DROP      = 0.15     # half width of a Metal4 drop
EDGE_DEPTH = 2.5     # pins this close to a block edge are joined in its channel
THROUGH   = ["outp", "outn"]   # pins that go straight to the bottom edge
PIN_REACH = 6.0      # a pin is its metal within this distance of its label
STUB      = 0.6      # pin metal run on out of its block edge
EDGE      = 2.0      # macro edge beyond the outermost metal

# macro pins brought to the bottom edge on the left, in column order outward
COLUMNS   = ["en", "iref", "vtune", "b0", "b1", "b2"]

GDS = {name: f"build/{name}.gds" for name in ["core"] + STACK}
OUT = "build/auric_tank.gds"

METAL_OF = {10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "tm1", 134: "tm2"}

ly, top, L = draw.start("auric_tank")


# ----------------------------------------------------------------------------
# Blocks and their pins
# ----------------------------------------------------------------------------
# Each block is copied whole into this layout. Its own labels are dropped,
# so that the only names in the extraction are the macro's, put on metal
# in the top cell below.
# pins that the macro joins to another net
ALIAS = {("bias", "vfb"): "vbn", ("buffer", "inp"): "tp", ("buffer", "inn"): "tn"}


def load(name):
    source = db.Layout()
    source.read(GDS[name])
    cell = ly.create_cell(name)
    cell.copy_tree(source.top_cell())
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25 or info.layer not in METAL_OF:
            continue
        metal = source.find_layer(info.layer, 0)
        region = db.Region(source.top_cell().begin_shapes_rec(metal)).merged()
        for shape in source.top_cell().shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            piece = region.interacting(db.Region(point))
            assert not piece.is_empty(), f"{name}: label {shape.text.string} off metal"
            # the pin is the part of its net's metal near the label
            window = point.enlarged(nm(PIN_REACH), nm(PIN_REACH))
            b = (piece & db.Region(window)).bbox()
            net = ALIAS.get((name, shape.text.string), shape.text.string)
            pins.setdefault(net, []).append(
                dict(metal=METAL_OF[info.layer], x1=b.left / 1000, y1=b.bottom / 1000,
                     x2=b.right / 1000, y2=b.top / 1000,
                     x=shape.text.x / 1000, y=shape.text.y / 1000))
    for index in ly.layer_indexes():
        if ly.get_info(index).datatype == 25:
            cell.shapes(index).clear()
    bbox = source.top_cell().dbbox()
    m4 = db.Region(source.top_cell().begin_shapes_rec(source.find_layer(50, 0))).merged()
    return dict(cell=cell, pins=pins, bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top), m4=m4)


blocks = {name: load(name) for name in ["core"] + STACK}


def pin(block, net, index=0):
    return blocks[block]["pins"][net][index]


def shifted(p, dy):
    q = dict(p)
    for key in ("y1", "y2", "y"):
        q[key] += dy
    return q


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The core keeps its own origin. Each block is centred on the tank's centre
# line and lowered under the one above by the height of the channel between
# them. A last channel under the buffer takes its supplies and enable.
def edge_pins(block, side):
    # pins whose metal reaches the block's top or bottom edge, and Metal3
    # tracks that run along it a little inside
    x1, y1, x2, y2 = blocks[block]["bbox"]
    found = []
    for net, plist in blocks[block]["pins"].items():
        for p in plist:
            if p["metal"] not in ("m3", "m4"):
                continue
            depth = p["y1"] - y1 if side == "bottom" else y2 - p["y2"]
            if depth < 0.05:
                found.append((net, dict(p, side=side, inside=False)))
            elif depth < EDGE_DEPTH and p["metal"] == "m3":
                found.append((net, dict(p, side=side, inside=True)))
    return found


def channel_nets(above, below):
    nets = []
    for block, side in ((above, "bottom"), (below, "top")):
        if block is None:
            continue
        for net, p in edge_pins(block, side):
            if net not in nets and net not in THROUGH:
                nets.append(net)
    if "vbn" in nets:
        nets.remove("vbn")
        nets.insert(0, "vbn")
    return nets


order = ["core"] + STACK
offset = {"core": 0.0}
channels = []
y_bottom = blocks["core"]["bbox"][1]
for above, below in zip(order, order[1:] + [None]):
    nets = channel_nets(above, below)
    height = max(GAP_MIN, PITCH * (len(nets) + 1) + 1.0)
    channels.append(dict(above=above, below=below, nets=nets,
                         y_top=y_bottom, y_bottom=y_bottom - height))
    if below is None:
        y_bottom -= height
        break
    offset[below] = y_bottom - height - blocks[below]["bbox"][3]
    y_bottom = offset[below] + blocks[below]["bbox"][1]

for name in order:
    top.insert(db.CellInstArray(blocks[name]["cell"].cell_index(),
                                db.Trans(0, False, 0, nm(offset[name]))))

placed = {name: {net: [shifted(p, offset[name]) for p in plist]
                 for net, plist in blocks[name]["pins"].items()} for name in order}

half_width = max(max(-blocks[b]["bbox"][0], blocks[b]["bbox"][2]) for b in STACK)
X_TRUNK = snap(half_width + TRUNK_OUT + TRUNK / 2)
X_SPINE = snap(X_TRUNK + TRUNK / 2 + 2.0 + SPINE / 2)
column_x = {net: snap(-(X_SPINE + SPINE / 2 + 1.5 + k * COLUMN)) for k, net in enumerate(COLUMNS)}
y_floor = y_bottom - EDGE

# ----------------------------------------------------------------------------
# Tank trunks
# ----------------------------------------------------------------------------
# tp on the left and tn on the right, mirror images. The core's bus ends
# jog out to the trunk in the first channel, and each block's edge pad
# meets it level.
first = channels[0]
jog_y = (first["y_top"] - 0.5 - TRUNK, first["y_top"] - 0.5)
for sign, net in ((-1, "tp"), (1, "tn")):
    core_pin = [p for p in placed["core"][net] if p["y1"] < 10.0][0]
    box("tm2", core_pin["x1"], jog_y[0], core_pin["x2"], core_pin["y1"] + 0.5)
    box("tm2", min(core_pin["x"], sign * X_TRUNK), jog_y[0], max(core_pin["x"], sign * X_TRUNK), jog_y[1])
    lowest = jog_y[0]
    for block in STACK:
        for p in placed[block][net]:
            if p["metal"] != "tm2":
                continue
            inner = p["x2"] if sign < 0 else p["x1"]
            box("tm2", min(inner, sign * X_TRUNK), p["y1"], max(inner, sign * X_TRUNK), p["y2"])
            lowest = min(lowest, p["y1"])
    box("tm2", sign * X_TRUNK - TRUNK / 2, lowest, sign * X_TRUNK + TRUNK / 2, jog_y[1])

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Horizontal runs are Metal3 and vertical ones Metal4, so no two nets meet.
# vdd runs left and vss right to their TopMetal1 spines; every other net
# runs left to its Metal4 column, or to its partner pin in the channel.
spine_x = {"vdd": -X_SPINE, "vss": X_SPINE}
column_span = {}
spine_span = {"vdd": [], "vss": []}
used_x = {}


def drop_x(block, p, y_from=None, y_to=None):
    # The drop sits on the pin's metal, as near its label as it fits, clear
    # of the other drops and, inside the block, of the block's own Metal4.
    dy = offset[block]
    x = min(max(p["x"], p["x1"] + DROP), p["x2"] - DROP)
    while True:
        assert x <= p["x2"] - DROP + 1e-6, f"{block}: no room for a drop on its pin at {p['x']}"
        near = any(abs(x - other) < 2 * DROP + 0.25 for other in used_x.setdefault(block, []))
        clear = True
        if y_from is not None:
            lane = db.Box(nm(x - DROP - 0.22), nm(min(y_from, y_to) - dy - 0.22),
                          nm(x + DROP + 0.22), nm(max(y_from, y_to) - dy + 0.22))
            clear = (blocks[block]["m4"] & db.Region(lane)).is_empty()
        if not near and clear:
            break
        x += 0.1
    used_x[block].append(x)
    return snap(x)


def drop(block, p, y):
    # Metal4 from a pin to its track. A pin on the block edge runs on out of
    # it first, so nothing of the block's own wiring is touched; a track
    # just inside takes its via where the block has no Metal4.
    outward = -1 if p["side"] == "bottom" else 1
    edge = p["y1"] if outward < 0 else p["y2"]
    if p["inside"]:
        block_edge = blocks[block]["bbox"][1 if outward < 0 else 3] + offset[block]
        cx = drop_x(block, p, p["y2"] if outward < 0 else p["y1"], block_edge)
        height = p["y2"] - p["y1"]
        vias("v3", cx - DROP, p["y1"], cx + DROP, p["y2"], ex=0.055, ey=min(0.05, (height - 0.19) / 2))
        box("m4", cx - DROP, min(y, p["y1"]), cx + DROP, max(y, p["y2"]))
        return cx
    cx = drop_x(block, p)
    stub = edge + outward * STUB
    box(p["metal"], cx - DROP, min(edge, stub), cx + DROP, max(edge, stub))
    if p["metal"] == "m3":
        vias("v3", cx - DROP, min(edge, stub), cx + DROP, max(edge, stub), ex=0.055, ey=0.05)
        box("m4", cx - DROP, min(y, edge, stub), cx + DROP, max(y, edge, stub))
    else:
        box("m4", cx - DROP, min(y, edge), cx + DROP, max(y, edge))
    return cx


for channel in channels:
    for k, net in enumerate(channel["nets"]):
        width = TRACK_W.get(net, TRACK)
        y = snap(channel["y_top"] - PITCH * (k + 1))
        xs = []
        for block, side in ((channel["above"], "bottom"), (channel["below"], "top")):
            if block is None:
                continue
            for pin_net, p in edge_pins(block, side):
                if pin_net != net:
                    continue
                p = shifted(p, offset[block])
                if block == "core" and net == "vbn":
                    # the core's vbn pin is Metal3 and stays on it down to the topmost track
                    box("m3", p["x1"], y - width / 2, p["x2"], p["y2"])
                    xs.append(p["x"])
                    continue
                cx = drop(block, p, y)
                box("m4", cx - DROP, y - width / 2 - 0.05, cx + DROP, y + width / 2 + 0.05)
                vias("v3", cx - DROP, y - width / 2, cx + DROP, y + width / 2, ex=0.055, ey=0.05)
                xs.append(cx)
        if net in spine_x:
            xs += [spine_x[net] - 0.8, spine_x[net] + 0.8]
            spine_span[net].append(y)
            # m3 to m5 kept to the track's height, so the stack clears its neighbours
            x = spine_x[net]
            for metal in ("m4", "m5"):
                box(metal, x - 1.0, y - width / 2, x + 1.0, y + width / 2)
            for via in ("v3", "v4"):
                vias(via, x - 1.0, y - width / 2, x + 1.0, y + width / 2)
            vias("tv1", x - 1.0, y - width / 2, x + 1.0, y + width / 2, ex=0.1, ey=0.1)
        elif net in column_x:
            xs.append(column_x[net])
            column_span.setdefault(net, []).append(y)
            vias("v3", column_x[net] - DROP, y - width / 2, column_x[net] + DROP, y + width / 2,
                 ex=0.055, ey=0.05)
            box("m4", column_x[net] - DROP, y - width / 2 - 0.05, column_x[net] + DROP, y + width / 2 + 0.05)
        box("m3", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)

# ----------------------------------------------------------------------------
# Spines, columns and pins
# ----------------------------------------------------------------------------
for net, ys in spine_span.items():
    x = spine_x[net]
    box("tm1", x - SPINE / 2, y_floor, x + SPINE / 2, max(ys) + 1.0)
    label("tm1", net, x, y_floor + 1.0)

for net, ys in column_span.items():
    x = column_x[net]
    box("m4", x - DROP, y_floor, x + DROP, max(ys))
    label("m4", net, x, y_floor + 0.5)

# outputs straight down from the buffer to the bottom edge
for net in THROUGH:
    p = dict(placed["buffer"][net][0], side="bottom", inside=False)
    cx = drop("buffer", p, y_floor)
    label("m4", net, cx, y_floor + 0.5)

# tank ports and switch gates where the core has them
for net in ("tp", "t2", "t3", "tn"):
    p = max(placed["core"][net], key=lambda q: q["y2"])
    label("tm2", net, p["x"], p["y"])
for net in ("sw1", "sw2", "sw3"):
    p = placed["core"][net][0]
    label(p["metal"], net, p["x"], p["y"])

ly.write(OUT)
