"""The redundant-weight planner of the CDAC.

It arranges capacitor weights in the order of the set-and-down SAR search, finds exactly which
output codes the search reaches over the input range, and proposes a weight list with one
redundant weight for a given budget, judged by the yield of mismatch draws. The redundancy is the
one of Section 2.2 of "A 12-Bit 2.4 GS/s Four-Channel Pipelined ADC with a Novel On-Chip Timing
Mismatch Calibration".
"""

import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seacdac import files
from seacdac.errors import SeacdacError

GENERATOR = "seacdac plan"
BITS = 10
REDUNDANCY_LSB = 16
DRAWS = 1000
SEED = 1
GRID_LSB = 1 / 64
ERROR_STEP_LSB = 0.25
MOST_BITS = 14
PLAN_KEYS = ("bits", "redundancy_lsb", "unit_sigma", "draws", "seed", "grid_lsb", "yield")
STEP_KEYS = ("bit", "weight", "label", "redundancy_lsb")
COMPARATOR_KEYS = ("pair_offset_target_mv",)

# Walk the draws in batches of about this many search inputs, a megabyte, since a batch that size
# runs three times faster than one of tens of megabytes, as it stays in the cache.
BATCH_ELEMENTS = 1 << 17

MIM = "sky130_fd_pr__cap_mim_m3_1"
TOP = "top"
# The template's terminating unit has its own bottom plate, which samples vin and then sits at
# vss. A netlist may also tie that plate to vss.
TERMINATOR_NETS = ("terminator", "vss")
BOTTOM = re.compile(r"^(?:b|bottom)\[(\d+)\]$")

# A capacitor is a whole number of units when its area is within this share of one.
WHOLE_UNITS = 1e-6


@dataclass(frozen=True)
class Step:
    """One capacitor of the search: its bit index, nominal weight in LSB, and label."""

    bit: int
    weight: int
    label: str
    redundant: bool


# Weight lists

def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SeacdacError(f"{what} must be a positive whole number of LSB, not {value!r}")
    if value != int(value):
        raise SeacdacError(f"{what} must be a whole number of LSB (a count of units), not {value!r}")
    return int(value)


def parse_weights(text):
    """Weights from a comma-separated list, such as '1,2,4,8'."""
    if not text or not text.strip():
        raise SeacdacError("the weight list is empty")
    weights = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise SeacdacError(f"the weight {item.strip()!r} is not a number") from None
        weights.append(_whole(value, f"the weight {item.strip()!r}"))
    return weights


def arrange(weights, bits=None):
    """(bits, steps in search order) of a list of nominal weights given in any order.

    The list holds each binary weight 1, 2, ..., 2^(bits - 1) once and any redundant weights, at
    most one of each value. Bits count up by weight, a redundant weight right after the binary
    weight it repeats. The search runs the other way, MSB first, except that a redundant weight is
    tested right after the binary weight it repeats, or after the smallest binary weight above it.
    """
    if not weights:
        raise SeacdacError("the weight list is empty")
    weights = [_whole(weight, f"the weight {weight!r}") for weight in weights]
    counts = Counter(weights)
    if bits is None:
        bits = 0
        while counts[1 << bits]:
            bits += 1
        if not bits:
            raise SeacdacError("the weight list has no weight of 1")
    elif isinstance(bits, bool) or not isinstance(bits, int):
        raise SeacdacError(f"the bit count must be a whole number, not {bits!r}")
    if not 2 <= bits <= MOST_BITS:
        raise SeacdacError(f"the bit count must be from 2 to {MOST_BITS}, not {bits}")
    lacking = [1 << bit for bit in range(bits) if not counts[1 << bit]]
    if lacking:
        raise SeacdacError(f"{bits} bits need the weight {lacking[0]}, which the list does not hold")

    redundant = counts - Counter(1 << bit for bit in range(bits))
    msb = 1 << (bits - 1)
    for value, count in sorted(redundant.items()):
        if value > msb:
            raise SeacdacError(f"the weight {value} is larger than {msb}, the largest weight of {bits} bits")
        if count > 1:
            raise SeacdacError(f"the list repeats {value} {count} times; the planner takes one redundant weight a value")

    items = [(1 << bit, False) for bit in range(bits)] + [(value, True) for value in sorted(redundant)]
    by_bit = sorted(items, key=lambda item: (item[0], item[1]))
    index = {item: bit for bit, item in enumerate(by_bit)}
    search = sorted(items, key=lambda item: (-item[0], item[1]))
    steps = tuple(Step(index[item], item[0], f"{item[0]}r" if item[1] else str(item[0]), item[1]) for item in search)
    return bits, steps


