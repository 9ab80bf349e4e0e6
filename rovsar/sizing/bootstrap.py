import math

import numpy as np
import optuna
from scipy.integrate import solve_ivp

from rovsar.sizing.cdac import smallest_mim_candidate, square_for
from rovsar.sizing.devices import W_GRID_UM, W_MAX_UM, W_MIN_UM, discharge_ns, integrate_ns, least_width

SEARCH_W_UM = (0.5, 30.0)           # switch width range of the search
SEARCH_CB_RATIO = (5.0, 60.0)       # boost capacitor over the switch's gate capacitance
UNSIZED = 1e3                       # constraint value of a trial that could not be sized
FFT_POINTS = 64                     # coherent points of the sampling estimate
FFT_CYCLES = 31                     # input cycles in them, near Nyquist

# name, type, drain, gate, source, bulk, job
DEVICES = (
    ("MS", "nmos", "TOP", "G", "VIN", "VSSA", "switch"),
    ("MQIN", "nmos", "Q", "GF", "VIN", "VSSA", "loop"),
    ("MPG", "pmos", "GF", "N", "P", "P", "loop"),
    ("MCHG", "pmos", "P", "GF", "VSW", "P", "precharge"),
    ("MQGND", "nmos", "Q", "SB", "VSSA", "VSSA", "minimum"),
    ("MNQ", "nmos", "N", "GF", "Q", "VSSA", "minimum"),
    ("MKICK", "nmos", "N", "SAMPLE", "Q", "VSSA", "minimum"),
    ("MNUP", "pmos", "N", "SAMPLE", "VSW", "VSW", "minimum"),
    ("MINVP", "pmos", "SB", "SAMPLE", "VDDA", "VDDA", "minimum"),
    ("MINVN", "nmos", "SB", "SAMPLE", "VSSA", "VSSA", "minimum"),
    ("MGCS", "nmos", "G", "VDDA", "XS", "VSSA", "fall"),
    ("MLS", "nmos", "VSW", "G", "XS", "VSSA", "lift"),
    ("MGDS", "nmos", "XS", "SB", "VSSA", "VSSA", "fall"),
    ("MGCF", "nmos", "GF", "VDDA", "XF", "VSSA", "fall"),
    ("MLF", "nmos", "VSW", "GF", "XF", "VSSA", "lift"),
    ("MGDF", "nmos", "XF", "SB", "VSSA", "VSSA", "fall"),
    ("MPC", "nmos", "P", "VDDA", "Y", "VSSA", "discharge"),
    ("MPD", "nmos", "Y", "PD", "VSSA", "VSSA", "discharge"),
    ("MYL", "pmos", "Y", "PD", "VDDA", "VDDA", "minimum"),
)
BOOSTED = ("G", "GF", "P")

# A lift device at the kit's shortest length keeps its middle node up against the clamp's pull-down at the
# sampling edge, because its gate is the boosted node that the clamp is to empty; at ss_cold with VIN at
# VDDA the two held the switch gate at 1.88 V. At 1 um the pull-down wins and the gate is off in 0.8 ns.
LIFT_L_UM = 1.0
ON_IN_TRACK = ("MS", "MQIN", "MNQ", "MPG")

# net levels in power-down, in units of VDDA; VIN and TOP are outside sources, taken at VSSA
POWER_DOWN = {"VIN": 0, "TOP": 0, "G": 0, "GF": 0, "P": 0, "Q": 0, "N": 0, "SB": 1, "SAMPLE": 0, "XS": 0, "XF": 0,
              "Y": 0, "VSW": 0, "VDDA": 1, "VSSA": 0, "PD": 1}

# net potentials in hold and in track for a steady input, as coefficients of (VIN, VSW)
HOLD = {"VIN": (1, 0), "TOP": (1, 0), "Q": (0, 0), "N": (0, 1), "SB": (0, 1), "SAMPLE": (0, 0), "XS": (0, 0), "XF": (0, 0), "Y": (0, 1), "VSW": (0, 1), "VDDA": (0, 1), "VSSA": (0, 0),
        "PD": (0, 0)}
TRACK = {"VIN": (1, 0), "TOP": (1, 0), "Q": (1, 0), "N": (1, 0), "SB": (0, 0), "SAMPLE": (0, 1), "XS": (0, 1), "XF": (0, 1), "Y": (0, 1), "VSW": (0, 1), "VDDA": (0, 1), "VSSA": (0, 0),
         "PD": (0, 0)}


