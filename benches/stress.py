import sys
import time
from pathlib import Path

from rovsar.checks import bench, logic, stress
from rovsar.views import timing


def main():
    setup = bench.environment()
    record, spec, corner, vdd_v = setup.record, setup.spec, setup.corner, setup.vdd_v
    bits = spec.resolution_bits
    settle = timing.settle_times(record, bits)
    plan = stress.schedule(stress.conversion_ns(record, spec, corner.name, settle, wake=True),
                           stress.conversion_ns(record, spec, corner.name, settle, wake=False),
                           stress.sleep_ns(record))
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()
    macro = bench.macro_lines(bits, vdd_v, with_logic=True)
    held = stress.held_devices(Path(setup.netlist).read_text(), macro[0])

    start = time.monotonic()
    text, _ = stress.deck(setup.header, setup.netlist, bridge, macro, held, plan, vdd_v)
    figures = logic.run_bridge(text, setup.folder / "stress", library, "stress")
    found = stress.result(figures, held, plan, vdd_v, f"{setup.folder}/stress")
    seconds = time.monotonic() - start

    # ROW FIGURE AND THE WORST DEVICE
    worst = found["worst"]
    print(f"bootstrap_vmax_v = {found['vmax_v']:.4f}")
    print(f"worst device {worst['name']}, v{worst['pair']} {worst['vmax']:.4f} V")
    for label, *_ in stress.PAIRS:
        print(f"v{label}_{worst['name']} = {worst[f'v{label}']:.4f}")

    # SWITCH GATE TO BULK
    print(f"switch_gate_bulk_v = {found['gate_bulk_v']:.4f}")
    print(stress.GATE_BULK_REASON)

    # HAND COMPARISON
    hand, line = stress.gate_hand_v(record, corner.name, vdd_v, vdd_v)
    peaks = {name: row["gate_peak_v"] for name, row in found["switches"].items()}
    print(f"gate_peak_error_pct = {stress.worst_error_pct(peaks, hand):.3f}")
    for name, peak in peaks.items():
        print(f"gate_peak_{name}_v = {peak:.4f}")
    print(f"gate_hand_v = {hand:.4f}")
    print(f"gate_line_v = {line:.4f}")

    # SEQUENCE
    print(f"top_at_first_track_v = {max(abs(row['top_at_track_v']) for row in found['switches'].values()):.4f}")
    print(f"rail_at_wake_v = {found['rail_at_wake_v']:.4f}")
    print(f"cb_at_wake_v = {found['cb_at_wake_v']:.4f}")
    print(f"stress_seconds = {seconds:.1f}")

    # EVERY DEVICE
    for row in sorted(found["devices"], key=lambda row: (-row["vmax"], row["name"])):
        print(f"vmax_{row['name']} = {row['vmax']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, stress.StressError, logic.LogicError, timing.TimingError, OSError, KeyError,
            ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
