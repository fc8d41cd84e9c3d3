from __future__ import annotations

from dataclasses import dataclass, fields, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares

from napring import measure
from napring.bench import RAIL_BASE, RAIL_STEP, TARGET_HZ, bits, spiceinit
from napring.search import SettingResult, TrimResult, search_code, search_setting
from napring.session import Session

__all__ = [
    "ModelError", "StageDelay", "Fit", "PRIOR",
    "divider_ratio", "design_rail", "nearest_tap", "frequency", "fit_delay",
    "crossing_rail", "ti_rail", "trim_code", "trim_setting", "tuning_curve", "range_ratio", "drift",
    "Spread", "normal_shifts", "low_supply_yield", "trim_yield",
    "DieResult", "setting_weight", "die_error", "corner_population", "interpolated_law", "nearest_corner",
    "BlockSweep", "Points", "block_deck", "grid", "fit_grid",
]

STAGES = 5
CODES = 16
FINES = 16
TAPS = 8
KELVIN = 273.15
ROOM = 27.0            # C, trim temperature and the law's reference
REFERENCE_RAIL = 1.2   # V, the law's reference rail
COLD, HOT = -40.0, 85.0
TI_CODE = 8            # code at which the temperature-independent rail is found
DESIGN_VREF = 0.9      # V, the reference the divider was designed for
RAIL_LOW = RAIL_BASE
RAIL_HIGH = RAIL_BASE + RAIL_STEP * (TAPS - 1)


class ModelError(RuntimeError):
    pass


def kelvin(temp):
    return np.asarray(temp, dtype=float) + KELVIN


# RAIL

def divider_ratio(tap):
    """Rail over vref for a tap, as the divider was designed."""
    if not 0 <= tap < TAPS:
        raise ModelError(f"tap {tap} is outside 0 to {TAPS - 1}")
    return (RAIL_BASE + RAIL_STEP * tap) / DESIGN_VREF


def design_rail(tap, vref=DESIGN_VREF):
    return vref * divider_ratio(tap)


def nearest_tap(rail):
    return min(range(TAPS), key=lambda tap: abs(design_rail(tap) - rail))


# STAGE DELAY

@dataclass(frozen=True)
class StageDelay:
    """Stage delay tp = tp0 (C/C0) (V/V0) / (I/I0) with an alpha-power drain current.

    C is the node capacitance, I = (T/T0)^-mobility (V - Vt(T))^alpha, and the
    threshold falls with temperature as a power of T. V0 is 1.2 V and T0 is 27 C.
    """
    delay: float            # s, tp at 1.2 V, 27 C, code 0
    code_step: float        # capacitance of one code step, share of code 0's at 1.2 V, 27 C
    # One share per fine LSB. The period sums the five stage delays, so a bit's unit counts
    # the same on whichever node it sits. At typical and 1.2 V the bits lie within 3% of
    # binary and one step leaves under 0.05%, so per-bit weights would fit noise.
    fine_step: float        # capacitance of one fine step, the same share
    cap_rail: float         # 1/V, rise of the fixed node capacitance with the rail
    cap_temp: float         # 1/K, rise of the fixed node capacitance with temperature
    threshold: float        # V, at 27 C
    threshold_drift: float  # V/K, fall of the threshold at 27 C
    threshold_power: float  # the threshold moves as T^power
    alpha: float            # velocity saturation index
    mobility: float         # mobility falls as T^-mobility

    def capacitance(self, rail, temp, code, fine=0):
        """Node capacitance over its value at code 0, fine 0, 1.2 V and 27 C."""
        return (1 + self.cap_rail * (np.asarray(rail) - REFERENCE_RAIL)
                + self.cap_temp * (np.asarray(temp) - ROOM) + self.code_step * np.asarray(code)
                + self.fine_step * np.asarray(fine))

    def threshold_at(self, temp):
        ratio = kelvin(temp) / kelvin(ROOM)
        power = self.threshold_power
        return self.threshold - self.threshold_drift * kelvin(ROOM) * (ratio ** power - 1) / power

    def current(self, rail, temp):
        """Drain current over its value at 1.2 V and 27 C."""
        overdrive = np.asarray(rail, dtype=float) - self.threshold_at(temp)
        if np.any(overdrive <= 0):
            raise ModelError(f"rail at or below the threshold ({np.min(overdrive):.3f} V overdrive)")
        mobility = (kelvin(temp) / kelvin(ROOM)) ** -self.mobility
        return mobility * (overdrive / (REFERENCE_RAIL - self.threshold)) ** self.alpha

    def __call__(self, rail, temp, code, fine=0):
        return (self.delay * self.capacitance(rail, temp, code, fine)
                * (np.asarray(rail) / REFERENCE_RAIL) / self.current(rail, temp))


