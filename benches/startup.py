import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, cosim, measure  # noqa: E402

ENABLE_NS = 50
# en falls this many clk periods after ready, at a time that lands anywhere in a period.
# fast_hot at tap 7 settles 24 periods after ready and needs 20 settled periods before en
# falls; the mean period while the ring starts makes 40 of them about 49 final ones.
RUN_PERIODS = 40
# the longest run ends near 2.3 us; this only bounds a run whose ready never comes
LIMIT_NS = 4000
SAVE = ("clk", "en", "por_n", "ready", "xr.reg_en", "xr.clk_ls")


def main():
    """Start-up bench: por_n, then en rising at code 8 and the row's tap, and en falling
    40 clk periods after ready.

    Prints settle_us, the time from en rising through half of vdd until every later
    period at clk lies within 1% of the final frequency (the mean of the last 20
    periods before en falls), and min_phase_pct, clk's shortest high or low phase
    from the first rise to the last fall, in percent of the final period. The run
    fails if clk rises before ready, runs on after reg_en falls, or ends high.
    stop_pulse_ns is the shortest high phase of clk_ls from en falling to the end,
    where the level shifter's clear cuts the last one. after_ready_pct is the largest
    deviation of any clk period after ready from the final period, in percent.
    """
    corner = bench.Corner.from_env()
    if not os.environ.get("SIGNOFF_TAP"):
        raise bench.BenchError("SIGNOFF_TAP is unset; the rows run this bench at taps 0 and 7")
    tap = float(os.environ["SIGNOFF_TAP"])
    if tap != int(tap):
        raise bench.BenchError(f"tap {tap:g} is not a whole number")
    tap = int(tap)
    deck = bench.deck(corner, tap, code=8, save=SAVE, stop_ns=LIMIT_NS, step_ps=cosim.STEP_PS, enable_ns=ENABLE_NS,
                      title="nap_ring start-up from enable, and stop")
    half = corner.vdd / 2
    steps = cosim.until_ready(half, RUN_PERIODS) + cosim.then_disable(half, corner.vdd)
    waves, _ = cosim.simulate(corner, deck, "startup", steps)
    for name, value in analyse(waves, corner.vdd / 2).items():
        bench.figure(name, value)


def analyse(waves, half):
    """The start-up's figures from its waves, after its checks on the gate sequence."""
    time = waves["time"]
    clk, en, ready, reg_en, clk_ls = (waves[f"v({node})"] for node in
                                      ("clk", "en", "ready", "xr.reg_en", "xr.clk_ls"))

    # en, ready and reg_en edges
    enable = measure.crossings(time, en, half, "rise")
    disable = measure.crossings(time, en, half, "fall")
    if len(enable) != 1 or len(disable) != 1:
        raise bench.BenchError(f"en rose {len(enable)} and fell {len(disable)} times")
    ready_at = measure.crossings(time, ready, half, "rise")
    if len(ready_at) != 1:
        raise bench.BenchError(f"ready rose {len(ready_at)} times")
    stop = measure.crossings(time, reg_en, half, "fall")
    if len(stop) != 1 or stop[0] < disable[0]:
        raise bench.BenchError("reg_en did not fall once after en fell")

    # settling while enabled
    running = time < disable[0]
    final = measure.frequency(time[running], clk[running], half, periods=20)
    settled = measure.settle_time(time[running], clk[running], half, final, tol=0.01, start=enable[0])
    _, deviation = measure.period_deviation(time[running], clk[running], half, 1 / final, start=ready_at[0])
    after_ready = np.abs(deviation).max()

    # gate sequence
    rises = measure.crossings(time, clk, half, "rise")
    falls = measure.crossings(time, clk, half, "fall")
    if rises[0] < ready_at[0] - 1 / final:
        raise bench.BenchError(f"clk rose at {rises[0]:.4g} s, before ready")
    if falls[-1] > stop[0] or clk[-1] > half:
        raise bench.BenchError("clk ran on after reg_en fell, or ended high")
    shortest = measure.shortest_phase(time, clk, half)

    # the last clk_ls pulse, cut by the clear
    after = time >= disable[0]
    pulse_rises = measure.crossings(time[after], clk_ls[after], half, "rise")
    pulse_falls = measure.crossings(time[after], clk_ls[after], half, "fall")
    pulse_falls = pulse_falls[pulse_falls > pulse_rises[0]] if pulse_rises.size else pulse_falls
    count = min(pulse_rises.size, pulse_falls.size)
    if count == 0 or clk_ls[-1] > half:
        raise bench.BenchError("clk_ls has no whole high phase after en fell, or ended high")
    stop_pulse = (pulse_falls[:count] - pulse_rises[:count]).min()

    print(f"# final {final / 1e6:.3f} MHz, ready {(ready_at[0] - enable[0]) * 1e6:.3f} us after en")
    print(f"# last clk fall {(falls[-1] - disable[0]) * 1e9:.2f} ns and reg_en fall "
          f"{(stop[0] - disable[0]) * 1e9:.2f} ns after en fell")
    return {"settle_us": settled * 1e6, "min_phase_pct": 100 * shortest * final,
            "stop_pulse_ns": stop_pulse * 1e9, "after_ready_pct": 100 * after_ready}


if __name__ == "__main__":
    main()
