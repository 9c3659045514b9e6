# ---------------------------------------------------------------------------
# ea_core.py   drawn error amplifier core from SG13_dev PCells
# ---------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ea_core.py

import os

import pya

GDS = "build/gds/ea_core.gds"
PNG = "doc/img/ea_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---------------------------------------------------------------------------
# Devices of ea_fc and bias_cascode
# ---------------------------------------------------------------------------
# A device named k times in ROWS is drawn as k equal units of w/k and ng/k.

DEVICES = {
    # name       type  w      l     ng  drain       gate        source      bulk
    "xtail1":   ("p",  18.0,  1.0,  2,  "tail",     "vbp_tail", "vdd",      "vdd"),
    "xtail2":   ("p",  18.0,  1.0,  2,  "tail",     "vbp_tail", "vdd",      "vdd"),
    "xin_p":    ("p",  40.0,  1.0,  4,  "comp",     "inp",      "tail",     "tail"),
    "xin_n":    ("p",  40.0,  1.0,  4,  "fold_l",   "inn",      "tail",     "tail"),
    "xsink_l1": ("n",  22.0,  4.0,  4,  "fold_l",   "vbn_sink", "vss",      "vss"),
    "xsink_l2": ("n",  22.0,  4.0,  4,  "fold_l",   "vbn_sink", "vss",      "vss"),
    "xsink_r1": ("n",  22.0,  4.0,  4,  "comp",     "vbn_sink", "vss",      "vss"),
    "xsink_r2": ("n",  22.0,  4.0,  4,  "comp",     "vbn_sink", "vss",      "vss"),
    "xsink_r3": ("n",  22.0,  4.0,  4,  "comp",     "vbn_sink", "vss",      "vss"),
    "xcas_l":   ("n",   6.5,  1.0,  1,  "shield_l", "vbn_cas",  "fold_l",   "vss"),
    "xcas_r1":  ("n",   6.5,  1.0,  1,  "shield_r", "vbn_cas",  "comp",     "vss"),
    "xcas_r2":  ("n",   6.5,  1.0,  1,  "shield_r", "vbn_cas",  "comp",     "vss"),
    "xshd_l":   ("n",  20.0,  0.5,  2,  "diode",    "vbp_cas",  "shield_l", "vss"),
    "xshd_r1":  ("n",  20.0,  0.5,  2,  "out",      "vbp_cas",  "shield_r", "vss"),
    "xshd_r2":  ("n",  20.0,  0.5,  2,  "out",      "vbp_cas",  "shield_r", "vss"),
    "xmir_l":   ("p",  40.0,  1.0,  4,  "mid_l",    "diode",    "vdd",      "vdd"),
    "xmir_r1":  ("p",  40.0,  1.0,  4,  "mid_r",    "diode",    "vdd",      "vdd"),
    "xmir_r2":  ("p",  40.0,  1.0,  4,  "mid_r",    "diode",    "vdd",      "vdd"),
    "xpc_l":    ("p",  80.0,  1.0,  8,  "diode",    "vbp_cas",  "mid_l",    "vdd"),
    "xpc_r1":   ("p",  80.0,  1.0,  8,  "out",      "vbp_cas",  "mid_r",    "vdd"),
    "xpc_r2":   ("p",  80.0,  1.0,  8,  "out",      "vbp_cas",  "mid_r",    "vdd"),
    "xhold_c":  ("n",   8.0,  0.5,  2,  "comp",     "amp_en_b", "vss",      "vss"),
    "xhold_f":  ("n",   2.0,  0.5,  1,  "fold_l",   "amp_en_b", "vss",      "vss"),
    "xin":      ("p",  18.0,  1.0,  2,  "vbp_tail", "vbp_tail", "vdd",      "vdd"),
    "xconn":    ("p",   4.0,  0.5,  1,  "vbp_tail", "amp_en_b", "iref",     "vdd"),
    "xsrc_a":   ("p",   9.0,  1.0,  1,  "vbn_sink", "vbp_tail", "vdd",      "vdd"),
    "xrc_a":    ("n",  3.25,  1.0,  1,  "vbn_sink", "vbn_cas",  "rep_a",    "vss"),
    "xrs_a":    ("n",  11.0,  4.0,  2,  "rep_a",    "vbn_sink", "vss",      "vss"),
    "xsrc_b":   ("p",   4.5,  1.0,  1,  "vbn_cas",  "vbp_tail", "vdd",      "vdd"),
    "xdio_b":   ("n",   1.0,  8.0,  1,  "vbn_cas",  "vbn_cas",  "vss",      "vss"),
    "xsnk_c":   ("n",   5.5,  4.0,  1,  "vbp_cas",  "vbn_sink", "vss",      "vss"),
    "xdio_c":   ("p",  20.0,  1.0,  2,  "vbp_cas",  "vbp_cas",  "rep_c",    "vdd"),
    "xrm_c":    ("p",   1.5,  1.0,  1,  "rep_c",    "vbp_cas",  "vdd",      "vdd"),
    "xpark1":   ("p",   1.0,  0.5,  1,  "vbp_tail", "amp_en",   "vdd",      "vdd"),
    "xpark2":   ("p",   1.0,  0.5,  1,  "vbp_cas",  "amp_en",   "vdd",      "vdd"),
    "xpark3":   ("n",   1.0,  0.5,  1,  "vbn_sink", "amp_en_b", "vss",      "vss"),
    "xpark4":   ("n",   1.0,  0.5,  1,  "vbn_cas",  "amp_en_b", "vss",      "vss"),
}

