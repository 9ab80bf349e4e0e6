import math
import os
from pathlib import Path

import pytest

from rovsar import kit, sim
from rovsar.sizing import kit_facts
from rovsar.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MOS_DECK = (CASES / "mos_op.sp").read_text()
RHIGH_DECK = (CASES / "rhigh_op.sp").read_text()

LEAKAGE_TOLERANCE = 0.10    # curve point against a hand-run operating point, relative
MOS_TOLERANCE = 0.10        # triode conductance and idsat of the fit against ngspice, relative
RHIGH_TOLERANCE = 0.02      # resistance from the two-length line against ngspice, relative
HAND_VDS_V = 0.002          # triode point of the hand deck, apart from the kit's own 5 mV


def close(measured, predicted, tolerance):
    return abs(measured / predicted - 1.0) <= tolerance


def hand_current(folder, corner, model, w_um, l_um, vd, vg, vs, vb):
    deck = MOS_DECK.format(models=sim.models_dir(kit.kit_root()), process=corner.process, temp_c=corner.temp_c,
                           model=model, w_um=w_um, l_um=l_um, vd=vd, vg=vg, vs=vs, vb=vb)
    (current,) = sim.require(sim.run(deck, folder, "hand"), ["drain_a"])
    return current


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "sar10.toml")


# LEAKAGE CURVE
@pytest.fixture(scope="module")
def leakage(spec, tmp_path_factory):
    return kit_facts.leakage_curves([spec.corner("fast")], tmp_path_factory.mktemp("leakage"))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_leakage_point_against_ngspice(spec, leakage, tmp_path, device):
    corner = spec.corner("fast")
    vdda = corner.vdda_v
    if device == "nmos":
        measured = hand_current(tmp_path, corner, "sg13_lv_nmos", 1.0, 0.5, vd=vdda, vg=0, vs=0, vb=0)
    else:
        measured = hand_current(tmp_path, corner, "sg13_lv_pmos", 1.0, 0.5, vd=0, vg=vdda, vs=vdda, vb=vdda)
    predicted = dict(leakage[device][corner.name])[0.5]
    assert close(measured, predicted, LEAKAGE_TOLERANCE), (device, measured, predicted)
    assert not close(measured, 2 * predicted, LEAKAGE_TOLERANCE)
    assert not close(2 * measured, predicted, LEAKAGE_TOLERANCE)


def test_leakage_curve_covers_every_length(spec, leakage):
    for device in ("nmos", "pmos"):
        curve = leakage[device][spec.corner("fast").name]
        assert [length for length, _ in curve] == list(kit_facts.LEAKAGE_LENGTHS_UM)


# ON-STATE FIT
@pytest.fixture(scope="module")
def typical(spec, tmp_path_factory):
    """The nmos L = 0.13 um facts at tt, and the vectors ngspice printed for them."""
    printed = {}
    real_run_values = sim.run_values

    def recording(*arguments, **options):
        printed.update(real_run_values(*arguments, **options))
        return printed

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sim, "run_values", recording)
        facts = kit_facts.mos_facts(spec.corner("typical"), [("nmos", 0.13)], tmp_path_factory.mktemp("mos"))
    return facts[("nmos", 0.13)], dict(printed)


def test_triode_conductance_against_ngspice(spec, typical, tmp_path):
    mos, _ = typical
    corner = spec.corner("typical")
    vsb, vgs = 0.6, 1.0
    current = hand_current(tmp_path, corner, "sg13_lv_nmos", 4.0, 0.13,
                           vd=vsb + HAND_VDS_V, vg=vsb + vgs, vs=vsb, vb=0)
    measured = current / HAND_VDS_V
    predicted = float(mos.gds_s(4.0, vgs, vsb))
    assert close(measured, predicted, MOS_TOLERANCE), (measured, predicted)
    assert not close(measured, 2 * predicted, MOS_TOLERANCE)
    assert not close(2 * measured, predicted, MOS_TOLERANCE)


