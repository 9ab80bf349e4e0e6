import math

import numpy as np
import pytest

from rovsar import sim
from rovsar.checks import comparator as checks
from rovsar.sizing import budget
from rovsar.sizing import comparator as sizing
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")


# COMMON MODE
def test_trajectory_halves_toward_the_parasitic_floor():
    modes = sizing.trajectory(1.2, 10, 0.9)
    assert modes[0] == 0.6
    assert modes[1] == pytest.approx(0.6 - 0.27)
    assert modes[9] == pytest.approx(0.6 - 0.54 * (1 - 2**-9))
    assert all(later < earlier for earlier, later in zip(modes, modes[1:]))


def test_trajectory_follows_the_attenuation():
    # a factor of 2 in the attenuation moves the last common mode far beyond a rounding
    assert sizing.trajectory(1.2, 10, 0.45)[9] - sizing.trajectory(1.2, 10, 0.9)[9] > 0.25


@pytest.mark.parametrize("ratio", [0.0, -0.1, 1.0001, float("nan")])
def test_trajectory_rejects_a_garbled_attenuation(ratio):
    with pytest.raises(sizing.ComparatorError):
        sizing.trajectory(1.2, 10, ratio)


def test_attenuation_by_hand():
    assert sizing.attenuation(1226.0, 82.0, 20.0) == pytest.approx(1226.0 / 1328.0)


@pytest.mark.parametrize("fixed, ground, gate", [(0.0, 82.0, 1.0), (1226.0, -1.0, 1.0), (1226.0, 82.0, -1.0)])
def test_attenuation_rejects_garbled_loads(fixed, ground, gate):
    with pytest.raises(sizing.ComparatorError):
        sizing.attenuation(fixed, ground, gate)


def _range(low, high, vdda=1.2):
    return {"tt": (vdda, [high, low])}


def test_pair_for_a_falling_common_mode_is_pmos():
    kind, reason, headroom = sizing.choose_pair(_range(0.04, 0.6), {"tt": {"nmos": 0.3, "pmos": 0.4}})
    assert kind == "pmos"
    assert headroom["tt"]["pmos"] == pytest.approx(0.2)
    assert headroom["tt"]["nmos"] == pytest.approx(-0.26)
    assert "PMOS" in reason and "200 mV" in reason


@pytest.mark.parametrize("nmos, pmos, kind", [(0.2, 0.5, "nmos"), (0.5, 0.2, "pmos")])
def test_pair_with_the_larger_headroom_in_both_orders(nmos, pmos, kind):
    assert sizing.choose_pair(_range(0.6, 0.6), {"tt": {"nmos": nmos, "pmos": pmos}})[0] == kind


def test_pair_takes_the_worst_corner():
    trajectories = {"tt": (1.2, [0.6, 0.04]), "ss_cold": (1.08, [0.54, 0.036])}
    thresholds = {"tt": {"nmos": 0.3, "pmos": 0.4}, "ss_cold": {"nmos": 0.35, "pmos": 0.55}}
    with pytest.raises(sizing.ComparatorError, match="neither pair"):
        sizing.choose_pair(trajectories, thresholds)
    thresholds["ss_cold"]["pmos"] = 0.53
    assert sizing.choose_pair(trajectories, thresholds)[0] == "pmos"


# SIZES
def test_pair_size_on_the_grid():
    w_um, l_um = sizing.pair_size(11.1, 32.0)
    assert (w_um, l_um) == (18.85, 0.59)
    assert sizing.pair_size(1e-4, 32.0) == (0.15, 0.13)


def test_design_needs_every_group():
    sizes = {group: (w_um, l_um) for group, (w_um, l_um, _) in sizing.FIXED.items()}
    sizes.update({group: sizing.CANDIDATES[0][group] for group in sizing.SEARCHED if group != "pair"})
    with pytest.raises(sizing.ComparatorError, match="pair"):
        sizing.Design(sizes)
    sizes["pair"] = (0.14, 0.5)
    with pytest.raises(sizing.ComparatorError, match="smallest"):
        sizing.Design(sizes)
    sizes["pair"] = (0.15, 0.13)
    assert len(sizing.Design(sizes).devices()) == len(sizing.TOPOLOGY)


