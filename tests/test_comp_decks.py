import importlib.util
import re
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OFFSETS_DECK = ROOT / "model" / "decks" / "comp_offsets.sp"

spec = importlib.util.spec_from_file_location("simulate", ROOT / "model" / "simulate.py")
simulate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulate)

INSTANCES = int(re.search(r"^let instances = (\d+)$", OFFSETS_DECK.read_text(), re.M).group(1))
STEPS = int(re.search(r"^let steps = (\d+)$", OFFSETS_DECK.read_text(), re.M).group(1))
SPAN_MV = float(re.search(r"^let span = (\d+)m$", OFFSETS_DECK.read_text(), re.M).group(1))
RESOLUTION_MV = 2 * SPAN_MV / 2**STEPS


def offsets(found):
    return [found[f"offset_mv_{index}"] for index in range(1, INSTANCES + 1)]


def run_standin(tmp_path, threshold):
    """Run the offsets deck on stand-in comparators that trip at inp - inn = threshold, as the runner would."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = tmp_path / "comp_offsets.sp"
    deck.write_text(simulate.deck_text(OFFSETS_DECK, header, [CASES / "comp_offsets_standin.spice"],
                                       {"threshold": threshold}))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return simulate.verdict("comp_offsets", done.stdout + done.stderr, done.returncode)


# saved logs

def test_offsets_log():
    found = simulate.verdict("comp_offsets", (CASES / "comp_offsets_tt.log").read_text())
    values = offsets(found)
    assert found["offset_mean_mv"] == pytest.approx(statistics.mean(values), abs=1e-4)
    assert found["offset_sigma_mv"] == pytest.approx(statistics.stdev(values), abs=1e-4)


def test_offsets_log_without_flip():
    with pytest.raises(simulate.SimulationError, match="did not flip"):
        simulate.verdict("comp_offsets", (CASES / "comp_offsets_no_flip.log").read_text())


def test_noise_log():
    found = simulate.verdict("comp_noise", (CASES / "comp_noise_tt.log").read_text(),
                             expect=["noise_uv", "preamp_gain", "noise_bandwidth_mhz", "load_share_pct"])
    assert found["noise_uv"] > 0
    assert found["load_share_pct"] > 0


# bisection on stand-in comparators

@pytest.mark.parametrize("threshold_mv", [1.3, -0.7])
def test_bisection(tmp_path, threshold_mv):
    found = run_standin(tmp_path, f"{threshold_mv}m")
    for value in offsets(found):
        assert value == pytest.approx(threshold_mv, abs=RESOLUTION_MV / 2 + 1e-4)


def test_bisection_without_flip(tmp_path):
    with pytest.raises(simulate.SimulationError, match="did not flip"):
        run_standin(tmp_path, f"{-1.5 * SPAN_MV}m")


# runner

def test_corner_overrides_deck_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    text = simulate.deck_text(OFFSETS_DECK, header, [])
    assert ".param vdd=1.8" not in text


def test_partly_overridden_param_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8 load=1p\n.end\n")
    with pytest.raises(simulate.SimulationError, match="split"):
        simulate.deck_text(deck, header, [])