def propose(bits=BITS, redundancy_lsb=REDUNDANCY_LSB):
    """(bits, steps) of the binary array with one redundant weight equal to the budget.

    Tested right after the binary weight it repeats, a redundant weight R gives every larger step
    an r_k of R, and the search R - 1 LSB of range above full scale.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= MOST_BITS:
        raise SeacdacError(f"the bit count must be a whole number from 2 to {MOST_BITS}, not {bits!r}")
    if isinstance(redundancy_lsb, bool) or not isinstance(redundancy_lsb, int) \
            or not 0 <= redundancy_lsb <= 1 << (bits - 1):
        raise SeacdacError(f"the redundancy must be a whole number of LSB from 0 to {1 << (bits - 1)}, "
                           f"not {redundancy_lsb!r}")
    weights = [1 << bit for bit in range(bits)] + ([redundancy_lsb] if redundancy_lsb else [])
    bits, steps = arrange(weights, bits)
    if redundancy_lsb:
        first = next(position for position, step in enumerate(steps) if step.redundant)
        larger = redundancy(nominal(steps))[:first]
        if larger.min() < redundancy_lsb:
            raise SeacdacError(f"the redundant {redundancy_lsb} leaves a larger step with r_k {larger.min():g}")
    return bits, steps


def nominal(steps):
    return np.array([step.weight for step in steps], dtype=float)


def apply_errors(steps, errors):
    """Actual weights in search order, with errors {label: LSB} applied."""
    labels = {step.label for step in steps}
    unknown = sorted(set(errors) - labels)
    if unknown:
        raise SeacdacError(f"an error on the weight {unknown[0]}, which is not in the list "
                           f"({', '.join(step.label for step in steps)})")
    actual = nominal(steps)
    for position, step in enumerate(steps):
        actual[position] += errors.get(step.label, 0.0)
        if actual[position] <= 0:
            raise SeacdacError(f"the weight {step.label} with an error of {errors[step.label]:+g} is "
                               f"{actual[position]:g} LSB, and a capacitor must be larger than 0")
    return actual


def parse_errors(items):
    """{label: error in LSB} from items such as '128=+6' or '16r=-2.5'."""
    errors = {}
    for item in items or ():
        label, equals, value = item.partition("=")
        label = label.strip()
        if not equals or not label:
            raise SeacdacError(f"the error {item!r} must read WEIGHT=ERROR, such as 128=+6")
        try:
            error = float(value)
        except ValueError:
            raise SeacdacError(f"the error {item!r} must read WEIGHT=ERROR, such as 128=+6") from None
        if not math.isfinite(error):
            raise SeacdacError(f"the error {item!r} is not a finite number")
        if label in errors:
            raise SeacdacError(f"two errors on the weight {label}")
        errors[label] = error
    return errors


def redundancy(weights):
    """r_k = 1 + (sum of the later weights) - w_k for each step, weights in search order."""
    weights = np.asarray(weights, dtype=float)
    later = np.cumsum(weights[..., ::-1], axis=-1)[..., ::-1] - weights
    return 1 + later - weights


# Coverage

def search(weights, inputs):
    """Credited sums of the set-and-down search for rows of weights (rows, n) and inputs (rows, points).

    A plate stays up when the DAC level with it does not exceed the input.
    """
    total = np.zeros(np.shape(inputs))
    trial = np.empty_like(total)
    keep = np.empty(total.shape, dtype=bool)
    for position in range(weights.shape[1]):
        np.add(total, weights[:, position, None], out=trial)
        np.less_equal(trial, inputs, out=keep)
        np.copyto(total, trial, where=keep)
    return total


def _codes(total, codes):
    return np.clip(np.floor(total + 0.5), 0, codes - 1).astype(np.int64)


def _mark(found, total, codes):
    """Set found[row, code] for every code that a credited sum of the row rounds to."""
    code = _codes(total, codes) + codes * np.arange(total.shape[0])[:, None]
    found |= np.bincount(code.ravel(), minlength=found.size).reshape(found.shape) > 0


def breakpoints(weights):
    """Every subset sum of each row, added in search order as the search adds them."""
    sums = np.zeros((weights.shape[0], 1))
    for position in range(weights.shape[1]):
        sums = np.concatenate([sums, sums + weights[:, position, None]], axis=1)
    return sums


def grid_inputs(span, grid):
    count = int(math.floor(span / grid)) + 1
    inputs = np.arange(count) * grid
    return inputs if inputs[-1] == span else np.append(inputs, span)


def _check_weights(weights, grid=None):
    weights = np.atleast_2d(np.asarray(weights, dtype=float))
    if weights.ndim != 2 or weights.shape[1] == 0 or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise SeacdacError("weights must be rows of positive numbers in search order")
    if weights.shape[1] > MOST_BITS + 4:
        raise SeacdacError(f"{weights.shape[1]} weights are more than the planner walks")
    if grid is not None and not (math.isfinite(grid) and 0 < grid < weights.min()):
        raise SeacdacError(f"the input grid of {grid:g} LSB must be finer than the smallest weight, "
                           f"{weights.min():g} LSB")
    return weights


def reached(weights, bits, grid=GRID_LSB, on_breakpoints=True):
    """(rows, 2^bits) booleans: the codes that some input from 0 to 2^bits LSB gives, for each row of weights.

    The search's credited sum is a staircase in the input, and each tread starts where the input
    equals a subset sum that the search keeps whole. We walk the inputs on the grid and on every
    subset sum, so a tread shorter than the grid still counts. The grid alone would lose such a
    tread where it straddles a rounding edge. A code that the grid finds and the subset sums do
    not would break that argument, and stops the walk.
    """
    weights = _check_weights(weights, grid)
    codes = 1 << bits
    inputs = grid_inputs(float(codes), grid)
    found = np.zeros((weights.shape[0], codes), dtype=bool)
    batch = max(1, BATCH_ELEMENTS // max(inputs.size, 1 << weights.shape[1]))
    for first in range(0, weights.shape[0], batch):
        rows = weights[first:first + batch]
        on_grid = np.zeros((rows.shape[0], codes), dtype=bool)
        _mark(on_grid, search(rows, np.broadcast_to(inputs, (rows.shape[0], inputs.size))), codes)
        if on_breakpoints:
            treads = np.zeros_like(on_grid)
            _mark(treads, search(rows, np.minimum(breakpoints(rows), float(codes))), codes)
            if np.any(on_grid & ~treads):
                raise SeacdacError("the walk on the grid reached a code that no subset sum gives")
            on_grid = treads
        found[first:first + batch] = on_grid
    return found


def missing_codes(weights, bits, grid=GRID_LSB):
    """Codes that no input gives, for one row of weights in search order."""
    return np.flatnonzero(~reached(weights, bits, grid)[0])


def transfer(weights, bits):
    """(inputs, codes) at which the code of one row of weights steps, from input 0 upwards."""
    weights = _check_weights(weights)
    span = float(1 << bits)
    values = np.unique(search(weights, np.minimum(breakpoints(weights), span))[0])
    return values, _codes(values, 1 << bits)


def ranges(codes):
    """'128-133, 384-389' for a sorted list of codes."""
    parts = []
    codes = [int(code) for code in codes]
    start = None
    for position, code in enumerate(codes):
        if start is None:
            start = code
        if position + 1 == len(codes) or codes[position + 1] != code + 1:
            parts.append(str(start) if start == code else f"{start}-{code}")
            start = None
    return ", ".join(parts)


# Mismatch draws

def draw(steps, bits, actual, unit_sigma, draws=DRAWS, seed=SEED):
    """Drawn weights (draws, n) in LSB of each draw's own sampled charge.

    Each capacitor of n units errs by unit_sigma * sqrt(n) units, the terminating unit like one
    unit, all together. The binary capacitors and the terminating unit hold the input's charge, so
    a draw's full scale is their drawn sum, and we express its weights in LSB of that full scale.
    The actual weights, which may carry given errors, are taken as already in LSB of full scale.
    """
    if isinstance(unit_sigma, bool) or not isinstance(unit_sigma, (int, float)) \
            or not math.isfinite(unit_sigma) or unit_sigma < 0:
        raise SeacdacError(f"the unit sigma must be a fraction of zero or more, not {unit_sigma!r}")
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise SeacdacError(f"the number of draws must be a whole number of 1 or more, not {draws!r}")
    units = nominal(steps)
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal((draws, len(steps) + 1))
    errors = unit_sigma * np.sqrt(units) * normal[:, :-1]
    terminator = unit_sigma * normal[:, -1]
    binary = np.array([not step.redundant for step in steps])
    full_scale = (1 << bits) + errors[:, binary].sum(axis=1) + terminator
    drawn = (np.asarray(actual, dtype=float) + errors) * ((1 << bits) / full_scale)[:, None]
    if np.any(drawn <= 0):
        raise SeacdacError(f"a unit sigma of {unit_sigma:g} draws capacitors of no size")
    return drawn


def mismatch_yield(steps, bits, actual, unit_sigma, draws=DRAWS, seed=SEED, grid=GRID_LSB):
    """Share of draws with no missing code, and the number of codes each draw misses."""
    found = reached(draw(steps, bits, actual, unit_sigma, draws, seed), bits, grid)
    missing = (~found).sum(axis=1)
    return float(np.mean(missing == 0)), missing


def single_errors(steps, largest, step_lsb):
    """[(label, error)] and their weights: every single error up to +-largest on each step above the redundant one.

    A zero or negative weight is left out, as it is no capacitor.
    """
    first = next((position for position, step in enumerate(steps) if step.redundant), None)
    if first is None:
        raise SeacdacError("the list has no redundant weight, so no step is covered")
    if not (math.isfinite(largest) and largest > 0 and math.isfinite(step_lsb) and step_lsb > 0):
        raise SeacdacError("the largest error and its step must be positive numbers of LSB")
    count = largest / step_lsb
    if abs(count - round(count)) > 1e-9:
        raise SeacdacError(f"the largest error {largest:g} must be a whole number of steps of {step_lsb:g} LSB")
    values = [index * step_lsb for index in range(-round(count), round(count) + 1) if index]
    cases, rows = [], []
    base = nominal(steps)
    for position in range(first):
        for error in values:
            if base[position] + error <= 0:
                continue
            row = base.copy()
            row[position] += error
            cases.append((steps[position].label, error))
            rows.append(row)
    return cases, np.array(rows)


# Netlists

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SeacdacError("a continuation line '+' opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _size(name, parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise SeacdacError(f"{where}: {name} has no {key}")
        return default
    text = parameters[key]
    try:
        value = float(text)
    except ValueError:
        raise SeacdacError(f"{where}: {name} has {key}={text}, which is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SeacdacError(f"{where}: {name} has {key}={text}, which is not a positive number")
    return value


def read_netlist(path):
    """Weights of a CDAC netlist in bit order, its count of dummy capacitors, and its empty bit lines.

    The convention of templates/cdac.spice.j2: every capacitor is an instance of
    sky130_fd_pr__cap_mim_m3_1 with two nodes and the parameters w and l (um), and optionally mf and
    m. An active capacitor has one node on the net `top`. Its other node, the bottom plate, is
    b[i] or bottom[i] for bit i, or terminator or vss for the terminating unit. Its size is w * l * mf * m in
    units of the smallest w * l on `top`, which must come out whole. A bit's weight is the sum of
    its capacitors, the terminating unit must be one unit, and the weights must grow with the bit
    index. A capacitor without a node on `top` is a dummy. A bit line below the highest with no
    capacitor on it is empty. We read the array without it, as it was built, and name it.
    """
    path = Path(path)
    text = files.read_text(path, "netlist", "a SPICE netlist")

    capacitors = []
    for line in _logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        lowered = [token.lower() for token in tokens]
        if not lowered[0].startswith("x") or MIM not in lowered:
            continue
        at = lowered.index(MIM)
        name, nodes = tokens[0], lowered[1:at]
        if len(nodes) != 2:
            raise SeacdacError(f"{path}: {name} has {len(nodes)} nodes, where a {MIM} has two")
        parameters = {}
        for token in tokens[at + 1:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise SeacdacError(f"{path}: {name} has the parameter {token!r}, not KEY=VALUE")
            parameters[key.lower()] = value
        area = _size(name, parameters, "w", path) * _size(name, parameters, "l", path)
        count = _size(name, parameters, "mf", path, 1.0) * _size(name, parameters, "m", path, 1.0)
        capacitors.append((name, nodes, area, count))
    if not capacitors:
        raise SeacdacError(f"{path}: no {MIM} instances, so no weights")

    active = [capacitor for capacitor in capacitors if TOP in capacitor[1]]
    dummies = len(capacitors) - len(active)
    if not active:
        raise SeacdacError(f"{path}: no {MIM} has a node on the net {TOP}")
    unit = min(area for _, _, area, _ in active)

    weights, terminator = Counter(), 0
    for name, nodes, area, count in active:
        if nodes == [TOP, TOP]:
            raise SeacdacError(f"{path}: {name} has both nodes on {TOP}")
        bottom = nodes[1] if nodes[0] == TOP else nodes[0]
        units = area * count / unit
        if abs(units - round(units)) > WHOLE_UNITS * units:
            raise SeacdacError(f"{path}: {name} is {units:.6g} units of the smallest capacitor, not a whole number")
        if bottom in TERMINATOR_NETS:
            terminator += round(units)
            continue
        match = BOTTOM.match(bottom)
        if not match:
            raise SeacdacError(f"{path}: {name} has its bottom plate on {bottom}, which is neither b[i], "
                               f"bottom[i] nor {' nor '.join(TERMINATOR_NETS)}")
        weights[int(match.group(1))] += round(units)

    if terminator != 1:
        raise SeacdacError(f"{path}: the terminating unit on {' or '.join(TERMINATOR_NETS)} is {terminator} units, not 1")
    if not weights:
        raise SeacdacError(f"{path}: no capacitor on a bit line")
    empty = [bit for bit in range(max(weights) + 1) if bit not in weights]
    present = sorted(weights)
    for lower, upper in zip(present, present[1:]):
        if weights[upper] < weights[lower]:
            raise SeacdacError(f"{path}: b[{upper}] is {weights[upper]} units, less than the {weights[lower]} "
                               f"of b[{lower}]; bits must count up by weight")
    return [weights[bit] for bit in present], dummies, empty


# Plan file

def plan_text(bits, redundancy_lsb, unit_sigma, draws, seed, grid, share, steps, offset_target_mv):
    r = redundancy(nominal(steps))
    lines = [f"# Generated by {GENERATOR} (make plan). Change the planner or its options, not this file.", "",
             "[plan]",
             f"bits = {bits}",
             f"redundancy_lsb = {redundancy_lsb}",
             f"unit_sigma = {unit_sigma!r}",
             f"draws = {draws}",
             f"seed = {seed}",
             f"grid_lsb = {grid!r}",
             f"yield = {share!r}",
             "",
             "[comparator]",
             f"pair_offset_target_mv = {offset_target_mv!r}",
             ""]
    for step, value in zip(steps, r):
        lines += ["[[step]]", f"bit = {step.bit}", f"weight = {step.weight}", f'label = "{step.label}"',
                  f"redundancy_lsb = {int(value)}", ""]
    return "\n".join(lines)


def read_plan(path):
    """(bits, steps in search order) of a plan file that seacdac plan wrote, checked against its own rules."""
    _, _, bits, steps = read_plan_file(path)
    return bits, steps


def _plan_table(table, name, keys, path):
    """The plan file's [name] table, or SeacdacError when it or one of its keys is missing."""
    found = table.get(name)
    if not isinstance(found, dict):
        raise SeacdacError(f"{path}: no [{name}] table")
    lacking = [key for key in keys if key not in found]
    if lacking:
        raise SeacdacError(f"{path}: [{name}] has no {lacking[0]}")
    return found


