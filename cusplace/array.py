from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from cusplace import device
from cusplace.primitive import LayoutError
from cusplace.route import box_nm
from cusplace.rows import ring_around

PASSES = 40


# PLACEMENT

@dataclass(frozen=True)
class Placement:
    """Common-centroid grid of unit segments, with row 0 at the bottom and column 0 at the left."""

    rows: int
    columns: int
    ring: bool
    grid_rows: int
    grid_columns: int
    units: tuple
    segments: tuple
    dummies: tuple
    owners: dict = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        owners = {(row, column): None for row, column in self.dummies}
        owners.update({(row, column): name for name, row, column in self.segments})
        object.__setattr__(self, "owners", owners)

    def at(self, row, column):
        if (row, column) not in self.owners:
            raise LayoutError(f"position ({row}, {column}) is outside the "
                              f"{self.grid_rows} by {self.grid_columns} grid")
        return self.owners[(row, column)]

    def positions(self, unit):
        self.check_unit(unit)
        return [(row, column) for name, row, column in self.segments if name == unit]

    def count(self, unit):
        return len(self.positions(unit))

    def centroid(self, unit):
        offsets = self.offsets(self.positions(unit))
        size = len(offsets)
        return (sum(x for x, _ in offsets) / size, sum(y for _, y in offsets) / size)

    def moments(self, unit):
        return mean_moments(self.offsets(self.positions(unit)))

    def core_moments(self):
        margin = 1 if self.ring else 0
        core = [(row + margin, column + margin)
                for row in range(self.rows) for column in range(self.columns)]
        return mean_moments(self.offsets(core))

    def neighbours(self, unit):
        """Pairs of this unit's segments that sit side by side or one above the other."""
        taken = set(self.positions(unit))
        return sum(1 for row, column in taken
                   for other in ((row + 1, column), (row, column + 1)) if other in taken)

    def offsets(self, positions):
        margin = 1 if self.ring else 0
        middle_row = Fraction(self.rows - 1, 2) + margin
        middle_column = Fraction(self.columns - 1, 2) + margin
        return [(column - middle_column, row - middle_row) for row, column in positions]

    def check_unit(self, unit):
        if unit not in self.units:
            raise LayoutError(f"no unit '{unit}' in the placement")

    def text(self, labels=None):
        """The grid as rows of names, top row first, with '.' for a dummy."""
        labels = labels or {}
        names = {unit: str(labels.get(unit, unit)) for unit in self.units}
        width = max([1] + [len(name) for name in names.values()])
        lines = []
        for row in reversed(range(self.grid_rows)):
            cells = [names.get(self.owners[(row, column)], ".").rjust(width)
                     for column in range(self.grid_columns)]
            lines.append(" ".join(cells))
        return "\n".join(lines)


def mean_moments(offsets):
    size = len(offsets)
    return (sum(x * x for x, _ in offsets) / size,
            sum(y * y for _, y in offsets) / size,
            sum(x * y for x, y in offsets) / size)


def cost(placement):
    """The cost that place() lowers, in pitch units."""
    core_xx, core_yy, core_xy = placement.core_moments()
    total = Fraction(0)
    for unit in placement.units:
        xx, yy, xy = placement.moments(unit)
        total += placement.count(unit) * (abs(xx - core_xx) + abs(yy - core_yy) + abs(xy - core_xy))
        total += placement.neighbours(unit)
    return total


# CHECKS

