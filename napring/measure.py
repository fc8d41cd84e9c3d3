from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

import numpy as np

__all__ = [
    "MeasureError", "crossings", "frequency", "period", "duty", "swing_pct",
    "settle_time", "period_deviation", "worst",
]

SETTLED_PERIODS = 10  # periods needed after settling
TAIL_LIMIT = 1.5      # longest quiet tail after the last rise, in mean periods


class MeasureError(ValueError):
    """A waveform cannot give the requested figure."""


# INPUT CHECKS

def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    return t, v


def _finite(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _period_count(periods) -> int:
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    return int(periods)


# CROSSINGS

def crossings(t, v, level, edge: str) -> np.ndarray:
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t, v = _waveform(t, v)
    level = _finite("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # A sample exactly at the level counts as high, so rises and falls alternate.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = v[index], v[index + 1]
    fraction = (level - before) / (after - before)
    return t[index] + fraction * (t[index + 1] - t[index])


def _last_rises(t, v, level, periods: int) -> np.ndarray:
    periods = _period_count(periods)
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    if rises.size < periods + 1:
        raise MeasureError(
            f"{rises.size} rising crossings of {level:g}, {periods + 1} needed for {periods} periods")
    last = rises[-(periods + 1):]
    mean_period = (last[-1] - last[0]) / periods

    # A record that ends long after its last rise has stopped oscillating.
    tail = t[-1] - last[-1]
    if tail > TAIL_LIMIT * mean_period:
        raise MeasureError(
            f"no rising crossing in the last {tail:.4g} s, {tail / mean_period:.2f} periods")
    return last


# PERIOD AND FREQUENCY

def period(t, v, level, periods: int = 20) -> float:
    """Mean period over the last `periods` full periods, rise to rise."""
    rises = _last_rises(t, v, level, periods)
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def frequency(t, v, level, periods: int = 20) -> float:
    """Mean frequency over the last `periods` full periods, rise to rise."""
    return 1.0 / period(t, v, level, periods)


def duty(t, v, level, periods: int = 20) -> float:
    """High time over period in percent, averaged over the last `periods` periods."""
    rises = _last_rises(t, v, level, periods)
    falls = crossings(t, v, level, "fall")

    # first fall after each rise
    index = np.searchsorted(falls, rises[:-1], side="right")
    if index[-1] >= falls.size:
        raise MeasureError("the last period has no falling crossing")
    high = falls[index] - rises[:-1]
    cycle = np.diff(rises)
    if np.any(high >= cycle):
        raise MeasureError("a period has no falling crossing")
    return float(np.mean(high / cycle) * 100.0)


# SWING

def swing_pct(v, low_rail, high_rail, t, level=None, periods: int = 20) -> float:
    """Peak-to-peak swing over the last `periods` periods, in percent of the rail span.

    The periods are found from rising crossings of `level`, by default the
    midpoint of the rails.
    """
    low_rail = _finite("low_rail", low_rail)
    high_rail = _finite("high_rail", high_rail)
    if high_rail <= low_rail:
        raise MeasureError(f"high rail {high_rail:g} V is not above low rail {low_rail:g} V")
    if level is None:
        level = 0.5 * (low_rail + high_rail)
    t, v = _waveform(t, v)
    rises = _last_rises(t, v, level, periods)

    window = v[(t >= rises[0]) & (t <= rises[-1])]
    return float((window.max() - window.min()) / (high_rail - low_rail) * 100.0)


# SETTLING

def settle_time(t, v, level, final_hz, tol: float = 0.01, start: float = 0.0) -> float:
    """Time from `start` until every later period is within `tol` of `final_hz`.

    Each full period between rising crossings after `start` is checked,
    and the settled run must cover at least SETTLED_PERIODS periods.
    """
    t, v = _waveform(t, v)
    final_hz = _finite("final_hz", final_hz)
    tol = _finite("tol", tol)
    start = _finite("start", start)
    if final_hz <= 0:
        raise MeasureError(f"final_hz must be positive, got {final_hz:g}")
    if not 0 < tol < 1:
        raise MeasureError(f"tol must lie between 0 and 1, got {tol:g}")
    if start >= t[-1]:
        raise MeasureError(f"start {start:g} s is not inside the record")

    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising crossings after {start:g} s")
    cycle_hz = 1.0 / np.diff(rises)
    outside = np.flatnonzero(np.abs(cycle_hz / final_hz - 1.0) > tol)

    first = outside[-1] + 1 if outside.size else 0
    settled = cycle_hz.size - first
    if settled == 0:
        raise MeasureError(
            f"never settles: last period is {cycle_hz[-1]:.6g} Hz against {final_hz:.6g} Hz +/- {tol:.2%}")

    # The unfinished period at the end counts once it outlasts the slowest period allowed.
    tail = t[-1] - rises[-1]
    if tail > 1.0 / (final_hz * (1.0 - tol)):
        raise MeasureError(f"no rising crossing in the last {tail:.4g} s, not settled")

    if settled < SETTLED_PERIODS:
        raise MeasureError(
            f"record ends {settled} periods after settling, {SETTLED_PERIODS} needed")
    return float(rises[first] - start)


def period_deviation(t, v, level, reference: float, start: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Every rise-to-rise period that ends after `start`, relative to `reference`.

    `level` is a number or a wave on t, such as half of a moving supply. Returns the
    end of each period and its deviation, period / reference - 1.
    """
    t, v = _waveform(t, v)
    reference = _finite("reference", reference)
    start = _finite("start", start)
    if reference <= 0:
        raise MeasureError(f"reference must be positive, got {reference:g}")
    level = np.broadcast_to(np.asarray(level, dtype=float), t.shape)
    if not np.all(np.isfinite(level)):
        raise MeasureError("level holds NaN or infinite samples")

    rises = crossings(t, v - level, 0.0, "rise")
    ends = rises[1:]
    after = ends > start
    if not after.any():
        raise MeasureError(f"no whole period ends after {start:g} s")
    return ends[after], np.diff(rises)[after] / reference - 1.0


def shortest_phase(t, v, level) -> float:
    """Shortest high or low phase between the first rise and the last fall.

    A runt cut by a gate shows as a high phase, or a low phase between two high
    ones, far shorter than its neighbours.
    """
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size == 0:
        raise MeasureError(f"no rising crossing of {level:g}")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"no falling crossing of {level:g} after the first rise")
    rises = rises[rises < falls[-1]]

    # rises and falls alternate from here, a rise first and a fall last
    high = falls - rises
    low = rises[1:] - falls[:-1]
    return float(min(high.min(), low.min()) if low.size else high.min())


# CORNERS

def worst(values, sense: str) -> tuple[str, float]:
    """Worst (name, value) of corner results against a "max" or "min" limit."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if isinstance(values, Mapping):
        pairs = list(values.items())
    elif isinstance(values, Sequence) and not isinstance(values, (str, bytes)):
        pairs = list(values)
    else:
        raise MeasureError(f"expected a mapping or a sequence of (name, value), got {type(values).__name__}")
    if not pairs:
        raise MeasureError("no values")

    checked = []
    for pair in pairs:
        if not (isinstance(pair, Sequence) and len(pair) == 2):
            raise MeasureError(f"not a (name, value) pair: {pair!r}")
        name, value = pair
        checked.append((name, _finite(f"value of {name}", value)))

    pick = max if sense == "max" else min
    return pick(checked, key=lambda pair: pair[1])
