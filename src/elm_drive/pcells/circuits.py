"""Circuit PCells: the cells of the plan, drawn from the device PCells. Sizes come from the cell's
hand-written schematic in cells/, so the drawing and the specification share one set of numbers."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules as R
from ..paths import RootError
from .devices import Terminals, draw_mos, draw_rhigh, draw_ring, draw_rppd, draw_series, draw_stack, draw_tap
from .geometry import (WIRE, ParamError, pcell_width, box, cut_array, du, label, layer, pad_at, via_at, vias_across,
                       vias_along, wire_to)

# Spacings of the floor plan, in um, each larger than the rule it clears.
DEV_GAP = 1.20  # Activ to Activ of two pMOS side by side: room for the right one's gate contact
TAP_GAP = 0.70  # pMOS Activ top to the well tie's Activ: pSD.i1 (0.40) + pSD.d (0.18) and margin
TAP_H = 0.50  # well tie height


def _sizes(cell: str, path: str | Path | None = None) -> dict[str, dict]:
    from ..paths import schematic
    from ..schematic import device_sizes
    return device_sizes(path or schematic(cell), cell)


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


# ---- elm_ls12_33 ---------------------------------------------------------------------------------

TRACK_PITCH = 0.52  # 0.30 um tracks, M1.e apart
COLUMN_GAP = 0.45  # between the poly, Metal1 and via pads of neighbouring columns
RING = 0.36  # guard ring Activ width
RING_GAP = 0.30  # a guard ring's inner edge past what it encloses
LV_GAP = 0.70  # lv block to the VSSIO ring's Activ: NW.f1, and TGO.b past the ring's oxide
VSS_RAIL = 0.80  # the VSS rail past XIN's source bus
LOAD = ("XQD2A", "XQD2B", "XQD2C", "XQD2D", "XQD2E", "XQD2F")
LOAD_ROWS = 3
LOAD_ROW_SPACE = 0.22  # poly of one load row to the next: Gat.b with margin
JOINT = 0.26  # Metal1 width of the folds between load rows
TRACKS = ("A", "AB", "VDD", "LATB", "LAT")  # between the rings, bottom to top
FAR = 10 ** 9


@dataclass
class _Shape:
    terms: Terminals
    core: db.Box  # Activ, GatPoly, Metal1 and via pads
    psd: db.Box
    nwell: db.Box


@dataclass
class _Frame:
    tracks: dict[str, int]
    vssio: db.Box  # the VSSIO ring's lower side
    next_x: int  # right of the last column
    pmos_top: int
    well_bottom: int  # inner edge of the VDDIO ring's lower side
    lat_end: int
    vdd_x: int
    vdd_rail: db.Point


def _gate(t: Terminals) -> db.Point:
    return t.boxes["G"].center()


def _drain(t: Terminals) -> db.Point:
    d = t.boxes["D"]
    return db.Point(d.right - du(R.CNT_A) // 2, d.center().y)


def _extent(layout: db.Layout, cell: db.Cell, names: tuple[str, ...], window: db.Box) -> db.Box:
    found = db.Box()
    for name in names:
        found = found + (db.Region(cell.begin_shapes_rec(layer(layout, name))) & db.Region(window)).bbox()
    return found


def _device(sizes: dict[str, dict], name: str, model: str, owner: str = "elm_ls12_33") -> dict:
    if name not in sizes:
        raise ValueError(f"{owner}: the schematic has no {name} ({model})")
    size = sizes[name]
    if size["model"] != model:
        raise ValueError(f"{owner}: {name} is {size['model']} in the schematic; the layout draws {model}")
    if size["m"] != 1:
        raise ValueError(f"{owner}: {name} has m={size['m']}; the layout draws fingers (ng), not m")
    return size


def _mos(layout: db.Layout, cell: db.Cell, name: str, size: dict, origin=(0, 0), well=True,
         owner: str = "elm_ls12_33") -> Terminals:
    kind, mtype = size["model"].split("_")[1:]
    try:
        return draw_mos(layout, cell, kind, mtype, size["w"], size["l"], size["ng"], origin=origin, well=well)
    except ParamError as e:
        raise ParamError(f"{owner} {name}: {e}") from None


def _measure(name: str, size: dict, well: bool = True, owner: str = "elm_ls12_33") -> _Shape:
    """A device drawn at the origin of a scratch layout, for its extent before it is placed."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    cell = scratch.create_cell("scratch")
    terms = _mos(scratch, cell, name, size, well=well, owner=owner)
    core = pad_at(_gate(terms)) + pad_at(_drain(terms))
    for layer_name in ("Activ", "GatPoly", "Metal1"):
        core = core + cell.bbox_per_layer(layer(scratch, layer_name))
    return _Shape(terms, core, cell.bbox_per_layer(layer(scratch, "pSD")),
                  cell.bbox_per_layer(layer(scratch, "NWell")))


def _columns(shapes: dict[str, _Shape], columns: list[tuple[str, ...]],
             start: int | None) -> tuple[dict[str, int], int]:
    """x origin of every device, the drains of a column on one vertical, and the last column's right edge."""
    origins, right = {}, start
    for column in columns:
        reach_left = max(_drain(shapes[n].terms).x - shapes[n].core.left for n in column)
        reach_right = max(shapes[n].core.right - _drain(shapes[n].terms).x for n in column)
        x = reach_left if right is None else right + du(COLUMN_GAP) + reach_left
        for n in column:
            origins[n] = x - _drain(shapes[n].terms).x
        right = x + reach_right
    return origins, right


def _ring_side(inner: db.Box, side: str) -> db.Box:
    """Metal1 of the lower or upper side of a ring that draw_ring draws round inner."""
    rw = du(RING)
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)
    outer = inner.enlarged(rw, rw)
    if side == "bottom":
        return db.Box(outer.left + edge, outer.bottom + edge, outer.right - edge, inner.bottom - edge)
    return db.Box(outer.left + edge, inner.top + edge, outer.right - edge, outer.top - edge)


def _strap(cell: db.Cell, layout: db.Layout, bus: db.Box, rail: db.Box) -> None:
    """A source bus to the rail straight above or below it, at the bus's left end."""
    box(cell, layout, "Metal1", db.Box(bus.left, min(bus.bottom, rail.bottom), bus.left + du(WIRE),
                                       max(bus.top, rail.top)))


