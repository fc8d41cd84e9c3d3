import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402



def swings(trimmer, vdd):
    """Ring node swing over the rail and clk swing over vdd, last 10 periods."""
    session = trimmer.session
    time = session.vector("time")
    rail = float(np.mean(session.vector("xr.rail")[time > time[-1] - 50e-9]))
    ring = measure.swing_pct(session.vector("xr.xcore.n0"), 0.0, rail, time, periods=10)
    out = measure.swing_pct(session.vector("clk"), 0.0, vdd, time, periods=10)
    print(f"# ring swing {ring:.2f}% of {rail:.4f} V, clk swing {out:.2f}% of {vdd} V")
    return min(ring, out)


def main():
    """Mismatch bench: one sample's code 0 and code 15 frequencies and swings.

    Prints f_code0_mhz, f_code15_mhz and swing_pct, the smallest of the ring node's
    swing over its rail and the clk swing over vdd, at both codes.
    """
    corner, tap, trimmer = bench.open_bench("mismatch", code=0, save=bench.SAVE + ("xr.xcore.n0",))

    fast = trimmer.run(0)
    swing = swings(trimmer, corner.vdd)
    slow = trimmer.run(15)
    swing = min(swing, swings(trimmer, corner.vdd))

    bench.cpu_note()
    bench.figure("f_code0_mhz", fast / 1e6)
    bench.figure("f_code15_mhz", slow / 1e6)
    bench.figure("swing_pct", swing)


if __name__ == "__main__":
    main()
