import copy
import json
import re
from dataclasses import replace

import pytest

from rovsar import netlist
from rovsar.sizing import drivers as sizing
from rovsar.sizing.devices import discharge_ns

TIGHT_SETTLE_NS = 3.0       # below what minimum widths reach, so the search has to step up
TIGHT_TRACK_NS = 20.0


@pytest.fixture(scope="module")
def inputs(sized):
    _, result = sized
    return result.spec, result.cmim, result.record["cdac"], result.devices


@pytest.fixture(scope="module")
def record(inputs):
    spec, cmim, cdac, devices = inputs
    return sizing.size_drivers(spec, cdac, cmim, devices, spec.bootstrap.t_track_ns)


def tight_spec(spec, settle_max_ns=TIGHT_SETTLE_NS):
    return replace(spec, drivers=replace(spec.drivers, settle_max_ns=settle_max_ns))


@pytest.fixture(scope="module")
def tight(inputs):
    spec, cmim, cdac, devices = inputs
    return sizing.size_drivers(tight_spec(spec), cdac, cmim, devices, TIGHT_TRACK_NS)


def recomputed(inputs, record, net, w_n_um, w_p_um):
    """Fall and rise times of one net at other widths, with the drain junctions of those widths."""
    spec, _, _, devices = inputs
    slow = spec.corner("slow")
    nmos = devices.facts(slow.name, "nmos")
    pmos = devices.facts(slow.name, "pmos")
    junction = float(nmos.cjunction_ff(w_n_um) + pmos.cjunction_ff(w_p_um))
    fall = discharge_ns(nmos, w_n_um, slow.vdda_v, sizing.fall_load_ff(net["load"], junction), record["vref_v"],
                        net["v_end_v"])
    rise = discharge_ns(pmos, w_p_um, slow.vdda_v, sizing.rise_load_ff(net["load"], junction), record["vref_v"],
                        net["v_end_v"])
    return fall, rise


# RECORD
def test_record_is_json(record):
    assert json.loads(json.dumps(record)) == record
    assert record["corners"] == {"settling": "ss_cold", "leakage": "ff_hot"}
    assert [net["net"] for net in record["nets"]] == ["B8_0", "B8_1", "B8_2", "B8_3", "B7_0", "B7_1", "B6", "B5",
                                                      "B4", "B3", "B2", "B1", "B0"]
    for net in record["nets"]:
        assert {"w_um", "l_um", "set_by", "settle_ns", "limit_ns"} <= set(net["nmos"])
        assert {"w_um", "l_um", "set_by", "reset_ns", "limit_ns"} <= set(net["pmos"])


def test_lengths_from_the_devices(inputs, record):
    devices = inputs[3]
    for net in record["nets"]:
        assert net["nmos"]["l_um"] == devices.lengths_um["nmos"]
        assert net["pmos"]["l_um"] == devices.lengths_um["pmos"]


@pytest.mark.parametrize("which", ["record", "tight"])
def test_widths_on_grid_and_not_below_minimum(request, which):
    for net in request.getfixturevalue(which)["nets"]:
        for device in ("nmos", "pmos"):
            width = net[device]["w_um"]
            assert width >= 0.15, (net["net"], device)
            assert width == round(width, 2) and abs(width * 100 - round(width * 100)) < 1e-9


def test_tight_spec_steps_above_the_minimum(tight):
    assert any(net["nmos"]["set_by"] == "settling" for net in tight["nets"])
    assert any(net["pmos"]["set_by"] == "reset" for net in tight["nets"])


