"""elm char: side states, measure windows, energy, and bad input"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from elm_drive import char, paths
from elm_drive.characterised import LOGIC_GRID, Arc, CellResult, Drive, Grid, Recipe
from elm_drive.cli import main
from elm_drive.corners import CORNERS_FILE, Corner, read_corners
from elm_drive.sim import ngspice

from conftest import SENTINEL, one_line, seeded_out, snapshot

CASES = Path(__file__).parent / "cases" / "char"
ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 1.2, 25.0, {"vddio": 3.3})


# ---- side states ----------------------------------------------------------------------------------

def test_slowest_takes_the_greater_delay_in_either_order():
    assert char.slowest({"B=0": 1.0e-9, "B=1": 1.2e-9}) == "B=1"
    assert char.slowest({"B=1": 1.2e-9, "B=0": 1.0e-9}) == "B=1"


def test_slowest_on_a_tie_takes_the_first():
    assert char.slowest({"first": 1e-9, "second": 1e-9}) == "first"


def test_slowest_of_nothing_fails():
    with pytest.raises(char.CharError):
        char.slowest({})


def test_side_states_and_senses():
    assert char.side_states("A", "A", ["A"]) == [({}, "positive_unate")]
    assert char.side_states("!A", "A", ["A"]) == [({}, "negative_unate")]
    assert char.side_states("A & B", "A", ["A", "B"]) == [({"B": 1}, "positive_unate")]
    assert char.side_states("!(A | B)", "B", ["A", "B"]) == [({"A": 0}, "negative_unate")]
    found = char.side_states("(A & B) | (A & C)", "A", ["A", "B", "C"])
    assert [state for state, _ in found] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


AO = Recipe(inputs={"A": ("VDD", "VSS"), "B": ("VDD", "VSS"), "C": ("VDD", "VSS")},
                 outputs={"Y": ("(A & B) | (A & C)", "VDD", "VSS")},
                 supplies={"VDD": "vdd", "VSS": "0"})


def edge_figures(delay: float, slew: float) -> dict:
    return {"delay_y_rise": delay, "slew_y_rise": slew, "delay_y_fall": delay, "slew_y_fall": slew,
            "energy_rise": 0.0, "energy_fall": 0.0, "charge_rise": 0.0, "charge_fall": 0.0,
            "window_rise": 1e-8, "window_fall": 1e-8}


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_tables_take_the_slowest_side_state(order):
    result = CellResult("ao", TT, AO, 1.0, [])
    states = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    arc = Arc("A", "Y", "positive_unate", states if order == "slow first" else states[::-1])
    result.arcs.append(arc)
    slow = (("B", 1), ("C", 0))
    for state in arc.states:
        delay, slew = (3e-10, 9e-11) if state == slow else (2e-10, 5e-11)
        result.edges[("A", state)] = {(i, j): edge_figures(delay, slew)
                                      for i in range(len(LOGIC_GRID.slews_ns)) for j in range(len(LOGIC_GRID.loads_pf))}
    tables = char.tables(result, arc)
    print(f"{order}: cell_rise {tables.delay['rise'][0][0]} ns, rise_transition {tables.transition['rise'][0][0]} ns")
    assert tables.delay["rise"][0][0] == pytest.approx(0.3)
    assert tables.transition["rise"][0][0] == pytest.approx(0.09)


def test_an_arc_that_is_not_unate_is_refused(monkeypatch, tmp_path):
    xor = Recipe(inputs={"A": ("VDD", "VSS"), "B": ("VDD", "VSS")}, outputs={"Y": ("A ^ B", "VDD", "VSS")},
                      supplies={"VDD": "vdd", "VSS": "0"})
    monkeypatch.setitem(char.RECIPES, "xor", xor)
    with pytest.raises(char.CharError, match="not unate"):
        char.plan_jobs("xor", TT, tmp_path / "xor.spice", ["A", "B", "Y", "VDD", "VSS"], 1.0, tmp_path)


# ---- energy and capacitance -----------------------------------------------------------------------

LS = char.RECIPES["elm_ls12_33"]


def ls_result(energy_rise: float, energy_fall: float) -> CellResult:
    result = CellResult("elm_ls12_33", TT, LS, 1.0, [
        Arc("A", "Y", "positive_unate", [()]), Arc("A", "YB", "negative_unate", [()])])
    figures = {"delay_y_rise": 4e-10, "slew_y_rise": 1e-10, "delay_y_fall": 7e-10, "slew_y_fall": 1e-10,
               "delay_yb_rise": 7e-10, "slew_yb_rise": 1e-10, "delay_yb_fall": 4e-10, "slew_yb_fall": 1e-10,
               "energy_rise": energy_rise, "energy_fall": energy_fall,
               "charge_rise": 15e-15, "charge_fall": -14e-15, "window_rise": 2e-8, "window_fall": 2e-8}
    result.edges[("A", ())] = {(i, j): dict(figures) for i in range(len(LOGIC_GRID.slews_ns))
                               for j in range(len(LOGIC_GRID.loads_pf))}
    result.leakage = {(("A", 0),): 1e-6, (("A", 1),): 2e-6}
    return result


def test_energy_takes_out_leakage_and_the_rising_load():
    result = ls_result(energy_rise=600e-15, energy_fall=500e-15)
    assert char.energy_carrier(result, "A") == "Y"
    energy = char.arc_energy(result, result.arcs[0])
    j = LOGIC_GRID.loads_pf.index(0.02)
    # A rises: Y rises and YB falls, so one 20 fF load charges to 3.3 V; leakage of A high for 20 ns
    rise = 600e-15 - 2e-6 * 2e-8 - 20e-15 * 3.3 ** 2
    # A falls: YB rises
    fall = 500e-15 - 1e-6 * 2e-8 - 20e-15 * 3.3 ** 2
    print(f"rise_power {energy['rise'][0][j]:.6f} pJ, fall_power {energy['fall'][0][j]:.6f} pJ")
    assert energy["rise"][0][j] == pytest.approx(rise * 1e12)
    assert energy["fall"][0][j] == pytest.approx(fall * 1e12)


def test_capacitance_is_charge_over_the_input_swing():
    capacitance = char.pin_capacitance(ls_result(0.0, 0.0), "A")
    assert capacitance["rise"] == pytest.approx(15e-15 / 1.2 * 1e12)
    assert capacitance["fall"] == pytest.approx(14e-15 / 1.2 * 1e12)


# ---- measure windows ------------------------------------------------------------------------------

DELAY_LINE = Recipe(inputs={"A": ("VDD", "VSS")}, outputs={"Y": ("A", "VDD", "VSS")},
                         supplies={"VDD": "vdd", "VSS": "0"})


def run_delay_line(monkeypatch, tmp_path, delay_ns: float) -> dict:
    monkeypatch.setitem(char.RECIPES, "delay_line", DELAY_LINE)
    corner = Corner("tt", "tt", 1.2, 25.0, {"td": delay_ns * 1e-9})
    job = char.Job("edge", "delay_line", corner, str(CASES / "delay_line.spice"), ("A", "Y", "VDD", "VSS"),
                   str(tmp_path / "run"), pin="A", followers=(("Y", "positive_unate"),),
                   slew_ns=LOGIC_GRID.slews_ns[0], load_pf=LOGIC_GRID.loads_pf[0])
    return char.run_job(job)


def window_end_after_input() -> float:
    """From the start of the input's ramp to the end of its window, in ns."""
    ramp = LOGIC_GRID.slews_ns[0] / (char.SLEW_UPPER - char.SLEW_LOWER)
    return ramp + LOGIC_GRID.settle_ns, ramp


