import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from rovsar.checks import convert, kickback

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "kickback_tt.toml"
BITS = 10
VDD = 1.2
LSB = convert.lsb_v(VDD, 0.933962824164367, BITS)
ROW_LSB = 0.25                      # block_kickback_lsb
HOLD_RESTORES_LSB = 0.01            # the plate that stays, after the fall run's edge has settled


@pytest.fixture
def runs():
    cases = tomllib.loads(CASE.read_text())
    return cases["conversion"], cases["fall"]


# THE RECORDED RUN
def test_recorded_conversion(runs):
    found = kickback.read_conversion(runs[0], VDD, BITS)
    assert found.code == 512
    assert found.falls == ["p"] + ["n"] * 8
    worst, change = kickback.largest(found.stay_changes, "change")
    assert (worst, round(abs(change) / LSB, 4)) == (0, 0.0243)
    assert len(found.kicks_p) == len(found.kicks_n) == BITS


def test_recorded_fall_agrees_with_its_hand_figures(runs):
    ratios = kickback.hand_ratios(kickback.read_fall(runs[1]))
    assert ratios["cs_charge_ratio"] == pytest.approx(0.988, abs=0.001)
    assert ratios["kickback_hand_ratio"] == pytest.approx(1.087, abs=0.001)
    kickback.hold_hand_ratios(ratios)


# LARGEST DISTURBANCE
@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_the_larger_of_two_decisions_in_either_order(runs, first, second):
    values = dict(runs[0])
    for decision, shift_lsb in ((first, 0.10), (second, -0.20)):
        for later in range(decision + 1, BITS):        # P stays after decisions 1 to 8
            values[f"p_reset{later}"] += shift_lsb * LSB
    for k in range(1, BITS - 1):
        values[f"p_high{k}"] += LSB
        values[f"p_low{k}"] -= LSB
    found = kickback.read_conversion(values, VDD, BITS)
    worst, change = kickback.largest(found.stay_changes, "change")
    assert worst == second and change / LSB == pytest.approx(-0.20, abs=0.02)


@pytest.mark.parametrize("values, expected", [([0.1, -0.2], (1, -0.2)), ([-0.2, 0.1], (0, -0.2)),
                                              ([0.2, -0.2], (0, 0.2))])
def test_largest_by_magnitude(values, expected):
    assert kickback.largest(values, "change") == expected


@pytest.mark.parametrize("values", [[], None, [0.1, math.nan], [0.1, "x"], [True]])
def test_largest_of_nothing_or_garbage_fails(values):
    with pytest.raises(kickback.KickbackError):
        kickback.largest(values, "change")


# HAND TOLERANCE
@pytest.mark.parametrize("ratio, agrees", [
    (1.0, True), (kickback.HAND_FACTOR, True), (kickback.HAND_FACTOR * 1.001, False),
    (1 / kickback.HAND_FACTOR, True), (1 / kickback.HAND_FACTOR / 1.001, False), (2.0, False), (0.5, False),
    (-1.0, False)])
def test_hand_factor(ratio, agrees):
    assert kickback.agrees(ratio) is agrees


FALLING_COUPLING = ("coupling_p_ff", "coupling_p_middle_ff", "coupling_p_end_ff")


@pytest.mark.parametrize("names, factor", [(("hold_ohm",), 2.0), (("hold_ohm",), 0.5),
                                           (("stay_drivers_ohm",), 2.0), (("stay_drivers_ohm",), 0.5),
                                           (("coupling_n_ff",), 2.0), (("coupling_n_ff",), 0.5),
                                           (FALLING_COUPLING, 2.0), (FALLING_COUPLING, 0.5)])
def test_a_factor_of_two_breaks_the_recorded_run(runs, names, factor):
    fall = dict(runs[1])
    for name in names:
        fall[name] *= factor
    with pytest.raises(kickback.KickbackError, match="disagree"):
        kickback.hold_hand_ratios(kickback.hand_ratios(kickback.read_fall(fall)))


def test_a_peak_of_the_wrong_sign_or_a_zero_hand_figure_fails():
    assert not kickback.agrees(kickback.hand_ratio(-1.0e-15, 1.0e-15, "charge"))
    with pytest.raises(kickback.KickbackError, match="zero"):
        kickback.hand_ratio(1.0, 0.0, "charge")
    with pytest.raises(kickback.KickbackError):
        kickback.hold_hand_ratios({})
    with pytest.raises(kickback.KickbackError):
        kickback.hold_hand_ratios({"cs_charge_ratio": math.nan})


# MISSING OR GARBLED
@pytest.mark.parametrize("name", ["ckc0", "rdy9", "done_s", "n_reset4", "p_decide9", "dp_after8", "n_high0",
                                  "dout0"])
def test_a_missing_measure_of_the_conversion_fails(runs, name):
    values = dict(runs[0])
    del values[name]
    with pytest.raises(kickback.KickbackError, match=name):
        kickback.read_conversion(values, VDD, BITS)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.5x", True, None])
def test_a_garbled_measure_fails(runs, value):
    values = dict(runs[0])
    values["p_reset3"] = value
    with pytest.raises(kickback.KickbackError):
        kickback.read_conversion(values, VDD, BITS)
    fall = dict(runs[1])
    fall["cs_area"] = value
    with pytest.raises(kickback.KickbackError):
        kickback.read_fall(fall)


@pytest.mark.parametrize("name", ["coupling_p_end_ff", "coupling_n_ff", "hold_ohm", "stay_drivers_ohm", "cs_area",
                                  "cs_slope_low", "stay_after"])
def test_a_missing_measure_of_the_fall_fails(runs, name):
    fall = dict(runs[1])
    del fall[name]
    with pytest.raises(kickback.KickbackError, match=name):
        kickback.read_fall(fall)


