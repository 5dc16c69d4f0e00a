"""Coupling symmetry of an extracted differential cell.

For each differential pair (p, n) and every other net x, the coupling C(p, x) must agree with the
mirrored coupling C(n, x'), where x' is x with p and n exchanged. Each net's total capacitance is
compared too. Two values agree when they differ by at most ABSOLUTE or by RELATIVE of the larger.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from seacdac.errors import SeacdacError

ABSOLUTE = 0.5e-15
RELATIVE = 0.10
TOTAL = "(total)"

PAIRS = (("inp", "inn"), ("drain_p", "drain_n"), ("pre_p", "pre_n"), ("latch_xp", "latch_xn"),
         ("latch_p", "latch_n"), ("outp", "outn"), ("nand_p_mid", "nand_n_mid"))

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


def value(text):
    """A SPICE number such as 3.74e-15 or 3.74f, in farads."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def couplings(text, source="the netlist"):
    """{frozenset({a, b}): farads} from the C lines of a SPICE netlist, parallel ones summed."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise SeacdacError(f"{source}, line {number}: a capacitor needs two nets and a value: {line.strip()}")
        a, b = words[1].lower(), words[2].lower()
        try:
            farads = value(words[3])
        except ValueError:
            raise SeacdacError(f"{source}, line {number}: cannot read the value {words[3]!r}") from None
        if farads < 0:
            raise SeacdacError(f"{source}, line {number}: negative capacitance {words[3]}")
        if a != b:
            key = frozenset((a, b))
            found[key] = found.get(key, 0.0) + farads
    if not found:
        raise SeacdacError(f"{source} has no capacitors between nets; is it an extracted netlist?")
    return found


@dataclass
class Comparison:
    p: str
    n: str
    other: str          # x, as seen from p; the n side is compared with its mirror
    mirrored: str
    p_farads: float
    n_farads: float

    @property
    def difference(self):
        return abs(self.p_farads - self.n_farads)

    @property
    def allowed(self):
        return max(ABSOLUTE, RELATIVE * max(self.p_farads, self.n_farads))

    @property
    def ratio(self):
        return self.difference / self.allowed

    @property
    def passed(self):
        return self.difference <= self.allowed


def compare(found, pairs=PAIRS):
    """Every comparison, worst first."""
    mirror = {}
    for p, n in pairs:
        mirror[p], mirror[n] = n, p
    nets = {net for key in found for net in key}
    missing = [net for pair in pairs for net in pair if net not in nets]
    if missing:
        raise SeacdacError(f"the netlist has no capacitance on {', '.join(missing)}")

    def between(a, b):
        return found.get(frozenset((a, b)), 0.0)

    done, results = set(), []
    for p, n in pairs:
        for other in sorted(nets - {p, n}):
            mirrored = mirror.get(other, other)
            key = frozenset((frozenset((p, other)), frozenset((n, mirrored))))
            if key in done:
                continue
            done.add(key)
            results.append(Comparison(p, n, other, mirrored, between(p, other), between(n, mirrored)))
        total = lambda net: sum(farads for key, farads in found.items() if net in key)
        results.append(Comparison(p, n, TOTAL, TOTAL, total(p), total(n)))
    return sorted(results, key=lambda one: -one.ratio)


def report(results, limit=12):
    lines = [f"{'pair':<24} {'other':<12} {'p fF':>8} {'n fF':>8} {'diff fF':>8}  verdict"]
    for one in results[:limit]:
        other = one.other if one.other == one.mirrored else f"{one.other}/{one.mirrored}"
        lines.append(f"{one.p + '/' + one.n:<24} {other:<12} {one.p_farads * 1e15:8.3f} {one.n_farads * 1e15:8.3f} "
                     f"{one.difference * 1e15:8.3f}  {'ok' if one.passed else 'ASYMMETRIC'}")
    failed = sum(not one.passed for one in results)
    lines.append(f"{len(results)} comparisons, {failed} asymmetric "
                 f"(limit {ABSOLUTE * 1e15:g} fF or {RELATIVE:.0%} of the larger)")
    return "\n".join(lines)


def check(path, pairs=PAIRS):
    """(passed, report text) for an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SeacdacError(f"cannot read the netlist {path}: {error.strerror}") from None
    results = compare(couplings(text, str(path)), pairs)
    return all(one.passed for one in results), report(results)
