"""The hand estimate of the offset sigma, its cross-check with the 40-sample run, and the reader of a signoff run."""

import math
import statistics

import pytest

from ngspice_run import ROOT
from seacdac import design
from seacdac.errors import SeacdacError
from seacdac.offset import estimate, read_run

# Pair coefficients of the model card: 8.2 and 12 mV um for one device, times sqrt(2).
NFET_PAIR = 11.6
PFET_PAIR = 12.0 * math.sqrt(2)

# Gain at tt from the decision bench:
# signoff sim signoff/sar_core.toml decision --schematic --corner tt
GAIN_TT = 5.44


def table(input_area=80.0, load_area=100.0, latch_area=30.0):
    return {"device": {
        "input": {"w": input_area, "l": 1.0},
        "load": {"w": load_area / 10.0, "l": 10.0},
        "latch_input": {"w": latch_area, "l": 1.0},
    }}


def test_shares():
    shares = estimate(table(), 4.0, NFET_PAIR, PFET_PAIR)
    assert shares["input"] == pytest.approx(11.6 / math.sqrt(80))
    assert shares["load"] == pytest.approx(PFET_PAIR / 10.0 / 4.0)
    assert shares["latch_input"] == pytest.approx(11.6 / math.sqrt(30) / 4.0)
    assert shares["total"] == pytest.approx(math.hypot(shares["input"], shares["load"], shares["latch_input"]))


def test_smallest_positive_gain():
    assert estimate(table(), 1e-9, NFET_PAIR, PFET_PAIR)["total"] > 1e6


@pytest.mark.parametrize("gain", [0.0, -4.0, float("nan"), "4"])
def test_bad_gain_fails(gain):
    with pytest.raises(SeacdacError, match="preamplifier gain"):
        estimate(table(), gain, NFET_PAIR, PFET_PAIR)


def test_missing_device_fails():
    broken = table()
    del broken["device"]["load"]
    with pytest.raises(SeacdacError, match="no device load"):
        estimate(broken, 4.0, NFET_PAIR, PFET_PAIR)


def test_garbled_size_fails():
    broken = table()
    broken["device"]["latch_input"]["w"] = "thirty"
    with pytest.raises(SeacdacError, match="latch_input.w"):
        estimate(broken, 4.0, NFET_PAIR, PFET_PAIR)


def test_zero_coefficient_fails():
    with pytest.raises(SeacdacError, match="pfet pair coefficient"):
        estimate(table(), 4.0, NFET_PAIR, 0.0)


