"""dunrake's command line: exit 0 done, 1 failed, 2 bad input (architecture 4, 8)."""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import netlist
from .config import ConfigError, load_chip
from .design import DesignError, design_to_json, read_design, write_whole
from .lut.cli import add_lut_parser
from .study.cli import add_study_parser
from .sources import file_sha, sources_sha
from .spec import SpecError, load_spec
from .size import ota as size_ota_mod

OTA_LIMITS = Path("signoff/ota.limits.toml")


def _build_dir(chip_name: str) -> Path:
    return Path("build") / chip_name


def cmd_size(args) -> int:
    if args.block != "ota":
        print(f"dunrake size {args.block}: not built yet (listed in signoff/pending)", file=sys.stderr)
        return 2
    from .lut.table import TableError
    from .size.parasitics import ParasiticsError, ota_wiring
    from .size.report import prediction_table
    from .theory import dcv as theory
    chip = load_chip(args.cfg)
    spec = load_spec(OTA_LIMITS)
    out = _build_dir(chip.name)
    inputs = {str(args.cfg): file_sha(args.cfg)}
    wiring, source = None, "estimate of the first layout's extraction"
    try:
        if getattr(args, "extracted", False):
            extracted = out / "extracted" / "ota.spice"
            wiring = ota_wiring(extracted)
            source = f"extracted netlist {extracted}"
            inputs[str(extracted)] = file_sha(extracted)
        corners = size_ota_mod.corner_tables(spec, Path(args.lut))
    except (TableError, ParasiticsError) as exc:
        print(f"dunrake size ota: {exc}", file=sys.stderr)
        return 2
    targets = size_ota_mod.OtaTargets(
        vdd=chip.ota.vdd, c_load=chip.ota.c_load, ugb_min=chip.ota.ugb_min,
        dc_gain_min_db=chip.ota.dc_gain_min_db, phase_margin_min_deg=chip.ota.phase_margin_min_deg,
        supply_current_max=chip.ota.supply_current_max, a0_needed=theory.a0_needed(chip.dcv))
    try:
        design, pred = size_ota_mod.size_ota(targets, corners, wiring, source, theory.beta(chip.dcv))
    except size_ota_mod.SizingError as exc:
        print(f"dunrake size ota: {exc}", file=sys.stderr)
        return 1
    command = f"dunrake size ota --cfg {args.cfg}" + (" --extracted" if getattr(args, "extracted", False) else "")
    head = netlist.header(command, inputs, sources_sha())
    i_ref_ua = size_ota_mod.I_REF * 1e6
    table = prediction_table(pred, design, head)
    write_whole(out / "ota" / "design.json", design_to_json(design))
    netlist.write(out / "ota" / "ota.spice", netlist.render_ota(design, head, i_ref_ua))
    netlist.write(out / "ota" / "prediction.md", table)
    netlist.write(out / "benches" / "ota_ac.sp", netlist.render_ota_ac(head, chip.ota.c_load, i_ref_ua))
    netlist.write(out / "benches" / "ota_op.sp", netlist.render_ota_op(head, chip.ota.c_load, i_ref_ua))
    from .bench import write_prediction_json
    write_prediction_json(out / "ota" / "prediction.json", pred, head)
    print(table)
    return 0


def cmd_bench(args) -> int:
    """The OTA's decks on the sized schematic at the named corners, against the prediction."""
    from .bench import BenchError, bench_ota, compare_table, read_prediction
    if args.block != "ota" or args.mc != 0 or args.netlist != "schematic":
        print(f"dunrake bench {args.block} --mc {args.mc} --netlist {args.netlist}: not built yet "
              f"(listed in signoff/pending as cli:bench); built: bench ota --mc 0 --netlist schematic",
              file=sys.stderr)
        return 2
    chip = load_chip(args.cfg)
    spec = load_spec(OTA_LIMITS)
    names = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in names if name not in {c.name for c in spec.corners}]
    if unknown or not names:
        print(f"dunrake bench: --corners {args.corners}: not corners of {OTA_LIMITS} "
              f"({', '.join(c.name for c in spec.corners)})", file=sys.stderr)
        return 2
    corners = tuple(spec.corner(name) for name in names)
    out = _build_dir(chip.name)
    try:
        predicted = read_prediction(out / "ota" / "prediction.json")
        simulated = bench_ota(out / "ota" / "ota.spice", out / "benches" / "ota_ac.sp",
                              out / "benches" / "ota_op.sp", corners, Path("build/runs") / chip.name / "bench_ota")
    except BenchError as exc:
        print(f"dunrake bench ota: {exc}", file=sys.stderr)
        return 1
    head = netlist.header(f"dunrake bench ota --cfg {args.cfg} --corners {args.corners} --mc 0",
                          {str(out / "ota" / "ota.spice"): file_sha(out / "ota" / "ota.spice")}, sources_sha())
    table = compare_table(predicted, simulated, head)
    write_whole(out / "ota" / "compare.md", table)
    print(table)
    return 0


