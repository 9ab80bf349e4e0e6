import copy
import math
import re
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest

from rovsar import kit
from rovsar.sizing import bootstrap as sizing
from rovsar.sizing.cdac import size_cdac, smallest_mim_candidate
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
CORNERS = [corner.name for corner in SPEC.corners]
FAST = SPEC.corner("fast")
BOOST_LIMIT_V = FAST.vdda_v - SPEC.bootstrap.stress_margin_v
TRACK_LIMIT_NS = SPEC.bootstrap.t_track_ns / SPEC.bootstrap.track_margin
EXACT = 1e-12                   # hand calculations, relative
RECORD_TOLERANCE = 1e-6         # record figures against the same function on our own device facts
BODY_RISE_MIN = 1.2             # Ron at VIN = VDDA over Ron at VIN = 0, boost held
ELMORE_TOLERANCE = 1e-3         # rise resistor delay against the tau asked for
RISE_STEP = 1.2                 # the least rise time divided by this must overstress
FLAT_SFDR_MIN_DB = 200.0
SFDR_TOLERANCE_DB = 0.05        # against the third and fifth harmonic worked out by hand
SEARCH_TRIALS = 15
SEARCH_SEED = 3                 # its first 15 trials hold a feasible design, those of seed 1 do not
OTHER_SEED = 4
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim")


@pytest.fixture(scope="module")
def devices(sized):
    return sized[1].devices


@pytest.fixture(scope="module")
def cmim():
    return kit.cmim_facts()


@pytest.fixture(scope="module")
def boot(built):
    return built[1]["bootstrap"]


def switch_w_um(boot):
    return next(row["w_um"] for row in boot["devices"] if row["name"] == "MS")


# BOOSTED GATE FROM CHARGE BALANCE
CB_FF = 150.0
C_FF = 12.0
VSW_V = 1.2
INPUTS_V = (0.0, 0.6, 1.2)


def boost_v(loads, vin_v):
    constant, slope = sizing.gate_line(CB_FF, loads, VSW_V)
    return constant + slope * vin_v - vin_v


def test_boost_capacitor_alone():
    assert sizing.gate_line(CB_FF, [], VSW_V) == pytest.approx((VSW_V, 1.0), rel=EXACT)
    for vin in INPUTS_V:
        assert boost_v([], vin) == pytest.approx(VSW_V, rel=EXACT)


@pytest.mark.parametrize("vin", INPUTS_V)
def test_gate_load_empty_in_hold(vin):
    loads = [("G", C_FF, (0, 0), C_FF, (0, 0))]
    assert boost_v(loads, vin) == pytest.approx((CB_FF * VSW_V - C_FF * vin) / (CB_FF + C_FF), rel=EXACT)


@pytest.mark.parametrize("vin", INPUTS_V)
def test_top_plate_load_charged_in_hold(vin):
    loads = [("P", C_FF, (0, 0), C_FF, (0, 0))]
    assert boost_v(loads, vin) == pytest.approx((CB_FF * VSW_V + C_FF * VSW_V - C_FF * vin) / (CB_FF + C_FF),
                                                rel=EXACT)


def test_load_that_follows_the_input():
    # its hold and track charges both carry C VIN, so the line is that of a grounded load
    follows = [("G", C_FF, (1, 0), C_FF, (1, 0))]
    grounded = [("G", C_FF, (0, 0), C_FF, (0, 0))]
    expected = (CB_FF * VSW_V / (CB_FF + C_FF), CB_FF / (CB_FF + C_FF))
    assert sizing.gate_line(CB_FF, follows, VSW_V) == pytest.approx(expected, rel=EXACT)
    assert sizing.gate_line(CB_FF, grounded, VSW_V) == pytest.approx(expected, rel=EXACT)


@pytest.mark.parametrize("c_hold_ff, c_track_ff", [(8.0, 16.0), (16.0, 8.0)])
@pytest.mark.parametrize("vin", INPUTS_V)
def test_unequal_hold_and_track_loads(c_hold_ff, c_track_ff, vin):
    loads = [("G", c_hold_ff, (1, 0), c_track_ff, (1, 0))]
    assert boost_v(loads, vin) == pytest.approx((CB_FF * VSW_V - c_hold_ff * vin) / (CB_FF + c_track_ff), rel=EXACT)


