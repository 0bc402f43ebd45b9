import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import recalibration  # noqa: E402
import simulate  # noqa: E402
import thorncal_model as model  # noqa: E402


# supply current against hand figures
def test_average_current_by_hand():
    # 17 uA static and 37.5 pC a search: 37.5 nA more at 1 ms, 37.5 pA at 1 s
    assert recalibration.average_current(17e-6, 37.5e-12, 1e-3) == pytest.approx(17.0375e-6, rel=1e-12)
    assert recalibration.average_current(17e-6, 37.5e-12, 1.0) == pytest.approx(17.0000375e-6, rel=1e-12)
    currents = recalibration.average_current(17e-6, 37.5e-12, [1e-3, 1e-2])
    assert currents == pytest.approx([17.0375e-6, 17.00375e-6], rel=1e-12)


def test_search_charge_by_hand():
    supply = recalibration.SearchSupply(idle=17e-6, wake=18e-6, bit=19e-6, release=0.3e-12)
    wake = 1e-6 * model.BG_WAIT_CYCLES * 125e-9
    bits = 8 * 2e-6 * 20 * 125e-9
    assert recalibration.search_charge(supply) == pytest.approx(wake + bits + 0.3e-12, rel=1e-12)


def test_idle_search_costs_only_its_release():
    supply = recalibration.SearchSupply(idle=17e-6, wake=17e-6, bit=17e-6, release=0.25e-12)
    assert recalibration.search_charge(supply) == pytest.approx(0.25e-12)


# error against time on a linear table
TEMPS = np.arange(-20.0, 86.0, 5.0)
SLOPE = 2e-4


def linear_drift(slope=SLOPE):
    """iout/vref rising linearly from 1 at -20 C."""
    return recalibration.Drift(TEMPS, 1 + slope * (TEMPS + 20), np.full(len(TEMPS), 0.78))


def test_linear_table_gives_the_hand_period():
    # warming from -20 C gathers SLOPE*swing, the largest of every start: 0.5 % after 25 C, 1 % after 50 C
    drift = linear_drift()
    assert drift.longest_period(1.0, 0.005) == pytest.approx(25 * 60, rel=1e-6)
    assert drift.longest_period(0.1, 0.01) == pytest.approx(500 * 60, rel=1e-6)
    assert drift.longest_period(10.0, 0.005) == pytest.approx(2.5 * 60, rel=1e-6)


@pytest.mark.parametrize("slip", ["rate", "slope"])
def test_a_slipped_rate_or_slope_misses_the_hand_period(slip):
    drift = linear_drift(2 * SLOPE) if slip == "slope" else linear_drift()
    rate = 2.0 if slip == "rate" else 1.0
    assert drift.longest_period(rate, 0.005) != pytest.approx(25 * 60, rel=1e-3)


def test_cooling_counts_as_much_as_warming():
    drift = linear_drift()
    assert drift.longest_period(-1.0, 0.005) == pytest.approx(drift.longest_period(1.0, 0.005), rel=1e-9)


def test_error_against_time_carries_its_sign():
    # after 10 min at 1 C/min: +0.2 % warming from -20 C, 0.2/1.021 % down cooling onto -20 C
    drift = linear_drift()
    times, warming = drift.error_against_time(1.0, 600, points=5)
    assert times == pytest.approx([0, 150, 300, 450, 600])
    assert warming == pytest.approx([0, 0.0005, 0.001, 0.0015, 0.002], rel=1e-9)
    _, cooling = drift.error_against_time(-1.0, 600, points=5)
    assert cooling[-1] == pytest.approx(1 / (1 + SLOPE * 10) - 1, rel=1e-9)
    assert np.all(cooling[1:] < 0)


def test_flat_table_holds_any_period():
    drift = recalibration.Drift(TEMPS, 1 + 1e-5 * (TEMPS + 20), np.full(len(TEMPS), 0.78))
    assert math.isinf(drift.longest_period(10.0, 0.005))
    table = recalibration.period_table(drift)
    assert set(table) == {(bound, rate) for bound in recalibration.BOUNDS for rate in recalibration.RATES}


def test_bowed_table_is_held_by_its_worst_moment():
    # a bow peaks mid-range, so a swing across the whole range gathers less than half of it
    drift = recalibration.Drift(TEMPS, 1.01 - 0.01 * ((TEMPS - 32.5) / 52.5) ** 2, np.full(len(TEMPS), 0.78))
    assert drift.worst_at_swing(drift.span()) == pytest.approx(0.0, abs=1e-12)
    assert drift.worst_within(1.0, drift.span() * 60) > 0.009
    assert math.isfinite(drift.longest_period(1.0, 0.005))


def test_unordered_table_is_refused():
    with pytest.raises(ValueError):
        recalibration.Drift(TEMPS[::-1], np.ones(len(TEMPS)), np.ones(len(TEMPS)))


