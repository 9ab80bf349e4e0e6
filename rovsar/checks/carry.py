import dataclasses
import math
import re

from rovsar.checks import bench, convert, startup

TRANSITIONS = convert.TRANSITIONS   # 255/256, 511/512 and 767/768
PROBED = (256, 768)                 # transitions whose place moves with the attenuation
STEP_LSB = 0.25                     # input step across a transition
SPAN_LSB = 1.0                      # the steps reach this far either side of it
TRANSIENTS = 2                      # back-to-back runs that share the inputs, side by side
EN_NS = 5.0                         # EN rises, the wake wait starts
WAKE_CLEAR_NS = 1.0                 # from the end of the wake wait to the first CLK
EDGE_NS = 0.1                       # CLK and EN edges
CLK_HIGH_NS = 20.0
DONE_PAD_NS = 10.0                  # slowest predicted DONE to the start of the input step
STEP_NS = 1.0                       # the input moves to its next value over this time
STEP_GAP_NS = 1.0                   # end of the input step to the next CLK
MAX_STEP_NS = 0.1                   # largest time step, the d_cosim output delay
READ_BEFORE_NS = 0.05               # top plates are read this long before CKC crosses VDD/2
NAME = re.compile(r"^t(\d+)_[mp]\d+p\d\d$")


class CarryError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, CarryError)


def _positive(value, name):
    return bench.positive(value, name, CarryError)


# INPUTS
def offsets_lsb(step_lsb=STEP_LSB, span_lsb=SPAN_LSB):
    """Offsets from a transition, from -span to +span in whole steps."""
    step, span = _positive(step_lsb, "input step"), _positive(span_lsb, "span")
    count = round(span / step)
    if not math.isclose(count * step, span):
        raise CarryError(f"a span of {span} LSB is not a whole number of {step} LSB steps")
    return [index * step for index in range(-count, count + 1)]


def input_name(code, offset_lsb):
    sign = "m" if offset_lsb < 0 else "p"
    return f"t{code}_{sign}{abs(offset_lsb):.2f}".replace(".", "p")


def grid_attenuations(probed):
    """The attenuation for each transition's steps: its own probe's, and for 511/512, whose transition lies at
    zero input whatever the attenuation, the mean of the probes'."""
    missing = [code for code in PROBED if code not in probed]
    if missing:
        raise CarryError(f"no probe attenuation for the transition into {missing[0]}")
    values = {code: _positive(probed[code], f"attenuation at {code}") for code in PROBED}
    middle = sum(values.values()) / len(values)
    return {code: values.get(code, middle) for code in TRANSITIONS}


def inputs(vref_v, attenuations, resolution_bits, offsets=None):
    """Differential inputs stepped across each transition of the loop at that transition's attenuation,
    named by transition and offset, in ascending order of input."""
    offsets = offsets_lsb() if offsets is None else offsets
    found = {}
    for code in TRANSITIONS:
        if code not in attenuations:
            raise CarryError(f"no attenuation for the transition into {code}")
        values = convert.transition_inputs(vref_v, attenuations[code], resolution_bits, code, offsets)
        found.update({input_name(code, offset): value for offset, value in zip(offsets, values)})
    return dict(sorted(found.items(), key=lambda item: item[1]))


def groups(names, transients=TRANSIENTS):
    """The inputs in order, split into transients of nearly equal length, the longer first."""
    names = list(names)
    if transients < 1 or len(names) < transients:
        raise CarryError(f"{len(names)} inputs do not fill {transients} transients")
    size, extra = divmod(len(names), transients)
    parts, start = [], 0
    for index in range(transients):
        end = start + size + (index < extra)
        parts.append(names[start:end])
        start = end
    return parts


# SCHEDULE
def conversion_ns(timing_ns, record, corner_names, resolution_bits):
    """Accepted CLK to rising DONE without the wake wait, by the record's decision delays, at the slowest corner."""
    if not corner_names:
        raise CarryError("no corner to take the conversion time from")
    wake = _finite(timing_ns.get("T_WAKE_NS"), "t_wake")
    try:
        return max(startup.hand_ns(timing_ns, startup.decision_delays_ns(record, name), resolution_bits) - wake
                   for name in corner_names)
    except startup.StartupError as error:
        raise CarryError(str(error)) from None


@dataclasses.dataclass(frozen=True)
class Schedule:
    """CLK of conversion k rises at first_clk_ns + k period_ns; the input of conversion k steps just before it."""
    period_ns: float
    first_clk_ns: float
    conversion_ns: float

    def clk_ns(self, index):
        return self.first_clk_ns + index * self.period_ns

    def step_ns(self, index):
        start = self.clk_ns(index) - STEP_GAP_NS - STEP_NS
        return start, start + STEP_NS

    def done_ns(self, index):
        return self.clk_ns(index) + EDGE_NS / 2 + self.conversion_ns

    def stop_ns(self, count):
        return self.clk_ns(count)


