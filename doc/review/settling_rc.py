"""Hand settling time of the CDAC: a bit's rise delay plus the time constants of its bottom-plate switch.

The delay is the charge that takes slow[i] from vdd down to the late inverter's threshold, over
the saturation current of the long nfet. Each switch's on-resistance is 10 mV over its drain
current with its gate at the rail, and times its bit's capacitance it gives the bit's time constant.
One ngspice run at a corner reads the currents, the threshold and the capacitances at operating points.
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
SWITCHINGS = ROOT / "tests/fixtures/settling_switchings.txt"
DROP = 0.01
STEP_LSB = 512
BAND_LSB = 0.1
FACTOR = 1.4

# The bench's conversions have 11 switchings each, and the first of them is the hand-over on
# the fall of sample_d, which no bit's delay enters.
SWITCHINGS_PER_CONVERSION = 11

DEVICE = re.compile(r"^X(up|down)(\d+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+) nf=(\d+)((?: \w+=\S+)*)$",
                    re.M)
UNIT = re.compile(r"^XC\d+_\d+ top \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+)$", re.M)
FET = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) (w=\S+ l=\S+(?: \w+=\S+)*)$", re.M)

# Each device of a bit's delay by its name, with its drain, gate, source and body.
DELAY = {
    "slow_n{bit}": "slow[{bit}] b[{bit}] vss vss",
    "slow_p{bit}": "slow[{bit}] b[{bit}] vdd vdd",
    "slow_cap{bit}": "vss slow[{bit}] vss vss",
    "late{bit}_n": "late[{bit}] slow[{bit}] vss vss",
    "late{bit}_p": "late[{bit}] slow[{bit}] vdd vdd",
}


class ReviewError(Exception):
    pass


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Devices from the netlist

def devices(netlist):
    """Each bit's driver devices and weight, and the unit, from the CDAC netlist."""
    found = {}
    for switch, bit, model, width, length, fingers, junctions in DEVICE.findall(netlist):
        found[(switch, int(bit))] = (model, width, length, fingers, junctions)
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


def delay_devices(netlist, bits):
    """Each bit's delay devices as (name, terminals, model, parameters), checked against the delay's circuit."""
    fets = {name: (" ".join(nodes), model, parameters)
            for name, *nodes, model, parameters in FET.findall(netlist)}
    found = {}
    for bit in bits:
        node = f"slow[{bit}]"
        rows = []
        for name, terminals in DELAY.items():
            name, terminals = name.format(bit=bit), terminals.format(bit=bit)
            if name not in fets:
                raise ReviewError(f"the netlist has no delay device {name}")
            if fets[name][0] != terminals:
                raise ReviewError(f"the netlist connects {name} to {fets[name][0]}, where the delay has {terminals}")
            rows.append((name, terminals, fets[name][1], fets[name][2]))
        names = {f"X{row[0]}" for row in rows}
        others = [line.split()[0] for line in netlist.splitlines()
                  if node in line.split() and not line.startswith(("*", ".")) and line.split()[0] not in names]
        if others:
            raise ReviewError(f"{others[0]} also sits on {node}, which the hand delay leaves out")
        found[bit] = rows
    return found


# The deck

