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
    """A net's Metal3 track, and how each term reaches it: a Metal2 stub, or a short Metal2 hop to
    a Metal3 landing and a Metal4 lift from there to the track."""

    net: str
    y: int  # the track's centre
    left: int
    right: int
    stubs: list[tuple[int, int, int, int]] = field(default_factory=list)  # Metal2: x, lower y, upper y, Via2's y
    lifts: list[tuple[int, int]] = field(default_factory=list)  # x and landing y of each Metal4 lift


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
        self.trial: list[tuple[int, int, int, str]] = []  # landings of the net being tried: y, left, right, net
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

    def hold(self, net: str, way: tuple, y: int) -> None:
        """Keeps a way in the trial, so that the net's later terms clear it."""
        if way[0] == "stub":
            self.metal2.trial.append((way[1], way[2], way[3], net))
        else:
            _, x, landing, low, high = way
            self.metal2.trial.append((x, low, high, net))
            self.metal4.trial.append((x, min(landing, y), max(landing, y), net))
            self.trial.append((landing, x - LANDING // 2, x + LANDING // 2, net))

    def reach(self, t: Term, y: int) -> tuple | None:
        """("stub", x, low, high) or ("lift", x, landing, hop low, hop high) for term t to a track
        at y, or None where neither is free."""
        x, net = t.at.x, t.net
        if abs(y - t.at.y) >= SHORT and self.metal2_free(x, min(t.at.y, y), max(t.at.y, y), net):
            return ("stub", x, min(t.at.y, y), max(t.at.y, y))
        landings = sorted((v for v in self.ys if SHORT <= abs(v - t.at.y) <= LANDINGS * PITCH and abs(y - v) >= PITCH),
                          key=lambda v: (abs(v - t.at.y), v))
        half = LANDING // 2
        for landing in landings:
            low, high = min(t.at.y, landing), max(t.at.y, landing)
            if (self.metal2_free(x, low, high, net) and self.track_free(landing, x - half, x + half, net)
                    and self.metal4.free(x, min(landing, y), max(landing, y), net)):
                return ("lift", x, landing, low, high)
        return None

    def take(self, net: str, y: int, left: int, right: int, ways: list[tuple]) -> Route:
        r = Route(net, y, left, right)
        for way in ways:
            if way[0] == "stub":
                _, x, low, high = way
                self.metal2.add(x, low, high, net)
                r.stubs.append((x, low, high, y))
            else:
                _, x, landing, low, high = way
                self.metal2.add(x, low, high, net)
                self.metal4.add(x, min(landing, y), max(landing, y), net)
                self.tracks.setdefault(landing, []).append((x - LANDING // 2, x + LANDING // 2, net))
                r.stubs.append((x, low, high, landing))
                r.lifts.append((x, landing))
        self.tracks.setdefault(y, []).append((left, right, net))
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


def _span(terms: list[Term]) -> tuple[int, int]:
    xs = [t.at.x for t in terms]
    left, right = min(xs), max(xs)
    if right - left < LEAST_TRACK:
        right = left + LEAST_TRACK
    return left, right


def _attempt(order: list[str], nets: dict[str, list[Term]], ys: list[int],
             blocks: list[tuple[db.Box, str]]) -> tuple[dict[str, Route], list[str]]:
    board = _Board(blocks, ys)
    for net, terms in nets.items():
        for t in terms:
            board.metal2.add(t.at.x, t.at.y, t.at.y, net)
    routes, failed = {}, []
    for net in order:
        terms = nets[net]
        left, right = _span(terms)
        best = None
        for y in sorted(ys, key=lambda y: (sum(abs(y - t.at.y) for t in terms), y)):
            if not board.track_free(y, left, right, net):
                continue
            board.begin()
            ways = []
            for t in terms:
                way = board.reach(t, y)
                if way is None:
                    break
                board.hold(net, way, y)
                ways.append(way)
            board.begin()
            if len(ways) == len(terms):
                lifts = sum(1 for w in ways if w[0] == "lift")
                if best is None or lifts < best[0]:
                    best = (lifts, y, ways)
                if not lifts:
                    break
        if best is None:
            failed.append(net)
            continue
        _, y, ways = best
        routes[net] = board.take(net, y, left, right, ways)
    return routes, failed


def route(terms: list[Term], low: int, high: int, blocks: list[tuple[db.Box, str]] = ()) -> dict[str, Route]:
    """One Metal3 track for each net between y = low and high, and from each of its terms a Metal2
    stub straight up or down to it, or where that is taken, a Metal2 hop to the next track and a
    Metal4 lift on to its own. Lines of different nets on one metal that stand closer than REACH
    in x keep END_GAP between their ends, and no Metal2 comes within Mn.e of a block of another
    net. Nets that find no track go first in the next attempt."""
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
    order = sorted(nets, key=lambda n: (-(_span(nets[n])[1] - _span(nets[n])[0]), -len(nets[n]), n))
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
    """Via1 at each term that asks for one, then each net's stubs, lifts and track."""
    half = du(WIRE) // 2
    for t in terms:
        if t.via:
            via_at(cell, layout, t.at)
    for r in routes.values():
        for x, low, high, at in r.stubs:
            box(cell, layout, "Metal2", db.Box(x - half, low - half, x + half, high + half))
            _cut(cell, layout, "Via2", x, at)
        for x, landing in r.lifts:
            box(cell, layout, "Metal3", db.Box(x - LANDING // 2, landing - half, x + LANDING // 2, landing + half))
            _cut(cell, layout, "Via3", x, landing)
            _cut(cell, layout, "Via3", x, r.y)
            box(cell, layout, "Metal4", db.Box(x - half, min(landing, r.y) - half, x + half, max(landing, r.y) + half))
        box(cell, layout, "Metal3", db.Box(r.left - half, r.y - half, r.right + half, r.y + half))
