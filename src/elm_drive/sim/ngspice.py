"""ngspice runner"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit

# Give up on a deck after this long; a hung run is a failure, never a result.
TIMEOUT_S = 600

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class SimError(Exception):
    """An ngspice run that gave no trustworthy figures."""


def spiceinit() -> str:
    """The kit's .spiceinit with one ngspice thread."""
    source = kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise kit.KitError(f"the kit's .spiceinit is missing: {source}")
    return source.read_text().rstrip("\n") + "\nset num_threads=1\n"


def read_figures(text: str, names: list[str], where: str = "ngspice") -> dict[str, float]:
    """Pick "name = value" lines for exactly the names asked for out of an ngspice log."""
    if not text.strip():
        raise SimError(f"{where}: empty output")

    # Refuse errors and failed measures anywhere in the log
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or " error:" in lowered or lowered.endswith("failed!"):
            raise SimError(f"{where}: {line.strip()}")

    found: dict[str, list[str]] = {name: [] for name in names}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))

    figures = {}
    for name, values in found.items():
        if not values:
            raise SimError(f"{where}: no figure {name}")
        if len(values) > 1:
            raise SimError(f"{where}: figure {name} printed {len(values)} times")
        if not _NUMBER.fullmatch(values[0]):
            raise SimError(f"{where}: figure {name} reads {values[0]!r}, no number")
        value = float(values[0])
        if not math.isfinite(value):
            raise SimError(f"{where}: figure {name} is {values[0]}")
        figures[name] = value
    return figures


def run(deck: str, folder: Path, names: list[str], timeout: float = TIMEOUT_S) -> dict[str, float]:
    """Run one deck in its own folder and return the figures it prints."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder}: ngspice ran over {timeout:.0f} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimError(f"{folder}: ngspice exited with status {done.returncode}")
    return read_figures(log, names, where=str(folder / "run.log"))
