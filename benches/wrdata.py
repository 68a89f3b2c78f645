import math
from pathlib import Path


class BenchError(ValueError):
    pass


def read_blocks(path, header):
    """The numeric rows of an ngspice wrdata file, one block per header line (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    blocks = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words == header:
            blocks.append([])
            continue
        if not blocks:
            raise BenchError(f"{path} does not start with the header '{' '.join(header)}'")
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not {len(header)} numbers") from None
        if not all(map(math.isfinite, row)):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        blocks[-1].append(row)
    if not blocks:
        raise BenchError(f"{path} is empty")
    return blocks
