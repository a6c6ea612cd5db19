"""The table of blocks: every command reaches a block through it, and a block not built yet answers
each command with exit 2 and the signoff/pending row that lists it."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from dunrake.blocks import BLOCK_NAMES, block

ROOT = Path(__file__).resolve().parent.parent


def _pending_keys() -> set[str]:
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


@pytest.mark.parametrize("step", sorted(block("pump").pending))
def test_a_step_not_built_yet_exits_2_naming_its_pending_row(tmp_path, step):
    run = subprocess.run([sys.executable, "-m", "dunrake", step, "pump", "--cfg", str(ROOT / "cfg/wrist.toml")],
                         cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 2, run.stderr
    row = block("pump").pending[step]
    assert f"dunrake {step} pump: not built yet (listed in signoff/pending as {row})" in run.stderr
    assert row in _pending_keys()
    assert not (tmp_path / "build").exists() and not (tmp_path / "designs").exists()


def test_every_block_names_its_files_and_each_missing_step_a_row():
    for name in BLOCK_NAMES:
        blk = block(name)
        assert blk.name == name
        assert (ROOT / blk.limits).is_file()
        for step in ("size", "layout", "bench"):
            assert getattr(blk, step) is not None or step in blk.pending, (name, step)
        for step in blk.pending:        # a built step's pending row must go
            assert getattr(blk, step) is None, (name, step)
        if blk.size is not None:
            assert (ROOT / blk.config).is_file()
            assert blk.views and all(committed.startswith(("views/", "benches/")) or "/" not in committed
                                     for _, committed in blk.views)


def test_an_unknown_block_is_refused():
    with pytest.raises(KeyError, match="block 'cmcv': one of ota, pump"):
        block("cmcv")
