"""`dunrake bench ota`: the OTA's ac, op, offset and start-up decks on the sized schematic or on the
extracted netlist, at the named corners and over mismatch samples at the corners their rows name, held to the
specification's rows and to the sizing's prediction. Not a sign-off: signoff judges the extracted
netlist in its own runs."""
from __future__ import annotations

import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..design import write_whole
from ..netlist import template_env
from ..spec import Row, Spec
from .figures import names as figure_names
from .judge import (SAMPLE_BENCHES, NOMINAL_BENCHES, BenchError, Judged, Outcome, _limit, _num, _png, csv_text,
                    extract, figure_tables, judge, judge_at_corners, judge_over_samples, not_a_signoff,
                    outcome_of, plan_runs, run_benches, sample_corners_of, sample_count, setup, spread)

AC_FIGURES = figure_names("ac")
OP_FIGURES = figure_names("op")
OFFSET_FIGURES = figure_names("offset")
OTA_BENCHES = ("ac", "op", "offset", "startup")   # the decks of `dunrake bench ota`; dcv is `dunrake bench dcv`
OTA_NOMINAL = NOMINAL_BENCHES + ("startup",)      # run at each named corner
OFFSET_SIGMA = "offset_sigma_mv"        # sigma of offset_mv over the samples
# sigma of a figure over a corner's samples, held to the sizing's predicted sigma
SAMPLE_SIGMAS = {"offset_mv": OFFSET_SIGMA, "ugb_mhz": "ugb_sigma_mhz", "supply_current_ua": "supply_sigma_ua"}


# DECKS

def render_ota_ac(head: str, c_load: float, i_ref_ua: float) -> str:
    return template_env().get_template("benches/ota_ac.sp.j2").render(
        title="OTA open-loop AC bench (dc_gain_db, ugb_mhz, phase_margin_deg, supply_current_ua)",
        header=head, c_load_pf=f"{c_load * 1e12:g}", i_ref_ua=f"{i_ref_ua:g}")


def render_ota_op(head: str, c_load: float, i_ref_ua: float) -> str:
    return template_env().get_template("benches/ota_op.sp.j2").render(
        title="OTA operating-point bench (vgs_input_v, gm_input_us, id_input_ua)",
        header=head, c_load_pf=f"{c_load * 1e12:g}", i_ref_ua=f"{i_ref_ua:g}")


def render_ota_offset(head: str, c_load: float, i_ref_ua: float) -> str:
    return template_env().get_template("benches/ota_offset.sp.j2").render(
        title="OTA offset bench, unity-gain follower at vdd/2 (offset_mv)",
        header=head, c_load_pf=f"{c_load * 1e12:g}", i_ref_ua=f"{i_ref_ua:g}")


# START-UP: a reference from vdd through a PMOS mirror, a supply ramp and a release
STARTUP_MIRROR = (2.0, 2.0)     # the reference's mirror, W and L um
STARTUP_RAMP_US = 1.0           # supply and reference from zero
STARTUP_STOP_US = 101.0         # the run: the ramp and 100 us
STARTUP_STEP_NS = 20.0          # greatest time step: the figures' resolution
STARTUP_BAND_MV = 5.0           # up: out within this of inp to the end of the run
STARTUP_COPIES = (("ramp", "out_ramp", "inp_ramp"), ("release", "out", "inp"))


def startup_control() -> list[str]:
    """One transient of both copies; each copy's figure is the last time its out was outside the
    band, or, when it is still outside at the end, an error line and no figure."""
    band = STARTUP_BAND_MV * 1e-3
    lines = [f"tran 10n {STARTUP_STOP_US:g}u 0 {STARTUP_STEP_NS:g}n"]
    for copy, out, inp in STARTUP_COPIES:
        lines += [f"* {copy}",
                  f"let err_{copy} = abs(v({out}) - v({inp}))",
                  f"let end_{copy} = err_{copy}[length(err_{copy}) - 1]",
                  f"if end_{copy} lt {band!r}",
                  f"  let startup_{copy}_us = vecmax((err_{copy} ge {band!r}) * time) * 1e6",
                  f"  print startup_{copy}_us",
                  "else",
                  f"  echo error: startup_{copy}_us: out still $&end_{copy} V from inp at the end of the run",
                  "end"]
    return lines