# ---------------------------------------------------------------------------
# Regions and rows
# ---------------------------------------------------------------------------
# Each region has its own ring of ties on its rail. The sinks run the full
# width at the bottom, and the other regions stand in two columns above them,
# stacked in the order of ROWS.

REGIONS = {
    # name        rail    column
    "sinks":     ("vss",  "full"),
    "cascodes":  ("vss",  "left"),
    "pair":      ("tail", "left"),
    "pmos":      ("vdd",  "right"),
}

# "~name" is a dummy of two fingers shaped like name's, tied to the region's
# rail. Tracks are Metal2 levels over the fingers (upper) and below the gate
# contacts (lower); level 0 of the lower ones lies on the gate contact bar.

ROWS = [
    # name         region      units
    ("sinks",      "sinks",    "xrs_a ~xsink_r1 xsink_r1 xsink_l1 xsink_r2 xsink_l2 xsink_r3 ~xsink_r1 xsnk_c",
                   {"vss": 0, "comp": 1, "fold_l": 2, "rep_a": 3, "vbp_cas": 3},
                   {"vbn_sink": 0}),
    ("cascodes",   "cascodes", "xrc_a ~xcas_l xcas_r1 xcas_l xcas_r2 ~xcas_l xhold_f xhold_c xpark3",
                   {"vss": 0, "vbn_sink": 1, "fold_l": 2, "rep_a": 2, "comp": 3, "shield_r": 4, "shield_l": 5},
                   {"vbn_cas": 0, "amp_en_b": 1}),
    ("shields",    "cascodes", "~xshd_l xshd_r1 xshd_l xshd_r2 ~xshd_l xpark4 xdio_b",
                   {"vss": 0, "shield_l": 1, "vbn_cas": 1, "shield_r": 2, "out": 3, "diode": 4},
                   {"vbp_cas": 0, "amp_en_b": 1}),
    ("pair_a",     "pair",     "~xin_p xin_p xin_n ~xin_p",
                   {"tail": 0, "comp": 1, "fold_l": 2},
                   {"inp": 0, "inn": 1}),
    ("pair_b",     "pair",     "~xin_p xin_n xin_p ~xin_p",
                   {"tail": 0, "comp": 1, "fold_l": 2},
                   {"inp": 0, "inn": 1}),
    ("cascodes_p", "pmos",     "xdio_c ~xpc_l xpc_r1 xpc_l xpc_r2 xpc_r2 xpc_l xpc_r1 ~xpc_l",
                   {"vdd": 0, "mid_r": 1, "mid_l": 2, "out": 3, "diode": 4, "rep_c": 5},
                   {"vbp_cas": 0}),
    ("mirror",     "pmos",     "xpark2 xrm_c ~xmir_l xmir_r1 xmir_l xmir_r2 xmir_r2 xmir_l xmir_r1 ~xmir_l",
                   {"vdd": 0, "vbp_cas": 1, "rep_c": 1, "mid_r": 1, "mid_l": 2},
                   {"diode": 0, "vbp_cas": 1, "amp_en": 2}),
    ("tails",      "pmos",     "~xtail1 xsrc_a xtail1 xin xtail2 xsrc_b ~xtail1 xconn xpark1",
                   {"vdd": 0, "tail": 1, "vbp_tail": 1, "vbn_sink": 2, "vbn_cas": 3, "iref": 4},
                   {"vbp_tail": 1, "amp_en_b": 2}),
]