# a typical-corner fit of the extracted core, used only to guess run lengths and start fits
PRIOR = StageDelay(delay=3.699e-10, code_step=0.04677, fine_step=0.0040, cap_rail=0.1699,
                   cap_temp=3.574e-4, threshold=0.5282, threshold_drift=8.359e-4,
                   threshold_power=0.4161, alpha=1.888, mobility=0.6531)

BOUNDS = {"delay": (1e-12, 1e-8), "code_step": (0.0, 1.0), "fine_step": (0.0, 0.2),
          "cap_rail": (-2.0, 2.0), "cap_temp": (-1e-2, 1e-2), "threshold": (0.05, 1.0),
          "threshold_drift": (-5e-3, 5e-3), "threshold_power": (0.05, 4.0), "alpha": (0.8, 3.0),
          "mobility": (-1.0, 3.0)}


def frequency(law, rail, temp, code, fine=0):
    """f = 1/(2 N tp)."""
    return 1.0 / (2 * STAGES * law(rail, temp, code, fine))


# FIT

@dataclass(frozen=True)
class Fit:
    law: StageDelay
    residual_pct: np.ndarray   # model over measured frequency, minus one, point by point

    @property
    def worst_pct(self):
        return float(np.max(np.abs(self.residual_pct)))


def fit_delay(rail, temp, code, freq, fine=0, start=PRIOR):
    """Least-squares fit of the stage delay to measured ring frequencies, in log terms.

    Without two fine values among the points the fine step is held at start's.
    """
    rail, temp, code, freq = (np.asarray(x, dtype=float).ravel() for x in (rail, temp, code, freq))
    fine = np.asarray(fine, dtype=float).ravel()
    if fine.size == 1:
        fine = np.full(rail.size, fine[0])
    if not rail.size == temp.size == code.size == freq.size == fine.size:
        raise ModelError("rail, temp, code, fine and freq differ in length")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ModelError("a measured frequency is not a positive number")
    names = [item.name for item in fields(StageDelay)]
    if np.unique(fine).size < 2:
        names.remove("fine_step")
    if rail.size < 2 * len(names):
        raise ModelError(f"{rail.size} points for {len(names)} parameters")
    for label, values, least in (("rails", rail, 3), ("temperatures", temp, 3), ("codes", code, 2)):
        if np.unique(values).size < least:
            raise ModelError(f"the fit needs at least {least} {label}")

    measured = 1.0 / (2 * STAGES * freq)
    start = replace(start, delay=start.delay * float(np.exp(np.mean(np.log(
        measured / start(rail, temp, code, fine))))))
    low, high = zip(*(BOUNDS[name] for name in names))

    def law_of(values):
        return replace(start, **dict(zip(names, values)))

    def error(values):
        law = law_of(values)
        overdrive = rail - law.threshold_at(temp)
        if np.any(overdrive <= 0):
            return np.full(rail.size, 10.0)
        return np.log(law(rail, temp, code, fine) / measured)

    # 1e-10 stops the fit with a third fewer calls than 1e-12, and the model's frequencies
    # move by under 0.001%
    result = least_squares(error, [getattr(start, name) for name in names], bounds=(low, high),
                           x_scale="jac", ftol=1e-10, xtol=1e-10, gtol=1e-10, max_nfev=20000)
    if not result.success:
        raise ModelError(f"the fit did not converge: {result.message}")
    law = law_of(result.x)
    residual = 100 * (measured / law(rail, temp, code, fine) - 1)
    return Fit(law, residual)


