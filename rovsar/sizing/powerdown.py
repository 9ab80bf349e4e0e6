import math
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.signal import cont2discrete, lfilter, ss2tf

from rovsar import kit, netlist, sim
from rovsar.sizing import budget, kit_facts
from rovsar.sizing.devices import W_MIN_UM, bisect_grid
from rovsar.sizing.runs import parallel, read_columns

W_GRID_UM = 0.1                 # header width grid
CONDUCTANCE_W_UM = 10.0         # device of the conductance-against-length run
TRIODE_VDS_V = 0.005
RISE_TO = 0.9                   # of VDDA, the rail counts as up
EMPTY_TO = 0.1                  # of VDDA, the rail counts as empty
FIRST_DECISION_NS = 1.0         # SAMPLE low to the first rising CKC, the logic's hold gap
LOGIC_DELAY_NS = 0.2            # rising RDY to falling CKC, taken short so the rail has least time to recover
TAIL_NS = 5.0                   # after the last decision
STEP_PS = 5                     # time step of the supply current wave
CHECK_STEP_PS = 10              # largest step of the check run; at ff_hot the drop moves by 0.3% against 5 ps
CLOCK_EDGE_PS = 50              # CKC edges, as in the comparator's own runs
FINGER_MAX_UM = 8.0             # widest gate finger
GATE_L_MAX_UM = 50.0            # longest gate resistor
CLAMP_W_MAX_UM = 8.0            # widest clamp; a wider one only fights the header while it turns off
DECAP_SIDE_UM = 20.0            # one square of the decoupling MIM
DECAP_MAX = 64                  # squares before the sizing gives up
LOAD_START_NS = 0.5             # ramp of the rail load run starts here
ROUNDS = 4                      # load runs at the ramp time that the prediction gives
DECIDE_HZ = 10e9                # rail capacitance read at the rate of the comparator's reset edge
HEADER_AC_FINGERS = 10          # shared drain diffusions, as in the sized header

# name, type, drain, gate, source, bulk
HEADER = ("MHEADER", "pmos", "VSW", "PDH", "VDDA", "VDDA")
CLAMP = ("MCLAMP", "nmos", "VSW", "PD", "VSSA", "VSSA")
PORTS = ["PD", "VSW", "VDDA", "VSSA"]

# nets that are high while the rail is up (hold, CKC low, reset)
HIGH = {"bootstrap": {"VSW", "N", "VDDA", "SB", "Y"}, "comparator": {"VDDS", "CKB", "LA", "LB"}}

# nets that hold still while the comparator decides, and the rail with what sits on it through an on device
RAIL = {"bootstrap": {"VSW", "N"}, "comparator": {"VDDS"}}
MOVING = {"bootstrap": {"P"}, "comparator": {"CKC", "CKB", "CS", "DA", "DB", "LT", "XA", "XB", "LA", "LB", "OUTP",
                                             "OUTN", "RDY", "RYA", "RYB"}}


class PowerdownError(ValueError):
    pass


def fingers(w_um):
    """Gate fingers of a device: the kit's lv models stop scaling with the width of one finger above
    about 16 um (32 um gives 1.06 times the current of 16 um), so no finger is wider than FINGER_MAX_UM."""
    return max(1, math.ceil(round(w_um / FINGER_MAX_UM, 6)))


class Fingered:
    """A device of total width w as fingers(w) devices of w / fingers(w) each; shared diffusions are not
    counted, so its junction capacitance is a bound from above."""

    def __init__(self, mos):
        self.mos = mos
        self.l_um = mos.l_um
        self.widths = mos.widths

    def _call(self, method, w_um, *arguments):
        count = fingers(w_um)
        return count * getattr(self.mos, method)(w_um / count, *arguments)

    def current_a(self, w_um, vgs_v, vds_v, vsb_v=0.0):
        return self._call("current_a", w_um, vgs_v, vds_v, vsb_v)

    def idsat_a(self, w_um, vgs_v):
        return self._call("idsat_a", w_um, vgs_v)

    def ron_ohm(self, w_um, vgs_v, vsb_v=0.0):
        count = fingers(w_um)
        return self.mos.ron_ohm(w_um / count, vgs_v, vsb_v) / count

    def cgate_on_ff(self, w_um):
        return self._call("cgate_on_ff", w_um)

    def cgate_off_ff(self, w_um):
        return self._call("cgate_off_ff", w_um)

    def cjunction_ff(self, w_um):
        return self._call("cjunction_ff", w_um)

    def ioff_a(self, w_um):
        return self._call("ioff_a", w_um)


# HEADER LENGTH
def conductance_deck(corner, lengths_um, w_um=CONDUCTANCE_W_UM):
    """On-conductance per um of an lv PMOS against length, |Vgs| = VDDA and a small |Vds|."""
    lines = [f"* header conductance against length, {corner.name}\n", kit.corner_header(corner)]
    prints = []
    for index, l_um in enumerate(lengths_um):
        lines.append(f"VS{index} s{index} 0 {corner.vdda_v}\nVD{index} s{index} d{index} {TRIODE_VDS_V}\n")
        lines.append(f"XP{index} d{index} 0 s{index} s{index} {kit.LV_MOS['pmos']} w={w_um:g}u l={l_um:g}u\n")
        prints.append(f"let g_{index} = abs(i(vd{index})) / {TRIODE_VDS_V} / {w_um:g}\nprint g_{index}\n")
    return "".join(lines) + ".control\nop\n" + "".join(prints) + ".endc\n.end\n"


def conductance_curve(corner, lengths_um, folder):
    figures = sim.run(conductance_deck(corner, lengths_um), folder, "conductance")
    values = sim.require(figures, [f"g_{index}" for index in range(len(lengths_um))], f"{folder}/conductance")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PowerdownError(f"{folder}/conductance: a conductance is not a positive number")
    return tuple(zip(lengths_um, values))


