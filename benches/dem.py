import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import dc_post  # noqa: E402
from cusplace.dem.loop import LoopError, inband_gain_db  # noqa: E402
from wrdata import BenchError, post  # noqa: E402


def figures(path):
    """In-band gain of the tree encoder over thermometer selection, from the dc bench's unit currents."""
    values = dc_post.figures(dc_post.read_currents(path))
    units = [values[f"unit{unit}_ua"] for unit in range(1, 9)]
    try:
        return {"inband_gain_db": inband_gain_db(units)}
    except LoopError as error:
        raise BenchError(str(error)) from None


def main(argv):
    return post(argv, dc_post.FILE_NAME, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
