"""The table of blocks: every command reaches a block through it, and a block not built yet answers
each command with exit 2 and the signoff/pending row that lists it."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from dunrake.blocks import BLOCK_NAMES, block, run_step

ROOT = Path(__file__).resolve().parent.parent


def _pending_keys() -> set[str]:
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def test_a_step_not_built_yet_exits_2_naming_its_pending_row(capsys):
    """Every step of both blocks is built now, so a pump whose layout step is taken away stands in:
    the table answers exit 2 with the row that would list it, and runs nothing."""
    blk = dataclasses.replace(block("pump"), layout=None, pending={"layout": "cli:run"})
    assert run_step(blk, "layout", request=None) == 2
    assert "dunrake layout pump: not built yet (listed in signoff/pending as cli:run)" in capsys.readouterr().err
    assert "cli:run" in _pending_keys()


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
