import math
from pathlib import Path

import numpy as np

from rovsar import kit, sim
from rovsar.model import sar

BENCH = Path(__file__).resolve().parents[2] / "benches" / "switching_energy.sp"
CONVERSIONS = 32
SEED = 1
RELEASE_NS = 1.0        # top plates released, first switching after this
EDGE_NS = 0.1           # logic and sampling edges


# INPUTS
def random_inputs(vref_v, resolution_bits, count=CONVERSIONS, seed=SEED):
    """Differential inputs over the full scale and their codes on ideal weights."""
    vdiff_v = np.random.default_rng(seed).uniform(-vref_v, vref_v, count)
    units = np.ones(2 ** (resolution_bits - 1))
    codes = sar.convert(vdiff_v, units, units, vref_v, resolution_bits)
    return vdiff_v, codes


def switch_offsets_ns(bits):
    """Time of each bit's switching after the release, in decision order, from t_settle."""
    offsets = {}
    time_ns = RELEASE_NS
    for bit in bits:
        offsets[bit["bit"]] = time_ns
        time_ns += bit["t_settle_ns"]
    return offsets, time_ns


def _pwl(name, plus, points):
    pairs = " ".join(f"{time_ns:.4f}n {value:.6g}" for time_ns, value in points)
    return f"{name} {plus} 0 pwl({pairs})"


def sources(vdiff_v, codes, bits, resolution_bits, vref_v, vdda_v, track_ns):
    """PWL lines for the inputs, SAMPLE and every DP and DN, one conversion per period."""
    offsets, convert_ns = switch_offsets_ns(bits)
    period_ns = track_ns + convert_ns
    sample = [(0.0, vdda_v)]
    inputs = {"INP": [], "INN": []}
    switches = {f"{side}{bit['bit']}": [(0.0, 0.0)] for side in ("DP", "DN") for bit in bits}

    for index, (vdiff, code) in enumerate(zip(vdiff_v, codes)):
        start = index * period_ns
        release = start + track_ns
        for name, value in (("INP", vref_v / 2 + vdiff / 2), ("INN", vref_v / 2 - vdiff / 2)):
            if index:
                inputs[name].append((start, inputs[name][-1][1]))
            inputs[name].append((start + EDGE_NS, value))
        if index:
            sample += [(start, 0.0), (start + EDGE_NS, vdda_v)]
        sample += [(release, vdda_v), (release + EDGE_NS, 0.0)]

        # decision d sets code bit N-1-d; a one switches the P side of array bit N-2-d down
        for decision, bit in enumerate(bits):
            side = "DP" if (int(code) >> (resolution_bits - 1 - decision)) & 1 else "DN"
            edge = release + offsets[bit["bit"]]
            switches[f"{side}{bit['bit']}"] += [(edge, 0.0), (edge + EDGE_NS, vdda_v)]
        end = start + period_ns
        for points in switches.values():
            if points[-1][1] > 0:
                points += [(end, vdda_v), (end + EDGE_NS, 0.0)]

    lines = [_pwl("VSAMPLE", "SAMPLE", sample)]
    lines += [_pwl(f"V{name}", name, points) for name, points in inputs.items()]
    lines += [_pwl(f"V{name}", name, points) for name, points in switches.items()]
    return "\n".join(lines), period_ns, convert_ns


# DECK
def deck(spec, cdac, drivers, cdac_netlist, drivers_netlist, count=CONVERSIONS, seed=SEED):
    corner = spec.corner("typical")
    vref_v = spec.supply.vref_v
    vdda_v = corner.vdda_v
    bits = drivers["bits"]
    if [bit["bit"] for bit in bits] != list(range(spec.resolution_bits - 2, -1, -1)):
        raise ValueError("driver bits must run from the MSB down to bit 0 in decision order")
    vdiff_v, codes = random_inputs(vref_v, spec.resolution_bits, count, seed)
    text, period_ns, convert_ns = sources(vdiff_v, codes, bits, spec.resolution_bits, vref_v, vdda_v,
                                          drivers["t_track_ns"])
    nets = [plate["net"] for plate in cdac["bottom_plates"] if plate["bit"] is not None]
    if [net["net"] for net in drivers["nets"]] != nets:
        raise ValueError("driver nets differ from the cdac bottom plates")
    return BENCH.read_text().format(
        header=kit.corner_header(corner), cdac=Path(cdac_netlist).resolve(), drivers=Path(drivers_netlist).resolve(),
        vref_v=vref_v, vdda_v=vdda_v, track_ns=drivers["t_track_ns"], convert_ns=round(convert_ns, 4),
        conversions=count, sources=text, switch_vt_v=vdda_v / 2,
        p_nets=" ".join(f"P{net}" for net in nets), n_nets=" ".join(f"N{net}" for net in nets),
        p_inputs=" ".join(f"DP{bit['bit']}" for bit in bits), n_inputs=" ".join(f"DN{bit['bit']}" for bit in bits),
    ), codes


# RESULT
def energy_from_figures(figures, count, source="switching_energy"):
    energy_pj, conversions = sim.require(figures, ["energy_pj", "conversions"], source)
    if not (math.isfinite(energy_pj) and energy_pj > 0):
        raise sim.SimError(f"{source}: energy_pj = {energy_pj} is not a positive number")
    if conversions != count:
        raise sim.SimError(f"{source}: {conversions:g} conversions run, {count} expected")
    return energy_pj


def run(spec, cdac, drivers, cdac_netlist, drivers_netlist, folder, count=CONVERSIONS, seed=SEED):
    text, codes = deck(spec, cdac, drivers, cdac_netlist, drivers_netlist, count, seed)
    figures = sim.run(text, folder, "switching_energy")
    return energy_from_figures(figures, count, f"{folder}/switching_energy"), codes
