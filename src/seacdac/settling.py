"""Settling and charge of the CDAC's top plate, from the conversions of benches/settling.sp.

The deck gives how far the top plate is from its final value at each check, where each
conversion ends, and how far the plate swings. We measure the weights and the top plate's scale
near vcm with the weights bench, predict from them where charge conservation puts the end of
each conversion, and report the largest difference as the charge error.
"""
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from seacdac import files, matching, weights
from seacdac.errors import SeacdacError

CELL = "cdac"

# The deck is read in place from the project's root, two folders above the package.
DECK = Path(__file__).resolve().parents[2] / "benches" / "settling.sp"

CONVERSIONS = 7
LOG = "deck.log"

# A predicted residue further from vcm than this shows that the bench's words are wrong, and
# the comparison would then lean on the top plate's nonlinearity far from vcm.
RESIDUE_LIMIT_LSB = 2.0

# The deck's vrefp must be the header's vdd, since one LSB of input is vrefp/1024.
VREFP_TOLERANCE = 1e-6

VSS = 0.0
SETTLING_FIGURES = ("top_lsb_mv", "settling_error_lsb", "settling_time_ns", "hold_drift_lsb")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SWITCHING = re.compile(r"^switching (\d+) error (\S+) LSB settling (\S+) ns drift (\S+) LSB word (\d+) "
                       r"low (\S+) V high (\S+) V$")
CONVERSION = re.compile(r"^conversion (\d+) input (\S+) V vrefp (\S+) V word (\d+) end (\S+) mV from vcm "
                        r"low (\S+) V high (\S+) V$")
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

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SeacdacError(f"the settling bench printed {text!r} for {what}, which is not a number") from None
    if not math.isfinite(value):
        raise SeacdacError(f"the settling bench printed {text} for {what}, which is not a finite number")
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
            for group, what in zip(match.groups()[1:], ("error", "settling", "drift", "word", "low", "high")):
                _number(group, f"the {what} of switching {index}")
            switching_lines[index] = line
            continue
        match = CONVERSION.match(line)
        if match:
            index = int(match.group(1))
            _once(conversion_lines, index, f"conversion {index}")
            values = [_number(group, f"the {what} of conversion {index}")
                      for group, what in zip(match.groups()[1:], ("input", "vrefp", "word", "end", "low", "high"))]
            conversion_lines[index] = Conversion(index, values[0], values[1], int(match.group(4)), values[3] / 1e3,
                                                 values[4], values[5])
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
    result = dict(printed.figures)
    result.update(charge_error_lsb=max(abs(error) for error in found.errors), top_low_v=low, top_high_v=high,
                  excursion_v=beyond)
    return result, found


# Running

def deck_text(header_lines, paths, deck=DECK):
    """The bench as signoff runs a deck: its title line, the header, the cell netlist, then its body."""
    text = files.read_text(deck, "settling bench", "an ngspice deck")
    title, newline, body = text.partition("\n")
    if not newline or not body.strip():
        raise SeacdacError(f"{deck}: no body after the title line")
    includes = "\n".join(f'.include "{Path(path).resolve()}"' for path in paths)
    return f"{title}\n{header_lines}\n{includes}\n{body}"


def run(path, header=None, work="build/settling", deck=DECK):
    """(the weights Result, the Printed, the bench's seconds, vdd) of a netlist of cdac."""
    result = weights.measure(path, CELL, header, Path(work) / "weights")
    paths, _, _, _ = weights.read_cell(path, CELL)
    header_lines, vdd = weights.header_text(header)
    folder = Path(work) / "bench"
    start = time.monotonic()
    matching._simulate(deck_text(header_lines, paths, deck), folder, f"the settling bench on {CELL} in {path}")
    seconds = time.monotonic() - start
    log = files.read_text(folder / LOG, "log of the settling bench", "an ngspice log")
    printed = parse(log, CONVERSIONS * len(result.steps))
    return result, printed, seconds, vdd


def report(result, printed, found, path, header, seconds):
    models = f"the header {header}" if header else f"the kit's {weights.SECTION} section"
    lines = [f"settling of {CELL} in {path}, with {models}: the weights in {result.seconds:.1f} s and the bench in "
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
                     f"{conversion.high_v:.4f} V")
    return lines


def main(arguments):
    result, printed, seconds, vdd = run(arguments.netlist, arguments.header, arguments.work)
    found, charges = figures(printed, list(result.weights), result.scale_v, result.bits, vdd)
    lines = report(result, printed, charges, arguments.netlist, arguments.header, seconds)
    lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    lines.append(f"simulation_s = {result.seconds + seconds:.1f}")
    print("\n".join(lines))
