import sys
import time

from rovsar import sim
from rovsar.checks import bench, leakage


def _log(folder):
    return (folder / "leakage.console").read_text(errors="replace") + (folder / "leakage.log").read_text(errors="replace")


def main():
    setup = bench.environment()
    start = time.monotonic()
    bits = setup.spec.resolution_bits
    folder = setup.folder / "op"
    printed = sim.run(leakage.deck(setup.header, setup.netlist, setup.vdd_v, bits), folder, "leakage")
    if leakage.fell_back(_log(folder)):
        # the direct solution failed from ngspice's own start; a shunted run gives it another
        first = sim.run_values(leakage.deck(setup.header, setup.netlist, setup.vdd_v, bits, shunt=True),
                               setup.folder / "start", "leakage")
        folder = setup.folder / "restart"
        printed = sim.run(leakage.deck(setup.header, setup.netlist, setup.vdd_v, bits, first), folder, "leakage")
    leakage.direct_op(_log(folder), str(folder))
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
