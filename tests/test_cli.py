"""elm's command line: bad input exits 2 with one line and leaves OUT as it was; build writes views."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from elm_drive import catalogue
from elm_drive.cli import main

from conftest import one_line, seeded_out, snapshot


@pytest.fixture
def out(tmp_path):
    return seeded_out(tmp_path, "gds/elm_nwbias.gds", "keep.txt")


def test_unknown_cell(out, capsys):
    before = snapshot(out)
    assert main(["build", "elm_nwbias", "elm_nosuch", "--out", str(out)]) == 2
    assert "unknown cell 'elm_nosuch'" in one_line(capsys)
    assert snapshot(out) == before


def test_unknown_set(out, capsys):
    before = snapshot(out)
    assert main(["build", "--set", "nokit", "--out", str(out)]) == 2
    assert "unknown set 'nokit'" in one_line(capsys)
    assert snapshot(out) == before


def test_pdk_root_unset(out, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    before = snapshot(out)
    assert main(["build", "elm_nwbias", "--out", str(out)]) == 2
    assert "PDK_ROOT" in one_line(capsys)
    assert snapshot(out) == before


def test_kit_missing(out, capsys, monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    before = snapshot(out)
    assert main(["build", "--set", "core", "--out", str(out)]) == 2
    assert "ihp-sg13g2" in one_line(capsys)
    assert snapshot(out) == before


def test_build_nwbias(tmp_path, capsys):
    out = tmp_path / "b"
    assert main(["build", "elm_nwbias", "--out", str(out)]) == 0
    assert "elm build: elm_nwbias drawn (gds, lef)" in capsys.readouterr().out
    gds, lef = out / "gds" / "elm_nwbias.gds", out / "lef" / "elm_nwbias.lef"
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"  # a GDS HEADER record
    assert "MACRO elm_nwbias" in lef.read_text()
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    assert [c.name for c in layout.top_cells()] == ["elm_nwbias"]
    assert layout.dbu == pytest.approx(0.001)
    # the same drawing gives the same bytes
    first = gds.read_bytes()
    assert main(["build", "elm_nwbias", "--out", str(out)]) == 0
    assert gds.read_bytes() == first
    assert sorted(p.name for p in out.rglob("*")) == ["elm_nwbias.gds", "elm_nwbias.lef", "gds", "lef"]


def test_not_drawn_named(tmp_path, capsys):
    assert main(["build", "--set", "core", "--out", str(tmp_path / "b")]) == 0
    printed = capsys.readouterr().out
    for name in catalogue.core:
        if catalogue.CELLS[name].drawn:
            assert f"elm build: {name} drawn" in printed
        else:
            step = catalogue.CELLS[name].step
            assert f"elm build: {name} not built: not drawn yet (plan step {step})" in printed


def test_devices_have_no_lef(tmp_path, capsys):
    out = tmp_path / "b"
    assert main(["build", "--set", "devices", "--out", str(out)]) == 0
    assert sorted(p.name for p in (out / "gds").iterdir()) == sorted(f"{n}.gds" for n in catalogue.devices)
    assert not (out / "lef").exists()


def test_failed_drawing_writes_nothing(out, capsys, monkeypatch):
    from elm_drive.pcells import circuits

    def broken(layout):
        raise ValueError("a drawing that fails")

    monkeypatch.setitem(circuits.CIRCUIT_CELLS, "elm_nwbias", broken)
    before = snapshot(out)
    assert main(["build", "--set", "core", "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "elm_nwbias FAILED: ValueError: a drawing that fails" in err and "nothing written" in err
    assert snapshot(out) == before


@pytest.mark.parametrize("command, step", [("compare", 8), ("datasheet", 7)])
def test_not_built_yet(command, step, capsys):
    assert main([command, "pulldown", "--cell", "elm_pd2dio_x8"]) == 2
    assert one_line(capsys) == f"elm {command}: not built yet (plan step {step})"


def test_check_without_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["check", str(tmp_path)]) == 2
    assert "signoff is not on PATH" in one_line(capsys)


def test_entry_point_runs():
    src = Path(__file__).resolve().parents[1] / "src"
    env = {**os.environ, "PYTHONPATH": f"{src}{os.pathsep}{os.environ.get('PYTHONPATH', '')}"}
    run = subprocess.run([sys.executable, "-m", "elm_drive.cli", "compare"], capture_output=True, text=True, env=env)
    assert run.returncode == 2 and run.stderr.strip() == "elm compare: not built yet (plan step 8)"


def test_check_calls_signoff_and_returns_its_status(tmp_path, capfd, monkeypatch):
    # A stand-in signoff that only records how it was called: elm check must pass its status on as is.
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text('#!/bin/sh\necho "called: $*" in "$(pwd)"\nexit 3\n')
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ.get('PATH', '')}")
    root = Path(__file__).resolve().parents[1]
    (root / "build").mkdir(exist_ok=True)
    monkeypatch.chdir(root)
    assert main(["check", "build"]) == 3
    assert f"called: run signoff/elm.toml -D out=build --only drawn in {root}" in capfd.readouterr().out


def test_help_lists_every_command(capsys):
    with pytest.raises(SystemExit) as e:
        main(["--help"])
    assert e.value.code == 0
    printed = capsys.readouterr().out
    for command in ("build", "check", "sim", "compare", "char", "datasheet"):
        assert command in printed


# ---- elm sim ------------------------------------------------------------------------------------

SIM = ["sim", "pulldown", "--cell", "elm_pd2dio_x8", "--load", "50p", "--corner", "typical", "--schematic"]


def refused(argv: list[str], out: Path, capsys) -> str:
    # A refused run exits 2 with one line and leaves OUT as it was
    before = snapshot(out)
    assert main([*argv, "--out", str(out)]) == 2
    line = one_line(capsys)
    assert snapshot(out) == before
    return line


def with_option(option: str, value: str | None) -> list[str]:
    argv = list(SIM)
    index = argv.index(option)
    if value is None:
        del argv[index:index + 2]
    else:
        argv[index + 1] = value
    return argv


@pytest.fixture
def sim_out(tmp_path):
    return seeded_out(tmp_path, "sim/keep.png", "keep.txt")


def test_sim_load_without_unit(sim_out, capsys):
    assert "load '100' has no unit" in refused(with_option("--load", "100"), sim_out, capsys)


def test_sim_load_missing(sim_out, capsys):
    assert "bench pulldown needs --load" in refused(with_option("--load", None), sim_out, capsys)


def test_sim_load_on_a_bench_without_one(sim_out, capsys):
    argv = with_option("--load", "50p")
    argv[argv.index("pulldown")] = "dc"
    assert "bench dc has no load" in refused(argv, sim_out, capsys)


def test_sim_unknown_corner(sim_out, capsys):
    assert "unknown corner 'nokit'" in refused(with_option("--corner", "nokit"), sim_out, capsys)


def test_sim_unknown_bench(sim_out, capsys):
    argv = list(SIM)
    argv[argv.index("pulldown")] = "nosuch"
    assert "unknown bench 'nosuch'" in refused(argv, sim_out, capsys)


def test_sim_unknown_cell(sim_out, capsys):
    assert "unknown cell 'elm_nosuch'" in refused(with_option("--cell", "elm_nosuch"), sim_out, capsys)


def test_sim_cell_not_in_the_bench(sim_out, capsys):
    assert "bench pulldown holds no instance of elm_ls12_33" in refused(with_option("--cell", "elm_ls12_33"),
                                                                         sim_out, capsys)


def test_sim_missing_netlist(sim_out, capsys, monkeypatch, tmp_path):
    from elm_drive import paths
    monkeypatch.setattr(paths, "extracted_netlist", lambda root, cell: root / "build" / "missing" / f"{cell}.spice")
    argv = [word for word in SIM if word != "--schematic"]
    assert "no extracted netlist build/missing/elm_pd2dio_x8.spice" in refused(argv, sim_out, capsys)


def test_sim_pulldown_on_the_schematic(tmp_path, capsys):
    out = tmp_path / "out"
    assert main([*SIM, "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert list(figures) == ["t_fall_ns", "ring_count", "undershoot_v", "bounce_v", "node4_lag_ns", "release_ns"]
    assert 1 < float(figures["t_fall_ns"]) < 20
    assert 0 < float(figures["node4_lag_ns"]) < 1.5
    assert 0 < float(figures["release_ns"]) < 2
    plots = list((out / "sim").glob("*.png"))
    assert [p.name for p in plots] == ["pulldown_elm_pd2dio_x8_tt_25C_50p_3.3V_schematic.png"]
    assert plots[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"



def test_sim_pullup_on_the_schematic(tmp_path, capsys):
    out = tmp_path / "out"
    argv = ["sim", "pullup", "--cell", "elm_pu3st_x8", "--load", "50p", "--corner", "slow", "--temp", "125",
            "--schematic", "--out", str(out)]
    assert main(argv) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert list(figures) == ["t_rise_ns", "overshoot_v", "bounce_v", "t_rise_sl_ns", "release_ns"]
    assert 1 < float(figures["t_rise_ns"]) < 20
    assert 0 <= float(figures["overshoot_v"]) < 1
    plots = list((out / "sim").glob("*.png"))
    assert [p.name for p in plots] == ["pullup_elm_pu3st_x8_ss_125C_50p_3V_schematic.png"]
    assert plots[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sim_other_cells_without_a_layout_run_on_their_schematics(tmp_path, capsys, monkeypatch):
    # Give elm_pd2dio_x8 an extracted netlist (its schematic) and the other cells of dc none
    from elm_drive import paths
    schematic = paths.root() / "cells" / "elm_pd2dio_x8.spice"
    monkeypatch.setattr(paths, "extracted_netlist", lambda root, cell: schematic if cell == "elm_pd2dio_x8"
                        else root / "build" / "missing" / f"{cell}.spice")
    assert main(["sim", "dc", "--cell", "elm_pd2dio_x8", "--corner", "typical", "--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "elm_pu3st_x8 has no extracted netlist: its schematic is used" in printed
    assert "elm_nwbias has no extracted netlist: its schematic is used" in printed
    assert "iol_ma = " in printed and "ioh_ma = " in printed


def test_sim_other_cell_with_the_wrong_ports(sim_out, capsys, monkeypatch, tmp_path):
    # An extracted elm_nwbias that lost its PAD port is refused before the run
    from elm_drive import paths
    broken = tmp_path / "elm_nwbias.spice"
    broken.write_text(".subckt elm_nwbias NWB VDDIO\n.ends\n")
    netlists = {"elm_nwbias": broken, "elm_pd2dio_x8": paths.root() / "cells" / "elm_pd2dio_x8.spice"}
    monkeypatch.setattr(paths, "extracted_netlist", lambda root, cell: netlists.get(cell, root / "missing"))
    argv = ["sim", "dc", "--cell", "elm_pd2dio_x8", "--corner", "typical"]
    assert ".subckt elm_nwbias has ports NWB VDDIO, not those of its schematic" in refused(argv, sim_out, capsys)
