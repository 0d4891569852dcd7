"""Cell characterisation"""
from __future__ import annotations

import itertools
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .characterised import (PAD_GRID, Arc, CellResult, CharError, Drive, FinishedCell, Recipe, Tables, Thresholds,
                            load_text)
from .corners import CORNERS_FILE, Corner, CornerError, model_lines, read_corners
from .paths import extracted_netlist
from .sim import ngspice
from .views.liberty import liberty_text
from .views.verilog import verilog_text

# Thresholds, as shares of the pin's own supply
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
THRESHOLDS = Thresholds(DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER)

# Transient timing (ns): quiet start, then a window for each input edge
START_NS = 1.0
STEP_NS = 0.001

# Precharge of a three-state output before it is enabled, in S, and when it lets go, in ns before the edge
PRECHARGE_S = 1.0
PRECHARGE_RELEASE_NS = (0.5, 0.25)

# An enabled output must be this close to its rail, as a share of its swing, when its window ends
SETTLED_SHARE = 0.01


RECIPES: dict[str, Recipe] = {
    "elm_ls12_33": Recipe(
        inputs={"A": ("VDD", "VSS")},
        outputs={"Y": ("A", "VDDIO", "VSSIO"), "YB": ("!A", "VDDIO", "VSSIO")},
        supplies={"VDD": "vdd", "VSS": "0", "VDDIO": "vddio", "VSSIO": "0"},
    ),
    # NWB is the pull-up's well, which the slice holds at max(VDDIO, PAD); here it sits at VDDIO.
    # Gear integration, because the release deck holds PAD with an ideal source, whose current rings
    # under the trapezoidal rule.
    "elm_pd2dio_x8": Recipe(
        inputs={"DN": ("VDDIO", "VSSIO")},
        outputs={"PAD": ("0", "VDDIO", "VSSIO")},
        supplies={"VDDIO": "vddio", "VSSIO": "0", "NWB": "vddio"},
        grid=PAD_GRID,
        three_state={"PAD": "!DN"},
        inout=("PAD",),
        wells={"NWB": "nwell"},
        method="gear",
    ),
    # SL selects swing-limit mode and is held at VSSIO, so the arcs are those of the full swing. NWB is
    # the stack's floating well, at VDDIO here as for the pull-down.
    "elm_pu3st_x8": Recipe(
        inputs={"UPB": ("VDDIO", "VSSIO")},
        outputs={"PAD": ("1", "VDDIO", "VSSIO")},
        supplies={"VDDIO": "vddio", "VSSIO": "0", "NWB": "vddio"},
        grid=PAD_GRID,
        three_state={"PAD": "UPB"},
        inout=("PAD",),
        wells={"NWB": "nwell"},
        static={"SL": ("VDDIO", "VSSIO")},
        method="gear",
    ),
}

# Cells with no logic to characterise carry a bench of their own instead
NO_LOGIC = {
    "elm_nwbias": "it biases the pull-up's floating n-well and has no logic",
    "elm_rterm": "it is a series termination and has no logic",
}


# ---- side states --------------------------------------------------------------------------------

