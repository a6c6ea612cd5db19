"""dunrake's command line: exit 0 done, 1 failed, 2 bad input."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks import BLOCK_NAMES, Request, block, designs_command, run_step, signoff_command
from .check.cli import add_check_parser
from .config import ConfigError, load_chip
from .design import DesignError
from .lut.cli import add_lut_parser
from .spec import SpecError
from .study.cli import add_study_parser
from .views.cli import add_views_parser


def _request(args) -> Request:
    corners = getattr(args, "corners", None)    # None: not given, the command's own default
    return Request(cfg=args.cfg, chip=load_chip(args.cfg), lut=Path(getattr(args, "lut", "build/lut")),
                   extracted=getattr(args, "extracted", False), corners=Request.corners if corners is None else corners,
                   mc=getattr(args, "mc", 0), netlist=getattr(args, "netlist", "schematic"),
                   writer=getattr(args, "writer", "magic"))


def cmd_step(args) -> int:
    if getattr(args, "characterise", False):
        return cmd_characterise(args)
    if args.block == "dcv":     # the DCV deck of the OTA block, on bench ota's runs
        from .bench_dcv import dcv_command
        return dcv_command(block("ota"), _request(args))
    return run_step(block(args.block), args.command, _request(args))


def cmd_characterise(args) -> int:
    """`dunrake bench ota --characterise`: the OTA alone; its corners CORNERS unless --corners is given."""
    from dataclasses import replace
    from .bench_characterise import CORNERS, characterise_command
    if args.block != "ota":
        print(f"dunrake bench {args.block}: --characterise is the OTA's alone (dunrake bench ota --characterise)",
              file=sys.stderr)
        return 2
    request = _request(args)
    if args.corners is None:
        request = replace(request, corners=CORNERS)
    return characterise_command(block("ota"), request)


def cmd_signoff(args) -> int:
    return signoff_command(block(args.block), _request(args))


def cmd_designs(args) -> int:
    """The named block's views, or those of every block whose views are all built."""
    request = _request(args)
    if args.block:
        return designs_command(block(args.block), request)
    built = [name for name in BLOCK_NAMES if block(name).views
             and all((Path("build") / request.chip.name / view).is_file() for view, _ in block(name).views)]
    if not built:
        print(f"dunrake designs: not built yet: no block has its views under build/{request.chip.name}",
              file=sys.stderr)
        return 1
    for name in built:
        status = designs_command(block(name), request)
        if status:
            return status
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
                                "designs/NAME/pump_extracted.toml, which the plain sizing then reads")
        p.set_defaults(func=func)
    from .bench_characterise import CORNERS as CHARACTERISE_CORNERS
    p = sub.add_parser("bench", help="the block's decks at corners and over mismatch samples, against the "
                                      "specification's rows: ota also against the prediction, dcv the OTA's "
                                      "DCV deck, pump its load deck (not a sign-off)")
    p.add_argument("block", choices=(*BLOCK_NAMES, "dcv"), help="a block, or dcv: the OTA's OSA-CLS DCV deck")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--corners", default=None,
                   help=f"corners to run, comma-separated (default {Request.corners}; with --characterise "
                        f"{CHARACTERISE_CORNERS})")
    p.add_argument("--mc", type=int, default=0,
                   help="mismatch samples, seeds 1 to N, at each asked corner where a row over samples is "
                        "judged (ota: tt for the *_mismatch and offset rows, ss_1v62_85 and ff_1v98_m40 for "
                        "the *_mismatch_corners rows; dcv and pump: tt); the pump's rows ask none, so its "
                        "samples show the spread of every figure and hold each row of the typical corner")
    p.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                   help="extracted: the layout's netlist from a fresh `signoff extract`")
    p.add_argument("--characterise", action="store_true",
                   help="ota only: the figures the specification does not hold (noise, slew rate, settling, "
                        "output range, CMRR, PSRR) at the corners, written to build/NAME/ota/characterise.md "
                        "and characterise.csv; gates nothing")
    p.set_defaults(func=cmd_step)
    p = sub.add_parser("designs", help="copy the small views of one chip to designs/NAME/")
    p.add_argument("block", nargs="?", choices=BLOCK_NAMES,
                   help="one block (default: every block whose views are all built)")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.set_defaults(func=cmd_designs)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (ConfigError, SpecError, DesignError) as exc:
        print(f"dunrake: {exc}", file=sys.stderr)
        return 2
