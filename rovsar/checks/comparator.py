import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from rovsar import kit, sim
from rovsar.checks import bench, powerdown
from rovsar.checks.noise_sources import read_waves
from rovsar.sizing import budget
from rovsar.sizing import comparator as sizing

BOLTZMANN = 1.380649e-23
LEVELS = 11                 # input levels of the decision-probability run
SPAN_SIGMAS = 2.5           # levels from -2.5 to +2.5 predicted sigma
STEPS_PER_WINDOW = 8        # held noise values per integration window
RESET_NS = 1.5
QUIET = 1e-3                # a device below this share of the pair's gm gets no source
SEARCH_SPAN_V = 0.03        # trip-point search from -30 to +30 mV
SEARCH_STEPS = 12


class CheckError(RuntimeError):
    pass


def design(record):
    sizes = {device["group"]: (device["w_um"], device["l_um"]) for device in record["devices"]}
    return sizing.Design(sizes)


def _node(name):
    if name == "VSSA":
        return "0"
    if name in ("INP", "INN", "CKC", "OUTP", "OUTN", "RDY", "VDDS"):
        return name
    return f"x1.{name.lower()}"


# NOISY COPY
def operating_deck(corner, cell, mode, hold_v):
    """The first stage held still, as in the .noise run, with every device's gm and |ids| printed."""
    lines = [f"* comparator operating point, {corner.name}\n", kit.corner_header(corner), cell.netlist(),
             f"VDD VDDS 0 {corner.vdda_v}\n", f"VCK CKC 0 {corner.vdda_v}\n",
             f"VP INP 0 {mode}\n", f"VN INN 0 {mode}\n",
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             f"VHA x1.da 0 {hold_v}\n", f"VHB x1.db 0 {hold_v}\n",
             f"VLA x1.la 0 {corner.vdda_v}\n", f"VLB x1.lb 0 {corner.vdda_v}\n",
             ".control\nop\n"]
    names = []
    for device in cell.devices():
        for figure in ("gm", "ids"):
            vector = sizing.model_vector(1, device["name"], figure, device["kind"])
            lines.append(f"let {figure}_{device['name'].lower()} = abs({vector})\n")
            names.append(f"{figure}_{device['name'].lower()}")
    lines.append("print " + " ".join(names) + "\n.endc\n.end\n")
    return "".join(lines)


def gamma(white_v_rthz, gm_s, temp_c):
    """Channel-noise factor of the pair from its .noise density: two devices, each 4kT gamma gm, over gm^2."""
    if not (white_v_rthz > 0 and gm_s > 0):
        raise CheckError(f"noise density {white_v_rthz} and gm {gm_s} must be positive")
    return white_v_rthz**2 * gm_s / (8.0 * BOLTZMANN * (temp_c + 273.15))


def held_sigma_a(density_a2_hz, step_s):
    """rms of a held Gaussian source whose one-sided density at low frequency is density_a2_hz.

    A value held for step_s has a two-sided density of sigma^2 step_s at low frequency.
    """
    return math.sqrt(density_a2_hz / (2.0 * step_s))


def input_levels(sigma_v, decisions, seed):
    levels = np.linspace(-SPAN_SIGMAS, SPAN_SIGMAS, LEVELS) * sigma_v
    order = np.random.default_rng(seed).permutation(np.resize(np.arange(LEVELS), decisions))
    return levels[order]


def sensed_netlist(text, devices):
    """The cell's subckt with a 0 V source VS<name> between each of devices and its source node."""
    lines = text.splitlines(keepends=True)
    for device in devices:
        name, source = device["name"], device["source"]
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{name}"]]
        pins = [device[pin] for pin in ("drain", "gate", "source", "bulk")]
        if len(found) != 1 or lines[found[0]].split()[1:5] != pins:
            raise CheckError(f"the cell has no single line X{name} {' '.join(pins)} to sense")
        terminals = lines[found[0]].split()
        terminals[3] = f"{source}_{name}"
        lines[found[0]] = " ".join(terminals) + f"\nVS{name} {source}_{name} {source} 0\n"
    return "".join(lines)


def noise_source(device, sigma_a, current_a, step_s):
    """A held unit Gaussian and the channel current it drives, of rms sigma_a at the held current current_a.

    The channel noise is 4kT gamma gm with gm taken proportional to the drain current, as in weak inversion,
    so the variance follows the current in the device's own sense source relative to current_a.
    """
    name = device["name"]
    if not current_a > 0:
        raise CheckError(f"{name} carries {current_a} A at the operating point")
    return (f"VU{name} UNIT_{name} 0 dc 0 trrandom(2 {step_s:.4e} 0 1 0)\n"
            f"BN{name} {_node(device['drain'])} {_node(device['source'])} "
            f"I=v(UNIT_{name})*{sigma_a:.6e}*sqrt(abs(i(v.x1.vs{name.lower()}))/{current_a:.6e})\n")


