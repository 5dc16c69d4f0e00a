"""Over-the-cell routing, symmetric about the cell's vertical centre line.

Each net gets a horizontal metal4 track on a row that the floorplan names, and each of its pins a
vertical metal3 stub from a via stack on the pin to that track. The supplies may have more tracks,
which shield the differential tracks and reach a ring's tap through stubs of their own.

Stubs are chosen so that the drawing stays a mirror image: a pin and the pin at its mirrored place get
stubs at mirrored columns, and the linked devices of an ABBA pair get their stubs at the same place in
each device. A net and its mirror get tracks of the same span, centred on the centre line; a pair of
nets whose pins all lie on their own sides may share a row, one on each half.

A pin goes to its net's main track where a free column allows, else to the nearest other track of its
net (a shield of a supply), else through a feeder: a short piece of metal4 on a free row of a channel
between the rows of rings, from a column over the pin to a column from which a stub reaches the main
track. A feeder that finds no free row asks for a wider channel (Crowded), and the floorplan gives it
one more row and routes again. A shield reaches the main track through a ring's tap whose own stub
goes there, and a net whose pieces would meet only through a tap and the substrate is refused.

An ABBA pair is a mirror image in shapes but not in nets, since both of its outer halves are on the
p side. So no stub from outside a pair's ring runs on a column beside one of the pair's stubs. Nets
that the floorplan keeps apart never run side by side either.

Tracks lie on a grid of rows and stubs on a grid of columns, PITCH apart, so that two wires of one
layer on neighbouring grid lines keep their spacing. Devices use metal1 and metal2 only, so metal3 and
metal4 may run over anything.
"""

import math
from collections import defaultdict
from dataclasses import dataclass

from seacdac.errors import SeacdacError
from seacdac.layout.geometry import Rect
from seacdac.layout.mos import Pin

PITCH = 700
WIRE = 380        # width of stubs (metal3) and tracks (metal4)
SPACE = 300       # metal3 and metal4 spacing
MIN_LENGTH = 700  # metal3 and metal4 pieces of at least 0.24 um2
EDGE = 200        # from a pin bar's end to the nearest via stack
ATTEMPTS = 60
APART_COLUMNS = 3  # free columns between stubs of nets kept apart; Magic still finds 0.7 fF across three over 26 um


