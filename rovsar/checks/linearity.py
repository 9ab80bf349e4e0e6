import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from rovsar import kit, sim
from rovsar.checks import bench
from rovsar.model import sar, weights
from rovsar.sizing import offset_yield

DECK = Path(__file__).resolve().parents[2] / "benches" / "linearity_weights.sp"
SIDES = ("p", "n")
OFFSET_SEED_BASE = 1_000_000        # numpy seed of sample N's offsets is this plus N
HISTOGRAM_POINTS = 2**18
HISTOGRAM_CYCLES = 4099             # odd, so the 2^18 points take every phase of the period once
HISTOGRAM_OVERDRIVE = 1.05          # sine amplitude over the nominal full scale
CAP_MISMATCH = re.compile(r"(?im)^\s*\.lib\s+\S*cornerCAP\.lib\s+cap_\w+_mismatch\s*$")
HEADER_SEED = re.compile(r"(?im)^\s*\.options?\s+.*\bseed\s*=\s*(\S+)")


class LinearityError(ValueError):
    pass


def _number(value, name):
    return bench.number(value, name, LinearityError)


def _real(value, name):
    """A finite number as JSON holds one; a text, a bool or a NaN raises."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LinearityError(f"{name}: {value!r} is not a number")
    return _number(value, name)


# SAMPLE AND SEEDS
def sample_number(text):
    """The mismatch sample that signoff runs, from SIGNOFF_SEED: a whole number from 1."""
    text = "" if text is None else str(text).strip()
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise LinearityError(f"SIGNOFF_SEED is {text!r}, not a sample number; the row's samples set it")
    return int(text)


def sizing_seeds(record):
    """Every numpy and kit seed that the sizing drew its mismatch from."""
    places = (("comparator", "predicted_yield", "device_seed"), ("comparator", "predicted_yield", "weight_seed"),
              ("comparator", "offsets", "seed"), ("cdac", "mismatch_yield", "seed"))
    seeds = set()
    for path in places:
        node = record
        for depth, key in enumerate(path):
            if not isinstance(node, dict) or key not in node:
                raise LinearityError(f"{'.'.join(path[:depth + 1])}: missing in the sizing record")
            node = node[key]
        if isinstance(node, bool) or not isinstance(node, int):
            raise LinearityError(f"{'.'.join(path)} = {node!r} is not a seed")
        seeds.add(node)
    return seeds


def offset_seed(sample, taken):
    seed = OFFSET_SEED_BASE + sample
    if seed in taken:
        raise LinearityError(f"offset seed {seed} of sample {sample} is one that the sizing drew from")
    return seed


def header_seed(header_text, sample):
    """The ngspice seed of signoff's header, which must draw the MIM mismatch of this sample."""
    if not CAP_MISMATCH.search(header_text):
        raise LinearityError("the header loads no MIM mismatch library (cap_*_mismatch)")
    found = HEADER_SEED.findall(header_text)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
        raise LinearityError(f"the header sets the ngspice seed {len(found)} times or not as a number: {found}")
    if int(found[0]) != sample:
        raise LinearityError(f"the header's seed {found[0]} is not sample {sample}")
    return int(found[0])


