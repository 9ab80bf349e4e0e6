import json
import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from rovsar import cli
from rovsar.layout import cdac as cdac_layout
from rovsar.layout import rules
from rovsar.layout import tech as layout_tech

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def tech():
    return layout_tech.load()


def centroid(grid, name):
    places = [(row, column) for row, names in enumerate(grid) for column, net in enumerate(names) if net == name]
    rows = sum(row for row, _ in places) / len(places)
    columns = sum(column for _, column in places) / len(places)
    return rows, columns, len(places)


def test_placement_counts_and_centroids(built):
    _, record = built
    plates = record["cdac"]["bottom_plates"]
    grid = cdac_layout.placement(plates, record["cdac"]["array"]["columns"])
    centre_row = (len(grid) - 1) / 2
    centre_column = (len(grid[0]) - 1) / 2
    for plate in plates:
        rows, columns, count = centroid(grid, plate["net"])
        assert count == plate["units"]
        if plate["units"] > 1:
            assert (rows, columns) == (centre_row, centre_column), plate["net"]

    # the LSB and the fixed unit are single units, placed point-symmetric to each other
    lsb = centroid(grid, "B0")
    fixed = centroid(grid, "VREF")
    assert ((lsb[0] + fixed[0]) / 2, (lsb[1] + fixed[1]) / 2) == (centre_row, centre_column)


def test_placement_rows_hold_whole_groups(built):
    _, record = built
    grid = cdac_layout.placement(record["cdac"]["bottom_plates"], 32)
    for names in grid[1:-1]:
        assert len(set(names)) == 1


@pytest.mark.parametrize("change", ["short", "empty"])
def test_placement_refuses_bad_counts(built, change):
    _, record = built
    plates = {plate["net"]: dict(plate) for plate in record["cdac"]["bottom_plates"]}
    if change == "short":
        plates["B8_0"]["units"] -= 1
    else:
        plates["B0"]["units"] = 0
        plates["B1"]["units"] = 3
    with pytest.raises(ValueError):
        cdac_layout.placement(list(plates.values()), 32)


def test_placement_odd_net(built):
    _, record = built
    plates = {plate["net"]: dict(plate) for plate in record["cdac"]["bottom_plates"]}
    plates["B2"]["units"] = 3
    plates["B1"]["units"] = 3
    grid = cdac_layout.placement(list(plates.values()), 32)
    for name in ("B2", "B1"):
        assert centroid(grid, name)[2] == 3


def test_netlist(built):
    folder, record = built
    text = (folder / "cdac.spice").read_text()
    assert " m=" not in text.lower()
    header = re.search(r"^\.subckt cdac (.*)$", text, re.MULTILINE).group(1).split()
    assert header == ["TOP"] + [plate["net"] for plate in record["cdac"]["bottom_plates"]] + ["VSSA"]
    for plate in record["cdac"]["bottom_plates"]:
        units = re.findall(rf"^XU\S+ TOP {plate['net']} cap_cmim w=1.145u l=1.145u$", text, re.MULTILINE)
        assert len(units) == plate["units"], plate["net"]
    dummies = re.findall(r"^XD\d+ VSSA VSSA cap_cmim", text, re.MULTILINE)
    assert len(dummies) == record["cdac"]["array"]["dummies"] == 100


def test_layout_units_and_labels(built, tech):
    folder, record = built
    layout = db.Layout()
    layout.read(str(folder / "cdac.gds"))
    cell = layout.cell("cdac")
    mims = list(db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("MIM.drawing")))).each())
    assert len(mims) == 512 + record["cdac"]["array"]["dummies"]
    unit = round(record["cdac"]["unit"]["w_um"] / layout.dbu)
    assert {(box.bbox().width(), box.bbox().height()) for box in mims} == {(unit, unit)}

    texts = set()
    for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            texts.add(shape.text.string)
    assert texts == {"TOP", "VSSA"} | {plate["net"] for plate in record["cdac"]["bottom_plates"]}


def test_layout_read_by_gdstk(built, tech):
    folder, record = built
    library = gdstk.read_gds(str(folder / "cdac.gds"))
    (cell,) = [cell for cell in library.cells if cell.name == "cdac"]
    layer, datatype = tech.layer("MIM.drawing")
    mims = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    count = 512 + record["cdac"]["array"]["dummies"]
    assert len(mims) == count
    assert sum(polygon.area() for polygon in mims) == pytest.approx(count * record["cdac"]["unit"]["area_um2"])
    assert "TOP" in {label.text for label in cell.labels}


def test_layout_on_grid(built, tech):
    folder, _ = built
    layout = db.Layout()
    layout.read(str(folder / "cdac.gds"))
    step = round(tech.rule("grid") / layout.dbu)
    for index in layout.layer_indexes():
        for shape in layout.cell("cdac").shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_shield_rule_on_built_layout(built, tech):
    folder, _ = built
    finding = rules.check_shield(folder / "cdac.gds", "cdac", tech=tech)
    assert finding.passed, finding.line()


def test_sizing_record(built):
    folder, record = built
    assert json.loads((folder / "sizing.json").read_text()) == json.loads(json.dumps(record))
    assert record["cdac"]["array"]["rows"] * record["cdac"]["array"]["columns"] == 512


def test_failed_run_writes_nothing(tmp_path):
    spec = tmp_path / "broken.toml"
    spec.write_text((ROOT / "specs" / "sar10.toml").read_text().replace("resolution_bits = 10", "resolution_bits = ten"))
    build = tmp_path / "build"
    assert cli.main(["size", str(spec), "--build", str(build)]) == 1
    assert not build.exists()


def test_failed_run_keeps_earlier_views(built, tmp_path):
    folder, _ = built
    before = sorted(path.name for path in folder.iterdir())
    spec = tmp_path / "sar10.toml"
    spec.write_text((ROOT / "specs" / "sar10.toml").read_text().replace("vref_v = 1.2", "vref_v = -1.2"))
    assert cli.main(["size", str(spec), "--build", str(folder.parent)]) == 1
    assert sorted(path.name for path in folder.iterdir()) == before
