import math
from pathlib import Path

import numpy as np

from rovsar import kit, netlist, sim
from rovsar.model import sar
from rovsar.sizing import budget, gate_charge, offset_yield
from rovsar.sizing.runs import parallel, read_columns

MATCHED = ("MINA", "MLIA", "MCNA", "MCPA", "MRDA", "MRLA")    # each has a mirror ending in B
PARAMETERS = ("delvto", "factuo")
STEP = {"delvto": 0.2e-3, "factuo": 2e-3}              # perturbation of a sensitivity run
REFERENCE_V = 0.2e-3                                   # differential input of the reference run
GROWTH_V = 0.02                                        # latch difference that marks the sensitivity instant
SPLIT_V = 0.05                                         # latch difference at which the latch has fired
EVALUATE_NS = 12.0                                     # CKC high in the transient runs
RESET_NS = 10.0
SENSITIVITY_NS = 14.0                                  # CKC high in a sensitivity run
STEP_S = "20p"
FREQUENCIES = (1e3, 1e11, 10)                          # .noise sweep, points per decade
FULL_SCALE_SHARE = 0.9                                 # input of the harmonic prediction


class ComparatorError(ValueError):
    pass


# DEVICES
# name, kind, drain, gate, source, bulk, size group
TOPOLOGY = (
    ("MCKN", "nmos", "CKB", "CKC", "VSSA", "VSSA", "clock_n"),
    ("MCKP", "pmos", "CKB", "CKC", "VDDS", "VDDS", "clock_p"),
    ("MTAIL", "pmos", "CS", "CKB", "VDDS", "VDDS", "tail"),
    ("MHOLD", "nmos", "CS", "CKB", "VSSA", "VSSA", "hold"),
    ("MINA", "pmos", "DA", "INP", "CS", "CS", "pair"),
    ("MINB", "pmos", "DB", "INN", "CS", "CS", "pair"),
    ("MRDA", "nmos", "DA", "CKB", "VSSA", "VSSA", "reset"),
    ("MRDB", "nmos", "DB", "CKB", "VSSA", "VSSA", "reset"),
    ("MLTAIL", "nmos", "LT", "CKC", "VSSA", "VSSA", "latch_tail"),
    ("MLIA", "nmos", "XA", "DA", "LT", "VSSA", "latch_input"),
    ("MLIB", "nmos", "XB", "DB", "LT", "VSSA", "latch_input"),
    ("MCNA", "nmos", "LA", "LB", "XA", "VSSA", "cross_n"),
    ("MCNB", "nmos", "LB", "LA", "XB", "VSSA", "cross_n"),
    ("MCPA", "pmos", "LA", "LB", "VDDS", "VDDS", "cross_p"),
    ("MCPB", "pmos", "LB", "LA", "VDDS", "VDDS", "cross_p"),
    ("MRLA", "pmos", "LA", "CKC", "VDDS", "VDDS", "precharge"),
    ("MRLB", "pmos", "LB", "CKC", "VDDS", "VDDS", "precharge"),
    ("MRXA", "pmos", "XA", "CKC", "VDDS", "VDDS", "precharge"),
    ("MRXB", "pmos", "XB", "CKC", "VDDS", "VDDS", "precharge"),
    ("MOPN", "nmos", "OUTP", "LB", "VSSA", "VSSA", "output_n"),
    ("MOPP", "pmos", "OUTP", "LB", "VDDS", "VDDS", "output_p"),
    ("MONN", "nmos", "OUTN", "LA", "VSSA", "VSSA", "output_n"),
    ("MONP", "pmos", "OUTN", "LA", "VDDS", "VDDS", "output_p"),
    ("MRYA", "nmos", "RDY", "LA", "RYA", "VSSA", "ready_n"),
    ("MRYB", "nmos", "RYA", "LB", "VSSA", "VSSA", "ready_n"),
    ("MRYE", "nmos", "RDY", "LB", "RYB", "VSSA", "ready_n"),
    ("MRYF", "nmos", "RYB", "LA", "VSSA", "VSSA", "ready_n"),
    ("MRYC", "pmos", "RDY", "LA", "VDDS", "VDDS", "ready_p"),
    ("MRYD", "pmos", "RDY", "LB", "VDDS", "VDDS", "ready_p"),
)