# ARRAY
def cdac_subcircuit(text, where):
    """The first .subckt cdac of a netlist, which is the extracted one where signoff put it first."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+cdac\s", line)), None)
    if start is None:
        raise LinearityError(f"{where}: no .subckt cdac")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise LinearityError(f"{where}: .subckt cdac has no .ends")
    if any(re.match(r"(?i)\s*\.subckt\b", line) for line in lines[start + 1:end]):
        raise LinearityError(f"{where}: .subckt cdac holds another .subckt")
    return "\n".join(lines[start:end + 1]) + "\n"


def wiring_ff(capacitors):
    """Capacitance beyond the MIM units on the top plate: zero on the schematic."""
    return sum(capacitor.c_ff for capacitor in capacitors if not capacitor.mim and weights.TOP in capacitor.nodes)


def top_extra_ff(record, spec, corner, facts):
    """The switch junction and the comparator's gate, which the macro adds to each top plate beyond the cdac."""
    cdac = record.get("cdac", {})
    try:
        unit, units = cdac["unit"], cdac["units_per_side"]
        plate_ff = _real(record["bootstrap"]["top_plate_ff"][corner.name], "bootstrap.top_plate_ff")
        gate_ff = _real(record["comparator"]["gate_charge"][corner.name]["gate_ff"], "comparator gate_ff")
        array_ff = units * facts.capacitance_ff(unit["w_um"], unit["l_um"], facts.corner_factor(corner.passives))
    except (KeyError, TypeError) as error:
        raise LinearityError(f"the sizing record lacks {error} for the top-plate load at {corner.name}") from None
    load = spec.cdac_extracted
    junction_ff = plate_ff - array_ff - load.top_wiring_ff - load.top_ground_ff
    if not (0 <= junction_ff < array_ff and gate_ff >= 0):
        raise LinearityError(f"{corner.name}: top-plate load beyond the cdac is {junction_ff:.3f} fF of switch and "
                             f"{gate_ff:.3f} fF of gate")
    return junction_ff + gate_ff


# WEIGHTS RUN
def weights_deck(header_path, cdac_path, vref_v, extra_ff):
    vref_v = bench.positive(vref_v, "vref_v", LinearityError)
    extra_ff = _number(extra_ff, "top_extra_ff")
    if extra_ff < 0:
        raise LinearityError(f"top_extra_ff = {extra_ff} is negative")
    return DECK.read_text().format(header=header_path, cdac=cdac_path, vref_v=f"{vref_v:.9g}",
                                   top_extra_ff=f"{extra_ff:.6g}")


def read_weights(figures, where):
    """Both sides' fractions of the top plate, {side: {net: fraction}}, from the run's figures."""
    lowered = {str(name).lower(): value for name, value in figures.items()}
    sides = {}
    for side in SIDES:
        names = [f"weight_{side}_{net}".lower() for net in weights.BOTTOM_NETS]
        values = bench.figures(lowered, names, where, LinearityError)
        sides[side] = _fractions(dict(zip(weights.BOTTOM_NETS, values)), f"{where} side {side}")
    return sides


def _fractions(fractions, where):
    if not isinstance(fractions, dict) or set(fractions) != set(weights.BOTTOM_NETS):
        got = sorted(fractions) if isinstance(fractions, dict) else fractions
        raise LinearityError(f"{where}: weights of {', '.join(weights.BOTTOM_NETS)} expected, got {got}")
    found = {}
    for net in weights.BOTTOM_NETS:
        value = _real(fractions[net], f"{where} weight of {net}")
        if not 0 < value < 1:
            raise LinearityError(f"{where}: weight of {net} = {value} is not a fraction between 0 and 1")
        found[net] = value
    if sum(found.values()) >= 1:
        raise LinearityError(f"{where}: weights add up to {sum(found.values())}, the whole top plate or more")
    return found


def run_weights(header_path, cdac_path, vref_v, extra_ff, folder):
    deck = weights_deck(header_path, cdac_path, vref_v, extra_ff)
    figures = sim.run(deck, folder, "weights")
    return read_weights(figures, f"{folder}/weights.log")


# SAMPLE FILE
def write_sample(path, sample):
    Path(path).write_text(json.dumps(sample, indent=1) + "\n")


