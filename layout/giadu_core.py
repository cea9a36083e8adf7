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
    "CA": 9.0, "CB": 6.53, "CD": 40.0,
    "rx1": {"n": 6, "cc": 10.0, "rb": 10.22},
    "rx2": {"n": 4, "cc": 10.56, "rs": 9.0, "ct": 6.11, "ct_on": "base", "rb": 15.48},
    "tx1": {"n": 4, "cc": 6.9, "rs": 8.0, "ct": 7.0, "ct_on": "base", "rb": 15.48},
    "tx2": {"n": 12, "cc": 10.87, "rs": 16.5, "ct": 19.34, "ct_on": "feed", "rb": 4.98},
    "bias": {"rref": 31.23, "rfilt": 0.51, "rdly": 13.51, "cdly": 9.3, "rks": 40.0},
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
TRUNK = {"rx1": 65.1}               # x of the RX1 bias line, clear of TX2
GAP = {"tx2": 50.5, "rx1": 53.5, "tx1": 98.5, "rx2": 148.0}     # bias lines between decaps
JOG = {"tx2": 147.4, "rx1": 148.6, "tx1": 147.4, "rx2": 147.4}
VDD_LINK = (121.0, 131.0)

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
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
        least = MIN_WIDTH.get(metal, 0.0)
        gx = max(0.0, (least - (x2 - x1)) / 2)
        gy = max(0.0, (least - (y2 - y1)) / 2)
        rect(cell, metal, x1 - gx, y1 - gy, x2 + gx, y2 + gy)
    for metal in levels[:-1]:
        cuts(cell, x1, y1, x2, y2, metal)


def label(cell, metal, x, y, text, width=None, height=None):
    """Port text on the pin purpose of a metal, with a pin box when a size is given."""
    number, _ = LAYERS[metal]
    shapes = cell.shapes(cell.layout().layer(number, 2))
    if width:
        shapes.insert(db.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)))
    shapes.insert(db.DText(text, db.DTrans(snap(x), snap(y))))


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


def ptap(kit, cell, x, y, w=1.0, l=1.0):
    place(cell, kit.pcell("ptap1", w="%gu" % w, l="%gu" % l), x, y)


# npn13G2 terminals about its origin
NPN_E = (-0.925, -0.785, 0.925, 0.77)
NPN_HALF = 3.35


def device_row(kit, cell, x0, yc, count):
    """Single-emitter devices with their collector strap, base rail and emitter plane."""
    xs = [x0 + i * PITCH for i in range(count)]
    for x in xs:
        place(cell, kit.npn, x, yc)
        # The collector stack is kept narrow below Metal5, which took about 10% off
        # the A and M node capacitance.
        rect(cell, "M1", x - 0.925, yc + 1.01, x + 0.925, yc + 3.9)
        stack(cell, x - 0.45, yc + 3.9, x + 0.45, yc + 5.3, "M1", "M5")
        stack(cell, x - 0.65, yc + 3.9, x + 0.65, yc + 5.3, "M5", "TM1")
        rect(cell, "M1", x - 0.975, yc - 4.6, x + 0.975, yc - 1.02)
        cuts(cell, x - 0.975, yc - 4.6, x + 0.975, yc - 3.8, "M1")
        cuts(cell, x + NPN_E[0], yc + NPN_E[1], x + NPN_E[2], yc + NPN_E[3], "M2")
    return {
        "xs": xs, "yc": yc,
        "rail": rect(cell, "M2", xs[0] - 0.975, yc - 4.6, xs[-1] + 0.975, yc - 3.8),
        "plane": rect(cell, "M3", xs[0] - 3.2, yc - 2.9, xs[-1] + 3.2, yc + 2.2),
        "strap": rect(cell, "TM1", xs[0] - 0.925, yc + 3.9, xs[-1] + 0.925, yc + 6.4),
    }

def bias_feed(kit, cell, row, length, base_x):
    """RB just under a row's base rail, base head at base_x climbing to the rail. Returns the line head."""
    rail = row["rail"]
    line, base = rppd_along(kit, cell, length, base_x - 0.71 - length, rail.bottom - 1.0)
    x = base.center().x
    rect(cell, "M1", x - 0.25, base.bottom, x + 0.25, rail.top)
    rect(cell, "M2", min(x - 0.25, rail.left), rail.bottom, max(x + 0.25, rail.right), rail.top)
    cuts(cell, x - 0.25, rail.bottom, x + 0.25, rail.top, "M1")
    x = line.center().x
    stack(cell, x - 0.3, line.bottom, x + 0.3, line.top, "M1", "M4")
    return db.DPoint(x, line.center().y)


def cap_to_bar(cell, plate, bar_x):
    """TopMetal1 tab from a cap's top plate across to a node bar, as tall as the plate."""
    y1, y2 = plate.bottom, plate.top
    if bar_x < plate.left:
        rect(cell, "TM1", bar_x, y1, plate.left + 1.0, y2)
    else:
        rect(cell, "TM1", plate.right - 1.0, y1, bar_x, y2)


BUS_TAPS = []


def bus_tap(cell, x, half):
    """Stack from the VSS bus up to Metal5, unless another one already stands there."""
    if all(abs(x - other) > half + other_half + 0.5 for other, other_half in BUS_TAPS):
        BUS_TAPS.append((x, half))
        stack(cell, x - half, BUS[0] + 0.2, x + half, BUS[1] - 0.2, "M3", "M5")


def ground_tab(cell, x, y_top):
    """Metal5 strap from a grounded plate down to the VSS bus."""
    rect(cell, "M5", x - 0.8, BUS[0] + 0.2, x + 0.8, y_top)
    bus_tap(cell, x, 0.8)


# INPUT NETWORK
def input_network(kit, layout, name, stage, y_base):
    """CT, RS and CC of one stage in a cell of its own, running east from the base contact at x = 0.

    The row centre is y = 0 and the base rail sits at y_base. CT hangs on the base or on
    the feed, as the stage's "ct_on" says.
    """
    cell = layout.create_cell(name)
    on_base = stage["ct_on"] == "base"
    y1, y2 = min(y_base - 0.4, -0.85), max(y_base + 0.4, 0.85)
    if on_base:
        stack(cell, 0.0, y1, 1.6, y2, "M2", "M5")
        stack(cell, 0.0, -0.85, 1.6, 0.85, "M5", "TM1")
    else:
        rect(cell, "M2", 0.0, y1, 0.8, y2)
    ct = mim(kit, cell, stage["ct"], 2.5, -stage["ct"] / 2)
    x_left = ct["M5"].right + 1.5
    left, right = rppd_upright(kit, cell, stage["rs"], x_left, 0.0)

    # base side
    if on_base:
        rect(cell, "TM1", 0.0, -0.85, ct["TM1"].left + 1.0, 0.85)
        stack(cell, left.right - 1.5, -0.85, left.right, 0.85, "M1", "TM1")
        rect(cell, "TM1", ct["TM1"].right - 1.0, -0.85, left.right, 0.85)
    else:
        stack(cell, left.right - 1.5, -0.85, left.right, 0.85, "M1", "M2")
        rect(cell, "M2", 0.0, -0.4, left.right, 0.4)

    # feed side
    top_metal = "M5" if on_base else "TM1"
    stack(cell, right.left, -0.85, right.left + 1.5, 0.85, "M1", top_metal)
    if not on_base:
        rect(cell, "TM1", ct["TM1"].right - 1.0, -0.85, right.left + 1.5, 0.85)
    cc = mim(kit, cell, stage["cc"], right.left + (2.3 if on_base else 3.3), -stage["cc"] / 2)
    rect(cell, "M5", right.left + 1.0, -0.85, cc["M5"].left + 0.5, 0.85)
    return cell, {"ct": ct["M5"], "cc": cc["TM1"], "cc_mim": cc["MIM"]}


