import re
from pathlib import Path

import pytest

from rovsar.spec import Corner, SpecError, load_spec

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
    ("linearity_yield_min = 0.95", "linearity_yield_min = 0.99"),
    ("mismatch_yield_target = 0.99", "mismatch_yield_target = 0.95"),
    ("sndr_stretch_min_db = 59.0", "sndr_stretch_min_db = 56.0"),
    ("vref_v = 1.2", "vref_v = 1.32"),
    ("split_bits = [8, 7]", "split_bits = [7, 8]"),
    ("systematic_dnl_budget_lsb = 0.1", "systematic_dnl_budget_lsb = 0.5"),
])
def test_at_the_limit(tmp_path, old, new):
    load_spec(edited(tmp_path, (old, new)))


def with_net_tables(path, nets):
    """The spec at path with both extracted net tables rewritten for nets, every value 1.0."""
    text = path.read_text()
    for table in ("net_ground_ff", "net_coupling_ff"):
        header = f"[cdac_extracted.{table}]"
        start = text.index(header)
        end = text.index("\n\n", start)
        body = "\n".join(f"{net} = 1.0" for net in nets + ["VREF"])
        text = text[:start] + header + "\n" + body + text[end:]
    path.write_text(text)
    return path


def test_smallest_resolution(tmp_path):
    path = edited(tmp_path, ("resolution_bits = 10", "resolution_bits = 4"),
                  ("msb_group_units = 64", "msb_group_units = 2"), ("split_bits = [8, 7]", "split_bits = [2]"))
    spec = load_spec(with_net_tables(path, ["B2_0", "B2_1", "B1", "B0"]))
    assert spec.resolution_bits == 4
    assert spec.cdac.split_bits == (2,)


def test_largest_resolution(tmp_path):
    path = edited(tmp_path, ("resolution_bits = 10", "resolution_bits = 16"))
    nets = [f"B{bit}" for bit in range(14, 8, -1)] + [f"B8_{group}" for group in range(4)] \
        + [f"B7_{group}" for group in range(2)] + [f"B{bit}" for bit in range(6, -1, -1)]
    assert load_spec(with_net_tables(path, nets)).resolution_bits == 16


def test_net_tables_follow_the_resolution(tmp_path):
    path = edited(tmp_path, ("resolution_bits = 10", "resolution_bits = 16"))
    with pytest.raises(SpecError, match="^cdac_extracted.net_ground_ff.B14: missing"):
        load_spec(path)


@pytest.mark.parametrize("old, new, field", [
    ("sample_rate_hz = 100e3", "sample_rate_hz = 100e3\nbits = 10", "bits"),
    ("vdda_v = 1.2\nvdda_min_v", "vdda_v = 1.2\nvdd_v = 1.2\nvdda_min_v", "supply.vdd_v"),
    ("mismatch_seed = 1", "mismatch_seed = 1\nseed = 2", "cdac.seed"),
    ("[cdac]", "[extra]\nvalue = 1\n\n[cdac]", "extra"),
])
def test_unknown_key(tmp_path, old, new, field):
    with pytest.raises(SpecError, match=f"^{field}: unknown key"):
        load_spec(edited(tmp_path, (old, new)))


# CORNERS AND DESIGN SECTIONS
def test_sar10_corners():
    spec = load_spec(SAR10)
    assert spec.corners == (
        Corner("tt", "typical", "tt", 1.2, 27.0, "typ"),
        Corner("ss_cold", "slow", "ss", 1.08, -40.0, "wcs"),
        Corner("ff_hot", "fast", "ff", 1.32, 85.0, "bcs"),
    )
    assert [spec.corner(role).name for role in ("typical", "slow", "fast")] == ["tt", "ss_cold", "ff_hot"]