def test_a_crossing_just_inside_the_window_is_measured(monkeypatch, tmp_path):
    end, ramp = window_end_after_input()
    # the output's last threshold (80 %) comes 5 ps before the window ends
    delay = end - char.SLEW_UPPER * ramp - 0.005
    figures = run_delay_line(monkeypatch, tmp_path, delay)
    print(f"line delay {delay:.4f} ns, measured {figures['delay_y_rise'] * 1e9:.4f} ns")
    assert figures["delay_y_rise"] == pytest.approx(delay * 1e-9, abs=1e-12)
    assert figures["delay_y_fall"] == pytest.approx(delay * 1e-9, abs=1e-12)


def test_a_crossing_just_past_the_window_fails(monkeypatch, tmp_path):
    end, ramp = window_end_after_input()
    # the output's first threshold (20 %) comes 5 ps after the window ends
    delay = end - char.SLEW_LOWER * ramp + 0.005
    with pytest.raises(ngspice.SimError) as failure:
        run_delay_line(monkeypatch, tmp_path, delay)
    print(f"line delay {delay:.4f} ns: {failure.value}")


# ---- three-state pull-down ------------------------------------------------------------------------

PD = char.RECIPES["elm_pd2dio_x8"]


def test_the_pull_down_recipe_matches_its_schematic_and_pins():
    from elm_drive.catalogue import CELLS
    from elm_drive.schematic import ports

    print(f"elm_pd2dio_x8: slews {PD.grid.slews_ns} ns, loads {PD.grid.loads_pf} pF, "
          f"window {PD.grid.settle_ns} ns, step {PD.grid.max_step_ns} ns")
    pins = set(PD.inputs) | set(PD.outputs) | set(PD.supplies)
    assert pins == set(ports(ROOT / "cells" / "elm_pd2dio_x8.spice", "elm_pd2dio_x8"))
    facts = CELLS["elm_pd2dio_x8"].pin_facts()
    assert {pin for pin in PD.outputs if facts[pin][0] == "INOUT"} == set(PD.inout)
    assert PD.grid.slews_ns == (0.05, 0.3, 1.2)
    assert PD.grid.loads_pf == (5.0, 15.0, 50.0, 100.0, 200.0)
    assert PD.grid.max_step_ns == 0.1
    assert PD.supplies["NWB"] == "vddio" and PD.wells == {"NWB": "nwell"}
    assert char.drive(PD, "PAD") == Drive("DN", 1, 0)


@pytest.mark.parametrize("function, condition, expected", [
    ("0", "!DN", Drive("DN", 1, 0)),
    ("1", "DN", Drive("DN", 0, 1)),
])
def test_drive_reads_the_enable_level_and_the_value(function, condition, expected):
    recipe = Recipe(inputs={"DN": ("VDDIO", "VSSIO")}, outputs={"PAD": (function, "VDDIO", "VSSIO")},
                         supplies={"VDDIO": "vddio", "VSSIO": "0"}, three_state={"PAD": condition})
    found = char.drive(recipe, "PAD")
    print(f"function {function}, three_state {condition}: {found}, enabled on its {found.enable_edge}")
    assert found == expected


