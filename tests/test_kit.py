"""kit.py against the kit itself: PDK_ROOT, the IO LEF reader, and the layer table."""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from elm_drive import kit


def kit_dir() -> Path:
    # A test that reads the kit fails without it: it never skips.
    root = os.environ.get("PDK_ROOT", "")
    assert root and (Path(root) / "ihp-sg13g2").is_dir(), f"no ihp-sg13g2 kit under PDK_ROOT={root!r}"
    return Path(root) / "ihp-sg13g2"


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.pdk_root()


def test_io_pad_size():
    kit_dir()
    assert kit.io_pad_size() == (80.0, 180.0)


def test_lef_macro_size_garbled():
    good = "MACRO a\n  SIZE 1.5 BY 2 ;\nEND a\n"
    assert kit.lef_macro_size(good, "a") == (1.5, 2.0)
    with pytest.raises(kit.KitError, match="not in the LEF"):
        kit.lef_macro_size("garbled text\n", "a")
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.lef_macro_size("MACRO a\n  SIZE 1.5 2 ;\nEND a\n", "a")
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.lef_macro_size("MACRO a\n  CLASS CORE ;\nEND a\n", "a")


# kit.LAYERS names a drawing layer without its purpose; these take another purpose in the kit.
PURPOSE = {"prBoundary": "boundary"}


def test_layers_equal_the_kits_layer_properties():
    tree = ET.parse(kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
    kit_layers = {}
    for props in tree.getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source and "/" in source:
            ln, dt = source.split("@")[0].split("/")
            kit_layers[name.strip()] = (int(ln), int(dt))
    assert len(kit_layers) > 100, "the layer-properties file was not read"
    for name, numbers in kit.LAYERS.items():
        full = name if "." in name else f"{name}.{PURPOSE.get(name, 'drawing')}"
        assert full in kit_layers, f"{full} is not a layer of the kit"
        assert kit_layers[full] == numbers, f"{name}: {numbers} in kit.py, {kit_layers[full]} in the kit"


def test_lef_layer_names_are_the_kits():
    text = (kit_dir() / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef").read_text()
    for metal in kit.METALS:
        assert f"LAYER {metal} ;" in text
