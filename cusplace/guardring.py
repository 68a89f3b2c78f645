from dataclasses import dataclass

import klayout.db as db

from cusplace.device import Sketch, check_kind, check_net, implant_ring, number_tag
from cusplace.primitive import LayoutError, Primitive
from cusplace.tech import load


# RING

def ring(layout, kind, inner_box, net, width=None, spacing=None, name=None, tech=None):
    """Closed tap ring whose hole is inner_box grown by spacing (the kit's clearance by default)."""
    tech = tech or load("sky130")
    check_kind(kind)
    check_net(net, "ring")
    if not isinstance(inner_box, db.DBox) or inner_box.empty() or inner_box.area() <= 0:
        raise LayoutError(f"inner box must be a non-empty klayout.db.DBox, got {inner_box!r}")
    left = tech.nm(inner_box.left, "inner box left")
    bottom = tech.nm(inner_box.bottom, "inner box bottom")
    right = tech.nm(inner_box.right, "inner box right")
    top = tech.nm(inner_box.top, "inner box top")
    width_nm = tech.tap_width() if width is None else tech.nm(width, "ring width")
    if width_nm < tech.tap_width():
        raise LayoutError(f"ring width = {width} um is below the minimum of "
                          f"{tech.tap_width() / 1000:g} um")
    spacing_nm = tech.ring_clearance(kind) if spacing is None else tech.nm(spacing, "ring spacing")
    if spacing_nm < 0:
        raise LayoutError(f"ring spacing must not be negative, got {spacing} um")

    hole = db.Box(left, bottom, right, top).enlarged(spacing_nm, spacing_nm)
    outer = hole.enlarged(width_nm, width_nm)
    sketch = Sketch(tech)
    sketch.ring("tap", outer, hole)
    sketch.ring("li1", outer, hole)
    sketch.ring("met1", outer, hole)
    for cut, corner_clear, edge in (("licon1", "licon.2", "licon.5c"), ("mcon", "ct.2", "m1.5")):
        along_x, along_y, rows, columns = ring_cuts(tech, outer, hole, cut, tech.rule_nm(corner_clear),
                                                    tech.rule_nm(edge))
        sketch.cuts(cut, along_x, rows)
        sketch.cuts(cut, columns, along_y)
    implant_ring(sketch, tech, kind, outer, hole)

    sides = [db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             db.Box(outer.left, hole.top, outer.right, outer.top),
             db.Box(outer.left, hole.bottom, hole.left, hole.top),
             db.Box(hole.right, hole.bottom, outer.right, hole.top)]
    for index, side in enumerate(sides):
        sketch.pin(net, "met1", side, label=index == 0)
    default = f"{kind}_ring_{number_tag(outer.width() / 1000)}x{number_tag(outer.height() / 1000)}"
    cell, pins = sketch.commit(layout, name or default)
    return Primitive(cell, [], pins, {net})


def ring_cuts(tech, outer, hole, cut, corner_clear, edge):
    """Cut positions along all four sides, each side kept clear of the corner squares."""
    place = tech.cut_positions
    across_bottom = place(outer.bottom + edge, hole.bottom - edge, cut)
    across_top = place(hole.top + edge, outer.top - edge, cut)
    across_left = place(outer.left + edge, hole.left - edge, cut)
    across_right = place(hole.right + edge, outer.right - edge, cut)
    along_x = place(hole.left + corner_clear, hole.right - corner_clear, cut)
    along_y = place(hole.bottom + corner_clear, hole.top - corner_clear, cut)
    if not (along_x and along_y and across_bottom and across_left):
        raise LayoutError(f"ring too small for a {cut} on every side")
    return along_x, along_y, across_bottom + across_top, across_left + across_right


# CLOSED RING CHECK

@dataclass
class RingReport:
    closed: bool
    polygons: int
    holes: int
    reason: str


def check_ring(layout, cell, inner_box, tech=None):
    """Merged tap of a cell and its children: one polygon, one hole, inner_box inside the hole."""
    tech = tech or load("sky130")
    if isinstance(cell, str):
        found = layout.cell(cell) if layout.has_cell(cell) else None
        if found is None:
            raise LayoutError(f"no cell '{cell}' in the layout")
        cell = found
    if not isinstance(inner_box, db.DBox) or inner_box.empty():
        raise LayoutError(f"inner box must be a non-empty klayout.db.DBox, got {inner_box!r}")
    index = layout.find_layer(*tech.layer("tap"))
    if index is None:
        raise LayoutError(f"cell {cell.name} has no tap layer")
    tap = db.Region(cell.begin_shapes_rec(index)).merged()
    if tap.is_empty():
        raise LayoutError(f"cell {cell.name} has an empty tap layer")
    polygons = list(tap.each())
    if len(polygons) != 1:
        holes = sum(polygon.holes() for polygon in polygons)
        return RingReport(False, len(polygons), holes,
                          f"tap is {len(polygons)} polygons, a closed ring is one")
    polygon = polygons[0]
    if polygon.holes() != 1:
        return RingReport(False, 1, polygon.holes(),
                          f"tap polygon has {polygon.holes()} holes, a closed ring has one")
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    box = inner_box.to_itype(layout.dbu)
    if not (db.Region(box) - hole).is_empty():
        return RingReport(False, 1, 1, "inner box is not inside the ring's hole")
    return RingReport(True, 1, 1, "closed")
