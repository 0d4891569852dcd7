"""One delay of the built tt Liberty against a hand-written deck on the extracted netlist"""
from __future__ import annotations

import shutil
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_table

from elm_drive.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "char" / "ls_rise_delay.sp"
NETLIST = ROOT / "build" / "extracted" / "elm_ls12_33.spice"
LIBERTY = ROOT / "build" / "lib" / "elm_drive__tt.lib"

# The deck's grid point
SLEW_NS = 0.3
LOAD_PF = 0.02


def test_rise_delay_matches_a_second_simulation(tmp_path):
    # Both come from make test (signoff extract, then elm char): missing is a failure, never a skip
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: run signoff extract signoff/elm.toml"
    assert LIBERTY.is_file(), f"no {LIBERTY.relative_to(ROOT)}: run elm char --cell elm_ls12_33 --corners tt"

    cell = select_cell(parse_liberty(LIBERTY.read_text()), "elm_ls12_33")
    table = select_timing_table(select_pin(cell, "Y"), "A", "cell_rise")
    slews = list(table.get_array("index_1")[0])
    loads = list(table.get_array("index_2")[0])
    listed = float(table.get_array("values")[slews.index(SLEW_NS)][loads.index(LOAD_PF)]) * 1e-9

    folder = tmp_path / "second"
    folder.mkdir()
    shutil.copy(NETLIST, folder / NETLIST.name)
    simulated = ngspice.run(DECK.read_text(), folder, ["rise_delay"])["rise_delay"]
    print(f"A to Y rise at {SLEW_NS} ns, {LOAD_PF * 1000:g} fF: Liberty {listed * 1e12:.1f} ps, "
          f"second simulation {simulated * 1e12:.1f} ps")
    assert abs(listed - simulated) <= 0.05 * simulated
