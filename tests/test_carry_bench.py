import math
import re
import tomllib
from pathlib import Path

import pytest

from rovsar.checks import carry, convert, startup

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "carry_tt.toml"
CONFIG = ROOT / "signoff" / "sar10.toml"
BITS = 10
VDD = 1.2


@pytest.fixture(scope="module")
def case():
    return tomllib.loads(CASE.read_text())


@pytest.fixture
def plan(case):
    return carry.Schedule(**case["schedule"])


def row_limit():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "check_carry_error_lsb"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "carry.carry_error_lsb" and rows[0]["corners"] == ["tt"] and rows[0]["reason"]
    return rows[0]["max"]


def carry_error(case, plan, parts=None):
    """The row's figure of the recorded runs, with parts in place of the recorded measures where given."""
    parts = parts or {name: dict(case[name]["values"]) for name in ("part_0", "part_1")}
    codes, expected = {}, {}
    for name, values in parts.items():
        names, inputs = case[name]["inputs"], case[name]["inputs_mv"]
        conversions = carry.read_run(values, len(names) + 1, plan, VDD, BITS, name)[1:]
        for item, vdiff_mv, conversion in zip(names, inputs, conversions):
            codes[item] = conversion.code
            ratio = carry.attenuation(conversion, VDD, BITS)
            expected[item] = convert.expected_code(vdiff_mv / 1e3, VDD, ratio, BITS)
    carry.straddles(expected)
    return convert.code_error_lsb(codes, expected), codes, expected


def set_code(values, index, code):
    for bit in range(BITS):
        values[f"dout{bit}_{index}"] = VDD if code >> bit & 1 else 0.0


def recorded(case, name):
    return dict(case[name]["values"])


# THE RECORDED RUNS
def test_recorded_runs(case, plan):
    error, codes, expected = carry_error(case, plan)
    assert error == 1
    assert (codes["t256_m0p50"], expected["t256_m0p50"]) == (256, 255)
    assert (codes["t768_p0p00"], expected["t768_p0p00"]) == (767, 768)
    assert len(codes) == 3 * len(carry.offsets_lsb())


# THE ROW'S FIGURE
def conversion_of(case, part, name):
    return case[part]["inputs"].index(name) + 1


@pytest.mark.parametrize("shift, passes", [(0, True), (1, True), (2, False)])
def test_carry_error_against_the_row(case, plan, shift, passes):
    # the loop gives 511 at t512_m1p00; a code below it keeps the MSB that the recorded step has
    values = recorded(case, "part_0")
    set_code(values, conversion_of(case, "part_0", "t512_m1p00"), 511 - shift)
    parts = {"part_0": values, "part_1": recorded(case, "part_1")}
    error, codes, expected = carry_error(case, plan, parts)
    assert abs(codes["t512_m1p00"] - expected["t512_m1p00"]) == shift
    assert error == max(shift, 1)
    assert (error <= row_limit()) is passes


@pytest.mark.parametrize("first, second", [("t512_p0p50", "t512_p0p75"), ("t512_p0p75", "t512_p0p50")])
def test_the_larger_of_two_codes_in_either_order(case, plan, first, second):
    # the loop gives 512 at both
    values = recorded(case, "part_1")
    set_code(values, conversion_of(case, "part_1", first), 512 + 2)
    set_code(values, conversion_of(case, "part_1", second), 512 + 3)
    error, _, _ = carry_error(case, plan, {"part_0": recorded(case, "part_0"), "part_1": values})
    assert error == 3


# READING
@pytest.mark.parametrize("name, value", [
    ("done_4", None), ("done_4", math.nan), ("done_4", "x"), ("dout3_4", None), ("dout3_4", math.nan),
    ("dout3_4", 0.6), ("dout3_4", "garbled"), ("sample_4", None), ("first_p_4", math.inf)])
def test_missing_or_garbled_reading_fails(case, plan, name, value):
    values = recorded(case, "part_0")
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(carry.CarryError):
        carry.read_run(values, len(case["part_0"]["inputs"]) + 1, plan, VDD, BITS, "part_0")


def test_done_before_the_last_decision_fails(case, plan):
    values = recorded(case, "part_0")
    values["done_4"] = values["ckc_second_4"] - 1e-9
    with pytest.raises(carry.CarryError, match="does not follow"):
        carry.read_run(values, len(case["part_0"]["inputs"]) + 1, plan, VDD, BITS, "part_0")


