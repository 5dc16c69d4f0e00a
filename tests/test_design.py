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
    with pytest.raises(SeacdacError, match="no \\[device.tail\\] table, the size of the comparator's tail device"):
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


# Weight table

def test_committed_design_holds_the_weights_by_bit(root):
    table = design.load(root / "design" / "sar10.toml")
    by_bit = {entry["bit"]: (entry["weight"], entry["label"]) for entry in table["weight"]}
    assert sorted(by_bit) == list(range(11))
    assert by_bit[4] == (16, "16") and by_bit[5] == (16, "16r")
    assert by_bit[6] == (32, "32") and by_bit[10] == (512, "512") and by_bit[0] == (1, "1")
    assert [entry["label"] for entry in table["weight"]] == [
        "512", "256", "128", "64", "32", "16", "16r", "8", "4", "2", "1"]


@pytest.mark.parametrize("change, message", [
    (lambda weights: weights.clear(), "no \\[\\[weight\\]\\] tables"),
    (lambda weights: weights[0].update(bit=9), "weight 2: bit 9 appears twice"),
    (lambda weights: weights.pop(3), "no weight on bit 7 of bits 0 to 9"),
    (lambda weights: weights[10].update(weight=-1), "weight 11.weight must be a positive number"),
    (lambda weights: weights[10].update(weight="1"), "weight 11.weight must be a positive number"),
    (lambda weights: weights[6].update(label="16"), "weight 7: label 16 appears twice"),
    (lambda weights: weights[6].update(label=""), "label must be a name"),
    (lambda weights: weights[6].update(bit=-5), "bit must be a whole number of 0 or more"),
    (lambda weights: weights[6].update(bit=5.0), "bit must be a whole number of 0 or more"),
    (lambda weights: weights[6].pop("label"), "no label in weight 7, the capacitor's name, such as 16r"),
    (lambda weights: weights[6].update(size=16), "weight 7: unknown key size"),
    (lambda weights: weights.__setitem__(6, 16), "weight 7 must be a table of bit, weight and label, not 16"),
    (lambda weights: weights[6].update(weight=15.5), "bit 5 weighs 15.5, less than the 16 of bit 4"),
])
def test_garbled_weight_table_fails(table, change, message):
    change(table["weight"])
    with pytest.raises(SeacdacError, match=message):
        design.check(table)


def test_equal_weights_on_neighbouring_bits_pass(table):
    table["weight"][6]["weight"] = 16.0
    design.check(table)
    table["weight"][6]["weight"] = 15.999
    with pytest.raises(SeacdacError, match="less than the 16 of bit 4"):
        design.check(table)


# Unit table and input model

def test_committed_design_holds_a_square_unit(root):
    unit = design.load(root / "design" / "sar10.toml")["unit"]
    assert unit["model"] == "cap_mim_m3_1" and unit["w"] == unit["l"] >= 2.0


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("unit"), "no \\[unit\\] table"),
    (lambda table: table.update(unit=2.0), "no \\[unit\\] table"),
    (lambda table: table["unit"].update(model="cap_mim_m4_2"), "unit.model must be cap_mim_m3_1, not 'cap_mim_m4_2'"),
    (lambda table: table["unit"].pop("model"), "no model in \\[unit\\], the unit's model, cap_mim_m3_1"),
    (lambda table: table["unit"].update(model=None), "unit.model must be cap_mim_m3_1, not None"),
    (lambda table: table["unit"].update(w=3.0), "the unit is 3 um x 2 um, and it must be square"),
    (lambda table: table["unit"].update(l=0.0), "unit.l must be a positive number"),
    (lambda table: table["unit"].update(w=-2.0), "unit.w must be a positive number"),
    (lambda table: table["unit"].update(w="2"), "unit.w must be a positive number"),
    (lambda table: table["unit"].pop("capacitance_ff"), "no capacitance_ff in \\[unit\\], the unit's capacitance in fF"),
    (lambda table: table["unit"].update(capacitance_ff=0.0), "unit.capacitance_ff must be a positive number, not 0.0"),
    (lambda table: table["unit"].update(w=1.99, l=1.99), "unit.w is 1.99 um, under the 2 um that the kit's generator"),
])
def test_garbled_unit_table_fails(table, change, message):
    change(table)
    with pytest.raises(SeacdacError, match=message):
        design.check(table)


def test_unit_at_the_generator_minimum_passes(table):
    table["unit"].update(w=2.0, l=2.0)
    design.check(table)


def test_pfet_input_pair_is_refused(table):
    table["device"]["input"]["model"] = "pfet_g5v0d10v5"
    with pytest.raises(SeacdacError, match="device.input.model is pfet_g5v0d10v5, but the comparator template's "
                                           "preamplifier is an NMOS pair in nfet_g5v0d10v5 and cannot build it"):
        design.check(table)


def test_unit_survives_the_round_trip(tmp_path, table):
    path = tmp_path / "sar10.toml"
    path.write_text(sizing.to_toml(table))
    assert design.load(path)["unit"] == table["unit"]


# Missing keys, garbled values and limits

PATH = "design/sar10.toml"


def test_a_missing_vdd_names_the_supply(table):
    del table["design"]["vdd"]
    with pytest.raises(SeacdacError) as caught:
        design.check(table, PATH)
    assert str(caught.value) == "design/sar10.toml: no vdd in [design], the supply voltage in V"


