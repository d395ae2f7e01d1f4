# Comparator core layout

import math
import os
import sys

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# trim array geometry, w and l in um: the one cell of bits 4 to 8 (1 to 16 copies) and the own
# fingers of bits 0 to 3, each bit's HA part five times its Di part
TRIM_CELL = (0.3, 1.15)
TRIM_FINGER = {0: (0.3, 0.16), 1: (0.3, 0.23), 2: (0.3, 0.36), 3: (0.3, 0.615)}
HA_PARTS = 6

# trim word drivers by bit, w and l
TRIM_DRIVER = {0: (0.15, 0.52), 1: (0.15, 0.52), 2: (0.15, 0.52), 3: (0.15, 0.26), 4: (0.15, 0.13),
               5: (0.3, 0.13), 6: (0.6, 0.13), 7: (1.2, 0.13), 8: (2.4, 0.13)}

# devices of spice/comparator.sp: PCell, w, l, ng, drain, gate, source (bulk is the well or substrate)
DEVICES = {
    "XCKN1": ("nmos", 0.5, 0.13, 1, "CLKB", "CLKC", "VSS"),
    "XCKP1": ("pmos", 1.0, 0.13, 1, "CLKB", "CLKC", "VDDA"),
    "XCKN2": ("nmos", 0.5, 0.13, 1, "CLKD", "CLKB", "VSS"),
    "XCKP2": ("pmos", 1.0, 0.13, 1, "CLKD", "CLKB", "VDDA"),
    "XMDN1": ("nmos", 0.3, 0.13, 1, "MODEB", "MODE", "VSS"),
    "XMDP1": ("pmos", 0.3, 0.13, 1, "MODEB", "MODE", "VDDA"),
    "XMDN2": ("nmos", 0.3, 0.13, 1, "MODEI", "MODEB", "VSS"),
    "XMDP2": ("pmos", 0.3, 0.13, 1, "MODEI", "MODEB", "VDDA"),
    "XTAIL": ("pmos", 0.15, 10.0, 1, "TXA", "VSS", "VDDA"),
    "XTLS": ("pmos", 0.3, 0.13, 1, "TX", "MODEI", "TXA"),
    "XTSW": ("pmos", 0.5, 0.13, 1, "TAIL", "CLKB", "TX"),
    "XTHA": ("pmos", 0.15, 1.8, 1, "THX", "VSS", "VREF"),
    "XTMS": ("pmos", 0.3, 0.13, 1, "TX", "MODEB", "THX"),
    "XINP": ("pmos", 8.0, 0.5, 4, "DP", "INP", "TAIL"),
    "XINN": ("pmos", 8.0, 0.5, 4, "DN", "INN", "TAIL"),
    "XRSP": ("nmos", 0.3, 0.13, 1, "DP", "CLKB", "VSS"),
    "XRSN": ("nmos", 0.3, 0.13, 1, "DN", "CLKB", "VSS"),
    "XCMP": ("cmim", 5.5, 5.5, 1, "DP", None, "MP"),
    "XCMN": ("cmim", 5.5, 5.5, 1, "DN", None, "MN"),
    "XSMP": ("nmos", 0.5, 0.13, 1, "MP", "MODEI", "VSS"),
    "XSMN": ("nmos", 0.5, 0.13, 1, "MN", "MODEI", "VSS"),
    "XSHP": ("nmos", 0.5, 0.13, 1, "DP", "MODEI", "HP"),
    "XSHN": ("nmos", 0.5, 0.13, 1, "DN", "MODEI", "HN"),
    "XLIP": ("nmos", 0.3, 1.0, 1, "XP", "DP", "VSS"),
    "XLIN": ("nmos", 0.3, 1.0, 1, "XN", "DN", "VSS"),
    "XKP": ("pmos", 0.15, 10.0, 1, "LP", "RST", "VDDA"),
    "XKN": ("pmos", 0.15, 10.0, 1, "LN", "SET", "VDDA"),
    "XKHP": ("pmos", 0.15, 5.0, 1, "LP", "RST", "KHP"),
    "XKHN": ("pmos", 0.15, 5.0, 1, "LN", "SET", "KHN"),
    "XKSP": ("pmos", 0.15, 0.13, 1, "KHP", "MODEB", "VDDA"),
    "XKSN": ("pmos", 0.15, 0.13, 1, "KHN", "MODEB", "VDDA"),
    "XLNP": ("nmos", 0.5, 0.13, 1, "LP", "LN", "XP"),
    "XLNN": ("nmos", 0.5, 0.13, 1, "LN", "LP", "XN"),
    "XLPP": ("pmos", 0.5, 0.13, 1, "LP", "LN", "VDDA"),
    "XLPN": ("pmos", 0.5, 0.13, 1, "LN", "LP", "VDDA"),
    "XLRP": ("pmos", 0.3, 0.13, 1, "LP", "CLKD", "VDDA"),
    "XLRN": ("pmos", 0.3, 0.13, 1, "LN", "CLKD", "VDDA"),
    "XOIP": ("nmos", 0.3, 0.13, 1, "SET", "LN", "VSS"),
    "XOPP": ("pmos", 0.3, 0.13, 1, "SET", "LN", "VDDA"),
    "XOIN": ("nmos", 0.3, 0.13, 1, "RST", "LP", "VSS"),
    "XOPN": ("pmos", 0.3, 0.13, 1, "RST", "LP", "VDDA"),
    "XSP1": ("pmos", 1.0, 0.13, 1, "SP", "RST", "VDDA"),
    "XSP2": ("pmos", 1.0, 0.13, 1, "OUTP", "OUTN", "SP"),
    "XSP3": ("nmos", 0.3, 0.13, 1, "OUTP", "RST", "VSS"),
    "XSP4": ("nmos", 0.3, 0.13, 1, "OUTP", "OUTN", "VSS"),
    "XSN1": ("pmos", 1.0, 0.13, 1, "SN", "SET", "VDDA"),
    "XSN2": ("pmos", 1.0, 0.13, 1, "OUTN", "OUTP", "SN"),
    "XSN3": ("nmos", 0.3, 0.13, 1, "OUTN", "SET", "VSS"),
    "XSN4": ("nmos", 0.3, 0.13, 1, "OUTN", "OUTP", "VSS"),
}

