import heapq
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from cusplace.primitive import LayoutError, Pin
from cusplace.tech import load

METALS = ("met1", "met2", "met3")
CUT_LAYERS = ("via", "via2")


class RouteError(LayoutError):
    """A net that cannot be routed, or a routed result with a short or an open."""


def box_nm(dbox):
    return db.Box(round(dbox.left * 1000), round(dbox.bottom * 1000),
                  round(dbox.right * 1000), round(dbox.top * 1000))


# WIRING

@dataclass
class Wire:
    net: str
    layer: str
    box: db.Box
    length: int


@dataclass
class Cut:
    net: str
    layer: str
    box: db.Box


@dataclass
class NetReport:
    net: str
    length_um: float
    vias: int
    by_layer: dict

    def line(self):
        layers = " ".join(f"{layer} {length:.2f}" for layer, length in sorted(self.by_layer.items()))
        return f"{self.net}: {self.length_um:.2f} um ({layers}), {self.vias} vias"


class Wiring:
    """Wires, vias and pins of the nets that a cell routes, kept by net for the checks and the report."""

    def __init__(self, tech=None):
        self.tech = tech or load("sky130")
        self.wires = []
        self.cuts = []
        self.pins = []

    def wire(self, net, layer, box, length=None):
        if layer not in METALS:
            raise RouteError(f"net {net}: no wire on layer '{layer}'")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise RouteError(f"net {net}: empty wire on {layer}")
        if length is None:
            length = max(box.width(), box.height()) - min(box.width(), box.height())
        self.wires.append(Wire(net, layer, db.Box(box), length))

    def cut(self, net, layer, box):
        if layer not in CUT_LAYERS:
            raise RouteError(f"net {net}: no via layer '{layer}'")
        self.cuts.append(Cut(net, layer, db.Box(box)))

    def pin(self, net, layer, box):
        self.pins.append(Wire(net, layer, db.Box(box), 0))

    def nets(self):
        found = []
        for item in self.wires + self.cuts:
            if item.net not in found:
                found.append(item.net)
        return found

    # REPORT

    def report(self, net):
        wires = [wire for wire in self.wires if wire.net == net]
        if not wires:
            raise RouteError(f"net {net} has no wire")
        by_layer = {}
        for wire in wires:
            by_layer[wire.layer] = by_layer.get(wire.layer, 0) + wire.length / 1000
        vias = sum(1 for cut in self.cuts if cut.net == net)
        return NetReport(net, sum(by_layer.values()), vias, by_layer)

    def matched(self, nets, tolerance_um=0.0):
        """Length and via count of each net, and whether they agree; the order of nets does not matter."""
        reports = {net: self.report(net) for net in sorted(set(nets))}
        if len(reports) < 2:
            raise RouteError("a matched group needs two nets or more")
        lengths = [report.length_um for report in reports.values()]
        vias = {report.vias for report in reports.values()}
        spread = max(lengths) - min(lengths)
        return {"reports": reports, "length_spread_um": spread, "vias": sorted(vias),
                "equal": spread <= tolerance_um + 1e-9 and len(vias) == 1}

    # CHECK

    def regions(self, layer, extra=()):
        by_net = {}
        for item in list(self.wires) + list(self.pins) + list(extra):
            if item.layer == layer:
                by_net.setdefault(item.net, db.Region()).insert(item.box)
        return {net: region.merged() for net, region in by_net.items()}

    def check(self, obstacles=None, joined=()):
        """Shorts, spacing errors and opens between the nets routed here. Returns the faults found.

        joined are metal pieces (Wire records) that belong to a net without being routed here, such as the
        shapes of a placed cell that touch its pins: they join the pieces they touch, and nothing else.
        """
        faults = []
        obstacles = obstacles or {}
        for layer in METALS:
            by_net = self.regions(layer)
            nets = sorted(by_net)
            spacing = self.tech.spacing(layer)
            for index, net in enumerate(nets):
                others = db.Region()
                for other in nets[index + 1:]:
                    others += by_net[other]
                for other in nets[index + 1:]:
                    if not (by_net[net].sized(1) & by_net[other]).is_empty():
                        faults.append(f"short on {layer} between {net} and {other}")
                close = by_net[net].separation_check(others, spacing)
                if close.count():
                    faults.append(f"{layer}: {close.count()} places where {net} is closer than "
                                  f"{spacing / 1000:g} um to another net")
                foreign = obstacles.get(layer)
                if foreign is not None and not foreign.is_empty():
                    routed = db.Region([wire.box for wire in self.wires
                                        if wire.net == net and wire.layer == layer])
                    if not (routed.sized(1) & foreign).is_empty():
                        faults.append(f"short on {layer} between {net} and a shape it must not touch")
                    elif routed.separation_check(foreign, spacing).count():
                        faults.append(f"{layer}: {net} is closer than {spacing / 1000:g} um to a shape "
                                      "it must not touch")
        for cut_layer in CUT_LAYERS:
            cuts = db.Region([cut.box for cut in self.cuts if cut.layer == cut_layer])
            spacing = self.tech.contact_pitch(cut_layer) - self.tech.contact_size(cut_layer)
            if cuts.space_check(spacing).count():
                faults.append(f"{cut_layer}: cuts closer than {spacing / 1000:g} um")
        for net in self.nets():
            faults += self.opens(net, joined)
        return faults

    def opens(self, net, joined=()):
        items = [item for item in self.wires + self.pins if item.net == net]
        own = len(items)
        items += [item for item in joined if item.net == net]
        cuts = [cut for cut in self.cuts if cut.net == net]
        parent = list(range(len(items)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        def join(first, second):
            parent[find(first)] = find(second)

        for first in range(len(items)):
            for second in range(first + 1, len(items)):
                if items[first].layer == items[second].layer and items[first].box.touches(items[second].box):
                    join(first, second)
        faults = []
        for cut in cuts:
            lower, upper = {"via": ("met1", "met2"), "via2": ("met2", "met3")}[cut.layer]
            below = [index for index, item in enumerate(items) if item.layer == lower and cut.box.inside(item.box)]
            above = [index for index, item in enumerate(items) if item.layer == upper and cut.box.inside(item.box)]
            if not below or not above:
                faults.append(f"net {net}: {cut.layer} at {cut.box.center()} is not enclosed on "
                              f"{lower if not below else upper}")
                continue
            for index in below[1:] + above:
                join(below[0], index)
        groups = {find(index) for index in range(own)}
        if len(groups) > 1:
            faults.append(f"net {net} is open: {len(groups)} separate pieces")
        return faults


# CANVAS

class Canvas:
    """A top cell to draw into, with the wiring record of what is routed in it."""

    def __init__(self, name, tech=None, layout=None):
        self.tech = tech or load("sky130")
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.wiring = Wiring(self.tech)
        self.pins = []

    def shape(self, layer, shape):
        self.top.shapes(self.layout.layer(*self.tech.layer(layer))).insert(shape)

    def label(self, layer, text, point):
        self.top.shapes(self.layout.layer(*self.tech.layer(f"{layer}.label"))).insert(
            db.Text(text, db.Trans(point)))

    def place(self, primitive, x, y):
        self.top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans(db.Vector(x, y))))

    def wire(self, net, layer, box, length=None):
        self.shape(layer, box)
        self.wiring.wire(net, layer, box, length)

    def pad(self, layer, x, y, net=None):
        half = self.tech.via_pad(layer) // 2
        box = db.Box(x - half, y - half, x + half, y + half)
        if net is None:
            self.shape(layer, box)
        else:
            self.wire(net, layer, box, 0)

    def stack(self, x, y, bottom, top, net=None):
        """Via stack centred on (x, y) from layer bottom up to layer top."""
        for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)],
                                METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
            self.pad(lower, x, y, net)
            self.pad(upper, x, y, net)
            self.cut(self.tech.cut_between(lower, upper), x, y, net)

    def cut(self, layer, x, y, net=None):
        half = self.tech.contact_size(layer) // 2
        box = db.Box(x - half, y - half, x + half, y + half)
        self.shape(layer, box)
        if net is not None:
            self.wiring.cut(net, layer, box)

    def pin(self, net, layer, box, label=True, tap_ring=False):
        """A port of this cell on metal, labelled at its centre."""
        self.pins.append(Pin(net, layer, box.to_dtype(self.layout.dbu), tap_ring))
        if label:
            self.label(layer, net, box.center())

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# LANES AND CHANNEL

