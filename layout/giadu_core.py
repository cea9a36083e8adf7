import os
import sys

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  registers the SG13_dev library
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PRIMITIVES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# DEVICE SIZES, um
# These must follow cells/*.sp, since LVS compares every size to 1%.
SIZES = {
    "CA": 7.99, "CB": 6.53, "CD": 40.0,
    "rx1": {"n": 6, "cc": 8.95, "rb": 10.22},
    "rx2": {"n": 4, "cc": 10.56, "rs": 13.0, "ct": 6.11, "rb": 15.48},
    "tx1": {"n": 4, "cc": 6.9, "rs": 16.5, "ct": 5.38, "rb": 15.48},
    "tx2": {"n": 12, "cc": 10.87, "rs": 16.5, "ct": 19.34, "rb": 4.98},
}
RB_W = 0.5       # bias resistor width
RS_L = 0.5       # series resistor length

# FLOORPLAN, um
CORE = 200.0
PITCH = 7.2                          # npn13G2 centre to centre
ROW_RX = 192.0                       # RX1 and RX2
ROW_TX1 = 175.0
ROW_TX2 = (177.0, 162.0)             # TX2 in two rows of six
BAR_W = 5.0
BAR_A, BAR_M, BAR_B = 13.0, 107.0, 171.0
BUS = (150.0, 153.0)                 # VSS on Metal3
DECAP_Y = 106.0
DECAP_X = (8.0, 56.0, 104.0, 152.0)
BIAS_ORIGIN = (5.0, 2.0)
PORT_BAND = 84.0                     # first routing track above the bias block
TRACK = 2.0

# LAYERS
LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = {                             # cut above each metal: size, space, enclosure
    "M1": ("V1", 0.19, 0.29, 0.06), "M2": ("V2", 0.19, 0.29, 0.06),
    "M3": ("V3", 0.19, 0.29, 0.06), "M4": ("V4", 0.19, 0.29, 0.06),
    "M5": ("TV1", 0.42, 0.42, 0.42), "TM1": ("TV2", 0.9, 1.06, 0.5),
}
MIN_WIDTH = {"TM1": 1.64, "TM2": 2.0}


# DRAWING HELPERS
def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, metal, x1, y1, x2, y2):
    number, datatype = LAYERS[metal]
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(number, datatype)).insert(box)
    return box


