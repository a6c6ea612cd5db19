"""A block's datasheet (designs/NAME/BLOCK/datasheet.md): written after `signoff run` from its report
(the specification table and every value it judged) and from dunrake's own bench runs, each figure
naming the run that made it and printed to the digits of the table of figures (dunrake.bench.figures).
The text is made here from plain records; the runs are made by views/sheets.py and the block's sheet
step. It names a run and a commit, so it is never among signoff's [[rebuilt]] views."""
from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..bench.figures import FIGURES, Figure, figure, shown

SHEET = "datasheet"     # designs/NAME/BLOCK/datasheet.md, its plots in designs/NAME/BLOCK/datasheet/


class DatasheetError(Exception):
    """An input the datasheet needs is missing or garbled; the message names the file and key."""


# RECORDS

@dataclass(frozen=True)
class RunNote:
    """What made a set of figures: the command and the commit it ran on."""
    command: str
    commit: str

    def cite(self) -> str:
        return f"`{self.command}` on commit {self.commit}"


@dataclass(frozen=True)
class SignoffReport:
    folder: Path
    name: str                   # BLOCK-CHIP
    version: str
    verdict: str                # PASS, OPEN, FAIL
    table: str                  # signoff's spec/table.md, as it wrote it
    values: tuple[tuple[str, str, float, str], ...]   # row, where, value, unit (spec/values.csv)


