"""`dunrake study pump`: eq. 8 of the VCR paper (Section III-A) against the V_EXE of the transistor
pump on its load bench, at the two capacitor ratios of RATIOS and over the switch widths of SWEEP at
the typical corner, and at the same ratios at the specification's other corners (printed, not
judged)."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from dunrake import pool, spice
from dunrake.bench.pump_deck import PUMP_SETTLED_PCT, render_pump_load
from dunrake.config import Chip
from dunrake.design import Design
from dunrake.size import pump as sizing
from dunrake.size.pump import render_pump
from dunrake.study import listed as listed_misses
from dunrake.theory import pump as theory

RATIOS = (20.0, 5.0)                # C_CP / C_L, the two points the specification asks
TOLERANCE = 0.03                    # |V_EXE / eq. 8 - 1|
SWEEP = ((2.0, 4.0), (4.0, 8.0), (8.0, 16.0), (16.0, 32.0), (32.0, 64.0))   # NMOS, PMOS um at ratio 5
OFF = "PUMP PREDICTION OFF"
HOLD = 0.005                        # a listed point fails once its simulation or eq. 8 moves this far
MISS_PREFIX = "misses:study-pump:"  # misses:study-pump:CHIP:RATIO   V = NUMBER, eq. 8 NUMBER: why


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    ratio: float
    switch_n: float                 # um, a stage's NMOS
    switch_p: float
    predicted: float                # V, eq. 8
    simulated: float | None         # V; None: not printed
    settled: float | None           # % the last period moved V_EXE
    failure: str | None = None
    corner: str = "tt"              # the corner the deck ran at; eq. 8 with its supply


@dataclass(frozen=True)
class Listed:
    """A listed miss of one chip: the simulated V_EXE and eq. 8's when it was listed."""
    simulated: float
    predicted: float


@dataclass(frozen=True)
class Verdict:
    point: Point
    deviation: float | None         # simulated / predicted - 1
    verdict: str                    # agrees, listed miss, OFF, LISTED MISS MOVED, NOT SETTLED, ...
    counts: bool                    # True: fails the study (the specification's two points only)


def judge(point: Point, binding: bool, listed: Listed | None = None) -> Verdict:
    """A point agrees when its run ran, settled under PUMP_SETTLED_PCT and lies within
    TOLERANCE of eq. 8. A listed point passes while its simulated V_EXE and eq. 8 both stay within
    HOLD of the values its row holds, and fails when either moves. A sweep point (binding False)
    is printed and never fails the study."""
    if point.failure is not None:
        return Verdict(point, None, f"RUN FAILED: {point.failure}", binding)
    if point.simulated is None or point.settled is None or not (math.isfinite(point.simulated)
                                                                and math.isfinite(point.settled)):
        return Verdict(point, None, "NO VALUE from ngspice", binding)
    deviation = point.simulated / point.predicted - 1
    if point.settled >= PUMP_SETTLED_PCT:
        return Verdict(point, deviation, f"NOT SETTLED (the last period moved V_EXE by {point.settled:.3g} %)",
                       binding)
    if listed is not None:
        moved = [f"{name} moved from {held:.4f} V to {now:.4f} V"
                 for name, now, held in (("the simulation", point.simulated, listed.simulated),
                                         ("eq. 8", point.predicted, listed.predicted))
                 if abs(now / held - 1) > HOLD]
        if moved:
            return Verdict(point, deviation, f"{OFF}: LISTED MISS MOVED: " + "; ".join(moved), binding)
        return Verdict(point, deviation, "listed miss", False)
    if abs(deviation) <= TOLERANCE:
        return Verdict(point, deviation, "agrees", False)
    return Verdict(point, deviation, OFF if binding else f"outside {100 * TOLERANCE:g} %", binding)


def read_misses(path: Path, chip: str) -> dict[float, Listed]:
    """The listed points of one chip, ratio -> Listed, from signoff/pending's rows
    `misses:study-pump:CHIP:RATIO   V = NUMBER, eq. 8 NUMBER: why`; a missing file or a garbled row
    (of any chip), one holding a figure of 0 V or less among them, fails."""
    found = {}
    for number, key, parts, reason in listed_misses.miss_rows(path, MISS_PREFIX, StudyError):
        try:
            ratio = float(parts[1]) if len(parts) == 2 else math.nan
        except ValueError:
            ratio = math.nan
        if not math.isfinite(ratio):
            raise StudyError(f"{path}:{number}: {key}: not {MISS_PREFIX}CHIP:RATIO")
        values = listed_misses.held_pair(reason, "V", "eq. 8")
        if values is None:
            raise StudyError(f"{path}:{number}: {key}: the reason does not start its figures with "
                             f"'V = NUMBER, eq. 8 NUMBER'")
        # judge divides by each held figure
        for name, value in zip(("V", "eq. 8"), values):
            if not (math.isfinite(value) and value > 0):
                raise StudyError(f"{path}:{number}: {key}: {name} = {value:g}: not a V_EXE a pump holds "
                                 f"(a positive number of volts)")
        if parts[0] == chip:
            found[ratio] = Listed(*values)
    return found


