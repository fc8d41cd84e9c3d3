import importlib.util
import re

import numpy as np
import pytest

from napring import bench

from conftest import CASES, ROOT


def load_make_taps():
    spec = importlib.util.spec_from_file_location("make_taps", ROOT / "trim" / "make_taps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# TRIM TABLE

def test_tap_of_each_process():
    assert bench.read_tap("tt", CASES / "taps_three.csv") == 3
    assert bench.read_tap("ss", CASES / "taps_three.csv") == 5


def test_tap_out_of_range_fails():
    with pytest.raises(bench.BenchError, match="outside"):
        bench.read_tap("ff", CASES / "taps_three.csv")


def test_unknown_process_fails():
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.read_tap("nokit", CASES / "taps_three.csv")


def test_committed_table_covers_the_corners():
    for process in ("tt", "ss", "ff", "sf", "fs"):
        tap = bench.read_tap(process)
        assert 1.00 <= bench.rail_of(tap) <= 1.35


def test_crossing_of_known_curves():
    make_taps = load_make_taps()
    rails = make_taps.RAILS
    # hot is 4% fast at 1.00 V and 3% slow at 1.35 V, linear in between, so they cross at 1.20 V
    cold = {rail: 200e6 for rail in rails}
    hot = {rail: 200e6 * (1 + 0.04 - 0.07 * (rail - 1.0) / 0.35) for rail in rails}
    assert make_taps.crossing(cold, hot) == pytest.approx(1.20, abs=1e-9)


def straight_curves(rails, rail0, slope):
    """Cold flat at 200 MHz, hot falling by slope a volt through it at rail0."""
    cold = {rail: 200e6 for rail in rails}
    hot = {rail: 200e6 * (1 - slope * (rail - rail0)) for rail in rails}
    return cold, hot


def test_crossing_just_past_either_end_is_extrapolated():
    make_taps = load_make_taps()
    # 40% a volt, so the curves meet 10 mV past the top rail or below the bottom one
    for rail0 in (1.36, 0.99):
        cold, hot = straight_curves(make_taps.RAILS, rail0, 0.4)
        assert make_taps.crossing(cold, hot) == pytest.approx(rail0, abs=1e-9)


def test_crossing_over_half_a_tap_past_the_ends_fails():
    make_taps = load_make_taps()
    # a whole tap past the top
    cold, hot = straight_curves(make_taps.RAILS, 1.40, 0.4)
    with pytest.raises(SystemExit):
        make_taps.crossing(cold, hot)


def test_curves_that_never_cross_fail():
    make_taps = load_make_taps()
    flat = {rail: 200e6 for rail in make_taps.RAILS}
    fast = {rail: 201e6 for rail in make_taps.RAILS}
    with pytest.raises(SystemExit):
        make_taps.crossing(flat, fast)


# DECKS

def corner(tmp_path):
    return bench.Corner(name="typical", process="tt", vdd=1.8, temp=27, vref=0.9, ibias=5e-6,
                        header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        workdir=tmp_path, seed="")


def test_code_bits_decode_eleven():
    lines = bench.bits("c", "code", 4, "supply")
    expressions = [re.search(r"\{(.*)\}", line).group(1) for line in lines if line.startswith("vc")]
    values = [eval(e.replace("floor", "__import__('math').floor"), {}, {"supply": 1.0, "code": 11})
              for e in expressions]
    assert values == [1, 1, 0, 1]


def test_settled_deck_sets_state_and_enable(tmp_path):
    text = bench.deck(corner(tmp_path), tap=3, code=7)
    assert ".param supply=1.8 code=7 fine=0 tapval=3" in text
    assert ".ic v(xr.rail)={rail0}" in text
    assert "ven en_src 0 0" in text
    assert not any(line.lower().startswith(".include") and "nap_core" in line for line in text.splitlines())


def test_fine_pins_follow_their_parameter(tmp_path):
    text = bench.deck(corner(tmp_path), tap=3, code=7, fine=9)
    assert "code=7 fine=9 tapval=3" in text
    assert " c0 c1 c2 c3 f0 f1 f2 f3 vref " in text
    sources = [line for line in text.splitlines() if line.startswith("vf")]
    assert len(sources) == 4 and all("{supply*(floor(fine/" in line for line in sources)


def test_deck_follows_the_state_nodes(tmp_path, monkeypatch):
    state = bench.STATE + (bench.StateNode("xr.xreg.nm", lambda rail, supply: supply - 0.7, 5e-6),)
    monkeypatch.setattr(bench, "STATE", state)
    monkeypatch.setattr(bench, "STATE_NODES", tuple(entry.node for entry in state))
    monkeypatch.setattr(bench, "STATE_NAMES", ("rail", "pg", "mil", "oa", "nm"))
    text = bench.deck(corner(tmp_path), tap=3, settled={"nm": 0.95})
    assert (".ic v(xr.rail)={rail0} v(xr.xreg.pg)={pg0} v(xr.xreg.mil)={mil0} v(xr.xreg.oa)={oa0} "
            "v(xr.xreg.nm)={nm0}") in text
    assert "mil0=1.15 oa0=0.8 nm0=0.95" in text


def test_enable_deck_starts_off(tmp_path):
    text = bench.deck(corner(tmp_path), tap=3, enable_ns=20)
    assert ".ic" not in text
    assert "pwl(0 {supply} 20n {supply} 20.1n 0)" in text


def test_environment_must_come_from_the_sign_off_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.Corner.from_env()


def test_nan_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.figure("error_pct", float("nan"))


# SETTLED-STATE TABLE

STAMP = "0123456789abcdef"   # the stamp line of the table cases

def test_table_state_between_codes():
    table = bench.SettledTable.read(CASES / "settled_two.csv", stamp=STAMP)
    state = table.state("typical", 4, 1.8, 27, 5)
    assert state.pg == pytest.approx(1.0465)
    assert 1 / state.f_hz == pytest.approx((2 / 250e6 + 1 / 150e6) / 3)
    assert table.state("typical", 4, 1.8, 27, 15).f_hz == pytest.approx(150e6)


def test_states_between_supplies():
    rows = [{"corner": "fast_hot", "tap": 2, "vdd": vdd, "temp": 85, "seed": "", "code": 8,
             "rail": 1.1, "pg": pg, "mil": 1.1, "oa": 0.8, "f_mhz": mhz}
            for vdd, pg, mhz in ((1.62, 1.08, 232.8), (1.98, 1.50, 232.7))]
    table = bench.SettledTable(rows)
    assert table.between_supplies("fast_hot", 2, 1.8, 85, 1.62, 1.98) == [8]
    state = table.state("fast_hot", 2, 1.8, 85, 8)
    assert state.pg == pytest.approx(1.29)
    assert 232.7e6 < state.f_hz < 232.8e6
    # a supply already tabulated stays as it is
    assert table.between_supplies("fast_hot", 2, 1.62, 85, 1.62, 1.98) == []
    assert table.between_supplies("typical", 4, 1.8, 27, 1.62, 1.98) == []


def test_table_keys_need_every_field():
    table = bench.SettledTable.read(CASES / "settled_two.csv", stamp=STAMP)
    assert table.state("typical", 3, 1.8, 27, 0) is None
    assert table.state("typical", 4, 1.62, 27, 0) is None
    assert table.state("slow_cold", 4, 1.8, 27, 0) is None
    assert table.state("typical", 4, 1.8, 27, 0, seed="3").rail == pytest.approx(1.203)
    assert table.state("typical", 4, 1.8, -40, 2).f_hz == pytest.approx(205e6)


def test_table_start_for_the_search():
    table = bench.SettledTable.read(CASES / "settled_two.csv", stamp=STAMP)
    # 1/f is linear in the code between 4 ns and 6.667 ns, 5 ns falls at code 5.6
    assert table.nearest_code("typical", 4, 1.8, 27, 200e6) == 6
    assert table.nearest_code("typical", 4, 1.98, 27, 200e6) is None


def test_missing_table_is_empty(tmp_path, capsys):
    table = bench.SettledTable.read(tmp_path / "none.csv")
    assert table.state("typical", 4, 1.8, 27, 0) is None
    assert "settles from guessed voltages" in capsys.readouterr().out


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text(f"# circuit {STAMP}\ncorner,tap,code\ntypical,4,0\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.SettledTable.read(path, stamp=STAMP)


def test_table_of_another_circuit_is_ignored(capsys):
    table = bench.SettledTable.read(CASES / "settled_other_circuit.csv", stamp=STAMP)
    assert table.state("typical", 4, 1.8, 27, 0) is None
    notes = [line for line in capsys.readouterr().out.splitlines() if line.startswith("#")]
    assert len(notes) == 1
    assert "another circuit" in notes[0] and "guessed voltages" in notes[0]


def test_table_without_stamp_fails():
    # nothing tells whether such a table fits, and a rewrite with make settled mends it
    with pytest.raises(bench.BenchError, match="stamp"):
        bench.SettledTable.read(CASES / "settled_no_stamp.csv", stamp=STAMP)


def test_committed_table_is_read():
    bench.SettledTable.read()


def test_moved_table():
    table = bench.SettledTable.read(CASES / "settled_two.csv", stamp=STAMP)
    moved = table.moved((0.015, -0.03, -0.03, -0.03), 1.03)
    state = moved.state("typical", 4, 1.8, 27, 0)
    assert state.volts == pytest.approx((1.214, 1.016, 1.169, 0.77))
    assert state.f_hz == pytest.approx(257.5e6)


# CIRCUIT STAMP

def stamp_of(tmp_path, monkeypatch, block=None, top=None):
    for name in ("top.spice", "block.spice"):
        (tmp_path / name).write_text((CASES / "stamp" / name).read_text())
    if block:
        (tmp_path / "block.spice").write_text(block((tmp_path / "block.spice").read_text()))
    if top:
        (tmp_path / "top.spice").write_text(top((tmp_path / "top.spice").read_text()))
    monkeypatch.setattr(bench, "TOP", tmp_path / "top.spice")
    return bench.circuit_stamp()


def test_stamp_follows_the_included_netlists(tmp_path, monkeypatch):
    reference = stamp_of(tmp_path, monkeypatch)
    assert stamp_of(tmp_path, monkeypatch) == reference
    assert stamp_of(tmp_path, monkeypatch, block=lambda text: text.replace("10k   $", "12k   $")) != reference
    assert stamp_of(tmp_path, monkeypatch, top=lambda text: text.replace("10f", "20f")) != reference


def test_stamp_ignores_comments(tmp_path, monkeypatch):
    reference = stamp_of(tmp_path, monkeypatch)
    assert stamp_of(tmp_path, monkeypatch, block=lambda text: text.replace("upper leg", "upper resistor")
                    .replace("* PULL-UP", "* DIVIDER")) == reference


def test_stamp_ignores_the_solver_but_not_other_options(monkeypatch):
    reference = bench.circuit_stamp()
    original = bench.deck
    monkeypatch.setattr(bench, "deck", lambda *args, **kwargs: original(*args, **kwargs).replace(".option klu\n", ""))
    assert bench.circuit_stamp() == reference
    monkeypatch.setattr(bench, "deck", lambda *args, **kwargs: original(*args, **kwargs)
                        .replace(".option klu\n", ".option klu\n.option reltol=1e-3\n"))
    assert bench.circuit_stamp() != reference


def test_stamp_follows_the_core_script(monkeypatch):
    reference = bench.circuit_stamp()
    monkeypatch.setattr(bench, "CORE_SCRIPT", CASES / "stamp" / "block.spice")
    assert bench.circuit_stamp() != reference


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        stamp_of(tmp_path, monkeypatch, top=lambda text: text.replace("block.spice", "nokit.spice"))


# SETTLED RUNS

class RingSession:
    """Stands in for ngspice: clk runs faster with the rail, which settles from its start."""

    def __init__(self, rail=1.2, hz=200e6, per_volt=2.0, tau_ns=40.0):
        self.rail, self.hz, self.per_volt, self.tau = rail, hz, per_volt, tau_ns * 1e-9
        self.params = {}
        self.runs = []
        self.vectors = {}
        self.pause = self.end = float("inf")

    def load(self, path):
        pass

    def command(self, text):
        words = text.split()
        if words[0] == "alterparam":
            name, value = words[1].split("=")
            self.params[name] = float(value)
        elif words[:3] == ["stop", "when", "time"]:
            self.pause = float(words[4].rstrip("n")) * 1e-9
        elif words[0] == "tran":
            self.runs.append(dict(self.params))
            self.end = float(words[2].rstrip("n")) * 1e-9
            self._run(min(self.pause, self.end))
        elif words[0] == "resume":
            self._run(min(self.pause, self.end))
        return []

    def _run(self, stop):
        time = np.arange(0, stop, 5e-12)
        rail = self.rail + (self.params["rail0"] - self.rail) * np.exp(-time / self.tau)
        rate = self.hz * (1 + self.per_volt * (rail - self.rail))
        phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
        supply = self.params["supply"]
        self.vectors = {"time": time, "clk": supply * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * phase))),
                        "xr.rail": rail, "xr.xreg.pg": np.full(time.size, self.params["pg0"]),
                        "xr.xreg.mil": rail, "xr.xreg.oa": np.full(time.size, self.params["oa0"])}

    def vector(self, name):
        return self.vectors[name]