def header_length(leakage, conductance):
    """Length with the least off-current per unit of on-conductance; both curves as (l_um, value per um)."""
    leak = dict(leakage)
    rows = []
    for l_um, g_s in conductance:
        if l_um not in leak:
            raise PowerdownError(f"no off-current at L = {l_um} um")
        ioff = leak[l_um]
        for value, what in ((ioff, "off-current"), (g_s, "conductance")):
            if not (math.isfinite(value) and value > 0):
                raise PowerdownError(f"{what} {value!r} at L = {l_um} um is not a positive number")
        rows.append({"l_um": l_um, "ioff_a_per_um": ioff, "g_s_per_um": g_s, "ioff_per_g_v": ioff / g_s})
    if not rows:
        raise PowerdownError("the conductance curve is empty")
    best = min(rows, key=lambda row: (row["ioff_per_g_v"], row["l_um"]))
    return best["l_um"], rows


# RAIL LOAD
def _gate_ff(mos, w_um, l_um, on):
    scale = l_um / mos.l_um
    return scale * float(mos.cgate_on_ff(w_um) if on else mos.cgate_off_ff(w_um))


def device_rows(block, devices):
    """(block, name, kind, drain, gate, source, bulk, w_um, l_um) of a bootstrap or comparator record."""
    return [(block, row["name"], row.get("type", row.get("kind")), row["drain"], row["gate"], row["source"],
             row["bulk"], float(row["w_um"]), float(row["l_um"])) for row in devices]


def still_load_ff(rows, facts):
    """Capacitance from the rail to nets that hold still while the comparator decides, device by device."""
    out = []
    for block, name, kind, drain, gate, source, bulk, w_um, l_um in rows:
        rail, moving = RAIL[block], MOVING[block]

        def still(net):
            return net not in rail and net not in moving

        mos = facts[kind]
        on = (gate in HIGH[block]) != (source in HIGH[block]) and (gate in HIGH[block]) == (kind == "nmos")
        c_ff = 0.0
        for terminal in (drain, source):
            if (terminal in rail and still(bulk)) or (bulk in rail and still(terminal)):
                c_ff += float(mos.cjunction_ff(w_um))
            if terminal in rail and still(gate):
                c_ff += 0.5 * _gate_ff(mos, w_um, l_um, on)
        if c_ff > 0:
            out.append({"block": block, "name": name, "c_ff": c_ff})
    return out


def load_deck(corner, bootstrap_text, comparator_text, rising, ramp_ns, wave_path, count=2):
    """The rail driven by a ramp with the bootstraps and the comparator on it, PD switching as the ramp
    starts; the ramp's voltage and current are written to wave_path."""
    vdd = corner.vdda_v
    start_v, end_v = (0.0, vdd) if rising else (vdd, 0.0)
    pd_from, pd_to = (vdd, 0.0) if rising else (0.0, vdd)
    t0 = LOAD_START_NS * 1e-9
    stop = t0 + ramp_ns * 1e-9 + LOAD_START_NS * 1e-9
    step = max(ramp_ns * 1e-9 / 400.0, 1e-12)
    lines = [f"* rail load, {'rising' if rising else 'falling'} over {ramp_ns:g} ns, {corner.name}\n",
             kit.corner_header(corner), bootstrap_text, comparator_text,
             f"VDDA VDDA 0 {vdd}\n", f"VPD PD 0 PWL(0 {pd_from} {t0:.6e} {pd_from} {t0 + 10e-12:.6e} {pd_to})\n",
             f"VSW VSW 0 PWL(0 {start_v} {t0:.6e} {start_v} {t0 + ramp_ns * 1e-9:.6e} {end_v})\n",
             f"VIN VIN 0 {vdd / 2}\nVSAMPLE SAMPLE 0 0\nVCK CKC 0 0\nVI INP 0 {vdd / 2}\n"]
    for index in range(count):
        lines.append(f"CTOP{index} TOP{index} 0 1p\nXB{index} VIN TOP{index} SAMPLE PD VSW VDDA 0 bootstrap\n")
    lines.append("X1 INP INP CKC OUTP OUTN RDY VSW 0 comparator\n")
    lines.append(f".control\nset wr_singlescale\ntran {step:.3e} {stop:.6e}\nlinearize\n"
                 f"wrdata {wave_path} v(VSW) i(VSW)\n.endc\n.end\n")
    return "".join(lines)


def load_curve(path, rising):
    """Charge taken by the loads against rail voltage over the ramp, as (volts, fC), by rising voltage."""
    time, voltage, current = read_columns(path, ("time", "voltage", "current"), "rail load wave", PowerdownError)
    # the source's own current is counted into its positive node, so charge into the loads is its negative
    charge = -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))) * 1e15
    moving = np.nonzero(np.abs(np.diff(voltage)) > 0)[0]
    if moving.size < 10:
        raise PowerdownError(f"{path}: the rail does not ramp")
    span = slice(moving[0], moving[-1] + 2)
    voltage, charge = voltage[span], charge[span]
    if not rising:
        voltage, charge = voltage[::-1], charge[::-1]
    if np.any(np.diff(voltage) <= 0):
        raise PowerdownError(f"{path}: the ramp is not monotonic")
    return voltage, charge - charge[0]


def load_ff(curve):
    """Capacitance of a load curve against voltage, held at its end values beyond the ramp.

    As the rail falls in power-down, each Cb clamp empties its boost capacitor faster than the rail, so MCHG
    carries current from the rail into it and the loads draw charge while the rail falls. That path only
    helps the rail's clamp, so it is left out (no capacitance below zero) and the emptying time is a bound
    from above."""
    voltage, charge = curve
    slope = np.maximum(np.gradient(charge, voltage), 0.0)
    return lambda v: np.interp(v, voltage, slope)


