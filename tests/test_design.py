import copy
import tomllib

import pytest

from seacdac import design, sizing
from seacdac.errors import SeacdacError


@pytest.fixture
def table(root):
    return tomllib.loads((root / "design" / "sar10.toml").read_text())


def test_committed_design_loads(root):
    table = design.load(root / "design" / "sar10.toml")
    assert table["device"]["input"]["l"] >= 1.0


def test_missing_file(tmp_path):
    with pytest.raises(SeacdacError, match="nokit.toml: cannot read the design file"):
        design.load(tmp_path / "nokit.toml")


@pytest.mark.parametrize("content", ["[design\nname = ", b"\xff\xfe\x00\x81"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "sar10.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(SeacdacError, match="sar10.toml: not a TOML file"):
        design.load(path)


def test_missing_device_role(tmp_path, table):
    del table["device"]["tail"]
    path = tmp_path / "sar10.toml"
    path.write_text(sizing.to_toml(table))
    with pytest.raises(SeacdacError, match="no size for device tail"):
        design.load(path)


def test_device_that_is_not_a_table(table):
    table["device"]["tail"] = 8.0
    with pytest.raises(SeacdacError, match="device.tail must be a table"):
        design.check(table)


def test_finger_just_narrower_than_the_kit_minimum(table):
    narrow = copy.deepcopy(table)
    narrow["device"]["bias"].update(w=0.419, nf=1)
    with pytest.raises(SeacdacError, match="device.bias: a finger of 0.419 um is narrower than the 0.42 um"):
        design.check(narrow)
    table["device"]["bias"].update(w=0.42, nf=1)
    design.check(table)


def test_matched_finger_counts_both_halves(table):
    table["device"]["input"].update(w=6.4, nf=8)
    with pytest.raises(SeacdacError, match="device.input: a finger of 0.4 um"):
        design.check(table)


def test_length_just_under_the_kit_minimum(table):
    table["device"]["latch_tail"]["l"] = 0.49
    with pytest.raises(SeacdacError, match="device.latch_tail.l is 0.49 um, under the 0.5 um"):
        design.check(table)


def test_unknown_model(table):
    table["device"]["load"]["model"] = "nokit"
    with pytest.raises(SeacdacError, match="device.load.model must be one of"):
        design.check(table)