def read_plan_file(path):
    """(the [plan] and [comparator] tables, bits, steps in search order) of a plan file, checked as read_plan
    checks it."""
    path = Path(path)
    text = files.read_text(path, "plan", "a TOML file", "; make plan writes it")
    if not text.startswith(f"# Generated by {GENERATOR} "):
        raise SeacdacError(f"{path}: not written by {GENERATOR}")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SeacdacError(f"{path}: not a TOML file ({error})") from None

    plan = _plan_table(table, "plan", PLAN_KEYS, path)
    comparator = _plan_table(table, "comparator", COMPARATOR_KEYS, path)
    entries = table.get("step")
    if not isinstance(entries, list) or not entries:
        raise SeacdacError(f"{path}: no [[step]] tables")
    for position, entry in enumerate(entries, start=1):
        lacking = [key for key in STEP_KEYS if key not in entry]
        if lacking:
            raise SeacdacError(f"{path}: step {position} has no {lacking[0]}")

    bits, steps = arrange([entry["weight"] for entry in entries], plan["bits"])
    written = [(entry["bit"], entry["weight"], entry["label"], entry["redundancy_lsb"]) for entry in entries]
    expected = [(step.bit, step.weight, step.label, int(value)) for step, value in zip(steps, redundancy(nominal(steps)))]
    for position, (found, wanted) in enumerate(zip(written, expected), start=1):
        if found != wanted:
            raise SeacdacError(f"{path}: step {position} is bit {found[0]}, weight {found[1]}, label {found[2]!r}, "
                               f"r_k {found[3]}, where the search order gives bit {wanted[0]}, weight {wanted[1]}, "
                               f"label {wanted[2]!r}, r_k {wanted[3]}")
    return plan, comparator, bits, steps


