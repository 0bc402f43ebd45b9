import numpy as np
from dataclasses import dataclass, field, replace

# calibration timing, as rtl/thorncal_cal.sv runs it
PERIOD = 125e-9
WAIT_CODE = 0x55
WAIT_CYCLES = 256
RESET_CYCLES = 2
RAMP_CYCLES = 16
HOLD_CYCLES = 1
COMPARE_CYCLES = 1
SETTLE_CYCLES = 16
BIT_CYCLES = RESET_CYCLES + RAMP_CYCLES + HOLD_CYCLES + COMPARE_CYCLES
SEARCH_CYCLES = WAIT_CYCLES + 8 * BIT_CYCLES
DONE_CYCLE = SEARCH_CYCLES + SETTLE_CYCLES
RAMP_TIME = RAMP_CYCLES * PERIOD

# background recalibration
# recal passes SYNC_CYCLES flops, so a request is taken on the edge after that
SYNC_CYCLES = 2
BG_WAIT_CYCLES = 8
RELEASE_CYCLES = 2
WINDOW = 12
AGREEMENT = 1
BACKGROUND_CYCLES = BG_WAIT_CYCLES + 8 * BIT_CYCLES + RELEASE_CYCLES
CONFIRMED_CYCLES = BACKGROUND_CYCLES + 8 * BIT_CYCLES

# dac, in units of the reference
FIXED_OUT_UNITS = 115
FIXED_RAMP_UNITS = 116.5
BIT_UNITS = 2 ** np.arange(8)

# the specification's bound on the calibrated error
ERROR_LIMIT = 0.03


def bits(code):
    """Bits of a code, least significant first, along a new last axis."""
    code = np.asarray(code)
    return (code[..., None] >> np.arange(8)) & 1


# successive approximation
@dataclass
class Search:
    code: int
    trials: list = field(default_factory=list)
    decisions: list = field(default_factory=list)


def search(above):
    """Replay the logic's search. above(trial, step) is the comparator's decision, vramp past vref."""
    code = 0
    result = Search(code=0)
    for step, bit in enumerate(range(7, -1, -1)):
        trial = code | 1 << bit
        decision = bool(above(trial, step))
        result.trials.append(trial)
        result.decisions.append(decision)
        code = trial & ~(1 << bit) if decision else trial
    result.code = code
    return result


def search_many(above, count):
    """The same search on many dies at once; above(trials, step) returns a decision per die."""
    code = np.zeros(count, dtype=int)
    for step, bit in enumerate(range(7, -1, -1)):
        trial = code | 1 << bit
        code = np.where(above(trial, step), trial & ~(1 << bit), trial)
    return code


# background search
@dataclass
class Background:
    held: int
    code: int
    searches: list
    cycles: int


def background(held, above):
    """Replay a background search from d_out = held, counting above's step on through a second search.

    A result within WINDOW of held is taken. Otherwise a second search runs at once, and its result is
    taken only if it lies within AGREEMENT of the first, so a disturbed ramp leaves d_out as it was.
    cycles runs from the edge that takes the request to the edge where busy falls.
    """
    first = search(above)
    if abs(first.code - held) <= WINDOW:
        return Background(held, first.code, [first], BACKGROUND_CYCLES)

    second = search(lambda trial, step: above(trial, step + 8))
    code = second.code if abs(second.code - first.code) <= AGREEMENT else held
    return Background(held, code, [first, second], CONFIRMED_CYCLES)


# blocks at one corner
@dataclass
class Dac:
    """Currents of the two halves: the fixed part and each bit alone, in amperes.

    A die's arrays carry one row per die.
    """
    fixed_out: np.ndarray
    bits_out: np.ndarray
    fixed_ramp: np.ndarray
    bits_ramp: np.ndarray

    def iout(self, code):
        return self.fixed_out + np.sum(bits(code) * self.bits_out, axis=-1)

    def iramp(self, code):
        return self.fixed_ramp + np.sum(bits(code) * self.bits_ramp, axis=-1)


@dataclass
class Ramp:
    cap: float              # MIM, F
    parasitic: float        # on vramp up to vref, F
    charge_start: float     # at the run edges, C
    charge_stop: float
    current_ratio: float    # iramp over iout during the ramp, against the design ratio of the halves

    def vramp(self, iramp):
        charge = self.current_ratio * iramp * RAMP_TIME + self.charge_start + self.charge_stop
        return charge / (self.cap + self.parasitic)


