"""Verilog-A model of the folded-cascode OTA (module ota_model, ports vdd vss inp inn out ibias, as the
subcircuit ota), compiled with openvaf and run in ngspice on the OTA's own ac and dcv decks against the
transistor OTA at tt; ota_model_views is the OTA row's model step of `dunrake views ota`.

THE MODEL (dunrake/templates/views/ota.va.j2). One stage, as the folded cascode is: the differential
input, less the offset vos, times a0 passes one pole p2 (node x) and drives the output as a current
into the output's own resistance r_out, clipped smoothly by a tanh to the output range:

    I(out -> vss) = (V(out) - v_mid - v_half tanh(x / v_half)) / r_out,   x = a0 (vid - vos) / (1 + s / p2)

so the dominant pole is r_out against the load, p1 = 1 / (2 pi r_out C_load), as the folded cascode's
is its output resistance against its load. The figures are those of the ac deck, whose load is 1 pF
(C_LOAD_FIT), so r_out is fitted to it; in another load the model's UGB moves as a0 / (r_out C_load),
as the transistor OTA's moves as gm / C_load (its own output capacitance, a few tens of fF, is folded
into the fit). ibias takes the reference current as a resistor to vss that sits at v_ibias (the
transistor OTA's ibias, measured) at i_ref = 1 uA, and the vdd pin draws i_supply - i_ref times
V(ibias) / v_ibias, a mirror of the reference: with the decks' Iref of 1 uA the ac deck's supply figure
(vdd pin plus the reference) is i_supply.

THE FIT, from the extracted netlist's ac figures at tt (ota_bench.csv: A0 = 10^(dc_gain_db / 20), UGB,
PM). Two poles: |A(j UGB)| = 1 and PM = 180 deg - atan(UGB / p1) - atan(UGB / p2), that is, with
a = UGB / p1 and b = UGB / p2,

    b = tan(180 deg - PM - atan(a)),   a = sqrt(A0^2 / (1 + b^2) - 1)

taken from a = A0 until it settles (two_poles). To first order a = A0 (p1 = UGB / A0) and
b = tan(90 deg - PM) (p2 = UGB / tan(90 deg - PM)); the correction is the second pole's cut of the
UGB: at wrist's PM of 68 deg b = 0.40 and p1 comes out sqrt(1 + b^2) = 1.08 times UGB / A0, without
which the model's UGB would read 7 % low. r_out = 1 / (2 pi p1 C_LOAD_FIT).

The output range: v_out_low and v_out_high are where the transistor OTA's incremental gain has fallen
to a tenth of its greatest, measured on the extracted netlist at tt by measure_output_range (the deck
dunrake/templates/views/ota_range.sp: a slow ramp through a loop of gain 1/100 at the common mode
vdd/2, out against vid). The model's gain a0 sech^2 falls to a0 / 10 at the same two levels
(tanh^2 = 0.9, so v_half is half the range over sqrt(0.9)). Its gain is greatest at the middle of the
range, and the ac deck measures it at out = vdd/2 (its servo puts out there), so a0 is A0 over
1 - t^2, t = tanh at vdd/2, and the model's gain at vdd/2 is A0.

Not modelled: input capacitance and input current, noise, slew limits other than the tanh, the
common-mode range, the supply's effect on gain and range (the range is the tt one, in V above vss).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..bench import figures as bench_figures
from ..design import write_whole
from ..netlist import TEMPLATES, template_env
from .osdi import ModelError, compile_osdi, load_line, one_line
from .runs import check_text, model_head, transistor_run

TEMPLATE = "views/ota.va.j2"
RANGE_DECK = TEMPLATES / "views" / "ota_range.sp"
MODULE = "ota_model"
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")
C_LOAD_FIT = 1e-12          # the ac deck's Cload, F: r_out is fitted against it
I_REF = 1e-6                # the decks' Iref into ibias, A
GAIN_FALL = 0.1             # the output range ends where the gain is this fraction of its greatest
V_IBIAS = 0.6               # ibias at I_REF when no run says (the transistor OTA's at tt is about this)
FIT_STEPS = 100             # two_poles: iterations at most; it settles in under ten
RANGE_EXPECTED_S = 10.0     # the range deck on wrist's extracted netlist at tt: about 6 s
RANGE_FILE = "range.txt"
RANGE_COLUMNS = ("time", "vid", "vout")
CSV_HEADER = ("corner", "sample", "figure", "value")
AC_NAMES = bench_figures.names("ac")
RANGE_NAMES = ("v_out_low_v", "v_out_high_v", "v_ibias_v")


# FIGURES

@dataclass(frozen=True)
class OtaFigures:
    dc_gain_db: float
    ugb_hz: float
    phase_margin_deg: float
    supply_current_a: float     # the ac deck's figure: vdd pin plus the reference into ibias
    v_out_low: float            # V above vss, where the gain is a tenth of its greatest
    v_out_high: float
    vos_v: float = 0.0
    v_rest: float | None = None     # out where dc_gain_db was measured (vdd/2); None: the range's middle
    v_ibias: float = V_IBIAS        # ibias at I_REF, V above vss
    source: str = ""                # where the figures were read


def read_figures_csv(path: Path) -> dict[tuple[str, str], str]:
    """(corner, figure) -> value text of the nominal rows (empty sample) of a csv of `dunrake bench`
    (corner,sample,figure,value); lines starting with # before the header are comments. ModelError
    naming the file for a missing file, a wrong header, a short row or a figure twice."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines or tuple(word.strip() for word in lines[0].split(",")) != CSV_HEADER:
        raise ModelError(f"{path}: header = {lines[0] if lines else '(none)'!r}: not {','.join(CSV_HEADER)}")
    found: dict[tuple[str, str], str] = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(CSV_HEADER):
            raise ModelError(f"{path}: line {number} = {line!r}: not {len(CSV_HEADER)} fields")
        corner, sample, figure, value = words
        if sample:
            continue
        if (corner, figure) in found:
            raise ModelError(f"{path}: {corner}.{figure}: two nominal rows")
        found[(corner, figure)] = value
    return found


