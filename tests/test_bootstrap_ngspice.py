import math

import pytest

from rovsar.checks import bootstrap as checks
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
RON_TOLERANCE = 0.15            # switch resistance in track against ngspice
BOOST_TOLERANCE = 0.10          # boosted gate minus VIN in track
TIMING_TOLERANCE = 0.25         # precharge, power-down emptying and settling against ngspice
PEAK_TOLERANCE_V = 0.05         # gate over top plate at the start of a full-scale track
STRESS_LIMIT_V = 1.32           # largest |Vgs|, |Vgd|, |Vds| of any bootstrap device at ff_hot


@pytest.fixture(scope="module", params=[corner.name for corner in SPEC.corners])
def track(request, built, tmp_path_factory):
    _, record = built
    corner = next(corner for corner in SPEC.corners if corner.name == request.param)
    rows = checks.run_track(record, corner, tmp_path_factory.mktemp(f"track_{corner.name}"))
    return corner, record["bootstrap"], rows


@pytest.fixture(scope="module")
def stress(built, tmp_path_factory):
    _, record = built
    return checks.run_stress(record, SPEC.corner("fast"), tmp_path_factory.mktemp("stress"))


@pytest.fixture(scope="module")
def timing(built, tmp_path_factory):
    _, record = built
    return record["bootstrap"], checks.run_timing(record, SPEC.corner("slow"), tmp_path_factory.mktemp("timing"))


def predicted(table, vin_v):
    return table[f"{vin_v:.4g}"]


# RON AND BOOST IN TRACK
def test_ron_against_ngspice(track):
    corner, boot, rows = track
    simulated = [row["ron_ohm"] for row in rows]
    expected = [predicted(boot["ron_ohm"][corner.name], row["vin_v"]) for row in rows]
    differences, within = checks.compare(simulated, expected, RON_TOLERANCE)
    assert within, f"{corner.name}: Ron against ngspice differs by {[f'{d:+.1%}' for d in differences]}"


def test_boost_against_ngspice(track):
    corner, boot, rows = track
    simulated = [row["boost_v"] for row in rows]
    expected = [predicted(boot["boost"][corner.name]["boost_v"], row["vin_v"]) for row in rows]
    differences, within = checks.compare(simulated, expected, BOOST_TOLERANCE)
    assert within, f"{corner.name}: gate minus VIN against ngspice differs by {[f'{d:+.1%}' for d in differences]}"


def test_ron_rises_with_input(track):
    _, _, rows = track
    resistances = [row["ron_ohm"] for row in rows]
    assert resistances == sorted(resistances) and resistances[-1] > 1.2 * resistances[0]


def test_a_factor_of_two_breaks_ron_and_boost(track):
    corner, boot, rows = track
    ron = [row["ron_ohm"] for row in rows]
    boost = [row["boost_v"] for row in rows]
    for factor in (2.0, 0.5):
        assert not checks.compare(ron, [factor * predicted(boot["ron_ohm"][corner.name], row["vin_v"])
                                        for row in rows], RON_TOLERANCE)[1]
        assert not checks.compare(boost, [factor * predicted(boot["boost"][corner.name]["boost_v"], row["vin_v"])
                                          for row in rows], BOOST_TOLERANCE)[1]


def test_ron_without_the_input_term_misses(track):
    corner, boot, rows = track
    nmos_free = [row["ron_ohm"] for row in rows]
    flat = [predicted(boot["ron_ohm"][corner.name], 0.0)] * len(rows)
    assert not checks.compare(nmos_free, flat, RON_TOLERANCE)[1]


# TIMING AT THE SLOW CORNER
@pytest.mark.parametrize("figure, path", [
    ("precharge_ns", ("wake", "precharge_ns")),
    ("pd_discharge_ns", ("wake", "pd_discharge_to_tenth_ns")),
])
def test_wake_figures_against_ngspice(timing, figure, path):
    boot, simulated = timing
    expected = boot[path[0]][path[1]]
    differences, within = checks.compare([simulated[figure]], [expected], TIMING_TOLERANCE)
    assert within, f"{figure}: {simulated[figure]:.3f} ns in ngspice against {expected:.3f} ns"
    assert not checks.compare([simulated[figure]], [2.0 * expected], TIMING_TOLERANCE)[1]


def test_settling_against_ngspice(timing):
    boot, simulated = timing
    worst = max(simulated["settle_up_ns"], simulated["settle_down_ns"])
    expected = boot["timing"]["settle_ns"]
    differences, within = checks.compare([worst], [expected], TIMING_TOLERANCE)
    assert within, f"settling {worst:.3f} ns in ngspice against {expected:.3f} ns"
    assert not checks.compare([worst], [0.5 * expected], TIMING_TOLERANCE)[1]
    assert boot["timing"]["t_track_ns"] >= SPEC.bootstrap.track_margin * worst


