"""The elm_drive KLayout library"""
from __future__ import annotations

import klayout.db as db

from .circuits import LevelShifter, PullDown2
from .devices import GuardRing, Mos, Rhigh, Rppd, Series, Tap, ViaStack
from .pullup import PullUp3

LIBRARY = "elm_drive"
PCELLS = {"Mos": Mos, "Series": Series, "Tap": Tap, "GuardRing": GuardRing, "ViaStack": ViaStack,
          "Rppd": Rppd, "Rhigh": Rhigh, "LevelShifter": LevelShifter, "PullDown2": PullDown2, "PullUp3": PullUp3}


class _Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "elm-drive device and circuit PCells for IHP SG13G2"
        self.layout().dbu = 0.001
        for name, pcell in PCELLS.items():
            self.layout().register_pcell(name, pcell())
        self.register(LIBRARY)


def register_library() -> db.Library:
    """The KLayout library 'elm_drive' with the device and circuit PCells; registered once per process."""
    lib = db.Library.library_by_name(LIBRARY)
    return lib if lib is not None else _Library()