def cuts(cell, x1, y1, x2, y2, metal):
    name, size, space, enclosure = CUTS[metal]
    nx = int((x2 - x1 - 2 * enclosure + space) // (size + space))
    ny = int((y2 - y1 - 2 * enclosure + space) // (size + space))
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {name} in ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * (size + space))
            y = snap(y0 + j * (size + space))
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        grow = max(0.0, (MIN_WIDTH.get(metal, 0.0) - min(x2 - x1, y2 - y1)) / 2)
        rect(cell, metal, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for metal in levels[:-1]:
        cuts(cell, x1, y1, x2, y2, metal)


def label(cell, metal, x, y, text):
    number, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(number, 2)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# DEVICES
class Kit:
    def __init__(self, layout):
        self.layout = layout
        source = db.Layout()
        source.read(PRIMITIVES)
        self.npn = layout.create_cell("npn13G2")
        self.npn.copy_tree(source.cell("npn13G2"))
        self.variants = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.variants[key]


def place(cell, child, x, y, angle=0):
    trans = db.DCplxTrans(1.0, angle, False, snap(x), snap(y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def boxes(child, trans, metal, purpose=None):
    """Merged boxes of one layer of a placed child, in the parent's frame."""
    layout = child.layout()
    number, datatype = LAYERS[metal]
    index = layout.find_layer(number, datatype if purpose is None else purpose)
    if index is None:
        return []
    region = db.Region(child.begin_shapes_rec(index)).merged()
    found = [p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def mim(kit, cell, size, x, y):
    """cap_cmim with its MIM corner at (x, y)."""
    child = kit.pcell("cmim", w=f"{size}u", l=f"{size}u")
    trans = place(cell, child, x, y)
    return {metal: boxes(child, trans, metal)[0] for metal in ("MIM", "M5", "TM1")}


def rppd_along(kit, cell, length, x_left, y):
    """Bias rppd lying along x with its left head at x_left; returns the left and right heads."""
    child = kit.pcell("rppd", w=f"{RB_W}u", l=f"{length}u", b=0)
    trans = place(cell, child, x_left + length + 0.43, y, 90)
    return boxes(child, trans, "M1", 2)


def rppd_upright(kit, cell, width, x_left, yc):
    """Series rppd standing along y, centred on yc; returns the left and right heads."""
    child = kit.pcell("rppd", w=f"{width}u", l=f"{RS_L}u", b=0)
    trans = place(cell, child, x_left + 0.93, yc - width / 2, 90)
    return boxes(child, trans, "M1", 2)


def ptap(kit, cell, x, y):
    place(cell, kit.pcell("ptap1", w="1u", l="1u"), x, y)
    stack(cell, x + 0.08, y + 0.08, x + 0.92, y + 0.92, "M1", "M3")


# npn13G2 terminals about its origin
NPN_E = (-0.925, -0.785, 0.925, 0.77)
NPN_HALF = 3.35


def device_row(kit, cell, x0, yc, count):
    """Single-emitter devices with their collector strap, base rail and emitter plane."""
    xs = [x0 + i * PITCH for i in range(count)]
    for x in xs:
        place(cell, kit.npn, x, yc)
        rect(cell, "M1", x - 0.925, yc + 1.01, x + 0.925, yc + 5.9)
        stack(cell, x - 0.925, yc + 3.9, x + 0.925, yc + 5.9, "M1", "TM1")
        rect(cell, "M1", x - 0.975, yc - 4.6, x + 0.975, yc - 1.02)
        cuts(cell, x - 0.975, yc - 4.6, x + 0.975, yc - 3.8, "M1")
        cuts(cell, x + NPN_E[0], yc + NPN_E[1], x + NPN_E[2], yc + NPN_E[3], "M2")
    return {
        "xs": xs, "yc": yc,
        "rail": rect(cell, "M2", xs[0] - 0.975, yc - 4.6, xs[-1] + 0.975, yc - 3.8),
        "plane": rect(cell, "M3", xs[0] - 3.2, yc - 2.9, xs[-1] + 3.2, yc + 3.4),
        "strap": rect(cell, "TM1", xs[0] - 0.925, yc + 3.9, xs[-1] + 0.925, yc + 6.4),
    }



def bias_feed(kit, cell, row, length, base_x, base_side):
    """RB just under a row's base rail; the base head climbs to the rail. Returns the line head."""
    rail = row["rail"]
    if base_side == "right":
        x_left = base_x - 0.15 - 0.56 - length
    else:
        x_left = base_x - 0.15
    left, right = rppd_along(kit, cell, length, x_left, rail.bottom - 1.0)
    base, line = (right, left) if base_side == "right" else (left, right)
    x = base.center().x
    rect(cell, "M1", x - 0.25, base.bottom, x + 0.25, rail.top)
    rect(cell, "M2", min(x - 0.25, rail.left), rail.bottom, max(x + 0.25, rail.right), rail.top)
    cuts(cell, x - 0.25, rail.bottom, x + 0.25, rail.top, "M1")
    x = line.center().x
    stack(cell, x - 0.3, line.bottom, x + 0.3, line.top, "M1", "M4")
    return db.DPoint(x, line.center().y)


def cap_to_bar(cell, plate, bar_x, y1, y2):
    """TopMetal1 tab from a cap's top plate across to a node bar."""
    if bar_x < plate.left:
        rect(cell, "TM1", bar_x, y1, plate.left + 1.0, y2)
    else:
        rect(cell, "TM1", plate.right - 1.0, y1, bar_x, y2)


def ground_tab(cell, x, y_top):
    """Metal5 strap from a grounded plate down to the VSS bus."""
    rect(cell, "M5", x - 0.8, BUS[0] + 0.2, x + 0.8, y_top)
    stack(cell, x - 0.8, BUS[0] + 0.2, x + 0.8, BUS[1] - 0.2, "M3", "M5")


# RF SECTION
def draw_rf(kit, top):
    heads = {}
    bar_top = CORE

    # ANT PORT AND CA
    ca = mim(kit, top, SIZES["CA"], 2.5, 188.0 - SIZES["CA"] / 2)
    rect(top, "TM1", 0.0, 186.0, ca["TM1"].left + 1.0, 190.0)
    label(top, "TM1", 0.5, 188.0, "ANT")
    rect(top, "M5", ca["M5"].right - 0.5, 184.5, BAR_A + BAR_W - 0.3, 191.5)
    stack(top, BAR_A + 0.3, 184.5, BAR_A + BAR_W - 0.3, 191.5, "M5", "TM1")

    # RX1, A TO M
    stage = SIZES["rx1"]
    yc = ROW_RX
    cc = mim(kit, top, stage["cc"], BAR_A + BAR_W + 1.6, yc - stage["cc"] / 2)
    cap_to_bar(top, cc["TM1"], BAR_A + BAR_W - 0.5, yc - 3.0, yc + 3.0)
    base_x = cc["MIM"].right + 0.6
    stack(top, base_x, yc - 4.6, base_x + 1.6, yc - 3.0, "M2", "M5")
    rx1 = device_row(kit, top, base_x + 1.6 + 0.3 + NPN_HALF, yc, stage["n"])
    rect(top, "M2", base_x, yc - 4.6, rx1["rail"].left, yc - 3.8)
    strap = rx1["strap"]
    rect(top, "TM1", strap.right, strap.bottom, BAR_M + 0.5, strap.top)
    heads["rx1"] = bias_feed(kit, top, rx1, stage["rb"], 65.1 + 0.56 + stage["rb"], "right")
    fingers = [rx1["xs"][i] + PITCH / 2 for i in (0, 2, 4) if i + 1 < stage["n"]]
    for x in fingers:
        rect(top, "M3", x - 1.8, rx1["plane"].top - 0.2, x + 1.8, CORE)
    rect(top, "M3", fingers[0] - 1.8, CORE - 1.0, fingers[-1] + 1.8, CORE)
    label(top, "M3", (fingers[0] + fingers[-1]) / 2, CORE - 0.5, "E1")

    # TX2, M TO A
    stage = SIZES["tx2"]
    rows = [device_row(kit, top, BAR_A + BAR_W + 0.6 + NPN_HALF, yc, stage["n"] // 2) for yc in ROW_TX2]
    for row in rows:
        strap = row["strap"]
        rect(top, "TM1", BAR_A, strap.bottom, strap.left, strap.top)
        plane = row["plane"]
        rect(top, "M3", plane.left, BUS[0], plane.left + 1.6, plane.top)
    spine = rows[0]["xs"][-1] + NPN_HALF + 0.65
    for row in rows:
        rail = row["rail"]
        rect(top, "M2", rail.right, rail.bottom, spine + 0.8, rail.top)
    rect(top, "M2", spine, rows[1]["rail"].bottom, spine + 0.8, rows[0]["rail"].top)
    mid = sum(ROW_TX2) / 2
    ct = mim(kit, top, stage["ct"], spine + 5.2, mid - stage["ct"] / 2)
    stack(top, spine - 0.4, mid - 0.8, spine + 1.2, mid + 0.8, "M2", "TM1")
    rect(top, "TM1", spine - 0.4, mid - 0.8, ct["TM1"].left + 1.0, mid + 0.8)
    ground_tab(top, ct["MIM"].left + 5.0, ct["M5"].bottom + 0.5)
    x_left = ct["M5"].right + 1.5
    left, right = rppd_upright(kit, top, stage["rs"], x_left, mid)
    stack(top, left.right - 1.5, mid - 0.8, left.right, mid + 0.8, "M1", "TM1")
    rect(top, "TM1", ct["TM1"].right - 1.0, mid - 0.8, left.right, mid + 0.8)
    stack(top, right.left, mid - 0.8, right.left + 1.5, mid + 0.8, "M1", "M5")
    cc = mim(kit, top, stage["cc"], right.left + 1.5 + 0.6, mid - stage["cc"] / 2)
    rect(top, "M5", right.left + 1.0, mid - 0.8, cc["M5"].left + 0.5, mid + 0.8)
    cap_to_bar(top, cc["TM1"], BAR_M + 0.5, mid - 3.0, mid + 3.0)
    m_bottom = mid - 3.0
    heads["tx2"] = bias_feed(kit, top, rows[1], stage["rb"], rows[1]["xs"][3] + PITCH / 2, "right")
    a_bottom = rows[1]["strap"].bottom

    # RX2, M TO B
    stage = SIZES["rx2"]
    yc = ROW_RX
    cc = mim(kit, top, stage["cc"], BAR_M + BAR_W + 1.0, yc - stage["cc"] / 2)
    cap_to_bar(top, cc["TM1"], BAR_M + BAR_W - 0.5, yc - 3.0, yc + 3.0)
    x_left = cc["M5"].right + 1.2
    left, right = rppd_upright(kit, top, stage["rs"], x_left, yc)
    stack(top, left.right - 1.5, yc - 0.8, left.right, yc + 0.8, "M1", "M5")
    rect(top, "M5", cc["M5"].right - 0.5, yc - 0.8, left.right - 1.0, yc + 0.8)
    base_box = (right.left, yc - 4.6, right.left + 1.5, yc - 1.6)
    stack(top, *base_box, "M1", "TM1")
    ct = mim(kit, top, stage["ct"], base_box[2] + 1.0, yc - stage["ct"] / 2)
    rect(top, "TM1", base_box[0], base_box[1], ct["TM1"].left + 1.0, base_box[3])
    rx2 = device_row(kit, top, ct["M5"].right + 0.5 + NPN_HALF, yc, stage["n"])
    rect(top, "M2", base_box[0], yc - 4.6, rx2["rail"].left, yc - 3.8)
    strap = rx2["strap"]
    rect(top, "TM1", strap.right, strap.bottom, BAR_B + 0.5, strap.top)
    plane = rx2["plane"]
    rect(top, "M5", ct["M5"].right - 0.3, yc - 2.0, plane.left + 1.5, yc + 2.0)
    rect(top, "M3", ct["M5"].right - 0.3, yc - 2.0, plane.left, yc + 2.0)
    stack(top, ct["M5"].right + 0.1, yc - 2.0, plane.left + 1.5, yc + 2.0, "M3", "M5")
    ct_rx2 = ct
    heads["rx2"] = bias_feed(kit, top, rx2, stage["rb"], rx2["xs"][2] + PITCH / 2, "right")

    # TX1, B TO M
    stage = SIZES["tx1"]
    yc = ROW_TX1
    tx1 = device_row(kit, top, BAR_M + BAR_W + 0.6 + NPN_HALF, yc, stage["n"])
    strap = tx1["strap"]
    rect(top, "TM1", BAR_M + 0.5, strap.bottom, strap.left, strap.top)
    plane = tx1["plane"]
    rect(top, "M3", plane.left, BUS[0], plane.left + 1.6, plane.top)
    cc = mim(kit, top, stage["cc"], BAR_B - 1.0 - stage["cc"], yc - stage["cc"] / 2)
    cap_to_bar(top, cc["TM1"], BAR_B + 0.5, yc - 2.5, yc + 2.5)
    b_bottom = yc - 2.5
    x_left = cc["M5"].left - 2.56
    left, right = rppd_upright(kit, top, stage["rs"], x_left, yc)
    stack(top, right.left, yc - 0.8, right.left + 1.5, yc + 0.8, "M1", "M5")
    rect(top, "M5", right.left + 1.0, yc - 0.8, cc["M5"].left + 0.5, yc + 0.8)
    base_box = (left.right - 1.5, yc - 4.6, left.right, yc - 1.6)
    stack(top, *base_box, "M1", "TM1")
    ct = mim(kit, top, stage["ct"], base_box[0] - 0.9 - stage["ct"], yc - stage["ct"] / 2)
    rect(top, "TM1", ct["TM1"].right - 1.0, base_box[1], base_box[2], base_box[3])
    rail = tx1["rail"]
    rect(top, "M2", rail.right, rail.bottom, base_box[2], rail.top)
    ground_tab(top, ct["MIM"].center().x, ct["M5"].bottom + 0.5)
    heads["tx1"] = bias_feed(kit, top, tx1, stage["rb"], tx1["xs"][2] + PITCH / 2, "right")
    ground_tab(top, tx1["xs"][2] + PITCH / 2, ct_rx2["M5"].bottom + 0.5)

    # TRX PORT AND CB
    cb = mim(kit, top, SIZES["CB"], BAR_B + BAR_W + 2.5, 190.0 - SIZES["CB"] / 2)
    rect(top, "TM1", cb["TM1"].right - 1.0, 188.0, CORE, 192.0)
    label(top, "TM1", CORE - 0.5, 190.0, "TRX")
    rect(top, "M5", BAR_B + 0.3, 186.5, cb["M5"].left + 0.5, 193.5)
    stack(top, BAR_B + 0.3, 186.5, BAR_B + BAR_W - 0.3, 193.5, "M5", "TM1")

    # NODE BARS
    rect(top, "TM1", BAR_A, a_bottom, BAR_A + BAR_W, bar_top)
    rect(top, "TM1", BAR_M, m_bottom, BAR_M + BAR_W, bar_top)
    rect(top, "TM1", BAR_B, b_bottom, BAR_B + BAR_W, bar_top)
    for name, x in (("A", BAR_A), ("M", BAR_M), ("B", BAR_B)):
        label(top, "TM1", x + BAR_W / 2, bar_top - 0.5, name)
    return heads


# SUPPLY SECTION
def draw_supply(kit, top):
    caps = [mim(kit, top, SIZES["CD"], x, DECAP_Y) for x in DECAP_X]
    rect(top, "TM1", 0.0, 121.0, caps[0]["TM1"].left + 1.0, 131.0)
    rect(top, "TM1", caps[-1]["TM1"].right - 1.0, 121.0, CORE, 131.0)
    for left, right in zip(caps, caps[1:]):
        rect(top, "TM1", left["TM1"].right - 1.0, 121.0, right["TM1"].left + 1.0, 131.0)
    label(top, "TM1", 0.5, 126.0, "VDD")
    for cap in caps:
        x = cap["MIM"].center().x
        rect(top, "M5", x - 1.5, cap["M5"].top - 0.5, x + 1.5, BUS[1] - 0.2)
        stack(top, x - 1.5, BUS[0] + 0.2, x + 1.5, BUS[1] - 0.2, "M3", "M5")
    rect(top, "M3", 0.0, BUS[0], CORE, BUS[1])
    label(top, "M3", 0.5, sum(BUS) / 2, "VSS")
    for x in range(3, int(CORE) - 3, 20):
        ptap(kit, top, x + 0.5, BUS[0] + 1.0)
    return caps


# BIAS PORTS
def bias_ports(bias):
    """Port name to (metal, point) from the labels of the bias cell."""
    layout = bias.layout()
    numbers = {number: metal for metal, (number, _) in LAYERS.items() if metal in METALS}
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in numbers or info.datatype not in (2, 25):
            continue
        for shape in bias.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports[text.string] = (numbers[info.layer], db.DPoint(text.x, text.y))
    return ports


def drop(cell, metal, point, target):
    """Via stack at a port point from its own metal to the target metal."""
    low, high = sorted((metal, target), key=METALS.index)
    half = {"TM1": 0.9, "TM2": 1.1}.get(high, 0.4)
    if low != high:
        stack(cell, point.x - half, point.y - half, point.x + half, point.y + half, low, high)


def route_bias(top, ports, heads, caps):
    """Port lines to the west edge, BRX and BTX star lines to each stage, supplies."""
    track = iter(PORT_BAND + TRACK * i for i in range(20))

    # CONTROL AND REFERENCE PINS
    for name in ("DIR", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF"):
        metal, point = ports[name]
        y = next(track)
        drop(top, metal, point, "M2")
        rect(top, "M2", point.x - 0.3, point.y - 0.4, point.x + 0.3, y + 0.4)
        stack(top, point.x - 0.4, y - 0.4, point.x + 0.4, y + 0.4, "M2", "M3")
        rect(top, "M3", 0.0, y - 0.3, point.x + 0.4, y + 0.3)
        label(top, "M3", 0.5, y, name)

    # BIAS LINES, one star line from the pass switch to each RB
    jog = {"rx1": 148.6, "tx2": 147.4, "tx1": 147.4, "rx2": 147.4}
    gap = {"tx2": 50.5, "rx1": 53.5, "tx1": 100.0, "rx2": 148.0}
    for port, stages, metal_band in (("BRX", ("rx1", "rx2"), "M4"), ("BTX", ("tx2", "tx1"), "M5")):
        metal, point = ports[port]
        y = next(track)
        drop(top, metal, point, "M2")
        rect(top, "M2", point.x - 0.3, point.y - 0.4, point.x + 0.3, y + 0.4)
        stack(top, point.x - 0.4, y - 0.4, point.x + 0.4, y + 0.4, "M2", metal_band)
        xs = [gap[s] for s in stages] + [point.x]
        rect(top, metal_band, min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        for name in stages:
            head, x = heads[name], gap[name]
            y_jog = jog[name]
            rect(top, metal_band, x - 0.3, y - 0.3, x + 0.3, DECAP_Y - 1.5)
            if metal_band != "M4":
                stack(top, x - 0.4, DECAP_Y - 2.3, x + 0.4, DECAP_Y - 1.5, "M4", metal_band)
            rect(top, "M4", x - 0.3, DECAP_Y - 2.3, x + 0.3, y_jog + 0.3)
            rect(top, "M4", min(x, head.x) - 0.3, y_jog - 0.3, max(x, head.x) + 0.3, y_jog + 0.3)
            rect(top, "M4", head.x - 0.3, y_jog - 0.3, head.x + 0.3, head.y)

    # SUPPLIES
    metal, point = ports["VDD"]
    drop(top, metal, point, "TM1")
    rect(top, "TM1", point.x - 1.0, point.y, point.x + 1.0, DECAP_Y + 1.0)
    metal, point = ports["VSS"]
    drop(top, metal, point, "TM2")
    rect(top, "TM2", point.x - 1.0, point.y, point.x + 1.0, BUS[1] - 0.2)
    stack(top, point.x - 1.0, BUS[0] + 0.2, point.x + 1.0, BUS[1] - 0.2, "M3", "TM2")


def stand_in_bias(layout):
    """Footprint and north-edge labels only, for floorplan trials."""
    cell = layout.create_cell("bias")
    rect(cell, "M1", 0.0, 0.0, 1.0, 1.0)
    names = ["DIR", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF", "BRX", "BTX", "VDD", "VSS"]
    for i, name in enumerate(names):
        x = 8.0 + 16.0 * i
        rect(cell, "M2", x - 0.5, 79.0, x + 0.5, 80.0)
        label(cell, "M2", x, 79.5, name)
    return cell


# ASSEMBLY
def build(path, bias_source=None):
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("giadu_core")
    bias = bias_source(layout) if bias_source else stand_in_bias(layout)
    place(top, bias, BIAS_ORIGIN[0] - bias.dbbox().left, BIAS_ORIGIN[1] - bias.dbbox().bottom)
    ports = {
        name: (metal, point + db.DVector(BIAS_ORIGIN[0] - bias.dbbox().left, BIAS_ORIGIN[1] - bias.dbbox().bottom))
        for name, (metal, point) in bias_ports(bias).items()
    }
    heads = draw_rf(kit, top)
    caps = draw_supply(kit, top)
    route_bias(top, ports, heads, caps)
    box = top.dbbox()
    print(f"giadu_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return layout


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/giadu_core.gds")
