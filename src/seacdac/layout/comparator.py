"""The comparator: cascoded preamplifier, StrongARM latch and SR latch (templates/comparator.spice.j2).

Rows, bottom to top: the input pair ABBA in its own p-tap ring; the bias and cascode devices in two
rings beside the latch input pair ABBA in its own, over the bleed devices' ring; the latch
cross-coupled pair ABBA in its own ring beside the tails and the NAND gates' NMOS; all PMOS in one n-well row, in n-tap rings. The layout is
a mirror image in nets as well as in shapes, so that the wiring adds little systematic offset.
"""

import re

from seacdac import netlist
from seacdac.errors import SeacdacError
from seacdac.layout import mos, place, symmetry
from seacdac.layout.draw import Drawing
from seacdac.layout.route import PITCH, Crowded, Router, Track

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
    "bleed_p": ("drain_p", "ibias", "vss", "bleed"),
    "bleed_n": ("drain_n", "ibias", "vss", "bleed"),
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

# Unmatched devices drawn as two halves in parallel, one on each side of the centre line, so that
# both halves of the cell hold the same nets. LVS merges the halves into the netlist's one device.
SPLIT = {"bias", "tail", "cascode_sink", "latch_tail"}

# Rows bottom to top; a row is a list of slots, a slot a stack of rings (name, members).
# Slots at mirrored places hold mirror images: p-side devices on the left, n-side on the right.
ROWS = [
    [[("input", "pair")]],
    [[("cascodes_p", ["cascode_p", "biasa", "cascode_sinka"])], [("bleeds", ["bleed_p", "bleed_n"]), ("latch_input", "pair")],
     [("cascodes_n", ["cascode_sinkb", "biasb", "cascode_n"])]],
    [[("tails_p", ["taila", "latch_taila"])], [("logic_np", ["nand_p_nb", "nand_p_na"])], [("latch_ncross", "pair")],
     [("logic_nn", ["nand_n_na", "nand_n_nb"])], [("tails_n", ["latch_tailb", "tailb"])]],
    [[("latch_pp", ["reset_p", "reset_xp", "latch_pcross_p"]), ("logic_pp", ["nand_p_pa", "nand_p_pb"])],
     [("diode", ["cascode_diode"])],
     [("latch_pn", ["latch_pcross_n", "reset_xn", "reset_n"]), ("logic_pn", ["nand_n_pb", "nand_n_pa"])]],
    [[("loads", ["load_p", "load_n"])]],
]


# Track rows: (place, its edge or middle, the grid row from there to start at, nets upward). A place is
# a ring, or the number of a row of ROWS for the channel above that row, whose edge is the row's top.
# A track row is on the grid at or above the edge, and a middle row is centred on the ring. Each entry
# is a block of rows that lies at the first free rows from there, and each channel grows to hold its
# blocks. "" leaves a row empty, "shield" is a track of the supply of the ring or row, and "a|b" puts a
# on the left half, b on the right. Each differential pair lies between shields or supply tracks, so
# that both of its nets see the same neighbours. A stub that runs past the end of an ABBA ring couples
# to the outer halves, which are all on the p side, so vcasc, which comes down from the diode, has its
# track above the latch rather than beside the pairs' rings.
TRACKS = [
    ("input", "middle", 0, ["inp", "inn"]),
    (0, "top", 0, ["shield", "drain_p", "drain_n", "shield", "tail"]),
    ("bleeds", "top", 0, ["ibias"]),
    ("latch_input", "bottom", 1, ["latch_s"]),
    (1, "top", 0, ["shield", "pre_p", "pre_n", "vss", "latch_xp", "latch_xn", "shield"]),
    ("logic_np", "bottom", 2, ["nand_p_mid|nand_n_mid"]),
    (2, "top", 0, ["shield", "latch_p", "latch_n", "shield", "clk", "vcasc"]),
    (3, "top", 0, ["shield", "outp", "outn", "vdd"]),
]
CLEARANCE = PITCH  # from the last track of a channel to the rings of the row above
FEEDER_ROWS = 8    # rows that the router may add to the channels for feeders

