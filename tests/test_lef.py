"""The LEF writer on a tiny layout made here, and on elm_nwbias as drawn."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from elm_drive.catalogue import CELLS
from elm_drive.views.lef import LefError, lef_text, write_lef

M1, M1PIN, M2 = (8, 0), (8, 2), (10, 0)
KEEP = []


def tiny(origin=(0, 0), label="A"):
    """Metal1 with a labelled pin A on it, and a Metal2 box with no label."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    ox, oy = origin
    cell.shapes(layout.layer(*M1)).insert(db.Box(ox, oy, ox + 2000, oy + 500))
    cell.shapes(layout.layer(*M1PIN)).insert(db.Box(ox, oy, ox + 1000, oy + 500))
    if label:
        cell.shapes(layout.layer(*M1PIN)).insert(db.Text(label, db.Trans(ox + 500, oy + 250)))
    cell.shapes(layout.layer(*M2)).insert(db.Box(ox + 500, oy + 1000, ox + 3000, oy + 1500))
    KEEP.append(layout)  # a Cell does not keep its Layout alive
    return cell


def sections(text):
    pins = dict(re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text))
    obs = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text)
    return pins, obs.group(1) if obs else ""


def test_tiny():
    text = lef_text(tiny(), {"A": ("INPUT", "SIGNAL")})
    assert "VERSION 5.8 ;" in text and "DATABASE MICRONS 1000 ;" in text
    assert "  CLASS BLOCK ;" in text and "  ORIGIN 0.000 0.000 ;" in text
    assert "  FOREIGN tiny 0.000 0.000 ;" in text and "  SYMMETRY X Y ;" in text
    assert "  SIZE 3.000 BY 1.500 ;" in text
    pins, obs = sections(text)
    assert list(pins) == ["A"]
    assert "DIRECTION INPUT ;" in pins["A"] and "USE SIGNAL ;" in pins["A"]
    assert "LAYER Metal1 ;" in pins["A"] and "RECT 0.000 0.000 1.000 0.500 ;" in pins["A"]
    # OBS: the Metal2 box, and the Metal1 that is not the pin
    assert "LAYER Metal2 ;\n      RECT 0.500 1.000 3.000 1.500 ;" in obs
    assert "LAYER Metal1 ;\n      RECT 1.000 0.000 2.000 0.500 ;" in obs
    assert text.rstrip().endswith("END LIBRARY")


def test_not_at_origin():
    with pytest.raises(LefError, match="lower left"):
        lef_text(tiny(origin=(100, 0)), {"A": ("INPUT", "SIGNAL")})


def test_empty_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(LefError, match="no shapes"):
        lef_text(layout.create_cell("empty"), {})


def test_label_and_facts_must_agree():
    with pytest.raises(LefError, match="no pin of the catalogue"):
        lef_text(tiny(label="B"), {"A": ("INPUT", "SIGNAL")})
    with pytest.raises(LefError, match="has no label"):
        lef_text(tiny(label=None), {"A": ("INPUT", "SIGNAL")})


def test_label_off_its_pin_shape():
    cell = tiny()
    cell.shapes(cell.layout().layer(*M1PIN)).insert(db.Text("C", db.Trans(1500, 250)))
    with pytest.raises(LefError, match="on no pin shape"):
        lef_text(cell, {"A": ("INPUT", "SIGNAL"), "C": ("INPUT", "SIGNAL")})


def test_row_cell_not_yet():
    with pytest.raises(LefError, match="row cell"):
        lef_text(tiny(), {"A": ("INPUT", "SIGNAL")}, row=True)


def test_nwbias(tmp_path):
    entry = CELLS["elm_nwbias"]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = entry.draw_function()(layout)
    path = write_lef(cell, tmp_path / "elm_nwbias.lef")
    pins, obs = sections(path.read_text())
    assert list(pins) == ["PAD", "NWB", "VDDIO"]
    assert "DIRECTION INOUT ;\n    USE SIGNAL ;" in pins["NWB"]
    assert "DIRECTION INOUT ;\n    USE POWER ;" in pins["VDDIO"]
    assert all("RECT" in body for body in pins.values())
    assert not list(tmp_path.glob(".*"))  # no temporary file left
