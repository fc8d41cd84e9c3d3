import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from napring import bench, model  # noqa: E402

TEMPS = np.arange(-40, 86, 5)
SHOWN = (-40, -15, 10, 35, 60, 85)
LIMIT_PCT = 2.0
STRETCH_PCT = 1.0


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def verdict(value, limit):
    return "met" if value <= limit else "missed"


def temperature_sweep(law, tap):
    """Trim at 27 C on the design rail of tap, then every 5 C from -40 to 85 C."""
    rail = model.design_rail(tap)
    found = model.trim_code(law, rail)
    reference = model.frequency(law, rail, model.ROOM, found.code)
    shifts = 100 * (model.frequency(law, rail, TEMPS, found.code) / reference - 1)
    return {"rail": rail, "code": found.code, "f_mhz": reference / 1e6,
            "error_pct": 100 * abs(reference / bench.TARGET_HZ - 1), "shifts": shifts,
            "drift_pct": model.drift(law, rail, found.code, TEMPS),
            "worst_temp": int(TEMPS[np.argmax(np.abs(shifts))])}


def read_runs(folder):
    runs = sorted(Path(folder).glob("spec/spread/*/spread.json"))
    if not runs:
        sys.exit(f"sweeps: no spread.json under {folder}/spec/spread")
    return [json.loads(path.read_text()) for path in runs]


