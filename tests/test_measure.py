import math

import numpy as np
import pytest

from napring.measure import (MeasureError, crossings, duty, frequency, period, period_deviation,
                             settle_time, shortest_phase, swing_pct, worst)

FREQUENCY = 200e6
PERIOD = 1 / FREQUENCY
DUTY = 0.4
EDGE = 100e-12   # full rise and fall time, linear
OFFSET = 0.3e-9  # start of the first rising edge
MID = 0.9


def uneven_time(stop: float, step: float = 20e-12, seed: int = 7) -> np.ndarray:
    # Jitter stays below step / 2, so every edge holds several samples and the
    # interpolated crossings of the linear edges are exact.
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop, step)
    jitter = rng.uniform(-0.4 * step, 0.4 * step, grid.size)
    jitter[0] = 0.0
    return grid + jitter


def trapezoid(t, low=0.0, high=1.8, duty_ratio=DUTY, frequency_hz=FREQUENCY):
    """Trapezoid wave whose mid-level high time is exactly duty_ratio periods."""
    cycle = 1 / frequency_hz
    phase = np.mod(t - OFFSET, cycle)
    fall_start = duty_ratio * cycle
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - fall_start) / EDGE, 0, 1)
    return low + (high - low) * (rising - falling)


@pytest.fixture
def square():
    t = uneven_time(130e-9)
    return t, trapezoid(t)


# CROSSINGS

def test_crossings_land_on_edge_midpoints(square):
    t, v = square
    rises = crossings(t, v, MID, "rise")
    falls = crossings(t, v, MID, "fall")
    expected_rises = OFFSET + EDGE / 2 + PERIOD * np.arange(rises.size)
    expected_falls = expected_rises + DUTY * PERIOD
    assert rises.size == 26 and falls.size == 26
    np.testing.assert_allclose(rises, expected_rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, expected_falls[:falls.size], rtol=0, atol=1e-15)


def test_crossings_reject_bad_input(square):
    t, v = square
    with pytest.raises(MeasureError):
        crossings(t, v, MID, "both")
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, MID, "rise")
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], MID, "rise")
    poisoned = v.copy()
    poisoned[100] = np.nan
    with pytest.raises(MeasureError):
        crossings(t, poisoned, MID, "rise")


# FREQUENCY, PERIOD AND DUTY

def test_frequency_and_period(square):
    t, v = square
    assert frequency(t, v, MID) == pytest.approx(FREQUENCY, rel=1e-3)
    assert period(t, v, MID) == pytest.approx(PERIOD, rel=1e-3)
    assert frequency(t, v, MID, periods=5) == pytest.approx(FREQUENCY, rel=1e-3)


def test_duty_is_high_time_not_low_time(square):
    t, v = square
    assert duty(t, v, MID) == pytest.approx(40.0, rel=1e-3)
    inverted = 1.8 - v
    assert duty(t, inverted, MID) == pytest.approx(60.0, rel=1e-3)
    assert frequency(t, inverted, MID) == pytest.approx(FREQUENCY, rel=1e-3)


def test_too_few_periods_raises(square):
    t, v = square
    with pytest.raises(MeasureError, match="26 rising crossings"):
        frequency(t, v, MID, periods=26)
    with pytest.raises(MeasureError):
        duty(t, v, MID, periods=0)
    with pytest.raises(MeasureError):
        period(t, v, 2.5)


def test_stopped_oscillation_raises(square):
    t, v = square
    stopped = np.where(t > 80e-9, 0.0, v)
    with pytest.raises(MeasureError, match="no rising crossing"):
        frequency(t, stopped, MID, periods=5)


# SWING

def test_swing_against_rails(square):
    t, _ = square
    v = trapezoid(t, low=0.2, high=1.6)
    assert swing_pct(v, 0.0, 1.8, t) == pytest.approx(1.4 / 1.8 * 100, rel=1e-9)
    assert swing_pct(v, 0.0, 1.8, t, level=0.5, periods=3) == pytest.approx(1.4 / 1.8 * 100, rel=1e-9)
    with pytest.raises(MeasureError):
        swing_pct(v, 1.8, 0.0, t)


def test_swing_uses_only_the_last_periods():
    t = uneven_time(130e-9)
    shrinking = np.where(t < 60e-9, trapezoid(t), trapezoid(t, low=0.45, high=1.35))
    assert swing_pct(shrinking, 0.0, 1.8, t, periods=10) == pytest.approx(50.0, rel=1e-9)
    assert swing_pct(shrinking, 0.0, 1.8, t, periods=20) == pytest.approx(100.0, rel=1e-9)


# SETTLING

RAMP_END = 50e-9
START_HZ = 150e6


def chirp_phase(t):
    """Cycles of a clock ramping linearly from 150 MHz to 200 MHz over 50 ns, then steady."""
    slope = (FREQUENCY - START_HZ) / RAMP_END
    ramp = START_HZ * t + slope * t * t / 2
    at_end = START_HZ * RAMP_END + slope * RAMP_END ** 2 / 2
    return np.where(t < RAMP_END, ramp, at_end + FREQUENCY * (t - RAMP_END))


