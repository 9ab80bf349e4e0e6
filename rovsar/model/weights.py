import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rovsar import kit, sim
from rovsar.model import sar
from rovsar.spec import ExtractedLoad, SpecError, load_spec

BENCH = Path(__file__).resolve().parents[2] / "benches" / "cdac_weights.sp"
TOP = "TOP"
GROUND = "VSSA"
FIXED = "VREF"
BOTTOM_NETS = ("B8_0", "B8_1", "B8_2", "B8_3", "B7_0", "B7_1", "B6", "B5", "B4", "B3", "B2", "B1", "B0", FIXED)
PORTS = (TOP,) + BOTTOM_NETS + (GROUND,)
SUBSTRATE = "UNTIED_SUBSTRATE"   # Magic's name for a substrate without a tap
TOLERANCE_PCT = 0.5   # simulated against hand fraction, per net
LOAD_TOLERANCE_PCT = 5.0   # extracted against committed wiring figure
LOAD_FLOOR_FF = 0.5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


@dataclass(frozen=True)
class Capacitor:
    nodes: tuple
    c_ff: float
    mim: bool
    size_um: tuple = None


@dataclass(frozen=True)
class HandWeights:
    fractions: dict
    c_ff: dict
    units: dict
    sigma_ff: float
    unit_c_ff: float

    def c_units(self, net):
        return self.c_ff[net] / self.unit_c_ff


# NETLIST
def _value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: value {text!r} not understood")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _mim(tokens, where, facts):
    if len(tokens) < 4 or tokens[3].lower() != "cap_cmim":
        raise ValueError(f"{where}: only cap_cmim instances are expected")
    parameters = {}
    for token in tokens[4:]:
        key, equals, text = token.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l") or key in parameters:
            raise ValueError(f"{where}: parameter {token!r} not understood")
        parameters[key] = _value(text, where) * 1e6
    if set(parameters) != {"w", "l"}:
        raise ValueError(f"{where}: cap_cmim needs both w and l")
    w_um, l_um = parameters["w"], parameters["l"]
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"{where}: cap_cmim w and l must be positive")
    return Capacitor((tokens[1].upper(), tokens[2].upper()), facts.capacitance_ff(w_um, l_um), True, (w_um, l_um))


