"""The interval-slope traversal: the paper's 134 case, single errors, the document's tables and garbled input."""

import argparse
import importlib.util
import itertools
import re

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, planner, traversal
from seacdac.errors import SeacdacError
from test_plots import assert_png

PAPER = "1,2,4,8,16,16,32,64,128,256"
DESIGN = ROOT / "design" / "sar10.toml"
DOCUMENT = ROOT / "doc" / "code_mapping.rst"
REVERSED = traversal.Rule("reversed", traversal.BINARY, traversal.PAIRED)

EACH_DIRECTION = ("No rule that picks an encoding of nominal level c for each code can make one direction reach every "
                  "level with the 128 at 134: code 511 must give 511, every such encoding of 511 raises the 128, and "
                  "so gives 517 (doc/code_mapping.rst, What a traversal reaches)")
MONOTONIC = ("Codes 144 to 255 raise the 128 in either encoding and codes 272 to 383 in neither, so with the 128 at "
             "134 each direction falls by 5 somewhere between codes 255 and 272 (doc/code_mapping.rst)")
TOP_LEVELS = ("Both encodings give the top code its nominal level, so a weight of 32 or more that is 0.75 LSB or more "
              "low leaves the top levels out of reach of every code in either direction; the paper's claim does not "
              "hold for the traversal there (doc/code_mapping.rst, Single errors)")


def paper(errors=None, weights=PAPER):
    return traversal.from_weights(weights, errors or {})


def levels(array, rule=traversal.SLOPE):
    rising, falling = traversal.traverse(array.bits, array.steps, rule)
    return rising, falling, rising.levels(array.actual), falling.levels(array.actual)


def missed(values, bits):
    return [int(level) for level in np.flatnonzero(traversal.unreached(values, bits)[0])]


def run(capsys, tmp_path, *words):
    """Output lines of seacdac traverse, which must succeed."""
    assert cli.main(["traverse", *words, "--plot", str(tmp_path / "traverse.png"),
                     "--levels", str(tmp_path / "levels.csv")]) == 0
    return capsys.readouterr().out.splitlines()


def refused(capsys, tmp_path, *words):
    """The error of seacdac traverse, which must fail and write nothing."""
    assert cli.main(["traverse", *words, "--plot", str(tmp_path / "out" / "traverse.png"),
                     "--levels", str(tmp_path / "out" / "levels.csv")]) == 2
    assert not (tmp_path / "out").exists()
    return capsys.readouterr().err


# The paper's 134 case (Section 2.2, Figure 6)

def test_rising_and_falling_together_reach_every_level_with_the_128_at_134():
    array = paper({"128": 6})
    rising, falling, up, down = levels(array)
    assert missed(up, 9) == list(range(144, 150)) + list(range(400, 406))
    assert missed(down, 9) == list(range(128, 134)) + list(range(384, 390))
    assert not set(missed(up, 9)) & set(missed(down, 9))
    assert up[-1] == down[0] == 517


def test_each_direction_has_one_wrong_way_step_with_the_128_at_134():
    array = paper({"128": 6})
    rising, falling, up, down = levels(array)
    steps = [(rising.codes[i], rising.codes[i + 1], up[i], up[i + 1]) for i in traversal.wrong_way(rising, up)]
    assert steps == [(271, 272, 277, 272)]
    steps = [(falling.codes[i], falling.codes[i + 1], down[i], down[i + 1]) for i in traversal.wrong_way(falling, down)]
    assert steps == [(256, 255, 256, 261)]


@pytest.mark.xfail(strict=True, reason=EACH_DIRECTION)
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_each_direction_alone_reaches_every_level_with_the_128_at_134(direction):
    rising, falling, up, down = levels(paper({"128": 6}))
    assert missed(up if direction == "rising" else down, 9) == []


@pytest.mark.xfail(strict=True, reason=MONOTONIC)
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_each_direction_is_monotonic_with_the_128_at_134(direction):
    rising, falling, up, down = levels(paper({"128": 6}))
    sequence, values = (rising, up) if direction == "rising" else (falling, down)
    assert len(traversal.wrong_way(sequence, values)) == 0


def test_plain_binary_encoding_of_the_same_array_skips_128_to_133_rising():
    rising, falling, up, down = levels(paper({"128": 6}), traversal.PLAIN)
    assert missed(up, 9) == list(range(128, 134)) + list(range(384, 390))
    assert set(rising.encodings) == {traversal.BINARY}
    assert up[127] == 127 and up[128] == 134


