import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402

CODE = 8
SUPPLIES = (1.62, 1.98)


def frequencies(trimmer):
    """Settled frequency at each supply, code 8."""
    found = {}
    for supply in SUPPLIES:
        trimmer.supply = supply
        found[supply] = trimmer.run(CODE)
        print(f"# {supply} V: {found[supply] / 1e6:.4f} MHz", flush=True)
    return found


def shift_pct(found):
    return 100 * abs(found[SUPPLIES[1]] / found[SUPPLIES[0]] - 1)


def main():
    """Supply bench: table tap and code 8, frequency at 1.62 and 1.98 V.

    Prints shift_pct, |f(1.98 V)/f(1.62 V) - 1|, at the row's temperature.
    """
    corner, tap, trimmer = bench.open_bench("supply", code=CODE)
    found = frequencies(trimmer)

    bench.cpu_note()
    bench.figure("shift_pct", shift_pct(found))


if __name__ == "__main__":
    main()
