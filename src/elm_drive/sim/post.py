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
RELEASE_DATA = "release.dat"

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

# Columns of the release run, by short name; I(PAD) is the package inductor's current
RELEASE_COLUMNS = {"release_time": "time", "release_dn": "v(dn)", "release_ipad": "i(lpad)"}

PULLDOWN_FIGURES = ("t_fall_ns", "ring_count", "undershoot_v", "bounce_v", "node4_lag_ns", "release_ns")

# Files the pullup deck writes: the rise, the rise in swing-limit mode, and the release
PULLUP_DATA = "pullup.dat"
PULLUP_WINDOW = "pullup.window"
PULLUP_SL_DATA = "pullup_sl.dat"
PULLUP_RELEASE_DATA = "pullup_release.dat"

PULLUP_COLUMNS = {
    "time": "time",
    "upb": "v(upb)",
    "load": "v(load)",
    "pad": "v(pad)",
    "vddio": "v(vddio_chip)",
    "vssio": "v(vssio_chip)",
    "vddio_board": "v(vddio_board)",
    "vpg": "v(xdut.vpg)",
    "nwb": "v(nwb)",
}
PULLUP_SL_COLUMNS = {"sl_time": "time", "sl_upb": "v(upb)", "sl_load": "v(load)",
                     "sl_vddio_board": "v(vddio_board)"}
PULLUP_RELEASE_COLUMNS = {"release_time": "time", "release_upb": "v(upb)", "release_ipad": "i(lpad)"}

PULLUP_FIGURES = ("t_rise_ns", "overshoot_v", "bounce_v", "t_rise_sl_ns", "release_ns")

# The hiz_edge deck's runs: for each cell at each VDDIO leg, an edge and a slow ramp, each in its own
# files; I(PAD) is the cell's package inductor's current
HIZ_EDGE_LEGS = {"0v": 0.0, "2v8": 2.8}
HIZ_EDGE_CELLS = {"pd": "elm_pd2dio_x8", "pu": "elm_pu3st_x8"}
HIZ_EDGE_FILES = {"pd": "hiz_{run}_{leg}.dat", "pu": "hiz_{run}_pu_{leg}.dat"}
HIZ_EDGE_COLUMNS = {
    "pd": {"time": "time", "pad": "v(pad)", "node4": "v(xdut.node4)", "ipad": "i(lpad)"},
    "pu": {"time": "time", "pad": "v(pad_pu)", "vpg": "v(xdut_pu.vpg)", "nwb": "v(nwb_pu)", "ipad": "i(lpad_pu)"},
}
HIZ_RAMP_COLUMNS = {
    "pd": {"time": "time", "pad": "v(pad)", "ipad": "i(lpad)"},
    "pu": {"time": "time", "pad": "v(pad_pu)", "ipad": "i(lpad_pu)"},
}

# The bus edge starts at 1 ns; PAD's current counts from 20 ns after it to 200 ns after it
EDGE_START = 1e-9
EDGE_QUIET = 20e-9
EDGE_END = 200e-9

HIZ_EDGE_FIGURES = ("ipad_ua", "charge_pc", "ipad_pd_ua", "ipad_pu_ua", "charge_pd_pc", "charge_pu_pc",
                    *(f"ipad_{cell}_{leg}_ua" for cell in HIZ_EDGE_CELLS for leg in HIZ_EDGE_LEGS),
                    *(f"charge_{cell}_{leg}_pc" for cell in HIZ_EDGE_CELLS for leg in HIZ_EDGE_LEGS),
                    "node4_0v_v", "node4_2v8_v")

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


def columns(path: Path, names: dict[str, str]) -> dict[str, np.ndarray]:
    """A wrdata file's columns by short name, refusing one that lacks any."""
    data = read_wrdata(path)
    missing = [column for column in names.values() if column not in data]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    return {name: data[column] for name, column in names.items()}


def pulldown_waves(folder: Path) -> tuple[dict[str, np.ndarray], float]:
    """The pulldown deck's records by short name, its release run's too, and its window length (s)."""
    records = columns(folder / PULLDOWN_DATA, PULLDOWN_COLUMNS)
    records.update(columns(folder / RELEASE_DATA, RELEASE_COLUMNS))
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
        "release_ns": 1e9 * release_time(records),
    }


def release_time(records: dict[str, np.ndarray]) -> float:
    """DN at 50 % falling to I(PAD) below 1 mA, over the whole release run (s)."""
    time = records["release_time"]
    start = waves.deactivation(time, records["release_dn"])
    return waves.release(time, records["release_ipad"], start, float(time[-1]))


def pullup_waves(folder: Path) -> tuple[dict[str, np.ndarray], float]:
    """The pullup deck's records by short name, its swing-limit and release runs' too, and its window (s)."""
    records = columns(folder / PULLUP_DATA, PULLUP_COLUMNS)
    records.update(columns(folder / PULLUP_SL_DATA, PULLUP_SL_COLUMNS))
    records.update(columns(folder / PULLUP_RELEASE_DATA, PULLUP_RELEASE_COLUMNS))
    return records, read_window(folder / PULLUP_WINDOW)


