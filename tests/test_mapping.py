"""The conversion mapping: the bit-index table, raw words, weight files, clipping and the 134 case."""

import io
import json

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, mapping, model, planner
from seacdac.errors import SeacdacError

DESIGN = ROOT / "design" / "sar10.toml"
PAPER_9 = [1, 2, 4, 8, 16, 16, 32, 64, 128, 256]
INPUTS_134 = [130, 150, 120, 131]


def design_table():
    return mapping.table(DESIGN)


def weights_with(steps, changed):
    """Weights in bit order, with the weights of the labels in changed replaced."""
    weights = mapping.nominal(steps)
    labels = {step.label: step.bit for step in steps}
    for label, value in changed.items():
        weights[labels[label]] = value
    return weights


def write(path, text):
    path.write_text(text)
    return path


def mapped(capsys, *words):
    """Rows of the CSV that seacdac map prints, which must succeed."""
    assert cli.main(["map", *words]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == mapping.HEADER
    return [line.split(",") for line in lines[1:]]


def refused(capsys, tmp_path, *words):
    """The error of seacdac map, which must fail and write nothing."""
    out = tmp_path / "codes.csv"
    assert cli.main(["map", *words, "--out", str(out)]) == 2
    assert not out.exists()
    assert not out.with_name("codes.csv.partial").exists()
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


# Bit-index table

def test_the_design_file_gives_each_bit_its_capacitor():
    bits, steps = design_table()
    labels = {step.bit: step.label for step in steps}
    assert bits == 10
    assert labels[4] == "16" and labels[5] == "16r" and labels[10] == "512" and labels[0] == "1"
    assert [step.label for step in steps] == ["512", "256", "128", "64", "32", "16", "16r", "8", "4", "2", "1"]
    assert list(mapping.nominal(steps)) == [1, 2, 4, 8, 16, 16, 32, 64, 128, 256, 512]


def test_a_design_file_whose_bits_disagree_with_the_search_order_is_refused(tmp_path):
    text = DESIGN.read_text()
    swapped = text.replace('label = "16r"', 'label = "x"').replace('label = "16"', 'label = "16r"')
    swapped = swapped.replace('label = "x"', 'label = "16"')
    path = write(tmp_path / "design.toml", swapped)
    with pytest.raises(SeacdacError, match=r"bit 4 is the 16r of weight 16, where the search order puts the 16 "):
        mapping.table(path)


def test_a_design_file_whose_weights_are_no_array_of_the_search_is_refused(tmp_path):
    path = write(tmp_path / "design.toml", DESIGN.read_text().replace("weight = 512", "weight = 500"))
    with pytest.raises(SeacdacError, match="do not form an array that the planner's search takes .the weight 500 is "
                                           "larger than 256"):
        mapping.table(path)


# Nominal weights

def test_every_code_maps_to_itself_through_search_and_mapping(capsys, tmp_path):
    bits, steps = design_table()
    converter = model.converter(bits, steps)
    codes = np.arange(1024)
    for fraction in (0.0, 0.5, 0.999):
        words, found, over = converter.convert(codes + fraction)
        assert np.array_equal(found, codes) and not over.any()

    words, _, _ = converter.convert(codes + 0.5)
    path = write(tmp_path / "words.txt", mapping.words_text(words))
    rows = mapped(capsys, str(path), "--design", str(DESIGN))
    assert [int(row[2]) for row in rows] == list(range(1024))
    assert {row[3] for row in rows} == {"0"}
    assert rows[130][0] == "00100000010" and rows[1023][0] == "11111011111"


# The 134 case

@pytest.mark.parametrize("order", [INPUTS_134, INPUTS_134[::-1]], ids=["as listed", "reversed"])
def test_the_128_at_134_gives_the_same_codes_whichever_input_came_before(order):
    for weights in (PAPER_9, [1 << bit for bit in range(10)] + [16]):
        bits, steps = planner.arrange(weights)
        converter = model.converter(bits, steps, weights_with(steps, {"128": 134}))
        one_at_a_time = [int(converter.convert([value])[1][0]) for value in order]
        assert one_at_a_time == order
        assert list(converter.convert(order)[1]) == order


def test_the_conversion_table_of_the_134_case(capsys, tmp_path):
    bits, steps = design_table()
    weights = weights_with(steps, {"128": 134})
    words, codes, _ = model.converter(bits, steps, weights).convert(INPUTS_134)
    assert mapping.words_text(words).splitlines() == ["00011110010", "00100010000", "00011011000", "00011110011"]
    assert list(codes) == INPUTS_134

    weights_file = write(tmp_path / "w134.json", mapping.weights_text(weights, steps))
    for order in (words, words[::-1]):
        path = write(tmp_path / "words.txt", mapping.words_text(order))
        rows = mapped(capsys, str(path), "--design", str(DESIGN), "--weights", str(weights_file))
        assert {row[0]: int(row[2]) for row in rows} == {"00011110010": 130, "00100010000": 150,
                                                          "00011011000": 120, "00011110011": 131}


def test_without_the_16r_the_codes_128_to_133_and_their_repeats_are_missing():
    bits, steps = planner.arrange([1 << bit for bit in range(10)])
    converter = model.converter(bits, steps, weights_with(steps, {"128": 134}))
    missing = [code for start in (128, 384, 640, 896) for code in range(start, start + 6)]
    assert list(model.ramp(converter, 1 << 16).missing) == missing
    assert list(planner.missing_codes(converter.search_weights, bits)) == missing


# Clipping

@pytest.mark.parametrize("sums, codes, over", [
    ([-1, 1023, 1024, 1039], [0, 1023, 1023, 1023], [False, False, True, True]),
    ([1039, 1024, 1023, -1], [1023, 1023, 1023, 0], [True, True, False, False]),
    ([1023.49, 1023.5, -0.5, -0.51, 0.49, 0.5], [1023, 1023, 0, 0, 0, 1], [False, True, False, False, False, False]),
])
def test_sums_are_rounded_and_clipped_with_the_over_range_flag(sums, codes, over):
    found, flags = mapping.clip(np.array(sums, dtype=float), 10)
    assert list(found) == codes and list(flags) == over


def test_over_range_words_are_clipped_and_flagged(capsys, tmp_path):
    path = write(tmp_path / "words.txt", "11111011111\n11111110000\n11111111111\n00000000000\n")
    rows = mapped(capsys, str(path), "--design", str(DESIGN))
    assert [(float(row[1]), int(row[2]), int(row[3])) for row in rows] == [
        (1023, 1023, 0), (1024, 1023, 1), (1039, 1023, 1), (0, 0, 0)]


def test_a_sum_that_is_not_finite_is_refused():
    with pytest.raises(SeacdacError, match="not a finite number"):
        mapping.clip(np.array([1.0, np.nan]), 10)


# Weights by bit

@pytest.mark.parametrize("sixteen, redundant", [(15.5, 16.5), (16.5, 15.5)])
def test_the_16_and_the_16r_are_credited_by_their_bits(capsys, tmp_path, sixteen, redundant):
    _, steps = design_table()
    weights = {step.label: step.weight for step in steps} | {"16": sixteen, "16r": redundant}
    weights_file = write(tmp_path / "w.json", json.dumps(weights))
    path = write(tmp_path / "words.txt", "00000010000\n00000100000\n")
    rows = mapped(capsys, str(path), "--design", str(DESIGN), "--weights", str(weights_file))
    assert [float(row[1]) for row in rows] == [sixteen, redundant]
    assert [int(row[2]) for row in rows] == [int(sixteen + 0.5), int(redundant + 0.5)]


def test_weights_may_be_keyed_by_bit_or_by_label():
    _, steps = design_table()
    entries = {f"b[{step.bit}]" if step.bit % 2 else step.label: step.weight + 0.01 * step.bit for step in steps}
    weights = mapping.parse_weights(json.dumps(entries), steps)
    assert list(weights) == pytest.approx(list(mapping.nominal(steps) + 0.01 * np.arange(11)))


def test_a_weights_file_round_trips():
    _, steps = design_table()
    weights = weights_with(steps, {"128": 134.25, "16r": 15.5})
    assert np.array_equal(mapping.parse_weights(mapping.weights_text(weights, steps), steps), weights)


# Garbled input

@pytest.mark.parametrize("text, message", [
    ("0001111001\n", "line 1 is '0001111001', where a raw word is exactly 11 binary digits, b[10] first"),
    ("00011110010\n000111100101\n", "line 2 is '000111100101'"),
    ("00011110010\n\n00011110010\n", "line 2 is ''"),
    ("0001111001x\n", "line 1 is '0001111001x'"),
    ("00011110010 \n", "line 1 is '00011110010 '"),
    ("00011110010\r\n", r"line 1 is '00011110010\r'"),
    ("", "no raw words"),
])
def test_garbled_raw_words_are_refused(capsys, tmp_path, text, message):
    path = write(tmp_path / "words.txt", text)
    assert message in refused(capsys, tmp_path, str(path), "--design", str(DESIGN))


def test_a_words_file_that_is_not_text_is_refused(capsys, tmp_path):
    path = tmp_path / "words.txt"
    path.write_bytes("0001111001\u00b5\n".encode())
    assert "not a text file of raw words" in refused(capsys, tmp_path, str(path), "--design", str(DESIGN))


def test_raw_words_are_read_from_standard_input(capsys, monkeypatch):
    monkeypatch.setattr("sys.stdin", io.TextIOWrapper(io.BytesIO(b"00011110010\n11111111111\n")))
    rows = mapped(capsys, "-", "--design", str(DESIGN))
    assert [row[2:] for row in rows] == [["130", "0"], ["1023", "1"]]


def test_a_missing_words_file_is_refused(capsys, tmp_path):
    assert "cannot read the raw words" in refused(capsys, tmp_path, str(tmp_path / "none.txt"), "--design", str(DESIGN))


def entries_without(*labels, **extra):
    _, steps = design_table()
    return json.dumps({step.label: step.weight for step in steps if step.label not in labels} | extra)


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    ("  \n", "the file is empty"),
    ("{}", "no weights"),
    ("[1, 2]", "not a JSON object of weights"),
    ("{\"512\": 512,", "not JSON"),
    (entries_without(**{"b[11]": 1024}), "the weight b[11], a bit that the design does not have"),
    (entries_without(**{"32r": 32}), "the weight '32r', which is neither a bit b[i] nor a label"),
    (entries_without(**{"b[4]": 16}), r"b[4] (16) is given twice, as '16' and 'b[4]'"),
    (entries_without("16r"), r"no weight for b[5] (16r)"),
    (entries_without("512", **{"512": 0}), "the weight '512' must be a positive number of LSB, not 0"),
    (entries_without("512", **{"512": -512}), "not -512"),
    (entries_without("512", **{"512": "512"}), "not '512'"),
    (entries_without("512", **{"512": True}), "not True"),
    (entries_without("4"), "no weight for b[2] (4)"),
    ('{"512": 512, "512": 512}', "the key '512' appears twice"),
    ('{"512": NaN}', "not nan"),
])
def test_garbled_weights_files_are_refused(capsys, tmp_path, text, message):
    words = write(tmp_path / "words.txt", "00011110010\n")
    weights = write(tmp_path / "w.json", text)
    error = refused(capsys, tmp_path, str(words), "--design", str(DESIGN), "--weights", str(weights))
    assert message in error and str(weights) in error


def test_a_missing_weights_file_is_refused(capsys, tmp_path):
    words = write(tmp_path / "words.txt", "00011110010\n")
    error = refused(capsys, tmp_path, str(words), "--design", str(DESIGN), "--weights", str(tmp_path / "none.json"))
    assert "cannot read the weights" in error


def test_a_missing_design_file_is_refused(capsys, tmp_path):
    words = write(tmp_path / "words.txt", "00011110010\n")
    assert "cannot read the design file" in refused(capsys, tmp_path, str(words), "--design", str(tmp_path / "no.toml"))


def test_codes_are_written_whole_to_a_file(capsys, tmp_path):
    words = write(tmp_path / "words.txt", "00011110010\n11111111111\n")
    out = tmp_path / "codes.csv"
    assert cli.main(["map", str(words), "--design", str(DESIGN), "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"2 codes, 1 over range, written to {out}\n"
    assert out.read_text() == f"{mapping.HEADER}\n00011110010,130.0000,130,0\n11111111111,1039.0000,1023,1\n"
