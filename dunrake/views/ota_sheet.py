"""The OTA's datasheet sections (the OTA row's sheet step of `dunrake views ota --datasheet`): its
benches on the schematic and the extracted netlist, the DCV deck, the characterisation and the
spread over mismatch."""
from __future__ import annotations

from pathlib import Path

from ..bench.figures import figure, names
from .datasheet import (Datasheet, DatasheetError, Plot, RunNote, read_bench_csv, read_prediction_json, spread_table,
                        three_way)
from .sheets import (MISMATCH_SAMPLES, SPEC_CORNERS, Signed, bench_note, conditions, model_section, nominal,
                     signoff_nominal)


def characterisation_section(csv_path: Path, run: RunNote, c_load: float) -> str:
    """The characterisation's table (figure by corner) and how each figure is taken, from the
    characterise.csv of run; c_load is the decks' load, F."""
    from ..bench.characterise import CharacteriseError, figure_table, method_lines, read_csv
    try:
        found = read_csv(csv_path)
    except CharacteriseError as exc:
        raise DatasheetError(str(exc)) from None
    return (f"From {run.cite()}, on a netlist extracted from the same layout by its own `signoff extract`. No row "
            "of the specification holds these figures and they gate nothing.\n\n" + figure_table(found)
            + "\nHow each figure is taken:\n\n" + "\n".join(method_lines(c_load)) + "\n")


def start_up_sentence(report, corners: tuple[str, ...]) -> str:
    """How the OTA starts, with the greatest start time of each start-up row over the corners, as
    signoff judged it in the report; DatasheetError naming a row the report lacks at a corner."""
    from ..bench.ota import STARTUP_BAND_MV, STARTUP_RAMP_US
    startup = tuple(figure(name, "startup") for name in names("startup"))
    found = signoff_nominal(report, corners, startup)
    greatest = {}
    for f in startup:
        values = [found.get(corner, {}).get(f.name) for corner in corners]
        if any(value is None for value in values):
            raise DatasheetError(f"signoff's report: row {f.row} not at every corner ({', '.join(corners)})")
        greatest[f.name] = max(values)
    return (f"The OTA starts with its reference from vdd, one that cannot rise above vdd (the start-up deck's PMOS "
            f"mirror): out stays within {STARTUP_BAND_MV:g} mV of vdd/2 from "
            f"{greatest['startup_ramp_us']:.2f} us after the start of a {STARTUP_RAMP_US:g} us supply ramp, and "
            f"from {greatest['startup_release_us']:.2f} us after a release from the bias loop's zero-current "
            f"state, the greatest over the three corners (rows startup_ramp and startup_release below).")


def ota_conditions(chip, report, corners: tuple[str, ...]) -> str:
    """The OTA's own operating conditions, after the corners' table: load, reference, input, start-up
    and the DCV rows' converter."""
    return (f"\nLoad {chip.ota.c_load * 1e12:g} pF at out; 1 uA into ibias from vdd (the reference); input common "
            f"mode vdd/2. Every figure is taken with exactly 1 uA into ibias; no tolerance of the reference "
            f"current is covered. {start_up_sentence(report, corners)} The DCV rows: the OSA-CLS converter of "
            f"the VCR paper (Section III-C) with chip {chip.name}'s capacitors, ngspice switches, at "
            f"{chip.dcv.sample_rate / 1e3:g} kHz.\n")


def ota_sheet(blk, request, signed: Signed) -> Datasheet:
    from ..bench.characterise import CORNERS as CHARACTERISE_CORNERS, characterise_command
    from ..bench.dcv import dcv_command
    from ..bench.ota import bench_command
    chip, keep, commit, corners = request.chip, signed.keep, signed.commit, signed.corners
    out = Path("build") / chip.name / "ota"
    sch_run = bench_note(bench_command, "ota", blk, request, keep / "schematic", ("bench.csv", "bench.md"), commit,
                         netlist="schematic", corners=SPEC_CORNERS, mc=0)
    ext_run = bench_note(bench_command, "ota", blk, request, keep, ("bench.csv", "bode.png", "offset_hist.png"),
                         commit, netlist="extracted", corners=SPEC_CORNERS, mc=MISMATCH_SAMPLES)
    dcv_run = bench_note(dcv_command, "dcv", blk, request, keep, ("bench_dcv.csv", "dcv_gain_error.png"), commit,
                         netlist="extracted", corners=SPEC_CORNERS, mc=0)
    char_run = bench_note(characterise_command, "ota --characterise", blk, request, keep,
                          ("characterise.csv", "characterise.md"), commit, netlist="extracted",
                          corners=CHARACTERISE_CORNERS, mc=0)
    predicted = read_prediction_json(out / "prediction.json")
    schematic = nominal(read_bench_csv(keep / "schematic" / "bench.csv"))
    ac = tuple(figure(name, "ac") for name in names("ac"))
    extracted = signoff_nominal(signed.report, corners, ac)
    condition_text = conditions(blk, ota_conditions(chip, signed.report, corners))
    return Datasheet(
        block="ota", chip=chip.name, title="Folded-cascode OTA of the OSA-CLS DCV", made_by=signed.this,
        signoff_run=signed.signoff, report=signed.report, pins=signed.pins, conditions=condition_text,
        corners=corners,
        nominal_rows=("dc_gain", "ugb", "phase_margin", "supply_current", "dcv_gain_error", "dcv_swing",
                      "dcv_sample_rate", "dcv_nonlinearity", "startup_ramp", "startup_release"),
        comparison=three_way(ac, corners, predicted, schematic, extracted),
        comparison_runs=(RunNote(f"dunrake size ota --cfg {request.cfg}", commit), sch_run),
        extracted_from=f"{signed.signoff.cite()}, the same run as the specification's table above",
        model=model_section(out, RunNote(f"dunrake views ota --cfg {request.cfg}", commit)),
        plots=(Plot("bode.png", "Open-loop Bode plot of the extracted OTA at the three corners", ext_run),
               Plot("dcv_gain_error.png", "DCV gain error against output level, extracted OTA", dcv_run),
               Plot("offset_hist.png", f"Input offset over {MISMATCH_SAMPLES} mismatch samples at tt, extracted OTA",
                    ext_run)),
        not_run=("the crossing corners (slow and cold, fast and hot at the low supply, the passives against "
                 "the devices): in the crossing corners' document, not here",
                 f"the characterisation (noise, slew rate, settling, output range, CMRR, PSRR) at corners other than "
                 f"{CHARACTERISE_CORNERS.replace(',', ' and ')}, over mismatch samples and on the schematic: the "
                 "specification has no row for these figures"),
        characterisation=characterisation_section(keep / "characterise.csv", char_run, chip.ota.c_load),
        spread=(f"From {ext_run.cite()} (the extracted netlist's samples, seed k for sample k) against "
                f"{RunNote(f'dunrake size ota --cfg {request.cfg}', commit).cite()} (the sizing's spread: each "
                "device's VT shifted by its kit sigma, one at a time). The sizing holds each AC row with its "
                "figure 3 sigma on the row's losing side at every corner; `dunrake bench ota` holds the "
                "samples' sigma of the UGB and the supply current within 30 % of the predicted.\n\n"
                + spread_table(predicted, read_bench_csv(keep / "bench.csv"), corners)))
