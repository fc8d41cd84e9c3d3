import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, cosim, measure  # noqa: E402

RAMP_NS = 500
# tap and code come from the fuses after the ramp and before the release
TRIM_NS = 550
POR_NS = 600
# The wake states other than the first end here, and only their clk edges before the
# release are read. At typical a 250 ps maximum step counted the same edges as 50 ps, with
# reg_en taking por_n or not, in a fifth to a half of the time.
SHORT_NS = POR_NS + 50
SHORT_STEP_PS = 250
# the first runs on this many clk periods after ready; clk starts settled at ready
RUN_PERIODS = 25
LIMIT_NS = 4000
SAVE = ("vdd", "clk", "por_n", "ready", "xr.reg_en")
LONG_SAVE = SAVE + ("xr.clk_ls",)

# POR_N PULSE WHILE CLK RUNS
# The first run then pulls por_n low inside a clk high phase, placed from that run's own clk
# edges, and runs on a few periods after por_n returns. ready's return after a whole count
# is the logic bench's case of por_n while running, and waiting for it here cost a quarter
# of this bench's CPU.
PULSE_NS = 3
# Early in the phase, because the cut phase is the pulse's start plus por_n's delay to clk.
PULSE_AT = 0.1          # share of the measured clk high phase before the pulse starts
AFTER_PERIODS = 5
FIGURES_END = "ctl_figures"  # until_ready's last time point, up to which the earlier figures are taken

# A latch node at 0.3 V while vdd is still 0 sets the side that the latch takes as vdd rises.
WAKE_V = 0.3
LATCH = "sky130_fd_sc_hd__dlclkp_1"
GATE_OPEN = "a_642_307#"  # the clock gate's latch, high when the gate is open
GATE_SHUT = "a_476_413#"  # its other side
# level shifter latch (lb high, then clk_ls high) and clock gate latch, worst wake first
STATES = [("clk_ls_high_gate_open", "lb", GATE_OPEN), ("clk_ls_high_gate_shut", "lb", GATE_SHUT),
          ("clk_ls_low_gate_open", "la", GATE_OPEN), ("clk_ls_low_gate_shut", "la", GATE_SHUT)]


def level_shifter(netlist):
    """The hierarchical prefix of the level shifter's latch nodes: extracted or schematic."""
    text = Path(netlist).read_text()
    core = text[text.lower().index(".subckt nap_core "):]
    core = core[:core.lower().index(".ends")]
    words = set(core.split())
    if "xls_la" in words and "xls_lb" in words:
        return "xr.xcore.xls_"
    if any(line.split()[:1] == ["xls"] for line in core.splitlines()):
        return "xr.xcore.xls."
    raise bench.BenchError(f"no level shifter latch (la, lb) in nap_core of {netlist}")


def check_latch_nodes():
    """The clock gate latch nodes named above must be in the kit's cell."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
        "sky130_fd_sc_hd.spice"
    text = path.read_text()
    start = text.find(f".subckt {LATCH} ")
    cell = text[start:text.find(".ends", start)] if start >= 0 else ""
    if GATE_OPEN not in cell or GATE_SHUT not in cell:
        raise bench.BenchError(f"{LATCH} in {path} lacks its latch nodes {GATE_OPEN} and {GATE_SHUT}")


def edges_before(time, clk, vdd, release):
    """Rising edges of clk through half of the instantaneous vdd before the release.

    Crossings while vdd is under 0.1 V are noise about 0 V, far below any threshold, and
    are not counted.
    """
    before = time < release
    rises = measure.crossings(time[before], clk[before] - vdd[before] / 2, 0.0, "rise")
    return int(np.sum(np.interp(rises, time, vdd) >= 0.1))


def figures_end(log, time):
    """Index of the time point at which the run ended before the pulse was added, which
    the control block prints in full.
    """
    found = re.findall(rf"^{FIGURES_END} = ([-+0-9.eE]+)$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise bench.BenchError(f"{log} prints {FIGURES_END} {len(found)} times, not once")
    end = float(found[0])
    index = int(np.argmin(np.abs(time - end)))
    if abs(time[index] - end) > 1e-9 * abs(end):
        raise bench.BenchError(f"no time point at {FIGURES_END} = {end:.15g} s in the waves")
    return index


def pulse_source(deck):
    """The deck with a series source in por_n's driver, which a control block can raise."""
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("vpor_n por_n_src 0 ")]
    if len(found) != 1:
        raise bench.BenchError("the deck has no por_n source to pulse")
    source = lines[found[0]].split(" ", 3)[3]
    lines[found[0]:found[0] + 1] = [f"vpor_n por_n_pwl 0 {source}", "vpor_pulse por_n_src por_n_pwl 0"]
    return "\n".join(lines) + "\n"


