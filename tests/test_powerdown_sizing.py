import json
import math
import re

import numpy as np
import pytest

from rovsar import netlist
from rovsar.sizing import budget
from rovsar.sizing import comparator as comparator_sizing
from rovsar.sizing import powerdown as sizing
from rovsar.sizing.bootstrap import wake_with_rail
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
CORNERS = [corner.name for corner in SPEC.corners]
FAST = SPEC.corner("fast")
EXACT = 1e-9                    # hand calculations, relative
FILTER_TOLERANCE = 1e-3         # the discrete rail filter against the closed form of an RC


class Linear:
    """A made-up device whose currents and capacitances scale with width, for hand calculations."""

    def __init__(self, current_a_per_um=1e-4, ohm_um=1e3, l_um=0.13, vth_v=0.4):
        self.current, self.ohm_um, self.l_um = current_a_per_um, ohm_um, l_um
        self.widths = (type("Facts", (), {"vth0_v": vth_v})(),)

    def current_a(self, w_um, vgs_v, vds_v, vsb_v=0.0):
        return w_um * self.current * np.ones_like(np.asarray(vds_v, dtype=float))

    def idsat_a(self, w_um, vgs_v):
        return w_um * self.current

    def ron_ohm(self, w_um, vgs_v, vsb_v=0.0):
        return self.ohm_um / w_um

    def cgate_on_ff(self, w_um):
        return 2.0 * w_um

    def cgate_off_ff(self, w_um):
        return 1.0 * w_um

    def cjunction_ff(self, w_um):
        return 0.5 * w_um

    def ioff_a(self, w_um):
        return 1e-10 * w_um


# HEADER LENGTH
def test_header_length_takes_the_least_leakage_per_conductance():
    leakage = [(0.13, 4e-9), (0.5, 3e-10), (2.0, 1e-10)]
    conductance = [(0.13, 4e-4), (0.5, 1.3e-4), (2.0, 3.5e-5)]
    chosen, rows = sizing.header_length(leakage, conductance)
    assert chosen == 0.5
    assert math.isclose(rows[1]["ioff_per_g_v"], 3e-10 / 1.3e-4, rel_tol=EXACT)
    assert sizing.header_length(leakage[::-1], conductance[::-1])[0] == 0.5
    # the longest device leaks least per um, yet it needs more width than it saves
    assert min(leakage, key=lambda point: point[1])[0] == 2.0


def test_header_length_just_past_the_crossing():
    conductance = [(0.4, 1.0e-4), (0.5, 1.0e-4)]
    assert sizing.header_length([(0.4, 1.0e-10), (0.5, 1.0001e-10)], conductance)[0] == 0.4
    assert sizing.header_length([(0.4, 1.0001e-10), (0.5, 1.0e-10)], conductance)[0] == 0.5


@pytest.mark.parametrize("leakage, conductance, message", [
    ([(0.13, 4e-9)], [(0.5, 1e-4)], "no off-current at L = 0.5"),
    ([(0.5, -1e-10)], [(0.5, 1e-4)], "off-current"),
    ([(0.5, 1e-10)], [(0.5, math.nan)], "conductance"),
    ([(0.5, 1e-10)], [], "empty"),
])
def test_header_length_refuses_missing_or_garbled_curves(leakage, conductance, message):
    with pytest.raises(sizing.PowerdownError, match=message):
        sizing.header_length(leakage, conductance)


# FINGERS
def test_no_finger_is_wider_than_the_limit():
    assert sizing.fingers(sizing.FINGER_MAX_UM) == 1
    assert sizing.fingers(sizing.FINGER_MAX_UM + 0.01) == 2
    assert sizing.fingers(0.15) == 1
    assert sizing.fingers(35.0) == 5


def test_fingered_device_is_the_sum_of_its_fingers():
    device = sizing.Fingered(Linear())
    assert math.isclose(device.idsat_a(35.0, 1.0), 35.0 * 1e-4, rel_tol=EXACT)
    assert math.isclose(device.ron_ohm(35.0, 1.0), 1e3 / 35.0, rel_tol=EXACT)
    assert math.isclose(device.cgate_on_ff(35.0), 70.0, rel_tol=EXACT)