def test_sar10_design_sections():
    spec = load_spec(SAR10)
    load = spec.cdac_extracted
    assert (load.top_ground_ff, load.top_wiring_ff) == (82.23, 125.71)
    nets = ["B8_0", "B8_1", "B8_2", "B8_3", "B7_0", "B7_1", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "VREF"]
    assert list(load.net_ground_ff) == nets
    assert list(load.net_coupling_ff) == nets
    assert (load.net_ground_ff["B5"], load.net_coupling_ff["B0"]) == (15.27, 9.15)

    bootstrap = spec.bootstrap
    assert (bootstrap.droop_max, bootstrap.stress_margin_v, bootstrap.sfdr_margin_db) == (0.15, 0.05, 10.0)
    assert (bootstrap.t_track_ns, bootstrap.track_margin, bootstrap.fall_max_ns) == (250.0, 1.5, 0.2)
    assert (bootstrap.loop_drop_v, bootstrap.search_trials, bootstrap.search_seed) == (0.05, 120, 1)
    assert (spec.drivers.settle_max_ns, spec.drivers.settle_margin) == (20.0, 1.5)
    assert (spec.wake.rail_rise_ns, spec.wake.precharge_error, spec.wake.precharge_margin) == (300.0, 0.01, 2.0)
    comparator = spec.comparator
    assert (comparator.noise_share, comparator.pair_aspect, comparator.decision_max_ns) == (0.5, 32.0, 8.0)
    assert (comparator.room_min_v, comparator.gds_over_gm_max, comparator.gm_over_id_spread_max) == (0.15, 0.05, 2.0)
    assert (comparator.hd3_max_dbc, comparator.yield_samples, comparator.yield_seed) == (-80.0, 10000, 11)
    assert (comparator.mismatch_samples, comparator.mismatch_seed) == (40, 7)
    assert (comparator.reset_latch_min, comparator.reset_residue_max_mv) == (0.9, 1.0)
    assert (comparator.coefficient_samples, comparator.noise_check_decisions) == (120, 1000)
    assert comparator.charge_margin_pct == 20.0
    assert (spec.logic.t_setup_ns, spec.logic.t_reset_min_ns) == (20.0, 1.1)
    powerdown = spec.powerdown
    assert (powerdown.rail_drop_max_v, powerdown.header_leakage_max_na, powerdown.empty_max_ns) == (0.03, 50.0, 20.0)
    assert powerdown.rise_min_ns == 2.0


@pytest.mark.parametrize("line, field", [
    ('name = "tt"', "corner[0].name"),
    ('role = "typical"', "corner[0].role"),
    ('process = "ss"', "corner[1].process"),
    ("vdda_v = 1.32", "corner[2].vdda_v"),
    ("temp_c = -40.0", "corner[1].temp_c"),
    ('passives = "bcs"', "corner[2].passives"),
    ("top_ground_ff = 82.23", "cdac_extracted.top_ground_ff"),
    ("top_wiring_ff = 125.71", "cdac_extracted.top_wiring_ff"),
    ("B5 = 15.27", "cdac_extracted.net_ground_ff.B5"),
    ("VREF = 2.59", "cdac_extracted.net_ground_ff.VREF"),
    ("B0 = 9.15", "cdac_extracted.net_coupling_ff.B0"),
    ("droop_max = 0.15", "bootstrap.droop_max"),
    ("stress_margin_v = 0.05", "bootstrap.stress_margin_v"),
    ("sfdr_margin_db = 10.0", "bootstrap.sfdr_margin_db"),
    ("t_track_ns = 250.0", "bootstrap.t_track_ns"),
    ("track_margin = 1.5", "bootstrap.track_margin"),
    ("fall_max_ns = 0.2", "bootstrap.fall_max_ns"),
    ("loop_drop_v = 0.05", "bootstrap.loop_drop_v"),
    ("search_trials = 120", "bootstrap.search_trials"),
    ("search_seed = 1", "bootstrap.search_seed"),
    ("settle_max_ns = 20.0", "drivers.settle_max_ns"),
    ("settle_margin = 1.5", "drivers.settle_margin"),
    ("rail_rise_ns = 300.0", "wake.rail_rise_ns"),
    ("precharge_error = 0.01", "wake.precharge_error"),
    ("precharge_margin = 2.0", "wake.precharge_margin"),
    ("noise_share = 0.5", "comparator.noise_share"),
    ("pair_aspect = 32.0", "comparator.pair_aspect"),
    ("decision_max_ns = 8.0", "comparator.decision_max_ns"),
    ("room_min_v = 0.15", "comparator.room_min_v"),
    ("gds_over_gm_max = 0.05", "comparator.gds_over_gm_max"),
    ("gm_over_id_spread_max = 2.0", "comparator.gm_over_id_spread_max"),
    ("hd3_max_dbc = -80.0", "comparator.hd3_max_dbc"),
    ("reset_latch_min = 0.9", "comparator.reset_latch_min"),
    ("reset_residue_max_mv = 1.0", "comparator.reset_residue_max_mv"),
    ("yield_samples = 10000", "comparator.yield_samples"),
    ("yield_seed = 11", "comparator.yield_seed"),
    ("mismatch_samples = 40", "comparator.mismatch_samples"),
    ("mismatch_seed = 7", "comparator.mismatch_seed"),
    ("coefficient_samples = 120", "comparator.coefficient_samples"),
    ("noise_check_decisions = 1000", "comparator.noise_check_decisions"),
    ("charge_margin_pct = 20.0", "comparator.charge_margin_pct"),
    ("t_setup_ns = 20.0", "logic.t_setup_ns"),
    ("t_reset_min_ns = 1.1", "logic.t_reset_min_ns"),
    ("rail_drop_max_v = 0.03", "powerdown.rail_drop_max_v"),
    ("header_leakage_max_na = 50.0", "powerdown.header_leakage_max_na"),
    ("empty_max_ns = 20.0", "powerdown.empty_max_ns"),
    ("rise_min_ns = 2.0", "powerdown.rise_min_ns"),
])
def test_missing_design_field(tmp_path, line, field):
    with pytest.raises(SpecError, match="^" + re.escape(field) + ": missing"):
        load_spec(edited(tmp_path, (line, "")))