def render_ota_startup(head: str, c_load: float, i_ref_ua: float) -> str:
    return template_env().get_template("benches/ota_startup.sp.j2").render(
        title="OTA start-up bench, reference from vdd (startup_ramp_us, startup_release_us)",
        header=head, c_load_pf=f"{c_load * 1e12:g}", i_ref_ua=f"{i_ref_ua:g}",
        mirror_w=f"{STARTUP_MIRROR[0]:g}", mirror_l=f"{STARTUP_MIRROR[1]:g}", t_ramp_us=f"{STARTUP_RAMP_US:g}",
        stop_us=f"{STARTUP_STOP_US:g}", band_mv=f"{STARTUP_BAND_MV:g}",
        control=spice.control(startup_control()).rstrip("\n"))


# TOLERANCES of the extracted netlist's figures against the sizing's prediction
@dataclass(frozen=True)
class Tolerance:
    figure: str
    amount: float
    relative: bool      # amount is a fraction of the prediction; else it is in the figure's unit
    unit: str


TOLERANCES = (
    Tolerance("ugb_mhz", 0.10, True, "MHz"),
    Tolerance("dc_gain_db", 3.0, False, "dB"),
    Tolerance("phase_margin_deg", 5.0, False, "deg"),
    Tolerance("supply_current_ua", 0.05, True, "uA"),
    Tolerance(OFFSET_SIGMA, 0.30, True, "mV"),      # the samples' sigma at tt against the predicted sigma
    Tolerance("ugb_sigma_mhz", 0.30, True, "MHz"),  # the samples' sigma at a corner against the predicted
    Tolerance("supply_sigma_ua", 0.30, True, "uA"),
)


@dataclass(frozen=True)
class Verdict:
    corner: str
    figure: str
    predicted: float
    measured: float
    tolerance: Tolerance
    difference: float   # measured - predicted; a fraction of predicted where the tolerance is relative
    within: bool


def compare(predicted: dict[str, dict[str, float]], measured: dict[str, dict[str, float]]) -> list[Verdict]:
    """Each measured figure that has a tolerance, against the prediction at its corner, in the order
    of measured's corners and of TOLERANCES. A figure measured and not predicted, or a relative
    tolerance's prediction that is not a positive number, raises BenchError: the prediction is garbled."""
    verdicts = []
    for corner, figures in measured.items():
        for tol in TOLERANCES:
            if tol.figure not in figures:
                continue
            if tol.figure not in predicted.get(corner, {}):
                raise BenchError(f"corners.{corner}.{tol.figure}: missing from the prediction")
            p, m = predicted[corner][tol.figure], figures[tol.figure]
            if not math.isfinite(p) or (tol.relative and p <= 0):
                raise BenchError(f"corners.{corner}.{tol.figure} = {p}: not a "
                                 f"{'positive' if tol.relative else 'finite'} number")
            diff = m / p - 1 if tol.relative else m - p
            verdicts.append(Verdict(corner, tol.figure, p, m, tol, diff, abs(diff) <= tol.amount))
    return verdicts


# RUNS


def measured_figures(outcome: Outcome) -> dict[str, dict[str, float]]:
    """The figures held to the prediction: the nominal ones at each corner, and at each corner with
    samples the sigma of the sampled figures SAMPLE_SIGMAS names (the offset's, the UGB's, the
    supply current's)."""
    measured = {corner: dict(figures) for corner, figures in outcome.nominal.items()}
    for corner, figures in (outcome.by_corner or {outcome.typical: outcome.samples}).items():
        for name, sigma_name in SAMPLE_SIGMAS.items():
            values = figures.get(name, ())
            if len(values) > 1:
                measured.setdefault(corner, {})[sigma_name] = statistics.stdev(values)
    return measured


