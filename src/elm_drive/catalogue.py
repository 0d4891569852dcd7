"""The cells of the plan ("elm-drive: architecture", section 3), their sets, and the facts their views need.

A cell is drawn when its drawing function is in pcells.circuits.CIRCUIT_CELLS (or, for the device
test cells, pcells.devcells.DEVICE_CELLS); every other cell of the plan is reported as not drawn yet,
with the step of the plan that draws it. Pin facts follow the plan's port lists; where the plan names
no ports yet (cells of steps 8 to 11) they are the expected ones and the cell's schematic settles them
when it is written.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import klayout.db as db

from .pcells.circuits import CIRCUIT_CELLS
from .pcells.devcells import DEVICE_CELLS
from .pcells.library import LIBRARY, PCELLS, register_library  # noqa: F401 (kept for catalogue's users)

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"

    def __post_init__(self):
        if self.direction not in DIRECTIONS or self.use not in USES:
            raise ValueError(f"pin {self.name}: {self.direction} {self.use} is no LEF direction and use")


@dataclass(frozen=True)
class Cell:
    name: str
    step: int  # the step of the plan (section 9) that draws it
    pins: tuple[Pin, ...] = ()
    row: bool = False  # a row cell on the hv site; otherwise a block (LEF CLASS BLOCK)
    device: bool = False  # a device test cell: GDS only, no LEF
    rules: tuple[str, ...] = ()  # rules the part must keep when it is drawn, beyond the plan's text

    @property
    def drawn(self) -> bool:
        return self.draw_function() is not None

    def draw_function(self) -> Callable[[db.Layout], db.Cell] | None:
        return (DEVICE_CELLS if self.device else CIRCUIT_CELLS).get(self.name)

    def pin_facts(self) -> dict[str, tuple[str, str]]:
        return {p.name: (p.direction, p.use) for p in self.pins}


def _pins(spec: str) -> tuple[Pin, ...]:
    """'A:IN Y:OUT VDD:POWER' -> pins; a supply is INOUT, a signal's direction is IN, OUT or INOUT."""
    out = []
    for word in spec.split():
        name, kind = word.split(":")
        if kind in ("POWER", "GROUND"):
            out.append(Pin(name, "INOUT", kind))
        else:
            out.append(Pin(name, {"IN": "INPUT", "OUT": "OUTPUT", "INOUT": "INOUT"}[kind]))
    return tuple(out)


_HV = "VDDIO:POWER VSSIO:GROUND"
_LV = "VDD:POWER VSS:GROUND"

# The plan's order: the central five, then the rest of the core.
_CORE = [
    Cell("elm_ls12_33", 2, _pins(f"A:IN Y:OUT YB:OUT {_LV} {_HV}"), rules=(
        # Second review, case 1: a set latch stays set when VDD falls, whatever its asymmetry.
        "an active reset on loss of VDD: Y settles low when VDD falls from A low and from A high",
    )),
    Cell("elm_pd2dio_x8", 3, _pins(f"DN:IN PAD:INOUT NWB:INOUT {_HV}")),
    Cell("elm_pu3st_x8", 4, _pins(f"UPB:IN SL:IN PAD:INOUT NWB:INOUT {_HV}"), rules=(
        # Second review, case 2: gates held at VDDIO conduct once PAD is driven above VDDIO.
        "in high-Z the PAD-side gates' off level follows max(VDDIO, PAD)",
        # Second review, case 3: 2 x 520 um gives about 10 mA at ss_hot.
        "sized for ioh (16 mA at 2.4 V) at ss_hot, VDDIO 2.8 V and 150 C: about 2 x 810 um on the schematic",
        # Second review, case 4: all stages at once drop about 0.6 V across the VDDIO package lead.
        "stages turned on in sequence, so that pullup.bounce_v stays within 0.4 V at every load",
    )),
    # NWB is the floating well's bias, a signal that the cell drives; VDDIO is only sensed and fed.
    Cell("elm_nwbias", 1, _pins("PAD:INOUT NWB:INOUT VDDIO:POWER")),
    Cell("elm_ocd_x8", 5, _pins(f"A:IN OE:IN SL:IN PAD:INOUT {_LV} {_HV}"), rules=(
        # Second review, case 1: the slice must not drive PAD once the core has lost power.
        "PAD released (under 1 uA) when VDD falls from either driven state",
    )),
    # "Same ports as elm_pd2dio_x8" (plan, section 3).
    Cell("elm_pd3cs_x8", 8, _pins(f"DN:IN PAD:INOUT NWB:INOUT {_HV}")),
    Cell("elm_inv_hv_x1", 9, _pins(f"A:IN Y:OUT {_HV}"), row=True),
    Cell("elm_inv_hv_x4", 9, _pins(f"A:IN Y:OUT {_HV}"), row=True),
    Cell("elm_dly3", 9, _pins(f"A:IN Y:OUT {_HV}"), row=True),
    Cell("elm_rterm", 10, _pins("DRV:INOUT PAD:INOUT")),
    Cell("elm_ckdrv_x8", 11, _pins(f"A:IN PAD:INOUT {_LV} {_HV}")),
]

_DEVICES = [Cell(name, 1, device=True) for name in DEVICE_CELLS]

CELLS: dict[str, Cell] = {c.name: c for c in _CORE + _DEVICES}

SETS: dict[str, list[str]] = {
    "central": ["elm_ls12_33", "elm_pd2dio_x8", "elm_pu3st_x8", "elm_nwbias", "elm_ocd_x8"],
    "core": [c.name for c in _CORE],
    "devices": [c.name for c in _DEVICES],
}
central = SETS["central"]
core = SETS["core"]
devices = SETS["devices"]