for bit in range(9):
    w, l = TRIM_DRIVER[bit]
    DEVICES[f"XWN{bit}"] = ("nmos", w, l, 1, f"TWB{bit}", f"TW{bit}", "VSS")
    DEVICES[f"XWP{bit}"] = ("pmos", w, l, 1, f"TWB{bit}", f"TW{bit}", "VDDA")
    DEVICES[f"XVN{bit}"] = ("nmos", w, l, 1, f"TWI{bit}", f"TWB{bit}", "VSS")
    DEVICES[f"XVP{bit}"] = ("pmos", w, l, 1, f"TWI{bit}", f"TWB{bit}", "VDDA")
    width, l = TRIM_FINGER.get(bit, TRIM_CELL)
    fingers = 1 if bit < 4 else 2 ** (bit - 4)
    for side, word, node, ha in (("P", "TWB", "DP", "HP"), ("N", "TWI", "DN", "HN")):
        DEVICES[f"XA{side}{bit}"] = ("pmos", width * fingers, l, fingers, f"{word}{bit}", node, f"{word}{bit}")
        DEVICES[f"XB{side}{bit}"] = ("pmos", width * fingers * HA_PARTS, l, fingers * HA_PARTS,
                                     f"{word}{bit}", ha, f"{word}{bit}")

PORTS = ["INP", "INN", "CLKC", "MODE"] + [f"TW{bit}" for bit in range(9)] + ["OUTP", "OUTN", "VDDA", "VREF", "VSS"]

# nets of the left half and their mirror images on the right
LEFT = {"DP": "DN", "INP": "INN", "XP": "XN", "LP": "LN", "HP": "HN", "MP": "MN", "OUTP": "OUTN",
        "SP": "SN", "RST": "SET", "KHP": "KHN"}
LEFT.update({f"TWB{bit}": f"TWI{bit}" for bit in range(9)})
TWINS = dict(LEFT)
TWINS.update({value: key for key, value in LEFT.items()})

# Di, the inputs and the HA nodes rise on spines beside the axis, so both sides have equal and short
# straps, and the columns out to one beyond the HA spines are kept free of other nets. The inputs take
# the inner pair, where their tracks across the pair are shortest. Di spines 1.4 um apart gave 0.6 fF
# less Di wiring but 0.4 fF more on each input.
CENTRAL = {"DP": -2.1, "DN": 2.1, "INP": -0.7, "INN": 0.7, "HP": -4.9, "HN": 4.9}

