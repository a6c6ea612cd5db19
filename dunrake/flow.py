"""The steps every block goes through the same way, each taking the block's row as a value: its views
(symbol, LEF, behavioural model), its sign-off, and the copy of its small views into designs/NAME/BLOCK/."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

from .design import write_whole
from .step import Block, Request, not_built, run_step


def views_command(blk: Block, request: Request) -> int:
    """Symbol, LEF and model of one block for one chip, under build/NAME/BLOCK/; the LEF drawn by the
    row's layout step when missing, the model made and checked by the row's model step."""
    from .design import read_design
    from .sources import file_sha
    from .views.osdi import ModelError
    from .views.runs import head_for
    from .views.symbol import SymbolError, write_symbol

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
        status = run_step(blk, "layout", request)
        if status:
            return status
    print(f"LEF: {lef} (by `dunrake layout {blk.name}`)")
    if blk.model is None:
        return not_built(blk, "model", f"views {blk.name}")
    try:
        passed = blk.model(blk, request, out)
    except ModelError as exc:
        print(f"dunrake views {blk.name}: {exc}", file=sys.stderr)
        return 1
    return 0 if passed else 1


def signoff_command(blk: Block, request: Request) -> int:
    """Size and draw the block under build/ and build its views (symbol, LEF, behavioural model,
    which signoff's rebuilt check compares), then `signoff run` its configuration for this chip,
    passing signoff's output and exit status through unchanged. A block with no layout yet is
    sized and signed off on its schematic (its configuration says layout = "")."""
    if blk.size is None:
        return not_built(blk, "signoff")
    for step in (blk.size, blk.layout, views_command if blk.layout is not None else None):
        status = step(blk, request) if step is not None else 0
        if status:
            return status
    if shutil.which("signoff") is None:
        print("dunrake signoff: the signoff command is not on PATH", file=sys.stderr)
        return 1
    command = ["signoff", "run", blk.config, "-D", f"cfg={request.chip.name}"]
    print("$ " + " ".join(command), flush=True)
    return subprocess.run(command).returncode


def designs_command(blk: Block, request: Request) -> int:
    """Copy the block's small views of one chip from build/NAME/ to designs/NAME/BLOCK/ for committing."""
    if not blk.views:
        return not_built(blk, "designs")
    src, dst = Path("build") / request.chip.name, Path("designs") / request.chip.name / blk.name
    missing = [built for built, _ in blk.views if not (src / built).is_file()]
    if missing:
        print(f"dunrake designs {blk.name}: not built yet under {src}: {', '.join(missing)}", file=sys.stderr)
        return 1
    for built, committed in blk.views:
        write_whole(dst / committed, (src / built).read_text())
        print(f"{src / built} -> {dst / committed}")
    return 0
