import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench, measure  # noqa: E402
from napring.session import Session  # noqa: E402

CODES = (0, 15)


def core_deck(corner, rail):
    lines = [f"* nap_core code range on a bench rail at {rail:.2f} V",
             f".include {corner.header}",
             f".include {corner.netlist}",
             "",
             "* SUPPLIES",
             f".param code=0 supply={corner.vdd} rail0={rail}",
             "vdd vdd 0 {supply}",
             "* bench rail through 1 Ohm with the regulator's decoupling",
             "vrail rail_src 0 {rail0}",
             "rrail rail_src rail 1",
             "crail rail 0 10p",
             "ven reg_en_src 0 {supply}",
             "ren reg_en_src reg_en 1k",
             ""]
    lines += ["* CODE PINS"] + bench.bits("c", "code", 4, "supply")
    lines += ["",
              "* CORE AND ITS NEXT STAGE",
              "xc vdd 0 rail reg_en c0 c1 c2 c3 0 0 0 0 clk_ls nap_core $ fine bits off",
              "cls clk_ls 0 27.6f $ nap_ctrl's ten clock pins (22.6 fF in the kit's Liberty) and the 5 fF wire estimate",
              "",
              "* RUNNING START",
              ".ic v(xc.n0)=0 v(xc.n2)=0 v(xc.n1)={rail0} v(xc.n3)={rail0}",
              ".save v(clk_ls) v(xc.n0)",
              ".tran 10p 260n",
              ".end", ""]
    return "\n".join(lines)


def main():
    """nap_core alone on a bench rail at the table's tap, codes 0 and 15.

    Prints f_code0_mhz, f_code15_mhz and range_ratio, f(0)/f(15), measured at
    clk_ls over the last 20 periods, and swing_pct of n0 over the rail.
    """
    corner = bench.Corner.from_env()
    tap = bench.read_tap(corner.process)
    rail = bench.rail_of(tap)
    path = corner.workdir / "core.sp"
    path.write_text(core_deck(corner, rail))
    bench.spiceinit(corner.workdir)

    session = Session(corner.workdir)
    session.load(str(path))
    found = {}
    swing = []
    for code in CODES:
        session.command(f"alterparam code={code}")
        session.command("reset")
        session.command("tran 10p 260n")
        time = session.vector("time")
        found[code] = measure.frequency(time, session.vector("clk_ls"), corner.vdd / 2)
        swing.append(measure.swing_pct(session.vector("xc.n0"), 0.0, rail, time))
        print(f"# code {code}: {found[code] / 1e6:.3f} MHz")
    session.close()

    bench.figure("tap", tap)
    bench.figure("f_code0_mhz", found[0] / 1e6)
    bench.figure("f_code15_mhz", found[15] / 1e6)
    bench.figure("range_ratio", found[0] / found[15])
    bench.figure("swing_pct", min(swing))


if __name__ == "__main__":
    main()
