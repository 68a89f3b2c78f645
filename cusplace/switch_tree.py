import klayout.db as db

from cusplace.device import check_net
from cusplace.primitive import Device, LayoutError, Primitive, all_or_nothing
from cusplace.route import Canvas, RouteError, assign_tracks, lane_for, route_channel, track_spans
from cusplace.rows import (CHANNEL_MARGIN, DryRun, Part, draw_part, part_pins, ring_around, ring_pins, row_extent,
                           strap_sources)

MOST_LEVELS = 6
ROLES = ("switch", "inverter")
POLARITIES = ("nfet", "pfet")


# NETS

def node(level, index, levels, output):
    """The net that switch index of level drives: inner nodes, and the output after the last level."""
    return output if level == levels else f"NODE{level}_{index}"


def complement(bit):
    return f"NOT_{bit}"


def switches(levels, inputs, output, bits):
    """Every switch as (level, index, source net, drain net, gate of its nfet, gate of its pfet).

    Level 1 holds a switch at each input, and level j one at each node of level j - 1. A switch at an odd index
    is on when its level's bit is high, one at an even index when it is low.
    """
    found = []
    for level in range(1, levels + 1):
        bit = bits[level - 1]
        for index in range(2 ** (levels + 1 - level)):
            source = inputs[index] if level == 1 else node(level - 1, index, levels, output)
            high, low = (bit, complement(bit)) if index % 2 else (complement(bit), bit)
            found.append((level, index, source, node(level, index // 2, levels, output), high, low))
    return found


def columns(levels):
    """Switches in the order of the columns, each next to the switch that it feeds, and the inverters last.

    The two switches of the last level stand side by side in the middle, so that the output's track is the
    shortest. Every other switch stands at the end of the block of its own inputs that faces the switch it
    feeds, so that each node spans no more than the block of the switches behind one of its inputs.
    """
    def block(level, index, side):
        if level == 1:
            return [(1, index)]
        inputs = block(level - 1, 2 * index, side) + block(level - 1, 2 * index + 1, side)
        return inputs + [(level, index)] if side == "right" else [(level, index)] + inputs

    return block(levels, 0, "right") + block(levels, 1, "left") + [None]


def check_request(levels, switch, inverter, inputs, output, bits, supply, ground, right_inputs):
    if not isinstance(levels, int) or isinstance(levels, bool) or not 1 <= levels <= MOST_LEVELS:
        raise LayoutError(f"levels must be a whole number from 1 to {MOST_LEVELS}, got {levels!r}")
    for role, pair in zip(ROLES, (switch, inverter)):
        if not isinstance(pair, dict) or sorted(pair) != sorted(POLARITIES):
            raise LayoutError(f"the {role} must give an nfet and a pfet size, got {pair!r}")
        for polarity in POLARITIES:
            size = pair[polarity]
            if not isinstance(size, dict) or not {"model", "w", "l", "fingers"} <= set(size):
                raise LayoutError(f"the {role}'s {polarity} needs a model, w, l and fingers, got {size!r}")
            if not size["model"].startswith(polarity):
                raise LayoutError(f"the {role}'s {polarity} is a {size['model']}")
    if len(inputs) != 2 ** levels:
        raise LayoutError(f"a tree of {levels} levels takes {2 ** levels} inputs, got {len(inputs)}")
    if len(bits) != levels:
        raise LayoutError(f"a tree of {levels} levels takes {levels} bits, got {len(bits)}")
    names = list(inputs) + list(bits) + [output, supply, ground]
    for net in names:
        check_net(net, "tree")
    inner = {complement(bit) for bit in bits} | {f"NODE{level}_{index}" for level in range(1, levels)
                                                 for index in range(2 ** (levels - level))}
    taken = [net for net in names if names.count(net) > 1 or net in inner]
    if taken:
        raise LayoutError(f"the tree's nets must differ from one another and from its inner nets, "
                          f"but {taken[0]} is given twice or is an inner net")
    for net in right_inputs:
        if net not in inputs:
            raise LayoutError(f"{net} is not an input, so it can't run out to the right")


# LAYOUT

def switch_tree(layout, levels, switch, inverter, inputs=None, output="OUT", bits=None, supply="VDD",
                ground="VSS", name="switch_tree", right_inputs=(), tech=None):
    """2^levels inputs to one output through levels of transmission gates, with one inverter a bit.

    Every switch is a column of its pfet above a met2 channel and its nfet below it, in the order that columns()
    gives, and the inverters follow on the right. The pfets sit in an n-tap ring on supply, the
    nfets in a p-tap ring on ground. The tracks of the bits and of the inputs named in right_inputs run out to
    the right side of the cell. The level above reaches the other tracks through the rows.
    """
    count = levels if isinstance(levels, int) and 1 <= levels <= MOST_LEVELS else 0
    inputs = list(inputs) if inputs is not None else [f"IN{index}" for index in range(2 ** count)]
    bits = list(bits) if bits is not None else [f"B{bit}" for bit in range(count)]
    check_request(levels, switch, inverter, inputs, output, bits, supply, ground, right_inputs)
    with all_or_nothing(layout):
        return draw(layout, levels, switch, inverter, inputs, output, bits, supply, ground, name, set(right_inputs),
                    tech)


def draw(layout, levels, switch, inverter, inputs, output, bits, supply, ground, name, right_inputs, tech):
    canvas = Canvas(name, tech, layout)
    tech = canvas.tech
    pitch = tech.lane_pitch()
    found = {(level, index): rest for level, index, *rest in switches(levels, inputs, output, bits)}
    upper, lower, devices = [], [], []

    # PARTS
    for place in columns(levels):
        if place is None:
            for bit in bits:
                nets = {"d": complement(bit), "g": bit}
                pair = [Part(f"mpi_{bit}", inverter["pfet"], nets | {"s": supply, "b": supply}),
                        Part(f"mni_{bit}", inverter["nfet"], nets | {"s": ground, "b": ground})]
                upper.append(pair[0])
                lower.append(pair[1])
                devices += [(f"MPI{bit}", pair[0]), (f"MNI{bit}", pair[1])]
            continue
        level, index = place
        source, drain, high, low = found[place]
        pair = [Part(f"mp{level}_{index}", switch["pfet"], {"d": drain, "g": low, "s": source, "b": supply}),
                Part(f"mn{level}_{index}", switch["nfet"], {"d": drain, "g": high, "s": source, "b": ground})]
        upper.append(pair[0])
        lower.append(pair[1])
        devices += [(f"MP{level}_{index}", pair[0]), (f"MN{level}_{index}", pair[1])]
    for part in upper + lower:
        draw_part(canvas, part)

    # COLUMNS
    # A switch column has lanes for the shared source, the pfet's gate and the nfet's gate on its left and
    # the shared drain on its right, so that no lane of the upper row meets one of the lower row.
    places = []
    x = 0
    for p_part, n_part in zip(upper, lower):
        inverter_column = p_part.nets["s"] == supply
        width = max(part.primitive.cell.bbox().width() for part in (p_part, n_part))
        device_left = x + (1 if inverter_column else 3) * pitch
        right = tech.snap_up(device_left + width + pitch // 2)
        places.append((inverter_column, x, device_left, right))
        x = right + pitch // 2
    nets = {part.nets[terminal] for part in upper + lower for terminal in "sgd"} - {supply, ground}
    ports = [*inputs, output, *bits]

    # CHANNEL HEIGHT
    # A dry run of both rows gives the lanes' x, from which the shared tracks are counted.
    dry = DryRun(canvas)
    lanes = place_row(dry, upper, places, 0, (3, 1)) + place_row(dry, lower, places, 0, (5, 1))
    right_end = max(lane.x for lane in lanes) + 2 * pitch
    ends = {net: right_end for net in ports if net in right_inputs or net in bits}
    spans = track_spans(lanes, ports, ends, tech.via_pad("met2"))
    rows = assign_tracks(spans, tech.spacing("met2"), share=True)
    channel = (max(rows.values()) + 3) * tech.channel_pitch() + 2 * CHANNEL_MARGIN

    # ROWS AND RINGS
    # The pfets stand on y = 0, and the nfets' ring top lies one channel below the pfets' ring.
    upper_lanes = place_row(canvas, upper, places, 0, (3, 1))
    p_outer, p_sides = ring_around(canvas, "ntap", supply, row_extent(canvas, upper, upper_lanes))
    strap_sources(canvas, upper, supply, p_sides[0], downward=True)
    n_height = max(part.primitive.cell.bbox().height() for part in lower)
    reach = p_outer.top - row_extent(canvas, upper, upper_lanes).top
    n_bottom = tech.snap_down(p_outer.bottom - channel - reach - n_height)
    lower_lanes = place_row(canvas, lower, places, n_bottom, (5, 1))
    n_outer, n_sides = ring_around(canvas, "ptap", ground, row_extent(canvas, lower, lower_lanes))
    strap_sources(canvas, lower, ground, n_sides[0], downward=True)
    if n_outer.top > p_outer.bottom - channel:
        raise LayoutError(f"{name}: internal: the rows leave {(p_outer.bottom - n_outer.top) / 1000:g} um for a "
                          f"channel of {channel / 1000:g} um")

    # CHANNEL
    side_right = max(p_outer.right, n_outer.right) + CHANNEL_MARGIN
    ends = {net: side_right for net in ends}
    route_channel(canvas, upper_lanes, lower_lanes, p_outer.bottom, ports, CHANNEL_MARGIN, ends, share=True)
    ring_pins(canvas, supply, p_sides)
    ring_pins(canvas, ground, n_sides)
    for part in upper + lower:
        part_pins(canvas, part)
    faults = canvas.wiring.check()
    if faults:
        raise RouteError(f"{name}: " + "; ".join(faults[:5]))

    records = [Device(label, part.size["model"], part.size["w"], part.size["l"], part.size["fingers"],
                      dict(part.nets)) for label, part in devices]
    frame = {"columns": len(upper), "channel": (n_outer.top, p_outer.bottom), "pitch": pitch,
             "track_rows": max(rows.values()) + 1, "channel_nets": len(rows)}
    return Primitive(canvas.top, records, canvas.pins, set(ports) | {supply, ground} | nets, frame)


def place_row(canvas, parts, places, y, gate_lane):
    """One row of parts at the columns' places, with its lanes. gate_lane gives the switches' gate lane and the
    inverters' in half lane pitches from the column's left."""
    tech = canvas.tech
    pitch = tech.lane_pitch()
    lanes = []
    for part, (inverter_column, x, device_left, right) in zip(parts, places):
        box = part.primitive.cell.bbox()
        part.origin = (tech.snap_up(device_left - box.left), tech.snap_up(y - box.bottom))
        canvas.place(part.primitive, *part.origin)
        if inverter_column:
            lanes += [lane(part, "g", x + gate_lane[1] * pitch // 2), lane(part, "d", right)]
        else:
            lanes += [lane(part, "s", x + pitch // 2), lane(part, "g", x + gate_lane[0] * pitch // 2),
                      lane(part, "d", right)]
    return lanes


def lane(part, terminal, x):
    layer, pin = part.pin(terminal)
    return lane_for(part.nets[terminal], layer, pin, x)