def check_request(units, rows, columns, dummy_ring):
    for value, what in ((rows, "rows"), (columns, "columns")):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{what} must be a whole number of at least 1, got {value!r}")
    if not isinstance(dummy_ring, bool):
        raise LayoutError(f"dummy_ring must be True or False, got {dummy_ring!r}")
    if not isinstance(units, dict) or not units:
        raise LayoutError(f"units must be a non-empty dict of name to segment count, got {units!r}")
    for name, count in units.items():
        if not isinstance(name, str) or not name:
            raise LayoutError(f"unit names must be non-empty strings, got {name!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise LayoutError(f"unit {name} must have a whole number of at least 1 segment, "
                              f"got {count!r}")

    size = rows * columns
    total = sum(units.values())
    if total > size:
        raise LayoutError(f"{total} segments do not fit in a {rows} by {columns} core "
                          f"of {size} positions")
    odd = [f"unit {name} has {plural(count, 'segment')}"
           for name, count in units.items() if count % 2]
    leftover = size - total
    if leftover % 2:
        odd.append(f"the core leaves {plural(leftover, 'position')} to dummies")
    has_centre = size % 2 == 1
    if len(odd) > 1 or (odd and not has_centre):
        listed = odd[0] if len(odd) == 1 else ", ".join(odd[:-1]) + " and " + odd[-1]
        if has_centre:
            rule = (f"a {rows} by {columns} core has one centre position, "
                    f"so at most one group can have an odd count")
        else:
            rule = (f"a {rows} by {columns} core has no centre position, "
                    f"so no group can have an odd count")
        raise LayoutError(f"{listed}: {rule} (the leftover dummies count as a group)")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


# SEARCH

