"""Cell characterisation"""
from __future__ import annotations

import itertools
import os
import shutil
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .sim import ngspice

# Table indices: input slew (ns, 20 to 80 %) and output load (pF)
SLEWS_NS = (0.05, 0.3, 1.2)
LOADS_PF = (0.002, 0.01, 0.02, 0.05, 0.1)

# Grid point of the pin capacitance and of the Verilog delays
REFERENCE_SLEW_NS = 0.3
REFERENCE_LOAD_PF = 0.02

# Thresholds, as shares of the pin's own supply
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Transient timing (ns): quiet start, then a window for each input edge
START_NS = 1.0
SETTLE_NS = 20.0
STEP_NS = 0.001
MAX_STEP_NS = 0.01

CORNERS_FILE = "signoff/corners-full.toml"
MODELS = "libs.tech/ngspice/models"


class CharError(Exception):
    """Characterisation that could not finish; nothing is written."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def level(self, name: str) -> float:
        """A supply level by name: vdd, 0, or one of the corner's parameters."""
        if name == "vdd":
            return self.vdd
        if name == "0":
            return 0.0
        if name not in self.params:
            raise CharError(f"corner {self.name} has no parameter {name}")
        return float(self.params[name])


@dataclass(frozen=True)
class Recipe:
    """What characterisation needs of a cell beyond its netlist."""
    inputs: dict  # pin -> (power pin, ground pin)
    outputs: dict  # pin -> (Liberty function, power pin, ground pin)
    supplies: dict  # supply pin -> level name for Corner.level


RECIPES: dict[str, Recipe] = {
    "elm_ls12_33": Recipe(
        inputs={"A": ("VDD", "VSS")},
        outputs={"Y": ("A", "VDDIO", "VSSIO"), "YB": ("!A", "VDDIO", "VSSIO")},
        supplies={"VDD": "vdd", "VSS": "0", "VDDIO": "vddio", "VSSIO": "0"},
    ),
}

# Cells with no logic to characterise carry a bench of their own instead
NO_LOGIC = {
    "elm_nwbias": "it biases the pull-up's floating n-well and has no logic",
    "elm_rterm": "it is a series termination and has no logic",
}


# ---- corners ------------------------------------------------------------------------------------

def read_corners(path: Path) -> dict[str, Corner]:
    if not path.is_file():
        raise CharError(f"no corner file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CharError(f"{path}: {e}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), params=dict(entry.get("params", {})),
                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as e:
            raise CharError(f"{path}: a [[corner]] without a usable {e}") from None
    return corners


def model_lines(corner: Corner) -> list[str]:
    """The kit's corner libraries, as signoff's own decks include them."""
    models = kit.kit_dir() / MODELS
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{diode}")]
    lines = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise kit.KitError(f"the kit's model file is missing: {path}")
        lines.append(f".lib {path} {section}")
    return lines


# ---- side states --------------------------------------------------------------------------------

def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function (! & | ^, brackets, juxtaposition as and) at one input vector."""
    from liberty.boolean_functions import parse_boolean_function
    import sympy
    expression = parse_boolean_function(function)
    result = expression.subs({sympy.Symbol(k): bool(v) for k, v in values.items()})
    if result not in (sympy.true, sympy.false):
        raise CharError(f"function {function!r} depends on pins outside {sorted(values)}")
    return int(bool(result))


def side_states(function: str, pin: str, inputs: list[str]) -> list[tuple[dict, str]]:
    """Every vector of the other inputs under which the output follows pin, with its sense."""
    others = [p for p in inputs if p != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low, high = evaluate(function, {**state, pin: 0}), evaluate(function, {**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


def slowest(results: dict) -> object:
    """The key whose delay is greatest; the first such key on a tie."""
    if not results:
        raise CharError("no side state to pick from")
    best = None
    for key, delay in results.items():
        if best is None or delay > results[best]:
            best = key
    return best


# ---- decks --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind: str  # "edge" or "leakage"
    cell: str
    corner: Corner
    netlist: str
    ports: tuple
    folder: str
    pin: str = ""  # the input that moves
    state: tuple = ()  # (pin, level) pairs of the inputs that stay
    followers: tuple = ()  # (output, sense) pairs that follow pin in this state
    slew_ns: float = 0.0
    load_pf: float = 0.0


def _number(value: float) -> str:
    return f"{value:.6g}"


def _common(job: Job, recipe: Recipe, title: str) -> list[str]:
    corner = job.corner
    lines = [f"* {title}", *model_lines(corner), f".temp {_number(corner.temp)}",
             f".param vdd={_number(corner.vdd)}"]
    for key, value in corner.params.items():
        lines.append(f".param {key}={_number(float(value))}")
    lines += [f".include {job.netlist}", f"xdut {' '.join(p.lower() for p in job.ports)} {job.cell}"]
    for pin, level in recipe.supplies.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {_number(corner.level(level))}")
    for pin, level in job.state:
        low, high = rails(recipe, corner, pin)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {_number(high if level else low)}")
    return lines


def rails(recipe: Recipe, corner: Corner, pin: str) -> tuple[float, float]:
    """Low and high level of a signal pin, from its related supplies."""
    power, ground = recipe.inputs[pin] if pin in recipe.inputs else recipe.outputs[pin][1:]
    return corner.level(recipe.supplies[ground]), corner.level(recipe.supplies[power])


def _supply_energy(recipe: Recipe, corner: Corner, charge: str) -> str:
    """ngspice expression of the energy the supplies deliver, given each one's charge vector."""
    terms = [f"{_number(corner.level(level))}*{charge.format(pin=pin.lower())}"
             for pin, level in recipe.supplies.items() if corner.level(level) != 0]
    return "-(" + " + ".join(terms) + ")"


