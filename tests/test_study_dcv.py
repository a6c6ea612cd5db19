"""`dunrake study dcv` (dunrake/study/): its judging, its decks, the switch model, the planted fault.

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
FAULT = ROOT / "tests" / "faults" / "transfer_drops_one_plus_a0.patch"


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
def test_the_floor_of_1e_7_below_e_of_5e_6(sign):
    e = 1e-6                                      # 2 % of it is 2e-8: the floor 1e-7 holds
    assert not verdict(e_sympy=e, e_ngspice=e + sign * 0.99e-7).counts
    assert verdict(e_sympy=e, e_ngspice=e + sign * 1.01e-7).counts


@pytest.mark.parametrize("sign", [+1, -1])
def test_self_test_holds_1e_7_whatever_e_is(sign):
    big = 0.3                                     # 2 % of e would be 6e-3; the self-test keeps 1e-7
    assert not verdict(a0=study.SELF_TEST_A0, e_sympy=big, e_ngspice=big + sign * 0.99e-7).counts
    assert verdict(a0=study.SELF_TEST_A0, e_sympy=big, e_ngspice=big + sign * 1.01e-7).counts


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


def test_a_point_still_moving_at_its_last_conversion_fails():
    e = 1e-3                                      # tolerance 2e-5, settling bound 2e-7
    assert verdict(e_sympy=e, e_ngspice=e, previous=e + 1.01 * 2e-7).verdict.startswith("NOT SETTLED")
    assert verdict(e_sympy=e, e_ngspice=e, previous=e - 0.99 * 2e-7).verdict == "agrees"


def test_a_listed_miss_excuses_only_a_mismatch_of_its_own_point():
    listed = frozenset({study.miss_key("osa_cls", 1000)})
    miss = point(e_sympy=1e-3, e_ngspice=2e-3)
    v_listed, v_other = study.judge([miss, point(scheme="cls", e_sympy=1e-3, e_ngspice=2e-3)], listed)
    assert (v_listed.verdict, v_listed.counts) == ("listed miss", False)
    assert (v_other.verdict, v_other.counts) == ("MISMATCH", True)
    # a missing value, a failed run or the self-test are never excused
    assert study.judge([point(e_ngspice=None)], listed)[0].counts
    assert study.judge([point(failure="no ngspice")], listed)[0].counts
    self_test = frozenset({study.miss_key("osa_cls", study.SELF_TEST_A0)})
    assert study.judge([point(a0=study.SELF_TEST_A0, e_ngspice=2e-3)], self_test)[0].counts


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
                       "misses:study-dcv:osa_cls:100   the paper's eq. 11 takes the CLS swing\n"
                       "misses:study-dcv:cls:1e4   charge sharing on the output node\n")
    assert study.read_misses(pending) == {"misses:study-dcv:osa_cls:100", "misses:study-dcv:cls:10000"}


@pytest.mark.parametrize("row", ["misses:study-dcv:osa-cls:100 a b c", "misses:study-dcv:cls:many a b c",
                                 "misses:study-dcv:cls a b c"])
def test_a_garbled_miss_row_is_refused(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(study.StudyError, match="pending: misses:study-dcv:"):
        study.read_misses(pending)


def test_a_missing_pending_file_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="absent: can't be read"):
        study.read_misses(tmp_path / "absent")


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


PROPOSED_MISSES = {"wrist": {("osa_cls", 100), ("osa_cls", 300), ("osa_cls", 1000)},
                   "tilt": {("osa_cls", 100), ("osa_cls", 300), ("osa_cls", 1000),
                            ("cls", 1000), ("cls", 3000), ("cls", 10000)}}


@pytest.mark.parametrize("name", ["wrist", "tilt"])
def test_study_points_match_the_decks_charge_equations(tmp_path, name):
    """Every point of the study within 1e-8 of the deck's own settled charge balance; the points that
    miss Table I are the ones proposed for signoff/pending, and no others."""
    chip = CHIPS[name]
    points, _ = study.run_study(chip, "test", tmp_path, progress=False)
    for p in points:
        assert p.e_ngspice == pytest.approx(theory.as_drawn_error(p.scheme, p.a0, chip.dcv), abs=1e-8), p
    verdicts = study.judge(points)
    assert {(v.point.scheme, v.point.a0) for v in verdicts if v.counts} == PROPOSED_MISSES[name]
    assert all(v.verdict in ("agrees", "MISMATCH") for v in verdicts)


# ---- the command and the planted fault, on a copy of the project

def project_copy(tmp_path) -> Path:
    copy = tmp_path / "project"
    copy.mkdir()
    for part in ("dunrake", "cfg", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", copy / "tests" / "faults")
    return copy


def study_command(copy: Path) -> subprocess.CompletedProcess:
    # python -m finds the copy's dunrake/ first, as signoff's fault command does
    return subprocess.run([sys.executable, "-m", "dunrake", "study", "dcv", "--cfg", "cfg/wrist.toml"],
                          cwd=copy, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PYTHONPATH=""))


def test_planted_fault_is_caught(tmp_path):
    head = FAULT.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    run = study_command(copy)
    assert run.returncode == 1, run.stdout + run.stderr
    assert study.MISMATCH in run.stdout
    # caught by ngspice, not only by the symbolic check: OSA-CLS at 3000 and 10000 are not listed misses
    rows = [line for line in run.stdout.splitlines() if line.startswith("OSA-CLS ")]
    assert any(" 3000 " in line and line.endswith("MISMATCH") for line in rows)
    assert any(" 10000 " in line and line.endswith("MISMATCH") for line in rows)


def test_study_passes_without_the_patch(tmp_path):
    run = study_command(project_copy(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert study.MISMATCH not in run.stdout and "listed miss" in run.stdout
