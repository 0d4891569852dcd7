"""Device PCells: Mos, Series, Tap, GuardRing, ViaStack, Rppd, Rhigh, drawn from the kit's layers by name.

Each has a plain drawing function (used by the circuit PCells and `elm build`, so a bad parameter
raises ParamError at once) and a klayout.db PCellDeclarationHelper wrapper for the elm_drive library.

Mos, as drawn (x along the channel, fingers vertical):

    D bus (Metal1)    =======================   drains rise to it
    fingers           | S |g| D |g| S |g| D |   Activ, GatPoly fingers, Cont columns, Metal1 strips
    S bus (Metal1)    =======================   sources fall to it; it crosses the poly bar
    poly bar        G[]-----------------------  gate contact at the left end, outside Activ

The terminals come back as boxes on Metal1, so a circuit wires to them and never reaches inside.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import rules as R
from ..kit import CUTS, METALS
from .geometry import ParamError, box, cut_array, du, du_up, layer

# Extra width of the S and D buses and of the poly bar over their minimum, for current and a
# contact row: a bus carries a contact's width plus an enclosure each side.
BUS_W = 0.30
POLY_BAR_H = R.CNT_A + 2 * R.CNT_D  # 0.30 um: one contact row in GatPoly
GATE_CONT_X = 0.20  # gate contact's right edge left of Activ, so that its Metal1 clears the S bus by M1.b
GATE_PAD_W = 0.40  # Metal1 over a series stack's gate contact: room for a Via1 along the bar
END_PAD_REACH = 0.19  # a series stack's end pad past its contact, outward, for M1.d's area


@dataclass
class Terminals:
    """Metal1 boxes of a drawn device, in the cell's database units."""

    boxes: dict[str, db.Box] = field(default_factory=dict)
    bbox: db.Box = field(default_factory=db.Box)


def check_mos(kind: str, mtype: str, w: float, l: float, nf: int) -> float:
    """Refuses sizes outside the kit's range; returns the finger width in um."""
    if kind not in ("lv", "hv"):
        raise ParamError(f"Mos kind must be 'lv' (sg13_lv_*) or 'hv' (sg13_hv_*), not {kind!r}")
    if mtype not in ("nmos", "pmos"):
        raise ParamError(f"Mos type must be 'nmos' or 'pmos', not {mtype!r}")
    if not isinstance(nf, int) or nf < 1 or nf > R.MOS_NF_MAX:
        raise ParamError(f"Mos fingers must be a whole number from 1 to {R.MOS_NF_MAX}, not {nf!r}")
    lmin = R.MOS_L_MIN[kind]
    if l < lmin - 1e-9:
        raise ParamError(f"Mos l={l:g} um is under the {kind} minimum of {lmin:g} um")
    if l > R.MOS_L_MAX + 1e-9:
        raise ParamError(f"Mos l={l:g} um is over the maximum of {R.MOS_L_MAX:g} um")
    if du(l) * 1e-3 != round(l, 6):
        raise ParamError(f"Mos l={l:g} um is not on the kit's {R.GRID * 1000:g} nm grid")
    wf = w / nf
    if wf < R.MOS_W_MIN_CONTACTED - 1e-9:
        raise ParamError(
            f"Mos finger width w/nf={wf:g} um is under {R.MOS_W_MIN_CONTACTED:g} um, the narrowest "
            "finger that takes a contact (Cnt.a + 2 Cnt.c)")
    if wf > R.MOS_W_MAX + 1e-9:
        raise ParamError(f"Mos finger width w/nf={wf:g} um is over {R.MOS_W_MAX:g} um")
    if abs(du(wf) * 1e-3 - wf) > 1e-9:
        raise ParamError(f"Mos finger width w/nf={wf:g} um is not on the kit's {R.GRID * 1000:g} nm grid")
    return wf


