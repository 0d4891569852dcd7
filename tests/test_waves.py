"""Waveform measures on synthetic records"""
from __future__ import annotations

import numpy as np
import pytest

from elm_drive.sim import waves
from elm_drive.sim.waves import WaveError

NS = 1e-9
START = 1.25 * NS
END = 61.25 * NS
TIME = np.linspace(0, END, 6126)


def piecewise(*corners):
    """A record through (ns, V) corners, flat before the first and after the last."""
    times, volts = zip(*corners)
    return np.interp(TIME, np.array(times) * NS, volts)


def falling(at_ns, *after):
    # Hold 3.3 V to activation, fall linearly through 0.4 V at at_ns, then follow after
    slope = (3.3 - 0.4) / (at_ns - 1.25)
    bottom_ns = at_ns + 0.4 / slope
    return piecewise((1.25, 3.3), (at_ns, 0.4), (bottom_ns, 0.0), *after)


# ---- t_fall -------------------------------------------------------------------------------------

def test_t_fall_of_a_clean_fall():
    assert waves.t_fall(TIME, falling(6.25), START, END) == pytest.approx(5 * NS, rel=1e-6)


def test_t_fall_just_inside_the_window():
    load = falling(61.0)
    print("falls through 0.4 V 0.25 ns before the window ends")
    assert waves.t_fall(TIME, load, START, END) == pytest.approx(59.75 * NS, rel=1e-6)


def test_t_fall_just_past_the_window():
    load = falling(61.0)
    print("the same fall with the window closed 0.5 ns earlier")
    with pytest.raises(WaveError, match="never falls below 0.4 V"):
        waves.t_fall(TIME, load, START, 60.5 * NS)


def test_t_fall_takes_the_last_fall():
    load = falling(6.25, (8, 0.0), (9, 0.6), (10, 0.2), (11, 0.0))
    expected = 9 + (0.6 - 0.4) / (0.6 - 0.2)
    assert waves.t_fall(TIME, load, START, END) == pytest.approx((expected - 1.25) * NS, rel=1e-6)


def test_t_fall_never_below():
    with pytest.raises(WaveError, match="never falls below 0.4 V"):
        waves.t_fall(TIME, piecewise((1.25, 3.3), (20, 0.41)), START, END)


def test_t_fall_back_up_at_the_end():
    load = falling(6.25, (50, 0.0), (60, 1.0))
    with pytest.raises(WaveError, match="back above 0.4 V"):
        waves.t_fall(TIME, load, START, END)


def test_t_fall_already_low():
    with pytest.raises(WaveError, match="already below"):
        waves.t_fall(TIME, np.zeros_like(TIME), START, END)


# ---- ring count ---------------------------------------------------------------------------------

def test_no_ring():
    assert waves.ring_count(TIME, falling(6.25), START, END) == 0


def test_ring_back_once():
    load = falling(6.25, (8, 0.0), (9, 0.45), (10, 0.0))
    assert waves.ring_count(TIME, load, START, END) == 1


def test_ring_back_twice():
    load = falling(6.25, (8, 0.0), (9, 0.45), (10, 0.0), (11, 0.42), (12, 0.0))
    assert waves.ring_count(TIME, load, START, END) == 2


def test_ring_short_of_the_level():
    load = falling(6.25, (8, 0.0), (9, 0.39), (10, 0.0))
    assert waves.ring_count(TIME, load, START, END) == 0


def test_ring_past_the_window():
    load = falling(6.25, (8, 0.0), (60.5, 0.0), (61, 0.5), (61.25, 0.0))
    assert waves.ring_count(TIME, load, START, END) == 1
    assert waves.ring_count(TIME, load, START, 60.5 * NS) == 0


def test_ring_count_never_below():
    with pytest.raises(WaveError, match="never falls below 0.4 V"):
        waves.ring_count(TIME, np.full_like(TIME, 3.3), START, END)


# ---- undershoot and bounce ----------------------------------------------------------------------

def test_undershoot():
    assert waves.undershoot(TIME, falling(6.25, (8, -0.31), (9, 0.0)), START, END) == pytest.approx(0.31)


def test_undershoot_clamped_at_zero():
    assert waves.undershoot(TIME, falling(6.25), START, END) == 0.0


def test_undershoot_before_the_window_left_out():
    load = piecewise((0.5, 3.3), (0.6, -0.2), (0.7, 3.3), (6.25, 0.4), (7, 0.0))
    assert waves.undershoot(TIME, load, START, END) == 0.0