def test_idsat_against_ngspice(spec, typical, tmp_path):
    mos, _ = typical
    corner = spec.corner("typical")
    measured = hand_current(tmp_path, corner, "sg13_lv_nmos", 4.0, 0.13, vd=corner.vdda_v, vg=1.0, vs=0, vb=0)
    predicted = float(mos.idsat_a(4.0, 1.0))
    assert close(measured, predicted, MOS_TOLERANCE), (measured, predicted)
    assert not close(measured, 2 * predicted, MOS_TOLERANCE)
    assert not close(2 * measured, predicted, MOS_TOLERANCE)


def test_width_blend_lies_between_neighbours(typical):
    mos, _ = typical
    grid = [facts.w_um for facts in mos.widths]
    assert grid == sorted(grid)
    for low, high in zip(grid, grid[1:]):
        middle = math.sqrt(low * high)
        ron = float(mos.ron_ohm(middle, 1.0, 0.6))
        ends = (float(mos.ron_ohm(low, 1.0, 0.6)), float(mos.ron_ohm(high, 1.0, 0.6)))
        assert min(ends) < ron < max(ends), (low, middle, high)

        # per um of width the blend must stay between the two grid devices, too
        per_um = ron * middle
        ends_per_um = (ends[0] * low, ends[1] * high)
        assert min(ends_per_um) <= per_um <= max(ends_per_um), (low, middle, high)


# RHIGH
def test_rhigh_against_ngspice(spec, tmp_path):
    corner = spec.corner("typical")
    facts = kit_facts.rhigh_facts(corner, tmp_path / "facts")
    assert facts.w_um == 0.5
    deck = RHIGH_DECK.format(models=sim.models_dir(kit.kit_root()), passives=corner.passives,
                             temp_c=corner.temp_c, w_um=0.5, l_um=20)
    (measured,) = sim.require(sim.run(deck, tmp_path / "hand", "rhigh"), ["r_ohm"])
    predicted = facts.resistance_ohm(20.0)
    assert close(measured, predicted, RHIGH_TOLERANCE), (measured, predicted)
    assert not close(measured, 2 * predicted, RHIGH_TOLERANCE)
    assert not close(2 * measured, predicted, RHIGH_TOLERANCE)


# KIT NAME AND ROOT
def test_nokit(spec, tmp_path):
    corner = spec.corner("typical")
    with pytest.raises(kit.KitError, match="nokit"):
        kit_facts.leakage_curves([corner], tmp_path, kit="nokit", pdk_root=PDK_ROOT)
    with pytest.raises(kit.KitError, match="nokit"):
        kit_facts.mos_facts(corner, [("nmos", 0.13)], tmp_path, kit="nokit", pdk_root=PDK_ROOT)


