"""seacdac weights and seacdac codes: the netlist, the plan of the transients, the figures, and runs in ngspice."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seacdac import cli, mapping, netlist, planner, weights
from seacdac.errors import SeacdacError

ROOT = Path(__file__).resolve().parents[1]

WEIGHTS = [1, 2, 4, 8, 16, 16, 32, 64, 128, 256, 512]

# Ideal capacitors and the default BSIM4 transistors under the kit's names, so that a run takes
# seconds instead of the kit's loading time.
FAKE_KIT = """\
* fake kit
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 mult=1
M1 d g s b fake_n w={w * 1e-6} l={l * 1e-6}
.model fake_n nmos level=54 version=4.5
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 mult=1
M1 d g s b fake_p w={w * 1e-6} l={l * 1e-6}
.model fake_p pmos level=54 version=4.5
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1
C1 c0 c1 {2f * w * l}
.ends
.temp 27
.param vdd=3.3
"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    netlist.build(ROOT / "design" / "sar10.toml", netlist.CELLS, folder)
    return folder


@pytest.fixture
def fake_header(tmp_path):
    path = tmp_path / "fake.spice"
    path.write_text(FAKE_KIT)
    return path


def design_steps():
    return planner.arrange(WEIGHTS)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "seacdac", *map(str, arguments)], capture_output=True, text=True,
                          timeout=300)


# Netlists

def test_sar_core_takes_its_cells_from_the_files_beside_it(netlists):
    paths, cell, ports, _ = weights.read_cell(netlists / "sar_core.spice")
    assert cell == "sar_core"
    assert sorted(path.name for path in paths) == ["cdac.spice", "comparator.spice", "sar_core.spice"]
    assert ports[:9] == ["vdd", "vss", "vin", "vrefp", "vcm", "ibias", "sample", "sample_d", "clk"]
    assert weights.capacitors(paths) == WEIGHTS