def rail(peak, at_ns=3.0, level=0.0):
    return piecewise((at_ns - 0.5, level), (at_ns, level + peak), (at_ns + 0.5, level))


@pytest.mark.parametrize("vssio_peak, vddio_peak", [(0.3, 0.2), (0.2, 0.3)])
def test_bounce_worst_rail_in_both_orders(vssio_peak, vddio_peak):
    rails = {"VSSIO": (rail(vssio_peak), 0.0), "VDDIO": (rail(-vddio_peak, level=3.3), 3.3)}
    assert waves.bounce(TIME, rails, START, END) == pytest.approx(0.3)


def test_bounce_against_a_moving_board_rail():
    board = rail(0.1, level=3.3)
    chip = rail(0.35, level=3.3)
    assert waves.bounce(TIME, {"VDDIO": (chip, board)}, START, END) == pytest.approx(0.25)


def test_bounce_below_the_rail_counts():
    assert waves.bounce(TIME, {"VSSIO": (rail(-0.41), 0.0)}, START, END) == pytest.approx(0.41)


def test_bounce_without_rails():
    with pytest.raises(WaveError, match="no rails"):
        waves.bounce(TIME, {}, START, END)


# ---- node 4 and activation ----------------------------------------------------------------------

def test_node4_lag():
    pad = np.full_like(TIME, 3.3)
    node4 = piecewise((1.25, 0.0), (2.25, 3.3))
    # node 4 reaches 3.0 V at 1.25 + 3.0 / 3.3 ns
    assert waves.node4_lag(TIME, node4, pad, START, END) == pytest.approx(3.0 / 3.3 * NS, rel=1e-6)


def test_node4_already_near():
    pad = np.full_like(TIME, 3.3)
    assert waves.node4_lag(TIME, pad - 0.3, pad, START, END) == 0.0


def test_node4_never_near():
    pad = np.full_like(TIME, 3.3)
    with pytest.raises(WaveError, match="never within 0.3 V"):
        waves.node4_lag(TIME, pad - 0.31, pad, START, END)


def test_activation_at_half_swing():
    drive = piecewise((1.0, 0.0), (1.5, 3.3))
    assert waves.activation(TIME, drive) == pytest.approx(START, rel=1e-6)


def test_activation_without_a_rise():
    with pytest.raises(WaveError, match="does not rise"):
        waves.activation(TIME, piecewise((1.0, 3.3), (1.5, 0.0)))


# ---- bad records --------------------------------------------------------------------------------

@pytest.mark.parametrize("time, values, message", [
    ([], [], "too few"),
    ([0.0], [1.0], "too few"),
    ([0.0, 1.0, 2.0], [1.0, 2.0], "2 values on 3 time points"),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0], "NaN"),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], "time does not rise"),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], "time does not rise"),
    ([[0.0, 1.0], [2.0, 3.0]], [[1.0, 1.0], [1.0, 1.0]], "one-dimensional"),
    (["0", "x"], [1.0, 1.0], "not a record of numbers"),
])
def test_bad_records_fail(time, values, message):
    with pytest.raises(WaveError, match=message):
        waves.undershoot(time, values, 0.0, 1.0)


def test_window_outside_the_record():
    with pytest.raises(WaveError, match="outside the record"):
        waves.t_fall(TIME, falling(6.25), START, END + 1 * NS)


def test_empty_window():
    with pytest.raises(WaveError, match="empty window"):
        waves.t_fall(TIME, falling(6.25), END, START)


# ---- release and deactivation -------------------------------------------------------------------

def held(*corners):
    # Build I(PAD) through (ns, A) corners from -100 mA at activation, as the package inductor reads it
    return piecewise((1.25, -0.1), *corners)


def test_release_of_one_fall():
    current = held((2.0, -0.1), (2.997, 0.0))
    expected = 2.0 + 0.997 * 0.099 / 0.1
    print(f"falls through 1 mA at {expected:.5f} ns, between two samples")
    assert 1e9 * waves.release(TIME, current, START, END) == pytest.approx(expected - 1.25, rel=1e-9)


def test_release_takes_the_first_fall():
    current = held((2.0, -0.1), (3.0, 0.0), (3.5, 0.004), (4.0, -0.003), (4.5, 0.0))
    assert 1e9 * waves.release(TIME, current, START, END) == pytest.approx(1.74, rel=1e-9)


