"""Placement: devices side by side in guard rings, rings in rows, rows stacked; wells and taps."""

from dataclasses import dataclass, field

from seacdac.layout.geometry import Rect, bounding
from seacdac.layout.mos import Pin

DEVICE_GAP = 600    # between footprints in a ring
CLEAR = 400         # from the footprints to the inner edge of the ring's tap
TAP = 410           # width of the ring's tap diffusion
WELL_OVER = 330     # n-well beyond an n-tap (HV rule)
GROUP_GAP = 1000    # between rings in a row
ROW_GAP = 1000      # between rows of one kind
WELL_GAP = 2000     # between an n-well and the rings of another row
TIES = {"n": ("mvpsd", "mvpsc"), "p": ("mvnsd", "mvnsc")}


@dataclass
class Group:
    """Devices in a row inside one tap ring: p-tap for NMOS, n-tap in n-well for PMOS. tie is the ring's net."""
    name: str
    devices: list
    tie: str
    x: int = 0
    y: int = 0
    pins: list = field(default_factory=list)

    @property
    def kind(self):
        kinds = {device.kind for device in self.devices}
        if len(kinds) != 1:
            raise ValueError(f"group {self.name} mixes NMOS and PMOS")
        return kinds.pop()

    def _inner(self):
        """The footprints' extent with the devices at their places relative to the ring's lower left."""
        cursor, boxes, spots = 0, [], []
        base = TAP + CLEAR
        for device in self.devices:
            f = device.footprint
            spots.append((base + cursor - f.x0, base - f.y0))
            boxes.append(Rect(base + cursor, base, base + cursor + f.width, base + f.height))
            cursor += f.width + DEVICE_GAP
        return bounding(boxes).grown(CLEAR), spots

    @property
    def size(self):
        inner, _ = self._inner()
        outer = inner.grown(TAP)
        return outer.width, outer.height

    @property
    def outer(self):
        width, height = self.size
        return Rect(self.x, self.y, self.x + width, self.y + height)

    @property
    def well(self):
        return self.outer.grown(WELL_OVER) if self.kind == "p" else None

    def draw(self, drawing):
        inner, spots = self._inner()
        inner = inner.moved(self.x, self.y)
        outer = inner.grown(TAP)
        self.pins = []
        for device, (dx, dy) in zip(self.devices, spots):
            device.x, device.y = self.x + dx, self.y + dy
            self.pins += device.draw(drawing)
        diffusion, contact = TIES[self.kind]
        for layer, inset in ((diffusion, 0), ("locali", 40), ("metal1", 60), (contact, 120), ("mcon", 120)):
            for band in ring(outer, inner, inset):
                drawing.add(layer, band)
        top = ring(outer, inner, 0)[1]
        self.pins.append(Pin(self.tie, "metal1", top.x0 + TAP, top.x1 - TAP, top.cy, self.name))
        return self.pins


def ring(outer, inner, inset):
    """The four bands between outer and inner, each narrowed by inset on both sides: bottom, top, left, right."""
    o, i = outer.grown(-inset), inner.grown(inset)
    return [Rect(o.x0, o.y0, o.x1, i.y0), Rect(o.x0, i.y1, o.x1, o.y1),
            Rect(o.x0, i.y0, i.x0, i.y1), Rect(i.x1, i.y0, o.x1, i.y1)]


def stack(rows):
    """Place rows of groups, bottom to top, left aligned at x = 0. Returns the groups in order."""
    y, placed, last = 0, [], None
    for row in rows:
        if not row:
            continue
        kind = row[0].kind
        if last is not None:
            y += WELL_GAP + WELL_OVER if "p" in (kind, last) and kind != last else ROW_GAP
            if kind == "p" and last == "p":
                y += 2 * WELL_OVER
        x, height = 0, 0
        for group in row:
            group.x, group.y = x, y
            width, h = group.size
            x += width + GROUP_GAP
            height = max(height, h)
        y += height
        placed.append(row)
        last = kind
    return placed


def draw_rows(drawing, rows):
    """Draw the placed rows; each row of PMOS gets one n-well over all of its rings. Returns every pin."""
    pins = []
    for row in rows:
        for group in row:
            pins += group.draw(drawing)
        if row[0].kind == "p":
            drawing.add("nwell", bounding(group.well for group in row))
    return pins
