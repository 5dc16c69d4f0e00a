"""Reading and checking the design file that `seacdac size` writes."""

import math
import tomllib
from pathlib import Path

from seacdac import files
from seacdac.comparator import DEVICES
from seacdac.errors import SeacdacError

MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Smallest sizes both models' bins cover.
MINIMUM_L_UM = 0.5
MINIMUM_FINGER_UM = 0.42

UNIT_MODEL = "cap_mim_m3_1"

# Smallest side the MIM generator draws.
MINIMUM_UNIT_UM = 2.0

# Meaning of each key, for errors.
DESIGN_KEYS = {
    "name": "the design's name, such as sar10",
    "vdd": "the supply voltage in V",
    "ibias_ua": "the comparator's bias current in uA",
}
DEVICE_KEYS = {
    "model": f"the device's model, {' or '.join(MODELS)}",
    "w": "the device's total width in um",
    "l": "the device's gate length in um",
    "nf": "the device's number of fingers",
    "matched": "true for a pair drawn as two halves, else false",
}
UNIT_KEYS = {
    "model": f"the unit's model, {UNIT_MODEL}",
    "w": "the unit's width in um",
    "l": "the unit's length in um",
    "capacitance_ff": "the unit's capacitance in fF",
}
WEIGHT_KEYS = {
    "bit": "the capacitor's bit, 0 for the smallest",
    "weight": "the capacitor's size in units",
    "label": "the capacitor's name, such as 16r",
}
# Widths per unit of weight, which may be narrower than a device, since each device is at least
# MINIMUM_FINGER_UM wide.
PER_UNIT_KEYS = ("input_unit_w", "up_unit_w", "down_unit_w")
SWITCH_PARTS = {
    "top": "the top-plate gate to vcm",
    "sample": "the inverter of sample",
    "enable": "the inverters of the driver enables",
    "hold": "the buffers of the input gates",
    "delay": "the delay of a rising bit",
    "late": "the inverter after the delay",
}
SWITCH_KEYS = {
    "input_unit_w": "the width of each input-gate device per unit of weight in um",
    "up_unit_w": "the width of each up driver, a pfet, per unit of weight in um",
    "down_unit_w": "the width of each down driver, an nfet, per unit of weight in um",
    "logic_w": "the width of each logic device per logic_units units of weight in um",
    "logic_units": "the units of weight for each logic_w of width",
    "l": "the gate length of every switch device but the delay's in um",
    "finger_w": "the widest finger of a wide device in um",
    **{f"{part}_{kind}_w": f"the {kind}fet width of {words} in um"
       for part, words in SWITCH_PARTS.items() for kind in "np"},
    "delay_l": "the gate length of the delay's nfet in um",
    "delay_cap_w": "the width of the delay's MOS capacitor in um",
    "delay_cap_l": "the length of the delay's MOS capacitor in um",
}


def _key(table, key, path, where, words):
    if key not in table:
        raise SeacdacError(f"{path}: no {key} in {where}, {words}")
    return table[key]


