import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402

CODE = 8
LOW, HIGH = 1.62, 1.98
LEAD_NS = 20       # settled clock ahead of the ramp
RAMP_NS = 1000
HOLD_NS = 150      # clk came back within 0.2% 100 ns after each ramp at typical
# twice the settled runs' step, because the figures are ratios within one run
STEP_PS = 80
SAVE = bench.SAVE + ("vdd",)


def main():
    """Ramp bench: table tap and code 8, settled at 1.62 V, then vdd ramping to 1.98 V in
    1 us, held, back to 1.62 V in 1 us and held, in the same transient.

    Prints ramp_pct, the magnitude of the largest deviation of any clk period from the
    settled period before the ramp, in percent. Periods run rise to rise through half of
    the instantaneous vdd, since clk swings to vdd. nap_ctrl stands as its idle state
    after ready, because from then on only its clock gate switches, and the
    co-simulator's bridges would hold output levels that do not follow vdd.
    """
    corner, tap, trimmer = bench.open_bench("ramp", code=CODE, save=SAVE)
    trimmer.supply = LOW
    trimmer.step_ps = STEP_PS
    trimmer.tail_ns = LEAD_NS + 2 * (RAMP_NS + HOLD_NS) + 1
    settled_hz = trimmer.run(CODE)
    settled_rail = trimmer.states[(LOW, trimmer.temperature, (CODE, 0))].rail
    print(f"# settled at {LOW} V: {settled_hz / 1e6:.4f} MHz, rail {settled_rail:.5f} V")

    # ramp up, hold, ramp down, hold
    start = float(trimmer.session.vector("time")[-1]) * 1e9 + LEAD_NS
    points = [(start, LOW), (start + RAMP_NS, HIGH), (start + RAMP_NS + HOLD_NS, HIGH),
              (start + 2 * RAMP_NS + HOLD_NS, LOW)]
    waves = bench.move_supply(trimmer, points, start + 2 * (RAMP_NS + HOLD_NS))
    response = bench.supply_response(waves, settled_hz, settled_rail, start * 1e-9)
    table = corner.workdir / "ramp.csv"
    table.unlink(missing_ok=True)
    bench.write_response(table, response, start * 1e-9, "ramp")

    print(f"# worst period {response['worst_pct']:+.4f}%, ending "
          f"{response['worst_at'] * 1e9 - start:.1f} ns after the ramp started")
    print(f"# rail's largest excursion {response['rail_mv']:+.3f} mV (period mean from the settled rail), "
          f"{response['rail_at'] * 1e9 - start:.1f} ns after the ramp started")
    print(f"# {trimmer.simulated_ns:.0f} ns simulated")
    bench.cpu_note()
    bench.figure("ramp_pct", abs(response["worst_pct"]))


if __name__ == "__main__":
    main()
