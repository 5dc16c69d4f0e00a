import statistics

import numpy as np
import pytest
from matplotlib.image import imread

from ngspice_run import ROOT
from seacdac import cli, matching, offset, plots
from seacdac.errors import SeacdacError
from test_offset import fixture_samples, signoff_folder

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) > 20_000
    image = imread(path)
    assert image.shape[0] > 400 and image.shape[1] > 600
    assert np.ptp(image[..., :3]) > 0.5


def test_pelgrom_plot_of_the_committed_table(tmp_path):
    out = tmp_path / "plots" / "matching.png"
    plots.pelgrom(matching.read_fits(ROOT / "data" / "matching.json"), out)
    assert_png(out)
    assert not out.with_name("matching.png.partial").exists()


def test_offset_samples_are_read_in_order_and_drawn(tmp_path):
    samples = fixture_samples()
    folder = signoff_folder(tmp_path / "spec", samples)
    offset_run = offset.read_run(folder)
    assert list(offset_run["samples"]) == pytest.approx(samples)
    assert offset_run["sigma_mv"] == statistics.stdev(samples)
    assert offset_run["corner"] == "tt" and offset_run["netlist"] == "extracted"
    out = tmp_path / "offset.png"
    plots.offset_histogram(offset_run, out)
    assert_png(out)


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
    labels = [step.label for step in steps]
    plots.coverage(bits, labels, planner.redundancy(actual), inputs, codes, planner.missing_codes(actual, bits), out)
    assert_png(out)
    assert not out.with_name("plan.png.partial").exists()


def test_coverage_plot_into_a_file_that_is_a_folder_fails(tmp_path):
    from seacdac import planner

    bits, steps = planner.propose(4, 2)
    actual = planner.nominal(steps)
    inputs, codes = planner.transfer(actual, bits)
    labels = [step.label for step in steps]
    (tmp_path / "plan.png").mkdir()
    with pytest.raises(SeacdacError, match="cannot write the plot"):
        plots.coverage(bits, labels, planner.redundancy(actual), inputs, codes, [], tmp_path / "plan.png")
