import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from napring import measure  # noqa: E402
from napring.raw import read_raw  # noqa: E402

RUNS = ("typical_tap_0", "typical_tap_7", "slow_cold_tap_0", "fast_hot_tap_7")
VDD = {"typical": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}


def main():
    """Draws doc/plots/startup.png from the startup bench's raw files.

        python3 doc/plots/startup.py build/signoff/nap_ring

    Each curve is the frequency of every clk period against the time from en rising,
    in percent of the final frequency, with a dot where ready rises.
    """
    runs = Path(sys.argv[1]) / "spec" / "startup"
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in RUNS:
        raw = runs / run / "startup.raw"
        if not raw.is_file():
            sys.exit(f"startup.py: no {raw}; run the startup bench first")
        corner = run.split("_tap_")[0]
        half = VDD[corner] / 2
        waves = read_raw(raw, ["time", "v(clk)", "v(en)", "v(ready)"])
        time = waves["time"]
        enable = measure.crossings(time, waves["v(en)"], half, "rise")[0]
        disable = measure.crossings(time, waves["v(en)"], half, "fall")[0]
        running = time < disable
        rises = measure.crossings(time[running], waves["v(clk)"][running], half, "rise")
        final = measure.frequency(time[running], waves["v(clk)"][running], half, periods=20)
        cycle = 100 * (1 / np.diff(rises) / final - 1)
        ready = measure.crossings(time, waves["v(ready)"], half, "rise")[0]
        label = f"{corner}, tap {run.split('_tap_')[1]}, {final / 1e6:.0f} MHz"
        line, = axis.plot((rises[1:] - enable) * 1e6, cycle, linewidth=1, label=label)
        axis.plot([(ready - enable) * 1e6], [0], "o", color=line.get_color(), markersize=4)
    axis.axhspan(-1, 1, color="0.85", label="within 1%")
    axis.set_xlim(0, 2.3)
    axis.set_ylim(-5, 5)
    axis.set_xlabel("time from en rising (us)")
    axis.set_ylabel("clk period frequency, from final (%)")
    axis.set_title("nap_ring start-up at code 8, extracted nap_core, routed nap_ctrl", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    out = Path(__file__).with_name("startup.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
