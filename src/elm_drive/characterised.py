"""Characterisation results"""
from __future__ import annotations

from dataclasses import dataclass, field

from .corners import Corner


class CharError(Exception):
    """Characterisation that could not finish; nothing is written."""


@dataclass(frozen=True)
class Grid:
    """A cell's table indices, the point its pin capacitance and Verilog delays are read at, and its run timing."""
    slews_ns: tuple  # input slew, 20 to 80 %
    loads_pf: tuple
    reference_slew_ns: float
    reference_load_pf: float
    settle_ns: float  # window after each input edge
    max_step_ns: float
    name: str = ""  # tells the Liberty templates of one grid from another's

    def point(self) -> tuple[int, int]:
        return self.slews_ns.index(self.reference_slew_ns), self.loads_pf.index(self.reference_load_pf)


LOGIC_GRID = Grid(slews_ns=(0.05, 0.3, 1.2), loads_pf=(0.002, 0.01, 0.02, 0.05, 0.1),
                  reference_slew_ns=0.3, reference_load_pf=0.02, settle_ns=20.0, max_step_ns=0.01)

# Board loads for pad drivers, with windows long enough for a 200 pF fall at ss_hot
PAD_GRID = Grid(slews_ns=(0.05, 0.3, 1.2), loads_pf=(5.0, 15.0, 50.0, 100.0, 200.0),
                reference_slew_ns=0.3, reference_load_pf=50.0, settle_ns=60.0, max_step_ns=0.1, name="pad")


@dataclass(frozen=True)
class Recipe:
    """What characterisation needs of a cell beyond its netlist."""
    inputs: dict  # pin -> (power pin, ground pin)
    outputs: dict  # pin -> (Liberty function, power pin, ground pin)
    supplies: dict  # supply pin -> level name for Corner.level
    grid: Grid = LOGIC_GRID
    three_state: dict = field(default_factory=dict)  # output -> Liberty three_state condition
    inout: tuple = ()  # outputs that are pads, read back as inputs too
    wells: dict = field(default_factory=dict)  # supply pin -> Liberty pg_type of a well bias
    static: dict = field(default_factory=dict)  # mode pin, held at its ground -> (power pin, ground pin)
    method: str = ""  # ngspice integration method, when not the kit's default


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list  # side states, each a tuple of (pin, level)
    kind: str = "combinational"  # Liberty timing_type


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
    releases: dict = field(default_factory=dict)  # three-state output -> slew index -> figures
    offstate: dict = field(default_factory=dict)  # three-state output -> figures of its charge
    statics: dict = field(default_factory=dict)  # static pin -> input vector -> figures of its charge


@dataclass
class Tables:
    """One arc's Liberty tables by output edge; rows are slews, columns loads; in ns."""
    pin: str
    output: str
    sense: str
    delay: dict
    transition: dict
    kind: str = "combinational"


@dataclass(frozen=True)
class Drive:
    """How a three-state output is driven: the input that enables it, at which level, and its value."""
    pin: str
    enabled: int
    value: int

    @property
    def enable_edge(self) -> str:
        return "rise" if self.enabled else "fall"

    @property
    def output_edge(self) -> str:
        """The output's edge when enabled; when released, the table of the other edge holds it."""
        return "rise" if self.value else "fall"


@dataclass(frozen=True)
class Thresholds:
    """Where delays and slews are read, as shares of the pin's own supply."""
    delay: float
    slew_lower: float
    slew_upper: float


@dataclass(frozen=True)
class FinishedCell:
    """A cell at one corner with every figure of its Liberty, in the Liberty's units where it has one."""
    cell: str
    corner: Corner
    recipe: Recipe
    area: float  # um^2
    leakage: dict  # input vector, as (pin, level) pairs -> W
    supplies: dict  # supply pin -> V
    rails: dict  # signal pin -> (low, high) in V
    pin_capacitance: dict  # input or static pin -> rise, fall and mean in pF
    offstate_capacitance: dict  # three-state output, its driver off -> rise, fall and mean in pF
    tables: list  # every arc's Tables, in the order of the arcs
    energy: dict  # (input, output that carries the energy of its edges) -> output edge -> rows of pJ
    input_energy: dict  # enable input of a three-state output -> edge -> pJ for each slew
    drives: dict  # three-state output -> Drive
    precharge_s: float  # the pull that precharges a three-state output before its enable, in S
    precharge_release_ns: float  # how long before the enable's edge the pull has let go


def load_text(load_pf: float) -> str:
    return f"{load_pf:g} pF" if load_pf >= 1 else f"{load_pf * 1000:g} fF"
