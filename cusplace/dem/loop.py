import numpy as np

from .encoder import Encoder
from .modulator import LEVELS, second_order, sine

OSR = 16
SAMPLES = 2 ** 14
SETTLE = 1024
SINE_CYCLES = 67
SINE_DBFS = -6.0
UNITS = LEVELS - 1
# Units equal to this fraction of an LSB leave no error to measure
EQUAL = 1e-9


class LoopError(ValueError):
    pass


# CODE STREAM

def codes(samples=SAMPLES, settle=SETTLE, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    """The modulator's codes from reset, with the sine on a whole number of cycles of the kept samples."""
    signal = sine(samples, cycles, dbfs)
    return second_order(np.concatenate((signal[samples - settle:], signal)))


# SELECTIONS

def thermometer(stream):
    """Code k turns on units 1 to k."""
    stream = np.asarray(stream)
    return (np.arange(1, UNITS + 1)[None, :] <= stream[:, None]).astype(np.int8)


def tree(stream):
    """The mismatch-shaping tree encoder's bits, from reset."""
    encoder = Encoder()
    return np.array([encoder.cycle(int(code)).c for code in stream], dtype=np.int8)


def random_selection(stream, seed=1):
    """Code k turns on k units drawn afresh each sample, a scrambler with no shaping."""
    generator = np.random.default_rng(seed)
    bits = np.zeros((len(stream), UNITS), dtype=np.int8)
    for row, code in enumerate(stream):
        bits[row, generator.permutation(UNITS)[:code]] = 1
    return bits


# DAC ERROR

def check_units(units):
    units = np.asarray(units, dtype=float)
    if units.shape != (UNITS,):
        raise LoopError(f"{units.size} unit currents given, not {UNITS}")
    if not np.all(np.isfinite(units)) or not np.all(units > 0):
        raise LoopError("every unit current must be a positive number")
    return units


def dac_error(stream, bits, units):
    """Output minus the line through the DAC's own code 0 and code 8 outputs, in LSB."""
    units = check_units(units)
    step = units.sum() / UNITS
    return (bits @ units - np.asarray(stream) * step) / step


# IN-BAND POWER

def inband_power(values, osr=OSR):
    """Power in bins 1 to N / (2 osr) of a Hann-windowed record, scaled so that a sine of amplitude A gives A^2 / 2.

    The mean is taken out first, since a constant offset is no error of a converter.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 4 * osr or not np.all(np.isfinite(values)):
        raise LoopError("the record is too short or holds a value that is not finite")
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    return 2 * spectrum[1:count // (2 * osr) + 1].sum() / (count * (window ** 2).sum())


def inband_gain_db(units, osr=OSR, stream=None):
    """In-band error of fixed thermometer selection over that of the tree encoder, in dB."""
    units = check_units(units)
    stream = codes() if stream is None else np.asarray(stream)
    kept = slice(len(stream) - SAMPLES, None)
    fixed = dac_error(stream, thermometer(stream), units)[kept]
    if np.abs(fixed).max() < EQUAL:
        raise LoopError("the units are equal, so the DAC has no error and the gain is undefined")
    shaped = dac_error(stream, tree(stream), units)[kept]
    return 10 * np.log10(inband_power(fixed, osr) / inband_power(shaped, osr))