def place(units, rows, columns, dummy_ring=True, passes=PASSES):
    """Common-centroid placement of units over a rows by columns core, dispersed by a swap search.

    passes=0 returns the fixed start of the search.
    """
    check_request(units, rows, columns, dummy_ring)
    if not isinstance(passes, int) or isinstance(passes, bool) or passes < 0:
        raise LayoutError(f"passes must be a whole number of at least 0, got {passes!r}")
    search = Search(list(units), list(units.values()), rows, columns)
    search.run(passes)

    margin = 1 if dummy_ring else 0
    grid_rows = rows + 2 * margin
    grid_columns = columns + 2 * margin
    owner_of = search.owners()
    segments = tuple((name, index // columns + margin, index % columns + margin)
                     for name_index, name in enumerate(units)
                     for index in range(rows * columns) if owner_of[index] == name_index)
    taken = {(row, column) for _, row, column in segments}
    dummies = tuple((row, column) for row in range(grid_rows) for column in range(grid_columns)
                    if (row, column) not in taken)
    return Placement(rows, columns, dummy_ring, grid_rows, grid_columns, tuple(units), segments,
                     dummies)


class Search:
    """Mirror pairs of the core handed between groups, the leftover dummies being the last group.

    Coordinates are doubled offsets from the core centre, so that every sum stays a whole number.
    """

    def __init__(self, names, counts, rows, columns):
        self.rows = rows
        self.columns = columns
        self.size = rows * columns
        self.dummy = len(names)
        self.counts = counts + [self.size - sum(counts)]
        self.pairs = [(index, self.size - 1 - index) for index in range(self.size // 2)]
        self.centre = self.size // 2 if self.size % 2 else None
        self.neighbours = [self.core_neighbours(index) for index in range(self.size)]

        # per-pair moment sums
        self.pair_moments = []
        for index, _ in self.pairs:
            x = 2 * (index % columns) - (columns - 1)
            y = 2 * (index // columns) - (rows - 1)
            self.pair_moments.append((2 * x * x, 2 * y * y, 2 * x * y))
        self.core_moments = [sum(values) for values in zip(*self.pair_moments)] or [0, 0, 0]

        # fixed start
        # Groups take consecutive pairs in the caller's order, the one odd group takes the centre.
        self.group = []
        for group, count in enumerate(self.counts):
            self.group += [group] * (count // 2)
        self.owner = [None] * self.size
        for pair, group in enumerate(self.group):
            for index in self.pairs[pair]:
                self.owner[index] = group
        self.sums = [[0, 0, 0] for _ in self.counts]
        if self.centre is not None:
            odd = next(group for group, count in enumerate(self.counts) if count % 2)
            self.owner[self.centre] = odd
        for pair, group in enumerate(self.group):
            self.add(group, pair, 1)

    def core_neighbours(self, index):
        row, column = divmod(index, self.columns)
        found = []
        if row > 0:
            found.append(index - self.columns)
        if row < self.rows - 1:
            found.append(index + self.columns)
        if column > 0:
            found.append(index - 1)
        if column < self.columns - 1:
            found.append(index + 1)
        return found

    def add(self, group, pair, sign):
        for axis, value in enumerate(self.pair_moments[pair]):
            self.sums[group][axis] += sign * value

    # The cost weighs each unit's count times how far its mean x*x, y*y and x*y lie from those of
    # the whole core, in square pitches, plus one for every 4-neighbour pair holding the same unit.
    # Whole numbers here carry the cost times 4 * size, because the offsets are doubled.
    def moment_cost(self, group, sums):
        if group == self.dummy:
            return 0
        count = self.counts[group]
        return sum(abs(self.size * value - count * core)
                   for value, core in zip(sums, self.core_moments))

    def neighbour_cost(self, indexes):
        edges = {(min(index, other), max(index, other))
                 for index in indexes for other in self.neighbours[index]}
        same = sum(1 for one, other in edges
                   if self.owner[one] == self.owner[other] != self.dummy)
        return 4 * self.size * same

    def total_cost(self):
        moments = sum(self.moment_cost(group, sums) for group, sums in enumerate(self.sums))
        return moments + self.neighbour_cost(range(self.size))

    def local_cost(self, first, second):
        group, other = self.group[first], self.group[second]
        moments = self.moment_cost(group, self.sums[group])
        moments += self.moment_cost(other, self.sums[other])
        return moments + self.neighbour_cost(self.pairs[first] + self.pairs[second])

    def swap_gain(self, first, second):
        before = self.local_cost(first, second)
        self.swap(first, second)
        after = self.local_cost(first, second)
        self.swap(first, second)
        return before - after

    def swap(self, first, second):
        group, other = self.group[first], self.group[second]
        self.add(group, first, -1)
        self.add(other, second, -1)
        self.add(group, second, 1)
        self.add(other, first, 1)
        self.group[first], self.group[second] = other, group
        for index in self.pairs[first]:
            self.owner[index] = other
        for index in self.pairs[second]:
            self.owner[index] = group

    def run(self, passes):
        """First-improvement passes over all pairs of pairs, until a pass gains nothing."""
        for _ in range(passes):
            improved = False
            for first in range(len(self.pairs)):
                for second in range(first + 1, len(self.pairs)):
                    if self.group[first] == self.group[second]:
                        continue
                    if self.swap_gain(first, second) > 0:
                        self.swap(first, second)
                        improved = True
            if not improved:
                break

    def owners(self):
        return [None if group == self.dummy else group for group in self.owner]


# DRAWING

@dataclass
class Array:
    cell: object
    placement: Placement
    pins: list
    devices: list
    wiring: object
    pitch: tuple
    frame: dict


def draw(canvas, placement, size, drains, gate, supply, substrate, name):
    """The placement as bare devices in one n-tap ring and a p-tap ring, wired on canvas.

    size gives model, w, l and fingers of one segment. drains maps each unit to its drain net.
    Every unit gets a met3 lane over every active column and a met2 track below the rings, all of
    one length, so that the units see the same wiring. The gate net leaves on met3 lanes beside
    the dummy columns, and the supply comes in from a met2 bus above the rings on straps between
    the active columns.
    """
    tech = canvas.tech
    check_drawing(placement, size, drains, gate, supply, substrate, tech)
    units = list(placement.units)

    # DEVICES
    cells = {}
    for unit in units:
        cells[unit] = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                                 name=f"{name}_{unit}", tech=tech,
                                 nets={"d": drains[unit], "g": gate, "s": supply, "b": supply})
    dummy = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                       name=f"{name}_dummy", tech=tech, nets={"d": supply, "g": supply, "s": supply, "b": supply})
    frame = dummy.frame
    diff = frame["diff"]
    gate_rail = frame["gate_rail"]
    source_rail = frame["source_rail"]
    strips = frame["source_strips"]
    if len(strips) < 2 or strips[-1].right < diff.right - diff.width() // 4:
        raise LayoutError("array segments need an even number of fingers, so that both outer columns are sources")

    # PITCHES
    pad1 = tech.via_pad("met1")
    inset = strips[0].left - diff.left
    tap = tech.tap_width()
    gap = tech.snap_up(max(2 * (pad1 // 2 + tech.spacing("met1") - inset), tap + 2 * tech.rule_nm("difftap.15b")))
    pitch_x = diff.width() + gap
    cell_box = dummy.cell.bbox()
    poly = db.Region(dummy.cell.shapes(canvas.layout.layer(*tech.layer("poly")))).bbox()
    pitch_y = tech.snap_up(max(poly.height() + tech.rule_nm("poly.2"),
                               gate_rail.top - source_rail.bottom + tech.spacing("met1"),
                               diff.height() + tech.rule_nm("difftap.15a")))
    lanes = len(units)
    lane_pitch = tech.lane_pitch()
    bundle = (lanes - 1) * lane_pitch // 2 + tech.via_pad("met3") // 2
    strap_half = min(1200, diff.width() // 2 + gap // 2 - bundle - tech.spacing("met2"))
    if strap_half < 300:
        raise LayoutError(f"{lanes} unit lanes do not fit over a segment {diff.width() / 1000:g} um wide "
                          "with room for the supply straps")

    def origin(row, column):
        return column * pitch_x, row * pitch_y

    # PLACE
    for row in range(placement.grid_rows):
        for column in range(placement.grid_columns):
            unit = placement.at(row, column)
            canvas.place(cells[unit] if unit is not None else dummy, *origin(row, column))
    first, last = 1, placement.grid_columns - 2
    active_rows = range(1, placement.grid_rows - 1)
    centre = diff.width() // 2

    def boundary(column):
        """x of the middle of the gap right of a column."""
        return column * pitch_x + diff.width() + gap // 2

    # SUPPLY BANDS AND ROWS
    # Between neighbours the facing source strips and the gap become one met1 band on the supply.
    bands = {}
    for row in range(placement.grid_rows):
        x0, y0 = origin(row, 0)
        for column in range(placement.grid_columns - 1):
            left = x0 + column * pitch_x + strips[-1].left
            right = x0 + (column + 1) * pitch_x + strips[0].right
            band = db.Box(left, y0 + source_rail.bottom, right, y0 + min(strips[0].top, strips[-1].top))
            canvas.wire(supply, "met1", band)
            bands[(row, column)] = band

    # WELL TAPS
    # An n-tap column in every gap keeps each device within the latch-up distance of a tap, and
    # its contacts rise into the supply band above it.
    r = tech.rule_nm
    licon = tech.contact_size("licon1")
    mcon = tech.contact_size("mcon")
    clearance = tech.ring_clearance("ntap")
    ring_hole = db.Box(cell_box.left - clearance, cell_box.bottom - clearance,
                       origin(0, placement.grid_columns - 1)[0] + cell_box.right + clearance,
                       origin(placement.grid_rows - 1, 0)[1] + cell_box.top + clearance)
    keep_off = 2 * r("nsd.5b") + r("nsd.1")
    for column in range(placement.grid_columns - 1):
        x = boundary(column)
        body = db.Box(x - tap // 2, ring_hole.bottom + keep_off, x + tap // 2, ring_hole.top - keep_off)
        canvas.shape("tap", body)
        canvas.shape("nsdm", body.enlarged(r("nsd.5b"), r("nsd.5b")))
        ys = tech.cut_positions(body.bottom + r("licon.7"), body.top - r("licon.7"), "licon1")
        xs = tech.cut_positions(body.left + r("licon.5c"), body.right - r("licon.5c"), "licon1")
        for cut_x in xs:
            for cut_y in ys:
                canvas.shape("licon1", db.Box(cut_x, cut_y, cut_x + licon, cut_y + licon))
        li = db.Box(xs[0], ys[0] - r("li.5"), xs[-1] + licon, ys[-1] + licon + r("li.5"))
        canvas.shape("li1", li)
        for row in range(placement.grid_rows):
            band = bands[(row, column)]
            low, high = max(band.bottom + r("m1.5"), li.bottom), min(band.top - r("m1.5"), li.top)
            for cut_y in tech.cut_positions(low, high, "mcon"):
                for cut_x in tech.cut_positions(xs[0], xs[-1] + licon, "mcon"):
                    canvas.shape("mcon", db.Box(cut_x, cut_y, cut_x + mcon, cut_y + mcon))

    # GATE LINES AND LANES
    half3 = tech.via_pad("met3") // 2
    gate_y = {row: origin(row, 0)[1] + gate_rail.center().y for row in active_rows}
    gate_x = [boundary(first - 1), boundary(last)]
    for row in active_rows:
        y = origin(row, 0)[1]
        canvas.wire(gate, "met1", db.Box(gate_x[0] - pad1 // 2, y + gate_rail.bottom,
                                         gate_x[1] + pad1 // 2, y + gate_rail.top), gate_x[1] - gate_x[0])
        for x in gate_x:
            # The gate line is the via's met1 pad: a square pad would come too near the bands below.
            canvas.cut("via", x, gate_y[row], gate)
            canvas.stack(x, gate_y[row], "met2", "met3", gate)
    lane_x = {}
    for column in range(first, last + 1):
        for index, unit in enumerate(units):
            offset = (2 * index - (lanes - 1)) * lane_pitch // 2
            lane_x[(column, unit)] = column * pitch_x + centre + offset

    # DRAINS
    # Every drain bar is widened over the whole lane bundle, so that each segment has the same met2.
    half2 = tech.via_pad("met2") // 2
    drain_y = frame["drain_via_y"]
    for unit, row, column in placement.segments:
        x0, y0 = origin(row, column)
        bar = db.Box(x0 + centre - bundle, y0 + drain_y - half2, x0 + centre + bundle, y0 + drain_y + half2)
        canvas.wire(drains[unit], "met2", bar)
        canvas.stack(lane_x[(column, unit)], y0 + drain_y, "met2", "met3", drains[unit])

    # RINGS
    inner = db.Box()
    for row in (0, placement.grid_rows - 1):
        for column in (0, placement.grid_columns - 1):
            inner += cell_box.moved(db.Vector(*origin(row, column)))
    n_outer, n_sides = ring_around(canvas, "ntap", supply, inner)
    if inner.enlarged(clearance, clearance) != ring_hole:
        raise LayoutError("internal: the n-tap ring's hole is not where the tap columns expect it")
    p_outer, p_sides = ring_around(canvas, "ptap", substrate, n_outer,
                                   spacing=max(tech.ring_clearance("ptap"), tech.rule_nm("difftap.20")))
    # The level above joins the rings, and a labelled port with no device on it would not match.
    for side in p_sides:
        canvas.pin(substrate, "met1", side, label=False)
    for side in n_sides:
        canvas.pin(supply, "met1", side, label=False)
    for row in range(placement.grid_rows):
        y = origin(row, 0)[1]
        canvas.wire(supply, "met1", db.Box(ring_hole.left, y + source_rail.bottom,
                                           strips[0].right, y + source_rail.top))
        right = origin(row, placement.grid_columns - 1)[0]
        canvas.wire(supply, "met1", db.Box(right + strips[-1].left, y + source_rail.bottom,
                                           ring_hole.right, y + source_rail.top))

    # SUPPLY STRAPS AND BUS
    bus_bottom = p_outer.top + tech.spacing("met2")
    bus = db.Box(boundary(first) - strap_half, bus_bottom, boundary(last - 1) + strap_half, bus_bottom + 2 * strap_half)
    canvas.wire(supply, "met2", bus)
    canvas.pin(supply, "met2", bus)
    ring_top = db.Box(ring_hole.left, ring_hole.top, ring_hole.right, ring_hole.top + tech.tap_width())
    for column in range(first, last):
        x = boundary(column)
        strap = db.Box(x - strap_half, bands[(0, column)].bottom, x + strap_half, bus.bottom)
        canvas.wire(supply, "met2", strap)
        for row in range(placement.grid_rows):
            via_array(canvas, supply, bands[(row, column)] & strap)
        via_array(canvas, supply, ring_top & strap, (tech.rule_nm("via.5a"), tech.rule_nm("via.4a")))

    # CHANNEL
    pitch = tech.channel_pitch()
    nets = [gate] + [drains[unit] for unit in units]
    top_track = p_outer.bottom - tech.spacing("met2") - half2
    tracks = {net: top_track - index * pitch for index, net in enumerate(nets)}
    bottom = min(tracks.values())
    left = min(gate_x) - half3
    right = max(gate_x) + half3
    lane_top = max(origin(row, 0)[1] + drain_y for row in active_rows) + half3
    for net, y in tracks.items():
        box = db.Box(left, y - half2, right, y + half2)
        canvas.wire(net, "met2", box)
        canvas.pin(net, "met2", box)
    for (column, unit), x in lane_x.items():
        canvas.wire(drains[unit], "met3", db.Box(x - half3, bottom - half3, x + half3, lane_top))
        canvas.stack(x, tracks[drains[unit]], "met2", "met3", drains[unit])
    for x in gate_x:
        top = max(gate_y.values()) + half3
        canvas.wire(gate, "met3", db.Box(x - half3, bottom - half3, x + half3, top))
        canvas.stack(x, tracks[gate], "met2", "met3", gate)

    # DEVICE PINS FOR THE CHECKS
    for row in range(placement.grid_rows):
        for column in range(placement.grid_columns):
            unit = placement.at(row, column)
            primitive = cells[unit] if unit is not None else dummy
            # A dummy ties its gate and drain to its source inside, so only the source is wired.
            for pin in primitive.pins if unit is not None else primitive.pins[:1]:
                canvas.wiring.pin(pin.net, pin.layer, box_nm(pin.box).moved(db.Vector(*origin(row, column))))

    devices = []
    for unit, row, column in placement.segments:
        devices.append((unit, row, column, cells[unit].devices[0]))
    frame_out = {"diff": diff, "n_ring": n_outer, "p_ring": p_outer, "bus": bus, "tracks": tracks}
    return Array(canvas.top, placement, canvas.pins, devices, canvas.wiring, (pitch_x, pitch_y), frame_out)


def via_array(canvas, net, box, margins=None):
    """As many via1 cuts as fit in box, kept margins (x, y) inside it."""
    tech = canvas.tech
    if box.empty():
        raise LayoutError(f"no overlap for the {net} vias")
    margin = max(tech.rule_nm("via.5a"), tech.rule_nm("m2.5"))
    margin_x, margin_y = margins or (margin, margin)
    xs = tech.cut_positions(box.left + margin_x, box.right - margin_x, "via")
    ys = tech.cut_positions(box.bottom + margin_y, box.top - margin_y, "via")
    if not xs or not ys:
        raise LayoutError(f"no room for a {net} via in {box}")
    size = tech.contact_size("via")
    for x in xs:
        for y in ys:
            cut = db.Box(x, y, x + size, y + size)
            canvas.shape("via", cut)
            canvas.wiring.cut(net, "via", cut)


def check_drawing(placement, size, drains, gate, supply, substrate, tech):
    if not isinstance(placement, Placement):
        raise LayoutError(f"placement must come from place(), got {placement!r}")
    if not placement.ring:
        raise LayoutError("the drawn array needs the dummy ring: place(..., dummy_ring=True)")
    inner = [position for position in placement.dummies
             if 0 < position[0] < placement.grid_rows - 1 and 0 < position[1] < placement.grid_columns - 1]
    if inner:
        raise LayoutError(f"{len(inner)} dummies inside the core: the gate lines would tie them to the "
                          "gate net, so fill the core with units")
    if placement.columns < 2:
        raise LayoutError("the drawn array needs two active columns or more for its supply straps")
    if tech.device(size["model"]).polarity != "p":
        raise LayoutError(f"{size['model']}: only pfet arrays are drawn so far")
    missing = [unit for unit in placement.units if unit not in drains]
    if missing:
        raise LayoutError(f"no drain net for unit {', '.join(missing)}")
    names = [drains[unit] for unit in placement.units] + [gate, supply, substrate]
    if len(set(names)) != len(names):
        raise LayoutError(f"the drain, gate, supply and substrate nets must all differ: {' '.join(names)}")
