"""Top plate of the CDAC at the hand-over to the first trial and when the 512 falls as the 256 rises.

One ngspice run takes a rendered cdac netlist at one corner through the first trial at seven inputs,
and through the second switching at vin = 0 with b[9] ahead of, with and behind b[10]. The script
prints the top plate's excursions, each first trial's distance from the line through two mid-range
inputs, and the charge that each switching loses against one that raises the 256 100 ns late.
"""

import argparse
import importlib.util
import math
import re
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Inputs are fractions of vrefp, and the two of LINE set the line.
FRACTIONS = (0.0, 0.25, 0.375, 0.625, 0.875, 0.99, 1.0)
LINE = (0.375, 0.625)
CODES = 1024

# b[9]'s edge ahead of b[10]'s in ns, and the reference with b[9] 100 ns behind
LEADS = (1.0, 0.25, 0.0, -1.0)
REFERENCE = -100.0

# Edges last 1 ns. sample starts to fall at SAMPLE and sample_d GAP later, and b[10] at SWITCH, in ns.
# We read the first trial 200 ns after the middle of sample_d's edge, and the second trial 300 ns
# after the middle of b[10]'s, when the reference has settled too.
SAMPLE = 100.0
GAP = 5.0
SWITCH = 400.0
FIRST_TRIAL = SAMPLE + GAP + 0.5 + 200.0
SWITCH_FROM = SWITCH - 10.0
SETTLED = SWITCH + 0.5 + 300.0
HAND_STOP = FIRST_TRIAL + 5.0
SWITCH_STOP = SETTLED + 5.0

PORTS = ["vdd", "vss", "vin", "vrefp", "vcm", "sample", "sample_d", *(f"b[{bit}]" for bit in range(10, -1, -1)), "top"]
HAND_FIGURES = ("top_low", "top_high", "bottom_low", "bottom_high", "level")
SWITCH_FIGURES = ("top_low", "top_high", "level")

# The solver runs as in the settling bench.
SOURCES = """\
.option noinit reltol=2e-4 method=gear
.param level = 0
.param lead = 0

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vrefp vrefp 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Vin vin 0 {{level}}
Vsample sample 0 pwl(0 {{vdd}} {sample}n {{vdd}} {sample_end}n 0)
Vsample_d sample_d 0 pwl(0 {{vdd}} {hand_over}n {{vdd}} {hand_over_end}n 0)
Vb10 b[10] 0 pwl(0 {{vdd}} {switch}n {{vdd}} {switch_end}n 0)
Vb9 b[9] 0 pwl(0 0 {{({switch} - lead)*1e-9}} 0 {{({switch_end} - lead)*1e-9}} {{vdd}})
{rest}
Xdut {ports} cdac
"""


class ReviewError(Exception):
    pass


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def hand_name(fraction):
    return f"hand_{round(1000 * fraction):04d}"


def switch_name(lead):
    if lead == REFERENCE:
        return "reference"
    if lead == 0:
        return "together"
    return f"{'ahead' if lead > 0 else 'behind'}_{round(100 * abs(lead)):03d}"


def figure_names():
    names = [f"{hand_name(fraction)}_{figure}" for fraction in FRACTIONS for figure in HAND_FIGURES]
    names += [f"{switch_name(lead)}_{figure}" for lead in (*LEADS, REFERENCE) for figure in SWITCH_FIGURES]
    return names


