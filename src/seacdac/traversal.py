"""The interval-slope traversal of Section 2.2 of "A 12-Bit 2.4 GS/s Four-Channel Pipelined ADC with
a Novel On-Chip Timing Mismatch Calibration".

We drive the CDAC as a DAC whose code moves, and encode each code in binary or with the redundant
weight paired in, as the slope of the interval code decides. Code mapping, section Traversal,
states the rule.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seacdac import design, files, planner
from seacdac.errors import SeacdacError

GENERATOR = "seacdac traverse"
DESIGN = "design/sar10.toml"
BINARY = "binary"
PAIRED = "paired"
RISES = "rises"
FALLS = "falls"
SAME = "same"


@dataclass(frozen=True)
class Rule:
    """The encodings of a rising and of a falling interval code. A code in the same interval keeps the one before it."""

    name: str
    rising: str
    falling: str


SLOPE = Rule("interval slope", PAIRED, BINARY)
PLAIN = Rule("binary", BINARY, BINARY)
RULES = {"slope": SLOPE, "binary": PLAIN}


@dataclass(frozen=True)
class Array:
    """Capacitors in search order with their actual weights in LSB."""

    bits: int
    steps: tuple
    actual: np.ndarray
    source: str

    @property
    def redundant(self):
        return next(position for position, step in enumerate(self.steps) if step.redundant)

    @property
    def interval(self):
        return self.steps[self.redundant].weight


@dataclass(frozen=True)
class Walk:
    """A sequence of codes and what the rule makes of each: interval code, slope, encoding and capacitors raised."""

    codes: np.ndarray
    intervals: np.ndarray
    slopes: tuple
    encodings: tuple
    raised: np.ndarray

    def levels(self, actual):
        """DAC level of each code for one row of weights (codes,) or for rows (rows, codes)."""
        return np.asarray(actual, dtype=float) @ self.raised.T


# Arrays

def check_array(bits, steps):
    """One redundant weight, which repeats a binary weight, sets the interval length."""
    redundant = [step for step in steps if step.redundant]
    if len(redundant) != 1:
        raise SeacdacError(f"the traversal needs one redundant weight, which sets the interval length; the list has "
                           f"{len(redundant) or 'none'}")
    weight = redundant[0].weight
    if weight & (weight - 1):
        raise SeacdacError(f"the redundant weight {weight} repeats no binary weight, so it cannot pair with one")


def from_weights(text, errors):
    bits, steps = planner.arrange(planner.parse_weights(text))
    check_array(bits, steps)
    return Array(bits, steps, planner.apply_errors(steps, errors), "weights given")


def from_design(path, errors):
    """The capacitors of the design file's [[weight]] tables, whose bits and labels must follow the search order."""
    path = Path(path)
    try:
        empty = not path.read_text().strip()
    except (OSError, UnicodeDecodeError):
        empty = False
    if empty:
        raise SeacdacError(f"{path}: the design file is empty, so it has no [[weight]] tables")
    entries = design.load(path)["weight"]
    bits, steps = planner.arrange([entry["weight"] for entry in entries])
    labels = {entry["bit"]: entry["label"] for entry in entries}
    for step in steps:
        if labels[step.bit] != step.label:
            raise SeacdacError(f"{path}: bit {step.bit} is labelled {labels[step.bit]}, where the search order of the "
                               f"weights gives {step.label}")
    check_array(bits, steps)
    return Array(bits, steps, planner.apply_errors(steps, errors), f"from {path}")


# Encodings

def binary_raised(steps, codes):
    """(codes, n) booleans: the binary capacitors of each code, in search order."""
    codes = np.asarray(codes)
    raised = np.zeros((codes.size, len(steps)), dtype=bool)
    for position, step in enumerate(steps):
        if not step.redundant:
            raised[:, position] = (codes & step.weight) != 0
    return raised


def encode(steps, codes, encodings):
    """(codes, n) booleans of the capacitors raised, in search order.

    The binary encoding raises the binary capacitors of the code c, and the paired encoding those of
    c - R and the redundant R.
    """
    codes = np.asarray(codes)
    redundant = next(position for position, step in enumerate(steps) if step.redundant)
    interval = steps[redundant].weight
    paired = np.array([encoding == PAIRED for encoding in encodings], dtype=bool)
    if np.any(paired & (codes < interval)):
        raise SeacdacError(f"a code below {interval} has no paired encoding")
    raised = binary_raised(steps, np.where(paired, codes - interval, codes))
    raised[:, redundant] = paired
    return raised


def slope_between(previous, current):
    return RISES if current > previous else FALLS if current < previous else SAME