def test_the_134_case_in_the_command_output(capsys, tmp_path):
    lines = run(capsys, tmp_path, "--weights", PAPER, "--error", "128=+6")
    assert "rising, codes 0 to 511: levels 0 to 517, 16 codes binary, 496 codes paired" in lines
    assert "  levels not reached (12): 144-149, 400-405" in lines
    assert "  levels not reached (12): 128-133, 384-389" in lines
    assert "    code 271 to 272: level 277 to 272" in lines
    assert "    code 256 to 255: level 256 to 261" in lines
    assert "rising and falling together: every level from 0 to 511 reached" in lines
    assert_png(tmp_path / "traverse.png")


# Nominal weights

@pytest.mark.parametrize("source", ["paper", "design"])
def test_nominal_weights_give_each_code_its_own_level_both_ways(source):
    array = paper() if source == "paper" else traversal.from_design(DESIGN, {})
    rising, falling, up, down = levels(array)
    codes = np.arange(1 << array.bits)
    assert np.array_equal(up, codes) and np.array_equal(down, codes[::-1])
    assert missed(up, array.bits) == missed(down, array.bits) == []


def test_design_capacitors_follow_the_search_order():
    array = traversal.from_design(DESIGN, {})
    assert array.bits == 10 and array.interval == 16
    assert [(step.label, step.bit) for step in array.steps] == [
        ("512", 10), ("256", 9), ("128", 8), ("64", 7), ("32", 6), ("16", 4), ("16r", 5), ("8", 3), ("4", 2),
        ("2", 1), ("1", 0)]


# The rule

def raised(array, sequence, code):
    position = list(sequence.codes).index(code)
    return [step.label for step, up in zip(array.steps, sequence.raised[position]) if up]


def test_paired_encoding_borrows_through_the_16_and_16r():
    array = paper()
    rising, falling = traversal.traverse(array.bits, array.steps)
    assert raised(array, rising, 128) == ["64", "32", "16", "16r"]
    assert raised(array, rising, 150) == ["128", "16r", "4", "2"]
    assert raised(array, rising, 160) == ["128", "16", "16r"]
    assert raised(array, rising, 15) == ["8", "4", "2", "1"]
    assert raised(array, falling, 128) == ["128"]
    assert [traversal.pairing(rising, array.steps, position) for position in (128, 150, 15)] \
        == ["yes", "16r for 16", "no"]


def test_the_encoding_holds_while_the_interval_stays_and_turns_with_it():
    array = paper()
    codes = [140, 135, 128, 127, 126, 127, 128, 131, 143, 144, 143]
    sequence = traversal.walk(array.bits, array.steps, codes, first=traversal.RISES)
    assert sequence.slopes == ("rises", "same", "same", "falls", "same", "same", "rises", "same", "same", "rises",
                               "falls")
    assert sequence.encodings == ("paired", "paired", "paired", "binary", "binary", "binary", "paired", "paired",
                                  "paired", "paired", "binary")


def test_a_walk_that_starts_falling_is_binary_and_codes_below_16_are_binary():
    array = paper()
    assert traversal.walk(array.bits, array.steps, [130, 129], first=traversal.FALLS).encodings == ("binary",) * 2
    assert traversal.walk(array.bits, array.steps, [14, 15, 16, 15], first=traversal.RISES).encodings \
        == ("binary", "binary", "paired", "binary")