def header_ac_deck(corner, l_um, w_um=HEADER_AC_FINGERS * FINGER_MAX_UM):
    """Capacitance per um at the header's drain, in triode with its gate floating, as during a decision.

    The inductor holds the gate at 0 V for the operating point and leaves it free at DECIDE_HZ, as the gate
    resistor does. The gate's share that the device facts give (a quarter of the on capacitance) is about 1.7
    times what the model shows there."""
    vdd, pmos = corner.vdda_v, kit.LV_MOS["pmos"]
    return (f"* header drain capacitance, {corner.name}\n" + kit.corner_header(corner)
            + f"VDDA VDDA 0 {vdd}\nVG PD 0 0\nLG PD G 1\nRD VDDA D 1e6\nIAC 0 D DC 0 AC 1\n"
            + f"XH D G VDDA VDDA {pmos} w={w_um:g}u l={l_um:g}u ng={HEADER_AC_FINGERS}\n"
            + f".control\nop\nac lin 1 {DECIDE_HZ:g} {DECIDE_HZ:g}\n"
            + f"let header_ff_per_um = imag(1 / v(D)) / (2 * pi * {DECIDE_HZ:g}) * 1e15 / {w_um:g}\n"
            + "print header_ff_per_um\n.endc\n.end\n")


def decide_load_ff(header_ff_per_um, clamp, header_w_um, clamp_w_um):
    """Header (on, in triode, gate floating) and clamp (off) on the rail while the comparator decides."""
    if not header_ff_per_um > 0:
        raise PowerdownError(f"header capacitance {header_ff_per_um} fF/um must be positive")
    return (header_ff_per_um * header_w_um
            + float(clamp.cjunction_ff(clamp_w_um)) + 0.5 * float(clamp.cgate_off_ff(clamp_w_um)))


def drain_ff(mos, w_um, vgs_v, vds_v, vth_v):
    """Charge that the drain of an on device takes per volt: half its off gate capacitance in saturation,
    growing to half its on value as the channel reaches the drain and Vds falls to zero."""
    vdsat = vgs_v - vth_v
    share = np.clip(1.0 - np.asarray(vds_v, dtype=float) / vdsat, 0.0, 1.0) if vdsat > 0 else 0.0
    off, on = 0.5 * float(mos.cgate_off_ff(w_um)), 0.5 * float(mos.cgate_on_ff(w_um))
    return float(mos.cjunction_ff(w_um)) + off + (on - off) * share


# BOOST CAPACITORS ON THE RAIL
def cb_branch(bootstrap, corner, mchg, count=2):
    """Boost capacitors in hold: each behind its MCHG, with the charge lost in the last track."""
    try:
        cb_ff = float(bootstrap["cb"]["c_ff"][corner.name]) + float(bootstrap["boost"][corner.name]["nodes_ff"]["P"])
        droop = float(bootstrap["boost"][corner.name]["droop"])
        w_um = next(float(row["w_um"]) for row in bootstrap["devices"] if row["name"] == "MCHG")
    except (KeyError, TypeError, ValueError, StopIteration) as error:
        raise PowerdownError(f"the bootstrap record lacks Cb, its droop or MCHG at {corner.name} ({error!r})") \
            from None
    return {"count": count, "c_ff": count * cb_ff, "mchg_w_um": w_um,
            "ohm": float(mchg.ron_ohm(w_um, corner.vdda_v)) / count, "droop_v": droop * corner.vdda_v}


# RISE AND EMPTYING
def switch_deck(corner, header_l_um, clamp_l_um, w_um=FINGER_MAX_UM):
    """The header's gate-to-drain overlap per um in saturation, and the model's threshold of the header and
    the clamp; the triode fit of the device facts is no threshold near turn-on."""
    vdd = corner.vdda_v
    pmos, nmos = kit.LV_MOS["pmos"], kit.LV_MOS["nmos"]
    return (f"* header and clamp, {corner.name}\n" + kit.corner_header(corner)
            + f"VS S 0 {vdd}\nVD D 0 {vdd / 2}\nVG G 0 0\n"
            + f"XH D G S S {pmos} w={w_um:g}u l={header_l_um:g}u\n"
            + f"XC D S 0 0 {nmos} w={w_um:g}u l={clamp_l_um:g}u\n"
            + f".control\nop\nlet overlap_ff_per_um = @n.xh.n{pmos}[cgdol] * 1e15 / {w_um:g}\n"
            + f"let header_vth_v = abs(@n.xh.n{pmos}[vth])\nlet clamp_vth_v = abs(@n.xc.n{nmos}[vth])\n"
            + "print overlap_ff_per_um header_vth_v clamp_vth_v\n.endc\n.end\n")


