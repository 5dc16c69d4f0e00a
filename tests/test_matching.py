import json
import math
import re
import subprocess

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, matching
from seacdac.errors import SeacdacError

# Transistors whose threshold and capacitors whose value the library draws for every
# instance, with pair coefficients of sqrt(2) * 10 mV um and sqrt(2) * 0.5 % um. The
# transistors are BSIM4 with the default parameters, since a threshold shift on an
# instance needs delvto, which level 1 lacks.
RANDOM_DEVICE = """\
.subckt sky130_fd_pr__nfet_fake d g s b w=1 l=1 mult=1
Msky130_fd_pr__nfet_fake d g s b fake_n w={w * 1e-6} l={l * 1e-6} delvto={0.01 * agauss(0, 1, 1) / sqrt(w * l * mult)}
.model fake_n nmos level=54 version=4.5
.ends
.subckt sky130_fd_pr__pfet_fake d g s b w=1 l=1 mult=1
Msky130_fd_pr__pfet_fake d g s b fake_p w={w * 1e-6} l={l * 1e-6} delvto={-0.01 * agauss(0, 1, 1) / sqrt(w * l * mult)}
.model fake_p pmos level=54 version=4.5
.ends
.subckt sky130_fd_pr__cap_fake c0 c1 w=1 l=1 mult=1
C1 c0 c1 {2f * w * l * (1 + 0.005 * agauss(0, 1, 1) / sqrt(w * l * mult))}
.ends
"""
FIXED_DEVICE = RANDOM_DEVICE.replace("0.01 * agauss(0, 1, 1)", "0").replace("0.005 * agauss(0, 1, 1)", "0")
BROKEN_DEVICE = RANDOM_DEVICE.replace("0.01 * agauss(0, 1, 1)", "undefined_term")
BROKEN_CAPACITOR = RANDOM_DEVICE.replace("0.005 * agauss(0, 1, 1)", "undefined_term")
FAKE_POINTS = ((1.0, 1.0), (4.0, 1.0), (8.0, 2.0))
FAKE_SIZES = (3.0, 4.0, 6.0)
FAKE_MINIMUM = {"cap_fake": 2.0}
FAKE_KIT = {"points": FAKE_POINTS, "capacitor_sizes": FAKE_SIZES, "minimums": FAKE_MINIMUM}


def fake_library(folder, device):
    path = folder / "fake.lib.spice"
    path.write_text(f"* fake kit\n.lib tt_mm\n.include \"devices.spice\"\n.endl tt_mm\n")
    (folder / "devices.spice").write_text(device)
    return path


def point(width, length, sigma, pairs=500):
    return {"w_um": width, "l_um": length, "pairs": pairs, "sigma_mv": sigma}


def test_fit_recovers_an_exact_law():
    points = [point(w, l, 11.6 / math.sqrt(w * l)) for w, l in ((1, 0.5), (8, 1), (80, 1))]
    result = matching.fit(points)
    assert result["coefficient"] == pytest.approx(11.6)
    assert result["residual_rms"] == pytest.approx(0, abs=1e-12)
    assert result["count_error"] == pytest.approx(11.6 / math.sqrt(2 * 3 * 499))
    assert result["fit_error"] == pytest.approx(0, abs=1e-9)


def test_fit_of_drawn_pairs_finds_the_coefficient_and_not_twice_it():
    """Pairs drawn with a known coefficient, and the fit within four count errors of it."""
    generator = np.random.default_rng(7)
    known = 11.6
    points = []
    for width, length in ((1, 0.5), (2, 1), (8, 1), (16, 2), (80, 1)):
        differences = generator.normal(0, known / math.sqrt(width * length), 500)
        points.append(point(width, length, float(np.std(differences, ddof=1))))
    result = matching.fit(points)
    error = result["count_error"]
    assert 4 * error < 0.5 * known
    assert abs(result["coefficient"] - known) < 4 * error
    assert not abs(2 * result["coefficient"] - known) < 4 * error
    assert not abs(result["coefficient"] / 2 - known) < 4 * error
    assert 0 < result["fit_error"] < 4 * error


