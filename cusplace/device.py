import klayout.db as db

from cusplace.primitive import Device, LayoutError, Pin, Primitive
from cusplace.tech import load

TERMINALS = ("d", "g", "s", "b")
TAP_KINDS = ("ntap", "ptap")


# SKETCH

class Sketch:
    """Shapes in whole nanometres, kept apart from the layout until commit."""

    def __init__(self, tech):
        self.tech = tech
        self.shapes = []
        self.labels = []
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % self.tech.grid_nm:
                raise LayoutError(f"internal: {layer} coordinate {value} nm is off the grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"internal: empty box on {layer}")
        shape = db.Box(x1, y1, x2, y2)
        self.shapes.append((layer, shape))
        return shape

    def rect(self, layer, box):
        return self.box(layer, box.left, box.bottom, box.right, box.top)

    def ring(self, layer, outer, hole):
        polygon = db.Polygon(outer)
        polygon.insert_hole(hole)
        self.shapes.append((layer, polygon))
        return polygon

    def cuts(self, layer, xs, ys):
        size = self.tech.contact_size(layer)
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + size, y + size)

    def pin(self, net, layer, box, label=True):
        self.pins.append((net, layer, box))
        self.shapes.append((f"{layer}.pin", box))
        if label:
            self.labels.append((f"{layer}.label", net, box.center()))

    def commit(self, layout, name):
        grid = self.tech.grid
        if abs(round(grid / layout.dbu) * layout.dbu - grid) > 1e-9:
            raise LayoutError(f"layout unit {layout.dbu} um does not divide the {grid} um grid")
        indexes = {layer: layout.layer(*self.tech.layer(layer))
                   for layer, _ in self.shapes + [(label[0], None) for label in self.labels]}
        cell = layout.create_cell(unique_name(layout, name))
        for layer, shape in self.shapes:
            cell.shapes(indexes[layer]).insert(shape.to_dtype(0.001))
        for layer, text, point in self.labels:
            cell.shapes(indexes[layer]).insert(db.DText(text, point.x / 1000, point.y / 1000))
        pins = [Pin(net, layer, box.to_dtype(0.001)) for net, layer, box in self.pins]
        return cell, pins


def unique_name(layout, name):
    if not layout.has_cell(name):
        return name
    count = 1
    while layout.has_cell(f"{name}_{count}"):
        count += 1
    return f"{name}_{count}"


def number_tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def check_kind(kind):
    if kind not in TAP_KINDS:
        raise LayoutError(f"unknown tap kind '{kind}': use 'ntap' or 'ptap'")


def check_net(net, what):
    if not isinstance(net, str) or not net:
        raise LayoutError(f"{what} net must be a name, got {net!r}")


def named_nets(defaults, nets, what):
    """defaults with the names that nets gives in their place, each a net name of a key that defaults has."""
    names = dict(defaults)
    if nets is not None and not isinstance(nets, dict):
        raise LayoutError(f"nets must map {', '.join(names)} to net names, got {nets!r}")
    for key, value in (nets or {}).items():
        if key not in names:
            raise LayoutError(f"unknown {what} '{key}': use {', '.join(names)}")
        check_net(value, f"{what} '{key}'")
        names[key] = value
    return names


def terminal_nets(nets):
    return named_nets({name: name for name in TERMINALS}, nets, "terminal")


# MOS

def mos(layout, model, w, l, fingers=1, name=None, nets=None, tech=None):
    tech = tech or load("sky130")
    polarity = tech.device(model).polarity
    w_nm, l_nm, finger_w = check_size(tech, model, w, l, fingers)
    terminals = terminal_nets(nets)

    sketch = Sketch(tech)
    frame = draw_mos(sketch, tech, polarity, finger_w, l_nm, fingers, terminals)
    cell, pins = sketch.commit(layout, name or f"{model}_w{number_tag(w)}_l{number_tag(l)}_f{fingers}")
    device = Device(cell.name, model, w_nm / 1000, l_nm / 1000, fingers, terminals)
    return Primitive(cell, [device], pins, set(terminals.values()), frame)


def check_size(tech, model, w, l, fingers):
    """W, L and W per finger in nm of a device that the kit allows, or a LayoutError."""
    tech.device(model)
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise LayoutError(f"fingers must be a whole number, got {fingers!r}")
    if fingers < 1:
        raise LayoutError(f"fingers must be 1 or more, got {fingers}")
    w_nm = tech.nm(w, "W")
    l_nm = tech.nm(l, "L")
    if w_nm <= 0:
        raise LayoutError(f"W must be positive, got {w} um")
    if l_nm < tech.nm(tech.l_min(model)):
        raise LayoutError(f"L = {l} um is below the {model} minimum of {tech.l_min(model)} um")
    if w_nm % (fingers * tech.grid_nm):
        raise LayoutError(f"W per finger = {w}/{fingers} um is off the {tech.grid} um grid")
    finger_w = w_nm // fingers
    if finger_w < tech.nm(tech.w_min(model)):
        raise LayoutError(f"W per finger = {finger_w / 1000:g} um is below the {model} "
                          f"minimum of {tech.w_min(model)} um")
    return w_nm, l_nm, finger_w


