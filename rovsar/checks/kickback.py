import dataclasses

from rovsar.checks import bench, convert

INPUT_LSB = 0.25                    # differential input, in LSB at the corner's attenuation
READ_BEFORE_NS = 0.1                # reset reads, before CKC crosses VDD/2, so ahead of its 100 ps edge
MAX_STEP_NS = 0.05                  # conversion run, at most the d_cosim output delay
HAND_FACTOR = 1.5                   # a hand figure and its bench figure agree within this factor

# The fall run: the comparator held in reset, one side's MSB falls, nothing else moves.
FALL_SIDE, STAY_SIDE = "p", "n"
FALL_BIT = 8
SAMPLE_END_NS = 5.0                 # SAMPLE falls, the top plates hold the input
FALL_AT_NS = 10.0                   # DP8 starts to rise
EDGE_NS = 0.1                       # the edge of a logic output through the bridge
FALL_WINDOW_NS = 5.0                # peaks are taken this long after the edge starts
SETTLE_NS = 10.0                    # the settled reading after the edge
FALL_STEP_NS = 0.005                # largest time step of the fall run, resolving the front of the fall

COUPLING = ("cgb", "cgsol")         # gate to n-well and gate to source overlap: the gate's path into CS
HOLD = "MHOLD"
PAIR = {"p": "MINA", "n": "MINB"}
TOP = {"p": "xdut.topp", "n": "xdut.topn"}
DRIVERS = {"p": "xdut.xdrvp", "n": "xdut.xdrvn"}
CS = "xdut.xcmp.cs"


class KickbackError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, KickbackError)


def _positive(value, name):
    return bench.positive(value, name, KickbackError)


def figures(values, names, run):
    """The named figures of one run, each a finite number."""
    return bench.figures(values, names, f"the {run} run", KickbackError)


# INPUT
def lsb_v(vref_v, record, corner_name, resolution_bits):
    """LSB at the comparator with the corner's attenuation from the sizing record."""
    ratio = bench.record_value(record, ("comparator", "attenuation", corner_name), KickbackError)
    if ratio > 1:
        raise KickbackError(f"comparator.attenuation.{corner_name} = {ratio} is above 1")
    return convert.lsb_v(_positive(vref_v, "VREF"), ratio, resolution_bits)


def driven_nets(record):
    """The bottom-plate nets that have a driver, from the sizing record."""
    rows = record.get("drivers", {}).get("nets") if isinstance(record, dict) else None
    if not isinstance(rows, list) or not rows:
        raise KickbackError("drivers.nets: missing in the sizing record")
    nets = [row.get("net") if isinstance(row, dict) else None for row in rows]
    if not all(isinstance(net, str) and net for net in nets) or len(set(nets)) != len(nets):
        raise KickbackError(f"drivers.nets: garbled nets {nets!r}")
    return nets


def device_vector(path, device, kind, parameter):
    model = {"nmos": "nsg13_lv_nmos", "pmos": "nsg13_lv_pmos"}[kind]
    return f"@n.{path}.x{device.lower()}.{model}[{parameter}]"


# DECKS
def _sources(vdd_v, vdiff_v):
    return ["\n* SOURCES\n", f"VDDA VDDA 0 {vdd_v}\n", f"VREF VREF 0 {vdd_v}\n",
            f"VINP VINP 0 {vdd_v / 2 + vdiff_v / 2:.9f}\n", f"VINN VINN 0 {vdd_v / 2 - vdiff_v / 2:.9f}\n"]


