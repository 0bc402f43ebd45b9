import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def control(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def measure(bench, case, tmp_path):
    """Run a bench's own measurements on a stand-in circuit and return its figures."""
    return run_deck(f"{bench} measurement on {case}\n{(CASES / case).read_text()}\n{control(bench)}\n.end\n",
                    tmp_path / f"{bench}.sp")


def run_deck(text, deck):
    """Run a deck in ngspice and return the figures it printed, with its log."""
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, run.stdout + run.stderr


def assert_refused(figures, log, *names):
    """A run with a broken input prints none of its figures and reports an error."""
    for name in names:
        assert name not in figures
    assert "Error" in log


def test_line_rising(tmp_path):
    figures, _ = measure("core_line", "core_line_rising.sp", tmp_path)
    expected = 0.1 * 0.36 / (1 + 0.18) / 0.36 * 100
    assert figures["line_pct_v"] == pytest.approx(expected, rel=1e-3)


def test_line_falling(tmp_path):
    figures, _ = measure("core_line", "core_line_falling.sp", tmp_path)
    expected = 0.1 * 0.36 / (1 - 0.18) / 0.36 * 100
    assert figures["line_pct_v"] == pytest.approx(expected, rel=1e-3)


def box(values):
    return (max(values) - min(values)) / (sum(values) / len(values)) / 105 * 1e6


def test_temperature_drift(tmp_path):
    figures, _ = measure("core_temp", "core_temp_tc.sp", tmp_path)
    temps = range(-20, 86, 5)
    current = [1 / (1e3 * (1 + 1e-3 * (t - 27))) for t in temps]
    vref = [(1 + -2e-3 * (t - 27)) / (2 + -2e-3 * (t - 27)) for t in temps]
    ratio = [i / v for i, v in zip(current, vref)]
    assert figures["drift_ppm_c"] == pytest.approx(box(current), rel=2e-3)
    assert figures["ratio_drift_ppm_c"] == pytest.approx(box(ratio), rel=2e-3)


def test_calibrated_error(tmp_path):
    figures, _ = measure("top", "top_known.sp", tmp_path)
    assert figures["cal_error_pct"] == pytest.approx((2e-6 * 16 * 125e-9 / (5e-12 * 0.78) - 1) * 100, abs=1e-3)
    assert figures["code"] == 0b10100101
    assert figures["idd_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["cap_pf"] == pytest.approx(5.0, rel=1e-3)


def test_calibrated_error_below(tmp_path):
    figures, _ = measure("top", "top_slow.sp", tmp_path)
    assert figures["cal_error_pct"] == pytest.approx((1.8e-6 * 16 * 125e-9 / (4e-12 * 0.8) - 1) * 100, abs=1e-3)
    assert figures["code"] == 0


def test_calibration_without_done_gives_no_figure(tmp_path):
    figures, log = measure("top", "top_no_done.sp", tmp_path)
    assert_refused(figures, log, "cal_error_pct", "idd_ua")


def test_startup_settling(tmp_path):
    figures, _ = measure("startup", "startup_known.sp", tmp_path)
    assert figures["settle_error_pct"] == pytest.approx(
        (math.exp(-4) - math.exp(-9) + math.exp(-10)) / (1 - math.exp(-9) + math.exp(-10)) * 100, rel=2e-3)
    assert figures["inject_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["pg_settle_us"] == pytest.approx(2 * math.log(0.2 / 0.5e-3), abs=0.05)


def test_startup_final_current_and_overshoot(tmp_path):
    figures, _ = measure("startup", "startup_known.sp", tmp_path)
    final = 2 * (1 - (math.exp(-9) - math.exp(-10)))
    assert figures["iout_ua"] == pytest.approx(final, rel=2e-3)
    # the stand-in rises without overshoot, so the peak is the last sample
    peak = 2 * (1 - math.exp(-10))
    assert figures["overshoot_pct"] == pytest.approx((peak / final - 1) * 100, abs=0.01)


def test_startup_overshoot_of_a_ringing_output(tmp_path):
    figures, _ = measure("startup", "startup_ringing.sp", tmp_path)
    step = [k * 1e-3 for k in range(50001)]  # us after the ramp
    current = [2 * (1 - math.exp(-t / 3) * math.cos(2 * math.pi * t / 8)) for t in step]
    assert figures["overshoot_pct"] == pytest.approx((max(current) / 2 - 1) * 100, abs=0.1)
    assert figures["iout_ua"] == pytest.approx(2.0, rel=1e-3)


def test_startup_dead_core_shows_in_its_current(tmp_path):
    figures, _ = measure("startup", "startup_dead.sp", tmp_path)
    # a flat dead output passes the settling figure, the current figure does not
    assert figures["settle_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["iout_ua"] == pytest.approx(3e-4, rel=1e-3)
    assert figures["inject_na"] == pytest.approx(20, rel=1e-3)


def test_startup_slow_reads_after_the_ramp(tmp_path):
    figures, _ = measure("startup_slow", "startup_slow_known.sp", tmp_path)
    # mean of 2 uA (1 - exp(-t/5 us)) from 19 to 21 us after the ramp
    expected = 2 * (1 - 5 / 2 * (math.exp(-19 / 5) - math.exp(-21 / 5)))
    assert figures["iout_ua"] == pytest.approx(expected, rel=1e-3)
    assert figures["inject_na"] == pytest.approx(7.0, rel=1e-3)


def test_startup_slow_dead_core(tmp_path):
    figures, _ = measure("startup_slow", "startup_slow_dead.sp", tmp_path)
    assert figures["iout_ua"] == pytest.approx(3.6e-4, rel=1e-3)


def test_ramp_cell_capacitance(tmp_path):
    figures, _ = measure("ramp_cell", "ramp_cell_known.sp", tmp_path)
    assert figures["c_pf"] == pytest.approx(5.0, rel=2e-3)
    assert figures["parasitic_ff"] == pytest.approx(60, abs=2)
    assert figures["reset_residual_mv"] == pytest.approx(0, abs=1e-3)


def test_ramp_cell_without_a_ramp_gives_no_capacitance(tmp_path):
    figures, log = measure("ramp_cell", "ramp_cell_stuck.sp", tmp_path)
    assert_refused(figures, log, "c_pf", "parasitic_ff")


def test_trim_dac_cell_span_and_halves(tmp_path):
    figures, _ = measure("trim_dac_cell", "trim_dac_cell_known.sp", tmp_path)
    assert figures["ratio_255_0"] == pytest.approx(370 / 115, rel=1e-4)
    assert figures["iramp_over_iout_85"] == pytest.approx(201.5 / 200, rel=1e-4)


def test_trim_dac_cell_without_output_gives_no_span(tmp_path):
    figures, log = measure("trim_dac_cell", "trim_dac_cell_dead.sp", tmp_path)
    assert_refused(figures, log, "ratio_255_0")