def test_done_after_the_next_input_step_fails(case, plan):
    values = recorded(case, "part_0")
    values["done_4"] = plan.step_ns(5)[0] * 1e-9 + 0.1e-9
    with pytest.raises(carry.CarryError, match="switch is closed"):
        carry.read_run(values, len(case["part_0"]["inputs"]) + 1, plan, VDD, BITS, "part_0")


def test_track_outside_its_period_fails(case, plan):
    values = recorded(case, "part_0")
    values["sample_4"] = values["sample_4"] + plan.period_ns * 1e-9
    with pytest.raises(carry.CarryError):
        carry.read_run(values, len(case["part_0"]["inputs"]) + 1, plan, VDD, BITS, "part_0")


# INPUT STEPS
def test_step_inside_the_open_switch_is_held():
    carry.held([(1, 350.0, 351.0)], [340.0, 700.0], [30.0, 352.0])


@pytest.mark.parametrize("start, end", [(339.0, 340.5), (351.0, 352.5), (353.0, 354.0), (345.0, 344.0)])
def test_step_while_the_switch_is_closed_or_before_done_is_refused(start, end):
    with pytest.raises(carry.CarryError, match="switch is closed"):
        carry.held([(1, start, end)], [340.0, 700.0], [30.0, 352.0])


def test_step_without_a_conversion_before_it_is_refused():
    with pytest.raises(carry.CarryError):
        carry.held([(0, 10.0, 11.0)], [340.0], [30.0])


def test_deck_refuses_a_period_shorter_than_the_conversion(plan):
    short = carry.Schedule(plan.period_ns, plan.first_clk_ns, plan.period_ns - carry.STEP_NS)
    with pytest.raises(carry.CarryError, match="switch is closed"):
        carry.deck("h.spice", "n.spice", "b.spice", VDD, [0.0, 0.01], short, BITS, "short")