# Report

def report(bits, steps, actual, missing, source, errors=None):
    r = redundancy(actual)
    codes = 1 << bits
    lines = [f"{bits}-bit array of {len(steps)} capacitors ({source}), input 0 to {codes} LSB, "
             f"output codes 0 to {codes - 1}, search MSB first",
             f"{'step':>4}  {'bit':>3}  {'label':>5}  {'weight':>6}  {'error':>6}  {'actual':>8}  {'r_k':>8}"]
    for position, (step, weight, value) in enumerate(zip(steps, actual, r), start=1):
        error = (errors or {}).get(step.label, 0.0)
        lines.append(f"{position:4d}  {step.bit:3d}  {step.label:>5}  {step.weight:6d}  {error:+6g}  "
                     f"{weight:8g}  {value:8g}")
    least = int(np.argmin(r))
    lines.append(f"least r_k: {r[least]:g} at step {least + 1} ({steps[least].label})")
    lines.append(f"sum of the weights: {float(np.sum(actual)):g} LSB, where full scale needs {codes - 1}")
    lines.append(f"codes reached: {codes - len(missing)} of {codes}")
    lines.append(f"missing codes ({len(missing)}): {ranges(missing)}" if len(missing) else "missing codes: none")
    return lines


# Command

@dataclass(frozen=True)
class Coverage:
    """What seacdac plan found for one array: its report lines, and the data of its plot and plan file."""

    bits: int
    steps: tuple
    actual: np.ndarray
    redundancy: np.ndarray
    inputs: np.ndarray
    codes: np.ndarray
    missing: np.ndarray
    share: float | None
    redundancy_lsb: int
    lines: tuple


