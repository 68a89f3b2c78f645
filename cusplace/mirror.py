from cusplace import array, device
from cusplace.primitive import LayoutError, all_or_nothing
from cusplace.route import Canvas
from cusplace.tech import load

MOST_SEGMENTS = 64
NETS = {"p": {"input": "IN", "output": "OUT", "cascode": "CASCODE", "supply": "VDD", "substrate": "VSS"},
        "n": {"input": "IN", "output": "OUT", "cascode": "CASCODE", "supply": "VSS", "substrate": "VSS"}}


# MIRROR

def mirror(layout, model, w, l, fingers, ratio=(1, 4), copies=None, cascode=False, nets=None, name=None,
           tech=None):
    """Current mirror of ratio (input units, output units) of one unit device, common-centroid in one array.

    The input is diode-connected and every device sits in a ring of dummies inside a tap ring. copies repeats
    both groups, the fewest that place by default. With cascode, a second matched group of the same units is
    stacked above, with its gates on the cascode net and the mirror's gates on the top of the input cascode.
    """
    tech = tech or load("sky130")
    polarity = array.check_segment(tech, model, w, l, fingers, "mirror")
    inputs, outputs = check_ratio(ratio)
    if not isinstance(cascode, bool):
        raise LayoutError(f"cascode must be True or False, got {cascode!r}")
    names = device.named_nets(NETS[polarity], nets, "mirror")
    copies, rows, columns = grid(inputs, outputs, copies)

    placement = array.place({"input": inputs * copies, "output": outputs * copies}, rows, columns)
    drains = {"input": names["input"], "output": names["output"]}
    gates = {"input": names["input"], "output": names["input"]}
    sources = {}
    if cascode:
        core = [[placement.at(row, column) for column in range(1, columns + 1)] for row in range(1, rows + 1)]
        upper = [[f"{unit}_cascode" for unit in line] for line in core]
        placement = array.pattern(core + upper)
        middle = {unit: f"{names[unit]}_MID" for unit in ("input", "output")}
        drains = {"input": middle["input"], "output": middle["output"],
                  "input_cascode": names["input"], "output_cascode": names["output"]}
        gates |= {"input_cascode": names["cascode"], "output_cascode": names["cascode"]}
        sources = {"input_cascode": middle["input"], "output_cascode": middle["output"]}

    size = {"model": model, "w": w, "l": l, "fingers": fingers}
    default = f"mirror_{model}_{inputs}to{outputs}{'_cascode' if cascode else ''}"
    with all_or_nothing(layout):
        canvas = Canvas(device.unique_name(layout, name or default), tech, layout)
        result = array.draw(canvas, placement, size, drains, names["input"], names["supply"], names["substrate"],
                            canvas.top.name, gates=gates, sources=sources)
    return array.primitive(canvas, result, ratio=(inputs, outputs), copies=copies, cascode=cascode)


# CHECKS

def check_ratio(ratio):
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or not all(isinstance(value, int) and not isinstance(value, bool) and value >= 1 for value in ratio)):
        raise LayoutError(f"ratio must be two whole numbers of at least 1 (input units, output units), got {ratio!r}")
    return ratio[0], ratio[1]


def grid(inputs, outputs, copies=None):
    """Copies, rows and columns of the squarest core that holds both groups with an exact common centroid."""
    if copies is not None and (not isinstance(copies, int) or isinstance(copies, bool) or copies < 1):
        raise LayoutError(f"copies must be a whole number of at least 1, got {copies!r}")
    tries = [copies] if copies is not None else range(1, MOST_SEGMENTS + 1)
    for count in tries:
        total = (inputs + outputs) * count
        if total > MOST_SEGMENTS:
            break
        shapes = []
        for rows in range(1, total + 1):
            columns, left = divmod(total, rows)
            if left or columns < 2 or rows > columns:
                continue
            try:
                array.check_request({"input": inputs * count, "output": outputs * count}, rows, columns, True)
            except LayoutError:
                continue
            shapes.append((columns - rows, rows, columns))
        if shapes:
            _, rows, columns = min(shapes)
            return count, rows, columns
    copied = f" with {copies} copies" if copies is not None else ""
    raise LayoutError(f"cannot place a {inputs}:{outputs} mirror{copied}: no core of at most {MOST_SEGMENTS} "
                      "segments without inner dummies gives both groups one centroid")


def centroid_offsets(primitive):
    """Each group's centroid from the array's centre, in pitches, from the placement."""
    placement = primitive.frame["placement"]
    return {unit: placement.centroid(unit) for unit in placement.units}
