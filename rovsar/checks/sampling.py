import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from rovsar import sim
from rovsar.checks import bench
from rovsar.sizing import bootstrap, kit_facts

POINTS = 64                         # coherent samples
CYCLES = 31                         # input cycles in them, near Nyquist
QUANTISER_BITS = 16
HARMONICS = tuple(range(2, 10))     # orders summed into THD, each at its folded bin
TRANSIENTS = 2                      # runs that share the samples, side by side
WORKERS = 2                         # ngspice runs at a time, one thread each
EDGE_NS = 0.1                       # SAMPLE and PD edges, as the logic's output bridge gives them
PD_FALL_NS = 1.0                    # start of the wake wait
JUMP_NS = 0.5                       # the input moves to its next segment over this time, after the read
RECHARGE_MARGIN = 3.0               # hold over the record's recharge of Cb after a track
MAX_STEP_NS = 10.0                  # largest time step; a 1 ns step moved no read by more than 0.1 uV
SETTLE_NS = 60.0                    # track before the first read of the hand comparison
SWITCH_GATES = ("xdut.xswp.g", "xdut.xswn.g")


class SamplingError(RuntimeError):
    pass


def _finite(value, name):
    return bench.number(value, name, SamplingError)


# TIMING
@dataclass(frozen=True)
class Timing:
    """Times of one run in ns: PD falls, the wake wait, then slots of one track and one hold each."""
    t_wake_ns: float
    t_track_ns: float
    hold_gap_ns: float
    hold_ns: float

    def start_ns(self, slot):
        return PD_FALL_NS + self.t_wake_ns + slot * (self.t_track_ns + self.hold_ns)

    def fall_ns(self, slot):
        return self.start_ns(slot) + self.t_track_ns

    def read_ns(self, slot):
        return self.fall_ns(slot) + self.hold_gap_ns


def timing(record):
    """Wake, track and hold gap of the record, and a hold long enough for Cb to recharge."""
    try:
        wake = record["bootstrap"]["wake"]
        values = (wake["t_wake_ns"], record["bootstrap"]["timing"]["t_track_ns"], record["logic"]["hold_gap_ns"],
                  wake["recharge_in_hold_ns"])
    except (KeyError, TypeError) as error:
        raise SamplingError(f"the sizing record lacks {error!r}") from None
    t_wake, t_track, gap, recharge = (_finite(value, name) for value, name in
                                      zip(values, ("t_wake", "t_track", "hold gap", "recharge in hold")))
    if not (t_wake >= 0 and t_track > 0 and gap > 0 and recharge >= 0):
        raise SamplingError(f"wake {t_wake} ns, track {t_track} ns, hold gap {gap} ns or recharge {recharge} ns "
                            "is out of range")
    hold = math.ceil(max(RECHARGE_MARGIN * recharge, gap + JUMP_NS + EDGE_NS))
    return Timing(t_wake, t_track, gap, float(hold))


def gate_off_v(record, corner_name):
    """Level below which a switch gate counts as off, the one that the logic's hold gap was sized to."""
    try:
        share = record["logic"]["off_share_of_vth"]
        vth = record["comparator"]["pair"]["vth_v"][corner_name]["nmos"]
    except (KeyError, TypeError) as error:
        raise SamplingError(f"the sizing record lacks the gate-off level at {corner_name}: {error!r}") from None
    level = _finite(share, "off share") * _finite(vth, "NMOS threshold")
    if not level > 0:
        raise SamplingError(f"gate-off level {level} V is not positive")
    return level


def groups(points=POINTS, transients=TRANSIENTS):
    """The samples of each run: the sample before its share, not counted, then the share."""
    if transients < 1 or points % transients:
        raise SamplingError(f"{points} samples do not split into {transients} runs")
    share = points // transients
    return [[(first - 1) % points] + list(range(first, first + share)) for first in range(0, points, share)]


# INPUT
def phase(sample, points=POINTS, cycles=CYCLES):
    return 2.0 * math.pi * cycles * sample / points


def input_hz(sample_rate_hz, points=POINTS, cycles=CYCLES):
    return cycles / points * sample_rate_hz


def phase_offsets(samples, plan, sample_rate_hz):
    """Phase of the input source in each slot, so that the input passes its sample's phase as SAMPLE falls.

    Each offset lies within half a turn of the one before, so the input swings little while it jumps.
    """
    omega = 2.0 * math.pi * input_hz(sample_rate_hz)
    offsets = []
    for slot, sample in enumerate(samples):
        offset = phase(sample) - omega * plan.fall_ns(slot) * 1e-9
        if offsets:
            offset = offsets[-1] + math.remainder(offset - offsets[-1], 2.0 * math.pi)
        offsets.append(offset)
    return offsets


