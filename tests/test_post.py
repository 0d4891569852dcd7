"""The pulldown post: reads the deck's files, prints every figure or none"""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from elm_drive.sim import post
from elm_drive.sim.waves import WaveError

CASES = Path(__file__).parent / "cases" / "post"
NS = 1e-9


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
    if drop:
        del columns[drop]
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    (folder / post.PULLDOWN_DATA).write_text("\n".join(lines) + "\n")
    (folder / post.PULLDOWN_WINDOW).write_text(window)
    return folder


def test_figures_of_a_synthetic_run(tmp_path):
    figures = post.measure("pulldown", write_run(tmp_path / "run"))
    print(figures)
    assert figures["t_fall_ns"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ring_count"] == 0
    assert figures["undershoot_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["bounce_v"] == pytest.approx(0.2, rel=1e-6)
    assert 0 < figures["node4_lag_ns"] < 1.0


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
