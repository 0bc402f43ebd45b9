#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np
from scipy.stats import beta

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise
import simulate
import thorncal_model as model

# about 200 dies beyond the 99th percentile, and a few seconds of numpy
DRAWS = 20000
CONFIDENCE = 0.95


def yield_lower(passed, draws, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound on the yield, from passed dies of draws."""
    if passed == 0:
        return 0.0
    return float(beta.ppf(1 - confidence, passed, draws - passed + 1))


def main():
    try:
        header, netlist, folder = simulate.environment()
        # systematic terms with mismatch off, sigmas from the instances of this sample
        seed, corner, mismatch, ratio, code = characterise.yield_inputs(folder, header, netlist)
    except (simulate.SimulationError, characterise.ModelInputError) as error:
        sys.exit(f"Error: {error}")

    rng = np.random.default_rng(seed)
    errors, codes = model.yield_run(corner, mismatch, rng, DRAWS)
    inside = np.abs(errors) <= model.ERROR_LIMIT
    figures = {
        "yield_pct": 100 * np.mean(inside),
        "yield_lower_pct": 100 * yield_lower(int(np.sum(inside)), DRAWS),
        "error_p99_pct": 100 * np.percentile(np.abs(errors), 99),
        "error_sigma_pct": 100 * np.std(errors),
        "error_mean_pct": 100 * np.mean(errors),
        "draws": DRAWS,
        "nominal_code": code,
        "code_min": codes.min(),
        "code_max": codes.max(),
        "unit_sigma_pct": 100 * mismatch.unit,
        "halves_sigma_pct": 100 * ratio,
        "core_sigma_pct": 100 * mismatch.core,
        "offset_sigma_mv": 1e3 * mismatch.offset,
        "noise_uv": 1e6 * corner.comparator.noise,
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
