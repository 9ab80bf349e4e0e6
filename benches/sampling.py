import sys

from rovsar import sim
from rovsar.checks import bench, sampling


def main():
    figures = sampling.run(bench.environment())
    for name in ("sfdr_db", "thd_db", "sfdr_unquantised_db"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"spur_bin = {figures['spur_bin']}")
    print(f"gate_at_read_max_v = {figures['gate_at_read_max_v']:.6f}")
    print(f"gate_off_v = {figures['gate_off_v']:.4f}")
    for index, seconds in enumerate(figures["transient_seconds"]):
        print(f"transient_{index}_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, sampling.SamplingError, sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        sys.exit(1)
