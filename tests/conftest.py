"""Marks each test listed as `misses:TEST` in signoff/pending as an expected failure, so a listed
miss does not fail CI and a listed test that passes is reported (XPASS) for its row to go."""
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


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        name = item.nodeid.split("::")[-1]
        reason = misses.get(name) or misses.get(item.nodeid)
        if reason:
            item.add_marker(pytest.mark.xfail(reason=f"listed in signoff/pending: {reason}", strict=False))
