import os

import klayout.db as db

CELL = "integrator1_core"
OUTPUT = os.environ.get("GDS", "build/gds/integrator1_core.gds")

# OTA1 DEVICES
# name: model, w, l, fingers, drain, gate, source (bodies are the row's well or the substrate)
OTA1 = {
    "MIN": ("nmos", 0.3, 0.13, 1, "pdb", "pd", "vss"),
    "MIP": ("pmos", 0.3, 0.5, 1, "pdb", "pd", "vdd"),
    "MB": ("pmos", 0.5, 1, 1, "ibias", "ibias", "vdd"),
    "MBOFF": ("pmos", 0.3, 0.5, 1, "ibias", "pdb", "vdd"),
    "MCB": ("pmos", 0.5, 1, 1, "vbcn", "ibias", "vdd"),
    "MCD1": ("nmos", 0.15, 10, 1, "vbcn", "vbcn", "vbcm"),
    "MCD2": ("nmos", 0.15, 10, 1, "vbcm", "vbcn", "vss"),
    "MCOFF": ("nmos", 0.15, 0.13, 1, "vbcn", "pd", "vss"),
    "MT": ("pmos", 7, 1, 14, "tail", "ibias", "vdd"),
    "M1P0": ("pmos", 5, 2.5, 1, "o1p", "inp", "tail"),
    "M1P1": ("pmos", 5, 2.5, 1, "o1p", "inp", "tail"),
    "M1N0": ("pmos", 5, 2.5, 1, "o1n", "inn", "tail"),
    "M1N1": ("pmos", 5, 2.5, 1, "o1n", "inn", "tail"),
    **{f"M3P{k}": ("nmos", 0.5, 2, 1, "o1p", "x", "vss") for k in range(7)},
    **{f"M3N{k}": ("nmos", 0.5, 2, 1, "o1n", "x", "vss") for k in range(7)},
    "MO1P": ("nmos", 0.15, 0.13, 1, "o1p", "pd", "vss"),
    "MO1N": ("nmos", 0.15, 0.13, 1, "o1n", "pd", "vss"),
    "MRS": ("pmos", 1, 0.13, 1, "xr", "pd", "vdd"),
    **{f"MR{k}": ("pmos", 0.5, 1, 1, "x", "cmctl", "xr") for k in range(3)},
    **{f"MX{k}": ("nmos", 0.5, 2, 1, "x", "x", "vss") for k in range(3)},
    "MXOFF": ("nmos", 0.15, 0.13, 1, "x", "pd", "vss"),
    "M6P": ("nmos", 2, 2, 1, "cp", "o1p", "vss"),
    "M6N": ("nmos", 2, 2, 1, "cn", "o1n", "vss"),
    "M7P": ("nmos", 8, 1, 2, "outp", "vbcn", "cp"),
    "M7N": ("nmos", 8, 1, 2, "outn", "vbcn", "cn"),
    "M8P": ("pmos", 4.5, 1, 9, "outp", "ibias", "vdd"),
    "M8N": ("pmos", 4.5, 1, 9, "outn", "ibias", "vdd"),
    "M9P": ("pmos", 2, 1, 4, "outp", "cmctl", "vdd"),
    "M9N": ("pmos", 2, 1, 4, "outn", "cmctl", "vdd"),
    "RZP": ("rhigh", 0.5, 100, 8, "o1p", "zp"),
    "RZN": ("rhigh", 0.5, 100, 8, "o1n", "zn"),
    "CCP": ("cmim", 15.22, 15.22, 1, "outp", "zp"),
    "CCN": ("cmim", 15.22, 15.22, 1, "outn", "zn"),
}

# OTA1 ROWS
# bottom to top; ":m" mirrors a device left to right, ":f" turns it over so its gate faces down
OTA1_ROWS = [
    ("caps", "vss", ["RZP", "CCP", "CCN:m", "RZN:m"]),
    ("nmos", "vss", ["M7P", "M6P", "MO1P", "M3P0", "M3N0", "M3P1", "M3N1", "M3P2", "M3N2", "M3P3",
                     "M3N3:m", "M3P4:m", "M3N4:m", "M3P5:m", "M3N5:m", "M3P6:m", "M3N6:m", "MO1N:m", "M6N:m", "M7N:m"]),
    ("nmos", "vss", ["MCD1", "MCD2", "MCOFF", "MIN", "MXOFF", "MX0", "MX1", "MX2"]),
    ("pmos", "vdd", ["M8P", "M9P", "MT:f", "M9N:m", "M8N:m"]),
    ("pmos", "tail", ["M1P0", "M1N0", "M1N1:m", "M1P1:m"]),
    ("pmos", "vdd", ["MB", "MCB", "MBOFF", "MIP", "MRS", "MR0", "MR1", "MR2"]),
]
OTA1_PORTS = {"inp": "sumn", "inn": "sump", "outp": "outp", "outn": "outn", "cmctl": "cmctl",
              "ibias": "ibias", "pd": "pd", "vdd": "vdd", "vss": "vss"}

