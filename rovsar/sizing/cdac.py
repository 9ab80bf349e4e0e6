import math

import sympy
from scipy.constants import Boltzmann, zero_Celsius

from rovsar.model import sar

AREA_TOLERANCE = 1e-3  # relative, mismatch bisection
ENERGY_TOLERANCE = 1e-9  # C VREF^2, closed form against enumeration


def _grid_up(value_um, grid_um):
    return round(math.ceil(round(value_um / grid_um, 6)) * grid_um, 9)


def square_for(c_ff, kit, corner_factor=1.0):
    # smallest square whose capacitance at the corner reaches c_ff
    area_term = corner_factor * kit.density_ff_um2
    edge_term = 4.0 * kit.perimeter_ff_um
    w_um = (-edge_term + math.sqrt(edge_term**2 + 4.0 * area_term * c_ff)) / (2.0 * area_term)
    return w_um * w_um


def _candidate(area_um2, kit, **extra):
    w_um = math.sqrt(area_um2)
    return {"area_um2": round(area_um2, 9), "c_ff": kit.capacitance_ff(w_um, w_um), **extra}


# KT/C
def ktc_candidate(spec, kit):
    temperature_k = spec.temperature.max_c + zero_Celsius
    vref_v = spec.supply.vref_min_v
    lsb_v = 2.0 * vref_v / 2**spec.resolution_bits
    fraction = spec.cdac.ktc_noise_fraction
    ctot_min_ff = 2.0 * Boltzmann * temperature_k / (fraction * lsb_v**2 / 12.0) * 1e15
    unit_min_ff = ctot_min_ff / 2 ** (spec.resolution_bits - 1)

    # the least MIM density of the corners sets the sampled capacitance
    corner_factor = min(1.0, kit.corner_factor_bcs, kit.corner_factor_wcs)
    return _candidate(square_for(unit_min_ff, kit, corner_factor), kit,
                      ctot_min_ff=ctot_min_ff, unit_min_ff=unit_min_ff, temperature_c=spec.temperature.max_c,
                      vref_v=vref_v, corner_factor=corner_factor)


# MISMATCH
def mismatch_yield(spec, kit, area_um2):
    limits = spec.limits
    return sar.linearity_yield(kit.sigma_pct(area_um2) / 100.0, spec.cdac.mismatch_samples, spec.cdac.mismatch_seed,
                               limits.dnl_max_lsb, limits.inl_max_lsb, spec.resolution_bits)


def mismatch_candidate(spec, kit):
    if not kit.mismatch_pct_um > 0:
        raise ValueError(f"mismatch coefficient {kit.mismatch_pct_um} %um must be positive")
    target = spec.cdac.mismatch_yield_target

    def passes(area_um2):
        return mismatch_yield(spec, kit, area_um2) >= target

    # bracket by factors of four, then bisect on a log scale
    start_um2 = (kit.mismatch_pct_um / 2.0) ** 2
    if passes(start_um2):
        high_um2, low_um2 = start_um2, start_um2 / 4.0
        while passes(low_um2):
            if low_um2 < 1e-9:
                raise RuntimeError(f"mismatch yield {target} still reached at {low_um2:.3g} um2")
            high_um2, low_um2 = low_um2, low_um2 / 4.0
    else:
        low_um2, high_um2 = start_um2, start_um2 * 4.0
        while not passes(high_um2):
            if high_um2 > 1e9:
                raise RuntimeError(f"mismatch yield {target} not reached at {high_um2:.3g} um2")
            low_um2, high_um2 = high_um2, high_um2 * 4.0
    while high_um2 / low_um2 - 1.0 > AREA_TOLERANCE:
        middle_um2 = math.sqrt(low_um2 * high_um2)
        if passes(middle_um2):
            high_um2 = middle_um2
        else:
            low_um2 = middle_um2

    return _candidate(high_um2, kit, sigma_pct=kit.sigma_pct(high_um2),
                      predicted_yield=mismatch_yield(spec, kit, high_um2))


