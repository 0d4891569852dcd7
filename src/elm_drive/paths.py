"""Where the project's own files lie: its root (pyproject.toml, cells/, signoff/) and the schematics."""
from __future__ import annotations

from pathlib import Path


class RootError(Exception):
    """elm runs outside the project, so its schematics and sign-off configuration cannot be found."""


def _is_root(folder: Path) -> bool:
    return (folder / "pyproject.toml").is_file() and (folder / "cells").is_dir() and (folder / "signoff").is_dir()


def root() -> Path:
    """The project's root: where this package's source sits (an editable install), else the first
    folder at or above the working one that holds pyproject.toml, cells/ and signoff/."""
    source = Path(__file__).resolve().parents[2]
    if _is_root(source):
        return source
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if _is_root(folder):
            return folder
    raise RootError("no elm-drive project here: run elm from the project's folder (it holds cells/ and signoff/)")


def schematic(cell: str) -> Path:
    """cells/CELL.spice, the hand-written schematic of a cell."""
    return root() / "cells" / f"{cell}.spice"


def extracted_netlist(top: Path, cell: str) -> Path:
    """build/extracted/CELL.spice under the project's root, as signoff extract writes it."""
    return top / "build" / "extracted" / f"{cell}.spice"
