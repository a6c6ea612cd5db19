"""`dunrake bench ota --characterise`: the OTA's figures that the specification does not hold (noise,
slew rate, settling, output range, common-mode and supply rejection), at the named corners on the
sized schematic or the extracted netlist. No row judges them and they gate nothing."""
from __future__ import annotations

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .. import pool, spice
from ..design import write_whole
from ..spec import CROSSINGS, Corner, load_corners
from ..views.ota_model import I_REF, RANGE_DECK, measure_output_range
from .judge import BenchError, Run, deck_text, not_a_signoff, run_benches, setup
from .ota import netlist_of

CORNERS = "tt,ss_1v62_85"           # --characterise's corners when --corners is not given
MAX_WORKERS = 4                     # ngspice processes at once: the machine's cores are shared
LABEL = "characterise"              # build/runs/NAME/characterise/
OUTPUTS = ("characterise.md", "characterise.csv")

# THE STEP: a follower's input step, times in us and ns as the deck reads them
STEP_V = 0.5                        # input step, centred on vdd/2
EDGE_NS = 1                         # each edge of the input step
T_RISE_US = 1                       # the rising edge starts here; out rests at the low level before it
T_FALL_US = 3                       # the falling edge starts here, out having settled high
T_STOP_US = 5                       # the run's end, out having settled low
MAX_STEP_NS = 0.5                   # transient step bound: the settling time's resolution
SLEW_FROM, SLEW_TO = 0.2, 0.8       # slew rate between these fractions of the output step
BAND_MV = 1.0                       # settled: within this of the final value
DRIFT_US = 0.5                      # out's movement over the last DRIFT_US of each phase ...
DRIFT_MAX_MV = 0.1                  # ... at most a tenth of the band, or the final value is not final
STEP_ERROR_MAX = 0.02               # the output step within 2 % of the input's STEP_V
# THE OUTPUT RANGE
RANGE_FALL = 0.5                    # where the incremental gain is half its greatest: 6 dB down
# NOISE
NOISE_POINTS = 40                   # points a decade of the integrated run
# expected wall time of a run, s; ngspice is killed at ten times it (the range deck's is
# RANGE_EXPECTED_S of dunrake.views.ota_model)
EXPECTED_S = {"noise": 5.0, "step": 30.0, "rejection": 5.0}
TEMPLATES = {"noise": "benches/ota_char_noise.sp.j2", "step": "benches/ota_char_step.sp.j2",
             "rejection": "benches/ota_char_rejection.sp.j2"}
REJECTION_SOURCES = ("Vin", "Vcm", "Vdd", "Vss")    # the rejection deck's gains, in the order it reads them
RANGE_DECK_NAME = "dunrake/templates/views/ota_range.sp"  # RANGE_DECK, as the documents name it


class CharacteriseError(Exception):
    """A figure that can't stand: the message names the run or file, the figure and its value."""


@dataclass(frozen=True)
class Figure:
    name: str           # as the deck prints it, and in characterise.csv
    deck: str           # noise, step, rejection or range
    unit: str
    what: str


FIGURES = (
    Figure("noise_1khz_nv", "noise", "nV/rtHz", "input-referred noise density at 1 kHz"),
    Figure("noise_100khz_nv", "noise", "nV/rtHz", "input-referred noise density at 100 kHz"),
    Figure("noise_total_uv", "noise", "uV rms", "input-referred noise integrated from 1 kHz to 20 MHz"),
    Figure("slew_rise_v_per_us", "step", "V/us",
           f"slew rate of a rising step, follower, {100 * SLEW_FROM:g} % to {100 * SLEW_TO:g} %"),
    Figure("slew_fall_v_per_us", "step", "V/us",
           f"slew rate of a falling step, follower, {100 * SLEW_FROM:g} % to {100 * SLEW_TO:g} %"),
    Figure("settle_rise_ns", "step", "ns", f"settling to within {BAND_MV:g} mV of the final value, rising step"),
    Figure("settle_fall_ns", "step", "ns", f"settling to within {BAND_MV:g} mV of the final value, falling step"),
    Figure("v_out_low_v", "range", "V", "output range, low end: incremental gain 6 dB under its greatest"),
    Figure("v_out_high_v", "range", "V", "output range, high end: incremental gain 6 dB under its greatest"),
    Figure("cmrr_dc_db", "rejection", "dB", "common-mode rejection at DC (10 Hz)"),
    Figure("cmrr_1mhz_db", "rejection", "dB", "common-mode rejection at 1 MHz"),
    Figure("psrr_vdd_dc_db", "rejection", "dB", "rejection of vdd at DC (10 Hz)"),
    Figure("psrr_vdd_1mhz_db", "rejection", "dB", "rejection of vdd at 1 MHz"),
    Figure("psrr_vss_dc_db", "rejection", "dB", "rejection of vss at DC (10 Hz)"),
    Figure("psrr_vss_1mhz_db", "rejection", "dB", "rejection of vss at 1 MHz"),
)
# printed by the step deck and held by check_values, not tabled; the range's peak gain beside it
HELD = {"step": ("step_rise_v", "step_fall_v", "drift_rise_mv", "drift_fall_mv"), "range": ("range_peak_gain",)}
DECKS = ("noise", "step", "rejection", "range")


