import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rovsar import kit, sim
from rovsar.checks import bench, linearity
from rovsar.model import sar, weights
from rovsar.sizing import offset_yield
from rovsar.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
RECORD = json.loads((ROOT / "tests" / "cases" / "linearity_record.json").read_text())
SPEC = load_spec(ROOT / "specs" / "sar10.toml")
TYPICAL = SPEC.corner("typical")
BITS = 10
VREF = 1.2
DNL_LIMIT = SPEC.limits.dnl_max_lsb
INL_LIMIT = SPEC.limits.inl_max_lsb
UNITS = {"B8_0": 64, "B8_1": 64, "B8_2": 64, "B8_3": 64, "B7_0": 64, "B7_1": 64, "B6": 64, "B5": 32, "B4": 16,
         "B3": 8, "B2": 4, "B1": 2, "B0": 1, "VREF": 1}
PARASITIC_UNITS = 40.0                 # top plate to ground, in units
UNIT_SIGMA = 0.0087                    # one MIM unit of the array


def histogram_row():
    config = tomllib.loads((ROOT / "signoff" / "sar10.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == "check_histogram_error_lsb")


HISTOGRAM_LIMIT = histogram_row()["max"]


# CASES
def fractions(units=None, parasitic=PARASITIC_UNITS):
    units = dict(UNITS if units is None else units)
    total = 512 + parasitic
    return {net: count / total for net, count in units.items()}


def sample(weights_p=None, weights_n=None, offsets_v=None):
    return {"sample": 1, "ngspice_seed": 1, "offset_seed": linearity.OFFSET_SEED_BASE + 1, "vref_v": VREF,
            "top_extra_ff": 4.5, "weights": {"p": weights_p or fractions(), "n": weights_n or fractions()},
            "offsets_v": list(np.zeros(BITS) if offsets_v is None else offsets_v)}


def drawn_sample(seed):
    """Weights of both sides with every unit drawn at the kit's sigma, and offsets that drift by a few 0.1 mV."""
    rng = np.random.default_rng(seed)
    sides = {}
    for side in linearity.SIDES:
        sides[side] = {net: float(np.sum(1 + UNIT_SIGMA * rng.standard_normal(count))) / (512 + PARASITIC_UNITS)
                       for net, count in UNITS.items()}
    offsets = 2e-3 + 0.3e-3 * rng.standard_normal(BITS)
    return sample(sides["p"], sides["n"], offsets)


def widths_to_edges(changes):
    """Ideal transitions in LSB with code c widened by each change[c]."""
    edges = np.arange(2**BITS - 1, dtype=float)
    for code, change in changes.items():
        edges[code:] += change
    return edges


def judged(edges):
    return linearity.figures(edges, DNL_LIMIT, INL_LIMIT)


# LOOP FIGURES
@pytest.mark.parametrize("offset_v", [0.0, 3e-3])
def test_exact_weights_give_no_dnl_or_inl(offset_v):
    found = judged(linearity.search_transitions(sample(offsets_v=np.full(BITS, offset_v))))
    assert found["dnl_max_lsb"] < 0.01 and found["inl_max_lsb"] < 0.01
    assert found["linearity_ok"] == 1 and found["missing_codes"] == 0


@pytest.mark.parametrize("side, code", [("p", 512), ("n", 511)])
def test_an_msb_one_lsb_heavy_gives_one_lsb_of_dnl_at_mid_scale(side, code):
    heavy = fractions()
    for net in ("B8_0", "B8_1", "B8_2", "B8_3"):
        heavy[net] += 0.25 / (512 + PARASITIC_UNITS)      # taken from the parasitic, so the top plate stays
    chosen = sample(heavy, None) if side == "p" else sample(None, heavy)
    found = judged(linearity.search_transitions(chosen))
    assert found["dnl_worst_code"] == code
    assert found["dnl_max_lsb"] == pytest.approx(1.0, abs=0.01)
    assert found["dnl"][code - 1] == pytest.approx(1.0, abs=0.01)
    assert found["linearity_ok"] == 0


def _widened(dnl_lsb):
    # end-point LSB grows with the widening, so the widening that gives dnl_lsb is a little larger
    return dnl_lsb / (1 - (1 + dnl_lsb) / (2**BITS - 2))


@pytest.mark.parametrize("dnl_lsb, ok", [(0.51, 0), (0.49, 1)])
def test_dnl_just_past_the_limit_is_not_ok(dnl_lsb, ok):
    found = judged(widths_to_edges({300: _widened(dnl_lsb)}))
    assert found["dnl_max_lsb"] == pytest.approx(dnl_lsb, abs=1e-9)
    assert found["dnl_worst_code"] == 300
    assert found["inl_max_lsb"] < INL_LIMIT
    assert found["linearity_ok"] == ok


@pytest.mark.parametrize("inl_lsb, ok", [(1.01, 0), (0.99, 1)])
def test_inl_just_past_the_limit_is_not_ok(inl_lsb, ok):
    codes = np.arange(2**BITS - 1, dtype=float)
    middle = codes[-1] / 2
    edges = codes + inl_lsb * (1 - ((codes - middle) / middle) ** 2)
    found = judged(edges)
    assert found["inl_max_lsb"] == pytest.approx(inl_lsb, abs=1e-6)
    assert found["dnl_max_lsb"] < 0.01
    assert found["linearity_ok"] == ok


@pytest.mark.parametrize("first, second", [(100, 700), (700, 100)])
def test_the_larger_dnl_of_two_codes_in_either_order(first, second):
    found = judged(widths_to_edges({first: 0.3, second: -0.4}))
    assert found["dnl_worst_code"] == second
    assert found["dnl_max_lsb"] == pytest.approx(0.4, abs=0.002)
    found = judged(widths_to_edges({first: -0.4, second: 0.3}))
    assert found["dnl_worst_code"] == first


def test_a_missing_code_is_counted():
    found = judged(widths_to_edges({400: -1.0}))
    assert found["missing_codes"] == 1 and found["linearity_ok"] == 0


@pytest.mark.parametrize("edges", [np.arange(1022.0), np.append(np.arange(1022.0), math.nan),
                                   np.arange(1023.0)[::-1], np.arange(1023.0).reshape(1, -1).repeat(2, 0)])
def test_garbled_transitions_fail(edges):
    with pytest.raises(linearity.LinearityError):
        judged(edges)


@pytest.mark.parametrize("limits", [(0.0, 1.0), (0.5, -1.0), (math.nan, 1.0), ("0.5", 1.0)])
def test_a_limit_that_is_not_positive_fails(limits):
    with pytest.raises(linearity.LinearityError):
        linearity.figures(np.arange(1023.0), *limits)


# SAMPLE FILE
def test_sample_file_round_trip(tmp_path):
    written = drawn_sample(3)
    linearity.write_sample(tmp_path / "sample.json", written)
    assert linearity.read_sample(tmp_path / "sample.json") == json.loads(json.dumps(written))


def _garble(text, change):
    found = json.loads(text)
    change(found)
    return json.dumps(found)


GARBLED = {
    "no weights": lambda found: found.pop("weights"),
    "no side n": lambda found: found["weights"].pop("n"),
    "no net B3": lambda found: found["weights"]["p"].pop("B3"),
    "extra net": lambda found: found["weights"]["p"].update(B9=0.1),
    "weight nan": lambda found: found["weights"]["n"].update(B5=math.nan),
    "weight text": lambda found: found["weights"]["n"].update(B5="0.05"),
    "weight above 1": lambda found: found["weights"]["p"].update(B0=1.2),
    "weight zero": lambda found: found["weights"]["p"].update(B0=0.0),
    "whole plate": lambda found: found["weights"]["p"].update(B8_0=0.9),
    "short offsets": lambda found: found.update(offsets_v=found["offsets_v"][:9]),
    "offset text": lambda found: found["offsets_v"].__setitem__(4, "1e-3"),
    "offset inf": lambda found: found["offsets_v"].__setitem__(4, math.inf),
    "sample float": lambda found: found.update(sample=1.0),
    "vref zero": lambda found: found.update(vref_v=0.0),
    "vref bool": lambda found: found.update(vref_v=True),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_a_garbled_sample_file_fails(tmp_path, name):
    path = tmp_path / "sample.json"
    linearity.write_sample(path, drawn_sample(3))
    path.write_text(_garble(path.read_text(), GARBLED[name]))
    with pytest.raises(linearity.LinearityError):
        linearity.read_sample(path)


@pytest.mark.parametrize("text", [None, "", "{", "[]", '{"sample": 1}'])
def test_a_missing_or_unreadable_sample_file_fails(tmp_path, text):
    path = tmp_path / "sample.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(linearity.LinearityError):
        linearity.read_sample(path)


def _figures():
    return {f"weight_{side}_{net}".lower(): value for side in linearity.SIDES for net, value in fractions().items()}


def test_weights_from_the_run_figures():
    sides = linearity.read_weights(_figures(), "run")
    assert sides["p"] == pytest.approx(fractions()) and sides["n"] == pytest.approx(fractions())


@pytest.mark.parametrize("name, value", [("weight_n_b3", None), ("weight_p_vref", math.nan),
                                         ("weight_p_b8_0", 1.5), ("weight_n_b8_1", 0.95), ("weight_p_b2", -0.01)])
def test_a_missing_or_garbled_weight_of_the_run_fails(name, value):
    figures = _figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(linearity.LinearityError):
        linearity.read_weights(figures, "run")


# SEEDS
@pytest.mark.parametrize("text, number", [("3", 3), (" 40 ", 40), ("", None), (None, None), ("0", None),
                                          ("-1", None), ("3.0", None), ("x", None)])
def test_sample_number_from_signoff(text, number):
    if number is None:
        with pytest.raises(linearity.LinearityError):
            linearity.sample_number(text)
    else:
        assert linearity.sample_number(text) == number


def test_offset_seeds_are_none_that_the_sizing_drew():
    taken = linearity.sizing_seeds(RECORD)
    assert taken == {RECORD["comparator"]["predicted_yield"]["device_seed"],
                     RECORD["comparator"]["predicted_yield"]["weight_seed"], RECORD["comparator"]["offsets"]["seed"],
                     RECORD["cdac"]["mismatch_yield"]["seed"]}
    # signoff numbers sample k of run seed s as s * 10^4 + k + 1, s below 10^5
    for sample_number in list(range(1, 10001)) + [99_999 * 10_000 + 10_000]:
        assert linearity.offset_seed(sample_number, taken) not in taken
    with pytest.raises(linearity.LinearityError, match="sizing drew"):
        linearity.offset_seed(5, {linearity.OFFSET_SEED_BASE + 5})


@pytest.mark.parametrize("path", [("comparator", "offsets"), ("cdac", "mismatch_yield")])
def test_a_record_without_its_seeds_fails(path):
    record = json.loads(json.dumps(RECORD))
    record[path[0]].pop(path[1])
    with pytest.raises(linearity.LinearityError):
        linearity.sizing_seeds(record)


def _header(seed="4", library="cap_typ_mismatch"):
    return (f".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/models/cornerCAP.lib {library}\n"
            f".option seed={seed} \n.temp 27\n")


def test_header_seed():
    assert linearity.header_seed(_header(), 4) == 4
    for header in (_header(library="cap_typ"), _header(seed="5"), _header(seed="x"), _header() + ".option seed=4\n",
                   _header().replace(".option seed=4 \n", "")):
        with pytest.raises(linearity.LinearityError):
            linearity.header_seed(header, 4)


def test_one_sample_s_offsets_are_the_first_of_the_sizing_s_draw():
    comparator = RECORD["comparator"]
    devices = {device["name"]: device for device in comparator["devices"]}
    pairs = [[(devices[name]["kind"], devices[name]["w_um"], devices[name]["l_um"])
              for name in (first, first[:-1] + "B")] for first in comparator["sensitivity"]["matched"]]
    table = comparator["sensitivity"]["table"]["tt"]
    mismatch = kit.mos_mismatch()
    many = offset_yield.draw_offsets(table, pairs, mismatch, offset_yield.MINIMUM_SAMPLES, 1_000_003)
    one = linearity.offsets_v(RECORD, "tt", 1_000_003, mismatch)
    assert np.array_equal(one, many[0])
    assert not np.allclose(one, linearity.offsets_v(RECORD, "tt", 1_000_004, mismatch))
    with pytest.raises(linearity.LinearityError, match="ff_hot"):
        linearity.offsets_v(RECORD, "ff_hot", 1_000_003, mismatch)


# ARRAY
EXTRACTED = ".subckt cdac TOP B0\nCw0 TOP VSSA 8e-14\n.ends cdac\n"
SCHEMATIC = ".subckt cdac TOP B0\nX0 TOP B0 cap_cmim w=1u l=1u\n.ends cdac\n"


def test_the_first_cdac_is_taken():
    text = "* The cells of bench linearity\n" + EXTRACTED + SCHEMATIC + ".subckt sar10 A\n.ends sar10\n"
    assert linearity.cdac_subcircuit(text, "cells") == EXTRACTED
    for broken in (SCHEMATIC.replace("cdac", "cdac2"), ".subckt cdac TOP B0\nCw0 TOP VSSA 1f\n",
                   ".subckt cdac TOP\n.subckt inner A\n.ends inner\n.ends cdac\n"):
        with pytest.raises(linearity.LinearityError):
            linearity.cdac_subcircuit(broken, "cells")


def test_top_plate_load_beyond_the_cdac():
    facts = kit.cmim_facts()
    extra_ff = linearity.top_extra_ff(RECORD, SPEC, TYPICAL, facts)
    gate_ff = RECORD["comparator"]["gate_charge"]["tt"]["gate_ff"]
    assert extra_ff == pytest.approx(gate_ff + 0.811, abs=0.01)
    for change in (lambda record: record["comparator"].pop("gate_charge"),
                   lambda record: record["bootstrap"]["top_plate_ff"].update(tt=1000.0),
                   lambda record: record["bootstrap"]["top_plate_ff"].update(tt="1309"),
                   lambda record: record["cdac"].pop("unit")):
        record = json.loads(json.dumps(RECORD))
        change(record)
        with pytest.raises(linearity.LinearityError):
            linearity.top_extra_ff(record, SPEC, TYPICAL, facts)


# HISTOGRAM
@pytest.mark.parametrize("seed", [5, 6])
def test_the_histogram_agrees_with_the_search(seed):
    drawn = drawn_sample(seed)
    found = linearity.evaluate(drawn, DNL_LIMIT, INL_LIMIT)
    assert found["histogram_error_lsb"] < HISTOGRAM_LIMIT
    assert found["histogram_error_lsb"] == max(found["histogram_dnl_error_lsb"], found["histogram_inl_error_lsb"])
    assert found["dnl_max_lsb"] > 0.05                 # the drawn mismatch shows


def _histogram_parts(seed):
    drawn = drawn_sample(seed)
    amplitude = linearity.sine_amplitude_v(drawn)
    return linearity.search_transitions(drawn), linearity.sine_codes(drawn, amplitude), amplitude


def test_a_swapped_sign_fails():
    search, codes, amplitude = _histogram_parts(5)
    counts = np.bincount(codes, minlength=2**BITS)
    swapped = amplitude * np.cos(np.pi * np.cumsum(counts)[:-1] / codes.size)
    with pytest.raises(linearity.LinearityError):
        linearity.histogram_errors(search, swapped)

    # the input's polarity swapped: every code read as its mirror
    mirrored = linearity.sine_histogram_transitions(2**BITS - 1 - codes, amplitude)
    assert linearity.histogram_errors(search, mirrored)["histogram_error_lsb"] > HISTOGRAM_LIMIT


def test_a_ramp_read_as_a_sine_fails():
    drawn = drawn_sample(5)
    search = linearity.search_transitions(drawn)
    amplitude = linearity.sine_amplitude_v(drawn)
    unit_p, unit_n, parasitic_p, parasitic_n, offsets = linearity.loop_arrays(drawn)
    ramp = np.linspace(-amplitude, amplitude, linearity.HISTOGRAM_POINTS)
    codes = sar.convert(ramp, unit_p, unit_n, VREF, BITS, parasitic_p, parasitic_n, offsets)
    read = linearity.sine_histogram_transitions(codes, amplitude)
    assert linearity.histogram_errors(search, read)["histogram_error_lsb"] > HISTOGRAM_LIMIT
    # read as the ramp that it is, it agrees
    ramp_read = sar.histogram_transitions(codes, ramp[0], ramp[1] - ramp[0])
    assert linearity.histogram_errors(search, ramp_read)["histogram_error_lsb"] < HISTOGRAM_LIMIT


@pytest.mark.parametrize("first, second", [(200, 800), (800, 200)])
def test_the_larger_histogram_difference_in_either_order(first, second):
    search = widths_to_edges({})
    found = linearity.histogram_errors(search, widths_to_edges({first: 0.02, second: -0.04}))
    assert found["histogram_dnl_error_code"] == second
    assert found["histogram_dnl_error_lsb"] == pytest.approx(0.04, abs=0.001)


def test_a_sine_short_of_an_end_code_or_repeating_phases_fails():
    drawn = drawn_sample(5)
    amplitude = linearity.sine_amplitude_v(drawn) / linearity.HISTOGRAM_OVERDRIVE * 0.98
    with pytest.raises(linearity.LinearityError, match="end codes"):
        linearity.sine_histogram_transitions(linearity.sine_codes(drawn, amplitude), amplitude)
    with pytest.raises(linearity.LinearityError, match="repeat"):
        linearity.sine_codes(drawn, amplitude, cycles=4096)
    for codes in (np.array([0, 1, 1024]), np.array([0.0, 1023.0]), np.array([], dtype=int)):
        with pytest.raises(linearity.LinearityError):
            linearity.sine_histogram_transitions(codes, amplitude)


# WEIGHTS RUN IN NGSPICE
def _array_netlist(path, parasitic_ff):
    lines = ["* cdac, 512 units of the sar10 size and the extraction's top plate to ground",
             ".subckt cdac " + " ".join(weights.PORTS)]
    for net, count in UNITS.items():
        lines += [f"X{net}_{unit} TOP {net} cap_cmim w=1.145u l=1.145u" for unit in range(count)]
    lines += [f"Cw0 TOP VSSA {parasitic_ff}f", ".ends cdac", ""]
    path.write_text("\n".join(lines))
    return path


def _run_header(path, seed, library):
    models = sim.models_dir(kit.kit_root())
    path.write_text(f".lib {models}/cornerCAP.lib {library}\n.option seed={seed}\n.temp 27\n")
    return path


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linearity")
    return folder, _array_netlist(folder / "cdac.spice", 82.0)


def test_the_weights_run_draws_each_side_and_repeats_by_seed(array):
    folder, netlist = array
    runs = {}
    for name, seed, library in (("plain", 5, "cap_typ"), ("first", 5, "cap_typ_mismatch"),
                                ("again", 5, "cap_typ_mismatch"), ("other", 6, "cap_typ_mismatch")):
        header = _run_header(folder / f"{name}.spice", seed, library)
        runs[name] = linearity.run_weights(header, netlist, VREF, 4.5, folder / name)

    unit_ff = kit.cmim_facts().capacitance_ff(1.145, 1.145)
    for net, count in UNITS.items():
        hand = count * unit_ff / (512 * unit_ff + 82.0 + 4.5)
        assert runs["plain"]["p"][net] == pytest.approx(hand, rel=1e-3)
        assert runs["plain"]["n"][net] == pytest.approx(runs["plain"]["p"][net], rel=1e-9)
    assert runs["again"] == runs["first"]
    spread = max(abs(runs["first"]["p"][net] / runs["first"]["n"][net] - 1) for net in UNITS)
    assert 1e-3 < spread < 0.05                        # single units differ by about 1%
    assert runs["other"]["p"] != runs["first"]["p"]


def _setup(folder, netlist, seed, library="cap_typ_mismatch"):
    cells = folder / "cells.spice"
    cells.write_text("* The cells of bench linearity\n" + netlist.read_text() + SCHEMATIC)
    header = _run_header(folder / "header.spice", seed, library)
    return bench.Bench(folder, str(header), str(cells), VREF, TYPICAL, SPEC, RECORD)


def test_one_sample_end_to_end(array, tmp_path):
    _, netlist = array
    found = linearity.measure(_setup(tmp_path, netlist, 3), "3")
    assert (found["sample"], found["ngspice_seed"], found["offset_seed"]) == (3, 3, linearity.OFFSET_SEED_BASE + 3)
    assert found["cdac_wiring_ff"] == pytest.approx(82.0)
    assert found["attenuation_p"] != found["attenuation_n"]
    assert found["linearity_ok"] in (0, 1)
    assert found["histogram_error_lsb"] < HISTOGRAM_LIMIT
    assert linearity.read_sample(tmp_path / "sample.json")["weights"]["p"]["B0"] > 0
    for line in linearity.lines(found):
        assert sim.FIGURE.match(line), line


@pytest.mark.parametrize("seed, library, text", [(3, "cap_typ", "3"), (4, "cap_typ_mismatch", "3"),
                                                 (3, "cap_typ_mismatch", "")])
def test_a_sample_without_its_mismatch_fails(array, tmp_path, seed, library, text):
    _, netlist = array
    with pytest.raises(linearity.LinearityError):
        linearity.measure(_setup(tmp_path, netlist, seed, library), text)


def test_the_bench_exits_non_zero_on_what_it_cannot_read(array, tmp_path):
    _, netlist = array
    setup = _setup(tmp_path, netlist, 3, "cap_typ")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=setup.header,
                       SIGNOFF_NETLIST=setup.netlist, SIGNOFF_VDD=str(VREF), SIGNOFF_CORNER="tt", SIGNOFF_SEED="3")
    done = subprocess.run([sys.executable, "benches/linearity.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "linearity:" in done.stderr
    assert "linearity_ok" not in done.stdout


def test_deck_holds_no_path_outside_an_include():
    deck = linearity.weights_deck("/Runs/Caps/header.spice", "/Runs/Caps/cdac.spice", VREF, 4.5)
    assert [line.split()[0] for line in deck.splitlines() if "/Runs/Caps" in line] == [".include", ".include"]
    for broken in ((VREF, -1.0), (0.0, 4.5), (VREF, math.nan)):
        with pytest.raises(linearity.LinearityError):
            linearity.weights_deck("h", "c", *broken)


# MAKE MC
def _logs(folder, values):
    for sample_number, (dnl, inl, ok, histogram) in enumerate(values, 1):
        place = folder / "spec" / "linearity" / f"tt_sample_{sample_number}"
        place.mkdir(parents=True)
        (place / "command.log").write_text(f"sample = {sample_number}\ndnl_max_lsb = {dnl}\ninl_max_lsb = {inl}\n"
                                           f"linearity_ok = {ok}\nhistogram_error_lsb = {histogram}\n")


def test_mc_summary(tmp_path):
    dnl = np.linspace(0.1, 0.6, 20)
    inl = np.linspace(0.2, 0.4, 20)[::-1]
    _logs(tmp_path, [(d, i, int(d <= 0.5), 0.012) for d, i in zip(dnl, inl)])
    found = linearity.summary(linearity.read_runs(tmp_path, 20))
    assert found["samples"] == 20
    assert found["yield"] == pytest.approx(np.mean(dnl <= 0.5))
    assert found["dnl_p95_lsb"] == pytest.approx(np.percentile(dnl, 95))
    assert found["inl_p95_lsb"] == pytest.approx(np.percentile(inl, 95))
    assert found["dnl_max_lsb"] == pytest.approx(0.6)
    block = linearity.mc_block(found, "signoff sim", "abc1234", 125.0, 2)
    assert block.splitlines()[0] == linearity.MC_BEGIN and "2 min 5 s on 2 cores" in block
    text = f"# Linearity\n\n{linearity.MC_BEGIN}\nold\n{linearity.MC_END}\n\nrest\n"
    assert linearity.replace_block(text, block) == f"# Linearity\n\n{block}\n\nrest\n"
    for broken in ("# Linearity\n", text + text, text.replace(linearity.MC_END, "")):
        with pytest.raises(linearity.LinearityError):
            linearity.replace_block(broken, block)


@pytest.mark.parametrize("line, value", [("linearity_ok", None), ("dnl_max_lsb", "nan"), ("linearity_ok", "0.5"),
                                         ("inl_max_lsb", "x")])
def test_mc_refuses_a_missing_or_garbled_sample(tmp_path, line, value):
    _logs(tmp_path, [(0.2, 0.3, 1, 0.012)] * 3)
    log = tmp_path / "spec" / "linearity" / "tt_sample_2" / "command.log"
    kept = [text for text in log.read_text().splitlines() if not text.startswith(line)]
    log.write_text("\n".join(kept + ([f"{line} = {value}"] if value is not None else [])) + "\n")
    with pytest.raises(linearity.LinearityError, match="tt_sample_2"):
        linearity.read_runs(tmp_path, 3)


def test_mc_refuses_a_sample_without_a_log(tmp_path):
    _logs(tmp_path, [(0.2, 0.3, 1, 0.012)] * 3)
    assert len(linearity.read_runs(tmp_path, 3)) == 3
    with pytest.raises(linearity.LinearityError, match="sample 4"):
        linearity.read_runs(tmp_path, 4)
    with pytest.raises(linearity.LinearityError):
        linearity.summary(linearity.read_runs(tmp_path, 1))
