"""Verilog-A model of the excitation charge pump (module pump_model, ports vdd vss clk vexe), compiled
with openvaf and run in ngspice on the pump's load deck against the transistor pump at tt;
pump_model_views is the pump row's model step of `dunrake views pump`.

THE MODEL, from eq. 8 of "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range
and Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (Section III-A),
V_EXE(FL) = (N + 1) VDD / (1 + N C_L / C_CP), N = 2 stages (dunrake/theory/pump.py).

The load bench resets C_L in the clock's low half and connects it to vexe in the high half; V_EXE is
C_L's voltage at the end of the charging half. Take vexe as one capacitor C_EQ that the pump refreshes
in the low half, from V_k towards the unloaded V_0 = (N + 1) VDD, leaving the fraction q of the gap:

    V_pre = V_0 - q (V_0 - V_k)                     (refresh, low half; C_L is reset meanwhile)
    V_k+1 = a V_pre,  a = C_EQ / (C_EQ + C_L)       (charge sharing with the empty C_L, high half)

so V_k+1 = a (1 - q) V_0 + a q V_k: a geometric approach, by the factor a q a period, to the steady
state V = a (1 - q) V_0 / (1 - a q). With C_EQ = C_CP (a = c = 1 / (1 + r), r = C_L / C_CP) that is
(1 - q) V_0 / (1 + r - q), and it equals eq. 8, V_0 / (1 + N r), when (1 - q)(1 + N r) = 1 + r - q,
that is q = (N - 1) / N: each period restores 1/N of the gap, half of it for N = 2. This is also the
ideal two-stage cross-coupled pump switch by switch: the stage-2 capacitor, C_CP on a driven bottom
plate, shares with the load in the high half and takes half of the difference to the stage-1
capacitor (refreshed to VDD) in the low half, so that its output approaches eq. 8 by c / 2 = a q a
period (0.46 at C_CP = 13 C_L); wrist's extracted pump at tt closes its gap to its own steady state by
0.45 a period from its fifth period on (build/runs/wrist/bench_pump/load_tt/vexe_cycles.txt).

In the model the refresh is a conductance g from V_0 into vexe while the clock is low, for T / 2:
exp(-g T / (2 C_CP)) = q, g = 2 f C_CP ln(N / (N - 1)), an equivalent output resistance of 1 / g
(18.5 Mohm for wrist's 7.80 pF at 5 kHz). The drawn pump loses or gains a little against the ideal one
(switches, parasitics), so V_0 is (N + 1) VDD times the ratio: the steady state is eq. 8 times the
ratio. The ratio is the load bench's V_EXE of the extracted netlist at tt (pump_bench.csv, the
bench's own extracted run, Magic's plate-overlap capacitance kept, as signoff runs it) over eq. 8
with the drawn C_CP at tt (the design's MIM units times the kit's MIM capacitance, as
dunrake.size.pump predicts it). designs/NAME/pump/pump_extracted.toml holds another ratio, of a netlist
with the plate overlap dropped (4.6536 V at tt), which is not the netlist signoff runs.

The supply current is the charge moved into vexe times N + 1 (the stage input and the N clock
drivers), as the sizing predicts it; the clock drivers' own switching is not in the model.

Valid for this load only: a continuous load, another clock or a load connected in the low half are
outside what the model was derived for.
"""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path


from ..bench import figures as bench_figures
from ..config import MISSING, refuse
from ..design import write_whole
from ..netlist import template_env
from .osdi import ModelError, compile_osdi, load_line, one_line
from .runs import MODEL_CORNER, check_text, model_head, transistor_run

TEMPLATE = "views/pump.va.j2"
MODULE = "pump_model"
PORTS = ("vdd", "vss", "clk", "vexe")
RATIO_CEILING = 1.1                 # as dunrake.size.pump: a ratio past it is a wrong run or record
VEXE_TOLERANCE = 0.02               # the issue's: V_EXE within 2 % of the transistor pump's at tt
EXPECTED_S = 15.0                   # a model run of the load deck; spice.run kills it at ten times this
FIGURES = ("vexe_v", "vexe_change_pct", "supply_current_ua", "load_pf", "clock_khz")  # kept from the deck
NEEDED = ("vexe_v", "vexe_change_pct", "supply_current_ua")
BENCH = "load"                      # the deck the figures are of, in the table of figures


