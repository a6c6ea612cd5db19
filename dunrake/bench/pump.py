"""`dunrake bench pump`: the pump's load deck (build/NAME/benches/pump_load.sp) on the sized schematic
or the extracted netlist, at the named corners and over mismatch samples at the typical corner,
held to the load rows of signoff/pump.limits.toml. Not a sign-off."""
from __future__ import annotations

import re
import sys

import numpy as np

from ..design import read_design, write_whole
from ..spec import Row, Spec
from .judge import (BenchError, Judged, Measured, Outcome, Run, _num, _png, csv_text, extract, figure_tables, judge_at_corners,
                    judge_over_samples, not_a_signoff, outcome_of, plan_runs, run_benches, sample_count, setup,
                    spread)
from .pump_deck import (BENCH, PUMP_CYCLES, PUMP_FIGURES, PUMP_SETTLED_PCT, PUMP_WINDOW, deck_period_us, run_label,
                        settled, simulate_load)


OUTPUTS = ("bench.md", "bench.csv", "vexe_cycles.png")


# STEADY STATE


def unsettled(items: list[Run], measured: list[Measured]) -> list[str]:
    """The runs whose V_EXE had not settled by the end, each with its last change."""
    return [f"{run_label(item)} ({_num(result.values['vexe_change_pct'])} %)"
            for item, result in zip(items, measured) if not settled(result.values)]


def steady_table(items: list[Run], measured: list[Measured]) -> str:
    lines = ["| run | vexe_v (V) | vexe_change_pct (%) | steady state |", "|---|---|---|---|"]
    for item, result in zip(items, measured):
        figures = result.values
        lines.append(f"| {run_label(item)} | {_num(figures['vexe_v'])} | {_num(figures['vexe_change_pct'])} | "
                     f"{'settled' if settled(figures) else 'not settled'} |")
    return "\n".join(lines) + "\n"


# JUDGING

def load_rows(spec: Spec) -> tuple[Row, ...]:
    return tuple(row for row in spec.rows if row.bench == BENCH)


def judge_load_rows(spec: Spec, outcome: Outcome) -> tuple[list[Judged], list[str]]:
    """Each load row at each of its corners run (a crossing corner when the row holds at every
    corner of the specification) and, with samples, each row that holds at the typical corner over
    the samples there: every sample must hold, though the rows ask nominal runs. A line for each row
    left out, saying why."""
    if not load_rows(spec):
        raise BenchError(f"{spec.source}: no [[spec]] row of figure {BENCH}.*; nothing for `dunrake bench pump` to judge")
    judged, left = [], []
    count = sample_count(outcome)
    every = tuple(c.name for c in spec.corners)
    for row in spec.rows:
        if row.bench != BENCH:
            left.append(f"{row.name} ({row.figure}): no {row.bench} bench in `dunrake bench pump`")
            continue
        if row.samples is not None:
            left.append(f"{row.name} ({row.figure}): asks {row.samples} mismatch samples, which the pump's "
                        "bench does not judge")
            continue
        found, missing = judge_at_corners(row, outcome, every)
        judged += found
        left += missing
        if count and outcome.typical in row.corners:
            judged.append(judge_over_samples(row, outcome, "mismatch; the row asks nominal runs"))
    return judged, left


def verdict_line(judged: list[Judged]) -> str:
    """How many judgements of the gating rows missed, and of the stretch rows, which gate nothing."""
    gating = [item for item in judged if not item.row.stretch]
    stretch = [item for item in judged if item.row.stretch]
    name = lambda items: ", ".join(f"{item.row.name} at {item.where}" for item in items if not item.met)
    missed = [item for item in gating if not item.met]
    line = (f"{len(missed)} of {len(gating)} judgements missed: {name(gating)}." if missed else
            f"All {len(gating)} judgements met.")
    stretch_missed = [item for item in stretch if not item.met]
    if stretch:
        line += (f" Stretch rows, printed and gating nothing: {len(stretch_missed)} of {len(stretch)} missed"
                 + (f": {name(stretch)}." if stretch_missed else "."))
    return line


