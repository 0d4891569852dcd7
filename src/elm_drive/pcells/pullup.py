"""elm_pu3st_x8 and PullUp3"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as R
from ..paths import RootError
from ..schematic import spice_number
from .circuits import (CIRCUIT_CELLS, RES_GAP, RESISTORS, RING, RING_GAP, TRACK_PITCH, WIDE_SPACE, _device,
                       _extent, _finish, _mos, _ring_side)
from .devices import RES_LAYERS, Terminals, draw_ring, draw_stack
from .geometry import (WIRE, ParamError, box, cut_array, du, label, layer, pad_at, via_at, vias_along,
                       wire_to)

PULLUP = "elm_pu3st_x8"

# ---- current ------------------------------------------------------------------------------------

# The straps, the stripes over the stacks and the stack columns carry the stack's own DC current
# with PAD held at VOH 2.4 V at ff_hot (VDDIO 3.6 V, 125 C): 105 mA on the schematic (ngspice op).
# The kit's Maximum Current Densities hold at 105 C, so the hot fast corner binds, as for the
# pull-down's straps. Metal1 and Metal2 are from the SG13G2 Process Specification, section 2.15;
# Metal3 to Metal5 take the DCCURRENTDENSITY of the kit's standard-cell technology LEF.
IOH_DC_MA = 105.0
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
STRAP_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STRIPE_METALS = ("Metal3", "Metal4")


def strap_height(current_ma: float, metals=STRAP_METALS) -> float:
    """The least height in um, on the grid, of a strap of these metals that carries current_ma along it."""
    per_um = sum(JMAX[m] for m in metals)
    return math.ceil(current_ma / per_um / R.GRID - 1e-9) * R.GRID


STRAP = strap_height(IOH_DC_MA)  # 11.67 um

# ---- the stacks ---------------------------------------------------------------------------------

TOPS = ("XQP1X", "XQP2X", "XQP3X")  # node A's gates, VDDIO to node 11
BOTTOMS = ("XQP1", "XQP2", "XQP3")  # staged gates, node 11 to PAD

SD_OUT = R.CNT_C + R.CNT_A + R.CNT_F  # a row's Activ end to its first gate
SD_IN = R.CNT_F + R.CNT_A + R.CNT_F  # between gates
ODD_M1 = 0.50  # Metal1 over a VDDIO or PAD column
NODE11_M1 = 0.62  # Metal1 over a node 11 column, up to its row's node 11 line
ODD_M2 = 1.00  # Metal2 over a VDDIO or PAD column
COLUMN_STOP = R.MN_B  # a column's Metal2 short of the other net's bus
LINE = 0.30  # a gate line or node 11 line, Metal1
FIRST_LINE = R.M1_B - (R.CNT_C - R.M1_C1)  # Activ edge to the first gate line: M1.b past the columns
NODE11_LINE = FIRST_LINE  # Activ's other edge to the node 11 line
TIE_GAP = 0.60  # Activ to the NWB tie's Activ: pSD.i1 and pSD.d, and M1.b from the node 11 line
TIE_M1 = 0.05  # the tie's Metal1 inside its Activ
V_BAND = 1.55  # Activ to Activ across a VDDIO bus: two node 11 lines and the tie between them
P_GAP = R.GAT_B  # between the gate lines of the two rows on a PAD bus
MN_E = 0.24  # Mn.e: Metal2 to Metal5 lines over 0.195 um wide that run side by side over 1 um
SIDE_PITCH = 0.30 + MN_E  # side-channel wires, Metal2
CHANNEL_GAP = MN_E  # a bus's Metal2 to the first side-channel wire
RING_CLEAR = R.M1_B - R.M1_C1  # a via pad to the inner edge of the NWB ring (whose Metal1 sits 0.05 outside it)
STRIPE_WIDTH = 3.0  # the widest stripe; their number follows the width
RIGHT_NETS = ("node11", "nodeA", "PAD")  # inside out


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    top: bool  # VDDIO to node 11; otherwise node 11 to PAD

    @property
    def outer(self) -> str:
        return "VDDIO" if self.top else "PAD"


@dataclass
class StackRow:
    """One Activ strip of fingers. Its columns alternate node 11 and VDDIO or PAD, so a top finger
    and a bottom finger meet on node 11 in the diffusion they share."""

    fingers: list[Finger]
    columns: list[str]  # net of each source/drain column, len(fingers) + 1
    gates: list[str]  # gate nets in line order, nearest Activ first

    def depth(self) -> int:
        """Activ edge to the outer edge of the last gate line, dbu."""
        return du(FIRST_LINE) + len(self.gates) * du(LINE) + (len(self.gates) - 1) * du(R.M1_B)


def _unit_columns(units: list[tuple[Finger, ...]]) -> tuple[list[Finger], list[str]]:
    """Fingers and column nets of a row of units: a pair shares its outer column, a single stands at an end."""
    fingers, columns = [], []
    for index, unit in enumerate(units):
        outer = unit[0].outer
        if len(unit) == 1 and index == 0 and len(units) > 1:
            columns += [outer, "node11"]
        else:
            if not columns or columns[-1] != "node11":
                columns.append("node11")
            columns.append(outer)
            if len(unit) == 2:
                columns.append("node11")
        fingers += list(unit)
    return fingers, columns


def spread(groups: list[list]) -> list:
    """Every item of every group in one list, each group spread evenly through it in its own order."""
    total = sum(len(g) for g in groups)
    taken = [0] * len(groups)
    out = []
    for step in range(1, total + 1):
        behind = [(step * len(g) / total - taken[k], -k) for k, g in enumerate(groups) if taken[k] < len(g)]
        k = -max(behind)[1]
        out.append(groups[k][taken[k]])
        taken[k] += 1
    return out


def stack_devices(sizes: dict[str, dict]) -> tuple[dict[str, dict], float, float]:
    """The six stack devices, checked: nets, model, one finger width and one length. Returns them,
    the finger width and the length in um."""
    devices = {}
    for name in TOPS + BOTTOMS:
        size = _device(sizes, name, "sg13_hv_pmos", PULLUP)
        drain, gate, source, body = size["nodes"]
        want = ("node11", "nodeA", "VDDIO", "NWB") if name in TOPS else ("PAD", gate, "node11", "NWB")
        if (drain, gate, source, body) != want:
            raise ValueError(f"{PULLUP}: {name} is on {' '.join(size['nodes'])}; the layout draws it on {' '.join(want)}")
        devices[name] = size
    widths = {n: round(s["w"] / s["ng"], 6) for n, s in devices.items()}
    lengths = {n: s["l"] for n, s in devices.items()}
    for found, what in ((widths, "finger width"), (lengths, "length")):
        if len(set(found.values())) != 1:
            listed = ", ".join(f"{n} {v:g} um" for n, v in found.items())
            raise ValueError(f"{PULLUP}: the stacks' fingers share one row, so they need one {what}: {listed}")
    width, length = widths[TOPS[0]], lengths[TOPS[0]]
    if du(width) * 1e-3 != round(width, 6) or width < R.MOS_W_MIN_CONTACTED - 1e-9 or width > R.MOS_W_MAX + 1e-9:
        raise ParamError(f"{PULLUP}: the stacks' finger width {width:g} um is off the grid or outside "
                         f"{R.MOS_W_MIN_CONTACTED:g} to {R.MOS_W_MAX:g} um")
    if length < R.MOS_L_MIN["hv"] - 1e-9 or du(length) * 1e-3 != round(length, 6):
        raise ParamError(f"{PULLUP}: the stacks' length {length:g} um is under {R.MOS_L_MIN['hv']:g} um or off the grid")
    return devices, width, length


def row_pitch(length: float) -> int:
    return du(length) + du(SD_IN)


def row_width(fingers: int, length: float) -> int:
    return 2 * du(SD_OUT) + fingers * du(length) + (fingers - 1) * du(SD_IN)


def stack_rows(sizes: dict[str, dict], most: int) -> list[StackRow]:
    """The fingers of the six stack devices in an odd number of rows of at most `most` fingers.
    Pairs of top fingers and pairs of bottom fingers are spread evenly through the rows, and so are
    the three bottom devices, so that each stage draws on every row."""
    devices, _, _ = stack_devices(sizes)
    if most < 2:
        raise ValueError(f"{PULLUP}: a stack row holds {most} fingers; it needs at least 2")
    tops = [Finger(n, "nodeA", True) for n in TOPS for _ in range(devices[n]["ng"])]
    bottoms = spread([[Finger(n, devices[n]["nodes"][1], False)] * devices[n]["ng"] for n in BOTTOMS])
    singles = []
    units = []
    for group in (tops, bottoms):
        units.append([tuple(group[i:i + 2]) for i in range(0, len(group) - 1, 2)])
        if len(group) % 2:
            singles.append((group[-1],))
    order = spread(units)
    total = len(tops) + len(bottoms)
    count = max(1, math.ceil(total / most))
    count += 1 - count % 2  # odd, so that VDDIO lies on top and PAD at the bottom
    if len(order) < count:
        count = max(1, len(order) - 1 + len(order) % 2)

    # deal the units out evenly, then put a single at the end of a row
    rows: list[list[tuple[Finger, ...]]] = [[] for _ in range(count)]
    for index, unit in enumerate(order):
        rows[index * count // len(order)].append(unit)
    for k, single in enumerate(singles):
        rows[k % count].append(single)
    if count == 1 and len(singles) == 2:
        rows[0].insert(0, rows[0].pop())  # two singles in one row: one at each end

    out = []
    for units_of_row in rows:
        fingers, columns = _unit_columns(units_of_row)
        if len(fingers) > most:
            raise ValueError(f"{PULLUP}: {len(fingers)} fingers in one stack row, over the {most} that fit the slice")
        gates = ["nodeA"] if any(f.top for f in fingers) else []
        gates += [devices[n]["nodes"][1] for n in BOTTOMS if any(f.device == n for f in fingers)]
        out.append(StackRow(fingers, columns, gates))
    return out


def column_currents(row: StackRow, current_ma: float, sizes: dict[str, dict]) -> list[float]:
    """The current in mA that each column of a row carries out of the diffusion (VDDIO and PAD
    columns) or across it (node 11), with current_ma through the stack and every stage on."""
    devices, _, _ = stack_devices(sizes)
    top_fingers = sum(devices[n]["ng"] for n in TOPS)
    bottom_fingers = sum(devices[n]["ng"] for n in BOTTOMS)
    flow = [current_ma / top_fingers if f.top else -current_ma / bottom_fingers for f in row.fingers]
    out = []
    for j in range(len(row.columns)):
        around = [flow[i] for i in (j - 1, j) if 0 <= i < len(flow)]
        out.append(abs(sum(around)) if row.columns[j] == "node11" else sum(abs(a) for a in around))
    return out


@dataclass
class _RowPlace:
    row: StackRow
    trans: db.Trans
    flipped: bool
    columns: list[int] = field(default_factory=list)  # column centres, local x


def _row_geometry(row: StackRow, width: float, length: float) -> tuple[list[int], list[int]]:
    """Local x of each column's contact and each finger's poly, Activ from 0."""
    gl, cnt = du(length), du(R.CNT_A)
    n = len(row.fingers)
    total = row_width(n, length)
    columns = []
    for j in range(n + 1):
        if j == 0:
            columns.append(du(R.CNT_C))
        elif j == n:
            columns.append(total - du(R.CNT_C) - cnt)
        else:
            columns.append(du(SD_OUT) + j * gl + (j - 1) * du(SD_IN) + du(R.CNT_F))
    polys = [du(SD_OUT) + i * (gl + du(SD_IN)) for i in range(n)]
    return columns, polys


def _line_box(index: int) -> tuple[int, int]:
    """Bottom and top of gate line `index` below Activ (local y, Activ from 0)."""
    top = -du(FIRST_LINE) - index * (du(LINE) + du(R.M1_B))
    return top - du(LINE), top


def _draw_row(layout: db.Layout, cell: db.Cell, place: _RowPlace, width: float, length: float,
              verticals: dict[str, int]) -> dict[str, list[int]]:
    """One stack row through place.trans. Returns each gate line's and the node 11 line's local y
    centre under their net, for the vias to the side channels."""
    row, t = place.row, place.trans
    put = lambda name, b: box(cell, layout, name, b.transformed(t))  # noqa: E731
    wf, gl, cnt = du(width), du(length), du(R.CNT_A)
    n = len(row.fingers)
    total = row_width(n, length)
    contacts, polys = _row_geometry(row, width, length)
    place.columns = [x + cnt // 2 for x in contacts]
    ys = cut_array(wf, cnt, du(R.CNT_B), du(R.CNT_C))
    low, high = ys[0] - du(R.M1_C1), ys[-1] + cnt + du(R.M1_C1)
    inverse = t.inverted()

    # strip, contacts and column metal
    put("Activ", db.Box(0, 0, total, wf))
    n11_bottom = wf + du(NODE11_LINE)
    n11_top = n11_bottom + du(LINE)
    for x, net, centre in zip(contacts, row.columns, place.columns):
        for y in ys:
            put("Cont", db.Box(x, y, x + cnt, y + cnt))
        if net == "node11":
            half = du(NODE11_M1) // 2
            put("Metal1", db.Box(centre - half, low, centre + half, n11_top))
            continue
        half, m2 = du(ODD_M1) // 2, du(ODD_M2) // 2
        put("Metal1", db.Box(centre - half, low, centre + half, high))
        if net == "VDDIO":
            bottom, top = du(COLUMN_STOP), wf
        else:
            bottom, top = 0, wf - du(COLUMN_STOP)
        put("Metal2", db.Box(centre - m2, bottom, centre + m2, top))
        vias_along(cell, layout, *_along(t, centre, max(bottom, low), min(top, high)))

    # gates down to their lines, one contact each
    lines = {net: _line_box(k) for k, net in enumerate(row.gates)}
    for x, finger in zip(polys, row.fingers):
        bottom, top = lines[finger.gate]
        put("GatPoly", db.Box(x, bottom, x + gl, wf + du(R.GAT_C)))
        cx, cy = x + gl // 2, (bottom + top) // 2
        put("Cont", db.Box(cx - cnt // 2, cy - cnt // 2, cx + cnt // 2, cy + cnt // 2))

    # gate lines out to their side channel, node 11's line out to the right
    half = du(WIRE) // 2
    centres = {}
    for net, (bottom, top) in lines.items():
        xs = [x + gl // 2 for x, f in zip(polys, row.fingers) if f.gate == net]
        reach = (inverse * db.Point(verticals[net], 0)).x
        put("Metal1", db.Box(min(xs + [reach]) - half, bottom, max(xs + [reach]) + half, top))
        centres[net] = [(bottom + top) // 2, reach]
    xs = [c for c, net in zip(place.columns, row.columns) if net == "node11"]
    reach = (inverse * db.Point(verticals["node11"], 0)).x
    put("Metal1", db.Box(min(xs) - du(NODE11_M1) // 2, n11_bottom, max(xs + [reach]) + half, n11_top))
    centres["node11"] = [(n11_bottom + n11_top) // 2, reach]

    return centres


def _along(t: db.Trans, x: int, bottom: int, top: int) -> tuple[int, int, int]:
    """A local vertical span through t, as (x, bottom, top) in the cell."""
    a, b = t * db.Point(x, bottom), t * db.Point(x, top)
    return a.x, min(a.y, b.y), max(a.y, b.y)


def cut_fill(cell: db.Cell, layout: db.Layout, cut: str, area: db.Box, margin: float = 0.10) -> int:
    """Via2 or Via3 cuts over area at the array space of Vn.b1, margin um inside; how many."""
    size, space, edge = du(R.VN_A), du(R.VN_B1), du(margin)
    count = 0
    for x in cut_array(area.width(), size, space, edge):
        for y in cut_array(area.height(), size, space, edge):
            box(cell, layout, cut, db.Box(area.left + x, area.bottom + y, area.left + x + size, area.bottom + y + size))
            count += 1
    return count


@dataclass
class StackFrame:
    """What the logic above needs from the stacks."""

    top: int  # top of the VDDIO guard ring's NWell
    outer: db.Box  # the guard ring's outer Activ edge
    verticals: dict[str, int]  # side-channel wires, x
    vertical_top: int  # where they have reached
    strap: db.Box  # the VDDIO strap
    pad: db.Box  # the PAD strap
    nwb: db.Box  # the NWB ring's inner rectangle
    rows: list[_RowPlace] = field(default_factory=list)
    stripes: dict[str, list[db.Box]] = field(default_factory=dict)
    line_label: dict[str, db.Point] = field(default_factory=dict)
    extras: db.Box = field(default_factory=db.Box)  # room beside the VDDIO strap for the other NWB devices


def most_fingers(width_um: float, length: float, left_nets: int) -> int:
    """Fingers in a row that fits width_um with the side channels, the rings and their wells."""
    room = du(width_um) - 2 * _ring_reach() - _channel(left_nets) - _channel(len(RIGHT_NETS)) - du(ODD_M2)
    return max(0, (room - 2 * du(SD_OUT) + du(SD_IN)) // row_pitch(length))


def _channel(nets: int) -> int:
    """A bus edge to the outer edge of the outermost side-channel via pad."""
    return du(CHANNEL_GAP) + nets * du(SIDE_PITCH) - (du(SIDE_PITCH) - du(WIRE))


def _ring_reach() -> int:
    """The NWB ring's inner edge to the outer edge of the guard ring's NWell."""
    rw = du(RING)
    return du(RING_CLEAR) + rw + du(R.NW_E1) + du(R.NW_B1) + du(R.NW_E1) + rw + du(R.NW_E1)


def draw_stacks(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], width_um: float,
                extras_width: int = 0, extras_height: int = 0) -> StackFrame:
    """The PAD strap at the bottom, the stack rows over it in the NWB well with its ties, the VDDIO
    strap above them with room beside it for the other NWB devices (extras_width by extras_height,
    dbu), the NWB ring and the VDDIO guard ring, and the stripes that carry PAD down and VDDIO up
    across the rows."""
    devices, finger, length = stack_devices(sizes)
    left_nets = [devices[n]["nodes"][1] for n in BOTTOMS]
    left_nets = list(dict.fromkeys(left_nets))
    rows = stack_rows(sizes, most_fingers(width_um, length, len(left_nets)))
    wf, rw = du(finger), du(RING)
    half = du(WIRE) // 2
    wide = du(WIDE_SPACE)

    # x: the buses span every row's Activ and column Metal2
    spans = []
    for row in rows:
        contacts, _ = _row_geometry(row, finger, length)
        m2 = [x + du(R.CNT_A) // 2 for x, net in zip(contacts, row.columns) if net != "node11"]
        total = row_width(len(row.fingers), length)
        spans.append((min([0] + [x - du(ODD_M2) // 2 for x in m2]), max([total] + [x + du(ODD_M2) // 2 for x in m2])))
    bus_left, bus_right = min(s[0] for s in spans), max(s[1] for s in spans)
    verticals = {}
    for k, net in enumerate(left_nets):
        verticals[net] = bus_left - du(CHANNEL_GAP) - half - k * du(SIDE_PITCH)
    for k, net in enumerate(RIGHT_NETS):
        verticals[net] = bus_right + du(CHANNEL_GAP) + half + k * du(SIDE_PITCH)
    inner_left = min(verticals.values()) - half - du(RING_CLEAR)
    inner_right = max(verticals.values()) + half + du(RING_CLEAR)

    # y: rows from the bottom, flipped in turn so that each bus serves the rows on both sides
    bottoms, y = [], 0
    for k, row in enumerate(rows):
        if k == 0:
            y = row.depth()
        elif k % 2 == 1:
            y += wf + du(V_BAND)
        else:
            y += wf + rows[k - 1].depth() + du(P_GAP) + row.depth()
        bottoms.append(y)
    places = []
    for k, row in enumerate(rows):
        flipped = k % 2 == 1
        trans = db.Trans(db.Trans.M0, 0, bottoms[k] + wf) if flipped else db.Trans(0, bottoms[k])
        places.append(_RowPlace(row, trans, flipped))
    first_line = bottoms[0] - rows[0].depth()
    top_row = bottoms[-1] + wf

    # draw the rows and take their lines to the side channels
    reach: dict[str, list[int]] = {net: [] for net in verticals}
    labels = {}
    for place in places:
        centres = _draw_row(layout, cell, place, finger, length, verticals)
        for net, (y_local, _) in centres.items():
            p = db.Point(verticals[net], (place.trans * db.Point(0, y_local)).y)
            via_at(cell, layout, p)
            reach[net].append(p.y)
            labels.setdefault(net, p)

    # implant over every row and its gate lines, and across each PAD bus between them
    psd_right = max(row_width(len(r.fingers), length) for r in rows) + du(R.PSD_C)
    for k, place in enumerate(places):
        low, high = -rows[k].depth(), wf + du(R.PSD_I1)
        a, b = place.trans * db.Point(0, low), place.trans * db.Point(0, high)
        box(cell, layout, "pSD", db.Box(-du(R.PSD_C), min(a.y, b.y), psd_right, max(a.y, b.y)))

    # buses: VDDIO between a row and the flipped one above it, PAD between a flipped row and the next
    buses = {"VDDIO": [], "PAD": []}
    for k in range(len(rows) - 1):
        low, high = bottoms[k] + wf, bottoms[k + 1]
        net = "VDDIO" if k % 2 == 0 else "PAD"
        buses[net].append(box(cell, layout, "Metal2", db.Box(bus_left, low, bus_right, high)))
        if net == "PAD":
            box(cell, layout, "pSD", db.Box(-du(R.PSD_C), low, psd_right, high))

    # tie the NWB well across each VDDIO bus
    ties = [bottoms[k] + wf + du(TIE_GAP) for k in range(0, len(rows), 2)]
    for y0 in ties:
        act = db.Box(inner_left - du(0.01), y0, inner_right + du(0.01), y0 + rw)
        box(cell, layout, "Activ", act)
        cnt = du(R.CNT_A)
        for x in cut_array(inner_right - inner_left, cnt, du(R.CNT_B), du(0.20)):
            box(cell, layout, "Cont", db.Box(inner_left + x, y0 + (rw - cnt) // 2, inner_left + x + cnt,
                                             y0 + (rw + cnt) // 2))
        box(cell, layout, "Metal1", db.Box(inner_left - du(0.10), y0 + du(TIE_M1), inner_right + du(0.10),
                                           y0 + rw - du(TIE_M1)))
    tie_top = ties[-1] + rw - du(TIE_M1)

    # VDDIO strap over the top row, the other NWB devices beside it
    strap_bottom = tie_top + wide
    strap_height_dbu = du(STRAP)
    strap_left = max(max(v for n, v in verticals.items() if n in left_nets) + half + wide, bus_left)
    strap_right = max(strap_left + du(1.0), bus_right - extras_width - wide)
    strap_top = strap_bottom + max(strap_height_dbu, extras_height + wide)
    extras = db.Box(strap_right + wide, strap_bottom + wide, bus_right, strap_top)
    strap_height_um = (strap_top - strap_bottom) / 1000
    strap = draw_stack(layout, cell, "Metal1", "Metal2", (strap_right - strap_left) / 1000, strap_height_um,
                       origin=(strap_left, strap_bottom)).boxes["Metal1"]
    upper = draw_stack(layout, cell, "Metal3", STRAP_METALS[-1], (bus_right - strap_left) / 1000, strap_height_um,
                       origin=(strap_left, strap_bottom)).boxes["Metal3"]
    cut_fill(cell, layout, "Via2", strap & upper)
    buses["VDDIO"].append(box(cell, layout, "Metal2", db.Box(bus_left, top_row, bus_right, strap_bottom)))

    # the NWB ring round rows, strap and the other NWB devices, in one well
    inner_bottom = first_line - du(RING_GAP)
    inner_top = strap_top + wide + du(R.M1_C1)
    nwb_inner = db.Box(inner_left, inner_bottom, inner_right, inner_top)
    draw_ring(layout, cell, "ntap", "hv", nwb_inner.width() / 1000, nwb_inner.height() / 1000, RING,
              origin=(inner_left, inner_bottom))
    nwb_well = nwb_inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1))
    box(cell, layout, "NWell", nwb_well)

    # the VDDIO guard ring, NW.b1 clear of the NWB well, in its own NWell
    space = du(R.NW_B1) + du(R.NW_E1)
    guard_inner = nwb_well.enlarged(space, space)
    draw_ring(layout, cell, "ntap", "hv", guard_inner.width() / 1000, guard_inner.height() / 1000, RING,
              origin=(guard_inner.left, guard_inner.bottom))
    guard_outer = guard_inner.enlarged(rw, rw)
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)

    # PAD strap along the bottom edge, under the guard ring, and the first row's PAD columns down to it
    full = guard_outer.enlarged(du(R.NW_E1), du(R.NW_E1))
    pad_top = guard_outer.bottom + edge - wide
    pad = draw_stack(layout, cell, STRAP_METALS[0], STRAP_METALS[-1], full.width() / 1000, STRAP,
                     origin=(full.left, pad_top - du(STRAP))).boxes[STRAP_METALS[0]]
    box(cell, layout, "Metal2", db.Box(bus_left, pad_top - du(1.0), bus_right, bottoms[0]))

    # the VDDIO strap up to the guard ring, over the NWB ring
    guard_top = guard_inner.top + rw // 2
    box(cell, layout, "Metal2", db.Box(strap_left, strap_top - du(1.0), strap_right, guard_inner.top + rw - edge))
    vias_across_row(cell, layout, strap_left, strap_right, guard_top)

    # stripes: PAD down to its strap, VDDIO up to its own, each on Metal3 and Metal4
    stripes = _stripes(layout, cell, bus_left, bus_right, pad, strap, buses)

    # side-channel wires from their lowest line to the top of the guard ring
    top = guard_outer.top + du(R.NW_E1)
    for net, x in verticals.items():
        if net == "PAD" or not reach[net]:
            continue
        box(cell, layout, "Metal2", wire_box(x, min(reach[net]), top))
    box(cell, layout, "Metal2", wire_box(verticals["PAD"], pad_top - du(1.0), top))

    frame = StackFrame(guard_outer.top + du(R.NW_E1), guard_outer, verticals, top, strap, pad, nwb_inner, places,
                       stripes, labels, extras)
    label(cell, layout, "Metal1", "NWB", _ring_side(nwb_inner, "top"))
    return frame


def wire_box(x: int, bottom: int, top: int) -> db.Box:
    half = du(WIRE) // 2
    return db.Box(x - half, bottom, x + half, top)


def vias_across_row(cell: db.Cell, layout: db.Layout, left: int, right: int, y: int) -> None:
    v = du(R.V1_A)
    for x in cut_array(right - left, v, du(R.V1_B1), du(0.10)):
        box(cell, layout, "Via1", db.Box(left + x, y - v // 2, left + x + v, y + v // 2))


def _stripes(layout: db.Layout, cell: db.Cell, left: int, right: int, pad: db.Box, strap: db.Box,
             buses: dict[str, list[db.Box]]) -> dict[str, list[db.Box]]:
    wide = du(WIDE_SPACE)
    count = max(2, math.ceil((right - left + wide) / (du(STRIPE_WIDTH) + wide)))
    count += count % 2
    stripe = (right - left - (count - 1) * wide) // count // du(R.GRID) * du(R.GRID)
    tops = {"PAD": max(b.top for b in buses["PAD"]) if buses["PAD"] else pad.top,
            "VDDIO": strap.top}
    bottoms = {"PAD": pad.bottom, "VDDIO": pad.top + wide}
    out = {"PAD": [], "VDDIO": []}
    for k in range(count):
        net = "PAD" if k % 2 == 0 else "VDDIO"
        x = left + k * (stripe + wide)
        top = tops[net]
        if net == "PAD":
            top = min(top, strap.bottom - wide)
        area = db.Box(x, bottoms[net], x + stripe, top)
        for metal in STRIPE_METALS:
            box(cell, layout, metal, area)
        between = db.Box(x, max(area.bottom, pad.top + du(0.30)), x + stripe, min(area.top, strap.bottom - du(0.30)))
        cut_fill(cell, layout, "Via3", between)
        out[net].append(area)
        for bus in buses[net]:
            overlap = area & bus
            if not overlap.empty():
                cut_fill(cell, layout, "Via2", overlap)
    return out


# ---- the logic --------------------------------------------------------------------------------

CONFLICT = du(WIRE) + du(MN_E)  # Metal2 wires closer than this, centre to centre, must not overlap in y
TRACK_GAP = 0.80  # between the ends of two nets that share a track: their pads, 0.5 um at most, M2.b apart
M1_E = 0.22  # M1.e: Metal1 lines over 0.15 um wide that run side by side over 1 um
ROW_GAP = 0.60  # between two rows back to back in one ring or well
ROW_RAILS = {"n": "VSSIO", "vpg": "VPG", "vddio": "VDDIO", "nwb": ""}


@dataclass
class Term:
    net: str
    at: db.Point
    side: str  # "below" or "above" the channel it reaches; "point" for a pad on a track only
    via: bool = True  # a Via1 at `at`; False where a Metal2 wire already arrives there


@dataclass
class Channel:
    name: str
    terms: list[Term] = field(default_factory=list)
    tracks: dict[str, int] = field(default_factory=dict)  # net -> track index, 0 the lowest
    count: int = 0
    bottom: int = 0  # y of the lowest track's centre

    def y(self, net: str) -> int:
        return self.bottom + self.tracks[net] * du(TRACK_PITCH)

    def height(self) -> int:
        return max(0, self.count - 1) * du(TRACK_PITCH)


def assign_tracks(channel: Channel) -> None:
    """Tracks for every net of the channel, fewest first: nets share a track where their spans
    clear each other, and a net whose wire comes down from above at the x of another net's wire
    coming up from below takes the higher track. A cycle of such demands cannot be routed."""
    spans: dict[str, list[int]] = {}
    for t in channel.terms:
        spans.setdefault(t.net, []).append(t.at.x)
    above = order_demands(channel)
    placed: dict[str, int] = {}
    levels: list[list[str]] = []
    gap = du(TRACK_GAP)
    while len(placed) < len(spans):
        level = len(levels)
        ready = sorted((n for n in spans if n not in placed and above[n] <= set(placed)),
                       key=lambda n: (min(spans[n]), n))
        if not ready:
            stuck = sorted(n for n in spans if n not in placed)
            raise ValueError(f"{PULLUP}: channel {channel.name} cannot order its tracks: {', '.join(stuck)} "
                             "each need to lie above another")
        taken: list[tuple[int, int]] = []
        row = []
        for net in ready:
            low, high = min(spans[net]), max(spans[net])
            if all(high + gap <= a or low >= b + gap for a, b in taken):
                taken.append((low, high))
                row.append(net)
        for net in row:
            placed[net] = level
        levels.append(row)
    count = len(levels)
    channel.tracks = {net: count - 1 - level for net, level in placed.items()}  # the first level on top
    channel.count = count


def _demands(channel: Channel, new: Term, terms: list[Term]) -> list[tuple[str, str]]:
    """(upper, lower) pairs of nets that `new` demands against `terms` in a channel."""
    out = []
    for t in terms:
        reach = CONFLICT + (du(POINT_PAD - WIRE) // 2 if "point" in (new.side, t.side) else 0)
        if new.net == t.net or abs(new.at.x - t.at.x) >= reach:
            continue
        if new.side == t.side and new.side in ("below", "above"):
            raise ValueError(f"{PULLUP}: {new.net} and {t.net} reach channel {channel.name} from one side "
                             f"{abs(new.at.x - t.at.x) / 1000:g} um apart at x {new.at.x / 1000:g} um")
        if new.side in ("above", "point") and t.side in ("below", "point"):
            out.append((new.net, t.net))
        if t.side in ("above", "point") and new.side in ("below", "point"):
            out.append((t.net, new.net))
    return out


def order_demands(channel: Channel) -> dict[str, set[str]]:
    """For each net of a channel, the nets whose tracks must lie above its own: a wire that comes
    down from above at the x of another net's wire coming up from below must stop higher."""
    above: dict[str, set[str]] = {t.net: set() for t in channel.terms}
    for k, term in enumerate(channel.terms):
        for upper, lower in _demands(channel, term, channel.terms[k + 1:]):
            above[lower].add(upper)
    return above


