import pytest

from rovsar import sim

from rovsar.sizing import hold


@pytest.mark.parametrize("gate_off, gap", [({"tt": 0.5, "ss_cold": 0.78}, 1.2), ({"ss_cold": 0.78, "tt": 0.5}, 1.2),
                                           ({"tt": 2.0}, 3.0), ({"tt": 2.0001}, 3.1)])
def test_hold_gap_takes_the_slowest_corner_rounded_up(gate_off, gap):
    assert hold.hold_gap_ns(gate_off) == gap


def test_no_gate_off_time_fails():
    with pytest.raises(hold.HoldError):
        hold.hold_gap_ns({})


def test_gate_off_read():
    assert hold.read_gate_off({"gate_off_ns": 0.54, "gate_high": 2.0}, 1.08, 0.2, "run") == 0.54


@pytest.mark.parametrize("figures", [{"gate_off_ns": 0.54, "gate_high": 1.2}, {"gate_off_ns": 0.0, "gate_high": 2.0},
                                     {"gate_off_ns": float("nan"), "gate_high": 2.0}, {"gate_high": 2.0}])
def test_gate_that_never_boosted_or_never_fell_fails(figures):
    with pytest.raises((hold.HoldError, sim.SimError)):
        hold.read_gate_off(figures, 1.08, 0.2, "run")


def test_deck_drops_sample_after_the_track():
    corner = type("Corner", (), {"name": "tt", "vdda_v": 1.2, "process": "tt", "passives": "typ", "temp_c": 27.0})
    text = hold.gate_off_deck(corner, ".subckt bootstrap\n.ends\n", 1.2, 1300.0, 0.14)
    assert "VIN VIN 0 1.2" in text and "CTOP TOP 0 1300.000f" in text
    assert "meas tran gate_off when v(x1.g)=0.1400 fall=1 from=1.000000e-07" in text