# RISE AND EMPTYING
class Threshold(Linear):
    """Conducts only beyond 0.4 V of gate drive."""

    def current_a(self, w_um, vgs_v, vds_v, vsb_v=0.0):
        return w_um * self.current * float(vgs_v > 0.4) * np.ones_like(np.asarray(vds_v, dtype=float))


EDGE_TOLERANCE = 0.03           # the edge integration against a constant current into a constant capacitance


def _switch(gate_ohm=1e3, current_a_per_um=1e-4):
    return {"header": Threshold(current_a_per_um), "clamp": Threshold(current_a_per_um), "header_w_um": 1.0,
            "clamp_w_um": 1.0, "overlap_ff": 0.0, "header_vth_v": 0.4, "clamp_vth_v": 0.4, "gate_ohm": gate_ohm,
            "gate_line_ff": 0.0}


def test_edges_of_a_constant_current_into_a_constant_capacitance():
    vdd = 1.08
    loads = lambda voltage: 100.0
    # the rail carries its loads, the header junction and the clamp's junction and half its gate
    rail_ff = 100.0 + 0.5 + 0.5 + 0.5
    rise, peak = sizing.switch_edge(_switch(), vdd, loads, True)
    assert rise == pytest.approx(rail_ff * 1e-15 * sizing.RISE_TO * vdd / 1e-4 * 1e9, rel=EDGE_TOLERANCE)
    assert peak == pytest.approx(1e-4, rel=1e-6)
    # emptying: the header still feeds the rail while its gate rises, so the clamp needs twice the current
    empty, _ = sizing.switch_edge(_switch(), vdd, loads, False)
    assert empty > 0
    doubled, _ = sizing.switch_edge(_switch(current_a_per_um=2e-4), vdd, loads, True)
    assert not doubled == pytest.approx(rise, rel=0.15)


def test_gate_resistor_slows_the_rise():
    vdd = 1.08
    loads = lambda voltage: 100.0
    quick, _ = sizing.switch_edge(_switch(), vdd, loads, True)
    slow, _ = sizing.switch_edge(_switch(gate_ohm=1e7), vdd, loads, True)
    assert slow > 2.0 * quick


def test_a_rail_that_never_rises_fails():
    with pytest.raises(sizing.PowerdownError, match="does not cross"):
        sizing.switch_edge(_switch(current_a_per_um=0.0), 1.08, lambda voltage: 100.0, True)


def test_drain_capacitance_grows_into_triode():
    device = Linear()
    assert sizing.drain_ff(device, 1.0, 1.0, 0.8, 0.4) == pytest.approx(0.5 + 0.5, rel=EXACT)
    assert sizing.drain_ff(device, 1.0, 1.0, 0.0, 0.4) == pytest.approx(0.5 + 1.0, rel=EXACT)
    assert sizing.drain_ff(device, 1.0, 1.0, 0.3, 0.4) == pytest.approx(0.5 + 0.5 + 0.5 * 0.5, rel=EXACT)


# RAIL LOAD FROM A RAMP
def _ramp_file(path, c_ff, rising=True, points=200):
    time = np.linspace(0.0, 2e-9, points)
    voltage = np.clip((time - 0.5e-9) / 1e-9, 0.0, 1.0) * 1.08
    if not rising:
        voltage = 1.08 - voltage
    current = -c_ff * 1e-15 * np.gradient(voltage, time)
    np.savetxt(path, np.column_stack((time, voltage, current)))
    return path


@pytest.mark.parametrize("rising", [True, False])
def test_load_curve_of_a_linear_capacitor(tmp_path, rising):
    curve = sizing.load_curve(_ramp_file(tmp_path / "load.txt", 80.0, rising), rising)
    slope = sizing.load_ff(curve)
    assert np.allclose(slope(np.array([0.2, 0.5, 0.9])), 80.0, rtol=0.02)


