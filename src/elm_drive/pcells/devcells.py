"""Small cells, one for each device PCell, that the kit's DRC and LVS judge in signoff/devices.toml.
Each is a device with its body tie and labelled terminals; schematics in cells/elm_dev_*.spice."""
from __future__ import annotations

import klayout.db as db

from .devices import draw_mos, draw_ring, draw_rppd, draw_stack, draw_tap
from .. import rules as R
from .geometry import box, du, label

GAP = 0.60  # um from a device's Activ to its tie's Activ: clears pSD.d and Act.b with room to spare


def _mos_with_tap(layout: db.Layout, name: str, kind: str, mtype: str, w: float, l: float, nf: int) -> db.Cell:
    cell = layout.create_cell(name)
    m = draw_mos(layout, cell, kind, mtype, w, l, nf)
    act_r = max(s.bbox().right for s in cell.shapes(layout.layer(1, 0)).each())
    tap = draw_tap(layout, cell, "ntap" if mtype == "pmos" else "ptap", kind, 0.5, w / nf,
                   origin=(act_r + du(GAP), 0))
    if mtype == "pmos":  # one well for the device and its tie
        nw = layout.layer(31, 0)
        cell.shapes(nw).insert(cell.bbox_per_layer(nw))
    for t in ("G", "S", "D"):
        label(cell, layout, "Metal1", t, m.boxes[t])
    label(cell, layout, "Metal1", "B", tap.boxes["T"])
    return cell


def dev_hvnmos(layout: db.Layout) -> db.Cell:
    return _mos_with_tap(layout, "elm_dev_hvnmos", "hv", "nmos", 4.0, 0.45, 2)


def dev_hvpmos(layout: db.Layout) -> db.Cell:
    return _mos_with_tap(layout, "elm_dev_hvpmos", "hv", "pmos", 4.0, 0.45, 2)


def dev_lvnmos(layout: db.Layout) -> db.Cell:
    return _mos_with_tap(layout, "elm_dev_lvnmos", "lv", "nmos", 1.0, 0.13, 2)


def dev_lvpmos(layout: db.Layout) -> db.Cell:
    return _mos_with_tap(layout, "elm_dev_lvpmos", "lv", "pmos", 1.0, 0.13, 2)


def dev_ring(layout: db.Layout) -> db.Cell:
    """An hv nMOS inside a ptap GuardRing (its body), the drain raised by a ViaStack to TopMetal2."""
    cell = layout.create_cell("elm_dev_ring")
    m = draw_mos(layout, cell, "hv", "nmos", 3.0, 0.5, 1)
    bb = m.bbox
    d = m.boxes["D"]
    margin = du(0.5)
    inner = db.Box(bb.left - margin, bb.bottom - margin, max(bb.right, d.left + du(2.0)) + margin,
                   bb.top + margin + du(2.6))
    ring = draw_ring(layout, cell, "ptap", "hv", inner.width() / 1000, inner.height() / 1000,
                     origin=(inner.left, inner.bottom))
    st = draw_stack(layout, cell, "Metal1", "TopMetal2", 2.0, 2.0, origin=(d.left, d.top + du(0.3)))
    box(cell, layout, "Metal1", db.Box(d.left, d.top - du(0.1), d.left + du(0.3), d.top + du(0.4)))
    label(cell, layout, "TopMetal2", "D", st.boxes["TopMetal2"])
    label(cell, layout, "Metal1", "G", m.boxes["G"])
    label(cell, layout, "Metal1", "S", m.boxes["S"])
    label(cell, layout, "Metal1", "B", ring.boxes["T"])
    return cell


def dev_rppd(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell("elm_dev_rppd")
    res = draw_rppd(layout, cell, 0.5, 17.0)

    # Place the tie twice EXTB.c from the resistor's EXTBlock, so that its own pSD keeps EXTB.c too.
    tap_x = res.bbox.right + du(2 * R.EXTB_C)
    tap = draw_tap(layout, cell, "ptap", "lv", 0.5, 1.0, origin=(tap_x, res.bbox.center().y - du(0.5)))

    # label the ends and the substrate
    label(cell, layout, "Metal1", "A", res.boxes["A"])
    label(cell, layout, "Metal1", "B", res.boxes["B"])
    label(cell, layout, "Metal1", "SUB", tap.boxes["T"])
    return cell


DEVICE_CELLS = {
    "elm_dev_hvnmos": dev_hvnmos,
    "elm_dev_hvpmos": dev_hvpmos,
    "elm_dev_lvnmos": dev_lvnmos,
    "elm_dev_lvpmos": dev_lvpmos,
    "elm_dev_ring": dev_ring,
    "elm_dev_rppd": dev_rppd,
}
