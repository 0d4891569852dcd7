"""ls_hold and ls_iq decks on stand-in cells whose figures are known."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elm_drive.sim.ngspice import SimError, run

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "benches" / "ls_standins.spice"

# the corner's parameters, as signoff gives them to a deck
PARAMS = ".param vdd=1.2 vddio=3.3\n"


def deck(bench: str, cells: dict[str, str]) -> str:
    """The bench with each named instance bound to a stand-in cell."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for instance, standin in cells.items():
        text, count = re.subn(rf"^({instance}\s.*\s)elm_ls12_33\s*$", rf"\g<1>{standin}", text, flags=re.M)
        assert count == 1, f"{bench}: no instance {instance}"
    title, rest = text.split("\n", 1)
    return f"{title}\n{PARAMS}.include {STANDINS}\n{rest}"


def hold(tmp_path, high="y_at_0v", low="y_at_0v", rise="y_at_0v") -> float:
    print(f"ls_hold: high={high} low={low} rise={rise}")
    text = deck("ls_hold", {"xhigh": high, "xlow": low, "xrise": rise})
    return run(text, tmp_path / "run", ["hold_v"])["hold_v"]


def test_hold_clamped_at_zero(tmp_path):
    assert hold(tmp_path, "y_below_ground", "y_below_ground", "y_below_ground") == 0


@pytest.mark.parametrize("case", ["high", "low", "rise"])
def test_hold_just_past_limit_in_each_case(tmp_path, case):
    assert hold(tmp_path, **{case: "y_at_0v31"}) == pytest.approx(0.31, abs=1e-6)


def test_hold_worst_in_both_orders(tmp_path):
    assert hold(tmp_path / "a", high="y_at_0v2", rise="y_at_0v31") == pytest.approx(0.31, abs=1e-6)
    assert hold(tmp_path / "b", high="y_at_0v31", rise="y_at_0v2") == pytest.approx(0.31, abs=1e-6)


def test_hold_window(tmp_path):
    assert hold(tmp_path / "before", high="y_pulse_before") == pytest.approx(0, abs=1e-6)
    assert hold(tmp_path / "inside", high="y_pulse_inside") == pytest.approx(0.5, abs=1e-3)


def test_hold_garbled_cell_fails(tmp_path):
    with pytest.raises(SimError):
        hold(tmp_path, low="y_missing")


def iq(tmp_path, low: str, high: str) -> float:
    print(f"ls_iq: low={low} high={high}")
    text = deck("ls_iq", {"xlow": low, "xhigh": high})
    return run(text, tmp_path / "run", ["iddio_ua"])["iddio_ua"]


def test_iq_larger_in_both_orders(tmp_path):
    assert iq(tmp_path / "a", "draws_0u5", "draws_1u1") == pytest.approx(1.1, rel=1e-6)
    assert iq(tmp_path / "b", "draws_1u1", "draws_0u5") == pytest.approx(1.1, rel=1e-6)
