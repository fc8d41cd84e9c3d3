import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("slow_cold", "typical", "fast_hot")


def main():
    """Draws doc/plots/tuning.png from the tuning bench's runs.

        signoff sim signoff/nap_ring.toml tuning --corner typical,slow_cold,fast_hot --out build/plots
        python3 doc/plots/tuning.py build/plots
    """
    runs = Path(sys.argv[1]) / "spec" / "tuning"
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table = runs / corner / "tuning.csv"
        if not table.is_file():
            sys.exit(f"tuning.py: no {table}; run the tuning bench at {corner} first")
        with open(table, newline="") as handle:
            rows = list(csv.DictReader(handle))
        axis.plot([int(r["code"]) for r in rows], [float(r["f_mhz"]) for r in rows],
                  marker="o", markersize=3, label=corner)
    axis.axhspan(196, 204, color="0.85", label="200 MHz +/- 2%")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency at clk (MHz)")
    axis.set_title("nap_ring tuning at the table tap, extracted nap_core", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    out = Path(__file__).with_name("tuning.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
