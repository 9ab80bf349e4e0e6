import json
from pathlib import Path

import klayout.db as db
import pytest

from rovsar.layout import rules
from rovsar.layout import tech as layout_tech

CASES = Path(__file__).parent / "cases"
SHIELD = json.loads((CASES / "shield.json").read_text())


@pytest.fixture(scope="module")
def tech():
    return layout_tech.load()


def write_case(tech, path, boxes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, shapes in boxes.items():
        index = layout.layer(*tech.layer(name))
        for left, bottom, right, top in shapes:
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    for name, texts in labels.items():
        index = layout.layer(*tech.layer(name))
        for text, x, y in texts:
            cell.shapes(index).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def shield_case(tech, tmp_path, name):
    case = SHIELD["cases"][name]
    boxes = {layer: list(shapes) for layer, shapes in SHIELD["boxes"].items()}
    for layer, shapes in case.get("add", {}).items():
        boxes.setdefault(layer, []).extend(shapes)
    for layer in case.get("drop", []):
        boxes.pop(layer)
    return write_case(tech, tmp_path / f"{name}.gds", boxes, SHIELD["labels"]), case["passes"]


@pytest.mark.parametrize("name", sorted(SHIELD["cases"]))
def test_shield_cases(tech, tmp_path, name):
    path, passes = shield_case(tech, tmp_path, name)
    finding = rules.check_shield(path, "case", tech=tech)
    assert finding.passed is passes, finding.line()


def test_shield_reports_place(tech, tmp_path):
    path, _ = shield_case(tech, tmp_path, "wire_just_past_shield")
    finding = rules.check_shield(path, "case", tech=tech)
    assert "0.008 um2" in finding.message
    x, y = finding.places[0]
    assert x == pytest.approx(4.3325, abs=0.01)


def test_missing_layout(tech, tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.check_shield(tmp_path / "absent.gds", "case", tech=tech)


def test_garbled_layout(tech, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.check_shield(path, "case", tech=tech)


def test_no_top_label(tech, tmp_path):
    labels = {"Metal5.text": SHIELD["labels"]["Metal5.text"]}
    path = write_case(tech, tmp_path / "unlabelled.gds", SHIELD["boxes"], labels)
    with pytest.raises(rules.RuleError, match="no net labelled TOP"):
        rules.check_shield(path, "case", tech=tech)


def test_wrong_cell(tech, tmp_path):
    path, _ = shield_case(tech, tmp_path, "covered")
    with pytest.raises(rules.RuleError, match="no single top cell"):
        rules.check_shield(path, "cdac", tech=tech)


def test_command_exit(tech, tmp_path, capsys):
    passing, _ = shield_case(tech, tmp_path, "covered")
    failing, _ = shield_case(tech, tmp_path, "shield_missing")
    assert rules.main(["shield", str(passing), "--cell", "case"]) == 0
    assert rules.main(["shield", str(failing), "--cell", "case"]) == 1
    assert rules.main(["shield", str(tmp_path / "absent.gds")]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("shield: PASS case")
    assert printed[1].startswith("shield: FAIL case")
    assert printed[2].startswith("shield: FAIL")