class Unsizable(RuntimeError):
    pass


def grid_up(w_um):
    return round(max(W_MIN_UM, math.ceil(round(w_um / W_GRID_UM, 6)) * W_GRID_UM), 6)


# TOP PLATE
def top_plate_ff(spec, cdac, cmim, corner, switch_w_um, nmos):
    unit_ff = cmim.capacitance_ff(cdac["unit"]["w_um"], cdac["unit"]["l_um"], cmim.corner_factor(corner.passives))
    load = spec.cdac_extracted
    return cdac["units_per_side"] * unit_ff + load.top_wiring_ff + load.top_ground_ff \
        + float(nmos.cjunction_ff(switch_w_um))


# BOOSTED NODES
def _mean(*nets, table):
    return tuple(sum(table[net][index] for net in nets) / len(nets) for index in (0, 1))


def boosted_loads(widths, rise_c_ff, facts):
    """Every capacitance on G, GF and P: (node, C in hold, other end in hold, C in track, other end in track).

    The other ends are (VIN, VSW) coefficients. A gate that swings from off to on holds the mean of its off
    and on capacitance; the resistor's line capacitance goes half to each end."""
    loads = [("G", 0.5 * rise_c_ff, (0, 0), 0.5 * rise_c_ff, (0, 0)),
             ("GF", 0.5 * rise_c_ff, (0, 0), 0.5 * rise_c_ff, (0, 0))]
    for name, kind, drain, gate, source, bulk, job in DEVICES:
        mos = facts[kind]
        w_um = widths[name]
        # a lift device's gate, taken as its shortest-length gate scaled by area
        scale = LIFT_L_UM / mos.l_um if job == "lift" else 1.0
        c_off = scale * float(mos.cgate_off_ff(w_um))
        c_swing = 0.5 * (c_off + scale * float(mos.cgate_on_ff(w_um)))
        if gate in BOOSTED:
            # the share of the gate capacitance to a terminal that is boosted too carries no charge
            ends = [terminal for terminal in (drain, source) if terminal not in BOOSTED]
            share = len(ends) / 2.0
            track_c = c_swing if name in ON_IN_TRACK else c_off
            loads.append((gate, share * c_off, _mean(*ends, table=HOLD), share * track_c, _mean(*ends, table=TRACK)))
        elif name == "MPG":
            loads.append(("P", c_off, HOLD[gate], c_swing, TRACK[gate]))
        for terminal in (drain, source):
            if terminal in BOOSTED and bulk not in BOOSTED:
                c_junction = float(mos.cjunction_ff(w_um))
                loads.append((terminal, c_junction, HOLD[bulk], c_junction, TRACK[bulk]))
        if name == "MCHG":
            c_junction = float(mos.cjunction_ff(w_um))
            loads.append(("P", c_junction, HOLD[source], c_junction, TRACK[source]))
    return loads


def gate_line(cb_ff, loads, vsw_v):
    """Boosted gate in track as a + b VIN, from the charge held in hold: Cb at VSW, P at VSW, G and GF at 0."""
    track_c = sum(load[3] for load in loads)
    constant = cb_ff * vsw_v
    slope = cb_ff
    for node, c_hold, (hold_vin, hold_vsw), c_track, (track_vin, track_vsw) in loads:
        node_hold = vsw_v if node == "P" else 0.0
        constant += c_hold * (node_hold - hold_vsw * vsw_v) + c_track * track_vsw * vsw_v
        slope += -c_hold * hold_vin + c_track * track_vin
    total = cb_ff + track_c
    return constant / total, slope / total


def ron_ohm(nmos, w_um, boost_v, vin_v):
    """Switch resistance in track: gate at VIN + boost, source at VIN, bulk at VSSA."""
    return float(nmos.ron_ohm(w_um, boost_v, vin_v))


