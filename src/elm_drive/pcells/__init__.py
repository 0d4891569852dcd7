"""elm-drive's PCells"""
from __future__ import annotations

import klayout.db as db

from .circuits import WidthError, draw_pulldown2, pulldown_sizes, pulldown_stages, pulldown_width
from .library import LIBRARY, register_library


def PullDown2(layout: db.Layout, w_cs, w_dio, stages="2") -> db.Cell:  # noqa: N802 (the PCell's name)
    """elm_pd2dio_x8 with QN1 (w_cs) and QN2 (w_dio) at the widths given, as a variant of the
    PullDown2 PCell of the elm_drive library. A width is a SPICE string in metres ("200u") or a
    number in um (200); every other size comes from the cell's schematic."""
    widths = {"w_cs": pulldown_width("w_cs", w_cs), "w_dio": pulldown_width("w_dio", w_dio)}
    sizes = pulldown_sizes(stages=pulldown_stages(stages), **widths)
    register_library()
    params = {key: f"{um:.10g}u" for key, um in widths.items()}
    params["stages"] = "2"
    cell = layout.create_cell("PullDown2", LIBRARY, params)

    # KLayout keeps a PCell's error to itself and leaves the variant empty: draw it again to raise it
    if cell is None or cell.bbox().empty():
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        draw_pulldown2(scratch, scratch.create_cell("PullDown2"), sizes)
        raise WidthError(f"the {LIBRARY} library drew no PullDown2 for {params}")
    return cell


__all__ = ["PullDown2", "WidthError"]
