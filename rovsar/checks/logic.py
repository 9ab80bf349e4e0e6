import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from rovsar import sim

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sar_logic.v"
BRIDGE = ROOT / "benches" / "sar_logic.spice"
# ngspice folds a model parameter to lower case, so a deck reaches the library through a link of this
# lower-case name in its run folder and never by a path that holds the clone's folder
RUN_LIBRARY = "sar_logic.so"
COSIM_FAULTS = (    # d_cosim reports these and runs on with its outputs stuck or late
    "Cannot open shared library",
    "failed to load simulation binary",
    "no entry function",
    "mismatched XSPICE/co-simulator",
    "impossible delay",
)
SIGNALS = ("EN", "CLK", "RDY", "OUTP", "SAMPLE", "CKC", "PD", "DP", "DN", "DOUT", "DONE")
DECISIONS = 10
LINE = re.compile(r"^(\d+\.\d{3}) ([A-Z]+)(?: (\d+))?$")


class LogicError(Exception):
    """The logic check could not run: missing tool or file, failed build, unparsed or cut-off trace."""


@dataclass(frozen=True)
class Step:
    time_ns: float
    en: int | None = None
    clk: int | None = None
    input_lsb: float | None = None


@dataclass
class Report:
    failures: list = field(default_factory=list)
    shortest_ps: dict = field(default_factory=dict)     # least measured length of each timed phase
    codes: list = field(default_factory=list)           # DOUT at every rising DONE

    def measured(self, name, length_ps):
        if name not in self.shortest_ps or length_ps < self.shortest_ps[name]:
            self.shortest_ps[name] = length_ps


def to_ps(value_ns):
    return round(value_ns * 1000.0)


def limit_ps(value_ns):
    """A measured length in whole ps meets a limit in ns when it reaches this count."""
    return math.ceil(round(value_ns * 1000.0, 6))


# STIMULUS
def stimulus(steps):
    """sar_stimulus.vh: the steps as delays and assignments, input in thousandths of an LSB."""
    lines = []
    now_ps = 0
    for step in steps:
        at_ps = to_ps(step.time_ns)
        if at_ps <= now_ps:
            raise ValueError(f"stimulus step at {step.time_ns} ns does not follow {now_ps / 1000:.3f} ns")
        statements = [f"#({(at_ps - now_ps) / 1000:.3f});"]
        if step.en is not None:
            statements.append(f"EN = 1'b{int(bool(step.en))};")
        if step.clk is not None:
            statements.append(f"CLK = 1'b{int(bool(step.clk))};")
        if step.input_lsb is not None:
            statements.append(f"input_mlsb = {round(step.input_lsb * 1000)};")
        lines.append(" ".join(statements))
        now_ps = at_ps
    return "\n".join(lines) + "\n"


# SIMULATORS
def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def _files(sources, include_folders):
    for path in list(sources) + list(include_folders):
        if not Path(path).exists():
            raise LogicError(f"{path}: no such file or folder")
    return [str(Path(path).resolve()) for path in sources], [f"-I{Path(path).resolve()}" for path in include_folders]


def _call(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{what} failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-2000:]}")
    return result


def _trace(folder):
    path = Path(folder) / "trace.txt"
    if not path.is_file():
        raise LogicError(f"{path}: the testbench wrote no trace")
    return path.read_text()


def run_icarus(folder, sources, include_folders, steps, top="sar_logic_tb"):
    """Compiles and runs a testbench in Icarus in its own folder and returns its trace."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files, includes = _files(sources, include_folders)
    (folder / "trace.txt").unlink(missing_ok=True)
    (folder / "sar_stimulus.vh").write_text(stimulus(steps))
    _call([_tool("iverilog"), "-g2012", "-o", "sim.vvp", "-s", top, f"-I{folder.resolve()}", *includes, *files],
          folder, "iverilog")
    _call([_tool("vvp"), "-n", "sim.vvp"], folder, "vvp")
    return _trace(folder)


def run_verilator(folder, sources, include_folders, steps, top="sar_logic_tb", jobs=2):
    """The same testbench built by Verilator with --timing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files, includes = _files(sources, include_folders)
    (folder / "trace.txt").unlink(missing_ok=True)
    (folder / "sar_stimulus.vh").write_text(stimulus(steps))
    _call([_tool("verilator"), "--binary", "--timing", "-j", str(jobs), "--Mdir", "obj", "--top-module", top,
           f"-I{folder.resolve()}", *includes, *files], folder, "verilator")
    _call([str(folder / "obj" / f"V{top}")], folder, "the Verilator model")
    return _trace(folder)