def pwl(text, pin):
    body = re.search(rf"^{pin} {pin} 0 PWL\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(body[::2], body[1::2])]


def test_deck_holds_each_input_from_its_clk_to_its_done(plan):
    values = [-0.3, -0.3, 0.001, 0.2]
    text = carry.deck("h.spice", "n.spice", "b.spice", VDD, values, plan, BITS, "test")
    for pin, sign in (("VINP", 1), ("VINN", -1)):
        points = pwl(text, pin)
        for (early, before), (late, after) in zip(points, points[1:]):
            if before != after:
                index = next(k for k in range(1, len(values)) if plan.clk_ns(k - 1) < late <= plan.clk_ns(k))
                assert plan.done_ns(index - 1) < early and late < plan.clk_ns(index)
        for index, vdiff in enumerate(values):
            held_at = [value for at, value in points if at <= plan.done_ns(index)][-1]
            assert held_at == pytest.approx(VDD / 2 + sign * vdiff / 2, abs=1e-9)
    assert f"PULSE(0 1.2 {plan.first_clk_ns:.3f}n" in text and f"{plan.period_ns:.3f}n)" in text
    assert f"tran 0.1n {plan.clk_ns(len(values)):.3f}n 0 0.1n" in text
    assert 'library="./sar_logic.so"' in text
    assert "meas tran done_3 when v(DONE)=0.6 rise=4" in text
    assert "meas tran ckc_first_3 when v(CKC)=0.6 rise=31" in text
    assert "meas tran dout9_3 find v(DOUT9) at=$&done_3" in text


# SCHEDULE
def timing(wake_ns=29.0):
    delays = {"T_WAKE_NS": wake_ns, "T_TRACK_NS": 250.0, "T_HOLD_NS": 1.2, "T_SETUP_NS": 20.0}
    delays.update({f"T_SETTLE_BIT{bit}_NS": 1.0 for bit in range(BITS - 1)})
    return delays


def record(slow_ns=7.0):
    return {"comparator": {"decisions": {"tt": [{"delay_ns": 2.0}] * BITS,
                                         "ss_cold": [{"delay_ns": slow_ns}] + [{"delay_ns": 3.0}] * (BITS - 1)}}}


def test_conversion_time_of_the_slowest_corner():
    # track, hold gap, nine waits, setup, and ten decisions with the bridges of startup.hand_ns
    bridges = startup.INPUT_DELAY_NS + BITS * (startup.OUTPUT_DELAY_NS + startup.INPUT_DELAY_NS) \
        + startup.OUTPUT_DELAY_NS
    fast = 250.0 + 1.2 + 9.0 + 20.0 + 10 * 2.0 + bridges
    slow = 250.0 + 1.2 + 9.0 + 20.0 + 7.0 + 9 * 3.0 + bridges
    assert carry.conversion_ns(timing(), record(), ["tt"], BITS) == pytest.approx(fast)
    assert carry.conversion_ns(timing(), record(), ["tt", "ss_cold"], BITS) == pytest.approx(slow)
    plan = carry.schedule(timing(), slow)
    assert plan.period_ns == math.ceil(slow + carry.DONE_PAD_NS + carry.STEP_NS + carry.STEP_GAP_NS)
    assert plan.first_clk_ns > carry.EN_NS + 29.0
    assert plan.step_ns(1)[0] - plan.done_ns(0) == pytest.approx(plan.period_ns - slow - carry.STEP_NS
                                                                 - carry.STEP_GAP_NS - carry.EDGE_NS / 2)


@pytest.mark.parametrize("broken", [{}, {"comparator": {"decisions": {"tt": []}}},
                                    {"comparator": {"decisions": {"tt": [{"delay_ns": "x"}] * BITS}}}])
def test_missing_or_garbled_delays_fail(broken):
    with pytest.raises(carry.CarryError):
        carry.conversion_ns(timing(), broken, ["tt"], BITS)


def test_no_corner_fails():
    with pytest.raises(carry.CarryError):
        carry.conversion_ns(timing(), record(), [], BITS)


# INPUTS
def test_offsets():
    assert carry.offsets_lsb() == [-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0]
    with pytest.raises(carry.CarryError):
        carry.offsets_lsb(0.3, 1.0)


@pytest.mark.parametrize("attenuation", [1.0, 0.9945])
def test_inputs_step_across_each_transition(attenuation):
    steps = carry.inputs(VDD, {code: attenuation for code in carry.TRANSITIONS}, BITS)
    assert len(steps) == 27 and list(steps.values()) == sorted(steps.values())
    lsb = convert.lsb_v(VDD, attenuation, BITS)
    for code in carry.TRANSITIONS:
        for offset in carry.offsets_lsb():
            vdiff = steps[carry.input_name(code, offset)]
            if offset not in (-1.0, 0.0, 1.0):      # off the loop's own transitions
                assert convert.expected_code(vdiff, VDD, attenuation, BITS) == code - 1 + math.ceil(offset)
        centre = steps[carry.input_name(code, 0.0)]
        assert convert.expected_code(centre - 0.01 * lsb, VDD, attenuation, BITS) == code - 1
        assert convert.expected_code(centre + 0.01 * lsb, VDD, attenuation, BITS) == code


def test_grid_attenuations_take_the_probes_and_their_mean():
    assert carry.grid_attenuations({256: 0.99, 768: 0.98}) == {256: 0.99, 512: pytest.approx(0.985), 768: 0.98}
    for broken in ({256: 0.99}, {256: 0.99, 768: math.nan}, {256: 0.99, 768: "x"}):
        with pytest.raises(carry.CarryError):
            carry.grid_attenuations(broken)


def test_groups_keep_the_order():
    names = [f"n{index}" for index in range(27)]
    parts = carry.groups(names)
    assert [len(part) for part in parts] == [14, 13] and parts[0] + parts[1] == names
    with pytest.raises(carry.CarryError):
        carry.groups(["a"], 2)


# PLACES OF THE TRANSITIONS
def test_inputs_that_do_not_straddle_a_transition_fail():
    expected = {carry.input_name(code, offset): code - 1 + (offset > 0)
                for code in carry.TRANSITIONS for offset in carry.offsets_lsb()}
    carry.straddles(expected)
    for name in expected:
        if name.startswith("t768"):
            expected[name] = 768
    with pytest.raises(carry.CarryError, match="768"):
        carry.straddles(expected)


def test_shift_of_the_schematic_transition():
    expected = {carry.input_name(256, offset): 255 + (offset >= 0) for offset in carry.offsets_lsb()}
    lower = {name: 255 + (offset > -0.6) for name, offset in zip(expected, carry.offsets_lsb())}
    assert carry.shift_lsb(lower, expected, 256) == -0.5
    assert carry.shift_lsb(expected, expected, 256) == 0.0
    with pytest.raises(carry.CarryError):
        carry.shift_lsb({}, expected, 256)


@pytest.mark.parametrize("name", ["t255_p0p00", "x256_p0p00", "t_p0p00"])
def test_input_without_a_transition_fails(name):
    with pytest.raises((carry.CarryError, ValueError)):
        carry.transition_of(name)
