import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cusplace import check

GDS9 = "build/gds/csdac9_array.gds"
GDS6 = "build/gds/csdac6s_array.gds"
REFERENCE = "CASCODE_SOURCE_REFERENCE"
REFERENCE_SEGMENTS = 16
GRADIENTS = {"linear": 0.01, "quadratic": 0.005}
ANGLES = (0, 45, 90, 135)
SIGNS = (1, -1)
PLACEMENTS = ("common centroid", "plain rows")
# A figure below this, in LSB or relative, is the rounding of exact cancellation and prints as 0.
ROUNDING = 1e-12


class GradientError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    unary: tuple
    binary: tuple
    counts: dict
    dummies: int

    @property
    def top(self):
        return ((len(self.unary) + 1) << len(self.binary)) - 1

    @property
    def order(self):
        """Units in the order of the plain rows, the reference last."""
        return (*self.unary, *self.binary, REFERENCE)

    def on(self, code):
        bits = [name for bit, name in enumerate(self.binary) if code >> bit & 1]
        return bits + list(self.unary[:code >> len(self.binary)])


CSDAC9 = Design("csdac9", tuple(f"CASCODE_SOURCE{unit}" for unit in range(1, 9)), (),
                {f"CASCODE_SOURCE{unit}": 4 for unit in range(1, 9)}, 0)
CSDAC6S = Design("csdac6s", tuple(f"CASCODE_SOURCE_T{unit}" for unit in range(1, 8)),
                 ("CASCODE_SOURCE_L0", "CASCODE_SOURCE_L1", "CASCODE_SOURCE_L2"),
                 {f"CASCODE_SOURCE_T{unit}": 8 for unit in range(1, 8)}
                 | {"CASCODE_SOURCE_L0": 1, "CASCODE_SOURCE_L1": 2, "CASCODE_SOURCE_L2": 4}, 1)


@dataclass
class Array:
    design: Design
    path: str
    centre: tuple
    positions: list
    units: dict
    offsets: dict


@dataclass
class Case:
    inl: list
    dnl: list
    gain: float
    currents: dict


# READ THE ARRAY

def read_array(design, path):
    """The inner position centres, bottom row first and left to right, and each unit's segment centres."""
    layout, cell = check.read(path)
    found = check.find_array(check.extract(layout, cell))
    drawn = check.units(found)
    places = check.inner(found)
    if holes := [place for place in places if place not in found.cells]:
        raise GradientError(f"{path}: {len(holes)} inner positions hold no segment")
    counts = {name: len(members) for name, members in drawn.items()}
    expected = design.counts | {REFERENCE: REFERENCE_SEGMENTS}
    if counts != expected:
        raise GradientError(f"{path} holds the units {listed(counts)}, {design.name} has {listed(expected)}")
    dummies = check.core_dummies(found)
    if len(dummies) != design.dummies:
        raise GradientError(f"{path} holds {len(dummies)} core dummies, {design.name} has {design.dummies}")
    core = {id(found.cells[place]) for place in places}
    if any(id(segment) not in core for members in drawn.values() for segment in members):
        raise GradientError(f"{path} has unit segments outside the core")
    centre = found.centre
    return Array(design, str(path), (centre.x, centre.y),
                 [(found.cells[place].x, found.cells[place].y) for place in places],
                 {name: [(segment.x, segment.y) for segment in drawn[name]] for name in design.order},
                 {name: check.offset(found, drawn[name]) for name in design.order})


def listed(counts):
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items(), key=lambda item: check.natural(item[0])))


def plain_rows(array):
    """The same inner positions filled row by row from the bottom, left to right, in the design's order."""
    units, start = {}, 0
    for name in array.design.order:
        count = len(array.units[name])
        units[name] = array.positions[start:start + count]
        start += count
    return units


# GRADIENTS

def coordinates(array, points, angle):
    """u of each point along the angle, -1/2 to +1/2 across the inner position centres."""
    cosine, sine = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    xc, yc = array.centre

    def along(point):
        return (point[0] - xc) * cosine + (point[1] - yc) * sine

    across = [along(point) for point in array.positions]
    extent = max(across) - min(across)
    return [along(point) / extent for point in points]


def segment_current(u, kind, size):
    if kind == "linear":
        return 1 + size * u
    return 1 + size * (2 * u) ** 2


def linearity(transfer):
    """Endpoint INL at every code and DNL at every step, in LSB, signed."""
    top = len(transfer) - 1
    lsb = (transfer[-1] - transfer[0]) / top
    inl = [(current - transfer[0]) / lsb - code for code, current in enumerate(transfer)]
    dnl = [(after - before) / lsb - 1 for before, after in zip(transfer, transfer[1:])]
    return inl, dnl


