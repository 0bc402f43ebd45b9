#!/usr/bin/env python3
"""Calibration logic against the model's search replays, as a signoff command bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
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
    model.SEARCH_CYCLES + model.SETTLE_CYCLES // 2,
    model.DONE_CYCLE + 5,
]

# background cases
# a request raised this many cycles after done is taken on the edge after the synchroniser
REQUEST = model.DONE_CYCLE + 20
TAKEN = REQUEST + model.SYNC_CYCLES + 1
BACKGROUND_STEPS = 40
BACKGROUND_TRACED = 24
STALL_TARGET = 150
STALL_CYCLES = 2
STALL_MOVE = 5
STALL_SAMPLE = TAKEN + model.BG_WAIT_CYCLES + model.RESET_CYCLES + 6
MOVES = [-20, -13, -12, 5, 12, 13, 20]
SYSTEM_STOP = 8

# an event's recal field: unchanged, a level, or the start of a handshake
UNCHANGED = -1
HANDSHAKE = 2

SIGNALS = ["d_out", "d_ramp", "rst", "run", "comp_clk", "cal_en", "done", "busy"]
WAIT = (1, 0, 0, 1, 0, 1)
PHASES = {
    (1, 0, 0, 1, 0, 1): "reset",
    (0, 1, 0, 1, 0, 1): "ramp",
    (0, 0, 0, 1, 0, 1): "hold",
    (0, 0, 1, 1, 0, 1): "compare",
    (1, 0, 0, 0, 0, 1): "settle",
    (1, 0, 0, 0, 1, 0): "done",
    (1, 0, 0, 1, 1, 1): "background reset",
    (0, 1, 0, 1, 1, 1): "background ramp",
    (0, 0, 0, 1, 1, 1): "background hold",
    (0, 0, 1, 1, 1, 1): "background compare",
    (1, 0, 0, 0, 1, 1): "release",
}
RESET_OUTPUTS = (model.WAIT_CODE, model.WAIT_CODE) + WAIT

WORD = r"([0-9a-fA-FxXzZ]{6})"
LINE = re.compile(rf"case (\d+)|(reset|c|held) {WORD}|(end)")
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal|sorry)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Case:
    """One run from reset. Step n is the comparator's n-th strobe since reset.

    moves shifts the target from a step on and stretch scales that step's ramp. An event
    (cycle, recal, stop) acts after the sample of that cycle: the clock stops for stop periods
    and recal takes its level, half-way through a stop.
    """
    index: int
    kind: str
    target: float
    offset: float
    noise: np.ndarray
    cycles: int = RUN_CYCLES
    recal: int = 0
    events: list = field(default_factory=list)
    moves: np.ndarray = None
    stretch: np.ndarray = None

    def decisions(self):
        """Comparator decision at each step for every code, vramp past vref by more than offset and noise."""
        codes = np.arange(256)
        steps = len(self.noise)
        moves = np.zeros(steps) if self.moves is None else self.moves
        stretch = np.ones(steps) if self.stretch is None else self.stretch
        found = []
        for noise, move, scale in zip(self.noise, moves, stretch):
            vramp = VREF * scale * (RAMP_UNITS + codes) / (RAMP_UNITS + self.target + move)
            found.append(vramp - VREF > self.offset + noise)
        return found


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


def background_cases(rng):
    def budget(kind, target, cycles, **options):
        noise = rng.normal(0, NOISE_RMS, BACKGROUND_STEPS)
        return Case(0, kind, float(target), rng.normal(0, OFFSET_SIGMA), noise, cycles, **options)

    def ideal(kind, target, cycles, **options):
        return Case(0, kind, float(target), 0.0, np.zeros(BACKGROUND_STEPS), cycles, **options)

    def moved(move):
        moves = np.zeros(BACKGROUND_STEPS)
        moves[8:] = move
        return moves

    single = TAKEN + model.BACKGROUND_CYCLES + BACKGROUND_TRACED
    confirmed = TAKEN + model.CONFIRMED_CYCLES + BACKGROUND_TRACED
    busy_fell = TAKEN + model.BACKGROUND_CYCLES
    cases = [
        budget("recal through reset", rng.integers(0, 256), model.DONE_CYCLE + single - REQUEST, recal=1),
        budget("recal in power-up", rng.integers(0, 256), single, events=[(300, 1, 0)]),
        budget("handshake in power-up", rng.integers(0, 256), single, events=[(300, HANDSHAKE, SYSTEM_STOP)]),
        budget("pulse of 1", rng.integers(0, 256), single, events=[(REQUEST, 1, 0), (REQUEST + 1, 0, 0)]),
        budget("pulse of 2", rng.integers(0, 256), single, events=[(REQUEST, 1, 0), (REQUEST + 2, 0, 0)]),
        budget("raised, clock stopped", rng.integers(0, 256), single, events=[(REQUEST - 1, 1, 5), (REQUEST + 8, 0, 0)]),
        budget("request after busy", rng.integers(0, 256), busy_fell + 4 + model.BACKGROUND_CYCLES + BACKGROUND_TRACED,
               events=[(REQUEST, 1, 0), (REQUEST + 3, 0, 0), (busy_fell + 1, 1, 0), (busy_fell + 2, 0, 0)]),
    ]

    # reset in the wake, a ramp, the second search and the release
    for cycles in [TAKEN + 5, TAKEN + model.BG_WAIT_CYCLES + 3 * model.BIT_CYCLES + 9,
                   TAKEN + model.BACKGROUND_CYCLES + 30, busy_fell - 1]:
        move = 20 if cycles == TAKEN + model.BACKGROUND_CYCLES + 30 else 0
        cases.append(budget("reset in background", rng.integers(40, 216), cycles,
                            events=[(REQUEST, 1, 0), (REQUEST + 4, 0, 0)], moves=moved(move)))

    # a clock stall in bit 7's ramp lengthens it, and the first result falls outside the window
    stretch = np.ones(BACKGROUND_STEPS)
    stretch[8] = (model.RAMP_CYCLES + STALL_CYCLES) / model.RAMP_CYCLES
    for move in [0, STALL_MOVE]:
        cases.append(ideal("stalled ramp", STALL_TARGET, confirmed, stretch=stretch, moves=moved(move),
                           events=[(REQUEST, 1, 0), (REQUEST + 4, 0, 0), (STALL_SAMPLE, UNCHANGED, STALL_CYCLES)]))

    # target moved since power-up
    for move in MOVES:
        target = 128 - move // 2
        cases.append(ideal(f"moved {move:+d}", target, confirmed, moves=moved(move),
                           events=[(REQUEST, 1, 0), (REQUEST + 4, 0, 0)]))
        cases.append(budget(f"moved {move:+d}", target, confirmed, moves=moved(move),
                            events=[(REQUEST, 1, 0), (REQUEST + 4, 0, 0)]))

    # a system that follows the handshake and stops clk once busy falls
    moves = np.zeros(BACKGROUND_STEPS)
    moves[8:] = 3
    moves[16:] = 23
    rounds = [(300, HANDSHAKE, SYSTEM_STOP), (REQUEST, HANDSHAKE, SYSTEM_STOP),
              (busy_fell + 10, HANDSHAKE, SYSTEM_STOP)]
    cases.append(budget("system", 100, busy_fell + 20 + model.CONFIRMED_CYCLES + BACKGROUND_TRACED,
                        events=rounds, moves=moves))
    return cases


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

    # background requests, each reset in a background search followed by a whole run
    for case in background_cases(rng):
        cases.append(case)
        if case.kind == "reset in background":
            cases.append(Case(0, "budget", float(rng.integers(0, 256)), rng.normal(0, OFFSET_SIGMA),
                              rng.normal(0, NOISE_RMS, 8)))

    for index, case in enumerate(cases):
        case.index = index
    return cases


def write_vectors(cases, path):
    lines = []
    for case in cases:
        levels = thresholds(case.decisions())
        events = [value for event in sorted(case.events) for value in event]
        fields = [case.index, case.cycles, case.recal, len(levels)] + levels + [len(case.events)] + events
        lines.append(" ".join(str(value) for value in fields))
    path.write_text("\n".join(lines) + "\n")


# expected outputs
@dataclass
class Expected:
    rows: list
    held: list
    codes: list = field(default_factory=list)
    backgrounds: list = field(default_factory=list)


def search_rows(held, trials, done):
    """Rows of the bit steps, d_out held and the trial codes on d_ramp."""
    rows = []
    for trial in trials:
        rows += [(held, trial, 1, 0, 0, 1, done, 1)] * model.RESET_CYCLES
        rows += [(held, trial, 0, 1, 0, 1, done, 1)] * model.RAMP_CYCLES
        rows += [(held, trial, 0, 0, 0, 1, done, 1)] * model.HOLD_CYCLES
        rows += [(held, trial, 0, 0, 1, 1, done, 1)] * model.COMPARE_CYCLES
    return rows


def power_up_rows(replay):
    rows = [RESET_OUTPUTS] * model.WAIT_CYCLES
    rows += search_rows(model.WAIT_CODE, replay.trials, 0)
    rows += [(replay.code, replay.code, 1, 0, 0, 0, 0, 1)] * model.SETTLE_CYCLES
    return rows


def background_rows(replay):
    held = replay.held
    rows = [(held, held, 1, 0, 0, 1, 1, 1)] * model.BG_WAIT_CYCLES
    for search in replay.searches:
        rows += search_rows(held, search.trials, 1)
    rows += [(replay.code, replay.code, 1, 0, 0, 0, 1, 1)] * model.RELEASE_CYCLES
    return rows


def schedule(case):
    """The outputs after every edge, from the model's replays, with the synchroniser, armed flag
    and the testbench's handshake run alongside."""
    decisions = case.decisions()
    power_up = model.search(lambda trial, step: decisions[step][trial])
    queued = power_up_rows(power_up)
    expected = Expected([queued.pop(0)], [], [power_up.code])
    events = sorted(case.events)
    strobes = 8
    recal = case.recal
    synchroniser = [0] * model.SYNC_CYCLES
    armed = 1
    handshake = None

    for cycle in range(case.cycles):
        if cycle:
            last = expected.rows[-1]
            taken = synchroniser[-1] and armed and last[6] and not last[7]
            armed = 0 if taken else 1 if not synchroniser[-1] else armed
            synchroniser = [recal] + synchroniser[:-1]
            if not queued and taken:
                start = strobes
                if start + 16 > len(decisions):
                    raise BenchError(f"case {case.index}: too few comparator steps for its requests")
                replay = model.background(last[0], lambda trial, step: decisions[start + step][trial])
                strobes += 8 * len(replay.searches)
                queued = background_rows(replay)
                expected.backgrounds.append((cycle, replay))
                expected.codes.append(replay.code)
            code = last[0]
            expected.rows.append(queued.pop(0) if queued else (code, code, 1, 0, 0, 0, 1, 0))

        row = expected.rows[-1]
        if handshake == "raised" and row[7] == 1:
            recal, handshake = 0, "served"
        elif handshake == "served" and row[7] == 0:
            expected.held.append((cycle, row))
            handshake = None
        for _, level, _ in [event for event in events if event[0] == cycle]:
            if level == HANDSHAKE:
                recal, handshake = 1, "raised"
            elif level != UNCHANGED:
                recal = level
    return expected