# Di, the HA nodes and the inputs keep an empty track from each other and from the clocks,
# the mode and the trim word where they run side by side. DP and DN may share neighbouring tracks,
# because their coupling carries no current while both ramp together.
SPACED = {"DP", "DN", "HP", "HN", "INP", "INN", "XP", "XN", "LP", "LN"}
NOISY = {"CLKC", "CLKB", "CLKD", "MODE", "MODEB", "MODEI", "SET", "RST", "OUTP", "OUTN"}
NOISY.update(f"{word}{bit}" for word in ("TW", "TWB", "TWI") for bit in range(9))


def guarded(net):
    """Nets that may not take the track or spine next to net; DP and DN may neighbour."""
    near = SPACED if net in NOISY else SPACED | NOISY if net in SPACED else set()
    return near - {"DP", "DN"} if net in ("DP", "DN") else near

# row helpers
def mirrored(part, bits):
    return [(f"X{part}P{bit}", f"X{part}N{bit}") for bit in bits]


def piece(part, bit, index, count):
    return (f"X{part}P{bit}/{index}:{count}", f"X{part}N{bit}/{index}:{count}")


# Rows from the bottom, each a kind and its (left, right) pairs from the axis outward, the right one
# mirrored. A name alone is centred, "NAME/k:n" is piece k of n and "dummy" a shorted pair finger.
# The trim array sits right below the pair, its Di parts in the two rows next to the pair and the HA
# parts below them, so the Di spines pass no other row. Bit 8 is split in two pieces a side, one in
# each Di row next to the axis. No bit is crossed, because a crossed piece needs a second track across
# the axis (2 fF more of DP wiring to the well), while each side's trim parts on one gate bar need none.
# The trim and pair rows go in twos, the first flipped and the second without a tap of its own, so
# each two share one gate channel and one tap, and the inputs need no spine across the pair.
ROWS = [("n", [(f"XWN{bit}", f"XVN{bit}") for bit in range(9)])]
ROWS.append(("p", [(f"XWP{bit}", f"XVP{bit}") for bit in range(9)]))
# HA parts in pieces of twelve cells, two a row, with bits 6 to 8 spread so that each centres on the
# middle of the block
ROWS.append(("p", [piece("B", 7, 0, 4), piece("B", 6, 0, 2)], "flipped"))
ROWS.append(("p", [piece("B", 8, 0, 8), piece("B", 8, 1, 8)], "tapless"))
ROWS.append(("p", [piece("B", 7, 1, 4)] + mirrored("B", [5]), "flipped"))
ROWS.append(("p", [piece("B", 8, 2, 8), piece("B", 8, 3, 8)], "tapless"))
ROWS.append(("p", [piece("B", 8, 4, 8), piece("B", 8, 5, 8)], "flipped"))
ROWS.append(("p", [piece("B", 7, 2, 4)] + mirrored("B", [4, 0, 1, 2, 3]), "tapless"))
ROWS.append(("p", [piece("B", 8, 6, 8), piece("B", 8, 7, 8)], "flipped"))
ROWS.append(("p", [piece("B", 7, 3, 4), piece("B", 6, 1, 2)], "tapless"))
ROWS.append(("n", [("XRSP", "XRSN"), ("XSHP", "XSHN"), ("XLIP", "XLIN")]))
ROWS.append(("p", [piece("A", 8, 0, 2)] + mirrored("A", [6, 5, 4, 1, 0]), "flipped"))
ROWS.append(("p", [piece("A", 8, 1, 2)] + mirrored("A", [7, 3, 2]), "tapless"))
ROWS.append(("pair", [("XINP/0:2", "XINN/0:2"), ("dummy", "dummy")], "flipped"))
ROWS.append(("pair", [("XINN/1:2", "XINP/1:2"), ("dummy", "dummy")], "tapless"))
ROWS.append(("cap", [("XCMP/0:2", "XCMN/0:2"), ("XCMN/1:2", "XCMP/1:2")]))
ROWS.append(("n", [("XSMP", "XSMN"), ("XLNP", "XLNN"), ("XOIN", "XOIP"), ("XSP3", "XSN3"), ("XSP4", "XSN4"),
                   ("XCKN1", "XMDN1"), ("XCKN2", "XMDN2")]))
ROWS.append(("p", ["XTSW", "XTMS", "XTLS", "XTAIL", "XTHA", ("XKSP", "XKSN"), ("XKHP", "XKHN")]))
ROWS.append(("p", [("XLPP", "XLPN"), ("XLRP", "XLRN"), ("XKP", "XKN"), ("XOPN", "XOPP"),
                   ("XSP1", "XSN1"), ("XSP2", "XSN2"), ("XCKP1", "XMDP1"), ("XCKP2", "XMDP2")]))

