import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from napring import liberty, measure
from napring.bench import BenchError, spiceinit
from napring.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "spice" / "nap_ctrl_logic.v"
CTRL = ROOT / "spice" / "nap_ctrl.spice"
TOP = "nap_ctrl_logic_cosim"
FLAG = "known"
SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}
TIMEOUT_S = 3600


# VIEWS

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin: net


def read_logic(path=LOGIC):
    """Input and output ports of d_cosim's top, in order, and the cells of the logic."""
    text = Path(path).read_text()
    top = re.search(rf"^module {TOP} \((.*?)\);", text, re.MULTILINE | re.DOTALL)
    if not top:
        raise BenchError(f"no module {TOP} in {path}")
    ports = re.findall(r"^\s*(input|output)\s+wire\s+(\w+)", top.group(1), re.MULTILINE)
    inputs = [net for direction, net in ports if direction == "input"]
    outputs = [net for direction, net in ports if direction == "output"]
    if FLAG not in outputs or "por_n" not in inputs:
        raise BenchError(f"{path} lacks the por_n input or the {FLAG} flag")
    instances = [Instance(name, cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
                 for cell, name, pins in re.findall(r"^\s*(sky130_fd_sc_hd__\w+) (\w+) \((.*)\);$",
                                                    text, re.MULTILINE)]
    if not instances:
        raise BenchError(f"no kit cells in {path}")
    return inputs, outputs, instances


def kit_pins(cells):
    """Pin order of kit cells in the kit's SPICE library."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
        "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    pins = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] in cells:
            pins[words[1]] = words[2:]
    missing = set(cells) - set(pins)
    if missing:
        raise BenchError(f"the kit's SPICE lacks {sorted(missing)}")
    return pins


def read_ctrl(path=CTRL):
    """Ports and cell instances of the routed transistor view, with each pin's net."""
    lines = Path(path).read_text().splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt nap_ctrl ")]
    if len(header) != 1:
        raise BenchError(f"no subcircuit nap_ctrl in {path}")
    ports = header[0].split()[2:]
    words = [line.split() for line in lines if line.lower().startswith("x")]
    order = kit_pins({line[-1] for line in words})
    instances = []
    for line in words:
        nodes, cell = line[1:-1], line[-1]
        if len(nodes) != len(order[cell]):
            raise BenchError(f"{line[0]} has {len(nodes)} nodes where {cell} has {len(order[cell])} pins")
        instances.append(Instance(line[0], cell, dict(zip(order[cell], nodes))))
    return ports, instances


# SUBCIRCUIT

def subcircuit(corner, vvp, logic=LOGIC, ctrl=CTRL):
    """nap_ctrl_cosim: the routed cells outside the logic view as transistors, the rest in Icarus.

    The bridges take their times from the kit's Liberty at the corner's supply. Nets into
    Icarus keep the input capacitance of the cells that left them.
    """
    inputs, outputs, logic_cells = read_logic(logic)
    ports, ctrl_cells = read_ctrl(ctrl)
    names = {cell.name for cell in logic_cells}
    missing = names - {cell.name for cell in ctrl_cells}
    if missing:
        raise BenchError(f"{sorted(missing)} of {logic.name} are not in {ctrl.name}; rerun spice/make_nap_ctrl.py")
    analog = [cell for cell in ctrl_cells if cell.name not in names]

    path = liberty.library_path(corner.process, corner.vdd, corner.temp)
    library = liberty.Library(path)

    def input_load(net, cells):
        return sum(library.pin(cell.cell, pin).capacitance
                   for cell in cells for pin, node in cell.pins.items()
                   if node == net and pin not in SUPPLY_PINS
                   and library.pin(cell.cell, pin).direction == "input")

    # one inverter delay at fanout one, for the first gate that the kit's functional models leave out
    inverter = "sky130_fd_sc_hd__inv_1"
    fanout = library.pin(inverter, "A").capacitance
    gate_ns = 0.5 * sum(library.delay(inverter, "Y", library.output_slew(inverter, "Y", fanout, edge),
                                      fanout, edge) for edge in ("rise", "fall"))

    half = corner.vdd / 2
    logic_outputs = [net for net in outputs if net != FLAG]
    lines = [f".subckt nap_ctrl_cosim {' '.join(ports)}",
             f"* {len(analog)} routed cells as transistors, {len(logic_cells)} in Icarus ({logic.name});",
             f"* bridge times from {path.name}",
             ""]
    lines += [f"{cell.name} {' '.join(cell.pins.values())} {cell.cell}" for cell in analog]

    # into Icarus
    lines += ["", "* INTO ICARUS"]
    for net in inputs:
        load = input_load(net, logic_cells)
        if load > 0:
            lines.append(f"cin_{net} {net} vss {load * 1e3:.3f}f   $ Icarus cells' input pins")
    lines += [f"ain [{' '.join(inputs)}] [{' '.join(net + '_d' for net in inputs)}] nap_ctrl_adc",
              f".model nap_ctrl_adc adc_bridge(in_low={half:.4g} in_high={half:.4g} "
              f"rise_delay={gate_ns:.4g}n fall_delay={gate_ns:.4g}n)   $ an inv_1 at fanout one"]

    # the logic
    lines += ["", "* ICARUS",
              f"alogic [{' '.join(net + '_d' for net in inputs)}] "
              f"[{' '.join(net + '_d' for net in logic_outputs)} {FLAG}] nap_ctrl_logic",
              "* the kit's flop models give 0.1 ns from clock to output, gates none",
              "* named from the run folder, because ngspice lost the module's ports with some",
              "* lengths of an absolute path (66 to 68 characters here)",
              f'.model nap_ctrl_logic d_cosim(simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1p)']

    # out of Icarus, each edge that of the driving cell into its transistor loads
    lines += ["", "* OUT OF ICARUS"]
    drivers = {net: (cell.cell, pin) for cell in logic_cells for pin, net in cell.pins.items()
               if library.pin(cell.cell, pin).direction == "output"}
    for net in logic_outputs:
        cell, pin = drivers[net]
        load = input_load(net, analog)
        rise, fall = (library.output_slew(cell, pin, load, edge) / liberty.SLEW_SHARE for edge in ("rise", "fall"))
        lines += [f"aout_{net} [{net}_d] [{net}] nap_ctrl_dac_{net}",
                  f".model nap_ctrl_dac_{net} dac_bridge(out_low=0 out_high={corner.vdd:.4g} "
                  f"out_undef={half:.4g} t_rise={rise:.4g}n t_fall={fall:.4g}n)"
                  f"   $ {cell.split('__')[1]} {pin} into {load * 1e3:.2f} fF"]
    lines += [".ends nap_ctrl_cosim", ""]
    return "\n".join(lines)


def use(deck, subckt):
    """A deck of bench.deck() with nap_ctrl co-simulated."""
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("xctrl ") and line.endswith(" nap_ctrl")]
    end = [k for k, line in enumerate(lines) if line.startswith(".ends nap_ring")]
    if len(found) != 1 or len(end) != 1:
        raise BenchError("the deck has no routed nap_ctrl to replace")
    lines[found[0]] += "_cosim"
    lines[end[0] + 1:end[0] + 1] = ["", subckt]
    return "\n".join(lines) + "\n"


