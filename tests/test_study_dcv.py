"""`dunrake study dcv` (dunrake/study/): its judging, its listed misses, its decks, the switch model.

ngspice must be on PATH: a missing tool fails these tests, it does not skip them.
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dunrake import spice
from dunrake.config import load_chip
from dunrake.study import dcv as study
from dunrake.theory import dcv as theory

ROOT = Path(__file__).resolve().parent.parent
CHIPS = {name: load_chip(ROOT / "cfg" / f"{name}.toml") for name in ("wrist", "tilt")}


def point(e_sympy=1e-3, e_ngspice=1e-3, a0=1000, scheme="osa_cls", previous=None, failure=None):
    return study.Point(scheme, a0, e_sympy, e_ngspice, e_ngspice if previous is None else previous, failure)


def verdict(**kw):
    (v,) = study.judge([point(**kw)])
    return v


# ---- judging: a pure function of the values

@pytest.mark.parametrize("sign", [+1, -1])
def test_a_difference_just_inside_passes_and_just_past_fails(sign):
    e = 1e-3                                      # tolerance 2e-5
    inside = verdict(e_sympy=e, e_ngspice=e + sign * 0.999 * 0.02 * e)
    past = verdict(e_sympy=e, e_ngspice=e + sign * 1.001 * 0.02 * e)
    assert (inside.verdict, inside.counts) == ("agrees", False)
    assert (past.verdict, past.counts) == ("MISMATCH", True)
    assert past.tolerance == pytest.approx(2e-5)


@pytest.mark.parametrize("sign", [+1, -1])
def test_the_floor_of_1e_8_below_e_of_5e_7(sign):
    e = 2e-7                                      # 2 % of it is 4e-9: the floor 1e-8 holds (5 % of e)
    assert not verdict(e_sympy=e, e_ngspice=e + sign * 0.99e-8).counts
    assert verdict(e_sympy=e, e_ngspice=e + sign * 1.01e-8).counts


@pytest.mark.parametrize("sign", [+1, -1])
def test_self_test_holds_1e_8_whatever_e_is(sign):
    big = 0.3                                     # 2 % of e would be 6e-3; the self-test keeps 1e-8
    assert not verdict(a0=study.SELF_TEST_A0, e_sympy=big, e_ngspice=big + sign * 0.99e-8).counts
    assert verdict(a0=study.SELF_TEST_A0, e_sympy=big, e_ngspice=big + sign * 1.01e-8).counts


def test_a_point_whose_floor_exceeds_a_tenth_of_e_is_undecided_not_a_pass():
    """At e = 9.9e-8 the 1e-8 floor is 10.1 % of e: even exact agreement is no pass; at 1.01e-7 it is
    9.9 % and agreement counts."""
    v = verdict(e_sympy=9.9e-8, e_ngspice=9.9e-8)
    assert v.counts and v.verdict.startswith("UNDECIDED")
    assert (verdict(e_sympy=1.01e-7, e_ngspice=1.01e-7).verdict, verdict(e_sympy=1.01e-7, e_ngspice=1.01e-7).counts) \
        == ("agrees", False)
    # listed, it passes as undecided while ngspice holds its listed e
    listed = {("osa_cls", 1000.0): study.Listed(9.9e-8, 9.9e-8)}
    (v,) = study.judge([point(e_sympy=9.9e-8, e_ngspice=9.9e-8)], listed)
    assert (v.verdict, v.counts) == ("undecided (listed)", False)


def test_a_missing_value_fails():
    v = verdict(e_ngspice=None)
    assert v.counts and v.verdict.startswith("NO VALUE")
    v = study.judge([study.Point("osa", 100, 1e-2, 1e-2, None)])[0]
    assert v.counts and v.verdict.startswith("NO VALUE")


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_a_value_that_is_not_finite_fails(bad):
    v = verdict(e_ngspice=bad)
    assert v.counts and v.verdict == "NOT FINITE"
    assert verdict(previous=bad).counts


def test_a_failed_run_fails_even_with_numbers():
    v = verdict(failure="dcv_osa.sp: failed; dcv_osa.log:16: Timestep too small")
    assert v.counts and v.verdict.startswith("RUN FAILED: dcv_osa.sp")


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_point_still_moving_at_its_last_conversion_fails(sign):
    e = 1e-3                                      # tolerance 2e-5, settling bound 2e-7
    past = verdict(e_sympy=e, e_ngspice=e, previous=e + sign * 1.01 * 2e-7)
    assert past.counts and past.verdict.startswith("NOT SETTLED")
    inside = verdict(e_sympy=e, e_ngspice=e, previous=e + sign * 0.99 * 2e-7)
    assert (inside.verdict, inside.counts) == ("agrees", False)


def test_a_listed_miss_excuses_only_its_own_point_at_its_held_e():
    listed = {("osa_cls", 1000.0): study.Listed(2e-3, 1e-3)}
    miss = point(e_sympy=1e-3, e_ngspice=2e-3)
    v_listed, v_other = study.judge([miss, point(scheme="cls", e_sympy=1e-3, e_ngspice=2e-3)], listed)
    assert (v_listed.verdict, v_listed.counts) == ("listed miss", False)
    assert (v_other.verdict, v_other.counts) == ("MISMATCH", True)
    # a missing value, a failed run or the self-test are never excused
    assert study.judge([point(e_ngspice=None)], listed)[0].counts
    assert study.judge([point(failure="no ngspice")], listed)[0].counts
    self_test = {("osa_cls", study.SELF_TEST_A0): study.Listed(2e-3, 1e-3)}
    assert study.judge([point(a0=study.SELF_TEST_A0, e_ngspice=2e-3)], self_test)[0].counts


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_listed_point_that_drifts_fails(sign):
    """Held at e = 2e-3 (tolerance 4e-5): ngspice just inside passes, just past fails, either way;
    Table I moving from its held value fails the same way (the transfer fault's reach)."""
    listed = {("osa_cls", 1000.0): study.Listed(2e-3, 1e-3)}
    inside = study.judge([point(e_sympy=1e-3, e_ngspice=2e-3 + sign * 0.99 * 4e-5)], listed)[0]
    past = study.judge([point(e_sympy=1e-3, e_ngspice=2e-3 + sign * 1.01 * 4e-5)], listed)[0]
    assert (inside.verdict, inside.counts) == ("listed miss", False)
    assert past.counts and past.verdict.startswith("LISTED MISS MOVED: ngspice")
    table_moved = study.judge([point(e_sympy=1e-3 + sign * 1.01 * 2e-5, e_ngspice=2e-3)], listed)[0]
    assert table_moved.counts and table_moved.verdict.startswith("LISTED MISS MOVED: Table I")


def test_a_miss_listed_for_one_chip_does_not_excuse_the_other(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("misses:study-dcv:tilt:cls:1000   e = 1.09e-2, Table I 1.0638e-2: charge sharing\n")
    assert study.read_misses(pending, "tilt") == {("cls", 1000.0): study.Listed(1.09e-2, 1.0638e-2)}
    assert study.read_misses(pending, "wrist") == {}
    miss = point(scheme="cls", e_sympy=1.0638e-2, e_ngspice=1.09e-2)
    assert not study.judge([miss], study.read_misses(pending, "tilt"))[0].counts
    assert study.judge([miss], study.read_misses(pending, "wrist"))[0].verdict == "MISMATCH"


@pytest.mark.parametrize("order", [+1, -1])
def test_one_failing_point_among_agreeing_ones_fails_the_command_in_either_order(order):
    from dunrake.study.cli import failed, report
    checks = dict.fromkeys(theory.SCHEMES, True)
    good, bad = point(scheme="osa"), point(e_ngspice=2e-3)
    verdicts = study.judge([good, bad][::order])
    assert failed(verdicts, checks) and study.MISMATCH in report("wrist", "test", verdicts, checks)
    verdicts = study.judge([good, point()])
    assert not failed(verdicts, checks) and study.MISMATCH not in report("wrist", "test", verdicts, checks)
    # a Table I form that no longer equals its derivation fails on its own
    wrong = dict(checks, osa_cls=False)
    assert failed(verdicts, wrong) and study.MISMATCH in report("wrist", "test", verdicts, wrong)


def test_misses_are_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nota:drc   not built yet: no layout\n"
                       "misses:study-dcv:wrist:osa_cls:100   e = 1.10255e-02, Table I 5.21897e-03: eq. 11\n"
                       "misses:study-dcv:wrist:cls:1e4   e = 1.3e-4, Table I 1.29e-4: charge sharing\n"
                       "misses:study-dcv:tilt:cls:1e4   e = 1.4e-4, Table I 1.29e-4: charge sharing\n")
    assert study.read_misses(pending, "wrist") == {("osa_cls", 100.0): study.Listed(1.10255e-2, 5.21897e-3),
                                                   ("cls", 10000.0): study.Listed(1.3e-4, 1.29e-4)}


@pytest.mark.parametrize("row", ["misses:study-dcv:wrist:osa-cls:100 e = 1e-3, Table I 1e-3: a",
                                 "misses:study-dcv:wrist:cls:many e = 1e-3, Table I 1e-3: a",
                                 "misses:study-dcv:cls:1000 e = 1e-3, Table I 1e-3: a",
                                 "misses:study-dcv:tilt:cls:1000 the paper's eq. 11 takes the CLS swing",
                                 "misses:study-dcv:tilt:cls:1000 e = 1e-3 against Table I",
                                 "misses:study-dcv:tilt:cls:1000 e = nan, Table I 1e-3: a"])
def test_a_garbled_miss_row_is_refused_whatever_its_chip(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(study.StudyError, match="pending:1: misses:study-dcv:"):
        study.read_misses(pending, "wrist")


@pytest.mark.parametrize("row, says", [
    ("misses:study-dcv:wrist:cls:1000   e = 0, Table I 1.06e-2: why", "e = 0:"),
    ("misses:study-dcv:wrist:cls:1000   e = 1.09e-2, Table I 0: why", "Table I = 0:"),
    ("misses:study-dcv:wrist:cls:1000   e = -1.09e-2, Table I 1.06e-2: why", "e = -0.0109:"),
    ("misses:study-dcv:tilt:cls:1000   e = 0.0, Table I 1.06e-2: another chip's row", "e = 0:")])
def test_a_held_e_of_zero_or_below_is_refused_at_read_time(tmp_path, row, says):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + row + "\n")
    with pytest.raises(study.StudyError, match=f"pending:2: misses:study-dcv:\\w+:cls:1000: {says}"):
        study.read_misses(pending, "wrist")


@pytest.mark.parametrize("workers", ["0", "-3"])
def test_a_worker_count_under_1_exits_2_naming_it(tmp_path, monkeypatch, capsys, workers):
    from dunrake.cli import main
    monkeypatch.chdir(tmp_path)
    assert main(["study", "dcv", "--workers", workers]) == 2
    assert capsys.readouterr().err == f"dunrake study dcv: --workers {workers}: at least 1\n"
    assert list(tmp_path.iterdir()) == []


def test_a_missing_pending_file_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="absent: can't be read"):
        study.read_misses(tmp_path / "absent", "wrist")


