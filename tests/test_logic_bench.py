import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"
RAMP_FAULT = ROOT / "tests" / "faults" / "ramp_count_off_by_one.patch"
WINDOW_FAULT = ROOT / "tests" / "faults" / "window_one_sided.patch"
RESET_FAULT = CASES / "reset_register_left_out.patch"
FIGURE = re.compile(r"(\w+) = (-?\d+)")

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def run_bench(tmp_path, rtl=None, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    command = [sys.executable, str(BENCH)] + (["--rtl", str(rtl)] if rtl else [])
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout holds a line that is not a figure: {line!r}"
        figures[match[1]] = int(match[2])
    return done.returncode, figures, done.stderr


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "rtl" / "thorncal_cal.sv"


def assert_refused(returncode, figures, stderr):
    assert returncode != 0
    assert figures == {}
    assert "Error:" in stderr


# comparator thresholds


@pytest.mark.parametrize("target", [0.0, 17.0, 100.0, 255.0])
def test_ideal_threshold_is_target(target):
    case = logic_bench.Case(0, "ideal", target, 0.0, np.zeros(8))
    assert logic_bench.thresholds(case.decisions()) == [int(target)] * 8


def test_thresholds_follow_offset_and_noise():
    rng = np.random.default_rng(7)
    for _ in range(200):
        target = rng.uniform(-0.5, 255.5)
        offset = rng.normal(0, logic_bench.OFFSET_SIGMA)
        noise = rng.normal(0, logic_bench.NOISE_RMS, 8)
        case = logic_bench.Case(0, "budget", target, offset, noise)
        units = logic_bench.RAMP_UNITS + target
        theta = units * (1 + (offset + noise) / logic_bench.VREF) - logic_bench.RAMP_UNITS
        wanted = [min(255, max(-1, math.floor(value))) for value in theta]
        assert logic_bench.thresholds(case.decisions()) == wanted


def test_drawn_cases_are_fixed():
    first = logic_bench.draw_cases()
    second = logic_bench.draw_cases()
    assert [(case.target, case.offset, case.cycles, case.events) for case in first] == [
        (case.target, case.offset, case.cycles, case.events) for case in second
    ]
    kinds = [case.kind for case in first]
    assert kinds.count("ideal") == 256
    assert kinds.count("abort") == len(logic_bench.PHASE_ABORTS) + logic_bench.RANDOM_ABORTS
    assert kinds[-1] not in ("abort", "reset in background")
    for number, kind in enumerate(kinds):
        if kind in ("abort", "reset in background"):
            assert kinds[number + 1] not in ("abort", "reset in background")


def test_stalled_ramp_gives_the_wrong_code_and_keeps_d_out():
    case = next(case for case in logic_bench.draw_cases() if case.kind == "stalled ramp")
    expected = logic_bench.schedule(case)
    assert expected.codes[0] == logic_bench.STALL_TARGET
    [(_, replay)] = expected.backgrounds
    assert [search.code for search in replay.searches] == [0x7F, logic_bench.STALL_TARGET]
    assert replay.code == logic_bench.STALL_TARGET


def test_moved_target_is_confirmed():
    cases = [case for case in logic_bench.draw_cases() if case.kind == "moved +20" and case.offset == 0]
    [(_, replay)] = logic_bench.schedule(cases[0]).backgrounds
    assert len(replay.searches) == 2
    assert replay.code == replay.held + 20


def test_request_rules():
    def case(events, recal=0, cycles=logic_bench.TAKEN + 40):
        found = logic_bench.Case(0, "budget", 90.0, 0.0, np.zeros(40), cycles, recal, events)
        return [taken for taken, _ in logic_bench.schedule(found).backgrounds]

    request = logic_bench.REQUEST
    assert case([(request, 1, 0), (request + 1, 0, 0)]) == [logic_bench.TAKEN]
    assert case([], recal=1) == [logic_bench.model.DONE_CYCLE + 1]
    assert case([(300, 1, 0), (301, 0, 0)]) == []
    assert case([(request, 1, 5)]) == [logic_bench.TAKEN]


def test_background_cycles():
    assert logic_bench.model.BACKGROUND_CYCLES == 170
    case = next(case for case in logic_bench.draw_cases() if case.kind == "pulse of 1")
    rows = logic_bench.schedule(case).rows
    busy = [row[7] for row in rows]
    assert busy[logic_bench.TAKEN - 1:logic_bench.TAKEN + 1] == [0, 1]
    fall = logic_bench.TAKEN + logic_bench.model.BACKGROUND_CYCLES
    assert busy[fall - 1:fall + 1] == [1, 0]


# trace parsing


def model_trace(cases, take_first=False):
    """The trace that the RTL should write; take_first moves every first background result to d_out."""
    lines = []
    for case in cases:
        expected = logic_bench.schedule(case)
        rows = list(expected.rows)
        if take_first:
            for taken, replay in expected.backgrounds:
                code = replay.searches[0].code
                end = taken + replay.cycles
                rows[end - 2:] = [(code, code) + row[2:] for row in rows[end - 2:]]
        lines += [f"case {case.index}", "reset 295555"]
        held = dict(expected.held)
        for cycle, row in enumerate(rows):
            lines.append(f"c {encode(row):06x}")
            if cycle in held:
                lines.append(f"held {encode(row):06x}")
    return "\n".join(lines + ["end"]) + "\n"


def encode(row):
    word = row[0] | row[1] << 8
    for bit, value in enumerate(row[2:], 16):
        word |= value << bit
    return word


def few_cases():
    cases = [
        logic_bench.Case(0, "ideal", 90.0, 0.0, np.zeros(8)),
        logic_bench.Case(1, "abort", 200.0, 0.0, np.zeros(8), 300),
        logic_bench.Case(2, "budget", 31.0, 2e-3, np.full(8, 1e-4)),
    ]
    background = [case for case in logic_bench.draw_cases() if case.kind in ("stalled ramp", "system")]
    for index, case in enumerate(background, len(cases)):
        case.index = index
    return cases + background


def failed_checks(cases, text):
    failed = set()
    for case, (reset, samples, held) in zip(cases, logic_bench.parse_trace(text, cases)):
        failed |= {name for name, passed, _ in logic_bench.case_checks(case, reset, samples, held) if not passed}
    return failed


def test_model_trace_passes_every_check():
    cases = few_cases()
    assert failed_checks(cases, model_trace(cases)) == set()


def test_late_ramp_fails_checks():
    case = few_cases()[0]
    reset, samples, held = logic_bench.parse_trace(model_trace([case]), [case])[0]
    start = logic_bench.model.WAIT_CYCLES + logic_bench.model.RESET_CYCLES
    samples = samples[:start] + [samples[start - 1]] + samples[start:-1]
    failed = {name for name, passed, _ in logic_bench.case_checks(case, reset, samples, held) if not passed}
    assert {"rst", "run", "comp_clk", "reset lengths", "done lengths"} <= failed


def test_first_result_taken_fails_checks():
    cases = [case for case in few_cases() if case.kind == "stalled ramp"]
    failed = failed_checks(cases, model_trace(cases, take_first=True))
    assert {"d_out", "d_ramp", "background 1 code"} <= failed


def test_missing_stop_fails_checks():
    cases = [case for case in few_cases() if case.kind == "system"]
    text = model_trace(cases)
    lines = text.splitlines()
    lines.remove(next(line for line in lines if line.startswith("held")))
    assert "stopped clock" in failed_checks(cases, "\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text.replace("\nend\n", "\n"),
        lambda text: text.replace("c 295555", "c 2955q5", 1),
        lambda text: text.replace("reset 295555\n", "", 1),
        lambda text: text.replace("case 1\n", "", 1),
        lambda text: text.replace("c 295555\n", "", 1),
        lambda text: text + "c 295555\n",
        lambda text: text.replace("case 0\nreset 295555\n", "case 0\nreset 295555\nheld 295555\n", 1),
        lambda text: text.replace("c 295555", "c 9555", 1),
        lambda text: "",
    ],
    ids=["no end", "garbled", "no reset sample", "missing case", "short case", "after end", "early held",
         "old word", "empty"],
)
def test_parse_refuses_bad_trace(edit):
    cases = few_cases()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_trace(edit(model_trace(cases)), cases)