def test_netlist_holds_kit_devices_only():
    text = sizing.design_with_pair(18.87, 0.59).netlist()
    lines = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert len(lines) == len(sizing.TOPOLOGY)
    assert all(line.startswith("XM") and line.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for line in lines)
    assert " m=" not in text
    assert "XMINA DA INP CS CS sg13_lv_pmos w=18.87u l=0.59u" in text


# BOUNDS
def _rows(delay_ns=5.0, room_v=0.2, gds_over_gm=0.02, gm_over_id=(20.0, 15.0), noise_uv=300.0,
          reset_latch_share=0.95, reset_residue_mv=0.1):
    rows = []
    for index in range(10):
        rows.append({"delay_ns": delay_ns if index == 0 else 2.0, "room_v": room_v if index == 9 else 0.5,
                     "gds_over_gm": gds_over_gm if index == 9 else 0.01,
                     "gm_over_id": gm_over_id[0] if index == 0 else gm_over_id[1], "noise_uv": noise_uv,
                     "reset_latch_share": reset_latch_share if index == 9 else 0.99,
                     "reset_residue_mv": reset_residue_mv if index == 9 else 0.01})
    return rows


def _bounds(changes=None):
    corners = {corner.name: corner for corner in SPEC.corners}
    rows = {name: _rows() for name in corners}
    gates = {name: {"hd3_dbc": -85.0} for name in corners}
    for name, field, value in changes or []:
        if field == "hd3_dbc":
            gates[name]["hd3_dbc"] = value
        else:
            rows[name] = _rows(**{field: value})
    return sizing.bounds(SPEC, corners, gates, {name: 0.9 for name in corners}, rows)


def test_bounds_of_a_design_inside_every_limit():
    found = _bounds()
    assert all(check["met"] for check in found.values())
    assert found["gm_over_id_spread"]["figure"] == pytest.approx(20.0 / 15.0)
    assert found["delay_ns"]["figure"] == 5.0 and found["room_v"]["figure"] == 0.2


@pytest.mark.parametrize("corner, field, value, bound", [
    ("ss_cold", "delay_ns", 8.01, "delay_ns"),
    ("ff_hot", "room_v", 0.149, "room_v"),
    ("tt", "gds_over_gm", 0.0501, "gds_over_gm"),
    ("ss_cold", "gm_over_id", (30.0, 14.9), "gm_over_id_spread"),
    ("ff_hot", "hd3_dbc", -79.9, "hd3_dbc"),
    ("tt", "reset_latch_share", 0.899, "reset_latch_share"),
    ("ss_cold", "reset_residue_mv", 1.01, "reset_residue_mv"),
])
def test_bounds_just_past_each_limit(corner, field, value, bound):
    found = _bounds([(corner, field, value)])
    assert not found[bound]["met"]
    assert sum(not check["met"] for check in found.values()) == 1


def test_delay_bound_reads_the_slow_corner_only():
    assert _bounds([("tt", "delay_ns", 9.0)])["delay_ns"]["met"]


@pytest.mark.parametrize("first, second", [(0.16, 0.3), (0.3, 0.16)])
def test_bounds_take_the_worst_corner_in_both_orders(first, second):
    found = _bounds([("tt", "room_v", first), ("ff_hot", "room_v", second)])
    assert found["room_v"]["figure"] == 0.16
    found = _bounds([("tt", "hd3_dbc", -first * 500), ("ff_hot", "hd3_dbc", -second * 500)])
    assert found["hd3_dbc"]["figure"] == -80.0


def test_noise_bound_against_the_budget():
    allowed = sizing.noise_budget_uv(SPEC, {"tt": SPEC.corner("typical")}, {"tt": 0.9})["tt"]
    found = _bounds([("tt", "noise_uv", allowed * 1.01)])
    assert not found["noise_over_budget"]["met"]
    assert found["noise_over_budget"]["figure"] == pytest.approx(1.01)


# NOISE
def _white(density, stop=1e13):
    frequency = np.geomspace(1e3, stop, 4000)
    return frequency, np.full_like(frequency, density)