# DEVICE VOLTAGES AT FF_HOT
def test_device_voltages(stress, miss, capsys):
    with capsys.disabled():
        print(f"\nbootstrap device voltages at ff_hot, worst {stress['worst']} {stress['vmax_v']:.3f} V:")
        for row in sorted(stress["devices"], key=lambda row: -row["vmax"]):
            print(f"  {row['name']:6} |Vgs| {row['vgs']:.3f}  |Vgd| {row['vgd']:.3f}  |Vds| {row['vds']:.3f}")
        print(f"  MS gate to bulk {stress['switch_gate_to_bulk_v']:.3f} V, apart: the bulk is the substrate, the "
              f"channel is inverted at VIN and the oxide sees only Vgs")
    miss("bootstrap_device_voltages", stress["vmax_v"] <= STRESS_LIMIT_V, f"{stress['vmax_v']:.2f} V")


def test_gate_to_bulk_is_apart_and_inherent(stress):
    assert stress["switch_gate_to_bulk_v"] > STRESS_LIMIT_V
    switch = next(row for row in stress["devices"] if row["name"] == "MS")
    assert max(switch["vgs"], switch["vgd"], switch["vds"]) < stress["switch_gate_to_bulk_v"]


def test_gate_rise_holds_the_top_plate(stress, built):
    _, record = built
    rise = record["bootstrap"]["rise"]
    assert stress["gate_over_top_v"] <= SPEC.corner("fast").vdda_v
    assert abs(stress["gate_over_top_v"] - rise["peak_gate_over_top_v"]) <= PEAK_TOLERANCE_V


def test_without_the_gate_rise_control_the_switch_is_overstressed(built, tmp_path):
    _, record = built
    from rovsar import netlist
    text = checks.without_rise_control(netlist.render("bootstrap", bootstrap=record["bootstrap"]))
    result = checks.run_stress(record, SPEC.corner("fast"), tmp_path, bootstrap_text=text)
    switch = next(row for row in result["devices"] if row["name"] == "MS")
    assert result["gate_over_top_v"] > STRESS_LIMIT_V + 0.3
    assert switch["vgd"] > STRESS_LIMIT_V + 0.3


# MISSING OR GARBLED RESULTS
def test_missing_or_garbled_track_figures():
    good = {"ron_0": 200.0, "boost_0": 1.1, "ron_1": 250.0, "boost_1": 1.05, "ron_2": 300.0, "boost_2": 1.0}
    assert len(checks.parse_track(good, (0.0, 0.6, 1.2))) == 3
    with pytest.raises(checks.CheckError, match="printed no ron_1"):
        checks.parse_track({key: value for key, value in good.items() if key != "ron_1"}, (0.0, 0.6, 1.2))
    with pytest.raises(checks.CheckError, match="not a finite"):
        checks.parse_track({**good, "boost_2": math.nan}, (0.0, 0.6, 1.2))
    with pytest.raises(checks.CheckError, match="must be positive"):
        checks.parse_track({**good, "ron_0": -5.0}, (0.0, 0.6, 1.2))


def test_missing_or_garbled_stress_figures(built):
    _, record = built
    devices = record["bootstrap"]["devices"]
    _, names = checks.stress_measures(devices)
    good = {name: 1.0 for name in names}
    assert checks.parse_stress(good, devices, names)["vmax_v"] == 1.0
    with pytest.raises(checks.CheckError, match="printed no vgd_mqin"):
        checks.parse_stress({key: value for key, value in good.items() if key != "vgd_mqin"}, devices, names)
    with pytest.raises(checks.CheckError, match="not a finite"):
        checks.parse_stress({**good, "vds_ms": math.inf}, devices, names)


def test_missing_or_garbled_timing_figures():
    good = {name: 5.0 for name in checks.TIMING_FIGURES}
    assert checks.parse_timing(good)["precharge_ns"] == 5.0
    with pytest.raises(checks.CheckError, match="printed no settle_up_ns"):
        checks.parse_timing({key: value for key, value in good.items() if key != "settle_up_ns"})
    with pytest.raises(checks.CheckError, match="not a positive time"):
        checks.parse_timing({**good, "pd_discharge_ns": 0.0})


def test_a_failed_run_fails(built, tmp_path):
    _, record = built
    with pytest.raises(checks.CheckError):
        checks.run_track(record, SPEC.corner("typical"), tmp_path, bootstrap_text="* broken\n.subckt nothing a\n.ends\n")


# POWER-DOWN LEAKAGE AT FF_HOT
LEAKAGE_TOLERANCE = 0.10        # VDDA current in power-down against the device-by-device budget


def test_leakage_against_ngspice(built, tmp_path):
    _, record = built
    budget = record["bootstrap"]["leakage"]
    simulated = checks.run_leakage(record, SPEC.corner("fast"), tmp_path)
    differences, within = checks.compare([simulated], [budget["total_na"]], LEAKAGE_TOLERANCE)
    assert within, f"{simulated:.3f} nA in ngspice against the budget of {budget['total_na']:.3f} nA"
    assert not checks.compare([simulated], [2.0 * budget["total_na"]], LEAKAGE_TOLERANCE)[1]
    assert {row["name"] for row in budget["devices"] if row["i_na"] > 0} == {"MINVN", "MYL"}
