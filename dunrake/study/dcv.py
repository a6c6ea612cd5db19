"""`dunrake study dcv`: the four behavioural DCVs (traditional, OSA, CLS, OSA-CLS; the VCR paper's
Figs. 6 to 8) in ngspice, a VCVS of gain A0 as the amplifier, against the paper's Table I."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

from dunrake import pool, spice
from dunrake.config import Chip
from dunrake.study import listed as listed_misses
from dunrake.theory import dcv as theory

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SELF_TEST_A0 = 1e9
SWEEP_A0 = (100, 300, 1000, 3000, 10000)
# the simulation's floor: what the open switches leak
SELF_TEST_TOLERANCE = 1e-8
RELATIVE_TOLERANCE = 0.02       # 2 % of e
ABSOLUTE_TOLERANCE = 1e-8
# a point whose tolerance exceeds this share of its e can't tell a factor of 2 from agreement
UNDECIDED_SHARE = 0.10
SETTLE_FRACTION = 0.01          # last two conversions agree to a hundredth of the tolerance
# conversions a point, the last two judged: the traditional and CLS decks reset every capacitor
# each conversion; the OSA decks' error shrinks by k/(k + A0) a conversion (k = 1 + 1/beta)
CYCLES = {"traditional": 3, "osa": 80, "cls": 3, "osa_cls": 80}
# largest time step: edges are breakpoints, plateaus need few points
MAX_STEP_US = 10
EDGE = "10n"                    # rise and fall of every clock and excitation edge
MISS_PREFIX = "misses:study-dcv:"  # misses:study-dcv:CHIP:SCHEME:A0   e = NUMBER, Table I NUMBER ...
MISMATCH = "TRANSFER FUNCTION MISMATCH"
LABELS = {"traditional": "traditional", "osa": "OSA", "cls": "CLS", "osa_cls": "OSA-CLS"}


class StudyError(Exception):
    """Input the study cannot use (names the file, key and value)."""


@dataclass(frozen=True)
class Point:
    """One scheme at one A0: the sympy figure and what ngspice printed (None: not printed)."""
    scheme: str
    a0: float
    e_sympy: float
    e_ngspice: float | None
    e_previous: float | None        # the conversion before the last one
    failure: str | None = None      # the run's failure, one line; None when it ran


@dataclass(frozen=True)
class Verdict:
    point: Point
    tolerance: float
    difference: float | None
    verdict: str        # agrees, listed miss, undecided (listed), MISMATCH, UNDECIDED, LISTED MISS MOVED,
                        # NOT SETTLED, NO VALUE, NOT FINITE, RUN FAILED
    counts: bool        # True: this row fails the study
    listed: "Listed | None" = None  # what its misses row holds, if it has one


@dataclass(frozen=True)
class Listed:
    """A listed miss of one chip: the e ngspice gave and the e of Table I when it was listed."""
    e: float
    e_table: float


def tolerance(e: float, self_test: bool) -> float:
    if self_test:
        return SELF_TEST_TOLERANCE
    return max(RELATIVE_TOLERANCE * abs(e), ABSOLUTE_TOLERANCE)


def undecided(e_sympy: float) -> bool:
    """The floor is more than UNDECIDED_SHARE of e: agreement there would prove nothing."""
    return tolerance(e_sympy, False) > UNDECIDED_SHARE * abs(e_sympy)


def miss_key(chip: str, scheme: str, a0: float) -> str:
    return f"{MISS_PREFIX}{chip}:{scheme}:{a0:g}"


def judge(points: list[Point], misses: dict[tuple[str, float], Listed] | None = None) -> list[Verdict]:
    """A verdict a point. misses maps (scheme, A0) of this chip's listed points to what each row
    holds: a listed point passes while ngspice and Table I both stay within the tolerance of the e
    its row gives, and fails when either moves. An unlisted point passes only when it agrees with
    its sympy form and is decided."""
    misses = misses or {}
    out = []
    for p in points:
        self_test = p.a0 == SELF_TEST_A0
        tol = tolerance(p.e_sympy, self_test)
        listed = None if self_test else misses.get((p.scheme, float(p.a0)))
        if p.failure is not None:
            out.append(Verdict(p, tol, None, f"RUN FAILED: {p.failure}", True, listed))
            continue
        if p.e_ngspice is None or p.e_previous is None:
            out.append(Verdict(p, tol, None, "NO VALUE from ngspice", True, listed))
            continue
        if not (math.isfinite(p.e_ngspice) and math.isfinite(p.e_previous) and math.isfinite(p.e_sympy)):
            out.append(Verdict(p, tol, None, "NOT FINITE", True, listed))
            continue
        difference = p.e_ngspice - p.e_sympy
        if abs(p.e_ngspice - p.e_previous) > SETTLE_FRACTION * tol:
            out.append(Verdict(p, tol, difference, f"NOT SETTLED in {CYCLES[p.scheme]} conversions "
                               f"(last two differ by {abs(p.e_ngspice - p.e_previous):.2e})", True, listed))
        elif listed is not None:
            moved = [f"{name} moved from {held:.4e} by {now - held:+.2e} (tolerance {tolerance(held, False):.2e})"
                     for name, now, held in (("ngspice", p.e_ngspice, listed.e), ("Table I", p.e_sympy, listed.e_table))
                     if abs(now - held) > tolerance(held, False)]
            if moved:
                out.append(Verdict(p, tol, difference, "LISTED MISS MOVED: " + "; ".join(moved), True, listed))
            else:
                kind = "undecided (listed)" if undecided(p.e_sympy) else "listed miss"
                out.append(Verdict(p, tol, difference, kind, False, listed))
        elif not self_test and undecided(p.e_sympy):
            out.append(Verdict(p, tol, difference, f"UNDECIDED: tolerance {100 * tol / abs(p.e_sympy):.0f} % "
                               f"of e, not listed", True))
        elif abs(difference) <= tol:
            out.append(Verdict(p, tol, difference, "agrees", False))
        else:
            out.append(Verdict(p, tol, difference, "MISMATCH", True))
    return out


def read_misses(path: Path, chip: str) -> dict[tuple[str, float], Listed]:
    """The listed points of one chip, (scheme, A0) -> Listed, from signoff/pending's rows
    `misses:study-dcv:CHIP:SCHEME:A0   e = NUMBER, Table I NUMBER: why`; a missing file or a garbled
    row (of any chip), one holding an e of 0 or less among them, fails."""
    found = {}
    for number, key, parts, reason in listed_misses.miss_rows(path, MISS_PREFIX, StudyError):
        if len(parts) != 3 or parts[1] not in theory.SCHEMES:
            raise StudyError(f"{path}:{number}: {key}: not {MISS_PREFIX}CHIP:SCHEME:A0 with SCHEME one of "
                             f"{', '.join(theory.SCHEMES)}")
        try:
            a0 = float(parts[2])
        except ValueError:
            raise StudyError(f"{path}:{number}: {key}: A0 = {parts[2]!r} is not a number") from None
        values = listed_misses.held_pair(reason, "e", "Table I")
        if values is None or not all(math.isfinite(v) for v in values):
            raise StudyError(f"{path}:{number}: {key}: the reason does not start its figures with "
                             f"'e = NUMBER, Table I NUMBER'")
        # Table I's e and the decks' are above 0 at every finite A0: a held 0 would let ngspice
        # read 1e-8 and pass
        for name, value in zip(("e", "Table I"), values):
            if value <= 0:
                raise StudyError(f"{path}:{number}: {key}: {name} = {value:g}: not a gain error the study "
                                 f"reads (above 0 at every finite A0)")
        if parts[0] == chip:
            found[(parts[1], a0)] = Listed(*values)
    return found


# DECKS

def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def switch_model() -> str:
    """The project's one switch model, as deck text (templates/switch.spice.j2)."""
    return _env().get_template("switch.spice.j2").render().rstrip("\n")


