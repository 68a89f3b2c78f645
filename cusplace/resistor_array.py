from dataclasses import dataclass

import klayout.db as db

from cusplace import resistor as body
from cusplace.array import via_array
from cusplace.device import Sketch, check_net, unique_name
from cusplace.primitive import Device, LayoutError, Primitive, all_or_nothing
from cusplace.route import Canvas, GridRouter, route_all
from cusplace.rows import ring_around
from cusplace.tech import load

MOST_SEGMENTS = 512
# Segments stand 0.5 um apart both ways, past the kit's 0.48 um from a poly resistor to other poly.
GAP = 500
# A feed band of 5 um of met2 along a side of 120 um is about 3 ohm, a thousandth of a 3.2 kOhm unit.
FEED_BAND = 5000
FEED_GAP = 1000
FEED_STRAP = 2000


# PLACEMENT

@dataclass(frozen=True)
class Segment:
    """One drawn segment: its unit (None for a dummy), branch and series position from 0, and its place."""
    unit: object
    branch: int
    position: int
    row: int
    column: int
    start_at_bottom: bool


def check_request(units, series, parallel):
    if not isinstance(units, (list, tuple)) or not units:
        raise LayoutError(f"units must be a non-empty list of (r0 net, r1 net) pairs, got {units!r}")
    for index, pair in enumerate(units):
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise LayoutError(f"unit {index + 1} must be a pair of nets (r0, r1), got {pair!r}")
        for net in pair:
            check_net(net, f"unit {index + 1}")
        if pair[0] == pair[1]:
            raise LayoutError(f"unit {index + 1} has both ends on {pair[0]}")
    for value, what in ((series, "series"), (parallel, "parallel")):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{what} must be a whole number of at least 1, got {value!r}")
    count = series * parallel
    if count % 2:
        raise LayoutError(f"a unit of {count} segments ({series} in series, {parallel} in parallel) has no "
                          "point-symmetric place but the array centre, which only one unit could take: "
                          "give each unit an even number of segments")
    if count * len(units) > MOST_SEGMENTS:
        raise LayoutError(f"{count * len(units)} segments are more than the {MOST_SEGMENTS} that one array draws")


def place(count, series, parallel):
    """Segments of count units, each in one column of the lower half and its point mirror in the upper half.

    The lower half holds the first half of every unit's segments in column k for unit k, in series order up
    the column for even columns and down it for odd ones, so that neighbouring units meet at the same end.
    The upper half is the lower half turned about the array centre. A dummy ends every row.
    """
    per_unit = series * parallel
    half = per_unit // 2
    rows, columns = 2 * half, count + 2
    segments = []
    for unit in range(count):
        column = unit + 1
        for index in range(half):
            row = index if unit % 2 == 0 else half - 1 - index
            upward = unit % 2 == 0
            for number, place_row, place_column, at_bottom in (
                    (index, row, column, upward),
                    (index + half, rows - 1 - row, columns - 1 - column, not upward)):
                segments.append(Segment(unit, number // series, number % series, place_row, place_column,
                                        at_bottom))
    for row in range(rows):
        for column in (0, columns - 1):
            segments.append(Segment(None, 0, 0, row, column, True))
    return rows, columns, segments


def segment_nets(units, segment, series, prefix=""):
    """r0 and r1 nets of a segment: the unit's ends for the outer segments of a branch, inner nodes between."""
    first, last = units[segment.unit]
    unit = segment.unit + 1
    start = first if segment.position == 0 else f"{prefix}U{unit}_{segment.branch + 1}_{segment.position}"
    end = last if segment.position == series - 1 else f"{prefix}U{unit}_{segment.branch + 1}_{segment.position + 1}"
    return start, end


