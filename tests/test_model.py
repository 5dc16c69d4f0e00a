"""The behavioural model: its search against the planner's, the ramp histogram and the spectrum."""

import json
import math

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, mapping, model, planner
from seacdac.errors import SeacdacError
from test_plots import assert_png

DESIGN = ROOT / "design" / "sar10.toml"
PAPER_9 = [1, 2, 4, 8, 16, 16, 32, 64, 128, 256]
SMALL_RAMP = 1 << 16
PLOTS = ("model_transfer.png", "model_dnl.png", "model_spectrum.png")


def design_converter(changed=None, **options):
    bits, steps = mapping.table(DESIGN)
    weights = mapping.nominal(steps)
    labels = {step.label: step.bit for step in steps}
    for label, value in (changed or {}).items():
        weights[labels[label]] = value
    return model.converter(bits, steps, weights, **options)


def linearity_of(converter, samples=SMALL_RAMP):
    histogram = model.ramp(converter, samples)
    return histogram, *model.linearity(histogram.counts)


# The search

def test_the_search_without_noise_is_the_planners():
    bits, steps = planner.arrange(PAPER_9 + [512])
    drawn = planner.draw(steps, bits, planner.nominal(steps), 0.02, draws=8, seed=3)
    inputs = np.random.default_rng(4).uniform(-2, 1030, 5000)
    for row in drawn:
        analog = row[np.argsort([step.bit for step in steps])]
        converter = model.converter(bits, steps, analog)
        words, codes, _ = converter.convert(inputs)
        sums, _, _ = mapping.convert(words, analog, bits, steps)
        expected = planner.search(row[None, :], inputs[None, :])[0]
        assert np.array_equal(sums, expected)
        assert np.array_equal(codes, planner._codes(expected, 1 << bits))


def test_an_offset_moves_every_comparison():
    converter = design_converter(offset=1.0)
    assert list(converter.convert([0.5, 130.5, 1022.5, 1023.5])[1]) == [1, 131, 1023, 1023]
    converter = design_converter(offset=-0.25)
    assert list(converter.convert([0.2, 130.2, 130.25])[1]) == [0, 129, 130]


def test_noise_is_drawn_from_the_seed():
    converter = design_converter(noise=0.5)
    first = model.ramp(converter, 1 << 14, np.random.default_rng(7)).counts
    again = model.ramp(converter, 1 << 14, np.random.default_rng(7)).counts
    other = model.ramp(converter, 1 << 14, np.random.default_rng(8)).counts
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    with pytest.raises(SeacdacError, match="noise needs a random generator"):
        converter.convert([1.0])


# Missing codes, against the planner's walk

@pytest.mark.parametrize("weights, changed, missing", [
    (PAPER_9[:4] + PAPER_9[5:], {"128": 134}, "128-133, 384-389"),
    ([1 << bit for bit in range(10)], {"128": 134}, "128-133, 384-389, 640-645, 896-901"),
    (PAPER_9 + [512], {"512": 529}, "528"),
    (PAPER_9 + [512], {"16": 15, "16r": 17}, ", ".join(str(code) for code in range(31, 1023, 32))),
    (PAPER_9 + [512], {"16": 17, "16r": 15}, ""),
])
def test_the_models_missing_codes_are_the_planners(weights, changed, missing):
    bits, steps = planner.arrange(weights)
    analog = mapping.nominal(steps)
    for label, value in changed.items():
        analog[next(step.bit for step in steps if step.label == label)] = value
    converter = model.converter(bits, steps, analog)
    found = model.ramp(converter, 64 << bits).missing
    assert planner.ranges(found) == missing
    assert np.array_equal(found, planner.missing_codes(converter.search_weights, bits))


def test_mismatch_draws_miss_the_same_codes_on_the_ramp_and_in_the_walk():
    bits, steps = planner.arrange(PAPER_9 + [512])
    drawn = planner.draw(steps, bits, planner.nominal(steps), 0.02, draws=20, seed=1)
    lost = 0
    for row in drawn:
        converter = model.converter(bits, steps, row[np.argsort([step.bit for step in steps])])
        walked = planner.missing_codes(row, bits)
        assert np.array_equal(model.ramp(converter, 1 << 20).missing, walked)
        lost += len(walked)
    assert lost > 0


# DNL and INL

def test_the_dnl_shows_a_one_code_gap_and_none_just_inside_the_limit():
    histogram, dnl, inl = linearity_of(design_converter({"512": 529}))
    assert list(histogram.missing) == [528]
    assert dnl[528 - 1] == -1 and dnl[527 - 1] == pytest.approx(1, abs=0.01)
    assert np.abs(np.delete(dnl, [526, 527])).max() < 0.01
    assert inl[528 - 1] == pytest.approx(1, abs=0.02) and inl[0] == 0

    histogram, dnl, _ = linearity_of(design_converter({"512": 528}))
    assert not len(histogram.missing) and np.abs(dnl).max() < 0.01


