import math

import pytest

from rovsar.checks import stress
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
MACRO = (ROOT / "tests" / "cases" / "stress_macro.spice").read_text()
TOP = "XDUT VINP VINN VDDA 0 PD SAMPLE sar10\n"
VDD = 1.2
LIMIT_V = 1.32                      # block_bootstrap_vmax_v
GATE_TOLERANCE_PCT = 10.0           # the check_ row on gate_peak_error_pct


def held():
    return stress.held_devices(MACRO, TOP)


def plan():
    return stress.schedule(380.0, 350.0, 30.0)


def figures(value=1.0):
    """A figure for every name that the deck of the made-up macro prints, DONE inside each conversion."""
    layout = plan()
    _, names = stress.measures(held(), layout, VDD)
    values = {name: value for name in names}
    values.update(done_1=(layout.first_end - 20) * 1e-9, done_2=(layout.sleep - 20) * 1e-9,
                  done_3=(layout.stop - 20) * 1e-9, rail_0=1e-4, rail_1=-2e-4)
    return values


def record(corner="tt"):
    return {"bootstrap": {"cb": {"c_ff": {corner: 150.0}},
                          "boost": {corner: {"cg_ff": 15.0, "gate_v": {"constant": 1.1, "per_vin": 0.94}}},
                          "wake": {"t_wake_ns": 28.0, "pd_discharge_to_tenth_ns": 7.0},
                          "timing": {"t_track_ns": 250.0}},
            "powerdown": {"empty": {"empty_ns": 10.5}},
            "logic": {"hold_gap_ns": 1.2},
            "comparator": {"delay_worst_ns": {corner: 2.0}}}


# NETLIST
def test_every_mos_of_the_held_cells_is_read():
    names = sorted(device["name"] for device in held()["devices"])
    assert names == ["xpd_mclamp", "xpd_mheader", "xswn_mgcs", "xswn_mgds", "xswn_ms", "xswp_mgcs", "xswp_mgds",
                     "xswp_ms"]


def test_terminals_follow_the_hierarchy():
    found = held()
    switch = next(device for device in found["devices"] if device["name"] == "xswp_ms")
    assert (switch["drain"], switch["gate"], switch["source"], switch["bulk"]) == \
        ("v(xdut.topp)", "v(xdut.xswp.g)", "v(vinp)", "0")
    clamp = next(device for device in found["devices"] if device["name"] == "xswn_mgcs")
    assert (clamp["gate"], clamp["source"]) == ("v(vdda)", "v(xdut.xswn.xs)")
    assert found["rail"] == "v(xdut.vsw)"
    assert [switch["name"] for switch in found["switches"]] == ["xswp_ms", "xswn_ms"]
    assert found["capacitors"][1] == {"instance": "xswn", "plus": "v(xdut.xswn.p)", "minus": "v(xdut.xswn.q)"}


