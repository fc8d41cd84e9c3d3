import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup  # noqa: E402
from napring import bench, cosim, measure  # noqa: E402

SAVE = ("por_n", "ready", "xr.clk_ls")
LIMIT_NS = 4000


def main():
    """The start-up from en at the table tap and code 8, once with the routed nap_ctrl as
    transistors and once co-simulated.

    Prints ready_diff_periods, the difference of the two times at which ready rises, in
    periods of clk_ls over its last 20 before ready. Both runs end when ready rises.
    With --whole, both run the start-up bench's whole sequence instead and print its
    figures side by side.
    """
    parser = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    parser.add_argument("--whole", action="store_true", help="run the start-up bench's sequence in both")
    args = parser.parse_args()

    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    half = corner.vdd / 2
    save = startup.SAVE if args.whole else SAVE
    deck = bench.deck(corner, tap, code=8, save=save, stop_ns=LIMIT_NS, step_ps=cosim.STEP_PS,
                      enable_ns=startup.ENABLE_NS, title="nap_ring start-up from enable, at the table tap")
    if args.whole:
        steps = cosim.until_ready(half, startup.RUN_PERIODS) + cosim.then_disable(half, corner.vdd)
    else:
        steps = cosim.until_ready(half)

    # Both runs go side by side, because this bench starts late among CI's runs and the
    # all-transistor one is the longest.
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(cosim.simulate, corner, deck, name, steps, cosim=on)
                for name, on in (("cosim", True), ("transistors", False))}
        results = {name: future.result()[0] for name, future in runs.items()}

    ready = {}
    for name, waves in results.items():
        time = waves["time"]
        rises = measure.crossings(time, waves["v(ready)"], half, "rise")
        if len(rises) != 1:
            raise bench.BenchError(f"{name}: ready rose {len(rises)} times")
        ready[name] = rises[0]
        if name == "cosim":
            before = time <= rises[0]
            period = measure.period(time[before], waves["v(xr.clk_ls)"][before], half, periods=20)
        if args.whole:
            for figure, value in startup.analyse(waves, half).items():
                print(f"# {name}: {figure} = {value:.6g}")

    print(f"# ready {ready['cosim'] * 1e9:.3f} ns co-simulated, {ready['transistors'] * 1e9:.3f} ns "
          f"as transistors, clk_ls period {period * 1e9:.4f} ns")
    bench.figure("tap", tap)
    bench.figure("ready_diff_periods", abs(ready["transistors"] - ready["cosim"]) / period)


if __name__ == "__main__":
    main()
