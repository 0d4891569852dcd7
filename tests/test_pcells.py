"""Device PCell limits: a case just past each limit is refused, and the limit itself is drawn."""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from elm_drive import rules as R
from elm_drive.pcells.devcells import DEVICE_CELLS
from elm_drive.pcells.devices import RES_LAYERS, draw_mos, draw_rhigh, draw_rppd, draw_series, draw_stack, draw_tap
from elm_drive.pcells.geometry import ParamError, layer
from elm_drive.pcells.library import LIBRARY, register_library
from elm_drive.schematic import ports

ROOT = Path(__file__).resolve().parents[1]


def _cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("t")


def _activ(layout, cell):
    return not cell.bbox_per_layer(layout.layer(1, 0)).empty()


def mos(kind="hv", mtype="nmos", w=2.0, l=0.45, nf=1):
    layout, cell = _cell()
    draw_mos(layout, cell, kind, mtype, w, l, nf)
    return _activ(layout, cell)


@pytest.mark.parametrize("mtype", ["nmos", "pmos"])
def test_hv_length(mtype):
    assert mos("hv", mtype, l=0.45)
    with pytest.raises(ParamError, match="under the hv minimum"):
        mos("hv", mtype, l=0.445)


def test_lv_length():
    assert mos("lv", l=0.13)
    with pytest.raises(ParamError, match="under the lv minimum"):
        mos("lv", l=0.125)


def test_finger_width():
    assert mos(w=0.30)
    with pytest.raises(ParamError, match="finger width"):
        mos(w=0.295)
    # the limit is per finger
    assert mos(w=0.60, nf=2)
    with pytest.raises(ParamError, match="finger width"):
        mos(w=0.59, nf=2)


def test_fingers():
    assert mos(nf=1)
    with pytest.raises(ParamError, match="fingers"):
        mos(nf=0)


def test_length_off_grid():
    assert mos(l=0.455)
    with pytest.raises(ParamError, match="grid"):
        mos(l=0.452)


def test_kind_and_type():
    with pytest.raises(ParamError, match="kind"):
        mos(kind="nokit")
    with pytest.raises(ParamError, match="type"):
        mos(mtype="npn")


@pytest.mark.parametrize("ttype", ["ntap", "ptap"])
def test_tap_least(ttype):
    layout, cell = _cell()
    draw_tap(layout, cell, ttype, "hv", 0.30, 0.30)
    assert _activ(layout, cell)
    with pytest.raises(ParamError, match="least Activ"):
        draw_tap(*_cell(), ttype, "hv", 0.295, 0.30)
    with pytest.raises(ParamError, match="least Activ"):
        draw_tap(*_cell(), ttype, "hv", 0.30, 0.295)


def test_via_stack_least():
    layout, cell = _cell()
    draw_stack(layout, cell, "Metal1", "TopMetal2", 2.0, 2.0)
    top_via = layout.layer(133, 0)  # TopVia2
    assert not cell.bbox_per_layer(top_via).empty()
    with pytest.raises(ParamError, match="TopVia2"):
        draw_stack(*_cell(), "Metal1", "TopMetal2", 1.995, 2.0)


def test_via_stack_order():
    with pytest.raises(ParamError, match="above"):
        draw_stack(*_cell(), "Metal3", "Metal2", 2.0, 2.0)
    with pytest.raises(ParamError, match="above"):
        draw_stack(*_cell(), "Metal2", "Metal2", 2.0, 2.0)
    with pytest.raises(ParamError, match="among"):
        draw_stack(*_cell(), "Metal1", "Metal9", 2.0, 2.0)


def series(kind="hv", mtype="pmos", w=0.3, l=10.0, gates=2, gate_at=None):
    layout, cell = _cell()
    terms = draw_series(layout, cell, kind, mtype, w, l, gates, gate_at=gate_at)
    return layout, cell, terms


def test_series_length():
    assert _activ(*series(l=10.0)[:2])
    with pytest.raises(ParamError, match="over the maximum"):
        series(l=10.005)
    assert _activ(*series(l=0.45)[:2])
    with pytest.raises(ParamError, match="under the hv minimum"):
        series(l=0.445)