def noisy_deck(corner, cell, transconductance, currents, noise_gamma, mode, inputs, step_s, evaluate_s, seed,
               raw_path):
    """The comparator with a held Gaussian current across each channel, deciding once per input."""
    vdd = corner.vdda_v
    sources, period = sizing.cycle_sources(vdd, [(mode, value) for value in inputs], RESET_NS * 1e-9, evaluate_s)
    kt4 = 4.0 * BOLTZMANN * (corner.temp_c + 273.15)
    floor = QUIET * transconductance["MINA"]
    noisy = [device for device in cell.devices() if transconductance[device["name"]] > floor]
    lines = [f"* comparator with channel noise, {corner.name}\n", kit.corner_header(corner),
             sensed_netlist(cell.netlist(), noisy), f".options seed={seed}\n", f"VDD VDDS 0 {vdd}\n", sources,
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n"]
    for device in noisy:
        sigma = held_sigma_a(kt4 * noise_gamma * transconductance[device["name"]], step_s)
        lines.append(noise_source(device, sigma, currents[device["name"]], step_s))
    lines += [".control\n", f"tran {step_s:.4e} {len(inputs) * period:.6e}\n",
              f"write {raw_path} v(OUTP)\n", ".endc\n.end\n"]
    return "".join(lines), period


def decisions_read(time, outp, period, count, vdd):
    """OUTP just before each falling CKC: True where the comparator said INP is higher."""
    instants = (np.arange(count) + 1) * period - 0.1e-9
    if instants[-1] > time[-1]:
        raise CheckError(f"the noisy run stopped at {time[-1]:.3e} s, before its last decision")
    return np.interp(instants, time, outp) > vdd / 2


def fit_sigma(inputs, decided):
    """Mean and sigma of a Gaussian decision threshold, by maximum likelihood."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if inputs.shape != decided.shape or inputs.size < 20 or not np.all(np.isfinite(inputs)):
        raise CheckError("decisions and inputs must be matching finite arrays of at least 20")
    if decided.all() or not decided.any():
        raise CheckError("every decision went one way; the inputs do not straddle the threshold")
    scale = float(np.ptp(inputs)) or 1.0

    def cost(parameters):
        mean, log_sigma = parameters
        probability = norm.cdf((inputs / scale - mean) / math.exp(log_sigma))
        probability = np.clip(probability, 1e-12, 1 - 1e-12)
        return -np.sum(np.where(decided, np.log(probability), np.log(1 - probability)))

    result = minimize(cost, [0.0, math.log(0.2)], method="Nelder-Mead",
                      options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 2000})
    if not result.success:
        raise CheckError(f"the threshold fit did not converge ({result.message})")
    return float(result.x[0] * scale), float(math.exp(result.x[1]) * scale)


def noise_check(record, spec, corner, decision, folder, seed=1):
    """Decision probability of the noisy copy at one decision's common mode against the predicted sigma."""
    folder = Path(folder)
    cell = design(record)
    row = record["decisions"][corner.name][decision]
    predicted_v = row["noise_uv"] * 1e-6
    mode = row["common_mode_v"]
    hold = record["pair"]["vth_v"][corner.name]["pmos"] / 2
    figures = sim.run(operating_deck(corner, cell, mode, round(hold, 4)), folder / "operating", "op")
    transconductance, currents = (
        {device["name"]: sim.require(figures, [f"{figure}_{device['name'].lower()}"], "operating point")[0]
         for device in cell.devices()} for figure in ("gm", "ids"))
    noise_gamma = gamma(row["white_nv_rthz"] * 1e-9, transconductance["MINA"], corner.temp_c)
    count = spec.comparator.noise_check_decisions
    inputs = input_levels(predicted_v, count, seed)
    window = min(item["window_ns"] for item in record["decisions"][corner.name]) * 1e-9
    evaluate = 1.5 * max(item["delay_ns"] for item in record["decisions"][corner.name]) * 1e-9 + 0.5e-9
    raw = folder / "noisy" / "noisy_waves.raw"
    deck, period = noisy_deck(corner, cell, transconductance, currents, noise_gamma, mode, inputs,
                              window / STEPS_PER_WINDOW, evaluate, seed, raw.name)
    sim.run(deck, folder / "noisy", "noisy")
    time, (outp,) = read_waves(raw, ["v(outp)"])
    decided = decisions_read(time, outp, period, count, corner.vdda_v)
    mean, fitted = fit_sigma(inputs, decided)
    return {"predicted_uv": predicted_v * 1e6, "fitted_uv": fitted * 1e6, "mean_uv": mean * 1e6,
            "gamma": noise_gamma, "decisions": count, "common_mode_v": mode}


def within(measured, predicted, tolerance):
    return bench.within(measured, predicted, tolerance, CheckError)[1]


# TRIP POINT OF ONE MISMATCH SAMPLE
def sample_deck(corner, cell, seed, mode, vin_v, evaluate_s):
    """Copy 0 of the sizing's mismatch run, deciding once; the draws come out in the same order."""
    vdd = corner.vdda_v
    header = kit.corner_header(corner).replace(f"mos_{corner.process}\n", f"mos_{corner.process}_mismatch\n", 1)
    lines = [f"* comparator mismatch sample 0, {corner.name}\n", header, cell.netlist(),
             f".options seed={seed}\n", f"VDD VDDS 0 {vdd}\n",
             f"VCK CKC 0 PWL(0 0 {RESET_NS * 1e-9:.4e} 0 {RESET_NS * 1e-9 + 50e-12:.4e} {vdd})\n",
             f"VP IP 0 {mode + vin_v / 2:.9g}\n", f"VN IN 0 {mode - vin_v / 2:.9g}\n",
             "X0 IP IN CKC OUTP OUTN RDY VDDS 0 comparator\n", ".control\n",
             f"tran 20p {RESET_NS * 1e-9 + evaluate_s:.4e}\n",
             f"meas tran outp find v(OUTP) at={RESET_NS * 1e-9 + evaluate_s - 1e-10:.4e}\n",
             f"meas tran outn find v(OUTN) at={RESET_NS * 1e-9 + evaluate_s - 1e-10:.4e}\n"]
    for name in sizing.MATCHED + tuple(name[:-1] + "B" for name in sizing.MATCHED):
        for parameter in sizing.PARAMETERS:
            vector = sizing.model_vector(0, name, parameter, cell.device(name)["kind"])
            lines.append(f"let {name.lower()}_{parameter} = {vector}\n")
            lines.append(f"print {name.lower()}_{parameter}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def decide(corner, deck, folder, name):
    """One decision: True where the comparator took the input as positive, and the run's figures."""
    figures = sim.run(deck, folder, name)
    outp, outn = sim.require(figures, ["outp", "outn"], name)
    if (outp > corner.vdda_v / 2) == (outn > corner.vdda_v / 2):
        raise CheckError(f"{name}: OUTP {outp:.3f} V and OUTN {outn:.3f} V give no decision")
    return outp > corner.vdda_v / 2, figures


def bisect_v(above):
    """The input at which above(vin_v, name) changes, by bisection between -SEARCH_SPAN_V and +SEARCH_SPAN_V,
    one transient a step; name is the run's folder."""
    low, high = -SEARCH_SPAN_V, SEARCH_SPAN_V
    if above(low, "low") or not above(high, "high"):
        raise CheckError(f"the decision does not change between {low * 1e3} and {high * 1e3} mV")
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        low, high = (low, middle) if above(middle, f"step_{step}") else (middle, high)
    return (low + high) / 2


def trip_point_v(corner, cell, seed, mode, evaluate_s, folder):
    """The trip point of copy 0 of the sizing's mismatch run, with the figures of its first run."""
    folder = Path(folder)
    runs = {}

    def above(vin_v, name):
        decided, runs[name] = decide(corner, sample_deck(corner, cell, seed, mode, vin_v, evaluate_s), folder / name,
                                     "decide")
        return decided

    return bisect_v(above), runs["low"]


# OFFSET STEP OF ONE DEVICE
def stepped_deck(corner, cell, mode, vin_v, evaluate_s, device, step_v):
    """The nominal comparator deciding once, with device's threshold moved by step_v."""
    vdd = corner.vdda_v
    edge = RESET_NS * 1e-9
    vector = sizing.model_vector(0, device, "delvto", cell.device(device)["kind"])
    return "".join([
        f"* comparator with {device} stepped by {step_v * 1e3:g} mV, {corner.name}\n", kit.corner_header(corner),
        cell.netlist(), f"VDD VDDS 0 {vdd}\n",
        f"VCK CKC 0 PWL(0 0 {edge:.4e} 0 {edge + 50e-12:.4e} {vdd})\n",
        f"VP IP 0 {mode + vin_v / 2:.9g}\n", f"VN IN 0 {mode - vin_v / 2:.9g}\n",
        "X0 IP IN CKC OUTP OUTN RDY VDDS 0 comparator\n", ".control\n",
        f"alter {vector} = {step_v:.9g}\n",
        f"tran 20p {edge + evaluate_s:.4e}\n",
        f"meas tran outp find v(OUTP) at={edge + evaluate_s - 1e-10:.4e}\n",
        f"meas tran outn find v(OUTN) at={edge + evaluate_s - 1e-10:.4e}\n",
        ".endc\n.end\n"])


def stepped_trip_v(corner, cell, mode, evaluate_s, device, step_v, folder):
    """The trip point of the nominal comparator with device's threshold moved by step_v."""
    folder = Path(folder)
    return bisect_v(lambda vin_v, name: decide(
        corner, stepped_deck(corner, cell, mode, vin_v, evaluate_s, device, step_v), folder / name, "decide")[0])


# FIRST DECISION IN PLACE
def in_place_deck(corner, cells, supply, plate_ff, mode, vin_v, evaluate_s):
    """One decision with the top plates floating on their capacitance, the common source released from its
    hold and VDDS fed through the power-down switch; the pair at the instant the latch fires."""
    vdd = corner.vdda_v
    edge = RESET_NS * 1e-9
    plus, minus = mode + vin_v / 2, mode - vin_v / 2
    pair = {figure: sizing.model_vector(1, "MINA", figure, "pmos") for figure in ("gm", "ids", "gds")}
    return "".join([
        f"* comparator first decision in place, {corner.name}\n", kit.corner_header(corner), cells, supply,
        f"CP INP 0 {plate_ff:.6g}f\n", f"CN INN 0 {plate_ff:.6g}f\n",
        f".ic v(INP)={plus:.9g} v(INN)={minus:.9g}\n",
        f"VCK CKC 0 PWL(0 0 {edge:.4e} 0 {edge + 50e-12:.4e} {vdd})\n",
        "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
        ".save all " + " ".join(pair.values()) + "\n",
        ".control\n", f"tran 20p {edge + evaluate_s:.4e}\n",
        "let split = abs(v(x1.la) - v(x1.lb))\n",
        *[f"let pair_{figure} = abs({vector})\n" for figure, vector in pair.items()],
        "let plates = (v(INP) + v(INN)) / 2\n",
        f"meas tran fire when split={sizing.SPLIT_V} rise=1 td={edge:.4e}\n",
        "meas tran gm find pair_gm at=fire\n", "meas tran ids find pair_ids at=fire\n",
        "meas tran gds find pair_gds at=fire\n",
        "meas tran kick find plates at=fire\n",
        "meas tran rail min v(VDDS) from=0 to=fire\n",
        f"meas tran outp find v(OUTP) at={edge + evaluate_s - 1e-10:.4e}\n",
        f"let kick = kick - {mode:.9g}\n",
        "let gm_over_id = gm / ids\n",
        "print fire gm ids gds kick rail outp gm_over_id\n",
        ".endc\n.end\n"])


def first_decision_in_place(record, spec, corner, folder):
    """gm/Id and current of the pair at the first decision, with the plates, the hold and the rail as in the
    macro."""
    folder = Path(folder)
    paths = powerdown.write_cells(record, folder)
    comparator = record["comparator"]
    row = comparator["decisions"][corner.name][0]
    quarter = budget.lsb_v(spec, corner, comparator["attenuation"][corner.name]) / 4.0
    plate_ff = float(record["bootstrap"]["top_plate_ff"][corner.name])
    cells = "".join(f".include {paths[cell]}\n" for cell in ("powerdown", "bootstrap", "comparator"))
    evaluate = 2.0 * comparator["delay_worst_ns"][corner.name] * 1e-9
    deck = in_place_deck(corner, cells, powerdown.drop_supply(record, corner), plate_ff, row["common_mode_v"],
                         quarter, evaluate)
    figures = sim.run(deck, folder / "in_place", "in_place")
    fire, gm, ids, gds, kick, rail, outp, ratio = sim.require(
        figures, ["fire", "gm", "ids", "gds", "kick", "rail", "outp", "gm_over_id"], "in-place run")
    if outp < corner.vdda_v / 2:
        raise CheckError(f"{corner.name}: the first decision in place gave OUTN for a quarter-LSB input")
    return {"gm_over_id": ratio, "current_ua": ids * 1e6, "gds_over_gm": gds / gm, "kick_mv": kick * 1e3,
            "rail_min_v": rail, "fire_ns": fire * 1e9 - RESET_NS, "sizing_gm_over_id": row["gm_over_id"]}


def spread_with(rows, first_gm_over_id):
    """Largest over smallest gm/Id over the decisions, with the first decision's figure replaced."""
    values = [first_gm_over_id] + [row["gm_over_id"] for row in rows[1:]]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise CheckError(f"gm/Id figures must be positive: {values}")
    return max(values) / min(values)
