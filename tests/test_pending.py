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


pytest_plugins = ["pytester"]

LISTED_TESTS = '''
import pytest

def test_listed_and_failing():
    assert 1 == 2

@pytest.mark.pending_row("inner-row")
def test_listed_by_its_marker_and_failing():
    assert 1 == 2

@pytest.mark.pending_row("other-row")
def test_marked_with_a_key_not_listed():
    assert 1 == 2

def test_listed_and_passing():
    assert 1 == 1

def test_not_listed():
    assert 1 == 1
'''


def run_listed(pytester) -> "pytest.RunResult":
    """An inner pytest run of three tests under the project's conftest, two of them listed."""
    conftest = Path(__file__).resolve().parent / "conftest.py"
    (pytester.path / "tests").mkdir()
    (pytester.path / "tests" / "conftest.py").write_text(conftest.read_text())
    (pytester.path / "tests" / "test_inner.py").write_text(LISTED_TESTS)
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_text(
        "misses:test_listed_and_failing   a case that fails as listed\n"
        "misses:test_listed_and_passing   a case that passes though listed\n"
        "misses:inner-row   a case the locked list named before its test\n")
    return pytester.runpytest_subprocess("-p", "no:cacheprovider", "tests")


def test_a_listed_miss_is_an_expected_failure_and_a_listed_pass_fails(pytester):
    """By its name or by its pending_row marker's key; a marker whose key is not listed marks nothing."""
    result = run_listed(pytester)
    result.assert_outcomes(passed=1, xfailed=2, failed=2)
    result.stdout.fnmatch_lines(["*FAILED tests/test_inner.py::test_marked_with_a_key_not_listed*"])
    result.stdout.fnmatch_lines(["*tests/test_inner.py::test_listed_and_passing passes, yet signoff/pending "
                                 "lists it as misses:test_listed_and_passing: its row must go*"])
    assert result.ret == 1