def conversion_deck(header, netlist, bridge, vdd_v, vdiff_v, stop_ns, resolution_bits):
    """One conversion from wake with the d_cosim logic. Each plate is read READ_BEFORE_NS before every rising
    CKC and at every rising RDY; DP and DN of the switched bit at the next reset tell which side fell, and each
    plate's extremes between a decision and the next reset give the peaks."""
    half = vdd_v / 2
    decisions = resolution_bits
    switched = resolution_bits - 1
    lines = ["* kickback: sar10 schematic and the d_cosim logic, one conversion of a quarter LSB\n",
             f".include {header}\n", f".include {netlist}\n", f".include {bridge}\n",
             *_sources(vdd_v, vdiff_v),
             f"VEN EN 0 PWL(0 0 5n 0 5.1n {vdd_v})\n", f"VCLK CLK 0 PWL(0 0 5n 0 5.1n {vdd_v})\n",
             "\n* DUT\n", *bench.macro_lines(resolution_bits, vdd_v, with_logic=True),
             "\n* CONTROL\n", ".control\n",
             f"tran {MAX_STEP_NS}n {stop_ns:.1f}n 0 {MAX_STEP_NS}n\n",
             f"meas tran done_s when v(DONE)={half} rise=1\n"]
    for k in range(decisions):
        lines += [f"meas tran ckc{k} when v(CKC)={half} rise={k + 1}\n",
                  f"meas tran rdy{k} when v(RDY)={half} rise={k + 1}\n",
                  f"let reset{k} = ckc{k} - {READ_BEFORE_NS}n\n"]
    for k in range(decisions):
        for side in ("p", "n"):
            lines += [f"meas tran {side}_reset{k} find v({TOP[side]}) at=$&reset{k}\n",
                      f"meas tran {side}_decide{k} find v({TOP[side]}) at=$&rdy{k}\n"]
    for k in range(switched):
        bit = resolution_bits - 2 - k
        lines += [f"meas tran dp_after{k} find v(DP{bit}) at=$&reset{k + 1}\n",
                  f"meas tran dn_after{k} find v(DN{bit}) at=$&reset{k + 1}\n"]
        for side in ("p", "n"):
            lines += [f"meas tran {side}_high{k} max v({TOP[side]}) from=$&rdy{k} to=$&reset{k + 1}\n",
                      f"meas tran {side}_low{k} min v({TOP[side]}) from=$&rdy{k} to=$&reset{k + 1}\n"]
    lines += [f"meas tran dout{bit} find v(DOUT{bit}) at=$&done_s\n" for bit in range(resolution_bits - 1, -1, -1)]

    # a max or min measure prints its instant after the value, so the values are printed again alone
    extremes = [f"{side}_{end}{k}" for k in range(switched) for side in ("p", "n") for end in ("high", "low")]
    lines.append(f"print {' '.join(extremes)}\n")
    return "".join(lines + [".endc\n", ".end\n"])


def _level(vdd_v, high_at_ns=None):
    if high_at_ns is None:
        return "0"
    return f"PWL(0 0 {high_at_ns:.3f}n 0 {high_at_ns + EDGE_NS:.3f}n {vdd_v})"


