# ============================================================================
# draw.py  Layers, via arrays and kit cells for the layout scripts
# ============================================================================
import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and via rules
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "psd": (14, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0), "tm2": (134, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0),
    "tv1": (125, 0), "tv2": (133, 0)}
ly = top = L = None
PCELLS = {}


def start(name):
    global ly, top, L
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(name)
    L = {key: ly.layer(*spec) for key, spec in LAYERS.items()}
    PCELLS.clear()
    return ly, top, L
METAL = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIA   = ["v1", "v2", "v3", "v4", "tv1", "tv2"]
# size, space, enclosure by the lower and upper metal
RULE  = {"cont": (0.16, 0.20, 0.07, 0.05), "v1": (0.19, 0.29, 0.05, 0.05),
         "v2": (0.19, 0.29, 0.05, 0.05), "v3": (0.19, 0.29, 0.05, 0.05),
         "v4": (0.19, 0.29, 0.05, 0.05), "tv1": (0.42, 0.42, 0.10, 0.42),
         "tv2": (0.90, 1.06, 0.50, 0.50)}
# Via1 to Via4 need their 0.29 um array space in one direction only (V1.b1,
# Vn.b1), so strap and spine arrays use 0.22 um along the other
DENSE = {"v1": 0.22, "v2": 0.22, "v3": 0.22, "v4": 0.22}


def snap(v):
    return round(v / 0.005) * 0.005


def nm(v):
    return int(round(snap(v) * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                       nm(max(x1, x2)), nm(max(y1, y2))))


def vias(via, x1, y1, x2, y2, ex=None, ey=None, sx=None, sy=None):
    size, space, low, high = RULE[via]
    ex = max(low, high) if ex is None else ex
    ey = ex if ey is None else ey

    def fit(a, b, e, gap):
        gap = space if gap is None else gap
        n = int((b - a - 2 * e + gap) / (size + gap) + 1e-6)
        if n < 1:
            raise ValueError(f"no room for {via} in {a:.3f}..{b:.3f}")
        start = snap(a + (b - a - n * size - (n - 1) * gap) / 2)
        return [start + i * (size + gap) for i in range(n)]

    for x in fit(min(x1, x2), max(x1, x2), ex, sx):
        for y in fit(min(y1, y2), max(y1, y2), ey, sy):
            box(via, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2, dense=False):
    a, b = METAL.index(low), METAL.index(high)
    for k in range(a, b + 1):
        box(METAL[k], x1, y1, x2, y2)
    for k in range(a, b):
        vias(VIA[k], x1, y1, x2, y2, sx=DENSE.get(VIA[k]) if dense else None)


def label(layer, text, x, y):
    spec = ly.get_info(L[layer])
    top.shapes(ly.layer(spec.layer, 25)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def um(v):
    return f"{snap(v):.3f}".rstrip("0").rstrip(".") + "u"


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def shapes(cell, layer, trans):
    region = db.Region(cell.begin_shapes_rec(L[layer])).merged()
    found = {(b.left, b.bottom, b.right, b.top) for b in
             (p.bbox().transformed(trans) for p in region.each())}
    return sorted([tuple(v / 1000 for v in b) for b in found])


def place(name, params, x, y, rotation=0):
    cell = pcell(name, params)
    trans = db.Trans(rotation, False, nm(x), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def mos(kind, w, l, ng, x, y):
    # The kit's cells leave out the contacts of such a finger.
    wf = w / ng
    if wf < 0.3 - 1e-9 and abs(wf * 100 - round(wf * 100)) > 1e-6:
        raise ValueError(f"{kind} finger of {wf:.4f} um draws no contacts")
    cell, trans = place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
    columns = shapes(cell, "m1", trans)
    gates = shapes(cell, "poly", trans)
    width = snap(w / ng)
    return dict(columns=columns, gates=gates, x=x, y=y, wf=width,
                pitch=columns[1][0] - columns[0][0])


def tap(kind, x1, y1, x2, y2):
    place(kind, {"w": um(x2 - x1), "l": um(y2 - y1)}, x1, y1)
    box("m1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


def resistor(spec, x, y, rotation=0):
    cell, trans = place("rppd", {"w": um(spec["w"]), "l": um(spec["l"]),
                                 "b": str(spec["b"])}, x, y, rotation)
    return shapes(cell, "m1", trans)
