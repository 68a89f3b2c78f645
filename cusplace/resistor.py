import klayout.db as db

from cusplace.device import Sketch, named_nets, number_tag
from cusplace.primitive import Device, LayoutError, Primitive, all_or_nothing
from cusplace.tech import load

TERMINALS = ("r0", "r1", "sub")
# Magic takes the poly outside the resistor marker, grown 0.08 um back into it, as the contact head,
# and wants that head 2.16 um long past the body. The head is drawn 20 nm longer than that.
HEAD_MARGIN = 20


# SIZE

def check_size(tech, model, w, l):
    """W and L in nm of a resistor body that the kit allows, or a LayoutError."""
    kind = tech.resistor(model)
    w_nm = tech.nm(w, "W")
    l_nm = tech.nm(l, "L")
    if not any(abs(w - width) < 1e-9 for width in kind.widths):
        raise LayoutError(f"W = {w} um is not a width of {model}: the kit gives "
                          f"{', '.join(f'{width:g}' for width in kind.widths)} um")
    if l_nm < tech.nm(kind.l_min):
        raise LayoutError(f"L = {l} um is below the {model} minimum of {kind.l_min} um")
    return w_nm, l_nm


def head_length(tech):
    """Poly beyond the resistor marker at each end."""
    overlap = tech.rule_nm("li.5")
    return tech.rule_nm("licon.1c") + 2 * tech.rule_nm("li.5") - overlap + HEAD_MARGIN


# DRAWING

def slot_positions(tech, low, high, size, space):
    """Lower edges of as many slots of size as fit in [low, high] at space, centred."""
    if high - low < size:
        return []
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + tech.snap_down((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def draw_head(sketch, tech, w_nm, xpc):
    """Slot contacts, li1, mcons and a met1 pad over one head; xpc is the head's contact region."""
    r = tech.rule_nm
    border = r("li.5")
    slot_long, slot_short = r("licon.1c"), r("licon.1b")
    # Magic turns the slots along the head where the head is wider than one slot.
    along_x = xpc.width() - 2 * border >= slot_long
    if along_x:
        xs = slot_positions(tech, xpc.left + border, xpc.right - border, slot_long, r("licon.2b"))
        ys = slot_positions(tech, xpc.bottom + border, xpc.top - border, slot_short, r("licon.2c") + 10)
        size = (slot_long, slot_short)
    else:
        xs = slot_positions(tech, xpc.left + border, xpc.right - border, slot_short, r("licon.2c") + 10)
        ys = slot_positions(tech, xpc.bottom + border, xpc.top - border, slot_long, r("licon.2b"))
        size = (slot_short, slot_long)
    if not xs or not ys:
        raise LayoutError(f"a head {xpc.width() / 1000:g} um wide holds no contact slot")
    for x in xs:
        for y in ys:
            sketch.box("licon1", x, y, x + size[0], y + size[1])
    li = sketch.rect("li1", xpc)
    margin = r("m1.5")
    sketch.cuts("mcon", tech.cut_positions(li.left + margin, li.right - margin, "mcon"),
                tech.cut_positions(li.bottom + margin, li.top - margin, "mcon"))
    return sketch.rect("met1", xpc)


def draw_body(sketch, tech, w_nm, l_nm, implants=True):
    """One straight resistor with its body from y = 0 to l_nm; returns the met1 pads of both heads."""
    r = tech.rule_nm
    head = head_length(tech)
    overlap = r("li.5")
    poly = sketch.box("poly", 0, -head, w_nm, l_nm + head)
    sketch.box("poly_resistor", 0, 0, w_nm, l_nm)
    bottom = draw_head(sketch, tech, w_nm, db.Box(0, -head, w_nm, overlap))
    top = draw_head(sketch, tech, w_nm, db.Box(0, l_nm - overlap, w_nm, l_nm + head))
    if implants:
        draw_implants(sketch, tech, poly)
    return {"poly": poly, "bottom": bottom, "top": top}


def implant_boxes(tech, poly):
    """Resistor implant, p+ implant and nitride cut around the poly of one resistor or a whole array."""
    r = tech.rule_nm
    implant = poly.enlarged(r("rpm.3"), r("rpm.3"))
    short = r("rpm.1a") - implant.width()
    if short > 0:
        implant = implant.enlarged(tech.snap_up(-(-short // 2)), 0)
    short = r("rpm.1a") - implant.height()
    if short > 0:
        implant = implant.enlarged(0, tech.snap_up(-(-short // 2)))
    return {"urpm": implant, "psdm": poly.enlarged(r("rpm.4"), r("rpm.4")),
            "npc": poly.enlarged(r("rpm.5"), r("rpm.5"))}


def draw_implants(sketch, tech, poly):
    for layer, box in implant_boxes(tech, poly).items():
        sketch.rect(layer, box)


# RESISTOR

def resistor(layout, model, w, l, name=None, nets=None, tech=None):
    """One straight resistor of body W by L um, heads at the bottom (r0) and top (r1), pins on met1."""
    tech = tech or load("sky130")
    w_nm, l_nm = check_size(tech, model, w, l)
    terminals = named_nets({name: name for name in TERMINALS}, nets, "terminal")
    sketch = Sketch(tech)
    frame = draw_body(sketch, tech, w_nm, l_nm)
    sketch.pin(terminals["r0"], "met1", frame["bottom"])
    sketch.pin(terminals["r1"], "met1", frame["top"])
    with all_or_nothing(layout):
        cell, pins = sketch.commit(layout, name or f"{model}_w{number_tag(w)}_l{number_tag(l)}")
    device = Device(cell.name, model, w_nm / 1000, l_nm / 1000, 1, terminals)
    return Primitive(cell, [device], pins, set(terminals.values()), frame)