# SWITCH AND TRIM DEVICES
QFG_SWITCH = {
    "MN": ("hvnmos", 1, 0.45, 1, "a", "gn", "b"),
    "MP": ("hvpmos", 2.5, 0.4, 1, "a", "gp", "b"),
    "DN": ("hvnmos", 0.3, 0.45, 1, "vss", "vss", "gn"),
    "DP": ("hvpmos", 0.3, 0.4, 1, "vdd", "vdd", "gp"),
    "RN": ("hvnmos", 0.3, 0.45, 1, "gn", "pre", "vss"),
    "RP": ("hvpmos", 0.3, 0.4, 1, "gp", "pdb", "vdd"),
    "CN": ("cmim", 1.64, 1.64, 1, "gn", "hn"),
    "CP": ("cmim", 1.99, 1.99, 1, "gp", "hp"),
}
PDSWITCH = {"M1": ("nmos", 0.3, 0.5, 1, "a", "pre", "b")}
TOPSWITCH = {
    "M1": ("nmos", 0.3, 0.13, 1, "top", "p1", "vcmi"),
    "M2": ("nmos", 0.3, 0.13, 1, "top", "p2", "sum"),
}
TRIM_ARRAY = {
    "MX1": ("nmos", 0.5, 0.13, 1, "x", "p1", "vcmi"),
    "MX2": ("nmos", 0.5, 0.13, 1, "x", "p2", "sum"),
    "MY1": ("nmos", 0.5, 0.13, 1, "y", "lo", "trimlo"),
    "MY2": ("nmos", 0.5, 0.13, 1, "y", "hi", "trimhi"),
    "NH1": ("nmos", 0.3, 0.13, 1, "hib", "p2d", "nh"),
    "NH2": ("nmos", 0.3, 0.13, 1, "nh", "en", "vss"),
    "PH1": ("pmos", 0.3, 0.5, 1, "hib", "p2d", "vdd"),
    "PH2": ("pmos", 0.3, 0.5, 1, "hib", "en", "vdd"),
    "NH3": ("nmos", 0.3, 0.13, 1, "hi", "hib", "vss"),
    "PH3": ("pmos", 0.6, 0.5, 1, "hi", "hib", "vdd"),
    "NL1": ("nmos", 0.3, 0.13, 1, "p1dn", "p1d", "vss"),
    "PL1": ("pmos", 0.6, 0.5, 1, "p1dn", "p1d", "vdd"),
    "NL2": ("nmos", 0.3, 0.13, 1, "lo", "p1dn", "nl"),
    "NL3": ("nmos", 0.3, 0.13, 1, "nl", "en", "vss"),
    "PL2": ("pmos", 0.3, 0.5, 1, "lo", "p1dn", "vdd"),
    "PL3": ("pmos", 0.3, 0.5, 1, "lo", "en", "vdd"),
}
for bit in range(4):
    TRIM_ARRAY |= {
        f"NB{bit}": ("nmos", 0.3, 0.13, 1, f"mb{bit}", f"mag{bit}", "vss"),
        f"PB{bit}": ("pmos", 0.6, 0.5, 1, f"mb{bit}", f"mag{bit}", "vdd"),
        f"ST{bit}": ("nmos", 0.3, 0.13, 1, f"t{bit}", f"mag{bit}", "x"),
        f"SB{bit}": ("nmos", 0.3, 0.13, 1, f"b{bit}", f"mag{bit}", "y"),
        f"UT{bit}": ("nmos", 0.3, 0.13, 1, f"t{bit}", f"mb{bit}", "vcmi"),
        f"UB{bit}": ("nmos", 0.3, 0.13, 1, f"b{bit}", f"mb{bit}", "trimlo"),
    }

# INSTANCES
# QFG switch: a, b, hn, hp
SWITCHES = {
    "xsinp": ("vinp", "botp", "hnin", "hpin"), "xsinn": ("vinn", "botn", "hnin", "hpin"),
    "xsrpp": ("vrefp", "botp", "hnq", "hpq"), "xsrnn": ("vrefn", "botn", "hnq", "hpq"),
    "xsrnp": ("vrefn", "botp", "hnqb", "hpqb"), "xsrpn": ("vrefp", "botn", "hnqb", "hpqb"),
}
TRIM_PORTS = {
    "xtrp": {"sum": "sump", "en": "tsign"}, "xtrn": {"sum": "sumn", "en": "tsignb"},
}
TRIM_SHARED = ["vcmi", "trimlo", "trimhi", "p1", "p1d", "p2", "p2d", "vdd", "vss",
               "mag0", "mag1", "mag2", "mag3"]

# SWITCH AND TRIM ROWS
# trim rows give one side from the outside in, and the other side is its mirror image
TRIM_ROWS = [
    ("nmos", "vss", ["xtop.M1", "xtop.M2", "MX1", "MX2", "NB0", "UT0", "ST0", "NB1", "UT1", "ST1",
                     "NB2", "UT2", "ST2", "NB3", "UT3", "ST3"]),
    ("nmos", "vss", ["NH1", "NH2", "NH3", "NL1", "NL2", "NL3", "MY1", "MY2", "SB0", "UB0", "SB1", "UB1",
                     "SB2", "UB2", "SB3", "UB3"]),
    ("pmos", "vdd", ["PH1", "PH2", "PH3", "PL1", "PL2", "PL3", "PB0", "PB1", "PB2", "PB3"]),
]
SWITCH_ORDER = [("xsrnp", "xsrpn"), ("xsrpp", "xsrnn"), ("xsinp", "xsinn")]
PRESET_X = 12.0                       # summing-node presets either side of the centre
SWITCH_PITCH = 7.2                    # one switch and its two coupling capacitors
# The coupling capacitors sit outside the device rows, so the channel of each gate node holds
# only gate nets and a supply; every wire on that node lowers the coupling ratio.
SWITCH_ROWS = [
    ("caps", "vss", ["CN"]),
    ("hvnmos", "vss", ["MN:f", "DN", "RN"], "above"),
    ("hvpmos", "vdd", ["MP", "DP:f", "RP:f"]),
    ("caps", "vss", ["CP"]),
]

# CAPACITOR ARRAY
# One quadrant, rows 0 to 7 from the outside in and columns 0 to 7 from the left edge in.
# A unit of group X in row r and column c has its p copy there and at (15 - r, 15 - c) and
# its n copy at (r, 15 - c) and (15 - r, c), so every group is common-centroid.
QUADRANT = [
    "D Ci D Ci D Ci D Ci",
    "Ci D Ci Ci Ci Ci D Ci",
    "Ci Cs Ci t2 Ci Cs Ci Ci",
    "Ci Ci t1 Ci Cs Ci t2 Ci",
    "Ci Cs Ci t3 Ci Cs Ci Ci",
    "Ci Ci Cs Ci t3 Ci Ci Ci",
    "Ci Cs Ci t3 Ci Cs Ci Ci",
    "Ci Ci Cs Ci t3 Ci Cs t0",
]
UNIT = 2.53                           # 10 fF cap_cmim, the trim LSB
PITCH_X = 4.2                         # top-metal plates 1.64 apart
PAIR_GAP = 1.64                       # rows whose plates face each other
GROUPS = {
    "Ci": ("sump", "outp", "sumn", "outn"), "Cs": ("topp", "botp", "topn", "botn"),
    **{f"t{bit}": (f"xtrp.t{bit}", f"xtrp.b{bit}", f"xtrn.t{bit}", f"xtrn.b{bit}") for bit in range(4)},
    "D": ("vss", "vss", "vss", "vss"),
}

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PCELLS = {"nmos": "nmos", "pmos": "pmos", "hvnmos": "nmosHV", "hvpmos": "pmosHV"}