@pytest.mark.parametrize("inputs, function, condition, message", [
    ({"DN": ("VDDIO", "VSSIO")}, "DN", "!DN", "not a constant"),
    ({"DN": ("VDDIO", "VSSIO")}, "0", "0", "does not depend"),
    ({"DN": ("VDDIO", "VSSIO"), "UP": ("VDDIO", "VSSIO")}, "0", "!DN", "one input"),
    ({"DN": ("VDDIO", "VSSIO")}, "0", "!DN &", "does not parse"),
])
def test_drive_refuses_what_it_cannot_characterise(inputs, function, condition, message):
    recipe = Recipe(inputs=inputs, outputs={"PAD": (function, "VDDIO", "VSSIO")},
                         supplies={"VDDIO": "vddio", "VSSIO": "0"}, three_state={"PAD": condition})
    with pytest.raises(char.CharError, match=message) as failure:
        char.drive(recipe, "PAD")
    print(f"{function!r} with three_state {condition!r}: {failure.value}")


def pd_result(enable: dict, releases: dict) -> CellResult:
    result = CellResult("elm_pd2dio_x8", TT, PD, 1.0, [
        Arc("DN", "PAD", "positive_unate", [()], "three_state_enable"),
        Arc("DN", "PAD", "negative_unate", [()], "three_state_disable")])
    result.edges[("DN", ())] = enable
    result.releases["PAD"] = releases
    result.leakage = {(("DN", 0),): 1e-6, (("DN", 1),): 2e-6}
    return result


def enable_figures(i: int, j: int, energy_rise: float = 5e-12) -> dict:
    return {"delay_pad_enable": (1 + i) * 1e-9 + (1 + j) * 1e-10, "slew_pad_enable": (1 + j) * 1e-9,
            "end_pad_enable": 0.0, "energy_rise": energy_rise, "energy_fall": 5e-13, "charge_rise": 23e-15,
            "charge_fall": -22e-15, "window_rise": 6e-8, "window_fall": 6e-8}


def pd_points() -> dict:
    grid = PD.grid
    return {(i, j): enable_figures(i, j) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))}


RELEASES = {i: {"delay_pad_release": (5 + i) * 1e-10, "slew_pad_release": 3e-10, "held_pad": -0.1}
            for i in range(3)}


def test_enable_tables_are_the_output_fall_at_every_point():
    result = pd_result(pd_points(), RELEASES)
    tables = char.tables(result, result.arcs[0])
    print(f"enable: cell_fall {tables.delay['fall'][1]}")
    assert list(tables.delay) == ["fall"] and tables.kind == "three_state_enable"
    assert tables.delay["fall"][1][2] == pytest.approx(2.3)
    assert tables.transition["fall"][1][2] == pytest.approx(3.0)


def test_release_tables_are_0_to_z_and_one_value_a_row():
    result = pd_result(pd_points(), RELEASES)
    tables = char.tables(result, result.arcs[1])
    print(f"release: cell_rise {tables.delay['rise']}")
    assert list(tables.delay) == ["rise"] and tables.kind == "three_state_disable"
    assert tables.delay["rise"] == [[pytest.approx(0.5 + 0.1 * i)] * 5 for i in range(3)]
    assert tables.transition["rise"][2] == [pytest.approx(0.3)] * 5


def test_a_release_slew_of_zero_fails():
    releases = {**RELEASES, 1: {**RELEASES[1], "slew_pad_release": 0.0}}
    result = pd_result(pd_points(), releases)
    with pytest.raises(char.CharError, match="slew of 0"):
        char.tables(result, result.arcs[1])


def test_a_missing_release_fails():
    result = pd_result(pd_points(), {0: RELEASES[0]})
    with pytest.raises(KeyError):
        char.tables(result, result.arcs[1])


@pytest.mark.parametrize("column", [0, 4])
def test_input_energy_is_the_greatest_over_loads_less_leakage(column):
    # 7 pJ in the first or the last load's column, 5 pJ in the others
    points = pd_points()
    points[(0, column)]["energy_rise"] = 7e-12
    energy = char.input_energy(pd_result(points, RELEASES), "PAD")
    print(f"7 pJ at column {column}: rise_power {energy['rise']} pJ, fall_power {energy['fall']} pJ")
    # DN rises into its high state, whose leakage is 2 uW, for 60 ns
    assert energy["rise"][0] == pytest.approx((7e-12 - 2e-6 * 6e-8) * 1e12)
    assert energy["rise"][1] == pytest.approx((5e-12 - 2e-6 * 6e-8) * 1e12)
    assert energy["fall"][0] == pytest.approx((5e-13 - 1e-6 * 6e-8) * 1e12)


