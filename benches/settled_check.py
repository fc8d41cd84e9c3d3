import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import supply  # noqa: E402
from napring import bench  # noqa: E402

# table offset of a start that rings
RAIL_OFFSET = 0.015
OTHER_OFFSET = -0.030    # V, pass gate, Miller node and every further state node
FREQUENCY_RATIO = 1.03
AGREE_PCT = 0.01


def main():
    """Settled-start check: the supply bench from the table and from the table offset.

    Prints both starts' frequencies at 1.62 and 1.98 V and their shift_pct, with the
    difference of each in percent (in points for shift_pct), and fails when any differs
    by more than 0.01%.
    """
    corner, tap, trimmer = bench.open_bench("settled_check", code=supply.CODE)
    table = trimmer.table
    for volts in supply.SUPPLIES:
        if not table.group(corner.name, tap, volts, corner.temp, corner.seed):
            raise bench.BenchError(f"the settled-state table has no state at {volts} V and {corner.temp:g} C, "
                                   "so there is no table start to check")
    offset = tuple(RAIL_OFFSET if name == "rail" else OTHER_OFFSET for name in bench.STATE_NAMES)
    starts = {"table": table, "offset": table.moved(offset, FREQUENCY_RATIO)}

    found = {}
    for start, start_table in starts.items():
        print(f"# from the {start} start", flush=True)
        trimmer = bench.Trimmer(trimmer.session, corner.workdir / "settled_check.sp", corner, tap,
                                start_table, code=supply.CODE)
        found[start] = supply.frequencies(trimmer)

    bench.cpu_note()
    worst = 0.0
    for volts in supply.SUPPLIES:
        name = f"f_{1000 * volts:.0f}mv"
        table_hz, offset_hz = found["table"][volts], found["offset"][volts]
        difference = 100 * (offset_hz / table_hz - 1)
        bench.figure(f"{name}_table_mhz", table_hz / 1e6)
        bench.figure(f"{name}_offset_mhz", offset_hz / 1e6)
        bench.figure(f"{name}_diff_pct", difference)
        worst = max(worst, abs(difference))
    shifts = {start: supply.shift_pct(found[start]) for start in starts}
    bench.figure("shift_table_pct", shifts["table"])
    bench.figure("shift_offset_pct", shifts["offset"])
    bench.figure("shift_diff_pct", shifts["offset"] - shifts["table"])
    worst = max(worst, abs(shifts["offset"] - shifts["table"]))
    if worst > AGREE_PCT:
        sys.exit(f"settled_check: the offset start differs by {worst:.4f}%, more than {AGREE_PCT}%")


if __name__ == "__main__":
    main()
