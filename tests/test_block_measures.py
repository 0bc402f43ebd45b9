import math

import pytest

from test_bench_measures import assert_refused, measure

TEMPS = (-20, 5, 27, 55, 85)


def flatness(shape):
    return 100 * max(abs(shape(k / 10) / shape(0.5) - 1) for k in range(13))


# comp

def test_offset_above(tmp_path):
    figures, _ = measure("comp", "comp_offset_plus.sp", tmp_path)
    assert 1.3 < figures["offset_mv"] <= 1.3 + 0.125
    assert figures["comp_delay_ns"] == pytest.approx(2 * math.log(10), abs=0.03)
    assert figures["comp_iq_ua"] == pytest.approx(2 + 0.15e-3, rel=1e-5)
    assert figures["comp_off_na"] == pytest.approx(0.15, rel=1e-4)


def test_offset_below(tmp_path):
    figures, _ = measure("comp", "comp_offset_minus.sp", tmp_path)
    assert -2.1 < figures["offset_mv"] <= -2.1 + 0.125
    assert figures["comp_delay_ns"] == pytest.approx(3 * math.log(10), abs=0.03)
    assert figures["comp_iq_ua"] == pytest.approx(1.5 + 0.4e-3, rel=1e-5)
    assert figures["comp_off_na"] == pytest.approx(0.4, rel=1e-4)


def test_comparator_without_decision(tmp_path):
    figures, log = measure("comp", "comp_no_decision.sp", tmp_path)
    assert_refused(figures, log, "comp_delay_ns")


def test_offset_below_the_staircase(tmp_path):
    figures, log = measure("comp", "comp_offset_far.sp", tmp_path)
    assert_refused(figures, log, "offset_mv")


# trim

def test_trim_slope(tmp_path):
    figures, _ = measure("trim", "trim_slope.sp", tmp_path)
    assert figures["ratio_code0"] == pytest.approx(115 / 200, rel=1e-5)
    assert figures["ratio_code255"] == pytest.approx(370 / 200, rel=1e-5)
    assert figures["iramp_flat_pct"] == pytest.approx(flatness(lambda v: 1 + 2e-3 * (v - 0.5)), rel=1e-4)
    assert figures["iramp_over_iout"] == pytest.approx(205 / 200, rel=1e-5)
    assert figures["iramp_off_na"] == pytest.approx(0.15, rel=1e-4)


def test_trim_knee(tmp_path):
    figures, _ = measure("trim", "trim_knee.sp", tmp_path)
    assert figures["ratio_code0"] == pytest.approx(110 / 200, rel=1e-5)
    assert figures["ratio_code255"] == pytest.approx(365 / 200, rel=1e-5)
    assert figures["iramp_flat_pct"] == pytest.approx(
        flatness(lambda v: 1 + 2e-3 * (v - 0.5) - 20e-3 * max(0.3 - v, 0)), rel=1e-4)
    assert figures["iramp_over_iout"] == pytest.approx(203 / 195, rel=1e-5)
    assert figures["iramp_off_na"] == pytest.approx(0.04, rel=1e-4)


def test_trim_without_core_current(tmp_path):
    figures, log = measure("trim", "trim_no_core.sp", tmp_path)
    assert_refused(figures, log, "ratio_code0", "ratio_code255")


def test_trim_without_ramp_current(tmp_path):
    figures, log = measure("trim", "trim_no_ramp.sp", tmp_path)
    assert_refused(figures, log, "iramp_flat_pct")
    assert figures["iramp_over_iout"] == 0


# ramp

def ramp_charge(volts, base, window, bottom):
    return base * volts + window * min(max((volts - bottom) / 0.01, 0), 1)


@pytest.mark.parametrize("case, base, mim, window, bottom", [
    ("ramp_high.sp", 4.344e-12, 4.3e-12, 20e-15, 0.785),
    ("ramp_short.sp", 5.664e-12, 5.6e-12, 50e-15, 0.55),
])
def test_ramp(case, base, mim, window, bottom, tmp_path):
    figures, _ = measure("ramp", case, tmp_path)
    end = (2.05e-6 * 2000e-9 + 6e-15 - 10e-15 - window) / base
    top = min(end - 0.03, 0.78)
    cap = (ramp_charge(top, base, window, bottom) - ramp_charge(0.05, base, window, bottom)) / (top - 0.05)

    assert figures["iramp_ratio"] == pytest.approx(205 / 200, rel=1e-5)
    assert figures["vramp_end_v"] == pytest.approx(end, rel=1e-4)
    assert figures["cap_per_volt_ff"] == pytest.approx(cap * 1e15, rel=1e-4)
    assert figures["parasitic_ff"] == pytest.approx((cap - mim) * 1e15, abs=0.5)

    # the kicks land where the capacitor is linear, but the bench scales them by the mean capacitance
    assert figures["charge_start_fc"] == pytest.approx(6 * cap / base, abs=0.02)
    assert figures["charge_stop_fc"] == pytest.approx(-10 * cap / base, abs=0.02)


def test_ramp_that_never_rises(tmp_path):
    figures, log = measure("ramp", "ramp_stuck.sp", tmp_path)
    assert_refused(figures, log, "cap_per_volt_ff", "parasitic_ff", "charge_start_fc", "charge_stop_fc")


# vgen

@pytest.mark.parametrize("case, tc1, tc2", [
    ("vgen_rising.sp", 150e-6, 0),
    ("vgen_falling.sp", -80e-6, 0),
    ("vgen_bow.sp", 50e-6, -0.8e-6),
])
def test_vgen(case, tc1, tc2, tmp_path):
    figures, _ = measure("vgen", case, tmp_path)
    vref = [0.78 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in TEMPS]
    assert figures["vref_v"] == pytest.approx(0.78, rel=1e-5)
    assert figures["vref_drift_ppm_c"] == pytest.approx((max(vref) - min(vref)) / vref[2] / 105 * 1e6, abs=0.02)


def test_vgen_open_output(tmp_path):
    figures, log = measure("vgen", "vgen_open.sp", tmp_path)
    assert_refused(figures, log, "vref_drift_ppm_c")


def test_vgen_failed_operating_point(tmp_path):
    figures, log = measure("vgen", "vgen_fails_hot.sp", tmp_path)
    assert_refused(figures, log)