def settles(table, rule, target, start, limit=5000):
    """Whether a loop that steps the code by one towards the target level stops on it."""
    code, encoding = start, rule.rising if start == 0 else rule.falling
    for _ in range(limit):
        level = table[encoding if code >= 16 else traversal.BINARY][code]
        if level == target:
            return True
        following = code + 1 if level < target else code - 1
        if not 0 <= following < 512:
            return False
        encoding = traversal.choose(rule, traversal.slope_between(code // 16, following // 16), encoding)
        code = following
    return False


def test_a_loop_settles_on_every_level_with_the_128_at_134_from_below_and_above():
    array = paper({"128": 6})
    codes = np.arange(512)
    table = {traversal.BINARY: list(traversal.encode(array.steps, codes, ["binary"] * 512) @ array.actual),
             traversal.PAIRED: [None] * 16 + list(traversal.encode(array.steps, codes[16:], ["paired"] * 496)
                                                  @ array.actual)}
    for target in range(512):
        assert settles(table, traversal.SLOPE, target, 0), target
        assert settles(table, traversal.SLOPE, target, 511), target
    # With the slopes the other way round, a loop from below turns between 127 and 134.
    assert [target for target in range(120, 140) if not settles(table, REVERSED, target, 0)] == list(range(128, 134))


# Single errors

def test_single_errors_of_the_paper_array():
    array = paper()
    found = traversal.single_errors(array.bits, array.steps, 16, 0.25)
    assert len(found.cases) == 639
    holds = ~found.together.any(axis=1)
    assert int(holds.sum()) == 391
    assert int((~found.rising.any(axis=1)).sum()) == int((~found.falling.any(axis=1)).sum()) == 15
    assert int((~found.rising_wrong_way).sum()) == int((~found.falling_wrong_way).sum()) == 100
    failing = [case for case, hold in zip(found.cases, holds) if not hold]
    assert failing == [(label, -0.25 * count) for label in ("256", "128", "64", "32") for count in range(64, 2, -1)]


def test_single_errors_of_the_design():
    array = traversal.from_design(DESIGN, {})
    found = traversal.single_errors(array.bits, array.steps, 16, 0.25)
    assert len(found.cases) == 767
    holds = ~found.together.any(axis=1)
    assert int(holds.sum()) == 457
    failing = [case for case, hold in zip(found.cases, holds) if not hold]
    assert failing == [(label, -0.25 * count) for label in ("512", "256", "128", "64", "32")
                       for count in range(64, 2, -1)]


def failing_cases():
    cases = []
    for name, array in (("paper", paper()), ("design", traversal.from_design(DESIGN, {}))):
        found = traversal.single_errors(array.bits, array.steps, 16, 0.25)
        cases += [(name, label, error) for (label, error), row in zip(found.cases, found.together) if row.any()]
    return cases


@pytest.mark.xfail(strict=True, reason=TOP_LEVELS)
@pytest.mark.parametrize("name, label, error", failing_cases())
def test_listed_miss_single_error_reaches_every_level(name, label, error):
    array = paper({label: error}) if name == "paper" else traversal.from_design(DESIGN, {label: error})
    rising, falling, up, down = levels(array)
    lost = sorted(set(missed(up, array.bits)) & set(missed(down, array.bits)))
    if lost:
        # A short failure, as several hundred of these fail by design.
        pytest.fail(f"levels not reached together: {planner.ranges(lost)}", pytrace=False)


def test_single_errors_just_past_each_limit():
    # A level half an LSB under 511 still rounds to it, and 0.75 LSB under does not.
    for label in ("256", "32"):
        for error, lost in ((-0.5, []), (-0.75, [511])):
            rising, falling, up, down = levels(paper({label: error}))
            assert sorted(set(missed(up, 9)) & set(missed(down, 9))) == lost
    # The paper's bound of 16: the 128 at +16 keeps every level, at +17 it loses 144 and 400.
    for error, lost in ((16, []), (17, [144, 400])):
        rising, falling, up, down = levels(paper({"128": error}))
        assert sorted(set(missed(up, 9)) & set(missed(down, 9))) == lost


def test_enumeration_in_the_command_output(capsys, tmp_path):
    lines = run(capsys, tmp_path, "--weights", PAPER, "--single-errors", "16")
    assert "single errors of up to +-16 LSB in steps of 0.25 LSB on 256, 128, 64, 32, 16: 639 cases" in lines
    assert "  every level reached by rising and falling together in 391, by rising alone in 15, by falling alone " \
           "in 15" in lines
    assert "  cases where the claim does not hold, levels not reached together (248):" in lines
    assert "    256 at -16: 496-511" in lines and "    32 at -0.75: 511" in lines
    assert "  worst case 256 at -16: 16 levels not reached together" in lines


# Picks in both orders

@pytest.mark.parametrize("values, expected", [([0, 10, 4, 12, 9], 1), ([0, 10, 7, 12, 6], 3)])
def test_largest_wrong_way_step_in_both_orders(values, expected):
    sequence = traversal.Walk(np.arange(5), np.zeros(5), ("rises",) * 5, ("binary",) * 5, np.zeros((5, 1)))
    positions = traversal.wrong_way(sequence, values)
    assert list(positions) == [1, 3]
    assert traversal.largest_wrong_way(sequence, values, positions) == expected


def test_largest_wrong_way_step_takes_the_first_of_equal_ones_and_none_without_one():
    values = [0, 6, 2, 8, 4]
    sequence = traversal.Walk(np.arange(5), np.zeros(5), ("rises",) * 5, ("binary",) * 5, np.zeros((5, 1)))
    assert list(traversal.wrong_way(sequence, values)) == [1, 3]
    assert traversal.largest_wrong_way(sequence, values, traversal.wrong_way(sequence, values)) == 1
    assert traversal.largest_wrong_way(sequence, [0, 1, 2, 3, 4], traversal.wrong_way(sequence, [0, 1, 2, 3, 4])) \
        is None


def test_a_falling_walk_judges_steps_against_its_own_direction():
    sequence = traversal.Walk(np.arange(3)[::-1], np.zeros(3), ("falls",) * 3, ("binary",) * 3, np.zeros((3, 1)))
    assert list(traversal.wrong_way(sequence, [2, 5, 0])) == [0]


@pytest.mark.parametrize("counts, expected", [([3, 7, 5], 1), ([5, 7, 3], 1), ([7, 3, 7], 0), ([0, 0], None)])
def test_worst_case_in_both_orders(counts, expected):
    assert traversal.worst_case(counts) == expected


@pytest.mark.parametrize("missing, expected", [([[144, 145], [128]], 128), ([[128], [144, 145]], 128),
                                               ([[], [400]], 400), ([[], []], None)])
def test_first_unreached_level_in_both_orders(missing, expected):
    assert traversal.first_unreached(missing) == expected


def test_report_is_the_same_in_both_list_orders(capsys, tmp_path):
    forward = run(capsys, tmp_path, "--weights", PAPER, "--error", "128=+6", "--error", "64=-3")
    backward = run(capsys, tmp_path, "--weights", ",".join(reversed(PAPER.split(","))), "--error", "64=-3",
                   "--error", "128=+6")
    assert forward == backward


# Files written

def test_levels_file_holds_every_code_in_both_directions(capsys, tmp_path):
    run(capsys, tmp_path, "--weights", PAPER, "--error", "128=+6")
    lines = (tmp_path / "levels.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by seacdac traverse (")
    assert lines[1] == "code,interval,rising_encoding,rising_level,falling_encoding,falling_level"
    assert len(lines) == 2 + 512
    assert lines[2 + 128] == "128,8,paired,128.0,binary,134.0"
    assert lines[2 + 5] == "5,0,binary,5.0,binary,5.0"


def test_codes_table_in_the_command_output(capsys, tmp_path):
    lines = run(capsys, tmp_path, "--weights", PAPER, "--error", "128=+6", "--codes", "127:128")
    start = lines.index("rising, codes 127 to 128:")
    assert lines[start + 2].split() == ["127", "7", "same", "16r", "for", "16", "64", "32", "16r", "8", "4", "2", "1",
                                        "127"]
    assert lines[start + 3].split() == ["128", "8", "rises", "yes", "64", "32", "16", "16r", "128"]
    start = lines.index("falling, codes 128 to 127:")
    assert lines[start + 2].split() == ["128", "8", "same", "no", "128", "134"]


# Garbled input

@pytest.mark.parametrize("words, message", [
    (["--weights", ""], "the weight list is empty"),
    (["--weights", "1,2,x,8,16,16"], "the weight 'x' is not a number"),
    (["--weights", "1,2,4,8,16,32,64,128,256"], "needs one redundant weight, which sets the interval length; the list "
                                                "has none"),
    (["--weights", "1,2,2,4,8,8,16"], "the list has 2"),
    (["--weights", "1,2,4,8,12,16,32"], "the redundant weight 12 repeats no binary weight"),
    (["--weights", PAPER, "--error", "100=+2"], "an error on the weight 100, which is not in the list"),
    (["--weights", PAPER, "--error", "128=six"], "must read WEIGHT=ERROR"),
    (["--weights", PAPER, "--design", str(DESIGN)], "not both"),
    (["--weights", PAPER, "--error", "128=+6", "--single-errors", "16"], "leave out --error"),
    (["--weights", PAPER, "--single-errors", "16", "--error-step", "0.3"], "whole number of steps"),
    (["--weights", PAPER, "--codes", "160:112"], "0 <= FIRST <= LAST <= 511"),
    (["--weights", PAPER, "--codes", "112:512"], "0 <= FIRST <= LAST <= 511"),
    (["--weights", PAPER, "--codes", "a:b"], "must read FIRST:LAST"),
    (["--weights", PAPER, "--codes", "112"], "must read FIRST:LAST"),
])
def test_garbled_input_fails_with_a_clear_message(capsys, tmp_path, words, message):
    assert message in refused(capsys, tmp_path, *words)


def test_missing_design_file_fails(capsys, tmp_path):
    error = refused(capsys, tmp_path, "--design", str(tmp_path / "nothing.toml"))
    assert "nothing.toml: cannot read the design file (No such file or directory)" in error


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_design_file_fails(capsys, tmp_path, text):
    path = tmp_path / "sar10.toml"
    path.write_text(text)
    error = refused(capsys, tmp_path, "--design", str(path))
    assert "the design file is empty, so it has no [[weight]] tables" in error


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('weight = 8\n', 'weight = "eight"\n'), "weight must be a positive number, not 'eight'"),
    (lambda text: re.sub(r"\[\[weight\]\]\nbit = 5\nweight = 16\nlabel = \"16r\"\n\n", "", text),
     "no weight on bit 5"),
    (lambda text: text.replace('label = "16r"', 'label = "16s"'), "bit 5 is labelled 16s, where the search order"),
    (lambda text: text.replace("[design]", "[nodesign]"), "no [design] table"),
])
def test_garbled_design_file_fails(capsys, tmp_path, change, message):
    path = tmp_path / "sar10.toml"
    path.write_text(change(DESIGN.read_text()))
    assert message in refused(capsys, tmp_path, "--design", str(path))