def fall_deck(header, netlist, vdd_v, vdiff_v, nets, resolution_bits):
    """The sar10 schematic on bench sources: track, hold with the comparator in reset, then the MSB of the P side
    falls. An operating point in track gives the pair's coupling into CS and the conductances of the hold and of
    the N drivers; two more, with VINP at the middle and at the end of the measured fall, follow the coupling of
    the falling plate."""
    start, stop = FALL_AT_NS - EDGE_NS, FALL_AT_NS + SETTLE_NS
    lines = ["* kickback: one side falls with the comparator in reset\n",
             f".include {header}\n", f".include {netlist}\n", *_sources(vdd_v, vdiff_v),
             "VPD PD 0 0\n", "VCKC CKC 0 0\n",
             f"VSAMPLE SAMPLE 0 PWL(0 {vdd_v} {SAMPLE_END_NS:.3f}n {vdd_v} {SAMPLE_END_NS + EDGE_NS:.3f}n 0)\n"]
    for side in ("P", "N"):
        for bit in range(resolution_bits - 2, -1, -1):
            high = FALL_AT_NS if (side.lower(), bit) == (FALL_SIDE, FALL_BIT) else None
            lines.append(f"VD{side}{bit} D{side}{bit} 0 {_level(vdd_v, high)}\n")
    lines += ["\n* DUT\n", *bench.macro_lines(resolution_bits, vdd_v), "\n* CONTROL\n", ".control\n", "op\n"]

    # OPERATING POINT
    for side in ("p", "n"):
        parts = " + ".join(device_vector("xdut.xcmp", PAIR[side], "pmos", part) for part in COUPLING)
        lines.append(f"let coupling_{side}_ff = ({parts}) * 1e15\n")
    lines.append(f"let hold_ohm = 1 / {device_vector('xdut.xcmp', HOLD, 'nmos', 'gds')}\n")
    drivers = " + ".join(device_vector(DRIVERS[STAY_SIDE], f"p_{net}", "pmos", "gds") for net in nets)
    lines.append(f"let stay_drivers_ohm = 1 / ({drivers})\n")
    lines.append("print coupling_p_ff coupling_n_ff hold_ohm stay_drivers_ohm\n")

    # FALL
    fall, stay = TOP[FALL_SIDE], TOP[STAY_SIDE]
    lines += [f"tran {FALL_STEP_NS}n {stop + 0.5:.3f}n 0 {FALL_STEP_NS}n\n",
              f"meas tran fall_before find v({fall}) at={start:.3f}n\n",
              f"meas tran fall_after find v({fall}) at={stop:.3f}n\n",
              f"meas tran stay_before find v({stay}) at={start:.3f}n\n",
              f"meas tran stay_after find v({stay}) at={stop:.3f}n\n",
              f"meas tran stay_high max v({stay}) from={start:.3f}n to={FALL_AT_NS + FALL_WINDOW_NS:.3f}n\n",
              f"meas tran stay_low min v({stay}) from={start:.3f}n to={FALL_AT_NS + FALL_WINDOW_NS:.3f}n\n",
              f"meas tran cs_area integ v({CS}) from={start:.3f}n to={stop:.3f}n\n",
              f"let cs_slope = deriv(v({CS}))\n",
              f"meas tran cs_slope_high max cs_slope from={start:.3f}n to={FALL_AT_NS + FALL_WINDOW_NS:.3f}n\n",
              f"meas tran cs_slope_low min cs_slope from={start:.3f}n to={FALL_AT_NS + FALL_WINDOW_NS:.3f}n\n",
              f"meas tran cs_low min v({CS}) from={start:.3f}n to={FALL_AT_NS + FALL_WINDOW_NS:.3f}n\n",
              "print stay_high stay_low cs_area cs_slope_high cs_slope_low cs_low\n"]

    # COUPLING ALONG THE FALL
    # The gate leaves accumulation as it falls, so the falling plate's coupling is also read with its input, and
    # so its plate in track, at the middle and at the end of the fall; the levels are held in variables because
    # each op starts a plot of its own.
    coupling = " + ".join(device_vector("xdut.xcmp", PAIR[FALL_SIDE], "pmos", part) for part in COUPLING)
    lines += ["let fall_middle = (fall_before + fall_after) / 2\n",
              "set fall_middle = $&fall_middle\n", "set fall_end = $&fall_after\n"]
    for name in ("middle", "end"):
        lines += [f"alter vin{FALL_SIDE} dc = $fall_{name}\n", "op\n",
                  f"let coupling_{FALL_SIDE}_{name}_ff = ({coupling}) * 1e15\n",
                  f"print coupling_{FALL_SIDE}_{name}_ff\n"]
    return "".join(lines + [".endc\n", ".end\n"])


# READING THE CONVERSION
@dataclasses.dataclass
class Conversion:
    """Each figure in volts, listed by decision: the side that fell after it ("p" or "n"), the change of the
    plate that stayed from the reset before the decision to the reset after it, that plate's largest departure
    from its level at the later reset, and each plate's change from its reset to the rising RDY."""
    code: int
    falls: list
    stay_changes: list
    stay_peaks: list
    kicks_p: list
    kicks_n: list


def _in_order(edges):
    """Edges (name, time in s) that must follow each other."""
    for (early, early_s), (late, late_s) in zip(edges, edges[1:]):
        if not early_s < late_s:
            raise KickbackError(f"{late} at {late_s * 1e9:.3f} ns does not follow {early} at {early_s * 1e9:.3f} ns")