def _reaches(above: dict[str, set[str]], start: str, goal: str) -> bool:
    """Whether `goal` must lie above `start`, directly or through other nets."""
    seen, todo = set(), [start]
    while todo:
        net = todo.pop()
        if net == goal:
            return True
        if net not in seen:
            seen.add(net)
            todo.extend(above.get(net, ()))
    return False


def draw_channel(layout: db.Layout, cell: db.Cell, channel: Channel) -> dict[str, db.Box]:
    """Each term's Metal2 to its track, a via at each end, and each track on Metal1."""
    lines = {}
    for t in channel.terms:
        on_track = db.Point(t.at.x, channel.y(t.net))
        if t.side != "point":
            if t.via:
                via_at(cell, layout, t.at)
            wire_to(cell, layout, "Metal2", t.at, on_track)
        via_at(cell, layout, on_track)
    for net in channel.tracks:
        xs = [t.at.x for t in channel.terms if t.net == net]
        y = channel.y(net)
        lines[net] = wire_to(cell, layout, "Metal1", db.Point(min(xs), y), db.Point(max(xs), y))
    return lines


@dataclass
class Part:
    name: str
    size: dict
    scratch: db.Layout
    cell: db.Cell
    terms: Terminals
    extent: db.Box  # Activ, poly, implants and Metal1
    resistor: bool = False