def test_design_default_is_named_in_the_help():
    found = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    text = " ".join(found.choices["traverse"].format_help().split())
    assert "(default: design/sar10.toml when --weights is not given)" in text
    assert "(default: None)" not in text


# The document's tables

def rst_table(caption):
    """Rows of the simple table under '.. table:: caption' in the document, as lists of cells."""
    lines = DOCUMENT.read_text().splitlines()
    start = lines.index(f".. table:: {caption}")
    borders = [index for index in range(start + 1, len(lines)) if re.fullmatch(r"\s*=+( +=+)*", lines[index])][:3]
    spans = [match.span() for match in re.finditer(r"=+", lines[borders[0]])]
    rows = []
    for line in lines[borders[1] + 1:borders[2]]:
        # The last column runs to the end of the line.
        rows.append([line[begin:end if index + 1 < len(spans) else None].strip()
                     for index, (begin, end) in enumerate(spans)])
    return rows


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_document_traversal_table_follows_the_rule(direction):
    array = paper({"128": 6})
    rising, falling, up, down = levels(array)
    sequence, values = (rising, up) if direction == "rising" else (falling, down)
    expected = []
    for position, code in enumerate(sequence.codes):
        if 112 <= code <= 160:
            expected.append([str(code), str(sequence.intervals[position]), sequence.slopes[position],
                             traversal.pairing(sequence, array.steps, position),
                             " ".join(raised(array, sequence, code)), f"{values[position]:g}"])
    assert rst_table(f"The {direction} traversal with the 128 at 134, codes 112 to 160") == expected


