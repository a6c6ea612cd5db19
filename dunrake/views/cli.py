"""`dunrake views BLOCK --cfg ...`: the views the next designer uses, built before sign-off under
build/NAME/BLOCK/: the xschem symbol, the LEF (drawn by `dunrake layout`, run here when missing),
and the behavioural model, its figures filled from the extracted netlist at tt, compiled with openvaf
and run in the block's own benches in place of the transistors (model_check.md). With --datasheet,
after a `signoff run` this command makes itself: designs/NAME/datasheet_BLOCK.md and its plots.

Exit 0 done, 1 a run failed or the model misses a tolerance, 2 bad input (no design, a dirty tree
for the datasheet)."""
from __future__ import annotations

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from ..blocks import BLOCK_NAMES, Request, block


def add_views_parser(sub) -> None:
    p = sub.add_parser("views", help="the block's symbol, LEF and behavioural model (checked against the "
                                      "transistors); --datasheet: sign it off and write its datasheet")
    p.add_argument("block", choices=BLOCK_NAMES)
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--lut", default="build/lut", help="folder of the gm/ID tables (default %(default)s)")
    p.add_argument("--datasheet", action="store_true",
                   help="run `dunrake signoff BLOCK` and the block's benches on a clean tree, then write "
                        "designs/NAME/datasheet_BLOCK.md from signoff's report and the benches")
    p.set_defaults(func=cmd_views)


def cmd_views(args) -> int:
    from ..cli import _request
    request = _request(args)
    blk = block(args.block)
    if args.datasheet:
        from .sheets import datasheet_command
        return datasheet_command(blk, request)
    return views_command(blk, request)


def head_for(blk, request: Request, inputs: dict[str, str]) -> str:
    from .. import netlist
    from ..sources import sources_sha
    return netlist.header(f"dunrake views {blk.name} --cfg {request.cfg}", inputs, sources_sha())


def views_command(blk, request: Request) -> int:
    """Symbol, LEF and model of one block for one chip."""
    from ..design import read_design
    from ..sources import file_sha
    from .osdi import ModelError
    from .symbol import SymbolError, write_symbol

    out = Path("build") / request.chip.name / blk.name
    design_path = out / "design.json"
    design = read_design(design_path)
    head = head_for(blk, request, {str(design_path): file_sha(design_path)})
    try:
        sym = write_symbol(design, out / f"{blk.name}.sym", head)
    except SymbolError as exc:
        print(f"dunrake views {blk.name}: {exc}", file=sys.stderr)
        return 2
    print(f"symbol written: {sym}")
    lef = out / f"{blk.name}.lef"
    if not lef.is_file():
        status = blk.layout(blk, request)
        if status:
            return status
    print(f"LEF: {lef} (by `dunrake layout {blk.name}`)")
    try:
        if blk.name == "ota":
            from .models import ota_model_views
            passed = ota_model_views(blk, request, out)
        else:
            from .models import pump_model_views
            passed = pump_model_views(blk, request, out)
    except ModelError as exc:
        print(f"dunrake views {blk.name}: {exc}", file=sys.stderr)
        return 1
    return 0 if passed else 1


def _own_output(path: str) -> bool:
    """What runs and datasheets write: build/, and designs/NAME/datasheet_BLOCK.md with its plots."""
    parts = Path(path).parts
    return parts[0] == "build" or (len(parts) >= 3 and parts[0] == "designs" and parts[2].startswith("datasheet_"))


def git_commit() -> str:
    """The commit the tree is on; a tree with changes besides build/ and the datasheets has none to
    name."""
    if shutil.which("git") is None:
        raise ValueError("git is not on PATH: the datasheet can't name its commit")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise ValueError(f"git rev-parse: {head.stderr.strip() or 'not a git checkout'}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], capture_output=True, text=True)
    changed = [line for line in status.stdout.splitlines() if line[3:] and not _own_output(line[3:])]
    if changed:
        raise ValueError(f"the tree has changes ({changed[0][3:]} and {len(changed) - 1} more): commit first, "
                         f"so the datasheet's figures name a commit")
    return head.stdout.strip()


def bench_line(word: str, request: Request) -> str:
    """The `dunrake bench` command a request stands for (--mc left out at its default, 0)."""
    mc = f" --mc {request.mc}" if request.mc else ""
    return f"dunrake bench {word} --cfg {request.cfg} --corners {request.corners}{mc} --netlist {request.netlist}"


def run_bench(step, word: str, blk, request: Request, src: Path, keep: Path, files: tuple[str, ...],
              error: type[Exception], **changes) -> Request:
    """Run one bench command (step, `dunrake bench WORD`) on the request with changes, then copy the
    named outputs from src into keep, since the next bench writes over them. error names the command
    and its exit status, or a file the bench did not write. Returns the request run."""
    req = replace(request, **changes)
    status = step(blk, req)
    if status:
        raise error(f"`{bench_line(word, req)}`: exit {status}")
    keep.mkdir(parents=True, exist_ok=True)
    for name in files:
        if not (src / name).is_file():
            raise error(f"{src / name}: the bench wrote no {name}")
        shutil.copy(src / name, keep / name)
    return req
