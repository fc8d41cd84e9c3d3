import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402
from napring.search import search_code  # noqa: E402
from napring.session import Session  # noqa: E402

STAGES = 5
RING_NODES = ("n0", "n1", "n2", "n3", "n4")
STOP_NS = 200               # a run whose frequency the settled-state table does not give
RUN_PERIODS = 25            # the last 20 measured, after the ring's start from .ic
SLOWEST = 0.9               # planned frequency over the table's, for the rail step and the bench rail
PERIODS = 20
RAIL_STEP = 0.025           # V either side of the tap for df/dV, half a tap step
EDGE_BAND = 0.1             # slope taken between the switching point -/+ this share of the rail
RAIL_BAND_HZ = (1e3, 10e9)  # slower wander is drift over a 1 ms record
NODE_TOP_HZ = 100e9
POINTS_PER_DECADE = 20


# DECKS

def core_pins(code):
    """vdd, reg_en through 1 kOhm and the code pins of a nap_core block deck."""
    lines = ["vdd vdd 0 {supply}",
             "ven reg_en_src 0 {supply}",
             "ren reg_en_src reg_en 1k",
             "",
             "* CODE PINS"]
    return lines + bench.bits("c", "code", 4, "supply")


CLK_LS_LOAD = "cls clk_ls 0 27.6f $ nap_ctrl's ten clock pins (22.6 fF in the kit's Liberty) and the 5 fF wire estimate"


def core_deck(corner, code, rail):
    lines = ["* nap_core on a bench rail for the jitter estimate",
             f".include {corner.header}",
             f".include {corner.netlist}",
             "",
             "* SUPPLIES",
             f".param code={code} supply={corner.vdd} rail0={rail}",
             "* bench rail through 1 Ohm with the regulator's decoupling",
             "vrail rail_src 0 {rail0}",
             "rrail rail_src rail 1",
             "crail rail 0 10p"]
    lines += core_pins(code)
    lines += ["",
              "* CORE AND ITS NEXT STAGE",
              "xc vdd 0 rail reg_en c0 c1 c2 c3 0 0 0 0 clk_ls nap_core $ fine bits off",
              CLK_LS_LOAD,
              "",
              "* RUNNING START",
              ".ic v(xc.n0)=0 v(xc.n2)=0 v(xc.n1)={rail0} v(xc.n3)={rail0}",
              ".save " + " ".join(f"v(xc.{node})" for node in RING_NODES) + " i(vrail)",
              f".tran 10p {STOP_NS}n",
              ".end", ""]
    return "\n".join(lines)


