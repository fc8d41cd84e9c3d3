import importlib.util

import numpy as np
import pytest

from napring import bench

from conftest import ROOT

VDD = 1.8
PERIOD = 5e-9
EDGE = 50e-12
ENABLE = 50e-9
READY_CYCLE = 82       # clk_ls rises before the gate opens
RUN_CYCLES = 40        # clk periods from ready to en falling


def load_startup():
    spec = importlib.util.spec_from_file_location("startup", ROOT / "benches" / "startup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pulses(time, rises, falls):
    """A wave through the given edges, each EDGE long, low outside them."""
    corners = [(time[0], 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.append((time[-1], 0.0))
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def level(time, rise, fall=None):
    wave = np.clip((time - rise) / EDGE + 0.5, 0, 1)
    if fall is not None:
        wave = wave - np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * wave


def start_up(slow_cycle=None, slow_by=0.0):
    """clk_ls slowing in from en, clk gated from ready, one clk period slowed if asked."""
    cycles = READY_CYCLE + RUN_CYCLES + 3
    periods = PERIOD * (1 + 0.3 * np.exp(-np.arange(cycles) / 8))
    if slow_cycle is not None:
        periods[READY_CYCLE + slow_cycle] *= 1 + slow_by
    rises = ENABLE + 10e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    falls = rises[:-1] + periods / 2

    ready = rises[READY_CYCLE] - 0.3 * PERIOD
    disable = rises[READY_CYCLE + RUN_CYCLES] + 0.7 * PERIOD
    stop = rises[-1] + 2 * PERIOD
    time = np.arange(0, stop + 10e-9, 10e-12)

    # the last clk_ls pulse is cut short by the clear, and clk stops at the gate
    ls_falls = falls.copy()
    ls_falls[-1] = rises[-2] + 0.1 * PERIOD
    gated = slice(READY_CYCLE, READY_CYCLE + RUN_CYCLES + 1)
    return {"time": time,
            "v(clk)": pulses(time, rises[gated], falls[gated]),
            "v(en)": level(time, ENABLE, disable),
            "v(ready)": level(time, ready),
            "v(xr.reg_en)": level(time, ENABLE, stop),
            "v(xr.clk_ls)": pulses(time, rises[:-1], ls_falls)}


def test_settled_start_has_no_deviation_after_ready():
    figures = load_startup().analyse(start_up(), VDD / 2)
    assert figures["after_ready_pct"] < 0.01
    assert figures["min_phase_pct"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("slow_by", [0.015, -0.02])
def test_one_slow_period_after_ready(slow_by):
    figures = load_startup().analyse(start_up(slow_cycle=5, slow_by=slow_by), VDD / 2)
    assert figures["after_ready_pct"] == pytest.approx(100 * abs(slow_by), rel=0.02)


def test_periods_before_ready_do_not_count():
    # clk_ls is 30% slow at en and still 0.1% slow at ready; only the gated clock is judged
    figures = load_startup().analyse(start_up(), VDD / 2)
    assert figures["settle_us"] > 0.1
    assert figures["after_ready_pct"] < 0.01


def test_second_ready_fails():
    waves = start_up()
    after = ENABLE + 10e-9 + (READY_CYCLE + 10) * PERIOD
    waves["v(ready)"] = waves["v(ready)"] - level(waves["time"], after, after + 1e-9)
    with pytest.raises(bench.BenchError, match="ready rose"):
        load_startup().analyse(waves, VDD / 2)
