"""Metal2 channel between the rings of a half"""

import itertools
import math

import klayout.db as db

from xorkit import layers


class ChannelError(ValueError):
    pass


def _box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _distance(a, b):
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


class Channel:
    """Joins the terminals of each net in a half by Metal1 stubs to a Metal2 track.

    Stubs run vertically on Metal1 from a terminal to its net's track, where a Via1 lands them
    on a horizontal Metal2 bar. Nets get tracks in the order that keeps every pair of Metal1
    shapes of different nets at least M1.b apart, with the least stub length."""

    def __init__(self, builder, tracks, upper=False, wide_pads=False):
        self.builder = builder
        self.rules = builder.rules
        self.upper = upper
        self.wide_pads = wide_pads
        self.tracks = sorted(tracks)
        m2, via = self.rules.metal2, self.rules.via1
        pitch = max(max(m2.width, via.size + 2 * m2.enclosure) + m2.space, via.size + via.space)
        for low, high in zip(self.tracks, self.tracks[1:]):
            if high - low < pitch - 1e-6:
                raise ChannelError(f"tracks {low} and {high} are closer than the Metal2 pitch {pitch:.2f}")
        self.terminals = []
        self.fixed = []
        self.escapes = []
        self.taps = []
        self.result = None

    def terminal(self, net, x, y, direction):
        """A point at height y on an existing Metal1 shape of the net, to be stubbed up (+1) or
        down (-1) to the track, whose Via1 then lands clear of the shape and its contacts.

        Stubs are as wide as a Via1's Metal1 pad, so that a stub, its pad and the shape it
        leaves form no notch."""
        if direction not in (1, -1):
            raise ChannelError(f"terminal of {net} at {x}: direction must be 1 or -1")
        via = self.rules.via1
        self.terminals.append((net, round(x, 4), round(y, 4), via.size + 2 * via.metal1_enclosure,
                               direction))

    def obstacle(self, net, x0, y0, x1, y1):
        """Metal1 of a net that the stubs must keep clear of."""
        self.fixed.append((net, _box(x0, y0, x1, y1)))

    def tap(self, net, x, y0, y1, width):
        """A vertical Metal1 strip of the net already drawn, which a track can land on."""
        self.fixed.append((net, _box(x - width / 2, y0, x + width / 2, y1)))
        self.taps.append((net, round(x, 4), y0, y1, width))

    def stack(self, placed):
        """Register every Metal1 shape of a placed stack as fixed."""
        plan, size = placed.plan, self.rules.contact.size
        for index, (net, _) in enumerate(plan.columns):
            centre, y0, y1 = placed.column(index)
            self.obstacle(net, centre - size / 2, y0, centre + size / 2, y1)
        for net in plan.pads:
            x0, y0, x1, y1 = placed.pad(net)
            grow = (self.rules.metal1.pin_width - size) / 2
            self.obstacle(net, x0 - grow, y0 - self.rules.metal1.endcap, x1 + grow, y1 + self.rules.metal1.endcap)

    def rails(self):
        """The cell's VSS and VDD rails as fixed Metal1."""
        builder, half = self.builder, self.rules.rail.width / 2
        self.obstacle("VSS", 0, -1, builder.width, half)
        self.obstacle("VDD", 0, builder.frame.row - half, builder.width, builder.frame.row + 1)

    def escape(self, net, x, top):
        """Metal1 from the net's track up to a Via1 at height top, for a strap to the other half."""
        self.escapes.append((net, round(x, 4), round(top, 4)))

    # geometry
    def _via_pad(self, x, y, narrow=False):
        """Metal1 around a Via1: V1.c1 along the stub, or across it with wide pads."""
        via = self.rules.via1
        half_x = via.size / 2 + via.metal1_enclosure
        half_y = via.size / 2 + via.metal1_endcap
        if self.wide_pads and not narrow:
            half_x, half_y = half_y, half_x
        return _box(x - half_x, y - half_y, x + half_x, y + half_y)

    def _landings(self, assignment):
        """Via places of each routed net: (net, x, y), one a terminal."""
        places = []
        for net, x, y, width, _ in self.terminals:
            if net in assignment:
                places.append((net, x, assignment[net]))
        for net, x, *_ in self.taps:
            if net in assignment:
                places.append((net, x, assignment[net]))
        for net, x, top in self.escapes:
            places.append((net, x, assignment[net]))
        return places

    def _vias(self, places):
        """Keep one via of a net where two would come closer than V1.b."""
        pitch = self.rules.via1.size + self.rules.via1.space
        kept, bridges = [], []
        for net, x, y in sorted(places):
            near = [k for k in kept if k[0] == net and k[2] == y and abs(k[1] - x) < pitch - 1e-6]
            if near:
                other = near[-1][1]
                pad = self._via_pad(x, y)
                bridges.append((net, _box(min(x, other) - (pad[2] - pad[0]) / 2, pad[1],
                                          max(x, other) + (pad[2] - pad[0]) / 2, pad[3])))
                continue
            kept.append((net, x, y))
        return kept, bridges

    def _shapes(self, assignment):
        shapes = []
        for net, x, y, width, _ in self.terminals:
            track = assignment.get(net)
            if track is None:
                continue
            shapes.append((net, _box(x - width / 2, y, x + width / 2, track)))
        pad = self.rules.via1.size / 2 + self.rules.via1.metal1_endcap
        for net, x, y0, y1, width in self.taps:
            track = assignment.get(net)
            if track is None:
                continue
            if track < y0 + pad:
                shapes.append((net, _box(x - width / 2, track, x + width / 2, y0)))
            elif track > y1 - pad:
                shapes.append((net, _box(x - width / 2, y1, x + width / 2, track)))
        for net, x, top in self.escapes:
            width = self.rules.via1.size + 2 * self.rules.via1.metal1_enclosure
            shapes.append((net, _box(x - width / 2, assignment[net], x + width / 2, top)))
        places = self._landings(assignment)
        shapes += [(net, self._via_pad(x, y)) for net, x, y in places]
        shapes += [(net, self._via_pad(x, top, narrow=True)) for net, x, top in self.escapes]
        _, bridges = self._vias(places)
        shapes += bridges
        return shapes + self._fillers(shapes)

    def _fillers(self, shapes):
        """Metal1 between side-by-side pieces of one net closer than M1.b, to leave no notch."""
        space = self.rules.metal1.space - 1e-6
        fillers = []
        everything = shapes + self.fixed
        for (net_a, a), (net_b, b) in itertools.combinations(everything, 2):
            if net_a != net_b or not 0 < _distance(a, b) < space:
                continue
            low, high = max(a[1], b[1]), min(a[3], b[3])
            if high > low:
                fillers.append((net_a, (min(a[2], b[2]), low, max(a[0], b[0]), high)))
                continue
            left, right = max(a[0], b[0]), min(a[2], b[2])
            if right > left:
                fillers.append((net_a, (left, min(a[3], b[3]), right, max(a[1], b[1]))))
        return fillers

    def _violations(self, shapes, limit=None):
        """Pairs of Metal1 pieces too close: different nets under M1.b, or pieces of one net
        under M1.b that nothing joins."""
        space = self.rules.metal1.space - 1e-6
        everything = shapes + self.fixed
        group = list(range(len(everything)))

        def root(i):
            while group[i] != i:
                group[i] = group[group[i]]
                i = group[i]
            return i

        found, near = [], []
        for i, j in itertools.combinations(range(len(everything)), 2):
            (net_a, a), (net_b, b) = everything[i], everything[j]
            gap = _distance(a, b)
            if gap >= space:
                continue
            if net_a != net_b:
                found.append((everything[i], everything[j]))
                if limit and len(found) >= limit:
                    return found
            elif gap == 0:
                group[root(i)] = root(j)
            else:
                near.append((i, j))
        found += [(everything[i], everything[j]) for i, j in near if root(i) != root(j)]
        return found

    def _directions_hold(self, assignment):
        """Each stub leaves its terminal the way the terminal faces, by a whole Via1 pad."""
        reach = self.rules.via1.size / 2 + (self.rules.via1.metal1_enclosure if self.wide_pads
                                            else self.rules.via1.metal1_endcap)
        for net, x, y, width, direction in self.terminals:
            track = assignment.get(net)
            if track is not None and (track - y) * direction < reach - 1e-6:
                return False
        return True

    def _metal2_clear(self, assignment):
        """Tracks keep Mn.b from every strap, their own net's too, since the two are
        separate pieces of Metal2."""
        rules = self.rules
        via, m2 = rules.via1.size, rules.metal2
        reach = via / 2 + m2.endcap
        half = max(m2.width, via + 2 * m2.enclosure) / 2
        for net, track in assignment.items():
            xs = [x for n, x, *_ in self.terminals + self.taps + self.escapes if n == net]
            low, high = min(xs) - reach, max(xs) + reach
            short = m2.min_area / (2 * half) - (high - low)
            if short > 0:
                low, high = low - rules.snap(short / 2), high + rules.snap(short / 2)
            for other, x, top in self.escapes:
                strap = (x - half, top - reach, x + half, top + 10)
                if _distance((low, track - half, high, track + half), strap) < m2.space - 1e-6:
                    return False
        return True

    def nets(self):
        counts = {}
        for net, *_ in self.terminals + self.escapes + self.taps:
            counts[net] = counts.get(net, 0) + 1
        return sorted(net for net, count in counts.items() if count >= 2)

    def route(self):
        nets = self.nets()
        if len(nets) > len(self.tracks):
            raise ChannelError(f"{len(nets)} nets for {len(self.tracks)} tracks")
        best, closest = None, None
        for order in itertools.permutations(self.tracks, len(nets)):
            assignment = dict(zip(nets, order))
            if not self._directions_hold(assignment) or not self._metal2_clear(assignment):
                continue
            shapes = self._shapes(assignment)
            length = sum(abs(box[3] - box[1]) for _, box in shapes)
            if best is not None and length >= best[0]:
                continue
            found = self._violations(shapes, limit=None if best is None else 1)
            if not found:
                best = (length, assignment, shapes)
            elif best is None and (closest is None or len(found) < len(closest[1])):
                closest = (assignment, found)
        if best is None and closest is None:
            raise ChannelError(f"no track order lets nets {nets} leave their terminals the way they face, "
                               f"clear of the straps")
        if best is None:
            pairs = "; ".join(f"{a[0]} {tuple(round(v, 3) for v in a[1])} with {b[0]} "
                              f"{tuple(round(v, 3) for v in b[1])}" for a, b in closest[1][:4])
            raise ChannelError(f"no track order keeps nets {nets} apart; closest {closest[0]} leaves "
                               f"{len(closest[1])} pairs: {pairs}")
        self.result = best[1]
        self._draw(best[1], best[2])
        return best[1]

    def _draw(self, assignment, shapes):
        builder, target = self.builder, self.builder.target(self.upper)
        metal1 = builder.layer(layers.METAL1)
        via1 = builder.layer(layers.VIA1)
        metal2 = builder.layer(layers.METAL2)
        for _, box in shapes:
            target.shapes(metal1).insert(db.DBox(*box))
        via = self.rules.via1.size
        m2 = self.rules.metal2
        kept, _ = self._vias(self._landings(assignment))
        for net, x, y in kept:
            target.shapes(via1).insert(db.DBox(x - via / 2, y - via / 2, x + via / 2, y + via / 2))
        for net, track in assignment.items():
            xs = [x for n, x, y in kept if n == net and y == track]
            reach = via / 2 + m2.endcap
            half = max(m2.width, via + 2 * m2.enclosure) / 2
            low, high = min(xs) - reach, max(xs) + reach
            # lengthen a short track to Mn.d
            short = m2.min_area / (2 * half) - (high - low)
            if short > 0:
                grow = self.rules.snap(short / 2)
                low, high = low - grow, high + grow
            target.shapes(metal2).insert(db.DBox(low, track - half, high, track + half))
