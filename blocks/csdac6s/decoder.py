import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .sizing import BINARY, UNARY, UNARY_SEGMENTS

CODES = UNARY_SEGMENTS * (UNARY + 1)
OUTPUTS = [f"t{index}" for index in range(1, UNARY + 1)] + [f"l{bit}" for bit in range(BINARY)]
COLUMNS = ["code"] + OUTPUTS
LISTED = 8


class TraceError(Exception):
    pass


@dataclass
class Result:
    kind: str
    mismatches: int
    text: str

    @property
    def passed(self):
        return self.mismatches == 0

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        return f"{self.kind:<7} {verdict}  {self.text}"


# MODEL

def model(code):
    """T1 to T7, then L0 to L2, at a code from 0 to 63."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    msb = code // UNARY_SEGMENTS
    unary = tuple(int(msb >= index) for index in range(1, UNARY + 1))
    binary = tuple((code >> bit) & 1 for bit in range(BINARY))
    return unary + binary


def weighted_sum(outputs):
    unary, binary = outputs[:UNARY], outputs[UNARY:]
    return UNARY_SEGMENTS * sum(unary) + sum(value << bit for bit, value in enumerate(binary))


# TRACE

def read_trace(path):
    """Rows of (code, outputs) in the order of the trace."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise TraceError(f"trace {path} is empty")
    if lines[0].split() != COLUMNS:
        raise TraceError(f"trace {path} does not start with the header {' '.join(COLUMNS)!r}: {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}: {line!r}")
        try:
            code, *outputs = (int(field) for field in fields)
        except ValueError:
            raise TraceError(f"line {number} of {path} holds a field that is not an integer: {line!r}") from None
        if not 0 <= code < CODES:
            raise TraceError(f"line {number} of {path} holds code {code}, outside 0 to {CODES - 1}")
        if any(value not in (0, 1) for value in outputs):
            raise TraceError(f"line {number} of {path} holds an output that is not 0 or 1: {line!r}")
        rows.append((code, tuple(outputs)))
    if not rows:
        raise TraceError(f"trace {path} holds no codes")
    return rows


# CHECKS

def listing(items):
    shown = ", ".join(str(item) for item in items[:LISTED])
    return shown + (f" and {len(items) - LISTED} more" if len(items) > LISTED else "")


def codes_once(rows):
    seen = Counter(code for code, _ in rows)
    missing = [code for code in range(CODES) if code not in seen]
    repeated = sorted(code for code, count in seen.items() if count > 1)
    text = f"{CODES - len(missing)} of {CODES} codes present"
    if missing:
        text += f", missing {listing(missing)}"
    text += f", repeated {listing(repeated)}" if repeated else ", none repeated"
    return Result("codes", len(missing) + len(repeated), text)


def outputs_match(rows):
    misses = []
    for code, outputs in rows:
        wrong = [name for name, value, wanted in zip(OUTPUTS, outputs, model(code)) if value != wanted]
        if wrong:
            misses.append(f"{' '.join(wrong)} at code {code}")
    text = f"outputs equal the model in {len(rows) - len(misses)} of {len(rows)} lines"
    if misses:
        text += f", wrong {listing(misses)}"
    return Result("model", len(misses), text)


def sums_match(rows):
    misses = [f"{weighted_sum(outputs)} at code {code}" for code, outputs in rows if weighted_sum(outputs) != code]
    text = f"8 (t1 + ... + t7) + l0 + 2 l1 + 4 l2 equals the code in {len(rows) - len(misses)} of {len(rows)} lines"
    if misses:
        text += f", sum {listing(misses)}"
    return Result("sum", len(misses), text)


def check(rows):
    return [codes_once(rows), outputs_match(rows), sums_match(rows)]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.csdac6s.decoder",
                                     description="Check a segment decoder trace against the model.")
    parser.add_argument("trace")
    arguments = parser.parse_args(argv)
    try:
        rows = read_trace(arguments.trace)
    except TraceError as error:
        print(f"error: {error}")
        print("DECODER FAIL: the trace can't be judged")
        return 2
    print(f"trace {arguments.trace}: {len(rows)} lines")
    results = check(rows)
    for result in results:
        print(result.line())
    mismatches = sum(result.mismatches for result in results)
    if mismatches:
        print(f"DECODER FAIL: {mismatches} {'mismatch' if mismatches == 1 else 'mismatches'}")
        return 1
    print("DECODER PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
