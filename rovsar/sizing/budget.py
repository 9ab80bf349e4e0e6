import math


class BudgetError(ValueError):
    pass


def full_scale_rms_v(corner, attenuation_ratio):
    """Full-scale differential sine at the top plates: peak VREF times the attenuation, VREF tied to VDDA."""
    return corner.vdda_v * attenuation_ratio / math.sqrt(2.0)


def lsb_v(spec, corner, attenuation_ratio):
    return 2.0 * corner.vdda_v * attenuation_ratio / 2**spec.resolution_bits


def comparator_noise_v(spec, corner, attenuation_ratio):
    """Comparator noise allowed at one corner, as an rms voltage at the top plates.

    The noise power left at sndr_min after quantisation, kT/C at its design fraction and a sampling spur at
    the sampling SFDR limit, times the comparator's share.
    """
    signal = full_scale_rms_v(corner, attenuation_ratio)
    total = (signal / 10 ** (spec.limits.sndr_min_db / 20)) ** 2
    quantisation = lsb_v(spec, corner, attenuation_ratio) ** 2 / 12
    sampled = spec.cdac.ktc_noise_fraction * quantisation
    spur = (signal / 10 ** (spec.limits.sfdr_sampling_min_db / 20)) ** 2
    left = total - quantisation - sampled - spur
    if left <= 0:
        raise BudgetError(f"{corner.name}: quantisation, kT/C and the sampling spur leave no noise for the "
                          f"comparator at {spec.limits.sndr_min_db} dB")
    return math.sqrt(spec.comparator.noise_share * left)


def comparator_charge_fc(charges_c):
    """Charge per conversion from the comparator's supply: the sum over its decisions, as a positive figure."""
    charges = [float(value) for value in charges_c]
    if not charges or not all(math.isfinite(value) for value in charges):
        raise BudgetError(f"decision charges {charges_c!r} are not all numbers")
    # ngspice gives the supply source's current into its positive node, so a drawn charge is negative
    if any(value > 0 for value in charges):
        raise BudgetError("a decision returned charge to the supply")
    return -sum(charges) * 1e15


def charge_limit_fc(charges_fc, margin_pct):
    """Limit of the comparator's charge row: the largest corner's charge plus margin_pct, to 0.1 fC."""
    if not charges_fc:
        raise BudgetError("no corner's comparator charge to set the limit from")
    for name, value in charges_fc.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name}: comparator charge {value!r} is not a positive number")
    if not (math.isfinite(margin_pct) and margin_pct > 0):
        raise BudgetError(f"charge margin {margin_pct!r} % is not positive")
    worst = max(charges_fc, key=charges_fc.get)
    return {"limit_fc": round(charges_fc[worst] * (1 + margin_pct / 100), 1), "corner": worst,
            "charge_fc": charges_fc[worst], "margin_pct": margin_pct}


def record(spec, comparator, powerdown):
    """Per-corner budget figures of the blocks sized so far.

    The comparator's charge is that of the power-down sizing's conversion at the logic's timing (CKC high for
    each decision's delay and the logic's reaction); the comparator's own runs hold CKC high for a fixed
    window and give more.
    """
    corners = [corner.name for corner in spec.corners]
    try:
        charge = {name: float(powerdown["drop"][name]["charge_fc"]) for name in corners}
        noise = {name: {"allowed_uv": float(comparator["noise_budget_uv"][name]),
                        "worst_uv": float(comparator["noise_worst_uv"][name])} for name in corners}
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"the comparator or power-down record lacks a corner figure ({error!r})") from None
    return {
        "comparator_charge_fc": charge,
        "comparator_charge_timing": "the logic's, from powerdown.drop",
        "comparator_charge_limit": charge_limit_fc(charge, spec.comparator.charge_margin_pct),
        "comparator_current_ua": {name: charge[name] * 1e-15 * spec.sample_rate_hz * 1e6 for name in corners},
        "comparator_noise": noise,
    }


# POWER-DOWN LEAKAGE
COMPARATOR_LEAKAGE = ("zero: in power-down the clamp holds VDDS at VSSA and the logic holds CKC low, so every "
                      "node of the comparator sits at VSSA and no device has a voltage across it")


def _block_na(name, block, corner):
    try:
        leakage = block["leakage"]
        if leakage["corner"] != corner:
            raise BudgetError(f"{name} leakage is given at {leakage['corner']}, not {corner}")
        rows = [(str(row["name"]), float(row["i_na"])) for row in leakage["devices"]]
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"the {name} record lacks its device leakage ({error!r})") from None
    if not rows or not all(math.isfinite(current) and current >= 0 for _, current in rows):
        raise BudgetError(f"{name} leakage holds a current that is not a number of at least zero")
    return rows


def powerdown_leakage(spec, drivers, bootstrap, powerdown):
    """Current from the supplies with PD high at the fast corner, summed device by device over the macro."""
    corner = spec.corner("fast").name
    blocks = [("drivers", 2, _block_na("drivers", drivers, corner)),
              ("bootstrap", 2, _block_na("bootstrap", bootstrap, corner)),
              ("comparator", 1, []),
              ("powerdown", 1, _block_na("powerdown", powerdown, corner))]
    rows = []
    for name, count, devices in blocks:
        each = sum(current for _, current in devices)
        rows.append({"block": name, "count": count, "each_na": each, "total_na": count * each,
                     "devices": [{"name": device, "i_na": current} for device, current in devices]})
    total = sum(row["total_na"] for row in rows)
    for row in rows:
        row["share"] = row["total_na"] / total if total > 0 else 0.0
    rows[2]["note"] = COMPARATOR_LEAKAGE
    limit = spec.limits.powerdown_current_max_na
    if total > limit:
        raise BudgetError(f"power-down leakage {total:.4g} nA at {corner} exceeds the limit of {limit:g} nA")
    return {"corner": corner, "blocks": rows, "total_na": total, "limit_na": limit, "margin_na": limit - total}
