# Delay cell layout

from graphlib import CycleError, TopologicalSorter

from .. import design
from . import dca_flop
from .primitives import (FIRST_COLUMN, PITCH, RULE, Drawing, Frame, diffusion, draw_columns, draw_riser, draw_track, gate, is_terminal,
                         pair_bank, pair_bank_height, pair_bank_width, place_groups, row_supplies, rppd, snap, track_span, via, via_stack)

TRACK = 0.50           # Metal3 track pitch, leaves Metal2 space between risers that meet
RESISTOR_PITCH = 1.40  # between the vertical resistors
BANK_COLUMNS = 4       # pairs in each row of the bank
PORTS = ("ci", "co", "d", "q", "clr")
PASSIVE_NETS = ("a", "s", "b", "sp", "sn")   # nets that reach the resistors and the bank
FLOP_NETS = {"clk": "co"}   # flop ports on cell nets of another name
GATE_PAD = 0.35        # gate contact centre to the diffusion edge


def inverter(input_net, output_net, fingers, sources=("vdd", "vss")):
    columns = [(diffusion(sources[0]), diffusion(sources[1]))]
    for finger in range(fingers):
        columns.append((gate(input_net), gate(input_net)))
        columns.append((diffusion(output_net), diffusion(output_net)) if finger % 2 == 0
                       else (diffusion(sources[0]), diffusion(sources[1])))
    return columns


def switch(control, plate, fingers):
    columns = [(None, diffusion(plate))]
    for finger in range(fingers):
        columns.append((None, gate(control)))
        columns.append((None, diffusion("vss") if finger % 2 == 0 else diffusion(plate)))
    return columns


def on_cell(element):
    """A flop column element on the cell's net."""
    if element is None:
        return None
    return (element[0], FLOP_NETS.get(element[1], element[1]), *element[2:])


def groups(sizing, units):
    """The cell's devices as column groups, the flop's first: (P width, N width, columns)."""
    inverter1, inverter2 = sizing["inverter1"], sizing["inverter2"]
    switch_w, switch_fingers = design.switch(sizing, units)
    for stage in (inverter1, inverter2):
        if stage["fingers_n"] != stage["fingers_p"]:
            raise ValueError("an inverter needs as many PMOS as NMOS fingers")
    flop = [(wp, wn, [(on_cell(top), on_cell(bottom)) for top, bottom in columns])
            for wp, wn, columns in dca_flop.groups(sizing)]
    return flop + [
        # inverter 2, an rppd in each source
        (inverter2["wp"] / inverter2["fingers_p"], inverter2["wn"] / inverter2["fingers_n"],
         inverter("s", "co", inverter2["fingers_p"], ("sp", "sn"))),
        # resistors
        None,
        # inverter 1
        (inverter1["wp"] / inverter1["fingers_p"], inverter1["wn"] / inverter1["fingers_n"], inverter("ci", "a", inverter1["fingers_p"])),
        # bank switch
        (0, switch_w / switch_fingers, switch("q", "b", switch_fingers)),
    ]


def resistor_count(sizing):
    return sizing["resistor"]["segments"] + 2


def place(sizing, units):
    """Columns with x positions, one empty column between groups, and the span left for the resistors."""
    every = groups(sizing, units)
    split = every.index(None)
    columns, widths, x = place_groups(every[:split], FIRST_COLUMN)
    gap = (snap(x - PITCH / 2), snap(x - PITCH / 2 + resistor_count(sizing) * RESISTOR_PITCH + 0.3))
    more, more_widths, x = place_groups(every[split + 1:], gap[1] + PITCH)
    return columns + more, widths + more_widths, snap(x), gap


def track_order(columns, extra):
    """Order the tracks bottom to top so that no two risers in a column cross."""
    nets = []
    for _, top, bottom in columns:
        for element in (top, bottom):
            if is_terminal(element) and element[1] not in nets:
                nets.append(element[1])
    for net in extra:
        if net not in nets:
            nets.append(net)
    # Lists, not sets, keep the order the same under every hash seed
    below = {net: [] for net in nets}
    for _, top, bottom in columns:
        if is_terminal(top) and is_terminal(bottom) and top[1] != bottom[1] and bottom[1] not in below[top[1]]:
            below[top[1]].append(bottom[1])
    try:
        order = list(TopologicalSorter(below).static_order())
    except CycleError as error:
        raise ValueError(f"no track order lets the risers pass: {error.args[1]}")
    return order


