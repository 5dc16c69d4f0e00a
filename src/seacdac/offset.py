"""Hand estimate of the comparator's input-referred offset sigma.

Each pair adds its coefficient over the square root of one side's gate area. The
loads and the latch input pair reach the input through the preamplifier gain. The
latch's cross-coupled pairs are left out, since they act only once the input
pair has split the latch.
"""

import math

from seacdac.errors import SeacdacError


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SeacdacError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def _pair(table, role, coefficient_mv_um):
    try:
        device = table["device"][role]
    except (KeyError, TypeError):
        raise SeacdacError(f"the design has no device {role}") from None
    area = _positive(device.get("w"), f"device.{role}.w") * _positive(device.get("l"), f"device.{role}.l")
    return coefficient_mv_um / math.sqrt(area)


def estimate(table, gain, nfet_pair_mv_um, pfet_pair_mv_um):
    """Sigma of each share and of the whole, in mV, keyed input, load, latch_input and total."""
    gain = _positive(gain, "the preamplifier gain")
    nfet = _positive(nfet_pair_mv_um, "the nfet pair coefficient")
    pfet = _positive(pfet_pair_mv_um, "the pfet pair coefficient")
    shares = {
        "input": _pair(table, "input", nfet),
        "load": _pair(table, "load", pfet) / gain,
        "latch_input": _pair(table, "latch_input", nfet) / gain,
    }
    shares["total"] = math.sqrt(sum(share ** 2 for share in shares.values()))
    return shares