def draw_mos(layout: db.Layout, cell: db.Cell, kind: str, mtype: str, w: float, l: float, nf: int = 1,
             origin: tuple[int, int] = (0, 0), well: bool = True) -> Terminals:
    """Draws one MOS with w the total width in um. The lower left of Activ sits at origin (dbu).
    Returns its G, S and D terminals on Metal1 and its bounding box."""
    wf_um = check_mos(kind, mtype, w, l, nf)
    ox, oy = origin
    t = db.Trans(ox, oy)
    wf, gl = du(wf_um), du(l)
    sd_out = du(R.CNT_C + R.CNT_A + R.CNT_F)  # 0.34 um
    sd_in = du(R.CNT_F + R.CNT_A + R.CNT_F)  # 0.38 um
    width = 2 * sd_out + nf * gl + (nf - 1) * sd_in
    cnt, gext, bus = du(R.CNT_A), du(R.GAT_C), du(BUS_W)
    put = lambda name, b: box(cell, layout, name, b.transformed(t))  # noqa: E731

    act = put("Activ", db.Box(0, 0, width, wf))
    ys = cut_array(wf, cnt, du(R.CNT_B), du(R.CNT_C))
    # Source and drain columns: 0, 2, 4 ... are sources, 1, 3 ... drains.
    cols = []
    for j in range(nf + 1):
        if j == 0:
            x = du(R.CNT_C)
        elif j == nf:
            x = width - du(R.CNT_C) - cnt
        else:
            x = sd_out + j * gl + (j - 1) * sd_in + du(R.CNT_F)
        cols.append(x)
        for y in ys:
            put("Cont", db.Box(x, y, x + cnt, y + cnt))
    # Poly: fingers from the bar below Activ to GAT_C above it.
    bar_top = -gext
    bar_bot = bar_top - du(POLY_BAR_H)
    gx = []
    for i in range(nf):
        x0 = sd_out + i * (gl + sd_in)
        gx.append(x0)
        put("GatPoly", db.Box(x0, bar_bot, x0 + gl, wf + gext))
    gc_r = -du(GATE_CONT_X)
    gc = db.Box(gc_r - cnt, bar_bot + du(R.CNT_D), gc_r, bar_bot + du(R.CNT_D) + cnt)
    put("GatPoly", db.Box(gc.left - du(R.CNT_D), bar_bot, gx[-1] + gl, bar_top))
    put("Cont", gc)
    m1e = du(R.M1_C1)
    g_m1 = db.Box(gc.left - m1e, bar_bot - du(0.12), gc.right + m1e, bar_top)
    put("Metal1", g_m1)
    # Metal1: strips over the columns, the S bus below Activ (over the poly bar), the D bus above.
    s_bus = db.Box(cols[0], -gext - bus, cols[-1] + cnt, -gext)
    d_bus = db.Box(cols[1], wf + gext, cols[-1] + cnt if nf % 2 == 1 else cols[-2] + cnt, wf + gext + bus)
    for j, x in enumerate(cols):
        if j % 2 == 0:
            put("Metal1", db.Box(x, -gext, x + cnt, wf))
        else:
            put("Metal1", db.Box(x, 0, x + cnt, wf + gext))
    put("Metal1", s_bus)
    put("Metal1", d_bus)
    # Implant, well and thick oxide.
    fe = db.Box(gc.left - du(R.CNT_D), bar_bot, width, wf + gext)  # all FEOL shapes
    if mtype == "pmos":
        top = max(gext + du(R.PSD_C), du(R.PSD_I1 if kind == "hv" else R.PSD_I))
        put("pSD", db.Box(-du(R.PSD_C), bar_bot - du(R.PSD_C), width + du(R.PSD_C), wf + top)
            + db.Box(fe.left - du(R.PSD_C), fe.bottom - du(R.PSD_C), fe.right, fe.top))
    outline = act.transformed(t.inverted())
    if mtype == "pmos" and well:
        enc = du(R.NW_C1 if kind == "hv" else R.NW_C)
        nw = outline.enlarged(enc, enc) + fe.enlarged(du(R.NW_C), du(R.NW_C))
        put("NWell", nw)
        outline = outline + nw
    if kind == "hv":
        tgo = fe.enlarged(du_up(R.TGO_C), du_up(R.TGO_C)) + act.transformed(t.inverted()).enlarged(
            du_up(R.TGO_A), du_up(R.TGO_C))
        if mtype == "pmos" and well:
            tgo = tgo + nw
        put("ThickGateOx", tgo)
        outline = outline + tgo
    outline = outline + fe + g_m1 + s_bus + d_bus
    return Terminals({"G": g_m1.transformed(t), "S": s_bus.transformed(t), "D": d_bus.transformed(t)},
                     outline.transformed(t))