# TRACKING
def track(nmos, w_um, c_top_ff, gate_final_v, vin_v, top_start_v, tau_rise_ns, duration_ns, points=2001,
          tolerance_v=1e-7):
    """Top plate through the switch while its gate rises as 1 - exp(-t/tau); times in ns."""
    scale = 1e-9 / (c_top_ff * 1e-15)
    current = nmos.scalar_current(w_um)

    def slope(t_ns, state):
        top = state[0]
        gate = gate_final_v * -math.expm1(-t_ns / tau_rise_ns)
        low = min(top, vin_v)
        return [math.copysign(current(gate - low, abs(vin_v - top), low), vin_v - top) * scale]

    times = np.linspace(0.0, duration_ns, points)
    solution = solve_ivp(slope, (0.0, duration_ns), [top_start_v], t_eval=times, method="LSODA",
                         rtol=10 * tolerance_v, atol=tolerance_v, max_step=tau_rise_ns / 4)
    if not solution.success:
        raise RuntimeError(f"track integration failed: {solution.message}")
    gate = gate_final_v * -np.expm1(-times / tau_rise_ns)
    return times, gate, solution.y[0]


def peak_gate_over_top_v(nmos, w_um, c_top_ff, gate_final_v, vin_v, tau_rise_ns):
    # the gate leads the top plate most within the first few time constants
    times, gate, top = track(nmos, w_um, c_top_ff, gate_final_v, vin_v, 0.0, tau_rise_ns, 5.0 * tau_rise_ns,
                             points=501, tolerance_v=1e-5)
    return float(np.max(gate - top))


def settle_ns(nmos, w_um, c_top_ff, boost_of, vref_v, error_v, tau_rise_ns):
    """Time to within error_v of the input, for full steps up and down; boost_of(VIN) gives the boost."""
    worst = 0.0
    for vin_v, start_v in ((vref_v, 0.0), (0.0, vref_v)):
        boost_v = boost_of(vin_v)
        tau_on_ns = ron_ohm(nmos, w_um, boost_v, max(vin_v, start_v)) * c_top_ff * 1e-6
        if not math.isfinite(tau_on_ns):
            raise Unsizable(f"the switch does not conduct at a boost of {boost_v:.3f} V")
        duration = 6.0 * tau_rise_ns + 3.0 * tau_on_ns * math.log(vref_v / error_v)
        times, _, top = track(nmos, w_um, c_top_ff, vin_v + boost_v, vin_v, start_v, tau_rise_ns, duration)
        outside = np.nonzero(np.abs(top - vin_v) > error_v)[0]
        if len(outside) and outside[-1] == len(times) - 1:
            raise RuntimeError(f"top plate not settled within {duration:.1f} ns")
        worst = max(worst, times[outside[-1] + 1] if len(outside) else 0.0)
    return worst


def least_rise_ns(nmos, w_um, c_top_ff, gate_final_v, vin_v, limit_v, iterations=12):
    """Shortest rise time constant that keeps the gate within limit_v of the top plate."""
    tau_on_ns = ron_ohm(nmos, w_um, gate_final_v - vin_v, vin_v) * c_top_ff * 1e-6
    low, high = 0.01 * tau_on_ns, 0.1 * tau_on_ns
    while peak_gate_over_top_v(nmos, w_um, c_top_ff, gate_final_v, vin_v, low) <= limit_v:
        low, high = 0.1 * low, low
        if low < 1e-6 * tau_on_ns:
            return high
    while peak_gate_over_top_v(nmos, w_um, c_top_ff, gate_final_v, vin_v, high) > limit_v:
        low, high = high, 2.0 * high
        if high > 1e4 * tau_on_ns:
            raise Unsizable(f"no rise time keeps the gate within {limit_v} V of the top plate")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if peak_gate_over_top_v(nmos, w_um, c_top_ff, gate_final_v, vin_v, middle) > limit_v:
            low = middle
        else:
            high = middle
    return high


# DISTORTION
def sfdr_db(nmos, w_um, c_top_ff, boost_of, vref_v, sample_rate_hz):
    """SFDR of the sampled differential input from the Ron variation alone, first-order lag per side."""
    phase = 2.0 * np.pi * FFT_CYCLES * np.arange(FFT_POINTS) / FFT_POINTS
    omega = 2.0 * np.pi * FFT_CYCLES / FFT_POINTS * sample_rate_hz
    amplitude = vref_v / 2.0
    sampled = np.zeros(FFT_POINTS)
    for sign in (1.0, -1.0):
        vin = vref_v / 2.0 + sign * amplitude * np.sin(phase)
        rate = sign * amplitude * omega * np.cos(phase)
        tau_s = nmos.ron_ohm(w_um, boost_of(vin), vin) * c_top_ff * 1e-15
        sampled += sign * (vin - tau_s * rate)
    spectrum = np.abs(np.fft.rfft(sampled)) ** 2
    fundamental = spectrum[FFT_CYCLES]
    spurs = np.delete(spectrum[1:], FFT_CYCLES - 1)
    return float(10.0 * np.log10(fundamental / max(spurs.max(), fundamental * 1e-30)))


