import math
from types import SimpleNamespace

import pytest

from rovsar.checks import comparator_bench as cmp
from rovsar.sizing import budget
from rovsar.spec import load_spec
from rovsar.views import blocks

BITS = 10
VDD = 1.2
CORNER = SimpleNamespace(name="tt", vdda_v=VDD)


@pytest.fixture(scope="module")
def spec():
    return load_spec("specs/sar10.toml")


def record_with(modes, ratio=0.93):
    return {"comparator": {"decisions": {"tt": [{"common_mode_v": mode} for mode in modes]},
                           "attenuation": {"tt": ratio}, "delay_worst_ns": {"tt": 3.0}},
            "budget": {"comparator_charge_fc": {"tt": 700.0}}}


def printed(rows):
    values = {}
    for index, (delay_ns, release_ns, ready_ns, outp) in enumerate(rows):
        values.update({f"delay_{index}": delay_ns * 1e-9, f"release_{index}": release_ns * 1e-9,
                       f"ready_{index}": ready_ns * 1e-9, f"outp_{index}": outp})
    return values


def steady(count=BITS, delay_ns=2.0):
    return [(delay_ns, 20.0 * index + delay_ns + 0.3, 20.0 * index + delay_ns, VDD) for index in range(count)]


# SIZING RECORD
def test_decisions_from_the_record(spec):
    modes = [0.6 / 2**index for index in range(BITS)]
    found, quarter = cmp.decisions(record_with(modes), spec, CORNER)
    assert found == modes
    assert quarter == pytest.approx(2 * VDD * 0.93 / 1024 / 4)


@pytest.mark.parametrize("record", [
    {},
    {"comparator": {"decisions": {"ss_cold": []}, "attenuation": {"tt": 0.93}}},
    record_with([0.6] * (BITS - 1)),
    record_with([0.6] * (BITS - 1) + ["0.1"]),
    record_with([0.6] * (BITS - 1) + [math.nan]),
    record_with([0.6] * BITS, ratio=None),
])
def test_decisions_missing_or_garbled(spec, record):
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.decisions(record, spec, CORNER)


def test_predictions_need_both_figures():
    assert cmp.predictions(record_with([0.6] * BITS), "tt") == (700.0, 3.0)
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.predictions(record_with([0.6] * BITS), "ff_hot")
    broken = record_with([0.6] * BITS)
    broken["budget"]["comparator_charge_fc"]["tt"] = -1.0
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.predictions(broken, "tt")


# DECKS
def test_inputs_step_with_the_logic():
    modes = [0.6 - 0.05 * index for index in range(BITS)]
    text = cmp.input_sources(modes, 0.002, VDD, BITS)
    plus, minus = text.splitlines()
    assert plus.startswith("BINP INP 0 V = 0.601 + (-0.05)*(v(DP8)+v(DN8))/1.2")
    assert minus.startswith("BINN INN 0 V = 0.599 + (-0.05)*(v(DP8)+v(DN8))/1.2")
    assert plus.endswith("(-0.05)*(v(DP0)+v(DN0))/1.2")
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.input_sources(modes[:-1], 0.002, VDD, BITS)


def test_deck_reads_every_decision():
    text = cmp.deck("h.lib", "n.spice", "b.spice", VDD, [0.6] * BITS, 0.001, 500.0, BITS)
    assert text.count("meas tran clock_") == BITS
    assert "meas tran clock_9 when v(CKC)=0.6 rise=10" in text
    assert "integ i(VDDS) from=$&charge_from to=$&done_s" in text
    assert "XCMP INP INN CKC OUTP OUTN RDY VDDS 0 comparator" in text


def test_offset_window_follows_the_delay():
    assert cmp.offset_evaluate_ns(1.0) == cmp.OFFSET_EVALUATE_MIN_NS
    assert cmp.offset_evaluate_ns(7.27) == pytest.approx(21.81)
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.offset_evaluate_ns(math.nan)


# READING THE RUN
def test_read_decisions():
    rows = cmp.read_decisions(printed(steady()), BITS, VDD, "run")
    assert [row["delay_ns"] for row in rows] == pytest.approx([2.0] * BITS)
    assert all(row["high"] for row in rows)


def test_clock_falling_before_ready_fails():
    rows = steady()
    rows[4] = (2.0, 81.9, 82.0, VDD)
    with pytest.raises(cmp.ComparatorBenchError, match="decision 4"):
        cmp.read_decisions(printed(rows), BITS, VDD, "run")


@pytest.mark.parametrize("outp", [0.25 * VDD, 0.79 * VDD])
def test_output_between_the_rails_fails(outp):
    rows = steady()
    rows[2] = (2.0, 42.3, 42.0, outp)
    with pytest.raises(cmp.ComparatorBenchError, match="no decision 2"):
        cmp.read_decisions(printed(rows), BITS, VDD, "run")


