import math
from types import SimpleNamespace

import pytest

from rovsar.checks import convert

VREF = 1.2
BITS = 10


# INPUTS
def test_parasitic_of_an_unattenuated_array_is_zero():
    assert convert.parasitic_units(1.0, BITS) == 0.0
    assert convert.parasitic_units(0.5, BITS) == pytest.approx(512.0)


@pytest.mark.parametrize("attenuation", [0.0, -0.2, 1.0001, float("nan"), "garbled", None])
def test_attenuation_outside_its_range_fails(attenuation):
    with pytest.raises(convert.ConvertError):
        convert.parasitic_units(attenuation, BITS)


@pytest.mark.parametrize("attenuation", [1.0, 0.93])
def test_end_inputs_land_in_their_codes(attenuation):
    inputs = convert.end_inputs(VREF, attenuation, BITS)
    assert {name: convert.expected_code(v, VREF, attenuation, BITS) for name, v in inputs.items()} == \
        {"end_16": 16, "end_1007": 1007}


@pytest.mark.parametrize("attenuation", [1.0, 0.93])
def test_straddle_inputs_fall_on_both_sides_of_each_carry(attenuation):
    inputs = convert.straddle_inputs(VREF, {256: attenuation, 512: attenuation, 768: attenuation}, BITS)
    codes = {name: convert.expected_code(v, VREF, attenuation, BITS) for name, v in inputs.items()}
    assert codes == {"below_256": 255, "above_256": 256, "below_512": 511, "above_512": 512,
                     "below_768": 767, "above_768": 768}


def test_each_carry_takes_its_own_attenuation():
    inputs = convert.straddle_inputs(VREF, {256: 1.0, 512: 1.0, 768: 0.9}, BITS)
    plain = convert.straddle_inputs(VREF, {256: 1.0, 512: 1.0, 768: 1.0}, BITS)
    assert inputs["above_768"] == pytest.approx(0.9 * plain["above_768"], rel=1e-3)
    assert inputs["above_256"] == plain["above_256"]


@pytest.mark.parametrize("attenuation", [1.0, 0.93])
def test_probe_inputs_sit_on_the_transitions(attenuation):
    inputs = convert.probe_inputs(VREF, attenuation, BITS)
    lsb = convert.lsb_v(VREF, attenuation, BITS)
    for code in (256, 512, 768):
        assert convert.expected_code(inputs[f"at_{code}"] - 0.01 * lsb, VREF, attenuation, BITS) == code - 1
        assert convert.expected_code(inputs[f"at_{code}"] + 0.01 * lsb, VREF, attenuation, BITS) == code


# READING A RUN
def test_code_from_levels():
    assert convert.code_from_bits([1.2] * BITS, 1.2, BITS) == 1023
    assert convert.code_from_bits([0.0] * BITS, 1.2, BITS) == 0
    assert convert.code_from_bits([1.2] + [0.0] * 9, 1.2, BITS) == 512
    assert convert.code_from_bits([0.0] * 9 + [1.2], 1.2, BITS) == 1


@pytest.mark.parametrize("level", [0.2 * 1.2 + 0.001, 0.8 * 1.2 - 0.001])
def test_level_just_inside_the_middle_band_fails(level):
    with pytest.raises(convert.ConvertError, match="neither low nor high"):
        convert.code_from_bits([level] + [0.0] * 9, 1.2, BITS)


@pytest.mark.parametrize("level, code", [(0.2 * 1.2 - 0.001, 0), (0.8 * 1.2 + 0.001, 512)])
def test_level_just_outside_the_middle_band_reads(level, code):
    assert convert.code_from_bits([level] + [0.0] * 9, 1.2, BITS) == code


@pytest.mark.parametrize("levels", [[0.0] * 9, [0.0] * 11, [0.0] * 9 + [float("nan")], [0.0] * 9 + ["x"]])
def test_missing_or_garbled_levels_fail(levels):
    with pytest.raises(convert.ConvertError):
        convert.code_from_bits(levels, 1.2, BITS)


def test_attenuation_from_the_msb_step_both_ways():
    assert convert.measured_attenuation(0.30, 0.30 - 0.54, True, VREF) == pytest.approx(0.9)
    assert convert.measured_attenuation(-0.30, -0.30 + 0.54, False, VREF) == pytest.approx(0.9)


@pytest.mark.parametrize("msb_high", [True, False])
def test_msb_step_of_the_wrong_sense_fails(msb_high):
    step = 0.54 if msb_high else -0.54
    with pytest.raises(convert.ConvertError, match="wrong one"):
        convert.measured_attenuation(0.0, step, msb_high, VREF)


def test_garbled_difference_fails():
    with pytest.raises(convert.ConvertError):
        convert.measured_attenuation("nan", 0.1, False, VREF)


def test_expected_code_against_a_hand_sum():
    # 100 LSB above mid-scale of an unattenuated array: code 612
    lsb = 2 * VREF / 1024
    assert convert.expected_code(100.5 * lsb, VREF, 1.0, BITS) == 612
    assert convert.expected_code(-511.5 * lsb, VREF, 1.0, BITS) == 0


def test_code_error_picks_the_largest_in_both_orders():
    assert convert.code_error_lsb({"a": 5, "b": 9}, {"a": 5, "b": 7}) == 2
    assert convert.code_error_lsb({"a": 9, "b": 5}, {"a": 7, "b": 5}) == 2
    assert convert.code_error_lsb({"a": 4, "b": 5}, {"a": 5, "b": 5}) == 1


