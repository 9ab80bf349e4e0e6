from pathlib import Path

import numpy as np
import pytest

from rovsar import kit, sim
from rovsar.model import weights
from rovsar.spec import ExtractedLoad, load_spec

CASES = Path(__file__).parent / "cases"
TINY = CASES / "cdac_extracted_tiny.spice"
GARBLED = CASES / "cdac_extracted_garbled.spice"
SPEC = Path(__file__).parents[1] / "specs" / "sar10.toml"
VREF_V = 1.2
UNITS = {"B8_0": 64, "B8_1": 64, "B8_2": 64, "B8_3": 64, "B7_0": 64, "B7_1": 64, "B6": 64, "B5": 32, "B4": 16,
         "B3": 8, "B2": 4, "B1": 2, "B0": 1, "VREF": 1}

# simulated against hand fraction; doubling the 0.3 fF from TOP to B5 moves B5 by about 6%
TOLERANCE_PCT = 0.5


@pytest.fixture(scope="module")
def facts():
    return kit.cmim_facts()


def tiny_by_hand(facts):
    unit = facts.capacitance_ff(1.145, 1.145)
    big = facts.capacitance_ff(2.0, 1.5)
    c_ff = {net: 2 * unit for net in ("B8_0", "B8_1", "B8_2", "B8_3", "B7_0", "B7_1", "B6", "B5")}
    c_ff.update({net: unit for net in ("B4", "B3", "B2", "B1", "VREF")})
    c_ff["B8_0"] += 0.5
    c_ff["B5"] += 0.3
    c_ff["B0"] = big + 0.8
    sigma_ff = 21 * unit + big + 0.5 + 0.3 + 0.8 + 5.0 + 2.0
    return {net: c / sigma_ff for net, c in c_ff.items()}, sigma_ff


def edit(tmp_path, old, new, source=TINY):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


# HAND ESTIMATE
def test_hand_fractions_of_tiny_case(facts):
    unit = facts.capacitance_ff(1.145, 1.145)
    expected, sigma_ff = tiny_by_hand(facts)
    hand = weights.hand_weights(TINY, unit, facts)
    assert hand.sigma_ff == pytest.approx(sigma_ff, rel=1e-12)
    assert set(hand.fractions) == set(weights.BOTTOM_NETS)
    for net in weights.BOTTOM_NETS:
        assert hand.fractions[net] == pytest.approx(expected[net], rel=1e-12), net
    assert hand.units["B8_0"] == 2 and hand.units["B4"] == 1 and hand.units["B0"] == 1
    assert hand.c_units("B1") == pytest.approx(1.0)


def test_bottom_couplings_do_not_count(tmp_path, facts):
    unit = facts.capacitance_ff(1.145, 1.145)
    path = edit(tmp_path, "Cw5 B8_0 B8_1 1e-15", "Cw5 B8_0 B8_1 2e-15")
    assert weights.hand_weights(path, unit, facts).fractions == weights.hand_weights(TINY, unit, facts).fractions


def test_two_unit_sizes_need_a_given_unit(facts):
    with pytest.raises(ValueError, match="2 cap_cmim sizes"):
        weights.unit_size_um(TINY, facts)


# SIMULATION AGAINST HAND
def test_simulated_fractions_against_hand(tmp_path, facts):
    unit = facts.capacitance_ff(1.145, 1.145)
    simulated = weights.run_weights(TINY, tmp_path / "run", VREF_V)
    hand = weights.hand_weights(TINY, unit, facts).fractions
    rows = weights.compare(simulated, hand, TOLERANCE_PCT)
    assert [row[0] for row in rows] == list(weights.BOTTOM_NETS)
    assert all(row[4] for row in rows), rows

    doubled = weights.hand_weights(edit(tmp_path, "Cw1 B5 TOP 3e-16", "Cw1 B5 TOP 6e-16"), unit, facts).fractions
    rows = {row[0]: row for row in weights.compare(simulated, doubled, TOLERANCE_PCT)}
    assert not rows["B5"][4]
    assert rows["B5"][3] < -5.0