def printed(deck: str) -> tuple[str, ...]:
    """The values a run of deck gives: its tabled figures, then those it holds."""
    return tuple(f.name for f in FIGURES if f.deck == deck) + HELD.get(deck, ())


# THE DECKS

def step_control() -> list[str]:
    """The step deck's .control lines, without the block's first and last lines. They read v(out)
    alone, so that a deck whose out is a drawn waveform measures it as the follower's."""
    rise, fall, stop = T_RISE_US, T_FALL_US, T_STOP_US
    band = f"{BAND_MV:g}m"
    lines = ["save out", f"tran {MAX_STEP_NS:g}n {stop:g}u 0 {MAX_STEP_NS:g}n",
             "* levels: out at the start of each edge and at the end of the run",
             f"meas tran v_low find v(out) at={rise:g}u",
             f"meas tran v_high find v(out) at={fall:g}u",
             f"meas tran v_end find v(out) at={stop:g}u",
             f"meas tran v_high_before find v(out) at={fall - DRIFT_US:g}u",
             f"meas tran v_end_before find v(out) at={stop - DRIFT_US:g}u",
             "let step_rise_v = v_high - v_low",
             "let step_fall_v = v_high - v_end",
             "let drift_rise_mv = (v_high - v_high_before)*1e3",
             "let drift_fall_mv = (v_end - v_end_before)*1e3",
             f"* slew rate: {100 * SLEW_FROM:g} % to {100 * SLEW_TO:g} % of each output step",
             f"let rise_from = v_low + {SLEW_FROM:g}*step_rise_v",
             f"let rise_to = v_low + {SLEW_TO:g}*step_rise_v",
             f"let fall_from = v_high - {SLEW_FROM:g}*step_fall_v",
             f"let fall_to = v_high - {SLEW_TO:g}*step_fall_v",
             f"meas tran t_rise_from when v(out)=$&rise_from rise=1 td={rise:g}u",
             f"meas tran t_rise_to when v(out)=$&rise_to rise=1 td={rise:g}u",
             f"meas tran t_fall_from when v(out)=$&fall_from fall=1 td={fall:g}u",
             f"meas tran t_fall_to when v(out)=$&fall_to fall=1 td={fall:g}u",
             f"let slew_rise_v_per_us = {SLEW_TO - SLEW_FROM:g}*step_rise_v/(t_rise_to - t_rise_from)/1e6",
             f"let slew_fall_v_per_us = {SLEW_TO - SLEW_FROM:g}*step_fall_v/(t_fall_to - t_fall_from)/1e6",
             f"* settling: the last point outside the {BAND_MV:g} mV band, then the band's edge after it",
             "let index = vector(length(time))"]
    for name, final, start, end in (("rise", "v_high", rise, fall), ("fall", "v_end", fall, None)):
        window = f"(time ge {start:g}u)" + (f"*(time lt {end:g}u)" if end is not None else "")
        lines += [f"let error = v(out) - {final}",
                  f"let last = vecmax((abs(error) gt {band})*{window}*index)",
                  "let e_out = error[last]",
                  "let e_in = error[last + 1]",
                  f"let edge = {band}*(2*(e_out gt 0) - 1)",
                  f"let settle_{name}_ns = (time[last] + (time[last + 1] - time[last])*(e_out - edge)/(e_out - e_in)"
                  f" - {start:g}u)*1e9"]
    lines += ["print slew_rise_v_per_us slew_fall_v_per_us settle_rise_ns settle_fall_ns",
              "print step_rise_v step_fall_v drift_rise_mv drift_fall_mv"]
    return lines