def spread_table(outcome: Outcome) -> str:
    """Least, mean, greatest and sigma of every figure over the mismatch samples."""
    lines = ["| figure | least | mean | greatest | sigma |", "|---|---|---|---|---|"]
    for name in PUMP_FIGURES:
        s = spread(outcome.samples[name])
        lines.append(f"| {name} | {_num(s.least)} | {_num(s.mean)} | {_num(s.greatest)} | {_num(s.sigma)} |")
    return "\n".join(lines) + "\n"


# PLOT

def cycles_png(cycles: dict[str, tuple[np.ndarray, np.ndarray]], rows: tuple[Row, ...], title: str) -> bytes:
    """V_EXE at the end of each charging half against the clock period, one line a corner, with the
    V_EXE rows' limits dashed in the colour of their corner (grey for a corner not plotted)."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(5.5, 3.6), dpi=80, layout="constrained")
    axes = figure.subplots()
    colours = {}
    for corner, (period, vexe) in cycles.items():
        [line] = axes.plot(period, vexe, marker="o", markersize=2, linewidth=1, label=corner)
        colours[corner] = line.get_color()
    for row in rows:
        if row.min is not None:
            colour = next((colours[c] for c in row.corners if c in colours), "grey")
            axes.axhline(row.min, color=colour, linestyle="--", linewidth=0.8,
                         label=f"{row.name} at least {row.min:g} V ({', '.join(row.corners)})")
    axes.set_xlabel("clock period")
    axes.set_ylabel("V_EXE at the end of the charging half, V")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return _png(figure)


# THE COMMAND

def pump_bench_command(block, request) -> int:
    """`dunrake bench pump`: the load deck at the named corners on the pump's schematic, or with
    --netlist extracted on the extracted netlist of a fresh `signoff extract` of build/NAME/pump/pump.gds,
    and, with --mc N, over samples 1..N at the typical corner (the rows ask none; the samples show the
    spread of every figure and hold each row of the typical corner); tables against the load rows in
    build/NAME/pump/bench.md, every figure in bench.csv, V_EXE by clock period in vexe_cycles.png.
    Exit 0 when every run ran and settled (not a sign-off: a row missed is in the table), 1 an
    extraction or a run failed or did not settle, 2 bad input (with --netlist extracted: no layout,
    or a layout whose pumping capacitors are not the sizing's)."""
    from .. import netlist as netlists
    from ..size.pump import RecordError, layout_units
    from ..sources import file_sha, sources_sha

    found = setup(block, request, "bench_pump")
    if isinstance(found, str):
        print(f"dunrake bench: {found}", file=sys.stderr)
        return 2
    spec, corners, typical, out, runs = found.spec, found.corners, found.typical, found.out, found.runs
    names = [corner.name for corner in corners]
    chip = request.chip.name
    extracted = request.netlist == "extracted"
    deck = out / "benches" / "pump_load.sp"
    layout = out / "pump" / "pump.gds"
    if extracted and not layout.is_file():
        print(f"dunrake bench pump: --netlist extracted: {layout}: no layout to extract; run "
              f"`dunrake layout pump --cfg {request.cfg}` first", file=sys.stderr)
        return 2
    for name in OUTPUTS:    # a table of an earlier run is never read as this one's
        (out / "pump" / name).unlink(missing_ok=True)
    try:
        if not deck.is_file():
            raise BenchError(f"{deck}: not built yet; run `dunrake size pump --cfg {request.cfg}` first")
        deck_period_us(deck)
        netlist = (extract(block.config, chip, out, runs, request.cfg, "pump") if extracted
                   else out / "pump" / "pump.spice")
    except BenchError as exc:
        print(f"dunrake bench pump: {exc}", file=sys.stderr)
        return 1
    units = None
    if extracted:       # the extracted netlist of a layout drawn before the last sizing is not the pump sized
        design_path = out / "pump" / "design.json"
        try:
            units = layout_units(netlist, read_design(design_path), design_path, request.cfg)
        except RecordError as exc:
            print(f"dunrake bench pump: {exc}", file=sys.stderr)
            return 2
    try:
        items = plan_runs(netlist, {BENCH: deck}, corners, typical, request.mc, runs,
                          nominal=(BENCH,), sampled=(BENCH,))
        measured = run_benches(items, label="pump load bench", simulate_run=simulate_load, block="pump")
        outcome = outcome_of(items, measured, typical)
        judged, left = judge_load_rows(spec, outcome)
        vexe_rows = tuple(row for row in load_rows(spec) if row.measure == "vexe_v")
        plot = cycles_png({item.corner.name: result.cycles for item, result in zip(items, measured)
                           if result.cycles is not None}, vexe_rows,
                          f"Pump V_EXE by clock period, {request.netlist}, {chip}")
    except BenchError as exc:
        print(f"dunrake bench pump: {exc}", file=sys.stderr)
        return 1

    command = (f"dunrake bench pump --cfg {request.cfg} --corners {request.corners} --mc {request.mc} "
               f"--netlist {request.netlist}")
    inputs = (layout, netlist, deck) if extracted else (netlist, deck)
    head = netlists.header(command, {str(path): file_sha(path) for path in inputs}, sources_sha())
    count = sample_count(outcome)
    restless = unsettled(items, measured)
    lines = [f"<!-- {head} -->",
             f"# Pump load bench on the {request.netlist} netlist: {', '.join(names)}; "
             f"{count} mismatch samples at {typical.name}", "",
             not_a_signoff(request, chip, block.config), "",
             "The open-loop cross-coupled excitation charge pump of \"Voltage Control Ratiometric Readout Technique "
             "with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer\" "
             f"(Section III-A), from a supply ramp through {PUMP_CYCLES} clock periods on its switched load. V_EXE "
             "is the load's voltage at the end of the last charging half; vexe_change_pct is how much the last "
             f"period moved it, and a run is in steady state when that is under {PUMP_SETTLED_PCT:g} %. The junction "
             f"figure is taken over the last {PUMP_WINDOW} periods, the stress and start-up figures over the whole run.",
             "",
             f"Run: netlist {netlist}"
             + (f", from a fresh `signoff extract {block.config} -D cfg={chip}` of {layout} ({units} MIM units "
                "a pumping capacitor)" if extracted else "")
             + f"; the deck {deck} at each corner ({', '.join(names)})"
             + (f" and over samples 1 to {request.mc} at {typical.name}, sample k with .option seed = k on the "
                f"{typical.process}_mm models; the rows ask no mismatch samples, so the samples show the spread "
                f"and hold each row of {typical.name}" if request.mc else "")
             + f"; one ngspice process a run, folders under {runs}/. Every figure of every run is in "
             f"{out / 'pump' / 'bench.csv'}; {out / 'pump' / 'vexe_cycles.png'} plots V_EXE at the end of each "
             "charging half against the clock period, one line a corner. Not run: "
             + ("" if extracted else "the extracted netlist (`--netlist extracted`) and ")
             + f"the wells check (`dunrake check wells pump --cfg {request.cfg}`).", "",
             f"The sizing predicts V_EXE by eq. 8 ({out / 'pump' / 'prediction.md'}); this bench does not compare "
             "with it; `dunrake study pump` holds the pump to eq. 8 at C_CP = 20 C_L and 5 C_L.", "",
             "## Steady state", "", steady_table(items, measured)]
    if restless:
        lines += [f"Not settled: {', '.join(restless)}; their figures are not steady state.", ""]
    lines += [verdict_line(judged), ""]
    if left:
        lines += ["Rows not judged here:", ""] + [f"- {line}" for line in left] + [""]
    lines.append(figure_tables(judged))
    if count:
        lines += [f"## Spread over {count} mismatch samples at {typical.name}", "", spread_table(outcome)]
    table = "\n".join(lines).rstrip("\n") + "\n"

    write_whole(out / "pump" / "bench.csv", csv_text(items, measured))
    write_whole(out / "pump" / "vexe_cycles.png", plot)
    write_whole(out / "pump" / "bench.md", table)
    print(table)
    if restless:
        print(f"dunrake bench pump: not settled: {', '.join(restless)}: the last period moved V_EXE by "
              f"{PUMP_SETTLED_PCT:g} % or more, so the rows' figures are not steady state", file=sys.stderr)
        return 1
    return 0
