import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402

TOP_TAP = 7
SAVE = bench.SAVE + ("xr.clk_ls", "xr.xcore.n0", "xr.reg_en")
STOP_NS = 200
TARGET_NS = 25                                  # the clk_ls edge that the sweep tries to stop
LEADS_NS = [round(0.1 * k, 1) for k in range(-5, 13)]  # reg_en falling before that edge
STEP_PS = 20

# START FROM ENABLE
ENABLE_NS = 20
START_STOPS_NS = (1000, 2500)   # the longer only when the shorter has not settled
TAIL_PERIODS = 20
TAIL_LIMIT = 0.005              # the tail's frequency against the settled run's


def vectors(trimmer, *names):
    return [trimmer.session.vector(name) for name in ("time",) + names]


def clock_ls(trimmer, supply):
    """Frequency, phases and level shifter delay at clk_ls over the last periods of a run."""
    time, clock, node, rail = vectors(trimmer, "xr.clk_ls", "xr.xcore.n0", "xr.rail")
    level = supply / 2
    freq = measure.frequency(time, clock, level, periods=trimmer.periods)
    high = measure.duty(time, clock, level, periods=trimmer.periods) / 100 / freq

    # n0 rising to the clk_ls edge that follows it
    rises = measure.crossings(time, clock, level, "rise")[-trimmer.periods:]
    inputs = measure.crossings(time, node, float(rail[-1]) / 2, "rise")
    before = inputs[np.searchsorted(inputs, rises) - 1]
    delay = float(np.mean(rises - before))
    return freq, high, 1 / freq - high, delay


def stop_sweep(trimmer, supply):
    """Shortest lead of reg_en falling before a clk_ls rising edge that keeps that edge away.

    Each run starts from the same state, so the edges fall where a run with en held high puts
    them. en falls at a time picked to bring reg_en down a given lead before one edge.
    """
    level = supply / 2

    def run(off_ns):
        trimmer.set(off=f"{off_ns:.4f}n")
        trimmer.session.command("reset")
        trimmer.session.command(f"tran 10p {TARGET_NS + 6}n")
        time, clock, enable = vectors(trimmer, "xr.clk_ls", "xr.reg_en")
        falls = measure.crossings(time, enable, level, "fall")
        return time, clock, falls

    time, clock, falls = run(1e6)
    if falls.size:
        raise bench.BenchError("reg_en fell with en held high")
    rises = measure.crossings(time, clock, level, "rise")
    edge = rises[np.searchsorted(rises, TARGET_NS * 1e-9)]

    # en to reg_en, from one run
    time, clock, falls = run(edge * 1e9 - 2)
    if falls.size != 1:
        raise bench.BenchError(f"expected one reg_en fall, got {falls.size}")
    lag = falls[0] - (edge - 2e-9)

    found = {}
    for lead in LEADS_NS:
        time, clock, falls = run((edge - lag) * 1e9 - lead)
        if falls.size != 1:
            raise bench.BenchError(f"expected one reg_en fall, got {falls.size}")
        after = measure.crossings(time, clock, level, "rise")
        after = after[after > edge - 1e-9]
        lows = measure.crossings(time, clock, level, "fall")
        high = [float(lows[lows > rise][0] - rise) if np.any(lows > rise) else np.inf for rise in after]
        actual = edge - falls[0]
        found[lead] = (actual, min(high) if high else None)
        pulse = "none" if not high else f"{min(high) * 1e9:.3f} ns"
        print(f"# reg_en falls {actual * 1e9:+.3f} ns before the edge: clk_ls high pulse after it {pulse}")

    # the shortest lead from which every longer one keeps the edge away
    clean = [lead for lead in LEADS_NS if all(found[other][1] is None for other in LEADS_NS if other >= lead)]
    if not clean:
        raise bench.BenchError("no lead in the sweep keeps the edge away")
    return found[min(clean)][0], found


def start_peak(time, clock, level, enable):
    """Fastest rise-to-rise period of a clock from enable on, as a frequency, with the time
    of that period's first rise and the mean frequency of the last TAIL_PERIODS periods.
    """
    rises = measure.crossings(time, clock, level, "rise")
    rises = rises[rises > enable]
    if rises.size < TAIL_PERIODS + 2:
        raise measure.MeasureError(f"clk_ls rose {rises.size} times after en, "
                                   f"{TAIL_PERIODS + 2} needed")
    periods = np.diff(rises)
    fastest = int(np.argmin(periods))
    tail = TAIL_PERIODS / (rises[-1] - rises[-TAIL_PERIODS - 1])
    return 1 / float(periods[fastest]), float(rises[fastest]), float(tail)


