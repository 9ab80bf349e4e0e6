import math

import numpy as np
import pytest

from rovsar.sizing import devices, kit_facts
from rovsar.sizing.devices import Devices, discharge_ns
from rovsar.spec import Corner

TOLERANCE = 0.005   # numerical discharge time against R C ln(v_start / v_end), relative


class Resistor:
    """A device that conducts like a resistor of r_ohm_um / w_um, whatever its gate."""

    def __init__(self, r_ohm_um):
        self.r_ohm_um = r_ohm_um

    def current_a(self, w_um, vgs_v, vds_v):
        return w_um * np.asarray(vds_v, dtype=float) / self.r_ohm_um


class Fixed:
    def __init__(self, current):
        self.current = current

    def current_a(self, w_um, vgs_v, vds_v):
        return np.where(np.asarray(vds_v) < 0.1, self.current, 1e-6)


def close(value, expected, tolerance):
    return abs(value / expected - 1.0) <= tolerance


# DISCHARGE TIME
@pytest.mark.parametrize("r_ohm_um, w_um, c_ff, v_start, v_end", [
    (10e3, 1.0, 100.0, 1.2, 0.003),
    (4e3, 8.0, 2000.0, 1.08, 0.5),
    (25e3, 0.5, 10.0, 1.32, 1e-4),
])
def test_discharge_is_rc_log(r_ohm_um, w_um, c_ff, v_start, v_end):
    expected_ns = r_ohm_um / w_um * c_ff * 1e-15 * math.log(v_start / v_end) * 1e9
    time_ns = discharge_ns(Resistor(r_ohm_um), w_um, 1.2, c_ff, v_start, v_end)
    assert close(time_ns, expected_ns, TOLERANCE), (time_ns, expected_ns)
    assert not close(time_ns, 2 * expected_ns, TOLERANCE)
    assert not close(2 * time_ns, expected_ns, TOLERANCE)


@pytest.mark.parametrize("v_start, v_end", [
    (1.2, 1.2),
    (1.2, 1.3),
    (1.2, 0.0),
    (1.2, -0.1),
])
def test_discharge_bad_swing(v_start, v_end):
    with pytest.raises(ValueError, match="v_end"):
        discharge_ns(Resistor(10e3), 1.0, 1.2, 100.0, v_start, v_end)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan])
def test_discharge_without_current(current):
    with pytest.raises(ValueError, match="no current"):
        discharge_ns(Fixed(current), 1.0, 1.2, 100.0, 1.2, 0.01)


def test_discharge_off_device():
    with pytest.raises(ValueError, match="no current"):
        discharge_ns(Resistor(10e3), 0.0, 1.2, 100.0, 1.2, 0.01)


@pytest.mark.parametrize("c_ff", [0.0, -1e-9, -100.0, math.nan])
def test_refuses_a_capacitance_not_above_zero(c_ff):
    with pytest.raises(ValueError, match="not positive"):
        devices.integrate_ns(lambda voltage: voltage / 10e3, c_ff, 1.2, 0.01)
    with pytest.raises(ValueError, match="not positive"):
        discharge_ns(Resistor(10e3), 1.0, 1.2, c_ff, 1.2, 0.01)


def test_smallest_capacitance_is_taken():
    assert devices.integrate_ns(lambda voltage: voltage / 10e3, 1e-9, 1.2, 0.01) > 0


# current linear in the voltage, zero at -v_offset
@pytest.mark.parametrize("r_ohm, v_offset, c_ff, v_start, v_end", [
    (10e3, 0.0, 100.0, 1.2, 0.003),
    (250e3, 0.0, 5.0, 1.32, 0.6),
    (40e3, 0.3, 20.0, 1.08, 0.01),
])
def test_integrate_is_rc_log(r_ohm, v_offset, c_ff, v_start, v_end):
    expected_ns = r_ohm * c_ff * 1e-15 * math.log((v_start + v_offset) / (v_end + v_offset)) * 1e9
    time_ns = devices.integrate_ns(lambda voltage: (voltage + v_offset) / r_ohm, c_ff, v_start, v_end)
    assert close(time_ns, expected_ns, TOLERANCE), (time_ns, expected_ns)
    assert not close(time_ns, 2 * expected_ns, TOLERANCE)
    assert not close(2 * time_ns, expected_ns, TOLERANCE)


