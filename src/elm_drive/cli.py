"""elm: build | check | sim | compare | char | datasheet (plan, section 1).

Bad input (an unknown cell or set, a missing kit) gets one line on stderr and exit status 2, and is
found before anything is written, so nothing already in OUT is lost or changed.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

# The subcommands still to come, with the step of the plan (section 9) that brings each.
NOT_BUILT = {
    "compare": (8, "compare pull-down designs over loads and corners (the paper's Table 1)"),
    "datasheet": (7, "write a cell's datasheet from elm's own measured tables"),
}


class BadInput(Exception):
    """One line for the user; exit status 2."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BadInput(f"{self.prog}: {message} (see {self.prog} --help)")


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="elm", description="elm-drive: low-noise off-chip driver cells for IHP SG13G2.")
    sub = p.add_subparsers(dest="command", metavar="COMMAND", parser_class=_Parser)
    b = sub.add_parser("build", help="draw cells into OUT/gds and write their LEF into OUT/lef")
    b.add_argument("cells", nargs="*", metavar="CELL", help="cells to build (or give --set)")
    b.add_argument("--set", dest="set", metavar="SET", help="central, core or devices")
    b.add_argument("--out", required=True, metavar="DIR", help="the build folder, for example build")
    c = sub.add_parser("check", help="signoff run signoff/elm.toml -D out=DIR --only drawn")
    c.add_argument("out", metavar="DIR")
    h = sub.add_parser("char", help="characterise cells into DIR/lib/elm_drive__CORNER.lib and DIR/verilog/CELL.v")
    h.add_argument("--cell", required=True, metavar="CELL", help="cells, with commas between them")
    h.add_argument("--corners", required=True, metavar="CORNERS", help="corners of signoff/corners-full.toml, "
                   "with commas between them, for example tt,ss")
    h.add_argument("--out", default="build", metavar="DIR", help="the build folder (default build)")
    h.add_argument("--jobs", type=int, default=os.cpu_count() or 1, metavar="N",
                   help="ngspice runs at once (default: every core)")
    m = sub.add_parser("sim", help="run one bench at one corner, temperature and load; plot into DIR/sim")
    m.add_argument("bench", metavar="BENCH", help="a deck of benches/, for example pulldown")
    m.add_argument("--cell", required=True, metavar="CELL", help="the cell the bench holds")
    m.add_argument("--load", metavar="CAP", help="load from the board-side pad to ground, with its unit, "
                   "for example 100p")
    m.add_argument("--corner", required=True, metavar="CORNER", help="slow, typical, fast (ss, tt, ff) or "
                   "another corner of signoff/corners-full.toml")
    m.add_argument("--temp", type=float, metavar="C", help="temperature (default: the corner's)")
    m.add_argument("--vddio", type=float, metavar="V", help="board VDDIO (default: the corner's)")
    m.add_argument("--schematic", action="store_true", help="simulate cells/CELL.spice, not the extracted "
                   "netlist")
    m.add_argument("--out", default="build", metavar="DIR", help="the build folder (default build)")
    for name, (step, about) in NOT_BUILT.items():
        sub.add_parser(name, help=f"{about} (not built yet: plan step {step})")
    return p


def main(argv: list[str] | None = None) -> int:
    try:
        parser = _parser()
        # The commands still to come take any arguments, so that each says it is not built yet.
        args, extra = parser.parse_known_args(argv)
        if extra and args.command not in NOT_BUILT:
            parser.error(f"unrecognized arguments: {' '.join(extra)}")
        if args.command == "build":
            return build(args.cells, args.set, args.out)
        if args.command == "check":
            return check(args.out)
        if args.command == "char":
            return char(args.cell, args.corners, args.out, args.jobs)
        if args.command == "sim":
            return sim(args)
        if args.command in NOT_BUILT:
            print(f"elm {args.command}: not built yet (plan step {NOT_BUILT[args.command][0]})", file=sys.stderr)
            return 2
        _parser().print_help()
        return 2
    except BadInput as e:
        print(str(e), file=sys.stderr)
        return 2


# ---- elm build ----------------------------------------------------------------------------------

def _chosen(cells: list[str], set_name: str | None) -> list[str]:
    from .catalogue import CELLS, SETS
    if set_name and cells:
        raise BadInput("elm build: give --set or cell names, not both")
    if set_name:
        if set_name not in SETS:
            raise BadInput(f"elm build: unknown set {set_name!r} (sets: {', '.join(SETS)})")
        return list(SETS[set_name])
    if not cells:
        raise BadInput("elm build: name the cells or give --set (central, core or devices)")
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise BadInput(f"elm build: unknown cell {', '.join(map(repr, unknown))} "
                       f"(cells: {', '.join(CELLS)})")
    return list(dict.fromkeys(cells))


def _gds_bytes(layout, cell, path: Path) -> None:
    import klayout.db as db
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False  # the same drawing gives the same bytes
    opts.select_cell(cell.cell_index())
    layout.write(str(path), opts)


