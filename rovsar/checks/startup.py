import dataclasses
import math

from rovsar.checks import bench, convert

INPUT_SHARE = 0.9                   # of full scale, negative before the sleep and positive after it
CODE_WINDOW_LSB = 2                 # a code this close to the settled code is valid
EMPTY_SHARE = 0.1                   # of VDDA, the most that Cb or the switched rail may hold as EN rises
POWERDOWN_FACTOR = 4                # power-down wait over the slower emptying to a tenth at ss_cold
START_NS = 5.0                      # first rising EN and CLK
EDGE_NS = 0.1                       # EN and CLK edges
CLK_HIGH_NS = 20.0
STEP_DELAY_NS = 1.0                 # falling EN to the start of the input step
STEP_NS = 1.0                       # input step from -0.9 to +0.9 FS
MAX_STEP_NS = 0.1                   # largest time step, the d_cosim output delay
SETTLE_PAD_NS = 50.0                # predicted DONE to the end of a conversion's slot
SLOT_DECISION_FACTOR = 2            # decisions taken at twice the record's delay when a slot is laid out

# The hand sum adds the bridges of benches/sar_logic.spice: each logic output leaves 100 ps after its event
# and crosses VDD/2 halfway up its 100 ps edge, and each input is seen 1 ps after it crosses VDD/2.
OUTPUT_DELAY_NS = 0.1 + 0.05
INPUT_DELAY_NS = 0.001


class StartupError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, StartupError)


def _positive(value, name):
    return bench.positive(value, name, StartupError)


def _record_value(record, path):
    return bench.record_value(record, path, StartupError)


# RECORD
def powerdown_wait_ns(record, factor=POWERDOWN_FACTOR):
    """Power-down long enough for the clamps to empty the switched rail and both Cb, in whole ns.

    Both record figures are the time to a tenth of VDDA at ss_cold, the slowest corner.
    """
    rail = _record_value(record, ("powerdown", "empty", "empty_ns"))
    boost = _record_value(record, ("bootstrap", "wake", "pd_discharge_to_tenth_ns"))
    return float(math.ceil(round(factor * max(rail, boost), 6)))


def attenuation(record, corner_name):
    ratio = _record_value(record, ("comparator", "attenuation", corner_name))
    if ratio > 1:
        raise StartupError(f"comparator.attenuation.{corner_name} = {ratio} is above 1")
    return ratio


def decision_ns(record, corner_name):
    return _record_value(record, ("comparator", "delay_worst_ns", corner_name))


def decision_delays_ns(record, corner_name):
    """Each decision's own delay at corner_name, first to last."""
    rows = record.get("comparator", {}).get("decisions", {}).get(corner_name) if isinstance(record, dict) else None
    if not isinstance(rows, list) or not rows:
        raise StartupError(f"comparator.decisions.{corner_name} holds no decisions")
    return [_record_value(row, ("delay_ns",)) for row in rows]


def input_v(vref_v, attenuation_ratio, share=INPUT_SHARE):
    """Differential input at share of full scale, whose end is VREF times the array's attenuation."""
    share = _finite(share, "share of full scale")
    if not -1 < share < 1:
        raise StartupError(f"{share} of full scale lies outside the codes")
    return share * _positive(vref_v, "VREF") * _positive(attenuation_ratio, "attenuation")


# HAND SUM
def hand_ns(timing_ns, decision_delay_ns, resolution_bits):
    """Rising EN to rising DONE: wake, track, hold gap, the decisions, the settling waits, setup and the bridges.

    timing_ns holds the logic's delays as rovsar.views.timing.logic_timing names them, in ns. decision_delay_ns
    is one delay for every decision or a list of each decision's own.
    """
    names = ["T_WAKE_NS", "T_TRACK_NS", "T_HOLD_NS", "T_SETUP_NS"]
    names += [f"T_SETTLE_BIT{bit}_NS" for bit in range(resolution_bits - 2, -1, -1)]
    missing = [name for name in names if name not in timing_ns]
    if missing:
        raise StartupError(f"the logic's timing has no {missing[0]}")
    total = INPUT_DELAY_NS + sum(_finite(timing_ns[name], name) for name in names)
    if isinstance(decision_delay_ns, (list, tuple)):
        if len(decision_delay_ns) != resolution_bits:
            raise StartupError(f"{len(decision_delay_ns)} decision delays for {resolution_bits} decisions")
        delays = [_positive(value, "decision delay") for value in decision_delay_ns]
    else:
        delays = [_positive(decision_delay_ns, "decision delay")] * resolution_bits
    total += sum(OUTPUT_DELAY_NS + delay + INPUT_DELAY_NS for delay in delays)
    return total + OUTPUT_DELAY_NS