# Stubs of these nets keep apart: a flip of the SR latch would kick the preamplifier outputs.
APART = [(pre, out) for pre in ("pre_p", "pre_n") for out in ("outp", "outn")]


def split(design, name):
    """Whether device name is drawn as two halves that the netlist has as one."""
    return name in SPLIT and not design["device"][DEVICES[name][3]]["matched"]


def instances(design):
    """{instance name: Mos} for every transistor of the netlist, halves of matched devices apart."""
    found = {}
    for name, (d, g, s, role) in DEVICES.items():
        size = design["device"][role]
        nets = {"d": d, "g": g, "s": s}
        halves = [f"X{name}a", f"X{name}b"] if size["matched"] or split(design, name) else [f"X{name}"]
        if split(design, name):
            nf = size["nf"] // 2 if size["nf"] % 2 == 0 else size["nf"]
            size = {**size, "w": size["w"] / 2, "nf": nf}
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
    names = set()
    for name, device in found.items():
        if split(design, name[1:-1]):
            name = name[:-1]
        names.add(name)
        body = "vss" if device.kind == "n" else "vdd"
        want = [device.nets["d"], device.nets["g"], device.nets["s"], body]
        if drawn.get(name) != want:
            raise SeacdacError(f"{name}: the template has {drawn.get(name)}, the layout {want}; update seacdac/layout/comparator.py")
    if extra := sorted(set(drawn) - names):
        raise SeacdacError(f"the template has devices that the layout lacks: {', '.join(extra)}")