# TEMPERATURE-INDEPENDENT RAIL

def crossing_rail(cold, hot, low=RAIL_LOW, high=RAIL_HIGH):
    """Rail where hot(rail) = cold(rail), with hot the faster one at the low end."""
    def gap(rail):
        return hot(rail) / cold(rail) - 1

    below, above = gap(low), gap(high)
    if not below >= 0 > above:
        raise ModelError(f"the curves do not cross between {low:.3f} and {high:.3f} V "
                         f"(hot over cold minus one: {below:+.4f} and {above:+.4f})")
    if below == 0:
        return float(low)
    return float(brentq(gap, low, high, xtol=1e-7))


def ti_rail(law, code=TI_CODE):
    """Rail where f(-40 C) = f(85 C)."""
    return crossing_rail(lambda rail: frequency(law, rail, COLD, code),
                         lambda rail: frequency(law, rail, HOT, code))


# TRIM AND TUNING

def trim_code(law, rail, temp=ROOM, target_hz=TARGET_HZ) -> TrimResult:
    """The code that the benches' search would keep at fine 0, picked on the model."""
    return search_code(lambda code: float(frequency(law, rail, temp, code)), target_hz, CODES)


def trim_setting(law, rail, temp=ROOM, target_hz=TARGET_HZ) -> SettingResult:
    """The code and fine that the benches' search would keep, picked on the model."""
    return search_setting(lambda code, fine: float(frequency(law, rail, temp, code, fine)),
                          target_hz, CODES, FINES)


def tuning_curve(law, rail, temp):
    return frequency(law, rail, temp, np.arange(CODES))


def range_ratio(law, rail, temp):
    """f(code 0) / f(code 15)."""
    return float(frequency(law, rail, temp, 0) / frequency(law, rail, temp, CODES - 1))


def drift(law, rail, code, temps, reference=ROOM, fine=0):
    """Largest |f(T)/f(27 C) - 1| over temps, in percent."""
    base = frequency(law, rail, reference, code, fine)
    shifted = frequency(law, rail, np.asarray(temps, dtype=float), code, fine)
    return float(np.max(np.abs(shifted / base - 1)) * 100)


# MISMATCH

@dataclass(frozen=True)
class Spread:
    """Relative frequency shifts of mismatch samples at codes 0 and 15, one row a sample."""
    shifts: np.ndarray

    @classmethod
    def from_samples(cls, code0_hz, code15_hz):
        fast = np.asarray(code0_hz, dtype=float)
        slow = np.asarray(code15_hz, dtype=float)
        if fast.shape != slow.shape or fast.ndim != 1 or fast.size < 3:
            raise ModelError("the spread needs at least three samples with both codes")
        if not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow))):
            raise ModelError("a sample's frequency is not finite")
        return cls(np.column_stack([fast / fast.mean() - 1, slow / slow.mean() - 1]))

    @property
    def sigma(self):
        return self.shifts.std(axis=0, ddof=1)

    def draw(self, count, seed):
        """Normal draws with the samples' covariance, about zero."""
        generator = np.random.default_rng(seed)
        covariance = np.cov(self.shifts, rowvar=False)
        return generator.multivariate_normal(np.zeros(2), covariance, size=count, method="eigh")

    def scaled(self, code0_sigma):
        """The same shape of spread, scaled to a sigma at code 0."""
        return Spread(self.shifts * code0_sigma / self.sigma[0])


def normal_shifts(sigma, correlation, count, seed):
    """Normal shifts at codes 0 and 15 from their sigmas and correlation, one row a die."""
    covariance = np.array([[sigma[0] ** 2, correlation * sigma[0] * sigma[1]],
                           [correlation * sigma[0] * sigma[1], sigma[1] ** 2]])
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(np.zeros(2), covariance, size=count, method="eigh")


