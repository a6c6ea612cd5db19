"""`dunrake bench dcv`: the OSA-CLS DCV deck of the OTA block (build/NAME/benches/ota_dcv.sp) on the
sized schematic or the extracted netlist, at the named corners and over mismatch samples at the
typical corner, held to the specification's dcv rows. Not a sign-off."""
from __future__ import annotations

import sys

import numpy as np

from .. import spice
from ..design import write_whole
from ..netlist import template_env, whole
from ..spec import Row, Spec
from . import figures
from .judge import (BenchError, Judged, Outcome, _num, _png, csv_text, figure_tables, judge_at_corners,
                    judge_over_samples, not_a_signoff, outcome_of, plan_runs, run_benches, sample_count, setup)
from .ota import netlist_of

# THE DECK: levels, conversions and the figures it prints
DCV_LEVELS = tuple(range(-4, 5))    # level 0 is the rest output V_0; the others are judged against it
DCV_CONVERSIONS = 8                 # conversions a level from rest; the last one is read
DCV_OUTER = 1.05                    # the ideal outer levels at 1.05 times half the swing, so that the
                                    # measured span reaches the swing through the gain error


def _level_name(level: int) -> str:
    return f"m{-level}" if level < 0 else f"p{level}" if level > 0 else "0"


DCV_JUDGED = tuple(level for level in DCV_LEVELS if level != 0)
DCV_LEVEL_ERRORS = tuple(f"error_pct_{_level_name(level)}" for level in DCV_JUDGED)  # signed, a level each
# the figures of the first print line: the deck's figures in the table, the level errors after them
DCV_FIGURES = tuple(name for name in figures.names("dcv") if name not in DCV_LEVEL_ERRORS)
if figures.names("dcv") != DCV_FIGURES + DCV_LEVEL_ERRORS:
    raise figures.FigureError(f"{figures.TABLE}: bench dcv: the level errors {DCV_LEVEL_ERRORS} do not end it")


def dcv_unit_v(dcv) -> float:
    """The ideal output step of one level over the rest level, V: the outer levels at DCV_OUTER
    times half the chip's swing."""
    return DCV_OUTER * dcv.swing / 2 / max(DCV_LEVELS)


def dcv_control(period_us: float, v_unit: float) -> list[str]:
    """The DCV bench's .control lines: one transient a level from rest, DCV_CONVERSIONS conversions
    long, the output at its end kept in the const plot; then the figures. v_unit is the ideal output
    step of one level, V_R dc_unit / C_D."""
    stop = DCV_CONVERSIONS * period_us
    lines = ["set numdgt=12", "setplot const", f"let dcv_out = vector({len(DCV_LEVELS)})"]
    for index, level in enumerate(DCV_LEVELS):
        lines += [f"* level {level}", f"alterparam level = {level}", "reset",
                  f"tran 1u {stop:g}u 0 10u uic", f"let const.dcv_out[{index}] = v(out)[length(time) - 1]"]
    rest = DCV_LEVELS.index(0)
    lines += ["setplot const", f"let rest_v = dcv_out[{rest}]", f"let level_errors = vector({len(DCV_JUDGED)})"]
    for index, (level, name) in enumerate(zip(DCV_JUDGED, DCV_LEVEL_ERRORS)):
        lines += [f"let {name} = 100*(1 - (dcv_out[{DCV_LEVELS.index(level)}] - rest_v)/({level}*{v_unit!r}))",
                  f"let const.level_errors[{index}] = {name}"]
    lines += ["let gain_error_pct = vecmax(abs(level_errors))",
              "let nonlinearity_pct = vecmax(level_errors) - vecmin(level_errors)",
              f"let swing_v = dcv_out[{len(DCV_LEVELS) - 1}] - dcv_out[0]",
              f"let sample_rate_khz = {1e3 / period_us!r}",
              "print " + " ".join(DCV_FIGURES),
              "print " + " ".join(DCV_LEVEL_ERRORS)]
    return lines


def render_ota_dcv(head: str, chip, i_ref_ua: float) -> str:
    """The OSA-CLS DCV bench of one chip with the transistor OTA, in the signoff deck form."""
    from ..study.dcv import EDGE, switch_model
    d = chip.dcv
    period_us = 1e6 / d.sample_rate
    v_unit = dcv_unit_v(d)                              # V, one level's ideal step
    outer = v_unit * max(DCV_LEVELS)
    dc_unit = v_unit * d.c_d / d.v_r
    return template_env().get_template("benches/ota_dcv.sp.j2").render(
        title="OSA-CLS DCV bench with the transistor OTA (gain_error_pct, nonlinearity_pct, swing_v, "
              "sample_rate_khz; ngspice switches)",
        header=head, cfg=chip.source or chip.name, c_p=repr(d.c_p), c_cm=repr(d.c_cm), c_s=repr(d.c_s),
        c_d=repr(d.c_d), c_osa=repr(d.c_osa), c_h=repr(d.c_h), c_ls=repr(d.c_ls), v_r=repr(d.v_r),
        dc_unit=repr(dc_unit), i_ref_ua=f"{i_ref_ua:g}", switch_model=switch_model(), edge=EDGE,
        period_us=whole(period_us), half=whole(period_us / 2), quarter=whole(period_us / 4),
        outer=f"{outer:g}", swing=f"{d.swing:g}", conversions=DCV_CONVERSIONS,
        control=spice.control(dcv_control(period_us, v_unit)).rstrip("\n"))


