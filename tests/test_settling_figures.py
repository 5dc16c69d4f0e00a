"""seacdac settling: reading the bench's log, and the charge and excursion figures."""

import argparse
import subprocess
import sys

import numpy as np
import pytest

from seacdac import planner, settling, weights
from seacdac.errors import SeacdacError

WEIGHTS = [1, 2, 4, 8, 16, 16, 32, 64, 128, 256, 512]
VDD = 3.3
SCALE = VDD / 1040
LSB_V = VDD / 1024

# (input in LSB, word at the end, with b[10] as 1024), as the bench's search gives them
CONVERSIONS = [(0.3, 1), (0.3, 1), (1026.7, 2035), (1026.7, 2035), (341.7, 661), (341.7, 661), (512.3, 1025)]
REFERENCE = 6
ZERO_MV = 0.4


def up(word):
    return sum(weight for bit, weight in enumerate(WEIGHTS) if word >> bit & 1)


def log(errors=None, lows=None, highs=None, words=None, reference_error=0.0, kicks=None):
    """The lines that the bench prints for an ideal CDAC, with charge errors in LSB added to its levels."""
    errors = errors or {}
    lines = ["top_lsb_mv = 3.17308", "settling_error_lsb = 0.0003", "settling_time_ns = 1.5",
             "hold_drift_lsb = 0.00025"]
    lines += [f"switching {index} error 0.0001 LSB settling 1.2 ns drift 0.0001 LSB word 1024 low 1.6 V high 3.2 V "
              f"vrefp 0.5 pC" for index in range(77)]
    for index, (input_lsb, word) in enumerate(CONVERSIONS):
        word = (words or {}).get(index, word)
        end = ZERO_MV + 1e3 * SCALE * (up(word) - input_lsb + errors.get(index, 0.0))
        low = (lows or {}).get(index, 1.0)
        high = (highs or {}).get(index, 3.0)
        kick = (kicks or {}).get(index, 0.05)
        lines.append(f"conversion {index} input {input_lsb * LSB_V:.12g} V vrefp {VDD:g} V word {word} end {end:.12g} "
                     f"mV from vcm low {low:g} V high {high:g} V charge vin {kick:g} pC vrefp {10 + index:g} pC "
                     f"vdd {20 - index:g} pC")
    first = ZERO_MV + 1e3 * SCALE * (512 - 512.3 + reference_error)
    lines.append(f"reference conversion {REFERENCE} first trial word 1024 level {first:.12g} mV from vcm")
    return "\n".join(lines) + "\n"


def figures(text):
    return settling.figures(settling.parse(text, 77), WEIGHTS, SCALE, 10, VDD)


# Charge

def test_an_ideal_cdac_keeps_its_charge():
    found, charge = figures(log())
    assert charge.zero_v == pytest.approx(ZERO_MV / 1e3)
    assert charge.residues[2] == pytest.approx(0.3)
    assert max(abs(error) for error in charge.errors) < 1e-6
    assert found["charge_error_lsb"] < 1e-6


@pytest.mark.parametrize("error", [0.249, 0.251, -0.249, -0.251])
def test_charge_error_just_inside_and_past_the_limit(error):
    found, charge = figures(log({2: error}))
    assert found["charge_error_lsb"] == pytest.approx(abs(error), abs=1e-6)
    assert (found["charge_error_lsb"] > 0.25) == (abs(error) > 0.25)
    assert charge.errors[2] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("errors", [{0: 0.4, 4: -0.2}, {0: -0.2, 4: 0.4}])