def read_sample(path, resolution_bits=10):
    """A sample as write_sample left it, every field checked: its number, seeds, VREF, weights and offsets."""
    try:
        sample = json.loads(Path(path).read_text())
    except OSError as error:
        raise LinearityError(f"{path}: sample cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise LinearityError(f"{path}: not a sample file ({error})") from None
    if not isinstance(sample, dict):
        raise LinearityError(f"{path}: not a sample file")
    keys = ("sample", "ngspice_seed", "offset_seed", "vref_v", "top_extra_ff", "weights", "offsets_v")
    missing = [key for key in keys if key not in sample]
    if missing:
        raise LinearityError(f"{path}: {', '.join(missing)} missing")
    for key in ("sample", "ngspice_seed", "offset_seed"):
        if isinstance(sample[key], bool) or not isinstance(sample[key], int):
            raise LinearityError(f"{path}: {key} = {sample[key]!r} is not a whole number")
    if _real(sample["vref_v"], f"{path}: vref_v") <= 0:
        raise LinearityError(f"{path}: vref_v = {sample['vref_v']} is not positive")
    _real(sample["top_extra_ff"], f"{path}: top_extra_ff")
    if not isinstance(sample["weights"], dict) or set(sample["weights"]) != set(SIDES):
        raise LinearityError(f"{path}: weights of sides {', '.join(SIDES)} expected")
    for side in SIDES:
        _fractions(sample["weights"][side], f"{path} side {side}")
    offsets = sample["offsets_v"]
    if not isinstance(offsets, list) or len(offsets) != resolution_bits:
        raise LinearityError(f"{path}: offsets_v must hold {resolution_bits} values")
    for index, value in enumerate(offsets):
        _real(value, f"{path}: offset of decision {index}")
    return sample


# BEHAVIOURAL LOOP
def unit_weights(fractions, resolution_bits=10):
    """Unit weights in decision order and the parasitic, in fractions of the top plate, so the total is 1."""
    fractions = _fractions(fractions, "weights")
    try:
        units, parasitic, bits = weights.unit_weights(fractions)
    except ValueError as error:
        raise LinearityError(f"weights: {error}") from None
    if sorted(bits) != list(range(resolution_bits - 1)):
        raise LinearityError(f"weights give bits {sorted(bits)}, expected 0 to {resolution_bits - 2}")
    return units, parasitic


def loop_arrays(sample, resolution_bits=10):
    unit_p, parasitic_p = unit_weights(sample["weights"]["p"], resolution_bits)
    unit_n, parasitic_n = unit_weights(sample["weights"]["n"], resolution_bits)
    offsets = np.array([_number(value, "offset") for value in sample["offsets_v"]])
    return unit_p, unit_n, parasitic_p, parasitic_n, offsets


def search_transitions(sample, resolution_bits=10):
    """Every code transition, in V of the top-plate difference, by the loop's threshold search."""
    unit_p, unit_n, parasitic_p, parasitic_n, offsets = loop_arrays(sample, resolution_bits)
    return sar.transitions(unit_p, unit_n, sample["vref_v"], resolution_bits, parasitic_p, parasitic_n, offsets)


def figures(transitions_v, dnl_limit_lsb, inl_limit_lsb):
    """Largest |DNL| and |INL| with their codes, and whether both lie within their limits."""
    for value, name in ((dnl_limit_lsb, "dnl_limit_lsb"), (inl_limit_lsb, "inl_limit_lsb")):
        if _real(value, name) <= 0:
            raise LinearityError(f"{name} = {value} is not positive")
    try:
        dnl, inl = sar.dnl_inl(transitions_v)
    except ValueError as error:
        raise LinearityError(f"transitions: {error}") from None
    if dnl.ndim != 1:
        raise LinearityError(f"transitions of one sample expected, got shape {np.shape(transitions_v)}")
    dnl_code = int(np.argmax(np.abs(dnl)))
    inl_code = int(np.argmax(np.abs(inl)))
    dnl_max, inl_max = float(abs(dnl[dnl_code])), float(abs(inl[inl_code]))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_max_lsb": dnl_max,
        "dnl_worst_code": dnl_code + 1,       # DNL k is the width of code k + 1
        "inl_max_lsb": inl_max,
        "inl_worst_code": inl_code + 1,       # INL k is the transition into code k + 1
        "missing_codes": int(np.sum(dnl <= -1 + 1e-9)),
        "linearity_ok": int(dnl_max <= dnl_limit_lsb and inl_max <= inl_limit_lsb),
    }


# HISTOGRAM
def sine_amplitude_v(sample):
    attenuation = np.mean([sum(sample["weights"][side].values()) for side in SIDES])
    return HISTOGRAM_OVERDRIVE * sample["vref_v"] * float(attenuation)


