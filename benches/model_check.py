#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise
import simulate
import thorncal_model as model


def main():
    try:
        header, netlist, folder = simulate.environment()
        corner = characterise.run_corner(folder, header, netlist)
        tables = characterise.run_drift(folder, header, netlist)
        top = characterise.run_top(folder, header, netlist)
    except (simulate.SimulationError, characterise.ModelInputError) as error:
        sys.exit(f"Error: {error}")

    code = model.calibrate(corner)
    transistor_code = int(round(top["code"]))
    figures = {
        "model_code": code,
        "transistor_code": transistor_code,
        "code_error_lsb": abs(code - transistor_code),
        "model_error_pct": 100 * model.error(corner, code),
        "transistor_error_pct": top["cal_error_pct"],
        "vref_v": corner.vref,
        "unit_na": corner.dac.fixed_out / model.FIXED_OUT_UNITS * 1e9,
        "cap_pf": corner.ramp.cap * 1e12,
        "parasitic_ff": corner.ramp.parasitic * 1e15,
        "charge_fc": (corner.ramp.charge_start + corner.ramp.charge_stop) * 1e15,
        "current_ratio": corner.ramp.current_ratio,
        "offset_mv": corner.comparator.offset * 1e3,
        "noise_uv": corner.comparator.noise * 1e6,
        "drift_ppm_c": model.box_drift(tables["temp_c"], tables["iout_temp"]),
        "ratio_drift_ppm_c": model.box_drift(tables["temp_c"], tables["iout_temp"] / tables["vref_temp"]),
        "line_pct_v": model.line_sensitivity(tables["vdd_v"], tables["iout_vdd"]),
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
