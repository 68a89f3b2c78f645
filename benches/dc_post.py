import sys

from wrdata import BenchError, post, read_codes

CODES = 9
FILE_NAME = "dc_outp.txt"


def read_currents(path):
    """I(OUTP) in A for codes 0 to 8 from the deck's wrdata file."""
    return read_codes(path, ["code", "outp"], CODES)


def figures(currents):
    """Full scale, endpoint INL, DNL, unit currents and their spread, in uA, LSB and percent."""
    if len(currents) != CODES:
        raise BenchError(f"{len(currents)} codes given, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"the transfer does not rise from code 0 to code 8 ({currents[0]:.4g} A to {currents[-1]:.4g} A)")
    inl = max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))
    steps = [after - before for before, after in zip(currents, currents[1:])]
    dnl = max(abs(step / lsb - 1) for step in steps)
    spread = 100 * (max(steps) - min(steps)) / (sum(steps) / len(steps))
    values = {"full_scale_ua": currents[-1] * 1e6, "inl_lsb": inl, "dnl_lsb": dnl, "unit_spread_pct": spread}
    values |= {f"unit{index}_ua": step * 1e6 for index, step in enumerate(steps, start=1)}
    return values


def main(argv):
    return post(argv, FILE_NAME, lambda path: figures(read_currents(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
