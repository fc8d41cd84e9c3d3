import math

import numpy as np
import pytest

from napring.search import SearchError, neighbours, search_code, search_setting

TARGET = 200e6


class Table:
    """Stands in for the simulator: one frequency per code, every call counted."""

    def __init__(self, hz):
        self.hz = list(hz)
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.hz[code]


def falling(first_mhz, step_mhz, codes=16):
    return [(first_mhz - step_mhz * code) * 1e6 for code in range(codes)]


def check_measured(result, table):
    assert result.code in result.probed
    assert result.frequency == result.probed[result.code] == table.hz[result.code]
    assert list(result.probed) == table.calls
    assert len(set(table.calls)) == len(table.calls)
    assert len(table.calls) <= math.ceil(math.log2(len(table.hz) + 1))


# TARGET BRACKETED

def test_answer_at_code_zero():
    table = Table(falling(201, 8))
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (0, True)
    check_measured(result, table)


def test_code_one_nearer_than_code_zero():
    table = Table(falling(209, 8.5))
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (1, True)
    check_measured(result, table)


def test_answer_at_last_code():
    table = Table(falling(320, 8))  # code 14 at 208 MHz
    table.hz[15] = 199.5e6
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (15, True)
    check_measured(result, table)


@pytest.mark.parametrize("fast_mhz, slow_mhz, expected", [(204.0, 199.0, 8), (201.0, 195.0, 7)])
def test_nearer_of_the_bracketing_codes(fast_mhz, slow_mhz, expected):
    hz = falling(260, 8)  # codes 6 and 9 at 212 MHz and 188 MHz
    hz[7], hz[8] = fast_mhz * 1e6, slow_mhz * 1e6
    table = Table(hz)
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (expected, True)
    assert {7, 8} <= set(result.probed)
    check_measured(result, table)


def test_tie_goes_to_the_faster_code():
    hz = falling(260, 8)
    hz[7], hz[8] = 203e6, 197e6
    result = search_code(Table(hz), TARGET)
    assert result.code == 7


# TARGET OUT OF RANGE

def test_every_code_too_slow():
    table = Table(falling(199, 5))
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (0, False)
    assert result.frequency == 199e6
    check_measured(result, table)


def test_every_code_too_fast():
    table = Table(falling(300, 5))  # code 15 at 225 MHz
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (15, False)
    assert result.frequency == 225e6
    check_measured(result, table)


def test_last_code_exactly_on_target_fits():
    table = Table(falling(275, 5))  # code 15 at 200 MHz
    result = search_code(table, TARGET)
    assert (result.code, result.fits) == (15, True)


# AGAINST AN EXHAUSTIVE SEARCH

def exhaustive(hz, target):
    if hz[0] < target:
        return 0, False
    if hz[-1] > target:
        return len(hz) - 1, False
    for code in range(len(hz) - 1):
        if hz[code] >= target >= hz[code + 1]:
            if hz[code] - target <= target - hz[code + 1]:
                return code, True
            return code + 1, True
    raise AssertionError("unreachable")


def test_random_tables_match_exhaustive_search():
    rng = np.random.default_rng(11)
    for _ in range(300):
        codes = int(rng.integers(1, 33))
        steps = rng.uniform(0.5e6, 15e6, codes)
        hz = list(rng.uniform(150e6, 330e6) - np.cumsum(steps) + steps[0])
        table = Table(hz)
        result = search_code(table, TARGET, codes=codes)
        assert (result.code, result.fits) == exhaustive(table.hz, TARGET)
        check_measured(result, table)


# BAD MEASUREMENTS

def test_rising_frequency_raises():
    hz = falling(260, 8)
    hz[6] = 190e6  # below code 8, which the bisection visits first
    with pytest.raises(SearchError, match="frequency rises"):
        search_code(Table(hz), TARGET)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e6, None])
def test_bad_measurement_raises(bad):
    hz = falling(260, 8)
    table = Table(hz)
    table.hz[7] = bad
    with pytest.raises(SearchError):
        search_code(table, TARGET)