@pytest.mark.parametrize("scale, within", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_compare_limit(scale, within):
    hand = {net: units / 600 for net, units in UNITS.items()}
    simulated = dict(hand, B3=hand["B3"] * scale)
    rows = {row[0]: row for row in weights.compare(simulated, hand, 0.5)}
    assert rows["B3"][4] is within
    assert all(row[4] for net, row in rows.items() if net != "B3")


def test_compare_missing_net():
    hand = {net: units / 600 for net, units in UNITS.items()}
    simulated = {net: value for net, value in hand.items() if net != "B6"}
    with pytest.raises(ValueError, match="B6"):
        weights.compare(simulated, hand)


# MISSING AND GARBLED INPUT
def test_missing_netlist(tmp_path, facts):
    missing = tmp_path / "cdac.spice"
    with pytest.raises(ValueError, match="cannot be read"):
        weights.hand_weights(missing, 2.0, facts)
    with pytest.raises(ValueError, match="cannot be read"):
        weights.run_weights(missing, tmp_path / "run", VREF_V)
    assert not (tmp_path / "run").exists()


def test_garbled_case_file(facts):
    with pytest.raises(ValueError, match=r"garbled.spice:6: 'Cw1 B5 TOP'"):
        weights.hand_weights(GARBLED, 2.0, facts)


@pytest.mark.parametrize("old, new, message", [
    ("X16 TOP B4 cap_cmim l=1.145u w=1.145u", "X16 TOP B4 cap_cmim l=1.145u", "needs both w and l"),
    ("X17 TOP B3 cap_cmim l=1.145u w=1.145u", "X17 TOP B3 cap_cmim w=1.145u", "needs both w and l"),
    ("X18 TOP B2 cap_cmim l=1.145u w=1.145u", "X18 TOP B2 cap_cmim l=1.145u w=", "value ''"),
    ("X18 TOP B2 cap_cmim l=1.145u w=1.145u", "X18 TOP B2 cap_cmim l=1.145u w=1.145u m=2", "'m=2'"),
    ("X19 TOP B1 cap_cmim l=1.145u w=1.145u", "X19 TOP B1 cap_mim l=1.145u w=1.145u", "only cap_cmim"),
    ("Cw2 TOP B0 0.8f", "Cw2 TOP B0 0.8.1f", "value '0.8.1f'"),
    ("Cw2 TOP B0 0.8f", "Cw2 TOP B0 -0.8f", "must be positive"),
    ("Cw3 TOP VSSA 5e-15", "Cw3 TOP VSSA", "expected C name node node value"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate TOP 0 1m", "resistor on TOP"),
    ("Rsubstrate untied_substrate 0 1m", "Lsubstrate untied_substrate 0 1m", "element not understood"),
    (".subckt cdac TOP B8_0", ".subckt cdac B8_0 TOP", "ports must be"),
    (".subckt cdac TOP", ".subckt cdac2 TOP", "only one .subckt cdac"),
    (".ends cdac\n", ".ends cdac\nCw9 TOP B1 1f\n", "outside .subckt cdac"),
    (".ends cdac\n", "", "has no .ends"),
])
def test_garbled_line(tmp_path, facts, old, new, message):
    with pytest.raises(ValueError, match=message) as error:
        weights.hand_weights(edit(tmp_path, old, new), 2.0, facts)
    if new and "\n" not in new and not new.startswith(".subckt"):
        assert repr(new) in str(error.value)


def test_no_subckt(tmp_path, facts):
    path = tmp_path / "cdac.spice"
    path.write_text("* empty\nC1 TOP B0 1f\n")
    with pytest.raises(ValueError, match="outside .subckt cdac"):
        weights.hand_weights(path, 2.0, facts)
    path.write_text("* nothing at all\n")
    with pytest.raises(ValueError, match="no .subckt cdac"):
        weights.hand_weights(path, 2.0, facts)


def test_net_without_capacitance(tmp_path, facts):
    path = edit(tmp_path, "X19 TOP B1 cap_cmim l=1.145u w=1.145u\n", "")
    with pytest.raises(ValueError, match="no capacitance from TOP to B1"):
        weights.hand_weights(path, 2.0, facts)


def output(skip=None, **values):
    fractions = {net: units / 600 for net, units in UNITS.items()}
    fractions.update(values)
    return "".join(f"weight_{net.lower()} = {value!r}\n" for net, value in fractions.items() if net != skip)


def test_figures_read_back():
    fractions = weights.fractions_from_figures(sim.parse_figures(output()))
    assert fractions["B8_0"] == 64 / 600 and fractions["VREF"] == 1 / 600


def test_missing_figure():
    with pytest.raises(sim.SimError, match="printed no weight_b0"):
        weights.fractions_from_figures(sim.parse_figures(output(skip="B0")))


def test_garbled_figure():
    text = output().replace("weight_b2 = ", "weight_b2 = 1.2e-3.")
    with pytest.raises(sim.SimError, match="unparsed figure"):
        weights.fractions_from_figures(sim.parse_figures(text))


@pytest.mark.parametrize("value", [0.0, -0.01, 1.0])
def test_figure_outside_a_fraction(value):
    with pytest.raises(ValueError, match="weight_B4"):
        weights.fractions_from_figures(sim.parse_figures(output(B4=value)))


# SYSTEMATIC LINEARITY
def nominal(attenuation=0.9, **extra_units):
    return {net: (units + extra_units.get(net, 0.0)) / 512 * attenuation for net, units in UNITS.items()}


def hand_edges(msb_error, bit7_error):
    # edges in units, bit 8 at 256 + msb_error and bit 7 at 128 + bit7_error on both sides
    sub = np.concatenate([-(np.arange(255, 0, -1) + bit7_error), [0.0], np.arange(1, 256) + bit7_error])
    upper = 256 + msb_error + sub
    return np.concatenate([-upper[::-1], [0.0], upper])


def hand_linearity(edges):
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(len(edges))
    return dnl, inl


def test_ideal_array():
    result = weights.systematic_linearity(nominal())
    assert result["attenuation"] == pytest.approx(0.9)
    assert result["weights_lsb"] == pytest.approx([256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
    assert result["dnl_max_lsb"] < 1e-9 and result["inl_max_lsb"] < 1e-9


# the MSB step is 1 + msb_error - bit7_error wide and the bit-7 steps 1 + bit7_error
@pytest.mark.parametrize("msb_error, bit7_error, sign", [(0.5, -0.2, 1), (-0.2, 0.5, -1)])
def test_greatest_dnl_in_both_orders(msb_error, bit7_error, sign):
    result = weights.systematic_linearity(nominal(B8_0=msb_error, B7_0=bit7_error))
    dnl, inl = hand_linearity(hand_edges(msb_error, bit7_error))
    worst = dnl[np.abs(dnl).argmax()]
    assert np.sign(worst) == sign and abs(worst) == pytest.approx(0.7, abs=0.01)
    assert result["dnl_max_lsb"] == pytest.approx(abs(worst), abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(np.abs(inl).max(), abs=1e-9)


@pytest.mark.parametrize("msb_error", [0.3, -0.5])
def test_inl_of_one_msb_error(msb_error):
    result = weights.systematic_linearity(nominal(B8_2=msb_error))
    lsb = 1 + msb_error / 511
    assert result["inl_max_lsb"] == pytest.approx(abs(msb_error) * 510 / 511 / lsb, abs=1e-9)
    assert result["dnl_max_lsb"] == pytest.approx(abs((1 + msb_error) / lsb - 1), abs=1e-9)


def test_attenuation_does_not_move_linearity():
    first = weights.systematic_linearity(nominal(0.95, B6=0.3))
    second = weights.systematic_linearity(nominal(0.7, B6=0.3))
    assert second["attenuation"] == pytest.approx(0.7 * 512.3 / 512)
    assert second["dnl_max_lsb"] == pytest.approx(first["dnl_max_lsb"], abs=1e-9)
    assert second["weights_lsb"] == pytest.approx(first["weights_lsb"])


@pytest.mark.parametrize("change, message", [
    ({"VREF": None}, "VREF missing"),
    ({"B3": None}, r"bits \[3\]"),
    ({"B2": 0.0}, "B2 is 0.0"),
    ({"B2": float("nan")}, "B2 is nan"),
    ({"B9X": 0.001}, "neither a bit net"),
    ({"B8_0": 0.5}, "more than the whole top plate"),
])
def test_garbled_fractions(change, message):
    fractions = nominal()
    for net, value in change.items():
        if value is None:
            del fractions[net]
        else:
            fractions[net] = value
    with pytest.raises(ValueError, match=message):
        weights.systematic_linearity(fractions)


# REPORT
def test_report_on_tiny_case(tmp_path, capsys):
    code = weights.main([str(TINY), "--folder", str(tmp_path / "run"), "--vref-v", "1.2", "--unit-c-ff", "2.0"])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "B8_0" in printed and "max |DNL|" in printed and "PASS" in printed


@pytest.mark.parametrize("scale, code", [(1.004, 0), (1.006, 1)])
def test_report_exit_code(tmp_path, monkeypatch, capsys, facts, scale, code):
    def scaled(path, folder, vref_v):
        hand = weights.hand_weights(path, 2.0, facts).fractions
        return dict(hand, B1=hand["B1"] * scale)
    monkeypatch.setattr(weights, "run_weights", scaled)
    assert weights.main([str(TINY), "--vref-v", "1.2", "--unit-c-ff", "2.0"]) == code
    assert ("FAIL B1" in capsys.readouterr().out) is bool(code)


def test_report_on_missing_netlist(tmp_path, capsys):
    assert weights.main([str(tmp_path / "cdac.spice"), "--folder", str(tmp_path / "run"), "--vref-v", "1.2"]) == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("dnl, inl, failed", [
    (0.1, 0.2, []),
    (0.1001, 0.2, ["|DNL|"]),
    (0.1, 0.2001, ["|INL|"]),
    (0.2001, 0.1001, ["|DNL|"]),
    (0.1001, 0.2001, ["|DNL|", "|INL|"]),
    (float("nan"), 0.1, ["|DNL|"]),
])
def test_budget_failures(dnl, inl, failed):
    failures = weights.budget_failures({"dnl_max_lsb": dnl, "inl_max_lsb": inl}, 0.1, 0.2)
    assert [label for label in ("|DNL|", "|INL|") if any(label in failure for failure in failures)] == failed


def test_report_budget(tmp_path, capsys):
    arguments = [str(TINY), "--folder", str(tmp_path / "run"), "--unit-c-ff", "2.0"]
    assert weights.main(arguments) == 0
    assert weights.main(arguments + ["--budget"]) == 1
    assert "linearity: FAIL systematic |DNL|" in capsys.readouterr().out


# EXTRACTED LOAD
def tiny_load_by_hand():
    # MIM instances count nowhere, so only the Cw lines of the case file appear here
    net_ground_ff = dict.fromkeys(weights.BOTTOM_NETS, 0.0)
    net_coupling_ff = dict.fromkeys(weights.BOTTOM_NETS, 0.0)
    net_ground_ff["B0"] = 1.0 + 0.4
    net_coupling_ff["B8_0"] = net_coupling_ff["B8_1"] = 1.0
    return ExtractedLoad(5.0 + 2.0, 0.5 + 0.3 + 0.8, net_ground_ff, net_coupling_ff)


def tiny_load(path=TINY, facts=None):
    return weights.extracted_load(weights.read_netlist(path, facts))


def close(first, second):
    return (first.top_ground_ff == pytest.approx(second.top_ground_ff, abs=1e-9)
            and first.top_wiring_ff == pytest.approx(second.top_wiring_ff, abs=1e-9)
            and first.net_ground_ff == pytest.approx(second.net_ground_ff, abs=1e-9)
            and first.net_coupling_ff == pytest.approx(second.net_coupling_ff, abs=1e-9))


def test_load_of_tiny_case(facts):
    load = tiny_load(facts=facts)
    assert close(load, tiny_load_by_hand())
    assert list(load.net_ground_ff) == list(load.net_coupling_ff) == list(weights.BOTTOM_NETS)


def test_load_nets_are_the_spec_nets(facts):
    load, committed = tiny_load(facts=facts), load_spec(SPEC).cdac_extracted
    assert set(load.net_ground_ff) == set(committed.net_ground_ff)
    assert set(load.net_coupling_ff) == set(committed.net_coupling_ff)


@pytest.mark.parametrize("line", [
    "Cw8 VSSA untied_substrate 3e-15",
    "Cw8 TOP TOP 3e-15",
    "Cw8 B4 B4 3e-15",
    "X24 VSSA B2 cap_cmim l=1.145u w=1.145u",
])
def test_load_ignores(tmp_path, facts, line):
    path = edit(tmp_path, ".ends cdac\n", f"{line}\n.ends cdac\n")
    assert close(tiny_load(path, facts), tiny_load_by_hand())


@pytest.mark.parametrize("line, figure, field", [
    ("Cw8 B3 TOP 2e-15", "top_wiring_ff", None),
    ("Cw8 untied_substrate TOP 2e-15", "top_ground_ff", None),
    ("Cw8 VSSA B3 2e-15", "net_ground_ff", "B3"),
    ("Cw8 B3 untied_substrate 2e-15", "net_ground_ff", "B3"),
    ("Cw8 B3 VREF 2e-15", "net_coupling_ff", "B3"),
])
def test_load_adds_each_kind(tmp_path, facts, line, figure, field):
    load = tiny_load(edit(tmp_path, ".ends cdac\n", f"{line}\n.ends cdac\n"), facts)
    before = getattr(tiny_load_by_hand(), figure)
    after = getattr(load, figure)
    if field is None:
        assert after == pytest.approx(before + 2.0, abs=1e-9)
    else:
        assert after[field] == pytest.approx(before[field] + 2.0, abs=1e-9)
        if figure == "net_coupling_ff":
            assert after["VREF"] == pytest.approx(before["VREF"] + 2.0, abs=1e-9)


def test_load_with_floating_metal(tmp_path, facts):
    path = edit(tmp_path, "Cw7 B0 untied_substrate 4e-16", "Cw7 B0 net_12_3_ 4e-16")
    with pytest.raises(ValueError, match="NET_12_3_ is neither a port nor the substrate"):
        tiny_load(path, facts)


def committed_load(**figures):
    net_ground_ff = {net: 10.0 for net in weights.BOTTOM_NETS}
    net_coupling_ff = {net: 10.0 for net in weights.BOTTOM_NETS}
    load = {"top_ground_ff": 80.0, "top_wiring_ff": 120.0}
    for name, value in figures.items():
        key, _, net = name.partition("__")
        if net:
            (net_ground_ff if key == "net_ground_ff" else net_coupling_ff)[net] = value
        else:
            load[key] = value
    return ExtractedLoad(load["top_ground_ff"], load["top_wiring_ff"], net_ground_ff, net_coupling_ff)


def test_same_load_passes():
    assert weights.load_failures(committed_load(), committed_load()) == []
    committed = load_spec(SPEC).cdac_extracted
    assert weights.load_failures(committed, committed) == []
    assert len(weights.load_figures(committed, committed)) == 30


# 5% of the committed figure and 0.5 fF; a figure fails only past both
@pytest.mark.parametrize("committed_ff, extracted_ff, fails", [
    (20.0, 21.02, True),     # +5.1%, 1.02 fF
    (20.0, 20.98, False),    # +4.9%, 0.98 fF
    (20.0, 18.98, True),     # -5.1%
    (20.0, 19.02, False),    # -4.9%
    (2.0, 2.48, False),      # +24%, 0.48 fF
    (2.0, 2.52, True),       # +26%, 0.52 fF
    (2.0, 1.52, False),      # -24%, 0.48 fF
    (2.0, 1.48, True),       # -26%, 0.52 fF
    (0.0, 0.48, False),
    (0.0, 0.52, True),
    (20.0, 40.0, True),      # factor of 2
    (20.0, 10.0, True),
])
@pytest.mark.parametrize("figure", ["top_ground_ff", "top_wiring_ff", "net_ground_ff__B5", "net_coupling_ff__VREF"])
def test_load_limit(figure, committed_ff, extracted_ff, fails):
    failures = weights.load_failures(committed_load(**{figure: extracted_ff}),
                                     committed_load(**{figure: committed_ff}))
    name = figure.replace("__", ".")
    assert failures == ([f"{name} extracted {extracted_ff:.2f} fF against {committed_ff:.2f} fF committed"]
                        if fails else [])


@pytest.mark.parametrize("first_ff, second_ff, fails", [(20.0, 21.2, True), (20.0, 20.8, False)])
def test_load_in_both_orders(first_ff, second_ff, fails):
    first, second = committed_load(net_ground_ff__B2=first_ff), committed_load(net_ground_ff__B2=second_ff)
    assert bool(weights.load_failures(first, second)) is fails
    assert bool(weights.load_failures(second, first)) is fails


def test_every_failure_listed():
    failures = weights.load_failures(committed_load(top_wiring_ff=130.0, net_coupling_ff__B8_3=5.0),
                                     committed_load(net_ground_ff__B1=12.0))
    assert [failure.split()[0] for failure in failures] == [
        "top_wiring_ff", "net_ground_ff.B1", "net_coupling_ff.B8_3"]


@pytest.mark.parametrize("side", ["extracted", "committed"])
@pytest.mark.parametrize("key", ["net_ground_ff", "net_coupling_ff"])
def test_load_missing_net(side, key):
    short = committed_load()
    del getattr(short, key)["B6"]
    extracted, committed = (short, committed_load()) if side == "extracted" else (committed_load(), short)
    where = "extraction" if side == "extracted" else "spec"
    assert weights.load_failures(extracted, committed) == [f"{key}.B6 missing in the {where}"]


def test_load_extra_net():
    extracted = committed_load()
    extracted.net_ground_ff["B9"] = 10.0
    assert weights.load_failures(extracted, committed_load()) == ["net_ground_ff.B9 missing in the spec"]


@pytest.mark.parametrize("value", [float("nan"), -1.0, float("inf"), None, "8.15", True])
@pytest.mark.parametrize("figure", ["top_ground_ff", "net_ground_ff__B4"])
def test_garbled_committed_load(figure, value):
    committed = committed_load(**{figure: value})
    extracted = committed_load(**{figure: 10.0 if figure.startswith("net") else 80.0})
    failures = weights.load_failures(extracted, committed)
    assert len(failures) == 1
    if value is None:
        assert "missing in the spec" in failures[0]
    else:
        assert f"committed {value!r} is not a capacitance" in failures[0]


@pytest.mark.parametrize("value", [float("nan"), -0.5])
def test_garbled_extracted_load(value):
    failures = weights.load_failures(committed_load(top_wiring_ff=value), committed_load())
    assert failures == [f"top_wiring_ff extracted {value!r} is not a capacitance"]


def tiny_spec(tmp_path, top_ground_ff=7.0):
    load = tiny_load_by_hand()
    section = [f"[cdac_extracted]\ntop_ground_ff = {top_ground_ff}\ntop_wiring_ff = {load.top_wiring_ff}\n"]
    for key in ("net_ground_ff", "net_coupling_ff"):
        section.append(f"\n[cdac_extracted.{key}]\n")
        section += [f"{net} = {value}\n" for net, value in getattr(load, key).items()]
    text = SPEC.read_text()
    start, end = text.index("[cdac_extracted]"), text.index("[bootstrap]")
    path = tmp_path / "spec.toml"
    path.write_text(text[:start] + "".join(section) + "\n" + text[end:])
    return path


@pytest.fixture
def hand_run(monkeypatch, facts):
    def run(path, folder, vref_v):
        return weights.hand_weights(path, 2.0, facts).fractions
    monkeypatch.setattr(weights, "run_weights", run)


@pytest.mark.parametrize("top_ground_ff, code", [(7.0, 0), (7.7, 1)])
def test_report_loads(tmp_path, hand_run, capsys, top_ground_ff, code):
    spec = tiny_spec(tmp_path, top_ground_ff)
    assert weights.main([str(TINY), "--spec", str(spec), "--unit-c-ff", "2.0", "--loads"]) == code
    printed = capsys.readouterr().out
    assert "weights: PASS" in printed
    assert "top_ground_ff" in printed and "net_coupling_ff.VREF" in printed
    if code:
        assert "loads: FAIL top_ground_ff extracted 7.00 fF against 7.70 fF committed" in printed
    else:
        assert "loads: PASS 30 wiring figures" in printed


def test_report_loads_against_sar10(hand_run, capsys):
    arguments = [str(TINY), "--spec", str(SPEC), "--unit-c-ff", "2.0"]
    assert weights.main(arguments) == 0
    assert "loads:" not in capsys.readouterr().out
    assert weights.main(arguments + ["--loads"]) == 1
    assert "loads: FAIL top_ground_ff extracted 7.00 fF against 82.23 fF committed" in capsys.readouterr().out


def test_report_loads_without_spec(tmp_path, capsys):
    arguments = [str(TINY), "--spec", str(tmp_path / "spec.toml"), "--vref-v", "1.2", "--unit-c-ff", "2.0", "--loads"]
    assert weights.main(arguments) == 2
    assert "no such file" in capsys.readouterr().err


def test_report_loads_with_floating_metal(tmp_path, hand_run, capsys):
    path = edit(tmp_path, "Cw7 B0 untied_substrate 4e-16", "Cw7 B0 net_12_3_ 4e-16")
    assert weights.main([str(path), "--spec", str(tiny_spec(tmp_path)), "--unit-c-ff", "2.0", "--loads"]) == 2
    assert "neither a port nor the substrate" in capsys.readouterr().err
