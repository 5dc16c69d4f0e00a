"""The conversion mapping: raw decision words to output codes.

The code of a conversion is the sum of the calibrated weights of the capacitors that stayed up,
rounded, and clipped to 0 and 2^bits - 1, with an over-range flag. Nothing is kept from one
conversion to the next, since a SAR input may jump either way between samples. The rounding and
clipping are the planner's, so that a missing code means the same here and in the planner.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from seacdac import design, files, planner
from seacdac.errors import SeacdacError

DESIGN = "design/sar10.toml"
HEADER = "word,sum_lsb,code,over_range"
BIT_KEY = re.compile(r"^b\[(\d+)\]$")


# Bit-index table

def table(path=DESIGN):
    """(bits, steps in search order) of the [[weight]] tables of a design file."""
    return arrange_design(design.load(path)["weight"], path)


def arrange_design(entries, where="design"):
    """(bits, steps in search order) of [[weight]] tables, checked against the planner's order.

    The planner's arrangement of the nominal weights must give each capacitor the bit index and
    label that the design file gives it, so the raw word, the template, the planner and the model
    agree.
    """
    try:
        bits, steps = planner.arrange([entry["weight"] for entry in entries])
    except SeacdacError as error:
        raise SeacdacError(f"{where}: the [[weight]] tables do not form an array that the planner's search takes ({error})") from None
    given = {entry["bit"]: (entry["weight"], entry["label"]) for entry in entries}
    for step in steps:
        if given[step.bit] != (step.weight, step.label):
            weight, label = given[step.bit]
            raise SeacdacError(f"{where}: bit {step.bit} is the {label} of weight {weight:g}, where the search "
                               f"order puts the {step.label} of weight {step.weight} on it")
    return bits, steps


def by_bit(steps):
    """Positions in search order of b[0], b[1], and so on."""
    order = sorted(range(len(steps)), key=lambda position: steps[position].bit)
    if [steps[position].bit for position in order] != list(range(len(steps))):
        raise SeacdacError("the bit indices of the steps are not 0 to n - 1 each once")
    return np.array(order)


def nominal(steps):
    """Nominal weights in bit order."""
    return planner.nominal(steps)[by_bit(steps)]


# Weight files

def _unique(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise SeacdacError(f"the key {repeated[0]!r} appears twice")
    return dict(pairs)


def parse_weights(text, steps, source="the weights"):
    """Weights in bit order from the text of a weights file.

    A weights file is a JSON object with one entry for each capacitor of the design, keyed by its
    bit index as "b[4]" or by its label as "16r", each a positive number of LSB of the sampled
    full scale. A bare number is no key, as "16" is a label and not b[16]. For design/sar10.toml
    with the 128 at 134 LSB, and the 16r keyed by its bit:

        {"512": 512, "256": 256, "128": 134, "64": 64, "32": 32, "16": 16, "b[5]": 16,
         "8": 8, "4": 4, "2": 2, "1": 1}
    """
    if not text.strip():
        raise SeacdacError(f"{source}: the file is empty")
    try:
        entries = json.loads(text, object_pairs_hook=_unique)
    except json.JSONDecodeError as error:
        raise SeacdacError(f"{source}: not JSON ({error.msg} at line {error.lineno})") from None
    except SeacdacError as error:
        raise SeacdacError(f"{source}: {error}") from None
    if not isinstance(entries, dict):
        raise SeacdacError(f"{source}: not a JSON object of weights keyed by bit or label")
    if not entries:
        raise SeacdacError(f"{source}: no weights")

    labels = {step.label: step.bit for step in steps}
    names = {step.bit: step.label for step in steps}
    weights, keys = {}, {}
    for key, value in entries.items():
        match = BIT_KEY.match(key)
        if match:
            bit = int(match.group(1))
            if bit not in names:
                raise SeacdacError(f"{source}: the weight {key}, a bit that the design does not have "
                                   f"(it has b[0] to b[{len(steps) - 1}])")
        elif key in labels:
            bit = labels[key]
        else:
            raise SeacdacError(f"{source}: the weight {key!r}, which is neither a bit b[i] nor a label of the "
                               f"design ({', '.join(step.label for step in steps)})")
        if bit in weights:
            raise SeacdacError(f"{source}: b[{bit}] ({names[bit]}) is given twice, as {keys[bit]!r} and {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SeacdacError(f"{source}: the weight {key!r} must be a positive number of LSB, not {value!r}")
        weights[bit], keys[bit] = float(value), key
    lacking = [bit for bit in range(len(steps)) if bit not in weights]
    if lacking:
        raise SeacdacError(f"{source}: no weight for b[{lacking[0]}] ({names[lacking[0]]})")
    return np.array([weights[bit] for bit in range(len(steps))])


def read_weights(path, steps):
    path = Path(path)
    return parse_weights(files.read_text(path, "weights", "JSON"), steps, str(path))


def weights_text(weights, steps):
    """A weights file of weights in bit order, keyed by label."""
    return json.dumps({steps[position].label: float(weights[steps[position].bit])
                       for position in range(len(steps))}, indent=1) + "\n"


# Raw words

def parse_words(text, width, source="the raw words"):
    """Decisions (words, width) in bit order, column i being b[i], from one word a line.

    Each line holds exactly width binary digits, b[width - 1] first and b[0] last, and nothing
    else. A 1 is a capacitor that stayed up.
    """
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise SeacdacError(f"{source}: no raw words")
    digits = bytearray()
    for number, line in enumerate(lines, start=1):
        if len(line) != width or line.strip("01"):
            raise SeacdacError(f"{source}: line {number} is {line!r}, where a raw word is exactly {width} binary "
                               f"digits, b[{width - 1}] first")
        digits += line.encode()
    words = np.frombuffer(bytes(digits), dtype=np.uint8).reshape(len(lines), width) == ord("1")
    return words[:, ::-1]


def words_text(words):
    """One line of binary digits a word, b[n - 1] first, from decisions in bit order."""
    rows = np.where(np.asarray(words, dtype=bool)[:, ::-1], ord("1"), ord("0")).astype(np.uint8)
    ends = np.full((rows.shape[0], 1), ord("\n"), np.uint8)
    return np.concatenate([rows, ends], axis=1).tobytes().decode()


def read_words(path, width):
    """Decisions from a file of raw words, or from standard input for '-'.

    The bytes are decoded as they are, so that a line ending in a carriage return is refused too.
    """
    source = "standard input" if str(path) == "-" else str(path)
    try:
        data = sys.stdin.buffer.read() if source == "standard input" else Path(path).read_bytes()
    except OSError as error:
        raise SeacdacError(f"{source}: cannot read the raw words ({error.strerror})") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise SeacdacError(f"{source}: not a text file of raw words") from None
    return parse_words(text, width, source)


# Mapping

def clip(sums, bits):
    """(codes, over-range flags) of credited sums in LSB.

    The code is the sum rounded half up and clipped to 0 and 2^bits - 1. The flag marks a rounded
    sum above 2^bits - 1. A sum below 0 cannot come from positive weights and clips to 0 unflagged.
    """
    sums = np.asarray(sums, dtype=float)
    if not np.all(np.isfinite(sums)):
        raise SeacdacError("a credited sum is not a finite number")
    codes = planner._codes(sums, 1 << bits)
    over = np.floor(sums + 0.5) > (1 << bits) - 1
    return codes, over


def convert(words, weights, bits, steps):
    """(sums, codes, over-range flags) of decisions and weights, both in bit order.

    The kept weights are added in search order, as the search adds them, so that a sum equals the
    planner's to the last bit when the weights are the analog ones.
    """
    words = np.asarray(words, dtype=bool)
    weights = np.asarray(weights, dtype=float)
    if words.ndim != 2 or words.shape[1] != len(steps) or weights.shape != (len(steps),):
        raise SeacdacError(f"raw words of {words.shape[-1]} bits and {weights.size} weights for "
                           f"{len(steps)} capacitors")
    sums = np.zeros(words.shape[0])
    for step in steps:
        sums += np.where(words[:, step.bit], weights[step.bit], 0.0)
    codes, over = clip(sums, bits)
    return sums, codes, over


def codes_text(words, sums, codes, over):
    lines = [HEADER]
    for word, total, code, flag in zip(words_text(words).splitlines(), sums, codes, over):
        lines.append(f"{word},{total:.4f},{code},{int(flag)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    bits, steps = table(arguments.design)
    if arguments.weights is None:
        weights = nominal(steps)
    else:
        weights = read_weights(arguments.weights, steps)
    words = read_words(arguments.raw_words, len(steps))
    sums, codes, over = convert(words, weights, bits, steps)
    text = codes_text(words, sums, codes, over)
    if arguments.out is None:
        print(text, end="")
        return
    files.replace(arguments.out, text, "codes")
    print(f"{len(codes)} codes, {int(over.sum())} over range, written to {arguments.out}")
