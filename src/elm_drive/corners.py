"""Process corners"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CORNERS_FILE = "signoff/corners-full.toml"
MODELS = "libs.tech/ngspice/models"

# The sections that the kit's resistor, MIM and HBT corner libraries hold
SPREADS = ("typ", "bcs", "wcs")


class CornerError(Exception):
    """A corner file, or a corner in it, that cannot be used."""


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
            raise CornerError(f"corner {self.name} has no parameter {name}")
        return float(self.params[name])


def read_corners(path: Path) -> dict[str, Corner]:
    if not path.is_file():
        raise CornerError(f"no corner file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CornerError(f"{path}: {e}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), params=dict(entry.get("params", {})),
                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as e:
            raise CornerError(f"{path}: a [[corner]] without a usable {e}") from None

        # Check the spreads: any other name is a section the kit does not have
        for key in ("res", "cap", "hbt"):
            value = getattr(corner, key)
            if value not in SPREADS:
                raise CornerError(f"{path}: corner {corner.name} has {key} = {value!r}, "
                                  f"not one of {', '.join(SPREADS)}")
        corners[corner.name] = corner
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
