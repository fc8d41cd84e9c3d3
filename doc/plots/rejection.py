import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    """Draws doc/plots/rejection.png from the loop bench's rejection.txt files.

        python3 doc/plots/rejection.py build/signoff/nap_ring

    Each curve is the rail over vdd of the regulator with the ring as its averaged load.
    """
    runs = sorted((Path(sys.argv[1]) / "spec" / "loop").glob("*/rejection.txt"))
    if not runs:
        sys.exit(f"rejection.py: no rejection.txt under {Path(sys.argv[1]) / 'spec' / 'loop'}; "
                 "run the loop bench first")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in runs:
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 2:
            sys.exit(f"rejection.py: {path} does not hold frequency and dB columns")
        axis.semilogx(data[:, 0], data[:, 1], linewidth=1, label=path.parent.name.replace("_", " "))
    axis.axvspan(100e3, 300e6, color="0.92", label="100 kHz to 300 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rail over vdd (dB)")
    axis.set_title("regulator supply rejection, ring as its averaged load", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    out = Path(__file__).with_name("rejection.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
