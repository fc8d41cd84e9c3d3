import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402
from napring.search import search_code  # noqa: E402

ENABLE_NS = 20
STOP_NS = 1500
WINDOW_NS = 200


def main():
    """Supply current bench: code search at the corner, then the whole circuit from enable.

    Prints idd_ua, the mean current into the vdd pin over the last 200 ns of a 1.5 us
    run from en rising, with the routed nap_ctrl, the trimmed code and the 100 fF
    load on clk. The window lies after ready, with the counter's clock stopped.
    """
    # trim
    corner, tap, trimmer = bench.open_bench("current_trim")
    trimmer.settle()
    found = search_code(trimmer.run, target_hz=bench.TARGET_HZ)

    # from enable at the trimmed code
    deck = corner.workdir / "current.sp"
    # 50 ps steps, as in the startup bench, because the routed nap_ctrl makes every step dear
    deck.write_text(bench.deck(corner, tap, code=found.code, save=("clk", "ready"), stop_ns=STOP_NS,
                               step_ps=50, enable_ns=ENABLE_NS, title="nap_ring current bench"))
    session = trimmer.session
    session.load(str(deck))
    session.command("run")
    time = session.vector("time")
    clk = session.vector("clk")
    supply = -session.vector("vdd#branch")
    window = time >= time[-1] - WINDOW_NS * 1e-9
    mean = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    freq = measure.frequency(time, clk, corner.vdd / 2, periods=20)
    ready = measure.crossings(time, session.vector("ready"), corner.vdd / 2, "rise")
    if len(ready) != 1 or ready[0] > time[window][0]:
        raise bench.BenchError("ready did not rise once before the averaging window")

    print(f"# code {found.code}, {freq / 1e6:.3f} MHz at clk over the last 20 periods")
    bench.figure("code", found.code)
    bench.figure("f_mhz", freq / 1e6)
    bench.figure("idd_ua", mean * 1e6)


if __name__ == "__main__":
    main()
