import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import simulate  # noqa: E402
import thorncal_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
CAP = 5e-12
VREF = 0.78


def ideal_corner(target, vref=VREF):
    """An ideal dac and comparator whose ramp reaches vref exactly at the real code target."""
    unit = CAP * vref / (model.RAMP_TIME * (model.FIXED_RAMP_UNITS + target))
    dac = model.nominal_dac(model.FIXED_OUT_UNITS * unit, unit * model.BIT_UNITS)
    ramp = model.Ramp(cap=CAP, parasitic=0.0, charge_start=0.0, charge_stop=0.0, current_ratio=1.0)
    return model.Corner(dac=dac, ramp=ramp, comparator=model.Comparator(offset=0.0), vref=vref)


# ideal blocks
@pytest.mark.parametrize("fraction", [0.02, 0.5, 0.98])
def test_ideal_blocks_give_the_ideal_code(fraction):
    for code in range(256):
        target = code + fraction
        assert model.calibrate(ideal_corner(target)) == code, target


def test_target_past_full_scale_gives_full_scale():
    assert model.calibrate(ideal_corner(300.0)) == 255
    assert model.calibrate(ideal_corner(-0.5)) == 0


def test_search_trials_follow_the_logic():
    result = model.search(lambda trial, step: trial > 88.5)
    assert result.code == 88
    assert result.trials == [128, 64, 96, 80, 88, 92, 90, 89]
    assert result.decisions == [True, False, True, False, False, True, True, True]


def test_search_of_many_dies_matches_one_at_a_time():
    targets = np.linspace(-1, 257, 517)
    codes = model.search_many(lambda trial, step: trial > targets, len(targets))
    assert list(codes) == [model.search(lambda trial, step: trial > target).code for target in targets]


def test_ideal_error_is_the_quantisation_only():
    corner = ideal_corner(100.25)
    code = model.calibrate(corner)
    expected = (model.FIXED_OUT_UNITS + code) / (model.FIXED_RAMP_UNITS + 100.25) - 1
    assert model.error(corner, code) == pytest.approx(expected, rel=1e-12)


# each parameter against an answer worked by hand
# the target sits mid-step, so a change of about 0.25 % or more in vramp moves the code
TARGET = 100.5


def hand_code(cap=CAP, parasitic=0.0, charge=0.0, ratio=1.0, offset=0.0, vref=VREF, scale=1.0):
    """Largest code whose ramp, (ratio*I*16T + charge)/(C + Cp), stays within vref + offset."""
    unit = scale * CAP * VREF / (model.RAMP_TIME * (model.FIXED_RAMP_UNITS + TARGET))
    best = 0
    for code in range(256):
        vramp = (ratio * unit * (model.FIXED_RAMP_UNITS + code) * model.RAMP_TIME + charge) / (cap + parasitic)
        if vramp - vref <= offset:
            best = code
    return best


def corner_with(**changes):
    corner = ideal_corner(TARGET)
    ramp_keys = {"parasitic", "charge_start", "charge_stop", "current_ratio", "cap"}
    ramp = replace(corner.ramp, **{key: value for key, value in changes.items() if key in ramp_keys})
    comparator = replace(corner.comparator, offset=changes.get("offset", 0.0))
    return replace(corner, ramp=ramp, comparator=comparator, vref=changes.get("vref", VREF))


PARAMETERS = {
    "parasitic": (40e-15, lambda value: hand_code(parasitic=value)),
    "charge_start": (-15e-15, lambda value: hand_code(charge=value)),
    "charge_stop": (15e-15, lambda value: hand_code(charge=value)),
    "current_ratio": (1.012, lambda value: hand_code(ratio=value)),
    "offset": (-4e-3, lambda value: hand_code(offset=value)),
    "vref": (0.80, lambda value: hand_code(vref=value)),
    "cap": (5.1e-12, lambda value: hand_code(cap=value)),
}


@pytest.mark.parametrize("name", PARAMETERS)
def test_parameter_against_hand_answer(name):
    value, hand = PARAMETERS[name]
    assert model.calibrate(corner_with(**{name: value})) == hand(value)