def test_values_are_taken_per_point_and_a_missing_one_stays_missing():
    values = {"gain_error_100": 0.5, "gain_error_prev_100": 0.5}
    points = study.points_of("traditional", 0.01, values, None)
    assert [p.a0 for p in points] == [1e9, 100, 300, 1000, 3000, 10000]
    assert points[1].e_ngspice == 0.5 and points[2].e_ngspice is None
    assert all(p.failure == "boom" and p.e_ngspice is None
               for p in study.points_of("traditional", 0.01, None, "boom"))


def test_without_ngspice_every_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))          # no ngspice on it
    points, _ = study.run_study(CHIPS["wrist"], "test", tmp_path / "runs", progress=False)
    verdicts = study.judge(points)
    assert len(verdicts) == 24 and all(v.counts and v.verdict.startswith("RUN FAILED") for v in verdicts)


# ---- decks and the switch model

@pytest.mark.parametrize("scheme", theory.SCHEMES)
def test_decks_say_how_they_were_made_and_hold_the_chip(scheme):
    chip = CHIPS["tilt"]
    deck = study.render_deck(scheme, chip, "dunrake study dcv --cfg cfg/tilt.toml")
    first = deck.splitlines()[0]
    assert first.startswith("* ") and "generated by `dunrake study dcv --cfg cfg/tilt.toml`" in first
    assert ".param c_p = 1e-12" in deck and ".param c_d = 2e-14" in deck
    assert "roff=1e18" in deck and deck.count(".model") == 1 and "set num_threads=1" in deck
    assert f"tran 1u {study.CYCLES[scheme] * 200:g}u" in deck        # a bounded count of conversions
    assert "Eamp" in deck and "Appendix eq." in deck