def render_decks(head: str, c_load: float) -> dict[str, str]:
    """deck name -> text of the three decks in signoff's form; head is the generated-file header."""
    from ..netlist import template_env
    env = template_env()
    common = {"header": head, "c_load_pf": f"{c_load * 1e12:g}", "i_ref_ua": f"{I_REF * 1e6:g}"}
    span_ns = round((T_FALL_US - T_RISE_US) * 1000)
    return {
        "noise": env.get_template(TEMPLATES["noise"]).render(
            title="OTA noise bench (noise_1khz_nv, noise_100khz_nv, noise_total_uv)", points=NOISE_POINTS,
            **common),
        "step": env.get_template(TEMPLATES["step"]).render(
            title="OTA step bench, unity-gain follower (slew_rise_v_per_us, slew_fall_v_per_us, settle_rise_ns, "
                  "settle_fall_ns)",
            step_v=STEP_V, edge_ns=EDGE_NS, t_rise_us=T_RISE_US, t_fall_us=T_FALL_US, t_stop_us=T_STOP_US,
            high_ns=span_ns - EDGE_NS, period_us=T_STOP_US, slew_from_pct=f"{100 * SLEW_FROM:g}",
            slew_to_pct=f"{100 * SLEW_TO:g}", band_mv=f"{BAND_MV:g}", drift_us=f"{DRIFT_US:g}",
            control=spice.control(step_control()).rstrip("\n"), **common),
        "rejection": env.get_template(TEMPLATES["rejection"]).render(
            title="OTA rejection bench (cmrr_dc_db, cmrr_1mhz_db, psrr_vdd_dc_db, psrr_vdd_1mhz_db, psrr_vss_dc_db, "
                  "psrr_vss_1mhz_db)", sources=REJECTION_SOURCES, **common),
    }


# RUNS

@dataclass(frozen=True)
class CharRun:
    bench: str              # noise, step, rejection or range
    corner: Corner
    deck: Path              # in signoff's form; the range run's is RANGE_DECK, which measure_output_range reads
    netlist: Path
    folder: Path
    added: tuple[str, ...] = ()     # lines before .endc (a test's operating-point print)
    also: tuple[str, ...] = ()      # values the added lines print, asked of the log too

    @property
    def names(self) -> tuple[str, ...]:
        return printed(self.bench) + self.also


def plan(decks: dict[str, Path], netlist: Path, corners: tuple[Corner, ...], runs: Path) -> list[CharRun]:
    """Each deck at each corner, in the order of DECKS; the range deck is RANGE_DECK."""
    return [CharRun(name, corner, RANGE_DECK if name == "range" else decks[name], netlist,
                    runs / f"{name}_{corner.name}") for corner in corners for name in DECKS]