def csv_figure(path: Path, figures: dict[tuple[str, str], str], corner: str, figure: str) -> float:
    """One finite number of read_figures_csv's; ModelError naming file, figure and corner."""
    if (corner, figure) not in figures:
        raise ModelError(f"{path}: figure {figure} at corner {corner}: missing")
    text = figures[(corner, figure)]
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}: figure {figure} at corner {corner} = {text!r}: not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}: figure {figure} at corner {corner} = {text!r}: not a finite number")
    return value


def figures_from_bench_csv(path: Path, corner: str = "tt", range_csv: Path | None = None,
                           v_rest: float | None = None, vos_v: float = 0.0) -> OtaFigures:
    """The ac figures at corner from a bench.csv of `dunrake bench ota` (ota_bench.csv), and the
    output range (v_out_low_v, v_out_high_v, v_ibias_v) from range_csv, as write_range_csv writes it
    (default: the same file). ModelError naming file, figure and corner when one is missing or not a
    finite number, or when the range is empty."""
    path = Path(path)
    range_csv = path if range_csv is None else Path(range_csv)
    ac = read_figures_csv(path)
    values = {name: csv_figure(path, ac, corner, name) for name in AC_NAMES}
    found = ac if range_csv == path else read_figures_csv(range_csv)
    ranges = {name: csv_figure(range_csv, found, corner, name) for name in RANGE_NAMES}
    if not ranges["v_out_low_v"] < ranges["v_out_high_v"]:
        raise ModelError(f"{range_csv}: figure v_out_high_v at corner {corner} = {ranges['v_out_high_v']!r}: "
                         f"not above v_out_low_v = {ranges['v_out_low_v']!r}")
    for name in ("ugb_mhz", "supply_current_ua"):
        if values[name] <= 0:
            raise ModelError(f"{path}: figure {name} at corner {corner} = {values[name]!r}: not positive")
    source = f"{path} at {corner}" + (f"; range {range_csv} at {corner}" if range_csv != path else "")
    return OtaFigures(values["dc_gain_db"], values["ugb_mhz"] * 1e6, values["phase_margin_deg"],
                      values["supply_current_ua"] * 1e-6, ranges["v_out_low_v"], ranges["v_out_high_v"],
                      vos_v, v_rest, ranges["v_ibias_v"], source)


