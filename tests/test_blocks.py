"""The table of blocks: every command reaches a block through it, and a block not built yet answers
each command with exit 2 and the signoff/pending row that lists it."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from dunrake.blocks import BLOCK_NAMES, block
from dunrake.step import run_step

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


def test_a_row_without_a_model_or_a_sheet_says_not_built_yet(tmp_path, monkeypatch, capsys):
    """A pump whose row has no model and no sheet stands in for a new block: `dunrake views` writes
    the symbol and stops at the model, `--datasheet` stops before it signs anything off."""
    import shutil
    from dunrake.config import load_chip
    from dunrake.flow import views_command
    from dunrake.step import Request
    from dunrake.views.sheets import datasheet_command
    cfg = ROOT / "cfg" / "wrist.toml"
    out = tmp_path / "build" / "wrist" / "pump"
    out.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "pump_design.json", out / "design.json")
    (out / "pump.lef").write_text("")       # drawn already: the layout step is not run
    monkeypatch.chdir(tmp_path)
    blk = dataclasses.replace(block("pump"), model=None, sheet=None)
    request = Request(cfg=cfg, chip=load_chip(cfg))
    assert views_command(blk, request) == 2
    assert "dunrake views pump: not built yet (listed in signoff/pending as cli:model)" in capsys.readouterr().err
    assert (out / "pump.sym").is_file() and not (out / "model").exists()
    assert datasheet_command(blk, request) == 2
    assert ("dunrake views pump --datasheet: not built yet (listed in signoff/pending as cli:sheet)"
            in capsys.readouterr().err)
    assert not (tmp_path / "build" / "signoff").exists()


def test_characterise_on_a_row_without_one_exits_2_naming_the_rows_that_have_it(capsys):
    from dunrake.cli import main
    assert block("pump").characterise is None and block("ota").characterise is not None
    assert main(["bench", "pump", "--characterise", "--cfg", str(ROOT / "cfg" / "wrist.toml")]) == 2
    err = capsys.readouterr().err.splitlines()
    assert err == ["dunrake bench pump: --characterise is the OTA's alone (dunrake bench ota --characterise)"]


def test_the_makefile_and_the_bench_command_read_the_rows(capsys):
    """`dunrake blocks` lists the rows for the Makefile's BLOCKS and DRAWN; `dunrake bench` takes
    every block and each row's other benches."""
    from dunrake.blocks import DRAWN, other_benches
    from dunrake.cli import main
    assert main(["blocks"]) == 0 and capsys.readouterr().out.split() == list(BLOCK_NAMES)
    assert main(["blocks", "--drawn"]) == 0 and capsys.readouterr().out.split() == list(DRAWN)
    assert other_benches() == {"dcv": block("ota")}
    with pytest.raises(SystemExit):
        main(["bench", "cmcv"])
    last = capsys.readouterr().err.splitlines()[-1]
    assert "invalid choice: 'cmcv'" in last and all(word in last for word in ("ota", "pump", "dcv"))
