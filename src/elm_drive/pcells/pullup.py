"""elm_pu3st_x8 and PullUp3"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as R
from ..paths import RootError
from .circuits import (CIRCUIT_CELLS, RES_GAP, RESISTORS, RING, RING_GAP, WIDE_SPACE, _device, _extent, _finish,
                       _mos, _ring_side)
from .devices import RES_LAYERS, Terminals, draw_ring, draw_stack, draw_tap
from .geometry import WIRE, ParamError, pcell_width, box, cut_array, du, du_up, label, layer, pad_at, via_at, vias_along
from .router import REACH, SHORT, Term, draw_routes, route

PULLUP = "elm_pu3st_x8"

# ---- current ------------------------------------------------------------------------------------

# The straps, the stripes over the stacks and the stack columns carry the rated DC current, the
# specification's ioh of 16 mA at VOH 2.4 V, within the kit's current densities. PAD held at 2.4 V draws
# 128 mA from the extracted cell at ff_hot (VDDIO 3.6 V, 125 C; elm sim dc), but that is a short beyond
# the rating, not a DC load to size the metal for. Metal1 and Metal2 are from the SG13G2 Process
# Specification, section 2.15; Metal3 to Metal5 take the DCCURRENTDENSITY of the kit's standard-cell
# technology LEF. TopMetal1 and TopMetal2 stay free for the slice's rails.
IOH_DC_MA = 16.0
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
STRAP_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")  # over the rings, clear of their Metal1
STRIPE_METALS = ("Metal3", "Metal4")


def strap_height(current_ma: float, metals=STRAP_METALS) -> float:
    """The least height in um, on the grid, of a strap of these metals that carries current_ma along it."""
    per_um = sum(JMAX[m] for m in metals)
    return math.ceil(current_ma / per_um / R.GRID - 1e-9) * R.GRID


STRAP = strap_height(IOH_DC_MA)  # 2.0 um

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
PAD_BAND = TIE_GAP + RING + TIE_GAP  # between the gate lines of the two rows on a PAD bus: an NWB tie, for LU.a
EXTRAS_GAP = 0.60  # the top row's column Metal2 to the other NWB devices beside it
EXTRAS_MARGIN = 0.50  # the other NWB devices inside the top row's Activ band, clear of its lines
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


def stack_rows(sizes: dict[str, dict], most: int, top_most: int | None = None) -> list[StackRow]:
    """The fingers of the six stack devices in as few rows as hold them, at most `most` fingers in a
    row and `top_most` in the top one. Pairs of top fingers and pairs of bottom fingers are spread
    evenly through the rows, and so are the three bottom devices, so that each stage draws on every row."""
    devices, _, _ = stack_devices(sizes)
    top_most = most if top_most is None else min(most, top_most)
    if top_most < 2:
        raise ValueError(f"{PULLUP}: a stack row holds {top_most} fingers; it needs at least 2")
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
    count = max(1, math.ceil((total - top_most) / most) + 1) if total > top_most else 1

    # deal the units out evenly within each row's room, then put a single at the end of a row
    while True:
        count = max(1, min(count, len(order)))
        caps = [most] * (count - 1) + [top_most]
        hosts = [k % count for k in range(len(singles))]
        room = [max(0, (caps[r] - hosts.count(r)) // 2) for r in range(count)]
        shares, left = [0] * count, len(order)
        for k, r in enumerate(sorted(range(count), key=lambda r: (room[r], r))):
            shares[r] = min(room[r], math.ceil(left / (count - k)))
            left -= shares[r]
        if not left or count >= len(order):
            break
        count += 1
    rows: list[list[tuple[Finger, ...]]] = []
    start = 0
    for share in shares:
        rows.append(list(order[start:start + share]))
        start += share
    for single, r in zip(singles, hosts):
        rows[r].append(single)
    if count == 1 and len(singles) == 2:
        rows[0].insert(0, rows[0].pop())  # two singles in one row: one at each end

    out = []
    for units_of_row, cap in zip(rows, caps):
        fingers, columns = _unit_columns(units_of_row)
        if len(fingers) > cap or not fingers or left:
            raise ValueError(f"{PULLUP}: {total} stack fingers do not fit {count} rows of at most {most} "
                             f"(the top one {top_most})")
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
    extras: db.Box = field(default_factory=db.Box)  # room for the other NWB devices
    turned: bool = False  # they lie turned in a band over the top row
    strap_metal3: db.Box = field(default_factory=db.Box)  # the VDDIO strap's Metal3, over the extras' band


def most_fingers(width_um: float, length: float, left_nets: int) -> int:
    """Fingers in a row that fits width_um with the side channels, the rings and their wells."""
    return fingers_in(row_room(width_um, left_nets), length)


def row_room(width_um: float, left_nets: int) -> int:
    """Room for a row's Activ and its end columns' Metal2 in a cell width_um wide, dbu."""
    return du(width_um) - 2 * _ring_reach() - _channel(left_nets) - _channel(len(RIGHT_NETS)) - du(ODD_M2)


def fingers_in(room: int, length: float) -> int:
    return max(0, (room - 2 * du(SD_OUT) + du(SD_IN)) // row_pitch(length))


def _channel(nets: int) -> int:
    """A bus edge to the outer edge of the outermost side-channel via pad."""
    return du(CHANNEL_GAP) + nets * du(SIDE_PITCH) - (du(SIDE_PITCH) - du(WIRE))


def _ring_reach() -> int:
    """The NWB ring's inner edge to the outer edge of the guard ring's NWell."""
    rw = du(RING)
    return du(RING_CLEAR) + rw + du(R.NW_E1) + du(R.NW_B1) + du(R.NW_E1) + rw + du(R.NW_E1)


def draw_stacks(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], width_um: float,
                upright: tuple[int, int] = (0, 0), turned: tuple[int, int] = (0, 0)) -> StackFrame:
    """The stack rows in the NWB well with its ties, room for the other NWB devices, the NWB ring
    and the VDDIO guard ring (width_um wide with its NWell, or the stack's width where that is
    more), the PAD strap along the bottom edge and the VDDIO strap along the top, both over the
    rings, and the stripes that carry PAD down and VDDIO up across the rows. The other NWB devices,
    upright or turned (width and height, dbu), stand upright beside the top row where that costs no
    row, else turned in a band over it; frame.extras is their place and frame.turned says which."""
    devices, finger, length = stack_devices(sizes)
    left_nets = [devices[n]["nodes"][1] for n in BOTTOMS]
    left_nets = list(dict.fromkeys(left_nets))
    wf, rw = du(finger), du(RING)
    half = du(WIRE) // 2
    wide = du(WIDE_SPACE)
    room = row_room(width_um, len(left_nets))
    most = fingers_in(room, length)
    rows = stack_rows(sizes, most)
    band = turned if turned[0] else (0, 0)
    if upright[0] and upright[1] + 2 * du(EXTRAS_MARGIN) <= wf:
        try:
            side = stack_rows(sizes, most, fingers_in(room - upright[0] - du(EXTRAS_GAP), length))
        except ValueError:
            side = []
        if side and len(side) == len(rows):
            rows, band = side, (0, 0)
    beside = upright if upright[0] and not band[0] else (0, 0)
    count = len(rows)

    # x: the buses span every row's Activ and column Metal2; the top row leaves room for the extras
    spans = []
    for row in rows:
        contacts, _ = _row_geometry(row, finger, length)
        m2 = [x + du(R.CNT_A) // 2 for x, net in zip(contacts, row.columns) if net != "node11"]
        total = row_width(len(row.fingers), length)
        spans.append((min([0] + [x - du(ODD_M2) // 2 for x in m2]), max([total] + [x + du(ODD_M2) // 2 for x in m2])))
    bus_left, bus_right = min(s[0] for s in spans), max(s[1] for s in spans)
    top_right = spans[-1][1]
    extras_left = top_right + du(EXTRAS_GAP) if beside[0] else top_right - band[0]
    right_base = max(bus_right, extras_left + beside[0]) if beside[0] else bus_right
    verticals = {}
    for k, net in enumerate(left_nets):
        verticals[net] = bus_left - du(CHANNEL_GAP) - half - k * du(SIDE_PITCH)
    for k, net in enumerate(RIGHT_NETS):
        verticals[net] = right_base + du(CHANNEL_GAP) + half + k * du(SIDE_PITCH)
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
            y += wf + rows[k - 1].depth() + du(PAD_BAND) + row.depth()
        bottoms.append(y)
    places = []
    for k, row in enumerate(rows):
        flipped = k % 2 == 1
        trans = db.Trans(db.Trans.M0, 0, bottoms[k] + wf) if flipped else db.Trans(0, bottoms[k])
        places.append(_RowPlace(row, trans, flipped))
    first_line = bottoms[0] - rows[0].depth()
    top_row = bottoms[-1] + wf
    top_lines = top_row + (rows[-1].depth() if count % 2 == 0 else du(NODE11_LINE) + du(LINE))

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

    # implant over every row and its gate lines
    psd_right = max(row_width(len(r.fingers), length) for r in rows) + du(R.PSD_C)
    for k, place in enumerate(places):
        low, high = -rows[k].depth(), wf + du(R.PSD_I1)
        a, b = place.trans * db.Point(0, low), place.trans * db.Point(0, high)
        box(cell, layout, "pSD", db.Box(-du(R.PSD_C), min(a.y, b.y), psd_right, max(a.y, b.y)))

    # buses: VDDIO between a row and the flipped one above it, PAD between a flipped row and the next
    buses = {"VDDIO": [], "PAD": []}
    for k in range(count - 1):
        low, high = bottoms[k] + wf, bottoms[k + 1]
        net = "VDDIO" if k % 2 == 0 else "PAD"
        buses[net].append(box(cell, layout, "Metal2", db.Box(bus_left, low, bus_right, high)))
    if count % 2 == 0:
        buses["PAD"].append(box(cell, layout, "Metal2", db.Box(bus_left, top_row, top_right, top_lines)))

    # tie the NWB well across each bus between two rows
    ties = [bottoms[k] + wf + du(TIE_GAP) + (rows[k].depth() if k % 2 else 0) for k in range(count - 1)]
    for y0 in ties:
        act = db.Box(inner_left - du(0.01), y0, inner_right + du(0.01), y0 + rw)
        box(cell, layout, "Activ", act)
        cnt = du(R.CNT_A)
        for x in cut_array(inner_right - inner_left, cnt, du(R.CNT_B), du(0.20)):
            box(cell, layout, "Cont", db.Box(inner_left + x, y0 + (rw - cnt) // 2, inner_left + x + cnt,
                                             y0 + (rw + cnt) // 2))
        box(cell, layout, "Metal1", db.Box(inner_left - du(0.10), y0 + du(TIE_M1), inner_right + du(0.10),
                                           y0 + rw - du(TIE_M1)))

    # the NWB ring round rows and extras, in one well
    inner_bottom = first_line - du(RING_GAP)
    band_bottom = top_lines + du(EXTRAS_MARGIN)
    inner_top = band_bottom + band[1] + du(RING_GAP) if band[0] else top_lines + du(RING_GAP)
    nwb_inner = db.Box(inner_left, inner_bottom, inner_right, inner_top)
    draw_ring(layout, cell, "ntap", "hv", nwb_inner.width() / 1000, nwb_inner.height() / 1000, RING,
              origin=(inner_left, inner_bottom))
    nwb_well = nwb_inner.enlarged(rw + du(R.NW_E1), rw + du(R.NW_E1))
    box(cell, layout, "NWell", nwb_well)

    # the VDDIO guard ring, NW.b1 clear of the NWB well, in its own NWell and as wide as the cell
    space = du(R.NW_B1) + du(R.NW_E1)
    guard_inner = nwb_well.enlarged(space, space)
    sides = 2 * (rw + du(R.NW_E1))
    guard_inner.right = max(guard_inner.right, guard_inner.left + du(width_um) - sides)
    draw_ring(layout, cell, "ntap", "hv", guard_inner.width() / 1000, guard_inner.height() / 1000, RING,
              origin=(guard_inner.left, guard_inner.bottom))
    guard_outer = guard_inner.enlarged(rw, rw)
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)
    full = guard_outer.enlarged(du(R.NW_E1), du(R.NW_E1))

    # PAD strap along the bottom edge, over the rings, and the first row's PAD columns down to it
    pad = draw_stack(layout, cell, STRAP_METALS[0], STRAP_METALS[-1], full.width() / 1000, STRAP,
                     origin=(full.left, full.bottom)).boxes[STRAP_METALS[0]]
    box(cell, layout, "Metal2", db.Box(bus_left, pad.top - du(1.0), bus_right, bottoms[0]))

    # VDDIO strap over the top rings, clear of the side channels, with vias to the guard ring
    strap_left = max(max(v for n, v in verticals.items() if n in left_nets) + half + wide, bus_left)
    strap_right = min([v for n, v in verticals.items() if n not in left_nets]
                      + ([extras_left] if beside[0] or band[0] else [])) - half - wide
    strap_bottom = top_row if count % 2 else top_lines + wide
    strap_top = guard_outer.top - edge
    if strap_top - strap_bottom < du(STRAP) or strap_right - strap_left < du(STRAP):
        raise ValueError(f"{PULLUP}: no room for a VDDIO strap of {STRAP:g} um over the stack")
    strap = box(cell, layout, "Metal2", db.Box(strap_left, strap_bottom, strap_right, strap_top))
    upper = draw_stack(layout, cell, "Metal3", STRAP_METALS[-1], (bus_right - strap_left) / 1000,
                       (strap_top - strap_bottom) / 1000, origin=(strap_left, strap_bottom)).boxes["Metal3"]
    cut_fill(cell, layout, "Via2", strap & upper)
    vias_across_row(cell, layout, strap_left, strap_right, guard_outer.top - rw // 2)

    # stripes: PAD down to its strap, VDDIO up to its own, each on Metal3 and Metal4
    stripes = _stripes(layout, cell, bus_left, bus_right, pad, strap, buses)

    # side-channel wires from their lowest line to the top of the guard ring
    top = full.top
    for net, x in verticals.items():
        if net == "PAD" or not reach[net]:
            continue
        box(cell, layout, "Metal2", wire_box(x, min(reach[net]), top))
    box(cell, layout, "Metal2", wire_box(verticals["PAD"], pad.top - du(1.0), top))

    extras = db.Box()
    if beside[0]:
        extras_bottom = bottoms[-1] + (wf - beside[1]) // 2
        extras = db.Box(extras_left, extras_bottom, extras_left + beside[0], extras_bottom + beside[1])
    elif band[0]:
        extras = db.Box(extras_left, band_bottom, extras_left + band[0], band_bottom + band[1])

    # carry the strap's Metal3 over the extras, for their VDDIO terms
    strap_metal3 = upper
    if not extras.empty() and extras.right > upper.right:
        strap_metal3 = box(cell, layout, "Metal3", db.Box(upper.left, upper.bottom, extras.right, upper.top))
    frame = StackFrame(top, guard_outer, verticals, top, strap, pad, nwb_inner, places, stripes, labels, extras,
                       bool(band[0]), strap_metal3)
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

ROW_GAP = 0.60  # between two parts back to back in one ring or well
PART_GAP = 0.45  # between parts side by side
ROW_RAILS = {"n": "VSSIO", "vpg": "VPG", "vddio": "VDDIO", "nwb": ""}

# VSSIO carries the logic's current alone: 1.25 mA on average, with peaks of 8.7 mA for a few ns,
# with UPB toggled at 50 MHz (fmax) at ff_hot and 30 pF on PAD, on the schematic (ngspice tran).
# Metal1 and Metal2 of 2 um carry 6 mA within JMAX, nearly five times the average.
VSSIO_STRAP = 2.0
BRIDGE = 1.0  # Metal1 from one VDDIO ring to the next


@dataclass
class Part:
    name: str
    size: dict
    scratch: db.Layout
    cell: db.Cell
    terms: Terminals
    extent: db.Box  # Activ, poly, implants and Metal1
    resistor: bool = False
    order: int = 0  # place in the schematic


def _part(name: str, size: dict, order: int = 0, turned: bool = False) -> Part:
    """A device drawn at the origin of its own layout: a resistor lying along x, a MOS with its
    fingers upright, or along x where turned."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    part = scratch.create_cell("part")
    resistor = size["model"] in RESISTORS
    if resistor:
        try:
            terms = RESISTORS[size["model"]](scratch, part, size["w"], size["l"])
        except ParamError as e:
            raise ParamError(f"{PULLUP} {name}: {e}") from None
    else:
        terms = _mos(scratch, part, name, size, well=False, owner=PULLUP)
    if resistor or turned:
        turned_layout = db.Layout()
        turned_layout.dbu = 0.001
        lying = turned_layout.create_cell("part")
        turn = db.Trans(db.Trans.R270, 0, 0)
        for index in scratch.layer_indexes():
            lying.shapes(turned_layout.layer(scratch.get_info(index))).insert(part.shapes(index), turn)
        terms = Terminals({k: b.transformed(turn) for k, b in terms.boxes.items()}, terms.bbox.transformed(turn))
        scratch, part = turned_layout, lying
    extent = db.Box()
    for kind in ("Activ", "GatPoly", "pSD", "nSD", "Metal1"):
        extent = extent + part.bbox_per_layer(layer(scratch, kind))
    for number, datatype in RES_LAYERS.values():
        extent = extent + part.bbox_per_layer(scratch.layer(number, datatype))
    if resistor:
        # EXTB.c: the resistor's EXTBlock clears the ring's pSD and its neighbours' by RES_GAP
        extent = extent.enlarged(du(RES_GAP) - du(RING_GAP), du(RES_GAP) - du(RING_GAP))
    return Part(name, size, scratch, part, terms, extent, resistor, order)