@pytest.mark.parametrize("which", ["record", "tight"])
def test_each_width_is_the_smallest_that_meets_its_time(inputs, request, which):
    record = request.getfixturevalue(which)
    for net in record["nets"]:
        w_n, w_p = net["nmos"]["w_um"], net["pmos"]["w_um"]
        fall, rise = recomputed(inputs, record, net, w_n, w_p)
        assert fall == pytest.approx(net["nmos"]["settle_ns"], rel=1e-9)
        assert rise == pytest.approx(net["pmos"]["reset_ns"], rel=1e-9)
        assert fall * record["settle_margin"] <= record["settle_max_ns"]
        assert rise <= record["reset_max_ns"]
        if w_n > 0.15:
            assert net["nmos"]["set_by"] == "settling"
            assert recomputed(inputs, record, net, round(w_n - 0.01, 2), w_p)[0] * record["settle_margin"] \
                > record["settle_max_ns"], net["net"]
        else:
            assert net["nmos"]["set_by"] == "minimum width"
        if w_p > 0.15:
            assert net["pmos"]["set_by"] == "reset"
            assert recomputed(inputs, record, net, w_n, round(w_p - 0.01, 2))[1] > record["reset_max_ns"], net["net"]
        else:
            assert net["pmos"]["set_by"] == "minimum width"


def test_limit_just_past_a_width_steps_it_up(inputs, tight):
    spec, cmim, cdac, devices = inputs
    net = next(net for net in tight["nets"] if net["nmos"]["set_by"] == "settling")
    exact_ns = net["nmos"]["settle_ns"] * tight["settle_margin"]
    assert exact_ns < TIGHT_SETTLE_NS

    # a limit on the net's own figure keeps its width, a hair below it takes one step more
    for limit_ns, expected in ((exact_ns * (1 + 1e-9), net["nmos"]["w_um"]),
                               (exact_ns * (1 - 1e-6), round(net["nmos"]["w_um"] + 0.01, 2))):
        again = sizing.size_drivers(tight_spec(spec, limit_ns), cdac, cmim, devices, TIGHT_TRACK_NS)
        assert next(item for item in again["nets"] if item["net"] == net["net"])["nmos"]["w_um"] == expected


def test_load_of_b8_0_by_hand(record):
    # unit at wcs: 1.1 x 1.5 fF/um2 x 1.145^2 um2 + 0.04 fF/um x 4 x 1.145 um
    unit_ff = 1.1 * 1.5 * 1.145**2 + 0.04 * 4 * 1.145
    mim_ff = 64 * unit_ff + 125.71 * 64 / 512
    top_ff = 512 * unit_ff + 125.71 + 82.23
    net = record["nets"][0]
    assert net["net"] == "B8_0"
    assert net["load"]["mim_ff"] == pytest.approx(mim_ff, rel=1e-9)
    assert net["load"]["series_ff"] == pytest.approx(mim_ff * (top_ff - mim_ff) / top_ff, rel=1e-9)
    assert net["load"]["fall_ff"] == pytest.approx(mim_ff * (top_ff - mim_ff) / top_ff + 8.15 + 7.42
                                                   + net["load"]["junction_ff"], rel=1e-9)
    assert net["load"]["rise_ff"] == pytest.approx(mim_ff + 8.15 + 7.42 + net["load"]["junction_ff"], rel=1e-9)
    assert 0 < net["load"]["junction_ff"] < 1.0


def test_end_voltage_is_an_eighth_lsb_at_the_top(record):
    lsb_v = 2 * 1.08 / 1024
    assert record["lsb_v"] == pytest.approx(lsb_v)
    assert record["top_error_v"] == pytest.approx(lsb_v / 8)
    for net in record["nets"]:
        assert net["v_end_v"] * net["load"]["divider"] == pytest.approx(lsb_v / 8, rel=1e-12)


