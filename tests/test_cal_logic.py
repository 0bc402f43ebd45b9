import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = ROOT / "build" / "rtl" / "tb" / "Vthorncal_cal_tb"

WAIT_CODE = 0x55
WAIT_CYCLES = 256
RESET_CYCLES = 2
RAMP_CYCLES = 16
BIT_CYCLES = 20
SEARCH_CYCLES = WAIT_CYCLES + 8 * BIT_CYCLES
SETTLE_CYCLES = 16
DONE_CYCLE = SEARCH_CYCLES + SETTLE_CYCLES
SYNC_CYCLES = 2
BG_WAIT_CYCLES = 8
RELEASE_CYCLES = 2
BACKGROUND_CYCLES = BG_WAIT_CYCLES + 8 * BIT_CYCLES + RELEASE_CYCLES
REQUEST_CYCLE = 560
TAKEN_CYCLE = REQUEST_CYCLE + SYNC_CYCLES + 1
RUN_CYCLES = 780
ABORT_CYCLES = 265

PERIOD = 125e-9
FIRST_EDGE = 312.5e-9
VDD = 1.8


@dataclass(frozen=True)
class Outputs:
    d_out: int
    d_ramp: int
    rst: int
    run: int
    comp_clk: int
    cal_en: int
    done: int
    busy: int


@dataclass
class Run:
    kind: str
    target: int
    reset: Outputs
    samples: list


CONTROLS = ["rst", "run", "comp_clk", "cal_en", "done", "busy"]
RESET_OUTPUTS = Outputs(WAIT_CODE, WAIT_CODE, rst=1, run=0, comp_clk=0, cal_en=1, done=0, busy=1)


def decode(word):
    controls = {name: word >> bit & 1 for bit, name in enumerate(CONTROLS, 16)}
    return Outputs(d_out=word & 0xFF, d_ramp=word >> 8 & 0xFF, **controls)


def encode(outputs):
    word = outputs.d_out | outputs.d_ramp << 8
    for bit, name in enumerate(CONTROLS, 16):
        word |= getattr(outputs, name) << bit
    return word


def ideal_code(target):
    return max(code for code in range(256) if code <= target)


LINE = re.compile(r"(?:(abort|target) (\d+)|(reset|c) ([0-9a-f]{6})|(end))")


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


def step_controls(n, done):
    step = n % BIT_CYCLES
    if step < RESET_CYCLES:
        return 1, 0, 0, 1, done, 1
    if step < RESET_CYCLES + RAMP_CYCLES:
        return 0, 1, 0, 1, done, 1
    return 0, 0, int(step == BIT_CYCLES - 1), 1, done, 1


def expected_controls(n):
    background = TAKEN_CYCLE + BG_WAIT_CYCLES
    if n < WAIT_CYCLES:
        return 1, 0, 0, 1, 0, 1
    if n < SEARCH_CYCLES:
        return step_controls(n - WAIT_CYCLES, 0)
    if n < DONE_CYCLE:
        return 1, 0, 0, 0, 0, 1
    if n < TAKEN_CYCLE:
        return 1, 0, 0, 0, 1, 0
    if n < background:
        return 1, 0, 0, 1, 1, 1
    if n < background + 8 * BIT_CYCLES:
        return step_controls(n - background, 1)
    if n < TAKEN_CYCLE + BACKGROUND_CYCLES:
        return 1, 0, 0, 0, 1, 1
    return 1, 0, 0, 0, 1, 0


def trial_code(final, bit):
    return final & ~((2 << bit) - 1) & 0xFF | 1 << bit


