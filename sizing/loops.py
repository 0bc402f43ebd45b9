#!/usr/bin/env python3
"""Loop table: each candidate beta-multiplier loop's current over process, res corner and temperature.

A loop settles where the K side returns the current forced into the diode side (1:1 mirror
above). Each run forces the diode current along a sweep and reads the K side's current, and
the table keeps the stable crossing. Writes sizing/loops.csv (generated, do not edit).
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

UNIT_W = 5.0
UNIT_L = 4.0
DIODE_UNITS = 4
RES_W = 1.0
RES_L = 184.0
DRAIN_V = 0.9

# name, diode flavour, K-side flavour, K
CANDIDATES = [
    ("a_reg_k4", "nfet_01v8", "nfet_01v8", 4),
    ("a_reg_k8", "nfet_01v8", "nfet_01v8", 8),
    ("a_lvt_k8", "nfet_01v8_lvt", "nfet_01v8_lvt", 8),
    ("b_reg_lvt_k1", "nfet_01v8", "nfet_01v8_lvt", 1),
    ("b_lvt_reg_k16", "nfet_01v8_lvt", "nfet_01v8", 16),
    ("b_lvt_reg_k32", "nfet_01v8_lvt", "nfet_01v8", 32),
    ("b_lvt_reg_k64", "nfet_01v8_lvt", "nfet_01v8", 64),
]
CASES = [("tt", "nom")] + [(p, r) for p in ("tt", "ss", "ff") for r in ("high", "low")]
TEMPS = [-20, 27, 85]


def deck(process, res, temp, out):
    lines = ["loop table", kit.header(process, res, temp=temp)]
    saves = []
    for index, (name, diode, kside, k) in enumerate(CANDIDATES):
        units = DIODE_UNITS * k
        lines += [
            f"* {name}",
            f"g{index} 0 d{index} sweep 0 1e-6",
            f"x{index}a d{index} d{index} 0 0 sky130_fd_pr__{diode} w={UNIT_W} l={UNIT_L} m={DIODE_UNITS} mult={DIODE_UNITS}",
            f"x{index}b k{index} d{index} s{index} 0 sky130_fd_pr__{kside} w={UNIT_W} l={UNIT_L} m={units} mult={units}",
            f"x{index}r s{index} 0 0 sky130_fd_pr__res_high_po w={RES_W} l={RES_L}",
            f"v{index} k{index}x 0 {DRAIN_V}",
            f"vs{index} k{index}x k{index} 0",
        ]
        saves.append(f"i(vs{index})")
    lines += [
        "vsweep sweep 0 0",
        ".control",
        "set num_threads=1",
        "dc vsweep 0.005 6 0.005",
        "wrdata " + out + " " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(forced, returned):
    """Largest forced current where the returned current falls through it (the stable point)."""
    excess = returned - forced
    points = np.where((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if len(points) == 0:
        return float("nan")
    i = points[-1]
    x0, x1 = forced[i], forced[i + 1]
    e0, e1 = excess[i], excess[i + 1]
    return x0 + (x1 - x0) * e0 / (e0 - e1)


def run(process, res, temp):
    with tempfile.TemporaryDirectory() as work:
        out = os.path.join(work, "loops.dat")
        path = os.path.join(work, "loops.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, res, temp, out))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(out):
            sys.exit(f"ngspice failed at {process}/{res}/{temp}:\n{result.stdout[-3000:]}")
        data = np.loadtxt(out)
    forced = data[:, 0] * 1e-6
    currents = {}
    for index, (name, *_rest) in enumerate(CANDIDATES):
        currents[name] = crossing(forced, data[:, 2 * index + 1])
    return currents


def rank(rows, limit_k=3.0):
    """Best subtraction ratio for each pair, judged by its worst box drift over the corners."""
    table = {(name, process, res, temp): current for name, process, res, temp, current in rows}
    names = sorted({row[0] for row in rows})
    results = []
    for loop_a in (n for n in names if n.startswith("a_")):
        for loop_b in (n for n in names if n.startswith("b_")):
            best = None
            for alpha in np.linspace(0.01, 3.0, 300):
                drifts = []
                for process, res in CASES:
                    out = np.array([table[(loop_a, process, res, t)] - alpha * table[(loop_b, process, res, t)]
                                    for t in TEMPS])
                    if not np.all(np.isfinite(out)) or np.any(out <= 0):
                        break
                    drifts.append((out.max() - out.min()) / out[1] / (TEMPS[-1] - TEMPS[0]) * 1e6)
                else:
                    nominal_a = table[(loop_a, "tt", "nom", 27)]
                    k = nominal_a / (nominal_a - alpha * table[(loop_b, "tt", "nom", 27)])
                    if k <= limit_k and (best is None or max(drifts) < best[0]):
                        best = (max(drifts), alpha, k)
            if best:
                results.append((best[0], loop_a, loop_b, best[1], best[2]))
    return sorted(results)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "loops.csv"))
    args = parser.parse_args()
    rows = []
    for process, res in CASES:
        for temp in TEMPS:
            for name, current in run(process, res, temp).items():
                rows.append((name, process, res, temp, current * 1e6))
    with open(args.out, "w") as handle:
        handle.write(f"# generated by sizing/loops.py: unit w={UNIT_W} l={UNIT_L}, diode {DIODE_UNITS} units, "
                     f"res_high_po w={RES_W} l={RES_L}, K side drain at {DRAIN_V} V\n")
        handle.write("loop,process,res,temp_c,current_ua\n")
        for name, process, res, temp, current in rows:
            handle.write(f"{name},{process},{res},{temp},{current:.5f}\n")
    print(f"{args.out}: {len(rows)} rows")
    print("pair                          alpha   k     worst drift (3 temperatures)")
    for drift, loop_a, loop_b, alpha, k in rank(rows):
        print(f"{loop_a} - alpha {loop_b:16s} {alpha:5.3f}  {k:4.2f}  {drift:6.0f} ppm/C")


if __name__ == "__main__":
    main()
