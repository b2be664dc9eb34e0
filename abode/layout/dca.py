# Array layout

import klayout.db as kdb

from .. import design
from . import dca_cell, dca_ctrl, dca_flop
from .dca_cell import inverter
from .primitives import (FIRST_COLUMN, PITCH, RULE, Drawing, draw_columns, draw_riser, draw_track, place_groups,
                         row_supplies, snap, topvia, track_span, via, via_stack)

NAME = "dca"
PORTS = ("clk_in", "en", "clk_out", "vdd", "vss")
LINE = 0.2             # Metal3 to Metal5 wire width
# The top cell's lines run over and under the row, clear of the banks, because metal near a bank's Metal5 islands
# loads the floating middle plates of its series pairs and shrinks the cell's step. The chain lines are on Metal3,
# two levels below the islands, and the vertical drops on Metal4 cross them freely.
CHAIN_Y = (12.45, 12.9)  # Metal3 lines of the chain nets above the banks, even and odd n
SHIFT_Y = -0.80        # Metal4 line of the state nets and the controller's output, below the row
CLEAR_Y = -1.25        # Metal4 line of the clear, below that
CI_X = 33.6            # the vertical to each ci track, right of the bank's bar, from the cell's left edge
DUMMY_REACH = 0.9      # a dummy's ci track extended to a via clear of the bank's Metal5
DUMMY_TAP = 0.65       # that via, from the track's end
RAIL_VIA = 0.4         # vias onto the vss rail, whose Metal1 pads then stay inside the row
# Supply straps. vss runs on Metal1 to Metal3 in a band below the row, outside every cell, because under the banks
# any metal would load the pairs' floating middle plates, and Metal4 or Metal5 beside the band's edge would load the
# lowest row of them. vdd runs on TopMetal2 over the top of the row, where the banks leave TopMetal1 and Metal5
# free, fed from the rail by a via stack in every delay cell, left of its bank.
VSS_BAND = 1.4
VSS_METALS = ("metal1", "metal2", "metal3")
VSS_STEP = 10.0        # via stacks from the vss band's Metal1 to its Metal3, one every VSS_STEP um
VDD_TAP = 4.0          # the vdd stack in each delay cell, from the cell's left edge
VDD_TOPVIA1 = 13.0     # TopVia1 of that stack, below the rail's vias so that TopMetal1 encloses it in the row
VSS_METAL2 = 0.3       # Metal2 of the vss band ends this far below the row, clear of the buffers' Metal2

# Buffers

def buffer_groups(chains):
    """Column groups of inverters given as (input, output, fingers, NMOS width, PMOS width)."""
    return [(wp, wn, inverter(source, sink, fingers)) for source, sink, fingers, wn, wp in chains]


def buffer_cell(layout, sizing, row, name, chains, tracks, labels):
    """A cell of inverters on the delay cells' frame, with its nets on the given Metal3 tracks."""
    drawing = Drawing(name, layout)
    columns, widths, end = place_groups(buffer_groups(chains), FIRST_COLUMN)
    frame = row._replace(tracks=tracks)
    risers = draw_columns(drawing, columns, widths, frame, sizing["l"])
    spans = {}
    for (x, net), ys in risers.items():
        draw_riser(drawing, x, ys, tracks[net])
        spans.setdefault(net, []).append(x)
    ports = {}
    for net, xs in spans.items():
        x0, x1 = track_span(xs)
        draw_track(drawing, tracks[net], x0, x1)
        ports[net] = (x0, max(x1, x0 + 0.75), tracks[net])
    for net in labels:
        x0, _, y = ports[net]
        drawing.label("metal3", net, x0 + 0.1, y, x0, y - 0.1, x0 + 0.2, y + 0.1)

    # Rails, taps and well
    right = snap(end + 0.1)
    logic_end = end - PITCH + 0.1
    row_supplies(drawing, row, right, ((0.25, logic_end),))
    drawing.ports = ports
    drawing.width = right
    return drawing


# Wires of the top cell

def line(top, net, y, x0, x1, metal="metal4"):
    """A line of one net, labelled at its left end."""
    x0, x1 = sorted((x0, x1))
    top.box(metal, x0 - 0.4, y - LINE / 2, x1 + 0.4, y + LINE / 2)
    top.label(metal, net, x0, y, x0 - 0.1, y - LINE / 2, x0 + 0.1, y + LINE / 2)


def tap(top, x, y, to_y=None, over=False):
    """A Via3 onto a Metal3 track, and a vertical to the net's Metal4 line on Metal4, or on Metal5 where over."""
    via(top, "metal3", "metal4", x, y)
    if to_y is None or abs(to_y - y) < 1e-6:
        return
    if over:
        via(top, "metal4", "metal5", x, y)
        via(top, "metal4", "metal5", x, to_y)
        top.box("metal5", x - LINE / 2, min(y, to_y), x + LINE / 2, max(y, to_y))
    else:
        top.box("metal4", x - LINE / 2, min(y, to_y), x + LINE / 2, max(y, to_y))