def switch_edge(switch, vdd_v, loads_ff, waking, to=None):
    """PD steps at t = 0. The clamp follows PD at once; the header's gate follows through the gate resistor,
    held back by its Miller charge as the rail moves, so the rail's slew is set by the resistor.

    switch holds header, clamp (Fingered devices), header_w_um, clamp_w_um, overlap_ff (header gate to
    drain), gate_ohm and gate_line_ff; loads_ff(v) is every other capacitance on the rail. Returns the time
    in ns until the rail crosses `to` of VDDA (RISE_TO waking, EMPTY_TO otherwise) and the largest header
    current in A."""
    header, clamp = switch["header"], switch["clamp"]
    w_h, w_c = switch["header_w_um"], switch["clamp_w_um"]
    to = (RISE_TO if waking else EMPTY_TO) if to is None else to
    pd_v = 0.0 if waking else vdd_v
    vth = switch["header_vth_v"]
    on_h, off_h = float(header.cgate_on_ff(w_h)), float(header.cgate_off_ff(w_h))
    junction_h = float(header.cjunction_ff(w_h))
    on_c, off_c = float(clamp.cgate_on_ff(w_c)), float(clamp.cgate_off_ff(w_c))

    def rail_ff(rail_v):
        clamp_ff = drain_ff(clamp, w_c, vdd_v, max(rail_v, 0.0), switch["clamp_vth_v"]) if not waking else \
            float(clamp.cjunction_ff(w_c)) + 0.5 * off_c
        return float(loads_ff(rail_v)) + junction_h + clamp_ff

    def gate_ff(gate_v, rail_v):
        drive = vdd_v - gate_v - vth
        share = float(np.clip(1.0 - (vdd_v - rail_v) / drive, 0.0, 1.0)) if drive > 0 else 0.0
        # the channel forms over the first tenth of a volt of drive (a step there stalls the solver); in
        # saturation two thirds of it couple to the source, in triode half to each end
        channel = (on_h - off_h) * float(np.clip(drive / 0.1, 0.0, 1.0))
        miller = switch["overlap_ff"] + 0.5 * channel * share
        total = off_h + channel * (2.0 + share) / 3.0
        return miller, max(total - miller, 0.0) + switch["gate_line_ff"]

    def currents(gate_v, rail_v):
        if rail_v <= vdd_v:
            supply = float(header.current_a(w_h, max(vdd_v - gate_v, 0.0), vdd_v - rail_v))
        else:
            supply = -float(header.current_a(w_h, max(rail_v - gate_v, 0.0), rail_v - vdd_v))
        if rail_v >= 0.0:
            sink = float(clamp.current_a(w_c, pd_v, rail_v))
        else:
            sink = -float(clamp.current_a(w_c, pd_v - rail_v, -rail_v))
        return supply, sink

    def slope(_, state):
        gate_v, rail_v = state
        miller, fixed = gate_ff(gate_v, rail_v)
        supply, sink = currents(gate_v, rail_v)
        matrix = np.array([[fixed + miller, -miller], [-miller, rail_ff(rail_v) + miller]]) * 1e-15
        rates = np.linalg.solve(matrix, [(pd_v - gate_v) / switch["gate_ohm"], supply - sink])
        return rates * 1e-9

    target = to * vdd_v

    def crossed(_, state):
        return state[1] - target
    crossed.terminal, crossed.direction = True, (1 if waking else -1)

    # the clamp's channel leaves or enters through the rail as PD steps
    start_v = (0.0 if waking else vdd_v) + (-1.0 if waking else 1.0) * 0.5 * on_c * vdd_v / rail_ff(
        0.0 if waking else vdd_v)
    # the slower of the gate's RC and the rail's charge at the full header or clamp current sets the pace
    device, width = (header, w_h) if waking else (clamp, w_c)
    full_a = float(device.idsat_a(width, vdd_v))
    if not full_a > 0:
        raise PowerdownError(f"the rail does not cross {to:g} VDDA: the {'header' if waking else 'clamp'} "
                             f"carries no current")
    scale_ns = max(switch["gate_ohm"] * (on_h + switch["gate_line_ff"]) * 1e-6,
                   rail_ff(start_v) * 1e-15 * vdd_v / full_a * 1e9)
    solution = solve_ivp(slope, (0.0, 100.0 * scale_ns), [vdd_v - pd_v, start_v], events=crossed,
                         method="LSODA", rtol=1e-6, atol=1e-9, max_step=scale_ns / 20.0)
    if not solution.t_events[0].size:
        raise PowerdownError(f"the rail does not cross {to:g} VDDA after PD {'falls' if waking else 'rises'}")
    peak = max(abs(currents(gate_v, rail_v)[0]) for gate_v, rail_v in solution.y.T)
    return float(solution.t_events[0][0]), peak


# RAIL DROP WHILE THE COMPARATOR DECIDES
def conversion_timing(delays_ns, settle_ns):
    """Rising and falling CKC of each decision: the logic lowers CKC after RDY and waits t_settle of the bit."""
    if len(settle_ns) != len(delays_ns) - 1:
        raise PowerdownError(f"{len(delays_ns)} decisions need {len(delays_ns) - 1} settling waits, "
                             f"got {len(settle_ns)}")
    edges = []
    start = FIRST_DECISION_NS
    for index, delay in enumerate(delays_ns):
        if not (math.isfinite(delay) and delay > 0):
            raise PowerdownError(f"decision {index}: delay {delay!r} is not a positive time")
        end = start + delay + LOGIC_DELAY_NS
        edges.append((start, end))
        if index < len(settle_ns):
            start = end + settle_ns[index]
    return edges


