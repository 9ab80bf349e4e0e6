import math
from pathlib import Path

import numpy as np
from spicelib import RawRead

from rovsar import sim
from rovsar.checks import bench

BENCHES = Path(__file__).resolve().parents[2] / "benches"
RC_NOISE_BENCH = BENCHES / "noise_rc_noise.sp"
RC_TRAN_BENCH = BENCHES / "noise_rc_tran.sp"
HOLD_BENCH = BENCHES / "noise_hold.sp"
READ_BENCH = BENCHES / "noise_read.sp"
HOLD_CELL = BENCHES / "noise_hold.spice"
SEED = 1
DECISIONS = 10

# STATIC RC
RESISTOR_OHM = 50e3
CAPACITOR_F = 1e-12
STEPS_PER_TAU = 25      # NT = RC/25, which leaves the rms 0.9% low through the sinc^4 of the interpolation
RUN_TAU = 2500          # 62500 trnoise values, and a standard error of sqrt(RC/2T) = 1.4% on the rms
SETTLE_TAU = 20

# HOLD TIMING, ns
CONVERSIONS = 1000
READ_CONVERSIONS = 200
EDGE_NS = 0.05
TS_NS = 1.5             # unit source step, below the shortest spacing of rising CKC (2 ns)
TRACK_NS = (2.0, 4.0)
GAP_NS = (0.5, 1.5)     # between a SAMPLE edge and the nearest CKC edge
HIGH_NS = (1.0, 2.0)
LOW_NS = (1.0, 2.0)
TAKEN_NS = 0.3          # from a rising CKC until its take pulse is over
READ_BEFORE_FALL_NS = 0.1
VDD_V = 1.2
SAMPLE_HIGH = 0.99      # fraction of VDD above which SAMPLE counts as high


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive number")
    return float(value)


def _figures(figures, names, source):
    values = sim.require(figures, names, source)
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise sim.SimError(f"{source}: {name} = {value} is not a finite number")
    return values


def _run_to_end(figures, stop_s, source):
    points, end_s = _figures(figures, ["points", "end_s"], source)
    if end_s < stop_s * (1 - 1e-6):
        raise sim.SimError(f"{source}: the run ended at {end_s:.6g} s, before {stop_s:.6g} s")
    return int(points)


# STATIC RC AGAINST .NOISE
def trnoise_amplitude(density_v2_hz, nt_s):
    """NA of a trnoise source whose one-sided density at low frequency is density_v2_hz.

    trnoise draws a value of rms NA every NT and joins the values with straight lines. The values
    alone spread NA^2 evenly from 0 to 1/(2 NT), which is 2 NA^2 NT per hertz one-sided, and the
    straight lines keep that density at low frequency and roll it off toward 1/NT.
    """
    return math.sqrt(positive(density_v2_hz, "density") / (2.0 * positive(nt_s, "NT")))


def rc_noise_step(resistor_ohm=RESISTOR_OHM, capacitor_f=CAPACITOR_F):
    """NT for the RC, rounded so that its grid lands on round times."""
    return float(f"{resistor_ohm * capacitor_f / STEPS_PER_TAU:.6g}")


def rc_noise(folder, resistor_ohm=RESISTOR_OHM, capacitor_f=CAPACITOR_F):
    """Input-referred density at low frequency (V^2/Hz) and total output noise (V rms) from .noise."""
    deck = RC_NOISE_BENCH.read_text().format(resistor_ohm=resistor_ohm, capacitor_f=capacitor_f)
    figures = sim.run(deck, folder, "noise_rc_noise")
    source = f"{folder}/noise_rc_noise"
    density, total = _figures(figures, ["density_v2_hz", "total_v"], source)
    for name, value in (("density_v2_hz", density), ("total_v", total)):
        if value <= 0:
            raise sim.SimError(f"{source}: {name} = {value} is not a positive number")
    return {"density_v2_hz": density, "total_v": total}


def rc_tran_deck(na_v, nt_s, resistor_ohm=RESISTOR_OHM, capacitor_f=CAPACITOR_F, seed=SEED):
    tau = resistor_ohm * capacitor_f
    return RC_TRAN_BENCH.read_text().format(
        resistor_ohm=resistor_ohm, capacitor_f=capacitor_f, na_v=positive(na_v, "NA"), nt_s=positive(nt_s, "NT"),
        settle_s=SETTLE_TAU * tau, stop_s=(SETTLE_TAU + RUN_TAU) * tau, seed=seed)


def rc_transient(na_v, nt_s, folder, resistor_ohm=RESISTOR_OHM, capacitor_f=CAPACITOR_F):
    """rms at the capacitor of the noiseless RC driven by trnoise(NA, NT), and the time points it took."""
    figures = sim.run(rc_tran_deck(na_v, nt_s, resistor_ohm, capacitor_f), folder, "noise_rc_tran")
    source = f"{folder}/noise_rc_tran"
    rms_v, points = _figures(figures, ["rms_v", "points"], source)
    if rms_v <= 0:
        raise sim.SimError(f"{source}: rms_v = {rms_v} is not a positive number")
    return {"rms_v": rms_v, "points": int(points)}


