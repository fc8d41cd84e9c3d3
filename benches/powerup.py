import os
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
        step_ps = 50 if first else SHORT_STEP_PS
        deck = bench.deck(corner, tap, code=8, save=LONG_SAVE if first else SAVE, step_ps=step_ps,
                          stop_ns=LIMIT_NS if first else SHORT_NS, ramp_ns=RAMP_NS, trim_ns=TRIM_NS,
                          por_ns=POR_NS, ic=ic, title=f"nap_ring power-up with en tied high, {name}")
        steps = cosim.until_ready(half, RUN_PERIODS) if first else ["run"]
        waves, _ = cosim.simulate(corner, deck, f"powerup_{name}", steps, step_ps=step_ps)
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

    bench.figure("clk_before_por", max(counts.values()))
    bench.figure("settle_us", settle_us)
    bench.figure("min_phase_pct", phase_pct)


if __name__ == "__main__":
    main()
