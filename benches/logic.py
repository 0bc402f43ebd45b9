#!/usr/bin/env python3
"""Calibration logic against the model's search replay, as a signoff command bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import thorncal_model as model  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
RTL = ROOT / "rtl" / "thorncal_cal.sv"

VREF = 0.78
RAMP_UNITS = model.FIXED_RAMP_UNITS

# budget values of the comparator
OFFSET_SIGMA = 3e-3
NOISE_RMS = 0.3e-3

SEED = 1301
FRACTIONAL_EDGES = [-0.5, 0.25, 254.75, 255.5]
FRACTIONAL_DRAWS = 60
RANDOM_ABORTS = 5
DONE_TRACED = 32
RUN_CYCLES = model.DONE_CYCLE + DONE_TRACED

# reset asserted while the logic is in the state after this many cycles
PHASE_ABORTS = [
    3,
    model.WAIT_CYCLES,
    model.WAIT_CYCLES + 3 * model.BIT_CYCLES + model.RESET_CYCLES + 8,
    model.WAIT_CYCLES + 5 * model.BIT_CYCLES + model.RESET_CYCLES + model.RAMP_CYCLES,
    model.WAIT_CYCLES + 8 * model.BIT_CYCLES - 1,
    model.SEARCH_CYCLES + 40,
    model.DONE_CYCLE + 5,
]

SIGNALS = ["rst", "run", "comp_clk", "cal_en", "done"]
WAIT = (1, 0, 0, 1, 0)
PHASES = {
    (1, 0, 0, 1, 0): "reset",
    (0, 1, 0, 1, 0): "ramp",
    (0, 0, 0, 1, 0): "hold",
    (0, 0, 1, 1, 0): "compare",
    (1, 0, 0, 0, 0): "settle",
    (1, 0, 0, 0, 1): "done",
}
RESET_OUTPUTS = (model.WAIT_CODE,) + WAIT

LINE = re.compile(r"case (\d+)|(reset|c) ([0-9a-fA-FxXzZ]{4})|(end)")
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal|sorry)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Case:
    index: int
    kind: str
    target: float
    offset: float
    noise: np.ndarray
    cycles: int = RUN_CYCLES

    def decisions(self):
        """Comparator decision at each step for every code, vramp past vref by more than offset and noise."""
        codes = np.arange(256)
        vramp = VREF * ((RAMP_UNITS + codes) / (RAMP_UNITS + self.target))
        return [vramp - VREF > self.offset + noise for noise in self.noise]


# comparator decisions
def thresholds(decisions):
    """Per step, the highest code that the comparator leaves below vref, or -1."""
    codes = np.arange(256)
    found = []
    for step, above in enumerate(decisions):
        threshold = int(np.count_nonzero(~above)) - 1
        if not np.array_equal(above, codes > threshold):
            raise BenchError(f"comparator decisions at step {step} are not monotonic in the code")
        found.append(threshold)
    return found


def draw_cases():
    rng = np.random.default_rng(SEED)
    quiet = np.zeros(8)
    cases = [Case(0, "ideal", float(target), 0.0, quiet) for target in range(256)]
    for target in range(256):
        cases.append(Case(0, "budget", float(target), rng.normal(0, OFFSET_SIGMA), rng.normal(0, NOISE_RMS, 8)))
    fractions = FRACTIONAL_EDGES + list(rng.uniform(0, 255, FRACTIONAL_DRAWS))
    for target in fractions:
        cases.append(Case(0, "fractional", float(target), rng.normal(0, OFFSET_SIGMA), rng.normal(0, NOISE_RMS, 8)))

    # each abort is followed by a whole run, which must start cleanly
    aborts = PHASE_ABORTS + sorted(int(n) for n in rng.integers(1, RUN_CYCLES, RANDOM_ABORTS))
    spacing = len(cases) // len(aborts)
    for number, cycles in reversed(list(enumerate(aborts))):
        target = float(rng.integers(0, 256))
        abort = Case(0, "abort", target, rng.normal(0, OFFSET_SIGMA), rng.normal(0, NOISE_RMS, 8), cycles)
        cases.insert(number * spacing, abort)

    for index, case in enumerate(cases):
        case.index = index
    return cases


def write_vectors(cases, path):
    lines = []
    for case in cases:
        lines.append(" ".join(str(value) for value in [case.index, case.cycles] + thresholds(case.decisions())))
    path.write_text("\n".join(lines) + "\n")


# expected outputs
def schedule(replay, cycles):
    rows = [RESET_OUTPUTS] * model.WAIT_CYCLES
    for trial in replay.trials:
        rows += [(trial, 1, 0, 0, 1, 0)] * model.RESET_CYCLES
        rows += [(trial, 0, 1, 0, 1, 0)] * model.RAMP_CYCLES
        rows += [(trial, 0, 0, 0, 1, 0)] * model.HOLD_CYCLES
        rows += [(trial, 0, 0, 1, 1, 0)] * model.COMPARE_CYCLES
    rows += [(replay.code, 1, 0, 0, 0, 0)] * model.SETTLE_CYCLES
    rows += [(replay.code, 1, 0, 0, 0, 1)] * max(0, cycles - len(rows))
    return rows[:cycles]


def phase_lengths(rows):
    """Lengths of the runs of each phase, named by the controls; the first run of reset controls is the wait."""
    lengths = {}
    for number, (row, run) in enumerate(groupby(rows)):
        name = "unknown" if row is None else PHASES.get(row[1:], "other")
        if number == 0 and name == "reset":
            name = "wait"
        lengths.setdefault(name, []).append(len(list(run)))
    return lengths


# simulator trace
def decode(word):
    if re.search(r"[xXzZ]", word):
        return None
    value = int(word, 16)
    return (value & 0xFF,) + tuple(value >> bit & 1 for bit in range(8, 13))


def parse_trace(text, cases):
    runs = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match or ended:
            raise BenchError(f"trace line {number}: unexpected {line[:60]!r}")
        index, field, word, end = match.groups()
        if end:
            ended = True
        elif index is not None:
            runs.append([int(index), []])
        elif not runs:
            raise BenchError(f"trace line {number}: output before any case")
        elif (field == "reset") != (not runs[-1][1]):
            raise BenchError(f"trace line {number}: the reset sample must come first, once")
        else:
            runs[-1][1].append(decode(word))
    if not ended:
        raise BenchError("trace has no end line")
    if [run[0] for run in runs] != [case.index for case in cases]:
        raise BenchError(f"trace holds {len(runs)} cases, {len(cases)} were written")
    for (index, samples), case in zip(runs, cases):
        if len(samples) != case.cycles + 1:
            raise BenchError(f"case {index}: {len(samples) - 1} cycles traced, {case.cycles} asked for")
    return [(samples[0], samples[1:]) for _, samples in runs]


# checks
def case_checks(case, reset, samples):
    """(name, passed, detail) for each check of one case."""
    decisions = case.decisions()
    replay = model.search(lambda trial, step: decisions[step][trial])
    expected = schedule(replay, case.cycles)
    found = []

    def check(name, passed, detail=""):
        found.append((name, bool(passed), detail))

    def code_held(rows, code):
        return all(row is not None and row[0] == code for row in rows)

    check("reset", reset == RESET_OUTPUTS, f"outputs {reset} just after rst_n fell")
    unknown = [cycle for cycle, row in enumerate(samples) if row is None]
    check("unknown", not unknown, f"unknown outputs from cycle {unknown[0] if unknown else None}")

    # codes
    check("wait code", code_held(samples[:model.WAIT_CYCLES], model.WAIT_CODE), "d leaves the wait code early")
    for step, trial in enumerate(replay.trials):
        start = model.WAIT_CYCLES + step * model.BIT_CYCLES
        window = samples[start:start + model.BIT_CYCLES]
        if window:
            seen = sorted({row[0] for row in window if row is not None})
            check(f"trial {step}", code_held(window, trial), f"d {seen} during step {step}, {trial} replayed")
    if case.cycles >= model.DONE_CYCLE:
        last = samples[-1]
        check("final code", last is not None and last[0] == replay.code,
              f"final code {last and last[0]}, {replay.code} replayed")
        check("code held", code_held(samples[model.SEARCH_CYCLES:], replay.code), "d moves after the search")

    # controls, cycle by cycle
    for column, signal in enumerate(SIGNALS, 1):
        seen = [None if row is None else row[column] for row in samples]
        wanted = [row[column] for row in expected]
        first = next((cycle for cycle, (a, b) in enumerate(zip(seen, wanted)) if a != b), None)
        check(signal, first is None, f"{signal} {seen[first] if first is not None else ''} at cycle {first}")

    # phase lengths
    seen = phase_lengths(samples)
    wanted = phase_lengths(expected)
    for name in sorted(wanted):
        check(f"{name} lengths", seen.get(name) == wanted[name], f"{name} runs {seen.get(name)}, {wanted[name]} expected")
    strange = sorted(set(seen) - set(wanted))
    check("phases", not strange, f"outputs of no expected phase ({', '.join(strange)})")
    return found


# simulation
def simulate(folder, rtl, testbench, name, arguments):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog or vvp is not on PATH")
    program = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(testbench), str(rtl)],
                           capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(built.stdout + built.stderr)
    if built.returncode or not program.exists():
        raise BenchError(f"iverilog failed on {name} (exit {built.returncode}), see {name}_build.log")

    ran = subprocess.run(["vvp", "-n", str(program)] + arguments, cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode or SIMULATOR_ERROR.search(log):
        raise BenchError(f"vvp failed on {name} (exit {ran.returncode}), see {name}.log")
    return ran.stdout


def reset_unknowns(folder, rtl):
    output = simulate(folder, rtl, RESET_TESTBENCH, "logic_reset_tb", [])
    found = RESET_FIGURE.findall(output)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} reset_unknowns lines, one expected")
    return int(found[0])


def search_failures(folder, rtl):
    cases = draw_cases()
    vectors = folder / "logic_vectors.txt"
    trace = folder / "logic_trace.txt"
    trace.unlink(missing_ok=True)
    write_vectors(cases, vectors)
    simulate(folder, rtl, TESTBENCH, "logic_tb", [f"+vectors={vectors}", f"+trace={trace}"])
    if not trace.exists():
        raise BenchError("the testbench wrote no trace")

    checks = 0
    failed = []
    for case, (reset, samples) in zip(cases, parse_trace(trace.read_text(), cases)):
        for name, passed, detail in case_checks(case, reset, samples):
            checks += 1
            if not passed:
                failed.append(f"case {case.index} ({case.kind}, target {case.target:.3f}): {name}: {detail}")
    (folder / "logic_failures.txt").write_text("".join(line + "\n" for line in failed))
    return len(failed), checks, len(cases), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="the calibration logic to simulate")
    options = parser.parse_args()
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        rtl = options.rtl.resolve()
        if not rtl.is_file():
            raise BenchError(f"no RTL at {rtl}")
        unknowns = reset_unknowns(folder, rtl)
        failures, checks, cases, failed = search_failures(folder, rtl)
    except BenchError as error:
        sys.exit(f"Error: {error}")

    for line in failed[:10]:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