def read_netlist(path, facts=None):
    """Reads the capacitors of subckt cdac from an extracted netlist; every line must be understood."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: extracted netlist cannot be read ({error.strerror})") from None
    facts = facts or kit.cmim_facts()

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))

    ports = None
    inside = False
    capacitors = []
    for number, line in lines:
        where = f"{path}:{number}: {line!r}"
        tokens = line.split()
        head = tokens[0].lower()

        if head == ".subckt":
            if inside or ports is not None or len(tokens) < 2 or tokens[1].lower() != "cdac":
                raise ValueError(f"{where}: only one .subckt cdac is expected")
            ports = tuple(token.upper() for token in tokens[2:])
            if ports != PORTS:
                raise ValueError(f"{where}: ports must be {' '.join(PORTS)}")
            inside = True
        elif head == ".ends":
            if not inside:
                raise ValueError(f"{where}: .ends without .subckt cdac")
            inside = False
        elif head == ".end" and not inside:
            break
        elif not inside:
            raise ValueError(f"{where}: line outside .subckt cdac")
        elif head[0] == "x":
            capacitors.append(_mim(tokens, where, facts))
        elif head[0] == "c":
            if len(tokens) != 4:
                raise ValueError(f"{where}: expected C name node node value")
            c_ff = _value(tokens[3], where) * 1e15
            if not c_ff > 0:
                raise ValueError(f"{where}: capacitance must be positive")
            capacitors.append(Capacitor((tokens[1].upper(), tokens[2].upper()), c_ff, False))
        elif head[0] == "r":
            if len(tokens) != 4:
                raise ValueError(f"{where}: expected R name node node value")
            if not _value(tokens[3], where) > 0:
                raise ValueError(f"{where}: resistance must be positive")
            # the hand estimate holds TOP floating, so a resistor on it would be ignored silently
            if TOP in (tokens[1].upper(), tokens[2].upper()):
                raise ValueError(f"{where}: a resistor on {TOP} is not modelled")
        else:
            raise ValueError(f"{where}: element not understood")

    if ports is None:
        raise ValueError(f"{path}: no .subckt cdac")
    if inside:
        raise ValueError(f"{path}: .subckt cdac has no .ends")
    return capacitors


def hand_weights(extracted_netlist_path, unit_c_ff, facts=None):
    unit_c_ff = float(unit_c_ff)
    if not (math.isfinite(unit_c_ff) and unit_c_ff > 0):
        raise ValueError(f"unit_c_ff must be a positive number, got {unit_c_ff}")
    capacitors = read_netlist(extracted_netlist_path, facts)

    c_ff = dict.fromkeys(BOTTOM_NETS, 0.0)
    units = dict.fromkeys(BOTTOM_NETS, 0)
    sigma_ff = 0.0
    for capacitor in capacitors:
        if capacitor.nodes.count(TOP) != 1:
            continue
        other = capacitor.nodes[1] if capacitor.nodes[0] == TOP else capacitor.nodes[0]
        sigma_ff += capacitor.c_ff
        if other in c_ff:
            c_ff[other] += capacitor.c_ff
            units[other] += int(capacitor.mim)

    empty = [net for net in BOTTOM_NETS if c_ff[net] == 0.0]
    if empty:
        raise ValueError(f"{extracted_netlist_path}: no capacitance from {TOP} to {', '.join(empty)}")
    fractions = {net: c_ff[net] / sigma_ff for net in BOTTOM_NETS}
    return HandWeights(fractions, c_ff, units, sigma_ff, unit_c_ff)


def unit_size_um(extracted_netlist_path, facts=None):
    sizes = {capacitor.size_um for capacitor in read_netlist(extracted_netlist_path, facts)
             if capacitor.mim and TOP in capacitor.nodes}
    if len(sizes) != 1:
        raise ValueError(f"{extracted_netlist_path}: {len(sizes)} cap_cmim sizes on {TOP}, expected one unit size")
    return sizes.pop()


# SIMULATION
def fractions_from_figures(figures, source="cdac_weights"):
    # ngspice prints the net names in lower case
    lowered = {name.lower(): value for name, value in figures.items()}
    names = [f"weight_{net}".lower() for net in BOTTOM_NETS]
    values = sim.require(lowered, names, source)
    fractions = {}
    for net, value in zip(BOTTOM_NETS, values):
        if not (math.isfinite(value) and 0 < value < 1):
            raise ValueError(f"{source}: weight_{net} = {value} is not a fraction between 0 and 1")
        fractions[net] = value
    return fractions


def run_weights(extracted_netlist_path, folder, vref_v):
    vref_v = float(vref_v)
    if not (math.isfinite(vref_v) and vref_v > 0):
        raise ValueError(f"vref_v must be a positive number, got {vref_v}")
    path = Path(extracted_netlist_path).resolve()
    read_netlist(path)
    deck = BENCH.read_text().format(models=sim.models_dir(kit.kit_root()), netlist=path, vref_v=vref_v)
    figures = sim.run(deck, folder, "cdac_weights")
    return fractions_from_figures(figures, f"{folder}/cdac_weights")


def compare(simulated, hand, tolerance_pct=TOLERANCE_PCT):
    rows = []
    for net in BOTTOM_NETS:
        if net not in simulated or net not in hand:
            raise ValueError(f"fraction of {net} missing")
        difference_pct = 100.0 * (simulated[net] / hand[net] - 1.0)
        rows.append((net, simulated[net], hand[net], difference_pct, abs(difference_pct) <= tolerance_pct))
    return rows


# SYSTEMATIC LINEARITY
def _bit(net):
    if net == FIXED:
        return None
    match = re.fullmatch(r"B(\d+)(?:_\d+)?", net)
    if not match:
        raise ValueError(f"net {net!r} is neither a bit net nor {FIXED}")
    return int(match.group(1))


def unit_weights(fractions):
    """The unit capacitors of the loop in decision order (the MSB's units first, the fixed unit last) and the
    top plate's parasitic, both in fractions of the top plate, with the nets of each bit added up; and the
    bits' sums."""
    bits = {}
    for net, value in fractions.items():
        bit = _bit(net)
        if bit is not None:
            bits[bit] = bits.get(bit, 0.0) + value
    top_bit = max(bits, default=-1)
    missing = [bit for bit in range(top_bit + 1) if bit not in bits]
    if top_bit < 0 or missing:
        raise ValueError(f"no net for bits {missing or [0]}")
    units = np.concatenate([np.full(2**bit, bits[bit] / 2**bit) for bit in range(top_bit, -1, -1)]
                           + [[fractions[FIXED]]])
    return units, 1.0 - sum(fractions.values()), bits


def systematic_linearity(fractions):
    fractions = {net.upper(): float(value) for net, value in fractions.items()}
    for net, value in fractions.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"fraction of {net} is {value}, expected a positive number")
    if FIXED not in fractions:
        raise ValueError(f"fraction of {FIXED} missing")
    unit_fractions, parasitic_fraction, bits = unit_weights(fractions)
    top_bit = max(bits)
    attenuation = sum(fractions.values())
    if attenuation > 1.0:
        raise ValueError(f"fractions add up to {attenuation}, more than the whole top plate")

    # in LSB of the attenuated full scale, so an ideal array reads 256, 128, ..., 1, 1
    resolution_bits = top_bit + 2
    scale = 2 ** (resolution_bits - 1) / attenuation
    weights_lsb = [bits[bit] * scale for bit in range(top_bit, -1, -1)]
    weights_lsb.append(fractions[FIXED] * scale)
    units = unit_fractions * scale
    parasitic = parasitic_fraction * scale

    edges = sar.transitions(units, units, 1.0, resolution_bits, parasitic, parasitic)
    dnl, inl = sar.dnl_inl(edges)
    return {
        "weights_lsb": weights_lsb,
        "dnl_max_lsb": float(np.abs(dnl).max()),
        "inl_max_lsb": float(np.abs(inl).max()),
        "attenuation": attenuation,
    }


