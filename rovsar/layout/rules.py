import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rovsar.kit import KitError
from rovsar.layout import tech as layout_tech

METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = (("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5"),
        ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2"))


class RuleError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    cell: str
    passed: bool
    message: str
    places: list = field(default_factory=list)

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        where = ""
        if self.places:
            where = " at " + ", ".join(f"({x:.3f}, {y:.3f})" for x, y in self.places[:5])
            if len(self.places) > 5:
                where += f" and {len(self.places) - 5} more"
        return f"{self.rule}: {verdict} {self.cell}: {self.message}{where}"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"layout {path} cannot be read: {error}") from error
    return layout


def top_cell(layout, name):
    cell = layout.cell(name) if name else None
    if cell is None:
        tops = layout.top_cells()
        if name or len(tops) != 1:
            raise RuleError(f"layout has no single top cell named {name or '(any)'}")
        cell = tops[0]
    return cell


def extract(layout, cell, tech):
    """Nets of the back end, named from the text labels on each metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}

    def polygons(name):
        layer, datatype = tech.layer(name)
        return l2n.make_layer(layout.layer(layer, datatype), name)

    for metal in METALS:
        regions[metal] = polygons(f"{metal}.drawing")
        layer, datatype = tech.layer(f"{metal}.text")
        labels = l2n.make_text_layer(layout.layer(layer, datatype), f"{metal}.text")
        l2n.connect(regions[metal])
        l2n.connect(regions[metal], labels)
    regions["MIM"] = polygons("MIM.drawing")
    regions["Vmim"] = polygons("Vmim.drawing")
    l2n.connect(regions["MIM"])
    l2n.connect(regions["Vmim"])
    l2n.connect(regions["MIM"], regions["Vmim"])
    l2n.connect(regions["Vmim"], regions["TopMetal1"])
    for lower, via, upper in VIAS:
        regions[via] = polygons(f"{via}.drawing")
        l2n.connect(regions[via])
        l2n.connect(regions[lower], regions[via])
        l2n.connect(regions[via], regions[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise RuleError(f"no circuit extracted for {cell.name}")
    return l2n, circuit, regions


def net_shapes(l2n, circuit, regions, net_name, layers):
    net = circuit.net_by_name(net_name)
    if net is None:
        raise RuleError(f"no net labelled {net_name}")
    result = db.Region()
    for name in layers:
        result += l2n.shapes_of_net(net, regions[name], True)
    return result.merged()


def check_shield(path, cell_name=None, top_net="TOP", ground_net="VSSA", tech=None):
    """Every top-plate wire outside a MIM lies under TopMetal2 of the ground net."""
    tech = tech or layout_tech.load()
    layout = read_layout(path)
    cell = top_cell(layout, cell_name)
    l2n, circuit, regions = extract(layout, cell, tech)
    wires = net_shapes(l2n, circuit, regions, top_net, ("Metal3", "Metal4", "Metal5", "TopMetal1"))
    if wires.is_empty():
        raise RuleError(f"net {top_net} has no wiring")
    mim_layer, mim_datatype = tech.layer("MIM.drawing")
    mim = db.Region(cell.begin_shapes_rec(layout.layer(mim_layer, mim_datatype))).merged()
    outside = wires - mim
    shield = net_shapes(l2n, circuit, regions, ground_net, ("TopMetal2",))
    bare = (outside - shield).merged()
    dbu = layout.dbu
    wire_area = outside.area() * dbu * dbu
    if bare.is_empty():
        return Finding("shield", cell.name, True,
                       f"{wire_area:.1f} um2 of {top_net} wiring outside MIM, all under {ground_net} TopMetal2")
    places = [(polygon.bbox().center().x * dbu, polygon.bbox().center().y * dbu) for polygon in bare.each()]
    bare_area = bare.area() * dbu * dbu
    return Finding("shield", cell.name, False,
                   f"{bare_area:.3f} um2 of {top_net} wiring outside MIM is not under {ground_net} TopMetal2",
                   places)


CHECKS = {"shield": check_shield}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovsar.layout.rules")
    parser.add_argument("rule", choices=sorted(CHECKS))
    parser.add_argument("layout")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        finding = CHECKS[arguments.rule](arguments.layout, arguments.cell)
    except (RuleError, layout_tech.TechError, KitError) as error:
        print(f"{arguments.rule}: FAIL {arguments.cell or '-'}: {error}")
        return 1
    print(finding.line())
    return 0 if finding.passed else 1


if __name__ == "__main__":
    sys.exit(main())
