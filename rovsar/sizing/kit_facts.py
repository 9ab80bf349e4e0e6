import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rovsar import sim
from rovsar.kit import DEFAULT_KIT, LV_MOS, KitError, corner_header

LEAKAGE_LENGTHS_UM = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0)
TRIODE_VDS_V = 0.005
FIT_RESIDUAL_MAX = 0.08     # relative, triode fit over 0.8 to 1.1 VDDA and every Vsb
RHIGH_W_UM = 0.5
RHIGH_LENGTHS_UM = (10.0, 40.0)


# NGSPICE RUNS
def _instance(device, name, drain, gate, source, bulk, w_um, l_um):
    if device not in LV_MOS:
        raise KitError(f"device {device!r} is neither nmos nor pmos")
    return f"X{name} {drain} {gate} {source} {bulk} {LV_MOS[device]} w={w_um:g}u l={l_um:g}u\n"


def _op_figures(deck, folder, name, kit, pdk_root):
    try:
        return sim.run(deck, folder, name, kit, pdk_root)
    except sim.SimError as error:
        raise KitError(str(error)) from None


def _figures(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise KitError(f"{where}: ngspice printed no {missing[0]}")
    values = np.array([figures[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise KitError(f"{where}: ngspice printed a value that is not finite")
    return values


# OFF-CURRENT AGAINST LENGTH
def leakage_curves(corners, folder, lengths_um=LEAKAGE_LENGTHS_UM, kit=DEFAULT_KIT, pdk_root=None):
    """Off-current per um of width against channel length, at Vds = VDDA of the corner and Vgs = 0."""
    lengths_um = tuple(float(length) for length in lengths_um)
    if not lengths_um or min(lengths_um) <= 0:
        raise KitError("leakage lengths must be positive")
    curves = {device: {} for device in LV_MOS}
    for corner in corners:
        lines = [f"* off-current against length, {corner.name}\n", corner_header(corner, kit, pdk_root)]
        controls = []
        for index, l_um in enumerate(lengths_um):
            lines.append(f"VN{index} dn{index} 0 {corner.vdda_v}\n")
            lines.append(_instance("nmos", f"N{index}", f"dn{index}", "0", "0", "0", 1.0, l_um))
            lines.append(f"VP{index} sp{index} 0 {corner.vdda_v}\n")
            lines.append(_instance("pmos", f"P{index}", "0", f"sp{index}", f"sp{index}", f"sp{index}", 1.0, l_um))
            controls.append(f"let ioff_nmos_{index} = -i(vn{index})\nlet ioff_pmos_{index} = -i(vp{index})\n"
                            f"print ioff_nmos_{index} ioff_pmos_{index}\n")
        deck = "".join(lines) + ".control\nop\n" + "".join(controls) + ".endc\n.end\n"
        figures = _op_figures(deck, Path(folder) / f"leakage_{corner.name}", "leakage", kit, pdk_root)
        for device in LV_MOS:
            names = [f"ioff_{device}_{index}" for index in range(len(lengths_um))]
            currents = _figures(figures, names, f"leakage at {corner.name}")
            if np.any(currents <= 0):
                raise KitError(f"leakage at {corner.name}: a {device} off-current is not positive")
            curves[device][corner.name] = tuple(zip(lengths_um, currents.tolist()))
    return curves


def least_leaky_length(curve):
    points = list(curve)
    if not points:
        raise KitError("leakage curve is empty")
    if not all(math.isfinite(current) and current > 0 for _, current in points):
        raise KitError("leakage curve holds a current that is not a positive number")
    return min(points, key=lambda point: (point[1], point[0]))[0]


# ON-STATE FACTS
WIDTH_GRID_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)


@dataclass(frozen=True)
class MosFacts:
    """One device at one width, length and corner; currents and capacitances per um of width."""
    device: str
    corner: str
    l_um: float
    w_um: float
    vdd_v: float
    vth0_v: float               # fitted to the triode points, not the model's own vth
    gamma_sqrt_v: float
    phi_v: float
    beta_a_v2_um: float
    theta_per_v: float
    vgs_grid_v: tuple
    idsat_a_um: tuple           # at |Vds| = VDDA, Vsb = 0
    cgate_on_ff_um: float       # gate to everything, |Vgs| = VDDA, Vds = 0
    cgate_off_ff_um: float      # Vgs = 0
    cjunction_ff_um: float      # one drain at VDDA/2 reverse bias
    ioff_a_um: float            # drain current at |Vds| = VDDA, Vgs = 0
    fit_residual: float

    def vth_v(self, vsb_v):
        vsb_v = np.maximum(np.asarray(vsb_v, dtype=float), 0.0)
        return self.vth0_v + self.gamma_sqrt_v * (np.sqrt(self.phi_v + vsb_v) - np.sqrt(self.phi_v))

    def gds_s_um(self, vgs_v, vsb_v=0.0):
        overdrive = np.maximum(np.asarray(vgs_v, dtype=float) - self.vth_v(vsb_v), 0.0)
        return self.beta_a_v2_um * overdrive / (1.0 + self.theta_per_v * overdrive)

    def idsat_a_per_um(self, vgs_v):
        return np.interp(vgs_v, self.vgs_grid_v, self.idsat_a_um)

    def current_a_per_um(self, vgs_v, vds_v, vsb_v=0.0):
        """Channel current for Vds >= 0: the triode slope near zero, the saturation current beyond."""
        vgs_v = np.asarray(vgs_v, dtype=float)
        vds_v = np.maximum(np.asarray(vds_v, dtype=float), 0.0)
        shifted = vgs_v - (self.vth_v(vsb_v) - self.vth0_v)
        saturation = np.maximum(self.idsat_a_per_um(shifted), 1e-18)
        return saturation * np.tanh(self.gds_s_um(vgs_v, vsb_v) * vds_v / saturation)

    def scalar_current_per_um(self):
        grid, table = self.vgs_grid_v, self.idsat_a_um
        step = grid[1] - grid[0]
        root_phi = math.sqrt(self.phi_v)

        def current(vgs_v, vds_v, vsb_v):
            shift = self.gamma_sqrt_v * (math.sqrt(self.phi_v + max(vsb_v, 0.0)) - root_phi)
            overdrive = max(vgs_v - self.vth0_v - shift, 0.0)
            gds = self.beta_a_v2_um * overdrive / (1.0 + self.theta_per_v * overdrive)
            position = min(max((vgs_v - shift - grid[0]) / step, 0.0), len(grid) - 1.0)
            index = min(int(position), len(grid) - 2)
            saturation = max(table[index] + (position - index) * (table[index + 1] - table[index]), 1e-18)
            return saturation * math.tanh(gds * max(vds_v, 0.0) / saturation)

        return current


@dataclass(frozen=True)
class Mos:
    """A device type at one length and corner over a grid of widths; per-um values blend in log width."""
    device: str
    corner: str
    l_um: float
    widths: tuple               # MosFacts, by rising width

    def _pair(self, w_um):
        if not w_um > 0:
            raise KitError(f"width {w_um} um is not positive")
        grid = [facts.w_um for facts in self.widths]
        if w_um <= grid[0]:
            return self.widths[0], self.widths[0], 0.0
        if w_um >= grid[-1]:
            return self.widths[-1], self.widths[-1], 0.0
        upper = next(index for index, width in enumerate(grid) if width >= w_um)
        low, high = self.widths[upper - 1], self.widths[upper]
        weight = math.log(w_um / low.w_um) / math.log(high.w_um / low.w_um)
        return low, high, weight

    def _blend(self, w_um, per_um):
        low, high, weight = self._pair(w_um)
        return w_um * ((1.0 - weight) * per_um(low) + weight * per_um(high))

    @property
    def fit_residual(self):
        return max(facts.fit_residual for facts in self.widths)

    def gds_s(self, w_um, vgs_v, vsb_v=0.0):
        return self._blend(w_um, lambda facts: facts.gds_s_um(vgs_v, vsb_v))

    def ron_ohm(self, w_um, vgs_v, vsb_v=0.0):
        gds = self.gds_s(w_um, vgs_v, vsb_v)
        return np.where(gds > 0, 1.0 / np.maximum(gds, 1e-30), np.inf)

    def idsat_a(self, w_um, vgs_v):
        return self._blend(w_um, lambda facts: facts.idsat_a_per_um(vgs_v))

    def current_a(self, w_um, vgs_v, vds_v, vsb_v=0.0):
        return self._blend(w_um, lambda facts: facts.current_a_per_um(vgs_v, vds_v, vsb_v))

    def scalar_current(self, w_um):
        """current_a for one bias point at a time, in plain floats, for ODE right-hand sides."""
        low, high, weight = self._pair(w_um)
        first, second = low.scalar_current_per_um(), high.scalar_current_per_um()

        def current(vgs_v, vds_v, vsb_v):
            return w_um * ((1.0 - weight) * first(vgs_v, vds_v, vsb_v) + weight * second(vgs_v, vds_v, vsb_v))

        return current

    def cgate_on_ff(self, w_um):
        return self._blend(w_um, lambda facts: facts.cgate_on_ff_um)

    def cgate_off_ff(self, w_um):
        return self._blend(w_um, lambda facts: facts.cgate_off_ff_um)

    def cjunction_ff(self, w_um):
        return self._blend(w_um, lambda facts: facts.cjunction_ff_um)

    def ioff_a(self, w_um):
        return self._blend(w_um, lambda facts: facts.ioff_a_um)


def _triode(parameters, vgs_v, vsb_v):
    vth0, gamma, phi, beta, theta = parameters
    overdrive = vgs_v - (vth0 + gamma * (np.sqrt(phi + vsb_v) - np.sqrt(phi)))
    return beta * overdrive / (1.0 + theta * overdrive)


def _fit_triode(vgs_v, vsb_v, gds_s):
    """gds = beta Vov / (1 + theta Vov), Vth = vth0 + gamma (sqrt(phi + Vsb) - sqrt(phi)), relative least squares."""
    start = (0.4, 0.3, 0.8, float(np.max(gds_s)), 0.5)
    bounds = ([0.0, 0.0, 0.1, 1e-6, 0.0], [1.5, 2.0, 2.0, 1.0, 10.0])
    result = least_squares(lambda parameters: _triode(parameters, vgs_v, vsb_v) / gds_s - 1.0, start, bounds=bounds)
    if not result.success:
        raise KitError(f"triode fit did not converge ({result.message})")
    return result.x, float(np.max(np.abs(result.fun)))


def mos_facts(corner, needs, folder, kit=DEFAULT_KIT, pdk_root=None, widths_um=WIDTH_GRID_UM):
    """On-state facts of every (device, length) in needs at one corner and every grid width, from one operating point."""
    vdd = corner.vdda_v
    vgs_fit = np.round(np.linspace(0.8 * vdd, 1.1 * vdd, 5), 4)
    vsb_fit = np.round(np.linspace(0.0, vdd, 5), 4)
    vgs_grid = np.round(np.arange(0.0, 2.0 * vdd + 1e-9, 0.05), 4)
    widths_um = tuple(sorted(float(width) for width in widths_um))
    if len(widths_um) < 1 or widths_um[0] <= 0:
        raise KitError("the width grid must hold positive widths")

    lines = [f"* on-state facts, {corner.name}\n", corner_header(corner, kit, pdk_root), ".save all\n"]
    reads = {}
    plan = {}
    count = 0

    # every figure is a saved vector, read back from `print all`; a let per figure takes seconds here
    def add(device, w_um, l_um, vgs, vds, vsb, read):
        nonlocal count
        name = f"M{count}"
        sign = 1.0 if device == "nmos" else -1.0
        lines.append(f"VS{count} s{count} 0 0\n")
        lines.append(f"VG{count} g{count} 0 {sign * vgs:.6g}\n")
        lines.append(f"VD{count} d{count} 0 {sign * vds:.6g}\n")
        lines.append(f"VB{count} b{count} 0 {-sign * vsb:.6g}\n")
        lines.append(_instance(device, name, f"d{count}", f"g{count}", f"s{count}", f"b{count}", w_um, l_um))
        model = f"@n.x{name.lower()}.n{LV_MOS[device]}"
        if read == "ids":
            reads[count] = ([f"vs{count}#branch"], 1.0 / w_um)
        elif read in ("idrain", "gds"):
            reads[count] = ([f"vd{count}#branch"], 1.0 / w_um / (TRIODE_VDS_V if read == "gds" else 1.0))
        elif read == "cgate":
            reads[count] = ([f"{model}[{part}]" for part in ("cgg", "cgsol", "cgdol")], 1.0 / w_um)
        else:
            reads[count] = ([f"{model}[{read}]"], 1.0 / w_um)
        lines.extend(f".save {vector}\n" for vector in reads[count][0] if vector.startswith("@"))
        count += 1
        return count - 1

    for device, l_um in needs:
        for w_um in widths_um:
            entry = plan[(device, l_um, w_um)] = {"triode": [], "idsat": []}
            for vsb in vsb_fit:
                for vgs in vgs_fit:
                    entry["triode"].append((vgs, vsb, add(device, w_um, l_um, vgs, TRIODE_VDS_V, vsb, "gds")))
            for vgs in vgs_grid:
                entry["idsat"].append(add(device, w_um, l_um, vgs, vdd, 0.0, "ids"))
            entry["on"] = add(device, w_um, l_um, vdd, 0.0, 0.0, "cgate")
            entry["off"] = add(device, w_um, l_um, 0.0, 0.0, 0.0, "cgate")
            entry["junction"] = add(device, w_um, l_um, 0.0, vdd / 2.0, 0.0, "cjd")
            entry["leak"] = add(device, w_um, l_um, 0.0, vdd, 0.0, "idrain")

    deck = "".join(lines) + ".control\nop\nprint all\n.endc\n.end\n"
    try:
        values = sim.run_values(deck, Path(folder) / f"mos_{corner.name}", "mos", kit, pdk_root)
    except sim.SimError as error:
        raise KitError(str(error)) from None
    where = f"mos facts at {corner.name}"
    figures = {}
    for index, (vectors, scale) in reads.items():
        missing = [vector for vector in vectors if vector not in values]
        if missing:
            raise KitError(f"{where}: ngspice printed no {missing[0]}")
        figures[f"f{index}"] = abs(sum(values[vector] for vector in vectors)) * scale

    by_width = {}
    for (device, l_um, w_um), entry in plan.items():
        label = f"{device} W={w_um:g} L={l_um:g} um"
        triode = entry["triode"]
        gds = _figures(figures, [f"f{index}" for *_, index in triode], where)
        if np.any(gds <= 0):
            raise KitError(f"{where}: {label} is not on at every triode point")
        vgs = np.array([point[0] for point in triode])
        vsb = np.array([point[1] for point in triode])
        (vth0, gamma, phi, beta, theta), residual = _fit_triode(vgs, vsb, gds)
        if residual > FIT_RESIDUAL_MAX:
            raise KitError(f"{where}: {label} fits its triode points only within {residual:.1%}")

        idsat = _figures(figures, [f"f{index}" for index in entry["idsat"]], where)
        (c_on,) = _figures(figures, [f"f{entry['on']}"], where)
        (c_off,) = _figures(figures, [f"f{entry['off']}"], where)
        (c_junction,) = _figures(figures, [f"f{entry['junction']}"], where)
        (ioff,) = _figures(figures, [f"f{entry['leak']}"], where)
        for value, what in ((c_on, "on gate capacitance"), (c_off, "off gate capacitance"),
                            (c_junction, "junction capacitance"), (ioff, "off-current")):
            if not value > 0:
                raise KitError(f"{where}: {label} {what} is {value}, expected a positive number")
        by_width.setdefault((device, l_um), []).append(MosFacts(
            device=device, corner=corner.name, l_um=l_um, w_um=w_um, vdd_v=vdd, vth0_v=vth0, gamma_sqrt_v=gamma,
            phi_v=phi, beta_a_v2_um=beta, theta_per_v=theta, vgs_grid_v=tuple(vgs_grid.tolist()),
            idsat_a_um=tuple(idsat.tolist()), cgate_on_ff_um=c_on * 1e15, cgate_off_ff_um=c_off * 1e15,
            cjunction_ff_um=c_junction * 1e15, ioff_a_um=ioff, fit_residual=residual))
    return {key: Mos(key[0], corner.name, key[1], tuple(sorted(facts, key=lambda item: item.w_um)))
            for key, facts in by_width.items()}


# RHIGH RESISTOR
@dataclass(frozen=True)
class RhighFacts:
    corner: str
    w_um: float
    ohm_per_um: float
    ohm_ends: float
    c_ff_per_um: float      # to the substrate, both ends driven together

    def resistance_ohm(self, l_um):
        return self.ohm_ends + self.ohm_per_um * l_um


def rhigh_facts(corner, folder, kit=DEFAULT_KIT, pdk_root=None):
    lines = [f"* rhigh at {corner.name}\n", corner_header(corner, kit, pdk_root)]
    controls = ["op\n"]
    for index, l_um in enumerate(RHIGH_LENGTHS_UM):
        lines.append(f"VR{index} a{index} 0 dc 1 ac 0\n")
        lines.append(f"XR{index} a{index} 0 0 rhigh w={RHIGH_W_UM:g}u l={l_um:g}u\n")
        lines.append(f"VC{index} c{index} 0 dc 0 ac 1\n")
        lines.append(f"XC{index} c{index} c{index} 0 rhigh w={RHIGH_W_UM:g}u l={l_um:g}u\n")
        controls.append(f"let r{index} = 1 / abs(i(vr{index}))\nprint r{index}\n")
    controls.append("ac lin 1 1e6 1e6\n")
    for index in range(len(RHIGH_LENGTHS_UM)):
        controls.append(f"let c{index} = abs(imag(i(vc{index}))) / (2 * pi * 1e6)\nprint c{index}\n")
    deck = "".join(lines) + ".control\n" + "".join(controls) + ".endc\n.end\n"
    figures = _op_figures(deck, Path(folder) / f"rhigh_{corner.name}", "rhigh", kit, pdk_root)
    where = f"rhigh at {corner.name}"
    count = len(RHIGH_LENGTHS_UM)
    resistance = _figures(figures, [f"r{index}" for index in range(count)], where)
    capacitance = _figures(figures, [f"c{index}" for index in range(count)], where)
    lengths = np.array(RHIGH_LENGTHS_UM)
    slope = (resistance[1] - resistance[0]) / (lengths[1] - lengths[0])
    c_slope = (capacitance[1] - capacitance[0]) / (lengths[1] - lengths[0])
    if not (slope > 0 and c_slope > 0):
        raise KitError(f"{where}: resistance or capacitance does not grow with length")
    return RhighFacts(corner=corner.name, w_um=RHIGH_W_UM, ohm_per_um=float(slope),
                      ohm_ends=float(resistance[0] - slope * lengths[0]), c_ff_per_um=float(c_slope * 1e15))