def expected_ramp_code(n, final):
    background = TAKEN_CYCLE + BG_WAIT_CYCLES
    if n < WAIT_CYCLES:
        return WAIT_CODE
    if n < SEARCH_CYCLES:
        return trial_code(final, 7 - (n - WAIT_CYCLES) // BIT_CYCLES)
    if background <= n < background + 8 * BIT_CYCLES:
        return trial_code(final, 7 - (n - background) // BIT_CYCLES)
    return final


def run_failures(target, reset, samples):
    failures = []
    if reset != RESET_OUTPUTS:
        failures.append(f"outputs in reset {reset}")
    if len(samples) != RUN_CYCLES:
        return failures + [f"{len(samples)} cycles traced, {RUN_CYCLES} expected"]

    final = samples[-1].d_out
    if final != ideal_code(target):
        failures.append(f"final code {final:#04x}, ideal {ideal_code(target):#04x}")

    # sequence counts
    done_spans = spans(s.done for s in samples)
    if done_spans != [(DONE_CYCLE, RUN_CYCLES - DONE_CYCLE)]:
        failures.append(f"done high over {done_spans}, rising at {DONE_CYCLE} expected")
    busy_spans = spans(s.busy for s in samples)
    if busy_spans != [(0, DONE_CYCLE), (TAKEN_CYCLE, BACKGROUND_CYCLES)]:
        failures.append(f"busy high over {busy_spans}")
    run_spans = spans(s.run for s in samples)
    if len(run_spans) != 16 or any(length != RAMP_CYCLES for _, length in run_spans):
        failures.append(f"run windows {run_spans}")
    strobes = spans(s.comp_clk for s in samples)
    if len(strobes) != 16 or any(length != 1 for _, length in strobes):
        failures.append(f"comp_clk pulses {strobes}")
    cal_en_spans = spans(s.cal_en for s in samples)
    searching = BG_WAIT_CYCLES + 8 * BIT_CYCLES
    if cal_en_spans != [(0, SEARCH_CYCLES), (TAKEN_CYCLE, searching)]:
        failures.append(f"cal_en high over {cal_en_spans}")
    elif done_spans and done_spans[0][0] - SEARCH_CYCLES != SETTLE_CYCLES:
        failures.append("done does not follow cal_en by the settle time")

    # cycle by cycle
    for n, sample in enumerate(samples):
        controls = tuple(getattr(sample, name) for name in CONTROLS)
        if controls != expected_controls(n):
            failures.append(f"cycle {n}: rst run comp_clk cal_en done busy = {controls}")
            break
    for n, sample in enumerate(samples):
        code = expected_ramp_code(n, final)
        if sample.d_ramp != code:
            failures.append(f"cycle {n}: ramp code {sample.d_ramp:#04x}, {code:#04x} expected")
            break
    for n, sample in enumerate(samples):
        code = WAIT_CODE if n < SEARCH_CYCLES else final
        if sample.d_out != code:
            failures.append(f"cycle {n}: output code {sample.d_out:#04x}, {code:#04x} expected")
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
    def search(held, done):
        rows = []
        code = WAIT_CODE if keep_wait_bits else 0
        for bit in range(7, -1, -1):
            code |= 1 << bit
            phases = [(1, 0, 0)] * RESET_CYCLES + [(0, 1, 0)] * ramp_cycles + [(0, 0, 0), (0, 0, 1)]
            for rst, run, comp_clk in phases:
                rows.append(Outputs(held, code, rst, run, comp_clk, 1, done, 1))
            if code > target:
                code &= ~(1 << bit)
        return rows, code

    samples = [RESET_OUTPUTS] * WAIT_CYCLES
    rows, code = search(WAIT_CODE, 0)
    samples += rows
    samples += [Outputs(code, code, 1, 0, 0, 0, 0, 1)] * SETTLE_CYCLES
    samples += [Outputs(code, code, 1, 0, 0, 0, 1, 0)] * (TAKEN_CYCLE - len(samples))
    samples += [Outputs(code, code, 1, 0, 0, 1, 1, 1)] * BG_WAIT_CYCLES
    rows, code = search(code, 1)
    samples += rows
    samples += [Outputs(code, code, 1, 0, 0, 0, 1, 1)] * RELEASE_CYCLES
    samples += [Outputs(code, code, 1, 0, 0, 0, 1, 0)] * (RUN_CYCLES - len(samples))
    return samples[:RUN_CYCLES]


def model_trace(targets=range(256)):
    lines = ["abort 170", f"reset {encode(RESET_OUTPUTS):06x}"]
    lines += [f"c {encode(RESET_OUTPUTS):06x}"] * ABORT_CYCLES
    for target in targets:
        lines += [f"target {target}", f"reset {encode(RESET_OUTPUTS):06x}"]
        lines += [f"c {encode(s):06x}" for s in model_samples(target)]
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
    assert decode(0x295555) == RESET_OUTPUTS
    assert decode(0x100000 | 0x10000 | 0x5A5A) == Outputs(0x5A, 0x5A, 1, 0, 0, 0, 1, 0)
    assert decode(0x0080A5).d_ramp == 0x80
    assert encode(decode(0x3ABCDE)) == 0x3ABCDE


def test_checker_passes_model_trace():
    assert check_trace(model_trace()) == []


def test_checker_catches_wait_code_trap():
    samples = model_samples(170, keep_wait_bits=True)
    failures = run_failures(170, RESET_OUTPUTS, samples)
    assert any("final code 0x7f" in text for text in failures)
    assert any("ramp code 0xd5" in text for text in failures)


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
        model_trace().replace("c 295555", "c 2955x5", 1),
        model_trace().replace("reset 295555\n", "", 2),
        model_trace() + "c 295555\n",
        "c 295555\nend\n",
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


# vlnggen's port order is the msb first of din and dout
SMOKE_DECK = """thorncal_cal through d_cosim

vclk clk 0 pulse(0 1.8 62.5n 1n 1n 61.5n 125n)
vrst_n rst_n 0 pwl(0 0 200n 0 201n 1.8)
vcomp comp_out 0 0
vrecal recal 0 0

* digital inputs
aadc [recal comp_out rst_n clk] [recal_d comp_out_d rst_n_d clk_d] adc_in
.model adc_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-9 fall_delay=1e-9

acal [recal_d comp_out_d rst_n_d clk_d]
+ [busy_d done_d cal_en_d comp_clk_d run_d rst_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ cal_logic
.model cal_logic d_cosim simulation="{library}"

* analog outputs
adac [busy_d done_d cal_en_d comp_clk_d run_d rst_d r7_d r0_d d7_d d0_d d1_d]
+ [busy done cal_en comp_clk run rst r7 r0 d7 d0 d1] dac_out
.model dac_out dac_bridge out_low=0 out_high=1.8 t_rise=1e-9 t_fall=1e-9

.control
set num_threads=1
save clk rst_n busy done cal_en comp_clk run rst r7 r0 d7 d0 d1
tran 5n 36u
meas tran wait_d0 find v(d0) at=20u
meas tran wait_d1 find v(d1) at=20u
meas tran wait_ramp_d0 find v(r0) at=20u
meas tran wait_cal_en find v(cal_en) at=20u
meas tran wait_done find v(done) at=20u
meas tran wait_busy find v(busy) at=20u
meas tran rst_fall when v(rst)=0.9 fall=1
meas tran run_rise when v(run)=0.9 rise=1
meas tran run_fall when v(run)=0.9 fall=1
meas tran comp_clk_rise when v(comp_clk)=0.9 rise=1
meas tran trial_d7 find v(r7) at=33u
meas tran trial_d0 find v(r0) at=33u
meas tran held_d7 find v(d7) at=33u
meas tran held_d0 find v(d0) at=33u
.endc

.end
"""


def test_cosim_smoke(tmp_path):
    build("cosim")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(SMOKE_DECK.format(library=ROOT / "build" / "rtl" / "thorncal_cal_cosim.so"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    names = [
        "wait_d0", "wait_d1", "wait_ramp_d0", "wait_cal_en", "wait_done", "wait_busy", "rst_fall",
        "run_rise", "run_fall", "comp_clk_rise", "trial_d7", "trial_d0", "held_d7", "held_d0",
    ]
    missing = [name for name in names if name not in values]
    assert not missing, f"no result for {missing}\n{output[-3000:]}"
    value = {name: float(values[name]) for name in names}

    assert value["wait_d0"] == pytest.approx(VDD)
    assert value["wait_d1"] == pytest.approx(0, abs=1e-3)
    assert value["wait_ramp_d0"] == pytest.approx(VDD)
    assert value["wait_cal_en"] == pytest.approx(VDD)
    assert value["wait_done"] == pytest.approx(0, abs=1e-3)
    assert value["wait_busy"] == pytest.approx(VDD)

    ramp_start = FIRST_EDGE + (WAIT_CYCLES + RESET_CYCLES - 1) * PERIOD
    assert value["rst_fall"] == pytest.approx(ramp_start, abs=5e-9)
    assert value["run_rise"] == pytest.approx(ramp_start, abs=5e-9)
    assert value["run_fall"] - value["run_rise"] == pytest.approx(RAMP_CYCLES * PERIOD, abs=1e-11)
    assert value["comp_clk_rise"] - value["run_fall"] == pytest.approx(PERIOD, abs=1e-11)

    # the trial goes to the ramp half alone
    assert value["trial_d7"] == pytest.approx(VDD)
    assert value["trial_d0"] == pytest.approx(0, abs=1e-3)
    assert value["held_d7"] == pytest.approx(0, abs=1e-3)
    assert value["held_d0"] == pytest.approx(VDD)
