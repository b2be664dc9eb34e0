# Delay cell layout

from graphlib import CycleError, TopologicalSorter

from .. import design
from .primitives import RULE, Drawing, metal_pad, pair_bank, pair_bank_height, pair_bank_width, poly_contact, rppd, snap, strip, tap_row, via, via_stack

PITCH = 0.42           # column pitch: one Metal2 riser per column
TRACK = 0.50           # Metal3 track pitch, leaves Metal2 space between risers that meet
RESISTOR_PITCH = 1.40  # between the vertical resistors
BANK_COLUMNS = 4       # pairs in each row of the bank
SUPPLIES = ("vdd", "vss")
PORTS = ("ci", "co", "d", "q", "clr")
GATE_PAD = 0.35        # gate contact centre to the diffusion edge
REACH = RULE["via"] / 2 + RULE["via_end"]   # via centre to the end of its metal


def d(net, contacted=True):
    return ("d", net, contacted)


def g(net):
    return ("g", net)


def inverter(inp, out, fingers, sources=("vdd", "vss")):
    columns = [(d(sources[0]), d(sources[1]))]
    for finger in range(fingers):
        columns.append((g(inp), g(inp)))
        columns.append((d(out), d(out)) if finger % 2 == 0 else (d(sources[0]), d(sources[1])))
    return columns


def switch(gate, plate, fingers):
    columns = [(None, d(plate))]
    for finger in range(fingers):
        columns.append((None, g(gate)))
        columns.append((None, d("vss") if finger % 2 == 0 else d(plate)))
    return columns


def groups(sizing, units):
    """The cell's devices as column groups: (P width, N width, columns)."""
    inv1, inv2, flop = sizing["inverter1"], sizing["inverter2"], sizing["flop"]
    switch_w, switch_fingers = design.switch(sizing, units)
    for inv in (inv1, inv2):
        if inv["fingers_n"] != inv["fingers_p"]:
            raise ValueError("an inverter needs as many PMOS as NMOS fingers")
    wp, wn = flop["wp"], flop["wn"]
    # The clock nets toggle every period, so the groups that they reach sit together
    return [
        # slave NOR, which no clock net reaches
        (wp, wn, [(d("vdd"), d("q")), (g("sl"), g("sl")), (d("n4", False), d("vss")), (g("clr"), g("clr")), (d("q"), d("q"))]),
        # master pass gate, on while ck is low
        (wp, wn, [(d("d"), None), (g("ck"), d("d")), (d("m"), g("ckb")), (None, d("m"))]),
        # master inverter, then its feedback NOR with the clear, on while ck is high
        (wp, wn, [(d("mb"), d("mb")), (g("m"), g("m")), (d("vdd"), d("vss")), (g("mb"), g("mb")),
                  (d("n1", False), d("n3", False)), (g("clr"), g("ck")), (d("n2", False), d("m")),
                  (g("ckb"), g("ck")), (d("m"), d("n7", False)), (None, g("clr")), (None, d("vss"))]),
        # slave pass gate, on while ck is high
        (wp, wn, [(d("mb"), d("mb")), (g("ckb"), g("ck")), (d("sl"), d("sl"))]),
        # slave feedback, on while ck is low
        (wp, wn, [(d("vdd"), None), (g("q"), None), (d("n5", False), d("vss")), (g("ck"), g("q")), (d("sl"), d("n6", False)), (None, g("ckb")), (None, d("sl"))]),
        # clock inverters beside inverter 2, so that co stays short
        (wp, wn, [(d("ck"), d("ck")), (g("ckb"), g("ckb")), (d("vdd"), d("vss")), (g("co"), g("co")), (d("ckb"), d("ckb"))]),
        # inverter 2, an rppd in each source
        (inv2["wp"] / inv2["fingers_p"], inv2["wn"] / inv2["fingers_n"], inverter("s", "co", inv2["fingers_p"], ("sp", "sn"))),
        # resistors
        None,
        # inverter 1
        (inv1["wp"] / inv1["fingers_p"], inv1["wn"] / inv1["fingers_n"], inverter("ci", "a", inv1["fingers_p"])),
        # bank switch
        (0, switch_w / switch_fingers, switch("q", "b", switch_fingers)),
    ]


