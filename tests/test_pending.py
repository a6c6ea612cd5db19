"""The project's reading of signoff/pending: `misses:TEST` rows become expected failures."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import listed_misses


def test_misses_rows_are_read_with_their_reasons(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nota:drc   not built yet: no layout\n"
                       "misses:test_a   UGB 8 % off the prediction at tt\n"
                       "misses:*   a test case that fails\n")
    assert listed_misses(pending) == {"test_a": "UGB 8 % off the prediction at tt"}


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "absent")


def test_every_project_row_has_a_reason():
    """Each row of the project's list: a key, then a reason of three words or more."""
    path = Path(__file__).resolve().parent.parent / "signoff" / "pending"
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        assert ":" in key, line
        assert len(reason.split()) >= 3, line