# Metal3 trunk of each net: (region, um from its centre line), (device,
# terminal, um from that terminal) or ("gap", slot). A net in a gap slot has a
# trunk on each side of the gap between the columns, so that no track crosses
# the gap, and a Metal4 bridge joins the two.
TRUNKS = {
    "inp":      ("pair",     -0.4),
    "inn":      ("pair",      0.4),
    "comp":     ("pair",     -1.2),
    "fold_l":   ("pair",      1.2),
    "shield_r": ("cascodes", -6.0),
    "shield_l": ("cascodes", -6.8),
    "mid_r":    ("pmos",     -1.2),
    "mid_l":    ("pmos",      1.2),
    "tail":     ("gap",      0),
    "out":      ("gap",      1),
    "diode":    ("gap",      2),
    "vbp_cas":  ("gap",      3),
    "vbn_sink": ("gap",      4),
    "vbn_cas":  ("gap",      5),
    "amp_en_b": ("gap",      6),
    "rep_a":    ("xrc_a",  "s",  0.0),
    "rep_c":    ("xrm_c",  "d",  0.0),
    "vbp_tail": ("xconn",  "d",  0.4),
    "iref":     ("xconn",  "s", -0.3),
    "amp_en":   ("xpark1", "g",  0.0),
}

# signal ports run up to the top edge on their trunks
PORTS = ["iref", "amp_en", "amp_en_b", "inp", "inn", "out", "comp"]

# ---------------------------------------------------------------------------
# Rules and pitches (um)
# ---------------------------------------------------------------------------

GAP        = 0.60    # between units in a row
TIE        = 1.00    # tie width, 1 um for NBL.a
CORNER     = 0.30    # gap between ring sides
CLEAR      = 1.20    # ring to the nearest device
PITCH      = 0.60    # Metal2 track pitch
TRACK      = 0.30    # Metal2 track and Metal3 trunk width
UPPER0     = 0.25    # centre of the first upper track above the active
BAR_LO     = -0.62   # gate contact bar, below the active
BAR_HI     = -0.32
ROW_GAP    = 0.50
REGION_GAP = 1.00    # NWell to ptap
WELL_GAP   = 3.80    # between wells on different nets, for nBuLay (NBL.c)
COLUMN_GAP = 6.00    # holds the trunks that cross between columns
VIA        = 0.19
CONT       = 0.16

L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m1_pin": (8, 2), "m1_text": (8, 25), "m3_pin": (30, 2), "m3_text": (30, 25),
}