# SWITCH RESISTANCE
@pytest.mark.parametrize("corner", CORNERS)
def test_ron_rises_with_input(devices, boot, corner):
    nmos = devices.facts(corner, "nmos")
    vdd = devices.corners[corner].vdda_v
    ron = [sizing.ron_ohm(nmos, switch_w_um(boot), 0.9 * vdd, vin) for vin in (0.0, vdd / 2, vdd)]
    assert ron[0] < ron[1] < ron[2], ron
    assert ron[2] > BODY_RISE_MIN * ron[0], ron


@pytest.mark.parametrize("corner", CORNERS)
def test_ron_without_body_term_is_flat(devices, boot, corner):
    nmos = devices.facts(corner, "nmos")
    flat = replace(nmos, widths=tuple(replace(facts, gamma_sqrt_v=0.0) for facts in nmos.widths))
    vdd = devices.corners[corner].vdda_v
    ron = [sizing.ron_ohm(flat, switch_w_um(boot), 0.9 * vdd, vin) for vin in (0.0, vdd)]
    assert ron[1] == pytest.approx(ron[0], rel=EXACT)
    assert not ron[1] > BODY_RISE_MIN * ron[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_ron_falls_as_boost_rises(devices, boot, corner):
    nmos = devices.facts(corner, "nmos")
    vdd = devices.corners[corner].vdda_v
    for vin in (0.0, vdd):
        ron = [sizing.ron_ohm(nmos, switch_w_um(boot), factor * vdd, vin) for factor in (0.8, 0.9, 1.0, 1.1)]
        assert all(high > low for high, low in zip(ron, ron[1:])), (vin, ron)


@pytest.mark.parametrize("corner", CORNERS)
def test_record_ron_from_the_device_facts(devices, boot, corner):
    nmos = devices.facts(corner, "nmos")
    for vin, ron in boot["ron_ohm"][corner].items():
        boost = boot["boost"][corner]["boost_v"][vin]
        assert sizing.ron_ohm(nmos, switch_w_um(boot), boost, float(vin)) == pytest.approx(ron, rel=RECORD_TOLERANCE)


# AUXILIARY WIDTHS
@pytest.mark.parametrize("steps", [15, 16, 22, 23, 97, 310, 5000, 9999, 10000])
def test_smallest_width_at_the_limit(steps):
    width = round(steps * sizing.W_GRID_UM, 6)
    assert sizing.smallest_width(lambda w_um: width / w_um, 1.0) == width
    if width < sizing.W_MAX_UM:
        assert sizing.smallest_width(lambda w_um: width / w_um, 1.0 - 1e-9) == round(width + sizing.W_GRID_UM, 6)


def test_smallest_width_is_the_least_on_the_grid(miss):
    widest = (1.0, sizing.W_MIN_UM, sizing.W_MIN_UM)
    for steps in range(15, 501):
        least = round(steps * sizing.W_GRID_UM, 6)
        width = sizing.smallest_width(lambda w_um: least / w_um, 1.0)
        assert width >= least
        widest = max(widest, (width / least, width, least))
    ratio, width, least = widest
    miss("bootstrap_smallest_width_grid", ratio == 1.0,
         f"{width:.2f} um where {least:.2f} um meets the limit, up to {ratio - 1:.1%} wide")


def test_smallest_width_under_100_um():
    assert sizing.smallest_width(lambda w_um: sizing.W_MAX_UM / w_um, 1.0) == sizing.W_MAX_UM
    with pytest.raises(sizing.Unsizable, match="no width under 100 um"):
        sizing.smallest_width(lambda w_um: (sizing.W_MAX_UM + 0.005) / w_um, 1.0)
    with pytest.raises(sizing.Unsizable, match="no width under 100 um"):
        sizing.smallest_width(lambda w_um: 2.0, 1.0)


def test_smallest_width_refuses_a_nan_figure(miss):
    try:
        width = sizing.smallest_width(lambda w_um: math.nan, 1.0)
    except (sizing.Unsizable, ValueError):
        width = None
    miss("bootstrap_smallest_width_nan", width is None, f"{width} um for a NaN figure")


# BOOST CAPACITOR MIM
@pytest.mark.parametrize("cb_ff", [2.2, 50.0, 147.1, 1000.0, 4000.0])
def test_cb_side_is_the_least_square(cmim, cb_ff):
    side = sizing.cb_side_um(cmim, cb_ff)
    smaller = round(side - cmim.grid_um, 9)
    assert round(side / cmim.grid_um, 6).is_integer()
    assert cmim.capacitance_ff(side, side) >= cb_ff
    assert cmim.capacitance_ff(smaller, smaller) < cb_ff


@pytest.mark.parametrize("side_um", [1.5, 9.85, 40.0])
def test_cb_side_at_the_limit(cmim, side_um):
    exact = cmim.capacitance_ff(side_um, side_um)
    assert sizing.cb_side_um(cmim, exact) == side_um
    assert sizing.cb_side_um(cmim, exact * (1 + 1e-7)) == round(side_um + cmim.grid_um, 9)


@pytest.mark.parametrize("cb_ff", [1e-3, 1.0, 2.0])
def test_tiny_cb_gives_the_smallest_mim(cmim, cb_ff):
    assert sizing.cb_side_um(cmim, cb_ff) == smallest_mim_candidate(cmim)["w_um"]


def test_smallest_cb_meets_the_mim_area_rule(cmim, miss):
    side = sizing.cb_side_um(cmim, 1.0)
    miss("bootstrap_cb_min_area", side * side >= cmim.min_area_um2,
         f"{side} um square, {side * side:.4f} um2 against Mim.f {cmim.min_area_um2} um2")


def test_cb_side_refuses_a_garbled_target(cmim, miss):
    with pytest.raises(ValueError):
        sizing.cb_side_um(cmim, math.nan)
    try:
        side = sizing.cb_side_um(cmim, -1e-3)
    except ValueError:
        side = None
    miss("bootstrap_cb_negative_target", side is None, f"{side} um for -0.001 fF")


# GATE RISE
def elmore_ns(rhigh, c_fixed_ff, l_um):
    return rhigh.resistance_ohm(l_um) * (c_fixed_ff + 0.5 * rhigh.c_ff_per_um * l_um) * 1e-6


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("c_fixed_ff, tau_ns", [(7.0, 0.5), (3.0, 0.05), (20.0, 2.0)])
def test_rise_resistor_elmore(devices, corner, c_fixed_ff, tau_ns):
    rhigh = devices.rhigh[corner]
    length = sizing._rise_resistor(rhigh, c_fixed_ff, tau_ns)
    assert abs(elmore_ns(rhigh, c_fixed_ff, length) / tau_ns - 1.0) <= ELMORE_TOLERANCE
    assert abs(elmore_ns(rhigh, c_fixed_ff, 2.0 * length) / tau_ns - 1.0) > ELMORE_TOLERANCE
    assert abs(elmore_ns(rhigh, 2.0 * c_fixed_ff, length) / tau_ns - 1.0) > ELMORE_TOLERANCE


def test_rise_resistor_no_shorter_than_wide(devices):
    rhigh = devices.rhigh[FAST.name]
    assert sizing._rise_resistor(rhigh, 1.0, 1e-3) == rhigh.w_um
    assert elmore_ns(rhigh, 1.0, rhigh.w_um) > 1e-3


def full_step(devices, boot):
    vref = FAST.vdda_v
    gate_final = vref + boot["boost"][FAST.name]["boost_v"][f"{vref:.4g}"]
    return devices.facts(FAST.name, "nmos"), switch_w_um(boot), boot["top_plate_ff"][FAST.name], gate_final, vref


@pytest.mark.parametrize("limit_v", [1.2, BOOST_LIMIT_V, 1.4])
def test_least_rise(devices, boot, limit_v):
    step = full_step(devices, boot)
    tau_ns = sizing.least_rise_ns(*step, limit_v)
    assert sizing.peak_gate_over_top_v(*step, tau_ns) <= limit_v
    assert sizing.peak_gate_over_top_v(*step, tau_ns / RISE_STEP) > limit_v


def test_least_rise_under_the_steady_boost(devices, boot):
    step = full_step(devices, boot)
    steady_v = step[3] - step[4]
    with pytest.raises(sizing.Unsizable, match="no rise time"):
        sizing.least_rise_ns(*step, steady_v - 0.02)


# SAMPLING DISTORTION
class Switch:
    """Ron = r_ohm (1 + k2 x^2 + k4 x^4), x the input from mid-scale; the boost plays no part."""

    def __init__(self, r_ohm, k2=0.0, k4=0.0, middle_v=0.6):
        self.r_ohm, self.k2, self.k4, self.middle_v = r_ohm, k2, k4, middle_v

    def ron_ohm(self, w_um, boost_v, vin_v):
        x = np.asarray(vin_v, dtype=float) - self.middle_v
        return self.r_ohm * (1.0 + self.k2 * x**2 + self.k4 * x**4)


R_OHM = 300.0
TOP_FF = 1300.0
VREF_V = 1.2
RATE_HZ = 100e3


def sfdr_db(switch):
    return sizing.sfdr_db(switch, 3.0, TOP_FF, lambda vin_v: 1.1, VREF_V, RATE_HZ)


def hand_sfdr_db(k2, k4):
    amplitude = VREF_V / 2
    omega = 2 * math.pi * sizing.FFT_CYCLES / sizing.FFT_POINTS * RATE_HZ
    scale = 2 * R_OHM * TOP_FF * 1e-15 * omega * amplitude
    third = scale * abs(k2 * amplitude**2 / 4 + 3 * k4 * amplitude**4 / 16)
    fifth = scale * k4 * amplitude**4 / 16
    return 20 * math.log10(2 * amplitude / max(third, fifth))


def test_flat_ron_gives_no_distortion():
    assert sfdr_db(Switch(R_OHM)) > FLAT_SFDR_MIN_DB


@pytest.mark.parametrize("k2", [0.05, 0.2, 1.0])
def test_sfdr_against_third_harmonic(k2):
    assert abs(sfdr_db(Switch(R_OHM, k2)) - hand_sfdr_db(k2, 0.0)) <= SFDR_TOLERANCE_DB
    assert abs(sfdr_db(Switch(R_OHM, 2 * k2)) - hand_sfdr_db(k2, 0.0)) > SFDR_TOLERANCE_DB


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1), (0.3, 0.6), (0.6, 0.3)])
def test_doubling_the_variation_costs_6_db(first, second):
    difference = sfdr_db(Switch(R_OHM, first)) - sfdr_db(Switch(R_OHM, second))
    assert abs(abs(difference) - 20 * math.log10(2)) <= SFDR_TOLERANCE_DB
    assert (difference > 0) == (first < second)


