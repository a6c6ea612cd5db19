"""`dunrake views BLOCK --datasheet`: sign the block off and run its benches on a clean tree, then
write designs/NAME/datasheet_BLOCK.md (and its plots in designs/NAME/datasheet_BLOCK/) from signoff's
report and the benches' figures. Every figure names its run: the command and the commit."""
from __future__ import annotations

import shutil
import sys
from dataclasses import replace
from pathlib import Path

from ..blocks import Request, signoff_command
from ..design import write_whole
from .datasheet import (Datasheet, DatasheetError, Plot, RunNote, datasheet_text, markdown_table, pins_of,
                        read_bench_csv, read_pump_prediction, read_prediction_json, read_signoff, three_way)

SPEC_CORNERS = "tt,ss_1v62_85,ff_1v98_m40"
MISMATCH_SAMPLES = 30           # as the specification's *_mismatch and offset rows
OTA_FIGURES = (("dc_gain_db", "dB", "dB"), ("ugb_mhz", "MHz", "%"), ("phase_margin_deg", "deg", "deg"),
               ("supply_current_ua", "uA", "%"))
SIGNOFF_OF_FIGURE = {"dc_gain_db": "dc_gain", "ugb_mhz": "ugb", "phase_margin_deg": "phase_margin",
                     "supply_current_ua": "supply_current"}


def _bench(step, blk, request: Request, keep: Path, files: tuple[str, ...], **changes) -> RunNote:
    """Run one bench command, then keep its outputs (they are overwritten by the next bench)."""
    req = replace(request, **changes)
    status = step(blk, req)
    if status:
        raise DatasheetError(f"bench {blk.name} ({changes}): exit {status}")
    keep.mkdir(parents=True, exist_ok=True)
    src = Path("build") / request.chip.name / blk.name
    for name in files:
        if not (src / name).is_file():
            raise DatasheetError(f"{src / name}: the bench wrote no {name}")
        shutil.copy(src / name, keep / name)
    return req


def _nominal(figures: dict[tuple[str, str], dict[str, float]]) -> dict[str, dict[str, float]]:
    return {corner: values for (corner, sample), values in figures.items() if sample == ""}


def _signoff_nominal(report, corners: tuple[str, ...], names: tuple[str, ...]) -> dict[str, dict[str, float]]:
    rows = {SIGNOFF_OF_FIGURE[n]: n for n in names}
    out: dict[str, dict[str, float]] = {}
    for row, where, value, _ in report.values:
        if row in rows and where in corners:
            out.setdefault(where, {})[rows[row]] = value
    return out


def datasheet_command(blk, request: Request) -> int:
    from .cli import git_commit
    from .symbol import PIN_DIRECTIONS
    from ..design import read_design
    from ..spec import load_spec

    name = f"dunrake views {blk.name} --datasheet"
    try:
        commit = git_commit()
    except ValueError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 2
    chip = request.chip.name
    status = signoff_command(blk, request)
    if status:
        print(f"{name}: `dunrake signoff {blk.name}` exit {status}; no datasheet from a failed sign-off",
              file=sys.stderr)
        return 1
    this = RunNote(f"dunrake views {blk.name} --cfg {request.cfg} --datasheet", commit)
    signed = RunNote(f"signoff run {blk.config} -D cfg={chip}", commit)
    spec = load_spec(blk.limits)
    corners = tuple(c.name for c in spec.corners)
    keep = Path("build") / chip / "datasheet" / blk.name
    sheet_dir = Path("designs") / chip / f"datasheet_{blk.name}"
    try:
        report = read_signoff(Path("build") / "signoff" / f"{blk.name}-{chip}")
        design = read_design(Path("build") / chip / blk.name / "design.json")
        pins = pins_of(design.ports, PIN_DIRECTIONS)
        if blk.name == "ota":
            sheet = _ota_sheet(blk, request, this, signed, report, pins, corners, keep, commit)
        else:
            sheet = _pump_sheet(blk, request, this, signed, report, pins, corners, keep, commit)
    except DatasheetError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    if sheet_dir.exists():
        shutil.rmtree(sheet_dir)
    sheet_dir.mkdir(parents=True)
    for plot in sheet.plots:
        shutil.copy(keep / plot.file, sheet_dir / plot.file)
    path = Path("designs") / chip / f"datasheet_{blk.name}.md"
    write_whole(path, datasheet_text(sheet))
    print(f"datasheet written: {path}, plots in {sheet_dir}")
    return 0


def _model_section(out: Path, views_note: RunNote) -> str:
    check = out / "model_check.md"
    if not check.is_file():
        raise DatasheetError(f"{check}: no model check; `dunrake views` writes it before sign-off")
    return f"From {views_note.cite()} (run by `dunrake signoff` before `signoff run`):\n\n" + check.read_text()


