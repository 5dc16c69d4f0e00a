"""Hand settling time of the CDAC from the on-resistance of its slowest bottom-plate switch.

Each switch's on-resistance is 10 mV over its drain current at an ngspice operating point,
with its gate at the rail and its source on the rail it drives. Times the capacitance of its
bit, that gives each bit's time constant, and the slowest settles the largest top-plate step
of 512 LSB to 0.1 LSB in ln(5120) time constants.
"""

import argparse
import importlib.util
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests/fixtures/settling_schematic.txt"
DROP = 0.01
STEP_LSB = 512
BAND_LSB = 0.1
FACTOR = 1.4

DEVICE = re.compile(r"^X(up|down)(\d+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+) nf=(\d+)$", re.M)
UNIT = re.compile(r"^XC\d+_\d+ top \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+)$", re.M)


class ReviewError(Exception):
    pass


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(netlist):
    """Each bit's driver devices and weight, and the unit, from the CDAC netlist."""
    found = {}
    for switch, bit, model, width, length, fingers in DEVICE.findall(netlist):
        found[(switch, int(bit))] = (model, width, length, fingers)
    weights = {}
    for line in netlist.splitlines():
        match = re.match(r"^XC(\d+)_\d+ ", line)
        if match:
            weights[int(match.group(1))] = weights.get(int(match.group(1)), 0) + 1
    units = set(UNIT.findall(netlist))
    if not weights or len(units) != 1:
        raise ReviewError("the netlist holds no array of one unit on the top plate")
    lacking = [f"{switch}{bit}" for bit in weights for switch in ("up", "down") if (switch, bit) not in found]
    if lacking:
        raise ReviewError(f"the netlist has no driver {lacking[0]}")
    return found, weights, units.pop()


def deck(found, unit):
    lines = ["on-resistance of the CDAC's bottom-plate switches and the capacitance of its unit",
             "Vdd vdd 0 {vdd}"]
    prints = []
    for (switch, bit), (model, width, length, fingers) in sorted(found.items()):
        name = f"{switch}{bit}"
        if switch == "up":
            lines += [f"V{name} {name} 0 {{vdd - {DROP}}}",
                      f"X{name} {name} 0 vdd vdd sky130_fd_pr__{model} w={width} l={length} nf={fingers}"]
        else:
            lines += [f"V{name} {name} 0 {DROP}",
                      f"X{name} {name} vdd 0 0 sky130_fd_pr__{model} w={width} l={length} nf={fingers}"]
        prints += [f"let {switch}_ohm_{bit} = {DROP}/abs(i(v{name}))", f"echo {switch}_ohm_{bit} = $&{switch}_ohm_{bit}"]
    model, width, length = unit
    lines += ["Vunit unit 0 dc {vdd/2} ac 1", f"Xunit unit 0 sky130_fd_pr__{model} w={width} l={length}"]
    control = [".control", "op", *prints, "ac lin 1 1meg 1meg",
               "let unit_ff = -1e15*imag(i(vunit))/(2*pi*1e6)", "echo unit_ff = $&unit_ff", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def time_constants(figures, found, weights):
    """Each switch's time constant in ns, from the printed figures."""
    values = {}
    for name, value in figures:
        if name in values:
            raise ReviewError(f"ngspice printed {name} twice")
        values[name] = value
    unit = values.get("unit_ff")
    if unit is None or not math.isfinite(unit) or unit <= 0:
        raise ReviewError(f"no positive unit_ff from ngspice, but {unit!r}")
    taus = {}
    for switch, bit in found:
        ohm = values.get(f"{switch}_ohm_{bit}")
        if ohm is None or not math.isfinite(ohm) or ohm <= 0:
            raise ReviewError(f"no positive {switch}_ohm_{bit} from ngspice, but {ohm!r}")
        taus[(switch, bit)] = ohm * weights[bit] * unit * 1e-6
    return taus, unit


def slowest(taus):
    if not taus:
        raise ReviewError("no time constants")
    key = max(taus, key=taus.get)
    return key, taus[key]


def hand_settling_ns(tau_ns):
    return tau_ns * math.log(STEP_LSB / BAND_LSB)


def agrees(bench_ns, hand_ns, factor=FACTOR):
    if not (bench_ns > 0 and hand_ns > 0):
        raise ReviewError(f"settling times must be positive, not {bench_ns!r} and {hand_ns!r}")
    return 1 / factor < bench_ns / hand_ns < factor


def bench_figure(corner, path=FIXTURE):
    """The bench's settling_time_ns at a corner from the fixture, whose first line names the run."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ReviewError(f"{path}: no first line naming the run")
    found = {}
    for line in lines[1:]:
        words = line.split()
        try:
            name, value = words
            found[name] = float(value)
        except ValueError:
            raise ReviewError(f"{path}: unparsed line {line!r}") from None
    if corner not in found:
        raise ReviewError(f"{path}: no figure at {corner}")
    return found[corner]


def measure(corner, folder):
    from seacdac import design, netlist

    run = load(ROOT / "tests/ngspice_run.py")
    text = netlist.render("cdac", design.load(ROOT / "design/sar10.toml"))
    found, weights, unit = devices(text)
    try:
        figures = run.run(deck(found, unit), "", folder, corner)
    except run.RunFailed as error:
        raise ReviewError(f"ngspice failed in {folder}: {error}") from None
    return time_constants(figures, found, weights), weights


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_3v0_125c")
    arguments = parser.parse_args()
    try:
        folder = Path(tempfile.mkdtemp(prefix="settling-rc-"))
        (taus, unit), weights = measure(arguments.corner, folder)
        (switch, bit), tau = slowest(taus)
        hand = hand_settling_ns(tau)
        bench = bench_figure(arguments.corner)
    except ReviewError as error:
        print(f"settling_rc: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.corner}, unit {unit:.3f} fF")
    print("bit  weight  up (ns)  down (ns)")
    for index in sorted(weights, reverse=True):
        print(f"{index:3d}  {weights[index]:6d}  {taus[('up', index)]:7.3f}  {taus[('down', index)]:9.3f}")
    print(f"slowest: {switch} of bit {bit}, {tau:.3f} ns; hand settling of {STEP_LSB} LSB to {BAND_LSB} LSB: "
          f"{hand:.2f} ns")
    print(f"bench: {bench:.2f} ns, {bench / hand:.2f} of the hand figure "
          f"({'within' if agrees(bench, hand) else 'outside'} a factor of {FACTOR})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
