"""Shared helpers of the command-line tests"""
from __future__ import annotations

from pathlib import Path

SENTINEL = b"a file that was in OUT before the run\n"


def seeded_out(tmp_path: Path, *names: str) -> Path:
    # Fill OUT with files that a refused run must leave as they are
    folder = tmp_path / "out"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes(SENTINEL)
    return folder


def snapshot(folder: Path) -> dict[str, bytes]:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def one_line(capsys) -> str:
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert not captured.out.strip(), captured.out
    print(lines[0])
    return lines[0]
