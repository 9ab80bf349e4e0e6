import sys
import time

from rovsar import sim
from rovsar.checks import bench, leakage


def main():
    setup = bench.environment()
    start = time.monotonic()
    folder = setup.folder / "op"
    text = leakage.deck(setup.header, setup.netlist, setup.vdd_v, setup.spec.resolution_bits)
    printed = sim.run(text, folder, "leakage")
    leakage.direct_op((folder / "leakage.console").read_text(errors="replace")
                      + (folder / "leakage.log").read_text(errors="replace"), str(folder))
    figures = leakage.figures(printed, str(folder))

    for name in ("powerdown_current_na", "vdda_na", "vref_na"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"pd_rail_v = {figures['pd_rail_v']:.6g}")
    print(f"op_seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, leakage.LeakageError, sim.SimError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
