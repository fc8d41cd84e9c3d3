import math
from dataclasses import astuple, replace

import numpy as np
import pytest

from napring import model

LAW = model.StageDelay(delay=4.2e-10, code_step=0.052, fine_step=0.0045, cap_rail=0.21,
                       cap_temp=3.0e-4, threshold=0.58, threshold_drift=9.0e-4, threshold_power=0.38,
                       alpha=1.92, mobility=0.69)


def points(law, rails=(1.00, 1.15, 1.25, 1.35), temps=(-40, -10, 27, 85), codes=(0, 7, 15)):
    rail, temp, code, _ = (np.array(column, dtype=float) for column in zip(*model.grid(rails, temps, codes)))
    return rail, temp, code, model.frequency(law, rail, temp, code)


def fine_points(law):
    """The fit grid of the benches, with the fine points."""
    rail, temp, code, fine = (np.array(column, dtype=float) for column in zip(*model.fit_grid()))
    return rail, temp, code, model.frequency(law, rail, temp, code, fine), fine


def flat_law(step, fine_step=0.0):
    """A law whose frequency at 1.2 V and 27 C is 1/(10 delay (1 + step code + fine_step fine))."""
    return model.StageDelay(delay=1 / (10 * 271.35e6), code_step=step, fine_step=fine_step, cap_rail=0.0,
                            cap_temp=0.0, threshold=0.5, threshold_drift=8e-4, threshold_power=1.0,
                            alpha=1.5, mobility=1.0)


def still_law(step, fine_step, hz_at_code0):
    """A law that moves with neither temperature nor rail, code 0 at hz_at_code0."""
    law = replace(flat_law(step, fine_step), threshold_drift=0.0, mobility=0.0)
    return replace(law, delay=law.delay * model.frequency(law, 1.2, 27, 0) / hz_at_code0)


# STAGE DELAY

def test_frequency_is_one_over_twice_five_delays():
    assert model.frequency(LAW, 1.2, 27, 0) == pytest.approx(1 / (10 * 4.2e-10), rel=1e-12)


def test_code_adds_capacitance_in_steps():
    ratio = LAW(1.2, 27, 15) / LAW(1.2, 27, 0)
    assert ratio == pytest.approx(1 + 15 * 0.052, rel=1e-12)


def test_fine_adds_its_own_share_in_steps():
    ratio = LAW(1.2, 27, 4, 15) / LAW(1.2, 27, 4, 0)
    assert ratio == pytest.approx((1 + 4 * 0.052 + 15 * 0.0045) / (1 + 4 * 0.052), rel=1e-12)


def test_fine_steps_shrink_as_the_code_rises():
    # one fine step moves the frequency by fine_step over the node's capacitance at that setting
    for code in (0, 8, 15):
        curve = model.frequency(LAW, 1.2, 27, code, np.arange(16))
        steps = curve[:-1] / curve[1:] - 1
        expected = 0.0045 / (1 + 0.052 * code + 0.0045 * np.arange(15))
        assert steps == pytest.approx(expected, rel=1e-9)
    # the fine range covers a code step
    assert model.frequency(LAW, 1.2, 27, 7, 15) < model.frequency(LAW, 1.2, 27, 8, 0)


def test_fine_zero_is_the_code_alone():
    assert model.frequency(LAW, 1.1, -40, 9, 0) == model.frequency(LAW, 1.1, -40, 9)


def test_rail_below_threshold_fails():
    with pytest.raises(model.ModelError, match="threshold"):
        LAW(0.5, 27, 0)


# FIT

def test_fit_recovers_a_known_law():
    fit = model.fit_delay(*fine_points(LAW))
    assert fit.worst_pct < 1e-4
    for found, known in zip(astuple(fit.law), astuple(LAW)):
        assert found == pytest.approx(known, rel=1e-3)


