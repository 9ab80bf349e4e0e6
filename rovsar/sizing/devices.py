import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rovsar import kit
from rovsar.sizing import kit_facts

W_MIN_UM = 0.15         # the models' narrowest device
W_GRID_UM = 0.01
W_MAX_UM = 100.0


@dataclass(frozen=True)
class Devices:
    leakage: dict           # device -> corner -> ((l_um, a_per_um), ...)
    lengths_um: dict        # device -> channel length used
    mos: dict               # corner -> (device, l_um) -> Mos
    rhigh: dict             # corner -> RhighFacts
    corners: dict           # name -> Corner

    def facts(self, corner, device, l_um=None):
        """The device at its chosen length, or at l_um where that length was characterised too."""
        return self.mos[corner][(device, self.lengths_um[device] if l_um is None else l_um)]

    def ioff_a(self, corner, device, w_um, l_um=None):
        """Off-current of one device, from the width grid at the corner."""
        return float(self.facts(corner, device, l_um).ioff_a(w_um))

    def record(self):
        return {
            "lengths_um": self.lengths_um,
            "length_reason": {
                "nmos": "least off-current of the curve at the fast corner; NMOS leakage rises with length here",
                "pmos": "shortest length; no PMOS of these cells is off with a voltage across it in power-down",
            },
            "leakage_a_per_um": {device: {corner: [list(point) for point in curve]
                                          for corner, curve in curves.items()}
                                 for device, curves in self.leakage.items()},
            "mos": {corner: {f"{device} L={l_um:g}": [
                        {key: value for key, value in dataclasses.asdict(facts).items()
                         if key not in ("vgs_grid_v", "idsat_a_um")}
                        for facts in mos.widths]
                     for (device, l_um), mos in by_device.items()}
                    for corner, by_device in self.mos.items()},
            "rhigh": {corner: dataclasses.asdict(facts) for corner, facts in self.rhigh.items()},
        }


def characterise(spec, folder, extra=(), kit_name=kit.DEFAULT_KIT, pdk_root=None):
    """Leakage curves, then on-state facts at the chosen lengths and any extra (device, l_um), at every corner."""
    folder = Path(folder)
    fast = spec.corner("fast").name
    leakage = kit_facts.leakage_curves(spec.corners, folder, kit=kit_name, pdk_root=pdk_root)
    lengths = {
        "nmos": kit_facts.least_leaky_length(leakage["nmos"][fast]),
        "pmos": min(length for length, _ in leakage["pmos"][fast]),
    }
    needs = list(dict.fromkeys(list(lengths.items()) + [tuple(item) for item in extra]))
    mos = {}
    rhigh = {}
    for corner in spec.corners:
        mos[corner.name] = kit_facts.mos_facts(corner, needs, folder, kit=kit_name, pdk_root=pdk_root)
        rhigh[corner.name] = kit_facts.rhigh_facts(corner, folder, kit=kit_name, pdk_root=pdk_root)
    return Devices(leakage, lengths, mos, rhigh, {corner.name: corner for corner in spec.corners})


def integrate_ns(current_of_v, c_ff, v_start_v, v_end_v, points=400):
    """Time for a current that depends on the capacitor's own voltage to take it from v_start to v_end."""
    if not 0 < v_end_v < v_start_v:
        raise ValueError(f"need 0 < v_end ({v_end_v}) < v_start ({v_start_v})")
    if not c_ff > 0:
        raise ValueError(f"capacitance {c_ff} fF is not positive")
    voltage = np.geomspace(v_end_v, v_start_v, points)
    current = np.asarray(current_of_v(voltage), dtype=float)
    if not np.all(current > 0):   # NaN fails here too
        raise ValueError("the device carries no current over the swing")
    return float(np.trapezoid(c_ff * 1e-15 / current, voltage) * 1e9)


def discharge_ns(facts, w_um, vgs_v, c_ff, v_start_v, v_end_v, points=400):
    """Time for a device at fixed Vgs to take a capacitor from v_start to v_end (Vds falls to v_end)."""
    return integrate_ns(lambda voltage: facts.current_a(w_um, vgs_v, voltage), c_ff, v_start_v, v_end_v, points)


def bisect_grid(meets, low, high, grid_um):
    """Least grid index from low to high whose width meets, where meets(high) holds and meets(low) does not."""
    while high - low > 1:
        middle = (low + high) // 2
        if meets(round(middle * grid_um, 6)):
            high = middle
        else:
            low = middle
    return round(high * grid_um, 6)


def least_width(meets, error, what):
    """Least width on the grid, from W_MIN_UM to W_MAX_UM, for which meets(w_um) holds; meets must not fall with w."""
    low, high = round(W_MIN_UM / W_GRID_UM), round(W_MAX_UM / W_GRID_UM)
    if meets(round(low * W_GRID_UM, 6)):
        return round(low * W_GRID_UM, 6)
    if not meets(round(high * W_GRID_UM, 6)):
        raise error(f"no width under {W_MAX_UM:g} um meets {what}")
    return bisect_grid(meets, low, high, W_GRID_UM)