def test_fit_error_follows_the_scatter_of_the_products():
    points = scaled([10.6, 10.0, 9.7])
    points[0]["pairs"] = 1001
    weights = np.array([1000, 499, 499])
    products = np.array([10.6, 10.0, 9.7])
    avt = np.sum(weights * products) / np.sum(weights)
    expected = math.sqrt(np.sum(weights * (products - avt) ** 2) / (2 * np.sum(weights)))
    assert matching.fit(points)["fit_error"] == pytest.approx(expected)


def scaled(products):
    """Points whose sigma * sqrt(W L) are the given products, at three sizes."""
    return [point(w, l, product / math.sqrt(w * l)) for (w, l), product in zip(((1, 1), (4, 1), (16, 1)), products)]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_picks_the_largest_residual_in_either_order(order):
    result = matching.fit(scaled([10.6, 10.0, 9.7])[::order])
    assert result["coefficient"] == pytest.approx(10.1)
    assert result["residual_largest"] == pytest.approx(10.6 / 10.1 - 1)
    assert result["residuals"] == pytest.approx([10.6 / 10.1 - 1, 10.0 / 10.1 - 1, 9.7 / 10.1 - 1][::order])


@pytest.mark.parametrize("order", [1, -1])
def test_fit_keeps_the_sign_of_a_larger_negative_residual(order):
    result = matching.fit(scaled([10.3, 10.2, 9.5])[::order])
    assert result["residual_largest"] == pytest.approx(-0.05)


def test_fit_weights_the_points_by_their_counts():
    points = scaled([10.6, 10.0, 9.7])
    points[0]["pairs"] = 1001
    result = matching.fit(points)
    assert result["coefficient"] == pytest.approx((1000 * 10.6 + 499 * 10.0 + 499 * 9.7) / 1998)


def test_fit_refuses_a_zero_sigma_and_a_lone_point():
    with pytest.raises(SeacdacError, match="has sigma 0"):
        matching.fit([point(1, 1, 10.0), point(4, 1, 0.0)])
    with pytest.raises(SeacdacError, match="too few"):
        matching.fit([point(1, 1, 10.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_just_past_the_agreement_limit(order):
    base = np.full(200, 0.3)
    with pytest.raises(SeacdacError, match="agree within 1 uV"):
        matching.spread((base + np.linspace(0, 0.99e-6, 200))[::order])
    mean, sigma = matching.spread((base + np.linspace(0, 1.01e-6, 200))[::order])
    assert sigma > 0


def test_spread_refuses_identical_instances_and_a_single_pair():
    with pytest.raises(SeacdacError, match="models drew no mismatch"):
        matching.spread(np.zeros(500))
    with pytest.raises(SeacdacError, match="too few"):
        matching.spread([0.001])


def raw_text(values):
    names = [f"v(ga{i // 2})" if i % 2 == 0 else f"v(gb{i // 2})" for i in range(len(values))]
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_read_raw_takes_both_sides(tmp_path):
    path = tmp_path / "pairs.raw"
    path.write_text(raw_text(["0.75", "0.76", "0.74", "0.72"]))
    a, b = matching.read_raw(path, 2)
    assert list(a) == [0.75, 0.74]
    assert list(b) == [0.76, 0.72]


GOOD_RAW = raw_text(["0.75", "0.76", "0.74", "0.72"])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "not a raw file of one point"),
    ("garbage\n", "not a raw file of one point"),
    (GOOD_RAW.partition("Values:")[0], "not a raw file of one point"),
    (GOOD_RAW.replace("No. Points: 1\n", ""), "not a raw file of one point"),
    (GOOD_RAW.replace("Plotname: Operating Point", "Plotname: Transient Analysis"),
     "not a raw file of one point of the plot Operating Point"),
    (raw_text(["0.75", "0.76", "0.74"]).replace("No. Variables: 3", "No. Variables: 4"),
     "3 variables, where the header names 4"),
    (raw_text(["0.75", "0.76", "0.74", "0.72", "0.71"]).replace("No. Variables: 5", "No. Variables: 4")
     .replace("\t4\tv(ga2)\tvoltage\n", ""), "5 value lines, where the header names 4"),
    (GOOD_RAW + "\t0.99\n", "5 value lines, where the header names 4"),
    (GOOD_RAW.replace("No. Points: 1", "No. Points: 2"), "4 value lines, where the header names 8"),
    (GOOD_RAW.replace("\tvoltage", " voltage"), "spicelib cannot read .*Invalid line in the Variables section"),
    (raw_text(["0.75", "0.76", "0.74", "oops"]), "spicelib cannot read .*could not convert string to float: 'oops'"),
    (raw_text(["0.75", "0.76"]), "no vector v\\(ga1\\)"),
    (raw_text(["0.75", "0.76", "nan", "0.72"]), "not a finite number"),
])
def test_read_raw_refuses_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "pairs.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SeacdacError, match=message):
        matching.read_raw(path, 2)


