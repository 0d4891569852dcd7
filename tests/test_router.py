"""The over-the-cell router: spacing of its lines, lifts, aligned terms and what it refuses."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from elm_drive.pcells.geometry import du
from elm_drive.pcells.router import END_GAP, PITCH, REACH, RouteError, Term, _Board, draw_routes, route


def terms(*given: tuple) -> list[Term]:
    out = []
    for net, x, y, *along in given:
        span = (du(along[0][0]), du(along[0][1])) if along else None
        out.append(Term(net, db.Point(du(x), du(y)), along=span))
    return out


def lines(routes) -> dict[str, list[tuple[int, int, int, str]]]:
    """Metal2 and Metal4 lines of every route, as x, low, high and net."""
    found = {"Metal2": [], "Metal4": []}
    for r in routes.values():
        for x, low, high, _ in r.stubs:
            found["Metal2"].append((x, low, high, r.net))
        for x, low, high in r.risers:
            found["Metal4"].append((x, low, high, r.net))
    return found


def assert_spaced(routes) -> None:
    for metal, found in lines(routes).items():
        for k, (x, low, high, net) in enumerate(found):
            for x2, low2, high2, net2 in found[k + 1:]:
                apart = abs(x - x2)
                close = apart < REACH if net != net2 else 0 < apart < REACH
                if close:
                    assert low - high2 >= END_GAP or low2 - high >= END_GAP, f"{metal} {net} and {net2} at {x}, {x2}"


@pytest.mark.parametrize("first", ["a", "b"])
def test_pads_just_apart_route(first):
    reach = REACH / 1000
    given = {"a": [("a", 0, 0), ("a", 6, 0)], "b": [("b", reach, 0), ("b", 9, 0)]}
    order = given[first] + given["b" if first == "a" else "a"]
    routes = route(terms(*order), du(1.0), du(4.0))
    print({n: r.tracks for n, r in routes.items()})
    assert sorted(routes) == ["a", "b"]
    assert_spaced(routes)


@pytest.mark.parametrize("first", ["a", "b"])
def test_pads_just_too_close_refused(first):
    reach = REACH / 1000 - 0.005
    given = {"a": [("a", 0, 0), ("a", 6, 0)], "b": [("b", reach, 0), ("b", 9, 0)]}
    order = given[first] + given["b" if first == "a" else "a"]
    with pytest.raises(RouteError, match="terms too close to route"):
        route(terms(*order), du(1.0), du(4.0))


def test_blocked_stub_lifts_on_metal4():
    found = terms(("b", 0, 1.0), ("b", 0, 8.0), ("wall", 0.3, 3.0), ("wall", 0.3, 6.0))
    routes = route(found, du(2.0), du(7.0))
    print({n: (r.tracks, r.stubs, r.risers) for n, r in routes.items()})
    assert routes["b"].landings or routes["wall"].landings
    assert_spaced(routes)


def test_two_tracks_joined_where_one_fails():
    board = _Board([], list(range(0, du(10.0) + 1, PITCH)))
    for lines in (board.metal2, board.metal4):
        lines.add(du(0.2), du(2.0), du(20.0), "wall")  # over the left term, on Metal2 and Metal4
        lines.add(du(10.2), du(-10.0), du(7.0), "wall")  # under the right term
    found = terms(("n", 0, 0.5), ("n", 10, 9.5))
    board.begin()
    assert board.group("n", found) is None
    r = board.take("n", board.jogged("n", found))
    print(r)
    (low, _, _), (high, _, _) = sorted(r.tracks)
    assert low <= du(2.0) - END_GAP and high >= du(7.0) + END_GAP
    jog = [x for x, bottom, top in r.risers if (bottom, top) == (low, high)]
    assert len(jog) == 1 and abs(jog[0] - du(0.2)) >= REACH and abs(jog[0] - du(10.2)) >= REACH


def test_unroutable_refused():
    found = terms(("b", 0, 0), ("b", 6, 0), ("a", 0.2 + REACH / 1000, 1.2), ("a", 10, 1.2), ("c", 0.2, 1.2),
                  ("c", -8, 1.2))
    with pytest.raises(RouteError, match=re.escape("no track for")):
        route(found, du(2.0), du(2.5))


def test_terms_of_one_net_aligned_along_their_bus():
    found = terms(("a", 0, 0), ("a", 0.1, 2.0, (-1.0, 1.0)), ("b", 5, 0), ("b", 5, 2.0))
    routes = route(found, du(0.5), du(1.5))
    assert found[0].at.x == found[1].at.x
    assert_spaced(routes)


def test_terms_of_one_net_too_close_refused():
    with pytest.raises(RouteError, match="terms too close to route: a at"):
        route(terms(("a", 0, 0), ("a", 0.1, 0.2), ("b", 5, 0), ("b", 5, 2.0)), du(0.5), du(1.5))


@pytest.mark.parametrize("given, says", [
    ([], "no terms to route"),
    ([("a", 0, 0)], "nets with one terminal: a"),
    ([("a", 0, 0), ("a", 3, 0), ("b", 1, 0)], "nets with one terminal: b"),
])
def test_missing_terms_refused(given, says):
    with pytest.raises(RouteError, match=re.escape(says)):
        route(terms(*given), du(0.5), du(1.5))


def test_no_room_refused():
    with pytest.raises(RouteError, match="no room for tracks"):
        route(terms(("a", 0, 0), ("a", 3, 0)), du(1.5), du(0.5))


def test_drawn_cuts_are_whole():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("routes")
    found = terms(("b", 0, 1.0), ("b", 0, 8.0), ("wall", 0.3, 3.0), ("wall", 0.3, 6.0), ("c", 4, 1.0), ("c", 9, 8.0))
    draw_routes(layout, cell, route(found, du(2.0), du(7.0)), found)
    for number in (19, 29, 49):  # Via1, Via2, Via3
        cuts = db.Region(cell.shapes(layout.layer(number, 0))).merged()
        sizes = {(c.bbox().width(), c.bbox().height()) for c in cuts.each()}
        print(number, len(cuts), sizes)
        assert sizes == {(190, 190)}