def test_release_through_zero_between_two_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    current = np.array([-0.05, -0.05, -0.0104, 0.0027, 0.0027])
    expected = 2.0 + (0.0104 - 0.001) / (0.0104 + 0.0027)
    print(f"-10.4 mA to +2.7 mA between two samples: through -1 mA at {expected:.5f} ns")
    assert 1e9 * waves.release(time, current, 1 * NS, 4 * NS) == pytest.approx(expected - 1.0, rel=1e-9)
    assert 1e9 * waves.release(time, -current, 1 * NS, 4 * NS) == pytest.approx(expected - 1.0, rel=1e-9)


def test_release_never_falls():
    with pytest.raises(WaveError, match="never falls below 0.001 A"):
        waves.release(TIME, held((2.0, -0.1), (3.0, -0.002)), START, END)


def test_release_already_below():
    with pytest.raises(WaveError, match="already below 0.001 A"):
        waves.release(TIME, np.full_like(TIME, 0.0005), START, END)


def test_release_least_value_just_above():
    with pytest.raises(WaveError, match="never falls below"):
        waves.release(TIME, held((2.0, -0.1), (3.0, -0.00101), (4.0, -0.1)), START, END)


def test_release_least_value_just_below():
    current = held((2.0, -0.1), (3.0, -0.00099), (4.0, -0.1))
    expected = 2.0 + 0.099 / (0.1 - 0.00099)
    assert 1e9 * waves.release(TIME, current, START, END) == pytest.approx(expected - 1.25, rel=1e-9)


def test_deactivation_at_half_swing():
    drive = piecewise((1.0, 3.3), (1.5, 0.0))
    assert 1e9 * waves.deactivation(TIME, drive) == pytest.approx(1.25, rel=1e-9)


@pytest.mark.parametrize("drive", [piecewise((1.0, 3.3)), piecewise((1.0, 0.0), (1.5, 3.3))])
def test_deactivation_without_a_fall(drive):
    with pytest.raises(WaveError, match="does not fall"):
        waves.deactivation(TIME, drive)


# ---- largest and charge -------------------------------------------------------------------------

def test_largest_takes_either_sign():
    values = piecewise((2.0, 0.0), (3.0, -2e-6), (4.0, 1e-6), (5.0, 0.0))
    assert 1e6 * waves.largest(TIME, values, START, END) == pytest.approx(2.0, rel=1e-9)
    assert 1e6 * waves.largest(TIME, values, 3.5 * NS, END) == pytest.approx(1.0, rel=1e-9)


def test_charge_of_two_triangles():
    # 2 mA for 2 ns out, then 1 mA for 1 ns back: 2 pC less 0.5 pC
    current = piecewise((1.0, 0.0), (2.0, 2e-3), (3.0, 0.0), (3.5, -1e-3), (4.0, 0.0))
    assert 1e12 * waves.charge(TIME, current, 0.0, END) == pytest.approx(1.5, rel=1e-9)


def test_charge_with_interpolated_edges():
    # From 1.505 ns to 2.005 ns, both between samples: the ramp from 1.01 mA to 2 mA, then 2 mA
    current = piecewise((1.0, 0.0), (2.0, 2e-3), (3.0, 2e-3))
    expected = 0.495 * (1.01 + 2) / 2 + 0.005 * 2
    assert 1e12 * waves.charge(TIME, current, 1.505 * NS, 2.005 * NS) == pytest.approx(expected, rel=1e-9)


# ---- t_rise and overshoot -----------------------------------------------------------------------

def rising(at_ns, *after, level=2.4, top=3.3):
    # Hold 0 V to activation, rise linearly through level at at_ns up to top, then follow after
    slope = level / (at_ns - 1.25)
    top_ns = at_ns + (top - level) / slope
    assert all(ns > top_ns for ns, _ in after), f"corners after the top at {top_ns:.4g} ns only"
    return piecewise((1.25, 0.0), (at_ns, level), (top_ns, top), *after)


def test_t_rise_of_a_clean_rise():
    assert waves.t_rise(TIME, rising(6.25), START, END) == pytest.approx(5 * NS, rel=1e-6)


def test_t_rise_takes_the_last_rise():
    load = rising(6.25, (8.5, 3.3), (9, 2.2), (10, 2.6), (11, 3.3))
    expected = 9 + (2.4 - 2.2) / (2.6 - 2.2)
    print(f"rises through 2.4 V at 6.25 ns and again at {expected} ns")
    assert waves.t_rise(TIME, load, START, END) == pytest.approx((expected - 1.25) * NS, rel=1e-6)


