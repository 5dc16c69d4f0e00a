"""Capacitor weights of a CDAC netlist, measured in ngspice, and the codes that they give.

A weight is a capacitor's step on the top plate in LSB of the input, one LSB being the step that
1/1024 of the sampled full scale gives. We read every step near vcm, where the decisions of a
conversion balance, because far from it the comparator's input charge changes the top plate's
capacitance (Design review, finding 11). The codes bench judges the measured weights with
the planner's coverage walk.
"""
import itertools
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from seacdac import files, mapping, matching, model, netlist, planner
from seacdac.errors import SeacdacError

CELLS = ("sar_core", "cdac")
KIT_PREFIX = "sky130_fd_pr__"
SECTION = "tt"
TEMPERATURE_C = 27
VDD = 3.3
SEED = 1
IBIAS = "2.5u"

# Weights from this one up are measured against smaller ones.
NEAR_VCM_LSB = 32

# The scale samples the input this far either side of the MSB's balance.
SCALE_LSB = 8

# A level further from vcm than its nominal place plus this shows that the cell is no working CDAC.
PLACE_TOLERANCE_LSB = 16

# Times in ns. The drivers that seacdac size picks have a time constant of about 6 ns at ss. In a
# trial on the cdac schematic at tt these waits read every weight within 0.0002 LSB of waits of 300,
# 400 and 600 ns, where waits of 20 ns and 60 ns read the 512 1.1 LSB high. doc/review/weights_step.py
# compares them at every corner. The 512 raised alone takes the top plate near vdd,
# where the preamplifier's tail needs some 50 ns to follow. A swap settles longer, since the CDAC
# raises only after its rise delay and the top plate dips meanwhile.
SAMPLE_FALL_NS = 2.0
SAMPLE_D_FALL_NS = 6.0
EDGE_NS = 0.5
SETTLE_NS = 60.0
SWAP_SETTLE_NS = 100.0
ALONE_SETTLE_NS = 200.0

# Steps of up to 2 ns read each weight within 0.001 LSB of 0.5 ns steps, with 30 % fewer points.
# A level is the mean over the last window of its word, which ends on a breakpoint.
WINDOW_NS = 2.0
STEP_NS = 2.0