@dataclass
class Lane:
    net: str
    x: int
    pin_y: int
    pin_layer: str
    jog: db.Box
    pin_x: int = 0


def lane_for(net, layer, pin, lane_x):
    """A vertical lane at lane_x for a pin box, reached by a jog that keeps the pin's height."""
    # The jog keeps the pin's height, since the pin sits at minimum spacing from the device's
    # own strips; only the pad out in the lane is the full via pad.
    jog = db.Box(min(pin.left, lane_x), pin.bottom, max(pin.right, lane_x), pin.top)
    return Lane(net, lane_x, pin.center().y, layer, jog, pin.center().x)


def lanes_clash(lanes_above, lanes_below, pitch):
    return any(abs(upper.x - lower.x) < pitch for upper in lanes_above for lower in lanes_below)


def track_spans(lanes, ports, ends, track_width):
    """The x span of each net's track: its lanes, and the x that ends gives it, at least two widths long."""
    spans = {}
    for net in sorted({lane.net for lane in lanes} | set(ports)):
        xs = [lane.x for lane in lanes if lane.net == net]
        if not xs:
            raise RouteError(f"port {net} has no device pin")
        if net in (ends or {}):
            xs.append(ends[net])
        left = min(xs) - track_width // 2
        spans[net] = (left, max(max(xs) + track_width // 2, left + 2 * track_width))
    return spans


def assign_tracks(spans, spacing, share=False):
    """The track of each net from the top, 0 first: one a net in name order, or with share, the left-edge
    fill, in which nets whose spans stand apart by spacing take one track."""
    if not share:
        return {net: index for index, net in enumerate(sorted(spans))}
    ends = []
    tracks = {}
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        left, right = spans[net]
        free = [index for index, end in enumerate(ends) if end + spacing <= left]
        if free:
            tracks[net] = free[0]
            ends[free[0]] = right
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def route_channel(canvas, lanes_above, lanes_below, channel_top, ports, margin, ends=None, share=False):
    """A met2 track for each net below channel_top, met3 lanes from the pins down or up to it.

    ends maps a net to an x that its track runs out to, so that the level above reaches it at the side.
    With share, nets whose tracks stand apart along x take one track row (assign_tracks).
    """
    tech = canvas.tech
    track_width = tech.via_pad("met2")
    pitch = tech.channel_pitch()
    half = tech.via_pad("met3") // 2
    lanes = lanes_above + lanes_below
    try:
        spans = track_spans(lanes, ports, ends, track_width)
    except RouteError as error:
        raise RouteError(f"{canvas.top.name}: {error}") from None
    rows = assign_tracks(spans, tech.spacing("met2"), share)
    top = channel_top - margin - track_width // 2
    tracks = {net: top - row * pitch for net, row in rows.items()}
    channel_bottom = top - max(rows.values()) * pitch - track_width // 2 - margin

    # Lanes: jog on the pin's layer, via stack up to met3, met3 down or up to the track
    for lane in lanes:
        canvas.wire(lane.net, lane.pin_layer, lane.jog, abs(lane.x - lane.pin_x))
        canvas.stack(lane.x, lane.pin_y, lane.pin_layer, "met3", lane.net)
        track_y = tracks[lane.net]
        canvas.wire(lane.net, "met3", db.Box(lane.x - half, min(lane.pin_y, track_y) - half,
                                             lane.x + half, max(lane.pin_y, track_y) + half))
        canvas.stack(lane.x, track_y, "met2", "met3", lane.net)

    # Tracks on met2
    for net, track_y in tracks.items():
        left, right = spans[net]
        box = db.Box(left, track_y - track_width // 2, right, track_y + track_width // 2)
        canvas.wire(net, "met2", box)
        if net in ports:
            canvas.pin(net, "met2", box)
    return channel_bottom


# GRID ROUTER

FREE = -1
BLOCKED = -2


@dataclass
class GridPin:
    net: str
    layer: str
    box: db.Box
    access: dict = field(default_factory=dict)


class GridRouter:
    """Net by net on a grid of met2 tracks (horizontal) and met1 and met3 lanes (vertical).

    Every node is a via pad wide, so a via may stand on any node, and the pitches keep pads on
    neighbouring nodes at the spacing rule. A node within spacing of a shape is blocked for every
    other net. A pin is reached from the nodes whose pad overlaps it by the minimum width both ways.
    """

    DIRECTIONS = {"met1": "v", "met2": "h", "met3": "v"}

    def __init__(self, area, tech=None, origin=None, layers=METALS, weights=None, via_cost=None):
        self.tech = tech or load("sky130")
        for layer in layers:
            if layer not in METALS:
                raise RouteError(f"the router has no layer '{layer}'")
        self.layers = tuple(layers)
        self.weights = {"met1": 3, "met2": 1, "met3": 1} | (weights or {})
        self.dx = self.tech.lane_pitch()
        self.dy = self.tech.channel_pitch()
        self.via_cost = via_cost if via_cost is not None else 4 * self.dy
        x0, y0 = origin if origin is not None else (area.left, area.bottom)
        self.x0 = x0 + -(-(area.left - x0) // self.dx) * self.dx
        self.y0 = y0 + -(-(area.bottom - y0) // self.dy) * self.dy
        self.nx = max(0, (area.right - self.x0) // self.dx + 1)
        self.ny = max(0, (area.top - self.y0) // self.dy + 1)
        if self.nx < 2 or self.ny < 2:
            raise RouteError(f"routing area {area} is too small for the grid")
        self.state = {layer: np.full((self.nx, self.ny), FREE, dtype=np.int32) for layer in METALS}
        self.cut_free = {cut: np.ones((self.nx, self.ny), dtype=bool) for cut in CUT_LAYERS}
        self.net_index = {}
        self.pins = []
        self.obstacles = {layer: db.Region() for layer in METALS}
        self.net_shapes = {layer: {} for layer in METALS}
        self.owned = []
        self.wiring = Wiring(self.tech)
        self.routed = {}

    # GRID

    def point(self, ix, iy):
        return self.x0 + ix * self.dx, self.y0 + iy * self.dy

    def span(self, low, high, origin, pitch, count, closed):
        """Index range of nodes whose coordinate lies in (low, high), or [low, high] if closed."""
        if closed:
            first = -(-(low - origin) // pitch)
            last = (high - origin) // pitch
        else:
            first = (low - origin) // pitch + 1
            last = -(-(high - origin) // pitch) - 1
        return max(first, 0), min(last, count - 1)

    def zone(self, box, grow, closed=False):
        x1, x2 = self.span(box.left - grow[0], box.right + grow[0], self.x0, self.dx, self.nx, closed)
        y1, y2 = self.span(box.bottom - grow[1], box.top + grow[1], self.y0, self.dy, self.ny, closed)
        if x1 > x2 or y1 > y2:
            return None
        return slice(x1, x2 + 1), slice(y1, y2 + 1)

    def index(self, net):
        if net not in self.net_index:
            self.net_index[net] = len(self.net_index)
        return self.net_index[net]

    # SHAPES

    def mark(self, layer, box, net=None, drawn=True):
        """Block the nodes near a shape, or keep them for its net if it has one.

        A box that is not drawn only keeps the nodes, so that no other net takes them.
        """
        half = self.tech.via_pad(layer) // 2
        space = self.tech.spacing(layer)
        near = self.zone(box, (half + space, half + space))
        if near is None:
            return
        state = self.state[layer]
        if net is None:
            state[near] = BLOCKED
            return
        owner = self.index(net)
        if drawn:
            self.net_shapes[layer].setdefault(net, db.Region()).insert(box)
        view = state[near]
        mine = (view == FREE) | (view == owner)
        view[~mine] = BLOCKED
        view[mine] = owner
        state[near] = view

    def mark_cut(self, layer, box):
        half = self.tech.contact_size(layer) // 2
        space = self.tech.contact_pitch(layer) - self.tech.contact_size(layer)
        near = self.zone(box, (half + space, half + space))
        if near is not None:
            self.cut_free[layer][near] = False

    def obstacle(self, layer, shape):
        """A shape that no routed net may touch or come near: a box, a polygon or a region, in nm."""
        region = shape if isinstance(shape, db.Region) else db.Region(shape)
        if layer in CUT_LAYERS:
            for polygon in region.each():
                self.mark_cut(layer, polygon.bbox())
            return
        if layer not in METALS:
            raise RouteError(f"the router has no layer '{layer}'")
        self.obstacles[layer] += region
        for polygon in region.decompose_trapezoids_to_region().each():
            self.mark(layer, polygon.bbox())

    def instance(self, layout, cell, offset=(0, 0), pins=()):
        """Every metal and via shape below cell, moved by offset, as obstacles, but for the pins
        (net, layer, box) given and the pieces that touch them, which belong to the pin's net."""
        move = db.Vector(*offset)
        for layer in METALS + CUT_LAYERS:
            index = layout.find_layer(*self.tech.layer(layer))
            if index is None:
                continue
            shapes = db.Region(cell.begin_shapes_rec(index)).moved(move)
            if layer in CUT_LAYERS:
                self.obstacle(layer, shapes)
                continue
            owned = {}
            for net, pin_layer, box in pins:
                if pin_layer == layer:
                    owned.setdefault(net, db.Region()).insert(box)
            rest = (shapes - db.Region([box for region in owned.values() for box in region.each()])).merged()
            foreign = rest.dup()
            claimed = {}
            for net, region in owned.items():
                pieces = rest.interacting(region.sized(1))
                for other, taken in claimed.items():
                    if not (taken & pieces).is_empty():
                        raise RouteError(f"pins of {other} and {net} touch one shape on {layer}")
                claimed[net] = pieces
                foreign -= pieces
                for part in pieces.decompose_trapezoids_to_region().each():
                    self.mark(layer, part.bbox(), net)
                    self.owned.append(Wire(net, layer, part.bbox(), 0))
            self.obstacle(layer, foreign)

    def pin(self, net, layer, box):
        if layer not in METALS:
            raise RouteError(f"pin of {net} on '{layer}': pins are on met1, met2 or met3")
        self.pins.append(GridPin(net, layer, db.Box(box)))
        self.mark(layer, box, net)

    # SEARCH

    def access(self, pin):
        """Nodes that reach a pin: those that overlap it well, else those a short bridge joins to it."""
        owner = self.index(pin.net)
        half = self.tech.via_pad(pin.layer) // 2
        least = self.tech.min_width(pin.layer)
        inset = half - least
        layer = METALS.index(pin.layer)
        state = self.state[pin.layer]
        nodes = {}
        touch = self.zone(pin.box, (inset, inset), closed=True)
        if touch is not None:
            for ix in range(touch[0].start, touch[0].stop):
                for iy in range(touch[1].start, touch[1].stop):
                    if state[ix, iy] == owner:
                        nodes[(layer, ix, iy)] = None
        if nodes:
            return nodes
        reach = self.zone(pin.box, (self.dx, self.dy), closed=True)
        if reach is None:
            return nodes
        others = self.obstacles[pin.layer].dup()
        for net, region in self.net_shapes[pin.layer].items():
            if net != pin.net:
                others += region
        space = self.tech.spacing(pin.layer)
        for ix in range(reach[0].start, reach[0].stop):
            for iy in range(reach[1].start, reach[1].stop):
                if state[ix, iy] != owner:
                    continue
                x, y = self.point(ix, iy)
                pad = db.Box(x - half, y - half, x + half, y + half)
                box = pin.box
                if min(pad.right, box.right) - max(pad.left, box.left) >= least:
                    bridge = db.Box(pad.left, min(pad.bottom, box.top - least), pad.right, max(pad.top, box.bottom + least))
                elif min(pad.top, box.top) - max(pad.bottom, box.bottom) >= least:
                    bridge = db.Box(min(pad.left, box.right - least), pad.bottom, max(pad.right, box.left + least), pad.top)
                else:
                    continue
                if (db.Region(bridge).sized(space - 1) & others).is_empty():
                    nodes[(layer, ix, iy)] = (pin.layer, bridge)
        return nodes

    def route(self, net):
        """Connect every pin of net, nearest first, growing one tree. A net that cannot be routed raises."""
        pins = [pin for pin in self.pins if pin.net == net]
        if len(pins) < 2:
            raise RouteError(f"net {net} has {len(pins)} pin: nothing to route")
        if net in self.routed:
            raise RouteError(f"net {net} is routed already")
        owner = self.index(net)
        usable = {layer: ((self.state[layer] == FREE) | (self.state[layer] == owner)) for layer in METALS}
        for pin in pins:
            pin.access = self.access(pin)
            if not pin.access:
                raise RouteError(f"net {net}: the pin on {pin.layer} at {pin.box} has no free grid node "
                                 "that overlaps it")
        tree = set(pins[0].access)
        bridges = dict(pins[0].access)
        waiting = pins[1:]
        paths = []
        used = []
        while waiting:
            targets = {}
            for number, pin in enumerate(waiting):
                for node in pin.access:
                    targets.setdefault(node, number)
            if tree & set(targets):
                node = min(tree & set(targets))
                reached, path = targets[node], [node]
            else:
                path = self.search(net, tree, targets, usable)
                reached = targets[path[-1]]
            used += [bridges.get(path[0]), waiting[reached].access[path[-1]]]
            paths.append(path)
            tree |= set(path) | set(waiting[reached].access)
            bridges |= waiting[reached].access
            waiting.pop(reached)
        shapes = self.draw(net, paths, [box for box in used if box is not None])
        self.routed[net] = paths
        return shapes

    def search(self, net, sources, targets, usable):
        layers = [METALS.index(layer) for layer in self.layers]
        weights = {METALS.index(layer): self.weights[layer] for layer in METALS}
        free = {index: usable[METALS[index]] for index in range(len(METALS))}
        cuts = {(0, 1): self.cut_free["via"], (1, 2): self.cut_free["via2"]}
        target_x = [ix for _, ix, _ in targets]
        target_y = [iy for _, _, iy in targets]
        box = (min(target_x), max(target_x), min(target_y), max(target_y))
        least = min(self.weights[layer] for layer in METALS)

        def estimate(node):
            _, ix, iy = node
            gap_x = max(box[0] - ix, 0, ix - box[1]) * self.dx
            gap_y = max(box[2] - iy, 0, iy - box[3]) * self.dy
            return least * (gap_x + gap_y)

        cost = {}
        came = {}
        queue = []
        for node in sorted(sources):
            cost[node] = 0
            came[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, spent):
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, ix, iy = node
            steps = []
            if layer in layers:
                if self.DIRECTIONS[METALS[layer]] == "h":
                    steps += [((layer, ix - 1, iy), self.dx), ((layer, ix + 1, iy), self.dx)]
                else:
                    steps += [((layer, ix, iy - 1), self.dy), ((layer, ix, iy + 1), self.dy)]
                steps = [(step, length * weights[layer]) for step, length in steps]
            for other in (layer - 1, layer + 1):
                if 0 <= other < len(METALS) and cuts[(min(layer, other), max(layer, other))][ix, iy]:
                    steps.append(((other, ix, iy), self.via_cost))
            for step, length in steps:
                step_layer, step_x, step_y = step
                if not (0 <= step_x < self.nx and 0 <= step_y < self.ny):
                    continue
                if not free[step_layer][step_x, step_y]:
                    continue
                total = spent + length
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        raise RouteError(f"net {net}: no path on the grid to its remaining pins")

    def draw(self, net, paths, bridges=()):
        """Straight runs and via stacks of the paths, added to the wiring and to the blockage."""
        shapes = []
        for layer, box in bridges:
            self.wiring.wire(net, layer, box, 0)
            shapes.append((layer, box))
        for path in paths:
            start = 0
            for position in range(1, len(path) + 1):
                if position < len(path) and path[position][0] == path[start][0]:
                    continue
                layer = METALS[path[start][0]]
                first, last = self.point(*path[start][1:]), self.point(*path[position - 1][1:])
                half = self.tech.via_pad(layer) // 2
                box = db.Box(min(first[0], last[0]) - half, min(first[1], last[1]) - half,
                             max(first[0], last[0]) + half, max(first[1], last[1]) + half)
                length = abs(first[0] - last[0]) + abs(first[1] - last[1])
                self.wiring.wire(net, layer, box, length)
                shapes.append((layer, box))
                if position < len(path):
                    lower = min(path[position - 1][0], path[position][0])
                    cut = self.tech.cut_between(METALS[lower], METALS[lower + 1])
                    x, y = self.point(*path[position][1:])
                    size = self.tech.contact_size(cut) // 2
                    cut_box = db.Box(x - size, y - size, x + size, y + size)
                    self.wiring.cut(net, cut, cut_box)
                    shapes.append((cut, cut_box))
                start = position
        shapes += self.fill(net)
        for layer, box in shapes:
            if layer in CUT_LAYERS:
                self.mark_cut(layer, box)
            else:
                self.mark(layer, box, net)
        return shapes

    def fill(self, net):
        """Close the gaps under the spacing rule between pieces of one net, which the search may leave."""
        added = []
        for layer in METALS:
            region = db.Region([wire.box for wire in self.wiring.wires if wire.net == net and wire.layer == layer])
            if region.is_empty():
                continue
            region += self.net_shapes[layer].get(net, db.Region())
            grow = -(-self.tech.spacing(layer) // 2)
            gaps = region.sized(grow).sized(-grow) - region
            for part in gaps.merged().decompose_trapezoids_to_region().each():
                box = part.bbox()
                self.wiring.wire(net, layer, box, 0)
                added.append((layer, box))
        return added

    def check(self):
        for pin in self.pins:
            self.wiring.pin(pin.net, pin.layer, pin.box)
        # A fill may close a gap to a placed cell's own metal, which joins the net through that cell.
        return self.wiring.check(self.obstacles, self.owned)

    def commit(self, canvas):
        for wire in self.wiring.wires:
            canvas.shape(wire.layer, wire.box)
        for cut in self.wiring.cuts:
            canvas.shape(cut.layer, cut.box)


# ASSEMBLY

@dataclass
class Instance:
    """A placed Canvas or Primitive, with a map from its port nets to the nets above."""
    canvas: object
    x: int
    y: int
    nets: dict

    def cell(self):
        return self.canvas.top if isinstance(self.canvas, Canvas) else self.canvas.cell


def assemble(canvas, instances, ports, order, origin, margin):
    """Place cells, draw the port pads, and route the nets of the level above in the given order.

    instances hold a cell drawn into canvas.layout, its place and a map from its port nets to the
    nets above. ports are (net, layer, box) pads of this cell. Returns the router with its report.
    """
    area = db.Box()
    for instance in instances:
        canvas.top.insert(db.CellInstArray(instance.cell().cell_index(), db.Trans(db.Vector(instance.x, instance.y))))
        area += instance.cell().bbox().moved(db.Vector(instance.x, instance.y))
    for _, _, box in ports:
        area += box
    router = GridRouter(area.enlarged(margin, margin), canvas.tech, origin)
    for instance in instances:
        unknown = set(instance.nets) - {pin.net for pin in instance.canvas.pins}
        if unknown:
            raise RouteError(f"{instance.cell().name} has no port {', '.join(sorted(unknown))}")
        pins = [(instance.nets[pin.net], pin.layer, box_nm(pin.box).moved(db.Vector(instance.x, instance.y)))
                for pin in instance.canvas.pins if pin.net in instance.nets]
        router.instance(canvas.layout, instance.cell(), (instance.x, instance.y), pins)
        for pin in pins:
            router.pin(*pin)
    for net, layer, box in ports:
        canvas.shape(layer, box)
        canvas.pin(net, layer, box)
        router.pin(net, layer, box)
    missing = {net for net, _, _ in ports} - set(order)
    if missing:
        raise RouteError(f"no route asked for port {', '.join(sorted(missing))}")
    return route_all(router, canvas, order)


def route_all(router, canvas, order):
    """Route the nets in order, check the result and draw it into the canvas."""
    for net in order:
        try:
            router.route(net)
        except RouteError as error:
            raise RouteError(f"{canvas.top.name}: {error}") from None
    faults = router.check()
    if faults:
        raise RouteError(f"{canvas.top.name}: " + "; ".join(faults[:5]))
    router.commit(canvas)
    return router
