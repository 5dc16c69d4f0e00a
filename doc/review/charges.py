"""Hand figures of the charge that vin and vrefp deliver in the settling bench's conversions.

When the input gates open, the channel charge Cox W L (vdd - |Vt|) of the device that conducts, the
nfets near ground and the pfets near vrefp, leaves through both ends. Half goes back into vin where
both ends are held alike, and all of it where the bottom plates float, as they do once the top
plate has opened, and the gate's overlap onto vin adds its own charge. Raising the 512 alone from
ground to vrefp draws its capacitance times vrefp less the top plate's rise.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests/fixtures/settling_charges.txt"

EPSILON_OX = 3.9 * 8.854e-12

# Oxide thickness in m, threshold in V and gate-source overlap in F/m of the tt model cards of
# sky130_fd_pr, first bin
MODELS = {
    "nfet_g5v0d10v5": (1.16e-8, 0.789, 2.755e-10),
    "pfet_g5v0d10v5": (1.175e-8, 1.011, 1.942e-10),
}

INPUT = re.compile(r"^Xinput_[np]\w* \S+ \S+ vin \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+) ", re.M)
UNIT = re.compile(r"^XC(\d+)_\d+ top \S+ sky130_fd_pr__\w+ ", re.M)


class ReviewError(Exception):
    pass


def input_gates(netlist):
    """{model: (total width, length)} of the input gates, in um."""
    found = {}
    for model, width, length in INPUT.findall(netlist):
        total, lengths = found.get(model, (0.0, set()))
        found[model] = (total + float(width), lengths | {float(length)})
    if set(found) != set(MODELS):
        raise ReviewError(f"the netlist's input gates are {sorted(found) or 'none'}, where both of "
                          f"{', '.join(MODELS)} are needed")
    result = {}
    for model, (width, lengths) in found.items():
        if len(lengths) != 1:
            raise ReviewError(f"the {model} input gates have lengths {sorted(lengths)}, where one is expected")
        result[model] = (width, lengths.pop())
    return result


def units(netlist):
    """{bit: units} of the top plate's capacitors, the terminating unit left out."""
    found = {}
    for bit in UNIT.findall(netlist):
        found[int(bit)] = found.get(int(bit), 0) + 1
    if not found:
        raise ReviewError("the netlist has no units on the top plate")
    return found


def kick_pc(model, width_um, length_um, vdd):
    """(least, most) charge in pC that the input gates of one polarity, fully on at the rail, return to vin.

    The least is half the channel charge, and the most the whole of it with the overlap of a gate
    edge of vdd.
    """
    oxide, threshold, overlap = MODELS[model]
    channel = EPSILON_OX / oxide * width_um * length_um * 1e-12 * (vdd - threshold)
    edge = overlap * width_um * 1e-6 * vdd
    return 0.5 * channel * 1e12, (channel + edge) * 1e12


def reference_pc(weight_units, total_units, unit_ff, vrefp):
    """Charge from vrefp that raises weight_units from ground with the rest held, in pC."""
    capacitance = weight_units * unit_ff * 1e-15
    rise = vrefp * weight_units / total_units
    return capacitance * (vrefp - rise) * 1e12


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="rendered netlist that holds the cell cdac")
    parser.add_argument("--vdd", type=float, default=3.3, help="supply and vrefp in V (default 3.3)")
    parser.add_argument("--unit-ff", type=float, default=9.244, help="unit capacitance in fF (default 9.244)")
    arguments = parser.parse_args()
    try:
        netlist = arguments.netlist.read_text()
        gates = input_gates(netlist)
        counts = units(netlist)
    except (OSError, ReviewError) as error:
        print(f"charges: {error}", file=sys.stderr)
        return 1

    total = sum(counts.values()) + 1
    for model, (width, length) in gates.items():
        least, most = kick_pc(model, width, length, arguments.vdd)
        print(f"{model} input gates: {width:.3f} um at L = {length:g} um, from {least:.4f} pC to {most:.4f} pC "
              f"back into vin")
    largest = max(counts)
    print(f"raising the {counts[largest]} units of b[{largest}] from ground: "
          f"{reference_pc(counts[largest], total, arguments.unit_ff, arguments.vdd):.3f} pC from vrefp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
