"""Codes of the array whose 128 weighs 134, by the slope rule and by a stateless mapping, after a lower and a higher previous input."""

import sys

# Search order with the weights that the mapping is given, the 128 measured at 134.
WEIGHTS = (("512", 512.0), ("256", 256.0), ("128", 134.0), ("64", 64.0), ("32", 32.0), ("16", 16.0),
           ("16r", 16.0), ("8", 8.0), ("4", 4.0), ("2", 2.0), ("1", 1.0))
CODES = 1024
INTERVAL = 16


class ReviewError(Exception):
    pass


def search(value, weights=WEIGHTS):
    """Set-and-down search. A plate stays up when the DAC does not exceed the input, as at full scale."""
    if not isinstance(value, (int, float)) or value != value or value < 0:
        raise ReviewError(f"input must be a number of LSB at or above 0, got {value!r}")
    total, kept = 0.0, []
    for name, weight in weights:
        if total + weight <= value:
            total += weight
            kept.append(name)
    return kept


def clip(total):
    return min(max(int(total + 0.5), 0), CODES - 1)


def stateless_code(kept, weights=WEIGHTS):
    table = dict(weights)
    return clip(sum(table[name] for name in kept))


def slope_code(kept, previous_code, weights=WEIGHTS):
    """Section 2.2 read for a SAR: the 16r counts only while the interval code does not fall."""
    table = dict(weights)
    if "16r" not in table:
        raise ReviewError("the weight list has no 16r")
    full = sum(table[name] for name in kept)
    if "16r" in kept and clip(full) // INTERVAL < previous_code // INTERVAL:
        return clip(full - table["16r"])
    return clip(full)


def main():
    below, above = 100, 200
    print(f"previous input {below} (interval rises) or {above} (interval falls)")
    print("input  kept                      stateless  slope after lower  slope after higher")
    for value in range(126, 137):
        kept = search(value)
        rising = slope_code(kept, stateless_code(search(below)))
        falling = slope_code(kept, stateless_code(search(above)))
        print(f"{value:5d}  {' '.join(kept):24s}  {stateless_code(kept):9d}  {rising:17d}  {falling:18d}")

    for name, values in (("rising", range(120, 141)), ("falling", range(140, 119, -1))):
        code = stateless_code(search(values[0] - 1 if name == "rising" else values[0] + 1))
        worst = 0
        for value in values:
            code = slope_code(search(value), code)
            worst = max(worst, abs(code - value))
        print(f"{name} ramp {values[0]} to {values[-1]} in steps of 1 LSB, largest slope-rule error {worst} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