def phase_lengths(rows):
    """Lengths of the runs of each phase, named by the controls; the first run of reset controls
    is the wait and a background reset that follows done is the wake."""
    lengths = {}
    last = None
    for number, (row, run) in enumerate(groupby(rows)):
        name = "unknown" if row is None else PHASES.get(row[2:], "other")
        if number == 0 and name == "reset":
            name = "wait"
        elif last == "done" and name == "background reset":
            name = "wake"
        lengths.setdefault(name, []).append(len(list(run)))
        last = name
    return lengths


# simulator trace
def decode(word):
    if re.search(r"[xXzZ]", word):
        return None
    value = int(word, 16)
    return (value & 0xFF, value >> 8 & 0xFF) + tuple(value >> bit & 1 for bit in range(16, 22))


def parse_trace(text, cases):
    """Per case, the reset sample, the sample after every edge, and the (cycle, sample) pairs
    taken while the testbench held the clock after busy fell."""
    runs = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match or ended:
            raise BenchError(f"trace line {number}: unexpected {line[:60]!r}")
        index, kind, word, end = match.groups()
        if end:
            ended = True
        elif index is not None:
            runs.append([int(index), [], []])
        elif not runs:
            raise BenchError(f"trace line {number}: output before any case")
        elif kind == "held":
            if len(runs[-1][1]) < 2:
                raise BenchError(f"trace line {number}: held sample before any cycle")
            runs[-1][2].append((len(runs[-1][1]) - 2, decode(word)))
        elif (kind == "reset") != (not runs[-1][1]):
            raise BenchError(f"trace line {number}: the reset sample must come first, once")
        else:
            runs[-1][1].append(decode(word))
    if not ended:
        raise BenchError("trace has no end line")
    if [run[0] for run in runs] != [case.index for case in cases]:
        raise BenchError(f"trace holds {len(runs)} cases, {len(cases)} were written")
    for (index, samples, _), case in zip(runs, cases):
        if len(samples) != case.cycles + 1:
            raise BenchError(f"case {index}: {len(samples) - 1} cycles traced, {case.cycles} asked for")
    return [(samples[0], samples[1:], held) for _, samples, held in runs]