def test_pdk_root_reaches_ngspice(spec, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    corner = spec.corner("typical")
    curves = kit_facts.leakage_curves([corner], tmp_path / "leakage", lengths_um=(0.5,), pdk_root=PDK_ROOT)
    assert curves["nmos"][corner.name][0][1] > 0
    facts = kit_facts.mos_facts(corner, [("nmos", 0.13)], tmp_path / "mos", pdk_root=PDK_ROOT, widths_um=(1.0,))
    assert facts[("nmos", 0.13)].widths[0].ioff_a_um > 0
    assert kit_facts.rhigh_facts(corner, tmp_path / "rhigh", pdk_root=PDK_ROOT).ohm_per_um > 0


# MISSING OR GARBLED RESULTS
def first_model_vector(printed):
    return next(name for name in printed if name.startswith("@"))


@pytest.mark.parametrize("garble, message", [
    (lambda printed: printed.pop("vd0#branch"), "printed no vd0#branch"),
    (lambda printed: printed.pop(first_model_vector(printed)), "printed no @"),
    (lambda printed: printed.clear(), "printed no"),
    (lambda printed: printed.update({"vd0#branch": math.nan}), "not finite"),
    (lambda printed: printed.update({first_model_vector(printed): math.inf}), "not finite"),
])
def test_mos_facts_garbled_result(spec, typical, tmp_path, monkeypatch, garble, message):
    printed = dict(typical[1])
    garble(printed)
    monkeypatch.setattr(sim, "run_values", lambda *arguments, **options: printed)
    with pytest.raises(kit.KitError, match=message):
        kit_facts.mos_facts(spec.corner("typical"), [("nmos", 0.13)], tmp_path)


def test_mos_facts_failed_run(spec, tmp_path, monkeypatch):
    def failing(*arguments, **options):
        raise sim.SimError("ngspice exited with 1")

    monkeypatch.setattr(sim, "run_values", failing)
    with pytest.raises(kit.KitError, match="exited with 1"):
        kit_facts.mos_facts(spec.corner("typical"), [("nmos", 0.13)], tmp_path)


def leakage_figures(count):
    figures = {}
    for index in range(count):
        figures[f"ioff_nmos_{index}"] = 1e-9
        figures[f"ioff_pmos_{index}"] = 1e-10
    return figures


@pytest.mark.parametrize("change, message", [
    ({"ioff_nmos_1": None}, "printed no ioff_nmos_1"),
    ({"ioff_pmos_0": None}, "printed no ioff_pmos_0"),
    ({"ioff_nmos_0": math.nan}, "not finite"),
    ({"ioff_pmos_1": 0.0}, "pmos off-current is not positive"),
    ({"ioff_nmos_1": -1e-9}, "nmos off-current is not positive"),
])
def test_leakage_garbled_result(spec, tmp_path, monkeypatch, change, message):
    figures = leakage_figures(2)
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    monkeypatch.setattr(sim, "run", lambda *arguments, **options: figures)
    with pytest.raises(kit.KitError, match=message):
        kit_facts.leakage_curves([spec.corner("fast")], tmp_path, lengths_um=(0.13, 0.5))


def test_leakage_fake_run_reads_back(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", lambda *arguments, **options: leakage_figures(2))
    curves = kit_facts.leakage_curves([spec.corner("fast")], tmp_path, lengths_um=(0.13, 0.5))
    assert curves["nmos"]["ff_hot"] == ((0.13, 1e-9), (0.5, 1e-9))
    assert curves["pmos"]["ff_hot"] == ((0.13, 1e-10), (0.5, 1e-10))


def test_rhigh_missing_figure(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", lambda *arguments, **options: {"r0": 3.5e4, "r1": 1.3e5, "c0": 1e-15})
    with pytest.raises(kit.KitError, match="printed no c1"):
        kit_facts.rhigh_facts(spec.corner("typical"), tmp_path)


# LEAST LEAKY LENGTH
def test_least_leaky_length_in_either_order():
    curve = [(0.13, 2e-9), (0.5, 1e-9), (1.0, 3e-9)]
    assert kit_facts.least_leaky_length(curve) == 0.5
    assert kit_facts.least_leaky_length(curve[::-1]) == 0.5
    assert kit_facts.least_leaky_length([(0.13, 1e-9), (0.5, 2e-9)]) == 0.13
    assert kit_facts.least_leaky_length([(0.5, 2e-9), (0.13, 1e-9)]) == 0.13


def test_least_leaky_length_tie_takes_the_shorter():
    assert kit_facts.least_leaky_length([(0.13, 1e-9), (0.5, 1e-9)]) == 0.13
    assert kit_facts.least_leaky_length([(0.5, 1e-9), (0.13, 1e-9)]) == 0.13


def test_least_leaky_length_empty():
    with pytest.raises(kit.KitError, match="empty"):
        kit_facts.least_leaky_length([])
    with pytest.raises(kit.KitError, match="empty"):
        kit_facts.least_leaky_length(iter(()))


@pytest.mark.parametrize("current", [math.nan, -1e-9, 0.0, math.inf])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_least_leaky_length_refuses_a_bad_current(current, position):
    curve = [(0.13, 2e-9), (0.5, 1e-9), (1.0, 3e-9)]
    curve[position] = (curve[position][0], current)
    with pytest.raises(kit.KitError, match="not a positive number"):
        kit_facts.least_leaky_length(curve)
