import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rovsar import kit
from rovsar.checks import convert, leakage
from rovsar.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "build" / "sar10" / "sizing.json"
BITS = 10
VDD = 1.32

# The budget sums single-cell runs device by device; the macro adds only the node voltages that each cell
# sees in place. 20% either way leaves a factor of 2 in either direction far outside.
BUDGET_TOLERANCE = 0.2


@pytest.fixture(scope="module")
def figures():
    """The leakage bench on the built sar10 schematic at ff_hot, through signoff."""
    result = subprocess.run(["signoff", "sim", "signoff/sar10.toml", "leakage", "--schematic", "--corner", "ff_hot",
                             "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}\n{result.stderr}"
    return convert.signoff_figures(result.stdout, "leakage", "ff_hot")


@pytest.fixture(scope="module")
def record_budget():
    return leakage.budget_na(json.loads(RECORD.read_text()))


# THE BENCH AT FF_HOT
def test_pins_add_up_to_the_figure(figures):
    assert figures["powerdown_current_na"] == pytest.approx(figures["vdda_na"] + figures["vref_na"], rel=1e-4)
    assert figures["vdda_na"] > 0 and figures["vref_na"] > 0


def test_rail_sits_on_the_clamp(figures):
    assert 0 <= figures["pd_rail_v"] < 0.1


def test_budget_is_summed_at_the_bench_corner(record_budget):
    assert record_budget[0] == "ff_hot"


def test_current_against_the_budget(figures, record_budget, miss):
    ratio = leakage.budget_ratio(figures["powerdown_current_na"], record_budget[1])
    miss("leakage_budget", leakage.within_ratio(ratio, BUDGET_TOLERANCE), f"{ratio:.3f}")


# DECK
def test_deck_holds_the_power_down_state():
    text = leakage.deck("header.spice", "cells.spice", VDD, BITS)
    lines = text.splitlines()
    assert lines[0].startswith("* leakage")
    for name in ["SAMPLE", "CKC"] + [f"D{side}{bit}" for side in "PN" for bit in range(BITS - 1)]:
        assert f"V{name} {name} 0 0" in lines
    assert f"VPD PD 0 {VDD}" in lines
    assert f"VREF VREF 0 {VDD}" in lines and f"VDDA VDDA 0 {VDD}" in lines
    assert f"VINP VINP 0 {VDD / 2}" in lines and f"VINN VINN 0 {VDD / 2}" in lines
    assert "op" in lines and not any(line.startswith("XLOGIC") for line in lines)
    assert sum(line.startswith("XDUT ") for line in lines) == 1


def test_first_run_shunts_and_the_second_starts_from_it():
    plain = leakage.deck("header.spice", "cells.spice", VDD, BITS)
    assert "rshunt" not in plain and "print all" not in plain and ".nodeset" not in plain
    first = leakage.deck("header.spice", "cells.spice", VDD, BITS, shunt=True)
    assert "rshunt=1e+13" in first and "print all" in first and ".nodeset" not in first
    start = {"xdut.topp": 1.1, "xdut.xcmp.cs": 1e-3, "vdda#branch": -2e-10, "vdda_a": -2e-10, "rail_v": 1e-6}
    second = leakage.deck("header.spice", "cells.spice", VDD, BITS, start)
    assert "rshunt" not in second and "print all" not in second
    assert ".nodeset v(xdut.topp)=1.1" in second and ".nodeset v(xdut.xcmp.cs)=0.001" in second
    assert second.count(".nodeset") == 2


@pytest.mark.parametrize("start", [{}, {"vdda#branch": 1.0, "rail_v": 0.0}, {"xdut.topp": float("nan")},
                                   {"xdut.topp": "garbled"}])
def test_a_start_without_good_node_voltages_fails(start):
    assert leakage.fell_back("Note: Transient op started") and not leakage.fell_back("Note: op done")
    with pytest.raises(leakage.LeakageError):
        leakage.nodeset_lines(start)


# READING A RUN
def printed(vdda_a=-13e-9, vref_a=-14e-9, rail_v=3e-5):
    return {"vdda_a": vdda_a, "vref_a": vref_a, "rail_v": rail_v}


def test_drawn_current_is_positive():
    result = leakage.figures(printed())
    assert result["vdda_na"] == pytest.approx(13.0)
    assert result["vref_na"] == pytest.approx(14.0)
    assert result["powerdown_current_na"] == pytest.approx(27.0)
    assert result["pd_rail_v"] == 3e-5


def test_current_into_a_pin_fails():
    with pytest.raises(leakage.LeakageError):
        leakage.figures(printed(vref_a=14e-9))


def test_reverse_floor():
    floor_a = leakage.REVERSE_FLOOR_NA * 1e-9
    assert leakage.drawn_na(0.99 * floor_a, "vdda") == pytest.approx(-0.99 * leakage.REVERSE_FLOOR_NA)
    with pytest.raises(leakage.LeakageError):
        leakage.drawn_na(1.01 * floor_a, "vdda")


@pytest.mark.parametrize("name", ["vdda_a", "vref_a", "rail_v"])
def test_missing_figure_fails(name):
    values = printed()
    del values[name]
    with pytest.raises(leakage.LeakageError):
        leakage.figures(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled", None, True])
def test_garbled_figure_fails(value):
    with pytest.raises(leakage.LeakageError):
        leakage.figures(printed(vdda_a=value))
    with pytest.raises(leakage.LeakageError):
        leakage.figures(printed(rail_v=value))


def test_transient_fallback_fails():
    leakage.direct_op("Note: Starting dynamic gmin stepping\nvdda_a = -1e-08\n")
    with pytest.raises(leakage.LeakageError):
        leakage.direct_op("Warning: source stepping failed\nNote: Transient op started\n")


# AGAINST THE BUDGET
@pytest.mark.parametrize("ratio, inside", [(1.0, True), (1.1999, True), (1.2001, False),
                                           (1 / 1.1999, True), (1 / 1.2001, False)])
def test_tolerance_edges(ratio, inside):
    assert leakage.within_ratio(ratio, BUDGET_TOLERANCE) is inside


@pytest.mark.parametrize("measured, budgeted, ratio", [(54.0, 27.0, 2.0), (27.0, 54.0, 0.5)])
def test_factor_of_two_fails_either_way(measured, budgeted, ratio):
    assert leakage.budget_ratio(measured, budgeted) == pytest.approx(ratio)
    assert not leakage.within_ratio(leakage.budget_ratio(measured, budgeted), BUDGET_TOLERANCE)


@pytest.mark.parametrize("budgeted", [0.0, -3.0, float("nan"), "garbled"])
def test_unusable_budget_fails(budgeted):
    with pytest.raises(leakage.LeakageError):
        leakage.budget_ratio(27.0, budgeted)


@pytest.mark.parametrize("record", [{}, {"budget": {}}, {"budget": {"powerdown_leakage": {"corner": "ff_hot"}}},
                                    {"budget": {"powerdown_leakage": {"corner": "ff_hot", "total_na": "x"}}},
                                    {"budget": {"powerdown_leakage": {"corner": "ff_hot", "total_na": 0.0}}}])
def test_record_without_a_budget_fails(record):
    with pytest.raises(leakage.LeakageError):
        leakage.budget_na(record)


# THE DRIVER SCRIPT
def run_driver(tmp_path, netlist):
    corner = next(corner for corner in load_spec(ROOT / "specs" / "sar10.toml").corners if corner.name == "ff_hot")
    header = tmp_path / "header.spice"
    header.write_text(kit.corner_header(corner) + f".param vdd={corner.vdda_v}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD=str(corner.vdda_v), SIGNOFF_CORNER=corner.name, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "benches/leakage.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_truncated_netlist_exits_non_zero(tmp_path):
    result = run_driver(tmp_path, CASES / "leakage_sar10_truncated.spice")
    assert result.returncode != 0
    assert "powerdown_current_na" not in result.stdout


def test_missing_netlist_exits_non_zero(tmp_path):
    result = run_driver(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0


def test_missing_environment_exits_non_zero():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/leakage.py"], cwd=ROOT, env=dict(env, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "leakage:" in result.stderr