def test_a_cycle_count_out_of_bounds_is_refused():
    for cycles in (0, 1, 1001, 2.5):
        with pytest.raises(ValueError, match="cycles"):
            study.render_deck("osa", CHIPS["wrist"], "test", cycles)


LEAK_DECK = """* switch leak: 20 fF held through an open switch for 100 us
{model}
.model default_roff sw(vt=0.5 vh=0 ron=1e3)
* ---- charge both capacitors to 1 V, open the switches at 0.5 us, take the source to 0 V at 1 us
Vsrc src 0 PWL(0 1 1u 1 1.01u 0)
Vctl ctl 0 PWL(0 1 0.5u 1 0.51u 0)
Sheld src held ctl 0 bench_switch
Cheld held 0 20f
Sdefault src leaky ctl 0 default_roff
Cleaky leaky 0 20f
.control
set num_threads=1
set numdgt=15
tran 0.1u 101u uic
let n_last = length(time) - 1
let w = time le 0.6u
let n_start = floor(mean(w)*length(w) + 0.5) - 1
let loss_project = 1 - v(held)[n_last]/v(held)[n_start]
let loss_default = 1 - v(leaky)[n_last]/v(leaky)[n_start]
print loss_project loss_default
.endc
.end
"""


def test_the_switch_model_holds_20ff_for_100us(tmp_path):
    deck = LEAK_DECK.format(model=study.switch_model())
    result = spice.run(spice.Job("leak", deck, tmp_path / "run", 5.0, values=("loss_project", "loss_default")))
    assert abs(result.values["loss_project"]) < 1e-7
    # the same hold with ngspice's default roff (1e12 ohm): 100 us / (1e12 ohm x 20 fF) = 0.5 %
    assert result.values["loss_default"] == pytest.approx(0.005, rel=0.05)