def _part(name: str, size: dict) -> Part:
    scratch = db.Layout()
    scratch.dbu = 0.001
    part = scratch.create_cell("part")
    resistor = size["model"] in RESISTORS
    if resistor:
        try:
            terms = RESISTORS[size["model"]](scratch, part, size["w"], size["l"])
        except ParamError as e:
            raise ParamError(f"{PULLUP} {name}: {e}") from None
        turned = db.Layout()
        turned.dbu = 0.001
        lying = turned.create_cell("part")
        turn = db.Trans(db.Trans.R270, 0, 0)
        for index in scratch.layer_indexes():
            lying.shapes(turned.layer(scratch.get_info(index))).insert(part.shapes(index), turn)
        terms = Terminals({k: b.transformed(turn) for k, b in terms.boxes.items()}, terms.bbox.transformed(turn))
        scratch, part = turned, lying
    else:
        terms = _mos(scratch, part, name, size, well=False, owner=PULLUP)
    extent = db.Box()
    for kind in ("Activ", "GatPoly", "pSD", "nSD", "Metal1"):
        extent = extent + part.bbox_per_layer(layer(scratch, kind))
    for number, datatype in RES_LAYERS.values():
        extent = extent + part.bbox_per_layer(scratch.layer(number, datatype))
    if resistor:
        # EXTB.c: the resistor's EXTBlock clears the ring's pSD and its neighbours' by RES_GAP
        extent = extent.enlarged(du(RES_GAP) - du(RING_GAP), du(RES_GAP) - du(RING_GAP))
    return Part(name, size, scratch, part, terms, extent, resistor)