def edge_names(job: Job) -> list[str]:
    names = []
    for edge in ("rise", "fall"):
        for output, _ in job.followers:
            names += [f"delay_{output.lower()}_{edge}", f"slew_{output.lower()}_{edge}"]
        names += [f"energy_{edge}", f"charge_{edge}", f"window_{edge}"]
    return names


def edge_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """One transient: the input rises, then falls, with the load on every output."""
    corner = job.corner
    low, high = rails(recipe, corner, job.pin)
    ramp = job.slew_ns / (SLEW_UPPER - SLEW_LOWER)
    rise_at = START_NS
    fall_at = rise_at + ramp + SETTLE_NS
    stop = fall_at + ramp + SETTLE_NS

    state = " ".join(f"{p}={v}" for p, v in job.state)
    title = (f"elm char: {job.cell} {job.pin} at {corner.name}, slew {job.slew_ns:g} ns, "
             f"load {job.load_pf * 1000:g} fF {state}").rstrip()
    lines = _common(job, recipe, title)
    pin = job.pin.lower()
    lines.append(f"v{pin} {pin} 0 pwl(0 {_number(low)} {rise_at:.6g}n {_number(low)} "
                 f"{rise_at + ramp:.6g}n {_number(high)} {fall_at:.6g}n {_number(high)} "
                 f"{fall_at + ramp:.6g}n {_number(low)})")
    for output in recipe.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {job.load_pf:.6g}p")

    def at(share, bottom, top):
        return _number(bottom + share * (top - bottom))

    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {MAX_STEP_NS}n"]
    for edge, start, end in (("rise", rise_at, fall_at), ("fall", fall_at, stop)):
        window = f"from={start:.6g}n to={end:.6g}n"
        control.append(f"meas tran m_in_{edge} when v({pin})={at(DELAY_THRESHOLD, low, high)} {edge}=1 {window}")
        for output, sense in job.followers:
            out = output.lower()
            out_low, out_high = rails(recipe, corner, output)
            follows = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
            for label, share in (("mid", DELAY_THRESHOLD), ("lo", SLEW_LOWER), ("hi", SLEW_UPPER)):
                control.append(f"meas tran m_{out}_{label}_{edge} when v({out})="
                               f"{at(share, out_low, out_high)} {follows}=1 {window}")
            control += [f"let delay_{out}_{edge} = m_{out}_mid_{edge} - m_in_{edge}",
                        f"let slew_{out}_{edge} = abs(m_{out}_hi_{edge} - m_{out}_lo_{edge})"]
        for supply in recipe.supplies:
            control.append(f"meas tran m_q{supply.lower()}_{edge} integ i(v{supply.lower()}) {window}")
        control += [
            f"meas tran m_qin_{edge} integ i(v{pin}) {window}",
            f"let energy_{edge} = {_supply_energy(recipe, corner, 'm_q{pin}_' + edge)}",
            f"let charge_{edge} = -m_qin_{edge}",
            f"let window_{edge} = {(end - start) * 1e-9:.6g}",
        ]
    names = edge_names(job)
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def leakage_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    corner = job.corner
    state = " ".join(f"{p}={v}" for p, v in job.state)
    lines = _common(job, recipe, f"elm char: {job.cell} leakage at {corner.name}, {state}")
    control = [".control", "op", f"let leakage = {_supply_energy(recipe, corner, 'i(v{pin})')}",
               "print leakage", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", ["leakage"]


def run_job(job: Job) -> dict[str, float]:
    recipe = RECIPES[job.cell]
    deck, names = (edge_deck if job.kind == "edge" else leakage_deck)(job, recipe)
    return ngspice.run(deck, Path(job.folder), names)


# ---- the run ------------------------------------------------------------------------------------

@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list  # side states, each a tuple of (pin, level)


@dataclass
class CellResult:
    cell: str
    corner: Corner
    recipe: Recipe
    area: float
    arcs: list
    # figures of each edge run: (pin, side state) -> (slew index, load index) -> figures
    edges: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)  # input vector, as (pin, level) pairs -> W