def transistor_figures(ac_csv: Path, dcv_csv: Path, corner: str = "tt") -> dict[str, float]:
    """The transistor OTA's figures the comparison holds the model to: the ac ones from ac_csv, the
    DCV's gain_error_pct from dcv_csv."""
    ac, dcv = read_figures_csv(ac_csv), read_figures_csv(dcv_csv)
    values = {name: csv_figure(Path(ac_csv), ac, corner, name) for name in AC_NAMES}
    values["gain_error_pct"] = csv_figure(Path(dcv_csv), dcv, corner, "gain_error_pct")
    return values


# THE OUTPUT RANGE

@dataclass(frozen=True)
class OutputRange:
    v_out_low: float        # V, where the incremental gain has fallen to GAIN_FALL of its greatest
    v_out_high: float
    peak_gain: float        # the greatest incremental gain of the curve
    v_ibias: float          # ibias at the run's operating point, V


def output_range(vid, vout, fall: float = GAIN_FALL, where: str = "output range") -> tuple[float, float, float]:
    """(low, high, peak): out where d out / d vid has fallen to fall times its greatest, below and above
    the greatest, linearly between the points either side; the curve in any order of its points
    (sorted by vid, repeated vid dropped). ModelError naming where when the curve is short or not
    finite, its gain is not positive, or it ends before the gain falls on either side."""
    vid, vout = np.asarray(vid, dtype=float), np.asarray(vout, dtype=float)
    if vid.shape != vout.shape or vid.ndim != 1 or len(vid) < 5:
        raise ModelError(f"{where}: {vid.shape} vid and {vout.shape} vout values; one curve of 5 or more points")
    if not (np.isfinite(vid).all() and np.isfinite(vout).all()):
        raise ModelError(f"{where}: a vid or vout value is not finite")
    order = np.argsort(vid, kind="stable")
    vid, vout = vid[order], vout[order]
    keep = np.concatenate(([True], np.diff(vid) > 0))
    vid, vout = vid[keep], vout[keep]
    if len(vid) < 5:
        raise ModelError(f"{where}: {len(vid)} distinct vid values; 5 or more")
    gain = np.gradient(vout, vid)
    peak_at = int(np.argmax(gain))
    peak = float(gain[peak_at])
    if not peak > 0:
        raise ModelError(f"{where}: greatest incremental gain = {peak!r}: not positive (out does not rise with vid)")
    limit = fall * peak

    def crossing(step: int, side: str) -> float:
        index = peak_at
        while 0 <= index + step < len(gain):
            index += step
            if gain[index] < limit:
                inside = index - step
                share = (gain[inside] - limit) / (gain[inside] - gain[index])
                return float(vout[inside] + share * (vout[index] - vout[inside]))
        raise ModelError(f"{where}: the curve ends at out = {vout[index]:.6g} V, gain {gain[index]:.4g}, before the "
                         f"gain falls to {fall:g} of its greatest {peak:.4g} on the {side} side")

    return crossing(-1, "low"), crossing(1, "high"), peak


def measure_output_range(netlist: Path, corner, folder: Path, added: tuple[str, ...] = (),
                         fall: float = GAIN_FALL) -> OutputRange:
    """The output range of the OTA in netlist at corner: the deck RANGE_DECK (made whole as dunrake.bench.judge
    makes its decks, added lines before .endc: an OSDI load line for the model) in folder, out
    against vid, taken by output_range where the gain falls to fall of its greatest (`dunrake bench
    ota --characterise` takes one half, 6 dB)."""
    from .. import spice
    from ..bench.judge import BenchError, Run, deck_text, read_columns
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise ModelError(f"{netlist}: no OTA netlist")
    run = Run("range", corner, RANGE_DECK, netlist, folder)
    job = spice.Job(folder.name, deck_text(run, added), folder, RANGE_EXPECTED_S, ("v_ibias_v",))
    try:
        result = spice.run(job)
        _, vid, vout = read_columns(folder / RANGE_FILE, result.deck, RANGE_COLUMNS, "output range")
    except (spice.SpiceError, BenchError) as exc:
        raise ModelError(str(exc)) from None
    low, high, peak = output_range(vid, vout, fall, where=str(folder / RANGE_FILE))
    return OutputRange(low, high, peak, result.values["v_ibias_v"])


