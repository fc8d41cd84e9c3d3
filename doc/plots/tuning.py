import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("slow_cold", "typical", "fast_hot")


def read(table, corner):
    if not table.is_file():
        sys.exit(f"tuning.py: no {table}; run the tuning bench at {corner} first")
    with open(table, newline="") as handle:
        return list(csv.DictReader(handle))


def main():
    """Draws doc/plots/tuning.png from the tuning bench's runs.

        signoff sim signoff/nap_ring.toml tuning --corner typical,slow_cold,fast_hot --out build/plots
        python3 doc/plots/tuning.py build/plots
    """
    runs = Path(sys.argv[1]) / "spec" / "tuning"
    figure, (axis, fine_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100,
                                             gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        codes, fines = (read(runs / corner / name, corner) for name in ("tuning.csv", "fine.csv"))
        line, = axis.plot([int(r["code"]) for r in codes], [float(r["f_mhz"]) for r in codes],
                          marker="o", markersize=3, label=corner)
        code = int(fines[0]["code"])
        fine_axis.plot([int(r["fine"]) for r in fines], [float(r["f_mhz"]) for r in fines],
                       marker="o", markersize=3, color=line.get_color(), label=f"{corner}, code {code}")
        # the next code at fine 0, which the fine range must reach
        if code < 15:
            fine_axis.axhline(float(codes[code + 1]["f_mhz"]), color=line.get_color(), linestyle=":",
                              linewidth=1)
    axis.axhspan(196, 204, color="0.85", label="200 MHz +/- 2%")
    axis.set_xlabel("code, fine 0")
    axis.set_ylabel("frequency at clk (MHz)")
    axis.set_title("codes at the table tap", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    fine_axis.axhspan(199, 201, color="0.85", label="200 MHz +/- 0.5%")
    fine_axis.set_xlabel("fine (dotted: next code at fine 0)")
    fine_axis.set_title("fine settings of the code above 200 MHz", fontsize=10)
    fine_axis.grid(True, linewidth=0.3)
    fine_axis.legend(fontsize=7)
    figure.suptitle("nap_ring tuning, extracted nap_core", fontsize=10)
    figure.tight_layout()
    out = Path(__file__).with_name("tuning.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
