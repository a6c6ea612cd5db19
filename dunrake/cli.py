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
from .sources import file_sha, sources_sha
from .spec import SpecError, load_spec
from .size import ota as size_ota_mod

OTA_LIMITS = Path("signoff/ota.limits.toml")


def _build_dir(chip_name: str) -> Path:
    return Path("build") / chip_name


def _ota_targets(chip) -> size_ota_mod.OtaTargets:
    o = chip.ota
    return size_ota_mod.OtaTargets(vdd=o.vdd, c_load=o.c_load, ugb_min=o.ugb_min,
                                   dc_gain_min_db=o.dc_gain_min_db,
                                   phase_margin_min_deg=o.phase_margin_min_deg,
                                   supply_current_max=o.supply_current_max)


def prediction_table(pred: size_ota_mod.Prediction, head: str) -> str:
    lines = [f"# OTA prediction table, {head}", "",
             "Closed-form estimates of the first-cut sizing (not a simulation).", "",
             "| corner | temp C | gm/ID input 1/V | gm input uS | dc_gain_db | ugb_mhz | phase_margin_deg | supply_current_ua |",
             "|---|---|---|---|---|---|---|---|"]
    for c in pred.corners:
        lines.append(f"| {c.corner} | {c.temp:g} | {c.gm_over_id_input:.2f} | {c.gm_input * 1e6:.1f} | "
                     f"{c.dc_gain_db:.1f} | {c.ugb_mhz:.2f} | {c.phase_margin_deg:.1f} | "
                     f"{c.supply_current_ua:.2f} |")
    lines += ["", f"Load with output parasitic estimate: {pred.c_total * 1e12:.3f} pF; "
              f"each input device {pred.i_input * 1e6:.2f} uA.", "",
              "| supply current split | uA |", "|---|---|"]
    lines += [f"| {name} | {i:.2f} |" for name, i in pred.split_ua]
    lines.append(f"| total | {sum(i for _, i in pred.split_ua):.2f} |")
    return "\n".join(lines) + "\n"


def cmd_size(args) -> int:
    if args.block != "ota":
        print(f"dunrake size {args.block}: not built yet (listed in signoff/pending)", file=sys.stderr)
        return 2
    chip = load_chip(args.cfg)
    spec = load_spec(OTA_LIMITS)
    corners = tuple((c.name, c.temp) for c in spec.corners)
    slow = next(c for c in spec.corners if c.process == "ss")
    try:
        design, pred = size_ota_mod.size_ota(_ota_targets(chip), corners, slow.temp)
    except size_ota_mod.SizingError as exc:
        print(f"dunrake size ota: {exc}", file=sys.stderr)
        return 1
    out = _build_dir(chip.name)
    command = f"dunrake size ota --cfg {args.cfg}"
    head = netlist.header(command, {str(args.cfg): file_sha(args.cfg)}, sources_sha())
    i_ref_ua = size_ota_mod.I_REF * 1e6
    write_whole(out / "ota" / "design.json", design_to_json(design))
    netlist.write(out / "ota" / "ota.spice", netlist.render_ota(design, head, i_ref_ua))
    netlist.write(out / "ota" / "prediction.md", prediction_table(pred, head))
    netlist.write(out / "benches" / "ota_ac.sp", netlist.render_ota_ac(head, chip.ota.c_load, i_ref_ua))
    print(prediction_table(pred, head))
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
    for name, func, blocks in (("size", cmd_size, ("ota", "pump")),
                               ("layout", cmd_layout, ("ota", "pump")),
                               ("signoff", cmd_signoff, ("ota",))):
        p = sub.add_parser(name)
        p.add_argument("block", choices=blocks)
        p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
        p.set_defaults(func=func)
    p = sub.add_parser("designs", help="copy the small views of one chip to designs/NAME/")
    p.add_argument("--cfg", type=Path, default=Path("cfg/wrist.toml"))
    p.set_defaults(func=cmd_designs)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (ConfigError, SpecError, DesignError) as exc:
        print(f"dunrake: {exc}", file=sys.stderr)
        return 2