def test_read_raw_refuses_a_header_that_names_more_variables_than_it_lists(tmp_path):
    path = tmp_path / "pairs.raw"
    path.write_text(GOOD_RAW.replace("No. Variables: 4", "No. Variables: 5") + "\t0.99\n")
    with pytest.raises(SeacdacError, match="4 variables, where the header names 5"):
        matching.read_raw(path, 2)


def ngspice_raw(folder, library, ascii=True):
    """The raw file of a run of 20 pairs of the fake kit, written as ASCII or binary."""
    folder.mkdir()
    deck = matching.render("nfet_fake", 1.0, 1.0, 1.0, 5, library, pairs=20)
    if not ascii:
        assert "set filetype=ascii\n" in deck
        deck = deck.replace("set filetype=ascii\n", "")
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text(matching.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "pairs.raw"


def test_spicelib_reads_ngspice_ascii_and_binary_alike(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    ascii = ngspice_raw(tmp_path / "ascii", library)
    binary = ngspice_raw(tmp_path / "binary", library, ascii=False)
    assert b"\nValues:\n" in ascii.read_bytes() and b"\nBinary:\n" in binary.read_bytes()
    a_ascii, b_ascii = matching.read_raw(ascii, 20)
    a_binary, b_binary = matching.read_raw(binary, 20)
    assert np.ptp(a_ascii - b_ascii) > 1e-3
    assert a_ascii == pytest.approx(a_binary, rel=1e-14) and b_ascii == pytest.approx(b_binary, rel=1e-14)


def test_truncated_binary_raw_file_fails(tmp_path):
    binary = ngspice_raw(tmp_path / "binary", fake_library(tmp_path, RANDOM_DEVICE), ascii=False)
    binary.write_bytes(binary.read_bytes()[:-8])
    with pytest.raises(SeacdacError, match="spicelib cannot read .*Not enough data in the binary section"):
        matching.read_raw(binary, 20)


def test_missing_kit_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "matching.json"
    with pytest.raises(SeacdacError, match="model library is missing"):
        matching.write(out, work=tmp_path / "work", jobs=1)
    assert not out.exists()


def test_match_command_reports_a_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "matching.json"
    arguments = ["match", "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"]
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err.startswith("seacdac match: ")
    assert not out.exists()


def test_unset_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SeacdacError, match="PDK_ROOT is not set"):
        matching.write(tmp_path / "matching.json", work=tmp_path / "work", jobs=1)


def test_device_the_kit_lacks_writes_nothing(tmp_path):
    out = tmp_path / "matching.json"
    with pytest.raises(SeacdacError, match="has no device sky130_fd_pr__nokit"):
        matching.write(out, work=tmp_path / "work", jobs=1, models=("nokit",))
    assert not out.exists()


def test_missing_included_kit_file_is_refused(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    (tmp_path / "devices.spice").unlink()
    with pytest.raises(SeacdacError, match="devices.spice: cannot read the kit file"):
        matching.kit_devices(library)


def test_missing_section_is_refused(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    with pytest.raises(SeacdacError, match="no section ss_mm"):
        matching.kit_devices(library, "ss_mm")


SECTIONS = """* kit
.lib tt
.param switch=0
* models
.include "models/fet.spice"
.include models/cap.spice
.endl tt
.lib ss
.param switch=1
.include "models/slow.spice"
.endl ss
"""


def test_section_lines_hold_one_section_with_absolute_includes(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(SECTIONS)
    folder = tmp_path.resolve() / "models"
    assert matching.section_lines(library, "tt").splitlines() == [
        ".param switch=0", f'.include "{folder / "fet.spice"}"', f'.include "{folder / "cap.spice"}"']
    assert matching.section_lines(library, "ss").splitlines() == [
        ".param switch=1", f'.include "{folder / "slow.spice"}"']


@pytest.mark.parametrize("text, section, message", [
    (SECTIONS, "ff", "no section ff"),
    (SECTIONS.replace(".endl tt", ".lib other.spice tt\n.endl tt"), "tt", "names another section"),
    (SECTIONS.replace(".endl tt\n", ""), "tt", None),
    (None, "tt", "cannot read the model library"),
])
def test_section_lines_refuse_a_missing_or_garbled_section(tmp_path, text, section, message):
    library = tmp_path / "kit.lib.spice"
    if text is not None:
        library.write_text(text)
    if message is None:
        # Without its .endl the section runs into the next one, which names .lib again.
        message = "names another section"
    with pytest.raises(SeacdacError, match=message):
        matching.section_lines(library, section)


def test_ngspice_failure_writes_nothing(tmp_path):
    library = fake_library(tmp_path, BROKEN_DEVICE)
    out = tmp_path / "matching.json"
    lines = []
    with pytest.raises(SeacdacError, match="ngspice failed on nfet_fake W = 1 um, L = 1 um: Undefined parameter"):
        matching.write(out, work=tmp_path / "work", jobs=1, models=("nfet_fake",), library=library, capacitors=(),
                       points=FAKE_POINTS, pairs=20, report=lines.append)
    assert not out.exists()
    assert sorted(lines) == sorted(f"nfet_fake W = {w:g} um, L = {l:g} um: failed" for w, l in FAKE_POINTS)


def test_ngspice_failure_on_a_capacitor_writes_nothing(tmp_path):
    library = fake_library(tmp_path, BROKEN_CAPACITOR)
    out = tmp_path / "matching.json"
    with pytest.raises(SeacdacError, match="ngspice failed on cap_fake W = 2 um, L = 2 um: Undefined parameter"):
        matching.write(out, work=tmp_path / "work", jobs=1, models=(), capacitors=("cap_fake",), library=library,
                       pairs=20, **FAKE_KIT)
    assert not out.exists()


def test_ngspice_logs_stay_in_the_run_folder(tmp_path, monkeypatch):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    matching.run_point("nfet_fake", 1.0, 1.0, 1, tmp_path / "run", library, pairs=2)
    assert list(elsewhere.iterdir()) == []
    assert {"deck.log", "deck.exe.log", "pairs.raw"} <= {path.name for path in (tmp_path / "run").iterdir()}
    assert "ngspice-45 done" in (tmp_path / "run" / "deck.log").read_text()


def test_ngspice_unknown_device_is_an_error(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    with pytest.raises(SeacdacError, match="unknown subckt"):
        matching.run_point("nfet_nokit", 1.0, 1.0, 1, tmp_path / "run", library, pairs=2)
    with pytest.raises(SeacdacError, match="unknown subckt"):
        matching.run_capacitors("nokit", 2.0, 2.0, 1, tmp_path / "run", library, pairs=2)


def test_model_of_neither_polarity_is_refused():
    with pytest.raises(SeacdacError, match="nokit: not a transistor model"):
        matching.render("nokit", 1.0, 1.0, 1.0, 1, "/kit/lib.spice")


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SeacdacError, match="ngspice is not on PATH"):
        matching.run_point("nfet_fake", 1.0, 1.0, 1, tmp_path / "run", library, pairs=2)


@pytest.mark.parametrize("models, capacitors, message", [
    (("nfet_fake",), (), "nfet_fake W = 1 um, L = 1 um, gate voltage: all 20 pairs agree"),
    ((), ("cap_fake",), "cap_fake W = 2 um, L = 2 um, capacitance ratio: all 20 pairs agree within 1e-09"),
])
def test_instances_that_all_agree_fail(tmp_path, models, capacitors, message):
    library = fake_library(tmp_path, FIXED_DEVICE)
    out = tmp_path / "matching.json"
    with pytest.raises(SeacdacError, match=message):
        matching.write(out, work=tmp_path / "work", jobs=1, models=models, capacitors=capacitors, library=library,
                       pairs=20, **FAKE_KIT)
    assert not out.exists()


def test_negative_jobs_are_refused(tmp_path):
    with pytest.raises(SeacdacError, match="--jobs must be 0 or more"):
        matching.write(tmp_path / "matching.json", work=tmp_path / "work", jobs=-1)


def test_fake_kit_end_to_end(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    out = tmp_path / "matching.json"
    lines = []
    matching.write(out, work=tmp_path / "work", jobs=2, models=("nfet_fake", "pfet_fake"), capacitors=("cap_fake",),
                   library=library, pairs=300, report=lines.append, **FAKE_KIT)
    assert len(lines) == 2 * len(FAKE_POINTS) + 1 + len(FAKE_SIZES)
    for model in ("nfet_fake", "pfet_fake"):
        for width, length in FAKE_POINTS:
            pattern = rf"{model} W = {width:g} um, L = {length:g} um: 300 pairs, sigma \d+\.\d{{4}} mV, \d+\.\d s"
            assert sum(bool(re.fullmatch(pattern, line)) for line in lines) == 1, lines
    for size in (2.0, *FAKE_SIZES):
        pattern = rf"cap_fake W = {size:g} um, L = {size:g} um: 300 pairs, ratio sigma \d+\.\d{{4}} %, \d+\.\d s"
        assert sum(bool(re.fullmatch(pattern, line)) for line in lines) == 1, lines

    table = json.loads(out.read_text())
    assert next(iter(table)) == "generator"
    assert table["generator"] == "seacdac match"
    seeds = []
    for model, polarity, drain in (("nfet_fake", "n", 1.0), ("pfet_fake", "p", -1.0)):
        device = table["devices"][model]
        assert (device["polarity"], device["drain_v"]) == (polarity, drain)
        assert [(entry["w_um"], entry["l_um"]) for entry in device["points"]] == list(FAKE_POINTS)
        seeds += [entry["seed"] for entry in device["points"]]
        for key in ("pair_avt", "vth_pair_avt"):
            error = device[f"{key}_count_error_mv_um"]
            assert device[f"{key}_mv_um"] == pytest.approx(10 * math.sqrt(2), abs=4 * error)
        assert all(entry["vgs_v"] > 0 for entry in device["points"])

    unit = table["capacitors"]["cap_fake"]
    assert unit["generator_minimum_um"] == 2.0
    assert [(entry["w_um"], entry["l_um"]) for entry in unit["points"]] == [(size, size) for size in (2.0, *FAKE_SIZES)]
    seeds += [entry["seed"] for entry in unit["points"]]
    error = unit["ratio_ac_count_error_pct_um"]
    assert unit["ratio_ac_pct_um"] == pytest.approx(0.5 * math.sqrt(2), abs=4 * error)
    assert unit["area_ff_per_um2"] == pytest.approx(2.0, rel=2e-3)
    assert abs(unit["perimeter_ff_per_um"]) < 0.01 and abs(unit["corner_ff"]) < 0.05
    assert [entry["mean_ff"] for entry in unit["points"]] == pytest.approx(
        [2.0 * size * size for size in (2.0, *FAKE_SIZES)], rel=2e-3)
    assert len(seeds) == len(set(seeds)) + len(FAKE_POINTS), "only the two fake transistors share seeds"


def test_capacitor_sizes_begin_at_the_generator_minimum(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    table = matching.measure(work=tmp_path / "work", jobs=2, models=(), capacitors=("cap_fake",), library=library,
                             pairs=20, capacitor_sizes=(2.0, 2.5, 3.0, 4.0, 6.0), minimums={"cap_fake": 2.5})
    unit = table["capacitors"]["cap_fake"]
    assert unit["generator_minimum_um"] == 2.5
    assert [entry["w_um"] for entry in unit["points"]] == [2.5, 3.0, 4.0, 6.0]


def test_rendered_deck_has_every_pair_and_the_seed(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    deck = matching.render("nfet_g5v0d10v5", 80.0, 1.0, 5.0, 1234, library, pairs=3)
    assert ".option seed=1234" in deck
    assert f'.include "{tmp_path.resolve() / "devices.spice"}"' in deck
    assert ".lib" not in deck
    for side in ("a", "b"):
        for index in range(3):
            assert (f"X{side}{index} d{side}{index} g{side}{index} 0 0 sky130_fd_pr__nfet_g5v0d10v5 "
                    "w=80 l=1") in deck
            assert f"I{side}{index} 0 d{side}{index} dc 5u" in deck
            assert f"save @m.x{side}{index}.msky130_fd_pr__nfet_g5v0d10v5[vth]" in deck
    assert "Vdrain drain 0 dc 1\n" in deck
    assert "Ia3" not in deck


def test_pfet_deck_runs_below_ground(tmp_path):
    deck = matching.render("pfet_g5v0d10v5", 8.0, 1.0, 0.5, 1234, fake_library(tmp_path, RANDOM_DEVICE), pairs=2)
    assert "Vdrain drain 0 dc -1\n" in deck
    assert "Ia1 da1 0 dc 0.5u" in deck and "Ib0 db0 0 dc 0.5u" in deck
    assert "Xa0 da0 ga0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1" in deck


def test_rendered_capacitor_deck_has_every_unit(tmp_path):
    library = fake_library(tmp_path, RANDOM_DEVICE)
    deck = matching.render_capacitors("cap_mim_m3_1", 2.0, 2.0, 77, library, pairs=3)
    assert ".option seed=77" in deck and "ac lin 1 1e+06 1e+06" in deck
    assert f'.include "{tmp_path.resolve() / "devices.spice"}"' in deck
    for side in ("a", "b"):
        for index in range(3):
            assert f"X{side}{index} drive t{side}{index} sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in deck
            assert f"V{side}{index} t{side}{index} 0 dc 0" in deck
    assert "Xa3" not in deck


GENERATORS = """\
proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {
    return {w 2.00 l 2.00 val 8.0 carea 2.00 cperi 0.19 class capacitor \\
		nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 \\
		lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 \\
		ccov 100}
}
"""


def generator_kit(folder, text):
    library = folder / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* kit\n")
    magic = folder / "sky130A" / "libs.tech" / "magic"
    magic.mkdir()
    if text is not None:
        (magic / "sky130A.tcl").write_text(text)
    return library


def test_generator_minimum_is_read_from_the_kit(tmp_path):
    assert matching.generator_minimum("cap_mim_m3_1", generator_kit(tmp_path, GENERATORS)) == 2.0


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the kit's Magic generators"),
    (GENERATORS.replace("cap_mim_m3_1", "cap_mim_m3_2"), "no defaults of the generator of sky130_fd_pr__cap_mim_m3_1"),
    (GENERATORS.replace("wmin 2.00", "wmin 2.50"), "wmin 2.5 and lmin 2, not one positive square minimum"),
    (GENERATORS.replace("lmin 2.00 ", ""), "gives no lmin"),
    (GENERATORS.replace("wmin 2.00", "wmin x"), "gives no wmin"),
])
def test_missing_or_garbled_generator_fails(tmp_path, text, message):
    with pytest.raises(SeacdacError, match=message):
        matching.generator_minimum("cap_mim_m3_1", generator_kit(tmp_path, text))


def capacitor_points(sizes, law):
    return [{"w_um": size, "l_um": size, "mean_ff": law(size, size)} for size in sizes]


def test_capacitance_fit_recovers_area_perimeter_and_corner():
    result = matching.fit_capacitance(capacitor_points((2, 3, 4, 5, 7, 10), lambda w, l: 2.0 * (w + 0.15) * (l + 0.15)))
    assert result["area_ff_per_um2"] == pytest.approx(2.0)
    assert result["perimeter_ff_per_um"] == pytest.approx(0.15)
    assert result["corner_ff"] == pytest.approx(0.045)
    assert result["residual_largest_ff"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_fit_keeps_the_largest_residual_in_either_order(order):
    points = capacitor_points((2, 3, 4, 5), lambda w, l: 2.0 * w * l)
    points[1]["mean_ff"] += 0.2
    points[2]["mean_ff"] -= 0.1
    result = matching.fit_capacitance(points[::order])
    residuals = np.array([point["mean_ff"] for point in points]) - [
        result["area_ff_per_um2"] * s * s + result["perimeter_ff_per_um"] * 4 * s + result["corner_ff"] for s in (2, 3, 4, 5)]
    assert result["residual_largest_ff"] == pytest.approx(residuals[np.argmax(np.abs(residuals))])


def test_capacitance_fit_refuses_too_few_or_equal_sizes():
    with pytest.raises(SeacdacError, match="3 sizes are too few"):
        matching.fit_capacitance(capacitor_points((2, 3, 4), lambda w, l: 2.0 * w * l))
    with pytest.raises(SeacdacError, match="do not separate"):
        matching.fit_capacitance(capacitor_points((2, 2, 3, 3), lambda w, l: 2.0 * w * l))


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_ratios_just_past_the_agreement_limit(order):
    base = np.full(200, 1e-4)
    with pytest.raises(SeacdacError, match="agree within 1e-09 of 1"):
        matching.spread((base + np.linspace(0, 0.99e-9, 200))[::order], scale=1.0)
    assert matching.spread((base + np.linspace(0, 1.01e-9, 200))[::order], scale=1.0)[1] > 0


def ac_raw_text(pairs, currents):
    names = [f"i(v{side}{index})" for side in ("a", "b") for index in range(pairs)]
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names, start=1)]
    lines += ["Values:", " 0\t1.000000e+06,0.000000e+00"] + [f"\t{value}" for value in currents]
    return "\n".join(lines) + "\n"


def test_ac_raw_file_gives_capacitances(tmp_path, monkeypatch):
    path = tmp_path / "units.raw"
    omega = 2 * math.pi * 1e6
    path.write_text(ac_raw_text(1, [f"0.0,{omega * 9e-15!r}", f"1e-12,{omega * 9.1e-15!r}"]))
    monkeypatch.setattr(matching, "_simulate", lambda deck, folder, where: None)
    a, b = matching.run_capacitors("cap_fake", 2.0, 2.0, 1, tmp_path, fake_library(tmp_path, RANDOM_DEVICE), pairs=1)
    assert a == pytest.approx([9.0]) and b == pytest.approx([9.1])


@pytest.mark.parametrize("currents, message", [
    (["0.0,1e-8", "0.0,-1e-8"], "reads no capacitance"),
    (["0.0,1e-8"], "2 value lines, where the header names 3"),
    (["0.0,1e-8", "0.0,oops"], "spicelib cannot read"),
])
def test_bad_ac_raw_file_fails(tmp_path, monkeypatch, currents, message):
    path = tmp_path / "units.raw"
    text = ac_raw_text(1, currents)
    path.write_text(text)
    monkeypatch.setattr(matching, "_simulate", lambda deck, folder, where: None)
    with pytest.raises(SeacdacError, match=message):
        matching.run_capacitors("cap_fake", 2.0, 2.0, 1, tmp_path, fake_library(tmp_path, RANDOM_DEVICE), pairs=1)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the matching data"),
    ("{", "not a JSON file"),
    ("[1, 2]", "not written by seacdac match"),
    ('{"devices": {"nfet": {}}}', "not written by seacdac match"),
    ('{"generator": "seacdac match", "devices": {}}', "no devices"),
    ('{"generator": "seacdac match", "devices": {"nfet": {}}}', "no capacitors"),
    ('{"generator": "seacdac match", "section": "tt_mm", "temperature_c": 27, "devices": {"nfet": {"pair_avt_mv_um": 11.5}}, '
     '"capacitors": {"mim": {}}}', "no entry 'pair_avt_count_error_mv_um'"),
    ('{"generator": "seacdac match", "section": "tt_mm", "temperature_c": 27, "devices": {"nfet": {"pair_avt_mv_um": 11.5, '
     '"pair_avt_count_error_mv_um": 0.1, "points": []}}, "capacitors": {"mim": {"ratio_ac_pct_um": 0.6}}}',
     "nfet: needs two points or more"),
])
def test_missing_or_garbled_matching_table_fails(tmp_path, text, message):
    path = tmp_path / "matching.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SeacdacError, match=message):
        matching.read_fits(path)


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
        matching.read_fits(path)


def test_matching_table_without_the_unit_coefficient_fails(tmp_path):
    table = json.loads((ROOT / "data" / "matching.json").read_text())
    del table["capacitors"]["cap_mim_m3_1"]["ratio_ac_count_error_pct_um"]
    path = tmp_path / "matching.json"
    path.write_text(json.dumps(table))
    with pytest.raises(SeacdacError, match="cap_mim_m3_1: no entry 'ratio_ac_count_error_pct_um'"):
        matching.read_fits(path)


def test_matching_table_that_is_not_text_fails(tmp_path):
    path = tmp_path / "matching.json"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(SeacdacError, match="not a JSON file"):
        matching.read_fits(path)
