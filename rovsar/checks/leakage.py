from rovsar.checks import bench

PINS = ("vdda", "vref")             # supply and reference pins whose current counts
REVERSE_FLOOR_NA = 0.001            # current into a pin beyond this is a wrong sign or a wrong bench

# With the rail up (a header held on) Newton needs more than its default 100 iterations, and the transient
# fallback that ngspice tries next gives no steady state. At tt the restart from the shunted run took more
# than 1000 with the 82 um header.
OPTIONS = ".options abstol=1e-15 itl1=5000\n"
# The comparator's nodes and the pair's n-well float in power-down, held only by leakage, and the direct
# solution can fail from ngspice's own start. A run with 10 TOhm on every node then finds a solution close to
# the true one, whose node voltages start a second run without the shunt.
START_SHUNT_OHM = 1e13


class LeakageError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, LeakageError)


# DECK
def deck(header, netlist, vdd_v, resolution_bits, start=None, shunt=False):
    """The sar10 schematic powered down at DC, with the logic's power-down state held by sources.

    shunt=True puts START_SHUNT_OHM on every node and prints every node voltage; start holds such voltages as
    the point that the run starts from."""
    controls = ["SAMPLE", "CKC"] + bench.bit_names("DP", resolution_bits) + bench.bit_names("DN", resolution_bits)
    return "".join([
        "* leakage: sar10 schematic with PD high, operating point\n",
        f".include {header}\n", f".include {netlist}\n",
        OPTIONS.replace("\n", f" rshunt={START_SHUNT_OHM:g}\n") if shunt else OPTIONS,
        *([] if start is None else nodeset_lines(start)),
        "\n* SOURCES\n",
        f"VDDA VDDA 0 {vdd_v}\n",
        f"VREF VREF 0 {vdd_v}\n",
        f"VPD PD 0 {vdd_v}\n",
        f"VINP VINP 0 {vdd_v / 2}\n", f"VINN VINN 0 {vdd_v / 2}\n",
        *(f"V{name} {name} 0 0\n" for name in controls),
        "\n* DUT\n",
        *bench.macro_lines(resolution_bits, vdd_v),
        "\n* CONTROL\n",
        ".control\n",
        "set numdgt=10\n",
        "op\n",
        *(f"let {pin}_a = i({pin})\n" for pin in PINS),
        "let rail_v = v(xdut.vsw)\n",
        f"print {' '.join(f'{pin}_a' for pin in PINS)} rail_v\n",
        *(["print all\n"] if shunt else []),
        ".endc\n", ".end\n"])


def nodeset_lines(values):
    """A .nodeset line for every node voltage of a first run's `print all`; branch currents and the deck's own
    figures are left out."""
    printed = {f"{pin}_a" for pin in PINS} | {"rail_v"}
    lines = []
    for name, value in sorted(values.items()):
        if "#" in name or "(" in name or name in printed:
            continue
        value = _finite(value, f"node {name}")
        lines.append(f".nodeset v({name})={value:.9g}\n")
    if not lines:
        raise LeakageError("the first run printed no node voltage to start from")
    return lines


# FIGURES
def fell_back(text):
    return "transient op" in str(text).lower()


def direct_op(text, where="leakage"):
    """Fails a run whose operating point came from ngspice's transient fallback.

    That fallback ends wherever its ramp stops, with the floating top plates and boost capacitors still
    moving; with tighter tolerances it once gave 181 nA from VDDA where the direct solution gives 13 nA.
    """
    if fell_back(text):
        raise LeakageError(f"{where}: the operating point did not converge and ngspice fell back to a transient")


def drawn_na(source_a, pin):
    """Current drawn from a pin, positive when drawn; ngspice gives a source's current into its positive node."""
    drawn = -_finite(source_a, f"{pin} current") * 1e9
    if drawn < -REVERSE_FLOOR_NA:
        raise LeakageError(f"{drawn:.4g} nA flows into {pin}: a powered-down macro must draw current from it")
    return drawn


def figures(printed, where="leakage"):
    """The bench's figures from the values that the deck printed."""
    *currents, rail_v = bench.figures(printed, [f"{pin}_a" for pin in PINS] + ["rail_v"], where, LeakageError)
    pins = {f"{pin}_na": drawn_na(current, pin) for pin, current in zip(PINS, currents)}
    return {"powerdown_current_na": sum(pins.values()), **pins, "pd_rail_v": rail_v}


# AGAINST THE BUDGET
def budget_na(record):
    """The sizing tool's device-by-device power-down leakage and the corner it was summed at."""
    try:
        leakage = record["budget"]["powerdown_leakage"]
        corner, total = str(leakage["corner"]), leakage["total_na"]
    except (KeyError, TypeError) as error:
        raise LeakageError(f"the sizing record lacks budget.powerdown_leakage ({error!r})") from None
    total = _finite(total, "budgeted leakage")
    if total <= 0:
        raise LeakageError(f"budgeted leakage {total} nA is not positive")
    return corner, total


def budget_ratio(measured_na, budgeted_na):
    """Bench current over the budget."""
    measured, budgeted = _finite(measured_na, "measured leakage"), _finite(budgeted_na, "budgeted leakage")
    if budgeted <= 0:
        raise LeakageError(f"budgeted leakage {budgeted} nA is not positive")
    return measured / budgeted


def within_ratio(ratio, tolerance):
    """Whether a ratio lies within a factor of 1 + tolerance of one, either way."""
    ratio, tolerance = _finite(ratio, "ratio"), _finite(tolerance, "tolerance")
    if ratio <= 0 or tolerance <= 0:
        raise LeakageError(f"ratio {ratio} and tolerance {tolerance} must be positive")
    return 1 / (1 + tolerance) <= ratio <= 1 + tolerance