# AUXILIARY WIDTHS
def smallest_width(figure_of_width, limit):
    """Least width on the grid whose figure is within the limit, for a figure that falls as the width grows."""
    def meets(w_um):
        figure = figure_of_width(w_um)
        if math.isnan(figure):
            raise ValueError(f"the figure at {w_um:.2f} um is not a number")
        return figure <= limit

    return least_width(meets, Unsizable, f"a figure under {limit:.3g}")


def _rise_resistor(rhigh, c_fixed_ff, tau_ns):
    """Length whose Elmore delay R (C_fixed + C_line/2) is tau_ns: a quadratic in the length."""
    a = rhigh.ohm_per_um * 0.5 * rhigh.c_ff_per_um
    b = rhigh.ohm_per_um * c_fixed_ff + rhigh.ohm_ends * 0.5 * rhigh.c_ff_per_um
    c = rhigh.ohm_ends * c_fixed_ff - tau_ns * 1e6
    length = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    return max(length, rhigh.w_um)


# MIM OF THE BOOST CAPACITOR
def cb_side_um(cmim, cb_ff):
    """Smallest square MIM on the kit grid with at least cb_ff at typical, and no smaller than the kit allows."""
    if not cb_ff > 0:
        raise ValueError(f"boost capacitor {cb_ff} fF is not a positive capacitance")
    side = math.sqrt(square_for(cb_ff, cmim))
    side = round(math.ceil(round(side / cmim.grid_um, 6)) * cmim.grid_um, 9)
    return max(side, smallest_mim_candidate(cmim)["w_um"])