# ICARUS

def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing {model}")
    return models


def compile_logic(workdir, logic=LOGIC):
    """Builds the logic's vvp file in the run's folder; returns its path."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    binary = Path(workdir).resolve() / "nap_ctrl_logic.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
               "-s", TOP, "-o", str(binary), str(logic)] + [str(model) for model in cell_models()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on {logic.name} (exit {result.returncode}): {result.stderr[-1000:]}")
    return binary


# BATCH RUNS

_ERRORS = re.compile(r"\berror\b|cannot recover|fatal|aborted|undefined parameter|timestep too small",
                     re.IGNORECASE)
# Icarus may run ahead of SPICE by part of a time step after an output, and its shim
# reports that as an error
_REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")


# ngspice's warning when the logic has no ports, so that such a run stops at once
_NO_PORTS = re.compile(r"mismatched XSPICE/co-simulator (input|output) counts")
POLL_S = 0.5


def _read(stream, parts):
    for line in stream:
        parts.append(line)


def run(deck_path, log_path, step):
    """Runs one deck in ngspice batch mode in its folder; returns its output and CPU seconds.

    Co-simulated decks run in a process of their own, because Icarus cannot be started
    twice in one. The CPU time is the child's own, so runs may go side by side. A run
    whose logic has no ports is ended as soon as ngspice says so, and fails.
    """
    deck_path = Path(deck_path)
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               errors="replace")
    out, err = [], []
    readers = [threading.Thread(target=_read, args=(stream, parts), daemon=True)
               for stream, parts in ((process.stdout, out), (process.stderr, err))]
    for reader in readers:
        reader.start()
    started, unconnected = time.monotonic(), False
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if not unconnected and _NO_PORTS.search("".join(out[:200])):
            unconnected = True
            process.kill()
        elif time.monotonic() - started > TIMEOUT_S:
            process.kill()
            os.wait4(process.pid, 0)
            raise BenchError(f"{deck_path.name} did not finish in {TIMEOUT_S} s")
        time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    for reader in readers:
        reader.join(timeout=10)
    output = "".join(out) + "".join(err)
    Path(log_path).write_text(output)
    if unconnected or _NO_PORTS.search(output):
        raise BenchError(f"{deck_path.name}: the logic in Icarus has no ports")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {deck_path.name}: "
                         + " | ".join(output.splitlines()[-4:]))
    check_output(output, step, deck_path.name)
    return output, usage.ru_utime + usage.ru_stime


def check_output(output, step, name="the deck"):
    """Fails on ngspice's errors, and on Icarus running ahead of SPICE by more than a step."""
    ahead = [float(icarus) - float(spice) for icarus, spice in _REVERSAL.findall(output)]
    if ahead and max(ahead) > step:
        raise BenchError(f"{name}: Icarus ran {max(ahead) * 1e12:.0f} ps ahead of SPICE, "
                         f"more than the {step * 1e12:.0f} ps step")
    errors = [line for line in _REVERSAL.sub("", output).splitlines()
              if _ERRORS.search(line) and not line.lstrip().lower().startswith(("warning", "note"))]
    if errors:
        raise BenchError(f"ngspice failed on {name}: " + " | ".join(errors[-4:]))