def test_the_largest_charge_error_is_found_in_either_order(errors):
    found, charge = figures(log(errors))
    assert found["charge_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert [charge.errors[0], charge.errors[4]] == pytest.approx([errors[0], errors[4]], abs=1e-6)


def test_an_error_of_the_reference_moves_every_end():
    # a first trial 0.3 LSB high reads as every end 0.3 LSB low, the reference's own end too
    _, charge = figures(log(reference_error=0.3))
    assert charge.errors == pytest.approx([-0.3] * 7, abs=1e-6)


def test_a_word_that_the_search_does_not_give_fails():
    # the 8 left up at vin = 1026.7 LSB puts the predicted end 8.3 LSB from vcm
    with pytest.raises(SeacdacError, match="conversion 2 ends \\+8.30 LSB from vcm by its word"):
        figures(log(words={2: 2035 + 8}))


def test_a_word_beyond_the_capacitors_fails():
    with pytest.raises(SeacdacError, match="the word 2049 of conversion 0 raises a bit"):
        figures(log(words={0: 2049}))


def test_vrefp_other_than_vdd_fails():
    text = "\n".join(line.replace("vrefp 3.3 V", "vrefp 3.2 V") if line.startswith("conversion 3 ") else line
                     for line in log().splitlines())
    with pytest.raises(SeacdacError, match="conversion 3 has vrefp at 3.2 V"):
        figures(text)


# Excursion

@pytest.mark.parametrize("low, high, beyond", [
    (-0.299, 3.0, 0.299), (-0.301, 3.0, 0.301),
    (1.0, VDD + 0.299, 0.299), (1.0, VDD + 0.301, 0.301),
])
def test_excursion_just_inside_and_past_the_limit_on_either_rail(low, high, beyond):
    found, _ = figures(log(lows={2: low}, highs={0: high}))
    assert found["excursion_v"] == pytest.approx(beyond)
    assert (found["excursion_v"] > 0.3) == (beyond > 0.3)


@pytest.mark.parametrize("lows, highs, beyond", [
    ({2: -0.2, 3: -0.35}, {0: 3.5, 1: 3.4}, 0.35),
    ({2: -0.35, 3: -0.2}, {0: 3.4, 1: 3.5}, 0.35),
    ({2: -0.2, 3: -0.1}, {0: 3.75, 1: 3.6}, 0.45),
    ({2: -0.1, 3: -0.2}, {0: 3.6, 1: 3.75}, 0.45),
])
def test_the_lowest_and_highest_are_found_in_either_order(lows, highs, beyond):
    found, _ = figures(log(lows=lows, highs=highs))
    assert found["top_low_v"] == min(lows.values())
    assert found["top_high_v"] == max(highs.values())
    assert found["excursion_v"] == pytest.approx(beyond)


def test_a_plate_within_both_rails_gives_zero_and_not_a_negative_excursion():
    found, _ = figures(log(lows={0: 0.2}, highs={0: 3.1}))
    assert found["excursion_v"] == 0.0
    assert found["top_low_v"] == 0.2


# Charge from vin at the hand-over, and from vrefp and vdd

@pytest.mark.parametrize("kick", [4.999, 5.001, -4.999, -5.001])
def test_input_kick_just_inside_and_past_the_limit_of_either_sign(kick):
    found, _ = figures(log(kicks={3: kick}))
    assert found["input_kick_pc"] == pytest.approx(abs(kick))
    assert (found["input_kick_pc"] > 5.0) == (abs(kick) > 5.0)


@pytest.mark.parametrize("kicks, conversion, kick", [
    ({1: 0.8, 5: -1.2}, 5, -1.2),
    ({1: -1.2, 5: 0.8}, 1, -1.2),
    ({1: 2.0, 5: -0.5}, 1, 2.0),
    ({1: -0.5, 5: 2.0}, 5, 2.0),
])
def test_the_largest_kick_in_size_is_found_in_either_order(kicks, conversion, kick):
    printed = settling.parse(log(kicks=kicks), 77)
    assert settling.input_kick(printed) == (conversion, kick)


def test_the_largest_charges_from_vrefp_and_vdd():
    found, _ = figures(log())
    assert found["vrefp_charge_pc"] == 16.0
    assert found["vdd_charge_pc"] == 20.0


# Hand-over

HANDOVER = {"inputs_off_ns": 1.5, "handover_gap_ns": 0.5, "handover_skew_ns": 0.1, "release_gap_ns": 1.0,
            "release_skew_ns": 0.3}


def handover_log(**changes):
    values = dict(HANDOVER, **changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_the_handover_log_gives_every_figure():
    assert settling.parse_handover("ngspice noise\n" + handover_log()) == HANDOVER


@pytest.mark.parametrize("text, message", [
    ("", "no figure inputs_off_ns"),
    (handover_log().replace("release_skew_ns = 0.3\n", ""), "no figure release_skew_ns"),
    (handover_log() + "handover_gap_ns = 0.6\n", "handover_gap_ns twice"),
    (handover_log(handover_gap_ns="nan"), "hand-over bench printed nan for handover_gap_ns, which is not a finite"),
    (handover_log(release_gap_ns="1.0.0"), "hand-over bench printed '1.0.0' for release_gap_ns, which is not a number"),
])
def test_a_missing_twice_printed_or_garbled_handover_log_fails(text, message):
    with pytest.raises(SeacdacError, match=message):
        settling.parse_handover(text)


@pytest.mark.parametrize("gap, held", [(0.199, False), (0.201, True), (1.999, True), (2.001, False), (-0.5, False)])
def test_the_handover_gap_just_inside_and_past_each_bound(gap, held):
    faults = settling.handover_faults(dict(HANDOVER, handover_gap_ns=gap))
    assert (not faults) is held
    assert all("engage" in fault for fault in faults)


@pytest.mark.parametrize("gap, held", [(0.199, False), (0.201, True), (5.0, True), (-1.0, False)])
def test_the_release_gap_just_inside_and_past_its_bound(gap, held):
    faults = settling.handover_faults(dict(HANDOVER, release_gap_ns=gap))
    assert (not faults) is held
    assert all("close" in fault for fault in faults)


# Reading the log

def test_the_log_gives_every_figure_and_line():
    printed = settling.parse(log(), 77)
    assert printed.figures == {"top_lsb_mv": 3.17308, "settling_error_lsb": 0.0003, "settling_time_ns": 1.5,
                               "hold_drift_lsb": 0.00025}
    assert len(printed.switchings) == 77 and len(printed.conversions) == 7
    assert printed.conversions[2].word == 2035 and printed.conversions[2].low_v == 1.0
    assert printed.conversions[2].kick_pc == 0.05 and printed.conversions[2].reference_pc == 12.0
    assert printed.conversions[2].supply_pc == 18.0
    assert printed.reference == REFERENCE and printed.reference_word == 1024


def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("damage, message", [
    (lambda text: drop(text, "hold_drift_lsb"), "no figure hold_drift_lsb"),
    (lambda text: text + "settling_error_lsb = 0.1\n", "the figure settling_error_lsb twice"),
    (lambda text: text.replace("settling_time_ns = 1.5", "settling_time_ns = nan"), "not a finite number"),
    (lambda text: text.replace("top_lsb_mv = 3.17308", "top_lsb_mv = 3.1.7"), "not a number"),
    (lambda text: drop(text, "switching 76 "), "no line for switching 76, of 77"),
    (lambda text: text + "switching 77 error 0 LSB settling 1 ns drift 0 LSB word 1 low 1 V high 2 V vrefp 0 pC\n",
     "switching 77, where it has 77"),
    (lambda text: drop(text, "conversion 4 "), "no line for conversion 4, of 7"),
    (lambda text: text + text.splitlines()[-2] + "\n", "conversion 6 twice"),
    (lambda text: text.replace("vrefp 3.3 V word 661", "vrefp inf V word 661"), "not a finite number"),
    (lambda text: text.replace(" high 3 V charge vin 0.05 pC vrefp 11 pC vdd 19 pC\nconversion 2",
                               "\nconversion 2"), "does not parse: conversion 1 input"),
    (lambda text: text.replace("vin 0.05 pC vrefp 13", "vin 0.05.1 pC vrefp 13"),
     "not a number"),
    (lambda text: text.replace("vrefp 16 pC", "vrefp inf pC"), "not a finite number"),
    (lambda text: text.replace("high 3.2 V vrefp 0.5 pC\nswitching 9 ", "high 3.2 V\nswitching 9 "),
     "does not parse: switching 8"),
    (lambda text: text.replace("high 3.2 V vrefp 0.5 pC\nswitching 9 ", "high 3.2 V vrefp x pC\nswitching 9 "),
     "not a number"),
    (lambda text: text.replace("switching 5 error 0.0001 LSB", "switching 5 error LSB"),
     "does not parse: switching 5"),
    (lambda text: drop(text, "reference"), "0 reference lines"),
    (lambda text: text + text.splitlines()[-1] + "\n", "2 reference lines"),
    (lambda text: text.replace("reference conversion 6", "reference conversion 9"), "names conversion 9"),
    (lambda text: "", "no figure top_lsb_mv"),
])
def test_a_missing_twice_printed_or_garbled_log_fails(damage, message):
    with pytest.raises(SeacdacError, match=message):
        settling.parse(damage(log()), 77)


# The command

def test_the_command_fails_on_a_netlist_without_a_cdac(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    done = subprocess.run([sys.executable, "-m", "seacdac", "settling", str(path), "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "does not define cdac" in done.stderr
    assert " = " not in done.stdout


def test_an_ngspice_error_in_the_bench_fails(tmp_path, monkeypatch):
    header = tmp_path / "broken.spice"
    header.write_text(".param vdd=3.3\n.param broken={undefined_term}\n")
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(".subckt cdac vdd vss vin vrefp vcm sample sample_d top\n.ends\n")
    measured = type("Result", (), {"steps": tuple(range(11)), "seconds": 0.0})
    monkeypatch.setattr(settling.weights, "measure", lambda *arguments: measured)
    with pytest.raises(SeacdacError, match="ngspice failed on the settling bench on cdac"):
        settling.run(netlist, header, tmp_path / "work")


def test_an_ngspice_error_in_the_handover_bench_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(".subckt cdac vdd vss vin vrefp vcm sample sample_d top\n.ends\n")
    measured = type("Result", (), {"steps": tuple(range(11)), "seconds": 0.0})
    monkeypatch.setattr(settling.weights, "measure", lambda *arguments: measured)

    def simulate(deck, folder, where):
        if "hand-over" in where:
            raise SeacdacError(f"ngspice failed on {where}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / settling.LOG).write_text(log())

    monkeypatch.setattr(settling.matching, "_simulate", simulate)
    with pytest.raises(SeacdacError, match="ngspice failed on the hand-over bench on cdac"):
        settling.run(netlist, None, tmp_path / "work")


def test_the_command_prints_every_figure_once(tmp_path, monkeypatch, capsys):
    bits, steps = planner.arrange(WEIGHTS)
    result = weights.Result("cdac", bits, steps, np.array(WEIGHTS, dtype=float), {}, SCALE, SCALE / LSB_V, 0, 6.0, ())
    monkeypatch.setattr(settling, "run", lambda *arguments: (result, settling.parse(log({3: 0.3}), 77), HANDOVER,
                                                             60.0, VDD))
    settling.main(argparse.Namespace(netlist="cdac.spice", header=None, work=str(tmp_path)))
    printed = capsys.readouterr().out.splitlines()
    found = dict(line.split(" = ") for line in printed if " = " in line)
    assert list(found) == ["top_lsb_mv", "settling_error_lsb", "settling_time_ns", "hold_drift_lsb",
                           "charge_error_lsb", "top_low_v", "top_high_v", "excursion_v", "input_kick_pc",
                           "vrefp_charge_pc", "vdd_charge_pc", *HANDOVER, "simulation_s"]
    assert float(found["charge_error_lsb"]) == pytest.approx(0.3, abs=1e-5)
    assert found["excursion_v"] == "0" and found["simulation_s"] == "66.0"
    assert any(line.startswith("conversion 3:") and "charge error +0.3000 LSB" in line for line in printed)


# The hand-over command

LIMITS_TEXT = """[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_125c"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"
"""


def test_the_corners_of_a_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT)
    assert settling.corners(path) == {"tt": ("tt", 3.3, 27.0, "nom"), "ss_3v0_125c": ("ss", 3.0, 125.0, "high")}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ("[[corner]\nname = 1\n", "limits.toml"),
    (LIMITS_TEXT.replace('vdd = 3.0\n', ''), "without a name, process, vdd and temp"),
    (LIMITS_TEXT.replace('vdd = 3.0\n', 'vdd = "high"\n'), "without a name, process, vdd and temp"),
    (LIMITS_TEXT.replace('cap = "high"', 'cap = "low"'), "res 'high' and cap 'low'"),
    (LIMITS_TEXT.replace('res = "high"\ncap = "high"', 'res = "hot"\ncap = "hot"'), "res 'hot'"),
])
def test_a_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SeacdacError, match=message):
        settling.corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(SeacdacError, match="limits file"):
        settling.corners(tmp_path / "none.toml")


def test_the_header_of_a_slow_corner_takes_its_resistors_and_capacitors():
    header = settling.corner_header("ss", 3.0, 125.0, "high")
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert "parameters_cap_high.spice" in header and "res_high__cap_high__lin.spice" in header
    assert "_nom" not in header and "typical" not in header
    assert header.endswith(".temp 125\n.param vdd=3")


def handover_command(tmp_path, monkeypatch, corners, **changes):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(".subckt cdac vdd vss vin vrefp vcm sample sample_d top\n.ends\n")

    def simulate(deck, folder, where):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / settling.LOG).write_text(handover_log(**changes))

    monkeypatch.setattr(settling.matching, "_simulate", simulate)
    monkeypatch.setattr(settling, "corner_header", lambda *corner: ".param vdd=3.3")
    settling.handover_main(argparse.Namespace(netlist=str(netlist), corner=corners, work=str(tmp_path / "work")))


def test_the_handover_command_passes_a_break_before_make(tmp_path, monkeypatch, capsys):
    handover_command(tmp_path, monkeypatch, None)
    printed = capsys.readouterr().out
    assert "break before make at both edges at tt, ss_3v0_125c, ff_3v6_m40c" in printed
    assert "tt: inputs_off_ns 1.5, handover_gap_ns 0.5," in printed


@pytest.mark.parametrize("changes, message", [
    ({"handover_gap_ns": -0.8}, "ss_3v0_125c: hand-over fault: the drivers engage -0.800 ns after"),
    ({"handover_gap_ns": 2.1}, "tt: hand-over fault: the drivers engage 2.100 ns after"),
    ({"release_gap_ns": 0.1}, "tt: hand-over fault: the input gates close 0.100 ns after"),
])
def test_the_handover_command_fails_past_a_bound(tmp_path, monkeypatch, capsys, changes, message):
    with pytest.raises(SystemExit) as exit:
        handover_command(tmp_path, monkeypatch, ["tt", "ss_3v0_125c"], **changes)
    assert exit.value.code == 1
    assert message in capsys.readouterr().out


def test_the_handover_command_refuses_an_unknown_corner(tmp_path, monkeypatch):
    with pytest.raises(SeacdacError, match="no corner unknown"):
        handover_command(tmp_path, monkeypatch, ["unknown"])