def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function (! & | ^, brackets, juxtaposition as and) at one input vector."""
    from liberty.boolean_functions import parse_boolean_function
    import sympy
    try:
        expression = parse_boolean_function(function)
    except Exception as e:
        raise CharError(f"function {function!r} does not parse: {str(e).splitlines()[0]}") from None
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
    kind: str  # "edge", "enable", "release", "offstate", "static" or "leakage"
    cell: str
    corner: Corner
    netlist: str
    ports: tuple
    folder: str
    pin: str = ""  # the input or static pin that moves
    state: tuple = ()  # (pin, level) pairs of the inputs that stay
    followers: tuple = ()  # (output, sense) pairs that follow pin in this state
    slew_ns: float = 0.0
    load_pf: float = 0.0
    output: str = ""  # the three-state output of an enable, release or offstate run
    rail: int | None = None  # the rail a leakage run holds its released outputs at, 0 or 1


def _number(value: float) -> str:
    return f"{value:.6g}"


def _common(job: Job, recipe: Recipe, title: str) -> list[str]:
    corner = job.corner
    lines = [f"* {title}", *model_lines(corner), f".temp {_number(corner.temp)}",
             f".param vdd={_number(corner.vdd)}"]
    if recipe.method:
        lines.append(f".option method={recipe.method}")
    for key, value in corner.params.items():
        lines.append(f".param {key}={_number(float(value))}")
    lines += [f".include {job.netlist}", f"xdut {' '.join(p.lower() for p in job.ports)} {job.cell}"]
    for pin, volts in held_sources(recipe, corner).items():
        if pin != job.pin:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {_number(volts)}")
    for pin, level in job.state:
        low, high = rails(recipe, corner, pin)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {_number(high if level else low)}")
    return lines


def rails(recipe: Recipe, corner: Corner, pin: str) -> tuple[float, float]:
    """Low and high level of a signal pin, from its related supplies."""
    if pin in recipe.inputs:
        power, ground = recipe.inputs[pin]
    elif pin in recipe.static:
        power, ground = recipe.static[pin]
    else:
        power, ground = recipe.outputs[pin][1:]
    return corner.level(recipe.supplies[ground]), corner.level(recipe.supplies[power])


def held_sources(recipe: Recipe, corner: Corner) -> dict[str, float]:
    """The sources that keep their level: the supplies, then the static pins at their ground."""
    held = {pin: corner.level(level) for pin, level in recipe.supplies.items()}
    for pin in recipe.static:
        held[pin] = rails(recipe, corner, pin)[0]
    return held


def _supply_energy(recipe: Recipe, corner: Corner, charge: str) -> str:
    """ngspice expression of the energy the held sources deliver, given each one's charge vector."""
    terms = [f"{_number(volts)}*{charge.format(pin=pin.lower())}"
             for pin, volts in held_sources(recipe, corner).items() if volts != 0]
    return "-(" + " + ".join(terms) + ")"


def _at(share: float, bottom: float, top: float) -> str:
    return _number(bottom + share * (top - bottom))


def _energy_lines(recipe: Recipe, corner: Corner, pin: str, edge: str, start: float, end: float) -> list[str]:
    window = f"from={start:.6g}n to={end:.6g}n"
    lines = [f"meas tran m_q{supply.lower()}_{edge} integ i(v{supply.lower()}) {window}"
             for supply in held_sources(recipe, corner)]
    return lines + [
        f"meas tran m_qin_{edge} integ i(v{pin}) {window}",
        f"let energy_{edge} = {_supply_energy(recipe, corner, 'm_q{pin}_' + edge)}",
        f"let charge_{edge} = -m_qin_{edge}",
        f"let window_{edge} = {(end - start) * 1e-9:.6g}",
    ]


def edge_names(job: Job) -> list[str]:
    names = []
    for edge in ("rise", "fall"):
        for output, _ in job.followers:
            names += [f"delay_{output.lower()}_{edge}", f"slew_{output.lower()}_{edge}"]
        names += [f"energy_{edge}", f"charge_{edge}", f"window_{edge}"]
    return names


def pulse(name: str, low: float, high: float, slew_ns: float, settle_ns: float) -> tuple[str, float, float, float]:
    """A source that goes from low to high at START_NS and back once settled: its line and times (ns)."""
    ramp = slew_ns / (SLEW_UPPER - SLEW_LOWER)
    rise_at = START_NS
    fall_at = rise_at + ramp + settle_ns
    stop = fall_at + ramp + settle_ns
    line = (f"v{name} {name} 0 pwl(0 {_number(low)} {rise_at:.6g}n {_number(low)} "
            f"{rise_at + ramp:.6g}n {_number(high)} {fall_at:.6g}n {_number(high)} "
            f"{fall_at + ramp:.6g}n {_number(low)})")
    return line, rise_at, fall_at, stop