def _put(layout: db.Layout, cell: db.Cell, part: Part, trans: db.Trans) -> Terminals:
    for index in part.scratch.layer_indexes():
        cell.shapes(layout.layer(part.scratch.get_info(index))).insert(part.cell.shapes(index), trans)
    return Terminals({k: b.transformed(trans) for k, b in part.terms.boxes.items()}, part.terms.bbox.transformed(trans))


@dataclass
class Row:
    kind: str  # n, vpg, vddio or nwb
    parts: list[Part]
    facing: str  # "down" or "up": the side its channel lies on
    rail: db.Box = field(default_factory=db.Box)  # the ring side or strap its sources reach
    placed: dict[str, Terminals] = field(default_factory=dict)
    extent: db.Box = field(default_factory=db.Box)


def row_length(parts: list[Part]) -> int:
    return sum(p.extent.width() for p in parts) + max(0, len(parts) - 1) * du(0.45)


def row_height(parts: list[Part]) -> int:
    return max((p.extent.height() for p in parts), default=0)


def draw_row(layout: db.Layout, cell: db.Cell, row: Row, left: int, edge: int) -> list[Term]:
    """Places a row's parts from x = left with their channel-side edge at y = edge, straps each
    source on the row's rail to it, and returns the terms that reach the channel."""
    rail_net = ROW_RAILS[row.kind]
    side = "above" if row.facing == "down" else "below"
    terms = []
    x = left
    extent = db.Box()
    for part in row.parts:
        if row.facing == "down":
            trans = db.Trans(x - part.extent.left, edge - part.extent.bottom)
        else:
            trans = db.Trans(db.Trans.M0, x - part.extent.left, edge + part.extent.bottom)
        placed = _put(layout, cell, part, trans)
        row.placed[part.name] = placed
        extent = extent + part.extent.transformed(trans)
        x += part.extent.width() + du(0.45)
        nodes = part.size["nodes"]
        if part.resistor:
            if nodes[2] != "VSSIO":
                raise ValueError(f"{PULLUP}: {part.name}'s substrate is {nodes[2]}; the layout puts it on VSSIO")
            terms += [Term(nodes[0], placed.boxes["A"].center(), side), Term(nodes[1], placed.boxes["B"].center(), side)]
            continue
        drain, gate, source = nodes[:3]
        if drain == rail_net and source != rail_net:
            drain, source = source, drain  # the S bus takes the rail; LVS takes either way round
        terms.append(Term(gate, placed.boxes["G"].center(), side))
        d = placed.boxes["D"]
        terms.append(Term(drain, db.Point(d.right - du(R.CNT_A) // 2, d.center().y), side))
        s = placed.boxes["S"]
        if source == rail_net and rail_net:
            box(cell, layout, "Metal1", db.Box(s.left, min(s.bottom, row.rail.bottom), s.left + du(WIRE),
                                               max(s.top, row.rail.top)))
        else:
            terms.append(Term(source, db.Point(s.left + du(0.30), s.center().y), side))
    row.extent = extent
    return terms


def logic_parts(sizes: dict[str, dict]) -> dict[str, list[Part]]:
    """Every device but the stacks, by where it goes: nMOS and resistors on VSSIO, pMOS by body."""
    groups: dict[str, list[Part]] = {"n": [], "vpg": [], "vddio": [], "nwb": []}
    for name, size in sizes.items():
        if name in TOPS + BOTTOMS:
            continue
        model = size["model"]
        if model in RESISTORS:
            groups["n"].append(_part(name, _device(sizes, name, model, PULLUP)))
            continue
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise ValueError(f"{PULLUP}: {name} is {model}; the layout draws sg13_hv_nmos, sg13_hv_pmos and "
                             f"{', '.join(RESISTORS)}")
        body = size["nodes"][3]
        kind = {"sg13_hv_nmos": {"VSSIO": "n"}, "sg13_hv_pmos": {"VPG": "vpg", "VDDIO": "vddio", "NWB": "nwb"}}[model]
        if body not in kind:
            raise ValueError(f"{PULLUP}: {name}'s body is {body}; the layout has no well for it")
        groups[kind[body]].append(_part(name, _device(sizes, name, model, PULLUP)))
    return groups


def _pairs(nmos: list[Part], pmos: list[Part]) -> list[tuple[Part, Part]]:
    """nMOS and pMOS that share gate and drain (inverters), each used once."""
    out, used = [], set()
    for p in pmos:
        for n in nmos:
            if n.name in used or n.resistor:
                continue
            if n.size["nodes"][:2] == p.size["nodes"][:2]:
                out.append((n, p))
                used.add(n.name)
                break
    return out


# VSSIO carries the logic's current alone: 1.25 mA on average, with peaks of 8.7 mA for a few ns,
# with UPB toggled at 50 MHz (fmax) at ff_hot and 30 pF on PAD, on the schematic (ngspice tran).
# Metal1 and Metal2 of 2 um carry 6 mA within JMAX, nearly five times the average.
VSSIO_STRAP = 2.0
POINT_PAD = 0.50  # Metal2 under a Via2 on a track, along the track: 0.5 x 0.3 um meets Mn.d
FEED_PITCH = SIDE_PITCH  # Metal3 wires between channels


def _ring_tap(terms: list[Term], net: str, side: str, ring: db.Box, near: int) -> Term:
    """A term on a ring side's Metal1, at the free x nearest to `near`."""
    taken = [t.at.x for t in terms if t.side in (side, "point")]
    step = du(0.26)
    candidates = range(ring.left + du(0.40), ring.right - du(0.40), step)
    free = [x for x in candidates if all(abs(x - t) >= CONFLICT + step for t in taken)]
    if not free:
        raise ValueError(f"{PULLUP}: no room on the {net} ring for a tap")
    x = min(free, key=lambda x: abs(x - near))
    return Term(net, db.Point(x, ring.center().y), side)


def _aligned(pairs: list[tuple[Part, Part]], left: int) -> tuple[dict[str, int], int]:
    """x of each device's extent left, nMOS under pMOS with their drains on one vertical."""
    xs, x = {}, left
    for n, p in pairs:
        dn = n.terms.boxes["D"].right - du(R.CNT_A) // 2 - n.extent.left
        dp = p.terms.boxes["D"].right - du(R.CNT_A) // 2 - p.extent.left
        reach_left = max(dn, dp)
        xs[n.name] = x + reach_left - dn
        xs[p.name] = x + reach_left - dp
        x = max(xs[n.name] + n.extent.width(), xs[p.name] + p.extent.width()) + du(0.45)
    return xs, x


def _place_row(layout, cell, row: Row, xs: dict[str, int], edge: int) -> list[Term]:
    """draw_row for parts at given x, one call per part so that each keeps its own x."""
    terms = []
    placed, extent = {}, db.Box()
    for part in row.parts:
        single = Row(row.kind, [part], row.facing, row.rail)
        terms += draw_row(layout, cell, single, xs[part.name], edge)
        placed.update(single.placed)
        extent = extent + single.extent
    row.placed, row.extent = placed, extent
    return terms


def _sequence(parts: list[Part], left: int) -> tuple[dict[str, int], int]:
    xs, x = {}, left
    for part in parts:
        xs[part.name] = x
        x += part.extent.width() + du(0.45)
    return xs, x - du(0.45)


@dataclass
class _Plan:
    """The logic's x: where each part goes and where its rings stand."""

    xs: dict[str, int]
    n_inner: tuple[int, int]  # x of the N ring's inner edges
    vddio_inner: tuple[int, int]
    vpg_inner: tuple[int, int]
    guard_inner: tuple[int, int]
    strap_left: int
    right: int  # the rightmost ring's outer NWell or Activ


def _free_row(parts: list[Part], facing: list[Part], xs: dict[str, int], start: int, limit: int,
              lower: bool) -> list[Part]:
    """x for the parts of a row that may stand anywhere from start to limit, back to back with
    `facing`, whose x are set. Tallest first, each part takes the x where what it faces is
    shortest, so that the two rows stand close. Where they do not all fit so, they stand side by
    side from start in the order (as given, shortest or tallest first) that keeps the rows closest.
    Sets xs and returns the parts from left to right."""
    margin, step = du(0.45), du(0.45)
    placed: list[tuple[int, int]] = []
    spread_out: dict[str, int] = {}

    def faced(x: int, width: int) -> int:
        return max([q.extent.height() for q in facing
                    if xs[q.name] < x + width + margin and x < xs[q.name] + q.extent.width() + margin] + [0])

    for part in sorted(parts, key=lambda q: (-q.extent.height(), q.name)):
        width = part.extent.width()
        best = None
        for x in range(start, limit - width + 1, step):
            if any(x < b + margin and a < x + width + margin for a, b in placed):
                continue
            key = (faced(x, width), x)
            if best is None or key < best:
                best = key
        if best is None:
            break
        spread_out[part.name] = best[1]
        placed.append((best[1], best[1] + width))
    if len(spread_out) == len(parts):
        xs.update(spread_out)
        return sorted(parts, key=lambda q: xs[q.name])

    orders = [parts, sorted(parts, key=lambda q: q.extent.height()), sorted(parts, key=lambda q: -q.extent.height())]
    best_order = None
    for order in orders:
        trial, _ = _sequence(order, start)
        both = {**xs, **trial}
        span = back_to_back(order, facing, both) if lower else back_to_back(facing, order, both)
        if best_order is None or span < best_order[0]:
            best_order = (span, order, trial)
    xs.update(best_order[2])
    return list(best_order[1])


def _plan(groups: dict[str, list[Part]], left0: int, rows: dict[str, Row], right_limit: int) -> _Plan:
    rw, gap = du(RING), du(RING_GAP)
    well = du(R.NW_E1) + du(R.NW_B1) + du(R.NW_E1)  # a ring's Activ to the next well's ring Activ
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)
    n_start = left0 + edge + du(VSSIO_STRAP) + du(WIDE_SPACE)
    vd_pairs = list(zip(rows["n2_vddio"].parts, rows["vddio"].parts))
    vpg_pairs = list(zip(rows["n2_vpg"].parts, rows["p1"].parts))

    # the VDDIO well first, moved right until its nMOS clear the VSSIO strap
    vddio_inner_left = left0 + du(R.NW_E1) + rw
    xs, x = _aligned(vd_pairs, vddio_inner_left + gap)
    low = min([xs[n.name] for n, _ in vd_pairs] + [n_start])
    if low < n_start:
        vddio_inner_left += n_start - low
        xs, x = _aligned(vd_pairs, vddio_inner_left + gap)
    rest = rows["vddio"].parts[len(vd_pairs):]
    more, x = _sequence(rest, x)
    xs.update(more)
    vddio_right = max([x] + [xs[p.name] + p.extent.width() for _, p in vd_pairs])
    vddio_inner_right = vddio_right + gap if rows["vddio"].parts else vddio_inner_left

    # the VPG well inside its guard ring, right of the VDDIO well
    guard_inner_left = vddio_inner_right + rw + well + rw if rows["vddio"].parts else n_start
    vpg_inner_left = guard_inner_left + well + rw
    more, x = _aligned(vpg_pairs, vpg_inner_left + gap)
    xs.update(more)
    extra = rows["p1"].parts[len(vpg_pairs):]
    more, p1_end = _sequence(extra, x)
    xs.update(more)
    p_limit = max(right_limit - du(R.NW_E1) - rw - well - rw - gap, x, p1_end)
    rows["p2"].parts = _free_row(rows["p2"].parts, rows["p1"].parts, xs, vpg_inner_left + gap, p_limit, False)
    p2_end = max([vpg_inner_left + gap] + [xs[q.name] + q.extent.width() for q in rows["p2"].parts])
    vpg_inner_right = max(p1_end, p2_end, x) + gap
    guard_inner_right = vpg_inner_right + rw + well

    # N1 from the VSSIO strap; N2's parts already stand under their pMOS
    n2 = rows["n2_vddio"].parts + rows["n2_vpg"].parts
    n_limit = max([right_limit - du(R.TGO_A) - rw - gap] + [xs[q.name] + q.extent.width() for q in n2])
    rows["n1"].parts = _free_row(rows["n1"].parts, n2, xs, n_start, n_limit, True)
    n1_end = max([n_start] + [xs[q.name] + q.extent.width() for q in rows["n1"].parts])
    n_inner_right = max([n1_end] + [xs[q.name] + q.extent.width() for q in n2]) + gap
    right = max(n_inner_right + rw, guard_inner_right + rw + du(R.NW_E1))
    return _Plan(xs, (left0 + rw, n_inner_right), (vddio_inner_left, vddio_inner_right),
                 (vpg_inner_left, vpg_inner_right), (guard_inner_left, guard_inner_right), left0 + edge, right)


def _rows(groups: dict[str, list[Part]]) -> dict[str, Row]:
    """Inverters face ch2 from both sides with their drains on one vertical; the other nMOS face
    ch1 (N1), the other VPG pMOS are shared between P1 (over ch2) and P2 (under ch3)."""
    pairs = _pairs(groups["n"], groups["vpg"] + groups["vddio"])
    paired = {n.name for n, _ in pairs} | {p.name for _, p in pairs}
    vddio_pairs = [(n, p) for n, p in pairs if p in groups["vddio"]]
    vpg_pairs = [(n, p) for n, p in pairs if p in groups["vpg"]]
    vpg_rest = [q for q in groups["vpg"] if q.name not in paired]
    paired_length = row_length([p for _, p in vpg_pairs])
    half = (paired_length + row_length(vpg_rest)) // 2
    p1_extra, p2 = [], []
    for q in vpg_rest:
        if paired_length + row_length(p1_extra + [q]) <= half + q.extent.width() // 2:
            p1_extra.append(q)
        else:
            p2.append(q)
    return {
        "n1": Row("n", [q for q in groups["n"] if q.name not in paired], "down"),
        "n2_vddio": Row("n", [n for n, _ in vddio_pairs], "up"),
        "n2_vpg": Row("n", [n for n, _ in vpg_pairs], "up"),
        "vddio": Row("vddio", [p for _, p in vddio_pairs] + [q for q in groups["vddio"] if q.name not in paired], "down"),
        "p1": Row("vpg", [p for _, p in vpg_pairs] + p1_extra, "down"),
        "p2": Row("vpg", p2, "up"),
        "nwb": Row("nwb", groups["nwb"], "up"),
    }


@dataclass
class _Heights:
    """y of the logic's rings and rows, from the channels' heights."""

    n_bottom: int  # the N ring's outer Activ edges
    n_top: int
    guard_bottom: int  # the VPG guard ring's (and the VDDIO ring's) outer Activ at the bottom
    vpg_inner_bottom: int
    vpg_inner_top: int
    ch1: int  # the lowest track of each channel
    ch2: int
    ch3: int


def draw_pullup3(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], width_um: float = 80.0) -> None:
    """The stacks (draw_stacks), then the logic over them around three channels: the nMOS in one
    VSSIO ring, in two rows back to back (N1 over ch1, N2 under ch2); the VPG pMOS in one VPG well
    inside a VDDIO guard ring, in two rows back to back (P1 over ch2, P2 under ch3); the VDDIO pMOS
    in their own well beside it, over ch2. Inverters' nMOS and pMOS face each other across ch2 with
    their drains on one vertical. Nets that reach more than one channel join on Metal3 at the right."""
    groups = logic_parts(sizes)
    rows = _rows(groups)
    rw, gap, half = du(RING), du(RING_GAP), du(WIRE) // 2
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)  # a ring's Activ edge to its Metal1
    space = du(M1_E) + half  # a ring's Metal1 to the nearest track's centre
    well = du(R.NW_E1) + du(R.NW_B1) + du(R.NW_E1)

    # the stacks, with room beside the VDDIO strap for the other NWB devices, facing up into ch1
    extras = rows["nwb"].parts
    frame = draw_stacks(layout, cell, sizes, width_um, row_length(extras) if extras else 0, row_height(extras))
    nwb_terms = []
    if extras:
        xs, _ = _sequence(extras, frame.extras.left)
        nwb_terms = _place_row(layout, cell, rows["nwb"], xs, frame.extras.bottom + row_height(extras))
    side_terms = [Term(net, db.Point(x, frame.vertical_top), "below", via=False) for net, x in frame.verticals.items()]
    left0 = frame.outer.left - du(R.NW_E1)
    plan = _plan(groups, left0, rows, frame.outer.right + du(R.NW_E1))

    def build(h: _Heights | None, draw: bool) -> dict[str, Channel]:
        """Every channel's terms, with the rows placed at h (or at a trial height, into a scratch cell)."""
        target_layout, target = (layout, cell) if draw else _scratch()
        h = h or _Heights(*([0] * 8))
        n_inner_bottom, n_inner_top = h.n_bottom + rw, h.n_top - rw
        n_left, n_right = plan.n_inner
        n_bottom_side = db.Box(n_left - rw, h.n_bottom + edge, n_right + rw, n_inner_bottom - edge)
        n_top_side = db.Box(n_left - rw, n_inner_top + edge, n_right + rw, h.n_top - edge)
        vpg_left, vpg_right = plan.vpg_inner
        vpg_bottom_side = db.Box(vpg_left - rw, h.vpg_inner_bottom - rw + edge, vpg_right + rw, h.vpg_inner_bottom - edge)
        vpg_top_side = db.Box(vpg_left - rw, h.vpg_inner_top + edge, vpg_right + rw, h.vpg_inner_top + rw - edge)
        g_left, g_right = plan.guard_inner
        guard_inner_bottom = h.guard_bottom + rw
        guard_inner_top = h.vpg_inner_top + rw + well
        guard_bottom_side = db.Box(g_left - rw, h.guard_bottom + edge, g_right + rw, guard_inner_bottom - edge)
        guard_top_side = db.Box(g_left - rw, guard_inner_top + edge, g_right + rw, guard_inner_top + rw - edge)
        v_left, v_right = plan.vddio_inner
        vddio_bottom_side = db.Box(v_left - rw, h.guard_bottom + edge, v_right + rw, guard_inner_bottom - edge)
        riser = db.Box(frame.strap.left, frame.outer.top - rw + edge, frame.strap.right, frame.outer.top - edge)

        rows["n1"].rail, rows["n2_vddio"].rail, rows["n2_vpg"].rail = n_bottom_side, n_top_side, n_top_side
        rows["p1"].rail, rows["p2"].rail, rows["vddio"].rail = vpg_bottom_side, vpg_top_side, vddio_bottom_side
        terms = {
            "ch1": nwb_terms + side_terms + _place_row(target_layout, target, rows["n1"], plan.xs, n_inner_bottom + gap),
            "ch2": (_place_row(target_layout, target, rows["n2_vddio"], plan.xs, n_inner_top - gap)
                    + _place_row(target_layout, target, rows["n2_vpg"], plan.xs, n_inner_top - gap)
                    + _place_row(target_layout, target, rows["p1"], plan.xs, h.vpg_inner_bottom + gap)
                    + _place_row(target_layout, target, rows["vddio"], plan.xs, guard_inner_bottom + gap)),
            "ch3": _place_row(target_layout, target, rows["p2"], plan.xs, h.vpg_inner_top - gap),
        }
        channels = {name: Channel(name, t) for name, t in terms.items()}
        # The VDDIO well's ring and the VPG well's guard ring reach VDDIO through ch2 and ch1.
        _add_taps(channels["ch1"], {"VSSIO": (n_bottom_side, "above")})
        tap = _ring_tap(channels["ch1"].terms, "VDDIO", "below", riser, riser.center().x)
        channels["ch1"].terms.append(Term("VDDIO", db.Point(tap.at.x, riser.top), "below", via=False))
        _add_taps(channels["ch2"], {"VSSIO": (n_top_side, "below"), "VDDIO": (guard_bottom_side, "above"),
                                    "VPG": (vpg_bottom_side, "above")}, ("VDDIO",))
        _add_taps(channels["ch3"], {"VPG": (vpg_top_side, "below"), "VDDIO": (guard_top_side, "below")})
        _feeds(channels, left0 + du(1.0), frame.outer.right)
        for name, ch in channels.items():
            assign_tracks(ch)
            ch.bottom = getattr(h, name)
        return channels

    # trial: the channels' heights, then the rings and rows between them
    trial = build(None, False)
    ch1 = frame.outer.top - edge + space
    n_bottom = max(ch1 + trial["ch1"].height() + space - edge, frame.top + du(R.NW_F1))
    n_span = back_to_back(rows["n1"].parts, rows["n2_vddio"].parts + rows["n2_vpg"].parts, plan.xs)
    n_top = n_bottom + rw + gap + n_span + gap + rw
    ch2 = n_top - edge + space
    guard_bottom = max(ch2 + trial["ch2"].height() + space - edge, n_top + du(R.NW_F1) + du(R.NW_E1))
    vpg_inner_bottom = guard_bottom + rw + well + rw
    p_span = back_to_back(rows["p1"].parts, rows["p2"].parts, plan.xs)
    vpg_inner_top = vpg_inner_bottom + gap + p_span + gap
    ch3 = vpg_inner_top + rw + well + rw - edge + space
    heights = _Heights(n_bottom, n_top, guard_bottom, vpg_inner_bottom, vpg_inner_top, ch1, ch2, ch3)
    channels = build(heights, True)
    for name in channels:
        if channels[name].count != trial[name].count:
            raise ValueError(f"{PULLUP}: channel {name} took {channels[name].count} tracks, not its trial's "
                             f"{trial[name].count}")

    # the rings and wells of the logic
    n_left, n_right = plan.n_inner
    n_inner = db.Box(n_left, n_bottom + rw, n_right, n_top - rw)
    draw_ring(layout, cell, "ptap", "hv", n_inner.width() / 1000, n_inner.height() / 1000, RING,
              origin=(n_inner.left, n_inner.bottom))
    vssio = draw_stack(layout, cell, "Metal1", "Metal2", VSSIO_STRAP, (n_top - n_bottom - 2 * edge) / 1000,
                       origin=(plan.strap_left, n_bottom + edge)).boxes["Metal2"]
    vpg_inner = db.Box(plan.vpg_inner[0], vpg_inner_bottom, plan.vpg_inner[1], vpg_inner_top)
    draw_ring(layout, cell, "ntap", "hv", vpg_inner.width() / 1000, vpg_inner.height() / 1000, RING,
              origin=(vpg_inner.left, vpg_inner.bottom))
    vpg_well = vpg_inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1))
    box(cell, layout, "NWell", vpg_well)
    box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), vpg_inner))
    guard_inner = db.Box(plan.guard_inner[0], guard_bottom + rw, plan.guard_inner[1], vpg_inner_top + rw + well)
    draw_ring(layout, cell, "ntap", "hv", guard_inner.width() / 1000, guard_inner.height() / 1000, RING,
              origin=(guard_inner.left, guard_inner.bottom))
    if rows["vddio"].parts:
        top = max(rows["vddio"].extent.top, guard_bottom + rw + du(1.0)) + gap
        vddio_inner = db.Box(plan.vddio_inner[0], guard_bottom + rw, plan.vddio_inner[1], top)
        draw_ring(layout, cell, "ntap", "hv", vddio_inner.width() / 1000, vddio_inner.height() / 1000, RING,
                  origin=(vddio_inner.left, vddio_inner.bottom))
        box(cell, layout, "NWell", vddio_inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1)))
        box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), vddio_inner))

        # join the VDDIO well's ring to the guard ring along their lower sides, which line up
        box(cell, layout, "Metal1", db.Box(vddio_inner.right, guard_bottom + edge, guard_inner.left,
                                           guard_bottom + rw - edge))

    # the channels, and Metal3 between them
    lines = {}
    feeds: dict[str, list[db.Point]] = {}
    for ch in channels.values():
        for t in ch.terms:
            if t.side == "point":
                feeds.setdefault(t.net, []).append(db.Point(t.at.x, ch.y(t.net)))
        lines.update({(ch.name, net): line for net, line in draw_channel(layout, cell, ch).items()})
    for net, points in feeds.items():
        x = points[0].x
        box(cell, layout, "Metal3", wire_box_h(x, min(p.y for p in points), max(p.y for p in points)))
        for point in points:
            _via2(cell, layout, point)

    # one thick oxide over the whole cell: every device is hv
    box(cell, layout, "ThickGateOx", cell.bbox_per_layer(layer(layout, "ThickGateOx")))

    # ports, and the nets that benches probe as plain texts on Metal1
    label(cell, layout, "Metal2", "PAD", frame.pad)
    label(cell, layout, "Metal2", "VDDIO", frame.strap)
    label(cell, layout, "Metal2", "VSSIO", vssio)
    for port in ("UPB", "SL"):
        found = [line for (_, net), line in lines.items() if net == port]
        if not found:
            raise ValueError(f"{PULLUP}: port {port} reaches no channel")
        label(cell, layout, "Metal1", port, found[0])
    probes = {"VPG": rows["p1"].rail if rows["p1"].parts else rows["p2"].rail}
    for net in ("node11", "nodeA", "gate1", "gate2", "gate3"):
        if net in frame.line_label:
            probes[net] = pad_at(frame.line_label[net])
    for net, where in probes.items():
        centre = where.center()
        cell.shapes(layer(layout, "Metal1")).insert(db.Text(net, db.Trans(centre.x, centre.y)))