def check_series(kind: str, mtype: str, w: float, l: float, gates: int) -> float:
    """Refuses a series stack outside the kit's range; returns the strip width in um."""
    if not isinstance(gates, int) or gates < 1 or gates > R.MOS_NF_MAX:
        raise ParamError(f"Series gates must be a whole number from 1 to {R.MOS_NF_MAX}, not {gates!r}")
    return check_mos(kind, mtype, w, l, 1)


def draw_series(layout: db.Layout, cell: db.Cell, kind: str, mtype: str, w: float, l: float, gates: int,
                origin: tuple[int, int] = (0, 0), gate_at: float | None = None,
                well: bool = True) -> Terminals:
    """Draws MOS in series on one Activ strip w um high, contacted only at its two ends. The lower
    left of Activ sits at origin (dbu). Every gate hangs from one poly bar under the strip, with a
    single contact gate_at um from the strip's left end (default: its middle).
    Returns S (left end), D (right end) and G on Metal1, and the bounding box."""
    check_series(kind, mtype, w, l, gates)
    ox, oy = origin
    t = db.Trans(ox, oy)
    put = lambda name, b: box(cell, layout, name, b.transformed(t))  # noqa: E731
    wf, gl, cnt, gext = du(w), du(l), du(R.CNT_A), du(R.GAT_C)
    end = du(R.CNT_C + R.CNT_A + R.CNT_F)
    gap = du(R.GAT_B1 if kind == "hv" else R.GAT_B)
    width = 2 * end + gates * gl + (gates - 1) * gap

    # strip and its end contacts
    put("Activ", db.Box(0, 0, width, wf))
    ys = cut_array(wf, cnt, du(R.CNT_B), du(R.CNT_C))
    cols = (du(R.CNT_C), width - du(R.CNT_C) - cnt)
    for x in cols:
        for y in ys:
            put("Cont", db.Box(x, y, x + cnt, y + cnt))

    # gates and the bar below the strip
    bar_top = -gext
    bar_bot = bar_top - du(POLY_BAR_H)
    lefts = [end + i * (gl + gap) for i in range(gates)]
    for x in lefts:
        put("GatPoly", db.Box(x, bar_bot, x + gl, wf + gext))
    put("GatPoly", db.Box(lefts[0], bar_bot, lefts[-1] + gl, bar_top))

    # gate contact on the bar
    half = cnt // 2
    if gate_at is None:
        centre = width // 2
    else:
        centre = du(gate_at)
        low, high = lefts[0] + du(R.CNT_D) + half, lefts[-1] + gl - du(R.CNT_D) - half
        if not low <= centre <= high:
            raise ParamError(f"Series gate contact at {gate_at:g} um lies off the poly bar "
                             f"({low / 1000:g} to {high / 1000:g} um from the strip's left end)")
    gc = db.Box(centre - half, bar_bot + du(R.CNT_D), centre + half, bar_bot + du(R.CNT_D) + cnt)
    put("Cont", gc)
    m1e = du(R.M1_C1)
    pad_w = du(GATE_PAD_W)
    g_m1 = put("Metal1", _m1_area(db.Box(centre - pad_w // 2, gc.bottom - m1e, centre + pad_w // 2,
                                         gc.top + m1e)))

    # end pads reach outward past Activ, to keep clear of the bar and the gates
    low_y, high_y = ys[0] - m1e, ys[-1] + cnt + m1e
    reach = du(END_PAD_REACH)
    s_m1 = put("Metal1", _m1_area(db.Box(cols[0] - reach, low_y, cols[0] + cnt + m1e, high_y)))
    d_m1 = put("Metal1", _m1_area(db.Box(cols[1] - m1e, low_y, cols[1] + cnt + reach, high_y)))

    # implant, well and thick oxide
    fe = db.Box(0, bar_bot, width, wf + gext)
    outline = fe
    if mtype == "pmos":
        top = max(gext + du(R.PSD_C), du(R.PSD_I1 if kind == "hv" else R.PSD_I))
        outline = outline + put("pSD", db.Box(-du(R.PSD_C), bar_bot - du(R.PSD_C), width + du(R.PSD_C),
                                               wf + top)).transformed(t.inverted())
    if mtype == "pmos" and well:
        enc = du(R.NW_C1 if kind == "hv" else R.NW_C)
        nw = db.Box(0, 0, width, wf).enlarged(enc, enc) + fe.enlarged(du(R.NW_C), du(R.NW_C))
        outline = outline + put("NWell", nw).transformed(t.inverted())
    if kind == "hv":
        tgo = fe.enlarged(du_up(R.TGO_C), du_up(R.TGO_C))
        if mtype == "pmos" and well:
            tgo = tgo + nw
        outline = outline + put("ThickGateOx", tgo).transformed(t.inverted())
    return Terminals({"S": s_m1, "D": d_m1, "G": g_m1}, outline.transformed(t) + s_m1 + d_m1)


