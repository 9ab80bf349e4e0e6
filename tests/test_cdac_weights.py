from pathlib import Path

import numpy as np
import pytest

from rovsar import kit, sim
from rovsar.model import weights

CASES = Path(__file__).parent / "cases"
TINY = CASES / "cdac_extracted_tiny.spice"
GARBLED = CASES / "cdac_extracted_garbled.spice"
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
