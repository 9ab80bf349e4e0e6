import math

import numpy as np
import pytest

from rovsar.model import sar
from rovsar.sizing.offset_yield import MINIMUM_SAMPLES, PARAMETERS, draw_offsets, offset_yield

MISMATCH = {"nmos": {"delvto": 0.0039, "factuo": 0.005}, "pmos": {"delvto": 0.0022, "factuo": 0.0033}}
DEVICES = [(("nmos", 4.0, 0.5), ("nmos", 4.0, 0.5)),
           (("pmos", 2.0, 0.5), ("pmos", 2.0, 0.5)),
           (("nmos", 1.0, 0.13), ("nmos", 1.0, 0.13)),
           (("pmos", 1.0, 0.13), ("pmos", 1.0, 0.13)),
           (("nmos", 0.5, 0.13), ("nmos", 0.5, 0.13))]
DECISIONS = 10
SEED = 3
UNIT_SIGMA = 0.012                       # capacitor-only yield near 0.99 at 0.5 LSB DNL and 1 LSB INL
VREF_V = 1.2
LSB_V = 2 * VREF_V / 2**DECISIONS


@pytest.fixture(scope="module")
def sensitivity():
    rng = np.random.default_rng(11)
    table = rng.uniform(0.2, 1.0, (DECISIONS, len(DEVICES), len(PARAMETERS))) * [1.0, 0.05]
    table[:, 0, 0] *= 3.0                # the input pair's threshold dominates, as in the comparator
    return table


def analytic_sigma(sensitivity, mismatch):
    device = np.array([[mismatch[kind][parameter] / math.sqrt(w_um * l_um) for parameter in PARAMETERS]
                       for (kind, w_um, l_um), _ in DEVICES])
    return np.sqrt((sensitivity**2 * 2 * device**2).sum(axis=(1, 2)))


# DRAWS
def test_sigma_matches_analytic(sensitivity):
    offsets = draw_offsets(sensitivity, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED)
    assert offsets.shape == (MINIMUM_SAMPLES, DECISIONS)
    expected = analytic_sigma(sensitivity, MISMATCH)
    assert offsets.std(axis=0) == pytest.approx(expected, rel=0.03)
    assert abs(offsets.mean(axis=0)).max() < 4 * expected.max() / math.sqrt(MINIMUM_SAMPLES)


@pytest.mark.parametrize("kind, parameter", [("nmos", "delvto"), ("pmos", "delvto")])
def test_doubled_sigma_breaks_match(sensitivity, kind, parameter):
    doubled = {name: dict(figures) for name, figures in MISMATCH.items()}
    doubled[kind][parameter] *= 2
    drawn = draw_offsets(sensitivity, DEVICES, doubled, MINIMUM_SAMPLES, SEED)[:, 4].std()
    assert drawn == pytest.approx(analytic_sigma(sensitivity, doubled)[4], rel=0.03)
    assert drawn != pytest.approx(analytic_sigma(sensitivity, MISMATCH)[4], rel=0.03)


def test_seed_repeats(sensitivity):
    first = draw_offsets(sensitivity, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED)
    assert np.array_equal(first, draw_offsets(sensitivity, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED))
    assert not np.allclose(first, draw_offsets(sensitivity, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED + 1))


def test_sides_cancel(sensitivity):
    offsets = draw_offsets(sensitivity, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED)
    swapped = [(side_b, side_a) for side_a, side_b in DEVICES]
    assert np.allclose(draw_offsets(sensitivity, swapped, MISMATCH, MINIMUM_SAMPLES, SEED), offsets)
    zero = {kind: {parameter: 0.0 for parameter in PARAMETERS} for kind in MISMATCH}
    assert not draw_offsets(sensitivity, DEVICES, zero, MINIMUM_SAMPLES, SEED).any()


def garbled_draws(sensitivity):
    negative = {"nmos": {"delvto": -0.0039, "factuo": 0.005}, "pmos": MISMATCH["pmos"]}
    no_factuo = {"nmos": {"delvto": 0.0039}, "pmos": MISMATCH["pmos"]}
    not_finite = {"nmos": {"delvto": math.nan, "factuo": 0.005}, "pmos": MISMATCH["pmos"]}
    wide = sensitivity.copy()
    wide[2, 1, 0] = math.inf
    return [
        (sensitivity[0], DEVICES, MISMATCH, "expected \\(decisions, pairs, 2\\)"),
        (np.concatenate([sensitivity, sensitivity[..., :1]], axis=-1), DEVICES, MISMATCH, "expected \\(decisions"),
        (sensitivity[:, :0], [], MISMATCH, "expected \\(decisions"),
        (sensitivity.astype(str), DEVICES, MISMATCH, "must be numbers"),
        (wide, DEVICES, MISMATCH, "sensitivity must be finite"),
        (sensitivity, DEVICES[:4], MISMATCH, "4 device pairs for 5"),
        (sensitivity, DEVICES[:4] + [(("nmos", 1.0, 0.13),)], MISMATCH, "pair 4: expected two"),
        (sensitivity, DEVICES[:4] + [(("nmos", 1.0), ("nmos", 1.0))], MISMATCH, "pair 4: expected two"),
        (sensitivity, DEVICES[:4] + [(("npn", 1.0, 0.13), ("npn", 1.0, 0.13))], MISMATCH, "pair 4: expected two"),
        (sensitivity, DEVICES[:4] + [(("nmos", -1.0, 0.13), ("nmos", 1.0, 0.13))], MISMATCH, "w_um is -1.0"),
        (sensitivity, DEVICES[:4] + [(("nmos", 1.0, 0.0), ("nmos", 1.0, 0.13))], MISMATCH, "l_um is 0.0"),
        (sensitivity, DEVICES[:4] + [(("nmos", "1u", 0.13), ("nmos", 1.0, 0.13))], MISMATCH, "w_um must be a number"),
        (sensitivity, DEVICES, negative, "nmos delvto sigma is -0.0039"),
        (sensitivity, DEVICES, not_finite, "nmos delvto sigma is nan"),
        (sensitivity, DEVICES, no_factuo, "mismatch of nmos has no factuo"),
    ]


