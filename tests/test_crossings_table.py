import importlib.util

from test_bench_measures import BENCHES

spec = importlib.util.spec_from_file_location("crossings", BENCHES / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def folder(tmp_path, log, code="0"):
    runs = tmp_path / "sim" / "spec" / "bench" / "corner"
    runs.mkdir(parents=True)
    if log is not None:
        (runs / "run.log").write_text(log)
    (tmp_path / "sim.rc").write_text(code + "\n")
    return tmp_path


def test_figures_read(tmp_path):
    found, failure, _ = crossings.run(folder(tmp_path, "vref_v = 0.7775\nnoise = text\n"))
    assert found == {"vref_v": [0.7775]}
    assert failure == ""


def test_every_run_kept(tmp_path):
    for temp, gain in (("temp_-20", "-5.7"), ("temp_85", "-9.3")):
        runs = tmp_path / "sim" / "spec" / "bench" / temp
        runs.mkdir(parents=True)
        (runs / "command.log").write_text(f"loop_gain_db = {gain}\n")
    (tmp_path / "sim.rc").write_text("0\n")
    found, failure, _ = crossings.run(tmp_path)
    assert found == {"loop_gain_db": [-5.7, -9.3]}
    assert failure == ""


def test_ngspice_error_is_failure(tmp_path):
    found, failure, _ = crossings.run(folder(tmp_path, "Error: no such vector vref\nvref_v = 0.7\n"))
    assert failure.startswith("Error")


def test_missed_row_is_failure(tmp_path):
    _, failure, _ = crossings.run(folder(tmp_path, "iramp_ratio = 0.99727\n", code="1"))
    assert failure == "signoff sim exit 1"


def test_missing_log_is_failure(tmp_path):
    _, failure, _ = crossings.run(folder(tmp_path, None))
    assert failure == "no run log"


def test_run_without_figures_is_failure(tmp_path):
    _, failure, _ = crossings.run(folder(tmp_path, "vref_v = \n"))
    assert failure == "no figure"


def test_missing_folder_not_run(tmp_path):
    assert crossings.run(tmp_path / "absent")[1] == "not run"


def test_row_status_read(tmp_path):
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| ramp ratio | at least 0.998 | 0.99727 |  | hot_fast_low | 0.99727 | 0.99727 | missed on the schematic |\n")
    assert crossings.rows(tmp_path / "table.md") == [("ramp ratio", "0.99727", "", "missed on the schematic")]