def start_phases(time, clock, level, enable):
    """Shortest whole high and low phases of a clock from enable on."""
    rises = measure.crossings(time, clock, level, "rise")
    rises = rises[rises > enable]
    falls = measure.crossings(time, clock, level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count < 2:
        raise measure.MeasureError("fewer than two whole periods after en")
    high = falls[:count] - rises[:count]
    low = rises[1:count] - falls[:count - 1]
    return float(high.min()), float(low.min())


def start_run(trimmer, corner, settled_hz):
    """clk_ls from en rising at the top tap and code 0, with nap_ctrl as its idle stand-in.

    Returns the fastest period of the start as a frequency, when it came after en, and the
    rail's peak. The tail must agree with the settled run, so that the whole start is in.
    """
    level = corner.vdd / 2
    for stop_ns in START_STOPS_NS:
        text = bench.deck(corner, TOP_TAP, code=0, save=("xr.clk_ls", "xr.rail"), stop_ns=stop_ns,
                          step_ps=STEP_PS, enable_ns=ENABLE_NS, title="nap_ring fastest bench, start")
        text = text.replace(bench.top_subckt(idle=False), bench.top_subckt(idle=True))
        path = corner.workdir / "fastest_start.sp"
        path.write_text(text)
        trimmer.session.load(str(path))
        trimmer.session.command("run")
        time, clock, rail = vectors(trimmer, "xr.clk_ls", "xr.rail")
        try:
            peak, at, tail = start_peak(time, clock, level, ENABLE_NS * 1e-9)
        except measure.MeasureError as error:
            print(f"# start to {stop_ns} ns: {error}", flush=True)
            continue
        print(f"# start to {stop_ns} ns: tail {tail / 1e6:.2f} MHz against {settled_hz / 1e6:.2f} MHz settled",
              flush=True)
        if abs(tail / settled_hz - 1) <= TAIL_LIMIT:
            high, low = start_phases(time, clock, level, ENABLE_NS * 1e-9)
            print(f"# shortest clk_ls phases from en: high {high * 1e9:.3f} ns, low {low * 1e9:.3f} ns", flush=True)
            return peak, at - ENABLE_NS * 1e-9, float(rail.max())
    raise bench.BenchError(f"clk_ls at tap {TOP_TAP}, code 0 did not settle within "
                           f"{100 * TAIL_LIMIT:g}% of the settled run in {START_STOPS_NS[-1]} ns from en")


def main():
    """Code 0, the fastest code, at the table tap and at the top tap, measured at clk_ls.

    Prints f_ls_mhz, high_ns and low_ns at the top tap, the fastest settled clock that nap_ctrl
    sees, with the level shifter's delay from n0, and stop_lead_ns, how long before a rising
    edge of clk_ls reg_en must fall for the level shifter's clear to hold that edge away.
    start_peak_mhz is the fastest rise-to-rise period of clk_ls from en rising at the top tap
    and code 0, as a frequency, and start_peak_over_pct how far it lies above f_ls_mhz.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    table = bench.SettledTable.read()

    # en through a parameter, so that the last run can switch it off
    text = bench.deck(corner, tap, code=0, save=SAVE, stop_ns=STOP_NS, title="nap_ring fastest bench")
    text = text.replace("ven en_src 0 0\n", "ven en_src 0 pwl(0 0 {off} 0 {off+100p} {supply})\n")
    text = text.replace(".param supply=", ".param off=1 supply=")
    path = corner.workdir / "fastest.sp"
    path.write_text(text)
    bench.spiceinit(corner.workdir)
    session = bench.Session(corner.workdir)

    found = {}
    for setting in dict.fromkeys((tap, TOP_TAP)):
        trimmer = bench.Trimmer(session, path, corner, setting, table, code=0, step_ps=STEP_PS)
        trimmer.set(tapval=setting)
        trimmer.run(0)
        found[setting] = clock_ls(trimmer, corner.vdd)
        freq, high, low, delay = found[setting]
        print(f"# tap {setting}, code 0: clk_ls {freq / 1e6:.2f} MHz, high {high * 1e9:.3f} ns, "
              f"low {low * 1e9:.3f} ns, n0 to clk_ls {delay * 1e9:.3f} ns")

    # the sweep starts every run from the top tap's settled window
    state = trimmer.states[(trimmer.supply, trimmer.temperature, (0, 0))]
    trimmer.set(**{f"{name}0": f"{volt:.6f}" for name, volt in zip(bench.STATE_NAMES, state.volts)})
    lead, _ = stop_sweep(trimmer, corner.vdd)

    peak, peak_at, rail_peak = start_run(trimmer, corner, found[TOP_TAP][0])
    print(f"# start at tap {TOP_TAP}, code 0: fastest period {1e9 / peak:.4f} ns, {peak_at * 1e9:.1f} ns "
          f"after en, rail peak {rail_peak:.4f} V against {state.rail:.4f} V settled", flush=True)

    freq, high, low, delay = found[TOP_TAP]
    bench.figure("f_table_mhz", found[tap][0] / 1e6)
    bench.figure("f_ls_mhz", freq / 1e6)
    bench.figure("period_ns", 1e9 / freq)
    bench.figure("high_ns", high * 1e9)
    bench.figure("low_ns", low * 1e9)
    bench.figure("shifter_ns", delay * 1e9)
    bench.figure("stop_lead_ns", lead * 1e9)
    bench.figure("start_peak_mhz", peak / 1e6)
    bench.figure("start_peak_over_pct", 100 * (peak / freq - 1))


if __name__ == "__main__":
    main()