# deck output refused
SEARCH_FIGURES = {"wake_ns": model.BG_WAIT_CYCLES * 125.0, "bit_ns": 2500.3, "tail_ns": 2998.3,
                  "i_idle_ua": 17.08, "i_wake_ua": 18.12, "i_bit_ua": 18.84, "q_release_fc": 272.8}


def test_complete_search_figures_give_the_charge():
    supply = characterise.search_supply(SEARCH_FIGURES)
    assert supply.idle == pytest.approx(17.08e-6)
    assert supply.release == pytest.approx(272.8e-15)
    assert 0 < recalibration.search_charge(supply) < 100e-12


@pytest.mark.parametrize("missing", ["i_idle_ua", "i_bit_ua", "q_release_fc", "wake_ns"])
def test_missing_search_figure_is_refused(missing):
    figures = {key: value for key, value in SEARCH_FIGURES.items() if key != missing}
    with pytest.raises(characterise.ModelInputError):
        characterise.search_supply(figures)


# wake phase one cycle long, bit one cycle short
@pytest.mark.parametrize("name, value", [("i_wake_ua", math.nan), ("wake_ns", (model.BG_WAIT_CYCLES + 1) * 125.0),
                                         ("bit_ns", 2375.0),
                                         ("tail_ns", 100.0), ("i_idle_ua", -17.08)])
def test_wrong_search_figure_is_refused(name, value):
    with pytest.raises(characterise.ModelInputError):
        characterise.search_supply({**SEARCH_FIGURES, name: value})


def test_garbled_search_log_is_refused():
    log = "i_idle_ua = 17.08\ni_wake_ua = 18.1.2\n"
    with pytest.raises(simulate.SimulationError):
        simulate.figures(log)


def test_search_log_with_an_error_line_is_refused():
    log = "Error: no such vector vramp_strobe\ni_idle_ua = 17.08\n"
    with pytest.raises(simulate.SimulationError):
        simulate.verdict("search_charge", log)


def test_search_deck_takes_the_code_and_the_top_level_wires(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    wires = [characterise.top_level_wire(net) for net in characterise.SEARCH_WIRES]
    text = simulate.deck_text(characterise.DECKS / "search_charge.sp", header, [],
                              {"code": 152, "wake_cycles": model.BG_WAIT_CYCLES}, wires)
    params = [line for line in text.splitlines() if line.startswith(".param code=")]
    assert params == [".param code=152"]
    assert f".param wake_cycles={model.BG_WAIT_CYCLES}" in text
    assert "cwvramp_top vramp 0 10f" in text and "cwpg_top pg 0 300f" in text


def test_range_error_is_the_largest_move():
    # the peak at 30 C sits on a table point, where the interpolation keeps it; the hot end is lowest
    ratio = 1.01 - 0.01 * ((TEMPS - 30) / 50) ** 2
    drift = recalibration.Drift(TEMPS, ratio, np.full(len(TEMPS), 0.78))
    assert drift.worst_in_range() == pytest.approx(ratio.max() / ratio[-1] - 1, rel=1e-9)
    assert linear_drift().worst_in_range() == pytest.approx(SLOPE * 105, rel=1e-9)


# datasheet tables from the record's logs
sys.path.insert(0, str(ROOT / "doc"))
import recal_tables  # noqa: E402

RECORD = {"code": 88, "i_static_ua": 17.25, "q_search_pc": 35.0, "busy_us": 22.25, "error_range_pct": 0.63,
          **{f"i_avg_{name}_ua": 17.25 + 35e-6 / period for name, period in recalibration.PERIODS.items()},
          "period_0p5pct_rate0p1_min": 638.0, "period_0p5pct_rate1_min": 63.8, "period_0p5pct_rate10_min": 6.38}


def write_records(folder, record):
    for corner in recal_tables.CORNERS:
        log = folder / corner / "sim" / "spec" / "recalibration" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in record.items()))


def test_tables_from_complete_records(tmp_path):
    write_records(tmp_path, RECORD)
    records = {corner: recal_tables.figures(recal_tables.record_log(tmp_path, corner))
               for corner in recal_tables.CORNERS}
    text = recal_tables.document(records, "a test run")
    assert text.startswith(".. generated by doc/recal_tables.py") and "a test run" in text
    assert "63.8" in text and "17.285 (+35 nA)" in text
    assert text.count("     - any") == 9


def test_tables_refuse_a_missing_period(tmp_path):
    write_records(tmp_path, {key: value for key, value in RECORD.items() if key != "period_0p5pct_rate1_min"})
    records = {corner: recal_tables.figures(recal_tables.record_log(tmp_path, corner))
               for corner in recal_tables.CORNERS}
    with pytest.raises(recal_tables.RecordError):
        recal_tables.document(records, "a test run")


def test_tables_refuse_a_missing_corner(tmp_path):
    with pytest.raises(recal_tables.RecordError):
        recal_tables.record_log(tmp_path, "slow")