def check_tap(ttype: str, kind: str, w: float, h: float) -> None:
    if ttype not in ("ntap", "ptap"):
        raise ParamError(f"Tap type must be 'ntap' or 'ptap', not {ttype!r}")
    if kind not in ("lv", "hv"):
        raise ParamError(f"Tap kind must be 'lv' or 'hv', not {kind!r}")
    least = R.CNT_A + 2 * R.CNT_C
    for name, v in (("w", w), ("h", h)):
        if v < least - 1e-9:
            raise ParamError(f"Tap {name}={v:g} um is under {least:g} um, the least Activ that holds a contact")


def draw_tap(layout: db.Layout, cell: db.Cell, ttype: str, kind: str, w: float, h: float,
             origin: tuple[int, int] = (0, 0), well: bool = True) -> Terminals:
    """A well tie (ntap, in NWell) or substrate tie (ptap, in pSD): Activ w x h um, contacts, Metal1."""
    check_tap(ttype, kind, w, h)
    t = db.Trans(*origin)
    put = lambda name, b: box(cell, layout, name, b.transformed(t))  # noqa: E731
    aw, ah, cnt = du(w), du(h), du(R.CNT_A)
    act = put("Activ", db.Box(0, 0, aw, ah))
    xs = cut_array(aw, cnt, du(R.CNT_B), du(R.CNT_C))
    ys = cut_array(ah, cnt, du(R.CNT_B), du(R.CNT_C))
    for x in xs:
        for y in ys:
            put("Cont", db.Box(x, y, x + cnt, y + cnt))
    m1e = du(R.M1_C1)
    m1 = db.Box(xs[0] - m1e, ys[0] - m1e, xs[-1] + cnt + m1e, ys[-1] + cnt + m1e)
    m1 = _m1_area(m1)
    put("Metal1", m1)
    outline = db.Box(0, 0, aw, ah) + m1
    if ttype == "ntap" and well:
        enc = du(R.NW_E1 if kind == "hv" else R.NW_E)
        outline = outline + put("NWell", db.Box(0, 0, aw, ah).enlarged(enc, enc)).transformed(t.inverted())
    if ttype == "ptap":
        outline = outline + put("pSD", db.Box(0, 0, aw, ah).enlarged(du(0.03), du(0.03))).transformed(
            t.inverted())
    if kind == "hv":
        outline = outline + put("ThickGateOx", db.Box(0, 0, aw, ah).enlarged(
            du_up(R.TGO_A), du_up(R.TGO_A))).transformed(t.inverted())
    return Terminals({"T": m1.transformed(t)}, outline.transformed(t))


