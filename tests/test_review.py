"""Tests of the calculations under doc/review."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest


REVIEW = Path(__file__).resolve().parents[1] / "doc/review"


def load(name):
    spec = importlib.util.spec_from_file_location(name, REVIEW / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slope = load("slope_rule")
yields = load("missing_code_yield")
charge = load("input_charge")


# slope rule

def test_search_of_130_keeps_both_sixteens():
    kept = slope.search(130)
    assert kept == ["64", "32", "16", "16r", "2"]
    assert slope.stateless_code(kept) == 130


def test_slope_rule_depends_on_previous_input_in_both_orders():
    kept = slope.search(130)
    assert slope.slope_code(kept, previous_code=100) == 130
    assert slope.slope_code(kept, previous_code=200) == 114


def test_search_just_below_and_at_the_134():
    assert slope.stateless_code(slope.search(133.99)) == 133
    assert slope.search(133.99)[-1] == "1"
    assert slope.search(134) == ["128"]


@pytest.mark.parametrize("value", [-1, float("nan"), "130", None])
def test_search_refuses_garbled_input(value):
    with pytest.raises(slope.ReviewError, match="input must be"):
        slope.search(value)


def test_slope_rule_needs_the_16r():
    weights = tuple(item for item in slope.WEIGHTS if item[0] != "16r")
    with pytest.raises(slope.ReviewError, match="no 16r"):
        slope.slope_code(["64"], 0, weights)


# missing-code yield

def test_nominal_redundancy():
    assert list(yields.redundancy(yields.UNITS)) == [16] * 6 + [0] * 5


def test_redundancy_just_past_zero_fails():
    weights = yields.UNITS.copy()
    assert yields.passes_redundancy(weights)
    weights[-1] = 1.001
    assert not yields.passes_redundancy(weights)


def test_redundancy_fails_at_the_first_and_at_the_last_step():
    first = yields.UNITS.copy()
    first[0] = 528.5
    last = yields.UNITS.copy()
    last[-1] = 1.5
    assert list(yields.passes_redundancy(np.array([first, last]))) == [False, False]
    assert list(yields.passes_redundancy(np.array([yields.UNITS, last]))) == [True, False]
    assert list(yields.passes_redundancy(np.array([last, yields.UNITS]))) == [False, True]


def test_rounding_limit_of_a_gap():
    assert list(yields.missing_codes([2, 1.49], 3.6, codes=4)) == []
    assert list(yields.missing_codes([2, 1.51], 3.6, codes=4)) == [1]


def test_paper_example_of_128_at_134():
    weights = [256, 134, 64, 32, 16, 8, 4, 2, 1]
    missing = yields.missing_codes(weights, 512, codes=512)
    assert list(missing) == list(range(128, 134)) + list(range(384, 390))


def test_rows_are_judged_alone_in_both_orders():
    good = [2, 1.49]
    bad = [2, 1.51]
    forward = yields.produced_codes([good, bad], [3.6, 3.6], codes=4)
    backward = yields.produced_codes([bad, good], [3.6, 3.6], codes=4)
    assert forward.all(axis=1).tolist() == [True, False]
    assert backward.all(axis=1).tolist() == [False, True]


def test_a_weight_of_1_003_loses_no_code():
    weights = yields.UNITS.copy()
    weights[-1] = 1.003
    assert not yields.passes_redundancy(weights)
    assert len(yields.missing_codes(weights, yields.span(weights, yields.TERMINATOR))) == 0


@pytest.mark.parametrize("weights, spans, message", [
    ([2, -1], [3.0], "positive numbers"),
    ([2, float("nan")], [3.0], "positive numbers"),
    ([2, 1], [3.0, 3.0], "one positive input span"),
    ([2, 1], [0.0], "one positive input span"),
])
def test_produced_codes_refuses_garbled_input(weights, spans, message):
    with pytest.raises(yields.ReviewError, match=message):
        yields.produced_codes(weights, spans, codes=4)


def test_grid_must_be_finer_than_the_smallest_weight():
    with pytest.raises(yields.ReviewError, match="finer than"):
        yields.produced_codes([2, 1], [3.0], codes=4, grid=1.0)


def test_negative_sigma_is_refused():
    with pytest.raises(yields.ReviewError, match="unit sigma"):
        yields.draw(-0.01, np.random.default_rng(1))


# input charge

def sweep_text(farads, transient=1e-13):
    count = int(round(charge.SWEEP / charge.STEP)) + 1
    lines = [f"capacitance {charge.VCM + charge.STEP * index:.6e} {farads(index):.6e}" for index in range(count)]
    lines.append(f"transient_charge {transient:.6e}")
    return "\n".join(["Circuit: inn pin", *lines, "Note: done"])


def test_parse_reads_the_sweep():
    volts, farads, transient = charge.parse(sweep_text(lambda index: 150e-15))
    assert len(volts) == int(round(charge.SWEEP / charge.STEP)) + 1
    assert farads[0] == pytest.approx(150e-15)
    assert transient == pytest.approx(1e-13)


def test_parse_fails_without_the_transient_line():
    text = sweep_text(lambda index: 150e-15).replace("transient_charge", "other")
    with pytest.raises(charge.ReviewError, match="no transient_charge"):
        charge.parse(text)


def test_parse_fails_on_a_short_sweep():
    text = "\n".join(sweep_text(lambda index: 150e-15).splitlines()[2:])
    with pytest.raises(charge.ReviewError, match="capacitance points"):
        charge.parse(text)


def test_parse_fails_on_a_garbled_line():
    text = sweep_text(lambda index: 150e-15).replace("capacitance 1.650000e+00 1.500000e-13", "capacitance 1.65 abc")
    with pytest.raises(charge.ReviewError, match="unparsed"):
        charge.parse(text)


def test_parse_fails_on_a_negative_capacitance():
    with pytest.raises(charge.ReviewError, match="not positive"):
        charge.parse(sweep_text(lambda index: -1e-15))


def test_charge_error_of_a_linear_capacitance():
    volts = charge.VCM + charge.STEP * np.arange(int(round(charge.SWEEP / charge.STEP)) + 1)
    slope_per_volt = 60e-15
    farads = 150e-15 + slope_per_volt * (volts - volts[0])
    _, constant = charge.charge_error(volts, np.full_like(volts, 150e-15), 1.0)
    _, rising = charge.charge_error(volts, farads, 1.0)
    assert constant == pytest.approx(0.0, abs=1e-9)
    assert rising == pytest.approx(slope_per_volt / 2 / charge.LSB_CHARGE, rel=1e-6)


def test_charge_error_refuses_a_step_past_the_sweep():
    volts = charge.VCM + charge.STEP * np.arange(int(round(charge.SWEEP / charge.STEP)) + 1)
    farads = np.full_like(volts, 150e-15)
    charge.charge_error(volts, farads, charge.SWEEP)
    with pytest.raises(charge.ReviewError, match="beyond the sweep"):
        charge.charge_error(volts, farads, charge.SWEEP + 0.01)


reset_draw = load("reset_draw")


def test_reset_draw_fails_on_an_ngspice_that_prints_nothing(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setattr(reset_draw, "WORK", tmp_path / "work")
    with pytest.raises(SystemExit, match="ngspice failed"):
        reset_draw.main()


def test_reset_draw_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="not on the PATH"):
        reset_draw.main()


# recovery delays

recovery = load("recovery_delays")


def test_recovery_deck_takes_the_given_delays():
    text = recovery.deck([95, 90, 85], "ss_3v0_125c")
    assert "let delays[0] = 100n" in text
    assert "let delays[1] = 95n" in text and "let delays[2] = 90n" in text and "let delays[3] = 85n" in text
    assert " ss\n" in text and ".param vdd=3.0" in text and ".temp 125" in text


def test_recovery_deck_without_delay_line_fails(monkeypatch, tmp_path):
    bench = tmp_path / "recovery.sp"
    bench.write_text(recovery.BENCH.read_text().replace("let delays[2] = 75n", ""))
    monkeypatch.setattr(recovery, "BENCH", bench)
    with pytest.raises(SystemExit, match="no line for delay 2"):
        recovery.deck([95, 90, 85], "tt")


# bleed share

bleed = load("bleed_share")


def test_bleed_gate_gets_the_shift():
    cell = ".subckt comparator vdd vss inp inn ibias clk outp outn\nXbleed_p drain_p ibias vss vss x w=4 l=8\n.ends\n"
    text = bleed.shifted(cell, "2.05")
    assert "Vshift ibias_shifted ibias dc 2.05m" in text
    assert "Xbleed_p drain_p ibias_shifted vss vss x" in text


def test_bleed_shift_without_bleed_line_fails():
    with pytest.raises(SystemExit, match="no single line"):
        bleed.shifted(".subckt comparator vdd vss inp inn ibias clk outp outn\n.ends\n", "2.05")


# settling time constant and rise delay

settling = load("settling_rc")

CDAC = """\
.subckt cdac vdd vss vin vrefp vcm sample sample_d b[1] b[0] top
Xup0 bottom[0] up_b[0] vrefp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
Xdown0 bottom[0] down[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
Xslow_n0 slow[0] b[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1
Xslow_p0 slow[0] b[0] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
Xslow_cap0 vss slow[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
Xlate0_n late[0] slow[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
Xlate0_p late[0] slow[0] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XC0_0 top bottom[0] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xup1 bottom[1] up_b[1] vrefp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdown1 bottom[1] down[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1
Xslow_n1 slow[1] b[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslow_p1 slow[1] b[1] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
Xslow_cap1 vss slow[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
Xlate1_n late[1] slow[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
Xlate1_p late[1] slow[1] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XC1_0 top bottom[1] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_1 top bottom[1] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCterminator top terminator sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
"""

SETTLING_FIGURES = [("unit_ff", 10.0), ("up_ohm_0", 20000.0), ("down_ohm_0", 6000.0),
                    ("up_ohm_1", 9000.0), ("down_ohm_1", 3000.0)]

# bit 0: 50 fF taken from 3.0 V to 1.0 V by 10 uA, 10 ns; bit 1: 60 fF from 3.0 V to 1.5 V by 20 uA, 4.5 ns
DELAY_FIGURES = [("supply", 3.0), ("threshold_0", 1.0), ("pull_ua_0", 10.0), ("node_ff_0", 50.0),
                 ("threshold_1", 1.5), ("pull_ua_1", 20.0), ("node_ff_1", 60.0)]


def test_settling_devices_and_weights_from_the_netlist():
    found, weights, unit = settling.devices(CDAC)
    assert weights == {0: 1, 1: 2}
    assert found[("up", 1)] == ("pfet_g5v0d10v5", "0.84", "0.5", "1", " ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
    assert found[("down", 1)] == ("nfet_g5v0d10v5", "0.84", "0.5", "1", "")
    assert unit == ("cap_mim_m3_1", "2", "2")
    text = settling.deck(found, unit)
    assert "Xup1 up1 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n" in text
    assert "Xdown0 down0 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1\n" in text
    assert "echo up_ohm_1 = $&up_ohm_1" in text


def test_settling_netlist_without_a_driver_fails():
    with pytest.raises(settling.ReviewError, match="no driver down1"):
        settling.devices(CDAC.replace("Xdown1 ", "Xother1 "))


def test_settling_netlist_without_an_array_fails():
    text = "\n".join(line for line in CDAC.splitlines() if not line.startswith("XC"))
    with pytest.raises(settling.ReviewError, match="no array"):
        settling.devices(text)


def test_delay_devices_and_their_deck():
    delays = settling.delay_devices(CDAC, [0, 1])
    assert [row[0] for row in delays[1]] == ["slow_n1", "slow_p1", "slow_cap1", "late1_n", "late1_p"]
    assert delays[1][0] == ("slow_n1", "slow[1] b[1] vss vss", "nfet_g5v0d10v5",
                            "w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    found, _, unit = settling.devices(CDAC)
    text = settling.deck(found, unit, delays)
    assert "Xthreshold0_n threshold0 threshold0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1\n" in text
    assert "Xthreshold0_p threshold0 threshold0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1\n" in text
    assert "Xpull1 pull1 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218" in text
    assert "Xslow_n1 slow1 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "Xslow_p1 slow1 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5" in text
    assert "Xslow_cap1 0 slow1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1\n" in text
    assert "Xlate1_n late1 slow1 0 0 sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "Vslow1 slow1 0 dc {vdd} ac 1" in text
    assert "let middle_1 = (v(vdd) + threshold_1)/2" in text
    assert text.index("alter vslow1 dc = $&middle_1") < text.index("ac lin 1 1meg 1meg")
    assert text.index("echo pull_ua_1 = $&pull_ua_1") < text.index("ac lin") < text.index("echo node_ff_1")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Xslow_cap1 ", "Xother_cap1 "), "no delay device slow_cap1"),
    (lambda text: text.replace("Xlate0_p late[0] slow[0]", "Xlate0_p late[0] b[0]"), "connects late0_p"),
    (lambda text: text.replace("Xslow_n1 slow[1] b[1] vss", "Xslow_n1 slow[1] late[1] vss"), "connects slow_n1"),
    (lambda text: text.replace(".ends", "Xextra1 vss slow[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1\n.ends"),
     "Xextra1 also sits on slow"),
    (lambda text: text.replace(".ends", "Xload1 slow[1] vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends"),
     "Xload1 also sits on slow"),
])
def test_delay_devices_refuse_another_circuit(change, message):
    with pytest.raises(settling.ReviewError, match=message):
        settling.delay_devices(change(CDAC), [0, 1])


def test_settling_time_constants():
    found, weights, _ = settling.devices(CDAC)
    taus, unit = settling.time_constants(SETTLING_FIGURES, found, weights)
    assert unit == 10.0
    assert taus[("up", 0)] == pytest.approx(0.2)
    assert taus[("up", 1)] == pytest.approx(0.18)
    assert settling.slowest(taus) == (("up", 0), pytest.approx(0.2))


@pytest.mark.parametrize("figures, message", [
    ([item for item in SETTLING_FIGURES if item[0] != "down_ohm_1"], "down_ohm_1"),
    ([item for item in SETTLING_FIGURES if item[0] != "unit_ff"], "unit_ff"),
    ([("unit_ff", 10.0), ("up_ohm_0", -1.0)] + SETTLING_FIGURES[2:], "up_ohm_0"),
    ([("unit_ff", float("nan"))] + SETTLING_FIGURES[1:], "unit_ff"),
    (SETTLING_FIGURES + [("up_ohm_0", 1.0)], "twice"),
])
def test_settling_time_constants_refuse_missing_or_garbled_figures(figures, message):
    found, weights, _ = settling.devices(CDAC)
    with pytest.raises(settling.ReviewError, match=message):
        settling.time_constants(figures, found, weights)


def test_rise_delay_is_the_charge_over_the_current():
    delays = settling.rise_delays(DELAY_FIGURES, [0, 1])
    assert delays[0] == {"node_ff": 50.0, "threshold_v": 1.0, "pull_ua": 10.0, "delay_ns": pytest.approx(10.0)}
    assert delays[1]["delay_ns"] == pytest.approx(4.5)


def test_rise_delay_threshold_just_below_and_at_vdd():
    figures = [(name, 2.999 if name == "threshold_0" else value) for name, value in DELAY_FIGURES]
    assert settling.rise_delays(figures, [0])[0]["delay_ns"] == pytest.approx(50 * 0.001 / 10)
    figures = [(name, 3.0 if name == "threshold_0" else value) for name, value in DELAY_FIGURES]
    with pytest.raises(settling.ReviewError, match="not below vdd"):
        settling.rise_delays(figures, [0])


@pytest.mark.parametrize("figures, message", [
    ([item for item in DELAY_FIGURES if item[0] != "node_ff_1"], "node_ff_1"),
    ([item for item in DELAY_FIGURES if item[0] != "supply"], "supply"),
    ([(name, -1.0 if name == "pull_ua_0" else value) for name, value in DELAY_FIGURES], "pull_ua_0"),
    ([(name, float("nan") if name == "threshold_1" else value) for name, value in DELAY_FIGURES], "threshold_1"),
    (DELAY_FIGURES + [("node_ff_0", 40.0)], "twice"),
])
def test_rise_delays_refuse_missing_or_garbled_figures(figures, message):
    with pytest.raises(settling.ReviewError, match=message):
        settling.rise_delays(figures, [0, 1])


def test_settling_slowest_in_both_orders():
    assert settling.slowest({("up", 0): 0.3, ("down", 1): 0.2})[0] == ("up", 0)
    assert settling.slowest({("up", 0): 0.2, ("down", 1): 0.3})[0] == ("down", 1)
    with pytest.raises(settling.ReviewError, match="no time constants"):
        settling.slowest({})


def test_settling_hand_figure():
    assert settling.hand_settling_ns(1.0) == pytest.approx(np.log(5120))
    assert settling.hand_settling_ns(0.5, 2.0, 256) == pytest.approx(2.0 + 0.5 * np.log(2560))


def test_settling_hand_figure_refuses_a_step_within_the_band():
    assert settling.hand_settling_ns(1.0, 0.0, 0.11) == pytest.approx(np.log(1.1))
    with pytest.raises(settling.ReviewError, match="within the band"):
        settling.hand_settling_ns(1.0, 0.0, 0.1)


@pytest.mark.parametrize("ratio, inside", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_settling_agreement_just_inside_and_past_the_factor(ratio, inside):
    assert settling.agrees(ratio * 2.0, 2.0) is inside


@pytest.mark.parametrize("bench, hand", [(0.0, 2.0), (2.0, -1.0), (float("nan"), 2.0)])
def test_settling_agreement_refuses_non_positive_times(bench, hand):
    with pytest.raises(settling.ReviewError, match="positive"):
        settling.agrees(bench, hand)


# fixtures of the settling bench

FIGURE_COLUMNS = "corner settling_time_ns top_low_v top_high_v\n"


def test_settling_fixture_is_read_by_column_name(tmp_path):
    path = tmp_path / "fixture.txt"
    path.write_text("# run\ncorner top_high_v settling_time_ns top_low_v\ntt 3.2 1.5 -0.02\nss_3v0_125c 2.9 2.5 -0.03\n")
    assert settling.bench_figure("ss_3v0_125c", path=path) == 2.5
    assert settling.bench_figure("tt", "top_high_v", path) == 3.2
    assert settling.bench_figure("ss_3v0_125c", "top_low_v", path) == -0.03


def test_settling_fixture_of_the_run():
    assert settling.FIXTURE.read_text().splitlines()[0] == (
        "# The settling bench's figures at each corner, from: signoff sim -j 3 signoff/sar_core.toml settling "
        "--schematic at commit 726e810")
    assert settling.bench_figure("ss_3v0_125c") == 53.3074
    assert settling.bench_figure("tt", "top_high_v") == 3.28558
    assert settling.bench_figure("ff_3v6_m40c", "top_low_v") == 0.00237966


@pytest.mark.parametrize("text, message", [
    ("", "no first line"),
    ("tt 1.5\n", "no first line"),
    ("# run\n", "no line of column names"),
    ("# run\nss_3v0_125c 1.5 -0.02 3.2\n", "no line of column names"),
    ("# run\ncorner settling_time_ns corner\n", "no line of column names"),
    ("# run\ncorner top_low_v top_high_v\nss_3v0_125c -0.02 3.2\n", "no column settling_time_ns"),
    ("# run\n" + FIGURE_COLUMNS + "tt 1.5 -0.02 3.2\n", "no figure at ss_3v0_125c"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c fast -0.02 3.2\n", "unparsed"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c 1.5 -0.02\n", "unparsed"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c 1.5 -0.02 3.2 4.0\n", "unparsed"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c nan -0.02 3.2\n", "unparsed"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c\n", "unparsed"),
    ("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c 1.5 -0.02 3.2\nss_3v0_125c 1.6 -0.02 3.2\n", "2 rows at ss_3v0_125c"),
])
def test_settling_fixture_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "fixture.txt"
    path.write_text(text)
    with pytest.raises(settling.ReviewError, match=message):
        settling.bench_figure("ss_3v0_125c", path=path)


def switching_rows(settling_ns, words, corner="ss_3v0_125c"):
    lines = ["# run", "corner switching settling_ns word"]
    lines += [f"{corner} {index} {value} {word}" for index, (value, word) in enumerate(zip(settling_ns, words))]
    return "\n".join(lines) + "\n"


# One conversion: the first trial with the 512 up, the 512 falls as the 256 rises, then each bit
# rises alone down to the 1, the 16 before the 16r.
WORDS = [1024, 512, 768, 640, 576, 528, 560, 568, 572, 574, 575]
TIMES = [3.0, 6.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 4.0]


def test_switchings_and_what_each_raises(tmp_path):
    path = tmp_path / "switchings.txt"
    path.write_text(switching_rows(TIMES, WORDS))
    found = settling.switchings("ss_3v0_125c", path)
    assert found[1] == (6.0, 512)
    assert settling.change(found, 1) == ([9], [10])
    assert settling.change(found, 6) == ([5], [])
    assert settling.slowest_switching(found) == (1, 6.0, 9)
    assert settling.slowest_lone_rise(found, 0) == (10, 4.0)


def test_slowest_switching_and_lone_rise_in_both_orders(tmp_path):
    path = tmp_path / "switchings.txt"
    times = TIMES + [3.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 4.5]
    path.write_text(switching_rows(times, WORDS * 2))
    found = settling.switchings("ss_3v0_125c", path)
    assert settling.slowest_switching(found) == (1, 6.0, 9)
    assert settling.slowest_lone_rise(found, 0) == (21, 4.5)
    times = TIMES[:1] + [5.9] + TIMES[2:-1] + [4.5] + [3.0, 6.1] + TIMES[2:-1] + [4.0]
    path.write_text(switching_rows(times, WORDS * 2))
    found = settling.switchings("ss_3v0_125c", path)
    assert settling.slowest_switching(found) == (12, 6.1, 9)
    assert settling.slowest_lone_rise(found, 0) == (10, 4.5)


def test_slowest_switching_must_raise_one_bit(tmp_path):
    path = tmp_path / "switchings.txt"
    path.write_text(switching_rows([7.0] + TIMES[1:], WORDS))
    with pytest.raises(settling.ReviewError, match="first trial"):
        settling.slowest_switching(settling.switchings("ss_3v0_125c", path))
    path.write_text(switching_rows(TIMES, [1024, 1536 + 256] + WORDS[2:]))
    with pytest.raises(settling.ReviewError, match="raises 2 bits"):
        settling.slowest_switching(settling.switchings("ss_3v0_125c", path))
    with pytest.raises(settling.ReviewError, match="raises bit 10 alone"):
        settling.slowest_lone_rise(settling.switchings("ss_3v0_125c", path), 10)


@pytest.mark.parametrize("text, message", [
    (switching_rows(TIMES[:10], WORDS[:10]), "not whole conversions"),
    (switching_rows(TIMES, WORDS).replace("ss_3v0_125c 3 ", "ss_3v0_125c 30 "), "not whole conversions"),
    (switching_rows(TIMES, WORDS) + "ss_3v0_125c 3 5.0 640\n", "switching 3 twice"),
    (switching_rows(TIMES, WORDS, corner="tt"), "not whole conversions"),
    (switching_rows(TIMES, WORDS).replace(" 640\n", " 640.5\n"), "unparsed"),
    (switching_rows(TIMES, WORDS).replace("switching settling_ns", "switching time"), "no column settling_ns"),
])
def test_switchings_refuse_garbled_files(tmp_path, text, message):
    path = tmp_path / "switchings.txt"
    path.write_text(text)
    with pytest.raises(settling.ReviewError, match=message):
        settling.switchings("ss_3v0_125c", path)


# The slowest switching raises the 256 as the 512 falls at 341.7 LSB at tt and ff, and the 32 as the
# 64 falls at 512.3 LSB at ss.
SLOWEST = {"tt": (45, 9, ([9], [10])), "ss_3v0_125c": (70, 6, ([6], [7])), "ff_3v6_m40c": (45, 9, ([9], [10]))}


def test_switchings_of_the_run_agree_with_the_figures_and_the_slowest_of_each_corner():
    assert settling.SWITCHINGS.read_text().startswith(
        "# Generated by doc/review/settling_fixtures.sh from the switching lines of: signoff sim ")
    for corner, slowest in SLOWEST.items():
        found = settling.switchings(corner)
        assert len(found) == 77
        index, bench, bit = settling.slowest_switching(found)
        assert bench == pytest.approx(settling.bench_figure(corner), rel=1e-4)
        assert (index, bit, settling.change(found, index)) == slowest, corner


def test_comparisons_take_the_hand_figure_of_each_switching(tmp_path):
    figures = tmp_path / "figures.txt"
    figures.write_text("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c 6.0 -0.02 2.99\n")
    path = tmp_path / "switchings.txt"
    path.write_text(switching_rows(TIMES, WORDS))
    weights = {10: 512, 9: 256, 0: 1}
    taus = {("up", 10): 0.2, ("down", 10): 0.1, ("up", 9): 0.25, ("down", 9): 0.1, ("up", 0): 0.3, ("down", 0): 0.1}
    delays = {10: {"delay_ns": 3.0}, 9: {"delay_ns": 3.5}, 0: {"delay_ns": 4.0}}
    rows = settling.comparisons(taus, delays, weights, "ss_3v0_125c", figures, path)
    assert rows[0] == ("512 LSB through the up of bit 0", "none", pytest.approx(4.0 + 0.3 * np.log(5120)), 6.0)
    assert rows[1] == ("bit 9 rising, 256 LSB", 1, pytest.approx(3.5 + 0.25 * np.log(2560)), 6.0)
    assert rows[2] == ("bit 0 rising alone, 1 LSB", 10, pytest.approx(4.0 + 0.3 * np.log(10)), 4.0)

    figures.write_text("# run\n" + FIGURE_COLUMNS + "ss_3v0_125c 6.01 -0.02 2.99\n")
    with pytest.raises(settling.ReviewError, match="different runs"):
        settling.comparisons(taus, delays, weights, "ss_3v0_125c", figures, path)


def test_settling_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(settling.ReviewError, match="ngspice is not on PATH"):
        settling.measure("ss_3v0_125c", tmp_path)


# Its users carry xdist_group("settling_at_ss"), so that pytest -n runs them on one worker, which runs it once.
@pytest.fixture(scope="module")
def settling_at_ss(tmp_path_factory):
    (taus, _), delays, weights = settling.measure("ss_3v0_125c", tmp_path_factory.mktemp("settling_rc"))
    return {row[0]: row for row in settling.comparisons(taus, delays, weights, "ss_3v0_125c")}


@pytest.mark.slow
@pytest.mark.xdist_group("settling_at_ss")
def test_settling_bench_within_a_factor_of_the_hand_figure_at_ss(settling_at_ss):
    """The bench's slowest switching at ss raises the 32 at 512.3 LSB, so the hand figure takes that step."""
    _, index, hand, bench = settling_at_ss["bit 6 rising, 32 LSB"]
    assert index == 70
    assert settling.agrees(bench, hand)


@pytest.mark.slow
@pytest.mark.xdist_group("settling_at_ss")
@pytest.mark.xfail(strict=True, reason="at commit 726e810 the lone rise of the 1 takes 11.8 ns at ss against a hand "
                                       "figure of 8.0 ns, 1.48 times, outside the factor of 1.4, and we have not "
                                       "traced the difference")
def test_lone_rise_of_the_1_within_a_factor_of_the_hand_delay_at_ss(settling_at_ss):
    """The 1's own step settles in ln(10) time constants, so the delay makes most of this figure."""
    _, _, hand, bench = settling_at_ss["bit 0 rising alone, 1 LSB"]
    assert settling.agrees(bench, hand)


# switching of the CDAC

switching = load("switching")

SWITCHING_FIXTURE = Path(__file__).resolve().parent / "fixtures/switching_old.txt"
SWITCHING_REPAIRED = Path(__file__).resolve().parent / "fixtures/switching_new.txt"


def switching_log(values=None, skip=None):
    values = values or {}
    lines = ["Circuit: cdac hand-over and bit switching at tt", "found_level         =  1.2e+00"]
    for name in switching.figure_names():
        if name != skip:
            lines.append(f"{name} = {values.get(name, 1.25):.10e}")
    return "\n".join(lines + ["Note: done"])


def fake_ngspice(folder, text):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n")
    program.chmod(0o755)


def stub_runner(tmp_path, monkeypatch):
    """The project's test runner, with a kit of one spinit file under tmp_path."""
    runner = switching.load(switching.ROOT / "tests/ngspice_run.py")
    spinit = tmp_path / "spinit"
    spinit.write_text("* kit\n")
    monkeypatch.setattr(runner, "SPINIT", spinit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return runner


def test_line_fit_against_a_hand_calculation_falling_and_rising():
    # Through 1.0 V at 0.375 and 0.5 V at 0.625, the line falls 2 V over vrefp, so one LSB is 2/1024 V.
    falling = {0.0: 1.70, 0.375: 1.0, 0.625: 0.5, 0.875: 0.02}
    lsb, distances = switching.line_fit(falling)
    assert lsb == pytest.approx(2 / 1024)
    assert distances[0.0] == pytest.approx(-25.6)
    assert distances[0.875] == pytest.approx(10.24)
    assert distances[0.375] == pytest.approx(0) and distances[0.625] == pytest.approx(0)

    rising = {0.0: -0.30, 0.375: 0.5, 0.625: 1.0, 0.875: 1.52}
    lsb, distances = switching.line_fit(rising)
    assert lsb == pytest.approx(2 / 1024)
    assert distances[0.0] == pytest.approx(-25.6)
    assert distances[0.875] == pytest.approx(10.24)


def test_line_fit_refuses_a_flat_or_missing_line():
    with pytest.raises(switching.ReviewError, match="no slope"):
        switching.line_fit({0.0: 1.0, 0.375: 0.5, 0.625: 0.5})
    with pytest.raises(switching.ReviewError, match="no first trial"):
        switching.line_fit({0.0: 1.0, 0.375: 0.5})


def test_charge_lost_is_positive_above_the_reference():
    assert switching.charge_lost(2.45, 2.46, 0.002) == pytest.approx(-5.0)
    assert switching.charge_lost(2.47, 2.46, 0.002) == pytest.approx(5.0)


def test_parse_reads_every_figure():
    values = switching.parse(switching_log({"hand_0990_level": 0.082806}), switching.figure_names())
    assert len(values) == len(switching.figure_names()) == 50
    assert values["hand_0990_level"] == pytest.approx(0.082806)
    assert values["ahead_025_top_high"] == pytest.approx(1.25)


@pytest.mark.parametrize("change, message", [
    (lambda text: switching_log(skip="reference_level"), "no reference_level"),
    (lambda text: text.replace("hand_0875_level = 1.2500000000e+00", "hand_0875_level = abc"), "unparsed"),
    (lambda text: text.replace("hand_0875_level = 1.2500000000e+00", "hand_0875_level ="), "unparsed"),
    (lambda text: text.replace("together_level = 1.2500000000e+00", "together_level = nan"), "nan"),
    (lambda text: text + "\ntogether_level = 1.0", "twice"),
    (lambda text: "", "no hand_0000_top_low and 49 more"),
])
def test_parse_refuses_a_missing_or_garbled_log(change, message):
    with pytest.raises(switching.ReviewError, match=message):
        switching.parse(change(switching_log()), switching.figure_names())


def test_switching_deck_drives_the_cell_in_its_port_order():
    text = switching.deck("tt", 3.3)
    assert "Xdut vdd vss vin vrefp vcm sample sample_d b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] top cdac" in text
    assert "Vsample sample 0 pwl(0 {vdd} 100.0n {vdd} 101.0n 0)" in text
    assert "Vsample_d sample_d 0 pwl(0 {vdd} 105.0n {vdd} 106.0n 0)" in text
    assert text.count("\ntran ") == 12
    assert "alterparam level = 2.8875" in text and "alterparam lead = -100" in text
    assert "meas tran found_bottom_low min v(xdut.bottom[10])" in text


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "0 subcircuits"),
    (".subckt cdac vdd vss vin vrefp vcm sample sample_d top\n.ends\n", "ports"),
])
def test_switching_refuses_a_netlist_without_the_cell(tmp_path, text, message):
    path = tmp_path / "cdac.spice"
    path.write_text(text)
    with pytest.raises(switching.ReviewError, match=message):
        switching.cell(path)


def test_switching_fails_on_an_early_stop_and_on_an_empty_run(tmp_path, monkeypatch):
    runner = stub_runner(tmp_path, monkeypatch)
    fake_ngspice(tmp_path / "early", "Error: the transient hand_0875 stopped early")
    monkeypatch.setenv("PATH", f"{tmp_path / 'early'}:/usr/bin:/bin")
    with pytest.raises(switching.ReviewError, match="stopped early"):
        switching.run("deck\n", "* cell\n", "tt", tmp_path / "run_early", runner)

    fake_ngspice(tmp_path / "empty", "Note: done")
    monkeypatch.setenv("PATH", f"{tmp_path / 'empty'}:/usr/bin:/bin")
    output = switching.run("deck\n", "* cell\n", "tt", tmp_path / "run_empty", runner)
    assert (tmp_path / "run_empty/.spiceinit").read_text() == "* kit\nset num_threads=1\n"
    with pytest.raises(switching.ReviewError, match="printed no"):
        switching.parse(output, switching.figure_names())


def test_switching_fails_without_ngspice(tmp_path, monkeypatch):
    runner = stub_runner(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(switching.ReviewError, match="ngspice is not on PATH"):
        switching.run("deck\n", "* cell\n", "tt", tmp_path / "run", runner)


def switching_fixture(path=SWITCHING_FIXTURE):
    """Each corner's hand-over rows, switching rows and LSB in mV from a fixture."""
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by doc/review/switching.py at commit ")
    corners, corner, table = {}, None, None
    for line in lines[1:]:
        words = line.split()
        if line.startswith(("tt,", "ss_3v0_125c,", "ff_3v6_m40c,")):
            corner = corners.setdefault(line.split(",")[0], {"hand": [], "switching": []})
        elif line.startswith("one LSB on the top plate"):
            corner["lsb"] = float(words[6]) / 1000
        elif line.startswith("Hand-over"):
            table = "hand"
        elif line.startswith("Bit switching"):
            table = "switching"
        elif words and words[0] not in ("vin/vrefp", "b[9]"):
            corner[table].append(words)
    return corners


@pytest.mark.parametrize("path", [SWITCHING_FIXTURE, SWITCHING_REPAIRED])
def test_switching_fixture_holds_the_line_fit_and_the_charge(path):
    corners = switching_fixture(path)
    assert sorted(corners) == ["ff_3v6_m40c", "ss_3v0_125c", "tt"]
    for corner in corners.values():
        levels = {float(row[0]): float(row[6]) for row in corner["hand"]}
        assert sorted(levels) == sorted(switching.FRACTIONS)
        lsb, distances = switching.line_fit(levels)
        assert lsb == pytest.approx(corner["lsb"], abs=1e-7)
        for row in corner["hand"]:
            assert distances[float(row[0])] == pytest.approx(float(row[7]), abs=0.006)
        reference = [float(row[3]) for row in corner["switching"] if row[0] == "reference"]
        assert len(reference) == 1 and len(corner["switching"]) == 5
        for row in corner["switching"]:
            assert switching.charge_lost(float(row[3]), reference[0], lsb) == pytest.approx(float(row[4]), abs=0.006)


def test_switching_fixture_keeps_the_review_signs():
    corners = switching_fixture()
    tt = {row[0]: row for row in corners["tt"]["hand"]}
    assert float(tt["0.990"][2]) < -0.5 and float(tt["0.990"][7]) > 5
    ff = {row[0]: row for row in corners["ff_3v6_m40c"]["switching"]}
    assert float(ff["+0.25"][4]) < -10 and float(ff["-1.00"][4]) == pytest.approx(0, abs=0.05)


def test_switching_record_of_the_repaired_cdac_stays_within_the_rails():
    vdd = {"tt": 3.3, "ss_3v0_125c": 3.0, "ff_3v6_m40c": 3.6}
    for name, corner in switching_fixture(SWITCHING_REPAIRED).items():
        for row in corner["hand"]:
            assert -0.3 < float(row[2]) and float(row[3]) < vdd[name] + 0.3, (name, row)
        for row in corner["switching"]:
            assert -0.3 < float(row[2]) and float(row[1]) < vdd[name] + 0.3, (name, row)
            assert abs(float(row[4])) < 0.01, (name, row)


# charges of the settling bench against hand figures

charges = load("charges")

CHARGES_FIXTURE = Path(__file__).resolve().parent / "fixtures/settling_charges.txt"


def charge_rows():
    lines = CHARGES_FIXTURE.read_text().splitlines()
    assert lines[0].startswith("# Generated by doc/review/settling_fixtures.sh from the conversion and switching "
                               "lines of: signoff sim ")
    names = lines[1].split()
    rows = [dict(zip(names, line.split())) for line in lines[2:]]
    assert all(len(row) == len(names) for row in rows)
    return {(row["corner"], int(row["conversion"])): row for row in rows}


@pytest.fixture(scope="module")
def rendered_cdac():
    from seacdac import design, netlist
    return netlist.render("cdac", design.load(REVIEW.parents[1] / "design/sar10.toml"))


@pytest.mark.parametrize("conversion, model, sign", [(0, "nfet_g5v0d10v5", 1), (2, "pfet_g5v0d10v5", -1)])
def test_charge_from_vin_lies_between_half_and_all_of_the_channel_charge_at_tt(rendered_cdac, conversion, model,
                                                                              sign):
    width, length = charges.input_gates(rendered_cdac)[model]
    least, most = charges.kick_pc(model, width, length, 3.3)
    bench = float(charge_rows()[("tt", conversion)]["vin_pc"])
    assert bench * sign > 0
    assert least <= abs(bench) <= most
    # the bracket is a factor of about 2.4 wide, so half or twice the bench falls outside it
    assert not least <= abs(bench) / 2 <= most and not least <= abs(bench) * 2 <= most


def test_charge_from_vrefp_of_the_first_trial_within_a_factor_of_the_hand_figure_at_tt(rendered_cdac):
    counts = charges.units(rendered_cdac)
    hand = charges.reference_pc(counts[10], sum(counts.values()) + 1, 9.244, 3.3)
    assert hand == pytest.approx(4.7329 * (3.3 - 3.3 * 512 / 1040), rel=1e-4)
    bench = float(charge_rows()[("tt", 0)]["first_trial_vrefp_pc"])
    assert 1 / 1.4 < bench / hand < 1.4
    assert not 1 / 1.4 < bench / hand / 2 < 1.4 and not 1 / 1.4 < 2 * bench / hand < 1.4


def test_charge_fixture_holds_every_corner_and_conversion():
    rows = charge_rows()
    assert sorted(rows) == sorted((corner, index) for corner in ("tt", "ss_3v0_125c", "ff_3v6_m40c")
                                  for index in range(7))
    assert max(abs(float(row["vin_pc"])) for row in rows.values()) < 5.0


GATES = ("Xinput_n10 bottom[10] hold vin vss sky130_fd_pr__nfet_g5v0d10v5 w=184.32 l=0.5 nf=37 ad=1\n"
         "Xinput_p10 bottom[10] hold_b vin vdd sky130_fd_pr__pfet_g5v0d10v5 w=184.32 l=0.5 nf=37 ad=1\n"
         "Xinput_n_terminator terminator hold vin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=1\n"
         "Xinput_p_terminator terminator hold_b vin vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=1\n")


def test_input_gates_are_summed_by_polarity():
    assert charges.input_gates(GATES) == {"nfet_g5v0d10v5": (pytest.approx(184.74), 0.5),
                                          "pfet_g5v0d10v5": (pytest.approx(184.74), 0.5)}


@pytest.mark.parametrize("text, message", [
    ("", "input gates are none"),
    (GATES.replace("pfet_g5v0d10v5", "nfet_g5v0d10v5"), "input gates are \\['nfet_g5v0d10v5'\\]"),
    (GATES.replace("w=0.42 l=0.5 nf=1 ad=1\nXinput_p_terminator", "w=0.42 l=1 nf=1 ad=1\nXinput_p_terminator"),
     "lengths \\[0.5, 1.0\\]"),
])
def test_a_netlist_without_both_input_gates_or_with_two_lengths_fails(text, message):
    with pytest.raises(charges.ReviewError, match=message):
        charges.input_gates(text)


def test_a_netlist_without_units_fails():
    with pytest.raises(charges.ReviewError, match="no units"):
        charges.units(GATES)


def test_the_channel_charge_by_hand():
    # 1 um by 1 um of 11.6 nm oxide is 2.977 fF, on at 3.3 V less 0.789 V, with 0.2755 fF of overlap
    least, most = charges.kick_pc("nfet_g5v0d10v5", 1.0, 1.0, 3.3)
    assert least == pytest.approx(0.5 * 2.977e-3 * 2.511, rel=1e-3)
    assert most == pytest.approx(2.977e-3 * 2.511 + 0.2755e-3 * 3.3, rel=1e-3)