def back_to_back(lower: list[Part], upper: list[Part], xs: dict[str, int]) -> int:
    """The least distance between the channel-side edges of two rows back to back, the lower
    facing down and the upper facing up: each row's tallest part fits, and parts that stand over
    one another (with COLUMN_GAP between them in x) keep ROW_GAP between them in y."""
    span = max([p.extent.height() for p in lower + upper] + [0])
    margin = du(0.45)
    for a in lower:
        for b in upper:
            if xs[a.name] < xs[b.name] + b.extent.width() + margin and xs[b.name] < xs[a.name] + a.extent.width() + margin:
                span = max(span, a.extent.height() + du(ROW_GAP) + b.extent.height())
    return span


def _scratch() -> tuple[db.Layout, db.Cell]:
    scratch = db.Layout()
    scratch.dbu = 0.001
    return scratch, scratch.create_cell("trial")


def wire_box_h(x: int, bottom: int, top: int) -> db.Box:
    half = du(WIRE) // 2
    return db.Box(x - half, bottom - half, x + half, top + half)


def _via2(cell: db.Cell, layout: db.Layout, p: db.Point) -> None:
    """Via2 over a via pad on a track, its Metal2 widened along the track for Mn.d's area."""
    half, v, wide = du(WIRE) // 2, du(R.VN_A) // 2, du(POINT_PAD) // 2
    box(cell, layout, "Via2", db.Box(p.x - v, p.y - v, p.x + v, p.y + v))
    box(cell, layout, "Metal2", db.Box(p.x - wide, p.y - half, p.x + wide, p.y + half))
    box(cell, layout, "Metal3", db.Box(p.x - half, p.y - half, p.x + half, p.y + half))


