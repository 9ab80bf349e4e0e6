import math

from rovsar.kit import KitError
from rovsar.sizing.devices import W_MIN_UM, discharge_ns, least_width

ROUNDS = 20             # NMOS and PMOS widths load each other's net through their drains
STEP_NS = 0.1           # t_settle grid


class DriverError(ValueError):
    pass


# INPUTS
def _corner_factor(cmim, passives):
    try:
        return cmim.corner_factor(passives)
    except KitError as error:
        raise DriverError(str(error)) from None


def _facts(spec, devices, role, device):
    corner = spec.corner(role)
    try:
        facts = devices.facts(corner.name, device)
    except KeyError:
        raise DriverError(f"no {device} facts at the {role} corner {corner.name}") from None
    if facts.device != device or facts.corner != corner.name:
        raise DriverError(f"{device} facts given for {corner.name} are {facts.device} at {facts.corner}")
    if not math.isclose(facts.l_um, devices.lengths_um[device]):
        raise DriverError(f"{device} facts at {corner.name} are for L = {facts.l_um} um, "
                          f"not the chosen {devices.lengths_um[device]} um")
    return facts


def _plates(spec, cdac):
    try:
        plates = [(str(plate["net"]), plate["bit"], plate["units"]) for plate in cdac["bottom_plates"]]
        units_per_side = cdac["units_per_side"]
        _positive(cdac["unit"]["w_um"], "unit w_um")
        _positive(cdac["unit"]["l_um"], "unit l_um")
    except (KeyError, TypeError) as error:
        raise DriverError(f"cdac record is incomplete ({error!r})") from None
    for net, bit, units in plates:
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise DriverError(f"{net}: {units!r} units")
        if bit is not None and (isinstance(bit, bool) or not isinstance(bit, int) or bit < 0):
            raise DriverError(f"{net}: bit {bit!r}")
        for table in (spec.cdac_extracted.net_ground_ff, spec.cdac_extracted.net_coupling_ff):
            if net not in table:
                raise DriverError(f"{net}: no extracted wiring in the spec")
    if sum(units for _, _, units in plates) != units_per_side:
        raise DriverError(f"bottom plates hold {sum(units for _, _, units in plates)} units, "
                          f"not {units_per_side}")
    if [net for net, bit, _ in plates if bit is None] != ["VREF"]:
        raise DriverError("the fixed unit VREF must be the one plate without a bit")
    return plates


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DriverError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# LOAD
def net_loads(spec, cdac, cmim, corner):
    """MIM, series and wiring capacitance of every driven net at one corner."""
    plates = _plates(spec, cdac)
    unit = cdac["unit"]
    unit_ff = cmim.capacitance_ff(unit["w_um"], unit["l_um"], _corner_factor(cmim, corner.passives))
    wiring = spec.cdac_extracted
    units_per_side = cdac["units_per_side"]
    mim = {net: units * unit_ff + wiring.top_wiring_ff * units / units_per_side for net, _, units in plates}
    top_ff = sum(mim.values()) + wiring.top_ground_ff

    loads = {}
    for net, bit, units in plates:
        if bit is None:
            continue
        rest_ff = top_ff - mim[net]
        loads[net] = {
            "mim_ff": mim[net],
            "top_rest_ff": rest_ff,
            "series_ff": mim[net] * rest_ff / top_ff,
            "ground_ff": wiring.net_ground_ff[net],
            "coupling_ff": wiring.net_coupling_ff[net],
            "divider": mim[net] / top_ff,
        }
    return loads


def fall_load_ff(load, junction_ff):
    # top plate floating during conversion, every other net held at VREF
    return load["series_ff"] + load["ground_ff"] + load["coupling_ff"] + junction_ff


def rise_load_ff(load, junction_ff):
    # top plate held by the sampling switch
    return load["mim_ff"] + load["ground_ff"] + load["coupling_ff"] + junction_ff


# WIDTH SEARCH
def smallest_width(meets):
    """Smallest width on the grid, from W_MIN_UM up, for which meets(w_um) holds; meets must not fall with w."""
    return least_width(meets, DriverError, "the time")


def step_up_ns(value_ns):
    return round(math.ceil(round(value_ns / STEP_NS, 6)) * STEP_NS, 1)


def bit_settle_ns(settles_ns, margin):
    """t_settle of one bit: the slowest of its nets times the margin, on the STEP_NS grid."""
    settles_ns = list(settles_ns)
    if not settles_ns or not all(math.isfinite(value) and value > 0 for value in settles_ns):
        raise DriverError(f"settling times {settles_ns!r} must be positive numbers")
    return step_up_ns(max(settles_ns) * margin)