class Design:
    """One candidate: switch width and boost capacitor, with every derived size and figure."""

    def __init__(self, spec, cdac, cmim, devices, switch_w_um, cb_side_um):
        self.spec, self.cdac, self.cmim, self.devices = spec, cdac, cmim, devices
        self.corners = devices.corners
        self.slow, self.fast = spec.corner("slow"), spec.corner("fast")
        self.switch_w_um = switch_w_um
        self.cb_side_um = cb_side_um
        self.cb_ff = {name: cmim.capacitance_ff(cb_side_um, cb_side_um, cmim.corner_factor(corner.passives))
                      for name, corner in self.corners.items()}
        self.widths = {name: W_MIN_UM for name, *_ in DEVICES}
        self.widths["MS"] = switch_w_um
        self.rise_l_um = devices.rhigh[self.fast.name].w_um
        self.rise_c_ff = {name: devices.rhigh[name].c_ff_per_um * self.rise_l_um for name in self.corners}
        self.mos = {name: {kind: devices.facts(name, kind) for kind in ("nmos", "pmos")} for name in self.corners}
        self.top_ff = {name: top_plate_ff(spec, cdac, cmim, corner, switch_w_um, self.mos[name]["nmos"])
                       for name, corner in self.corners.items()}

        # auxiliary widths depend on the rise, and the rise on their capacitance: two passes settle it
        self.complete = False
        self.unsizable = None
        try:
            for _ in range(2):
                self._clamp_widths()
                self._nodes()
                if self.boost_excess_v() > 0 or self.droop_excess() > 0:
                    return
                self._rise()
                self._loop_widths()
            self._nodes()
            if self.boost_excess_v() > 0 or self.droop_excess() > 0:
                return
            self._rise()
            self._figures()
        except Unsizable as error:
            self.unsizable = str(error)
            return
        self.complete = True

    def facts(self, corner):
        return self.mos[corner.name]

    def boost_v(self, name, vin_v):
        constant, slope = self.gate[name]
        return constant + (slope - 1.0) * np.asarray(vin_v, dtype=float)

    def boost_of(self, name):
        return lambda vin_v: self.boost_v(name, vin_v)

    def droop(self, name):
        """Largest loss of the boost against VDDA over the input range."""
        vdd = self.corners[name].vdda_v
        return float(max(1.0 - self.boost_v(name, vin) / vdd for vin in (0.0, vdd)))

    def droop_excess(self):
        return max(self.droop(name) for name in self.corners) - self.spec.bootstrap.droop_max

    def boost_excess_v(self):
        """Steady gate-to-source in track over the stress limit; no rise time can mend that."""
        vdd = self.fast.vdda_v
        limit = vdd - self.spec.bootstrap.stress_margin_v
        return float(max(self.boost_v(self.fast.name, vin) for vin in (0.0, vdd)) - limit)

    def _nodes(self):
        self.loads = {name: boosted_loads(self.widths, self.rise_c_ff[name], self.mos[name])
                      for name in self.corners}
        self.gate = {name: gate_line(self.cb_ff[name], self.loads[name], corner.vdda_v)
                     for name, corner in self.corners.items()}
        self.node_ff = {name: {node: sum(load[3] for load in loads if load[0] == node) for node in BOOSTED}
                        for name, loads in self.loads.items()}

    def _clamp_widths(self):
        slow = self.facts(self.slow)
        vdd = self.slow.vdda_v
        limit = self.spec.bootstrap.fall_max_ns
        loads = boosted_loads(self.widths, self.rise_c_ff[self.slow.name], slow)
        for node, cascode, pull in (("G", "MGCS", "MGDS"), ("GF", "MGCF", "MGDF")):
            c_ff = sum(load[3] for load in loads if load[0] == node)
            width = smallest_width(lambda w: float(slow["nmos"].ron_ohm(w, vdd, 0.0)) * 2.0 * c_ff * 1e-6, limit)
            self.widths[cascode] = self.widths[pull] = width

    def _rise(self):
        fast = self.facts(self.fast)
        vref = self.fast.vdda_v
        gate_final = vref + float(self.boost_v(self.fast.name, vref))
        limit = vref - self.spec.bootstrap.stress_margin_v
        self.tau_rise_fast_ns = least_rise_ns(fast["nmos"], self.switch_w_um, self.top_ff[self.fast.name],
                                              gate_final, vref, limit)
        rhigh_fast = self.devices.rhigh[self.fast.name]
        c_gate_fast = self.rise_gate_ff(self.fast.name) - 0.5 * self.rise_c_ff[self.fast.name]
        self.rise_l_um = _rise_resistor(rhigh_fast, c_gate_fast, self.tau_rise_fast_ns)
        self.rise_c_ff = {name: self.devices.rhigh[name].c_ff_per_um * self.rise_l_um for name in self.corners}
        self.rise_ohm = {name: self.devices.rhigh[name].resistance_ohm(self.rise_l_um) for name in self.corners}

    def rise_gate_ff(self, name):
        """Capacitance that the rise resistor charges, with the switch's gate at its off value.

        The switch passes through saturation while the top plate lags, where its gate holds less than the
        on value, so the off value gives the shortest rise and the largest resistor."""
        loads = boosted_loads(self.widths, self.rise_c_ff[name], self.mos[name])
        switch = self.mos[name]["nmos"]
        swing = 0.5 * float(switch.cgate_on_ff(self.switch_w_um) - switch.cgate_off_ff(self.switch_w_um))
        return sum(load[3] for load in loads if load[0] == "G") - swing

    def tau_rise_ns(self, name):
        """Elmore delay of the rise resistor line into the switch gate."""
        return self.rise_ohm[name] * self.rise_gate_ff(name) * 1e-6

    def rise_current_a(self, name):
        """Peak current into the switch gate through the rise resistor, for a full-scale input."""
        vref = self.corners[name].vdda_v
        gate_final = vref + float(self.boost_v(name, vref))
        return self.node_ff[name]["G"] * 1e-15 * gate_final / (self.tau_rise_ns(name) * 1e-9)

    def _loop_widths(self):
        """Loop devices carry the gate charging current with at most loop_drop_v across them, at every corner."""
        drop = self.spec.bootstrap.loop_drop_v
        for device, kind in (("MQIN", "nmos"), ("MPG", "pmos")):
            def worst_drop(w_um):
                worst = 0.0
                for name, corner in self.corners.items():
                    vdd = corner.vdda_v
                    for vin in ((0.0, vdd) if kind == "nmos" else (0.0,)):
                        boost = float(self.boost_v(name, vin))
                        ron = float(self.mos[name][kind].ron_ohm(w_um, boost, vin))
                        worst = max(worst, ron * self.rise_current_a(name))
                return worst
            self.widths[device] = smallest_width(worst_drop, drop)

    def _figures(self):
        spec = self.spec
        slow, fast = self.facts(self.slow), self.facts(self.fast)
        vref_slow = self.slow.vdda_v
        self.error_v = 2.0 * vref_slow / 2**spec.resolution_bits / 8.0
        self.settle_ns = settle_ns(slow["nmos"], self.switch_w_um, self.top_ff[self.slow.name],
                                   self.boost_of(self.slow.name), vref_slow, self.error_v,
                                   self.tau_rise_ns(self.slow.name))
        self.track_needed_ns = spec.bootstrap.track_margin * self.settle_ns
        self.sfdr = {name: sfdr_db(self.mos[name]["nmos"], self.switch_w_um, self.top_ff[name],
                                   self.boost_of(name), corner.vdda_v, spec.sample_rate_hz)
                     for name, corner in self.corners.items()}
        vref_fast = self.fast.vdda_v
        gate_final = vref_fast + float(self.boost_v(self.fast.name, vref_fast))
        self.peak_v = peak_gate_over_top_v(fast["nmos"], self.switch_w_um, self.top_ff[self.fast.name], gate_final,
                                           vref_fast, self.tau_rise_ns(self.fast.name))

    @property
    def area_um2(self):
        rise_um2 = self.rise_l_um * self.devices.rhigh[self.fast.name].w_um if self.complete else 0.0
        return self.cb_side_um**2 + rise_um2

    def violations(self):
        spec = self.spec
        if not self.complete:
            sized = hasattr(self, "gate")
            return {"droop": self.droop_excess() if sized else UNSIZED,
                    "boost_v": self.boost_excess_v() if sized else UNSIZED, "track_ns": UNSIZED,
                    "sfdr_db": UNSIZED}
        return {
            "droop": self.droop_excess(),
            "boost_v": self.boost_excess_v(),
            "track_ns": self.track_needed_ns - spec.bootstrap.t_track_ns,
            "sfdr_db": spec.limits.sfdr_sampling_min_db + spec.bootstrap.sfdr_margin_db - min(self.sfdr.values()),
        }

    def feasible(self):
        return all(value <= 0 for value in self.violations().values())


    def summary(self):
        if not self.complete:
            return {"unsizable": self.unsizable or "droop or steady boost over its limit"}
        return {"droop": max(self.droop(name) for name in self.corners), "track_needed_ns": self.track_needed_ns,
                "sfdr_db": min(self.sfdr.values()), "rise_l_um": self.rise_l_um}


