from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

import thorncal_model as model

# recalibration periods of the record, s
PERIODS = {"1ms": 1e-3, "10ms": 10e-3, "100ms": 0.1, "1s": 1.0, "10s": 10.0, "60s": 60.0}

# temperature rates of the period table, C/min, and the error bounds it holds
RATES = [0.1, 1.0, 10.0]
BOUNDS = [0.005, 0.01]

WAKE_TIME = model.BG_WAIT_CYCLES * model.PERIOD
BIT_TIME = model.BIT_CYCLES * model.PERIOD
RELEASE_TIME = (model.BACKGROUND_CYCLES - model.BG_WAIT_CYCLES - 8 * model.BIT_CYCLES) * model.PERIOD


# supply current
@dataclass
class SearchSupply:
    """Supply currents of one run through idle, the wake phase and one bit, in A, and the release's charge in C."""
    idle: float
    wake: float
    bit: float
    release: float


def search_charge(supply):
    """Charge that one background search draws above the idle current."""
    Q_wake = (supply.wake - supply.idle) * WAKE_TIME
    Q_bits = 8 * (supply.bit - supply.idle) * BIT_TIME
    return Q_wake + Q_bits + supply.release


def average_current(I_static, Q_search, T_recal):
    """Average supply current with a background search every T_recal. The crystal is the system's and is left out."""
    return I_static + Q_search / np.asarray(T_recal)


# error between recalibrations
class Drift:
    """iout/vref against temperature, which an oscillator made of iout, a matching capacitor and vref keeps."""

    def __init__(self, temps, current, vref):
        temps = np.asarray(temps, dtype=float)
        if temps.ndim != 1 or len(temps) < 3 or np.any(np.diff(temps) <= 0):
            raise ValueError("the drift table needs three or more temperatures in rising order")
        self.low, self.high = temps[0], temps[-1]
        self.ratio = PchipInterpolator(temps, np.asarray(current) / np.asarray(vref))

    def span(self):
        return self.high - self.low

    def error_after(self, start, swing):
        """Error gathered while the temperature moves by swing from start, against the ratio at start."""
        return self.ratio(start + swing) / self.ratio(start) - 1

    def worst_at_swing(self, swing, starts=401):
        """Largest error magnitude over every start in the range, warming and cooling by swing."""
        swing = min(abs(swing), self.span())
        start = np.linspace(self.low, self.high - swing, starts)
        warming = self.error_after(start, swing)
        cooling = self.error_after(start + swing, -swing)
        return float(max(np.max(np.abs(warming)), np.max(np.abs(cooling))))

    def worst_within(self, rate, period, steps=101):
        """Largest error at any time within a period, the temperature moving at rate C/min, period in s."""
        swings = np.linspace(0.0, abs(rate) * period / 60, steps)
        return max(self.worst_at_swing(swing) for swing in swings)

    def worst_in_range(self, steps=211):
        """Largest error of any move within the range, however slow."""
        return max(self.worst_at_swing(swing) for swing in np.linspace(0.0, self.span(), steps))

    def longest_period(self, rate, bound):
        """Longest period in s that holds the error within bound; inf when every move within the range holds it."""
        if rate == 0 or self.worst_within(rate, self.span() / abs(rate) * 60) <= bound:
            return np.inf
        return brentq(lambda period: self.worst_within(rate, period) - bound,
                      0.0, self.span() / abs(rate) * 60, xtol=1e-3, rtol=1e-9)

    def error_against_time(self, rate, period, points=41):
        """Times within one period, s, and the error of largest magnitude reached at each, with its sign."""
        times = np.linspace(0.0, period, points)
        errors = []
        for time in times:
            swing = min(abs(rate) * time / 60, self.span())
            start = np.linspace(self.low, self.high - swing, 401)
            if rate >= 0:
                gathered = self.error_after(start, swing)
            else:
                gathered = self.error_after(start + swing, -swing)
            errors.append(gathered[np.argmax(np.abs(gathered))])
        return times, np.array(errors)


def period_figure(bound, rate):
    """Name of the record's figure that holds the period for a bound and rate, in minutes."""
    def label(number):
        return f"{number:g}".replace(".", "p")
    return f"period_{label(100 * bound)}pct_rate{label(rate)}_min"


def period_table(drift):
    """Longest period in s for each bound and rate."""
    return {(bound, rate): drift.longest_period(rate, bound) for bound in BOUNDS for rate in RATES}
