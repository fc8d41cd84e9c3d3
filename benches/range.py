import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402


def main():
    """Code range bench: the table's tap and codes 0, 1 and 15 from the settled state.

    Prints step0_pct, the first code step, and range_ratio, f(0)/f(15).
    """
    corner, tap, trimmer = bench.open_bench("range", code=0)
    trimmer.settle()
    found = {code: trimmer.run(code) for code in (0, 1, 15)}

    bench.figure("f_code0_mhz", found[0] / 1e6)
    bench.figure("f_code15_mhz", found[15] / 1e6)
    bench.figure("step0_pct", 100 * (found[0] / found[1] - 1))
    bench.figure("range_ratio", found[0] / found[15])


if __name__ == "__main__":
    main()
