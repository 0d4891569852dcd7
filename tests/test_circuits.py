"""elm_ls12_33 and elm_pd2dio_x8 as drawn: sizes the drawings refuse, their ports, and their PCells."""
from __future__ import annotations

import copy
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from elm_drive import catalogue
from elm_drive.pcells import PullDown2, WidthError
from elm_drive.pcells.circuits import (CIRCUIT_CELLS, COLUMN_M1, COLUMN_M2, COLUMN_STUB, HV_NMOS_FINGER_MAX,
                                       HV_NMOS_NG_MAX, HV_NMOS_W_MIN, IOL_MA, JMAX_M1, JMAX_M2, _fingers,
                                       draw_level_shifter, draw_pulldown2, level_shifter, pulldown2,
                                       pulldown_sizes, pulldown_width)
from elm_drive.pcells.devices import RES_LAYERS
from elm_drive.pcells.geometry import ParamError, layer
from elm_drive.pcells.library import LIBRARY, register_library
from elm_drive.schematic import device_sizes, ports, spice_number
from elm_drive.views.lef import lef_text

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "elm_ls12_33.spice"
PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2"}
KEEP = []


def same_drawing(reference: db.Cell, other: db.Cell) -> int:
    """Assert that two cells hold the same shapes on every layer of the first; the layers compared."""
    compared = 0
    for index in reference.layout().layer_indexes():
        info = reference.layout().get_info(index)
        mine = db.Region(reference.begin_shapes_rec(index))
        theirs = db.Region(other.begin_shapes_rec(other.layout().layer(info)))
        assert (mine ^ theirs).is_empty(), f"layer {info} differs"
        compared += 1
    return compared

def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    KEEP.append(layout)  # a Cell does not keep its Layout alive
    return layout


def drawn(sizes=None) -> db.Cell:
    layout = new_layout()
    if sizes is None:
        return level_shifter(layout)
    cell = layout.create_cell("elm_ls12_33")
    draw_level_shifter(layout, cell, sizes)
    return cell


def labels(cell: db.Cell) -> dict[str, tuple[str, db.Point, db.Region]]:
    """Port name -> (metal, label point, pin shapes of that layer) in the top cell."""
    layout = cell.layout()
    found = {}
    for (number, datatype), metal in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        pins = db.Region(cell.shapes(index))
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (metal, db.Point(shape.text.x, shape.text.y), pins)
    return found


def test_every_port_labelled():
    cell = drawn()
    print("drawn elm_ls12_33:", cell.dbbox())
    found = labels(cell)
    assert sorted(found) == sorted(ports(SCHEMATIC, "elm_ls12_33"))
    for name, (metal, point, pins) in found.items():
        assert any(p.inside(point) for p in pins.each()), f"{name} is on no {metal} pin shape"
    # A on the lv side, Y and YB on the hv side
    assert found["A"][1].x < min(found["Y"][1].x, found["YB"][1].x)
    assert found["A"][0] == "Metal2"


def test_lef_pins_in_port_order():
    cell = drawn()
    text = lef_text(cell, catalogue.CELLS["elm_ls12_33"].pin_facts())
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ports(SCHEMATIC, "elm_ls12_33")
    assert "  CLASS BLOCK ;" in text


def test_load_just_past_the_limit():
    with pytest.raises(ParamError, match=r"XQD2A\.\.F: .*l=10\.005 um is over the maximum"):
        level_shifter(new_layout(), ROOT / "tests" / "cases" / "ls12_33_long_load.spice")


def sized(**changes) -> dict:
    sizes = copy.deepcopy(device_sizes(SCHEMATIC, "elm_ls12_33"))
    for name, values in changes.items():
        sizes[name].update(values)
    return sizes


def test_latch_just_under_the_hv_length():
    with pytest.raises(ParamError, match=r"XQN5: .*l=0\.445 um is under the hv minimum"):
        drawn(sized(XQN5={"l": 0.445}))