@dataclass(frozen=True)
class PumpFigures:
    c_cp_f: float           # the drawn pumping capacitor at the corner, F
    c_load_f: float         # the switched load, F
    clock_hz: float
    ratio: float            # the extracted pump's V_EXE over eq. 8 with c_cp_f
    stages: int = 2
    source: str = ""        # where the figures were read

    def vexe_v(self, vdd: float) -> float:
        """The model's steady state under the bench's load: eq. 8 times the ratio."""
        return (self.stages + 1) * vdd * self.ratio / (1 + self.stages * self.c_load_f / self.c_cp_f)


# THE PROJECT'S RECORDS

def bench_figure(path: Path, corner: str, figure: str) -> float:
    """The value of figure at corner (nominal run, no sample) in a bench.csv of `dunrake bench`."""
    path = Path(path)
    key = f"{corner}.{figure}"
    if not path.is_file():
        raise ModelError(f"{path}: no such file (looked for {key})")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != ["corner", "sample", "figure", "value"]:
        raise refuse(ModelError, path, "header", ",".join(rows[0]) if rows else "",
                     "not corner,sample,figure,value")
    found = [row for row in rows[1:] if len(row) == 4 and row[0] == corner and row[1] == "" and row[2] == figure]
    if len(found) != 1:
        raise refuse(ModelError, path, key, MISSING if not found else [r[3] for r in found],
                     f"{len(found)} nominal rows, expected 1")
    try:
        value = float(found[0][3])
    except ValueError:
        raise refuse(ModelError, path, key, found[0][3], "not a number") from None
    if not math.isfinite(value):
        raise refuse(ModelError, path, key, found[0][3], "not a finite number")
    return value


def drawn_units(path: Path) -> int:
    """MIM units of MIM_UNIT x MIM_UNIT a pumping capacitor in the design record, the same for all four."""
    from ..design import DesignError, read_design
    from ..size.pump import MIM, MIM_UNIT
    try:
        design = read_design(path)
    except DesignError as exc:
        raise ModelError(str(exc)) from None
    caps = [d for d in design.devices if d.role == "c_cp"]
    if len(caps) != 4:
        raise refuse(ModelError, path, "devices[role=c_cp]", [d.name for d in caps], "not four pumping capacitors")
    for cap in caps:
        if cap.model != MIM:
            raise refuse(ModelError, path, f"devices.{cap.name}.model", cap.model, f"not {MIM}")
        for key in ("w", "l"):
            if getattr(cap, key) != MIM_UNIT:
                raise refuse(ModelError, path, f"devices.{cap.name}.{key}", getattr(cap, key),
                             f"not the {MIM_UNIT:g} um MIM unit")
        if isinstance(cap.m, bool) or not isinstance(cap.m, int) or cap.m < 1:
            raise refuse(ModelError, path, f"devices.{cap.name}.m", cap.m, "not a whole count of units")
    counts = sorted({cap.m for cap in caps})
    if len(counts) != 1:
        raise refuse(ModelError, path, "devices[role=c_cp].m", counts, "not one count for the four capacitors")
    return counts[0]