def test_load_curve_refuses_a_flat_or_garbled_file(tmp_path):
    flat = tmp_path / "flat.txt"
    np.savetxt(flat, np.column_stack((np.linspace(0, 1e-9, 50), np.zeros(50), np.zeros(50))))
    with pytest.raises(sizing.PowerdownError, match="does not ramp"):
        sizing.load_curve(flat, True)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0\n1e-9 nan 0\n")
    with pytest.raises(sizing.PowerdownError):
        sizing.load_curve(garbled, True)
    with pytest.raises(sizing.PowerdownError, match="no rail load wave"):
        sizing.load_curve(tmp_path / "missing.txt", True)


# RAIL DROP
def test_conversion_timing_by_hand():
    edges = sizing.conversion_timing([2.0, 3.0, 1.0], [5.0, 4.0])
    start = sizing.FIRST_DECISION_NS
    delay = sizing.LOGIC_DELAY_NS
    first_end = start + 2.0 + delay
    second_start = first_end + 5.0
    assert edges[0] == pytest.approx((start, first_end))
    assert edges[1] == pytest.approx((second_start, second_start + 3.0 + delay))
    assert edges[2][0] == pytest.approx(edges[1][1] + 4.0)


@pytest.mark.parametrize("delays, settle, message", [
    ([2.0, 3.0], [5.0, 4.0], "need 1 settling waits"),
    ([2.0, math.nan], [5.0], "not a positive time"),
    ([2.0, 0.0], [5.0], "not a positive time"),
])
def test_conversion_timing_refuses_garbled_inputs(delays, settle, message):
    with pytest.raises(sizing.PowerdownError, match=message):
        sizing.conversion_timing(delays, settle)


def _no_boost(ohm=1e12):
    return {"count": 2, "c_ff": 1e-3, "ohm": ohm, "droop_v": 0.0, "mchg_w_um": 0.15}


def test_drop_of_a_current_step_is_the_rc_response():
    time = np.arange(4000) * 5e-12
    current = np.full_like(time, 1e-4)
    ohm, c_ff = 200.0, 300.0
    drop = sizing.drop_wave_v(time, current, ohm, c_ff, _no_boost())
    tau = ohm * c_ff * 1e-15
    expected = 1e-4 * ohm * -np.expm1(-time / tau)
    assert np.allclose(drop, expected, rtol=FILTER_TOLERANCE, atol=1e-7)
    doubled = sizing.drop_wave_v(time, 2.0 * current, ohm, c_ff, _no_boost())
    assert not np.allclose(doubled, expected, rtol=0.15)


def test_boost_capacitors_recharge_from_the_rail():
    time = np.arange(20000) * 5e-12
    cb = {"count": 2, "c_ff": 300.0, "ohm": 2000.0, "droop_v": 0.15, "mchg_w_um": 0.15}
    drop = sizing.drop_wave_v(time, np.zeros_like(time), 100.0, 100.0, cb)
    assert drop[0] == pytest.approx(0.0, abs=1e-12)
    assert drop.max() > 0 and drop[-1] < 1e-3 * drop.max()
    # the charge that the header delivers is the charge that the boost capacitors lacked
    delivered_fc = np.sum(drop / 100.0) * 5e-12 * 1e15
    assert delivered_fc == pytest.approx(300.0 * 0.15, rel=0.01)


def test_drop_refuses_a_rail_without_capacitance():
    time = np.arange(10) * 5e-12
    with pytest.raises(sizing.PowerdownError, match="positive"):
        sizing.drop_wave_v(time, np.zeros(10), 100.0, 0.0, _no_boost())


