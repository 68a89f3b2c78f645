import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ("csdac9", "strdac16", "csdac6s")
RUNS = ("nominal", "mismatch")


def configuration(design="csdac9"):
    if design not in DESIGNS:
        raise CrossingError(f"no crossings of {design!r}: use {', '.join(DESIGNS)}")
    return ROOT / "signoff" / f"{design}_crossings.toml"


class CrossingError(Exception):
    pass


def crossings(path=None):
    """Names of the corners that the crossings file adds to the specification's."""
    path = path or configuration()
    try:
        return [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingError(f"{path} can't be read: {error}") from None


def limits(design="csdac9"):
    """Each row's figure, min, max and unit, from the configuration and the locked limits it includes."""
    rows = {}
    for name in (f"{design}.limits.toml", f"{design}.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            # A row judged on a statistic over samples has no worst single value.
            if "statistic" not in row:
                rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""),
                                     "samples" in row)
    return rows


def closeness(value, low, high):
    """How near a value comes to its limits, as a fraction of each limit; larger is worse."""
    sides = []
    if high is not None:
        sides.append((value - high) / abs(high))
    if low is not None:
        sides.append((low - value) / abs(low))
    if not sides:
        raise CrossingError("a row without a limit has no worst value")
    return max(sides)


def printed(path):
    """The name = number lines of a post script's log."""
    values = {}
    for line in path.read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if not equals:
            raise CrossingError(f"{path} holds a line that is not name = number: {line!r}")
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise CrossingError(f"{path} holds a line that is not name = number: {line!r}") from None
    return values


def worst(folder, names, design="csdac9"):
    """The worst value of each row at each crossing, over the runs of a signoff sim folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CrossingError(f"{spec} is missing: run the crossings first")
    found = {}
    rows = limits(design)
    plain = {figure for figure, _, _, _, sampled in rows.values() if not sampled}
    for row, (figure, low, high, unit, sampled) in rows.items():
        bench, _, name = figure.partition(".")
        for run in sorted((spec / bench).glob("*")) if (spec / bench).is_dir() else []:
            corner, _, sample = run.name.partition("_sample_")
            log = run / "post.log"
            if corner not in names or not log.is_file() or (sample and not sampled):
                continue
            if sampled and not sample and figure in plain:
                continue
            # A row over samples, run here without mismatch, is kept apart from its own figure.
            label = row if sample or not sampled else f"{row}, no mismatch"
            values = printed(log)
            if name not in values:
                raise CrossingError(f"{log} does not print {name}")
            value = values[name]
            key = (label, corner)
            if key not in found or closeness(value, low, high) > found[key][0]:
                found[key] = (closeness(value, low, high), value, unit)
    return {key: (value, unit) for key, (_, value, unit) in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the crossing runs into one table.")
    parser.add_argument("folder", nargs="?", help="build/crossings, holding nominal/ and mismatch/")
    parser.add_argument("csv", nargs="?", help="where to write crossing,row,value,unit")
    parser.add_argument("--names", action="store_true", help="print the crossings' names with commas and stop")
    parser.add_argument("--design", default="csdac9", help=f"one of {', '.join(DESIGNS)}")
    arguments = parser.parse_args(argv)
    design = arguments.design
    try:
        names = crossings(configuration(design))
        if arguments.names:
            print(",".join(names))
            return 0
        if not (arguments.folder and arguments.csv):
            raise CrossingError("give the folder of the runs and the csv to write")
        values = {}
        for run in RUNS:
            if design == "csdac9" or (Path(arguments.folder) / run).is_dir():
                values |= worst(Path(arguments.folder) / run, names, design)
        if not values:
            raise CrossingError(f"{arguments.folder} holds no run of {design}")
        by_hand = hand_currents(names) if design == "strdac16" else {}
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    order = list(limits(design))
    rows = sorted({row for row, _ in values}, key=lambda label: (order.index(label.split(",")[0]), label))
    with open(arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "row", "value", "unit"])
        for row in rows:
            for name in names:
                if (row, name) in values:
                    writer.writerow([name, row.split(",")[0], f"{values[(row, name)][0]:.6g}", values[(row, name)][1]])
    print("| Row | " + " | ".join(names) + " | Limit |")
    print("|---" * (len(names) + 2) + "|")
    bounds = limits(design)
    for row in rows:
        _, low, high, unit, _ = bounds[row.split(",")[0]]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        cells = [f"{values[(row, name)][0]:.4g}" if (row, name) in values else "not run" for name in names]
        print(f"| {row} | " + " | ".join(cells) + f" | {'at least ' if high is None else 'at most ' if low is None else ''}{limit} {unit} |")
    if by_hand:
        _, low, high, unit, _ = bounds["string_current"]
        print("| string_current by hand, with the kit's coefficients | "
              + " | ".join(f"{by_hand[name]:.4g}" for name in names) + f" | {low:g} to {high:g} {unit} |")
    return 0


def hand_currents(names, design="strdac16", sizing_path=None):
    """The string current in uA at each crossing by the sizing's hand equations, with the body's temperature
    coefficient that ngspice drops (design review N3)."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from blocks.csdac9.sizing import SizingError
    from blocks.strdac16 import sizing

    built = Path(sizing_path or ROOT / "build" / "strdac16" / "sizing.json")
    if not built.is_file():
        raise CrossingError(f"{built} is missing: run make strdac16 first")
    try:
        unit = json.loads(built.read_text())["unit"]
        corners = {corner["name"]: corner for corner in tomllib.loads(configuration(design).read_text())["corner"]}
        kit = sizing.read_kit()
        return {name: 1e6 * sizing.string_current(kit, unit, sizing.UNITS, corners[name].get("res", "nom"),
                                                  float(corners[name]["temp"]), True) for name in names}
    except (SizingError, KeyError, ValueError, TypeError) as error:
        raise CrossingError(f"the hand calculation of the string current failed: {error!r}") from None


if __name__ == "__main__":
    sys.exit(main())
