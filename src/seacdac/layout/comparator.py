"""The comparator: cascoded preamplifier, StrongARM latch and SR latch (templates/comparator.spice.j2).

Rows, bottom to top: the input pair ABBA in its own p-tap ring; the bias and cascode devices in one
ring beside the latch input pair ABBA in its own; the latch cross-coupled pair ABBA in its own ring
beside the latch tail and the NAND gates' NMOS; all PMOS in one n-well row, in n-tap rings.
"""

import re

from seacdac import netlist
from seacdac.errors import SeacdacError
from seacdac.layout import mos, place
from seacdac.layout.draw import Drawing
from seacdac.layout.geometry import bounding
from seacdac.layout.route import Router

NAME = "comparator"
PORTS = ("vdd", "vss", "inp", "inn", "ibias", "clk", "outp", "outn")
PROBES = ("pre_p", "pre_n")  # labelled for benches, not ports

# name: (drain, gate, source, role), as in the template; bodies go to vss (NMOS) or vdd (PMOS).
DEVICES = {
    "bias": ("ibias", "ibias", "vss", "bias"),
    "tail": ("tail", "ibias", "vss", "tail"),
    "cascode_sink": ("vcasc", "ibias", "vss", "cascode_sink"),
    "cascode_diode": ("vcasc", "vcasc", "vdd", "cascode_diode"),
    "input_p": ("drain_p", "inp", "tail", "input"),
    "input_n": ("drain_n", "inn", "tail", "input"),
    "cascode_p": ("pre_n", "vcasc", "drain_p", "cascode"),
    "cascode_n": ("pre_p", "vcasc", "drain_n", "cascode"),
    "load_p": ("pre_n", "pre_n", "vdd", "load"),
    "load_n": ("pre_p", "pre_p", "vdd", "load"),
    "latch_tail": ("latch_s", "clk", "vss", "latch_tail"),
    "latch_input_p": ("latch_xp", "pre_p", "latch_s", "latch_input"),
    "latch_input_n": ("latch_xn", "pre_n", "latch_s", "latch_input"),
    "latch_ncross_p": ("latch_p", "latch_n", "latch_xp", "latch_ncross"),
    "latch_ncross_n": ("latch_n", "latch_p", "latch_xn", "latch_ncross"),
    "latch_pcross_p": ("latch_p", "latch_n", "vdd", "latch_pcross"),
    "latch_pcross_n": ("latch_n", "latch_p", "vdd", "latch_pcross"),
    "reset_p": ("latch_p", "clk", "vdd", "latch_reset"),
    "reset_n": ("latch_n", "clk", "vdd", "latch_reset"),
    "reset_xp": ("latch_xp", "clk", "vdd", "latch_reset"),
    "reset_xn": ("latch_xn", "clk", "vdd", "latch_reset"),
    "nand_p_pa": ("outp", "latch_p", "vdd", "gate_p"),
    "nand_p_pb": ("outp", "outn", "vdd", "gate_p"),
    "nand_p_na": ("outp", "outn", "nand_p_mid", "gate_n"),
    "nand_p_nb": ("nand_p_mid", "latch_p", "vss", "gate_n"),
    "nand_n_pa": ("outn", "latch_n", "vdd", "gate_p"),
    "nand_n_pb": ("outn", "outp", "vdd", "gate_p"),
    "nand_n_na": ("outn", "outp", "nand_n_mid", "gate_n"),
    "nand_n_nb": ("nand_n_mid", "latch_n", "vss", "gate_n"),
}

# Pairs drawn as ABBA: (A, B); A is the inp side.
PAIRS = {"input": ("input_p", "input_n"), "latch_input": ("latch_input_p", "latch_input_n"),
         "latch_ncross": ("latch_ncross_p", "latch_ncross_n")}

ROWS = [
    [("input", "pair")],
    [("bias", ["cascode_p", "cascode_n", "tail", "bias", "cascode_sink"]), ("latch_input", "pair")],
    [("latch_ncross", "pair"), ("logic_n", ["latch_tail", "nand_p_na", "nand_p_nb", "nand_n_na", "nand_n_nb"])],
    [("loads", ["load_p", "load_n", "cascode_diode"]),
     ("latch_p", ["latch_pcross_p", "latch_pcross_n", "reset_p", "reset_n", "reset_xp", "reset_xn"]),
     ("logic_p", ["nand_p_pa", "nand_p_pb", "nand_n_pa", "nand_n_pb"])],
]


def instances(design):
    """{instance name: Mos} for every transistor of the netlist, halves of matched devices apart."""
    found = {}
    for name, (d, g, s, role) in DEVICES.items():
        size = design["device"][role]
        nets = {"d": d, "g": g, "s": s}
        halves = [f"X{name}a", f"X{name}b"] if size["matched"] else [f"X{name}"]
        for instance in halves:
            found[instance] = mos.from_design(instance, size, nets)
    return found


def check_netlist(design, found):
    """The template and this table must agree on every device and net."""
    text = netlist.render(NAME, design)
    drawn = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            drawn[words[0]] = words[1:5]
        elif words and words[0].lower() == ".subckt" and tuple(words[2:]) != PORTS:
            raise SeacdacError(f"the template's ports are {' '.join(words[2:])}, the layout's {' '.join(PORTS)}")
    for name, device in found.items():
        body = "vss" if device.kind == "n" else "vdd"
        want = [device.nets["d"], device.nets["g"], device.nets["s"], body]
        if drawn.get(name) != want:
            raise SeacdacError(f"{name}: the template has {drawn.get(name)}, the layout {want}; update seacdac/layout/comparator.py")
    if extra := sorted(set(drawn) - set(found)):
        raise SeacdacError(f"the template has devices that the layout lacks: {', '.join(extra)}")


def groups(found, design):
    rows = []
    for row in ROWS:
        placed = []
        for name, members in row:
            if members == "pair":
                a, b = PAIRS[name]
                if not design["device"][name]["matched"]:
                    raise SeacdacError(f"device.{name} must be matched for its ABBA layout")
                members = [f"X{a}a", f"X{b}a", f"X{b}b", f"X{a}b"]
            else:
                members = [instance for member in members for instance in found if re.fullmatch(f"X{member}[ab]?", instance)]
            devices = [found[m] for m in members]
            kind = devices[0].kind
            placed.append(place.Group(name, devices, "vss" if kind == "n" else "vdd"))
        rows.append(placed)
    return rows


def build(design):
    """The comparator as a Drawing."""
    found = instances(design)
    check_netlist(design, found)
    rows = place.stack(groups(found, design))
    laid = [m for row in rows for group in row for m in group.devices]
    if sorted(m.name for m in laid) != sorted(found):
        raise SeacdacError("the floorplan does not hold every device once")
    drawing = Drawing(NAME)
    pins = place.draw_rows(drawing, rows)
    area = bounding(group.outer for row in rows for group in row)
    router = Router(area)
    router.route(pins)
    tracks = router.draw(drawing)
    for index, port in enumerate(PORTS, 1):
        drawing.label(port, "metal4", tracks[port], port=index)
    for probe in PROBES:
        drawing.label(probe, "metal4", tracks[probe])
    return drawing