def test_load_strip_needs_one_size():
    with pytest.raises(ValueError, match=r"XQD2A\.\.F must share one w and l"):
        drawn(sized(XQD2C={"w": 0.4}))


def test_wrong_model_and_missing_device():
    with pytest.raises(ValueError, match="XIP is sg13_hv_pmos in the schematic; the layout draws sg13_lv_pmos"):
        drawn(sized(XIP={"model": "sg13_hv_pmos"}))
    sizes = sized()
    del sizes["XQN6"]
    with pytest.raises(ValueError, match="the schematic has no XQN6"):
        drawn(sizes)


def test_sizes_follow_the_schematic():
    loads = ("XQD2A", "XQD2B", "XQD2C", "XQD2D", "XQD2E", "XQD2F")
    cell = drawn(sized(**{n: {"l": 9.0} for n in loads}))
    layout = cell.layout()
    channels = db.Region(cell.shapes(layout.layer(5, 0))) & db.Region(cell.shapes(layout.layer(1, 0)))
    long_gates = [g for g in channels.each() if g.bbox().width() == 9000]
    assert len(long_gates) == len(loads)


def test_pcell_equals_the_drawing():
    register_library()
    library = db.Library.library_by_name(LIBRARY)
    assert "LevelShifter" in library.layout().pcell_names()
    layout = new_layout()
    variant = layout.create_cell("LevelShifter", LIBRARY, {})
    assert variant is not None
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    compared = same_drawing(drawn(), top)
    print(f"LevelShifter equals level_shifter() on {compared} layers")
    assert compared >= 10


# ---- elm_pd2dio_x8 and PullDown2 ----------------------------------------------------------------

PD_SCHEMATIC = ROOT / "cells" / "elm_pd2dio_x8.spice"


def gate_widths(cell: db.Cell) -> list[int]:
    """Each channel's width along the gate, in dbu, over every shape below cell."""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    return [g.bbox().height() for g in (poly & active).each()]


def test_pulldown_ports_and_node4():
    layout = new_layout()
    cell = CIRCUIT_CELLS["elm_pd2dio_x8"](layout)
    print("drawn elm_pd2dio_x8:", cell.dbbox())
    found = labels(cell)
    assert sorted(found) == sorted(ports(PD_SCHEMATIC, "elm_pd2dio_x8"))
    for name, (metal, point, pins) in found.items():
        assert any(p.inside(point) for p in pins.each()), f"{name} is on no {metal} pin shape"
    texts = [s.text.string for s in cell.shapes(layout.layer(8, 0)).each(db.Shapes.STexts)]
    assert texts == ["node4"]
    text = lef_text(cell, catalogue.CELLS["elm_pd2dio_x8"].pin_facts())
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ["DN", "PAD", "NWB", "VDDIO", "VSSIO"]
    assert cell.dbbox().width() < 80


def test_pulldown_takes_the_schematics_sizes():
    sizes = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    widths = gate_widths(CIRCUIT_CELLS["elm_pd2dio_x8"](new_layout()))
    expected = [round(s["w"] / s["ng"] * 1000) for s in sizes.values() if s["model"].startswith("sg13_")
                for _ in range(s["ng"])]
    for name in ("XQN1", "XQN2"):
        print(name, sizes[name]["ng"], "fingers of", sizes[name]["w"] / sizes[name]["ng"], "um")
        assert sizes[name]["w"] / sizes[name]["ng"] <= HV_NMOS_FINGER_MAX
    assert sorted(widths) == sorted(expected)


@pytest.mark.parametrize("value", ["200u", "0.2m", "2e-4", "200U", 200, 200.0])
def test_width_in_both_forms(value):
    assert pulldown_width("w_cs", value) == 200.0


