import pytest

from rovsar import sim
from rovsar.checks import drivers as check

SETTLE_TOLERANCE = 0.20     # ngspice settling against the predicted settling, relative
STEP_TOLERANCE = 0.01       # top-plate step against VREF times the series divider, relative
LEAKAGE_TOLERANCE = 0.10    # ngspice VREF current in power-down against the record's total, relative
DROP_MAX_V = 1e-3           # every net sits at VREF in power-down


@pytest.fixture(scope="module")
def built(array_views):
    return array_views


def slowest_net(drivers):
    return max(drivers["nets"], key=lambda net: net["nmos"]["settle_ns"])["net"]


def record_of(drivers, name):
    return next(net for net in drivers["nets"] if net["net"] == name)


# SETTLING AT THE SLOW CORNER
@pytest.fixture(scope="module")
def settled(built):
    results = {}
    for name in dict.fromkeys(("B8_0", slowest_net(built["drivers"]), "B0")):
        results[name] = check.settle(built["spec"], built["cdac"], built["drivers"], built["cdac_netlist"], name,
                                     built["folder"] / f"settle_{name}")
    return results


def test_slowest_net_picks_the_largest():
    nets = [{"net": "A", "nmos": {"settle_ns": 2.0}}, {"net": "B", "nmos": {"settle_ns": 3.0}}]
    assert slowest_net({"nets": nets}) == "B"
    assert slowest_net({"nets": nets[::-1]}) == "B"


@pytest.mark.parametrize("which", ["B8_0", "slowest", "B0"])
def test_settling_against_ngspice(built, settled, which):
    name = slowest_net(built["drivers"]) if which == "slowest" else which
    measured = settled[name]["settle_ns"]
    predicted = record_of(built["drivers"], name)["nmos"]["settle_ns"]
    difference, passes = check.within(measured, predicted, SETTLE_TOLERANCE)
    assert passes, f"{name}: ngspice {measured:.3f} ns against the predicted {predicted:.3f} ns ({difference:+.1%})"


def test_top_step_follows_the_divider(built, settled):
    for name, result in settled.items():
        expected = built["drivers"]["vref_v"] * record_of(built["drivers"], name)["load"]["divider"]
        assert check.within(result["step_v"], expected, STEP_TOLERANCE)[1], (name, result["step_v"], expected)
        assert not check.within(result["step_v"], 2 * expected, STEP_TOLERANCE)[1]


def test_factor_of_two_breaks_the_settling_check(settled):
    for result in settled.values():
        assert not check.within(result["settle_ns"], 2 * result["settle_ns"], SETTLE_TOLERANCE)[1]
        assert not check.within(result["settle_ns"], result["settle_ns"] / 2, SETTLE_TOLERANCE)[1]


def test_settling_tolerance_edges():
    assert check.within(1.1999, 1.0, SETTLE_TOLERANCE)[1]
    assert not check.within(1.2001, 1.0, SETTLE_TOLERANCE)[1]
    assert check.within(0.8001, 1.0, SETTLE_TOLERANCE)[1]
    assert not check.within(0.7999, 1.0, SETTLE_TOLERANCE)[1]


def test_settling_needs_a_driven_net(built):
    with pytest.raises(ValueError, match="no driver for net 'VREF'"):
        check.settle_deck(built["spec"], built["cdac"], built["drivers"], built["cdac_netlist"], "VREF")


# POWER-DOWN LEAKAGE AT THE FAST CORNER
@pytest.fixture(scope="module")
def leakage(built):
    return check.leakage(built["spec"], built["drivers"], built["drivers_netlist"], built["folder"] / "leakage")


def test_nets_at_vref_in_power_down(leakage):
    assert abs(leakage["drop_v"]) <= DROP_MAX_V


def test_leakage_against_ngspice(built, leakage):
    total = built["drivers"]["leakage"]["total_na"]
    difference, passes = check.within(leakage["current_na"], total, LEAKAGE_TOLERANCE)
    assert passes, f"ngspice {leakage['current_na']:.3f} nA against the record's {total:.3f} nA ({difference:+.1%})"


def test_factor_of_two_breaks_the_leakage_check(leakage):
    assert not check.within(leakage["current_na"], 2 * leakage["current_na"], LEAKAGE_TOLERANCE)[1]
    assert not check.within(leakage["current_na"], leakage["current_na"] / 2, LEAKAGE_TOLERANCE)[1]


def test_leakage_tolerance_edges():
    assert check.within(1.0999, 1.0, LEAKAGE_TOLERANCE)[1]
    assert not check.within(1.1001, 1.0, LEAKAGE_TOLERANCE)[1]


def test_leakage_at_the_wrong_corner_fails(built):
    drivers = dict(built["drivers"], leakage=dict(built["drivers"]["leakage"], corner="tt"))
    with pytest.raises(ValueError, match="budgeted at tt"):
        check.leakage_deck(built["spec"], drivers, built["drivers_netlist"])


# MISSING OR GARBLED RESULT
def test_missing_figure():
    with pytest.raises(sim.SimError, match="printed no top_settle_ns"):
        check.positive_figures(sim.parse_figures("top_step_v = 0.12\n"), ["top_settle_ns", "top_step_v"], "settle")


def test_garbled_figure():
    with pytest.raises(sim.SimError, match="unparsed figure"):
        sim.parse_figures("vref_current_na = 6.9e-\n")


@pytest.mark.parametrize("value", ["0", "-6.9"])
def test_implausible_figure(value):
    with pytest.raises(sim.SimError, match="not a positive number"):
        check.positive_figures(sim.parse_figures(f"vref_current_na = {value}\n"), ["vref_current_na"], "leakage")


@pytest.mark.parametrize("measured, predicted", [(float("nan"), 1.0), (1.0, 0.0), (None, 1.0), (True, 1.0)])
def test_garbled_comparison(measured, predicted):
    with pytest.raises(ValueError):
        check.within(measured, predicted, SETTLE_TOLERANCE)


def test_failed_run(built, tmp_path):
    broken = tmp_path / "drivers.spice"
    broken.write_text(built["drivers_netlist"].read_text().replace("sg13_lv_nmos", "nosuchdevice", 1))
    with pytest.raises(sim.SimError):
        check.leakage(built["spec"], built["drivers"], broken, tmp_path / "run")
