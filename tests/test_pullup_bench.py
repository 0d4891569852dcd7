"""The pullup, dc and hiz decks on stand-in cells whose figures have a closed form"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from elm_drive.corners import CORNERS_FILE, read_corners
from elm_drive.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "benches"
PU_PORTS = ("UPB", "SL", "PAD", "NWB", "VDDIO", "VSSIO")

# the stand-in's resistor, PAD capacitance and swing-limit drop, and each package lead
R_OHM = 200.0
PAD_F = 0.1e-12
DROP_V = 0.8
LEAD_OHM = 0.2
LEAD_H = 5e-9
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
    tau = (R_OHM + 2 * LEAD_OHM) * (farads + PAD_F)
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
    full_a = (VDDIO / 2) / (R_OHM + 2 * LEAD_OHM)
    lag_ns = 1e9 * LEAD_H / (R_OHM + LEAD_OHM)
    release_ns = 0.125 - 0.25 * 1e-3 / full_a + lag_ns
    print(f"closed form: release {release_ns:.4f} ns, of which {lag_ns:.4f} ns is the lead's lag")
    assert figures["release_ns"] == pytest.approx(release_ns, abs=0.005)


def standin_deck(bench_name: str, cells: dict[str, str]) -> str:
    # The bench bound to stand-ins, with the corner's parameters as signoff gives them
    title, body = bound(bench_name, cells).split("\n", 1)
    includes = [f".include {STANDINS / name}" for name in ("pd_standins.spice", "pu_standins.spice")]
    return "\n".join([title, f".param vdd=1.2 vddio={VDDIO}", *includes, body])


def test_dc_of_the_stand_ins(tmp_path):
    text = standin_deck("dc", {"elm_pd2dio_x8": "pd_current_sink", "elm_pu3st_x8": "pu_resistor",
                               "elm_nwbias": "nwbias_open"})
    figures = ngspice.run(text, tmp_path / "run", ["iol_ma", "ioh_ma", "voh_sl_v", "voh_sl_light_v"])
    print(figures)

    # PAD at 2.4 V draws 0.9 V over the resistor and both leads; the swing-limit instance's sink
    # flows through the resistor and the VDDIO lead
    assert figures["iol_ma"] == pytest.approx(30.0, rel=1e-4)
    assert figures["ioh_ma"] == pytest.approx(1e3 * (VDDIO - 2.4) / (R_OHM + 2 * LEAD_OHM), rel=1e-4)
    assert figures["voh_sl_v"] == pytest.approx(VDDIO - DROP_V - 1e-3 * (R_OHM + LEAD_OHM), abs=1e-5)
    assert figures["voh_sl_light_v"] == pytest.approx(VDDIO - DROP_V - 1e-6 * (R_OHM + LEAD_OHM), abs=1e-5)


@pytest.mark.parametrize("pd_leak, pu_leak", [("10meg", "20meg"), ("20meg", "10meg")])
def test_hiz_takes_the_worse_cell_in_both_orders(tmp_path, pd_leak, pu_leak):
    text = standin_deck("hiz", {"elm_pd2dio_x8": f"pd_leak_{pd_leak}", "elm_pu3st_x8": f"pu_leak_{pu_leak}",
                                "elm_nwbias": "nwbias_open"})
    names = ["ipad_ua", "ipad_pd_ua", "ipad_pu_ua", *(f"ipad_{cell}_{leg}_ua" for cell in ("pd", "pu")
                                                      for leg in ("corner", "2v8", "0v"))]
    figures = ngspice.run(text, tmp_path / "run", names)
    print(figures)

    # Each leg's largest current is max(VDDIO, 3.6 V - VDDIO) / R, and the 0 V leg's the largest
    ohms = {"pd": float(pd_leak[:-3]) * 1e6, "pu": float(pu_leak[:-3]) * 1e6}
    for cell, resistance in ohms.items():
        legs = {"corner": VDDIO, "2v8": 2.8, "0v": 3.6}
        for leg, volts in legs.items():
            assert figures[f"ipad_{cell}_{leg}_ua"] == pytest.approx(1e6 * volts / resistance, rel=1e-3)
        assert figures[f"ipad_{cell}_ua"] == pytest.approx(1e6 * 3.6 / resistance, rel=1e-3)
    assert figures["ipad_ua"] == pytest.approx(0.36, rel=1e-3)
