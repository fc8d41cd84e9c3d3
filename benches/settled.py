import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.drift import TEMPS as DRIFT_TEMPS  # noqa: E402
from benches.supply import CODE as SUPPLY_CODE, SUPPLIES  # noqa: E402
from napring import bench, search  # noqa: E402

ROOM = 27
SUPPLY_TEMPS = (-40, 27, 85)   # the supply row's temperatures
CODES = range(16)

# a settle test tighter than the benches' own, so that a table start is settled after its lead
STILL_SCALE = 0.3
KEPT_LEAD_NS = 60             # from the neighbouring code, whose state differs by tens of microvolts
NEW_CONDITION_LEAD_NS = 200   # from an estimate at another supply or temperature


def points(corner, trimmed):
    """(supply, temperature, codes) that the settled benches start from at this corner.

    trimmed is the code of the setting that the drift bench keeps at 27 C.
    """
    if corner.seed:
        return [(corner.vdd, corner.temp, (0, 15))]
    near = tuple(code for code in (trimmed - 1, trimmed, trimmed + 1) if code in CODES)
    found = [(corner.vdd, temp, tuple(CODES)) for temp in dict.fromkeys((ROOM, corner.temp))]
    for temp in DRIFT_TEMPS:
        if temp in (ROOM, corner.temp):
            continue
        codes = near + ((SUPPLY_CODE,) if temp in SUPPLY_TEMPS and SUPPLY_CODE not in near else ())
        found.append((corner.vdd, temp, codes))
    for supply in SUPPLIES:
        if supply != corner.vdd:
            found += [(supply, temp, (SUPPLY_CODE,)) for temp in SUPPLY_TEMPS]
    return found


def seed_condition(trimmer, supply, temp):
    """Starts a new supply and temperature from those already run.

    The state is linear in temperature between the two nearest temperatures at this
    supply. At a new supply each node moves as its guess does (the pass gate with the
    supply).
    """
    if any(known[:2] == (supply, temp) for known in trimmer.states):
        return False
    if trimmer.table.group(trimmer.corner.name, trimmer.tap, supply, temp, trimmer.corner.seed):
        return False
    if not trimmer.states:
        return False
    same = sorted({known[1]: known for known in trimmer.states if known[0] == supply}.values(),
                  key=lambda known: abs(known[1] - temp))
    if len(same) >= 2:
        first, second = (trimmer.states[known] for known in same[:2])
        weight = (temp - same[0][1]) / (same[1][1] - same[0][1])
        state = bench.State(tuple(a + weight * (b - a) for a, b in zip(first.volts, second.volts)), first.f_hz)
        trimmer.states[(supply, temp, same[0][2])] = state
        return True
    nearest = min(trimmer.states, key=lambda known: (abs(known[0] - supply) * 100 + abs(known[1] - temp)))
    state = trimmer.states[nearest]
    shift = bench.guessed_state(trimmer.tap, supply).minus(bench.guessed_state(trimmer.tap, nearest[0]))
    trimmer.states[(supply, temp, nearest[2])] = state.moved(shift)
    return True


def kept_code(trimmer, room):
    """The code of the setting that the search keeps at 27 C, from the room sweep at fine 0.

    The fine settings that the search asks for are run here but not written, because the
    table holds fine 0 alone.
    """
    def frequency(code, fine):
        return room[code] if fine == 0 else trimmer.run(code, fine)

    found = search.search_setting(frequency, bench.TARGET_HZ, codes=len(CODES), span=bench.FINE_SPAN)
    print(f"# kept {bench.name_of(*found.setting)} at {ROOM} C", flush=True)
    return found.code


def main():
    """Settled states for trim/settled.csv, written to settled.csv in the run folder.

    Runs every supply, temperature and code that the trim, drift, supply, model and
    mismatch benches start from at this corner (codes 0 and 15 alone for a mismatch
    sample), each until its window passes a rail check tighter than the benches' own. The
    committed table, where it has a point, is only the start. `make settled` gathers
    the files with trim/make_settled.py.
    """
    # the circuit as the runs start, so that an edit during them cannot be stamped
    stamp = bench.circuit_stamp()
    corner, tap, trimmer = bench.open_bench("settled")
    trimmer.still_scale = STILL_SCALE

    rows = []

    def run(supply, temp, code):
        trimmer.supply, trimmer.temp = supply, temp
        estimated = seed_condition(trimmer, supply, temp)
        trimmer.kept_lead_ns = NEW_CONDITION_LEAD_NS if estimated else KEPT_LEAD_NS
        freq = trimmer.run(code)
        state = trimmer.states[(supply, temp, (code, 0))]
        rows.append({"corner": corner.name, "tap": tap, "vdd": f"{supply:g}", "temp": f"{temp:g}",
                     "seed": corner.seed, "code": code, "f_mhz": f"{freq / 1e6:.4f}",
                     **{name: f"{volt:.6f}" for name, volt in zip(bench.STATE_NAMES, state.volts)}})
        print(f"# {supply:g} V, {temp:g} C, code {code}: {freq / 1e6:.4f} MHz, rail {state.rail:.6f} V, "
              f"pass gate {state.pg:.6f} V", flush=True)
        return freq

    # the room sweep first, for the drift bench's kept setting
    trimmed = 8
    if not corner.seed:
        room = {code: run(corner.vdd, ROOM, code) for code in CODES}
        trimmed = kept_code(trimmer, room)
    for supply, temp, codes in points(corner, trimmed):
        for code in codes:
            if not any(row["vdd"] == f"{supply:g}" and row["temp"] == f"{temp:g}" and row["code"] == code
                       for row in rows):
                run(supply, temp, code)

    with open(corner.workdir / "settled.csv", "w", newline="") as handle:
        handle.write(f"{bench.STAMP_LINE}{stamp}\n")
        writer = csv.DictWriter(handle, fieldnames=bench.SETTLED_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    bench.cpu_note()
    bench.figure("points", len(rows))


if __name__ == "__main__":
    main()