def read_signoff(folder: Path) -> SignoffReport:
    """report.json, spec/table.md and spec/values.csv of one `signoff run`'s folder."""
    folder = Path(folder)
    report = folder / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report}: no signoff report; run `signoff run` first") from None
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{report}: not JSON: {exc}") from None
    for key in ("name", "version", "verdict"):
        if not isinstance(data.get(key), str):
            raise DatasheetError(f"{report}: key {key} missing or not a string")
    table = folder / "spec" / "table.md"
    if not table.is_file():
        raise DatasheetError(f"{table}: no specification table in the signoff run")
    text = table.read_text()
    if not text.startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{table}: first line {text.splitlines()[0] if text else ''!r} is not signoff's table head")
    values_path = folder / "spec" / "values.csv"
    values = []
    try:
        with open(values_path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{values_path}: no values in the signoff run") from None
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{values_path}: first line {rows[0] if rows else ''} is not row,where,value,unit")
    for number, row in enumerate(rows[1:], 2):
        try:
            value = float(row[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{values_path}: line {number}: value {row[2] if len(row) > 2 else ''!r} "
                                 f"is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{values_path}: line {number}: value {row[2]!r} is not finite")
        values.append((row[0], row[1], value, row[3]))
    return SignoffReport(folder, data["name"], data["version"], data["verdict"], text, tuple(values))


def read_bench_csv(path: Path) -> dict[tuple[str, str], dict[str, float]]:
    """(corner, sample) -> figure -> value of a bench's csv (corner,sample,figure,value)."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no bench figures") from None
    if not rows or rows[0] != ["corner", "sample", "figure", "value"]:
        raise DatasheetError(f"{path}: first line {rows[0] if rows else ''} is not corner,sample,figure,value")
    out: dict[tuple[str, str], dict[str, float]] = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 4:
            raise DatasheetError(f"{path}: line {number}: {len(row)} fields, expected 4")
        try:
            value = float(row[3])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {row[2]} = {row[3]!r} is not a number") from None
        out.setdefault((row[0], row[1]), {})[row[2]] = value
    return out


# TABLES

def markdown_table(head: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def num(value: float | None, digits: int = 4) -> str:
    return "-" if value is None else f"{value:.{digits}g}"


def row_figure(row: str, unit: str) -> Figure | None:
    """The figure the specification's row judges, where the table of figures names one in the row's unit."""
    found = [f for f in FIGURES if f.row == row and f.unit == unit]
    return found[0] if len(found) == 1 else None


def per_corner(report: SignoffReport, rows: tuple[str, ...], corners: tuple[str, ...]) -> str:
    """The extracted value of each nominal row at each corner, as signoff judged it, to the digits of
    the row's figure (4 significant digits for a row no figure names)."""
    found = {(row, where): (value, unit) for row, where, value, unit in report.values}
    body = []
    for row in rows:
        cells = [found.get((row, corner)) for corner in corners]
        if all(c is None for c in cells):
            continue
        unit = next(c[1] for c in cells if c is not None)
        fig = row_figure(row, unit)
        values = [c[0] if c else None for c in cells]
        body.append([row, unit] + [shown(v, fig.name, fig.bench) if fig else num(v) for v in values])
    return markdown_table(["row", "unit", *corners], body)


ABSOLUTE_UNITS = ("dB", "deg")  # told apart by their difference; every other unit by its ratio, in %


def three_way(figures: tuple[Figure, ...], corners: tuple[str, ...],
              predicted: dict[str, dict[str, float]], schematic: dict[str, dict[str, float]],
              extracted: dict[str, dict[str, float]]) -> str:
    """figure x corner: predicted, schematic, extracted (each to the figure's digits), and extracted
    against predicted."""
    body = []
    for f in figures:
        for corner in corners:
            p = predicted.get(corner, {}).get(f.name)
            s = schematic.get(corner, {}).get(f.name)
            e = extracted.get(corner, {}).get(f.name)
            if f.unit in ABSOLUTE_UNITS:
                diff = "-" if p is None or e is None else f"{e - p:+.{f.digits}f} {f.unit}"
            else:
                diff = "-" if p is None or e is None or p == 0 else f"{100 * (e - p) / p:+.2f} %"
            body.append([f.name, corner, f.unit] + [shown(v, f.name, f.bench) for v in (p, s, e)] + [diff])
    return markdown_table(["figure", "corner", "unit", "predicted", "schematic", "extracted",
                           "extracted - predicted"], body)


# the AC figure, the prediction's sigma of it, its losing side (-1: the row holds it from below)
SPREAD_FIGURES = (("ugb_mhz", "ugb_sigma_mhz", -1), ("supply_current_ua", "supply_sigma_ua", +1),
                  ("phase_margin_deg", "phase_margin_sigma_deg", -1), ("dc_gain_db", "dc_gain_sigma_db", -1))
SIGMA_TOLERANCE = 0.30      # the samples' sigma against the predicted, as `dunrake bench ota` holds it


def spread_table(predicted: dict[str, dict[str, float]], figures: dict[tuple[str, str], dict[str, float]],
                 corners: tuple[str, ...]) -> str:
    """figure x corner: the prediction's value and sigma, the samples' count, mean, sigma, least and
    greatest, the mean moved 3 sigma to the row's losing side, and the samples' sigma against the
    predicted (held within SIGMA_TOLERANCE for the UGB and the supply current). figures is a bench
    csv as read_bench_csv reads it; a corner without samples is left out, a predicted sigma missing
    where samples are raises DatasheetError naming the corner and key."""
    import statistics
    body = []
    for name, key, side in SPREAD_FIGURES:
        unit = figure(name, "ac").unit
        for corner in corners:
            values = [found[name] for (c, sample), found in figures.items()
                      if c == corner and sample != "" and name in found]
            if len(values) < 2:
                continue
            if key not in predicted.get(corner, {}) or name not in predicted.get(corner, {}):
                raise DatasheetError(f"the prediction: corners.{corner}.{key} missing where {len(values)} samples ran")
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            p_value, p_sigma = predicted[corner][name], predicted[corner][key]
            ratio = sigma / p_sigma - 1 if p_sigma > 0 else math.inf
            held = name in ("ugb_mhz", "supply_current_ua")
            verdict = ("inside" if abs(ratio) <= SIGMA_TOLERANCE else "outside") if held else "not held"
            body.append([name, corner, unit, shown(p_value, name, "ac"), shown(p_sigma, key, "sigma"),
                         str(len(values)), shown(mean, name, "ac"), shown(sigma, key, "sigma"),
                         shown(min(values), name, "ac"), shown(max(values), name, "ac"),
                         shown(mean + 3 * side * sigma, name, "ac"), f"{100 * ratio:+.1f} %", verdict])
    return markdown_table(["figure", "corner", "unit", "predicted", "predicted sigma", "samples", "mean",
                           "sigma", "least", "greatest", "mean 3 sigma to the losing side",
                           "sigma against predicted", f"within {100 * SIGMA_TOLERANCE:g} %"], body)


def read_prediction_json(path: Path) -> dict[str, dict[str, float]]:
    """corner -> figure -> value of the OTA sizing's prediction.json."""
    from ..bench.judge import BenchError
    from ..bench.ota import read_prediction
    try:
        return read_prediction(Path(path))
    except BenchError as exc:
        raise DatasheetError(str(exc)) from None


PUMP_PREDICTION_HEAD = "| corner | vdd V | C_CP pF | V_EXE V |"


def read_pump_prediction(path: Path) -> dict[str, dict[str, float]]:
    """corner -> {vexe_v, c_cp_pf} of the pump sizing's prediction table (eq. 8 at each corner)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pump prediction; run `dunrake size pump` first")
    lines = path.read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith(PUMP_PREDICTION_HEAD)), None)
    if start is None:
        raise DatasheetError(f"{path}: no table whose head starts {PUMP_PREDICTION_HEAD!r}")
    out: dict[str, dict[str, float]] = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        try:
            out[cells[0]] = {"c_cp_pf": float(cells[2]), "vexe_v": float(cells[3])}
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: prediction line {line!r}: C_CP or V_EXE is not a number") from None
    if not out:
        raise DatasheetError(f"{path}: the prediction table has no corner")
    return out


# THE DATASHEET

PIN_NOTES = {
    "vdd": "supply", "vss": "ground", "inp": "non-inverting input", "inn": "inverting input",
    "out": "output (single-ended, high impedance)", "ibias": "reference current input (1 uA in)",
    "clk": "clock (rail to rail at vdd)", "vexe": "excitation output (about 3 vdd unloaded)",
}


@dataclass(frozen=True)
class Plot:
    file: str                   # name beside the datasheet, in its folder
    caption: str
    run: RunNote


@dataclass(frozen=True)
class Datasheet:
    block: str
    chip: str
    title: str
    made_by: RunNote            # the datasheet command itself
    signoff_run: RunNote
    report: SignoffReport
    pins: tuple[tuple[str, str, str], ...]          # name, direction, what it is
    conditions: str             # markdown
    corners: tuple[str, ...]    # the specification's, in its order
    nominal_rows: tuple[str, ...]
    comparison: str             # markdown: predicted against schematic against extracted
    comparison_runs: tuple[RunNote, ...]
    extracted_from: str         # where the extracted column comes from
    model: str                  # markdown: the behavioural model against the transistors
    plots: tuple[Plot, ...]
    not_run: tuple[str, ...]
    characterisation: str = ""     # markdown: the figures no row holds, naming their run; "" leaves it out
    spread: str = ""               # markdown: predicted spread against the samples; "" leaves it out


def datasheet_text(sheet: Datasheet) -> str:
    folder = SHEET                  # beside the datasheet
    lines = [f"<!-- generated by {sheet.made_by.cite()}; names the runs below, so it is not a rebuilt view -->",
             f"# {sheet.title}: datasheet, chip {sheet.chip}", "",
             f"Sign-off: {sheet.signoff_run.cite()}, signoff {sheet.report.version}: verdict "
             f"{sheet.report.verdict} for {sheet.report.name}. Only SIGNOFF PASS is signed off.", "",
             "## Pins", "", "In the subcircuit's port order.", "",
             markdown_table(["pin", "direction", "what it is"], [list(p) for p in sheet.pins]),
             "## Operating conditions", "", sheet.conditions.rstrip("\n"), "",
             "## Specification after extraction", "",
             f"signoff's table of {sheet.signoff_run.cite()}: the worst extracted figure of each row over "
             "the specification's corners, or over 30 mismatch samples at tt for the *_mismatch and "
             "offset rows and at ss_1v62_85 and ff_1v98_m40 for the *_mismatch_corners rows.", "",
             sheet.report.table.rstrip("\n"), "",
             "Each nominal row at each corner, from the same run's values:", "",
             per_corner(sheet.report, sheet.nominal_rows, sheet.corners).rstrip("\n"), "",
             "## Predicted against schematic against extracted", "",
             "Runs: " + "; ".join(r.cite() for r in sheet.comparison_runs) + ". The extracted column: "
             + sheet.extracted_from + ".", "", sheet.comparison.rstrip("\n"), "",
             *(["## Spread over mismatch: predicted against the samples", "", sheet.spread.rstrip("\n"), ""]
               if sheet.spread else []),
             *(["## Characterisation (figures the specification does not hold)", "",
                sheet.characterisation.rstrip("\n"), ""] if sheet.characterisation else []),
             "## Behavioural model against the transistors", "", sheet.model.rstrip("\n"), "",
             "## Plots", ""]
    for plot in sheet.plots:
        lines += [f"![{plot.caption}]({folder}/{plot.file})", "", f"{plot.caption}: {plot.run.cite()}.", ""]
    lines += ["## Not run", ""] + [f"- {item}" for item in sheet.not_run] + [""]
    return "\n".join(lines)


def pins_of(ports: tuple[str, ...], directions: dict[str, str]) -> tuple[tuple[str, str, str], ...]:
    missing = [p for p in ports if p not in directions or p not in PIN_NOTES]
    if missing:
        raise DatasheetError(f"ports {missing}: no direction or description in the datasheet's tables")
    return tuple((p, directions[p], PIN_NOTES[p]) for p in ports)

