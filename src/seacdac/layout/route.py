"""Over-the-cell routing: each net gets one horizontal metal4 track, and each of its pins a vertical
metal3 stub from a via stack on the pin up or down to that track.

Tracks lie on a grid of rows and stubs on a grid of columns, PITCH apart, so that two wires of one
layer on neighbouring grid lines keep their spacing. A track may not come near another net's track
on the same grid row, nor a stub near another net's stub on the same column. Devices use metal1
and metal2 only, so metal3 and metal4 may run over anything.
"""

import math
import statistics
from collections import defaultdict

from seacdac.errors import SeacdacError
from seacdac.layout.geometry import Rect

PITCH = 700
WIRE = 380        # width of stubs (metal3) and tracks (metal4)
SPACE = 300       # metal3 and metal4 spacing
MIN_LENGTH = 700  # metal3 and metal4 pieces of at least 0.24 um2
EDGE = 200        # from a pin bar's end to the nearest via stack
ATTEMPTS = 40


def _span(a, b):
    low, high = min(a, b) - WIRE // 2, max(a, b) + WIRE // 2
    if high - low < MIN_LENGTH:
        grow = -(-(MIN_LENGTH - (high - low)) // 10) * 5
        low, high = low - grow, high + grow
    return low, high


def _free(taken, line, low, high, net):
    return all(other == net or high + SPACE <= a or b + SPACE <= low for a, b, other in taken.get(line, []))


def _columns(pin):
    first, last = math.ceil((pin.x0 + EDGE) / PITCH), math.floor((pin.x1 - EDGE) / PITCH)
    centre = (pin.x0 + pin.x1) / 2
    return sorted((k * PITCH for k in range(first, last + 1)), key=lambda x: abs(x - centre))


class Router:
    def __init__(self, area):
        self.area = area  # the rows in which tracks may lie
        self.tracks = defaultdict(list)  # y -> [(x0, x1, net)]
        self.stubs = defaultdict(list)   # x -> [(y0, y1, net)]
        self.routes = {}                 # net -> (track y, [(pin, x)])

    def route(self, pins):
        nets = defaultdict(list)
        for pin in pins:
            if not _columns(pin):
                raise SeacdacError(f"the pin of {pin.net} on {pin.owner} is too short for a via")
            nets[pin.net].append(pin)
        order = sorted(nets, key=lambda net: (-len(nets[net]), -(max(p.x1 for p in nets[net]) - min(p.x0 for p in nets[net])), net))
        # A net that finds no track goes first on the next attempt, with all routes taken up.
        for _ in range(ATTEMPTS):
            self.tracks, self.stubs, self.routes = defaultdict(list), defaultdict(list), {}
            failed = next((net for net in order if not self._one(net, nets[net])), None)
            if failed is None:
                return self.routes
            order.remove(failed)
            order.insert(0, failed)
        raise SeacdacError(f"the router found no track for net {failed} ({len(nets[failed])} pins) in {ATTEMPTS} attempts")

    def _one(self, net, pins):
        target = statistics.median(pin.y for pin in pins)
        rows = range(math.ceil(self.area.y0 / PITCH), math.floor(self.area.y1 / PITCH) + 1)
        low, high = _span(min(p.x0 for p in pins) + EDGE, max(p.x1 for p in pins) - EDGE)
        for y in sorted((k * PITCH for k in rows), key=lambda y: (abs(y - target), y)):
            if not _free(self.tracks, y, low, high, net):
                continue
            chosen, taken = [], defaultdict(list)
            for pin in sorted(pins, key=lambda pin: len(_columns(pin))):
                a, b = _span(pin.y, y)
                x = next((x for x in _columns(pin) if _free(self.stubs, x, a, b, net) and _free(taken, x, a, b, net)), None)
                if x is None:
                    break
                chosen.append((pin, x))
                taken[x].append((a, b, net))
            else:
                self.tracks[y].append((low, high, net))
                for x, spans in taken.items():
                    self.stubs[x] += spans
                self.routes[net] = (y, chosen)
                return True
        return False

    def draw(self, drawing):
        """Paint stubs, tracks and vias; return {net: the track's rectangle} for labels."""
        tracks = {}
        for net, (y, chosen) in sorted(self.routes.items()):
            xs = [x for _, x in chosen]
            x0, x1 = _span(min(xs), max(xs))
            tracks[net] = Rect(x0, y - WIRE // 2, x1, y + WIRE // 2)
            drawing.add("metal4", tracks[net])
            for pin, x in chosen:
                a, b = _span(pin.y, y)
                drawing.add("metal3", Rect(x - WIRE // 2, a, x + WIRE // 2, b))
                drawing.via(x, pin.y, pin.layer, "metal3")
                drawing.via(x, y, "metal3", "metal4")
        return tracks