def check_values(bench: str, values: dict[str, float], where) -> dict[str, float]:
    """What a figure needs to stand: every value finite; positive noise densities, slew rates and
    settling times; each output step within STEP_ERROR_MAX of STEP_V, and out moved by at most
    DRIFT_MAX_MV over the last DRIFT_US of each phase (else the final value the settling is taken
    against was not final). CharacteriseError naming where, the figure and its value."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: {name} = {value!r}: not a finite number")
    for name in (f.name for f in FIGURES if f.deck == bench and bench in ("noise", "step")):
        if not values[name] > 0:
            raise CharacteriseError(f"{where}: {name} = {values[name]:.6g}: not positive")
    if bench == "step":
        for name in ("step_rise_v", "step_fall_v"):
            if not abs(values[name] / STEP_V - 1) <= STEP_ERROR_MAX:
                raise CharacteriseError(f"{where}: {name} = {values[name]:.6g} V: not within "
                                        f"{100 * STEP_ERROR_MAX:g} % of the input's {STEP_V:g} V step, so out does "
                                        "not follow the input")
        for name in ("drift_rise_mv", "drift_fall_mv"):
            if not abs(values[name]) <= DRIFT_MAX_MV:
                raise CharacteriseError(f"{where}: {name} = {values[name]:.6g} mV: out still moving over the last "
                                        f"{DRIFT_US:g} us of the phase (at most {DRIFT_MAX_MV:g} mV), so it had not "
                                        "settled to a final value")
    if bench == "range" and not values["v_out_low_v"] < values["v_out_high_v"]:
        raise CharacteriseError(f"{where}: v_out_high_v = {values['v_out_high_v']:.6g}: not above v_out_low_v = "
                                f"{values['v_out_low_v']:.6g}")
    return values


def log_values(bench: str, text: str, deck, log, also: tuple[str, ...] = ()) -> dict[str, float]:
    """The values of a deck's log: its `name = number` lines (spice.parse_values: a missing or
    garbled value fails naming the deck and the line), then check_values."""
    names = printed(bench) + tuple(also)
    found = spice.parse_values(text, deck, log, names)
    return check_values(bench, {name: found[name] for name in names}, deck)


def simulate(run: CharRun) -> dict[str, float]:
    """One run on the pool: its values, checked; a failure raises naming the deck or folder."""
    if run.bench == "range":
        found = measure_output_range(run.netlist, run.corner, run.folder, run.added, fall=RANGE_FALL)
        values = {"v_out_low_v": found.v_out_low, "v_out_high_v": found.v_out_high, "range_peak_gain": found.peak_gain}
        return check_values("range", values, run.folder)
    job = spice.Job(run.folder.name, deck_text(Run(run.bench, run.corner, run.deck, run.netlist, run.folder),
                                               run.added), run.folder, EXPECTED_S[run.bench], run.names)
    result = spice.run(job)
    return check_values(run.bench, {name: result.values[name] for name in run.names}, result.deck)


def run_all(items: list[CharRun], workers: int = MAX_WORKERS) -> list[dict[str, float]]:
    """Every run on the pool, at most MAX_WORKERS at once; BenchError naming a missing deck or
    netlist, or each run that failed and why."""
    for item in items:
        if item.bench not in DECKS:
            raise BenchError(f"{item.folder}: bench {item.bench!r}: not one of {', '.join(DECKS)}")
        if not Path(item.deck).is_file():
            raise BenchError(f"{item.deck}: no such deck ({item.bench}, corner {item.corner.name})")
        if not Path(item.netlist).is_file():
            raise BenchError(f"{item.netlist}: no OTA netlist; run `dunrake size ota` first")
    workers = max(1, min(workers, MAX_WORKERS, pool.cores()))
    return run_benches(items, workers=workers, label="OTA characterisation", simulate_run=simulate)


def by_corner(items: list[CharRun], measured: list[dict[str, float]]) -> dict[str, dict[str, float]]:
    found: dict[str, dict[str, float]] = {}
    for item, values in zip(items, measured):
        found.setdefault(item.corner.name, {}).update(values)
    return found


# OUTPUTS

def csv_text(found: dict[str, dict[str, float]]) -> str:
    """corner,figure,value: the tabled figures of each corner, then the held ones."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("corner", "figure", "value"))
    names = [f.name for f in FIGURES] + [name for deck in DECKS for name in HELD.get(deck, ())]
    for corner, values in found.items():
        for name in names:
            if name in values:
                writer.writerow((corner, name, f"{values[name]:.9g}"))
    return buffer.getvalue()


