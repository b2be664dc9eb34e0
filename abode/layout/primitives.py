# Layout primitives

from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from ..errors import InputError

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "salblock": (28, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1.pin": (8, 2),
    "metal1.text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "metal2.text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3.pin": (30, 2),
    "metal3.text": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4.pin": (50, 2),
    "metal4.text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "polyres": (128, 0),
    "extblock": (111, 0),
}

# Design rules used by the generators (um)
RULE = {
    "gate_endcap": 0.18,          # Gat.c
    "poly_space": 0.18,           # Gat.b
    "cont": 0.16,                 # Cnt.a
    "cont_space": 0.18,           # Cnt.b
    "activ_cont": 0.07,           # Cnt.c
    "poly_cont": 0.07,            # Cnt.d
    "cont_gate": 0.11,            # Cnt.f
    "m1_endcap": 0.05,            # M1.c1
    "m1_space": 0.18,             # M1.b
    "via": 0.19,                  # V1.a .. V4.a
    "via_space": 0.22,            # V1.b
    "via_side": 0.005,            # M2.c
    "via_end": 0.05,              # M2.c1
    "metal_area": 0.144,          # M2.d .. M5.d
    "m1_area": 0.09,              # M1.d
    "nwell_pmos": 0.31,           # NWell enclosure of a PMOS
    "nwell_ntap": 0.24,           # NW.e
    "psd_gate": 0.30,             # pSD.i
    "psd_activ": 0.18,            # pSD.c
    "topvia": 0.42,               # TV1.a
    "m5_topvia": 0.10,            # TV1.c
    "tm1_topvia": 0.42,           # TV1.d
    "tm1_width": 1.64,            # TM1.a
    "mim_m5": 0.60,               # MIM.c
    "mim_space": 0.60,            # MIM.b
    "mim_m5_space": 0.21,         # M5.b
    "m5_wide_space": 0.24,        # M5.e
    "tm1_space": 1.64,            # TM1.b
    "tm1_mim_space": 0.60,        # MIM.e
    "tm1_mim": 0.20,              # TopMetal1 beyond a unit it covers
    "topvia2": 0.90,              # TV2.a
    "tm_topvia2": 0.50,           # TV2.c, TV2.d
    "tm2_width": 2.00,            # TM2.a
    "vmim": 0.42,
    "rppd_head": 0.43,
    "rppd_salblock": 0.20,        # Rppd.c
    "rppd_psd": 0.18,             # Rppd.b
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """One cell of a layout, drawn in microns on the 5 nm grid."""

    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = LAYERS[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        shape = kdb.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        half = size / 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y, x0, y0, x1, y1):
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.cell.shapes(self.layer(f"{metal}.text")).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))

    def place(self, child, x=0, y=0):
        """An instance of another drawing's cell of the same layout."""
        self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), kdb.DTrans(snap(x), snap(y))))
        # Sort the instances at once, because klayout fails an internal check when a region read through
        # unsorted instances is evaluated inside a loop over a cell's shapes
        self.layout.update()

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def read_gds(path):
    """A layout from a GDS file; stops naming the file when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "cannot read the GDS (no such file)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        cause = str(error).removesuffix(" in Layout.read").split(", in file:", 1)[0].removesuffix(f": {path}")
        raise InputError(path, f"unreadable GDS: {cause}")
    return layout


# Cuts and vias

VIA_LAYERS = {
    ("metal1", "metal2"): "via1",
    ("metal2", "metal3"): "via2",
    ("metal3", "metal4"): "via3",
    ("metal4", "metal5"): "via4",
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]


def metal_pad(drawing, metal, x, y, vertical=True, length=None):
    """A pad of least area around a via, long along one axis."""
    width = 0.21 if metal == "metal1" else 0.2
    area = RULE["m1_area"] if metal == "metal1" else RULE["metal_area"]
    least = max(RULE["via"] + 2 * RULE["via_end"], area / width + 0.01)
    length = max(length or 0, least)
    if vertical:
        return drawing.box(metal, x - width / 2, y - length / 2, x + width / 2, y + length / 2)
    return drawing.box(metal, x - length / 2, y - width / 2, x + length / 2, y + width / 2)


def via(drawing, lower, upper, x, y, pads=True):
    """One cut between two adjacent metals, with pads on both."""
    drawing.square(VIA_LAYERS[(lower, upper)], x, y, RULE["via"])
    if pads:
        for metal in (lower, upper):
            metal_pad(drawing, metal, x, y, vertical=metal in ("metal1", "metal2"))


def via_stack(drawing, x, y, bottom, top):
    """Cuts from one metal up to another, stacked at one point; top may be topmetal1."""
    first = METALS.index(bottom)
    last = len(METALS) - 1 if top == "topmetal1" else METALS.index(top)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        via(drawing, lower, upper, x, y)
    if top == "topmetal1":
        topvia(drawing, x, y)


def topvia(drawing, x, y):
    """TopVia1 from a Metal5 island to TopMetal1."""
    size = RULE["topvia"]
    drawing.square("topvia1", x, y, size)
    drawing.square("metal5", x, y, size + 2 * RULE["m5_topvia"] + 0.2)


def poly_contact(drawing, x, y):
    """Contact on a poly pad with a Metal1 pad long enough for Via1."""
    pad = RULE["cont"] + 2 * RULE["poly_cont"]
    drawing.square("gatpoly", x, y, pad)
    drawing.square("cont", x, y, RULE["cont"])
    metal_pad(drawing, "metal1", x, y)


# Transistors

def contact_column(drawing, x, y0, y1):
    """Contacts in a column over diffusion from y0 to y1, with their Metal1."""
    size, space, inset = RULE["cont"], RULE["cont_space"], RULE["activ_cont"]
    usable = (y1 - y0) - 2 * inset
    count = max(1, int((usable + space) // (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    # Start on the grid, so that every contact keeps its spacing after rounding
    start = snap((y0 + y1) / 2 - span / 2)
    for number in range(count):
        bottom = start + number * (size + space)
        drawing.box("cont", x - size / 2, bottom, x + size / 2, bottom + size)
    low = start - RULE["m1_endcap"]
    high = start + span + RULE["m1_endcap"]
    least = RULE["m1_area"] / 0.21 + 0.01
    if high - low < least:
        middle = (low + high) / 2
        low, high = middle - least / 2, middle + least / 2
    drawing.box("metal1", x - 0.105, low, x + 0.105, high)
    return low, high


def strip(drawing, kind, xs, elements, y_edge, width, length):
    """A diffusion strip of one or more transistors in a row.

    xs holds the column centres; elements holds one entry per column, either
    ("d", net, contacted) for a diffusion column or ("g", net) for a gate.
    y_edge is the edge of the strip that faces the routing channel: its bottom
    for a PMOS strip and its top for an NMOS strip.
    """
    if elements[0][0] != "d" or elements[-1][0] != "d":
        raise ValueError("a strip starts and ends with diffusion")
    y0, y1 = (y_edge, y_edge + width) if kind == "pmos" else (y_edge - width, y_edge)
    half = RULE["cont"] / 2 + RULE["activ_cont"]
    drawing.box("activ", xs[0] - half, y0, xs[-1] + half, y1)
    terminals = []
    for x, element in zip(xs, elements):
        if element[0] == "g":
            drawing.box("gatpoly", x - length / 2, y0 - RULE["gate_endcap"], x + length / 2, y1 + RULE["gate_endcap"])
        elif element[2]:
            low, high = contact_column(drawing, x, y0, y1)
            terminals.append((x, low, high))
    if kind == "pmos":
        margin = RULE["psd_gate"]
        drawing.box("psd", xs[0] - half - margin, y0 - margin, xs[-1] + half + margin, y1 + margin)
    return y0, y1, terminals


# Transistor columns

PITCH = 0.42           # column pitch: one Metal2 riser per column
FIRST_COLUMN = 0.6
SUPPLIES = ("vdd", "vss")
REACH = RULE["via"] / 2 + RULE["via_end"]   # via centre to the end of its metal


class Frame(NamedTuple):
    """A row's rails, diffusion edges and gate rows from the bottom up, and the y of each net's Metal3 track."""
    rail: float
    n_bottom: float
    n_top: float
    n_gate: float
    p_gate: float
    p_bottom: float
    p_top: float
    vdd_y: float
    top: float
    tracks: dict


def diffusion(net, contacted=True):
    return ("d", net, contacted)


def gate(net):
    return ("g", net)


def is_terminal(element):
    """True where an element needs a Metal2 riser to a track."""
    if element is None:
        return False
    if element[0] == "g":
        return True
    return element[2] and element[1] not in SUPPLIES


def place_groups(groups, x):
    """Columns of (P width, N width, columns) groups from x on, one empty column between groups; returns the next free x too."""
    columns, widths = [], []
    for wp, wn, devices in groups:
        for top, bottom in devices:
            columns.append((snap(x), top, bottom))
            widths.append((wp, wn))
            x += PITCH
        x += PITCH
    return columns, widths, x


def strips_of(columns, widths, half):
    """Runs of consecutive elements in one half (0 top, 1 bottom)."""
    runs, current = [], []
    previous_x = None
    for (x, top, bottom), (wp, wn) in zip(columns, widths):
        element = (top, bottom)[half]
        if element is not None and (previous_x is None or abs(x - previous_x - PITCH) < 1e-6 or not current):
            current.append((x, element, (wp, wn)[half]))
        else:
            if current:
                runs.append(current)
            current = [(x, element, (wp, wn)[half])] if element is not None else []
        previous_x = x
    if current:
        runs.append(current)
    return runs


def draw_columns(drawing, columns, widths, frame, length):
    """Strips, supply straps and gate contacts of placed columns on a frame.

    Returns the y of every Via1 that a riser must join to its track, by
    column and net.
    """
    risers = {}

    def riser(x, net, y):
        risers.setdefault((x, net), []).append(y)

    def contact_at(x, y, net):
        poly_contact(drawing, x, y)
        via(drawing, "metal1", "metal2", x, y, pads=False)
        riser(x, net, y)

    # Transistor strips
    for half, kind, edge in ((0, "pmos", frame.p_bottom), (1, "nmos", frame.n_top)):
        for run in strips_of(columns, widths, half):
            xs = [x for x, _, _ in run]
            elements = [element for _, element, _ in run]
            width = run[0][2]
            _, _, contacts = strip(drawing, kind, xs, elements, edge, width, length)
            for (x, low, high), element in zip(contacts, [e for e in elements if e[0] == "d" and e[2]]):
                net = element[1]
                if net == "vdd":
                    drawing.box("metal1", x - 0.105, low, x + 0.105, frame.vdd_y)
                elif net == "vss":
                    drawing.box("metal1", x - 0.105, frame.rail / 2, x + 0.105, high)
                else:
                    y = low + REACH if kind == "pmos" else high - REACH
                    via(drawing, "metal1", "metal2", x, y, pads=False)
                    riser(x, net, y)

    # Gate connections
    for x, top_element, bottom_element in columns:
        top_gate = top_element is not None and top_element[0] == "g"
        bottom_gate = bottom_element is not None and bottom_element[0] == "g"
        shared = top_gate and bottom_gate and top_element[1] == bottom_element[1]
        alone_top = top_gate and not is_terminal(bottom_element)
        alone_bottom = bottom_gate and not is_terminal(top_element)
        if shared:
            net = top_element[1]
            drawing.box("gatpoly", x - length / 2, frame.n_top, x + length / 2, frame.p_bottom)
            contact_at(x, frame.tracks[net], net)
            continue
        if top_gate:
            net = top_element[1]
            y = frame.tracks[net] if alone_top else frame.p_gate
            drawing.box("gatpoly", x - length / 2, y, x + length / 2, frame.p_bottom)
            contact_at(x, y, net)
        if bottom_gate:
            net = bottom_element[1]
            y = frame.tracks[net] if alone_bottom else frame.n_gate
            drawing.box("gatpoly", x - length / 2, frame.n_top, x + length / 2, y)
            contact_at(x, y, net)
    return risers


def draw_riser(drawing, x, ys, track):
    """A Metal2 riser at x from its Via1 cuts to a track, and the Via2 onto the track."""
    low, high = min(ys + [track]), max(ys + [track])
    metal_pad(drawing, "metal2", x, (low + high) / 2, length=high - low + 2 * REACH)
    via(drawing, "metal2", "metal3", x, track, pads=False)


def track_span(xs):
    """The Metal3 span that reaches the Via2 of every riser at xs."""
    return min(xs) - REACH, max(xs) + REACH


def draw_track(drawing, y, x0, x1):
    """A Metal3 track of 0.2 um from x0 to x1."""
    # Lengthen a short track to 0.75 um, so that at 0.2 um wide it keeps the Metal3 least area (M3.d)
    if x1 - x0 < 0.75:
        x1 = x0 + 0.75
    drawing.box("metal3", x0, y - 0.1, x1, y + 0.1)


# Taps

def tap_row(drawing, kind, x0, x1, y):
    """A row of substrate or well contacts centred on y, from x0 to x1."""
    height = RULE["cont"] + 2 * RULE["activ_cont"] + 0.1
    drawing.box("activ", x0, y - height / 2, x1, y + height / 2)
    pitch = RULE["cont"] + RULE["cont_space"] + 0.06
    count = int((x1 - x0 - 2 * RULE["activ_cont"] - RULE["cont"]) // pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for number in range(count):
        drawing.square("cont", start + number * pitch, y, RULE["cont"])
    if kind == "ptap":
        drawing.box("psd", x0 - 0.03, y - height / 2 - 0.03, x1 + 0.03, y + height / 2 + 0.03)
    else:
        margin = RULE["nwell_ntap"]
        drawing.box("nwell", x0 - margin, y - height / 2 - margin, x1 + margin, y + height / 2 + margin)
    return height


# Resistor

def rppd(drawing, x, y0, width, length):
    """A vertical rppd resistor body centred on x, its body from y0 up; returns the bottom and top head contacts."""
    head = RULE["rppd_head"]
    y1 = y0 + length
    drawing.box("gatpoly", x - width / 2, y0 - head, x + width / 2, y1 + head)
    drawing.box("polyres", x - width / 2, y0, x + width / 2, y1)
    block = RULE["rppd_salblock"]
    drawing.box("salblock", x - width / 2 - block, y0, x + width / 2 + block, y1)
    margin = RULE["rppd_psd"]
    drawing.box("psd", x - width / 2 - margin, y0 - head - margin, x + width / 2 + margin, y1 + head + margin)
    drawing.box("extblock", x - width / 2 - block, y0 - head - margin, x + width / 2 + block, y1 + head + margin)
    heads = []
    for y in (y0 - head + RULE["poly_cont"] + RULE["cont"] / 2, y1 + head - RULE["poly_cont"] - RULE["cont"] / 2):
        drawing.square("cont", x, y, RULE["cont"])
        drawing.box("metal1", x - width / 2 + 0.02, y - 0.105, x + width / 2 - 0.02, y + 0.105)
        heads.append((x, y))
    return heads


# Capacitor units and bank

def cmim_unit(drawing, x0, y0, width, height):
    """One cap_cmim unit: the MIM and its Vmim cut, plates drawn by the bank."""
    drawing.box("mim", x0, y0, x0 + width, y0 + height)
    drawing.square("vmim", x0 + width / 2, y0 + height / 2, RULE["vmim"])


def pair_bank_width(width, columns):
    """Width of a pair bank from its slow-node landing to the bar's right edge."""
    island = RULE["topvia"] + 2 * RULE["m5_topvia"] + 0.2
    reach = RULE["topvia"] / 2 + RULE["tm1_topvia"]
    pitch = width + 2 * RULE["mim_m5"] + RULE["m5_wide_space"]
    return (reach + island / 2 + RULE["mim_m5_space"] + RULE["mim_m5"] + (columns - 1) * pitch + width
            + RULE["tm1_mim"] + RULE["tm1_space"] + RULE["tm1_width"])


