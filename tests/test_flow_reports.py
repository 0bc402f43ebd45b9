import re
import shutil
import subprocess
import sys

import pytest

from test_bench_measures import CASES, ROOT

READER = ROOT / "flow" / "read_reports.py"
FLOW_CASES = CASES / "flow"
FLOW_FILES = ("6_report.json", "5_2_route.json", "6_report.log")
FIGURE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)


def logs(tmp_path, replace=None, drop=None):
    for name in FLOW_FILES:
        if name != drop:
            shutil.copy(FLOW_CASES / name, tmp_path / name)
    for name, case in (replace or {}).items():
        shutil.copy(FLOW_CASES / case, tmp_path / name)
    return tmp_path


def read(folder):
    return subprocess.run([sys.executable, READER, folder], capture_output=True, text=True, timeout=60)


def test_good_reports_give_three_figures(tmp_path):
    done = read(logs(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "setup_slack_ns = 71.8442",
        "hold_slack_ns = 0.104647",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("name", FLOW_FILES)
def test_missing_report_fails(tmp_path, name):
    done = read(logs(tmp_path, drop=name))
    assert done.returncode != 0
    assert name in done.stderr
    assert not FIGURE.search(done.stdout + done.stderr)


@pytest.mark.parametrize("name, case", [
    ("6_report.json", "report_truncated.json"),
    ("6_report.json", "report_hold_na.json"),
    ("6_report.json", "report_setup_twice.json"),
    ("5_2_route.json", "route_fraction.json"),
    ("6_report.log", "report_one_corner.log"),
])
def test_garbled_report_fails(tmp_path, name, case):
    done = read(logs(tmp_path, replace={name: case}))
    assert done.returncode != 0
    assert done.stderr.startswith("read_reports: ")
    assert not FIGURE.search(done.stdout + done.stderr)


def test_missing_folder_fails(tmp_path):
    done = read(tmp_path / "absent")
    assert done.returncode != 0
    assert done.stdout == ""
