"""Circuit PCells: the cells of the plan, drawn from the device PCells. Sizes come from the cell's
hand-written schematic in cells/, so the drawing and the specification share one set of numbers."""
from __future__ import annotations

import klayout.db as db

from .. import rules as R
from .devices import draw_mos, draw_ring, draw_tap
from .geometry import box, du, label, layer

# Spacings of the floor plan, in um, each larger than the rule it clears.
DEV_GAP = 1.20  # Activ to Activ of two pMOS side by side: room for the right one's gate contact
TAP_GAP = 0.70  # pMOS Activ top to the well tie's Activ: pSD.i1 (0.40) + pSD.d (0.18) and margin
TAP_H = 0.50  # well tie height


def _sizes(cell: str) -> dict[str, dict]:
    from ..paths import schematic
    from ..schematic import device_sizes
    return device_sizes(schematic(cell), cell)


def _finish(layout: db.Layout, cell: db.Cell) -> db.Cell:
    """Moves the cell so that its bounding box starts at (0, 0) and draws prBoundary round it."""
    bb = cell.bbox()
    cell.transform(db.Trans(-bb.left, -bb.bottom))
    box(cell, layout, "prBoundary", cell.bbox())
    return cell


def nwbias(layout: db.Layout) -> db.Cell:
    """elm_nwbias: QP1 (VDDIO to NWB, gate PAD) and QP2 (PAD to NWB, gate VDDIO), sg13_hv_pmos in the
    one floating n-well NWB with its tie, inside a VDDIO n+ guard ring in its own NWell (plan 4).

    Wiring: NWB on the tie's Metal1 across the drains; VDDIO from QP1's source bus through a Metal1
    bridge to QP2's gate and down on Metal2 to the ring; PAD from QP1's gate over the devices on
    Metal2 down to QP2's source bus."""
    name = "elm_nwbias"
    sz = _sizes(name)
    q1, q2 = sz["XQP1"], sz["XQP2"]
    cell = layout.create_cell(name)
    m1 = draw_mos(layout, cell, "hv", "pmos", q1["w"], q1["l"], q1["ng"])
    act1 = m1.boxes["S"]  # S bus spans Activ less the contact margin
    x2 = act1.right + du(R.CNT_C) + du(DEV_GAP)
    m2 = draw_mos(layout, cell, "hv", "pmos", q2["w"], q2["l"], q2["ng"], origin=(x2, 0))
    wf = du(q1["w"] / q1["ng"])
    if du(q2["w"] / q2["ng"]) != wf:
        raise ValueError("elm_nwbias: QP1 and QP2 must have the same finger width to share the tie")
    right = m2.boxes["S"].right + du(R.CNT_C)
    tap_y = max(wf, du(q2["w"] / q2["ng"])) + du(TAP_GAP)
    tap = draw_tap(layout, cell, "ntap", "hv", right / 1000, TAP_H, origin=(0, tap_y))
    t = tap.boxes["T"]
    for m in (m1, m2):  # drains up to the tie: NWB
        d = m.boxes["D"]
        box(cell, layout, "Metal1", db.Box(d.left, d.top - du(0.05), d.left + du(0.30), t.bottom + du(0.05)))
    nw = layer(layout, "NWell")
    well = cell.bbox_per_layer(nw)
    cell.shapes(nw).insert(well)  # one well: no notch between the devices' wells and the tie's
    # VDDIO: QP1's source bus to QP2's gate.
    s1, g2 = m1.boxes["S"], m2.boxes["G"]
    bridge = box(cell, layout, "Metal1", db.Box(s1.right - du(0.10), s1.bottom, g2.left + du(0.19), s1.top))
    # PAD: QP1's gate pad, extended down for a Via1, then Metal2 up and across to QP2's source bus.
    g1, s2 = m1.boxes["G"], m2.boxes["S"]
    box(cell, layout, "Metal1", db.Box(g1.left, du(-1.0), g1.right, g1.top))
    v = du(R.V1_A)
    vx = g1.left + (g1.width() - v) // 2
    box(cell, layout, "Via1", db.Box(vx, du(-0.90), vx + v, du(-0.90) + v))
    mid = wf // 2
    w2 = du(0.30)
    box(cell, layout, "Metal2", db.Box(vx - du(0.055), du(-0.95), vx + v + du(0.055), mid + w2 // 2))
    sx = s2.left + (s2.width() - w2) // 2
    pad_m2 = box(cell, layout, "Metal2", db.Box(vx - du(0.055), mid - w2 // 2, sx + w2, mid + w2 // 2))
    box(cell, layout, "Metal2", db.Box(sx, s2.bottom, sx + w2, mid + w2 // 2))
    vy = s2.bottom + (s2.height() - v) // 2
    box(cell, layout, "Via1", db.Box(sx + du(0.055), vy, sx + du(0.055) + v, vy + v))
    # The VDDIO guard ring, NW.b1 clear of the NWB well, in its own NWell.
    space = du(R.NW_B1) + du(R.NW_E1)
    inner = well.enlarged(space, space)
    ring = draw_ring(layout, cell, "ntap", "hv", inner.width() / 1000, inner.height() / 1000,
                     origin=(inner.left, inner.bottom))
    r = ring.boxes["T"]
    bx = bridge.left + (bridge.width() - w2) // 2
    box(cell, layout, "Metal2", db.Box(bx, r.bottom, bx + w2, bridge.top))
    by = bridge.bottom + (bridge.height() - v) // 2
    box(cell, layout, "Via1", db.Box(bx + du(0.055), by, bx + du(0.055) + v, by + v))
    ry = r.bottom + (r.height() - v) // 2
    box(cell, layout, "Via1", db.Box(bx + du(0.055), ry, bx + du(0.055) + v, ry + v))
    label(cell, layout, "Metal1", "NWB", t)
    label(cell, layout, "Metal2", "PAD", pad_m2)
    label(cell, layout, "Metal1", "VDDIO", db.Box(r.left, r.bottom, bx - du(0.3), r.top))
    return _finish(layout, cell)


# cell name -> drawing function; a cell of the plan that is not here is not drawn yet.
CIRCUIT_CELLS = {
    "elm_nwbias": nwbias,
}
