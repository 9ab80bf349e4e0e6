from pathlib import Path

import pytest

from rovsar.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
SAR10 = ROOT / "specs" / "sar10.toml"
CASES = Path(__file__).resolve().parent / "cases"


def edited(tmp_path, *changes):
    text = SAR10.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def test_sar10():
    spec = load_spec(SAR10)
    assert spec.name == "sar10"
    assert spec.resolution_bits == 10
    assert spec.sample_rate_hz == 100e3
    assert (spec.supply.vref_min_v, spec.supply.vref_v, spec.supply.vref_max_v) == (1.08, 1.2, 1.32)
    assert (spec.supply.vdda_min_v, spec.supply.vdda_v, spec.supply.vdda_max_v) == (1.08, 1.2, 1.32)
    assert (spec.temperature.min_c, spec.temperature.max_c) == (-40.0, 85.0)

    limits = spec.limits
    assert (limits.sndr_min_db, limits.sndr_stretch_min_db, limits.sfdr_sampling_min_db) == (56, 59, 70)
    assert (limits.linearity_yield_min, limits.linearity_samples) == (0.95, 40)
    assert (limits.dnl_max_lsb, limits.inl_max_lsb) == (0.5, 1.0)
    assert (limits.analog_current_max_ua, limits.powerdown_current_max_na) == (10, 200)
    assert (limits.startup_max_us, limits.area_stretch_max_um2) == (2, 100000)

    cdac = spec.cdac
    assert cdac.ktc_noise_fraction == 0.25
    assert cdac.msb_group_units == 64
    assert cdac.split_bits == (8, 7)
    assert cdac.mismatch_yield_target == 0.99
    assert cdac.mismatch_samples == 200


def test_frozen():
    spec = load_spec(SAR10)
    with pytest.raises(AttributeError):
        spec.supply.vref_v = 1.0


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="nothere.toml: no such file"):
        load_spec(tmp_path / "nothere.toml")


def test_garbled_toml():
    with pytest.raises(SpecError, match="not valid TOML"):
        load_spec(CASES / "spec_garbled.toml")


def test_missing_sections():
    with pytest.raises(SpecError, match=r"^temperature: missing"):
        load_spec(CASES / "spec_supply_only.toml")