def _ota_sheet(blk, request, this, signed, report, pins, corners, keep, commit) -> Datasheet:
    from ..bench import bench_command
    from ..bench_dcv import dcv_command
    chip = request.chip
    out = Path("build") / chip.name / "ota"
    run = lambda req: RunNote(f"dunrake bench {'dcv' if req is dcv_req else 'ota'} --cfg {req.cfg} --corners "
                              f"{req.corners} --mc {req.mc} --netlist {req.netlist}", commit)
    sch_req = _bench(bench_command, blk, request, keep / "schematic", ("bench.csv", "bench.md"),
                     netlist="schematic", corners=SPEC_CORNERS, mc=0)
    ext_req = _bench(bench_command, blk, request, keep, ("bench.csv", "bode.png", "offset_hist.png"),
                     netlist="extracted", corners=SPEC_CORNERS, mc=MISMATCH_SAMPLES)
    dcv_req = _bench(dcv_command, blk, request, keep, ("bench_dcv.csv", "dcv_gain_error.png"),
                     netlist="extracted", corners=SPEC_CORNERS, mc=0)
    predicted = read_prediction_json(out / "prediction.json")
    schematic = _nominal(read_bench_csv(keep / "schematic" / "bench.csv"))
    names = tuple(n for n, _, _ in OTA_FIGURES)
    extracted = _signoff_nominal(report, corners, names)
    conditions = markdown_table(
        ["corner", "process", "vdd V", "temperature C", "resistors, capacitors"],
        [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", f"{c.res}, {c.cap}"] for c in _spec_corners(blk)]) + (
        f"\nLoad {chip.ota.c_load * 1e12:g} pF at out; 1 uA into ibias from vdd (the reference); input common "
        f"mode vdd/2. The DCV rows: the OSA-CLS converter of the VCR paper (Section III-C) with chip "
        f"{chip.name}'s capacitors, ngspice switches, at {chip.dcv.sample_rate / 1e3:g} kHz.\n")
    return Datasheet(
        block="ota", chip=chip.name, title="Folded-cascode OTA of the OSA-CLS DCV", made_by=this,
        signoff_run=signed, report=report, pins=pins, conditions=conditions, corners=corners,
        nominal_rows=("dc_gain", "ugb", "phase_margin", "supply_current", "dcv_gain_error", "dcv_swing",
                      "dcv_sample_rate", "dcv_nonlinearity"),
        comparison=three_way(OTA_FIGURES, corners, predicted, schematic, extracted),
        comparison_runs=(RunNote(f"dunrake size ota --cfg {request.cfg} (the prediction)", commit), run(sch_req)),
        model=_model_section(out, RunNote(f"dunrake views ota --cfg {request.cfg}", commit)),
        plots=(Plot("bode.png", "Open-loop Bode plot of the extracted OTA at the three corners", run(ext_req)),
               Plot("dcv_gain_error.png", "DCV gain error against output level, extracted OTA", run(dcv_req)),
               Plot("offset_hist.png", f"Input offset over {MISMATCH_SAMPLES} mismatch samples at tt, extracted OTA",
                    run(ext_req))),
        not_run=("the crossing corners (slow and cold, fast and hot at the low supply, the passives against "
                 "the devices): in the crossing corners' document, not here",
                 "noise, slew rate and settling: the specification has no row for them"))


def _pump_sheet(blk, request, this, signed, report, pins, corners, keep, commit) -> Datasheet:
    from ..bench_pump import pump_bench_command
    chip = request.chip
    out = Path("build") / chip.name / "pump"
    run = lambda req: RunNote(f"dunrake bench pump --cfg {req.cfg} --corners {req.corners} --mc {req.mc} "
                              f"--netlist {req.netlist}", commit)
    sch_req = _bench(pump_bench_command, blk, request, keep / "schematic", ("bench.csv", "bench.md"),
                     netlist="schematic", corners=SPEC_CORNERS, mc=0)
    ext_req = _bench(pump_bench_command, blk, request, keep, ("bench.csv", "vexe_cycles.png"),
                     netlist="extracted", corners=SPEC_CORNERS, mc=0)
    predicted = {c: {"vexe_v": v["vexe_v"]} for c, v in read_pump_prediction(out / "prediction.md").items()}
    schematic = _nominal(read_bench_csv(keep / "schematic" / "bench.csv"))
    extracted = _nominal(read_bench_csv(keep / "bench.csv"))
    figures = (("vexe_v", "V", "%"), ("mos_stress_v", "V", "%"), ("junction_forward_v", "V", "%"))
    conditions = markdown_table(
        ["corner", "process", "vdd V", "temperature C", "resistors, capacitors"],
        [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", f"{c.res}, {c.cap}"] for c in _spec_corners(blk)]) + (
        f"\nClock {chip.pump.clock_min / 1e3:g} kHz at clk, rail to rail; a switched load of "
        f"{chip.pump.c_load * 1e12:g} pF at vexe, charged in the clock's high half and emptied in its low "
        f"half, as the readout's sensing capacitors; from a supply ramp to steady state.\n")
    return Datasheet(
        block="pump", chip=chip.name, title="Excitation charge pump", made_by=this, signoff_run=signed,
        report=report, pins=pins, conditions=conditions, corners=corners,
        nominal_rows=("vexe_typical", "vexe_slow", "mos_stress", "junction_forward", "junction_forward_startup",
                      "load_capacitance", "clock", "nmos_isolated", "pump_current"),
        comparison=three_way(figures, corners, predicted, schematic, extracted)
        + "\nPredicted: eq. 8 of the VCR paper (Section III-A) with each corner's MIM density; the extracted "
          "column is " + run(ext_req).cite() + " (the load deck signoff runs, on the same extracted netlist).\n",
        comparison_runs=(RunNote(f"dunrake size pump --cfg {request.cfg} (eq. 8)", commit), run(sch_req)),
        model=_model_section(out, RunNote(f"dunrake views pump --cfg {request.cfg}", commit)),
        plots=(Plot("vexe_cycles.png", "V_EXE by clock period from the supply ramp, extracted pump, three corners",
                    run(ext_req)),),
        not_run=("the crossing corners: in the crossing corners' document, not here",
                 "mismatch: the pump's rows ask none"))


def _spec_corners(blk):
    from ..spec import load_spec
    return load_spec(blk.limits).corners