def test_window_sigma_of_white_noise_by_hand():
    frequency, density = _white(10e-9)
    assert sizing.window_sigma_v(frequency, density, 2e-9) == pytest.approx(10e-9 / math.sqrt(4e-9), rel=0.01)


def test_window_sigma_falls_with_a_longer_window():
    frequency, density = _white(10e-9)
    ratio = sizing.window_sigma_v(frequency, density, 4e-9) / sizing.window_sigma_v(frequency, density, 2e-9)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("change", ["nan", "negative", "falling", "short", "early stop", "window"])
def test_window_sigma_rejects_garbled_spectra(change):
    frequency, density = _white(10e-9)
    window = 2e-9
    if change == "nan":
        density[5] = np.nan
    elif change == "negative":
        density[5] = -1e-9
    elif change == "falling":
        frequency = frequency[::-1]
    elif change == "short":
        frequency, density = frequency[:5], density[:5]
    elif change == "early stop":
        frequency, density = _white(10e-9, stop=9e9)
    else:
        window = 0.0
    with pytest.raises(sizing.ComparatorError):
        sizing.window_sigma_v(frequency, density, window)


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise_0.txt"
    path.write_text("".join(f"{10 ** (3 + index)} 1e-8\n" for index in range(12)))
    frequency, density = sizing.read_spectrum(path)
    assert frequency[0] == 1e3 and density[-1] == 1e-8
    with pytest.raises(sizing.ComparatorError):
        sizing.read_spectrum(tmp_path / "missing.txt")
    path.write_text("1e3 1e-8\n1e4 garbled\n")
    with pytest.raises(sizing.ComparatorError):
        sizing.read_spectrum(path)


# OFFSETS
def _sensitivity_figures(moved, name="mlia", parameter="delvto"):
    figures = {"reference_0": 0.020, "balanced_0": 0.0}
    for device in sizing.MATCHED:
        for each in sizing.PARAMETERS:
            figures[f"{device.lower()}_{each}_0"] = 0.0
    figures[f"{name}_{parameter}_0"] = moved
    return figures


def test_sensitivity_from_the_latch_difference():
    # the reference input of 0.2 mV gives 20 mV; a step that gives 4 mV is worth a -40 uV input shift per step
    table = sizing.sensitivities(_sensitivity_figures(0.004), [0.6])
    row = sizing.MATCHED.index("MLIA")
    assert table[0, row, 0] == pytest.approx(-0.04e-3 / sizing.STEP["delvto"])
    assert np.count_nonzero(table) == 1


def test_sensitivity_doubles_with_a_doubled_response():
    single = sizing.sensitivities(_sensitivity_figures(0.004), [0.6])
    double = sizing.sensitivities(_sensitivity_figures(0.008), [0.6])
    assert np.allclose(double, 2 * single)


def test_sensitivity_needs_a_latch_that_follows_the_input():
    figures = _sensitivity_figures(0.004)
    figures["reference_0"] = -0.02
    with pytest.raises(sizing.ComparatorError, match="does not follow"):
        sizing.sensitivities(figures, [0.6])
    del figures["mina_factuo_0"]
    figures["reference_0"] = 0.02
    with pytest.raises(sim.SimError):
        sizing.sensitivities(figures, [0.6])


def test_mirror_device_moves_the_offset_the_other_way():
    sensitivity = np.zeros((1, len(sizing.MATCHED), 2))
    sensitivity[0, 0, 0] = -1.0
    draws = np.zeros((2, len(sizing.MATCHED), 2, 2))
    draws[0, 0, 0, 0] = 1e-3
    draws[1, 0, 1, 0] = 1e-3
    offsets = sizing.offsets_v(sensitivity, draws)
    assert offsets[0, 0] == pytest.approx(-1e-3)
    assert offsets[1, 0] == pytest.approx(1e-3)


