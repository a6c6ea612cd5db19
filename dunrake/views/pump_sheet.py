"""The pump's datasheet sections (the pump row's sheet step of `dunrake views pump --datasheet`):
its load deck on the schematic and the extracted netlist against eq. 8."""
from __future__ import annotations

from pathlib import Path

from ..bench.figures import figure
from .datasheet import Datasheet, Plot, RunNote, read_bench_csv, read_pump_prediction, three_way
from .sheets import SPEC_CORNERS, Signed, bench_note, conditions, model_section, nominal

COMPARED = ("vexe_v", "mos_stress_v", "junction_forward_v")     # of the load deck, predicted against extracted


def pump_sheet(blk, request, signed: Signed) -> Datasheet:
    from ..bench.pump import pump_bench_command
    chip, keep, commit, corners = request.chip, signed.keep, signed.commit, signed.corners
    out = Path("build") / chip.name / "pump"
    sch_run = bench_note(pump_bench_command, "pump", blk, request, keep / "schematic", ("bench.csv", "bench.md"),
                         commit, netlist="schematic", corners=SPEC_CORNERS, mc=0)
    ext_run = bench_note(pump_bench_command, "pump", blk, request, keep, ("bench.csv", "vexe_cycles.png"), commit,
                         netlist="extracted", corners=SPEC_CORNERS, mc=0)
    predicted = {c: {"vexe_v": v["vexe_v"]} for c, v in read_pump_prediction(out / "prediction.md").items()}
    schematic = nominal(read_bench_csv(keep / "schematic" / "bench.csv"))
    extracted = nominal(read_bench_csv(keep / "bench.csv"))
    condition_text = conditions(
        blk, f"\nClock {chip.pump.clock_min / 1e3:g} kHz at clk, rail to rail; a switched load of "
        f"{chip.pump.c_load * 1e12:g} pF at vexe, charged in the clock's high half and emptied in its low "
        f"half, as the readout's sensing capacitors; from a supply ramp to steady state.\n")
    return Datasheet(
        block="pump", chip=chip.name, title="Excitation charge pump", made_by=signed.this,
        signoff_run=signed.signoff, report=signed.report, pins=signed.pins, conditions=condition_text,
        corners=corners,
        nominal_rows=("vexe_typical", "vexe_slow", "mos_stress", "junction_forward", "junction_forward_startup",
                      "load_capacitance", "clock", "nmos_isolated", "pump_current"),
        comparison=three_way(tuple(figure(name, "load") for name in COMPARED), corners, predicted, schematic, extracted)
        + "\nPredicted: eq. 8 of the VCR paper (Section III-A) with each corner's MIM density, from the "
          "sizing's prediction table.\n",
        comparison_runs=(RunNote(f"dunrake size pump --cfg {request.cfg}", commit), sch_run),
        extracted_from=f"{ext_run.cite()}, the load deck signoff runs, on a netlist extracted from the same "
                       f"layout",
        model=model_section(out, RunNote(f"dunrake views pump --cfg {request.cfg}", commit)),
        plots=(Plot("vexe_cycles.png", "V_EXE by clock period from the supply ramp, extracted pump, three corners",
                    ext_run),),
        not_run=("the crossing corners: in the crossing corners' document, not here",
                 "mismatch: the pump's rows ask none"))