def test_fit_recovers_a_planted_fine_share():
    planted = replace(LAW, fine_step=0.0037)
    fit = model.fit_delay(*fine_points(planted))
    assert fit.worst_pct < 1e-4
    assert fit.law.fine_step == pytest.approx(0.0037, rel=1e-4)
    assert fit.law.code_step == pytest.approx(planted.code_step, rel=1e-4)


def test_fit_without_fine_points_holds_the_start_share():
    fit = model.fit_delay(*points(LAW), start=replace(model.PRIOR, fine_step=0.005))
    assert fit.law.fine_step == 0.005
    assert fit.law.code_step == pytest.approx(LAW.code_step, rel=1e-3)


def test_fit_reports_its_residual():
    rail, temp, code, freq = points(LAW)
    freq = freq.copy()
    freq[5] *= 1.01
    fit = model.fit_delay(rail, temp, code, freq)
    assert 0.5 < fit.worst_pct < 1.0
    assert np.argmax(np.abs(fit.residual_pct)) == 5


def test_fit_needs_three_temperatures():
    with pytest.raises(model.ModelError, match="temperatures"):
        model.fit_delay(*points(LAW, temps=(-40, 85), rails=(1.0, 1.1, 1.2, 1.3, 1.35)))


def test_fit_refuses_a_bad_frequency():
    rail, temp, code, freq = points(LAW)
    freq = freq.copy()
    freq[0] = float("nan")
    with pytest.raises(model.ModelError, match="frequency"):
        model.fit_delay(rail, temp, code, freq)


# TEMPERATURE-INDEPENDENT RAIL

def test_crossing_of_known_curves():
    # hot is 4% fast at 1.00 V and 3% slow at 1.35 V, linear in between, so they cross at 1.20 V
    rail = model.crossing_rail(lambda v: 200e6, lambda v: 200e6 * (1 + 0.04 - 0.07 * (v - 1.0) / 0.35))
    assert rail == pytest.approx(1.20, abs=1e-6)


def test_curves_that_never_cross_fail():
    with pytest.raises(model.ModelError, match="do not cross"):
        model.crossing_rail(lambda v: 200e6, lambda v: 201e6)


def test_curves_crossing_the_wrong_way_fail():
    with pytest.raises(model.ModelError, match="do not cross"):
        model.crossing_rail(lambda v: 200e6, lambda v: 200e6 * (1 - 0.04 + 0.07 * (v - 1.0) / 0.35))


def test_ti_rail_of_a_linear_threshold():
    # with a linear threshold and no capacitance drift, (V - Vt(85)) = r (V - Vt(-40)),
    # r = (358.15 / 233.15)^(mobility / alpha)
    law = replace(LAW, threshold_power=1.0, cap_temp=0.0)
    hot_vt = law.threshold - law.threshold_drift * (85 - 27)
    cold_vt = law.threshold - law.threshold_drift * (-40 - 27)
    r = ((85 + 273.15) / (-40 + 273.15)) ** (law.mobility / law.alpha)
    expected = (hot_vt - r * cold_vt) / (1 - r)
    assert model.ti_rail(law) == pytest.approx(expected, abs=1e-6)
    assert model.frequency(law, expected, -40, 8) == pytest.approx(model.frequency(law, expected, 85, 8), rel=1e-9)


# RAIL AND TAP

def test_design_rail_follows_vref():
    assert model.design_rail(4) == pytest.approx(1.20)
    assert model.design_rail(4, vref=0.95) == pytest.approx(1.20 * 0.95 / 0.9)
    assert model.design_rail(0) == pytest.approx(1.00)
    assert model.design_rail(7) == pytest.approx(1.35)


def test_tap_outside_the_divider_fails():
    with pytest.raises(model.ModelError):
        model.design_rail(8)


def test_nearest_tap_either_side():
    assert model.nearest_tap(1.1773) == 4
    assert model.nearest_tap(1.1727) == 3
    assert model.nearest_tap(0.9) == 0
    assert model.nearest_tap(1.5) == 7


