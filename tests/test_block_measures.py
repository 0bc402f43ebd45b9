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
    assert figures["iramp_bits_off_na"] == pytest.approx(0.15, rel=1e-4)


def test_trim_knee(tmp_path):
    figures, _ = measure("trim", "trim_knee.sp", tmp_path)
    assert figures["ratio_code0"] == pytest.approx(110 / 200, rel=1e-5)
    assert figures["ratio_code255"] == pytest.approx(365 / 200, rel=1e-5)
    assert figures["iramp_flat_pct"] == pytest.approx(
        flatness(lambda v: 1 + 2e-3 * (v - 0.5) - 20e-3 * max(0.3 - v, 0)), rel=1e-4)
    assert figures["iramp_over_iout"] == pytest.approx(203 / 195, rel=1e-5)
    assert figures["iramp_bits_off_na"] == pytest.approx(0.04, rel=1e-4)


def test_trim_without_core_current(tmp_path):
    figures, log = measure("trim", "trim_no_core.sp", tmp_path)
    assert_refused(figures, log, "ratio_code0", "ratio_code255")


def test_trim_without_ramp_current(tmp_path):
    figures, log = measure("trim", "trim_no_ramp.sp", tmp_path)
    assert_refused(figures, log, "iramp_flat_pct")
    assert figures["iramp_over_iout"] == 0


# ramp

RUN = 17 * 125e-9


def ramp_charge(volts, base, window, bottom):
    return base * volts + window * min(max((volts - bottom) / 0.01, 0), 1)


def ramp_volts(charge, base, window, bottom):
    if charge <= base * bottom:
        return charge / base
    if charge >= base * (bottom + 0.01) + window:
        return (charge - window) / base
    return (charge + window * bottom / 0.01) / (base + window / 0.01)


@pytest.mark.parametrize("case, base, mim, window, bottom, reset", [
    ("ramp_high.sp", 4.344e-12, 4.3e-12, 20e-15, 0.785, 1e-3),
    ("ramp_low.sp", 5.664e-12, 5.6e-12, 50e-15, 0.55, 20e-6),
])
def test_ramp(case, base, mim, window, bottom, reset, tmp_path):
    figures, _ = measure("ramp", case, tmp_path)

    # the stand-in's output half gives 10 nA a unit, its ramp half 5 units more than the output's
    code = math.floor(mim * 0.78 / (16 * 125e-9 * 10e-9) - 116.5)
    iramp = 10e-9 * (120 + code)

    # charge on vramp at sample k (1 ns each), run edges at 251 and 2376
    def volts(k):
        return ramp_volts(iramp * (k - 251) * 1e-9 + 6e-15, base, window, bottom)

    end = ramp_volts(iramp * RUN - 4e-15, base, window, bottom)
    cap = (ramp_charge(0.78, base, window, bottom) - ramp_charge(0.05, base, window, bottom)) / (0.78 - 0.05)
    start_line = volts(301) - (volts(501) - volts(301)) * 50 / 200
    stop_line = volts(2326) + (volts(2326) - volts(2126)) * 50 / 200

    assert figures["code"] == code
    assert figures["iramp_ratio"] == pytest.approx((120 + code) / (116.5 + code), rel=1e-5)
    assert figures["vramp_end_v"] == pytest.approx(end, rel=1e-4)
    assert figures["cap_per_volt_ff"] == pytest.approx(cap * 1e15, rel=1e-4)
    assert figures["parasitic_ff"] == pytest.approx((cap - mim) * 1e15, abs=0.5)
    assert figures["charge_start_fc"] == pytest.approx(start_line * cap * 1e15, abs=0.05)
    assert figures["charge_stop_fc"] == pytest.approx((end - stop_line) * cap * 1e15, abs=0.05)

    # the stand-in's reset conductance rises from 2626.5 to 2627 ns
    charge = ramp_charge(end, base, window, bottom)
    step = 0.01e-9
    for k in range(int(249.5e-9 / step)):
        conductance = reset * min((k + 0.5) * step / 0.5e-9, 1)
        charge -= conductance * ramp_volts(charge, base, window, bottom) * step
    residual = ramp_volts(charge, base, window, bottom)
    assert figures["reset_residual_mv"] == pytest.approx(residual * 1e3, rel=2e-3, abs=1e-3)


def test_ramp_that_stops_below_vref(tmp_path):
    figures, log = measure("ramp", "ramp_short.sp", tmp_path)
    assert figures["vramp_end_v"] < 0.81
    assert_refused(figures, log, "iramp_ratio", "cap_per_volt_ff", "parasitic_ff", "charge_start_fc", "charge_stop_fc")


def test_ramp_that_never_rises(tmp_path):
    figures, log = measure("ramp", "ramp_stuck.sp", tmp_path)
    assert_refused(figures, log, "iramp_ratio", "cap_per_volt_ff", "parasitic_ff", "charge_start_fc", "charge_stop_fc")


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
