import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rovsar import kit, sim
from rovsar.checks import bench, convert, logic
from rovsar.sizing.comparator import model_vector
from rovsar.views import timing

WORKERS = 2                         # ngspice runs at a time, one thread each


def main():
    setup = bench.environment()
    folder, header, netlist, vdd_v = setup.folder, setup.header, setup.netlist, setup.vdd_v
    corner, spec, record = setup.corner, setup.spec, setup.record
    bits = spec.resolution_bits
    settle = timing.settle_times(record, bits)
    stop = convert.record_stop_ns(record, spec, corner.name, [settle[bit] for bit in range(bits - 2, -1, -1)])
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()

    def run(item):
        name, vdiff = item
        start = time.monotonic()
        text = convert.deck(header, netlist, bridge, vdd_v, vdiff, stop, bits)
        figures = logic.run_bridge(text, folder / name, library, "convert")
        levels = sim.require(figures, [f"dout{bit}" for bit in range(bits - 1, -1, -1)], name)
        first_p, first_n, second_p, second_n = sim.require(
            figures, ["first_p", "first_n", "second_p", "second_n"], name)
        code = convert.code_from_bits(levels, vdd_v, bits)
        first, second = first_p - first_n, second_p - second_n
        ratio = convert.measured_attenuation(first, second, code >> (bits - 1), vdd_v)
        return name, {"vdiff": vdiff, "code": code, "first": first, "attenuation": ratio,
                      "seconds": time.monotonic() - start}

    kind = record["comparator"]["pair"]["kind"]
    gate = sim.run(convert.gate_deck(header, netlist, vdd_v, model_vector(1, "MINA", "cgg", kind)),
                   folder / "gate", "gate")
    gate_ff = sim.require(gate, ["gate_ff"], "gate run")[0]
    hand = convert.hand_attenuation(record, spec, kit.cmim_facts(), corner, gate_ff)

    # the ends and one input on each carry, then both sides of each carry at the attenuation found there
    with ThreadPoolExecutor(WORKERS) as pool:
        inputs = convert.end_inputs(vdd_v, hand, bits) | convert.probe_inputs(vdd_v, hand, bits)
        runs = dict(pool.map(run, inputs.items()))
        found = {code: runs[f"at_{code}"]["attenuation"] for code in convert.TRANSITIONS}
        runs.update(pool.map(run, convert.straddle_inputs(vdd_v, found, bits).items()))

    # CODES
    expected = {name: convert.expected_code(row["vdiff"], vdd_v, row["attenuation"], bits)
                for name, row in runs.items()}
    for name, row in runs.items():
        print(f"code_{name} = {row['code']}")
        print(f"expected_{name} = {expected[name]}")
    print(f"code_error_max_lsb = {convert.code_error_lsb({n: r['code'] for n, r in runs.items()}, expected)}")

    # HAND CHECKS
    ends = [name for name in runs if name.startswith("end_")]
    first_error = max(convert.error_pct(runs[name]["first"], runs[name]["vdiff"], "first difference")
                      for name in ends)
    middle = runs["at_512"]["attenuation"]
    print(f"first_difference_error_pct = {first_error:.3f}")
    print(f"gate_reset_ff = {gate_ff:.2f}")
    print(f"attenuation_mid = {middle:.5f}")
    print(f"attenuation_hand = {hand:.5f}")
    print(f"attenuation_error_pct = {convert.error_pct(middle, hand, 'attenuation'):.3f}")
    print(f"conversion_seconds_max = {max(row['seconds'] for row in runs.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, convert.ConvertError, logic.LogicError, timing.TimingError, sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
