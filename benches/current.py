import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, cosim, measure  # noqa: E402

ENABLE_NS = 20
WINDOW_NS = 200
# the window starts this long after ready, once the counter's clock has stopped
AFTER_READY_NS = 50
LIMIT_NS = 4000


def main():
    """Supply current bench: code and fine search at the corner, then the whole circuit from enable.

    Prints idd_ua, the mean current into the vdd pin over 200 ns from 50 ns after ready,
    with the co-simulated nap_ctrl, the kept setting and the 100 fF load on clk. The
    counter's clock is stopped through the window.
    """
    # trim
    corner, tap, trimmer = bench.open_bench("current_trim")
    found = trimmer.search()

    # from enable at the kept setting
    half = corner.vdd / 2
    deck = bench.deck(corner, tap, code=found.code, fine=found.fine, save=("clk", "por_n", "ready"),
                      stop_ns=LIMIT_NS, step_ps=cosim.STEP_PS, enable_ns=ENABLE_NS,
                      title="nap_ring current bench")
    steps = cosim.until_ready(half, then_ns=AFTER_READY_NS + WINDOW_NS)
    waves, _ = cosim.simulate(corner, deck, "current", steps)
    time, clk, ready = waves["time"], waves["v(clk)"], waves["v(ready)"]
    supply = -waves["i(vdd)"]
    window = time >= time[-1] - WINDOW_NS * 1e-9
    mean = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    freq = measure.frequency(time, clk, half, periods=20)
    rises = measure.crossings(time, ready, half, "rise")
    if len(rises) != 1 or rises[0] > time[window][0] - AFTER_READY_NS * 1e-9 * 0.99:
        raise bench.BenchError("ready did not rise once, 50 ns before the averaging window")

    print(f"# {bench.name_of(*found.setting)}, {freq / 1e6:.3f} MHz at clk over the last 20 periods")
    bench.figure("code", found.code)
    bench.figure("fine", found.fine)
    bench.figure("f_mhz", freq / 1e6)
    bench.figure("idd_ua", mean * 1e6)


if __name__ == "__main__":
    main()
