# ROTAC bit slice layout
#
# Run with `klayout -zz -r layout/slice.py -rd output=build/layout/slice.gds` and KLAYOUT_PATH
# set to the kit's klayout folder, so the SG13_dev device library is loaded.

import pya

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2), "metal3.text": (30, 25), "metal4.pin": (50, 2), "metal4.text": (50, 25),
}

VIA = 0.19
PAD = 0.38            # 0.144 um2 of Metal2 to Metal4, the minimum area
PAD1 = 0.31           # Metal1 pad under Via1
GAP = 1.4             # between devices in a row, clears a gate drop beside a drain drop
TRACK = 0.65          # channel track pitch, pads of 0.38 side by side
COLUMN = 0.65         # grid of the inner columns
SUPPLY_WIDTH = 1.0    # vdd and vss spine columns
SUPPLY_SPACE = 0.5
S_BAR = -0.6          # source bar centre below the active area

# devices: name, kind, w, l, ng, drain, gate, source (resistor: a, b; capacitor: top, bottom)
# A flipped p row faces the n row below it, so the gates and drains of a gate's two halves meet in
# one channel. The input pair stands as a 2 x 2 common-centroid quad in its own well at the tail,
# with dummies at the row ends and the neutralising devices beside it in the same well.
ROWS = [
    ("delay_trim", "n", None, [
        ("ptap", "vss"),
        ("xndtrim2a", "nmos", 5, 1, 10, "ndx2", "nline", "vss"),
        ("xndtrim2b", "nmos", 5, 1, 10, "ndx2", "nline", "vss"),
        ("ptap", "vss"),
        ("xndtrim2c", "nmos", 5, 1, 10, "ndx2", "nline", "vss"),
        ("xndtrim2d", "nmos", 5, 1, 10, "ndx2", "nline", "vss"),
        ("ptap", "vss"),
    ]),
    ("delay_mirror", "n", None, [
        ("ptap", "vss"),
        ("xndtrimbotha", "nmos", 4.5, 1, 9, "ndx02", "nline", "vss"),
        ("xndtrimbothb", "nmos", 4.5, 1, 9, "ndx02", "nline", "vss"),
        ("ptap", "vss"),
        ("xndtrim0", "nmos", 2.5, 1, 5, "ndx0", "nline", "vss"),
        ("xndsw0", "nmos", 1, 0.13, 1, "nline", "trim0", "ndx0"),
        ("xndsw2", "nmos", 1, 0.13, 1, "nline", "trim2", "ndx2"),
        ("xndswboth", "nmos", 1, 0.13, 1, "ndx0", "trim2", "ndx02"),
        ("xndiode", "nmos", 5.5, 1, 11, "nline", "nline", "vss"),
        ("ptap", "vss"),
    ]),
    ("delay_bias", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xleg", "pmos", 3, 1, 6, "nline", "ibias_dly", "vdd"),
        ("xdiode", "pmos", 8, 1, 8, "ibias_dly", "ibias_dly", "vdd"),
        ("ntap", "vdd"),
        ("xlegtrim", "pmos", 3.5, 1, 7, "legx", "ibias_dly", "vdd"),
        ("xlegsw", "pmos", 1, 0.13, 1, "nline", "trim1", "legx"),
        ("ntap", "vdd"),
    ]),
    ("delay_caps", "c", None, [
        ("xrisetrimcap", "cmim", 9.35, 9.35, 1, "rise", "risex"),
        ("xfalltrimcap", "cmim", 9.35, 9.35, 1, "fall", "fallx"),
    ]),
    ("delay_logic", "n", None, [
        ("ptap", "vss"),
        ("xrisesink", "nmos", 5.5, 1, 11, "rise", "nline", "vss"),
        ("xriseload", "nmos", 0.5, 1, 1, "set", "nline", "vss"),
        ("xrisetrimsw", "nmos", 1, 0.13, 1, "risex", "trim3", "vss"),
        ("xriserestore", "nmos", 0.5, 0.13, 1, "set", "inb", "vss"),
        ("xsetn", "nmos", 1, 0.13, 1, "stateb", "set", "vss"),
        ("xdelayinvn", "nmos", 0.4, 0.13, 1, "inb", "g", "vss"),
        ("ptap", "vss"),
        ("xresetn", "nmos", 1, 0.13, 1, "gd", "reset", "vss"),
        ("xpdclamp", "nmos", 0.5, 0.13, 1, "gd", "pd", "vss"),
        ("xfallrestore", "nmos", 0.5, 0.13, 1, "reset", "g", "vss"),
        ("xfalltrimsw", "nmos", 1, 0.13, 1, "fallx", "trim3", "vss"),
        ("xfallload", "nmos", 0.5, 1, 1, "reset", "nline", "vss"),
        ("xfallsink", "nmos", 5.5, 1, 11, "fall", "nline", "vss"),
        ("ptap", "vss"),
    ]),
    ("delay_switch", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xrisepre", "pmos", 1, 0.13, 1, "rise", "g", "vdd"),
        ("xrisedet", "pmos", 0.6, 0.2, 1, "set", "rise", "vdd"),
        ("xstatebp", "pmos", 0.3, 0.3, 1, "stateb", "gd", "vdd"),
        ("xdelayoutp", "pmos", 1, 0.13, 1, "gd", "stateb", "vdd"),
        ("ntap", "vdd"),
        ("xdelayinvp", "pmos", 0.6, 0.13, 1, "inb", "g", "vdd"),
        ("xfallpre", "pmos", 1, 0.13, 1, "fall", "inb", "vdd"),
        ("xfalldet", "pmos", 0.6, 0.2, 1, "reset", "fall", "vdd"),
        ("ntap", "vdd"),
    ]),
    ("cleanup_n", "n", None, [
        ("ptap", "vss"),
        ("xnorn1", "nmos", 0.5, 0.13, 1, "nor", "b", "vss"),
        ("xnorn2", "nmos", 0.5, 0.13, 1, "nor", "bup", "vss"),
        ("xaoin1", "nmos", 1, 0.13, 1, "g", "bup", "aoin"),
        ("xaoin2", "nmos", 1, 0.13, 1, "aoin", "b", "vss"),
        ("xaoin3", "nmos", 1, 0.13, 1, "g", "nor", "vss"),
        ("xholdn", "nmos", 0.5, 0.13, 1, "holdn", "hold", "vss"),
        ("ptap", "vss"),
        ("xpassn", "nmos", 0.5, 0.13, 1, "store", "holdn", "gd"),
        ("xstoren", "nmos", 0.5, 0.13, 1, "storen", "store", "vss"),
        ("xkeepn", "nmos", 0.5, 0.13, 1, "store", "hold", "c"),
        ("xoutn1", "nmos", 1, 0.13, 1, "c", "storen", "vss"),
        ("xoutn2", "nmos", 0.5, 0.13, 1, "c", "clear", "vss"),
        ("ptap", "vss"),
    ]),
    ("cleanup_p", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xnorp1", "pmos", 2, 0.13, 1, "normid", "b", "vdd"),
        ("xnorp2", "pmos", 2, 0.13, 1, "nor", "bup", "normid"),
        ("xaoip1", "pmos", 2, 0.13, 1, "aoimid", "b", "vdd"),
        ("xaoip2", "pmos", 2, 0.13, 1, "aoimid", "bup", "vdd"),
        ("xaoip3", "pmos", 2, 0.13, 1, "g", "nor", "aoimid"),
        ("xholdp", "pmos", 1, 0.13, 1, "holdn", "hold", "vdd"),
        ("ntap", "vdd"),
        ("xpassp", "pmos", 0.5, 0.13, 1, "store", "hold", "gd"),
        ("xstorep", "pmos", 1, 0.13, 1, "storen", "store", "vdd"),
        ("xkeepp", "pmos", 0.5, 0.13, 1, "store", "holdn", "c"),
        ("xoutp1", "pmos", 2, 0.13, 1, "outmid", "storen", "vdd"),
        ("xoutp2", "pmos", 2, 0.13, 1, "c", "clear", "outmid"),
        ("ntap", "vdd"),
    ]),
    ("comparator_logic", "n", None, [
        ("ptap", "vss"),
        ("xpdn", "nmos", 0.5, 0.13, 1, "pdb", "pd", "vss"),
        ("xrefoff", "nmos", 0.5, 0.13, 1, "refgate", "pd", "vss"),
        ("xtailoff", "nmos", 0.3, 0.13, 1, "tail", "pd", "vss"),
        ("xdectailoff", "nmos", 0.3, 0.13, 1, "dectail", "pd", "vss"),
        ("xfullboff", "nmos", 0.3, 0.13, 1, "fullb", "pd", "vss"),
        ("ptap", "vss"),
        ("xinvn", "nmos", 0.5, 0.5, 1, "fullb", "copygate", "vss"),
        ("xcopydiode", "nmos", 0.5, 0.5, 1, "copygate", "copygate", "vss"),
        ("xsteerinvn", "nmos", 0.3, 0.13, 1, "steern", "fullb", "vss"),
        ("xnandna", "nmos", 1, 0.13, 1, "gated", "fullb", "nandmid"),
        ("xnandnb", "nmos", 1, 0.13, 1, "nandmid", "pdb", "vss"),
        ("xoutn", "nmos", 1.5, 0.13, 1, "b", "gated", "vss"),
        ("ptap", "vss"),
    ]),
    ("comparator_switch", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xpdp", "pmos", 0.5, 0.13, 1, "pdb", "pd", "vdd"),
        ("xbiasoff", "pmos", 0.5, 0.13, 1, "ibias_cmp", "pdb", "vdd"),
        ("ntap", "vdd"),
        ("xsteerinvp", "pmos", 0.5, 0.13, 1, "steern", "fullb", "vdd"),
        ("xnandpa", "pmos", 1, 0.13, 1, "gated", "fullb", "vdd"),
        ("xnandpb", "pmos", 1, 0.13, 1, "gated", "pdb", "vdd"),
        ("xoutp", "pmos", 3, 0.13, 2, "b", "gated", "vdd"),
        ("ntap", "vdd"),
    ]),
    ("comparator_sinks", "n", None, [
        ("ptap", "vss"),
        ("xhystsink", "nmos", 1, 4, 1, "hysttail", "refgate", "vss"),
        ("xsinkp", "nmos", 2.5, 4, 1, "loadp", "refgate", "vss"),
        ("xrefdiode", "nmos", 1, 4, 1, "refgate", "refgate", "vss"),
        ("xsinkn", "nmos", 2.5, 4, 1, "loadn", "refgate", "vss"),
        ("ptap", "vss"),
        ("xdectail", "nmos", 12, 4, 3, "dectail", "refgate", "vss"),
        ("ptap", "vss"),
    ]),
    ("comparator_decision", "n", None, [
        ("ptap", "vss"),
        ("xsteerp", "nmos", 0.5, 0.13, 1, "sourcep", "fullb", "hysttail"),
        ("xsteern", "nmos", 0.5, 0.13, 1, "sourcen", "steern", "hysttail"),
        ("xdiodep", "nmos", 2, 2, 1, "loadp", "loadp", "vss"),
        ("xdioden", "nmos", 2, 2, 1, "loadn", "loadn", "vss"),
        ("ptap", "vss"),
        ("xdecpa", "nmos", 4, 0.5, 2, "mirror", "loadp", "dectail"),
        ("xdecna", "nmos", 4, 0.5, 2, "full", "loadn", "dectail"),
        ("xdecnb", "nmos", 4, 0.5, 2, "full", "loadn", "dectail"),
        ("xdecpb", "nmos", 4, 0.5, 2, "mirror", "loadp", "dectail"),
        ("ptap", "vss"),
        ("xrp", "rppd", 2, 1.4, 1, "sourcep", "tail"),
        ("xrn", "rppd", 2, 1.4, 1, "sourcen", "tail"),
        ("ptap", "vss"),
    ]),
    ("comparator_mirror", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xcopyp", "pmos", 0.5, 0.13, 1, "copygate", "mirror", "vdd"),
        ("xmirroroff", "pmos", 0.3, 0.13, 1, "mirror", "pdb", "vdd"),
        ("xmirrorp", "pmos", 1.5, 0.5, 1, "mirror", "mirror", "vdd"),
        ("xfullp", "pmos", 1.5, 0.5, 1, "full", "mirror", "vdd"),
        ("xfulloff", "pmos", 0.3, 0.13, 1, "full", "pdb", "vdd"),
        ("xinvp", "pmos", 0.5, 0.13, 1, "fullb", "full", "vdd"),
        ("ntap", "vdd"),
    ]),
    ("input_lower", "p flipped", "tail", [
        ("ntap", "tail"),
        ("xdummy1", "pmos", 4, 0.33, 1, "tail", "tail", "tail"),
        ("xinpa", "pmos", 20, 0.33, 5, "loadp", "vp", "sourcep"),
        ("xinna", "pmos", 20, 0.33, 5, "loadn", "vf", "sourcen"),
        ("xdummy2", "pmos", 4, 0.33, 1, "tail", "tail", "tail"),
        ("xneutp", "pmos", 20, 0.13, 4, "loadn", "vp", "loadn"),
        ("ntap", "tail"),
    ]),
    ("input_upper", "p flipped", "tail", [
        ("ntap", "tail"),
        ("xdummy3", "pmos", 4, 0.33, 1, "tail", "tail", "tail"),
        ("xinnb", "pmos", 20, 0.33, 5, "loadn", "vf", "sourcen"),
        ("xinpb", "pmos", 20, 0.33, 5, "loadp", "vp", "sourcep"),
        ("xdummy4", "pmos", 4, 0.33, 1, "tail", "tail", "tail"),
        ("xneutn", "pmos", 20, 0.13, 4, "loadp", "vf", "loadp"),
        ("ntap", "tail"),
    ]),
    ("comparator_bias", "p flipped", "vdd", [
        ("ntap", "vdd"),
        ("xbias", "pmos", 10, 0.5, 5, "ibias_cmp", "ibias_cmp", "vdd"),
        ("xtaila", "pmos", 32, 0.5, 16, "tail", "ibias_cmp", "vdd"),
        ("ntap", "vdd"),
        ("xtailb", "pmos", 32, 0.5, 16, "tail", "ibias_cmp", "vdd"),
        ("xrefsrc", "pmos", 4, 0.5, 2, "refgate", "ibias_cmp", "vdd"),
        ("ntap", "vdd"),
    ]),
]