def fallen_side(dp_v, dn_v, vdd_v, decision):
    """The side whose bit went high after a decision; both or neither, or a level between the rails, fails."""
    levels = {}
    for side, level in (("p", dp_v), ("n", dn_v)):
        level = _finite(level, f"D{side.upper()} after decision {decision}")
        if 0.2 * vdd_v < level < 0.8 * vdd_v:
            raise KickbackError(f"D{side.upper()} after decision {decision} sits at {level:.3f} V, between the rails")
        levels[side] = level >= 0.8 * vdd_v
    if levels["p"] == levels["n"]:
        raise KickbackError(f"after decision {decision} DP is {int(levels['p'])} and DN is {int(levels['n'])}; "
                            "exactly one side must fall")
    return "p" if levels["p"] else "n"


def read_conversion(values, vdd_v, resolution_bits):
    """The conversion run's measures as a Conversion; a missing measure, an edge out of order, a side that did not
    fall alone or a reset reading outside the plate's own extremes fails."""
    decisions, switched = resolution_bits, resolution_bits - 1
    ckc = figures(values, [f"ckc{k}" for k in range(decisions)], "conversion")
    rdy = figures(values, [f"rdy{k}" for k in range(decisions)], "conversion")
    done = figures(values, ["done_s"], "conversion")[0]
    edges = [("the start", 0.0)]
    for k in range(decisions):
        edges += [(f"reset read {k}", ckc[k] - READ_BEFORE_NS * 1e-9), (f"rising CKC {k}", ckc[k]),
                  (f"rising RDY {k}", rdy[k])]
    _in_order(edges + [("rising DONE", done)])

    reset = {side: figures(values, [f"{side}_reset{k}" for k in range(decisions)], "conversion")
             for side in ("p", "n")}
    decide = {side: figures(values, [f"{side}_decide{k}" for k in range(decisions)], "conversion")
              for side in ("p", "n")}
    falls, changes, peaks = [], [], []
    for k in range(switched):
        dp, dn = figures(values, [f"dp_after{k}", f"dn_after{k}"], "conversion")
        side = fallen_side(dp, dn, vdd_v, k)
        stay = "n" if side == "p" else "p"
        high, low = figures(values, [f"{stay}_high{k}", f"{stay}_low{k}"], "conversion")
        settled = reset[stay][k + 1]
        if not low <= settled <= high:
            raise KickbackError(f"decision {k}: the plate that stayed reads {settled:.6f} V at the reset, outside "
                                f"its extremes {low:.6f} to {high:.6f} V")
        falls.append(side)
        changes.append(settled - reset[stay][k])
        peaks.append(max(high - settled, low - settled, key=abs))
    levels = figures(values, [f"dout{bit}" for bit in range(resolution_bits - 1, -1, -1)], "conversion")
    try:
        code = convert.code_from_bits(levels, vdd_v, resolution_bits)
    except convert.ConvertError as error:
        raise KickbackError(str(error)) from None
    kicks = {side: [decide[side][k] - reset[side][k] for k in range(decisions)] for side in ("p", "n")}
    return Conversion(code, falls, changes, peaks, kicks["p"], kicks["n"])


def largest(values, name):
    """(index, value) of the largest magnitude, the earlier of two equal ones."""
    if not isinstance(values, (list, tuple)) or not values:
        raise KickbackError(f"no {name} to take the largest of")
    numbers = [_finite(value, f"{name} {index}") for index, value in enumerate(values)]
    index = max(range(len(numbers)), key=lambda item: (abs(numbers[item]), -item))
    return index, numbers[index]


# HAND FIGURES
def hand_ratio(measured, hand, name):
    """Bench figure over hand figure. A sign against the hand figure's gives a negative ratio, which agrees with
    nothing; a hand figure of zero gives none."""
    measured, hand = _finite(measured, name), _finite(hand, f"hand {name}")
    if hand == 0:
        raise KickbackError(f"the hand figure of {name} is zero")
    return measured / hand


def agrees(ratio, factor=HAND_FACTOR):
    ratio = _finite(ratio, "hand ratio")
    return 1 / factor <= ratio <= factor