@pytest.mark.parametrize("k2, larger", [(-0.1, "third"), (-0.25, "fifth")])
def test_the_larger_spur_sets_sfdr(k2, larger):
    # with k4 = 1 the fifth harmonic stays put while k2 moves the third past it, both ways
    amplitude = VREF_V / 2
    third = abs(k2 * amplitude**2 / 4 + 3 * amplitude**4 / 16)
    fifth = amplitude**4 / 16
    assert (third > fifth) == (larger == "third")
    assert abs(sfdr_db(Switch(R_OHM, k2, 1.0)) - hand_sfdr_db(k2, 1.0)) <= SFDR_TOLERANCE_DB


# SIZING RECORD
def record_faults(boot, spec):
    faults = []
    names = Counter(row["name"] for row in boot["devices"])
    if names != Counter(device[0] for device in sizing.DEVICES):
        faults.append(f"devices {sorted(names.elements())}")
    for row in boot["devices"]:
        steps = row["w_um"] / sizing.W_GRID_UM
        if abs(steps - round(steps)) > 1e-6 or row["w_um"] < sizing.W_MIN_UM:
            faults.append(f"{row['name']} width {row['w_um']}")
        if not isinstance(row.get("set_by"), str) or not row["set_by"].strip():
            faults.append(f"{row['name']} set_by")
    for corner in spec.corners:
        if not boot["boost"][corner.name]["droop"] <= spec.bootstrap.droop_max:
            faults.append(f"droop at {corner.name}")
    fast = spec.corner("fast")
    if not boot["boost"][fast.name]["boost_v"]["0"] <= fast.vdda_v - spec.bootstrap.stress_margin_v:
        faults.append("boost at VIN = 0")
    timing = boot["timing"]
    if not timing["t_track_ns"] >= spec.bootstrap.track_margin * timing["settle_ns"]:
        faults.append("track")
    search = boot["search"]
    if len(search["trials"]) != spec.bootstrap.search_trials or search["seed"] != spec.bootstrap.search_seed:
        faults.append("trials")
    feasible = [trial for trial in search["trials"] if trial["feasible"]]
    best = search["best"]
    if best not in feasible or best["area_um2"] > min(trial["area_um2"] for trial in feasible):
        faults.append("best")
    return faults