# ---- ngspice against hand calculations and the decks' own charge equations

def test_traditional_deck_against_a_hand_calculation(tmp_path):
    """wrist, A0 = 100: e = k/(k + A0), k = 1 + 1/beta = 1 + 5300/20 = 266: 266/366 = 0.72678."""
    chip = CHIPS["wrist"]
    result = spice.run(study.job("traditional", chip, "test", tmp_path))
    assert result.values["gain_error_100"] == pytest.approx(266 / 366, rel=1e-6)
    # Table I's printed form for the same point, 1/(1 + 100 x 20/5300) = 0.72603, is 0.1 % lower
    assert theory.gain_error("traditional", 100, theory.beta(chip.dcv)) == pytest.approx(1 / (1 + 100 * 20 / 5300))


def listed_points(name: str) -> set[tuple[str, float]]:
    return set(study.read_misses(ROOT / "signoff" / "pending", name))


@pytest.mark.parametrize("name", ["wrist", "tilt"])
def test_study_points_match_the_decks_charge_equations(tmp_path, name):
    """Every point of the study within 1e-8 of the deck's own settled charge balance; the points that
    miss Table I or are undecided are the ones listed in signoff/pending for this chip, and no others."""
    chip = CHIPS[name]
    points, _ = study.run_study(chip, "test", tmp_path, progress=False)
    for p in points:
        assert p.e_ngspice == pytest.approx(theory.as_drawn_error(p.scheme, p.a0, chip.dcv), abs=1e-8), p
    verdicts = study.judge(points)
    assert {(v.point.scheme, v.point.a0) for v in verdicts if v.counts} == listed_points(name)
    assert all(v.verdict == "agrees" or v.verdict == "MISMATCH" or v.verdict.startswith("UNDECIDED")
               for v in verdicts)


# ---- the command on a copy of the project

def project_copy(tmp_path) -> Path:
    copy = tmp_path / "project"
    copy.mkdir()
    for part in ("dunrake", "cfg", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def study_command(copy: Path) -> subprocess.CompletedProcess:
    # python -m finds the copy's dunrake/ first
    return subprocess.run([sys.executable, "-m", "dunrake", "study", "dcv", "--cfg", "cfg/wrist.toml"],
                          cwd=copy, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PYTHONPATH=""))


def test_study_passes_with_its_listed_misses(tmp_path):
    run = study_command(project_copy(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert study.MISMATCH not in run.stdout and "listed miss" in run.stdout and "undecided (listed)" in run.stdout
