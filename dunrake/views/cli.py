"""`dunrake views BLOCK --cfg ...`: the views the next designer uses, built before sign-off under
build/NAME/BLOCK/: the xschem symbol, the LEF (drawn by `dunrake layout`, run here when missing),
and the behavioural model, its figures filled from the extracted netlist at tt, compiled with openvaf
and run in the block's own benches in place of the transistors (model_check.md). With --datasheet,
after a `signoff run` this command makes itself: designs/NAME/BLOCK/datasheet.md and its plots in
designs/NAME/BLOCK/datasheet/.

Exit 0 done, 1 a run failed or the model misses a tolerance, 2 bad input (no design, a dirty tree
for the datasheet, a step the block's row lacks)."""
from __future__ import annotations

from pathlib import Path

from ..blocks import BLOCK_NAMES, block
from ..flow import views_command
from ..step import request_of


def add_views_parser(sub) -> None:
    p = sub.add_parser("views", help="the block's symbol, LEF and behavioural model (checked against the "
                                      "transistors); --datasheet: sign it off and write its datasheet")
    p.add_argument("block", choices=BLOCK_NAMES)
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--lut", default="build/lut", help="folder of the gm/ID tables (default %(default)s)")
    p.add_argument("--datasheet", action="store_true",
                   help="run `dunrake signoff BLOCK` and the block's benches on a clean tree, then write "
                        "designs/NAME/BLOCK/datasheet.md from signoff's report and the benches")
    p.set_defaults(func=cmd_views)


def cmd_views(args) -> int:
    blk = block(args.block)
    request = request_of(args)
    if args.datasheet:
        from .sheets import datasheet_command
        return datasheet_command(blk, request)
    return views_command(blk, request)
