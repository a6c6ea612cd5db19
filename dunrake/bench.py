"""`dunrake bench ota` and `dunrake bench dcv`: the OTA's own decks on the sized schematic or on the
extracted netlist, at the named corners and over mismatch samples at the typical corner, held to the
specification's rows and (bench ota) to the sizing's prediction. Not a sign-off: signoff judges the
extracted netlist in its own runs. `dunrake bench pump` (dunrake.bench_pump) runs its load deck on
these runs too."""
from __future__ import annotations

import csv
import io
import json
import math
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import pool, spice
from .design import write_whole
from .netlist import DCV_FIGURES, DCV_LEVEL_ERRORS, PUMP_FIGURES
from .spec import Corner, Row, Spec, SpecError, bench_corners, typical_corner

AC_FIGURES = ("dc_gain_db", "ugb_mhz", "phase_margin_deg", "supply_current_ua")
OP_FIGURES = ("vgs_input_v", "gm_input_us", "id_input_ua")
OFFSET_FIGURES = ("offset_mv",)
FIGURES = {"ac": AC_FIGURES, "op": OP_FIGURES, "offset": OFFSET_FIGURES,   # deck ota_BENCH.sp prints these
           "dcv": DCV_FIGURES + DCV_LEVEL_ERRORS,
           "load": PUMP_FIGURES}                                            # and pump_load.sp these
NOMINAL_BENCHES = ("ac", "op")          # at each named corner
SAMPLE_BENCHES = ("ac", "offset")       # over the mismatch samples at the corners their rows name
OTA_BENCHES = ("ac", "op", "offset")    # the decks of `dunrake bench ota`; dcv is `dunrake bench dcv`
OFFSET_SIGMA = "offset_sigma_mv"        # sigma of offset_mv over the samples
# sigma of a figure over a corner's samples, held to the sizing's predicted sigma
SAMPLE_SIGMAS = {"offset_mv": OFFSET_SIGMA, "ugb_mhz": "ugb_sigma_mhz", "supply_current_ua": "supply_sigma_ua"}
# one run's expected wall time; ngspice is killed at ten times it. The dcv deck is nine transients
# of eight conversions: about 20 s on wrist's schematic, 3 min on its extracted netlist at tt. The
# pump's load deck is one transient of 30 clock periods: 5 to 9 s on wrist's schematic.
EXPECTED_S = {"ac": 10.0, "op": 10.0, "offset": 10.0, "dcv": 180.0, "load": 15.0}
EXTRACT_HANG_S = 600.0                  # `signoff extract` takes seconds; a hung one fails at this
PNG_MAX_BYTES = 100_000