def test_dnl_and_inl_of_known_counts():
    counts = np.full(16, 100)
    counts[5], counts[6] = 0, 200
    dnl, inl = model.linearity(counts)
    assert list(dnl) == [0, 0, 0, 0, -1, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert list(inl) == [0, 0, 0, 0, 0, -1, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_the_end_codes_are_left_out_of_the_dnl():
    counts = np.full(16, 100)
    counts[0], counts[15] = 5000, 0
    dnl, inl = model.linearity(counts)
    assert not dnl.any() and not inl.any()


def test_a_ramp_with_no_inner_sample_is_refused():
    with pytest.raises(SeacdacError, match="no sample into the codes between the two end codes"):
        model.linearity([10, 0, 0, 10])


@pytest.mark.parametrize("values, least, greatest, worst", [
    ([0.2, -0.7, 0.5, 0.9], (-0.7, 2), (0.9, 4), (0.9, 4)),
    ([0.9, 0.5, -0.7, 0.2], (-0.7, 3), (0.9, 1), (0.9, 1)),
    ([-0.9, 0.5, 0.7, 0.2], (-0.9, 1), (0.7, 3), (-0.9, 1)),
    ([0.2, 0.7, 0.5, -0.9], (-0.9, 4), (0.7, 2), (-0.9, 4)),
    ([0.5, -0.5, 0.5, -0.5], (-0.5, 2), (0.5, 1), (0.5, 1)),
])
def test_the_least_greatest_and_worst_values_in_both_orders(values, least, greatest, worst):
    assert model.extremes(values, 1) == (*least, *greatest)
    assert model.worst(values, 1) == worst


@pytest.mark.parametrize("sixteen, redundant, code", [(15.6, 16.6, 31), (16.6, 15.6, 32)])
def test_the_worst_dnl_follows_the_unequal_sixteens_in_both_orders(sixteen, redundant, code):
    _, dnl, _ = linearity_of(design_converter({"16": sixteen, "16r": redundant}), 1 << 18)
    value, found = model.worst(dnl, 1)
    assert found == code and value == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("sixteen, redundant, code", [(15.6, 16.6, 31), (16.6, 15.6, 32)])
def test_the_plot_data_centres_on_the_worst_dnl_in_both_orders(sixteen, redundant, code):
    result = model.run(design_converter({"16": sixteen, "16r": redundant}), 1 << 18, 1024)
    data = model.plot_data(result)
    assert data.worst_dnl_code == code
    assert np.array_equal(data.transitions, result.ramp.transitions())
    assert (data.ramp_start, data.ramp_stop, data.ramp_samples) == (-4.0, 1028.0, 1 << 18)
    assert data.dnl_extremes == model.extremes(result.dnl, 1) and data.inl_extremes == model.extremes(result.inl, 1)


# Spectrum

@pytest.mark.parametrize("weights, bits", [(PAPER_9 + [512], 10), (PAPER_9, 9)])
def test_the_enob_of_an_ideal_quantizer(weights, bits):
    bits, steps = planner.arrange(weights)
    converter = model.converter(bits, steps)
    result = model.run(converter, 64 << bits, 1 << 13)
    assert abs(result.spectrum.enob - bits) < 0.05

    # Second calculation: the ideal quantizer by floor, and the SINAD of 6.02 N + 1.76 dB at full scale.
    level = model.level_lsb(bits, model.AMPLITUDE_DBFS)
    values = model.sine(bits, 1 << 13, model.default_cycles(1 << 13), level)
    ideal = np.clip(np.floor(values), 0, (1 << bits) - 1)
    assert np.array_equal(converter.convert(values)[1], ideal)
    sinad = 6.02 * bits + 1.76 + model.AMPLITUDE_DBFS
    assert abs(model.spectrum(ideal, model.default_cycles(1 << 13), bits).sinad_db - sinad) < 0.05 * 6.02


def test_the_spectrum_of_a_pure_tone_with_two_spurs_in_both_orders():
    length, cycles = 1024, 101
    phase = 2 * np.pi * np.arange(length) / length
    for low, high, spur in ((0.5, 0.25, 202), (0.25, 0.5, 303)):
        codes = 512 + 400 * np.sin(cycles * phase) + low * np.sin(2 * cycles * phase) + high * np.sin(3 * cycles * phase)
        figures = model.spectrum(codes, cycles, 10)
        assert figures.spur_bin == spur and figures.amplitude == pytest.approx(400)
        assert figures.sfdr_db == pytest.approx(20 * math.log10(400 / 0.5))
        assert figures.sinad_db == pytest.approx(10 * math.log10(400 ** 2 / (0.5 ** 2 + 0.25 ** 2)))


def test_codes_without_a_sine_are_refused():
    phase = 2 * np.pi * 101 * np.arange(1024) / 1024
    with pytest.raises(SeacdacError, match="no sine of 1 LSB or more in bin 101"):
        model.spectrum(512 + 0.99 * np.sin(phase), 101, 10)
    assert model.spectrum(512 + 1.01 * np.sin(phase) + 0.01 * np.sin(3 * phase), 101, 10).amplitude > 1


@pytest.mark.parametrize("length, cycles, amplitude, message", [
    (1000, 101, 500, "power of two of 64 or more, not 1000"),
    (32, 5, 500, "power of two of 64 or more, not 32"),
    (1024, 100, 500, "odd number of cycles under 512"),
    (1024, 513, 500, "odd number of cycles under 512"),
    (1024, 101, 512.001, "at most 512 LSB"),
    (1024, 101, 0, "above 0"),
])
def test_a_garbled_sine_is_refused(length, cycles, amplitude, message):
    with pytest.raises(SeacdacError, match=message):
        model.sine(10, length, cycles, amplitude)


def test_a_sine_at_the_limits_is_taken():
    assert model.sine(10, 64, 31, 512).max() <= 1024
    assert len(model.sine(10, 1024, 511, 1)) == 1024
    assert model.level_lsb(10, 0.0) == 512 and model.level_lsb(9, -20.0) == pytest.approx(25.6)


# Garbled models

@pytest.mark.parametrize("options, message", [
    ({"noise": -0.1}, "the noise must be a sigma of 0 LSB or more"),
    ({"noise": float("nan")}, "the noise must be"),
    ({"offset": float("inf")}, "the offset must be a finite number"),
    ({"analog": np.ones(10)}, "the analog weights must be 11 positive numbers"),
    ({"calibrated": np.r_[np.ones(10), 0.0]}, "the calibrated weights must be 11 positive numbers"),
])
def test_a_garbled_converter_is_refused(options, message):
    bits, steps = mapping.table(DESIGN)
    with pytest.raises(SeacdacError, match=message):
        model.converter(bits, steps, **options)


def test_a_ramp_of_too_few_samples_is_refused():
    converter = design_converter()
    model.ramp(converter, 16 << 10)
    with pytest.raises(SeacdacError, match="at least 16 a code, 16384 for 10 bits, not 16383"):
        model.ramp(converter, (16 << 10) - 1)


# Command

def test_the_model_command_reports_and_plots(capsys, tmp_path):
    words = ["model", "--design", str(DESIGN), "--ramp-samples", str(SMALL_RAMP), "--fft-length", "4096",
             "--plots", str(tmp_path)]
    assert cli.main(words) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "missing codes on the ramp: none" in lines
    assert "missing codes by the planner's walk: none" in lines
    assert lines[-4].startswith("sine: 4096 samples, 409 cycles")
    for name in PLOTS:
        assert_png(tmp_path / name)
        assert f"plot written to {tmp_path / name}" in lines


def test_the_model_with_uncalibrated_weights_is_not_walked(capsys, tmp_path):
    bits, steps = mapping.table(DESIGN)
    analog = tmp_path / "analog.json"
    analog.write_text(json.dumps({step.label: step.weight for step in steps} | {"128": 134}))
    nominal = tmp_path / "nominal.json"
    nominal.write_text(mapping.weights_text(mapping.nominal(steps), steps))
    words = ["model", "--design", str(DESIGN), "--weights", str(analog), "--mapping-weights", str(nominal),
             "--ramp-samples", str(SMALL_RAMP), "--fft-length", "1024", "--plots", str(tmp_path)]
    assert cli.main(words) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("missing codes by the planner's walk: not walked") for line in lines)
    assert "   8    128    134.0000    128.0000" in lines


@pytest.mark.parametrize("options, message", [
    (["--fft-length", "1000"], "power of two"),
    (["--ramp-samples", "100"], "at least 16 a code"),
    (["--noise", "-1"], "the noise must be"),
    (["--weights", "none.json"], "cannot read the weights"),
    (["--cycles", "8"], "odd number of cycles"),
    (["--level", "0.1"], "the sine's level must be 0 dBFS or less, not 0.1"),
    (["--mapping-weights", "none.json"], "cannot read the weights"),
])
def test_a_garbled_model_command_fails_and_draws_nothing(capsys, tmp_path, options, message):
    words = ["model", "--design", str(DESIGN), "--ramp-samples", str(SMALL_RAMP), "--plots", str(tmp_path / "plots")]
    assert cli.main(words + [option.replace("none.json", str(tmp_path / "none.json")) for option in options]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
