"""The catalogue: the plan's cells in order, their sets and pin facts, and the elm_drive library."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from elm_drive import catalogue
from elm_drive.pcells.circuits import CIRCUIT_CELLS
from elm_drive.pcells.devcells import DEVICE_CELLS
from elm_drive.pcells.library import LIBRARY, register_library
from elm_drive.schematic import ports

ROOT = Path(__file__).resolve().parents[1]

PLAN = ["elm_ls12_33", "elm_pd2dio_x8", "elm_pu3st_x8", "elm_nwbias", "elm_ocd_x8",
        "elm_pd3cs_x8", "elm_inv_hv_x1", "elm_inv_hv_x4", "elm_dly3", "elm_rterm", "elm_ckdrv_x8"]


def test_sets():
    assert catalogue.core == PLAN
    assert catalogue.central == PLAN[:5]
    assert catalogue.devices == list(DEVICE_CELLS)
    assert all(name.startswith("elm_dev_") for name in catalogue.devices)


def test_drawn():
    for name in catalogue.core:
        assert catalogue.CELLS[name].drawn == (name in CIRCUIT_CELLS)
    assert all(catalogue.CELLS[name].drawn for name in catalogue.devices)
    # a drawing function for a cell the plan does not name would never be built
    assert set(CIRCUIT_CELLS) <= set(catalogue.core)


def test_nwbias_pins():
    facts = catalogue.CELLS["elm_nwbias"].pin_facts()
    assert facts == {"PAD": ("INOUT", "SIGNAL"), "NWB": ("INOUT", "SIGNAL"), "VDDIO": ("INOUT", "POWER")}
    assert not catalogue.CELLS["elm_nwbias"].row


def test_drawn_pins_are_the_schematics_ports():
    for name in catalogue.core:
        entry = catalogue.CELLS[name]
        if entry.drawn:
            assert [p.name for p in entry.pins] == ports(ROOT / "cells" / f"{name}.spice", name), name


def test_library_draws_mos():
    lib = register_library()
    assert register_library() is lib or lib.name() == LIBRARY
    assert (catalogue.LIBRARY, catalogue.register_library) == (LIBRARY, register_library)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("Mos", LIBRARY,
                              {"kind": "hv", "mtype": "nmos", "w": 2.0, "l": 0.45, "nf": 2})
    assert cell is not None
    assert not cell.bbox_per_layer(layout.layer(1, 0)).empty()  # Activ
    for name in ("Tap", "GuardRing", "ViaStack"):
        other = layout.create_cell(name, LIBRARY, {})
        assert other is not None and not other.bbox().empty(), name