def resistor_count(sizing):
    return sizing["resistor"]["segments"] + 2


def place(sizing, units):
    """Columns with x positions, one empty column between groups, and the span left for the resistors."""
    columns, widths = [], []
    x = 0.6
    gap = None
    for group in groups(sizing, units):
        if group is None:
            gap = (snap(x - PITCH / 2), snap(x - PITCH / 2 + resistor_count(sizing) * RESISTOR_PITCH + 0.3))
            x = gap[1] + PITCH
            continue
        wp, wn, devices = group
        for top, bottom in devices:
            columns.append((snap(x), top, bottom))
            widths.append((wp, wn))
            x += PITCH
        x += PITCH
    return columns, widths, snap(x), gap


def is_terminal(element):
    """True where an element needs a Metal2 riser to a track."""
    if element is None:
        return False
    if element[0] == "g":
        return True
    return element[2] and element[1] not in SUPPLIES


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


def vertical(widths, order):
    """Rails, diffusion edges and gate rows, from the bottom up."""
    rail = 0.6
    height_n = max(wn for _, wn in widths)
    height_p = max(wp for wp, _ in widths)
    n_bottom = rail / 2 + 0.2 + 0.03 + 0.3 + RULE["gate_endcap"] + 0.1
    n_top = n_bottom + height_n
    n_gate = n_top + GATE_PAD
    p_gate = n_gate + TRACK * (len(order) + 1)
    p_bottom = p_gate + GATE_PAD
    p_top = p_bottom + height_p
    vdd_y = p_top + RULE["psd_gate"] + 0.05 + 0.25
    return rail, n_bottom, n_top, n_gate, p_gate, p_bottom, p_top, vdd_y, vdd_y + rail / 2


def resistor_room(vdd_y, rail):
    """The longest body between the rails, whose head via pads keep Metal1 space to the rails."""
    pad = max(RULE["via"] + 2 * RULE["via_end"], RULE["m1_area"] / 0.21 + 0.01) / 2
    reach = max(RULE["rppd_head"] - RULE["poly_cont"] - RULE["cont"] / 2 + pad + RULE["m1_space"],
                RULE["rppd_head"] + RULE["rppd_psd"])
    return (vdd_y - rail / 2) - rail - 2 * reach


def longest_resistor(sizing, units):
    """The longest series resistor that the cell holds in its segments, in um."""
    columns, widths, _, _ = place(sizing, units)
    order = track_order(columns, ["a", "s", "b", "sp", "sn"])
    rail, *_, vdd_y, _ = vertical(widths, order)
    return resistor_room(vdd_y, rail) * sizing["resistor"]["segments"]