def test_bad_arguments_raise():
    with pytest.raises(SearchError):
        search_code(Table(falling(260, 8)), TARGET, codes=0)
    with pytest.raises(SearchError):
        search_code(Table(falling(260, 8)), float("inf"))


# FROM A START CODE

@pytest.mark.parametrize("start", [7, 8])
def test_right_start_takes_two_runs(start):
    hz = falling(260, 8)
    hz[7], hz[8] = 204e6, 199e6
    table = Table(hz)
    result = search_code(table, TARGET, start=start)
    assert result.code == 8
    assert sorted(table.calls) == [7, 8]


def test_far_start_walks_to_the_bracket():
    table = Table(falling(260, 8))  # code 7 at 204 MHz, code 8 at 196 MHz
    result = search_code(table, TARGET, start=1)
    assert result.code == 7
    assert table.calls == [1, 2, 3, 4, 5, 6, 7, 8]


@pytest.mark.parametrize("first_mhz, expected", [(199, 0), (300, 15)])
def test_start_with_the_target_out_of_range(first_mhz, expected):
    table = Table(falling(first_mhz, 5))
    result = search_code(table, TARGET, start=8)
    assert (result.code, result.fits) == (expected, False)
    check_start(result, table)


def check_start(result, table):
    assert result.code in result.probed
    assert list(result.probed) == table.calls
    assert len(set(table.calls)) == len(table.calls)


def test_random_starts_match_exhaustive_search():
    rng = np.random.default_rng(12)
    for _ in range(300):
        codes = int(rng.integers(1, 33))
        steps = rng.uniform(0.5e6, 15e6, codes)
        hz = list(rng.uniform(150e6, 330e6) - np.cumsum(steps) + steps[0])
        if min(hz) <= 0:
            continue
        table = Table(hz)
        result = search_code(table, TARGET, codes=codes, start=int(rng.integers(0, codes)))
        assert (result.code, result.fits) == exhaustive(table.hz, TARGET)
        check_start(result, table)


@pytest.mark.parametrize("start", [-1, 16, 3.0, True])
def test_bad_start_raises(start):
    with pytest.raises(SearchError, match="start"):
        search_code(Table(falling(260, 8)), TARGET, start=start)


# CODE AND FINE

class Grid:
    """Stands in for the simulator at every (code, fine), every call counted."""

    def __init__(self, hz):
        self.hz = [list(row) for row in hz]
        self.calls = []

    def __call__(self, code, fine):
        self.calls.append((code, fine))
        return self.hz[code][fine]


def grid(first_mhz, code_pct=5.0, fine_pct=0.4, codes=16, fines=16):
    """Equal steps in period, the fine range 15 x 0.4% = 6% over a coarse step of 5%."""
    return [[first_mhz * 1e6 / (1 + code_pct / 100 * code + fine_pct / 100 * fine) for fine in range(fines)]
            for code in range(codes)]


def expected_setting(hz, target):
    """The rule of the search, checked over every fine of the faster bracketing code."""
    fines = len(hz[0])
    if hz[0][0] < target:
        return (0, 0), False
    slow = next((code for code, row in enumerate(hz) if row[0] < target), len(hz))
    fast = slow - 1
    candidates = [(fast, fine) for fine in range(fines)]
    if slow < len(hz):
        candidates.append((slow, 0))
    best = min(candidates, key=lambda setting: (abs(hz[setting[0]][setting[1]] - target),
                                                -hz[setting[0]][setting[1]]))
    return best, slow < len(hz) or hz[fast][-1] <= target


def check_setting(result, table):
    assert result.setting in result.probed
    assert result.frequency == result.probed[result.setting] == table.hz[result.code][result.fine]
    assert list(result.probed) == table.calls
    assert len(set(table.calls)) == len(table.calls)


def test_setting_between_two_codes():
    table = Grid(grid(215))  # code 1 at 204.8 MHz, fine 6 of it at 200.2 MHz and fine 7 at 199.4 MHz
    result = search_setting(table, TARGET)
    assert (result.setting, result.fits) == ((1, 6), True)
    assert result.setting == expected_setting(table.hz, TARGET)[0]
    check_setting(result, table)
    # bisection of the codes, then of fines 1 to 15
    assert len(table.calls) <= 5 + 4


