"""The redundant-weight planner: coverage, the paper's examples, proposals, draws, netlists and plan files."""

import tomllib

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, planner
from seacdac.errors import SeacdacError
from test_plots import assert_png

BINARY_9 = "1,2,4,8,16,32,64,128,256"
REDUNDANT_9 = "1,2,4,8,16,16,32,64,128,256"
CDAC4 = ROOT / "tests" / "cases" / "cdac4.spice"


def plan(capsys, tmp_path, *words):
    """Output lines of seacdac plan, which must succeed."""
    assert cli.main(["plan", *words, "--plot", str(tmp_path / "plan.png")]) == 0
    return capsys.readouterr().out.splitlines()


def refused(capsys, tmp_path, *words):
    """The error of seacdac plan, which must fail and write nothing."""
    assert cli.main(["plan", *words, "--plot", str(tmp_path / "plan.png")]) == 2
    assert not (tmp_path / "plan.png").exists()
    return capsys.readouterr().err


def missing(weights, errors=None, bits=None):
    bits, steps = planner.arrange(weights, bits)
    return list(planner.missing_codes(planner.apply_errors(steps, errors or {}), bits))


def report(lines):
    """The lines of the report proper, without the source of the weights and the paths."""
    return [line for line in lines[1:] if not line.startswith(("plot written", "plan written"))]


# The paper's examples (Section 2.2)

def test_binary_9_bit_with_the_128_at_134(capsys, tmp_path):
    lines = plan(capsys, tmp_path, "--bits", "9", "--weights", BINARY_9, "--error", "128=+6")
    assert "missing codes (12): 128-133, 384-389" in lines
    assert missing([1, 2, 4, 8, 16, 32, 64, 128, 256], {"128": 6}) == list(range(128, 134)) + list(range(384, 390))
    assert "least r_k: -6 at step 2 (128)" in lines
    assert_png(tmp_path / "plan.png")


def test_redundant_9_bit_reaches_every_code_for_each_single_error(capsys, tmp_path):
    lines = plan(capsys, tmp_path, "--bits", "9", "--weights", REDUNDANT_9, "--single-errors", "16")
    assert "missing codes: none" in lines
    # 5 weights, errors of -16 to +16 in steps of 0.25 without 0, less the 16 at 0 LSB.
    assert ("single errors of up to +-16 LSB in steps of 0.25 LSB on 256, 128, 64, 32, 16: "
            "639 cases, 639 reach every code") in lines


def test_single_errors_cover_the_steps_above_the_redundant_weight():
    bits, steps = planner.arrange([1, 2, 4, 8, 16, 16, 32, 64, 128, 256])
    cases, rows = planner.single_errors(steps, 16, 1)
    assert len(cases) == 5 * 32 - 1 and ("16", -16) not in cases
    assert {label for label, _ in cases} == {"256", "128", "64", "32", "16"}
    assert planner.reached(rows, bits).all()


def test_single_error_just_past_the_redundancy_loses_codes():
    weights = [1, 2, 4, 8, 16, 16, 32, 64, 128, 256]
    assert missing(weights, {"128": 16}) == []
    assert missing(weights, {"128": 17}) != []


def test_two_errors_together_lose_the_top_codes(capsys, tmp_path):
    lines = plan(capsys, tmp_path, "--bits", "9", "--weights", REDUNDANT_9, "--error", "256=-16", "--error", "128=-16")
    assert "missing codes (16): 496-511" in lines
    assert "sum of the weights: 495 LSB, where full scale needs 511" in lines
    assert "least r_k: 0 at step 6 (16r)" in lines


# Reports in both orders

@pytest.mark.parametrize("errors, least", [
    (["256=+20", "1=+0.25"], "least r_k: -3.75 at step 1 (256)"),
    (["256=+0.25", "1=+0.5"], "least r_k: -0.5 at step 10 (1)"),
])
def test_report_is_the_same_in_both_list_orders(capsys, tmp_path, errors, least):
    words = [word for error in errors for word in ("--error", error)]
    forward = plan(capsys, tmp_path, "--weights", REDUNDANT_9, *words)
    backward = plan(capsys, tmp_path, "--weights", ",".join(reversed(REDUNDANT_9.split(","))), *words)
    assert report(forward) == report(backward)
    assert least in forward


