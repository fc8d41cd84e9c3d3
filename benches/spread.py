import json
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, model  # noqa: E402


def main():
    """Block spread: nap_core alone on the table tap's design rail, codes 0 and 15 at the
    corner's temperature.

    Prints f_code0_mhz and f_code15_mhz, and writes them to spread.json in the run
    folder. The nominal run (no seed) also fits the stage delay at the corner and
    writes the law beside them, for the model's sweeps.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    rail = model.design_rail(tap, corner.vref)
    sweep = model.BlockSweep(corner.workdir, [f".include {corner.header}", f".include {corner.netlist}"],
                             corner.vdd)
    record = {"corner": corner.name, "process": corner.process, "seed": corner.seed,
              "vdd": corner.vdd, "temp": corner.temp, "tap": tap, "rail": rail}

    if not corner.seed:
        fit, _ = sweep.fit()
        record["law"] = {name: float(value) for name, value in asdict(fit.law).items()}
        record["fit_worst_pct"] = fit.worst_pct
        bench.figure("fit_worst_pct", fit.worst_pct)

    fast = sweep.frequency(rail, corner.temp, 0)
    slow = sweep.frequency(rail, corner.temp, model.CODES - 1)
    sweep.close()
    record.update(f_code0_hz=fast, f_code15_hz=slow)
    (corner.workdir / "spread.json").write_text(json.dumps(record, indent=1) + "\n")

    bench.figure("tap", tap)
    bench.figure("f_code0_mhz", fast / 1e6)
    bench.figure("f_code15_mhz", slow / 1e6)


if __name__ == "__main__":
    main()
