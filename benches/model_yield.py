#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise
import simulate
import thorncal_model as model

# about 200 dies beyond the 99th percentile, and a few seconds of numpy
DRAWS = 20000


def main():
    try:
        header, netlist, folder = simulate.environment()
        seed = os.environ.get("SIGNOFF_SEED", "")
        if not seed.isdigit():
            raise characterise.ModelInputError("no SIGNOFF_SEED, so this run has no mismatch to draw from")

        # systematic terms with mismatch off, sigmas from the instances of this sample
        nominal = characterise.nominal_header(header, folder)
        blocks = characterise.run_blocks(Path(folder) / "nominal", nominal, netlist)
        corner = characterise.corner(blocks["dac"], blocks["ramp"], blocks["comp"], blocks["noise"])
        code = model.calibrate(corner)
        offsets = characterise.run_offsets(folder, header, netlist)
        mismatch, ratio = characterise.mismatch(characterise.run_mismatch(folder, header, netlist, code),
                                                code, characterise.offset_sigma(offsets))
    except (simulate.SimulationError, characterise.ModelInputError) as error:
        sys.exit(f"Error: {error}")

    rng = np.random.default_rng(int(seed))
    errors, codes = model.yield_run(corner, mismatch, rng, DRAWS)
    inside = np.abs(errors) <= model.ERROR_LIMIT
    figures = {
        "yield_pct": 100 * np.mean(inside),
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
