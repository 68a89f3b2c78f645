import argparse
import re
import statistics
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cusplace.tech import load

GDS = Path("build/gds/csdac9.gds")
MODEL = "pfet_g5v0d10v5"
CENTROID_LIMIT_UM = 0.05
CONTACT_GAP_UM = 1.0
GRID_TOLERANCE_UM = 1.0
DRAWN = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
         "psdm", "nsdm")
LABELS = {"li1": "li1.label", "met1": "met1.label", "met2": "met2.label", "met3": "met3.label"}
STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")


class LayoutCheckError(Exception):
    pass


@dataclass
class Item:
    check: str
    name: str
    passed: bool
    text: str
    figure: bool = False

    def line(self):
        verdict = "figure" if self.figure else "pass" if self.passed else "MISS"
        return f"{self.check:<9} {self.name:<26} {verdict}  {self.text}"


@dataclass
class Placed:
    box: db.DBox

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


@dataclass
class Segment(Placed):
    """One diffusion with its gate fingers: a unit segment or a dummy."""
    fingers: int
    width: float
    length: float
    gates: frozenset
    terminals: frozenset

    @property
    def signature(self):
        return (self.fingers, round(self.width, 3), round(self.length, 3),
                round(self.box.width(), 3), round(self.box.height(), 3))

    def nets(self):
        return self.gates | self.terminals


@dataclass
class Ring:
    polygon: db.DPolygon
    net: str


@dataclass
class Extraction:
    segments: list
    nwells: list
    rings: dict
    contacts: db.Region
    dbu: float


@dataclass
class Array:
    segments: list
    columns: list
    rows: list
    cells: dict
    supply: str

    @property
    def centre(self):
        return db.DPoint(statistics.fmean(self.columns), statistics.fmean(self.rows))

    def box(self):
        box = db.DBox()
        for segment in self.segments:
            box += segment.box
        return box


# READ AND EXTRACT

