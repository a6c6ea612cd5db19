"""The CPU records of `make test`'s jobs: a job's record counts the CPU of the processes under it,
a missing or garbled record fails the sum (never skipped), and two records sum the same in either
order."""
from __future__ import annotations

import json
import sys

import pytest

from dunrake import budget

# a child that burns at least 0.3 s of its own CPU, counted by its own getrusage
BURN = ("import resource\n"
        "u = lambda: sum(resource.getrusage(resource.RUSAGE_SELF)[:2])\n"
        "while u() < 0.3: pass\n")


def _record(job: str, cpu_s: float, start: float, end: float) -> budget.Record:
    return budget.Record(job, cpu_s, end - start, start, end, 0)


def test_a_job_records_the_cpu_of_a_grandchild_and_its_status(tmp_path):
    # the burning python runs under a shell, so its CPU reaches the wrapper through the shell's wait
    command = ["sh", "-c", f"{sys.executable} -c '{BURN}'; exit 3"]
    record = budget.run_job("burn", command, tmp_path)
    assert record.status == 3 and record.cpu_s >= 0.3
    assert budget.read_record(tmp_path, "burn") == record


def test_two_records_sum_the_same_in_either_order(tmp_path):
    lut = _record("lut", 600.0, 1000.0, 1060.0)
    chip = _record("chip-wrist", 900.0, 1060.0, 1600.0)
    for records in ([lut, chip], [chip, lut]):
        for r in records:
            budget.write_record(r, tmp_path)
        t = budget.total([budget.read_record(tmp_path, r.job) for r in records])
        assert t.cpu_s == 1500.0 and t.wall_s == 600.0
        line = budget.summary("make test", t)
        assert line.startswith("make test: cpu = 25.0 CPU-minutes summed over 2 jobs (")
        assert line.endswith("), wall = 10 min 0 s; budget 200 CPU-minutes")


def test_a_missing_record_fails_the_sum(tmp_path, monkeypatch, capsys):
    budget.write_record(_record("lut", 60.0, 0.0, 60.0), tmp_path)
    with pytest.raises(budget.BudgetError, match=r"pytest\.json: no record of job pytest"):
        budget.read_record(tmp_path, "pytest")
    monkeypatch.setattr(budget, "FOLDER", tmp_path)
    assert budget.main(["sum", "lut", "pytest"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "pytest.json: no record of job pytest" in err


@pytest.mark.parametrize("text, says", [
    ("{not json", "garbled record"),
    ("[1, 2]", "garbled record: not a table"),
    (json.dumps({"job": "lut", "cpu_s": 1.0}), "garbled record: wall_s, start, end, status missing"),
    (json.dumps({"job": "lut", "cpu_s": "60", "wall_s": 1, "start": 0, "end": 1, "status": 0}),
     "cpu_s = '60': not a number"),
    (json.dumps({"job": "lut", "cpu_s": -1.0, "wall_s": 1, "start": 0, "end": 1, "status": 0}),
     "cpu_s = -1.0: not a number of at least 0"),
    (json.dumps({"job": "lut", "cpu_s": 1.0, "wall_s": 1, "start": 0, "end": 1, "status": "0"}),
     "status = '0': not an exit status"),
    (json.dumps({"job": "pytest", "cpu_s": 1.0, "wall_s": 1, "start": 0, "end": 1, "status": 0}),
     "job = 'pytest', where the file names job 'lut'"),
])
def test_a_garbled_record_fails_naming_file_and_key(tmp_path, text, says):
    (tmp_path / "lut.json").write_text(text)
    with pytest.raises(budget.BudgetError, match="lut.json: ") as info:
        budget.read_record(tmp_path, "lut")
    assert says in str(info.value)


def test_no_job_and_no_command_are_refused(tmp_path):
    with pytest.raises(budget.BudgetError, match="no job to sum"):
        budget.total([])
    with pytest.raises(budget.BudgetError, match="job lut: no command to run"):
        budget.run_job("lut", [], tmp_path)
    assert not (tmp_path / "lut.json").exists()