def test_decision_drops_skip_the_reset_spikes():
    time = np.arange(0, 20e-9, 5e-12)
    drop = np.zeros_like(time)
    drop[(time > 3e-9) & (time < 3.1e-9)] = 0.5                   # a reset spike between decisions
    drop[(time > 1.5e-9) & (time < 1.6e-9)] = 0.02
    drop[(time > 6.5e-9) & (time < 6.6e-9)] = 0.03
    drops = sizing.decision_drops_v(time, drop, [(1.0, 2.0), (6.0, 7.0)])
    assert drops == pytest.approx([0.02, 0.03])
    assert sizing.decision_drops_v(time, drop, [(6.0, 7.0), (1.0, 2.0)]) == pytest.approx([0.03, 0.02])
    with pytest.raises(sizing.PowerdownError, match="outside"):
        sizing.decision_drops_v(time, drop, [(30.0, 31.0)])


def test_read_wave_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack((np.arange(20) * 5e-12, np.full(20, -1e-4))))
    time, current = sizing.read_wave(good)
    assert current[0] == pytest.approx(1e-4)
    uneven = tmp_path / "uneven.txt"
    np.savetxt(uneven, np.column_stack((np.arange(20) ** 2 * 5e-12, np.zeros(20))))
    with pytest.raises(sizing.PowerdownError, match="not uniform"):
        sizing.read_wave(uneven)
    with pytest.raises(sizing.PowerdownError, match="no supply current wave"):
        sizing.read_wave(tmp_path / "missing.txt")


# CAPACITANCE THAT HOLDS STILL WHILE THE COMPARATOR DECIDES
def test_still_load_counts_only_nets_that_hold_still():
    facts = {"nmos": Linear(), "pmos": Linear()}
    rows = [("bootstrap", "MLS", "nmos", "VSW", "G", "XS", "VSSA", 1.0, 0.13),
            ("comparator", "MTAIL", "pmos", "CS", "CKB", "VDDS", "VDDS", 1.0, 0.13),
            ("bootstrap", "MCHG", "pmos", "P", "GF", "VSW", "P", 1.0, 0.13)]
    out = {row["name"]: row["c_ff"] for row in sizing.still_load_ff(rows, facts)}
    # MLS: drain junction to VSSA and half its off gate capacitance to G, which is clamped in hold
    assert out["MLS"] == pytest.approx(0.5 + 0.5 * 1.0)
    # MTAIL sits between the rail and nodes that move, and MCHG's well is the boost capacitor itself
    assert "MTAIL" not in out
    assert out["MCHG"] == pytest.approx(0.5 * 2.0)


def test_decide_load_follows_the_measured_header():
    clamp = Linear()
    base = sizing.decide_load_ff(1.2, clamp, 10.0, 1.0)
    assert sizing.decide_load_ff(1.2, clamp, 20.0, 1.0) - base == pytest.approx(12.0)
    assert sizing.decide_load_ff(2.4, clamp, 10.0, 1.0) - base == pytest.approx(12.0)
    for garbled in (0.0, -1.0, float("nan")):
        with pytest.raises(sizing.PowerdownError):
            sizing.decide_load_ff(garbled, clamp, 10.0, 1.0)


def test_header_ac_deck_floats_the_gate():
    deck = sizing.header_ac_deck(SPEC.corner("fast"), 0.5)
    assert deck.startswith("* header drain capacitance, ff_hot")
    for line in ("LG PD G 1", "IAC 0 D DC 0 AC 1", "ng=10", "ac lin 1 1e+10 1e+10"):
        assert line in deck


def test_every_comparator_net_is_named_moving_or_rail():
    # a net missing from both would count as a still load on the rail
    nets = {net for _, _, drain, gate, source, bulk, _ in comparator_sizing.TOPOLOGY for net in (drain, gate, source, bulk)}
    unnamed = nets - sizing.MOVING["comparator"] - sizing.RAIL["comparator"] - {"VSSA", "INP", "INN"}
    assert not unnamed


# POWER-DOWN RAIL
def test_pd_rail_voltage():
    assert sizing.pd_rail_v(9e-9, 3000.0) == pytest.approx(27e-6)
    for current, ohm in ((0.0, 3000.0), (9e-9, math.inf), (math.nan, 1.0)):
        with pytest.raises(sizing.PowerdownError):
            sizing.pd_rail_v(current, ohm)


