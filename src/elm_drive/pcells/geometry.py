"""Small drawing helpers shared by the PCells: um to database units on the kit's 5 nm grid."""
from __future__ import annotations

import math
import re

import klayout.db as db

from .. import kit, rules
from ..schematic import spice_number

DBU = 0.001  # um per database unit
_GRID = round(rules.GRID / DBU)
WIRE = 0.30  # Metal1 tracks, Metal2 wires and via pads: a Via1 inside with V1.c1 on every side


class ParamError(ValueError):
    """A PCell parameter outside the kit's range; the message says which and why."""


def du(um: float) -> int:
    """um to database units, on the 5 nm grid, rounded to the nearest grid point."""
    return int(round(um / DBU / _GRID)) * _GRID


def du_up(um: float) -> int:
    """um to database units, rounded up to the grid (for an enclosure or a space that is a minimum)."""
    return int(math.ceil(um / DBU / _GRID - 1e-9)) * _GRID


def layer(layout: db.Layout, name: str) -> int:
    ln, dt = kit.LAYERS[name]
    return layout.layer(ln, dt)


def box(cell: db.Cell, layout: db.Layout, name: str, b: db.Box) -> db.Box:
    cell.shapes(layer(layout, name)).insert(b)
    return b


def label(cell: db.Cell, layout: db.Layout, metal: str, text: str, b: db.Box) -> None:
    """A port: the pin shape and its text on the metal's pin purpose, as the kit's cells do."""
    li = layer(layout, metal + ".pin")
    cell.shapes(li).insert(b)
    cell.shapes(li).insert(db.Text(text, db.Trans(b.center().x, b.center().y)))


def cut_array(span: int, cut: int, space: int, margin: int) -> list[int]:
    """Lower edges of as many cuts of width `cut` at pitch cut+space as fit in `span` with `margin`
    at each end, centred on the grid. Empty where none fits."""
    room = span - 2 * margin
    if room < cut:
        return []
    n = (room - cut) // (cut + space) + 1
    used = n * cut + (n - 1) * space
    start = margin + ((room - used) // 2 // _GRID) * _GRID
    return [start + i * (cut + space) for i in range(n)]


def pad_at(p: db.Point) -> db.Box:
    half = du(WIRE) // 2
    return db.Box(p.x - half, p.y - half, p.x + half, p.y + half)


def via_at(cell: db.Cell, layout: db.Layout, p: db.Point) -> None:
    """A Via1 at p with its Metal1 and Metal2 pads."""
    half = du(rules.V1_A) // 2
    box(cell, layout, "Via1", db.Box(p.x - half, p.y - half, p.x + half, p.y + half))
    box(cell, layout, "Metal1", pad_at(p))
    box(cell, layout, "Metal2", pad_at(p))


def wire_to(cell: db.Cell, layout: db.Layout, metal: str, a: db.Point, b: db.Point) -> db.Box:
    """A WIRE-wide line on metal from a to b, its ends squared off at each point's pad."""
    half = du(WIRE) // 2
    return box(cell, layout, metal, db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half,
                                           max(a.x, b.x) + half, max(a.y, b.y) + half))


def vias_along(cell: db.Cell, layout: db.Layout, x: int, bottom: int, top: int) -> None:
    v = du(rules.V1_A)
    for y in cut_array(top - bottom, v, du(rules.V1_B), du(0.10)):
        box(cell, layout, "Via1", db.Box(x - v // 2, bottom + y, x + v // 2, bottom + y + v))


def vias_across(cell: db.Cell, layout: db.Layout, left: int, right: int, y: int) -> None:
    v = du(rules.V1_A)
    for x in cut_array(right - left, v, du(rules.V1_B), du(0.10)):
        box(cell, layout, "Via1", db.Box(left + x, y - v // 2, left + x + v, y + v // 2))


_SPICE_WIDTH = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?", re.I)
_BARE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)")


def pcell_width(pcell: str, name: str, value, error: type, forms: tuple[str, str, str]) -> float:
    """A PCell's width in um from a SPICE string (in metres) or a plain number in um; error on a bad one.
    forms is one width written three ways, for the messages."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise error(f"{pcell} {name}={value!r}: give a SPICE width such as '{forms[0]}' or a number in um")
    if not isinstance(value, str):
        return float(value)
    text = value.strip()
    if not _SPICE_WIDTH.fullmatch(text):
        raise error(f"{pcell} {name}={value!r} is not a SPICE width such as '{forms[0]}', '{forms[1]}' or '{forms[2]}'")
    um = spice_number(text) * 1e6
    if um > 1e3 and _BARE.fullmatch(text):
        raise error(f"{pcell} {name}={value!r} is {um / 1e6:g} m as a SPICE value: give the unit, such as '{text}u'")
    return um