# DEVICE FACTS BY LENGTH
def fake_devices():
    mos = {"tt": {("nmos", 0.5): "nmos at 0.5", ("nmos", 0.13): "nmos at 0.13", ("pmos", 0.13): "pmos at 0.13"}}
    return Devices(leakage={}, lengths_um={"nmos": 0.5, "pmos": 0.13}, mos=mos, rhigh={}, corners={})


def test_facts_by_length():
    devices_ = fake_devices()
    assert devices_.facts("tt", "nmos") == "nmos at 0.5"
    assert devices_.facts("tt", "pmos") == "pmos at 0.13"
    assert devices_.facts("tt", "nmos", 0.13) == "nmos at 0.13"
    assert devices_.facts("tt", "nmos", 0.5) == "nmos at 0.5"


@pytest.mark.parametrize("corner, device, l_um", [
    ("tt", "nmos", 0.3),
    ("tt", "pmos", 0.5),
    ("ff_hot", "nmos", None),
])
def test_facts_not_characterised(corner, device, l_um):
    with pytest.raises(KeyError):
        fake_devices().facts(corner, device, l_um)


# LENGTH CHOICE IN CHARACTERISE
CORNERS = (
    Corner("tt", "typical", "tt", 1.2, 27.0, "typ"),
    Corner("ss_cold", "slow", "ss", 1.08, -40.0, "wcs"),
    Corner("ff_hot", "fast", "ff", 1.32, 85.0, "bcs"),
)


class FakeSpec:
    corners = CORNERS

    def corner(self, role):
        return next(corner for corner in CORNERS if corner.role == role)


@pytest.mark.parametrize("order", [1, -1])
def test_characterise_picks_lengths_at_the_fast_corner(tmp_path, monkeypatch, order):
    # the least leaky nmos is 0.5 um at ff_hot and 0.13 um elsewhere
    nmos = {"tt": ((0.13, 1e-11), (0.5, 2e-11)), "ss_cold": ((0.13, 1e-12), (0.5, 3e-12)),
            "ff_hot": ((0.13, 2e-9), (0.5, 1e-9))}
    pmos = {"tt": ((0.13, 1e-11), (0.5, 1e-12)), "ss_cold": ((0.13, 1e-12), (0.5, 1e-13)),
            "ff_hot": ((0.13, 4e-9), (0.5, 3e-10))}
    curves = {"nmos": {name: curve[::order] for name, curve in nmos.items()},
              "pmos": {name: curve[::order] for name, curve in pmos.items()}}
    asked = []
    monkeypatch.setattr(kit_facts, "leakage_curves", lambda corners, folder, **options: curves)
    monkeypatch.setattr(kit_facts, "mos_facts", lambda corner, needs, folder, **options:
                        asked.append((corner.name, list(needs))) or {key: corner.name for key in needs})
    monkeypatch.setattr(kit_facts, "rhigh_facts", lambda corner, folder, **options: corner.name)

    result = devices.characterise(FakeSpec(), tmp_path, extra=[("nmos", 0.13), ("nmos", 0.5), ["pmos", 1.0]])
    assert result.lengths_um == {"nmos": 0.5, "pmos": 0.13}
    needs = [("nmos", 0.5), ("pmos", 0.13), ("nmos", 0.13), ("pmos", 1.0)]
    assert asked == [(corner.name, needs) for corner in CORNERS]
    assert result.facts("ss_cold", "nmos") == "ss_cold"
    assert result.facts("ff_hot", "pmos", 1.0) == "ff_hot"
    assert set(result.rhigh) == {"tt", "ss_cold", "ff_hot"}
