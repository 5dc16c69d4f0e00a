"""Settling and charge of the CDAC's top plate, from the conversions of benches/settling.sp.

The deck gives how far the top plate is from its final value at each check, where each
conversion ends, how far the plate swings, and the charge that vin, vrefp and vdd deliver. We
measure the weights and the top plate's scale near vcm with the weights bench, predict from them
where charge conservation puts the end of each conversion, and report the largest difference as
the charge error. benches/handover.sp then times the input gates against the drivers.
"""
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from seacdac import files, matching, weights
from seacdac.errors import SeacdacError

CELL = "cdac"

# The deck is read in place from the project's root, two folders above the package.
DECK = Path(__file__).resolve().parents[2] / "benches" / "settling.sp"
HANDOVER_DECK = DECK.with_name("handover.sp")
LIMITS = DECK.parents[1] / "signoff" / "sar_core.limits.toml"

# Resistor and capacitor corners, and their names in the kit's rescap files
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

CONVERSIONS = 7
LOG = "deck.log"

# A predicted residue further from vcm than this shows that the bench's words are wrong, and
# the comparison would then lean on the top plate's nonlinearity far from vcm.
RESIDUE_LIMIT_LSB = 2.0

# The deck's vrefp must be the header's vdd, since one LSB of input is vrefp/1024.
VREFP_TOLERANCE = 1e-6

VSS = 0.0
SETTLING_FIGURES = ("top_lsb_mv", "settling_error_lsb", "settling_time_ns", "hold_drift_lsb")
HANDOVER_FIGURES = ("inputs_off_ns", "handover_gap_ns", "handover_skew_ns", "release_gap_ns", "release_skew_ns")

# Non-overlap of the input gates and the drivers. Under 0.2 ns the slowest input gate may still
# conduct as the first driver turns on, and over 2 ns the first trial loses settling time for nothing.
GAP_LEAST_NS = 0.2
GAP_MOST_NS = 2.0

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SWITCHING = re.compile(r"^switching (\d+) error (\S+) LSB settling (\S+) ns drift (\S+) LSB word (\d+) "
                       r"low (\S+) V high (\S+) V vrefp (\S+) pC$")
CONVERSION = re.compile(r"^conversion (\d+) input (\S+) V vrefp (\S+) V word (\d+) end (\S+) mV from vcm "
                        r"low (\S+) V high (\S+) V charge vin (\S+) pC vrefp (\S+) pC vdd (\S+) pC$")
REFERENCE = re.compile(r"^reference conversion (\d+) first trial word (\d+) level (\S+) mV from vcm$")
KEYWORDS = ("switching ", "conversion ", "reference conversion")


@dataclass(frozen=True)
class Conversion:
    index: int
    input_v: float
    vrefp_v: float
    word: int
    end_v: float
    low_v: float
    high_v: float
    kick_pc: float
    reference_pc: float
    supply_pc: float


@dataclass(frozen=True)
class Printed:
    """What the deck printed. Levels near vcm are in V from vcm."""

    figures: dict
    switchings: tuple
    conversions: tuple
    reference: int
    reference_word: int
    reference_level_v: float


@dataclass(frozen=True)
class Charge:
    zero_v: float
    residues: tuple
    errors: tuple


# Reading the deck's output

def _number(text, what, bench="settling bench"):
    try:
        value = float(text)
    except ValueError:
        raise SeacdacError(f"the {bench} printed {text!r} for {what}, which is not a number") from None
    if not math.isfinite(value):
        raise SeacdacError(f"the {bench} printed {text} for {what}, which is not a finite number")
    return value


def _once(found, key, what):
    if key in found:
        raise SeacdacError(f"the settling bench printed {what} twice")


def _all(found, count, what):
    missing = [index for index in range(count) if index not in found]
    extra = sorted(set(found) - set(range(count)))
    if missing:
        raise SeacdacError(f"the settling bench printed no line for {what} {missing[0]}, of {count}")
    if extra:
        raise SeacdacError(f"the settling bench printed {what} {extra[0]}, where it has {count}")