def decisions(weights, value):
    """Decisions of the set-and-down search in search order, each step's prefix run through planner.search."""
    totals = [0.0] + [float(planner.search(weights[None, :count], np.array([[value]], dtype=float))[0, 0])
                      for count in range(1, len(weights) + 1)]
    return [totals[count + 1] > totals[count] for count in range(len(weights))]


def test_document_conversion_table_follows_the_planner_search():
    array = traversal.from_design(DESIGN, {"128": 6})
    rows = rst_table("Conversions with the 128 at 134, in this order")
    assert [int(row[0]) for row in rows] == [130, 150, 120, 131]
    for row in rows:
        kept = decisions(array.actual, float(row[0]))
        total = float(planner.search(array.actual[None, :], np.array([[float(row[0])]]))[0, 0])
        labels = [f"{weight:g}" if not step.redundant else step.label
                  for step, weight, up in zip(array.steps, array.actual, kept) if up]
        assert row[1:] == ["".join("1" if up else "0" for up in kept), " ".join(labels), f"{total:g}",
                           str(int(np.clip(np.floor(total + 0.5), 0, 1023)))]


def test_conversion_codes_are_the_same_whichever_input_came_before():
    array = traversal.from_design(DESIGN, {"128": 6})
    inputs = [130, 150, 120, 131]
    expected = {value: float(planner.search(array.actual[None, :], np.array([[value]], dtype=float))[0, 0])
                for value in inputs}
    for order in itertools.permutations(inputs):
        totals = planner.search(array.actual[None, :], np.array([order], dtype=float))[0]
        assert dict(zip(order, totals)) == expected
    assert expected == {130: 130, 150: 150, 120: 120, 131: 131}


def test_the_slope_rule_of_the_review_would_credit_the_130_after_the_150_as_114():
    spec = importlib.util.spec_from_file_location("slope_rule", ROOT / "doc" / "review" / "slope_rule.py")
    review = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(review)
    kept = review.search(130)
    assert review.slope_code(kept, previous_code=review.stateless_code(review.search(150))) == 114
    assert review.stateless_code(kept) == 130