def figures_for(design: Path, cfg: Path, bench_csv: Path, limits: Path = Path("signoff/pump.limits.toml"),
                corner: str = "tt") -> PumpFigures:
    """The model's figures at corner from the project's records: C_CP from the design's MIM units and
    the kit's MIM capacitance at the corner (dunrake.size.pump: mim_corner, MIM_UNIT); C_L and the
    clock from the chip configuration ([pump] c_load, clock_min); the ratio from the bench's V_EXE of
    the extracted netlist at the corner over eq. 8 with that C_CP. ModelError names file and key."""
    from ..config import ConfigError, load_chip
    from ..size.pump import MIM_UNIT, MimError, mim_corner
    from ..spec import SpecError, load_spec
    from ..theory import pump as theory

    units = drawn_units(design)
    try:
        chip = load_chip(cfg)
        spec = load_spec(limits)
        mim = mim_corner(spec.corner(corner))
    except (ConfigError, SpecError, MimError) as exc:
        raise ModelError(str(exc)) from None
    c_cp = mim.capacitance(MIM_UNIT, units)
    vexe = bench_figure(bench_csv, corner, "vexe_v")
    if not vexe > 0:
        raise refuse(ModelError, bench_csv, f"{corner}.vexe_v", vexe, "not a positive voltage")
    eq8 = theory.vexe_full_load(mim.vdd, chip.pump.c_load, c_cp)
    ratio = vexe / eq8
    if not 0 < ratio <= RATIO_CEILING:
        raise refuse(ModelError, bench_csv, f"{corner}.vexe_v", vexe,
                     f"{ratio:.6g} times eq. 8 ({eq8:.4f} V with {units} units at {corner}), not over 0 and up "
                     f"to {RATIO_CEILING:g}: a wrong run or record")
    source = (f"C_CP {c_cp * 1e12:.4f} pF: {units} units ({design}) at {corner}'s MIM density ({limits}); "
              f"C_L and clock from {cfg}; ratio {ratio:.6f}: {corner}.vexe_v {vexe:g} V ({bench_csv}) over "
              f"eq. 8 {eq8:.6f} V")
    return PumpFigures(c_cp, chip.pump.c_load, chip.pump.clock_min, ratio, theory.STAGES, source)


# THE VERILOG-A MODEL

def pump_va_text(fig: PumpFigures, head: str) -> str:
    """The Verilog-A module pump_model with fig's values as its parameters' defaults; first line
    `// head`."""
    for name in ("c_cp_f", "c_load_f", "clock_hz", "ratio"):
        value = getattr(fig, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"PumpFigures.{name} = {value!r}: not a positive finite number")
    if isinstance(fig.stages, bool) or not isinstance(fig.stages, int) or fig.stages < 2:
        raise ModelError(f"PumpFigures.stages = {fig.stages!r}: not a whole count of 2 or more "
                         "(the refresh leaves (N - 1)/N of the gap)")
    return template_env().get_template(TEMPLATE).render(
        head=one_line(head), source=" ".join((fig.source or "figures given by the caller").split()),
        c_cp=repr(float(fig.c_cp_f)), clock_hz=repr(float(fig.clock_hz)), ratio=repr(float(fig.ratio)),
        stages=fig.stages)


def write_pump_model(fig: PumpFigures, va_path: Path, osdi_path: Path, head: str) -> Path:
    """The Verilog-A source at va_path, then openvaf's OSDI library at osdi_path, each written whole."""
    write_whole(Path(va_path), pump_va_text(fig, head))
    return compile_osdi(Path(va_path), Path(osdi_path))


def model_netlist_text(osdi: Path, head: str) -> str:
    """The subcircuit pump (vdd vss clk vexe) holding one instance of the OSDI model, in place of the
    transistor pump; the model's parameters are the defaults compiled into the library."""
    return "\n".join([
        f"* {one_line(head)}",
        f"* The behavioural pump ({MODULE}, {Path(osdi).name}) in place of the transistor netlist",
        "",
        f".model pump_behavioural {MODULE}",
        "",
        "* ---- ports: vdd vss clk vexe",
        ".subckt pump vdd vss clk vexe",
        "Npump vdd vss clk vexe pump_behavioural",
        ".ends pump",
    ]) + "\n"


# THE COMPARISON DECK: the load deck with its measurement block cut to V_EXE and the supply current

_DUT = re.compile(r"^X\S*\s+vdd\s+vss\s+clk\s+vexe\s+pump\s*$", re.I)
_DEFINES = re.compile(r"^(?:meas\s+tran\s+(\w+)\s|let\s+(\w+)\s*=)(.*)$", re.I)