def cmd_layout(args) -> int:
    if args.block != "ota":
        print(f"dunrake layout {args.block}: not built yet (listed in signoff/pending)", file=sys.stderr)
        return 2
    from .layout import LayoutError
    from .layout.ota import build_layout
    chip = load_chip(args.cfg)
    out = _build_dir(chip.name) / "ota"
    design = read_design(out / "design.json")
    from .views.lef import LefError, write_lef
    head = netlist.header(f"dunrake layout ota --cfg {args.cfg}",
                          {str(out / "design.json"): file_sha(out / "design.json")}, sources_sha())
    try:
        gds = build_layout(design, out)
        lef = write_lef(out / "ota.mag", design.cell, out / "prim", out / "ota.lef", head)
    except (LayoutError, LefError) as exc:
        print(f"dunrake layout ota: {exc}", file=sys.stderr)
        return 1
    print(f"layout written: {gds}, {lef}")
    return 0


def cmd_signoff(args) -> int:
    chip = load_chip(args.cfg)
    for step in (cmd_size, cmd_layout):
        rc = step(args)
        if rc:
            return rc
    if shutil.which("signoff") is None:
        print("dunrake signoff: the signoff command is not on PATH", file=sys.stderr)
        return 1
    cmd = ["signoff", "run", f"signoff/{args.block}.toml", "-D", f"cfg={chip.name}"]
    print("$ " + " ".join(cmd), flush=True)
    return subprocess.run(cmd).returncode


def cmd_designs(args) -> int:
    """Copy the small views of one chip from build/NAME/ to designs/NAME/ for committing."""
    chip = load_chip(args.cfg)
    src, dst = _build_dir(chip.name), Path("designs") / chip.name
    views = {"ota/ota.spice": "ota.spice", "ota/prediction.md": "prediction.md",
             "benches/ota_ac.sp": "benches/ota_ac.sp", "ota/ota.lef": "views/ota.lef"}
    missing = [v for v in views if not (src / v).is_file()]
    if missing:
        print(f"dunrake designs: not built yet under {src}: {', '.join(missing)}", file=sys.stderr)
        return 1
    for view, name in views.items():
        target = dst / name
        write_whole(target, (src / view).read_text())
        print(f"{src / view} -> {target}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dunrake", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    add_lut_parser(sub)
    add_study_parser(sub)
    for name, func, blocks in (("size", cmd_size, ("ota", "pump")),
                               ("layout", cmd_layout, ("ota", "pump")),
                               ("signoff", cmd_signoff, ("ota",))):
        p = sub.add_parser(name)
        p.add_argument("block", choices=blocks)
        p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
        if name in ("size", "signoff"):
            p.add_argument("--lut", default="build/lut", help="folder of the gm/ID tables (default %(default)s)")
        if name == "size":
            p.add_argument("--extracted", action="store_true",
                           help="take the wiring of build/NAME/extracted/ota.spice (signoff extract "
                                "signoff/ota.toml -D cfg=NAME --to build/NAME/extracted)")
        p.set_defaults(func=func)
    p = sub.add_parser("bench", help="the block's decks at corners, against the prediction (not a sign-off)")
    p.add_argument("block", choices=("ota", "pump", "dcv"))
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.add_argument("--corners", default="tt,ss_1v62_85,ff_1v98_m40")
    p.add_argument("--mc", type=int, default=0, help="mismatch samples (only 0 is built yet)")
    p.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    p.set_defaults(func=cmd_bench)
    p = sub.add_parser("designs", help="copy the small views of one chip to designs/NAME/")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.set_defaults(func=cmd_designs)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (ConfigError, SpecError, DesignError) as exc:
        print(f"dunrake: {exc}", file=sys.stderr)
        return 2
