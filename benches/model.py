import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, model  # noqa: E402

POPULATION = 2000
SEED = 1


def main():
    """Model bench: fit the stage delay to nap_core block runs at the corner, trim code and
    fine on the model at 27 C, and compare with the whole circuit at that setting.

    Prints error_pct = 100 |f_model / f_circuit - 1| at the corner's temperature,
    with the model's rail taken from the divider's design ratio and vref, and
    total_worst_pct, the worst die of a fixed-seed population on the corner's law.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    rail = model.design_rail(tap, corner.vref)
    started = time.process_time()

    # block runs and fit
    sweep = model.BlockSweep(corner.workdir, [f".include {corner.header}", f".include {corner.netlist}"],
                             corner.vdd)
    fit, points = sweep.fit(temps=sorted(set(model.FIT_TEMPS) | {corner.temp}))
    sweep.close()
    law = fit.law
    print(f"# {points.rail.size} block runs in {time.process_time() - started:.0f} s CPU")
    print("# " + ", ".join(f"{name} {value:.5g}" for name, value in vars(law).items()))

    # trim and tuning on the model
    found = model.trim_setting(law, rail)
    for temp in (model.COLD, model.ROOM, model.HOT):
        curve = model.tuning_curve(law, rail, temp) / 1e6
        print(f"# {temp:g} C: code 0 {curve[0]:.2f} MHz, code 15 {curve[-1]:.2f} MHz, "
              f"range {curve[0] / curve[-1]:.4f}")
    f_model = float(model.frequency(law, rail, corner.temp, *found.setting))
    print(f"# model keeps {bench.name_of(*found.setting)}, {found.frequency / 1e6:.3f} MHz at 27 C")

    # population around the corner's law
    dies, shifts = model.corner_population(law, rail, count=POPULATION, seed=SEED)
    totals = np.array([die.total_pct for die in dies])
    worst = dies[int(np.argmax(totals))]
    print(f"# {POPULATION} dies, seed {SEED}: worst {worst.total_pct:.3f}% "
          f"({bench.name_of(worst.code, worst.fine)}, trim {worst.trim_pct:.3f}%, "
          f"drift {worst.drift_pct:.3f}%, at {worst.worst_temp:g} C, "
          f"shift {100 * shifts[int(np.argmax(totals))][0]:+.2f}% at code 0), "
          f"within 2% {100 * np.mean(totals <= 2):.2f}%, within 1% {100 * np.mean(totals <= 1):.2f}%")

    # whole circuit at the model's setting
    circuit_started = time.process_time()
    _, _, trimmer = bench.open_bench("model", code=found.code)
    f_circuit = trimmer.run(*found.setting)
    times = trimmer.session.vector("time")
    window = times > times[-1] - 100e-9
    rail_circuit = float(np.mean(trimmer.session.vector("xr.rail")[window]))
    trimmer.session.close()
    f_at_rail = float(model.frequency(law, rail_circuit, corner.temp, *found.setting))
    print(f"# whole circuit in {time.process_time() - circuit_started:.0f} s CPU, "
          f"rail {rail_circuit:.5f} V against {rail:.5f} V designed")
    print(f"# model at the circuit's rail: {f_at_rail / 1e6:.3f} MHz, "
          f"{100 * (f_at_rail / f_circuit - 1):+.3f}%")

    bench.cpu_note()
    bench.figure("tap", tap)
    bench.figure("code", found.code)
    bench.figure("fine", found.fine)
    bench.figure("f_mhz", f_model / 1e6)
    bench.figure("circuit_mhz", f_circuit / 1e6)
    bench.figure("error_pct", 100 * abs(f_model / f_circuit - 1))
    bench.figure("rail_offset_mv", 1e3 * (rail_circuit - rail))
    bench.figure("ti_rail_v", model.ti_rail(law))
    bench.figure("range_ratio", model.range_ratio(law, rail, corner.temp))
    bench.figure("fit_worst_pct", fit.worst_pct)
    bench.figure("total_worst_pct", worst.total_pct)


if __name__ == "__main__":
    main()