def choose(rule, slope, encoding):
    """The encoding after a step of this slope, from the encoding before it."""
    if slope == SAME:
        return encoding
    return rule.rising if slope == RISES else rule.falling


def walk(bits, steps, codes, rule=SLOPE, first=RISES):
    """The rule applied to a sequence of codes. The first code takes the slope `first`."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.ndim != 1 or codes.size == 0 or codes.min() < 0 or codes.max() >= 1 << bits:
        raise SeacdacError(f"codes of a {bits}-bit traversal run from 0 to {(1 << bits) - 1}")
    if first == SAME:
        raise SeacdacError("the first code of a walk needs a rising or falling slope")
    interval = next(step.weight for step in steps if step.redundant)
    intervals = codes // interval
    slopes = [first] + [slope_between(previous, current)
                        for previous, current in zip(intervals[:-1], intervals[1:])]
    encodings, encoding = [], None
    for code, slope in zip(codes, slopes):
        encoding = choose(rule, slope, encoding)
        # Encode in binary below the first interval, where no paired encoding exists.
        encodings.append(encoding if code >= interval else BINARY)
    return Walk(codes, intervals, tuple(slopes), tuple(encodings), encode(steps, codes, encodings))


def traverse(bits, steps, rule=SLOPE):
    """(rising, falling): the walks from code 0 up to the top code and back down."""
    codes = np.arange(1 << bits)
    return walk(bits, steps, codes, rule, RISES), walk(bits, steps, codes[::-1], rule, FALLS)


def pairing(sequence, steps, position):
    """Whether the two 16s stand for a 32 at this position of the walk.

    'yes' where the 16 and the 16r are both up, standing for a larger weight, '16r for 16' where the
    16r only replaces the 16, and 'no' in the binary encoding.
    """
    if sequence.encodings[position] != PAIRED:
        return "no"
    redundant = next(index for index, step in enumerate(steps) if step.redundant)
    twin = next(index for index, step in enumerate(steps)
                if not step.redundant and step.weight == steps[redundant].weight)
    if sequence.raised[position, twin]:
        return "yes"
    return f"{steps[redundant].label} for {steps[twin].label}"


# Coverage

def rounded(levels):
    return np.floor(np.asarray(levels) + 0.5).astype(np.int64)


def unreached(levels, bits):
    """(rows, 2^bits) booleans: the levels 0 to 2^bits - 1 that no code's rounded level gives, for rows of levels."""
    levels = np.atleast_2d(levels)
    count = 1 << bits
    found = np.zeros((levels.shape[0], count + 1), dtype=bool)
    code = rounded(levels)
    code = np.where((code >= 0) & (code < count), code, count)
    np.put_along_axis(found, code, True, axis=1)
    return ~found[:, :count]


def against(sequence, levels):
    """(..., steps) booleans: each step of the walk that moves the level against the code, for levels (..., codes)."""
    direction = np.sign(np.diff(sequence.codes))
    return np.diff(np.asarray(levels, dtype=float), axis=-1) * direction < 0


def wrong_way(sequence, levels):
    """Positions i where the step from the walk's code i to code i + 1 moves the level against the code."""
    return np.flatnonzero(against(sequence, levels))


def largest_wrong_way(sequence, levels, positions):
    """Position of the largest wrong-way step, the first of equal ones, or None."""
    if not len(positions):
        return None
    sizes = np.abs(np.diff(np.asarray(levels, dtype=float)))[positions]
    return int(positions[int(np.argmax(sizes))])


def first_unreached(missing):
    """The least level that any of the lists misses, or None."""
    firsts = [int(np.min(levels)) for levels in missing if len(levels)]
    return min(firsts) if firsts else None


def worst_case(counts):
    """Index of the case that misses the most levels, the first of equal ones, or None when none misses one."""
    counts = np.asarray(counts)
    if not counts.size or counts.max() == 0:
        return None
    return int(np.argmax(counts))


@dataclass(frozen=True)
class Enumeration:
    cases: list
    rising: np.ndarray
    falling: np.ndarray
    rising_wrong_way: np.ndarray
    falling_wrong_way: np.ndarray

    @property
    def together(self):
        return self.rising & self.falling


def single_errors(bits, steps, largest, step_lsb, rule=SLOPE):
    """Every single error up to +-largest on each weight above the redundant one, as the planner enumerates them."""
    cases, rows = planner.single_errors(steps, largest, step_lsb)
    rising, falling = traverse(bits, steps, rule)
    up, down = rising.levels(rows), falling.levels(rows)
    return Enumeration(cases, unreached(up, bits), unreached(down, bits),
                       against(rising, up).any(axis=1), against(falling, down).any(axis=1))