def _number(value, where, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SeacdacError(f"{where} must be a positive number, not {value!r}")
    if integer and value != int(value):
        raise SeacdacError(f"{where} must be a whole number, not {value!r}")
    return int(value) if integer else float(value)


def check_weights(weights, path="design"):
    """The [[weight]] table: bits 0 to n - 1 each once, positive weights growing with the bit, unique labels."""
    if not isinstance(weights, list) or not weights:
        raise SeacdacError(f"{path}: no [[weight]] tables")
    by_bit, labels = {}, set()
    for position, entry in enumerate(weights, start=1):
        where = f"{path}: weight {position}"
        if not isinstance(entry, dict):
            raise SeacdacError(f"{where} must be a table of bit, weight and label, not {entry!r}")
        for key, words in WEIGHT_KEYS.items():
            _key(entry, key, path, f"weight {position}", words)
        unknown = sorted(set(entry) - set(WEIGHT_KEYS))
        if unknown:
            raise SeacdacError(f"{where}: unknown key {unknown[0]}; a weight holds bit, weight and label")
        bit = entry["bit"]
        if isinstance(bit, bool) or not isinstance(bit, int) or bit < 0:
            raise SeacdacError(f"{where}: bit must be a whole number of 0 or more, not {bit!r}")
        if bit in by_bit:
            raise SeacdacError(f"{where}: bit {bit} appears twice")
        by_bit[bit] = _number(entry["weight"], f"{where}.weight")
        label = entry["label"]
        if not isinstance(label, str) or not label:
            raise SeacdacError(f"{where}: label must be a name, not {label!r}")
        if label in labels:
            raise SeacdacError(f"{where}: label {label} appears twice")
        labels.add(label)
    lacking = [bit for bit in range(len(by_bit)) if bit not in by_bit]
    if lacking:
        raise SeacdacError(f"{path}: no weight on bit {lacking[0]} of bits 0 to {len(by_bit) - 1}")
    for bit in range(1, len(by_bit)):
        if by_bit[bit] < by_bit[bit - 1]:
            raise SeacdacError(f"{path}: bit {bit} weighs {by_bit[bit]:g}, less than the {by_bit[bit - 1]:g} "
                               f"of bit {bit - 1}; bits count up by weight")
    return weights


def check_switch(switch, path="design"):
    """The [switch] table of the CDAC: every size of seacdac.cdac.SWITCH, each one the kit can build."""
    from seacdac.cdac import SWITCH

    if not isinstance(switch, dict):
        raise SeacdacError(f"{path}: no [switch] table")
    for key in SWITCH:
        _key(switch, key, path, "[switch]", SWITCH_KEYS[key])
    unknown = sorted(set(switch) - set(SWITCH))
    if unknown:
        raise SeacdacError(f"{path}: unknown switch.{unknown[0]}")
    for key, value in switch.items():
        _number(value, f"{path}: switch.{key}", integer=key == "logic_units")
        if key.endswith("_w") and key not in PER_UNIT_KEYS and value < MINIMUM_FINGER_UM:
            raise SeacdacError(f"{path}: switch.{key} is {value:g} um, narrower than the {MINIMUM_FINGER_UM:g} um "
                               "of the kit's devices")
    for key in sorted(key for key in switch if key == "l" or key.endswith("_l")):
        if switch[key] < MINIMUM_L_UM:
            raise SeacdacError(f"{path}: switch.{key} is {switch[key]:g} um, under the {MINIMUM_L_UM:g} um of the "
                               "kit's devices")
    return switch


def check_unit(unit, path="design"):
    """The [unit] table: a square cap_mim_m3_1 unit the generator can draw, and its capacitance."""
    if not isinstance(unit, dict):
        raise SeacdacError(f"{path}: no [unit] table")
    values = {key: _key(unit, key, path, "[unit]", words) for key, words in UNIT_KEYS.items()}
    if values["model"] != UNIT_MODEL:
        raise SeacdacError(f"{path}: unit.model must be {UNIT_MODEL}, not {values['model']!r}")
    width = _number(values["w"], f"{path}: unit.w")
    length = _number(values["l"], f"{path}: unit.l")
    _number(values["capacitance_ff"], f"{path}: unit.capacitance_ff")
    if width != length:
        raise SeacdacError(f"{path}: the unit is {width:g} um x {length:g} um, and it must be square")
    if width < MINIMUM_UNIT_UM:
        raise SeacdacError(f"{path}: unit.w is {width:g} um, under the {MINIMUM_UNIT_UM:g} um that the kit's "
                           f"generator draws")
    return unit


def check_device(device, role, path="design"):
    """One [device.ROLE] table: a model of the kit, and a gate and fingers that its bins cover."""
    where = f"{path}: device.{role}"
    if not isinstance(device, dict):
        raise SeacdacError(f"{where} must be a table, not {device!r}")
    for key, words in DEVICE_KEYS.items():
        _key(device, key, path, f"[device.{role}]", words)
    if device["model"] not in MODELS:
        raise SeacdacError(f"{where}.model must be one of {', '.join(MODELS)}, not {device['model']!r}")
    for key in ("w", "l"):
        _number(device[key], f"{where}.{key}")
    _number(device["nf"], f"{where}.nf", integer=True)
    if not isinstance(device["matched"], bool):
        raise SeacdacError(f"{where}.matched must be true or false, not {device['matched']!r}")
    if device["l"] < MINIMUM_L_UM:
        raise SeacdacError(f"{where}.l is {device['l']:g} um, under the {MINIMUM_L_UM:g} um of {device['model']}")
    finger = device["w"] / device["nf"] / (2 if device["matched"] else 1)
    if finger < MINIMUM_FINGER_UM:
        raise SeacdacError(f"{where}: a finger of {finger:g} um is narrower than the "
                           f"{MINIMUM_FINGER_UM:g} um of {device['model']}")
    return device


def check(table, path="design"):
    """The design as a dict, or SeacdacError naming the first fault."""
    design = table.get("design")
    if not isinstance(design, dict):
        raise SeacdacError(f"{path}: no [design] table")
    for key, words in DESIGN_KEYS.items():
        _key(design, key, path, "[design]", words)
    if not isinstance(design["name"], str) or not design["name"]:
        raise SeacdacError(f"{path}: design.name must be a name, not {design['name']!r}")
    for key in ("vdd", "ibias_ua"):
        _number(design[key], f"{path}: design.{key}")

    devices = table.get("device")
    if not isinstance(devices, dict):
        raise SeacdacError(f"{path}: no [device] tables")
    missing = sorted(set(DEVICES) - set(devices))
    if missing:
        raise SeacdacError(f"{path}: no [device.{missing[0]}] table, the size of the comparator's "
                           f"{missing[0]} device")
    unknown = sorted(set(devices) - set(DEVICES))
    if unknown:
        raise SeacdacError(f"{path}: unknown device {', '.join(unknown)}")
    for role, device in devices.items():
        check_device(device, role, path)
    template = DEVICES["input"]["model"]
    if devices["input"]["model"] != template:
        raise SeacdacError(f"{path}: device.input.model is {devices['input']['model']}, but the comparator "
                           f"template's preamplifier is an NMOS pair in {template} and cannot build it")
    check_unit(table.get("unit"), path)
    check_switch(table.get("switch"), path)
    check_weights(table.get("weight"), path)
    return table


def load(path):
    path = Path(path)
    text = files.read_text(path, "design file", "a TOML file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SeacdacError(f"{path}: not a TOML file ({error})") from None
    return check(table, str(path))