def parse(text, switchings, conversions=CONVERSIONS):
    """The Printed of a run's log, or SeacdacError for a line that is missing, twice or garbled."""
    figures, switching_lines, conversion_lines, references = {}, {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in SETTLING_FIGURES:
            name = match.group(1)
            _once(figures, name, f"the figure {name}")
            figures[name] = _number(match.group(2), name)
            continue
        if not line.startswith(KEYWORDS):
            continue

        match = SWITCHING.match(line)
        if match:
            index = int(match.group(1))
            _once(switching_lines, index, f"switching {index}")
            for group, what in zip(match.groups()[1:],
                                   ("error", "settling", "drift", "word", "low", "high", "vrefp charge")):
                _number(group, f"the {what} of switching {index}")
            switching_lines[index] = line
            continue
        match = CONVERSION.match(line)
        if match:
            index = int(match.group(1))
            _once(conversion_lines, index, f"conversion {index}")
            names = ("input", "vrefp", "word", "end", "low", "high", "charge from vin", "charge from vrefp",
                     "charge from vdd")
            values = [_number(group, f"the {what} of conversion {index}")
                      for group, what in zip(match.groups()[1:], names)]
            conversion_lines[index] = Conversion(index, values[0], values[1], int(match.group(4)), values[3] / 1e3,
                                                 *values[4:])
            continue
        match = REFERENCE.match(line)
        if match:
            references.append((int(match.group(1)), int(match.group(2)),
                               _number(match.group(3), "the reference level") / 1e3))
            continue
        raise SeacdacError(f"the settling bench printed a line that does not parse: {line}")

    for name in SETTLING_FIGURES:
        if name not in figures:
            raise SeacdacError(f"the settling bench printed no figure {name}")
    _all(switching_lines, switchings, "switching")
    _all(conversion_lines, conversions, "conversion")
    if len(references) != 1:
        raise SeacdacError(f"the settling bench printed {len(references)} reference lines, where it prints one")
    reference, word, level = references[0]
    if reference not in conversion_lines:
        raise SeacdacError(f"the settling bench names conversion {reference} as its reference, of {conversions}")
    return Printed(figures, tuple(switching_lines[index] for index in range(switchings)),
                   tuple(conversion_lines[index] for index in range(conversions)), reference, word, level)


# Figures

def _sum_up(word, weights_by_bit, where):
    if not 0 <= word < 1 << len(weights_by_bit):
        raise SeacdacError(f"the word {word} of {where} raises a bit that the CDAC does not have")
    return sum(weight for bit, weight in enumerate(weights_by_bit) if word >> bit & 1)


def _input_lsb(conversion, bits):
    if not conversion.vrefp_v > 0:
        raise SeacdacError(f"conversion {conversion.index} has vrefp at {conversion.vrefp_v:g} V")
    return conversion.input_v * (1 << bits) / conversion.vrefp_v


def _residue(value, where):
    if abs(value) > RESIDUE_LIMIT_LSB:
        raise SeacdacError(f"{where} ends {value:+.2f} LSB from vcm by its word, where every conversion of the bench "
                           f"ends within {RESIDUE_LIMIT_LSB:g} LSB; the bench's words do not follow the search")
    return value


def charge(printed, weights_by_bit, scale_v, bits):
    """The Charge of each conversion: its predicted residue and the error of its end level, in LSB.

    The reference conversion's first trial gives the level at zero residue. Each end level is
    then predicted from the conversion's input, its end word and the weights measured near vcm.
    """
    if not scale_v > 0:
        raise SeacdacError(f"the top plate's scale is {scale_v:g} V a LSB, where it must be positive")
    reference = printed.conversions[printed.reference]
    first = _residue(_sum_up(printed.reference_word, weights_by_bit, "the reference's first trial")
                     - _input_lsb(reference, bits), f"the first trial of the reference conversion {reference.index}")
    zero = printed.reference_level_v - scale_v * first
    residues, errors = [], []
    for conversion in printed.conversions:
        where = f"conversion {conversion.index}"
        residue = _residue(_sum_up(conversion.word, weights_by_bit, where) - _input_lsb(conversion, bits), where)
        residues.append(residue)
        errors.append((conversion.end_v - zero - scale_v * residue) / scale_v)
    return Charge(zero, tuple(residues), tuple(errors))


def excursion(printed, vdd):
    """(lowest, highest, how far the top plate goes beyond a rail, 0 within both) in V."""
    low = min(conversion.low_v for conversion in printed.conversions)
    high = max(conversion.high_v for conversion in printed.conversions)
    return low, high, max(0.0, VSS - low, high - vdd)


def input_kick(printed):
    """(the conversion, its charge in pC) whose charge from vin at the hand-over is largest in size."""
    worst = max(printed.conversions, key=lambda conversion: abs(conversion.kick_pc))
    return worst.index, worst.kick_pc


def check_vrefp(printed, vdd):
    for conversion in printed.conversions:
        if abs(conversion.vrefp_v - vdd) > VREFP_TOLERANCE * vdd:
            raise SeacdacError(f"conversion {conversion.index} has vrefp at {conversion.vrefp_v:g} V, where the "
                               f"header's vdd is {vdd:g} V and the weights take vrefp = vdd")


def figures(printed, weights_by_bit, scale_v, bits, vdd):
    """(every figure by name, the Charge) of a run."""
    check_vrefp(printed, vdd)
    found = charge(printed, weights_by_bit, scale_v, bits)
    low, high, beyond = excursion(printed, vdd)
    _, kick = input_kick(printed)
    result = dict(printed.figures)
    result.update(charge_error_lsb=max(abs(error) for error in found.errors), top_low_v=low, top_high_v=high,
                  excursion_v=beyond, input_kick_pc=abs(kick),
                  vrefp_charge_pc=max(conversion.reference_pc for conversion in printed.conversions),
                  vdd_charge_pc=max(conversion.supply_pc for conversion in printed.conversions))
    return result, found


# Hand-over

def parse_handover(text):
    """The hand-over deck's figures by name, or SeacdacError for one that is missing, twice or garbled."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in HANDOVER_FIGURES:
            name = match.group(1)
            if name in found:
                raise SeacdacError(f"the hand-over bench printed the figure {name} twice")
            found[name] = _number(match.group(2), name, "hand-over bench")
    for name in HANDOVER_FIGURES:
        if name not in found:
            raise SeacdacError(f"the hand-over bench printed no figure {name}")
    return {name: found[name] for name in HANDOVER_FIGURES}


def handover_faults(found):
    """What breaks the hand-over's break before make, one sentence each, none when it holds."""
    faults = []
    gap = found["handover_gap_ns"]
    if not GAP_LEAST_NS <= gap <= GAP_MOST_NS:
        faults.append(f"the drivers engage {gap:.3f} ns after the input gates open, outside {GAP_LEAST_NS:g} ns to "
                      f"{GAP_MOST_NS:g} ns")
    release = found["release_gap_ns"]
    if release < GAP_LEAST_NS:
        faults.append(f"the input gates close {release:.3f} ns after the drivers let go, under {GAP_LEAST_NS:g} ns")
    return faults


# Running

def deck_text(header_lines, paths, deck=DECK):
    """The bench as signoff runs a deck: its title line, the header, the cell netlist, then its body."""
    text = files.read_text(deck, "settling bench", "an ngspice deck")
    title, newline, body = text.partition("\n")
    if not newline or not body.strip():
        raise SeacdacError(f"{deck}: no body after the title line")
    includes = "\n".join(f'.include "{Path(path).resolve()}"' for path in paths)
    return f"{title}\n{header_lines}\n{includes}\n{body}"


def run_handover(header_lines, paths, folder, where, deck=HANDOVER_DECK):
    """The hand-over deck's figures, from one run in folder."""
    matching._simulate(deck_text(header_lines, paths, deck), folder, f"the hand-over bench on {CELL} in {where}")
    return parse_handover(files.read_text(Path(folder) / LOG, "log of the hand-over bench", "an ngspice log"))


def run(path, header=None, work="build/settling", deck=DECK, handover_deck=HANDOVER_DECK):
    """(the weights Result, the Printed, the hand-over figures, the benches' seconds, vdd) of a netlist of cdac."""
    result = weights.measure(path, CELL, header, Path(work) / "weights")
    paths, _, _, _ = weights.read_cell(path, CELL)
    header_lines, vdd = weights.header_text(header)
    folder = Path(work) / "bench"
    start = time.monotonic()
    matching._simulate(deck_text(header_lines, paths, deck), folder, f"the settling bench on {CELL} in {path}")
    seconds = time.monotonic() - start
    log = files.read_text(folder / LOG, "log of the settling bench", "an ngspice log")
    printed = parse(log, CONVERSIONS * len(result.steps))

    start = time.monotonic()
    handover = run_handover(header_lines, paths, Path(work) / "handover", path, handover_deck)
    seconds += time.monotonic() - start
    return result, printed, handover, seconds, vdd


def report(result, printed, found, handover, path, header, seconds):
    models = f"the header {header}" if header else f"the kit's {weights.SECTION} section"
    lines = [f"settling of {CELL} in {path}, with {models}: the weights in {result.seconds:.1f} s and the benches in "
             f"{seconds:.1f} s",
             f"top plate near vcm: {result.scale_v * 1e3:.5f} mV for each LSB of input",
             "weights near vcm in LSB: " + ", ".join(f"{step.label} {result.weights[step.bit]:.5f}"
                                                    for step in result.steps),
             f"reference: conversion {printed.reference}, first trial {printed.reference_level_v * 1e3:+.5f} mV from "
             f"vcm, zero residue at {found.zero_v * 1e3:+.5f} mV from vcm"]
    lines += list(printed.switchings)
    bits = result.bits
    for conversion, residue, error in zip(printed.conversions, found.residues, found.errors):
        lines.append(f"conversion {conversion.index}: input {_input_lsb(conversion, bits):.3f} LSB, word "
                     f"{conversion.word}, residue {residue:+.4f} LSB, end {conversion.end_v * 1e3:+.5f} mV from vcm, "
                     f"charge error {error:+.4f} LSB, top plate from {conversion.low_v:.4f} V to "
                     f"{conversion.high_v:.4f} V, {conversion.kick_pc:+.4f} pC from vin at the hand-over, "
                     f"{conversion.reference_pc:+.3f} pC from vrefp and {conversion.supply_pc:+.3f} pC from vdd")
    worst, kick = input_kick(printed)
    lines.append(f"largest charge from vin at the hand-over: {kick:+.4f} pC in conversion {worst}")
    lines.append(f"hand-over: input gates open {handover['inputs_off_ns']:.3f} ns after sample_d falls, drivers engage "
                 f"{handover['handover_gap_ns']:.3f} ns later within {handover['handover_skew_ns']:.3f} ns. At the "
                 f"rising edge the input gates close {handover['release_gap_ns']:.3f} ns after the drivers let go "
                 f"within {handover['release_skew_ns']:.3f} ns")
    faults = handover_faults(handover)
    lines += [f"hand-over fault: {fault}" for fault in faults] or ["hand-over: break before make at both edges"]
    return lines


def corners(limits=LIMITS):
    """{name: (process, vdd, temperature, resistor and capacitor corner)} of the specification's corners."""
    text = files.read_text(limits, "limits file", "a TOML file of the specification")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SeacdacError(f"{limits}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            rescap = entry.get("res", "nom")
            if entry.get("cap", "nom") != rescap or rescap not in RESCAP:
                raise SeacdacError(f"{limits}: corner {entry['name']} has res {rescap!r} and cap "
                                   f"{entry.get('cap', 'nom')!r}, where the kit takes both nom, high or low")
            found[entry["name"]] = (entry["process"], float(entry["vdd"]), float(entry["temp"]), rescap)
        except (KeyError, TypeError, ValueError):
            raise SeacdacError(f"{limits}: a [[corner]] without a name, process, vdd and temp: {entry!r}") from None
    if not found:
        raise SeacdacError(f"{limits}: no [[corner]]")
    return found


def corner_header(process, vdd, temperature, rescap="nom"):
    """The kit's section of the process with the corner's resistors, capacitors, temperature and supply."""
    models = matching.section_lines(matching.kit_library(), process)
    for old, new in (("parameters_res_nom", f"parameters_res_{rescap}"),
                     ("parameters_cap_nom", f"parameters_cap_{rescap}"),
                     ("res_typical__cap_typical", f"res_{RESCAP[rescap]}__cap_{RESCAP[rescap]}")):
        if old not in models:
            raise SeacdacError(f"the kit's section {process} has no {old}, where the corner takes {new}")
        models = models.replace(old, new)
    return f"{models}\n.temp {temperature:g}\n.param vdd={vdd:g}"


def handover_main(arguments):
    """Run the hand-over bench at each corner, print its figures, and exit 1 when a gap lies outside its bounds."""
    table = corners()
    names = arguments.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SeacdacError(f"no corner {unknown[0]} in {LIMITS}; the corners are {', '.join(table)}")
    paths, _, _, _ = weights.read_cell(arguments.netlist, CELL)
    broken = []
    for name in names:
        found = run_handover(corner_header(*table[name]), paths, Path(arguments.work) / name,
                             f"{arguments.netlist} at {name}")
        faults = handover_faults(found)
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in found.items()))
        for fault in faults:
            print(f"{name}: hand-over fault: {fault}")
        broken += faults
    if broken:
        sys.exit(1)
    print(f"hand-over: break before make at both edges at {', '.join(names)}")


def main(arguments):
    result, printed, handover, seconds, vdd = run(arguments.netlist, arguments.header, arguments.work)
    found, charges = figures(printed, list(result.weights), result.scale_v, result.bits, vdd)
    lines = report(result, printed, charges, handover, arguments.netlist, arguments.header, seconds)
    found.update(handover)
    lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    lines.append(f"simulation_s = {result.seconds + seconds:.1f}")
    print("\n".join(lines))