def schedule(timing_ns, conversion):
    """A period of the slowest conversion, the pad and the input step, rounded up to whole ns; the first CLK
    comes just after the wake wait."""
    conversion = _positive(conversion, "conversion time")
    period = math.ceil(round(conversion + DONE_PAD_NS + STEP_NS + STEP_GAP_NS, 6))
    first = EN_NS + EDGE_NS + _positive(timing_ns.get("T_WAKE_NS"), "t_wake") + WAKE_CLEAR_NS
    return Schedule(float(period), first, conversion)


def held(steps_ns, done_ns, sample_ns):
    """Each input step must lie after the rising DONE of the conversion before it and before the rising SAMPLE of
    its own, while the switch is open and the code is out; steps_ns holds (conversion, start, end)."""
    for index, start, end in steps_ns:
        if index < 1 or index >= len(sample_ns) or index - 1 >= len(done_ns):
            raise CarryError(f"an input step of conversion {index} has no conversion before it")
        start, end = _finite(start, "step start"), _finite(end, "step end")
        done, sample = _finite(done_ns[index - 1], "DONE"), _finite(sample_ns[index], "SAMPLE")
        if not done < start <= end < sample:
            raise CarryError(f"the input of conversion {index} changes from {start:.3f} to {end:.3f} ns, not between "
                             f"the rising DONE before it at {done:.3f} ns and its rising SAMPLE at {sample:.3f} ns, "
                             "so it would change while the switch is closed or before the code is out")


def step_windows(plan, count):
    return [(index, *plan.step_ns(index)) for index in range(1, count)]


# DECKS
def deck(header, netlist, bridge, vdd_v, values_v, plan, resolution_bits, title):
    """Conversions of values_v back to back from one wake; the first is run only to give the others a
    bottom-plate return. Each conversion k is read at its own rising SAMPLE, CKC and DONE."""
    count = len(values_v)
    if count < 1:
        raise CarryError("a transient needs at least one conversion")
    values = [_finite(value, "input") for value in values_v]
    held(step_windows(plan, count), [plan.done_ns(index) for index in range(count)],
         [plan.clk_ns(index) for index in range(count)])

    half = vdd_v / 2
    points = {"VINP": [f"0 {half + values[0] / 2:.9f}"], "VINN": [f"0 {half - values[0] / 2:.9f}"]}
    for index in range(1, count):
        start, end = plan.step_ns(index)
        for pin, sign in (("VINP", 1), ("VINN", -1)):
            points[pin] += [f"{start:.3f}n {half + sign * values[index - 1] / 2:.9f}",
                            f"{end:.3f}n {half + sign * values[index] / 2:.9f}"]
    lines = [
        f"* carry: sar10 schematic and the d_cosim logic, {title}\n",
        f".include {header}\n", f".include {netlist}\n", f".include {bridge}\n",
        "\n* SOURCES\n",
        f"VDDA VDDA 0 {vdd_v}\n", f"VREF VREF 0 {vdd_v}\n",
        *(f"{pin} {pin} 0 PWL({' '.join(points[pin])})\n" for pin in ("VINP", "VINN")),
        f"VEN EN 0 PWL(0 0 {EN_NS:.3f}n 0 {EN_NS + EDGE_NS:.3f}n {vdd_v})\n",
        f"VCLK CLK 0 PULSE(0 {vdd_v} {plan.first_clk_ns:.3f}n {EDGE_NS}n {EDGE_NS}n {CLK_HIGH_NS}n "
        f"{plan.period_ns:.3f}n)   $ one conversion a period\n",
        "\n* DUT\n",
        *bench.macro_lines(resolution_bits, vdd_v, with_logic=True),
        "\n* CONTROL\n",
        ".control\n",
        f"tran {MAX_STEP_NS}n {plan.stop_ns(count):.3f}n 0 {MAX_STEP_NS}n\n",
    ]
    for index in range(count):
        first = resolution_bits * index + 1
        lines += [
            f"meas tran sample_{index} when v(SAMPLE)={half} rise={index + 1}\n",
            f"meas tran ckc_first_{index} when v(CKC)={half} rise={first}\n",
            f"meas tran ckc_second_{index} when v(CKC)={half} rise={first + 1}\n",
            f"meas tran done_{index} when v(DONE)={half} rise={index + 1}\n",
            f"let first_at_{index} = ckc_first_{index} - {READ_BEFORE_NS}n\n",
            f"let second_at_{index} = ckc_second_{index} - {READ_BEFORE_NS}n\n",
        ]
        for read in ("first", "second"):
            lines += [f"meas tran {read}_{side}_{index} find v(xdut.top{side}) at=$&{read}_at_{index}\n"
                      for side in ("p", "n")]
        lines += [f"meas tran dout{bit}_{index} find v(DOUT{bit}) at=$&done_{index}\n"
                  for bit in range(resolution_bits - 1, -1, -1)]
    return "".join(lines + [".endc\n", ".end\n"])