PORTS = ["vp", "vf", "bup", "trim3", "trim2", "trim1", "trim0", "hold", "clear", "ibias_cmp",
         "ibias_dly", "pd", "b", "g", "gd", "c", "vdd", "vss"]
SUPPLIES = ["vdd", "vss"]

# nets that hold still while the slice converts
QUIET = {"vdd", "vss", "nline", "legx", "ndx0", "ndx2", "ndx02", "tail", "refgate", "dectail", "ibias_cmp",
         "ibias_dly", "trim0", "trim1", "trim2", "trim3", "pd", "pdb", "clear", "hold", "holdn"}


class LayoutError(RuntimeError):
    pass


class Drawing:
    """Squares and vias drawn through the owner's own box()."""

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # vias with their pads
    def via(self, x, y, levels):
        for lower, cut, upper in levels:
            self.square(lower, x, y, PAD1 if lower == "metal1" else PAD)
            self.square(cut, x, y, VIA)
            self.square(upper, x, y, PAD)


class Slice(Drawing):
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("slice")
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("the kit's SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layers[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


    # make one device cell
    def pcell(self, kind, params):
        declaration = self.library.layout().pcell_declaration(kind)
        values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        values.update(params)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        return self.layout.cell(variant)

    def place(self, cell, x, y, flipped=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, flipped, x, y)))

    def shapes_of(self, cell, name):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layers[name])
        while not iterator.at_end():
            if not iterator.shape().is_text():
                boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return boxes