# SEARCH
def search(spec, cdac, cmim, devices):
    """Switch width against boost capacitor: least area of Cb and the rise resistor that meets droop, track and SFDR."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=spec.bootstrap.search_seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)

    typical = spec.corner("typical").name

    def objective(trial):
        w_um = trial.suggest_float("switch_w_um", *SEARCH_W_UM, log=True)
        ratio = trial.suggest_float("cb_ratio", *SEARCH_CB_RATIO, log=True)
        switch_ff = 0.5 * float(devices.facts(typical, "nmos").cgate_on_ff(w_um)
                                + devices.facts(typical, "nmos").cgate_off_ff(w_um))
        cb_ff = ratio * switch_ff
        trial.set_user_attr("cb_ff", cb_ff)
        design = Design(spec, cdac, cmim, devices, w_um, cb_side_um(cmim, cb_ff))
        for key, value in design.violations().items():
            trial.set_constraint(key, float(value))
        trial.set_user_attr("figures", design.summary())
        return design.area_um2

    study.optimize(objective, n_trials=spec.bootstrap.search_trials)
    trials = [{"number": trial.number, "switch_w_um": trial.params["switch_w_um"],
               "cb_ratio": trial.params["cb_ratio"], "cb_ff": trial.user_attrs["cb_ff"],
               "area_um2": trial.value, "feasible": all(value <= 0 for value in trial.constraints.values()),
               **trial.user_attrs["figures"]}
              for trial in study.trials]
    feasible = [trial for trial in trials if trial["feasible"]]
    if not feasible:
        raise RuntimeError(f"bootstrap search: none of {len(trials)} trials meets droop, track and SFDR")
    return min(feasible, key=lambda trial: (trial["area_um2"], trial["number"])), trials


# RECORD
def _tau_ns(mos, w_um, vgs_v, vsb_v, c_ff):
    return float(mos.ron_ohm(w_um, vgs_v, vsb_v)) * c_ff * 1e-6


def _devices(design):
    spec = design.spec
    slow = design.facts(design.slow)
    vdd = design.slow.vdda_v
    nodes = design.node_ff[design.slow.name]
    jobs = {
        "switch": ("search: least area of Cb and the rise resistor within droop, track and SFDR", None),
        "loop": (f"at most {spec.bootstrap.loop_drop_v} V across it while the switch gate charges, every corner",
                 None),
        "fall": (f"gate fall time constant at most {spec.bootstrap.fall_max_ns} ns at {design.slow.name}",
                 spec.bootstrap.fall_max_ns),
        "precharge": ("minimum width; the precharge time is recorded under wake", None),
        "discharge": ("minimum width; the power-down discharge time is recorded under wake", None),
        "minimum": ("minimum width; its node carries no timing of its own", None),
        "lift": (f"minimum width at {LIFT_L_UM} um, so that the clamp's pull-down overcomes it at the "
                 "sampling edge", None),
    }
    figures = {
        "MGCS": _tau_ns(slow["nmos"], design.widths["MGCS"], vdd, 0.0, 2.0 * nodes["G"]),
        "MGCF": _tau_ns(slow["nmos"], design.widths["MGCF"], vdd, 0.0, 2.0 * nodes["GF"]),
    }
    figures["MGDS"] = figures["MGCS"]
    figures["MGDF"] = figures["MGCF"]

    rows = []
    for name, kind, drain, gate, source, bulk, job in DEVICES:
        set_by, limit = jobs[job]
        row = {"name": name, "type": kind, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
               "w_um": design.widths[name],
               "l_um": LIFT_L_UM if job == "lift" else design.devices.lengths_um[kind], "set_by": set_by}
        if name in figures:
            row["tau_ns"] = figures[name]
            row["limit_ns"] = limit
        rows.append(row)
    return rows


def _wake(design):
    spec = design.spec
    slow = design.facts(design.slow)
    vdd = design.slow.vdda_v
    name = design.slow.name
    cb_ff = design.cb_ff[name] + design.node_ff[name]["P"]
    error_v = spec.wake.precharge_error * vdd
    precharge_ns = discharge_ns(slow["pmos"], design.widths["MCHG"], vdd, cb_ff, vdd, error_v)
    drop_v = design.droop(name) * vdd
    recharge_ns = discharge_ns(slow["pmos"], design.widths["MCHG"], vdd, cb_ff, drop_v, error_v) \
        if drop_v > error_v else 0.0
    # In power-down the rail is at VSSA: the clamp stack (two in series pass about the current of one of half
    # the width) and MCHG, whose source is then Cb at V and whose gate is at VSSA, empty Cb together.
    stack_w_um = 0.5 * min(design.widths["MPC"], design.widths["MPD"])

    def emptying_a(voltage):
        return slow["nmos"].current_a(stack_w_um, vdd, voltage) + slow["pmos"].current_a(
            design.widths["MCHG"], voltage, voltage)

    discharge = integrate_ns(emptying_a, cb_ff, vdd, 0.1 * vdd)
    return {
        "corner": name,
        "rail_rise_ns": spec.wake.rail_rise_ns,
        "rail_rise_from": "the budget of the power-down switch, spec wake.rail_rise_ns",
        "precharge_ns": precharge_ns,
        "precharge_error": spec.wake.precharge_error,
        "t_wake_ns": t_wake_ns(spec, spec.wake.rail_rise_ns, precharge_ns),
        "recharge_in_hold_ns": recharge_ns,
        "pd_discharge_to_tenth_ns": discharge,
    }


def t_wake_ns(spec, rail_rise_ns, precharge_ns):
    return math.ceil(rail_rise_ns + spec.wake.precharge_margin * precharge_ns)


def wake_with_rail(spec, wake, rail_rise_ns, source):
    """The wake entry with the switched rail's predicted rise in place of its budget, which stays its limit."""
    if isinstance(rail_rise_ns, bool) or not isinstance(rail_rise_ns, (int, float)) \
            or not math.isfinite(rail_rise_ns) or rail_rise_ns <= 0:
        raise ValueError(f"rail rise {rail_rise_ns!r} ns is not a positive time")
    if rail_rise_ns > spec.wake.rail_rise_ns:
        raise ValueError(f"the switched rail rises in {rail_rise_ns:.4g} ns, over its budget of "
                         f"{spec.wake.rail_rise_ns:g} ns")
    return {**wake, "rail_rise_ns": rail_rise_ns, "rail_rise_budget_ns": spec.wake.rail_rise_ns,
            "rail_rise_from": source, "t_wake_ns": t_wake_ns(spec, rail_rise_ns, wake["precharge_ns"])}


