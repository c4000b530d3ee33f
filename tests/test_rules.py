import json
import math

import pytest

from epoch_trim import rules

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fails(match, **options):
    with pytest.raises(rules.RuleError, match=match) as caught:
        rules.load(**options)
    assert "\n" not in str(caught.value)


def fake_kit(tmp_path, text):
    path = tmp_path / KIT / TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text)


# REAL KIT

def test_load_real_kit():
    values = rules.load()

    assert set(values) == set(rules.USED)
    for name, value in values.items():
        assert type(value) is float, name
        assert math.isfinite(value) and value > 0, name


# MISSING KIT

def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    fails("PDK_ROOT is not set", pdk_root=None)


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")

    fails("PDK_ROOT is not set")


def test_unknown_kit(tmp_path):
    fails("kit nokit not found", pdk_root=tmp_path, kit="nokit")


def test_missing_table(tmp_path):
    (tmp_path / KIT).mkdir()

    fails("cannot read .*sg13g2_tech_default.json", pdk_root=tmp_path)


# BAD TABLE

@pytest.mark.parametrize("text", [
    "{\"drc_rules\": {\"grid\": 0.005",
    "",
    "[1, 2, 3]",
    "\"drc_rules\"",
    json.dumps({"rules": {"grid": 0.005}}),
    json.dumps({"drc_rules": [0.005]}),
], ids=["cut short", "empty", "list", "string", "no drc_rules", "drc_rules a list"])
def test_garbled_table(tmp_path, text):
    fake_kit(tmp_path, text)

    fails("is not a DRC rule table", pdk_root=tmp_path)


@pytest.mark.parametrize("value", [
    "abc",
    None,
    [0.005],
    {"value": 0.005},
    True,
    float("nan"),
], ids=["text", "null", "list", "object", "true", "NaN"])
def test_value_not_a_number(tmp_path, value):
    fake_kit(tmp_path, json.dumps({"drc_rules": {"Act_a": 0.15, "grid": value}}))

    fails("rule grid .* is not a number", pdk_root=tmp_path, names=("Act_a", "grid"))


def test_unknown_rule():
    fails("rule Xyz_q is not in .*sg13g2_tech_default.json", names=("Act_a", "Xyz_q"))