@pytest.mark.parametrize("old, new, field", [
    ("vref_min_v = 1.08\n", "", "supply.vref_min_v: missing"),
    ("max_c = 85.0\n", "", "temperature.max_c: missing"),
    ("mismatch_seed = 1\n", "", "cdac.mismatch_seed: missing"),
    ("systematic_inl_budget_lsb = 0.2", "", "cdac.systematic_inl_budget_lsb: missing"),
    ("[cdac]", "[cdac_design]", "cdac: missing"),
    ("sample_rate_hz = 100e3", 'sample_rate_hz = "100k"', "sample_rate_hz: expected a number"),
    ("vref_v = 1.2", "vref_v = nan", "supply.vref_v: expected a finite number"),
    ("ktc_noise_fraction = 0.25", "ktc_noise_fraction = inf", "cdac.ktc_noise_fraction: expected a finite"),
    ("resolution_bits = 10", "resolution_bits = 10.0", "resolution_bits: expected an integer"),
    ("resolution_bits = 10", "resolution_bits = true", "resolution_bits: expected an integer"),
    ("dnl_max_lsb = 0.5", "dnl_max_lsb = [0.5]", "limits.dnl_max_lsb: expected a number"),
    ("split_bits = [8, 7]", "split_bits = 8", "cdac.split_bits: expected a list"),
    ("[supply]", "supply = 1.2\n[supply_rails]", "supply: expected a table"),
])
def test_missing_or_garbled(tmp_path, old, new, field):
    with pytest.raises(SpecError, match="^" + field):
        load_spec(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, field", [
    ("resolution_bits = 10", "resolution_bits = 3", "resolution_bits"),
    ("resolution_bits = 10", "resolution_bits = 17", "resolution_bits"),
    ("sample_rate_hz = 100e3", "sample_rate_hz = -100e3", "sample_rate_hz"),
    ("sample_rate_hz = 100e3", "sample_rate_hz = 0", "sample_rate_hz"),
    ("vref_min_v = 1.08", "vref_min_v = 1.4", "supply.vref_min_v"),
    ("vdda_min_v = 1.08", "vdda_min_v = 1.33", "supply.vdda_min_v"),
    ("vref_v = 1.2", "vref_v = 1.33", "supply.vref_v"),
    ("vref_v = 1.2", "vref_v = 1.07", "supply.vref_v"),
    ("vdda_max_v = 1.32", "vdda_max_v = 1.19", "supply.vdda_v"),
    ("vref_min_v = 1.08", "vref_min_v = -1.08", "supply.vref_min_v"),
    ("min_c = -40.0", "min_c = 85.0", "temperature.min_c"),
    ("min_c = -40.0", "min_c = -300.0", "temperature.min_c"),
    ("linearity_yield_min = 0.95", "linearity_yield_min = 1.01", "limits.linearity_yield_min"),
    ("linearity_yield_min = 0.95", "linearity_yield_min = 0.0", "limits.linearity_yield_min"),
    ("linearity_samples = 40", "linearity_samples = 0", "limits.linearity_samples"),
    ("sndr_stretch_min_db = 59.0", "sndr_stretch_min_db = 55.9", "limits.sndr_stretch_min_db"),
    ("analog_current_max_ua = 10.0", "analog_current_max_ua = -1.0", "limits.analog_current_max_ua"),
    ("mismatch_yield_target = 0.99", "mismatch_yield_target = 1.01", "cdac.mismatch_yield_target"),
    ("mismatch_yield_target = 0.99", "mismatch_yield_target = 0.0", "cdac.mismatch_yield_target"),
    ("mismatch_yield_target = 0.99", "mismatch_yield_target = 0.949", "cdac.mismatch_yield_target"),
    ("ktc_noise_fraction = 0.25", "ktc_noise_fraction = 0.0", "cdac.ktc_noise_fraction"),
    ("mismatch_samples = 200", "mismatch_samples = 0", "cdac.mismatch_samples"),
    ("msb_group_units = 64", "msb_group_units = 512", "cdac.msb_group_units"),
    ("split_bits = [8, 7]", "split_bits = [9, 8]", "cdac.split_bits"),
    ("split_bits = [8, 7]", "split_bits = [8, 6]", "cdac.split_bits"),
    ("split_bits = [8, 7]", "split_bits = [8, 8]", "cdac.split_bits"),
    ("msb_group_units = 64", "msb_group_units = 48", "cdac.split_bits"),
    ("systematic_dnl_budget_lsb = 0.1", "systematic_dnl_budget_lsb = 0.0", "cdac.systematic_dnl_budget_lsb"),
    ("systematic_dnl_budget_lsb = 0.1", "systematic_dnl_budget_lsb = 0.51", "cdac.systematic_dnl_budget_lsb"),
    ("systematic_inl_budget_lsb = 0.2", "systematic_inl_budget_lsb = 1.01", "cdac.systematic_inl_budget_lsb"),
])
def test_out_of_range(tmp_path, old, new, field):
    with pytest.raises(SpecError, match="^" + field + ":"):
        load_spec(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new", [
    ("resolution_bits = 10", "resolution_bits = 16"),
    ("linearity_yield_min = 0.95", "linearity_yield_min = 0.99"),
    ("mismatch_yield_target = 0.99", "mismatch_yield_target = 0.95"),
    ("sndr_stretch_min_db = 59.0", "sndr_stretch_min_db = 56.0"),
    ("vref_v = 1.2", "vref_v = 1.32"),
    ("split_bits = [8, 7]", "split_bits = [7, 8]"),
    ("systematic_dnl_budget_lsb = 0.1", "systematic_dnl_budget_lsb = 0.5"),
])
def test_at_the_limit(tmp_path, old, new):
    load_spec(edited(tmp_path, (old, new)))


def test_smallest_resolution(tmp_path):
    spec = load_spec(edited(tmp_path, ("resolution_bits = 10", "resolution_bits = 4"),
                            ("msb_group_units = 64", "msb_group_units = 2"),
                            ("split_bits = [8, 7]", "split_bits = [2]")))
    assert spec.resolution_bits == 4
    assert spec.cdac.split_bits == (2,)


@pytest.mark.parametrize("old, new, field", [
    ("sample_rate_hz = 100e3", "sample_rate_hz = 100e3\nbits = 10", "bits"),
    ("vdda_v = 1.2", "vdda_v = 1.2\nvdd_v = 1.2", "supply.vdd_v"),
    ("mismatch_seed = 1", "mismatch_seed = 1\nseed = 2", "cdac.seed"),
    ("[cdac]", "[extra]\nvalue = 1\n\n[cdac]", "extra"),
])
def test_unknown_key(tmp_path, old, new, field):
    with pytest.raises(SpecError, match=f"^{field}: unknown key"):
        load_spec(edited(tmp_path, (old, new)))