def _span(a, b):
    low, high = min(a, b) - WIRE // 2, max(a, b) + WIRE // 2
    if high - low < MIN_LENGTH:
        grow = -(-(MIN_LENGTH - (high - low)) // 10) * 5
        low, high = low - grow, high + grow
    return low, high


def _free(taken, line, low, high, net):
    return all(other == net or high + SPACE <= a or b + SPACE <= low for a, b, other, _ in taken.get(line, []))


def _columns(pin):
    first, last = math.ceil((pin.x0 + EDGE) / PITCH), math.floor((pin.x1 - EDGE) / PITCH)
    return [k * PITCH for k in range(first, last + 1)]


@dataclass
class Track:
    net: str
    y: int
    side: int = 0       # 0 spans both halves; -1 the left half only, +1 the right
    shield: bool = False
    feeder: bool = False


class Crowded(SeacdacError):
    """A feeder found no free row in the channel above row `channel`; the floorplan may widen it."""

    def __init__(self, channel, message):
        super().__init__(message)
        self.channel = channel


class Router:
    def __init__(self, centre, mirror, links=(), guarded=None, apart=(), quiet=None, channels=()):
        if centre % PITCH:
            raise SeacdacError(f"the centre line at {centre} nm is off the router's {PITCH} nm grid")
        self.centre = centre
        self.mirror = dict(mirror)      # net -> its mirror net, both ways
        self.links = [tuple(link) for link in links]  # devices whose stubs share their place in the device
        # {owner: ring Rect} of rings that no other ring's stub may cross: ABBA pairs and off-centre single devices
        self.guarded = dict(guarded or {})
        # pairs of nets whose stubs may not lie side by side on neighbouring columns
        self.apart = {frozenset(pair) for pair in apart}
        # {owner: its ring}: beside the stubs of an ABBA pair's devices runs no stub from outside their ring.
        # The outer halves, all on one side, would couple to such a stub more than the inner halves do.
        self.quiet = dict(quiet or {})
        # [(index, y0, y1)]: the channel above row index runs from y0 to y1; feeders lie there
        self.channels = list(channels)
        self.tracks = []
        self.feeders = []  # [(Track, x0, x1)]
        self.ends = {}     # {id(feeder Track): id(the Pin at its far end)}
        self.wanted = None  # a channel whose lack of free rows stopped a feeder
        self.stubs = defaultdict(list)  # x -> [(y0, y1, net, owner)]
        self.routes = defaultdict(list)  # net -> [(pin, x, track)]

    def flip(self, x):
        return 2 * self.centre - x

    def twin(self, net):
        return self.mirror.get(net, net)

    def route(self, pins, tracks):
        """Stubs for every pin to its net's first track, and for every further track to a tap of its net."""
        self.tracks = list(tracks)
        nets = defaultdict(list)
        for pin in pins:
            if not _columns(pin):
                raise SeacdacError(f"the pin of {pin.net} on {pin.owner} is too short for a via")
            nets[pin.net].append(pin)
        rows = defaultdict(list)
        for track in self.tracks:
            rows[track.y].append(track)
        for y, on_row in rows.items():
            if len(on_row) > 1 and sorted(t.side for t in on_row) != [-1, 1]:
                raise SeacdacError(f"the row at y = {y} holds {', '.join(t.net for t in on_row)}")
        main = {}
        for track in self.tracks:
            if track.net not in nets:
                raise SeacdacError(f"the floorplan gives net {track.net} a track, but it has no pins")
            if track.net in main and not track.shield:
                raise SeacdacError(f"net {track.net} has two tracks that are not shields")
            if not track.shield:
                main[track.net] = track
        if missing := sorted(set(nets) - set(main)):
            raise SeacdacError(f"the floorplan gives no track to {', '.join(missing)}")

        self.edges = (min(pin.x0 for pin in pins), max(pin.x1 for pin in pins))

        # The first way that routes every pin wins: without feeders, then with them, and last with
        # every ring's tap on its main track, for a tap that reaches it only through a feeder.
        crowded, failure = None, None
        for taps_on_shields, feeders in ((True, False), (True, True), (False, True)):
            self.choices = {}
            for pin in pins:
                others = sorted((t for t in self.tracks if t.net == pin.net and t is not main[pin.net]),
                                key=lambda t: (abs(t.y - pin.y), t.y))
                self.choices[id(pin)] = [main[pin.net]] + (others if taps_on_shields or pin.terminal != "tie" else [])
            try:
                self._attempts(pins, feeders)
                for track in self.tracks:
                    if track.shield:
                        self._shield(track, nets[track.net])
                self._check_joined(nets)
                return self.routes
            except Crowded as error:
                crowded = failure = error
            except SeacdacError as error:
                failure = error
        raise crowded or failure

    def _attempts(self, pins, feeders):
        """Stubs for every pin; a set that finds no column goes first on the next attempt, with all stubs taken up."""
        order = self._sets(pins)
        for _ in range(ATTEMPTS):
            self.stubs, self.routes, self.feeders, self.ends, self.wanted = defaultdict(list), defaultdict(list), [], {}, None
            failed = next((group for group in order if not self._place(group, feeders)), None)
            if failed is None:
                return
            order.remove(failed)
            order.insert(0, failed)
        first = failed[0][0]
        message = (f"the router found no free column for the pins of {first.net} on "
                   f"{', '.join(sorted({pin.owner for pin, _ in failed}))} in {ATTEMPTS} attempts")
        if self.wanted is not None:
            raise Crowded(self.wanted, message)
        raise SeacdacError(message)

    def _check_joined(self, nets):
        """Every pin and track of a net joined in metal; a piece held only through a tap and the substrate fails."""
        parent = {}

        def root(key):
            parent.setdefault(key, key)
            while parent[key] != key:
                key = parent[key]
            return key

        for feeder, end in self.ends.items():
            parent[root(end)] = root(feeder)
        for routes in self.routes.values():
            for pin, _, track in routes:
                parent[root(id(pin))] = root(id(track))
        for net, pins in nets.items():
            pieces = {root(id(pin)) for pin in pins} | {root(id(track)) for track in self.tracks if track.net == net}
            if len(pieces) > 1:
                raise SeacdacError(f"net {net} is routed in {len(pieces)} pieces that only the substrate or a well would join")

    def _mirror_pin(self, pin, pins):
        for other in pins:
            if (other.y == pin.y and other.layer == pin.layer and other.terminal == pin.terminal
                    and other.x0 == self.flip(pin.x1) and other.x1 == self.flip(pin.x0)
                    and other.net in (pin.net, self.twin(pin.net))):
                return other
        return None

    def _sets(self, pins):
        """Lists of (left pin, its mirror or None) that take one place relative to their devices, fewest choices first."""
        left = [pin for pin in pins if pin.x0 + pin.x1 <= 2 * self.centre]
        pairs = {}
        for pin in left:
            mirror = self._mirror_pin(pin, pins)
            pairs[id(pin)] = (pin, mirror)
        # Pins on the right without a mirror on the left are routed on their own.
        covered = {id(m) for _, m in pairs.values() if m is not None}
        for pin in pins:
            if pin.x0 + pin.x1 > 2 * self.centre and id(pin) not in covered:
                pairs[id(pin)] = (pin, None)
        linked = {}
        for link in self.links:
            for owner in link:
                linked[owner] = link
        groups = defaultdict(list)
        for key, (pin, mirror) in pairs.items():
            link = linked.get(pin.owner)
            groups[(link, pin.terminal) if link else key].append((pin, mirror))
        return sorted(groups.values(), key=lambda group: (len(_columns(group[0][0])), group[0][0].net))

    def _place(self, group, feeders=True):
        """Stubs for a set of pins at one place in their devices: to the first tracks that allow it, else through feeders."""
        first = group[0][0]
        centre_of = lambda pin: (pin.x0 + pin.x1) // 2
        for rank in range(max(len(self.choices[id(pin)]) for pin, _ in group)):
            for x in sorted(_columns(first), key=lambda x: (abs(x - centre_of(first)), x)):
                offset = x - centre_of(first)
                chosen = []
                for pin, mirror in group:
                    column = centre_of(pin) + offset
                    if column not in _columns(pin) or rank >= len(self.choices[id(pin)]):
                        break
                    chosen.append((pin, column, self.choices[id(pin)][rank]))
                    if mirror is not None and mirror is not pin:
                        if rank >= len(self.choices[id(mirror)]):
                            break
                        chosen.append((mirror, self.flip(column), self.choices[id(mirror)][rank]))
                    elif mirror is pin and self.flip(column) != column:
                        chosen.append((pin, self.flip(column), self.choices[id(pin)][rank]))
                else:
                    if self._take(chosen):
                        return True
        return feeders and len(group) == 1 and self._feed(*group[0])

    def _feed(self, pin, mirror):
        """Stubs from pin (and its mirror) up or down to a feeder, and from the feeder's other end to the main track."""
        track = self.choices[id(pin)][0]
        low, high = sorted((pin.y, track.y))
        between = lambda c: low < c[1] and c[2] < high
        beyond = lambda c: (c[1] > pin.y) if track.y < pin.y else (c[2] < pin.y)

        # Channels between the pin and its track, nearest first, then the nearest beyond the pin.
        distance = lambda c: abs((c[1] + c[2]) // 2 - pin.y)
        channels = sorted((c for c in self.channels if between(c)), key=distance)
        channels += sorted((c for c in self.channels if beyond(c)), key=distance)[:1]
        if not channels:
            return False
        used = {t.y for t in self.tracks}
        nearest = None
        for index, y0, y1 in channels:
            rows = [y for y in range(-(-(y0 + WIRE // 2) // PITCH) * PITCH, y1 - WIRE // 2 + 1, PITCH) if y not in used]
            rows.sort(key=lambda y: abs(y - pin.y))
            if nearest is None:
                nearest = index
            for y in rows:
                if self._feed_at(pin, mirror, y):
                    return True
        self.wanted = nearest
        return False

    def _feed_at(self, pin, mirror, y):
        centre_of = (pin.x0 + pin.x1) // 2
        far = range(-(-self.edges[0] // PITCH) * PITCH, self.edges[1] // PITCH * PITCH + 1, PITCH)
        for near in sorted(_columns(pin), key=lambda x: (abs(x - centre_of), x)):
            for column in sorted(far, key=lambda x: (abs(x - near), x)):
                if column == near:
                    continue
                legs = [(pin, near, column)]
                if mirror is not None:
                    legs.append((mirror, self.flip(near), self.flip(column)))
                if self._take_feeders(legs, y):
                    return True
        return False

    def _take_feeders(self, legs, y):
        pieces = []
        for pin, near, column in legs:
            piece = _span(near, column)
            if any(other.y == y and other.net != pin.net and not (piece[1] + SPACE <= a or b + SPACE <= piece[0])
                   for other, a, b in self.feeders + pieces):
                return False
            bar = Rect(piece[0], y - WIRE // 2, piece[1], y + WIRE // 2)
            if any(ring != self.guarded.get(pin.owner) and bar.overlaps(ring) for ring in self.guarded.values()):
                return False
            pieces.append((Track(pin.net, y, feeder=True), *piece))
        chosen, ends = [], {}
        for (pin, near, column), (feeder, _, _) in zip(legs, pieces):
            end = Pin(pin.net, "metal4", column, column, y, pin.owner, "feeder")
            chosen += [(pin, near, feeder), (end, column, self.choices[id(pin)][0])]
            ends[id(feeder)] = id(end)
        if not self._take(chosen):
            return False
        self.feeders += pieces
        self.ends |= ends
        return True

    def _crosses(self, pin, x, a, b):
        own = self.guarded.get(pin.owner)
        stub = Rect(x - WIRE // 2, a, x + WIRE // 2, b)
        return any(ring != own and stub.overlaps(ring) for ring in self.guarded.values())

    def _take(self, chosen):
        taken = defaultdict(list)
        for pin, x, track in chosen:
            a, b = _span(pin.y, track.y)
            if not (_free(self.stubs, x, a, b, pin.net) and _free(taken, x, a, b, pin.net)):
                return False
            if self._crosses(pin, x, a, b) or self._beside(taken, pin, x, a, b):
                return False
            taken[x].append((a, b, pin.net, pin.owner))
        for x, spans in taken.items():
            self.stubs[x] += spans
        for pin, x, track in chosen:
            self.routes[pin.net].append((pin, x, track))
        return True

    def _beside(self, taken, pin, x, a, b):
        """Whether a stub of pin from a to b at x would lie beside a stub that must stay apart from it."""
        for step in range(1, APART_COLUMNS + 1):
            for column in (x - step * PITCH, x + step * PITCH):
                for low, high, net, owner in self.stubs.get(column, []) + taken.get(column, []):
                    if not (low < b and a < high) or net == pin.net:
                        continue
                    if frozenset((net, pin.net)) in self.apart:
                        return True
                    if step == 1 and (pin.owner in self.quiet or owner in self.quiet) and self.quiet.get(pin.owner) != self.quiet.get(owner):
                        return True
        return False

    def _shield(self, track, pins):
        """Stubs from a shield to the nearest tap of its net that it spans and that reaches the main track, in mirrored pairs."""
        joined = {id(pin) for pin, _, other in self.routes[track.net] if pin.terminal == "tie" and not other.shield}
        ties = sorted((pin for pin in pins if id(pin) in joined), key=lambda pin: (abs(pin.y - track.y), pin.x0))
        for pin in ties:
            for x in sorted(_columns(pin), key=lambda x: (abs(x - self.centre), x)):
                chosen = [(pin, x)] if x == self.centre else [(pin, x), (self._mirror_pin(pin, pins) or pin, self.flip(x))]
                if any(x not in _columns(p) for p, x in chosen):
                    continue
                a, b = _span(pin.y, track.y)
                if all(_free(self.stubs, x, a, b, track.net) and not self._crosses(p, x, a, b)
                       and not self._beside({}, p, x, a, b) for p, x in chosen):
                    for p, x in chosen:
                        self.stubs[x].append((a, b, track.net, p.owner))
                        self.routes[track.net].append((p, x, track))
                    return
        raise SeacdacError(f"the router found no tap for the {track.net} shield at y = {track.y}")

    def spans(self):
        """{id(track): (x0, x1)}: each track over its stubs, and a net and its mirror over the same span."""
        reach = defaultdict(int)
        for net, routes in self.routes.items():
            for _, x, track in routes:
                if track.feeder:
                    continue
                key = (net, track.y) if track.shield else net
                reach[key] = max(reach[key], abs(x - self.centre) + WIRE // 2)
        # A shield reaches as far as the widest track within two rows of it.
        neighbours = lambda track: [other for other in self.tracks if not other.shield and abs(other.y - track.y) <= 2 * PITCH]
        widest = lambda track: max([reach[other.net] for other in neighbours(track)] + [0])
        found = {}
        for track in self.tracks:
            if track.shield:
                half = max(reach[(track.net, track.y)], widest(track) + PITCH)
            else:
                half = max(reach[track.net], reach[self.twin(track.net)])
            if not track.side:
                found[id(track)] = _span(self.centre - half + WIRE // 2, self.centre + half - WIRE // 2)
                continue
            reaches = [abs(x - self.centre) for net in (track.net, self.twin(track.net))
                       for _, x, t in self.routes[net] if t.y == track.y]
            if any((x - self.centre) * track.side < PITCH for _, x, t in self.routes[track.net] if t is track):
                raise SeacdacError(f"net {track.net} has a pin on the far half from its half-row track")
            near, far = _span(min(reaches), max(reaches))
            found[id(track)] = (self.centre + near, self.centre + far) if track.side > 0 else (self.centre - far, self.centre - near)
        return found

    def draw(self, drawing):
        """Paint stubs, tracks and vias; return {net: its first track's rectangle} for labels."""
        rects, spans = {}, self.spans()
        for track in self.tracks:
            x0, x1 = spans[id(track)]
            rect = Rect(x0, track.y - WIRE // 2, x1, track.y + WIRE // 2)
            drawing.add("metal4", rect)
            rects.setdefault(track.net, rect)
        for feeder, x0, x1 in self.feeders:
            drawing.add("metal4", Rect(x0, feeder.y - WIRE // 2, x1, feeder.y + WIRE // 2))
        for net, routes in sorted(self.routes.items()):
            for pin, x, track in routes:
                a, b = _span(pin.y, track.y)
                drawing.add("metal3", Rect(x - WIRE // 2, a, x + WIRE // 2, b))
                drawing.via(x, pin.y, *(("metal3", "metal4") if pin.layer == "metal4" else (pin.layer, "metal3")))
                drawing.via(x, track.y, "metal3", "metal4")
        return rects
