"""The pullup deck on a stand-in cell whose figures have a closed form"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from elm_drive.corners import CORNERS_FILE, read_corners
from elm_drive.sim import bench

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "benches"
PU_PORTS = ("UPB", "SL", "PAD", "NWB", "VDDIO", "VSSIO")

# the stand-in's resistor, PAD capacitance and swing-limit drop; the package's series resistance,
# PAD's and VDDIO's leads together
R_OHM = 200.0
PAD_F = 0.1e-12
DROP_V = 0.8
PACKAGE_OHM = 0.4
PAD_H = 5e-9
VDDIO = 3.3


def bound(bench_name: str, cells: dict[str, str]) -> str:
    """The bench with each cell's instances bound to a stand-in."""
    text = (ROOT / "benches" / f"{bench_name}.sp").read_text()
    for cell, standin in cells.items():
        text, count = re.subn(rf"^(x\S+\s.*\s){cell}\s*$", rf"\g<1>{standin}", text, flags=re.M)
        assert count >= 1, f"{bench_name}: no instance of {cell}"
    return text


def pullup_run(tmp_path: Path, load: str) -> dict[str, float]:
    # Bind the real pullup deck to the stand-ins and run it through elm sim's own runner
    deck = tmp_path / "pullup.sp"
    deck.write_text(bound("pullup", {"elm_pu3st_x8": "pu_resistor", "elm_nwbias": "nwbias_open"}))
    corner = read_corners(ROOT / CORNERS_FILE)["tt"]
    request = bench.Request("pullup", deck, "pu_resistor", STANDINS / "pu_standins.spice", True, corner, 25.0,
                            VDDIO, load, tmp_path / "out", PU_PORTS, PU_PORTS)
    figures, _ = bench.run(request)
    print(f"pullup on a {R_OHM:g} ohm stand-in, {load}: {figures}")
    return figures


@pytest.mark.parametrize("load, farads", [("50p", 50e-12), ("200p", 200e-12)])
def test_t_rise_of_an_rc_charge(tmp_path, load, farads):
    figures = pullup_run(tmp_path, load)

    # The resistor's turn-on is centred on activation, so the charge runs as if it were switched there
    tau = (R_OHM + PACKAGE_OHM) * (farads + PAD_F)
    rise_ns = 1e9 * tau * math.log(VDDIO / (VDDIO - 2.4))
    sl_ns = 1e9 * tau * math.log((VDDIO - DROP_V) / (VDDIO - DROP_V - (VDDIO - 1.0)))
    print(f"closed form: t_rise {rise_ns:.4f} ns, t_rise_sl {sl_ns:.4f} ns")
    assert figures["t_rise_ns"] == pytest.approx(rise_ns, rel=0.01)
    assert figures["t_rise_sl_ns"] == pytest.approx(sl_ns, rel=0.01)
    assert figures["overshoot_v"] == 0.0


def test_release_of_a_resistor(tmp_path):
    figures = pullup_run(tmp_path, "50p")

    # 200 ohm from VDDIO to PAD at VDDIO/2 carries 8.25 mA; the resistor's turn-off ends 0.125 ns
    # after UPB's 50 %, and its current passes 1 mA when 1 / 8.25 of it is left. PAD's 5 nH against
    # the resistor delays the current in the lead by L / R all along the ramp.
    full_a = (VDDIO / 2) / (R_OHM + PACKAGE_OHM)
    lag_ns = 1e9 * PAD_H / (R_OHM + PACKAGE_OHM / 2)
    release_ns = 0.125 - 0.25 * 1e-3 / full_a + lag_ns
    print(f"closed form: release {release_ns:.4f} ns, of which {lag_ns:.4f} ns is the lead's lag")
    assert figures["release_ns"] == pytest.approx(release_ns, abs=0.005)