def drop(top, x, y, to_y):
    """A Metal4 vertical between two Metal3 tracks, with a Via3 at each end."""
    tap(top, x, y, to_y)
    via(top, "metal3", "metal4", x, to_y)


def tie_down(top, x, y, rail_y):
    """A Metal3 track tied to the vss rail on Metal5, clear of every Metal4 line."""
    via(top, "metal3", "metal4", x, y)
    via(top, "metal4", "metal5", x, y)
    top.box("metal5", x - LINE / 2, rail_y, x + LINE / 2, y)
    via_stack(top, x, rail_y, "metal1", "metal5")


def tie_up(top, x, y, rail_y):
    """A Metal3 track tied to the vdd rail on Metal4, across the chain lines."""
    tap(top, x, y, rail_y)
    via_stack(top, x, rail_y, "metal1", "metal4")


def marker(top, net, x, y):
    """A label in the top cell on a piece of Metal3 over a subcell's track."""
    top.box("metal3", x - 0.1, y - LINE / 2, x + 0.1, y + LINE / 2)
    top.label("metal3", net, x, y, x - 0.1, y - LINE / 2, x + 0.1, y + LINE / 2)


def supply_straps(top, row, end, stacks):
    """The vss band below the row and the vdd strap on TopMetal2, with its stack at each x of stacks."""
    for metal in VSS_METALS:
        top.box(metal, 0, -VSS_BAND, end, -VSS_METAL2 if metal == "metal2" else 0)
    x = VSS_STEP / 2
    while x < end:
        via_stack(top, x, -VSS_BAND / 2, "metal1", VSS_METALS[-1])
        x = snap(x + VSS_STEP)

    width = RULE["tm2_width"]
    top.box("topmetal2", 0, row.top - width, end, row.top)
    pad = RULE["topvia2"] + 2 * RULE["tm_topvia2"]
    for x in stacks:
        via_stack(top, x, row.vdd_y, "metal1", "metal5")
        topvia(top, x, VDD_TOPVIA1)
        # One Metal5 pad under the rail's Via4 and the TopVia1 below it
        top.box("metal5", x - 0.41, VDD_TOPVIA1 - 0.31, x + 0.41, row.vdd_y + 0.19)
        top.box("topmetal1", x - pad / 2, row.top - pad, x + pad / 2, row.top)
        top.square("topvia2", x, row.top - pad / 2, RULE["topvia2"])


# Top cell

