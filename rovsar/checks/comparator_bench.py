import math

from rovsar.checks import bench
from rovsar.checks import comparator as checks
from rovsar.sizing import budget

OFFSET_RESET_NS = 1.5
OFFSET_EVALUATE_MIN_NS = 5.0
CHARGE_LEAD_NS = 1.0            # the charge is counted from this long before the first rising CKC


class ComparatorBenchError(RuntimeError):
    pass


def _number(value, name):
    return bench.number(value, name, ComparatorBenchError)


# SIZING RECORD
def decisions(record, spec, corner):
    """The common mode of each decision and the quarter-LSB input, from the sizing record."""
    try:
        rows = record["comparator"]["decisions"][corner.name]
        ratio = record["comparator"]["attenuation"][corner.name]
    except (KeyError, TypeError) as error:
        raise ComparatorBenchError(f"the sizing record lacks the comparator's decisions at {corner.name} "
                                   f"({error!r})") from None
    if not isinstance(rows, list) or len(rows) != spec.resolution_bits:
        raise ComparatorBenchError(f"{corner.name}: expected {spec.resolution_bits} decisions in the record")
    modes = []
    for index, row in enumerate(rows):
        mode = row.get("common_mode_v") if isinstance(row, dict) else None
        if isinstance(mode, bool) or not isinstance(mode, (int, float)):
            raise ComparatorBenchError(f"{corner.name}: decision {index} has no common mode in the record")
        modes.append(_number(mode, f"decision {index} common mode"))
    return modes, budget.lsb_v(spec, corner, _number(ratio, "attenuation")) / 4.0


def predictions(record, corner_name):
    """The sizing's charge per conversion at the logic's timing and its delay at the worst common mode."""
    charge = bench.record_value(record, ("budget", "comparator_charge_fc", corner_name), ComparatorBenchError)
    delay = bench.record_value(record, ("comparator", "delay_worst_ns", corner_name), ComparatorBenchError)
    return charge, delay


# DECKS
def input_sources(modes_v, vin_v, vdd_v, resolution_bits):
    """INP and INN at each decision's common mode, stepping as the logic raises DP or DN of each bit."""
    if len(modes_v) != resolution_bits:
        raise ComparatorBenchError(f"expected {resolution_bits} common modes, got {len(modes_v)}")
    terms = []
    for index, bit in enumerate(range(resolution_bits - 2, -1, -1)):
        step = modes_v[index + 1] - modes_v[index]
        terms.append(f"({step:.9g})*(v(DP{bit})+v(DN{bit}))/{vdd_v}")
    moving = " + ".join(terms)
    return (f"BINP INP 0 V = {modes_v[0] + vin_v / 2:.9g} + {moving}\n"
            f"BINN INN 0 V = {modes_v[0] - vin_v / 2:.9g} + {moving}\n")