def test_right_guess_costs_two_fine_runs():
    table = Grid(grid(215))
    result = search_setting(table, TARGET, span=1.2)
    assert result.setting == (1, 6)
    assert sorted(setting for setting in table.calls if setting[1] > 0) == [(1, 6), (1, 7)]


@pytest.mark.parametrize("fine_pct", [0.35, 0.4, 0.45, 0.5])
def test_guess_from_a_wrong_span_costs_few_fine_runs(fine_pct):
    # span 1.2 assumed, where the fine range is 1.05 to 1.5 coarse steps
    for target in np.linspace(196e6, 204e6, 41):
        table = Grid(grid(215, fine_pct=fine_pct))
        result = search_setting(table, target, span=1.2)
        assert (result.setting, result.fits) == expected_setting(table.hz, target)
        assert len([setting for setting in table.calls if setting[1] > 0]) <= 3


@pytest.mark.parametrize("growing", [True, False])
def test_unequal_fine_steps(growing):
    # the fine steps rise from 0.1% to 0.7% or fall from 0.7% to 0.1%, the same 6% in all
    steps = np.linspace(0.1, 0.7, 15) if growing else np.linspace(0.7, 0.1, 15)
    offsets = np.concatenate([[0.0], np.cumsum(steps)]) / 100
    hz = [[212e6 / (1 + 0.05 * code) / (1 + offset) for offset in offsets] for code in range(16)]
    for target in np.linspace(212e6 / 1.05 + 0.1e6, 211.9e6, 23):
        for span in (None, 1.2):
            table = Grid(hz)
            result = search_setting(table, target, span=span)
            assert (result.setting, result.fits) == expected_setting(hz, target)
            check_setting(result, table)


@pytest.mark.parametrize("first_step, second_step", [(4.8, 5.3), (5.3, 4.8), (7.0, 3.0), (3.0, 7.0)])
def test_unequal_code_steps(first_step, second_step):
    # alternating coarse steps, the larger ones wider than the 6% fine range, so that a
    # target in the gap falls to the slower code at fine 0
    periods = np.cumsum([0] + [first_step if code % 2 == 0 else second_step for code in range(15)]) / 100
    hz = [[230e6 / (1 + period) / (1 + 0.004 * fine) for fine in range(16)] for period in periods]
    for target in np.linspace(140e6, 229e6, 61):
        table = Grid(hz)
        result = search_setting(table, target, span=1.2)
        assert (result.setting, result.fits) == expected_setting(hz, target)
        check_setting(result, table)


def test_slower_code_kept_across_a_gap():
    hz = grid(214)
    for fine in range(16):
        hz[1][fine] = 207e6 / (1 + 0.002 * fine)   # down to 201.0 MHz at fine 15
    hz[2][0] = 199.9e6
    table = Grid(hz)
    result = search_setting(table, TARGET)
    assert (result.setting, result.fits) == ((2, 0), True)


def test_answer_at_the_fastest_setting():
    table = Grid(grid(200.3))  # fine 1 of code 0 at 199.5 MHz
    result = search_setting(table, TARGET)
    assert (result.setting, result.fits) == ((0, 0), True)
    check_setting(result, table)


def test_answer_at_the_slowest_setting():
    table = Grid(grid(200.2 * 1.75 * 1.06))  # every code faster at fine 0, code 15 at fine 15 at 200.2 MHz
    result = search_setting(table, TARGET, span=1.2)
    assert (result.setting, result.fits) == ((15, 15), False)
    table.hz[15][15] = 199.9e6
    table.calls.clear()
    result = search_setting(table, TARGET, span=1.2)
    assert (result.setting, result.fits) == ((15, 15), True)
    check_setting(result, table)


def test_target_inside_the_last_code():
    table = Grid(grid(200 * 1.75 * 1.03))
    result = search_setting(table, TARGET)
    assert result.code == 15 and 0 < result.fine < 15 and result.fits
    assert (result.setting, result.fits) == expected_setting(table.hz, TARGET)