def test_a_netlist_that_defines_both_cells_gives_sar_core_unless_told(netlists, tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text("".join((netlists / f"{cell}.spice").read_text() for cell in netlist.CELLS))
    assert weights.read_cell(both)[1] == "sar_core"
    paths, cell, ports, _ = weights.read_cell(both, "cdac")
    assert (paths, cell, ports[-1]) == ([both], "cdac", "top")


def test_the_top_plate_is_a_port_of_cdac_and_an_inner_net_of_sar_core(netlists):
    bits, steps = design_steps()
    for cell, probe in (("cdac", "v(top)"), ("sar_core", "v(xdut.top)")):
        _, _, ports, instances = weights.read_cell(netlists / f"{cell}.spice")
        connected, found = weights.nets(cell, ports, instances, len(steps))
        assert found == probe
        assert connected[ports.index("b[10]")] == "bit10" and connected[ports.index("b[0]")] == "bit0"


def test_a_missing_sibling_cell_fails(netlists, tmp_path):
    (tmp_path / "sar_core.spice").write_text((netlists / "sar_core.spice").read_text())
    (tmp_path / "comparator.spice").write_text((netlists / "comparator.spice").read_text())
    with pytest.raises(SeacdacError, match=r"uses the subcircuit cdac, which neither it nor .*cdac.spice defines"):
        weights.read_cell(tmp_path / "sar_core.spice")


def test_a_port_that_the_bench_does_not_drive_fails(netlists, tmp_path):
    text = (netlists / "cdac.spice").read_text().replace(" top\n", " top extra\n", 1)
    path = tmp_path / "cdac.spice"
    path.write_text(text)
    _, _, ports, instances = weights.read_cell(path)
    with pytest.raises(SeacdacError, match="cdac has the port extra, which the weights bench does not drive"):
        weights.nets("cdac", ports, instances, 11)


def test_a_bit_port_that_the_capacitors_lack_fails(netlists):
    _, _, ports, instances = weights.read_cell(netlists / "cdac.spice")
    with pytest.raises(SeacdacError, match=r"bit ports b\[0\], .* b\[10\], where its capacitors need b\[0\] to b\[9\]"):
        weights.nets("cdac", ports, instances, 10)


def test_a_header_needs_exactly_one_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.6\n")
    assert weights.header_text(header) == (f'.include "{header.resolve()}"', 3.6)
    header.write_text(".temp 27\n")
    with pytest.raises(SeacdacError, match="0 lines .param vdd=VALUE"):
        weights.header_text(header)
    header.write_text(".param vdd=3.3\n.param vdd=3.0\n")
    with pytest.raises(SeacdacError, match="2 lines .param vdd=VALUE"):
        weights.header_text(header)


def test_without_a_header_the_deck_includes_the_kits_tt_section_alone(tmp_path, monkeypatch):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(".lib tt\n.include \"tt/fet.spice\"\n.endl tt\n"
                                          ".lib ss\n.include \"ss/fet.spice\"\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text, vdd = weights.header_text()
    assert text.splitlines() == [f'.include "{kit.resolve() / "tt" / "fet.spice"}"', ".temp 27", ".param vdd=3.3",
                                 ".option seed=1"]
    assert vdd == 3.3
    (kit / "sky130.lib.spice").write_text(".lib ss\n.endl ss\n")
    with pytest.raises(SeacdacError, match="no section tt"):
        weights.header_text()


# Plan

def test_each_weight_from_32_up_is_measured_against_smaller_ones_of_equal_total():
    _, steps = design_steps()
    measurements = weights.plan(steps)
    assert [measurement.kind for measurement in measurements[:2]] == ["below", "above"]
    assert [measurement.input_lsb for measurement in measurements[:2]] == [520, 504]
    against = {measurement.step.label: ([other.label for other in measurement.against], measurement.input_lsb)
               for measurement in measurements[2:]}
    assert against["1"] == ([], 0.5)
    assert against["16r"] == ([], 8)
    assert against["32"] == (["16", "16r"], 32)
    assert against["64"] == (["32", "16", "16r"], 64)
    assert against["512"] == (["256", "128", "64", "32", "16", "16r"], 512)


def test_without_a_redundant_weight_the_residual_step_is_one():
    bits, steps = planner.arrange([1, 2, 4, 8, 16, 32, 64, 128, 256, 512])
    measurement = next(measurement for measurement in weights.plan(steps)
                       if measurement.step is not None and measurement.step.label == "512")
    assert [other.label for other in measurement.against] == ["256", "128", "64", "32", "16", "8", "4", "2", "1"]
    assert measurement.input_lsb == 511.5


def test_raising_alone_needs_a_capacitor_of_the_array():
    _, steps = design_steps()
    assert weights.plan(steps, ["512"])[-1].input_lsb == 0
    with pytest.raises(SeacdacError, match="no capacitor 1024 to raise alone"):
        weights.plan(steps, ["1024"])


# Levels to weights

def ideal_levels(measurements, steps, actual, vdd=3.3, share=0.97, bits=10):
    """Top-plate levels of a linear CDAC whose weights in bit order are actual."""
    scale = share * vdd / (1 << bits)
    levels = []
    for measurement in measurements:
        for word in measurement.words:
            levels.append(vdd / 2 + scale * (sum(actual[bit] for bit in word) - measurement.input_lsb))
    return np.array(levels)


def test_levels_of_a_linear_cdac_give_back_its_weights():
    bits, steps = design_steps()
    actual = np.array(WEIGHTS, dtype=float) + np.linspace(-0.3, 0.4, 11)
    measurements = weights.plan(steps, ["512"])
    found, alone, scale, share = weights.evaluate(measurements, ideal_levels(measurements, steps, actual), 3.3, bits,
                                                  steps)
    assert found == pytest.approx(actual, abs=1e-9)
    assert alone["512"] == pytest.approx(actual[10], abs=1e-9)
    assert share == pytest.approx(0.97)


@pytest.mark.parametrize("offset, fails", [(16.0 - 0.01, False), (16.0 + 0.01, True)])
def test_a_level_past_its_place_fails(offset, fails):
    bits, steps = design_steps()
    measurements = weights.plan(steps)
    levels = ideal_levels(measurements, steps, np.array(WEIGHTS, dtype=float))
    # The 16's second level sits 8 LSB above vcm; the tolerance adds 16.
    position = sum(len(measurement.words) for measurement in measurements[:6]) + 1
    levels[position] += offset * 0.97 * 3.3 / 1024
    if fails:
        with pytest.raises(SeacdacError, match=r"the 16 raised alone near vcm: the top plate sits \+24.0 LSB from vcm "
                                               "with 16 up, where a working CDAC puts it within 24 LSB"):
            weights.evaluate(measurements, levels, 3.3, bits, steps)
    else:
        weights.evaluate(measurements, levels, 3.3, bits, steps)


@pytest.mark.parametrize("share, fails", [(0.51, False), (0.49, True), (0.99, False), (1.01, True)])
def test_a_scale_outside_what_a_cdac_gives_fails(share, fails):
    bits, steps = design_steps()
    measurements = weights.plan(steps)
    levels = ideal_levels(measurements, steps, np.array(WEIGHTS, dtype=float), share=share)
    if fails:
        with pytest.raises(SeacdacError, match=f"the top plate moves {share:g} of the input's step"):
            weights.evaluate(measurements, levels, 3.3, bits, steps)
    else:
        assert weights.evaluate(measurements, levels, 3.3, bits, steps)[3] == pytest.approx(share)


def raw_text(values):
    lines = ["Title: weights", "Date: none", "Plotname: unknown", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(values)}", "Variables:", "\t0\tindex\tnotype", "\t1\ttop_plate\tnotype", "Values:"]
    for index, value in enumerate(values):
        lines += [f" {index}\t{float(index):.15e}", f"\t{value:.15e}", ""]
    return "\n".join(lines) + "\n"


def test_read_levels_reads_what_the_deck_writes(tmp_path):
    path = tmp_path / "weights.raw"
    path.write_text(raw_text([1.65, 1.6625, 1.6375]))
    assert weights.read_levels(path, 3) == pytest.approx([1.65, 1.6625, 1.6375], abs=1e-15)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.rsplit("\t", 1)[0] + "\n", "value lines, where the header names"),
    (lambda text: text.replace("top_plate", "bottom_plate"), "no vector top_plate, only index, bottom_plate"),
    (lambda text: text.replace("1.650000000000000e+00", "nan"), "not a finite number"),
    (lambda text: "", "the ngspice results are empty"),
    (lambda text: text.replace("Values:", "Points:"), "no vector top_plate$"),
    (lambda text: text.replace("No. Points: 3", "No. Points: three"), "not a raw file of ngspice, whose header counts"),
])
def test_a_garbled_results_file_fails(tmp_path, damage, message):
    path = tmp_path / "weights.raw"
    path.write_text(damage(raw_text([1.65, 1.6625, 1.6375])))
    with pytest.raises(SeacdacError, match=message):
        weights.read_levels(path, 3)


