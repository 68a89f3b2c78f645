import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import BenchError, post, read_run  # noqa: E402

LOAD = 10e3
LSB = 2.5e-6 * LOAD
BAND = 0.5 * LSB
FILE_NAME = "settle_out.txt"
UNARY = ["t1", "t2", "t3", "t4", "t5", "t6", "t7"]
BINARY = ["l0", "l1", "l2"]
UNARY_WEIGHT = 8
COLUMNS = ["time", "v(outp)", "v(outn)"] + [f"v({name})" for name in UNARY + BINARY]
# The deck's schedule: step k starts its edge at FIRST + k x HOLD and holds its code until the next edge.
FIRST = 20e-9
HOLD = 0.4e-6
STEPS = [(31, 32), (32, 31), (31, 0), (0, 63), (63, 0)]
# 31 to 0 only links the carry steps to the full-scale steps, and no row judges it.
JUDGED = [(0, 63), (63, 0), (31, 32), (32, 31)]
# The last tenth of each hold must hold still, so that its end is the final value.
SETTLED_SPAN = 0.1
SETTLED_BAND = 0.05 * LSB
# Each output must move by the code's change within this part of it, in the right sense.
STEP_TOLERANCE = 0.5
FEWEST_POINTS = 100
# ngspice writes its times to ten digits, so an edge or the end of the run may sit this far off.
TIME_TOLERANCE = 1e-15


def step_start(step):
    """The time in s at which the deck starts the edge of step."""
    return FIRST + STEPS.index(step) * HOLD


def name(step):
    return f"t_{step[0]}_to_{step[1]}_ns"


def code_at(row, high):
    """The code on the inputs of one row, each input high above half of high."""
    on = [voltage > high / 2 for voltage in row[3:]]
    unary, binary = on[:len(UNARY)], on[len(UNARY):]
    count = sum(unary)
    if unary != [True] * count + [False] * (len(UNARY) - count):
        raise BenchError(f"T1 to T7 at {row[0] * 1e9:g} ns are not in thermometer order")
    return UNARY_WEIGHT * count + sum(1 << bit for bit, high_bit in enumerate(binary) if high_bit)


def settling(window, column, start):
    """Seconds from start until the output in column enters and stays within BAND of its value at the
    end of window."""
    final = window[-1][column]
    end = window[-1][0]
    tail = [row[column] for row in window if row[0] >= end - SETTLED_SPAN * (end - start)]
    if max(abs(value - final) for value in tail) > SETTLED_BAND:
        raise BenchError(f"{COLUMNS[column]} has not settled by {end * 1e9:g} ns")
    errors = [row[column] - final for row in window]
    outside = [index for index, error in enumerate(errors) if abs(error) > BAND]
    if not outside:
        return 0.0
    last = outside[-1]
    edge = BAND if errors[last] > 0 else -BAND
    fraction = (errors[last] - edge) / (errors[last] - errors[last + 1])
    crossing = window[last][0] + fraction * (window[last + 1][0] - window[last][0])
    return crossing - start


def settle_times(rows):
    """Settling time of each step in s, the later of OUTP and OUTN."""
    times = [row[0] for row in rows]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise BenchError("the times do not rise from row to row")
    end = FIRST + len(STEPS) * HOLD
    if times[0] > FIRST or times[-1] < end - TIME_TOLERANCE:
        raise BenchError(f"the data run from {times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns, not over the "
                         f"schedule from {FIRST * 1e9:g} ns to {end * 1e9:g} ns")
    high = max(max(row[3:]) for row in rows)
    if not high > 0:
        raise BenchError("the inputs never leave 0 V")
    found = {}
    for origin, destination in STEPS:
        step = f"the step from {origin} to {destination}"
        start = step_start((origin, destination))
        window = [row for row in rows if start - TIME_TOLERANCE <= row[0] <= start + HOLD + TIME_TOLERANCE]
        if len(window) < FEWEST_POINTS:
            raise BenchError(f"the hold of {step} holds {len(window)} points, fewer than {FEWEST_POINTS}")
        before = max((row for row in rows if row[0] <= start + TIME_TOLERANCE), key=lambda row: row[0])
        codes = code_at(before, high), code_at(window[-1], high)
        if codes != (origin, destination):
            raise BenchError(f"the inputs step from code {codes[0]} to code {codes[1]} at {start * 1e9:g} ns, "
                             f"where the schedule has {step}")
        times = []
        for column, sense in ((1, 1), (2, -1)):
            moved = window[-1][column] - before[column]
            expected = sense * (destination - origin) * LSB
            if not 1 - STEP_TOLERANCE <= moved / expected <= 1 + STEP_TOLERANCE:
                raise BenchError(f"{COLUMNS[column]} moves by {moved * 1e3:.4g} mV at {step}, where the code "
                                 f"asks for {expected * 1e3:.4g} mV")
            times.append(settling(window, column, start))
        found[(origin, destination)] = max(times)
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
