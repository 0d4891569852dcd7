"""Bench post-processing"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves
from .waves import WaveError

# Files the pulldown deck writes into its run folder
PULLDOWN_DATA = "pulldown.dat"
PULLDOWN_WINDOW = "pulldown.window"

# Columns of the pulldown deck's wrdata, by the deck's node names
PULLDOWN_COLUMNS = {
    "time": "time",
    "dn": "v(dn)",
    "load": "v(load)",
    "pad": "v(pad)",
    "node4": "v(xdut.node4)",
    "vssio": "v(vssio_chip)",
    "vddio": "v(vddio_chip)",
    "vddio_board": "v(vddio_board)",
}

PULLDOWN_FIGURES = ("t_fall_ns", "ring_count", "undershoot_v", "bounce_v", "node4_lag_ns")

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")

    # Read the header, then every row as exactly one number for each name
    names = lines[0]
    if len(set(names)) != len(names) or any(re.fullmatch(_NUMBER, name) for name in names):
        raise WaveError(f"{path}: no header of distinct vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}: line {number} holds {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}: line {number} is not a row of numbers") from None
    if not rows:
        raise WaveError(f"{path}: no samples")
    table = np.array(rows)
    return {name: table[:, i] for i, name in enumerate(names)}


def read_window(path: Path) -> float:
    """The window length (s) that the deck wrote as "window_s = number"."""
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    match = re.fullmatch(rf"\s*window_s\s*=\s*({_NUMBER})\s*", path.read_text())
    if not match:
        raise WaveError(f"{path}: not one line 'window_s = number'")
    window = float(match.group(1))
    if not (math.isfinite(window) and window > 0):
        raise WaveError(f"{path}: window of {window} s")
    return window


def pulldown_waves(folder: Path) -> tuple[dict[str, np.ndarray], float]:
    """The pulldown deck's records by short name, and its window length (s)."""
    data = read_wrdata(folder / PULLDOWN_DATA)
    missing = [column for column in PULLDOWN_COLUMNS.values() if column not in data]
    if missing:
        raise WaveError(f"{folder / PULLDOWN_DATA}: no column {', '.join(missing)}")
    records = {name: data[column] for name, column in PULLDOWN_COLUMNS.items()}
    return records, read_window(folder / PULLDOWN_WINDOW)


def measure_pulldown(records: dict[str, np.ndarray], window: float) -> dict[str, float]:
    """Every pulldown figure, from the deck's records and its window length (s)."""
    time = records["time"]
    start = waves.activation(time, records["dn"])
    end = start + window
    rails = {"VSSIO": (records["vssio"], 0.0), "VDDIO": (records["vddio"], records["vddio_board"])}
    return {
        "t_fall_ns": 1e9 * waves.t_fall(time, records["load"], start, end),
        "ring_count": waves.ring_count(time, records["load"], start, end),
        "undershoot_v": waves.undershoot(time, records["load"], start, end),
        "bounce_v": waves.bounce(time, rails, start, end),
        "node4_lag_ns": 1e9 * waves.node4_lag(time, records["node4"], records["pad"], start, end),
    }


# Benches whose figures come from their waveforms: a reader and a measure for each
POSTS = {"pulldown": (pulldown_waves, measure_pulldown)}


def measure(bench: str, folder: Path) -> dict[str, float]:
    read, figures = POSTS[bench]
    return figures(*read(folder))


def format_figure(value: float) -> str:
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in POSTS:
        print(f"usage: python -m elm_drive.sim.post {'|'.join(POSTS)} [FOLDER] (default: $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"post {bench}: name the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure everything before printing anything, so a failed run prints no figure
    try:
        figures = measure(bench, Path(folder))
    except WaveError as e:
        print(f"post {bench}: FAILED: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
