"""Jobs on a concurrent.futures executor: a process pool sized to the cores, or --workers N."""
from __future__ import annotations

import multiprocessing
import os
import resource
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

from rich.console import Console
from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn


@dataclass(frozen=True)
class Done:
    value: object | None
    error: str | None       # one line; None when the job succeeded
    cpu_s: float            # worker and child processes, user plus system
    wall_s: float


def cores() -> int:
    """The cores this process may run on (taskset counts), not the machine's."""
    return len(os.sched_getaffinity(0))


def _cpu() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _timed(func, item) -> Done:
    cpu, wall = _cpu(), time.perf_counter()
    try:
        value, error = func(item), None
    except Exception as exc:    # the job fails; the others go on
        value = None
        error = " ".join(traceback.format_exception_only(exc)[-1].split())
    return Done(value, error, _cpu() - cpu, time.perf_counter() - wall)


def run_jobs(func, items: list, *, workers: int | None = None, label: str = "jobs",
             progress: bool = True) -> list[Done]:
    """func(item) for every item on a process pool; results in the order of items, with a progress
    bar of finished jobs.

    func is a module-level function (the pool pickles it by name). Each result holds its value or
    its failure and the CPU time the job took (the worker's own and its child processes', ngspice
    included), so that a command can print the sum."""
    if workers is not None and workers < 1:
        raise ValueError(f"workers = {workers}: at least 1")
    workers = min(workers or cores(), max(len(items), 1))
    results: list[Done | None] = [None] * len(items)
    if not items:
        return []
    # fork, as `python3 -m dunrake` has no __main__ guard for spawn or forkserver to re-import; all
    # jobs are submitted, so the workers forked, before the progress bar starts its thread
    context = multiprocessing.get_context("fork")
    bar = Progress(TextColumn(label), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                   console=Console(stderr=True), disable=not progress, transient=False)
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as executor:
        futures = {executor.submit(_timed, func, item): index for index, item in enumerate(items)}
        with bar:
            task = bar.add_task(label, total=len(items))
            for future in as_completed(futures):
                index = futures[future]
                try:
                    results[index] = future.result()
                except Exception as exc:    # a worker that died takes its job with it
                    results[index] = Done(None, f"worker failed: {type(exc).__name__}: {exc}", 0.0, 0.0)
                bar.advance(task)
    return results