OUTPUT = "build/gds/comparator.gds"

# layers of the kit's layer table
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "MIM": (36, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# strap rules, um
VIA = 0.19
PAD = 0.31
STACK = 0.4
STUB = 0.28
TRACK = 0.3
PITCH = 0.6
SPINE = 0.3
SPINE_PITCH = 0.7
GAP = 0.5
CAP_GAP = 1.2
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def parse_piece(entry):
    """'XINP/0:2' gives ('XINP', 0, 2)."""
    if "/" not in entry:
        return entry, 0, 1
    name, part = entry.split("/")
    index, count = part.split(":")
    return name, int(index), int(count)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.target = self.top
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.pcells = {}
        self.stacks = []

    def box(self, layer, x0, y0, x1, y1):
        self.target.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper, net=None):
        """Cuts from metal lower to metal upper, with a pad on each metal."""
        low, high = METALS.index(lower), METALS.index(upper)
        if high >= METALS.index("Metal4"):
            self.stacks.append((net, x, y, self.target))
        for level in range(low, high):
            self.square(CUTS[level], x, y, VIA)
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, PAD if high - low < 2 else STACK)

    def label(self, layer, x, y, text):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def shapes(self, cell, layer, trans):
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))


def gate_contact(d, net, x, bottom, terminals):
    """Poly pad, contact and Metal1 pad below a gate bar, with its terminal."""
    d.box("GatPoly", x - 0.2, bottom - 0.6, x + 0.2, bottom - 0.25)
    gy = bottom - 0.425
    d.square("Cont", x, gy, 0.16)
    d.box("Metal1", x - 0.2, bottom - 0.6, x + 0.2, bottom - 0.25)
    d.square("Via1", x, gy, VIA)
    terminals.append((net, x, gy, -1))


