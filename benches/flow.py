import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "nap_ctrl.sdc"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "nap_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "nap_ctrl" / "base"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
TIMEOUT_S = 3600

# One corner a session, as the sign-off timer loads them, on the routed block and its extraction.
STA = """\
read_liberty {library}
read_db {results}/6_final.odb
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -violators
puts "== into {latch}"
report_checks -path_delay max -to [get_pins {latch}/D] -digits 4
puts "== from {latch}"
report_checks -path_delay max -from [get_cells {latch}] -digits 4
"""
# reg_en's latch, open while clk_ls is low, which may borrow time from the low phase
LATCH = "enable_latch"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, **options):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, **options)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} did not finish in {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(command[:3])} failed (exit {result.returncode}); see {log}")
    return result.stdout


def metric(path, key):
    try:
        return json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {path}")


def latch_paths(output, latch=LATCH):
    """Time borrowed by the latch and the setup slack of the path that starts at it, from
    the two reports of an STA session.
    """
    parts = re.split(rf"^== (into|from) {latch}$", output, flags=re.MULTILINE)
    reports = dict(zip(parts[1::2], parts[2::2]))
    if set(reports) != {"into", "from"}:
        raise ValueError(f"no reports into and from {latch}")
    into, after = reports["into"], reports["from"]
    if not re.search(rf"^Endpoint: {latch} ", into, re.MULTILINE) \
            or not re.search(rf"^Startpoint: {latch} ", after, re.MULTILINE):
        raise ValueError(f"the reports do not end and start at {latch}")
    borrow = re.findall(r"^actual time borrow\s+(-?[\d.]+)$", into, re.MULTILINE)
    slack = re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)$", after, re.MULTILINE)
    if len(borrow) != 1 or len(slack) != 1:
        raise ValueError(f"{len(borrow)} borrow and {len(slack)} slack lines for {latch}")
    return float(borrow[0]), float(slack[0])


def main():
    for tool in ("make", "openroad", "yosys", "ngspice"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is unset")
    pdk = Path(os.environ["PDK_ROOT"])
    cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))

    # STOCK FLOW, from an empty folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"NUM_CORES={cores}"], WORK / "flow.log", cwd=ROOT)

    # ROUTING
    drc = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets")
    print(f"# detailed route: {drc} DRC errors, {antenna} nets over the antenna rule")

    # TIMING
    setup, hold, borrow, after = {}, {}, {}, {}
    for corner, view in CORNERS.items():
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(STA.format(library=pdk / LIBRARY.format(view), results=RESULTS, sdc=SDC, latch=LATCH))
        output = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], WORK / f"sta_{corner}.log", cwd=ROOT)
        found = dict(re.findall(r"^worst slack (max|min) (-?[\d.]+)$", output, re.MULTILINE))
        if set(found) != {"max", "min"}:
            fail(f"no worst slack in {WORK / f'sta_{corner}.log'}")
        setup[corner], hold[corner] = float(found["max"]), float(found["min"])
        try:
            borrow[corner], after[corner] = latch_paths(output)
        except ValueError as error:
            fail(f"{error} in {WORK / f'sta_{corner}.log'}")
        print(f"# {corner} ({view}): setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, "
              f"{LATCH} borrows {borrow[corner]:.3f} ns, path after it {after[corner]:.3f} ns")

    # SPICE AND LOGIC VIEWS
    run([sys.executable, str(ROOT / "spice" / "make_nap_ctrl.py"), "--results", str(RESULTS), "--check"],
        WORK / "spice_check.log", cwd=ROOT)
    cells = metric(LOGS / "6_report.json", "finish__design__instance__count__stdcell")
    area = metric(LOGS / "6_report.json", "finish__design__instance__area__stdcell")
    print(f"# {cells} cells with taps, {area:.1f} um2 placed, spice/nap_ctrl.spice and "
          "spice/nap_ctrl_logic.v match")

    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(setup.values()):.4g}")
    print(f"hold_slack_ns = {min(hold.values()):.4g}")
    print(f"latch_borrow_ns = {max(borrow.values()):.4g}")
    print(f"after_latch_slack_ns = {min(after.values()):.4g}")


if __name__ == "__main__":
    main()
