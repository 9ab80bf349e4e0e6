import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rovsar import sim
from rovsar.checks import bench, convert, kickback, logic
from rovsar.views import timing

WORKERS = 2                         # ngspice runs at a time, one thread each


def main():
    setup = bench.environment()
    record, spec, corner, vdd_v = setup.record, setup.spec, setup.corner, setup.vdd_v
    bits = spec.resolution_bits
    lsb = kickback.lsb_v(vdd_v, record, corner.name, bits)
    vdiff = kickback.INPUT_LSB * lsb
    settle = timing.settle_times(record, bits)
    stop = convert.record_stop_ns(record, spec, corner.name, [settle[bit] for bit in range(bits - 2, -1, -1)])
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()
    decks = {
        "conversion": kickback.conversion_deck(setup.header, setup.netlist, bridge, vdd_v, vdiff, stop, bits),
        "fall": kickback.fall_deck(setup.header, setup.netlist, vdd_v, vdiff, kickback.driven_nets(record), bits),
    }

    def run(name):
        start = time.monotonic()
        if name == "conversion":
            values = logic.run_bridge(decks[name], setup.folder / name, library, name)
        else:
            values = sim.run(decks[name], setup.folder / name, name)
        return name, values, time.monotonic() - start

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {name: (values, seconds) for name, values, seconds in pool.map(run, decks)}

    # CONVERSION
    found = kickback.read_conversion(runs["conversion"][0], vdd_v, bits)
    expected = convert.expected_code(vdiff, vdd_v, record["comparator"]["attenuation"][corner.name], bits)
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"code = {found.code}")
    print(f"code_expected = {expected}")
    for k, (side, change, peak) in enumerate(zip(found.falls, found.stay_changes, found.stay_peaks)):
        print(f"falling_side_{k} = {1 if side == 'p' else -1}")
        print(f"stay_change_{k}_lsb = {change / lsb:.5f}")
        print(f"stay_peak_{k}_lsb = {peak / lsb:.4f}")
    for k, (kick_p, kick_n) in enumerate(zip(found.kicks_p, found.kicks_n)):
        print(f"decision_kick_diff_{k}_lsb = {(kick_p - kick_n) / lsb:.5f}")

    # ROW FIGURE AND THE DECISION KICKS
    worst, change = kickback.largest(found.stay_changes, "change of the plate that stays")
    print(f"kickback_lsb = {abs(change) / lsb:.5f}")
    print(f"kickback_decision = {worst}")
    print(f"stay_peak_lsb = {abs(kickback.largest(found.stay_peaks, 'peak of the plate that stays')[1]) / lsb:.4f}")
    print(f"decision_kick_p_lsb = {abs(kickback.largest(found.kicks_p, 'kick of TOPP')[1]) / lsb:.4f}")
    print(f"decision_kick_n_lsb = {abs(kickback.largest(found.kicks_n, 'kick of TOPN')[1]) / lsb:.4f}")
    diffs = [kick_p - kick_n for kick_p, kick_n in zip(found.kicks_p, found.kicks_n)]
    print(f"decision_kick_diff_lsb = {abs(kickback.largest(diffs, 'differential kick')[1]) / lsb:.5f}")

    # HAND COMPARISON
    fall = kickback.read_fall(runs["fall"][0])
    ratios = kickback.hand_ratios(fall)
    print(f"fall_step_lsb = {fall.step_v / lsb:.3f}")
    for name, value in zip(("", "_middle", "_end"), fall.coupling_fall_f):
        print(f"coupling_p{name}_ff = {value * 1e15:.4f}")
    print(f"coupling_n_ff = {fall.coupling_stay_f * 1e15:.4f}")
    print(f"hold_ohm = {fall.hold_ohm:.1f}")
    print(f"stay_drivers_ohm = {fall.stay_drivers_ohm:.1f}")
    print(f"cs_low_mv = {fall.cs_low_v * 1e3:.3f}")
    print(f"cs_charge_fc = {fall.cs_charge_c * 1e15:.5f}")
    print(f"cs_charge_hand_fc = {fall.cs_charge_hand_c * 1e15:.5f}")
    print(f"cs_charge_ratio = {ratios['cs_charge_ratio']:.4f}")
    print(f"cs_slope_v_per_ns = {fall.cs_slope_v_s * 1e-9:.4f}")
    print(f"fall_peak_lsb = {abs(fall.stay_peak_v) / lsb:.5f}")
    print(f"fall_peak_hand_lsb = {fall.stay_peak_hand_v / lsb:.5f}")
    print(f"kickback_hand_ratio = {ratios['kickback_hand_ratio']:.4f}")
    print(f"fall_after_lsb = {fall.stay_after_v / lsb:.6f}")
    print(f"conversion_seconds = {runs['conversion'][1]:.1f}")
    print(f"fall_seconds = {runs['fall'][1]:.1f}")

    kickback.hold_hand_ratios(ratios)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, kickback.KickbackError, convert.ConvertError, logic.LogicError, timing.TimingError,
            sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        sys.exit(1)