def vertical(widths, order):
    """Rails, diffusion edges, gate rows and tracks, from the bottom up."""
    rail = 0.6
    height_n = max(wn for _, wn in widths)
    height_p = max(wp for wp, _ in widths)
    # Set the NMOS diffusion above the ptap row's Activ (0.2 over the rail's centre) and pSD (0.03) by the pSD space
    # to an NMOS gate (0.3) and the gate end cap, so that the tap's pSD keeps clear of every gate. The last 0.1 um is margin.
    n_bottom = rail / 2 + 0.2 + 0.03 + 0.3 + RULE["gate_endcap"] + 0.1
    n_top = n_bottom + height_n
    n_gate = n_top + GATE_PAD
    p_gate = n_gate + TRACK * (len(order) + 1)
    p_bottom = p_gate + GATE_PAD
    p_top = p_bottom + height_p
    vdd_y = p_top + RULE["psd_gate"] + 0.05 + 0.25
    tracks = {net: snap(n_gate + TRACK * (index + 1)) for index, net in enumerate(order)}
    return Frame(rail, n_bottom, n_top, n_gate, p_gate, p_bottom, p_top, vdd_y, vdd_y + rail / 2, tracks)


def frame(sizing, units):
    """The frame of a cell with a bank of units, which its flop is drawn on too."""
    columns, widths, _, _ = place(sizing, units)
    return vertical(widths, track_order(columns, PASSIVE_NETS))


def flop_frame(row):
    """A cell's frame with the tracks named by the flop's own nets."""
    ports = {net: port for port, net in FLOP_NETS.items()}
    return row._replace(tracks={ports.get(net, net): y for net, y in row.tracks.items()})


def width(sizing):
    """The footprint's width, the same for every variant."""
    return snap(place(sizing, 2 * BANK_COLUMNS)[2] + 0.1)


def resistor_room(vdd_y, rail):
    """The longest body between the rails, whose head via pads keep Metal1 space to the rails."""
    pad = max(RULE["via"] + 2 * RULE["via_end"], RULE["m1_area"] / 0.21 + 0.01) / 2
    reach = max(RULE["rppd_head"] - RULE["poly_cont"] - RULE["cont"] / 2 + pad + RULE["m1_space"],
                RULE["rppd_head"] + RULE["rppd_psd"])
    return (vdd_y - rail / 2) - rail - 2 * reach


def longest_resistor(sizing, units):
    """The longest series resistor that the cell holds in its segments, in um."""
    row = frame(sizing, units)
    return resistor_room(row.vdd_y, row.rail) * sizing["resistor"]["segments"]