def until_ready(half, periods=0, then_ns=0):
    """Control lines that run until ready rises, and on for a number of clk periods or
    nanoseconds.

    The period is the mean of clk_ls from its first rise to ready, 81 periods, which
    is longer than the final one while the ring starts.
    """
    lines = [f"stop when v(ready) > {half:.4g}", "run"]
    if then_ns:
        lines += [f"let ctl_next = time[length(time) - 1] + {then_ns}n",
                  "delete all",
                  "stop when time > $&ctl_next",
                  "resume"]
    elif periods:
        lines += [f"meas tran ctl_first when v(xr.clk_ls)={half:.4g} rise=1",
                  "let ctl_ready = time[length(time) - 1]",
                  f"let ctl_next = ctl_ready + {periods} * (ctl_ready - ctl_first) / 81",
                  "delete all",
                  "stop when time > $&ctl_next",
                  "resume"]
    return lines


def then_disable(half, supply, tail_ns=50):
    """Control lines that pull en low now and run until tail_ns after reg_en falls."""
    return [f"alter ven_stop dc = {supply:.4g}",
            "delete all",
            f"stop when v(xr.reg_en) < {half:.4g}",
            "resume",
            f"let ctl_end = time[length(time) - 1] + {tail_ns}n",
            "delete all",
            "stop when time > $&ctl_end",
            "resume"]


