import math

import pytest

from rovsar.checks import convert, startup

BITS = 10
VDD = 1.2


def timing(wake_ns=28.0):
    delays = {"T_WAKE_NS": wake_ns, "T_TRACK_NS": 250.0, "T_HOLD_NS": 1.2, "T_SETUP_NS": 20.0}
    delays.update({f"T_SETTLE_BIT{bit}_NS": 1.0 for bit in range(BITS - 1)})
    return delays


def record(empty_ns=10.0, discharge_ns=7.0):
    return {"powerdown": {"empty": {"empty_ns": empty_ns}},
            "bootstrap": {"wake": {"pd_discharge_to_tenth_ns": discharge_ns}},
            "comparator": {"attenuation": {"tt": 0.875}, "delay_worst_ns": {"tt": 2.5}}}


# RECORD
@pytest.mark.parametrize("empty_ns, discharge_ns", [(10.6, 6.9), (6.9, 10.6)])
def test_powerdown_wait_takes_the_slower_emptying(empty_ns, discharge_ns):
    assert startup.powerdown_wait_ns(record(empty_ns, discharge_ns)) == 43.0


@pytest.mark.parametrize("broken", [
    {"powerdown": {"empty": {}}, "bootstrap": {"wake": {"pd_discharge_to_tenth_ns": 7.0}}},
    {"powerdown": {"empty": {"empty_ns": 10.0}}, "bootstrap": {}},
    record(empty_ns="garbled"), record(discharge_ns=math.nan), record(empty_ns=0.0), record(discharge_ns=True)])
def test_missing_or_garbled_discharge_figure_fails(broken):
    with pytest.raises(startup.StartupError):
        startup.powerdown_wait_ns(broken)


def test_record_figures_of_the_corner():
    assert startup.attenuation(record(), "tt") == 0.875
    assert startup.decision_ns(record(), "tt") == 2.5
    with pytest.raises(startup.StartupError, match="delay_worst_ns.ss_cold"):
        startup.decision_ns(record(), "ss_cold")
    broken = record()
    broken["comparator"]["attenuation"]["tt"] = 1.01
    with pytest.raises(startup.StartupError, match="above 1"):
        startup.attenuation(broken, "tt")


def test_input_at_nine_tenths_of_full_scale():
    assert startup.input_v(1.2, 0.875) == pytest.approx(0.945)
    assert startup.input_v(1.2, 0.875, -0.9) == pytest.approx(-0.945)
    for share in (1.0, -1.0, "x"):
        with pytest.raises(startup.StartupError):
            startup.input_v(1.2, 0.875, share)


# HAND SUM
def test_hand_sum():
    # wake 28, track 250, hold 1.2, setup 20, nine waits of 1 ns, ten decisions of 2.5 ns, bridges
    bridges = 0.001 + 10 * (0.15 + 0.001) + 0.15
    assert startup.hand_ns(timing(), 2.5, BITS) == pytest.approx(28 + 250 + 1.2 + 20 + 9 + 25 + bridges)


def test_hand_sum_follows_the_wake_and_the_decisions():
    plain = startup.hand_ns(timing(), 2.5, BITS)
    assert startup.hand_ns(timing(wake_ns=56.0), 2.5, BITS) == pytest.approx(plain + 28)
    assert startup.hand_ns(timing(), 5.0, BITS) == pytest.approx(plain + 25)


@pytest.mark.parametrize("first, rest", [(7.0, 2.0), (2.0, 7.0)])
def test_hand_sum_takes_each_decision_s_own_delay(first, rest):
    plain = startup.hand_ns(timing(), 2.5, BITS)
    own = startup.hand_ns(timing(), [first] + [rest] * (BITS - 1), BITS)
    assert own == pytest.approx(plain + first + (BITS - 1) * rest - BITS * 2.5)


@pytest.mark.parametrize("delays", [[2.5] * (BITS - 1), [2.5] * (BITS - 1) + [0.0], [2.5] * (BITS - 1) + ["x"]])
def test_hand_sum_with_garbled_decision_delays_fails(delays):
    with pytest.raises(startup.StartupError):
        startup.hand_ns(timing(), delays, BITS)


