import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dc_post  # noqa: E402
from cusplace.dem import loop  # noqa: E402


def spectrum(error):
    """Power per bin in dB of an LSB squared, Hann window, scaled as loop.inband_power sums it."""
    count = len(error)
    window = np.hanning(count + 1)[:count]
    power = 2 * np.abs(np.fft.rfft((error - error.mean()) * window)) ** 2 / (count * (window ** 2).sum())
    return 10 * np.log10(np.maximum(power, 1e-30))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectra of the two DAC errors of one sample, written as a PNG.")
    parser.add_argument("currents", help="the dc wrdata file of the sample, dc_outp.txt of its dem run")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    values = dc_post.figures(dc_post.read_currents(arguments.currents))
    units = [values[f"unit{unit}_ua"] for unit in range(1, loop.UNITS + 1)]
    stream = loop.codes()
    kept = slice(len(stream) - loop.SAMPLES, None)
    frequency = np.arange(loop.SAMPLES // 2 + 1) / loop.SAMPLES
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for name, bits in (("fixed thermometer selection", loop.thermometer(stream)), ("tree encoder", loop.tree(stream))):
        error = loop.dac_error(stream, bits, units)[kept]
        axes.semilogx(frequency[1:], spectrum(error)[1:], linewidth=0.7, label=name)
    axes.axvline(1 / (2 * loop.OSR), color="black", linewidth=0.8, linestyle="--", label="band edge, OSR 16")
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("DAC error power per bin, dB of LSB^2")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}: in-band gain {loop.inband_gain_db(units):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