def test_a_results_file_with_other_levels_than_the_run_reads_fails(tmp_path):
    path = tmp_path / "weights.raw"
    path.write_text(raw_text([1.65, 1.6625]))
    with pytest.raises(SeacdacError, match="2 top-plate levels, where the run reads 3"):
        weights.read_levels(path, 3)


# Codes figures

def errors(steps, given):
    return planner.apply_errors(steps, given)


def test_nominal_weights_reach_every_code():
    bits, steps = design_steps()
    found, missing = weights.figures(planner.nominal(steps), bits)
    assert found == {"nmc": 1, "least_rk_lsb": 0.0, "dnl_max_lsb": 0.0}
    assert missing.size == 0


def test_the_128_at_134_without_the_16r_misses_codes():
    bits, steps = planner.arrange([1, 2, 4, 8, 16, 32, 64, 128, 256, 512])
    found, missing = weights.figures(errors(steps, {"128": 6}), bits)
    assert found["nmc"] == 0
    assert planner.ranges(missing) == "128-133, 384-389, 640-645, 896-901"
    assert found["least_rk_lsb"] == pytest.approx(-6)


def test_the_redundant_16_covers_the_128_at_134():
    bits, steps = design_steps()
    found, _ = weights.figures(errors(steps, {"128": 6}), bits)
    assert found["nmc"] == 1
    assert found["least_rk_lsb"] == 0


