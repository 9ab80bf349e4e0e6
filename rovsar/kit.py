import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"
MODELS = Path("libs.tech/ngspice/models")
DRC_RULES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class CmimFacts:
    kit: str
    density_ff_um2: float
    perimeter_ff_um: float
    mismatch_pct_um: float
    min_width_um: float
    min_area_um2: float
    via_enclosure_um: float
    via_width_um: float
    grid_um: float
    corner_factor_bcs: float
    corner_factor_wcs: float

    def capacitance_ff(self, w_um, l_um, corner_factor=1.0):
        return corner_factor * self.density_ff_um2 * w_um * l_um + 2.0 * self.perimeter_ff_um * (w_um + l_um)

    def sigma_pct(self, area_um2):
        return self.mismatch_pct_um / math.sqrt(area_um2)

    def corner_factor(self, passives):
        """Area term of the MIM at a passives corner against typical."""
        factors = {"typ": 1.0, "bcs": self.corner_factor_bcs, "wcs": self.corner_factor_wcs}
        if passives not in factors:
            raise KitError(f"MIM corner {passives!r} is not one of {', '.join(factors)}")
        return factors[passives]


def kit_root(kit=DEFAULT_KIT, pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"{root}: kit folder not found")
    return root


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None


def _once(pattern, text, path, what, flags=re.MULTILINE | re.IGNORECASE):
    matches = list(re.finditer(pattern, text, flags))
    if not matches:
        raise KitError(f"{path}: {what} not found")
    if len(matches) > 1:
        raise KitError(f"{path}: {what} found {len(matches)} times, expected once")
    return matches[0]


def _product(expression):
    value = 1.0
    for factor in expression.split("*"):
        value *= float(factor)
    return value


def _positive(value, path, what):
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: {what} is {value}, expected a positive number")
    return value


# CORNER LIBRARY
def _area_density(path, text, section):
    block = _once(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, path,
                  f".LIB {section} section", re.MULTILINE | re.IGNORECASE | re.DOTALL)
    line = _once(rf"^\.param\s+cap_carea\s*=\s*({NUMBER}(?:\s*\*\s*{NUMBER})*)\s*$", block.group(1), path,
                 f"cap_carea in .LIB {section}")
    return _positive(_product(line.group(1).replace(" ", "")), path, f"cap_carea in .LIB {section}")


# MIM MODEL
def _perimeter(path, text):
    model = _once(r"^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$", text, path, ".model cmim_core")
    _once(r"(?<![\w.])CJ\s*=\s*cap_carea(?![\w.])", model.group(1), path, "CJ=cap_carea in cmim_core")
    cjsw = _once(rf"(?<![\w.])CJSW\s*=\s*({NUMBER})(?![\w.])", model.group(1), path, "CJSW in cmim_core")
    return _positive(float(cjsw.group(1)), path, "CJSW in cmim_core")


def _cmim_subcircuit(path, text):
    block = _once(r"^\.subckt\s+cap_cmim\s.*?^\.ends\s+cap_cmim\s*$", text, path, ".subckt cap_cmim",
                  re.MULTILINE | re.IGNORECASE | re.DOTALL)
    body = block.group(0)

    # C1 gets l=l/sf and w=w/sf, so sf must be one micron for CJ and CJSW to be per um2 and per um
    scale = _once(rf"^\.param\s+sf\s*=\s*({NUMBER})\s*$", body, path, "sf in cap_cmim")
    if float(scale.group(1)) != 1e-6:
        raise KitError(f"{path}: sf in cap_cmim is {scale.group(1)}, expected 1E-6")
    return body


def _mismatch(path, text):
    body = _cmim_subcircuit(path, text)
    gauss = _once(
        rf"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,"
        rf"\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*({NUMBER})\s*\)\s*\)'\s*$",
        body, path, "cap_carea_mm = agauss(...) in cap_cmim")
    nominal, variation, sigmas = (float(group) for group in gauss.groups())
    _positive(nominal, path, "agauss nominal of cap_carea_mm")
    _positive(sigmas, path, "agauss sigma count of cap_carea_mm")

    # the .if and .else branches carry the same scale expression
    scales = re.findall(r"scale\s*=\s*'([^']*)'", body, re.IGNORECASE)
    pattern = rf"\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*({NUMBER})\)\)"
    areas = [re.fullmatch(pattern, scale.replace(" ", ""), re.IGNORECASE) for scale in scales]
    if not areas or not all(areas):
        raise KitError(f"{path}: scale='(1+(cap_carea_mm-1)/sqrt(l*w*K))' not found on every C1 in cap_cmim")
    per_m2 = {float(area.group(1)) for area in areas}
    if len(per_m2) != 1:
        raise KitError(f"{path}: cap_cmim scale expressions differ")
    per_um2 = _positive(per_m2.pop(), path, "area factor of cap_cmim scale") * 1e-12

    sigma_rel = _positive(variation / sigmas / nominal, path, "relative sigma of cap_carea_mm")
    return 100.0 * sigma_rel / math.sqrt(per_um2)


