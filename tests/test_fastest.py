import importlib.util
import sys

import numpy as np
import pytest

from napring import measure

from conftest import ROOT


def fastest_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("fastest", ROOT / "benches" / "fastest.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(periods, start=50e-9, step=1e-12):
    """A square wave with the given rise-to-rise periods, half high, from start."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0, rises[-1] + periods[-1], step)
    index = np.searchsorted(rises, time, side="right") - 1
    inside = (index >= 0) & (index < len(periods))
    phase = time - rises[np.clip(index, 0, len(rises) - 1)]
    high = inside & (phase < 0.5 * np.asarray(periods)[np.clip(index, 0, len(periods) - 1)])
    return time, np.where(high, 1.8, 0.0)


def test_start_peak_finds_the_overshoot():
    fastest = fastest_bench()
    settled = 2.25e-9
    # slow first edges, a dip to 2.2 ns while the rail overshoots, then settled
    periods = [6e-9, 4e-9, 3e-9, 2.4e-9, 2.2e-9, 2.21e-9, 2.3e-9] + [settled] * 30
    time, wave = clock(periods)
    peak, at, tail = fastest.start_peak(time, wave, 0.9, 20e-9)
    assert 1 / peak == pytest.approx(2.2e-9, rel=1e-3)
    assert at == pytest.approx(50e-9 + sum(periods[:4]), abs=10e-12)
    assert tail == pytest.approx(1 / settled, rel=1e-3)


def test_start_peak_ignores_edges_before_enable():
    fastest = fastest_bench()
    time, wave = clock([1e-9, 1e-9] + [2.25e-9] * 30, start=5e-9)
    peak, _, _ = fastest.start_peak(time, wave, 0.9, 8e-9)
    assert 1 / peak == pytest.approx(2.25e-9, rel=1e-3)


def test_start_peak_needs_a_tail():
    fastest = fastest_bench()
    time, wave = clock([3e-9] * 10)
    with pytest.raises(measure.MeasureError, match="rose"):
        fastest.start_peak(time, wave, 0.9, 20e-9)


def test_start_phases_find_the_shortest_high_and_low():
    fastest = fastest_bench()
    time, wave = clock([4e-9, 2e-9, 3e-9, 3e-9])
    high, low = fastest.start_phases(time, wave, 0.9, 20e-9)
    assert high == pytest.approx(1e-9, abs=5e-12)
    assert low == pytest.approx(1e-9, abs=5e-12)