def main():
    """Long temperature sweeps and Monte Carlo on the ring model.

    Reads the process fits that trim/make_taps.py wrote, the corner fits and the
    mismatch samples that the spread bench wrote, and prints the tables of
    doc/sweeps.md. The every-5 C sweeps also go to temperature.csv in --out.
    """
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", default="build/taps/fits.json")
    parser.add_argument("--table", default=str(ROOT / "trim" / "taps.csv"))
    parser.add_argument("--nominal", default="build/sweeps/nominal")
    parser.add_argument("--spread", default="build/sweeps/spread")
    parser.add_argument("--out", default="build/sweeps")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    fits = json.loads(Path(args.fits).read_text())["fits"]
    sections = []
    csv = ["source,tap,code," + ",".join(f"{temp}C" for temp in TEMPS)]

    # PROCESS FITS AND TAPS
    rows = []
    laws = {}
    for fit in fits:
        process = fit["process"]
        laws[process] = model.StageDelay(**fit["law"])
        table_tap = bench.read_tap(process, args.table)
        rows.append([process, len(fit["points"]), f"{fit['fit_worst_pct']:.3f}",
                     f"{fit['measured_ti_rail']:.4f}", f"{fit['ti_rail']:.4f}", fit["tap"], table_tap,
                     "same" if fit["tap"] == table_tap else "differs"])
    sections.append("### Process fits\n\n" + table(
        ["Process", "Runs", "Largest residual (%)", "Crossing of the runs (V)", "Model TI rail (V)",
         "Model tap", "Table tap", "Tap"], rows))

    # TEMPERATURE SWEEPS
    rows = []
    for source, law, tap in ([(process, laws[process], bench.read_tap(process, args.table))
                              for process in laws]):
        sweep = temperature_sweep(law, tap)
        csv.append(f"{source},{tap},{sweep['code']}," + ",".join(f"{x:.4f}" for x in sweep["shifts"]))
        rows.append([source, tap, f"{sweep['rail']:.2f}", sweep["code"], f"{sweep['f_mhz']:.2f}",
                     f"{sweep['error_pct']:.2f}", f"{sweep['drift_pct']:.3f}", sweep["worst_temp"],
                     verdict(sweep["drift_pct"], LIMIT_PCT), verdict(sweep["drift_pct"], STRETCH_PCT)])
    sweep_header = ["Source", "Tap", "Rail (V)", "Code", "f at 27 C (MHz)", "Trim error (%)",
                    "Drift (%)", "Worst at (C)", "2% row", "1% stretch"]
    sections.append("### Drift every 5 C at the table taps, processes\n\n" + table(sweep_header, rows))

    corners = {run["corner"]: run for run in read_runs(args.nominal) if not run["seed"]}
    rows = []
    for name, run in corners.items():
        law = model.StageDelay(**run["law"])
        sweep = temperature_sweep(law, run["tap"])
        csv.append(f"{name},{run['tap']},{sweep['code']}," + ",".join(f"{x:.4f}" for x in sweep["shifts"]))
        rows.append([name, run["tap"], f"{sweep['rail']:.2f}", sweep["code"], f"{sweep['f_mhz']:.2f}",
                     f"{sweep['error_pct']:.2f}", f"{sweep['drift_pct']:.3f}", sweep["worst_temp"],
                     verdict(sweep["drift_pct"], LIMIT_PCT), verdict(sweep["drift_pct"], STRETCH_PCT)])
    sections.append("### Drift every 5 C at the table taps, sign-off corners\n\n" + table(sweep_header, rows))
    (out / "temperature.csv").write_text("\n".join(csv) + "\n")

    # TUNING RANGE
    sources = [(process, laws[process], bench.read_tap(process, args.table)) for process in laws]
    sources += [(name, model.StageDelay(**run["law"]), run["tap"]) for name, run in corners.items()]
    rows = []
    for temp in SHOWN:
        rows.append([temp] + [f"{model.range_ratio(law, model.design_rail(tap), temp):.3f}"
                              for _, law, tap in sources])
    least, covered = [], []
    for _, law, tap in sources:
        rail = model.design_rail(tap)
        ratios = [model.range_ratio(law, rail, temp) for temp in TEMPS]
        least.append(f"{min(ratios):.3f}")
        fast = min(float(model.frequency(law, rail, temp, 0)) for temp in TEMPS)
        slow = max(float(model.frequency(law, rail, temp, model.CODES - 1)) for temp in TEMPS)
        covered.append("yes" if fast > bench.TARGET_HZ > slow else "no")
    rows.append(["least, every 5 C"] + least)
    rows.append(["200 MHz inside at every 5 C"] + covered)
    sections.append("### Relative tuning range f(0)/f(15) at the table taps\n\n" + table(
        ["Temperature (C)"] + [name for name, _, _ in sources], rows))

    # MONTE CARLO
    samples = [run for run in read_runs(args.spread) if run["seed"]]
    rows, yields = [], []
    for name, run in corners.items():
        mine = [sample for sample in samples if sample["corner"] == name]
        if not mine:
            continue
        spread = model.Spread.from_samples([s["f_code0_hz"] for s in mine], [s["f_code15_hz"] for s in mine])
        law = model.StageDelay(**run["law"])
        rail = run["rail"]
        share, fast_margin, slow_margin = model.low_supply_yield(law, rail, run["temp"], spread)
        fast = float(model.frequency(law, rail, run["temp"], 0))
        slow = float(model.frequency(law, rail, run["temp"], model.CODES - 1))
        replay = sum(fast * (1 + d0) > bench.TARGET_HZ > slow * (1 + d15) for d0, d15 in spread.shifts)
        trim_share, trim_worst = model.trim_yield(law, rail, spread, LIMIT_PCT)
        correlation = np.corrcoef(spread.shifts, rowvar=False)[0, 1]
        rows.append([name, len(mine), f"{100 * spread.sigma[0]:.3f}", f"{100 * spread.sigma[1]:.3f}",
                     f"{correlation:.2f}", f"{fast / 1e6:.2f}", f"{slow / 1e6:.2f}",
                     f"{fast_margin:.1f}", f"{replay} of {len(mine)}", f"{100 * share:.3f}",
                     f"{100 * trim_share:.2f}", f"{trim_worst:.2f}"])
        yields.append(share)
    sections.append("### Monte Carlo on the model\n\n" + table(
        ["Corner", "Samples", "Sigma code 0 (%)", "Sigma code 15 (%)", "Correlation",
         "Code 0 (MHz)", "Code 15 (MHz)", "Code 0 margin (sigma)", "Samples in range",
         "Drawn dies in range (%)", "Trim within 2% (%)", "Worst trim (%)"], rows))

    text = "\n\n".join(sections) + "\n"
    (out / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
