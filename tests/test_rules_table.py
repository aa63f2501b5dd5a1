"""The layout rules table: kit rules read from its technology file, own choices held to them."""
import json

import pytest

from weave_ladder.common import kit
from weave_ladder.layout import rules


@pytest.fixture
def fresh_cache():
    rules._kit_rules_nm.cache_clear()
    yield
    rules._kit_rules_nm.cache_clear()


def test_values_are_the_kits_own():
    """Against the kit's technology file read directly: Cnt.a 0.16 um, M2.b 0.21 um and the
    Metal2..4 minimum area 0.144 um2."""
    params = json.loads(rules.tech_file().read_text())["techParams"]
    assert params["Cnt_a"] == 0.16 and rules.rule("cont") == 160
    assert params["Mn_b"] == 0.21 and rules.rule("mx_space") == 210
    assert params["Mn_d"] == 0.144 and rules.rule("mx_min_area") == 144000


def test_every_rule_and_choice_has_a_value():
    for name in list(rules.KIT_RULES) + list(rules.CHOICES):
        assert rules.rule(name) > 0


def test_unknown_rule_fails():
    with pytest.raises(KeyError, match="no rule 'm9_space'"):
        rules.rule("m9_space")


@pytest.mark.parametrize("value,ok", [(0.21, True), ("0.15u", True), ("wide", False),
                                      (0, False), (-0.1, False), (float("nan"), False),
                                      (None, False)])
def test_kit_value_parsing(value, ok):
    params = {"Mn_b": value}
    if ok:
        assert rules.kit_value("Mn_b", params) > 0
    else:
        with pytest.raises(kit.KitError, match="Mn_b"):
            rules.kit_value("Mn_b", params)


def test_missing_kit_rule_fails():
    with pytest.raises(kit.KitError, match="Cnt_a is not in the kit's technology file"):
        rules.kit_value("Cnt_a", {})


def test_choice_below_a_kit_rule_fails(monkeypatch, fresh_cache):
    """A kit whose Metal2..4 width rule were 0.35 um: the project's 0.3 um wire is below it."""
    params = dict(rules.tech_params())
    params["Mn_a"] = 0.35
    monkeypatch.setattr(rules, "tech_params", lambda: params)
    with pytest.raises(kit.KitError, match="wire = 300 nm is below the kit's M2.a"):
        rules.rule("cont")


def test_garbled_tech_file_fails(monkeypatch, tmp_path, fresh_cache):
    bad = tmp_path / "sg13g2_tech.json"
    bad.write_text("{ not json")
    monkeypatch.setattr(rules, "tech_file", lambda: bad)
    rules.tech_params.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="can't be read"):
            rules.tech_params()
        bad.unlink()
        rules.tech_params.cache_clear()
        with pytest.raises(kit.KitError, match="no technology file"):
            rules.tech_params()
    finally:
        rules.tech_params.cache_clear()


@pytest.mark.parametrize("a,b,space", [(390, 300, 210), (300, 390, 210), (391, 200, 240),
                                       (200, 391, 240)])
def test_wide_line_spacing_just_past_the_width(a, b, space):
    """M2.e: a line wider than 0.39 um wants 0.24 um beside it, in either order."""
    assert rules.space_for(a, b, "Metal3") == space


def test_spacing_of_unknown_layer_fails():
    with pytest.raises(KeyError, match="Metal5"):
        rules.space_for(300, 300, "Metal5")