def range_csv_text(found: OutputRange, corner: str, head: str) -> str:
    """The range as a csv of bench.csv's form, first line `# head`."""
    rows = [("v_out_low_v", found.v_out_low), ("v_out_high_v", found.v_out_high),
            ("v_ibias_v", found.v_ibias), ("peak_gain", found.peak_gain)]
    return "\n".join([f"# {one_line(head)}", ",".join(CSV_HEADER),
                      *(f"{corner},,{name},{value:.9g}" for name, value in rows)]) + "\n"


# THE FIT

@dataclass(frozen=True)
class OtaParameters:
    """The model's parameters, as its card and its defaults carry them."""
    a0: float           # gain at the middle of the range
    r_out: float        # ohm
    p1_hz: float        # r_out against C_LOAD_FIT
    p2_hz: float
    v_out_low: float
    v_out_high: float
    vos: float
    i_supply: float     # A
    i_ref: float
    v_ibias: float


def two_poles(a0: float, ugb_hz: float, phase_margin_deg: float) -> tuple[float, float]:
    """(p1, p2) in Hz of the two-pole gain a0 / ((1 + s/p1)(1 + s/p2)) whose unity-gain frequency is
    ugb_hz and phase margin phase_margin_deg (the module's docstring has the iteration)."""
    if not (a0 > 1 and ugb_hz > 0 and 0 < phase_margin_deg < 180):
        raise ModelError(f"a0 = {a0!r}, ugb_hz = {ugb_hz!r}, phase_margin_deg = {phase_margin_deg!r}: a two-pole "
                         "fit needs a0 > 1, a positive UGB and a phase margin between 0 and 180 deg")
    a = a0
    for _ in range(FIT_STEPS):
        left = math.pi - math.radians(phase_margin_deg) - math.atan(a)
        if left <= 0:
            raise ModelError(f"phase_margin_deg = {phase_margin_deg!r}: with the first pole's atan(UGB / p1) it "
                             f"reaches 180 deg, leaving no phase for a second pole (a0 = {a0:g})")
        b = math.tan(left)
        if not a0 * a0 / (1 + b * b) > 1:
            raise ModelError(f"phase_margin_deg = {phase_margin_deg!r}: the second pole it asks cuts the gain "
                             f"a0 = {a0:g} below 1 before the UGB")
        a_next = math.sqrt(a0 * a0 / (1 + b * b) - 1)
        if abs(a_next - a) <= 1e-12 * a:
            return ugb_hz / a_next, ugb_hz / b
        a = a_next
    raise ModelError(f"two_poles: a0 = {a0:g}, ugb_hz = {ugb_hz:g}, phase_margin_deg = {phase_margin_deg:g}: "
                     f"not settled in {FIT_STEPS} steps")


def _half_span(fig: OtaFigures) -> tuple[float, float]:
    """(v_mid, v_half) of the tanh: its gain falls to GAIN_FALL at v_out_low and v_out_high."""
    return (fig.v_out_high + fig.v_out_low) / 2, (fig.v_out_high - fig.v_out_low) / 2 / math.sqrt(1 - GAIN_FALL)


