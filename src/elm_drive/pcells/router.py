"""Over-the-cell router"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .. import rules as R
from .geometry import WIRE, box, du, via_at

MN_E = 0.24  # Mn.e: Metal2 to Metal5 lines over 0.195 um wide that run side by side over 1 um
PITCH = du(WIRE + MN_E)  # Metal3 tracks, and Metal2 or Metal4 lines side by side
REACH = du(WIRE + MN_E)  # lines closer than this in x must clear each other in y
END_GAP = du(WIRE + R.MN_B)  # centre to centre along a line: the pads at the ends Mn.b apart
SHORT = du(0.30)  # the least Metal2 line: 0.3 x 0.6 um meets Mn.d
LEAST_TRACK = du(0.20)  # the least Metal3 track between its end centres, for Mn.d
LANDING = du(0.50)  # Metal3 under a lift, along the track: 0.5 x 0.3 um meets Mn.d
LANDINGS = 4  # tracks that a Metal2 hop may cross to reach its landing
JOGS = 8  # places tried for the Metal4 jog between the two tracks of a net
ATTEMPTS = 40


class RouteError(ValueError):
    """Nets that find no track."""


@dataclass
class Term:
    net: str
    at: db.Point
    via: bool = True  # a Via1 at `at`; False where Metal2 already arrives there
    along: tuple[int, int] | None = None  # x range of the Metal1 bus that the term may move along


@dataclass
class Route:
    """A net's Metal3 tracks, one or two joined by a Metal4 jog, and how each term reaches its
    track: a Metal2 stub, or a short Metal2 hop to a Metal3 landing and a Metal4 lift from there."""

    net: str
    tracks: list[tuple[int, int, int]] = field(default_factory=list)  # y, left and right end
    stubs: list[tuple[int, int, int, int]] = field(default_factory=list)  # Metal2: x, lower y, upper y, Via2's y
    risers: list[tuple[int, int, int]] = field(default_factory=list)  # Metal4 with a Via3 at each end: x, ends
    landings: list[tuple[int, int]] = field(default_factory=list)  # x, y

    @property
    def y(self) -> int:
        return self.tracks[0][0]


class _Lines:
    """Vertical lines of one metal, bucketed by x, and those of the net being tried."""

    def __init__(self):
        self.buckets: dict[int, list[tuple[int, int, int, str]]] = {}
        self.trial: list[tuple[int, int, int, str]] = []

    def add(self, x: int, low: int, high: int, net: str) -> None:
        self.buckets.setdefault(x // REACH, []).append((x, low, high, net))

    def free(self, x: int, low: int, high: int, net: str) -> bool:
        bucket = x // REACH
        near = [line for key in (bucket - 1, bucket, bucket + 1) for line in self.buckets.get(key, ())]
        for x2, low2, high2, net2 in near + self.trial:
            apart = abs(x - x2)
            if (apart < REACH if net2 != net else 0 < apart < REACH) and low - high2 < END_GAP and low2 - high < END_GAP:
                return False
        return True


class _Board:
    """What the nets routed so far take: Metal2 and Metal4 lines, Metal3 spans by track."""

    def __init__(self, blocks: list[tuple[db.Box, str]], ys: list[int]):
        self.metal2 = _Lines()
        self.metal4 = _Lines()
        self.tracks: dict[int, list[tuple[int, int, str]]] = {}
        self.trial: list[tuple[int, int, int, str]] = []  # Metal3 of the net being tried: y, left, right, net
        self.blocks = blocks
        self.ys = ys

    def metal2_free(self, x: int, low: int, high: int, net: str) -> bool:
        if not self.metal2.free(x, low, high, net):
            return False
        half = du(WIRE) // 2
        line = db.Box(x - half, low - half, x + half, high + half).enlarged(du(MN_E), du(MN_E))
        return not any(net2 != net and line.overlaps(b) for b, net2 in self.blocks)

    def track_free(self, y: int, left: int, right: int, net: str) -> bool:
        """Whether a span clears the other nets' spans on a track, and meets or clears its own net's."""
        for a, b, net2 in self.tracks.get(y, []) + [span for v, *span in self.trial if v == y]:
            if net2 == net and right + du(WIRE) >= a and left <= b + du(WIRE):
                continue
            if not (right + END_GAP <= a or left >= b + END_GAP):
                return False
        return True

    def begin(self) -> None:
        self.metal2.trial, self.metal4.trial, self.trial = [], [], []

    def reach(self, t: Term, y: int) -> tuple | None:
        """("stub", x, low, high, y) or ("lift", x, landing, hop low, hop high, y) for term t to a
        track at y, or None where neither is free."""
        x, net = t.at.x, t.net
        if abs(y - t.at.y) >= SHORT and self.metal2_free(x, min(t.at.y, y), max(t.at.y, y), net):
            return ("stub", x, min(t.at.y, y), max(t.at.y, y), y)
        landings = sorted((v for v in self.ys if SHORT <= abs(v - t.at.y) <= LANDINGS * PITCH and abs(y - v) >= PITCH),
                          key=lambda v: (abs(v - t.at.y), v))
        half = LANDING // 2
        for landing in landings:
            low, high = min(t.at.y, landing), max(t.at.y, landing)
            if (self.metal2_free(x, low, high, net) and self.track_free(landing, x - half, x + half, net)
                    and self.metal4.free(x, min(landing, y), max(landing, y), net)):
                return ("lift", x, landing, low, high, y)
        return None

    def hold(self, net: str, way: tuple) -> None:
        """Keeps a way in the trial, so that the net's later terms and tracks clear it."""
        if way[0] == "stub":
            _, x, low, high, _ = way
            self.metal2.trial.append((x, low, high, net))
        elif way[0] == "lift":
            _, x, landing, low, high, y = way
            self.metal2.trial.append((x, low, high, net))
            self.metal4.trial.append((x, min(landing, y), max(landing, y), net))
            self.trial.append((landing, x - LANDING // 2, x + LANDING // 2, net))
        elif way[0] == "track":
            _, y, left, right = way
            self.trial.append((y, left, right, net))
        else:
            _, x, low, high = way
            self.metal4.trial.append((x, low, high, net))

    def group(self, net: str, terms: list[Term], jog: int | None = None, besides: int | None = None) -> list[tuple] | None:
        """The ways of a group of terms to the cheapest track that they all reach, the track last,
        held in the trial; None if there is none. The track also reaches x = jog, and keeps a
        pitch from y = besides."""
        xs = [t.at.x for t in terms] + ([jog] if jog is not None else [])
        left, right = min(xs), max(xs)
        if right - left < LEAST_TRACK:
            right = left + LEAST_TRACK
        kept = (list(self.metal2.trial), list(self.metal4.trial), list(self.trial))
        for y in sorted(self.ys, key=lambda y: (sum(abs(y - t.at.y) for t in terms), y)):
            if besides is not None and abs(y - besides) < PITCH:
                continue
            if not self.track_free(y, left, right, net):
                continue
            self.metal2.trial, self.metal4.trial, self.trial = (list(k) for k in kept)
            ways = []
            for t in terms:
                way = self.reach(t, y)
                if way is None:
                    break
                self.hold(net, way)
                ways.append(way)
            if len(ways) == len(terms):
                ways.append(("track", y, left, right))
                self.hold(net, ways[-1])
                return ways
        self.metal2.trial, self.metal4.trial, self.trial = (list(k) for k in kept)
        return None

    def jogged(self, net: str, terms: list[Term]) -> list[tuple] | None:
        """Two tracks, the terms left of a split on one and the rest on the other, joined by a
        Metal4 jog between them; the widest gap in x is tried first."""
        ordered = sorted(terms, key=lambda t: t.at.x)
        splits = sorted(range(1, len(ordered)), key=lambda k: -(ordered[k].at.x - ordered[k - 1].at.x))
        for k in splits:
            low_x, high_x = ordered[k - 1].at.x, ordered[k].at.x
            grid = du(R.GRID)
            step = max(grid, (high_x - low_x) // (JOGS - 1) // grid * grid)
            for jog in sorted({low_x + step * i for i in range(JOGS) if low_x + step * i < high_x} | {high_x}):
                self.begin()
                first = self.group(net, ordered[:k], jog)
                if first is None:
                    continue
                second = self.group(net, ordered[k:], jog, first[-1][1])
                if second is None:
                    continue
                low, high = sorted((first[-1][1], second[-1][1]))
                if self.metal4.free(jog, low, high, net):
                    return first + second + [("jog", jog, low, high)]
        self.begin()
        return None

    def take(self, net: str, ways: list[tuple]) -> Route:
        r = Route(net)
        for way in ways:
            if way[0] == "stub":
                _, x, low, high, y = way
                self.metal2.add(x, low, high, net)
                r.stubs.append((x, low, high, y))
            elif way[0] == "lift":
                _, x, landing, low, high, y = way
                self.metal2.add(x, low, high, net)
                self.metal4.add(x, min(landing, y), max(landing, y), net)
                self.tracks.setdefault(landing, []).append((x - LANDING // 2, x + LANDING // 2, net))
                r.stubs.append((x, low, high, landing))
                r.risers.append((x, min(landing, y), max(landing, y)))
                r.landings.append((x, landing))
            elif way[0] == "track":
                _, y, left, right = way
                self.tracks.setdefault(y, []).append((left, right, net))
                r.tracks.append((y, left, right))
            else:
                _, x, low, high = way
                self.metal4.add(x, low, high, net)
                r.risers.append((x, low, high))
        self.begin()
        return r


def align(terms: list[Term]) -> None:
    """Moves terms of one net that stand closer than REACH in x onto one x, or REACH apart, along
    their buses where they may."""
    nets: dict[str, list[Term]] = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    for found in nets.values():
        for _ in range(len(found)):
            moved = False
            found.sort(key=lambda t: t.at.x)
            for a, b in zip(found, found[1:]):
                if not 0 < b.at.x - a.at.x < REACH:
                    continue
                for term, x in ((b, a.at.x), (a, b.at.x), (b, a.at.x + REACH), (a, b.at.x - REACH)):
                    if term.along and term.along[0] <= x <= term.along[1]:
                        term.at = db.Point(x, term.at.y)
                        moved = True
                        break
            if not moved:
                break


def _crowded(terms: list[Term]) -> list[str]:
    """Pairs of terms whose Via1 pads stand too close to be routed."""
    out = []
    ordered = sorted(terms, key=lambda t: t.at.x)
    for k, a in enumerate(ordered):
        for b in ordered[k + 1:]:
            apart = b.at.x - a.at.x
            if apart >= REACH:
                break
            if (apart < REACH if a.net != b.net else apart > 0) and abs(a.at.y - b.at.y) < END_GAP:
                out.append(f"{a.net} at ({a.at.x / 1000:g}, {a.at.y / 1000:g}) and {b.net} at "
                           f"({b.at.x / 1000:g}, {b.at.y / 1000:g})")
    return out


def _span(terms: list[Term]) -> int:
    xs = [t.at.x for t in terms]
    return max(xs) - min(xs)


def _attempt(order: list[str], nets: dict[str, list[Term]], ys: list[int],
             blocks: list[tuple[db.Box, str]]) -> tuple[dict[str, Route], list[str]]:
    board = _Board(blocks, ys)
    for net, terms in nets.items():
        for t in terms:
            board.metal2.add(t.at.x, t.at.y, t.at.y, net)
    routes, failed = {}, []
    for net in order:
        board.begin()
        ways = board.group(net, nets[net]) or board.jogged(net, nets[net])
        if ways is None:
            failed.append(net)
            continue
        routes[net] = board.take(net, ways)
    return routes, failed


def route(terms: list[Term], low: int, high: int, blocks: list[tuple[db.Box, str]] = ()) -> dict[str, Route]:
    """Metal3 tracks for each net between y = low and high, one or two joined by a Metal4 jog, and
    from each of its terms a Metal2 stub straight up or down to its track, or where that is taken,
    a Metal2 hop to a nearby track and a Metal4 lift on to its own. Lines of different nets on one
    metal that stand closer than REACH in x keep END_GAP between their ends, and no Metal2 comes
    within Mn.e of a block of another net. Nets that find no track go first in the next attempt."""
    if not terms:
        raise RouteError("no terms to route")
    nets: dict[str, list[Term]] = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    alone = sorted(net for net, found in nets.items() if len(found) < 2)
    if alone:
        raise RouteError(f"nets with one terminal: {', '.join(alone)}")
    if high < low:
        raise RouteError(f"no room for tracks between y {low / 1000:g} and {high / 1000:g} um")
    align(terms)
    crowded = _crowded(terms)
    if crowded:
        raise RouteError("terms too close to route: " + "; ".join(crowded))
    ys = list(range(low, high + 1, PITCH))
    order = sorted(nets, key=lambda n: (-_span(nets[n]), -len(nets[n]), n))
    failed: list[str] = []
    for _ in range(ATTEMPTS):
        routes, failed = _attempt(order, nets, ys, list(blocks))
        if not failed:
            return routes
        order = failed + [net for net in order if net not in failed]
    raise RouteError(f"no track for {', '.join(sorted(failed))} after {ATTEMPTS} attempts")


def _cut(cell: db.Cell, layout: db.Layout, name: str, x: int, y: int) -> None:
    half = du(R.VN_A) // 2
    box(cell, layout, name, db.Box(x - half, y - half, x + half, y + half))


def draw_routes(layout: db.Layout, cell: db.Cell, routes: dict[str, Route], terms: list[Term]) -> None:
    """Via1 at each term that asks for one, then each net's stubs, landings, risers and tracks."""
    half = du(WIRE) // 2
    for t in terms:
        if t.via:
            via_at(cell, layout, t.at)
    for r in routes.values():
        for x, low, high, at in r.stubs:
            box(cell, layout, "Metal2", db.Box(x - half, low - half, x + half, high + half))
            _cut(cell, layout, "Via2", x, at)
        for x, y in r.landings:
            box(cell, layout, "Metal3", db.Box(x - LANDING // 2, y - half, x + LANDING // 2, y + half))
        for x, low, high in r.risers:
            box(cell, layout, "Metal4", db.Box(x - half, low - half, x + half, high + half))
            _cut(cell, layout, "Via3", x, low)
            _cut(cell, layout, "Via3", x, high)
        for y, left, right in r.tracks:
            box(cell, layout, "Metal3", db.Box(left - half, y - half, right + half, y + half))
