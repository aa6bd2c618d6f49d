import os

import pytest

from shale_lock import cpu_minutes


def make_run(folder, name, start, end):
    folder.mkdir(parents=True)
    (folder / (name + ".cmd")).write_text("ngspice -b run.sp\n")
    (folder / name).write_text("done\n")
    os.utime(folder / (name + ".cmd"), (start, start))
    os.utime(folder / name, (end, end))


def test_minutes_of_each_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "pll_lock" / "tt", "run.log", 1000, 4600)
    make_run(spec / "pll_lock" / "slow", "run.log", 1000, 3400)
    make_run(spec / "model" / "tt", "command.log", 1000, 1600)
    runs = cpu_minutes.bench_runs(spec)
    assert sorted(runs["pll_lock"]) == [2400, 3600]
    text, total = cpu_minutes.table(runs)
    assert "| pll_lock | 2 | 40.0 to 60.0 | 100.0 |" in text
    assert "| model | 1 | 10.0 | 10.0 |" in text
    assert total == pytest.approx(110.0)


def test_log_older_than_its_command_raises(tmp_path):
    make_run(tmp_path / "spec" / "pll_lock" / "tt", "run.log", 2000, 1000)
    with pytest.raises(ValueError, match="ends before"):
        cpu_minutes.bench_runs(tmp_path / "spec")


def test_run_without_log_raises(tmp_path):
    (tmp_path / "spec" / "pll_lock" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no log"):
        cpu_minutes.bench_runs(tmp_path / "spec")


def test_empty_spec_raises(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no bench runs"):
        cpu_minutes.bench_runs(tmp_path / "spec")


def test_fault_reruns(tmp_path):
    make_run(tmp_path / "faults" / "dac_unit_half", "run.log", 1000, 1300)
    assert cpu_minutes.fault_runs(tmp_path / "faults") == {"fault dac_unit_half": [300]}
    assert cpu_minutes.fault_runs(tmp_path / "none") == {}
