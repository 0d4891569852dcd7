"""The pulldown deck and measures against a closed form, and elm sim against signoff sim"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elm_drive.cli import main
from elm_drive.corners import CORNERS_FILE, read_corners
from elm_drive.sim import bench

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "benches" / "pd_standins.spice"
EXTRACTED = ROOT / "build" / "extracted" / "elm_pd2dio_x8.spice"
PORTS = ("DN", "PAD", "NWB", "VDDIO", "VSSIO")

# the stand-in's sink current, its PAD capacitance and the time its sink takes to ramp up
SINK_A = 30e-3
PAD_F = 0.1e-12
RAMP_S = 0.25e-9


def standin_run(tmp_path: Path, load: str, farads: float) -> tuple[dict[str, float], float]:
    # Bind the real pulldown deck to the stand-in and run it through elm sim's own runner
    text = (ROOT / "benches" / "pulldown.sp").read_text()
    text, count = re.subn(r"\belm_pd2dio_x8\s*$", "pd_current_sink", text, flags=re.M)
    assert count == 1
    deck = tmp_path / "pulldown.sp"
    deck.write_text(text)
    corner = read_corners(ROOT / CORNERS_FILE)["tt"]
    request = bench.Request("pulldown", deck, "pd_current_sink", STANDINS, True, corner, 25.0, 3.3, load,
                            tmp_path / "out", PORTS, PORTS)
    figures, _ = bench.run(request)
    expected_ns = 1e9 * ((farads + PAD_F) * (3.3 - 0.4) / SINK_A + RAMP_S / 2)
    print(f"pulldown on a {SINK_A * 1e3:g} mA sink, {load}: t_fall {figures['t_fall_ns']:.4f} ns, "
          f"closed form {expected_ns:.4f} ns")
    return figures, expected_ns


@pytest.mark.parametrize("load, farads", [("50p", 50e-12), ("200p", 200e-12)])
def test_t_fall_of_a_constant_current_sink(tmp_path, load, farads):
    figures, expected_ns = standin_run(tmp_path, load, farads)
    assert figures["t_fall_ns"] == pytest.approx(expected_ns, rel=0.01)
    assert figures["ring_count"] == 0


def test_elm_sim_against_signoff_sim(tmp_path, capsys):
    # signoff sim first, on the same netlist, at tt and 100 pF
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}: run signoff extract signoff/elm.toml first, as make test does")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", "signoff/elm.toml", "pulldown", "--at", "cload=100p", "--corner", "tt", "-j", "1",
               "--out", str(tmp_path / "signoff")]
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    match = re.search(r"^pulldown tt cload=100p: .*?\bt_fall_ns=([0-9.eE+-]+)", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    signoff_ns = float(match.group(1))

    # then elm sim at the same point
    assert main(["sim", "pulldown", "--cell", "elm_pd2dio_x8", "--load", "100p", "--corner", "typical",
                 "--out", str(tmp_path / "elm")]) == 0
    printed = capsys.readouterr().out
    elm_ns = float(re.search(r"^t_fall_ns = (\S+)$", printed, re.M).group(1))
    print(f"t_fall at tt, 100 pF: signoff sim {signoff_ns} ns, elm sim {elm_ns} ns")
    assert elm_ns == pytest.approx(signoff_ns, rel=0.02)
