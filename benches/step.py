import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402

CODE = 8
STEP_V = 0.1
EDGE_NS = 10
HELD_NS = 400      # from the first step to the return step
LEAD_NS = 20       # settled clock ahead of the step
# The worst period of every case ended within 50 ns of a step, and from 120 ns after the
# return step none was over 0.49%, at each corner of the clean-clone run of a45a2e2.
RUN_ON_NS = 120    # after the return step
# twice the settled runs' step, because the figures are ratios within one run
STEP_PS = 80
# numbered from 0 by the row's case parameter
CASES = (("up from 1.62 V", 1.62, STEP_V), ("down from 1.98 V", 1.98, -STEP_V),
         ("up from 1.8 V", 1.8, STEP_V), ("down from 1.8 V", 1.8, -STEP_V))
SAVE = bench.SAVE + ("vdd",)


def main():
    """Step bench: table tap and code 8, vdd stepping by 100 mV in 10 ns and back 400 ns
    later, from the settled state of one case of CASES, which SIGNOFF_CASE numbers from 0.

    Prints step_pct, the magnitude of the largest deviation of any clk period from the
    case's settled period, in percent. Periods run rise to rise through half of the
    instantaneous vdd. The case runs on for 120 ns after the return step and fails unless
    its last ten periods lie within 1%, which a 2% row would not catch by itself. nap_ctrl stands as its idle state after
    ready, because from then on only its clock gate switches, and the co-simulator's
    bridges would hold output levels that do not follow vdd. Each case is a run of its
    own, so that the four share CI's cores.
    """
    number = float(os.environ.get("SIGNOFF_CASE", "nan"))
    if number != number or number != int(number) or not 0 <= number < len(CASES):
        raise bench.BenchError(f"SIGNOFF_CASE must number one of the {len(CASES)} cases from 0; "
                               "the row runs this bench at each")
    case, supply, step = CASES[int(number)]
    corner, tap, trimmer = bench.open_bench("step", code=CODE, save=SAVE)
    trimmer.step_ps = STEP_PS

    # the table holds 1.8 V only at typical, and a start between 1.62 and 1.98 V is far nearer than a guess
    if trimmer.table.between_supplies(corner.name, tap, supply, trimmer.temperature, 1.62, 1.98, corner.seed):
        print(f"# starting at {supply} V from the table's states at 1.62 and 1.98 V")
    trimmer.tail_ns = LEAD_NS + HELD_NS + EDGE_NS + RUN_ON_NS + 1
    trimmer.supply = supply
    settled_hz = trimmer.run(CODE)
    settled_rail = trimmer.states[(supply, trimmer.temperature, (CODE, 0))].rail

    # step, hold, step back, run on
    start = float(trimmer.session.vector("time")[-1]) * 1e9 + LEAD_NS
    back = start + HELD_NS
    points = [(start, supply), (start + EDGE_NS, supply + step), (back, supply + step),
              (back + EDGE_NS, supply)]
    waves = bench.move_supply(trimmer, points, back + EDGE_NS + RUN_ON_NS)
    response = bench.supply_response(waves, settled_hz, settled_rail, start * 1e-9, must_recover=True)
    table = corner.workdir / "step.csv"
    table.unlink(missing_ok=True)
    bench.write_response(table, response, start * 1e-9, case)

    print(f"# {case}: {abs(response['worst_pct']):.4f}% ({response['worst_pct']:+.4f}% ending "
          f"{response['worst_at'] * 1e9 - start:.1f} ns after the step), settled "
          f"{settled_hz / 1e6:.4f} MHz, rail {response['rail_mv']:+.3f} mV "
          f"{response['rail_at'] * 1e9 - start:.1f} ns after the step", flush=True)
    print(f"# {trimmer.simulated_ns:.0f} ns simulated")
    bench.cpu_note()
    bench.figure("step_pct", abs(response["worst_pct"]))


if __name__ == "__main__":
    main()