# checks
def case_checks(case, reset, samples, held=()):
    """(name, passed, detail) for each check of one case."""
    expected = schedule(case)
    rows = expected.rows
    found = []

    def check(name, passed, detail=""):
        found.append((name, bool(passed), detail))

    def holds(start, stop, column, code):
        window = samples[start:stop]
        passed = all(row is not None and row[column] == code for row in window)
        seen = sorted({row[column] for row in window if row is not None})
        return passed, f"{SIGNALS[column]} {seen} over cycles {start} to {stop - 1}, {code} replayed"

    check("reset", reset == RESET_OUTPUTS, f"outputs {reset} just after rst_n fell")
    unknown = [cycle for cycle, row in enumerate(samples) if row is None]
    check("unknown", not unknown, f"unknown outputs from cycle {unknown[0] if unknown else None}")

    # power-up codes
    check("wait code", *holds(0, model.WAIT_CYCLES, 1, model.WAIT_CODE))
    start = model.WAIT_CYCLES
    for step in range(8):
        if start < case.cycles:
            check(f"trial {step}", *holds(start, start + model.BIT_CYCLES, 1, rows[start][1]))
        start += model.BIT_CYCLES
    if case.cycles > model.SEARCH_CYCLES:
        check("code held", *holds(0, model.SEARCH_CYCLES, 0, model.WAIT_CODE))
    if case.cycles >= model.DONE_CYCLE:
        check("final code", *holds(model.SEARCH_CYCLES, model.DONE_CYCLE, 0, expected.codes[0]))

    # background codes
    for number, (taken, replay) in enumerate(expected.backgrounds, 1):
        start = taken + model.BG_WAIT_CYCLES
        for search, name in zip(replay.searches, ["first", "second"]):
            for step, trial in enumerate(search.trials):
                if start < case.cycles:
                    check(f"background {number} {name} trial {step}",
                          *holds(start, start + model.BIT_CYCLES, 1, trial))
                start += model.BIT_CYCLES
        if start <= case.cycles:
            check(f"background {number} held", *holds(taken, start, 0, replay.held))
        if start < case.cycles:
            check(f"background {number} code", *holds(start, start + 1, 0, replay.code))

    # held clock after busy falls
    wanted = [(cycle, row[0]) for cycle, row in expected.held]
    seen = [(cycle, row and row[0]) for cycle, row in held]
    check("stopped clock", seen == wanted, f"d_out with the clock held {seen}, {wanted} replayed")

    # every output, cycle by cycle
    for column, signal in enumerate(SIGNALS):
        seen = [None if row is None else row[column] for row in samples]
        wanted = [row[column] for row in rows]
        first = next((cycle for cycle, (a, b) in enumerate(zip(seen, wanted)) if a != b), None)
        check(signal, first is None,
              f"{signal} {seen[first] if first is not None else ''} at cycle {first}, "
              f"{wanted[first] if first is not None else ''} replayed")

    # phase lengths
    seen = phase_lengths(samples)
    wanted = phase_lengths(rows)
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
    for case, (reset, samples, held) in zip(cases, parse_trace(trace.read_text(), cases)):
        for name, passed, detail in case_checks(case, reset, samples, held):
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