def _value_name(kind: str, a0: float) -> str:
    return f"{kind}_{int(a0)}"


def _a0_values() -> tuple[float, ...]:
    return (SELF_TEST_A0, *SWEEP_A0)


def control_lines(period_us: float, vo_ideal: float, cycles: int) -> list[str]:
    """The .control lines: one transient a gain, each `cycles` conversions long. The gain error is
    read at the last point and, interpolated, at the same instant of the conversion before: the
    output drifts within its phase by what the open switches leak, so the nearest point would read
    an earlier moment. meas is not used, as it keeps 7 digits."""
    stop = cycles * period_us
    lines = ["set numdgt=15"]
    for a0 in _a0_values():
        last, previous = _value_name("gain_error", a0), _value_name("gain_error_prev", a0)
        lines += [f"* A0 = {a0:g}" + (": self-test" if a0 == SELF_TEST_A0 else ""),
                  f"alterparam a0 = {a0:g}", "reset",
                  f"tran 1u {stop:g}u 0 {MAX_STEP_US:g}u uic",
                  "let n_last = length(time) - 1",
                  f"let t_prev = {stop - period_us:g}u",
                  "let before = time le t_prev",
                  "let n_prev = floor(mean(before)*length(before) + 0.5) - 1",
                  "let t_a = time[n_prev]",
                  "let t_b = time[n_prev + 1]",
                  "let v_prev = v(out)[n_prev] + (v(out)[n_prev + 1] - v(out)[n_prev])*(t_prev - t_a)/(t_b - t_a)",
                  f"let {last} = 1 - v(out)[n_last]/{vo_ideal!r}",
                  f"let {previous} = 1 - v_prev/{vo_ideal!r}",
                  f"print {last} {previous}"]
    return lines


