import numpy as np
from dataclasses import dataclass, field

# calibration timing, as rtl/thorncal_cal.sv runs it
PERIOD = 125e-9
WAIT_CODE = 0x55
WAIT_CYCLES = 256
RESET_CYCLES = 2
RAMP_CYCLES = 16
HOLD_CYCLES = 1
COMPARE_CYCLES = 1
SETTLE_CYCLES = 128
BIT_CYCLES = RESET_CYCLES + RAMP_CYCLES + HOLD_CYCLES + COMPARE_CYCLES
SEARCH_CYCLES = WAIT_CYCLES + 8 * BIT_CYCLES
DONE_CYCLE = SEARCH_CYCLES + SETTLE_CYCLES
RAMP_TIME = RAMP_CYCLES * PERIOD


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
