from dataclasses import dataclass, field

import klayout.db as db

from cusplace import device, guardring
from cusplace.primitive import LayoutError
from cusplace.route import Canvas, box_nm, lane_for, lanes_clash, route_channel

DEVICE_GAP = 800
CHANNEL_MARGIN = 1000


# PARTS

@dataclass
class Part:
    name: str
    size: dict
    nets: dict
    primitive: object = None
    origin: tuple = (0, 0)
    lanes: list = field(default_factory=list)

    def pin(self, terminal):
        # A diode has its gate and drain on one net, so pins are taken by the primitive's order.
        pin = self.primitive.pins[{"s": 0, "g": 1, "d": 2}[terminal]]
        if pin.net != self.nets[terminal]:
            raise LayoutError(f"{self.name}: pin {terminal} is on {pin.net}, not {self.nets[terminal]}")
        return pin.layer, box_nm(pin.box).moved(db.Vector(*self.origin))

    def bbox(self):
        return self.primitive.cell.bbox().moved(db.Vector(*self.origin))


def draw_part(canvas, part):
    size = part.size
    part.primitive = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                                name=f"{canvas.top.name}_{part.name}", nets=part.nets, tech=canvas.tech)


class DryRun:
    """Placement dry run: the same geometry, with nothing drawn."""

    def __init__(self, canvas):
        self.layout = canvas.layout
        self.tech = canvas.tech

    def place(self, primitive, x, y):
        pass


# ROWS