# WIRING RULES
TRACK = 0.56                          # channel track pitch on Metal3
TRACK_WIDTH = 0.3
MARGIN = 0.5                          # from a row's metal to the first track
TRUNK = 0.6                           # side trunk pitch on Metal2
ARRAY_PITCH = 0.7                     # track pitch in the capacitor array
DEVICE_GAP = 0.6
MIM_PLATE = 0.6                       # cap_cmim's Metal5 bottom plate beyond the MIM, each side
WIDE_LINE = 10.0                      # Mn.f: beside a line wider than this, over a run longer
WIDE_SPACE = 0.6                      # than it, metal keeps this space
ROW_GAP = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


class Geometry:
    """Shapes, placed cells and pins, all in microns."""

    def __init__(self, kind="wire"):
        self.shapes, self.cells, self.pins = [], [], []
        self.kind = kind

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))))

    def via(self, level, x, y):
        x, y = snap(x), snap(y)
        half = 0.21 if level == 5 else 0.08 if level == 0 else 0.095
        self.box(VIA[level] if level else CONT, x - half, y - half, x + half, y + half)

    def pad(self, level, x, y):
        x, y = snap(x), snap(y)
        self.box(METAL[level], x - 0.13, y - 0.28, x + 0.13, y + 0.28)

    def pin(self, net, x, y, level, exit, keep=False):
        self.pins.append({"net": net, "x": x, "y": y, "level": level, "exit": exit, "keep": keep})

    def add(self, other, trans=db.DTrans()):
        self.shapes += [(layer, shape.transformed(trans)) for layer, shape in other.shapes]
        self.cells += [(cell, trans * place) for cell, place in other.cells]
        for pin in other.pins:
            point = trans * db.DPoint(pin["x"], pin["y"])
            exit = 1 if (trans * db.DVector(0, pin["exit"])).y > 0 else -1
            self.pins.append(pin | {"x": point.x, "y": point.y, "exit": exit})

    def extent(self, layers=None):
        found = db.DBox()
        for layer, shape in self.shapes:
            if layers is None or layer in layers:
                found += shape
        if layers is None:
            for cell, place in self.cells:
                found += LAYOUT.cell(cell).dbbox().transformed(place)
        return found


LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
VARIANTS = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in VARIANTS:
        VARIANTS[key] = LAYOUT.create_cell(name, "SG13_dev", parameters).cell_index()
    return VARIANTS[key]


def boxes(cell, layer):
    region = db.Region(LAYOUT.cell(cell).begin_shapes_rec(LAYOUT.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.each()), key=lambda box: box.left)