def test_report_has_r_k_for_every_step(capsys, tmp_path):
    lines = plan(capsys, tmp_path, "--weights", REDUNDANT_9, "--error", "64=-3")
    rows = [line.split() for line in lines if line[:4].strip().isdigit()]
    assert [row[2] for row in rows] == ["256", "128", "64", "32", "16", "16r", "8", "4", "2", "1"]
    assert [float(row[6]) for row in rows] == [13, 13, 19, 16, 16, 0, 0, 0, 0, 0]


def test_tie_of_the_least_r_k_names_the_first_step():
    r = planner.redundancy([8, 4, 2, 1])
    assert list(r) == [0, 0, 0, 0]
    lines = planner.report(3, planner.arrange([1, 2, 4])[1], np.array([4.0, 2, 1]), [], "test")
    assert "least r_k: 0 at step 1 (4)" in lines


# Limits

def test_r_k_of_zero_loses_no_code_and_of_minus_one_loses_one(capsys, tmp_path):
    lines = plan(capsys, tmp_path, "--bits", "2", "--weights", "1,2")
    assert "least r_k: 0 at step 1 (2)" in lines and "missing codes: none" in lines
    lines = plan(capsys, tmp_path, "--bits", "2", "--weights", "1,2", "--error", "2=+1")
    assert "least r_k: -1 at step 1 (2)" in lines and "missing codes (1): 2" in lines


def test_rounding_hides_a_gap_under_half_an_lsb():
    # With the 2 at 2.49 the credited sums are 0, 1, 2.49, 3.49, and 2.49 rounds to 2.
    assert missing([1, 2], {"2": 0.49}) == []
    assert missing([1, 2], {"2": 0.51}) == [2]


def test_redundancy_just_past_the_budget_in_the_proposal():
    bits, steps = planner.propose(10, 16)
    weights = planner.nominal(steps)
    assert planner.missing_codes(weights, bits).size == 0
    assert list(planner.redundancy(weights)) == [16] * 6 + [0] * 5


# Hand calculation

def test_hand_calculation_of_a_binary_array_with_the_4_at_6():
    # 4-bit binary array, search order 8, 6, 2, 1 with the 4 at 6, inputs 0 to 16 LSB.
    # Below 8 the 8 stays down. Inputs 0 to 5.99 keep only the 2 and the 1, so the sums are
    # 0, 1, 2 and 3 (3 holds from 3 to 5.99). From 6 the 6 stays up, giving 6, 7, 8 with the 2,
    # and 9 with both, up to 7.99, which already gives 8 (6 + 2). From 8 the 8 stays up and the
    # 6 too once the input reaches 14, so 8 to 11 and then 14, 15, 16 (16 clips to 15).
    # Reached: 0-3, 6-11, 14, 15. Missing: 4, 5, 12, 13. r_k: 8 gives 1 + 9 - 8 = 2,
    # 6 gives 1 + 3 - 6 = -2, and 2 and 1 give 0.
    assert missing([1, 2, 4, 8], {"4": 2}) == [4, 5, 12, 13]
    assert list(planner.redundancy([8, 6, 2, 1])) == [2, -2, 0, 0]


# Exact walk

def test_a_tread_shorter_than_the_grid_is_found_at_every_grid():
    # Sums 0, 2.495 (held from 2.495 to 2.5 only), 2.5; code 2 comes from the short tread alone.
    weights = [[2.5, 2.495]]
    for grid in (1 / 64, 1 / 1024, 1 / 65536):
        assert list(np.flatnonzero(~planner.reached(weights, 2, grid)[0])) == [1]
    # The grid alone loses the tread until it is finer than 0.005 LSB.
    assert list(np.flatnonzero(~planner.reached(weights, 2, 1 / 64, on_breakpoints=False)[0])) == [1, 2]
    assert list(np.flatnonzero(~planner.reached(weights, 2, 1 / 1024, on_breakpoints=False)[0])) == [1]


