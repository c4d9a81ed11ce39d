import re

import pytest

from carpetcap import KitError, tech


def test_layers_come_from_the_kit_file():
    table = tech.layers()
    text = tech.layer_file().read_text()
    for name in ("Metal1.drawing", "TopMetal1.drawing", "Vmim.drawing", "ThickGateOx.drawing", "Metal5.text"):
        number, datatype = table[name]
        assert re.search(rf"<name>{re.escape(name)}</name>\s*<source>{number}/{datatype}</source>", text)


def test_unknown_layer_is_refused():
    with pytest.raises(KitError, match="Metal9"):
        tech.layer("Metal9")


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        tech.check_kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        tech.layers("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.layers.cache_clear()
    try:
        with pytest.raises(KitError, match="does not exist"):
            tech.layers()
        monkeypatch.delenv("PDK_ROOT")
        with pytest.raises(KitError, match="PDK_ROOT"):
            tech.layers()
    finally:
        tech.layers.cache_clear()


def test_rule_values_sit_on_grid():
    for name, value in tech.RULES.items():
        if name != "MIM.g":
            assert tech.on_grid(value), name