# T_SETTLE
def test_t_settle_per_bit_in_decision_order(record, inputs):
    assert [bit["bit"] for bit in record["bits"]] == [8, 7, 6, 5, 4, 3, 2, 1, 0]
    assert [bit["input"] for bit in record["bits"]] == [f"D{bit}" for bit in range(8, -1, -1)]
    for bit in record["bits"]:
        members = [net for net in record["nets"] if net["bit"] == bit["bit"]]
        assert bit["nets"] == [net["net"] for net in members]
        slowest = max(net["nmos"]["settle_ns"] for net in members) * record["settle_margin"]
        assert slowest <= bit["t_settle_ns"]
        if bit["wait_set_by"] == "settling":
            assert bit["t_settle_ns"] < slowest + 0.1 + 1e-9
        else:
            assert bit["t_settle_ns"] == inputs[0].logic.t_reset_min_ns > slowest
        assert bit["t_settle_ns"] == round(bit["t_settle_ns"], 1)
        assert next(net for net in members if net["net"] == bit["set_by"])["nmos"]["settle_ns"] \
            == max(net["nmos"]["settle_ns"] for net in members)
        assert bit["t_settle_ns"] <= record["settle_max_ns"]
    assert [len(bit["nets"]) for bit in record["bits"][:2]] == [4, 2]


def test_t_settle_takes_the_slowest_net_in_either_order():
    assert sizing.bit_settle_ns([2.0, 3.0], 1.5) == 4.5
    assert sizing.bit_settle_ns([3.0, 2.0], 1.5) == 4.5
    assert sizing.bit_settle_ns([1.01], 1.0) == 1.1
    assert sizing.bit_settle_ns([1.0], 1.0) == 1.0
    assert sizing.bit_settle_ns([0.3], 1.0) == 0.3


@pytest.mark.parametrize("settles", [[], [float("nan")], [-1.0], [0.0, 1.0]])
def test_t_settle_of_garbled_times_fails(settles):
    with pytest.raises(sizing.DriverError):
        sizing.bit_settle_ns(settles, 1.5)


def test_smallest_width_search():
    assert sizing.smallest_width(lambda w_um: w_um >= 0.37) == 0.37
    assert sizing.smallest_width(lambda w_um: w_um > 0.37) == 0.38
    assert sizing.smallest_width(lambda w_um: True) == 0.15
    assert sizing.smallest_width(lambda w_um: w_um >= 99.99) == 99.99
    with pytest.raises(sizing.DriverError, match="no width"):
        sizing.smallest_width(lambda w_um: False)


# LEAKAGE
def test_leakage_total_is_the_sum_of_the_devices(inputs, record):
    devices = inputs[3]
    leakage = record["leakage"]
    assert leakage["corner"] == "ff_hot" and leakage["vref_v"] == 1.32
    assert len(leakage["devices"]) == 2 * len(record["nets"])
    assert leakage["total_na"] == pytest.approx(sum(device["i_na"] for device in leakage["devices"]), rel=1e-12)
    names = {net["nmos"]["name"]: net["nmos"] for net in record["nets"]}
    names.update({net["pmos"]["name"]: net["pmos"] for net in record["nets"]})
    for device in leakage["devices"]:
        sized = names[device["name"]]
        assert (device["w_um"], device["l_um"]) == (sized["w_um"], sized["l_um"])
        if device["device"] == "nmos":
            assert device["vds_v"] == 1.32
            assert device["i_na"] == pytest.approx(devices.ioff_a("ff_hot", "nmos", device["w_um"]) * 1e9, rel=1e-12)
            assert device["i_na"] > 0
        else:
            assert (device["vds_v"], device["i_na"]) == (0.0, 0.0)


# NETLIST
def test_netlist_has_one_inverter_per_net(record):
    text = netlist.render("drivers", drivers=record)
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].startswith("*") and "generated by rovsar from the sizing record" in lines[0]
    ports = lines[1].split()
    assert ports[:2] == [".subckt", "drivers"]
    assert ports[2:] == [f"D{bit}" for bit in range(8, -1, -1)] + [net["net"] for net in record["nets"]] \
        + ["VREF", "VSSA"]
    assert lines[-1] == ".ends drivers"
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    body = [line.split() for line in lines[2:-1]]
    assert all(tokens[0].startswith("X") for tokens in body)
    assert len(body) == 2 * len(record["nets"])
    for net in record["nets"]:
        for device, source, model in (("nmos", "VSSA", "sg13_lv_nmos"), ("pmos", "VREF", "sg13_lv_pmos")):
            found = [tokens for tokens in body if tokens[0] == net[device]["name"]]
            assert len(found) == 1
            assert found[0][1:6] == [net["net"], net["input"], source, source, model]
            assert found[0][6:] == [f"w={net[device]['w_um']}u", f"l={net[device]['l_um']}u"]