def test_least_on_grid_just_past_the_limit():
    assert sizing.least_on_grid(lambda w: w >= 3.0, 0.15, 100.0, 0.1, "x") == pytest.approx(3.0)
    assert sizing.least_on_grid(lambda w: w >= 3.01, 0.15, 100.0, 0.1, "x") == pytest.approx(3.1)
    assert sizing.least_on_grid(lambda w: True, 0.15, 100.0, 0.1, "x") == pytest.approx(0.2)
    with pytest.raises(sizing.PowerdownError, match="not met up to 100"):
        sizing.least_on_grid(lambda w: w > 100.0, 0.15, 100.0, 0.1, "x")


# WAKE
def test_wake_takes_the_predicted_rise():
    wake = {"precharge_ns": 10.07, "rail_rise_ns": 300.0, "t_wake_ns": 321}
    updated = wake_with_rail(SPEC, wake, 0.14, "powerdown.rise.rise_ns")
    assert updated["t_wake_ns"] == math.ceil(0.14 + SPEC.wake.precharge_margin * 10.07) == 21
    assert updated["rail_rise_budget_ns"] == SPEC.wake.rail_rise_ns
    assert wake_with_rail(SPEC, wake, SPEC.wake.rail_rise_ns, "x")["t_wake_ns"] == 321
    with pytest.raises(ValueError, match="over its budget"):
        wake_with_rail(SPEC, wake, SPEC.wake.rail_rise_ns + 0.001, "x")
    for bad in (0.0, -1.0, math.nan, "0.14"):
        with pytest.raises(ValueError, match="not a positive time"):
            wake_with_rail(SPEC, wake, bad, "x")


# MACRO LEAKAGE BUDGET
def _leakage(corner, *currents):
    return {"corner": corner, "devices": [{"name": f"D{index}", "i_na": value} for index, value in enumerate(currents)]}


def test_macro_leakage_sums_every_block_by_its_count():
    fast = FAST.name
    result = budget.powerdown_leakage(SPEC, {"leakage": _leakage(fast, 1.0, 2.0)}, {"leakage": _leakage(fast, 0.5)},
                                      {"leakage": _leakage(fast, 10.0, 0.0)})
    totals = {row["block"]: row["total_na"] for row in result["blocks"]}
    assert totals == {"drivers": 6.0, "bootstrap": 1.0, "comparator": 0.0, "powerdown": 10.0}
    assert result["total_na"] == pytest.approx(17.0)
    assert sum(row["share"] for row in result["blocks"]) == pytest.approx(1.0)
    assert "zero" in result["blocks"][2]["note"]


def test_macro_leakage_just_past_the_limit():
    fast = FAST.name
    limit = SPEC.limits.powerdown_current_max_na
    empty = {"leakage": _leakage(fast, 0.0)}
    at_limit = budget.powerdown_leakage(SPEC, empty, empty, {"leakage": _leakage(fast, limit)})
    assert at_limit["margin_na"] == pytest.approx(0.0)
    with pytest.raises(budget.BudgetError, match="exceeds the limit"):
        budget.powerdown_leakage(SPEC, empty, empty, {"leakage": _leakage(fast, limit + 0.001)})


@pytest.mark.parametrize("block, message", [
    ({"leakage": _leakage("tt", 1.0)}, "not ff_hot"),
    ({"leakage": _leakage("ff_hot", -1.0)}, "at least zero"),
    ({"leakage": _leakage("ff_hot", math.nan)}, "at least zero"),
    ({"leakage": {"corner": "ff_hot"}}, "lacks"),
    ({}, "lacks"),
])
def test_macro_leakage_refuses_garbled_blocks(block, message):
    fast = FAST.name
    good = {"leakage": _leakage(fast, 1.0)}
    with pytest.raises(budget.BudgetError, match=message):
        budget.powerdown_leakage(SPEC, good, good, block)