def test_series_width():
    assert _activ(*series(w=0.30)[:2])
    with pytest.raises(ParamError, match="finger width"):
        series(w=0.295)


def test_series_gates():
    assert _activ(*series(gates=1)[:2])
    assert _activ(*series(l=0.45, gates=R.MOS_NF_MAX)[:2])
    with pytest.raises(ParamError, match="gates"):
        series(gates=0)
    with pytest.raises(ParamError, match="gates"):
        series(l=0.45, gates=R.MOS_NF_MAX + 1)


def test_series_contacts_only_at_the_ends():
    layout, cell, terms = series(gates=3)
    activ = db.Region(cell.shapes(layout.layer(1, 0)))
    on_activ = db.Region(cell.shapes(layout.layer(6, 0))) & activ
    assert on_activ.count() == 2
    xs = sorted(c.bbox().left for c in on_activ.each())
    assert xs[0] < terms.boxes["S"].right and xs[1] > terms.boxes["D"].left


@pytest.mark.parametrize("kind, space", [("hv", R.GAT_B1), ("lv", R.GAT_B)])
def test_series_gate_space(kind, space):
    layout, cell, _ = series(kind=kind, l=0.45 if kind == "hv" else 0.13, gates=3)
    activ = db.Region(cell.shapes(layout.layer(1, 0)))
    gates = sorted((g.bbox() for g in (db.Region(cell.shapes(layout.layer(5, 0))) & activ).each()),
                   key=lambda b: b.left)
    assert len(gates) == 3
    assert {b.left - a.right for a, b in zip(gates, gates[1:])} == {round(space * 1000)}


def test_series_gate_contact_on_the_bar():
    # the bar runs from the first gate's left edge (0.34 um) to the last gate's right edge
    low, high = 0.34 + R.CNT_D + R.CNT_A / 2, 0.34 + 2 * 10.0 + R.GAT_B1 - R.CNT_D - R.CNT_A / 2
    for at in (low, high):
        layout, cell, terms = series(gate_at=at)
        assert terms.boxes["G"].center().x == round(at * 1000)
    for at in (low - 0.005, high + 0.005):
        with pytest.raises(ParamError, match="off the poly bar"):
            series(gate_at=at)


def rppd(w=0.5, l=17.0, b=0):
    layout, cell = _cell()
    terms = draw_rppd(layout, cell, w, l, b)
    return layout, cell, terms


def _shapes(layout, cell, numbers):
    return sorted((s.bbox() for s in cell.shapes(layout.layer(*numbers)).each()), key=lambda b: b.bottom)


@pytest.mark.parametrize("name, least, most", [("w", R.RPPD_A, R.RPPD_W_MAX), ("l", R.RPPD_E, R.RPPD_L_MAX)])
def test_rppd_limits(name, least, most):
    print(f"rppd {name} from {least} to {most} um")
    for value in (least, most):
        layout, cell, _ = rppd(**{name: value})
        assert not cell.bbox_per_layer(layout.layer(*RES_LAYERS["PolyRes"])).empty()
    with pytest.raises(ParamError, match="under the minimum"):
        rppd(**{name: least - 0.005})
    with pytest.raises(ParamError, match="over the kit's maximum"):
        rppd(**{name: most + 0.005})
    with pytest.raises(ParamError, match="grid"):
        rppd(**{name: least + 0.002})


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), True])
def test_rppd_refuses_garbled_sizes(value):
    for name in ("w", "l"):
        with pytest.raises(ParamError, match="not a length"):
            rppd(**{name: value})


@pytest.mark.parametrize("bends", [1, -1, 2, 0.5, "0", True, None])
def test_rppd_refuses_bends(bends):
    with pytest.raises(ParamError, match="bends are not"):
        rppd(b=bends)


