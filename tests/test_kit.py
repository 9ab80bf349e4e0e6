import ast
import os
import re
import shutil
from pathlib import Path

import pytest

from rovsar.kit import (DEFAULT_KIT, DRC_RULES, MODELS, MOS_FIGURES, MOS_MISMATCH, KitError, cmim_facts,
                        corner_header, kit_root, mos_mismatch)
from rovsar.spec import Corner

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MISMATCH = MODELS / "capacitors_mod_mismatch.lib"
FILES = [MODELS / "cornerCAP.lib", MODELS / "capacitors_mod.lib", MISMATCH, DRC_RULES]
TYPICAL = Corner("tt", "typical", "tt", 1.2, 27.0, "typ")


@pytest.fixture
def copied(tmp_path):
    for name in FILES:
        target = tmp_path / DEFAULT_KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PDK_ROOT / DEFAULT_KIT / name, target)
    return tmp_path


def edit(root, name, old, new, count=1):
    path = root / DEFAULT_KIT / name
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


def test_real_kit():
    facts = cmim_facts(pdk_root=PDK_ROOT)
    assert facts.kit == "ihp-sg13g2"
    assert facts.density_ff_um2 == pytest.approx(1.5)
    assert facts.perimeter_ff_um == pytest.approx(0.04)
    assert facts.mismatch_pct_um == pytest.approx(1.0)
    assert facts.min_width_um == 1.14
    assert facts.min_area_um2 == 1.3
    assert facts.via_enclosure_um == 0.36
    assert facts.via_width_um == 0.42
    assert facts.grid_um == 0.005
    assert (facts.corner_factor_bcs, facts.corner_factor_wcs) == (0.9, 1.1)


def test_capacitance():
    facts = cmim_facts(pdk_root=PDK_ROOT)
    assert facts.capacitance_ff(10.0, 5.0) == pytest.approx(1.5 * 50 + 0.04 * 30)
    assert facts.capacitance_ff(10.0, 5.0, corner_factor=0.9) == pytest.approx(0.9 * 1.5 * 50 + 0.04 * 30)
    assert facts.sigma_pct(4.0) == pytest.approx(0.5)


def test_environment(monkeypatch, copied):
    edit(copied, MODELS / "capacitors_mod.lib", "CJSW=40E-18", "CJSW=80E-18")
    edit(copied, MISMATCH, "CJSW=40E-18", "CJSW=80E-18")
    monkeypatch.setenv("PDK_ROOT", str(copied))
    assert cmim_facts().perimeter_ff_um == pytest.approx(0.08)
    assert cmim_facts(pdk_root=PDK_ROOT).perimeter_ff_um == pytest.approx(0.04)