def core_with_nodes(netlist):
    """nap_core from the sign-off netlist, renamed, with its ring nodes as extra ports."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+nap_core\s+(.*?)^\.ends\b[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise bench.BenchError(f"no nap_core subcircuit in {netlist}")
    header, _, body = match.group(1).partition("\n")
    ports = header.split()
    if ports != ["vdd", "vss", "rail", "reg_en", "c0", "c1", "c2", "c3", "f0", "f1", "f2", "f3", "clk_ls"]:
        raise bench.BenchError(f"nap_core has ports {ports}, not those of spice/nap_core.spice")
    nets = set(re.findall(r"\S+", body))
    missing = [node for node in RING_NODES if node not in nets]
    if missing:
        raise bench.BenchError(f"the nap_core netlist has no net {', '.join(missing)}")
    return "\n".join([".subckt nap_core_nodes " + " ".join(ports + list(RING_NODES)),
                      body.rstrip(), ".ends nap_core_nodes", ""])


def stage_deck(corner, code, rail, switching):
    """The core with n0 free and the other ring nodes held at the switching point.

    n0 keeps its driving stage, the next stage's gates, its bank at the code,
    the level shifter and its extracted wiring.
    """
    lines = ["* nap_core ring stage noise at its switching point",
             f".include {corner.header}",
             "* KLU has no .noise analysis, so the sparse solver is set after the header",
             ".option sparse",
             f".include {corner.netlist}",
             ".include jitter_nodes.spice",
             "",
             "* SUPPLIES",
             f".param code={code} supply={corner.vdd} rail0={rail} vm={switching}",
             "vrail rail 0 {rail0}"]
    lines += core_pins(code)
    lines += ["",
              "* CORE WITH n1 TO n4 HELD",
              "xc vdd 0 rail reg_en c0 c1 c2 c3 0 0 0 0 clk_ls n0 n1 n2 n3 n4 nap_core_nodes $ fine bits off",
              "vm1 n1 0 {vm}",
              "vm2 n2 0 {vm}",
              "vm3 n3 0 {vm}",
              "vm4 n4 0 dc {vm} ac 1",
              CLK_LS_LOAD,
              ".end", ""]
    return "\n".join(lines)


def rail_deck(corner, tap, ring_amps, ring_farads):
    """Regulator, divider and tap decoder with the ring as its averaged load, as in the loop bench."""
    lines = ["* regulated rail noise with the ring as its averaged load",
             f".include {corner.header}",
             "* KLU has no .noise analysis, so the sparse solver is set after the header",
             ".option sparse",
             f".include {corner.netlist}",
             "",
             "* SUPPLIES AND REFERENCES",
             f".param supply={corner.vdd} tapval={tap}",
             "vdd vdd 0 {supply}",
             f"vref vref_src 0 dc {corner.vref} ac 1",
             "rref vref_src vref 10k",
             "cref vref 0 1p",
             f"ibias vdd ibias {corner.ibias}",
             "rbias ibias 0 10meg",
             "cbias ibias 0 1p",
             "ven en_src 0 {supply}",
             "ren en_src reg_en 1k",
             "",
             "* TAP"]
    lines += bench.bits("tap", "tapval", 3, "supply")
    lines += ["xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec",
              "",
              "* REGULATOR AND AVERAGED RING",
              "xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator",
              "cwire rail 0 20f $ wire estimate, regulator to ring",
              f"iring rail 0 {ring_amps:.6g} $ the ring's average current",
              f"cring rail 0 {ring_farads:.6g} $ I/(V f) of the running ring",
              ".end", ""]
    return "\n".join(lines)


# MEASUREMENTS

def edge_slopes(time, node, switching, span, periods=PERIODS):
    """Mean rising and falling slope of a node through switching -/+ span, over the last periods."""
    rises = measure.crossings(time, node, switching, "rise")
    if rises.size < periods + 1:
        raise bench.BenchError(f"{rises.size} rising edges, {periods + 1} needed")
    start = rises[-(periods + 1)]
    slopes = {}
    for edge, first, second in (("rise", switching - span, switching + span),
                                ("fall", switching + span, switching - span)):
        before = measure.crossings(time, node, first, edge)
        after = measure.crossings(time, node, second, edge)
        before = before[before >= start]
        index = np.searchsorted(after, before)
        keep = index < after.size
        if keep.sum() < periods:
            raise bench.BenchError(f"{keep.sum()} whole {edge} edges, {periods} needed")
        spent = after[index[keep]] - before[keep]
        if np.any(spent <= 0) or np.any(spent > 0.5 * (rises[-1] - start) / periods):
            raise bench.BenchError(f"{edge} edges through the switching point do not pair up")
        slopes[edge] = 2 * span / float(np.mean(spent))
    return slopes


def spectrum(session):
    """Frequencies and total output density of the last .noise."""
    session.command("setplot noise1")
    return session.vector("frequency"), session.vector("onoise_spectrum")


def sources(session):
    """Output density of each noise source of the last .noise, without its parts.

    ngspice adds the parts of a source under its name followed by a dot or an
    underscore (rbody_thermal, msky130_fd_pr__nfet_01v8.id), so a name that
    extends another one is left out.
    """
    session.command("setplot noise1")
    names = {line.split(":")[0].strip() for line in session.command("display")
             if line.strip().startswith("onoise") and ":" in line}
    names.discard("onoise_spectrum")
    whole = [name for name in names
             if not any(name[:index] in names for index, letter in enumerate(name) if letter in "._")]
    return {name: session.vector(name) for name in whole}


def check_sparse(session):
    used = [line for line in session.output().splitlines() if "Direct Linear Solver" in line]
    if not used or any("SPARSE" not in line for line in used):
        raise bench.BenchError("the .noise run did not use the sparse solver: " + " | ".join(used[-2:]))


def integrate(frequency, density, weight=None):
    power = density ** 2 if weight is None else density ** 2 * weight
    return float(np.trapezoid(power, frequency))


def divider_resistors(netlist):
    """Number of res_high_po instances in the divider subcircuit of the sign-off netlist."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+divider\b(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise bench.BenchError(f"no divider subcircuit in {netlist}")
    return len(re.findall(r"sky130_fd_pr__res_high_po", match.group(1)))


