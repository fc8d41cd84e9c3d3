import csv
import hashlib
import json
import os
import re
import resource
import threading
import tomllib
from collections import namedtuple
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from napring import measure
from napring.search import neighbours, search_setting
from napring.session import Session

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "nap_ring.spice"
TAPS = ROOT / "trim" / "taps.csv"
SETTLED = ROOT / "trim" / "settled.csv"
CONFIG = ROOT / "signoff" / "nap_ring.toml"
LIMITS = ROOT / "signoff" / "nap_ring.limits.toml"
CORE_SCRIPT = ROOT / "layout" / "nap_core.tcl"

TARGET_HZ = 200e6
RAIL_BASE = 1.00
RAIL_STEP = 0.05


# REGULATOR STATE
# Each node that holds the regulator's state, with its guess from the tap's rail and the
# supply and the most it may move between the halves of a settled window. The table's
# columns, the deck's .ic, the saved vectors and the settle test all follow this tuple,
# and name a node by its last part.
StateNode = namedtuple("StateNode", "node guess limit")
STATE = (
    StateNode("xr.rail", lambda rail, supply: rail, 25e-6),
    StateNode("xr.xreg.pg", lambda rail, supply: supply - 1.0, 25e-6),
    StateNode("xr.xreg.mil", lambda rail, supply: rail, 25e-6),
    StateNode("xr.xreg.oa", lambda rail, supply: 0.8, 10e-6),   # see still_reasons
)
STATE_NODES = tuple(entry.node for entry in STATE)
STATE_NAMES = tuple(node.rsplit(".", 1)[-1] for node in STATE_NODES)


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vref: float
    ibias: float
    header: Path
    netlist: Path
    workdir: Path
    seed: str

    @classmethod
    def from_env(cls):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                               "SIGNOFF_VREF", "SIGNOFF_IBIAS") if not env.get(k)]
        if missing:
            raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
        return cls(name=env.get("SIGNOFF_CORNER", env["SIGNOFF_PROCESS"]),
                   process=env["SIGNOFF_PROCESS"],
                   vdd=float(env["SIGNOFF_VDD"]),
                   temp=float(env["SIGNOFF_TEMP"]),
                   vref=float(env["SIGNOFF_VREF"]),
                   ibias=float(env["SIGNOFF_IBIAS"]),
                   header=Path(env["SIGNOFF_HEADER"]),
                   netlist=Path(env["SIGNOFF_NETLIST"]),
                   workdir=Path(env["SIGNOFF_DIR"]),
                   seed=env.get("SIGNOFF_SEED", ""))


def read_tap(process, path=TAPS):
    """Rail tap of a process corner from the trim table."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(row for row in handle if not row.startswith("#"))]
    for row in rows:
        if row["process"] == process:
            tap = int(row["tap"])
            if not 0 <= tap <= 7:
                raise BenchError(f"tap {tap} of {process} is outside 0 to 7")
            return tap
    raise BenchError(f"no tap for process {process} in {path}")


def rail_of(tap):
    return RAIL_BASE + RAIL_STEP * tap


IDLE_CTRL = """* NAP_CTRL IDLE AFTER READY
* Settled decks start with the rail up and the gate open, where nap_ctrl only passes
* clk_ls through its clock gate, so they keep that cell, drive reg_en and ready from
* en, and put the other clock pins on clk_ls as their capacitance.
xidle_en en vss vss vdd vdd reg_en sky130_fd_sc_hd__buf_2
xidle_ready en vss vss vdd vdd ready sky130_fd_sc_hd__buf_1
xidle_gate clk_ls en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
cidle_clock clk_ls vss 18.4f   $ count gate, enable latch and seven flops, 4.2, 1.7 and 7 x 1.8 fF in the kit's Liberty"""


def top_subckt(idle=False):
    """nap_ring's own subcircuit; its cells come from the sign-off netlist.

    With idle, nap_ctrl is replaced by its state after ready (IDLE_CTRL).
    """
    lines = []
    for line in TOP.read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        if idle and line.startswith("xctrl "):
            lines.append(IDLE_CTRL)
            continue
        lines.append(line)
    return "\n".join(lines)