def test_finer_grids_give_the_same_answer_on_the_paper_example():
    weights = [256, 134, 64, 32, 16, 8, 4, 2, 1]
    answers = [list(planner.missing_codes(weights, 9, grid)) for grid in (1 / 64, 1 / 256, 1 / 1000)]
    assert answers[0] == answers[1] == answers[2] == list(range(128, 134)) + list(range(384, 390))


def test_rows_are_judged_alone_in_both_orders():
    good, bad = [2, 1.49], [2, 1.51]
    assert planner.reached([good, bad], 2).all(axis=1).tolist() == [True, False]
    assert planner.reached([bad, good], 2).all(axis=1).tolist() == [False, True]


def test_transfer_steps_at_the_subset_sums():
    inputs, codes = planner.transfer([4, 3, 1], 3)
    assert list(inputs) == [0, 1, 3, 4, 5, 7, 8]
    assert list(codes) == [0, 1, 3, 4, 5, 7, 7]


@pytest.mark.parametrize("weights, grid, message", [
    ([[2, -1]], 1 / 64, "positive numbers"),
    ([[2, float("nan")]], 1 / 64, "positive numbers"),
    ([[2, 1]], 1.0, "finer than the smallest weight"),
    ([[2, 1]], 0.0, "finer than the smallest weight"),
])
def test_walk_refuses_garbled_weights(weights, grid, message):
    with pytest.raises(SeacdacError, match=message):
        planner.reached(weights, 2, grid)


# Proposal and yield

def test_proposal_for_10_bits_and_16(capsys, tmp_path):
    bits, steps = planner.propose(10, 16)
    assert sorted(step.weight for step in steps) == [1, 2, 4, 8, 16, 16, 32, 64, 128, 256, 512]
    assert [step.label for step in steps] == ["512", "256", "128", "64", "32", "16", "16r", "8", "4", "2", "1"]
    by_bit = {step.bit: step.label for step in steps}
    assert (by_bit[4], by_bit[5], by_bit[6], by_bit[10]) == ("16", "16r", "32", "512")
    lines = plan(capsys, tmp_path, "--unit-sigma", "0.005", "--draws", "50")
    assert "missing codes: none" in lines
    assert any(line.startswith("yield: 100.0% of 50 draws") for line in lines)


def test_proposal_places_a_budget_between_two_binary_weights():
    bits, steps = planner.propose(6, 5)
    assert [step.label for step in steps] == ["32", "16", "8", "5r", "4", "2", "1"]
    assert [step.bit for step in steps] == [6, 5, 4, 3, 2, 1, 0]
    assert list(planner.redundancy(planner.nominal(steps))) == [5, 5, 5, 3, 0, 0, 0]


@pytest.mark.parametrize("bits, budget, message", [
    (10, 513, "from 0 to 512"),
    (10, -1, "from 0 to 512"),
    (1, 0, "from 2 to 14"),
    (15, 16, "from 2 to 14"),
])
def test_proposal_refuses_a_budget_or_resolution_out_of_range(bits, budget, message):
    with pytest.raises(SeacdacError, match=message):
        planner.propose(bits, budget)


def test_draws_are_fixed_by_the_seed_and_exact_at_zero_sigma():
    bits, steps = planner.propose(10, 16)
    weights = planner.nominal(steps)
    assert np.array_equal(planner.draw(steps, bits, weights, 0.0, 5), np.tile(weights, (5, 1)))
    assert np.array_equal(planner.draw(steps, bits, weights, 0.01, 5, seed=3),
                          planner.draw(steps, bits, weights, 0.01, 5, seed=3))


def test_draws_err_by_the_area_law_with_the_terminating_unit():
    bits, steps = planner.propose(10, 16)
    sigma = 0.05
    drawn = planner.draw(steps, bits, planner.nominal(steps), sigma, 4000)
    binary = [not step.redundant for step in steps]
    # The binary weights and the terminating unit make up the full scale of 1024 LSB in each draw.
    terminator = 1024 - drawn[:, binary].sum(axis=1)
    assert terminator.mean() == pytest.approx(1, abs=0.01)
    assert terminator.std() == pytest.approx(sigma, rel=0.1)
    # The 16r holds no input charge, so it errs by sigma * sqrt(16) and a little through the full scale.
    assert drawn[:, 6].std() == pytest.approx(sigma * 4, rel=0.1)