def comparison_deck_text(deck: Path, head: str) -> str:
    """The load deck with, in its one .control block, only its set and tran lines, the meas and let
    lines of V_EXE, its last change, the supply current, the load and the clock (and what they use),
    and one print line of those: the model has none of the transistor pump's inner nodes, which the
    deck's stress and junction figures probe. Fails naming the deck and the line when a line it
    expects is missing or a line is of a kind it does not know."""
    deck = Path(deck)
    if not deck.is_file():
        raise ModelError(f"{deck}: no load deck")
    lines = deck.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ModelError(f"{deck}: {len(starts)} .control and {len(ends)} .endc lines, expected one block")
    start, end = starts[0], ends[0]
    duts = [line for line in lines[:start] if _DUT.match(line.strip())]
    if len(duts) != 1:
        raise ModelError(f"{deck}: {len(duts)} instance lines `Xdut vdd vss clk vexe pump`, expected 1")
    if any("xdut." in line.lower() for line in lines[:start]):
        raise ModelError(f"{deck}: a line before .control probes inside the pump (xdut.), which the model has not")

    sets, trans, prints, defs = [], [], [], []     # defs: (line number, name, text, inside an if block)
    depth = 0
    for number, raw in enumerate(lines[start + 1:end], start + 2):
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if not line or line.startswith("*"):
            continue
        if word == "set":
            sets.append(line)
        elif word == "tran":
            trans.append(line)
        elif word == "print":
            prints.append((number, line))
        elif word == "if":
            depth += 1
        elif word == "end":
            depth -= 1
        elif _DEFINES.match(line):
            found = _DEFINES.match(line)
            defs.append((number, (found[1] or found[2]).lower(), line, depth > 0, found[3]))
        else:
            raise ModelError(f"{deck}:{number}: {line!r}: a .control line the comparison deck does not know "
                             "how to keep or drop")
    if depth != 0:
        raise ModelError(f"{deck}: if and end lines do not pair in the .control block")
    if len(trans) != 1 or len(prints) != 1:
        raise ModelError(f"{deck}: {len(trans)} tran and {len(prints)} print lines in .control, expected 1 each")
    printed = [name.lower() for name in prints[0][1].split()[1:]]
    missing = [name for name in NEEDED if name not in printed]
    if missing:
        raise ModelError(f"{deck}:{prints[0][0]}: print line {prints[0][1]!r}: does not print {', '.join(missing)}")
    wanted = [name for name in printed if name in FIGURES]

    needed, kept = set(wanted), set()
    for number, name, text, nested, expr in reversed(defs):
        if name not in needed:
            continue
        if nested:
            raise ModelError(f"{deck}:{number}: {text!r}: {name} is set inside an if block; the comparison deck "
                             "keeps only plain meas and let lines")
        if "xdut." in text.lower():
            raise ModelError(f"{deck}:{number}: {text!r}: {name} probes inside the pump, which the model has not")
        kept.add(number)
        needed.update(word.lower() for word in re.findall(r"[A-Za-z_]\w*", expr))
    undefined = [name for name in wanted if not any(d[1] == name for d in defs)]
    if undefined:
        raise ModelError(f"{deck}: no meas or let line sets {', '.join(undefined)}")
    if "set num_threads=1" not in sets:
        raise ModelError(f"{deck}: no `set num_threads=1` line in .control")

    title = (f"* Pump load bench, V_EXE and supply current only, for the behavioural model: {one_line(head)}; "
             f"from {deck}")
    body = lines[1:start]
    control = [".control", *sets, trans[0], *(text for number, _, text, _, _ in defs if number in kept),
               "print " + " ".join(wanted), ".endc"]
    return "\n".join([title, *body, *control, *lines[end + 1:]]) + "\n"


# THE RESULT

@dataclass(frozen=True)
class PumpModelRow:
    figure: str
    unit: str
    transistor: float | None
    model: float
    difference: float | None    # model / transistor - 1
    tolerance: float | None     # |difference| at most this; None: printed, not judged
    met: bool | None


