import numpy as np
import pytest

from rovsar import sim
from rovsar.checks import comparator as checks
from rovsar.sizing import gate_charge
from rovsar.sizing.gate_charge import GateChargeError, cubic_hd3_dbc, third_harmonic_dbc
from rovsar.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "specs" / "sar10.toml")
TYPICAL = next(corner for corner in SPEC.corners if corner.name == "tt")
PLATE_F = 1310e-15              # one top plate without the gate, tt
ATTENUATION = 0.875             # array share of the top plate at tt, with the pair's gate
MODE_V = 0.6
AMPLITUDE_V = 0.9 * SPEC.supply.vref_v * ATTENUATION      # 0.9 of full scale, peak differential
HAND_TOLERANCE_DB = 1.0             # a factor of 2 in the cubic term is 6 dB
LINEAR_FLOOR_DBC = -200.0
RISE = 0.8                      # largest ratio of the gate capacitance at 0.1 V to that at 1.1 V
Q1, Q2, Q3 = 34e-15, 1.5e-15, 40e-15                    # C/V, C/V^2, C/V^3; about -56 dBc
VOLTS = np.linspace(0.0, SPEC.supply.vref_v, 1201)


def _cubic(q1=Q1, q2=Q2, q3=Q3):
    x = VOLTS - MODE_V
    return q1 * x + q2 * x**2 + q3 * x**3


# SYNTHETIC CURVES
def test_linear_charge_gives_no_third_harmonic():
    assert third_harmonic_dbc(VOLTS, Q1 * VOLTS, PLATE_F, MODE_V, AMPLITUDE_V) < LINEAR_FLOOR_DBC
    assert cubic_hd3_dbc(VOLTS, Q1 * VOLTS, PLATE_F, MODE_V, AMPLITUDE_V) < LINEAR_FLOOR_DBC


def test_cubic_charge_gives_the_hand_figure():
    third = Q3 * AMPLITUDE_V**3 / 16
    hand = 20 * np.log10(third / ((PLATE_F + Q1) * AMPLITUDE_V + 3 * third))
    assert cubic_hd3_dbc(VOLTS, _cubic(), PLATE_F, MODE_V, AMPLITUDE_V) == pytest.approx(hand, abs=1e-6)
    predicted = third_harmonic_dbc(VOLTS, _cubic(), PLATE_F, MODE_V, AMPLITUDE_V)
    assert predicted == pytest.approx(hand, abs=HAND_TOLERANCE_DB)


def test_even_term_cancels():
    plain = third_harmonic_dbc(VOLTS, _cubic(q2=0.0), PLATE_F, MODE_V, AMPLITUDE_V)
    steep = third_harmonic_dbc(VOLTS, _cubic(q2=20 * Q2), PLATE_F, MODE_V, AMPLITUDE_V)
    assert steep == pytest.approx(plain, abs=1e-3)


def test_a_doubled_cubic_term_breaks_the_tolerance():
    predicted = third_harmonic_dbc(VOLTS, _cubic(), PLATE_F, MODE_V, AMPLITUDE_V)
    doubled = cubic_hd3_dbc(VOLTS, _cubic(q3=2 * Q3), PLATE_F, MODE_V, AMPLITUDE_V)
    assert doubled - predicted == pytest.approx(6.0, abs=0.1)
    assert abs(doubled - predicted) > HAND_TOLERANCE_DB


