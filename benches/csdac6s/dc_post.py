import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import BenchError, post, read_codes  # noqa: E402

CODES = 64
BINARY = 3
UNARY = 7
UNARY_WEIGHT = 8
STATES = 1 + BINARY + UNARY
# dc.sp writes the eleven states and codes.sp all 64 codes, each run in a folder of its own.
STATES_FILE = "dc_states.txt"
CODES_FILE = "dc_codes.txt"
STATES_COLUMNS = ["state", "outp"]
CODES_COLUMNS = ["code", "outp"]


def read_states(path):
    """I(OUTP) in A with every unit off, with L0, L1 and L2 alone, and with T1 to Tm on for m = 1 to 7."""
    return read_codes(path, STATES_COLUMNS, STATES)


def read_transfer(path):
    """I(OUTP) in A at codes 0 to 63."""
    return read_codes(path, CODES_COLUMNS, CODES)


def transfer(states):
    """I(OUTP) in A at codes 0 to 63, built from the eleven states.

    Code 8 m + b is T1 to Tm on with the bits of b, and each binary unit adds its current alone
    above the state with every unit off.
    """
    if len(states) != STATES:
        raise BenchError(f"{len(states)} states given, not {STATES}")
    off = states[0]
    binary = [states[1 + bit] - off for bit in range(BINARY)]
    unary = [off] + list(states[1 + BINARY:])
    return [unary[code // UNARY_WEIGHT] + sum(binary[bit] for bit in range(BINARY) if code >> bit & 1)
            for code in range(CODES)]


def figures(currents):
    """Full scale and unit currents in uA, endpoint INL and DNL in LSB, the worst of 64 codes and 63 steps."""
    if len(currents) != CODES:
        raise BenchError(f"{len(currents)} codes given, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"the transfer does not rise from code 0 to code {CODES - 1} "
                         f"({currents[0]:.4g} A to {currents[-1]:.4g} A)")
    inl = max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))
    dnl = max(abs((after - before) / lsb - 1) for before, after in zip(currents, currents[1:]))
    values = {"full_scale_ua": currents[-1] * 1e6, "inl_lsb": inl, "dnl_lsb": dnl}
    values |= {f"l{bit}_ua": (currents[1 << bit] - currents[0]) * 1e6 for bit in range(BINARY)}
    values |= {f"t{unit}_ua": (currents[UNARY_WEIGHT * unit] - currents[UNARY_WEIGHT * (unit - 1)]) * 1e6
               for unit in range(1, UNARY + 1)}
    return values


def measure(folder):
    if not folder.is_dir():
        raise BenchError(f"{folder} is missing")
    found = [name for name in (STATES_FILE, CODES_FILE) if (folder / name).is_file()]
    if not found:
        raise BenchError(f"{folder} holds neither {STATES_FILE} nor {CODES_FILE}")
    if len(found) > 1:
        raise BenchError(f"{folder} holds both {STATES_FILE} and {CODES_FILE}, so it is not one run")
    if found[0] == STATES_FILE:
        return figures(transfer(read_states(folder / STATES_FILE)))
    return figures(read_transfer(folder / CODES_FILE))


def main(argv):
    return post(argv, None, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