def bits(name, value, count, vdd, load_ns=None):
    """Static logic pins, each through 1 kOhm from its level.

    With load_ns the pins sit at 0 until then, as before a fuse load, and take their
    levels in 100 ps.
    """
    lines = []
    for k in range(count):
        level = f"{{{vdd}*(floor({value}/{2**k})-2*floor({value}/{2**(k+1)}))}}"
        if load_ns is not None:
            level = f"pwl(0 0 {load_ns}n 0 {load_ns + 0.1}n {level})"
        lines.append(f"v{name}{k} {name}{k}_src 0 {level}")
        lines.append(f"r{name}{k} {name}{k}_src {name}{k} 1k")
    return lines


DRIVER = ("xend {pin} {pin}_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
          "   $ pin driver, a real edge and source impedance",
          "xenu {pin} {pin}_src bench bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
          "   $ twice the nfet")


def driver(pin, source):
    """An inverter-sized pin driver from the bench supply, inverting its source."""
    return [f"v{pin} {pin}_src 0 {source}"] + [line.format(pin=pin).replace("xen", f"x{pin}")
                                               for line in DRIVER]


def deck(corner, tap, code=8, vdd=None, stop_ns=200, step_ps=20, save=("clk",),
         settled=None, enable_ns=None, disable_ns=None, ramp_ns=None, por_ns=None,
         trim_ns=None, ic=None, title="nap_ring frequency bench", fine=0):
    """A transient of the whole circuit around the sign-off run's models and cells.

    Code, fine and supply are parameters, so one session can step them. Three starts:
    - settled (default): rail and ring from .ic, nap_ctrl idle with its gate open.
      settled maps the names of STATE to their voltages. Without it they start from
      guesses and the first run settles them.
    - enable_ns: vdd up, everything off, the routed nap_ctrl, por_n released at
      half of enable_ns, en rising at enable_ns and falling at disable_ns if given.
      A control block can also pull en low by raising the source ven_stop.
    - ramp_ns: vdd, the references and en ramp up together from 0 over ramp_ns,
      with en tied high, the trim pins at 0 until trim_ns and por_n released at
      por_ns. ic maps nodes to their voltages at the start.
    """
    vdd = corner.vdd if vdd is None else vdd
    start = dict(zip(STATE_NAMES, guessed_state(tap, vdd).volts))
    start.update(settled or {})
    idle = enable_ns is None and ramp_ns is None

    # supplies, steady or ramped
    if ramp_ns is None:
        supply, reference, bias = "{supply}", f"{corner.vref}", f"{corner.ibias}"
    else:
        supply = f"pwl(0 0 {ramp_ns}n {{supply}})"
        reference = f"pwl(0 0 {ramp_ns}n {corner.vref})"
        bias = f"pwl(0 0 {ramp_ns}n {corner.ibias})"

    # pin drivers invert, so a source at supply holds its pin low
    if enable_ns is not None:
        en_src = f"pwl(0 {{supply}} {enable_ns}n {{supply}} {enable_ns + 0.1}n 0"
        if disable_ns is not None:
            en_src += f" {disable_ns}n 0 {disable_ns + 0.1}n {{supply}}"
        en_src += ")"
        por_src = f"pwl(0 {{supply}} {enable_ns / 2}n {{supply}} {enable_ns / 2 + 0.1}n 0)"
    elif ramp_ns is not None:
        if trim_ns is None or por_ns is None or not ramp_ns <= trim_ns < por_ns:
            raise BenchError("a ramp needs the trim pins loaded after it and before por_n rises")
        en_src = "0"
        por_src = f"pwl(0 {{supply}} {por_ns}n {{supply}} {por_ns + 0.1}n 0)"
    else:
        en_src, por_src = "0", "0"

    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             "* KLU runs the start-up with nap_ctrl about 1.2 times faster than the default solver,"
             "\n* and a settled deck 1.1 times",
             ".option klu",
             top_subckt(idle=idle),
             "",
             "* SUPPLY AND REFERENCES",
             f".param supply={vdd} code={code} fine={fine} tapval={tap} "
             + " ".join(f"{name}0={start[name]}" for name in STATE_NAMES),
             f"vdd vdd 0 {supply}",
             "* bench supply for the bias source and the pin drivers, kept out of i(vdd)",
             f"vbench bench 0 {supply}",
             f"vref vref_src 0 {reference}",
             "rref vref_src vref 10k",
             "cref vref 0 1p",
             f"ibias bench ibias {bias}",
             "rbias bench ibias 10meg",
             "cbias ibias 0 1p",
             "",
             "* ENABLE AND RESET DRIVERS, 100 ps edges"]
    enable = driver("en", en_src)
    if enable_ns is not None:
        enable[:1] = [f"ven en_pwl 0 {en_src}", "ven_stop en_src en_pwl 0"]
    lines += enable
    lines += driver("por_n", por_src)
    lines += ["", "* TRIM PINS"]
    lines += bits("tap", "tapval", 3, "supply", trim_ns)
    lines += bits("c", "code", 4, "supply", trim_ns)
    lines += bits("f", "fine", 4, "supply", trim_ns)
    lines += ["",
              "* DEVICE UNDER TEST AND LOAD",
              "xr vdd 0 en por_n tap0 tap1 tap2 c0 c1 c2 c3 f0 f1 f2 f3 vref ibias clk ready nap_ring",
              "cload clk 0 100f",
              "cready ready 0 10f   $ one gate and its wire",
              ""]
    if idle:
        lines += ["* SETTLED STATE",
                  ".ic " + " ".join(f"v({node})={{{name}0}}" for node, name in zip(STATE_NODES, STATE_NAMES)),
                  ".ic v(xr.xcore.n0)=0 v(xr.xcore.n2)=0 v(xr.xcore.n1)={rail0} v(xr.xcore.n3)={rail0}",
                  ""]
    if ramp_ns is not None and ic:
        lines += ["* STATE AT THE START", ".ic " + " ".join(f"v({node})={value:.4g}" for node, value in ic.items()), ""]
    lines += [".save " + " ".join(f"v({node})" for node in save) + " i(vdd)",
              f".tran {step_ps}p {stop_ns}n",
              ".end", ""]
    return "\n".join(lines)