def test_yield_falls_with_the_unit_sigma():
    bits, steps = planner.propose(10, 16)
    weights = planner.nominal(steps)
    assert planner.mismatch_yield(steps, bits, weights, 0.0, 20)[0] == 1.0
    share, lost = planner.mismatch_yield(steps, bits, weights, 0.03, 100)
    assert 0 < share < 1 and lost.max() > 0


@pytest.mark.parametrize("sigma, draws, message", [
    (-0.01, 10, "unit sigma"),
    (float("nan"), 10, "unit sigma"),
    (0.01, 0, "number of draws"),
])
def test_draws_refuse_garbled_settings(sigma, draws, message):
    bits, steps = planner.propose(4, 2)
    with pytest.raises(SeacdacError, match=message):
        planner.draw(steps, bits, planner.nominal(steps), sigma, draws)


# Garbled input

@pytest.mark.parametrize("words, message", [
    (["--weights", ""], "the weight list is empty"),
    (["--weights", "1,2,x,8"], "the weight 'x' is not a number"),
    (["--weights", "1,-2,4"], "the weight '-2' must be a positive whole number"),
    (["--weights", "1,2,2.5,4"], "must be a whole number of LSB"),
    (["--weights", "1,2,4", "--bits", "4"], "4 bits need the weight 8"),
    (["--weights", BINARY_9, "--bits", "8"], "the weight 256 is larger than 128, the largest weight of 8 bits"),
    (["--weights", "2,4,8"], "the weight list has no weight of 1"),
    (["--weights", "1,2,2,2,4"], "repeats 2 2 times"),
    (["--weights", BINARY_9, "--error", "100=+2"], "an error on the weight 100, which is not in the list"),
    (["--weights", BINARY_9, "--error", "16r=+1"], "an error on the weight 16r, which is not in the list"),
    (["--weights", BINARY_9, "--error", "128"], "must read WEIGHT=ERROR"),
    (["--weights", BINARY_9, "--error", "128=six"], "must read WEIGHT=ERROR"),
    (["--weights", BINARY_9, "--error", "128=+1", "--error", "128=+2"], "two errors on the weight 128"),
    (["--weights", REDUNDANT_9, "--error", "16=-16"], "is 0 LSB, and a capacitor must be larger than 0"),
    (["--weights", BINARY_9, "--from", str(CDAC4)], "not both"),
    (["--weights", BINARY_9, "--redundancy", "16"], "--redundancy proposes weights"),
    (["--redundancy", "600"], "from 0 to 512"),
    (["--weights", BINARY_9, "--grid", "1"], "finer than the smallest weight"),
    (["--weights", BINARY_9, "--unit-sigma", "-0.1"], "unit sigma"),
    (["--weights", BINARY_9, "--offset-target-mv", "0"], "--offset-target-mv must be a positive number of mV, not 0"),
    (["--weights", BINARY_9, "--offset-target-mv", "-1.3"], "must be a positive number of mV, not -1.3"),
    (["--weights", BINARY_9, "--offset-target-mv", "nan"], "must be a positive number of mV, not nan"),
    (["--weights", BINARY_9, "--single-errors", "16"], "no redundant weight"),
    (["--weights", REDUNDANT_9, "--single-errors", "16", "--error-step", "0.3"], "whole number of steps"),
])
def test_garbled_input_fails_with_a_clear_message(capsys, tmp_path, words, message):
    assert message in refused(capsys, tmp_path, *words)


