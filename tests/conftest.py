"""Marks each test listed as `misses:TEST` in signoff/pending as a strict expected failure: a listed
miss that fails does not fail CI, and a listed test that passes fails it, saying that its row must go."""
from __future__ import annotations

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses(path: Path = PENDING) -> dict[str, str]:
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("misses:") and not line.startswith("misses:*"):
            key, _, reason = line.partition(" ")
            misses[key[len("misses:"):]] = reason.strip()
    return misses


def _listed(item, misses: dict[str, str]) -> str | None:
    """The row's key that names this test, by its name or its whole node id."""
    name = item.nodeid.split("::")[-1]
    for key in (name, item.nodeid):
        if key in misses:
            return key
    return None


def pytest_collection_modifyitems(config, items):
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
