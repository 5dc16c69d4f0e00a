"""On-resistance of the CDAC's bottom-plate switches, measured on the kit's models.

One ngspice run at the slow corner of the specification, ss at 3.0 V and 125 C, holds the driver
nfet pulling to ground, the driver pfet pulling to vrefp, and the input transmission gate at each
input voltage of a sweep, every one at the switches' gate length and at two widths. `seacdac size`
divides the resistance times width, in ohm um, by a switch's width.
"""

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from seacdac import files, matching, netlist
from seacdac.cdac import SWITCH
from seacdac.errors import SeacdacError

GENERATOR = "seacdac switch"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
SECTION = "ss"
TEMPERATURE_C = 125
VDD = 3.0
LENGTH_UM = SWITCH["l"]

# Measured width, and a second width whose figures must agree with it within AGREEMENT, in um.
WIDTH_UM = 10.0
CHECK_WIDTH_UM = 20.0
AGREEMENT = 0.03

DRAIN_V = 0.01
INPUTS = 31
RAW = "switch.raw"


@dataclass(frozen=True)
class Probe:
    """A switch whose drain is on a source that we read, and whose source is held at source_v."""

    name: str
    kind: str
    width_um: float
    drain_v: float
    source_v: float


def fingers(width_um):
    """Fingers of a device, as the CDAC template draws it."""
    return max(1, math.ceil(width_um / SWITCH["finger_w"]))


def input_levels(count=INPUTS, vdd=VDD):
    return [round(vdd * index / (count - 1), 6) for index in range(count)]


def probes(widths=(WIDTH_UM, CHECK_WIDTH_UM), inputs=INPUTS):
    found = []
    for size, width in enumerate(widths):
        found.append(Probe(f"n{size}", "nfet", width, DRAIN_V, 0.0))
        found.append(Probe(f"p{size}", "pfet", width, VDD - DRAIN_V, VDD))

        # Put the drain 10 mV toward vdd / 2, so that no junction is forward-biased at either end.
        for index, level in enumerate(input_levels(inputs)):
            drain = level + DRAIN_V if level < VDD / 2 else level - DRAIN_V
            found.append(Probe(f"g{size}_{index}", "gate", width, round(drain, 6), level))
    return found


def _device(name, drain, gate, source, body, model, width_um):
    count = fingers(width_um)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width_um:g} l={LENGTH_UM:g} "
            f"nf={count} {netlist.junctions(width_um, count)}")