def pulse_steps(half, supply):
    """Control lines that pull por_n low for PULSE_NS inside the next whole clk high phase,
    then run AFTER_PERIODS clk periods on from its return.

    The driver inverts, so raising the series source pulls por_n low.
    """
    def until(condition):
        return ["delete all", f"stop when {condition}", "resume"]

    last = "time[length(time) - 1]"
    return (until(f"v(clk) < {half:.4g}") + until(f"v(clk) > {half:.4g}") + [f"let ctl_rise = {last}"]
            + until(f"v(clk) < {half:.4g}") + [f"let ctl_high = {last} - ctl_rise"]
            + until(f"v(clk) > {half:.4g}")
            + [f"let ctl_period = {last} - ctl_rise", f"let ctl_pulse = {last} + {PULSE_AT} * ctl_high"]
            + until("time > $&ctl_pulse")
            + [f"alter vpor_pulse dc = {supply:.4g}", f"let ctl_back = {last} + {PULSE_NS}n"]
            + until("time > $&ctl_back")
            + ["alter vpor_pulse dc = 0"]
            + [f"let ctl_end = {last} + {AFTER_PERIODS} * ctl_period"]
            + until("time > $&ctl_end"))


def por_pulse(time, clk, por_n, ready, clk_ls, half, period):
    """Checks of the por_n pulse while clk runs; returns the shortest clk phase from the
    pulse to the end in percent of period, the clk_ls edges from por_n's return to the end
    and the delay from por_n falling to clk falling.

    The pulse must start in a clk high phase. clk must fall before por_n returns and stay
    low to the end, ready must fall while por_n is low and stay low, and clk_ls must run on
    after por_n returns.
    """
    low = measure.crossings(time, por_n, half, "fall")
    back = measure.crossings(time, por_n, half, "rise")
    back = back[back > low[0]] if low.size else back
    if low.size != 1 or back.size != 1:
        raise bench.BenchError(f"por_n fell {low.size} times and rose {back.size} times after it, "
                               "not once each")
    low, back = low[0], back[0]

    # the pulse starts in a high phase
    rises = measure.crossings(time, clk, half, "rise")
    falls = measure.crossings(time, clk, half, "fall")
    before = rises[rises < low]
    if not before.size or np.any((falls > before[-1]) & (falls < low)):
        raise bench.BenchError("por_n fell in a low phase of clk")
    cut = falls[falls > low]
    if not cut.size or cut[0] > back:
        raise bench.BenchError("clk did not fall while por_n was low")

    # ready drops and clk stays low, while the ring runs on
    ready_falls = measure.crossings(time, ready, half, "fall")
    ready_rises = measure.crossings(time, ready, half, "rise")
    if not np.any((ready_falls > low) & (ready_falls < back)):
        raise bench.BenchError("ready did not fall while por_n was low")
    if np.any(ready_rises > low) or ready[-1] > half:
        raise bench.BenchError("ready rose again after the pulse, before a whole count")
    if np.any(rises > low) or clk[-1] > half:
        raise bench.BenchError("clk rose again after the pulse, with ready low")
    ls_rises = measure.crossings(time, clk_ls, half, "rise")
    edges = int(np.sum(ls_rises > back))
    if edges < AFTER_PERIODS - 1:
        raise bench.BenchError(f"clk_ls rose {edges} times after por_n returned")

    start = max(int(np.searchsorted(time, before[-1])) - 1, 0)
    shortest = measure.shortest_phase(time[start:], clk[start:], half)
    return 100 * shortest / period, edges, float(cut[0] - low)