def plan_jobs(cell: str, corner: Corner, netlist: Path, ports: list[str], area: float,
              folder: Path) -> tuple[CellResult, list[Job]]:
    recipe = RECIPES[cell]
    inputs = list(recipe.inputs)
    result = CellResult(cell, corner, recipe, area, [])
    base = dict(cell=cell, corner=corner, netlist=str(netlist), ports=tuple(ports))

    # Find the arcs, and which outputs follow each input in each side state
    followers: dict[tuple, list] = {}
    for output, (function, _, _) in recipe.outputs.items():
        for pin in inputs:
            states = side_states(function, pin, inputs)
            if not states:
                continue
            senses = {sense for _, sense in states}
            if len(senses) > 1:
                raise CharError(f"{cell}: {pin} to {output} is not unate")
            arc = Arc(pin, output, senses.pop(), [tuple(sorted(s.items())) for s, _ in states])
            result.arcs.append(arc)
            for state in arc.states:
                followers.setdefault((pin, state), []).append((output, arc.sense))

    jobs = []
    for (pin, state), outputs in followers.items():
        for (i, slew), (j, load) in itertools.product(enumerate(SLEWS_NS), enumerate(LOADS_PF)):
            name = "_".join([pin, *(f"{p}{v}" for p, v in state), f"s{i}", f"l{j}"])
            jobs.append(Job("edge", folder=str(folder / corner.name / cell / name), pin=pin, state=state,
                            followers=tuple(outputs), slew_ns=slew, load_pf=load, **base))
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        state = tuple(zip(inputs, bits))
        name = "leakage_" + "_".join(f"{p}{v}" for p, v in state)
        jobs.append(Job("leakage", folder=str(folder / corner.name / cell / name), state=state, **base))
    return result, jobs


def simulate(results: list[CellResult], jobs: list[Job], workers: int, say=print) -> None:
    """Run every job on a pool of workers, one ngspice thread each, and file the figures."""
    by_key = {(r.cell, r.corner.name): r for r in results}

    def group(job):
        if job.kind == "leakage":
            return job.corner.name, job.cell, "leakage"
        return job.corner.name, job.cell, f"{job.pin} to {', '.join(o for o, _ in job.followers)}"

    total: dict[tuple, int] = {}
    for job in jobs:
        total[group(job)] = total.get(group(job), 0) + 1
    left = dict(total)
    started = time.monotonic()

    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                figures = future.result()
            except Exception as e:
                for other in futures:
                    other.cancel()
                raise CharError(f"{job.cell} at {job.corner.name}: {e}") from None
            result = by_key[(job.cell, job.corner.name)]
            if job.kind == "edge":
                point = (SLEWS_NS.index(job.slew_ns), LOADS_PF.index(job.load_pf))
                result.edges.setdefault((job.pin, job.state), {})[point] = figures
            else:
                result.leakage[job.state] = figures["leakage"]
            key = group(job)
            left[key] -= 1
            if left[key] == 0:
                corner, cell, label = key
                say(f"elm char: {corner} {cell} {label}: {total[key]} runs done "
                    f"({time.monotonic() - started:.0f} s)", flush=True)


# ---- tables -------------------------------------------------------------------------------------

@dataclass
class Tables:
    """One arc's Liberty tables by output edge; rows are slews, columns loads; in ns."""
    pin: str
    output: str
    sense: str
    delay: dict
    transition: dict


def _leakage_at(result: CellResult, vector: dict) -> float:
    return result.leakage[tuple((p, vector[p]) for p in result.recipe.inputs)]


