# Technology tests

import json
import os
from pathlib import Path

import pytest

from cleat.technology import (GRID_NM, KIT, MODELS, MOS_LAYERS, RULES, KitError, area_rule, check_kit, kind_of_model,
                              rule, rule_name)


def rule_deck():
    # Read the rule values that the kit's own KLayout deck checks against
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's rule deck can't be read"
    path = Path(root) / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    assert path.is_file(), f"no rule deck at {path}"
    return json.loads(path.read_text())["drc_rules"]


def test_check_kit_accepts_the_kit():
    print("technology: check_kit accepts ihp-sg13g2")
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"


def test_check_kit_refuses_another_kit_by_name():
    print("technology: check_kit refuses nokit and names ihp-sg13g2")
    with pytest.raises(KitError) as caught:
        check_kit("nokit")
    message = str(caught.value)
    assert "nokit" in message
    assert "ihp-sg13g2" in message


def test_kind_of_model():
    print("technology: models map to nmos and pmos, an unknown model is refused by name")
    assert kind_of_model("sg13_lv_nmos") == "nmos"
    assert kind_of_model("sg13_lv_pmos") == "pmos"
    with pytest.raises(KitError) as caught:
        kind_of_model("sg13_hv_nmos")
    assert "sg13_hv_nmos" in str(caught.value)
    assert "sg13_lv_nmos" in str(caught.value)


def test_rules_carry_their_names_and_nanometres():
    print("technology: rule keys give the rule names and nm values used in messages")
    expected = {
        "active_width": ("Act.a", 150),
        "gate_length": ("Gat.a", 130),
        "contact_size": ("Cnt.a", 160),
        "active_around_contact": ("Cnt.c", 70),
        "contact_to_gate": ("Cnt.f", 110),
        "metal1_end_over_contact": ("M1.c1", 50),
        "via_size": ("V1.a", 190),
        "nwell_around_ntap": ("NW.e", 240),
        "tap_reach": ("LU.b", 20000),
    }
    for key, (name, nanometres) in expected.items():
        assert rule_name(key) == name
        assert rule(key) == nanometres
    with pytest.raises(KeyError):
        rule("no_such_rule")


def test_area_rules_in_square_nanometres():
    print("technology: area rules give square nanometres")
    assert area_rule("metal_area") == 144000
    assert area_rule("metal1_area") == 90000
    assert rule_name("metal_area") == "Mn.d"


def test_length_rules_sit_on_the_grid():
    print("technology: every length rule is a whole number of 5 nm steps")
    for key, entry in RULES.items():
        # Skip areas, which are in square micrometres
        if key.endswith("_area"):
            continue
        assert abs(entry.value_um * 1000 - entry.nm) < 1e-6, key
        assert entry.nm % GRID_NM == 0, key
        assert entry.nm > 0, key


def test_rule_values_match_the_kit_rule_deck():
    print("technology: every rule value equals the one in the kit's KLayout rule deck")
    deck = rule_deck()
    for key, entry in RULES.items():
        deck_name = entry.name.replace(".", "_")
        assert deck_name in deck, f"{key}: rule {entry.name} is not in the kit's deck"
        assert entry.value_um == pytest.approx(deck[deck_name], abs=1e-9), f"{key} ({entry.name})"


def test_mos_layers_agree_with_models():
    print("technology: each device kind names a model that maps back to it")
    for kind, layers in MOS_LAYERS.items():
        assert MODELS[layers["model"]] == kind
    assert MOS_LAYERS["nmos"]["well"] is None
    assert MOS_LAYERS["pmos"]["well"] == "nwell"
    assert (MOS_LAYERS["nmos"]["off_rail"], MOS_LAYERS["pmos"]["off_rail"]) == ("VSS", "VDD")
