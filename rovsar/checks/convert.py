import numpy as np

from rovsar.checks import bench
from rovsar.model import sar

END_CODES = (16, 1007)              # near both ends, mid-code
TRANSITIONS = (256, 512, 768)       # major carries, approached from below and above
STRADDLE_LSB = 0.25                 # distance of each input from its transition
SETTLE_PAD_NS = 50.0                # after the predicted DONE, before the run ends


class ConvertError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, ConvertError)


# INPUTS
def units(resolution_bits):
    return 2 ** (resolution_bits - 1)


def parasitic_units(attenuation, resolution_bits):
    """Top-plate parasitic, in units, that gives this attenuation of a bottom-plate step."""
    attenuation = _finite(attenuation, "attenuation")
    if not 0 < attenuation <= 1:
        raise ConvertError(f"attenuation {attenuation} is outside (0, 1]")
    return units(resolution_bits) * (1 / attenuation - 1)


def lsb_v(vref_v, attenuation, resolution_bits):
    return 2 * vref_v * _finite(attenuation, "attenuation") / 2**resolution_bits


def end_inputs(vref_v, attenuation, resolution_bits):
    """Differential inputs in the middle of the codes near both ends."""
    lsb = lsb_v(vref_v, attenuation, resolution_bits)
    return {f"end_{code}": (code + 0.5 - 2 ** (resolution_bits - 1)) * lsb for code in END_CODES}


def transition_inputs(vref_v, attenuation, resolution_bits, code, offsets_lsb):
    """Differential inputs at offsets_lsb from the loop's transition into code."""
    weights = np.ones(units(resolution_bits))
    parasitic = parasitic_units(attenuation, resolution_bits)
    edges = sar.transitions(weights, weights, vref_v, resolution_bits, parasitic, parasitic)
    lsb = lsb_v(vref_v, attenuation, resolution_bits)
    return [float(edges[code - 1]) + offset * lsb for offset in offsets_lsb]


def probe_inputs(vref_v, attenuation, resolution_bits):
    """One input on each major-carry transition, to measure the attenuation there."""
    return {f"at_{code}": transition_inputs(vref_v, attenuation, resolution_bits, code, [0.0])[0]
            for code in TRANSITIONS}


def straddle_inputs(vref_v, attenuations, resolution_bits):
    """A quarter LSB below and above each major-carry transition, each at its own attenuation."""
    inputs = {}
    for code in TRANSITIONS:
        below, above = transition_inputs(vref_v, attenuations[code], resolution_bits, code,
                                         [-STRADDLE_LSB, STRADDLE_LSB])
        inputs[f"below_{code}"], inputs[f"above_{code}"] = below, above
    return inputs


# READING A RUN
def code_from_bits(levels_v, vdd_v, resolution_bits):
    """DOUT levels, most significant first, read at the rising DONE; a level between the rails is an error."""
    if len(levels_v) != resolution_bits:
        raise ConvertError(f"expected {resolution_bits} DOUT levels, got {len(levels_v)}")
    code = 0
    for index, level in enumerate(levels_v):
        level = _finite(level, f"DOUT{resolution_bits - 1 - index}")
        if 0.2 * vdd_v < level < 0.8 * vdd_v:
            raise ConvertError(f"DOUT{resolution_bits - 1 - index} at {level:.3f} V is neither low nor high")
        code = 2 * code + (level >= 0.8 * vdd_v)
    return code


def measured_attenuation(first_v, second_v, msb_high, vref_v):
    """Attenuation from the top-plate difference before the first and the second decision.

    The MSB of either side is half the array, so the difference moves by VREF attenuation / 2, down when
    the first decision was high (DP8 switched) and up when it was low.
    """
    step = _finite(second_v, "second difference") - _finite(first_v, "first difference")
    if (step < 0) != bool(msb_high):
        raise ConvertError(f"the difference moved by {step * 1e3:.2f} mV after a first decision of "
                           f"{int(bool(msb_high))}: the switched side is the wrong one")
    return 2 * abs(step) / vref_v


def expected_code(vdiff_v, vref_v, attenuation, resolution_bits):
    weights = np.ones(units(resolution_bits))
    parasitic = parasitic_units(attenuation, resolution_bits)
    return int(sar.convert(np.array([_finite(vdiff_v, "input")]), weights, weights, vref_v, resolution_bits,
                           parasitic, parasitic)[0])


def code_error_lsb(codes, expected):
    if set(codes) != set(expected) or not codes:
        raise ConvertError(f"codes {sorted(codes)} and expected codes {sorted(expected)} name different inputs")
    return max(abs(int(codes[name]) - int(expected[name])) for name in codes)


def error_pct(measured, predicted, name):
    measured, predicted = _finite(measured, name), _finite(predicted, f"predicted {name}")
    if predicted == 0:
        raise ConvertError(f"predicted {name} is zero")
    return 100 * abs(measured - predicted) / abs(predicted)


