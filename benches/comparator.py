import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rovsar import sim
from rovsar.checks import bench, convert, logic
from rovsar.checks import comparator as checks
from rovsar.checks import comparator_bench as cmp
from rovsar.views import timing

WORKERS = 2                         # ngspice runs at a time, one thread each


def main():
    setup = bench.environment()
    corner, spec, record, vdd_v = setup.corner, setup.spec, setup.record, setup.vdd_v
    bits = spec.resolution_bits
    settle = timing.settle_times(record, bits)
    modes, quarter = cmp.decisions(record, spec, corner)
    charge_predicted, delay_predicted = cmp.predictions(record, corner.name)
    evaluate_ns = cmp.offset_evaluate_ns(delay_predicted)
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()

    def conversion():
        start = time.monotonic()
        text = cmp.deck(setup.header, setup.netlist, bridge, vdd_v, modes, quarter,
                        convert.record_stop_ns(record, spec, corner.name,
                                               [settle[bit] for bit in range(bits - 2, -1, -1)]),
                        bits)
        values = logic.run_bridge(text, setup.folder / "conversion", library, "conversion")
        return values, time.monotonic() - start

    def offset(name, mode):
        start = time.monotonic()

        def above(vin_v, step):
            deck = cmp.offset_deck(setup.header, setup.netlist, vdd_v, mode, vin_v, evaluate_ns)
            return checks.decide(corner, deck, setup.folder / name / step, "decide")[0]

        return cmp.trip_point_mv(corner, above), time.monotonic() - start

    with ThreadPoolExecutor(WORKERS) as pool:
        converting = pool.submit(conversion)
        first = pool.submit(offset, "offset_first", modes[0])
        last = pool.submit(offset, "offset_last", modes[-1])
        (values, seconds), (first_mv, first_s), (last_mv, last_s) = converting.result(), first.result(), last.result()

    # CONVERSION
    rows = cmp.read_decisions(values, bits, vdd_v, "conversion")
    charge = cmp.charge_fc(values, "conversion")
    delay, worst = cmp.worst_delay(rows)
    for index, row in enumerate(rows):
        print(f"delay_{index}_ns = {row['delay_ns']:.4f}")
    print(f"delay_worst_ns = {delay:.4f}")
    print(f"delay_worst_decision = {worst}")
    print(f"delay_worst_common_mode_v = {modes[worst]:.4f}")
    print(f"decisions_high = {sum(row['high'] for row in rows)}")
    print(f"charge_per_conversion_fc = {charge:.2f}")

    # AGAINST THE SIZING
    print(f"charge_sizing_fc = {charge_predicted:.2f}")
    print(f"charge_error_pct = {cmp.error_pct(charge, charge_predicted, 'charge'):.2f}")
    print(f"delay_sizing_ns = {delay_predicted:.4f}")
    print(f"delay_error_pct = {cmp.error_pct(delay, delay_predicted, 'delay'):.2f}")

    # OFFSET OF THE NOMINAL CELL
    print(f"offset_first_mv = {first_mv:.4f}")
    print(f"offset_last_mv = {last_mv:.4f}")
    print(f"offset_first_common_mode_v = {modes[0]:.4f}")
    print(f"offset_last_common_mode_v = {modes[-1]:.4f}")
    print(f"conversion_seconds = {seconds:.1f}")
    print(f"offset_seconds_max = {max(first_s, last_s):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, cmp.ComparatorBenchError, checks.CheckError, convert.ConvertError, logic.LogicError,
            timing.TimingError, sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