def test_draws_need_every_vector():
    cell = sizing.design_with_pair(18.87, 0.59)
    values = {}
    for name in sizing.MATCHED + tuple(name[:-1] + "B" for name in sizing.MATCHED):
        for parameter in sizing.PARAMETERS:
            vector = sizing.model_vector(0, name, parameter, cell.device(name)["kind"]).lower()
            values[vector] = 1.0 if parameter == "factuo" else 0.0
    assert not sizing.read_draws(values, cell, 1).any()
    values[sizing.model_vector(0, "MINA", "delvto", "pmos").lower()] = float("nan")
    with pytest.raises(sizing.ComparatorError, match="not finite"):
        sizing.read_draws(values, cell, 1)
    del values[sizing.model_vector(0, "MINA", "delvto", "pmos").lower()]
    with pytest.raises(sizing.ComparatorError, match="printed no"):
        sizing.read_draws(values, cell, 1)


def _pair_currents(shifts_v, betas, ratios):
    nominal = {}
    figures = {}
    for index, ratio in enumerate(ratios):
        nominal[f"i{index}_0"] = 1e-5
        nominal[f"gm{index}_0"] = ratio * 1e-5
        for device, (shift, beta) in enumerate(zip(shifts_v, betas)):
            figures[f"i{index}_{device}"] = 1e-5 * (1 - ratio * shift + beta)
    return figures, nominal


def test_offset_coefficients_separate_vth_and_beta():
    rng = np.random.default_rng(3)
    shifts = rng.normal(0, 2e-3, 400)
    betas = rng.normal(0, 0.01, 400)
    figures, nominal = _pair_currents(shifts, betas, (18.0, 2.0))
    found = sizing.offset_coefficients(figures, nominal, 200, (0.4, 1.2), 1.0, 1.0)
    pairs_vth = (shifts[0::2] - shifts[1::2]).std(ddof=1)
    pairs_beta = (betas[0::2] - betas[1::2]).std(ddof=1)
    assert found["pair_sigma_vth_mv"] == pytest.approx(pairs_vth * 1e3, rel=1e-6)
    assert found["pair_sigma_beta_pct"] == pytest.approx(pairs_beta * 100, rel=1e-6)
    assert found["avt_mv_um"] == pytest.approx(pairs_vth * 1e3 / math.sqrt(2), rel=1e-6)


def test_offset_coefficients_need_two_distinct_drives():
    figures, nominal = _pair_currents([1e-3, 0.0], [0.0, 0.0], (10.0, 9.0))
    with pytest.raises(sizing.ComparatorError, match="do not separate"):
        sizing.offset_coefficients(figures, nominal, 1, (0.4, 0.45), 1.0, 1.0)


# BUDGET
def test_noise_budget_by_hand():
    corner = SPEC.corner("typical")
    signal = 1.2 * 0.93 / math.sqrt(2)
    lsb = 2.4 * 0.93 / 1024
    left = (signal / 10 ** (56 / 20)) ** 2 - 1.25 * lsb**2 / 12 - (signal / 10 ** (70 / 20)) ** 2
    assert budget.comparator_noise_v(SPEC, corner, 0.93) == pytest.approx(math.sqrt(0.5 * left))
    assert 0.5e-3 < budget.comparator_noise_v(SPEC, corner, 0.93) < 0.8e-3


def test_charge_per_conversion_sums_the_decisions():
    assert budget.comparator_charge_fc([-1e-13, -2e-13]) == pytest.approx(300.0)
    assert budget.comparator_charge_fc([-2e-13, -1e-13]) == pytest.approx(300.0)


@pytest.mark.parametrize("charges", [[], [-1e-13, float("nan")], [-1e-13, 1e-15], ["garbled"]])
def test_charge_per_conversion_rejects_garbled_runs(charges):
    with pytest.raises((budget.BudgetError, ValueError)):
        budget.comparator_charge_fc(charges)


# NOISY-COPY CHECK
def test_held_source_density():
    # one-sided 2 sigma^2 step at low frequency
    assert checks.held_sigma_a(2e-24, 1e-10) == pytest.approx(math.sqrt(1e-14))


def test_gamma_from_the_pair_density():
    kt = checks.BOLTZMANN * 300.15
    assert checks.gamma(math.sqrt(8 * kt * 1.0 / 1e-4), 1e-4, 27.0) == pytest.approx(1.0)
    with pytest.raises(checks.CheckError):
        checks.gamma(0.0, 1e-4, 27.0)


