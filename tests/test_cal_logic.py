import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = ROOT / "build" / "rtl" / "tb" / "Vthorncal_cal_tb"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

WAIT_CODE = 0x55
WAIT_CYCLES = 256
RESET_CYCLES = 2
RAMP_CYCLES = 16
BIT_CYCLES = 20
SEARCH_CYCLES = WAIT_CYCLES + 8 * BIT_CYCLES
SETTLE_CYCLES = 128
DONE_CYCLE = SEARCH_CYCLES + SETTLE_CYCLES
RUN_CYCLES = 560
ABORT_CYCLES = 265

PERIOD = 125e-9
FIRST_EDGE = 312.5e-9
VDD = 1.8


@dataclass(frozen=True)
class Outputs:
    d: int
    rst: int
    run: int
    comp_clk: int
    cal_en: int
    done: int


@dataclass
class Run:
    kind: str
    target: int
    reset: Outputs
    samples: list


RESET_OUTPUTS = Outputs(d=WAIT_CODE, rst=1, run=0, comp_clk=0, cal_en=1, done=0)


def decode(word):
    return Outputs(
        d=word & 0xFF,
        rst=word >> 8 & 1,
        run=word >> 9 & 1,
        comp_clk=word >> 10 & 1,
        cal_en=word >> 11 & 1,
        done=word >> 12 & 1,
    )


def encode(outputs):
    return (
        outputs.d
        | outputs.rst << 8
        | outputs.run << 9
        | outputs.comp_clk << 10
        | outputs.cal_en << 11
        | outputs.done << 12
    )


def ideal_code(target):
    return max(code for code in range(256) if code <= target)


LINE = re.compile(r"(?:(abort|target) (\d+)|(reset|c) ([0-9a-f]{4})|(end))")


def parse_trace(text):
    runs = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match or ended:
            raise ValueError(f"line {number}: unexpected {line!r}")
        kind, target, field, word, end = match.groups()
        if end:
            ended = True
        elif kind:
            runs.append(Run(kind, int(target), None, []))
        elif not runs:
            raise ValueError(f"line {number}: output before any run")
        elif field == "reset":
            if runs[-1].reset is not None or runs[-1].samples:
                raise ValueError(f"line {number}: misplaced reset sample")
            runs[-1].reset = decode(int(word, 16))
        else:
            if runs[-1].reset is None:
                raise ValueError(f"line {number}: cycle sample before reset")
            runs[-1].samples.append(decode(int(word, 16)))
    if not ended:
        raise ValueError("trace has no end marker")
    if not runs:
        raise ValueError("trace holds no runs")
    return runs


def spans(levels):
    found = []
    start = None
    for n, level in enumerate(list(levels) + [0]):
        if level and start is None:
            start = n
        elif not level and start is not None:
            found.append((start, n - start))
            start = None
    return found


def expected_controls(n):
    if n < WAIT_CYCLES:
        return 1, 0, 0, 1, 0
    if n < SEARCH_CYCLES:
        step = (n - WAIT_CYCLES) % BIT_CYCLES
        if step < RESET_CYCLES:
            return 1, 0, 0, 1, 0
        if step < RESET_CYCLES + RAMP_CYCLES:
            return 0, 1, 0, 1, 0
        return 0, 0, int(step == BIT_CYCLES - 1), 1, 0
    if n < DONE_CYCLE:
        return 1, 0, 0, 0, 0
    return 1, 0, 0, 0, 1


def trial_code(final, bit):
    return final & ~((2 << bit) - 1) & 0xFF | 1 << bit


