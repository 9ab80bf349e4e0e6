import math

import numpy as np
import pytest

from rovsar.checks import sampling

VREF = 1.2
PHASES = 2.0 * np.pi * sampling.CYCLES * np.arange(sampling.POINTS) / sampling.POINTS


def tone(order, amplitude):
    return amplitude * np.sin(order * PHASES)


def record(t_wake=28.0, t_track=250.0, gap=1.2, recharge=4.2):
    return {"bootstrap": {"wake": {"t_wake_ns": t_wake, "recharge_in_hold_ns": recharge},
                          "timing": {"t_track_ns": t_track}},
            "logic": {"hold_gap_ns": gap, "off_share_of_vth": 0.5},
            "comparator": {"pair": {"vth_v": {"tt": {"nmos": 0.27}}}}}


# SPECTRUM
def test_pure_sine_has_no_spur_to_speak_of():
    assert sampling.sfdr_db(tone(1, 1.0)) > 250
    assert sampling.thd_db(tone(1, 1.0)) < -250


@pytest.mark.parametrize("third, fifth", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_and_thd_of_two_harmonics_in_both_orders(third, fifth):
    samples = tone(1, 1.0) + tone(3, third) + tone(5, fifth)
    assert sampling.sfdr_db(samples) == pytest.approx(60.0, abs=1e-6)
    assert sampling.thd_db(samples) == pytest.approx(10 * math.log10(1e-6 + 9e-8), abs=1e-6)
    assert sampling.largest_spur_bin(samples) == sampling.harmonic_bin(3 if third > fifth else 5, sampling.POINTS)


def test_spur_off_the_harmonics_counts_in_sfdr_only():
    off = sorted(set(range(1, 32)) - {sampling.harmonic_bin(order, 64) for order in sampling.HARMONICS} - {31})[0]
    samples = tone(1, 1.0) + 1e-3 * np.sin(2.0 * np.pi * off * np.arange(64) / 64) + tone(3, 1e-4)
    assert sampling.sfdr_db(samples) == pytest.approx(60.0, abs=1e-6)
    assert sampling.thd_db(samples) == pytest.approx(-80.0, abs=1e-6)


def test_dc_is_no_spur():
    assert sampling.sfdr_db(tone(1, 1.0) + 0.5 + tone(3, 1e-3)) == pytest.approx(60.0, abs=1e-6)


def test_harmonics_fold_into_the_first_zone():
    assert [sampling.harmonic_bin(order, 64) for order in sampling.HARMONICS] == [2, 29, 4, 27, 6, 25, 8, 23]


@pytest.mark.parametrize("samples", [tone(1, 1.0)[:63], tone(1, 1.0)[:2], np.zeros(64),
                                     np.append(tone(1, 1.0)[:63], np.nan), list(tone(1, 1.0)[:63]) + ["x"]])
def test_short_empty_or_garbled_records_fail(samples):
    with pytest.raises(sampling.SamplingError):
        sampling.sfdr_db(samples)


def test_thd_fails_where_a_harmonic_lands_on_dc():
    samples = np.sin(2.0 * np.pi * 16 * np.arange(64) / 64)
    with pytest.raises(sampling.SamplingError, match="fundamental or DC"):
        sampling.thd_db(samples, cycles=16)


# QUANTISER
def test_quantiser_levels_and_clipping():
    lsb = 2 * VREF / 2**16
    values = [0.0, 0.49 * lsb, 0.51 * lsb, -0.01 * lsb, VREF, VREF + 1.0, -VREF, -VREF - 1.0]
    assert sampling.quantise(values, VREF) == pytest.approx(
        [0.5 * lsb, 0.5 * lsb, 0.5 * lsb, -0.5 * lsb, VREF - 0.5 * lsb, VREF - 0.5 * lsb, -VREF + 0.5 * lsb,
         -VREF + 0.5 * lsb], abs=1e-12)


def test_quantiser_error_stays_within_half_a_level():
    values = np.linspace(-VREF, VREF * (1 - 1e-9), 10001)
    assert np.max(np.abs(sampling.quantise(values, VREF) - values)) <= VREF / 2**16 * (1 + 1e-9)


def test_quantised_full_scale_sine_stays_above_90_db():
    assert sampling.sfdr_db(sampling.quantise(tone(1, VREF), VREF)) > 90


@pytest.mark.parametrize("values, full_scale", [([0.1, float("nan")], VREF), ([0.1, None], VREF), ([0.1], 0.0),
                                                ([0.1], "x")])
def test_quantiser_garbled_input_fails(values, full_scale):
    with pytest.raises(sampling.SamplingError):
        sampling.quantise(values, full_scale)


# READING THE RUNS
def test_differences_and_order():
    figures = {f"top_p_{sample}": 0.6 + 0.001 * sample for sample in range(64)}
    figures.update({f"top_n_{sample}": 0.6 for sample in range(64)})
    values = sampling.differences(figures, range(64))
    assert sampling.ordered(values)[10] == pytest.approx(0.01)


@pytest.mark.parametrize("change", [lambda f: f.pop("top_n_5"), lambda f: f.update(top_p_5=float("nan")),
                                    lambda f: f.update(top_p_5="x")])
def test_missing_or_garbled_top_plate_fails(change):
    figures = {f"top_{side}_{sample}": 0.6 for side in "pn" for sample in range(64)}
    change(figures)
    with pytest.raises(sampling.SamplingError):
        sampling.differences(figures, range(64))


def test_record_with_a_sample_missing_or_extra_fails():
    values = {sample: 0.0 for sample in range(64)}
    with pytest.raises(sampling.SamplingError):
        sampling.ordered({sample: 0.0 for sample in range(63)})
    with pytest.raises(sampling.SamplingError):
        sampling.ordered({**values, 64: 0.0})


def test_gate_just_below_the_level_passes_and_just_above_fails():
    assert sampling.check_gates_off([0.01, 0.1349], 0.135) == pytest.approx(0.1349)
    for levels in ([0.01, 0.1351], [0.1351, 0.01]):
        with pytest.raises(sampling.SamplingError, match="read before it is held"):
            sampling.check_gates_off(levels, 0.135)


@pytest.mark.parametrize("levels", [[], [0.01, float("nan")], [0.01, "x"]])
def test_no_gate_or_garbled_gate_fails(levels):
    with pytest.raises(sampling.SamplingError):
        sampling.check_gates_off(levels, 0.135)


def test_missing_gate_read_fails():
    figures = {"gate_0_3": 0.0}
    with pytest.raises(sampling.SamplingError, match="gate_1_3"):
        sampling.gates_at_reads(figures, [3], 2)


# TIMING AND INPUT
def test_hold_covers_the_recharge_with_its_margin():
    plan = sampling.timing(record(recharge=4.2))
    assert plan.hold_ns == 13.0
    assert plan.read_ns(2) - plan.fall_ns(2) == pytest.approx(1.2)
    assert plan.start_ns(3) - plan.start_ns(2) == pytest.approx(263.0)
    assert sampling.timing(record(recharge=0.0)).hold_ns >= 1.2 + sampling.JUMP_NS + sampling.EDGE_NS


@pytest.mark.parametrize("broken", [record(gap=0.0), record(t_track=-1.0), record(recharge=float("nan")),
                                    record(t_wake="x"), {"bootstrap": {}}])
def test_missing_or_garbled_timing_fails(broken):
    with pytest.raises(sampling.SamplingError):
        sampling.timing(broken)


def test_gate_off_level_and_a_missing_corner():
    assert sampling.gate_off_v(record(), "tt") == pytest.approx(0.135)
    with pytest.raises(sampling.SamplingError, match="ss_cold"):
        sampling.gate_off_v(record(), "ss_cold")


def test_groups_count_every_sample_once_after_its_predecessor():
    parts = sampling.groups()
    counted = [sample for part in parts for sample in part[1:]]
    assert sorted(counted) == list(range(64))
    assert all(part[0] == (part[1] - 1) % 64 for part in parts)
    with pytest.raises(sampling.SamplingError):
        sampling.groups(64, 3)


def test_input_passes_each_sample_phase_as_sample_falls():
    plan = sampling.timing(record())
    samples = [63] + list(range(32))
    offsets = sampling.phase_offsets(samples, plan, 100e3)
    omega = 2 * math.pi * sampling.input_hz(100e3)
    for slot, sample in enumerate(samples):
        at = omega * plan.fall_ns(slot) * 1e-9 + offsets[slot]
        assert math.sin(at) == pytest.approx(math.sin(sampling.phase(sample)), abs=1e-12)
        assert math.cos(at) == pytest.approx(math.cos(sampling.phase(sample)), abs=1e-12)
    assert max(abs(b - a) for a, b in zip(offsets, offsets[1:])) <= math.pi


def test_deck_reads_each_counted_sample_in_its_hold():
    plan = sampling.timing(record())
    text = sampling.deck("header.spice", "sar10.spice", VREF, [31, 32, 33], plan, 100e3, 10)
    assert ".options reltol=1e-5" in text
    assert "top_p_31" not in text
    assert f"meas tran top_p_33 find v(xdut.topp) at={plan.read_ns(2):.4f}n" in text
    assert "gate_1_32 find v(xdut.xswn.g)" in text
    assert f"{plan.fall_ns(1):.4f}n 1.2 {plan.fall_ns(1) + 0.1:.4f}n 0" in text
    assert sampling.deck("h", "n", VREF, [31, 32], plan, 100e3, 10, gates=()).count("gate_") == 0


# HAND COMPARISON
def test_track_reads_hold_the_coherent_phases():
    plan = sampling.timing(record())
    fin = 100 * sampling.input_hz(100e3)
    reads = sampling.track_reads_ns(plan, fin)
    assert reads[0] >= 1.0 + 28.0 + sampling.SETTLE_NS
    for step, read in enumerate(reads):
        sample = sampling.track_sample(step)
        at = 2 * math.pi * fin * read * 1e-9
        assert math.sin(at) == pytest.approx(math.sin(sampling.phase(sample)), abs=1e-9)
    assert sorted(sampling.track_sample(step) for step in range(64)) == list(range(64))