def judge_rows(spec: Spec, outcome: Outcome) -> tuple[list[Judged], list[str]]:
    """Every row this bench can judge, and a line for each row it leaves out, saying why."""
    judged, left = [], []
    count = sample_count(outcome)
    for row in spec.rows:
        if row.samples is None:
            if row.bench not in OTA_NOMINAL:
                left.append(f"{row.name} ({row.figure}): no {row.bench} bench in `dunrake bench ota`"
                            + ("; `dunrake bench dcv` judges it" if row.bench == "dcv" else ""))
                continue
            found, missing = judge_at_corners(row, outcome, tuple(c.name for c in spec.corners))
            judged += found
            left += missing
        else:
            table = outcome.by_corner or {outcome.typical: outcome.samples}
            run = tuple(corner for corner in row.corners if row.measure in table.get(corner, {}))
            if row.bench not in SAMPLE_BENCHES:
                left.append(f"{row.name} ({row.figure}): no {row.bench} bench in `dunrake bench ota`")
            elif count == 0:
                left.append(f"{row.name} ({row.figure}): no mismatch samples run (--mc 0)")
            elif not run:
                left.append(f"{row.name} ({row.figure}): none of its corners ({', '.join(row.corners)}) was run")
            else:
                asks = f"the row asks {row.samples}" if count != row.samples else ""
                missing = [corner for corner in row.corners if corner not in run]
                if missing:
                    asks = "; ".join(filter(None, (asks, f"not run at {', '.join(missing)}")))
                judged.append(judge_over_samples(row, outcome, asks, run))
    return judged, left


# TABLES


def comparison_table(verdicts: list[Verdict]) -> str:
    lines = ["| corner | figure | predicted | measured | difference | tolerance | verdict |",
             "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        t = v.tolerance
        diff = f"{100 * v.difference:+.2f} %" if t.relative else f"{v.difference:+.3g} {t.unit}"
        tol = f"{100 * t.amount:g} %" if t.relative else f"{t.amount:g} {t.unit}"
        lines.append(f"| {v.corner} | {v.figure} | {_num(v.predicted)} | {_num(v.measured)} | {diff} | "
                     f"{tol} | {'inside' if v.within else 'outside'} |")
    return "\n".join(lines) + "\n"


def compare_table(predicted: dict[str, dict[str, float]], simulated: dict[str, dict[str, float]],
                  head: str) -> str:
    """Predicted against simulated for the four AC rows and the input pair, each corner."""
    names = AC_FIGURES + ("vgs_input_v", "gm_input_us")
    lines = [f"<!-- {head} -->", "# OTA: predicted against simulated (schematic, no mismatch)", "",
             "Not a sign-off: the schematic has no wiring or junction geometry; signoff judges the extracted netlist.",
             "", "| corner | figure | predicted | simulated | difference |", "|---|---|---|---|---|"]
    for corner, sim in simulated.items():
        for name in names:
            p, s = predicted[corner][name], sim[name]
            diff = (f"{1e3 * (s - p):+.1f} mV" if name.endswith("_v") else f"{s - p:+.2f}"
                    if name.endswith(("_db", "_deg", "_v")) else f"{100 * (s / p - 1):+.1f} %")
            lines.append(f"| {corner} | {name} | {p:.4g} | {s:.4g} | {diff} |")
    return "\n".join(lines) + "\n"


# PLOTS, small PNGs drawn without a display


def bode_png(bode: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]], title: str) -> bytes:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.0, 4.5), dpi=80, layout="constrained")
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner, (hz, db, deg) in bode.items():
        magnitude.semilogx(hz, db, label=corner, linewidth=1)
        phase.semilogx(hz, deg, label=corner, linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-120, color="grey", linewidth=0.5, linestyle="--")   # 60 deg of phase margin
    magnitude.set_ylabel("|v(out)| dB")
    phase.set_ylabel("phase deg")
    phase.set_xlabel("frequency Hz")
    magnitude.set_title(title, fontsize=9)
    magnitude.legend(fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.3)
    return _png(figure)