def edge_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """One transient: the input rises, then falls, with the load on every output."""
    corner = job.corner
    grid = recipe.grid
    low, high = rails(recipe, corner, job.pin)
    pin = job.pin.lower()
    source, rise_at, fall_at, stop = pulse(pin, low, high, job.slew_ns, grid.settle_ns)

    state = " ".join(f"{p}={v}" for p, v in job.state)
    title = (f"elm char: {job.cell} {job.pin} at {corner.name}, slew {job.slew_ns:g} ns, "
             f"load {load_text(job.load_pf)} {state}").rstrip()
    lines = _common(job, recipe, title)
    lines.append(source)
    for output in recipe.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {job.load_pf:.6g}p")

    # Hold a released output at its low rail. Left floating it settles where pA balance, and at
    # -40 C the pull-up's operating point then fails even over a transient start.
    for output in released(recipe, job.state):
        lines.append(f"v{output.lower()} {output.lower()} 0 {_number(rails(recipe, corner, output)[0])}")

    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {grid.max_step_ns}n"]
    for edge, start, end in (("rise", rise_at, fall_at), ("fall", fall_at, stop)):
        window = f"from={start:.6g}n to={end:.6g}n"
        control.append(f"meas tran m_in_{edge} when v({pin})={_at(DELAY_THRESHOLD, low, high)} {edge}=1 {window}")
        for output, sense in job.followers:
            out = output.lower()
            out_low, out_high = rails(recipe, corner, output)
            follows = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
            for label, share in (("mid", DELAY_THRESHOLD), ("lo", SLEW_LOWER), ("hi", SLEW_UPPER)):
                control.append(f"meas tran m_{out}_{label}_{edge} when v({out})="
                               f"{_at(share, out_low, out_high)} {follows}=1 {window}")
            control += [f"let delay_{out}_{edge} = m_{out}_mid_{edge} - m_in_{edge}",
                        f"let slew_{out}_{edge} = abs(m_{out}_hi_{edge} - m_{out}_lo_{edge})"]
        control += _energy_lines(recipe, corner, pin, edge, start, end)
    names = edge_names(job)
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def released(recipe: Recipe, state: tuple) -> list[str]:
    """The three-state outputs that an input state lets go of."""
    levels = dict(state)
    outputs = []
    for output in recipe.three_state:
        how = drive(recipe, output)
        if levels[how.pin] != how.enabled:
            outputs.append(output)
    return outputs


def leakage_expression(held: dict[str, float]) -> str:
    """ngspice expression of the power that the held sources give, referred to the highest of them.

    Every source's current sums to zero, so referring each level to the top rail changes nothing but
    the rounding: the currents at the top rail drop out, and they close the sum only to a few pA."""
    top = max(held.values())
    terms = [f"{_number(top - volts)}*i(v{pin.lower()})" for pin, volts in held.items() if volts != top]
    return "(" + " + ".join(terms) + ")" if terms else "0"