def build(cells: list[str], set_name: str | None, out: str) -> int:
    from . import kit
    from .catalogue import CELLS

    names = _chosen(cells, set_name)
    try:
        kit.pdk_root()
    except kit.KitError as e:
        raise BadInput(f"elm build: {e}") from None
    outdir = Path(out)
    for folder in (outdir, outdir / "gds", outdir / "lef"):
        if folder.exists() and not folder.is_dir():
            raise BadInput(f"elm build: {folder} is a file, not a folder")

    import klayout.db as db

    from .views.lef import lef_text

    # Draw every cell and render its views in memory first: a cell that fails leaves OUT as it was.
    views: dict[str, dict[str, object]] = {}
    failed, not_drawn = [], []
    for name in names:
        entry = CELLS[name]
        draw = entry.draw_function()
        if draw is None:
            not_drawn.append(name)
            print(f"elm build: {name} not built: not drawn yet (plan step {entry.step})", flush=True)
            continue
        start = time.monotonic()
        try:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = draw(layout)
            if cell.name != name:
                raise ValueError(f"its drawing function made a cell named {cell.name}")
            views[name] = {"layout": layout, "cell": cell}
            if not entry.device:
                views[name]["lef"] = lef_text(cell, entry.pin_facts(), entry.row)
        except Exception as e:  # a drawing or abstract that fails is reported by cell, never skipped
            failed.append(name)
            print(f"elm build: {name} FAILED: {type(e).__name__}: {e}", file=sys.stderr, flush=True)
            continue
        kinds = "gds, lef" if "lef" in views[name] else "gds"
        print(f"elm build: {name} drawn ({kinds}) in {time.monotonic() - start:.1f} s", flush=True)
    if failed:
        print(f"elm build: nothing written into {outdir}: {', '.join(failed)} failed", file=sys.stderr)
        return 1

    # Every file goes to a temporary name first, and all are renamed once all are written.
    written: list[tuple[Path, Path]] = []
    try:
        for name, v in views.items():
            for kind in ("gds", "lef"):
                if kind == "lef" and "lef" not in v:
                    continue
                (outdir / kind).mkdir(parents=True, exist_ok=True)
                final = outdir / kind / f"{name}.{kind}"
                tmp = final.with_name(f".{final.name}.tmp{os.getpid()}")
                written.append((tmp, final))
                if kind == "gds":
                    _gds_bytes(v["layout"], v["cell"], tmp)
                else:
                    tmp.write_text(v["lef"])
        for tmp, final in written:
            os.replace(tmp, final)
    except OSError as e:
        for tmp, _ in written:
            tmp.unlink(missing_ok=True)
        print(f"elm build: cannot write into {outdir}: {e}", file=sys.stderr)
        return 1
    print(f"elm build: {len(views)} drawn, {len(not_drawn)} not drawn yet; "
          f"{len(written)} files written into {outdir}")
    return 0


# ---- elm check ----------------------------------------------------------------------------------

def check(out: str) -> int:
    """signoff run signoff/elm.toml -D out=DIR --only drawn, from the project's root; its status."""
    from .paths import RootError, root
    if shutil.which("signoff") is None:
        raise BadInput("elm check: signoff is not on PATH (the project's sign-off tool; see README.md)")
    try:
        top = root()
    except RootError as e:
        raise BadInput(f"elm check: {e}") from None
    folder = Path(out).resolve()
    if not folder.is_dir():
        raise BadInput(f"elm check: no folder {out}")
    # signoff reads paths from the project's root.
    arg = os.path.relpath(folder, top) if folder.is_relative_to(top) else str(folder)
    cmd = ["signoff", "run", "signoff/elm.toml", "-D", f"out={arg}", "--only", "drawn"]
    print("elm check: " + " ".join(cmd), flush=True)
    return subprocess.call(cmd, cwd=top)


# ---- elm char -----------------------------------------------------------------------------------

def _names(text: str) -> list[str]:
    return [word.strip() for word in text.split(",") if word.strip()]


def char(cells: str, corners: str, out: str, jobs: int) -> int:
    from . import char as characterisation
    from . import kit
    from .paths import RootError, root

    start = time.monotonic()
    if jobs < 1:
        raise BadInput("elm char: --jobs must be 1 or more")
    try:
        request = characterisation.check_request(_names(cells), _names(corners), Path(out), root())
    except (characterisation.CharError, kit.KitError, RootError) as e:
        raise BadInput(f"elm char: {e}") from None

    try:
        written = characterisation.characterise(request, jobs)
    except (characterisation.CharError, kit.KitError) as e:
        print(f"elm char: FAILED: {e}", file=sys.stderr)
        print(f"elm char: nothing written into {out} ({time.monotonic() - start:.0f} s)", file=sys.stderr)
        return 1
    for path in written:
        print(f"elm char: wrote {path}")
    print(f"elm char: wall time {time.monotonic() - start:.0f} s")
    return 0


# ---- elm sim ------------------------------------------------------------------------------------

def sim(args) -> int:
    from .paths import RootError, root
    from .sim import bench

    start = time.monotonic()
    try:
        request = bench.check_request(args.bench, args.cell, args.load, args.corner, args.temp, args.vddio,
                                      Path(args.out), args.schematic, root())
    except (bench.BenchError, RootError) as e:
        raise BadInput(f"elm sim: {e}") from None

    where = "schematic" if request.schematic else "extracted"
    load = f", load {request.load}" if request.load else ""
    print(f"elm sim: {request.bench} on {request.cell} ({where}) at {request.corner.name}, "
          f"{request.temp:g} C, VDDIO {request.vddio:g} V{load}", flush=True)
    for other in request.others:
        if other.schematic and not request.schematic:
            print(f"elm sim: {other.cell} has no extracted netlist: its schematic is used", flush=True)
    try:
        figures, records = bench.run(request)
    except bench.RunError as e:
        print(f"elm sim: FAILED: {e}", file=sys.stderr)
        return 1
    from .sim.post import format_figure
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    if records is not None:
        bench.plot(request, records, request.plot)
        print(f"elm sim: wrote {request.plot}")
    print(f"elm sim: run folder {request.folder}, wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
