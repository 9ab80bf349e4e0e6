import argparse
import dataclasses
import json
import shutil
import sys
import tempfile
from pathlib import Path

from rovsar import kit, netlist
from rovsar.layout import cdac as cdac_layout
from rovsar.layout import tech as layout_tech
from rovsar.sizing.cdac import size_cdac
from rovsar.spec import SpecError, load_spec


def size(spec_path, build_root="build"):
    """Sizes one converter and writes its record, netlists and layouts into build_root/NAME."""
    spec = load_spec(spec_path)
    facts = kit.cmim_facts()
    tech = layout_tech.load(facts.kit)

    cdac = size_cdac(spec, facts)
    cdac["array"] = cdac_layout.plan(cdac, tech)
    record = {
        "name": spec.name,
        "spec": str(spec_path),
        "kit": dataclasses.asdict(facts),
        "cdac": cdac,
    }

    # stage outside build/, so a run that fails leaves build/ as it was
    staging = Path(tempfile.mkdtemp(prefix=f"rovsar-{spec.name}-"))
    staging.chmod(0o755)
    try:
        (staging / "sizing.json").write_text(json.dumps(record, indent=2) + "\n")
        ports = ["TOP"] + [plate["net"] for plate in cdac["bottom_plates"]] + ["VSSA"]
        (staging / "cdac.spice").write_text(netlist.render(
            "cdac", ports=ports, nets=cdac["bottom_plates"], unit=cdac["unit"],
            dummies=cdac["array"]["dummies"]))
        cdac_layout.write(cdac, tech, staging / "cdac.gds")
        target = Path(build_root) / spec.name
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.exists():
            shutil.rmtree(target)
        shutil.move(str(staging), str(target))
    finally:
        if staging.exists():
            shutil.rmtree(staging)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rovsar")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a converter and build its views")
    sizing.add_argument("spec")
    sizing.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        record = size(arguments.spec, arguments.build)
    except (SpecError, kit.KitError, layout_tech.TechError, ValueError) as error:
        print(f"rovsar: {error}", file=sys.stderr)
        return 1
    unit = record["cdac"]["unit"]
    print(f"rovsar: {record['name']}: unit {unit['w_um']} x {unit['l_um']} um, {unit['c_ff']:.3f} fF "
          f"({record['cdac']['binding']} binds), views in {Path(arguments.build) / record['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