@pytest.mark.parametrize("old, new, message", [
    ("XMGDS XS SB VSSA VSSA sg13_lv_nmos", "XMGDS XS SB VSSA VSSA sg13_hv_nmos", "neither an lv MOS"),
    ("XMGDS XS SB VSSA VSSA", "XMGDS XS SB VSSA", "3 nodes for the 4 ports"),
    ("XSWN VINN TOPN SAMPLE PD VSW VDDA VSSA bootstrap", "XSWN VINN TOPN SAMPLE PD VSW VDDA bootstrap",
     "6 nodes for the 7 ports"),
    ("XPD PD VSW VDDA VSSA powerdown", "", "no instance of powerdown"),
    (".ends sar10", "", "has no .ends"),
    ("XCB P Q cap_cmim w=10u l=10u", "", "no boost capacitor"),
    ("XMS TOP G VIN VSSA", "XMSW TOP G VIN VSSA", "no sampling switch"),
    (".subckt other A B", ".subckt", "unparsed"),
    ("* stress_macro", "+ stress_macro", "follows nothing"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in MACRO
    with pytest.raises(stress.StressError, match=message):
        stress.held_devices(MACRO.replace(old, new), TOP)


def test_a_missing_cell_or_another_top_fails():
    with pytest.raises(stress.StressError, match="no subcircuit bootstrap"):
        stress.held_devices(MACRO.replace(".subckt bootstrap", ".subckt bootstrap2"), TOP)
    with pytest.raises(stress.StressError, match="not sar10"):
        stress.held_devices(MACRO, TOP.replace("sar10", "other"))


# SCHEDULE AND DECK
def test_the_inputs_swap_while_the_switches_are_off():
    layout = plan()
    first, second = layout.inputs()
    assert layout.start == layout.wake - layout.sleep == 30.0
    assert layout.start < layout.first_end == first
    assert first + stress.SLEW_NS < layout.second < layout.sleep
    assert layout.sleep < second < second + stress.SLEW_NS < layout.wake < layout.stop
    assert layout.tracks_at_vref() == {"vinp": [(layout.second, layout.sleep)],
                                       "vinn": [(layout.start, layout.first_end), (layout.wake, layout.stop)]}


@pytest.mark.parametrize("times", [(0.0, 350.0, 30.0), (380.0, -1.0, 30.0), (380.0, 350.0, math.nan),
                                   (380.0, "garbled", 30.0)])
def test_a_schedule_needs_positive_times(times):
    with pytest.raises(stress.StressError):
        stress.schedule(*times)


def test_conversion_and_power_down_from_the_record():
    settle = {bit: 1.0 for bit in range(9)}
    from_wake = stress.conversion_ns(record(), SPEC, "tt", settle, wake=True)
    assert from_wake == pytest.approx(28 + 250 + SPEC.logic.t_setup_ns + 10 * 2 * 2.0 + 9 + 1.2 + stress.PAD_NS)
    assert from_wake - stress.conversion_ns(record(), SPEC, "tt", settle, wake=False) == pytest.approx(28)
    assert stress.sleep_ns(record()) == pytest.approx(3 * 10.5)
    slower_cb = record()
    slower_cb["bootstrap"]["wake"]["pd_discharge_to_tenth_ns"] = 12.0
    assert stress.sleep_ns(slower_cb) == pytest.approx(3 * 12.0)


def test_missing_or_garbled_record_fails():
    settle = {bit: 1.0 for bit in range(9)}
    with pytest.raises(stress.StressError, match="comparator.delay_worst_ns.ss_cold"):
        stress.conversion_ns(record(), SPEC, "ss_cold", settle, wake=True)
    with pytest.raises(stress.StressError, match="bits 8 to 0"):
        stress.conversion_ns(record(), SPEC, "tt", {bit: 1.0 for bit in range(8)}, wake=True)
    garbled = record()
    garbled["powerdown"]["empty"]["empty_ns"] = "garbled"
    with pytest.raises(stress.StressError, match="powerdown.empty.empty_ns"):
        stress.sleep_ns(garbled)


def test_the_deck_holds_every_terminal_and_a_short_step():
    found = held()
    text, names = stress.deck("header.spice", "cells.spice", "bridge.spice", [TOP], found, plan(), VDD)
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert tran.split()[1] == tran.split()[4] == "0.1n"
    assert ".ic v(xdut.topp)=0 v(xdut.topn)=0" in text
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    for device in found["devices"]:
        assert {device[terminal] for terminal in stress.TERMINALS} - {"0"} <= set(saved)
    printed = " ".join(line for line in text.splitlines() if line.startswith("print "))
    assert all(name in printed.split() for name in names)


# READING A RUN
def test_a_run_gives_the_worst_device():
    values = figures()
    values["vds_xswn_mgds"] = 1.7
    values["vgs_xswp_mgcs"] = 1.5
    found = stress.result(values, held(), plan(), VDD)
    assert found["vmax_v"] == 1.7
    assert (found["worst"]["name"], found["worst"]["pair"]) == ("xswn_mgds", "ds")


def test_a_device_just_past_the_limit_sets_the_figure():
    values = figures()
    values["vgd_xpd_mclamp"] = LIMIT_V + 1e-4
    found = stress.result(values, held(), plan(), VDD)
    assert found["vmax_v"] > LIMIT_V
    assert found["worst"]["name"] == "xpd_mclamp"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_unequal_devices_in_both_orders(order):
    devices = [{"name": "a"}, {"name": "b"}][::order]
    values = {"vgs_a": 1.0, "vgd_a": 1.4, "vds_a": 1.1, "vgs_b": 1.3, "vgd_b": 0.2, "vds_b": 1.35}
    rows, worst = stress.device_rows(values, devices)
    assert (worst["name"], worst["vmax"], worst["pair"]) == ("a", 1.4, "gd")
    assert {row["name"]: row["pair"] for row in rows} == {"a": "gd", "b": "ds"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_gate_to_bulk_and_peak_in_both_orders(order):
    values = figures()
    values["vgb_xswp_ms"], values["vgb_xswn_ms"] = (2.4, 2.5)[::order]
    values["gate_xswn_ms_0"], values["gate_xswn_ms_1"] = (2.3, 2.45)[::order]
    found = stress.result(values, held(), plan(), VDD)
    assert found["gate_bulk_v"] == 2.5
    assert found["switches"]["xswn_ms"]["gate_peak_v"] == 2.45


def test_power_down_state_takes_the_fuller_capacitor_and_rail_of_both_wakes():
    values = figures()
    values.update(cb_xswp_0=0.01, cb_xswn_0=0.0, cb_xswp_1=0.0, cb_xswn_1=-0.03)
    found = stress.result(values, held(), plan(), VDD)
    assert (found["cb_at_wake_v"], found["rail_at_wake_v"]) == (0.03, 2e-4)


@pytest.mark.parametrize("name", ["vgd_xswp_ms", "vgb_xswn_ms", "gate_xswn_ms_1", "done_3", "rail_1", "cb_xswn_0"])
def test_a_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(stress.StressError, match=f"printed no {name}"):
        stress.result(values, held(), plan(), VDD)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2", None])
def test_a_garbled_figure_fails(value):
    values = figures()
    values["vds_xpd_mheader"] = value
    with pytest.raises(stress.StressError, match="not a finite number"):
        stress.result(values, held(), plan(), VDD)


@pytest.mark.parametrize("index, end", [(1, "first_end"), (2, "sleep"), (3, "stop")])
def test_a_done_past_its_conversion_voids_the_run(index, end):
    layout = plan()
    values = figures()
    values[f"done_{index}"] = (getattr(layout, end) - 0.001) * 1e-9
    stress.result(values, held(), layout, VDD)
    values[f"done_{index}"] = (getattr(layout, end) + 0.001) * 1e-9
    with pytest.raises(stress.StressError, match=f"DONE {index} at"):
        stress.result(values, held(), layout, VDD)


def test_a_done_of_the_previous_conversion_voids_the_run():
    layout = plan()
    values = figures()
    values["done_2"] = (layout.first_end - 1) * 1e-9
    with pytest.raises(stress.StressError, match="DONE 2 at"):
        stress.result(values, held(), layout, VDD)


# HAND COMPARISON
def test_hand_gate_from_the_record():
    hand, line = stress.gate_hand_v(record(), "tt", VDD, VDD)
    assert hand == pytest.approx(VDD + VDD * 150 / 165)
    assert line == pytest.approx(1.1 + 0.94 * VDD)


@pytest.mark.parametrize("path", [("bootstrap", "cb"), ("bootstrap", "boost")])
def test_hand_gate_without_its_record_fails(path):
    broken = record()
    del broken[path[0]][path[1]]
    with pytest.raises(stress.StressError, match="missing in the sizing record"):
        stress.gate_hand_v(broken, "tt", VDD, VDD)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_boost_off_by_two_misses_the_tolerance(factor):
    hand, _ = stress.gate_hand_v(record(), "tt", VDD, VDD)
    peak = VDD + factor * (hand - VDD)
    assert stress.worst_error_pct({"xswp_ms": peak}, hand) > GATE_TOLERANCE_PCT


@pytest.mark.parametrize("order", [1, -1])
def test_the_peak_furthest_from_the_hand_figure_in_both_orders(order):
    peaks = dict(list({"xswp_ms": 2.2, "xswn_ms": 2.45}.items())[::order])
    assert stress.worst_error_pct(peaks, 2.3) == pytest.approx(100 * 0.15 / 2.3)
    assert stress.worst_error_pct({"xswp_ms": 2.3 * 1.1001}, 2.3) > GATE_TOLERANCE_PCT
    assert stress.worst_error_pct({"xswp_ms": 2.3 * 1.0999}, 2.3) < GATE_TOLERANCE_PCT


@pytest.mark.parametrize("peaks", [{}, {"xswp_ms": math.nan}, {"xswp_ms": "garbled"}])
def test_a_missing_or_garbled_peak_fails(peaks):
    with pytest.raises(stress.StressError):
        stress.worst_error_pct(peaks, 2.3)