def _put(layout: db.Layout, cell: db.Cell, part: Part, trans: db.Trans) -> Terminals:
    for index in part.scratch.layer_indexes():
        cell.shapes(layout.layer(part.scratch.get_info(index))).insert(part.cell.shapes(index), trans)
    return Terminals({k: b.transformed(trans) for k, b in part.terms.boxes.items()}, part.terms.bbox.transformed(trans))


@dataclass
class Row:
    kind: str  # n, vpg, vddio or nwb
    parts: list[Part]
    facing: str  # "down": parts stand on the row's lower edge; "up": they hang from its upper edge, turned
    rail: db.Box = field(default_factory=db.Box)  # the ring side that its sources reach
    placed: dict[str, Terminals] = field(default_factory=dict)
    extent: db.Box = field(default_factory=db.Box)


def row_length(parts: list[Part]) -> int:
    return sum(p.extent.width() for p in parts) + max(0, len(parts) - 1) * du(PART_GAP)


def row_height(parts: list[Part]) -> int:
    return max((p.extent.height() for p in parts), default=0)


def draw_row(layout: db.Layout, cell: db.Cell, row: Row, xs: dict[str, int], edge: int) -> list[Term]:
    """Places a row's parts at their x with their rail-side edge at y = edge, straps each source
    on the row's rail to it, and returns the terminals that the router joins."""
    rail_net = ROW_RAILS[row.kind]
    terms = []
    extent = db.Box()
    for part in row.parts:
        x = xs[part.name]
        if row.facing == "down":
            trans = db.Trans(x - part.extent.left, edge - part.extent.bottom)
        else:
            trans = db.Trans(db.Trans.R180, x + part.extent.right, edge + part.extent.bottom)
        placed = _put(layout, cell, part, trans)
        row.placed[part.name] = placed
        extent = extent + part.extent.transformed(trans)
        nodes = part.size["nodes"]
        if part.resistor:
            if nodes[2] != "VSSIO":
                raise ValueError(f"{PULLUP}: {part.name}'s substrate is {nodes[2]}; the layout puts it on VSSIO")
            terms += [Term(nodes[0], placed.boxes["A"].center()), Term(nodes[1], placed.boxes["B"].center())]
            continue
        drain, gate, source = nodes[:3]
        if drain == rail_net and source != rail_net:
            drain, source = source, drain  # the S bus takes the rail; LVS takes either way round
        terms.append(Term(gate, placed.boxes["G"].center()))
        half = du(WIRE) // 2
        d = placed.boxes["D"]
        if d.width() > d.height():
            terms.append(Term(drain, db.Point(d.right - du(R.CNT_A) // 2, d.center().y),
                              along=_bus_span(d.left + half, d.right - du(R.CNT_A) // 2)))
        else:
            terms.append(Term(drain, d.center()))
        s = placed.boxes["S"]
        if source == rail_net and rail_net:
            box(cell, layout, "Metal1", db.Box(s.left, min(s.bottom, row.rail.bottom), s.left + du(WIRE),
                                               max(s.top, row.rail.top)))
        elif s.width() > s.height():
            terms.append(Term(source, db.Point(s.left + du(0.30), s.center().y),
                              along=_bus_span(s.left + du(0.30), s.right - half)))
        else:
            terms.append(Term(source, s.center()))
    row.extent = extent
    return terms


def _bus_span(left: int, right: int) -> tuple[int, int] | None:
    return (left, right) if left < right else None


def logic_parts(sizes: dict[str, dict]) -> dict[str, list[Part]]:
    """Every device but the stacks, by where it goes: nMOS and resistors on VSSIO, pMOS by body."""
    groups: dict[str, list[Part]] = {"n": [], "vpg": [], "vddio": [], "nwb": []}
    for order, (name, size) in enumerate(sizes.items()):
        if name in TOPS + BOTTOMS:
            continue
        model = size["model"]
        if model in RESISTORS:
            groups["n"].append(_part(name, _device(sizes, name, model, PULLUP), order))
            continue
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise ValueError(f"{PULLUP}: {name} is {model}; the layout draws sg13_hv_nmos, sg13_hv_pmos and "
                             f"{', '.join(RESISTORS)}")
        body = size["nodes"][3]
        kind = {"sg13_hv_nmos": {"VSSIO": "n"}, "sg13_hv_pmos": {"VPG": "vpg", "VDDIO": "vddio", "NWB": "nwb"}}[model]
        if body not in kind:
            raise ValueError(f"{PULLUP}: {name}'s body is {body}; the layout has no well for it")
        groups[kind[body]].append(_part(name, _device(sizes, name, model, PULLUP), order))
    return groups


@dataclass
class Column:
    lower: Part  # stands on the lower edge
    upper: Part | None  # hangs from the upper edge, back to back with the lower
    width: int


def columns_at(parts: list[Part], height: int) -> list[Column] | None:
    """The parts in columns of one, or two back to back, within height; None if one is taller.
    Tallest first, each part takes as partner the part nearest its own width that fits beside it."""
    gap = du(ROW_GAP)
    free = sorted(parts, key=lambda p: (-p.extent.height(), -p.extent.width(), p.name))
    if free and free[0].extent.height() > height:
        return None
    columns = []
    while free:
        lower = free.pop(0)
        fits = [p for p in free if lower.extent.height() + gap + p.extent.height() <= height]
        upper = min(fits, key=lambda p: (abs(p.extent.width() - lower.extent.width()), -p.extent.height(), p.name),
                    default=None)
        if upper:
            free.remove(upper)
        width = max(lower.extent.width(), upper.extent.width() if upper else 0)
        columns.append(Column(lower, upper, width))
    return sorted(columns, key=lambda c: min(p.order for p in (c.lower, c.upper) if p))


def columns_width(columns: list[Column]) -> int:
    return sum(c.width for c in columns) + max(0, len(columns) - 1) * du(PART_GAP)


def pack(parts: list[Part], room: int, least: int = 0) -> tuple[int, list[Column]]:
    """The least height, from `least` up, at which the parts fit `room` in columns, and the columns."""
    if not parts:
        return least, []
    gap = du(ROW_GAP)
    heights = {p.extent.height() for p in parts} | {a.extent.height() + gap + b.extent.height()
                                                    for a in parts for b in parts if a is not b}
    for height in sorted(h for h in heights | {least} if h >= least):
        columns = columns_at(parts, height)
        if columns is not None and columns_width(columns) <= room:
            return height, columns
    names = ", ".join(p.name for p in parts[:3]) + (" ..." if len(parts) > 3 else "")
    raise ValueError(f"{PULLUP}: {len(parts)} parts ({names}) need {columns_width(columns_at(parts, max(heights))) / 1000:g} "
                     f"um side by side; the cell leaves {room / 1000:g} um")


def place_columns(columns: list[Column], left: int) -> dict[str, int]:
    """x of each part's extent: the lower flush left in its column, the upper flush right."""
    xs, x = {}, left
    for c in columns:
        xs[c.lower.name] = x
        if c.upper:
            xs[c.upper.name] = x + c.width - c.upper.extent.width()
        x += c.width + du(PART_GAP)
    return xs


@dataclass
class Well:
    """A ring of rows back to back: what `columns` place between its lower and upper edge."""

    kind: str
    columns: list[Column]
    inner: db.Box = field(default_factory=db.Box)  # the ring's inner edge
    start: int | None = None  # x of the first column, if not RING_GAP inside the ring
    rows: dict[str, Row] = field(default_factory=dict)

    def draw(self, layout: db.Layout, cell: db.Cell, rails: list[db.Box] | None = None) -> list[Term]:
        """The rows inside the ring's inner box, their sources on its lower and upper side (or on
        the rails given); their terminals."""
        gap = du(RING_GAP)
        xs = place_columns(self.columns, self.inner.left + gap if self.start is None else self.start)
        low, high = rails or (_ring_side(self.inner, "bottom"), _ring_side(self.inner, "top"))
        lower = Row(self.kind, [c.lower for c in self.columns], "down", low)
        upper = Row(self.kind, [c.upper for c in self.columns if c.upper], "up", high)
        self.rows = {"lower": lower, "upper": upper}
        return (draw_row(layout, cell, lower, xs, self.inner.bottom + gap)
                + draw_row(layout, cell, upper, xs, self.inner.top - gap))


def _well_box(layout: db.Layout, cell: db.Cell, inner: db.Box) -> None:
    """The NWell of an ntap ring's inside, and one pSD over the pMOS in it."""
    grow = du(RING) + du(R.NW_E1)
    box(cell, layout, "NWell", inner.enlarged(grow, grow))
    box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), inner))


def _apart(terms: list[Term]) -> None:
    """Moves terms along their buses until no two stand closer than REACH in x, except terms of one
    net on one x: each will take a Metal2 line straight up past the others."""
    def clear(t: Term, x: int) -> bool:
        return all(abs(x - o.at.x) >= REACH or (o.net == t.net and o.at.x == x) for o in terms if o is not t)

    for t in sorted(terms, key=lambda t: (t.along is None, t.at.y)):
        if clear(t, t.at.x):
            continue
        found = None
        if t.along:
            step = du(R.GRID)
            candidates = range(t.along[0], t.along[1] + 1, step)
            found = min((x for x in candidates if clear(t, x)), key=lambda x: abs(x - t.at.x), default=None)
        if found is None:
            raise ValueError(f"{PULLUP}: no room for {t.net}'s line up from ({t.at.x / 1000:g}, {t.at.y / 1000:g})")
        t.at = db.Point(found, t.at.y)


def _extras(layout: db.Layout, cell: db.Cell, parts: list[Part], frame: StackFrame) -> list[Term]:
    """The other NWB devices in their room, each terminal straight up to the top of the stacks on
    Metal2; the terms there that the router joins."""
    if frame.turned:
        parts = [_part(p.name, p.size, p.order, turned=True) for p in parts]
    xs, x = {}, frame.extras.left
    for part in parts:
        xs[part.name] = x
        x += part.extent.width() + du(PART_GAP)
    row = Row("nwb", parts, "down")
    found = draw_row(layout, cell, row, xs, frame.extras.bottom)
    if frame.turned:
        # A turned device's gate contact sits beside its source bus: take the gate along the
        # device's edge on Metal1 until its via clears the source's line.
        for part in parts:
            g = row.placed[part.name].boxes["G"]
            gate = next(t for t in found if t.at == g.center())
            source = max((t.at.x for t in found if t is not gate and row.placed[part.name].boxes["S"].contains(t.at)),
                         default=g.center().x)
            x = max(g.center().x, source + REACH)
            box(cell, layout, "Metal1", db.Box(g.left, g.bottom, x + du(WIRE) // 2, g.top))
            gate.at = db.Point(x, g.center().y)
    _apart(found)
    out = []
    half = du(WIRE) // 2
    for t in found:
        via_at(cell, layout, t.at)

        # A VDDIO term under the strap goes up into its Metal3 by a Via2. Routed on a track, it
        # crosses node 11 and PAD in the band and leaves node 11 no track.
        joint = _strap_joint(t, frame.strap_metal3)
        if joint is not None:
            box(cell, layout, "Metal2", wire_box(t.at.x, t.at.y - half, joint.y + half))
            box(cell, layout, "Via2", db.Box(joint.x - du(R.VN_A) // 2, joint.y - du(R.VN_A) // 2,
                                             joint.x + du(R.VN_A) // 2, joint.y + du(R.VN_A) // 2))
            continue

        box(cell, layout, "Metal2", wire_box(t.at.x, t.at.y - half, frame.top))
        out.append(Term(t.net, db.Point(t.at.x, frame.top), via=False))
    return out


STRAP_JOINT_MARGIN = 0.20  # a Via2 pad inside the strap's Metal3


def _strap_joint(t: Term, metal3: db.Box) -> db.Point | None:
    """Where a VDDIO term's Metal2 line meets the strap's Metal3 above it, or None."""
    if t.net != "VDDIO" or metal3.empty():
        return None
    inset = du(WIRE) // 2 + du(STRAP_JOINT_MARGIN)
    y = metal3.top - inset
    if not metal3.left + inset <= t.at.x <= metal3.right - inset or y - t.at.y < du(WIRE):
        return None
    return db.Point(t.at.x, y)


def draw_pullup3(layout: db.Layout, cell: db.Cell, sizes: dict[str, dict], width_um: float = 80.0) -> None:
    """The stacks (draw_stacks) with the other NWB devices, and over them the logic inside one VDDIO
    guard ring that shares its lower side with the stacks' own: the nMOS and resistors in one
    VSSIO ring with the VDDIO pMOS in their well beside it, and above those the VPG pMOS in one VPG
    well. Each ring or well holds two rows back to back. Every net of the logic runs on Metal3 over
    the rows, with Metal2 stubs or Metal4 lifts down to its terminals (route)."""
    groups = logic_parts(sizes)
    rw, gap = du(RING), du(RING_GAP)
    edge = (rw - du(R.CNT_A)) // 2 - du(R.M1_C1)  # a ring's Activ edge to its Metal1
    wide = du(WIDE_SPACE)
    nw_e, nw_f = du(R.NW_E1), du(R.NW_F1)

    # the stacks and the other NWB devices
    extras = groups["nwb"]
    turned = [_part(p.name, p.size, p.order, turned=True) for p in extras]
    frame = draw_stacks(layout, cell, sizes, width_um, (row_length(extras), row_height(extras)),
                        (row_length(turned), row_height(turned)))
    terms = [Term(net, db.Point(x, frame.top), via=False) for net, x in frame.verticals.items()]
    if extras:
        terms += _extras(layout, cell, extras, frame)

    # x: the nMOS ring NW.f1 inside the guard ring's well, the VDDIO well against its right side
    guard_inner = frame.outer.enlarged(-rw, -rw)
    n_left = guard_inner.left + nw_e + nw_f
    n_start = n_left + edge + du(VSSIO_STRAP) + wide
    vddio_height, vddio_columns = pack(groups["vddio"], guard_inner.width())
    v_right = guard_inner.right - nw_e - nw_e - rw  # its well meets the guard ring's
    v_left = v_right - columns_width(vddio_columns) - 2 * gap if vddio_columns else v_right + rw + nw_e
    n_room = v_left - rw - nw_e - nw_f - rw - gap - n_start
    n_height, n_columns = pack(groups["n"], n_room)

    # x: the VPG well NW.b1 inside the guard ring's well, its parts NW.c1 inside its own
    p_well_left = guard_inner.left + nw_e + du(R.NW_B1)
    p_room = guard_inner.width() - 2 * (nw_e + du(R.NW_B1) + du(R.NW_C1))
    p_height, p_columns = pack(groups["vpg"], p_room)

    # y: the nMOS ring NW.f1 over the shared side's well, the VPG well NW.f1 over the nMOS ring
    base = frame.outer.top
    n_bottom = base + nw_e + nw_f
    n_inner = db.Box(n_left + rw, n_bottom + rw, n_start + columns_width(n_columns) + gap,
                     n_bottom + rw + gap + n_height + gap)
    n_top = n_inner.top + rw
    v_inner = db.Box(v_left, n_inner.bottom, v_right, n_inner.bottom + gap + vddio_height + gap)
    p_well_bottom = max(n_top + nw_f, v_inner.top + rw + nw_e + du(R.NW_B1))
    p_inner = db.Box(p_well_left + du(R.NW_C1) - gap, p_well_bottom + nw_e + rw,
                     guard_inner.right - nw_e - du(R.NW_B1) - du(R.NW_C1) + gap,
                     p_well_bottom + nw_e + rw + gap + p_height + gap)
    p_well = db.Box(p_well_left, p_well_bottom, guard_inner.right - nw_e - du(R.NW_B1), p_inner.top + rw + nw_e)
    guard_inner = db.Box(guard_inner.left, base, guard_inner.right, p_well.top + du(R.NW_B1) + nw_e)

    # the guard ring, its lower side drawn again over the stacks' upper one
    draw_ring(layout, cell, "ntap", "hv", guard_inner.width() / 1000, guard_inner.height() / 1000, RING,
              origin=(guard_inner.left, guard_inner.bottom))

    # the nMOS ring and its VSSIO strap
    n_well = Well("n", n_columns, n_inner, n_start)
    draw_ring(layout, cell, "ptap", "hv", n_inner.width() / 1000, n_inner.height() / 1000, RING,
              origin=(n_inner.left, n_inner.bottom))
    vssio = draw_stack(layout, cell, "Metal1", "Metal2", VSSIO_STRAP, (n_top - n_bottom - 2 * edge) / 1000,
                       origin=(n_left + edge, n_bottom + edge)).boxes["Metal2"]
    terms += n_well.draw(layout, cell)

    # the VDDIO well, its ring joined to the guard ring's right side
    if vddio_columns:
        vddio_well = Well("vddio", vddio_columns, v_inner)
        draw_ring(layout, cell, "ntap", "hv", v_inner.width() / 1000, v_inner.height() / 1000, RING,
                  origin=(v_inner.left, v_inner.bottom))
        terms += vddio_well.draw(layout, cell)
        _well_box(layout, cell, v_inner)
        y = v_inner.center().y
        box(cell, layout, "Metal1", db.Box(v_inner.right, y - du(BRIDGE) // 2, guard_inner.right + edge,
                                           y + du(BRIDGE) // 2))

    # the VPG well, tied by a strip along each row's rail
    strips = []
    for y in (p_inner.bottom - rw, p_inner.top):
        strips.append(draw_tap(layout, cell, "ntap", "hv", (p_inner.width() - 2 * gap) / 1000, RING,
                               origin=(p_inner.left + gap, y), well=False).boxes["T"])

    # join the strips with Metal1 at both ends of the well, outside the rows
    for x in (p_well.left + du(R.M1_C1), p_well.right - du(R.M1_C1) - du(WIRE)):
        box(cell, layout, "Metal1", db.Box(x, strips[0].bottom, x + du(WIRE), strips[1].top))
        for strip in strips:
            box(cell, layout, "Metal1", db.Box(min(x, strip.left), strip.bottom, max(x + du(WIRE), strip.right),
                                               strip.top))
    p_rows = Well("vpg", p_columns, p_inner)
    terms += p_rows.draw(layout, cell, strips)
    box(cell, layout, "NWell", p_well)
    box(cell, layout, "pSD", _extent(layout, cell, ("pSD",), p_inner))

    # a VDDIO tap on the guard ring's upper side, over the VPG pMOS that VDDIO reaches
    guard_side = _ring_side(guard_inner, "top")
    vddio_x = sorted(t.at.x for t in terms if t.net == "VDDIO" and p_inner.contains(t.at))
    tap_x = vddio_x[len(vddio_x) // 2] if vddio_x else guard_side.center().x
    terms.append(Term("VDDIO", db.Point(tap_x, guard_side.center().y)))
    top = guard_inner.top + rw + nw_e

    # every net of the logic on Metal3 over the rows
    routes = route(terms, frame.top + SHORT, top - du(WIRE), [(vssio, "VSSIO")])
    draw_routes(layout, cell, routes, terms)
    lines = {("logic", t.net): pad_at(t.at) for t in reversed(terms) if t.via}
    rows = {"n1": n_well.rows["lower"], "n2": n_well.rows["upper"], "p1": p_rows.rows["lower"],
            "p2": p_rows.rows["upper"]}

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


# ---- the PCell ----------------------------------------------------------------------------------

STACK_PARAMS = ("w_top1", "w_top2", "w_top3", "w_st1", "w_st2", "w_st3")
STACK_WIDTH_MAX = 2000.0  # um, a device of the stacks: past it a width is taken for a slip of the unit


class StackError(ParamError):
    """A PullUp3 parameter that the stacks cannot take."""


def pullup_width(name: str, value) -> float:
    """A width in um from a SPICE string ("220u", "0.22m", "2.2e-4", in metres) or a plain number in um."""
    um = pcell_width("PullUp3", name, value, StackError, ("220u", "0.22m", "2.2e-4"))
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