def test_no_setting_fits_below_code_zero():
    table = Grid(grid(199))
    result = search_setting(table, TARGET, span=1.2)
    assert (result.setting, result.fits) == ((0, 0), False)
    assert result.frequency == 199e6
    assert all(fine == 0 for _, fine in table.calls)


def test_random_grids_match_the_rule():
    rng = np.random.default_rng(13)
    for _ in range(300):
        codes, fines = int(rng.integers(1, 20)), int(rng.integers(1, 20))
        code_steps = rng.uniform(0.02, 0.08, codes)
        fine_steps = rng.uniform(0.0005, 0.008, fines)
        periods = np.cumsum(code_steps) - code_steps[0]
        offsets = np.cumsum(fine_steps) - fine_steps[0]
        first = rng.uniform(150e6, 400e6)
        hz = [[first / (1 + period) / (1 + offset) for offset in offsets] for period in periods]
        start = int(rng.integers(0, codes)) if rng.random() < 0.5 else None
        span = float(rng.uniform(0.5, 2)) if rng.random() < 0.5 else None
        table = Grid(hz)
        result = search_setting(table, TARGET, codes=codes, fines=fines, start=start, span=span)
        assert (result.setting, result.fits) == expected_setting(hz, TARGET)
        check_setting(result, table)


def test_rising_fine_raises():
    hz = grid(215)
    hz[1][4] = 197e6   # below fine 8 of code 1, which the bisection visits first
    with pytest.raises(SearchError, match="rises from fine"):
        search_setting(Grid(hz), TARGET)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, None])
def test_bad_fine_measurement_raises(bad):
    hz = grid(214)
    hz[1][8] = bad
    with pytest.raises(SearchError, match="fine 8"):
        search_setting(Grid(hz), TARGET)


def test_bad_fines_or_span_raise():
    with pytest.raises(SearchError, match="fines"):
        search_setting(Grid(grid(214)), TARGET, fines=0)
    with pytest.raises(SearchError, match="span"):
        search_setting(Grid(grid(214)), TARGET, span=0.0)


# NEIGHBOURING SETTINGS

def test_neighbours_inside_the_fine_range():
    table = Grid(grid(214))
    found = neighbours(table, 1, 5)
    assert {side: setting for side, (setting, _) in found.items()} == {"faster": (1, 4), "slower": (1, 6)}
    assert found["slower"][1] == table.hz[1][6]


def test_neighbours_across_codes():
    table = Grid(grid(214))
    # code 1 at fine 0 lies between fines 12 and 13 of code 0 in period
    assert neighbours(table, 1, 0)["faster"][0] == (0, 12)
    # code 1 at fine 15 lies between fines 2 and 3 of code 2
    assert neighbours(table, 1, 15)["slower"][0] == (2, 3)


def test_neighbours_reuse_known_runs():
    table = Grid(grid(214))
    result = search_setting(table, TARGET)
    calls = len(table.calls)
    neighbours(table, *result.setting, known=result.probed)
    assert len(table.calls) <= calls + 1
    assert len(set(table.calls)) == len(table.calls)


@pytest.mark.parametrize("span", [None, 1.2])
def test_neighbours_across_codes_match_every_fine(span):
    rng = np.random.default_rng(14)
    for _ in range(100):
        table = Grid(grid(214, code_pct=float(rng.uniform(3, 7)), fine_pct=float(rng.uniform(0.2, 0.6))))
        code = int(rng.integers(1, 15))
        here = table.hz[code][0]
        faster = max(fine for fine in range(16) if table.hz[code - 1][fine] >= here)
        assert neighbours(table, code, 0, span=span)["faster"][0] == (code - 1, faster)
        here = table.hz[code][15]
        slower = min(fine for fine in range(16) if table.hz[code + 1][fine] < here)
        assert neighbours(table, code, 15, span=span)["slower"][0] == (code + 1, slower)


def test_no_neighbours_past_the_ends():
    table = Grid(grid(214))
    assert set(neighbours(table, 0, 0)) == {"slower"}
    assert set(neighbours(table, 15, 15)) == {"faster"}
