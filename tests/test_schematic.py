"""schematic.device_sizes: the real elm_nwbias schematic, SPICE units, and input it must refuse."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elm_drive.schematic import SchematicError, device_sizes, parameters, ports, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_nwbias():
    sizes = device_sizes(ROOT / "cells" / "elm_nwbias.spice", "elm_nwbias")
    assert set(sizes) == {"XQP1", "XQP2"}
    assert sizes["XQP1"] == {"model": "sg13_hv_pmos", "w": 20.0, "l": 0.45, "ng": 4, "m": 1,
                             "nodes": ["NWB", "PAD", "VDDIO", "NWB"]}
    assert sizes["XQP2"]["nodes"] == ["NWB", "VDDIO", "PAD", "NWB"]
    assert ports(ROOT / "cells" / "elm_nwbias.spice", "elm_nwbias") == ["PAD", "NWB", "VDDIO"]


def test_units():
    sizes = device_sizes(CASES / "units.spice", "units")
    assert list(sizes) == ["XM1", "XM2", "XQ3", "XQ4", "XQ5"]
    assert (sizes["XM1"]["w"], sizes["XM1"]["l"], sizes["XM1"]["ng"]) == (1.0, 0.13, 1)
    assert (sizes["XM2"]["w"], sizes["XM2"]["l"], sizes["XM2"]["ng"], sizes["XM2"]["m"]) == (2.0, 0.13, 2, 3)
    assert (sizes["XQ3"]["w"], sizes["XQ3"]["l"], sizes["XQ3"]["ng"]) == (20.0, 0.45, 4)
    assert (sizes["XQ4"]["w"], sizes["XQ4"]["l"]) == (4.0, 0.5)
    assert sizes["XQ5"]["w"] == pytest.approx(9900.0)
    assert isinstance(sizes["XQ3"]["ng"], int) and isinstance(sizes["XQ3"]["w"], float)
    assert list(device_sizes(CASES / "units.spice", "other")) == ["XM9"]


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("0.45u", 0.45e-6), ("450n", 450e-9), ("2e-05", 2e-5),
                                         ("1.5meg", 1.5e6), ("3m", 3e-3), ("10p", 10e-12), ("20um", 20e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "2u5", "", "u"])
def test_spice_number_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("subckt, says", [
    ("garbled", "l=abc"),
    ("nolength", "has no l"),
    ("nounit", "give the unit"),
    ("justover", "over a millimetre"),
    ("stray", "no device line"),
    ("order", "must follow the nodes"),
    ("fingers", "whole number"),
    ("twice", "appears twice"),
    ("open", "no .ends"),
])
def test_refused(subckt, says):
    with pytest.raises(SchematicError, match=r"garbled\.spice:\d+") as e:
        device_sizes(CASES / "garbled.spice", subckt)
    assert says in str(e.value)


def test_missing_subckt():
    with pytest.raises(SchematicError, match="no .subckt nosuch"):
        device_sizes(CASES / "units.spice", "nosuch")


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="no such schematic"):
        device_sizes(tmp_path / "absent.spice", "absent")


def test_params_set_in_place_of_the_files():
    sizes = device_sizes(CASES / "units.spice", "units", {"wbase": 3e-6, "LQ": 0.6e-6})
    assert (sizes["XQ4"]["w"], sizes["XQ4"]["l"]) == (6.0, 0.6)
    assert sizes["XM1"]["w"] == 1.0
    assert device_sizes(CASES / "units.spice", "units")["XQ4"]["w"] == 4.0


def test_param_the_file_lacks():
    with pytest.raises(SchematicError, match=r"\.subckt units has no \.param w_cs"):
        device_sizes(CASES / "units.spice", "units", {"w_cs": 2e-4})


def test_wide_device_of_many_fingers():
    sizes = device_sizes(CASES / "wide.spice", "fingers")
    print("1100 um in 220 fingers:", sizes["XQ1"])
    assert (sizes["XQ1"]["w"], sizes["XQ1"]["ng"]) == (1100.0, 220)


@pytest.mark.parametrize("subckt, says", [
    ("single", "w=0.0011 m is over a millimetre"),
    ("bare", "w=1100 m (5 m a finger) is over a millimetre"),
])
def test_a_finger_over_a_millimetre_refused(subckt, says):
    with pytest.raises(SchematicError, match=re.escape(says)):
        device_sizes(CASES / "wide.spice", subckt)


def test_parameters_of_the_file_and_the_subcircuit():
    found = parameters(CASES / "units.spice", "units")
    print(found)
    assert found["wbase"] == pytest.approx(2e-6) and found["lq"] == pytest.approx(0.5e-6)
    with pytest.raises(SchematicError, match="no .subckt nosuch"):
        parameters(CASES / "units.spice", "nosuch")