def _m1_area(m1: db.Box) -> db.Box:
    """Grows a small Metal1 box upward until it meets M1.d's least area."""
    need = du(1.0) * du(1.0) * R.M1_D
    while m1.width() * m1.height() < need:
        m1 = db.Box(m1.left, m1.bottom, m1.right, m1.top + du(0.01))
    return m1


def check_ring(ttype: str, kind: str, inner_w: float, inner_h: float, ring: float) -> None:
    check_tap(ttype, kind, ring, ring)
    if inner_w <= 0 or inner_h <= 0:
        raise ParamError(f"GuardRing inner size must be positive, not {inner_w:g} x {inner_h:g} um")


def draw_ring(layout: db.Layout, cell: db.Cell, ttype: str, kind: str, inner_w: float, inner_h: float,
              ring: float = 0.36, origin: tuple[int, int] = (0, 0)) -> Terminals:
    """A closed guard ring of ntap (in its own NWell) or ptap round an open inner rectangle whose lower
    left corner is at origin. Returns the ring's Metal1 as terminal T (its lower side) and the outline."""
    check_ring(ttype, kind, inner_w, inner_h, ring)
    t = db.Trans(*origin)
    iw, ih, rw, cnt = du(inner_w), du(inner_h), du(ring), du(R.CNT_A)
    inner = db.Box(0, 0, iw, ih)
    outer = inner.enlarged(rw, rw)
    act = db.Region(outer) - db.Region(inner)
    cell.shapes(layer(layout, "Activ")).insert(act.transformed(t))
    m1e, sp, mar = du(R.M1_C1), du(R.CNT_B), du(R.CNT_C)
    cy = (rw - cnt) // 2  # a contact centred across the ring
    # Contacts: full rows along the bottom and top sides, columns on the left and right between them.
    for x in cut_array(outer.width(), cnt, sp, mar):
        for y in (outer.bottom + cy, inner.top + cy):
            box(cell, layout, "Cont", db.Box(outer.left + x, y, outer.left + x + cnt, y + cnt).transformed(t))
    for y in cut_array(ih + 2 * cy - 2 * sp, cnt, sp, 0):
        yy = y - cy + sp
        for x in (outer.left + cy, inner.right + cy):
            box(cell, layout, "Cont", db.Box(x, yy, x + cnt, yy + cnt).transformed(t))
    m1 = db.Region(outer.enlarged(-(cy - m1e), -(cy - m1e))) - db.Region(inner.enlarged(cy - m1e, cy - m1e))
    cell.shapes(layer(layout, "Metal1")).insert(m1.transformed(t))
    bound = outer
    if ttype == "ntap":
        enc = du(R.NW_E1 if kind == "hv" else R.NW_E)
        nw = db.Region(outer.enlarged(enc, enc)) - db.Region(inner.enlarged(-enc, -enc))
        cell.shapes(layer(layout, "NWell")).insert(nw.transformed(t))
        bound = outer.enlarged(enc, enc)
    else:
        e = du(0.03)
        cell.shapes(layer(layout, "pSD")).insert((db.Region(outer.enlarged(e, e)) - db.Region(inner.enlarged(-e, -e)))
                                      .transformed(t))
    if kind == "hv":
        e = du_up(R.TGO_A)
        tgo = outer.enlarged(e, e)
        box(cell, layout, "ThickGateOx", tgo.transformed(t))
        bound = bound + tgo
    low = db.Box(outer.left + cy - m1e, outer.bottom + cy - m1e, outer.right - cy + m1e, outer.bottom + cy + cnt + m1e)
    return Terminals({"T": low.transformed(t)}, bound.transformed(t))


