# Controller layout

from .. import design
from . import dca_cell, dca_flop
from .primitives import (FIRST_COLUMN, PITCH, REACH, Drawing, diffusion, draw_columns, draw_riser, draw_track, gate, is_terminal,
                         place_groups, row_supplies, snap, track_span, via)

NAME = "dca_ctrl"


def carry_into(bit):
    """The carry into a bit, which for bit 1 is bit 0 itself."""
    return "count_0" if bit == 1 else f"carry_{bit}"


def inverter(input_net, output_net):
    return [(diffusion("vdd"), diffusion("vss")), (gate(input_net), gate(input_net)), (diffusion(output_net), diffusion(output_net))]


def carry(carry_in, count, inverse, carry_out):
    """A NAND of the carry in and the bit, then its inverter."""
    return [(diffusion("vdd"), diffusion(inverse)), (gate(carry_in), gate(carry_in)), (diffusion(inverse), diffusion(f"{inverse}_n", False)),
            (gate(count), gate(count)), (diffusion("vdd"), diffusion("vss")), (gate(inverse), gate(inverse)),
            (diffusion(carry_out), diffusion(carry_out))]


def toggle(count, carry_in, carry_out, neither, d):
    """d = count xor carry_in, as a NOR of the carry out and of the NOR of count and carry_in."""
    return [(diffusion(neither), diffusion("vss")), (gate(carry_in), gate(carry_in)), (diffusion(f"{neither}_p", False), diffusion(neither)),
            (gate(count), gate(count)), (diffusion("vdd"), diffusion("vss")), (gate(neither), gate(neither)),
            (diffusion(f"{d}_p", False), diffusion(d)), (gate(carry_out), gate(carry_out)), (diffusion(d), diffusion("vss"))]


def bit_groups(sizing, bit, bits):
    """The gates right of a bit's flop as column groups: (P width, N width, columns)."""
    wp, wn = sizing["flop"]["wp"], sizing["flop"]["wn"]
    count, d = f"count_{bit}", f"d_{bit}"
    if bit == 0:
        groups = [(wp, wn, inverter(count, d))]
    else:
        carry_in, carry_out = carry_into(bit), f"carry_{bit + 1}"
        groups = [(wp, wn, carry(carry_in, count, f"carry_b_{bit + 1}", carry_out)),
                  (wp, wn, toggle(count, carry_in, carry_out, f"neither_{bit}", d))]
    if bit == bits - 1:
        groups.append((wp, wn, inverter(count, "out")))
    return groups


def place(sizing, bits):
    """Each flop's x, the gates' columns by bit, and the next free x."""
    flop_width = dca_flop.place(sizing)[2] - FIRST_COLUMN
    x = FIRST_COLUMN
    flops, columns = [], []
    for bit in range(bits):
        flops.append(snap(x - FIRST_COLUMN))
        placed, widths, x = place_groups(bit_groups(sizing, bit, bits), x + flop_width)
        columns.append((placed, widths))
    return flops, columns, snap(x)


def free_tracks(row, sizing):
    """Track heights that no net of the flop uses, so that a wire can pass over a flop on them."""
    flop_tracks = dca_cell.flop_frame(row).tracks
    used = {flop_tracks[element[1]] for _, _, devices in dca_flop.groups(sizing) for column in devices for element in column
            if is_terminal(element)}
    return sorted(y for y in row.tracks.values() if y not in used)


def bit_tracks(flop_tracks, free, bit, bits):
    """The track of every net that the gates of a bit reach.

    The carries alternate between two free tracks, because each one crosses
    the next flop and meets the following carry over the next bit's gates.
    """
    crossing = {step: free[(step - 1) % 2] for step in range(1, bits + 1)}
    tracks = {f"count_{bit}": flop_tracks["q"], f"d_{bit}": flop_tracks["d"], "out": free[3]}
    if bit == 0 and bits > 1:
        tracks["count_0"] = crossing[1]
    if bit > 0:
        tracks.update({carry_into(bit): crossing[bit], f"carry_{bit + 1}": crossing[bit + 1],
                       f"carry_b_{bit + 1}": free[2], f"neither_{bit}": free[2]})
    return tracks


def build(sizing, layout=None, flop=None):
    """The controller: a flop per counter bit, each followed by the gates that load it.

    Drawn into a layout that holds delay cells, it places their flop: pass what dca_flop.build returned there."""
    bits = design.counter_bits(sizing)
    row = dca_cell.frame(sizing, 2 * dca_cell.BANK_COLUMNS)
    flop_row = dca_cell.flop_frame(row)
    free = free_tracks(row, sizing)
    if len(free) < 4:
        raise ValueError(f"the row leaves {len(free)} tracks free over the flop, and the controller needs 4")
    y_q = flop_row.tracks["q"]
    flops, columns, end = place(sizing, bits)
    drawing = Drawing(NAME, layout)

    # Flops, one cell placed once for every bit
    flop, flop_ports = flop or dca_flop.build(sizing, flop_row, drawing.layout)
    for x in flops:
        drawing.place(flop, x)

    def port(bit, name):
        x0, x1 = flop_ports[name]
        return flops[bit] + x0, flops[bit] + x1

    # Gates right of each flop
    risers, track_of = {}, {}
    for bit, (placed, widths) in enumerate(columns):
        tracks = bit_tracks(flop_row.tracks, free, bit, bits)
        found = draw_columns(drawing, placed, widths, row._replace(tracks=tracks), sizing["l"])
        for (x, net), ys in found.items():
            risers[(x, net)] = ys
            if track_of.setdefault(net, tracks[net]) != tracks[net]:
                raise ValueError(f"net {net} would need two tracks")

    # Bit 0 reaches the next bit's gates over a free track, so its gate column climbs from the flop's q track to it
    segments = {}
    if bits > 1:
        jog = min(x for x, net in risers if net == "count_0")
        risers[(jog, "count_0")].append(y_q)
        via(drawing, "metal2", "metal3", jog, y_q, pads=False)
        segments["count_0"] = [(y_q, port(0, "q")[0], jog + REACH)]

    # Risers
    spans = {}
    for (x, net), ys in risers.items():
        draw_riser(drawing, x, ys, track_of[net])
        spans.setdefault(net, []).append(x)

    # Tracks, where a bit's q and d run on from its flop's own
    joins = {**{f"count_{bit}": (bit, "q") for bit in range(bits)}, **{f"d_{bit}": (bit, "d") for bit in range(bits)}}
    for net, xs in spans.items():
        x0, x1 = track_span(xs)
        if net in joins and track_of[net] == flop_row.tracks[joins[net][1]]:
            x0 = min(x0, port(*joins[net])[0])
        segments.setdefault(net, []).append((track_of[net], x0, x1))
    for name in ("clk", "clr"):
        segments[name] = [(flop_row.tracks[name], port(0, name)[0], port(bits - 1, name)[1])]
    for net, pieces in segments.items():
        for y, x0, x1 in pieces:
            draw_track(drawing, y, x0, x1)

    # Labels at the left end of each port's first track
    drawing.ports = {}
    for net in design.controller_ports(bits)[:-2]:
        y, x0, x1 = segments[net][0]
        drawing.label("metal3", net, x0 + 0.1, y, x0, y - 0.1, x0 + 0.2, y + 0.1)
        drawing.ports[net] = (x0, x1, y)

    # Rails, taps and wells as in the delay cell
    right = snap(end + 0.1)
    drawing.width = right
    row_supplies(drawing, row, right, ((0.25, end - PITCH + 0.1),))
    return drawing
