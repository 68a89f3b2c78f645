from cusplace import array, device
from cusplace.primitive import LayoutError, all_or_nothing
from cusplace.route import Canvas
from cusplace.tech import load

MOST_QUADS = 8
MOST_TAIL_ROWS = 4
NETS = {"p": {"plus": "INP", "minus": "INN", "drain_plus": "DP", "drain_minus": "DN", "source": "TAIL",
              "bias": "VBP", "supply": "VDD", "substrate": "VSS"},
        "n": {"plus": "INP", "minus": "INN", "drain_plus": "DP", "drain_minus": "DN", "source": "TAIL",
              "bias": "VBN", "supply": "VSS", "substrate": "VSS"}}


# PAIR

def diffpair(layout, model, w, l, fingers, quads=1, tail_rows=0, nets=None, name=None, tech=None):
    """Differential pair as cross-coupled quads, ABBA over BAAB, of one unit device, with a ring of dummies.

    Side A has its gate on plus and its drain on drain_plus, side B on minus and drain_minus. quads repeats
    the quad along the rows. tail_rows adds rows of tail segments of the same unit below the pair, on its
    axis, from source to the supply with their gates on bias. Every segment reaches its gate, drain and
    source by a lane of its own over its column, so that both sides see the same wiring.
    """
    tech = tech or load("sky130")
    polarity = array.check_segment(tech, model, w, l, fingers, "pair")
    for value, what, lowest, most in ((quads, "quads", 1, MOST_QUADS), (tail_rows, "tail_rows", 0, MOST_TAIL_ROWS)):
        if not isinstance(value, int) or isinstance(value, bool) or not lowest <= value <= most:
            raise LayoutError(f"{what} must be a whole number from {lowest} to {most}, got {value!r}")
    names = device.named_nets(NETS[polarity], nets, "pair")

    rows = [["tail"] * 4 * quads for _ in range(tail_rows)]
    rows += [["a", "b", "b", "a"] * quads, ["b", "a", "a", "b"] * quads]
    placement = array.pattern(rows)
    drains = {"a": names["drain_plus"], "b": names["drain_minus"]}
    gates = {"a": names["plus"], "b": names["minus"]}
    sources = {"a": names["source"], "b": names["source"]}
    if tail_rows:
        drains["tail"] = names["source"]
        gates["tail"] = names["bias"]
        sources["tail"] = names["supply"]

    size = {"model": model, "w": w, "l": l, "fingers": fingers}
    default = f"diffpair_{model}_{quads}q{f'_tail{tail_rows}' if tail_rows else ''}"
    with all_or_nothing(layout):
        canvas = Canvas(device.unique_name(layout, name or default), tech, layout)
        result = array.draw(canvas, placement, size, drains, names["plus"], names["supply"], names["substrate"],
                            canvas.top.name, gates=gates, sources=sources, source_lanes=True)
    return array.primitive(canvas, result, quads=quads, tail_rows=tail_rows)