_STACK = {
    # cut: (width, space, enclosure in the metal below, enclosure in the metal above, least metal width above)
    # Via1 to Via4 take the array space of V1.b1 and Vn.b1, so that any array size is legal.
    "Via1": (R.V1_A, R.V1_B1, R.V1_C1, R.VN_C1, R.MN_A),
    "Via2": (R.VN_A, R.VN_B1, R.VN_C1, R.VN_C1, R.MN_A),
    "Via3": (R.VN_A, R.VN_B1, R.VN_C1, R.VN_C1, R.MN_A),
    "Via4": (R.VN_A, R.VN_B1, R.VN_C1, R.TV1_C, R.MN_A),
    "TopVia1": (R.TV1_A, R.TV1_B, R.TV1_C, R.TV1_D, R.TM1_A),
    "TopVia2": (R.TV2_A, R.TV2_B, R.TV2_C, R.TV2_D, R.TM2_A),
}


def check_stack(bottom: str, top: str, w: float, h: float) -> None:
    if bottom not in METALS or top not in METALS:
        raise ParamError(f"ViaStack layers must be among {', '.join(METALS)}: not {bottom!r} to {top!r}")
    lo, hi = METALS.index(bottom), METALS.index(top)
    if hi <= lo:
        raise ParamError(f"ViaStack top {top} must lie above bottom {bottom}")
    for cut in CUTS[lo:hi]:
        cw, _, e_lo, e_hi, mw = _STACK[cut]
        least = max(cw + 2 * max(e_lo, e_hi), mw)
        if min(w, h) < least - 1e-9:
            raise ParamError(f"ViaStack {w:g} x {h:g} um is too small for {cut}: it needs {least:g} um a side")


def draw_stack(layout: db.Layout, cell: db.Cell, bottom: str, top: str, w: float, h: float,
               origin: tuple[int, int] = (0, 0)) -> Terminals:
    """Metal from bottom to top, w x h um each, with as many cuts at each level as fit."""
    check_stack(bottom, top, w, h)
    t = db.Trans(*origin)
    lo, hi = METALS.index(bottom), METALS.index(top)
    area = db.Box(0, 0, du(w), du(h))
    for m in METALS[lo:hi + 1]:
        box(cell, layout, m, area.transformed(t))
    for cut in CUTS[lo:hi]:
        cw, cs, e_lo, e_hi, _ = _STACK[cut]
        e = du_up(max(e_lo, e_hi))
        c, s = du(cw), du(cs)
        for x in cut_array(area.width(), c, s, e):
            for y in cut_array(area.height(), c, s, e):
                box(cell, layout, cut, db.Box(x, y, x + c, y + c).transformed(t))
    return Terminals({bottom: area.transformed(t), top: area.transformed(t)}, area.transformed(t))