def build(sizing, name):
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
    order = track_order(columns, ["a", "s", "b", "sp", "sn"])
    drawing = Drawing(name)
    rail, n_bottom, n_top, n_gate, p_gate, p_bottom, p_top, vdd_y, top = vertical(widths, order)
    track_y = {net: snap(n_gate + TRACK * (index + 1)) for index, net in enumerate(order)}

    # Transistor strips
    risers = {}

    def riser(x, net, y):
        risers.setdefault((x, net), []).append(y)

    for half, kind, edge in ((0, "pmos", p_bottom), (1, "nmos", n_top)):
        for run in strips_of(columns, widths, half):
            xs = [x for x, _, _ in run]
            elements = [element for _, element, _ in run]
            width = run[0][2]
            _, _, contacts = strip(drawing, kind, xs, elements, edge, width, length)
            for (x, low, high), element in zip(contacts, [e for e in elements if e[0] == "d" and e[2]]):
                net = element[1]
                if net == "vdd":
                    drawing.box("metal1", x - 0.105, low, x + 0.105, vdd_y)
                elif net == "vss":
                    drawing.box("metal1", x - 0.105, rail / 2, x + 0.105, high)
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
            drawing.box("gatpoly", x - length / 2, n_top, x + length / 2, p_bottom)
            contact_at(drawing, x, track_y[net], net, riser)
            continue
        if top_gate:
            net = top_element[1]
            y = track_y[net] if alone_top else p_gate
            drawing.box("gatpoly", x - length / 2, y, x + length / 2, p_bottom)
            contact_at(drawing, x, y, net, riser)
        if bottom_gate:
            net = bottom_element[1]
            y = track_y[net] if alone_bottom else n_gate
            drawing.box("gatpoly", x - length / 2, n_top, x + length / 2, y)
            contact_at(drawing, x, y, net, riser)

    # Resistors between inverter 2 and inverter 1, each drawn upright
    resistor, sources = sizing["resistor"], sizing["degeneration"]
    segments = resistor["segments"]
    lengths = [resistor["l"] / segments] * segments + [sources["lp"], sources["ln"]]
    widths_r = [resistor["w"]] * segments + [sources["w"], sources["w"]]
    middle_y = snap(top / 2)
    room = resistor_room(vdd_y, rail)
    if max(lengths) > room:
        raise ValueError(f"a resistor of {max(lengths):.2f} um does not fit the cell's {room:.2f} um between the rails; "
                         f"draw the series resistor in more segments")
    heads = []
    for index, (size, width) in enumerate(zip(lengths, widths_r)):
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
    middle = min(max(track_y["s"], half), top - half)
    landing_s, landing_b = pair_bank(
        drawing, snap(right - RULE["tm1_space"] / 2 - width), snap(middle), units, unit["w"], unit["l"], BANK_COLUMNS,
        track_y["b"])
    reach = RULE["topvia"] / 2 + RULE["tm1_topvia"]
    reach_s = unit["l"] + RULE["mim_m5"] + RULE["mim_m5_space"] / 2 + RULE["tm1_mim"]
    if abs(track_y["s"] - middle) > reach_s - reach:
        raise ValueError("the slow node's track does not meet its strip of the bank")
    stacked = (snap(landing_s), snap(landing_b))
    for x, net in zip(stacked, ("s", "b")):
        via_stack(drawing, x, track_y[net], "metal3", "topmetal1")
        riser(x, net, track_y[net])

    # Risers and tracks
    spans = {}
    for (x, net), ys in risers.items():
        t = track_y[net]
        low, high = min(ys + [t]), max(ys + [t])
        if x not in stacked:
            metal_pad(drawing, "metal2", x, (low + high) / 2, length=high - low + 2 * REACH)
            via(drawing, "metal2", "metal3", x, t, pads=False)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        t = track_y[net]
        x0, x1 = min(xs) - REACH, max(xs) + REACH
        if x1 - x0 < 0.75:
            x1 = x0 + 0.75
        drawing.box("metal3", x0, t - 0.1, x1, t + 0.1)
        if net in PORTS:
            drawing.label("metal3", net, x0 + 0.1, t, x0, t - 0.1, x0 + 0.2, t + 0.1)

    # Rails, taps and wells
    drawing.box("metal1", 0, 0, right, rail)
    drawing.box("metal1", 0, vdd_y - rail / 2, right, top)
    for x0, x1 in ((0.25, gap[0] - 0.1), (gap[1] + 0.1, logic_end - PITCH + 0.1)):
        tap_row(drawing, "ptap", x0, x1, rail / 2)
        tap_row(drawing, "ntap", x0, x1, vdd_y)
        drawing.box("nwell", x0 - RULE["nwell_ntap"], p_bottom - RULE["nwell_pmos"], x1 + RULE["nwell_ntap"], vdd_y)
    drawing.label("metal1", "vss", 0.2, rail / 2, 0.05, 0.05, 0.35, rail - 0.05)
    drawing.label("metal1", "vdd", 0.2, vdd_y, 0.05, vdd_y - rail / 2 + 0.05, 0.35, top - 0.05)
    return drawing


def contact_at(drawing, x, y, net, riser):
    poly_contact(drawing, x, y)
    via(drawing, "metal1", "metal2", x, y, pads=False)
    riser(x, net, y)