def pair_bank_height(height):
    """Height of a pair bank's two rows of islands."""
    gap = RULE["tm1_mim"] + RULE["tm1_space"] + RULE["tm1_width"] / 2 - height / 2
    return 2 * (2 * height + gap + 2 * RULE["mim_m5"]) + RULE["m5_wide_space"]


def pair_bank(drawing, x0, middle, units, width, height, columns, b_track):
    """A bank of series pairs of MIM units, each pair on its own Metal5 island.

    The units of a pair share their lower plate, the island. The upper units
    of the lower pairs and the lower units of the upper pairs lie under one
    TopMetal1 strip, the slow node, centred on middle; the other units lie
    under TopMetal1 strips that a bar on the right joins, the switched plate.
    Pairs fill the columns from the bar leftwards, both rows of a column in
    turn, and the switched plate covers only the pairs drawn, so that its
    wiring grows with the unit count. The bar reaches the switched plate's
    track at b_track. Returns the x of the slow node's landing, left of the islands,
    and of the switched plate's landing on the bar.
    """
    margin = RULE["mim_m5"]
    space, wide_space = RULE["mim_m5_space"], RULE["m5_wide_space"]
    tm1_space = RULE["tm1_space"]
    over_s, over_b = RULE["tm1_mim"], RULE["tm1_width"] / 2 - height / 2
    gap = over_s + tm1_space + over_b
    inner = margin + wide_space / 2
    pitch = width + 2 * margin + wide_space
    island = RULE["topvia"] + 2 * RULE["m5_topvia"] + 0.2
    reach = RULE["topvia"] / 2 + RULE["tm1_topvia"]
    landing_x = x0 + reach
    first = landing_x + island / 2 + space + margin
    if units > 2 * columns:
        raise ValueError(f"a bank of {columns} columns holds at most {2 * columns} pairs, not {units}")

    # Islands and units
    rows = []
    for row, sign in ((0, -1), (1, 1)):
        near = middle + sign * inner
        far = near + sign * (height + gap + height)
        rows.append((near, far))
    leftmost = {}
    for number in range(units):
        column, row = divmod(number, 2)
        left = first + (columns - 1 - column) * pitch
        leftmost[row] = left
        near, far = rows[row]
        sign = 1 if row else -1
        low, high = sorted((near, far))
        drawing.box("metal5", left - margin, low - margin, left + width + margin, high + margin)
        for edge in (near, far - sign * height):
            bottom = edge if sign > 0 else edge - height
            cmim_unit(drawing, left, bottom, width, height)
    right = first + (columns - 1) * pitch + width

    # Slow node strip and its landing
    low_s = middle - inner - height - over_s
    high_s = middle + inner + height + over_s
    drawing.box("topmetal1", landing_x - reach, low_s, right + over_s, high_s)

    # Switched plate strips over the pairs drawn, joined by the bar
    bar_x0 = right + over_s + tm1_space
    bar_x1 = bar_x0 + RULE["tm1_width"]
    span = [b_track - reach, b_track + reach]
    for row, left in leftmost.items():
        near, far = rows[row]
        edge = far - (height if row else 0)
        drawing.box("topmetal1", left - over_b, edge - over_b, bar_x1, edge + height + over_b)
        span = [min(span[0], edge - over_b), max(span[1], edge + height + over_b)]
    if span[0] < rows[0][1] - over_b or span[1] > rows[1][1] + over_b:
        raise ValueError("the switched plate's track lies outside the bank")
    drawing.box("topmetal1", bar_x0, span[0], bar_x1, span[1])
    return landing_x, (bar_x0 + bar_x1) / 2


def row_supplies(drawing, row, right, spans):
    """The rails of a cell on a row, with its tap rows and NWell over each span of devices, and their labels."""
    drawing.box("metal1", 0, 0, right, row.rail)
    drawing.box("metal1", 0, row.vdd_y - row.rail / 2, right, row.top)
    for x0, x1 in spans:
        tap_row(drawing, "ptap", x0, x1, row.rail / 2)
        tap_row(drawing, "ntap", x0, x1, row.vdd_y)
        drawing.box("nwell", x0 - RULE["nwell_ntap"], row.p_bottom - RULE["nwell_pmos"], x1 + RULE["nwell_ntap"],
                    row.vdd_y)
    drawing.label("metal1", "vss", 0.2, row.rail / 2, 0.05, 0.05, 0.35, row.rail - 0.05)
    drawing.label("metal1", "vdd", 0.2, row.vdd_y, 0.05, row.vdd_y - row.rail / 2 + 0.05, 0.35, row.top - 0.05)
