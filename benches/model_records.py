#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise
import recalibration
import simulate
import thorncal_model as model
from model_yield import yield_lower

LONG_DRAWS = 100000


def linearity(folder, header, netlist):
    """Every code of both halves against the model's sum of the bits measured alone."""
    figures = simulate.run(characterise.DECKS / "dac_linearity.sp", Path(folder) / "linearity", header, [netlist])
    steps = characterise.dac_steps(simulate.run(characterise.DECKS / "dac.sp", Path(folder) / "dac",
                                                header, [netlist]))
    codes = np.arange(256)
    result = {}
    for half in ("iout", "iramp"):
        current = np.array([characterise.value(figures, f"{half}_{code}") for code in codes])
        lsb = (current[-1] - current[0]) / 255
        dnl = np.diff(current) / lsb - 1
        inl = (current - current[0]) / lsb - codes
        result[f"{half}_dnl_max_lsb"] = np.max(np.abs(dnl))
        result[f"{half}_inl_max_lsb"] = np.max(np.abs(inl))
        result[f"{half}_monotonic"] = int(np.all(np.diff(current) > 0))
    summed = steps.iout(codes)
    out = np.array([characterise.value(figures, f"iout_{code}") for code in codes])
    result["superposition_lsb"] = np.max(np.abs(summed - out)) / (steps.bits_out[0])
    return result


def temperature(folder, header, netlist):
    """Error against temperature once the crystal stops, after a calibration at this run's temperature."""
    corner = characterise.run_corner(folder, header, netlist)
    tables = characterise.run_drift(folder, header, netlist)
    code = model.calibrate(corner)
    cal_error = model.error(corner, code)
    cal_temp = float(os.environ["SIGNOFF_TEMP"])
    drift = model.error_against_temperature(tables["temp_c"], tables["iout_temp"], tables["vref_temp"],
                                            cal_temp, cal_error)
    return {"cal_temp_c": cal_temp, "code": code, "cal_error_pct": 100 * cal_error,
            "error_min_pct": 100 * drift.min(), "error_max_pct": 100 * drift.max(),
            "error_worst_pct": 100 * np.max(np.abs(drift)),
            "error_cold_pct": 100 * drift[0], "error_hot_pct": 100 * drift[-1]}


def long_yield(folder, header, netlist):
    seed, corner, mismatch, ratio, code = characterise.yield_inputs(folder, header, netlist)
    errors, codes = model.yield_run(corner, mismatch, np.random.default_rng(seed), LONG_DRAWS)
    np.save(Path(folder) / "errors.npy", errors)
    passed = int(np.sum(np.abs(errors) <= model.ERROR_LIMIT))
    return {"yield_pct": 100 * passed / LONG_DRAWS,
            "yield_lower_pct": 100 * yield_lower(passed, LONG_DRAWS),
            "error_p99_pct": 100 * np.percentile(np.abs(errors), 99),
            "error_p9999_pct": 100 * np.percentile(np.abs(errors), 99.99),
            "error_worst_pct": 100 * np.max(np.abs(errors)),
            "error_sigma_pct": 100 * np.std(errors), "draws": LONG_DRAWS}


def search_trace(folder, header, netlist):
    """One calibration of the whole circuit with vramp, vref and the code written out for the datasheet."""
    folder = Path(folder) / "search"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (characterise.BENCHES / "top.sp").read_text()
    traced = ["v(xdut.vramp)", "v(vref)", "v(xdut.comp_clk)", "v(done)"] + [f"v(xdut.r{bit})" for bit in range(8)]
    deck = deck.replace("\ntran 5n 74u\n", f"\ntran 5n 74u\nwrdata search.txt {' '.join(traced)}\n")
    deck = deck.replace("\nsave ", f"\nsave {' '.join(traced)} ", 1)
    if "wrdata search.txt" not in deck:
        raise characterise.ModelInputError("the top bench has no 'tran 5n 74u' line to trace")
    (folder / "top_traced.sp").write_text(deck)
    figures = simulate.run(folder / "top_traced.sp", folder, header, [netlist, characterise.TOP_LEVEL],
                           expect=["code", "cal_error_pct"])
    if not (folder / "search.txt").is_file():
        raise characterise.ModelInputError("the traced run wrote no search.txt")
    return {"code": figures["code"], "cal_error_pct": figures["cal_error_pct"]}


def background(folder, header, netlist):
    """Average supply current against the recalibration period, and the period that holds each error bound."""
    corner = characterise.run_corner(folder, header, netlist)
    code = model.calibrate(corner)
    supply = characterise.run_search_charge(folder, header, netlist, code)
    tables = characterise.run_drift(folder, header, netlist)

    q_search = recalibration.search_charge(supply)
    figures = {"code": code, "i_static_ua": 1e6 * supply.idle, "i_wake_ua": 1e6 * supply.wake,
               "i_bit_ua": 1e6 * supply.bit, "q_release_pc": 1e12 * supply.release,
               "q_search_pc": 1e12 * q_search,
               "busy_us": 1e6 * model.BACKGROUND_CYCLES * model.PERIOD}
    for name, period in recalibration.PERIODS.items():
        figures[f"i_avg_{name}_ua"] = 1e6 * recalibration.average_current(supply.idle, q_search, period)

    drift = recalibration.Drift(tables["temp_c"], tables["iout_temp"], tables["vref_temp"])
    figures["error_range_pct"] = 100 * drift.worst_in_range()
    # a bound that every move within the range holds has no period to print
    for (bound, rate), period in recalibration.period_table(drift).items():
        if np.isfinite(period):
            figures[recalibration.period_figure(bound, rate)] = period / 60
    return figures


RECORDS = {"linearity": linearity, "temperature": temperature, "yield": long_yield, "search": search_trace,
           "recalibration": background}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=RECORDS)
    args = parser.parse_args()
    try:
        header, netlist, folder = simulate.environment()
        figures = RECORDS[args.record](folder, header, netlist)
    except (simulate.SimulationError, characterise.ModelInputError) as error:
        sys.exit(f"Error: {error}")
    if args.record == "recalibration":
        print("the average supply currents leave out the crystal oscillator, whose power is the system's")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