def output_edge(sense: str, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def tables(result: CellResult, arc: Arc) -> Tables:
    """An arc's delay and slew at every grid point, each from its slowest side state."""
    delay = {"rise": [], "fall": []}
    transition = {"rise": [], "fall": []}
    out = arc.output.lower()
    for i, _ in enumerate(SLEWS_NS):
        row_delay = {"rise": [], "fall": []}
        row_slew = {"rise": [], "fall": []}
        for j, _ in enumerate(LOADS_PF):
            for input_edge in ("rise", "fall"):
                runs = {state: result.edges[(arc.pin, state)][(i, j)] for state in arc.states}
                state = slowest({s: f[f"delay_{out}_{input_edge}"] for s, f in runs.items()})
                figures = runs[state]
                slew = figures[f"slew_{out}_{input_edge}"]
                if slew <= 0:
                    raise CharError(f"{result.cell} {arc.pin} to {arc.output}: an output slew of {slew} s")
                edge = output_edge(arc.sense, input_edge)
                row_delay[edge].append(figures[f"delay_{out}_{input_edge}"] * 1e9)
                row_slew[edge].append(slew * 1e9)
        for edge in ("rise", "fall"):
            delay[edge].append(row_delay[edge])
            transition[edge].append(row_slew[edge])
    return Tables(arc.pin, arc.output, arc.sense, delay, transition)


def energy_carrier(result: CellResult, pin: str) -> str:
    """The output whose internal power holds the energy of pin's edges: the first that follows it."""
    for arc in result.arcs:
        if arc.pin == pin:
            return arc.output
    raise CharError(f"{result.cell}: input {pin} moves no output")


def arc_energy(result: CellResult, arc: Arc) -> dict[str, list[list[float]]]:
    """The cell's energy on each edge of the arc's output, in pJ, rows slews and columns loads.

    Every output that rises draws its load's C V^2 from the supplies; that is taken out, as is
    leakage over the window. The greatest over side states is kept.
    """
    recipe = result.recipe
    energy = {"rise": [], "fall": []}
    for i, _ in enumerate(SLEWS_NS):
        row = {"rise": [], "fall": []}
        for j, load in enumerate(LOADS_PF):
            for input_edge, before, after in (("rise", 0, 1), ("fall", 1, 0)):
                found = []
                for state in arc.states:
                    figures = result.edges[(arc.pin, state)][(i, j)]
                    start, end = {**dict(state), arc.pin: before}, {**dict(state), arc.pin: after}
                    spent = figures[f"energy_{input_edge}"] - _leakage_at(result, end) * figures[f"window_{input_edge}"]
                    for output, (function, _, _) in recipe.outputs.items():
                        if not evaluate(function, start) and evaluate(function, end):
                            low, high = rails(recipe, result.corner, output)
                            spent -= load * 1e-12 * (high - low) ** 2
                    found.append(spent * 1e12)
                row[output_edge(arc.sense, input_edge)].append(max(found))
        for edge in ("rise", "fall"):
            energy[edge].append(row[edge])
    return energy


def pin_capacitance(result: CellResult, pin: str) -> dict[str, float]:
    """Charge over swing at the reference point, in pF; the greatest over side states."""
    low, high = rails(result.recipe, result.corner, pin)
    point = (SLEWS_NS.index(REFERENCE_SLEW_NS), LOADS_PF.index(REFERENCE_LOAD_PF))
    found = {"rise": [], "fall": []}
    for (moving, _), points in result.edges.items():
        if moving == pin:
            found["rise"].append(points[point]["charge_rise"] / (high - low))
            found["fall"].append(-points[point]["charge_fall"] / (high - low))
    if not found["rise"]:
        raise CharError(f"{result.cell}: input {pin} has no arc to measure its capacitance on")
    rise, fall = max(found["rise"]) * 1e12, max(found["fall"]) * 1e12
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


# ---- checks before the run ----------------------------------------------------------------------

@dataclass
class Request:
    cells: list
    corners: list
    out: Path
    netlists: dict
    ports: dict
    areas: dict


def extracted_netlist(root: Path, cell: str) -> Path:
    return root / "build" / "extracted" / f"{cell}.spice"


def check_request(cells: list[str], corner_names: list[str], out: Path, root: Path) -> Request:
    """Everything that can be wrong before a run, each as one CharError line."""
    from .catalogue import CELLS
    from .schematic import SchematicError, ports

    if not cells:
        raise CharError("name a cell with --cell")
    for cell in cells:
        if cell not in CELLS:
            known = ", ".join(RECIPES)
            raise CharError(f"unknown cell {cell!r} (cells with logic to characterise: {known})")
        if cell in NO_LOGIC:
            raise CharError(f"{cell} has no logic to characterise: {NO_LOGIC[cell]}")
        if CELLS[cell].device:
            raise CharError(f"{cell} is a device test cell and has no logic to characterise")
        if cell not in RECIPES:
            raise CharError(f"{cell} is not characterised yet (plan step {CELLS[cell].step})")

    if not corner_names:
        raise CharError("name the corners with --corners, for example tt,ss")
    known = read_corners(root / CORNERS_FILE)
    unknown = [c for c in corner_names if c not in known]
    if unknown:
        raise CharError(f"unknown corner {', '.join(map(repr, unknown))} (corners: {', '.join(known)})")
    corners = [known[c] for c in dict.fromkeys(corner_names)]

    kit.pdk_root()
    ngspice.spiceinit()
    for corner in corners:
        model_lines(corner)
        for cell in cells:
            for level in RECIPES[cell].supplies.values():
                corner.level(level)
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")

    if out.exists() and not out.is_dir():
        raise CharError(f"{out} is a file, not a folder")
    for folder in (out / "lib", out / "verilog"):
        if folder.exists() and not folder.is_dir():
            raise CharError(f"{folder} is a file, not a folder")

    netlists, found_ports, areas = {}, {}, {}
    for cell in cells:
        netlist = extracted_netlist(root, cell)
        if not netlist.is_file():
            raise CharError(f"no extracted netlist {netlist.relative_to(root)}: "
                            "run signoff extract signoff/elm.toml first")
        try:
            cell_ports = ports(netlist, cell)
        except SchematicError as e:
            raise CharError(str(e)) from None
        recipe = RECIPES[cell]
        wanted = set(recipe.inputs) | set(recipe.outputs) | set(recipe.supplies)
        if set(cell_ports) != wanted or len(cell_ports) != len(wanted):
            raise CharError(f"{netlist}: .subckt {cell} has ports {' '.join(cell_ports)}, "
                            f"not {' '.join(sorted(wanted))}")
        lef = out / "lef" / f"{cell}.lef"
        if not lef.is_file():
            raise CharError(f"no LEF {lef} for the cell's area: run elm build first")
        width, height = kit.lef_macro_size(lef.read_text(), cell)
        netlists[cell], found_ports[cell], areas[cell] = netlist.resolve(), cell_ports, width * height
    return Request(list(dict.fromkeys(cells)), corners, out, netlists, found_ports, areas)


# ---- the whole run ------------------------------------------------------------------------------

TYPICAL = "tt"


def characterise(request: Request, workers: int, say=print) -> list[Path]:
    """Simulate, then write every view under temporary names and rename them all at the end."""
    from .views.liberty import liberty_text
    from .views.verilog import verilog_text

    out = request.out
    out.mkdir(parents=True, exist_ok=True)
    scratch = out / f".char.tmp{os.getpid()}"
    if scratch.exists():
        shutil.rmtree(scratch)

    results, jobs = [], []
    for corner in request.corners:
        for cell in request.cells:
            result, cell_jobs = plan_jobs(cell, corner, request.netlists[cell], request.ports[cell],
                                          request.areas[cell], scratch.resolve())
            results.append(result)
            jobs += cell_jobs
    say(f"elm char: {len(jobs)} runs for {', '.join(request.cells)} at "
        f"{', '.join(c.name for c in request.corners)} on {workers} workers", flush=True)
    try:
        simulate(results, jobs, workers, say)
    except CharError as e:
        raise CharError(f"{e} (run folders kept in {scratch})") from None

    views: dict[Path, str] = {}
    liberties = {}
    for corner in request.corners:
        text = liberty_text(corner, [r for r in results if r.corner.name == corner.name])
        liberties[corner.name] = text
        views[out / "lib" / f"elm_drive__{corner.name}.lib"] = text
    if TYPICAL in liberties:
        for cell in request.cells:
            views[out / "verilog" / f"{cell}.v"] = verilog_text(cell, liberties[TYPICAL], f"elm_drive__{TYPICAL}")
    else:
        say(f"elm char: no Verilog written: its delays come from corner {TYPICAL}, which was not run")

    written = []
    try:
        for path, text in views.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.tmp{os.getpid()}")
            temporary.write_text(text)
            written.append((temporary, path))
        for temporary, path in written:
            os.replace(temporary, path)
    except OSError as e:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        raise CharError(f"cannot write into {out}: {e}") from None

    # Keep the last run's decks and logs
    runs = out / "char"
    if runs.exists():
        shutil.rmtree(runs)
    os.replace(scratch, runs)
    return [path for _, path in written]