@pytest.mark.parametrize("name", PARAMETERS)
@pytest.mark.parametrize("slip", ["sign", "double"])
def test_a_slipped_parameter_misses_the_hand_answer(name, slip):
    value, hand = PARAMETERS[name]
    slipped = -value if slip == "sign" else 2 * value
    assert model.calibrate(corner_with(**{name: slipped})) != hand(value)


@pytest.mark.parametrize("slip", [-1, 2])
def test_a_slipped_dac_step_misses_the_hand_answer(slip):
    corner = ideal_corner(TARGET)
    steps = corner.dac.bits_out.copy()
    steps[5] *= slip
    slipped = replace(corner, dac=model.nominal_dac(corner.dac.fixed_out, steps))
    assert model.calibrate(corner) == hand_code()
    assert model.calibrate(slipped) != hand_code()


def test_non_monotonic_step_is_replayed():
    # the msb short by two units: codes 127 and 128 both give the ramp 243.5 units
    corner = ideal_corner(127.6)
    steps = corner.dac.bits_out.copy()
    unit = steps[0]
    steps[7] = 126 * unit
    short = replace(corner, dac=model.nominal_dac(corner.dac.fixed_out, steps))
    assert model.calibrate(corner) == 127
    assert model.calibrate(short) == 129


def test_error_against_temperature_is_zero_at_the_calibration():
    temps = np.array([-20.0, 27.0, 85.0])
    drift = model.error_against_temperature(temps, [1.0, 1.01, 1.02], [0.78, 0.78, 0.78], 27.0, 0.002)
    assert drift[1] == pytest.approx(0.002)
    assert drift[2] == pytest.approx(1.002 * 1.02 / 1.01 - 1)


def test_yield_run_is_seeded_and_counts_dies():
    corner = ideal_corner(100.5)
    mismatch = model.Mismatch(unit=0.03, halves=0.001, offset=2e-3, core=0.025)
    first, codes = model.yield_run(corner, mismatch, np.random.default_rng(7), 500)
    second, _ = model.yield_run(corner, mismatch, np.random.default_rng(7), 500)
    assert first.shape == codes.shape == (500,)
    assert np.array_equal(first, second)
    assert 0 < np.std(first) < 0.02


# block output refused
DAC_FIGURES = {"iout_fixed": 1.08e-6, "vref": 0.762,
               **{f"iout_code_{1 << bit}": 9.39e-9 * (1 << bit) for bit in range(8)}}
RAMP_FIGURES = {"cap_per_volt_ff": 5035.0, "parasitic_ff": 35.0, "charge_start_fc": -4.4,
                "charge_stop_fc": 1.6, "iramp_ratio": 0.9997}


def test_complete_block_figures_make_a_corner():
    corner = characterise.corner(DAC_FIGURES, RAMP_FIGURES, {"offset_mv": 0.1}, {"noise_uv": 200.0})
    assert corner.ramp.cap == pytest.approx(5e-12)
    assert corner.comparator.noise == pytest.approx(200e-6)
    assert 0 <= model.calibrate(corner) <= 255


@pytest.mark.parametrize("missing", ["iout_fixed", "iout_code_32", "vref"])
def test_missing_dac_figure_is_refused(missing):
    figures = {key: value for key, value in DAC_FIGURES.items() if key != missing}
    with pytest.raises(characterise.ModelInputError):
        characterise.corner(figures, RAMP_FIGURES, {"offset_mv": 0.0})


@pytest.mark.parametrize("name", ["parasitic_ff", "iramp_ratio"])
def test_missing_ramp_figure_is_refused(name):
    figures = {key: value for key, value in RAMP_FIGURES.items() if key != name}
    with pytest.raises(characterise.ModelInputError):
        characterise.corner(DAC_FIGURES, figures, {"offset_mv": 0.0})


def test_non_finite_figure_is_refused():
    with pytest.raises(characterise.ModelInputError):
        characterise.corner(DAC_FIGURES, {**RAMP_FIGURES, "parasitic_ff": math.nan}, {"offset_mv": 0.0})


def test_missing_offset_is_refused():
    with pytest.raises(characterise.ModelInputError):
        characterise.corner(DAC_FIGURES, RAMP_FIGURES, {})