# whole bench


def test_rtl_passes(tmp_path):
    returncode, figures, stderr = run_bench(tmp_path)
    assert returncode == 0, stderr[-3000:]
    assert figures["failures"] == 0, stderr[-3000:]
    assert figures["reset_unknowns"] == 0
    assert figures["cases"] == len(logic_bench.draw_cases())
    assert figures["checks"] > 20 * figures["cases"]


def test_ramp_fault_fails(tmp_path):
    returncode, figures, stderr = run_bench(tmp_path, patched_rtl(tmp_path, RAMP_FAULT))
    assert returncode == 0, stderr[-3000:]
    assert figures["failures"] > 0
    failed = (tmp_path / "run" / "logic_failures.txt").read_text().splitlines()
    assert len(failed) == figures["failures"]
    assert any("ramp lengths: ramp runs [17," in line for line in failed)


def test_window_fault_fails(tmp_path):
    returncode, figures, stderr = run_bench(tmp_path, patched_rtl(tmp_path, WINDOW_FAULT))
    assert returncode == 0, stderr[-3000:]
    assert figures["failures"] > 0
    failed = (tmp_path / "run" / "logic_failures.txt").read_text()
    assert "moved -12" in failed and "moved +12" not in failed


def test_reset_fault_leaves_unknowns(tmp_path):
    returncode, figures, stderr = run_bench(tmp_path, patched_rtl(tmp_path, RESET_FAULT))
    assert returncode == 0, stderr[-3000:]
    assert figures["reset_unknowns"] > 0


def test_missing_simulator_refused(tmp_path):
    (tmp_path / "empty").mkdir()
    assert_refused(*run_bench(tmp_path, path=str(tmp_path / "empty")))


def test_build_failure_refused(tmp_path):
    rtl = tmp_path / "thorncal_cal.sv"
    rtl.write_text((ROOT / "rtl" / "thorncal_cal.sv").read_text().replace("endmodule", ""))
    assert_refused(*run_bench(tmp_path, rtl))


@pytest.mark.parametrize("simulator", ["vvp_crash", "vvp_silent", "vvp_garbled"])
def test_bad_simulator_refused(tmp_path, simulator):
    path = f"{CASES / simulator}{os.pathsep}{os.environ['PATH']}"
    assert_refused(*run_bench(tmp_path, path=path))