def place_row(canvas, parts, rail, x_start, y_bottom):
    """Devices side by side; each terminal off the rail gets a met3 lane beside its device."""
    tech = canvas.tech
    pitch = tech.lane_pitch()
    lanes = []
    x = x_start
    for part in parts:
        left = [t for t in ("s", "g") if not (t == "s" and part.nets["s"] == rail)]
        right = ["d"]
        cell_box = part.primitive.cell.bbox()
        left_width = len(left) * pitch
        origin_x = x + max(left_width, DEVICE_GAP // 2) - cell_box.left
        part.origin = (tech.snap_up(origin_x), tech.snap_up(y_bottom - cell_box.bottom))
        canvas.place(part.primitive, *part.origin)
        placed = part.bbox()
        for index, terminal in enumerate(left):
            lanes.append(part_lane(part, terminal, placed.left - pitch // 2 - index * pitch))
        for index, terminal in enumerate(right):
            lanes.append(part_lane(part, terminal, placed.right + pitch // 2 + index * pitch))
        x = placed.right + max(len(right) * pitch, DEVICE_GAP // 2)
    return lanes, x


def part_lane(part, terminal, lane_x):
    layer, pin = part.pin(terminal)
    return lane_for(part.nets[terminal], layer, pin, lane_x)


def strap_sources(canvas, parts, rail, ring_box, downward=True):
    """Source rails on a supply run straight to the ring's met1."""
    for part in parts:
        if part.nets["s"] != rail:
            continue
        _, pin = part.pin("s")
        if downward:
            canvas.wire(rail, "met1", db.Box(pin.left, ring_box.bottom, pin.right, pin.top))
        else:
            canvas.wire(rail, "met1", db.Box(pin.left, pin.bottom, pin.right, ring_box.top))


def ring_around(canvas, kind, net, inner, spacing=None):
    """A closed tap ring around inner (nm); returns the ring's bounding box and its four sides, bottom first."""
    dbu = canvas.layout.dbu
    spacing_um = None if spacing is None else spacing * dbu
    ring = guardring.ring(canvas.layout, kind, db.DBox(inner.left * dbu, inner.bottom * dbu,
                                                       inner.right * dbu, inner.top * dbu),
                          net, spacing=spacing_um, name=f"{canvas.top.name}_{kind}_ring", tech=canvas.tech)
    canvas.place(ring, 0, 0)
    sides = [box_nm(pin.box) for pin in ring.pins if pin.layer == "met1"]
    for side in sides:
        canvas.wiring.pin(net, "met1", side)
    return ring.cell.bbox(), sides


def row_extent(canvas, parts, lanes):
    half = canvas.tech.via_pad("met2") // 2
    box = db.Box()
    for part in parts:
        box += part.bbox()
    for lane in lanes:
        box += lane.jog
        box += db.Box(lane.x, lane.pin_y, lane.x, lane.pin_y).enlarged(half, half)
    return box


# TWO-ROW CELL

def ring_pins(canvas, net, sides):
    """Every side of a ring is a port, labelled on the bottom one."""
    for index, side in enumerate(sides):
        canvas.pin(net, "met1", side, label=index == 0)


@dataclass
class Block:
    """A primitive drawn by draw(layout) that stands for the NMOS row, turned so that its tracks face the channel.

    nets maps the primitive's nets to the cell's. The primitive brings its own ring on VSS.
    """
    draw: object
    nets: dict
    primitive: object = None
    trans: object = None


def two_row_cell(name, p_parts, n_parts, ports, tech=None, layout=None, n_block=None):
    """PMOS row in an n-tap ring over NMOS row in a p-tap ring, with one met2 track a net between."""
    if bool(n_parts) == (n_block is not None):
        raise LayoutError(f"{name}: give the NMOS row either as parts or as one block")
    canvas = Canvas(name, tech, layout)
    tech = canvas.tech
    for part in p_parts + n_parts:
        draw_part(canvas, part)
    if n_block is not None:
        n_block.primitive = n_block.draw(canvas.layout)

    # PMOS row in the n-tap ring
    p_lanes, _ = place_row(canvas, p_parts, "VDD", 0, 0)
    p_inner = row_extent(canvas, p_parts, p_lanes)
    p_outer, p_sides = ring_around(canvas, "ntap", "VDD", p_inner)
    strap_sources(canvas, p_parts, "VDD", p_sides[0], downward=True)
    ring_pins(canvas, "VDD", p_sides)

    # NMOS row in the p-tap ring, below the channel
    pitch = tech.channel_pitch()
    nets = {part.nets[t] for part in p_parts + n_parts for t in "sgd"} - {"VDD", "VSS"} | set(ports)
    if n_block is not None:
        nets |= set(n_block.nets.values()) - {"VDD", "VSS"}
    channel = (len(nets) + 2) * pitch + 2 * CHANNEL_MARGIN
    if n_block is not None:
        n_lanes = place_block(canvas, n_block, p_lanes, p_outer.bottom - channel)
        route_channel(canvas, p_lanes, n_lanes, p_outer.bottom, ports, CHANNEL_MARGIN)
        for part in p_parts:
            part_pins(canvas, part)
        return canvas
    n_height = max(part.primitive.cell.bbox().height() for part in n_parts)
    n_top = p_outer.bottom - channel
    clearance = tech.ring_clearance("ptap") + tech.tap_width()
    n_bottom = tech.snap_down(n_top - clearance - n_height)
    shift = 0
    while True:
        n_lanes, _ = place_row(DryRun(canvas), n_parts, "VSS", shift, n_bottom)
        if not lanes_clash(p_lanes, n_lanes, tech.lane_pitch()):
            break
        shift += 100
        if shift > 20 * tech.lane_pitch():
            raise LayoutError(f"{name}: no clear lanes between the rows")
    n_lanes, _ = place_row(canvas, n_parts, "VSS", shift, n_bottom)
    n_inner = row_extent(canvas, n_parts, n_lanes)
    n_outer, n_sides = ring_around(canvas, "ptap", "VSS", n_inner)
    strap_sources(canvas, n_parts, "VSS", n_sides[0], downward=True)
    ring_pins(canvas, "VSS", n_sides)

    route_channel(canvas, p_lanes, n_lanes, p_outer.bottom, ports, CHANNEL_MARGIN)
    for part in p_parts + n_parts:
        part_pins(canvas, part)
    return canvas


def part_pins(canvas, part):
    """The placed device's pins, for the checks of the wiring."""
    for terminal in "sgd":
        layer, box = part.pin(terminal)
        canvas.wiring.pin(part.nets[terminal], layer, box)


def place_block(canvas, block, lanes_above, top):
    """The block turned half round, centred under the row above with its top at top, and a lane from each of its
    tracks clear of the lanes above."""
    tech = canvas.tech
    primitive = block.primitive
    turned = db.Trans(db.Trans.R180, db.Vector(0, 0))
    box = primitive.cell.bbox().transformed(turned)
    middle = canvas.top.bbox().center().x
    block.trans = db.Trans(db.Trans.R180, db.Vector(tech.snap_down(middle - box.center().x),
                                                    tech.snap_down(top - box.top)))
    canvas.top.insert(db.CellInstArray(primitive.cell.cell_index(), block.trans))
    pitch = tech.lane_pitch()
    half = tech.via_pad("met3") // 2
    lanes = []
    for pin in primitive.pins:
        net = block.nets.get(pin.net)
        if net is None:
            raise LayoutError(f"{canvas.top.name}: block net {pin.net} has no net in the cell")
        box = box_nm(pin.box).transformed(block.trans)
        canvas.wiring.pin(net, pin.layer, box)
        if net in ("VDD", "VSS"):
            # Only the ring's sides, which touch one another, are ports: the level above sees its pins as wired
            # pieces, and the block's bus joins its ring only inside the block.
            if pin.layer == "met1":
                canvas.pin(net, pin.layer, box, label=not any(other.net == net for other in canvas.pins))
            continue
        if pin.layer != "met2" or any(lane.net == net for lane in lanes):
            continue
        taken = lanes_above + lanes
        for x in range(tech.snap_up(box.left + half), box.right - half, tech.grid_nm * 20):
            if all(abs(x - lane.x) >= pitch for lane in taken):
                lanes.append(lane_for(net, "met2", box, x))
                break
        else:
            raise LayoutError(f"{canvas.top.name}: no clear lane from the block's {pin.net} track")
    return lanes
