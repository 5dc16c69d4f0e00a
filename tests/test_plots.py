import json
import statistics

import numpy as np
import pytest
from matplotlib.image import imread

from ngspice_run import ROOT
from seacdac import cli, plots
from seacdac.errors import SeacdacError

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
HEADER = "row,where,value,unit,netlist"


def fixture_samples():
    lines = (ROOT / "tests" / "fixtures" / "offset_tt_40.txt").read_text().splitlines()
    return [float(line) for line in lines[1:]]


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


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) > 20_000
    image = imread(path)
    assert image.shape[0] > 400 and image.shape[1] > 600
    assert np.ptp(image[..., :3]) > 0.5


def test_pelgrom_plot_of_the_committed_table(tmp_path):
    out = tmp_path / "plots" / "matching.png"
    plots.pelgrom(plots.read_matching(ROOT / "data" / "matching.json"), out)
    assert_png(out)
    assert not out.with_name("matching.png.partial").exists()


def test_offset_samples_are_read_in_order_and_drawn(tmp_path):
    samples = fixture_samples()
    folder = signoff_folder(tmp_path / "spec", samples)
    offset = plots.read_offset_samples(folder)
    assert list(offset["samples"]) == pytest.approx(samples)
    assert offset["sigma_mv"] == statistics.stdev(samples)
    assert offset["corner"] == "tt" and offset["netlist"] == "extracted"
    out = tmp_path / "offset.png"
    plots.offset_histogram(offset, out)
    assert_png(out)


@pytest.mark.parametrize("relative", [2e-6, -2e-6])
def test_sigma_just_past_the_agreement_with_values_csv_fails(tmp_path, relative):
    samples = fixture_samples()
    sigma = statistics.stdev(samples)
    plots.read_offset_samples(signoff_folder(tmp_path / "near", samples, sigma * (1 + relative / 4)))
    with pytest.raises(SeacdacError, match="the samples give sigma"):
        plots.read_offset_samples(signoff_folder(tmp_path / "far", samples, sigma * (1 + relative)))


@pytest.mark.parametrize("column", ["row", "where", "value", "unit", "netlist"])
def test_missing_column_fails(tmp_path, column):
    samples = fixture_samples()
    header = HEADER.replace(column, "something")
    with pytest.raises(SeacdacError, match=f"no column {column}"):
        plots.read_offset_samples(signoff_folder(tmp_path / "spec", samples, header=header))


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
        plots.read_offset_samples(signoff_folder(tmp_path / "spec", fixture_samples(), row=row))


def test_two_sigma_rows_fail(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    values = folder / "values.csv"
    values.write_text(values.read_text() + values.read_text().splitlines()[-1] + "\n")
    with pytest.raises(SeacdacError, match="2 rows offset_sigma"):
        plots.read_offset_samples(folder)


def test_missing_values_file_names_the_command(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    (folder / "values.csv").unlink()
    with pytest.raises(SeacdacError, match="values.csv: cannot read .*signoff sim signoff/sar_core.toml offset"):
        plots.read_offset_samples(folder)


def test_missing_and_extra_sample_folders_fail(tmp_path):
    samples = fixture_samples()
    folder = signoff_folder(tmp_path / "missing", samples)
    for path in (folder / "offset" / "tt_sample_17").iterdir():
        path.unlink()
    (folder / "offset" / "tt_sample_17").rmdir()
    with pytest.raises(SeacdacError, match="39 sample folders for 40 samples, no folder tt_sample_17"):
        plots.read_offset_samples(folder)

    folder = signoff_folder(tmp_path / "extra", samples)
    (folder / "offset" / "tt_sample_41").mkdir()
    with pytest.raises(SeacdacError, match="41 sample folders for 40 samples, an extra folder tt_sample_41"):
        plots.read_offset_samples(folder)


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
        plots.read_offset_samples(folder)


def test_missing_sample_log_fails(tmp_path):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    (folder / "offset" / "tt_sample_40" / "run.log").unlink()
    with pytest.raises(SeacdacError, match="tt_sample_40/run.log: cannot read the sample log"):
        plots.read_offset_samples(folder)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the matching data"),
    ("{", "not JSON"),
    ('{"devices": {}}', "no devices"),
    ('{"devices": {"nfet": {}}}', "no capacitors"),
    ('{"section": "tt_mm", "temperature_c": 27, "devices": {"nfet": {"pair_avt_mv_um": 11.5}}, '
     '"capacitors": {"mim": {}}}', "no entry 'pair_avt_count_error_mv_um'"),
    ('{"section": "tt_mm", "temperature_c": 27, "devices": {"nfet": {"pair_avt_mv_um": 11.5, '
     '"pair_avt_count_error_mv_um": 0.1, "points": []}}, "capacitors": {"mim": {"ratio_ac_pct_um": 0.6}}}',
     "nfet: needs two points or more"),
])
def test_missing_or_garbled_matching_table_fails(tmp_path, text, message):
    path = tmp_path / "matching.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SeacdacError, match=message):
        plots.read_matching(path)