def deck(header, netlist, bridge, vdd_v, modes_v, vin_v, stop_ns, resolution_bits):
    """The comparator of the netlist alone on an ideal VDDS, clocked by the d_cosim logic from wake; the
    inputs follow the logic's DP and DN."""
    half = vdd_v / 2
    lines = [
        "* comparator bench: the comparator alone, clocked by the d_cosim logic\n",
        f".include {header}\n", f".include {netlist}\n", f".include {bridge}\n",
        "\n* SOURCES\n",
        f"VDDS VDDS 0 {vdd_v}\n",
        f"VEN EN 0 PWL(0 0 5n 0 5.1n {vdd_v})\n", f"VCLK CLK 0 PWL(0 0 5n 0 5.1n {vdd_v})\n",
        input_sources(modes_v, vin_v, vdd_v, resolution_bits),
        "\n* DUT\n",
        "XCMP INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
        bench.logic_line(resolution_bits, vdd_v),
        "\n* CONTROL\n",
        ".control\n",
        f"tran 0.05n {stop_ns:.1f}n\n",
        f"meas tran done_s when v(DONE)={half} rise=1\n",
    ]
    for index in range(resolution_bits):
        lines += [
            f"meas tran clock_{index} when v(CKC)={half} rise={index + 1}\n",
            f"meas tran ready_{index} when v(RDY)={half} rise=1 td=$&clock_{index}\n",
            f"meas tran release_{index} when v(CKC)={half} fall=1 td=$&clock_{index}\n",
            f"meas tran outp_{index} find v(OUTP) at=$&release_{index}\n",
            f"let delay_{index} = ready_{index} - clock_{index}\n",
            f"print delay_{index} release_{index} ready_{index} outp_{index}\n",
        ]
    lines += [
        f"let charge_from = clock_0 - {CHARGE_LEAD_NS}n\n",
        "meas tran charge integ i(VDDS) from=$&charge_from to=$&done_s\n",
        "let charge_fc = -charge * 1e15\n",
        "print charge_fc done_s\n",
    ]
    lines += [f"meas tran dout{bit} find v(DOUT{bit}) at=$&done_s\n" for bit in range(resolution_bits - 1, -1, -1)]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def offset_deck(header, netlist, vdd_v, mode_v, vin_v, evaluate_ns):
    """The comparator deciding once after a reset, at one common mode and differential input."""
    edge = OFFSET_RESET_NS * 1e-9
    end = edge + evaluate_ns * 1e-9
    return "".join([
        "* comparator bench: one decision for the trip-point search\n",
        f".include {header}\n", f".include {netlist}\n",
        f"VDDS VDDS 0 {vdd_v}\n",
        f"VCK CKC 0 PWL(0 0 {edge:.4e} 0 {edge + 50e-12:.4e} {vdd_v})\n",
        f"VP INP 0 {mode_v + vin_v / 2:.9g}\n", f"VN INN 0 {mode_v - vin_v / 2:.9g}\n",
        "XCMP INP INN CKC OUTP OUTN RDY VDDS 0 comparator\n",
        ".control\n", f"tran 20p {end:.4e}\n",
        f"meas tran outp find v(OUTP) at={end - 1e-10:.4e}\n",
        f"meas tran outn find v(OUTN) at={end - 1e-10:.4e}\n",
        ".endc\n.end\n"])


def offset_evaluate_ns(delay_ns):
    return max(OFFSET_EVALUATE_MIN_NS, 3 * _number(delay_ns, "decision delay"))


# READING THE RUN
def read_decisions(values, resolution_bits, vdd_v, where):
    """Delay, the falling CKC and the decision of each of the conversion's decisions, in order."""
    names = []
    for index in range(resolution_bits):
        names += [f"delay_{index}", f"release_{index}", f"ready_{index}", f"outp_{index}"]
    found = bench.figures(values, names, where, ComparatorBenchError)
    rows = []
    for index in range(resolution_bits):
        delay, release, ready, outp = found[4 * index:4 * index + 4]
        if not delay > 0:
            raise ComparatorBenchError(f"{where}: decision {index} has a delay of {delay * 1e9:.3f} ns")
        if not ready < release:
            raise ComparatorBenchError(f"{where}: CKC fell before RDY rose in decision {index}")
        if 0.2 * vdd_v < outp < 0.8 * vdd_v:
            raise ComparatorBenchError(f"{where}: OUTP at {outp:.3f} V gives no decision {index}")
        rows.append({"delay_ns": delay * 1e9, "high": outp >= 0.8 * vdd_v})
    return rows


def worst_delay(rows):
    """The longest delay of the decisions and its index."""
    if not rows:
        raise ComparatorBenchError("no decision to take the delay from")
    index = max(range(len(rows)), key=lambda k: rows[k]["delay_ns"])
    return rows[index]["delay_ns"], index


def charge_fc(values, where):
    (charge,) = bench.figures(values, ["charge_fc"], where, ComparatorBenchError)
    if not charge > 0:
        raise ComparatorBenchError(f"{where}: the comparator drew {charge:.1f} fC from VDDS over a conversion")
    return charge


def error_pct(measured, predicted, name):
    """|measured / predicted - 1| in percent, for the check rows that hold the bench to the sizing."""
    difference, _ = bench.within(measured, predicted, math.inf, ComparatorBenchError)
    return 100 * abs(difference)


def trip_point_mv(corner, above):
    """The input at which the decision turns, by the comparator checks' bisection, in mV."""
    try:
        return checks.bisect_v(above) * 1e3
    except checks.CheckError as error:
        raise ComparatorBenchError(f"{corner.name}: {error}") from None