def cell(path):
    """The netlist's text, once its cdac has the bench's port order."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReviewError(f"cannot read the netlist: {error}") from None
    found = re.findall(r"^\.subckt\s+cdac\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise ReviewError(f"{path} holds {len(found)} subcircuits named cdac, not one")
    if found[0].split() != PORTS:
        raise ReviewError(f"{path}: the ports of cdac are not {' '.join(PORTS)}")
    return text


def case(name, level, lead, stop, windows):
    """Control lines of one transient: its sources, the run, the check of its end and its figures."""
    lines = [f"* {name}", f"alterparam level = {level:.6g}", f"alterparam lead = {lead:g}", "reset",
             f"tran 0.1n {stop:g}n 0 1n",
             "let last = time[length(time) - 1]",
             f"if last lt {stop * 1e-9:.6e}",
             f"  echo Error: the transient {name} stopped early",
             "  quit 1",
             "end"]
    for figure, (kind, node, start, end) in windows.items():
        measured = f"found_{figure}"
        if kind == "at":
            lines.append(f"meas tran {measured} find v({node}) at={start * 1e-9:.6e}")
        else:
            lines.append(f"meas tran {measured} {kind} v({node}) from={start * 1e-9:.6e} to={end * 1e-9:.6e}")
        lines.append(f"let {name}_{figure} = {measured}")
    lines += ["print " + " ".join(f"{name}_{figure}" for figure in windows), "destroy $curplot", ""]
    return lines


def deck(corner_name, vdd):
    rest = "\n".join(f"Vb{bit} b[{bit}] 0 0" for bit in range(8, -1, -1))
    sources = SOURCES.format(sample=SAMPLE, sample_end=SAMPLE + 1, hand_over=SAMPLE + GAP,
                             hand_over_end=SAMPLE + GAP + 1, switch=SWITCH, switch_end=SWITCH + 1, rest=rest,
                             ports=" ".join(PORTS))
    control = [".control", "set numdgt=10", ""]
    for fraction in FRACTIONS:
        windows = {"top_low": ("min", "top", SAMPLE, FIRST_TRIAL),
                   "top_high": ("max", "top", SAMPLE, FIRST_TRIAL),
                   "bottom_low": ("min", "xdut.bottom[10]", SAMPLE, FIRST_TRIAL),
                   "bottom_high": ("max", "xdut.bottom[10]", SAMPLE, FIRST_TRIAL),
                   "level": ("at", "top", FIRST_TRIAL, None)}
        control += case(hand_name(fraction), fraction * vdd, 0, HAND_STOP, windows)
    for lead in (*LEADS, REFERENCE):
        windows = {"top_low": ("min", "top", SWITCH_FROM, SETTLED),
                   "top_high": ("max", "top", SWITCH_FROM, SETTLED),
                   "level": ("at", "top", SETTLED, None)}
        control += case(switch_name(lead), 0, lead, SWITCH_STOP, windows)
    control += [".endc", ".end"]
    title = f"CDAC hand-over and bit switching at {corner_name}"
    return "\n".join([title, sources, *control]) + "\n"


def parse(text, names):
    """Each named figure that ngspice printed once, as a finite number."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if not words or words[0] not in wanted:
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            raise ReviewError(f"unparsed ngspice line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ReviewError(f"ngspice printed {words[0]} as {value}")
        if words[0] in values:
            raise ReviewError(f"ngspice printed {words[0]} twice")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ReviewError(f"ngspice printed no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return values


def line_fit(levels, line=LINE, codes=CODES):
    """One LSB on the top plate and each level's distance from the line, in LSB, positive above it.

    levels maps inputs, as fractions of vrefp, to first-trial levels. The line passes through the
    levels at the two inputs of line, and one LSB is its change over 1/codes of vrefp.
    """
    low, high = line
    if low not in levels or high not in levels:
        raise ReviewError(f"no first trial at {low} or {high} of vrefp for the line")
    slope = (levels[high] - levels[low]) / (high - low)
    lsb = abs(slope) / codes
    if not math.isfinite(lsb) or lsb == 0:
        raise ReviewError(f"the first trials at {low} and {high} of vrefp give no slope")
    return lsb, {fraction: (level - levels[low] - slope * (fraction - low)) / lsb for fraction, level in levels.items()}


def charge_lost(level, reference, lsb):
    """The level after a switching against the reference's, in LSB, positive above it."""
    return (level - reference) / lsb


def run(deck_text, netlist, corner_name, folder, runner):
    """ngspice's output of one batch run of the deck on the netlist at a corner, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return runner.output(deck_text, netlist, folder, corner_name)
    except runner.RunFailed as error:
        raise ReviewError(f"ngspice in {folder}: {str(error).splitlines()[0]}") from None


def tables(values, vdd):
    """The two tables' rows from the printed figures."""
    levels = {fraction: values[f"{hand_name(fraction)}_level"] for fraction in FRACTIONS}
    lsb, distances = line_fit(levels)
    hand = []
    for fraction in FRACTIONS:
        name = hand_name(fraction)
        hand.append((fraction, fraction * vdd, *(values[f"{name}_{figure}"] for figure in HAND_FIGURES),
                     distances[fraction]))
    reference = values["reference_level"]
    switching = []
    for lead in (*LEADS, REFERENCE):
        name = switch_name(lead)
        level = values[f"{name}_level"]
        switching.append((lead, values[f"{name}_top_high"], values[f"{name}_top_low"], level,
                          charge_lost(level, reference, lsb)))
    return lsb, hand, switching


def report(netlist, corner_name, vdd, lsb, hand, switching):
    lines = [f"{corner_name}, vdd = vrefp = {vdd:g} V, {netlist}",
             f"one LSB on the top plate {1000 * lsb:.4f} mV, from the first trials at {LINE[0]} and {LINE[1]} of vrefp",
             "",
             "Hand-over",
             "vin/vrefp  vin (V)  top lowest (V)  top highest (V)  512 lowest (V)  512 highest (V)  "
             "first trial (V)  off the line (LSB)"]
    for fraction, vin, top_low, top_high, bottom_low, bottom_high, level, distance in hand:
        lines.append(f"{fraction:9.3f}  {vin:7.4f}  {top_low:14.4f}  {top_high:15.4f}  {bottom_low:14.4f}  "
                     f"{bottom_high:15.4f}  {level:15.6f}  {distance:+18.2f}")
    lines += ["",
              "Bit switching at vin = 0, the 512 falling as the 256 rises, against a reference that raises the 256 "
              f"{-REFERENCE:g} ns after the 512 falls",
              "b[9] ahead (ns)  top highest (V)  top lowest (V)  settled (V)  against the reference (LSB)"]
    for lead, top_high, top_low, level, lost in switching:
        label = "reference" if lead == REFERENCE else f"{lead:+.2f}"
        lines.append(f"{label:>15}  {top_high:15.4f}  {top_low:14.4f}  {level:11.6f}  {lost:+26.2f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="rendered netlist that holds the cell cdac")
    parser.add_argument("corner", help="corner of signoff/sar_core.limits.toml")
    parser.add_argument("--folder", type=Path, help="run folder (default: a new one under build/review)")
    arguments = parser.parse_args()
    try:
        runner = load(ROOT / "tests/ngspice_run.py")
        try:
            vdd = float(runner.corner(arguments.corner)["vdd"])
        except KeyError:
            raise ReviewError(f"no corner {arguments.corner} in {runner.LIMITS}") from None
        netlist = cell(arguments.netlist)
        folder = arguments.folder
        if folder is None:
            (ROOT / "build/review").mkdir(parents=True, exist_ok=True)
            folder = Path(tempfile.mkdtemp(prefix=f"switching-{arguments.corner}-", dir=ROOT / "build/review"))
        start = time.monotonic()
        output = run(deck(arguments.corner, vdd), netlist, arguments.corner, folder.resolve(), runner)
        values = parse(output, figure_names())
        lsb, hand, switching = tables(values, vdd)
    except ReviewError as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1

    print(report(arguments.netlist, arguments.corner, vdd, lsb, hand, switching))
    print(f"switching: ngspice ran {time.monotonic() - start:.0f} s in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