class Part(Drawing):
    def __init__(self, name):
        self.name = name
        self.flipped = False
        self.cells = []
        self.shapes = []
        self.terminals = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def mirror(self):
        """Turn the part upside down, so its gates and drains face the channel below."""
        self.flipped = True
        self.shapes = [(layer, pya.DBox(b.left, -b.top, b.right, -b.bottom)) for layer, b in self.shapes]
        self.cells = [(cell, pya.DBox(b.left, -b.top, b.right, -b.bottom)) for cell, b in self.cells]
        self.terminals = [(net, x, -y, direction) for net, x, y, direction in self.terminals]

    def extent(self):
        boxes = [shape for _, shape in self.shapes] + [bbox for _, bbox in self.cells]
        left = min(b.left for b in boxes)
        right = max(b.right for b in boxes)
        return left, right, max(b.top for b in boxes), min(b.bottom for b in boxes)


UP = [("metal1", "via1", "metal2")]
VIA2 = [("metal2", "via2", "metal3")]
VIA3 = [("metal3", "via3", "metal4")]
TO_METAL4 = VIA2 + VIA3
DOWN = UP + TO_METAL4


def transistor(slice_, name, kind, w, l, ng, drain, gate, source, flipped=False):
    """Sources join below the device and drop on Metal4, gates and drains rise on Metal2. A flipped
    device is drawn the same way and turned over, so its drops swap layers with their direction."""
    cell = slice_.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    part = Part(name)
    part.cells.append((cell, cell.dbbox()))
    width = w / ng
    strips = sorted((b for b in slice_.shapes_of(cell, "metal1") if abs(b.height() - width) < 1e-3),
                    key=lambda b: b.left)
    centres = sorted({round(b.center().x, 3) for b in strips})
    fingers = sorted({(round(b.left, 3), round(b.right, 3)): b for b in slice_.shapes_of(cell, "poly")}.values(),
                     key=lambda b: b.left)
    if len(centres) != ng + 1 or len(fingers) != ng:
        raise LayoutError(f"{name}: the {kind} cell has {len(centres)} contact strips and {len(fingers)} gates for ng={ng}")
    away = "up" if flipped else "down"
    toward = "down" if flipped else "up"

    # join the sources below the device
    sources = centres[0::2]
    for x in sources:
        part.box("metal1", x - 0.08, S_BAR, x + 0.08, 0)
    part.box("metal1", sources[0] - 0.08, S_BAR - 0.1, sources[-1] + 0.08, S_BAR + 0.1)
    part.via(sources[0], S_BAR, UP if flipped else DOWN)
    part.terminals.append((source, sources[0], S_BAR, away))

    # join the drains over the device
    drains = centres[1::2]
    for x in drains:
        part.via(x, width / 2, UP)
    part.box("metal2", drains[0], width / 2 - 0.15, drains[-1], width / 2 + 0.15)
    if flipped:
        part.via(drains[-1], width / 2, TO_METAL4)
    part.terminals.append((drain, drains[-1], width / 2, toward))

    # join the gates above the device
    gate_x = -0.5
    gate_y = width + 0.35
    for finger in fingers:
        part.box("poly", finger.left, width, finger.right, width + 0.5)
    part.box("poly", gate_x - 0.15, width + 0.2, fingers[-1].right, width + 0.5)
    part.square("cont", gate_x, gate_y, 0.16)
    part.via(gate_x, gate_y, DOWN if flipped else UP)
    part.terminals.append((gate, gate_x, gate_y, toward))
    if flipped:
        part.mirror()
    return part