def judge_row(figure: str, unit: str, transistor: float | None, model: float,
              tolerance: float | None) -> PumpModelRow:
    """The model's figure against the transistor pump's, relative; a judged row needs a positive
    transistor figure."""
    if not math.isfinite(model):
        raise ModelError(f"{figure}: model = {model!r}: not a finite number")
    if transistor is None:
        if tolerance is not None:
            raise ModelError(f"{figure}: no transistor figure to judge the model against")
        return PumpModelRow(figure, unit, None, model, None, None, None)
    if not (math.isfinite(transistor) and transistor > 0):
        raise ModelError(f"{figure}: transistor = {transistor!r}: not a positive finite number")
    difference = model / transistor - 1
    met = None if tolerance is None else abs(difference) <= tolerance
    return PumpModelRow(figure, unit, transistor, model, difference, tolerance, met)


@dataclass(frozen=True)
class PumpModelComparison:
    rows: tuple[PumpModelRow, ...]
    vexe_change_pct: float          # the model run's last period, as the bench's steady-state figure
    settled_pct: float              # steady state: under this
    deck: Path | None = None        # the model run's deck
    cycles: tuple[tuple[float, ...], tuple[float, ...]] | None = None   # clock period, model V_EXE V

    @property
    def settled(self) -> bool:
        return self.vexe_change_pct < self.settled_pct

    @property
    def passed(self) -> bool:
        judged = [row for row in self.rows if row.met is not None]
        return bool(judged) and self.settled and all(row.met for row in judged)

    def table(self) -> str:
        lines = ["| figure | unit | transistor | model | difference | tolerance | met |",
                 "|---|---|---|---|---|---|---|"]
        for r in self.rows:
            transistor, model = (bench_figures.shown(x, r.figure, BENCH) for x in (r.transistor, r.model))
            lines.append(f"| {r.figure} | {r.unit} | {transistor} | {model} | "
                         + ("-" if r.difference is None else f"{100 * r.difference:+.4f} %") + " | "
                         + ("not judged" if r.tolerance is None else f"{100 * r.tolerance:g} %") + " | "
                         + ("-" if r.met is None else ("yes" if r.met else "no")) + " |")
        lines += ["", f"Model run: the last period moved V_EXE by {self.vexe_change_pct:.3g} % "
                  f"({'settled' if self.settled else 'not settled'}: under {self.settled_pct:g} %). "
                  + ("Passed." if self.passed else "Failed.")]
        return "\n".join(lines) + "\n"


def compare_pump_model(osdi: Path, vexe_transistor_v: float, load_deck: Path, corner, folder: Path,
                       supply_transistor_ua: float | None = None, fig: PumpFigures | None = None,
                       cycles: bool = True) -> PumpModelComparison:
    """The load deck, cut to V_EXE and the supply current, at corner on a netlist of the OSDI model
    in place of the transistor pump; V_EXE against the transistor pump's within VEXE_TOLERANCE, the
    supply current printed beside it (not judged). With fig, the deck's load and clock must be the
    ones the model was built for. Inputs under folder/inputs, the run in folder/load_model_CORNER."""
    from .. import spice
    from ..bench.judge import BenchError, Run, deck_text, read_columns
    from ..bench.pump_deck import CYCLE_COLUMNS, CYCLE_FILE, PUMP_CYCLES, PUMP_SETTLED_PCT, cycle_lines, deck_period_us

    osdi, load_deck, folder = Path(osdi), Path(load_deck), Path(folder)
    if not osdi.is_file():
        raise ModelError(f"{osdi}: no OSDI library")
    head = f"generated by dunrake.views.pump_model.compare_pump_model from {load_deck} and {osdi}"
    inputs = folder / "inputs"
    deck_path, netlist_path = inputs / "pump_load_model.sp", inputs / "pump_model.spice"
    write_whole(deck_path, comparison_deck_text(load_deck, head))
    write_whole(netlist_path, model_netlist_text(osdi, head))
    try:
        period_us = deck_period_us(load_deck)
    except BenchError as exc:
        raise ModelError(str(exc)) from None
    run = Run("load", corner, deck_path, netlist_path, folder / f"load_model_{corner.name}")
    added = (load_line(osdi),) + (cycle_lines(period_us) if cycles else ())
    names = tuple(name for name in FIGURES if re.search(rf"^print .*\b{name}\b", deck_path.read_text(), re.M))
    job = spice.Job(run.folder.name, deck_text(run, added), run.folder, EXPECTED_S, names)
    try:
        result = spice.run(job)
        found = (read_columns(run.folder / CYCLE_FILE, result.deck, CYCLE_COLUMNS, "V_EXE by period")
                 if cycles else None)
    except (spice.SpiceError, BenchError) as exc:   # a run that failed is never a pass; each names its deck
        raise ModelError(str(exc)) from None
    values = result.values
    if fig is not None:
        for name, deck_value, model_value in (("load_pf", values.get("load_pf"), fig.c_load_f * 1e12),
                                              ("clock_khz", values.get("clock_khz"), fig.clock_hz / 1e3)):
            if deck_value is None or not math.isclose(deck_value, model_value, rel_tol=1e-6):
                raise refuse(ModelError, load_deck, name, deck_value,
                             f"the model was built for {model_value:g}")
    if found is not None and len(found[0]) != PUMP_CYCLES:
        raise ModelError(f"{run.folder / CYCLE_FILE}: {len(found[0])} periods, {PUMP_CYCLES} expected")
    unit = {name: bench_figures.figure(name, BENCH).unit for name in ("vexe_v", "supply_current_ua")}
    rows = (judge_row("vexe_v", unit["vexe_v"], vexe_transistor_v, values["vexe_v"], VEXE_TOLERANCE),
            judge_row("supply_current_ua", unit["supply_current_ua"], supply_transistor_ua,
                      values["supply_current_ua"], None))
    return PumpModelComparison(rows, values["vexe_change_pct"], PUMP_SETTLED_PCT, result.deck,
                               None if found is None else (tuple(found[0]), tuple(found[1])))