def rc_check(folder, resistor_ohm=RESISTOR_OHM, capacitor_f=CAPACITOR_F):
    """.noise of the RC, a trnoise source sized from its density, and the transient rms it gives."""
    folder = Path(folder)
    noise = rc_noise(folder / "noise", resistor_ohm, capacitor_f)
    nt_s = rc_noise_step(resistor_ohm, capacitor_f)
    na_v = trnoise_amplitude(noise["density_v2_hz"], nt_s)
    tran = rc_transient(na_v, nt_s, folder / "tran", resistor_ohm, capacitor_f)
    return dict(noise, na_v=na_v, nt_s=nt_s, **tran)


# TIMING OF SAMPLE AND CKC
def hold_timing(conversions=CONVERSIONS, seed=SEED):
    """Irregular SAMPLE and CKC edges and one read instant inside every decision, in ns."""
    rng = np.random.default_rng(seed)
    rise = np.empty((conversions, DECISIONS))
    fall = np.empty((conversions, DECISIONS))
    read = np.empty((conversions, DECISIONS))
    sample_fall = np.empty(conversions)
    sample_rise = np.empty(conversions)
    time_ns = 0.0
    for conversion in range(conversions):
        time_ns += rng.uniform(*TRACK_NS)
        sample_fall[conversion] = time_ns
        time_ns += rng.uniform(*GAP_NS)
        for decision in range(DECISIONS):
            high = rng.uniform(*HIGH_NS)
            rise[conversion, decision] = time_ns
            fall[conversion, decision] = time_ns + high
            read[conversion, decision] = time_ns + rng.uniform(TAKEN_NS, high - READ_BEFORE_FALL_NS)
            time_ns += high + rng.uniform(*(LOW_NS if decision < DECISIONS - 1 else GAP_NS))
        sample_rise[conversion] = time_ns
    spacing = np.diff(rise.ravel())
    return {"rise": rise, "fall": fall, "read": read, "sample_fall": sample_fall, "sample_rise": sample_rise,
            "stop_ns": time_ns + TRACK_NS[0], "spacing_ns": float(spacing.min()) if spacing.size else math.inf}


def timing_file(timing, path):
    """d_source file of SAMPLE and CKC, with SAMPLE high from time zero."""
    events = [(0.0, 1, 0)]
    events += [(time_ns, 0, 0) for time_ns in timing["sample_fall"]]
    events += [(time_ns, 1, 0) for time_ns in timing["sample_rise"]]
    events += [(time_ns, 0, 1) for time_ns in timing["rise"].ravel()]
    events += [(time_ns, 0, 0) for time_ns in timing["fall"].ravel()]
    events.sort()
    lines = ["* time_s SAMPLE CKC"]
    lines += [f"{time_ns * 1e-9:.9e} {sample}s {ckc}s" for time_ns, sample, ckc in events]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_waves(path, names):
    """Time and the named vectors of an ngspice raw file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise sim.SimError(f"{path}: ngspice wrote no raw file")
    try:
        raw = RawRead(path, verbose=False)
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
        waves = [np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names]
    except Exception as error:   # spicelib raises its own types for a missing trace or a cut file
        raise sim.SimError(f"{path}: {error}") from None
    for name, wave in zip(("time", *names), (time, *waves)):
        if wave.size < 2 or wave.size != time.size or not np.all(np.isfinite(wave)):
            raise sim.SimError(f"{path}: {name} is empty, short or not finite")
    if np.any(np.diff(time) < 0):
        raise sim.SimError(f"{path}: time runs backwards")
    return time, waves


def held_values(time, wave, timing):
    """The wave at the read instant of every decision, conversions down and decisions across."""
    return np.interp(timing["read"].ravel() * 1e-9, time, wave).reshape(timing["read"].shape)


# HELD SOURCE PER DECISION
def decision_targets(rms_v):
    """Ten positive rms values in volts, decision 0 first."""
    values = list(rms_v)
    if len(values) != DECISIONS:
        raise ValueError(f"{len(values)} rms values given, one for each of {DECISIONS} decisions expected")
    return [positive(value, f"rms of decision {index}") for index, value in enumerate(values)]


def _params(values):
    return " ".join(f"r{index}={value:.9g}" for index, value in enumerate(values))


def hold_deck(rms_v, timing, timing_path, raw_path, seed=SEED):
    targets = decision_targets(rms_v)
    if not TS_NS < timing["spacing_ns"]:
        raise ValueError(f"unit source step {TS_NS} ns is not below the shortest CKC spacing "
                         f"{timing['spacing_ns']:.3f} ns")
    return HOLD_BENCH.read_text().format(
        hold_cell=HOLD_CELL, vdd_v=VDD_V, ts_s=TS_NS * 1e-9, stop_s=timing["stop_ns"] * 1e-9, seed=seed,
        timing=Path(timing_path).resolve(), edge_s=EDGE_NS * 1e-9, raw=Path(raw_path).resolve(),
        rms_params=_params(targets))


def hold_drift(time, out, values, timing):
    """Largest move of OUT from its read value, from the end of each take to the next rising CKC or SAMPLE."""
    following = np.concatenate([timing["rise"][:, 1:], timing["sample_rise"][:, None]], axis=1)
    starts = (timing["rise"].ravel() + TAKEN_NS) * 1e-9
    ends = following.ravel() * 1e-9
    window = np.searchsorted(starts, time, side="right") - 1
    inside = (window >= 0) & (time < ends[np.clip(window, 0, None)])
    if not inside.any():
        raise sim.SimError("no time point falls inside a hold")
    return float(np.max(np.abs(out[inside] - values.ravel()[window[inside]])))


def hold_result(time, out, sample, timing, rms_v):
    """rms of every decision at its read instants, correlation with the decision before, drift and OUT in track."""
    targets = np.array(decision_targets(rms_v))
    values = held_values(time, out, timing)
    units = values / targets
    correlation = {}
    for decision in range(1, DECISIONS):
        now, before = units[:, decision], units[:, decision - 1]
        correlation[decision] = float(np.sum(now * before) / math.sqrt(np.sum(now ** 2) * np.sum(before ** 2)))
    track = sample >= SAMPLE_HIGH * VDD_V
    if not track.any():
        raise sim.SimError("SAMPLE was never high, so OUT in track was not checked")
    return {"rms_v": [float(value) for value in np.sqrt(np.mean(values ** 2, axis=0))],
            "correlation": correlation, "drift_v": hold_drift(time, out, values, timing),
            "track_max_v": float(np.max(np.abs(out[track]))), "reads": values.shape[0]}


def hold(rms_v, folder, conversions=CONVERSIONS, seed=SEED):
    """Static run of the held source over irregular conversions, read once inside every decision."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = hold_timing(conversions, seed)
    timing_path = timing_file(timing, folder / "noise_hold_timing.txt")
    raw_path = folder / "noise_hold_waves.raw"   # noise_hold.raw is the batch raw file, which ngspice empties
    figures = sim.run(hold_deck(rms_v, timing, timing_path, raw_path, seed), folder, "noise_hold")
    points = _run_to_end(figures, timing["stop_ns"] * 1e-9, f"{folder}/noise_hold")
    time, (out, sample) = read_waves(raw_path, ["v(out)", "v(sample)"])
    return dict(hold_result(time, out, sample, timing, rms_v), points=points)