def test_garbled_draws(sensitivity):
    for table, devices, mismatch, message in garbled_draws(sensitivity):
        with pytest.raises(ValueError, match=message):
            draw_offsets(table, devices, mismatch, MINIMUM_SAMPLES, SEED)


@pytest.mark.parametrize("samples, seed, message", [
    (MINIMUM_SAMPLES - 1, SEED, "9999 samples cannot resolve"),
    (40, SEED, "40 samples cannot resolve"),
    (1e4, SEED, "samples must be an integer"),
    (True, SEED, "samples must be an integer"),
    (MINIMUM_SAMPLES, None, "seed must be an integer"),
    (MINIMUM_SAMPLES, 3.0, "seed must be an integer"),
])
def test_draw_refuses_samples_and_seed(sensitivity, samples, seed, message):
    with pytest.raises(ValueError, match=message):
        draw_offsets(sensitivity, DEVICES, MISMATCH, samples, seed)


# YIELD
def test_tiny_offset_keeps_capacitor_yield_and_a_step_lowers_it(sensitivity):
    capacitor = sar.linearity_yield(UNIT_SIGMA, MINIMUM_SAMPLES, SEED, 0.5, 1.0, DECISIONS)
    assert 0.9 < capacitor < 1.0
    tiny = draw_offsets(sensitivity * 1e-6, DEVICES, MISMATCH, MINIMUM_SAMPLES, SEED)
    result = offset_yield(tiny, UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0)
    assert result["yield"] == capacitor
    assert result["samples"] == MINIMUM_SAMPLES
    assert result["dnl_p99_lsb"] <= result["dnl_max_lsb"]
    assert result["inl_p99_lsb"] <= result["inl_max_lsb"]

    stepped = tiny.copy()
    stepped[:, 1:] += LSB_V
    lowered = offset_yield(stepped, UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0)
    assert lowered["yield"] < capacitor - 0.5
    assert lowered["dnl_max_lsb"] > result["dnl_max_lsb"] + 0.5


@pytest.mark.parametrize("larger, smaller", [(3, 7), (7, 3)])
def test_largest_drift_in_both_orders(larger, smaller):
    rng = np.random.default_rng(5)
    offsets = rng.normal(0.0, 0.2e-3, (MINIMUM_SAMPLES, DECISIONS))
    offsets[:, larger] += rng.normal(0.0, 2e-3, MINIMUM_SAMPLES)
    offsets[:, smaller] += rng.normal(0.0, 1e-3, MINIMUM_SAMPLES)
    result = offset_yield(offsets, UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0)
    assert result["drift_decision"] == larger
    expected = (offsets[:, larger] - offsets[:, 0]).std(ddof=1) * 1e3
    assert result["drift_sigma_mv"] == pytest.approx(expected)
    assert result["drift_sigma_mv"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("change, message", [
    (lambda offsets: offsets[:MINIMUM_SAMPLES - 1], "9999 samples cannot resolve"),
    (lambda offsets: offsets[0], "expected \\(samples, decisions\\)"),
    (lambda offsets: offsets[:, :9], "expected 10 offsets per conversion"),
    (lambda offsets: np.where(np.arange(DECISIONS) == 4, math.nan, offsets), "offsets_v must be finite"),
    (lambda offsets: offsets.astype(str).astype(object) + "V", "array of volts"),
])
def test_yield_refuses_garbled_offsets(change, message):
    offsets = np.zeros((MINIMUM_SAMPLES, DECISIONS))
    with pytest.raises(ValueError, match=message):
        offset_yield(change(offsets), UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0)


@pytest.mark.parametrize("arguments, message", [
    ((-0.01, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0), "unit_sigma_rel must be finite and not negative"),
    ((math.nan, SEED, VREF_V, DECISIONS, 0.0, 0.5, 1.0), "unit_sigma_rel must be finite and not negative"),
    ((UNIT_SIGMA, None, VREF_V, DECISIONS, 0.0, 0.5, 1.0), "seed must be an integer"),
    ((UNIT_SIGMA, SEED, 0.0, DECISIONS, 0.0, 0.5, 1.0), "vref_v must be a positive number"),
    ((UNIT_SIGMA, SEED, VREF_V, DECISIONS, -1.0, 0.5, 1.0), "parasitic_p must be finite and not negative"),
    ((UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.0, 1.0), "dnl_limit_lsb is 0.0"),
    ((UNIT_SIGMA, SEED, VREF_V, DECISIONS, 0.0, 0.5, math.inf), "inl_limit_lsb is inf"),
])
def test_yield_refuses_garbled_arguments(arguments, message):
    with pytest.raises(ValueError, match=message):
        offset_yield(np.zeros((MINIMUM_SAMPLES, DECISIONS)), *arguments)