def test_plan_file_needs_the_yield_and_nominal_weights(capsys, tmp_path):
    out = tmp_path / "sar10.plan.toml"
    assert "needs --unit-sigma" in refused(capsys, tmp_path, "--out", str(out))
    assert "leave out --error" in refused(capsys, tmp_path, "--out", str(out), "--unit-sigma", "0.005",
                                          "--offset-target-mv", "1.3", "--error", "128=+6")
    assert "needs --offset-target-mv" in refused(capsys, tmp_path, "--out", str(out), "--unit-sigma", "0.005")
    assert not out.exists()


# Netlists

def test_weights_of_the_4_bit_netlist(capsys, tmp_path):
    assert planner.read_netlist(CDAC4) == ([1, 2, 2, 4, 8], 2, [])
    lines = plan(capsys, tmp_path, "--from", str(CDAC4))
    assert [line.split()[2] for line in lines if line[:4].strip().isdigit()] == ["8", "4", "2", "2r", "1"]
    assert "missing codes: none" in lines
    lines = plan(capsys, tmp_path, "--from", str(CDAC4), "--error", "4=+3")
    assert "least r_k: -1 at step 2 (4)" in lines and "missing codes (2): 6, 14" in lines


def test_netlist_without_its_redundant_weight_misses_codes(capsys, tmp_path):
    path = tmp_path / "cdac4.spice"
    text = CDAC4.read_text().replace("XC2 b[2] top", "XC2 vss vss").replace("b[3]", "b[2]").replace("b[4]", "b[3]")
    path.write_text(text)
    assert planner.read_netlist(path) == ([1, 2, 4, 8], 3, [])
    lines = plan(capsys, tmp_path, "--from", str(path), "--error", "4=+2")
    assert "missing codes (4): 4-5, 12-13" in lines


def test_empty_bit_line_is_read_without_it_and_named(capsys, tmp_path):
    path = tmp_path / "cdac4.spice"
    path.write_text(CDAC4.read_text().replace("XC2 b[2] top", "XC2 vss vss"))
    assert planner.read_netlist(path) == ([1, 2, 4, 8], 3, [2])
    lines = plan(capsys, tmp_path, "--from", str(path), "--error", "4=+2")
    assert lines[0].startswith(f"4-bit array of 4 capacitors (from {path}, 3 dummies, no capacitor on b[2])")
    assert "missing codes (4): 4-5, 12-13" in lines


def test_every_code_fails_after_the_report_when_a_code_is_missing(capsys, tmp_path):
    plot = str(tmp_path / "plan.png")
    arguments = ["plan", "--from", str(CDAC4), "--plot", plot, "--every-code"]
    assert cli.main(arguments + ["--error", "4=+3"]) == 2
    captured = capsys.readouterr()
    assert "missing codes (2): 6, 14" in captured.out.splitlines()
    assert captured.err.strip() == "seacdac plan: 2 of 16 codes missing (6, 14), where --every-code asks for all"

    assert cli.main(arguments + ["--error", "4=-0.5"]) == 0
    assert "missing codes: none" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("change, message", [
    (None, "cannot read the netlist"),
    (lambda text: "* nothing here\n.end\n", "no sky130_fd_pr__cap_mim_m3_1 instances"),
    (lambda text: text.replace("w=2 l=2 mf=1 m=1", "w=2x l=2 mf=1 m=1"), "XC0 has w=2x, which is not a number"),
    (lambda text: text.replace("w=2 l=2 mf=1 m=1", "w=2 l=-2 mf=1 m=1"), "XC0 has l=-2, which is not a positive"),
    (lambda text: text.replace("w=2 l=2 mf=1 m=1", "l=2 mf=1 m=1"), "XC0 has no w"),
    (lambda text: text.replace("w=2 l=2 mf=1 m=1", "w=2 l=2 mf"), "XC0 has the parameter 'mf', not KEY=VALUE"),
    (lambda text: text.replace("XC0 top b[0]", "XC0 top b[0] extra"), "XC0 has 3 nodes"),
    (lambda text: text.replace("XC0 top b[0]", "XC0 top bit0"), "bottom plate on bit0"),
    (lambda text: text.replace("XT top vss", "XT vss vss"), "terminating unit on terminator or vss is 0 units"),
    (lambda text: text.replace("w = 2 l = 2 mf = 8", "w = 2 l = 3.1 mf = 8"), "XC4 is 12.4 units"),
    (lambda text: text.replace("XC1 top b[1]", "XC1 top b[9]"), "b[9] is 2 units, less than the 8 of b[4]"),
    (lambda text: text.replace("w=2 l=2 mf=2 m=1", "w=2 l=2 mf=3 m=1"), "b[2] is 2 units, less than the 3 of b[1]"),
    (lambda text: text.replace("top", "up"), "no sky130_fd_pr__cap_mim_m3_1 has a node"),
    (lambda text: "+ w=2\n" + text, "continuation line"),
])
def test_missing_or_garbled_netlist_fails(capsys, tmp_path, change, message):
    path = tmp_path / "cdac.spice"
    if change is not None:
        path.write_text(change(CDAC4.read_text()))
    assert message in refused(capsys, tmp_path, "--from", str(path))


