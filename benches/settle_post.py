import sys

from wrdata import BenchError, post, read_run

LOAD = 10e3
LSB = 10e-6 * LOAD
FILE_NAME = "settle_out.txt"
# Edges closer than this to the end of the run leave no final value to settle to.
SHORTEST_WINDOW = 1e-6
# The last tenth of each window must hold still, so that its end is the final value.
SETTLED_SPAN = 0.1
SETTLED_BAND = 0.05
# A window ends where the next edge's input leaves its level by this part of the swing, since on
# the extracted netlist the next edge moves the output before its input crosses half way.
EDGE_START = 0.01


def edges(times, drive):
    """Each crossing of half the code input's swing, as (crossing time, time the input left its level)."""
    low, high = min(drive), max(drive)
    middle = (low + high) / 2
    still = EDGE_START * (high - low)
    found = []
    for index in range(1, len(times)):
        before, after = drive[index - 1] - middle, drive[index] - middle
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
            left = low if after >= 0 else high
            start = index - 1
            while start > 0 and abs(drive[start] - left) > still:
                start -= 1
            found.append((crossing, times[start]))
    return found


def settling(times, output, start, end):
    """Seconds from start until output stays within 0.5 LSB of its value at end."""
    window = [(time, value) for time, value in zip(times, output) if start <= time <= end]
    if len(window) < 10:
        raise BenchError(f"the window from {start * 1e9:.0f} ns holds {len(window)} points")
    final = window[-1][1]
    tail = [value for time, value in window if time >= end - SETTLED_SPAN * (end - start)]
    if max(abs(value - final) for value in tail) > SETTLED_BAND * LSB:
        raise BenchError(f"the output has not settled by {end * 1e9:.0f} ns")
    outside = [time for time, value in window if abs(value - final) > 0.5 * LSB]
    return (outside[-1] - start) if outside else 0.0


def settle_time(rows):
    times = [row[0] for row in rows]
    found = edges(times, [row[3] for row in rows])
    if len(found) < 2:
        raise BenchError(f"the code input has {len(found)} edges, not a rise and a fall")
    worst = 0.0
    ends = [left for _, left in found[1:]] + [times[-1]]
    for (start, _), end in zip(found, ends):
        if end - start < SHORTEST_WINDOW:
            raise BenchError(f"the edge at {start * 1e9:.0f} ns leaves too little time to settle")
        for column in (1, 2):
            output = [row[column] for row in rows]
            step = abs(output[min(range(len(times)), key=lambda index: abs(times[index] - end))] -
                       output[min(range(len(times)), key=lambda index: abs(times[index] - start))])
            if step < 4 * LSB:
                raise BenchError(f"the output moves by {step * 1e3:.0f} mV at the edge at {start * 1e9:.0f} ns, not full scale")
            worst = max(worst, settling(times, output, start, end))
    return worst


def main(argv):
    return post(argv, FILE_NAME, lambda path: {"t_settle_ns": 1e9 * settle_time(read_run(path, ["time", "v(outp)", "v(outn)", "v(d)"]))})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
