# A PullDown2 from the elm_drive library, run by tests/test_klayout_library.py inside KLayout
import klayout.db as db

library = db.Library.library_by_name("elm_drive")
if library is None:
    raise RuntimeError("KLayout has no elm_drive library")
print("library:", library.name(), ", ".join(library.layout().pcell_names()))

# place one at user widths
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("PullDown2", "elm_drive", {"w_cs": "200u", "w_dio": "120u", "stages": "2"})
if cell is None:
    raise RuntimeError("the elm_drive library has no PullDown2")

# count its shapes and QN1's and QN2's 5 um gates
shapes = sum(cell.shapes(index).size() for index in layout.layer_indexes())
gates = db.Region(cell.shapes(layout.layer(5, 0))) & db.Region(cell.shapes(layout.layer(1, 0)))
long_gates = sum(1 for gate in gates.each() if gate.bbox().height() == 5000)
print(f"PullDown2 w_cs=200u w_dio=120u: {shapes} shapes, {long_gates} gates 5 um wide, {cell.dbbox()}")
if shapes == 0 or long_gates != 64:
    raise RuntimeError(f"PullDown2 drew {shapes} shapes and {long_gates} gates of 5 um, not 40 + 24")
print("klayout library: PASS")