@pytest.mark.parametrize("name", ["hold_ohm", "stay_drivers_ohm", "coupling_p_ff"])
def test_a_resistance_or_coupling_that_is_not_positive_fails(runs, name):
    fall = dict(runs[1])
    fall[name] = 0.0
    with pytest.raises(kickback.KickbackError, match=name):
        kickback.read_fall(fall)


def test_edges_out_of_order_fail(runs):
    values = dict(runs[0])
    values["rdy2"] = values["ckc3"]
    with pytest.raises(kickback.KickbackError, match="does not follow"):
        kickback.read_conversion(values, VDD, BITS)
    values = dict(runs[0])
    values["ckc4"] = values["rdy3"] + 0.05e-9        # the reset read would fall inside decision 3
    with pytest.raises(kickback.KickbackError, match="reset read 4"):
        kickback.read_conversion(values, VDD, BITS)


@pytest.mark.parametrize("dp, dn, match", [(VDD, VDD, "exactly one"), (0.0, 0.0, "exactly one"),
                                           (VDD / 2, 0.0, "between the rails")])
def test_a_side_that_did_not_fall_alone_fails(runs, dp, dn, match):
    values = dict(runs[0])
    values["dp_after5"], values["dn_after5"] = dp, dn
    with pytest.raises(kickback.KickbackError, match=match):
        kickback.read_conversion(values, VDD, BITS)


def test_a_reset_reading_outside_the_plate_s_extremes_fails(runs):
    values = dict(runs[0])
    values["p_reset6"] = values["p_high5"] + 1e-3
    with pytest.raises(kickback.KickbackError, match="outside"):
        kickback.read_conversion(values, VDD, BITS)


def test_a_plate_that_does_not_fall_fails(runs):
    fall = dict(runs[1])
    fall["fall_after"] = fall["fall_before"] + 1e-3
    with pytest.raises(kickback.KickbackError, match="did not fall"):
        kickback.read_fall(fall)


def test_a_code_level_between_the_rails_fails(runs):
    values = dict(runs[0])
    values["dout4"] = VDD / 2
    with pytest.raises(kickback.KickbackError, match="DOUT4"):
        kickback.read_conversion(values, VDD, BITS)


# RECORD
def test_record_figures():
    record = {"comparator": {"attenuation": {"tt": 0.875}}, "drivers": {"nets": [{"net": "B1"}, {"net": "B0"}]}}
    assert kickback.lsb_v(1.2, record, "tt", BITS) == pytest.approx(2 * 1.2 * 0.875 / 1024)
    assert kickback.driven_nets(record) == ["B1", "B0"]
    for broken in ({"comparator": {"attenuation": {"tt": 1.01}}}, {"comparator": {"attenuation": {}}},
                   {"comparator": {"attenuation": {"tt": math.nan}}}):
        with pytest.raises(kickback.KickbackError):
            kickback.lsb_v(1.2, broken, "tt", BITS)
    for broken in ({}, {"drivers": {"nets": []}}, {"drivers": {"nets": [{"net": "B0"}, {"net": "B0"}]}},
                   {"drivers": {"nets": [{"bit": 0}]}}):
        with pytest.raises(kickback.KickbackError):
            kickback.driven_nets(broken)


# DECKS
def test_decks_read_every_decision_and_hold_no_path_in_a_variable():
    conversion = kickback.conversion_deck("header.spice", "cells.spice", "bridge.spice", VDD, 0.5e-3, 400.0, BITS)
    fall = kickback.fall_deck("header.spice", "cells.spice", VDD, 0.5e-3, ["B8_0", "B0"], BITS)
    for k in range(BITS):
        assert f"meas tran ckc{k} when v(CKC)=0.6 rise={k + 1}" in conversion
        assert f"meas tran n_decide{k} find v(xdut.topn) at=$&rdy{k}" in conversion
    assert "find v(DP0) at=$&reset9" in conversion and "dp_after9" not in conversion
    step = float(re.search(r"^tran \S+ \S+ 0 ([\d.]+)n$", conversion, re.M).group(1))
    assert step <= 0.1                              # the d_cosim output delay
    sources = re.findall(r"^VD([PN])(\d) \S+ 0 (.*)$", fall, re.M)
    assert [(side, bit) for side, bit, level in sources if level != "0"] == [("P", "8")]
    assert "xdut.xdrvn.xp_b8_0.nsg13_lv_pmos[gds]" in fall and "xdut.xdrvn.xp_b0.nsg13_lv_pmos[gds]" in fall
    for deck in (conversion, fall):
        for line in deck.splitlines():
            if line.startswith("set "):
                assert "/" not in line


# NGSPICE
@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """The kickback bench on the built sar10 schematic at tt, through signoff."""
    out = tmp_path_factory.mktemp("kickback")
    result = subprocess.run(["signoff", "sim", "signoff/sar10.toml", "kickback", "--schematic", "--corner", "tt",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}\n{result.stderr}"
    log = out / "spec" / "kickback" / "tt" / "command.log"
    assert log.is_file(), f"signoff left no command log at {log}"
    figures = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def test_bench_at_tt(bench_figures, miss):
    for name in ("cs_charge_ratio", "kickback_hand_ratio"):
        assert kickback.agrees(bench_figures[name]), f"{name} = {bench_figures[name]}"
    assert bench_figures["code"] == bench_figures["code_expected"]
    assert abs(bench_figures["fall_after_lsb"]) <= HOLD_RESTORES_LSB
    figure = bench_figures["kickback_lsb"]
    miss("kickback_tt", figure <= ROW_LSB, f"{figure:.4f} LSB")