def _leakage(design):
    """Off devices with VDDA across them in power-down, where the rail, SAMPLE and every boosted node sit at VSSA."""
    fast = design.fast
    vdd = fast.vdda_v
    rows = []
    for name, kind, drain, gate, source, bulk, _ in DEVICES:
        ends = sorted((POWER_DOWN[drain], POWER_DOWN[source]))
        gate_level = POWER_DOWN[gate]
        off = gate_level <= ends[0] if kind == "nmos" else gate_level >= ends[1]
        vds_v = (ends[1] - ends[0]) * vdd if off else 0.0
        current = float(design.mos[fast.name][kind].ioff_a(design.widths[name])) if vds_v > 0 else 0.0
        rows.append({"name": name, "w_um": design.widths[name], "vds_v": vds_v, "i_na": current * 1e9})
    return {
        "corner": fast.name,
        "devices": rows,
        "total_na": sum(row["i_na"] for row in rows),
        "note": "the input and top plate are left out: the switch blocks them and they are no supply pin",
    }


def record(design, best, trials):
    spec = design.spec
    corners = design.corners
    inputs = {name: (0.0, corner.vdda_v / 2.0, corner.vdda_v) for name, corner in corners.items()}
    rise_limit = design.fast.vdda_v - spec.bootstrap.stress_margin_v
    return {
        "ports": ["VIN", "TOP", "SAMPLE", "PD", "VSW", "VDDA", "VSSA"],
        "devices": _devices(design),
        "cb": {"w_um": design.cb_side_um, "l_um": design.cb_side_um, "c_ff": design.cb_ff,
               "set_by": f"search, with the switch width; droop at most {spec.bootstrap.droop_max} at every corner"},
        "boost": {name: {"nodes_ff": design.node_ff[name], "cg_ff": sum(design.node_ff[name].values()),
                         "gate_v": {"constant": design.gate[name][0], "per_vin": design.gate[name][1]},
                         "boost_v": {f"{vin:.4g}": float(design.boost_v(name, vin)) for vin in inputs[name]},
                         "droop": design.droop(name)}
                  for name in corners},
        "rise": {
            "resistor": {"device": "rhigh", "w_um": design.devices.rhigh[design.fast.name].w_um,
                         "l_um": round(design.rise_l_um, 3), "ohm": design.rise_ohm},
            "tau_ns": {name: design.tau_rise_ns(name) for name in corners},
            "set_by": f"gate over top plate at most {rise_limit:.3g} V at {design.fast.name}, full step from 0 to VREF",
            "peak_gate_over_top_v": design.peak_v,
            "limit_v": rise_limit,
            "margin_v": design.fast.vdda_v - design.peak_v,
        },
        "ron_ohm": {name: {f"{vin:.4g}": ron_ohm(design.mos[name]["nmos"], design.switch_w_um,
                                                   float(design.boost_v(name, vin)), vin)
                           for vin in inputs[name]}
                    for name in corners},
        "top_plate_ff": design.top_ff,
        "timing": {"corner": design.slow.name, "error_v": design.error_v, "settle_ns": design.settle_ns,
                   "t_track_ns": spec.bootstrap.t_track_ns,
                   "track_margin": spec.bootstrap.t_track_ns / design.settle_ns},
        "sfdr_db": design.sfdr,
        "wake": _wake(design),
        "leakage": _leakage(design),
        "area_um2": design.area_um2,
        "search": {"seed": spec.bootstrap.search_seed, "trials": trials, "best": best,
                   "objective": "area of the boost MIM and the rise resistor, um2"},
    }


def size_bootstrap(spec, cdac, cmim, devices):
    best, trials = search(spec, cdac, cmim, devices)

    # on the grids, Cb grows in grid steps until the droop holds again
    w_um = grid_up(best["switch_w_um"])
    side_um = cb_side_um(cmim, best["cb_ff"])
    design = Design(spec, cdac, cmim, devices, w_um, side_um)
    for _ in range(100):
        if not (hasattr(design, "gate") and design.droop_excess() > 0):
            break
        side_um = round(side_um + cmim.grid_um, 9)
        design = Design(spec, cdac, cmim, devices, w_um, side_um)
    if not design.feasible():
        raise RuntimeError(f"bootstrap: the rounded design misses {design.violations()}")
    return record(design, best, trials)