def low_supply_yield(law, rail, temp, spread, draws=200000, seed=1, target_hz=TARGET_HZ):
    """Share of drawn dies with code 0 above and code 15 below the target.

    Returns the share and each end's margin in its own sigmas.
    """
    fast = float(frequency(law, rail, temp, 0))
    slow = float(frequency(law, rail, temp, CODES - 1))
    shifts = spread.draw(draws, seed)
    good = (fast * (1 + shifts[:, 0]) > target_hz) & (slow * (1 + shifts[:, 1]) < target_hz)
    sigma = spread.sigma
    return (float(np.mean(good)),
            (fast / target_hz - 1) / sigma[0],
            (1 - slow / target_hz) / sigma[1])


def trim_yield(law, rail, spread, limit_pct=2.0, draws=20000, seed=1, target_hz=TARGET_HZ):
    """Trimmed error at 27 C of drawn dies, with each die's shift taken linear in the code.

    Returns the share within limit_pct and the largest error in percent.
    """
    curve = tuning_curve(law, rail, ROOM)
    weight = np.arange(CODES) / (CODES - 1)
    shifts = spread.draw(draws, seed)
    dies = curve * (1 + np.outer(shifts[:, 0], 1 - weight) + np.outer(shifts[:, 1], weight))
    errors = np.empty(draws)
    for index, die in enumerate(dies):
        found = search_code(lambda code: float(die[code]), target_hz, CODES)
        errors[index] = abs(found.frequency / target_hz - 1) * 100
    return float(np.mean(errors <= limit_pct)), float(errors.max())


# POPULATION

# The whole circuit's 40 mismatch samples at slow_cold give a code 0 sigma of 2.78 MHz at
# 211.81 MHz, twice the block spread's, because the block leaves out the regulator. The
# populations take that sigma with the block's shape, its code 15 sigma 1.04 times its code
# 0 sigma and the two almost fully correlated.
CIRCUIT_SIGMA = (0.0131, 0.0136)    # codes 0 and 15
CIRCUIT_CORRELATION = 0.9998
SUPPLY_SHIFT_PCT = 0.293            # worst shift from 1.62 to 1.98 V in the supply bench
SWEEP_TEMPS = tuple(sorted({ROOM, *range(-40, 86, 5)}))


@dataclass(frozen=True)
class DieResult:
    code: int
    fine: int
    trim_pct: float        # |f/200 MHz - 1| at 27 C
    drift_pct: float       # largest |f(T)/f(27 C) - 1|
    total_pct: float       # largest |f(T)/200 MHz - 1|, with the supply shift added
    worst_temp: float


def setting_weight(law, code, fine):
    """Capacitance added by a setting, as a share of code 15's at fine 0."""
    return (law.code_step * code + law.fine_step * fine) / (law.code_step * (CODES - 1))


def die_error(law, rail, shift=(0.0, 0.0), temps=SWEEP_TEMPS, supply_pct=SUPPLY_SHIFT_PCT,
              target_hz=TARGET_HZ) -> DieResult:
    """A die's total error after the code and fine search at 27 C.

    shift is the die's mismatch at codes 0 and 15, taken linear in the added capacitance
    between them and the same at every temperature.
    """
    def die(temp, code, fine):
        weight = setting_weight(law, code, fine)
        return frequency(law, rail, temp, code, fine) * (1 + shift[0] * (1 - weight) + shift[1] * weight)

    found = search_setting(lambda code, fine: float(die(ROOM, code, fine)), target_hz, CODES, FINES)
    temps = np.asarray(temps, dtype=float)
    curve = die(temps, found.code, found.fine)
    errors = np.abs(curve / target_hz - 1)
    worst = int(np.argmax(errors))
    return DieResult(found.code, found.fine, 100 * abs(found.frequency / target_hz - 1),
                     100 * float(np.max(np.abs(curve / found.frequency - 1))),
                     100 * float(errors[worst]) + supply_pct, float(temps[worst]))


def corner_population(law, rail, count=2000, seed=1, sigma=CIRCUIT_SIGMA,
                      correlation=CIRCUIT_CORRELATION, **options):
    """Dies of one corner's law with the whole circuit's mismatch, each trimmed at 27 C."""
    shifts = normal_shifts(sigma, correlation, count, seed)
    return [die_error(law, rail, shift, **options) for shift in shifts], shifts


