"""One bench at one point"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import kit, paths
from ..corners import CORNERS_FILE, Corner, CornerError, model_lines, read_corners
from ..schematic import SchematicError, ports
from . import ngspice, post, waves
from .waves import WaveError

CORNER_NAMES = {"slow": "ss", "typical": "tt", "fast": "ff"}

_LOAD = re.compile(r"(\d+\.?\d*|\.\d+)([fpnu])F?", re.I)
_ECHO = re.compile(r'^\s*echo\s+"([A-Za-z_][A-Za-z0-9_]*)\s*=[^"]*"\s*$', re.M)
_MEAS = re.compile(r"^\s*\.?meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)", re.I | re.M)
_INSTANCE = re.compile(r"^(x\S+)\s+(.*?)\s+(\S+)\s*$", re.I | re.M)


class BenchError(Exception):
    """Bad input to a bench run, found before anything is written."""


class RunError(Exception):
    """A bench run that gave no trustworthy figures."""


@dataclass(frozen=True)
class Netlist:
    """Another cell that the deck instantiates, with its ports in the deck's order and in the netlist's."""
    cell: str
    path: Path
    schematic: bool
    deck_ports: tuple[str, ...]
    netlist_ports: tuple[str, ...]


@dataclass(frozen=True)
class Request:
    bench: str
    deck: Path
    cell: str
    netlist: Path
    schematic: bool
    corner: Corner
    temp: float
    vddio: float
    load: str | None
    out: Path
    # the cell's ports in the deck's order (its schematic's) and in the netlist's
    deck_ports: tuple[str, ...]
    netlist_ports: tuple[str, ...]
    others: tuple[Netlist, ...] = ()

    @property
    def name(self) -> str:
        parts = [self.bench, self.cell, self.corner.name, f"{self.temp:g}C"]
        if self.load:
            parts.append(self.load)
        parts.append(f"{self.vddio:g}V")
        if self.schematic:
            parts.append("schematic")
        return "_".join(parts)

    @property
    def folder(self) -> Path:
        return self.out / "sim" / self.name

    @property
    def plot(self) -> Path:
        return self.out / "sim" / f"{self.name}.png"


def parse_load(text: str) -> str:
    """A capacitance with its scale factor ("100p", "1.5nF"), as a SPICE number."""
    match = _LOAD.fullmatch(text.strip())
    if not match:
        raise BenchError(f"load {text!r} has no unit: give it with its scale factor, for example 100p")
    if float(match.group(1)) <= 0:
        raise BenchError(f"load {text!r} is not above 0")
    return f"{match.group(1)}{match.group(2).lower()}"


def benches(root: Path) -> list[str]:
    return sorted(path.stem for path in (root / "benches").glob("*.sp"))


def deck_figures(text: str) -> list[str]:
    """Names of the figures a deck echoes into its log."""
    # Leave out a measure's name that is echoed again: ngspice prints it twice
    measured = {name.lower() for name in _MEAS.findall(text)}
    return [name for name in _ECHO.findall(text) if name.lower() not in measured]


def instances(text: str, cell: str) -> list[re.Match]:
    return [m for m in _INSTANCE.finditer(text) if m.group(3) == cell]


def check_request(bench: str, cell: str, load: str | None, corner: str, temp: float | None,
                  vddio: float | None, out: Path, schematic: bool, root: Path) -> Request:
    """Everything that can be wrong before a run, each as one BenchError line."""
    from ..catalogue import CELLS

    # Check bench and cell
    known = benches(root)
    if bench not in known:
        raise BenchError(f"unknown bench {bench!r} (benches: {', '.join(known)})")
    deck = root / "benches" / f"{bench}.sp"
    if cell not in CELLS:
        raise BenchError(f"unknown cell {cell!r} (cells: {', '.join(CELLS)})")
    text = deck.read_text()
    if not instances(text, cell):
        raise BenchError(f"bench {bench} holds no instance of {cell}")

    # Check the load against the deck's use of it
    uses_load = re.search(r"\bcload\b", text) is not None
    if uses_load and load is None:
        raise BenchError(f"bench {bench} needs --load, for example --load 100p")
    if not uses_load and load is not None:
        raise BenchError(f"bench {bench} has no load: leave out --load")
    load = parse_load(load) if load is not None else None

    # Check the corner and its supplies
    try:
        corners = read_corners(root / CORNERS_FILE)
    except CornerError as e:
        raise BenchError(str(e)) from None
    name = CORNER_NAMES.get(corner, corner)
    if name not in corners:
        choices = ", ".join([*CORNER_NAMES, *corners])
        raise BenchError(f"unknown corner {corner!r} (corners: {choices})")
    chosen = corners[name]
    if vddio is None:
        if "vddio" not in chosen.params:
            raise BenchError(f"corner {name} sets no vddio: give --vddio")
        vddio = float(chosen.params["vddio"])
    if not 0 <= vddio <= 3.6:
        raise BenchError(f"--vddio {vddio:g} lies outside 0 to 3.6 V")
    try:
        kit.pdk_root()
        model_lines(chosen)
        ngspice.spiceinit()
    except kit.KitError as e:
        raise BenchError(str(e)) from None
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")

    # Check the netlist of the cell, then of every other cell the deck holds
    netlist, netlist_ports, schematic_ports = _netlist(root, cell, schematic)
    _check_instances(bench, text, cell, schematic_ports)
    others = []
    for other in CELLS:
        if other == cell or not instances(text, other):
            continue

        # Fall back on the schematic of a cell that has no layout yet; elm sim says so
        extracted = paths.extracted_netlist(root, other)
        on_schematic = schematic or not extracted.is_file()
        path, found_ports, other_ports = _netlist(root, other, on_schematic)
        _check_instances(bench, text, other, other_ports)
        others.append(Netlist(other, path.resolve(), on_schematic, tuple(other_ports), tuple(found_ports)))

    # Check OUT
    for folder in (out, out / "sim"):
        if folder.exists() and not folder.is_dir():
            raise BenchError(f"{folder} is a file, not a folder")
    return Request(bench, deck, cell, netlist.resolve(), schematic, chosen,
                   chosen.temp if temp is None else temp, vddio, load, out,
                   tuple(schematic_ports), tuple(netlist_ports), tuple(others))


def _netlist(root: Path, cell: str, schematic: bool) -> tuple[Path, list[str], list[str]]:
    """A cell's schematic or extracted netlist, its ports there and in its schematic."""
    if schematic:
        netlist = root / "cells" / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no schematic {netlist.relative_to(root)}")
    else:
        netlist = paths.extracted_netlist(root, cell)
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist {netlist.relative_to(root)}: "
                             "run signoff extract signoff/elm.toml first, or give --schematic")
    try:
        netlist_ports = ports(netlist, cell)
        schematic_ports = ports(root / "cells" / f"{cell}.spice", cell)
    except SchematicError as e:
        raise BenchError(str(e)) from None
    if sorted(p.upper() for p in netlist_ports) != sorted(p.upper() for p in schematic_ports):
        raise BenchError(f"{netlist}: .subckt {cell} has ports {' '.join(netlist_ports)}, "
                         f"not those of its schematic, {' '.join(schematic_ports)}")
    return netlist, netlist_ports, schematic_ports