def case(array, units, kind, angle, sign):
    """INL and DNL in LSB (DNL index 0 is step 1), the gain error as a fraction, unit currents in segments."""
    design = array.design
    size = sign * GRADIENTS[kind]
    currents = {name: sum(segment_current(u, kind, size) for u in coordinates(array, points, angle))
                for name, points in units.items()}
    transfer = [sum(currents[name] for name in design.on(code)) for code in range(design.top + 1)]
    inl, dnl = linearity(transfer)
    active = [name for name in design.order if name != REFERENCE]
    unit_mean = sum(currents[name] for name in active) / sum(len(units[name]) for name in active)
    gain = unit_mean / (currents[REFERENCE] / len(units[REFERENCE])) - 1
    return Case(inl, dnl, gain, currents)


def worst(values):
    """The (value, *where) of largest magnitude, the first of those within rounding of it."""
    values = list(values)
    largest = max(abs(value[0]) for value in values)
    # Take the first of equal values, since rounding alone would pick among them at random.
    return next(value for value in values if abs(value[0]) >= largest - ROUNDING)


# STUDY

@dataclass
class Row:
    placement: str
    kind: str
    inl: tuple
    dnl: tuple
    gain: tuple


def study(array):
    rows = []
    for placement in PLACEMENTS:
        units = array.units if placement == "common centroid" else plain_rows(array)
        for kind in GRADIENTS:
            inl, dnl, gain = [], [], []
            for angle in ANGLES:
                for sign in SIGNS:
                    found = case(array, units, kind, angle, sign)
                    inl += [(value, angle, sign, code) for code, value in enumerate(found.inl)]
                    dnl += [(value, angle, sign, step) for step, value in enumerate(found.dnl, start=1)]
                    gain.append((found.gain, angle, sign))
            rows.append(Row(placement, kind, worst(inl), worst(dnl), worst(gain)))
    return rows


def unit_errors(array):
    """Each unit's largest relative current error in the drawn placement under the linear gradient."""
    errors = {name: [] for name in array.design.order}
    for angle in ANGLES:
        for sign in SIGNS:
            found = case(array, array.units, "linear", angle, sign)
            for name, current in found.currents.items():
                errors[name].append((current / len(array.units[name]) - 1, angle, sign))
    return {name: worst(values) for name, values in errors.items()}


# PRINT

def figure(value, digits, where, scale=1):
    """A magnitude times scale with the place where it occurs, or 0 and any place where it is rounding."""
    if abs(value) < ROUNDING:
        return ["0"] + ["any"] * len(where)
    return [f"{scale * abs(value):.{digits}f}"] + [str(part) for part in where]


def short(name):
    return "reference" if name == REFERENCE else name.removeprefix("CASCODE_SOURCE").removeprefix("_")


def tables(arrays):
    lines = [f"GDS read: {', '.join(array.path for array in arrays)}"]
    for array in arrays:
        design = array.design
        lines += ["", f"{design.name}, codes 0 to {design.top}, worst over the angles "
                      f"{', '.join(map(str, ANGLES[:-1]))} and {ANGLES[-1]} degrees and both signs", "",
                  "| Placement | Gradient | INL (LSB) | Angle (deg) | Code | DNL (LSB) | Angle (deg) | Step "
                  "| Gain error (%) | Angle (deg) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in study(array):
            cells = [row.placement, f"{row.kind} {100 * GRADIENTS[row.kind]:g} %"]
            cells += figure(row.inl[0], 6, (row.inl[1], row.inl[3]))
            cells += figure(row.dnl[0], 6, (row.dnl[1], row.dnl[3]))
            cells += figure(row.gain[0], 4, (row.gain[1],), 100)
            lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Unit centroids in the GDS, and each unit's largest current error under the linear 1 % gradient "
                  "in the common-centroid placement", "",
              "| Array | Unit | Segments | Offset x (um) | Offset y (um) | Current error (%) | Angle (deg) |",
              "|---|---|---|---|---|---|---|"]
    for array in arrays:
        for name, error in unit_errors(array).items():
            x, y = array.offsets[name]
            cells = [array.design.name, short(name), str(len(array.units[name])), check.signed(x), check.signed(y)]
            lines.append("| " + " | ".join(cells + figure(error[0], 4, (error[1],), 100)) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Systematic INL and DNL of the current-source arrays "
                                                 "under linear and quadratic gradients.")
    parser.add_argument("--gds9", default=GDS9, help=f"the csdac9 array, {GDS9} by default")
    parser.add_argument("--gds6", default=GDS6, help=f"the csdac6s array, {GDS6} by default")
    arguments = parser.parse_args(argv)
    try:
        arrays = [read_array(CSDAC9, arguments.gds9), read_array(CSDAC6S, arguments.gds6)]
        lines = tables(arrays)
    except (check.LayoutCheckError, GradientError) as error:
        print(f"gradients: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