def run_bridge(deck, folder, library, name="run"):
    """Runs an ngspice deck that holds sar_logic_bridge with library linked into its run folder and returns
    its figures; a library that d_cosim cannot load, or an output that it delivers late, fails the run."""
    if not Path(library).is_file():
        raise LogicError(f"{library}: no d_cosim library; `make logic` builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / RUN_LIBRARY
    link.unlink(missing_ok=True)
    link.symlink_to(Path(library).resolve())
    try:
        figures = sim.run(deck, folder, name)
    except sim.SimError as error:
        _cosim_faults(folder, name)
        raise LogicError(str(error)) from error
    _cosim_faults(folder, name)
    return figures


def _cosim_faults(folder, name):
    for suffix in ("console", "log"):
        path = Path(folder) / f"{name}.{suffix}"
        text = path.read_text(errors="replace") if path.is_file() else ""
        for line in text.splitlines():
            if any(fault in line for fault in COSIM_FAULTS):
                raise LogicError(f"{path}: {line.strip()}")


# TRACE
def parse_trace(text):
    """Events (time in ps, signal, value) of one trace, with the last value of a signal in each time step."""
    steps = {}
    ended = None
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise LogicError(f"trace line {number}: unparsed {line!r}")
        time_text, name, value = match.groups()
        if ended is not None:
            raise LogicError(f"trace line {number}: after END")
        if name == "END":
            if value is not None:
                raise LogicError(f"trace line {number}: unparsed {line!r}")
            ended = to_ps(float(time_text))
            continue
        if name not in SIGNALS or value is None:
            raise LogicError(f"trace line {number}: unparsed {line!r}")
        time_ps = to_ps(float(time_text))
        if steps and time_ps < max(steps):
            raise LogicError(f"trace line {number}: time goes back to {time_text} ns")
        steps.setdefault(time_ps, {})[name] = int(value)
    if ended is None:
        raise LogicError("trace has no END line, so the run was cut off")
    first = min(steps) if steps else None
    missing = [name for name in SIGNALS if first is None or name not in steps[first]]
    if missing:
        raise LogicError(f"trace does not give {missing[0]} in its first time step")
    return sorted(steps.items()), ended


def canonical(text):
    """The trace as sorted lines without repeated values, for comparing two simulators."""
    steps, ended = parse_trace(text)
    state = {}
    lines = []
    for time_ps, changes in steps:
        for name in sorted(changes):
            if state.get(name) != changes[name]:
                state[name] = changes[name]
                lines.append((time_ps, name, changes[name]))
    return lines, ended


# CHECK
def _bits(value):
    return {bit for bit in range(DECISIONS - 1) if value >> bit & 1}


def check(text, timing_ns, codes):
    """Holds one trace to the rules of the SAR logic and returns a report of every rule broken.

    timing_ns holds T_WAKE_NS, T_TRACK_NS, T_HOLD_NS, T_SETUP_NS and T_SETTLE_BIT<n>_NS; codes is the
    expected DOUT at each rising DONE, in order.
    """
    names = ["T_WAKE_NS", "T_TRACK_NS", "T_HOLD_NS", "T_SETUP_NS"]
    names += [f"T_SETTLE_BIT{bit}_NS" for bit in range(DECISIONS - 2, -1, -1)]
    missing = [name for name in names if name not in timing_ns]
    if missing:
        raise LogicError(f"timing has no {missing[0]}")
    limits = {name: limit_ps(timing_ns[name]) for name in names}
    steps, ended = parse_trace(text)
    report = Report()
    fail = report.failures.append

    state = dict(steps[0][1])
    en_rise = None              # time of the last rising EN
    awaiting_track = False      # after a rising EN, until its first track
    busy = False                # from an accepted CLK to its rising DONE
    tracked = False             # a track since the accepted CLK
    sample_rise = sample_fall = None
    decisions = 0
    hold_open = False           # first CKC after the track not seen yet
    settling = {}               # bit -> time its DP or DN rose, until the next rising CKC
    dout_change = None

    for time_ps, changes in steps[1:]:
        before = dict(state)
        state.update(changes)
        at = f"{time_ps / 1000:.3f} ns"

        def rose(name):
            return before[name] == 0 and state[name] != 0

        def fell(name):
            return before[name] != 0 and state[name] == 0

        # POWER DOWN
        if state["PD"] != (0 if state["EN"] else 1):
            fail(f"{at}: PD is {state['PD']} with EN {state['EN']}")
        if fell("EN"):
            busy = tracked = hold_open = awaiting_track = False
            settling.clear()
        if state["PD"]:
            for name in ("SAMPLE", "CKC", "DP", "DN", "DONE"):
                if state[name]:
                    fail(f"{at}: {name} is {state[name]} in power-down")
        if rose("EN"):
            en_rise = time_ps
            awaiting_track = True
            if state["DONE"]:
                fail(f"{at}: DONE is high as EN rises, so the host can take the code from before the sleep")

        # REQUESTS
        if rose("CLK") and state["EN"] and not busy:
            busy = True
            tracked = False
            if state["DONE"]:
                fail(f"{at}: DONE stays high at an accepted CLK")
            if state["DP"] or state["DN"]:
                fail(f"{at}: DP {state['DP']} and DN {state['DN']} do not return low at an accepted CLK")

        # TRACK
        if rose("SAMPLE"):
            if not busy or tracked:
                fail(f"{at}: a track starts without an accepted CLK")
            if awaiting_track:
                wake = time_ps - en_rise
                report.measured("wake", wake)
                if wake < limits["T_WAKE_NS"]:
                    fail(f"{at}: the wake wait is {wake} ps, below t_wake {limits['T_WAKE_NS']} ps")
                awaiting_track = False
            sample_rise = time_ps
            tracked = True
            decisions = 0
        if fell("SAMPLE") and state["EN"]:
            track = time_ps - sample_rise
            report.measured("track", track)
            if track < limits["T_TRACK_NS"]:
                fail(f"{at}: the track is {track} ps, below t_track {limits['T_TRACK_NS']} ps")
            sample_fall = time_ps
            hold_open = True

        # DECISIONS
        if rose("CKC"):
            if before["RDY"] or state["RDY"]:
                fail(f"{at}: CKC rises before the comparator is reset")
            if state["SAMPLE"]:
                fail(f"{at}: CKC rises in track")
            if hold_open:
                hold = time_ps - sample_fall
                report.measured("hold", hold)
                if hold < limits["T_HOLD_NS"]:
                    fail(f"{at}: the hold gap is {hold} ps, below {limits['T_HOLD_NS']} ps")
                hold_open = False
            for bit, switched in sorted(settling.items(), reverse=True):
                wait = time_ps - switched
                report.measured(f"settle_bit{bit}", wait)
                limit = limits[f"T_SETTLE_BIT{bit}_NS"]
                if wait < limit:
                    fail(f"{at}: the wait after bit {bit} is {wait} ps, below its t_settle {limit} ps")
            settling.clear()
            decisions += 1
        if fell("CKC") and state["EN"] and not state["RDY"]:
            fail(f"{at}: CKC falls before RDY")
        for side in ("DP", "DN"):
            for bit in sorted(_bits(state[side]) - _bits(before[side])):
                settling[bit] = time_ps
        both = _bits(state["DP"]) & _bits(state["DN"])
        if both:
            fail(f"{at}: DP and DN both switch bit {max(both)}")

        # RESULT
        if state["DOUT"] != before["DOUT"]:
            dout_change = time_ps
            if before["DONE"] and state["DONE"]:
                fail(f"{at}: DOUT changes while DONE is high")
            if state["PD"]:
                fail(f"{at}: DOUT changes in power-down")
        if rose("DONE"):
            index = len(report.codes)
            report.codes.append(state["DOUT"])
            if not (busy and tracked) or decisions != DECISIONS:
                fail(f"{at}: DONE rises after {decisions} decisions without a whole conversion")
            if dout_change is not None:
                setup = time_ps - dout_change
                report.measured("setup", setup)
                if setup < limits["T_SETUP_NS"]:
                    fail(f"{at}: DOUT changed {setup} ps before the rising DONE, below t_setup "
                         f"{limits['T_SETUP_NS']} ps")
            if index >= len(codes):
                fail(f"{at}: DONE rises with DOUT {state['DOUT']} beyond the {len(codes)} expected codes")
            elif state["DOUT"] != codes[index]:
                fail(f"{at}: DOUT is {state['DOUT']} at rising DONE {index}, expected {codes[index]}")
            busy = tracked = False

    if len(report.codes) < len(codes):
        fail(f"{len(report.codes)} rising DONE in the trace, expected {len(codes)}")
    if busy:
        fail(f"a conversion is still running when the trace ends at {ended / 1000:.3f} ns")
    return report