def cycles_table(model: tuple[tuple[float, ...], tuple[float, ...]],
                 transistor: tuple[tuple[float, ...], tuple[float, ...]] | None = None) -> str:
    """V_EXE at the end of each charging half against the clock period, model and transistor."""
    lines = ["| clock period | transistor V | model V |", "|---|---|---|"]
    for k, (period, vexe) in enumerate(zip(*model)):
        other = "-" if transistor is None or k >= len(transistor[1]) else f"{transistor[1][k]:.4f}"
        lines.append(f"| {period:g} | {other} | {vexe:.4f} |")
    return "\n".join(lines) + "\n"


# THE VIEW: `dunrake views pump`

def pump_model_views(blk, request, out: Path) -> bool:
    """The pump row's model step: the extracted pump's load run at tt, the model built from it,
    compiled and run in the same deck; pump_model.va, pump_model.osdi and model_check.md under out."""
    from ..bench.pump import pump_bench_command
    from ..spec import load_spec

    (bench_csv,) = transistor_run(pump_bench_command, blk, request, out, ("bench.csv",))
    design = out / "design.json"
    fig = figures_for(design, request.cfg, bench_csv, Path(blk.limits), MODEL_CORNER)
    corner = load_spec(blk.limits).corner(MODEL_CORNER)
    head = model_head(blk, request, (design, Path(request.cfg)))
    osdi = write_pump_model(fig, out / "pump_model.va", out / "pump_model.osdi", head)
    vexe = bench_figure(bench_csv, MODEL_CORNER, "vexe_v")
    supply = bench_figure(bench_csv, MODEL_CORNER, "supply_current_ua")
    deck = Path("build") / request.chip.name / "benches" / "pump_load.sp"
    result = compare_pump_model(osdi, vexe, deck, corner, Path("build") / "runs" / request.chip.name / "views_pump",
                                supply, fig)
    command = f"dunrake views pump --cfg {request.cfg}"
    body = (f"The behavioural pump (pump_model.va, Verilog-A compiled by openvaf, loaded by ngspice as OSDI) in "
            f"the load deck in place of the transistor pump, at {MODEL_CORNER}, against the extracted transistor "
            f"pump's run of the same deck (`dunrake bench pump --cfg {request.cfg} --corners {MODEL_CORNER} "
            f"--netlist extracted`). Model figures: {fig.source}.\n\n" + result.table())
    write_whole(out / "model_check.md", check_text("Pump model against the transistor pump", command, body))
    print(result.table())
    return result.passed