# DECKS
def _pwl(points):
    return " ".join(f"{time_ns:.4f}n {value:.12g}" for time_ns, value in points)


def _head(title, header, netlist, vdd_v, sample_rate_hz, speedup):
    return [
        f"* sampling: {title}\n",
        f".include {header}\n", f".include {netlist}\n",
        # the top plates float in power-down, held only by junction leakage; 100 TOhm on every node (12 fA at
        # 1.2 V) gives the first operating point a solution (at ss_cold the figures do not move, at ff_hot the
        # unquantised SFDR moves by 0.12 dB)
        ".options reltol=1e-5 rshunt=1e14\n",
        "\n* PARAMETERS\n",
        f".param vref={vdd_v}\n",
        f".param points={POINTS}                 $ coherent samples\n",
        f".param cycles={CYCLES}                 $ input cycles in them\n",
        f".param rate={sample_rate_hz:g}              $ sample rate of the converter\n",
        f".param speedup={speedup:g}                $ input and reads this much faster than the converter\n",
        ".param fin='cycles/points*rate*speedup'\n",
        "\n* SOURCES\n",
        "VDDA VDDA 0 {vref}\n", "VREF VREF 0 {vref}\n",
        f"VPD PD 0 PWL(0 {vdd_v} {PD_FALL_NS}n {vdd_v} {PD_FALL_NS + EDGE_NS}n 0)\n",
        "VCKC CKC 0 0\n",
    ]


def _low(resolution_bits):
    return [f"V{name} {name} 0 0\n" for prefix in ("DP", "DN") for name in bench.bit_names(prefix, resolution_bits)]


def deck(header, netlist, vdd_v, samples, plan, sample_rate_hz, resolution_bits, gates=SWITCH_GATES):
    """One slot for each sample; TOPP, TOPN and the switch gates are read in the hold of every slot but the first.

    In each slot the input is the sine around its own sample's instant, a phase offset on a continuous source.
    """
    slots = len(samples)
    sample_points = [(0.0, 0.0)]
    for slot in range(slots):
        start, fall = plan.start_ns(slot), plan.fall_ns(slot)
        sample_points += [(start, 0.0), (start + EDGE_NS, vdd_v), (fall, vdd_v), (fall + EDGE_NS, 0.0)]
    offsets = phase_offsets(samples, plan, sample_rate_hz)
    phase_points = [(0.0, offsets[0])]
    for slot in range(1, slots):
        read = plan.read_ns(slot - 1)
        phase_points += [(read, offsets[slot - 1]), (read + JUMP_NS, offsets[slot])]
    lines = _head(f"sar10 schematic samples a full-scale sine near Nyquist, samples {samples[1]} to {samples[-1]}",
                  header, netlist, vdd_v, sample_rate_hz, 1)
    lines += [
        *_low(resolution_bits),
        f"VSAMPLE SAMPLE 0 PWL({_pwl(sample_points)})\n",
        f"VPHASE PHASE 0 PWL({_pwl(phase_points)})   $ phase offset of each slot's sine\n",
        "BINP VINP 0 V={vref/2} + {vref/2}*sin({2*pi*fin}*time + v(PHASE))\n",
        "BINN VINN 0 V={vref/2} - {vref/2}*sin({2*pi*fin}*time + v(PHASE))\n",
        "\n* DUT\n",
        *bench.macro_lines(resolution_bits, vdd_v),
        "\n* CONTROL\n",
        ".control\n",
        f"tran {MAX_STEP_NS:g}n {plan.start_ns(slots):.4f}n\n",
    ]
    for slot, sample in enumerate(samples[1:], 1):
        at = f"at={plan.read_ns(slot):.4f}n"
        lines += [f"meas tran top_p_{sample} find v(xdut.topp) {at}\n",
                  f"meas tran top_n_{sample} find v(xdut.topn) {at}\n"]
        lines += [f"meas tran gate_{index}_{sample} find v({gate}) {at}\n" for index, gate in enumerate(gates)]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def track_reads_ns(plan, fin_hz, points=POINTS):
    """One input period in points equal steps, from the first whole period after the settling time.

    The cycles are prime to the points, so these reads hold the phases of the coherent record in another order.
    The deck writes them to 0.1 ps, and a breakpoint of its own at each puts a time point exactly there.
    """
    period_ns = 1e9 / fin_hz
    first = math.ceil((PD_FALL_NS + plan.t_wake_ns + EDGE_NS + SETTLE_NS) / period_ns) * period_ns
    return [first + step * period_ns / points for step in range(points)]


def track_sample(step, points=POINTS, cycles=CYCLES):
    """The sample of the coherent record whose phase the read of this step has."""
    return step * pow(cycles, -1, points) % points


