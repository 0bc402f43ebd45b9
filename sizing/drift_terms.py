#!/usr/bin/env python3
"""Drift terms: how each device's mismatch moves the core's box drift from -20 to 85 C.

Each device of currgen gets its one-sigma threshold shift (resistors their one-sigma
relative change) in a copy of the subcircuit, one device at a time, and the core current
is swept over temperature. A linear Monte Carlo over those responses gives the spread
of the drift and each device's share of its variance. The sigmas follow the kit's
mismatch model, sw_mm_vth0 / sqrt(w l mult) for MOS and sw_mm / sqrt(w l) for res_high_po.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": ("tt", "nom", 1.8), "slow": ("ss", "high", 1.62), "fast": ("ff", "low", 1.98)}
TEMPS = "-20 85 5"
DRAWS = 4000

# kit mismatch coefficients (models_global.spice), V um and um
VTH_SIGMA = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
    "pfet_01v8_hvt": 5.5e-3,
}
RES_SIGMA = 2.06e-2
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+([^$]*)")
RESISTOR = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po\s+([^$]*)")


def sizes(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


def perturbable(netlist):
    """currgen with a parameter on every device, and each device's one-sigma step."""
    lines, devices = [], []
    for line in netlist.splitlines():
        resistor = RESISTOR.match(line)
        device = DEVICE.match(line)
        if resistor:
            name, a, b, body, rest = resistor.groups()
            size = sizes(rest)
            lines.append(f"{name} {a} {b} {body} sky130_fd_pr__res_high_po w={size['w']} l={{{size['l']}*(1+step_{name})}}")
            devices.append((name, RES_SIGMA / np.sqrt(size["w"] * size["l"])))
        elif device:
            name, drain, gate, source, body, flavour, rest = device.groups()
            if flavour not in VTH_SIGMA:
                raise SystemExit(f"no mismatch coefficient for {flavour} ({name})")
            size = sizes(rest)
            area = size["w"] * size["l"] * size.get("mult", 1)
            # a source in series with the gate stands for the threshold shift
            lines.append(f"v_{name} {gate}_{name} {gate} {{step_{name}}}")
            lines.append(f"{name} {drain} {gate}_{name} {source} {body} sky130_fd_pr__{flavour} {rest}")
            devices.append((name, VTH_SIGMA[flavour] / np.sqrt(area)))
        else:
            lines.append(line)
    if not devices:
        raise SystemExit("no devices found in currgen")
    return "\n".join(lines), devices


def box(current):
    return (current.max() - current.min()) / current.mean() / 105 * 1e6


def responses(corner, folder):
    process, res, vdd = CORNERS[corner]
    netlist, devices = perturbable((ROOT / "spice/currgen.spice").read_text())
    deck = [
        "drift terms",
        kit.header(process, res),
        ".param " + " ".join(f"step_{name}=0" for name, _ in devices),
        netlist,
        (ROOT / "spice/startup.spice").read_text(),
        (ROOT / "spice/core.spice").read_text(),
        (ROOT / "spice/vgen.spice").read_text(),
        f"vdd vdd 0 {vdd}",
        "xcore vdd vdd 0 pg pc iu core",
        "viu iu iuv 0",
        "xvgen vdd 0 iuv vref vgen",
        ".options reltol=1e-5",
        ".control",
        "set num_threads=1",
        f"dc temp {TEMPS}",
        f"wrdata {folder}/nominal i(viu)",
    ]
    for name, sigma in devices:
        deck += [f"alterparam step_{name}={sigma}", "reset", f"dc temp {TEMPS}",
                 f"wrdata {folder}/{name} i(viu)", f"alterparam step_{name}=0"]
    deck += [".endc", ".end"]
    Path(folder, "terms.sp").write_text("\n".join(deck) + "\n")
    spinit = Path(kit.PDK_ROOT) / "sky130A/libs.tech/ngspice/spinit"
    Path(folder, ".spiceinit").write_text(spinit.read_text())
    run = subprocess.run(["ngspice", "-b", "terms.sp"], cwd=folder, capture_output=True, text=True)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.lower().startswith("error")]
    if run.returncode or errors:
        raise SystemExit(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    nominal = np.loadtxt(Path(folder, "nominal"))[:, 1]
    steps = np.array([np.loadtxt(Path(folder, name))[:, 1] - nominal for name, _ in devices])
    return nominal, devices, steps


def report(corner, nominal, devices, steps, rows):
    draws = np.random.default_rng(1).standard_normal((DRAWS, len(devices)))
    drift = np.array([box(current) for current in nominal + draws @ steps])
    print(f"{corner}: nominal drift {box(nominal):.1f} ppm/C, linear Monte Carlo of {DRAWS} draws: "
          f"mean {drift.mean():.1f}, sigma {drift.std():.1f}, 99th percentile {np.percentile(drift, 99):.1f} ppm/C")
    shares = []
    for index, (name, sigma) in enumerate(devices):
        kept = draws.copy()
        kept[:, index] = 0
        without = np.array([box(current) for current in nominal + kept @ steps])
        slope = (steps[index][-1] - steps[index][0]) / nominal.mean() / 105 * 1e6
        shares.append((drift.var() - without.var(), name, sigma, slope))
    shares.sort(reverse=True)
    print(f"  {'device':8s} {'sigma':>10s} {'slope per sigma':>16s} {'variance share':>15s}")
    for share, name, sigma, slope in shares[:rows]:
        unit = "rel" if name.startswith("xr") else "mV"
        value = sigma if unit == "rel" else sigma * 1e3
        print(f"  {name:8s} {value:7.4f} {unit:3s} {slope:11.1f} ppm/C {share:15.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--rows", type=int, default=8)
    args = parser.parse_args()
    for corner in args.corners:
        with tempfile.TemporaryDirectory() as folder:
            report(corner, *responses(corner, folder), args.rows)


if __name__ == "__main__":
    main()
