import re

import numpy as np
import pytest

from rovsar import sim
from rovsar.checks import energy
from rovsar.checks.drivers import within
from rovsar.model import sar

TOLERANCE = 0.10    # ngspice mean energy per conversion against the tool's monotonic figure, relative


@pytest.fixture(scope="module")
def built(array_views):
    return array_views


@pytest.fixture(scope="module")
def simulated(built):
    energy_pj, _ = energy.run(built["spec"], built["cdac"], built["drivers"], built["cdac_netlist"],
                              built["drivers_netlist"], built["folder"] / "run")
    return energy_pj


# NGSPICE AGAINST THE TOOL
def test_energy_against_ngspice(built, simulated):
    predicted = built["cdac"]["energy"]["monotonic"]["pj"]
    difference, passes = within(simulated, predicted, TOLERANCE)
    assert passes, f"ngspice {simulated:.4f} pJ against the tool's {predicted:.4f} pJ ({difference:+.1%})"


def test_factor_of_two_on_the_prediction_fails(built, simulated):
    predicted = built["cdac"]["energy"]["monotonic"]["pj"]
    for scale in (2.0, 0.5):
        assert not within(simulated, scale * predicted, TOLERANCE)[1]


def test_conventional_figure_fails(built, simulated):
    conventional = built["cdac"]["energy"]["conventional"]["pj"]
    assert not within(simulated, conventional, TOLERANCE)[1]


def test_tolerance_edges():
    assert within(1.0999, 1.0, TOLERANCE)[1]
    assert not within(1.1001, 1.0, TOLERANCE)[1]
    assert within(0.9001, 1.0, TOLERANCE)[1]
    assert not within(0.8999, 1.0, TOLERANCE)[1]


# INPUTS AND SEQUENCE
def test_inputs_fixed_by_seed():
    first_v, first_codes = energy.random_inputs(1.2, 10)
    again_v, again_codes = energy.random_inputs(1.2, 10)
    assert np.array_equal(first_v, again_v) and np.array_equal(first_codes, again_codes)
    assert len(first_codes) == 32
    units = np.ones(512)
    assert np.array_equal(first_codes, sar.convert(first_v, units, units, 1.2, 10))
    assert not np.array_equal(first_codes, energy.random_inputs(1.2, 10, seed=2)[1])


def _edges(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    values = [float(value.rstrip("n")) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times), name
    steps = list(zip(points, points[1:]))
    rising = [time for (time, before), (_, after) in steps if after > before]
    falling = [time for (time, before), (_, after) in steps if after < before]
    return rising, falling


def test_each_decision_switches_one_side(built):
    bits = built["drivers"]["bits"]
    code = 0b1011001110
    text, period_ns, convert_ns = energy.sources([0.1, -0.1], [code, 0], bits, 10, 1.2, 1.2, 250.0)
    assert period_ns == pytest.approx(250.0 + convert_ns)
    offsets, _ = energy.switch_offsets_ns(bits)
    for decision, bit in enumerate(bits):
        one = (code >> (9 - decision)) & 1
        switched, held = (("DP", "DN") if one else ("DN", "DP"))
        rising, _ = _edges(text, f"{switched}{bit['bit']}")
        assert rising[0] == pytest.approx(250.0 + offsets[bit["bit"]])
        assert all(edge > period_ns for edge in _edges(text, f"{held}{bit['bit']}")[0])

    # the top plates are released before the first switching
    _, released = _edges(text, "SAMPLE")
    assert released == [pytest.approx(250.0), pytest.approx(period_ns + 250.0)]
    assert offsets[bits[0]["bit"]] == energy.RELEASE_NS > energy.EDGE_NS


# MISSING OR GARBLED RESULT
def test_missing_figure():
    with pytest.raises(sim.SimError, match="printed no energy_pj"):
        energy.energy_from_figures(sim.parse_figures("conversions = 32\n"), 32)


def test_garbled_figure():
    with pytest.raises(sim.SimError, match="unparsed figure"):
        sim.parse_figures("energy_pj = 0.79.1\nconversions = 32\n")


@pytest.mark.parametrize("text", ["energy_pj = 0\nconversions = 32\n", "energy_pj = -0.8\nconversions = 32\n",
                                  "energy_pj = nan\nconversions = 32\n", "energy_pj = 0.8\nconversions = 31\n"])
def test_implausible_figure(text):
    with pytest.raises(sim.SimError):
        energy.energy_from_figures(sim.parse_figures(text), 32)


@pytest.mark.parametrize("measured, predicted", [(float("nan"), 1.0), (1.0, 0.0), (None, 1.0), (1.0, -1.0)])
def test_garbled_comparison(measured, predicted):
    with pytest.raises(ValueError):
        within(measured, predicted, TOLERANCE)


def test_error_line_fails():
    with pytest.raises(sim.SimError, match="Error"):
        sim.parse_figures("Error: unknown subckt: drivers\nenergy_pj = 0.79\n")
