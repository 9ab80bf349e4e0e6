import numpy as np


def _check_resolution(resolution_bits):
    if isinstance(resolution_bits, bool) or not isinstance(resolution_bits, (int, np.integer)):
        raise ValueError(f"resolution_bits must be an integer, got {resolution_bits!r}")
    if not 2 <= resolution_bits <= 16:
        raise ValueError(f"resolution_bits {resolution_bits} is outside 2..16")
    return int(resolution_bits)


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


def _parasitic(value, name):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return value


def _offsets(offsets_v, resolution_bits):
    try:
        values = np.asarray(offsets_v)
    except (ValueError, TypeError) as error:
        raise ValueError(f"offsets_v is not an array of numbers: {error}") from None
    if values.dtype.kind not in "iuf":
        raise ValueError(f"offsets_v must be numbers in volts, got {offsets_v!r}")
    values = values.astype(float)
    if values.ndim < 1 or values.shape[-1] != resolution_bits:
        raise ValueError(f"offsets_v: expected {resolution_bits} offsets per conversion, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("offsets_v must be finite")
    return values


def unit_bits(resolution_bits):
    resolution_bits = _check_resolution(resolution_bits)
    bits = [np.full(2**bit, bit) for bit in range(resolution_bits - 2, -1, -1)]
    return np.concatenate(bits + [np.array([-1])])


def bit_caps(weights, resolution_bits, name="weights"):
    resolution_bits = _check_resolution(resolution_bits)
    units = 2 ** (resolution_bits - 1)
    weights = np.asarray(weights, dtype=float)
    if weights.ndim < 1 or weights.shape[-1] != units:
        raise ValueError(f"{name}: expected {units} unit weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError(f"{name}: weights must be finite")
    if np.any(weights <= 0):
        raise ValueError(f"{name}: weights must be positive")

    # bits 2^(N-2) down to 1 in decision order, then the fixed unit
    starts = units - 2 ** np.arange(resolution_bits - 1, 0, -1)
    return np.add.reduceat(weights, np.append(starts, units - 1), axis=-1)


def _code_bits(resolution_bits):
    codes = np.arange(2**resolution_bits)
    return (codes[:, None] >> np.arange(resolution_bits - 1, -1, -1)) & 1


# CONVERSION
def _one_array_per_side(caller, weights_p, weights_n, vref_v, resolution_bits, parasitic_p, parasitic_n):
    caps_p = bit_caps(weights_p, resolution_bits, "weights_p")
    caps_n = bit_caps(weights_n, resolution_bits, "weights_n")
    if caps_p.ndim != 1 or caps_n.ndim != 1:
        raise ValueError(f"{caller} takes one weight set per side")
    vref_v = _positive(vref_v, "vref_v")
    total_p = caps_p.sum() + float(_parasitic(parasitic_p, "parasitic_p"))
    total_n = caps_n.sum() + float(_parasitic(parasitic_n, "parasitic_n"))
    return caps_p, caps_n, vref_v, total_p, total_n


def convert(vdiff_v, weights_p, weights_n, vref_v=1.2, resolution_bits=10, parasitic_p=0.0, parasitic_n=0.0,
            offsets_v=None):
    caps_p, caps_n, vref_v, total_p, total_n = _one_array_per_side(
        "convert", weights_p, weights_n, vref_v, resolution_bits, parasitic_p, parasitic_n)
    top = np.array(vdiff_v, dtype=float)
    if not np.all(np.isfinite(top)):
        raise ValueError("vdiff_v must be finite")
    if offsets_v is None:
        offsets_v = np.zeros(resolution_bits)
    else:
        offsets_v = _offsets(offsets_v, resolution_bits)
        if offsets_v.ndim != 1:
            raise ValueError(f"offsets_v: convert takes one offset per decision, got shape {offsets_v.shape}")

    code = np.zeros(top.shape, dtype=np.int64)
    for decision in range(resolution_bits):
        higher = top > offsets_v[decision]
        code = 2 * code + higher
        if decision < resolution_bits - 1:
            top = np.where(higher, top - vref_v * caps_p[decision] / total_p,
                           top + vref_v * caps_n[decision] / total_n)
    return code


# TRANSITIONS
def transitions(weights_p, weights_n, vref_v=1.2, resolution_bits=10, parasitic_p=0.0, parasitic_n=0.0,
                offsets_v=None):
    caps_p = bit_caps(weights_p, resolution_bits, "weights_p")
    caps_n = bit_caps(weights_n, resolution_bits, "weights_n")
    vref_v = _positive(vref_v, "vref_v")
    total_p = caps_p.sum(-1) + _parasitic(parasitic_p, "parasitic_p")
    total_n = caps_n.sum(-1) + _parasitic(parasitic_n, "parasitic_n")
    if offsets_v is not None:
        offsets_v = _offsets(offsets_v, resolution_bits)
        samples = np.broadcast_shapes(caps_p.shape[:-1], caps_n.shape[:-1])
        try:
            np.broadcast_shapes(samples, offsets_v.shape[:-1])
        except ValueError:
            raise ValueError(f"offsets_v of shape {offsets_v.shape} does not match weights for {samples} samples") \
                from None

    # threshold of every decision on the path of every code
    bits = _code_bits(resolution_bits)
    up = bits[:, :-1].astype(float)
    switched_p = np.cumsum(up * caps_p[..., None, :-1], axis=-1)
    switched_n = np.cumsum((1.0 - up) * caps_n[..., None, :-1], axis=-1)
    before_p = np.concatenate([np.zeros(switched_p.shape[:-1] + (1,)), switched_p], axis=-1)
    before_n = np.concatenate([np.zeros(switched_n.shape[:-1] + (1,)), switched_n], axis=-1)
    threshold = vref_v * (before_p / np.asarray(total_p)[..., None, None]
                          - before_n / np.asarray(total_n)[..., None, None])
    if offsets_v is not None:
        threshold = threshold + offsets_v[..., None, :]

    # code >= c above every 1-bit threshold of c, or above a 0-bit threshold and the 1-bits before it
    ones = bits.astype(bool)
    high = np.where(ones, threshold, -np.inf)
    prior = np.maximum.accumulate(high, axis=-1)
    prior = np.concatenate([np.full(prior.shape[:-1] + (1,), -np.inf), prior[..., :-1]], axis=-1)
    escape = np.where(ones, np.inf, np.maximum(prior, threshold))
    edge = np.minimum(high.max(axis=-1), escape.min(axis=-1))
    return edge[..., 1:]


def histogram_transitions(codes, v_start, v_step, resolution_bits=10):
    resolution_bits = _check_resolution(resolution_bits)
    v_step = _positive(v_step, "v_step")
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a one-dimensional integer array")
    if codes.size == 0 or codes.min() < 0 or codes.max() >= 2**resolution_bits:
        raise ValueError(f"codes must lie in 0..{2**resolution_bits - 1}")
    if np.any(np.diff(codes) < 0):
        raise ValueError("codes of a ramp must not fall")
    counts = np.bincount(codes, minlength=2**resolution_bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp must overrange both end codes")
    return float(v_start) + v_step * (np.cumsum(counts)[:-1] - 0.5)


def ramp_transitions(weights_p, weights_n, vref_v=1.2, resolution_bits=10, parasitic_p=0.0, parasitic_n=0.0,
                     points_per_lsb=16):
    resolution_bits = _check_resolution(resolution_bits)
    vref_v = _positive(vref_v, "vref_v")
    step_v = 2.0 * vref_v / 2**resolution_bits / points_per_lsb
    vdiff_v = np.arange(-vref_v - 2 * step_v * points_per_lsb, vref_v + 2 * step_v * points_per_lsb, step_v)
    codes = convert(vdiff_v, weights_p, weights_n, vref_v, resolution_bits, parasitic_p, parasitic_n)
    return histogram_transitions(codes, vdiff_v[0], step_v, resolution_bits)


# LINEARITY
def dnl_inl(transitions_v):
    edges = np.asarray(transitions_v, dtype=float)
    count = edges.shape[-1] if edges.ndim else 0
    if count < 3 or (count + 1) & count:
        raise ValueError(f"expected 2^N - 1 transitions, got {count}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("transitions must be finite")
    span = edges[..., -1] - edges[..., 0]
    if np.any(span <= 0):
        raise ValueError("last transition must lie above the first")

    # end-point line through the first and last transitions, end codes excluded
    lsb = span[..., None] / (count - 1)
    dnl = np.diff(edges, axis=-1) / lsb - 1.0
    inl = (edges - edges[..., :1]) / lsb - np.arange(count)
    return dnl, inl


def _drawn_units(unit_sigma_rel, samples, seed, resolution_bits):
    sigma = float(unit_sigma_rel)
    if not np.isfinite(sigma) or sigma < 0:
        raise ValueError(f"unit_sigma_rel must be finite and not negative, got {unit_sigma_rel}")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ValueError(f"samples must be a positive integer, got {samples!r}")

    # the same normals for every sigma, so yield is monotone in sigma
    normals = np.random.default_rng(seed).standard_normal((samples, 2, 2 ** (resolution_bits - 1)))
    return 1.0 + sigma * normals


def _worst_linearity(weights, offsets_v, vref_v, resolution_bits, parasitic_p, parasitic_n, chunk):
    samples = len(weights)
    dnl_max = np.empty(samples)
    inl_max = np.empty(samples)
    for start in range(0, samples, chunk):
        part = weights[start:start + chunk]
        part_offsets = None if offsets_v is None else offsets_v[start:start + chunk]
        edges = transitions(part[:, 0], part[:, 1], vref_v, resolution_bits, parasitic_p, parasitic_n, part_offsets)
        dnl, inl = dnl_inl(edges)
        dnl_max[start:start + chunk] = np.abs(dnl).max(axis=-1)
        inl_max[start:start + chunk] = np.abs(inl).max(axis=-1)
    return dnl_max, inl_max


def mismatch_linearity(unit_sigma_rel, samples, seed, resolution_bits=10, chunk=100):
    resolution_bits = _check_resolution(resolution_bits)
    weights = _drawn_units(unit_sigma_rel, samples, seed, resolution_bits)
    return _worst_linearity(weights, None, 1.0, resolution_bits, 0.0, 0.0, chunk)


def linearity_yield(unit_sigma_rel, samples, seed, dnl_limit_lsb, inl_limit_lsb, resolution_bits=10):
    dnl_limit_lsb = _positive(dnl_limit_lsb, "dnl_limit_lsb")
    inl_limit_lsb = _positive(inl_limit_lsb, "inl_limit_lsb")
    dnl_max, inl_max = mismatch_linearity(unit_sigma_rel, samples, seed, resolution_bits)
    return float(np.mean((dnl_max <= dnl_limit_lsb) & (inl_max <= inl_limit_lsb)))


def offset_linearity(unit_sigma_rel, offsets_v, seed, vref_v=1.2, resolution_bits=10, parasitic_p=0.0,
                     parasitic_n=0.0, chunk=100):
    resolution_bits = _check_resolution(resolution_bits)
    offsets_v = _offsets(offsets_v, resolution_bits)
    if offsets_v.ndim != 2:
        raise ValueError(f"offsets_v: expected (samples, {resolution_bits}), got shape {offsets_v.shape}")
    vref_v = _positive(vref_v, "vref_v")
    for value, name in ((parasitic_p, "parasitic_p"), (parasitic_n, "parasitic_n")):
        if _parasitic(value, name).ndim:
            raise ValueError(f"{name} must be one value for every sample")

    # sample i takes draw i of mismatch_linearity
    weights = _drawn_units(unit_sigma_rel, len(offsets_v), seed, resolution_bits)
    return _worst_linearity(weights, offsets_v, vref_v, resolution_bits, float(parasitic_p), float(parasitic_n),
                            chunk)


def offset_linearity_yield(unit_sigma_rel, offsets_v, seed, dnl_limit_lsb, inl_limit_lsb, vref_v=1.2,
                           resolution_bits=10, parasitic_p=0.0, parasitic_n=0.0):
    dnl_limit_lsb = _positive(dnl_limit_lsb, "dnl_limit_lsb")
    inl_limit_lsb = _positive(inl_limit_lsb, "inl_limit_lsb")
    dnl_max, inl_max = offset_linearity(unit_sigma_rel, offsets_v, seed, vref_v, resolution_bits, parasitic_p,
                                        parasitic_n)
    return float(np.mean((dnl_max <= dnl_limit_lsb) & (inl_max <= inl_limit_lsb)))


# SWITCHING ENERGY
def _drawn_charge(old, new, caps, total):
    # bottom plates in units of VREF, top plate floating
    top_step = ((new - old) * caps).sum(axis=-1) / total
    return (new * caps * ((1.0 - old) - top_step[..., None])).sum(axis=-1)


def monotonic_energy(weights_p, weights_n, vref_v=1.0, resolution_bits=10, parasitic_p=0.0, parasitic_n=0.0):
    caps_p, caps_n, vref_v, total_p, total_n = _one_array_per_side(
        "monotonic_energy", weights_p, weights_n, vref_v, resolution_bits, parasitic_p, parasitic_n)

    bits = _code_bits(resolution_bits)
    plates_p = np.ones(bits.shape)
    plates_n = np.ones(bits.shape)
    charge = np.zeros(len(bits))
    for decision in range(resolution_bits - 1):
        up = bits[:, decision] == 1
        next_p = plates_p.copy()
        next_n = plates_n.copy()
        next_p[up, decision] = 0.0
        next_n[~up, decision] = 0.0
        charge += _drawn_charge(plates_p, next_p, caps_p, total_p)
        charge += _drawn_charge(plates_n, next_n, caps_n, total_n)
        plates_p, plates_n = next_p, next_n
    return float(charge.mean()) * vref_v**2


def conventional_energy(vref_v=1.0, resolution_bits=10):
    # differential conventional array: 2^N C per side with a grounded unit, N side the complement of P
    resolution_bits = _check_resolution(resolution_bits)
    vref_v = _positive(vref_v, "vref_v")
    caps = np.append(2.0 ** np.arange(resolution_bits - 1, -1, -1), 1.0)
    total = caps.sum()

    bits = _code_bits(resolution_bits)
    plates = np.zeros((len(bits), resolution_bits + 1))
    charge = np.zeros(len(bits))
    for trial in range(resolution_bits):
        following = plates.copy()
        if trial:
            following[:, trial - 1] = bits[:, trial - 1]
        following[:, trial] = 1.0
        charge += _drawn_charge(plates, following, caps, total)
        charge += _drawn_charge(1.0 - plates, 1.0 - following, caps, total)
        plates = following
    return float(charge.mean()) * vref_v**2
