"""CPU time of the jobs of `make test`, against the architecture's budget of 200 CPU-minutes.

Each job runs under `python3 -m dunrake.budget run NAME -- COMMAND...`, which waits for the command
and writes build/cpu/NAME.json whole: the user plus system time of the command and every process
under it that was waited for (getrusage of the children), its wall time and its exit status. The
last step, `python3 -m dunrake.budget sum NAME...`, reads every named record and prints one line;
a record missing or garbled fails the sum, which never skips one.
"""
from __future__ import annotations

import json
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .design import write_whole

FOLDER = Path("build/cpu")
BUDGET_CPU_MIN = 200.0
KEYS = ("job", "cpu_s", "wall_s", "start", "end", "status")


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    job: str
    cpu_s: float        # user + sys of the command and all it waited for
    wall_s: float
    start: float        # seconds since the epoch
    end: float
    status: int         # the command's exit status


@dataclass(frozen=True)
class Total:
    records: tuple[Record, ...]
    cpu_s: float
    wall_s: float       # the first job's start to the last job's end


def record_path(folder: Path, job: str) -> Path:
    return Path(folder) / f"{job}.json"


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_job(job: str, command: list[str], folder: Path = FOLDER) -> Record:
    """Run the command, wait for it, write its record whole and return it."""
    if not command:
        raise BudgetError(f"job {job}: no command to run")
    cpu0, start, wall0 = children_cpu(), time.time(), time.perf_counter()
    try:
        status = subprocess.run(command).returncode
    except OSError as exc:
        raise BudgetError(f"job {job}: {command[0]} did not start: {exc}") from None
    record = Record(job, children_cpu() - cpu0, time.perf_counter() - wall0, start, time.time(), status)
    write_record(record, folder)
    return record


def write_record(record: Record, folder: Path = FOLDER) -> Path:
    path = record_path(folder, record.job)
    write_whole(path, json.dumps({key: getattr(record, key) for key in KEYS}, indent=1) + "\n")
    return path


def read_record(folder: Path, job: str) -> Record:
    path = record_path(folder, job)
    if not path.is_file():
        raise BudgetError(f"{path}: no record of job {job} (did it run under `python3 -m dunrake.budget run`?)")
    try:
        data = json.loads(path.read_text())
    except ValueError as exc:
        raise BudgetError(f"{path}: garbled record: {exc}") from None
    if not isinstance(data, dict):
        raise BudgetError(f"{path}: garbled record: not a table")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise BudgetError(f"{path}: garbled record: {', '.join(missing)} missing")
    if data["job"] != job:
        raise BudgetError(f"{path}: job = {data['job']!r}, where the file names job {job!r}")
    for key in ("cpu_s", "wall_s", "start", "end"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or value < 0:
            raise BudgetError(f"{path}: {key} = {value!r}: not a number of at least 0")
    if isinstance(data["status"], bool) or not isinstance(data["status"], int):
        raise BudgetError(f"{path}: status = {data['status']!r}: not an exit status")
    return Record(job, float(data["cpu_s"]), float(data["wall_s"]), float(data["start"]), float(data["end"]),
                  data["status"])


def total(records: list[Record]) -> Total:
    if not records:
        raise BudgetError("no job to sum")
    return Total(tuple(records), sum(r.cpu_s for r in records),
                 max(r.end for r in records) - min(r.start for r in records))


def summary(name: str, t: Total) -> str:
    jobs = ", ".join(f"{r.job} {r.cpu_s / 60:.1f}" for r in t.records)
    minutes, seconds = divmod(round(t.wall_s), 60)
    return (f"{name}: cpu = {t.cpu_s / 60:.1f} CPU-minutes summed over {len(t.records)} jobs ({jobs}), "
            f"wall = {minutes} min {seconds} s; budget {BUDGET_CPU_MIN:.0f} CPU-minutes")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m dunrake.budget run JOB -- COMMAND...\n"
             "       python3 -m dunrake.budget sum [--name NAME] JOB...")
    if len(argv) >= 3 and argv[0] == "run" and argv[2] == "--":
        try:
            return run_job(argv[1], argv[3:]).status
        except BudgetError as exc:
            print(f"dunrake budget: {exc}", file=sys.stderr)
            return 2
    if len(argv) >= 2 and argv[0] == "sum":
        name, jobs = "make test", argv[1:]
        if jobs[0] == "--name" and len(jobs) >= 2:
            name, jobs = jobs[1], jobs[2:]
        try:
            print(summary(name, total([read_record(FOLDER, job) for job in jobs])))
        except BudgetError as exc:
            print(f"dunrake budget: {exc}", file=sys.stderr)
            return 1
        return 0
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    raise SystemExit(main())