def trimmer_on(session, table, tmp_path):
    return bench.Trimmer(session, tmp_path / "deck.sp", corner(tmp_path), 4, table)


def one_state(rail, hz=200e6):
    return bench.SettledTable([{"corner": "typical", "tap": 4, "vdd": 1.8, "temp": 27, "seed": "",
                                "code": code, "rail": rail, "pg": 1.05, "mil": rail, "oa": 0.8,
                                "f_mhz": hz / 1e6}
                               for code in (7, 8)])


class LoopSession(RingSession):
    """A window at a turn of the rail's ringing: the rail stands still, the driver gate moves."""

    def __init__(self, dip=0.66e-3, swing=3e-3, ring_ns=500.0, turn_ns=174.0):
        super().__init__()
        self.dip, self.swing, self.ring, self.turn = dip, swing, ring_ns * 1e-9, turn_ns * 1e-9

    def _run(self, stop):
        super()._run(stop)
        angle = 2 * np.pi * (self.vectors["time"] - self.turn) / self.ring
        rail = self.rail - self.dip * np.cos(angle)
        rate = self.hz * (1 + self.per_volt * (rail - self.rail))
        phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(self.vectors["time"]))])
        self.vectors.update({"clk": self.params["supply"] * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * phase))),
                             "xr.rail": rail, "xr.xreg.mil": rail,
                             "xr.xreg.oa": self.params["oa0"] + self.swing * np.sin(angle)})