BENCH = "dcv"                           # the deck ota_dcv.sp and the rows dcv.FIGURE
OUTPUTS = ("bench_dcv.md", "bench_dcv.csv", "dcv_gain_error.png")


def dcv_rows(spec: Spec) -> tuple[Row, ...]:
    return tuple(row for row in spec.rows if row.bench == BENCH)


def judge_dcv_rows(spec: Spec, outcome: Outcome) -> tuple[list[Judged], list[str]]:
    """Each dcv row at each of its corners run and, with samples, over the samples at the typical
    corner: every sample must hold, though the nominal rows ask no samples; a line for each row
    left out, saying why."""
    if not dcv_rows(spec):
        raise BenchError(f"{spec.source}: no [[spec]] row of figure dcv.*; nothing for `dunrake bench dcv` to judge")
    judged, left = [], []
    count = sample_count(outcome)
    for row in dcv_rows(spec):
        if row.samples is None:
            found, missing = judge_at_corners(row, outcome, tuple(c.name for c in spec.corners))
            judged += found
            left += missing
            if count:
                judged.append(judge_over_samples(row, outcome, "mismatch; the row asks nominal runs"))
        elif count == 0:
            left.append(f"{row.name} ({row.figure}): no mismatch samples run (--mc 0)")
        else:
            asks = f"the row asks {row.samples}" if count != row.samples else ""
            judged.append(judge_over_samples(row, outcome, asks))
    return judged, left


def level_errors(figures: dict[str, float]) -> tuple[float, ...]:
    """The signed errors of one run, in the order of DCV_JUDGED (level -4 .. -1, 1 .. 4)."""
    return tuple(figures[name] for name in DCV_LEVEL_ERRORS)


def level_table(nominal: dict[str, dict[str, float]], unit_v: float) -> str:
    """The signed gain error of each level at each nominal corner, and the rest level."""
    levels = [f"{level * unit_v:+.4g} V" for level in DCV_JUDGED]
    lines = ["| corner | rest_v (V) | " + " | ".join(levels) + " |", "|---" * (len(levels) + 2) + "|"]
    for corner, figures in nominal.items():
        lines.append(f"| {corner} | {_num(figures['rest_v'])} | "
                     + " | ".join(f"{value:+.4g}" for value in level_errors(figures)) + " |")
    return "\n".join(lines) + "\n"