def read_csv(path: Path) -> dict[str, dict[str, float]]:
    """corner -> figure -> value of a characterise.csv; every tabled figure at every corner it
    names. CharacteriseError naming file, line and value for a missing file, a wrong header, a
    short line, a value that is not a finite number, a figure twice or one missing."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no characterisation figures; run `dunrake bench ota --characterise`")
    rows = list(csv.reader(io.StringIO(path.read_text())))
    if not rows or rows[0] != ["corner", "figure", "value"]:
        raise CharacteriseError(f"{path}: first line {rows[0] if rows else ''} is not corner,figure,value")
    found: dict[str, dict[str, float]] = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            raise CharacteriseError(f"{path}: line {number}: {len(row)} fields, expected 3")
        corner, name, text = row
        try:
            value = float(text)
        except ValueError:
            raise CharacteriseError(f"{path}: line {number}: {name} = {text!r} at {corner} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path}: line {number}: {name} = {text!r} at {corner} is not finite")
        if name in found.get(corner, {}):
            raise CharacteriseError(f"{path}: line {number}: {name} at {corner} twice")
        found.setdefault(corner, {})[name] = value
    if not found:
        raise CharacteriseError(f"{path}: no figures")
    for corner, values in found.items():
        missing = [f.name for f in FIGURES if f.name not in values]
        if missing:
            raise CharacteriseError(f"{path}: corner {corner}: {', '.join(missing)} missing")
    return found


def _cell(value: float) -> str:
    return f"{value:#.4g}".rstrip(".")


def figure_table(found: dict[str, dict[str, float]]) -> str:
    """figure by corner: a row a figure, its unit, then its value at each corner."""
    corners = list(found)
    lines = ["| figure | unit | " + " | ".join(corners) + " | what |", "|---|---|" + "---|" * len(corners) + "---|"]
    for f in FIGURES:
        lines.append(f"| {f.name} | {f.unit} | " + " | ".join(_cell(found[c][f.name]) for c in corners)
                     + f" | {f.what} |")
    return "\n".join(lines) + "\n"


def method_lines(c_load: float) -> list[str]:
    """How each figure is taken, a line a deck; c_load is the decks' load, F."""
    return [
        "- noise (ota_char_noise.sp): the AC bench's rest point (output at vdd/2 through a DC servo of 1e9 H, "
        f"{c_load * 1e12:g} pF load, {I_REF * 1e6:g} uA into ibias from vdd); ngspice's input-referred noise, the "
        "output noise over the gain from the input source, in single-point runs at 1 kHz and 100 kHz, and "
        "integrated from 1 kHz to 20 MHz "
        f"over {NOISE_POINTS} points a decade. The reference current is ideal and adds no noise.",
        f"- slew rate and settling (ota_char_step.sp): a unity-gain follower (out tied to inn), {c_load * 1e12:g} pF "
        f"load, the input stepped by {STEP_V:g} V centred on vdd/2, up at {T_RISE_US:g} us and down at "
        f"{T_FALL_US:g} us, "
        f"edges of {EDGE_NS:g} ns, a transient step of at most {MAX_STEP_NS:g} ns. Slew rate: "
        f"{100 * (SLEW_TO - SLEW_FROM):g} % of the output step over the time out takes from {100 * SLEW_FROM:g} % "
        f"to {100 * SLEW_TO:g} % of it, the step being out at the start of the edge to out at the end of the phase. "
        f"Settling: from the start of the input's edge to where out last leaves {BAND_MV:g} mV of the phase's final "
        "value, linearly between the points either side.",
        f"- output range ({RANGE_DECK_NAME}, the behavioural model's range deck): out ramped "
        "slowly through a loop of gain 1/100 at the common mode vdd/2, no load; the range ends where the "
        f"incremental gain d out / d vid falls to {RANGE_FALL:g} of its greatest (6 dB), by "
        "dunrake.views.ota_model.output_range (the model takes a tenth).",
        "- rejection (ota_char_rejection.sp): the AC bench's rest point, four AC runs each with one source "
        "driven: the differential input, the common mode (both inputs), vdd, vss. Each figure is the "
        "differential gain over the gain from that source, in dB, at 10 Hz (DC, where the AC bench reads its DC "
        "gain) and at 1 MHz.",
    ]


def held_line(found: dict[str, dict[str, float]]) -> str:
    steps = [values[name] for values in found.values() for name in ("step_rise_v", "step_fall_v")]
    drifts = [abs(values[name]) for values in found.values() for name in ("drift_rise_mv", "drift_fall_mv")]
    return (f"Held before the table was written: each output step within {100 * STEP_ERROR_MAX:g} % of the input's "
            f"{STEP_V:g} V (here {min(steps):.4f} to {max(steps):.4f} V), and out moving by at most "
            f"{DRIFT_MAX_MV:g} mV over the last {DRIFT_US:g} us of each phase (here at most {max(drifts):.3g} mV), so "
            "that the final values the settling is taken against are final.")


