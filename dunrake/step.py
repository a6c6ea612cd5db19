"""A block's row and what its steps are asked: the Block, the Request built from a command's
arguments, and the answer of a step the row lacks. Every block module reads these and nothing above
them; dunrake.blocks holds the rows."""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .config import Chip, load_chip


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


Step = Callable[["Block", Request], int]             # exit status: 0 done, 1 failed, 2 bad input
ModelStep = Callable[["Block", Request, Path], bool]  # writes the model's views into build/NAME/BLOCK/; True: met
SheetStep = Callable[["Block", Request, "Signed"], "Datasheet"]   # the datasheet's sections (dunrake.views.sheets)


@dataclass(frozen=True)
class Block:
    name: str
    limits: str                     # the locked specification
    config: str                     # what `signoff run` reads
    size: Step | None               # sizes it; writes design, netlist, prediction and benches
    layout: Step | None             # draws the layout and its LEF
    bench: Step | None              # its benches on the schematic, against the prediction
    model: ModelStep | None         # `dunrake views`: its behavioural model against the transistors
    sheet: SheetStep | None         # `dunrake views --datasheet`: its datasheet from the signed-off run
    views: tuple[tuple[str, str], ...]  # (built under build/NAME/, committed under designs/NAME/BLOCK/)
    pending: dict[str, str]         # step -> the signoff/pending row that lists it, where not built
    benches: dict[str, Step] = field(default_factory=dict)  # its other benches: `dunrake bench WORD`
    characterise: Step | None = None    # `dunrake bench BLOCK --characterise`; corners "" are its own


def request_of(args, corners: str = Request.corners) -> Request:
    """The request of a command's parsed arguments; corners where --corners was not given."""
    given = getattr(args, "corners", None)
    return Request(cfg=args.cfg, chip=load_chip(args.cfg), lut=Path(getattr(args, "lut", "build/lut")),
                   extracted=getattr(args, "extracted", False), corners=corners if given is None else given,
                   mc=getattr(args, "mc", 0), netlist=getattr(args, "netlist", "schematic"),
                   writer=getattr(args, "writer", "magic"))


def not_built(blk: Block, step: str, command: str = "") -> int:
    """Exit 2 naming the signoff/pending row that lists the step; command is what was typed after
    `dunrake`, STEP BLOCK by default."""
    row = blk.pending.get(step, f"cli:{step}")
    print(f"dunrake {command or f'{step} {blk.name}'}: not built yet (listed in signoff/pending as {row})",
          file=sys.stderr)
    return 2


def run_step(blk: Block, step: str, request: Request) -> int:
    func = getattr(blk, step)
    return not_built(blk, step) if func is None else func(blk, request)