def test_fit_recovers_a_known_threshold():
    rng = np.random.default_rng(5)
    inputs = checks.input_levels(300e-6, 4000, 1)
    decided = inputs + rng.normal(0, 300e-6, inputs.size) > 50e-6
    mean, sigma = checks.fit_sigma(inputs, decided)
    assert sigma == pytest.approx(300e-6, rel=0.1)
    assert mean == pytest.approx(50e-6, abs=30e-6)
    assert not checks.within(2 * sigma, 300e-6, 0.25)


def test_fit_fails_on_one_sided_or_garbled_decisions():
    inputs = checks.input_levels(300e-6, 100, 1)
    with pytest.raises(checks.CheckError, match="one way"):
        checks.fit_sigma(inputs, np.ones(100, dtype=bool))
    with pytest.raises(checks.CheckError):
        checks.fit_sigma(inputs[:50], np.ones(100, dtype=bool))
    inputs[3] = np.nan
    with pytest.raises(checks.CheckError):
        checks.fit_sigma(inputs, np.arange(100) % 2 == 0)


def test_decisions_need_the_whole_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(checks.CheckError, match="stopped"):
        checks.decisions_read(time, np.zeros(101), 5e-9, 3, 1.2)
    assert checks.decisions_read(time, np.full(101, 1.2), 5e-9, 2, 1.2).all()


@pytest.mark.parametrize("measured, predicted, passes", [
    (1.249, 1.0, True), (1.251, 1.0, False), (0.751, 1.0, True), (0.749, 1.0, False)])
def test_within_edges(measured, predicted, passes):
    assert checks.within(measured, predicted, 0.25) is passes


def test_within_rejects_garbled_figures():
    with pytest.raises(checks.CheckError):
        checks.within(float("nan"), 1.0, 0.25)
    with pytest.raises(checks.CheckError):
        checks.within(1.0, 0.0, 0.25)


# SEARCH
def _check(figure, limit, met):
    return {"figure": figure, "limit": limit, "met": met}


def test_shortfall_counts_misses_then_the_yield():
    clean = {"delay_ns": _check(7.0, 8.0, True), "gds_over_gm": _check(0.04, 0.05, True)}
    assert sizing.shortfall(clean, 0.99, 0.99) == (0, 0.0)
    assert sizing.shortfall(clean, 0.991, 0.99) == (0, 0.0)
    assert sizing.shortfall(clean, 0.9899, 0.99) == (1, pytest.approx(0.0001))
    over = dict(clean, gds_over_gm=_check(0.06, 0.05, False))
    assert sizing.shortfall(over, 0.99, 0.99) == (1, 0.0)
    assert sizing.shortfall(over, 0.98, 0.99) == (2, pytest.approx(0.01))


@pytest.mark.parametrize("first, second", [(0.97, 0.98), (0.98, 0.97)])
def test_shortfall_prefers_the_better_yield_in_both_orders(first, second):
    over = {"gds_over_gm": _check(0.06, 0.05, False)}
    scores = [sizing.shortfall(over, value, 0.99) for value in (first, second)]
    assert min(scores) == sizing.shortfall(over, 0.98, 0.99)
    # a miss fewer outweighs any yield
    assert sizing.shortfall({}, 0.5, 0.99) < sizing.shortfall(over, 0.989, 0.99)


def test_spread_with_the_first_decision_replaced():
    rows = [{"gm_over_id": value} for value in (20.0, 15.0, 12.0)]
    assert checks.spread_with(rows, 24.0) == pytest.approx(2.0)
    assert checks.spread_with(rows, 10.0) == pytest.approx(1.5)
    with pytest.raises(checks.CheckError):
        checks.spread_with(rows, float("nan"))
    with pytest.raises(checks.CheckError):
        checks.spread_with(rows, -1.0)