# RUNS

def core_runs(corner, tap, rail):
    """Switching point, code, frequency, edge slopes, current and df/dV of the core block."""
    table = bench.SettledTable.read()
    path = corner.workdir / "jitter_core.sp"
    path.write_text(core_deck(corner, 8, rail))
    session = Session(corner.workdir)
    session.load(str(path))

    # An odd ring's only operating point has every node at the switching point.
    session.command("op")
    levels = [float(session.vector(f"xc.{node}")[0]) for node in RING_NODES]
    switching = float(np.mean(levels))
    if max(levels) - min(levels) > 0.005 or not 0.2 * rail < switching < 0.8 * rail:
        raise bench.BenchError(f"the ring's operating point is not a common switching point: {levels}")

    def run(code, supply_rail):
        # the whole circuit's settled frequency plans the run
        state = table.state(corner.name, tap, corner.vdd, corner.temp, code, corner.seed)
        stop_ns = STOP_NS if state is None else RUN_PERIODS / (SLOWEST * state.f_hz) * 1e9
        session.command(f"alterparam code={code}")
        session.command(f"alterparam rail0={supply_rail}")
        session.command("reset")
        session.command(f"tran 10p {stop_ns:.3f}n")
        return (session.vector("time"), session.vector("xc.n0"),
                -session.vector("vrail#branch"))

    runs = {}

    def frequency_at(code):
        runs[code] = run(code, rail)
        time, node, _ = runs[code]
        return measure.frequency(time, node, switching, PERIODS)

    # code nearest to 200 MHz on the bench rail, from the whole circuit's trimmed code
    start = table.nearest_code(corner.name, tap, corner.vdd, corner.temp, bench.TARGET_HZ,
                               seed=corner.seed)
    code = search_code(frequency_at, target_hz=bench.TARGET_HZ, start=start).code
    time, node, current = runs[code]
    f_ring = measure.frequency(time, node, switching, PERIODS)
    slopes = edge_slopes(time, node, switching, EDGE_BAND * rail)
    rises = measure.crossings(time, node, switching, "rise")[-(PERIODS + 1):]
    window = (time >= rises[0]) & (time <= rises[-1])
    ring_amps = float(np.trapezoid(current[window], time[window]) / (rises[-1] - rises[0]))

    # rail sensitivity
    shifted = []
    for supply_rail in (rail - RAIL_STEP, rail + RAIL_STEP):
        time, node, _ = run(code, supply_rail)
        shifted.append(measure.frequency(time, node, switching, PERIODS))
    kvco = (shifted[1] - shifted[0]) / (2 * RAIL_STEP)

    (corner.workdir / "jitter_core.log").write_text(session.output() + "\n")
    session.close()
    return switching, code, f_ring, slopes, ring_amps, kvco


def rail_noise(corner, tap, rail, ring_amps, f_ring):
    """Rail noise power that one period averages, and the divider's share of it."""
    path = corner.workdir / "jitter_rail.sp"
    path.write_text(rail_deck(corner, tap, ring_amps, ring_amps / (rail * f_ring)))
    session = Session(corner.workdir)
    session.load(str(path))
    session.command("op")
    rail_op = float(session.vector("rail")[0])
    if abs(rail_op - rail) > 0.03:
        raise bench.BenchError(f"the averaged regulator sits at {rail_op:.4f} V, not near {rail:.2f} V")
    start, stop = RAIL_BAND_HZ
    session.command(f"noise v(rail) vref dec {POINTS_PER_DECADE} {start:g} {stop:g} 1")
    check_sparse(session)
    frequency, density = spectrum(session)
    parts = sources(session)
    (corner.workdir / "jitter_rail.log").write_text(session.output() + "\n")
    session.close()

    # A period averages the rail over its own length, which weights the rail's
    # spectrum by sinc^2(f T).
    weight = np.sinc(frequency / f_ring) ** 2
    power = integrate(frequency, density, weight)
    shares = {name: integrate(frequency, value, weight) / power for name, value in parts.items()}
    if abs(sum(shares.values()) - 1) > 0.02:
        raise bench.BenchError(f"the noise sources sum to {100 * sum(shares.values()):.2f}% of the output")

    # DIVIDER RESISTORS
    # Each res_high_po of the kit holds a head and a body resistor.
    divider = {name: share for name, share in shares.items()
               if name.startswith("onoise_r.xreg.xdiv.") and name.endswith((".rbody", ".rhead"))}
    expected = divider_resistors(corner.netlist)
    if expected == 0 or len(divider) != 2 * expected:
        raise bench.BenchError(f"{len(divider)} divider resistor noise sources for {expected} "
                               f"res_high_po instances, two each expected")
    silent = [name for name, share in divider.items() if not share > 0]
    if silent:
        raise bench.BenchError(f"{len(silent)} divider poly resistors make no noise in .noise, "
                               f"for example {silent[0]}")
    print(f"# rail {rail_op:.4f} V, {len(parts)} noise sources, {expected} divider resistors")
    return power, sum(divider.values())


