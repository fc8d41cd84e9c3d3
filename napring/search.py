from __future__ import annotations

import math
import numbers
from collections.abc import Callable
from dataclasses import dataclass, field

__all__ = ["SearchError", "SettingResult", "TrimResult", "neighbours", "search_code", "search_setting"]


class SearchError(RuntimeError):
    """The trim search cannot give a trustworthy code."""


@dataclass
class TrimResult:
    code: int
    frequency: float               # Hz, as measured for code
    fits: bool                     # target lies between two neighbouring codes
    probed: dict[int, float] = field(default_factory=dict)  # code -> Hz, in order of simulation


def search_code(measure: Callable[[int], float], target_hz: float = 200e6,
                codes: int = 16, start: int | None = None) -> TrimResult:
    """Find the trim code whose measured frequency is nearest to target_hz.

    `measure(code)` simulates one code and returns its frequency in Hz.
    Frequency must fall as the code rises, code 0 being the fastest.
    Without a start the codes are bisected. From a start code the search steps
    toward the target until two neighbouring codes bracket it, which takes two
    runs when the start is right.
    """
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 1:
        raise SearchError(f"codes must be a positive integer, got {codes!r}")
    if not (isinstance(target_hz, numbers.Real) and math.isfinite(target_hz) and target_hz > 0):
        raise SearchError(f"target_hz must be a positive frequency, got {target_hz!r}")

    probed: dict[int, float] = {}

    def probe(code: int) -> float:
        if code not in probed:
            hz = measure(code)
            if isinstance(hz, bool) or not isinstance(hz, numbers.Real) \
                    or not math.isfinite(hz) or hz <= 0:
                raise SearchError(f"code {code} measured {hz!r}, not a frequency")
            probed[code] = float(hz)
        return probed[code]

    if start is not None and (isinstance(start, bool) or not isinstance(start, int)
                              or not 0 <= start < codes):
        raise SearchError(f"start must be a code from 0 to {codes - 1}, got {start!r}")

    # lowest code slower than the target
    if start is None:
        low, high = 0, codes
        while low < high:
            middle = (low + high) // 2
            if probe(middle) < target_hz:
                high = middle
            else:
                low = middle + 1
        slow = low
    elif probe(start) < target_hz:
        slow = start
        while slow > 0 and probe(slow - 1) < target_hz:
            slow -= 1
    else:
        slow = start + 1
        while slow < codes and probe(slow) >= target_hz:
            slow += 1

    # nearer of the bracketing codes
    if slow == 0:
        code, fits = 0, False
    elif slow == codes:
        code = codes - 1
        fits = probe(code) == target_hz
    else:
        fast = slow - 1
        fast_error = probe(fast) - target_hz
        slow_error = target_hz - probe(slow)
        # A tie goes to the faster code.
        code = fast if fast_error <= slow_error else slow
        fits = True

    _check_monotonic(probed)
    return TrimResult(code, probed[code], fits, probed)


def _check_monotonic(probed: dict[int, float]) -> None:
    ordered = sorted(probed.items())
    for (code, hz), (next_code, next_hz) in zip(ordered, ordered[1:]):
        if next_hz > hz:
            raise SearchError(
                f"frequency rises from code {code} ({hz:.6g} Hz) to code {next_code} ({next_hz:.6g} Hz); "
                f"the search assumes it falls")


# CODE AND FINE
Setting = tuple[int, int]      # (code, fine)


@dataclass
class SettingResult:
    code: int
    fine: int
    frequency: float               # Hz, as measured for (code, fine)
    fits: bool                     # some setting lies on each side of the target
    probed: dict[Setting, float] = field(default_factory=dict)  # (code, fine) -> Hz, in order of simulation

    @property
    def setting(self) -> Setting:
        return self.code, self.fine