# TRIM AND TUNING

def test_trimmed_code_is_the_nearest():
    # code 7 runs at 201.00 MHz and code 8 at 193.82 MHz
    law = flat_law(0.05)
    assert model.frequency(law, 1.2, 27, 7) == pytest.approx(201e6, rel=1e-9)
    assert model.trim_code(law, 1.2).code == 7
    # code 8 is nearer a lower target
    assert model.trim_code(law, 1.2, target_hz=196e6).code == 8


def test_trimmed_code_stops_at_the_ends():
    law = flat_law(0.05)
    assert model.trim_code(law, 1.2, target_hz=300e6).code == 0
    assert model.trim_code(law, 1.2, target_hz=100e6).code == 15


def test_range_ratio_and_tuning_curve():
    law = flat_law(0.05)
    curve = model.tuning_curve(law, 1.2, 27)
    assert curve.shape == (16,)
    assert np.all(np.diff(curve) < 0)
    assert model.range_ratio(law, 1.2, 27) == pytest.approx(1.75, rel=1e-12)


def test_drift_of_a_flat_law_is_zero_at_one_temperature():
    assert model.drift(LAW, 1.2, 8, [27]) == pytest.approx(0.0, abs=1e-12)
    assert model.drift(LAW, 1.2, 8, [-40, 85]) > 0


# MISMATCH

def test_yield_of_a_one_sigma_margin():
    # code 0 sits 1% above 200 MHz with a 1% sigma; code 15 is far below
    law = flat_law(0.05)
    rail = 1.2
    law = replace(law, delay=law.delay * model.frequency(law, rail, 27, 0) / 202e6)
    shifts = np.array([0.01, -0.01] * 20)
    spread = model.Spread.from_samples(100e6 * (1 + shifts), 100e6 * (1 + shifts[::-1]))
    share, fast_margin, slow_margin = model.low_supply_yield(law, rail, 27, spread)
    sigma = 0.01 * math.sqrt(40 / 39)
    expected = 0.5 * (1 + math.erf(0.01 / sigma / math.sqrt(2)))
    assert share == pytest.approx(expected, abs=0.005)
    assert fast_margin == pytest.approx(0.01 / sigma, rel=1e-9)
    assert slow_margin > 10


def test_spread_needs_samples():
    with pytest.raises(model.ModelError):
        model.Spread.from_samples([200e6, 201e6], [150e6, 151e6])


def test_trim_yield_with_fine_steps():
    # 210 MHz at code 0 and 1% steps
    law = flat_law(0.01)
    law = replace(law, delay=law.delay * model.frequency(law, 1.2, 27, 0) / 210e6)
    spread = model.Spread.from_samples(100e6 * np.array([1.0, 1.01, 0.99, 1.005]),
                                       100e6 * np.array([1.0, 1.01, 0.99, 1.005]))
    share, worst = model.trim_yield(law, 1.2, spread, draws=500)
    assert share == 1.0
    assert worst < 1.0


def test_trimmed_setting_is_the_nearest():
    law = still_law(0.05, 0.004, 260e6)
    found = model.trim_setting(law, 1.2)
    curve = {(code, fine): float(model.frequency(law, 1.2, 27, code, fine))
             for code in range(16) for fine in range(16)}
    best = min(curve, key=lambda setting: abs(curve[setting] - 200e6))
    assert abs(found.frequency - 200e6) == pytest.approx(abs(curve[best] - 200e6), rel=1e-12)


# POPULATION

