import argparse
import dataclasses
import hashlib
import json
import pickle
import shutil
import sys
import tempfile
from pathlib import Path

from rovsar import kit, netlist
from rovsar.layout import cdac as cdac_layout
from rovsar.layout import tech as layout_tech
from rovsar.sizing.bootstrap import size_bootstrap, wake_with_rail
from rovsar.sizing import budget
from rovsar.sizing.cdac import size_cdac
from rovsar.sizing.comparator import size_comparator
from rovsar.sizing.devices import characterise
from rovsar.sizing.drivers import size_drivers
from rovsar.sizing.hold import size_hold
from rovsar.sizing.powerdown import size_powerdown
from rovsar.spec import SpecError, load_spec
from rovsar.views import blocks as blocks_view
from rovsar.views import timing as timing_view


@dataclasses.dataclass
class Sized:
    spec: object
    cmim: object
    tech: object
    devices: object
    record: dict


def sizing(spec_path, runs):
    """Every size and figure of one converter, with its ngspice runs in runs; writes nothing else."""
    spec = load_spec(spec_path)
    facts = kit.cmim_facts()
    tech = layout_tech.load(facts.kit)

    cdac = size_cdac(spec, facts)
    cdac["array"] = cdac_layout.plan(cdac, tech)
    devices = characterise(spec, runs)
    bootstrap = size_bootstrap(spec, cdac, facts, devices)
    drivers = size_drivers(spec, cdac, facts, devices, bootstrap["timing"]["t_track_ns"])
    comparator = size_comparator(spec, cdac, facts, bootstrap, drivers, runs)
    powerdown = size_powerdown(spec, facts, devices, bootstrap, comparator, drivers, runs)
    bootstrap["wake"] = wake_with_rail(spec, bootstrap["wake"], powerdown["rise"]["rise_ns"],
                                       "powerdown.rise.rise_ns")
    logic = size_hold(spec, bootstrap, comparator, netlist.render("bootstrap", bootstrap=bootstrap), runs)
    record = {
        "name": spec.name,
        "spec": str(spec_path),
        "kit": dataclasses.asdict(facts),
        "devices": devices.record(),
        "cdac": cdac,
        "bootstrap": bootstrap,
        "drivers": drivers,
        "comparator": comparator,
        "powerdown": powerdown,
        "logic": logic,
        "budget": {**budget.record(spec, comparator, powerdown),
                   "powerdown_leakage": budget.powerdown_leakage(spec, drivers, bootstrap, powerdown)},
    }
    return Sized(spec, facts, tech, devices, record)


def write_views(sized, folder):
    folder = Path(folder)
    record = sized.record
    (folder / "sizing.json").write_text(json.dumps(record, indent=2) + "\n")
    (folder / "cdac.spice").write_text(netlist.cdac(record["cdac"]))
    cdac_layout.write(record["cdac"], sized.tech, folder / "cdac.gds")
    (folder / "bootstrap.spice").write_text(netlist.render("bootstrap", bootstrap=record["bootstrap"]))
    (folder / "drivers.spice").write_text(netlist.render("drivers", drivers=record["drivers"]))
    (folder / "comparator.spice").write_text(netlist.render("comparator", comparator=record["comparator"]))
    (folder / "comparator.txt").write_text(record["comparator"]["report"])
    (folder / "powerdown.spice").write_text(netlist.render("powerdown", powerdown=record["powerdown"]))
    cells = [(folder / f"{cell}.spice").read_text() for cell in ("cdac", "drivers", "bootstrap", "comparator",
                                                                  "powerdown")]
    (folder / "sar10.spice").write_text(netlist.sar10(record, cells))
    (folder / "sar_timing.vh").write_text(timing_view.include(record, sized.spec))


def sources_digest(spec_path):
    """Digest of the spec file and every source of the package, so a changed line gives another one."""
    package = Path(__file__).resolve().parent
    digest = hashlib.sha256(Path(spec_path).read_bytes())
    for path in sorted(package.rglob("*")):
        if path.suffix in (".py", ".j2", ".toml") and "__pycache__" not in path.parts:
            digest.update(str(path.relative_to(package)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def reuse(spec_path, build_root="build"):
    """The sizing that `size` left in build_root, if the spec and the sources are still those that made it."""
    spec = load_spec(spec_path)
    path = Path(build_root) / spec.name / "sized.pickle"
    if not path.is_file():
        return None
    with open(path, "rb") as stream:
        saved = pickle.load(stream)
    return saved["sized"] if saved.get("digest") == sources_digest(spec_path) else None


def size(spec_path, build_root="build"):
    """Sizes one converter and writes its record, netlists and layouts into build_root/NAME."""
    # stage outside build/, so a run that fails leaves build/ as it was
    staging = Path(tempfile.mkdtemp(prefix="rovsar-"))
    staging.chmod(0o755)
    try:
        digest = sources_digest(spec_path)
        sized = sizing(spec_path, staging / "runs")
        write_views(sized, staging)
        # the limits that the sizing sets, written here only, so a view rebuilt from a changed record keeps them
        (staging / f"{sized.spec.name}.blocks.toml").write_text(blocks_view.text(sized.record))
        with open(staging / "sized.pickle", "wb") as stream:
            pickle.dump({"digest": digest, "sized": sized}, stream)
        target = Path(build_root) / sized.spec.name
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.exists():
            shutil.rmtree(target)
        shutil.move(str(staging), str(target))
    finally:
        if staging.exists():
            shutil.rmtree(staging)
    return sized.record


def views(record_path):
    """Writes every netlist, layout and include of the record's folder again from the record alone.

    The layout plan of the array is drawn again from the record's sizes, so a changed generator reaches the
    record and the GDS together.
    """
    record_path = Path(record_path)
    try:
        record = json.loads(record_path.read_text())
        spec = load_spec(record["spec"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{record_path} is no sizing record: {error!r}") from None
    facts = kit.cmim_facts()
    tech = layout_tech.load(facts.kit)
    record["cdac"]["array"] = cdac_layout.plan(record["cdac"], tech)
    write_views(Sized(spec, facts, tech, None, record), record_path.parent)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rovsar")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a converter and build its views")
    sizing.add_argument("spec")
    sizing.add_argument("--build", default="build")
    rendering = commands.add_parser("views", help="write the views of a sizing record again")
    rendering.add_argument("record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "views":
            record = views(arguments.record)
            print(f"rovsar: {record['name']}: views written again from {arguments.record}")
            return 0
        record = size(arguments.spec, arguments.build)
    except (SpecError, kit.KitError, layout_tech.TechError, ValueError) as error:
        print(f"rovsar: {error}", file=sys.stderr)
        return 1
    unit = record["cdac"]["unit"]
    print(f"rovsar: {record['name']}: unit {unit['w_um']} x {unit['l_um']} um, {unit['c_ff']:.3f} fF "
          f"({record['cdac']['binding']} binds), views in {Path(arguments.build) / record['name']}")
    print(record["comparator"]["report"], end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