class Device:
    """One PCell and its terminals (net, x, y, direction), direction -1 to the channel below, +1 above."""

    def __init__(self, drawing, entry):
        self.drawing = drawing
        self.terminals = []
        self.upward = True
        self.bar = None
        if entry == "dummy":
            self.name, self.kind = "dummy", "pmos"
            _, w, l, ng, *_ = DEVICES["XINP"]
            w, ng = w / ng, 1
            self.nets = ("VDDA", "VDDA", "VDDA")
        else:
            self.name, _, count = parse_piece(entry)
            self.kind, w, l, ng, drain, gate, source = DEVICES[self.name]
            self.nets = (drain, gate, source)
            if self.kind == "cmim":
                l = l / count
            elif ng % count:
                raise SystemExit(f"{entry}: {ng} fingers do not split in {count}")
            else:
                w, ng = w / count, ng // count
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}
        if self.kind != "cmim":
            params["ng"] = str(ng)
        self.cell = drawing.pcell(self.kind, params)
        bbox = self.cell.dbbox()
        self.width, self.height, self.left = bbox.width(), bbox.height(), bbox.left

    def draw(self, x, y, mirror):
        """Place the PCell with its bounding box from x and its origin at height y."""
        # a mirror about the y axis is a flip about x turned by 180 degrees
        origin = x + self.width + self.left if mirror else x - self.left
        trans = db.DCplxTrans(1, 180, True, db.DVector(origin, y)) if mirror \
            else db.DCplxTrans(db.DVector(origin, y))
        self.drawing.target.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        if self.kind == "cmim":
            self.draw_cap(trans, outer_right=x > 0)
        else:
            self.draw_mos(trans)

    def draw_mos(self, trans):
        d = self.drawing
        drain, gate, source = self.nets
        bottom = min(b.bottom for b in d.shapes(self.cell, "Activ", trans))
        fingers = d.shapes(self.cell, "GatPoly", trans)
        contacts = d.shapes(self.cell, "Cont", trans)
        strips = [b for b in d.shapes(self.cell, "Metal1", trans) if any(b.contains(c.center()) for c in contacts)]
        strips.sort(key=lambda b: b.center().x)
        top = max(b.top for b in strips)

        # gate bar and contact below the active area
        left, right = min(b.left for b in fingers), max(b.right for b in fingers)
        if self.name[:2] in ("XA", "XB"):
            # The row joins the bars of a side's trim parts and contacts them once. The bar meets the
            # fingers' own end caps, 0.08 um from the active area, to keep the gate poly on the well short.
            self.bar = (left, right, bottom)
            d.box("GatPoly", left, bottom - 0.26, right, bottom - 0.08)
        else:
            for finger in fingers:
                d.box("GatPoly", finger.left, bottom - 0.25, finger.right, finger.bottom + 0.01)
            middle = snap((left + right) / 2)
            left, right = min(left, middle - 0.2), max(right, middle + 0.2)
            d.box("GatPoly", left, bottom - 0.43, right, bottom - 0.25)
            gate_contact(d, gate, middle, bottom, self.terminals)

        # source and drain straps above, one bar where every strip is one net
        nets = [source if k % 2 == 0 else drain for k in range(len(strips))]
        vy = top + 0.25
        if self.bar is not None:
            # The strap clears the end caps of the fingers, because Metal1 over the poly would add
            # trim word to Di capacitance.
            low = max(b.top for b in fingers) + 0.25
            for strip in strips:
                d.box("Metal1", strip.left, strip.top - 0.1, strip.right, low + 0.01)
            d.box("Metal1", strips[0].left, low, strips[-1].right, low + 0.3)
            middle = snap((strips[0].left + strips[-1].right) / 2)
            d.square("Via1", middle, low + 0.15, VIA)
            self.terminals.append((nets[0], middle, low + 0.15, 1))
            return
        if len(set(nets)) == 1 and len(strips) > 2:
            d.box("Metal1", strips[0].left, top - 0.1, strips[-1].right, top + 0.45)
            middle = strips[len(strips) // 2].center().x
            d.square("Via1", middle, vy, VIA)
            self.terminals.append((nets[0], middle, vy, 1))
            return
        for strip, net in zip(strips, nets):
            cx = strip.center().x
            d.box("Metal1", cx - STUB / 2, strip.top - 0.1, cx + STUB / 2, top + 0.45)
            d.square("Via1", cx, vy, VIA)
            self.terminals.append((net, cx, vy, 1))

    def draw_cap(self, trans, outer_right):
        """Both plates leave on the side away from the middle of the cap block."""
        d = self.drawing
        top_net, _, bottom_net = self.nets
        plate = d.shapes(self.cell, "Metal5", trans)[0]
        upper = d.shapes(self.cell, "MIM", trans)[0]
        out = 1 if self.upward else -1
        edge = plate.top if out > 0 else plate.bottom
        land = edge + out * 1.6

        # top plate out on TopMetal1, down to Metal2 beside the bottom plate
        # The PCell's plate of a split piece is narrower than TM1.a, so it is drawn over the whole MIM.
        cx = snap(upper.center().x)
        d.box("TopMetal1", upper.left, upper.bottom, upper.right, upper.top)
        d.box("TopMetal1", cx - 0.82, upper.center().y, cx + 0.82, land + out * 0.82)
        d.square("TopVia1", cx, land, 0.42)
        d.square("Metal5", cx, land, 0.62)
        d.via(cx, land, "Metal2", "Metal5", top_net)
        self.terminals.append((top_net, cx, land, out))

        # bottom plate out on a Metal5 tab at the outer corner
        tx = plate.right - 0.25 if outer_right else plate.left + 0.25
        d.box("Metal5", tx - 0.25, edge - out * 0.5, tx + 0.25, land + out * 0.31)
        d.via(tx, land, "Metal2", "Metal5", bottom_net)
        self.terminals.append((bottom_net, tx, land, out))


class Row:
    def __init__(self, drawing, number, kind, entries, option=""):
        self.number, self.kind = number, kind
        self.flipped, self.tapless = option == "flipped", option == "tapless"
        self.terminals_joined = []
        self.cell = drawing.layout.create_cell(f"row{number}")
        drawing.target = self.cell
        self.centre = [Device(drawing, e) for e in entries if isinstance(e, str)]
        self.pairs = [(Device(drawing, a), Device(drawing, b)) for a, b in
                      (e for e in entries if not isinstance(e, str))]

        # centre group, then pairs outward
        width = sum(dev.width for dev in self.centre) + GAP * max(0, len(self.centre) - 1)
        x = -width / 2
        for dev in self.centre:
            dev.draw(snap(x), 0.0, False)
            x += dev.width + GAP
        edge = width / 2 + GAP if self.centre else GAP / 2
        if kind == "cap":
            for k, (left, right) in enumerate(self.pairs):
                left.upward = right.upward = k == 0
                y = 0.8 + 0.6 if k == 0 else -0.8 - left.height + 0.6
                left.draw(snap(-CAP_GAP / 2 - left.width), y, False)
                right.draw(snap(CAP_GAP / 2), y, True)
            edge = CAP_GAP / 2 + max(dev.width for pair in self.pairs for dev in pair)
        else:
            for left, right in self.pairs:
                left.draw(snap(-edge - left.width), 0.0, False)
                right.draw(snap(edge), 0.0, True)
                edge += max(left.width, right.width) + GAP
        self.half = snap(edge)
        for side in (0, 1):
            self.join_bars(drawing, [pair[side] for pair in self.pairs])
        drawing.target = drawing.top
        box = self.cell.dbbox()
        self.low, self.high = box.bottom, box.top
        self.terminals = [t for dev in self.devices() for t in dev.terminals] + self.terminals_joined
        if self.flipped:
            self.low, self.high = -box.top, -box.bottom
            self.terminals = [(net, x, -y, -direction) for net, x, y, direction in self.terminals]
        print(f"row {number}: {kind}, {len(self.devices())} devices, {2 * self.half:.1f} um wide")

    def devices(self):
        return self.centre + [dev for pair in self.pairs for dev in pair]

    def join_bars(self, d, devices):
        """One gate bar under each run of a side's trim parts on one net, contacted nearest its spine."""
        runs = []
        for dev in devices:
            if dev.bar is None:
                runs.append(None)
            elif runs and runs[-1] and runs[-1][0] == dev.nets[1]:
                runs[-1][1].append(dev.bar)
            else:
                runs.append((dev.nets[1], [dev.bar]))
        for run in filter(None, runs):
            net, bars = run
            left, right = min(b[0] for b in bars), max(b[1] for b in bars)
            bottom = min(b[2] for b in bars)
            x = snap(min(max(CENTRAL[net], left + 0.2), right - 0.2))
            d.box("GatPoly", left, bottom - 0.26, right, bottom - 0.08)
            gate_contact(d, net, x, bottom, self.terminals_joined)


class Channel:
    """Horizontal Metal3 tracks that collect the Metal2 stubs of one side of one row."""

    def __init__(self, row, direction):
        self.row, self.direction = row, direction
        self.stubs = [t for t in row.terminals if t[3] == direction]
        self.tracks = {}

    def nets(self):
        return sorted({t[0] for t in self.stubs})

    def span(self, net, columns):
        xs = [t[1] for t in self.stubs if t[0] == net]
        low, high = min(xs) - 0.35, max(xs) + 0.35
        for x in columns.get(net, []):
            low, high = min(low, x - 0.3), max(high, x + 0.3)
        return low, high

    def pack(self, columns):
        """Lowest free track for each net; a net and its mirror image are packed together."""
        used = []
        done = set()

        def overlap(one, other, gap):
            return not (one[0] > other[1] + gap or one[1] < other[0] - gap)

        def fits(track, span, net):
            if any(overlap(span, other, GAP) for other, _ in used[track]):
                return False
            return not any(
                overlap(span, other, 0) for near in (track - 1, track + 1) if 0 <= near < len(used)
                for other, name in used[near] if name in guarded(net))

        def put(net):
            span = self.span(net, columns)
            track = 0
            while True:
                if track == len(used):
                    used.append([])
                if fits(track, span, net):
                    break
                track += 1
            used[track].append((span, net))
            self.tracks[net] = track
            done.add(net)

        for net in sorted(self.nets(), key=lambda n: (min(n, TWINS.get(n, n)), n)):
            if net in done:
                continue
            put(net)
            twin = TWINS.get(net)
            if twin in self.nets() and twin not in done:
                put(twin)
        self.count = len(used)


def build(rows=ROWS, output=OUTPUT):
    d = Drawing()
    placed = [Row(d, k, *entry) for k, entry in enumerate(rows)]

    # a channel below and above each row
    channels = []
    for row in placed:
        below, above = Channel(row, -1), Channel(row, 1)
        row.tap_net = "VSS" if row.kind == "n" else "VDDA"
        channels += [below, above]

    # spine columns near the middle of each net's terminals, chosen by channel before the tracks
    where, xs = {}, {}
    for k, channel in enumerate(channels):
        for net in channel.nets():
            where.setdefault(net, []).append(k)
        for net, x, _, _ in channel.stubs:
            xs.setdefault(net, []).append(x)
    for k, row in enumerate(placed):
        if row.kind != "cap" and not row.tapless:
            where.setdefault(row.tap_net, []).append(2 * k)
    reach = {net: (min(ks), max(ks)) for net, ks in where.items() if len(ks) > 1 or net in PORTS}
    occupied, spines = {}, {}

    def free(column, net):
        low, high = reach[net]
        if not all(high < other[0] or low > other[1] for other in occupied.get(column, [])):
            return False
        return not any(name in guarded(net) and not (high < other_low or low > other_high)
                       for near in (column - 2, column - 1, column + 1, column + 2)
                       for other_low, other_high, name in spines.get(near, []))

    def take(column, net):
        occupied.setdefault(column, []).append(reach[net])
        spines.setdefault(column, []).append((*reach[net], net))
        columns.setdefault(net, []).append(snap(column * SPINE_PITCH))

    columns = {}
    for net, x in CENTRAL.items():
        if net in reach:
            take(round(x / SPINE_PITCH), net)
    outer = max(round(abs(x) / SPINE_PITCH) for x in CENTRAL.values()) + 1
    for column in range(-outer, outer + 1):
        occupied.setdefault(column, []).append((0, len(channels)))
    for k, row in enumerate(placed):
        if row.kind == "cap":
            for dev in row.devices():
                for _, x, _, _ in dev.terminals:
                    for column in range(math.floor(x / SPINE_PITCH) - 1, math.ceil(x / SPINE_PITCH) + 2):
                        if abs(column * SPINE_PITCH - x) < (STACK + SPINE) / 2 + 0.21:
                            occupied.setdefault(column, []).append((2 * k, 2 * k + 1))
    for net in sorted(reach, key=lambda n: (reach[n][0] - reach[n][1], min(n, TWINS.get(n, n)))):
        if net in CENTRAL or net in TWINS and net not in LEFT:
            continue
        twin = TWINS.get(net, net if net in ("VDDA", "VSS") else None)
        middle = sum(xs.get(net, [0.0])) / len(xs.get(net, [0.0]))
        if twin == net:
            middle = -abs(middle)
        order = sorted(range(-400, 401), key=lambda c: (abs(c * SPINE_PITCH - middle), c))
        for column in order:
            if twin is None and free(column, net):
                take(column, net)
                break
            if twin is not None and column != 0 and free(column, net) and (twin not in reach or free(-column, twin)):
                take(column, net)
                if twin in reach:
                    take(-column, twin)
                break
    for channel in channels:
        channel.pack(columns)

    # vertical stack
    y = 0.0
    previous = None
    tie_ring = []
    for k in range(0, len(channels), 2):
        below, above = channels[k], channels[k + 1]
        row = below.row
        if previous is not None and (previous == "n") != (row.kind == "n"):
            y += 1.5
        row.base, row.tap = y, None
        if row.kind == "cap":
            y += 0.6
        elif not row.tapless:
            strip = 1.0 if row.kind != "n" else 0.78
            tap_y = y + 0.3
            row.tap = (tap_y, strip)
            y = tap_y + strip + 0.6
        below.y = [snap(y + PITCH * n) for n in range(below.count)]
        y += PITCH * below.count + 0.3
        row.y = snap(y - row.low)
        y = row.y + row.high + 0.6
        above.y = [snap(y + PITCH * n) for n in range(above.count)]
        y += PITCH * above.count + 0.3
        row.top = y
        previous = row.kind

    # rows, taps and wells
    for row in placed:
        mirror = db.DTrans.M0 if row.flipped else db.DTrans.R0
        d.top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(mirror, db.DVector(0, row.y))))
        if row.kind == "pair":
            tie_ring.append(row)
        if row.tap is None:
            continue
        tap_y, strip = row.tap
        kind = "ptap1" if row.kind == "n" else "ntap1"
        length = 2 * row.half + 4.0
        tap = d.pcell(kind, {"w": f"{length:.3f}u", "l": f"{strip:.3f}u"})
        d.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(snap(-length / 2), tap_y))))
    wells = []
    for row in placed:
        if row.kind in ("p", "pair"):
            low = row.tap[0] - 0.6 if row.tap else row.base
            if wells and wells[-1][1] >= low - 3.0:
                wells[-1][1] = row.top
                wells[-1][2] = max(wells[-1][2], row.half + 3.5)
            else:
                wells.append([low, row.top, row.half + 3.5])
    for low, high, half in wells:
        d.box("NWell", -half, low, half, high)

    # tie ring around the input pair: sides and top, joined to the taps below each row
    if tie_ring:
        low = tie_ring[0].tap[0]
        high = tie_ring[-1].top - 1.6
        half = max(row.half for row in tie_ring) + 2.0
        ring = d.pcell("ntap1", {"w": "1.000u", "l": f"{high - low:.3f}u"})
        for x in (-half - 1.0, half):
            d.top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(db.DVector(snap(x), snap(low)))))
        lid = d.pcell("ntap1", {"w": f"{2 * half:.3f}u", "l": "1.000u"})
        d.top.insert(db.DCellInstArray(lid.cell_index(), db.DTrans(db.DVector(snap(-half), snap(high - 1.0)))))
        for row in filter(lambda row: row.tap, tie_ring):
            length = 2 * row.half + 4.0
            d.box("Metal1", -half - 0.5, row.tap[0] + 0.2, -length / 2 + 0.3, row.tap[0] + 0.8)
            d.box("Metal1", length / 2 - 0.3, row.tap[0] + 0.2, half + 0.5, row.tap[0] + 0.8)

    # stubs from the terminals to their tracks
    for channel in channels:
        base = channel.row.y
        for net, x, ty, _ in channel.stubs:
            y0, y1 = base + ty, channel.y[channel.tracks[net]]
            d.box("Metal2", x - STUB / 2, min(y0, y1) - 0.15, x + STUB / 2, max(y0, y1) + 0.15)
            d.square("Via2", x, y1, VIA)

    # spines over the tracks of their nets
    extent = {}
    for channel in channels:
        for net, track in channel.tracks.items():
            if net in columns:
                y1 = channel.y[track]
                low, high = extent.get(net, (y1, y1))
                extent[net] = (min(low, y1), max(high, y1))
    for row in placed:
        if row.tap is not None:
            y1 = snap(row.tap[0] + row.tap[1] / 2)
            low, high = extent.get(row.tap_net, (y1, y1))
            extent[row.tap_net] = (min(low, y1), max(high, y1))
    for net, xs in columns.items():
        low, high = extent[net]
        for x in xs:
            d.box("Metal4", x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)

    # Metal4 pads of the stacks clear of every other net's spine
    offsets = {row.cell: row for row in placed}
    for net, x, y, cell in d.stacks:
        if cell in offsets:
            y = offsets[cell].y + (-y if offsets[cell].flipped else y)
        for other, xs in columns.items():
            low, high = extent[other]
            if other != net and low - 0.5 < y < high + 0.5 and \
                    any(abs(x - column) < (STACK + SPINE) / 2 + 0.21 for column in xs):
                raise SystemExit(f"the {net} via stack at ({x:.2f}, {y:.2f}) touches the {other} spine")

    # taps to their spines on Metal1
    for row in placed:
        if row.tap is not None:
            y1 = snap(row.tap[0] + row.tap[1] / 2)
            for x in columns[row.tap_net]:
                d.box("Metal1", min(0, x - 0.2), y1 - 0.3, max(0, x + 0.2), y1 + 0.3)
                d.via(x, y1, "Metal1", "Metal4", row.tap_net)

    # tracks, reaching their spines
    for channel in channels:
        for net, track in channel.tracks.items():
            low, high = channel.span(net, columns)
            for x in columns.get(net, []):
                d.square("Via3", x, channel.y[track], VIA)
            y1 = channel.y[track]
            d.box("Metal3", low, y1 - TRACK / 2, high, y1 + TRACK / 2)

    # port labels
    for net in PORTS:
        if net in columns:
            low, high = extent[net]
            d.label("Metal4", columns[net][0], (low + high) / 2, net)
        else:
            for channel in channels:
                if net in channel.tracks:
                    x = next(t[1] for t in channel.stubs if t[0] == net)
                    d.label("Metal3", x, channel.y[channel.tracks[net]], net)
                    break
            else:
                raise SystemExit(f"port {net} is not drawn")

    bbox = d.top.dbbox()
    print(f"comparator: {bbox.width():.1f} x {bbox.height():.1f} um, "
          f"{sum(len(row.devices()) for row in placed)} PCells, {len(channels)} channels, "
          f"{sum(len(x) for x in columns.values())} spines")
    # write without timestamps, so that every build of the same script gives the same bytes
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    partial = f"{output}.{os.getpid()}.part"
    d.layout.write(partial, options)
    os.replace(partial, output)
    print("wrote", output)
    return d


if __name__ == "__main__":
    build(output=sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