def model_parameters(fig: OtaFigures) -> OtaParameters:
    """The model's parameters from the figures (the module's docstring has the fit)."""
    for name in ("dc_gain_db", "ugb_hz", "phase_margin_deg", "supply_current_a", "v_out_low", "v_out_high",
                 "vos_v", "v_ibias"):
        value = getattr(fig, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"OtaFigures.{name} = {value!r}: not a finite number")
    if not fig.v_out_low < fig.v_out_high:
        raise ModelError(f"OtaFigures.v_out_high = {fig.v_out_high!r}: not above v_out_low = {fig.v_out_low!r}")
    if not fig.supply_current_a > I_REF:
        raise ModelError(f"OtaFigures.supply_current_a = {fig.supply_current_a!r}: not above the reference "
                         f"{I_REF:g} A it includes")
    if not fig.v_ibias > 0:
        raise ModelError(f"OtaFigures.v_ibias = {fig.v_ibias!r}: not a positive voltage")
    gain = 10 ** (fig.dc_gain_db / 20)
    v_mid, v_half = _half_span(fig)
    rest = v_mid if fig.v_rest is None else fig.v_rest
    t = (rest - v_mid) / v_half
    if not abs(t) < math.sqrt(1 - GAIN_FALL):
        raise ModelError(f"OtaFigures.v_rest = {fig.v_rest!r}: outside the output range {fig.v_out_low:g} to "
                         f"{fig.v_out_high:g} V")
    p1, p2 = two_poles(gain, fig.ugb_hz, fig.phase_margin_deg)
    return OtaParameters(gain / (1 - t * t), 1 / (2 * math.pi * p1 * C_LOAD_FIT), p1, p2, fig.v_out_low,
                         fig.v_out_high, fig.vos_v, fig.supply_current_a, I_REF, fig.v_ibias)


# THE VERILOG-A MODEL

def ota_va_text(fig: OtaFigures, head: str) -> str:
    """The Verilog-A module ota_model with the fitted parameters as its defaults; first line `// head`."""
    p = model_parameters(fig)
    source = (f"Figures: A0 {fig.dc_gain_db:.6g} dB, UGB {fig.ugb_hz / 1e6:.6g} MHz, PM {fig.phase_margin_deg:.6g} deg, "
              f"supply {fig.supply_current_a * 1e6:.6g} uA, range {fig.v_out_low:.4f} to {fig.v_out_high:.4f} V "
              f"({fig.source or 'given by the caller'}); p1 {p.p1_hz:.6g} Hz against {C_LOAD_FIT * 1e12:g} pF, "
              f"p2 {p.p2_hz:.6g} Hz.")
    return template_env().get_template(TEMPLATE).render(
        head=one_line(head), source=" ".join(source.split()), a0=repr(p.a0), r_out=repr(p.r_out),
        p2=repr(p.p2_hz), v_out_low=repr(p.v_out_low), v_out_high=repr(p.v_out_high), vos=repr(float(p.vos)),
        i_supply=repr(p.i_supply), i_ref=repr(p.i_ref), v_ibias=repr(float(p.v_ibias)))


def write_ota_model(fig: OtaFigures, va_path: Path, osdi_path: Path, head: str) -> Path:
    """The Verilog-A source at va_path, then openvaf's OSDI library at osdi_path, each written whole."""
    write_whole(Path(va_path), ota_va_text(fig, head))
    return compile_osdi(Path(va_path), Path(osdi_path))


def model_netlist_text(osdi: Path, head: str) -> str:
    """The subcircuit ota holding one instance of the OSDI model, in place of the transistor OTA; the
    model's parameters are the defaults compiled into the library."""
    return "\n".join([
        f"* {one_line(head)}",
        f"* The behavioural OTA ({MODULE}, {Path(osdi).name}) in place of the transistor netlist",
        "",
        "* ---- ports: vdd vss inp inn out ibias",
        ".subckt ota vdd vss inp inn out ibias",
        f".model ota_card {MODULE}",
        "N1 vdd vss inp inn out ibias ota_card",
        ".ends ota",
    ]) + "\n"


# THE COMPARISON

@dataclass(frozen=True)
class Tolerance:
    figure: str
    bench: str          # the deck that prints it; its unit and digits are the table of figures'
    amount: float
    relative: bool      # amount is a fraction of the transistor's figure; else in the figure's unit

    @property
    def unit(self) -> str:
        return bench_figures.figure(self.figure, self.bench).unit

    @property
    def digits(self) -> int:
        return bench_figures.figure(self.figure, self.bench).digits


# the issue's: each against the transistor OTA at tt
TOLERANCES = (
    Tolerance("dc_gain_db", "ac", 1.0, False),
    Tolerance("ugb_mhz", "ac", 0.10, True),
    Tolerance("phase_margin_deg", "ac", 5.0, False),
    Tolerance("gain_error_pct", "dcv", 0.05, False),    # percentage points
    Tolerance("supply_current_ua", "ac", 0.02, True),
)