@dataclass
class Comparator:
    offset: float           # inp - inn at the flip, V
    noise: float = 0.0      # input-referred rms at the strobe, an estimate from .noise, V


@dataclass
class Corner:
    dac: Dac
    ramp: Ramp
    comparator: Comparator
    vref: float


def nominal_dac(fixed_out, bits_out):
    """Both halves from the output half's measured steps, with the ramp half's 1.5 extra units."""
    fixed_out = np.asarray(fixed_out, dtype=float)
    bits_out = np.asarray(bits_out, dtype=float)
    fixed_ramp = fixed_out * FIXED_RAMP_UNITS / FIXED_OUT_UNITS
    return Dac(fixed_out, bits_out, fixed_ramp, bits_out.copy())


# calibration
def above(corner, code, noise=0.0):
    """The comparator's decision at the end of one trial's ramp."""
    vramp = corner.ramp.vramp(corner.dac.iramp(code))
    return vramp - corner.vref > corner.comparator.offset + noise


def calibrate(corner, noise=None):
    """Final code of one die; noise holds the comparator's noise at each of the eight strobes."""
    noise = np.zeros(8) if noise is None else noise
    return search(lambda trial, step: above(corner, trial, noise[step])).code


def error(corner, code):
    """Calibrated error of the output current against C*Vref/(16 T)."""
    return corner.dac.iout(code) * RAMP_TIME / (corner.ramp.cap * corner.vref) - 1


# mismatch
@dataclass
class Mismatch:
    unit: float             # relative current sigma of one dac unit
    halves: float           # relative sigma between the halves beyond their units (cascodes, switches)
    offset: float           # comparator offset sigma, V
    core: float             # relative sigma of the untrimmed current


def draw_dies(corner, mismatch, rng, count):
    """Dies of one corner: each bit and fixed part of each half drawn as its units' sum."""
    def half(fixed, steps, fixed_units):
        fixed = fixed * (1 + mismatch.unit / np.sqrt(fixed_units) * rng.standard_normal(count))
        steps = steps * (1 + mismatch.unit / np.sqrt(BIT_UNITS) * rng.standard_normal((count, 8)))
        return fixed, steps

    fixed_out, bits_out = half(corner.dac.fixed_out, corner.dac.bits_out, FIXED_OUT_UNITS)
    fixed_ramp, bits_ramp = half(corner.dac.fixed_ramp, corner.dac.bits_ramp, FIXED_RAMP_UNITS)
    halves = 1 + mismatch.halves * rng.standard_normal(count)
    core = 1 + mismatch.core * rng.standard_normal(count)
    dac = Dac(fixed_out * core, bits_out * core[:, None],
              fixed_ramp * core * halves, bits_ramp * (core * halves)[:, None])
    offset = corner.comparator.offset + mismatch.offset * rng.standard_normal(count)
    return dac, offset


def yield_run(corner, mismatch, rng, count):
    """Calibrated errors of count dies, each with its own mismatch and comparator noise."""
    dac, offset = draw_dies(corner, mismatch, rng, count)
    dies = replace(corner, dac=dac)
    noise = corner.comparator.noise * rng.standard_normal((8, count))

    def decide(trial, step):
        vramp = corner.ramp.vramp(dac.iramp(trial))
        return vramp - corner.vref > offset + noise[step]

    codes = search_many(decide, count)
    return error(dies, codes), codes


# drift once the crystal stops
def error_against_temperature(temps, current, vref, cal_temp, cal_error=0.0):
    """Error of an oscillator made of the current, a matching capacitor and vref, against temperature,
    after a calibration at cal_temp that left cal_error. The capacitor's own drift is left out."""
    ratio = np.asarray(current) / np.asarray(vref)
    at_cal = np.interp(cal_temp, temps, ratio)
    return (1 + cal_error) * ratio / at_cal - 1


def box_drift(temps, values):
    """Box drift over the temperature range, ppm/C."""
    values = np.asarray(values)
    return (values.max() - values.min()) / values.mean() / (temps[-1] - temps[0]) * 1e6


def line_sensitivity(supplies, values, nominal=1.8):
    """Spread over the supply range against the value at the nominal supply, %/V."""
    values = np.asarray(values)
    return (values.max() - values.min()) / np.interp(nominal, supplies, values) / (supplies[-1] - supplies[0]) * 100
