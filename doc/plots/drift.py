import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    """Draws doc/plots/drift.png from the model's every-5 C sweeps.

        make sweeps
        python3 doc/plots/drift.py build/sweeps/temperature.csv

    Each curve is the trimmed frequency's shift from 27 C at a process's table tap.
    """
    table = Path(sys.argv[1])
    if not table.is_file():
        sys.exit(f"drift.py: no {table}; run make sweeps first")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for row in rows:
        temps = [int(key[:-1]) for key in row if key.endswith("C")]
        shifts = [float(row[f"{temp}C"]) for temp in temps]
        style = "-" if row["source"] in ("tt", "ss", "ff", "sf", "fs") else ":"
        axis.plot(temps, shifts, style, linewidth=1.2,
                  label=f"{row['source']}, tap {row['tap']}, code {row['code']}")
    axis.axhspan(-1, 1, color="0.9", label="stretch, +/- 1%")
    axis.set_ylim(-2, 2)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("shift from 27 C (%)")
    axis.set_title("nap_ring drift after trim, model fitted to the extracted nap_core", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    out = Path(__file__).with_name("drift.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
