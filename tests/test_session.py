import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from conftest import CASES, ROOT
from napring.measure import frequency
from napring.search import search_code
from napring.session import Session, SessionError, find_library

TRAN = "tran 10p 12n 0 uic"


def ring_frequency(session, code):
    session.command(f"alterparam code={code}")
    session.command("reset")
    session.command(TRAN)
    return frequency(session.vector("time"), session.vector("v(n0)"), 0.9, periods=3)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    # A missing libngspice raises SessionError here, which fails every test below.
    session = Session(tmp_path_factory.mktemp("ring3"))
    session.load(CASES / "ring3.cir")
    return session


# KIT RING

def test_larger_load_code_slows_the_ring(ring):
    fast = ring_frequency(ring, 0)
    slow = ring_frequency(ring, 4)
    assert 0.2e9 < slow < 0.8 * fast < 8e9
    assert ring_frequency(ring, 0) == pytest.approx(fast, rel=1e-9)
    assert ring.plot.startswith("tran")
    assert "Circuit: three-stage kit inverter ring" in ring.output()


def test_search_on_the_ring(ring):
    measured = {}

    def measure(code):
        measured[code] = ring_frequency(ring, code)
        return measured[code]

    result = search_code(measure, target_hz=800e6, codes=16)
    assert result.fits
    assert result.probed == measured
    assert result.frequency == measured[result.code]

    # the neighbours are no nearer, checked with runs of their own
    error = abs(result.frequency - 800e6)
    for neighbour in (result.code - 1, result.code + 1):
        if 0 <= neighbour < 16:
            assert abs(ring_frequency(ring, neighbour) - 800e6) >= error


def test_failed_commands_raise(ring):
    with pytest.raises(SessionError, match="not found"):
        ring.command("alterparam nokey=1")
    with pytest.raises(SessionError, match="no such command"):
        ring.command("frobnicate")
    with pytest.raises(SessionError, match="no vector"):
        ring.vector("v(n7)")
    with pytest.raises(SessionError, match="no deck"):
        ring.load("absent.cir")
    with pytest.raises(SessionError, match="background"):
        ring.command("bg_run")
    assert ring_frequency(ring, 0) > 0


# SESSION LIFETIME

def test_new_session_takes_over(ring, tmp_path):
    session = Session(tmp_path)
    with pytest.raises(SessionError, match="newer Session"):
        ring.command("echo still here")

    session.load(CASES / "rc_step.cir")
    session.command("run")
    time, out = session.vector("time"), session.vector("v(out)")
    assert np.interp(1e-9 + 1e-12, time, out) == pytest.approx(1 - np.exp(-1), rel=0.01)
    session.close()
    with pytest.raises(SessionError, match="closed"):
        session.command("echo closed")


def test_controlled_exit_does_not_end_python(tmp_path):
    # run apart, so that this process keeps its own ngspice instance
    script = textwrap.dedent(f"""
        from napring.session import Session, SessionError
        session = Session({str(tmp_path)!r})
        try:
            session.command("source {tmp_path}/absent.cir")
        except SessionError as error:
            print("EXIT", error)
        try:
            session.command("echo again")
        except SessionError as error:
            print("CLOSED", error)
        session = Session({str(tmp_path)!r})
        session.load({str(CASES / "rc_step.cir")!r})
        session.command("run")
        print("POINTS", len(session.vector("time")))
        try:
            session.command("quit")
        except SessionError as error:
            print("QUIT", error)
    """)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("EXIT") and "controlled exit" in line for line in lines), result.stdout
    assert any(line.startswith("CLOSED") for line in lines), result.stdout
    assert any(line.startswith("POINTS") and int(line.split()[1]) > 100 for line in lines), result.stdout
    assert any(line.startswith("QUIT") and "quit" in line for line in lines), result.stdout


def test_missing_library_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libngspice.so"))
    with pytest.raises(SessionError, match="NGSPICE_LIBRARY"):
        find_library()