# Plan file and design file

def test_plan_file_round_trip(capsys, tmp_path):
    out = tmp_path / "plan.toml"
    plan(capsys, tmp_path, "--bits", "6", "--redundancy", "4", "--unit-sigma", "0.01", "--draws", "20",
         "--offset-target-mv", "0.9", "--out", str(out))
    text = out.read_text()
    assert text.startswith("# Generated by seacdac plan ")
    table = tomllib.loads(text)
    assert table["plan"] == {"bits": 6, "redundancy_lsb": 4, "unit_sigma": 0.01, "draws": 20, "seed": 1,
                             "grid_lsb": 0.015625, "yield": 1.0}
    assert table["comparator"] == {"pair_offset_target_mv": 0.9}
    assert [(step["bit"], step["weight"], step["label"], step["redundancy_lsb"]) for step in table["step"]] == [
        (6, 32, "32", 4), (5, 16, "16", 4), (4, 8, "8", 4), (2, 4, "4", 4), (3, 4, "4r", 0), (1, 2, "2", 0),
        (0, 1, "1", 0)]
    bits, steps = planner.read_plan(out)
    assert bits == 6 and [step.label for step in steps] == [step["label"] for step in table["step"]]


def test_committed_plan_follows_the_planner(root):
    bits, steps = planner.propose(10, 16)
    share, _ = planner.mismatch_yield(steps, bits, planner.nominal(steps), 0.005)
    expected = planner.plan_text(bits, 16, 0.005, planner.DRAWS, planner.SEED, planner.GRID_LSB, share, steps, 1.3)
    assert (root / "design" / "sar10.plan.toml").read_text() == expected


@pytest.mark.parametrize("change, message", [
    (None, "cannot read the plan"),
    (lambda text: text.replace("# Generated by seacdac plan", "# Written"), "not written by seacdac plan"),
    (lambda text: text.replace("[plan]", "[plan"), "not a TOML file"),
    (lambda text: text.replace("seed = 1\n", ""), "[plan] has no seed"),
    (lambda text: text.replace("[comparator]\n", ""), "no [comparator] table"),
    (lambda text: text.replace("pair_offset_target_mv = 1.3\n", ""), "[comparator] has no pair_offset_target_mv"),
    (lambda text: text.replace('label = "16r"', 'label = "16b"'), "step 7 is bit 5, weight 16, label '16b'"),
    (lambda text: text.replace("bit = 4\n", "bit = 5\n", 1), "step 6 is bit 5"),
    (lambda text: text.replace("weight = 512", "weight = 500"), "10 bits need the weight 512"),
    (lambda text: text.replace("bits = 10", "bits = 9"), "larger than 256, the largest weight of 9 bits"),
    (lambda text: text.replace('weight = 8\nlabel = "8"\n', 'label = "8"\n'), "step 8 has no weight"),
])
def test_missing_or_garbled_plan_fails(root, tmp_path, change, message):
    path = tmp_path / "sar10.plan.toml"
    if change is not None:
        path.write_text(change((root / "design" / "sar10.plan.toml").read_text()))
    with pytest.raises(SeacdacError, match=message.replace("[", r"\[")):
        planner.read_plan(path)