def conversion_deck(corner, comparator_text, modes_v, input_v, edges, wave_path, supply=None):
    """One conversion of the comparator at the logic's timing. With supply=None VDDS is a source and the
    current it delivers is written to wave_path; otherwise supply holds the lines that feed VDDS."""
    vdd = corner.vdda_v
    edge = CLOCK_EDGE_PS * 1e-12
    clock = ["0 0"]
    plus = [f"0 {modes_v[0] + input_v / 2:.9g}"]
    minus = [f"0 {modes_v[0] - input_v / 2:.9g}"]
    for index, (start, end) in enumerate(edges):
        clock += [f"{start * 1e-9:.6e} 0", f"{start * 1e-9 + edge:.6e} {vdd}", f"{end * 1e-9:.6e} {vdd}",
                  f"{end * 1e-9 + edge:.6e} 0"]
        if index + 1 < len(edges):
            # the top plates move with the bottom plates, after CKC has fallen
            at = end * 1e-9 + 0.1e-9
            for wave, sign in ((plus, 1.0), (minus, -1.0)):
                wave += [f"{at:.6e} {modes_v[index] + sign * input_v / 2:.9g}",
                         f"{at + edge:.6e} {modes_v[index + 1] + sign * input_v / 2:.9g}"]
    stop = (edges[-1][1] + TAIL_NS) * 1e-9
    lines = [f"* comparator over one conversion, {corner.name}\n", kit.corner_header(corner), comparator_text,
             f"VCK CKC 0 PWL({' '.join(clock)})\n", f"VP INP 0 PWL({' '.join(plus)})\n",
             f"VN INN 0 PWL({' '.join(minus)})\n"]
    if supply is None:
        lines.append(f"VDD VDDS 0 {vdd}\n")
    else:
        lines.append(supply)
    lines.append("X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n")
    lines.append(".control\n")
    lines.append(f"tran {STEP_PS if supply is None else CHECK_STEP_PS}p {stop:.6e}\n")
    if supply is None:
        lines.append(f"meas tran charge integ i(VDD) from=0 to={stop:.6e}\n")
        lines.append("let charge_fc = -charge * 1e15\nprint charge_fc\n")
        lines.append(f"linearize\nwrdata {wave_path} i(VDD)\n")
    else:
        lines.append(f"let drop = {vdd} - v(VDDS)\n")
        for index, (start, end) in enumerate(edges):
            lines.append(f"meas tran drop_{index} max drop from={start * 1e-9:.6e} to={end * 1e-9 + edge:.6e}\n")
        lines.append("print " + " ".join(f"drop_{index}" for index in range(len(edges))) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_wave(path):
    """Time and the current drawn from VDDS, on the uniform grid of the run."""
    time, source_a = read_columns(path, ("time", "current"), "supply current wave", PowerdownError)
    steps = np.diff(time)
    if not np.all(steps > 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise PowerdownError(f"{path}: the time grid is not uniform")
    return time, -source_a


def drop_wave_v(time_s, current_a, header_ohm, rail_ff, cb):
    """Drop of the rail below VDDA: the header against the rail capacitance, each Cb behind its MCHG.

    The boost capacitors start the hold short of their charge by the droop of the last track."""
    if not (header_ohm > 0 and rail_ff > 0 and cb["c_ff"] > 0 and cb["ohm"] > 0):
        raise PowerdownError("the rail model needs positive resistances and capacitances")
    g, c_rail = 1.0 / header_ohm, rail_ff * 1e-15
    g_cb, c_cb = 1.0 / cb["ohm"], cb["c_ff"] * 1e-15
    a = np.array([[-(g + g_cb) / c_rail, g_cb / c_rail], [g_cb / c_cb, -g_cb / c_cb]])
    b = np.array([[1.0 / c_rail], [0.0]])
    step = float(time_s[1] - time_s[0])
    ad, bd, cd, dd, _ = cont2discrete((a, b, np.array([[1.0, 0.0]]), np.zeros((1, 1))), step, method="zoh")
    numerator, denominator = ss2tf(ad, bd, cd, dd)
    # each current sample is held for one step, so the drop at a sample counts the current before it
    forced = lfilter(numerator[0], denominator, current_a)
    values, vectors = np.linalg.eig(ad)
    weights = np.linalg.solve(vectors, np.array([0.0, cb["droop_v"]]))
    powers = np.real(values[None, :] ** np.arange(len(time_s))[:, None])
    free = powers @ np.real(vectors[0, :] * weights)
    return forced + free


def decision_drops_v(time_s, drop_v, edges):
    """Largest drop inside each decision, from rising CKC to the end of its falling edge.

    The reset that follows each decision draws a short spike of its own, and the comparator does not decide
    while its nodes are held, so only the windows count."""
    out = []
    for index, (start, end) in enumerate(edges):
        inside = (time_s >= start * 1e-9) & (time_s <= end * 1e-9 + CLOCK_EDGE_PS * 1e-12)
        if not inside.any():
            raise PowerdownError(f"decision {index} lies outside the supply current wave")
        out.append(float(np.max(drop_v[inside])))
    return out


# POWER-DOWN RAIL
def pd_rail_v(header_off_a, clamp_ohm):
    """The clamp holds the rail against the header's off-current."""
    for value, what in ((header_off_a, "header off-current"), (clamp_ohm, "clamp resistance")):
        if not (math.isfinite(value) and value > 0):
            raise PowerdownError(f"{what} {value!r} is not a positive number")
    return header_off_a * clamp_ohm


# SEARCH
def least_on_grid(meets, low_um, high_um, grid_um, what):
    """Least value on the grid from low_um to high_um for which meets holds; meets must not fall with it."""
    low, high = math.ceil(round(low_um / grid_um, 6)), math.floor(round(high_um / grid_um, 6))
    if high < low:
        raise PowerdownError(f"{what}: the range {low_um:g} to {high_um:g} um holds no grid point")
    if meets(round(low * grid_um, 6)):
        return round(low * grid_um, 6)
    if not meets(round(high * grid_um, 6)):
        raise PowerdownError(f"{what}: not met up to {high_um:g} um")
    return bisect_grid(meets, low, high, grid_um)


def load_summary(load):
    voltage, charge = load["curve"]
    return {"ramp_ns": load["ramp_ns"], "charge_fc": float(charge[-1] - charge[0]),
            "swing_v": float(voltage[-1] - voltage[0])}


class Rail:
    """One sizing of the power-down switch. Each step sets the sizes and facts that it finds, and the steps
    after it read them."""

    def __init__(self, spec, devices, folder):
        self.spec, self.devices, self.folder = spec, devices, Path(folder)
        self.design = spec.powerdown
        self.corners = devices.corners
        self.slow, self.fast = spec.corner("slow"), spec.corner("fast")
        self.limit_v = self.design.rail_drop_max_v

    # HEADER LENGTH
    def choose_header_length(self):
        devices, corners, folder = self.devices, self.corners, self.folder
        leakage = devices.leakage["pmos"][self.fast.name]
        conductance = conductance_curve(self.slow, [l_um for l_um, _ in leakage], folder / "conductance")
        l_header, self.length_rows = header_length(leakage, conductance)
        if l_header == devices.lengths_um["pmos"]:
            header = {name: devices.facts(name, "pmos") for name in corners}
        else:
            measured = parallel([
                (lambda corner=corner: kit_facts.mos_facts(corner, [("pmos", l_header)], folder / "header"))
                for corner in corners.values()])
            header = {name: facts[("pmos", l_header)] for name, facts in zip(corners, measured)}
        self.l_header, self.l_clamp = l_header, devices.lengths_um["nmos"]
        self.header = {name: Fingered(mos) for name, mos in header.items()}
        self.clamp = {name: Fingered(devices.facts(name, "nmos")) for name in corners}

    # OTHER BLOCKS ON THE RAIL
    def add_other_blocks(self, cmim, bootstrap, comparator):
        corners = self.corners
        pmos = {name: self.devices.facts(name, "pmos") for name in corners}
        small = {name: {"nmos": self.devices.facts(name, "nmos"), "pmos": pmos[name]} for name in corners}
        rows = device_rows("bootstrap", bootstrap["devices"]) * 2 + device_rows("comparator", comparator["devices"])
        self.still_rows = {name: still_load_ff(rows, small[name]) for name in corners}
        self.cb = {name: cb_branch(bootstrap, corner, pmos[name]) for name, corner in corners.items()}
        self.decap_ff = {name: cmim.capacitance_ff(DECAP_SIDE_UM, DECAP_SIDE_UM, cmim.corner_factor(corner.passives))
                         for name, corner in corners.items()}
        self.comparator_text = netlist.render("comparator", comparator=comparator)
        self.bootstrap_text = netlist.render("bootstrap", bootstrap=bootstrap)

    # HEADER ON THE RAIL
    def read_header_ff(self):
        runs = parallel([
            (lambda name=name, corner=corner: sim.require(
                sim.run(header_ac_deck(corner, self.l_header), self.folder / "header_ac" / name, "header_ac"),
                ["header_ff_per_um"], f"{self.folder}/header_ac/{name}")[0])
            for name, corner in self.corners.items()])
        self.header_ff_per_um = dict(zip(self.corners, runs))

    # SUPPLY CURRENT OF ONE CONVERSION
    def run_conversions(self, comparator, drivers):
        self.settle = [row["t_settle_ns"] for row in sorted(drivers["bits"], key=lambda row: -row["bit"])]
        waves = parallel([(lambda corner=corner: self.conversion(corner, comparator))
                          for corner in self.corners.values()])
        self.waves = dict(zip(self.corners, waves))

    def conversion(self, corner, comparator):
        decisions = comparator["decisions"][corner.name]
        edges = conversion_timing([row["delay_ns"] for row in decisions], self.settle)
        quarter = budget.lsb_v(self.spec, corner, comparator["attenuation"][corner.name]) / 4.0
        run = self.folder / "conversion" / corner.name
        path = run / "supply.txt"
        figures = sim.run(conversion_deck(corner, self.comparator_text, [row["common_mode_v"] for row in decisions],
                                          quarter, edges, path.name), run, "conversion")
        (charge_fc,) = sim.require(figures, ["charge_fc"], f"{run}/conversion")
        return {"edges": edges, "charge_fc": charge_fc, "wave": read_wave(path)}

    def drops(self, w_um, squares):
        out = {}
        for name, corner in self.corners.items():
            header, clamp, wave = self.header[name], self.clamp[name], self.waves[name]
            ohm = float(header.ron_ohm(w_um, corner.vdda_v))
            rail_ff = (sum(row["c_ff"] for row in self.still_rows[name]) + squares * self.decap_ff[name]
                       + decide_load_ff(self.header_ff_per_um[name], clamp, w_um, W_MIN_UM))
            time, current = wave["wave"]
            wave_v = drop_wave_v(time, current, ohm, rail_ff, self.cb[name])
            per_decision = decision_drops_v(time, wave_v, wave["edges"])
            out[name] = {"drop_v": max(per_decision), "decision_drops_v": per_decision, "header_ohm": ohm,
                         "rail_ff": rail_ff}
        return out

    def meets(self, w_um, squares):
        return max(row["drop_v"] for row in self.drops(w_um, squares).values()) <= self.limit_v

    # HEADER WIDTH AND DECOUPLING
    def size_header_and_decoupling(self):
        allowance_na = self.design.header_leakage_max_na
        ioff_per_um = float(self.header[self.fast.name].ioff_a(1000.0)) / 1000.0
        w_allowed = allowance_na * 1e-9 / ioff_per_um
        if w_allowed < W_MIN_UM:
            raise PowerdownError(f"a header leakage of {allowance_na} nA allows less than the narrowest device")
        squares = 0
        if not self.meets(w_allowed, 0):
            squares = next((count for count in range(1, DECAP_MAX + 1) if self.meets(w_allowed, count)), None)
            if squares is None:
                raise PowerdownError(f"no header within {allowance_na} nA and no decoupling up to "
                                     f"{DECAP_MAX} squares holds the rail within {self.limit_v} V")
        self.w_allowed, self.squares = w_allowed, squares
        self.w_drop = least_on_grid(lambda w: self.meets(w, squares), W_MIN_UM, w_allowed, W_GRID_UM, "rail drop")

    # RAIL LOAD
    def read_switch_facts(self):
        names = ("overlap_ff_per_um", "header_vth_v", "clamp_vth_v")
        self.switch_facts = {name: dict(zip(names, sim.require(
            sim.run(switch_deck(corner, self.l_header, self.l_clamp), self.folder / "switch" / name, "switch"),
            list(names), f"{self.folder}/switch/{name}")))
            for name, corner in self.corners.items() if name in (self.slow.name, self.fast.name)}
        self.rhigh = {name: self.devices.rhigh[name] for name in (self.slow.name, self.fast.name)}

    def measure(self, corner, rising, ramp_ns):
        run = self.folder / "load" / f"{corner.name}_{'rise' if rising else 'fall'}_{ramp_ns:.4g}ns"
        path = run / "load.txt"
        sim.run(load_deck(corner, self.bootstrap_text, self.comparator_text, rising, ramp_ns, path.name), run, "load")
        curve = load_curve(path, rising)
        return {"ramp_ns": ramp_ns, "curve": curve, "c_ff": load_ff(curve)}

    def loads(self, corner, load):
        return lambda v: load["c_ff"](v) + self.squares * self.decap_ff[corner.name]

    def switch(self, corner, w_um, w_clamp, gate_l_um):
        facts, rhigh = self.switch_facts[corner.name], self.rhigh[corner.name]
        return {"header": self.header[corner.name], "clamp": self.clamp[corner.name], "header_w_um": w_um,
                "clamp_w_um": w_clamp, "overlap_ff": facts["overlap_ff_per_um"] * w_um,
                "header_vth_v": facts["header_vth_v"], "clamp_vth_v": facts["clamp_vth_v"],
                "gate_ohm": rhigh.resistance_ohm(gate_l_um), "gate_line_ff": 0.5 * rhigh.c_ff_per_um * gate_l_um}

    def edge(self, corner, load, w_um, w_clamp, gate_l_um, waking):
        return switch_edge(self.switch(corner, w_um, w_clamp, gate_l_um), corner.vdda_v, self.loads(corner, load),
                           waking)

    def paced(self, corner, rising, first_ns, timed):
        """A load run whose ramp matches the time that it predicts, within a fifth."""
        load = self.measure(corner, rising, first_ns)
        for _ in range(ROUNDS):
            predicted = timed(load)
            if abs(predicted / load["ramp_ns"] - 1.0) <= 0.2:
                break
            load = self.measure(corner, rising, predicted)
        return load

    # GATE RESISTOR
    def size_gate_resistor(self):
        fast, w_drop = self.fast, self.w_drop
        self.gate_w_um = self.rhigh[fast.name].w_um
        fast_load = self.measure(fast, True, self.design.rise_min_ns)
        gate_l_um = self.gate_length(fast_load, w_drop)
        fast_load = self.paced(fast, True, self.edge(fast, fast_load, w_drop, W_MIN_UM, gate_l_um, True)[0],
                               lambda load: self.edge(fast, load, w_drop, W_MIN_UM, gate_l_um, True)[0])
        self.fast_load, self.gate_l_um = fast_load, self.gate_length(fast_load, w_drop)

    def gate_length(self, load, w_um):
        return least_on_grid(
            lambda l_um: self.edge(self.fast, load, w_um, W_MIN_UM, l_um, True)[0] >= self.design.rise_min_ns,
            self.gate_w_um, GATE_L_MAX_UM, W_GRID_UM, "least rail rise")

    # RISE BUDGET
    def meet_rise_budget(self):
        slow, limit_ns = self.slow, self.spec.wake.rail_rise_ns
        # the boost capacitors follow a slow ramp fully, so the budget is met with the load at its largest
        self.budget_load = self.measure(slow, True, limit_ns)
        self.w_rise = least_on_grid(lambda w: self.edge(slow, self.budget_load, w, W_MIN_UM, self.gate_l_um, True)[0]
                                    <= limit_ns, W_MIN_UM, self.w_allowed, W_GRID_UM, "rail rise")
        self.w_header = max(self.w_drop, self.w_rise)
        if self.w_header != self.w_drop:
            self.gate_l_um = self.gate_length(self.fast_load, self.w_header)

    # CLAMP
    def size_clamp(self):
        limit_ns = self.design.empty_max_ns
        fall_load = self.measure(self.slow, False, limit_ns)
        w_clamp = least_on_grid(lambda w: self.empty(fall_load, w) <= limit_ns, W_MIN_UM, CLAMP_W_MAX_UM,
                                0.01, "rail emptying")
        fall_load = self.paced(self.slow, False, self.empty(fall_load, w_clamp), lambda load: self.empty(load, w_clamp))
        self.fall_load = fall_load
        self.w_clamp = least_on_grid(lambda w: self.empty(fall_load, w) <= limit_ns, W_MIN_UM, CLAMP_W_MAX_UM,
                                     0.01, "rail emptying")

    def empty(self, load, w_clamp):
        return self.edge(self.slow, load, self.w_header, w_clamp, self.gate_l_um, False)[0]

    # PREDICTED EDGES
    def predict_edges(self):
        slow, fast, w_header, w_clamp, gate_l_um = self.slow, self.fast, self.w_header, self.w_clamp, self.gate_l_um
        self.rise_load = self.paced(slow, True, 2.0 * self.design.rise_min_ns,
                                    lambda load: self.edge(slow, load, w_header, w_clamp, gate_l_um, True)[0])
        self.rise_slow_ns, _ = self.edge(slow, self.rise_load, w_header, w_clamp, gate_l_um, True)
        self.rise_fast_ns, self.inrush_a = self.edge(fast, self.fast_load, w_header, w_clamp, gate_l_um, True)
        self.rise_budget_ns, _ = self.edge(slow, self.budget_load, w_header, w_clamp, gate_l_um, True)
        self.empty_slow_ns = self.empty(self.fall_load, w_clamp)

    # FIGURES
    def figures(self):
        spec, design, corners, slow, fast = self.spec, self.design, self.corners, self.slow, self.fast
        w_header, w_clamp, gate_l_um, limit_v = self.w_header, self.w_clamp, self.gate_l_um, self.limit_v
        final = self.drops(w_header, self.squares)
        pd = {}
        for name, corner in corners.items():
            off_a = float(self.header[name].ioff_a(w_header))
            ohm = float(self.clamp[name].ron_ohm(w_clamp, corner.vdda_v))
            pd[name] = {"header_off_na": off_a * 1e9, "clamp_ohm": ohm, "rail_v": pd_rail_v(off_a, ohm)}
        leakage_rows = [
            {"name": HEADER[0], "type": "pmos", "w_um": w_header, "l_um": self.l_header,
             "vds_v": fast.vdda_v - pd[fast.name]["rail_v"], "i_na": pd[fast.name]["header_off_na"]},
            {"name": CLAMP[0], "type": "nmos", "w_um": w_clamp, "l_um": self.l_clamp, "vds_v": pd[fast.name]["rail_v"],
             "i_na": 0.0},
        ]
        if self.w_drop >= self.w_rise:
            header_set_by = f"rail drop at most {limit_v} V while the comparator decides, every corner"
        else:
            header_set_by = f"rail to {RISE_TO:g} VDDA within {spec.wake.rail_rise_ns:g} ns at {slow.name}"
        squares = self.squares
        return {
            "ports": PORTS,
            "devices": [
                dict(zip(("name", "type", "drain", "gate", "source", "bulk"), HEADER), w_um=w_header,
                     l_um=self.l_header, ng=fingers(w_header), set_by=header_set_by),
                dict(zip(("name", "type", "drain", "gate", "source", "bulk"), CLAMP), w_um=w_clamp, l_um=self.l_clamp,
                     ng=fingers(w_clamp),
                     set_by=f"rail to {EMPTY_TO:g} VDDA within {design.empty_max_ns:g} ns of PD at {slow.name}, at "
                            f"the least leaky NMOS length"),
            ],
            "decap": {"count": squares, "w_um": DECAP_SIDE_UM, "l_um": DECAP_SIDE_UM,
                      "c_ff": {name: squares * value for name, value in self.decap_ff.items()},
                      "set_by": ("none: the header alone holds the drop within its leakage allowance" if not squares
                                 else f"least squares that hold the drop with the header at its leakage allowance "
                                      f"of {design.header_leakage_max_na:g} nA")},
            "header_length": {"chosen_um": self.l_header, "leakage_corner": fast.name, "conductance_corner": slow.name,
                              "reason": "least off-current at the fast corner per unit of on-conductance at the slow "
                                        "corner; PMOS leakage falls with length and the width needed grows with it",
                              "curve": self.length_rows},
            "switch_facts": self.switch_facts,
            "gate_resistor": {"device": "rhigh", "w_um": self.gate_w_um, "l_um": gate_l_um, "from": "PD",
                              "to": HEADER[3],
                              "ohm": {name: facts.resistance_ohm(gate_l_um) for name, facts in self.rhigh.items()},
                              "set_by": f"rail to {RISE_TO:g} VDDA no faster than {design.rise_min_ns:g} ns at "
                                        f"{fast.name}"},
            "rail_load": {"corner": slow.name, "measured_on": "bootstrap (two) and comparator netlists, ramped rail",
                          "rise": load_summary(self.rise_load), "rise_budget": load_summary(self.budget_load),
                          "rise_fast": load_summary(self.fast_load), "fall": load_summary(self.fall_load),
                          "decide_ff": {name: final[name]["rail_ff"] for name in corners},
                          "header_ff_per_um": self.header_ff_per_um,
                          "still_devices": self.still_rows[slow.name], "cb": self.cb},
            "rise": {"corner": slow.name, "to": RISE_TO, "rise_ns": self.rise_slow_ns,
                     "rise_at_budget_load_ns": self.rise_budget_ns,
                     "limit_ns": spec.wake.rail_rise_ns, "fast_corner": fast.name, "rise_fast_ns": self.rise_fast_ns,
                     "least_ns": design.rise_min_ns, "inrush_ma": self.inrush_a * 1e3},
            "drop": {name: {**final[name], "limit_v": limit_v, "charge_fc": self.waves[name]["charge_fc"],
                            "decisions_ns": [list(edge) for edge in self.waves[name]["edges"]]}
                     for name in corners},
            "drop_timing": {"first_decision_ns": FIRST_DECISION_NS, "logic_delay_ns": LOGIC_DELAY_NS,
                            "clock_edge_ps": CLOCK_EDGE_PS, "settle_ns": self.settle},
            "empty": {"corner": slow.name, "to": EMPTY_TO, "empty_ns": self.empty_slow_ns,
                      "limit_ns": design.empty_max_ns},
            "pd_rail": pd,
            "pd_input_ff": (float(self.clamp[slow.name].cgate_on_ff(w_clamp))
                            + self.rhigh[slow.name].c_ff_per_um * gate_l_um),
            "leakage": {"corner": fast.name, "devices": leakage_rows,
                        "total_na": sum(row["i_na"] for row in leakage_rows),
                        "allowance_na": design.header_leakage_max_na},
        }


def size_powerdown(spec, cmim, devices, bootstrap, comparator, drivers, folder):
    rail = Rail(spec, devices, Path(folder) / "powerdown")
    rail.choose_header_length()
    rail.read_header_ff()
    rail.add_other_blocks(cmim, bootstrap, comparator)
    rail.run_conversions(comparator, drivers)
    rail.size_header_and_decoupling()
    rail.read_switch_facts()
    rail.size_gate_resistor()
    rail.meet_rise_budget()
    rail.size_clamp()
    rail.predict_edges()
    return rail.figures()