# DRC DECK
def _drc_rules(path):
    try:
        rules = json.loads(_read(path))["drc_rules"]
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: not valid JSON ({error})") from None
    except (KeyError, TypeError):
        raise KitError(f"{path}: drc_rules not found") from None
    values = {}
    for key in ("Mim_a", "Mim_f", "Mim_d", "TV1_a", "grid"):
        if key not in rules:
            raise KitError(f"{path}: drc_rules.{key} not found")
        value = rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: drc_rules.{key} is {value!r}, expected a number")
        values[key] = _positive(float(value), path, f"drc_rules.{key}")
    return values


def cmim_facts(kit=DEFAULT_KIT, pdk_root=None):
    root = kit_root(kit, pdk_root)
    models = root / MODELS

    corners = models / "cornerCAP.lib"
    text = _read(corners)
    typical = _area_density(corners, text, "cap_typ")
    best = _area_density(corners, text, "cap_bcs")
    worst = _area_density(corners, text, "cap_wcs")

    capacitors = models / "capacitors_mod.lib"
    text = _read(capacitors)
    perimeter = _perimeter(capacitors, text)
    _cmim_subcircuit(capacitors, text)

    mismatch = models / "capacitors_mod_mismatch.lib"
    text = _read(mismatch)
    if _perimeter(mismatch, text) != perimeter:
        raise KitError(f"{mismatch}: CJSW differs from {capacitors}")
    coefficient = _mismatch(mismatch, text)

    rules = _drc_rules(root / DRC_RULES)

    return CmimFacts(
        kit=kit,
        density_ff_um2=typical * 1e15,
        perimeter_ff_um=perimeter * 1e15,
        mismatch_pct_um=coefficient,
        min_width_um=rules["Mim_a"],
        min_area_um2=rules["Mim_f"],
        via_enclosure_um=rules["Mim_d"],
        via_width_um=rules["TV1_a"],
        grid_um=rules["grid"],
        corner_factor_bcs=round(best / typical, 12),
        corner_factor_wcs=round(worst / typical, 12),
    )


# LV MOS AND CORNERS
LV_MOS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def corner_header(corner, kit=DEFAULT_KIT, pdk_root=None):
    """Model sections and temperature of one corner, for the top of a deck."""
    models = kit_root(kit, pdk_root) / MODELS
    return (f".lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
            f".lib {models}/cornerCAP.lib cap_{corner.passives}\n"
            f".lib {models}/cornerRES.lib res_{corner.passives}\n"
            f".temp {corner.temp_c}\n")


# MOS MISMATCH
MOS_FIGURES = MODELS / "sg13g2_moslv_mismatch.lib"
MOS_MISMATCH = MODELS / "sg13g2_moslv_mod_mismatch.lib"
MOS_NOMINAL = {"delvto": 0.0, "factuo": 1.0}


def _mos_figure(path, text, name):
    line = _once(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, path, name)
    return _positive(float(line.group(1)), path, name)


def _mos_divisor(path, text, kind, parameter, name):
    model = LV_MOS[kind]
    block = _once(rf"^\.subckt\s+{model}\s.*?^\.ends(?:\s+{model})?\s*$", text, path, f".subckt {model}",
                  re.MULTILINE | re.IGNORECASE | re.DOTALL).group(0)

    # every instance of the subcircuit must draw the parameter
    instances = re.findall(rf"^\s*N{model}\s", block, re.MULTILINE | re.IGNORECASE)
    entries = re.findall(rf"(?<![\w.]){parameter}\s*=\s*'([^']*)'", block, re.IGNORECASE)
    pattern = rf"agauss\(({NUMBER}),{name}/sqrt\(m\*l\*w\*({NUMBER})\),\(mm_ok!=1\?0:({NUMBER})\)\)"
    gauss = [re.fullmatch(pattern, entry.replace(" ", ""), re.IGNORECASE) for entry in entries]
    if not instances or len(gauss) != len(instances) or not all(gauss):
        raise KitError(f"{path}: {parameter}='agauss(N, {name}/sqrt(m*l*w*K), (mm_ok != 1 ? 0 : S))' "
                       f"not found on every instance in {model}")
    forms = {tuple(float(group) for group in match.groups()) for match in gauss}
    if len(forms) != 1:
        raise KitError(f"{path}: {parameter} expressions differ in {model}")
    nominal, per_m2, sigmas = forms.pop()
    if nominal != MOS_NOMINAL[parameter]:
        raise KitError(f"{path}: agauss nominal of {parameter} in {model} is {nominal:g}, "
                       f"expected {MOS_NOMINAL[parameter]:g}")
    _positive(per_m2, path, f"area factor of {parameter} in {model}")
    _positive(sigmas, path, f"agauss sigma count of {parameter} in {model}")
    return sigmas * math.sqrt(per_m2 * 1e-12)


def mos_mismatch(kit=DEFAULT_KIT, pdk_root=None):
    """Pelgrom figures of the lv devices, per kind: delvto in V um and factuo in um (sigma times sqrt(W L))."""
    root = kit_root(kit, pdk_root)
    figures = root / MOS_FIGURES
    figures_text = _read(figures)
    mismatch = root / MOS_MISMATCH
    mismatch_text = _read(mismatch)

    table = {}
    for kind in LV_MOS:
        table[kind] = {}
        for parameter in MOS_NOMINAL:
            name = f"sg13g2_lv_{kind}_{parameter}_mm"
            figure = _mos_figure(figures, figures_text, name)
            table[kind][parameter] = figure / _mos_divisor(mismatch, mismatch_text, kind, parameter, name)
    return table