def not_run_lines(request, corners: tuple[str, ...], spec_corners: tuple[str, ...]) -> list[str]:
    crossing = tuple(c.name for c in load_corners(CROSSINGS)) if Path(CROSSINGS).is_file() else ()
    left = [name for name in (*spec_corners, *crossing) if name not in corners]
    lines = [f"- the corners not asked: {', '.join(left)}" if left else "- every corner was run",
             "- mismatch: each figure is one nominal run a corner, no samples",
             "- noise of the reference current (Iref is ideal) and noise above 20 MHz",
             "- slew rate and settling at other step sizes, loads or common modes, and in the DCV's switched network",
             "- the output range at other common modes, and with a load (the range deck has none)"]
    if request.netlist == "extracted":
        lines.append("- an operating-point print of the folding current: the extracted netlist renumbers the "
                     "devices (the slew rate's hand calculation in tests/test_bench_characterise.py runs on the "
                     "schematic)")
    return lines


def document(head: str, request, netlist: Path, decks: dict[str, Path], runs: Path, csv_path: Path,
             found: dict[str, dict[str, float]], spec_corners: tuple[str, ...]) -> str:
    corners = tuple(found)
    deck_names = ", ".join(str(decks[name]) for name in ("noise", "step", "rejection"))
    lines = [f"<!-- {head} -->",
             f"# OTA characterisation on the {request.netlist} netlist: {', '.join(corners)}", "",
             "Figures the specification does not hold: no row judges them and they gate nothing. "
             + not_a_signoff(request, request.chip.name), "",
             f"Run: netlist {netlist}; at each corner ({', '.join(corners)}) the decks {deck_names} and the "
             f"output-range deck {RANGE_DECK_NAME}; one ngspice process a deck and corner, at most "
             f"{MAX_WORKERS} at once, folders under {runs}/. Every figure is in {csv_path}.", "",
             figure_table(found).rstrip("\n"), "",
             "How each figure is taken:", "", *method_lines(request.chip.ota.c_load), "",
             held_line(found), "",
             "Not run:", "", *not_run_lines(request, corners, spec_corners)]
    return "\n".join(lines) + "\n"


# THE COMMAND

def characterise_command(block, request) -> int:
    """`dunrake bench ota --characterise`: the three decks and the range deck at each corner of
    request.corners on request.netlist; characterise.md and characterise.csv under build/NAME/ota/.
    Exit 0 done, 1 a run failed or a figure failed its check, 2 bad input."""
    from .. import netlist as netlists
    from ..sources import file_sha, sources_sha

    name = "dunrake bench ota --characterise"
    if block.name != "ota":
        print(f"{name}: block {block.name}: --characterise is the OTA's alone", file=sys.stderr)
        return 2
    if request.mc:
        print(f"{name}: --mc {request.mc}: the characterisation runs no mismatch samples (--mc 0)", file=sys.stderr)
        return 2
    found = setup(block, request, LABEL)
    if isinstance(found, str):
        print(f"{name}: {found}", file=sys.stderr)
        return 2
    spec, corners, out, runs = found.spec, found.corners, found.out, found.runs
    for output in OUTPUTS:     # a table of an earlier run is never read as this one's
        (out / "ota" / output).unlink(missing_ok=True)
    command = (f"dunrake bench ota --characterise --cfg {request.cfg} --corners {request.corners} "
               f"--netlist {request.netlist}")
    deck_head = netlists.header(command, {str(request.cfg): file_sha(request.cfg)}, sources_sha())
    decks = {deck: out / "benches" / f"ota_char_{deck}.sp" for deck in TEMPLATES}
    try:
        rendered = render_decks(deck_head, request.chip.ota.c_load)
    except jinja2.TemplateNotFound as exc:
        print(f"{name}: dunrake/templates/{exc.name}: no such deck template", file=sys.stderr)
        return 1
    for deck, text in rendered.items():
        write_whole(decks[deck], text)
    try:
        netlist = netlist_of(block, request, out, runs)
        items = plan(decks, netlist, corners, runs)
        measured = run_all(items)
    except (BenchError, CharacteriseError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    figures = by_corner(items, measured)
    csv_path = out / "ota" / "characterise.csv"
    inputs = {str(path): file_sha(path) for path in (netlist, *decks.values())}
    inputs[RANGE_DECK_NAME] = file_sha(RANGE_DECK)
    head = netlists.header(command, inputs, sources_sha())
    text = document(head, request, netlist, decks, runs, csv_path, figures, tuple(c.name for c in spec.corners))
    write_whole(csv_path, csv_text(figures))
    write_whole(out / "ota" / "characterise.md", text)
    print(text)
    return 0