def track_deck(header, netlist, vdd_v, plan, sample_rate_hz, speedup, resolution_bits):
    """Both switches held in track after wake, the input speedup times faster, TOPP and TOPN read over one period."""
    fin_hz = speedup * input_hz(sample_rate_hz)
    reads = track_reads_ns(plan, fin_hz)
    wake_end = PD_FALL_NS + plan.t_wake_ns
    lines = _head(f"sar10 schematic in track, input {speedup:g} times faster", header, netlist, vdd_v,
                  sample_rate_hz, speedup)
    lines += [
        *_low(resolution_bits),
        f"VSAMPLE SAMPLE 0 PWL(0 0 {wake_end:.4f}n 0 {wake_end + EDGE_NS:.4f}n {vdd_v})\n",
        "VINP VINP 0 SIN({vref/2} {vref/2} {fin})\n",
        "VINN VINN 0 SIN({vref/2} {-vref/2} {fin})\n",
        f"VMARK MARK 0 PWL({_pwl([(read, 0.0) for read in reads])})   $ a time point at every read\n",
        "\n* DUT\n",
        *bench.macro_lines(resolution_bits, vdd_v),
        "\n* CONTROL\n",
        ".control\n",
        f"tran {MAX_STEP_NS:g}n {reads[-1] + 1.0:.4f}n\n",
    ]
    for step, read in enumerate(reads):
        sample = track_sample(step)
        lines += [f"meas tran top_p_{sample} find v(xdut.topp) at={read:.4f}n\n",
                  f"meas tran top_n_{sample} find v(xdut.topn) at={read:.4f}n\n"]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


# READING THE RUNS
def differences(figures, samples, where="sampling run"):
    """TOPP - TOPN of each sample."""
    values = {}
    for sample in samples:
        top_p, top_n = bench.figures(figures, [f"top_p_{sample}", f"top_n_{sample}"], where, SamplingError)
        values[sample] = top_p - top_n
    return values


def gates_at_reads(figures, samples, gate_count, where="sampling run"):
    names = [f"gate_{index}_{sample}" for sample in samples for index in range(gate_count)]
    return bench.figures(figures, names, where, SamplingError)


def check_gates_off(levels, off_v):
    """The highest switch gate at the reads; a gate at or above off_v fails the run."""
    if not len(levels):
        raise SamplingError("no switch gate was read")
    highest = max(_finite(level, "switch gate") for level in levels)
    if highest >= off_v:
        raise SamplingError(f"a switch gate is at {highest:.4f} V at a read, not below {off_v:.4f} V, so the "
                            "sample is read before it is held")
    return highest


def ordered(values, points=POINTS):
    """The samples 0 to points - 1 in order."""
    missing = [sample for sample in range(points) if sample not in values]
    if missing or len(values) != points:
        raise SamplingError(f"expected samples 0 to {points - 1} and no other, missing {missing[:4]}")
    return np.array([_finite(values[sample], f"sample {sample}") for sample in range(points)])


# QUANTISER AND SPECTRUM
def quantise(values_v, full_scale_v, bits=QUANTISER_BITS):
    """Each value to the middle of its level of 2^bits over +-full_scale_v, clipped at both ends."""
    full_scale_v = _finite(full_scale_v, "full scale")
    if not full_scale_v > 0:
        raise SamplingError(f"full scale {full_scale_v} V is not positive")
    values = np.array([_finite(value, "sample") for value in np.ravel(values_v)])
    lsb = 2.0 * full_scale_v / 2**bits
    codes = np.clip(np.floor((values + full_scale_v) / lsb), 0, 2**bits - 1)
    return -full_scale_v + (codes + 0.5) * lsb


def amplitudes(samples, cycles=CYCLES):
    """One-sided amplitude in every bin of a coherent record."""
    samples = np.array([_finite(value, "sample") for value in np.ravel(samples)])
    count = len(samples)
    if count < 4 or count % 2:
        raise SamplingError(f"a record of {count} samples is too short or odd")
    if not 0 < cycles < count // 2:
        raise SamplingError(f"{cycles} cycles in {count} samples do not lie between DC and Nyquist")
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:-1] *= 2.0
    if not spectrum[cycles] > 0:
        raise SamplingError("the record holds no fundamental")
    return spectrum


def harmonic_bin(order, count, cycles=CYCLES):
    folded = order * cycles % count
    return min(folded, count - folded)


def sfdr_db(samples, cycles=CYCLES):
    """Fundamental over the largest other bin, DC left out."""
    spectrum = amplitudes(samples, cycles)
    spurs = np.delete(spectrum[1:], cycles - 1)
    return float(20.0 * np.log10(spectrum[cycles] / max(spurs.max(), spectrum[cycles] * 1e-15)))


def largest_spur_bin(samples, cycles=CYCLES):
    spectrum = amplitudes(samples, cycles)
    spectrum[0] = spectrum[cycles] = 0.0
    return int(np.argmax(spectrum))