def test_record(boot):
    assert record_faults(boot, SPEC) == []


def test_record_droop_recomputed(boot):
    for corner in SPEC.corners:
        boost = boot["boost"][corner.name]["boost_v"]
        expected = max(1.0 - boost[vin] / corner.vdda_v for vin in ("0", f"{corner.vdda_v:.4g}"))
        assert boot["boost"][corner.name]["droop"] == pytest.approx(expected, rel=EXACT)


def other_feasible(boot):
    best = boot["search"]["best"]
    return next(trial for trial in boot["search"]["trials"] if trial["feasible"] and trial != best)


@pytest.mark.parametrize("change, fault", [
    (lambda boot: boot["devices"].pop(3), "devices"),
    (lambda boot: boot["devices"].append(copy.deepcopy(boot["devices"][0])), "devices"),
    (lambda boot: boot["devices"][4].update(w_um=0.149), "MQGND width"),
    (lambda boot: boot["devices"][0].update(w_um=boot["devices"][0]["w_um"] + 0.005), "MS width"),
    (lambda boot: boot["devices"][2].update(set_by=""), "MPG set_by"),
    (lambda boot: boot["devices"][2].pop("set_by"), "MPG set_by"),
    (lambda boot: boot["boost"]["ss_cold"].update(droop=SPEC.bootstrap.droop_max + 1e-9), "droop at ss_cold"),
    (lambda boot: boot["boost"]["tt"].update(droop=2 * boot["boost"]["tt"]["droop"]), "droop at tt"),
    (lambda boot: boot["boost"]["ff_hot"]["boost_v"].update({"0": BOOST_LIMIT_V + 1e-9}), "boost at VIN = 0"),
    (lambda boot: boot["timing"].update(settle_ns=TRACK_LIMIT_NS * (1 + 1e-9)), "track"),
    (lambda boot: boot["search"]["trials"].pop(), "trials"),
    (lambda boot: boot["search"].update(seed=2), "trials"),
    (lambda boot: boot["search"]["best"].update(feasible=False), "best"),
    (lambda boot: other_feasible(boot).update(area_um2=boot["search"]["best"]["area_um2"] - 1e-6), "best"),
])
def test_record_faults_are_found(boot, change, fault):
    broken = copy.deepcopy(boot)
    change(broken)
    faults = record_faults(broken, SPEC)
    assert any(found.startswith(fault) for found in faults), faults