def test_decision_delays_from_the_record():
    rows = {"comparator": {"decisions": {"tt": [{"delay_ns": 3.0}, {"delay_ns": 2.0}], "ff_hot": []}}}
    assert startup.decision_delays_ns(rows, "tt") == [3.0, 2.0]
    for corner in ("ff_hot", "ss_cold"):
        with pytest.raises(startup.StartupError):
            startup.decision_delays_ns(rows, corner)


@pytest.mark.parametrize("name", ["T_WAKE_NS", "T_SETUP_NS", "T_SETTLE_BIT0_NS"])
def test_hand_sum_without_a_delay_fails(name):
    delays = timing()
    del delays[name]
    with pytest.raises(startup.StartupError, match=name):
        startup.hand_ns(delays, 2.5, BITS)


@pytest.mark.parametrize("delays, decision", [({**timing(), "T_TRACK_NS": "x"}, 2.5), (timing(), 0.0),
                                              (timing(), math.inf)])
def test_hand_sum_with_a_garbled_delay_fails(delays, decision):
    with pytest.raises(startup.StartupError):
        startup.hand_ns(delays, decision, BITS)


def test_error_against_the_hand_sum():
    assert startup.error_pct(0.36, 0.40) == pytest.approx(10.0)
    assert startup.error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert startup.error_pct(0.80, 0.40) == pytest.approx(100.0)


@pytest.mark.parametrize("measured, predicted", [(None, 0.4), (0.4, 0.0), (0.4, "nan")])
def test_error_of_a_missing_figure_fails(measured, predicted):
    with pytest.raises(startup.StartupError):
        startup.error_pct(measured, predicted)


# SCHEDULE AND DECKS
def test_schedule_leaves_each_conversion_its_slot():
    plan = startup.schedule(timing(), 2.5, BITS, 43.0)
    assert plan.slot_ns == math.ceil(startup.hand_ns(timing(), 5.0, BITS) + startup.SETTLE_PAD_NS)
    assert plan.sleep_ns == startup.START_NS + plan.slot_ns == plan.again_ns
    assert plan.wake_ns == plan.sleep_ns + 43.0
    assert plan.stop_ns == plan.wake_ns + plan.slot_ns
    assert plan.settled_stop_ns == plan.again_ns + plan.slot_ns


def test_main_deck_sleeps_steps_and_wakes():
    plan = startup.schedule(timing(), 2.5, BITS, 43.0)
    text = startup.main_deck("h.spice", "n.spice", "b.spice", VDD, -0.9, 0.9, plan, BITS)
    sleep, wake = f"{plan.sleep_ns:.3f}n", f"{plan.wake_ns:.3f}n"
    assert f"{sleep} 1.2 {plan.sleep_ns + 0.1:.3f}n 0 {wake} 0 {plan.wake_ns + 0.1:.3f}n 1.2" in text
    step = plan.sleep_ns + startup.STEP_DELAY_NS
    assert f"VINP VINP 0 PWL(0 0.150000000 {step:.3f}n 0.150000000 {step + 1:.3f}n 1.050000000)" in text
    assert f"VINN VINN 0 PWL(0 1.050000000 {step:.3f}n 1.050000000 {step + 1:.3f}n 0.150000000)" in text
    assert f"meas tran boost_p_v find boost_p at={wake}" in text
    assert "let boost_n = v(xdut.xswn.p) - v(xdut.xswn.q)" in text
    assert f"tran 0.1n {plan.stop_ns:.3f}n 0 0.1n" in text
    for bit in range(BITS):
        assert f"meas tran wake{bit} find v(DOUT{bit}) at=$&done_wake" in text


def test_settled_deck_converts_twice_without_sleep():
    plan = startup.schedule(timing(), 2.5, BITS, 43.0)
    text = startup.settled_deck("h.spice", "n.spice", "b.spice", VDD, 0.9, plan, BITS)
    assert "VEN EN 0 PWL(0 0 5.000n 0 5.100n 1.2)" in text
    assert f"{plan.again_ns:.3f}n 0 {plan.again_ns + 0.1:.3f}n 1.2" in text
    assert "VINP VINP 0 1.050000000" in text and "VINN VINN 0 0.150000000" in text
    for bit in range(BITS):
        assert f"meas tran again{bit} find v(DOUT{bit}) at=$&done_again" in text


# READING THE RUNS
def test_figures_are_read_in_order():
    assert startup.figures({"a": 1.0, "b": 2.0}, ["b", "a"], "main") == [2.0, 1.0]


