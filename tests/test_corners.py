"""Corner files and the kit's model sections they select"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from elm_drive import char, paths
from elm_drive.cli import main
from elm_drive.corners import CORNERS_FILE, CornerError, model_lines, read_corners
from elm_drive.sim import bench

from conftest import one_line

CASES = Path(__file__).parent / "cases" / "corners"
ROOT = Path(__file__).resolve().parents[1]


def sections(lines: list[str], library: str) -> list[str]:
    """The sections that .lib lines take from one of the kit's corner libraries."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith(f"/{library}"):
            found.append(words[2])
    return found


def test_models_follow_the_corner():
    corners = read_corners(ROOT / CORNERS_FILE)
    ss = model_lines(corners["ss"])
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in ss)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in ss)
    sf = model_lines(corners["ls_worst"])
    assert any(line.endswith("cornerMOSlv.lib mos_sf") for line in sf)
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in sf)


@pytest.mark.parametrize("name, res, cap, hbt", [
    ("tt_res_wcs", "res_wcs", "cap_typ", "hbt_typ"),
    ("tt_res_bcs", "res_bcs", "cap_wcs", "hbt_bcs"),
    ("tt", "res_typ", "cap_typ", "hbt_typ"),
])
def test_spreads_select_the_kit_sections(name, res, cap, hbt):
    lines = model_lines(read_corners(CASES / "spreads.toml")[name])
    print(f"{name}: {' '.join(line.split()[-1] for line in lines)}")
    assert sections(lines, "cornerRES.lib") == [res]
    assert sections(lines, "cornerCAP.lib") == [cap]
    assert sections(lines, "cornerHBT.lib") == [hbt]


def test_elm_char_and_elm_sim_take_the_same_resistor_models(tmp_path):
    corner = read_corners(CASES / "spreads.toml")["tt_res_wcs"]
    recipe = char.RECIPES["elm_pd2dio_x8"]
    ports = ("DN", "PAD", "NWB", "VDDIO", "VSSIO")
    job = char.Job("leakage", "elm_pd2dio_x8", corner, str(ROOT / "cells" / "elm_pd2dio_x8.spice"), ports,
                   str(tmp_path / "leakage"), state=(("DN", 0),), rail=1)
    characterised, _ = char.leakage_deck(job, recipe)
    request = bench.Request("pulldown", ROOT / "benches" / "pulldown.sp", "elm_pd2dio_x8",
                            ROOT / "cells" / "elm_pd2dio_x8.spice", True, corner, corner.temp, 3.3, "100p",
                            tmp_path / "out", ports, ports)
    simulated = bench.deck_text(request)
    for deck in (characterised, simulated):
        resistors = sections(deck.splitlines(), "cornerRES.lib")
        print(f"resistor sections: {resistors}")
        assert resistors == ["res_wcs"]


@pytest.mark.parametrize("key, value", [("res", "'wc'"), ("cap", "'worst'"), ("hbt", "3")])
def test_a_garbled_spread_is_refused(key, value):
    with pytest.raises(CornerError) as refusal:
        read_corners(CASES / f"garbled_{key}.toml")
    print(refusal.value)
    assert f"corner tt has {key} = {value}, not one of typ, bcs, wcs" in str(refusal.value)


def garbled_root(tmp_path: Path) -> Path:
    """A project whose corner file sets res to a section the kit does not have."""
    top = tmp_path / "project"
    (top / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "garbled_res.toml", top / CORNERS_FILE)
    shutil.copytree(ROOT / "benches", top / "benches")
    return top


@pytest.mark.parametrize("argv", [
    ["char", "--cell", "elm_pd2dio_x8", "--corners", "tt"],
    ["sim", "pulldown", "--cell", "elm_pd2dio_x8", "--load", "100p", "--corner", "tt", "--schematic"],
])
def test_elm_char_and_elm_sim_refuse_a_garbled_spread(argv, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(paths, "root", lambda: garbled_root(tmp_path))
    assert main([*argv, "--out", str(tmp_path / "out")]) == 2
    assert "corner tt has res = 'wc', not one of typ, bcs, wcs" in one_line(capsys)
    assert not (tmp_path / "out").exists()
