import math

import pytest

from rovsar import netlist
from rovsar.checks import powerdown as checks
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
SLOW, FAST = SPEC.corner("slow"), SPEC.corner("fast")
RISE_TOLERANCE = 0.15           # rail to 90% of VDDA, the netlists of both bootstraps and the comparator on it
EMPTY_BOUND = 0.5               # the emptying time is a bound from above; ngspice must lie between half of it and it
LEAKAGE_TOLERANCE = 0.10        # header current and rail voltage in power-down at ff_hot
DROP_TOLERANCE = 0.15           # largest rail drop inside a decision at the worst corner of the record


@pytest.fixture(scope="module")
def record(built):
    return built[1]


@pytest.fixture(scope="module", params=[SLOW, FAST], ids=lambda corner: corner.name)
def rise(request, record, tmp_path_factory):
    corner = request.param
    return corner, checks.run_rise(record, corner, tmp_path_factory.mktemp(f"powerdown_rise_{corner.name}"))


@pytest.fixture(scope="module")
def empty(record, tmp_path_factory):
    return checks.run_empty(record, SLOW, tmp_path_factory.mktemp("powerdown_empty"))


@pytest.fixture(scope="module")
def leakage(record, tmp_path_factory):
    return checks.run_leakage(record, FAST, tmp_path_factory.mktemp("powerdown_leakage"))


def worst_corner(power):
    return max(power["drop"], key=lambda name: (power["drop"][name]["drop_v"], name))


@pytest.fixture(scope="module")
def drop(record, tmp_path_factory):
    name = worst_corner(record["powerdown"])
    corner = next(corner for corner in SPEC.corners if corner.name == name)
    return name, checks.run_drop(record, SPEC, corner, tmp_path_factory.mktemp("powerdown_drop"))


# WAKE AND POWER-DOWN ENTRY
def test_rise_against_ngspice(record, rise):
    corner, simulated = rise
    predicted = checks.predicted_rise_ns(record, corner)
    difference, passes = checks.within(simulated, predicted, RISE_TOLERANCE)
    assert passes, (f"{corner.name}: rail rise {simulated:.3f} ns in ngspice against {predicted:.3f} ns predicted "
                    f"({difference:+.1%})")
    for factor in (2.0, 0.5):
        assert not checks.within(simulated, factor * predicted, RISE_TOLERANCE)[1]


def within_bound(simulated, bound):
    return EMPTY_BOUND * bound <= simulated <= bound


def test_empty_within_its_bound(record, empty):
    bound = record["powerdown"]["empty"]["empty_ns"]
    assert within_bound(empty, bound), f"rail emptying {empty:.3f} ns in ngspice against the bound {bound:.3f} ns"
    for factor in (2.0, 0.5):
        assert not within_bound(empty, factor * bound)
    assert within_bound(1.0, 1.0) and not within_bound(1.001, 1.0) and not within_bound(0.499, 1.0)


# POWER-DOWN AT FF_HOT
def test_header_leakage_against_ngspice(record, leakage):
    header = next(row for row in record["powerdown"]["leakage"]["devices"] if row["name"] == "MHEADER")
    difference, passes = checks.within(leakage["header_na"], header["i_na"], LEAKAGE_TOLERANCE)
    assert passes, (f"header {leakage['header_na']:.3f} nA in ngspice against {header['i_na']:.3f} nA "
                    f"({difference:+.1%})")
    for factor in (2.0, 0.5):
        assert not checks.within(leakage["header_na"], factor * header["i_na"], LEAKAGE_TOLERANCE)[1]


def test_pd_rail_against_ngspice(record, leakage):
    predicted = record["powerdown"]["pd_rail"][FAST.name]["rail_v"]
    difference, passes = checks.within(leakage["rail_v"], predicted, LEAKAGE_TOLERANCE)
    assert passes, (f"rail {leakage['rail_v'] * 1e6:.2f} uV in ngspice against {predicted * 1e6:.2f} uV "
                    f"({difference:+.1%})")
    for factor in (2.0, 0.5):
        assert not checks.within(leakage["rail_v"], factor * predicted, LEAKAGE_TOLERANCE)[1]


def test_header_held_on_shows_in_the_operating_point(record, leakage, tmp_path):
    # deliberate test bug, on a copy of the netlist only: the header's gate tied to VSSA
    text = netlist.render("powerdown", powerdown=record["powerdown"])
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[:1] == ["XMHEADER"]]
    assert len(header) == 1
    fields = lines[header[0]].split()
    fields[2] = "VSSA"
    lines[header[0]] = " ".join(fields)
    held = checks.run_leakage(record, FAST, tmp_path, powerdown_text="\n".join(lines) + "\n")
    assert held["header_na"] > 1e3 * leakage["header_na"]
    assert held["rail_v"] > 0.1


# RAIL DROP WHILE THE COMPARATOR DECIDES
def test_worst_corner_picks_the_largest_drop():
    power = {"drop": {"tt": {"drop_v": 0.02}, "ff_hot": {"drop_v": 0.03}}}
    assert worst_corner(power) == "ff_hot"
    assert worst_corner({"drop": dict(reversed(list(power["drop"].items())))}) == "ff_hot"


def test_drop_against_ngspice(record, drop):
    name, simulated = drop
    predicted = record["powerdown"]["drop"][name]["drop_v"]
    difference, passes = checks.within(simulated["drop_v"], predicted, DROP_TOLERANCE)
    assert passes, (f"{name}: largest drop {simulated['drop_v'] * 1e3:.2f} mV in ngspice against "
                    f"{predicted * 1e3:.2f} mV predicted ({difference:+.1%})")
    assert simulated["drop_v"] <= SPEC.powerdown.rail_drop_max_v * (1.0 + DROP_TOLERANCE)
    for factor in (2.0, 0.5):
        assert not checks.within(simulated["drop_v"], factor * predicted, DROP_TOLERANCE)[1]


# MISSING OR GARBLED RESULTS
def test_missing_or_garbled_figures():
    assert checks.parse_leakage({"header_na": 9.0, "rail_uv": 27.0})["rail_v"] == pytest.approx(27e-6)
    with pytest.raises(checks.CheckError, match="printed no rail_uv"):
        checks.parse_leakage({"header_na": 9.0})
    with pytest.raises(checks.CheckError, match="not a finite"):
        checks.parse_leakage({"header_na": math.nan, "rail_uv": 27.0})
    with pytest.raises(checks.CheckError, match="not a positive"):
        checks.parse_leakage({"header_na": 9.0, "rail_uv": -1.0})
    assert checks.parse_drop({"drop_0": 0.01, "drop_1": 0.02}, 2)["drop_v"] == 0.02
    with pytest.raises(checks.CheckError, match="printed no drop_1"):
        checks.parse_drop({"drop_0": 0.01}, 2)
    with pytest.raises(checks.CheckError, match="no decision"):
        checks.parse_drop({}, 0)
    with pytest.raises(checks.CheckError, match="not a positive"):
        checks.within(0.1, math.inf, 0.15)


def test_a_failed_run_fails(record, tmp_path):
    with pytest.raises(checks.CheckError):
        checks.run_rise(record, SLOW, tmp_path, powerdown_text="* broken\n.subckt nothing a\n.ends\n")
