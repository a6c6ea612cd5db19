"""dunrake's command line: exit 0 done, 1 failed, 2 bad input."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks import BLOCK_NAMES, BLOCKS, DRAWN, block, other_benches
from .check.cli import add_check_parser
from .config import ConfigError
from .design import DesignError
from .flow import designs_command, signoff_command
from .lut.cli import add_lut_parser
from .spec import SpecError
from .step import Request, request_of, run_step
from .study.cli import add_study_parser
from .views.cli import add_views_parser


def cmd_step(args) -> int:
    if getattr(args, "characterise", False):
        return cmd_characterise(args)
    others = other_benches()
    if args.block in others:    # another bench of a block's, on that block's row
        blk = others[args.block]
        return blk.benches[args.block](blk, request_of(args))
    return run_step(block(args.block), args.command, request_of(args))


def cmd_characterise(args) -> int:
    """`dunrake bench BLOCK --characterise`: the row's characterisation, at its own corners unless
    --corners is given."""
    blk = block(args.block) if args.block in BLOCK_NAMES else None
    if blk is None or blk.characterise is None:
        having = [b.name for b in BLOCKS if b.characterise is not None]
        where = (f"is the {' and '.join(n.upper() for n in having)}'s alone (dunrake bench {having[0]} "
                 f"--characterise)" if having else "no block has one yet")
        print(f"dunrake bench {args.block}: --characterise {where}", file=sys.stderr)
        return 2
    return blk.characterise(blk, request_of(args, corners=""))


def cmd_signoff(args) -> int:
    return signoff_command(block(args.block), request_of(args))


def cmd_designs(args) -> int:
    """The named block's views, or those of every block whose views are all built."""
    request = request_of(args)
    if args.block:
        return designs_command(block(args.block), request)
    built = [blk for blk in BLOCKS if blk.views
             and all((Path("build") / request.chip.name / view).is_file() for view, _ in blk.views)]
    if not built:
        print(f"dunrake designs: not built yet: no block has its views under build/{request.chip.name}",
              file=sys.stderr)
        return 1
    for blk in built:
        status = designs_command(blk, request)
        if status:
            return status
    return 0


def cmd_blocks(args) -> int:
    """The rows' names, one a line, for the Makefile: every block, or with --drawn those with a layout."""
    print("\n".join(DRAWN if args.drawn else BLOCK_NAMES))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dunrake", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    add_lut_parser(sub)
    add_study_parser(sub)
    add_check_parser(sub)
    add_views_parser(sub)
    for name, func, what in (("size", cmd_step, "size the block and write its netlist, prediction and benches"),
                             ("layout", cmd_step, "draw the block's layout and LEF"),
                             ("signoff", cmd_signoff, "size, draw and `signoff run` the block for one chip")):
        p = sub.add_parser(name, help=what)
        p.add_argument("block", choices=BLOCK_NAMES)
        p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
        if name in ("size", "signoff"):
            p.add_argument("--lut", default="build/lut", help="folder of the gm/ID tables (default %(default)s)")
        if name == "layout":
            p.add_argument("--writer", choices=("magic", "klayout"), default="magic",
                           help="what writes the top cell's GDS: Magic, or KLayout from the same laygo2 "
                                "library with Magic's primitives (default %(default)s)")
        if name == "size":
            p.add_argument("--extracted", action="store_true",
                           help="ota: take the wiring of build/NAME/extracted/ota.spice (signoff extract "
                                "signoff/ota.toml -D cfg=NAME --to build/NAME/extracted); "
                                "pump: run the load deck on the drawn layout's extracted netlist (a fresh "
                                "`signoff extract signoff/pump.toml -D cfg=NAME`) and record C_CP's loss in "
                                "designs/NAME/pump/pump_extracted.toml, which the plain sizing then reads")
        p.set_defaults(func=func)
    others = other_benches()
    characterised = [b.name for b in BLOCKS if b.characterise is not None]
    p = sub.add_parser("bench", help="the block's decks at corners and over mismatch samples, against the "
                                      "specification's rows: ota also against the prediction, pump its load "
                                      "deck (not a sign-off); or another bench of a block's by its name")
    p.add_argument("block", choices=(*BLOCK_NAMES, *others),
                   help="a block, or another bench of a block's: "
                        + ", ".join(f"{word} ({blk.name}'s)" for word, blk in others.items()))
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--corners", default=None,
                   help=f"corners to run, comma-separated (default {Request.corners}; with --characterise "
                        f"the block's own characterisation corners)")
    p.add_argument("--mc", type=int, default=0,
                   help="mismatch samples, seeds 1 to N, at each asked corner where a row over samples is "
                        "judged (ota: tt for the *_mismatch and offset rows, ss_1v62_85 and ff_1v98_m40 for "
                        "the *_mismatch_corners rows; dcv and pump: tt); the pump's rows ask none, so its "
                        "samples show the spread of every figure and hold each row of the typical corner")
    p.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                   help="extracted: the layout's netlist from a fresh `signoff extract`")
    p.add_argument("--characterise", action="store_true",
                   help=f"{' and '.join(characterised) or 'no block'} only: the figures the specification does "
                        "not hold (ota: noise, slew rate, settling, output range, CMRR, PSRR) at the corners, "
                        "written to build/NAME/BLOCK/characterise.md and characterise.csv; gates nothing")
    p.set_defaults(func=cmd_step)
    p = sub.add_parser("designs", help="copy the small views of one chip to designs/NAME/BLOCK/")
    p.add_argument("block", nargs="?", choices=BLOCK_NAMES,
                   help="one block (default: every block whose views are all built)")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.set_defaults(func=cmd_designs)
    sub.metavar = "{" + ",".join(sub.choices) + "}"
    p = sub.add_parser("blocks")    # the rows' names for the Makefile, left out of the listing above
    p.add_argument("--drawn", action="store_true")
    p.set_defaults(func=cmd_blocks)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (ConfigError, SpecError, DesignError) as exc:
        print(f"dunrake: {exc}", file=sys.stderr)
        return 2