# corners of the kit in the plane of nfet and pfet skew, slow at -1 and fast at +1
SKEW = {"tt": (0.0, 0.0), "ss": (-1.0, -1.0), "ff": (1.0, 1.0), "sf": (-1.0, 1.0), "fs": (1.0, -1.0)}


def interpolated_law(laws, nfet, pfet):
    """The law between the process fits at a point of the skew square.

    The square is cut into four triangles, tt with each pair of neighbouring corners,
    and every parameter is linear on each triangle, the delay in its logarithm.
    """
    if not (-1 <= nfet <= 1 and -1 <= pfet <= 1):
        raise ModelError(f"skew ({nfet:g}, {pfet:g}) is outside the corners")
    if abs(nfet) >= abs(pfet):
        pair = ("fs", "ff") if nfet >= 0 else ("ss", "sf")
    else:
        pair = ("sf", "ff") if pfet >= 0 else ("ss", "fs")
    corners = np.array([SKEW[name] for name in pair]).T
    weights = np.linalg.solve(corners, [nfet, pfet])
    shares = {"tt": 1 - weights.sum(), pair[0]: weights[0], pair[1]: weights[1]}
    values = {}
    for item in fields(StageDelay):
        if item.name == "delay":
            values[item.name] = float(np.exp(sum(share * np.log(laws[name].delay)
                                                 for name, share in shares.items())))
        else:
            values[item.name] = float(sum(share * getattr(laws[name], item.name)
                                          for name, share in shares.items()))
    return StageDelay(**values)


def nearest_corner(nfet, pfet):
    """The corner that the scribe-line monitors would class a die with."""
    return min(SKEW, key=lambda name: (SKEW[name][0] - nfet) ** 2 + (SKEW[name][1] - pfet) ** 2)


# BLOCK RUNS

SETTLE_PERIODS = 1     # periods dropped after the start from .ic
PERIODS = 2            # periods measured
FIRST_RISE = 0.5       # periods allowed before the first rise
GUESS_MARGIN = 1.05    # on the guessed period, scaled from the nearest run
# 40 ps as in the settled whole-circuit runs, so that model and circuit share the step's
# offset. At typical it moves the model's code 8 frequency 0.025% from 20 ps and the fit's
# worst residual by 0.002 points.
STEP_PS = 40
# Slower points take a hundredth of their period, so that they cost no more time points
# than the 4 ns ones and their edges, slower in proportion, keep the same resolution.
STEPS_PER_PERIOD = 100

# a corner's own fit: 48 code runs and 24 fine runs, about 60 s of CPU at typical
FIT_RAILS = (1.00, 1.15, 1.25, 1.35)
FIT_TEMPS = (-40, -10, 27, 85)
FIT_CODES = (0, 7, 15)
FIT_FINE_RAILS = (1.15, 1.25)
FIT_FINE_TEMPS = (-40, 27, 85)
FIT_FINE_CODES = (0, 7)
FIT_FINES = (8, 15)


class Points(NamedTuple):
    rail: np.ndarray
    temp: np.ndarray
    code: np.ndarray
    freq: np.ndarray
    fine: np.ndarray


def grid(rails, temps, codes, fines=(0,)):
    """Every combination as (rail, temp, code, fine), ordered so that neighbouring runs are alike."""
    return [(float(rail), float(temp), int(code), int(fine))
            for temp in temps for code in codes for fine in fines for rail in rails]


def fit_grid(rails=FIT_RAILS, temps=FIT_TEMPS, codes=FIT_CODES):
    """The codes at fine 0 over the whole grid, and the fine points on a smaller one."""
    return grid(rails, temps, codes) + grid(FIT_FINE_RAILS, FIT_FINE_TEMPS, FIT_FINE_CODES, FIT_FINES)


