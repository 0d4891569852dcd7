"""The release and hiz_edge figures against hand calculations"""
from __future__ import annotations

from pathlib import Path

import pytest

from elm_drive import char
from elm_drive.schematic import device_sizes
from elm_drive.sim import bench, ngspice, post, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "elm_pd2dio_x8.spice"
PORTS = ("DN", "PAD", "NWB", "VDDIO", "VSSIO")

# PAD's stand-in capacitance and the bus's swing
PAD_F = 1e-12
BUS_V = 3.6


def bench_run(name: str, netlist: Path, out: Path, load: str | None = None) -> tuple[dict, dict]:
    # Run a bench deck at tt through elm sim's own runner
    deck = ROOT / "benches" / f"{name}.sp"
    assert deck.is_file() and netlist.is_file(), f"missing {deck} or {netlist}"
    corner = char.read_corners(ROOT / char.CORNERS_FILE)["tt"]
    request = bench.Request(name, deck, "elm_pd2dio_x8", netlist, True, corner, corner.temp,
                            float(corner.params["vddio"]), load, out, PORTS, PORTS)
    return bench.run(request)


def hand_run(deck: str, folder: Path, params: dict[str, float], names: list[str]) -> dict[str, float]:
    # Run a hand-calculation deck with tt's models and the given parameters after its title
    corner = char.read_corners(ROOT / char.CORNERS_FILE)["tt"]
    title, body = (CASES / "release" / deck).read_text().split("\n", 1)
    header = [*char.model_lines(corner), f".temp {corner.temp:g}"]
    header += [f".param {key}={value:.10g}" for key, value in params.items()]
    return ngspice.run("\n".join([title, *header, body]), folder, names)


def test_release_against_gate_charge_over_i3n(tmp_path):
    sizes = device_sizes(SCHEMATIC, "elm_pd2dio_x8")
    corner = char.read_corners(ROOT / char.CORNERS_FILE)["tt"]
    vddio = float(corner.params["vddio"])
    params = {"vddio": vddio}
    for device, key in (("XQN1", "qn1"), ("XI3N", "i3n")):
        params.update({f"w_{key}": sizes[device]["w"] * 1e-6, f"l_{key}": sizes[device]["l"] * 1e-6,
                       f"ng_{key}": sizes[device]["ng"]})

    # Simulate the release on the schematic
    figures, _ = bench_run("pulldown", SCHEMATIC, tmp_path / "bench", load="50p")
    simulated_ns = figures["release_ns"]

    # Find QN1's gate level for 1 mA, then the charge down to it and I3N's mean current over it
    level = hand_run("qn1_at_1ma.sp", tmp_path / "level", params, ["gate_at_1ma"])["gate_at_1ma"]
    found = hand_run("gate_charge.sp", tmp_path / "charge", {**params, "gate_low": level},
                     ["gate_charge", "i3n_mean"])
    hand_ns = 1e9 * found["gate_charge"] / found["i3n_mean"]
    ratio = simulated_ns / hand_ns
    print(f"release at tt on the schematic: simulated {simulated_ns:.3f} ns; by hand {hand_ns:.3f} ns, "
          f"QN1's gate gives up {found['gate_charge'] * 1e12:.3f} pC from {vddio:g} V to {level:.3f} V "
          f"and I3N carries {found['i3n_mean'] * 1e3:.3f} mA on average; ratio {ratio:.2f}")

    # The hand figure leaves out I1's delay: DN still has half its fall to go at 50 %, and I3N only
    # starts once node1b has risen. That lengthens the simulated release, so the ratio sits above 1
    # (1.3 at tt), and the bounds reject a factor of 2 either way from there.
    assert 0.8 <= ratio <= 1.8


def test_hiz_edge_charge_of_a_capacitor(tmp_path):
    figures, records = bench_run("hiz_edge", CASES / "benches" / "hiz_edge_capacitor.spice", tmp_path)
    expected_pc = 1e12 * PAD_F * BUS_V
    for cell in post.HIZ_EDGE_CELLS:
        for leg in post.HIZ_EDGE_LEGS:
            for run in ("edge", "ramp"):
                time = records[f"{run}_{cell}_{leg}_time"]
                into_pc = -1e12 * waves.charge(time, records[f"{run}_{cell}_{leg}_ipad"], time[0], time[-1])
                print(f"{cell} {run} at VDDIO {leg}: {into_pc:.4f} pC into PAD, by hand {expected_pc:.4f} pC")
                assert into_pc == pytest.approx(expected_pc, rel=0.02)
    print(f"charge_pc {figures['charge_pc']:.5f}")
    assert figures["charge_pc"] < 0.01


def test_hiz_edge_charge_of_a_switched_resistor(tmp_path):
    figures, _ = bench_run("hiz_edge", CASES / "benches" / "hiz_edge_switched.spice", tmp_path)

    # 100 uA (pull-down) or 50 uA (pull-up) for 10 ns, less the drop of 25.2 ohm (bus and package)
    for cell, ohms in (("pd", 36e3), ("pu", 72e3)):
        amperes = BUS_V / (ohms + 25.2)
        expected_pc = 1e12 * amperes * 10e-9
        print(f"{cell}: charge_pc {figures[f'charge_{cell}_0v_pc']:.4f} and {figures[f'charge_{cell}_2v8_pc']:.4f}, "
              f"by hand {expected_pc:.4f}")
        for leg in post.HIZ_EDGE_LEGS:
            assert figures[f"charge_{cell}_{leg}_pc"] == pytest.approx(expected_pc, rel=0.02)
    assert figures["charge_pc"] == figures["charge_pd_pc"]

    # The resistors are off 5 ns before the window of ipad_ua opens
    print(f"ipad_ua {figures['ipad_ua']:.4f}")
    assert figures["ipad_ua"] < 1.0
