"""elm_pu3st_x8 and PullUp3: ports, sizes, the stack rows, the logic's columns and the PCell's parameters."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from elm_drive import catalogue, kit
from elm_drive.pcells import PullUp3, StackError
from elm_drive.pcells.circuits import CIRCUIT_CELLS
from elm_drive.pcells.geometry import du
from elm_drive.pcells.library import LIBRARY, register_library
from elm_drive.pcells.pullup import (IOH_DC_MA, JMAX, NODE11_M1, ODD_M1, ODD_M2, ROW_GAP, STACK_PARAMS, STRAP,
                                     STRAP_JOINT_MARGIN, STRAP_METALS, STRIPE_METALS, column_currents, columns_at, columns_width,
                                     draw_pullup3, logic_parts, most_fingers, pack, pullup3, pullup_sizes, spread,
                                     stack_devices, stack_rows, strap_height, _strap_joint)
from elm_drive.pcells.router import Term
from elm_drive.schematic import SchematicError, device_sizes, parameters, ports
from elm_drive.views.lef import lef_text

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "elm_pu3st_x8.spice"
PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2"}
PROBES = ("VPG", "node11", "nodeA", "gate1", "gate2", "gate3")
SLICE_SHARE = 100.0  # um of the slice's 180 um height that the pull-up may take
KEEP = []


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    KEEP.append(layout)  # a Cell does not keep its Layout alive
    return layout


@pytest.fixture(scope="module")
def drawn() -> db.Cell:
    cell = CIRCUIT_CELLS["elm_pu3st_x8"](new_layout())
    print("drawn elm_pu3st_x8:", cell.dbbox())
    return cell


def sizes() -> dict[str, dict]:
    return copy.deepcopy(device_sizes(SCHEMATIC, "elm_pu3st_x8"))


def draw(changed: dict[str, dict]) -> db.Cell:
    layout = new_layout()
    cell = layout.create_cell("elm_pu3st_x8")
    draw_pullup3(layout, cell, changed)
    return cell


def gates(cell: db.Cell) -> list[tuple[int, int]]:
    """(width, length) of every channel, in dbu: the width runs along the poly that crosses it."""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged()
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    found = []
    for g in (poly & active).each():
        gate = g.bbox()
        above = db.Box(gate.left + 1, gate.top, gate.right - 1, gate.top + du(0.05))
        upright = not (poly & db.Region(above)).is_empty()
        found.append((gate.height(), gate.width()) if upright else (gate.width(), gate.height()))
    return sorted(found)


def expected_gates(of: dict[str, dict]) -> list[tuple[int, int]]:
    return sorted((round(s["w"] / s["ng"] * 1000), round(s["l"] * 1000)) for s in of.values()
                  if s["model"].startswith("sg13_") for _ in range(s["ng"]))


# ---- the drawn cell ------------------------------------------------------------------------------

def test_ports_probes_and_width(drawn):
    layout = drawn.layout()
    found = {}
    for (number, datatype), metal in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        pins = db.Region(drawn.shapes(index))
        for shape in drawn.shapes(index).each(db.Shapes.STexts):
            at = db.Point(shape.text.x, shape.text.y)
            assert any(p.inside(at) for p in pins.each()), f"{shape.text.string} is on no {metal} pin shape"
            found[shape.text.string] = metal
    print("ports:", found)
    assert sorted(found) == sorted(ports(SCHEMATIC, "elm_pu3st_x8"))
    metal1 = db.Region(drawn.shapes(layout.layer(8, 0)))
    texts = {s.text.string: db.Point(s.text.x, s.text.y) for s in drawn.shapes(layout.layer(8, 0)).each(db.Shapes.STexts)}
    assert sorted(texts) == sorted(PROBES)
    for name, at in texts.items():
        assert any(p.inside(at) for p in metal1.each()), f"probe {name} is on no Metal1"
    pitch, _ = kit.io_pad_size()
    print(f"{drawn.dbbox().width():.2f} x {drawn.dbbox().height():.2f} um; the pad pitch is {pitch:g} um")
    assert drawn.dbbox().width() <= pitch


# A listed miss (signoff/pending, plan:test:pullup_height): the cell is 103.42 um tall since QPS
# grew to 80 um and XT4P came in.
@pytest.mark.xfail(strict=True, reason="elm_pu3st_x8 is 103.42 um tall, over its 100 um share of the slice")
def test_height_within_its_share_of_the_slice(drawn):
    print(f"height {drawn.dbbox().height():.2f} um, share {SLICE_SHARE:g} um")
    assert drawn.dbbox().height() <= SLICE_SHARE


def test_lef_pins_in_port_order(drawn):
    text = lef_text(drawn, catalogue.CELLS["elm_pu3st_x8"].pin_facts())
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ports(SCHEMATIC, "elm_pu3st_x8")


def test_takes_the_schematics_sizes(drawn):
    found = gates(drawn)
    print(len(found), "gates")
    assert found == expected_gates(device_sizes(SCHEMATIC, "elm_pu3st_x8"))


def test_other_sizes_of_the_logic():
    changed = sizes()
    for name in ("XQNK", "XI3N"):
        changed[name].update(w=3.0, l=1.2)
    changed["XQP1Y"].update(w=60.0, ng=6)
    assert gates(draw(changed)) == expected_gates(changed)


def test_straps_and_stripes_carry_the_stack():
    assert STRAP == strap_height(IOH_DC_MA)
    print(f"straps {STRAP:g} um for {IOH_DC_MA:g} mA")
    per_um = sum(JMAX[m] for m in STRAP_METALS)
    assert strap_height(per_um) == 1.0 and strap_height(per_um * 1.005) == pytest.approx(1.005)
    cell = pullup3(new_layout())
    layout = cell.layout()
    pad = db.Region(cell.shapes(layout.layer(10, 2)))  # pin shapes: PAD and VSSIO on Metal2
    heights = sorted(p.bbox().height() for p in pad.each())
    assert heights[-1] >= du(STRAP)
    # stripes: the Metal3 and Metal4 that cross the stacks, both nets alike
    stripes = db.Region(cell.shapes(layout.layer(30, 0))) & db.Region(cell.shapes(layout.layer(50, 0)))
    tall = [p.bbox() for p in stripes.each() if p.bbox().height() > du(40.0)]
    per_net = sum(b.width() for b in tall) / 2 / 1000
    carried = per_net * sum(JMAX[m] for m in STRIPE_METALS)
    print(f"{len(tall)} stripes, {per_net:.2f} um for each net, {carried:.1f} mA")
    assert carried >= IOH_DC_MA


def test_columns_carry_the_stack():
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    outer = JMAX["Metal1"] * ODD_M1 + JMAX["Metal2"] * ODD_M2
    inner = JMAX["Metal1"] * NODE11_M1
    worst = {"node11": 0.0, "outer": 0.0}
    for row in stack_rows(own, 80):
        for net, current in zip(row.columns, column_currents(row, IOH_DC_MA, own)):
            key = "node11" if net == "node11" else "outer"
            worst[key] = max(worst[key], current)
    print(f"worst column: node 11 {worst['node11']:.3f} mA of {inner:.3f}, VDDIO or PAD {worst['outer']:.3f} of {outer:.3f}")
    assert worst["node11"] <= inner and worst["outer"] <= outer


# ---- the stack rows ------------------------------------------------------------------------------

def test_stack_rows_hold_every_finger_once():
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    most = most_fingers(80.0, 0.45, 3)
    rows = stack_rows(own, most)
    print(len(rows), "rows of", [len(r.fingers) for r in rows], "fingers, at most", most)
    assert len(rows) == -(-stack_fingers() // most)
    assert all(len(r.fingers) <= most for r in rows)
    counted = {}
    for row in rows:
        assert len(row.columns) == len(row.fingers) + 1
        for k, finger in enumerate(row.fingers):
            counted[finger.device] = counted.get(finger.device, 0) + 1
            around = {row.columns[k], row.columns[k + 1]}
            assert around == {"node11", finger.outer}, f"{finger.device} between {around}"
    assert counted == {n: s["ng"] for n, s in own.items() if n.startswith("XQP") and n[4:5] in ("", "X")
                       and n in counted}
    assert sum(counted.values()) == sum(own[n]["ng"] for n in counted)


def stack_fingers() -> int:
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    return sum(own[n]["ng"] for n in ("XQP1X", "XQP2X", "XQP3X", "XQP1", "XQP2", "XQP3"))


@pytest.mark.parametrize("most, top_most, count", [(-60, 60, 2), (-62, 60, 3), (-60, 58, 3), (60, -60, 3)])
def test_top_row_leaves_room(most, top_most, count):
    total = stack_fingers()
    most, top_most = (total + n if n < 0 else n for n in (most, top_most))
    rows = stack_rows(device_sizes(SCHEMATIC, "elm_pu3st_x8"), most, top_most)
    print(total, "fingers,", most, top_most, [len(r.fingers) for r in rows])
    assert len(rows) == count
    assert len(rows[-1].fingers) <= min(most, top_most)
    assert all(len(r.fingers) <= most for r in rows)
    assert sum(len(r.fingers) for r in rows) == total


def test_top_row_of_no_room_refused():
    with pytest.raises(ValueError, match="holds 1 fingers; it needs at least 2"):
        stack_rows(device_sizes(SCHEMATIC, "elm_pu3st_x8"), 80, 1)


def test_stages_spread_through_the_rows():
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    rows = stack_rows(own, 80)
    for name in ("XQP1", "XQP2", "XQP3"):
        share = [sum(f.device == name for f in r.fingers) for r in rows]
        print(name, share)
        assert max(share) - min(share) <= 2


@pytest.mark.parametrize("change, says", [
    ({"XQP2": {"w": 176.0}}, "need one finger width: XQP1X 20 um"),
    ({"XQP3X": {"l": 0.5}}, "need one length"),
    ({"XQP1": {"nodes": ["PAD", "gate1", "node11", "VDDIO"]}}, "XQP1 is on PAD gate1 node11 VDDIO"),
])
def test_stacks_refused(change, says):
    changed = sizes()
    for name, values in change.items():
        changed[name].update(values)
    with pytest.raises(ValueError, match=re.escape(says)):
        stack_devices(changed)


def test_stack_device_missing():
    changed = sizes()
    del changed["XQP2X"]
    with pytest.raises(ValueError, match="the schematic has no XQP2X"):
        draw(changed)


def test_logic_device_of_no_well_refused():
    changed = sizes()
    changed["XQNK"]["nodes"] = changed["XQNK"]["nodes"][:3] + ["PAD"]
    with pytest.raises(ValueError, match="XQNK's body is PAD; the layout has no well for it"):
        draw(changed)


def test_resistor_on_another_substrate_refused():
    changed = sizes()
    changed["XRG2"]["nodes"] = ["gate2", "gate2r", "VDDIO"]
    with pytest.raises(ValueError, match="XRG2's substrate is VDDIO; the layout puts it on VSSIO"):
        draw(changed)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no such schematic"):
        pullup_sizes({"w_top1": "220u"}, schematic=tmp_path / "nothing.spice")


@pytest.mark.parametrize("groups", [[["a"] * 6, ["b"] * 2], [["b"] * 2, ["a"] * 6]])
def test_spread_keeps_order_and_spaces_the_smaller(groups):
    tagged = [[(g[0], k) for k in range(len(g))] for g in groups]
    out = spread(tagged)
    print("".join(t for t, _ in out))
    assert sorted(out) == sorted(x for g in tagged for x in g)
    for group in tagged:
        assert [x for x in out if x[0] == group[0][0]] == group
    places = [i for i, (t, _) in enumerate(out) if t == "b"]
    assert places[1] - places[0] >= 3


# ---- the logic's columns -----------------------------------------------------------------------

def logic() -> dict[str, list]:
    return logic_parts(device_sizes(SCHEMATIC, "elm_pu3st_x8"))


def test_columns_pair_within_the_height():
    parts = {p.name: p for p in logic()["n"]}
    a, b = parts["XI1N"], parts["XG1N"]  # 5.08 um each
    just = a.extent.height() + du(ROW_GAP) + b.extent.height()
    paired = columns_at([a, b], just)
    assert len(paired) == 1 and paired[0].upper is not None
    assert len(columns_at([a, b], just - du(0.005))) == 2
    assert columns_at([a, b], a.extent.height() - du(0.005)) is None


# vpg at 70 um is a listed miss (signoff/pending, plan:test:pullup_pack): there the least height is
# already the narrowest packing, and 5 nm less room is refused instead of packing taller.
@pytest.mark.parametrize("kind, room", [
    ("n", 80.0), ("vpg", 80.0),
    pytest.param("vpg", 70.0, marks=pytest.mark.xfail(strict=True, reason="no taller packing 5 nm narrower")),
])
def test_pack_takes_the_least_height_that_fits(kind, room):
    parts = logic()[kind]
    height, columns = pack(parts, du(room))
    print(kind, height / 1000, "um,", len(columns), "columns")
    assert height >= max(p.extent.height() for p in parts)
    assert sorted(p.name for c in columns for p in (c.lower, c.upper) if p) == sorted(p.name for p in parts)
    used = columns_width(columns)
    assert used <= du(room)
    assert pack(parts, used)[0] == height
    taller, _ = pack(parts, used - du(0.005))
    assert taller > height


def test_pack_refuses_what_no_height_fits():
    parts = logic()["vpg"]
    gap = du(ROW_GAP)
    tallest = max(a.extent.height() + gap + b.extent.height() for a in parts for b in parts if a is not b)
    narrowest = columns_width(columns_at(parts, tallest))
    assert pack(parts, narrowest)[0] == tallest
    with pytest.raises(ValueError, match="um side by side; the cell leaves"):
        pack(parts, narrowest - du(0.005))


# ---- the PCell -----------------------------------------------------------------------------------

def test_pcell_registers_and_equals_the_drawing():
    register_library()
    library = db.Library.library_by_name(LIBRARY)
    assert "PullUp3" in library.layout().pcell_names()
    widths = {"w_top3": "1000u", "w_st3": "500u"}
    layout = new_layout()
    variant = layout.create_cell("PullUp3", LIBRARY, {**widths, "stages": "3"})
    reference = pullup3(new_layout(), widths)
    compared = 0
    for index in reference.layout().layer_indexes():
        info = reference.layout().get_info(index)
        mine = db.Region(reference.begin_shapes_rec(index))
        theirs = db.Region(variant.begin_shapes_rec(variant.layout().layer(info)))
        assert (mine ^ theirs).is_empty(), f"layer {info} differs"
        compared += 1
    print(f"PullUp3 equals pullup3() on {compared} layers")
    assert compared >= 10


def test_pcell_defaults_are_the_schematics():
    own = parameters(SCHEMATIC, "elm_pu3st_x8")
    register_library()
    declaration = db.Library.library_by_name(LIBRARY).layout().pcell_declaration("PullUp3")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    for key in STACK_PARAMS:
        assert defaults[key] == f"{own[key] * 1e6:g}u"


def test_widths_follow_in_whole_fingers():
    layout = new_layout()
    cell = PullUp3(layout, w_top3="1000u", w_st3=500)
    found = gates(cell)
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    finger = own["XQP3X"]["w"] / own["XQP3X"]["ng"]
    stack = sum(own[n]["ng"] for n in ("XQP1X", "XQP2X", "XQP1", "XQP2")) + round(1000 / finger) + round(500 / finger)
    print("PullUp3 1000u/500u:", cell.dbbox(), len(found), "gates")
    assert sum(1 for w, _ in found if w == round(finger * 1000)) == stack + sum(
        s["ng"] for n, s in own.items() if not n.startswith(("XQP1", "XQP2", "XQP3")) and s["w"] / s["ng"] == finger
        and s["model"].startswith("sg13_"))


@pytest.mark.parametrize("value, says", [
    ("221u", "XQP1X's 221 um is no whole number of its 20 um fingers"),
    ("2000.005u", "2000.005 um, outside 0 to 2000 um"),
    ("0u", "outside"),
    ("220", "'220' is 220 m as a SPICE value: give the unit, such as '220u'"),
    ("22ox", "not a SPICE width"),
    ("", "not a SPICE width"),
    (None, "give a SPICE width"),
    (True, "give a SPICE width"),
])
def test_width_refused(value, says):
    with pytest.raises(StackError, match=re.escape(says)) as e:
        PullUp3(new_layout(), w_top1=value)
    assert isinstance(e.value, ValueError) and "\n" not in str(e.value)
    print(e.value)


def test_width_at_the_limit():
    own = device_sizes(SCHEMATIC, "elm_pu3st_x8")
    sizes_at = pullup_sizes({"w_top3": "2000u"})
    finger = own["XQP3X"]["w"] / own["XQP3X"]["ng"]
    assert (sizes_at["XQP3X"]["w"], sizes_at["XQP3X"]["ng"]) == (2000.0, round(2000 / finger))


@pytest.mark.parametrize("stages", [2, "4", "three", 3.0, None])
def test_stages_refused(stages):
    with pytest.raises(StackError, match="exactly 3 stages"):
        PullUp3(new_layout(), stages=stages, w_top1="220u")


def test_unknown_parameter_refused():
    with pytest.raises(StackError, match="PullUp3 has no parameter w_top4"):
        PullUp3(new_layout(), w_top4="220u")


def test_strap_joint_takes_only_vddio_under_the_strap():
    metal3 = db.Box(0, 10000, 20000, 14000)
    inset = du(0.15) + du(STRAP_JOINT_MARGIN)
    print("strap joint: inside, at the edges, just past them, other nets, no strap")
    assert _strap_joint(Term("VDDIO", db.Point(5000, 2000)), metal3) == db.Point(5000, 14000 - inset)
    assert _strap_joint(Term("VDDIO", db.Point(inset, 2000)), metal3) is not None
    assert _strap_joint(Term("VDDIO", db.Point(inset - 5, 2000)), metal3) is None
    assert _strap_joint(Term("VDDIO", db.Point(20000 - inset + 5, 2000)), metal3) is None
    assert _strap_joint(Term("VDDIO", db.Point(5000, 14000 - inset - du(0.30))), metal3) is not None
    assert _strap_joint(Term("VDDIO", db.Point(5000, 14000 - inset - du(0.30) + 5)), metal3) is None
    assert _strap_joint(Term("PAD", db.Point(5000, 2000)), metal3) is None
    assert _strap_joint(Term("VDDIO", db.Point(5000, 2000)), db.Box()) is None
