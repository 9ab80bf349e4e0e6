import json

import pytest

from rovsar import kit, sim
from rovsar.checks import bench, sampling
from rovsar.spec import load_spec

from conftest import ROOT

BUILD = ROOT / "build" / "sar10"
SPEC = load_spec(ROOT / "specs" / "sar10.toml")
TYPICAL = SPEC.corner("typical")
RESISTOR_OHM = 100                  # in place of each bootstrapped switch
RESISTOR_SFDR_MIN_DB = 90.0
SPEEDUP = 100                       # input 100 times faster in track, 4.84 MHz
HAND_TOLERANCE_DB = 3.0             # Ron doubled or halved moves the estimate by 6 dB
EARLY_GAP_NS = 0.1                  # a read this soon after SAMPLE starts to fall


@pytest.fixture(scope="module")
def record():
    path = BUILD / "sizing.json"
    assert path.is_file(), f"{path} is missing; make build writes it"
    return json.loads(path.read_text())


def setup_in(folder, netlist, record):
    """What signoff hands the bench at tt, with the kit's own corner header."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.corner_header(TYPICAL) + f".param vdd={TYPICAL.vdda_v}\n")
    return bench.Bench(folder, str(header), str(netlist), TYPICAL.vdda_v, TYPICAL, SPEC, record)


def with_resistor_switches(text, ohm):
    """The macro netlist with both bootstrapped switch instances replaced by resistors."""
    lines, replaced = [], 0
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if fields and fields[0] in ("XSWP", "XSWN") and fields[-1] == "bootstrap":
            lines.append(f"R{fields[0][1:]} {fields[1]} {fields[2]} {ohm}\n")
            replaced += 1
        else:
            lines.append(line)
    assert replaced == 2, f"found {replaced} switch instances in the sar10 netlist, expected XSWP and XSWN"
    return "".join(lines)


# CHECK CASE
def test_resistor_switches_read_at_least_90_db(record, tmp_path):
    netlist = tmp_path / "sar10_resistors.spice"
    netlist.write_text(with_resistor_switches((BUILD / "sar10.spice").read_text(), RESISTOR_OHM))
    # resistors never open, so there is no gate to read and the read is at the same instant in every slot
    figures = sampling.run(setup_in(tmp_path / "run", netlist, record), gates=())
    assert figures["sfdr_db"] >= RESISTOR_SFDR_MIN_DB, f"{figures['sfdr_db']:.2f} dB with {RESISTOR_OHM} Ohm switches"


def test_early_read_finds_the_gates_on(record, tmp_path):
    plan = sampling.timing(record)
    early = sampling.Timing(plan.t_wake_ns, plan.t_track_ns, EARLY_GAP_NS, plan.hold_ns)
    setup = setup_in(tmp_path, BUILD / "sar10.spice", record)
    text = sampling.deck(setup.header, setup.netlist, setup.vdd_v, [63, 0], early, SPEC.sample_rate_hz,
                         SPEC.resolution_bits)
    figures = sim.run(text, tmp_path / "early", "sampling")
    levels = sampling.gates_at_reads(figures, [0], len(sampling.SWITCH_GATES))
    with pytest.raises(sampling.SamplingError, match="read before it is held"):
        sampling.check_gates_off(levels, sampling.gate_off_v(record, TYPICAL.name))


# HAND COMPARISON
@pytest.mark.parametrize("corner", SPEC.corners, ids=lambda corner: corner.name)
def test_estimate_from_the_record_is_the_tools(record, corner):
    top_ff = record["bootstrap"]["top_plate_ff"][corner.name]
    assert sampling.ron_estimate_db(record, corner, top_ff, SPEC.sample_rate_hz) == \
        pytest.approx(record["bootstrap"]["sfdr_db"][corner.name], abs=1e-6)


def test_ron_variation_in_track_against_the_estimate(record, tmp_path):
    setup = setup_in(tmp_path, BUILD / "sar10.spice", record)
    text = sampling.track_deck(setup.header, setup.netlist, setup.vdd_v, sampling.timing(record),
                               SPEC.sample_rate_hz, SPEEDUP, SPEC.resolution_bits)
    figures = sim.run(text, tmp_path / "track", "track")
    simulated = sampling.sfdr_db(sampling.ordered(sampling.differences(figures, range(sampling.POINTS))))

    top_ff = sampling.schematic_top_ff(record, SPEC, TYPICAL.name)
    rate = SPEEDUP * SPEC.sample_rate_hz
    estimate = sampling.ron_estimate_db(record, TYPICAL, top_ff, rate)
    assert abs(simulated - estimate) <= HAND_TOLERANCE_DB, f"{simulated:.2f} dB against {estimate:.2f} dB"

    # the time constant, and so the distortion, follows Ron times the top plate
    for factor in (2.0, 0.5):
        wrong = sampling.ron_estimate_db(record, TYPICAL, factor * top_ff, rate)
        assert abs(simulated - wrong) > HAND_TOLERANCE_DB, f"Ron times {factor:g} gives {wrong:.2f} dB"