def _check_instances(bench: str, text: str, cell: str, schematic_ports: list[str]) -> None:
    for found in instances(text, cell):
        if len(found.group(2).split()) != len(schematic_ports):
            raise BenchError(f"bench {bench}: {found.group(1)} has {len(found.group(2).split())} nodes "
                             f"for the {len(schematic_ports)} ports of {cell}")


def deck_text(request: Request) -> str:
    """The bench with the corner's models, temperature and parameters, and the cell's netlist."""
    text = request.deck.read_text()
    title, body = text.split("\n", 1)

    # Reorder each instance's nodes where the netlist orders its ports otherwise
    cells = [Netlist(request.cell, request.netlist, request.schematic, request.deck_ports, request.netlist_ports),
             *request.others]
    for netlist in cells:
        for found in reversed(instances(body, netlist.cell)):
            by_port = dict(zip((p.upper() for p in netlist.deck_ports), found.group(2).split()))
            ordered = [by_port[p.upper()] for p in netlist.netlist_ports]
            line = f"{found.group(1)} {' '.join(ordered)} {netlist.cell}"
            body = body[:found.start()] + line + body[found.end():]

    params = {**request.corner.params, "vddio": request.vddio}
    header = [*model_lines(request.corner), f".temp {request.temp:g}",
              f".param vdd={request.corner.vdd:g}"]
    header += [f".param {key}={float(value):g}" for key, value in params.items()]
    if request.load:
        header.append(f".param cload={request.load}")
    header += [f".include {netlist.path}" for netlist in cells]
    return "\n".join([title, *header, body])