@pytest.mark.parametrize("error, nmc", [(16.49, 1), (16.51, 0)])
def test_a_gap_just_past_half_an_lsb_loses_a_code(error, nmc):
    bits, steps = design_steps()
    found, missing = weights.figures(errors(steps, {"128": error}), bits)
    assert found["nmc"] == nmc
    assert planner.ranges(missing) == ("" if nmc else "144, 400, 656, 912")
    assert found["least_rk_lsb"] == pytest.approx(16 - error)


@pytest.mark.parametrize("eight, least, at", [(8.2, -0.3, "64"), (8.3, -0.3, "8")])
def test_the_least_rk_is_found_before_or_after_a_larger_one(eight, least, at):
    bits, steps = design_steps()
    labels = [step.label for step in steps]
    actual = planner.nominal(steps)
    actual[labels.index("8")] = eight
    actual[labels.index("64")] = 80.5
    found, _ = weights.figures(actual, bits)
    assert found["least_rk_lsb"] == pytest.approx(least)
    assert labels[int(np.argmin(planner.redundancy(actual)))] == at


# An error of the 256 moves codes 255 or 256 and 767 or 768, and with the 512's it moves code 511 or
# 512 the other way, so each case has one DNL of 0.4 and two of 0.3 of the other sign.
@pytest.mark.parametrize("given, code", [({"512": -0.1, "256": 0.3}, 511), ({"512": 0.1, "256": -0.3}, 512),
                                         ({"512": -0.1, "256": -0.4}, 255)])
def test_the_largest_dnl_is_found_above_or_below_smaller_ones_of_either_sign(given, code):
    bits, steps = design_steps()
    found, _ = weights.figures(errors(steps, given), bits)
    assert found["nmc"] == 1
    assert found["dnl_max_lsb"] == pytest.approx(0.4, abs=2e-3)


# Runs that fail before writing

def test_a_netlist_without_a_cdac_fails_and_writes_nothing(netlists, tmp_path):
    out = tmp_path / "weights.json"
    done = run_cli("weights", netlists / "comparator.spice", "--out", out, "--work", tmp_path / "work")
    assert done.returncode == 2
    assert re.search(r"comparator.spice: defines neither sar_core nor cdac \(comparator\), so it holds no CDAC",
                     done.stderr)
    assert not out.exists() and not (tmp_path / "work").exists()


def test_a_cdac_without_units_fails(netlists, tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(line for line in (netlists / "cdac.spice").read_text().splitlines()
                              if "cap_mim_m3_1" not in line) + "\n")
    with pytest.raises(SeacdacError, match="no sky130_fd_pr__cap_mim_m3_1 units, so no CDAC to measure"):
        weights.measure(path, work=tmp_path / "work")


def test_a_cdac_with_an_empty_bit_line_fails(netlists, tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(line for line in (netlists / "cdac.spice").read_text().splitlines()
                              if not line.startswith("XC5_")) + "\n")
    with pytest.raises(SeacdacError, match="no capacitor on b\\[5\\], so the bench cannot measure the bits in order"):
        weights.measure(path, work=tmp_path / "work")


def test_a_missing_netlist_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "weights.json"
    done = run_cli("weights", tmp_path / "nothing.spice", "--out", out, "--work", tmp_path / "work")
    assert done.returncode == 2
    assert "nothing.spice: cannot read the netlist (No such file or directory)" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("command", ["weights", "codes"])