def compute(arguments):
    errors = parse_errors(arguments.error)
    given = arguments.weights is not None or arguments.netlist is not None
    if arguments.weights is not None and arguments.netlist is not None:
        raise SeacdacError("give the weights by --weights or by --from, not both")
    if given and arguments.redundancy is not None:
        raise SeacdacError("--redundancy proposes weights, and the weights are given")
    if arguments.out and errors:
        raise SeacdacError("a plan holds nominal weights; leave out --error when writing one")
    if arguments.out and arguments.unit_sigma is None:
        raise SeacdacError("a plan holds the yield, so it needs --unit-sigma")
    if arguments.out and arguments.offset_target_mv is None:
        raise SeacdacError("a plan holds the input pair's offset target, so it needs --offset-target-mv")
    target = arguments.offset_target_mv
    if target is not None and not (math.isfinite(target) and target > 0):
        raise SeacdacError(f"--offset-target-mv must be a positive number of mV, not {target:g}")

    if arguments.weights is not None:
        bits, steps = arrange(parse_weights(arguments.weights), arguments.bits)
        source = "weights given"
    elif arguments.netlist is not None:
        weights, dummies, empty = read_netlist(arguments.netlist)
        bits, steps = arrange(weights, arguments.bits)
        source = f"from {arguments.netlist}, {dummies} dummies"
        if empty:
            source += f", no capacitor on {', '.join(f'b[{bit}]' for bit in empty)}"
    else:
        redundancy_lsb = REDUNDANCY_LSB if arguments.redundancy is None else arguments.redundancy
        bits, steps = propose(BITS if arguments.bits is None else arguments.bits, redundancy_lsb)
        source = f"proposed for a redundancy of {redundancy_lsb} LSB"
    redundancy_lsb = sum(step.weight for step in steps if step.redundant)

    actual = apply_errors(steps, errors)
    missing = missing_codes(actual, bits, arguments.grid)
    lines = report(bits, steps, actual, missing, source, errors)
    lines.append(f"input grid {arguments.grid:g} LSB and every subset sum; a code is missing when no input "
                 f"gives it after rounding and clipping to 0 and {(1 << bits) - 1}")

    if arguments.single_errors is not None:
        cases, rows = single_errors(steps, arguments.single_errors, arguments.error_step)
        found = reached(rows, bits, arguments.grid)
        failing = [(case, np.flatnonzero(~row)) for case, row in zip(cases, found) if not row.all()]
        covered = sorted({label for label, _ in cases}, key=lambda label: [step.label for step in steps].index(label))
        lines.append(f"single errors of up to +-{arguments.single_errors:g} LSB in steps of {arguments.error_step:g} "
                     f"LSB on {', '.join(covered)}: {len(cases)} cases, {len(cases) - len(failing)} reach every code")
        for (label, error), codes in failing:
            lines.append(f"  {label} at {error:+g}: missing {ranges(codes)}")

    share = None
    if arguments.unit_sigma is not None:
        share, lost = mismatch_yield(steps, bits, actual, arguments.unit_sigma, arguments.draws, arguments.seed,
                                     arguments.grid)
        lines.append(f"yield: {share:.1%} of {arguments.draws} draws (unit sigma {arguments.unit_sigma:g}, seed "
                     f"{arguments.seed}) have no missing code; the worst draw misses {int(lost.max())}")

    values, codes = transfer(actual, bits)
    return Coverage(bits, steps, actual, redundancy(actual), values, codes, missing, share, redundancy_lsb,
                    tuple(lines))


def finish(arguments, coverage):
    """Check --every-code, write the plan file and print the report, once the plot is drawn."""
    bits, missing = coverage.bits, coverage.missing
    lines = [*coverage.lines, f"plot written to {arguments.plot}"]
    if arguments.every_code and len(missing):
        print("\n".join(lines))
        raise SeacdacError(f"{len(missing)} of {1 << bits} codes missing ({ranges(missing)}), where --every-code "
                           "asks for all")
    if arguments.out:
        files.replace(arguments.out, plan_text(bits, coverage.redundancy_lsb, arguments.unit_sigma, arguments.draws,
                                               arguments.seed, arguments.grid, coverage.share, coverage.steps,
                                               arguments.offset_target_mv), "plan")
        lines.append(f"plan written to {arguments.out}")
    print("\n".join(lines))