@pytest.mark.parametrize("changes, field", [
    ([("[cdac_extracted.net_ground_ff]", "[cdac_extracted.ground_ff]")], "cdac_extracted.net_ground_ff"),
    ([("[cdac_extracted.net_coupling_ff]", "[cdac_extracted.coupling_ff]")], "cdac_extracted.net_coupling_ff"),
    ([("[bootstrap]", "[bootstrap_design]")], "bootstrap"),
    ([("[drivers]", "[driver]")], "drivers"),
    ([("[wake]", "[wake_up]")], "wake"),
    ([("[comparator]", "[comparators]")], "comparator"),
    ([("[logic]", "[logic_design]")], "logic"),
    ([("[powerdown]", "[power_down]")], "powerdown"),
    ([(f'[[corner]]\nname = "{name}"', f'[[corners]]\nname = "{name}"') for name in ("tt", "ss_cold", "ff_hot")],
     "corner"),
])
def test_missing_design_section(tmp_path, changes, field):
    with pytest.raises(SpecError, match="^" + re.escape(field) + ": missing"):
        load_spec(edited(tmp_path, *changes))


FF_HOT = '[[corner]]\nname = "ff_hot"\nrole = "fast"\nprocess = "ff"\nvdda_v = 1.32\ntemp_c = 85.0\npassives = "bcs"\n'


@pytest.mark.parametrize("changes, message", [
    ([("vdda_v = 1.08", 'vdda_v = "1.08"')], r"corner\[1\].vdda_v: expected a number"),
    ([("temp_c = 85.0", 'temp_c = "85"')], r"corner\[2\].temp_c: expected a number"),
    ([("droop_max = 0.15", 'droop_max = "15%"')], "bootstrap.droop_max: expected a number"),
    ([("search_trials = 120", "search_trials = 120.0")], "bootstrap.search_trials: expected an integer"),
    ([("B5 = 15.27", 'B5 = "15.27"')], "cdac_extracted.net_ground_ff.B5: expected a number"),
    ([("top_wiring_ff = 125.71", "top_wiring_ff = 125.71\nnet_ground_ff = 1.0"),
      ("[cdac_extracted.net_ground_ff]", "[cdac_extracted.ground_ff]")],
     "cdac_extracted.net_ground_ff: expected a table"),
    ([('role = "typical"', 'role = "nominal"')], r"corner\[0\].role: 'nominal' is not one of"),
    ([('process = "ff"', 'process = "typ"')], r"corner\[2\].process: 'typ' is not one of"),
    ([('passives = "wcs"', 'passives = "ss"')], r"corner\[1\].passives: 'ss' is not one of"),
    ([('name = "ss_cold"', 'name = "tt"')], "corner: name 'tt' is given twice"),
    ([('role = "slow"', 'role = "typical"')], "corner: role 'typical' is given twice"),
    ([(FF_HOT, "")], "corner: no corner has role 'fast'"),
    ([('name = "sar10"', 'name = "sar10"\ncorner = "tt"')]
     + [(f'[[corner]]\nname = "{name}"', f'[[corners]]\nname = "{name}"') for name in ("tt", "ss_cold", "ff_hot")],
     "corner: expected an array of tables"),
    ([('passives = "typ"', 'passives = "typ"\nseed = 1')], r"corner\[0\].seed: unknown key"),
    ([("search_seed = 1", "search_seed = 1\nseed = 1")], "bootstrap.seed: unknown key"),
    ([("rail_rise_ns = 300.0", "rail_rise_ns = 300.0\nrise_ns = 300.0")], "wake.rise_ns: unknown key"),
    ([("t_setup_ns = 20.0", 't_setup_ns = "20 ns"')], "logic.t_setup_ns: expected a number"),
    ([("t_setup_ns = 20.0", "t_setup_ns = nan")], "logic.t_setup_ns: expected a finite number"),
    ([("t_setup_ns = 20.0", "t_setup_ns = 20.0\nt_hold_ns = 1.0")], "logic.t_hold_ns: unknown key"),
    ([("empty_max_ns = 20.0", 'empty_max_ns = "10 ns"')], "powerdown.empty_max_ns: expected a number"),
    ([("rail_drop_max_v = 0.03", "rail_drop_max_v = inf")], "powerdown.rail_drop_max_v: expected a finite number"),
    ([("empty_max_ns = 20.0", "empty_max_ns = 20.0\nrise_max_ns = 1.0")], "powerdown.rise_max_ns: unknown key"),
])
def test_garbled_design_field(tmp_path, changes, message):
    with pytest.raises(SpecError, match="^" + message):
        load_spec(edited(tmp_path, *changes))