def budget_failures(linearity, dnl_budget_lsb, inl_budget_lsb):
    failures = []
    for key, budget, label in (("dnl_max_lsb", dnl_budget_lsb, "|DNL|"), ("inl_max_lsb", inl_budget_lsb, "|INL|")):
        value = linearity[key]
        if not (math.isfinite(value) and value <= budget):
            failures.append(f"systematic {label} {value:.4f} LSB over the budget of {budget} LSB")
    return failures


# EXTRACTED LOAD
def extracted_load(capacitors):
    grounds = {GROUND, SUBSTRATE}
    top_ground_ff = top_wiring_ff = 0.0
    net_ground_ff = dict.fromkeys(BOTTOM_NETS, 0.0)
    net_coupling_ff = dict.fromkeys(BOTTOM_NETS, 0.0)
    for capacitor in capacitors:
        if capacitor.mim:
            continue
        first, second = capacitor.nodes
        # floating metal would need a series sum that the load figures have no place for
        stray = [node for node in capacitor.nodes if node not in grounds and node != TOP and node not in net_ground_ff]
        if stray:
            raise ValueError(f"{capacitor.c_ff:.4g} fF between {first} and {second}: {stray[0]} is neither "
                             f"a port nor the substrate")
        if first == second or {first, second} <= grounds:
            continue

        if TOP in capacitor.nodes:
            other = second if first == TOP else first
            if other in grounds:
                top_ground_ff += capacitor.c_ff
            else:
                top_wiring_ff += capacitor.c_ff
            continue
        for net, other in ((first, second), (second, first)):
            if net in grounds:
                continue
            if other in grounds:
                net_ground_ff[net] += capacitor.c_ff
            else:
                net_coupling_ff[net] += capacitor.c_ff
    return ExtractedLoad(top_ground_ff, top_wiring_ff, net_ground_ff, net_coupling_ff)


def load_figures(extracted, committed):
    rows = [(key, getattr(extracted, key), getattr(committed, key)) for key in ("top_ground_ff", "top_wiring_ff")]
    for key in ("net_ground_ff", "net_coupling_ff"):
        found, given = getattr(extracted, key), getattr(committed, key)
        for net in list(given) + [net for net in found if net not in given]:
            rows.append((f"{key}.{net}", found.get(net), given.get(net)))
    return rows


