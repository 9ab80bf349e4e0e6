from pathlib import Path

import pytest

from rovsar import kit, sim

DECK = (Path(__file__).parent / "cases" / "cmim_unit.sp").read_text()
TOLERANCE = 0.001   # relative; the perimeter term alone is 8.5% of the unit


@pytest.mark.parametrize("corner, factor", [("cap_typ", "typ"), ("cap_wcs", "wcs"), ("cap_bcs", "bcs")])
def test_unit_capacitance_against_ngspice(tmp_path, corner, factor):
    facts = kit.cmim_facts()
    scale = {"typ": 1.0, "wcs": facts.corner_factor_wcs, "bcs": facts.corner_factor_bcs}[factor]
    w_um = l_um = 1.145
    deck = DECK.format(models=sim.models_dir(kit.kit_root()), corner=corner, w_um=w_um, l_um=l_um)
    (simulated,) = sim.require(sim.run(deck, tmp_path, "unit"), ["unit_c_f"])
    predicted = facts.capacitance_ff(w_um, l_um, scale) * 1e-15
    assert simulated == pytest.approx(predicted, rel=TOLERANCE)


def test_tolerance_catches_a_doubled_perimeter():
    facts = kit.cmim_facts()
    right = facts.capacitance_ff(1.145, 1.145)
    doubled = right + 2 * facts.perimeter_ff_um * 2 * 1.145
    assert abs(doubled / right - 1) > 10 * TOLERANCE


def test_missing_figure():
    figures = sim.parse_figures("Batch mode\nno figures here\n")
    with pytest.raises(sim.SimError, match="printed no unit_c_f"):
        sim.require(figures, ["unit_c_f"])


def test_error_in_log():
    with pytest.raises(sim.SimError, match="Error"):
        sim.parse_figures("Error: unknown subckt: cap_cmim\nunit_c_f = 2e-15\n")


def test_garbled_figure():
    with pytest.raises(sim.SimError, match="unparsed figure"):
        sim.parse_figures("unit_c_f = 2.1e-15.3\n")


def test_failed_run(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run("* broken deck\nXC1 top 0 nosuchcell\n.end\n", tmp_path, "broken")