def study_design(c_cp: float, mim: sizing.MimCorner, switch_n: float | None = None,
                 switch_p: float | None = None) -> Design:
    """The sized pump with each pumping capacitor one MIM square of c_cp at mim's corner, and, when
    given, the stages' switches at those total widths (the finger count kept)."""
    side = math.sqrt(c_cp / mim.ca) - mim.dw
    design = sizing.design_of(1)
    devices = []
    for d in design.devices:
        if d.role == "c_cp":
            d = replace(d, w=round(side, 3), l=round(side, 3), m=1)
        elif d.role.endswith("_nmos") and switch_n is not None:
            d = replace(d, w=switch_n / d.m)
        elif d.role.endswith("_pmos") and switch_p is not None:
            d = replace(d, w=switch_p / d.m)
        devices.append(d)
    return replace(design, devices=tuple(devices))


@dataclass(frozen=True)
class Job:
    name: str
    ratio: float
    switch_n: float
    switch_p: float
    deck: str
    folder: Path
    corner: object = None           # the spec's Corner the deck runs at


def job(chip: Chip, corner, ratio: float, switch_n: float, switch_p: float, runs: Path, command: str,
        typical: bool = True) -> Job:
    """The load deck at C_CP = ratio C_L, a MIM square at the corner's density; the run folder of a
    corner other than the typical one carries its name."""
    design = study_design(ratio * chip.pump.c_load, sizing.mim_corner(corner), switch_n, switch_p)
    head = f"generated by `{command}`; not edited by hand"
    model = render_pump(design, head)
    bench = render_pump_load(design, head, chip).splitlines()
    name = f"ratio{ratio:g}_n{switch_n:g}_p{switch_p:g}" + ("" if typical else f"_{corner.name}")
    deck = (spice.header(f"* pump study: C_CP = {ratio:g} C_L, switches {switch_n:g}/{switch_p:g} um, corner "
                         f"{corner.name}", corner, {"vdd": corner.vdd}) + model + "\n".join(bench[1:]) + "\n")
    return Job(name, ratio, switch_n, switch_p, deck, Path(runs) / name, corner)


def run_job(item: Job) -> dict[str, float]:
    return spice.run(spice.Job(item.name, item.deck, item.folder, 30.0, ("vexe_v", "vexe_change_pct"))).values


def run_study(chip: Chip, corner, command: str, runs: Path, workers: int | None = None, progress: bool = True,
              others: tuple = ()) -> tuple[list[Point], list[Point], float, list[Point]]:
    """The specification's two points (the design's switches) and the sweep at ratio 5 at corner
    (the typical one), the two points at each corner of others; CPU seconds. Eq. 8 takes the chip's
    supply at the typical corner and each other corner's own supply."""
    n_total = sizing.SWITCH_N[0] * sizing.SWITCH_N[2]
    p_total = sizing.SWITCH_P[0] * sizing.SWITCH_P[2]
    jobs = [job(chip, corner, ratio, n_total, p_total, runs, command) for ratio in RATIOS]
    jobs += [job(chip, corner, 5.0, n, p, runs, command) for n, p in SWEEP if (n, p) != (n_total, p_total)]
    jobs += [job(chip, other, ratio, n_total, p_total, runs, command, typical=False)
             for other in others for ratio in RATIOS]
    done = pool.run_jobs(run_job, jobs, workers=workers, label="study pump", progress=progress)
    points = []
    for item, result in zip(jobs, done):
        typical = item.corner is None or item.corner.name == corner.name
        vdd = chip.pump.vdd if typical else item.corner.vdd
        predicted = theory.vexe_full_load(vdd, chip.pump.c_load, item.ratio * chip.pump.c_load)
        values = result.value or {}
        points.append(Point(item.ratio, item.switch_n, item.switch_p, predicted, values.get("vexe_v"),
                            values.get("vexe_change_pct"), result.error, corner.name if typical else item.corner.name))
    binding = points[:len(RATIOS)]
    sweep = sorted([p for p in points if p.ratio == 5.0 and p.corner == corner.name], key=lambda p: p.switch_n)
    printed = [p for p in points if p.corner != corner.name]
    return binding, sweep, sum(result.cpu_s for result in done), printed


def table(verdicts: list[Verdict], corners: bool = False) -> str:
    """The points as a table; with corners, a first column names each point's corner."""
    head = (f"{'C_CP/C_L':>8} {'NMOS um':>8} {'PMOS um':>8} {'eq. 8 V':>9} {'simulated V':>12} {'deviation':>10}"
            f"  verdict")
    if corners:
        head = f"{'corner':<12} " + head
    lines = [head, "-" * len(head)]
    for v in verdicts:
        p = v.point
        simulated = "-" if p.simulated is None else f"{p.simulated:.4f}"
        deviation = "-" if v.deviation is None else f"{100 * v.deviation:+.2f} %"
        lines.append((f"{p.corner:<12} " if corners else "") +
                     f"{p.ratio:>8g} {p.switch_n:>8g} {p.switch_p:>8g} {p.predicted:>9.4f} {simulated:>12} "
                     f"{deviation:>10}  {v.verdict}")
    return "\n".join(lines)


def window(sweep: list[Verdict]) -> str:
    """The switch widths at ratio 5 where eq. 8 holds within the tolerance, as a sentence."""
    inside = [v.point for v in sweep if v.verdict == "agrees"]
    if not inside:
        return "no swept width holds eq. 8 within 3 % at ratio 5"
    return ("eq. 8 holds within 3 % at ratio 5 for " +
            ", ".join(f"{p.switch_n:g}/{p.switch_p:g} um" for p in inside) + " (NMOS/PMOS a stage)")