def sine_codes(sample, amplitude_v, points=HISTOGRAM_POINTS, cycles=HISTOGRAM_CYCLES, resolution_bits=10):
    """The loop's codes of a coherent sine around zero, one per point."""
    if math.gcd(cycles, points) != 1:
        raise LinearityError(f"{cycles} cycles in {points} points repeat phases")
    unit_p, unit_n, parasitic_p, parasitic_n, offsets = loop_arrays(sample, resolution_bits)
    phase = 2 * np.pi * ((cycles * np.arange(points)) % points) / points
    return sar.convert(amplitude_v * np.sin(phase), unit_p, unit_n, sample["vref_v"], resolution_bits,
                       parasitic_p, parasitic_n, offsets)


def sine_histogram_transitions(codes, amplitude_v, center_v=0.0, resolution_bits=10):
    """Transitions from a sine's code histogram: T_k = C - A cos(pi H_k / M), H_k the points below code k."""
    amplitude_v = bench.positive(amplitude_v, "amplitude_v", LinearityError)
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise LinearityError("codes must be a one-dimensional integer array")
    if codes.min() < 0 or codes.max() >= 2**resolution_bits:
        raise LinearityError(f"codes must lie in 0..{2**resolution_bits - 1}")
    counts = np.bincount(codes, minlength=2**resolution_bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the sine does not reach both end codes")
    below = np.cumsum(counts)[:-1]
    return center_v - amplitude_v * np.cos(np.pi * below / codes.size)


def histogram_errors(search_v, histogram_v):
    """Largest difference of DNL and of INL between the two sets of transitions, and the code of each."""
    try:
        dnl_search, inl_search = sar.dnl_inl(search_v)
        dnl_histogram, inl_histogram = sar.dnl_inl(histogram_v)
    except ValueError as error:
        raise LinearityError(f"transitions: {error}") from None
    if dnl_search.shape != dnl_histogram.shape:
        raise LinearityError(f"{dnl_search.shape} codes searched against {dnl_histogram.shape} from the histogram")
    dnl_difference = np.abs(dnl_histogram - dnl_search)
    inl_difference = np.abs(inl_histogram - inl_search)
    dnl_code, inl_code = int(np.argmax(dnl_difference)), int(np.argmax(inl_difference))
    return {
        "histogram_dnl_error_lsb": float(dnl_difference[dnl_code]),
        "histogram_dnl_error_code": dnl_code + 1,
        "histogram_inl_error_lsb": float(inl_difference[inl_code]),
        "histogram_inl_error_code": inl_code + 1,
        "histogram_error_lsb": float(max(dnl_difference[dnl_code], inl_difference[inl_code])),
    }


# ONE SAMPLE
def offsets_v(record, corner_name, seed, mismatch):
    comparator = record.get("comparator", {})
    try:
        matched = comparator["sensitivity"]["matched"]
        table = comparator["sensitivity"]["table"][corner_name]
        devices = {device["name"]: device for device in comparator["devices"]}
        pairs = [[(devices[name]["kind"], devices[name]["w_um"], devices[name]["l_um"])
                  for name in (first, first[:-1] + "B")] for first in matched]
    except (KeyError, TypeError) as error:
        raise LinearityError(f"the sizing record lacks the comparator's {error} at {corner_name}") from None
    try:
        return offset_yield.sample_offsets(table, pairs, mismatch, seed)
    except ValueError as error:
        raise LinearityError(f"comparator offsets: {error}") from None


def measure(setup, sample_text):
    """One sample on signoff's netlist and header: the weights run, the offsets and the loop's figures."""
    spec, record, corner = setup.spec, setup.record, setup.corner
    bits = spec.resolution_bits
    sample = sample_number(sample_text)
    try:
        header_text = Path(setup.header).read_text()
        netlist_text = Path(setup.netlist).read_text()
    except OSError as error:
        raise LinearityError(f"{error.filename}: cannot be read ({error.strerror})") from None
    ngspice_seed = header_seed(header_text, sample)
    seed = offset_seed(sample, sizing_seeds(record))

    # the cdac that signoff put first, extracted wherever it has a layout
    folder = Path(setup.folder)
    cdac_path = folder / "cdac.spice"
    cdac_path.write_text(cdac_subcircuit(netlist_text, setup.netlist))
    facts = kit.cmim_facts()
    capacitors = weights.read_netlist(cdac_path, facts)
    extra_ff = top_extra_ff(record, spec, corner, facts)

    drawn = run_weights(setup.header, cdac_path, setup.vdd_v, extra_ff, folder / "weights")
    found = {
        "sample": sample, "corner": corner.name, "ngspice_seed": ngspice_seed, "offset_seed": seed,
        "vref_v": setup.vdd_v, "top_extra_ff": extra_ff, "cdac_wiring_ff": wiring_ff(capacitors),
        "weights": drawn, "offsets_v": offsets_v(record, corner.name, seed, kit.mos_mismatch()).tolist(),
    }
    write_sample(folder / "sample.json", found)
    return evaluate(read_sample(folder / "sample.json", bits), spec.limits.dnl_max_lsb, spec.limits.inl_max_lsb,
                    bits)


def evaluate(sample, dnl_limit_lsb, inl_limit_lsb, resolution_bits=10):
    """The printed figures of one sample: the search's DNL and INL, and the histogram's agreement with them."""
    search = search_transitions(sample, resolution_bits)
    found = figures(search, dnl_limit_lsb, inl_limit_lsb)
    amplitude = sine_amplitude_v(sample)
    histogram = sine_histogram_transitions(sine_codes(sample, amplitude, resolution_bits=resolution_bits), amplitude,
                                           resolution_bits=resolution_bits)
    offsets = np.array(sample["offsets_v"])
    lsb_v = (search[-1] - search[0]) / (len(search) - 1)
    printed = {
        "sample": sample["sample"],
        "ngspice_seed": sample["ngspice_seed"],
        "offset_seed": sample["offset_seed"],
        "attenuation_p": sum(sample["weights"]["p"].values()),
        "attenuation_n": sum(sample["weights"]["n"].values()),
        "top_extra_ff": sample["top_extra_ff"],
        "lsb_mv": lsb_v * 1e3,
        "offset_first_mv": offsets[0] * 1e3,
        "offset_drift_mv": float(np.max(np.abs(offsets - offsets[0]))) * 1e3,
    }
    if "cdac_wiring_ff" in sample:
        printed["cdac_wiring_ff"] = sample["cdac_wiring_ff"]
    printed.update({key: found[key] for key in ("dnl_max_lsb", "dnl_worst_code", "inl_max_lsb", "inl_worst_code",
                                                 "missing_codes", "linearity_ok")})
    printed["histogram_points"] = HISTOGRAM_POINTS
    printed.update(histogram_errors(search, histogram))
    return printed


def lines(printed):
    text = []
    for name, value in printed.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            text.append(f"{name} = {int(value)}")
        else:
            text.append(f"{name} = {_number(value, name):.6g}")
    return text


# MONTE CARLO
MC_BEGIN = "<!-- written by make mc (python3 -m rovsar.checks.linearity); each run replaces this block -->"
MC_END = "<!-- end of the block of make mc -->"
MC_FIGURES = ("dnl_max_lsb", "inl_max_lsb", "linearity_ok", "histogram_error_lsb")


def read_runs(folder, samples, corner="tt"):
    """The figures of every sample that `signoff sim` left in folder: one dict per sample, in order."""
    runs = []
    for sample in range(1, samples + 1):
        log = Path(folder) / "spec" / "linearity" / f"{corner}_sample_{sample}" / "command.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise LinearityError(f"{log}: sample {sample} left no log ({error.strerror})") from None
        values = {}
        for line in text.splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match.group(1) in MC_FIGURES:
                if match.group(1) in values:
                    raise LinearityError(f"{log}: {match.group(1)} printed twice")
                values[match.group(1)] = match.group(2)
        missing = [name for name in MC_FIGURES if name not in values]
        if missing:
            raise LinearityError(f"{log}: sample {sample} printed no {', '.join(missing)}")
        found = {name: _number(values[name], f"{log}: {name}") for name in MC_FIGURES}
        if found["linearity_ok"] not in (0.0, 1.0):
            raise LinearityError(f"{log}: linearity_ok = {values['linearity_ok']} is neither 0 nor 1")
        runs.append(found)
    return runs


def summary(runs):
    if len(runs) < 2:
        raise LinearityError(f"{len(runs)} samples give no yield")
    dnl = np.array([run["dnl_max_lsb"] for run in runs])
    inl = np.array([run["inl_max_lsb"] for run in runs])
    return {
        "samples": len(runs),
        "yield": float(np.mean([run["linearity_ok"] for run in runs])),
        "dnl_p95_lsb": float(np.percentile(dnl, 95)),
        "inl_p95_lsb": float(np.percentile(inl, 95)),
        "dnl_max_lsb": float(dnl.max()),
        "inl_max_lsb": float(inl.max()),
        "histogram_error_max_lsb": max(run["histogram_error_lsb"] for run in runs),
    }


def mc_block(found, command, commit, seconds, cores):
    minutes, rest = divmod(round(seconds), 60)
    rows = [
        ("samples", f"{found['samples']} (ngspice seeds 1 to {found['samples']}, offset seeds "
                    f"{OFFSET_SEED_BASE + 1} to {OFFSET_SEED_BASE + found['samples']})"),
        ("linearity yield", f"{found['yield']:.4f}"),
        (r"95th percentile of the largest \|DNL\|", f"{found['dnl_p95_lsb']:.3f} LSB"),
        (r"95th percentile of the largest \|INL\|", f"{found['inl_p95_lsb']:.3f} LSB"),
        (r"largest \|DNL\| and \|INL\|", f"{found['dnl_max_lsb']:.3f} and {found['inl_max_lsb']:.3f} LSB"),
        ("largest histogram difference", f"{found['histogram_error_max_lsb']:.4f} LSB"),
        ("wall time", f"{minutes} min {rest} s on {cores} cores"),
    ]
    lines = [MC_BEGIN, "", "| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
    lines += ["", f"Run of `{command}` on commit {commit}.", "", MC_END]
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(MC_BEGIN) != 1 or text.count(MC_END) != 1 or text.index(MC_BEGIN) > text.index(MC_END):
        raise LinearityError("the document must hold the block of make mc exactly once")
    return text[:text.index(MC_BEGIN)] + block + text[text.index(MC_END) + len(MC_END):]


def _commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise LinearityError(f"git names no commit: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovsar.checks.linearity")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--out", default="build/mc", help="signoff's run folder, emptied first")
    parser.add_argument("--doc", default="doc/linearity.md", help="document whose block is replaced")
    parser.add_argument("--config", default="signoff/sar10.toml")
    arguments = parser.parse_args(argv)

    command = ["signoff", "sim", arguments.config, "linearity", "--corner", "tt", "--samples",
               str(arguments.samples), "-j", str(arguments.cores), "--out", arguments.out]
    try:
        if arguments.samples < 2 or arguments.cores < 1:
            raise LinearityError("take at least 2 samples and 1 core")
        text = Path(arguments.doc).read_text()
        replace_block(text, "")
        commit = _commit()
        start = time.monotonic()
        done = subprocess.run(command)
        seconds = time.monotonic() - start
        # signoff sim exits with 1 when a row misses, which a yield may do; the samples' figures tell the rest
        if done.returncode not in (0, 1):
            raise LinearityError(f"{' '.join(command)} exited with {done.returncode}")
        found = summary(read_runs(arguments.out, arguments.samples))
        block = mc_block(found, " ".join(command), commit, seconds, arguments.cores)
        Path(arguments.doc).write_text(replace_block(text, block))
    except (LinearityError, OSError) as error:
        print(f"mc: FAIL {error}", file=sys.stderr)
        return 1
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