def run_failures(target, reset, samples):
    failures = []
    if reset != RESET_OUTPUTS:
        failures.append(f"outputs in reset {reset}")
    if len(samples) != RUN_CYCLES:
        return failures + [f"{len(samples)} cycles traced, {RUN_CYCLES} expected"]

    final = samples[-1].d
    if final != ideal_code(target):
        failures.append(f"final code {final:#04x}, ideal {ideal_code(target):#04x}")

    # sequence counts
    done_spans = spans(s.done for s in samples)
    if done_spans != [(DONE_CYCLE, RUN_CYCLES - DONE_CYCLE)]:
        failures.append(f"done high over {done_spans}, rising at {DONE_CYCLE} expected")
    run_spans = spans(s.run for s in samples)
    if len(run_spans) != 8 or any(length != RAMP_CYCLES for _, length in run_spans):
        failures.append(f"run windows {run_spans}")
    strobes = spans(s.comp_clk for s in samples)
    if len(strobes) != 8 or any(length != 1 for _, length in strobes):
        failures.append(f"comp_clk pulses {strobes}")
    cal_en_spans = spans(s.cal_en for s in samples)
    if cal_en_spans != [(0, SEARCH_CYCLES)]:
        failures.append(f"cal_en high over {cal_en_spans}")
    elif done_spans and done_spans[0][0] - SEARCH_CYCLES != SETTLE_CYCLES:
        failures.append("done does not follow cal_en by the settle time")

    # cycle by cycle
    for n, sample in enumerate(samples):
        controls = (sample.rst, sample.run, sample.comp_clk, sample.cal_en, sample.done)
        if controls != expected_controls(n):
            failures.append(f"cycle {n}: rst run comp_clk cal_en done = {controls}")
            break
    for n, sample in enumerate(samples):
        if n < WAIT_CYCLES:
            code = WAIT_CODE
        elif n < SEARCH_CYCLES:
            code = trial_code(final, 7 - (n - WAIT_CYCLES) // BIT_CYCLES)
        else:
            code = final
        if sample.d != code:
            failures.append(f"cycle {n}: code {sample.d:#04x}, {code:#04x} expected")
            break
    return failures


def check_trace(text):
    runs = parse_trace(text)
    kinds = [run.kind for run in runs]
    assert kinds == ["abort"] + ["target"] * 256, "runs out of order"
    assert [run.target for run in runs[1:]] == list(range(256))
    assert len(runs[0].samples) == ABORT_CYCLES

    failures = []
    for run in runs[1:]:
        found = run_failures(run.target, run.reset, run.samples)
        failures += [f"target {run.target}: {failure}" for failure in found]
    return failures


def model_samples(target, keep_wait_bits=False, ramp_cycles=RAMP_CYCLES):
    samples = [RESET_OUTPUTS] * WAIT_CYCLES
    code = WAIT_CODE if keep_wait_bits else 0
    for bit in range(7, -1, -1):
        code |= 1 << bit
        phases = [(1, 0, 0)] * RESET_CYCLES + [(0, 1, 0)] * ramp_cycles + [(0, 0, 0), (0, 0, 1)]
        for rst, run, comp_clk in phases:
            samples.append(Outputs(code, rst, run, comp_clk, 1, 0))
        if code > target:
            code &= ~(1 << bit)
    samples += [Outputs(code, 1, 0, 0, 0, 0)] * SETTLE_CYCLES
    samples += [Outputs(code, 1, 0, 0, 0, 1)] * (RUN_CYCLES - len(samples))
    return samples[:RUN_CYCLES]


def model_trace(targets=range(256)):
    lines = ["abort 170", f"reset {encode(RESET_OUTPUTS):04x}"]
    lines += [f"c {encode(RESET_OUTPUTS):04x}"] * ABORT_CYCLES
    for target in targets:
        lines += [f"target {target}", f"reset {encode(RESET_OUTPUTS):04x}"]
        lines += [f"c {encode(s):04x}" for s in model_samples(target)]
    return "\n".join(lines + ["end"]) + "\n"


def build(target):
    assert shutil.which("verilator"), "verilator is not on PATH"
    assert shutil.which("make"), "make is not on PATH"
    result = subprocess.run(
        ["make", "-f", "rtl/Makefile.inc", target],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# helpers


def test_ideal_code_known_answers():
    assert ideal_code(0) == 0
    assert ideal_code(0x5A) == 0x5A
    assert ideal_code(170) == 0xAA
    assert ideal_code(255) == 0xFF


def test_decode_bit_order():
    assert decode(0x0955) == RESET_OUTPUTS
    assert decode(0x1000 | 0x100 | 0x5A) == Outputs(0x5A, 1, 0, 0, 0, 1)
    assert encode(decode(0x1ABC)) == 0x1ABC


def test_checker_passes_model_trace():
    assert check_trace(model_trace()) == []


def test_checker_catches_wait_code_trap():
    samples = model_samples(170, keep_wait_bits=True)
    failures = run_failures(170, RESET_OUTPUTS, samples)
    assert any("final code 0x7f" in text for text in failures)
    assert any("0xd5" in text for text in failures)


def test_checker_catches_long_ramp():
    failures = run_failures(90, RESET_OUTPUTS, model_samples(90, ramp_cycles=17))
    assert any("run windows" in text for text in failures)
    assert any("done high" in text for text in failures)


def test_checker_catches_short_trace():
    assert run_failures(90, RESET_OUTPUTS, model_samples(90)[:-1])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "end\n",
        model_trace().replace("\nend\n", "\n"),
        model_trace().replace("c 0955", "c 09x5", 1),
        model_trace().replace("reset 0955\n", "", 2),
        model_trace() + "c 0955\n",
        "c 0955\nend\n",
    ],
    ids=["empty", "no runs", "no end", "garbled", "no reset", "after end", "headless"],
)
def test_parse_rejects_bad_trace(text):
    with pytest.raises(ValueError):
        parse_trace(text)


def test_check_rejects_missing_targets():
    with pytest.raises(AssertionError):
        check_trace(model_trace(range(255)))


# logic


def test_search_all_targets(tmp_path):
    build("rtl")
    trace = tmp_path / "trace.txt"
    result = subprocess.run(
        [SIMULATOR, f"+trace={trace}"], cwd=tmp_path, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert trace.exists(), "simulator wrote no trace"

    failures = check_trace(trace.read_text())
    assert not failures, "\n".join(failures[:20])


# cosim


def test_cosim_smoke():
    build("cosim")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(
        ["ngspice", "-b", SMOKE_DECK], cwd=ROOT, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    names = [
        "wait_d0", "wait_d1", "wait_cal_en", "wait_done", "rst_fall",
        "run_rise", "run_fall", "comp_clk_rise", "trial_d7", "trial_d0",
    ]
    missing = [name for name in names if name not in values]
    assert not missing, f"no result for {missing}\n{output[-3000:]}"
    value = {name: float(values[name]) for name in names}

    assert value["wait_d0"] == pytest.approx(VDD)
    assert value["wait_d1"] == pytest.approx(0, abs=1e-3)
    assert value["wait_cal_en"] == pytest.approx(VDD)
    assert value["wait_done"] == pytest.approx(0, abs=1e-3)

    ramp_start = FIRST_EDGE + (WAIT_CYCLES + RESET_CYCLES - 1) * PERIOD
    assert value["rst_fall"] == pytest.approx(ramp_start, abs=5e-9)
    assert value["run_rise"] == pytest.approx(ramp_start, abs=5e-9)
    assert value["run_fall"] - value["run_rise"] == pytest.approx(RAMP_CYCLES * PERIOD, abs=1e-11)
    assert value["comp_clk_rise"] - value["run_fall"] == pytest.approx(PERIOD, abs=1e-11)
    assert value["trial_d7"] == pytest.approx(VDD)
    assert value["trial_d0"] == pytest.approx(0, abs=1e-3)
