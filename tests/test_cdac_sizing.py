import json
import math
import os
from dataclasses import replace
from pathlib import Path

import pytest

from rovsar.kit import cmim_facts
from rovsar.sizing import cdac
from rovsar.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "sar10.toml")


@pytest.fixture(scope="module")
def kit():
    return cmim_facts(pdk_root=PDK_ROOT)


@pytest.fixture(scope="module")
def sized(spec, kit):
    return cdac.size_cdac(spec, kit)


def with_cdac(spec, **changes):
    return replace(spec, cdac=replace(spec.cdac, **changes))


def test_record(sized):
    assert json.loads(json.dumps(sized)) == sized
    assert set(sized) == {"resolution_bits", "units_per_side", "candidates", "binding", "unit", "ctot_side_ff",
                          "mismatch_yield", "bottom_plates", "energy"}
    assert set(sized["candidates"]) == {"ktc", "mismatch", "smallest_mim"}
    for candidate in sized["candidates"].values():
        assert {"area_um2", "c_ff"} <= set(candidate)
    assert set(sized["unit"]) == {"w_um", "l_um", "area_um2", "c_ff"}
    assert set(sized["mismatch_yield"]) == {"predicted", "target", "samples", "seed", "sigma_pct",
                                            "dnl_limit_lsb", "inl_limit_lsb"}


def test_sar10_unit(sized):
    assert sized["binding"] == "smallest_mim"
    unit = sized["unit"]
    assert (unit["w_um"], unit["l_um"]) == (1.145, 1.145)
    assert unit["area_um2"] == pytest.approx(1.311025)
    assert unit["c_ff"] == pytest.approx(1.5 * 1.311025 + 0.04 * 4 * 1.145)
    assert sized["ctot_side_ff"] == pytest.approx(512 * unit["c_ff"])

    assert sized["candidates"]["ktc"]["area_um2"] < sized["candidates"]["mismatch"]["area_um2"] < 1.311025
    assert sized["candidates"]["mismatch"]["predicted_yield"] >= 0.99

    prediction = sized["mismatch_yield"]
    assert prediction["predicted"] >= prediction["target"] == 0.99
    assert (prediction["samples"], prediction["seed"]) == (200, 1)
    assert prediction["sigma_pct"] == pytest.approx(1.0 / math.sqrt(1.311025))


def test_ktc_hand_value(sized):
    # 2 k 358.15 K over a quarter of (2.16 V / 1024)^2 / 12
    ktc = sized["candidates"]["ktc"]
    assert ktc["ctot_min_ff"] == pytest.approx(106.69, rel=1e-3)
    assert ktc["unit_min_ff"] == pytest.approx(106.69 / 512, rel=1e-3)
    assert (ktc["temperature_c"], ktc["vref_v"], ktc["corner_factor"]) == (85.0, 1.08, 0.9)


@pytest.mark.parametrize("bcs, wcs, least", [(0.9, 1.1, 0.9), (1.1, 0.9, 0.9), (0.95, 0.9, 0.9), (0.9, 0.95, 0.9),
                                             (1.05, 1.1, 1.0)])
def test_ktc_least_corner(spec, kit, bcs, wcs, least):
    candidate = cdac.ktc_candidate(spec, replace(kit, corner_factor_bcs=bcs, corner_factor_wcs=wcs))
    assert candidate["corner_factor"] == least
    w_um = math.sqrt(candidate["area_um2"])
    assert kit.capacitance_ff(w_um, w_um, least) == pytest.approx(candidate["unit_min_ff"], rel=1e-6)


@pytest.mark.parametrize("changes, w_um", [
    ({}, 1.145),
    ({"min_width_um": 1.5}, 1.5),
    ({"via_width_um": 0.6}, 1.32),
    ({"via_enclosure_um": 0.5}, 1.42),
    ({"min_area_um2": 2.0}, 1.415),
    ({"grid_um": 0.01}, 1.15),
])
def test_smallest_mim(kit, changes, w_um):
    candidate = cdac.smallest_mim_candidate(replace(kit, **changes))
    assert candidate["w_um"] == w_um
    assert candidate["area_um2"] == pytest.approx(w_um * w_um)


def ktc_fraction(spec, kit, area_um2):
    # the noise fraction at which kT/C needs exactly this area
    ktc = cdac.ktc_candidate(spec, kit)
    w_um = math.sqrt(area_um2)
    return spec.cdac.ktc_noise_fraction * ktc["unit_min_ff"] / kit.capacitance_ff(w_um, w_um, ktc["corner_factor"])