def test_garbled_log_is_refused():
    with pytest.raises(simulate.SimulationError):
        simulate.figures((CASES / "model_garbled.log").read_text())


def test_series_with_a_gap_is_refused():
    with pytest.raises(characterise.ModelInputError):
        characterise.series({"unit_0": 1.0, "unit_2": 1.0}, "unit")


def test_offsets_without_mismatch_are_refused():
    with pytest.raises(characterise.ModelInputError):
        characterise.offset_sigma({f"offset_mv_{index}": 0.05 for index in range(24)})


def test_failed_deck_is_refused(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\necho \"x = 1\"\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(simulate.SimulationError, match="ngspice exit"):
        simulate.run(deck, tmp_path / "run", header, [])


# mismatch draws against their sigmas worked by hand
def test_drawn_sigmas_match_the_hand_answers():
    corner = ideal_corner(TARGET)
    mismatch = model.Mismatch(unit=0.03, halves=0.002, offset=2e-3, core=0.025)
    dac, offset = model.draw_dies(corner, mismatch, np.random.default_rng(11), 40000)
    code = 100
    out = dac.iout(np.full(40000, code))
    ramp = dac.iramp(np.full(40000, code))
    ratio = ramp / out
    from_units = 0.03 * np.sqrt(1 / (model.FIXED_OUT_UNITS + code) + 1 / (model.FIXED_RAMP_UNITS + code))
    assert np.std(ratio) / np.mean(ratio) == pytest.approx(np.hypot(from_units, 0.002), rel=0.03)
    # the core moves both halves together
    unit_part = 0.03 / np.sqrt(model.FIXED_OUT_UNITS + code)
    assert np.std(out) / np.mean(out) == pytest.approx(np.hypot(unit_part, 0.025), rel=0.03)
    assert np.std(offset) == pytest.approx(2e-3, rel=0.03)
    assert np.mean(offset) == pytest.approx(0.0, abs=5e-5)


def test_box_drift_and_line_by_hand():
    temps = np.array([-20.0, 27.0, 85.0])
    assert model.box_drift(temps, [1.0, 1.01, 0.99]) == pytest.approx(0.02 / 1.0 / 105 * 1e6)
    supplies = np.array([1.62, 1.8, 1.98])
    assert model.line_sensitivity(supplies, [0.99, 1.0, 1.01]) == pytest.approx(0.02 / 1.0 / 0.36 * 100)


def test_yield_without_a_mismatch_seed_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(characterise.ModelInputError, match="SIGNOFF_SEED"):
        characterise.yield_inputs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_header_without_mismatch_switch_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(characterise.ModelInputError, match="MC_MM_SWITCH"):
        characterise.nominal_header(header, tmp_path)


def test_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow sample 2\n.param MC_MM_SWITCH=1\n.option seed=2\n")
    text = characterise.nominal_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text


# lower confidence bound on the yield
def test_yield_lower_bound_by_hand():
    sys.path.insert(0, str(ROOT / "benches"))
    from model_yield import yield_lower

    # every die inside: the bound solves p**n = 0.05
    assert yield_lower(20000, 20000) == pytest.approx(0.05 ** (1 / 20000), rel=1e-9)
    assert yield_lower(0, 20000) == 0.0
    # one die out of 20: the bound solves the binomial tail P(X >= 19) = 0.05
    bound = yield_lower(19, 20)
    tail = bound ** 20 + 20 * bound ** 19 * (1 - bound)
    assert tail == pytest.approx(0.05, rel=1e-6)
    assert bound < 19 / 20


def test_noise_names_of_the_schematic():
    pair, loads = characterise.noise_names(ROOT / "spice" / "comp.spice")
    assert pair == "xin_p"
    assert loads == [f"xload_{side}{segment}" for side in "np" for segment in range(1, 5)]


def test_noise_names_of_an_extraction():
    pair, loads = characterise.noise_names(ROOT / "tests" / "cases" / "comp_extracted_names.spice")
    assert pair == "x3"
    assert loads == [f"x{index}.x0" for index in range(7, 15)]


def test_noise_names_refuse_a_comparator_without_its_input_pair():
    with pytest.raises(characterise.ModelInputError):
        characterise.noise_names(ROOT / "tests" / "cases" / "comp_no_input.spice")