def node_noise(corner, code, rail, switching, f_ring):
    """Noise power on n0 with its driving stage at the switching point."""
    (corner.workdir / "jitter_nodes.spice").write_text(core_with_nodes(corner.netlist))
    path = corner.workdir / "jitter_stage.sp"
    path.write_text(stage_deck(corner, code, rail, switching))
    session = Session(corner.workdir)
    session.load(str(path))
    session.command("op")
    node_op = float(session.vector("n0")[0])
    if abs(node_op - switching) > 0.02:
        raise bench.BenchError(f"n0 sits at {node_op:.4f} V, not at the switching point {switching:.4f} V")

    # Node noise slower than the ring moves both crossings that bound a period
    # alike, so the band starts at the ring's frequency.
    session.command(f"noise v(n0) vm4 dec {POINTS_PER_DECADE} {f_ring:g} {NODE_TOP_HZ:g}")
    check_sparse(session)
    frequency, density = spectrum(session)
    (corner.workdir / "jitter_stage.log").write_text(session.output() + "\n")
    session.close()
    return integrate(frequency, density)


# MAIN

def main():
    """Period jitter estimate from .noise of the regulated rail and of a ring stage.

    Prints period_jitter_ps and its parts rail_ps and stage_ps, the rail
    sensitivity kvco_mhz_per_v, and resistor_share_pct, the divider's share of
    the rail noise that a period sees.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    rail = bench.rail_of(tap)
    bench.spiceinit(corner.workdir)
    print("# estimate from .noise: ngspice has no periodic noise analysis and its devices are "
          "silent in transient")

    switching, code, f_ring, slopes, ring_amps, kvco = core_runs(corner, tap, rail)
    rail_power, divider_share = rail_noise(corner, tap, rail, ring_amps, f_ring)
    node_power = node_noise(corner, code, rail, switching, f_ring)

    # PERIOD JITTER
    # After J. A. McNeill, "Jitter in ring oscillators", IEEE Journal of
    # Solid-State Circuits, 1997. A noise voltage v at a crossing moves the edge
    # by v / slope, and the 2N edges of a period add in power. Rail noise v
    # averaged over the period moves it by kvco v / f^2.
    stage_jitter = np.sqrt(STAGES * node_power * (slopes["rise"] ** -2 + slopes["fall"] ** -2))
    rail_jitter = abs(kvco) * np.sqrt(rail_power) / f_ring ** 2
    total = np.hypot(rail_jitter, stage_jitter)

    bench.cpu_note()
    bench.figure("tap", tap)
    bench.figure("code", code)
    bench.figure("f_mhz", f_ring / 1e6)
    bench.figure("ring_ua", ring_amps * 1e6)
    bench.figure("kvco_mhz_per_v", kvco / 1e6)
    bench.figure("rail_noise_uv", np.sqrt(rail_power) * 1e6)
    bench.figure("resistor_share_pct", 100 * divider_share)
    bench.figure("switching_v", switching)
    bench.figure("node_noise_uv", np.sqrt(node_power) * 1e6)
    bench.figure("rise_v_per_ns", slopes["rise"] * 1e-9)
    bench.figure("fall_v_per_ns", slopes["fall"] * 1e-9)
    bench.figure("rail_ps", rail_jitter * 1e12)
    bench.figure("stage_ps", stage_jitter * 1e12)
    bench.figure("period_jitter_ps", total * 1e12)


if __name__ == "__main__":
    main()
