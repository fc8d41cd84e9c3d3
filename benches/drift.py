import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402

TEMPS = (-40, -15, 10, 35, 60, 85)


def main():
    """Drift bench: code and fine search at 27 C, then the kept setting over temperature.

    Prints drift_pct, the largest |f(T)/f(27 C) - 1| over the temperatures below, and
    total_pct, the largest |f(T)/200 MHz - 1| over them and 27 C.
    """
    corner, tap, trimmer = bench.open_bench("drift")

    # trim at 27 C
    trimmer.temp = 27
    found = trimmer.search()
    reference = trimmer.results[found.setting][0]
    print(f"# kept {bench.name_of(*found.setting)}: {reference / 1e6:.3f} MHz at 27 C "
          f"after {len(found.probed)} runs")

    # sweep
    worst = 0.0
    total = abs(reference / bench.TARGET_HZ - 1)
    for temp in TEMPS:
        trimmer.temp = temp
        freq = trimmer.run(*found.setting)
        shift = 100 * (freq / reference - 1)
        print(f"# {temp} C: {freq / 1e6:.3f} MHz, {shift:+.3f}%")
        worst = max(worst, abs(shift))
        total = max(total, abs(freq / bench.TARGET_HZ - 1))

    bench.cpu_note()
    bench.figure("code", found.code)
    bench.figure("fine", found.fine)
    bench.figure("drift_pct", worst)
    bench.figure("total_pct", 100 * total)


if __name__ == "__main__":
    main()
