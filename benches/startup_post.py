import sys

from wrdata import BenchError, post, read_run

FULL_SCALE = 80e-6
CODE = 8
FILE_NAME = "startup_outp.txt"
# The last tenth of the run must hold still, so that its end is the final value.
SETTLED_SPAN = 0.1
SETTLED_BAND = 0.05


def start_time(rows):
    """Seconds from the start of IREF's edge until I(OUTP) stays within 0.5 LSB of its final value."""
    if len(rows) < 10:
        raise BenchError(f"the run holds {len(rows)} time points")
    times = [row[0] for row in rows]
    output = [row[1] for row in rows]
    reference = [abs(row[2]) for row in rows]
    final = output[-1]
    if abs(final - FULL_SCALE) > 0.1 * FULL_SCALE:
        raise BenchError(f"I(OUTP) ends at {final * 1e6:.3g} uA, not near the full scale of {FULL_SCALE * 1e6:g} uA")
    lsb = final / CODE
    tail = [value for time, value in zip(times, output) if time >= times[-1] * (1 - SETTLED_SPAN)]
    if max(abs(value - final) for value in tail) > SETTLED_BAND * lsb:
        raise BenchError("I(OUTP) still moves in the last tenth of the run")
    peak = max(reference)
    edge = next((time for time, value in zip(times, reference) if value > 0.01 * peak), None)
    if edge is None or not peak > 0:
        raise BenchError("IREF never rises")
    outside = [index for index, value in enumerate(output) if abs(value - final) > 0.5 * lsb]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(rows):
        raise BenchError("I(OUTP) is outside 0.5 LSB at the end of the run")
    # Interpolate the crossing into the band.
    before, after = abs(output[last] - final), abs(output[last + 1] - final)
    fraction = (before - 0.5 * lsb) / (before - after) if before != after else 0.0
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return max(0.0, crossing - edge)


def main(argv):
    return post(argv, FILE_NAME, lambda path: {"t_start_ns": 1e9 * start_time(read_run(path, ["time", "i(voutp)", "i(viref)"]))})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
