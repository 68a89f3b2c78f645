from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from cusplace import device
from cusplace.primitive import Device, LayoutError, Primitive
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

    @property
    def core_dummies(self):
        """Dummies inside the ring, which complete a pair or fill the core."""
        margin = 1 if self.ring else 0
        return tuple((row, column) for row, column in self.dummies
                     if margin <= row < self.grid_rows - margin and margin <= column < self.grid_columns - margin)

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
    odd = [name for name, count in units.items() if count % 2]
    has_centre = size % 2 == 1
    if len(odd) <= 1 + has_centre:
        return
    listed = [f"unit {name} has {plural(units[name], 'segment')}" for name in odd]
    leftover = size - total
    if leftover % 2:
        listed.append(f"the core leaves {plural(leftover, 'position')} to dummies")
    listed = listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]
    if has_centre:
        rule = (f"a {rows} by {columns} core has one centre position and one pair that a unit can share with a "
                f"core dummy, so at most two units can have an odd count")
    else:
        rule = (f"a {rows} by {columns} core has no centre position, so only one unit can have an odd count, "
                f"sharing a pair with a core dummy")
    raise LayoutError(f"{listed}: {rule}")


def odd_roles(counts, size):
    """The group that takes the centre and the unit that shares a pair with a core dummy, or None.

    counts holds the units and then the leftover dummies. Of two odd units the one with fewer segments shares
    the pair, so that the larger one lies on the centre.
    """
    dummy = len(counts) - 1
    odd = [group for group in range(dummy) if counts[group] % 2]
    shared = min(odd, key=lambda group: counts[group]) if len(odd) > size % 2 else None
    rest = [group for group in odd if group != shared]
    centre = (rest[0] if rest else dummy) if size % 2 else None
    return centre, shared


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


def pattern(rows, dummy_ring=True):
    """A placement given as rows of unit names, bottom row first, for layouts with a pattern of their own."""
    if not isinstance(rows, (list, tuple)) or not rows or not all(isinstance(row, (list, tuple)) and row for row in rows):
        raise LayoutError(f"rows must be a non-empty list of non-empty rows of unit names, got {rows!r}")
    columns = len(rows[0])
    if any(len(row) != columns for row in rows):
        raise LayoutError(f"rows of {', '.join(str(len(row)) for row in rows)} names: every row needs {columns}")
    names = list(dict.fromkeys(name for row in rows for name in row))
    if not all(isinstance(name, str) and name for name in names):
        raise LayoutError(f"unit names must be non-empty strings, got {names!r}")
    if not isinstance(dummy_ring, bool):
        raise LayoutError(f"dummy_ring must be True or False, got {dummy_ring!r}")
    margin = 1 if dummy_ring else 0
    grid_rows, grid_columns = len(rows) + 2 * margin, columns + 2 * margin
    segments = tuple((name, row + margin, column + margin) for name in names
                     for row, line in enumerate(rows) for column, owner in enumerate(line) if owner == name)
    taken = {(row, column) for _, row, column in segments}
    dummies = tuple((row, column) for row in range(grid_rows) for column in range(grid_columns)
                    if (row, column) not in taken)
    return Placement(len(rows), columns, dummy_ring, grid_rows, grid_columns, tuple(names), segments, dummies)


