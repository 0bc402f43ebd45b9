import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("parallel", ROOT / "layout" / "parallel.py")
parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parallel)

EXTRACTED = """* core
.subckt core vdd vss a b
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=2
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.2 ps=2 w=1 l=2
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=4
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=1 l=1
X4 a b vss sky130_fd_pr__res_high_po w=1 l=31
Cw0 a b 1e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_their_junctions():
    merged = devices(parallel.merged(EXTRACTED))
    first = merged[0]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    sizes = dict(word.split("=") for word in first[6:])
    # X1 lies the other way round: its drain area 0.6 belongs to b
    assert float(sizes["ad"]) == pytest.approx((0.2 + 0.2) / 2)
    assert float(sizes["as"]) == pytest.approx((0.4 + 0.6) / 2)
    assert float(sizes["pd"]) == pytest.approx(2)
    assert float(sizes["ps"]) == pytest.approx(5)
    assert sizes["m"] == sizes["mult"] == "2"


def test_other_length_stays_apart():
    merged = devices(parallel.merged(EXTRACTED))
    assert [line[0] for line in merged] == ["X0", "X2", "X4"]
    assert "m=1" in merged[1]


def test_shorted_dummy_dropped_and_the_rest_kept():
    text = parallel.merged(EXTRACTED)
    assert "X3 " not in text
    assert "X4 a b vss sky130_fd_pr__res_high_po w=1 l=31" in text
    assert "Cw0 a b 1e-15" in text
    assert text.count(".subckt") == text.count(".ends") == 1


def test_netlist_without_subcircuit_refused(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=2\n")
    with pytest.raises(SystemExit):
        parallel.main(str(source), str(tmp_path / "out.spice"))
