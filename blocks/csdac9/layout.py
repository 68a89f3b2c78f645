import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cusplace import device, guardring
from cusplace.primitive import LayoutError
from cusplace.tech import load

TECH = load("sky130")
SIZING = Path("build/sizing.json")
OUTPUT = Path("build/gds")

# Via stack pads and the vertical met3 lane, in nm. Every pad takes the two-edge enclosure on
# all four sides, so no pad needs to know which way its wire leaves.
VIA1 = TECH.contact_size("via")
VIA2 = 200
MET1_PAD = VIA1 + 2 * TECH.rule_nm("via.5a")
MET2_PAD = VIA2 + 2 * 85
MET3_WIDTH = VIA2 + 2 * 85
MET3_SPACE = 300
LANE_PITCH = MET3_WIDTH + MET3_SPACE
TRACK_WIDTH = MET2_PAD
TRACK_PITCH = TRACK_WIDTH + TECH.rule_nm("m2.2")
DEVICE_GAP = 800
CHANNEL_MARGIN = 1000


def nm(value):
    return round(value * 1000)


def box_nm(dbox):
    return db.Box(nm(dbox.left), nm(dbox.bottom), nm(dbox.right), nm(dbox.top))


# PARTS AND LANES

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


@dataclass
class Lane:
    net: str
    x: int
    pin_y: int
    pin_layer: str
    jog: db.Box


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shape(self, layer, box):
        self.top.shapes(self.layout.layer(*TECH.layer(layer))).insert(box)

    def label(self, layer, text, point):
        self.top.shapes(self.layout.layer(*TECH.layer(f"{layer}.label"))).insert(
            db.Text(text, db.Trans(point)))

    def place(self, primitive, x, y):
        self.top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans(db.Vector(x, y))))

    def pad(self, layer, x, y):
        half = {"met1": MET1_PAD, "met2": MET2_PAD, "met3": MET3_WIDTH}[layer] // 2
        self.shape(layer, db.Box(x - half, y - half, x + half, y + half))

    def stack(self, x, y, bottom, top):
        """Via stack centred on (x, y) from layer bottom up to layer top."""
        metals = ["met1", "met2", "met3"]
        for lower, upper in zip(metals[metals.index(bottom):metals.index(top)],
                                metals[metals.index(bottom) + 1:metals.index(top) + 1]):
            self.pad(lower, x, y)
            self.pad(upper, x, y)
            cut, size = ("via", VIA1) if lower == "met1" else ("via2", VIA2)
            self.shape(cut, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ROWS

def draw_part(canvas, part):
    size = part.size
    part.primitive = device.mos(canvas.layout, size["model"], size["w"], size["l"], size["fingers"],
                                name=f"{canvas.top.name}_{part.name}", nets=part.nets)


def place_row(canvas, parts, rail, x_start, y_bottom):
    """Devices side by side; each terminal off the rail gets a met3 lane beside its device."""
    lanes = []
    x = x_start
    for part in parts:
        left = [t for t in ("s", "g") if not (t == "s" and part.nets["s"] == rail)]
        right = ["d"]
        cell_box = part.primitive.cell.bbox()
        left_width = len(left) * LANE_PITCH
        origin_x = x + max(left_width, DEVICE_GAP // 2) - cell_box.left
        part.origin = (TECH.snap_up(origin_x), TECH.snap_up(y_bottom - cell_box.bottom))
        canvas.place(part.primitive, *part.origin)
        placed = part.bbox()
        for index, terminal in enumerate(left):
            lane_x = placed.left - LANE_PITCH // 2 - index * LANE_PITCH
            lanes.append(lane_for(part, terminal, lane_x))
        for index, terminal in enumerate(right):
            lane_x = placed.right + LANE_PITCH // 2 + index * LANE_PITCH
            lanes.append(lane_for(part, terminal, lane_x))
        x = placed.right + max(len(right) * LANE_PITCH, DEVICE_GAP // 2)
    return lanes, x


def lane_for(part, terminal, lane_x):
    layer, pin = part.pin(terminal)
    y = pin.center().y
    # The jog keeps the pin's height, since the pin sits at minimum spacing from the device's
    # own strips; only the pad out in the lane is the full via pad.
    jog = db.Box(min(pin.left, lane_x), pin.bottom, max(pin.right, lane_x), pin.top)
    return Lane(part.nets[terminal], lane_x, y, layer, jog)


def strap_sources(canvas, parts, rail, ring_box, downward=True):
    """Source rails on a supply run straight to the ring's met1."""
    for part in parts:
        if part.nets["s"] != rail:
            continue
        _, pin = part.pin("s")
        if downward:
            canvas.shape("met1", db.Box(pin.left, ring_box.bottom, pin.right, pin.top))
        else:
            canvas.shape("met1", db.Box(pin.left, pin.bottom, pin.right, ring_box.top))


def ring_around(canvas, kind, net, inner):
    ring = guardring.ring(canvas.layout, kind, db.DBox(inner.left / 1000, inner.bottom / 1000,
                                                       inner.right / 1000, inner.top / 1000),
                          net, name=f"{canvas.top.name}_{kind}_ring")
    canvas.place(ring, 0, 0)
    bottom_side = [box_nm(pin.box) for pin in ring.pins if pin.layer == "met1"][0]
    return ring.cell.bbox(), bottom_side


def row_extent(parts, lanes):
    box = db.Box()
    for part in parts:
        box += part.bbox()
    for lane in lanes:
        box += lane.jog
        box += db.Box(lane.x, lane.pin_y, lane.x, lane.pin_y).enlarged(MET2_PAD // 2, MET2_PAD // 2)
    return box


# CHANNEL

def route_channel(canvas, lanes_above, lanes_below, channel_top, ports):
    nets = sorted({lane.net for lane in lanes_above + lanes_below} | set(ports))
    tracks = {}
    y = channel_top - CHANNEL_MARGIN - TRACK_WIDTH // 2
    for net in nets:
        tracks[net] = y
        y -= TRACK_PITCH
    channel_bottom = y + TRACK_PITCH - TRACK_WIDTH // 2 - CHANNEL_MARGIN

    # Lanes: jog on the pin's layer, via stack up to met3, met3 down or up to the track
    for lane in lanes_above + lanes_below:
        canvas.shape(lane.pin_layer, lane.jog)
        canvas.stack(lane.x, lane.pin_y, lane.pin_layer, "met3")
        track_y = tracks[lane.net]
        half = MET3_WIDTH // 2
        canvas.shape("met3", db.Box(lane.x - half, min(lane.pin_y, track_y) - half,
                                    lane.x + half, max(lane.pin_y, track_y) + half))
        canvas.stack(lane.x, track_y, "met2", "met3")

    # Tracks on met2, one net each
    for net, track_y in tracks.items():
        xs = [lane.x for lane in lanes_above + lanes_below if lane.net == net]
        if not xs:
            raise LayoutError(f"port {net} has no device pin in {canvas.top.name}")
        left = min(xs) - MET2_PAD // 2
        right = max(max(xs) + MET2_PAD // 2, left + 2 * MET2_PAD)
        canvas.shape("met2", db.Box(left, track_y - TRACK_WIDTH // 2, right, track_y + TRACK_WIDTH // 2))
        if net in ports:
            canvas.label("met2", net, db.Point((left + right) // 2, track_y))
    return channel_bottom


def lanes_clash(lanes_above, lanes_below):
    return any(abs(upper.x - lower.x) < LANE_PITCH for upper in lanes_above for lower in lanes_below)


# CELLS

def two_row_cell(name, p_parts, n_parts, ports):
    canvas = Canvas(name)
    for part in p_parts + n_parts:
        draw_part(canvas, part)

    # PMOS row in the n-tap ring
    p_lanes, _ = place_row(canvas, p_parts, "VDD", 0, 0)
    p_inner = row_extent(p_parts, p_lanes)
    p_outer, p_bottom = ring_around(canvas, "ntap", "VDD", p_inner)
    strap_sources(canvas, p_parts, "VDD", p_bottom, downward=True)
    canvas.label("met1", "VDD", p_bottom.center())

    # NMOS row in the p-tap ring, below the channel
    nets = {part.nets[t] for part in p_parts + n_parts for t in "sgd"} - {"VDD", "VSS"} | set(ports)
    channel = (len(nets) + 2) * TRACK_PITCH + 2 * CHANNEL_MARGIN
    n_height = max(part.primitive.cell.bbox().height() for part in n_parts)
    n_top = p_outer.bottom - channel
    clearance = TECH.ring_clearance("ptap") + TECH.tap_width()
    n_bottom = TECH.snap_down(n_top - clearance - n_height)
    shift = 0
    while True:
        n_lanes, _ = place_row(DryRun(canvas), n_parts, "VSS", shift, n_bottom)
        if not lanes_clash(p_lanes, n_lanes):
            break
        shift += 100
        if shift > 20 * LANE_PITCH:
            raise LayoutError(f"{name}: no clear lanes between the rows")
    n_lanes, _ = place_row(canvas, n_parts, "VSS", shift, n_bottom)
    n_inner = row_extent(n_parts, n_lanes)
    n_outer, n_bottom_side = ring_around(canvas, "ptap", "VSS", n_inner)
    strap_sources(canvas, n_parts, "VSS", n_bottom_side, downward=True)
    canvas.label("met1", "VSS", n_bottom_side.center())

    route_channel(canvas, p_lanes, n_lanes, p_outer.bottom, ports)
    return canvas


class DryRun:
    """Placement dry run: the same geometry, with nothing drawn."""

    def __init__(self, canvas):
        self.layout = canvas.layout

    def place(self, primitive, x, y):
        pass


def seg_cell(sizing):
    size = sizing["devices"]["source_segment"]
    canvas = Canvas("csdac9_seg")
    part = Part("m1", size, {"d": "DRAIN", "g": "GATE", "s": "VDD", "b": "VDD"})
    draw_part(canvas, part)
    part.origin = (0, 0)
    canvas.place(part.primitive, 0, 0)
    _, bottom = ring_around(canvas, "ntap", "VDD", part.bbox())
    strap_sources(canvas, [part], "VDD", bottom, downward=True)
    canvas.label("met1", "VDD", bottom.center())
    _, gate = part.pin("g")
    canvas.label("met1", "GATE", gate.center())
    _, drain = part.pin("d")
    canvas.label("met2", "DRAIN", drain.center())
    return canvas


def slice_cell(sizing):
    devices = sizing["devices"]
    p_parts = [
        Part("m2", devices["cascode"], {"d": "CASCODE_DRAIN", "g": "VBC", "s": "CASCODE_SOURCE", "b": "VDD"}),
        Part("m3", devices["switch"], {"d": "OUTP", "g": "SWITCH_GATE_P", "s": "CASCODE_DRAIN", "b": "VDD"}),
        Part("m4", devices["switch"], {"d": "OUTN", "g": "SWITCH_GATE_N", "s": "CASCODE_DRAIN", "b": "VDD"}),
        Part("mp1", devices["driver_p"], {"d": "SWITCH_GATE_P", "g": "D", "s": "VDD", "b": "VDD"}),
        Part("mp2", devices["driver_p"], {"d": "SWITCH_GATE_N", "g": "SWITCH_GATE_P", "s": "VDD", "b": "VDD"}),
    ]
    n_parts = [
        Part("mn1", devices["driver_n"], {"d": "SWITCH_GATE_P", "g": "D", "s": "VSS", "b": "VSS"}),
        Part("mn2", devices["driver_n"], {"d": "SWITCH_GATE_N", "g": "SWITCH_GATE_P", "s": "VSS", "b": "VSS"}),
    ]
    return two_row_cell("csdac9_slice", p_parts, n_parts,
                        ["VBC", "CASCODE_SOURCE", "D", "OUTP", "OUTN"])


def bias_cell(sizing):
    devices = sizing["devices"]
    p_parts = [Part(f"m2r{index}", devices["reference_cascode"],
                    {"d": "VBP", "g": "VBC", "s": "CASCODE_SOURCE", "b": "VDD"}) for index in range(1, 5)]
    p_parts += [
        Part("m6", devices["bias_triode"], {"d": "TRIODE_DRAIN", "g": "VBC", "s": "VDD", "b": "VDD"}),
        Part("m5", devices["bias_diode"], {"d": "VBC", "g": "VBC", "s": "TRIODE_DRAIN", "b": "VDD"}),
        Part("m7", devices["bias_source"], {"d": "MIRROR_IN", "g": "VBP", "s": "VDD", "b": "VDD"}),
    ]
    n_parts = [
        Part("m8", devices["bias_mirror"], {"d": "MIRROR_IN", "g": "MIRROR_IN", "s": "VSS", "b": "VSS"}),
        Part("m9", devices["bias_mirror"], {"d": "VBC", "g": "MIRROR_IN", "s": "VSS", "b": "VSS"}),
    ]
    return two_row_cell("csdac9_bias", p_parts, n_parts, ["VBP", "VBC", "CASCODE_SOURCE"])


CELLS = {"csdac9_seg": seg_cell, "csdac9_slice": slice_cell, "csdac9_bias": bias_cell}


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    if not SIZING.exists():
        raise SystemExit(f"missing {SIZING}: run python3 -m blocks.csdac9.sizing first")
    sizing = json.loads(SIZING.read_text())
    for name in names:
        canvas = CELLS[name](sizing)
        canvas.write(OUTPUT / f"{name}.gds")
        print(f"{name}: {canvas.top.dbbox().width():.2f} x {canvas.top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
