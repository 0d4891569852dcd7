"""elm-drive's PCells"""
from __future__ import annotations

import klayout.db as db

from .circuits import WidthError, draw_pulldown2, pulldown_sizes, pulldown_stages, pulldown_width
from .library import LIBRARY, register_library
from .pullup import STACK_PARAMS, StackError, draw_pullup3, pullup_sizes, pullup_stages, pullup_width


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


def PullUp3(layout: db.Layout, stages="3", **widths) -> db.Cell:  # noqa: N802 (the PCell's name)
    """elm_pu3st_x8 with the stack widths given (w_top1 ... w_st3, the schematic's .params), as a
    variant of the PullUp3 PCell of the elm_drive library. A width is a SPICE string in metres
    ("220u") or a number in um, a whole number of the device's fingers; every other size comes from
    the cell's schematic."""
    given = {key: pullup_width(key, value) for key, value in widths.items()}
    sizes = pullup_sizes(given, pullup_stages(stages))
    register_library()
    params = {key: f"{um:.10g}u" for key, um in given.items()}
    params["stages"] = "3"
    cell = layout.create_cell("PullUp3", LIBRARY, params)

    # KLayout keeps a PCell's error to itself and leaves the variant empty: draw it again to raise it
    if cell is None or cell.bbox().empty():
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        draw_pullup3(scratch, scratch.create_cell("PullUp3"), sizes)
        raise StackError(f"the {LIBRARY} library drew no PullUp3 for {params}")
    return cell


__all__ = ["PullDown2", "PullUp3", "StackError", "WidthError", "STACK_PARAMS"]