# READING A RUN
@dataclasses.dataclass(frozen=True)
class Conversion:
    code: int
    first_v: float                  # TOPP - TOPN before the first decision
    second_v: float                 # and before the second
    sample_ns: float
    first_decision_ns: float
    second_decision_ns: float
    done_ns: float


def read_conversion(values, index, vdd_v, resolution_bits, run):
    where = f"conversion {index} of the {run} run"
    sample, first_ckc, second_ckc, done = bench.figures(
        values, [f"sample_{index}", f"ckc_first_{index}", f"ckc_second_{index}", f"done_{index}"], where, CarryError)
    first_p, first_n, second_p, second_n = bench.figures(
        values, [f"first_p_{index}", f"first_n_{index}", f"second_p_{index}", f"second_n_{index}"], where,
        CarryError)
    levels = bench.figures(values, [f"dout{bit}_{index}" for bit in range(resolution_bits - 1, -1, -1)], where,
                           CarryError)
    try:
        code = convert.code_from_bits(levels, vdd_v, resolution_bits)
    except convert.ConvertError as error:
        raise CarryError(f"{where}: {error}") from None
    edges = [("rising SAMPLE", sample), ("first rising CKC", first_ckc), ("second rising CKC", second_ckc),
             ("rising DONE", done)]
    for (early, early_s), (late, late_s) in zip(edges, edges[1:]):
        if not early_s < late_s:
            raise CarryError(f"{where}: the {late} at {late_s * 1e9:.3f} ns does not follow the {early} at "
                             f"{early_s * 1e9:.3f} ns")
    return Conversion(code, first_p - first_n, second_p - second_n, sample * 1e9, first_ckc * 1e9,
                      second_ckc * 1e9, done * 1e9)


def read_run(values, count, plan, vdd_v, resolution_bits, run):
    """Every conversion of one transient, each started by its own CLK and done before the input moves on."""
    conversions = [read_conversion(values, index, vdd_v, resolution_bits, run) for index in range(count)]
    for index, conversion in enumerate(conversions):
        clk = plan.clk_ns(index)
        if not clk < conversion.sample_ns < clk + plan.period_ns:
            raise CarryError(f"conversion {index} of the {run} run tracks at {conversion.sample_ns:.3f} ns, outside "
                             f"the period of its CLK at {clk:.3f} ns")
    held(step_windows(plan, count), [item.done_ns for item in conversions], [item.sample_ns for item in conversions])
    if conversions[-1].done_ns >= plan.stop_ns(count):
        raise CarryError(f"the last conversion of the {run} run is done at {conversions[-1].done_ns:.3f} ns, after "
                         "the run ends")
    return conversions


def run_times_ns(conversions, plan):
    """CLK to rising DONE of the slowest conversion, and the least time from a rising DONE to the next input
    step (or to the end of the run)."""
    if not conversions:
        raise CarryError("no conversion to time")
    slowest = max(item.done_ns - plan.clk_ns(index) for index, item in enumerate(conversions))
    ends = [plan.step_ns(index + 1)[0] for index in range(len(conversions))]
    return slowest, min(end - item.done_ns for end, item in zip(ends, conversions))


def attenuation(conversion, vref_v, resolution_bits):
    """The array's attenuation from the conversion's own MSB step."""
    return convert.measured_attenuation(conversion.first_v, conversion.second_v,
                                        conversion.code >> (resolution_bits - 1), vref_v)


def transition_of(name):
    match = NAME.match(name)
    if not match or int(match.group(1)) not in TRANSITIONS:
        raise CarryError(f"input {name} names no transition")
    return int(match.group(1))


def straddles(expected):
    """Each transition's inputs must give the loop's codes on both sides of it, or the carry is not tried."""
    for code in TRANSITIONS:
        found = [value for name, value in expected.items() if transition_of(name) == code]
        if not found or min(found) > code - 1 or max(found) < code:
            raise CarryError(f"the loop gives codes {sorted(set(found))} over the inputs of the transition into "
                             f"{code}, so they do not straddle it")


def shift_lsb(codes, expected, code, step_lsb=STEP_LSB):
    """How far the schematic's transition into code lies from the loop's, in steps of the input, negative when
    the schematic's lies lower: the inputs that reach code on the schematic against those in the loop."""
    names = [name for name in expected if transition_of(name) == code]
    if not names or set(names) - set(codes):
        raise CarryError(f"no codes to compare at the transition into {code}")
    reached = sum(codes[name] >= code for name in names) - sum(expected[name] >= code for name in names)
    return -reached * step_lsb
