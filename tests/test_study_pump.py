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


# THE OTHER CORNERS (issue 24): printed, never judged

@pytest.mark.parametrize("factor, verdict", [(0.0299, "agrees"), (0.0301, "outside 3 %")])
def test_a_point_at_another_corner_just_inside_or_just_past_3_percent_is_printed_never_counted(factor, verdict):
    """The ss and ff points (eq. 8 with each corner's supply, 3 x 1.62 / 1.4 = 3.4714 V at ratio 5) are
    judged with binding False: just past 3 % reads 'outside 3 %' and fails nothing."""
    predicted = 3 * 1.62 / (1 + 2 / 5)
    assert predicted == pytest.approx(3.47143, abs=1e-5)
    p = study.Point(5.0, 8.0, 16.0, predicted, predicted * (1 - factor), 1e-4, None, "ss_1v62_85")
    v = study.judge(p, False)
    assert (v.verdict, v.counts) == (verdict, False)
    assert study.judge(p, True).counts == (verdict != "agrees")
    row = study.table([v], corners=True).splitlines()[-1]
    assert row.startswith("ss_1v62_85 ") and verdict in row


def test_the_corner_column_is_printed_only_when_asked():
    v = study.judge(point(), True)
    assert study.table([v]).splitlines()[0].startswith("C_CP/C_L")
    assert study.table([v], corners=True).splitlines()[0].startswith("corner")


# THE BUDGET (issue 24, item 3): eq. 8 with the output switch's drop, and the threshold loss by hand

def test_eq_8_with_the_switch_drop_against_a_hand_calculation():
    """Eq. 8's charge flow leaves a2 at 3 VDD - 2 (C_L / C_CP) V_EXE: a drop a2 - V_EXE of 0.9551 V at
    C_CP = 5 C_L reads (5.4 - 0.9551) / 1.4 = 3.17493 V, and no drop is eq. 8 itself."""
    from dunrake.study import pump_budget as budget
    from dunrake.theory import pump as theory
    assert budget.with_switch_drop(1.8, 0.6e-12, 3e-12, 0.9551) == pytest.approx(4.4449 / 1.4, rel=1e-12)
    eq8 = theory.vexe_full_load(1.8, 0.6e-12, 3e-12)
    assert budget.with_switch_drop(1.8, 0.6e-12, 3e-12, 0.0) == pytest.approx(eq8)


def test_the_threshold_bound_and_the_subthreshold_allowance_against_a_hand_calculation():
    """2.7 uA at Vsg = |Vth|, n V_T 44.6 mV, 3 pF for 98 us: 1 + 2.7e-6 x 98e-6 / (3e-12 x 0.0446) =
    1978.6, ln = 7.590, times 0.0446 = 0.3385 V. With the gate at 3.6 V and |Vth| 0.903 V, a2 ends at
    4.1645 V and V_EXE = (3 / (2 x 0.6)) (5.4 - 4.1645) = 3.0888 V."""
    from dunrake.study import pump_budget as budget
    allowance = budget.subthreshold_allowance(2.7e-6, 0.0446, 3e-12, 98e-6)
    assert allowance == pytest.approx(0.0446 * math.log(1 + 2.7e-6 * 98e-6 / (3e-12 * 0.0446)), rel=1e-12)
    assert allowance == pytest.approx(0.3385, abs=1e-4)
    bound = budget.threshold_bound(1.8, 0.6e-12, 3e-12, 3.6, 0.903, allowance)
    assert bound == pytest.approx(2.5 * (5.4 - (3.6 + 0.903 - allowance)), rel=1e-12)
    assert bound == pytest.approx(3.0888, abs=1e-3)


def test_the_budget_decks_read_each_switch_and_knock_the_old_gate_back_in():
    from dunrake.study import pump_budget as budget
    design = sizing.design_of(1)
    probes = budget.probes_of(design)
    assert {p[0] for p in probes} == {d.name for d in design.devices if d.role in budget.PROBED_ROLES}
    lines = budget.budget_lines(probes, 200.0, 6000.0, "b1")
    assert "let ifwd = ich * (v(vdd) gt v(xdut.a1))" in lines      # MN1A: vdd to a1
    assert "meas tran gate_end find v(xdut.b1) at=5998.5u" in lines
    old = budget.variant_design(design, budget.VARIANTS[1])
    switches = {d.name: (d.g, d.s) for d in old.devices if d.role == "stage2_pmos"}
    assert switches == {"MP2A": ("b2", "a2"), "MP2B": ("a2", "b2")}
    both = budget.variant_design(design, budget.VARIANTS[2])
    assert {d.b for d in both.devices if d.role == "stage1_pmos"} == {"well"}
    assert not [d for d in both.devices if d.role == "well1_switch"]


def test_budget_is_the_pump_study_only(capsys):
    assert main(["study", "dcv", "--budget"]) == 2
    assert capsys.readouterr().err == "dunrake study dcv: --budget: the pump study's only\n"