def error_pct(measured, predicted):
    measured, predicted = _finite(measured, "measured time"), _positive(predicted, "hand time")
    return 100 * abs(measured - predicted) / predicted


# SCHEDULE
@dataclasses.dataclass(frozen=True)
class Schedule:
    """Edges of the two runs in ns. In the main run EN falls at sleep_ns and rises with CLK at wake_ns; in the
    settled run CLK rises again at again_ns."""
    slot_ns: float
    sleep_ns: float
    wake_ns: float
    stop_ns: float
    again_ns: float
    settled_stop_ns: float


def slot_ns(timing_ns, decision_delay_ns, resolution_bits):
    """Rising EN to the end of a conversion from wake, decisions at twice the record's delay, with a pad."""
    slow = hand_ns(timing_ns, SLOT_DECISION_FACTOR * _positive(decision_delay_ns, "decision delay"),
                   resolution_bits)
    return math.ceil(slow + SETTLE_PAD_NS)


def schedule(timing_ns, decision_delay_ns, resolution_bits, wait_ns):
    slot = slot_ns(timing_ns, decision_delay_ns, resolution_bits)
    sleep = START_NS + slot
    wake = sleep + _positive(wait_ns, "power-down wait")
    return Schedule(slot, sleep, wake, wake + slot, sleep, sleep + slot)


# DECKS
def _opening_lines(title, includes, vdd_v, input_lines, en, clk, stop_ns, resolution_bits):
    """The deck up to the first DONE: the included files, the supplies, inputs, EN and CLK, sar10 with its logic,
    and the transient run."""
    lines = [f"* startup: {title}\n", *(f".include {path}\n" for path in includes)]
    lines += ["\n* SOURCES\n", f"VDDA VDDA 0 {vdd_v}\n", f"VREF VREF 0 {vdd_v}\n", *input_lines]
    lines += [f"VEN EN 0 {en}\n", f"VCLK CLK 0 {clk}\n"]
    lines += ["\n* DUT\n", *bench.macro_lines(resolution_bits, vdd_v, with_logic=True)]
    return lines + ["\n* CONTROL\n", ".control\n", f"tran {MAX_STEP_NS}n {stop_ns:.3f}n 0 {MAX_STEP_NS}n\n",
                    f"meas tran done_first when v(DONE)={vdd_v / 2} rise=1\n"]