def main():
    """Power-up bench: vdd ramps with en tied high, the trim pins are loaded, then por_n
    is released.

    The level shifter's latch and the clock gate's latch start in each of their four
    states. clk_before_por is the most rising edges of clk before por_n rises in any
    of them, through half of the instantaneous vdd. The first state runs on past the
    release for settle_us, the time from por_n rising through half of vdd until every
    later period at clk lies within 1% of the final frequency (the last 20 periods),
    and min_phase_pct, clk's shortest high or low phase after the release in percent
    of the final period. The run fails if ready rises before por_n or reg_en is low
    after it. The 0.5 us ramp is far faster than a real supply, which changes no
    figure: por_n holds the flops cleared and the regulator off until it rises.

    The first state then takes a por_n pulse inside a clk high phase (por_pulse), and the
    figures above come from its waves up to the end that the run had before the pulse was
    added. por_cut_phase_pct is the shortest clk phase from the pulse to the end, in
    percent of the final period.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    half = corner.vdd / 2
    check_latch_nodes()
    shifter = level_shifter(corner.netlist)
    gate = "xr.xctrl.xclock_gate."

    counts = {}
    for index, (name, shifter_high, gate_high) in enumerate(STATES):
        first = index == 0
        shifter_low = "la" if shifter_high == "lb" else "lb"
        gate_low = GATE_SHUT if gate_high == GATE_OPEN else GATE_OPEN
        ic = {shifter + shifter_high: WAKE_V, shifter + shifter_low: 0.0,
              gate + gate_high: WAKE_V, gate + gate_low: 0.0}
        step_ps = cosim.STEP_PS if first else SHORT_STEP_PS
        deck = bench.deck(corner, tap, code=8, save=LONG_SAVE if first else SAVE, step_ps=step_ps,
                          stop_ns=LIMIT_NS if first else SHORT_NS, ramp_ns=RAMP_NS, trim_ns=TRIM_NS,
                          por_ns=POR_NS, ic=ic, title=f"nap_ring power-up with en tied high, {name}")
        if first:
            deck = pulse_source(deck)
            steps = cosim.until_ready(half, RUN_PERIODS)  + [f"let {FIGURES_END} = time[length(time) - 1]", "set numdgt=15",
                                                           f"print {FIGURES_END}"] + pulse_steps(half, corner.vdd)
        else:
            steps = ["run"]
        waves, _ = cosim.simulate(corner, deck, f"powerup_{name}", steps, step_ps=step_ps,
                                  releases=2 if first else 1)
        whole = waves

        # the figures before the pulse come from the run up to the end that it had without it
        if first:
            end = figures_end(corner.workdir / f"powerup_{name}.log", waves["time"])
            por_falls = measure.crossings(waves["time"], waves["v(por_n)"], half, "fall")
            if np.any(por_falls[por_falls > POR_NS * 1e-9] <= waves["time"][end]):
                raise bench.BenchError(f"{name}: por_n fell before the figures' end")
            waves = {key: wave[:end + 1] for key, wave in waves.items()}
        time = waves["time"]
        vdd, clk, por_n, ready, reg_en = (waves[f"v({node})"] for node in
                                          ("vdd", "clk", "por_n", "ready", "xr.reg_en"))

        # nothing before the reset is released
        release = measure.crossings(time, por_n, half, "rise")
        if len(release) != 1:
            raise bench.BenchError(f"{name}: por_n rose {len(release)} times")
        release = release[0]
        if ready[time < release].max() > half:
            raise bench.BenchError(f"{name}: ready rose while por_n was low")
        if reg_en[time >= release + 2e-9].min() < half:
            raise bench.BenchError(f"{name}: reg_en was low after por_n rose, with en high")
        counts[name] = edges_before(time, clk, vdd, release)
        print(f"# {name}: {counts[name]} clk edges before por_n", flush=True)
        if not first:
            continue

        # settling and phases after the release
        after = time >= release
        final = measure.frequency(time, clk, half, periods=20)
        settled = measure.settle_time(time, clk, half, final, tol=0.01, start=release)
        shortest = measure.shortest_phase(time[after], clk[after], half)
        ready_at = measure.crossings(time, ready, half, "rise")
        if len(ready_at) != 1:
            raise bench.BenchError(f"{name}: ready rose {len(ready_at)} times")
        print(f"# final {final / 1e6:.3f} MHz at code 8, ready {(ready_at[0] - release) * 1e6:.3f} us "
              "after por_n")
        settle_us, phase_pct = settled * 1e6, 100 * shortest * final

        # por_n pulse while clk runs
        cut_pct, edges, delay = por_pulse(whole["time"], whole["v(clk)"], whole["v(por_n)"], whole["v(ready)"],
                                          whole["v(xr.clk_ls)"], half, 1 / final)
        print(f"# por_n pulse of {PULSE_NS} ns in a clk high phase: clk fell {delay * 1e9:.3f} ns after por_n, "
              f"shortest clk phase {cut_pct:.2f}% of the period, clk low and clk_ls on for {edges} edges after por_n",
              flush=True)

    bench.figure("clk_before_por", max(counts.values()))
    bench.figure("settle_us", settle_us)
    bench.figure("min_phase_pct", phase_pct)
    bench.figure("por_cut_phase_pct", cut_pct)


if __name__ == "__main__":
    main()