def _whole(x: float) -> float | int:
    """x as an int when it is one, so that the deck reads 100 us, not 100.0 us."""
    return int(x) if float(x).is_integer() else x


def render_deck(scheme: str, chip: Chip, command: str, cycles: int | None = None) -> str:
    """The deck of one scheme for one chip, title line first (it says how it was generated)."""
    if scheme not in theory.SCHEMES:
        raise ValueError(f"scheme = {scheme!r}: one of {', '.join(theory.SCHEMES)}")
    cycles = CYCLES[scheme] if cycles is None else cycles
    if not (isinstance(cycles, int) and 2 <= cycles <= 1000):
        raise ValueError(f"cycles = {cycles!r}: a whole number from 2 to 1000")
    d = chip.dcv
    period_us = 1e6 / d.sample_rate
    vo_ideal = d.swing / 2                       # the outer output level of the DCV bench
    d_c = vo_ideal * d.c_d / d.v_r               # so that V_R (C_S1 - C_S2) / C_D = swing / 2
    title = (f"* {LABELS[scheme]} DCV, behavioural, chip {chip.name}: generated by `{command}`, "
             f"not edited by hand")
    return _env().get_template(f"study/dcv_{scheme}.sp.j2").render(
        title=title, cfg=chip.source or chip.name, switch_model=switch_model(),
        c_p=repr(d.c_p), c_cm=repr(d.c_cm), c_s1=repr((d.c_s + d_c) / 2), c_s2=repr((d.c_s - d_c) / 2),
        c_d=repr(d.c_d), v_r=repr(d.v_r), c_osa=repr(d.c_osa), c_h=repr(d.c_h), c_ls=repr(d.c_ls),
        vo_ideal=f"{vo_ideal:g}", period_us=_whole(period_us), half=_whole(period_us / 2),
        quarter=_whole(period_us / 4),
        edge=EDGE, control=spice.control(control_lines(period_us, vo_ideal, cycles)).rstrip("\n"))


def job(scheme: str, chip: Chip, command: str, runs: Path) -> spice.Job:
    return spice.Job(name=f"dcv_{scheme}", deck=render_deck(scheme, chip, command),
                     folder=Path(runs) / scheme, expected_s=10.0)


def run_job(item: spice.Job) -> dict[str, float]:
    """One scheme's ngspice process; every `name = number` line of its log."""
    return spice.run(item).values


def points_of(scheme: str, beta: float, values: dict[str, float] | None, failure: str | None) -> list[Point]:
    out = []
    for a0 in _a0_values():
        get = (lambda kind: None if values is None else values.get(_value_name(kind, a0)))
        out.append(Point(scheme, a0, theory.gain_error(scheme, a0, beta), get("gain_error"),
                         get("gain_error_prev"), failure))
    return out


def run_study(chip: Chip, command: str, runs: Path, workers: int | None = None,
              progress: bool = True) -> tuple[list[Point], float]:
    """Run the four schemes (one process each); the points and the CPU seconds they took."""
    jobs = [job(scheme, chip, command, runs) for scheme in theory.SCHEMES]
    done = pool.run_jobs(run_job, jobs, workers=workers, label="study dcv", progress=progress)
    beta = theory.beta(chip.dcv)
    points = []
    for scheme, result in zip(theory.SCHEMES, done):
        points += points_of(scheme, beta, result.value, result.error)
    return points, sum(result.cpu_s for result in done)


# REPORT

def table(verdicts: list[Verdict]) -> str:
    """One line a point; the tolerance also as a share of e, so that a loose point shows."""
    head = (f"{'scheme':<12} {'A0':>6} {'e sympy':>12} {'e ngspice':>12} {'difference':>11} {'tolerance':>10} "
            f"{'of e':>8}  verdict")
    lines = [head, "-" * len(head)]
    for v in verdicts:
        p = v.point
        shown = "-" if p.e_ngspice is None else f"{p.e_ngspice:.5e}"
        diff = "-" if v.difference is None else f"{v.difference:+.3e}"
        share = f"{100 * v.tolerance / abs(p.e_sympy):.3g} %" if p.e_sympy else "-"
        lines.append(f"{LABELS[p.scheme]:<12} {p.a0:>6g} {p.e_sympy:>12.5e} {shown:>12} {diff:>11} "
                     f"{v.tolerance:>10.2e} {share:>8}  {v.verdict}")
    return "\n".join(lines)