def window_at(session, tmp_path, stop_ns=199):
    """The window of ten periods before stop_ns, whose middle is the LoopSession's turn."""
    trimmer = trimmer_on(session, bench.SettledTable(), tmp_path)
    trimmer.set(supply=1.8, rail0=1.2, pg0=1.05, mil0=1.2, oa0=0.8)
    session.command(f"tran 40p {stop_ns}n")
    return trimmer.window()


def test_window_at_a_turn_of_the_rail_is_refused(tmp_path):
    window = window_at(LoopSession(), tmp_path)
    assert "oa moves" in window.reason
    assert "rail moves" not in window.reason and "halves" not in window.reason


def test_still_window_is_accepted(tmp_path):
    window = window_at(LoopSession(dip=0.0, swing=0.0), tmp_path)
    assert window.reason == ""
    assert window.state.oa == pytest.approx(0.8)


def test_table_start_runs_once(tmp_path):
    session = RingSession()
    trimmer = trimmer_on(session, one_state(1.2), tmp_path)
    assert trimmer.run(8) == pytest.approx(200e6, rel=1e-5)
    assert len(session.runs) == 1
    assert trimmer.simulated_ns == pytest.approx((bench.LEAD_PERIODS + bench.WINDOW_PERIODS) / 200e6 * 1e9)


