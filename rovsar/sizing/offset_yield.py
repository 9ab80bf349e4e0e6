import math

import numpy as np

from rovsar.model import sar

PARAMETERS = ("delvto", "factuo")
MINIMUM_SAMPLES = 10000                  # to resolve a yield near 0.99


# CHECKS
def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _samples(samples):
    samples = _integer(samples, "samples")
    if samples < MINIMUM_SAMPLES:
        raise ValueError(f"{samples} samples cannot resolve the yield, take at least {MINIMUM_SAMPLES}")
    return samples


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} is {value}, expected a finite {'positive' if positive else 'non-negative'} number")
    return value


def _sensitivity(sensitivity):
    values = np.asarray(sensitivity)
    if values.dtype.kind not in "iuf":
        raise ValueError(f"sensitivity must be numbers, got dtype {values.dtype}")
    if values.ndim != 3 or values.shape[-1] != len(PARAMETERS) or 0 in values.shape:
        raise ValueError(f"sensitivity: expected (decisions, pairs, {len(PARAMETERS)}), got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("sensitivity must be finite")
    return values.astype(float)


def _device_sigmas(devices, pairs, mismatch):
    """Sigma of every device's parameters: (pairs, side, parameter)."""
    devices = list(devices)
    if len(devices) != pairs:
        raise ValueError(f"{len(devices)} device pairs for {pairs} pairs of sensitivity")
    table = np.empty((pairs, 2, len(PARAMETERS)))
    for pair, sides in enumerate(devices):
        try:
            sides = [tuple(sides[0]), tuple(sides[1])] if len(sides) == 2 else None
        except TypeError:
            sides = None
        if sides is None or any(len(device) != 3 or device[0] not in mismatch for device in sides):
            raise ValueError(f"pair {pair}: expected two (kind, w_um, l_um) with a kind of {', '.join(mismatch)}, "
                             f"got {devices[pair]!r}")
        for side, (kind, w_um, l_um) in enumerate(sides):
            area_um2 = _number(w_um, "w_um", positive=True) * _number(l_um, "l_um", positive=True)
            for column, parameter in enumerate(PARAMETERS):
                if parameter not in mismatch[kind]:
                    raise ValueError(f"mismatch of {kind} has no {parameter}")
                figure = _number(mismatch[kind][parameter], f"{kind} {parameter} sigma")
                table[pair, side, column] = figure / math.sqrt(area_um2)
    return table


# DRAWS
def draw_offsets(sensitivity, devices, mismatch, samples, seed):
    """Comparator offset of every sample at every decision, in V: (samples, decisions).

    w_um is the whole width of a device, multiplier included, as the kit takes sqrt(m*l*w).
    """
    return _drawn(sensitivity, devices, mismatch, _samples(samples), seed)


def sample_offsets(sensitivity, devices, mismatch, seed):
    """Offset of one sample at every decision, in V: the first row that draw_offsets gives for the seed."""
    return _drawn(sensitivity, devices, mismatch, 1, seed)[0]


def _drawn(sensitivity, devices, mismatch, samples, seed):
    sensitivity = _sensitivity(sensitivity)
    sigmas = _device_sigmas(devices, sensitivity.shape[1], mismatch)
    seed = _integer(seed, "seed")

    draws = np.random.default_rng(seed).standard_normal((samples,) + sigmas.shape) * sigmas
    difference = draws[:, :, 0, :] - draws[:, :, 1, :]
    return np.einsum("kdp,sdp->sk", sensitivity, difference)


# YIELD
def offset_yield(offsets, unit_sigma_rel, seed, vref_v, resolution_bits, parasitic, dnl_limit_lsb, inl_limit_lsb):
    """Linearity yield with the offsets and the capacitor mismatch of the seed, where sample i takes draw i."""
    try:
        offsets = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("offsets must be an array of volts") from None
    if offsets.ndim != 2:
        raise ValueError(f"offsets: expected (samples, decisions), got shape {offsets.shape}")
    samples = _samples(len(offsets))
    seed = _integer(seed, "seed")
    dnl_limit_lsb = _number(dnl_limit_lsb, "dnl_limit_lsb", positive=True)
    inl_limit_lsb = _number(inl_limit_lsb, "inl_limit_lsb", positive=True)

    dnl, inl = sar.offset_linearity(unit_sigma_rel, offsets, seed, vref_v, resolution_bits, parasitic, parasitic)
    passing = (dnl <= dnl_limit_lsb) & (inl <= inl_limit_lsb)

    drift = (offsets - offsets[:, :1]).std(axis=0, ddof=1)
    worst = int(np.argmax(drift))
    return {
        "yield": float(passing.mean()),
        "samples": samples,
        "seed": seed,
        "drift_sigma_mv": float(drift[worst] * 1e3),
        "drift_decision": worst,
        "dnl_p99_lsb": float(np.percentile(dnl, 99)),
        "dnl_max_lsb": float(dnl.max()),
        "inl_p99_lsb": float(np.percentile(inl, 99)),
        "inl_max_lsb": float(inl.max()),
    }
