import numpy as np

LEVELS = 9


def sine(samples, cycles, amplitude_dbfs):
    """A sine of whole cycles in the record, so that it falls in the centre of a bin."""
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def second_order(signal, levels=LEVELS):
    """Codes of a second-order delta-sigma modulator with a multi-level quantizer.

    Two delaying integrators with the DAC fed back into both (the second with a gain
    of two) give STF = z^-2 and NTF = (1 - z^-1)^2. The signal is in units of full
    scale, -1 to +1, and code k stands for the level 2 k / (levels - 1) - 1.
    """
    step = 2.0 / (levels - 1)
    first = 0.0
    second = 0.0
    codes = np.empty(len(signal), dtype=np.int64)
    for n, value in enumerate(signal):
        code = int(np.clip(np.rint((second + 1.0) / step), 0, levels - 1))
        level = code * step - 1.0
        codes[n] = code
        second += first - 2.0 * level
        first += value - level
    return codes


def level(codes, levels=LEVELS):
    return 2.0 * np.asarray(codes) / (levels - 1) - 1.0