def level_shifter(layout: db.Layout, schematic: str | Path | None = None) -> db.Cell:
    """elm_ls12_33: the input inverter on VDD, the latch QN5, QN6, QP1, QP2 and the output inverters
    on VDDIO, the VDD detector and the reset QR1. Sizes come from the schematic (cells/ by default)."""
    name = "elm_ls12_33"
    cell = layout.create_cell(name)
    draw_level_shifter(layout, cell, _sizes(name, schematic))
    return _finish(layout, cell)


class LevelShifter(db.PCellDeclarationHelper):
    """elm_ls12_33 as level_shifter() draws it, sizes from cells/elm_ls12_33.spice."""

    def display_text_impl(self):
        return "LevelShifter elm_ls12_33"

    def produce_impl(self):
        draw_level_shifter(self.layout, self.cell, _sizes("elm_ls12_33"))
        _finish(self.layout, self.cell)


def draw_level_shifter(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict]) -> None:
    """hv nMOS in a VSSIO p+ ring at the bottom, hv pMOS in one VDDIO well inside an n+ ring above,
    Metal1 tracks between the rings, and the lv inverter in a VDD well of its own at the lower left.
    Drains and gates reach the tracks on Metal2."""
    nmos = {n: _device(sizes, n, "sg13_hv_nmos") for n in ("XQN5", "XQN6", "XQN7", "XQN8")}
    pmos = {n: _device(sizes, n, "sg13_hv_pmos") for n in ("XQP1", "XQP2", "XQP7", "XQP8")}
    lv = {"XIP": _device(sizes, "XIP", "sg13_lv_pmos"), "XIN": _device(sizes, "XIN", "sg13_lv_nmos")}
    shapes = {n: _measure(n, s) for n, s in nmos.items()}
    shapes.update({n: _measure(n, s, well=False) for n, s in pmos.items()})
    shapes.update({n: _measure(n, s) for n, s in lv.items()})
    gap, wire, rw = du(RING_GAP), du(WIRE), du(RING)
    space = du(TRACK_PITCH) - wire
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)

    # The nMOS row is as tall as the tallest hv nMOS of the schematic, the detector's included, so
    # that rings and tracks stay where they are whether or not the detector is drawn.
    every_nmos = [_measure(n, s) for n, s in sizes.items() if s["model"] == "sg13_hv_nmos"]
    n_bottom = min(s.core.bottom for s in every_nmos)
    n_top = max(s.core.top for s in every_nmos)

    # place columns: QN5 under QP1 (LATB), QN6 under QP2 (LAT), QN7 under QP7 (Y), QN8 under QP8 (YB)
    columns = [("XQN5", "XQP1"), ("XQN6", "XQP2"), ("XQN7", "XQP7"), ("XQN8", "XQP8")]
    xs, right = _columns(shapes, columns, None)
    p_inner = db.Box(min(xs[n] + shapes[n].core.left for n in nmos) - gap, n_bottom - gap, right, n_top + gap)
    vssio = _ring_side(p_inner, "bottom")

    # stack tracks over the VSSIO ring, then the VDDIO ring and the pMOS row
    first = p_inner.top + rw - edge + space + wire // 2
    tracks = {t: first + i * du(TRACK_PITCH) for i, t in enumerate(TRACKS)}
    well_bottom = tracks[TRACKS[-1]] + wire // 2 + space - edge + rw
    vddio = _ring_side(db.Box(0, well_bottom, 1, well_bottom + 1), "bottom")
    y_p = well_bottom + gap - min(shapes[n].psd.bottom for n in pmos)

    # draw the hv rows
    placed: dict[str, Terminals] = {}
    for n in nmos:
        placed[n] = _mos(layout, cell, n, nmos[n], origin=(xs[n], 0))
        _strap(cell, layout, placed[n].boxes["S"], vssio)
    for n in pmos:
        placed[n] = _mos(layout, cell, n, pmos[n], origin=(xs[n], y_p), well=False)
        _strap(cell, layout, placed[n].boxes["S"], vddio)
    for t in placed.values():
        via_at(cell, layout, _gate(t))
        via_at(cell, layout, _drain(t))

    # place the lv block: XIP over its VDD tie, XIN above it, left of the VSSIO ring
    ip, in_ = shapes["XIP"], shapes["XIN"]
    y_n = max(ip.core.top + du(R.M1_B) - in_.core.bottom, ip.nwell.top + du(R.NW_D))
    vss_right = in_.terms.boxes["S"].right + du(VSS_RAIL)
    lv_x = p_inner.left - rw - du(LV_GAP) - max(ip.nwell.right, vss_right, in_.core.right)
    lv_y = tracks["A"] - wire // 2 - space - in_.core.top - y_n
    xip = _mos(layout, cell, "XIP", lv["XIP"], origin=(lv_x, lv_y))
    xin = _mos(layout, cell, "XIN", lv["XIN"], origin=(lv_x, lv_y + y_n))
    for t in (xip, xin):
        via_at(cell, layout, _gate(t))
        via_at(cell, layout, _drain(t))

    # draw the VDD tie under XIP, in one well with it
    a_x = _gate(xip).x
    vdd_x = a_x - du(TRACK_PITCH)
    tie_top = min(lv_y + ip.psd.bottom - du(R.PSD_D), lv_y + ip.core.bottom - du(R.M1_B) + edge)
    tie = draw_tap(layout, cell, "ntap", "lv", (lv_x + ip.core.right - vdd_x + wire) / 1000, RING,
                   origin=(vdd_x - wire, tie_top - rw))
    rail = tie.boxes["T"]
    nw = layer(layout, "NWell")
    cell.shapes(nw).insert(cell.bbox_per_layer(nw))
    _strap(cell, layout, xip.boxes["S"], rail)

    # wire A, AB and the VSS rail
    a_wire = wire_to(cell, layout, "Metal2", _gate(xip), db.Point(a_x, tracks["A"]))
    ab = _drain(xin)
    box(cell, layout, "Metal2", pad_at(_drain(xip)) + pad_at(ab))
    wire_to(cell, layout, "Metal2", ab, db.Point(ab.x, tracks["AB"]))
    bus = xin.boxes["S"]
    vss = box(cell, layout, "Metal1", db.Box(bus.right - du(R.M1_C1), bus.bottom, lv_x + vss_right, bus.top))

    # drop the gates onto their tracks and join each column's drains
    taps = {"A": [a_x], "AB": [ab.x], "LATB": [_drain(placed["XQN5"]).x], "LAT": [_drain(placed["XQN6"]).x]}
    gate_nets = {"XQN5": "A", "XQN6": "AB", "XQP2": "LATB", "XQN7": "LATB", "XQP7": "LATB",
                 "XQP1": "LAT", "XQN8": "LAT", "XQP8": "LAT"}
    for n, net in gate_nets.items():
        g = _gate(placed[n])
        wire_to(cell, layout, "Metal2", g, db.Point(g.x, tracks[net]))
        taps[net].append(g.x)
    for net, points in taps.items():
        wire_to(cell, layout, "Metal1", db.Point(min(points), tracks[net]), db.Point(max(points), tracks[net]))
        for x in points:
            via_at(cell, layout, db.Point(x, tracks[net]))
    drains = {p: wire_to(cell, layout, "Metal2", _drain(placed[n]), _drain(placed[p])) for n, p in columns}

    frame = _Frame(tracks, vssio, right, max(placed[n].boxes["D"].top for n in pmos), well_bottom,
                   max(taps["LAT"]), vdd_x, db.Point(vdd_x, rail.center().y))
    _detector(layout, cell, sizes, frame)

    # draw the VSSIO ring round the hv nMOS
    reach = _extent(layout, cell, ("Activ", "GatPoly", "Metal1"), db.Box(p_inner.left + gap, n_bottom, FAR, n_top))
    p_inner = db.Box(p_inner.left, p_inner.bottom, reach.right + gap, p_inner.top)
    ring = draw_ring(layout, cell, "ptap", "hv", p_inner.width() / 1000, p_inner.height() / 1000, RING,
                     origin=(p_inner.left, p_inner.bottom))

    # draw the VDDIO ring round the hv pMOS, with one NWell and one pSD
    window = db.Box(-FAR, well_bottom, FAR, FAR)
    reach = _extent(layout, cell, ("Activ", "GatPoly", "pSD"), window)
    n_inner = db.Box(reach.left - gap, well_bottom, reach.right + gap, reach.top + gap)
    box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), window))
    draw_ring(layout, cell, "ntap", "hv", n_inner.width() / 1000, n_inner.height() / 1000, RING,
              origin=(n_inner.left, n_inner.bottom))
    box(cell, layout, "NWell", n_inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1)))

    # label the ports
    label(cell, layout, "Metal2", "A", db.Box(a_wire.left, _gate(xip).y, a_wire.right, _gate(xin).y))
    for port, column in (("Y", "XQP7"), ("YB", "XQP8")):
        line = drains[column]
        label(cell, layout, "Metal2", port, db.Box(line.left, tracks["A"], line.right, tracks["LAT"]))
    label(cell, layout, "Metal1", "VDD", rail)
    label(cell, layout, "Metal1", "VSS", vss)
    label(cell, layout, "Metal1", "VDDIO", _ring_side(n_inner, "top"))
    label(cell, layout, "Metal1", "VSSIO", ring.boxes["T"])


