import os
import sys
import time

from rovsar import kit, sim
from rovsar.checks import bench, linearity
from rovsar.spec import SpecError


def main():
    start = time.monotonic()
    setup = bench.environment()
    printed = linearity.measure(setup, os.environ.get("SIGNOFF_SEED"))
    for line in linearity.lines(printed):
        print(line)
    print(f"sample_seconds = {time.monotonic() - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, linearity.LinearityError, sim.SimError, kit.KitError, SpecError, OSError,
            ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