DRIVEN = {"vdd", "vss", "vin", "vrefp", "vcm", "sample", "sample_d"}
COMPARATOR = {"ibias", "clk", "outp", "outn"}
BIT_PORT = re.compile(r"^b\[(\d+)\]$")
PARAMETER_VDD = re.compile(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$")
TEMPLATE = "weights.spice.j2"
RAW = "weights.raw"
LEVELS = "top_plate"


@dataclass(frozen=True)
class Measurement:
    """One transient: the input it samples in LSB, and the words whose top-plate levels it reads.

    Each word is the set of bits up. The second word raises the step's capacitor, and the first
    raises the capacitors it is measured against.
    """

    name: str
    kind: str
    input_lsb: float
    words: tuple
    settle_ns: float
    step: planner.Step = None
    against: tuple = ()


@dataclass(frozen=True)
class Result:
    cell: str
    bits: int
    steps: tuple
    weights: np.ndarray
    alone: dict
    scale_v: float
    share: float
    level_count: int
    seconds: float
    measurements: tuple


# Netlists

def _lines(path):
    text = files.read_text(path, "netlist", "a SPICE netlist")
    return [re.sub(r"\s*=\s*", "=", line) for line in planner._logical_lines(text)]


def _subcircuits(path):
    """{name: (ports, instance lines)} of the subcircuits that a netlist defines, names in lower case."""
    found = {}
    current = None
    for line in _lines(path):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise SeacdacError(f"{path}: a .subckt line without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = found.setdefault(tokens[1], (ports, []))
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current[1].append(tokens)
    return found


def _used(instances):
    """Names of the subcircuits that instance lines use."""
    names = set()
    for tokens in instances:
        words = [token for token in tokens[1:] if "=" not in token]
        if words:
            names.add(words[-1])
    return names


def read_cell(path, cell=None):
    """(netlist files, cell, its ports, its instance lines) of the CDAC cell that a netlist defines.

    The cell is sar_core when the netlist defines it, else cdac, unless cell names one. A
    subcircuit that the netlist uses and does not define, other than the kit's devices, comes
    from a file of its name beside the netlist, as seacdac netlist writes them.
    """
    path = Path(path)
    defined = _subcircuits(path)
    paths = [path]
    if cell is None:
        cell = next((name for name in CELLS if name in defined), None)
        if cell is None:
            listed = ", ".join(sorted(defined)) or "no subcircuit"
            raise SeacdacError(f"{path}: defines neither {' nor '.join(CELLS)} ({listed}), so it holds no CDAC "
                               "to measure")
    elif cell not in CELLS:
        raise SeacdacError(f"the cell {cell} is neither {' nor '.join(CELLS)}")
    elif cell not in defined:
        raise SeacdacError(f"{path}: does not define {cell}")

    pending = [cell]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        if name not in defined:
            sibling = path.parent / f"{name}.spice"
            if not sibling.is_file():
                raise SeacdacError(f"{path}: uses the subcircuit {name}, which neither it nor {sibling} defines")
            found = _subcircuits(sibling)
            if name not in found:
                raise SeacdacError(f"{sibling}: does not define the subcircuit {name}")
            defined.update({key: value for key, value in found.items() if key not in defined})
            paths.append(sibling)
        pending += [used for used in _used(defined[name][1]) if not used.startswith(KIT_PREFIX)]
    ports, instances = defined[cell]
    return paths, cell, ports, instances


def capacitors(paths):
    """Weights in bit order of the one netlist file among paths that holds MIM units."""
    holding = [path for path in paths
               if any(planner.MIM in line.lower().split() for line in _lines(path) if line.lower().startswith("x"))]
    if not holding:
        raise SeacdacError(f"{paths[0]}: no {planner.MIM} units, so no CDAC to measure")
    if len(holding) > 1:
        raise SeacdacError(f"{holding[0]} and {holding[1]} both hold {planner.MIM} units; the bench measures one CDAC")
    weights, _, empty = planner.read_netlist(holding[0])
    if empty:
        raise SeacdacError(f"{holding[0]}: no capacitor on b[{empty[0]}], so the bench cannot measure the bits in order")
    return weights


def nets(cell, ports, instances, bits):
    """(the nets of the deck on the cell's ports, the top plate's vector)."""
    connected = []
    found = set()
    for port in ports:
        match = BIT_PORT.match(port)
        if match:
            found.add(int(match.group(1)))
            connected.append(f"bit{match.group(1)}")
        elif port in DRIVEN or port in COMPARATOR or port == planner.TOP:
            connected.append(port)
        else:
            raise SeacdacError(f"{cell} has the port {port}, which the weights bench does not drive")
    lacking = sorted((DRIVEN | ({"ibias", "clk"} if COMPARATOR & set(ports) else set())) - set(ports))
    if lacking:
        raise SeacdacError(f"{cell} has no port {lacking[0]}, which the weights bench drives")
    if found != set(range(bits)):
        raise SeacdacError(f"{cell} has the bit ports {_bit_list(found)}, where its capacitors need b[0] to "
                           f"b[{bits - 1}]")
    if planner.TOP in ports:
        return connected, f"v({planner.TOP})"
    if not any(planner.TOP in tokens[1:] for tokens in instances):
        raise SeacdacError(f"{cell} has no net {planner.TOP}, so its top plate cannot be probed")
    return connected, f"v(xdut.{planner.TOP})"


def _bit_list(bits):
    return ", ".join(f"b[{bit}]" for bit in sorted(bits)) or "none"


# Plan of the transients

def closest(step, measured):
    """The measured smaller steps whose nominal total is nearest the step's weight, the fewest on a tie."""
    candidates = sorted(measured, key=lambda other: (-other.weight, other.bit))
    best, chosen = None, ()
    for count in range(1, len(candidates) + 1):
        for subset in itertools.combinations(candidates, count):
            key = (abs(sum(other.weight for other in subset) - step.weight), count)
            if best is None or key < best:
                best, chosen = key, subset
    return chosen


def plan(steps, alone=()):
    """The measurements of a CDAC's steps, the scale first, then each step by weight upwards.

    A step below NEAR_VCM_LSB is raised alone, from half its weight below vcm to half above. A
    larger one is raised while measured smaller ones of the nearest nominal total fall, so that the
    top plate stays near vcm and only the small residual step is read. The capacitors in alone are
    also raised alone from vcm, for comparison.
    """
    labels = {step.label: step for step in steps}
    unknown = [label for label in alone if label not in labels]
    if unknown:
        raise SeacdacError(f"no capacitor {unknown[0]} to raise alone ({', '.join(labels)})")
    by_weight = sorted(steps, key=lambda step: step.bit)
    msb = by_weight[-1]
    if msb.weight < 2 * SCALE_LSB:
        raise SeacdacError(f"the largest weight is {msb.weight}, where the scale needs {2 * SCALE_LSB} or more")

    word = frozenset({msb.bit})
    measurements = [
        Measurement(f"scale: the {msb.label} up, {SCALE_LSB} LSB below balance", "below", msb.weight + SCALE_LSB,
                    (word,), SETTLE_NS),
        Measurement(f"scale: the {msb.label} up, {SCALE_LSB} LSB above balance", "above", msb.weight - SCALE_LSB,
                    (word,), SETTLE_NS),
    ]
    measured = []
    for step in by_weight:
        against = closest(step, measured) if step.weight >= NEAR_VCM_LSB else ()
        total = sum(other.weight for other in against)
        name = f"the {step.label} raised" + (f" as {', '.join(other.label for other in against)} fall"
                                             if against else " alone near vcm")
        measurements.append(Measurement(name, "weight", (step.weight + total) / 2,
                                        (frozenset(other.bit for other in against), frozenset({step.bit})),
                                        SWAP_SETTLE_NS if against else SETTLE_NS, step, against))
        measured.append(step)
    for label in alone:
        step = labels[label]
        measurements.append(Measurement(f"the {label} raised alone from vcm", "alone", 0.0,
                                        (frozenset(), frozenset({step.bit})), ALONE_SETTLE_NS, step))
    return tuple(measurements)


# Deck

def _seconds(ns):
    return f"{ns * 1e-9:.9g}"


def _transient(measurement, count, vdd, lsb_v, first_level):
    start = SAMPLE_D_FALL_NS + EDGE_NS
    ends = [start + measurement.settle_ns + index * (EDGE_NS + measurement.settle_ns)
            for index in range(len(measurement.words))]
    drives = {}
    for bit in range(count):
        volts = [f"{vdd:g}" if bit in word else "0" for word in measurement.words]
        points = ["0", volts[0]]
        for index in range(1, len(volts)):
            points += [_seconds(ends[index - 1]), volts[index - 1], _seconds(ends[index - 1] + EDGE_NS), volts[index]]
        drives[bit] = " ".join(points)
    levels = [{"index": first_level + index, "start": _seconds(end - WINDOW_NS), "end": f"{end * 1e-9 * (1 + 1e-9):.12g}"}
              for index, end in enumerate(ends)]
    return {"name": measurement.name, "input": f"{measurement.input_lsb * lsb_v:.12g}", "drives": drives,
            "stop": _seconds(ends[-1]), "levels": levels}


def render(cell, paths, connected, probe, ports, header, vdd, bits, steps, measurements):
    lsb_v = vdd / (1 << bits)
    transients, count = [], 0
    for measurement in measurements:
        transients.append(_transient(measurement, len(steps), vdd, lsb_v, count))
        count += len(measurement.words)
    template = netlist.environment().get_template(TEMPLATE)
    return template.render(
        cell=cell, header=header, netlists=[str(Path(path).resolve()) for path in paths], vdd=f"{vdd:g}",
        vcm=f"{vdd / 2:.12g}", ports=ports, ibias=IBIAS, edge=EDGE_NS * 1e-9,
        sample_fall=SAMPLE_FALL_NS * 1e-9, sample_d_fall=SAMPLE_D_FALL_NS * 1e-9, bits=range(len(steps)),
        nets=connected, levels=count, transients=transients, step=_seconds(STEP_NS), probe=probe,
        saved=probe[2:-1])


def header_text(header=None):
    """(the deck's model lines, vdd): the kit's tt section, or a header such as signoff writes."""
    if header is None:
        library = matching.kit_library()
        models = matching.section_lines(library, SECTION)
        return f'{models}\n.temp {TEMPERATURE_C}\n.param vdd={VDD:g}\n.option seed={SEED}', VDD
    header = Path(header)
    text = files.read_text(header, "header", "a SPICE header")
    values = PARAMETER_VDD.findall(text)
    if len(values) != 1:
        raise SeacdacError(f"{header}: {len(values)} lines .param vdd=VALUE, where the weights bench needs one "
                           "for vrefp and vcm")
    try:
        vdd = float(values[0])
    except ValueError:
        raise SeacdacError(f"{header}: .param vdd={values[0]} is not a number") from None
    if not vdd > 0:
        raise SeacdacError(f"{header}: .param vdd={values[0]} is not a positive voltage")
    return f'.include "{header.resolve()}"', vdd


# Results

def read_levels(path, count):
    """The top-plate levels that a run wrote, in V."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SeacdacError(f"{path}: cannot read the ngspice results ({error.strerror})") from None
    if not data.strip():
        raise SeacdacError(f"{path}: the ngspice results are empty")
    header = data.decode("latin-1").partition("\nValues:\n")[0]
    if not all(re.search(rf"(?m)^No\. {field}:\s*\d+\s*$", header) for field in ("Variables", "Points")):
        raise SeacdacError(f"{path}: not a raw file of ngspice, whose header counts its variables and points")
    matching._check_values(path, data)
    # spicelib raises many kinds of exception on a garbled file, so any of them is a failed read.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        levels = np.array(raw.get_wave(LEVELS), dtype=float) if LEVELS in names else None
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise SeacdacError(f"{path}: spicelib cannot read the top-plate levels ({type(error).__name__}: "
                           f"{reason})") from None
    if levels is None:
        raise SeacdacError(f"{path}: no vector {LEVELS}" + (f", only {', '.join(names)}" if names else ""))
    if levels.shape != (count,):
        raise SeacdacError(f"{path}: {levels.size} top-plate levels, where the run reads {count}")
    if not np.all(np.isfinite(levels)):
        raise SeacdacError(f"{path}: a top-plate level is not a finite number")
    return levels


def evaluate(measurements, levels, vdd, bits, steps):
    """(weights in bit order, alone readings by label, scale in V a LSB, share of the input's step)."""
    grouped, first = [], 0
    for measurement in measurements:
        grouped.append(np.asarray(levels[first:first + len(measurement.words)], dtype=float))
        first += len(measurement.words)
    if first != len(levels):
        raise SeacdacError(f"{len(levels)} top-plate levels, where the measurements read {first}")
    by_kind = {}
    for measurement, values in zip(measurements, grouped):
        by_kind.setdefault(measurement.kind, []).append((measurement, values))

    lsb_v = vdd / (1 << bits)
    vcm = vdd / 2
    below = by_kind["below"][0][1][0]
    above = by_kind["above"][0][1][0]
    scale = (above - below) / (2 * SCALE_LSB)
    share = scale / lsb_v
    if not 0.5 < share < 1:
        raise SeacdacError(f"the top plate moves {share:.4g} of the input's step, where a CDAC's top plate moves "
                           "less than all of it and more than half; the cell does not sample and switch as a CDAC")

    for measurement, values in by_kind["below"] + by_kind["above"] + by_kind.get("weight", []):
        if measurement.kind == "weight":
            reach = abs(measurement.step.weight - sum(other.weight for other in measurement.against)) / 2
        else:
            reach = SCALE_LSB
        for word, value in zip(measurement.words, values):
            place = (value - vcm) / scale
            if abs(place) > reach + PLACE_TOLERANCE_LSB:
                raised = ", ".join(step.label for step in steps if step.bit in word) or "no capacitor"
                raise SeacdacError(f"{measurement.name}: the top plate sits {place:+.1f} LSB from vcm with {raised} "
                                   f"up, where a working CDAC puts it within {reach + PLACE_TOLERANCE_LSB:g} LSB")

    weights = {}
    for measurement, values in by_kind.get("weight", []):
        weights[measurement.step.bit] = (sum(weights[other.bit] for other in measurement.against)
                                         + (values[1] - values[0]) / scale)
    alone = {measurement.step.label: float((values[1] - values[0]) / scale)
             for measurement, values in by_kind.get("alone", [])}
    return np.array([weights[bit] for bit in range(len(steps))]), alone, float(scale), float(share)


def measure(path, cell=None, header=None, work="build/weights", alone=()):
    """The Result of one ngspice run on the CDAC of a netlist, or SeacdacError."""
    paths, cell, ports, instances = read_cell(path, cell)
    bits, steps = planner.arrange(capacitors(paths))
    connected, probe = nets(cell, ports, instances, len(steps))
    model_lines, vdd = header_text(header)
    measurements = plan(steps, alone)
    deck = render(cell, paths, connected, probe, ports, model_lines, vdd, bits, steps, measurements)

    folder = Path(work) / cell
    start = time.monotonic()
    matching._simulate(deck, folder, f"the weights of {cell} in {path}")
    seconds = time.monotonic() - start
    count = sum(len(measurement.words) for measurement in measurements)
    levels = read_levels(folder / RAW, count)
    weights, readings, scale, share = evaluate(measurements, levels, vdd, bits, steps)
    return Result(cell, bits, steps, weights, readings, scale, share, count, seconds, measurements)


# Codes

def figures(weights, bits):
    """{nmc, least_rk_lsb, dnl_max_lsb} of weights in search order, and the missing codes.

    nmc is 1 when the planner's walk finds every code after rounding. The DNL is that of the
    transfer's code widths over codes 1 to 2^bits - 2, each width over their mean less one, as the
    behavioural model takes it from a ramp.
    """
    weights = np.asarray(weights, dtype=float)
    missing = planner.missing_codes(weights, bits)
    count = 1 << bits
    values, codes = planner.transfer(weights, bits)
    firsts = np.searchsorted(codes, np.arange(count), side="left")
    transitions = np.where(firsts < values.size, values[np.minimum(firsts, values.size - 1)], float(count))
    widths = np.zeros(count)
    widths[1:-1] = np.diff(transitions)[1:]
    dnl, _ = model.linearity(widths)
    worst, _ = model.worst(dnl, 1)
    return {"nmc": int(missing.size == 0), "least_rk_lsb": float(planner.redundancy(weights).min()),
            "dnl_max_lsb": abs(worst)}, missing


def search_order(weights, steps):
    """Weights in bit order put in the search order of the steps."""
    return np.array([weights[step.bit] for step in steps])


# Commands

def report(result, path, header):
    models = f"the header {header}" if header else f"the kit's {SECTION} section"
    lines = [f"weights of {result.cell} in {path}, with {models}: one ngspice run of {len(result.measurements)} "
             f"transients and {result.level_count} levels in {result.seconds:.1f} s",
             f"top plate: {result.scale_v * 1e3:.5f} mV for each LSB of input, {result.share:.5f} of the input's step",
             f"{'bit':>3}  {'label':>5}  {'units':>5}  {'weight LSB':>11}  {'difference':>10}  measured against"]
    for measurement in result.measurements:
        if measurement.kind != "weight":
            continue
        step = measurement.step
        weight = result.weights[step.bit]
        against = ", ".join(other.label for other in measurement.against) or "alone near vcm"
        lines.append(f"{step.bit:3d}  {step.label:>5}  {step.weight:5d}  {weight:11.5f}  {weight - step.weight:+10.5f}  "
                     f"{against}")
    for label, reading in result.alone.items():
        step = next(step for step in result.steps if step.label == label)
        lines.append(f"the {label} raised alone from vcm reads {reading:.5f} LSB, {reading - result.weights[step.bit]:+.5f} "
                     "against its weight near vcm")
    return lines


def main(arguments):
    result = measure(arguments.netlist, arguments.cell, arguments.header, arguments.work, arguments.alone or ())
    lines = report(result, arguments.netlist, arguments.header)
    files.replace(arguments.out, mapping.weights_text(result.weights, result.steps), "weights")
    lines.append(f"weights written to {arguments.out}")
    print("\n".join(lines))


def codes_main(arguments):
    result = measure(arguments.netlist, arguments.cell, arguments.header, arguments.work)
    found, missing = figures(search_order(result.weights, result.steps), result.bits)
    if arguments.out:
        files.replace(arguments.out, mapping.weights_text(result.weights, result.steps), "weights")
    lines = [f"weight_{step.label}_lsb = {result.weights[step.bit]:.6f}" for step in result.steps]
    lines += [f"nmc = {found['nmc']}", f"missing_codes = {missing.size}", f"least_rk_lsb = {found['least_rk_lsb']:.6f}",
              f"dnl_max_lsb = {found['dnl_max_lsb']:.6f}", f"simulation_s = {result.seconds:.1f}"]
    print("\n".join(lines))