def measure_pullup(records: dict[str, np.ndarray], window: float) -> dict[str, float]:
    """Every pullup figure, from the deck's records and its window length (s)."""
    time = records["time"]
    start = waves.activation(time, records["upb"], "UPB", active_low=True)
    end = start + window
    rails = {"VSSIO": (records["vssio"], 0.0), "VDDIO": (records["vddio"], records["vddio_board"])}

    # Measure the swing-limit run against board VDDIO at its own activation
    sl_time = records["sl_time"]
    sl_start = waves.activation(sl_time, records["sl_upb"], "UPB of the swing-limit run", active_low=True)
    _, board = waves.checked(sl_time, records["sl_vddio_board"], "board VDDIO of the swing-limit run")
    sl_level = float(np.interp(sl_start, sl_time, board)) - waves.SWING_LIMIT_DROP

    release_time = records["release_time"]
    release_start = waves.deactivation(release_time, records["release_upb"], "UPB of the release run",
                                       active_low=True)
    return {
        "t_rise_ns": 1e9 * waves.t_rise(time, records["load"], start, end),
        "overshoot_v": waves.overshoot(time, records["load"], start, end, records["vddio_board"]),
        "bounce_v": waves.bounce(time, rails, start, end),
        "t_rise_sl_ns": 1e9 * waves.t_rise(sl_time, records["sl_load"], sl_start, sl_start + window, sl_level),
        "release_ns": 1e9 * waves.release(release_time, records["release_ipad"], release_start,
                                          float(release_time[-1])),
    }


def hiz_edge_waves(folder: Path) -> tuple[dict[str, np.ndarray], float]:
    """Each cell's edge and ramp records at each leg, keyed RUN_CELL_LEG_NAME, and the end of the
    current's window (s)."""
    records = {}
    for cell, pattern in HIZ_EDGE_FILES.items():
        for leg in HIZ_EDGE_LEGS:
            for run, names in (("edge", HIZ_EDGE_COLUMNS[cell]), ("ramp", HIZ_RAMP_COLUMNS[cell])):
                found = columns(folder / pattern.format(run=run, leg=leg), names)
                records.update({f"{run}_{cell}_{leg}_{name}": values for name, values in found.items()})
    return records, EDGE_START + EDGE_END


def measure_hiz_edge(records: dict[str, np.ndarray], end: float) -> dict[str, float]:
    """PAD's largest current after the edge, and the charge beyond PAD's own: each cell at each leg,
    each cell's worse leg, and the worse cell."""
    figures = {}
    for cell, cell_name in HIZ_EDGE_CELLS.items():
        for leg in HIZ_EDGE_LEGS:
            edge, ramp = f"edge_{cell}_{leg}", f"ramp_{cell}_{leg}"
            time, ipad = records[f"{edge}_time"], records[f"{edge}_ipad"]
            name = f"I(PAD) of {cell_name}"
            figures[f"ipad_{cell}_{leg}_ua"] = 1e6 * waves.largest(time, ipad, EDGE_START + EDGE_QUIET, end, name)

            # The current into PAD is the inductor's current with its sign turned
            into = -waves.charge(time, ipad, float(time[0]), end, name)
            ramp_time = records[f"{ramp}_time"]
            own = -waves.charge(ramp_time, records[f"{ramp}_ipad"], float(ramp_time[0]), end, f"{name} on the ramp")
            figures[f"charge_{cell}_{leg}_pc"] = max(0.0, 1e12 * (into - own))
    for leg in HIZ_EDGE_LEGS:
        time = records[f"edge_pd_{leg}_time"]
        _, node4 = waves.windowed(time, records[f"edge_pd_{leg}_node4"], float(time[0]), end, "node 4")
        figures[f"node4_{leg}_v"] = float(np.max(node4))

    # Take the worse leg of each cell, then the worse cell
    for quantity, unit in (("ipad", "ua"), ("charge", "pc")):
        for cell in HIZ_EDGE_CELLS:
            figures[f"{quantity}_{cell}_{unit}"] = max(figures[f"{quantity}_{cell}_{leg}_{unit}"]
                                                      for leg in HIZ_EDGE_LEGS)
        figures[f"{quantity}_{unit}"] = max(figures[f"{quantity}_{cell}_{unit}"] for cell in HIZ_EDGE_CELLS)
    return {name: figures[name] for name in HIZ_EDGE_FIGURES}


# Benches whose figures come from their waveforms: a reader and a measure for each
POSTS = {
    "pulldown": (pulldown_waves, measure_pulldown),
    "pullup": (pullup_waves, measure_pullup),
    "hiz_edge": (hiz_edge_waves, measure_hiz_edge),
}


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
