import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402

STOP_NS = 200


def main():
    """CPU time of one settled 200 ns transient of the whole circuit.

    Prints cpu_s_per_us, process CPU seconds per simulated microsecond.
    """
    corner, tap, trimmer = bench.open_bench("cpu")
    trimmer.settle()
    start = time.process_time()
    freq = trimmer.run(8, stop_ns=STOP_NS)
    spent = time.process_time() - start

    print(f"# code 8: {freq / 1e6:.3f} MHz")
    bench.figure("cpu_s_per_us", spent / (STOP_NS * 1e-3))


if __name__ == "__main__":
    main()