def render(models, points):
    lines = [f"* switch: on-resistance of the CDAC's switches at {SECTION}, {VDD:g} V and {TEMPERATURE_C} C, "
             f"L = {LENGTH_UM:g} um",
             models,
             f".temp {TEMPERATURE_C}",
             "",
             f"Vhigh high 0 {VDD:g}",
             "Vlow low 0 0"]
    for probe in points:
        drain = f"d_{probe.name}"
        lines += ["", f"V{probe.name} {drain} 0 {probe.drain_v:g}"]
        if probe.kind == "nfet":
            lines.append(_device(f"{probe.name}", drain, "high", "low", "low", NFET, probe.width_um))
        elif probe.kind == "pfet":
            lines.append(_device(f"{probe.name}", drain, "low", "high", "high", PFET, probe.width_um))
        else:
            source = f"s_{probe.name}"
            lines += [f"Vs_{probe.name} {source} 0 {probe.source_v:g}",
                      _device(f"{probe.name}_n", drain, "high", source, "low", NFET, probe.width_um),
                      _device(f"{probe.name}_p", drain, "low", source, "high", PFET, probe.width_um)]
    lines += ["", ".control", "op", "set filetype=ascii", f"write {RAW}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def resistance(probe, current):
    """Resistance times width in ohm um, from the current that the drain's source delivers."""
    ohm = (probe.drain_v - probe.source_v) / -current if current else math.inf
    if not math.isfinite(ohm) or ohm <= 0:
        raise SeacdacError(f"the {probe.kind} {probe.name} of W = {probe.width_um:g} um passes {current:g} A "
                           f"with {probe.drain_v - probe.source_v:+g} V across it, which is no on-resistance")
    return ohm * probe.width_um


def worst(points):
    """(input voltage, ohm um) of the largest resistance, the first on a tie."""
    if not points:
        raise SeacdacError("no input voltages to take the worst of")
    return max(points, key=lambda point: point[1])


def agree(first, second, where):
    """SeacdacError unless the larger of two figures is within AGREEMENT of the smaller."""
    if max(first, second) > min(first, second) * (1 + AGREEMENT):
        raise SeacdacError(f"{where}: {first:.5g} ohm um at W = {WIDTH_UM:g} um and {second:.5g} ohm um at "
                           f"W = {CHECK_WIDTH_UM:g} um differ by more than {AGREEMENT * 100:g} %, so the width "
                           "does not divide out")


def _significant(value):
    return float(f"{value:.5g}")


def measure(work="build/switch", library=None, section=SECTION, inputs=INPUTS):
    """The table of on-resistance, or SeacdacError if the run failed or the two widths disagree."""
    library = Path(library) if library else matching.kit_library()
    devices = matching.kit_devices(library, section)
    for model in (NFET, PFET):
        if f"sky130_fd_pr__{model}" not in devices:
            raise SeacdacError(f"the kit's section {section} of {library} has no device sky130_fd_pr__{model}")

    widths = (WIDTH_UM, CHECK_WIDTH_UM)
    points = probes(widths, inputs)
    matching._simulate(render(matching.section_lines(library, section), points), work,
                       f"the switches at {section}")
    (currents,) = matching.read_vectors(Path(work) / RAW, [[f"i(v{probe.name})" for probe in points]])
    figures = {probe.name: resistance(probe, float(current.real)) for probe, current in zip(points, currents)}

    # Drivers
    drivers = {}
    for model, kind, bench in ((NFET, "n", "gate at vdd, source and body at 0 V, drain 10 mV above"),
                               (PFET, "p", "gate at 0 V, source and body at vdd, drain 10 mV below")):
        measured, check = figures[f"{kind}0"], figures[f"{kind}1"]
        agree(measured, check, f"{model} driver")
        drivers[model] = {"bench": bench, "ohm_um": _significant(measured), "check_ohm_um": _significant(check)}

    # Input gate
    levels = input_levels(inputs)
    sweeps = [[(level, figures[f"g{size}_{index}"]) for index, level in enumerate(levels)] for size in range(2)]
    worst_v, measured = worst(sweeps[0])
    check_v, check = worst(sweeps[1])
    agree(measured, check, "input gate at its worst input")
    gate = {
        "bench": "nfet and pfet in parallel, nfet gate and pfet body at vdd, pfet gate and nfet body at 0 V, "
                 "source at the input, drain 10 mV nearer vdd / 2",
        "ohm_um": _significant(measured),
        "worst_input_v": worst_v,
        "check_ohm_um": _significant(check),
        "check_worst_input_v": check_v,
        "points": [{"input_v": level, "ohm_um": _significant(value), "check_ohm_um": _significant(other)}
                   for (level, value), (_, other) in zip(*sweeps)],
    }

    return {
        "generator": GENERATOR,
        "library": matching.library_name(library),
        "section": section,
        "temperature_c": TEMPERATURE_C,
        "vdd_v": VDD,
        "l_um": LENGTH_UM,
        "drain_v": DRAIN_V,
        "w_um": WIDTH_UM,
        "fingers": fingers(WIDTH_UM),
        "check_w_um": CHECK_WIDTH_UM,
        "check_fingers": fingers(CHECK_WIDTH_UM),
        "law": "on-resistance in ohm = ohm_um / W in um",
        "drivers": drivers,
        "input_gate": gate,
    }


def write(out, work="build/switch", **options):
    """Measure, then write the table in one step, so that a failure writes nothing."""
    table = measure(work=work, **options)
    files.replace(out, json.dumps(table, indent=2) + "\n", "switch data")
    return table


def summary(table):
    """The printed report of a switch table."""
    gate = table["input_gate"]
    lines = [f"on-resistance at {table['section']}, {table['vdd_v']:g} V and {table['temperature_c']:g} C, "
             f"L = {table['l_um']:g} um, W = {table['w_um']:g} um in {table['fingers']} fingers and "
             f"{table['check_w_um']:g} um in {table['check_fingers']}",
             f"{'switch':<22}  {'ohm um':>8}  {'check':>8}"]
    for model, driver in table["drivers"].items():
        lines.append(f"{model + ' driver':<22}  {driver['ohm_um']:8.5g}  {driver['check_ohm_um']:8.5g}")
    lines += [f"{'input gate':<22}  {gate['ohm_um']:8.5g}  {gate['check_ohm_um']:8.5g}  at its worst input, "
              f"{gate['worst_input_v']:g} V",
              "",
              f"input gate over the input: {'input V':>8}  {'ohm um':>8}"]
    lines += [f"{'':26} {point['input_v']:8.2f}  {point['ohm_um']:8.5g}" for point in gate["points"]]
    return lines


def read_table(path):
    """The switch table that seacdac switch wrote, as a dict."""
    return files.read_generated(path, "switch data", GENERATOR)


def main(arguments):
    start = time.monotonic()
    table = write(arguments.out, arguments.work)
    print("\n".join(summary(table)))
    print(f"{arguments.out} written in {time.monotonic() - start:.1f} s")
