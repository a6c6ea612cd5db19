"""`dunrake lut`: the command that builds the gm/ID tables of the kit's devices at the LUT corners."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from dunrake import pool
from dunrake.lut.sweep import LutError, build_tables, device
from dunrake.sources import file_sha
from dunrake.spec import LUT_PROCESSES, SpecError, load_spec, lut_corner
from dunrake.spice import SpiceError

DEVICES = "nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5"
CORNERS = "tt,ss,ff"
LIMITS = "signoff/ota.limits.toml,signoff/pump.limits.toml"


def add_lut_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("lut", help="build gm/ID tables from batch ngspice sweeps",
                              description="Build build/lut/DEVICE_CORNER.npz: one ngspice job a device, "
                                          "corner and finger width (1, 2, 5 um), on a process pool.")
    p.add_argument("--devices", default=DEVICES, help=f"short kit names, comma-separated (default {DEVICES})")
    p.add_argument("--corners", default=CORNERS, help=f"processes {', '.join(LUT_PROCESSES)}; each at its "
                   "specification corner's temperature (default %(default)s)")
    p.add_argument("--workers", type=int, default=None, help="jobs at once (default: the cores this process may use)")
    p.add_argument("--out", type=Path, default=Path("build/lut"), help="table folder (default %(default)s)")
    p.add_argument("--runs", type=Path, default=Path("build/runs/lut"),
                   help="run folders, one a job (default %(default)s)")
    p.add_argument("--limits", default=LIMITS, help="limits files that give the corners' temperatures "
                   "(default %(default)s)")
    p.add_argument("--force", action="store_true", help="rebuild tables whose key is unchanged too")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"),
                   help="taken as every command takes it; the tables do not depend on the chip")
    p.set_defaults(func=run_lut)
    return p


def _names(text: str, option: str) -> list[str]:
    names = []
    for name in text.split(","):
        name = name.strip()
        if not name:
            raise LutError(f"{option} = {text!r}: an empty name")
        if name not in names:
            names.append(name)
    return names


def _corners(processes: list[str], limits: list[Path]):
    """The specification corner of each process, the same in every limits file."""
    specs = [load_spec(path) for path in limits]
    corners = []
    for process in processes:
        found = [lut_corner(spec, process) for spec in specs]
        temps = {corner.temp for corner in found}
        if len(temps) != 1:
            raise LutError(f"--corners {process}: the limits files disagree on its temperature: "
                           + ", ".join(f"{path} says {corner.temp:g} C" for path, corner in zip(limits, found)))
        corners.append(found[0])
    return corners


def run_lut(args) -> int:
    """Exit 0 when every table is built or up to date, 1 when a job failed (its table is not
    written; the failure names the deck and the log's line), 2 for bad input (a device the kit does
    not have, a corner that is not tt, ss or ff, an unreadable limits file)."""
    command = f"dunrake lut --devices {args.devices} --corners {args.corners}"
    try:
        if args.workers is not None and args.workers < 1:
            raise LutError(f"--workers {args.workers}: at least 1")
        devices = [device(name) for name in _names(args.devices, "--devices")]
        limits = [Path(path) for path in _names(args.limits, "--limits")]
        processes = _names(args.corners, "--corners")
        for process in processes:
            if process not in LUT_PROCESSES:
                raise LutError(f"--corners {args.corners}: {process} is not a table corner "
                               f"({', '.join(LUT_PROCESSES)})")
        corners = _corners(processes, limits)
        hashes = {str(path): file_sha(path) for path in limits}
    except (LutError, SpecError) as exc:
        print(f"dunrake lut: {exc}", file=sys.stderr)
        return 2
    try:
        built = build_tables(devices, corners, args.out, args.runs, limits=hashes, command=command,
                             workers=args.workers, force=args.force)
    except (SpiceError, SpecError) as exc:
        print(f"dunrake lut: {exc}", file=sys.stderr)
        return 1
    for path in built.written:
        print(f"{path}  written  {path.stat().st_size / 1e6:.1f} MB")
    for path in built.up_to_date:
        print(f"{path}  up to date")
    for line in built.failures:
        print(f"dunrake lut: FAILED {line}", file=sys.stderr)
    workers = min(args.workers or pool.cores(), max(built.jobs, 1))
    print(f"{len(built.written)} tables written, {len(built.up_to_date)} up to date, "
          f"{len(devices) * len(corners) - len(built.written) - len(built.up_to_date)} failed; "
          f"{built.jobs} jobs on {workers} workers: cpu = {built.cpu_s:.1f} s summed over the jobs "
          f"(ngspice and parsing), wall = {built.wall_s:.1f} s")
    return 1 if built.failures else 0