SAVE = ("clk",) + STATE_NODES

# SETTLED RUNS
# 40 ps puts code 8 at typical 0.02% below its 20 ps frequency and costs 36% less CPU.
# Ratios of two runs at one step (drift, supply shift) lose most of that offset.
STEP_PS = 40
# Ten periods with each state node's limit half what twenty periods had bound the same rate
# of move, at about 40% less CPU. The halves keep their 0.01%, so they pass twice the rate of
# frequency drift that halves of ten periods did. The rail's 25 uV bounds the drift that
# comes through the rail to 0.005% (0.18%/mV at typical), and the settled check agreed
# within 0.003% on this window.
LEAD_PERIODS = 3          # run before the window from a table start
PERIODS = 10              # measured
WINDOW_PERIODS = 12       # planned after the run-in, two more than measured
EARLIEST_PERIODS = 2      # the window may not start before this
HALVES_LIMIT = 1e-4       # first and last five periods of the window, relative
EXTEND_NS = 25            # more after an unsettled window, in the same transient
EXTENSIONS = 24
KEPT_LEAD_NS = 100        # from an earlier run at another setting
SAMPLE_LEAD_NS = 150      # a mismatch sample from the nominal state, for its regulator offset
GUESS_LEAD_NS = 200       # from guessed voltages, and the window test runs on the slower starts
GUESS_HZ = 150e6          # plans the first window when nothing better is known
FINE_SPAN = 1.2           # fine range over a coarse step, about 6% over 5%, for the fine search's first guess


@dataclass(frozen=True)
class State:
    """Mean voltages of the STATE nodes over a settled window, and its frequency.

    A node's voltage reads as an attribute of its name (state.rail, state.pg).
    """
    volts: tuple
    f_hz: float

    def __post_init__(self):
        if len(self.volts) != len(STATE_NODES):
            raise BenchError(f"a state needs {len(STATE_NODES)} voltages, not {len(self.volts)}")

    def __getattr__(self, name):
        if name in STATE_NAMES:
            return self.volts[STATE_NAMES.index(name)]
        raise AttributeError(name)

    def moved(self, offset):
        return State(tuple(volt + step for volt, step in zip(self.volts, offset, strict=True)), self.f_hz)

    def minus(self, other):
        return tuple(mine - theirs for mine, theirs in zip(self.volts, other.volts, strict=True))


def guessed_state(tap, supply):
    return State(tuple(entry.guess(rail_of(tap), supply) for entry in STATE), GUESS_HZ)