@dataclass(frozen=True)
class ModelRow:
    figure: str
    unit: str
    digits: int         # places after the point, as the table of figures prints it
    transistor: float
    model: float
    difference: float   # model - transistor, or model / transistor - 1 for a relative tolerance
    tolerance: float
    met: bool
    relative: bool = False


def judge_row(tol: Tolerance, transistor: float, model: float) -> ModelRow:
    """The model's figure against the transistor's; met when |difference| is at most the tolerance.
    A figure that is not a finite number (or, relative, a transistor figure that is not positive)
    raises ModelError naming it."""
    for who, value in (("transistor", transistor), ("model", model)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{tol.figure}: {who} = {value!r}: not a finite number")
    if tol.relative and not transistor > 0:
        raise ModelError(f"{tol.figure}: transistor = {transistor!r}: not positive, so no relative difference")
    difference = model / transistor - 1 if tol.relative else model - transistor
    return ModelRow(tol.figure, tol.unit, tol.digits, transistor, model, difference, tol.amount,
                    abs(difference) <= tol.amount, tol.relative)


@dataclass(frozen=True)
class ModelComparison:
    rows: tuple[ModelRow, ...]
    corner: str = "tt"

    @property
    def passed(self) -> bool:
        return bool(self.rows) and all(row.met for row in self.rows)

    def table(self) -> str:
        lines = [f"| figure | unit | transistor ({self.corner}) | model | difference | tolerance | met |",
                 "|---|---|---|---|---|---|---|"]
        for r in self.rows:
            diff = f"{100 * r.difference:+.3f} %" if r.relative else f"{r.difference:+.{r.digits}f} {r.unit}"
            tol = f"{100 * r.tolerance:g} %" if r.relative else f"{r.tolerance:g} {r.unit}"
            lines.append(f"| {r.figure} | {r.unit} | {r.transistor:.{r.digits}f} | {r.model:.{r.digits}f} | "
                         f"{diff} | {tol} | {'yes' if r.met else 'no'} |")
        return "\n".join(lines) + "\n"


def _simulate_model(item) -> dict[str, float]:
    """One model run on the pool: item is (Run, osdi); the deck made whole with the OSDI load line."""
    from .. import spice
    from ..bench.judge import EXPECTED_S, deck_text
    run, osdi = item
    job = spice.Job(run.folder.name, deck_text(run, (load_line(osdi),)), run.folder, EXPECTED_S[run.bench],
                    bench_figures.names(run.bench))
    return spice.run(job).values


def model_figures(osdi: Path, decks: dict[str, Path], corner, folder: Path,
                  workers: int | None = None) -> dict[str, float]:
    """The figures of each deck (bench name -> deck in signoff's form: "ac", "dcv") at corner on a
    netlist of the OSDI model in place of the transistor OTA, one ngspice process a deck on the pool.
    The netlist is written to folder/inputs, the runs to folder/BENCH_model_CORNER. A missing input
    or a run that fails raises ModelError naming it and why."""
    from .. import pool
    from ..bench.judge import Run
    osdi, folder = Path(osdi), Path(folder)
    if not decks:
        raise ModelError(f"{osdi}: no deck to run the model in")
    if not osdi.is_file():
        raise ModelError(f"{osdi}: no OSDI library")
    for bench, deck in decks.items():
        if bench not in bench_figures.benches():
            raise ModelError(f"{deck}: bench {bench!r}: not one of {', '.join(bench_figures.benches())}")
        if not Path(deck).is_file():
            raise ModelError(f"{deck}: no {bench} deck")
    netlist = folder / "inputs" / "ota_model.spice"
    write_whole(netlist, model_netlist_text(osdi, f"generated by dunrake.views.ota_model.model_figures for {osdi}"))
    items = [(Run(bench, corner, Path(deck), netlist, folder / f"{bench}_model_{corner.name}"), osdi)
             for bench, deck in decks.items()]
    done = pool.run_jobs(_simulate_model, items, workers=workers, label="OTA model runs", progress=False)
    failed = [f"{item[0].folder}: {result.error}" for item, result in zip(items, done) if result.error]
    if failed:
        raise ModelError(f"{len(failed)} of {len(items)} model runs failed: {'; '.join(failed)}")
    return {name: value for result in done for name, value in result.value.items()}


def compare_ota_model(osdi: Path, transistor: dict[str, float], ac_deck: Path, dcv_deck: Path, corner,
                      folder: Path, workers: int | None = None) -> ModelComparison:
    """The ac deck and the dcv deck (its nine levels, in the deck's own loop, as `dunrake bench dcv`
    runs it) at corner on the OSDI model in place of the transistor OTA (model_figures, under
    folder); each figure of TOLERANCES against transistor's."""
    missing = [tol.figure for tol in TOLERANCES if tol.figure not in transistor]
    if missing:
        raise ModelError(f"transistor figures: {', '.join(missing)} missing")
    model = model_figures(osdi, {"ac": ac_deck, "dcv": dcv_deck}, corner, folder, workers)
    return ModelComparison(tuple(judge_row(tol, transistor[tol.figure], model[tol.figure]) for tol in TOLERANCES),
                           corner.name)


# THE VIEW: `dunrake views ota`

def ota_model_views(blk, request, out: Path) -> bool:
    """The OTA row's model step: the extracted OTA's ac and dcv runs at tt, the model fitted to them,
    compiled and run in the same decks; ota_model.va, ota_model.osdi and model_check.md under out."""
    from ..bench.dcv import dcv_command
    from ..bench.ota import bench_command
    from ..spec import load_spec, typical_corner

    chip = request.chip.name
    (ac_csv,) = transistor_run(bench_command, blk, request, out, ("bench.csv",))
    (dcv_csv,) = transistor_run(dcv_command, blk, request, out, ("bench_dcv.csv",), "dcv")
    netlist = Path("build") / chip / "extracted" / "ota.spice"      # the extraction the benches just made
    corner = typical_corner(load_spec(blk.limits))
    runs = Path("build") / "runs" / chip / "views_ota"
    design = out / "design.json"
    head = model_head(blk, request, (design,))
    found = measure_output_range(netlist, corner, runs / f"range_{corner.name}")
    range_csv = out / "model" / "range.csv"
    write_whole(range_csv, range_csv_text(found, corner.name, head))
    fig = figures_from_bench_csv(ac_csv, corner.name, range_csv, v_rest=corner.vdd / 2)
    osdi = write_ota_model(fig, out / "ota_model.va", out / "ota_model.osdi", head)
    transistor = transistor_figures(ac_csv, dcv_csv, corner.name)
    benches = Path("build") / chip / "benches"
    result = compare_ota_model(osdi, transistor, benches / "ota_ac.sp", benches / "ota_dcv.sp", corner, runs)
    p = model_parameters(fig)
    command = f"dunrake views ota --cfg {request.cfg}"
    body = (f"The behavioural OTA (ota_model.va, Verilog-A compiled by openvaf, loaded by ngspice as OSDI) in "
            f"the ac deck and the dcv deck (nine levels) in place of the transistor OTA, at {corner.name}, "
            f"against the extracted transistor OTA's runs of the same decks (`dunrake bench ota --cfg "
            f"{request.cfg} --corners {corner.name} --netlist extracted` and `dunrake bench dcv` alike). "
            f"Model: a0 {p.a0:.6g}, p1 {p.p1_hz:.6g} Hz against {C_LOAD_FIT * 1e12:g} pF, p2 {p.p2_hz:.6g} Hz, "
            f"output range {p.v_out_low:.4f} to {p.v_out_high:.4f} V (where the transistor OTA's incremental "
            f"gain falls to a tenth of its greatest, {found.peak_gain:.5g}), supply {p.i_supply * 1e6:.6g} uA.\n\n"
            + result.table() + ("\nPassed: every tolerance met.\n" if result.passed else "\nFAILED: a tolerance missed.\n"))
    write_whole(out / "model_check.md", check_text("OTA model against the transistor OTA", command, body))
    print(result.table())
    return result.passed
