import sys

from wrdata import BenchError, post, read_run

TAIL_CURRENT = 20e-6
# Junction leakage at 125 C adds a few nA to the drains, far inside this.
TAIL_TOLERANCE = 0.02
LEAST_POINTS = 3
FILE_NAME = "diffpair.txt"
COLUMNS = ["v-sweep", "i(vdp)", "i(vdn)"]


def offset(rows):
    """VINP - VINN in V where I(DP) = I(DN), interpolated at the one rising crossing of the sweep."""
    if len(rows) < LEAST_POINTS:
        raise BenchError(f"the sweep holds {len(rows)} points, fewer than {LEAST_POINTS}")
    inputs = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BenchError("the input difference does not rise at every step of the sweep")
    for difference, positive, negative in rows:
        if not (positive > 0 and negative > 0):
            raise BenchError(f"a drain carries no current at {difference * 1e3:.4g} mV "
                             f"(I(DP) {positive * 1e6:.4g} uA, I(DN) {negative * 1e6:.4g} uA)")
        if abs(positive + negative - TAIL_CURRENT) > TAIL_TOLERANCE * TAIL_CURRENT:
            raise BenchError(f"the drains carry {(positive + negative) * 1e6:.4g} uA together at {difference * 1e3:.4g} mV, "
                             f"not the tail's {TAIL_CURRENT * 1e6:g} uA")
    gaps = [positive - negative for _, positive, negative in rows]
    falling = [index for index in range(1, len(rows)) if gaps[index - 1] >= 0 > gaps[index]]
    if falling:
        raise BenchError(f"I(DP) - I(DN) falls through zero near {inputs[falling[0]] * 1e3:.4g} mV, "
                         "so DP does not follow INP")
    rising = [index for index in range(1, len(rows)) if gaps[index - 1] < 0 <= gaps[index]]
    if not rising:
        raise BenchError(f"I(DP) and I(DN) do not cross between {inputs[0] * 1e3:.4g} mV and {inputs[-1] * 1e3:.4g} mV")
    if len(rising) > 1:
        raise BenchError(f"I(DP) and I(DN) cross {len(rising)} times in the sweep, not once")
    index = rising[0]
    before, after = gaps[index - 1], gaps[index]
    return inputs[index - 1] + (inputs[index] - inputs[index - 1]) * before / (before - after)


def figures(path):
    """The signed input offset and its absolute value, in mV."""
    value = offset(read_run(path, COLUMNS)) * 1e3
    return {"offset_mv": value, "offset_abs_mv": abs(value)}


def main(argv):
    return post(argv, FILE_NAME, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
