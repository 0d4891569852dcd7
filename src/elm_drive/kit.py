"""The kit: where IHP SG13G2 lies, its layer names and numbers, and the IO library's LEF.

Only the process under PDK_ROOT is used. Layer numbers are the kit's; tests/test_kit.py holds this
table equal to the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    """The kit is missing or does not hold what elm-drive reads from it."""


# name -> (layer, datatype) for drawing; pins are datatype 2 on the metals, as the kit's own cells.
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "pSD": (14, 0),
    "nSD": (7, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# Metal stack bottom to top, with the cut above each metal.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def pdk_root() -> Path:
    """PDK_ROOT, holding ihp-sg13g2; KitError names what is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT={root}")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / KIT


def io_lef() -> Path:
    path = kit_dir() / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"
    if not path.is_file():
        raise KitError(f"the kit's IO LEF is missing: {path}")
    return path


def lef_macro_size(text: str, macro: str) -> tuple[float, float]:
    """SIZE W BY H of one MACRO in LEF text; KitError where the macro or its SIZE is absent."""
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"MACRO {macro} is not in the LEF")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise KitError(f"MACRO {macro} has no SIZE line")
    return float(s.group(1)), float(s.group(2))


# The slice takes the pad pitch of this kit cell (plan section 4): a tri-state output pad like ours.
PAD_CELL = "sg13g2_IOPadTriOut30mA"


def io_pad_size() -> tuple[float, float]:
    """Width and height of the kit's pad cell, read at build time, never typed in."""
    return lef_macro_size(io_lef().read_text(), PAD_CELL)