def leakage_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    corner = job.corner
    state = " ".join(f"{p}={v}" for p, v in job.state)
    held = held_sources(recipe, corner)
    for pin, level in job.state:
        held[pin] = rails(recipe, corner, pin)[1 if level else 0]

    # Hold a released output at a rail. Left floating, it settles where pA balance, which moved
    # from one extraction of the same layout to the next and from run to run at ff.
    outputs = released(recipe, job.state)
    if outputs and job.rail not in (0, 1):
        raise CharError(f"{job.cell}: the leakage run of {state} releases {', '.join(outputs)} and holds it at no rail")
    for output in outputs:
        held[output] = rails(recipe, corner, output)[job.rail]
        state += f" {output}={job.rail}"

    lines = _common(job, recipe, f"elm char: {job.cell} leakage at {corner.name}, {state}")
    lines += [f"v{output.lower()} {output.lower()} 0 {_number(held[output])}" for output in outputs]
    control = [".control", "op", f"let leakage = {leakage_expression(held)}", "print leakage", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", ["leakage"]


# ---- three-state outputs ------------------------------------------------------------------------

def drive(recipe: Recipe, output: str) -> Drive:
    condition = recipe.three_state[output]
    function = recipe.outputs[output][0]
    inputs = list(recipe.inputs)
    if len(inputs) != 1:
        raise CharError(f"{output}: three-state cells are characterised with one input, not {len(inputs)}")
    pin = inputs[0]

    # Check the form: z on one level of the input, a constant on the other
    values = {evaluate(function, {pin: level}) for level in (0, 1)}
    if len(values) != 1:
        raise CharError(f"{output}: function {function!r} is not a constant, and only a constant is "
                        "characterised on a three-state output")
    floating = {level: evaluate(condition, {pin: level}) for level in (0, 1)}
    if floating[0] == floating[1]:
        raise CharError(f"{output}: three_state {condition!r} does not depend on {pin}")
    return Drive(pin, 0 if floating[1] else 1, values.pop())


def enable_names(job: Job) -> list[str]:
    out = job.output.lower()
    names = [f"delay_{out}_enable", f"slew_{out}_enable", f"end_{out}_enable"]
    for edge in ("rise", "fall"):
        names += [f"energy_{edge}", f"charge_{edge}", f"window_{edge}"]
    return names


def enable_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """The output starts at the other rail, is enabled through the load, then released."""
    corner = job.corner
    grid = recipe.grid
    how = drive(recipe, job.output)
    low, high = rails(recipe, corner, how.pin)
    off, on = (low, high) if how.enabled else (high, low)
    out_low, out_high = rails(recipe, corner, job.output)
    pin, out = how.pin.lower(), job.output.lower()
    source, enable_at, disable_at, stop = pulse(pin, off, on, job.slew_ns, grid.settle_ns)

    title = (f"elm char: {job.cell} {how.pin} enables {job.output} at {corner.name}, slew {job.slew_ns:g} ns, "
             f"load {load_text(job.load_pf)}")
    lines = _common(job, recipe, title)
    lines.append(source)

    # Precharge the output to the other rail, and let go before the edge: the load holds it
    other = out_high if how.value == 0 else out_low
    hold_until, free_at = (enable_at - t for t in PRECHARGE_RELEASE_NS)
    lines += [f"vpull_{out} pull_{out} 0 pwl(0 {_number(PRECHARGE_S)} {hold_until:.6g}n {_number(PRECHARGE_S)} "
              f"{free_at:.6g}n 0)",
              f"bpull_{out} {out} 0 i=v(pull_{out})*(v({out})-{_number(other)})",
              f"cload_{out} {out} 0 {job.load_pf:.6g}p"]

    # Measure the enable in its window, and energy in both
    disable_edge = "fall" if how.enable_edge == "rise" else "rise"
    window = f"from={enable_at:.6g}n to={disable_at:.6g}n"
    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {grid.max_step_ns}n",
               f"meas tran m_in when v({pin})={_at(DELAY_THRESHOLD, low, high)} {how.enable_edge}=1 {window}"]
    for label, share in (("mid", DELAY_THRESHOLD), ("lo", SLEW_LOWER), ("hi", SLEW_UPPER)):
        control.append(f"meas tran m_{out}_{label} when v({out})={_at(share, out_low, out_high)} "
                       f"{how.output_edge}=1 {window}")
    control += [f"meas tran m_{out}_end find v({out}) at={disable_at:.6g}n",
                f"let delay_{out}_enable = m_{out}_mid - m_in",
                f"let slew_{out}_enable = abs(m_{out}_hi - m_{out}_lo)",
                f"let end_{out}_enable = m_{out}_end"]
    control += _energy_lines(recipe, corner, pin, how.enable_edge, enable_at, disable_at)
    control += _energy_lines(recipe, corner, pin, disable_edge, disable_at, stop)
    names = enable_names(job)
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def release_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """The output is held mid-rail by a source while the input releases it; its current is measured."""
    corner = job.corner
    grid = recipe.grid
    how = drive(recipe, job.output)
    low, high = rails(recipe, corner, how.pin)
    off, on = (low, high) if how.enabled else (high, low)
    out_low, out_high = rails(recipe, corner, job.output)
    ramp = job.slew_ns / (SLEW_UPPER - SLEW_LOWER)
    stop = START_NS + ramp + grid.settle_ns

    title = f"elm char: {job.cell} {how.pin} releases {job.output} at {corner.name}, slew {job.slew_ns:g} ns"
    lines = _common(job, recipe, title)
    pin, out = how.pin.lower(), job.output.lower()
    lines += [f"v{pin} {pin} 0 pwl(0 {_number(on)} {START_NS:.6g}n {_number(on)} "
              f"{START_NS + ramp:.6g}n {_number(off)})",
              f"vhold_{out} {out} 0 {_at(DELAY_THRESHOLD, out_low, out_high)}"]

    # The thresholds are shares of the current held before the edge, crossed as it dies away
    disable_edge = "fall" if how.enable_edge == "rise" else "rise"
    window = f"from={START_NS:.6g}n to={stop:.6g}n"
    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {grid.max_step_ns}n",
               f"meas tran m_held find i(vhold_{out}) at={START_NS:.6g}n",
               f"meas tran m_in when v({pin})={_at(DELAY_THRESHOLD, low, high)} {disable_edge}=1 {window}"]
    for label, share in (("mid", DELAY_THRESHOLD), ("lo", SLEW_LOWER), ("hi", SLEW_UPPER)):
        control += [f"let level_{label} = m_held * {share:g}",
                    f"meas tran m_{out}_{label} when i(vhold_{out})=$&level_{label} cross=1 {window}"]
    control += [f"let delay_{out}_release = m_{out}_mid - m_in",
                f"let slew_{out}_release = abs(m_{out}_lo - m_{out}_hi)",
                f"let held_{out} = m_held"]
    names = [f"delay_{out}_release", f"slew_{out}_release", f"held_{out}"]
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def offstate_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """The released output driven up and down by a ramp: the charge it takes."""
    corner = job.corner
    grid = recipe.grid
    low, high = rails(recipe, corner, job.output)
    out = job.output.lower()
    source, rise_at, fall_at, stop = pulse(out, low, high, grid.reference_slew_ns, grid.settle_ns)

    state = " ".join(f"{p}={v}" for p, v in job.state)
    lines = _common(job, recipe, f"elm char: {job.cell} {job.output} released at {corner.name}, {state}")
    lines.append(source)
    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {grid.max_step_ns}n"]
    for edge, start, end in (("rise", rise_at, fall_at), ("fall", fall_at, stop)):
        control += [f"meas tran m_q_{edge} integ i(v{out}) from={start:.6g}n to={end:.6g}n",
                    f"let charge_{edge} = -m_q_{edge}"]
    names = ["charge_rise", "charge_fall"]
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def static_deck(job: Job, recipe: Recipe) -> tuple[str, list[str]]:
    """A static pin driven up from its ground and back by a ramp, every output loaded: the charge it takes."""
    corner = job.corner
    grid = recipe.grid
    low, high = rails(recipe, corner, job.pin)
    pin = job.pin.lower()
    source, rise_at, fall_at, stop = pulse(pin, low, high, job.slew_ns, grid.settle_ns)

    state = " ".join(f"{p}={v}" for p, v in job.state)
    title = (f"elm char: {job.cell} {job.pin} moved at {corner.name}, slew {job.slew_ns:g} ns, "
             f"load {load_text(job.load_pf)}, {state}")
    lines = _common(job, recipe, title)
    lines.append(source)
    for output in recipe.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {job.load_pf:.6g}p")

    # Hold a released output at its low rail. Left floating it settles where pA balance, and at
    # -40 C the pull-up's operating point then fails even over a transient start.
    for output in released(recipe, job.state):
        lines.append(f"v{output.lower()} {output.lower()} 0 {_number(rails(recipe, corner, output)[0])}")

    control = [".control", f"tran {STEP_NS}n {stop:.6g}n 0 {grid.max_step_ns}n"]
    for edge, start, end in (("rise", rise_at, fall_at), ("fall", fall_at, stop)):
        control += [f"meas tran m_q_{edge} integ i(v{pin}) from={start:.6g}n to={end:.6g}n",
                    f"let charge_{edge} = -m_q_{edge}"]
    names = ["charge_rise", "charge_fall"]
    control += [f"print {name}" for name in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def check_enable(figures: dict, value: int, low: float, high: float, output: str) -> None:
    """The enabled output must have settled by the end of its window, or the window's energy is short."""
    end = figures[f"end_{output.lower()}_enable"]
    rail = high if value else low
    if abs(end - rail) > SETTLED_SHARE * (high - low):
        raise CharError(f"{output} is at {end:.4g} V when its enable window ends, more than "
                        f"{SETTLED_SHARE:.0%} of its swing from {rail:g} V: the window is too short")


def check_release(figures: dict, value: int, output: str) -> None:
    """A driver that sinks (value 0) or sources (value 1) no current before its release has nothing to release."""
    held = figures[f"held_{output.lower()}"]
    if (held >= 0) if value == 0 else (held <= 0):
        raise CharError(f"{output} held mid-rail draws {held:.4g} A before the release: "
                        f"the driver {'sinks' if value == 0 else 'sources'} no current")


DECKS = {"edge": edge_deck, "leakage": leakage_deck, "enable": enable_deck, "release": release_deck,
         "offstate": offstate_deck, "static": static_deck}


def run_job(job: Job) -> dict[str, float]:
    recipe = RECIPES[job.cell]
    deck, names = DECKS[job.kind](job, recipe)
    figures = ngspice.run(deck, Path(job.folder), names)
    if job.kind == "enable":
        check_enable(figures, drive(recipe, job.output).value, *rails(recipe, job.corner, job.output), job.output)
    if job.kind == "release":
        check_release(figures, drive(recipe, job.output).value, job.output)
    return figures


# ---- the run ------------------------------------------------------------------------------------

def _logic_arcs(cell: str, recipe: Recipe, result: CellResult) -> dict[tuple, list]:
    """Find the arcs, and which outputs follow each input in each side state."""
    inputs = list(recipe.inputs)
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
    return followers


def plan_jobs(cell: str, corner: Corner, netlist: Path, ports: list[str], area: float,
              folder: Path) -> tuple[CellResult, list[Job]]:
    recipe = RECIPES[cell]
    grid = recipe.grid
    inputs = list(recipe.inputs)
    result = CellResult(cell, corner, recipe, area, [])
    base = dict(cell=cell, corner=corner, netlist=str(netlist), ports=tuple(ports))
    here = folder / corner.name / cell
    points = list(itertools.product(enumerate(grid.slews_ns), enumerate(grid.loads_pf)))

    jobs = []
    if recipe.three_state:
        if set(recipe.three_state) != set(recipe.outputs):
            raise CharError(f"{cell}: a cell with three-state outputs is characterised only when every output is one")
        for output in recipe.outputs:
            how = drive(recipe, output)
            enable, disable = ("positive_unate", "negative_unate") if how.enabled else ("negative_unate", "positive_unate")
            result.arcs += [Arc(how.pin, output, enable, [()], "three_state_enable"),
                            Arc(how.pin, output, disable, [()], "three_state_disable")]

            # Enable at every grid point; release once for each slew, since the source holds the output
            for (i, slew), (j, load) in points:
                jobs.append(Job("enable", folder=str(here / f"{how.pin}_{output}_enable_s{i}_l{j}"), pin=how.pin,
                                slew_ns=slew, load_pf=load, output=output, **base))
            for i, slew in enumerate(grid.slews_ns):
                jobs.append(Job("release", folder=str(here / f"{how.pin}_{output}_release_s{i}"), pin=how.pin,
                                slew_ns=slew, output=output, **base))
            jobs.append(Job("offstate", folder=str(here / f"{output}_offstate"), state=((how.pin, 1 - how.enabled),),
                            output=output, **base))
    else:
        for (pin, state), outputs in _logic_arcs(cell, recipe, result).items():
            for (i, slew), (j, load) in points:
                name = "_".join([pin, *(f"{p}{v}" for p, v in state), f"s{i}", f"l{j}"])
                jobs.append(Job("edge", folder=str(here / name), pin=pin, state=state,
                                followers=tuple(outputs), slew_ns=slew, load_pf=load, **base))

    for bits in itertools.product((0, 1), repeat=len(inputs)):
        state = tuple(zip(inputs, bits))
        vector = "_".join(f"{p}{v}" for p, v in state)
        name = f"leakage_{vector}"
        if released(recipe, state):
            for rail in (0, 1):
                jobs.append(Job("leakage", folder=str(here / f"{name}_held{rail}"), state=state, rail=rail, **base))
        else:
            jobs.append(Job("leakage", folder=str(here / name), state=state, **base))

        # Move each static pin once in every input vector, for its capacitance
        for pin in recipe.static:
            jobs.append(Job("static", folder=str(here / f"{pin}_static_{vector}"), pin=pin, state=state,
                            slew_ns=grid.reference_slew_ns, load_pf=grid.reference_load_pf, **base))
    return result, jobs


def _group(job: Job) -> tuple[str, str, str]:
    if job.kind == "leakage":
        label = "leakage"
    elif job.kind == "edge":
        label = f"{job.pin} to {', '.join(o for o, _ in job.followers)}"
    elif job.kind == "offstate":
        label = f"{job.output} released"
    elif job.kind == "static":
        label = f"{job.pin} static"
    else:
        label = f"{job.pin} to {job.output}, {job.kind}"
    return job.corner.name, job.cell, label


def file_figures(result: CellResult, job: Job, figures: dict) -> None:
    grid = result.recipe.grid
    if job.kind in ("edge", "enable"):
        point = (grid.slews_ns.index(job.slew_ns), grid.loads_pf.index(job.load_pf))
        result.edges.setdefault((job.pin, job.state), {})[point] = figures
    elif job.kind == "release":
        result.releases.setdefault(job.output, {})[grid.slews_ns.index(job.slew_ns)] = figures
    elif job.kind == "offstate":
        result.offstate[job.output] = figures
    elif job.kind == "static":
        result.statics.setdefault(job.pin, {})[job.state] = figures
    else:
        # A released output is held at each rail in turn; the greater leakage is kept
        result.leakage[job.state] = max(result.leakage.get(job.state, figures["leakage"]), figures["leakage"])


def simulate(results: list[CellResult], jobs: list[Job], workers: int, say=print) -> None:
    """Run every job on a pool of workers, one ngspice thread each, and file the figures."""
    by_key = {(r.cell, r.corner.name): r for r in results}

    total: dict[tuple, int] = {}
    for job in jobs:
        total[_group(job)] = total.get(_group(job), 0) + 1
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
            file_figures(by_key[(job.cell, job.corner.name)], job, figures)
            key = _group(job)
            left[key] -= 1
            if left[key] == 0:
                corner, cell, label = key
                say(f"elm char: {corner} {cell} {label}: {total[key]} runs done "
                    f"({time.monotonic() - started:.0f} s)", flush=True)


# ---- tables -------------------------------------------------------------------------------------

def _leakage_at(result: CellResult, vector: dict) -> float:
    return result.leakage[tuple((p, vector[p]) for p in result.recipe.inputs)]


def output_edge(sense: str, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def _positive_slew(result: CellResult, arc: Arc, slew: float) -> float:
    if slew <= 0:
        raise CharError(f"{result.cell} {arc.pin} to {arc.output}: an output slew of {slew} s")
    return slew


def tables(result: CellResult, arc: Arc) -> Tables:
    """An arc's delay and slew at every grid point, each from its slowest side state."""
    if arc.kind != "combinational":
        return three_state_tables(result, arc)
    grid = result.recipe.grid
    delay = {"rise": [], "fall": []}
    transition = {"rise": [], "fall": []}
    out = arc.output.lower()
    for i, _ in enumerate(grid.slews_ns):
        row_delay = {"rise": [], "fall": []}
        row_slew = {"rise": [], "fall": []}
        for j, _ in enumerate(grid.loads_pf):
            for input_edge in ("rise", "fall"):
                runs = {state: result.edges[(arc.pin, state)][(i, j)] for state in arc.states}
                state = slowest({s: f[f"delay_{out}_{input_edge}"] for s, f in runs.items()})
                figures = runs[state]
                slew = _positive_slew(result, arc, figures[f"slew_{out}_{input_edge}"])
                edge = output_edge(arc.sense, input_edge)
                row_delay[edge].append(figures[f"delay_{out}_{input_edge}"] * 1e9)
                row_slew[edge].append(slew * 1e9)
        for edge in ("rise", "fall"):
            delay[edge].append(row_delay[edge])
            transition[edge].append(row_slew[edge])
    return Tables(arc.pin, arc.output, arc.sense, delay, transition)


def three_state_tables(result: CellResult, arc: Arc) -> Tables:
    """Enable at every grid point; the release's one run for each slew fills its row."""
    grid = result.recipe.grid
    how = drive(result.recipe, arc.output)
    out = arc.output.lower()
    delay, transition = [], []
    for i, _ in enumerate(grid.slews_ns):
        if arc.kind == "three_state_enable":
            runs = [result.edges[(arc.pin, ())][(i, j)] for j, _ in enumerate(grid.loads_pf)]
            key = "enable"
        else:
            runs = [result.releases[arc.output][i]] * len(grid.loads_pf)
            key = "release"
        delay.append([f[f"delay_{out}_{key}"] * 1e9 for f in runs])
        transition.append([_positive_slew(result, arc, f[f"slew_{out}_{key}"]) * 1e9 for f in runs])

    # Liberty files 0 to z under cell_rise, and 1 to z under cell_fall
    if arc.kind == "three_state_enable":
        edge = how.output_edge
    else:
        edge = "fall" if how.output_edge == "rise" else "rise"
    return Tables(arc.pin, arc.output, arc.sense, {edge: delay}, {edge: transition}, arc.kind)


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
    grid = recipe.grid
    energy = {"rise": [], "fall": []}
    for i, _ in enumerate(grid.slews_ns):
        row = {"rise": [], "fall": []}
        for j, load in enumerate(grid.loads_pf):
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


def input_energy(result: CellResult, output: str) -> dict[str, list[float]]:
    """The energy of each edge of a three-state output's enable input, in pJ for each slew.

    Leakage over the window is taken out, and so is the load's C V^2 where the enabled output
    rises. The greatest over loads is kept.
    """
    recipe = result.recipe
    grid = recipe.grid
    how = drive(recipe, output)
    low, high = rails(recipe, result.corner, output)
    energy = {"rise": [], "fall": []}
    for i, _ in enumerate(grid.slews_ns):
        for edge, after in (("rise", 1), ("fall", 0)):
            found = []
            for j, load in enumerate(grid.loads_pf):
                figures = result.edges[(how.pin, ())][(i, j)]
                spent = figures[f"energy_{edge}"] - _leakage_at(result, {how.pin: after}) * figures[f"window_{edge}"]
                if edge == how.enable_edge and how.value:
                    spent -= load * 1e-12 * (high - low) ** 2
                found.append(spent)
            energy[edge].append(max(found) * 1e12)
    return energy


def pin_capacitance(result: CellResult, pin: str) -> dict[str, float]:
    """Charge over swing at the reference point, in pF; the greatest over side states."""
    low, high = rails(result.recipe, result.corner, pin)
    point = result.recipe.grid.point()
    found = {"rise": [], "fall": []}
    for (moving, _), points in result.edges.items():
        if moving == pin:
            found["rise"].append(points[point]["charge_rise"] / (high - low))
            found["fall"].append(-points[point]["charge_fall"] / (high - low))
    if not found["rise"]:
        raise CharError(f"{result.cell}: input {pin} has no arc to measure its capacitance on")
    rise, fall = max(found["rise"]) * 1e12, max(found["fall"]) * 1e12
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


def offstate_capacitance(result: CellResult, output: str) -> dict[str, float]:
    """A released output's charge over swing, in pF."""
    if output not in result.offstate:
        raise CharError(f"{result.cell}: {output} has no run with its driver off")
    low, high = rails(result.recipe, result.corner, output)
    figures = result.offstate[output]
    rise, fall = figures["charge_rise"] / (high - low) * 1e12, -figures["charge_fall"] / (high - low) * 1e12
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


def static_capacitance(result: CellResult, pin: str) -> dict[str, float]:
    """A static pin's charge over swing, in pF; the greatest over input vectors."""
    if not result.statics.get(pin):
        raise CharError(f"{result.cell}: static pin {pin} has no run to measure its capacitance on")
    low, high = rails(result.recipe, result.corner, pin)
    runs = result.statics[pin].values()
    rise = max(f["charge_rise"] for f in runs) / (high - low) * 1e12
    fall = max(-f["charge_fall"] for f in runs) / (high - low) * 1e12
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


def finish(result: CellResult) -> FinishedCell:
    """Every figure of the cell's Liberty, from its runs."""
    recipe = result.recipe
    drives = {output: drive(recipe, output) for output in recipe.three_state}
    signal_rails = {pin: rails(recipe, result.corner, pin) for pin in [*recipe.inputs, *recipe.outputs]}

    # Give a three-state output's enable energy to the input that moves it
    enable_energy = {drives[output].pin: input_energy(result, output) for output in recipe.three_state}
    capacitance = {pin: pin_capacitance(result, pin) for pin in recipe.inputs}
    capacitance.update({pin: static_capacitance(result, pin) for pin in recipe.static})
    released = {output: offstate_capacitance(result, output) for output in recipe.three_state}

    # Tabulate every arc, and put the energy of an input's edges on the first output that follows it
    arc_tables, energy = [], {}
    for arc in result.arcs:
        arc_tables.append(tables(result, arc))
        if arc.kind == "combinational" and energy_carrier(result, arc.pin) == arc.output:
            energy[(arc.pin, arc.output)] = arc_energy(result, arc)

    return FinishedCell(
        cell=result.cell, corner=result.corner, recipe=recipe, area=result.area, leakage=dict(result.leakage),
        supplies={pin: result.corner.level(level) for pin, level in recipe.supplies.items()},
        rails=signal_rails, pin_capacitance=capacitance, offstate_capacitance=released, tables=arc_tables,
        energy=energy, input_energy=enable_energy, drives=drives, precharge_s=PRECHARGE_S,
        precharge_release_ns=PRECHARGE_RELEASE_NS[1])


# ---- checks before the run ----------------------------------------------------------------------

@dataclass
class Request:
    cells: list
    corners: list
    out: Path
    netlists: dict
    ports: dict
    areas: dict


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
    try:
        known = read_corners(root / CORNERS_FILE)
    except CornerError as e:
        raise CharError(str(e)) from None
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
                try:
                    corner.level(level)
                except CornerError as e:
                    raise CharError(str(e)) from None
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
        wanted = set(recipe.inputs) | set(recipe.outputs) | set(recipe.supplies) | set(recipe.static)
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
        text = liberty_text(corner, THRESHOLDS, [finish(r) for r in results if r.corner.name == corner.name])
        liberties[corner.name] = text
        views[out / "lib" / f"elm_drive__{corner.name}.lib"] = text
    if TYPICAL in liberties:
        for cell in request.cells:
            grid = RECIPES[cell].grid
            views[out / "verilog" / f"{cell}.v"] = verilog_text(cell, liberties[TYPICAL], f"elm_drive__{TYPICAL}",
                                                                grid.reference_slew_ns, grid.reference_load_pf)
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
