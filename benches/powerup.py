import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402
from napring.session import Session  # noqa: E402

RAMP_NS = 1000
POR_NS = 1200
STOP_NS = 2200
SAVE = ("clk", "en", "por_n", "ready", "xr.reg_en", "xr.rail")


def main():
    """Power-up bench: vdd ramps with en tied high, then por_n is released.

    Prints settle_us, the time from por_n rising through half of vdd until every
    later period at clk lies within 1% of the final frequency (the last 20
    periods), and min_phase_pct, clk's shortest high or low phase in percent of
    the final period. reg_en follows en, so the regulator starts during the ramp,
    and the run fails if clk or ready rises before por_n does. The 1 us ramp is far
    faster than a real supply, which changes nothing for the flops: por_n holds
    them cleared until it rises.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    path = corner.workdir / "powerup.sp"
    path.write_text(bench.deck(corner, tap, code=8, save=SAVE, stop_ns=STOP_NS,
                               ramp_ns=RAMP_NS, por_ns=POR_NS, step_ps=50,
                               title="nap_ring power-up with en tied high"))
    bench.spiceinit(corner.workdir)
    session = Session(corner.workdir)
    session.load(str(path))
    session.command("run")
    time = session.vector("time")
    clk, por_n, reg_en, ready = (session.vector(node) for node in ("clk", "por_n", "xr.reg_en", "ready"))
    half = corner.vdd / 2

    # no clock before the reset is released
    release = measure.crossings(time, por_n, half, "rise")
    if len(release) != 1:
        raise bench.BenchError(f"por_n rose {len(release)} times")
    before = time < release[0]
    if clk[before].max() > half or ready[before].max() > half:
        raise bench.BenchError("ready or clk rose while por_n was low")
    if reg_en[time >= release[0]].min() < half:
        raise bench.BenchError("reg_en was low after por_n rose, with en high")

    # settling and phases after the release
    final = measure.frequency(time, clk, half, periods=20)
    settled = measure.settle_time(time, clk, half, final, tol=0.01, start=release[0])
    shortest = measure.shortest_phase(time, clk, half)
    ready_at = measure.crossings(time, ready, half, "rise")
    if len(ready_at) != 1:
        raise bench.BenchError(f"ready rose {len(ready_at)} times")

    print(f"# final {final / 1e6:.3f} MHz at code 8, ready {(ready_at[0] - release[0]) * 1e6:.3f} us "
          "after por_n")
    bench.figure("settle_us", settled * 1e6)
    bench.figure("min_phase_pct", 100 * shortest * final)


if __name__ == "__main__":
    main()
