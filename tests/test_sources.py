"""The key in every generated header holds the hash of the dunrake sources, so a
changed source (a planted patch included) changes every output and nothing stale survives."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _sha_of(copy: Path) -> str:
    code = "from dunrake.sources import sources_sha; print(sources_sha())"
    run = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                         env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_sources_hash_follows_a_change_of_code(tmp_path):
    shutil.copytree(ROOT / "dunrake", tmp_path / "dunrake",
                    ignore=shutil.ignore_patterns("__pycache__"))
    before = _sha_of(tmp_path)
    assert before == _sha_of(tmp_path)          # deterministic
    target = tmp_path / "dunrake" / "size" / "ota.py"
    target.write_text(target.read_text() + "\n# one more line\n")
    assert _sha_of(tmp_path) != before


def test_sources_hash_follows_a_template(tmp_path):
    shutil.copytree(ROOT / "dunrake", tmp_path / "dunrake",
                    ignore=shutil.ignore_patterns("__pycache__"))
    before = _sha_of(tmp_path)
    bench = tmp_path / "dunrake" / "templates" / "benches" / "ota_ac.sp.j2"
    bench.write_text(bench.read_text() + "\n")
    assert _sha_of(tmp_path) != before
