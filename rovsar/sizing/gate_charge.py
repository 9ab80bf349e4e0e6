import math

import numpy as np

from rovsar import kit
from rovsar.sizing.runs import read_columns

WAVE = "charge.txt"
STEPS = 1000                # time steps over the ramp
POINTS_MIN = 10             # of a charge curve, and of its part inside a swing
CYCLES = 31                 # input cycles in the record, odd and prime to its points
FLOOR = 1e-15               # of the fundamental, the rounding floor of the transform (-300 dBc)


class GateChargeError(ValueError):
    pass


# DECK
def charge_deck(corner, cell_netlist, vref_v, ramp_s=1e-6):
    """The comparator in reset while INP ramps from 0 to vref_v and INN sits at vref_v/2; the charge into
    INP against its voltage is written to WAVE."""
    step = ramp_s / STEPS
    return "".join([
        f"* comparator gate charge in track, {corner.name}\n",
        "\n* INCLUDE\n", kit.corner_header(corner),
        "\n* PARAMETERS\n",
        f".param vref={vref_v:g}            $ top of the ramp\n",
        f".param ramp={ramp_s:g}            $ slow against every node of the cell\n",
        "\n* SOURCES\n",
        f"VDD VDDS 0 {corner.vdda_v}\n",
        "VCK CKC 0 0                    $ reset holds the cell's nodes\n",
        "VN INN 0 {vref/2}\n",
        "VP INP 0 PWL(0 0 {ramp} {vref})\n",
        "\n* DUT\n", cell_netlist,
        "X1 INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
        "\n* CONTROL\n",
        ".control\n",
        f"tran {step:.6e} {ramp_s:.6e} 0 {step:.6e}\n",
        "let volts = v(INP)\n",
        # the source's current is counted into its positive node, so the charge into the gate is its negative
        "let charge = -integ(i(VP))\n",
        "setscale volts\n",
        "set wr_singlescale\n",
        f"wrdata {WAVE} charge\n",
        ".endc\n.end\n",
    ])


def read_charge(path):
    """Voltage and charge of a charge run, as numpy arrays."""
    return read_columns(path, ("voltage", "charge"), "gate charge curve", GateChargeError)


# CHECKS
def _curve(volts, charge_c):
    try:
        volts = np.asarray(volts, dtype=float)
        charge = np.asarray(charge_c, dtype=float)
    except (TypeError, ValueError):
        raise GateChargeError("the charge curve holds a value that is not a number") from None
    if volts.ndim != 1 or volts.shape != charge.shape:
        raise GateChargeError(f"{volts.shape} voltages against {charge.shape} charges")
    if len(volts) < POINTS_MIN:
        raise GateChargeError(f"{len(volts)} points; a charge curve needs {POINTS_MIN}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(charge))):
        raise GateChargeError("the charge curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise GateChargeError("the voltages of a charge curve must rise")
    return volts, charge


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise GateChargeError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise GateChargeError(f"{what} {value} is not a positive number")
    return value


def _swing(volts, common_mode_v, amplitude_v):
    amplitude = _positive(amplitude_v, "amplitude")
    try:
        mode = float(common_mode_v)
    except (TypeError, ValueError):
        mode = math.nan
    if not math.isfinite(mode):
        raise GateChargeError(f"common mode {common_mode_v!r} is not a finite number")
    low, high = mode - amplitude / 2, mode + amplitude / 2
    if not (volts[0] <= low and high <= volts[-1]):
        raise GateChargeError(f"the swing {low:.3f} to {high:.3f} V leaves the curve's "
                              f"{volts[0]:.3f} to {volts[-1]:.3f} V")
    return mode, amplitude


def _third_bin(points, cycles):
    whole = all(isinstance(value, (int, np.integer)) and not isinstance(value, bool) for value in (points, cycles))
    if not whole or points < 8 or not 0 < cycles < points / 2:
        raise GateChargeError(f"{cycles} cycles in {points} points is not a record")
    if cycles % 2 == 0 or math.gcd(cycles, points) != 1:
        raise GateChargeError(f"{cycles} cycles must be odd and prime to {points} points")
    folded = 3 * cycles % points
    return min(folded, points - folded)


# THIRD HARMONIC
def third_harmonic_dbc(volts, charge_c, plate_f, common_mode_v, amplitude_v, points=64, cycles=CYCLES):
    """Third harmonic of the sampled charge difference (C VP + Q(VP)) - (C VN + Q(VN)) against its fundamental.

    The sides swing as common_mode_v +- amplitude_v/2 sin, so amplitude_v is the peak differential input at
    the top plates. Full scale there is VREF times the array's attenuation, the span of the codes in
    rovsar.model.sar.convert. plate_f is one top plate without the gate.
    """
    volts, charge = _curve(volts, charge_c)
    plate_f = _positive(plate_f, "plate capacitance")
    mode, amplitude = _swing(volts, common_mode_v, amplitude_v)
    third = _third_bin(points, cycles)

    swing = amplitude / 2 * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    plus, minus = mode + swing, mode - swing
    sampled = plate_f * (plus - minus) + np.interp(plus, volts, charge) - np.interp(minus, volts, charge)
    spectrum = np.abs(np.fft.rfft(sampled))
    return float(20 * np.log10(max(spectrum[third], FLOOR * spectrum[cycles]) / spectrum[cycles]))


def cubic_hd3_dbc(volts, charge_c, plate_f, common_mode_v, amplitude_v):
    """Hand figure from q1 x + q2 x^2 + q3 x^3, fitted to the curve over the swing with x = V - common_mode_v.

    The difference is (C + q1) a sin + q3 a^3/4 sin^3, and sin^3 = (3 sin - sin 3wt)/4, so the third
    harmonic is q3 a^3/16 against a fundamental of (C + q1) a + 3 q3 a^3/16. The even term cancels.
    """
    volts, charge = _curve(volts, charge_c)
    plate_f = _positive(plate_f, "plate capacitance")
    mode, amplitude = _swing(volts, common_mode_v, amplitude_v)
    inside = (volts >= mode - amplitude / 2) & (volts <= mode + amplitude / 2)
    if inside.sum() < POINTS_MIN:
        raise GateChargeError(f"{inside.sum()} points inside the swing; a fit needs {POINTS_MIN}")

    q3, _, q1, _ = np.polyfit(volts[inside] - mode, charge[inside], 3)
    third = abs(q3) * amplitude**3 / 16
    fundamental = abs((plate_f + q1) * amplitude + 3 * q3 * amplitude**3 / 16)
    return float(20 * np.log10(max(third, FLOOR * fundamental) / fundamental))
