import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .codes import CodeError, read_codes
from .encoder import BLOCKS

UNITS = 8
COLUMNS = (["cycle", "x"] + [f"c{unit}" for unit in range(1, UNITS + 1)]
           + [f"s{block}" for block in BLOCKS] + [f"r{block}" for block in BLOCKS])
RATIO_TOLERANCE = 1.0
RATIO_CYCLES = 10_000


class TraceError(Exception):
    pass


@dataclass
class Trace:
    x: np.ndarray
    c: np.ndarray
    s: np.ndarray
    r: np.ndarray

    @property
    def cycles(self):
        return len(self.x)


@dataclass
class Result:
    equation: str
    block: str
    passed: bool
    text: str

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        return f"{self.equation:<5} {self.block:<4} {verdict}  {self.text}"


# TRACE

def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise TraceError(f"trace {path} is empty")
    header = lines[0].split()
    if sorted(header) != sorted(COLUMNS):
        raise TraceError(f"trace {path} does not start with the header of the encoder testbench")
    order = [header.index(name) for name in COLUMNS]
    rows = []
    end = None
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("error:"):
            raise TraceError(f"the testbench stopped at line {number} of {path}: {line[6:].strip()}")
        if end is not None:
            raise TraceError(f"line {number} of {path} follows the end line")
        fields = line.split()
        if len(fields) == 3 and fields[0] == "end" and fields[2] == "cycles":
            try:
                end = int(fields[1])
            except ValueError:
                raise TraceError(f"line {number} of {path} is a garbled end line: {line!r}") from None
            continue
        if len(fields) != len(COLUMNS):
            raise TraceError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}: {line!r}")
        try:
            values = [int(field) for field in fields]
        except ValueError:
            raise TraceError(f"line {number} of {path} holds a field that is not an integer: {line!r}") from None
        rows.append([values[index] for index in order])
    if end is None:
        raise TraceError(f"trace {path} is cut: it has no end line")
    if end != len(rows):
        raise TraceError(f"trace {path} ends with {end} cycles but holds {len(rows)}")
    if not rows:
        raise TraceError(f"trace {path} holds no cycles")
    table = np.array(rows, dtype=np.int64)
    if not np.array_equal(table[:, 0], np.arange(len(rows))):
        raise TraceError(f"trace {path} does not number its cycles from 0 without a gap")
    limits = [("x", 1, 2, 0, UNITS), ("c", 2, 2 + UNITS, 0, 1),
              ("s", 2 + UNITS, 2 + UNITS + len(BLOCKS), -1, 1),
              ("r", 2 + UNITS + len(BLOCKS), len(COLUMNS), 0, 1)]
    for name, first, last, low, high in limits:
        block = table[:, first:last]
        if block.min() < low or block.max() > high:
            row = int(np.argwhere((block < low) | (block > high))[0][0])
            raise TraceError(f"cycle {row} of {path} holds a value of {name} outside {low} to {high}")
    x, c, s, r, _ = np.split(table[:, 1:], [1, 1 + UNITS, 1 + UNITS + len(BLOCKS), len(COLUMNS) - 1], axis=1)
    return Trace(x[:, 0], c, s, r)


# BLOCKS OF THE TREE

def span(block):
    first, last = (int(unit) for unit in block.split("-"))
    return first - 1, last


def block_signals(trace, block):
    """Input, top half and bottom half of a block, read from the unit bits."""
    first, last = span(block)
    middle = (first + last) // 2
    top = trace.c[:, first:middle].sum(axis=1)
    bottom = trace.c[:, middle:last].sum(axis=1)
    entry = trace.x if block == BLOCKS[0] else top + bottom
    return entry, top, bottom


# EQUATIONS

def equation_13(trace):
    misses = np.flatnonzero(trace.c.sum(axis=1) != trace.x)
    text = f"c1 + ... + c8 equals x in {trace.cycles - len(misses)} of {trace.cycles} cycles"
    if len(misses):
        text += f", first miss at cycle {misses[0]}"
    return Result("(13)", "all", not len(misses), text)


