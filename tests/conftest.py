"""Marks each test listed as `misses:TEST` in signoff/pending as a strict expected failure: a listed
miss that fails does not fail CI, and a listed test that passes fails it, saying that its row must go.
Groups and orders the tests for pytest-xdist's workers, and sizes wrist's OTA once a session for the
tests that read a sized project."""
from __future__ import annotations

import fcntl
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def listed_misses(path: Path = PENDING) -> dict[str, str]:
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("misses:") and not line.startswith("misses:*"):
            key, _, reason = line.partition(" ")
            misses[key[len("misses:"):]] = reason.strip()
    return misses


def _listed(item, misses: dict[str, str]) -> str | None:
    """The row's key that names this test, by its name, its whole node id, or the key of its
    pending_row marker (a row of the locked open-items list, named there before the test was)."""
    name = item.nodeid.split("::")[-1]
    marked = [mark.args[0] for mark in item.iter_markers("pending_row") if mark.args]
    for key in (name, item.nodeid, *marked):
        if key in misses:
            return key
    return None


def pytest_collection_modifyitems(config, items):
    _schedule(items)
    misses = listed_misses()
    for item in items:
        key = _listed(item, misses)
        if key:
            item.add_marker(pytest.mark.xfail(reason=f"listed in signoff/pending: {misses[key]}", strict=True))
            item.user_properties.append(("misses", key))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    key = dict(item.user_properties).get("misses")
    # a strict xfail that passed is reported failed with the bare reason; say which row must go
    if key and report.when == "call" and report.failed and call.excinfo is None:
        report.longrepr = (f"{item.nodeid} passes, yet signoff/pending lists it as misses:{key}: "
                           f"its row must go")


# ---- the tests on pytest-xdist workers (make test: -n N --dist loadgroup --no-loadscope-reorder)

# The longest tests and fixtures of `pytest --durations=30` (run by make test), started first so that
# none is left to run alone at the end; the rest keep the order they were collected in.
FIRST = (
    "test_faults.py::test_input_pair_quarter_width",
    "test_size_ota.py::test_size_extracted_takes_the_wiring",
    "test_size_ota.py::test_ugb_prediction_against_hand_calculation",
    "test_size_ota.py::test_a_second_size_with_the_same_inputs",
    "test_bench.py::test_bench_dcv_at_tt_on_the_schematic",
    "test_faults.py::test_cascode_gate_short",
    "test_size_ota.py::test_generators_write_only_under_build",
    "test_faults.py::test_pump_",
    "test_layout_writers.py::test_wrist_design_matches",
    "test_study_dcv.py::test_study_",
    "test_size_ota.py::test_phase_margin_target",
)


def _module_fixtures(item) -> set[str]:
    """The module-scoped fixtures a test asks for, itself or through another fixture."""
    defs = getattr(getattr(item, "_fixtureinfo", None), "name2fixturedefs", {})
    return {name for name, found in defs.items() if found and found[-1].scope == "module"}


def _group_by_module_fixture(items) -> None:
    """Tests of a module that share a module-scoped fixture, directly or through another test, go to
    one xdist_group, so that each such fixture (a sizing search, a table build, a drawn layout) runs
    on one worker; a test without one is free to run on any."""
    parent: dict[tuple[str, str], tuple[str, str]] = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for item in items:
        keys = [(item.module.__name__, name) for name in sorted(_module_fixtures(item))]
        for key in keys[1:]:
            parent[root(key)] = root(keys[0])
    for item in items:
        names = sorted(_module_fixtures(item))
        if names:
            module, name = root((item.module.__name__, names[0]))
            item.add_marker(pytest.mark.xdist_group(f"{module}.{name}"))   # no "]": xdist reads it as a parameter


def _first(item) -> int:
    for rank, name in enumerate(FIRST):
        if name in item.nodeid:
            return rank
    return len(FIRST)


def _group(item) -> str:
    return next((mark.args[0] for mark in item.iter_markers("xdist_group")), item.nodeid)


def _schedule(items) -> None:
    """Groups by module fixture, then the FIRST tests and their groups ahead of the rest; a group
    takes the rank of its best-placed test."""
    _group_by_module_fixture(items)
    rank: dict[str, int] = {}
    for item in items:
        rank[_group(item)] = min(rank.get(_group(item), len(FIRST)), _first(item))
    order = {id(item): n for n, item in enumerate(items)}
    items.sort(key=lambda item: (rank[_group(item)], order[id(item)]))


# ---- wrist's OTA sized once a session

@pytest.fixture(scope="session")
def sized_wrist_ota(tmp_path_factory) -> Path:
    """build/wrist/ as `dunrake size ota --cfg cfg/wrist.toml` writes it (a search of about 45 s), run
    once a session in a copy of cfg/ and signoff/ with the project's build/lut linked. The first
    xdist worker to ask runs it, holding a lock in the session's shared folder, and moves the result
    into place whole; the other workers wait on the lock and read it. A test copies it to its own
    project's build/wrist/ and never writes here: the sizing's key (the command, cfg/wrist.toml,
    build/lut's tables, the dunrake sources) is the same in the copy, so `dunrake size ota` there
    finds it up to date. A failed sizing fails every test that asks."""
    base = tmp_path_factory.getbasetemp()
    shared = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    done = shared / "sized_wrist_ota"
    with open(shared / "sized_wrist_ota.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_dir():
            project = Path(tempfile.mkdtemp(prefix="sized_wrist_ota.", dir=shared))
            for name in ("cfg", "signoff"):
                shutil.copytree(ROOT / name, project / name)
            (project / "build").mkdir()
            os.symlink(ROOT / "build" / "lut", project / "build" / "lut")
            run = subprocess.run([sys.executable, "-m", "dunrake", "size", "ota", "--cfg", "cfg/wrist.toml"],
                                 cwd=project, capture_output=True, text=True)
            assert run.returncode == 0, run.stderr
            os.rename(project / "build" / "wrist", done)
    return done
