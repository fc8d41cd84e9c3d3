import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
STEP_CORNER = "typical"


def read(path):
    cases = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            case = cases.setdefault(row["case"], {"time": [], "rail": [], "deviation": []})
            case["time"].append(float(row["time_ns"]))
            case["rail"].append(float(row["rail_mv"]))
            case["deviation"].append(float(row["deviation_pct"]))
    if not cases:
        sys.exit(f"supply_response.py: {path} holds no periods")
    return cases


def main():
    """Draws doc/plots/supply_response.png from the ramp and step benches' CSV files.

        python3 doc/plots/supply_response.py build/signoff/nap_ring

    Each point is one clk period, at its end, with the rail's mean over it less the
    settled rail and its deviation from the settled period.
    """
    runs = Path(sys.argv[1]) / "spec"
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.8), dpi=100, sharex="col")

    # ramp at every corner
    found = 0
    for corner in CORNERS:
        path = runs / "ramp" / corner / "ramp.csv"
        if not path.is_file():
            continue
        found += 1
        ramp = read(path)["ramp"]
        axes[0, 0].plot(ramp["time"], ramp["rail"], linewidth=1, label=corner)
        axes[1, 0].plot(ramp["time"], ramp["deviation"], linewidth=1, label=corner)
    if not found:
        sys.exit(f"supply_response.py: no ramp.csv under {runs / 'ramp'}; run the ramp bench first")

    # steps at one corner, one run a case
    paths = sorted((runs / "step").glob(f"{STEP_CORNER}_case_*/step.csv"))
    if not paths:
        sys.exit(f"supply_response.py: no step.csv under {runs / 'step'} at {STEP_CORNER}; run the step bench first")
    cases = {case: step for path in paths for case, step in read(path).items()}
    for case, step in cases.items():
        style = "--" if "1.8 V" in case else "-"
        axes[0, 1].plot(step["time"], step["rail"], style, linewidth=1, label=case)
        axes[1, 1].plot(step["time"], step["deviation"], style, linewidth=1, label=case)

    axes[0, 0].set_title("vdd 1.62 to 1.98 V and back, 1 us each way", fontsize=9)
    axes[0, 1].set_title(f"100 mV steps of vdd in 10 ns, {STEP_CORNER}", fontsize=9)
    axes[0, 0].set_ylabel("rail, from settled (mV)")
    axes[1, 0].set_ylabel("clk period, from settled (%)")
    axes[1, 0].set_xlabel("time from the ramp's start (ns)")
    axes[1, 1].set_xlabel("time from the first step (ns)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    figure.suptitle("nap_ring with vdd moving, table tap and code 8, extracted nap_core", fontsize=10)
    figure.tight_layout()
    out = Path(__file__).with_name("supply_response.png")
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