@pytest.mark.parametrize("values", [{"a": 1.0}, {"a": 1.0, "b": math.nan}, {"a": 1.0, "b": "x"}])
def test_missing_or_garbled_figure_fails(values):
    with pytest.raises(startup.StartupError):
        startup.figures(values, ["a", "b"], "main")


def test_code_is_read_from_the_named_bits():
    levels = {f"wake{bit}": (VDD if bit in (9, 1) else 0.0) for bit in range(BITS)}
    levels.update({f"first{bit}": 0.0 for bit in range(BITS)})
    assert startup.read_code(levels, "wake", VDD, BITS, "main") == 514
    assert startup.read_code(levels, "first", VDD, BITS, "main") == 0


def test_code_with_a_missing_or_middle_bit_fails():
    levels = {f"wake{bit}": 0.0 for bit in range(1, BITS)}
    with pytest.raises(startup.StartupError, match="wake0"):
        startup.read_code(levels, "wake", VDD, BITS, "main")
    levels["wake0"] = VDD / 2
    with pytest.raises(convert.ConvertError, match="neither low nor high"):
        startup.read_code(levels, "wake", VDD, BITS, "main")


def test_edges_in_order():
    startup.in_order([("done", 1e-7), ("sleep", 2e-7), ("wake", 3e-7)], "main")
    with pytest.raises(startup.StartupError, match="not after done"):
        startup.in_order([("done", 2e-7), ("sleep", 1e-7)], "main")
    with pytest.raises(startup.StartupError):
        startup.in_order([("done", 1e-7), ("sleep", 1e-7)], "main")


def test_empty_nodes_pass_up_to_a_tenth():
    assert startup.fullest({"p": 0.001, "n": -0.002}, VDD) == ("n", -0.002)
    assert startup.fullest({"p": 0.12, "n": 0.0}, VDD) == ("p", 0.12)


@pytest.mark.parametrize("voltages", [{"p": 0.1201, "n": 0.0}, {"p": 0.0, "n": 0.1201}, {"p": 0.5, "n": 0.1201},
                                      {"p": 0.1201, "n": 0.5}])
def test_boost_capacitor_just_past_a_tenth_fails(voltages):
    with pytest.raises(startup.StartupError, match="above 0.1200 V"):
        startup.fullest(voltages, VDD)


def test_fullest_names_the_larger_in_both_orders():
    with pytest.raises(startup.StartupError, match="^n holds 0.5000"):
        startup.fullest({"p": 0.2, "n": 0.5}, VDD)
    with pytest.raises(startup.StartupError, match="^p holds 0.5000"):
        startup.fullest({"p": 0.5, "n": 0.2}, VDD)


@pytest.mark.parametrize("voltages", [{}, {"p": "x"}, {"p": math.nan, "n": 0.0}])
def test_missing_or_garbled_node_voltage_fails(voltages):
    with pytest.raises(startup.StartupError):
        startup.fullest(voltages, VDD)


@pytest.mark.parametrize("code, settled", [(929, 927), (925, 927), (927, 929), (927, 925)])
def test_code_two_lsb_away_is_valid(code, settled):
    assert startup.code_valid(code, settled)


@pytest.mark.parametrize("code, settled", [(930, 927), (924, 927), (927, 930), (927, 924)])
def test_code_three_lsb_away_is_not(code, settled):
    assert not startup.code_valid(code, settled)


@pytest.mark.parametrize("code, settled", [(None, 927), (927, "927"), (927.0, 927), (-1, 927), (True, 1)])
def test_garbled_code_fails(code, settled):
    with pytest.raises(startup.StartupError):
        startup.code_valid(code, settled)


def test_enable_to_code():
    assert startup.enable_to_code_us(492e-9, 852e-9, 929, 927) == pytest.approx(0.36)
    assert startup.enable_to_code_us(492e-9, 852e-9, 930, 927) is None


@pytest.mark.parametrize("enable_s, done_s", [(852e-9, 492e-9), (492e-9, 492e-9), (None, 852e-9),
                                              (492e-9, "x")])
def test_enable_to_code_without_a_done_after_enable_fails(enable_s, done_s):
    with pytest.raises(startup.StartupError):
        startup.enable_to_code_us(enable_s, done_s, 927, 927)
