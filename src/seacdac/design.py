"""Reading and checking the design file that `seacdac size` writes."""

import math
import tomllib
from pathlib import Path

from seacdac import files
from seacdac.comparator import DEVICES
from seacdac.errors import SeacdacError

MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Shortest gate and narrowest finger that the kit's bins of both models cover.
MINIMUM_L_UM = 0.5
MINIMUM_FINGER_UM = 0.42

UNIT_MODEL = "cap_mim_m3_1"

# Smallest side that the kit's MIM generator draws.
MINIMUM_UNIT_UM = 2.0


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
        if not isinstance(entry, dict) or set(entry) != {"bit", "weight", "label"}:
            raise SeacdacError(f"{where} must hold bit, weight and label, not {entry!r}")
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
    missing = sorted(set(SWITCH) - set(switch))
    if missing:
        raise SeacdacError(f"{path}: no switch.{missing[0]}")
    unknown = sorted(set(switch) - set(SWITCH))
    if unknown:
        raise SeacdacError(f"{path}: unknown switch.{unknown[0]}")
    for key, value in switch.items():
        _number(value, f"{path}: switch.{key}", integer=key == "logic_units")
        if key.endswith("_w") and value < MINIMUM_FINGER_UM:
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
    if unit.get("model") != UNIT_MODEL:
        raise SeacdacError(f"{path}: unit.model must be {UNIT_MODEL}, not {unit.get('model')!r}")
    width = _number(unit.get("w"), f"{path}: unit.w")
    length = _number(unit.get("l"), f"{path}: unit.l")
    _number(unit.get("capacitance_ff"), f"{path}: unit.capacitance_ff")
    if width != length:
        raise SeacdacError(f"{path}: the unit is {width:g} um x {length:g} um, and it must be square")
    if width < MINIMUM_UNIT_UM:
        raise SeacdacError(f"{path}: unit.w is {width:g} um, under the {MINIMUM_UNIT_UM:g} um that the kit's "
                           f"generator draws")
    return unit


def check(table, path="design"):
    """The design as a dict, or SeacdacError naming the first fault."""
    design = table.get("design")
    if not isinstance(design, dict):
        raise SeacdacError(f"{path}: no [design] table")
    if not isinstance(design.get("name"), str) or not design["name"]:
        raise SeacdacError(f"{path}: [design] has no name")
    for key in ("vdd", "ibias_ua"):
        _number(design.get(key), f"{path}: design.{key}")

    devices = table.get("device")
    if not isinstance(devices, dict):
        raise SeacdacError(f"{path}: no [device] tables")
    missing = sorted(set(DEVICES) - set(devices))
    if missing:
        raise SeacdacError(f"{path}: no size for device {', '.join(missing)}")
    unknown = sorted(set(devices) - set(DEVICES))
    if unknown:
        raise SeacdacError(f"{path}: unknown device {', '.join(unknown)}")
    for role, device in devices.items():
        where = f"{path}: device.{role}"
        if not isinstance(device, dict):
            raise SeacdacError(f"{where} must be a table, not {device!r}")
        if device.get("model") not in MODELS:
            raise SeacdacError(f"{where}.model must be one of {', '.join(MODELS)}, not {device.get('model')!r}")
        for key in ("w", "l"):
            _number(device.get(key), f"{where}.{key}")
        _number(device.get("nf"), f"{where}.nf", integer=True)
        if not isinstance(device.get("matched"), bool):
            raise SeacdacError(f"{where}.matched must be true or false")
        if device["l"] < MINIMUM_L_UM:
            raise SeacdacError(f"{where}.l is {device['l']:g} um, under the {MINIMUM_L_UM:g} um of {device['model']}")
        finger = device["w"] / device["nf"] / (2 if device["matched"] else 1)
        if finger < MINIMUM_FINGER_UM:
            raise SeacdacError(f"{where}: a finger of {finger:g} um is narrower than the "
                               f"{MINIMUM_FINGER_UM:g} um of {device['model']}")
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
