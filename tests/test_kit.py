import re

import pytest

from necma import kit


@pytest.mark.parametrize("name", sorted(kit.RULES))
def test_rule_value_is_the_decks(name):
    value, source = kit.RULES[name]
    stated = kit.deck_values(name, source)
    assert stated, f"{source} deck names no rule {name}"
    assert any(abs(number - value) < 1e-9 for number in stated), f"{name}: table {value}, deck {stated}"


def test_layers_are_the_kits():
    text = kit.magic_tech().read_text()
    stated = {(int(number), int(datatype)) for number, datatype in re.findall(r"^\s*calma\s+\w+\s+(\d+)\s+(\d+)", text, re.M)}
    for name, layer in kit.LAYERS.items():
        assert layer in stated, f"layer {name} {layer} is not in the kit's GDS table"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_path()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not hold sky130A"):
        kit.kit_path()


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="is not a folder"):
        kit.kit_path()


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.check_kit("nokit")
    with pytest.raises(kit.KitError, match="not supported"):
        kit.kit_path("nokit")


def test_unknown_rule_is_refused():
    with pytest.raises(kit.KitError, match="no rule named"):
        kit.rule("poly.99")