# GARBLED INPUTS
CHARGE = _cubic()
GARBLED = {
    "lengths differ": (VOLTS[:-1], CHARGE, PLATE_F, MODE_V, AMPLITUDE_V),
    "too few points": (VOLTS[:9], CHARGE[:9], PLATE_F, MODE_V, AMPLITUDE_V),
    "voltage falls": (VOLTS[::-1], CHARGE, PLATE_F, MODE_V, AMPLITUDE_V),
    "voltage repeats": (np.where(VOLTS == VOLTS[5], VOLTS[4], VOLTS), CHARGE, PLATE_F, MODE_V, AMPLITUDE_V),
    "charge not finite": (VOLTS, np.where(VOLTS == VOLTS[7], np.nan, CHARGE), PLATE_F, MODE_V, AMPLITUDE_V),
    "voltage not finite": (np.append(VOLTS[:-1], np.inf), CHARGE, PLATE_F, MODE_V, AMPLITUDE_V),
    "not a number": (VOLTS, ["garbled"] * len(VOLTS), PLATE_F, MODE_V, AMPLITUDE_V),
    "swing above the curve": (VOLTS, CHARGE, PLATE_F, 1.0, AMPLITUDE_V),
    "swing wider than the curve": (VOLTS, CHARGE, PLATE_F, MODE_V, 1.3),
    "common mode not finite": (VOLTS, CHARGE, PLATE_F, np.nan, AMPLITUDE_V),
    "plate zero": (VOLTS, CHARGE, 0.0, MODE_V, AMPLITUDE_V),
    "plate negative": (VOLTS, CHARGE, -PLATE_F, MODE_V, AMPLITUDE_V),
    "amplitude zero": (VOLTS, CHARGE, PLATE_F, MODE_V, 0.0),
    "amplitude negative": (VOLTS, CHARGE, PLATE_F, MODE_V, -AMPLITUDE_V),
}


@pytest.mark.parametrize("function", [third_harmonic_dbc, cubic_hd3_dbc], ids=lambda function: function.__name__)
@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(function, case):
    with pytest.raises(GateChargeError):
        function(*GARBLED[case])


@pytest.mark.parametrize("points, cycles", [(65, 32), (63, 21), (64, 33), (4, 1), (64.0, 31)])
def test_a_record_that_is_not_coherent_fails(points, cycles):
    with pytest.raises(GateChargeError):
        third_harmonic_dbc(VOLTS, CHARGE, PLATE_F, MODE_V, AMPLITUDE_V, points, cycles)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(GateChargeError, match="no gate charge curve"):
        gate_charge.read_charge(tmp_path / gate_charge.WAVE)


# DECK
def test_deck_holds_the_cell_in_reset():
    deck = gate_charge.charge_deck(TYPICAL, ".subckt comparator\n.ends comparator\n", 1.2)
    assert deck.startswith("* comparator gate charge")
    assert "mos_tt" in deck and ".subckt comparator" in deck
    for line in ("VCK CKC 0 0", f"VDD VDDS 0 {TYPICAL.vdda_v}", "VN INN 0 {vref/2}",
                 "VP INP 0 PWL(0 0 {ramp} {vref})", "let charge = -integ(i(VP))"):
        assert line in deck


# NGSPICE
@pytest.fixture(scope="module")
def curve(built, tmp_path_factory):
    _, record = built
    folder = tmp_path_factory.mktemp("gate_charge")
    cell = checks.design(record["comparator"])
    sim.run(gate_charge.charge_deck(TYPICAL, cell.netlist(), TYPICAL.vdda_v), folder, "charge")
    volts, charge = gate_charge.read_charge(folder / gate_charge.WAVE)
    return volts, charge, record["comparator"]["gate_charge"][TYPICAL.name]


def test_gate_capacitance_rises_with_the_plate(curve):
    # the n-well and the common source sit at VSSA in reset, so the gate moves toward accumulation
    volts, charge, _ = curve
    assert volts[0] == pytest.approx(0.0, abs=1e-9) and volts[-1] == pytest.approx(TYPICAL.vdda_v)
    low, high = np.interp([0.1, 1.1], volts, np.gradient(charge, volts))
    assert 0 < low < RISE * high


def test_third_harmonic_of_the_pair(curve):
    volts, charge, recorded = curve
    plate_f, amplitude = recorded["plate_ff"] * 1e-15, recorded["amplitude_v"]
    predicted = third_harmonic_dbc(volts, charge, plate_f, TYPICAL.vdda_v / 2, amplitude)
    hand = cubic_hd3_dbc(volts, charge, plate_f, TYPICAL.vdda_v / 2, amplitude)
    assert predicted == pytest.approx(hand, abs=HAND_TOLERANCE_DB)
    assert predicted == pytest.approx(recorded["hd3_dbc"], abs=0.01)