def thd_db(samples, cycles=CYCLES, orders=HARMONICS):
    """Harmonics of the given orders, each at its folded bin, over the fundamental."""
    spectrum = amplitudes(samples, cycles)
    count = len(np.ravel(samples))
    bins = {harmonic_bin(order, count, cycles) for order in orders}
    if cycles in bins or 0 in bins:
        raise SamplingError(f"a harmonic of {cycles} cycles in {count} samples falls on the fundamental or DC")
    power = sum(spectrum[index] ** 2 for index in bins)
    return float(10.0 * np.log10(max(power / spectrum[cycles] ** 2, 1e-30)))


# THE BENCH
def run(setup, gates=SWITCH_GATES, workers=WORKERS):
    """Every sample at one corner, quantised, and the figures; gates are the switch gates that must be off."""
    record, corner, spec = setup.record, setup.corner, setup.spec
    plan = timing(record)
    off_v = gate_off_v(record, corner.name)

    def one(item):
        index, samples = item
        name = f"part_{index}"
        start = time.monotonic()
        text = deck(setup.header, setup.netlist, setup.vdd_v, samples, plan, spec.sample_rate_hz,
                    spec.resolution_bits, gates)
        try:
            figures = sim.run(text, setup.folder / name, "sampling")
        except sim.SimError as error:
            raise SamplingError(str(error)) from None
        counted = samples[1:]
        return (differences(figures, counted, name), gates_at_reads(figures, counted, len(gates), name),
                time.monotonic() - start)

    with ThreadPoolExecutor(workers) as pool:
        parts = list(pool.map(one, enumerate(groups())))
    values, levels = {}, []
    for part_values, part_levels, _ in parts:
        values.update(part_values)
        levels += part_levels
    samples = ordered(values)
    quantised = quantise(samples, setup.vdd_v)
    figures = {"sfdr_db": sfdr_db(quantised), "thd_db": thd_db(quantised), "sfdr_unquantised_db": sfdr_db(samples),
               "spur_bin": largest_spur_bin(quantised), "transient_seconds": [seconds for *_, seconds in parts]}
    if gates:
        figures["gate_at_read_max_v"] = check_gates_off(levels, off_v)
        figures["gate_off_v"] = off_v
    return figures


# THE TOOL'S ESTIMATE
def record_nmos(record, corner_name):
    """The switch's device facts at one corner from the sizing record: enough for Ron, not for currents."""
    try:
        length = record["devices"]["lengths_um"]["nmos"]
        rows = record["devices"]["mos"][corner_name][f"nmos L={length:g}"]
        facts = [kit_facts.MosFacts(**row, vgs_grid_v=(), idsat_a_um=()) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise SamplingError(f"the sizing record lacks the NMOS facts at {corner_name}: {error!r}") from None
    if not facts:
        raise SamplingError(f"the sizing record holds no NMOS width at {corner_name}")
    return kit_facts.Mos("nmos", corner_name, length, tuple(sorted(facts, key=lambda item: item.w_um)))


def ron_estimate_db(record, corner, c_top_ff, sample_rate_hz):
    """rovsar.sizing.bootstrap.sfdr_db with the switch and boost of the record and this top plate."""
    try:
        switch_w_um = next(row["w_um"] for row in record["bootstrap"]["devices"] if row["name"] == "MS")
        line = record["bootstrap"]["boost"][corner.name]["gate_v"]
        constant, per_vin = _finite(line["constant"], "boost constant"), _finite(line["per_vin"], "boost slope")
    except (KeyError, TypeError, StopIteration) as error:
        raise SamplingError(f"the sizing record lacks the switch or its boost at {corner.name}: {error!r}") from None
    c_top_ff = _finite(c_top_ff, "top plate")
    if not c_top_ff > 0:
        raise SamplingError(f"top plate {c_top_ff} fF is not positive")
    return bootstrap.sfdr_db(record_nmos(record, corner.name), _finite(switch_w_um, "switch width"), c_top_ff,
                             lambda vin_v: constant + (per_vin - 1.0) * np.asarray(vin_v, dtype=float),
                             corner.vdda_v, sample_rate_hz)


def schematic_top_ff(record, spec, corner_name):
    """The record's top plate without the extracted wiring, which the schematic lacks."""
    try:
        top = record["bootstrap"]["top_plate_ff"][corner_name]
    except (KeyError, TypeError) as error:
        raise SamplingError(f"the sizing record lacks the top plate at {corner_name}: {error!r}") from None
    top = _finite(top, "top plate") - spec.cdac_extracted.top_wiring_ff - spec.cdac_extracted.top_ground_ff
    if not top > 0:
        raise SamplingError(f"the top plate without its wiring, {top:.1f} fF, is not positive")
    return top