@pytest.mark.parametrize("codes, expected", [({}, {}), ({"a": 1}, {"b": 1}), ({"a": 1}, {"a": 1, "b": 2})])
def test_code_error_of_unmatched_runs_fails(codes, expected):
    with pytest.raises(convert.ConvertError):
        convert.code_error_lsb(codes, expected)


def test_error_pct():
    assert convert.error_pct(1.02, 1.0, "x") == pytest.approx(2.0)
    assert convert.error_pct(-0.98, -1.0, "x") == pytest.approx(2.0)
    with pytest.raises(convert.ConvertError):
        convert.error_pct(1.0, 0.0, "x")
    with pytest.raises(convert.ConvertError):
        convert.error_pct(None, 1.0, "x")


# HAND FIGURES
class Mim:
    def capacitance_ff(self, w_um, l_um, factor):
        return factor * 2.0 * w_um * l_um

    def corner_factor(self, passives):
        return {"typ": 1.0, "wcs": 1.1}[passives]


SPEC = SimpleNamespace(cdac_extracted=SimpleNamespace(top_wiring_ff=100.0, top_ground_ff=50.0))
TT = SimpleNamespace(name="tt", passives="typ")


def record(top_ff=1024 * 1.0 + 150.0 + 4.0):
    return {"cdac": {"unit": {"w_um": 1.0, "l_um": 0.5}, "units_per_side": 1024},
            "bootstrap": {"top_plate_ff": {"tt": top_ff}}}


def test_hand_attenuation_takes_the_junction_and_the_gate():
    # array 1024 fF, junction 4 fF, gate 20 fF
    assert convert.hand_attenuation(record(), SPEC, Mim(), TT, 20.0) == pytest.approx(1024 / 1048)


def test_hand_attenuation_without_a_figure_fails():
    broken = record()
    del broken["bootstrap"]["top_plate_ff"]["tt"]
    with pytest.raises(convert.ConvertError, match="lacks"):
        convert.hand_attenuation(broken, SPEC, Mim(), TT, 20.0)


@pytest.mark.parametrize("top_ff, gate_ff", [(1024 + 150.0 - 1.0, 20.0), (1024 + 150.0 + 4.0, 0.0),
                                             (1024 + 150.0 + 4.0, "nan")])
def test_hand_attenuation_with_a_load_below_zero_fails(top_ff, gate_ff):
    with pytest.raises(convert.ConvertError):
        convert.hand_attenuation(record(top_ff=top_ff), SPEC, Mim(), TT, gate_ff)


def test_gate_deck_reads_the_pair_in_reset():
    text = convert.gate_deck("h.spice", "n.spice", 1.2, "@n.x1.xmina.nsg13_lv_pmos[cgg]")
    assert "VCK CKC 0 0" in text and "VP INP 0 0.6" in text and "VN INN 0 0.6" in text
    assert "let gate_ff = abs(@n.x1.xmina.nsg13_lv_pmos[cgg]) * 1e15" in text


def test_run_length():
    assert convert.stop_ns(300, 250, [1.0] * 9, 20, 3.0, BITS) == pytest.approx(300 + 250 + 9 + 20 + 60 + 50)
    with pytest.raises(convert.ConvertError, match="settling waits"):
        convert.stop_ns(300, 250, [1.0] * 8, 20, 3.0, BITS)
    with pytest.raises(convert.ConvertError):
        convert.stop_ns(math.nan, 250, [1.0] * 9, 20, 3.0, BITS)



def test_stop_from_the_sizing_record():
    record = {"bootstrap": {"wake": {"t_wake_ns": 300}, "timing": {"t_track_ns": 250}},
              "comparator": {"delay_worst_ns": {"tt": 3.0}}}
    spec = SimpleNamespace(resolution_bits=BITS, logic=SimpleNamespace(t_setup_ns=20))
    assert convert.record_stop_ns(record, spec, "tt", [1.0] * 9) == convert.stop_ns(300, 250, [1.0] * 9, 20, 3.0,
                                                                                      BITS)
    with pytest.raises(convert.ConvertError, match="ff_hot"):
        convert.record_stop_ns(record, spec, "ff_hot", [1.0] * 9)
    record["bootstrap"]["wake"]["t_wake_ns"] = "garbled"
    with pytest.raises(convert.ConvertError):
        convert.record_stop_ns(record, spec, "tt", [1.0] * 9)

def test_deck_reads_every_dout_bit_at_done():
    text = convert.deck("h.spice", "n.spice", "b.spice", 1.2, 0.1, 900.0, BITS)
    for bit in range(BITS):
        assert f"meas tran dout{bit} find v(DOUT{bit}) at=$&done_s" in text
    assert 'sar_logic_bridge vdd=1.2 library="./sar_logic.so"' in text and "tran 0.05n 900.0n" in text
    assert "VINP VINP 0 0.650000000" in text and "VINN VINN 0 0.550000000" in text


# SIGNOFF'S SUMMARY
def test_summary_line_is_read():
    text = "Not a sign-off.\nconvert tt: code_end_16=16, attenuation_mid=0.97371\nother tt: x=1\n"
    assert convert.signoff_figures(text, "convert", "tt") == {"code_end_16": 16.0, "attenuation_mid": 0.97371}


@pytest.mark.parametrize("text", ["", "convert ff_hot: a=1\n", "convert tt: a=1\nconvert tt: a=2\n",
                                  "convert tt: a=\n", "convert tt: a=x\n", "convert tt: a\n", "convert tt: a=nan\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(convert.ConvertError):
        convert.signoff_figures(text, "convert", "tt")
