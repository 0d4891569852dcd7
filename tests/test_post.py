"""The pulldown, pullup and hiz_edge posts: read the decks' files, print every figure or none"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from elm_drive.sim import post
from elm_drive.sim.waves import WaveError

CASES = Path(__file__).parent / "cases" / "post"
NS = 1e-9


def write_wrdata(path: Path, columns: dict[str, np.ndarray]) -> None:
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder: Path, window: str = "window_s = 6E-08\n", drop: str | None = None,
              load_at: dict | None = None) -> Path:
    # Write a synthetic pulldown run: DN rises at 1 ns, the load falls through 0.4 V at 6.25 ns
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 61.25 * NS, 2451)
    load = np.interp(time, [1.25 * NS, 6.25 * NS, 7 * NS, 8 * NS], [3.3, 0.4, -0.1, 0.0])
    for index, value in (load_at or {}).items():
        load[index] = value
    columns = {
        "time": time,
        "v(dn)": np.interp(time, [1 * NS, 1.5 * NS], [0.0, 3.3]),
        "v(load)": load,
        "v(pad)": load,
        "v(xdut.node4)": np.interp(time, [1.25 * NS, 2.25 * NS], [0.0, 3.3]) * (load / 3.3),
        "v(vssio_chip)": np.interp(time, [2 * NS, 2.5 * NS, 3 * NS], [0.0, 0.2, 0.0]),
        "v(vddio_chip)": np.interp(time, [2 * NS, 2.5 * NS, 3 * NS], [3.3, 3.15, 3.3]),
        "v(vddio_board)": np.full_like(time, 3.3),
    }
    if drop in columns:
        del columns[drop]
    write_wrdata(folder / post.PULLDOWN_DATA, columns)
    (folder / post.PULLDOWN_WINDOW).write_text(window)

    # Write the release run: DN falls at 1.25 ns, I(PAD) passes -1 mA at 2.49 ns
    time = np.linspace(0, 31.25 * NS, 1251)
    release = {
        "time": time,
        "v(dn)": np.interp(time, [1 * NS, 1.5 * NS], [3.3, 0.0]),
        "i(lpad)": np.interp(time, [1.5 * NS, 2.5 * NS], [-0.1, 0.0]),
    }
    if drop in release:
        del release[drop]
    write_wrdata(folder / post.RELEASE_DATA, release)
    return folder


def test_figures_of_a_synthetic_run(tmp_path):
    figures = post.measure("pulldown", write_run(tmp_path / "run"))
    print(figures)
    assert figures["t_fall_ns"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ring_count"] == 0
    assert figures["undershoot_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["bounce_v"] == pytest.approx(0.2, rel=1e-6)
    assert 0 < figures["node4_lag_ns"] < 1.0
    assert figures["release_ns"] == pytest.approx(1.24, rel=1e-6)


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path / "run")))
    assert post.main(["pulldown"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(post.PULLDOWN_FIGURES)
    assert "ring_count = 0" in printed


@pytest.mark.parametrize("case, message", [
    ("empty.dat", "empty"),
    ("header_only.dat", "no samples"),
    ("short_row.dat", "line 3 holds 7 values for 8 vectors"),
    ("garbled_number.dat", "line 3 is not a row of numbers"),
    ("no_header.dat", "no header"),
])
def test_garbled_data_fails(tmp_path, case, message):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / case, folder / post.PULLDOWN_DATA)
    with pytest.raises(WaveError, match=message):
        post.measure("pulldown", folder)


@pytest.mark.parametrize("window, message", [
    ("", "not one line"),
    ("window_s = 6E-08\nwindow_s = 6E-08\n", "not one line"),
    ("window_s = sixty\n", "not one line"),
    ("window_s = 0\n", "window of 0.0 s"),
])
def test_garbled_window_fails(tmp_path, window, message):
    with pytest.raises(WaveError, match=message):
        post.measure("pulldown", write_run(tmp_path / "run", window=window))


def test_missing_files_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / post.PULLDOWN_WINDOW).unlink()
    with pytest.raises(WaveError, match="no such file"):
        post.measure("pulldown", folder)
    with pytest.raises(WaveError, match="no such file"):
        post.measure("pulldown", tmp_path / "nothing")


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveError, match=r"no column v\(xdut.node4\)"):
        post.measure("pulldown", write_run(tmp_path / "run", drop="v(xdut.node4)"))


def test_window_longer_than_the_record_fails(tmp_path):
    with pytest.raises(WaveError, match="outside the record"):
        post.measure("pulldown", write_run(tmp_path / "run", window="window_s = 1.2E-07\n"))


def test_failed_read_prints_no_figure(tmp_path, capsys):
    folder = write_run(tmp_path / "run", load_at={1000: float("nan")})
    assert post.main(["pulldown", str(folder)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "post pulldown: FAILED" in captured.err and "NaN" in captured.err


def test_main_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pulldown"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_unknown_bench(capsys):
    assert post.main(["nosuch"]) == 2
    assert "usage" in capsys.readouterr().err


# ---- release run --------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    (None, "release.dat: no such file"),
    ("empty.dat", "release.dat: empty"),
    ("release_garbled_number.dat", "line 3 is not a row of numbers"),
])
def test_bad_release_file_fails(tmp_path, capsys, case, message):
    folder = write_run(tmp_path / "run")
    (folder / post.RELEASE_DATA).unlink()
    if case:
        shutil.copy(CASES / case, folder / post.RELEASE_DATA)
    with pytest.raises(WaveError, match=message):
        post.measure("pulldown", folder)
    assert post.main(["pulldown", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_release_without_its_current_fails(tmp_path):
    with pytest.raises(WaveError, match=r"no column i\(lpad\)"):
        post.measure("pulldown", write_run(tmp_path / "run", drop="i(lpad)"))


# ---- hiz_edge -----------------------------------------------------------------------------------

EDGE_TIME = np.linspace(0, 201 * NS, 2011)
RAMP_TIME = np.linspace(0, 201 * NS, 2011)
QUIET_NS = 1e9 * (post.EDGE_START + post.EDGE_QUIET)

# Each cell's columns in the deck's files
EDGE_NAMES = {
    "pd": {"pad": "v(pad)", "inner": ["v(xdut.node4)"], "ipad": "i(lpad)"},
    "pu": {"pad": "v(pad_pu)", "inner": ["v(xdut_pu.vpg)", "v(nwb_pu)"], "ipad": "i(lpad_pu)"},
}


def into_pad(time: np.ndarray, *corners) -> np.ndarray:
    # The current into PAD through (ns, A) corners, 0 outside them
    times, amperes = zip(*corners)
    return np.interp(time, np.array(times) * NS, amperes, left=0.0, right=0.0)


def write_leg(folder: Path, cell: str, leg: str, tail: tuple = (), extra_pc: float = 0.0,
              node4_v: float = 0.0) -> None:
    # Write one cell's VDDIO leg: 3.6 pC into 1 pF on the edge and on the ramp, then extra_pc in a
    # pulse at 6 ns and the tail's corners
    names = EDGE_NAMES[cell]
    pattern = post.HIZ_EDGE_FILES[cell]
    pad = np.interp(EDGE_TIME, [1 * NS, 3 * NS], [0.0, 3.6])
    current = into_pad(EDGE_TIME, (1, 0.0), (2, 3.6e-3), (3, 0.0))
    current += into_pad(EDGE_TIME, (5, 0.0), (6, extra_pc * 1e-3), (7, 0.0))
    if tail:
        current += into_pad(EDGE_TIME, *tail)
    inner = np.interp(EDGE_TIME, [1 * NS, 3 * NS, 30 * NS], [0.0, node4_v, 0.0])
    write_wrdata(folder / pattern.format(run="edge", leg=leg),
                 {"time": EDGE_TIME, names["pad"]: pad, **{name: inner for name in names["inner"]},
                  names["ipad"]: -current})

    ramp_pad = np.interp(RAMP_TIME, [1 * NS, 201 * NS], [0.0, 3.6])
    ramp_current = into_pad(RAMP_TIME, (0.9, 0.0), (1.1, 18e-6), (201, 18e-6))
    write_wrdata(folder / pattern.format(run="ramp", leg=leg),
                 {"time": RAMP_TIME, names["pad"]: ramp_pad, names["ipad"]: -ramp_current})


def write_hiz_run(folder: Path, legs: dict[tuple[str, str], dict]) -> Path:
    # legs: (cell, leg) -> what write_leg adds to that leg
    folder.mkdir(parents=True, exist_ok=True)
    for cell in post.HIZ_EDGE_CELLS:
        for leg in post.HIZ_EDGE_LEGS:
            write_leg(folder, cell, leg, **legs.get((cell, leg), {}))
    return folder


def hiz_run(folder: Path, legs: dict[tuple[str, str], dict]) -> dict[str, float]:
    figures = post.measure("hiz_edge", write_hiz_run(folder, legs))
    print(figures)
    return figures


def test_hiz_edge_of_a_plain_capacitance(tmp_path):
    figures = hiz_run(tmp_path / "run", {("pd", "0v"): {"node4_v": 0.44}, ("pd", "2v8"): {"node4_v": 0.03}})
    assert list(figures) == list(post.HIZ_EDGE_FIGURES)
    assert figures["ipad_ua"] == 0.0
    for cell in post.HIZ_EDGE_CELLS:
        for leg in post.HIZ_EDGE_LEGS:
            assert figures[f"charge_{cell}_{leg}_pc"] == pytest.approx(0.0, abs=1e-9)
    assert figures["node4_0v_v"] == pytest.approx(0.44)
    assert figures["node4_2v8_v"] == pytest.approx(0.03)


def test_spike_settled_before_the_window(tmp_path):
    # 10 uA at 20 ns, gone 0.1 ns before the window opens
    tail = ((19, 0.0), (20, 10e-6), (QUIET_NS - 0.1, 0.0))
    figures = hiz_run(tmp_path / "run", {("pd", "0v"): {"tail": tail}, ("pu", "0v"): {"tail": tail}})
    assert figures["ipad_pd_0v_ua"] == 0.0 and figures["ipad_pu_0v_ua"] == 0.0


@pytest.mark.parametrize("cell", ["pd", "pu"])
def test_spike_settled_inside_the_window(tmp_path, cell):
    # The same spike gone 0.1 ns after the window opens: 10 uA x 0.1 / 1.1 at its start
    tail = ((19, 0.0), (20, 10e-6), (QUIET_NS + 0.1, 0.0))
    figures = hiz_run(tmp_path / "run", {(cell, "0v"): {"tail": tail}})
    assert figures[f"ipad_{cell}_0v_ua"] == pytest.approx(10 / 11, rel=1e-6)
    assert figures[f"ipad_{cell}_ua"] == figures[f"ipad_{cell}_0v_ua"]
    assert figures["ipad_ua"] == figures[f"ipad_{cell}_0v_ua"]


@pytest.mark.parametrize("cell", ["pd", "pu"])
@pytest.mark.parametrize("worse", ["0v", "2v8"])
def test_hiz_edge_takes_the_worse_leg(tmp_path, cell, worse):
    # 2 uA and 0.5 pC on the worse leg, 1 uA and 0.2 pC on the other; each tail adds 1 fC per uA
    legs = {(cell, leg): {"tail": ((99, 0.0), (100, 1e-6), (101, 0.0)), "extra_pc": 0.2}
            for leg in post.HIZ_EDGE_LEGS}
    legs[(cell, worse)] = {"tail": ((99, 0.0), (100, 2e-6), (101, 0.0)), "extra_pc": 0.5}
    figures = hiz_run(tmp_path / "run", legs)
    assert figures[f"ipad_{cell}_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures[f"ipad_{cell}_{worse}_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures[f"charge_{cell}_pc"] == pytest.approx(0.502, rel=1e-6)
    assert figures[f"charge_{cell}_{worse}_pc"] == pytest.approx(0.502, rel=1e-6)
    assert min(figures[f"charge_{cell}_{leg}_pc"] for leg in post.HIZ_EDGE_LEGS) == pytest.approx(0.201, rel=1e-6)
    assert figures["ipad_ua"] == figures[f"ipad_{cell}_ua"]
    assert figures["charge_pc"] == figures[f"charge_{cell}_pc"]


@pytest.mark.parametrize("worse, better", [("pd", "pu"), ("pu", "pd")])
def test_hiz_edge_takes_the_worse_cell(tmp_path, worse, better):
    # 1.01 uA and 0.3 pC on one leg of the worse cell, 0.99 uA and 0.1 pC on the other cell
    legs = {(worse, "2v8"): {"tail": ((99, 0.0), (100, 1.01e-6), (101, 0.0)), "extra_pc": 0.3},
            (better, "0v"): {"tail": ((99, 0.0), (100, 0.99e-6), (101, 0.0)), "extra_pc": 0.1}}
    figures = hiz_run(tmp_path / "run", legs)
    assert figures["ipad_ua"] == pytest.approx(1.01, rel=1e-6)
    assert figures[f"ipad_{better}_ua"] == pytest.approx(0.99, rel=1e-6)
    assert figures["charge_pc"] == pytest.approx(0.30101, rel=1e-6)
    assert figures[f"charge_{better}_pc"] == pytest.approx(0.10099, rel=1e-6)


def test_hiz_edge_charge_clamped_at_zero(tmp_path):
    # PAD gives back 0.3 pC more than its own capacitance took on every leg of both cells
    legs = {(cell, leg): {"extra_pc": -0.3} for cell in post.HIZ_EDGE_CELLS for leg in post.HIZ_EDGE_LEGS}
    figures = hiz_run(tmp_path / "run", legs)
    assert figures["charge_pc"] == 0.0
    assert all(figures[f"charge_{cell}_{leg}_pc"] == 0.0 for cell in post.HIZ_EDGE_CELLS for leg in post.HIZ_EDGE_LEGS)


def test_hiz_edge_main_prints_every_figure(tmp_path, capsys):
    folder = write_hiz_run(tmp_path / "run", {})
    assert post.main(["hiz_edge", str(folder)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(post.HIZ_EDGE_FIGURES)


@pytest.mark.parametrize("name, case, message", [
    ("hiz_edge_0v.dat", None, "hiz_edge_0v.dat: no such file"),
    ("hiz_ramp_2v8.dat", None, "hiz_ramp_2v8.dat: no such file"),
    ("hiz_edge_pu_2v8.dat", None, "hiz_edge_pu_2v8.dat: no such file"),
    ("hiz_ramp_pu_0v.dat", None, "hiz_ramp_pu_0v.dat: no such file"),
    ("hiz_edge_2v8.dat", "empty.dat", "hiz_edge_2v8.dat: empty"),
    ("hiz_ramp_0v.dat", "empty.dat", "hiz_ramp_0v.dat: empty"),
    ("hiz_edge_pu_0v.dat", "empty.dat", "hiz_edge_pu_0v.dat: empty"),
    ("hiz_edge_0v.dat", "hiz_edge_long_row.dat", "line 3 holds 5 values for 4 vectors"),
    ("hiz_ramp_2v8.dat", "hiz_ramp_short_row.dat", "line 3 holds 2 values for 3 vectors"),
    ("hiz_edge_pu_2v8.dat", "hiz_edge_pu_garbled_number.dat", "line 4 is not a row of numbers"),
])
def test_bad_hiz_edge_file_fails(tmp_path, capsys, name, case, message):
    folder = write_hiz_run(tmp_path / "run", {})
    (folder / name).unlink()
    if case:
        shutil.copy(CASES / case, folder / name)
    with pytest.raises(WaveError, match=message):
        post.measure("hiz_edge", folder)
    assert post.main(["hiz_edge", str(folder)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""


def test_pull_down_columns_in_the_pull_up_file_fail(tmp_path):
    folder = write_hiz_run(tmp_path / "run", {})
    shutil.copy(folder / "hiz_ramp_2v8.dat", folder / "hiz_ramp_pu_2v8.dat")
    with pytest.raises(WaveError, match=r"hiz_ramp_pu_2v8.dat: no column v\(pad_pu\), i\(lpad_pu\)"):
        post.measure("hiz_edge", folder)


# ---- pullup -------------------------------------------------------------------------------------

PULLUP_TIME = np.linspace(0, 61.25 * NS, 2451)
RELEASE_TIME = np.linspace(0, 31.25 * NS, 1251)


def rising(*corners) -> np.ndarray:
    # A load through (ns, V) corners from 0 V at activation, flat after the last
    times, volts = zip((1.25, 0.0), *corners)
    return np.interp(PULLUP_TIME, np.array(times) * NS, volts)


def write_pullup_run(folder: Path, window: str = "window_s = 6E-08\n", drop: str | None = None,
                     load: np.ndarray | None = None, sl_load: np.ndarray | None = None, sl_board: float = 3.3,
                     vddio_dip: float = 0.15, vssio_bump: float = 0.1) -> Path:
    # Write a synthetic pullup run: UPB falls at 1 ns, the load rises through 2.4 V at 6.25 ns and
    # peaks at 3.5 V; in swing-limit mode it passes 2.3 V at 9.25 ns and settles at 2.5 V
    folder.mkdir(parents=True, exist_ok=True)
    time = PULLUP_TIME
    upb = np.interp(time, [1 * NS, 1.5 * NS], [3.3, 0.0])
    load = rising((6.25, 2.4), (7, 3.5), (8, 3.3)) if load is None else load
    columns = {
        "time": time,
        "v(upb)": upb,
        "v(load)": load,
        "v(pad)": load,
        "v(vddio_chip)": np.interp(time, [2 * NS, 2.5 * NS, 3 * NS], [3.3, 3.3 - vddio_dip, 3.3]),
        "v(vssio_chip)": np.interp(time, [2 * NS, 2.5 * NS, 3 * NS], [0.0, vssio_bump, 0.0]),
        "v(vddio_board)": np.full_like(time, 3.3),
        "v(xdut.vpg)": np.full_like(time, 3.3),
        "v(nwb)": np.maximum(load, 3.3),
    }
    sl_load = rising((9.25, 2.3), (12, 2.5)) if sl_load is None else sl_load
    swing_limit = {"time": time, "v(upb)": upb, "v(load)": sl_load, "v(vddio_board)": np.full_like(time, sl_board)}

    # Write the release run: UPB rises at 1.25 ns, I(PAD) passes 1 mA at 2.49 ns
    release = {
        "time": RELEASE_TIME,
        "v(upb)": np.interp(RELEASE_TIME, [1 * NS, 1.5 * NS], [0.0, 3.3]),
        "i(lpad)": np.interp(RELEASE_TIME, [1.5 * NS, 2.5 * NS], [0.1, 0.0]),
    }
    for name, data in ((post.PULLUP_DATA, columns), (post.PULLUP_SL_DATA, swing_limit),
                       (post.PULLUP_RELEASE_DATA, release)):
        if drop in data:
            del data[drop]
        write_wrdata(folder / name, data)
    (folder / post.PULLUP_WINDOW).write_text(window)
    return folder


def pullup_run(folder: Path, **changes) -> dict[str, float]:
    figures = post.measure("pullup", write_pullup_run(folder, **changes))
    print(figures)
    return figures


def test_pullup_figures_of_a_synthetic_run(tmp_path):
    figures = pullup_run(tmp_path / "run")
    assert list(figures) == list(post.PULLUP_FIGURES)
    assert figures["t_rise_ns"] == pytest.approx(5.0, rel=1e-6)
    assert figures["overshoot_v"] == pytest.approx(0.2, rel=1e-6)
    assert figures["bounce_v"] == pytest.approx(0.15, rel=1e-6)
    assert figures["t_rise_sl_ns"] == pytest.approx(8.0, rel=1e-6)
    assert figures["release_ns"] == pytest.approx(1.24, rel=1e-6)


def test_pullup_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_pullup_run(tmp_path / "run")))
    assert post.main(["pullup"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(post.PULLUP_FIGURES)


def test_pullup_overshoot_clamped_at_zero(tmp_path):
    figures = pullup_run(tmp_path / "run", load=rising((6.25, 2.4), (8, 3.2)))
    assert figures["overshoot_v"] == 0.0


def test_pullup_takes_the_last_rise(tmp_path):
    # The load rings back below 2.4 V at 10 ns and rises through it again at 11.5 ns
    figures = pullup_run(tmp_path / "run", load=rising((6.25, 2.4), (7, 3.0), (10, 2.2), (11, 2.2), (12, 2.6),
                                                       (13, 3.3)))
    assert figures["t_rise_ns"] == pytest.approx(11.5 - 1.25, rel=1e-6)


@pytest.mark.parametrize("vddio_dip, vssio_bump", [(0.15, 0.1), (0.1, 0.15)])
def test_pullup_bounce_worse_rail_in_both_orders(tmp_path, vddio_dip, vssio_bump):
    figures = pullup_run(tmp_path / "run", vddio_dip=vddio_dip, vssio_bump=vssio_bump)
    assert figures["bounce_v"] == pytest.approx(0.15, rel=1e-6)


def test_pullup_bounce_of_quiet_rails_is_zero(tmp_path):
    assert pullup_run(tmp_path / "run", vddio_dip=0.0, vssio_bump=0.0)["bounce_v"] == 0.0


def test_swing_limit_level_follows_board_vddio(tmp_path):
    # At 3.0 V the level is 2.0 V, which the swing-limit load passes at 1.25 + 8 x 2.0 / 2.3 ns
    figures = pullup_run(tmp_path / "run", sl_board=3.0)
    assert figures["t_rise_sl_ns"] == pytest.approx(8.0 * 2.0 / 2.3, rel=1e-6)


def test_swing_limit_level_just_reached(tmp_path):
    figures = pullup_run(tmp_path / "run", sl_load=rising((9.25, 2.301)))
    assert figures["t_rise_sl_ns"] == pytest.approx(8.0 * 2.3 / 2.301, rel=1e-6)


def test_swing_limit_level_just_missed(tmp_path):
    with pytest.raises(WaveError, match="never rises above 2.3 V"):
        pullup_run(tmp_path / "run", sl_load=rising((9.25, 2.299)))


def test_pullup_rise_not_finished_fails(tmp_path):
    with pytest.raises(WaveError, match="back below 2.4 V at the window's end"):
        pullup_run(tmp_path / "run", load=rising((6.25, 2.4), (30, 3.3), (61, 2.3)))


@pytest.mark.parametrize("name, case, message", [
    (post.PULLUP_DATA, None, "pullup.dat: no such file"),
    (post.PULLUP_SL_DATA, None, "pullup_sl.dat: no such file"),
    (post.PULLUP_RELEASE_DATA, None, "pullup_release.dat: no such file"),
    (post.PULLUP_WINDOW, None, "pullup.window: no such file"),
    (post.PULLUP_DATA, "empty.dat", "pullup.dat: empty"),
    (post.PULLUP_SL_DATA, "header_only.dat", "pullup_sl.dat: no samples"),
    (post.PULLUP_RELEASE_DATA, "release_garbled_number.dat", "line 3 is not a row of numbers"),
    (post.PULLUP_DATA, "pullup_short_row.dat", "line 3 holds 8 values for 9 vectors"),
    (post.PULLUP_WINDOW, "empty.dat", "not one line"),
])
def test_bad_pullup_file_fails(tmp_path, capsys, name, case, message):
    folder = write_pullup_run(tmp_path / "run")
    (folder / name).unlink()
    if case:
        shutil.copy(CASES / case, folder / name)
    with pytest.raises(WaveError, match=message):
        post.measure("pullup", folder)
    assert post.main(["pullup", str(folder)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""


@pytest.mark.parametrize("column", ["v(xdut.vpg)", "v(vddio_board)", "i(lpad)"])
def test_pullup_missing_column_fails(tmp_path, column):
    with pytest.raises(WaveError, match=rf"no column {re.escape(column)}"):
        post.measure("pullup", write_pullup_run(tmp_path / "run", drop=column))


def test_pullup_nan_prints_no_figure(tmp_path, capsys):
    load = rising((6.25, 2.4), (7, 3.5), (8, 3.3))
    load[1000] = float("nan")
    folder = write_pullup_run(tmp_path / "run", load=load)
    assert post.main(["pullup", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "post pullup: FAILED" in captured.err and "NaN" in captured.err
