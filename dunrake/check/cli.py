"""`dunrake check wells pump`: prints the reasons of each unisolated 5 V NMOS, then one line
`unisolated_nmos = N`, and exits 0 whatever N is (signoff judges N against its limit). A file it
cannot read (the configuration, the GDS, the design, the netlist), a garbled netlist line, a design
or a layout with no 5 V NMOS: one line on stderr naming the file, no count, exit 2.

Run by signoff as a command bench, it also reads $SIGNOFF_NETLIST, the netlist signoff extracted
from the same layout, and requires its 5 V NMOS fingers and their body nets to be the GDS's gates
and the design's stages, so the figure belongs to the circuit signed off (--netlist names a netlist
for a run outside signoff; without either that comparison is not made, and the output says so)."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from dunrake.config import ConfigError, load_chip
from dunrake.design import DesignError, read_design

CELL = "pump"   # the pump's top cell in its GDS


def add_check_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("check", help="the project's layout rule checks",
                              description="wells: each 5 V NMOS of the pump inside deep n-well, in an isolated "
                                          "p-well of its stage with a closed p+ ring, the deep n-well under a "
                                          "closed n-well ring carrying a closed n+ ring (design review R18). "
                                          "Prints `unisolated_nmos = N` and exits 0; 2 when an input can't "
                                          "be read.")
    p.add_argument("check", choices=("wells",))
    p.add_argument("block", choices=("pump",))
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--gds", type=Path, default=None, help="the layout (default build/NAME/pump/pump.gds)")
    p.add_argument("--design", type=Path, default=None,
                   help="the sized design whose NMOS make the stages (default build/NAME/pump/design.json)")
    p.add_argument("--netlist", type=Path, default=None,
                   help="an extracted netlist of the same layout (default $SIGNOFF_NETLIST when signoff runs it)")
    p.set_defaults(func=run_check_command)
    return p


def run_check_command(args) -> int:
    name = f"dunrake check {args.check} {args.block}"
    try:
        from dunrake.check import wells   # klayout.db is needed by the check alone
    except ImportError as exc:
        print(f"{name}: klayout.db can't be imported ({exc}), so the GDS can't be read", file=sys.stderr)
        return 2
    try:
        chip = load_chip(args.cfg)
        folder = Path("build") / chip.name / args.block
        design_path = args.design or folder / "design.json"
        gds = args.gds or folder / f"{args.block}.gds"
        stages = wells.nmos_stages(read_design(design_path), design_path)
        result = wells.check_wells(gds, CELL, stages)
        netlist = args.netlist or (Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else None)
        if netlist is not None:
            wells.same_circuit(result, wells.netlist_fingers(netlist), stages, netlist)
    except (ConfigError, DesignError, wells.WellsError) as exc:
        print(f"{name}: {' '.join(str(exc).split())}", file=sys.stderr)
        return 2
    print(f"wells of {result.cell} in {result.gds}: {len(result.nmos)} NMOS devices "
          f"({sum(n.gates for n in result.nmos)} gates), {result.stages} stages ("
          + ", ".join(f"{net} {len(names)}" for net, names in stages.items())
          + f"), {result.p_wells} isolated p-well(s) hold NMOS, at most {result.limit} NMOS a p-well")
    for nmos in result.nmos:
        if nmos.reasons:
            print(f"unisolated NMOS at ({nmos.x_um:g}, {nmos.y_um:g}) um, {nmos.gates} gates: "
                  + "; ".join(nmos.reasons))
    for note in result.notes:
        print(note)
    print(f"netlist {netlist}: the same 5 V NMOS gates and stages" if netlist is not None else
          "no extracted netlist given: the layout was not compared with a netlist")
    print(f"unisolated_nmos = {result.unisolated_nmos}")
    return 0
