import math
from pathlib import Path

from rovsar import kit, sim
from rovsar.checks import bench

BENCHES = Path(__file__).resolve().parents[2] / "benches"
SETTLE_BENCH = BENCHES / "drivers_settle.sp"
LEAKAGE_BENCH = BENCHES / "drivers_leakage.sp"
SETTLE_RUN = 4.0        # run length over the predicted settling, so the top plate has come to rest


def within(measured, predicted, tolerance):
    return bench.within(measured, predicted, tolerance, ValueError)


def positive_figures(figures, names, source):
    values = sim.require(figures, names, source)
    for name, value in zip(names, values):
        if not (math.isfinite(value) and value > 0):
            raise sim.SimError(f"{source}: {name} = {value} is not a positive number")
    return values


def _net(drivers, name):
    for net in drivers["nets"]:
        if net["net"] == name:
            return net
    raise ValueError(f"no driver for net {name!r}")


# SETTLING AT THE SLOW CORNER
def settle_deck(spec, cdac, drivers, cdac_netlist, name):
    slow = spec.corner("slow")
    if drivers["corners"]["settling"] != slow.name:
        raise ValueError(f"drivers were sized at {drivers['corners']['settling']}, not {slow.name}")
    net = _net(drivers, name)
    wiring = spec.cdac_extracted
    share_ff = wiring.top_wiring_ff * net["units"] / cdac["units_per_side"]
    array_nets = [plate["net"] if plate["net"] == name else "HOLD"
                  for plate in cdac["bottom_plates"] if plate["bit"] is not None]
    return SETTLE_BENCH.read_text().format(
        header=kit.corner_header(slow), cdac=Path(cdac_netlist).resolve(), vref_v=drivers["vref_v"],
        vdda_v=slow.vdda_v, stop_ns=round(SETTLE_RUN * net["nmos"]["settle_ns"] + 1.0, 1),
        top_error_v=drivers["top_error_v"], array_nets=" ".join(array_nets), net=name,
        nmos_w_um=net["nmos"]["w_um"], nmos_l_um=net["nmos"]["l_um"],
        pmos_w_um=net["pmos"]["w_um"], pmos_l_um=net["pmos"]["l_um"],
        top_ground_ff=wiring.top_ground_ff, top_wiring_net_ff=share_ff,
        top_wiring_rest_ff=wiring.top_wiring_ff - share_ff,
        net_ground_ff=wiring.net_ground_ff[name], net_coupling_ff=wiring.net_coupling_ff[name])


def settle(spec, cdac, drivers, cdac_netlist, name, folder):
    """Settling of one net to the top-plate error in ngspice, and the top-plate step."""
    figures = sim.run(settle_deck(spec, cdac, drivers, cdac_netlist, name), folder, "drivers_settle")
    settle_ns, step_v = positive_figures(figures, ["top_settle_ns", "top_step_v"], f"{folder}/drivers_settle")
    return {"settle_ns": settle_ns, "step_v": step_v}


# POWER-DOWN LEAKAGE AT THE FAST CORNER
def leakage_deck(spec, drivers, drivers_netlist):
    fast = spec.corner("fast")
    if drivers["leakage"]["corner"] != fast.name:
        raise ValueError(f"leakage was budgeted at {drivers['leakage']['corner']}, not {fast.name}")
    return LEAKAGE_BENCH.read_text().format(
        header=kit.corner_header(fast), drivers=Path(drivers_netlist).resolve(), vref_v=drivers["leakage"]["vref_v"],
        inputs=" ".join("0" for _ in drivers["bits"]), nets=" ".join(net["net"] for net in drivers["nets"]))


def leakage(spec, drivers, drivers_netlist, folder):
    """VREF current of the drivers in power-down, and the largest drop of a net below VREF."""
    figures = sim.run(leakage_deck(spec, drivers, drivers_netlist), folder, "drivers_leakage")
    source = f"{folder}/drivers_leakage"
    (current_na,) = positive_figures(figures, ["vref_current_na"], source)
    (drop_v,) = sim.require(figures, ["net_drop_max_v"], source)
    if not math.isfinite(drop_v):
        raise sim.SimError(f"{source}: net_drop_max_v = {drop_v} is not finite")
    return {"current_na": current_na, "drop_v": drop_v}