# HAND FIGURES
def hand_attenuation(record, spec, cmim, corner, gate_ff):
    """Array over array plus the schematic's top-plate load in reset, the switch's junction and gate_ff.

    The bottom plates switch while the comparator is in reset, so gate_ff is the pair's gate with the tail
    off. The bootstrap record's top plate holds the array, the extracted wiring of the spec and the junction,
    so the junction is what is left of it; the schematic has no wiring.
    """
    try:
        unit = record["cdac"]["unit"]
        count = int(record["cdac"]["units_per_side"])
        top_ff = float(record["bootstrap"]["top_plate_ff"][corner.name])
        array_ff = count * cmim.capacitance_ff(unit["w_um"], unit["l_um"], cmim.corner_factor(corner.passives))
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ConvertError(f"the sizing record lacks a top-plate figure at {corner.name}: {error!r}") from None
    gate_ff = _finite(gate_ff, "gate capacitance")
    junction_ff = top_ff - array_ff - spec.cdac_extracted.top_wiring_ff - spec.cdac_extracted.top_ground_ff
    if not (junction_ff >= 0 and gate_ff > 0):
        raise ConvertError(f"{corner.name}: junction {junction_ff:.2f} fF and gate {gate_ff:.2f} fF must be "
                           "positive")
    return array_ff / (array_ff + junction_ff + gate_ff)


def stop_ns(t_wake_ns, t_track_ns, t_settle_ns, t_setup_ns, decision_ns, resolution_bits):
    """End of a run from wake: wake, track, ten decisions at twice the predicted delay, nine waits, setup."""
    total = sum(_finite(value, name) for value, name in ((t_wake_ns, "t_wake"), (t_track_ns, "t_track"),
                                                         (t_setup_ns, "t_setup")))
    total += resolution_bits * 2 * _finite(decision_ns, "decision delay")
    if len(t_settle_ns) != resolution_bits - 1:
        raise ConvertError(f"expected {resolution_bits - 1} settling waits, got {len(t_settle_ns)}")
    total += sum(_finite(value, "t_settle") for value in t_settle_ns)
    return total + SETTLE_PAD_NS


def record_stop_ns(record, spec, corner_name, t_settle_ns):
    """stop_ns with the wake wait, the track and the corner's slowest decision of the sizing record."""
    def value(path):
        return bench.record_value(record, path, ConvertError)

    return stop_ns(value(("bootstrap", "wake", "t_wake_ns")), value(("bootstrap", "timing", "t_track_ns")),
                   t_settle_ns, spec.logic.t_setup_ns, value(("comparator", "delay_worst_ns", corner_name)),
                   spec.resolution_bits)


# DECKS
def gate_deck(header, netlist, vdd_v, vector):
    """The comparator alone in reset with both inputs at VREF/2: the pair's gate capacitance."""
    return "".join([
        "* convert: the comparator's input pair in reset\n",
        f".include {header}\n", f".include {netlist}\n",
        f"VDD VDDS 0 {vdd_v}\n", "VCK CKC 0 0\n",
        f"VP INP 0 {vdd_v / 2}\n", f"VN INN 0 {vdd_v / 2}\n",
        "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
        ".control\n", "op\n", f"let gate_ff = abs({vector}) * 1e15\n", "print gate_ff\n", ".endc\n", ".end\n"])


def deck(header, netlist, bridge, vdd_v, vdiff_v, stop, resolution_bits):
    """One conversion from wake: EN and CLK rise together, DOUT is read at the rising DONE."""
    lines = [
        "* convert: sar10 schematic and the d_cosim logic, one DC input\n",
        f".include {header}\n", f".include {netlist}\n", f".include {bridge}\n",
        "\n* SOURCES\n",
        f"VDDA VDDA 0 {vdd_v}\n", f"VREF VREF 0 {vdd_v}\n",
        f"VINP VINP 0 {vdd_v / 2 + vdiff_v / 2:.9f}\n", f"VINN VINN 0 {vdd_v / 2 - vdiff_v / 2:.9f}\n",
        f"VEN EN 0 PWL(0 0 5n 0 5.1n {vdd_v})\n", f"VCLK CLK 0 PWL(0 0 5n 0 5.1n {vdd_v})\n",
        "\n* DUT\n",
        *bench.macro_lines(resolution_bits, vdd_v, with_logic=True),
        "\n* CONTROL\n",
        ".control\n",
        f"tran 0.05n {stop:.1f}n\n",
        f"meas tran done_s when v(DONE)={vdd_v / 2} rise=1\n",
        f"meas tran first_s when v(CKC)={vdd_v / 2} rise=1\n",
        f"meas tran second_s when v(CKC)={vdd_v / 2} rise=2\n",
        "let first_at = first_s - 50p\n", "let second_at = second_s - 50p\n",
        "meas tran first_p find v(xdut.topp) at=$&first_at\n",
        "meas tran first_n find v(xdut.topn) at=$&first_at\n",
        "meas tran second_p find v(xdut.topp) at=$&second_at\n",
        "meas tran second_n find v(xdut.topn) at=$&second_at\n",
    ]
    lines += [f"meas tran dout{bit} find v(DOUT{bit}) at=$&done_s\n" for bit in range(resolution_bits - 1, -1, -1)]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


# SIGNOFF'S SUMMARY
def signoff_figures(text, bench, corner):
    """The figures of one bench at one corner from the summary line that `signoff sim` prints."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ConvertError(f"expected one line starting {prefix!r} in signoff's output, found {len(lines)}")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not name:
            raise ConvertError(f"unparsed figure {item.strip()!r} of {bench} at {corner}")
        figures[name] = _finite(value, name)
    return figures