def build(sizing, name, flat=False, layout=None, flop=None):
    """One variant, with the flop placed as a cell of its own, or drawn into the variant's cell where flat.

    Variants drawn into one layout share one flop: pass what dca_flop.build returned there as flop."""
    sizing = design.variant(sizing, name)
    units = sizing["cells"][name]["units"]
    peak = 2 * BANK_COLUMNS
    if not 1 <= units <= peak:
        raise ValueError(f"the bank holds 1 to {peak} pairs, not {units}")
    if not sizing["unit"]["series"]:
        raise ValueError("the bank generator draws series pairs of units only")
    length = sizing["l"]
    columns, widths, _, gap = place(sizing, units)
    # Every variant has the peak cell's footprint
    logic_end = place(sizing, peak)[2]
    row = vertical(widths, track_order(columns, PASSIVE_NETS))
    rail, vdd_y, top, tracks = row.rail, row.vdd_y, row.top, row.tracks
    drawing = Drawing(name, layout)

    # Flop at the left end, in the cell's coordinates
    if flat:
        flop_ports = dca_flop.draw(drawing, sizing, flop_frame(row))
    else:
        if flop is None:
            flop = dca_flop.build(sizing, flop_frame(row), drawing.layout)
        flop, flop_ports = flop
        drawing.place(flop)
    ends = {FLOP_NETS.get(port, port): span for port, span in flop_ports.items()}

    # Transistors right of the flop
    flop_columns = sum(len(group[2]) for group in dca_flop.groups(sizing))
    risers = draw_columns(drawing, columns[flop_columns:], widths[flop_columns:], row, length)

    def riser(x, net, y):
        risers.setdefault((x, net), []).append(y)

    # Resistors between inverter 2 and inverter 1, each drawn upright
    resistor, sources = sizing["resistor"], sizing["degeneration"]
    segments = resistor["segments"]
    lengths = [resistor["l"] / segments] * segments + [sources["lp"], sources["ln"]]
    resistor_widths = [resistor["w"]] * segments + [sources["w"], sources["w"]]
    middle_y = snap(top / 2)
    room = resistor_room(vdd_y, rail)
    if resistor["l"] / segments > room:
        raise ValueError(f"the series resistor of {resistor['l']:.3f} um in {segments} segments is longer than the "
                         f"{room * segments:.3f} um that the cell holds ({room:.3f} um a segment between the rails)")
    if max(sources["lp"], sources["ln"]) > room:
        raise ValueError(f"a source resistor of {max(sources['lp'], sources['ln']):.3f} um is longer than the "
                         f"{room:.3f} um that the cell holds between the rails")
    heads = []
    for index, (size, width) in enumerate(zip(lengths, resistor_widths)):
        x = snap(gap[0] + (index + 0.5) * RESISTOR_PITCH)
        heads.append(rppd(drawing, x, snap(middle_y - size / 2), width, size))
    right = snap(logic_end + 0.1)

    # Series segments in a meander, slow node at the last segment
    via(drawing, "metal1", "metal2", *heads[0][1])
    riser(heads[0][1][0], "a", heads[0][1][1])
    for index in range(segments - 1):
        end = 0 if index % 2 == 0 else 1
        (x0, y0), (x1, _) = heads[index][end], heads[index + 1][end]
        drawing.box("metal1", x0, y0 - 0.105, x1, y0 + 0.105)
    free = 0 if segments % 2 else 1
    slow_head = heads[segments - 1][free]
    via(drawing, "metal1", "metal2", *slow_head)
    riser(slow_head[0], "s", slow_head[1])

    # Source resistors of inverter 2, from their rails
    (p_low, p_high), (n_low, n_high) = heads[segments], heads[segments + 1]
    drawing.box("metal1", p_high[0] - 0.105, p_high[1], p_high[0] + 0.105, vdd_y)
    drawing.box("metal1", n_low[0] - 0.105, rail / 2, n_low[0] + 0.105, n_low[1])
    for (x, y), net in ((p_low, "sp"), (n_high, "sn")):
        via(drawing, "metal1", "metal2", x, y)
        riser(x, net, y)

    # Bank over the right of the cell, slow node on its middle strip
    unit = sizing["unit"]
    width = pair_bank_width(unit["w"], BANK_COLUMNS)
    half = pair_bank_height(unit["l"]) / 2
    middle = min(max(tracks["s"], half), top - half)
    landing_s, landing_b = pair_bank(
        drawing, snap(right - RULE["tm1_space"] / 2 - width), snap(middle), units, unit["w"], unit["l"], BANK_COLUMNS,
        tracks["b"])
    reach = RULE["topvia"] / 2 + RULE["tm1_topvia"]
    reach_s = unit["l"] + RULE["mim_m5"] + RULE["m5_wide_space"] / 2 + RULE["tm1_mim"]
    if abs(tracks["s"] - middle) > reach_s - reach:
        raise ValueError("the slow node's track does not meet its strip of the bank")
    stacked = (snap(landing_s), snap(landing_b))
    for x, net in zip(stacked, ("s", "b")):
        via_stack(drawing, x, tracks[net], "metal3", "topmetal1")
        riser(x, net, tracks[net])

    # Risers and tracks
    # A track that the flop shares runs over the flop's part too, so that one box joins both ends
    spans = {}
    for (x, net), ys in risers.items():
        if x not in stacked:
            draw_riser(drawing, x, ys, tracks[net])
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        x0, x1 = track_span(xs)
        if net in ends:
            x0, x1 = min(x0, ends[net][0]), max(x1, ends[net][1])
        ends[net] = (x0, x1)
        draw_track(drawing, tracks[net], x0, x1)
    for net in PORTS:
        x0, y = ends[net][0], tracks[net]
        drawing.label("metal3", net, x0 + 0.1, y, x0, y - 0.1, x0 + 0.2, y + 0.1)
    drawing.ports = {net: (*ends[net], tracks[net]) for net in PORTS}

    # Rails, taps and wells
    row_supplies(drawing, row, right, ((0.25, gap[0] - 0.1), (gap[1] + 0.1, logic_end - PITCH + 0.1)))
    return drawing
