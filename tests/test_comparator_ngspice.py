from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from rovsar import kit, sim
from rovsar.checks import comparator as checks
from rovsar.sizing import comparator as sizing

NOISE_TOLERANCE = 0.25          # fitted sigma of the noisy copy against the prediction
OFFSET_TOLERANCE = 0.20         # tool offset against the trip-point search, or OFFSET_FLOOR_V if larger
OFFSET_FLOOR_V = 0.3e-3
STEP_V = 0.01                   # threshold step of one latch input
STEP_TOLERANCE = 0.3            # offset change against the tool's sensitivity times the step


def _worst_noise_corner(result):
    record = result.record["comparator"]
    name = max(record["noise_worst_uv"], key=lambda corner: record["noise_worst_uv"][corner])
    return next(corner for corner in result.spec.corners if corner.name == name)


@pytest.fixture(scope="module")
def noise_runs(sized, tmp_path_factory):
    _, result = sized
    corner = _worst_noise_corner(result)
    folder = tmp_path_factory.mktemp("noisy")
    last = result.spec.resolution_bits - 1
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(lambda decision: checks.noise_check(result.record["comparator"], result.spec, corner,
                                                            decision, folder / f"decision_{decision}"), (0, last))
        return dict(zip(("first", "last"), runs))


def _noise_case(run, name, miss):
    assert run["decisions"] >= 1000
    ratio = run["fitted_uv"] / run["predicted_uv"]
    miss(name, checks.within(run["fitted_uv"], run["predicted_uv"], NOISE_TOLERANCE), f"{ratio:.2f} times")


def test_noise_at_half_vref(noise_runs, miss):
    assert noise_runs["first"]["common_mode_v"] > 0.5
    _noise_case(noise_runs["first"], "comparator_noise_first_decision", miss)


def test_noise_near_ground(noise_runs, miss):
    assert noise_runs["last"]["common_mode_v"] < 0.15
    _noise_case(noise_runs["last"], "comparator_noise_per_decision", miss)


def test_noisy_copy_sees_noise(noise_runs):
    # a transient without the sources would give a step and no sigma at all
    for run in noise_runs.values():
        assert run["fitted_uv"] > 0.2 * run["predicted_uv"]


# OFFSET OF ONE MISMATCH SAMPLE
@pytest.fixture(scope="module")
def trips(sized, tmp_path_factory):
    _, result = sized
    record = result.record["comparator"]
    corner = next(corner for corner in result.spec.corners if corner.name == record["offsets"]["corner"])
    cell = checks.design(record)
    modes = [row["common_mode_v"] for row in record["decisions"][corner.name]]
    evaluate = 3.0 * max(row["delay_ns"] for row in record["decisions"][corner.name]) * 1e-9
    folder = tmp_path_factory.mktemp("trips")
    last = len(modes) - 1
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda decision: checks.trip_point_v(corner, cell, record["offsets"]["seed"],
                                                              modes[decision], evaluate,
                                                              folder / f"decision_{decision}"), (0, last))
        found = dict(zip((0, last), found))
    predicted = np.array(record["offsets"]["offset_mv"])[0] * 1e-3
    return {"found": found, "predicted": {0: predicted[0], last: predicted[last]}, "record": record, "cell": cell}


def test_search_runs_on_the_tool_s_sample(trips):
    # copy 0 of the sizing's mismatch run and the single copy here draw the same devices
    draws = np.array(trips["record"]["offsets"]["draws_sample_0"])
    _, figures = next(iter(trips["found"].values()))
    for row, name in enumerate(sizing.MATCHED):
        for side, device in enumerate((name, name[:-1] + "B")):
            for column, parameter in enumerate(sizing.PARAMETERS):
                value = figures[f"{device.lower()}_{parameter}"] - (1.0 if parameter == "factuo" else 0.0)
                assert value == pytest.approx(draws[row, side, column], rel=1e-6, abs=1e-12)


def _offset_case(trips, decision, name, miss):
    found, _ = trips["found"][decision]
    predicted = trips["predicted"][decision]
    allowed = max(OFFSET_TOLERANCE * abs(found), OFFSET_FLOOR_V)
    miss(name, abs(predicted - found) <= allowed,
         f"{predicted * 1e3:.2f} mV against {found * 1e3:.2f} mV")


def test_offset_at_the_first_decision(trips, miss):
    _offset_case(trips, 0, "comparator_offset_first_decision", miss)


def test_offset_at_the_last_decision(trips, miss):
    _offset_case(trips, max(trips["found"]), "comparator_offset_last_decision", miss)


def test_offset_check_breaks_on_a_doubled_offset(trips):
    for decision, (found, _) in trips["found"].items():
        if abs(found) > 2 * OFFSET_FLOOR_V:
            assert abs(2 * found - found) > max(OFFSET_TOLERANCE * abs(found), OFFSET_FLOOR_V)


def test_offset_moves_with_the_common_mode(trips):
    # the search itself, without the tool: the sample's offset is not the same at both ends
    found = [value for value, _ in trips["found"].values()]
    assert abs(found[1] - found[0]) > 20e-6


def test_linearity_yield_with_offsets(built, miss):
    _, record = built
    offsets = record["comparator"]["offsets"]
    assert offsets["samples"] >= 40 and len(offsets["offset_mv"]) == offsets["samples"]
    figure = offsets["linearity_yield"]
    miss("comparator_offset_yield", figure >= offsets["yield_target"],
         f"{figure:.3f} of {offsets['samples']} samples")