def centroids(placement_segments, pitch, rows, columns):
    """Each unit's centroid from the array centre in um, from the placement."""
    sums = {}
    for segment in placement_segments:
        if segment.unit is None:
            continue
        x = (segment.column - (columns - 1) / 2) * pitch[0] / 1000
        y = (segment.row - (rows - 1) / 2) * pitch[1] / 1000
        total = sums.setdefault(segment.unit, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {unit: (x / count, y / count) for unit, (x, y, count) in sums.items()}


# ARRAY

def resistor_array(layout, units, w, l, series=1, parallel=1, model="res_xhigh_po", substrate="VSS", name=None,
                   tech=None, placement=None, feeds=()):
    """Units of equal resistors, each parallel branches of series segments, point-symmetric about one centre.

    units lists the (r0 net, r1 net) pair of every unit. l is the segments' length, or a list with one length for
    each unit, whose shorter segments sit centred in a place of the longest. Every row ends in a dummy segment
    of the longest length on the substrate,
    and the array sits in a p-tap ring on the substrate. Each unit end net gets a met2 pin below the ring,
    in the order the units give, and the router makes every connection between heads and pins.
    placement, from place(), may be given in its stead for a layout with a pattern of its own.

    feeds names up to two end nets that carry the array's current in from outside, such as the two ends of
    a string. Each has one head on the bottom edge of the array and its mirror on the top edge, and gets wide
    bands around the ring to both, with its pin on the band at the side, so that the feed's wire adds a
    fraction of an ohm to the unit beside it.
    """
    tech = tech or load("sky130")
    check_request(units, series, parallel)
    check_net(substrate, "substrate")
    ends = list(dict.fromkeys(net for pair in units for net in pair))
    if substrate in ends:
        raise LayoutError(f"the substrate {substrate} is also a unit end")
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(units)
    if len(lengths) != len(units):
        raise LayoutError(f"{len(lengths)} lengths given for {len(units)} units")
    lengths_nm = [body.check_size(tech, model, w, length)[1] for length in lengths]
    w_nm = body.check_size(tech, model, w, lengths[0])[0]
    if not isinstance(feeds, (list, tuple)) or len(feeds) > 2 or len(set(feeds)) != len(feeds):
        raise LayoutError(f"feeds must name at most two different unit end nets, got {feeds!r}")
    for net in feeds:
        if net not in ends:
            raise LayoutError(f"feed {net!r} is not a unit end net")
    rows, columns, segments = placement or place(len(units), series, parallel)
    with all_or_nothing(layout):
        canvas = Canvas(unique_name(layout, name or f"{model}_array_{len(units)}x{series}s{parallel}p"), tech,
                        layout)
        drawn = draw(canvas, units, segments, rows, columns, w_nm, lengths_nm, series, substrate, ends, feeds)
    devices = []
    for segment in segments:
        if segment.unit is None:
            continue
        start, end = segment_nets(units, segment, series)
        devices.append(Device(f"R{segment.unit + 1}_{segment.branch + 1}_{segment.position + 1}", model,
                              w_nm / 1000, lengths_nm[segment.unit] / 1000, 1,
                              {"r0": start, "r1": end, "sub": substrate}))
    devices.sort(key=lambda item: [int(part) for part in item.name[1:].split("_")])
    nets = {net for item in devices for net in item.terminals.values()}
    frame = drawn | {"segments": segments, "rows": rows, "columns": columns, "series": series,
                     "parallel": parallel, "units": list(units), "wiring": drawn["router"].wiring,
                     "centroids": centroids(segments, drawn["pitch"], rows, columns)}
    return Primitive(canvas.top, devices, list(canvas.pins), nets, frame)


def draw(canvas, units, segments, rows, columns, w_nm, lengths_nm, series, substrate, ends, feeds):
    tech = canvas.tech
    layout = canvas.layout
    kinds = {}
    longest = max(lengths_nm)
    for length in sorted(set(lengths_nm), reverse=True):
        sketch = Sketch(tech)
        shapes = body.draw_body(sketch, tech, w_nm, length, implants=False)
        suffix = "" if length == longest else f"_l{length}"
        kinds[length] = (sketch.commit(layout, f"{canvas.top.name}_segment{suffix}")[0], shapes)
    cell, shapes = kinds[longest]
    poly = shapes["poly"]
    pitch = (poly.width() + GAP, poly.height() + GAP)

    def origin(row, column):
        return column * pitch[0], row * pitch[1] - poly.bottom

    def view(segment):
        """The segment's cell, shapes and origin, a shorter one moved up to sit centred in its place."""
        length = longest if segment.unit is None else lengths_nm[segment.unit]
        drawn_cell, drawn_shapes = kinds[length]
        x, y = origin(segment.row, segment.column)
        lift = tech.snap_down((poly.height() - drawn_shapes["poly"].height()) // 2)
        return drawn_cell, drawn_shapes, x, y + poly.bottom - drawn_shapes["poly"].bottom + lift

    # SEGMENTS
    pins = []
    grid_box = db.Box()
    for segment in segments:
        drawn_cell, drawn_shapes, x, y = view(segment)
        canvas.top.insert(db.CellInstArray(drawn_cell.cell_index(), db.Trans(db.Vector(x, y))))
        grid_box += poly.moved(db.Vector(*origin(segment.row, segment.column)))
        bottom = drawn_shapes["bottom"].moved(db.Vector(x, y))
        top = drawn_shapes["top"].moved(db.Vector(x, y))
        if segment.unit is None:
            pins += [(substrate, "met1", bottom), (substrate, "met1", top)]
            continue
        start, end = segment_nets(units, segment, series)
        if not segment.start_at_bottom:
            start, end = end, start
        pins += [(start, "met1", bottom), (end, "met1", top)]
    implants = body.implant_boxes(tech, grid_box)
    for layer, box in implants.items():
        canvas.shape(layer, box)

    # RING
    inner = db.Box(grid_box)
    for box in implants.values():
        inner += box
    spacing = max(tech.ring_clearance("ptap"), tech.rule_nm("poly.9") - (grid_box.left - inner.left))
    ring_box, sides = ring_around(canvas, "ptap", substrate, inner, spacing=spacing)
    hole = db.Box(sides[2].right, sides[0].top, sides[3].left, sides[1].bottom)
    # The p+ implant fills the ring's hole, since the resistors' own would stand closer to the ring's
    # implant than the implant spacing.
    canvas.shape("psdm", hole)

    # DUMMY TIES
    # Both heads of every dummy reach the ring's side next to them on met1.
    for segment in segments:
        if segment.unit is not None:
            continue
        x, y = origin(segment.row, segment.column)
        for head in (shapes["bottom"], shapes["top"]):
            pad = head.moved(db.Vector(x, y))
            if segment.column == 0:
                tie = db.Box(hole.left, pad.bottom, pad.left, pad.top)
            else:
                tie = db.Box(pad.right, pad.bottom, hole.right, pad.top)
            canvas.wire(substrate, "met1", tie)
            canvas.wire(substrate, "met1", pad)

    # FEEDS
    heads = {}
    for net, _, box in pins:
        heads.setdefault(net, []).append(box)
    fed = draw_feeds(canvas, feeds, heads, grid_box, ring_box)
    pins = [pin for pin in pins if pin[0] not in feeds]

    # PORT PADS
    padded = [net for net in ends if net not in feeds]
    pad_size = 2 * tech.via_pad("met2")
    room = (ring_box.width() - pad_size) // max(len(padded) - 1, 1)
    pitch_pads = tech.snap_down(room)
    if pitch_pads < pad_size + tech.spacing("met2"):
        raise LayoutError(f"{len(padded)} unit ends do not fit as pins below an array "
                          f"{ring_box.width() / 1000:g} um wide")
    pad_y = min(ring_box.bottom, fed["bottom"]) - 4 * tech.channel_pitch() - pad_size
    first_x = ring_box.center().x - pitch_pads * (len(padded) - 1) // 2 - pad_size // 2
    ports = []
    for index, net in enumerate(padded):
        x = tech.snap_down(first_x + index * pitch_pads)
        ports.append((net, "met2", db.Box(x, pad_y, x + pad_size, pad_y + pad_size)))

    # ROUTING
    area = db.Box(ring_box.left, pad_y, ring_box.right, ring_box.top) + fed["box"]
    area = area.enlarged(tech.lane_pitch(), tech.lane_pitch())
    router = GridRouter(area, tech, origin=(ring_box.left, ring_box.bottom), layers=("met2", "met3"))
    for side in sides:
        router.obstacle("met1", side)
    for layer, box in fed["shapes"]:
        router.obstacle(layer, box)
    active = [pin for pin in pins if pin[0] != substrate]
    for segment in segments:
        drawn_cell, drawn_shapes, x, y = view(segment)
        owned = [pin for pin in active if pin[2].inside(drawn_shapes["poly"].moved(db.Vector(x, y)))]
        router.instance(layout, drawn_cell, (x, y), owned)
        x, y = origin(segment.row, segment.column)
        if segment.unit is None:
            router.obstacle("met1", db.Box(hole.left if segment.column == 0 else x, y + poly.bottom,
                                           hole.right if segment.column else x + poly.width(), y + poly.top))
    # The met2 over every head is kept for the head's net, since a long run of another net across a row
    # of heads would leave some head with no way up.
    for net, _, box in active:
        router.mark("met2", box, net, drawn=False)
    for pin in active:
        router.pin(*pin)
    for net, layer, box in ports:
        canvas.shape(layer, box)
        canvas.pin(net, layer, box)
        router.pin(net, layer, box)
    nets = list(dict.fromkeys(pin[0] for pin in active))
    # Inner nodes first: each joins two facing heads, and the unit ends then route around them.
    route_all(router, canvas, sorted(nets, key=lambda net: net in ends))
    for side in sides:
        canvas.pin(substrate, "met1", side, label=side is sides[0], tap_ring=True)
    return {"pitch": pitch, "ring": ring_box, "grid": grid_box, "segment_cell": cell, "router": router,
            "ports": ports, "poly": poly, "feeds": fed["bands"]}


def draw_feeds(canvas, feeds, heads, grid_box, ring_box):
    """Wide bands from each feed's pin around the ring to its two heads, which straps reach from the band.

    A feed with its bottom head on the left runs along the bottom, up the right side and over the top to its
    other head. One with its bottom head on the right runs along the top, down the left side and under the
    first one's band. Returns the drawn shapes, the bands of each feed and the lowest band's bottom.
    """
    tech = canvas.tech
    shapes, bands = [], {}
    if not feeds:
        return {"shapes": shapes, "bands": bands, "bottom": ring_box.bottom, "box": db.Box(ring_box)}
    kinds = {}
    for net in feeds:
        boxes = heads.get(net, [])
        bottom = [box for box in boxes if box.bottom < grid_box.bottom + box.height()]
        top = [box for box in boxes if box.top > grid_box.top - box.height()]
        if len(boxes) != 2 or len(bottom) != 1 or len(top) != 1:
            raise LayoutError(f"feed {net} needs one head on the bottom edge of the array and one on the top "
                              f"edge, and has {len(boxes)} heads")
        kind = "left" if bottom[0].center().x < top[0].center().x else "right"
        if kind in kinds:
            raise LayoutError(f"feeds {kinds[kind][0]} and {net} both start at the bottom {kind}")
        kinds[kind] = (net, bottom[0], top[0])
    width, gap = FEED_BAND, FEED_GAP
    inner = ring_box.bottom - gap - width
    outer = inner - gap - width
    top_band = (ring_box.top + gap, ring_box.top + gap + width)
    right = (ring_box.right + gap, ring_box.right + gap + width)
    left = (ring_box.left - gap - width, ring_box.left - gap)
    if "left" in kinds and "right" in kinds and kinds["right"][2].right + width > kinds["left"][2].left:
        raise LayoutError("the two feeds' heads on the top edge stand too close for two bands")

    for kind, (net, bottom_head, top_head) in kinds.items():
        if kind == "left":
            low = (inner, inner + width)
            under = db.Box(bottom_head.left, low[0], right[1], low[1])
            over = db.Box(top_head.left, top_band[0], right[1], top_band[1])
            side = db.Box(right[0], low[0], right[1], top_band[1])
        else:
            low = (outer, outer + width) if "left" in kinds else (inner, inner + width)
            under = db.Box(left[0], low[0], bottom_head.right, low[1])
            over = db.Box(left[0], top_band[0], top_head.right, top_band[1])
            side = db.Box(left[0], low[0], left[1], top_band[1])
        for layer, box in (("met2", under), ("met2", over), ("met3", side)):
            canvas.wire(net, layer, box)
            shapes.append((layer, box))
        for band in (under, over):
            shapes += [("via2", cut) for cut in via_array(canvas, net, band & side, cut="via2")]
        # Each head takes a via stack into a met3 strap straight down or up to its band.
        for head, band in ((bottom_head, under), (top_head, over)):
            centre = head.center().x
            strap = db.Box(centre - FEED_STRAP // 2, min(head.bottom, band.bottom), centre + FEED_STRAP // 2,
                           max(head.top, band.top))
            canvas.wire(net, "met2", head)
            canvas.wire(net, "met3", strap)
            shapes += [("met2", head), ("met3", strap)]
            shapes += [("via", cut) for cut in via_array(canvas, net, head)]
            shapes += [("via2", cut) for cut in via_array(canvas, net, head & strap, cut="via2")]
            shapes += [("via2", cut) for cut in via_array(canvas, net, band & strap, cut="via2")]
        canvas.pin(net, "met3", side)
        bands[net] = [under, side, over]
    box = db.Box(ring_box)
    for _, shape in shapes:
        box += shape
    return {"shapes": shapes, "bands": bands, "bottom": box.bottom, "box": box}