def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"GDS {path} can't be read: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutCheckError(f"GDS {path} has {len(tops)} top cells, the check reads one")
    if tops[0].bbox().empty():
        raise LayoutCheckError(f"GDS {path} is empty: its top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def drawn_layers(layout, cell, tech, extra=()):
    """Every drawn layer of the cell, flat, by name, with the tap kinds."""
    def region(name):
        index = layout.find_layer(*tech.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    layers = {name: region(name) for name in (*DRAWN, *extra)}
    taps = {"ntap": layers["tap"] & layers["nsdm"] & layers["nwell"],
            "ptap": layers["tap"] & layers["psdm"] - layers["nwell"]}
    return layers, taps


def netlister(layout, cell, tech, layers, taps, conducting):
    """A LayoutToNetlist of the cell with its metal stack, taps and labels, and conducting layers of its own.

    conducting maps a name to a region that joins the stack through licon1.
    """
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, shapes in layers.items():
        l2n.register(shapes, name)
    for name, shapes in (conducting | taps).items():
        if name not in layers:
            l2n.register(shapes, name)
    for shapes in [layers[name] for name in STACK] + list(conducting.values()) + list(taps.values()):
        l2n.connect(shapes)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for shapes in (*conducting.values(), *taps.values()):
        l2n.connect(shapes, layers["licon1"])
    for metal, label in LABELS.items():
        index = layout.find_layer(*tech.layer(label))
        text = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
        l2n.register(text, label.replace(".", "_"))
        l2n.connect(layers[metal], text)
    return l2n


def tap_rings(l2n, taps, dbu):
    rings = {}
    for kind, shapes in taps.items():
        rings[kind] = []
        for polygon in shapes.merged().each():
            net = l2n.probe_net(shapes, inside(polygon).to_dtype(dbu))
            rings[kind].append(Ring(polygon.to_dtype(dbu), net.expanded_name() if net else "?"))
    return rings


def extract(layout, cell, tech=None):
    """Flat connectivity of the cell and its pfet gate fingers, grouped by diffusion."""
    tech = tech or load("sky130")
    dbu = layout.dbu
    layers, taps = drawn_layers(layout, cell, tech)
    pdiff = layers["diff"] & layers["psdm"] & layers["nwell"]
    gate = layers["poly"] & pdiff
    source_drain = pdiff - gate
    l2n = netlister(layout, cell, tech, layers, taps, {"source_drain": source_drain, "poly": layers["poly"]})
    l2n.register(gate, "gate")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODEL),
                        {"SD": source_drain, "G": gate, "P": layers["poly"], "W": layers["nwell"]})
    l2n.connect(layers["nwell"])
    l2n.connect(layers["nwell"], taps["ntap"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LayoutCheckError(f"extraction of {cell.name} gave no circuit")

    # SEGMENTS
    diffusions = list(pdiff.merged().each())
    fingers = defaultdict(list)
    for device in circuit.each_device():
        where = device.trans.disp
        point = db.Point(round(where.x / dbu), round(where.y / dbu))
        owner = next((index for index, polygon in enumerate(diffusions) if polygon.inside(point)), None)
        if owner is None:
            raise LayoutCheckError(f"gate finger at {where} lies in no p-diffusion")
        fingers[owner].append(device)
    segments = []
    for owner, devices in fingers.items():
        names = {}
        for device in devices:
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                names.setdefault(terminal.name, set()).add(net.expanded_name() if net else "?")
        widths = {round(device.parameter("W"), 4) for device in devices}
        lengths = {round(device.parameter("L"), 4) for device in devices}
        segments.append(Segment(diffusions[owner].bbox().to_dtype(dbu), len(devices),
                                sum(widths) / len(widths), sum(lengths) / len(lengths),
                                frozenset(names["G"]), frozenset(names["S"] | names["D"])))

    rings = tap_rings(l2n, taps, dbu)
    nwells = [polygon.to_dtype(dbu) for polygon in layers["nwell"].merged().each()]
    return Extraction(segments, nwells, rings, layers["licon1"] & (taps["ntap"] + taps["ptap"]), dbu)


def inside(polygon):
    """A point of the polygon, found along the lower edge of its bounding box."""
    box = polygon.bbox()
    step = max(1, box.width() // 64)
    for x in range(box.left + 1, box.right, step):
        for y in (box.bottom + 1, box.bottom + 2):
            if polygon.inside(db.Point(x, y)):
                return db.Point(x, y)
    for y in range(box.bottom + 1, box.top, max(1, box.height() // 64)):
        for x in range(box.left + 1, box.right, step):
            if polygon.inside(db.Point(x, y)):
                return db.Point(x, y)
    raise LayoutCheckError(f"found no point inside the tap polygon at {box}")


# ARRAY

def find_array(extraction):
    """The largest group of equal segments sharing one n-well, placed on a grid."""
    if not extraction.segments:
        raise LayoutCheckError(f"the layout holds no {MODEL} transistor, so it has no array")
    groups = Counter()
    members = defaultdict(list)
    for segment in extraction.segments:
        well = next((index for index, polygon in enumerate(extraction.nwells)
                     if polygon.inside(segment.box.center())), None)
        key = (segment.signature, well)
        groups[key] += 1
        members[key].append(segment)
    key, count = groups.most_common(1)[0]
    segments = members[key]
    if count < 9:
        raise LayoutCheckError(f"the largest group of equal segments in one n-well has {count}, "
                               "too few for an array with a ring of dummies")
    columns = cluster([segment.x for segment in segments])
    rows = cluster([segment.y for segment in segments])
    if len(columns) < 3 or len(rows) < 3:
        raise LayoutCheckError(f"the array's {count} segments stand in {len(rows)} rows and "
                               f"{len(columns)} columns, too few for a ring of dummies")
    cells = {}
    for segment in segments:
        place = (nearest(rows, segment.y), nearest(columns, segment.x))
        if place in cells:
            raise LayoutCheckError(f"two segments stand at row {place[0] + 1}, column {place[1] + 1}")
        cells[place] = segment
    common = frozenset.intersection(*(segment.terminals for segment in segments))
    if len(common) != 1:
        raise LayoutCheckError(f"the array's segments share {len(common)} source nets, not one supply")
    return Array(segments, columns, rows, cells, next(iter(common)))


def cluster(values):
    """Centres of groups of values no further apart than the grid tolerance."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= GRID_TOLERANCE_UM:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [statistics.median(group) for group in groups]


def nearest(centres, value):
    return min(range(len(centres)), key=lambda index: abs(centres[index] - value))


def is_dummy(segment, supply):
    return segment.nets() == {supply}


def carries_nothing(segment, supply):
    """A dummy, or a core dummy whose gate is on the gate line and whose drain is on the supply."""
    return segment.terminals == {supply}


def inner(array):
    last_row, last_column = len(array.rows) - 1, len(array.columns) - 1
    return [(row, column) for row in range(1, last_row) for column in range(1, last_column)]


def core_dummies(array):
    return [array.cells[place] for place in inner(array)
            if place in array.cells and carries_nothing(array.cells[place], array.supply)]


def units(array):
    """Active segments grouped by drain net, with a short name for each group."""
    groups = defaultdict(list)
    for segment in array.segments:
        if not carries_nothing(segment, array.supply):
            drains = segment.terminals - {array.supply}
            groups[",".join(sorted(drains))].append(segment)
    parts = {net: set(net.split(",")) for net in groups}
    shared = set.intersection(*parts.values()) if len(parts) > 1 else set()
    return {",".join(sorted(parts[net] - shared)) or net: members for net, members in groups.items()}


# CHECKS

def centroid_items(array):
    """Every unit with an even count centred, and each odd one's offset, which its pair with a core dummy judges."""
    items = []
    odd = []
    for name, members in sorted(units(array).items(), key=lambda item: natural(item[0])):
        x, y = offset(array, members)
        text = f"{len(members)} {'segment' if len(members) == 1 else 'segments'}, offset x {signed(x)} um, y {signed(y)} um"
        if len(members) % 2:
            odd += members
            items.append(Item("centroid", name, True, text + ", an odd count, judged with the core dummies", figure=True))
            continue
        passed = abs(x) <= CENTROID_LIMIT_UM and abs(y) <= CENTROID_LIMIT_UM
        text += f" (limit {CENTROID_LIMIT_UM} um)" if passed else f", off the array centre by more than {CENTROID_LIMIT_UM} um"
        items.append(Item("centroid", name, passed, text))
    dummies = core_dummies(array)
    if odd or dummies:
        x, y = offset(array, odd + dummies)
        passed = abs(x) <= CENTROID_LIMIT_UM and abs(y) <= CENTROID_LIMIT_UM
        text = (f"{len(odd)} {'segment' if len(odd) == 1 else 'segments'} of odd units and {len(dummies)} core "
                f"{'dummy' if len(dummies) == 1 else 'dummies'}, offset x {signed(x)} um, y {signed(y)} um")
        text += f" (limit {CENTROID_LIMIT_UM} um)" if passed else f", off the array centre by more than {CENTROID_LIMIT_UM} um"
        items.append(Item("centroid", "odd units with dummies", passed, text))
    return items


def offset(array, members):
    centre = array.centre
    return (statistics.fmean(segment.x for segment in members) - centre.x,
            statistics.fmean(segment.y for segment in members) - centre.y)


def signed(value):
    return f"{round(value, 3) + 0.0:+.3f}"


def dummy_items(array):
    last_row, last_column = len(array.rows) - 1, len(array.columns) - 1
    edge = [(row, column) for row in range(last_row + 1) for column in range(last_column + 1)
            if row in (0, last_row) or column in (0, last_column)]
    missing = [place for place in edge if place not in array.cells]
    active = [place for place in edge if place in array.cells
              and not is_dummy(array.cells[place], array.supply)]
    holes = [place for place in inner(array) if place not in array.cells]
    items = []
    text = f"{len(edge) - len(missing) - len(active)} of {len(edge)} positions on the outer ring hold a dummy"
    if missing:
        text += ", none at " + places(missing)
    if active:
        text += ", unit segments at " + places(active)
    items.append(Item("dummies", "outer ring", not missing and not active, text))
    core = (last_row - 1) * (last_column - 1)
    dummies = len(core_dummies(array))
    text = f"{core - len(holes)} of {core} inner positions hold a segment"
    if dummies:
        text += f", {dummies} of them a core {'dummy' if dummies == 1 else 'dummies'}"
    items.append(Item("dummies", "inner positions", not holes, text + (", none at " + places(holes) if holes else "")))
    return items


def places(positions):
    shown = ", ".join(f"row {row + 1} column {column + 1}" for row, column in positions[:6])
    return shown + (f" and {len(positions) - 6} more" if len(positions) > 6 else "")


def ring_items(extraction, array, supplies):
    """For each tap kind, the innermost ring whose hole holds the array."""
    box = array.box()
    items = []
    for kind, net in supplies.items():
        enclosing = [ring for ring in extraction.rings[kind] if ring.polygon.bbox().contains(box.p1)
                     and ring.polygon.bbox().contains(box.p2)]
        name = f"{kind} ring"
        if not enclosing:
            items.append(Item("ring", name, False, f"no {kind} surrounds the array"))
            continue
        ring = min(enclosing, key=lambda ring: ring.polygon.bbox().area())
        polygon = ring.polygon
        if polygon.holes() != 1:
            items.append(Item("ring", name, False,
                              f"the {kind} around the array is one polygon with {polygon.holes()} holes, "
                              "a closed ring has one"))
            continue
        hole = db.DPolygon(list(polygon.each_point_hole(0)))
        if not all(hole.inside(point) for point in (box.p1, box.p2, db.DPoint(box.left, box.top),
                                                    db.DPoint(box.right, box.bottom))):
            items.append(Item("ring", name, False, f"the array does not lie inside the hole of the {kind}"))
            continue
        items.append(Item("ring", name, True, f"one polygon with one hole around the array, on {ring.net}"))
        items.append(contact_item(extraction, ring, kind, net))
    return items


def contact_item(extraction, ring, kind, net):
    name = f"{kind} contacts"
    outer = ring.polygon.bbox()
    hole = db.DPolygon(list(ring.polygon.each_point_hole(0))).bbox()
    if ring.polygon.num_points_hull() != 4 or db.DPolygon(hole).num_points_hull() != 4 \
            or len(list(ring.polygon.each_point_hole(0))) != 4:
        return Item("ring", name, False, "the ring is not rectangular, so its contacts can't be judged")
    if ring.net != net:
        return Item("ring", name, False, f"the ring is on {ring.net}, not on {net}")
    sides = {"bottom": (db.DBox(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
             "top": (db.DBox(outer.left, hole.top, outer.right, outer.top), "x"),
             "left": (db.DBox(outer.left, outer.bottom, hole.left, outer.top), "y"),
             "right": (db.DBox(hole.right, outer.bottom, outer.right, outer.top), "y")}
    worst = (0.0, "")
    for side, (band, axis) in sides.items():
        cuts = extraction.contacts & db.Region(band.to_itype(extraction.dbu))
        spans = sorted((box.left, box.right) if axis == "x" else (box.bottom, box.top)
                       for box in (polygon.bbox().to_dtype(extraction.dbu) for polygon in cuts.each()))
        start, end = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
        gap = longest_gap(spans, start, end)
        if gap > worst[0]:
            worst = (gap, side)
    passed = worst[0] <= CONTACT_GAP_UM
    return Item("ring", name, passed,
                f"on {net}, longest run without a tap contact {worst[0]:.2f} um on the {worst[1]} side "
                f"(limit {CONTACT_GAP_UM} um)")


def longest_gap(spans, start, end):
    """Longest part of [start, end] that no span covers."""
    gap, reached = 0.0, start
    for low, high in spans:
        gap = max(gap, low - reached)
        reached = max(reached, high)
    return max(gap, end - reached)


# RESISTOR ARRAY

@dataclass
class Resistor(Placed):
    """One resistor body with the nets of its two heads."""
    ends: tuple

    @property
    def signature(self):
        return (round(self.box.width(), 3), round(self.box.height(), 3))


def has_resistors(layout, cell, tech=None):
    tech = tech or load("sky130")
    index = layout.find_layer(*tech.layer("poly_resistor"))
    return index is not None and not db.Region(cell.begin_shapes_rec(index)).is_empty()


def extract_resistors(layout, cell, tech=None):
    """Resistor bodies (poly under the resistor marker) and the nets of their heads, with the tap rings."""
    tech = tech or load("sky130")
    dbu = layout.dbu
    layers, taps = drawn_layers(layout, cell, tech, ("poly_resistor",))
    bodies = layers["poly"] & layers["poly_resistor"]
    heads = layers["poly"] - layers["poly_resistor"]
    l2n = netlister(layout, cell, tech, layers, taps, {"heads": heads})
    l2n.extract_netlist()

    resistors = []
    for polygon in bodies.merged().each():
        box = polygon.bbox()
        if polygon.num_points_hull() != 4:
            raise LayoutCheckError(f"the resistor body at {box.to_dtype(dbu)} is not a rectangle")
        vertical = box.height() >= box.width()
        if vertical:
            points = [db.Point(box.center().x, box.bottom - 1), db.Point(box.center().x, box.top + 1)]
        else:
            points = [db.Point(box.left - 1, box.center().y), db.Point(box.right + 1, box.center().y)]
        ends = []
        for point in points:
            net = l2n.probe_net(heads, point.to_dtype(dbu))
            if net is None:
                raise LayoutCheckError(f"the resistor body at {box.to_dtype(dbu)} has no head at {point.to_dtype(dbu)}")
            ends.append(net.expanded_name())
        resistors.append(Resistor(box.to_dtype(dbu), tuple(ends)))
    rings = tap_rings(l2n, taps, dbu)
    return Extraction(resistors, [], rings, layers["licon1"] & (taps["ntap"] + taps["ptap"]), dbu)


def find_resistor_array(extraction):
    """The largest group of equal resistor bodies on a grid, with the substrate net of its dummies."""
    if not extraction.segments:
        raise LayoutCheckError("the layout holds no resistor body, so it has no resistor array")
    groups = defaultdict(list)
    for resistor in extraction.segments:
        groups[resistor.signature].append(resistor)
    resistors = max(groups.values(), key=len)
    if len(resistors) < 4:
        raise LayoutCheckError(f"the largest group of equal resistors has {len(resistors)}, too few for an array")
    columns = cluster([resistor.x for resistor in resistors])
    rows = cluster([resistor.y for resistor in resistors])
    cells = {}
    for resistor in resistors:
        place = (nearest(rows, resistor.y), nearest(columns, resistor.x))
        if place in cells:
            raise LayoutCheckError(f"two resistors stand at row {place[0] + 1}, column {place[1] + 1}")
        cells[place] = resistor
    shorted = Counter(resistor.ends[0] for resistor in resistors if resistor.ends[0] == resistor.ends[1])
    if not shorted:
        raise LayoutCheckError("no resistor of the array has both heads on one net, so it has no dummy")
    supply = shorted.most_common(1)[0][0]
    return Array(resistors, columns, rows, cells, supply)


def resistor_units(array):
    """Resistors joined through unlabelled nets, grouped by the labelled nets at their ends."""
    active = [resistor for resistor in array.segments if not resistor_dummy(resistor, array.supply)]
    parent = list(range(len(active)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = defaultdict(list)
    for index, resistor in enumerate(active):
        for net in resistor.ends:
            if net.startswith("$"):
                by_net[net].append(index)
    for members in by_net.values():
        for index in members[1:]:
            parent[find(index)] = find(members[0])
    chains = defaultdict(list)
    for index in range(len(active)):
        chains[find(index)].append(active[index])
    units = defaultdict(list)
    for members in chains.values():
        ends = sorted({net for resistor in members for net in resistor.ends if not net.startswith("$")}, key=natural)
        units["-".join(ends) or "(no labelled end)"].extend(members)
    return dict(units)


def resistor_dummy(resistor, supply):
    return resistor.ends[0] == resistor.ends[1] == supply


def resistor_centroid_items(array):
    centre = array.centre
    items = []
    units = resistor_units(array)
    counts = Counter(len(members) for members in units.values())
    usual = counts.most_common(1)[0][0]
    for name, members in sorted(units.items(), key=lambda item: natural(item[0])):
        x = statistics.fmean(resistor.x for resistor in members) - centre.x
        y = statistics.fmean(resistor.y for resistor in members) - centre.y
        passed = abs(x) <= CENTROID_LIMIT_UM and abs(y) <= CENTROID_LIMIT_UM and len(members) == usual
        text = f"{len(members)} segments, offset x {signed(x)} um, y {signed(y)} um"
        if len(members) != usual:
            text += f", where the other units have {usual} segments"
        elif passed:
            text += f" (limit {CENTROID_LIMIT_UM} um)"
        else:
            text += f", not point-symmetric about the resistor array centre within {CENTROID_LIMIT_UM} um"
        items.append(Item("symmetry", name, passed, text))
    return items


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def resistor_dummy_items(array):
    last_column = len(array.columns) - 1
    items = []
    missing, active, holes = [], [], []
    for row in range(len(array.rows)):
        for column in (0, last_column):
            resistor = array.cells.get((row, column))
            if resistor is None:
                missing.append((row, column))
            elif not resistor_dummy(resistor, array.supply):
                active.append((row, column))
        holes += [(row, column) for column in range(1, last_column) if (row, column) not in array.cells]
    ends = 2 * len(array.rows)
    text = f"{ends - len(missing) - len(active)} of {ends} row ends hold a dummy on {array.supply}"
    if missing:
        text += ", none at " + places(missing)
    if active:
        text += ", unit segments at " + places(active)
    items.append(Item("dummies", "row ends", not missing and not active, text))
    inner = len(array.rows) * (last_column - 1)
    items.append(Item("dummies", "inner positions", not holes,
                      f"{inner - len(holes)} of {inner} inner positions hold a segment"
                      + (", none at " + places(holes) if holes else "")))
    return items


# COMMAND

def check(path, tech=None):
    layout, cell = read(path)
    if has_resistors(layout, cell, tech):
        extraction = extract_resistors(layout, cell, tech)
        array = find_resistor_array(extraction)
        items = resistor_centroid_items(array) + resistor_dummy_items(array)
        items += ring_items(extraction, array, {"ptap": array.supply})
        return array, items
    extraction = extract(layout, cell, tech)
    array = find_array(extraction)
    substrate = substrate_net(extraction, array)
    items = centroid_items(array) + dummy_items(array)
    items += ring_items(extraction, array, {"ntap": array.supply, "ptap": substrate})
    return array, items


def substrate_net(extraction, array):
    """The net of the p-taps nearest around the array, which the p-tap ring must be on."""
    names = Counter(ring.net for ring in extraction.rings["ptap"] if not ring.net.startswith("$"))
    named = [name for name in names if name != array.supply]
    if len(named) != 1:
        raise LayoutCheckError(f"the p-taps are on {len(named)} named nets ({', '.join(sorted(named))}), "
                               "the check expects one substrate net")
    return named[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cusplace.check",
                                     description="Check the unit array or resistor array of a GDS: common centroid, "
                                                 "dummies, guard rings.")
    parser.add_argument("gds", nargs="?", default=str(GDS))
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        array, items = check(arguments.gds)
    except LayoutCheckError as error:
        print(f"error: {error}")
        print("LAYOUT CHECK FAIL: the array can't be judged")
        return 2
    print(f"array in {arguments.gds}: {len(array.segments)} segments in {len(array.rows)} rows and "
          f"{len(array.columns)} columns, supply {array.supply}")
    for item in items:
        print(item.line())
    misses = sum(not item.passed for item in items)
    print(f"checked in {time.perf_counter() - start:.1f} s")
    print(f"LAYOUT CHECK FAIL: {misses} {'miss' if misses == 1 else 'misses'}" if misses else "LAYOUT CHECK PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