class Search:
    """Mirror pairs of the core handed between groups, the leftover dummies being the last group.

    A unit with an odd count in a core without a centre (or the second such unit in a core with one) holds one
    pair with a core dummy, the shared pair, whose lower position it takes. Coordinates are doubled offsets from
    the core centre, so that every sum stays a whole number.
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
        centre_group, self.shared_unit = odd_roles(self.counts, self.size)
        self.shared = self.dummy + 1

        # per-pair moment sums
        self.pair_moments = []
        for index, _ in self.pairs:
            x = 2 * (index % columns) - (columns - 1)
            y = 2 * (index // columns) - (rows - 1)
            self.pair_moments.append((2 * x * x, 2 * y * y, 2 * x * y))
        self.core_moments = [sum(values) for values in zip(*self.pair_moments)] or [0, 0, 0]

        # fixed start
        # Groups take consecutive pairs in the caller's order, the shared pair after its unit's own.
        self.group = []
        for group, count in enumerate(self.counts[:-1]):
            self.group += [group] * (count // 2)
            if group == self.shared_unit:
                self.group.append(self.shared)
        self.group += [self.dummy] * (len(self.pairs) - len(self.group))
        self.owner = [None] * self.size
        for pair, group in enumerate(self.group):
            for index, owner in zip(self.pairs[pair], self.pair_owners(group)):
                self.owner[index] = owner
        self.sums = [[0, 0, 0] for _ in self.counts]
        if self.centre is not None:
            self.owner[self.centre] = centre_group
        for pair, group in enumerate(self.group):
            self.add(group, pair, 1)

    def pair_owners(self, group):
        return (self.shared_unit, self.dummy) if group == self.shared else (group, group)

    def unit_of(self, group):
        return self.shared_unit if group == self.shared else group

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
        # The shared pair gives its unit one position, half the pair's sums.
        share = 2 if group == self.shared else 1
        for axis, value in enumerate(self.pair_moments[pair]):
            self.sums[self.unit_of(group)][axis] += sign * (value // share)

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
        units = {self.unit_of(self.group[first]), self.unit_of(self.group[second])}
        moments = sum(self.moment_cost(unit, self.sums[unit]) for unit in units)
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
        for index, owner in zip(self.pairs[first], self.pair_owners(other)):
            self.owner[index] = owner
        for index, owner in zip(self.pairs[second], self.pair_owners(group)):
            self.owner[index] = owner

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


def draw(canvas, placement, size, drains, gate, supply, substrate, name, gates=None, sources=None,
         source_lanes=False):
    """The placement as bare devices in a tap ring on supply (and, for a pfet array, a p-tap ring on substrate).

    size gives model, w, l and fingers of one segment. drains maps each unit to its drain net, and gates and
    sources map a unit to its gate and source net where these are not gate and supply. Dummies tie every
    terminal to supply, but a dummy inside the core of a one-gate array sits on the gate line, so its gate is on
    the gate net and its drain on supply. Every net that a segment reaches by a lane gets a met3 lane over every active column
    and a met2 track below the rings, all of one length, so that the units see the same wiring. One gate net
    for all units leaves on met3 lanes beside the dummy columns. A row whose segments share a source net joins
    them with met1 bands, and a row that mixes source nets gives each segment a source lane instead, as does
    every row off the supply with source_lanes. Bands on supply are tied to the ring, bands on another source
    net come out on met2 straps to a bus above the rings.
    """
    tech = canvas.tech
    units = list(placement.units)
    gates = {unit: (gates or {}).get(unit, gate) for unit in units}
    sources = {unit: (sources or {}).get(unit, supply) for unit in units}
    check_drawing(placement, size, drains, gates, sources, supply, substrate, tech)
    polarity = tech.device(size["model"]).polarity
    well_tap = "ntap" if polarity == "p" else "ptap"
    one_gate = len(set(gates.values())) == 1

    # DEVICES
    cells = {}
    for unit in units:
        cells[unit] = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                                 name=f"{name}_{unit}", tech=tech,
                                 nets={"d": drains[unit], "g": gates[unit], "s": sources[unit], "b": supply})
    dummy = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                       name=f"{name}_dummy", tech=tech, nets={"d": supply, "g": supply, "s": supply, "b": supply})
    core_dummy = dummy
    if one_gate and placement.core_dummies:
        core_dummy = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                                name=f"{name}_core_dummy", tech=tech,
                                nets={"d": supply, "g": gate, "s": supply, "b": supply})
    core = set(placement.core_dummies)

    def cell_at(row, column):
        unit = placement.at(row, column)
        if unit is not None:
            return cells[unit]
        return core_dummy if (row, column) in core else dummy
    frame = dummy.frame
    diff = frame["diff"]
    gate_rail = frame["gate_rail"]
    source_rail = frame["source_rail"]
    strips = frame["source_strips"]
    if len(strips) < 2 or strips[-1].right < diff.right - diff.width() // 4:
        raise LayoutError("array segments need an even number of fingers, so that both outer columns are sources")

    # SOURCE NET OF EACH ROW
    # None marks a row that mixes source nets, whose segments take lanes for their sources.
    active_rows = range(1, placement.grid_rows - 1)

    def source_at(row, column):
        unit = placement.at(row, column)
        return supply if unit is None else sources[unit]

    row_source = {row: supply for row in range(placement.grid_rows)}
    for row in active_rows:
        found = {sources[unit] for unit, segment_row, _ in placement.segments if segment_row == row}
        row_source[row] = found.pop() if len(found) == 1 else None
    if source_lanes:
        row_source = {row: net if net == supply else None for row, net in row_source.items()}
    strap_nets = {net for net in row_source.values() if net not in (None, supply)}
    if len(strap_nets) > 1:
        raise LayoutError(f"rows on source nets {', '.join(sorted(strap_nets))}: at most one source net "
                          "other than the supply can come out on the straps")
    strap_net = strap_nets.pop() if strap_nets else supply
    lane_rows = [row for row in active_rows if row_source[row] is None]

    # LANE NETS
    lane_nets = [drains[unit] for unit in units]
    if not one_gate:
        lane_nets += [gates[unit] for unit in units]
    lane_nets += [sources[unit] for unit, row, _ in placement.segments if row in lane_rows]
    lane_nets = list(dict.fromkeys(lane_nets))

    # PITCHES
    pad1 = tech.via_pad("met1")
    half2 = tech.via_pad("met2") // 2
    inset = strips[0].left - diff.left
    tap = tech.tap_width()
    to_tap = tech.rule_nm("difftap.15b")
    if polarity == "n":
        # The hvntm around each nfet keeps the minimum hvntm space across the p-tap column between them.
        to_tap = max(to_tap, tech.rule_nm("hvntm.3") + -(-(tech.rule_nm("hvntm.2") - tap) // 2))
    gap = tech.snap_up(max(2 * (pad1 // 2 + tech.spacing("met1") - inset), tap + 2 * to_tap))
    pitch_x = diff.width() + gap
    cell_box = dummy.cell.bbox()
    poly = db.Region(dummy.cell.shapes(canvas.layout.layer(*tech.layer("poly")))).bbox()
    pitch_y = max(poly.height() + tech.rule_nm("poly.2"),
                  gate_rail.top - source_rail.bottom + tech.spacing("met1"),
                  diff.height() + tech.rule_nm("difftap.15a"))
    if polarity == "n":
        pitch_y = max(pitch_y, diff.height() + 2 * tech.rule_nm("hvntm.3") + tech.rule_nm("hvntm.2"))
    drain_y = frame["drain_via_y"]
    stack_ys = [drain_y]
    if not one_gate:
        stack_ys.append(gate_rail.center().y)
    if lane_rows:
        stack_ys.append(source_rail.center().y)
    stack_ys.sort()
    clear2 = 2 * half2 + tech.spacing("met2")
    if any(upper - lower < clear2 for lower, upper in zip(stack_ys, stack_ys[1:])):
        raise LayoutError(f"a segment {diff.height() / 1000:g} um tall has no room for its gate, drain and source "
                          "vias one above the other: widen the fingers")
    pitch_y = tech.snap_up(max(pitch_y, stack_ys[-1] - stack_ys[0] + clear2))
    lanes = len(lane_nets)
    lane_pitch = tech.lane_pitch()
    bundle = (lanes - 1) * lane_pitch // 2 + tech.via_pad("met3") // 2
    strap_half = min(1200, diff.width() // 2 + gap // 2 - bundle - tech.spacing("met2"))
    if strap_half < 300:
        raise LayoutError(f"{lanes} lanes do not fit over a segment {diff.width() / 1000:g} um wide "
                          "with room for the supply straps")

    def origin(row, column):
        return column * pitch_x, row * pitch_y

    # PLACE
    for row in range(placement.grid_rows):
        for column in range(placement.grid_columns):
            canvas.place(cell_at(row, column), *origin(row, column))
    first, last = 1, placement.grid_columns - 2
    centre = diff.width() // 2

    def boundary(column):
        """x of the middle of the gap right of a column."""
        return column * pitch_x + diff.width() + gap // 2

    # SOURCE BANDS
    # Between neighbours on one source net the facing source strips and the gap become one met1 band.
    bands = {}
    for row in range(placement.grid_rows):
        x0, y0 = origin(row, 0)
        for column in range(placement.grid_columns - 1):
            net = source_at(row, column)
            if net != source_at(row, column + 1):
                continue
            left = x0 + column * pitch_x + strips[-1].left
            right = x0 + (column + 1) * pitch_x + strips[0].right
            band = db.Box(left, y0 + source_rail.bottom, right, y0 + min(strips[0].top, strips[-1].top))
            canvas.wire(net, "met1", band)
            bands[(row, column)] = (net, band)

    # WELL TAPS
    # A tap column in every gap keeps each device within the latch-up distance of a tap, and its contacts rise
    # into the bands above it that are on the supply.
    r = tech.rule_nm
    licon = tech.contact_size("licon1")
    mcon = tech.contact_size("mcon")
    clearance = tech.ring_clearance(well_tap)
    ring_hole = db.Box(cell_box.left - clearance, cell_box.bottom - clearance,
                       origin(0, placement.grid_columns - 1)[0] + cell_box.right + clearance,
                       origin(placement.grid_rows - 1, 0)[1] + cell_box.top + clearance)
    implant, grow = ("nsdm", r("nsd.5b")) if well_tap == "ntap" else ("psdm", r("psd.5b"))
    keep_off = 2 * grow + (r("nsd.1") if well_tap == "ntap" else r("psd.1"))
    for column in range(placement.grid_columns - 1):
        x = boundary(column)
        body = db.Box(x - tap // 2, ring_hole.bottom + keep_off, x + tap // 2, ring_hole.top - keep_off)
        canvas.shape("tap", body)
        canvas.shape(implant, body.enlarged(grow, grow))
        ys = tech.cut_positions(body.bottom + r("licon.7"), body.top - r("licon.7"), "licon1")
        xs = tech.cut_positions(body.left + r("licon.5c"), body.right - r("licon.5c"), "licon1")
        for cut_x in xs:
            for cut_y in ys:
                canvas.shape("licon1", db.Box(cut_x, cut_y, cut_x + licon, cut_y + licon))
        li = db.Box(xs[0], ys[0] - r("li.5"), xs[-1] + licon, ys[-1] + licon + r("li.5"))
        canvas.shape("li1", li)
        for row in range(placement.grid_rows):
            net, band = bands.get((row, column), (None, None))
            if net != supply:
                continue
            low, high = max(band.bottom + r("m1.5"), li.bottom), min(band.top - r("m1.5"), li.top)
            for cut_y in tech.cut_positions(low, high, "mcon"):
                for cut_x in tech.cut_positions(xs[0], xs[-1] + licon, "mcon"):
                    canvas.shape("mcon", db.Box(cut_x, cut_y, cut_x + mcon, cut_y + mcon))

    # GATE LINES AND LANES
    half3 = tech.via_pad("met3") // 2
    gate_y = {row: origin(row, 0)[1] + gate_rail.center().y for row in active_rows}
    gate_x = [boundary(first - 1), boundary(last)] if one_gate else []
    for row in active_rows if one_gate else ():
        y = origin(row, 0)[1]
        canvas.wire(gate, "met1", db.Box(gate_x[0] - pad1 // 2, y + gate_rail.bottom,
                                         gate_x[1] + pad1 // 2, y + gate_rail.top), gate_x[1] - gate_x[0])
        for x in gate_x:
            # The gate line is the via's met1 pad: a square pad would come too near the bands below.
            canvas.cut("via", x, gate_y[row], gate)
            canvas.stack(x, gate_y[row], "met2", "met3", gate)
    lane_x = {}
    for column in range(first, last + 1):
        for index, net in enumerate(lane_nets):
            offset = (2 * index - (lanes - 1)) * lane_pitch // 2
            lane_x[(column, net)] = column * pitch_x + centre + offset

    # SEGMENT TERMINALS
    # Every drain bar is widened over the whole lane bundle, so that each segment has the same met2.
    for unit, row, column in placement.segments:
        x0, y0 = origin(row, column)
        bar = db.Box(x0 + centre - bundle, y0 + drain_y - half2, x0 + centre + bundle, y0 + drain_y + half2)
        canvas.wire(drains[unit], "met2", bar)
        canvas.stack(lane_x[(column, drains[unit])], y0 + drain_y, "met2", "met3", drains[unit])
        terminals = [] if one_gate else [(gates[unit], gate_rail)]
        if row in lane_rows:
            terminals.append((sources[unit], source_rail))
        for net, rail in terminals:
            x, y = lane_x[(column, net)], y0 + rail.center().y
            canvas.cut("via", x, y, net)
            canvas.stack(x, y, "met2", "met3", net)

    # RINGS
    inner = db.Box()
    for row in (0, placement.grid_rows - 1):
        for column in (0, placement.grid_columns - 1):
            inner += cell_box.moved(db.Vector(*origin(row, column)))
    n_outer, n_sides = ring_around(canvas, well_tap, supply, inner)
    if inner.enlarged(clearance, clearance) != ring_hole:
        raise LayoutError("internal: the tap ring's hole is not where the array expects it")
    if polarity == "p":
        p_outer, p_sides = ring_around(canvas, "ptap", substrate, n_outer,
                                       spacing=max(tech.ring_clearance("ptap"), tech.rule_nm("difftap.20")))
    else:
        p_outer, p_sides = n_outer, []
    # The level above joins the rings and labels them.
    for side in p_sides:
        canvas.pin(substrate, "met1", side, label=False, tap_ring=True)
    for index, side in enumerate(n_sides):
        canvas.pin(supply, "met1", side, label=strap_net != supply and index == 0, tap_ring=True)
    for row in range(placement.grid_rows):
        y = origin(row, 0)[1]
        canvas.wire(supply, "met1", db.Box(ring_hole.left, y + source_rail.bottom,
                                           strips[0].right, y + source_rail.top))
        right = origin(row, placement.grid_columns - 1)[0]
        canvas.wire(supply, "met1", db.Box(right + strips[-1].left, y + source_rail.bottom,
                                           ring_hole.right, y + source_rail.top))

    # SOURCE STRAPS AND BUS
    bus_bottom = p_outer.top + tech.spacing("met2")
    bus = db.Box(boundary(first) - strap_half, bus_bottom, boundary(last - 1) + strap_half, bus_bottom + 2 * strap_half)
    canvas.wire(strap_net, "met2", bus)
    canvas.pin(strap_net, "met2", bus)
    ring_top = db.Box(ring_hole.left, ring_hole.top, ring_hole.right, ring_hole.top + tech.tap_width())
    for column in range(first, last):
        x = boundary(column)
        strap = db.Box(x - strap_half, origin(0, 0)[1] + source_rail.bottom, x + strap_half, bus.bottom)
        canvas.wire(strap_net, "met2", strap)
        for row in range(placement.grid_rows):
            net, band = bands.get((row, column), (None, None))
            if net == strap_net:
                via_array(canvas, strap_net, band & strap)
        if strap_net == supply:
            via_array(canvas, supply, ring_top & strap, (tech.rule_nm("via.5a"), tech.rule_nm("via.4a")))

    # CHANNEL
    pitch = tech.channel_pitch()
    nets = list(dict.fromkeys(([gate] if one_gate else []) + lane_nets))
    top_track = p_outer.bottom - tech.spacing("met2") - half2
    tracks = {net: top_track - index * pitch for index, net in enumerate(nets)}
    bottom = min(tracks.values())
    reach = gate_x or list(lane_x.values())
    left, right = min(reach) - half3, max(reach) + half3
    lane_top = max(origin(row, 0)[1] + y for row in active_rows for y in stack_ys) + half3
    for net, y in tracks.items():
        box = db.Box(left, y - half2, right, y + half2)
        canvas.wire(net, "met2", box)
        canvas.pin(net, "met2", box)
    for (column, net), x in lane_x.items():
        canvas.wire(net, "met3", db.Box(x - half3, bottom - half3, x + half3, lane_top))
        canvas.stack(x, tracks[net], "met2", "met3", net)
    for x in gate_x:
        top = max(gate_y.values()) + half3
        canvas.wire(gate, "met3", db.Box(x - half3, bottom - half3, x + half3, top))
        canvas.stack(x, tracks[gate], "met2", "met3", gate)

    # DEVICE PINS FOR THE CHECKS
    for row in range(placement.grid_rows):
        for column in range(placement.grid_columns):
            primitive = cell_at(row, column)
            # A dummy ties its drain, and its gate unless it is on the gate line, to its source inside, so only
            # the source and gate rails are wired.
            if placement.at(row, column) is not None:
                pins = primitive.pins
            elif primitive is dummy:
                pins = primitive.pins[:1]
            else:
                pins = [pin for pin in primitive.pins if pin.layer == "met1"]
            for pin in pins:
                canvas.wiring.pin(pin.net, pin.layer, box_nm(pin.box).moved(db.Vector(*origin(row, column))))

    devices = []
    for unit, row, column in placement.segments:
        devices.append((unit, row, column, cells[unit].devices[0]))
    frame_out = {"diff": diff, "n_ring": n_outer, "p_ring": p_outer, "bus": bus, "tracks": tracks,
                 "strap_net": strap_net}
    return Array(canvas.top, placement, canvas.pins, devices, canvas.wiring, (pitch_x, pitch_y), frame_out)


def check_segment(tech, model, w, l, fingers, what):
    """The polarity of a segment that an array can draw, or a LayoutError before anything is drawn."""
    polarity = tech.device(model).polarity
    device.check_size(tech, model, w, l, fingers)
    if fingers % 2:
        raise LayoutError(f"fingers = {fingers}: {what} segments need an even number of fingers, so that both "
                          "outer columns are sources")
    return polarity


def primitive(canvas, result, **details):
    """The drawn array as a primitive: one device record a segment, named by its unit and count."""
    counts = {}
    devices = []
    for unit, _, _, drawn in result.devices:
        counts[unit] = counts.get(unit, 0) + 1
        devices.append(Device(f"{unit}_{counts[unit]}", drawn.model, drawn.w, drawn.l, drawn.fingers,
                              dict(drawn.terminals)))
    nets = {net for item in devices for net in item.terminals.values()}
    frame = {"placement": result.placement, "array": result, "wiring": canvas.wiring} | details
    return Primitive(canvas.top, devices, list(canvas.pins), nets, frame)


def via_array(canvas, net, box, margins=None, cut="via"):
    """As many cuts of one via layer as fit in box, kept margins (x, y) inside it."""
    tech = canvas.tech
    if box.empty():
        raise LayoutError(f"no overlap for the {net} vias")
    margin = max(tech.rule_nm(rule) for (layer, _), rule in tech.VIA_ENCLOSURES.items() if layer == cut)
    margin_x, margin_y = margins or (margin, margin)
    xs = tech.cut_positions(box.left + margin_x, box.right - margin_x, cut)
    ys = tech.cut_positions(box.bottom + margin_y, box.top - margin_y, cut)
    if not xs or not ys:
        raise LayoutError(f"no room for a {net} {cut} in {box}")
    size = tech.contact_size(cut)
    boxes = []
    for x in xs:
        for y in ys:
            box_cut = db.Box(x, y, x + size, y + size)
            canvas.shape(cut, box_cut)
            canvas.wiring.cut(net, cut, box_cut)
            boxes.append(box_cut)
    return boxes


def check_drawing(placement, size, drains, gates, sources, supply, substrate, tech):
    if not isinstance(placement, Placement):
        raise LayoutError(f"placement must come from place(), got {placement!r}")
    if not placement.ring:
        raise LayoutError("the drawn array needs the dummy ring: place(..., dummy_ring=True)")
    if placement.columns < 2:
        raise LayoutError("the drawn array needs two active columns or more for its supply straps")
    polarity = tech.device(size["model"]).polarity
    if polarity == "n" and substrate != supply:
        raise LayoutError(f"{size['model']}: an nfet array sits in the substrate, so its supply and substrate "
                          f"must be one net, not {supply} and {substrate}")
    if polarity == "p" and substrate == supply:
        raise LayoutError(f"{size['model']}: a pfet array's well and the substrate must be two nets, not {supply}")
    missing = [unit for unit in placement.units if unit not in drains]
    if missing:
        raise LayoutError(f"no drain net for unit {', '.join(missing)}")
    drain_nets = [drains[unit] for unit in placement.units]
    if len(set(drain_nets)) != len(drain_nets):
        raise LayoutError(f"each unit needs a drain net of its own: {' '.join(drain_nets)}")
    for unit in placement.units:
        for what, net in (("drain", drains[unit]), ("gate", gates[unit]), ("source", sources[unit])):
            if not isinstance(net, str) or not net:
                raise LayoutError(f"unit {unit}: the {what} net must be a name, got {net!r}")
        taken = [net for net in (drains[unit], gates[unit]) if net in (supply, substrate)]
        if taken:
            raise LayoutError(f"unit {unit}: the drain, gate, supply and substrate nets must all differ, "
                              f"{' and '.join(taken)} is a supply")
        if sources[unit] in (drains[unit], gates[unit]):
            raise LayoutError(f"unit {unit}: the source net {sources[unit]} is also its drain or gate")
        if sources[unit] == substrate != supply:
            raise LayoutError(f"unit {unit}: a source on the substrate {substrate} would short the well")
    for row, column in placement.core_dummies:
        off = sorted({sources[unit] for unit, segment_row, _ in placement.segments if segment_row == row} - {supply})
        if off:
            raise LayoutError(f"the core dummy at row {row} column {column} has its source on {supply}, which "
                              f"the segments of its row on {', '.join(off)} can't join: keep core dummies in rows "
                              f"on the supply")