def gain_error_png(errors: dict[str, tuple[float, ...]], unit_v: float, limit_pct: float | None,
                   title: str) -> bytes:
    """Signed gain error (%) against the ideal output over the rest level (V), one line a corner,
    in the form of the paper's Fig. 9. The limit on |gain error| is drawn as red lines at -+ limit_pct
    when it lies within twice the greatest error; further out it would flatten the curves to a line,
    so a note gives it instead."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    volts = np.array(DCV_JUDGED) * unit_v
    figure = Figure(figsize=(5.5, 3.6), dpi=80, layout="constrained")
    axes = figure.subplots()
    for corner, values in errors.items():
        if len(values) != len(DCV_JUDGED):
            raise BenchError(f"{corner}: {len(values)} level errors, {len(DCV_JUDGED)} expected")
        axes.plot(volts, values, marker="o", markersize=3, linewidth=1, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    greatest = max((abs(value) for values in errors.values() for value in values), default=0.0)
    if limit_pct is not None and limit_pct <= 2 * greatest:
        for sign in (1, -1):
            axes.axhline(sign * limit_pct, color="tab:red", linestyle="--", linewidth=1,
                         label=f"|gain error| at most {limit_pct:g} %" if sign > 0 else None)
    elif limit_pct is not None:
        title += f"\nlimit |gain error| at most {limit_pct:g} %, off the scale"
    axes.set_xlabel("ideal output over the rest level, V")
    axes.set_ylabel("gain error, %")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return _png(figure)


def dcv_command(block, request) -> int:
    """`dunrake bench dcv`: the dcv deck at the named corners and over --mc samples at the typical
    corner, on the schematic or the extracted netlist; tables against the dcv rows in
    build/NAME/ota/bench_dcv.md, every figure in bench_dcv.csv, dcv_gain_error.png. Exit 0 when
    every run ran (not a sign-off), 1 a run failed, 2 bad input."""
    from .. import netlist as netlists
    from ..sources import file_sha, sources_sha

    found = setup(block, request, "bench_dcv")
    if isinstance(found, str):
        print(f"dunrake bench: {found}", file=sys.stderr)
        return 2
    spec, corners, typical, out, runs = found.spec, found.corners, found.typical, found.out, found.runs
    names = [corner.name for corner in corners]
    chip = request.chip.name
    deck = out / "benches" / "ota_dcv.sp"
    for name in OUTPUTS:    # a table of an earlier run is never read as this one's
        (out / "ota" / name).unlink(missing_ok=True)
    try:
        if not deck.is_file():
            raise BenchError(f"{deck}: not built yet; run `dunrake size ota --cfg {request.cfg}` first")
        netlist = netlist_of(block, request, out, runs)
        items = plan_runs(netlist, {BENCH: deck}, corners, typical, request.mc, runs,
                          nominal=(BENCH,), sampled=(BENCH,))
        measured = run_benches(items, label="DCV benches")
        outcome = outcome_of(items, measured, typical)
        judged, left = judge_dcv_rows(spec, outcome)
        unit_v = dcv_unit_v(request.chip.dcv)
        gain_rows = [row for row in dcv_rows(spec) if row.measure == "gain_error_pct"]
        plot = gain_error_png({corner: level_errors(figures) for corner, figures in outcome.nominal.items()},
                              unit_v, gain_rows[0].max if gain_rows else None,
                              f"DCV gain error against output, {request.netlist}, {chip}")
    except BenchError as exc:
        print(f"dunrake bench dcv: {exc}", file=sys.stderr)
        return 1

    command = (f"dunrake bench dcv --cfg {request.cfg} --corners {request.corners} --mc {request.mc} "
               f"--netlist {request.netlist}")
    head = netlists.header(command, {str(path): file_sha(path) for path in (netlist, deck)}, sources_sha())
    count = sample_count(outcome)
    missed = [f"{item.row.name} at {item.where}" for item in judged if not item.met]
    outer = max(DCV_LEVELS) * unit_v
    lines = [f"<!-- {head} -->",
             f"# DCV bench on the {request.netlist} netlist: {', '.join(names)}; "
             f"{count} mismatch samples at {typical.name}", "",
             not_a_signoff(request, chip), "",
             "The OSA-CLS DCV of \"Voltage Control Ratiometric Readout Technique with Improved Dynamic Range "
             "and Power-efficiency for Open-loop MEMS Capacitive Accelerometer\" (Section III-C, Fig. 8) with "
             "the transistor OTA and ngspice switches; charge injection is not judged. A run is nine "
             f"transients of {DCV_CONVERSIONS} conversions from rest, levels {min(DCV_LEVELS)} to "
             f"{max(DCV_LEVELS)}; level k's ideal output over the rest level V_0 is k x {unit_v:.6g} V "
             f"(outer levels at -+{outer:.4g} V), and its gain error is 1 - (V_k - V_0) / (k x {unit_v:.6g} V).",
             "",
             f"Run: netlist {netlist}; the deck {deck} at each corner ({', '.join(names)})"
             + (f" and over samples 1 to {request.mc} at {typical.name}, sample k with .option seed = k on the "
                f"{typical.process}_mm models" if request.mc else "")
             + f"; one ngspice process a run, folders under {runs}/. Every figure of every run, the signed "
             f"error of each level included, is in {out / 'ota' / 'bench_dcv.csv'}; "
             f"{out / 'ota' / 'dcv_gain_error.png'} plots the nominal runs' errors against the ideal output, "
             "as the paper's Fig. 9.", "",
             "There is no prediction of the DCV's figures, so none is compared.", "",
             (f"{len(missed)} of {len(judged)} judgements missed: {', '.join(missed)}." if missed else
              f"All {len(judged)} judgements met."), ""]
    if left:
        lines += ["Rows not judged here:", ""] + [f"- {line}" for line in left] + [""]
    lines.append(figure_tables(judged))
    lines += ["## Signed gain error by level (%), nominal runs", "", level_table(outcome.nominal, unit_v)]
    table = "\n".join(lines).rstrip("\n") + "\n"

    write_whole(out / "ota" / "bench_dcv.csv", csv_text(items, measured))
    write_whole(out / "ota" / "dcv_gain_error.png", plot)
    write_whole(out / "ota" / "bench_dcv.md", table)
    print(table)
    return 0
