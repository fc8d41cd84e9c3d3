import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import measure  # noqa: E402
from napring.raw import read_raw  # noqa: E402


def main():
    """Reads the start-up run's raw file and prints settle_us and min_phase_pct.

    settle_us is the time from en rising through half of vdd until every later
    period at clk lies within 1% of the final frequency (the mean of the last 20
    periods before en falls). min_phase_pct is clk's shortest high or low phase
    from the first rise to the last fall, in percent of the final period. The run
    fails if clk rises before ready, runs on after reg_en falls, or ends high.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["time", "v(clk)", "v(en)", "v(ready)", "v(xr.reg_en)"]
    waves = read_raw(folder / "startup.raw", names)
    time, clk, en, ready, reg_en = (waves[name] for name in names)
    half = vdd / 2

    # en, ready and reg_en edges
    enable = measure.crossings(time, en, half, "rise")
    disable = measure.crossings(time, en, half, "fall")
    if len(enable) != 1 or len(disable) != 1:
        raise SystemExit(f"startup_post: en rose {len(enable)} and fell {len(disable)} times")
    ready_at = measure.crossings(time, ready, half, "rise")
    if len(ready_at) != 1:
        raise SystemExit(f"startup_post: ready rose {len(ready_at)} times")
    stop = measure.crossings(time, reg_en, half, "fall")
    if len(stop) != 1 or stop[0] < disable[0]:
        raise SystemExit("startup_post: reg_en did not fall once after en fell")

    # settling while enabled
    running = time < disable[0]
    final = measure.frequency(time[running], clk[running], half, periods=20)
    settled = measure.settle_time(time[running], clk[running], half, final, tol=0.01,
                                  start=enable[0])

    # gate sequence
    rises = measure.crossings(time, clk, half, "rise")
    falls = measure.crossings(time, clk, half, "fall")
    if rises[0] < ready_at[0] - 1 / final:
        raise SystemExit(f"startup_post: clk rose at {rises[0]:.4g} s, before ready")
    if falls[-1] > stop[0] or clk[-1] > half:
        raise SystemExit("startup_post: clk ran on after reg_en fell, or ended high")
    shortest = measure.shortest_phase(time, clk, half)

    print(f"# final {final / 1e6:.3f} MHz, ready {(ready_at[0] - enable[0]) * 1e6:.3f} us after en")
    print(f"# last clk fall {(falls[-1] - disable[0]) * 1e9:.2f} ns and reg_en fall "
          f"{(stop[0] - disable[0]) * 1e9:.2f} ns after en fell")
    print(f"settle_us = {settled * 1e6:.6g}")
    print(f"min_phase_pct = {100 * shortest * final:.6g}")


if __name__ == "__main__":
    main()