@pytest.mark.parametrize("hz_at_code0", np.linspace(203e6, 330e6, 23))
def test_population_trims_within_half_a_fine_step(hz_at_code0):
    law = still_law(0.045, 0.0037, hz_at_code0)
    result = model.die_error(law, 1.2, supply_pct=0.0)
    here = float(model.frequency(law, 1.2, 27, result.code, result.fine))
    slower = float(model.frequency(law, 1.2, 27, result.code, result.fine + 1))
    faster = float(model.frequency(law, 1.2, 27, result.code, max(result.fine - 1, 0)))
    step_pct = 100 * max(here / slower - 1, faster / here - 1)
    assert result.trim_pct <= step_pct / 2 + 1e-9
    # nothing moves with temperature, so the total is the trim error alone
    assert result.drift_pct == pytest.approx(0.0, abs=1e-9)
    assert result.total_pct == pytest.approx(result.trim_pct, abs=1e-9)


def test_population_trims_out_a_mismatch_shift():
    law = still_law(0.045, 0.0037, 240e6)
    result = model.die_error(law, 1.2, shift=(-0.03, -0.03), supply_pct=0.29)
    assert result.trim_pct < 0.2
    assert result.total_pct == pytest.approx(result.trim_pct + 0.29, abs=1e-9)
    assert (result.code, result.fine) != model.trim_setting(law, 1.2).setting


def test_population_of_a_corner_is_repeatable():
    dies, shifts = model.corner_population(still_law(0.045, 0.0037, 240e6), 1.2, count=50, seed=3)
    again, _ = model.corner_population(still_law(0.045, 0.0037, 240e6), 1.2, count=50, seed=3)
    assert dies == again
    assert shifts.shape == (50, 2)
    assert max(die.total_pct for die in dies) < 0.3 + model.SUPPLY_SHIFT_PCT


def test_interpolated_law_meets_the_corners():
    laws = {name: replace(LAW, delay=LAW.delay * (1 + 0.1 * index), threshold=0.5 + 0.02 * index)
            for index, name in enumerate(model.SKEW)}
    for name, (nfet, pfet) in model.SKEW.items():
        assert astuple(model.interpolated_law(laws, nfet, pfet)) == pytest.approx(astuple(laws[name]), rel=1e-12)
    # halfway from tt to ff, with the delay halfway in its logarithm
    middle = model.interpolated_law(laws, 0.5, 0.5)
    assert middle.threshold == pytest.approx((laws["tt"].threshold + laws["ff"].threshold) / 2, rel=1e-12)
    assert middle.delay == pytest.approx(math.sqrt(laws["tt"].delay * laws["ff"].delay), rel=1e-12)


def test_interpolated_law_outside_the_corners_fails():
    with pytest.raises(model.ModelError, match="outside"):
        model.interpolated_law({}, 1.2, 0.0)


def test_nearest_corner_of_a_skew():
    assert model.nearest_corner(0.1, -0.2) == "tt"
    assert model.nearest_corner(-0.8, 0.7) == "sf"
    assert model.nearest_corner(0.9, -0.6) == "fs"
    assert model.nearest_corner(0.6, 0.6) == "ff"


# BLOCK DECK

def test_block_deck_holds_the_core_and_its_pins():
    text = model.block_deck([".include header.spice", ".include cells.spice"], 1.62)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".include cells.spice" in lines
    assert "xc vdd 0 rail reg_en c0 c1 c2 c3 f0 f1 f2 f3 clk_ls nap_core" in lines
    assert ".param supply=1.62 rail0=1.2 code=0 fine=0" in lines
    assert sum(line.startswith("vc") for line in lines) == 4
    assert sum(line.startswith("vf") for line in lines) == 4


def test_grid_covers_every_combination():
    points = model.grid((1.0, 1.2), (-40, 27, 85), (0, 15))
    assert len(points) == 12
    assert len(set(points)) == 12
    assert {point[3] for point in points} == {0}
    assert len(model.grid((1.0, 1.2), (27,), (0, 7), (8, 15))) == 8


def test_fit_grid_adds_the_fine_points():
    points = model.fit_grid()
    assert len(points) == 48 + 24
    assert {fine for *_, fine in points} == {0, 8, 15}
    assert {code for _, _, code, fine in points if fine} == {0, 7}
