import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rovsar import sim
from rovsar.checks import bench, convert, logic, startup
from rovsar.views import timing

WORKERS = 2                         # ngspice runs at a time, one thread each


def main():
    setup = bench.environment()
    corner, spec, record, vdd_v = setup.corner, setup.spec, setup.record, setup.vdd_v
    bits = spec.resolution_bits
    delays = {name: value for name, (value, _) in timing.logic_timing(record, spec).items()}
    decision = startup.decision_ns(record, corner.name)
    plan = startup.schedule(delays, decision, bits, startup.powerdown_wait_ns(record))
    ratio = startup.attenuation(record, corner.name)
    before, after = startup.input_v(vdd_v, ratio, -startup.INPUT_SHARE), startup.input_v(vdd_v, ratio)
    bridge, library = Path(bench.BRIDGE).resolve(), Path(bench.LIBRARY).resolve()
    decks = {
        "main": startup.main_deck(setup.header, setup.netlist, bridge, vdd_v, before, after, plan, bits),
        "settled": startup.settled_deck(setup.header, setup.netlist, bridge, vdd_v, after, plan, bits),
    }

    def run(name):
        start = time.monotonic()
        values = logic.run_bridge(decks[name], setup.folder / name, library, name)
        return name, values, time.monotonic() - start

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {name: (values, seconds) for name, values, seconds in pool.map(run, decks)}

    # MAIN RUN
    main_values, main_seconds = runs["main"]
    done_first, sleep_at, wake_at, done_wake, boost_p, boost_n, rail = startup.figures(
        main_values, ["done_first", "sleep_at", "wake_at", "done_wake", "boost_p_v", "boost_n_v", "rail_v"], "main")
    startup.in_order([("the rising DONE before the sleep", done_first), ("the falling EN", sleep_at),
                      ("the rising EN of the wake", wake_at), ("the rising DONE after the wake", done_wake)], "main")
    full_p, full_n = startup.figures(main_values, ["boost_p_sleep_v", "boost_n_sleep_v"], "main")
    code_before = startup.read_code(main_values, "first", vdd_v, bits, "main")
    code_wake = startup.read_code(main_values, "wake", vdd_v, bits, "main")

    # SETTLED RUN
    settled_values, settled_seconds = runs["settled"]
    done_once, again_at, done_again = startup.figures(settled_values, ["done_first", "again_at", "done_again"],
                                                      "settled")
    startup.in_order([("the first rising DONE", done_once), ("the second rising CLK", again_at),
                      ("the second rising DONE", done_again)], "settled")
    code_once = startup.read_code(settled_values, "first", vdd_v, bits, "settled")
    settled = startup.read_code(settled_values, "again", vdd_v, bits, "settled")

    # FIGURES
    enable_to_done_us = (done_wake - wake_at) * 1e6
    hand_ns = startup.hand_ns(delays, startup.decision_delays_ns(record, corner.name), bits)
    print(f"powerdown_wait_ns = {plan.wake_ns - plan.sleep_ns:.1f}")
    print(f"boost_p_at_sleep_v = {full_p:.4f}")
    print(f"boost_n_at_sleep_v = {full_n:.4f}")
    print(f"boost_p_at_wake_v = {boost_p:.4g}")
    print(f"boost_n_at_wake_v = {boost_n:.4g}")
    print(f"rail_at_wake_v = {rail:.4g}")
    print(f"code_before_sleep = {code_before}")
    print(f"code_after_wake = {code_wake}")
    print(f"code_settled_first = {code_once}")
    print(f"code_settled = {settled}")
    print(f"enable_to_done_us = {enable_to_done_us:.5f}")
    code_us = startup.enable_to_code_us(wake_at, done_wake, code_wake, settled)
    if code_us is not None:
        print(f"enable_to_code_us = {code_us:.5f}")
    print(f"startup_hand_us = {hand_ns / 1e3:.5f}")
    print(f"startup_hand_error_pct = {startup.error_pct(enable_to_done_us * 1e3, hand_ns):.3f}")
    print(f"main_run_seconds = {main_seconds:.1f}")
    print(f"settled_run_seconds = {settled_seconds:.1f}")

    # VERDICT
    if startup.code_valid(code_before, settled):
        raise startup.StartupError(f"the code before the sleep, {code_before}, lies within "
                                   f"{startup.CODE_WINDOW_LSB} LSB of the settled code {settled}, so a stale "
                                   "sample cannot be told from a valid one")
    startup.fullest({"Cb of xswp": boost_p, "Cb of xswn": boost_n, "the switched rail": rail}, vdd_v)
    if code_us is None:
        print(f"startup: the code after the wake, {code_wake}, lies {abs(code_wake - settled)} LSB from the "
              f"settled code {settled}, so no enable_to_code_us", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, startup.StartupError, convert.ConvertError, logic.LogicError, timing.TimingError,
            sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