def read_samples(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no first line naming the run")
    return [float(line) for line in lines[1:]]


def test_estimate_agrees_with_forty_samples():
    """The estimate of the committed design within a factor of 1.4 of the run's sigma."""
    shares = estimate(design.load(ROOT / "design" / "sar10.toml"), GAIN_TT, NFET_PAIR, PFET_PAIR)
    samples = read_samples(ROOT / "tests" / "fixtures" / "offset_tt_40.txt")
    assert len(samples) == 40
    ratio = statistics.stdev(samples) / shares["total"]
    assert 1 / 1.4 < ratio < 1.4


HEADER = "row,where,value,unit,netlist"


def fixture_samples():
    return read_samples(ROOT / "tests" / "fixtures" / "offset_tt_40.txt")


def signoff_folder(folder, samples, sigma=None, header=HEADER, row=None, logs=None):
    """A folder laid out as signoff sim leaves an offset run: values.csv and a run.log a sample."""
    sigma = statistics.stdev(samples) if sigma is None else sigma
    row = row or f'offset_sigma,"tt, sigma of {len(samples)} samples",{sigma!r},mV,layout'
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(f"{header}\nother_row,\"tt\",1.5,uA,layout\n{row}\n")
    for index, value in enumerate(samples, start=1):
        sample = folder / "offset" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        log = logs(index, value) if logs else f"Doing analysis at TEMP = 27\nvos_mv = {value:g}\nhysteresis_mv = 0\n"
        (sample / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("relative", [2e-6, -2e-6])
def test_sigma_just_past_the_agreement_with_values_csv_fails(tmp_path, relative):
    samples = fixture_samples()
    sigma = statistics.stdev(samples)
    read_run(signoff_folder(tmp_path / "near", samples, sigma * (1 + relative / 4)))
    with pytest.raises(SeacdacError, match="the samples give sigma"):
        read_run(signoff_folder(tmp_path / "far", samples, sigma * (1 + relative)))


@pytest.mark.parametrize("column", ["row", "where", "value", "unit", "netlist"])
def test_missing_column_fails(tmp_path, column):
    samples = fixture_samples()
    header = HEADER.replace(column, "something")
    with pytest.raises(SeacdacError, match=f"no column {column}"):
        read_run(signoff_folder(tmp_path / "spec", samples, header=header))


@pytest.mark.parametrize("row, message", [
    ('offset_sigma,"tt, sigma of 40 samples",1.7o,mV,layout', "unparsed value '1.7o'"),
    ('offset_sigma,"tt, sigma of 40 samples",,mV,layout', "unparsed value ''"),
    ('offset_sigma,"tt, sigma of 40 samples",nan,mV,layout', "not a finite number"),
    ('offset_sigma,"tt, sigma of 40 samples",1.7,mV', "wrong number of fields"),
    ('offset_sigma,"tt, sigma of 40 samples",1.7,mV,layout,more', "wrong number of fields"),
    ('offset_sigma,"tt, 40 samples",1.7,mV,layout', "not at a corner's sigma of samples"),
    ('offset_sigma,"tt, sigma of 40 samples",1.7,V,layout', "in 'V', not in mV"),
    ('offset_sigma,"tt, sigma of 40 samples",1.7,mV,nokit', "on the netlist 'nokit'"),
    ('offset_sigma,"tt, sigma of 1 samples",1.7,mV,layout', "1 samples are too few"),
    ('offset_mean,"tt, sigma of 40 samples",1.7,mV,layout', "0 rows offset_sigma"),
])
def test_garbled_values_row_fails(tmp_path, row, message):
    with pytest.raises(SeacdacError, match=message):
        read_run(signoff_folder(tmp_path / "spec", fixture_samples(), row=row))


def test_two_sigma_rows_fail(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    values = folder / "values.csv"
    values.write_text(values.read_text() + values.read_text().splitlines()[-1] + "\n")
    with pytest.raises(SeacdacError, match="2 rows offset_sigma"):
        read_run(folder)


def test_missing_values_file_names_the_command(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    (folder / "values.csv").unlink()
    with pytest.raises(SeacdacError, match="values.csv: cannot read .*signoff sim signoff/sar_core.toml offset"):
        read_run(folder)


def test_missing_and_extra_sample_folders_fail(tmp_path):
    samples = fixture_samples()
    folder = signoff_folder(tmp_path / "missing", samples)
    for path in (folder / "offset" / "tt_sample_17").iterdir():
        path.unlink()
    (folder / "offset" / "tt_sample_17").rmdir()
    with pytest.raises(SeacdacError, match="39 sample folders for 40 samples, no folder tt_sample_17"):
        read_run(folder)

    folder = signoff_folder(tmp_path / "extra", samples)
    (folder / "offset" / "tt_sample_41").mkdir()
    with pytest.raises(SeacdacError, match="41 sample folders for 40 samples, an extra folder tt_sample_41"):
        read_run(folder)


@pytest.mark.parametrize("log, message", [
    (lambda index, value: "" if index == 9 else f"vos_mv = {value:g}\n", "0 lines vos_mv"),
    (lambda index, value: f"vos_mv = {value:g}\n" * (2 if index == 9 else 1), "2 lines vos_mv"),
    (lambda index, value: f"vos_mv = {'x' if index == 9 else value}\n", "unparsed value 'x'"),
    (lambda index, value: f"vos_mv = {'nan' if index == 9 else value}\n", "not a finite number"),
    (lambda index, value: f"vos_mv = {value:g} mV\n" if index == 9 else f"vos_mv = {value:g}\n", "unparsed value"),
])
def test_garbled_sample_log_fails(tmp_path, log, message):
    folder = signoff_folder(tmp_path / "spec", fixture_samples(), logs=log)
    with pytest.raises(SeacdacError, match=f"tt_sample_9/run.log: .*{message}"):
        read_run(folder)


def test_missing_sample_log_fails(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    (folder / "offset" / "tt_sample_40" / "run.log").unlink()
    with pytest.raises(SeacdacError, match="tt_sample_40/run.log: cannot read the sample log"):
        read_run(folder)