def worst_decision(measured, targets, tolerance):
    """Decision whose rms lies furthest from its target, that difference, and whether every decision passes."""
    measured = list(measured)
    targets = decision_targets(targets)
    if len(measured) != len(targets):
        raise ValueError(f"{len(measured)} measured rms values against {len(targets)} targets")
    differences = [bench.within(value, target, tolerance, ValueError)[0] for value, target in zip(measured, targets)]
    index = max(range(len(differences)), key=lambda position: abs(differences[position]))
    return index, differences[index], all(abs(difference) <= tolerance for difference in differences)


def largest_correlation(correlation):
    """Decision whose value correlates most with the decision before, by magnitude, and that correlation."""
    if not correlation:
        raise ValueError("no correlations given")
    for index, value in correlation.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"correlation of decision {index} {value!r} is not a finite number")
    index = max(correlation, key=lambda decision: abs(correlation[decision]))
    return index, correlation[index]


# TRNOISE AGAINST TRRANDOM READ AT INSTANTS
def read_deck(na_v, nt_s, timing, timing_path, raw_path, seed=SEED):
    return READ_BENCH.read_text().format(
        hold_cell=HOLD_CELL, vdd_v=VDD_V, na_v=positive(na_v, "NA"), nt_s=positive(nt_s, "NT"),
        stop_s=timing["stop_ns"] * 1e-9, seed=seed, timing=Path(timing_path).resolve(), edge_s=EDGE_NS * 1e-9,
        raw=Path(raw_path).resolve(), unit_params=_params([1.0] * DECISIONS))


def read_comparison(na_v, nt_s, folder, conversions=READ_CONVERSIONS, seed=SEED):
    """rms over NA of trnoise(NA, NT) and of a Gaussian trrandom(NT, NA), each read once inside every decision."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = hold_timing(conversions, seed)
    timing_path = timing_file(timing, folder / "noise_read_timing.txt")
    raw_path = folder / "noise_read_waves.raw"
    figures = sim.run(read_deck(na_v, nt_s, timing, timing_path, raw_path, seed), folder, "noise_read")
    points = _run_to_end(figures, timing["stop_ns"] * 1e-9, f"{folder}/noise_read")
    time, (trnoise, trrandom) = read_waves(raw_path, ["v(trnoise_read)", "v(trrandom_read)"])
    ratios = {name: float(np.sqrt(np.mean(held_values(time, wave, timing) ** 2)))
              for name, wave in (("trnoise_ratio", trnoise), ("trrandom_ratio", trrandom))}
    return dict(ratios, reads=timing["read"].size, points=points)
