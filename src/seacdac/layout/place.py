"""Placement: devices side by side in guard rings, rings in rows, rows stacked; wells and taps.

Every row is a mirror image about the cell's vertical centre line. A row is a list of slots, each a
stack of rings, and the slots at mirrored places have the same width, so a p-side ring and its n-side
twin sit at mirrored places.
"""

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
TIE_END = 60       # from a ring's tap pin to its side bands
TIES = {"n": ("mvpsd", "mvpsc"), "p": ("mvnsd", "mvnsc")}


@dataclass
class Group:
    """Devices in a row inside one tap ring: p-tap for NMOS, n-tap in n-well for PMOS. tie is the ring's net."""
    name: str
    devices: list
    tie: str
    pitch: int = 0  # centre to centre of the devices, when they are equal; 0 packs them
    split: int = 0  # the number of devices left of a tap band across the ring, 0 for none
    band: int = 0   # that band's width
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
        """The footprints' extent, the devices' places and the x span of the middle band, relative to the ring's lower left."""
        cursor, boxes, spots, middle = 0, [], [], None
        base = TAP + CLEAR
        for index, device in enumerate(self.devices, 1):
            f = device.footprint
            spots.append((base + cursor - f.x0, base - f.y0))
            boxes.append(Rect(base + cursor, base, base + cursor + f.width, base + f.height))
            if index == self.split:
                middle = (base + cursor + f.width + CLEAR, base + cursor + f.width + CLEAR + self.band)
                cursor += f.width + 2 * CLEAR + self.band
            else:
                cursor += max(self.pitch, f.width + DEVICE_GAP) if self.pitch else f.width + DEVICE_GAP
        return bounding(boxes).grown(CLEAR), spots, middle

    @property
    def size(self):
        inner, _, _ = self._inner()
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
        inner, spots, middle = self._inner()
        inner = inner.moved(self.x, self.y)
        outer = inner.grown(TAP)
        self.pins = []
        for device, (dx, dy) in zip(self.devices, spots):
            device.x, device.y = self.x + dx, self.y + dy
            self.pins += device.draw(drawing)
        diffusion, contact = TIES[self.kind]
        for layer, inset in ((diffusion, 0), ("locali", 40), ("metal1", 60), (contact, 120), ("mcon", 120)):
            bands = ring(outer, inner, inset)
            if middle:
                # The middle band joins the top and bottom bands, so its ends reach into them.
                bands.append(Rect(self.x + middle[0] + inset, inner.y0 - TAP + inset, self.x + middle[1] - inset, inner.y1 + TAP - inset))
            for band in bands:
                drawing.add(layer, band)
        # A via's metal1 pad is taller than the band, so it keeps TIE_END from the side bands
        # where the notch beside it would be under the metal1 spacing.
        top = ring(outer, inner, 0)[1]
        self.pins.append(Pin(self.tie, "metal1", top.x0 + TAP + TIE_END, top.x1 - TAP - TIE_END, top.cy, self.name, "tie"))
        return self.pins


def ring(outer, inner, inset):
    """The four bands between outer and inner, each narrowed by inset on both sides: bottom, top, left, right."""
    o, i = outer.grown(-inset), inner.grown(inset)
    return [Rect(o.x0, o.y0, o.x1, i.y0), Rect(o.x0, i.y1, o.x1, o.y1),
            Rect(o.x0, i.y0, i.x0, i.y1), Rect(i.x1, i.y0, o.x1, i.y1)]


def _slot_size(slot):
    return max(group.size[0] for group in slot), sum(group.size[1] for group in slot) + GROUP_GAP * (len(slot) - 1)


def row_width(row):
    widths = [_slot_size(slot)[0] for slot in row]
    return sum(max(a, b) for a, b in zip(widths, widths[::-1])) + GROUP_GAP * (len(row) - 1)


def gap(below, above):
    """Least distance from a row of kind below to the rings of a row of kind above."""
    return WELL_GAP + WELL_OVER if below != above else ROW_GAP


def kind_of(row):
    kinds = {group.kind for slot in row for group in slot}
    if len(kinds) != 1:
        raise ValueError("a row mixes NMOS and PMOS rings")
    return kinds.pop()


def stack(rows, centre, channel=None):
    """Place rows of slots, bottom to top, each row centred on x = centre. Returns the rows as lists of groups.

    channel(index, groups, y) gives where the row above row index starts, at y or higher, so that the
    tracks between the two rows fit; without it the rows keep only their least gap. It is called for
    the top row too.

    A slot is a stack of groups, bottom first, each centred in the slot's width, which is the wider
    of the slot and its mirror.
    """
    y, placed = 0, []
    for index, row in enumerate(rows):
        kind = kind_of(row)
        widths = [_slot_size(slot)[0] for slot in row]
        widths = [max(a, b) for a, b in zip(widths, widths[::-1])]
        x = centre - row_width(row) // 2
        height = 0
        for slot, width in zip(row, widths):
            up = y
            for group in slot:
                w, h = group.size
                group.x, group.y = x + (width - w) // 2, up
                up += h + GROUP_GAP
            height = max(height, up - GROUP_GAP - y)
            x += width + GROUP_GAP
        groups = [group for slot in row for group in slot]
        placed.append(groups)
        y += height + (gap(kind, kind_of(rows[index + 1])) if index + 1 < len(rows) else 0)
        if channel is not None:
            y = channel(index, groups, y)
    return placed


def draw_rows(drawing, rows):
    """Draw the placed rows; neighbouring rows of PMOS share one n-well over all of their rings. Returns every pin."""
    pins, wells = [], []
    for index, row in enumerate(rows):
        for group in row:
            pins += group.draw(drawing)
        if row[0].kind != "p":
            continue
        well = bounding(group.well for group in row)
        if index and rows[index - 1][0].kind == "p":
            wells[-1] = wells[-1].union(well)
        else:
            wells.append(well)
    for well in wells:
        drawing.add("nwell", well)
    return pins