def chirp_rises(count):
    """Analytic times of whole cycles, where the sine below rises through its middle."""
    slope = (FREQUENCY - START_HZ) / RAMP_END
    at_end = START_HZ * RAMP_END + slope * RAMP_END ** 2 / 2
    cycles = np.arange(1, count + 1, dtype=float)
    ramp = (-START_HZ + np.sqrt(START_HZ ** 2 + 2 * slope * cycles)) / slope
    steady = RAMP_END + (cycles - at_end) / FREQUENCY
    return np.where(cycles < at_end, ramp, steady)


def chirp(stop):
    t = np.arange(0.0, stop, 5e-12)
    return t, MID + MID * np.sin(2 * math.pi * chirp_phase(t))


def test_settle_time_of_a_chirp():
    t, v = chirp(150e-9)
    rises = chirp_rises(40)
    rises = rises[rises < t[-1]]
    cycle_hz = 1 / np.diff(rises)
    outside = np.flatnonzero(np.abs(cycle_hz / FREQUENCY - 1) > 0.01)
    expected = rises[outside[-1] + 1]

    settled = settle_time(t, v, MID, FREQUENCY, tol=0.01)
    assert settled == pytest.approx(expected, abs=1e-13)
    assert 43e-9 < settled < 50e-9
    assert settle_time(t, v, MID, FREQUENCY, tol=0.05) < settled


def test_settle_time_from_a_later_start():
    t, v = chirp(150e-9)
    settled = settle_time(t, v, MID, FREQUENCY, start=60e-9)
    assert 0 <= settled < PERIOD


def test_settle_time_raises_when_never_settled():
    t, v = chirp(45e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, MID, FREQUENCY)
    t, v = chirp(150e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, MID, 190e6)


def test_settle_time_raises_when_record_is_short():
    t, v = chirp(80e-9)
    with pytest.raises(MeasureError, match="periods after settling"):
        settle_time(t, v, MID, FREQUENCY)


def test_settle_time_raises_when_clock_stops():
    t, v = chirp(150e-9)
    stopped = np.where(t > 140e-9, 0.0, v)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, stopped, MID, FREQUENCY)


# PERIOD DEVIATION

def test_period_deviation_of_a_steady_clock(square):
    t, v = square
    ends, deviation = period_deviation(t, v, MID, PERIOD, start=50e-9)
    assert ends[0] > 50e-9 and ends[0] - PERIOD < 50e-9
    assert np.abs(deviation).max() < 1e-9
    _, slow = period_deviation(t, v, MID, 1.02 * PERIOD)
    assert slow == pytest.approx(1 / 1.02 - 1, abs=1e-9)


def test_period_deviation_through_a_moving_supply():
    # the high level ramps from 1.62 to 1.98 V, and each edge crosses half of it midway
    t = uneven_time(130e-9)
    supply = 1.62 + 0.36 * t / t[-1]
    v = trapezoid(t) / 1.8 * supply
    _, exact = period_deviation(t, v, supply / 2, PERIOD)
    assert np.abs(exact).max() < 1e-6
    _, fixed = period_deviation(t, v, 0.9, PERIOD)
    assert np.abs(fixed).max() > np.abs(exact).max()


def test_period_deviation_needs_a_period_after_start(square):
    t, v = square
    with pytest.raises(MeasureError, match="no whole period"):
        period_deviation(t, v, MID, PERIOD, start=t[-1])
    with pytest.raises(MeasureError, match="level"):
        period_deviation(t, v, np.full(t.size, np.nan), PERIOD)


# WORST CORNER

CORNERS = [("typical", 201.0e6), ("slow_cold", 183.5e6), ("fast_hot", 226.0e6)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    pairs = CORNERS[::order]
    assert worst(pairs, "max") == ("fast_hot", 226.0e6)
    assert worst(pairs, "min") == ("slow_cold", 183.5e6)
    assert worst(dict(pairs), "max") == ("fast_hot", 226.0e6)
    assert worst(dict(pairs), "min") == ("slow_cold", 183.5e6)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst({}, "max")
    with pytest.raises(MeasureError):
        worst([], "min")
    with pytest.raises(MeasureError):
        worst({"typical": 1.0, "slow_cold": float("nan")}, "max")
    with pytest.raises(MeasureError):
        worst({"typical": 1.0}, "maximum")
    with pytest.raises(MeasureError):
        worst([("typical", 1.0, 2.0)], "max")


def test_shortest_phase_finds_a_runt():
    t = np.linspace(0, 100e-9, 100001)
    clock = (np.sin(2 * np.pi * 200e6 * t) > 0).astype(float)
    clock[(t > 40.2e-9) & (t < 41.0e-9)] = 0.0   # high phase cut to 0.2 ns
    assert shortest_phase(t, clock, 0.5) == pytest.approx(0.2e-9, rel=0.02)


def test_shortest_phase_of_a_clean_gated_clock():
    t = np.linspace(0, 100e-9, 100001)
    clock = (np.sin(2 * np.pi * 200e6 * t) > 0).astype(float)
    clock[(t < 20e-9) | (t > 80e-9)] = 0.0
    assert shortest_phase(t, clock, 0.5) == pytest.approx(2.5e-9, rel=0.01)


def test_shortest_phase_raises_without_edges():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        shortest_phase(t, np.zeros_like(t), 0.5)