def test_t_rise_dip_short_of_the_level():
    load = rising(6.25, (8.5, 3.3), (9, 2.41), (10, 3.3))
    assert waves.t_rise(TIME, load, START, END) == pytest.approx(5 * NS, rel=1e-6)


def test_t_rise_just_inside_the_window():
    assert waves.t_rise(TIME, rising(61.0), START, END) == pytest.approx(59.75 * NS, rel=1e-6)


def test_t_rise_just_past_the_window():
    with pytest.raises(WaveError, match="never rises above 2.4 V"):
        waves.t_rise(TIME, rising(61.0), START, 60.5 * NS)


def test_t_rise_never_above():
    with pytest.raises(WaveError, match="never rises above 2.4 V"):
        waves.t_rise(TIME, piecewise((1.25, 0.0), (20, 2.39)), START, END)


def test_t_rise_back_down_at_the_end():
    with pytest.raises(WaveError, match="back below 2.4 V"):
        waves.t_rise(TIME, rising(6.25, (50, 3.3), (60, 2.0)), START, END)


def test_t_rise_already_high():
    with pytest.raises(WaveError, match="already above"):
        waves.t_rise(TIME, np.full_like(TIME, 3.3), START, END)


def test_t_rise_to_another_level():
    load = rising(9.25, level=2.3, top=2.5)
    assert waves.t_rise(TIME, load, START, END, level=2.3) == pytest.approx(8 * NS, rel=1e-6)


def test_overshoot():
    assert waves.overshoot(TIME, rising(6.25, (9, 3.61), (10, 3.3)), START, END, 3.3) == pytest.approx(0.31)


def test_overshoot_clamped_at_zero():
    assert waves.overshoot(TIME, rising(6.25), START, END, 3.3) == 0.0
    assert waves.overshoot(TIME, rising(6.25, top=3.0), START, END, 3.3) == 0.0


def test_overshoot_against_a_board_record():
    board = np.interp(TIME, [0, 8 * NS, 10 * NS], [3.3, 3.3, 3.5])
    load = rising(6.25, (9, 3.61), (10, 3.3))
    print("the board rail is at 3.4 V when the load peaks at 3.61 V at 9 ns")
    assert waves.overshoot(TIME, load, START, END, board) == pytest.approx(0.21)


def test_overshoot_before_the_window_left_out():
    load = piecewise((0.5, 0.0), (0.6, 3.8), (0.7, 0.0), (6.25, 2.4), (7, 3.3))
    assert waves.overshoot(TIME, load, START, END, 3.3) == 0.0


def test_overshoot_of_a_garbled_rail():
    board = np.full_like(TIME, 3.3)
    board[100] = float("nan")
    with pytest.raises(WaveError, match="rail: holds NaN"):
        waves.overshoot(TIME, rising(6.25), START, END, board)
    with pytest.raises(WaveError, match="rail: 3 values"):
        waves.overshoot(TIME, rising(6.25), START, END, [3.3, 3.3, 3.3])


def test_bounce_of_quiet_rails_is_zero():
    rails = {"VSSIO": (np.zeros_like(TIME), 0.0), "VDDIO": (np.full_like(TIME, 3.3), 3.3)}
    assert waves.bounce(TIME, rails, START, END) == 0.0


def test_activation_of_an_active_low_drive():
    drive = piecewise((1.0, 3.3), (1.5, 0.0))
    assert waves.activation(TIME, drive, "UPB", active_low=True) == pytest.approx(START, rel=1e-6)
    with pytest.raises(WaveError, match="UPB: does not fall"):
        waves.activation(TIME, piecewise((1.0, 0.0), (1.5, 3.3)), "UPB", active_low=True)


def test_deactivation_of_an_active_low_drive():
    drive = piecewise((1.0, 0.0), (1.5, 3.3))
    assert waves.deactivation(TIME, drive, "UPB", active_low=True) == pytest.approx(START, rel=1e-6)
    with pytest.raises(WaveError, match="UPB: does not rise"):
        waves.deactivation(TIME, piecewise((1.0, 3.3), (1.5, 0.0)), "UPB", active_low=True)


@pytest.mark.parametrize("time, values, message", [
    ([], [], "too few"),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 3.3], "infinite"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 3.3], "time does not rise"),
])
def test_bad_rises_fail(time, values, message):
    with pytest.raises(WaveError, match=message):
        waves.t_rise(time, values, 0.0, 1.0)
    with pytest.raises(WaveError, match=message):
        waves.overshoot(time, values, 0.0, 1.0, 3.3)