class _Prober:
    """Measures each setting once, checking that it returned a frequency."""

    def __init__(self, measure, known=None):
        self.measure = measure
        self.probed = {} if known is None else known

    def __call__(self, code: int, fine: int) -> float:
        if (code, fine) not in self.probed:
            hz = self.measure(code, fine)
            if isinstance(hz, bool) or not isinstance(hz, numbers.Real) \
                    or not math.isfinite(hz) or hz <= 0:
                raise SearchError(f"code {code} fine {fine} measured {hz!r}, not a frequency")
            self.probed[(code, fine)] = float(hz)
        return self.probed[(code, fine)]


INTERPOLATED = 3   # probes placed by interpolation before the rest is bisected


def _first_below(frequency: Callable[[int], float], known: dict[int, float], target_hz: float,
                 count: int, guess: int | None = None) -> int:
    """Lowest index from 0 to count - 1 whose frequency is below target_hz, else count.

    Frequency must fall as the index rises, and known (index -> Hz) narrows the range
    first. Without a guess the range is bisected. From a guess, each later probe is
    placed where the period, linear between the nearest measured indices on each side of
    the target (or the two nearest on one side), reaches it. Steps that are nearly
    equal take two runs from a right guess, and after INTERPOLATED probes what is left
    is bisected.
    """
    measured = dict(known)

    def bracket():
        low = 1 + max((index for index, hz in measured.items() if hz >= target_hz), default=-1)
        high = min((index for index, hz in measured.items() if hz < target_hz), default=count)
        return low, high

    def probe(index):
        measured[index] = frequency(index)
        return bracket()

    low, high = bracket()
    for attempt in range(INTERPOLATED if guess is not None else 0):
        if attempt > 0:
            guess = _interpolated(measured, target_hz)
        if guess is None or low >= high:
            break
        low, high = probe(min(max(guess, low), high - 1))
    while low < high:
        low, high = probe((low + high) // 2)
    return low


def _interpolated(measured: dict[int, float], target_hz: float) -> int | None:
    """The last index at or above the target, linear in period through two measured ones."""
    faster = sorted(index for index, hz in measured.items() if hz >= target_hz)
    slower = sorted(index for index, hz in measured.items() if hz < target_hz)
    if faster and slower:
        first, second = faster[-1], slower[0]
    elif len(faster) >= 2:
        first, second = faster[-2:]
    elif len(slower) >= 2:
        first, second = slower[:2]
    else:
        return None
    step = 1 / measured[second] - 1 / measured[first]
    if step <= 0:
        return None
    return math.floor(first + (second - first) * (1 / target_hz - 1 / measured[first]) / step)


def _fine_guess(fast_hz: float, slow_hz: float, target_hz: float, fines: int, span: float) -> int:
    """The last fine at or above the target, linear in period, with the fine range span coarse steps wide."""
    share = (1 / target_hz - 1 / fast_hz) / (1 / slow_hz - 1 / fast_hz)
    return min(fines - 1, max(0, math.floor(share * (fines - 1) / span)))


def search_setting(measure: Callable[[int, int], float], target_hz: float = 200e6,
                   codes: int = 16, fines: int = 16, start: int | None = None,
                   span: float | None = None) -> SettingResult:
    """Find the (code, fine) setting whose measured frequency is nearest to target_hz.

    `measure(code, fine)` simulates one setting and returns its frequency in Hz, which
    must fall as the code rises at fine 0 and as the fine rises at any code. The code
    search at fine 0 (search_code, from start if given) brackets the target between two
    codes. The fine range of the faster code is then searched, and its nearest setting
    is kept unless the slower code at fine 0 is nearer. Where every code at fine 0 is
    faster than the target the fine range of the last code is searched. With span, the
    fine range's width in coarse steps, the fine search starts from a guess that is
    linear in period between the two codes. Otherwise the fine range is bisected.
    """
    if isinstance(fines, bool) or not isinstance(fines, int) or fines < 1:
        raise SearchError(f"fines must be a positive integer, got {fines!r}")
    if span is not None and not (isinstance(span, numbers.Real) and math.isfinite(span) and span > 0):
        raise SearchError(f"span must be a positive number of coarse steps, got {span!r}")

    probe = _Prober(measure)
    search_code(lambda code: probe(code, 0), target_hz=target_hz, codes=codes, start=start)
    at_fine_zero = {code: hz for (code, fine), hz in probe.probed.items() if fine == 0}
    slow = min((code for code, hz in at_fine_zero.items() if hz < target_hz), default=codes)

    # code 0 already too slow, and the fine only slows it
    if slow == 0:
        return _result(0, 0, False, probe.probed)

    # fine range of the faster code
    fast = slow - 1
    guess = None
    if span is not None and slow < codes:
        guess = _fine_guess(probe(fast, 0), probe(slow, 0), target_hz, fines, span)
    known = {fine: hz for (code, fine), hz in probe.probed.items() if code == fast}
    below = _first_below(lambda fine: probe(fast, fine), known, target_hz, fines, guess)
    candidates = [(fast, below - 1)]
    if below < fines:
        candidates.append((fast, below))
    if slow < codes:
        candidates.append((slow, 0))

    # nearest, a tie going to the faster setting and then to the kept code
    code, fine = min(candidates, key=lambda setting: (abs(probe(*setting) - target_hz), -probe(*setting)))
    fits = slow < codes or below < fines or probe(code, fine) == target_hz
    _check_fine_monotonic(probe.probed)
    return _result(code, fine, fits, probe.probed)


def _result(code: int, fine: int, fits: bool, probed: dict[Setting, float]) -> SettingResult:
    return SettingResult(code, fine, probed[(code, fine)], fits, probed)


def neighbours(measure: Callable[[int, int], float], code: int, fine: int, codes: int = 16,
               fines: int = 16, known: dict[Setting, float] | None = None,
               span: float | None = None) -> dict[str, tuple[Setting, float]]:
    """The settings next to (code, fine) in frequency, by side ("faster", "slower").

    Inside the fine range they are fine - 1 and fine + 1 at the same code. At fine 0 the
    faster one is the slowest setting of code - 1 that is faster than (code, 0), and at
    the last fine the slower one is the fastest setting of code + 1 that is slower. A side
    beyond code 0 at fine 0 or the last code at the last fine is left out. known
    (setting -> Hz) saves runs and takes the new ones. span, as in search_setting,
    places the first probe in the other code.
    """
    probe = _Prober(measure, known)
    here = probe(code, fine)
    found = {}

    # faster side
    if fine > 0:
        found["faster"] = (code, fine - 1)
    elif code > 0:
        row = {other: hz for (other_code, other), hz in probe.probed.items() if other_code == code - 1}
        guess = None if span is None else math.floor((fines - 1) / span)
        below = _first_below(lambda other: probe(code - 1, other), row, here, fines, guess)
        if below == 0:
            raise SearchError(f"code {code - 1} at fine 0 is no faster than code {code} at fine 0")
        found["faster"] = (code - 1, below - 1)

    # slower side
    if fine < fines - 1:
        found["slower"] = (code, fine + 1)
    elif code < codes - 1:
        row = {other: hz for (other_code, other), hz in probe.probed.items() if other_code == code + 1}
        guess = None if span is None else math.floor((fines - 1) * (1 - 1 / span))
        below = _first_below(lambda other: probe(code + 1, other), row, here, fines, guess)
        if below == fines:
            raise SearchError(f"code {code + 1} at its last fine is no slower than code {code} there")
        found["slower"] = (code + 1, below)

    result = {side: (setting, probe(*setting)) for side, setting in found.items()}
    _check_fine_monotonic(probe.probed)
    return result


def _check_fine_monotonic(probed: dict[Setting, float]) -> None:
    for code in sorted({code for code, _ in probed}):
        ordered = sorted((fine, hz) for (other, fine), hz in probed.items() if other == code)
        for (fine, hz), (next_fine, next_hz) in zip(ordered, ordered[1:]):
            if next_hz > hz:
                raise SearchError(
                    f"frequency rises from fine {fine} ({hz:.6g} Hz) to fine {next_fine} ({next_hz:.6g} Hz) "
                    f"at code {code}; the search assumes it falls")