# WRONG OR GARBLED INPUT
def test_facts_of_the_wrong_corner_fail(inputs):
    spec, cmim, cdac, devices = inputs
    swapped = replace(devices, mos={**devices.mos, "ss_cold": devices.mos["ff_hot"]})
    with pytest.raises(sizing.DriverError, match="nmos facts given for ss_cold are nmos at ff_hot"):
        sizing.size_drivers(spec, cdac, cmim, swapped, 250.0)


def test_missing_corner_fails(inputs):
    spec, cmim, cdac, devices = inputs
    missing = replace(devices, mos={name: facts for name, facts in devices.mos.items() if name != "ff_hot"})
    with pytest.raises(sizing.DriverError, match="no nmos facts at the fast corner ff_hot"):
        sizing.size_drivers(spec, cdac, cmim, missing, 250.0)


def test_slow_corner_not_characterised_fails(inputs):
    spec, cmim, cdac, devices = inputs
    corners = tuple(replace(corner, name="ss_hot") if corner.role == "slow" else corner for corner in spec.corners)
    with pytest.raises(sizing.DriverError, match="no nmos facts at the slow corner ss_hot"):
        sizing.size_drivers(replace(spec, corners=corners), cdac, cmim, devices, 250.0)


@pytest.mark.parametrize("t_track_ns", [0.0, -250.0, float("nan"), float("inf"), "250", True, None])
def test_garbled_track_time_fails(inputs, t_track_ns):
    spec, cmim, cdac, devices = inputs
    with pytest.raises(sizing.DriverError, match="t_track_ns"):
        sizing.size_drivers(spec, cdac, cmim, devices, t_track_ns)


def garbled_cdacs(cdac):
    short = copy.deepcopy(cdac)
    short["bottom_plates"][0]["units"] = 63
    text = copy.deepcopy(cdac)
    text["bottom_plates"][7]["units"] = "32"
    renamed = copy.deepcopy(cdac)
    renamed["bottom_plates"][3]["net"] = "B8_9"
    no_unit = {key: value for key, value in cdac.items() if key != "unit"}
    no_fixed = copy.deepcopy(cdac)
    no_fixed["bottom_plates"][-1]["bit"] = 0
    return [("hold 511 units", short), ("'32' units", text), ("B8_9: no extracted wiring", renamed),
            ("incomplete", no_unit), ("fixed unit VREF", no_fixed)]


@pytest.mark.parametrize("index", range(5))
def test_garbled_cdac_record_fails(inputs, index):
    spec, cmim, cdac, devices = inputs
    message, garbled = garbled_cdacs(cdac)[index]
    with pytest.raises(sizing.DriverError, match=re.escape(message)):
        sizing.size_drivers(spec, garbled, cmim, devices, 250.0)


def test_unreachable_settling_fails(inputs):
    spec, cmim, cdac, devices = inputs
    with pytest.raises(sizing.DriverError, match="no width"):
        sizing.size_drivers(tight_spec(spec, 0.01), cdac, cmim, devices, 250.0)


def test_unknown_mim_corner_fails(inputs):
    spec, cmim, cdac, _ = inputs
    with pytest.raises(sizing.DriverError, match="MIM corner"):
        sizing.net_loads(spec, cdac, cmim, replace(spec.corner("slow"), passives="nokit"))


def test_mim_follows_the_corner_factor(inputs):
    spec, cmim, cdac, _ = inputs
    slow = spec.corner("slow")
    doubled = sizing.net_loads(spec, cdac, replace(cmim, corner_factor_wcs=2.2), slow)["B8_0"]["mim_ff"]
    assert doubled - sizing.net_loads(spec, cdac, cmim, slow)["B8_0"]["mim_ff"] == pytest.approx(
        64 * 1.1 * 1.5 * 1.145**2, rel=1e-9)
