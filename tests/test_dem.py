import numpy as np
import pytest

import dem
from cusplace.dem import loop
from cusplace.dem.modulator import level
from test_encoder import simulate

SEED = 20261223
SIGMA = 0.006


def monte_carlo_units(seed=SEED):
    return 10.0 * (1 + SIGMA * np.random.default_rng(seed).standard_normal(loop.UNITS))


def tone(bin_number, amplitude, count=loop.SAMPLES):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count)


@pytest.fixture(scope="module")
def stream():
    return loop.codes()


# IN-BAND MEASURE

def test_sine_in_band_gives_half_its_square():
    power = loop.inband_power(tone(100, 0.3))
    assert 10 * np.log10(power / (0.3 ** 2 / 2)) == pytest.approx(0.0, abs=0.1)


def test_sine_out_of_band_gives_60_db_less():
    assert loop.inband_power(tone(1000, 0.3)) <= 1e-6 * 0.3 ** 2 / 2


@pytest.mark.parametrize("bin_number, inside", [(510, True), (514, False)])
def test_sine_either_side_of_the_band_edge(bin_number, inside):
    # The band ends at bin 16384 / 32 = 512, and a Hann window spreads a bin-centred sine over three bins.
    power = loop.inband_power(tone(bin_number, 0.3))
    if inside:
        assert power == pytest.approx(0.3 ** 2 / 2, rel=0.025)
    else:
        assert power <= 1e-6 * 0.3 ** 2 / 2


def test_short_or_broken_record_fails():
    with pytest.raises(loop.LoopError):
        loop.inband_power(np.ones(10))
    with pytest.raises(loop.LoopError):
        loop.inband_power(np.array([0.0, np.nan] * 100))


# LOOP AGAINST THEORY

def test_quantization_noise_matches_the_second_order_formula(stream):
    kept = stream[-loop.SAMPLES:]
    signal = tone(loop.SINE_CYCLES, 10 ** (loop.SINE_DBFS / 20))
    # The loop delays the input by two samples, so the error is the output against the delayed sine.
    error = level(kept) - np.roll(signal, 2)
    measured = loop.inband_power(error)
    # Step 0.25 of full scale, noise step^2 / 12 shaped by (1 - z^-1)^2: pi^4 / (5 OSR^5) of it in band.
    expected = (0.25 ** 2 / 12) * np.pi ** 4 / (5 * loop.OSR ** 5)
    assert 10 * np.log10(measured / expected) == pytest.approx(0.0, abs=3.0)


def test_loop_stays_stable(stream):
    longest, run = 0, 0
    for code in stream:
        run = run + 1 if code in (0, 8) else 0
        longest = max(longest, run)
    assert longest <= 3
    assert stream.min() >= 0 and stream.max() <= 8


# DAC ERROR

def test_end_points_carry_no_error():
    units = monte_carlo_units()
    for stream in (np.array([0, 8, 0, 8]), np.array([8, 8, 0])):
        for bits in (loop.thermometer(stream), loop.tree(stream)):
            assert np.abs(loop.dac_error(stream, bits, units)).max() < 1e-12


def test_thermometer_error_is_the_static_inl():
    units = np.array([10.5] + [10.0] * 7)
    # Unit 1 is 0.5 of a 10 uA unit high; the end-point LSB is 10.0625 uA.
    error = loop.dac_error(np.array([1]), loop.thermometer(np.array([1])), units)
    assert error[0] == pytest.approx(10.5 / 10.0625 - 1)


# ENCODER IN THE LOOP

def test_tree_selection_is_the_rtl(tmp_path, stream):
    trace = simulate(tmp_path, stream)
    lines = trace.read_text().splitlines()
    icarus = np.array([[int(field) for field in line.split()[2:10]] for line in lines[1:-1]], dtype=np.int8)
    assert icarus.shape == (len(stream), loop.UNITS)
    model = loop.tree(stream)
    differing = np.flatnonzero((icarus != model).any(axis=1))
    assert not len(differing), f"Icarus and the model differ first at cycle {differing[0]}"


# SHAPING ORDER

def test_encoder_shapes_first_order_and_random_selection_does_not(stream):
    # First-order shaping puts in-band power near OSR^-3, so doubling OSR takes 7 to 11 dB off.
    # A random selection is white, and doubling OSR halves its in-band power.
    units = monte_carlo_units()
    kept = slice(len(stream) - loop.SAMPLES, None)
    shaped = loop.dac_error(stream, loop.tree(stream), units)[kept]
    white = loop.dac_error(stream, loop.random_selection(stream), units)[kept]
    shaped_drop = 10 * np.log10(loop.inband_power(shaped, 16) / loop.inband_power(shaped, 32))
    white_drop = 10 * np.log10(loop.inband_power(white, 16) / loop.inband_power(white, 32))
    assert 7.0 <= shaped_drop <= 11.0
    assert 2.0 <= white_drop <= 4.0


# BENCH

def write_transfer(path, units):
    currents = np.concatenate(([0.0], np.cumsum(units))) * 1e-6
    lines = ["code            outp"] + [f" {code:.8e}  {current:.8e}" for code, current in enumerate(currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bench_prints_the_gain(tmp_path, capsys):
    units = monte_carlo_units()
    assert dem.main(["dem.py", str(write_transfer(tmp_path / "dc_outp.txt", units))]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("inband_gain_db = ")
    assert float(printed.split("=")[1]) == pytest.approx(loop.inband_gain_db(units), abs=1e-4)


def test_ideal_units_give_no_figure(tmp_path, capsys):
    assert dem.main(["dem.py", str(write_transfer(tmp_path / "dc_outp.txt", [10.0] * 8))]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "units are equal" in captured.err


def test_missing_or_garbled_currents_fail(tmp_path, capsys):
    assert dem.main(["dem.py", str(tmp_path / "none.txt")]) == 1
    garbled = write_transfer(tmp_path / "dc_outp.txt", monte_carlo_units())
    garbled.write_text(garbled.read_text().replace("e-05", "x-05", 1))
    assert dem.main(["dem.py", str(garbled)]) == 1
    assert capsys.readouterr().out == ""


def test_bench_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write_transfer(tmp_path / "dc_outp.txt", monte_carlo_units())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dem.main(["dem.py"]) == 0
    assert capsys.readouterr().out.startswith("inband_gain_db = ")


def test_empty_signoff_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dem.main(["dem.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "missing" in captured.err


# SPREAD OVER DRAWS

def test_gain_spread_over_1000_draws(stream, figure):
    # The plan's behavioural estimate put about one sample in five below 15 dB.
    kept = slice(len(stream) - loop.SAMPLES, None)
    fixed_bits, tree_bits = loop.thermometer(stream), loop.tree(stream)
    generator = np.random.default_rng(1)
    gains = []
    for _ in range(1000):
        units = 1 + SIGMA * generator.standard_normal(loop.UNITS)
        fixed = loop.inband_power(loop.dac_error(stream, fixed_bits, units)[kept])
        shaped = loop.inband_power(loop.dac_error(stream, tree_bits, units)[kept])
        gains.append(10 * np.log10(fixed / shaped))
    below = np.mean(np.array(gains) < 15)
    figure(f"dem loop, 1000 draws of 0.6 % units: {100 * below:.1f} % below 15 dB, median {np.median(gains):.1f} dB")
    assert 0.08 <= below <= 0.25
