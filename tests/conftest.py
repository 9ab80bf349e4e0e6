import re
from pathlib import Path

import pytest

from rovsar import cli

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
MISS = "rovsar:miss:"


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """One sizing of sar10 for the whole session, with its devices and views written to a folder.

    The sizing that `make build` left in build/ is taken when the spec and every source of the package are
    those that made it (a planted fault changes a source, so its copy sizes afresh).
    """
    folder = tmp_path_factory.mktemp("sar10")
    spec = ROOT / "specs" / "sar10.toml"
    result = cli.reuse(spec, ROOT / "build") or cli.sizing(spec, folder / "runs")
    cli.write_views(result, folder)
    return folder, result


@pytest.fixture(scope="session")
def built(sized):
    """The build folder and the record."""
    folder, result = sized
    return folder, result.record


@pytest.fixture(scope="module")
def array_views(sized, tmp_path_factory):
    """The record's array and drivers with their netlists, and a run folder of the module's own."""
    views, result = sized
    record = result.record
    return {"spec": result.spec, "cdac": record["cdac"], "drivers": record["drivers"],
            "cdac_netlist": views / "cdac.spice", "drivers_netlist": views / "drivers.spice",
            "folder": tmp_path_factory.mktemp("runs")}


def listed_misses(path=PENDING):
    misses = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(MISS) and key != MISS + "*":
            misses[key[len(MISS):]] = reason.strip()
    return misses


def hold_or_list(name, passed, figure, path=PENDING):
    """A case within its tolerance must not be listed; one that misses must stand as rovsar:miss:NAME with its figure."""
    misses = listed_misses(path)
    if passed:
        assert name not in misses, f"{MISS}{name} passes now ({figure}); drop its row from signoff/pending"
    else:
        assert name in misses, f"{name} misses its tolerance ({figure}) and is not listed as {MISS}{name}"
        whole = rf"(?<![\w.]){re.escape(figure)}(?![\w])"
        assert re.search(whole, misses[name]), f"{MISS}{name} must give the figure reached, {figure}"


@pytest.fixture
def miss():
    return hold_or_list