def test_every_switch_size_has_its_words():
    from seacdac.cdac import SWITCH

    assert set(design.SWITCH_KEYS) == set(SWITCH)


def tables(table):
    """(parent, key, where it is, its words) for every key that design.check needs."""
    found = [(table["design"], key, "[design]", words) for key, words in design.DESIGN_KEYS.items()]
    for role in table["device"]:
        found += [(table["device"][role], key, f"[device.{role}]", words) for key, words in design.DEVICE_KEYS.items()]
    found += [(table["unit"], key, "[unit]", words) for key, words in design.UNIT_KEYS.items()]
    found += [(table["switch"], key, "[switch]", words) for key, words in design.SWITCH_KEYS.items()]
    for position, entry in enumerate(table["weight"], start=1):
        found += [(entry, key, f"weight {position}", words) for key, words in design.WEIGHT_KEYS.items()]
    return found


def test_each_missing_key_is_named_with_its_table_and_meaning(table):
    for parent, key, where, words in tables(table):
        value = parent.pop(key)
        with pytest.raises(SeacdacError) as caught:
            design.check(table, PATH)
        assert str(caught.value) == f"{PATH}: no {key} in {where}, {words}"
        parent[key] = value
    design.check(table, PATH)


def numbers(table):
    """(parent, key, dotted name) of every size that must be a positive number."""
    found = [(table["design"], key, f"design.{key}") for key in ("vdd", "ibias_ua")]
    for role, device in table["device"].items():
        found += [(device, key, f"device.{role}.{key}") for key in ("w", "l", "nf")]
    found += [(table["unit"], key, f"unit.{key}") for key in ("w", "l", "capacitance_ff")]
    found += [(table["switch"], key, f"switch.{key}") for key in table["switch"]]
    found += [(entry, "weight", f"weight {position}.weight") for position, entry in enumerate(table["weight"], start=1)]
    return found


@pytest.mark.parametrize("garbled", ["2.0", True, float("nan"), float("inf"), 0.0, -1.0])
def test_each_size_that_is_not_a_positive_number_fails(table, garbled):
    for parent, key, name in numbers(table):
        value = parent[key]
        parent[key] = garbled
        with pytest.raises(SeacdacError) as caught:
            design.check(table, PATH)
        assert str(caught.value).startswith(f"{PATH}: {name} ")
        if not isinstance(garbled, str):
            assert str(caught.value) == f"{PATH}: {name} must be a positive number, not {garbled!r}", name
        parent[key] = value
    design.check(table, PATH)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["design"].update(name=""), "design.name must be a name, not ''"),
    (lambda table: table["design"].update(name=10), "design.name must be a name, not 10"),
    (lambda table: table["device"]["tail"].update(matched="no"), "device.tail.matched must be true or false, not 'no'"),
    (lambda table: table["device"]["tail"].update(nf=1.5), "device.tail.nf must be a whole number, not 1.5"),
    (lambda table: table["switch"].update(logic_units=7.5), "switch.logic_units must be a whole number, not 7.5"),
    (lambda table: table["device"]["tail"].update(model=None), "device.tail.model must be one of"),
    (lambda table: table["switch"].update(width=1.0), "unknown switch.width"),
    (lambda table: table["device"].update(extra={}), "unknown device extra"),
    (lambda table: table.pop("device"), "no \\[device\\] tables"),
    (lambda table: table.pop("switch"), "no \\[switch\\] table"),
    (lambda table: table.pop("design"), "no \\[design\\] table"),
])
def test_garbled_design_values_fail(table, change, message):
    change(table)
    with pytest.raises(SeacdacError, match=message):
        design.check(table)


@pytest.mark.parametrize("key, under, least, words", [
    *[(key, 0.419, 0.42, "narrower than") for key in ("logic_w", "top_n_w", "delay_n_w", "finger_w")],
    *[(key, 0.49, 0.5, "under") for key in ("l", "delay_l", "delay_cap_l")],
])
def test_switch_size_just_under_the_kit_minimum(table, key, under, least, words):
    table["switch"][key] = under
    with pytest.raises(SeacdacError, match=f"switch.{key} is {under:g} um, {words} the {least:g} um"):
        design.check(table)
    table["switch"][key] = least
    design.check(table)


@pytest.mark.parametrize("key", ["input_unit_w", "up_unit_w", "down_unit_w"])
def test_a_width_per_unit_may_be_narrower_than_a_device(table, key):
    for width in (0.419, 0.005, 1e-6):
        table["switch"][key] = width
        design.check(table)


@pytest.mark.parametrize("key", ["input_unit_w", "up_unit_w", "down_unit_w"])
@pytest.mark.parametrize("width", [0.0, -0.005])
def test_a_zero_or_negative_width_per_unit_is_refused(table, key, width):
    table["switch"][key] = width
    with pytest.raises(SeacdacError, match=f"switch.{key} must be a positive number, not {width!r}"):
        design.check(table)


def test_the_committed_design_has_no_width_for_both_input_gates_and_drivers(table):
    assert "unit_w" not in table["switch"]
    table["switch"]["unit_w"] = 0.42
    with pytest.raises(SeacdacError, match="unknown switch.unit_w"):
        design.check(table)


def test_one_finger_passes_and_none_fails(table):
    table["device"]["tail"].update(w=0.42, nf=1)
    design.check(table)
    table["device"]["tail"]["nf"] = 0
    with pytest.raises(SeacdacError, match="device.tail.nf must be a positive number, not 0"):
        design.check(table)
