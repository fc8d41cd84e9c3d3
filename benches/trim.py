import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402


def main():
    """Trim bench: the table's tap, then the code and fine search at the corner.

    Prints error_pct and duty_pct at the kept setting, measured at clk, and step_pct,
    the larger |f/f(kept) - 1| of its faster and slower neighbouring settings.
    """
    corner, tap, trimmer = bench.open_bench("trim")
    found = trimmer.search()
    freq, duty = trimmer.results[found.setting]
    print(f"# kept {bench.name_of(*found.setting)} after {len(found.probed)} runs", flush=True)

    # neighbouring settings
    steps = {}
    for side, (setting, hz) in trimmer.neighbours(found).items():
        steps[side] = 100 * abs(hz / freq - 1)
        print(f"# {side} neighbour {bench.name_of(*setting)}: {hz / 1e6:.3f} MHz, {steps[side]:.3f}% away")

    for setting in trimmer.results:
        hz, setting_duty = trimmer.results[setting]
        print(f"# {bench.name_of(*setting)}: {hz / 1e6:.3f} MHz, duty {setting_duty:.2f}%")
    bench.cpu_note()
    bench.figure("tap", tap)
    bench.figure("code", found.code)
    bench.figure("fine", found.fine)
    bench.figure("f_mhz", freq / 1e6)
    bench.figure("error_pct", 100 * abs(freq / bench.TARGET_HZ - 1))
    bench.figure("duty_pct", duty)
    bench.figure("step_pct", max(steps.values()))
    bench.figure("runs", len(trimmer.results))


if __name__ == "__main__":
    main()