def hand_ratios(fall):
    """The charge through the hold and the peak of the plate that stays, each over its hand figure."""
    return {"cs_charge_ratio": hand_ratio(fall.cs_charge_c, fall.cs_charge_hand_c, "charge through the hold"),
            "kickback_hand_ratio": hand_ratio(abs(fall.stay_peak_v), fall.stay_peak_hand_v,
                                              "peak of the plate that stays")}


def hold_hand_ratios(ratios):
    """Fails on the first ratio outside HAND_FACTOR either way."""
    if not ratios:
        raise KickbackError("no hand figure to compare")
    for name, ratio in ratios.items():
        if not agrees(ratio):
            raise KickbackError(f"{name} = {_finite(ratio, name):.4f} lies outside 1/{HAND_FACTOR} to {HAND_FACTOR}, "
                                "so the bench and its hand figure disagree")


def simpson(start, middle, end):
    """Mean of a capacitance over a swing from its values at the start, the middle and the end."""
    return (start + 4 * middle + end) / 6


@dataclasses.dataclass
class Fall:
    """The fall run in volts, farads, ohms and seconds."""
    step_v: float                   # the falling plate, settled minus before
    stay_peak_v: float              # the plate that stays, largest departure from its level before
    stay_after_v: float             # the plate that stays, settled minus before
    cs_charge_c: float              # charge through the hold, the integral of CS over the hold's resistance
    cs_charge_hand_c: float         # the step of the falling plate times the pair's mean coupling into CS
    cs_slope_v_s: float             # largest |dCS/dt|
    stay_peak_hand_v: float         # that slope through the other gate's coupling into the stay drivers
    coupling_fall_f: tuple          # at the start, the middle and the end of the fall
    coupling_stay_f: float
    hold_ohm: float
    stay_drivers_ohm: float
    cs_low_v: float


def read_fall(values):
    """The fall run's measures as a Fall; a missing or non-finite measure, a coupling or a resistance that is not
    positive, or a plate that did not fall fails."""
    along = [f"coupling_{FALL_SIDE}_ff", f"coupling_{FALL_SIDE}_middle_ff", f"coupling_{FALL_SIDE}_end_ff"]
    names = ["hold_ohm", "stay_drivers_ohm", "fall_before", "fall_after", "stay_before", "stay_after", "stay_high",
             "stay_low", "cs_area", "cs_slope_high", "cs_slope_low", "cs_low"]
    (hold, drivers, fall_before, fall_after, stay_before, stay_after, stay_high, stay_low, cs_area, slope_high,
     slope_low, cs_low) = figures(values, names, "fall")
    start, middle, end = (_positive(value, name) * 1e-15
                          for value, name in zip(figures(values, along, "fall"), along))
    stay_coupling = _positive(figures(values, [f"coupling_{STAY_SIDE}_ff"], "fall")[0],
                              f"coupling_{STAY_SIDE}_ff") * 1e-15
    hold, drivers = _positive(hold, "hold_ohm"), _positive(drivers, "stay_drivers_ohm")
    if not stay_low <= stay_before <= stay_high:
        raise KickbackError(f"the plate that stays reads {stay_before:.6f} V before the fall, outside its extremes "
                            f"{stay_low:.6f} to {stay_high:.6f} V")
    step = fall_after - fall_before
    if not step < 0:
        raise KickbackError(f"the falling plate moved by {step * 1e3:.3f} mV: it did not fall")
    slope = max(abs(slope_high), abs(slope_low))
    return Fall(step_v=step,
                stay_peak_v=max(stay_high - stay_before, stay_low - stay_before, key=abs),
                stay_after_v=stay_after - stay_before,
                cs_charge_c=cs_area / hold,
                cs_charge_hand_c=step * simpson(start, middle, end),
                cs_slope_v_s=slope,
                stay_peak_hand_v=drivers * stay_coupling * slope,
                coupling_fall_f=(start, middle, end), coupling_stay_f=stay_coupling,
                hold_ohm=hold, stay_drivers_ohm=drivers, cs_low_v=cs_low)
