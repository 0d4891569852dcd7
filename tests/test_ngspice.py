"""ngspice runner: figures are read only from a clean log"""
from __future__ import annotations

from pathlib import Path

import pytest

from elm_drive.sim import ngspice
from elm_drive.study import levelup

CASES = Path(__file__).parent / "cases"

# Logs of elm char's decks and of the level-shifter study's bench
NAMES = {"ngspice": ["delay_y_rise", "slew_y_rise", "energy_rise"], "levelup": list(levelup.FIGURES)}


def log(case: str) -> str:
    return (CASES / case).read_text()


def names(case: str) -> list[str]:
    return NAMES[case.split("/")[0]]


@pytest.mark.parametrize("case, figures", [
    ("ngspice/ok.out", {"delay_y_rise": 3.88679e-10, "slew_y_rise": 1.37399e-10, "energy_rise": 4.922989e-13}),
    ("levelup/ok.out", {"iq_low_a": 1.18796e-12, "iq_high_a": 5.75262e-13, "delay_rise_s": 5.85365e-10,
                        "delay_fall_s": 6.73749e-10, "out_after_v": 3.3}),
])
def test_clean_log(case, figures):
    assert ngspice.read_figures(log(case), names(case)) == figures


@pytest.mark.parametrize("case, message", [
    ("ngspice/empty.out", "empty output"),
    ("ngspice/missing.out", "no figure slew_y_rise"),
    ("ngspice/garbled.out", "slew_y_rise reads '1.37e-10.5'"),
    ("ngspice/nan.out", "energy_rise reads 'nan'"),
    ("ngspice/twice.out", "energy_rise printed 2 times"),
    ("ngspice/meas_failed.out", "failed!"),
    ("ngspice/error.out", "Error: unknown subckt"),
    ("levelup/cut_short.out", "no figure delay_rise_s"),
    ("levelup/garbled_value.out", "iq_high_a reads '5.7526x-13'"),
    ("levelup/meas_failed.out", "Error: measure  m_rise"),
    ("levelup/printed_twice.out", "out_after_v printed 2 times"),
])
def test_bad_log_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(ngspice.SimError, match=message.replace("(", r"\(").replace(".", r"\.")):
        ngspice.read_figures(log(case), names(case))


def test_a_figure_never_reads_as_zero():
    for case in ("ngspice/empty.out", "ngspice/missing.out", "ngspice/garbled.out", "levelup/cut_short.out"):
        with pytest.raises(ngspice.SimError):
            ngspice.read_figures(log(case), names(case))


def test_run_reads_a_deck(tmp_path):
    deck = "\n".join([
        "* runner check: an RC step",
        "v1 a 0 pwl(0 0 1n 0 1.001n 1)",
        "r1 a b 1k",
        "c1 b 0 1p",
        ".control",
        "tran 1p 5n",
        "meas tran t_half when v(b)=0.5 rise=1",
        "let delay = t_half - 1n",
        "print delay",
        ".endc",
        ".end",
    ]) + "\n"
    figures = ngspice.run(deck, tmp_path / "rc", ["delay"])
    # ln 2 times RC, from the closed form
    assert figures["delay"] == pytest.approx(0.6931e-9, rel=0.01)
    init = (tmp_path / "rc" / ".spiceinit").read_text()
    assert init.rstrip().endswith("set num_threads=1")
    assert (tmp_path / "rc" / "run.log").is_file()


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = "\n".join([
        "* runner check: a crossing that never comes",
        "v1 a 0 0.2",
        "r1 a 0 1k",
        ".control",
        "tran 1p 1n",
        "meas tran t_half when v(a)=0.5 rise=1",
        "let delay = t_half",
        "print delay",
        ".endc",
        ".end",
    ]) + "\n"
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, tmp_path / "never", ["delay"])
