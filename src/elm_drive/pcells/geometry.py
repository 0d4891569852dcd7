"""Small drawing helpers shared by the PCells: um to database units on the kit's 5 nm grid."""
from __future__ import annotations

import math

import klayout.db as db

from .. import kit, rules

DBU = 0.001  # um per database unit
_GRID = round(rules.GRID / DBU)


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