def control(deck, raw, steps=("run",), events=()):
    """Replaces the deck's end with a control block: the steps, the raw file and the events."""
    lines = deck.rstrip().splitlines()
    if lines[-1].lower() != ".end":
        raise BenchError("the deck does not end with .end")
    block = [".control", *steps, f"write {raw}"]
    block += [f"eprint {node}" for node in events]
    return "\n".join(lines[:-1] + block + [".endc", ".end", ""])


def events(output, node):
    """(time, value) of one event node from eprint's listing."""
    lines = output.splitlines()
    for start, line in enumerate(lines):
        if line.strip() == "Time or Step" and start + 1 < len(lines) \
                and lines[start + 1].strip().lower() == node.lower():
            break
    else:
        return []
    found = []
    for line in lines[start + 2:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"[-+0-9.eE]+", words[0]):
            break
        found.append((float(words[0]), words[1]))
    return found


def unknown_after(output, node, release):
    """Seconds after release during which the flag was not a strong one; fails without a listing."""
    listing = events(output, node)
    if not listing:
        raise BenchError(f"no events of {node} in the ngspice output")
    before = [value for time, value in listing if time <= release]
    if not before or before[-1] != "1s":
        return float("inf")
    bad, since = 0.0, None
    for time, value in listing:
        if time <= release:
            continue
        if value != "1s" and since is None:
            since = time
        elif value == "1s" and since is not None:
            bad += time - since
            since = None
    return float("inf") if since is not None else bad


# CO-SIMULATED RUNS
# The start-up runs' largest step. At 80 ps the start-up bench took 25% less CPU at typical
# and tap 7, but its after-ready figure moved from 0.225% to 0.340% with the step's scatter.
STEP_PS = 50

_compiled = set()  # run folders whose vvp file this process built

def simulate(corner, deck, name, steps=("run",), step_ps=STEP_PS, cosim=True, releases=1):
    """Runs a deck of bench.deck() in its own ngspice process, with nap_ctrl co-simulated
    unless cosim is false.

    The deck must save por_n, which must rise exactly releases times. Returns the saved
    waves by lower-case name and the run's CPU seconds. A co-simulated run fails if an
    output of the logic is x or z after por_n first rises.
    """
    folder = Path(corner.workdir)
    spiceinit(folder)
    raw = f"{name}.raw"
    if cosim:
        if folder not in _compiled:
            compile_logic(folder)
            _compiled.add(folder)
        binary = folder / "nap_ctrl_logic.vvp"
        # ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices, which takes 1.4
        # times the steps; xtrtol keeps the all-transistor runs' 7, and the cosim bench
        # checks the result against them
        steps = ["set xtrtol=7", *steps]
        deck = control(use(deck, subcircuit(corner, binary)), raw, steps, events=[f"xr.xctrl.{FLAG}"])
    else:
        deck = control(deck, raw, steps)
    (folder / f"{name}.sp").write_text(deck)
    output, cpu = run(folder / f"{name}.sp", folder / f"{name}.log", step_ps * 1e-12)
    waves = read_raw(folder / raw)
    if "v(por_n)" not in waves:
        raise BenchError(f"{name}: por_n is not saved")
    release = measure.crossings(waves["time"], waves["v(por_n)"], corner.vdd / 2, "rise")
    if len(release) != releases:
        raise BenchError(f"{name}: por_n rose {len(release)} times, not {releases}")
    if cosim:
        unknown = unknown_after(output, f"xr.xctrl.{FLAG}", release[0])
        if unknown > 0:
            raise BenchError(f"{name}: an output of the logic in Icarus was x or z for {unknown * 1e9:.3g} ns "
                             "after por_n rose")
    print(f"# {name}: {cpu:.0f} CPU seconds for {waves['time'][-1] * 1e9:.0f} ns", flush=True)
    return waves, cpu
