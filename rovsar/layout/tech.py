import json
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from rovsar.kit import kit_root


class TechError(Exception):
    pass


LAYER_NAMES = (
    "Metal3.drawing", "Metal3.pin", "Metal3.text", "Via3.drawing",
    "Metal4.drawing", "Metal4.pin", "Metal4.text", "Via4.drawing",
    "Metal5.drawing", "Metal5.pin", "Metal5.text",
    "MIM.drawing", "Vmim.drawing", "TopVia1.drawing",
    "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text", "TopVia2.drawing",
    "TopMetal2.drawing", "TopMetal2.pin", "TopMetal2.text",
)


@dataclass(frozen=True)
class LayoutTech:
    layers: dict   # "Metal5.drawing" -> (67, 0)
    rules: dict    # kit DRC values in um, keyed as in the kit's rule table
    kit_root: Path

    def layer(self, name):
        return self.layers[name]

    def rule(self, key):
        if key not in self.rules:
            raise TechError(f"kit rule table has no {key}")
        return float(self.rules[key])


def read_layers(lyp_path):
    try:
        tree = ElementTree.parse(lyp_path)
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"cannot read layer table {lyp_path}: {error}") from error
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise TechError(f"{lyp_path} lacks layers {', '.join(missing)}")
    return {name: layers[name] for name in LAYER_NAMES}


def read_rules(json_path):
    try:
        table = json.loads(Path(json_path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise TechError(f"cannot read rule table {json_path}: {error}") from error
    return table


def load(kit="ihp-sg13g2", pdk_root=None):
    root = kit_root(kit, pdk_root)
    klayout_tech = root / "libs.tech" / "klayout" / "tech"
    layers = read_layers(klayout_tech / "sg13g2.lyp")
    rules = read_rules(klayout_tech / "drc" / "rule_decks" / "sg13g2_tech_default.json")
    return LayoutTech(layers=layers, rules=rules, kit_root=root)