class Design:
    """One set of comparator sizes: size group -> (w_um, l_um)."""

    def __init__(self, sizes):
        groups = {group for *_, group in TOPOLOGY}
        missing = sorted(groups - set(sizes))
        if missing:
            raise ComparatorError(f"no size for {', '.join(missing)}")
        for group, (w_um, l_um) in sizes.items():
            if not (w_um >= 0.15 and l_um >= 0.13) or not math.isfinite(w_um * l_um):
                raise ComparatorError(f"{group}: {w_um} x {l_um} um is below the kit's smallest device")
        self.sizes = dict(sizes)

    def devices(self):
        return [{"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                 "group": group, "w_um": round(self.sizes[group][0], 3), "l_um": round(self.sizes[group][1], 3)}
                for name, kind, drain, gate, source, bulk, group in TOPOLOGY]

    def netlist(self):
        return netlist.render("comparator", comparator={"devices": self.devices()})

    def device(self, name):
        return next(device for device in self.devices() if device["name"] == name)


def model_vector(instance, name, parameter, kind):
    """Path of a device parameter of the kit's model inside comparator instance X<instance>."""
    model = "nsg13_lv_nmos" if kind == "nmos" else "nsg13_lv_pmos"
    return f"@n.x{instance}.x{name.lower()}.{model}[{parameter}]"


# COMMON MODE
def attenuation(top_fixed_ff, top_ground_ff, gate_ff):
    """Share of a bottom-plate step that reaches the top plate and the comparator input."""
    total = top_fixed_ff + top_ground_ff + gate_ff
    if not (top_fixed_ff > 0 and top_ground_ff >= 0 and gate_ff >= 0):
        raise ComparatorError("top-plate capacitances must be positive")
    return top_fixed_ff / total


def trajectory(vref_v, resolution_bits, attenuation_ratio):
    """Common mode of TOPP and TOPN at each decision: every switching drops one side by VREF C_k / Ctot."""
    if not 0 < attenuation_ratio <= 1:
        raise ComparatorError(f"attenuation {attenuation_ratio} is outside (0, 1]")
    steps = [0.0] + [vref_v * attenuation_ratio / 2 ** (k + 2) for k in range(resolution_bits - 1)]
    return [vref_v / 2 - float(drop) for drop in np.cumsum(steps)]


def choose_pair(trajectories, thresholds):
    """Pair type from the headroom over the whole common-mode range at every corner.

    trajectories: corner -> (vdda_v, [common mode per decision]); thresholds: corner -> {kind: |Vth|}.
    """
    headroom = {}
    for corner, (vdda_v, modes) in trajectories.items():
        headroom[corner] = {
            "nmos": min(modes) - thresholds[corner]["nmos"],
            "pmos": vdda_v - max(modes) - thresholds[corner]["pmos"],
        }
    worst = {kind: min(values[kind] for values in headroom.values()) for kind in ("nmos", "pmos")}
    usable = [kind for kind in ("nmos", "pmos") if worst[kind] > 0]
    if not usable:
        raise ComparatorError(f"neither pair has headroom over the range (NMOS {worst['nmos']:.3f} V, "
                              f"PMOS {worst['pmos']:.3f} V); a complementary pair is not built")
    kind = max(usable, key=lambda name: worst[name])
    other = "nmos" if kind == "pmos" else "pmos"
    reason = (f"{kind.upper()} keeps {worst[kind] * 1e3:.0f} mV of gate drive beyond |Vth| over the whole "
              f"common-mode range at every corner; {other.upper()} has {worst[other] * 1e3:.0f} mV at its worst")
    return kind, reason, headroom


# DECKS
def _header(corner, design, title):
    return (f"* {title}, {corner.name}\n" + kit.corner_header(corner) + design.netlist()
            + f"VDD VDDS 0 {corner.vdda_v}\n")


def noise_deck(corner, design, modes, hold_v):
    """First stage held still: tail on, pair drains at hold_v, latch nodes at the rail."""
    vdd = corner.vdda_v
    lines = [_header(corner, design, "comparator noise"),
             f"VCK CKC 0 {vdd}\n",
             f"VP INP 0 DC {modes[0]} AC 1\n",
             f"VN INN 0 DC {modes[0]}\n",
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             f"VHA x1.da 0 {hold_v}\n", f"VHB x1.db 0 {hold_v}\n",
             f"VLA x1.la 0 {vdd}\n", f"VLB x1.lb 0 {vdd}\n",
             "H1 OUT MID VHA 1\n", "H2 MID 0 VHB -1\n",
             ".control\n"]
    start, stop, per_decade = FREQUENCIES
    for index, mode in enumerate(modes):
        lines += [f"alter VP dc = {mode}\n", f"alter VN dc = {mode}\n", "op\n"]
        for figure in ("gm", "ids"):
            lines.append(f"let {figure}_{index} = abs({model_vector(1, 'MINA', figure, 'pmos')})\n")
        lines.append(f"print gm_{index} ids_{index}\n")
        lines.append(f"noise v(OUT) VP dec {per_decade} {start} {stop}\n")
        lines.append(f"wrdata noise_{index}.txt noise{2 * index + 1}.inoise_spectrum\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def cycle_sources(vdd_v, inputs, reset_s, evaluate_s):
    """CKC low for reset_s then high for evaluate_s, once per (common mode, differential input) pair."""
    period = reset_s + evaluate_s
    clock = ["0 0"]
    plus, minus = [], []
    for index, (mode, vin_v) in enumerate(inputs):
        start = index * period
        rise = start + reset_s
        clock += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {vdd_v}", f"{start + period:.6e} {vdd_v}",
                  f"{start + period + 50e-12:.6e} 0"]
        # inputs move in reset, after the clock has fallen
        plus += [f"{start + 2e-10:.6e} {mode + vin_v / 2:.9g}", f"{start + period:.6e} {mode + vin_v / 2:.9g}"]
        minus += [f"{start + 2e-10:.6e} {mode - vin_v / 2:.9g}", f"{start + period:.6e} {mode - vin_v / 2:.9g}"]
    return (f"VCK CKC 0 PWL({' '.join(clock)})\n"
            f"VP INP 0 PWL({' '.join(plus)})\n"
            f"VN INN 0 PWL({' '.join(minus)})\n"), period


def decision_sources(vdd_v, inputs, resets_s, evaluate_s):
    """CKC low for each decision's own reset, then high for evaluate_s; the clock edges of every decision."""
    if len(resets_s) != len(inputs) or not all(reset > 1e-10 for reset in resets_s):
        raise ComparatorError(f"{len(inputs)} decisions need as many resets longer than 0.1 ns, got {resets_s}")
    clock, plus, minus, edges = ["0 0"], [], [], []
    start = 0.0
    for (mode, vin_v), reset in zip(inputs, resets_s):
        rise = start + reset
        end = rise + evaluate_s
        clock += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {vdd_v}", f"{end:.6e} {vdd_v}", f"{end + 50e-12:.6e} 0"]
        # inputs move in reset, after the clock has fallen
        settle = start + min(1e-10, reset / 2)
        plus += [f"{settle:.6e} {mode + vin_v / 2:.9g}", f"{end:.6e} {mode + vin_v / 2:.9g}"]
        minus += [f"{settle:.6e} {mode - vin_v / 2:.9g}", f"{end:.6e} {mode - vin_v / 2:.9g}"]
        edges.append((start, rise, end))
        start = end + 50e-12
    return (f"VCK CKC 0 PWL({' '.join(clock)})\n"
            f"VP INP 0 PWL({' '.join(plus)})\n"
            f"VN INN 0 PWL({' '.join(minus)})\n"), edges


def decision_deck(corner, design, modes, vin_v, resets_ns=None):
    """Ten decisions in a row, each at its common mode after its own reset (resets_ns, the logic's waits
    before decisions 1 to 9) and with the input's sign alternating.

    At the instant the latch fires (its nodes SPLIT_V apart) the run reads the common source, the drains'
    mean and difference and the pair's gm, current and gds; the pair's gm integrated from the clock edge to
    that instant gives the noise window.
    """
    resets = [RESET_NS * 1e-9] + [value * 1e-9 for value in (resets_ns or [RESET_NS] * (len(modes) - 1))]
    # the sign alternates, so that what one reset leaves behind works against the next decision
    inputs = [(mode, vin_v * (-1) ** index) for index, mode in enumerate(modes)]
    sources, edges = decision_sources(corner.vdda_v, inputs, resets, EVALUATE_NS * 1e-9)
    half = corner.vdda_v / 2
    pair = {figure: model_vector(1, "MINA", figure, "pmos") for figure in ("gm", "ids", "gds")}
    lines = [_header(corner, design, "comparator decisions"), sources,
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             ".save all " + " ".join(pair.values()) + "\n",
             ".control\n", f"tran 20p {edges[-1][2] + 1e-9:.6e}\n",
             "let split = abs(v(x1.la) - v(x1.lb))\n",
             "let trip = (v(x1.da) + v(x1.db)) / 2\n",
             "let drains = v(x1.db) - v(x1.da)\n",
             "let latch_low = (v(x1.la) + v(x1.lb)) / 2 - abs(v(x1.la) - v(x1.lb)) / 2\n",
             "let residue = abs(v(x1.da) - v(x1.db))\n",
             *[f"let pair_{figure} = abs({vector})\n" for figure, vector in pair.items()]]
    for index, (start, edge, end) in enumerate(edges):
        lines += [
            f"meas tran clock_{index} when v(CKC)={half} rise=1 td={start:.6e}\n",
            f"meas tran fire_{index} when split={SPLIT_V} rise=1 td={edge:.6e}\n",
            f"meas tran ready_{index} when v(RDY)={half} rise=1 td={edge:.6e}\n",
            f"meas tran outp_{index} find v(OUTP) at={end - 1e-10:.6e}\n",
            f"meas tran charge_{index} integ i(VDD) from={start:.6e} to={end:.6e}\n",
            f"meas tran latch_low_{index} find latch_low at={edge:.6e}\n",
            f"meas tran residue_{index} find residue at={edge:.6e}\n",
            f"set clock = \"$&clock_{index}\"\n", f"set fire = \"$&fire_{index}\"\n",
            f"meas tran source_{index} find v(x1.cs) at=$fire\n",
            f"meas tran trip_{index} find trip at=$fire\n",
            f"meas tran drains_{index} find drains at=$fire\n",
            *[f"meas tran {figure}_{index} find pair_{figure} at=$fire\n" for figure in pair],
            f"meas tran gmint_{index} integ pair_gm from=$clock to=$fire\n",
            f"let delay_{index} = ready_{index} - clock_{index}\n",
            f"let settle_{index} = fire_{index} - clock_{index}\n",
            f"print delay_{index} settle_{index} outp_{index} charge_{index} source_{index} trip_{index} "
            f"drains_{index} gm_{index} ids_{index} gds_{index} gmint_{index} latch_low_{index} residue_{index}\n",
        ]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sensitivity_deck(corner, design, modes):
    """Latch difference at a fixed instant for a small input and for a small step of each matched device.

    The instant is where the reference run's difference reaches GROWTH_V; up to there the latch is linear in
    every small cause, so each step maps onto an equivalent input.
    """
    edge = 2e-9
    stop = edge + SENSITIVITY_NS * 1e-9
    vdd = corner.vdda_v
    lines = [_header(corner, design, "comparator offset sensitivities"),
             f"VCK CKC 0 PWL(0 0 {edge:.3e} 0 {edge + 50e-12:.3e} {vdd})\n",
             f"VP INP 0 {modes[0]}\n", f"VN INN 0 {modes[0]}\n",
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             ".options reltol=1e-5 abstol=1e-15 vntol=1e-9\n",
             ".control\n"]

    def transient(name):
        return [f"tran {STEP_S} {stop:.3e}\n", "let difference = v(x1.la) - v(x1.lb)\n",
                f"meas tran {name} find difference at=$instant\n", f"echo \"{name} = $&{name}\"\n"]

    for index, mode in enumerate(modes):
        lines += [f"alter VP dc = {mode + REFERENCE_V / 2:.9g}\n", f"alter VN dc = {mode - REFERENCE_V / 2:.9g}\n",
                  f"tran {STEP_S} {stop:.3e}\n", "let difference = v(x1.la) - v(x1.lb)\n",
                  f"meas tran instant when difference={GROWTH_V} rise=1\n",
                  "set instant = \"$&instant\"\n",
                  f"echo \"instant_{index} = $&instant\"\n",
                  f"meas tran reference_{index} find difference at=$instant\n",
                  f"echo \"reference_{index} = $&reference_{index}\"\n",
                  f"alter VP dc = {mode}\n", f"alter VN dc = {mode}\n"]
        lines += transient(f"balanced_{index}")
        for name in MATCHED:
            kind = design.device(name)["kind"]
            for parameter in PARAMETERS:
                vector = model_vector(1, name, parameter, kind)
                nominal = 0.0 if parameter == "delvto" else 1.0
                lines.append(f"alter {vector} = {nominal + STEP[parameter]:.9g}\n")
                lines += transient(f"{name.lower()}_{parameter}_{index}")
                lines.append(f"alter {vector} = {nominal}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sensitivities(figures, modes):
    """Offset change per unit of each matched device's parameter, at each decision: (decisions, device, parameter)."""
    table = np.zeros((len(modes), len(MATCHED), len(PARAMETERS)))
    for index in range(len(modes)):
        reference, balanced = sim.require(figures, [f"reference_{index}", f"balanced_{index}"], "sensitivity run")
        gain = (reference - balanced) / REFERENCE_V
        if not gain > 0:
            raise ComparatorError(f"decision {index}: the latch does not follow a positive input (gain {gain})")
        for row, name in enumerate(MATCHED):
            for column, parameter in enumerate(PARAMETERS):
                moved, = sim.require(figures, [f"{name.lower()}_{parameter}_{index}"], "sensitivity run")
                # a step that moves the latch like a positive input lowers the offset
                table[index, row, column] = -(moved - balanced) / gain / STEP[parameter]
    return table


def draws_deck(corner, design, samples, seed):
    """Copies of the comparator under the kit's mismatch model; the draws are read back from every copy."""
    lines = [f"* comparator mismatch draws, {corner.name}\n",
             kit.corner_header(corner).replace(f"mos_{corner.process}\n", f"mos_{corner.process}_mismatch\n", 1),
             design.netlist(), f".options seed={seed}\n", f"VDD VDDS 0 {corner.vdda_v}\n", "VCK CKC 0 0\n",
             "VIN IN 0 0\n", ".save all\n"]
    for copy in range(samples):
        lines.append(f"X{copy} IN IN CKC OUTP{copy} OUTN{copy} RDY{copy} VDDS 0 comparator\n")
        for name in MATCHED + tuple(name[:-1] + "B" for name in MATCHED):
            for parameter in PARAMETERS:
                lines.append(f".save {model_vector(copy, name, parameter, design.device(name)['kind'])}\n")
    lines.append(".control\nop\nprint all\n.endc\n.end\n")
    return "".join(lines)


def read_draws(values, design, samples):
    """delvto and factuo - 1 of every matched device: (samples, device, side, parameter), side A then B."""
    table = np.zeros((samples, len(MATCHED), 2, len(PARAMETERS)))
    for copy in range(samples):
        for row, name in enumerate(MATCHED):
            for side, device in enumerate((name, name[:-1] + "B")):
                for column, parameter in enumerate(PARAMETERS):
                    vector = model_vector(copy, device, parameter, design.device(device)["kind"]).lower()
                    if vector not in values:
                        raise ComparatorError(f"the mismatch run printed no {vector}")
                    table[copy, row, side, column] = values[vector] - (1.0 if parameter == "factuo" else 0.0)
    if not np.all(np.isfinite(table)):
        raise ComparatorError("the mismatch run printed a draw that is not finite")
    return table


def offsets_v(sensitivity, draws):
    """Offset of each sample at each decision: the B device of a mirror pair moves it the other way."""
    difference = draws[:, :, 0, :] - draws[:, :, 1, :]
    return np.einsum("kdp,sdp->sk", sensitivity, difference)


def coefficient_deck(corner, kind, w_um, l_um, pairs, seed, gate_v, mismatch=True):
    """Pairs of the chosen device at two gate drives; each device's current is read at each."""
    process = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    header = kit.corner_header(corner).replace(f"mos_{corner.process}\n", process + "\n", 1)
    sign = -1.0 if kind == "pmos" else 1.0
    model = "sg13_lv_pmos" if kind == "pmos" else "sg13_lv_nmos"
    lines = [f"* offset coefficients of the {kind} pair, {corner.name}\n", header, f".options seed={seed}\n",
             f"VG G 0 {sign * gate_v[0]}\n", f"VD D 0 {sign * corner.vdda_v / 2}\n", ".save all\n"]
    count = pairs * 2 if mismatch else 1
    for device in range(count):
        lines.append(f"VS{device} S{device} 0 0\n")
        lines.append(f"XM{device} D G S{device} S{device} {model} w={w_um}u l={l_um}u\n")
        lines.append(f".save @n.xm{device}.n{model}[gm]\n")
    lines.append(".control\n")
    for index, drive in enumerate(gate_v):
        lines += [f"alter VG dc = {sign * drive}\n", "op\n"]
        lines += [f"let i{index}_{device} = abs(i(VS{device}))\n" for device in range(count)]
        lines += [f"let gm{index}_{device} = abs(@n.xm{device}.n{model}[gm])\n" for device in range(count)]
        lines.append("print " + " ".join(f"i{index}_{device} gm{index}_{device}" for device in range(count)) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def offset_coefficients(figures, nominal, pairs, gate_v, w_um, l_um):
    """Threshold and current-factor mismatch of each device from its current at two drives.

    At drive b a device's current moves by -gm/I dVth + dbeta/beta, so two drives separate the two.
    Returns the pair coefficients A_vt (mV um) and A_beta (% um) of one device and their spread per pair.
    """
    ratio = []
    for index in range(len(gate_v)):
        current, transconductance = sim.require(nominal, [f"i{index}_0", f"gm{index}_0"], "nominal pair run")
        ratio.append(transconductance / current)
    if len(gate_v) != 2 or not abs(ratio[0] - ratio[1]) > 0.2 * max(ratio):
        raise ComparatorError(f"the two drives give gm/I of {ratio}; they do not separate Vth from beta")
    solve = np.linalg.inv(np.array([[-ratio[0], 1.0], [-ratio[1], 1.0]]))
    deviations = []
    for device in range(2 * pairs):
        moved = []
        for index in range(len(gate_v)):
            current, = sim.require(figures, [f"i{index}_{device}"], "mismatch pair run")
            reference, = sim.require(nominal, [f"i{index}_0"], "nominal pair run")
            moved.append(current / reference - 1.0)
        deviations.append(solve @ np.array(moved))
    deviations = np.array(deviations).reshape(pairs, 2, 2)
    difference = deviations[:, 0, :] - deviations[:, 1, :]
    spread = difference.std(axis=0, ddof=1)
    area = math.sqrt(w_um * l_um)
    return {
        "avt_mv_um": float(spread[0] * area / math.sqrt(2) * 1e3),
        "abeta_pct_um": float(spread[1] * area / math.sqrt(2) * 100),
        "pair_sigma_vth_mv": float(spread[0] * 1e3),
        "pair_sigma_beta_pct": float(spread[1] * 100),
        "gm_over_id": [float(value) for value in ratio],
    }


# NOISE
def window_sigma_v(frequency_hz, density_v, window_s):
    """Input noise of an integration over window_s: the input density through a sinc of that length."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density_v = np.asarray(density_v, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != density_v.shape or len(frequency_hz) < 10:
        raise ComparatorError("the noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(density_v)) and np.all(density_v >= 0) and np.all(np.diff(frequency_hz) > 0)):
        raise ComparatorError("the noise spectrum holds a value that is not a rising frequency or a density")
    if not window_s > 0:
        raise ComparatorError(f"integration window {window_s} s is not positive")
    if frequency_hz[-1] < 20.0 / window_s:
        raise ComparatorError("the noise spectrum stops before the integration window's response has faded")
    weight = np.sinc(frequency_hz * window_s) ** 2
    return float(math.sqrt(np.trapezoid(density_v**2 * weight, frequency_hz)))


def read_spectrum(path):
    return read_columns(path, ("frequency", "density"), "noise spectrum", ComparatorError)


# SIZING
FIXED = {
    "clock_n": (0.5, 0.13, "drives the tail, hold and reset gates"),
    "clock_p": (1.0, 0.13, "drives the tail, hold and reset gates"),
    "hold": (0.5, 0.13, "holds the common source and the pair's n-well at VSSA while the bottom plates switch"),
    "reset": (1.0, 0.13, "empties the first stage's drains, with the latch inputs' gates on them, within the "
                         "logic's shortest wait"),
    "latch_tail": (2.0, 0.13, "switch of the latch's own tail, wide so that it does not limit the latch"),
    "cross_p": (0.15, 0.13, "regeneration, narrowest so that the latch nodes stay light"),
    "precharge": (0.3, 0.13, "lifts the latch nodes and the nodes under them to the rail within the logic's "
                             "shortest wait"),
    "output_n": (0.3, 0.13, "output inverter"),
    "output_p": (0.6, 0.13, "output inverter"),
    "ready_n": (0.15, 0.13, "NAND of the latch nodes, two stacks in opposite order so that LA and LB see the "
                            "same load"),
    "ready_p": (0.3, 0.13, "NAND of the latch nodes"),
}
SEARCHED = {
    "pair": "the gate charge's third harmonic, the room at the last decision and gds/gm at the trip",
    "tail": "the delay of the first decision at the slow corner against the current of the last ones",
    "latch_input": "long, for a low input threshold; wide, so that the latch fires before the pair leaves "
                   "saturation",
    "cross_n": "regeneration against the share of its threshold in the drift, which its area sets",
}
# tried in order; the first that meets every bound and the yield is kept
CANDIDATES = (
    {"pair": (2.0, 0.3), "tail": (0.4, 0.8), "latch_input": (5.0, 0.5), "cross_n": (0.3, 0.13)},
    {"pair": (2.0, 0.3), "tail": (0.4, 0.8), "latch_input": (5.0, 0.5), "cross_n": (1.0, 0.13)},
    {"pair": (2.0, 0.3), "tail": (0.35, 0.8), "latch_input": (6.0, 0.5), "cross_n": (0.5, 0.3)},
    {"pair": (2.0, 0.3), "tail": (0.4, 0.8), "latch_input": (5.0, 0.5), "cross_n": (0.5, 0.4)},
    {"pair": (2.0, 0.3), "tail": (0.45, 0.8), "latch_input": (6.0, 0.5), "cross_n": (0.5, 0.4)},
)
COEFFICIENT_AREA_UM2 = 4.0          # reference pair of the Monte Carlo
STRONG_DRIVE = 1.0                  # of VDDA, the second drive of that Monte Carlo
GRID_UM = 0.01


def _grid(value_um, least_um):
    return round(max(least_um, math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM), 6)


def pair_size(area_um2, aspect):
    return _grid(math.sqrt(area_um2 * aspect), 0.15), _grid(math.sqrt(area_um2 / aspect), 0.13)


def design_of(candidate):
    sizes = {group: (w, l) for group, (w, l, _) in FIXED.items()}
    sizes.update({group: tuple(candidate[group]) for group in SEARCHED})
    return Design(sizes)


def design_with_pair(w_um, l_um):
    return design_of(dict(CANDIDATES[0], pair=(w_um, l_um)))


def _top_plate(spec, cdac, cmim, bootstrap, corner):
    unit = cdac["unit"]
    fixed = cdac["units_per_side"] * cmim.capacitance_ff(unit["w_um"], unit["l_um"],
                                                          cmim.corner_factor(corner.passives))
    fixed += spec.cdac_extracted.top_wiring_ff
    try:
        total = float(bootstrap["top_plate_ff"][corner.name])
    except (KeyError, TypeError, ValueError):
        raise ComparatorError(f"the bootstrap record gives no top-plate load at {corner.name}") from None
    if not total > fixed:
        raise ComparatorError(f"{corner.name}: top plate {total} fF is not above its array share {fixed} fF")
    return fixed, total - fixed


def characterise_corner(design, corner, modes, hold_v, lsb_v, folder, resets_ns=None):
    """.noise and ten decisions at one corner: the first stage at the instant the latch fires, the noise
    window, the delay and the charge of each decision.

    hold_v holds the drains in the .noise run; the decisions run at a quarter of lsb_v, its sign alternating,
    after the resets of resets_ns. The noise window is the pair's gm integrated up to the latch's decision over
    its gm in the .noise run.
    """
    folder = Path(folder) / corner.name
    vin_v = lsb_v / 4
    noise = sim.run(noise_deck(corner, design, modes, round(hold_v, 4)), folder / "noise", "noise")
    decisions = sim.run(decision_deck(corner, design, modes, vin_v, resets_ns), folder / "decisions", "decisions")
    names = ("delay", "settle", "outp", "charge", "source", "trip", "drains", "gm", "ids", "gds", "gmint",
             "latch_low", "residue")
    rows = []
    for index in range(len(modes)):
        gm_op, = sim.require(noise, [f"gm_{index}"], "noise run")
        figures = dict(zip(names, sim.require(decisions, [f"{name}_{index}" for name in names], "decision run")))
        sign = (-1) ** index
        if (figures["outp"] > corner.vdda_v / 2) != (sign > 0):
            raise ComparatorError(f"{corner.name}, decision {index}: a quarter-LSB input of sign {sign:+d} gave "
                                  f"{'OUTP' if sign < 0 else 'OUTN'}")
        if not (figures["gmint"] > 0 and gm_op > 0 and figures["ids"] > 0 and figures["gm"] > 0):
            raise ComparatorError(f"{corner.name}, decision {index}: the pair carries no current at the trip")
        window = figures["gmint"] / gm_op
        frequency, density = read_spectrum(folder / "noise" / f"noise_{index}.txt")
        rows.append({
            "common_mode_v": modes[index],
            "noise_uv": window_sigma_v(frequency, density, window) * 1e6,
            "white_nv_rthz": float(np.interp(1e8, frequency, density) * 1e9),
            "window_ns": window * 1e9,
            "fire_ns": figures["settle"] * 1e9,
            "delay_ns": figures["delay"] * 1e9,
            "charge_fc": -figures["charge"] * 1e15,
            "current_ua": figures["ids"] * 1e6,
            "gm_us": figures["gm"] * 1e6,
            "gm_over_id": figures["gm"] / figures["ids"],
            "gds_over_gm": figures["gds"] / figures["gm"],
            "gain": figures["drains"] / (sign * vin_v),
            "source_v": figures["source"],
            "trip_v": figures["trip"],
            "room_v": figures["source"] - figures["trip"],
            "reset_latch_share": figures["latch_low"] / corner.vdda_v,
            "reset_residue_mv": figures["residue"] * 1e3,
        })
    return rows


def gate_charge_corner(design, corner, plate_ff, ratio, folder):
    """The pair's gate charge against the plate voltage in track, and the third harmonic it predicts."""
    folder = Path(folder) / corner.name / "charge"
    sim.run(gate_charge.charge_deck(corner, design.netlist(), corner.vdda_v), folder, "charge")
    volts, charge = gate_charge.read_charge(folder / gate_charge.WAVE)
    amplitude = FULL_SCALE_SHARE * corner.vdda_v * ratio
    middle = corner.vdda_v / 2
    slope = np.gradient(charge, volts) * 1e15
    return {
        "hd3_dbc": gate_charge.third_harmonic_dbc(volts, charge, plate_ff * 1e-15, middle, amplitude),
        "cubic_hd3_dbc": gate_charge.cubic_hd3_dbc(volts, charge, plate_ff * 1e-15, middle, amplitude),
        "amplitude_v": amplitude,
        "plate_ff": plate_ff,
        "gate_low_ff": float(np.interp(0.05 * corner.vdda_v, volts, slope)),
        "gate_ff": float(np.interp(middle, volts, slope)),
        "gate_high_ff": float(np.interp(0.95 * corner.vdda_v, volts, slope)),
    }


def threshold_deck(corner, w_um, l_um):
    """The model's |Vth| of each kind at the pair's geometry, source on its bulk, half VDDA across it."""
    half = corner.vdda_v / 2
    return (f"* pair thresholds, {corner.name}\n" + kit.corner_header(corner)
            + f"VN DN 0 {half}\nXN DN DN 0 0 sg13_lv_nmos w={w_um}u l={l_um}u\n"
            + f"VP DP 0 {-half}\nXP DP DP 0 0 sg13_lv_pmos w={w_um}u l={l_um}u\n"
            + ".control\nop\nlet nmos = abs(@n.xn.nsg13_lv_nmos[vth])\nlet pmos = abs(@n.xp.nsg13_lv_pmos[vth])\n"
            + "print nmos pmos\n.endc\n.end\n")


def noise_budget_uv(spec, corners, ratio):
    return {name: budget.comparator_noise_v(spec, corners[name], ratio[name]) * 1e6 for name in corners}


def common_modes(spec, corners, plates, gate_ff):
    """Attenuation and the common mode of every decision at each corner, with gate_ff (per corner) on the
    top plate."""
    ratio = {name: attenuation(fixed, parasitic, gate_ff[name]) for name, (fixed, parasitic) in plates.items()}
    modes = {name: trajectory(corner.vdda_v, spec.resolution_bits, ratio[name]) for name, corner in corners.items()}
    return ratio, modes


# PAIR TYPE
def pair_type(spec, cdac, cmim, bootstrap, corners, folder):
    """Pair type from the common mode of the array alone, with the thresholds, top plates, attenuation and
    common modes that it was chosen from."""
    w_ref, l_ref = pair_size(COEFFICIENT_AREA_UM2, spec.comparator.pair_aspect)
    vth = dict(zip(corners, parallel([
        (lambda name=name: dict(zip(("nmos", "pmos"), sim.require(
            sim.run(threshold_deck(corners[name], w_ref, l_ref), folder / "thresholds" / name, "vth"),
            ["nmos", "pmos"], "threshold run"))))
        for name in corners])))
    plates = {name: _top_plate(spec, cdac, cmim, bootstrap, corner) for name, corner in corners.items()}
    ratio, modes = common_modes(spec, corners, plates, {name: 0.0 for name in corners})
    kind, reason, headroom = choose_pair({name: (corners[name].vdda_v, modes[name]) for name in corners}, vth)
    if kind != "pmos":
        raise ComparatorError(f"the template holds a PMOS pair; the range asks for {kind}")
    pair = {"kind": kind, "reason": reason, "headroom_v": headroom, "vth_v": vth, "vth_geometry_um": [w_ref, l_ref]}
    return pair, plates


# OFFSET COEFFICIENT
def pair_coefficients(spec, corner, pair, folder):
    """Offset coefficients of the chosen device from the kit's Monte Carlo at corner."""
    kind, (w_ref, l_ref) = pair["kind"], pair["vth_geometry_um"]
    drives = (round(pair["vth_v"][corner.name][kind] + 0.05, 4), round(STRONG_DRIVE * corner.vdda_v, 4))
    samples = spec.comparator.coefficient_samples
    seed = spec.comparator.mismatch_seed
    drawn, nominal = parallel([
        lambda: sim.run(coefficient_deck(corner, kind, w_ref, l_ref, samples, seed, drives),
                        folder / "coefficients", "pairs"),
        lambda: sim.run(coefficient_deck(corner, kind, w_ref, l_ref, samples, seed, drives, mismatch=False),
                        folder / "coefficients_nominal", "pairs")])
    coefficients = offset_coefficients(drawn, nominal, samples, drives, w_ref, l_ref)
    coefficients.update({"corner": corner.name, "pairs": samples, "seed": seed, "w_um": w_ref, "l_um": l_ref,
                         "drives_v": list(drives)})
    return coefficients


# CANDIDATE
def characterise(spec, design, corners, pair, plates, folder, resets_ns=None):
    """Gate charge, attenuation, common modes and decisions of one design at every corner."""
    gates = dict(zip(corners, parallel([
        (lambda name=name: gate_charge_corner(design, corners[name], sum(plates[name]),
                                              attenuation(*plates[name], 0.0), folder))
        for name in corners])))
    ratio, modes = common_modes(spec, corners, plates, {name: gates[name]["gate_ff"] for name in corners})
    rows = dict(zip(corners, parallel([
        (lambda name=name: characterise_corner(design, corners[name], modes[name],
                                               pair["vth_v"][name]["pmos"] / 2,
                                               budget.lsb_v(spec, corners[name], ratio[name]), folder, resets_ns))
        for name in corners])))
    return gates, ratio, modes, rows


def bounds(spec, corners, gates, ratio, rows):
    """Each sizing bound with the design's figure: name -> (figure, limit, met)."""
    design = spec.comparator
    slow = spec.corner("slow").name
    allowed = noise_budget_uv(spec, corners, ratio)
    last = {name: rows[name][-1] for name in corners}
    spread = max(max(row["gm_over_id"] for row in rows[name]) / min(row["gm_over_id"] for row in rows[name])
                 for name in corners)
    figures = {
        "delay_ns": (max(row["delay_ns"] for row in rows[slow]), design.decision_max_ns, "max"),
        "room_v": (min(row["room_v"] for row in last.values()), design.room_min_v, "min"),
        "gds_over_gm": (max(row["gds_over_gm"] for name in corners for row in rows[name]),
                        design.gds_over_gm_max, "max"),
        "gm_over_id_spread": (spread, design.gm_over_id_spread_max, "max"),
        "hd3_dbc": (max(gate["hd3_dbc"] for gate in gates.values()), design.hd3_max_dbc, "max"),
        "noise_over_budget": (max(row["noise_uv"] / allowed[name] for name in corners for row in rows[name]),
                              1.0, "max"),
        "reset_latch_share": (min(row["reset_latch_share"] for name in corners for row in rows[name]),
                              design.reset_latch_min, "min"),
        "reset_residue_mv": (max(row["reset_residue_mv"] for name in corners for row in rows[name]),
                             design.reset_residue_max_mv, "max"),
    }
    return {name: {"figure": float(figure), "limit": limit,
                   "met": bool(figure <= limit if sense == "max" else figure >= limit)}
            for name, (figure, limit, sense) in figures.items()}


# MISMATCH OFFSETS
def sensitivity_table(corner, design, modes, folder):
    halves = [modes[:5], modes[5:]]
    parts = parallel([
        (lambda part=part, index=index: sim.run(sensitivity_deck(corner, design, part),
                                                folder / corner.name / f"sensitivity_{index}", "sensitivity"))
        for index, part in enumerate(halves)])
    return np.concatenate([sensitivities(figures, part) for figures, part in zip(parts, halves)])


def _parasitic_units(cdac, plates, gate_ff):
    return (plates[1] + gate_ff) / cdac["unit"]["c_ff"]


def predicted_yield(spec, cdac, corner, design, sensitivity, plates, gate_ff):
    """Linearity yield of at least 10^4 numpy draws from the kit's sigmas through each sensitivity."""
    devices = [[(design.device(name)["kind"], design.device(name)["w_um"], design.device(name)["l_um"])
                for name in (device, device[:-1] + "B")] for device in MATCHED]
    seed = spec.comparator.yield_seed
    offsets = offset_yield.draw_offsets(sensitivity, devices, kit.mos_mismatch(), spec.comparator.yield_samples,
                                        seed)
    # the capacitor weights take the next seed, so that they do not repeat the devices' normals
    result = offset_yield.offset_yield(offsets, cdac["mismatch_yield"]["sigma_pct"] / 100, seed + 1,
                                       corner.vdda_v, spec.resolution_bits, _parasitic_units(cdac, plates, gate_ff),
                                       spec.limits.dnl_max_lsb, spec.limits.inl_max_lsb)
    return dict(result, corner=corner.name, device_seed=seed, weight_seed=seed + 1)


def kit_samples(spec, cdac, corner, design, sensitivity, plates, gate_ff, folder):
    """The kit's own mismatch samples (a seed that the sizing does not draw from) through the same
    sensitivities: each sample's offsets and the linearity yield with drawn capacitor weights."""
    count = spec.comparator.mismatch_samples
    seed = spec.comparator.mismatch_seed
    values = sim.run_values(draws_deck(corner, design, count, seed), folder / "draws", "draws")
    draws = read_draws(values, design, count)
    offsets = offsets_v(sensitivity, draws)
    unit_sigma = cdac["mismatch_yield"]["sigma_pct"] / 100
    parasitic = _parasitic_units(cdac, plates, gate_ff)
    dnl, inl = sar.offset_linearity(unit_sigma, offsets, cdac["mismatch_yield"]["seed"], corner.vdda_v,
                                    spec.resolution_bits, parasitic, parasitic)
    passing = (dnl <= spec.limits.dnl_max_lsb) & (inl <= spec.limits.inl_max_lsb)
    drift = offsets - offsets[:, :1]
    return {
        "corner": corner.name,
        "samples": count,
        "seed": seed,
        "matched": list(MATCHED),
        "offset_mv": (offsets * 1e3).tolist(),
        "draws_sample_0": draws[0].tolist(),
        "drift_sigma_mv": (drift.std(axis=0, ddof=1) * 1e3).tolist(),
        "dnl_max_lsb": dnl.tolist(),
        "inl_max_lsb": inl.tolist(),
        "linearity_yield": float(passing.mean()),
        "yield_target": cdac["mismatch_yield"]["target"],
    }


# SEARCH
def shortfall(checks, predicted_yield, target):
    """Bounds missed, the predicted yield among them, then the yield's own shortfall: the least is kept,
    because the bounds on gain and drift serve that yield."""
    misses = sum(not check["met"] for check in checks.values()) + (predicted_yield < target)
    return misses, max(0.0, target - predicted_yield)


def search(spec, cdac, corners, pair, plates, folder, resets_ns):
    """The candidates in order until one meets every bound and the predicted yield; the kept design with its
    figures and every trial. With none, the trial with the fewest misses, then the best yield, is kept."""
    typical = spec.corner("typical")
    target = cdac["mismatch_yield"]["target"]
    trials, kept = [], None
    for index, candidate in enumerate(CANDIDATES):
        design = design_of(candidate)
        place = Path(folder) / f"candidate_{index}"
        gates, ratio, modes, rows = characterise(spec, design, corners, pair, plates, place, resets_ns)
        checks = bounds(spec, corners, gates, ratio, rows)
        shares = sensitivity_table(typical, design, modes[typical.name], place)
        predicted = predicted_yield(spec, cdac, typical, design, shares, plates[typical.name],
                                    gates[typical.name]["gate_ff"])
        trial = {"sizes": {group: list(candidate[group]) for group in SEARCHED},
                 "bounds": checks, "predicted_yield": predicted["yield"]}
        found = {"design": design, "gates": gates, "ratio": ratio, "modes": modes, "rows": rows, "trial": trial,
                 "place": place, "shares": shares, "predicted": predicted}
        trials.append(trial)
        score = shortfall(checks, trial["predicted_yield"], target)
        if kept is None or score < kept[0]:
            kept = (score, found)
        if score == (0, 0.0):
            break
    return kept[1], trials


# RECORD
def _table(corners, design, found, trials, offsets, predicted, sensitivity):
    lines = [f"comparator: {design.device('MINA')['w_um']}/{design.device('MINA')['l_um']} um pair, "
             f"tail {design.device('MTAIL')['w_um']}/{design.device('MTAIL')['l_um']} um, "
             f"latch inputs {design.device('MLIA')['w_um']}/{design.device('MLIA')['l_um']} um"]
    for name, check in found["trial"]["bounds"].items():
        lines.append(f"  {name:<20} {check['figure']:10.4g}  limit {check['limit']:g}  "
                     f"{'met' if check['met'] else 'MISSED'}")
    lines.append(f"  predicted yield      {predicted['yield']:.4f} of {predicted['samples']} draws, "
                 f"kit samples {offsets['linearity_yield']:.3f} of {offsets['samples']}")
    header = "  corner   decision  cm (V)  I (uA)  gm/Id  gds/gm  gain   room (V)  delay (ns)  noise (uV)"
    for name in corners:
        lines.append(header)
        for index, row in enumerate(found["rows"][name]):
            lines.append(f"  {name:<8} {index:>8}  {row['common_mode_v']:6.3f}  {row['current_ua']:6.2f}  "
                         f"{row['gm_over_id']:5.1f}  {row['gds_over_gm']:6.3f}  {row['gain']:5.1f}  "
                         f"{row['room_v']:8.3f}  {row['delay_ns']:10.2f}  {row['noise_uv']:10.0f}")
    for name, table in sensitivity["table"].items():
        table = np.array(table)
        lines.append(f"  offset share at {name}, decision 0 to {table.shape[0] - 1} "
                     "(threshold in V/V, current factor in mV/%)")
        for row, device in enumerate(MATCHED):
            lines.append(f"  {device:<6} " + " ".join(f"{table[k, row, 0]:+.3f}/{table[k, row, 1] * 10:+.2f}"
                                                      for k in range(table.shape[0])))
    lines.append(f"  {len(trials)} trial(s)")
    return "\n".join(lines) + "\n"


def record(spec, corners, pair, coefficients, found, trials, offsets, sensitivity):
    design, rows, ratio = found["design"], found["rows"], found["ratio"]
    charges = {name: budget.comparator_charge_fc([-row["charge_fc"] * 1e-15 for row in rows[name]])
               for name in corners}
    predicted = found["predicted"]
    return {
        "pair": pair,
        "devices": [dict(device, set_by=(SEARCHED[device["group"]] if device["group"] in SEARCHED
                                         else FIXED[device["group"]][2])) for device in design.devices()],
        "trials": trials,
        "bounds": found["trial"]["bounds"],
        "attenuation": ratio,
        "gate_ff": max(gate["gate_ff"] for gate in found["gates"].values()),
        "gate_charge": found["gates"],
        "coefficients": coefficients,
        "noise_budget_uv": noise_budget_uv(spec, corners, ratio),
        "decisions": rows,
        "noise_worst_uv": {name: max(row["noise_uv"] for row in rows[name]) for name in corners},
        "delay_worst_ns": {name: max(row["delay_ns"] for row in rows[name]) for name in corners},
        "charge_per_conversion_fc": charges,
        "sensitivity": sensitivity,
        "predicted_yield": predicted,
        "offsets": offsets,
        "report": _table(corners, design, found, trials, offsets, predicted, sensitivity),
    }


def logic_resets_ns(drivers, resolution_bits):
    """The logic's wait before decisions 1 to 9: the settling time of the bit switched after the one before."""
    settle = {int(row["bit"]): float(row["t_settle_ns"]) for row in drivers["bits"]}
    try:
        return [settle[bit] for bit in range(resolution_bits - 2, -1, -1)]
    except KeyError as missing:
        raise ComparatorError(f"the drivers' record gives no settling time for bit {missing}") from None


def size_comparator(spec, cdac, cmim, bootstrap, drivers, folder):
    folder = Path(folder) / "comparator"
    corners = {corner.name: corner for corner in spec.corners}
    typical = spec.corner("typical")
    pair, plates = pair_type(spec, cdac, cmim, bootstrap, corners, folder)
    coefficients = pair_coefficients(spec, typical, pair, folder)
    found, trials = search(spec, cdac, corners, pair, plates, folder, logic_resets_ns(drivers, spec.resolution_bits))
    design, gates, modes = found["design"], found["gates"], found["modes"]
    tables = dict(zip(corners, parallel([
        (lambda name=name: found["shares"] if name == typical.name
         else sensitivity_table(corners[name], design, modes[name], found["place"]))
        for name in corners])))
    sensitivity = {"matched": list(MATCHED), "parameters": list(PARAMETERS),
                   "table": {name: table.tolist() for name, table in tables.items()}}
    offsets = kit_samples(spec, cdac, typical, design, found["shares"], plates[typical.name],
                          gates[typical.name]["gate_ff"], found["place"])
    return record(spec, corners, pair, coefficients, found, trials, offsets, sensitivity)