def on_grid(length):
    """length rounded up to the router's grid."""
    return -(-length // PITCH) * PITCH


def groups(found, design):
    rows = []
    for row in ROWS:
        slots = []
        for slot in row:
            stacked = []
            for name, members in slot:
                pitch, after, band = 0, 0, 0
                if members == "pair":
                    a, b = PAIRS[name]
                    if not design["device"][name]["matched"]:
                        raise SeacdacError(f"device.{name} must be matched for its ABBA layout")
                    members = [f"X{a}a", f"X{b}a", f"X{b}b", f"X{a}b"]

                    # Equal stub places on all four devices need centre spacings on the router's grid.
                    width = found[members[0]].footprint.width
                    pitch = on_grid(width + place.DEVICE_GAP)

                    # A tap band between the two halves of B, as wide as the grid allows, gives B a tap
                    # on its inner side as A has one on its outer side. Both then see the same neighbours.
                    after = 2
                    band = on_grid(width + 2 * place.CLEAR + place.TAP) - width - 2 * place.CLEAR
                else:
                    members = [instance for member in members for instance in found if re.fullmatch(f"X{member}[ab]?", instance)]
                devices = [found[m] for m in members]
                kind = devices[0].kind
                stacked.append(place.Group(name, devices, "vss" if kind == "n" else "vdd", pitch, after, band))
            slots.append(stacked)
        rows.append(slots)
    return rows


class Tracks:
    """The track rows of TRACKS, laid row by row as place.stack places the rings; spare[i] adds free rows to channel i."""

    def __init__(self, spare):
        self.spare = spare
        self.found = []
        self.rings = {}
        self.rows = []    # [(index, top of its rings, where the next row starts)]
        self.taken = set()

    def block(self, y, nets):
        """The first y at or above y where the rows of nets are free."""
        while any(y + k * PITCH in self.taken for k in range(len(nets))):
            y += PITCH
        return y

    def lay(self, y, nets, tie):
        y = self.block(y, nets)
        for entry in nets:
            if entry == "shield":
                self.found.append(Track(tie, y, shield=True))
            elif "|" in entry:
                left, right = entry.split("|")
                self.found += [Track(left, y, side=-1), Track(right, y, side=1)]
            elif entry:
                self.found.append(Track(entry, y))
            self.taken.add(y)
            y += PITCH

    def __call__(self, index, groups, y):
        """Lay the blocks of row index and the channel above it; return where the next row starts."""
        rings = {group.name: group for group in groups}
        self.rings |= rings
        top = max(group.outer.y1 for group in groups)
        blocks = []
        for place, edge, start, nets in TRACKS:
            if place == index:
                blocks.append((-(-top // PITCH) * PITCH + start * PITCH, nets, groups[0].tie))
            elif place in rings:
                ring = rings[place]
                if edge == "middle":
                    low = ((ring.outer.y0 + ring.outer.y1) // 2 - (len(nets) - 1) * PITCH // 2) // PITCH * PITCH
                else:
                    low = -(-(ring.outer.y0 if edge == "bottom" else ring.outer.y1) // PITCH) * PITCH
                blocks.append((low + start * PITCH, nets, ring.tie))
        for low, nets, tie in sorted(blocks, key=lambda block: block[0]):
            self.lay(low, nets, tie)
        highest = max(self.taken, default=y)
        following = max(y, highest + CLEARANCE) + self.spare[index] * PITCH
        self.rows.append((index, top, following))
        return following

    def channels(self):
        """[(index, y0, y1)]: the space between the rings of row index and those of the row above."""
        return [(index, top, following) for index, top, following in self.rows]


def floorplan(table, centre, spare):
    """The placed rows and their tracks, with spare[i] free rows added to the channel above row i."""
    tracks = Tracks(spare)
    rows = place.stack(table, centre, tracks)
    if missing := [p for p, _, _, _ in TRACKS if p not in tracks.rings and p not in range(len(rows))]:
        raise SeacdacError(f"the track table names places that the floorplan lacks: {', '.join(map(str, missing))}")
    return rows, tracks


def centre_line(table):
    """x of the centre line: half the widest row and its well, on the router's grid."""
    half = max(place.row_width(row) for row in table) // 2 + place.WELL_OVER
    return -(-half // PITCH) * PITCH


def build(design):
    """The comparator as a Drawing."""
    found = instances(design)
    check_netlist(design, found)
    table = groups(found, design)
    centre = centre_line(table)
    spare = [0] * len(table)
    while True:
        rows, laid_tracks = floorplan(table, centre, spare)
        laid = [m for row in rows for group in row for m in group.devices]
        if sorted(m.name for m in laid) != sorted(found):
            raise SeacdacError("the floorplan does not hold every device once")
        drawing = Drawing(NAME)
        pins = place.draw_rows(drawing, rows)
        links = [(f"X{a}a", f"X{b}a") for a, b in PAIRS.values()]
        singles = {name for name, members in (ring for row in ROWS for slot in row for ring in slot)
                   if members != "pair" and len(members) == 1}
        guarded = {}
        for group in (group for row in rows for group in row):
            centred = group.outer.x0 + group.outer.x1 == 2 * centre
            if group.name in PAIRS or (group.name in singles and not centred):
                for owner in [group.name] + [device.name for device in group.devices]:
                    guarded[owner] = group.outer
        quiet = {device.name: group.name for row in rows for group in row if group.name in PAIRS for device in group.devices}
        mirror = {**dict(symmetry.PAIRS), **{n: p for p, n in symmetry.PAIRS}}
        router = Router(centre, mirror, links, guarded, APART, quiet, laid_tracks.channels())
        try:
            router.route(pins, laid_tracks.found)
        except Crowded as crowded:
            if sum(spare) >= FEEDER_ROWS:
                raise SeacdacError(f"{crowded}; the channels already hold the {FEEDER_ROWS} feeder rows that the floorplan may add") from None
            spare[crowded.channel] += 1
            continue
        break
    tracks_drawn = router.draw(drawing)
    for index, port in enumerate(PORTS, 1):
        drawing.label(port, "metal4", tracks_drawn[port], port=index)
    for probe in PROBES:
        drawing.label(probe, "metal4", tracks_drawn[probe])
    return drawing