# Report

def parse_span(text, bits):
    """(first, last) of FIRST:LAST, both codes of the traversal."""
    first, colon, last = text.partition(":")
    try:
        first, last = int(first), int(last)
    except ValueError:
        raise SeacdacError(f"the codes {text!r} must read FIRST:LAST, such as 112:160") from None
    if not colon or not 0 <= first <= last < 1 << bits:
        raise SeacdacError(f"the codes {text!r} must read FIRST:LAST with 0 <= FIRST <= LAST <= {(1 << bits) - 1}")
    return first, last


def _level(value):
    return f"{float(value):.6f}".rstrip("0").rstrip(".")


def table(array, sequence, levels, first, last):
    """Lines of the codes from first to last in the walk's order."""
    lines = [f"{'code':>4}  {'interval':>8}  {'slope':>5}  {'two 16s for 32':>14}  {'capacitors raised':<34}  "
             f"{'level':>7}"]
    positions = [position for position, code in enumerate(sequence.codes) if first <= code <= last]
    for position in positions:
        raised = " ".join(step.label for step, up in zip(array.steps, sequence.raised[position]) if up) or "none"
        lines.append(f"{sequence.codes[position]:4d}  {sequence.intervals[position]:8d}  "
                     f"{sequence.slopes[position]:>5}  {pairing(sequence, array.steps, position):>14}  "
                     f"{raised:<34}  {_level(levels[position]):>7}")
    return lines


def direction_lines(name, array, sequence, levels):
    missing = np.flatnonzero(unreached(levels, array.bits)[0])
    wrong = wrong_way(sequence, levels)
    used = [f"{sequence.encodings.count(encoding)} codes {encoding}" for encoding in (BINARY, PAIRED)
            if encoding in sequence.encodings]
    lines = [f"{name}, codes {sequence.codes[0]} to {sequence.codes[-1]}: levels {_level(levels[0])} to "
             f"{_level(levels[-1])}, {', '.join(used)}"]
    if len(missing):
        lines.append(f"  levels not reached ({len(missing)}): {planner.ranges(missing)}")
    else:
        lines.append(f"  every level from 0 to {(1 << array.bits) - 1} reached")
    if len(wrong):
        largest = largest_wrong_way(sequence, levels, wrong)
        size = abs(levels[largest + 1] - levels[largest])
        lines.append(f"  wrong-way steps ({len(wrong)}), the largest {size:g} LSB from code {sequence.codes[largest]} "
                     f"to {sequence.codes[largest + 1]}:")
        for position in wrong:
            lines.append(f"    code {sequence.codes[position]} to {sequence.codes[position + 1]}: level "
                         f"{_level(levels[position])} to {_level(levels[position + 1])}")
    else:
        lines.append("  no wrong-way step")
    return lines, missing


def report(array, rule, rising, falling, errors):
    codes = 1 << array.bits
    lines = [f"{array.bits}-bit traversal of {len(array.steps)} capacitors ({array.source}), codes 0 to {codes - 1} in "
             f"{codes // array.interval} intervals of {array.interval}, rule: {rule.name}",
             f"{'step':>4}  {'bit':>3}  {'label':>5}  {'weight':>6}  {'error':>6}  {'actual':>8}"]
    for position, (step, weight) in enumerate(zip(array.steps, array.actual), start=1):
        lines.append(f"{position:4d}  {step.bit:3d}  {step.label:>5}  {step.weight:6d}  "
                     f"{errors.get(step.label, 0.0):+6g}  {weight:8g}")
    up, down = rising.levels(array.actual), falling.levels(array.actual)
    rising_lines, rising_missing = direction_lines("rising", array, rising, up)
    falling_lines, falling_missing = direction_lines("falling", array, falling, down)
    together = np.intersect1d(rising_missing, falling_missing)
    lines += rising_lines + falling_lines
    if len(together):
        lines.append(f"rising and falling together: levels not reached ({len(together)}): {planner.ranges(together)}")
    else:
        lines.append(f"rising and falling together: every level from 0 to {codes - 1} reached")
    lines.append("a level is reached when some code's level rounds to it; a wrong-way step moves the level against "
                 "the code")
    return lines


