"""elm_ls12_33 as drawn: sizes the drawing refuses, its ports, and the LevelShifter PCell."""
from __future__ import annotations

import copy
from pathlib import Path

import klayout.db as db
import pytest

from elm_drive import catalogue
from elm_drive.pcells.circuits import draw_level_shifter, level_shifter
from elm_drive.pcells.geometry import ParamError
from elm_drive.schematic import device_sizes, ports
from elm_drive.views.lef import lef_text

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "elm_ls12_33.spice"
PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2"}
KEEP = []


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
    catalogue.register_library()
    library = db.Library.library_by_name(catalogue.LIBRARY)
    assert "LevelShifter" in library.layout().pcell_names()
    layout = new_layout()
    variant = layout.create_cell("LevelShifter", catalogue.LIBRARY, {})
    assert variant is not None
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    reference = drawn()
    other = reference.layout()
    compared = 0
    for index in other.layer_indexes():
        info = other.get_info(index)
        mine = db.Region(reference.begin_shapes_rec(index))
        theirs = db.Region(top.begin_shapes_rec(layout.layer(info)))
        assert (mine ^ theirs).is_empty(), f"layer {info} differs"
        compared += 1
    print(f"LevelShifter equals level_shifter() on {compared} layers")
    assert compared >= 10