# BODE DATA: lines added at the end of a nominal AC run's .control block, so that the plot reads the
# response the deck measured; the deck file itself stays as built
BODE_FILE = "bode.txt"
BODE_LINES = ("let bode_db = vdb(out)", "let bode_deg = 180/pi*cph(v(out))", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {BODE_FILE} bode_db bode_deg")


class BenchError(Exception):
    pass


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


# STATISTICS over mismatch samples, as signoff takes them: about the mean, sigma with n - 1
STATISTICS = {
    "mean": lambda mean, sigma: ((mean, "mean"),),
    "sigma": lambda mean, sigma: ((sigma, "sigma"),),
    "sigma/mean": lambda mean, sigma: ((sigma / abs(mean) if mean else math.inf, "sigma/mean"),),
    "3sigma": lambda mean, sigma: ((mean - 3 * sigma, "mean - 3 sigma"), (mean + 3 * sigma, "mean + 3 sigma")),
}


@dataclass(frozen=True)
class Spread:
    count: int
    least: float
    mean: float
    greatest: float
    sigma: float | None     # sample standard deviation (n - 1); None for a single value


def spread(values) -> Spread:
    values = [float(value) for value in values]
    if not values:
        raise ValueError("spread of no values")
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Spread(len(values), min(values), statistics.fmean(values), max(values), sigma)


def margin(row: Row, value: float) -> float:
    """How far value lies inside the row's limits (negative: outside); 0 for a row with none."""
    inside = ([value - row.min] if row.min is not None else []) + ([row.max - value] if row.max is not None else [])
    return min(inside, default=0.0)


@dataclass(frozen=True)
class Judged:
    row: Row
    where: str                              # "tt", or "tt, 30 samples"
    values: tuple[tuple[str, float], ...]   # (run, value): "tt", or "sample 3"
    spread: Spread
    judged: tuple[tuple[float, str], ...]   # what the limits hold: each run's value, or the statistic's
    worst: tuple[float, str]
    met: bool


def judge(row: Row, where: str, values) -> Judged:
    """A row held to its limits as signoff holds it: every value within min and max, or with a
    statistic, the statistic's values (mean -+ 3 sigma for 3sigma). Limits are inclusive."""
    values = tuple((label, float(value)) for label, value in values)
    found = spread(value for _, value in values)
    if row.statistic is None:
        judged = tuple((value, label) for label, value in values)
    elif row.statistic not in STATISTICS:
        raise BenchError(f"spec.{row.name}.statistic = {row.statistic!r}: not one of {', '.join(STATISTICS)}")
    elif found.sigma is None:
        raise BenchError(f"spec.{row.name}: statistic {row.statistic} over {found.count} sample; it needs two or more")
    else:
        judged = STATISTICS[row.statistic](found.mean, found.sigma)
    worst = min(judged, key=lambda pair: margin(row, pair[0]))
    met = all(margin(row, value) >= 0 for value, _ in judged)
    return Judged(row, where, values, found, tuple(judged), worst, met)


# RUNS

@dataclass(frozen=True)
class Run:
    bench: str          # ac, op, offset or dcv: the deck build/NAME/benches/ota_BENCH.sp
    corner: Corner
    deck: Path          # bench deck in the signoff form (title line, {vdd}, the cell by name)
    netlist: Path
    folder: Path
    sample: int | None = None   # mismatch sample k: seed k on the corner's mismatch models
    bode: bool = False          # also write the Bode data for the plot

    @property
    def names(self) -> tuple[str, ...]:
        return FIGURES[self.bench]


@dataclass(frozen=True)
class Measured:
    values: dict[str, float]
    bode: tuple[np.ndarray, np.ndarray, np.ndarray] | None = None   # Hz, dB, deg
    cycles: tuple[np.ndarray, np.ndarray] | None = None             # the pump's clock period, V_EXE V


def deck_text(run: Run, added: tuple[str, ...] = ()) -> str:
    """signoff's form made whole: the corner's models (its mismatch section and the seed for a
    sample), .temp, vdd, the netlist, the bench body; for a Bode run BODE_LINES, then the added
    lines, before .endc."""
    body = run.deck.read_text().splitlines()
    title = body[0].lstrip("* ").strip() or run.deck.name
    what = run.corner.name + (f", mismatch sample {run.sample}" if run.sample is not None else "")
    head = spice.header(f"* {title} ({what})", run.corner, {"vdd": run.corner.vdd}, seed=run.sample,
                        mismatch=run.sample is not None)
    lines = body[1:]
    added = (BODE_LINES if run.bode else ()) + tuple(added)
    if added:
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise BenchError(f"{run.deck}: {len(ends)} .endc lines; the plot's data goes into its one .control block")
        lines[ends[0]:ends[0]] = list(added)
    return head + f".include {run.netlist.resolve()}\n" + "\n".join(lines) + "\n"


def read_columns(path: Path, deck, names: tuple[str, ...], what: str) -> tuple[np.ndarray, ...]:
    """The columns of a file wrdata wrote with wr_singlescale and wr_vecnames: a line of the names,
    then two or more rows of finite numbers; a missing or garbled file fails naming it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{deck}: the {what} file {path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise BenchError(f"{path}: first line {lines[0] if lines else ''!r}, expected {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise BenchError(f"{path}: a value is not a number: {exc}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise BenchError(f"{path}: not two or more rows of {len(names)} finite numbers")
    return tuple(table[:, column] for column in range(len(names)))


def read_bode(path: Path, deck) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """frequency, bode_db, bode_deg as wrdata writes them."""
    return read_columns(path, deck, ("frequency", "bode_db", "bode_deg"), "Bode")


def simulate(run: Run) -> Measured:
    job = spice.Job(run.folder.name, deck_text(run), run.folder, EXPECTED_S[run.bench], run.names)
    result = spice.run(job)
    bode = read_bode(run.folder / BODE_FILE, result.deck) if run.bode else None
    return Measured({name: result.values[name] for name in run.names}, bode)


def plan_runs(netlist: Path, decks: dict[str, Path], corners: tuple[Corner, ...], typical: Corner,
              samples: int, runs: Path, op: bool = True, nominal: tuple[str, ...] = NOMINAL_BENCHES,
              sampled: tuple[str, ...] = SAMPLE_BENCHES,
              sample_corners: dict[str, tuple[Corner, ...]] | None = None) -> list[Run]:
    """Nominal runs of the nominal decks at each corner (the ac deck with its Bode data; op=False
    leaves the op deck out), then the sampled decks of samples 1..samples at each of their corners:
    sample_corners[bench], or the typical corner alone."""
    items = []
    for corner in corners:
        for bench in nominal:
            if bench != "op" or op:
                items.append(Run(bench, corner, decks[bench], netlist, runs / f"{bench}_{corner.name}",
                                 bode=bench == "ac"))
    for bench in sampled:
        for corner in (sample_corners or {}).get(bench, (typical,)):
            for k in range(1, samples + 1):
                items.append(Run(bench, corner, decks[bench], netlist, runs / f"{bench}_{corner.name}_sample_{k}", k))
    return items


def sample_corners_of(spec: Spec, corners: tuple[Corner, ...], benches: tuple[str, ...]) -> dict[str, tuple[Corner, ...]]:
    """For each sampled deck, the corners asked (in their order) at which a sampled row of it is judged."""
    out = {}
    for bench in benches:
        wanted = {name for row in spec.rows if row.samples is not None and row.bench == bench for name in row.corners}
        out[bench] = tuple(corner for corner in corners if corner.name in wanted)
    return out


def run_benches(items: list[Run], workers: int | None = None, label: str = "OTA benches",
                simulate_run=simulate, block: str = "ota") -> list[Measured]:
    """Every run on the process pool, one ngspice process a run of simulate_run (a module-level
    function of a Run); BenchError naming each run that failed and why, or a deck or netlist that
    is missing."""
    for path in sorted({p for item in items for p in (item.deck, item.netlist)}):
        if not Path(path).is_file():
            raise BenchError(f"{path}: not built yet; run `dunrake size {block}` first")
    done = pool.run_jobs(simulate_run, items, workers=workers, label=label, progress=True)
    failed = [f"{item.folder}: {result.error}" for item, result in zip(items, done) if result.error]
    if failed:
        shown = "; ".join(failed[:4]) + (f"; and {len(failed) - 4} more" if len(failed) > 4 else "")
        raise BenchError(f"{len(failed)} of {len(items)} runs failed: {shown}")
    return [result.value for result in done]


@dataclass(frozen=True)
class Outcome:
    nominal: dict[str, dict[str, float]]            # corner -> figure -> value
    samples: dict[str, tuple[float, ...]]           # figure -> values of samples 1..N, typical corner
    bode: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]
    typical: str
    by_corner: dict[str, dict[str, tuple[float, ...]]] = field(default_factory=dict)  # corner -> figure -> values


def outcome_of(items: list[Run], measured: list[Measured], typical: Corner) -> Outcome:
    nominal: dict[str, dict[str, float]] = {}
    by_corner: dict[str, dict[str, list[float]]] = {}
    bode = {}
    for item, result in sorted(zip(items, measured), key=lambda pair: pair[0].sample or 0):
        if item.sample is None:
            nominal.setdefault(item.corner.name, {}).update(result.values)
            if result.bode is not None:
                bode[item.corner.name] = result.bode
        else:
            for name, value in result.values.items():
                by_corner.setdefault(item.corner.name, {}).setdefault(name, []).append(value)
    frozen = {corner: {name: tuple(values) for name, values in figures.items()} for corner, figures in by_corner.items()}
    return Outcome(nominal, frozen.get(typical.name, {}), bode, typical.name, frozen)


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


def sample_count(outcome: Outcome) -> int:
    """Samples a corner that ran them (the typical corner's when it alone did)."""
    table = outcome.by_corner or {outcome.typical: outcome.samples}
    return max((len(values) for figures in table.values() for values in figures.values()), default=0)


def judge_at_corners(row: Row, outcome: Outcome, every: tuple[str, ...] = ()) -> tuple[list[Judged], list[str]]:
    """A nominal row at each of its corners that was run, and at each crossing corner run (a corner
    outside the specification, every) when the row holds at every corner of it; a line saying so
    when none was run."""
    covers_all = bool(every) and set(row.corners) >= set(every)
    corners = [corner for corner in outcome.nominal
               if corner in row.corners or (covers_all and corner not in every)]
    left = [] if corners else [f"{row.name} ({row.figure}): none of its corners was run"]
    return [judge(row, corner, [(corner, outcome.nominal[corner][row.measure])]) for corner in corners], left


def judge_over_samples(row: Row, outcome: Outcome, asks: str, corners: tuple[str, ...] = ()) -> Judged:
    """A row over the mismatch samples of its corners run (the typical corner when corners is
    empty), every sample of every corner judged together as signoff judges them; asks says what
    the row asks when the count differs from it (empty: it does not)."""
    count = sample_count(outcome)
    corners = corners or (outcome.typical,)
    where = f"{', '.join(corners)}, {count} samples" + (" each" if len(corners) > 1 else "") + \
        (f" ({asks})" if asks else "")
    table = outcome.by_corner or {outcome.typical: outcome.samples}
    values = [(f"{corner} sample {k}" if len(corners) > 1 else f"sample {k}", value)
              for corner in corners for k, value in enumerate(table[corner][row.measure], 1)]
    return judge(row, where, values)


def judge_rows(spec: Spec, outcome: Outcome) -> tuple[list[Judged], list[str]]:
    """Every row this bench can judge, and a line for each row it leaves out, saying why."""
    judged, left = [], []
    count = sample_count(outcome)
    for row in spec.rows:
        if row.samples is None:
            if row.bench not in NOMINAL_BENCHES:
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

def _num(value: float | None) -> str:
    return "-" if value is None else f"{value:.5g}"


def _limit(row: Row) -> str:
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    return f"at most {row.max:g}" if row.max is not None else "none"


def figure_tables(judged: list[Judged]) -> str:
    """A table per figure: each row of the specification at each corner or over the samples, with
    least, mean, greatest, sigma, what the limit holds, the limit, met or missed."""
    figures: dict[str, list[Judged]] = {}
    for item in judged:
        figures.setdefault(item.row.measure, []).append(item)
    lines = []
    for figure, items in figures.items():
        lines += [f"## {figure} ({items[0].row.unit})", "",
                  "| row | where | least | mean | greatest | sigma | judged | limit | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for item in items:
            s = item.spread
            if item.row.statistic is not None:
                held = " to ".join(_num(value) for value, _ in item.judged)
                three = f", 3 sigma {_num(3 * s.sigma)}" if item.row.statistic == "3sigma" else ""
                held += f" ({item.row.statistic}{three})"
            elif s.count > 1:
                held = f"{_num(item.worst[0])} ({item.worst[1]}, the worst)"
            else:
                held = _num(item.worst[0])
            verdict = ("met" if item.met else "missed") + (", stretch: gates nothing" if item.row.stretch else "")
            lines.append(f"| {item.row.name} | {item.where} | {_num(s.least)} | {_num(s.mean)} | "
                         f"{_num(s.greatest)} | {_num(s.sigma)} | {held} | {_limit(item.row)} | {verdict} |")
        lines.append("")
    return "\n".join(lines)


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


def csv_text(items: list[Run], measured: list[Measured]) -> str:
    """One line a figure of each run: corner, sample (empty for a nominal run), figure, value."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("corner", "sample", "figure", "value"))
    for item, result in zip(items, measured):
        for name, value in result.values.items():
            writer.writerow((item.corner.name, "" if item.sample is None else item.sample, name, f"{value:.9g}"))
    return buffer.getvalue()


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

def _png(figure) -> bytes:
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    data = buffer.getvalue()
    if len(data) > PNG_MAX_BYTES:
        raise BenchError(f"a plot of {len(data)} bytes, past the {PNG_MAX_BYTES} a small PNG may take")
    return data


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


def corner_names(request) -> list[str]:
    return [name.strip() for name in request.corners.split(",") if name.strip()]


def bad_request(spec: Spec, limits: str, request) -> str | None:
    """What is wrong with the request's --corners, --mc or --netlist, one line; None when nothing is."""
    try:
        bench_corners(spec, corner_names(request))
    except SpecError as exc:
        return f"--corners {request.corners}: {exc}"
    if request.mc < 0 or request.mc == 1:
        return f"--mc {request.mc}: 0, or 2 or more (a sigma needs two samples)"
    if request.netlist not in ("schematic", "extracted"):
        return f"--netlist {request.netlist}: schematic or extracted"
    return None


def netlist_of(block, request, out: Path, runs: Path) -> Path:
    """The OTA netlist the decks include: the sized schematic, or the extracted netlist of a fresh
    `signoff extract` of the layout."""
    if request.netlist == "extracted":
        return extract(block.config, request.chip.name, out, runs, request.cfg)
    return out / "ota" / "ota.spice"


def not_a_signoff(request, chip: str, config: str = "signoff/ota.toml") -> str:
    """The document's sentence on what the run is not."""
    return ("Not a sign-off: " + ("the extracted netlist of `signoff extract`, run by dunrake's own decks; "
                                  if request.netlist == "extracted" else
                                  "the schematic has no wiring or junction geometry; ")
            + f"signoff judges the extracted netlist in its own runs (`signoff run {config} -D cfg={chip}`).")


def extract(config: str, name: str, out: Path, runs: Path, cfg, block: str = "ota") -> Path:
    """build/NAME/extracted/BLOCK.spice from `signoff extract` of the layout build/NAME/BLOCK/BLOCK.gds
    (config, signoff's configuration of the block, names the layout and the cell's ports)."""
    layout = out / block / f"{block}.gds"
    if not layout.is_file():
        raise BenchError(f"{layout}: no layout to extract; run `dunrake layout {block} --cfg {cfg}` first")
    if shutil.which("signoff") is None:
        raise BenchError("signoff: not on PATH; --netlist extracted needs `signoff extract`")
    netlist = out / "extracted" / f"{block}.spice"
    netlist.unlink(missing_ok=True)     # a netlist left by an earlier extraction never stands in
    command = ["signoff", "extract", config, "-D", f"cfg={name}", "--to", str(out / "extracted"),
               "--out", str(runs / "extract")]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=EXTRACT_HANG_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"`{' '.join(command)}`: hung, stopped after {EXTRACT_HANG_S:.0f} s") from None
    if done.returncode != 0:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise BenchError(f"`{' '.join(command)}` exit {done.returncode}: {lines[-1] if lines else '(no output)'}")
    if not netlist.is_file():
        raise BenchError(f"`{' '.join(command)}` wrote no {netlist}")
    return netlist


# THE COMMAND

OUTPUTS = ("bench.md", "bench.csv", "bode.png", "offset_hist.png")


@dataclass(frozen=True)
class Setup:
    """What every bench command reads first: the block's rows, the corners asked, the corner of the
    mismatch samples, and the chip's build and run folders."""
    spec: Spec
    corners: tuple[Corner, ...]
    typical: Corner
    out: Path               # build/NAME
    runs: Path              # build/runs/NAME/LABEL


def setup(block, request, label: str) -> Setup | str:
    """The bench's Setup, or the one line that says what is wrong with the request."""
    from .spec import load_spec
    spec = load_spec(block.limits)
    bad = bad_request(spec, block.limits, request)
    if bad:
        return bad
    chip = request.chip.name
    return Setup(spec, bench_corners(spec, corner_names(request)), typical_corner(spec), Path("build") / chip,
                 Path("build/runs") / chip / label)


def bench_command(block, request) -> int:
    """`dunrake bench ota`: the ac and op decks at the named corners and the ac and offset decks over
    --mc samples at the typical corner, on the schematic or the extracted netlist; tables against
    the specification's rows and the prediction in build/NAME/ota/bench.md, every figure in
    bench.csv, bode.png and offset_hist.png. Exit 0 done, 1 a run failed or (extracted) a figure
    outside its tolerance, 2 bad input."""
    from . import netlist as netlists
    from .sources import file_sha, sources_sha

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
            sampled[corner.name] = sampled.get(corner.name, ()) + FIGURES[bench]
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
                          sample_corners=sample_corners)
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
    inputs = {str(path): file_sha(path) for path in (netlist, decks["ac"], decks["offset"], prediction_path)}
    if not extracted:
        inputs[str(decks["op"])] = file_sha(decks["op"])
    head = netlists.header(command, inputs, sources_sha())
    outside = [v for v in verdicts if not v.within]
    lines = [f"<!-- {head} -->",
             f"# OTA benches on the {request.netlist} netlist: {', '.join(names)}; "
             f"{request.mc} mismatch samples at {typical.name}", "",
             not_a_signoff(request, chip), "",
             f"Run: netlist {netlist}; the ac deck" + (" and the op deck" if not extracted else "")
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