def test_stale_table_runs_on_and_moves_later_starts(tmp_path, capsys):
    session = RingSession()
    trimmer = trimmer_on(session, one_state(1.205), tmp_path)
    # the run-on ends at the first window under the rail's limit, 7e-5 from the final frequency here
    assert trimmer.run(8) == pytest.approx(200e6, rel=1e-4)
    assert len(session.runs) == 1
    assert "running on to" in capsys.readouterr().out
    assert trimmer.simulated_ns > (bench.LEAD_PERIODS + bench.WINDOW_PERIODS) / 200e6 * 1e9 + bench.EXTEND_NS

    # the next code starts from the table moved by the offset found
    trimmer.run(7)
    assert session.runs[1]["rail0"] == pytest.approx(1.2, abs=1e-4)


def test_run_that_never_settles_fails(tmp_path):
    session = RingSession(tau_ns=500)
    trimmer = trimmer_on(session, one_state(1.21), tmp_path)
    with pytest.raises(bench.BenchError, match="is not settled"):
        trimmer.run(8)


def test_run_without_table_starts_from_guesses(tmp_path):
    session = RingSession()
    trimmer = trimmer_on(session, bench.SettledTable(), tmp_path)
    trimmer.run(8)
    assert session.runs[0]["pg0"] == pytest.approx(1.8 - 1.0)
    assert trimmer.simulated_ns >= bench.GUESS_LEAD_NS


