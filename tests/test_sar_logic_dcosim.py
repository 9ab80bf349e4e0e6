import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rovsar.checks import logic
from rovsar.checks.logic import LogicError
from rovsar.views import timing as timing_view

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cases" / "sar_logic_dcosim.sp"
CODES = [37, 512, 986]
VDD_V = 1.2
EDGE_NS = 0.1           # rise of the bridge outputs, which every measured edge crosses at its middle
TOLERANCE_NS = 0.005    # two edges of the bridge, each read by interpolation


@pytest.fixture(scope="module")
def library(sized):
    """sar_logic.so built by `make logic` into the session's build folder, with the record's delays in ns."""
    folder, result = sized
    build = subprocess.run(["make", "-s", "logic", f"BUILD={folder}"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, (build.stdout + build.stderr)[-3000:]
    delays = timing_view.logic_timing(result.record, result.spec)
    return folder, {name: value for name, (value, _) in delays.items()}


def deck(timing, bridge=logic.BRIDGE):
    lsb_v = 2 * VDD_V / 1024
    busy_ns = timing["T_WAKE_NS"] + timing["T_TRACK_NS"] + timing["T_SETUP_NS"] + 200.0
    period_ns = 100.0 * math.ceil(2 * busy_ns / 100.0)
    inputs = {f"vin{index + 1}": (code - 512 + 0.5) * lsb_v for index, code in enumerate(CODES)}
    return DECK.read_text().format(bridge=bridge, library=f"./{logic.RUN_LIBRARY}",
                                   period_ns=period_ns, stop_ns=100.0 + 3 * period_ns, **inputs)


def build_copy(folder, tmp_path_factory, name):
    """The library and the bridge copied into a new folder of the given name."""
    copy = tmp_path_factory.mktemp(name, numbered=True)
    shutil.copy(Path(folder) / "sar_logic.so", copy / "sar_logic.so")
    shutil.copy(logic.BRIDGE, copy / "sar_logic.spice")
    return copy


def verilator_ports(header):
    """The one-bit nets of the VL_DATA lines of a vlnggen header, in the order of the d_cosim ports."""
    ports = []
    for name, msb, lsb in re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", Path(header).read_text()):
        if (msb, lsb) == ("0", "0"):
            ports.append(name)
        else:
            ports += [f"{name}{bit}" for bit in range(int(msb), int(lsb) - 1, -1)]
    return ports


def test_port_order_of_the_bridge(library):
    folder, _ = library
    headers = Path(folder) / "logic" / "sar_logic_obj_dir"
    text = logic.BRIDGE.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("ALOGIC"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    assert [net[:-2].upper() for net in inputs.split()] == verilator_ports(headers / "inputs.h")
    assert [net[:-2].upper() for net in outputs.split()] == verilator_ports(headers / "outputs.h")
    assert verilator_ports(headers / "inputs.h") == ["CLK", "EN", "RDY", "OUTP", "OUTN"]


# ngspice folds a string parameter to lower case, so the copy under capitals fails if any deck names
# the library by its path
@pytest.fixture(scope="module", params=["dcosim", "Build_Copy"])
def converted(library, tmp_path_factory, request):
    folder, timing = library
    copy = build_copy(folder, tmp_path_factory, request.param)
    assert (str(copy) != str(copy).lower()) == (request.param != request.param.lower())
    figures = logic.run_bridge(deck(timing, copy / "sar_logic.spice"), copy / "Run_Folder", copy / "sar_logic.so")
    return figures, timing


def test_three_inputs_convert(converted):
    figures, _ = converted
    assert [figures[f"code{index}"] for index in (1, 2, 3)] == CODES


def test_delays_act_in_d_cosim(converted):
    figures, timing = converted
    assert timing["T_WAKE_NS"] <= figures["wake_ns"] <= timing["T_WAKE_NS"] + 0.1 + 2 * EDGE_NS
    for figure, name in (("track_ns", "T_TRACK_NS"), ("settle_bit8_ns", "T_SETTLE_BIT8_NS"),
                         ("setup_ns", "T_SETUP_NS")):
        assert abs(figures[figure] - timing[name]) <= TOLERANCE_NS, (figure, figures[figure], timing[name])


def test_library_named_by_its_path_under_capitals_fails(library, tmp_path_factory):
    folder, timing = library
    copy = build_copy(folder, tmp_path_factory, "Build_Copy")
    text = deck(timing).replace(f'library="./{logic.RUN_LIBRARY}"', f'library="{copy / "sar_logic.so"}"')
    with pytest.raises(LogicError, match="Cannot open shared library|failed to load simulation binary"):
        logic.run_bridge(text, copy / "run", copy / "sar_logic.so")


def test_missing_library_fails(library, tmp_path):
    _, timing = library
    missing = tmp_path / "sar_logic.so"
    with pytest.raises(LogicError, match="no d_cosim library"):
        logic.run_bridge(deck(timing), tmp_path / "run", missing)


def test_library_that_does_not_load_fails(library, tmp_path):
    _, timing = library
    garbled = tmp_path / "sar_logic.so"
    garbled.write_text("not a shared library\n")
    with pytest.raises(LogicError, match="Cannot open shared library|failed to load simulation binary"):
        logic.run_bridge(deck(timing), tmp_path / "run", garbled)