def test_missing_or_garbled_decision_fails():
    values = printed(steady())
    del values["ready_7"]
    with pytest.raises(cmp.ComparatorBenchError, match="ready_7"):
        cmp.read_decisions(values, BITS, VDD, "run")
    values = printed(steady())
    values["delay_3"] = math.nan
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.read_decisions(values, BITS, VDD, "run")
    values = printed(steady())
    values["delay_3"] = -1e-9
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.read_decisions(values, BITS, VDD, "run")


def test_worst_delay_in_both_orders():
    assert cmp.worst_delay([{"delay_ns": 2.0}, {"delay_ns": 3.5}]) == (3.5, 1)
    assert cmp.worst_delay([{"delay_ns": 3.5}, {"delay_ns": 2.0}]) == (3.5, 0)
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.worst_delay([])


def test_charge():
    assert cmp.charge_fc({"charge_fc": 731.2}, "run") == 731.2
    for values in ({}, {"charge_fc": -5.0}, {"charge_fc": 0.0}, {"charge_fc": math.inf}, {"charge_fc": "731"}):
        with pytest.raises(cmp.ComparatorBenchError):
            cmp.charge_fc(values, "run")


# AGAINST THE SIZING
def test_error_against_the_sizing():
    # the check rows hold the charge within 15% and the delay within 25%; a factor of 2 is 100% or 50%
    assert cmp.error_pct(115.1, 100.0, "charge") > 15
    assert cmp.error_pct(114.9, 100.0, "charge") < 15
    assert cmp.error_pct(200.0, 100.0, "charge") == pytest.approx(100.0)
    assert cmp.error_pct(50.0, 100.0, "delay") == pytest.approx(50.0)
    assert cmp.error_pct(74.9, 100.0, "delay") > 25
    assert cmp.error_pct(125.1, 100.0, "delay") > 25
    for measured, predicted in ((0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, None)):
        with pytest.raises(cmp.ComparatorBenchError):
            cmp.error_pct(measured, predicted, "charge")


def test_trip_point_search():
    assert cmp.trip_point_mv(CORNER, lambda vin_v, name: vin_v > 1.234e-3) == pytest.approx(1.234, abs=0.02)
    assert cmp.trip_point_mv(CORNER, lambda vin_v, name: vin_v > -0.5e-3) == pytest.approx(-0.5, abs=0.02)
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.trip_point_mv(CORNER, lambda vin_v, name: True)
    with pytest.raises(cmp.ComparatorBenchError):
        cmp.trip_point_mv(CORNER, lambda vin_v, name: False)


# LIMIT OF THE CHARGE ROW
def test_charge_limit_takes_the_largest_corner():
    assert budget.charge_limit_fc({"tt": 731.0, "ff_hot": 895.6}, 20.0)["corner"] == "ff_hot"
    limit = budget.charge_limit_fc({"ff_hot": 895.6, "tt": 731.0}, 20.0)
    assert (limit["corner"], limit["limit_fc"]) == ("ff_hot", 1074.7)


@pytest.mark.parametrize("charges, margin", [
    ({}, 20.0), ({"tt": -1.0}, 20.0), ({"tt": math.nan}, 20.0), ({"tt": "731"}, 20.0), ({"tt": 731.0}, 0.0),
    ({"tt": 731.0}, math.nan),
])
def test_charge_limit_rejects_garbled_figures(charges, margin):
    with pytest.raises(budget.BudgetError):
        budget.charge_limit_fc(charges, margin)


def test_blocks_file():
    record = {"name": "sar10", "budget": {"comparator_charge_limit": budget.charge_limit_fc(
        {"tt": 731.0, "ff_hot": 895.6}, 20.0)}}
    text = blocks.text(record)
    assert text.startswith("# generated by rovsar.views.blocks from build/sar10/sizing.json")
    assert 'name = "block_comparator_charge"\nfigure = "comparator.charge_per_conversion_fc"\nmax = 1074.7\n' in text
    assert "895.6 fC at ff_hot, plus 20%" in text


@pytest.mark.parametrize("record", [
    {"name": "sar10"},
    {"name": "sar10", "budget": {"comparator_charge_limit": {"limit_fc": 1074.7, "corner": "ff_hot"}}},
    {"name": "sar10", "budget": {"comparator_charge_limit": {"limit_fc": -1.0, "corner": "ff_hot",
                                                             "charge_fc": 895.6, "margin_pct": 20.0}}},
    {"name": "sar10", "budget": {"comparator_charge_limit": {"limit_fc": 1074.7, "corner": "",
                                                             "charge_fc": 895.6, "margin_pct": 20.0}}},
    {"budget": {}},
])
def test_blocks_file_from_a_garbled_record(record):
    with pytest.raises(blocks.BlocksError):
        blocks.text(record)
