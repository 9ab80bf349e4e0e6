import math
import tomllib

import numpy as np
import pytest

from rovsar import sim
from rovsar.checks import noise_sources as noise
from rovsar.checks.drivers import within

from conftest import ROOT

TARGETS_V = tomllib.loads((ROOT / "tests" / "cases" / "noise_decisions.toml").read_text())["rms_v"]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15                 # ngspice's default 27 C
RC_TOLERANCE = 0.10             # transient rms of the trnoise-driven RC against the .noise total, relative
NOISE_TOLERANCE = 0.01          # .noise density against 4kTR and total against kT/C, relative
READ_TOLERANCE = 0.08           # read rms over NA against sqrt(2/3) (trnoise) and 1 (trrandom); 2000 reads, 1.6% error
HOLD_TOLERANCE = 0.10           # rms of every decision against its target; 1000 reads each, 2.2% standard error
CORRELATION_MAX = 0.2           # between neighbouring decisions; 1000 pairs, 0.032 standard error
DRIFT_MAX_V = 0.3e-6            # move of OUT inside a hold, a thousandth of the smallest target
TRACK_MAX_V = 1e-9              # OUT while SAMPLE is high
TRNOISE_LOSS = math.sqrt(2 / 3)  # rms of a straight line between two independent values, at a uniform instant


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return noise.rc_check(tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def read(rc, tmp_path_factory):
    return noise.read_comparison(rc["na_v"], rc["nt_s"], tmp_path_factory.mktemp("read"))


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    return noise.hold(TARGETS_V, folder), folder


# STATIC RC AGAINST .NOISE
def test_noise_of_the_rc_is_ktc(rc):
    assert within(rc["density_v2_hz"], 4 * BOLTZMANN * KELVIN * noise.RESISTOR_OHM, NOISE_TOLERANCE)[1]
    assert within(rc["total_v"], math.sqrt(BOLTZMANN * KELVIN / noise.CAPACITOR_F), NOISE_TOLERANCE)[1]
    assert not within(2 * rc["density_v2_hz"], 4 * BOLTZMANN * KELVIN * noise.RESISTOR_OHM, NOISE_TOLERANCE)[1]


def test_trnoise_against_noise(rc):
    difference, passes = within(rc["rms_v"], rc["total_v"], RC_TOLERANCE)
    assert passes, f"transient {rc['rms_v'] * 1e6:.2f} uV against .noise {rc['total_v'] * 1e6:.2f} uV " \
                   f"({difference:+.1%})"


def test_enough_time_points(rc):
    assert noise.RUN_TAU * noise.STEPS_PER_TAU >= 50000
    assert rc["points"] >= 2 * noise.RUN_TAU * noise.STEPS_PER_TAU


def test_trnoise_with_nt_doubled_fails(rc, tmp_path):
    doubled = noise.rc_transient(rc["na_v"], 2 * rc["nt_s"], tmp_path)
    assert not within(doubled["rms_v"], rc["total_v"], RC_TOLERANCE)[1], doubled["rms_v"]


def test_factor_of_two_breaks_the_rc_check(rc):
    assert not within(rc["rms_v"], 2 * rc["total_v"], RC_TOLERANCE)[1]
    assert not within(rc["rms_v"], rc["total_v"] / 2, RC_TOLERANCE)[1]


def test_rc_tolerance_edges():
    assert within(1.0999, 1.0, RC_TOLERANCE)[1]
    assert not within(1.1001, 1.0, RC_TOLERANCE)[1]
    assert within(0.9001, 1.0, RC_TOLERANCE)[1]
    assert not within(0.8999, 1.0, RC_TOLERANCE)[1]


def test_amplitude_from_the_one_sided_density():
    assert noise.trnoise_amplitude(8e-16, 2e-9) == pytest.approx(math.sqrt(2e-7), rel=1e-12)
    assert noise.trnoise_amplitude(8e-16, 4e-9) == pytest.approx(noise.trnoise_amplitude(8e-16, 2e-9) / math.sqrt(2))
    assert noise.rc_noise_step() == 2e-9


@pytest.mark.parametrize("density, nt", [(0.0, 1e-9), (-1e-16, 1e-9), (1e-16, 0.0), (float("nan"), 1e-9),
                                         ("1e-16", 1e-9), (1e-16, None)])
def test_garbled_amplitude_inputs(density, nt):
    with pytest.raises(ValueError):
        noise.trnoise_amplitude(density, nt)


# TRNOISE AGAINST TRRANDOM READ AT INSTANTS
def test_trnoise_read_at_instants_loses_its_rms(read):
    difference, passes = within(read["trnoise_ratio"], TRNOISE_LOSS, READ_TOLERANCE)
    assert passes, f"trnoise read at {read['trnoise_ratio']:.3f} of NA ({difference:+.1%} from sqrt(2/3))"
    assert not within(read["trnoise_ratio"], 1.0, READ_TOLERANCE)[1]


def test_trrandom_read_at_instants_keeps_its_rms(read):
    difference, passes = within(read["trrandom_ratio"], 1.0, READ_TOLERANCE)
    assert passes, f"trrandom read at {read['trrandom_ratio']:.3f} of NA ({difference:+.1%})"
    assert not within(read["trrandom_ratio"], TRNOISE_LOSS, READ_TOLERANCE)[1]


def test_factor_of_two_breaks_the_read_check(read):
    for ratio, expected in ((read["trnoise_ratio"], TRNOISE_LOSS), (read["trrandom_ratio"], 1.0)):
        assert not within(ratio, 2 * expected, READ_TOLERANCE)[1]
        assert not within(ratio, expected / 2, READ_TOLERANCE)[1]


def test_read_count(read):
    assert read["reads"] == noise.READ_CONVERSIONS * noise.DECISIONS == 2000


def test_read_tolerance_edges():
    assert within(1.0799, 1.0, READ_TOLERANCE)[1]
    assert not within(1.0801, 1.0, READ_TOLERANCE)[1]
    assert within(0.9201, 1.0, READ_TOLERANCE)[1]
    assert not within(0.9199, 1.0, READ_TOLERANCE)[1]


# HELD SOURCE PER DECISION
def test_every_decision_holds_its_rms(held):
    result, _ = held
    index, difference, passes = noise.worst_decision(result["rms_v"], TARGETS_V, HOLD_TOLERANCE)
    assert passes, f"decision {index}: {result['rms_v'][index] * 1e3:.4f} mV against " \
                   f"{TARGETS_V[index] * 1e3:.4f} mV ({difference:+.1%})"
    assert result["reads"] == noise.CONVERSIONS >= 1000


def test_rms_list_doubled_fails(held):
    result, _ = held
    assert not noise.worst_decision(result["rms_v"], [2 * value for value in TARGETS_V], HOLD_TOLERANCE)[2]
    assert not noise.worst_decision(result["rms_v"], [value / 2 for value in TARGETS_V], HOLD_TOLERANCE)[2]


@pytest.mark.parametrize("shift", [1, -1])
def test_decision_index_follows_ckc(held, shift):
    result, _ = held
    assert not noise.worst_decision(result["rms_v"], np.roll(TARGETS_V, shift).tolist(), HOLD_TOLERANCE)[2]


def test_new_value_at_every_rising_ckc(held):
    result, _ = held
    index, value = noise.largest_correlation(result["correlation"])
    assert abs(value) <= CORRELATION_MAX, f"decision {index} correlates {value:+.3f} with the decision before"


def test_value_held_until_the_next_rising_ckc(held):
    result, _ = held
    assert result["drift_v"] <= DRIFT_MAX_V, result["drift_v"]


def test_ground_while_sample_is_high(held):
    result, _ = held
    assert result["track_max_v"] <= TRACK_MAX_V, result["track_max_v"]


def test_hold_tolerance_edges():
    assert noise.worst_decision([1.0999e-3] * 10, [1e-3] * 10, HOLD_TOLERANCE)[2]
    assert not noise.worst_decision([1.1001e-3] + [1e-3] * 9, [1e-3] * 10, HOLD_TOLERANCE)[2]
    assert noise.worst_decision([0.9001e-3] * 10, [1e-3] * 10, HOLD_TOLERANCE)[2]
    assert not noise.worst_decision([1e-3] * 9 + [0.8999e-3], [1e-3] * 10, HOLD_TOLERANCE)[2]


def test_worst_decision_in_both_orders():
    measured = [1e-3] * 10
    measured[2], measured[7] = 1.05e-3, 0.92e-3
    assert noise.worst_decision(measured, [1e-3] * 10, HOLD_TOLERANCE)[:2] == (7, pytest.approx(-0.08))
    measured[2], measured[7] = 0.92e-3, 1.05e-3
    assert noise.worst_decision(measured, [1e-3] * 10, HOLD_TOLERANCE)[:2] == (2, pytest.approx(-0.08))


def test_largest_correlation_in_both_orders():
    assert noise.largest_correlation({1: 0.05, 2: -0.12, 3: 0.08}) == (2, -0.12)
    assert noise.largest_correlation({1: -0.12, 2: 0.05, 3: 0.08}) == (1, -0.12)


def test_correlation_limit_edges():
    assert abs(noise.largest_correlation({1: 0.1999})[1]) <= CORRELATION_MAX
    assert abs(noise.largest_correlation({1: -0.2001})[1]) > CORRELATION_MAX
    assert abs(noise.largest_correlation({1: 0.15})[1]) <= CORRELATION_MAX
    assert abs(noise.largest_correlation({1: 0.30})[1]) > CORRELATION_MAX


def _synthetic(conversions=3, drift_v=0.0, track_v=0.0):
    """A timing and an OUT that holds one value per decision, stepping by drift_v at the end of every hold."""
    timing = noise.hold_timing(conversions, seed=5)
    units = np.random.default_rng(5).standard_normal((conversions, noise.DECISIONS))
    values = units * np.array(TARGETS_V)
    following = np.concatenate([timing["rise"][:, 1:], timing["sample_rise"][:, None]], axis=1)
    time, out = [0.0], [track_v]
    for start, end, value in zip(timing["rise"].ravel(), following.ravel(), values.ravel()):
        take = start + noise.TAKEN_NS
        time += [start * 1e-9, take * 1e-9, (end - 0.002) * 1e-9, (end - 0.001) * 1e-9]
        out += [out[-1], value, value, value + drift_v]
    time, out = np.array(time), np.array(out)
    sample = np.zeros_like(time)
    sample[0] = noise.VDD_V
    return timing, time, out, sample, values


def test_synthetic_hold_is_read_exactly():
    timing, time, out, sample, values = _synthetic()
    result = noise.hold_result(time, out, sample, timing, TARGETS_V)
    assert result["rms_v"] == pytest.approx(np.sqrt(np.mean(values ** 2, axis=0)).tolist(), rel=1e-3)
    assert result["drift_v"] == pytest.approx(0.0, abs=1e-12)


def test_drift_limit_and_factor_of_two():
    for drift_v, passes in ((0.2e-6, True), (0.4e-6, False), (0.29e-6, True), (0.31e-6, False)):
        timing, time, out, sample, _ = _synthetic(drift_v=drift_v)
        drift = noise.hold_result(time, out, sample, timing, TARGETS_V)["drift_v"]
        assert (drift <= DRIFT_MAX_V) == passes, drift


def test_track_limit_and_factor_of_two():
    for track_v, passes in ((0.6e-9, True), (1.2e-9, False), (0.99e-9, True), (1.01e-9, False)):
        timing, time, out, sample, _ = _synthetic(track_v=track_v)
        track = noise.hold_result(time, out, sample, timing, TARGETS_V)["track_max_v"]
        assert (track <= TRACK_MAX_V) == passes, track


# TIMING OF SAMPLE AND CKC
def test_timing_is_irregular_and_in_order():
    timing = noise.hold_timing()
    rise, fall, read = timing["rise"], timing["fall"], timing["read"]
    assert rise.shape == (noise.CONVERSIONS, noise.DECISIONS)
    assert np.all(np.diff(rise.ravel()) > 0)
    assert noise.TS_NS < timing["spacing_ns"]
    assert np.std(np.diff(rise, axis=1)) > 0.2
    assert np.all(read >= rise + noise.TAKEN_NS) and np.all(read <= fall - noise.READ_BEFORE_FALL_NS)
    assert np.all(timing["sample_fall"] < rise[:, 0]) and np.all(fall[:, -1] < timing["sample_rise"])
    assert np.all(timing["sample_rise"][:-1] < timing["sample_fall"][1:])


def test_timing_file_has_every_edge(tmp_path):
    timing = noise.hold_timing(4)
    lines = noise.timing_file(timing, tmp_path / "timing.txt").read_text().splitlines()[1:]
    states = [line.split()[1:] for line in lines]
    assert states[0] == ["1s", "0s"]
    ckc = [state[1] for state in states]
    rising = sum(1 for before, after in zip(ckc, ckc[1:]) if (before, after) == ("0s", "1s"))
    assert rising == 4 * noise.DECISIONS
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_unit_step_not_below_the_spacing_fails(tmp_path):
    timing = dict(noise.hold_timing(2), spacing_ns=noise.TS_NS)
    with pytest.raises(ValueError, match="shortest CKC spacing"):
        noise.hold_deck(TARGETS_V, timing, tmp_path / "timing.txt", tmp_path / "waves.raw")


# MISSING OR GARBLED RESULT
@pytest.mark.parametrize("targets", [TARGETS_V[:9], TARGETS_V + [0.3e-3], [float("nan")] + TARGETS_V[1:],
                                     [-0.3e-3] + TARGETS_V[1:], ["0.3e-3"] + TARGETS_V[1:], [True] + TARGETS_V[1:]])
def test_garbled_targets(targets):
    with pytest.raises(ValueError):
        noise.decision_targets(targets)


def test_garbled_correlation():
    with pytest.raises(ValueError):
        noise.largest_correlation({})
    with pytest.raises(ValueError):
        noise.largest_correlation({1: float("nan")})


def test_missing_raw_file(tmp_path):
    with pytest.raises(sim.SimError, match="no raw file"):
        noise.read_waves(tmp_path / "none.raw", ["v(out)"])
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(sim.SimError, match="no raw file"):
        noise.read_waves(tmp_path / "empty.raw", ["v(out)"])


def test_missing_vector(held):
    _, folder = held
    with pytest.raises(sim.SimError, match="v\\(nosuchnode\\)"):
        noise.read_waves(folder / "noise_hold_waves.raw", ["v(nosuchnode)"])


def test_cut_raw_file(held, tmp_path):
    _, folder = held
    text = (folder / "noise_hold_waves.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(text[: len(text) // 2])
    with pytest.raises(sim.SimError):
        noise.read_waves(tmp_path / "cut.raw", ["v(out)", "v(sample)"])
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + text[-64:])
    with pytest.raises(sim.SimError):
        noise.read_waves(tmp_path / "garbled.raw", ["v(out)"])


@pytest.mark.parametrize("log", ["", "points = 1200\n", "end_s = 4.1e-5\n", "points = 1200\nend_s = abc\n"])
def test_missing_figures(log):
    with pytest.raises(sim.SimError, match="printed no"):
        noise._run_to_end(sim.parse_figures(log), 4.1e-5, "noise_hold")


def test_non_numeric_figure():
    with pytest.raises(sim.SimError, match="unparsed figure"):
        sim.parse_figures("points = 1200\nend_s = 4.1e-5e\n")


def test_run_stopped_early():
    with pytest.raises(sim.SimError, match="before"):
        noise._run_to_end({"points": 1200.0, "end_s": 2e-5}, 4.1e-5, "noise_hold")
    with pytest.raises(sim.SimError, match="not a finite"):
        noise._run_to_end({"points": float("nan"), "end_s": 4.1e-5}, 4.1e-5, "noise_hold")


def test_sample_never_high_fails():
    timing, time, out, sample, _ = _synthetic()
    with pytest.raises(sim.SimError, match="SAMPLE was never high"):
        noise.hold_result(time, out, np.zeros_like(sample), timing, TARGETS_V)


def test_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "HOLD_CELL", tmp_path / "nosuchcell.spice")
    with pytest.raises(sim.SimError):
        noise.hold(TARGETS_V, tmp_path / "run", conversions=2)


def test_hold_with_the_comparator_s_own_noise(built, tmp_path):
    # the per-decision rms of the sizing at its noisiest corner, as the fft bench will take it
    _, record = built
    comparator = record["comparator"]
    corner = max(comparator["noise_worst_uv"], key=lambda name: comparator["noise_worst_uv"][name])
    targets = [row["noise_uv"] * 1e-6 for row in comparator["decisions"][corner]]
    result = noise.hold(targets, tmp_path)
    index, difference, passes = noise.worst_decision(result["rms_v"], targets, HOLD_TOLERANCE)
    assert passes, f"decision {index}: {difference:+.1%}"
    assert not noise.worst_decision(result["rms_v"], [2 * value for value in targets], HOLD_TOLERANCE)[2]