@pytest.mark.parametrize("value, says", [
    ("0.295u", "outside sg13_hv_nmos's 0.3 to 1000 um"),
    (0.295, "outside"),
    ("1000.005u", "1000.005 um, outside"),
    (1000.005, "outside"),
    ("200x", "not a SPICE width"),
    ("", "not a SPICE width"),
    (None, "give a SPICE width"),
    ("u200", "not a SPICE width"),
    ("200", "'200' is 200 m as a SPICE value: give the unit, such as '200u'"),
    ("1.1e-3", "'1.1e-3' is 1100 um, outside"),
    (True, "give a SPICE width"),
])
def test_width_refused(value, says):
    with pytest.raises(WidthError, match=re.escape(says)) as e:
        PullDown2(new_layout(), w_cs=value, w_dio="20u")
    assert isinstance(e.value, ValueError) and "\n" not in str(e.value)
    print(e.value)


def test_width_at_the_limits():
    assert pulldown_width("w_dio", "0.3u") == 0.3
    assert pulldown_width("w_cs", 1000) == 1000.0
    sizes = pulldown_sizes(w_cs="500u", w_dio="0.3u")
    assert (sizes["XQN1"]["ng"], sizes["XQN2"]["ng"]) == (100, 1)
    with pytest.raises(WidthError, match="500.005 um does not split into at most 100 fingers of 5 um"):
        pulldown_sizes(w_cs="500.005u", w_dio="0.3u")


def test_width_off_the_grid():
    with pytest.raises(WidthError, match="does not split into at most 100 fingers"):
        PullDown2(new_layout(), w_cs="200.001u", w_dio="20u")


@pytest.mark.parametrize("stages", [1, "3", "two", 2.0, None])
def test_stages_refused(stages):
    with pytest.raises(WidthError, match="exactly 2 stages"):
        PullDown2(new_layout(), w_cs="200u", w_dio="120u", stages=stages)


def test_pulldown2_at_user_widths():
    layout = new_layout()
    cell = PullDown2(layout, w_cs="200u", w_dio="120u", stages="2")
    other = PullDown2(layout, w_cs=200, w_dio=120.0, stages=2)
    assert cell.layout() is layout and other.cell_index() == cell.cell_index()
    widths = gate_widths(cell)
    print("PullDown2 200u/120u:", cell.dbbox(), len(widths), "gates")
    assert sorted(w for w in widths if w == 5000) == [5000] * 64  # 40 + 24 fingers of 5 um
    assert not cell.bbox().empty() and cell.dbbox().width() < 80


def test_finger_counts_follow_the_widths():
    own = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    same = pulldown_sizes(w_cs=f"{own['XQN1']['w']:g}u", w_dio=f"{own['XQN2']['w']:g}u")
    assert same["XQN1"]["ng"] == own["XQN1"]["ng"] and same["XQN2"]["ng"] == own["XQN2"]["ng"]
    finger = own["XQN1"]["w"] / own["XQN1"]["ng"]
    wider = pulldown_sizes(w_cs=own["XQN1"]["w"] + finger, w_dio=own["XQN2"]["w"])
    assert wider["XQN1"]["ng"] == own["XQN1"]["ng"] + 1


@pytest.mark.parametrize("width, fingers", [(10.0, 1), (10.005, 3), (201.0, 24), (1000.0, 100)])
def test_fewest_fingers_of_10_um(width, fingers):
    assert _fingers("w_cs", width, 10.0) == fingers


def test_no_fingers_fit():
    with pytest.raises(WidthError, match="200.005 um does not split"):
        _fingers("w_cs", 200.005, 10.0)
    with pytest.raises(WidthError, match="does not split"):
        _fingers("w_cs", 1000.005, 10.0)


def test_the_kits_hv_nmos_range():
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    path = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    assert path.is_file(), f"the kit's PCell parameters are missing: {path}"
    text = path.read_text()
    kit = {k: v for k, v in re.findall(r'"(nmosHV_\w+)":\s*"([^"]*)"', text)}
    assert spice_number(kit["nmosHV_minW"]) * 1e6 == pytest.approx(HV_NMOS_W_MIN)
    assert spice_number(kit["nmosHV_maxW"]) * 1e6 == pytest.approx(HV_NMOS_FINGER_MAX)
    assert int(kit["nmosHV_maxNG"]) == HV_NMOS_NG_MAX


