import importlib.util
import re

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
    assert ".param supply=1.8 code=7 tapval=3" in text
    assert ".ic v(xr.rail)={rail0}" in text
    assert "ven en_src 0 0" in text
    assert not any(line.lower().startswith(".include") and "nap_core" in line for line in text.splitlines())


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