@pytest.mark.parametrize("ratio, binding", [(1.02, "ktc"), (0.98, "smallest_mim")])
def test_ktc_just_past(spec, kit, ratio, binding):
    mim_um2 = cdac.smallest_mim_candidate(kit)["area_um2"]
    fraction = ktc_fraction(spec, kit, ratio * mim_um2)
    sized = cdac.size_cdac(with_cdac(spec, ktc_noise_fraction=fraction), kit)
    assert sized["binding"] == binding
    assert sized["candidates"]["ktc"]["area_um2"] == pytest.approx(ratio * mim_um2, rel=1e-6)
    w_um = sized["unit"]["w_um"]
    assert kit.capacitance_ff(w_um, w_um, 0.9) >= sized["candidates"]["ktc"]["unit_min_ff"]
    assert w_um == (1.16 if binding == "ktc" else 1.145)


@pytest.mark.parametrize("ratio, binding", [(1.02, "mismatch"), (0.98, "smallest_mim")])
def test_mismatch_just_past(spec, kit, sized, ratio, binding):
    mim_um2 = cdac.smallest_mim_candidate(kit)["area_um2"]
    coefficient = math.sqrt(ratio * mim_um2 / sized["candidates"]["mismatch"]["area_um2"])
    scaled = cdac.size_cdac(spec, replace(kit, mismatch_pct_um=coefficient))
    assert scaled["binding"] == binding
    assert scaled["candidates"]["mismatch"]["area_um2"] == pytest.approx(ratio * mim_um2, rel=2e-3)
    assert scaled["mismatch_yield"]["predicted"] >= 0.99
    assert scaled["mismatch_yield"]["sigma_pct"] == pytest.approx(coefficient / scaled["unit"]["w_um"])


def test_mismatch_search(spec, kit, sized):
    area_um2 = sized["candidates"]["mismatch"]["area_um2"]
    assert cdac.mismatch_yield(spec, kit, area_um2) >= 0.99
    assert cdac.mismatch_yield(spec, kit, area_um2 * (1 - 2 * cdac.AREA_TOLERANCE)) < 0.99


def test_bad_coefficient(spec, kit):
    for coefficient in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            cdac.mismatch_candidate(spec, replace(kit, mismatch_pct_um=coefficient))


def test_bottom_plates(sized, spec):
    nets = [(plate["net"], plate["units"]) for plate in sized["bottom_plates"]]
    assert nets == [("B8_0", 64), ("B8_1", 64), ("B8_2", 64), ("B8_3", 64), ("B7_0", 64), ("B7_1", 64),
                    ("B6", 64), ("B5", 32), ("B4", 16), ("B3", 8), ("B2", 4), ("B1", 2), ("B0", 1), ("VREF", 1)]
    assert sized["bottom_plates"][-1]["bit"] is None

    other = cdac.bottom_plates(with_cdac(spec, msb_group_units=128, split_bits=(8,)))
    assert [plate["net"] for plate in other[:3]] == ["B8_0", "B8_1", "B7"]
    assert sum(plate["units"] for plate in other) == 512


def test_energy(sized):
    energy = sized["energy"]
    assert energy["monotonic"]["closed_c_vref2"] == 255.5
    assert energy["monotonic"]["enumerated_c_vref2"] == 255.5
    assert energy["conventional"]["closed_c_vref2"] == pytest.approx(1363.3, abs=0.05)
    assert energy["conventional"]["enumerated_c_vref2"] == pytest.approx(1363.3, abs=0.05)
    assert energy["vref_v"] == 1.2
    assert energy["monotonic"]["pj"] == pytest.approx(255.5 * sized["unit"]["c_ff"] * 1.44e-3)


@pytest.mark.parametrize("resolution_bits", range(6, 13))
def test_energy_forms_agree(resolution_bits):
    closed = cdac.closed_form_energy(resolution_bits)
    enumerated = cdac.enumerated_energy(resolution_bits)
    assert closed == pytest.approx(enumerated, rel=0, abs=1e-9)
    assert closed[0] == 2 ** (resolution_bits - 2) - 0.5


def test_energy_disagreement(monkeypatch):
    monkeypatch.setattr(cdac, "enumerated_energy", lambda resolution_bits: (255.5, 1365.3))
    with pytest.raises(RuntimeError, match="conventional energy"):
        cdac.switching_energy(10, 2.0, 1.2)
