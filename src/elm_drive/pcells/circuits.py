"""Circuit PCells: the cells of the plan, drawn from the device PCells. Sizes come from the cell's
hand-written schematic in cells/, so the drawing and the specification share one set of numbers."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules as R
from .devices import Terminals, draw_mos, draw_ring, draw_series, draw_tap
from .geometry import ParamError, box, du, label, layer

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

WIRE = 0.30  # Metal1 tracks, Metal2 wires and via pads: a Via1 inside with V1.c1 on every side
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


def _pad(p: db.Point) -> db.Box:
    half = du(WIRE) // 2
    return db.Box(p.x - half, p.y - half, p.x + half, p.y + half)


def _via(cell: db.Cell, layout: db.Layout, p: db.Point) -> None:
    half = du(R.V1_A) // 2
    box(cell, layout, "Via1", db.Box(p.x - half, p.y - half, p.x + half, p.y + half))
    box(cell, layout, "Metal1", _pad(p))
    box(cell, layout, "Metal2", _pad(p))


def _wire(cell: db.Cell, layout: db.Layout, metal: str, a: db.Point, b: db.Point) -> db.Box:
    half = du(WIRE) // 2
    return box(cell, layout, metal, db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half,
                                           max(a.x, b.x) + half, max(a.y, b.y) + half))


def _extent(layout: db.Layout, cell: db.Cell, names: tuple[str, ...], window: db.Box) -> db.Box:
    found = db.Box()
    for name in names:
        found = found + (db.Region(cell.begin_shapes_rec(layer(layout, name))) & db.Region(window)).bbox()
    return found


def _device(sizes: dict[str, dict], name: str, model: str) -> dict:
    if name not in sizes:
        raise ValueError(f"elm_ls12_33: the schematic has no {name} ({model})")
    size = sizes[name]
    if size["model"] != model:
        raise ValueError(f"elm_ls12_33: {name} is {size['model']} in the schematic; the layout draws {model}")
    if size["m"] != 1:
        raise ValueError(f"elm_ls12_33: {name} has m={size['m']}; the layout draws fingers (ng), not m")
    return size


def _mos(layout: db.Layout, cell: db.Cell, name: str, size: dict, origin=(0, 0), well=True) -> Terminals:
    kind, mtype = size["model"].split("_")[1:]
    try:
        return draw_mos(layout, cell, kind, mtype, size["w"], size["l"], size["ng"], origin=origin, well=well)
    except ParamError as e:
        raise ParamError(f"elm_ls12_33 {name}: {e}") from None


def _measure(name: str, size: dict, well: bool = True) -> _Shape:
    """A device drawn at the origin of a scratch layout, for its extent before it is placed."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    cell = scratch.create_cell("scratch")
    terms = _mos(scratch, cell, name, size, well=well)
    core = _pad(_gate(terms)) + _pad(_drain(terms))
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
        _via(cell, layout, _gate(t))
        _via(cell, layout, _drain(t))

    # place the lv block: XIP over its VDD tie, XIN above it, left of the VSSIO ring
    ip, in_ = shapes["XIP"], shapes["XIN"]
    y_n = max(ip.core.top + du(R.M1_B) - in_.core.bottom, ip.nwell.top + du(R.NW_D))
    vss_right = in_.terms.boxes["S"].right + du(VSS_RAIL)
    lv_x = p_inner.left - rw - du(LV_GAP) - max(ip.nwell.right, vss_right, in_.core.right)
    lv_y = tracks["A"] - wire // 2 - space - in_.core.top - y_n
    xip = _mos(layout, cell, "XIP", lv["XIP"], origin=(lv_x, lv_y))
    xin = _mos(layout, cell, "XIN", lv["XIN"], origin=(lv_x, lv_y + y_n))
    for t in (xip, xin):
        _via(cell, layout, _gate(t))
        _via(cell, layout, _drain(t))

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
    a_wire = _wire(cell, layout, "Metal2", _gate(xip), db.Point(a_x, tracks["A"]))
    ab = _drain(xin)
    box(cell, layout, "Metal2", _pad(_drain(xip)) + _pad(ab))
    _wire(cell, layout, "Metal2", ab, db.Point(ab.x, tracks["AB"]))
    bus = xin.boxes["S"]
    vss = box(cell, layout, "Metal1", db.Box(bus.right - du(R.M1_C1), bus.bottom, lv_x + vss_right, bus.top))

    # drop the gates onto their tracks and join each column's drains
    taps = {"A": [a_x], "AB": [ab.x], "LATB": [_drain(placed["XQN5"]).x], "LAT": [_drain(placed["XQN6"]).x]}
    gate_nets = {"XQN5": "A", "XQN6": "AB", "XQP2": "LATB", "XQN7": "LATB", "XQP7": "LATB",
                 "XQP1": "LAT", "XQN8": "LAT", "XQP8": "LAT"}
    for n, net in gate_nets.items():
        g = _gate(placed[n])
        _wire(cell, layout, "Metal2", g, db.Point(g.x, tracks[net]))
        taps[net].append(g.x)
    for net, points in taps.items():
        _wire(cell, layout, "Metal1", db.Point(min(points), tracks[net]), db.Point(max(points), tracks[net]))
        for x in points:
            _via(cell, layout, db.Point(x, tracks[net]))
    drains = {p: _wire(cell, layout, "Metal2", _drain(placed[n]), _drain(placed[p])) for n, p in columns}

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
        _via(cell, layout, _drain(t))
    _via(cell, layout, _gate(d1))

    # join DET on Metal1, QD1's drain bus across and down to QR1's gate pad
    det, reset = _drain(d1), _gate(r1)
    bus = d1.boxes["D"]
    box(cell, layout, "Metal1", db.Box(det.x - wire // 2, bus.bottom, reset.x + wire // 2, bus.top))
    box(cell, layout, "Metal1", db.Box(reset.x - wire // 2, r1.boxes["G"].bottom, reset.x + wire // 2, bus.top))

    # take QR1's drain up to the LAT track
    lat = db.Point(_drain(r1).x, frame.tracks["LAT"])
    _wire(cell, layout, "Metal1", db.Point(frame.lat_end, lat.y), lat)
    _via(cell, layout, lat)
    _wire(cell, layout, "Metal2", _drain(r1), lat)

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
    _via(cell, layout, first)
    _wire(cell, layout, "Metal2", det, db.Point(det.x, first.y))
    _wire(cell, layout, "Metal2", db.Point(det.x, first.y), first)
    for row in rows:
        _via(cell, layout, row.boxes["G"].center())
    _wire(cell, layout, "Metal2", _gate(d1), rows[-1].boxes["G"].center())

    # bring VDD from the lv tie along its track
    vdd = frame.tracks["VDD"]
    for x in (frame.vdd_x, _gate(d1).x):
        _via(cell, layout, db.Point(x, vdd))
    _wire(cell, layout, "Metal1", db.Point(frame.vdd_x, vdd), db.Point(_gate(d1).x, vdd))
    _via(cell, layout, frame.vdd_rail)
    _wire(cell, layout, "Metal2", frame.vdd_rail, db.Point(frame.vdd_x, vdd))

    # take the last row's free end up into the VDDIO ring, whose inner edge clears the rows by RING_GAP
    window = db.Box(-FAR, frame.well_bottom, FAR, FAR)
    top = _extent(layout, cell, ("Activ", "GatPoly", "pSD"), window).top + du(RING_GAP)
    end = rows[-1].boxes[free]
    x = end.left if free == "S" else end.right - joint
    box(cell, layout, "Metal1", db.Box(x, end.bottom, x + joint, top + du(RING) // 2))


# cell name -> drawing function; a cell of the plan that is not here is not drawn yet.
CIRCUIT_CELLS = {
    "elm_nwbias": nwbias,
    "elm_ls12_33": level_shifter,
}