# ---------------------------------------------------------------------------
# Layout and PCells
# ---------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ea_core")
layers = {key: layout.layer(*value) for key, value in L.items()}
pcells = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(layers[layer]).insert(pya.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def um(value):
    return f"{round(value, 4):g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: um(v) if k != "ng" else v for k, v in params.items()})
        strips, fingers = (sorted((s.dbox for s in cell.each_shape(layers[layer])), key=lambda b: b.left)
                           for layer in ("m1", "poly"))
        pcells[key] = (cell, strips, fingers, pya.Region(cell.begin_shapes_rec(layers["activ"])).bbox())
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------


class Unit:
    def __init__(self, token, region):
        name = token.lstrip("~")
        kind, w, l, ng, drain, gate, source, bulk = DEVICES[name]
        if token.startswith("~"):
            self.name, self.ng, self.w = None, 2, 2 * w / ng
            drain = gate = source = REGIONS[region][0]
        else:
            count = sum(row[2].split().count(name) for row in ROWS)
            if ng % count or bulk != ("vss" if kind == "n" else REGIONS[region][0]):
                raise SystemExit(f"{name}: {count} units of ng={ng} or bulk {bulk} in region {region}")
            self.name, self.ng, self.w = name, ng // count, w / count
        self.kind, self.l, self.gate = kind, l, gate
        self.nets = [source if i % 2 == 0 else drain for i in range(self.ng + 1)]
        cell, self.strips, self.fingers, activ = pcell("nmosHV" if kind == "n" else "pmosHV",
                                                       w=self.w, l=l, ng=self.ng)
        self.cell, self.width, self.height = cell, activ.width() * layout.dbu, activ.height() * layout.dbu

    def place(self, x, y):
        self.x, self.y = x, y
        place(self.cell, x, y)
        self.strip_x = [x + s.center().x for s in self.strips]
        self.poly_x = (x + self.fingers[0].left, x + self.fingers[-1].right)
        self.gate_x = [x + f.center().x for f in self.fingers]

    def anchor(self, terminal):
        if terminal == "g":
            return sum(self.poly_x) / 2
        net = {"d": DEVICES[self.name][4], "s": DEVICES[self.name][6]}[terminal]
        return self.strip_x[self.nets.index(net)]


rows = []
for name, region, tokens, upper, lower in ROWS:
    units = [Unit(token, region) for token in tokens.split()]
    depth = -BAR_LO + 0.15 + PITCH * max(lower.values(), default=0) + 0.05
    width = sum(u.width for u in units) + GAP * (len(units) - 1)
    rows.append(dict(name=name, region=region, units=units, upper=upper, lower=lower, depth=depth,
                     width=width, height=max(u.height for u in units)))

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows are stacked inside their region, centred on its centre line, each on
# its active bottom edge. The ring's outer bottom edge is local y = 0.

regions = {}
for row in rows:
    region = regions.setdefault(row["region"], dict(name=row["region"], rail=REGIONS[row["region"]][0],
                                                    column=REGIONS[row["region"]][1], rows=[], top=TIE))
    region["top"] += (ROW_GAP if region["rows"] else CLEAR) + row["depth"]
    row["local_y"] = region["top"] = snap(region["top"])
    region["top"] += row["height"]
    region["rows"].append(row)

for region in regions.values():
    half = snap(max(row["width"] for row in region["rows"]) / 2 + CLEAR)
    region["inner"] = (-half, TIE, half, snap(region["top"] + CLEAR))
    region["size"] = (2 * (half + CORNER + TIE), region["inner"][3] + TIE)


def spacing(below, above):
    wells = {below["rail"], above["rail"]} - {"vss"}
    return WELL_GAP if len(wells) == 2 else REGION_GAP


def column(name):
    return [region for region in regions.values() if region["column"] == name]


span = {name: max(region["size"][0] for region in column(name)) for name in ("left", "right")}
total = span["left"] + COLUMN_GAP + span["right"]
centre = {"full": 0.0, "left": snap(-total / 2 + span["left"] / 2), "right": snap(total / 2 - span["right"] / 2)}
gap_x = snap(-total / 2 + span["left"] + COLUMN_GAP / 2)

base = 0.0
for region in column("full"):
    region["origin"] = (0.0, base)
    base += region["size"][1]
for name in ("left", "right"):
    y, last = base, column("full")[-1]
    for region in column(name):
        y += spacing(last, region)
        region["origin"] = (centre[name], snap(y))
        y += region["size"][1]
        last = region
if any(spacing(a, b) > COLUMN_GAP for a in column("left") for b in column("right")):
    raise SystemExit("the column gap is narrower than the well spacing")

for row in rows:
    dx, dy = regions[row["region"]]["origin"]
    row["y"] = snap(dy + row["local_y"])
    x = dx - row["width"] / 2
    for unit in row["units"]:
        unit.place(snap(x), row["y"])
        x += unit.width + GAP

first = {}
for row in rows:
    for unit in row["units"]:
        if unit.name:
            first.setdefault(unit.name, unit)

trunk_x = {}        # net -> x on the left and on the right of the gap
for net, where in TRUNKS.items():
    if where[0] == "gap":
        trunk_x[net] = (snap(gap_x - 0.4 - 0.8 * where[1]), snap(gap_x + 0.4 + 0.8 * where[1]))
    elif len(where) == 3:
        trunk_x[net] = (snap(first[where[0]].anchor(where[1]) + where[2]),) * 2
    else:
        trunk_x[net] = (snap(regions[where[0]]["origin"][0] + where[1]),) * 2

# ---------------------------------------------------------------------------
# Rings and wells
# ---------------------------------------------------------------------------

for region in regions.values():
    dx, dy = region["origin"]
    x0, y0, x1, y1 = [snap(v + d) for v, d in zip(region["inner"], (dx, dy, dx, dy))]
    tie = "ptap1" if region["rail"] == "vss" else "ntap1"
    horizontal = pcell(tie, w=x1 - x0, l=TIE)
    vertical = pcell(tie, w=TIE, l=y1 - y0 + 2 * TIE)
    place(horizontal[0], x0, y0 - TIE)
    place(horizontal[0], x0, y1)
    place(vertical[0], x0 - CORNER - TIE, y0 - TIE)
    place(vertical[0], x1 + CORNER, y0 - TIE)
    m1_h, m1_v = horizontal[1][0], vertical[1][0]
    for strip_y in (y0 - TIE, y1):
        low, high = strip_y + m1_h.bottom, strip_y + m1_h.top
        box("m1", x0 - CORNER - TIE + m1_v.left, low, x0 + m1_h.left + 0.1, high)
        box("m1", x0 + m1_h.right - 0.1, low, x1 + CORNER + m1_v.right, high)
    if tie == "ptap1":
        for strip_y in (y0 - TIE, y1):
            box("psd", x0 - CORNER - TIE - 0.03, strip_y - 0.03, x1 + CORNER + TIE + 0.03, strip_y + TIE + 0.03)
    region["rail_x"] = x0 - CORNER - TIE / 2
    region["outer"] = (x0 - CORNER - TIE, y0 - TIE, x1 + CORNER + TIE, y1 + TIE)
    inner = (x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    box("tgo", *inner)
    if region["rail"] != "vss":
        box("psd", *inner)
        ox0, oy0, ox1, oy1 = region["outer"]
        box("nwell", ox0 - 0.62, oy0 - 0.62, ox1 + 0.62, oy1 + 0.62)
    for row in region["rows"]:
        row["rail_x"] = region["rail_x"]

# regions on one rail, one above the other, are strapped in Metal1 across the
# gap, because a join through the substrate alone does not count as a wire
for below in regions.values():
    for above in regions.values():
        x0, x1 = max(below["outer"][0], above["outer"][0]), min(below["outer"][2], above["outer"][2])
        gap = above["outer"][1] - below["outer"][3]
        if below["rail"] == above["rail"] and 0 < gap <= REGION_GAP and x1 > x0:
            box("m1", x0 + 1.0, below["outer"][3] - 0.5, x1 - 1.0, above["outer"][1] + 0.5)

top_y = max(region["outer"][3] for region in regions.values())

# ---------------------------------------------------------------------------
# Gates, strips and tracks
# ---------------------------------------------------------------------------

tracks = {}        # (row, net, upper) -> [y, xs]
segments = {}      # (net, x) -> ys of a trunk
pads = []          # (row, x) of gate via stacks, on lower level 0


def via1(x, y):
    square("m1", x, y, VIA + 0.1)
    square("via1", x, y, VIA)


def via2(x, y):
    square("via2", x, y, VIA)


for index, row in enumerate(rows):
    base, upper, lower = row["y"], row["upper"], row["lower"]
    bar_y = base + (BAR_LO + BAR_HI) / 2
    side = 1 if regions[row["region"]]["column"] == "right" else 0
    trunk = {net: x[side] for net, x in trunk_x.items()}
    row["trunk"] = trunk
    for net, level in upper.items():
        tracks[(index, net, True)] = [base + UPPER0 + PITCH * level, []]
    for net, level in lower.items():
        tracks[(index, net, False)] = [bar_y - PITCH * level, []]
    rail = tracks.get((index, REGIONS[row["region"]][0], True))
    if rail:
        via1(row["rail_x"], rail[0])
        rail[1].append(row["rail_x"])

    for unit in row["units"]:
        # gate contact bar
        x0, x1 = unit.poly_x
        box("poly", x0, base + BAR_LO, x1, base - 0.18)
        for gx in unit.gate_x:
            square("cont", gx, bar_y, CONT)
        jumpers = [sx for sx, net in zip(unit.strip_x, unit.nets) if net == unit.gate]
        m0 = min([x0] + [sx - 0.08 for sx in jumpers])
        m1 = max([x1] + [sx + 0.08 for sx in jumpers])
        box("m1", m0, base + BAR_LO, m1, base + BAR_HI)
        for sx in jumpers:
            box("m1", sx - 0.08, bar_y, sx + 0.08, base)

        gate_track = tracks.get((index, unit.gate, False))
        bar_tied = bool(gate_track) or unit.gate in trunk and x0 + 0.2 <= trunk[unit.gate] <= x1 - 0.2
        if gate_track:
            gx = (x0 + x1) / 2
            if gate_track[0] < bar_y:
                box("m1", gx - 0.145, gate_track[0] - 0.145, gx + 0.145, base + BAR_LO)
            via1(gx, gate_track[0])
            gate_track[1].append(gx)
        elif bar_tied:
            x = trunk[unit.gate]
            square("m2", x, bar_y, 0.38)
            via1(x, bar_y)
            via2(x, bar_y)
            segments.setdefault((unit.gate, x), []).append(bar_y)
            pads.append((index, x))
        elif not jumpers:
            raise SystemExit(f"{row['name']}: gate {unit.gate} of {unit.name} has no connection")

        # source and drain strips
        for sx, net in zip(unit.strip_x, unit.nets):
            if net == unit.gate and bar_tied:
                continue
            track = tracks.get((index, net, True))
            if not track:
                raise SystemExit(f"{row['name']}: no track for {net} of {unit.name or 'dummy'}")
            if track[0] > base + unit.height - 0.15:
                raise SystemExit(f"{row['name']}: track {net} is above {unit.name or 'dummy'}")
            via1(sx, track[0])
            track[1].append(sx)

spans = {}         # (row, upper, y) -> [(x0, x1, net)]
for (index, net, upper), (y, xs) in tracks.items():
    if net in trunk_x:
        x = rows[index]["trunk"][net]
        xs.append(x)
        via2(x, y)
        segments.setdefault((net, x), []).append(y)
    if not xs:
        raise SystemExit(f"{rows[index]['name']}: track {net} is unused")
    x0, x1 = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4)
    box("m2", x0, y - TRACK / 2, x1, y + TRACK / 2)
    spans.setdefault((index, upper, y), []).append((x0, x1, net))
for index, x in pads:
    key = (index, False, rows[index]["y"] + (BAR_LO + BAR_HI) / 2)
    spans.setdefault(key, []).append((x - 0.19, x + 0.19, "pad"))

# two tracks on one level of a row must stay apart
for (index, upper, y), level in spans.items():
    level.sort()
    for (_, end, net), (start, _, other) in zip(level, level[1:]):
        if start < end + 0.21:
            raise SystemExit(f"{rows[index]['name']}: {net} and {other} overlap on one level")

# ---------------------------------------------------------------------------
# Trunks, bridges and ports
# ---------------------------------------------------------------------------

bridges = sorted([max(min(segments[(net, x)]) for x in trunk_x[net]), net] for net in trunk_x
                 if all((net, x) in segments for x in trunk_x[net]) and trunk_x[net][0] != trunk_x[net][1])
level = None
for bridge in bridges:
    y, net = bridge
    y = level = y if level is None else max(y, level + 0.8)
    left, right = trunk_x[net]
    box("m4", left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
    for x in (left, right):
        square("via3", x, y, VIA)
        segments[(net, x)].append(y)

for net in PORTS:
    x = max(x for n, x in segments if n == net)
    segments[(net, x)].append(top_y)
    box("m3_pin", x - TRACK / 2, top_y - 1.0, x + TRACK / 2, top_y)
    top.shapes(layers["m3_text"]).insert(pya.DText(net, x, top_y - 0.5))

for (net, x), ys in segments.items():
    if len(ys) < 2:
        raise SystemExit(f"trunk {net} joins nothing")
    y0, y1 = min(ys) - 0.2, max(ys) + (0.0 if max(ys) == top_y else 0.2)
    y1 = max(y1, y0 + 0.6)
    box("m3", x - TRACK / 2, y0, x + TRACK / 2, y1)
for net, region in (("vss", regions["sinks"]), ("vdd", regions["pmos"])):
    x0, y0, x1, y1 = region["outer"]
    pin_y = y0 + TIE / 2 if net == "vss" else y1 - TIE / 2
    box("m1_pin", (x0 + x1) / 2 - 1.0, pin_y - 0.3, (x0 + x1) / 2 + 1.0, pin_y + 0.3)
    top.shapes(layers["m1_text"]).insert(pya.DText(net, (x0 + x1) / 2, pin_y))

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 600)

width, height = top.dbbox().width(), top.dbbox().height()
print(f"ea_core: {width:.2f} x {height:.2f} um, {sum(len(r['units']) for r in rows)} units")
