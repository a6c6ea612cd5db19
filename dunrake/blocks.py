"""The blocks dunrake builds, one row each: its limits and sign-off configuration, the steps that
size, draw and simulate it, and the small views committed under designs/NAME/.

A step left as None is not built yet, and the row names the signoff/pending row that lists it.
Every command reaches a block through this table, so a new block is one more row.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .config import Chip
from .design import write_whole


@dataclass(frozen=True)
class Request:
    """What a command was asked, as the steps read it."""
    cfg: Path                       # the chip configuration file, as given
    chip: Chip
    lut: Path = Path("build/lut")
    extracted: bool = False         # size from the last extracted netlist's wiring
    corners: str = "tt,ss_1v62_85,ff_1v98_m40"
    mc: int = 0                     # mismatch samples of a bench
    netlist: str = "schematic"      # or extracted
    writer: str = "magic"           # layout: what writes the top cell's GDS, magic or klayout (the fallback)


Step = Callable[["Block", Request], int]     # exit status: 0 done, 1 failed, 2 bad input


@dataclass(frozen=True)
class Block:
    name: str
    limits: str                     # the locked specification
    config: str                     # what `signoff run` reads
    size: Step | None               # sizes it; writes design, netlist, prediction and benches
    layout: Step | None             # draws the layout and its LEF
    bench: Step | None              # its benches on the schematic, against the prediction
    views: tuple[tuple[str, str], ...]  # (built under build/NAME/, committed under designs/NAME/)
    pending: dict[str, str]         # step -> the signoff/pending row that lists it, where not built


def _ota() -> Block:
    from .bench import bench_command
    from .layout.ota import layout_command
    from .size.ota import size_command
    return Block(
        name="ota", limits="signoff/ota.limits.toml", config="signoff/ota.toml",
        size=size_command, layout=layout_command, bench=bench_command,
        views=(("ota/ota.spice", "ota.spice"), ("ota/prediction.md", "prediction.md"),
               ("benches/ota_ac.sp", "benches/ota_ac.sp"), ("benches/ota_offset.sp", "benches/ota_offset.sp"),
               ("benches/ota_dcv.sp", "benches/ota_dcv.sp"), ("ota/ota.lef", "views/ota.lef"),
               ("ota/ota.sym", "views/ota.sym"), ("ota/ota_model.va", "views/ota_model.va")),
        pending={})


def _pump() -> Block:
    from .bench_pump import pump_bench_command
    from .layout.pump import layout_command
    from .size.pump import size_command
    return Block(
        name="pump", limits="signoff/pump.limits.toml", config="signoff/pump.toml",
        size=size_command, layout=layout_command, bench=pump_bench_command,
        views=(("pump/pump.spice", "pump.spice"), ("pump/prediction.md", "prediction_pump.md"),
               ("benches/pump_load.sp", "benches/pump_load.sp"), ("pump/pump.lef", "views/pump.lef"),
               ("pump/pump.sym", "views/pump.sym"), ("pump/pump_model.va", "views/pump_model.va")),
        pending={})


BLOCK_NAMES = ("ota", "pump")


def block(name: str) -> Block:
    """The row of a block; the steps' modules load only when a block is asked for."""
    if name not in BLOCK_NAMES:
        raise KeyError(f"block {name!r}: one of {', '.join(BLOCK_NAMES)}")
    return {"ota": _ota, "pump": _pump}[name]()


def not_built(blk: Block, step: str) -> int:
    row = blk.pending.get(step, f"cli:{step}")
    print(f"dunrake {step} {blk.name}: not built yet (listed in signoff/pending as {row})", file=sys.stderr)
    return 2


def run_step(blk: Block, step: str, request: Request) -> int:
    func = getattr(blk, step)
    return not_built(blk, step) if func is None else func(blk, request)


def signoff_command(blk: Block, request: Request) -> int:
    """Size and draw the block under build/ and build its views (symbol, LEF, behavioural model,
    which signoff's rebuilt check compares), then `signoff run` its configuration for this chip,
    passing signoff's output and exit status through unchanged. A block with no layout yet is
    sized and signed off on its schematic (its configuration says layout = "")."""
    from .views.cli import views_command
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
    """Copy the block's small views of one chip from build/NAME/ to designs/NAME/ for committing."""
    if not blk.views:
        return not_built(blk, "designs")
    src, dst = Path("build") / request.chip.name, Path("designs") / request.chip.name
    missing = [built for built, _ in blk.views if not (src / built).is_file()]
    if missing:
        print(f"dunrake designs {blk.name}: not built yet under {src}: {', '.join(missing)}", file=sys.stderr)
        return 1
    for built, committed in blk.views:
        write_whole(dst / committed, (src / built).read_text())
        print(f"{src / built} -> {dst / committed}")
    return 0
