#!/usr/bin/env python3
# generates the datasheet's plots, doc/datasheet_*.png, from the runs that make records leaves in build/records
# (make datasheet runs both)
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import simulate  # noqa: E402
import thorncal_model as model  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.0, 3.4)
DPI = 90


def one(pattern, records):
    found = sorted(records.glob(pattern))
    if len(found) != 1:
        sys.exit(f"Error: {len(found)} files match {records}/{pattern}, expected one (run make records)")
    return found[0]


def figures(path):
    return simulate.figures(path.read_text())


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def drift_tables(records, corner):
    log = one(f"model_temperature/{corner}/sim/spec/model_temperature/{corner}_temp_27.0/drift/drift.log", records)
    return characterise.drift_tables(figures(log))


def temperature_plot(records, out):
    figure, (current, vref) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        tables = drift_tables(records, corner)
        current.plot(tables["temp_c"], tables["iout_temp"] * 1e6, color=COLOURS[corner], label=corner)
        vref.plot(tables["temp_c"], tables["vref_temp"], color=COLOURS[corner], label=corner)
    current.set(xlabel="temperature (C)", ylabel="iout at the wait code (uA)")
    vref.set(xlabel="temperature (C)", ylabel="vref (V)")
    current.legend(fontsize=8)
    for axis in (current, vref):
        axis.grid(alpha=0.3)
    save(figure, out / "datasheet_temperature.png")


def supply_plot(records, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        tables = drift_tables(records, corner)
        axis.plot(tables["vdd_v"], tables["iout_vdd"] * 1e6, color=COLOURS[corner], label=corner)
    axis.set(xlabel="vdd (V)", ylabel="iout at the wait code (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_supply.png")


def trim_plot(records, out):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(256)
    for corner in CORNERS:
        log = one(f"model_linearity/{corner}/sim/spec/model_linearity/{corner}/linearity/dac_linearity.log", records)
        values = figures(log)
        current = np.array([values[f"iout_{code}"] for code in codes])
        axis.plot(codes, current * 1e6, color=COLOURS[corner], label=corner)
    axis.set(xlabel="code", ylabel="iout (uA)", xlim=(0, 255))
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_trim.png")


def search_plot(records, out):
    trace = np.loadtxt(one("datasheet_search/tt/sim/spec/datasheet_search/tt/search/search.txt", records))
    time, vramp, vref, strobe = trace[:, 0], trace[:, 1], trace[:, 3], trace[:, 5]
    levels = trace[:, 9::2] > 0.9
    codes = levels @ (1 << np.arange(8))
    shown = (time > 40e-6) & (time < 68e-6)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[shown] * 1e6, vramp[shown], lw=0.8, label="vramp")
    axis.plot(time[shown] * 1e6, vref[shown], lw=0.8, label="vref")
    rising = np.flatnonzero((strobe[1:] > 0.9) & (strobe[:-1] <= 0.9)) + 1
    for index in rising:
        axis.annotate(f"{codes[index - 1]}", (time[index] * 1e6, vramp[index - 1]), fontsize=7,
                      textcoords="offset points", xytext=(-8, 6))
    axis.set(xlabel="time (us)", ylabel="V", ylim=(0, 1.0))
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_search.png")


def yield_plot(records, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for temp, colour in (("-20", "tab:blue"), ("85", "tab:red")):
        errors = np.load(one(f"model_yield_long/slow/sim/spec/model_yield_long/slow_temp_{temp}.0_sample_1/errors.npy",
                             records))
        axis.hist(100 * errors, bins=120, histtype="step", color=colour, label=f"slow, 1.62 V, {temp} C")
    for limit in (-100 * model.ERROR_LIMIT, 100 * model.ERROR_LIMIT):
        axis.axvline(limit, color="k", lw=0.8, ls="--")
    axis.set(xlabel="calibrated error (%)", ylabel="dies")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_yield.png")


def main():
    records = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "records"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
    for plot in (temperature_plot, supply_plot, trim_plot, search_plot, yield_plot):
        plot(records, out)


if __name__ == "__main__":
    main()