def test_input_energy_takes_out_the_load_an_enabled_pull_up_charges():
    recipe = Recipe(inputs={"UPB": ("VDDIO", "VSSIO")}, outputs={"PAD": ("1", "VDDIO", "VSSIO")},
                         supplies={"VDDIO": "vddio", "VSSIO": "0"}, grid=PD.grid, three_state={"PAD": "UPB"})
    result = CellResult("pullup", TT, recipe, 1.0, [])
    result.edges[("UPB", ())] = {key: {**value, "energy_fall": 1e-9, "energy_rise": 1e-12}
                                 for key, value in pd_points().items()}
    result.leakage = {(("UPB", 0),): 0.0, (("UPB", 1),): 0.0}
    energy = char.input_energy(result, "PAD")
    # UPB falls to enable: 5 pF at 3.3 V is the least taken out, at the first column
    print(f"pull-up: fall_power {energy['fall'][0]:.3f} pJ")
    assert energy["fall"][0] == pytest.approx((1e-9 - 5e-12 * 3.3 ** 2) * 1e12)
    assert energy["rise"][0] == pytest.approx(1.0)


def test_offstate_capacitance_is_charge_over_swing():
    result = pd_result(pd_points(), RELEASES)
    result.offstate["PAD"] = {"charge_rise": 0.33e-12, "charge_fall": -0.30e-12}
    found = char.offstate_capacitance(result, "PAD")
    print(f"PAD released: {found['rise']:.4f} pF up, {found['fall']:.4f} pF down")
    assert found["rise"] == pytest.approx(0.1) and found["fall"] == pytest.approx(0.3 / 3.3)
    assert found["mean"] == pytest.approx((0.1 + 0.3 / 3.3) / 2)


def test_a_missing_offstate_run_fails():
    with pytest.raises(char.CharError, match="driver off"):
        char.offstate_capacitance(pd_result(pd_points(), RELEASES), "PAD")


@pytest.mark.parametrize("held, fails", [(-1e-12, False), (0.0, True), (1e-12, True)])
def test_a_release_needs_current_before_it(held, fails):
    figures = {"held_pad": held}
    if fails:
        with pytest.raises(char.CharError, match="sinks no current"):
            char.check_release(figures, 0, "PAD")
    else:
        char.check_release(figures, 0, "PAD")
    print(f"held {held} A: {'refused' if fails else 'taken'}")


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_an_enabled_output_must_settle_in_its_window(share, fails):
    figures = {"end_pad_enable": share * 3.3}
    if fails:
        with pytest.raises(char.CharError, match="window is too short"):
            char.check_enable(figures, 0, 0.0, 3.3, "PAD")
    else:
        char.check_enable(figures, 0, 0.0, 3.3, "PAD")
    print(f"PAD {share:.2%} of its swing from VSSIO at the window's end: {'refused' if fails else 'taken'}")


# ---- three-state decks on a stand-in ---------------------------------------------------------------

TEST_GRID = Grid(slews_ns=(0.05, 0.3), loads_pf=(0.1, 0.2), reference_slew_ns=0.3, reference_load_pf=0.2,
                      settle_ns=5.0, max_step_ns=0.01, name="test")
PULLDOWN = Recipe(inputs={"DN": ("VDDIO", "VSSIO")}, outputs={"PAD": ("0", "VDDIO", "VSSIO")},
                       supplies={"VDDIO": "vddio", "VSSIO": "0"}, grid=TEST_GRID, three_state={"PAD": "!DN"},
                       inout=("PAD",), method="gear")
PULLDOWN_PORTS = ("DN", "PAD", "VDDIO", "VSSIO")


def pulldown_job(monkeypatch, tmp_path, kind: str, delay_ns: float, slew_ns: float = 0.05,
                 load_pf: float = 0.1, state: tuple = ()) -> char.Job:
    monkeypatch.setitem(char.RECIPES, "pulldown_line", PULLDOWN)
    corner = Corner("tt", "tt", 1.2, 25.0, {"vddio": 3.3, "td": delay_ns * 1e-9, "gon": 10, "csup": 1e-12})
    return char.Job(kind, "pulldown_line", corner, str(CASES / "pulldown_line.spice"), PULLDOWN_PORTS,
                    str(tmp_path / kind), pin="DN", slew_ns=slew_ns, load_pf=load_pf, output="PAD", state=state)


def test_the_release_runs_to_half_the_held_current(monkeypatch, tmp_path):
    figures = char.run_job(pulldown_job(monkeypatch, tmp_path, "release", 0.4, slew_ns=0.3))
    print(f"line delay 0.4 ns, slew 0.3 ns: release {figures['delay_pad_release'] * 1e9:.4f} ns, "
          f"slew {figures['slew_pad_release'] * 1e9:.4f} ns, held {figures['held_pad'] * 1e3:.2f} mA")
    assert figures["delay_pad_release"] == pytest.approx(0.4e-9, abs=2e-12)
    assert figures["slew_pad_release"] == pytest.approx(0.3e-9, abs=2e-12)
    assert figures["held_pad"] == pytest.approx(-10 * 1.65, rel=1e-3)


def test_the_released_output_takes_its_own_charge_only(monkeypatch, tmp_path):
    figures = char.run_job(pulldown_job(monkeypatch, tmp_path, "offstate", 0.4, state=(("DN", 0),)))
    print(f"PAD released: {figures['charge_rise'] * 1e15:.2f} fC up, {figures['charge_fall'] * 1e15:.2f} fC down")
    assert figures["charge_rise"] * 1e15 == pytest.approx(100 * 3.3, rel=1e-3)
    assert figures["charge_fall"] * 1e15 == pytest.approx(-100 * 3.3, rel=1e-3)


