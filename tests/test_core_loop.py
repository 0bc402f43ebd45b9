import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

from test_bench_measures import BENCHES, CASES, ROOT, assert_refused, run_deck

spec = importlib.util.spec_from_file_location("core_loop", BENCHES / "core_loop.py")
core_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_loop)


def measure(case, tmp_path):
    """Run the core_loop testbench and measurement around stand-in cores."""
    template = (BENCHES / "core_loop.sp").read_text().splitlines(keepends=True)
    return run_deck(template[0] + (CASES / case).read_text() + "".join(template[1:]), tmp_path / "core_loop.sp")


def pole_db(gain, pole, frequency=1.0):
    return 20 * math.log10(abs(gain) / math.hypot(1, frequency / pole))


def test_loop_gain_picks_larger_loop(tmp_path):
    figures, _ = measure("core_loop_poles.sp", tmp_path)
    assert figures["loop_a_dc_db"] == pytest.approx(pole_db(0.5, 1e3), abs=0.01)
    assert figures["loop_b_dc_db"] == pytest.approx(pole_db(0.7, 1e4), abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(pole_db(0.7, 1e4), abs=0.01)


def test_loop_gain_picks_larger_loop_swapped(tmp_path):
    figures, _ = measure("core_loop_poles_swapped.sp", tmp_path)
    assert figures["loop_a_dc_db"] == pytest.approx(pole_db(0.7, 1e4), abs=0.01)
    assert figures["loop_b_dc_db"] == pytest.approx(pole_db(0.5, 1e3), abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(pole_db(0.7, 1e4), abs=0.01)


def test_loop_gain_is_peak_over_frequency(tmp_path):
    figures, _ = measure("core_loop_peak.sp", tmp_path)
    resistance, inductance, capacitance = 15.811388, 1e-3, 1e-6
    omega = 2 * np.pi * np.logspace(0, 9, 100001)
    response = 0.3 / (1 - omega**2 * inductance * capacitance + 1j * omega * resistance * capacitance)
    assert figures["loop_a_dc_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(np.abs(response).max()), abs=0.05)
    assert figures["loop_gain_db"] > pole_db(0.5, 1e3) + 1


def test_inverted_return_refused(tmp_path):
    figures, log = measure("core_loop_inverted.sp", tmp_path)
    assert_refused(figures, log, "loop_gain_db", "loop_a_dc_db", "loop_b_dc_db")


def test_missing_return_refused(tmp_path):
    figures, log = measure("core_loop_open.sp", tmp_path)
    assert_refused(figures, log, "loop_gain_db", "loop_a_dc_db", "loop_b_dc_db")


def test_dead_core_refused(tmp_path):
    figures, log = measure("core_loop_dead.sp", tmp_path)
    assert_refused(figures, log, "loop_gain_db", "loop_a_dc_db", "loop_b_dc_db")


def core_cells():
    text = (ROOT / "spice" / "startup.spice").read_text() + (ROOT / "spice" / "currgen.spice").read_text()
    cells = core_loop.subckts(text)
    cells.update(core_loop.subckts(core_loop.CORE.read_text()))
    return cells


def broken_currgen(loop):
    cells = core_loop.subckts(core_loop.broken(core_cells(), loop))
    return cells[f"currgen_loop_{loop}"]["body"]


@pytest.mark.parametrize("loop, device, gate", [("a", "xpa4", "pa"), ("b", "xpb4", "pb")])
def test_break_follows_currgen(loop, device, gate):
    # the broken copy differs from spice/currgen.spice only at the break
    original = core_cells()["currgen"]["body"]
    body = broken_currgen(loop)
    changed = [line for line in body if line not in original]
    dropped = [line for line in original if line not in body]
    assert len(dropped) == 1 and dropped[0].split()[0] == device
    words = dropped[0].split()
    assert [line.split() for line in changed] == [
        [device] + words[1:2] + ["loop_drive"] + words[3:],
        ["vloop_return", "loop_return", gate, "0"],
        [f"{device}_replica", f"{words[1]}_replica", gate] + words[3:],
        [f"e{device}_replica", f"{words[1]}_replica", "0", words[1], "0", "1"],
    ]


def test_break_reaches_currgen_through_core():
    body = core_loop.subckts(core_loop.broken(core_cells(), "a"))["core_loop_a"]["body"]
    assert [line.split()[-3:] for line in body if line.startswith("xcurrgen")] == [
        ["loop_return", "loop_drive", "currgen_loop_a"]]


def test_break_in_flat_core():
    cells = core_cells()
    flat = cells["currgen"]["body"] + [line for line in cells["startup"]["body"]]
    text = ".subckt core vdd vsu vss pg pc iu\n" + "\n".join(flat) + "\n.ends core\n"
    body = core_loop.subckts(core_loop.broken(core_loop.subckts(text), "b"))["core_loop_b"]["body"]
    assert "xpb4 pbn loop_drive vdd vdd" in " ".join(body)


def test_break_with_source_and_drain_swapped():
    # magic may list a mirror device's source first; the replica must then copy its real drain
    text = (".subckt core vdd vsu vss pg pc iu\n"
            "X1 pbd vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n"
            "X2 vdd pb pbd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16\n"
            "X3 vdd pb pbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16\n"
            "X4 pbn vcp nbd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n"
            ".ends core\n")
    body = core_loop.subckts(core_loop.broken(core_loop.subckts(text), "b"))["core_loop_b"]["body"]
    assert "X3 vdd loop_drive pbn vdd" in body[2]
    assert "X3_replica vdd pb pbn_replica vdd" in " ".join(body)
    assert "eX3_replica pbn_replica 0 pbn 0 1" in body
    assert not any(line.startswith("X2_replica") for line in body)


def test_netlist_without_loop_refused():
    cells = core_cells()
    cells["currgen"]["body"] = [line for line in cells["currgen"]["body"] if not line.startswith("xpb4c")]
    with pytest.raises(core_loop.NetlistError):
        core_loop.broken(cells, "b")


def test_script_without_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(BENCHES / "core_loop.py")], capture_output=True, text=True,
                         cwd=ROOT, env=env)
    assert run.returncode != 0
    assert "Error" in run.stderr
