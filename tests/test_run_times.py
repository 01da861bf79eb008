"""Run time table tests"""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import run_times  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "run_times")


def run(tmp_path, capsys, damage=None):
    """Copy the small run, damage it, and return the exit status and the table."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    if damage:
        damage(root / "run")
    status = run_times.main(["signoff/small.toml", str(root / "run"), "--root", str(root), "--cores", "2"])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# Known answer

def test_runs_shared_by_two_rows_count_once(tmp_path, capsys):
    status, table, progress = run(tmp_path, capsys)
    assert status == 0
    assert "| dc_triangle | dc | ss_cold vin_code=16.3 | 20.5 |" in table
    assert "| dc | 2 | 32 | 20.5 |" in table
    assert "| all | 3 | 38 | 20.5 |" in table
    assert "| faults | 1.3 |" in table
    # 37.75 s over two cores is 0.3 min.
    assert "take 0.6 min of simulation; on 2 cores that is at least 0.3 min" in table
    assert "run_times: pd ff_hot: 5.2 s" in progress


def test_case_folder_follows_signoff():
    assert run_times.case_folder("tt vin_code=112.3") == "tt_vin_code_112.3"
    assert run_times.case_folder("ff_hot") == "ff_hot"


# Missing or garbled input

def test_missing_log_fails(tmp_path, capsys):
    status, table, progress = run(tmp_path, capsys,
                                  lambda folder: os.remove(folder / "spec/pd/ff_hot/run.log"))
    assert status == 1 and table == ""
    assert "cannot read the run's log" in progress


def test_log_without_a_time_fails(tmp_path, capsys):
    def cut(folder):
        path = folder / "spec/dc/tt_vin_code_16.3/run.log"
        path.write_text(path.read_text().split("Total elapsed")[0])
    status, _, progress = run(tmp_path, capsys, cut)
    assert status == 1
    assert "no 'Total elapsed time' line" in progress


def test_garbled_report_fails(tmp_path, capsys):
    def garble(folder):
        path = folder / "report.json"
        path.write_text(path.read_text()[:60])
    status, _, progress = run(tmp_path, capsys, garble)
    assert status == 1
    assert "not a JSON report" in progress


def test_check_without_seconds_fails(tmp_path, capsys):
    def strip(folder):
        path = folder / "report.json"
        path.write_text(path.read_text().replace('"seconds": 80.0, ', ""))
    status, _, progress = run(tmp_path, capsys, strip)
    assert status == 1
    assert "check faults has no time" in progress


def test_unknown_row_fails(tmp_path, capsys):
    def add(folder):
        with open(folder / "spec/values.csv", "a") as handle:
            handle.write("wake_tt,tt,215,ns,schematic\n")
    status, _, progress = run(tmp_path, capsys, add)
    assert status == 1
    assert "row wake_tt" in progress


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_record_fails(tmp_path, capsys, name):
    status, _, progress = run(tmp_path, capsys, lambda folder: os.remove(folder / name))
    assert status == 1
    assert "cannot read" in progress


# Statistic rows

def test_statistic_row_sums_its_samples(tmp_path, capsys):
    def add_samples(run_folder):
        with open(run_folder / "spec" / "values.csv", "a") as handle:
            handle.write('pd_current,"ff_hot, 3sigma of 2 samples",1.5,uA,schematic\n')
        for k, seconds in ((1, 10.0), (2, 30.0)):
            case = run_folder / "spec" / "pd" / f"ff_hot_sample_{k}"
            case.mkdir(parents=True)
            (case / "run.log").write_text(f"Total elapsed time (seconds) = {seconds:.3f} \n")
    status, table, progress = run(tmp_path, capsys, add_samples)
    assert status == 0, progress
    assert "| pd_current | pd | ff_hot, 3sigma of 2 samples | 40.0 |" in table


def test_statistic_row_missing_sample_fails(tmp_path, capsys):
    def add_one_sample(run_folder):
        with open(run_folder / "spec" / "values.csv", "a") as handle:
            handle.write('pd_current,"ff_hot, 3sigma of 2 samples",1.5,uA,schematic\n')
        case = run_folder / "spec" / "pd" / "ff_hot_sample_1"
        case.mkdir(parents=True)
        (case / "run.log").write_text("Total elapsed time (seconds) = 10.000 \n")
    status, table, progress = run(tmp_path, capsys, add_one_sample)
    assert status != 0
    assert "ff_hot_sample_2" in progress


# Command benches

def test_command_wall_time_is_read(tmp_path):
    (tmp_path / "command.log").write_text("model: block runs\nwall_s = 12.5\nsndr_db = 45\nwall_s = 131.0\n")
    assert run_times.wall_time(str(tmp_path)) == 131.0


def test_command_without_wall_time_fails(tmp_path):
    (tmp_path / "command.log").write_text("model: block runs\nsndr_db = 45\n")
    with pytest.raises(run_times.RunTimeError, match="wall_s"):
        run_times.wall_time(str(tmp_path))
