"""Runs of a block's decks at corners and over mismatch samples, and their figures judged against
the specification's rows as signoff judges them; shared by every bench."""
from __future__ import annotations

import csv
import io
import math
import shutil
import statistics
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import pool, spice
from ..spec import Corner, Row, Spec, SpecError, bench_corners, typical_corner
from . import figures


NOMINAL_BENCHES = ("ac", "op")          # at each named corner
SAMPLE_BENCHES = ("ac", "offset")       # over the mismatch samples at the corners their rows name


# expected wall time of a run, s; ngspice is killed at ten times it
EXPECTED_S = {"ac": 10.0, "op": 10.0, "offset": 10.0, "startup": 30.0, "dcv": 180.0, "load": 15.0}
EXTRACT_HANG_S = 600.0                  # a hung `signoff extract` fails at this, s
PNG_MAX_BYTES = 100_000


# BODE DATA: lines added at the end of a nominal AC run's .control block, so that the plot reads the
# response the deck measured; the deck file itself stays as built
BODE_FILE = "bode.txt"
BODE_LINES = ("let bode_db = vdb(out)", "let bode_deg = 180/pi*cph(v(out))", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {BODE_FILE} bode_db bode_deg")


class BenchError(Exception):
    pass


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


@dataclass(frozen=True)
class Run:
    bench: str          # ac, op, offset, startup or dcv: the deck build/NAME/benches/ota_BENCH.sp
    corner: Corner
    deck: Path          # bench deck in the signoff form (title line, {vdd}, the cell by name)
    netlist: Path
    folder: Path
    sample: int | None = None   # mismatch sample k: seed k on the corner's mismatch models
    bode: bool = False          # also write the Bode data for the plot

    @property
    def names(self) -> tuple[str, ...]:
        return figures.names(self.bench)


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


def csv_text(items: list[Run], measured: list[Measured]) -> str:
    """One line a figure of each run: corner, sample (empty for a nominal run), figure, value."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("corner", "sample", "figure", "value"))
    for item, result in zip(items, measured):
        for name, value in result.values.items():
            writer.writerow((item.corner.name, "" if item.sample is None else item.sample, name, f"{value:.9g}"))
    return buffer.getvalue()


def _png(figure) -> bytes:
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    data = buffer.getvalue()
    if len(data) > PNG_MAX_BYTES:
        raise BenchError(f"a plot of {len(data)} bytes, past the {PNG_MAX_BYTES} a small PNG may take")
    return data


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
    from ..spec import load_spec, with_own_rows
    spec = with_own_rows(load_spec(block.limits), block.config)
    bad = bad_request(spec, block.limits, request)
    if bad:
        return bad
    chip = request.chip.name
    return Setup(spec, bench_corners(spec, corner_names(request)), typical_corner(spec), Path("build") / chip,
                 Path("build/runs") / chip / label)