# DEVICES
def transistor(kind, width, length, fingers, drain, gate, source):
    """A PCell transistor with its gate contacted above the channel and its drain and source
    brought below it, drains on a Metal2 bar and sources on a Metal1 bar."""
    cell = pcell(PCELLS[kind], w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    geometry = Geometry("transistor")
    geometry.cells.append((cell, db.DTrans()))
    activ = boxes(cell, ACTIV)
    left, top = min(box.left for box in activ), max(box.top for box in activ)
    strips = [box for box in boxes(cell, METAL[1]) if box.bottom < top and box.top > 0]
    gates = boxes(cell, GATPOLY)

    # gate
    bar = top + 0.25
    middle = gates[len(gates) // 2].center().x
    for box in gates:
        geometry.box(GATPOLY, box.left, box.top - 0.05, box.right, bar + 0.3)
    geometry.box(GATPOLY, min(gates[0].left, middle - 0.15), bar, max(gates[-1].right, middle + 0.15), bar + 0.3)
    geometry.via(0, middle, bar + 0.15)
    geometry.box(METAL[1], middle - 0.155, bar - 0.005, middle + 0.155, bar + 0.305)
    geometry.via(1, middle, bar + 0.15)
    geometry.pad(2, middle, bar + 0.15)
    geometry.pin(gate, middle, bar + 0.15, 2, 1)

    # drains and sources
    centres = [box.center().x for box in strips]
    drains, sources = centres[1::2], centres[0::2]
    low = min(box.bottom for box in strips)
    nearest = lambda xs: min(xs, key=lambda x: abs(x - (left + strips[-1].right) / 2))
    drain_x, source_x = nearest(drains), nearest(sources)
    for x in drains:
        geometry.box(METAL[1], x - 0.125, -0.45, x + 0.125, low + 0.05)
        geometry.via(1, x, -0.3)
    geometry.box(METAL[2], min(drains) - 0.145, -0.4, max(drains) + 0.145, -0.2)
    geometry.pad(2, drain_x, -0.3)
    for box in strips[0::2]:
        geometry.box(METAL[1], box.left, -1.08, box.right, low + 0.05)
    geometry.box(METAL[1], min(sources) - 0.08, -1.08, max(sources) + 0.08, -0.82)
    geometry.box(METAL[1], source_x - 0.145, -1.08, source_x + 0.145, -0.82)
    geometry.via(1, source_x, -0.95)
    geometry.pad(2, source_x, -0.95)
    geometry.pin(drain, drain_x, -0.3, 2, -1)
    geometry.pin(source, source_x, -0.95, 2, -1)
    return geometry


def capacitor(size, top, bottom, exit=1, island=None, plate=None, tied=False, keep=False, plate_exit=None):
    """A cap_cmim whose top plate reaches Metal4 through a TopMetal1 strip and a Metal5 island
    on the side given by exit; its bottom-plate via is on the side given by plate_exit."""
    geometry = Geometry("capacitor")
    geometry.cells.append((pcell("cmim", w=f"{size:g}u", l=f"{size:g}u"), db.DTrans()))
    inset = min(0.005, (size - 1.64) / 2)
    geometry.box(METAL[6], inset, inset, size - inset, size - inset)
    island = size / 2 if island is None else island
    if plate is None:
        plate = size + 0.25 if size < 4 else size - 0.6
    plate_exit = exit if plate_exit is None else plate_exit
    edge, sign = (size, 1) if exit > 0 else (0, -1)
    island_y = edge + sign * 1.15
    geometry.box(METAL[6], island - 0.82, edge - sign * 0.5, island + 0.82, edge + sign * 1.78)
    geometry.box(METAL[5], island - 0.31, island_y - 0.31, island + 0.31, island_y + 0.31)
    geometry.via(5, island, island_y)
    if tied:
        geometry.box(METAL[5], island - 0.31, edge, island + 0.31, island_y)
        return geometry
    geometry.via(4, island, island_y)
    geometry.box(METAL[4], island - 0.15, island_y - 0.28, island + 0.15, island_y + 0.28)
    geometry.pin(top, island, island_y, 4, exit, keep)
    edge, sign = (size, 1) if plate_exit > 0 else (0, -1)
    geometry.via(4, plate, edge + sign * 0.3)
    geometry.box(METAL[4], plate - 0.15, edge + sign * 0.02, plate + 0.15, edge + sign * 0.58)
    geometry.pin(bottom, plate, edge + sign * 0.3, 4, plate_exit, keep)
    return geometry


def resistor(width, length, segments, first, second):
    """An rhigh in series segments, both ends on Metal1 below the body."""
    cell = pcell("rhigh", w=f"{width:g}u", l=f"{length / segments:g}u", NumberOfSegments=segments,
                 SegmentConnection="Serial")
    geometry = Geometry("resistor")
    geometry.cells.append((cell, db.DTrans()))
    ends = [box for box in boxes(cell, METAL[1]) if box.top < 0]
    for net, box in zip((first, second), (ends[0], ends[-1])):
        x, y = box.center().x, box.center().y
        geometry.via(1, x, y)
        geometry.pad(2, x, y)
        geometry.pin(net, x, y, 2, -1)
    return geometry


def device(entry, nets):
    kind, width, length, fingers, *terminals = entry
    named = [nets(net) for net in terminals]
    if kind == "cmim":
        return capacitor(width, *named, exit=-1)
    if kind == "rhigh":
        return resistor(width, length, fingers, *named)
    return transistor(kind, width, length, fingers, *named)


def core(geometry):
    """The box that rows align: the diffusion of a transistor, the plate of a capacitor."""
    found = db.DBox()
    for cell, place in geometry.cells:
        for layer in (ACTIV, (36, 0), (128, 0)):
            for box in boxes(cell, layer):
                found += box.transformed(place)
    return found if not found.empty() else geometry.extent()


def oriented(geometry, flags):
    """Mirror left to right (m) or turn the gate side over (f), keeping the core in place."""
    mirror, flip = "m" in flags, "f" in flags
    if not mirror and not flip:
        return geometry
    box = core(geometry)
    code = {(True, False): db.DTrans.M90, (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror, flip]
    shift = db.DVector(box.left + box.right if mirror else 0, box.bottom + box.top if flip else 0)
    result = Geometry()
    result.kind = geometry.kind
    result.add(geometry, db.DTrans(shift) * db.DTrans(code))
    return result


# ROWS
def plate(geometry):
    """The Metal5 bottom plate of a cap_cmim: MIM_PLATE beyond its MIM on each side."""
    return core(geometry).enlarged(MIM_PLATE, MIM_PLATE)


def spacing(one, other):
    if one.kind == other.kind == "capacitor":
        plates = plate(one), plate(other)
        wide = max(min(box.width(), box.height()) for box in plates) > WIDE_LINE
        run = min(box.height() for box in plates) > WIDE_LINE    # side by side in a row
        if wide and run:
            return 2 * MIM_PLATE + WIDE_SPACE
    if "capacitor" in (one.kind, other.kind):
        return 1.7
    if "resistor" in (one.kind, other.kind):
        return 1.2
    return DEVICE_GAP


class Row:
    """Items side by side with their body ties; pins leave it upwards or downwards."""

    def __init__(self, kind, well, groups, ties="below"):
        self.kind, self.well = kind, well
        self.geometry = Geometry()
        for centre, items in groups:
            spaces = [spacing(one, other) for one, other in zip(items, items[1:])]
            width = sum(core(item).width() for item in items) + sum(spaces)
            x = centre - width / 2
            for item, space in zip(items, spaces + [0]):
                box = core(item)
                self.geometry.add(item, db.DTrans(db.DVector(x - box.left, -box.bottom)))
                x += box.width() + space
        if kind != "caps" and kind != "array":
            self.ties(ties == "above")
        self.metal = self.geometry.extent([METAL[2], METAL[3], METAL[4]])
        self.body = self.geometry.extent()
        if kind == "caps":
            self.metal = db.DBox(self.metal.left, self.metal.bottom, self.metal.right, self.body.top)

    def ties(self, above=False):
        """A tie strip along the row, and for PMOS the well, implant and thick oxide around it."""
        geometry, body = self.geometry, self.geometry.extent()
        hv, pmos = self.kind.startswith("hv"), self.kind.endswith("pmos")
        x0, x1 = body.left - 1.0, body.right + 0.3
        wiring = self.geometry.extent([METAL[1], METAL[2], GATPOLY])
        y1 = wiring.bottom - 0.45 if not above else wiring.top + 0.81
        y0 = y1 - 0.36
        geometry.box(ACTIV, x0, y0, x1, y1)
        count = int((x1 - x0 - 0.4) / 1.0)
        for index in range(count + 1):
            geometry.via(0, x0 + 0.2 + index * (x1 - x0 - 0.4) / max(count, 1), (y0 + y1) / 2)
        geometry.box(METAL[1], x0, y0 + 0.03, x1, y1 - 0.03)
        tap_x = x0 + 0.35
        geometry.box(METAL[1], tap_x - 0.155, y0 + 0.03, tap_x + 0.155, y1 - 0.03)
        geometry.via(1, tap_x, (y0 + y1) / 2)
        geometry.pad(2, tap_x, (y0 + y1) / 2)
        geometry.pin(self.well, tap_x, (y0 + y1) / 2, 2, 1 if above else -1)
        activ = db.DBox()
        for cell, place in geometry.cells:
            for box in boxes(cell, ACTIV):
                activ += box.transformed(place)
        if pmos:
            enclosure = 0.7 if hv else 0.35
            geometry.box(NWELL, x0 - enclosure, min(y0, activ.bottom) - enclosure, x1 + enclosure,
                         max(y1 + enclosure, activ.top + (0.62 if hv else 0.31)))
            implant = db.DBox()
            for cell, place in geometry.cells:
                for box in boxes(cell, PSD):
                    implant += box.transformed(place)
            geometry.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
        else:
            geometry.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        if hv:
            geometry.box(THICKOX, x0 - 0.75, min(y0, activ.bottom) - 0.75, x1 + 0.75,
                         max(y1, activ.top) + (0.75 if pmos else 0.55))


# CAPACITOR ARRAY ROWS
def array_layout():
    """Group of every site, by (row, column), rows -1 and 16 and columns -1 and 16 being the ring."""
    sites = {}
    for row, text in enumerate(QUADRANT):
        for column, group in enumerate(text.split()):
            places = [(row, column, 0), (15 - row, 15 - column, 0), (row, 15 - column, 1), (15 - row, column, 1)]
            if group == "t0":
                places = places[::2] + places[1::2]
                sites[places[0][:2]], sites[places[1][:2]] = ("t0", 0), ("t0", 1)
                sites[places[2][:2]] = sites[places[3][:2]] = ("D", 0)
                continue
            for r, c, side in places:
                sites[r, c] = (group, side)
    return sites


def array_pair(index, sites):
    """Rows 2 index - 1 (plates facing up, strips down) and 2 index (strips up)."""
    geometry = Geometry()
    for lower, row in ((True, 2 * index - 1), (False, 2 * index)):
        y = 0 if lower else UNIT + PAIR_GAP
        for column in range(-1, 17):
            x = column * PITCH_X
            ring = row in (-1, 16) or column in (-1, 16)
            if ring:
                unit = capacitor(UNIT, "vss", "vss", exit=-1 if lower else 1,
                                 island=1.705 if lower else 0.825, tied=True)
            else:
                group, side = sites[row, column]
                top, bottom = GROUPS[group][2 * side: 2 * side + 2]
                if lower:
                    unit = capacitor(UNIT, top, bottom, exit=-1, island=1.705, plate=-0.27, keep=True)
                else:
                    unit = capacitor(UNIT, top, bottom, exit=1, island=0.825, plate=2.8, keep=True)
            geometry.add(unit, db.DTrans(db.DVector(x, y)))
    return geometry


def ring_bridges(pairs):
    """Metal5 joining the ring's plates and islands into one piece, tied to vss."""
    bridges = Geometry()
    left, right = -PITCH_X - 0.6, 16 * PITCH_X + UNIT + 0.6
    for y, row in pairs:
        for lower in (True, False):
            base = y + (0 if lower else UNIT + PAIR_GAP)
            ring_row = (lower and row == 0) or (not lower and row == 8)
            if ring_row:
                bridges.box(METAL[5], left, base - 0.6, right, base + UNIT + 0.6)
    for column in (-1, 16):
        x = column * PITCH_X
        bridges.box(METAL[5], x - 0.6, pairs[0][0] - 0.6, x + UNIT + 0.6, pairs[-1][0] + 2 * UNIT + PAIR_GAP + 0.6)
    return bridges


# CHANNELS
def stub_layer(pin):
    if pin["exit"] > 0:
        return 4 if pin["keep"] else 2
    return 4


def finish_pin(geometry, pin):
    """Bring the pin to the layer of its stub."""
    x, y, level, want = pin["x"], pin["y"], pin["level"], stub_layer(pin)
    if level == 2 and want == 4:
        geometry.via(2, x, y)
        geometry.pad(3, x, y)
        geometry.via(3, x, y)
    elif level == 4 and want == 2:
        geometry.via(3, x, y)
        geometry.pad(3, x, y)
        geometry.via(2, x, y)
    pin["stub"] = want


def build():
    nets_of = lambda instance, ports: (lambda net: ports.get(net, f"{instance}.{net}"))
    ota_nets = nets_of("xota", OTA1_PORTS)
    rows = []

    # OTA1
    for kind, well, names in OTA1_ROWS:
        items = []
        for entry in names:
            name, _, flags = entry.partition(":")
            items.append(oriented(device(OTA1[name], ota_nets), flags))
        rows.append(Row(kind, ota_nets(well), [(0, items)]))

    # TRIM ARRAYS AND TOP-PLATE SWITCHES
    for kind, well, names in TRIM_ROWS:
        groups = []
        for side, (instance, top) in enumerate((("xtrp", "topp"), ("xtrn", "topn"))):
            ports = {net: net for net in TRIM_SHARED} | TRIM_PORTS[instance]
            ports |= {f"mag{bit}": f"tmag{bit}" for bit in range(4)}
            switch = {"top": top, "sum": ports["sum"], "vcmi": "vcmi", "p1": "p1", "p2": "p2"}
            items = []
            for name in names:
                if name.startswith("xtop."):
                    entry = TOPSWITCH[name[5:]]
                    items.append(device(entry, nets_of(instance.replace("xtr", "xtop"), switch)))
                else:
                    items.append(device(TRIM_ARRAY[name], nets_of(instance, ports)))
            if side:
                items = [oriented(item, "m") for item in reversed(items)]
            groups.append(items)
        width = max(sum(core(item).width() + DEVICE_GAP for item in items) for items in groups)
        rows.append(Row(kind, well, [(-width / 2 - 1, groups[0]), (width / 2 + 1, groups[1])]))

    # SUMMING-NODE PRESETS
    # a row of their own, so that no summing-node track runs beside a QFG gate
    presets = []
    for side, (instance, a) in enumerate((("xpsp", "sump"), ("xpsn", "sumn"))):
        preset = device(PDSWITCH["M1"], nets_of(instance, {"a": a, "pre": "pre", "b": "vcmi"}))
        presets.append(((2 * side - 1) * PRESET_X, [oriented(preset, "m" if side else "")]))
    rows.append(Row("nmos", "vss", presets))

    # CAPACITOR ARRAY
    sites = array_layout()
    first_array = len(rows)
    centre = (15 * PITCH_X + UNIT) / 2
    for index in range(9):
        pair = array_pair(index, sites)
        shifted = Geometry()
        shifted.add(pair, db.DTrans(db.DVector(-centre, 0)))
        row = Row.__new__(Row)
        row.kind, row.well, row.geometry = "array", "vss", shifted
        row.metal = db.DBox(-centre, -0.65, centre, 2 * UNIT + PAIR_GAP + 0.65)
        row.body = shifted.extent()
        if index == 0:
            for column in (-1, 16):
                x = column * PITCH_X - 0.27 - centre
                shifted.via(4, x, -0.3)
                shifted.box(METAL[4], x - 0.15, -0.58, x + 0.15, -0.02)
                shifted.pin("vss", x, -0.3, 4, -1)
            row.metal = db.DBox(-centre, -0.7, centre, 2 * UNIT + PAIR_GAP + 0.65)
        rows.append(row)
    last_array = len(rows) - 1

    # QFG SWITCHES AND PRESETS
    for kind, well, names, *ties in SWITCH_ROWS:
        groups = []
        for position, pair in enumerate(SWITCH_ORDER):
            for side, instance in enumerate(pair):
                a, b, hn, hp = SWITCHES[instance]
                ports = {"a": a, "b": b, "hn": hn, "hp": hp, "pre": "pre", "pdb": "pdb", "vdd": "vdd", "vss": "vss"}
                items = []
                for entry in names:
                    name, _, flags = entry.partition(":")
                    if name in ("CN", "CP"):
                        _, size, _, _, top, bottom = QFG_SWITCH[name]
                        net = nets_of(instance, ports)
                        facing = 1 if name == "CN" else -1
                        item = capacitor(size, net(top), net(bottom), exit=facing, plate_exit=-facing)
                    else:
                        item = device(QFG_SWITCH[name], nets_of(instance, ports))
                    items.append(oriented(item, flags + ("m" if side else "")))
                if side:
                    items.reverse()
                groups.append(((position - 2.5) * SWITCH_PITCH * (1 - 2 * side), items))
        rows.append(Row(kind, well, groups, *ties))

    # FINISH PINS
    for row in rows:
        for pin in row.geometry.pins:
            finish_pin(row.geometry, pin)
        if row.kind != "array":
            row.metal = row.metal + row.geometry.extent([METAL[3], METAL[4]])
        row.body = row.geometry.extent()
    return route(rows, first_array, centre)


def partner(net):
    """The net of the other half that mirrors this one, or the net itself."""
    pairs = [("sump", "sumn"), ("outp", "outn"), ("topp", "topn"), ("botp", "botn"), ("vinp", "vinn"),
             ("vrefp", "vrefn"), ("tsign", "tsignb"), ("xota.o1p", "xota.o1n"), ("xota.cp", "xota.cn"),
             ("xota.zp", "xota.zn"), ("xtrp.", "xtrn."), ("xtopp.", "xtopn."), ("xpsp.", "xpsn."),
             ("xsinp.", "xsinn."), ("xsrpp.", "xsrnn."), ("xsrnp.", "xsrpn.")]
    for one, other in pairs:
        for a, b in ((one, other), (other, one)):
            if net == a or a.endswith(".") and net.startswith(a):
                return b + net[len(a):]
    return net


ARRAY_NETS = {"sump", "sumn", "outp", "outn", "topp", "topn", "botp", "botn", "vss"} | {
    f"xtr{side}.{plate}{bit}" for side in "pn" for plate in "tb" for bit in range(4)}
ARRAY_TRACKS = ["outp", "xtrp.b3", "xtrp.b2", "xtrp.b1", "xtrp.b0", "botp", "vss",
                "topp", "xtrp.t3", "xtrp.t2", "xtrp.t1", "xtrp.t0", "sump"]

# NET CLASSES
# Quiet nets reach a summing node in phase 2 and take charge from any net that moves beside
# them. Outside the array they take their own tracks, behind a vss shield.
QUIET = {"topp", "topn", "sump", "sumn"} | {
    f"xtr{side}.{net}" for side in "pn" for net in ("x", "t0", "t1", "t2", "t3")}
# Left-side trunks, the right side holding the partners at the same places. The trim gating
# and its clocks reach the trim rows only, so their trunks go inside the array nets' and their
# tracks cross no quiet trunk.
INNER_TRUNKS = ["p1d", "p2d", "xtrp.p1dn", "xtrp.hi", "xtrp.hib", "xtrp.lo"]
SIDE_TRUNKS = ["cmctl", "ibias", "vcmi", "vdd", "trimlo", "trimhi", "tsign", "tmag0", "tmag1", "tmag2",
               "tmag3", "xtrp.mb0", "xtrp.mb1", "xtrp.mb2", "xtrp.mb3", "xota.o1p", "xota.pdb", "xota.vbcn",
               "xota.x", "pd", "pre"]


def route(rows, first_array, centre):
    """Channels between the rows, one Metal3 track per net and side, and Metal2 trunks at both
    sides joining a net's tracks in different channels."""
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for pin in row.geometry.pins:
            channels[index + (1 if pin["exit"] > 0 else 0)].append((row, pin))
    arrays = {index for index in range(len(channels))
              if 0 < index < len(rows) and rows[index - 1].kind == "array" and rows[index].kind == "array"}

    # which side each net's pins lie on, channel by channel
    sides = []
    for channel in channels:
        found = {}
        for _, pin in channel:
            found.setdefault(pin["net"], set()).add(-1 if pin["x"] < 0 else 1)
        sides.append(found)
    for index in arrays:
        sides[index].setdefault("vss", set()).update({-1, 1})
    where = {}
    for index, found in enumerate(sides):
        for net in found:
            where.setdefault(net, []).append(index)
    trunks = {}
    for net, places in where.items():
        if len(places) < 2:
            continue
        wanted = set()
        for index in places:
            if len(sides[index][net]) == 1:
                wanted |= sides[index][net]
        if not wanted:
            xs = [pin["x"] for index in places for _, pin in channels[index] if pin["net"] == net]
            wanted = {-1 if sum(xs) < 0 else 1}
        trunks[net] = wanted

    # a net without a partner gets both sides, and partners get mirrored sides, so that the
    # two halves are wired alike
    for net in list(trunks):
        other = partner(net)
        if other == net:
            trunks[net] = {-1, 1}
        elif other in trunks:
            trunks[net] = trunks[net] | {-side for side in trunks[other]}
    for net, wanted in trunks.items():
        places = where[net]
        if len(wanted) == 2 and not any(len(sides[index][net]) == 2 for index in places):
            sides[min(places)][net] = {-1, 1}

    # a side's trunk that only one channel would reach joins nothing
    reaches = lambda index, net, side: side in sides[index][net] or not sides[index][net] & trunks[net]
    while True:
        idle = [(net, side) for net, found in trunks.items() for side in found if len(found) == 2
                and sum(reaches(index, net, side) for index in where[net]) < 2]
        if not idle:
            break
        net, side = idle[0]
        trunks[net].discard(side)
        if partner(net) != net and side * -1 in trunks.get(partner(net), ()) and len(trunks[partner(net)]) == 2:
            trunks[partner(net)].discard(-side)

    # trunk columns, mirrored between the halves
    span = db.DBox()
    for row in rows:
        span += row.body
    trunk_x, screens = {}, {}
    canonical = lambda net: min(net, partner(net))
    either = lambda net: -1 in trunks.get(net, ()) or 1 in trunks.get(partner(net), ())
    for side in (-1, 1):
        mine = (lambda net: net) if side < 0 else partner
        near = [mine(net) for net in ARRAY_TRACKS]
        # the far group has a vss screen where the near group has its vss trunk
        far = [partner(net) if partner(net) != net else "vss:screen" for net in near]
        places = ([mine(net) for net in INNER_TRUNKS if either(net)] + [None]
                  + [net for net in near if side in trunks.get(net, ())] + [None]
                  + [net for net in far if net == "vss:screen" or side in trunks.get(net, ())] + [None]
                  + [mine(net) for net in SIDE_TRUNKS if either(net)])
        places += sorted((net for net, found in trunks.items() if side in found and net not in places),
                         key=lambda net: (canonical(net), net != canonical(net) if side < 0 else net == canonical(net)))
        for order, net in enumerate(places):
            x = (span.left if side < 0 else span.right) + side * (1.0 + order * TRUNK)
            if net == "vss:screen":
                screens[side] = x
            elif side in trunks.get(net, ()):
                trunk_x[net, side] = x

    # tracks
    plans = []
    for index, channel in enumerate(channels):
        spans = {}
        for _, pin in channel:
            low, high = spans.get(pin["net"], (pin["x"], pin["x"]))
            spans[pin["net"]] = (min(low, pin["x"]), max(high, pin["x"]))
        if index in arrays:
            spans.setdefault("vss", (0, 0))
        for net, (low, high) in spans.items():
            for side in trunks.get(net, ()):
                if reaches(index, net, side):
                    x = screens[side] if net == "vss" else trunk_x[net, side]    # vss on to its screens
                    low, high = min(low, x), max(high, x)
            spans[net] = (low, high)
        # a net and its partner share a track where they do not overlap, else take two
        # neighbouring tracks
        units, done = [], set()
        for net in sorted(spans, key=lambda net: (spans[net][0], net)):
            if net in done:
                continue
            other, done = partner(net), done | {net}
            if other == net or other not in spans or other in done:
                units.append([(0, *spans[net], net)])
                continue
            done.add(other)
            apart = spans[net][1] + 0.6 < spans[other][0] or spans[other][1] + 0.6 < spans[net][0]
            units.append([(0, *spans[net], net), (0 if apart else 1, *spans[other], other)])
        if index in arrays:
            order = lambda net: ARRAY_TRACKS.index(net if net in ARRAY_TRACKS else partner(net))
            tracks = []
            shield = [(screens[-1], screens[1], "vss:shield")]
            for unit in sorted(units, key=lambda unit: min(order(net) for *_, net in unit)):
                pair = [[(s, e, net) for o, s, e, net in unit if o == offset] for offset in range(1 + max(o for o, *_ in unit))]
                # a pair on two tracks gets vss on both sides, as wide as the vss track
                tracks += [shield] + pair + [shield] if len(pair) == 2 else pair
            tracks = tidy(tracks, shield)
        else:
            # quiet nets apart from the rest, on the side that fewer stubs cross
            low = min([s for unit in units for _, s, _, _ in unit] + [screens[-1]])
            high = max([e for unit in units for _, _, e, _ in unit] + [screens[1]])
            shield = [(low, high, "vss:shield")]
            quiet = nest([unit for unit in units if unit[0][3] in QUIET], shield)
            tracks = nest([unit for unit in units if unit[0][3] not in QUIET], shield)
            if quiet and tracks:
                if quiet_below(channel, quiet, tracks):
                    tracks = quiet + [shield] + tracks
                else:
                    tracks = tracks + [shield] + quiet[::-1]
            elif quiet:
                tracks = quiet
            tracks = tidy(tracks, shield)
        plans.append(tracks)

    # rows and channels placed upwards
    floor = 0.0
    levels = []
    for index, tracks in enumerate(plans):
        below = rows[index - 1] if index else None
        pitch = ARRAY_PITCH if index in arrays else TRACK
        first = floor + (below.metal.top if below else 0) + MARGIN + TRACK_WIDTH / 2
        levels.append([first + number * pitch for number in range(len(tracks))])
        if index == len(rows):
            break
        row = rows[index]
        reach = (levels[-1][-1] if tracks else first - TRACK_WIDTH / 2) + TRACK_WIDTH / 2 + MARGIN
        row.y = reach - row.metal.bottom
        if below:
            row.y = max(row.y, floor + below.body.top + gap(below, row) - row.body.bottom)
        floor = row.y

    top = Geometry()
    for row in rows:
        top.add(row.geometry, db.DTrans(db.DVector(0, row.y)))
    ring = ring_bridges([(rows[first_array + index].y, index) for index in range(9)])
    for layer, shape in ring.shapes:
        top.shapes.append((layer, shape.moved(db.DVector(-centre, 0))))

    # tracks and stubs
    track_y = {}
    for channel, tracks, heights in zip(channels, plans, levels):
        at = {}
        for level, track in zip(heights, tracks):
            for start, end, net in track:
                name = net.partition(":")[0]
                if name == net:
                    at[net] = level
                middle, half = (start + end) / 2, max((end - start) / 2 + 0.15, 0.3)
                top.box(METAL[3], middle - half, level - 0.15, middle + half, level + 0.15)
                track_y.setdefault(name, []).append((level, start, end))
        for row, pin in channel:
            level = at[pin["net"]]
            x, y = pin["x"], pin["y"] + row.y
            half = 0.1 if pin["stub"] == 2 else 0.15
            top.box(METAL[pin["stub"]], x - half, min(y, level) - 0.145, x + half, max(y, level) + 0.145)
            top.via(2 if pin["stub"] == 2 else 3, x, level)

    # trunks
    for (net, side), x in trunk_x.items():
        reached = [level for level, start, end in track_y[net] if start - 0.01 <= x <= end + 0.01]
        top.box(METAL[2], x - 0.1, min(reached) - 0.145, x + 0.1, max(reached) + 0.145)
        for level in reached:
            top.via(2, x, level)

    # vss screens
    for x in screens.values():
        reached = [level for level, start, end in track_y["vss"] if start - 0.01 <= x <= end + 0.01]
        top.box(METAL[2], x - 0.1, min(reached) - 0.145, x + 0.1, max(reached) + 0.145)
        for level in reached:
            top.via(2, x, level)

    # port labels
    labels = []
    for net in PORTS:
        if (net, -1) in trunk_x or (net, 1) in trunk_x:
            side = -1 if (net, -1) in trunk_x else 1
            x = trunk_x[net, side]
            reached = [level for level, start, end in track_y[net] if start - 0.01 <= x <= end + 0.01]
            labels.append((2, net, x, (min(reached) + max(reached)) / 2))
        elif net in track_y:
            level, start, end = track_y[net][0]
            labels.append((3, net, (start + end) / 2, level))
        else:
            raise RuntimeError(f"port {net} is not drawn")
    return top, labels


def pack(units):
    """First-fit tracks for units of one or two neighbouring tracks."""
    tracks = []
    free = lambda k, s, e: k >= len(tracks) or all(end + 0.6 < s or e + 0.6 < start for start, end, _ in tracks[k])
    for unit in units:
        k = next(k for k in range(len(tracks) + 2) if all(free(k + o, s, e) for o, s, e, _ in unit))
        for o, s, e, net in unit:
            while len(tracks) <= k + o:
                tracks.append([])
            tracks[k + o].append((s, e, net))
    return tracks


def nest(units, shield):
    """Tracks for the units of one class. Partners on two tracks nest, each pair inside the one
    before, between two shields, so that every coupling across the halves has its mirror image."""
    pairs = [unit for unit in units if len(unit) == 2 and unit[1][0] == 1]
    tracks = pack([unit for unit in units if unit not in pairs])
    if pairs:
        tracks += [shield] + [[unit[0][1:]] for unit in pairs] + [[unit[1][1:]] for unit in reversed(pairs)] + [shield]
    return tracks


def tidy(tracks, shield):
    """Drop a shield next to another shield or next to a vss track at least as wide."""
    wide = lambda track: (len(track) == 1 and track[0][2] == "vss" and track[0][0] <= shield[0][0]
                          and track[0][1] >= shield[0][1])
    kept = []
    for number, track in enumerate(tracks):
        after = tracks[number + 1] if number + 1 < len(tracks) else None
        if track == shield and (kept and (kept[-1] == shield or wide(kept[-1])) or after and wide(after)):
            continue
        kept.append(track)
    return kept


def quiet_below(channel, quiet, rest):
    """Whether the quiet tracks go below the rest, so that fewer stubs cross between the two."""
    covering = lambda tracks, x: sum(start - 0.3 <= x <= end + 0.3 and ":" not in net
                                     for track in tracks for start, end, net in track)
    crossings = {True: 0, False: 0}
    for _, pin in channel:
        from_below = pin["exit"] > 0
        if pin["net"] in QUIET:
            crossings[not from_below] += covering(rest, pin["x"])
        else:
            crossings[from_below] += covering(quiet, pin["x"])
    return crossings[True] < crossings[False]


def gap(lower, upper):
    if lower.kind == "array" or upper.kind == "array":
        return 1.7
    return ROW_GAP


PORTS = ["vinp", "vinn", "vrefp", "vrefn", "hnin", "hpin", "hnq", "hpq", "hnqb", "hpqb", "pre", "pdb", "vcmi",
         "trimlo", "trimhi", "tsign", "tsignb", "tmag0", "tmag1", "tmag2", "tmag3", "p1", "p1d", "p2", "p2d",
         "outp", "outn", "cmctl", "ibias", "pd", "vdd", "vss"]


def write(top, labels):
    cell = LAYOUT.create_cell(CELL)
    for layer, shape in top.shapes:
        cell.shapes(LAYOUT.layer(*layer)).insert(shape)
    for index, place in top.cells:
        cell.insert(db.DCellInstArray(index, place))
    for level, net, x, y in labels:
        x, y, number = snap(x), snap(y), METAL[level][0]
        cell.shapes(LAYOUT.layer(number, 25)).insert(db.DText(net, x, y))
        half = 0.1
        cell.shapes(LAYOUT.layer(number, 2)).insert(db.DBox(x - half, y - half, x + half, y + half))
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    LAYOUT.write(OUTPUT)


if __name__ == "__main__":
    write(*build())