# NETLIST
def _record(count=0):
    return {"ports": sizing.PORTS, "decap": {"count": count, "w_um": 20.0, "l_um": 20.0},
            "gate_resistor": {"from": "PD", "to": "PDH", "w_um": 0.5, "l_um": 9.4},
            "devices": [dict(zip(("name", "type", "drain", "gate", "source", "bulk"), sizing.HEADER), w_um=35.0,
                             l_um=0.5, ng=5),
                        dict(zip(("name", "type", "drain", "gate", "source", "bulk"), sizing.CLAMP), w_um=0.15,
                             l_um=0.13, ng=1)]}


@pytest.mark.parametrize("count", [0, 3])
def test_netlist_holds_lv_devices_and_kit_capacitors_only(count):
    text = netlist.render("powerdown", powerdown=_record(count))
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt powerdown PD VSW VDDA VSSA" and lines[-1] == ".ends powerdown"
    body = lines[1:-1]
    assert all(line.startswith("X") for line in body)
    assert not re.search(r"(?<![\w])m=", text)
    assert "XRGATE PD PDH VSSA rhigh w=0.5u l=9.4u" in body
    assert "XMHEADER VSW PDH VDDA VDDA sg13_lv_pmos w=35.0u l=0.5u ng=5" in body
    assert "XMCLAMP VSW PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1" in body
    assert sum(line.split()[3] == "cap_cmim" for line in body if len(line.split()) > 3) == count
    assert text.splitlines()[0].startswith("* powerdown:") and "generated by rovsar" in text.splitlines()[0]


# THE SIZING RECORD
@pytest.fixture(scope="module")
def record(built):
    return built[1]


def test_record_sizes_and_figures(record):
    power = record["powerdown"]
    header, clamp = power["devices"]
    curve = power["header_length"]["curve"]
    assert header["l_um"] == min(curve, key=lambda row: row["ioff_per_g_v"])["l_um"] > 0.13
    assert header["ng"] == sizing.fingers(header["w_um"]) and header["w_um"] / header["ng"] <= sizing.FINGER_MAX_UM
    assert clamp["l_um"] == record["devices"]["lengths_um"]["nmos"]
    for name in CORNERS:
        assert power["drop"][name]["drop_v"] <= SPEC.powerdown.rail_drop_max_v
        assert power["pd_rail"][name]["rail_v"] > 0
    assert power["rise"]["rise_ns"] <= SPEC.wake.rail_rise_ns
    assert power["rise"]["rise_at_budget_load_ns"] <= SPEC.wake.rail_rise_ns
    assert power["empty"]["empty_ns"] <= SPEC.powerdown.empty_max_ns
    assert power["leakage"]["total_na"] <= SPEC.powerdown.header_leakage_max_na
    assert power["decap"]["count"] > 0 or power["decap"]["set_by"].startswith("none")


def test_record_wake_uses_the_predicted_rise(record):
    wake = record["bootstrap"]["wake"]
    rise = record["powerdown"]["rise"]["rise_ns"]
    assert wake["rail_rise_ns"] == rise and wake["rail_rise_budget_ns"] == SPEC.wake.rail_rise_ns
    assert wake["t_wake_ns"] == math.ceil(rise + SPEC.wake.precharge_margin * wake["precharge_ns"])
    assert wake["t_wake_ns"] < SPEC.wake.rail_rise_ns


def test_record_macro_leakage(record):
    leakage = record["budget"]["powerdown_leakage"]
    blocks = {row["block"]: row for row in leakage["blocks"]}
    assert blocks["drivers"]["total_na"] == pytest.approx(2 * record["drivers"]["leakage"]["total_na"])
    assert blocks["bootstrap"]["total_na"] == pytest.approx(2 * record["bootstrap"]["leakage"]["total_na"])
    assert blocks["powerdown"]["total_na"] == pytest.approx(record["powerdown"]["leakage"]["total_na"])
    assert blocks["comparator"]["total_na"] == 0.0
    assert leakage["total_na"] <= SPEC.limits.powerdown_current_max_na
    json.dumps(leakage)
