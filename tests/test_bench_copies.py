import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MIM = re.compile(r"^x\w+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 (w=\S+ l=\S+ m=\S+ mult=\S+)", re.M)


def mim_sizes(path):
    return MIM.findall((ROOT / path).read_text())


def test_ramp_capacitor_copies_match():
    # the top and ramp benches measure C on their own copy of the ramp capacitor
    ramp = mim_sizes("spice/ramp.spice")
    assert len(ramp) == 1
    assert mim_sizes("benches/top.sp") == ramp
    assert mim_sizes("benches/ramp.sp") == ramp
    assert mim_sizes("benches/ramp_cell.sp") == ramp


def test_size_pattern_tells_capacitors_apart():
    assert mim_sizes("spice/vgen.spice") != mim_sizes("spice/ramp.spice")
    assert mim_sizes("spice/core.spice") == []


def pg_wire(path):
    return re.findall(r"^cwpg pg \S+ (\S+)", (ROOT / path).read_text(), re.M)


def test_pg_wire_estimate_copies_match():
    # the drawn core carries no estimate of its own, so the level above and the benches that place the dac hold it
    level = pg_wire("spice/thorncal.spice")
    assert len(level) == 1
    assert pg_wire("spice/currgen.spice") == []
    for bench in ("benches/startup.sp", "benches/trim.sp", "benches/ramp.sp", "benches/trim_dac_cell.sp"):
        assert pg_wire(bench) == level