def _pulse(times_ns, vdd_v):
    """PWL points of a signal that is low at 0 and takes the given levels at the given times, edges of EDGE_NS."""
    points = ["0 0"]
    level = 0.0
    for at_ns, high in times_ns:
        new = vdd_v if high else 0.0
        points.append(f"{at_ns:.3f}n {level:g}")
        points.append(f"{at_ns + EDGE_NS:.3f}n {new:g}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def _input_lines(vdd_v, after_v, before_v=None, step_ns=None):
    """VINP and VINN about VREF/2, at after_v, or stepping from before_v to after_v at step_ns."""
    lines = []
    for pin, sign in (("VINP", 1), ("VINN", -1)):
        after = vdd_v / 2 + sign * after_v / 2
        if step_ns is None:
            lines.append(f"{pin} {pin} 0 {after:.9f}\n")
            continue
        before = vdd_v / 2 + sign * before_v / 2
        lines.append(f"{pin} {pin} 0 PWL(0 {before:.9f} {step_ns:.3f}n {before:.9f} "
                     f"{step_ns + STEP_NS:.3f}n {after:.9f})\n")
    return lines


def _dout_lines(prefix, at, resolution_bits):
    return [f"meas tran {prefix}{bit} find v(DOUT{bit}) at={at}\n" for bit in range(resolution_bits - 1, -1, -1)]


def _closing_lines(second, resolution_bits):
    """DOUT at the first rising DONE and at the one measured as done_<second>, and the end of the deck."""
    return (_dout_lines("first", "$&done_first", resolution_bits)
            + _dout_lines(second, f"$&done_{second}", resolution_bits) + [".endc\n", ".end\n"])


def main_deck(header, netlist, bridge, vdd_v, before_v, after_v, plan, resolution_bits):
    """Conversion at before_v from wake, power-down with the input stepping to after_v, then a wake with CLK."""
    half = vdd_v / 2
    en = _pulse([(START_NS, 1), (plan.sleep_ns, 0), (plan.wake_ns, 1)], vdd_v)
    clk = _pulse([(START_NS, 1), (START_NS + CLK_HIGH_NS, 0), (plan.wake_ns, 1), (plan.wake_ns + CLK_HIGH_NS, 0)],
                 vdd_v)
    lines = _opening_lines("convert, power down, wake with a new input", (header, netlist, bridge), vdd_v,
                           _input_lines(vdd_v, after_v, before_v, plan.sleep_ns + STEP_DELAY_NS), en, clk,
                           plan.stop_ns, resolution_bits)
    lines += [
        f"meas tran sleep_at when v(EN)={half} fall=1\n",
        f"meas tran wake_at when v(EN)={half} rise=2\n",
        f"meas tran done_wake when v(DONE)={half} rise=2\n",
        "let boost_p = v(xdut.xswp.p) - v(xdut.xswp.q)\n",
        "let boost_n = v(xdut.xswn.p) - v(xdut.xswn.q)\n",
        f"meas tran boost_p_sleep_v find boost_p at={plan.sleep_ns:.3f}n\n",
        f"meas tran boost_n_sleep_v find boost_n at={plan.sleep_ns:.3f}n\n",
        f"meas tran boost_p_v find boost_p at={plan.wake_ns:.3f}n\n",
        f"meas tran boost_n_v find boost_n at={plan.wake_ns:.3f}n\n",
        f"meas tran rail_v find v(xdut.vsw) at={plan.wake_ns:.3f}n\n",
    ]
    return "".join(lines + _closing_lines("wake", resolution_bits))


def settled_deck(header, netlist, bridge, vdd_v, input_diff_v, plan, resolution_bits):
    """Two conversions of one input without power-down; the second code is the settled code."""
    half = vdd_v / 2
    en = _pulse([(START_NS, 1)], vdd_v)
    clk = _pulse([(START_NS, 1), (START_NS + CLK_HIGH_NS, 0), (plan.again_ns, 1), (plan.again_ns + CLK_HIGH_NS, 0)],
                 vdd_v)
    lines = _opening_lines("two conversions of one input, no power-down", (header, netlist, bridge), vdd_v,
                           _input_lines(vdd_v, input_diff_v), en, clk, plan.settled_stop_ns, resolution_bits)
    lines += [
        f"meas tran again_at when v(CLK)={half} rise=2\n",
        f"meas tran done_again when v(DONE)={half} rise=2\n",
    ]
    return "".join(lines + _closing_lines("again", resolution_bits))


# READING THE RUNS
def figures(values, names, run):
    """The named figures of one run, each a finite number."""
    return bench.figures(values, names, f"the {run} run", StartupError)


def read_code(values, prefix, vdd_v, resolution_bits, run):
    """The code of the DOUT levels that a run measured as prefix9 down to prefix0."""
    names = [f"{prefix}{bit}" for bit in range(resolution_bits - 1, -1, -1)]
    return convert.code_from_bits(figures(values, names, run), vdd_v, resolution_bits)


def in_order(times_s, run):
    """Edges (name, time in s) that must follow each other; a DONE outside its slot voids the run."""
    for (early, early_s), (late, late_s) in zip(times_s, times_s[1:]):
        if not _finite(early_s, early) < _finite(late_s, late):
            raise StartupError(f"the {run} run has {late} at {late_s * 1e9:.3f} ns, not after {early} at "
                               f"{early_s * 1e9:.3f} ns")


def fullest(voltages_v, vdd_v, share=EMPTY_SHARE):
    """The fullest of the nodes that must be empty as EN rises; one above share of VDDA fails."""
    if not voltages_v:
        raise StartupError("no node to hold as EN rises")
    values = {name: _finite(value, name) for name, value in voltages_v.items()}
    name = max(values, key=lambda key: abs(values[key]))
    limit = share * _positive(vdd_v, "VDDA")
    if abs(values[name]) > limit:
        raise StartupError(f"{name} holds {values[name]:.4f} V as EN rises, above {limit:.4f} V (a tenth of "
                           "VDDA), so the wake does not start empty")
    return name, values[name]


def code_valid(code, settled, window=CODE_WINDOW_LSB):
    for value, name in ((code, "code"), (settled, "settled code")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise StartupError(f"{name} {value!r} is not a code")
    return abs(code - settled) <= window


def enable_to_code_us(enable_s, done_s, code, settled):
    """Rising EN to the rising DONE whose code lies within the window of the settled code, or None."""
    enable_s, done_s = _finite(enable_s, "rising EN"), _finite(done_s, "rising DONE")
    if not done_s > enable_s:
        raise StartupError(f"DONE at {done_s * 1e9:.3f} ns does not follow EN at {enable_s * 1e9:.3f} ns")
    return (done_s - enable_s) * 1e6 if code_valid(code, settled) else None