def substrate_tie(slice_, net):
    cell = slice_.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    part = Part("ptap")
    part.cells.append((cell, cell.dbbox()))
    part.via(0.39, 0.39, UP)
    part.terminals.append((net, 0.39, 0.39, "up"))
    return part


def well_tie(net):
    """N+ active in the row's well. The kit's ntap1 draws nBuLay, which leaves slivers beside
    the buried layer that the deck derives from every NWell wider than 3 um."""
    part = Part("ntap")
    part.box("activ", 0, 0, 1.0, 1.0)
    for x in (0.25, 0.75):
        for y in (0.25, 0.75):
            part.square("cont", x, y, 0.16)
    part.box("metal1", 0.1, 0.1, 0.9, 0.9)
    part.via(0.5, 0.5, UP)
    part.terminals.append((net, 0.5, 0.5, "up"))
    return part


def resistor(slice_, name, w, l, upper, lower):
    cell = slice_.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"})
    part = Part(name)
    part.cells.append((cell, cell.dbbox()))
    part.via(w / 2, l + 0.28, UP)
    part.terminals.append((upper, w / 2, l + 0.28, "up"))
    part.via(w / 2, -0.28, DOWN)
    part.terminals.append((lower, w / 2, -0.28, "down"))
    return part


def capacitor(slice_, name, w, l, top_plate, bottom_plate):
    cell = slice_.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
    part = Part(name)
    part.cells.append((cell, cell.dbbox()))

    # take the top plate out to its own Metal5 island
    middle = l / 2
    island = w + 1.85
    part.box("topmetal1", w - 0.85, middle - 0.82, island + 0.8, middle + 0.82)
    part.box("metal5", island - 0.6, middle - 1.1, island + 0.6, middle + 0.6)
    part.square("topvia1", island, middle, 0.42)
    part.via(island, middle - 0.83, [("metal4", "via4", "metal5")])
    part.terminals.append((top_plate, island, middle - 0.83, "down"))

    # take the bottom plate out on a Metal5 tab
    part.box("metal5", -2.0, middle - 0.5, -0.5, middle + 0.5)
    part.via(-1.4, middle, [("metal4", "via4", "metal5")])
    part.terminals.append((bottom_plate, -1.4, middle, "down"))
    return part