@pytest.mark.parametrize("group, name, key", [
    ("devices", "nfet_g5v0d10v5", "sigma_mv"),
    ("devices", "pfet_g5v0d10v5", "sigma_mv"),
    ("capacitors", "cap_mim_m3_1", "ratio_sigma_pct"),
])
def test_matching_table_with_a_zero_sigma_fails(tmp_path, group, name, key):
    table = json.loads((ROOT / "data" / "matching.json").read_text())
    table[group][name]["points"][2][key] = 0
    path = tmp_path / "matching.json"
    path.write_text(json.dumps(table))
    with pytest.raises(SeacdacError, match=f"{name}: needs two points or more, each of positive area and sigma"):
        plots.read_matching(path)


def test_matching_table_without_the_unit_coefficient_fails(tmp_path):
    table = json.loads((ROOT / "data" / "matching.json").read_text())
    del table["capacitors"]["cap_mim_m3_1"]["ratio_ac_count_error_pct_um"]
    path = tmp_path / "matching.json"
    path.write_text(json.dumps(table))
    with pytest.raises(SeacdacError, match="cap_mim_m3_1: no entry 'ratio_ac_count_error_pct_um'"):
        plots.read_matching(path)


def test_plot_command_writes_both_files(tmp_path, capsys):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    out = tmp_path / "plots"
    arguments = ["plot", "--matching", str(ROOT / "data" / "matching.json"), "--offset-runs", str(folder),
                 "--out", str(out)]
    assert cli.main(arguments) == 0
    printed = capsys.readouterr()
    assert printed.out.split() == [str(out / "matching.png"), str(out / "offset.png")]
    assert printed.err == ""
    assert_png(out / "matching.png")
    assert_png(out / "offset.png")


def test_plot_command_on_a_fresh_clone_draws_the_matching_fit_and_names_the_offset_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["plot", "--matching", str(ROOT / "data" / "matching.json")]) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["build/plots/matching.png"]
    assert printed.err.splitlines() == [
        "seacdac plot: no offset.png, as there is no offset run in build/signoff/sar_core.sim.offset/spec; "
        "'signoff sim signoff/sar_core.toml offset --corner tt --samples 40' makes one"]
    assert_png(tmp_path / "build" / "plots" / "matching.png")
    assert not (tmp_path / "build" / "plots" / "offset.png").exists()


def _garble_values(folder):
    (folder / "values.csv").write_text("row,where\nnot a signoff table\n")


def _remove_values(folder):
    (folder / "values.csv").unlink()


def _remove_sample(folder):
    (folder / "offset" / "tt_sample_3" / "run.log").unlink()


@pytest.mark.parametrize("garble, message", [
    (_garble_values, "values.csv: no column value"),
    (_remove_values, "values.csv: cannot read the signoff values"),
    (_remove_sample, "tt_sample_3/run.log: cannot read the sample log"),
])
def test_plot_command_with_a_garbled_offset_run_fails(tmp_path, capsys, garble, message):
    folder = signoff_folder(tmp_path / "spec", fixture_samples())
    garble(folder)
    out = tmp_path / "plots"
    arguments = ["plot", "--matching", str(ROOT / "data" / "matching.json"), "--offset-runs", str(folder),
                 "--out", str(out)]
    assert cli.main(arguments) == 2
    printed = capsys.readouterr()
    assert len(printed.err.splitlines()) == 1
    assert printed.err.startswith("seacdac plot: ") and message in printed.err
    assert not (out / "offset.png").exists()


def test_plot_command_without_offset_runs_fails(tmp_path, capsys):
    out = tmp_path / "plots"
    arguments = ["plot", "offset", "--offset-runs", str(tmp_path / "none"), "--out", str(out)]
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err.startswith("seacdac plot: ")
    assert not (out / "offset.png").exists()


def test_plot_command_refuses_an_unknown_plot(tmp_path, capsys):
    assert cli.main(["plot", "nokit", "--out", str(tmp_path)]) == 2
    assert "no plot nokit" in capsys.readouterr().err


def test_coverage_plot_of_the_paper_example(tmp_path):
    from seacdac import planner

    bits, steps = planner.arrange([1, 2, 4, 8, 16, 32, 64, 128, 256])
    actual = planner.apply_errors(steps, {"128": 6})
    inputs, codes = planner.transfer(actual, bits)
    out = tmp_path / "plots" / "plan.png"
    plots.coverage(bits, steps, planner.redundancy(actual), inputs, codes, planner.missing_codes(actual, bits), out)
    assert_png(out)
    assert not out.with_name("plan.png.partial").exists()


def test_coverage_plot_into_a_file_that_is_a_folder_fails(tmp_path):
    from seacdac import planner

    bits, steps = planner.propose(4, 2)
    actual = planner.nominal(steps)
    inputs, codes = planner.transfer(actual, bits)
    (tmp_path / "plan.png").mkdir()
    with pytest.raises(SeacdacError, match="cannot write the plot"):
        plots.coverage(bits, steps, planner.redundancy(actual), inputs, codes, [], tmp_path / "plan.png")