@pytest.mark.parametrize("old, new, field", [
    ("B0 = 6.98", "B0 = 6.98\nB9 = 1.0", "cdac_extracted.net_ground_ff.B9"),
    ("B7_1 = 8.24", "B7_1 = 8.24\nB7_2 = 1.0", "cdac_extracted.net_ground_ff.B7_2"),
    ("B0 = 9.15", "B0 = 9.15\nB8 = 1.0", "cdac_extracted.net_coupling_ff.B8"),
    ("VREF = 2.45", "VREF = 2.45\nTOP = 1.0", "cdac_extracted.net_coupling_ff.TOP"),
])
def test_extra_extracted_net(tmp_path, old, new, field):
    with pytest.raises(SpecError, match="^" + re.escape(field) + ": no such bottom-plate net"):
        load_spec(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, field", [
    ("vdda_v = 1.08", "vdda_v = 1.079", "corner[1].vdda_v"),
    ("vdda_v = 1.32", "vdda_v = 1.321", "corner[2].vdda_v"),
    ("vdda_min_v = 1.08", "vdda_min_v = 1.09", "corner[1].vdda_v"),
    ("temp_c = -40.0", "temp_c = -40.1", "corner[1].temp_c"),
    ("temp_c = 85.0", "temp_c = 85.1", "corner[2].temp_c"),
    ("max_c = 85.0", "max_c = 84.9", "corner[2].temp_c"),
    ("top_ground_ff = 82.23", "top_ground_ff = -0.01", "cdac_extracted.top_ground_ff"),
    ("B5 = 15.27", "B5 = -0.01", "cdac_extracted.net_ground_ff.B5"),
    ("droop_max = 0.15", "droop_max = 0.501", "bootstrap.droop_max"),
    ("droop_max = 0.15", "droop_max = 0.0", "bootstrap.droop_max"),
    ("stress_margin_v = 0.05", "stress_margin_v = 0.501", "bootstrap.stress_margin_v"),
    ("stress_margin_v = 0.05", "stress_margin_v = -0.001", "bootstrap.stress_margin_v"),
    ("sfdr_margin_db = 10.0", "sfdr_margin_db = -0.1", "bootstrap.sfdr_margin_db"),
    ("t_track_ns = 250.0", "t_track_ns = 0.0", "bootstrap.t_track_ns"),
    ("track_margin = 1.5", "track_margin = 0.99", "bootstrap.track_margin"),
    ("fall_max_ns = 0.2", "fall_max_ns = 0.0", "bootstrap.fall_max_ns"),
    ("loop_drop_v = 0.05", "loop_drop_v = 0.501", "bootstrap.loop_drop_v"),
    ("loop_drop_v = 0.05", "loop_drop_v = 0.0", "bootstrap.loop_drop_v"),
    ("search_trials = 120", "search_trials = 0", "bootstrap.search_trials"),
    ("search_trials = 120", "search_trials = 10001", "bootstrap.search_trials"),
    ("search_seed = 1", "search_seed = -1", "bootstrap.search_seed"),
    ("settle_max_ns = 20.0", "settle_max_ns = 0.0", "drivers.settle_max_ns"),
    ("settle_margin = 1.5", "settle_margin = 0.99", "drivers.settle_margin"),
    ("rail_rise_ns = 300.0", "rail_rise_ns = 0.0", "wake.rail_rise_ns"),
    ("precharge_error = 0.01", "precharge_error = 0.501", "wake.precharge_error"),
    ("precharge_error = 0.01", "precharge_error = 0.0", "wake.precharge_error"),
    ("precharge_margin = 2.0", "precharge_margin = 0.99", "wake.precharge_margin"),
    ("noise_share = 0.5", "noise_share = 0.0", "comparator.noise_share"),
    ("noise_share = 0.5", "noise_share = 1.001", "comparator.noise_share"),
    ("pair_aspect = 32.0", "pair_aspect = 0.0", "comparator.pair_aspect"),
    ("decision_max_ns = 8.0", "decision_max_ns = 0.0", "comparator.decision_max_ns"),
    ("room_min_v = 0.15", "room_min_v = 0.0", "comparator.room_min_v"),
    ("gds_over_gm_max = 0.05", "gds_over_gm_max = 1.001", "comparator.gds_over_gm_max"),
    ("gm_over_id_spread_max = 2.0", "gm_over_id_spread_max = 0.999", "comparator.gm_over_id_spread_max"),
    ("hd3_max_dbc = -80.0", "hd3_max_dbc = 0.001", "comparator.hd3_max_dbc"),
    ("reset_latch_min = 0.9", "reset_latch_min = 1.001", "comparator.reset_latch_min"),
    ("reset_latch_min = 0.9", "reset_latch_min = 0.0", "comparator.reset_latch_min"),
    ("reset_residue_max_mv = 1.0", "reset_residue_max_mv = 0.0", "comparator.reset_residue_max_mv"),
    ("yield_samples = 10000", "yield_samples = 9999", "comparator.yield_samples"),
    ("yield_seed = 11", "yield_seed = 0", "comparator.yield_seed"),
    ("yield_seed = 11", "yield_seed = 7", "comparator.yield_seed"),
    ("yield_seed = 11", "yield_seed = 8", "comparator.yield_seed"),
    ("mismatch_samples = 40", "mismatch_samples = 39", "comparator.mismatch_samples"),
    ("mismatch_seed = 7", "mismatch_seed = 0", "comparator.mismatch_seed"),
    ("coefficient_samples = 120", "coefficient_samples = 99", "comparator.coefficient_samples"),
    ("noise_check_decisions = 1000", "noise_check_decisions = 999", "comparator.noise_check_decisions"),
    ("charge_margin_pct = 20.0", "charge_margin_pct = 0.0", "comparator.charge_margin_pct"),
    ("charge_margin_pct = 20.0", "charge_margin_pct = 100.001", "comparator.charge_margin_pct"),
    ("t_setup_ns = 20.0", "t_setup_ns = 0.0", "logic.t_setup_ns"),
    ("t_setup_ns = 20.0", "t_setup_ns = -20.0", "logic.t_setup_ns"),
    ("t_reset_min_ns = 1.1", "t_reset_min_ns = 0.0", "logic.t_reset_min_ns"),
    ("rail_drop_max_v = 0.03", "rail_drop_max_v = 0.0", "powerdown.rail_drop_max_v"),
    ("rail_drop_max_v = 0.03", "rail_drop_max_v = 0.501", "powerdown.rail_drop_max_v"),
    ("header_leakage_max_na = 50.0", "header_leakage_max_na = 0.0", "powerdown.header_leakage_max_na"),
    ("header_leakage_max_na = 50.0", "header_leakage_max_na = 200.001", "powerdown.header_leakage_max_na"),
    ("empty_max_ns = 20.0", "empty_max_ns = 0.0", "powerdown.empty_max_ns"),
    ("rise_min_ns = 2.0", "rise_min_ns = 0.0", "powerdown.rise_min_ns"),
    ("rise_min_ns = 2.0", "rise_min_ns = 300.0", "powerdown.rise_min_ns"),
])
def test_design_out_of_range(tmp_path, old, new, field):
    with pytest.raises(SpecError, match="^" + re.escape(field) + ":"):
        load_spec(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, attribute, value", [
    ("vdda_v = 1.2\ntemp_c = 27.0", "vdda_v = 1.08\ntemp_c = 27.0", "vdda_v", 1.08),
    ("vdda_v = 1.2\ntemp_c = 27.0", "vdda_v = 1.32\ntemp_c = 27.0", "vdda_v", 1.32),
    ("temp_c = 27.0", "temp_c = -40.0", "temp_c", -40.0),
    ("temp_c = 27.0", "temp_c = 85.0", "temp_c", 85.0),
])
def test_corner_at_the_limit(tmp_path, old, new, attribute, value):
    spec = load_spec(edited(tmp_path, (old, new)))
    assert getattr(spec.corner("typical"), attribute) == value


