import os
import shutil
from pathlib import Path

import pytest

from jigsaw import rules

CASES = Path(__file__).parent / "cases" / "rules"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fake_kit(tmp_path, source=None):
    deck = tmp_path / "ihp-sg13g2" / DECK
    deck.parent.mkdir(parents=True)
    if source:
        shutil.copy(source, deck)
    return tmp_path


def test_kit_values_and_hardening():
    table = rules.load()
    assert table.kit == "ihp-sg13g2"
    assert table.nm("Act.a") == 150
    assert table.nm("TGO.a") == 270
    assert table.nm("HR.2") == 1500
    assert table.um("FS.1") == pytest.approx(0.10)


def test_unknown_kit_fails():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load(kit="nokit")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read the DRC deck values"):
        rules.load(pdk_root=fake_kit(tmp_path))


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not a rule table"):
        rules.load(pdk_root=fake_kit(tmp_path, CASES / "garbled.json"))


def test_deck_without_section_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not a rule table"):
        rules.load(pdk_root=fake_kit(tmp_path, CASES / "no_section.json"))


def test_missing_hardening_table_fails(tmp_path):
    shutil.copy(rules.RULES / "kit.toml", tmp_path / "kit.toml")
    with pytest.raises(rules.RuleError, match="hardening"):
        rules.load(rules_dir=tmp_path)


def test_unknown_rule_fails():
    with pytest.raises(rules.RuleError, match="Xyz.q"):
        rules.load().um("Xyz.q")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT"):
        rules.load()


def test_layer_table():
    assert rules.kit_layers()["ThickGateOx"] == (44, 0)
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.kit_layers("nokit")


def test_garbled_layer_table_fails(tmp_path):
    (tmp_path / "kit.toml").write_text('[kit.ihp-sg13g2]\nlayers = { Activ = "one" }\n')
    with pytest.raises(rules.RuleError, match="layer table"):
        rules.kit_layers(rules_dir=tmp_path)