def _detector(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], frame: _Frame) -> None:
    """The VDD detector and the reset, in one call: QD1 and QR1 right of the nMOS columns, and the
    load XQD2A..F folded in rows over the pMOS row."""
    qd1 = _device(sizes, "XQD1", "sg13_hv_nmos")
    qr1 = _device(sizes, "XQR1", "sg13_hv_nmos")
    load = [_device(sizes, n, "sg13_hv_pmos") for n in LOAD]
    if len({(s["w"], s["l"], s["ng"]) for s in load}) != 1 or load[0]["ng"] != 1:
        raise ValueError("elm_ls12_33: XQD2A..F must share one w and l with ng=1, to sit on one strip")
    w, l = load[0]["w"], load[0]["l"]
    per_row = len(LOAD) // LOAD_ROWS
    wire, joint = du(WIRE), du(JOINT)

    # place QD1 and QR1 on the nMOS row
    shapes = {"XQD1": _measure("XQD1", qd1), "XQR1": _measure("XQR1", qr1)}
    xs, _ = _columns(shapes, [("XQD1",), ("XQR1",)], frame.next_x)
    d1 = _mos(layout, cell, "XQD1", qd1, origin=(xs["XQD1"], 0))
    r1 = _mos(layout, cell, "XQR1", qr1, origin=(xs["XQR1"], 0))
    for t in (d1, r1):
        _strap(cell, layout, t.boxes["S"], frame.vssio)
        via_at(cell, layout, _drain(t))
    via_at(cell, layout, _gate(d1))

    # join DET on Metal1, QD1's drain bus across and down to QR1's gate pad
    det, reset = _drain(d1), _gate(r1)
    bus = d1.boxes["D"]
    box(cell, layout, "Metal1", db.Box(det.x - wire // 2, bus.bottom, reset.x + wire // 2, bus.top))
    box(cell, layout, "Metal1", db.Box(reset.x - wire // 2, r1.boxes["G"].bottom, reset.x + wire // 2, bus.top))

    # take QR1's drain up to the LAT track
    lat = db.Point(_drain(r1).x, frame.tracks["LAT"])
    wire_to(cell, layout, "Metal1", db.Point(frame.lat_end, lat.y), lat)
    via_at(cell, layout, lat)
    wire_to(cell, layout, "Metal2", _drain(r1), lat)

    # place the load rows over the pMOS row, flush with QR1, gate contacts over QD1's gate
    scratch = db.Layout()
    scratch.dbu = 0.001
    probe_cell = scratch.create_cell("scratch")
    try:
        probe = draw_series(scratch, probe_cell, "hv", "pmos", w, l, per_row, well=False)
    except ParamError as e:
        raise ParamError(f"elm_ls12_33 XQD2A..F: {e}") from None
    x0 = _drain(r1).x - probe.boxes["D"].center().x
    pitch = probe_cell.bbox_per_layer(layer(scratch, "GatPoly")).height() + du(LOAD_ROW_SPACE)
    y0 = frame.pmos_top + du(R.M1_B) - probe.boxes["G"].bottom
    rows = [draw_series(layout, cell, "hv", "pmos", w, l, per_row, origin=(x0, y0 + i * pitch),
                        gate_at=(_gate(d1).x - x0) / 1000, well=False) for i in range(LOAD_ROWS)]

    # fold the rows: left ends join rows 0 and 1, right ends rows 1 and 2
    for i in range(LOAD_ROWS - 1):
        side = "S" if i % 2 == 0 else "D"
        low, high = rows[i].boxes[side], rows[i + 1].boxes[side]
        x = low.left if side == "S" else low.right - joint
        box(cell, layout, "Metal1", db.Box(x, low.bottom, x + joint, high.top))
    free = "S" if LOAD_ROWS % 2 == 1 else "D"

    # take DET up to the first row and VDD up to every row's gates
    first = rows[0].boxes["D"].center()
    via_at(cell, layout, first)
    wire_to(cell, layout, "Metal2", det, db.Point(det.x, first.y))
    wire_to(cell, layout, "Metal2", db.Point(det.x, first.y), first)
    for row in rows:
        via_at(cell, layout, row.boxes["G"].center())
    wire_to(cell, layout, "Metal2", _gate(d1), rows[-1].boxes["G"].center())

    # bring VDD from the lv tie along its track
    vdd = frame.tracks["VDD"]
    for x in (frame.vdd_x, _gate(d1).x):
        via_at(cell, layout, db.Point(x, vdd))
    wire_to(cell, layout, "Metal1", db.Point(frame.vdd_x, vdd), db.Point(_gate(d1).x, vdd))
    via_at(cell, layout, frame.vdd_rail)
    wire_to(cell, layout, "Metal2", frame.vdd_rail, db.Point(frame.vdd_x, vdd))

    # take the last row's free end up into the VDDIO ring, whose inner edge clears the rows by RING_GAP
    window = db.Box(-FAR, frame.well_bottom, FAR, FAR)
    top = _extent(layout, cell, ("Activ", "GatPoly", "pSD"), window).top + du(RING_GAP)
    end = rows[-1].boxes[free]
    x = end.left if free == "S" else end.right - joint
    box(cell, layout, "Metal1", db.Box(x, end.bottom, x + joint, top + du(RING) // 2))


# ---- elm_pd2dio_x8 -------------------------------------------------------------------------------

PULLDOWN = "elm_pd2dio_x8"

# The kit's range for sg13_hv_nmos (nmosHV_minW, nmosHV_maxW and nmosHV_maxNG of its PCell library).
HV_NMOS_W_MIN = 0.30
HV_NMOS_FINGER_MAX = 10.0
HV_NMOS_NG_MAX = 100

# The PAD and VSSIO straps each stack Metal1 and Metal2 and carry the whole DC sink current IOL
# along their length, wherever the slice takes it off, at the kit's maximum current densities
# (SG13G2 Process Specification, 2.15: JMAXM1 1 mA/um, JMAXM2 2 mA/um, 11 years at 105 C). The
# 100 to 200 mA of an edge last nanoseconds, and the kit gives no limit for them. The same rule
# holds for QN1's columns. Its 52 fingers of 5 um share IOL, so each drain column and each inner
# source column carries 32 mA / 26 = 1.23 mA. Over the Activ, a column's Metal1 (0.50 um) and
# Metal2 (0.56 um) carry 0.50 + 1.12 = 1.62 mA. Past the Activ, Metal2 goes on alone to its strap,
# so it widens there to 0.62 um (1.24 mA).
IOL_MA = 32.0
JMAX_M1 = 1.0
JMAX_M2 = 2.0
STRAP = math.ceil(IOL_MA / (JMAX_M1 + JMAX_M2) / R.GRID - 1e-9) * R.GRID  # 10.67 um

WIDE_SPACE = 0.60  # M1.f and Mn.f: space to a line over 10 um wide along more than 10 um
COLUMN_M1 = 0.50  # Metal1 over each source and drain column of QN1 and QN2
COLUMN_M2 = 0.56  # Metal2 over the same columns, Mn.e apart
COLUMN_STUB = 0.62  # Metal2 from the Activ's edge to the strap: Mn.e from the next column where they meet
OUTPUT_GAP = 0.60  # Activ of QN1 to Activ of QN2
GATE_REACH = 0.95  # an output gate's via past the end of its Activ: the gate wire clears the VSSIO strap by Mn.f
RAIL_GAP = 0.20  # the PAD rail in the NWB well: past the ring's Metal1 and under the gate pads
WELL_SPACE = 2 * (RING_GAP + RING + R.NW_E1) + R.NW_B1 + 0.10  # pSD of one well's pMOS to the other's
INVERTERS = ("XI3", "XI1", "XI2", "XI4", "XI5", "XI6", "XI7")  # left to right, I3 beside QN1's gate wire
NWB_COLUMNS = (("XQN10",), ("XQN9", "XQP9"), ("XQN5", "XQP1"), ("XQN6", "XQP2"), ("XQN4",))
NWB_PMOS = ("XQP9", "XQP1", "XQP2")
RES_GAP = 0.45  # R1's implant to the nMOS and to the logic ring: EXTB.c past the ring's pSD, with margin
TRACK_NETS = ("DN", "node1b", "gate1", "gate1r", "node1", "node3", "node3a", "node3b", "node3c", "node4", "node8")


class WidthError(ParamError):
    """A PullDown2 parameter that is no width of the kit's sg13_hv_nmos, or no stage count it has."""


def pulldown_width(name: str, value) -> float:
    """A width in um from a SPICE string ("200u", "0.2m", "2e-4", in metres) or a plain number in um."""
    um = pcell_width("PullDown2", name, value, WidthError, ("200u", "0.2m", "2e-4"))
    if not math.isfinite(um) or um < HV_NMOS_W_MIN - 1e-9 or um > HV_NMOS_FINGER_MAX * HV_NMOS_NG_MAX + 1e-9:
        raise WidthError(f"PullDown2 {name}={value!r} is {um:.10g} um, outside sg13_hv_nmos's {HV_NMOS_W_MIN:g} to "
                         f"{HV_NMOS_FINGER_MAX * HV_NMOS_NG_MAX:g} um")
    return round(um, 6)


def pulldown_stages(value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, str)) or str(value).strip() != "2":
        raise WidthError(f"PullDown2 stages={value!r}: this cell has exactly 2 stages (QN1 and QN2)")
    return 2


def _fingers(name: str, width: float, finger: float) -> int:
    """The fewest fingers, each no wider than finger um and on the kit's grid, that make width um."""
    total, widest, grid = round(width * 1000), round(finger * 1000), round(R.GRID * 1000)
    for ng in range(max(1, -(-total // widest)), HV_NMOS_NG_MAX + 1):
        if total % ng == 0 and (total // ng) % grid == 0 and total // ng >= round(HV_NMOS_W_MIN * 1000):
            return ng
    raise WidthError(f"PullDown2 {name}={width:g} um does not split into at most {HV_NMOS_NG_MAX} fingers of "
                     f"{finger:g} um or less on the kit's {R.GRID * 1000:g} nm grid")


def pulldown_sizes(w_cs=None, w_dio=None, stages=2, schematic: str | Path | None = None) -> dict[str, dict]:
    """The schematic's sizes, with QN1 and QN2 at the widths given. Their finger counts follow the
    widths, each finger no wider than the schematic's own finger of that device."""
    pulldown_stages(stages)
    from ..paths import schematic as schematic_path
    from ..schematic import device_sizes
    path = schematic or schematic_path(PULLDOWN)
    own = device_sizes(path, PULLDOWN)
    given = {key: pulldown_width(key, value) for key, value in (("w_cs", w_cs), ("w_dio", w_dio))
             if value is not None}
    if not given:
        return own
    sizes = device_sizes(path, PULLDOWN, {key: um * 1e-6 for key, um in given.items()})
    for device, key in (("XQN1", "w_cs"), ("XQN2", "w_dio")):
        size = _device(sizes, device, "sg13_hv_nmos", PULLDOWN)
        size["ng"] = _fingers(key, size["w"], min(own[device]["w"] / own[device]["ng"], HV_NMOS_FINGER_MAX))
    return sizes


@dataclass
class _Part:
    scratch: db.Layout
    cell: db.Cell
    terms: Terminals
    act: db.Box
    columns: list[tuple[int, str]]  # x of each contact column and its terminal, S or D


@dataclass
class _PullDownFrame:
    tracks: dict[str, int]
    ends: dict[str, int]  # an x that each track already reaches
    rail: db.Box  # the PAD rail in the NWB well
    qp2: tuple[int, int]  # where QP2 goes


def _part(name: str, size: dict) -> _Part:
    scratch = db.Layout()
    scratch.dbu = 0.001
    part = scratch.create_cell("part")
    terms = _mos(scratch, part, name, size, owner=PULLDOWN)
    act = part.bbox_per_layer(layer(scratch, "Activ"))
    xs = sorted({c.bbox().center().x for c in part.shapes(layer(scratch, "Cont")).each()
                 if act.contains(c.bbox().center())})
    return _Part(scratch, part, terms, act, [(x, "S" if j % 2 == 0 else "D") for j, x in enumerate(xs)])


# poly resistors that R1 may be, by the kit's device name
RESISTORS = {"rppd": draw_rppd, "rhigh": draw_rhigh}


def _resistor_part(name: str, size: dict) -> _Part:
    scratch = db.Layout()
    scratch.dbu = 0.001
    part = scratch.create_cell("part")
    try:
        terms = RESISTORS[size["model"]](scratch, part, size["w"], size["l"])
    except ParamError as e:
        raise ParamError(f"{PULLDOWN} {name}: {e}") from None
    return _Part(scratch, part, terms, terms.bbox, [])


def _place(layout: db.Layout, cell: db.Cell, part: _Part, trans: db.Trans) -> _Part:
    for index in part.scratch.layer_indexes():
        cell.shapes(layout.layer(part.scratch.get_info(index))).insert(part.cell.shapes(index), trans)
    terms = Terminals({k: b.transformed(trans) for k, b in part.terms.boxes.items()},
                      part.terms.bbox.transformed(trans))
    columns = [((trans * db.Point(x, 0)).x, kind) for x, kind in part.columns]
    return _Part(part.scratch, cell, terms, part.act.transformed(trans), columns)


def _gate_via(cell: db.Cell, layout: db.Layout, part: _Part, side: int) -> db.Point:
    """A via GATE_REACH past the end of Activ on side -1 (left) or 1 (right), on a Metal1 arm from the gate pad."""
    g = part.terms.boxes["G"]
    x = part.act.left - du(GATE_REACH) if side < 0 else part.act.right + du(GATE_REACH)
    p = db.Point(x, g.center().y)
    half = du(WIRE) // 2
    box(cell, layout, "Metal1", db.Box(min(x - half, g.center().x), p.y - half, max(x + half, g.center().x),
                                       p.y + half))
    via_at(cell, layout, p)
    return p


def pulldown2(layout: db.Layout, w_cs=None, w_dio=None, stages=2, name: str = PULLDOWN) -> db.Cell:
    """elm_pd2dio_x8 at the schematic's sizes, or with QN1 and QN2 at the widths given."""
    sizes = pulldown_sizes(w_cs, w_dio, stages)
    cell = layout.create_cell(name)
    draw_pulldown2(layout, cell, sizes)
    return _finish(layout, cell)


class PullDown2(db.PCellDeclarationHelper):
    """elm_pd2dio_x8 with QN1 and QN2 at the widths given, every other size from the schematic."""

    def __init__(self):
        super().__init__()
        # The library also loads outside the project, where the schematic is not at hand.
        try:
            own = pulldown_sizes()
            cs, dio = f"{own['XQN1']['w']:g}u", f"{own['XQN2']['w']:g}u"
        except (RootError, OSError, ValueError):
            cs, dio = "", ""
        self.param("w_cs", self.TypeString, "QN1 width (SPICE, e.g. 200u)", default=cs)
        self.param("w_dio", self.TypeString, "QN2 width (SPICE, e.g. 120u)", default=dio)
        self.param("stages", self.TypeString, "stages", default="2")

    def display_text_impl(self):
        return f"PullDown2 w_cs={self.w_cs} w_dio={self.w_dio}"

    def produce_impl(self):
        draw_pulldown2(self.layout, self.cell, pulldown_sizes(self.w_cs, self.w_dio, self.stages))
        _finish(self.layout, self.cell)


def draw_pulldown2(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict]) -> None:
    """QN1 and QN2 in a VSSIO ring between the PAD strap (bottom) and the VSSIO strap; the other
    nMOS and R1 in a second VSSIO ring above; Metal1 tracks; the inverters' pMOS in a VDDIO well
    and QP1, QP9 (and QP2) in the NWB well, each well in its own n+ ring."""
    wire, rw, gap = du(WIRE), du(RING), du(RING_GAP)
    half = wire // 2
    space = du(TRACK_PITCH) - wire
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)  # ring Activ edge to its Metal1
    wide = du(WIDE_SPACE)

    # check the devices and their nets
    nmos = [f"{i}N" for i in INVERTERS] + [n for column in NWB_COLUMNS for n in column if "QN" in n]
    pmos = [f"{i}P" for i in INVERTERS] + [n for n in NWB_PMOS if n != "XQP2"]
    devices = {n: _device(sizes, n, "sg13_hv_nmos", PULLDOWN) for n in nmos}
    devices.update({n: _device(sizes, n, "sg13_hv_pmos", PULLDOWN) for n in pmos})
    for n, size in devices.items():
        body = "NWB" if n in NWB_PMOS else "VDDIO" if n.endswith("P") else "VSSIO"
        if size["nodes"][3] != body:
            raise ValueError(f"{PULLDOWN}: {n}'s body is {size['nodes'][3]}; the layout puts it on {body}")
    model = sizes["XR1"]["model"] if "XR1" in sizes else "rhigh"
    if model not in RESISTORS:
        raise ValueError(f"{PULLDOWN}: XR1 must be one of {', '.join(RESISTORS)}; the schematic has {model}")
    resistor = _device(sizes, "XR1", model, PULLDOWN)
    if resistor["nodes"][2] != "VSSIO":
        raise ValueError(f"{PULLDOWN}: XR1's substrate is {resistor['nodes'][2]}; the layout puts it on VSSIO")

    # draw QN1 turned over (gate at the upper left) and QN2 turned round (gate at the upper right)
    for n in ("XQN1", "XQN2"):
        finger = sizes[n]["w"] / sizes[n]["ng"]
        if finger > HV_NMOS_FINGER_MAX + 1e-9:
            raise ValueError(f"{PULLDOWN}: {n}'s fingers are {finger:g} um, over the kit's {HV_NMOS_FINGER_MAX:g} um")
    parts = [_part(n, _device(sizes, n, "sg13_hv_nmos", PULLDOWN)) for n in ("XQN1", "XQN2")]
    a1, a2 = parts[0].act, parts[1].act
    x2 = a1.width() + du(OUTPUT_GAP)
    qn1 = _place(layout, cell, parts[0], db.Trans(db.Trans.M0, 0, a1.height()))
    qn2 = _place(layout, cell, parts[1], db.Trans(db.Trans.R180, x2 + a2.width(), a2.height()))
    m1_half, m2_half, stub_half = du(COLUMN_M1) // 2, du(COLUMN_M2) // 2, du(COLUMN_STUB) // 2
    for q in (qn1, qn2):
        for x, _ in q.columns:
            box(cell, layout, "Metal1", db.Box(x - m1_half, q.act.bottom, x + m1_half, q.act.top))
            vias_along(cell, layout, x, q.act.bottom, q.act.top)
    g1 = _gate_via(cell, layout, qn1, -1)
    g2 = _gate_via(cell, layout, qn2, 1)

    # draw the output ring, the PAD strap under it and the VSSIO strap over it
    out_inner = _extent(layout, cell, ("Activ", "GatPoly", "Metal1", "Metal2"), db.Box(-FAR, -FAR, FAR, FAR))
    out_inner = out_inner.enlarged(gap, gap)
    out_ring = draw_ring(layout, cell, "ptap", "hv", out_inner.width() / 1000, out_inner.height() / 1000, RING,
                         origin=(out_inner.left, out_inner.bottom))
    sources = [x for q in (qn1, qn2) for x, kind in q.columns if kind == "S"]
    vss_left, vss_right = min(sources) - stub_half, max(sources) + stub_half
    vss_bottom = out_inner.top + rw - edge + wide
    vss = draw_stack(layout, cell, "Metal1", "Metal2", (vss_right - vss_left) / 1000, STRAP,
                     origin=(vss_left, vss_bottom)).boxes["Metal2"]
    logic_bottom = vss.top + wide + rw - edge  # inner edge of the logic ring's lower side
    vss_m2 = box(cell, layout, "Metal2", db.Box(vss_left, out_inner.top + edge, vss_right, logic_bottom - edge))
    vias_across(cell, layout, vss_left, vss_right, out_inner.top + rw // 2)
    vias_across(cell, layout, vss_left, vss_right, logic_bottom - rw // 2)

    # place the logic: inverter columns, then the NWB columns a well's space further right
    shapes = {n: _measure(n, s, well=not n.endswith("P"), owner=PULLDOWN) for n, s in devices.items()}
    if "XQP2" in sizes:
        shapes["XQP2"] = _measure("XQP2", _device(sizes, "XQP2", "sg13_hv_pmos", PULLDOWN), well=False,
                                  owner=PULLDOWN)
    left_columns = [(f"{i}N", f"{i}P") for i in INVERTERS]
    right_columns = [tuple(n for n in column if n in shapes) for column in NWB_COLUMNS]
    xs, right = _columns(shapes, left_columns, None)
    more, _ = _columns(shapes, right_columns, right)
    vddio_psd = max(xs[n] + shapes[n].psd.right for _, n in left_columns)
    nwb_psd = min(more[n] + shapes[n].psd.left for n in NWB_PMOS if n in shapes)
    shift = max(0, vddio_psd + du(WELL_SPACE) - nwb_psd)
    xs.update({n: x + shift for n, x in more.items()})
    first = min(xs[n] + shapes[n].core.left for column in left_columns + right_columns for n in column)
    move = g1.x + half + du(COLUMN_GAP) - first
    xs = {n: x + move for n, x in xs.items()}
    vddio_psd += move

    # draw the logic nMOS
    n_low = min(shapes[n].core.bottom for n in nmos)
    y_n = logic_bottom + gap - n_low
    placed = {n: _mos(layout, cell, n, devices[n], origin=(xs[n], y_n), owner=PULLDOWN) for n in nmos}
    taps: dict[str, list[db.Point]] = {net: [] for net in TRACK_NETS}
    below: list[tuple[str, db.Point]] = []  # terminals under the tracks
    above: list[tuple[str, db.Point]] = []  # terminals over them
    stub = None
    for n in nmos:
        t = placed[n]
        drain, gate_net, source = devices[n]["nodes"][:3]
        if source == "VSSIO":
            _strap(cell, layout, t.boxes["S"], db.Box(0, logic_bottom - rw + edge, 1, logic_bottom - edge))
        elif drain == "PAD":
            drain, stub = source, t.boxes["S"]  # the S bus takes PAD, the D bus the other net
        else:
            raise ValueError(f"{PULLDOWN}: {n} has neither VSSIO nor PAD on a source or drain")
        below += [(gate_net, _gate(t)), (drain, _drain(t))]

    if stub is None:
        raise ValueError(f"{PULLDOWN}: no nMOS of the schematic has PAD on its drain (QN4)")

    # lay R1 along the logic row, right of the nMOS and clear of QN4's PAD stub
    logic_right = max(xs[n] + shapes[n].core.right for column in right_columns for n in column)
    r1 = _resistor_part("XR1", resistor)
    turn = db.Trans(db.Trans.R270, 0, 0)
    lying = r1.act.transformed(turn)
    foot = r1.terms.boxes["A"].transformed(turn).bottom - lying.bottom
    r1_y = max(logic_bottom + du(RES_GAP), stub.top + du(R.M1_B) - foot)
    r1_x = logic_right + du(RES_GAP)
    r1 = _place(layout, cell, r1, db.Trans(db.Trans.R270, r1_x - lying.left, r1_y - lying.bottom))
    ends = (r1.terms.boxes["A"].center(), r1.terms.boxes["B"].center())
    below += list(zip(resistor["nodes"][:2], ends))

    # take the right channel past every nMOS, R1 and QN2's gate: node 4 first, then PAD
    x_n4 = max(r1.act.right + du(COLUMN_GAP) + half, g2.x)
    x_pad = x_n4 + du(TRACK_PITCH)
    box(cell, layout, "Metal1", db.Box(stub.right - du(R.M1_C1), stub.bottom, x_pad + half, stub.top))
    via_at(cell, layout, db.Point(x_pad, stub.center().y))

    # stack the tracks over the logic ring, then the wells
    n_top = max(placed[n].bbox.top for n in nmos)
    n_top = max(n_top, max(pad_at(p).top for _, p in below))
    logic_top = max(n_top + gap, r1.act.top + du(RES_GAP))
    first_track = logic_top + rw - edge + space + half
    tracks = {net: first_track + i * du(TRACK_PITCH) for i, net in enumerate(TRACK_NETS)}
    well_bottom = tracks[TRACK_NETS[-1]] + half + space - edge + rw

    # draw the inverters' pMOS over their nMOS, sources down to the VDDIO ring
    vddio_side = db.Box(0, well_bottom - rw + edge, 1, well_bottom - edge)
    y_p = well_bottom + gap - min(shapes[p].psd.bottom for _, p in left_columns)
    for _, p in left_columns:
        placed[p] = _mos(layout, cell, p, devices[p], origin=(xs[p], y_p), well=False, owner=PULLDOWN)
        _strap(cell, layout, placed[p].boxes["S"], vddio_side)
        if devices[p]["nodes"][2] != "VDDIO":
            raise ValueError(f"{PULLDOWN}: {p}'s source is {devices[p]['nodes'][2]}, not VDDIO")
        above += [(devices[p]["nodes"][1], _gate(placed[p])), (devices[p]["nodes"][0], _drain(placed[p]))]

    # draw QP9 and QP1 in the NWB well over the PAD rail, sources down to the rail
    rail_bottom = well_bottom - edge + du(R.M1_B)
    rail = db.Box(xs["XQP9"] + shapes["XQP9"].terms.boxes["S"].left, rail_bottom, x_pad + half, rail_bottom + wire)
    box(cell, layout, "Metal1", rail)
    via_at(cell, layout, db.Point(x_pad, rail.center().y))
    nwb = [n for n in NWB_PMOS if n in shapes]
    y_q = max(rail.top + du(RAIL_GAP) - min(shapes[n].terms.boxes["G"].bottom for n in nwb),
              well_bottom + gap - min(shapes[n].psd.bottom for n in nwb))
    if devices["XQP9"]["nodes"][1] != "VDDIO":
        raise ValueError(f"{PULLDOWN}: XQP9's gate is {devices['XQP9']['nodes'][1]}; the layout ties it to VDDIO")
    for p in ("XQP9", "XQP1"):
        placed[p] = _mos(layout, cell, p, devices[p], origin=(xs[p], y_q), well=False, owner=PULLDOWN)
        drain, gate_net, source = devices[p]["nodes"][:3]
        if source != "PAD":
            raise ValueError(f"{PULLDOWN}: {p}'s source is {source}, not PAD")
        _strap(cell, layout, placed[p].boxes["S"], rail)
        above.append((drain, _drain(placed[p])))
        if p != "XQP9":
            above.append((gate_net, _gate(placed[p])))

    # drop every terminal onto its track, one Metal2 wire for a column's joined drains
    for net, point in below + above:
        if net not in taps:
            raise ValueError(f"{PULLDOWN}: the layout has no track for net {net}")
        via_at(cell, layout, point)
        on_track = db.Point(point.x, tracks[net])
        wire_to(cell, layout, "Metal2", point, on_track)
        taps[net].append(on_track)

    # bring gate1 and node 4 from QN1 and QN2 up their channels
    taps["gate1"].append(db.Point(g1.x, tracks["gate1"]))
    wire_to(cell, layout, "Metal2", g1, taps["gate1"][-1])
    corner = db.Point(x_n4, g2.y)
    wire_to(cell, layout, "Metal2", g2, corner)
    taps["node4"].append(db.Point(x_n4, tracks["node4"]))
    wire_to(cell, layout, "Metal2", corner, taps["node4"][-1])

    # draw the tracks; DN reaches past the gate1 wire, for a via from outside
    lines = {}
    for net, points in taps.items():
        xs_on = sorted({p.x for p in points})
        ends = xs_on + ([g1.x - du(TRACK_PITCH)] if net == "DN" else [])
        lines[net] = wire_to(cell, layout, "Metal1", db.Point(min(ends), tracks[net]), db.Point(max(ends), tracks[net]))
        for x in xs_on:
            via_at(cell, layout, db.Point(x, tracks[net]))

    # PAD from the strap below up to the rail
    pad_top = out_inner.bottom - rw + edge - wide
    wire_to(cell, layout, "Metal2", db.Point(x_pad, pad_top), db.Point(x_pad, rail.center().y))

    frame = _PullDownFrame(tracks, {net: taps[net][0].x for net in TRACK_NETS if taps[net]}, rail,
                           (xs.get("XQP2", 0), y_q))
    _qp2(layout, cell, sizes, frame)

    # draw the logic ring, from QN1's gate wire to past the PAD wire
    reach = _extent(layout, cell, ("Activ", "GatPoly", "Metal1"), db.Box(-FAR, logic_bottom, FAR, logic_top))
    logic_inner = db.Box(reach.left - gap, logic_bottom, max(reach.right, x_pad + half) + gap, logic_top)
    logic_ring = draw_ring(layout, cell, "ptap", "hv", logic_inner.width() / 1000, logic_inner.height() / 1000,
                           RING, origin=(logic_inner.left, logic_inner.bottom))

    # draw the VDDIO well and ring, then the NWB well and its tie ring, each with one pSD
    split = (vddio_psd + xs["XQP9"] + shapes["XQP9"].psd.left) // 2
    wells = {}
    for net, window in (("VDDIO", db.Box(-FAR, well_bottom, split, FAR)),
                        ("NWB", db.Box(split, well_bottom, FAR, FAR))):
        reach = _extent(layout, cell, ("Activ", "GatPoly", "pSD"), window)
        if net == "NWB":
            reach = reach + rail + pad_at(db.Point(x_pad, rail.center().y))
        inner = db.Box(reach.left - gap, well_bottom, reach.right + gap, reach.top + gap)
        box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), window))
        draw_ring(layout, cell, "ntap", "hv", inner.width() / 1000, inner.height() / 1000, RING,
                  origin=(inner.left, inner.bottom))
        box(cell, layout, "NWell", inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1)))
        wells[net] = inner

    # take QP9's gate left to the VDDIO ring
    g9 = _gate(placed["XQP9"])
    via_at(cell, layout, g9)
    ring_x = wells["VDDIO"].right + rw // 2
    wire_to(cell, layout, "Metal2", g9, db.Point(ring_x, g9.y))
    v = du(R.V1_A)
    box(cell, layout, "Via1", db.Box(ring_x - v // 2, g9.y - v // 2, ring_x + v // 2, g9.y + v // 2))

    # draw the PAD strap under the output ring, and every column's Metal2 over the Activ and on to its strap
    left = min(out_ring.bbox.left, logic_ring.bbox.left)
    pad = draw_stack(layout, cell, "Metal1", "Metal2", (x_pad + half - left) / 1000, STRAP,
                     origin=(left, pad_top - du(STRAP))).boxes["Metal2"]
    for q in (qn1, qn2):
        for x, kind in q.columns:
            box(cell, layout, "Metal2", db.Box(x - m2_half, q.act.bottom, x + m2_half, q.act.top))
            if kind == "S":
                box(cell, layout, "Metal2", db.Box(x - stub_half, q.act.top, x + stub_half, vss_m2.bottom + wire))
            else:
                box(cell, layout, "Metal2", db.Box(x - stub_half, pad.top - wire, x + stub_half, q.act.bottom))

    # one thick oxide over the whole cell: every device is hv
    box(cell, layout, "ThickGateOx", cell.bbox_per_layer(layer(layout, "ThickGateOx")))

    # label the ports, and node 4 as a plain text that names the net without making it a port
    label(cell, layout, "Metal2", "PAD", pad)
    label(cell, layout, "Metal2", "VSSIO", vss)
    label(cell, layout, "Metal1", "DN", lines["DN"])
    label(cell, layout, "Metal1", "VDDIO", _ring_side(wells["VDDIO"], "top"))
    label(cell, layout, "Metal1", "NWB", _ring_side(wells["NWB"], "top"))
    node4 = lines["node4"].center()
    cell.shapes(layer(layout, "Metal1")).insert(db.Text("node4", db.Trans(node4.x, node4.y)))


def _qp2(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], frame: _PullDownFrame) -> None:
    """QP2, which shorts node 4 to PAD at once, with its wiring: in the NWB well right of QP1."""
    size = _device(sizes, "XQP2", "sg13_hv_pmos", PULLDOWN)
    drain, gate_net, source = size["nodes"][:3]
    if source != "PAD" or size["nodes"][3] != "NWB":
        raise ValueError(f"{PULLDOWN}: XQP2 must have its source on PAD and its body on NWB")
    qp2 = _mos(layout, cell, "XQP2", size, origin=frame.qp2, well=False, owner=PULLDOWN)
    _strap(cell, layout, qp2.boxes["S"], frame.rail)
    for net, point in ((gate_net, _gate(qp2)), (drain, _drain(qp2))):
        if net not in frame.tracks:
            raise ValueError(f"{PULLDOWN}: the layout has no track for net {net}")
        on_track = db.Point(point.x, frame.tracks[net])
        via_at(cell, layout, point)
        wire_to(cell, layout, "Metal2", point, on_track)
        via_at(cell, layout, on_track)
        wire_to(cell, layout, "Metal1", on_track, db.Point(frame.ends[net], on_track.y))


# cell name -> drawing function; a cell of the plan that is not here is not drawn yet.
# pcells.pullup builds on this module and adds elm_pu3st_x8 when the package loads.
CIRCUIT_CELLS = {
    "elm_nwbias": nwbias,
    "elm_ls12_33": level_shifter,
    "elm_pd2dio_x8": pulldown2,
}