# SMALLEST MIM
def smallest_mim_candidate(kit):
    w_um = max(kit.min_width_um, kit.via_width_um + 2.0 * kit.via_enclosure_um, math.sqrt(kit.min_area_um2))
    w_um = _grid_up(w_um, kit.grid_um)
    return _candidate(w_um * w_um, kit, w_um=w_um)


# BOTTOM PLATES
def bottom_plates(spec):
    plates = []
    for bit in range(spec.resolution_bits - 2, -1, -1):
        units = 2**bit
        if bit in spec.cdac.split_bits:
            groups = units // spec.cdac.msb_group_units
            for group in range(groups):
                plates.append({"net": f"B{bit}_{group}", "bit": bit, "units": spec.cdac.msb_group_units})
        else:
            plates.append({"net": f"B{bit}", "bit": bit, "units": units})
    plates.append({"net": "VREF", "bit": None, "units": 1})
    if sum(plate["units"] for plate in plates) != 2 ** (spec.resolution_bits - 1):
        raise RuntimeError("bottom-plate nets do not add up to the units of one side")
    return plates


# SWITCHING ENERGY
def closed_form_energy(resolution_bits):
    i = sympy.Symbol("i", integer=True, positive=True)
    n = sympy.Integer(resolution_bits)
    monotonic = sympy.Sum(2 ** (n - 2 - i), (i, 1, n - 1)).doit()
    conventional = sympy.Sum(2 ** (n + 1 - 2 * i) * (2**i - 1), (i, 1, n)).doit()
    return float(monotonic), float(conventional)


def enumerated_energy(resolution_bits):
    units = [1.0] * 2 ** (resolution_bits - 1)
    monotonic = sar.monotonic_energy(units, units, 1.0, resolution_bits)
    conventional = sar.conventional_energy(1.0, resolution_bits)
    return monotonic, conventional


def switching_energy(resolution_bits, c_ff, vref_v):
    closed = closed_form_energy(resolution_bits)
    enumerated = enumerated_energy(resolution_bits)
    energy = {"vref_v": vref_v}
    for scheme, closed_value, enumerated_value in zip(("monotonic", "conventional"), closed, enumerated):
        if abs(closed_value - enumerated_value) > ENERGY_TOLERANCE:
            raise RuntimeError(f"{scheme} energy: closed form {closed_value} against enumeration {enumerated_value}")
        energy[scheme] = {
            "closed_c_vref2": closed_value,
            "enumerated_c_vref2": enumerated_value,
            "pj": enumerated_value * c_ff * vref_v**2 * 1e-3,
        }
    return energy


# UNIT CAPACITOR
def size_cdac(spec, kit):
    candidates = {
        "ktc": ktc_candidate(spec, kit),
        "mismatch": mismatch_candidate(spec, kit),
        "smallest_mim": smallest_mim_candidate(kit),
    }
    binding = max(candidates, key=lambda name: candidates[name]["area_um2"])

    w_um = _grid_up(math.sqrt(candidates[binding]["area_um2"]), kit.grid_um)
    c_ff = kit.capacitance_ff(w_um, w_um)
    units = 2 ** (spec.resolution_bits - 1)
    area_um2 = round(w_um * w_um, 9)
    sigma_pct = kit.sigma_pct(area_um2)

    return {
        "resolution_bits": spec.resolution_bits,
        "units_per_side": units,
        "candidates": candidates,
        "binding": binding,
        "unit": {"w_um": w_um, "l_um": w_um, "area_um2": area_um2, "c_ff": c_ff},
        "ctot_side_ff": units * c_ff,
        "mismatch_yield": {
            "predicted": mismatch_yield(spec, kit, area_um2),
            "target": spec.cdac.mismatch_yield_target,
            "samples": spec.cdac.mismatch_samples,
            "seed": spec.cdac.mismatch_seed,
            "sigma_pct": sigma_pct,
            "dnl_limit_lsb": spec.limits.dnl_max_lsb,
            "inl_limit_lsb": spec.limits.inl_max_lsb,
        },
        "bottom_plates": bottom_plates(spec),
        "energy": switching_energy(spec.resolution_bits, c_ff, spec.supply.vref_v),
    }