def draw_mos(sketch, tech, polarity, finger_w, l_nm, fingers, terminals):
    r = tech.rule_nm
    licon = tech.contact_size("licon1")
    mcon = tech.contact_size("mcon")
    via = tech.contact_size("via")
    sd = tech.sd_width()
    pitch = tech.finger_pitch(l_nm)
    to_gate = tech.contact_to_gate()
    strip = tech.track_width("met1")
    rail = tech.rail_width()
    rail_margin = (rail - mcon) // 2
    width = fingers * pitch + sd
    diff = db.Box(0, 0, width, finger_w)

    # Source and drain columns
    sketch.rect("diff", diff)
    licon_ys = tech.cut_positions(r("licon.5c"), finger_w - r("licon.5c"), "licon1")
    mcon_ys = tech.cut_positions(licon_ys[0], licon_ys[-1] + licon, "mcon")
    via_y = tech.snap_down((finger_w - via) // 2)
    shortest_strip = tech.snap_up(-(-tech.rule_area("m1.6") // strip))
    columns = []
    for index in range(fingers + 1):
        x = index * pitch
        sketch.cuts("licon1", [x + to_gate], licon_ys)
        sketch.box("li1", x + to_gate, licon_ys[0] - r("li.5"),
                   x + to_gate + licon, licon_ys[-1] + licon + r("li.5"))
        sketch.cuts("mcon", [x + to_gate], mcon_ys)
        column = {"centre": x + sd // 2, "drain": index % 2 == 1,
                  "low": mcon_ys[0] - r("m1.5"), "high": mcon_ys[-1] + mcon + r("m1.5")}
        if column["drain"]:
            column["low"] = min(column["low"], via_y - r("via.5a"))
            column["high"] = max(column["high"], via_y + via + r("via.5a"))
        short = shortest_strip - (column["high"] - column["low"])
        if short > 0:
            column["low"] -= tech.snap_up(short // 2)
            column["high"] += tech.snap_up(short - short // 2)
        columns.append(column)

    # Gate heads, contact row and gate rail
    row = tech.snap_up(max(finger_w + tech.gate_contact_gap(),
                           licon_ys[-1] + licon + r("li.5") + r("li.3"),
                           max(column["high"] for column in columns) + r("m1.2") + rail_margin))
    gates = [sd + index * pitch for index in range(fingers)]
    gate_licons = []
    for x in gates:
        sketch.box("poly", x, -r("poly.8"), x + l_nm, row + licon + r("licon.8a"))
        xs = tech.cut_positions(x + r("licon.8a"), x + l_nm - r("licon.8a"), "licon1")
        sketch.cuts("licon1", xs, [row])
        gate_licons.extend(xs)
    sketch.box("npc", gate_licons[0] - r("licon.15"), row - r("licon.15"),
               gate_licons[-1] + licon + r("licon.15"), row + licon + r("licon.15"))
    left, right = gates[0], gates[-1] + l_nm
    sketch.box("li1", left, row, right, row + licon)
    sketch.cuts("mcon", tech.cut_positions(left + r("m1.4"), right - r("m1.4"), "mcon"), [row])
    gate_rail = sketch.box("met1", left, row - rail_margin, right, row + mcon + rail_margin)

    # Source rail below, drain bar on met2 across the middle
    drains = [column for column in columns if column["drain"]]
    sources = [column for column in columns if not column["drain"]]
    source_top = min(column["low"] for column in drains) - r("m1.2")
    source_rail = sketch.box("met1", sources[0]["centre"] - strip // 2, source_top - rail,
                             sources[-1]["centre"] + strip // 2, source_top)
    for column in sources:
        sketch.box("met1", column["centre"] - strip // 2, source_top - rail,
                   column["centre"] + strip // 2, column["high"])
    for column in drains:
        sketch.box("met1", column["centre"] - strip // 2, column["low"],
                   column["centre"] + strip // 2, column["high"])
        sketch.box("via", column["centre"] - via // 2, via_y, column["centre"] + via // 2, via_y + via)
    drain_bar = sketch.box("met2", drains[0]["centre"] - via // 2 - r("m2.5"), via_y - r("m2.4"),
                           drains[-1]["centre"] + via // 2 + r("m2.5"), via_y + via + r("m2.4"))

    # Ties of a terminal on the source's net: each drain strip down to the source rail, and the
    # gate rail to the first source strip
    if terminals["d"] == terminals["s"]:
        for column in drains:
            sketch.box("met1", column["centre"] - strip // 2, source_top - rail,
                       column["centre"] + strip // 2, column["low"])
    if terminals["g"] == terminals["s"]:
        first = sources[0]
        sketch.box("met1", first["centre"] - strip // 2, first["high"] - strip,
                   first["centre"] + strip // 2, gate_rail.top)
        sketch.box("met1", first["centre"] - strip // 2, gate_rail.bottom, gate_rail.left + strip, gate_rail.top)

    # Implant, thick oxide and well
    if polarity == "p":
        sketch.rect("psdm", diff.enlarged(r("psd.5a"), r("psd.5a")))
        well = diff.enlarged(r("difftap.17"), r("difftap.17"))
        sketch.rect("nwell", well)
        sketch.rect("hvi", well)
    else:
        sketch.rect("nsdm", diff.enlarged(r("nsd.5a"), r("nsd.5a")))
        sketch.rect("hvi", diff.enlarged(tech.hvi_enclosure(), tech.hvi_enclosure()))
        sketch.rect("hvntm", diff.enlarged(r("hvntm.3"), r("hvntm.3")))

    sketch.pin(terminals["s"], "met1", source_rail)
    sketch.pin(terminals["g"], "met1", gate_rail)
    sketch.pin(terminals["d"], "met2", drain_bar)
    return {"diff": diff, "source_rail": source_rail, "gate_rail": gate_rail, "drain_bar": drain_bar,
            "source_strips": [db.Box(column["centre"] - strip // 2, source_top - rail,
                                     column["centre"] + strip // 2, column["high"]) for column in sources],
            "drain_strips": [db.Box(column["centre"] - strip // 2, column["low"],
                                    column["centre"] + strip // 2, column["high"]) for column in drains],
            "drain_via_y": via_y + via // 2}


# TAP

def tap(layout, kind, width, length, net, name=None, tech=None):
    tech = tech or load("sky130")
    check_kind(kind)
    check_net(net, "tap")
    width_nm = tech.nm(width, "tap width")
    length_nm = tech.nm(length, "tap length")
    if width_nm < tech.tap_width():
        raise LayoutError(f"tap width = {width} um is below the minimum of "
                          f"{tech.tap_width() / 1000:g} um")
    shortest = tech.contact_size("licon1") + 2 * tech.rule_nm("licon.7")
    if length_nm < shortest:
        raise LayoutError(f"tap length = {length} um is below the minimum of {shortest / 1000:g} um")

    sketch = Sketch(tech)
    body = sketch.box("tap", 0, 0, length_nm, width_nm)
    metal = contact_tap(sketch, tech, body)
    implant_tap(sketch, tech, kind, body)
    sketch.pin(net, "met1", metal)
    cell, pins = sketch.commit(layout, name or f"{kind}_w{number_tag(width)}_l{number_tag(length)}")
    return Primitive(cell, [], pins, {net})


def contact_tap(sketch, tech, body):
    """Licon, li1, mcon and met1 along a tap box that is longer in x; returns the met1 box."""
    r = tech.rule_nm
    licon = tech.contact_size("licon1")
    mcon = tech.contact_size("mcon")
    xs = tech.cut_positions(body.left + r("licon.7"), body.right - r("licon.7"), "licon1")
    ys = tech.cut_positions(body.bottom + r("licon.5c"), body.top - r("licon.5c"), "licon1")
    sketch.cuts("licon1", xs, ys)
    li = sketch.box("li1", xs[0] - r("li.5"), ys[0], xs[-1] + licon + r("li.5"), ys[-1] + licon)
    mcon_xs = tech.cut_positions(li.left, li.right, "mcon")
    mcon_ys = tech.cut_positions(li.bottom, li.top, "mcon")
    sketch.cuts("mcon", mcon_xs, mcon_ys)
    return sketch.box("met1", mcon_xs[0] - r("m1.5"), mcon_ys[0] - r("m1.5"),
                      mcon_xs[-1] + mcon + r("m1.5"), mcon_ys[-1] + mcon + r("m1.5"))


def implant_tap(sketch, tech, kind, body):
    """Implant, n-well and thick oxide around a solid tap."""
    r = tech.rule_nm
    if kind == "ntap":
        sketch.rect("nsdm", body.enlarged(r("nsd.5b"), r("nsd.5b")))
        well = body.enlarged(r("difftap.19"), r("difftap.19"))
        sketch.rect("nwell", well)
        sketch.rect("hvi", well)
    else:
        sketch.rect("psdm", body.enlarged(r("psd.5b"), r("psd.5b")))
        sketch.rect("hvi", body.enlarged(tech.hvi_enclosure(), tech.hvi_enclosure()))


def implant_ring(sketch, tech, kind, outer, hole):
    """Implant band on a tap ring, and n-well or thick oxide over the ring and all it holds."""
    r = tech.rule_nm
    if kind == "ntap":
        grow = r("nsd.5b")
        sketch.ring("nsdm", outer.enlarged(grow, grow), hole.enlarged(-grow, -grow))
        well = outer.enlarged(r("difftap.19"), r("difftap.19"))
        sketch.rect("nwell", well)
        sketch.rect("hvi", well)
    else:
        grow = r("psd.5b")
        sketch.ring("psdm", outer.enlarged(grow, grow), hole.enlarged(-grow, -grow))
        sketch.rect("hvi", outer.enlarged(tech.hvi_enclosure(), tech.hvi_enclosure()))