def test_an_ngspice_failure_fails_and_writes_nothing(netlists, tmp_path, command):
    header = tmp_path / "broken.spice"
    header.write_text(FAKE_KIT.replace("{2f * w * l}", "{2f * w * undefined_term}"))
    out = tmp_path / "weights.json"
    done = run_cli(command, netlists / "cdac.spice", "--header", header, "--out", out, "--work", tmp_path / "work")
    assert done.returncode == 2
    assert f"ngspice failed on the weights of cdac in {netlists / 'cdac.spice'}" in done.stderr
    assert not out.exists()
    assert "nmc" not in done.stdout


# Runs in ngspice

def test_weights_on_the_fake_kit_come_out_as_a_file_that_the_mapping_reads(netlists, tmp_path, fake_header, root):
    out = tmp_path / "weights.json"
    done = run_cli("weights", netlists / "cdac.spice", "--header", fake_header, "--out", out, "--work",
                   tmp_path / "work")
    assert done.returncode == 0, done.stderr
    _, steps = mapping.table(root / "design" / "sar10.toml")
    read = mapping.read_weights(out, steps)
    assert read == pytest.approx(WEIGHTS, abs=0.05)
    assert "written to" in done.stdout.splitlines()[-1]


def test_codes_on_the_fake_kit_prints_its_figures(netlists, tmp_path, fake_header):
    done = run_cli("codes", netlists / "sar_core.spice", "--header", fake_header, "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {f"weight_{label}_lsb" for label in ("1", "2", "4", "8", "16", "16r", "32", "64", "128",
                                                                 "256", "512")} | {"nmc", "least_rk_lsb",
                                                                                    "dnl_max_lsb", "simulation_s",
                                                                                    "missing_codes"}
    assert (figures["nmc"], figures["missing_codes"]) == ("1", "0")
    assert abs(float(figures["least_rk_lsb"])) < 0.05 and 0 <= float(figures["dnl_max_lsb"]) < 0.05


def test_codes_prints_the_count_of_missing_codes_beside_nmc(monkeypatch, capsys):
    # The 128 at 134 LSB without the 16r, whose transfer misses 24 codes.
    bits, steps = planner.arrange([1, 2, 4, 8, 16, 32, 64, 128, 256, 512])
    by_bit = np.array([1, 2, 4, 8, 16, 32, 64, 134, 256, 512], dtype=float)
    measured = weights.Result(cell="cdac", bits=bits, steps=steps, weights=by_bit, alone={}, scale_v=1.0, share=0.0,
                              level_count=0, seconds=1.0, measurements=())
    monkeypatch.setattr(weights, "measure", lambda *arguments: measured)
    weights.codes_main(argparse.Namespace(netlist="cdac.spice", cell=None, header=None, work="unused", out=None))
    lines = capsys.readouterr().out.splitlines()
    at = lines.index("nmc = 0")
    assert lines[at + 1] == "missing_codes = 24"


@pytest.mark.slow
def test_weights_of_the_cdac_schematic_at_tt_agree_with_its_unit_counts(netlists, tmp_path):
    """The second calculation of the weights: the drawn units of each capacitor, within 0.02 LSB."""
    result = weights.measure(netlists / "cdac.spice", work=tmp_path / "work")
    _, steps = design_steps()
    nominal = mapping.nominal(steps)
    assert np.abs(result.weights - nominal).max() < 0.02, result.weights - nominal


@pytest.mark.slow
def test_the_512_raised_alone_reads_low_on_sar_core(netlists, tmp_path):
    """Near vcm the 512 reads its drawn units; raised alone it reads some 3 LSB low (finding 11)."""
    result = weights.measure(netlists / "sar_core.spice", work=tmp_path / "work", alone=["512"])
    near = result.weights[10]
    assert abs(near - 512) < 0.02
    assert result.alone["512"] < near - 2, (near, result.alone["512"])
