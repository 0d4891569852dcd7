"""The pull-up's source current against a hand calculation of its stack"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from elm_drive.corners import CORNERS_FILE, model_lines, read_corners
from elm_drive.schematic import device_sizes
from elm_drive.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "cells"
VDDIO = 3.3
VOH = 2.4
PACKAGE_OHM = 0.2  # on PAD and on VDDIO, as benches/dc.sp has them
FINGER_UM = 5.0
DRAIN_DROP = 0.05  # small enough that a finger stays in its linear region
NODE11 = 3.1  # the level of node 11, between the two devices, at VOH


def header(corner_name: str) -> list[str]:
    corner = read_corners(ROOT / CORNERS_FILE)[corner_name]
    return ["* ioh hand calculation", *model_lines(corner), f".temp {corner.temp:g}"]


def finger_conductance(tmp_path: Path) -> dict[str, float]:
    # Measure one 5 um finger in its linear region with its source at VDDIO and at node 11's level
    lines = header("tt") + [
        f"xm drain gate source body sg13_hv_pmos w={FINGER_UM}u l=0.45u ng=1",
        f"vbody body 0 {VDDIO}",
        f"vsource source 0 {VDDIO}",
        f"vdrain drain 0 {VDDIO - DRAIN_DROP}",
        "vgate gate 0 0",
        ".control", "op",
        f"let g_top = i(vdrain) / {DRAIN_DROP}", 'echo "g_top = $&g_top"',
        f"alter vsource dc = {NODE11}", f"alter vdrain dc = {NODE11 - DRAIN_DROP}", "op",
        f"let g_bottom = i(vdrain) / {DRAIN_DROP}", 'echo "g_bottom = $&g_bottom"',
        ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", tmp_path / "finger", ["g_top", "g_bottom"])


def stack_by_hand(finger: dict[str, float], top_um: float, bottom_um: float) -> float:
    """Source current of the stack, each device a resistor of its fingers in parallel, in series with
    the package on PAD and on VDDIO."""
    top_ohm = 1 / (finger["g_top"] * top_um / FINGER_UM)
    bottom_ohm = 1 / (finger["g_bottom"] * bottom_um / FINGER_UM)
    return (VDDIO - VOH) / (top_ohm + bottom_ohm + 2 * PACKAGE_OHM)


def test_ioh_against_the_stack_by_hand(tmp_path):
    print("measuring one sg13_hv_pmos finger at tt")
    finger = finger_conductance(tmp_path)
    print(f"finger: {1e3 * finger['g_top']:.3f} mS as a top device, {1e3 * finger['g_bottom']:.3f} mS as a bottom one")

    sizes = device_sizes(SCHEMATICS / "elm_pu3st_x8.spice", "elm_pu3st_x8")
    top_um = sum(sizes[name]["w"] for name in ("XQP1X", "XQP2X", "XQP3X"))
    bottom_um = sum(sizes[name]["w"] for name in ("XQP1", "XQP2", "XQP3"))
    hand_ma = 1e3 * stack_by_hand(finger, top_um, bottom_um)
    print(f"stack {top_um:g} um over {bottom_um:g} um: {hand_ma:.1f} mA by hand")

    print("running benches/dc.sp's pull-up at tt on the schematic")
    deck = header("tt") + [
        f".param vddio = {VDDIO}",
        f".include {SCHEMATICS / 'elm_pu3st_x8.spice'}",
        f".include {SCHEMATICS / 'elm_nwbias.spice'}",
        "xdut upb sl pad nwb vddio_chip vssio_chip elm_pu3st_x8",
        "xwell pad nwb vddio_chip elm_nwbias",
        f"rpad pad load {PACKAGE_OHM}",
        f"rvddio vddio_chip vddio_board {PACKAGE_OHM}",
        "vvssio vssio_chip 0 0",
        f"vvddio vddio_board 0 {VDDIO}",
        f"vload load 0 {VOH}",
        "vupb upb 0 0", "vsl sl 0 0",
        ".control", "op", "let ioh_ma = 1000 * i(vload)", 'echo "ioh_ma = $&ioh_ma"', ".endc", ".end"]
    simulated_ma = ngspice.run("\n".join(deck) + "\n", tmp_path / "cell", ["ioh_ma"])["ioh_ma"]
    print(f"ioh at tt: {simulated_ma:.1f} mA simulated, {hand_ma:.1f} mA by hand")

    # Each finger was measured at 50 mV, where its conductance is highest, so the hand figure reads
    # high; a factor of 2 either way is what this comparison must catch.
    assert math.isfinite(simulated_ma)
    assert simulated_ma == pytest.approx(hand_ma, rel=0.25)