def enumeration_lines(array, found, largest, step_lsb):
    cases = found.cases
    labels = [step.label for step in array.steps]
    covered = sorted({label for label, _ in cases}, key=labels.index)
    together = found.together.sum(axis=1)
    failing = np.flatnonzero(together)
    lines = [f"single errors of up to +-{largest:g} LSB in steps of {step_lsb:g} LSB on {', '.join(covered)}: "
             f"{len(cases)} cases",
             f"  every level reached by rising and falling together in {len(cases) - len(failing)}, by rising alone in "
             f"{int((~found.rising.any(axis=1)).sum())}, by falling alone in {int((~found.falling.any(axis=1)).sum())}",
             f"  no wrong-way step rising in {int((~found.rising_wrong_way).sum())}, falling in "
             f"{int((~found.falling_wrong_way).sum())}"]
    worst = worst_case(together)
    if worst is None:
        lines.append("  the claim holds in every case: rising and falling together reach every level")
        return lines
    label, error = cases[worst]
    lines.append(f"  worst case {label} at {error:+g}: {together[worst]} levels not reached together")
    lines.append(f"  cases where the claim does not hold, levels not reached together ({len(failing)}):")
    for index in failing:
        label, error = cases[index]
        lines.append(f"    {label} at {error:+g}: {planner.ranges(np.flatnonzero(found.together[index]))}")
    return lines


def levels_text(array, rule, rising, falling, command):
    up = rising.levels(array.actual)
    down = falling.levels(array.actual)[::-1]
    encodings_down = falling.encodings[::-1]
    lines = [f"# Generated by {GENERATOR} ({command}), rule {rule.name}",
             "code,interval,rising_encoding,rising_level,falling_encoding,falling_level"]
    for code in range(1 << array.bits):
        lines.append(f"{code},{rising.intervals[code]},{rising.encodings[code]},{float(up[code])!r},"
                     f"{encodings_down[code]},{float(down[code])!r}")
    return "\n".join(lines) + "\n"


# Command

@dataclass(frozen=True)
class Direction:
    """One direction for the plot: codes in walk order, their levels, the levels not reached and the wrong-way steps."""

    name: str
    codes: np.ndarray
    levels: np.ndarray
    missing: np.ndarray
    wrong: np.ndarray


def directions(array, rising, falling):
    found = []
    for name, sequence in (("rising", rising), ("falling", falling)):
        levels = sequence.levels(array.actual)
        found.append(Direction(name, sequence.codes, levels, np.flatnonzero(unreached(levels, array.bits)[0]),
                               wrong_way(sequence, levels)))
    return tuple(found)


@dataclass(frozen=True)
class Traversal:
    """What seacdac traverse found: its report lines, and the data of its plot and levels file."""

    array: Array
    rule: Rule
    rising: Walk
    falling: Walk
    directions: tuple
    together: np.ndarray
    first: int | None
    lines: tuple
    command: str


def compute(arguments):
    errors = planner.parse_errors(arguments.error)
    if arguments.weights is not None and arguments.design is not None:
        raise SeacdacError("give the weights by --weights or by --design, not both")
    if arguments.single_errors is not None and errors:
        raise SeacdacError("--single-errors tries each error on the nominal weights; leave out --error")

    if arguments.weights is not None:
        array = from_weights(arguments.weights, errors)
    else:
        array = from_design(arguments.design or DESIGN, errors)
    span = parse_span(arguments.codes, array.bits) if arguments.codes else None
    rule = RULES[arguments.rule]

    rising, falling = traverse(array.bits, array.steps, rule)
    lines = report(array, rule, rising, falling, errors)
    if span:
        for name, sequence in (("rising", rising), ("falling", falling)):
            lines.append(f"{name}, codes {span[0]} to {span[1]}:" if name == "rising"
                         else f"{name}, codes {span[1]} to {span[0]}:")
            lines += ["  " + line for line in table(array, sequence, sequence.levels(array.actual), *span)]
    if arguments.single_errors is not None:
        found = single_errors(array.bits, array.steps, arguments.single_errors, arguments.error_step, rule)
        lines += enumeration_lines(array, found, arguments.single_errors, arguments.error_step)

    command = " ".join(["seacdac", *getattr(arguments, "words", ["traverse"])])
    both = directions(array, rising, falling)
    together = np.intersect1d(both[0].missing, both[1].missing)
    first = first_unreached(direction.missing for direction in both)
    return Traversal(array, rule, rising, falling, both, together, first, tuple(lines), command)


def finish(arguments, traversal):
    """Write the levels file and print the report, once the plot is drawn."""
    files.replace(arguments.levels, levels_text(traversal.array, traversal.rule, traversal.rising, traversal.falling,
                                                traversal.command), "levels")
    lines = [*traversal.lines, f"levels of every code written to {arguments.levels}", f"plot written to {arguments.plot}"]
    print("\n".join(lines))
