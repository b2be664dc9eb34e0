# Flop layout

from .primitives import FIRST_COLUMN, Drawing, diffusion, draw_columns, draw_riser, draw_track, gate, is_terminal, place_groups, track_span

NAME = "dca_flop"
PORTS = ("clk", "d", "clr", "q", "vdd", "vss")


def groups(sizing):
    """The flop's devices as column groups: (P width, N width, columns)."""
    wp, wn = sizing["flop"]["wp"], sizing["flop"]["wn"]
    # The clock nets toggle every period, so the groups that they reach sit together
    return [
        # slave NOR, which no clock net reaches
        (wp, wn, [(diffusion("vdd"), diffusion("q")), (gate("sl"), gate("sl")), (diffusion("n4", False), diffusion("vss")),
                  (gate("clr"), gate("clr")), (diffusion("q"), diffusion("q"))]),
        # master pass gate, on while ck is low
        (wp, wn, [(diffusion("d"), None), (gate("ck"), diffusion("d")), (diffusion("m"), gate("ckb")), (None, diffusion("m"))]),
        # master inverter, then its feedback NOR with the clear, on while ck is high
        (wp, wn, [(diffusion("mb"), diffusion("mb")), (gate("m"), gate("m")), (diffusion("vdd"), diffusion("vss")),
                  (gate("mb"), gate("mb")), (diffusion("n1", False), diffusion("n3", False)), (gate("clr"), gate("ck")),
                  (diffusion("n2", False), diffusion("m")), (gate("ckb"), gate("ck")), (diffusion("m"), diffusion("n7", False)),
                  (None, gate("clr")), (None, diffusion("vss"))]),
        # slave pass gate, on while ck is high
        (wp, wn, [(diffusion("mb"), diffusion("mb")), (gate("ckb"), gate("ck")), (diffusion("sl"), diffusion("sl"))]),
        # slave feedback, on while ck is low
        (wp, wn, [(diffusion("vdd"), None), (gate("q"), None), (diffusion("n5", False), diffusion("vss")),
                  (gate("ck"), gate("q")), (diffusion("sl"), diffusion("n6", False)), (None, gate("ckb")),
                  (None, diffusion("sl"))]),
        # clock inverters at the right edge, beside the delay cell's inverter 2, so that its output stays short
        (wp, wn, [(diffusion("ck"), diffusion("ck")), (gate("ckb"), gate("ckb")), (diffusion("vdd"), diffusion("vss")),
                  (gate("clk"), gate("clk")), (diffusion("ckb"), diffusion("ckb"))]),
    ]


def place(sizing):
    """The flop's columns with x positions from the row's first column, and the next free x."""
    return place_groups(groups(sizing), FIRST_COLUMN)


def draw(drawing, sizing, frame):
    """Draw the flop into a drawing on a row's frame, whose tracks hold the flop's own nets.

    Every net gets a Metal3 track over its own risers. Returns the span of
    each port's track, which the row extends to its other risers.
    """
    columns, widths, _ = place(sizing)
    nets = {element[1] for _, top, bottom in columns for element in (top, bottom) if is_terminal(element)}
    missing = sorted(nets - set(frame.tracks))
    if missing:
        raise ValueError(f"the frame has no track for the flop's nets {', '.join(missing)}")
    risers = draw_columns(drawing, columns, widths, frame, sizing["l"])
    spans = {}
    for (x, net), ys in risers.items():
        draw_riser(drawing, x, ys, frame.tracks[net])
        spans.setdefault(net, []).append(x)
    ports = {}
    for net, xs in spans.items():
        x0, x1 = track_span(xs)
        draw_track(drawing, frame.tracks[net], x0, x1)
        if net in PORTS:
            ports[net] = (x0, x1)
    return ports


def build(sizing, frame, layout=None):
    """The flop as its own cell, drawn in the coordinates of the row that places it; returns the drawing and its port spans."""
    drawing = Drawing(NAME, layout)
    ports = draw(drawing, sizing, frame)
    return drawing, ports
