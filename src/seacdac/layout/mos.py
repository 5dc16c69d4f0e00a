"""The kit generator's MOS geometry, and the straps that join fingers and bring terminals to pins.

The numbers follow sky130::mos_draw and sky130::mos_device in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl
for the g5v0d10v5 devices drawn with guard 0, topc 1, botc 0 and doverlap 1: fingers side by side
sharing diffusion, drain on the left of the first finger, a poly contact with metal1 on top of each
gate, and metal1 over every diffusion contact. The generated cell is centred on its origin.

Straps, all in the device's own footprint:
  gate    metal1 bar over the gate contacts (pin on metal1)
  drain   via1 on every even contact column, metal2 bar across the device (pin on metal2)
  source  odd contact columns run down on metal1 to a metal1 bar under the device (pin on metal1)
"""

from dataclasses import dataclass, field

from seacdac.design import MINIMUM_FINGER_UM, MODELS
from seacdac.errors import SeacdacError
from seacdac.layout.geometry import Rect, nm, snap

M1_STRIP = 230        # metal1 over a diffusion contact column
GATE_PAD = 230        # height of metal1 over a poly contact
GATE_BAR_EXTRA = 250  # the gate bar grows up from the pads to hold a via stack
SOURCE_GAP = 300      # from the diffusion's bottom to the source bar
BAR = 480             # height of the metal1 bars that hold via stacks
DRAIN_BAR = 320       # height of the metal2 drain bar
MIN_FOOTPRINT = 2500  # narrowest footprint: three via places on the router's grid for its three pins


@dataclass
class Pin:
    """A horizontal bar of metal on a net, where the router may drop a via stack anywhere in [x0, x1]."""
    net: str
    layer: str
    x0: int
    x1: int
    y: int
    owner: str = ""
    terminal: str = ""  # g, d or s of a device, tie of a ring


@dataclass
class Mos:
    name: str      # instance name, as in the netlist (Xinput_pa)
    model: str     # nfet_g5v0d10v5 or pfet_g5v0d10v5
    w: int         # one finger, nm
    l: int
    nf: int
    nets: dict     # d, g, s -> net
    x: int = 0     # origin of the generated cell in the parent, nm
    y: int = 0
    pins: list = field(default_factory=list)

    @property
    def kind(self):
        return self.model[0]

    # The generator's geometry, relative to the cell's origin.
    @property
    def pitch(self):
        return self.l + 290

    @property
    def half_width(self):
        return ((self.nf - 1) * self.pitch + self.l + 580) // 2

    @property
    def gate_to_contact(self):
        return 320 if self.kind == "p" else 275

    @property
    def shift(self):
        return -snap((self.gate_to_contact + 35) / 2)

    @property
    def diffusion(self):
        return Rect(-self.half_width, -self.w // 2 + self.shift, self.half_width, self.w // 2 + self.shift)

    @property
    def gate_y(self):
        return self.w // 2 + self.gate_to_contact + self.shift

    def columns(self):
        return [(2 * i - self.nf) * self.pitch // 2 for i in range(self.nf + 1)]

    def fingers(self):
        return [(2 * i - self.nf + 1) * self.pitch // 2 for i in range(self.nf)]

    # The footprint with straps, relative to the origin.
    @property
    def footprint(self):
        d = self.diffusion
        half = max(self.half_width, MIN_FOOTPRINT // 2)
        return Rect(-half, d.y0 - SOURCE_GAP - BAR, half, self.gate_y + GATE_PAD // 2 + GATE_BAR_EXTRA)

    def params(self):
        return {"w": f"{self.w / 1000:g}", "l": f"{self.l / 1000:g}", "m": 1, "nf": self.nf, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 0, "viasrc": 100, "viadrn": 100, "viagate": 100,
                "diffcov": 100, "polycov": 100}

    def draw(self, drawing):
        """Place the generated device and its straps, and set its pins (in the parent's coordinates)."""
        drawing.device(self.name, self.model, self.params(), self.x, self.y)
        at = lambda rect: rect.moved(self.x, self.y)
        d, f = self.diffusion, self.footprint
        cols = self.columns()
        # gate bar
        gate = Rect(f.x0, self.gate_y - GATE_PAD // 2, f.x1, f.y1)
        drawing.add("metal1", at(gate))
        # drain: via1 on the even columns, metal2 bar
        drawing.add("metal2", at(Rect(f.x0, self.shift - DRAIN_BAR // 2, f.x1, self.shift + DRAIN_BAR // 2)))
        for x in cols[0::2]:
            drawing.via(self.x + x, self.y + self.shift, "metal1", "metal2")
        # source: odd columns down to the bar
        source = Rect(f.x0, f.y0, f.x1, f.y0 + BAR)
        drawing.add("metal1", at(source))
        for x in cols[1::2]:
            drawing.add("metal1", at(Rect(x - M1_STRIP // 2, source.y1 - 10, x + M1_STRIP // 2, d.y0 + 10)))
        self.pins = [
            Pin(self.nets["g"], "metal1", self.x + f.x0, self.x + f.x1, self.y + gate.y1 - BAR // 2, self.name, "g"),
            Pin(self.nets["d"], "metal2", self.x + f.x0, self.x + f.x1, self.y + self.shift, self.name, "d"),
            Pin(self.nets["s"], "metal1", self.x + f.x0, self.x + f.x1, self.y + source.cy, self.name, "s"),
        ]
        return self.pins


TOLERANCE = 0.005  # how far a size may move to reach the 10 nm grid; LVS allows 1%


def on_grid(name, what, exact):
    """exact um on the generator's 10 nm grid (half of it must lie on Magic's 5 nm grid), in nm."""
    value = 10 * round(exact * 100)
    if abs(value / 1000 - exact) > TOLERANCE * exact:
        raise SeacdacError(f"{name}: {what} of {exact:g} um is more than {TOLERANCE:.1%} off the 0.01 um grid of the layout")
    return value


def finger_width(name, size):
    """One finger's width in nm, from a design-file entry (w is one whole device, split in halves when matched)."""
    halves = 2 if size["matched"] else 1
    exact = size["w"] / size["nf"] / halves
    w = on_grid(name, "a finger", exact)
    if w < MINIMUM_FINGER_UM * 1000:
        raise SeacdacError(f"{name}: a finger of {exact:g} um is narrower than the {MINIMUM_FINGER_UM:g} um of {size['model']}")
    return w


def from_design(name, size, nets):
    if size["model"] not in MODELS:
        raise SeacdacError(f"{name}: no generator for model {size['model']}")
    return Mos(name, size["model"], finger_width(name, size), on_grid(name, "l", size["l"]), int(size["nf"]), dict(nets))
