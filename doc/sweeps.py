import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from napring import bench, model  # noqa: E402

TEMPS = np.arange(-40, 86, 5)
SHOWN = (-40, -15, 10, 35, 60, 85)
LIMIT_PCT = 2.0
STRETCH_PCT = 1.0
POPULATION = 50000
POPULATION_SEED = 7
MISSES_SHOWN = 10


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def verdict(value, limit):
    return "met" if value <= limit else "missed"


def temperature_sweep(law, tap):
    """Trim code and fine at 27 C on the design rail of tap, then every 5 C from -40 to 85 C."""
    rail = model.design_rail(tap)
    found = model.trim_setting(law, rail)
    reference = found.frequency
    shifts = 100 * (model.frequency(law, rail, TEMPS, *found.setting) / reference - 1)
    return {"rail": rail, "code": found.code, "fine": found.fine, "f_mhz": reference / 1e6,
            "error_pct": 100 * abs(reference / bench.TARGET_HZ - 1), "shifts": shifts,
            "drift_pct": model.drift(law, rail, found.code, TEMPS, fine=found.fine),
            "worst_temp": int(TEMPS[np.argmax(np.abs(shifts))])}


def population_section(laws, table_path, block, out):
    """Dies across the skew square, each classed to its nearest corner's tap and trimmed at 27 C.

    The first five dies sit at the corners themselves and the rest are uniform over the
    square. Every die takes a mismatch draw from the block spread at slow_cold, scaled to
    the whole circuit's code 0 sigma. The same dies are also run at the tap nearest their
    own model's temperature-independent rail, for comparison with the table's rule.
    """
    started = time.process_time()
    block_spread = model.Spread.from_samples([s["f_code0_hz"] for s in block], [s["f_code15_hz"] for s in block])
    spread = block_spread.scaled(model.CIRCUIT_SIGMA[0])
    generator = np.random.default_rng(POPULATION_SEED)
    skews = np.vstack([list(model.SKEW.values()),
                       generator.uniform(-1, 1, size=(POPULATION - len(model.SKEW), 2))])
    shifts = spread.draw(POPULATION, POPULATION_SEED)
    taps = {process: bench.read_tap(process, table_path) for process in model.SKEW}

    dies, own_totals = [], []
    for (nfet, pfet), shift in zip(skews, shifts):
        corner = model.nearest_corner(nfet, pfet)
        law = model.interpolated_law(laws, nfet, pfet)
        result = model.die_error(law, model.design_rail(taps[corner]), shift)
        dies.append((nfet, pfet, corner, shift, result))
        own_tap = model.nearest_tap(model.ti_rail(law))
        own_totals.append(model.die_error(law, model.design_rail(own_tap), shift).total_pct)
    totals = np.array([die[-1].total_pct for die in dies])
    own_totals = np.array(own_totals)
    lines = ["nfet,pfet,corner,tap,shift0_pct,shift15_pct,code,fine,trim_pct,drift_pct,total_pct,worst_temp"]
    lines += [f"{n:.4f},{p:.4f},{c},{taps[c]},{100 * d[0]:.4f},{100 * d[1]:.4f},{r.code},{r.fine},"
              f"{r.trim_pct:.4f},{r.drift_pct:.4f},{r.total_pct:.4f},{r.worst_temp:g}"
              for n, p, c, d, r in dies]
    (out / "population.csv").write_text("\n".join(lines) + "\n")
    print(f"# population: {POPULATION} dies in {time.process_time() - started:.0f} s CPU", file=sys.stderr)

    sigma = spread.sigma
    correlation = np.corrcoef(spread.shifts, rowvar=False)[0, 1]
    method = table(["Dies", "Seed", "Block sigma code 0 (%)", "Scale", "Sigma code 0 (%)",
                    "Sigma code 15 (%)", "Correlation", "Supply shift added (%)"],
                   [[POPULATION, POPULATION_SEED, f"{100 * block_spread.sigma[0]:.3f}",
                     f"{model.CIRCUIT_SIGMA[0] / block_spread.sigma[0]:.2f}", f"{100 * sigma[0]:.3f}",
                     f"{100 * sigma[1]:.3f}", f"{correlation:.3f}", f"{model.SUPPLY_SHIFT_PCT:.3f}"]])

    rows = []
    for corner in list(model.SKEW) + ["all"]:
        mine = np.array([corner in ("all", die[2]) for die in dies])
        rows.append([corner, taps[corner] if corner in taps else "", int(mine.sum()),
                     f"{100 * np.mean(totals[mine] <= LIMIT_PCT):.3f}",
                     f"{100 * np.mean(totals[mine] <= STRETCH_PCT):.3f}",
                     int(np.sum(totals[mine] > LIMIT_PCT)), int(np.sum(totals[mine] > STRETCH_PCT)),
                     f"{totals[mine].max():.3f}"])
    yields = table(["Nearest corner", "Tap", "Dies", "Within 2% (%)", "Within 1% (%)", "Over 2%",
                    "Over 1%", "Worst (%)"], rows)
    rules = table(["Tap from", "Within 2% (%)", "Within 1% (%)", "Over 2%", "Worst (%)"],
                  [[label, f"{100 * np.mean(values <= LIMIT_PCT):.3f}", f"{100 * np.mean(values <= STRETCH_PCT):.3f}",
                    int(np.sum(values > LIMIT_PCT)), f"{values.max():.3f}"]
                   for label, values in (("nearest corner's row of the table", totals),
                                         ("the die's own temperature-independent rail", own_totals))])

    def die_row(die):
        nfet, pfet, corner, shift, result = die
        return [f"{nfet:+.3f}", f"{pfet:+.3f}", corner, taps[corner], f"{100 * shift[0]:+.2f}",
                result.code, result.fine, f"{result.trim_pct:.3f}", f"{result.drift_pct:.3f}",
                f"{result.worst_temp:g}",
                f"{result.total_pct:.3f}"]

    die_header = ["nfet skew", "pfet skew", "Corner", "Tap", "Shift at code 0 (%)", "Code", "Fine",
                  "Trim error (%)", "Drift (%)", "Worst at (C)", "Total (%)"]
    order = np.argsort(-totals)
    limit = LIMIT_PCT if totals.max() > LIMIT_PCT else STRETCH_PCT
    misses = [dies[index] for index in order[:MISSES_SHOWN] if totals[index] > limit]
    text = ("### Population across the process range\n\n" + method + "\n\n" + yields + "\n\n" + rules
            + "\n\nWorst die\n\n" + table(die_header, [die_row(dies[order[0]])]))
    if misses:
        text += (f"\n\nDies over {limit:g}%, the worst {len(misses)} of {int(np.sum(totals > limit))}\n\n"
                 + table(die_header, [die_row(die) for die in misses]))
    return text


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
    csv = ["source,tap,code,fine," + ",".join(f"{temp}C" for temp in TEMPS)]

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
        csv.append(f"{source},{tap},{sweep['code']},{sweep['fine']},"
                   + ",".join(f"{x:.4f}" for x in sweep["shifts"]))
        rows.append([source, tap, f"{sweep['rail']:.2f}", sweep["code"], sweep["fine"], f"{sweep['f_mhz']:.2f}",
                     f"{sweep['error_pct']:.2f}", f"{sweep['drift_pct']:.3f}", sweep["worst_temp"],
                     verdict(sweep["drift_pct"], LIMIT_PCT), verdict(sweep["drift_pct"], STRETCH_PCT)])
    sweep_header = ["Source", "Tap", "Rail (V)", "Code", "Fine", "f at 27 C (MHz)", "Trim error (%)",
                    "Drift (%)", "Worst at (C)", "2% row", "1% stretch"]
    sections.append("### Drift every 5 C at the table taps, processes\n\n" + table(sweep_header, rows))

    corners = {run["corner"]: run for run in read_runs(args.nominal) if not run["seed"]}
    rows = []
    for name, run in corners.items():
        law = model.StageDelay(**run["law"])
        sweep = temperature_sweep(law, run["tap"])
        csv.append(f"{name},{run['tap']},{sweep['code']},{sweep['fine']},"
                   + ",".join(f"{x:.4f}" for x in sweep["shifts"]))
        rows.append([name, run["tap"], f"{sweep['rail']:.2f}", sweep["code"], sweep["fine"], f"{sweep['f_mhz']:.2f}",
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
         "Drawn dies in range (%)", "Code alone within 2% (%)", "Worst code alone (%)"], rows))

    # POPULATION ACROSS THE PROCESS RANGE
    block = [sample for sample in samples if sample["corner"] == "slow_cold"]
    if block:
        sections.append(population_section(laws, args.table, block, out))

    text = "\n\n".join(sections) + "\n"
    (out / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
