import math
from pathlib import Path

import numpy as np

from rovsar import kit, netlist, sim
from rovsar.model import sar
from rovsar.sizing import budget
from rovsar.sizing.runs import parallel, read_columns

MATCHED = ("MINA", "MCRA", "MLTA", "MRDA", "MRLA")    # each has a mirror ending in B
PARAMETERS = ("delvto", "factuo")
STEP = {"delvto": 0.2e-3, "factuo": 2e-3}              # perturbation of a sensitivity run
REFERENCE_V = 0.2e-3                                   # differential input of the reference run
GROWTH_V = 0.02                                        # latch difference that marks the sensitivity instant
EVALUATE_NS = 10.0                                     # CKC high in the transient runs
RESET_NS = 10.0
SENSITIVITY_NS = 12.0                                  # CKC high in a sensitivity run
STEP_S = "20p"
FREQUENCIES = (1e3, 1e11, 10)                          # .noise sweep, points per decade


class ComparatorError(ValueError):
    pass


# DEVICES
# name, kind, drain, gate, source, bulk, size group
TOPOLOGY = (
    ("MCKN", "nmos", "CKB", "CKC", "VSSA", "VSSA", "clock_n"),
    ("MCKP", "pmos", "CKB", "CKC", "VDDS", "VDDS", "clock_p"),
    ("MTAIL", "pmos", "TAIL", "CKB", "VDDS", "VDDS", "tail"),
    ("MINA", "pmos", "DA", "INP", "TAIL", "VDDS", "pair"),
    ("MINB", "pmos", "DB", "INN", "TAIL", "VDDS", "pair"),
    ("MCRA", "pmos", "LA", "LB", "DA", "DA", "cross"),
    ("MCRB", "pmos", "LB", "LA", "DB", "DB", "cross"),
    ("MLTA", "nmos", "LA", "LB", "VSSA", "VSSA", "latch"),
    ("MLTB", "nmos", "LB", "LA", "VSSA", "VSSA", "latch"),
    ("MRDA", "nmos", "DA", "CKB", "VSSA", "VSSA", "reset"),
    ("MRDB", "nmos", "DB", "CKB", "VSSA", "VSSA", "reset"),
    ("MRLA", "nmos", "LA", "CKB", "VSSA", "VSSA", "reset"),
    ("MRLB", "nmos", "LB", "CKB", "VSSA", "VSSA", "reset"),
    ("MBAN", "nmos", "LAB", "LA", "VSSA", "VSSA", "buffer_n"),
    ("MBAP", "pmos", "LAB", "LA", "VDDS", "VDDS", "buffer_p"),
    ("MBBN", "nmos", "LBB", "LB", "VSSA", "VSSA", "buffer_n"),
    ("MBBP", "pmos", "LBB", "LB", "VDDS", "VDDS", "buffer_p"),
    ("MOPN", "nmos", "OUTP", "LBB", "VSSA", "VSSA", "output_n"),
    ("MOPP", "pmos", "OUTP", "LBB", "VDDS", "VDDS", "output_p"),
    ("MONN", "nmos", "OUTN", "LAB", "VSSA", "VSSA", "output_n"),
    ("MONP", "pmos", "OUTN", "LAB", "VDDS", "VDDS", "output_p"),
    ("MRYA", "nmos", "RDY", "LAB", "RYM", "VSSA", "ready_n"),
    ("MRYB", "nmos", "RYM", "LBB", "VSSA", "VSSA", "ready_n"),
    ("MRYC", "pmos", "RDY", "LAB", "VDDS", "VDDS", "ready_p"),
    ("MRYD", "pmos", "RDY", "LBB", "VDDS", "VDDS", "ready_p"),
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
    """Integration phase held still: tail on, pair drains at hold_v, latch nodes at ground."""
    lines = [_header(corner, design, "comparator noise"),
             f"VCK CKC 0 {corner.vdda_v}\n",
             f"VP INP 0 DC {modes[0]} AC 1\n",
             f"VN INN 0 DC {modes[0]}\n",
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             f"VHA x1.da 0 {hold_v}\n", f"VHB x1.db 0 {hold_v}\n",
             "VLA x1.la 0 0\n", "VLB x1.lb 0 0\n",
             "H1 OUT MID VHA 1\n", "H2 MID 0 VHB -1\n",
             ".control\n"]
    start, stop, per_decade = FREQUENCIES
    for index, mode in enumerate(modes):
        lines += [f"alter VP dc = {mode}\n", f"alter VN dc = {mode}\n", "op\n"]
        for figure in ("gm", "ids", "cgg", "cgsol", "cgdol"):
            lines.append(f"let {figure}_{index} = abs({model_vector(1, 'MINA', figure, design.device('MINA')['kind'])})\n")
        lines.append(f"let vth_cross_{index} = abs({model_vector(1, 'MCRA', 'vth', 'pmos')})\n")
        lines.append(" ".join(["print"] + [f"{figure}_{index}" for figure in
                                           ("gm", "ids", "cgg", "cgsol", "cgdol", "vth_cross")]) + "\n")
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


def decision_deck(corner, design, modes, vin_v, cross_vth_v):
    """Ten decisions in a row, each at its common mode: window, delay and supply charge of each.

    The integration window ends when the integration nodes reach the cross pair's threshold and the latch
    takes over.
    """
    sources, period = cycle_sources(corner.vdda_v, [(mode, vin_v) for mode in modes], RESET_NS * 1e-9,
                                    EVALUATE_NS * 1e-9)
    half = corner.vdda_v / 2
    lines = [_header(corner, design, "comparator decisions"), sources,
             "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
             ".control\n", f"tran 20p {len(modes) * period:.6e}\n",
             "let integration = (v(x1.da) + v(x1.db)) / 2\n"]
    for index in range(len(modes)):
        start = index * period
        edge = start + RESET_NS * 1e-9
        lines += [
            f"meas tran clock_{index} when v(CKC)={half} rise=1 td={start:.6e}\n",
            f"meas tran latch_{index} when integration={cross_vth_v} rise=1 td={edge:.6e}\n",
            f"meas tran ready_{index} when v(RDY)={half} rise=1 td={edge:.6e}\n",
            f"meas tran outp_{index} find v(OUTP) at={start + period - 1e-10:.6e}\n",
            f"meas tran charge_{index} integ i(VDD) from={start:.6e} to={start + period:.6e}\n",
            f"let window_{index} = latch_{index} - clock_{index}\n",
            f"let delay_{index} = ready_{index} - clock_{index}\n",
            f"print window_{index} delay_{index} outp_{index} charge_{index}\n",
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
        return [f"tran {STEP_S} {stop:.3e}\n", "let difference = v(x1.lb) - v(x1.la)\n",
                f"meas tran {name} find difference at=$instant\n", f"echo \"{name} = $&{name}\"\n"]

    for index, mode in enumerate(modes):
        lines += [f"alter VP dc = {mode + REFERENCE_V / 2:.9g}\n", f"alter VN dc = {mode - REFERENCE_V / 2:.9g}\n",
                  f"tran {STEP_S} {stop:.3e}\n", "let difference = v(x1.lb) - v(x1.la)\n",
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
    "clock_n": (0.5, 0.13, "drives the tail gate and the four reset gates"),
    "clock_p": (1.0, 0.13, "drives the tail gate and the four reset gates"),
    "tail": (1.0, 0.3, "limits the evaluation current at the lowest common mode, where the tail sees the most drive"),
    "cross": (0.15, 0.13, "narrowest device: at the lowest common modes the input pair nears triode before these "
                          "turn on, and their share of the offset grows with their gm/I"),
    "latch": (1.0, 0.13, "regeneration; its offset share stays below 2% of the input pair's"),
    "reset": (0.5, 0.13, "empties the integration and latch nodes within the reset half of CKC"),
    "buffer_n": (0.3, 0.13, "first inverter on each latch node"),
    "buffer_p": (0.6, 0.13, "first inverter on each latch node"),
    "output_n": (0.3, 0.13, "output inverter"),
    "output_p": (0.6, 0.13, "output inverter"),
    "ready_n": (0.3, 0.13, "NAND of the inverted latch nodes"),
    "ready_p": (0.3, 0.13, "NAND of the inverted latch nodes"),
}
GRID_UM = 0.01
ROUNDS = 4
COEFFICIENT_AREA_UM2 = 4.0          # reference pair of the Monte Carlo
STRONG_DRIVE = 1.0                  # of VDDA, the second drive of that Monte Carlo


def _grid(value_um, least_um):
    return round(max(least_um, math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM), 6)


def pair_size(area_um2, aspect):
    return _grid(math.sqrt(area_um2 * aspect), 0.15), _grid(math.sqrt(area_um2 / aspect), 0.13)


def design_with_pair(w_um, l_um):
    sizes = {group: (w, l) for group, (w, l, _) in FIXED.items()}
    sizes["pair"] = (w_um, l_um)
    return Design(sizes)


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


def characterise_corner(design, corner, modes, hold_v, lsb_v, folder):
    """.noise and ten decisions at one corner: noise, window, delay and charge of each decision.

    hold_v holds the integration nodes in the .noise run, halfway to the cross pair's turn-on; the
    decisions run at a quarter of lsb_v.
    """
    folder = Path(folder) / corner.name
    noise = sim.run(noise_deck(corner, design, modes, round(hold_v, 4)), folder / "noise", "noise")
    cross_vth = sim.require(noise, ["vth_cross_0"], "noise run")[0]
    decisions = sim.run(decision_deck(corner, design, modes, lsb_v / 4, cross_vth), folder / "decisions",
                        "decisions")
    rows = []
    for index in range(len(modes)):
        gm, ids, cgg, cgs, cgd = sim.require(noise, [f"{name}_{index}" for name in
                                                    ("gm", "ids", "cgg", "cgsol", "cgdol")], "noise run")
        window, delay, outp, charge = sim.require(decisions, [f"{name}_{index}" for name in
                                                             ("window", "delay", "outp", "charge")], "decision run")
        if outp < corner.vdda_v / 2:
            raise ComparatorError(f"{corner.name}, decision {index}: a quarter-LSB input gave OUTN")
        frequency, density = read_spectrum(folder / "noise" / f"noise_{index}.txt")
        rows.append({
            "common_mode_v": modes[index],
            "noise_uv": window_sigma_v(frequency, density, window) * 1e6,
            "white_nv_rthz": float(np.interp(1e8, frequency, density) * 1e9),
            "window_ns": window * 1e9,
            "delay_ns": delay * 1e9,
            "charge_fc": -charge * 1e15,
            "gm_us": gm * 1e6,
            "gm_over_id": gm / ids,
            "gate_ff": (cgg + cgs + cgd) * 1e15,
        })
    return rows


def threshold_deck(corner, w_um, l_um):
    """The model's |Vth| of each kind at the pair's geometry, source on its bulk, half VDDA across it."""
    half = corner.vdda_v / 2
    return (f"* pair thresholds, {corner.name}\n" + kit.corner_header(corner)
            + f"VN DN 0 {half}\nXN DN DN 0 0 sg13_lv_nmos w={w_um}u l={l_um}u\n"
            + f"VP DP 0 {-half}\nXP DP DP 0 0 sg13_lv_pmos w={w_um}u l={l_um}u\n"
            + ".control\nop\nlet nmos = abs(@n.xn.nsg13_lv_nmos[vth])\nlet pmos = abs(@n.xp.nsg13_lv_pmos[vth])\n"
            + "print nmos pmos\n.endc\n.end\n")


def decisions_at_every_corner(spec, design, corners, vth, ratio, modes, folder):
    return dict(zip(corners, parallel([
        (lambda name=name: characterise_corner(design, corners[name], modes[name], vth[name]["pmos"] / 2,
                                               budget.lsb_v(spec, corners[name], ratio[name]), folder))
        for name in corners])))


def noise_budget_uv(spec, corners, ratio):
    return {name: budget.comparator_noise_v(spec, corners[name], ratio[name]) * 1e6 for name in corners}


def common_modes(spec, corners, plates, gate_ff):
    """Attenuation and the common mode of every decision at each corner, with gate_ff on the top plate."""
    ratio = {name: attenuation(fixed, parasitic, gate_ff) for name, (fixed, parasitic) in plates.items()}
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
    ratio, modes = common_modes(spec, corners, plates, 0.0)
    kind, reason, headroom = choose_pair({name: (corners[name].vdda_v, modes[name]) for name in corners}, vth)
    if kind != "pmos":
        raise ComparatorError(f"the template holds a PMOS pair; the range asks for {kind}")
    pair = {"kind": kind, "reason": reason, "headroom_v": headroom, "vth_v": vth, "vth_geometry_um": [w_ref, l_ref]}
    return pair, plates, ratio, modes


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


# PAIR AREA
def pair_area(spec, corners, vth, ratio, modes, avt_mv_um, folder):
    """Pair area from the offset budget, then grown until the worst decision's noise meets its budget; the
    design, the rounds and the decisions of the last round."""
    sigma_max = spec.comparator.offset_sigma_max_mv
    area = 2.0 * avt_mv_um ** 2 / sigma_max**2
    rounds = []
    for _ in range(ROUNDS):
        w_um, l_um = pair_size(area, spec.comparator.pair_aspect)
        design = design_with_pair(w_um, l_um)
        rows = decisions_at_every_corner(spec, design, corners, vth, ratio, modes, folder / "rounds")
        allowed = noise_budget_uv(spec, corners, ratio)
        excess = max(row["noise_uv"] / allowed[name] for name in corners for row in rows[name])
        rounds.append({"w_um": w_um, "l_um": l_um, "worst_noise_over_budget": excess})
        if excess <= 1.0:
            return design, rounds, rows
        area *= excess**2 * 1.05
    raise ComparatorError(f"the pair noise stays {excess:.2f} times its budget after {ROUNDS} rounds")


# FINAL TRAJECTORY
def final_trajectory(spec, corners, vth, plates, design, round_rows, folder):
    """Decisions again with the pair's gate on the top plate: its capacitance, the attenuation, the common
    modes and the decisions."""
    gate_ff = max(row["gate_ff"] for name in corners for row in round_rows[name][:1])
    ratio, modes = common_modes(spec, corners, plates, gate_ff)
    rows = decisions_at_every_corner(spec, design, corners, vth, ratio, modes, folder / "final")
    slow = spec.corner("slow").name
    delay = max(row["delay_ns"] for row in rows[slow])
    if delay > spec.comparator.decision_max_ns:
        raise ComparatorError(f"decision delay {delay:.2f} ns at {slow} exceeds {spec.comparator.decision_max_ns} ns")
    return gate_ff, ratio, modes, rows


# MISMATCH OFFSETS
def mismatch_offsets(spec, cdac, corner, design, modes, top_parasitic_ff, gate_ff, folder):
    """Offsets of the mismatch samples at every decision at corner, and the converter's linearity with them."""
    halves = [modes[:5], modes[5:]]
    parts = parallel([
        (lambda part=part, index=index: sim.run(sensitivity_deck(corner, design, part),
                                                folder / f"sensitivity_{index}", "sensitivity"))
        for index, part in enumerate(halves)])
    sensitivity = np.concatenate([sensitivities(figures, part) for figures, part in zip(parts, halves)])
    count = spec.comparator.mismatch_samples
    seed = spec.comparator.mismatch_seed
    values = sim.run_values(draws_deck(corner, design, count, seed), folder / "draws", "draws")
    draws = read_draws(values, design, count)
    offsets = offsets_v(sensitivity, draws)
    parasitic = (top_parasitic_ff + gate_ff) / cdac["unit"]["c_ff"]
    unit_sigma = cdac["mismatch_yield"]["sigma_pct"] / 100
    dnl, inl = sar.offset_linearity(unit_sigma, offsets, cdac["mismatch_yield"]["seed"], corner.vdda_v,
                                    spec.resolution_bits, parasitic, parasitic)
    passing = (dnl <= spec.limits.dnl_max_lsb) & (inl <= spec.limits.inl_max_lsb)
    drift = offsets - offsets[:, :1]
    return {
        "corner": corner.name,
        "samples": count,
        "seed": seed,
        "matched": list(MATCHED),
        "sensitivity": sensitivity.tolist(),
        "offset_mv": (offsets * 1e3).tolist(),
        "draws_sample_0": draws[0].tolist(),
        "drift_sigma_mv": (drift.std(axis=0, ddof=1) * 1e3).tolist(),
        "dnl_max_lsb": dnl.tolist(),
        "inl_max_lsb": inl.tolist(),
        "linearity_yield": float(passing.mean()),
        "yield_target": cdac["mismatch_yield"]["target"],
    }


# RECORD
def record(spec, corners, pair, coefficients, design, rounds, gate_ff, ratio, rows, offsets):
    charges = {name: budget.comparator_charge_fc([-row["charge_fc"] * 1e-15 for row in rows[name]])
               for name in corners}
    return {
        "pair": pair,
        "devices": [dict(device, set_by=("offset and noise budget" if device["group"] == "pair"
                                         else FIXED[device["group"]][2])) for device in design.devices()],
        "sizing_rounds": rounds,
        "attenuation": ratio,
        "gate_ff": gate_ff,
        "coefficients": coefficients,
        "noise_budget_uv": noise_budget_uv(spec, corners, ratio),
        "decisions": rows,
        "noise_worst_uv": {name: max(row["noise_uv"] for row in rows[name]) for name in corners},
        "delay_worst_ns": {name: max(row["delay_ns"] for row in rows[name]) for name in corners},
        "charge_per_conversion_fc": charges,
        "offsets": offsets,
    }


def size_comparator(spec, cdac, cmim, bootstrap, devices, folder):
    folder = Path(folder) / "comparator"
    corners = {corner.name: corner for corner in spec.corners}
    typical = spec.corner("typical")
    pair, plates, ratio, modes = pair_type(spec, cdac, cmim, bootstrap, corners, folder)
    coefficients = pair_coefficients(spec, typical, pair, folder)
    design, rounds, rows = pair_area(spec, corners, pair["vth_v"], ratio, modes, coefficients["avt_mv_um"], folder)
    gate_ff, ratio, modes, rows = final_trajectory(spec, corners, pair["vth_v"], plates, design, rows, folder)
    offsets = mismatch_offsets(spec, cdac, typical, design, modes[typical.name], plates[typical.name][1], gate_ff,
                               folder)
    return record(spec, corners, pair, coefficients, design, rounds, gate_ff, ratio, rows, offsets)
