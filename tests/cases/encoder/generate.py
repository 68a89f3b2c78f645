import numpy as np

from pathlib import Path

from cusplace.dem.codes import write_codes
from cusplace.dem.modulator import second_order, sine

HERE = Path(__file__).parent
HOLD = 64
RAMP_REPEATS = 64
RANDOM_CODES = 200_000
RANDOM_SEED = 20261222
SINE_SAMPLES = 2 ** 14
SINE_CYCLES = 67
SINE_DBFS = -6.0


def cases():
    triangle = list(range(9)) + list(range(7, 0, -1))
    yield "ramp", triangle * RAMP_REPEATS, f"codes 0 up to 8 and back, {RAMP_REPEATS} times"
    held = [code for code in range(9) for _ in range(HOLD)]
    yield "held", held, f"each code from 0 to 8 held for {HOLD} cycles"
    random = np.random.default_rng(RANDOM_SEED).integers(0, 9, RANDOM_CODES)
    yield "random", random, f"{RANDOM_CODES} codes drawn evenly from 0 to 8, numpy seed {RANDOM_SEED}"
    signal = sine(SINE_SAMPLES, SINE_CYCLES, SINE_DBFS)
    yield ("deltasigma", second_order(signal),
           f"second-order nine-level delta-sigma modulator on a {SINE_DBFS:g} dBFS sine of "
           f"{SINE_CYCLES} cycles in {SINE_SAMPLES} samples (OSR 16 puts it in band)")


def main():
    for name, codes, about in cases():
        write_codes(HERE / f"{name}.codes", codes,
                    f"{about}\nwritten by tests/cases/encoder/generate.py")


if __name__ == "__main__":
    main()