# Resistor layers of the kit (sg13g2.lyp), apart from kit.LAYERS
RES_LAYERS = {"SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0)}


def _res_box(cell: db.Cell, layout: db.Layout, name: str, b: db.Box) -> db.Box:
    cell.shapes(layout.layer(*RES_LAYERS[name])).insert(b)
    return b


def check_rppd(w: float, l: float, b: int, name: str = "Rppd") -> None:
    """Refuses an rppd (or rhigh, whose rules Rhi.a and Rhi.f are the same) outside the kit's range or
    one that this PCell cannot draw."""
    rules = {"Rppd": ("Rppd.a", "Rppd.e"), "Rhigh": ("Rhi.a", "Rhi.f")}[name]
    if not isinstance(b, int) or isinstance(b, bool) or b != 0:
        raise ParamError(f"{name} b={b!r}: only a straight body (b=0) is drawn; bends are not")
    for key, value, least, most, rule in (("w", w, R.RPPD_A, R.RPPD_W_MAX, rules[0]),
                                          ("l", l, R.RPPD_E, R.RPPD_L_MAX, rules[1])):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise ParamError(f"{name} {key}={value!r} is not a length in um")
        if value < least - 1e-9:
            raise ParamError(f"{name} {key}={value:g} um is under the minimum of {least:g} um ({rule})")
        if value > most + 1e-9:
            raise ParamError(f"{name} {key}={value:g} um is over the kit's maximum of {most:g} um")
        if abs(du(value) * 1e-3 - value) > 1e-9:
            raise ParamError(f"{name} {key}={value:g} um is not on the kit's {R.GRID * 1000:g} nm grid")


def draw_rhigh(layout: db.Layout, cell: db.Cell, w: float, l: float, b: int = 0,
               origin: tuple[int, int] = (0, 0)) -> Terminals:
    """Draws an rhigh of w x l um: an rppd whose implant also carries nSD, identical to its pSD (Rhi.b)."""
    check_rppd(w, l, b, "Rhigh")
    terms = draw_rppd(layout, cell, w, l, b, origin)
    box(cell, layout, "nSD", terms.bbox)
    return terms


def draw_rppd(layout: db.Layout, cell: db.Cell, w: float, l: float, b: int = 0,
              origin: tuple[int, int] = (0, 0)) -> Terminals:
    """Draws an rppd of w x l um, its body running up from origin (dbu), the lower left of the
    poly under SalBlock. Returns A (lower end) and B (upper end) on Metal1, and the bounding box."""
    check_rppd(w, l, b)
    t = db.Trans(*origin)
    put = lambda name, shape: box(cell, layout, name, shape.transformed(t))  # noqa: E731
    put_res = lambda name, shape: _res_box(cell, layout, name, shape.transformed(t))  # noqa: E731
    width, length, cnt = du(w), du(l), du(R.CNT_A)
    to_cont = du(R.RPPD_C)
    head = to_cont + cnt + du(R.CNT_D)

    # body under SalBlock, contact heads on GatPoly
    put_res("PolyRes", db.Box(0, 0, width, length))
    put("GatPoly", db.Box(0, -head, width, 0))
    put("GatPoly", db.Box(0, length, width, length + head))

    # Keep each contact row exactly Rppd.c from SalBlock: the deck refuses it nearer or farther.
    xs = cut_array(width, cnt, du(R.CNT_B), du(R.CNT_D))
    rows = (-to_cont - cnt, length + to_cont)
    for y in rows:
        for x in xs:
            put("Cont", db.Box(x, y, x + cnt, y + cnt))

    # Metal1 across each head
    m1e = du(R.M1_C1)
    low = put("Metal1", db.Box(0, rows[0] - m1e, width, rows[0] + cnt + m1e))
    high = put("Metal1", db.Box(0, rows[1] - m1e, width, rows[1] + cnt + m1e))

    # SalBlock on the body alone, pSD and EXTBlock over all the poly
    sal_side = du(R.SAL_C)
    put_res("SalBlock", db.Box(-sal_side, 0, width + sal_side, length))
    end = max(du_up(R.RPPD_B), du_up(R.RPPD_D))
    side = max(sal_side, end)
    implant = db.Box(-side, -head - end, width + side, length + head + end)
    put("pSD", implant)
    put_res("EXTBlock", implant)
    return Terminals({"A": low, "B": high}, implant.transformed(t))


# ---- klayout.db PCells -------------------------------------------------------------------------

class Mos(db.PCellDeclarationHelper):
    """sg13_lv or sg13_hv MOS, w total um, l um, nf fingers."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "lv or hv", default="hv")
        self.param("mtype", self.TypeString, "nmos or pmos", default="nmos")
        self.param("w", self.TypeDouble, "total width (um)", default=2.0)
        self.param("l", self.TypeDouble, "length (um)", default=0.45)
        self.param("nf", self.TypeInt, "fingers", default=1)

    def display_text_impl(self):
        return f"Mos sg13_{self.kind}_{self.mtype} w={self.w:g} l={self.l:g} nf={self.nf}"

    def produce_impl(self):
        draw_mos(self.layout, self.cell, self.kind, self.mtype, self.w, self.l, self.nf)


class Series(db.PCellDeclarationHelper):
    """sg13_lv or sg13_hv MOS in series on one strip, w um wide, each gate l um long."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "lv or hv", default="hv")
        self.param("mtype", self.TypeString, "nmos or pmos", default="pmos")
        self.param("w", self.TypeDouble, "width (um)", default=0.3)
        self.param("l", self.TypeDouble, "length of each gate (um)", default=10.0)
        self.param("gates", self.TypeInt, "gates", default=2)

    def display_text_impl(self):
        return f"Series {self.gates} x sg13_{self.kind}_{self.mtype} w={self.w:g} l={self.l:g}"

    def produce_impl(self):
        draw_series(self.layout, self.cell, self.kind, self.mtype, self.w, self.l, self.gates)


class Tap(db.PCellDeclarationHelper):
    """ntap or ptap, Activ w x h um."""

    def __init__(self):
        super().__init__()
        self.param("ttype", self.TypeString, "ntap or ptap", default="ptap")
        self.param("kind", self.TypeString, "lv or hv", default="hv")
        self.param("w", self.TypeDouble, "width (um)", default=0.5)
        self.param("h", self.TypeDouble, "height (um)", default=1.0)

    def produce_impl(self):
        draw_tap(self.layout, self.cell, self.ttype, self.kind, self.w, self.h)


class GuardRing(db.PCellDeclarationHelper):
    """A closed ntap or ptap ring round an inner rectangle."""

    def __init__(self):
        super().__init__()
        self.param("ttype", self.TypeString, "ntap or ptap", default="ptap")
        self.param("kind", self.TypeString, "lv or hv", default="hv")
        self.param("inner_w", self.TypeDouble, "inner width (um)", default=5.0)
        self.param("inner_h", self.TypeDouble, "inner height (um)", default=5.0)
        self.param("ring", self.TypeDouble, "ring Activ width (um)", default=0.36)

    def produce_impl(self):
        draw_ring(self.layout, self.cell, self.ttype, self.kind, self.inner_w, self.inner_h, self.ring)


class ViaStack(db.PCellDeclarationHelper):
    """Metal and vias from one metal to another, Metal1 to TopMetal2."""

    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeString, "bottom metal", default="Metal1")
        self.param("top", self.TypeString, "top metal", default="TopMetal2")
        self.param("w", self.TypeDouble, "width (um)", default=2.0)
        self.param("h", self.TypeDouble, "height (um)", default=2.0)

    def produce_impl(self):
        draw_stack(self.layout, self.cell, self.bottom, self.top, self.w, self.h)


class _PolyResistor(db.PCellDeclarationHelper):
    title = ""
    length = 0.0

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "width (um)", default=0.5)
        self.param("l", self.TypeDouble, "length (um)", default=self.length)
        self.param("b", self.TypeInt, "bends", default=0)

    def display_text_impl(self):
        return f"{self.title} w={self.w:g} l={self.l:g} b={self.b}"


class Rppd(_PolyResistor):
    """rppd, the unsalicided p+ poly resistor: w and l um, b bends."""
    title, length = "Rppd", 17.0

    def produce_impl(self):
        draw_rppd(self.layout, self.cell, self.w, self.l, self.b)


class Rhigh(_PolyResistor):
    """rhigh, the unsalicided high-resistance poly resistor: w and l um, b bends."""
    title, length = "Rhigh", 3.0

    def produce_impl(self):
        draw_rhigh(self.layout, self.cell, self.w, self.l, self.b)