def build(sizing):
    """The array: input buffer, a dummy, cells 1 to N, a dummy, the controller and the output buffer in one row."""
    cells = sizing["array"]["cells"]
    names = list(sizing["cells"])
    slots = [name for _, name in design.array_row(sizing)]
    layout = kdb.Layout()
    layout.dbu = 0.001
    peak = max(cell["units"] for cell in sizing["cells"].values())
    row = dca_cell.frame(sizing, peak)
    flop = dca_flop.build(sizing, dca_cell.flop_frame(row), layout)
    variants = {name: dca_cell.build(sizing, name, layout=layout, flop=flop) for name in names}
    controller = dca_ctrl.build(sizing, layout, flop)
    pitch = dca_cell.width(sizing)
    buffer = sizing["inverter1"]
    inputs = buffer_cell(layout, sizing, row, "dca_in", [
        ("clk_in", "clk_in_b", 1, buffer["wn"] / 2, buffer["wp"] / 2),
        ("clk_in_b", "c_0", 1, buffer["wn"], buffer["wp"]),
        ("en", "clr", 1, buffer["wn"], buffer["wp"]),
    ], {"clk_in": 2.96, "clk_in_b": 3.46, "c_0": 4.46, "en": 7.46, "clr": 8.96}, ("clk_in", "en", "c_0", "clr"))
    last = (4.46, 5.46)[cells % 2]
    outputs = buffer_cell(layout, sizing, row, "dca_out", [
        ("c_n", "c_out_b", 1, buffer["wn"] / 2, buffer["wp"] / 2),
        ("c_out_b", "clk_out", 2, buffer["wn"] / 2, buffer["wp"] / 2),
    ], {"c_n": last, "c_out_b": 5.96 if last != 5.46 else 6.46, "clk_out": 7.46}, ("c_n", "clk_out"))
    top = Drawing(NAME, layout)

    # Row
    start = inputs.width
    top.place(inputs, 0, 0)
    origins = []
    for index, name in enumerate(slots):
        origins.append(snap(start + index * pitch))
        top.place(variants[name], origins[-1], 0)
    after = snap(start + len(slots) * pitch)
    top.place(controller, after, 0)
    control_ports = {net: (after + x0, after + x1, y) for net, (x0, x1, y) in controller.ports.items()}
    after = snap(after + controller.width)
    top.place(outputs, after, 0)
    end = snap(after + outputs.width)

    def port(index, net):
        x0, x1, y = variants[slots[index]].ports[net]
        return origins[index] + x0, origins[index] + x1, y

    # Chain nets c_0 .. c_N over the row, from co up to the line and down to ci beyond the bank's bar
    for n in range(cells + 1):
        y = CHAIN_Y[n % 2]
        if n == 0:
            x0, _, track = inputs.ports["c_0"]
        else:
            x0, _, track = port(n, "co")
        source = x0 + 0.4
        drop(top, source, track, y)
        if n < cells:
            _, x1, track = port(n + 1, "ci")
            sink = origins[n + 1] + CI_X
            top.box("metal3", x1 - 0.1, track - LINE / 2, sink, track + LINE / 2)
            drop(top, sink, track, y)
        else:
            x0, _, track = outputs.ports["c_n"]
            sink = after + x0 + 0.4
            drop(top, sink, track, y)
            x0, _, track = control_ports["clk"]
            drop(top, x0 + 0.4, track, y)
        line(top, f"c_{n}", y, source, sink, "metal3")

    # State nets q_1 .. q_N below the row, and the controller's output into cell N
    x0, _, track = port(1, "q")
    marker(top, "q_1", x0 + 0.55, track)
    for n in range(1, cells):
        d0, d1, d_track = port(n, "d")
        q0, _, q_track = port(n + 1, "q")
        target = (d0 + d1) / 2
        tap(top, target, d_track, SHIFT_Y)
        tap(top, q0 + 0.55, q_track, SHIFT_Y)
        line(top, f"q_{n + 1}", SHIFT_Y, target, q0 + 0.55)
    d0, d1, d_track = port(cells, "d")
    target = (d0 + d1) / 2
    tap(top, target, d_track, SHIFT_Y)
    x0, _, track = control_ports["out"]
    tap(top, x0 + 0.4, track, SHIFT_Y)
    line(top, "ctrl_out", SHIFT_Y, target, x0 + 0.4)
    for net, (x0, _, y) in control_ports.items():
        if net.startswith("count_"):
            marker(top, net, x0 + 0.1, y)

    # Clear below the row; the controller's drop is on Metal5, across the controller's output line
    x0, _, track = inputs.ports["clr"]
    taps = [x0 + 0.4]
    tap(top, taps[0], track, CLEAR_Y)
    for index in range(1, cells + 1):
        x0, _, track = port(index, "clr")
        taps.append(x0 + 0.5)
        tap(top, taps[-1], track, CLEAR_Y)
    x0, _, track = control_ports["clr"]
    taps.append(x0 + 0.4)
    tap(top, taps[-1], track, CLEAR_Y, over=True)
    line(top, "clr", CLEAR_Y, min(taps), max(taps))

    # Dummies: clock input and shift input to vss, clear to vdd
    for index in (0, len(slots) - 1):
        _, x1, track = port(index, "ci")
        top.box("metal3", x1 - 0.1, track - LINE / 2, x1 + DUMMY_REACH, track + LINE / 2)
        tie_down(top, x1 + DUMMY_TAP, track, RAIL_VIA)
        d0, d1, d_track = port(index, "d")
        tie_down(top, (d0 + d1) / 2, d_track, RAIL_VIA)
        x0, _, track = port(index, "clr")
        tie_up(top, x0 + 0.5, track, row.vdd_y)

    # Join the wells across every boundary of the row, which lie closer than the well space
    well = variants[names[0]].cell.dbbox_per_layer(variants[names[0]].layer("nwell"))
    for x in [start] + origins[1:] + [snap(origins[-1] + pitch), after]:
        top.box("nwell", x - 0.3, well.bottom, x + 0.3, well.top)

    # Ports and rails
    for net, cell_origin, block in (("clk_in", 0, inputs), ("en", 0, inputs), ("clk_out", after, outputs)):
        x0, _, y = block.ports[net]
        marker(top, net, cell_origin + x0 + 0.1, y)
    top.box("metal1", 0, 0, end, row.rail)
    top.box("metal1", 0, row.vdd_y - row.rail / 2, end, row.top)
    supply_straps(top, row, end, [origin + VDD_TAP for origin in origins])
    top.label("metal1", "vss", 0.2, row.rail / 2, 0.05, 0.05, 0.35, row.rail - 0.05)
    top.label("metal1", "vdd", 0.2, row.vdd_y, 0.05, row.vdd_y - row.rail / 2 + 0.05, 0.35, row.top - 0.05)
    top.pitch = pitch
    top.origins = origins
    top.variant_ports = lambda index: {net: port(index, net) for net in dca_cell.PORTS}
    return top