def leaky_job(monkeypatch, tmp_path, state: tuple, rail) -> char.Job:
    monkeypatch.setitem(char.RECIPES, "leaky_pad", PULLDOWN)
    return char.Job("leakage", "leaky_pad", TT, str(CASES / "leaky_pad.spice"), PULLDOWN_PORTS,
                    str(tmp_path / f"leakage_{rail}"), state=state, rail=rail)


def test_a_released_pad_leaks_at_each_rail_as_by_hand(monkeypatch, tmp_path):
    # Hand figures of the stand-in at 3.3 V: 1 nW / 10 Gohm of supply, 10 nW more with PAD at VDDIO
    supply, pad = 3.3 ** 2 / 10e9, 3.3 ** 2 / 1e9
    low = char.run_job(leaky_job(monkeypatch, tmp_path, (("DN", 0),), 0))["leakage"]
    high = char.run_job(leaky_job(monkeypatch, tmp_path, (("DN", 0),), 1))["leakage"]
    print(f"PAD held at VSSIO: {low * 1e9:.4f} nW (by hand {supply * 1e9:.4f}); "
          f"at VDDIO: {high * 1e9:.4f} nW (by hand {(supply + pad) * 1e9:.4f})")
    assert low == pytest.approx(supply, rel=1e-3)
    assert high == pytest.approx(supply + pad, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_leakage_keeps_the_greater_rail_in_either_order(order):
    result = CellResult("leaky_pad", TT, PULLDOWN, 1.0, [])
    watts = {0: 1e-9, 1: 12e-9}
    for rail in order:
        job = char.Job("leakage", "leaky_pad", TT, "", PULLDOWN_PORTS, "", state=(("DN", 0),), rail=rail)
        char.file_figures(result, job, {"leakage": watts[rail]})
    assert result.leakage[(("DN", 0),)] == 12e-9


def test_a_released_pad_held_at_no_rail_fails(monkeypatch, tmp_path):
    with pytest.raises(char.CharError, match="releases PAD and holds it at no rail"):
        char.leakage_deck(leaky_job(monkeypatch, tmp_path, (("DN", 0),), None), PULLDOWN)


def test_only_the_released_state_is_held_at_both_rails(monkeypatch, tmp_path):
    monkeypatch.setitem(char.RECIPES, "leaky_pad", PULLDOWN)
    _, jobs = char.plan_jobs("leaky_pad", TT, CASES / "leaky_pad.spice", list(PULLDOWN_PORTS), 1.0, tmp_path)
    leakage = sorted((job.state, job.rail) for job in jobs if job.kind == "leakage")
    print(leakage)
    assert leakage == [((("DN", 0),), 0), ((("DN", 0),), 1), ((("DN", 1),), None)]


def test_an_enable_just_inside_the_window_is_measured(monkeypatch, tmp_path):
    ramp = 0.05 / (char.SLEW_UPPER - char.SLEW_LOWER)
    # the line's copy of DN starts to rise 30 ps before the window ends, and PAD falls within a few ps
    delay = ramp + TEST_GRID.settle_ns - 0.03
    figures = char.run_job(pulldown_job(monkeypatch, tmp_path, "enable", delay))
    print(f"line delay {delay:.4f} ns: enable {figures['delay_pad_enable'] * 1e9:.4f} ns, "
          f"PAD at {figures['end_pad_enable']:.4f} V at the window's end")
    assert delay - ramp / 2 < figures["delay_pad_enable"] * 1e9 < delay - ramp / 2 + 0.03


def test_enable_energy_is_what_the_supplies_give_on_each_edge(monkeypatch, tmp_path):
    # The stand-in's 1 pF swings with DN, so each edge moves 3.3 pC through VDDIO. A 0.3 ns slew keeps
    # the time steps' error in that charge under 1 %; at 0.05 ns it reaches 3 %.
    figures = char.run_job(pulldown_job(monkeypatch, tmp_path, "enable", 0.4, slew_ns=0.3))
    print(f"1 pF from VDDIO on each edge: {figures['energy_rise'] * 1e12:.4f} pJ as DN rises, "
          f"{figures['energy_fall'] * 1e12:.4f} pJ as it falls")
    assert figures["energy_rise"] * 1e12 == pytest.approx(3.3 ** 2, rel=0.01)
    assert figures["energy_fall"] * 1e12 == pytest.approx(-3.3 ** 2, rel=0.01)


def test_an_enable_just_past_the_window_fails(monkeypatch, tmp_path):
    ramp = 0.05 / (char.SLEW_UPPER - char.SLEW_LOWER)
    delay = ramp + TEST_GRID.settle_ns + 0.005
    with pytest.raises(ngspice.SimError) as failure:
        char.run_job(pulldown_job(monkeypatch, tmp_path, "enable", delay))
    print(f"line delay {delay:.4f} ns: {failure.value}")


def test_a_precharge_that_is_not_let_go_fails(monkeypatch, tmp_path):
    # the enable never wins against a pull it cannot overcome: PAD does not settle at VSSIO
    monkeypatch.setattr(char, "PRECHARGE_RELEASE_NS", (-10.0, -10.5))
    with pytest.raises(char.CharError, match="window is too short") as failure:
        char.run_job(pulldown_job(monkeypatch, tmp_path, "enable", 0.2))
    print(failure.value)


def test_the_pull_down_window_holds_200_pf_at_ss_hot(tmp_path):
    corners = read_corners(ROOT / CORNERS_FILE)
    job = char.Job("enable", "elm_pd2dio_x8", corners["ss_hot"], str(ROOT / "cells" / "elm_pd2dio_x8.spice"),
                   ("DN", "PAD", "NWB", "VDDIO", "VSSIO"), str(tmp_path / "enable"), pin="DN",
                   slew_ns=max(PD.grid.slews_ns), load_pf=max(PD.grid.loads_pf), output="PAD")
    figures = char.run_job(job)
    print(f"schematic at ss_hot, 200 pF, slew 1.2 ns: enable {figures['delay_pad_enable'] * 1e9:.3f} ns, "
          f"fall {figures['slew_pad_enable'] * 1e9:.3f} ns, PAD at {figures['end_pad_enable'] * 1e3:.2f} mV "
          f"after {PD.grid.settle_ns:g} ns")
    assert abs(figures["end_pad_enable"]) <= char.SETTLED_SHARE * corners["ss_hot"].level("vddio")


# ---- the pull-up and its static pin -----------------------------------------------------------------

PU = char.RECIPES["elm_pu3st_x8"]
PU_PORTS = ("UPB", "SL", "PAD", "NWB", "VDDIO", "VSSIO")


def test_the_pull_up_recipe_matches_its_schematic_and_pins():
    from elm_drive.catalogue import CELLS
    from elm_drive.schematic import ports

    pins = set(PU.inputs) | set(PU.outputs) | set(PU.supplies) | set(PU.static)
    print(f"elm_pu3st_x8: inputs {list(PU.inputs)}, static {list(PU.static)}, supplies {list(PU.supplies)}")
    assert pins == set(ports(ROOT / "cells" / "elm_pu3st_x8.spice", "elm_pu3st_x8"))
    facts = CELLS["elm_pu3st_x8"].pin_facts()
    assert {pin for pin in PU.outputs if facts[pin][0] == "INOUT"} == set(PU.inout)
    assert PU.grid == PD.grid
    assert PU.static == {"SL": ("VDDIO", "VSSIO")}
    assert PU.supplies["NWB"] == "vddio" and PU.wells == {"NWB": "nwell"}
    assert char.drive(PU, "PAD") == Drive("UPB", 0, 1)


def pu_jobs(tmp_path) -> tuple[CellResult, list]:
    return char.plan_jobs("elm_pu3st_x8", TT, ROOT / "cells" / "elm_pu3st_x8.spice", list(PU_PORTS), 1.0, tmp_path)


def test_the_pull_up_has_its_enable_and_release_and_no_arc_from_sl(tmp_path):
    result, jobs = pu_jobs(tmp_path)
    for arc in result.arcs:
        print(f"{arc.pin} to {arc.output}: {arc.kind}, {arc.sense}")
    assert result.arcs == [Arc("UPB", "PAD", "negative_unate", [()], "three_state_enable"),
                           Arc("UPB", "PAD", "positive_unate", [()], "three_state_disable")]
    kinds = {}
    for job in jobs:
        kinds[job.kind] = kinds.get(job.kind, 0) + 1
    print(kinds)
    assert kinds == {"enable": 15, "release": 3, "offstate": 1, "leakage": 3, "static": 2}
    assert {job.pin for job in jobs if job.kind in ("enable", "release")} == {"UPB"}
    assert sorted(job.state for job in jobs if job.kind == "static") == [(("UPB", 0),), (("UPB", 1),)]


def test_every_pull_up_deck_holds_sl_at_vssio(tmp_path):
    _, jobs = pu_jobs(tmp_path)
    for job in jobs:
        deck, _ = char.DECKS[job.kind](job, PU)
        sources = [line for line in deck.splitlines() if line.startswith("vsl ")]
        assert len(sources) == 1, (job.folder, sources)
        if job.kind == "static":
            # SL starts at VSSIO, goes to VDDIO and comes back
            assert sources[0].startswith("vsl sl 0 pwl(0 0 ") and sources[0].endswith(" 0)"), sources[0]
        else:
            assert sources[0] == "vsl sl 0 0", (job.folder, sources[0])
    print(f"{len(jobs)} decks, SL at VSSIO in each but the {sum(j.kind == 'static' for j in jobs)} that move it")


def pu_result(statics: dict) -> CellResult:
    result = CellResult("elm_pu3st_x8", TT, PU, 1.0, [
        Arc("UPB", "PAD", "negative_unate", [()], "three_state_enable"),
        Arc("UPB", "PAD", "positive_unate", [()], "three_state_disable")])
    result.edges[("UPB", ())] = pd_points()
    result.releases["PAD"] = RELEASES
    result.statics = statics
    return result


def test_pull_up_enable_is_the_output_rise_and_release_the_fall():
    result = pu_result({})
    enable, release = (char.tables(result, arc) for arc in result.arcs)
    print(f"enable: {list(enable.delay)}, release: {list(release.delay)}")
    assert list(enable.delay) == ["rise"] and enable.delay["rise"][1][2] == pytest.approx(2.3)
    assert list(release.delay) == ["fall"] and release.delay["fall"][0] == [pytest.approx(0.5)] * 5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_static_capacitance_takes_the_greater_of_each_edge(order):
    # UPB low gives the greater rise, UPB high the greater fall
    runs = {0: {"charge_rise": 0.033e-12, "charge_fall": -0.030e-12},
            1: {"charge_rise": 0.031e-12, "charge_fall": -0.0363e-12}}
    found = char.static_capacitance(pu_result({"SL": {(("UPB", level),): runs[level] for level in order}}), "SL")
    print(f"UPB in order {order}: SL {found['rise']:.4f} pF up, {found['fall']:.4f} pF down")
    assert found["rise"] == pytest.approx(0.01) and found["fall"] == pytest.approx(0.011)
    assert found["mean"] == pytest.approx(0.0105)


def test_a_missing_static_run_fails():
    with pytest.raises(char.CharError, match="static pin SL has no run"):
        char.static_capacitance(pu_result({}), "SL")
    with pytest.raises(char.CharError, match="static pin SL has no run"):
        char.static_capacitance(pu_result({"SL": {}}), "SL")


def test_the_pull_up_window_holds_200_pf_at_ss_hot(tmp_path):
    corners = read_corners(ROOT / CORNERS_FILE)
    job = char.Job("enable", "elm_pu3st_x8", corners["ss_hot"], str(ROOT / "cells" / "elm_pu3st_x8.spice"), PU_PORTS,
                   str(tmp_path / "enable"), pin="UPB", slew_ns=max(PU.grid.slews_ns), load_pf=max(PU.grid.loads_pf),
                   output="PAD")
    figures = char.run_job(job)
    vddio = corners["ss_hot"].level("vddio")
    print(f"schematic at ss_hot, 200 pF, slew 1.2 ns: enable {figures['delay_pad_enable'] * 1e9:.3f} ns, "
          f"rise {figures['slew_pad_enable'] * 1e9:.3f} ns, PAD {(vddio - figures['end_pad_enable']) * 1e3:.2f} mV "
          f"under VDDIO after {PU.grid.settle_ns:g} ns")
    assert vddio - figures["end_pad_enable"] <= char.SETTLED_SHARE * vddio


PULLUP = Recipe(inputs={"UPB": ("VDDIO", "VSSIO")}, outputs={"PAD": ("1", "VDDIO", "VSSIO")},
                supplies={"VDDIO": "vddio", "VSSIO": "0"}, grid=TEST_GRID, three_state={"PAD": "UPB"},
                inout=("PAD",), static={"SL": ("VDDIO", "VSSIO")}, method="gear")
PULLUP_PORTS = ("UPB", "SL", "PAD", "VDDIO", "VSSIO")


def pullup_job(monkeypatch, tmp_path, kind: str, state: tuple, rail=None) -> char.Job:
    monkeypatch.setitem(char.RECIPES, "pullup_static", PULLUP)
    pin = "SL" if kind == "static" else ""
    return char.Job(kind, "pullup_static", TT, str(CASES / "pullup_static.spice"), PULLUP_PORTS,
                    str(tmp_path / f"{kind}_{rail}"), pin=pin, state=state, rail=rail,
                    slew_ns=TEST_GRID.reference_slew_ns, load_pf=TEST_GRID.reference_load_pf)


@pytest.mark.parametrize("level", [0, 1])
def test_a_static_pin_takes_its_own_charge_in_each_state(monkeypatch, tmp_path, level):
    figures = char.run_job(pullup_job(monkeypatch, tmp_path, "static", (("UPB", level),)))
    print(f"UPB={level}: SL takes {figures['charge_rise'] * 1e15:.3f} fC up, "
          f"{figures['charge_fall'] * 1e15:.3f} fC down")
    assert figures["charge_rise"] * 1e15 == pytest.approx(10 * 3.3, rel=1e-3)
    assert figures["charge_fall"] * 1e15 == pytest.approx(-10 * 3.3, rel=1e-3)


def test_leakage_counts_the_current_of_a_held_static_pin(monkeypatch, tmp_path):
    by_hand = 3.3 ** 2 / 10e9
    leakage = char.run_job(pullup_job(monkeypatch, tmp_path, "leakage", (("UPB", 0),)))["leakage"]
    print(f"SL held at VSSIO under 10 Gohm from VDDIO: {leakage * 1e9:.4f} nW (by hand {by_hand * 1e9:.4f})")
    assert leakage == pytest.approx(by_hand, rel=1e-3)


# ---- bad input ------------------------------------------------------------------------------------

@pytest.fixture
def out(tmp_path):
    return seeded_out(tmp_path, "lib/elm_drive__tt.lib", "verilog/elm_ls12_33.v")


@pytest.mark.parametrize("cell, corners, message", [
    ("elm_ls12_33", "tt,nokit", "unknown corner 'nokit'"),
    ("elm_nosuch", "tt,ss", "unknown cell 'elm_nosuch'"),
    ("elm_nwbias", "tt", "elm_nwbias has no logic"),
    ("elm_ocd_x8", "tt", "not characterised yet"),
])
def test_bad_input_exits_2_and_leaves_out_alone(out, capsys, cell, corners, message):
    before = snapshot(out)
    assert main(["char", "--cell", cell, "--corners", corners, "--out", str(out)]) == 2
    assert message in one_line(capsys)
    assert snapshot(out) == before


def fake_root(tmp_path: Path) -> Path:
    """A project with the corner file and no extracted netlist."""
    top = tmp_path / "project"
    (top / "signoff").mkdir(parents=True)
    (top / CORNERS_FILE).write_text((ROOT / CORNERS_FILE).read_text())
    return top


def test_missing_netlist_exits_2(out, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "root", lambda: fake_root(tmp_path))
    before = snapshot(out)
    assert main(["char", "--cell", "elm_ls12_33", "--corners", "tt", "--out", str(out)]) == 2
    assert "no extracted netlist" in one_line(capsys)
    assert snapshot(out) == before


def test_a_netlist_without_the_static_pin_exits_2(out, capsys, monkeypatch, tmp_path):
    top = fake_root(tmp_path)
    (top / "build" / "extracted").mkdir(parents=True)
    (top / "build" / "extracted" / "elm_pu3st_x8.spice").write_text((CASES / "pu3st_no_sl.spice").read_text())
    monkeypatch.setattr(paths, "root", lambda: top)
    before = snapshot(out)
    assert main(["char", "--cell", "elm_pu3st_x8", "--corners", "tt", "--out", str(out)]) == 2
    assert "has ports UPB PAD NWB VDDIO VSSIO, not NWB PAD SL UPB VDDIO VSSIO" in one_line(capsys)
    assert snapshot(out) == before


def test_missing_kit_exits_2(out, capsys, monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    before = snapshot(out)
    assert main(["char", "--cell", "elm_ls12_33", "--corners", "tt", "--out", str(out)]) == 2
    assert "ihp-sg13g2" in one_line(capsys)
    assert snapshot(out) == before


# ---- a whole run ----------------------------------------------------------------------------------

def test_a_whole_run_writes_every_view_at_once(monkeypatch, tmp_path):
    monkeypatch.setitem(char.RECIPES, "delay_line", DELAY_LINE)
    corner = Corner("tt", "tt", 1.2, 25.0, {"td": 0.25e-9})
    out = seeded_out(tmp_path, "lib/elm_drive__ss.lib")
    request = char.Request(["delay_line"], [corner], out, {"delay_line": CASES / "delay_line.spice"},
                           {"delay_line": ["A", "Y", "VDD", "VSS"]}, {"delay_line": 2.5})
    lines = []
    written = char.characterise(request, 2, say=lambda *a, **k: lines.append(a[0]))
    print("\n".join(lines))

    assert sorted(p.relative_to(out).as_posix() for p in written) == ["lib/elm_drive__tt.lib",
                                                                     "verilog/delay_line.v"]
    assert (out / "lib" / "elm_drive__ss.lib").read_bytes() == SENTINEL
    assert not list(out.rglob(".*tmp*"))
    assert (out / "char" / "tt" / "delay_line" / "A_s0_l0" / "run.sp").is_file()
    assert any("tt delay_line A to Y: 15 runs done" in line for line in lines)
    assert "(A => Y) = (0.2500, 0.2500);" in (out / "verilog" / "delay_line.v").read_text()


def test_a_whole_three_state_run_writes_its_liberty_and_verilog(monkeypatch, tmp_path):
    monkeypatch.setitem(char.RECIPES, "pulldown_line", PULLDOWN)
    corner = Corner("tt", "tt", 1.2, 25.0, {"vddio": 3.3, "td": 0.4e-9, "gon": 10, "csup": 1e-12})
    out = tmp_path / "out"
    request = char.Request(["pulldown_line"], [corner], out, {"pulldown_line": CASES / "pulldown_line.spice"},
                           {"pulldown_line": list(PULLDOWN_PORTS)}, {"pulldown_line": 2.5})
    lines = []
    written = char.characterise(request, 2, say=lambda *a, **k: lines.append(a[0]))
    print("\n".join(lines))

    assert sorted(p.relative_to(out).as_posix() for p in written) == ["lib/elm_drive__tt.lib",
                                                                     "verilog/pulldown_line.v"]
    assert any("tt pulldown_line DN to PAD, enable: 4 runs done" in line for line in lines)
    assert any("tt pulldown_line DN to PAD, release: 2 runs done" in line for line in lines)
    assert any("tt pulldown_line PAD released: 1 runs done" in line for line in lines)
    liberty = (out / "lib" / "elm_drive__tt.lib").read_text()
    assert 'three_state : "!DN";' in liberty and "capacitance : 0.1;" in liberty
    model = (out / "verilog" / "pulldown_line.v").read_text()
    print(model)
    # the release at the reference slew is the line's delay exactly
    assert "(DN => PAD) = (0.4000, " in model
    assert "assign PAD = (~DN) ? 1'bz : 1'b0;" in model


@pytest.mark.parametrize("upb, held", [(1, True), (0, False)])
def test_static_deck_holds_a_released_pad(upb, held):
    # The pull-up lets go of PAD with UPB high; its static run then holds PAD at VSSIO
    corner = read_corners(ROOT / CORNERS_FILE)["tt_cold"]
    ports = ("UPB", "SL", "PAD", "NWB", "VDDIO", "VSSIO")
    job = char.Job("static", "elm_pu3st_x8", corner, str(ROOT / "cells" / "elm_pu3st_x8.spice"), ports, "",
                   pin="SL", state=(("UPB", upb),), slew_ns=0.3, load_pf=50.0)
    deck, _ = char.static_deck(job, char.RECIPES["elm_pu3st_x8"])
    print(deck)
    assert ("\nvpad pad 0 0\n" in deck) is held
