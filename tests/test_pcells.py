"""Device PCell limits: a case just past each limit is refused, and the limit itself is drawn."""
from __future__ import annotations

import klayout.db as db
import pytest

from elm_drive.pcells.devices import draw_mos, draw_stack, draw_tap
from elm_drive.pcells.geometry import ParamError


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