def test_no_environment(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        cmim_facts()


def test_nokit():
    with pytest.raises(KitError, match="nokit: kit folder not found"):
        cmim_facts("nokit", pdk_root=PDK_ROOT)
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit", PDK_ROOT)
    with pytest.raises(KitError, match="nokit"):
        corner_header(TYPICAL, kit="nokit", pdk_root=PDK_ROOT)


def test_copy_reads_like_kit(copied):
    assert cmim_facts(pdk_root=copied) == cmim_facts(pdk_root=PDK_ROOT)


@pytest.mark.parametrize("edits, attribute, value", [
    ([(MODELS / "capacitors_mod.lib", "CJSW=40E-18", "CJSW=60E-18", 1), (MISMATCH, "CJSW=40E-18", "CJSW=60E-18", 1)],
     "perimeter_ff_um", 0.06),
    ([(MODELS / "cornerCAP.lib", "1.5E-15", "2.0E-15", 1)], "density_ff_um2", 2.0),
    ([(MODELS / "cornerCAP.lib", "cap_carea = 1.1*1.5E-15", "cap_carea = 1.2*1.5E-15", 1)], "corner_factor_wcs", 1.2),
    ([(MODELS / "cornerCAP.lib", "cap_carea = 0.9*1.5E-15", "cap_carea = 0.8*1.5E-15", 1)], "corner_factor_bcs", 0.8),
    ([(MISMATCH, "agauss(1, 0.01,", "agauss(1, 0.02,", 1)], "mismatch_pct_um", 2.0),
    ([(MISMATCH, "? 0 : 1))", "? 0 : 2))", 1)], "mismatch_pct_um", 0.5),
    ([(MISMATCH, "l*w*1e12", "l*w*4e12", 2)], "mismatch_pct_um", 0.5),
    ([(DRC_RULES, '"Mim_a": 1.14', '"Mim_a": 1.5', 1)], "min_width_um", 1.5),
    ([(DRC_RULES, '"Mim_f": 1.3', '"Mim_f": 2.0', 1)], "min_area_um2", 2.0),
    ([(DRC_RULES, '"grid": 0.005', '"grid": 0.01', 1)], "grid_um", 0.01),
])
def test_values_come_from_files(copied, edits, attribute, value):
    for name, old, new, count in edits:
        edit(copied, name, old, new, count)
    assert getattr(cmim_facts(pdk_root=copied), attribute) == pytest.approx(value)


@pytest.mark.parametrize("name, old, new, message", [
    (MODELS / "cornerCAP.lib", ".param cap_carea = 1.5E-15\n", "", "cap_carea in .LIB cap_typ not found"),
    (MODELS / "cornerCAP.lib", ".param cap_carea = 1.5E-15\n", ".param cap_carea = 1.5fF\n",
     "cap_carea in .LIB cap_typ not found"),
    (MODELS / "cornerCAP.lib", ".param cap_carea = 1.5E-15\n",
     ".param cap_carea = 1.5E-15\n.param cap_carea = 1.5E-15\n", "cap_carea in .LIB cap_typ found 2 times"),
    (MODELS / "cornerCAP.lib", ".ENDL cap_wcs\n", "\n", ".LIB cap_wcs section not found"),
    (MODELS / "cornerCAP.lib", "cap_carea = 0.9*1.5E-15", "cap_carea = -0.9*1.5E-15", "cap_carea in .LIB cap_bcs is"),
    (MODELS / "capacitors_mod.lib", " CJSW=40E-18", "", "CJSW in cmim_core not found"),
    (MODELS / "capacitors_mod.lib", "CJSW=40E-18", "CJSW=4O", "CJSW in cmim_core not found"),
    (MODELS / "capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", "CJ=cap_carea in cmim_core not found"),
    (MODELS / "capacitors_mod.lib", ".param sf=1E-6", ".param sf=1", "sf in cap_cmim is 1"),
    (MISMATCH, "CJSW=40E-18", "CJSW=50E-18", "CJSW differs"),
    (MISMATCH, "agauss(1, 0.01,", "agauss(1, 1%,", "cap_carea_mm = agauss"),
    (MISMATCH, "agauss(1, 0.01,", "gauss(1, 0.01,", "cap_carea_mm = agauss"),
    (MISMATCH, "sqrt(l*w*1e12)", "sqrt(l*w)", "scale="),
    (MISMATCH, ".ends cap_cmim", ".ends", ".subckt cap_cmim not found"),
    (DRC_RULES, '"Mim_a": 1.14,', "", "drc_rules.Mim_a not found"),
    (DRC_RULES, '"TV1_a": 0.42', '"TV1_a": "0.42"', "drc_rules.TV1_a is '0.42'"),
    (DRC_RULES, '"grid": 0.005', '"grid": 0', "drc_rules.grid is 0"),
    (DRC_RULES, '"drc_rules"', '"rules"', "drc_rules not found"),
    (DRC_RULES, '"Mim_f": 1.3,', '"Mim_f": 1.3', "not valid JSON"),
])
def test_missing_or_garbled(copied, name, old, new, message):
    edit(copied, name, old, new)
    with pytest.raises(KitError, match=re.escape(f"{name.name}: {message}")):
        cmim_facts(pdk_root=copied)


def test_missing_file(copied):
    (copied / DEFAULT_KIT / MODELS / "capacitors_mod.lib").unlink()
    with pytest.raises(KitError, match=r"capacitors_mod\.lib: cannot be read"):
        cmim_facts(pdk_root=copied)


def test_kit_imports_no_simulator():
    """rovsar.kit reads the kit's files only; the facts that take ngspice live in rovsar.sizing.kit_facts."""
    tree = ast.parse((Path(__file__).resolve().parents[1] / "rovsar" / "kit.py").read_text())
    imported = {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    imported |= {"." * node.level + (node.module or "") for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert not {name for name in imported if name.startswith(".") or name.split(".")[0] in ("rovsar", "spicelib")}, \
        imported


# MOS MISMATCH
@pytest.fixture
def mos_copied(tmp_path):
    for name in (MOS_FIGURES, MOS_MISMATCH):
        target = tmp_path / DEFAULT_KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PDK_ROOT / DEFAULT_KIT / name, target)
    return tmp_path


def test_mos_mismatch_real_kit():
    table = mos_mismatch(pdk_root=PDK_ROOT)
    assert table == {"nmos": {"delvto": pytest.approx(0.0039), "factuo": pytest.approx(0.005)},
                     "pmos": {"delvto": pytest.approx(0.0022), "factuo": pytest.approx(0.0033)}}


def test_mos_mismatch_copy_reads_like_kit(mos_copied):
    assert mos_mismatch(pdk_root=mos_copied) == mos_mismatch(pdk_root=PDK_ROOT)


@pytest.mark.parametrize("name, old, new, count, kind, parameter, value", [
    (MOS_FIGURES, "nmos_delvto_mm  = 0.0039", "nmos_delvto_mm  = 0.0078", 1, "nmos", "delvto", 0.0078),
    (MOS_FIGURES, "pmos_factuo_mm  = 0.0033", "pmos_factuo_mm  = 0.0066", 1, "pmos", "factuo", 0.0066),
    (MOS_MISMATCH, "factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1)",
     "factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 2)", 12, "pmos", "factuo", 0.00165),
    (MOS_MISMATCH, "delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(m*l*w*4e12)", 12, "nmos", "delvto", 0.00195),
])
def test_mos_values_come_from_files(mos_copied, name, old, new, count, kind, parameter, value):
    edit(mos_copied, name, old, new, count)
    assert mos_mismatch(pdk_root=mos_copied)[kind][parameter] == pytest.approx(value)


@pytest.mark.parametrize("name, old, new, count, message", [
    (MOS_FIGURES, ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", "", 1, "sg13g2_lv_nmos_delvto_mm not found"),
    (MOS_FIGURES, "pmos_factuo_mm  = 0.0033", "pmos_factuo_mm  = 3.3m", 1, "sg13g2_lv_pmos_factuo_mm not found"),
    (MOS_FIGURES, ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
     ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", 1,
     "sg13g2_lv_pmos_delvto_mm found 2 times"),
    (MOS_FIGURES, "nmos_factuo_mm  = 0.005", "nmos_factuo_mm  = -0.005", 1, "sg13g2_lv_nmos_factuo_mm is -0.005"),
    (MOS_MISMATCH, "delvto='agauss(0,", "delvto='gauss(0,", 1, "delvto='agauss(N, sg13g2_lv_nmos_delvto_mm"),
    (MOS_MISMATCH, "nmos_factuo_mm/sqrt(m*l*w*1e12)", "nmos_factuo_mm/sqrt(l*w*1e12)", 1,
     "factuo='agauss(N, sg13g2_lv_nmos_factuo_mm"),
    (MOS_MISMATCH, "+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
     "+", 1, "delvto='agauss(N, sg13g2_lv_nmos_delvto_mm"),
    (MOS_MISMATCH, "sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", 1,
     "factuo='agauss(N, sg13g2_lv_pmos_factuo_mm"),
    (MOS_MISMATCH, "pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1)",
     "pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 3)", 1, "delvto expressions differ in sg13_lv_pmos"),
    (MOS_MISMATCH, "factuo='agauss(1,", "factuo='agauss(0,", 12,
     "agauss nominal of factuo in sg13_lv_nmos is 0, expected 1"),
    (MOS_MISMATCH, "\n.ends\n", "\n.end\n", 2, ".subckt sg13_lv_nmos not found"),
])
def test_mos_missing_or_garbled(mos_copied, name, old, new, count, message):
    edit(mos_copied, name, old, new, count)
    with pytest.raises(KitError, match=re.escape(f"{name.name}: {message}")):
        mos_mismatch(pdk_root=mos_copied)


@pytest.mark.parametrize("name", [MOS_FIGURES, MOS_MISMATCH])
def test_mos_missing_file(mos_copied, name):
    (mos_copied / DEFAULT_KIT / name).unlink()
    with pytest.raises(KitError, match=re.escape(f"{name.name}: cannot be read")):
        mos_mismatch(pdk_root=mos_copied)


def test_mos_nokit():
    with pytest.raises(KitError, match="nokit: kit folder not found"):
        mos_mismatch("nokit", pdk_root=PDK_ROOT)