def place_network(top, cell, info, x, y, mirrored=False):
    trans = db.DCplxTrans(1.0, 180.0 if mirrored else 0.0, mirrored, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {key: box.transformed(trans) for key, box in info.items()}


def nearest_gap(row, x):
    gaps = [xd + PITCH / 2 for xd in row["xs"][:-1]]
    return min(gaps, key=lambda g: abs(g - x))


# RF SECTION
def draw_rf(kit, top):
    layout = top.layout()
    heads = {}

    # ANT PORT AND CA
    ca = mim(kit, top, SIZES["CA"], 1.6, 188.0 - SIZES["CA"] / 2)     # TM1.b clear of bar A
    rect(top, "TM1", 0.0, 186.0, ca["TM1"].left + 1.0, 190.0)
    label(top, "TM1", 0.5, 188.0, "ANT")
    rect(top, "M5", ca["M5"].right - 0.5, 184.5, BAR_A + BAR_W - 0.3, 191.5)
    stack(top, BAR_A + 0.3, 184.5, BAR_A + BAR_W - 0.3, 191.5, "M5", "TM1")

    # RX1, A TO M
    stage = SIZES["rx1"]
    yc = ROW_RX
    cc = mim(kit, top, stage["cc"], BAR_A + BAR_W + 1.6, yc - stage["cc"] / 2)
    cap_to_bar(top, cc["TM1"], BAR_A + BAR_W - 0.5)
    base_x = cc["MIM"].right + 0.6
    stack(top, base_x, yc - 4.6, base_x + 1.6, yc - 3.0, "M2", "M5")
    rx1 = device_row(kit, top, base_x + 1.6 + 0.3 + NPN_HALF, yc, stage["n"])
    rect(top, "M2", base_x, yc - 4.6, rx1["rail"].left, yc - 3.8)
    strap = rx1["strap"]
    rect(top, "TM1", strap.right, strap.bottom, BAR_M + 0.5, strap.top)
    heads["rx1"] = bias_feed(kit, top, rx1, stage["rb"], TRUNK["rx1"] + 0.56 + stage["rb"])
    # One narrow E1 lead, because every lead under the collector strap adds about 1 fF
    # between M and E1.
    x = rx1["xs"][stage["n"] // 2 - 1] + PITCH / 2
    rect(top, "M3", x - 0.5, rx1["plane"].top - 0.2, x + 0.5, CORE)
    label(top, "M3", x, CORE - 0.5, "E1")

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
    cell, info = input_network(kit, layout, "tx2_input", stage, 0.0)
    net = place_network(top, cell, info, spine, mid)
    ground_tab(top, net["ct"].center().x, net["ct"].bottom + 0.5)
    cap_to_bar(top, net["cc"], BAR_M + 0.5)
    m_bottom = mid - 3.0
    heads["tx2"] = bias_feed(kit, top, rows[1], stage["rb"], rows[1]["xs"][3] + PITCH / 2)
    a_bottom = rows[1]["strap"].bottom

    # TX1, B TO M
    stage = SIZES["tx1"]
    yc = ROW_TX1
    tx1 = device_row(kit, top, BAR_M + BAR_W + 0.6 + NPN_HALF, yc, stage["n"])
    strap = tx1["strap"]
    rect(top, "TM1", BAR_M + 0.5, strap.bottom, strap.left, strap.top)
    plane = tx1["plane"]
    rect(top, "M3", plane.left, BUS[0], plane.left + 1.6, plane.top)
    cell, info = input_network(kit, layout, "tx1_input", stage, -4.2)
    x0 = BAR_B - 1.0 - info["cc_mim"].right
    net = place_network(top, cell, info, x0, yc)
    rail = tx1["rail"]
    rect(top, "M2", rail.right, rail.bottom, x0 + 0.8, rail.top)
    ground_tab(top, net["ct"].center().x, net["ct"].bottom + 0.5)
    cap_to_bar(top, net["cc"], BAR_B + 0.5)
    b_bottom = yc - 2.5
    heads["tx1"] = bias_feed(kit, top, tx1, stage["rb"], tx1["xs"][2] + PITCH / 2)

    # RX2, M TO B
    stage = SIZES["rx2"]
    yc = ROW_RX
    cell, info = input_network(kit, layout, "rx2_input", stage, -4.2)
    x0 = BAR_M + BAR_W + 1.0 + info["cc_mim"].right
    net = place_network(top, cell, info, x0, yc, mirrored=True)
    cap_to_bar(top, net["cc"], BAR_M + BAR_W - 0.5)
    rx2 = device_row(kit, top, x0 + 0.5 + NPN_HALF, yc, stage["n"])
    rect(top, "M2", x0 - 0.8, yc - 4.6, rx2["rail"].left, yc - 3.8)
    strap = rx2["strap"]
    rect(top, "TM1", strap.right, strap.bottom, BAR_B + 0.5, strap.top)
    plane = rx2["plane"]
    ct = net["ct"]
    rect(top, "M5", ct.right - 0.3, yc + 1.5, plane.left + 1.5, yc + 3.0)
    stack(top, x0 + 0.3, yc + 1.5, plane.left + 1.5, yc + 3.0, "M3", "M5")
    ground_tab(top, nearest_gap(tx1, ct.center().x), ct.bottom + 0.5)
    heads["rx2"] = bias_feed(kit, top, rx2, stage["rb"], rx2["xs"][2] + PITCH / 2)

    # TRX PORT AND CB
    cb = mim(kit, top, SIZES["CB"], BAR_B + BAR_W + 2.5, 190.0 - SIZES["CB"] / 2)
    rect(top, "TM1", cb["TM1"].right - 1.0, 188.0, CORE, 192.0)
    label(top, "TM1", CORE - 0.5, 190.0, "TRX")
    rect(top, "M5", BAR_B + 0.3, 186.5, cb["M5"].left + 0.5, 193.5)
    stack(top, BAR_B + 0.3, 186.5, BAR_B + BAR_W - 0.3, 193.5, "M5", "TM1")

    # NODE BARS
    rect(top, "TM1", BAR_A, a_bottom, BAR_A + BAR_W, CORE)
    rect(top, "TM1", BAR_M, m_bottom, BAR_M + BAR_W, CORE)
    rect(top, "TM1", BAR_B, b_bottom, BAR_B + BAR_W, CORE)
    for name, x in (("A", BAR_A), ("M", BAR_M), ("B", BAR_B)):
        label(top, "TM1", x + BAR_W / 2, CORE - 0.5, name)
    return heads


# SUPPLY SECTION
def draw_supply(kit, top):
    caps = [mim(kit, top, SIZES["CD"], x, DECAP_Y) for x in DECAP_X]
    rect(top, "TM1", 0.0, VDD_LINK[0], CORE, VDD_LINK[1])
    label(top, "TM1", 0.5, sum(VDD_LINK) / 2, "VDD")
    for cap in caps:
        x = cap["MIM"].center().x
        while any(abs(x - tap) < 4.0 for tap, _ in BUS_TAPS):
            x += 4.0
        rect(top, "M5", x - 1.5, cap["M5"].top - 0.5, x + 1.5, BUS[1] - 0.2)
        bus_tap(top, x, 1.5)
    rect(top, "M3", 0.0, BUS[0], CORE, BUS[1])
    label(top, "M3", 0.5, sum(BUS) / 2, "VSS")
    for x in range(3, int(CORE) - 3, 20):
        ptap(kit, top, x + 0.5, BUS[0] + 1.0)
        stack(top, x + 0.58, BUS[0] + 1.08, x + 1.42, BUS[0] + 1.92, "M1", "M3")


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


def land(cell, metal, point, target):
    """Via stack at a port point from its own metal to the target metal."""
    low, high = sorted((metal, target), key=METALS.index)
    half = {"TM1": 0.9, "TM2": 1.1}.get(high, 0.4)
    if low != high:
        stack(cell, point.x - half, point.y - half, point.x + half, point.y + half, low, high)


def route_bias(top, ports, heads, bias_box):
    """Control pins to the west edge, BRX and BTX star lines to each stage, supplies."""
    tracks = iter(PORT_BAND + TRACK * i for i in range(20))

    # CONTROL AND REFERENCE PINS
    # Risers run on Metal3 and the lines on Metal4, below every bias line.
    for name in ("DIR", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF"):
        metal, point = ports[name]
        y = next(tracks)
        half = 0.6 if name == "IREF" else 0.3
        land(top, metal, point, "M3")
        rect(top, "M3", point.x - half, point.y - 0.4, point.x + half, y + 0.4)
        stack(top, point.x - max(half, 0.4), y - 0.4, point.x + max(half, 0.4), y + 0.4, "M3", "M4")
        rect(top, "M4", 0.0, y - half, point.x + 0.4, y + half)
        label(top, "M4", 0.5, y, name)

    # BIAS LINES, one star line from the pass switch to each RB
    for port, stages, band in (("BRX", ("rx1", "rx2"), "M4"), ("BTX", ("tx2", "tx1"), "M5")):
        metal, point = ports[port]
        y = next(tracks)
        land(top, metal, point, "M3")
        rect(top, "M3", point.x - 0.3, point.y - 0.4, point.x + 0.3, y + 0.4)
        stack(top, point.x - 0.4, y - 0.4, point.x + 0.4, y + 0.4, "M3", band)
        xs = [GAP[name] for name in stages] + [point.x]
        rect(top, band, min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        for name in stages:
            head, x, y_jog = heads[name], GAP[name], JOG[name]
            rect(top, band, x - 0.3, y - 0.3, x + 0.3, DECAP_Y - 1.5)
            if band != "M4":
                stack(top, x - 0.4, DECAP_Y - 2.3, x + 0.4, DECAP_Y - 1.5, "M4", band)
            rect(top, "M4", x - 0.3, DECAP_Y - 2.3, x + 0.3, y_jog + 0.3)
            rect(top, "M4", min(x, head.x) - 0.3, y_jog - 0.3, max(x, head.x) + 0.3, y_jog + 0.3)
            rect(top, "M4", head.x - 0.3, y_jog - 0.3, head.x + 0.3, head.y)

    # SUPPLIES
    # VDD drops from the decap row to the bias block's north rail. VSS reaches its
    # south rail through Metal5 straps on the west and east edges.
    metal, point = ports["VDD"]
    land(top, metal, point, "TM1")
    rect(top, "TM1", point.x - 1.0, point.y, point.x + 1.0, VDD_LINK[0] + 1.0)
    metal, point = ports["VSS"]
    for x1, x2, rail_end in ((0.3, 2.3, bias_box.left + 1.0), (CORE - 2.3, CORE - 0.3, bias_box.right - 1.0)):
        rect(top, metal, min(x1, rail_end), point.y - 0.8, max(x2, rail_end), point.y + 0.8)
        stack(top, x1, point.y - 0.8, x2, point.y + 0.8, metal, "M5")
        rect(top, "M5", x1, point.y - 0.8, x2, BUS[1] - 0.2)
        bus_tap(top, (x1 + x2) / 2, 1.0)


# BIAS BLOCK
class BiasDrawing:
    # FLOORPLAN
    WIDTH = 190.0
    HEIGHT = 80.0
    VDD_RAIL = (77.8, 80.0)
    VSS_RAIL = (0.0, 2.2)
    RAIL_PORT_Y = 1.0               # via2 landing on the south rail
    TAP_ROW_Y = 76.9                # NWell ties under the north rail

    # DAC array
    UNIT_PITCH = 3.6
    TAP_COLUMN = 2.0                # substrate ties between array columns 5 and 6
    ARRAY_X = 1.8
    ROW_Y = [14.0, 27.0, 40.0, 53.0]
    DUMMY_ROW_Y = [4.0, 66.0]
    ROW_TRACKS = ["dacgate", "VSS", "ngate", "unit_level", "gate_level",
                  "gate0", "gate1", "gate2", "gate3", "gate4", "vref"]
    SPINES = ["VSS", "dacgate", "ngate", "gate_level",
              "gate0", "gate1", "gate2", "gate3", "gate4", "vref"]
    SPINE_X = 47.1
    WEST_SPINE_X = 0.7

    # Bit of each unit, row 0 at the bottom. D is the dummy opposite bit 0.
    CENTROID_MAP = [
        "43422434",
        "44301344",
        "4431D344",
        "43422434",
    ]
    SIDE_WEST = ["diode", "diode", "replica", "dummy"]
    SIDE_EAST = ["dummy", "diode", "diode", "diode"]

    # Mirror fingers in pairs: 1 is XMP1A..D, 2 is XMP2A, 3 is XMP3
    MIRROR_PAIRS = "11211" "11211" "112" "3" "11" "11211" "11211"
    MIRROR_X = 57.0
    MIRROR_Y = 61.0
    MIRROR_FINGER_W = 15.0

    # Reference
    QREF_AT = (62.5, 47.0)
    QDAC_AT = (70.5, 47.0)
    QBASE_Y = 41.2
    EMITTER_DROP_X = 58.0
    RREF_X = 106.3
    RREF_L = SIZES["bias"]["rref"]
    RFILT_AT = (56.0, 5.0)
    RFILT_L = SIZES["bias"]["rfilt"]

    # Input mirror, fingers in pairs: i is XMPIN or XMNIN, o is XMPOUT or XMNOUT,
    # s is XMPS and f is XMNF
    INPUT_N_AT = (62.0, 4.0)
    INPUT_N_FINGER_W = 5.0
    INPUT_N_PAIRS = "iof"
    INPUT_P_AT = (75.0, 14.0)
    INPUT_P_FINGER_W = 20.0
    INPUT_P_PAIRS = "s" "ooooo" "i" "ooooooooo" "i" "ooooooooo" "i" "ooooo"
    CASCODE_P_X = (128.5, 139.0)    # XMPK, then XMPF
    CASCODE_N_X = (75.5, 84.5, 90.0)  # XMNK, XMNKD, XMNR
    RKS_AT = (137.6, 6.0)           # rotated rppd, east head at this x
    RKS_L = SIZES["bias"]["rks"]
    NOUT_Y = 5.5                    # Metal2 rows under the NMOS gate bars
    NMIRROR_Y = 7.5
    KGATE_Y = 8.0
    VCAS_Y = 10.6                   # Metal3 from XMNF to the cascode gates
    MIRROR_TOP_Y = 16.8             # Metal2 rows across the PMOS row
    PMIRROR_Y = 15.9
    KGATE_P_Y = 15.0
    MIRROR_RISER_X = 73.5           # Metal2 riser of the mirror net
    INPUT_VDD_X = 86.0              # Metal3 strap from the north rail
    IREF_DROP_X = 55.1              # Metal5 from the pin to XMNIN

    # Pass switches and logic
    PASS_Y = 74.0
    REPLICA_X = 108.0
    PASS_RX_X = 110.5
    PASS_TX_X = 117.0
    LOGIC_X = 127.5
    P_TOP = 76.0
    N_TOP = 71.0
    GATE_PAD_Y = 72.2
    OUT_VIA_Y = 73.2
    STRAP_Y = (68.0, 68.5)          # logic VSS strap on M1
    LOGIC_VSS_DROP_X = 176.0
    DELAY_RES_AT = (145.07, 55.95)  # rotated rppd, east head at this x
    DELAY_RES_L = SIZES["bias"]["rdly"]
    DELAY_CAP_AT = (158.6, 44.0)
    DELAY_CAP_SIDE = SIZES["bias"]["cdly"]

    # M4 tracks outside the array
    TRACK_Y = {
        "rfilt_dacgate": 4.72, "rfilt_ngate": 5.79, "vref_feed": 24.5, "vref_low": 51.3,
        "dirb": 55.4, "delay": 57.0,
        "gate_level": 61.4, "gate0": 62.2, "gate1": 63.0, "gate2": 63.8, "gate3": 64.6, "gate4": 65.4,
        "vref_high": 66.2, "ngate_mirror": 67.0, "trim_b": 67.0,
        "dirp": 67.8, "dirn": 68.6, "delayp": 69.4, "delayb": 70.2,
        "gate_rx": 71.0, "gate_tx": 71.8, "nand": 72.6, "BRX": 73.4, "BTX": 74.2,
    }

    def __init__(self, kit):
        self.kit = kit
        self.cell = kit.layout.create_cell("bias")
        self.tracks = {}

    # SHAPES
    def square(self, layer, x, y, size):
        half = size / 2
        rect(self.cell, layer, x - half, y - half, x + half, y + half)

    def wire(self, layer, x0, y0, x1, y1, width=0.3):
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            rect(self.cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x1 - x0) < 1e-9:
            rect(self.cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires run straight")

    def via(self, level, x, y):
        lower, upper = METALS[level - 1], METALS[level]
        self.square("V%d" % level, x, y, 0.19)
        if level == 1:
            rect(self.cell, "M1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        else:
            self.square(lower, x, y, 0.39)
        self.square(upper, x, y, 0.39)

    def tower(self, x, y, bottom, top):
        for level in range(bottom, top):
            self.via(level, x, y)

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 0.36)
        self.square("Cont", x, y, 0.16)
        self.square("M1", x, y, 0.36)

    def pin(self, net, x, y_from):
        self.wire("M3", x, y_from, x, self.HEIGHT - 0.15)
        label(self.cell, "M3", x, self.HEIGHT - 0.3, net, 0.3, 0.6)

    # DEVICES
    def mos(self, kind, x, y, w, l, ng=1):
        place(self.cell, self.kit.pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng), x, y)

    def ntap(self, x, y):
        place(self.cell, self.kit.pcell("ntap1", w="1u", l="1u"), x, y)

    def npn13g2(self, x, y):
        place(self.cell, self.kit.npn, x, y)

    # ROUTING
    def track(self, name, y, width=0.3):
        self.tracks.setdefault(name, {"y": y, "xs": [], "width": width})
        return self.tracks[name]

    def drop(self, name, x, y, jog_to=None):
        """Take the M1 point (x, y) up to M3 and along a riser to a M4 track."""
        track = self.tracks[name]
        riser_x = x
        if jog_to is None:
            self.tower(x, y, 1, 3)
        else:
            self.via(1, x, y)
            self.wire("M2", x, y, jog_to, y)
            self.via(2, jog_to, y)
            riser_x = jog_to
        if abs(track["y"] - y) > 1e-9:
            self.wire("M3", riser_x, y, riser_x, track["y"])
        self.via(3, riser_x, track["y"])
        track["xs"].append(riser_x)

    def riser(self, name, x, y_from):
        track = self.tracks[name]
        self.wire("M3", x, y_from, x, track["y"])
        self.via(3, x, track["y"])
        track["xs"].append(x)

    def draw_tracks(self):
        for track in self.tracks.values():
            if len(track["xs"]) > 1:
                self.wire("M4", min(track["xs"]), track["y"], max(track["xs"]), track["y"], track["width"])

    # RAILS
    def draw_rails(self):
        rect(self.cell, "M1", 0, self.VSS_RAIL[0], self.WIDTH, self.VSS_RAIL[1])
        rect(self.cell, "M2", 0, self.VSS_RAIL[0], self.WIDTH, 1.8)
        rect(self.cell, "M1", 0, self.VDD_RAIL[0], self.WIDTH, self.VDD_RAIL[1])
        rect(self.cell, "M2", 0, 78.2, self.WIDTH, self.VDD_RAIL[1])
        x = 1.0
        while x < self.WIDTH - 1.0:
            self.via(1, x, 0.9)
            self.via(1, x, 79.1)
            x += 2.0
        x = 2.0
        while x < self.WIDTH - 2.0:
            ptap(self.kit, self.cell, x, 0.5)
            x += 8.0
        label(self.cell, "M2", self.WIDTH / 2, 0.9, "VSS", 2.0, 1.2)
        label(self.cell, "M2", self.WIDTH / 2, 79.1, "VDD", 2.0, 1.2)

    # DAC ARRAY
    def column_x(self, column):
        return self.ARRAY_X + self.UNIT_PITCH * column + (self.TAP_COLUMN if column >= 6 else 0.0)

    def source_pad(self, x, y):
        rect(self.cell, "GatPoly", x + 0.34, y - 0.7, x + 1.34, y - 0.18)
        self.poly_contact(x + 0.84, y - 0.5)

    def short_source(self, x, y):
        rect(self.cell, "M1", x + 0.07, y - 0.68, x + 0.23, y)
        rect(self.cell, "M1", x + 1.45, y - 0.68, x + 1.61, y)
        rect(self.cell, "M1", x + 0.07, y - 0.68, x + 1.61, y - 0.32)

    def short_switch(self, x, y):
        rect(self.cell, "M1", x + 0.57, y + 10.8, x + 0.73, y + 11.48)
        rect(self.cell, "M1", x + 1.45, y + 10.8, x + 1.61, y + 11.48)
        rect(self.cell, "M1", x + 0.57, y + 11.12, x + 1.61, y + 11.48)

    def unit_cell(self, x, y, row, kind, gate_net=None):
        """One 8/1 current source with its 2/0.5 cascode switch above it."""
        self.mos("nmos", x, y, 8, 1)
        self.mos("nmos", x + 0.5, y + 8.8, 2, 0.5)
        self.source_pad(x, y)
        rect(self.cell, "GatPoly", x + 0.84, y + 10.98, x + 1.34, y + 11.5)
        self.poly_contact(x + 1.09, y + 11.3)
        if kind != "diode":
            rect(self.cell, "M1", x + 1.45, y + 8.0, x + 1.61, y + 8.8)

        def track(net):
            return "row%d_%s" % (row, net)

        def on_track(net):
            return self.tracks[track(net)]["y"]

        self.drop(track("VSS"), x + 0.15, on_track("VSS"))
        if kind == "unit":
            self.drop(track("dacgate"), x + 0.84, y - 0.5)
            self.drop(track("vref"), x + 0.65, y + 9.8, jog_to=x + 2.2)
            self.drop(track(gate_net), x + 1.09, y + 11.3, jog_to=x + 2.9)
        elif kind == "replica":
            self.drop(track("unit_level"), x + 1.53, on_track("unit_level"))
            self.drop(track("unit_level"), x + 0.84, y - 0.5)
            self.drop(track("gate_level"), x + 0.65, y + 9.8, jog_to=x + 2.2)
            self.drop(track("gate_level"), x + 1.09, y + 11.3, jog_to=x + 2.9)
        elif kind == "diode":
            self.drop(track("ngate"), x + 1.53, on_track("ngate"))
            self.drop(track("ngate"), x + 0.84, y - 0.5)
            self.short_switch(x, y)
            self.drop(track("VSS"), x + 1.09, y + 11.3, jog_to=x + 2.9)
        else:
            self.short_source(x, y)
            self.short_switch(x, y)

    def draw_array(self):
        for row, y in enumerate(self.ROW_Y):
            for k, net in enumerate(self.ROW_TRACKS):
                self.track("row%d_%s" % (row, net), y + 0.5 + 0.7 * k)

        # units, side columns and edge dummies
        for row, y in enumerate(self.ROW_Y):
            for column in range(12):
                x = self.column_x(column)
                if column in (0, 11):
                    self.unit_cell(x, y, row, "dummy")
                elif column == 1:
                    self.unit_cell(x, y, row, self.SIDE_WEST[row])
                elif column == 10:
                    self.unit_cell(x, y, row, self.SIDE_EAST[row])
                elif self.CENTROID_MAP[row][column - 2] == "D":
                    self.unit_cell(x, y, row, "dummy")
                else:
                    bit = self.CENTROID_MAP[row][column - 2]
                    self.unit_cell(x, y, row, "unit", gate_net="gate" + bit)

        # dummy rows, shorted to VSS
        for y in self.DUMMY_ROW_Y:
            for column in range(12):
                x = self.column_x(column)
                self.mos("nmos", x, y, 8, 1)
                self.source_pad(x, y)
                self.short_source(x, y)
            rect(self.cell, "M1", self.WEST_SPINE_X - 0.2, y - 0.68, self.column_x(11) + 1.61, y - 0.32)
        for column in range(12):
            x = self.column_x(column)
            rect(self.cell, "M1", x + 0.07, self.VSS_RAIL[1] - 0.1, x + 0.23, self.DUMMY_ROW_Y[0])

        # substrate ties on both edges and in the centre column
        tap_x = self.column_x(5) + self.UNIT_PITCH + 0.4
        for row, y in enumerate(self.ROW_Y):
            ptap(self.kit, self.cell, self.WEST_SPINE_X - 0.5, y + 9.0)
            self.tower(self.WEST_SPINE_X, y + 9.5, 1, 3)
            ptap(self.kit, self.cell, tap_x, y + 0.5, w=1.0, l=7.0)
            self.drop("row%d_VSS" % row, tap_x + 0.5, self.tracks["row%d_VSS" % row]["y"])
            ptap(self.kit, self.cell, self.SPINE_X - 0.5, y + 9.0)
            self.tower(self.SPINE_X, y + 9.5, 1, 3)
        self.tower(self.WEST_SPINE_X, self.DUMMY_ROW_Y[1] - 0.5, 1, 3)

        # west and centre VSS spines
        self.via(2, self.WEST_SPINE_X, self.RAIL_PORT_Y)
        self.wire("M3", self.WEST_SPINE_X, self.RAIL_PORT_Y,
                  self.WEST_SPINE_X, self.DUMMY_ROW_Y[1] - 0.5, 0.6)
        self.via(2, tap_x + 0.5, self.RAIL_PORT_Y)
        self.wire("M3", tap_x + 0.5, self.RAIL_PORT_Y,
                  tap_x + 0.5, self.tracks["row3_VSS"]["y"], 0.6)
        for row in range(4):
            name = "row%d_VSS" % row
            self.riser(name, self.WEST_SPINE_X, self.tracks[name]["y"])

        # east spines and their exits
        exits = {
            "VSS": [], "dacgate": ["rfilt_dacgate"], "ngate": ["rfilt_ngate", "ngate_mirror"],
            "gate_level": ["gate_level"], "vref": ["vref_feed", "vref_low", "vref_high"],
        }
        for k in range(5):
            exits["gate%d" % k] = ["gate%d" % k]
        for names in exits.values():
            for name in names:
                self.track(name, self.TRACK_Y[name])
        for name in ("vref_feed", "vref_low"):
            self.tracks[name]["width"] = 1.2
        for j, net in enumerate(self.SPINES):
            x = self.SPINE_X + 0.8 * j
            names = ["row%d_%s" % (row, net) for row in range(4)]
            names = [name for name in names if self.tracks[name]["xs"]] + exits[net]
            ys = [self.tracks[name]["y"] for name in names]
            low, high = min(ys), max(ys)
            if net == "VSS":
                low = self.RAIL_PORT_Y
                high = max(high, self.ROW_Y[-1] + 9.5)
                self.via(2, x, low)
            if net == "vref":
                self.vref_spine(x, names, low, high)
                continue
            self.wire("M3", x, low, x, high)
            for name in names:
                self.via(3, x, self.tracks[name]["y"])
                self.tracks[name]["xs"].append(x)

        # phase margin resistor, ngate to dacgate
        x, y = self.RFILT_AT
        place(self.cell, self.kit.pcell("rppd", w="0.5u", l="%gu" % self.RFILT_L, b=0), x, y)
        self.drop("rfilt_dacgate", x + 0.25, y - 0.28)
        self.drop("rfilt_ngate", x + 0.25, y + self.RFILT_L + 0.28)

    def vref_spine(self, x, names, low, high):
        # The spine is 2 um wide because vref carries the whole reference current.
        east = x + 1.85
        rect(self.cell, "M3", x - 0.15, low - 0.2, east, high + 0.6)
        for name in names:
            y = self.tracks[name]["y"]
            if name in ("vref_feed", "vref_low"):
                stack(self.cell, x - 0.15, y - 0.6, east, y + 0.6, "M3", "M4")
                self.tracks[name]["xs"] += [x, east - 0.6]
                continue
            for riser_x in (x, x + 1.2):
                self.via(3, riser_x, y)
                self.tracks[name]["xs"].append(riser_x)

    # PMOS MIRROR
    def draw_mirror(self):
        strip, bar_y, fingers = self.finger_row("pmos", self.MIRROR_X, self.MIRROR_Y, self.MIRROR_FINGER_W, 0.5,
                                                self.MIRROR_PAIRS, gate_below=True)
        x0, y0 = self.MIRROR_X, self.MIRROR_Y
        pitch = 0.88
        top = y0 + self.MIRROR_FINGER_W

        # sources to the rail, drains by device
        self.sources(strip, fingers, top, self.VDD_RAIL[0] + 0.1)
        for pair, device in enumerate(self.MIRROR_PAIRS):
            i = 2 + 2 * pair
            if device == "1":
                rect(self.cell, "M1", strip(i) - 0.08, bar_y, strip(i) + 0.08, y0)
            elif device == "2":
                self.drop("ngate_mirror", strip(i), self.TRACK_Y["ngate_mirror"])
            else:
                self.drop("gate_level", strip(i), self.TRACK_Y["gate_level"])

        # well and ties
        rect(self.cell, "NWell", x0 - 0.31, y0 - 0.31, x0 + pitch * fingers + 0.61, self.VDD_RAIL[1] - 1.4)
        for i in range(1, fingers, 6):
            self.ntap(strip(i) - 0.5, self.TAP_ROW_Y)
        return bar_y

    # FINGER ROWS
    def finger_row(self, kind, x0, y0, finger_w, l, pairs, gate_below):
        """Finger pairs that share a drain, with a gate bar on one side and shorted dummies at the ends."""
        fingers = 2 * len(pairs) + 2
        self.mos(kind, x0, y0, finger_w * fingers, l, fingers)
        pitch = l + 0.38
        top = y0 + finger_w
        side = 1 if gate_below else -1
        bar_edge, tie_edge = (y0, top) if gate_below else (top, y0)

        def strip(i):
            return x0 + 0.15 + pitch * i

        def finger(j):
            return x0 + 0.34 + pitch * j

        bar_y = bar_edge - 0.44 * side
        rect(self.cell, "GatPoly", finger(1), bar_edge - 0.7 * side, finger(fingers - 2) + l, bar_edge - 0.18 * side)
        for j in range(1, fingers - 1):
            self.square("Cont", finger(j) + l / 2, bar_y, 0.16)
        rect(self.cell, "M1", finger(1), bar_y - 0.18, finger(fingers - 2) + l, bar_y + 0.18)

        tie_y = tie_edge + 0.45 * side
        for j in (0, fingers - 1):
            rect(self.cell, "GatPoly", finger(j), tie_edge + 0.1 * side, finger(j) + l, tie_edge + 0.7 * side)
            self.square("Cont", finger(j) + l / 2, tie_y, 0.16)
            rect(self.cell, "M1", strip(j) - 0.08, tie_y - 0.18, strip(j + 1) + 0.08, tie_y + 0.18)
        return strip, bar_y, fingers

    def tie_ends(self, strip, fingers, edge, side):
        """Join the end strips to their dummy ties where no source strap crosses them."""
        tie_y = edge + 0.45 * side
        for i in (0, 1, fingers - 1, fingers):
            rect(self.cell, "M1", strip(i) - 0.08, min(edge, tie_y), strip(i) + 0.08, max(edge, tie_y))

    def sources(self, strip, fingers, y0, y1):
        for i in range(fingers + 1):
            if i % 2 == 1 or i in (0, fingers):
                rect(self.cell, "M1", strip(i) - 0.08, y0, strip(i) + 0.08, y1)

    # INPUT MIRROR
    def draw_input_mirror(self):
        # NMOS row on the pin, sources to the south rail
        x0, y0 = self.INPUT_N_AT
        top = y0 + self.INPUT_N_FINGER_W
        strip, _, fingers = self.finger_row("nmos", x0, y0, self.INPUT_N_FINGER_W, 1.0, self.INPUT_N_PAIRS, False)
        self.sources(strip, fingers, self.VSS_RAIL[1] - 0.1, y0)
        pin_x = strip(2)
        rect(self.cell, "M1", pin_x - 0.08, top, pin_x + 0.08, top + 1.75)
        stack(self.cell, pin_x - 0.4, top + 0.95, pin_x + 0.4, top + 1.75, "M1", "M5")
        self.iref_pin(pin_x, top + 1.35)
        nout = [strip(4)]
        vcas_x = strip(6)
        self.tower(vcas_x, 7.0, 1, 3)
        self.wire("M3", vcas_x, 7.0, vcas_x, self.VCAS_Y)

        # NMOS cascode rows: XMNK, then the XMNKD and XMNR diodes
        k_x, kd_x, r_x = self.CASCODE_N_X
        strip, k_bar_y, fingers = self.finger_row("nmos", k_x, y0, self.INPUT_N_FINGER_W, 0.5, "kkk", False)
        self.tie_ends(strip, fingers, y0, -1)
        nout += [strip(i) for i in (1, 3, 5, 7)]
        n_mirror = [strip(i) for i in (2, 4, 6)]
        kgate_x = strip(2) + 0.1
        k_bar_end = k_x + 0.34 + 0.88 * (fingers - 2) + 0.5
        strip, _, fingers = self.finger_row("nmos", kd_x, y0, self.INPUT_N_FINGER_W, 0.5, "d", False)
        self.tie_ends(strip, fingers, y0, -1)
        rect(self.cell, "M1", strip(2) - 0.08, top, strip(2) + 0.08, k_bar_y)
        rect(self.cell, "M1", k_bar_end, k_bar_y - 0.18, kd_x + 1.22, k_bar_y + 0.18)
        nrep = [strip(1), strip(3)]
        kgate = [strip(2)]
        strip, r_bar_y, fingers = self.finger_row("nmos", r_x, y0, self.INPUT_N_FINGER_W, 1.0, "r", False)
        self.sources(strip, fingers, self.VSS_RAIL[1] - 0.1, y0)
        rect(self.cell, "M1", strip(2) - 0.08, top, strip(2) + 0.08, r_bar_y)
        nrep.append(strip(2))

        for xs, y in ((nout, self.NOUT_Y), (nrep, self.NOUT_Y), (n_mirror, self.NMIRROR_Y)):
            for x in xs:
                self.via(1, x, y)
        self.wire("M2", nout[0], self.NOUT_Y, nout[-1], self.NOUT_Y)
        self.wire("M2", nrep[0], self.NOUT_Y, nrep[-1], self.NOUT_Y)
        self.wire("M2", self.MIRROR_RISER_X, self.NMIRROR_Y, n_mirror[-1], self.NMIRROR_Y)

        # start-up resistor, VDD to kgate
        east_x, y = self.RKS_AT
        place(self.cell, self.kit.pcell("rppd", w="0.5u", l="%gu" % self.RKS_L, b=0), east_x - 0.28, y, 90)
        west_x = east_x - self.RKS_L - 0.56
        self.via(1, kgate[0], self.KGATE_Y)
        self.via(1, west_x, y + 0.25)
        self.wire("M2", kgate[0], self.KGATE_Y, west_x, self.KGATE_Y)
        self.wire("M2", west_x, self.KGATE_Y, west_x, y + 0.25)

        # PMOS row, XMPIN spread through XMPOUT
        x0, y0 = self.INPUT_P_AT
        top = y0 + self.INPUT_P_FINGER_W
        strip, p_bar_y, fingers = self.finger_row("pmos", x0, y0, self.INPUT_P_FINGER_W, 0.4,
                                                  self.INPUT_P_PAIRS, True)
        rect(self.cell, "M1", self.MIRROR_RISER_X - 0.3, p_bar_y - 0.18, x0 + 1.2, p_bar_y + 0.18)
        self.via(1, self.MIRROR_RISER_X, p_bar_y)
        rail = (top + 1.0, top + 2.4)
        self.sources(strip, fingers, top, rail[0])
        drains = {"i": [], "o": [], "s": []}
        for pair, device in enumerate(self.INPUT_P_PAIRS):
            drains[device].append(strip(2 + 2 * pair))

        # XMPS drain down to the XMNK gate bar
        s_x = drains["s"][0]
        self.via(1, s_x, self.KGATE_P_Y)
        self.wire("M2", s_x, self.KGATE_P_Y, kgate_x, self.KGATE_P_Y)
        self.wire("M2", kgate_x, self.KGATE_P_Y, kgate_x, k_bar_y)
        self.via(1, kgate_x, k_bar_y)

        # cascode rows, XMPK beside XMPIN and XMPF beyond it, gates on one bar
        k_x, f_x = self.CASCODE_P_X
        k_strip, _, k_fingers = self.finger_row("pmos", k_x, y0, self.INPUT_P_FINGER_W, 0.4, "kkkk", True)
        f_strip, _, f_fingers = self.finger_row("pmos", f_x, y0, self.INPUT_P_FINGER_W, 0.4, "ffff", True)
        self.tie_ends(k_strip, k_fingers, top, 1)
        self.tie_ends(f_strip, f_fingers, top, 1)
        k_bar_end = k_x + 0.34 + 0.78 * (k_fingers - 2) + 0.4
        rect(self.cell, "M1", k_bar_end, p_bar_y - 0.18, f_x + 1.12, p_bar_y + 0.18)
        riser_x = (k_strip(k_fingers) + f_strip(0)) / 2
        self.tower(riser_x, p_bar_y, 1, 3)
        self.wire("M3", vcas_x, self.VCAS_Y, riser_x, self.VCAS_Y)
        self.wire("M3", riser_x, self.VCAS_Y, riser_x, p_bar_y)
        for i in (2, 4, 6, 8):
            rect(self.cell, "M1", f_strip(i) - 0.08, p_bar_y, f_strip(i) + 0.08, y0)

        # XMPIN drains and XMPK sources, XMPK drains to the mirror riser
        mirror_top = drains["i"] + [k_strip(i) for i in (1, 3, 5, 7, 9)]
        for x in mirror_top:
            self.via(1, x, self.MIRROR_TOP_Y)
        self.wire("M2", mirror_top[0], self.MIRROR_TOP_Y, mirror_top[-1], self.MIRROR_TOP_Y, 0.4)
        p_mirror = [k_strip(i) for i in (2, 4, 6, 8)]
        for x in p_mirror:
            self.via(1, x, self.PMIRROR_Y)
        self.wire("M2", self.MIRROR_RISER_X, self.PMIRROR_Y, p_mirror[-1], self.PMIRROR_Y)
        self.wire("M2", self.MIRROR_RISER_X, self.NMIRROR_Y, self.MIRROR_RISER_X, self.PMIRROR_Y)

        # XMPOUT drains and XMPF sources to vref
        vref_y = self.TRACK_Y["vref_feed"]
        for drain_x in drains["o"] + [f_strip(i) for i in (1, 3, 5, 7, 9)]:
            self.via(1, drain_x, vref_y - 0.3)
            self.via(1, drain_x, vref_y + 0.3)
        feed_x = x0 - 2.7
        rect(self.cell, "M2", feed_x - 0.9, vref_y - 1.0, f_strip(9) + 0.2, vref_y + 1.0)
        stack(self.cell, feed_x - 0.9, vref_y - 0.6, feed_x + 0.9, vref_y + 0.6, "M2", "M4")
        self.tracks["vref_feed"]["xs"].append(feed_x)

        # well, ties and the VDD strap
        # The fingers are 20 um long, so ties run on both sides to meet LU.a.
        east = f_strip(f_fingers)
        tie_rail = (y0 - 2.2, y0 - 1.1)
        rect(self.cell, "M1", strip(1) - 0.5, tie_rail[0], east - 0.3, tie_rail[1])
        rect(self.cell, "M1", strip(0) - 0.08, rail[0], east + 0.08, rail[1])
        rect(self.cell, "NWell", x0 - 0.31, tie_rail[0] - 0.3, east + 0.46, rail[1] + 0.3)
        tie_xs = [strip(i) for i in range(1, fingers, 8)] + [k_strip(1), k_strip(9), f_strip(5)]
        for x in tie_xs:
            self.ntap(x - 0.5, rail[0] + 0.2)
            self.ntap(x - 0.5, tie_rail[0] + 0.05)
        rect(self.cell, "M1", east_x - 0.08, y + 0.25, east_x + 0.08, tie_rail[0] + 0.1)
        vdd_x = self.INPUT_VDD_X
        for low, high in (tie_rail, rail):
            stack(self.cell, vdd_x - 1.0, low, vdd_x + 1.0, high, "M1", "M3")
        rect(self.cell, "M3", vdd_x - 1.0, tie_rail[0], vdd_x + 1.0, self.VDD_RAIL[1] - 0.1)
        stack(self.cell, vdd_x - 1.0, 78.3, vdd_x + 1.0, self.VDD_RAIL[1] - 0.1, "M2", "M3")

    def iref_pin(self, x, y):
        """Pin above the vref spine, dropped on Metal5 to the NMOS gates at (x, y)."""
        west = self.SPINE_X + 0.8 * self.SPINES.index("vref") - 0.15
        east = west + 2.0
        rect(self.cell, "M3", west, self.HEIGHT - 4.0, east, self.HEIGHT)
        label(self.cell, "M3", (west + east) / 2, self.HEIGHT - 0.3, "IREF", 2.0, 0.6)
        stack(self.cell, west, self.HEIGHT - 3.6, east, self.HEIGHT - 2.0, "M3", "M5")
        drop_x = self.IREF_DROP_X
        rect(self.cell, "M5", drop_x - 0.5, y - 0.4, drop_x + 0.5, self.HEIGHT - 2.0)
        rect(self.cell, "M5", drop_x - 0.5, y - 0.4, x + 0.4, y + 0.4)

    # REFERENCE
    def draw_reference(self, gate_bar_y):
        qref_x, q_y = self.QREF_AT
        qdac_x = self.QDAC_AT[0]
        self.npn13g2(qref_x, q_y)
        self.npn13g2(qdac_x, q_y)

        # emitters to VSS
        drop_x = self.EMITTER_DROP_X
        rect(self.cell, "M2", drop_x - 1.0, q_y - 0.78, qdac_x + 0.745, q_y + 0.77)
        stack(self.cell, drop_x - 1.0, q_y - 0.7, drop_x + 1.0, q_y + 0.7, "M2", "M3")
        rect(self.cell, "M3", drop_x - 1.0, 0.2, drop_x + 1.0, q_y + 0.7)
        stack(self.cell, drop_x - 1.0, 0.2, drop_x + 1.0, 1.6, "M2", "M3")
        ptap(self.kit, self.cell, drop_x - 0.5, q_y - 5.5)
        self.tower(drop_x, q_y - 5.0, 1, 3)

        # collectors
        vref_y = self.TRACK_Y["vref_low"]
        rect(self.cell, "M1", qref_x - 0.9, q_y + 1.01, qref_x + 0.9, vref_y + 0.6)
        stack(self.cell, qref_x - 0.9, vref_y - 0.6, qref_x + 0.9, vref_y + 0.6, "M1", "M4")
        self.tracks["vref_low"]["xs"].append(qref_x + 0.3)
        rect(self.cell, "M1", qdac_x - 0.2, q_y + 1.01, qdac_x + 0.2, gate_bar_y)

        # bases and RREF
        for x in (qref_x, qdac_x):
            rect(self.cell, "M1", x - 0.2, self.QBASE_Y - 0.2, x + 0.2, q_y - 1.02)
        rref_y = self.QBASE_Y + 0.28
        place(self.cell, self.kit.pcell("rppd", w="0.5u", l="%gu" % self.RREF_L, b=0), self.RREF_X, rref_y)
        rect(self.cell, "M1", qref_x - 0.2, self.QBASE_Y - 0.2, self.RREF_X + 0.48, self.QBASE_Y + 0.2)
        return self.RREF_X + 0.25, rref_y + self.RREF_L + 0.28

    # PASS SWITCHES
    def pass_device(self, x, fingers):
        self.mos("pmos", x, self.PASS_Y, 2.0 * fingers, 0.13, fingers)
        y = self.PASS_Y

        def strip(i):
            return x + 0.15 + 0.51 * i

        def finger(j):
            return x + 0.34 + 0.51 * j

        rect(self.cell, "GatPoly", finger(0) - 0.1, y - 0.7, finger(fingers - 1) + 0.23, y - 0.18)
        for j in range(fingers):
            self.square("Cont", finger(j) + 0.065, y - 0.5, 0.16)
        rect(self.cell, "M1", finger(0) - 0.1, y - 0.68, finger(fingers - 1) + 0.23, y - 0.32)
        for i in range(fingers + 1):
            self.via(1, strip(i), y + (1.6 if i % 2 == 0 else 0.4))
        return strip

    def line_switch(self, x, fingers, gate_track, net, pin_strip, gate_x):
        strip = self.pass_device(x, fingers)
        y = self.PASS_Y
        rect(self.cell, "M2", strip(1) - 0.15, y + 0.25, strip(fingers - 1) + 0.15, y + 0.55)
        self.drop(gate_track, gate_x, y - 0.5)
        pin_x = strip(pin_strip)
        self.via(2, pin_x, y + 0.4)
        self.wire("M3", pin_x, self.TRACK_Y[net], pin_x, y + 0.4)
        self.via(3, pin_x, self.TRACK_Y[net])
        self.tracks[net]["xs"].append(pin_x)
        self.pin(net, pin_x, y + 0.4)

    def draw_pass(self, rbase_head):
        for name in ("gate_rx", "gate_tx", "BRX", "BTX"):
            self.track(name, self.TRACK_Y[name])
        replica = self.pass_device(self.REPLICA_X, 2)
        self.line_switch(self.PASS_RX_X, 10, "gate_rx", "BRX", 7, self.PASS_RX_X + 1.0)
        self.line_switch(self.PASS_TX_X, 16, "gate_tx", "BTX", 11, self.PASS_TX_X + 1.5)

        # vref bar over every source
        y = self.PASS_Y
        rect(self.cell, "M2", self.REPLICA_X, y + 1.45, self.PASS_TX_X + 8.46, y + 1.75)
        vref_x = self.PASS_RX_X - 0.6
        self.via(2, vref_x, y + 1.6)
        self.riser("vref_high", vref_x, y + 1.6)

        # replica drain to RREF, gate to VSS
        head_x, head_y = rbase_head
        self.via(1, head_x, head_y)
        self.wire("M2", head_x, head_y, head_x, y + 0.4)
        self.wire("M2", head_x, y + 0.4, replica(1), y + 0.4)
        rect(self.cell, "M1", self.REPLICA_X + 0.3, self.STRAP_Y[0], self.REPLICA_X + 0.5, y - 0.5)

        rect(self.cell, "NWell", self.REPLICA_X - 0.31, y - 0.4, self.LOGIC_X + 48.0, self.VDD_RAIL[1] - 1.4)
        for x in (self.REPLICA_X + 0.2, self.PASS_RX_X + 2.0, self.PASS_TX_X + 1.0, self.PASS_TX_X + 6.0):
            self.ntap(x, self.TAP_ROW_Y)

    # LOGIC
    def clamp_column(self, x, gate, drain):
        n_bottom = self.N_TOP - 2.0
        self.mos("nmos", x, n_bottom, 4.0, 0.13, 2)
        rect(self.cell, "M1", x + 0.07, self.STRAP_Y[0], x + 0.23, n_bottom)
        rect(self.cell, "M1", x + 1.09, self.STRAP_Y[0], x + 1.25, n_bottom)
        rect(self.cell, "GatPoly", x + 0.34, self.N_TOP + 0.18, x + 0.98, self.N_TOP + 0.93)
        self.poly_contact(x + 0.66, self.N_TOP + 0.75)
        self.drop(gate, x + 0.66, self.N_TOP + 0.75)
        self.drop(drain, x + 0.66, self.N_TOP - 1.0, jog_to=x + 1.8)
        return 2.6

    def logic_column(self, x, kind, gate, out, wp=2.0, wn=1.0, pin=None, extra=None):
        """One P over N column: inverter, gate-level driver or NAND half."""
        p_bottom = self.P_TOP - wp
        n_bottom = self.N_TOP - wn
        self.mos("pmos", x, p_bottom, wp, 0.13)
        self.mos("nmos", x, n_bottom, wn, 0.13)
        rect(self.cell, "GatPoly", x + 0.34, self.N_TOP + 0.1, x + 0.47, p_bottom - 0.1)
        rect(self.cell, "GatPoly", x - 0.04, self.GATE_PAD_Y - 0.18, x + 0.47, self.GATE_PAD_Y + 0.18)
        self.square("Cont", x + 0.14, self.GATE_PAD_Y, 0.16)
        self.square("M1", x + 0.14, self.GATE_PAD_Y, 0.36)
        if pin:
            self.tower(x + 0.14, self.GATE_PAD_Y, 1, 3)
            self.pin(pin, x + 0.14, self.GATE_PAD_Y)
        else:
            self.drop(gate, x + 0.14, self.GATE_PAD_Y)

        if kind != "driver":
            rect(self.cell, "M1", x + 0.07, self.P_TOP, x + 0.23, self.VDD_RAIL[0] + 0.1)
        if kind != "nand_a":
            rect(self.cell, "M1", x + 0.07, self.STRAP_Y[0], x + 0.23, n_bottom)

        if kind == "nand_b":
            self.drop(out, x + 0.66, p_bottom + wp / 2, jog_to=x + 1.0)
            self.drop(extra, x + 0.66, n_bottom + wn / 2, jog_to=x + 1.8)
            return 2.6
        rect(self.cell, "M1", x + 0.58, self.N_TOP, x + 0.74, p_bottom)
        self.drop(out, x + 0.66, self.OUT_VIA_Y, jog_to=x + 1.0)
        if kind == "driver":
            self.drop("gate_level", x + 0.15, p_bottom + wp / 2, jog_to=x + 1.8)
            return 2.6
        if kind == "nand_a":
            self.drop(extra, x + 0.15, n_bottom + wn / 2, jog_to=x + 1.8)
            return 2.6
        return 1.8

    def draw_logic(self):
        for name in ("dirb", "delay", "dirp", "dirn", "delayp", "delayb"):
            self.track(name, self.TRACK_Y[name])
        self.track("nand_rx", self.TRACK_Y["nand"])
        self.track("nand_tx", self.TRACK_Y["nand"])
        x = self.LOGIC_X

        # trim buffers and gate-level drivers
        for k in (4, 3, 2, 1, 0):
            inverted = "trim%d_b" % k
            self.track(inverted, self.TRACK_Y["trim_b"])
            x += self.logic_column(x, "inverter", None, inverted, 1.0, 0.5, pin="TRIM%d" % k)
            x += self.logic_column(x, "driver", inverted, "gate%d" % k, 1.0, 0.5)

        # direction chain, NANDs and clamps
        x += self.logic_column(x, "inverter", None, "dirb", pin="DIR")
        x += self.logic_column(x, "inverter", "dirb", "dirp")
        x += self.logic_column(x, "inverter", "dirp", "dirn")
        x += self.logic_column(x, "nand_a", "dirb", "gate_rx", 2.0, 2.0, extra="nand_rx")
        x += self.logic_column(x, "nand_b", "delayb", "gate_rx", 2.0, 2.0, extra="nand_rx")
        x += self.logic_column(x, "nand_a", "dirp", "gate_tx", 2.0, 2.0, extra="nand_tx")
        x += self.logic_column(x, "nand_b", "delayp", "gate_tx", 2.0, 2.0, extra="nand_tx")
        x += self.clamp_column(x, "dirp", "BRX")
        x += self.clamp_column(x, "dirn", "BTX")
        x += self.logic_column(x, "inverter", "delay", "delayp")
        x += self.logic_column(x, "inverter", "delayp", "delayb")
        logic_end = x

        # VSS strap, substrate and well ties
        drop_x = self.LOGIC_VSS_DROP_X
        rect(self.cell, "M1", self.REPLICA_X, self.STRAP_Y[0], drop_x + 0.2, self.STRAP_Y[1])
        tap_x = self.REPLICA_X + 1.5
        while tap_x < logic_end:
            ptap(self.kit, self.cell, tap_x, self.STRAP_Y[0] - 0.6)
            tap_x += 8.0
        self.tower(drop_x, sum(self.STRAP_Y) / 2, 1, 3)
        self.wire("M3", drop_x, self.RAIL_PORT_Y, drop_x, sum(self.STRAP_Y) / 2)
        self.via(2, drop_x, self.RAIL_PORT_Y)
        x = self.LOGIC_X + 1.2
        while x < logic_end:
            self.ntap(x, self.TAP_ROW_Y)
            x += 5.0

    # BREAK BEFORE MAKE DELAY
    def draw_delay(self):
        east_x, y = self.DELAY_RES_AT
        length = self.DELAY_RES_L
        place(self.cell, self.kit.pcell("rppd", w="0.5u", l="%gu" % length, b=0), east_x - 0.28, y, 90)
        self.drop("dirb", east_x - length - 0.56, y + 0.25)
        self.drop("delay", east_x, y + 0.25)

        # top plate on TM1 to delay, bottom plate to VSS
        x, y = self.DELAY_CAP_AT
        side = self.DELAY_CAP_SIDE
        place(self.cell, self.kit.pcell("cmim", w="%gu" % side, l="%gu" % side), x, y)
        tab_x = x + side / 2
        via_y = self.TRACK_Y["delay"] - 0.5
        rect(self.cell, "TM1", tab_x - 0.82, y + side - 1.0, tab_x + 0.82, via_y + 0.9)
        self.square("TV1", tab_x, via_y, 0.42)
        self.square("M5", tab_x, via_y, 0.62)
        self.square("V4", tab_x, via_y, 0.19)
        rect(self.cell, "M4", tab_x - 0.195, via_y - 0.195, tab_x + 0.195, self.TRACK_Y["delay"])
        self.tracks["delay"]["xs"].append(tab_x)

        rect(self.cell, "M5", tab_x - 0.5, y - 2.5, tab_x + 0.5, y)
        self.square("V4", tab_x, y - 2.0, 0.19)
        self.square("M4", tab_x, y - 2.0, 0.39)
        self.via(3, tab_x, y - 2.0)
        self.wire("M3", tab_x, self.RAIL_PORT_Y, tab_x, y - 2.0)
        self.via(2, tab_x, self.RAIL_PORT_Y)

    def draw(self):
        self.draw_rails()
        self.draw_array()
        self.draw_input_mirror()
        gate_bar_y = self.draw_mirror()
        rbase_head = self.draw_reference(gate_bar_y)
        self.draw_pass(rbase_head)
        self.draw_logic()
        self.draw_delay()
        self.draw_tracks()
        return self.cell


def draw_bias(kit):
    return BiasDrawing(kit).draw()


# ASSEMBLY
def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("giadu_core")
    bias = draw_bias(kit)
    shift = db.DVector(BIAS_ORIGIN[0] - bias.dbbox().left, BIAS_ORIGIN[1] - bias.dbbox().bottom)
    place(top, bias, shift.x, shift.y)
    ports = {name: (metal, point + shift) for name, (metal, point) in bias_ports(bias).items()}
    heads = draw_rf(kit, top)
    draw_supply(kit, top)
    route_bias(top, ports, heads, bias.dbbox().moved(shift))
    box = top.dbbox()
    print(f"giadu_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return layout


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/giadu_core.gds")
