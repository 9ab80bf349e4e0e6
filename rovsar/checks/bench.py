import dataclasses
import json
import math
import os
from pathlib import Path

from rovsar.checks import logic
from rovsar.spec import load_spec

SPEC = "specs/sar10.toml"
RECORD = "build/sar10/sizing.json"
BRIDGE = "benches/sar_logic.spice"
LIBRARY = "build/sar10/sar_logic.so"


class BenchError(RuntimeError):
    pass


# VALUES
def number(value, name, error=BenchError):
    """A finite float; a bool, a text or a NaN raises error."""
    if isinstance(value, bool):
        raise error(f"{name}: {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{name} is not finite")
    return value


def positive(value, name, error=BenchError):
    value = number(value, name, error)
    if value <= 0:
        raise error(f"{name} = {value} is not positive")
    return value


def within(measured, predicted, tolerance, error=BenchError):
    """Relative difference of a measured figure against its prediction, and whether it lies within the tolerance."""
    for value, name in ((measured, "measured"), (predicted, "predicted")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise error(f"{name} figure {value!r} is not a positive number")
    difference = measured / predicted - 1.0
    return difference, bool(abs(difference) <= tolerance)


def figures(values, names, where, error=BenchError):
    """The named figures that a run printed, matched without case; a missing or non-finite one raises error."""
    lowered = {str(key).lower(): value for key, value in values.items()}
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise error(f"{where}: ngspice printed no {missing[0]}")
    found = [lowered[name.lower()] for name in names]
    bad = [name for name, value in zip(names, found)
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise error(f"{where}: {bad[0]} is not a finite number")
    return [float(value) for value in found]


def record_value(record, path, error=BenchError):
    """A positive figure of the sizing record at the keys of path."""
    node = record
    for depth, key in enumerate(path):
        if not isinstance(node, dict) or key not in node:
            raise error(f"{'.'.join(path[:depth + 1])}: missing in the sizing record")
        node = node[key]
    return positive(node, ".".join(path), error)


@dataclasses.dataclass
class Bench:
    """One run of a command bench: signoff's folder, header and netlist, the corner, the spec and the record."""
    folder: Path
    header: str
    netlist: str
    vdd_v: float
    corner: object
    spec: object
    record: dict


def environment(spec_path=SPEC, record_path=RECORD):
    """What signoff hands a command bench, with the spec's corner of that name and the sizing record."""
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd_v, corner_name = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment lacks {error}") from None
    spec = load_spec(spec_path)
    corner = next((corner for corner in spec.corners if corner.name == corner_name), None)
    if corner is None:
        raise BenchError(f"corner {corner_name} is not one of the spec's")
    try:
        record = json.loads(Path(record_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no sizing record at {record_path}: {error}") from None
    return Bench(Path(folder), header, netlist, vdd_v, corner, spec, record)


# DECK LINES
def bit_names(prefix, resolution_bits):
    return [f"{prefix}{bit}" for bit in range(resolution_bits - 2, -1, -1)]


def macro_lines(resolution_bits, vdd_v, with_logic=False):
    """The sar10 instance XDUT, and with_logic the d_cosim logic XLOGIC on vdd_v, whose library is the link
    that logic.run_bridge puts into the run folder."""
    dp, dn = " ".join(bit_names("DP", resolution_bits)), " ".join(bit_names("DN", resolution_bits))
    lines = [f"XDUT VINP VINN VREF VDDA 0 PD SAMPLE CKC {dp} {dn} OUTP OUTN RDY sar10\n"]
    if with_logic:
        lines.append(logic_line(resolution_bits, vdd_v))
    return lines


def logic_line(resolution_bits, vdd_v):
    """The d_cosim logic XLOGIC on vdd_v, whose library is the link that logic.run_bridge puts into the run
    folder."""
    dp, dn = " ".join(bit_names("DP", resolution_bits)), " ".join(bit_names("DN", resolution_bits))
    dout = " ".join(f"DOUT{bit}" for bit in range(resolution_bits - 1, -1, -1))
    return (f"XLOGIC CLK EN RDY OUTP OUTN SAMPLE CKC PD {dp} {dn} {dout} DONE sar_logic_bridge "
            f"vdd={vdd_v} library=\"./{logic.RUN_LIBRARY}\"\n")