def offset_png(offsets: tuple[float, ...], row: Row | None, title: str) -> bytes:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    s = spread(offsets)
    figure = Figure(figsize=(5.0, 3.2), dpi=80, layout="constrained")
    axes = figure.subplots()
    axes.hist(offsets, bins=max(5, min(20, len(offsets) // 2)), color="tab:blue", alpha=0.7)
    axes.axvline(s.mean, color="black", linewidth=1, label=f"mean {s.mean:.3g} mV")
    if s.sigma is not None:
        for sign in (-1, 1):
            axes.axvline(s.mean + sign * 3 * s.sigma, color="black", linestyle="--", linewidth=1,
                         label=f"mean -+ 3 sigma ({3 * s.sigma:.3g} mV)" if sign < 0 else None)
    bars = [bar for bar in ((row.min, row.max) if row is not None else ()) if bar is not None]
    for k, bar in enumerate(bars):
        axes.axvline(bar, color="tab:red", linewidth=1, label=f"limit ({_limit(row)})" if k == 0 else None)
    axes.set_xlabel("offset_mv")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    return _png(figure)


# PREDICTION AND NETLIST

def read_prediction(path: Path) -> dict[str, dict[str, float]]:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no prediction; run `dunrake size ota` first")
    try:
        data = json.loads(path.read_text())
        found = {c: {k: float(v) for k, v in figs.items()} for c, figs in data["corners"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as exc:
        raise BenchError(f"{path}: prediction not read: {type(exc).__name__}: {exc}") from None
    for corner, figures in found.items():
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{path}: corners.{corner}.{name} = {value}: not a finite number")
    return found


def check_prediction(predicted: dict[str, dict[str, float]], path: Path, corners: list[str],
                     typical: str, samples: int, sampled: dict[str, tuple[str, ...]] | None = None) -> None:
    """What the extracted netlist's comparison needs: each AC figure at each corner run, and with
    samples, the sigma of each figure sampled there (sampled: corner -> figures; the offset's at the
    typical corner when not given). Missing: BenchError naming file and key."""
    wanted = [(corner, name) for corner in corners for name in AC_FIGURES]
    if samples > 0:
        for corner, figures in (sampled or {typical: ("offset_mv",)}).items():
            wanted += [(corner, SAMPLE_SIGMAS[name]) for name in figures if name in SAMPLE_SIGMAS]
    missing = [f"corners.{corner}.{name}" for corner, name in wanted if name not in predicted.get(corner, {})]
    if missing:
        raise BenchError(f"{path}: garbled prediction: {', '.join(missing)} missing")


def netlist_of(block, request, out: Path, runs: Path) -> Path:
    """The OTA netlist the decks include: the sized schematic, or the extracted netlist of a fresh
    `signoff extract` of the layout."""
    if request.netlist == "extracted":
        return extract(block.config, request.chip.name, out, runs, request.cfg)
    return out / "ota" / "ota.spice"


# THE COMMAND

OUTPUTS = ("bench.md", "bench.csv", "bode.png", "offset_hist.png")


def bench_command(block, request) -> int:
    """`dunrake bench ota`: the ac, op and startup decks at the named corners and the ac and offset decks over
    --mc samples at the typical corner, on the schematic or the extracted netlist; tables against
    the specification's rows and the prediction in build/NAME/ota/bench.md, every figure in
    bench.csv, bode.png and offset_hist.png. Exit 0 done, 1 a run failed or (extracted) a figure
    outside its tolerance, 2 bad input."""
    from .. import netlist as netlists
    from ..sources import file_sha, sources_sha

    found = setup(block, request, "bench_ota")
    if isinstance(found, str):
        print(f"dunrake bench: {found}", file=sys.stderr)
        return 2
    spec, corners, typical, out, runs = found.spec, found.corners, found.typical, found.out, found.runs
    names = [corner.name for corner in corners]
    extracted = request.netlist == "extracted"
    chip = request.chip.name
    decks = {bench: out / "benches" / f"ota_{bench}.sp" for bench in OTA_BENCHES}
    for name in OUTPUTS:    # a table of an earlier run is never read as this one's
        (out / "ota" / name).unlink(missing_ok=True)
    prediction_path = out / "ota" / "prediction.json"
    sample_corners = sample_corners_of(spec, corners, SAMPLE_BENCHES)
    sampled = {}
    for bench, at in sample_corners.items():
        for corner in at:
            sampled[corner.name] = sampled.get(corner.name, ()) + figure_names(bench)
    try:
        predicted = read_prediction(prediction_path)
        if extracted:
            check_prediction(predicted, prediction_path, [n for n in names if n in {c.name for c in spec.corners}],
                             typical.name, request.mc, sampled)
        for path in decks.values():
            if not path.is_file():
                raise BenchError(f"{path}: not built yet; run `dunrake size ota --cfg {request.cfg}` first")
        netlist = netlist_of(block, request, out, runs)
        # the op deck probes XM1 by its schematic name, which the extracted netlist renumbers
        items = plan_runs(netlist, decks, corners, typical, request.mc, runs, op=not extracted,
                          nominal=OTA_NOMINAL, sample_corners=sample_corners)
        measured = run_benches(items)
    except BenchError as exc:
        print(f"dunrake bench ota: {exc}", file=sys.stderr)
        return 1
    outcome = outcome_of(items, measured, typical)
    judged, left = judge_rows(spec, outcome)
    # the sizing predicts the specification's corners; a crossing corner is judged by the rows alone
    figures = {corner: figs for corner, figs in measured_figures(outcome).items()
               if corner in {c.name for c in spec.corners}}
    held = {tol.figure for tol in TOLERANCES}
    unpredicted = sorted({f"{name} at {corner}" for corner, figs in figures.items() for name in figs
                          if name in held and name not in predicted.get(corner, {})})
    if not extracted:   # the schematic's comparison gates nothing: what the sizing does not predict is named
        figures = {corner: {name: value for name, value in figs.items()
                            if name in held and name in predicted.get(corner, {})}
                   for corner, figs in figures.items()}
    try:
        verdicts = compare(predicted, figures)
    except BenchError as exc:
        print(f"dunrake bench ota: {prediction_path}: garbled prediction: {exc}", file=sys.stderr)
        return 1

    command = (f"dunrake bench ota --cfg {request.cfg} --corners {request.corners} --mc {request.mc} "
               f"--netlist {request.netlist}")
    inputs = {str(path): file_sha(path) for path in (netlist, decks["ac"], decks["offset"], decks["startup"],
                                                      prediction_path)}
    if not extracted:
        inputs[str(decks["op"])] = file_sha(decks["op"])
    head = netlists.header(command, inputs, sources_sha())
    outside = [v for v in verdicts if not v.within]
    lines = [f"<!-- {head} -->",
             f"# OTA benches on the {request.netlist} netlist: {', '.join(names)}; "
             f"{request.mc} mismatch samples at {typical.name}", "",
             not_a_signoff(request, chip), "",
             f"Run: netlist {netlist}; the ac deck" + (", the op deck" if not extracted else "") + " and the startup deck"
             + f" at each corner ({', '.join(names)})"
             + (f"; over samples 1 to {request.mc}, sample k with .option seed = k on the corner's _mm models, "
                + "; ".join(f"the {bench} deck at {', '.join(c.name for c in at)}"
                            for bench, at in sample_corners.items() if at) if request.mc else "")
             + f"; one ngspice process a run, folders under {runs}/. Every figure of every run is in "
             f"{out / 'ota' / 'bench.csv'}.", ""]
    if extracted:
        lines += ["Not run: the op deck, which probes the input device by its schematic name; the "
                  "extracted netlist renumbers the devices.", ""]
    if left:
        lines += ["Rows not judged here:", ""] + [f"- {line}" for line in left] + [""]
    lines.append(figure_tables(judged))
    lines += [f"## Against the prediction ({prediction_path})", "",
              ("Each figure of the extracted netlist must lie within its tolerance of the prediction; "
               f"{len(outside)} of {len(verdicts)} lie outside." if extracted else
               "On the schematic the tolerances gate nothing (they hold the extracted netlist); "
               f"{len(outside)} of {len(verdicts)} figures lie outside."), ""]
    lines.append(comparison_table(verdicts))
    if unpredicted and not extracted:
        lines += [f"Not in the prediction, so not compared: {', '.join(unpredicted)}.", ""]
    table = "\n".join(lines).rstrip("\n") + "\n"

    write_whole(out / "ota" / "bench.csv", csv_text(items, measured))
    write_whole(out / "ota" / "bode.png",
                bode_png(outcome.bode, f"OTA open loop, {request.netlist}, {chip}"))
    if outcome.samples:
        offset_rows = [row for row in spec.rows if row.figure == "offset.offset_mv"]
        write_whole(out / "ota" / "offset_hist.png",
                    offset_png(outcome.samples["offset_mv"], offset_rows[0] if offset_rows else None,
                               f"OTA offset, {len(outcome.samples['offset_mv'])} samples at {typical.name}, "
                               f"{request.netlist}, {chip}"))
    if not extracted:
        write_whole(out / "ota" / "compare.md", compare_table(predicted, outcome.nominal, head))
    write_whole(out / "ota" / "bench.md", table)
    print(table)
    if extracted and outside:
        print(f"dunrake bench ota: {len(outside)} figures of the extracted netlist outside their tolerance of "
              f"the prediction: " + ", ".join(f"{v.figure} at {v.corner}" for v in outside), file=sys.stderr)
        return 1
    return 0