# NOISE FOLLOWING THE CURRENT
def test_sense_source_on_each_noisy_device_only():
    cell = sizing.design_with_pair(2.0, 0.3)
    names = ("XMINA ", "XMLIA ", "XMCKP ")
    text = checks.sensed_netlist(cell.netlist(), [cell.device(name[1:-1]) for name in names])
    assert "XMINA DA INP CS_MINA CS sg13_lv_pmos w=2.0u l=0.3u\nVSMINA CS_MINA CS 0\n" in text
    assert "XMLIA XA DA LT_MLIA VSSA " in text and "XMCKP CKB CKC VDDS_MCKP VDDS " in text
    senses = [line.split()[0] for line in text.splitlines() if line.startswith("VS")]
    assert sorted(senses) == ["VSMCKP", "VSMINA", "VSMLIA"]
    kept = [line for line in text.splitlines() if not line.startswith(names + ("VS",))]
    assert kept == [line for line in cell.netlist().splitlines() if not line.startswith(names)]


@pytest.mark.parametrize("old, new", [
    ("XMLIA XA DA LT VSSA", "XMLIA XA DA"),
    ("XMLIA ", "* XMLIA "),
    ("XMLIB XB DB LT VSSA", "XMLIA XA DA LT VSSA"),
    ("XMLIA XA DA LT", "XMLIA XA LT DA"),
])
def test_sense_fails_on_a_garbled_or_missing_line(old, new):
    cell = sizing.design_with_pair(2.0, 0.3)
    with pytest.raises(checks.CheckError, match="XMLIA"):
        checks.sensed_netlist(cell.netlist().replace(old, new), [cell.device("MLIA")])


def test_noise_source_carries_the_held_sigma_and_current():
    device = sizing.design_with_pair(2.0, 0.3).device("MINA")
    unit, branch = checks.noise_source(device, 8.24e-8, 4.38e-6, 1e-10).splitlines()
    assert unit == "VUMINA UNIT_MINA 0 dc 0 trrandom(2 1.0000e-10 0 1 0)"
    assert branch == "BNMINA x1.da x1.cs I=v(UNIT_MINA)*8.240000e-08*sqrt(abs(i(v.x1.vsmina))/4.380000e-06)"
    with pytest.raises(checks.CheckError, match="MINA"):
        checks.noise_source(device, 8.24e-8, 0.0, 1e-10)


def test_noisy_deck_senses_exactly_the_noisy_devices():
    cell = sizing.design_with_pair(2.0, 0.3)
    transconductance = {device["name"]: 0.0 for device in cell.devices()}
    transconductance.update(MINA=5e-5, MINB=5e-5, MLIA=6e-5)
    deck, _ = checks.noisy_deck(SPEC.corner("typical"), cell, transconductance, dict.fromkeys(transconductance, 4e-6),
                                1.3, 0.6, [1e-4, -1e-4], 1e-10, 3e-9, 1, "waves.raw")
    lines = deck.splitlines()
    assert sorted(line.split()[0] for line in lines if line.startswith("VS")) == ["VSMINA", "VSMINB", "VSMLIA"]
    assert sorted(line.split()[0] for line in lines if line.startswith("BN")) == ["BNMINA", "BNMINB", "BNMLIA"]


# LOGIC'S WAITS
def test_resets_follow_the_bits_switched_before_each_decision():
    drivers = {"bits": [{"bit": bit, "t_settle_ns": 1.0 + bit} for bit in range(8, -1, -1)]}
    assert sizing.logic_resets_ns(drivers, 10) == [9.0, 8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]
    drivers["bits"] = drivers["bits"][:-1]
    with pytest.raises(sizing.ComparatorError, match="bit 0"):
        sizing.logic_resets_ns(drivers, 10)


def test_decision_sources_take_each_reset():
    sources, edges = sizing.decision_sources(1.2, [(0.6, 1e-3), (0.3, -1e-3)], [2e-9, 1e-9], 5e-9)
    assert [round(edge * 1e9, 3) for edge in edges[0]] == [0.0, 2.0, 7.0]
    assert [round(edge * 1e9, 3) for edge in edges[1]] == [7.05, 8.05, 13.05]
    assert "VCK CKC 0 PWL(" in sources and "0.6005" in sources and "0.2995" in sources
    for resets in ([2e-9], [2e-9, 0.0], [2e-9, 5e-11]):
        with pytest.raises(sizing.ComparatorError):
            sizing.decision_sources(1.2, [(0.6, 1e-3), (0.3, -1e-3)], resets, 5e-9)