@pytest.mark.parametrize("old, new, section, attribute, value", [
    ("droop_max = 0.15", "droop_max = 0.5", "bootstrap", "droop_max", 0.5),
    ("stress_margin_v = 0.05", "stress_margin_v = 0.5", "bootstrap", "stress_margin_v", 0.5),
    ("stress_margin_v = 0.05", "stress_margin_v = 0.0", "bootstrap", "stress_margin_v", 0.0),
    ("sfdr_margin_db = 10.0", "sfdr_margin_db = 0.0", "bootstrap", "sfdr_margin_db", 0.0),
    ("track_margin = 1.5", "track_margin = 1.0", "bootstrap", "track_margin", 1.0),
    ("loop_drop_v = 0.05", "loop_drop_v = 0.5", "bootstrap", "loop_drop_v", 0.5),
    ("search_trials = 120", "search_trials = 10000", "bootstrap", "search_trials", 10000),
    ("search_trials = 120", "search_trials = 1", "bootstrap", "search_trials", 1),
    ("search_seed = 1", "search_seed = 0", "bootstrap", "search_seed", 0),
    ("settle_margin = 1.5", "settle_margin = 1.0", "drivers", "settle_margin", 1.0),
    ("precharge_error = 0.01", "precharge_error = 0.5", "wake", "precharge_error", 0.5),
    ("precharge_margin = 2.0", "precharge_margin = 1.0", "wake", "precharge_margin", 1.0),
    ("top_ground_ff = 82.23", "top_ground_ff = 0.0", "cdac_extracted", "top_ground_ff", 0.0),
    ("noise_share = 0.5", "noise_share = 1.0", "comparator", "noise_share", 1.0),
    ("mismatch_samples = 40", "mismatch_samples = 40", "comparator", "mismatch_samples", 40),
    ("coefficient_samples = 120", "coefficient_samples = 100", "comparator", "coefficient_samples", 100),
    ("yield_samples = 10000", "yield_samples = 10000", "comparator", "yield_samples", 10000),
    ("gds_over_gm_max = 0.05", "gds_over_gm_max = 1.0", "comparator", "gds_over_gm_max", 1.0),
    ("gm_over_id_spread_max = 2.0", "gm_over_id_spread_max = 1.0", "comparator", "gm_over_id_spread_max", 1.0),
    ("yield_seed = 11", "yield_seed = 9", "comparator", "yield_seed", 9),
    ("noise_check_decisions = 1000", "noise_check_decisions = 1000", "comparator", "noise_check_decisions",
     1000),
    ("charge_margin_pct = 20.0", "charge_margin_pct = 100.0", "comparator", "charge_margin_pct", 100.0),
    ("charge_margin_pct = 20.0", "charge_margin_pct = 0.001", "comparator", "charge_margin_pct", 0.001),
    ("t_setup_ns = 20.0", "t_setup_ns = 0.001", "logic", "t_setup_ns", 0.001),
    ("rail_drop_max_v = 0.03", "rail_drop_max_v = 0.5", "powerdown", "rail_drop_max_v", 0.5),
    ("header_leakage_max_na = 50.0", "header_leakage_max_na = 200.0", "powerdown", "header_leakage_max_na", 200.0),
    ("rise_min_ns = 2.0", "rise_min_ns = 299.999", "powerdown", "rise_min_ns", 299.999),
])
def test_design_at_the_limit(tmp_path, old, new, section, attribute, value):
    spec = load_spec(edited(tmp_path, (old, new)))
    assert getattr(getattr(spec, section), attribute) == value
