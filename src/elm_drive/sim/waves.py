"""Waveform measures"""
from __future__ import annotations

import numpy as np

# Levels of the pull-down figures (V)
VOL = 0.4
NODE4_NEAR = 0.3

# Levels of the pull-up figures (V): VOH, and the swing-limit level's distance below board VDDIO
VOH = 2.4
SWING_LIMIT_DROP = 1.0

# A released pad carries less than this (A)
RELEASED = 1e-3


class WaveError(ValueError):
    """A waveform that cannot be measured, or a crossing that never happens."""


def checked(time, values, name: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    # Refuse anything but two equal, finite, one-dimensional records on a rising time axis
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveError(f"{name}: not a record of numbers") from None
    if time.ndim != 1 or values.ndim != 1:
        raise WaveError(f"{name}: not a one-dimensional record")
    if time.size < 2:
        raise WaveError(f"{name}: {time.size} samples, too few to measure")
    if values.size != time.size:
        raise WaveError(f"{name}: {values.size} values on {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError(f"{name}: holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0))
        raise WaveError(f"{name}: time does not rise after sample {where} ({time[where]:.6g} s)")
    return time, values


def windowed(time, values, start: float, end: float, name: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    """The samples from start to end, with values interpolated at both edges."""
    time, values = checked(time, values, name)
    if not end > start:
        raise WaveError(f"{name}: empty window {start:.6g} s to {end:.6g} s")

    # Allow a rounding error at the edges: the deck stops at exactly the window's end
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise WaveError(f"{name}: window {start:.6g} s to {end:.6g} s lies outside the record "
                        f"{time[0]:.6g} s to {time[-1]:.6g} s")
    start, end = max(start, time[0]), min(end, time[-1])

    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def crossings(time: np.ndarray, values: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times of falls below level and of rises back to it, interpolated between samples."""
    above = values >= level

    def at(steps):
        left, right = values[steps], values[steps + 1]
        share = (left - level) / (left - right)
        return time[steps] + share * (time[steps + 1] - time[steps])

    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    return at(falls), at(rises)


def _half_swing(time, drive, name: str, rising: bool) -> float:
    """First time the drive passes 50 % of its swing, from its first to its last value."""
    time, drive = checked(time, drive, name)
    first, last = drive[0], drive[-1]
    if not (last > first if rising else first > last):
        raise WaveError(f"{name}: does not {'rise' if rising else 'fall'} ({first:.6g} V at the start, "
                        f"{last:.6g} V at the end)")
    falls, rises = crossings(time, drive, (first + last) / 2)
    passes = rises if rising else falls
    if passes.size == 0:
        raise WaveError(f"{name}: never crosses 50 % of its swing")
    return float(passes[0])


def activation(time, drive, name: str = "DN", active_low: bool = False) -> float:
    """First time the drive passes 50 % of its swing towards its active level."""
    return _half_swing(time, drive, name, rising=not active_low)


def deactivation(time, drive, name: str = "DN", active_low: bool = False) -> float:
    """First time the drive passes 50 % of its swing away from its active level."""
    return _half_swing(time, drive, name, rising=active_low)


def _fall(time, load, start: float, end: float, level: float):
    """The windowed load with its falls below level and rises back, refusing one that never falls."""
    time, load = windowed(time, load, start, end, "load")
    if load[0] < level:
        raise WaveError(f"load: already below {level} V at the window's start")
    falls, rises = crossings(time, load, level)
    if falls.size == 0:
        raise WaveError(f"load: never falls below {level} V within the window")
    return load, falls, rises


def t_fall(time, load, start: float, end: float, level: float = VOL) -> float:
    """From start to the last fall of the load below level within the window (s)."""
    load, falls, _ = _fall(time, load, start, end, level)

    # Refuse a load that ends above the level: its fall has not finished
    if load[-1] >= level:
        raise WaveError(f"load: back above {level} V at the window's end ({load[-1]:.4g} V)")
    return float(falls[-1] - start)


def _rise(time, load, start: float, end: float, level: float):
    """The windowed load with its rises above level, refusing one that never rises."""
    time, load = windowed(time, load, start, end, "load")
    if load[0] >= level:
        raise WaveError(f"load: already above {level:.4g} V at the window's start")
    _, rises = crossings(time, load, level)
    if rises.size == 0:
        raise WaveError(f"load: never rises above {level:.4g} V within the window")
    return load, rises


def t_rise(time, load, start: float, end: float, level: float = VOH) -> float:
    """From start to the last rise of the load above level within the window (s)."""
    load, rises = _rise(time, load, start, end, level)

    # Refuse a load that ends below the level: its rise has not finished
    if load[-1] < level:
        raise WaveError(f"load: back below {level:.4g} V at the window's end ({load[-1]:.4g} V)")
    return float(rises[-1] - start)


def ring_count(time, load, start: float, end: float, level: float = VOL) -> int:
    """Rises of the load back through level after its first fall below it, within the window."""
    _, falls, rises = _fall(time, load, start, end, level)
    return int(np.count_nonzero(rises > falls[0]))


def undershoot(time, load, start: float, end: float, ground: float = 0.0) -> float:
    """How far the load goes below ground within the window, 0 if never (V)."""
    _, load = windowed(time, load, start, end, "load")
    return max(0.0, float(ground - load.min()))


def overshoot(time, load, start: float, end: float, rail) -> float:
    """How far the load goes above the rail within the window, 0 if never (V).

    rail: a record on the same time points, or a level"""
    time, load = checked(time, load, "load")
    if np.ndim(rail) == 0:
        rail = np.full_like(time, rail)
    _, rail = checked(time, rail, "rail")
    _, above = windowed(time, load - rail, start, end, "load above its rail")
    return max(0.0, float(above.max()))


def bounce(time, rails: dict, start: float, end: float) -> float:
    """Largest deviation of an on-chip rail from its board rail within the window (V).

    rails: name -> (on-chip record, board record or level)"""
    if not rails:
        raise WaveError("bounce: no rails given")
    worst = 0.0
    for name, (chip, board) in rails.items():
        _, chip_window = windowed(time, chip, start, end, name)
        board = np.broadcast_to(np.asarray(board, dtype=float), np.shape(time))
        _, board_window = windowed(time, board, start, end, f"board {name}")
        worst = max(worst, float(np.max(np.abs(chip_window - board_window))))
    return worst


def node4_lag(time, node4, pad, start: float, end: float, near: float = NODE4_NEAR) -> float:
    """From start to the first time node 4 comes within near of PAD (s)."""
    time, node4 = checked(time, node4, "node 4")
    _, pad = checked(time, pad, "PAD")
    time, gap = windowed(time, np.abs(node4 - pad), start, end, "node 4 to PAD")

    # Interpolate between the last sample outside near and the first inside
    inside = np.flatnonzero(gap <= near)
    if inside.size == 0:
        raise WaveError(f"node 4: never within {near} V of PAD in the window")
    first = inside[0]
    if first == 0:
        return 0.0
    left, right = gap[first - 1], gap[first]
    share = (left - near) / (left - right)
    return float(time[first - 1] + share * (time[first] - time[first - 1]) - start)


def release(time, current, start: float, end: float, below: float = RELEASED) -> float:
    """From start to the first time abs(current) falls below the given level within the window (s).

    The first fall is taken, because a pad let go against its package rings: 5 nH against PAD's own
    capacitance carries a few mA back and forth for ns after the driver has stopped conducting."""
    time, current = checked(time, current, "I(PAD)")
    time, current = windowed(time, current, start, end, "I(PAD)")
    if abs(current[0]) < below:
        raise WaveError(f"I(PAD): {abs(current[0]):.4g} A at the window's start, already below {below:g} A: "
                        "nothing was driven")

    # Cross each sign on its own: the ring can take the current from -10 mA to +3 mA between two
    # samples, and abs() of those samples would never come below the level
    falls = np.concatenate([crossings(time, sign * current, below)[0] for sign in (1.0, -1.0)])
    if falls.size == 0:
        raise WaveError(f"I(PAD): never falls below {below:g} A within the window")
    return float(falls.min() - start)


def largest(time, values, start: float, end: float, name: str = "waveform") -> float:
    """Largest abs(value) within the window."""
    _, values = windowed(time, values, start, end, name)
    return float(np.max(np.abs(values)))


def charge(time, current, start: float, end: float, name: str = "current") -> float:
    """The current's integral over the window (C), by the trapezoid rule."""
    time, current = windowed(time, current, start, end, name)
    return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)
