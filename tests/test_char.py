"""elm char: side states, measure windows, energy, and bad input"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from elm_drive import char, paths
from elm_drive.cli import main
from elm_drive.sim import ngspice

from conftest import SENTINEL, one_line, seeded_out, snapshot

CASES = Path(__file__).parent / "cases" / "char"
ROOT = Path(__file__).resolve().parents[1]
TT = char.Corner("tt", "tt", 1.2, 25.0, {"vddio": 3.3})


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


AO = char.Recipe(inputs={"A": ("VDD", "VSS"), "B": ("VDD", "VSS"), "C": ("VDD", "VSS")},
                 outputs={"Y": ("(A & B) | (A & C)", "VDD", "VSS")},
                 supplies={"VDD": "vdd", "VSS": "0"})


def edge_figures(delay: float, slew: float) -> dict:
    return {"delay_y_rise": delay, "slew_y_rise": slew, "delay_y_fall": delay, "slew_y_fall": slew,
            "energy_rise": 0.0, "energy_fall": 0.0, "charge_rise": 0.0, "charge_fall": 0.0,
            "window_rise": 1e-8, "window_fall": 1e-8}


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_tables_take_the_slowest_side_state(order):
    result = char.CellResult("ao", TT, AO, 1.0, [])
    states = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    arc = char.Arc("A", "Y", "positive_unate", states if order == "slow first" else states[::-1])
    result.arcs.append(arc)
    slow = (("B", 1), ("C", 0))
    for state in arc.states:
        delay, slew = (3e-10, 9e-11) if state == slow else (2e-10, 5e-11)
        result.edges[("A", state)] = {(i, j): edge_figures(delay, slew)
                                      for i in range(len(char.SLEWS_NS)) for j in range(len(char.LOADS_PF))}
    tables = char.tables(result, arc)
    print(f"{order}: cell_rise {tables.delay['rise'][0][0]} ns, rise_transition {tables.transition['rise'][0][0]} ns")
    assert tables.delay["rise"][0][0] == pytest.approx(0.3)
    assert tables.transition["rise"][0][0] == pytest.approx(0.09)


def test_an_arc_that_is_not_unate_is_refused(monkeypatch, tmp_path):
    xor = char.Recipe(inputs={"A": ("VDD", "VSS"), "B": ("VDD", "VSS")}, outputs={"Y": ("A ^ B", "VDD", "VSS")},
                      supplies={"VDD": "vdd", "VSS": "0"})
    monkeypatch.setitem(char.RECIPES, "xor", xor)
    with pytest.raises(char.CharError, match="not unate"):
        char.plan_jobs("xor", TT, tmp_path / "xor.spice", ["A", "B", "Y", "VDD", "VSS"], 1.0, tmp_path)


# ---- energy and capacitance -----------------------------------------------------------------------

LS = char.RECIPES["elm_ls12_33"]


def ls_result(energy_rise: float, energy_fall: float) -> char.CellResult:
    result = char.CellResult("elm_ls12_33", TT, LS, 1.0, [
        char.Arc("A", "Y", "positive_unate", [()]), char.Arc("A", "YB", "negative_unate", [()])])
    figures = {"delay_y_rise": 4e-10, "slew_y_rise": 1e-10, "delay_y_fall": 7e-10, "slew_y_fall": 1e-10,
               "delay_yb_rise": 7e-10, "slew_yb_rise": 1e-10, "delay_yb_fall": 4e-10, "slew_yb_fall": 1e-10,
               "energy_rise": energy_rise, "energy_fall": energy_fall,
               "charge_rise": 15e-15, "charge_fall": -14e-15, "window_rise": 2e-8, "window_fall": 2e-8}
    result.edges[("A", ())] = {(i, j): dict(figures) for i in range(len(char.SLEWS_NS))
                               for j in range(len(char.LOADS_PF))}
    result.leakage = {(("A", 0),): 1e-6, (("A", 1),): 2e-6}
    return result


def test_energy_takes_out_leakage_and_the_rising_load():
    result = ls_result(energy_rise=600e-15, energy_fall=500e-15)
    assert char.energy_carrier(result, "A") == "Y"
    energy = char.arc_energy(result, result.arcs[0])
    j = char.LOADS_PF.index(0.02)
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


def test_models_follow_the_corner():
    corners = char.read_corners(ROOT / char.CORNERS_FILE)
    ss = char.model_lines(corners["ss"])
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in ss)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in ss)
    sf = char.model_lines(corners["ls_worst"])
    assert any(line.endswith("cornerMOSlv.lib mos_sf") for line in sf)
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in sf)


# ---- measure windows ------------------------------------------------------------------------------

DELAY_LINE = char.Recipe(inputs={"A": ("VDD", "VSS")}, outputs={"Y": ("A", "VDD", "VSS")},
                         supplies={"VDD": "vdd", "VSS": "0"})


def run_delay_line(monkeypatch, tmp_path, delay_ns: float) -> dict:
    monkeypatch.setitem(char.RECIPES, "delay_line", DELAY_LINE)
    corner = char.Corner("tt", "tt", 1.2, 25.0, {"td": delay_ns * 1e-9})
    job = char.Job("edge", "delay_line", corner, str(CASES / "delay_line.spice"), ("A", "Y", "VDD", "VSS"),
                   str(tmp_path / "run"), pin="A", followers=(("Y", "positive_unate"),),
                   slew_ns=char.SLEWS_NS[0], load_pf=char.LOADS_PF[0])
    return char.run_job(job)


def window_end_after_input() -> float:
    """From the start of the input's ramp to the end of its window, in ns."""
    ramp = char.SLEWS_NS[0] / (char.SLEW_UPPER - char.SLEW_LOWER)
    return ramp + char.SETTLE_NS, ramp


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


# ---- bad input ------------------------------------------------------------------------------------

@pytest.fixture
def out(tmp_path):
    return seeded_out(tmp_path, "lib/elm_drive__tt.lib", "verilog/elm_ls12_33.v")


@pytest.mark.parametrize("cell, corners, message", [
    ("elm_ls12_33", "tt,nokit", "unknown corner 'nokit'"),
    ("elm_nosuch", "tt,ss", "unknown cell 'elm_nosuch'"),
    ("elm_nwbias", "tt", "elm_nwbias has no logic"),
    ("elm_pd2dio_x8", "tt", "not characterised yet"),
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
    (top / char.CORNERS_FILE).write_text((ROOT / char.CORNERS_FILE).read_text())
    return top


def test_missing_netlist_exits_2(out, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "root", lambda: fake_root(tmp_path))
    before = snapshot(out)
    assert main(["char", "--cell", "elm_ls12_33", "--corners", "tt", "--out", str(out)]) == 2
    assert "no extracted netlist" in one_line(capsys)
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
    corner = char.Corner("tt", "tt", 1.2, 25.0, {"td": 0.25e-9})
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
