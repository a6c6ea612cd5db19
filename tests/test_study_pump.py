"""`dunrake study pump`: its judging against eq. 8 and its listed misses (pure functions), and the
study design's capacitors against a hand calculation."""
from __future__ import annotations

import math

import pytest

from dunrake.bench import pump_deck
from dunrake.cli import main
from dunrake.size import pump as sizing
from dunrake.study import pump as study


def point(simulated=3.8571, predicted=3.8571, ratio=5.0, settled=1e-4, failure=None):
    return study.Point(ratio, 16.0, 32.0, predicted, simulated, settled, failure)


@pytest.mark.parametrize("sign", [+1, -1])
def test_just_inside_and_just_past_3_percent_above_and_below(sign):
    inside = study.judge(point(simulated=3.8571 * (1 + sign * 0.0299)), True)
    past = study.judge(point(simulated=3.8571 * (1 + sign * 0.0301)), True)
    assert (inside.verdict, inside.counts) == ("agrees", False)
    assert (past.verdict, past.counts) == (study.OFF, True)


def test_a_failed_an_unparsed_or_an_unsettled_run_fails():
    assert study.judge(point(failure="pump_load.sp: failed; Timestep too small"), True).verdict.startswith("RUN FAILED")
    assert study.judge(point(simulated=None), True).verdict.startswith("NO VALUE")
    assert study.judge(point(simulated=math.nan), True).counts
    unsettled = study.judge(point(settled=0.1), True)
    assert unsettled.counts and unsettled.verdict.startswith("NOT SETTLED")


@pytest.mark.parametrize("factor, settled", [(0.99, True), (1.0, False), (1.01, False)])
def test_settled_just_under_the_limit_and_not_at_or_just_past_it(factor, settled):
    """pump_deck.PUMP_SETTLED_PCT (0.1 %): the last period must move V_EXE by less than it."""
    v = study.judge(point(settled=factor * pump_deck.PUMP_SETTLED_PCT), True)
    if settled:
        assert (v.verdict, v.counts) == ("agrees", False)
    else:
        assert v.counts and v.verdict.startswith("NOT SETTLED")


def test_a_sweep_point_is_printed_and_never_fails_the_study():
    v = study.judge(point(simulated=3.0), False)
    assert not v.counts and v.verdict == "outside 3 %" and study.OFF not in v.verdict


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_listed_point_holds_its_values_and_fails_when_either_moves(sign):
    listed = study.Listed(3.3409, 3.8571)
    held = study.judge(point(simulated=3.3409 * (1 + sign * 0.0049)), True, listed)
    assert (held.verdict, held.counts) == ("listed miss", False)
    moved = study.judge(point(simulated=3.3409 * (1 + sign * 0.0051)), True, listed)
    assert moved.counts and "the simulation moved" in moved.verdict and study.OFF in moved.verdict
    equation = study.judge(point(simulated=3.3409, predicted=4.5), True, listed)
    assert equation.counts and "eq. 8 moved from 3.8571 V to 4.5000 V" in equation.verdict


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_listed_point_holds_while_eq_8_moves_under_half_a_percent(sign):
    """study.HOLD = 0.5 %: eq. 8 0.49 % off its held 3.8571 V holds, 0.51 % off fails."""
    listed = study.Listed(3.3409, 3.8571)
    held = study.judge(point(simulated=3.3409, predicted=3.8571 * (1 + sign * 0.0049)), True, listed)
    assert (held.verdict, held.counts) == ("listed miss", False)
    moved = study.judge(point(simulated=3.3409, predicted=3.8571 * (1 + sign * 0.0051)), True, listed)
    assert moved.counts and "eq. 8 moved from 3.8571 V" in moved.verdict and "simulation" not in moved.verdict