# CELL
def test_power_down_state(sized, tmp_path):
    _, result = sized
    corner = result.spec.corner("fast")
    cell = checks.design(result.record["comparator"])
    deck = (f"* comparator powered down\n{kit.corner_header(corner)}{cell.netlist()}"
            "VDD VDDS 0 0\nVCK CKC 0 0\nVP INP 0 0.6\nVN INN 0 0.59\n"
            "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n"
            ".control\nop\nlet outp = v(OUTP)\nlet outn = v(OUTN)\nlet rdy = v(RDY)\nlet supply = i(VDD)\n"
            "print outp outn rdy supply\n.endc\n.end\n")
    outp, outn, ready, supply = sim.require(sim.run(deck, tmp_path, "pd"), ["outp", "outn", "rdy", "supply"])
    assert max(abs(outp), abs(outn), abs(ready)) < 1e-3
    assert abs(supply) < 1e-9


def test_decides_both_ways_at_every_corner(built):
    _, record = built
    for corner, rows in record["comparator"]["decisions"].items():
        # the sizing's quarter-LSB run decides OUTP at every decision and common mode
        assert all(row["delay_ns"] > 0 for row in rows), corner
    assert record["comparator"]["delay_worst_ns"]["ss_cold"] <= 20.0


def test_charge_per_conversion_in_the_budget(built):
    _, record = built
    charge = record["budget"]["comparator_charge_fc"]
    assert set(charge) == {"tt", "ss_cold", "ff_hot"}
    for corner, value in charge.items():
        # the logic's timing: the power-down sizing's conversion, below the comparator's fixed windows
        assert value == record["powerdown"]["drop"][corner]["charge_fc"]
        assert 100 < value < record["comparator"]["charge_per_conversion_fc"][corner]
    limit = record["budget"]["comparator_charge_limit"]
    assert limit["corner"] == max(charge, key=charge.get)
    assert limit["limit_fc"] == pytest.approx(max(charge.values()) * 1.2, abs=0.05)


# SIZING BOUNDS
@pytest.mark.parametrize("bound, name", [
    ("delay_ns", "comparator_delay"),
    ("room_v", "comparator_room"),
    ("gds_over_gm", "comparator_gds_over_gm"),
    ("gm_over_id_spread", "comparator_gm_over_id_spread"),
    ("hd3_dbc", "comparator_gate_charge_hd3"),
    ("noise_over_budget", "comparator_noise_budget"),
])
def test_sizing_bound(built, miss, bound, name):
    _, record = built
    check = record["comparator"]["bounds"][bound]
    miss(name, check["met"], f"{check['figure']:.4g} against {check['limit']:g}")


def test_predicted_yield(built, miss):
    _, record = built
    predicted = record["comparator"]["predicted_yield"]
    assert predicted["samples"] >= 10000
    target = record["comparator"]["offsets"]["yield_target"]
    miss("comparator_predicted_yield", predicted["yield"] >= target,
         f"{predicted['yield']:.4f} of {predicted['samples']} draws")


def test_search_left_its_trials(built):
    _, record = built
    trials = record["comparator"]["trials"]
    assert len(trials) >= 1
    kept = {group: device for device in record["comparator"]["devices"] for group in sizing.SEARCHED
            if device["group"] == group}
    assert any(all(trial["sizes"][group] == [kept[group]["w_um"], kept[group]["l_um"]] for group in kept)
               for trial in trials)


# THRESHOLD STEP OF ONE LATCH INPUT
@pytest.fixture(scope="module")
def stepped(sized, tmp_path_factory):
    _, result = sized
    record = result.record["comparator"]
    corner = result.spec.corner("typical")
    cell = checks.design(record)
    modes = [row["common_mode_v"] for row in record["decisions"][corner.name]]
    evaluate = 3.0 * record["delay_worst_ns"][corner.name] * 1e-9
    folder = tmp_path_factory.mktemp("stepped")
    last = len(modes) - 1
    jobs = [(decision, step) for decision in (0, last) for step in (0.0, STEP_V)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda job: checks.stepped_trip_v(corner, cell, modes[job[0]], evaluate, "MLIA", job[1],
                                                          folder / f"decision_{job[0]}_{job[1]}"), jobs)
        found = dict(zip(jobs, found))
    table = np.array(record["sensitivity"]["table"][corner.name])
    row = sizing.MATCHED.index("MLIA")
    return {decision: (found[(decision, STEP_V)] - found[(decision, 0.0)], table[decision, row, 0] * STEP_V)
            for decision in (0, last)}


def test_latch_step_against_the_sensitivity(stepped):
    for decision, (moved, predicted) in stepped.items():
        assert abs(predicted) > 1e-4, decision
        assert moved == pytest.approx(predicted, rel=STEP_TOLERANCE), decision


def test_latch_step_tolerance_breaks_on_a_factor_of_two(stepped):
    for moved, predicted in stepped.values():
        assert 2 * predicted != pytest.approx(moved, rel=STEP_TOLERANCE)
        assert 0.5 * predicted != pytest.approx(moved, rel=STEP_TOLERANCE)


# FIRST DECISION IN PLACE
def test_first_decision_in_place(sized, tmp_path, miss):
    _, result = sized
    record = result.record
    corner = result.spec.corner("slow")
    found = checks.first_decision_in_place(record, result.spec, corner, tmp_path)
    rows = record["comparator"]["decisions"][corner.name]
    spread = checks.spread_with(rows, found["gm_over_id"])
    limit = result.spec.comparator.gm_over_id_spread_max
    assert found["current_ua"] > 0 and found["fire_ns"] > 0
    miss("comparator_gm_over_id_in_place", spread <= limit,
         f"gm/Id {found['gm_over_id']:.1f} at the first decision in place against {found['sizing_gm_over_id']:.1f} "
         f"with an ideal supply, spread {spread:.2f} against {limit:g}")