def test_fine_setting_starts_from_its_code_in_the_table(tmp_path):
    session = RingSession()
    trimmer = trimmer_on(session, one_state(1.2), tmp_path)
    trimmer.run(8, 5)
    assert session.runs[0]["fine"] == 5 and session.runs[0]["code"] == 8
    assert session.runs[0]["rail0"] == pytest.approx(1.2)
    assert trimmer.simulated_ns == pytest.approx((bench.LEAD_PERIODS + bench.WINDOW_PERIODS) / 200e6 * 1e9)
    assert set(trimmer.results) == {(8, 5)}
    assert set(trimmer.states) == {(1.8, 27, (8, 5))}


def test_sample_starts_from_the_nominal_state_then_its_own_offset(tmp_path):
    session = RingSession(rail=1.203)
    sample = bench.Corner(**{**vars(corner(tmp_path)), "seed": "5"})
    trimmer = bench.Trimmer(session, tmp_path / "deck.sp", sample, 4, one_state(1.2))
    trimmer.run(8)
    assert trimmer.simulated_ns > bench.SAMPLE_LEAD_NS
    runs, simulated = len(session.runs), trimmer.simulated_ns
    trimmer.run(7)
    assert len(session.runs) == runs + 1
    assert session.runs[runs]["rail0"] == pytest.approx(1.203, abs=1e-4)
    assert trimmer.simulated_ns - simulated < 150


# SUPPLY DISTURBANCES

def disturbed(slow_by, recovered=True):
    """clk at 200 MHz on a 1.8 V supply, with periods 20 to 29 slowed, and the rail moving with them."""
    periods = np.full(80, 5e-9)
    periods[20:30] *= 1 + slow_by
    if not recovered:
        periods[-5:] *= 1 + slow_by
    rises = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    time = np.arange(0, rises[-1] + 2e-9, 10e-12)
    phase = np.interp(time, rises, np.arange(rises.size))
    clk = 1.8 * (np.mod(phase, 1) < 0.5)
    rail = 1.2 + 0.01 * ((phase >= 20) & (phase < 30))
    return {"time": time, "clk": clk, "vdd": np.full(time.size, 1.8), "rail": rail}


def test_supply_response_finds_the_worst_period_and_rail():
    response = bench.supply_response(disturbed(0.03), 200e6, 1.2, 40e-9)
    assert response["worst_pct"] == pytest.approx(3, rel=1e-3)
    assert response["rail_mv"] == pytest.approx(10, rel=1e-3)
    assert response["end"][0] > 40e-9
    assert 1e-9 + 20 * 5e-9 < response["worst_at"] < 1e-9 + 30 * 5.15e-9


def test_supply_response_notes_a_clock_that_does_not_recover(capsys):
    response = bench.supply_response(disturbed(0.03, recovered=False), 200e6, 1.2, 40e-9)
    assert "not back within 1%" in capsys.readouterr().out
    assert abs(response["worst_pct"]) >= 3 * 0.999


def test_supply_response_refuses_a_clock_that_must_recover():
    with pytest.raises(bench.BenchError, match="not back within 1%"):
        bench.supply_response(disturbed(0.015, recovered=False), 200e6, 1.2, 40e-9, must_recover=True)


def test_supply_response_table(tmp_path):
    response = bench.supply_response(disturbed(-0.02), 200e6, 1.2, 40e-9)
    path = tmp_path / "step.csv"
    bench.write_response(path, response, 40e-9, "up")
    bench.write_response(path, response, 40e-9, "down")
    lines = path.read_text().splitlines()
    assert lines[0] == "case,time_ns,vdd_v,rail_mv,deviation_pct"
    assert len(lines) == 1 + 2 * response["end"].size


def test_supply_points_must_follow_the_pause(tmp_path):
    session = RingSession()
    trimmer = trimmer_on(session, one_state(1.2), tmp_path)
    trimmer.run(8)
    with pytest.raises(bench.BenchError, match="do not follow"):
        bench.move_supply(trimmer, [(10, 1.8), (20, 1.9)], 400)
    paused = session.vectors["time"][-1] * 1e9
    with pytest.raises(bench.BenchError, match="before the last supply point"):
        bench.move_supply(trimmer, [(paused + 10, 1.8), (paused + 20, 1.9)], paused + 15)