def block_deck(models, vdd, title="nap_core block sweep"):
    """nap_core on an ideal rail, reg_en, code and fine pins through 1 kOhm from their levels."""
    lines = [f"* {title}", *models, "",
             "* SUPPLIES",
             f".param supply={vdd} rail0={REFERENCE_RAIL} code=0 fine=0",
             "vdd vdd 0 {supply}",
             "vrail rail 0 {rail0}",
             "ven reg_en_src 0 {supply}",
             "ren reg_en_src reg_en 1k",
             "",
             "* CODE AND FINE PINS", *bits("c", "code", 4, "supply"), *bits("f", "fine", 4, "supply"), "",
             "* CORE AND ITS LOAD",
             "xc vdd 0 rail reg_en c0 c1 c2 c3 f0 f1 f2 f3 clk_ls nap_core",
             "cls clk_ls 0 27.6f $ nap_ctrl's ten clock pins (22.6 fF in the kit's Liberty) and the 5 fF wire estimate",
             "",
             "* RUNNING START",
             "* n1 and n3 start at the rail through their stages, whatever rail a run sets",
             ".ic v(xc.n0)=0 v(xc.n2)=0",
             ".save v(xc.n0)",
             f".tran {STEP_PS}p 100n",
             ".end", ""]
    return "\n".join(lines)


class BlockSweep:
    """One ngspice session on the block deck, run point by point.

    Each point alters the rail, code and fine sources and the temperature in place,
    because a reset costs about a fifth of a short run.
    """

    def __init__(self, workdir, models, vdd, name="block"):
        workdir = Path(workdir)
        path = workdir / f"{name}.sp"
        path.write_text(block_deck(models, vdd))
        spiceinit(workdir)
        self.vdd = vdd
        self.session = Session(workdir)
        self.session.load(str(path))
        self.measured = {}

    def _guess(self, rail, temp, code, fine):
        """Period from the prior law, scaled by the nearest point already run."""
        def prior(point):
            return 2 * STAGES * float(PRIOR(*point))

        point = (rail, temp, code, fine)
        if not self.measured:
            return 1.5 * prior(point)
        nearest = min(self.measured, key=lambda known: (abs(known[0] - rail) / 0.35
                                                        + abs(known[1] - temp) / 125
                                                        + abs(known[2] - code) / 15
                                                        + abs(known[3] - fine) / 200))
        return prior(point) * self.measured[nearest] / prior(nearest)

    def frequency(self, rail, temp, code, fine=0, attempts=4):
        guess = self._guess(rail, temp, code, fine)
        stop = (SETTLE_PERIODS + PERIODS + FIRST_RISE) * GUESS_MARGIN * guess
        step_ps = max(STEP_PS, round(1e12 * guess / STEPS_PER_PERIOD))
        self.session.command(f"alter vrail dc={rail:.6f}")
        for bit in range(4):
            self.session.command(f"alter vc{bit} dc={self.vdd * (code >> bit & 1)}")
            self.session.command(f"alter vf{bit} dc={self.vdd * (fine >> bit & 1)}")
        self.session.command(f"option temp={temp}")
        for _ in range(attempts):
            self.session.command(f"tran {step_ps}p {stop * 1e9:.3f}n")
            time = self.session.vector("time")
            node = self.session.vector("xc.n0")
            rises = measure.crossings(time, node, rail / 2, "rise")
            if rises.size >= SETTLE_PERIODS + PERIODS + 1:
                hz = measure.frequency(time, node, rail / 2, periods=PERIODS)
                self.measured[(rail, temp, code, fine)] = 1.0 / hz
                return hz
            stop *= 1.6
        raise ModelError(f"nap_core gave {rises.size} rises in {stop / 1.6 * 1e9:.0f} ns "
                         f"at {rail:.3f} V, {temp:g} C, code {code}, fine {fine}")

    def run(self, points):
        """Frequencies at (rail, temp, code, fine) points."""
        rows = [(rail, temp, code, self.frequency(rail, temp, code, fine), fine)
                for rail, temp, code, fine in points]
        return Points(*(np.array(column, dtype=float) for column in zip(*rows)))

    def fit(self, rails=FIT_RAILS, temps=FIT_TEMPS, codes=FIT_CODES):
        """Runs the fit grid and fits the stage delay to it."""
        points = self.run(fit_grid(rails, temps, codes))
        return fit_delay(*points), points

    def close(self):
        self.session.close()