def run(request: Request) -> tuple[dict[str, float], dict | None]:
    """Figures of one run, and the waveforms where the bench writes them."""
    text = deck_text(request)
    folder = request.folder

    # Start from an empty folder: a stale waveform must never pass for this run's
    if folder.exists():
        shutil.rmtree(folder)
    try:
        figures = ngspice.run(text, folder, deck_figures(text))
    except ngspice.SimError as e:
        raise RunError(str(e)) from None
    if request.bench not in post.POSTS:
        return figures, None
    read, measure = post.POSTS[request.bench]
    try:
        records, window = read(folder)
        figures.update(measure(records, window))
    except WaveError as e:
        raise RunError(f"{folder}: {e}") from None
    return figures, records


def plot(request: Request, records: dict, path: Path) -> None:
    """The run's waveforms: the pulldown's or pullup's load and inner nodes, or each bus edge's PAD,
    inner nodes and I(PAD) for the cell under study."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    where = "schematic" if request.schematic else "extracted"
    if request.bench == "hiz_edge":
        # Show the pull-up's PAD, VPG and NWB, or the pull-down's PAD and node 4
        if request.cell == post.HIZ_EDGE_CELLS["pu"]:
            cell, nodes = "pu", (("pad", "PAD"), ("vpg", "VPG"), ("nwb", "NWB"))
        else:
            cell, nodes = "pd", (("pad", "PAD"), ("node4", "node 4"))
        figure, (volts, amps) = plt.subplots(2, 1, figsize=(9, 7), sharex=True)
        for leg, vddio in post.HIZ_EDGE_LEGS.items():
            edge = f"edge_{cell}_{leg}"
            time_ns = 1e9 * records[f"{edge}_time"]
            for key, label in nodes:
                volts.plot(time_ns, records[f"{edge}_{key}"], label=f"{label}, VDDIO {vddio:g} V", linewidth=1)
            amps.plot(time_ns, -1e6 * records[f"{edge}_ipad"], label=f"I(PAD), VDDIO {vddio:g} V", linewidth=1)
        start = 1e9 * (post.EDGE_START + post.EDGE_QUIET)
        amps.axvline(start, color="grey", linestyle=":", linewidth=0.8)
        amps.set_ylim(-2, 2)
        amps.set_ylabel("uA (the row counts from the dotted line)")
        amps.set_xlabel("time (ns)")
        volts.set_ylabel("V")
        volts.set_title(f"{request.bench}: {request.cell} ({where}), {request.corner.name}, {request.temp:g} C")
        for axes in (volts, amps):
            axes.grid(True, linewidth=0.3)
            axes.legend(loc="upper right")
    else:
        if request.bench == "pullup":
            traces = (("load", "load"), ("pad", "PAD"), ("vddio", "on-chip VDDIO"), ("vpg", "VPG"), ("nwb", "NWB"))
            level = waves.VOH
        else:
            traces = (("load", "load"), ("pad", "PAD"), ("vssio", "on-chip VSSIO"), ("node4", "node 4"))
            level = waves.VOL
        time_ns = 1e9 * records["time"]
        figure, axes = plt.subplots(figsize=(9, 5))
        for key, label in traces:
            axes.plot(time_ns, records[key], label=label, linewidth=1)
        axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
        axes.set_title(f"{request.bench}: {request.cell} ({where}), {request.corner.name}, {request.temp:g} C, "
                       f"VDDIO {request.vddio:g} V, load {request.load}")
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("V")
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
