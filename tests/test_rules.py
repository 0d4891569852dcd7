"""rules.py against the kit's rule values (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)."""
from __future__ import annotations

import json
import os
from pathlib import Path

from elm_drive import rules

# Constant prefix -> the kit's spelling of the rule group.
GROUPS = {"ACT": "Act", "CNT": "Cnt", "GAT": "Gat", "TGO": "TGO", "PSD": "pSD", "NW": "NW", "M1": "M1",
          "V1": "V1", "VN": "Vn", "MN": "Mn", "TV1": "TV1", "TM1": "TM1", "TV2": "TV2", "TM2": "TM2", "LU": "LU",
          "SAL": "Sal", "EXTB": "EXTB", "RPPD": "Rppd"}

# Constants that are not kit rules, each with the reason it is not compared.
NOT_COMPARED = {
    "MOS_L_MIN": "the PCell's length floor per kind, made of Gat.a and Gat.a3 (compared as GAT_A, GAT_A3)",
    "MOS_L_MAX": "a range of the PCell, not a layout rule",
    "MOS_W_MIN": "Act.a, already compared as ACT_A",
    "MOS_W_MIN_CONTACTED": "Cnt.a + 2 Cnt.c, a sum of compared rules",
    "MOS_W_MAX": "a range of the PCell, not a layout rule",
    "MOS_NF_MAX": "a range of the PCell, not a layout rule",
    "RPPD_W_MAX": "a range of the rppd PCell, not a layout rule",
    "RPPD_L_MAX": "a range of the rppd PCell, not a layout rule",
}


def kit_rules() -> dict:
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    assert root and path.is_file(), f"the kit's rule values are missing: {path}"
    return json.loads(path.read_text())["drc_rules"]


def kit_name(constant: str) -> str:
    """ACT_A -> Act_a, PSD_I1 -> pSD_i1, GRID -> grid."""
    if constant == "GRID":
        return "grid"
    group, _, rule = constant.partition("_")
    assert group in GROUPS, f"{constant}: no kit rule group for {group}; add it here or to NOT_COMPARED"
    return f"{GROUPS[group]}_{rule.lower()}"


def constants() -> dict:
    return {k: v for k, v in vars(rules).items() if k.isupper() and not k.startswith("_")}


def test_mapping():
    assert kit_name("ACT_A") == "Act_a"
    assert kit_name("M1_C1") == "M1_c1"
    assert kit_name("VN_B1") == "Vn_b1"
    assert kit_name("PSD_I1") == "pSD_i1"
    assert kit_name("GAT_A3") == "Gat_a3"
    assert kit_name("RPPD_C") == "Rppd_c"
    assert kit_name("EXTB_C") == "EXTB_c"


def test_rules_equal_the_kits():
    kit = kit_rules()
    compared = 0
    for constant, value in constants().items():
        if constant in NOT_COMPARED:
            continue
        name = kit_name(constant)
        assert name in kit, f"{constant}: {name} is not a rule of the kit"
        assert value == kit[name], f"{constant} = {value} in rules.py, {name} = {kit[name]} in the kit"
        compared += 1
    assert compared >= 60


def test_not_compared_are_still_there():
    # A reason for a constant that has gone is stale.
    assert set(NOT_COMPARED) <= set(constants())