def make_part(slice_, entry, flipped):
    if entry[0] == "ptap":
        return substrate_tie(slice_, entry[1])
    if entry[0] == "ntap":
        return well_tie(entry[1])
    name, kind = entry[0], entry[1]
    if kind in ("nmos", "pmos"):
        return transistor(slice_, *entry, flipped=flipped)
    if kind == "rppd":
        return resistor(slice_, name, entry[2], entry[3], entry[5], entry[6])
    if kind == "cmim":
        return capacitor(slice_, name, entry[2], entry[3], entry[5], entry[6])
    raise LayoutError(f"{name}: unknown device kind {kind}")


def interleaved(nets):
    """Track order with a quiet net between switching ones where there are enough."""
    quiet = sorted(net for net in nets if net in QUIET)
    switching = sorted(net for net in nets if net not in QUIET)
    order = []
    while quiet or switching:
        if switching:
            order.append(switching.pop(0))
        if quiet:
            order.append(quiet.pop(0))
    return order


def build(output):
    slice_ = Slice()

    # place each row left to right
    rows = []
    for row_name, kind, well, entries in ROWS:
        flipped = kind.endswith("flipped")
        kind = kind.split()[0]
        cursor = 0.0
        parts = []
        for entry in entries:
            part = make_part(slice_, entry, flipped)
            left, right, top, bottom = part.extent()
            part.x = cursor - left
            cursor = part.x + right + GAP
            parts.append(part)
        top = max(part.extent()[2] for part in parts)
        bottom = min(part.extent()[3] for part in parts)
        rows.append({"name": row_name, "kind": kind, "well": well, "parts": parts,
                     "top": top, "bottom": bottom, "right": cursor - GAP})

    # collect each channel's drops
    channels = [dict() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for part in row["parts"]:
            for net, x, y, direction in part.terminals:
                channel = channels[index + 1] if direction == "up" else channels[index]
                channel.setdefault(net, []).append((part.x + x, index, y, direction))

    # stack channels and rows
    heights = [max(3.0, len(channel) * TRACK + 1.2) for channel in channels]
    y = 0.0
    for index, row in enumerate(rows):
        y += heights[index]
        row["y"] = y - row["bottom"]
        y = row["y"] + row["top"]
    channel_bottoms = []
    y = 0.0
    for index in range(len(channels)):
        channel_bottoms.append(y)
        if index < len(rows):
            y = rows[index]["y"] + rows[index]["top"]
    height = channel_bottoms[-1] + heights[-1]

    # give the supplies wide columns on the left
    seen = {}
    for index, channel in enumerate(channels):
        for net in channel:
            seen.setdefault(net, []).append(index)
    missing = [net for net in PORTS if net not in seen]
    if missing:
        raise LayoutError(f"ports with no device: {missing}")
    columns = {}
    x = -1.5
    for net in SUPPLIES:
        x -= SUPPLY_WIDTH / 2
        columns[net] = (x, SUPPLY_WIDTH)
        x -= SUPPLY_WIDTH / 2 + SUPPLY_SPACE
    left_edge = x - 1.0

    # join the channels of every inner net by its own column near its drops
    # A column crosses rows on Metal4, where a row has Metal4 only in its source drops.
    blocked = {}
    for index, row in enumerate(rows):
        for part in row["parts"]:
            for net, x, y, direction in part.terminals:
                if direction == "down":
                    blocked.setdefault(index, []).append(part.x + x)
    width_rows = max(row["right"] for row in rows)
    grid = [round(COLUMN * k, 3) for k in range(int(width_rows / COLUMN) + 1)]
    taken = []
    inner = [net for net in seen if net not in columns and len(seen[net]) > 1]
    for net in sorted(inner, key=lambda net: (min(seen[net]) - max(seen[net]), net)):
        first, last = min(seen[net]), max(seen[net])
        drops = sorted(x for index in seen[net] for x, *_ in channels[index][net])
        target = drops[len(drops) // 2]
        for x in sorted(grid, key=lambda x: abs(x - target)):
            if any(abs(x - other) < 0.7 for index in range(first, min(last, len(rows) - 1) + 1)
                   for other in blocked.get(index, [])):
                continue
            if any(abs(x - other) < 0.7 and not (other_last < first or other_first > last)
                   for other, other_first, other_last in taken):
                continue
            break
        else:
            raise LayoutError(f"no free column for {net}")
        taken.append((x, first, last))
        columns[net] = (x, 0.2)
    width = max([width_rows] + [x for x, _, _ in taken]) + 1.0 - left_edge

    # draw the devices
    for row in rows:
        for part in row["parts"]:
            for cell, _ in part.cells:
                slice_.place(cell, part.x, row["y"], part.flipped)
            for layer, shape in part.shapes:
                slice_.top.shapes(slice_.layers[layer]).insert(shape.moved(part.x, row["y"]))

    # cover each p row with its well
    for index, row in enumerate(rows):
        if row["kind"] != "p":
            continue
        wells = []
        for part in row["parts"]:
            for cell, _ in part.cells:
                for shape in slice_.shapes_of(cell, "nwell"):
                    if part.flipped:
                        shape = pya.DBox(shape.left, -shape.top, shape.right, -shape.bottom)
                    wells.append(shape.moved(part.x, row["y"]))
            for layer, shape in part.shapes:
                if layer == "activ":
                    wells.append(shape.enlarged(0.31, 0.31).moved(part.x, row["y"]))
        left = min(b.left for b in wells)
        right = max(b.right for b in wells)
        bottom = min(b.bottom for b in wells)
        top = max(b.top for b in wells)
        if index > 0 and rows[index - 1]["kind"] == "p" and rows[index - 1]["well"] == row["well"]:
            bottom = rows[index - 1]["well_top"]
        row["well_top"] = top
        slice_.box("nwell", left, bottom, right, top)

    # run one track a net in each channel, with its drops and its column
    spans = {}
    labels = {}
    for index, channel in enumerate(channels):
        for track, net in enumerate(interleaved(channel)):
            track_y = channel_bottoms[index] + 0.6 + TRACK * track + TRACK / 2
            xs = []
            for x, row_index, y, direction in channel[net]:
                terminal_y = rows[row_index]["y"] + y
                xs.append(x)
                if direction == "up":
                    slice_.box("metal2", x - 0.1, terminal_y, x + 0.1, track_y)
                    slice_.via(x, track_y, VIA2)
                else:
                    slice_.box("metal4", x - 0.1, terminal_y, x + 0.1, track_y)
                    slice_.via(x, track_y, VIA3)
            if net in columns:
                column_x, _ = columns[net]
                xs.append(column_x)
                slice_.via(column_x, track_y, VIA3)
                spans.setdefault(net, []).append(track_y)
            if len(xs) < 2 and net in PORTS:
                xs.append(xs[0] - 1.0)
            if len(xs) < 2:
                raise LayoutError(f"net {net} has one drop in channel {index} and no column")
            if net in PORTS and net not in columns and net not in labels:
                labels[net] = (min(xs), track_y)
            slice_.box("metal3", min(xs) - 0.1, track_y - 0.1, max(xs) + 0.1, track_y + 0.1)

            # fill between close pads, which would leave a notch in the track
            xs.sort()
            for left, right in zip(xs, xs[1:]):
                if 0 < right - left < PAD + 0.25:
                    slice_.box("metal3", left, track_y - PAD / 2, right, track_y + PAD / 2)

    # label each port where its lowest track starts
    # A port sits inside the slice, on the track next to its devices, so its wiring stays short.
    for net, (x, y) in labels.items():
        slice_.box("metal3.pin", x - 0.1, y - 0.1, x + 0.3, y + 0.1)
        slice_.top.shapes(slice_.layers["metal3.text"]).insert(pya.DText(net, pya.DTrans(x + 0.1, y)))

    # draw the supply columns and label them at their top
    for net, (x, column_width) in columns.items():
        if net not in spans:
            continue
        bottom = min(spans[net]) - 0.3
        top = max(spans[net]) + 0.3
        slice_.box("metal4", x - column_width / 2, bottom, x + column_width / 2, top)
        if net in PORTS:
            slice_.box("metal4.pin", x - column_width / 2, top - 0.6, x + column_width / 2, top)
            slice_.top.shapes(slice_.layers["metal4.text"]).insert(pya.DText(net, pya.DTrans(x, top - 0.3)))

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    slice_.layout.write(output, options)
    drawn = slice_.top.dbbox()
    print(f"slice: {len(rows)} rows, {sum(len(r['parts']) for r in rows)} parts, "
          f"{drawn.width():.2f} x {drawn.height():.2f} um drawn, written to {output}")


build(globals().get("output", "build/layout/slice.gds"))
