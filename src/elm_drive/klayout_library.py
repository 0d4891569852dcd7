"""elm_drive's KLayout library"""
import sys
from pathlib import Path

# put this package on KLayout's own Python path
source = str(Path(__file__).resolve().parents[1])
if source not in sys.path:
    sys.path.insert(0, source)

from elm_drive.pcells.library import LIBRARY, PCELLS, register_library  # noqa: E402

register_library()
print(f"{LIBRARY}: {', '.join(PCELLS)}")