def test_rppd_size_and_terminals():
    layout, cell, terms = rppd()
    print(f"rppd w=0.5 l=17: {terms.bbox.width() / 1000:g} x {terms.bbox.height() / 1000:g} um")
    assert (terms.bbox.width(), terms.bbox.height()) == (900, 18220)
    assert cell.bbox() == terms.bbox
    contacts = _shapes(layout, cell, (6, 0))
    assert len(contacts) == 2
    assert terms.boxes["A"].contains(contacts[0].p1) and terms.boxes["A"].contains(contacts[0].p2)
    assert terms.boxes["B"].contains(contacts[1].p1) and terms.boxes["B"].contains(contacts[1].p2)
    assert terms.boxes["A"].top < 0 < 17000 < terms.boxes["B"].bottom


@pytest.mark.parametrize("w", [0.5, 0.84, 1.9])
def test_rppd_contacts_keep_rppd_c(w):
    layout, cell, _ = rppd(w=w, l=2.0)
    salblock = _shapes(layout, cell, RES_LAYERS["SalBlock"])
    assert len(salblock) == 1 and (salblock[0].bottom, salblock[0].top) == (0, 2000)
    contacts = _shapes(layout, cell, (6, 0))
    gaps = {salblock[0].bottom - c.top for c in contacts if c.top <= 0}
    gaps |= {c.bottom - salblock[0].top for c in contacts if c.bottom >= 2000}
    assert gaps == {round(R.RPPD_C * 1000)}
    per_row = len(contacts) // 2
    print(f"rppd w={w}: {per_row} contacts an end")
    pitch = round((R.CNT_A + R.CNT_B) * 1000)
    assert per_row == (round((w - 2 * R.CNT_D + R.CNT_B) * 1000)) // pitch


def test_rppd_origin():
    layout, cell = _cell()
    terms = draw_rppd(layout, cell, 0.5, 2.0, origin=(1000, -3000))
    body = _shapes(layout, cell, RES_LAYERS["PolyRes"])
    assert body == [db.Box(1000, -3000, 1500, -1000)]
    assert cell.bbox() == terms.bbox


def test_res_layers_are_the_kits():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert path.is_file(), f"the kit's layer properties are missing: {path}"
    kit_layers = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source and "/" in source:
            ln, dt = source.split("@")[0].split("/")
            kit_layers[name.strip()] = (int(ln), int(dt))
    for name, numbers in RES_LAYERS.items():
        assert kit_layers.get(f"{name}.drawing") == numbers, name


def library_resistor(name: str, w: float, l: float) -> tuple[db.Layout, db.Cell]:
    # Place a resistor PCell of the library and check its body
    register_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, LIBRARY, {"w": w, "l": l, "b": 0})
    assert cell is not None
    body = cell.bbox_per_layer(layout.layer(*RES_LAYERS["PolyRes"]))
    assert (body.width(), body.height()) == (round(w * 1000), round(l * 1000))
    return layout, cell


def test_library_draws_rppd():
    library_resistor("Rppd", 1.0, 5.0)


def test_library_draws_rhigh_with_nsd_identical_to_psd():
    layout, cell = library_resistor("Rhigh", 0.5, 3.1)
    psd = db.Region(cell.shapes(layer(layout, "pSD")))
    nsd = db.Region(cell.shapes(layer(layout, "nSD")))
    print("pSD:", psd.bbox().to_dtype(layout.dbu), "nSD:", nsd.bbox().to_dtype(layout.dbu))
    assert not nsd.is_empty() and (psd ^ nsd).is_empty()


def test_rhigh_refuses_a_short_body():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ParamError, match=re.escape("Rhigh l=0.45 um is under the minimum of 0.5 um (Rhi.f)")):
        draw_rhigh(layout, layout.create_cell("r"), 0.5, 0.45)


def test_dev_rppd_labels_are_the_schematics_ports():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = DEVICE_CELLS["elm_dev_rppd"](layout)
    texts = {s.text.string for s in cell.shapes(layout.layer(8, 2)).each() if s.is_text()}
    assert texts == set(ports(ROOT / "cells" / "elm_dev_rppd.spice", "elm_dev_rppd"))