def _capacitance(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return math.isfinite(value) and value >= 0


def load_failures(extracted, committed, tolerance_pct=LOAD_TOLERANCE_PCT, floor_ff=LOAD_FLOOR_FF):
    failures = []
    for name, found_ff, given_ff in load_figures(extracted, committed):
        if found_ff is None or given_ff is None:
            failures.append(f"{name} missing in the {'extraction' if found_ff is None else 'spec'}")
            continue
        garbled = [f"{side} {value!r}" for side, value in (("extracted", found_ff), ("committed", given_ff))
                   if not _capacitance(value)]
        if garbled:
            failures.append(f"{name} {' and '.join(garbled)} is not a capacitance")
            continue
        difference_ff = abs(found_ff - given_ff)
        if difference_ff > floor_ff and difference_ff > given_ff * tolerance_pct / 100:
            failures.append(f"{name} extracted {found_ff:.2f} fF against {given_ff:.2f} fF committed")
    return failures


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovsar.model.weights")
    parser.add_argument("netlist", help="extracted cdac netlist")
    parser.add_argument("--folder", default="build/weights", help="ngspice run folder")
    parser.add_argument("--spec", default="specs/sar10.toml", help="gives VREF")
    parser.add_argument("--vref-v", type=float, help="instead of the spec")
    parser.add_argument("--unit-c-ff", type=float, help="when the array has more than one MIM size")
    parser.add_argument("--budget", action="store_true", help="hold the systematic DNL and INL to the spec's budgets")
    parser.add_argument("--loads", action="store_true", help="hold the spec's extracted wiring figures to the netlist")
    arguments = parser.parse_args(argv)

    try:
        needs_spec = arguments.vref_v is None or arguments.budget or arguments.loads
        spec = load_spec(arguments.spec) if needs_spec else None
        vref_v = arguments.vref_v if arguments.vref_v is not None else spec.supply.vref_v
        facts = kit.cmim_facts()
        unit_c_ff = arguments.unit_c_ff or facts.capacitance_ff(*unit_size_um(arguments.netlist, facts))
        hand = hand_weights(arguments.netlist, unit_c_ff, facts)
        simulated = run_weights(arguments.netlist, arguments.folder, vref_v)
        rows = compare(simulated, hand.fractions)
        linearity = {"simulated": systematic_linearity(simulated), "hand": systematic_linearity(hand.fractions)}
        load = extracted_load(read_netlist(arguments.netlist, facts)) if arguments.loads else None
    except (ValueError, SpecError, sim.SimError, kit.KitError) as error:
        print(f"weights: FAIL {error}", file=sys.stderr)
        return 2

    print(f"{'net':6} {'units':>5} {'C/unit':>8} {'simulated':>12} {'hand':>12} {'diff %':>8}")
    for net, simulated_fraction, hand_fraction, difference_pct, within in rows:
        print(f"{net:6} {hand.units[net]:5d} {hand.c_units(net):8.3f} {simulated_fraction:12.8f} "
              f"{hand_fraction:12.8f} {difference_pct:+8.4f}{'' if within else '  over'}")
    print(f"unit {unit_c_ff:.4f} fF, C at {TOP} {hand.sigma_ff:.2f} fF")
    print(f"{'':27} {'simulated':>12} {'hand':>12}")
    for key, label in (("attenuation", "attenuation Ctot/(Ctot+Cp)"), ("dnl_max_lsb", "max |DNL| (LSB)"),
                       ("inl_max_lsb", "max |INL| (LSB)")):
        print(f"{label:27} {linearity['simulated'][key]:12.6f} {linearity['hand'][key]:12.6f}")
    print("bit weights (LSB), simulated: " + " ".join(f"{weight:.4f}" for weight in linearity["simulated"]["weights_lsb"]))

    if load is not None:
        print(f"{'wiring figure':24} {'extracted':>10} {'committed':>10} {'diff fF':>8} {'diff %':>8}")
        for name, found_ff, given_ff in load_figures(load, spec.cdac_extracted):
            if _capacitance(found_ff) and _capacitance(given_ff):
                difference_pct = 100.0 * (found_ff / given_ff - 1.0) if given_ff else math.inf
                print(f"{name:24} {found_ff:10.3f} {given_ff:10.3f} {found_ff - given_ff:+8.3f} {difference_pct:+8.2f}")
            else:
                print(f"{name:24} {found_ff!s:>10} {given_ff!s:>10}")

    # every check reports before the exit code is set
    failed = False
    over = [row[0] for row in rows if not row[4]]
    if over:
        print(f"weights: FAIL {', '.join(over)} differ by more than {TOLERANCE_PCT}%")
        failed = True
    else:
        print(f"weights: PASS every net within {TOLERANCE_PCT}%")
    if arguments.budget:
        failures = budget_failures(linearity["simulated"], spec.cdac.systematic_dnl_budget_lsb,
                                   spec.cdac.systematic_inl_budget_lsb)
        if failures:
            print("linearity: FAIL " + "; ".join(failures))
            failed = True
        else:
            print(f"linearity: PASS systematic |DNL| and |INL| within {spec.cdac.systematic_dnl_budget_lsb} "
                  f"and {spec.cdac.systematic_inl_budget_lsb} LSB")
    if load is not None:
        failures = load_failures(load, spec.cdac_extracted)
        if failures:
            print("loads: FAIL " + "; ".join(failures))
            failed = True
        else:
            print(f"loads: PASS {len(load_figures(load, spec.cdac_extracted))} wiring figures within "
                  f"{LOAD_TOLERANCE_PCT:g}% or {LOAD_FLOOR_FF} fF of {arguments.spec}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