SETTLED_FIELDS = ("corner", "tap", "vdd", "temp", "seed", "code") + STATE_NAMES + ("f_mhz",)


# CIRCUIT STAMP
STAMP_LINE = "# circuit "


def included_netlists(path=TOP, found=None):
    """The netlist and every file it includes, each once, in the order met."""
    found = [] if found is None else found
    path = Path(path).resolve()
    if path in found:
        return found
    found.append(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            included_netlists(path.parent / words[1].strip("\"'"), found)
    return found


def circuit_text(text):
    """SPICE text without its comments and blank lines."""
    lines = [re.split(r"\s\$", line, maxsplit=1)[0].rstrip() for line in text.splitlines()]
    return "\n".join(line for line in lines if line and not line.lstrip().startswith("*"))


def circuit_stamp():
    """A hash of what sets the settled state: the whole circuit's netlists, the core's
    layout script, the sign-off run's cells, SPICE settings and corners, and the
    settled deck's own parts (nap_ctrl's idle stand-in, drivers, loads, the .ic nodes).
    """
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    setup = {"library": config.get("library"), "spice": config.get("spice"),
             "cells": [{key: value for key, value in cell.items() if key not in ("bench", "reason")}
                       for cell in config.get("cell", [])],
             "corners": limits.get("corner")}
    reference = Corner(name="stamp", process="tt", vdd=1.8, temp=27, vref=0.9, ibias=5e-6,
                       header=Path("header.spice"), netlist=Path("netlist.spice"), workdir=Path("."), seed="")
    parts = [(path.name, circuit_text(path.read_text())) for path in included_netlists(TOP)]
    # the solver is left out, because KLU and the default solver agree to their round-off
    solved = [line for line in circuit_text(deck(reference, tap=0)).splitlines() if line.lower() != ".option klu"]
    parts += [(str(CORE_SCRIPT.relative_to(ROOT)), CORE_SCRIPT.read_text()),
              ("setup", json.dumps(setup, sort_keys=True)),
              ("deck", "\n".join(solved))]
    digest = hashlib.sha256()
    for name, text in parts:
        digest.update(f"{name}\n{len(text)}\n{text}\n".encode())
    return digest.hexdigest()[:16]


def _condition(corner, tap, vdd, temp, seed):
    return (corner, int(tap), round(float(vdd), 4), round(float(temp), 3), seed or "")


class SettledTable:
    """Settled states of the whole circuit from trim/settled.csv, which `make settled` writes.

    A state only starts a run. Every run still checks that its own window is settled.
    """

    def __init__(self, rows=()):
        self.groups = {}
        for row in rows:
            key = _condition(row["corner"], row["tap"], row["vdd"], row["temp"], row["seed"])
            state = State(tuple(float(row[name]) for name in STATE_NAMES), float(row["f_mhz"]) * 1e6)
            self.groups.setdefault(key, {})[int(row["code"])] = state

    @classmethod
    def read(cls, path=SETTLED, stamp=None):
        """The table at path, or an empty one where it was made from another circuit.

        stamp is this circuit's, circuit_stamp() unless given. A table without exactly
        one stamp line fails, because nothing tells whether it fits.
        """
        path = Path(path)
        if not path.is_file():
            print(f"# no settled-state table at {path}, every run settles from guessed voltages")
            return cls()
        lines = path.read_text().splitlines()
        stamps = [line[len(STAMP_LINE):].strip() for line in lines if line.startswith(STAMP_LINE)]
        if len(stamps) != 1:
            raise BenchError(f"{path} has {len(stamps)} circuit stamp lines, not one, so the circuit "
                             "it was made from is unknown: rewrite it with make settled")
        stamp = circuit_stamp() if stamp is None else stamp
        if stamps[0] != stamp:
            print(f"# {path} was made from another circuit (stamp {stamps[0]}, this one {stamp}), "
                  "every run settles from guessed voltages", flush=True)
            return cls()
        reader = csv.DictReader(line for line in lines if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != SETTLED_FIELDS:
            raise BenchError(f"{path} has columns {reader.fieldnames}, not {list(SETTLED_FIELDS)}")
        try:
            return cls(list(reader))
        except (TypeError, ValueError, KeyError) as error:
            raise BenchError(f"{path}: unreadable row: {error}") from error

    def moved(self, offset, ratio):
        """A copy with every state moved by offset (V, one a state node) and its frequency scaled."""
        table = SettledTable()
        table.groups = {key: {code: replace(state.moved(offset), f_hz=state.f_hz * ratio)
                              for code, state in states.items()}
                        for key, states in self.groups.items()}
        return table

    def group(self, corner, tap, vdd, temp, seed=""):
        """code -> State at one condition."""
        return self.groups.get(_condition(corner, tap, vdd, temp, seed), {})

    def state(self, corner, tap, vdd, temp, code, seed=""):
        """The state at a code, linear between tabulated codes (in period for the frequency)."""
        states = self.group(corner, tap, vdd, temp, seed)
        if not states:
            return None
        if code in states:
            return states[code]
        below = [known for known in states if known < code]
        above = [known for known in states if known > code]
        if not below or not above:
            return states[min(states, key=lambda known: abs(known - code))]
        low, high = states[max(below)], states[min(above)]
        weight = (code - max(below)) / (min(above) - max(below))

        def between(first, second):
            return first + weight * (second - first)

        period = between(1 / low.f_hz, 1 / high.f_hz)
        return State(tuple(between(first, second) for first, second in zip(low.volts, high.volts)),
                     1 / period)

    def between_supplies(self, corner, tap, vdd, temp, low, high, seed=""):
        """Adds the states at vdd, linear between those at two other supplies, where the table
        has none at vdd. Returns the codes added."""
        if self.group(corner, tap, vdd, temp, seed):
            return []
        below = self.group(corner, tap, low, temp, seed)
        above = self.group(corner, tap, high, temp, seed)
        weight = (vdd - low) / (high - low)
        added = {}
        for code in sorted(set(below) & set(above)):
            first, second = below[code], above[code]
            period = 1 / first.f_hz + weight * (1 / second.f_hz - 1 / first.f_hz)
            added[code] = State(tuple(a + weight * (b - a) for a, b in zip(first.volts, second.volts)),
                                1 / period)
        if added:
            self.groups[_condition(corner, tap, vdd, temp, seed)] = added
        return sorted(added)

    def nearest_code(self, corner, tap, vdd, temp, target_hz, codes=16, seed=""):
        """The code whose tabulated frequency lies nearest the target, a start for the search."""
        if not self.group(corner, tap, vdd, temp, seed):
            return None
        return min(range(codes), key=lambda code: abs(
            self.state(corner, tap, vdd, temp, code, seed).f_hz - target_hz))


@dataclass
class Window:
    freq: float
    duty: float
    state: State | None    # means over its last half
    reason: str            # why it is not settled, empty when it is


def open_bench(name, code=8, save=SAVE, table=None):
    """The corner, its table tap and a session on a settled-start deck written for it."""
    corner = Corner.from_env()
    tap = read_tap(corner.process)
    path = corner.workdir / f"{name}.sp"
    path.write_text(deck(corner, tap, code=code, save=save, title=f"nap_ring {name} bench"))
    spiceinit(corner.workdir)
    table = SettledTable.read() if table is None else table
    return corner, tap, Trimmer(Session(corner.workdir), path, corner, tap, table, code=code)


def spiceinit(folder):
    # written aside and moved in, so that a run starting beside it never reads half a file
    path = Path(folder, ".spiceinit")
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    part.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n")
    os.replace(part, path)


def figure(name, value):
    """One figure line, as the sign-off tool reads it."""
    if value != value:
        raise BenchError(f"{name} is NaN")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_note():
    """CPU seconds of this process so far, ngspice included, as a comment line."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)


def mean_between(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def still_reasons(moves, scale=1.0):
    """Why a window is not settled, from each state node's move between its halves (V by name).

    The rail alone is not enough. At a turn of the regulator's ringing it stands still
    while the OTA integrates its error into the driver gate oa. With the first regulator
    its pass gate, then the integrating node, moved about 3.5 mV/us per mV of rail error
    (typical, 1.62 V), so 5 uV over half a window bounded that error to about 30 uV, or
    0.006% of frequency. oa took 20 uV over halves of ten periods, now 10 uV over five: in
    the settled check at typical it moved about a fifth as much as the rail in the offset
    start's late windows, and at a quarter of that limit nearly every table start ran on once.
    The same window tells this at no extra CPU.
    """
    limits = {name: entry.limit * scale for name, entry in zip(STATE_NAMES, STATE)}
    return [f"{name} moves {1e3 * move:+.4f} mV across it" for name, move in moves.items()
            if abs(move) > limits[name]]


class Trimmer:
    """One ngspice session on a settled-start deck, run setting by setting (code and fine).

    A run starts from the settled-state table at its corner, tap, supply, temperature,
    seed and code, else from an earlier run at the same supply and temperature, else from
    guessed voltages. The table holds fine 0 alone, and a fine setting starts from its
    code's state there. A window that is not settled runs on in the same transient.
    """

    def __init__(self, session, deck_path, corner, tap, table=None, code=8, periods=PERIODS,
                 step_ps=STEP_PS):
        self.session = session
        self.corner = corner
        self.tap = tap
        self.table = SettledTable() if table is None else table
        self.code = code
        self.periods = periods
        self.step_ps = step_ps
        self.supply = corner.vdd
        self.temp = None
        self.halves_limit = HALVES_LIMIT
        self.still_scale = 1.0     # of every state node's limit
        self.kept_lead_ns = KEPT_LEAD_NS
        self.results = {}      # (code, fine) -> (Hz, duty %) of its last run
        self.states = {}       # (supply, temp, (code, fine)) -> State of its last run
        self.offsets = {}      # (supply, temp) -> found state minus the table's
        self.simulated_ns = 0.0
        self.tail_ns = 0.0     # room left in the transient after its window, for a later disturbance
        session.load(str(deck_path))

    @property
    def temperature(self):
        return self.corner.temp if self.temp is None else self.temp

    def where(self):
        return f"{self.supply:g} V, {self.temperature:g} C"

    def set(self, **params):
        for name, value in params.items():
            self.session.command(f"alterparam {name}={value}")

    def _analyse(self, stop_ns, step_ps):
        """A transient that pauses at stop_ns and can be resumed for EXTENSIONS more."""
        # reset restores the deck's own temperature, so set it again after each one
        self.session.command("delete all")
        self.session.command("reset")
        if self.temp is not None:
            self.session.command(f"option temp={self.temp}")
        self.session.command(f"stop when time > {stop_ns:.3f}n")
        self.session.command(f"tran {step_ps}p {stop_ns + EXTENSIONS * EXTEND_NS + self.tail_ns:.3f}n")

    def _extend(self, stop_ns):
        self.session.command("delete all")
        self.session.command(f"stop when time > {stop_ns:.3f}n")
        self.session.command("resume")

    def _table_state(self, code):
        """The table's state at this seed, else at the nominal sample, and which it is."""
        for seed in dict.fromkeys((self.corner.seed, "")):
            found = self.table.state(self.corner.name, self.tap, self.supply, self.temperature, code, seed)
            if found is not None:
                return found, seed
        return None, ""

    def _start(self, code, fine=0):
        """Start state, lead before the window in ns, and where the state came from."""
        condition = (self.supply, self.temperature)
        found, seed = self._table_state(code)
        if found is not None and condition in self.offsets:
            return found.moved(self.offsets[condition]), LEAD_PERIODS / found.f_hz * 1e9, "moved table"
        if found is not None and seed == self.corner.seed:
            return found, LEAD_PERIODS / found.f_hz * 1e9, "table"

        kept = [known for known in self.states if known[:2] == condition]
        if kept:
            nearest = self.states[min(kept, key=lambda known: (abs(known[2][0] - code),
                                                               abs(known[2][1] - fine)))]
            if (code, fine) in self.results:
                nearest = replace(nearest, f_hz=self.results[(code, fine)][0])
            return nearest, self.kept_lead_ns, "earlier run"

        # a sample whose own states are not tabulated
        if found is not None:
            return found, SAMPLE_LEAD_NS, "nominal table"
        return guessed_state(self.tap, self.supply), GUESS_LEAD_NS, "guessed"

    def settle(self):
        """Settles the deck's code from guessed voltages where the table has nothing to start from."""
        if not self.table.group(self.corner.name, self.tap, self.supply, self.temperature,
                                self.corner.seed):
            self.run(self.code)

    def run(self, code, fine=0, step_ps=None):
        """Frequency at clk over the last periods of a settled window, with the duty kept beside it."""
        step_ps = step_ps or self.step_ps
        state, lead_ns, source = self._start(code, fine)
        self.set(code=code, fine=fine, supply=self.supply,
                 **{f"{name}0": f"{volt:.6f}" for name, volt in zip(STATE_NAMES, state.volts)})
        stop_ns = lead_ns + WINDOW_PERIODS / state.f_hz * 1e9
        self._analyse(stop_ns, step_ps)
        for extension in range(EXTENSIONS + 1):
            window = self.window()
            if not window.reason:
                break
            if extension == EXTENSIONS:
                raise BenchError(f"{name_of(code, fine)} at {self.where()} is not settled "
                                 f"{stop_ns:.0f} ns after the {source} start: {window.reason}")
            stop_ns += EXTEND_NS
            print(f"# {name_of(code, fine)} at {self.where()}: {window.reason}, running on to {stop_ns:.0f} ns "
                  f"from the {source} start", flush=True)
            self._extend(stop_ns)
        # the paused transient is left as it is, but its breakpoint must not stop a later deck
        self.session.command("delete all")
        self.simulated_ns += float(self.session.vector("time")[-1]) * 1e9

        # later table starts at this supply and temperature take the offset found here
        table, _ = self._table_state(code)
        if table is not None:
            self.offsets[(self.supply, self.temperature)] = window.state.minus(table)
        self.states[(self.supply, self.temperature, (code, fine))] = window.state
        self.results[(code, fine)] = (window.freq, window.duty)
        return window.freq

    def window(self):
        """The last run's window at clk, its halves and the state over its second half."""
        time = self.session.vector("time")
        clk = self.session.vector("clk")
        level = self.supply / 2
        rises = measure.crossings(time, clk, level, "rise")
        if rises.size < 3:
            raise BenchError(f"clk rose {rises.size} times in {time[-1] * 1e9:.0f} ns at {self.where()}")
        try:
            freq = measure.frequency(time, clk, level, periods=self.periods)
            duty = measure.duty(time, clk, level, periods=self.periods)
        except measure.MeasureError as error:
            # too short a window, which running on mends
            return Window(float("nan"), float("nan"), None, str(error))

        rises = rises[-(self.periods + 1):]
        half = self.periods // 2
        middle = rises[half]
        first = half / (middle - rises[0])
        second = (self.periods - half) / (rises[-1] - middle)
        waves = [self.session.vector(node) for node in STATE_NODES]
        state = State(tuple(mean_between(time, wave, middle, rises[-1]) for wave in waves), freq)
        moves = [volt - mean_between(time, wave, rises[0], middle) for wave, volt in zip(waves, state.volts)]

        reasons = []
        if rises[0] < EARLIEST_PERIODS / freq:
            reasons.append(f"the window starts {rises[0] * freq:.1f} periods in")
        if abs(second / first - 1) > self.halves_limit:
            reasons.append(f"its halves differ by {100 * (second / first - 1):+.4f}%")
        reasons += still_reasons(dict(zip(STATE_NAMES, moves)), self.still_scale)
        return Window(freq, duty, state, ", ".join(reasons))

    def search(self, target_hz=TARGET_HZ):
        """The code search at fine 0, started where the table puts the target, then the fine search."""
        for seed in dict.fromkeys((self.corner.seed, "")):
            start = self.table.nearest_code(self.corner.name, self.tap, self.supply,
                                            self.temperature, target_hz, seed=seed)
            if start is not None:
                break
        return search_setting(self.run, target_hz=target_hz, start=start, span=FINE_SPAN)

    def neighbours(self, found):
        """The settings next to a search's kept one in frequency, at the search's supply and temperature."""
        return neighbours(self.run, found.code, found.fine, known=dict(found.probed), span=FINE_SPAN)


def name_of(code, fine=0):
    """A setting as the notes print it, the code alone at fine 0."""
    return f"code {code}" if fine == 0 else f"code {code} fine {fine}"


# SUPPLY DISTURBANCES
RECOVERED_PERIODS = 10    # at the end of a disturbed run, each within RECOVERED_LIMIT
RECOVERED_LIMIT = 0.01


def move_supply(trimmer, points, stop_ns):
    """Runs the transient that the trimmer left paused on to stop_ns, vdd following points.

    points are (ns, V) after the pause, as an ngspice PWL on vdd and on the bench supply,
    which stands for the system's own logic on vdd. Returns the whole run's time, clk,
    vdd and rail.
    """
    session = trimmer.session
    paused_ns = float(session.vector("time")[-1]) * 1e9
    times = [time for time, _ in points]
    if times[0] <= paused_ns or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"supply points {points} do not follow the pause at {paused_ns:.1f} ns")
    if stop_ns <= times[-1]:
        raise BenchError(f"the run stops at {stop_ns:.1f} ns, before the last supply point")

    # vdd is a plain source in the deck, and alter gives it a PWL from here on
    pwl = " ".join([f"0 {trimmer.supply:.4f}"] + [f"{time:.3f}n {volts:.4f}" for time, volts in points])
    for source in ("vdd", "vbench"):
        session.command(f"alter @{source}[pwl] = [ {pwl} ]")
    session.command(f"stop when time > {stop_ns:.3f}n")
    session.command("resume")
    session.command("delete all")

    time = session.vector("time")
    if time[-1] * 1e9 < stop_ns - 1:
        raise BenchError(f"the transient ended at {time[-1] * 1e9:.1f} ns, before {stop_ns:.1f} ns")
    trimmer.simulated_ns += time[-1] * 1e9 - paused_ns
    waves = {"time": time, "clk": session.vector("clk"), "vdd": session.vector("vdd"),
             "rail": session.vector("xr.rail")}
    if abs(np.interp(paused_ns * 1e-9, time, waves["vdd"]) - trimmer.supply) > 1e-6:
        raise BenchError(f"vdd is not at {trimmer.supply:g} V when the disturbance starts")
    return waves


def supply_response(waves, settled_hz, settled_rail, start, must_recover=False):
    """Every clk period that ends after start against the settled period, and the rail.

    Periods run rise to rise through half of the instantaneous vdd. Returns a dict of
    arrays (end of each period, its deviation and its vdd and rail means) and the worst
    of each. A clock that does not end within RECOVERED_LIMIT over its last
    RECOVERED_PERIODS fails the run with must_recover. Without it the clock is noted:
    those periods are in the worst figure, so where the row's limit is RECOVERED_LIMIT
    (the ramp) a circuit that never recovers still prints a figure that fails it.
    """
    time, vdd, rail = waves["time"], waves["vdd"], waves["rail"]
    try:
        ends, deviation = measure.period_deviation(time, waves["clk"], vdd / 2, 1 / settled_hz, start)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    if ends.size < RECOVERED_PERIODS + 1:
        raise BenchError(f"only {ends.size} clk periods after the disturbance started")
    starts = np.concatenate([[ends[0] - (1 + deviation[0]) / settled_hz], ends[:-1]])
    rail_mean = np.array([mean_between(time, rail, first, last) for first, last in zip(starts, ends)])
    vdd_mean = np.array([mean_between(time, vdd, first, last) for first, last in zip(starts, ends)])
    excursion = rail_mean - settled_rail

    tail = deviation[-RECOVERED_PERIODS:]
    if np.abs(tail).max() > RECOVERED_LIMIT:
        text = (f"clk is not back within {100 * RECOVERED_LIMIT:g}% at the end of the run: "
                f"its last {RECOVERED_PERIODS} periods deviate up to "
                f"{100 * tail[np.abs(tail).argmax()]:+.3f}%")
        if must_recover:
            raise BenchError(text)
        print(f"# {text}", flush=True)
    worst = int(np.abs(deviation).argmax())
    moved = int(np.abs(excursion).argmax())
    return {"end": ends, "deviation": deviation, "vdd": vdd_mean, "rail": excursion,
            "worst_pct": 100 * deviation[worst], "worst_at": ends[worst],
            "rail_mv": 1e3 * excursion[moved], "rail_at": ends[moved]}


def write_response(path, response, start, case=""):
    """Appends a response's periods to a small CSV in the run folder, for the plots."""
    path = Path(path)
    new = not path.is_file()
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(["case", "time_ns", "vdd_v", "rail_mv", "deviation_pct"])
        for end, vdd, rail, deviation in zip(response["end"], response["vdd"], response["rail"],
                                             response["deviation"]):
            writer.writerow([case, f"{(end - start) * 1e9:.4f}", f"{vdd:.5f}", f"{1e3 * rail:.4f}",
                             f"{100 * deviation:.5f}"])