def test_qp2_needs_its_schematic_line():
    sizes = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    del sizes["XQP2"]
    layout = new_layout()
    with pytest.raises(ValueError, match="the schematic has no XQP2"):
        draw_pulldown2(layout, layout.create_cell("elm_pd2dio_x8"), sizes)


def test_r1_in_a_vssio_ring_out_of_every_nwell():
    layout = new_layout()
    cell = CIRCUIT_CELLS["elm_pd2dio_x8"](layout)
    size = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")["XR1"]
    body = db.Region(cell.shapes(layout.layer(*RES_LAYERS["PolyRes"])))
    implant = db.Region(cell.shapes(layout.layer(*RES_LAYERS["EXTBlock"])))
    print("R1 body:", body.bbox().to_dtype(layout.dbu), "implant:", implant.bbox().to_dtype(layout.dbu))
    assert body.count() == 1
    assert sorted((body.bbox().width(), body.bbox().height())) == [round(size["w"] * 1000), round(size["l"] * 1000)]
    assert (implant & db.Region(cell.shapes(layer(layout, "NWell")))).is_empty()
    ptap = db.Region(cell.shapes(layer(layout, "Activ"))) & db.Region(cell.shapes(layer(layout, "pSD")))
    assert any((implant - db.Region(hole)).is_empty() for hole in ptap.holes().each())


@pytest.mark.parametrize("change, says", [
    ({"model": "rsil"}, "XR1 must be one of rppd, rhigh; the schematic has rsil"),
    ({"nodes": ["gate1r", "gate1", "VDDIO"]}, "XR1's substrate is VDDIO; the layout puts it on VSSIO"),
    ({"l": 0.495}, "XR1: Rhigh l=0.495 um is under the minimum of 0.5 um (Rhi.f)"),
    ({"model": "rppd", "l": 0.495}, "XR1: Rppd l=0.495 um is under the minimum of 0.5 um (Rppd.e)"),
])
def test_r1_refused(change, says):
    sizes = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    sizes["XR1"].update(change)
    layout = new_layout()
    with pytest.raises(ValueError, match=re.escape(says)):
        draw_pulldown2(layout, layout.create_cell("elm_pd2dio_x8"), sizes)


def test_r1_needs_its_schematic_line():
    sizes = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    del sizes["XR1"]
    layout = new_layout()
    with pytest.raises(ValueError, match="the schematic has no XR1"):
        draw_pulldown2(layout, layout.create_cell("elm_pd2dio_x8"), sizes)


def test_qn1_columns_carry_iol():
    size = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")["XQN1"]
    column = IOL_MA * 2 / size["ng"]  # a column between two fingers
    over_activ = JMAX_M1 * COLUMN_M1 + JMAX_M2 * COLUMN_M2
    past_activ = JMAX_M2 * COLUMN_STUB
    print(f"QN1 column {column:.3f} mA; Metal1 and Metal2 carry {over_activ:.3f} mA, Metal2 alone {past_activ:.3f} mA")
    assert column <= min(over_activ, past_activ)


def test_output_finger_over_the_kits_10_um():
    sizes = device_sizes(PD_SCHEMATIC, "elm_pd2dio_x8")
    sizes["XQN2"].update(w=20.01, ng=2)
    layout = new_layout()
    with pytest.raises(ValueError, match="XQN2's fingers are 10.005 um, over the kit's 10 um"):
        draw_pulldown2(layout, layout.create_cell("elm_pd2dio_x8"), sizes)


def test_pulldown2_pcell_equals_the_drawing():
    register_library()
    library = db.Library.library_by_name(LIBRARY)
    assert "PullDown2" in library.layout().pcell_names()
    layout = new_layout()
    variant = layout.create_cell("PullDown2", LIBRARY, {"w_cs": "300u", "w_dio": "40u", "stages": "2"})
    compared = same_drawing(pulldown2(new_layout(), w_cs="300u", w_dio="40u"), variant)
    print(f"PullDown2 equals pulldown2() on {compared} layers")
    assert compared >= 10
