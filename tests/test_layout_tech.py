import pytest

from rovsar.kit import KitError
from rovsar.layout import tech as layout_tech


def test_kit_layers_and_rules():
    tech = layout_tech.load()
    assert tech.layer("MIM.drawing") == (36, 0)
    assert tech.layer("Vmim.drawing") == (129, 0)
    assert tech.layer("TopMetal2.drawing") == (134, 0)
    assert tech.rule("Mim_c") == 0.6
    assert tech.rule("TM2_b") == 2.0


def test_nokit():
    with pytest.raises(KitError, match="nokit"):
        layout_tech.load("nokit")


def test_missing_rule():
    with pytest.raises(layout_tech.TechError, match="no Mim_z"):
        layout_tech.load().rule("Mim_z")


def test_layer_table_without_a_layer(tmp_path):
    source = layout_tech.load().kit_root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = source.read_text().replace("<name>Vmim.drawing</name>", "<name>Vmim.unknown</name>")
    copy = tmp_path / "sg13g2.lyp"
    copy.write_text(text)
    with pytest.raises(layout_tech.TechError, match="Vmim.drawing"):
        layout_tech.read_layers(copy)


def test_garbled_tables(tmp_path):
    broken = tmp_path / "broken.lyp"
    broken.write_text("<layer-properties><properties>")
    with pytest.raises(layout_tech.TechError, match="cannot read layer table"):
        layout_tech.read_layers(broken)
    rules = tmp_path / "rules.json"
    rules.write_text('{"other": {}}')
    with pytest.raises(layout_tech.TechError, match="cannot read rule table"):
        layout_tech.read_rules(rules)
