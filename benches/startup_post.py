import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import measure  # noqa: E402
from napring.raw import read_raw  # noqa: E402


def main():
    """Reads the start-up run's raw file and prints settle_us.

    settle_us is the time from en crossing half of vdd until every later period at
    clk lies within 1% of the final frequency (the mean of the last 20 periods).
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_raw(folder / "startup.raw", ["time", "v(clk)", "v(en)"])
    time, clk, en = waves["time"], waves["v(clk)"], waves["v(en)"]

    enable = measure.crossings(time, en, vdd / 2, "rise")
    if len(enable) != 1:
        raise SystemExit(f"startup_post: en rose {len(enable)} times")
    final = measure.frequency(time, clk, vdd / 2, periods=20)
    settled = measure.settle_time(time, clk, vdd / 2, final, tol=0.01, start=enable[0])
    print(f"# final {final / 1e6:.3f} MHz")
    print(f"settle_us = {settled * 1e6:.6g}")


if __name__ == "__main__":
    main()