# SIZING
def size_drivers(spec, cdac, cmim, devices, t_track_ns):
    t_track_ns = _positive(t_track_ns, "t_track_ns")
    slow = spec.corner("slow")
    fast = spec.corner("fast")
    nmos = _facts(spec, devices, "slow", "nmos")
    pmos = _facts(spec, devices, "slow", "pmos")
    _facts(spec, devices, "fast", "nmos")     # the leakage budget reads this corner
    lengths = {device: float(devices.lengths_um[device]) for device in ("nmos", "pmos")}

    vref_v = slow.vdda_v
    vgs_v = slow.vdda_v
    lsb_v = 2.0 * vref_v / 2**spec.resolution_bits
    top_error_v = lsb_v / 8.0
    settle_max_ns = spec.drivers.settle_max_ns
    margin = spec.drivers.settle_margin
    reset_max_ns = t_track_ns / 2.0

    loads = net_loads(spec, cdac, cmim, slow)
    v_end = {}
    for net, load in loads.items():
        v_end[net] = top_error_v / load["divider"]
        if not v_end[net] < vref_v:
            raise DriverError(f"{net}: an error of {top_error_v * 1e3:.3f} mV at the top plate is "
                              f"{v_end[net]:.3f} V on the net, above VREF")

    def junction_ff(w_n_um, w_p_um):
        return float(nmos.cjunction_ff(w_n_um) + pmos.cjunction_ff(w_p_um))

    def fall_ns(net, w_n_um, w_p_um):
        c_ff = fall_load_ff(loads[net], junction_ff(w_n_um, w_p_um))
        return discharge_ns(nmos, w_n_um, vgs_v, c_ff, vref_v, v_end[net])

    def rise_ns(net, w_n_um, w_p_um):
        c_ff = rise_load_ff(loads[net], junction_ff(w_n_um, w_p_um))
        return discharge_ns(pmos, w_p_um, vgs_v, c_ff, vref_v, v_end[net])

    # NMOS and PMOS in turn until neither moves
    widths = {net: {"nmos": W_MIN_UM, "pmos": W_MIN_UM} for net in loads}
    for _ in range(ROUNDS):
        moved = False
        for net, width in widths.items():
            w_n = smallest_width(lambda w_um: fall_ns(net, w_um, width["pmos"]) * margin <= settle_max_ns)
            w_p = smallest_width(lambda w_um: rise_ns(net, w_n, w_um) <= reset_max_ns)
            moved |= (w_n, w_p) != (width["nmos"], width["pmos"])
            width.update(nmos=w_n, pmos=w_p)
        if not moved:
            break
    else:
        raise DriverError(f"NMOS and PMOS widths still move after {ROUNDS} rounds")

    # RECORD
    nets = []
    for plate in cdac["bottom_plates"]:
        net = plate["net"]
        if net not in loads:
            continue
        w_n, w_p = widths[net]["nmos"], widths[net]["pmos"]
        junction = junction_ff(w_n, w_p)
        settle = fall_ns(net, w_n, w_p)
        reset = rise_ns(net, w_n, w_p)
        nets.append({
            "net": net,
            "bit": plate["bit"],
            "units": plate["units"],
            "input": f"D{plate['bit']}",
            "load": {**loads[net], "junction_ff": junction,
                     "fall_ff": fall_load_ff(loads[net], junction), "rise_ff": rise_load_ff(loads[net], junction)},
            "v_end_v": v_end[net],
            "nmos": {"name": f"XN_{net}", "w_um": w_n, "l_um": lengths["nmos"],
                     "set_by": "settling" if w_n > W_MIN_UM else "minimum width",
                     "settle_ns": settle, "settle_margin_ns": settle * margin, "limit_ns": settle_max_ns},
            "pmos": {"name": f"XP_{net}", "w_um": w_p, "l_um": lengths["pmos"],
                     "set_by": "reset" if w_p > W_MIN_UM else "minimum width",
                     "reset_ns": reset, "limit_ns": reset_max_ns},
        })

    bits = []
    for bit in sorted({net["bit"] for net in nets}, reverse=True):
        members = [net for net in nets if net["bit"] == bit]
        slowest = max(members, key=lambda net: net["nmos"]["settle_ns"])
        settle = bit_settle_ns([net["nmos"]["settle_ns"] for net in members], margin)
        # the logic's wait after this bit is also the comparator's reset before the next decision
        bits.append({
            "bit": bit,
            "input": f"D{bit}",
            "nets": [net["net"] for net in members],
            "t_settle_ns": max(settle, spec.logic.t_reset_min_ns),
            "set_by": slowest["net"],
            "wait_set_by": "settling" if settle >= spec.logic.t_reset_min_ns else "comparator reset",
        })

    # POWER DOWN AT THE FAST CORNER
    vref_fast_v = fast.vdda_v
    budget = []
    for net in nets:
        budget.append({"name": net["nmos"]["name"], "device": "nmos", "w_um": net["nmos"]["w_um"],
                       "l_um": net["nmos"]["l_um"], "vds_v": vref_fast_v,
                       "i_na": devices.ioff_a(fast.name, "nmos", net["nmos"]["w_um"]) * 1e9})
        budget.append({"name": net["pmos"]["name"], "device": "pmos", "w_um": net["pmos"]["w_um"],
                       "l_um": net["pmos"]["l_um"], "vds_v": 0.0, "i_na": 0.0})

    return {
        "corners": {"settling": slow.name, "leakage": fast.name},
        "lengths_um": lengths,
        "vref_v": vref_v,
        "vgs_v": vgs_v,
        "lsb_v": lsb_v,
        "top_error_v": top_error_v,
        "settle_max_ns": settle_max_ns,
        "settle_margin": margin,
        "t_track_ns": t_track_ns,
        "reset_max_ns": reset_max_ns,
        "nets": nets,
        "bits": bits,
        "leakage": {"corner": fast.name, "vref_v": vref_fast_v, "devices": budget,
                    "total_na": sum(device["i_na"] for device in budget)},
    }