@pytest.mark.parametrize("change", [
    lambda boot: boot["boost"]["ss_cold"].update(droop=SPEC.bootstrap.droop_max),
    lambda boot: boot["boost"]["ff_hot"]["boost_v"].update({"0": BOOST_LIMIT_V}),
    lambda boot: boot["devices"][4].update(w_um=0.15),
])
def test_record_at_the_limit(boot, change):
    edge = copy.deepcopy(boot)
    change(edge)
    assert record_faults(edge, SPEC) == []


# RENDERED NETLIST
def instances(text):
    rows = {}
    for line in text.splitlines():
        if line.strip() and line.lstrip()[0] not in "*.":
            fields = line.split()
            nodes = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            rows.setdefault(fields[0], []).append((nodes[:-1], nodes[-1] if nodes else None, values))
    return rows


def micron(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    return float(match.group(1)) if match else math.nan


def netlist_faults(text, boot):
    faults = []
    header = re.search(r"^\.subckt bootstrap (.*)$", text, re.MULTILINE)
    if not header or header.group(1).split() != boot["ports"]:
        faults.append("ports")
    if re.search(r"\bm\s*=", text, re.IGNORECASE):
        faults.append("m=")
    rows = instances(text)
    expected = {f"X{row['name']}": ([row["drain"], row["gate"], row["source"], row["bulk"]],
                                    f"sg13_lv_{row['type']}", row["w_um"], row["l_um"]) for row in boot["devices"]}
    rise = boot["rise"]["resistor"]
    expected["XRRISE"] = (["GF", "G", "VSSA"], "rhigh", rise["w_um"], rise["l_um"])
    expected["XCB"] = (["P", "Q"], "cap_cmim", boot["cb"]["w_um"], boot["cb"]["l_um"])
    for name, found in rows.items():
        if not name.upper().startswith("X"):
            faults.append(f"{name}: not a subcircuit instance")
        if any(model not in MODELS for _, model, _ in found):
            faults.append(f"{name}: model")
        if len(found) > 1:
            faults.append(f"{name}: {len(found)} times")
    for name, (nodes, model, w_um, l_um) in expected.items():
        if name not in rows:
            faults.append(f"{name}: missing")
            continue
        found_nodes, found_model, values = rows[name][0]
        if found_nodes != nodes or found_model != model:
            faults.append(f"{name}: nodes or model")
        if not (abs(micron(values.get("w", "")) - w_um) <= 1e-9 and abs(micron(values.get("l", "")) - l_um) <= 1e-9):
            faults.append(f"{name}: size")
    return faults


@pytest.fixture(scope="module")
def netlist_text(built):
    return (built[0] / "bootstrap.spice").read_text()


def test_netlist(netlist_text, boot):
    assert netlist_faults(netlist_text, boot) == []
    assert set(instances(netlist_text)) == {f"X{device[0]}" for device in sizing.DEVICES} | {"XRRISE", "XCB"}


@pytest.mark.parametrize("old, new, fault", [
    (r"(XMS .* w=)([0-9.]+)u", lambda match: f"{match.group(1)}{2 * float(match.group(2)):g}u", "XMS: size"),
    (r"(XRRISE .* l=)([0-9.]+)u", lambda match: f"{match.group(1)}{2 * float(match.group(2)):g}u", "XRRISE: size"),
    (r"(XCB .* w=)([0-9.]+)u", lambda match: f"{match.group(1)}{float(match.group(2)) + 0.005:g}u", "XCB: size"),
    (r"(XMPG .*)", lambda match: f"{match.group(1)}\n{match.group(1)}", "XMPG: 2 times"),
    (r"(XMCHG .*)\n", lambda match: "", "XMCHG: missing"),
    (r"(XMQIN .*)", lambda match: f"{match.group(1)} m=2", "m="),
    (r"(XMKICK .*)", lambda match: f"{match.group(1)}\nR1 G VSSA 1k", "R1: not a subcircuit"),
    (r"(XMNUP .*)", lambda match: f"{match.group(1)}\nCX P VSSA 10f", "CX: not a subcircuit"),
    (r"XMGCS (\S+ \S+ \S+ \S+) sg13_lv_nmos", lambda match: f"XMGCS {match.group(1)} sg13_hv_nmos", "XMGCS: model"),
    (r"XMLS VSW G XS", lambda match: "XMLS G VSW XS", "XMLS: nodes"),
    (r"\.subckt bootstrap VIN TOP", lambda match: ".subckt bootstrap TOP VIN", "ports"),
])
def test_netlist_faults_are_found(netlist_text, boot, old, new, fault):
    broken, count = re.subn(old, new, netlist_text, count=1)
    assert count == 1
    faults = netlist_faults(broken, boot)
    assert any(found.startswith(fault) for found in faults), faults


# SEARCH
@pytest.fixture(scope="module")
def cdac(cmim):
    return size_cdac(SPEC, cmim)


def short_search(devices, cmim, cdac, seed, **bootstrap):
    spec = replace(SPEC, bootstrap=replace(SPEC.bootstrap, search_trials=SEARCH_TRIALS, search_seed=seed,
                                           **bootstrap))
    return sizing.search(spec, cdac, cmim, devices)


def test_search_repeats_with_its_seed(devices, cmim, cdac):
    best, trials = short_search(devices, cmim, cdac, SEARCH_SEED)
    again_best, again_trials = short_search(devices, cmim, cdac, SEARCH_SEED)
    _, other_trials = short_search(devices, cmim, cdac, OTHER_SEED)
    assert len(trials) == SEARCH_TRIALS
    assert (again_best, again_trials) == (best, trials)
    assert [trial["switch_w_um"] for trial in other_trials] != [trial["switch_w_um"] for trial in trials]
    assert best["feasible"]


def test_search_without_a_feasible_trial_fails(devices, cmim, cdac):
    with pytest.raises(RuntimeError, match=f"none of {SEARCH_TRIALS} trials"):
        short_search(devices, cmim, cdac, SEARCH_SEED, t_track_ns=1.0)