def equation_4(trace, block):
    index = BLOCKS.index(block)
    entry, top, bottom = block_signals(trace, block)
    s = trace.s[:, index]
    good = (top - bottom == s) & (top + bottom == entry) & ((entry % 2 == 1) == (s != 0))
    misses = np.flatnonzero(~good)
    text = f"s agrees with the input and the two halves in {trace.cycles - len(misses)} of {trace.cycles} cycles"
    if len(misses):
        text += f", first miss at cycle {misses[0]}"
    return Result("(4)", block, not len(misses), text)


def running_sum(trace, block):
    return np.cumsum(trace.s[:, BLOCKS.index(block)])


def equation_6(trace, block):
    total = running_sum(trace, block)
    low, high = int(total.min()), int(total.max())
    misses = np.flatnonzero(np.abs(total) > 1)
    text = f"running sum of s from {low:+d} to {high:+d}"
    if len(misses):
        text += f", first past +/-1 at cycle {misses[0]}"
    return Result("(6)", block, not len(misses), text)


def sign_rule(trace, block, judge_ratio):
    """At zero running sum and odd input, s takes the sign of r, and is +1 half the time."""
    index = BLOCKS.index(block)
    entry, _, _ = block_signals(trace, block)
    before = np.concatenate(([0], running_sum(trace, block)[:-1]))
    chosen = (before == 0) & (entry % 2 == 1)
    count = int(chosen.sum())
    s = trace.s[chosen, index]
    wanted = np.where(trace.r[chosen, index] == 1, 1, -1)
    against = int((s != wanted).sum())
    passed = against == 0
    text = f"{count} cycles at zero sum with odd input, s takes the sign of r in {count - against}"
    if count:
        ratio = 100.0 * (s == 1).sum() / count
        text += f", +1 in {ratio:.2f} %"
        if judge_ratio:
            if count < RATIO_CYCLES:
                passed = False
                text += f", too few cycles to judge the ratio (fewer than {RATIO_CYCLES})"
            elif abs(ratio - 50.0) > RATIO_TOLERANCE:
                passed = False
                text += f", outside 50 % +/- {RATIO_TOLERANCE:g} %"
        else:
            text += " (ratio printed, not judged)"
    elif judge_ratio:
        passed = False
        text += ", no cycle to judge the ratio on"
    return Result("sign", block, passed, text)


def check(trace, judge_ratio=False, codes=None):
    results = [equation_13(trace)]
    if codes is not None:
        same = len(codes) == trace.cycles and np.array_equal(np.asarray(codes), trace.x)
        results.append(Result("codes", "all", same,
                              f"x follows the {len(codes)} codes of the code file" if same
                              else f"x differs from the {len(codes)} codes of the code file"))
    for block in BLOCKS:
        results.append(equation_4(trace, block))
    for block in BLOCKS:
        results.append(equation_6(trace, block))
    for block in BLOCKS:
        results.append(sign_rule(trace, block, judge_ratio))
    return results


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusplace.dem.check",
                                     description="Check an encoder trace against equations (4), (6) and (13).")
    parser.add_argument("trace")
    parser.add_argument("--codes", help="code file that drove the testbench")
    parser.add_argument("--ratio", action="store_true",
                        help=f"judge the +1 ratio at zero sum, 50 %% +/- {RATIO_TOLERANCE:g} %%")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
        codes = read_codes(arguments.codes) if arguments.codes else None
    except (TraceError, CodeError) as error:
        print(f"error: {error}")
        print("ENCODER FAIL: the trace can't be judged")
        return 2
    print(f"trace {arguments.trace}: {trace.cycles} cycles")
    results = check(trace, arguments.ratio, codes)
    for result in results:
        print(result.line())
    misses = sum(not result.passed for result in results)
    print(f"ENCODER FAIL: {misses} {'miss' if misses == 1 else 'misses'}" if misses else "ENCODER PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