def deck(found, unit, delays=None):
    lines = ["on-resistance of the CDAC's bottom-plate switches, the capacitance of its unit and its rise delays",
             "Vdd vdd 0 {vdd}"]
    prints = []
    for (switch, bit), (model, width, length, fingers, junctions) in sorted(found.items()):
        name = f"{switch}{bit}"
        if switch == "up":
            lines += [f"V{name} {name} 0 {{vdd - {DROP}}}",
                      f"X{name} {name} 0 vdd vdd sky130_fd_pr__{model} w={width} l={length} nf={fingers}{junctions}"]
        else:
            lines += [f"V{name} {name} 0 {DROP}",
                      f"X{name} {name} vdd 0 0 sky130_fd_pr__{model} w={width} l={length} nf={fingers}{junctions}"]
        prints += [f"let {switch}_ohm_{bit} = {DROP}/abs(i(v{name}))", f"echo {switch}_ohm_{bit} = $&{switch}_ohm_{bit}"]
    model, width, length = unit
    lines += ["Vunit unit 0 dc {vdd/2} ac 1", f"Xunit unit 0 sky130_fd_pr__{model} w={width} l={length}"]

    alters, readings = [], []
    for bit, rows in sorted((delays or {}).items()):
        devices_by_name = {name: (model, parameters) for name, _, model, parameters in rows}
        pull = devices_by_name[f"slow_n{bit}"]
        inverter = [devices_by_name[f"late{bit}_{side}"] for side in ("n", "p")]
        nets = {f"slow[{bit}]": f"slow{bit}", f"late[{bit}]": f"late{bit}", f"b[{bit}]": "vdd", "vss": "0"}

        # threshold of the late inverter, with its input on its output
        lines += [f"Xthreshold{bit}_n threshold{bit} threshold{bit} 0 0 sky130_fd_pr__{inverter[0][0]} {inverter[0][1]}",
                  f"Xthreshold{bit}_p threshold{bit} threshold{bit} vdd vdd sky130_fd_pr__{inverter[1][0]} {inverter[1][1]}"]

        # long nfet in saturation
        lines += [f"Vpull{bit} pull{bit} 0 {{vdd}}", f"Xpull{bit} pull{bit} vdd 0 0 sky130_fd_pr__{pull[0]} {pull[1]}"]

        # slow[i] with every device on it, and b[i] high after its rise
        lines.append(f"Vslow{bit} slow{bit} 0 dc {{vdd}} ac 1")
        for name, terminals, model, parameters in rows:
            renamed = " ".join(nets.get(net, net) for net in terminals.split())
            lines.append(f"X{name} {renamed} sky130_fd_pr__{model} {parameters}")

        prints += [f"let threshold_{bit} = v(threshold{bit})", f"echo threshold_{bit} = $&threshold_{bit}",
                   f"let pull_ua_{bit} = 1e6*abs(i(vpull{bit}))", f"echo pull_ua_{bit} = $&pull_ua_{bit}",
                   f"let middle_{bit} = (v(vdd) + threshold_{bit})/2"]
        alters.append(f"alter vslow{bit} dc = $&middle_{bit}")
        readings += [f"let node_ff_{bit} = -1e15*imag(i(vslow{bit}))/(2*pi*1e6)", f"echo node_ff_{bit} = $&node_ff_{bit}"]

    # The late inverter's gate capacitance grows near its threshold, so we read the node halfway down its swing.
    control = [".control", "op", "let supply = v(vdd)", "echo supply = $&supply", *prints, *alters,
               "ac lin 1 1meg 1meg", "let unit_ff = -1e15*imag(i(vunit))/(2*pi*1e6)", "echo unit_ff = $&unit_ff",
               *readings, ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Figures

def printed(figures):
    values = {}
    for name, value in figures:
        if name in values:
            raise ReviewError(f"ngspice printed {name} twice")
        values[name] = value
    return values


def positive(values, name):
    value = values.get(name)
    if value is None or not math.isfinite(value) or value <= 0:
        raise ReviewError(f"no positive {name} from ngspice, but {value!r}")
    return value


def time_constants(figures, found, weights):
    """Each switch's time constant in ns, from the printed figures."""
    values = printed(figures)
    unit = positive(values, "unit_ff")
    taus = {}
    for switch, bit in found:
        taus[(switch, bit)] = positive(values, f"{switch}_ohm_{bit}") * weights[bit] * unit * 1e-6
    return taus, unit


def rise_delays(figures, bits):
    """Each bit's rise delay in ns, and what it comes from, from the printed figures."""
    values = printed(figures)
    supply = positive(values, "supply")
    delays = {}
    for bit in bits:
        threshold = positive(values, f"threshold_{bit}")
        if threshold >= supply:
            raise ReviewError(f"the threshold of bit {bit}, {threshold:g} V, is not below vdd, {supply:g} V")
        node = positive(values, f"node_ff_{bit}")
        pull = positive(values, f"pull_ua_{bit}")
        delays[bit] = {"node_ff": node, "threshold_v": threshold, "pull_ua": pull,
                       "delay_ns": node * (supply - threshold) / pull}
    return delays


def slowest(taus):
    if not taus:
        raise ReviewError("no time constants")
    key = max(taus, key=taus.get)
    return key, taus[key]


def hand_settling_ns(tau_ns, delay_ns=0.0, step_lsb=STEP_LSB):
    """The delay, then the time constants that take a step to within the band."""
    if not step_lsb > BAND_LSB:
        raise ReviewError(f"a step of {step_lsb!r} LSB lies within the band of {BAND_LSB} LSB")
    return delay_ns + tau_ns * math.log(step_lsb / BAND_LSB)


def agrees(bench_ns, hand_ns, factor=FACTOR):
    if not (bench_ns > 0 and hand_ns > 0):
        raise ReviewError(f"settling times must be positive, not {bench_ns!r} and {hand_ns!r}")
    return 1 / factor < bench_ns / hand_ns < factor


# The bench's figures

def table(path, columns):
    """The rows of a fixture as dictionaries: a first line naming the run, then the column names, then rows."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ReviewError(f"{path}: no first line naming the run")
    names = lines[1].split() if len(lines) > 1 else []
    if not names or names[0] != "corner" or len(set(names)) != len(names):
        raise ReviewError(f"{path}: no line of column names beginning with corner")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ReviewError(f"{path}: no column {missing[0]}")
    rows = []
    for line in lines[2:]:
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            row = {"corner": words[0]}
            for name, word in zip(names[1:], words[1:]):
                row[name] = float(word)
                if not math.isfinite(row[name]):
                    raise ValueError
        except ValueError:
            raise ReviewError(f"{path}: unparsed line {line!r}") from None
        rows.append(row)
    return rows


def bench_figure(corner, column="settling_time_ns", path=FIXTURE):
    """One figure of the bench at a corner from the fixture of its run."""
    rows = [row for row in table(path, [column]) if row["corner"] == corner]
    if not rows:
        raise ReviewError(f"{path}: no figure at {corner}")
    if len(rows) > 1:
        raise ReviewError(f"{path}: {len(rows)} rows at {corner}")
    return rows[0][column]


def switchings(corner, path=SWITCHINGS):
    """Each switching of the bench at a corner as (settling time in ns, word)."""
    rows = [row for row in table(path, ["switching", "settling_ns", "word"]) if row["corner"] == corner]
    found = {}
    for row in rows:
        if not (row["switching"].is_integer() and row["word"].is_integer()):
            raise ReviewError(f"{path}: unparsed switching {row['switching']:g} at {corner}, whose index and word "
                              f"must be whole numbers")
        index = int(row["switching"])
        if index in found:
            raise ReviewError(f"{path}: switching {index} twice at {corner}")
        found[index] = (row["settling_ns"], int(row["word"]))
    if not found or sorted(found) != list(range(len(found))) or len(found) % SWITCHINGS_PER_CONVERSION:
        raise ReviewError(f"{path}: the switchings at {corner} are not whole conversions numbered from 0")
    return found


def change(found, index):
    """The bits that a switching raises and those that it lowers, from the words of the bench."""
    if index % SWITCHINGS_PER_CONVERSION == 0:
        raise ReviewError(f"switching {index} is a first trial, which no bit's delay enters")
    before, after = found[index - 1][1], found[index][1]
    raised = [bit for bit in range(after.bit_length()) if after >> bit & 1 and not before >> bit & 1]
    lowered = [bit for bit in range(before.bit_length()) if before >> bit & 1 and not after >> bit & 1]
    return raised, lowered


def slowest_switching(found):
    """(index, settling time, the one bit it raises) of the bench's slowest switching."""
    index = max(found, key=lambda key: found[key][0])
    raised, _ = change(found, index)
    if len(raised) != 1:
        raise ReviewError(f"the slowest switching, {index}, raises {len(raised)} bits, where a hand figure takes one")
    return index, found[index][0], raised[0]


def slowest_lone_rise(found, bit):
    """(index, settling time) of the slowest switching that raises bit and lowers nothing."""
    lone = [index for index in found if index % SWITCHINGS_PER_CONVERSION and change(found, index) == ([bit], [])]
    if not lone:
        raise ReviewError(f"no switching of the bench raises bit {bit} alone")
    index = max(lone, key=lambda key: found[key][0])
    return index, found[index][0]


# Running

def measure(corner, folder):
    from seacdac import design, netlist

    run = load(ROOT / "tests/ngspice_run.py")
    text = netlist.render("cdac", design.load(ROOT / "design/sar10.toml"))
    found, weights, unit = devices(text)
    delays = delay_devices(text, weights)
    try:
        figures = run.run(deck(found, unit, delays), "", folder, corner)
    except run.RunFailed as error:
        raise ReviewError(f"ngspice failed in {folder}: {error}") from None
    return time_constants(figures, found, weights), rise_delays(figures, weights), weights


def comparisons(taus, delays, weights, corner, figures=FIXTURE, switchings_path=SWITCHINGS):
    """Rows of (what, switching, hand figure, bench figure) at a corner."""
    figure = bench_figure(corner, path=figures)
    (switch, bit), tau = slowest(taus)
    rows = [(f"{STEP_LSB} LSB through the {switch} of bit {bit}", "none", hand_settling_ns(tau, delays[bit]["delay_ns"]),
             figure)]
    found = switchings(corner, switchings_path)
    index, bench, raised = slowest_switching(found)
    if not math.isclose(bench, figure, rel_tol=1e-4):
        raise ReviewError(f"the slowest switching at {corner} takes {bench} ns, where the bench's figure is "
                          f"{figure} ns; the two fixtures come from different runs")
    rows.append((f"bit {raised} rising, {weights[raised]} LSB", index,
                 hand_settling_ns(taus[("up", raised)], delays[raised]["delay_ns"], weights[raised]), bench))
    least = min(weights, key=weights.get)
    index, bench = slowest_lone_rise(found, least)
    rows.append((f"bit {least} rising alone, {weights[least]} LSB", index,
                 hand_settling_ns(taus[("up", least)], delays[least]["delay_ns"], weights[least]), bench))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_3v0_125c")
    arguments = parser.parse_args()
    try:
        folder = Path(tempfile.mkdtemp(prefix="settling-rc-"))
        (taus, unit), delays, weights = measure(arguments.corner, folder)
        rows = comparisons(taus, delays, weights, arguments.corner)
    except ReviewError as error:
        print(f"settling_rc: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.corner}, unit {unit:.3f} fF")
    print("bit  weight  up (ns)  down (ns)  slow[i] (fF)  threshold (V)  nfet (uA)  delay (ns)")
    for index in sorted(weights, reverse=True):
        delay = delays[index]
        print(f"{index:3d}  {weights[index]:6d}  {taus[('up', index)]:7.3f}  {taus[('down', index)]:9.3f}  "
              f"{delay['node_ff']:12.2f}  {delay['threshold_v']:13.3f}  {delay['pull_ua']:9.2f}  "
              f"{delay['delay_ns']:10.2f}")
    print("hand figure                        switching  hand (ns)  bench (ns)  bench/hand")
    for what, index, hand, bench in rows:
        print(f"{what:33s}  {index!s:>9}  {hand:9.2f}  {bench:10.2f}  {bench / hand:10.2f}  "
              f"{'within' if agrees(bench, hand) else 'outside'} a factor of {FACTOR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