def test_misses_are_read_for_one_chip_and_a_garbled_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("misses:study-pump:wrist:5   V = 3.3409, eq. 8 3.8571: the wells\n"
                       "misses:study-pump:tilt:20   V = 4.8, eq. 8 4.9091: other\n")
    assert study.read_misses(pending, "wrist") == {5.0: study.Listed(3.3409, 3.8571)}
    assert study.read_misses(pending, "nokit") == {}
    for row in ("misses:study-pump:wrist   V = 3.3, eq. 8 3.8: no ratio",
                "misses:study-pump:wrist:five   V = 3.3, eq. 8 3.8: a word",
                "misses:study-pump:wrist:5   the wells"):
        pending.write_text(row + "\n")
        with pytest.raises(study.StudyError, match="pending:1: misses:study-pump:"):
            study.read_misses(pending, "wrist")
    with pytest.raises(study.StudyError, match="can't be read"):
        study.read_misses(tmp_path / "absent", "wrist")


@pytest.mark.parametrize("row, says", [
    ("misses:study-pump:wrist:5   V = 0, eq. 8 3.8571: why", "V = 0:"),
    ("misses:study-pump:wrist:5   V = 3.3409, eq. 8 0: why", "eq. 8 = 0:"),
    ("misses:study-pump:wrist:5   V = -3.3409, eq. 8 3.8571: why", "V = -3.3409:"),
    ("misses:study-pump:tilt:5   V = 0.0, eq. 8 3.8571: another chip's row", "V = 0:")])
def test_a_held_figure_of_zero_or_below_is_refused_at_read_time(tmp_path, row, says):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + row + "\n")
    with pytest.raises(study.StudyError, match=f"pending:2: misses:study-pump:\\w+:5: {says}"):
        study.read_misses(pending, "wrist")


@pytest.mark.parametrize("workers", ["0", "-3"])
def test_a_worker_count_under_1_exits_2_naming_it(tmp_path, monkeypatch, capsys, workers):
    monkeypatch.chdir(tmp_path)
    assert main(["study", "pump", "--workers", workers]) == 2
    assert capsys.readouterr().err == f"dunrake study pump: --workers {workers}: at least 1\n"
    assert list(tmp_path.iterdir()) == []


def test_the_study_capacitor_against_a_hand_calculation():
    """C_CP = 20 x 0.6 pF = 12 pF at 2.0 fF/um2 with a 0.15 um offset: a square of
    sqrt(12e-12 / 2e-15) - 0.15 = 77.31 um a side."""
    mim = sizing.MimCorner("tt", 1.8, 2.0e-15, 0.15)
    design = study.study_design(12e-12, mim)
    caps = [d for d in design.devices if d.role == "c_cp"]
    assert len(caps) == 4 and all(d.m == 1 for d in caps)
    assert caps[0].w == pytest.approx(77.31, abs=0.01) and caps[0].w == caps[0].l
    assert mim.capacitance(caps[0].w, 1) == pytest.approx(12e-12, rel=1e-4)
    switched = study.study_design(3e-12, mim, 32.0, 64.0)
    n = next(d for d in switched.devices if d.name == "MN1A")
    p = next(d for d in switched.devices if d.name == "MP2A")
    assert n.w * n.m == pytest.approx(32.0) and p.w * p.m == pytest.approx(64.0)


def test_a_listed_miss_that_names_no_point_is_reported():
    from dunrake.study.cli import unmatched
    listed = {5.0: study.Listed(3.3, 3.8), 7.0: study.Listed(3.5, 4.0)}
    assert unmatched(listed, {5.0, 20.0}, "misses:study-pump:wrist") == [
        "LISTED MISS WITH NO POINT: misses:study-pump:wrist:7 names no point of this study; remove or mend its row"]
    assert unmatched({("cls", 500.0): None}, {("cls", 1000.0)}, "misses:study-dcv:tilt") == [
        "LISTED MISS WITH NO POINT: misses:study-dcv:tilt:cls:500 names no point of this study; remove or mend its row"]
    assert unmatched(listed, {5.0, 7.0}, "misses:study-pump:wrist") == []
