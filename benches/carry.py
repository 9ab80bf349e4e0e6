import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rovsar import kit, sim
from rovsar.checks import bench, carry, convert, logic
from rovsar.sizing.comparator import model_vector
from rovsar.views import timing

WORKERS = 2                         # ngspice runs at a time, one thread each


def main():
    setup = bench.environment()
    header, netlist, vdd_v = setup.header, setup.netlist, setup.vdd_v
    corner, spec, record = setup.corner, setup.spec, setup.record
    bits = spec.resolution_bits
    delays = {name: value for name, (value, _) in timing.logic_timing(record, spec).items()}
    plan = carry.schedule(delays, carry.conversion_ns(delays, record, [item.name for item in spec.corners], bits))
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()

    def run(item):
        name, values = item
        start = time.monotonic()
        text = carry.deck(header, netlist, bridge, vdd_v, values, plan, bits, name.replace("_", " "))
        figures = logic.run_bridge(text, setup.folder / name, library, "carry")
        conversions = carry.read_run(figures, len(values), plan, vdd_v, bits, name)
        return name, conversions, carry.run_times_ns(conversions, plan), time.monotonic() - start

    # PROBES
    # one conversion on each outer carry, at the hand attenuation, for the attenuation that places its steps
    kind = record["comparator"]["pair"]["kind"]
    gate = sim.run(convert.gate_deck(header, netlist, vdd_v, model_vector(1, "MINA", "cgg", kind)),
                   setup.folder / "gate", "gate")
    gate_ff = sim.require(gate, ["gate_ff"], "gate run")[0]
    hand = convert.hand_attenuation(record, spec, kit.cmim_facts(), corner, gate_ff)
    probe_inputs = convert.probe_inputs(vdd_v, hand, bits)
    with ThreadPoolExecutor(WORKERS) as pool:
        probes = {name: (conversions[0], times, seconds) for name, conversions, times, seconds in
                  pool.map(run, [(f"probe_{code}", [probe_inputs[f"at_{code}"]]) for code in carry.PROBED])}
    probed = {code: carry.attenuation(probes[f"probe_{code}"][0], vdd_v, bits) for code in carry.PROBED}

    # BACK-TO-BACK TRANSIENTS
    # each runs its first input once more ahead of the others and drops that conversion
    steps = carry.inputs(vdd_v, carry.grid_attenuations(probed), bits)
    parts = {f"part_{index}": names for index, names in enumerate(carry.groups(steps))}
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {name: (conversions[1:], times, seconds) for name, conversions, times, seconds in
                pool.map(run, [(name, [steps[names[0]]] + [steps[item] for item in names])
                               for name, names in parts.items()])}

    # CODES
    found = {}
    for name, names in parts.items():
        found.update(zip(names, runs[name][0]))
    codes = {name: found[name].code for name in steps}
    ratios = {name: carry.attenuation(found[name], vdd_v, bits) for name in steps}
    expected = {name: convert.expected_code(steps[name], vdd_v, ratios[name], bits) for name in steps}
    for name in steps:
        print(f"input_{name}_mv = {steps[name] * 1e3:.4f}")
        print(f"code_{name} = {codes[name]}")
        print(f"expected_{name} = {expected[name]}")
    carry.straddles(expected)
    print(f"carry_error_lsb = {convert.code_error_lsb(codes, expected)}")

    # THE LOOP ON THE SAMPLED DIFFERENCE
    # the same loop fed with the top-plate difference before the first decision, which leaves out the gain of
    # the sampling front end
    sampled = {name: convert.expected_code(found[name].first_v, vdd_v, ratios[name], bits) for name in steps}
    print(f"carry_error_sampled_lsb = {convert.code_error_lsb(codes, sampled)}")
    outer = [name for name in steps if carry.transition_of(name) in carry.PROBED]
    print(f"first_difference_error_pct = "
          f"{max(convert.error_pct(found[name].first_v, steps[name], 'first difference') for name in outer):.4f}")

    # PLACES OF THE TRANSITIONS
    for code in carry.TRANSITIONS:
        own = [ratios[name] for name in steps if carry.transition_of(name) == code]
        print(f"attenuation_{code} = {sum(own) / len(own):.5f}")
        print(f"shift_{code}_lsb = {carry.shift_lsb(codes, expected, code):.2f}")
        print(f"shift_sampled_{code}_lsb = {carry.shift_lsb(codes, sampled, code):.2f}")
    print(f"attenuation_hand = {hand:.5f}")
    for code in carry.PROBED:
        print(f"attenuation_probe_{code} = {probed[code]:.5f}")

    # SCHEDULE
    print(f"period_ns = {plan.period_ns:.1f}")
    print(f"conversion_hand_ns = {plan.conversion_ns:.2f}")
    every = {**probes, **runs}
    print(f"conversion_max_ns = {max(times[0] for _, times, _ in every.values()):.2f}")
    print(f"done_to_step_min_ns = {min(times[1] for _, times, _ in every.values()):.2f}")
    for name, (_, _, seconds) in every.items():
        print(f"{name}_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, carry.CarryError, convert.ConvertError, logic.LogicError, timing.TimingError,
            sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"carry: {error}", file=sys.stderr)
        sys.exit(1)
