import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import BenchError, post, read_run  # noqa: E402

CODES = 16
VREFL = 0.5
VREFH = 1.5
LSB = (VREFH - VREFL) / CODES
BAND = 0.5 * LSB
FILE_NAME = "settle_out.txt"
COLUMNS = ["time", "v(out)", "v(b0)", "v(b1)", "v(b2)", "v(b3)"]
# The deck's schedule: step k starts its edge at (k + 1) x HOLD and holds its code until the next edge.
HOLD = 100e-9
STEPS = [(0, 15), (15, 0), (0, 7), (7, 8), (8, 7)]
# 0 to 7 only brings the code to 7 for the mid-scale carry, and no row judges it.
JUDGED = [(0, 15), (15, 0), (7, 8), (8, 7)]
FEWEST_POINTS = 100
# ngspice writes its times to ten digits, so an edge or the end of the run may sit this far off.
TIME_TOLERANCE = 1e-15


def level(code):
    """The ideal level of OUT at code in V."""
    return VREFL + code * (VREFH - VREFL) / CODES


def step_start(step):
    """The time in s at which the deck starts the edge of step."""
    return (STEPS.index(step) + 1) * HOLD


def name(step):
    return f"t_{step[0]}_to_{step[1]}_ns"


def code_at(row, high):
    """The code on the bits of one row, each bit high above half of high."""
    return sum(1 << bit for bit, voltage in enumerate(row[2:]) if voltage > high / 2)


def settling(window, destination, start):
    """Seconds from start until OUT enters and stays within BAND of the destination's level, or None where the
    last row of window is still outside."""
    target = level(destination)
    errors = [row[1] - target for row in window]
    if abs(errors[-1]) > BAND:
        return None
    outside = [index for index, error in enumerate(errors) if abs(error) > BAND]
    if not outside:
        return 0.0
    last = outside[-1]
    edge = BAND if errors[last] > 0 else -BAND
    fraction = (errors[last] - edge) / (errors[last] - errors[last + 1])
    crossing = window[last][0] + fraction * (window[last + 1][0] - window[last][0])
    return crossing - start


def settle_times(rows):
    """Settling time of each step in s, the whole hold for a step that has not settled by its next edge."""
    if len(rows) < FEWEST_POINTS:
        raise BenchError(f"the run holds {len(rows)} points, fewer than {FEWEST_POINTS}")
    times = [row[0] for row in rows]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise BenchError("the times do not rise from row to row")
    for origin, destination in STEPS:
        start = step_start((origin, destination))
        if not times[0] - TIME_TOLERANCE <= start <= times[-1] + TIME_TOLERANCE:
            raise BenchError(f"the edge of step {origin} to {destination} at {start * 1e9:g} ns is not in the data "
                             f"({times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns)")
    end = (len(STEPS) + 1) * HOLD
    if times[-1] < end - TIME_TOLERANCE:
        raise BenchError(f"the data end at {times[-1] * 1e9:g} ns, before the last hold ends at {end * 1e9:g} ns")
    high = max(max(row[2:]) for row in rows)
    if not high > 0:
        raise BenchError("the bits never leave 0 V")
    found = {}
    for origin, destination in STEPS:
        step = f"step {origin} to {destination}"
        start = step_start((origin, destination))
        end = start + HOLD
        window = [row for row in rows if start - TIME_TOLERANCE <= row[0] <= end + TIME_TOLERANCE]
        if len(window) < FEWEST_POINTS:
            raise BenchError(f"the hold of {step} holds {len(window)} points, fewer than {FEWEST_POINTS}")
        before = code_at(max((row for row in rows if row[0] <= start + TIME_TOLERANCE), key=lambda row: row[0]), high)
        after = code_at(window[-1], high)
        if (before, after) != (origin, destination):
            raise BenchError(f"the bits step from code {before} to code {after} at {start * 1e9:g} ns, "
                             f"where the schedule has {step}")
        time = settling(window, destination, start)
        if time is None:
            print(f"settle_post: {step} has not settled within 0.5 LSB of {level(destination):.6g} V by "
                  f"{end * 1e9:g} ns, so its time is the whole hold", file=sys.stderr)
            time = HOLD
        found[(origin, destination)] = time
    return found


def figures(rows):
    """The worst judged settling time and every step's time, in ns."""
    found = settle_times(rows)
    values = {"t_settle_ns": 1e9 * max(found[step] for step in JUDGED)}
    values.update({name(step): 1e9 * found[step] for step in STEPS})
    return values


def main(argv):
    return post(argv, FILE_NAME, lambda path: figures(read_run(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
