"""A drawing as Magic Tcl: kit devices from the generator, paint, vias and labels."""

from dataclasses import dataclass, field

from seacdac.layout.geometry import GRID, Rect

METALS = ("metal1", "metal2", "metal3", "metal4")
# Contact size and the pad of metal it needs below and above, in nm (sky130A Magic rules).
VIAS = {
    ("metal1", "metal2"): ("via1", 260, 320, 320),
    ("metal2", "metal3"): ("via2", 280, 370, 380),
    ("metal3", "metal4"): ("via3", 320, 380, 380),
}
GENERATORS = {"nfet_g5v0d10v5": "sky130::sky130_fd_pr__nfet_g5v0d10v5",
              "pfet_g5v0d10v5": "sky130::sky130_fd_pr__pfet_g5v0d10v5"}
PARKING = -1_000_000  # nm; where the generator first drops an instance before it is moved to its place


def units(value):
    if value % GRID:
        raise ValueError(f"{value} nm is off the {GRID} nm grid")
    return value // GRID


def tcl_word(text):
    if not text or any(c in text for c in ' \t\n"{}[]$\\;'):
        raise ValueError(f"not a plain Tcl word: {text!r}")
    return text


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    x: int  # where the generated cell's origin goes, nm
    y: int


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int | None = None


@dataclass
class Drawing:
    cell: str
    instances: list = field(default_factory=list)
    paint: list = field(default_factory=list)  # (layer, Rect), in order
    labels: list = field(default_factory=list)

    def add(self, layer, rect):
        self.paint.append((layer, rect))

    def device(self, name, model, params, x, y):
        self.instances.append(Instance(name, model, dict(params), x, y))

    def via(self, x, y, lower, upper, pads=None):
        """A stack of vias at (x, y) from metal lower to metal upper, with the pads that each metal needs."""
        first, last = METALS.index(lower), METALS.index(upper)
        size = {}
        for low, high in zip(METALS[first:last], METALS[first + 1:last + 1]):
            _, _, below, above = VIAS[low, high]
            size[low] = max(size.get(low, 0), below)
            size[high] = max(size.get(high, 0), above)
        for metal, side in size.items():
            width, height = (pads or {}).get(metal, (side, side))
            self.add(metal, Rect.centred(x, y, max(width, side), max(height, side)))
        for low, high in zip(METALS[first:last], METALS[first + 1:last + 1]):
            contact, side, _, _ = VIAS[low, high]
            self.add(contact, Rect.centred(x, y, side))

    def label(self, text, layer, rect, port=None):
        self.labels.append(Label(text, layer, rect, port))

    def tcl(self, gds_path, lef_path):
        """The Magic script: draw, check, save the cell and its devices in the working folder, write GDS and LEF."""
        out = [
            "crashbackups stop",
            "drc off",
            "snap internal",
            f"load {tcl_word(self.cell)} -silent",
            "units internal",
            "proc seacdac_place {gen inst x y params} {",
            f"    box values {units(PARKING)} {units(PARKING)} {units(PARKING)} {units(PARKING)}",
            "    magic::gencell $gen $inst {*}$params",
            "    set def [instance list celldef $inst]",
            "    if {$def eq \"\"} { error \"the generator made no instance $inst\" }",
            "    select cell $inst",
            "    delete",
            "    getcell $def child 0 0 parent $x $y",
            "    identify $inst",
            "    select clear",
            "    return $def",
            "}",
            "proc seacdac_paint {layer x0 y0 x1 y1} {",
            "    box values $x0 $y0 $x1 $y1",
            "    paint $layer",
            "}",
            "",
            "# devices, from the kit's generator",
        ]
        for one in self.instances:
            params = " ".join(f"{key} {value}" for key, value in one.params.items())
            out.append(f"seacdac_place {GENERATORS[one.model]} {tcl_word(one.name)} {units(one.x)} {units(one.y)} {{{params}}}")
        out.append(f"load {tcl_word(self.cell)}")
        out.append("units internal")
        out.append("")
        out.append("# wells, taps, straps and routes")
        # Metals and wells first, contacts last, so that no later paint covers a contact.
        contacts = {"via1", "via2", "via3", "mcon", "mvpsc", "mvnsc"}
        for layer, rect in sorted(self.paint, key=lambda item: item[0] in contacts):
            out.append(f"seacdac_paint {layer} {units(rect.x0)} {units(rect.y0)} {units(rect.x1)} {units(rect.y1)}")
        out.append("")
        out.append("# labels; ports are numbered in the order of the .subckt line")
        for one in self.labels:
            r = one.rect
            out.append(f"box values {units(r.x0)} {units(r.y0)} {units(r.x1)} {units(r.y1)}")
            out.append(f"label {tcl_word(one.text)} c {one.layer}")
            if one.port is not None:
                out.append(f"port make {one.port}")
        out += [
            "",
            "select top cell",
            "drc style drc(full)",
            "drc on",
            "drc check",
            "drc catchup",
            "set seacdac_drc [drc list count total]",
            "puts \"SEACDAC DRC $seacdac_drc\"",
            "units microns print",
            "foreach {why boxes} [drc listall why] {",
            "    puts \"SEACDAC DRCWHY [llength $boxes] $why at [lindex $boxes 0]\"",
            "}",
            "units internal",
            "drc off",
            f"save {tcl_word(self.cell)}",
            "writeall force",
            f"gds write {{{gds_path}}}",
            f"lef write {{{lef_path}}}",
            "puts \"SEACDAC DONE\"",
            "quit -noprompt",
            "",
        ]
        return "\n".join(out)