def _add_taps(channel: Channel, rings: dict[str, tuple[db.Box, str]], always: tuple[str, ...] = ()) -> None:
    """A tap on its ring for each rail net that the channel carries, and for those in `always`."""
    nets = {t.net for t in channel.terms} | set(always)
    for net, (ring, side) in rings.items():
        if net in nets and not any(t.net == net and t.side == side and t.at.y == ring.center().y
                                   for t in channel.terms):
            near = sum(t.at.x for t in channel.terms if t.net == net) // max(1, sum(1 for t in channel.terms if t.net == net))
            channel.terms.append(_ring_tap(channel.terms, net, side, ring, near))


def _feeds(channels: dict[str, Channel], left: int, right: int) -> None:
    """A Metal3 wire for each net in more than one channel, and a point term for it in each. Each
    stands near the middle of its net's terms, where no term of those channels comes near if it
    can, so that it adds no order between tracks; else at the nearest x where every channel still
    routes and no via stands beside another."""
    where: dict[str, list[str]] = {}
    for name, ch in channels.items():
        for net in dict.fromkeys(t.net for t in ch.terms):
            where.setdefault(net, []).append(name)
    clear = CONFLICT + du(POINT_PAD - WIRE) // 2
    step = du(R.GRID) * 4
    taken: list[int] = []
    for net, names in where.items():
        if len(names) < 2:
            continue
        own = sorted(t.at.x for name in names for t in channels[name].terms if t.net == net)
        middle = own[len(own) // 2]
        xs = [middle + (k + 1) // 2 * step * (1 if k % 2 else -1) for k in range((right - left) // step * 2 + 1)]
        xs = [x for x in xs if left <= x <= right and all(abs(x - o) >= du(FEED_PITCH) for o in taken)]
        terms = [t for name in names for t in channels[name].terms]
        found = next((x for x in xs if all(abs(x - t.at.x) >= clear for t in terms)), None)
        graphs = {name: order_demands(channels[name]) for name in names} if found is None else {}
        for x in ([] if found is not None else xs):
            if any(abs(x - t.at.x) < clear and (t.net == net or t.side == "point") for t in terms):
                continue
            if all(_acyclic(graphs[name], _demands(channels[name], Term(net, db.Point(x, 0), "point"),
                                                   channels[name].terms)) for name in names):
                found = x
                break
        if found is None:
            raise ValueError(f"{PULLUP}: no room for {net}'s Metal3 wire between channels {', '.join(names)}")
        taken.append(found)
        for name in names:
            channels[name].terms.append(Term(net, db.Point(found, 0), "point"))


def _acyclic(above: dict[str, set[str]], demands: list[tuple[str, str]]) -> bool:
    """Whether a channel's tracks can still be ordered with these (upper, lower) demands added."""
    trial = {net: set(nets) for net, nets in above.items()}
    for upper, lower in demands:
        trial.setdefault(upper, set())
        trial.setdefault(lower, set()).add(upper)
    return not any(_reaches(trial, upper, lower) for upper, lower in demands)


# ---- the PCell ----------------------------------------------------------------------------------

STACK_PARAMS = ("w_top1", "w_top2", "w_top3", "w_st1", "w_st2", "w_st3")
STACK_WIDTH_MAX = 2000.0  # um, a device of the stacks: past it a width is taken for a slip of the unit


class StackError(ParamError):
    """A PullUp3 parameter that the stacks cannot take."""


def pullup_width(name: str, value) -> float:
    """A width in um from a SPICE string ("220u", "0.22m", "2.2e-4", in metres) or a plain number in um."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise StackError(f"PullUp3 {name}={value!r}: give a SPICE width such as '220u' or a number in um")
    if isinstance(value, str):
        text = value.strip()
        if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?", text, re.I):
            raise StackError(f"PullUp3 {name}={value!r} is not a SPICE width such as '220u', '0.22m' or '2.2e-4'")
        um = spice_number(text) * 1e6
        if um > 1e3 and re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)", text):
            raise StackError(f"PullUp3 {name}={value!r} is {um / 1e6:g} m as a SPICE value: give the unit, "
                             f"such as '{text}u'")
    else:
        um = float(value)
    if not math.isfinite(um) or um <= 0 or um > STACK_WIDTH_MAX + 1e-9:
        raise StackError(f"PullUp3 {name}={value!r} is {um:.10g} um, outside 0 to {STACK_WIDTH_MAX:g} um")
    return round(um, 6)


def pullup_stages(value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, str)) or str(value).strip() != "3":
        raise StackError(f"PullUp3 stages={value!r}: this cell has exactly 3 stages (QP1 to QP3)")
    return 3


def pullup_sizes(widths: dict | None = None, stages=3, schematic: str | Path | None = None) -> dict[str, dict]:
    """The schematic's sizes, with the .params of the stack widths (STACK_PARAMS) set as given. Each
    stack device keeps its schematic's finger width, so a width must be a whole number of fingers."""
    pullup_stages(stages)
    from ..paths import schematic as schematic_path
    from ..schematic import device_sizes
    path = schematic or schematic_path(PULLUP)
    own = device_sizes(path, PULLUP)
    given = {}
    for key, value in (widths or {}).items():
        if key not in STACK_PARAMS:
            raise StackError(f"PullUp3 has no parameter {key}; its widths are {', '.join(STACK_PARAMS)}")
        if value is not None and value != "":
            given[key] = pullup_width(key, value)
    if not given:
        return own
    sizes = device_sizes(path, PULLUP, {key: um * 1e-6 for key, um in given.items()})
    for key, um in given.items():
        alone = device_sizes(path, PULLUP, {key: um * 1e-6})
        for name in TOPS + BOTTOMS:
            if alone[name]["w"] == own[name]["w"]:
                continue
            finger = own[name]["w"] / own[name]["ng"]
            count = alone[name]["w"] / finger
            if round(count) < 1 or abs(count - round(count)) > 1e-6:
                raise StackError(f"PullUp3 {key}={um:g}u: {name}'s {alone[name]['w']:g} um is no whole number of "
                                 f"its {finger:g} um fingers")
            sizes[name]["ng"] = round(count)
    return sizes


def pullup3(layout: db.Layout, widths: dict | None = None, stages=3, name: str = PULLUP) -> db.Cell:
    """elm_pu3st_x8 at the schematic's sizes, or with the stack widths given."""
    sizes = pullup_sizes(widths, stages)
    cell = layout.create_cell(name)
    draw_pullup3(layout, cell, sizes)
    return _finish(layout, cell)


class PullUp3(db.PCellDeclarationHelper):
    """elm_pu3st_x8 with the stack widths given, every other size from the schematic."""

    def __init__(self):
        super().__init__()
        # The library also loads outside the project, where the schematic is not at hand.
        try:
            from ..paths import schematic
            from ..schematic import parameters
            own = parameters(schematic(PULLUP), PULLUP)
            defaults = {key: f"{own[key] * 1e6:g}u" if key in own else "" for key in STACK_PARAMS}
        except (RootError, OSError, ValueError):
            defaults = {key: "" for key in STACK_PARAMS}
        for key in STACK_PARAMS:
            stack = "top" if "top" in key else "bottom"
            self.param(key, self.TypeString, f"stage {key[-1]} {stack} width (SPICE, e.g. 220u)",
                       default=defaults[key])
        self.param("stages", self.TypeString, "stages", default="3")

    def display_text_impl(self):
        return "PullUp3 " + " ".join(f"{key}={getattr(self, key)}" for key in STACK_PARAMS)

    def produce_impl(self):
        widths = {key: getattr(self, key) for key in STACK_PARAMS}
        draw_pullup3(self.layout, self.cell, pullup_sizes(widths, self.stages))
        _finish(self.layout, self.cell)


CIRCUIT_CELLS[PULLUP] = pullup3
