"""`dunrake bench ota`: the comparison with the prediction at the edges of each tolerance, the
statistics of the mismatch table, bad input, runs that fail, and one point against `signoff sim`.
`dunrake bench dcv`: each dcv row at its limit, a figure missing from a run, bad input, a failed
run, the plot, and one run of the real deck at tt.

ngspice and signoff must be on PATH and build/lut must hold the gm/ID tables: a missing tool or
table fails these tests, it does not skip them."""
from __future__ import annotations

import csv
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dunrake import netlist
from dunrake.bench import dcv as bench_dcv
from dunrake.bench import figures, judge
from dunrake.bench import ota as bench_ota
from dunrake.config import load_chip
from dunrake.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
LUT = ROOT / "build" / "lut"
SPEC = load_spec(ROOT / "signoff" / "ota.limits.toml")
TT = SPEC.corner("tt")
EPS = 1e-6


# TOLERANCES AGAINST THE PREDICTION

@pytest.mark.parametrize("tol", bench_ota.TOLERANCES, ids=lambda tol: tol.figure)
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_each_tolerance_just_inside_and_just_past(tol, sign):
    predicted = 50.0
    edge = tol.amount * (predicted if tol.relative else 1.0)
    for delta, within in ((edge - EPS, True), (edge + EPS, False)):
        [verdict] = bench_ota.compare({"tt": {tol.figure: predicted}}, {"tt": {tol.figure: predicted + sign * delta}})
        assert (verdict.corner, verdict.figure, verdict.within) == ("tt", tol.figure, within), delta


def test_the_tolerances_are_the_stated_ones():
    found = {tol.figure: (tol.amount, tol.relative) for tol in bench_ota.TOLERANCES}
    assert found == {"ugb_mhz": (0.10, True), "dc_gain_db": (3.0, False), "phase_margin_deg": (5.0, False),
                     "supply_current_ua": (0.05, True), "offset_sigma_mv": (0.30, True),
                     "ugb_sigma_mhz": (0.30, True), "supply_sigma_ua": (0.30, True)}


@pytest.mark.parametrize("order", [+1, -1])
def test_the_corner_outside_is_the_one_named_in_either_order(order):
    predicted = {"tt": {"ugb_mhz": 24.0}, "ss_1v62_85": {"ugb_mhz": 21.0}}
    measured = dict(list({"tt": {"ugb_mhz": 24.0}, "ss_1v62_85": {"ugb_mhz": 18.0}}.items())[::order])
    verdicts = bench_ota.compare(predicted, measured)
    assert [(v.corner, v.within) for v in verdicts if not v.within] == [("ss_1v62_85", False)]
    assert len(verdicts) == 2


def test_a_figure_measured_and_not_predicted_is_a_garbled_prediction():
    with pytest.raises(judge.BenchError, match=r"corners\.tt\.offset_sigma_mv: missing from the prediction"):
        bench_ota.compare({"tt": {"ugb_mhz": 24.0}}, {"tt": {"ugb_mhz": 24.0, "offset_sigma_mv": 2.0}})
    with pytest.raises(judge.BenchError, match=r"corners\.tt\.ugb_mhz = 0\.0: not a positive number"):
        bench_ota.compare({"tt": {"ugb_mhz": 0.0}}, {"tt": {"ugb_mhz": 24.0}})


def test_a_missing_prediction_fails(tmp_path):
    with pytest.raises(judge.BenchError, match=r"prediction\.json: no prediction; run `dunrake size ota` first"):
        bench_ota.read_prediction(tmp_path / "prediction.json")


@pytest.mark.parametrize("text", ['{"corners": {"tt": {"ugb_mhz": "fast"}}}', '{"corners": [1, 2]}',
                                  '{"generated": "x"}', '{"corners": {"tt": {"ugb_mhz": 24.0',
                                  '{"corners": {"tt": {"ugb_mhz": NaN}}}'])
def test_a_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "prediction.json"
    path.write_text(text)
    with pytest.raises(judge.BenchError, match=r"prediction\.json: "):
        bench_ota.read_prediction(path)


def test_a_prediction_without_the_offset_sigma_fails_when_samples_are_run():
    predicted = {"tt": {name: 1.0 for name in bench_ota.AC_FIGURES}}
    bench_ota.check_prediction(predicted, Path("p.json"), ["tt"], "tt", 0)
    with pytest.raises(judge.BenchError, match=r"p\.json: garbled prediction: corners\.tt\.offset_sigma_mv missing"):
        bench_ota.check_prediction(predicted, Path("p.json"), ["tt"], "tt", 30)


# STATISTICS OF THE MISMATCH TABLE

def test_spread_of_given_values():
    s = judge.spread([1.0, 2.0, 3.0, 4.0])
    assert (s.count, s.least, s.mean, s.greatest) == (4, 1.0, 2.5, 4.0)
    assert s.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)       # n - 1, as signoff takes it
    assert judge.spread([7.0]).sigma is None


@pytest.mark.parametrize("order", [+1, -1])
def test_every_sample_must_hold_and_the_worst_is_named_in_either_order(order):
    ugb = SPEC.row("ugb_mismatch")          # at least 20 MHz
    values = [("sample 1", 25.0), ("sample 2", 20.0 - EPS), ("sample 3", 22.0)][::order]
    judged = judge.judge(ugb, "tt, 3 samples", values)
    assert not judged.met and judged.worst == (20.0 - EPS, "sample 2")
    assert judge.judge(ugb, "tt", [("sample 1", 25.0), ("sample 2", 20.0)][::order]).met   # the limit holds
    supply = SPEC.row("supply_current_mismatch")    # at most 25 uA
    values = [("sample 1", 20.0), ("sample 2", 25.0 + EPS)][::order]
    judged = judge.judge(supply, "tt", values)
    assert not judged.met and judged.worst == (25.0 + EPS, "sample 2")
    assert judge.judge(supply, "tt", [("sample 1", 20.0), ("sample 2", 25.0 - EPS)][::order]).met


@pytest.mark.parametrize("mean", [+2.0, -2.0], ids=["above", "below"])
def test_offset_three_sigma_just_inside_and_just_past(mean):
    """offset: -10 to 10 mV on mean -+ 3 sigma; two samples mean -+ a have sigma a sqrt(2)."""
    row = SPEC.row("offset")
    assert (row.statistic, row.min, row.max) == ("3sigma", -10.0, 10.0)
    for reach, met in ((8.0 - EPS, True), (8.0 + EPS, False)):     # |mean| + 3 sigma against 10
        a = reach / (3 * math.sqrt(2))
        judged = judge.judge(row, "tt, 2 samples", [("sample 1", mean - a), ("sample 2", mean + a)])
        assert judged.met is met
        assert judged.spread.mean == pytest.approx(mean, abs=1e-12)
        assert [v for v, _ in judged.judged] == pytest.approx([mean - reach, mean + reach], abs=1e-9)
        assert judged.worst[1] == ("mean + 3 sigma" if mean > 0 else "mean - 3 sigma")


def test_the_tables_name_each_row_its_statistics_and_verdict():
    outcome = judge.Outcome(
        nominal={"tt": {"dc_gain_db": 78.0, "ugb_mhz": 24.0, "phase_margin_deg": 70.0, "supply_current_ua": 23.0}},
        samples={"dc_gain_db": (75.0, 77.0, 79.0), "ugb_mhz": (19.0, 22.0, 25.0),
                 "phase_margin_deg": (65.0, 70.0, 75.0), "supply_current_ua": (22.0, 23.0, 24.0),
                 "offset_mv": (-3.0, 0.0, 3.0)},
        bode={}, typical="tt")
    judged, left = bench_ota.judge_rows(SPEC, outcome)
    verdicts = {(j.row.name, j.where): j.met for j in judged}
    assert verdicts[("ugb", "tt")] and not verdicts[("ugb_mismatch", "tt, 3 samples (the row asks 30)")]
    assert verdicts[("offset", "tt, 3 samples (the row asks 30)")] is True       # 0 -+ 9 mV
    assert any(line.startswith("dcv_gain_error ") for line in left)
    table = judge.figure_tables(judged)
    where = "tt, 3 samples (the row asks 30)"
    assert f"| ugb_mismatch | {where} | 19 | 22 | 25 | 3 | 19 (sample 1, the worst) | at least 20 | missed |" in table
    assert (f"| offset | {where} | -3 | 0 | 3 | 3 | -9 to 9 (3sigma, 3 sigma 9) | -10 to 10 | "
            "met, stretch: gates nothing |") in table
    assert bench_ota.measured_figures(outcome)["tt"]["offset_sigma_mv"] == pytest.approx(3.0)


# RUNS THAT FAIL

def _decks(folder: Path) -> dict[str, Path]:
    decks = {}
    for name, render in (("ac", bench_ota.render_ota_ac), ("op", bench_ota.render_ota_op),
                         ("offset", bench_ota.render_ota_offset), ("startup", bench_ota.render_ota_startup)):
        decks[name] = netlist.write(folder / f"ota_{name}.sp", render("generated by test_bench", 1e-12, 1.0))
    return decks


# SAMPLES AT THE EXTREME CORNERS

SS, FF = SPEC.corner("ss_1v62_85"), SPEC.corner("ff_1v98_m40")


def test_samples_run_at_the_corners_their_rows_name(tmp_path):
    """The ac deck's samples at tt (the *_mismatch rows) and at ss and ff (*_mismatch_corners); the
    offset deck's at tt alone; a corner not asked for is not run."""
    decks = {name: tmp_path / f"{name}.sp" for name in ("ac", "op", "offset")}
    at = judge.sample_corners_of(SPEC, (TT, SS, FF), judge.SAMPLE_BENCHES)
    assert [c.name for c in at["ac"]] == ["tt", "ss_1v62_85", "ff_1v98_m40"] and [c.name for c in at["offset"]] == ["tt"]
    runs = judge.plan_runs(tmp_path / "ota.spice", decks, (TT, SS, FF), TT, 2, tmp_path, sample_corners=at)
    sampled = sorted((r.bench, r.corner.name, r.sample) for r in runs if r.sample is not None)
    assert sampled == sorted([("ac", c, k) for c in ("tt", "ss_1v62_85", "ff_1v98_m40") for k in (1, 2)]
                             + [("offset", "tt", k) for k in (1, 2)])
    only_ss = judge.sample_corners_of(SPEC, (SS,), judge.SAMPLE_BENCHES)
    assert [c.name for c in only_ss["ac"]] == ["ss_1v62_85"] and only_ss["offset"] == ()


def _corner_outcome(ss_ugb, ff_ugb) -> judge.Outcome:
    figures = lambda ugb: {"dc_gain_db": (70.0,) * len(ugb), "ugb_mhz": tuple(ugb),
                           "phase_margin_deg": (70.0,) * len(ugb), "supply_current_ua": (23.0,) * len(ugb)}
    tt = {**figures((24.0, 25.0)), "offset_mv": (-1.0, 1.0)}
    return judge.Outcome(nominal={}, samples=tt, bode={}, typical="tt",
                         by_corner={"tt": tt, "ss_1v62_85": figures(ss_ugb), "ff_1v98_m40": figures(ff_ugb)})


@pytest.mark.parametrize("order", [+1, -1])
def test_a_corner_row_holds_every_sample_of_both_corners_and_names_the_worst_in_either_order(order):
    ss, ff = (21.0, 20.0 - EPS)[::order], (30.0, 31.0)[::order]
    judged, _ = bench_ota.judge_rows(SPEC, _corner_outcome(ss, ff))
    [row] = [j for j in judged if j.row.name == "ugb_mismatch_corners"]
    assert not row.met and len(row.values) == 4
    assert row.worst == (20.0 - EPS, f"ss_1v62_85 sample {1 if order < 0 else 2}")
    judged, _ = bench_ota.judge_rows(SPEC, _corner_outcome((21.0, 20.0 + EPS), ff))
    assert [j for j in judged if j.row.name == "ugb_mismatch_corners"][0].met
    # the worst at ff when ff holds it
    judged, _ = bench_ota.judge_rows(SPEC, _corner_outcome((21.0, 22.0), (19.0, 31.0)[::order]))
    assert [j for j in judged if j.row.name == "ugb_mismatch_corners"][0].worst[1].startswith("ff_1v98_m40")


def test_a_corner_row_with_one_of_its_corners_run_says_which_is_missing():
    outcome = _corner_outcome((21.0, 22.0), (30.0, 31.0))
    del outcome.by_corner["ff_1v98_m40"]
    judged, left = bench_ota.judge_rows(SPEC, outcome)
    [row] = [j for j in judged if j.row.name == "ugb_mismatch_corners"]
    assert "not run at ff_1v98_m40" in row.where and len(row.values) == 2


def test_samples_at_one_extreme_corner_alone_are_judged_and_the_rest_named():
    """--corners ss_1v62_85 with samples: the corner rows judged over ss's samples, saying ff was not
    run; the tt rows left out, saying none of their corners was run."""
    outcome = _corner_outcome((21.0, 22.0), (30.0, 31.0))
    outcome = judge.Outcome(nominal={}, samples={}, bode={}, typical="tt",
                            by_corner={"ss_1v62_85": outcome.by_corner["ss_1v62_85"]})
    assert judge.sample_count(outcome) == 2
    judged, left = bench_ota.judge_rows(SPEC, outcome)
    [row] = [j for j in judged if j.row.name == "ugb_mismatch_corners"]
    assert row.met and "not run at ff_1v98_m40" in row.where and len(row.values) == 2
    assert any(line.startswith("ugb_mismatch (ac.ugb_mhz): none of its corners (tt) was run") for line in left)


def test_the_samples_sigma_at_each_corner_against_a_hand_calculation():
    """sigma with n - 1: samples 20 and 22 MHz have sigma sqrt(2); 30, 31 and 32 have sigma 1."""
    outcome = _corner_outcome((20.0, 22.0), (30.0, 31.0, 32.0))
    measured = bench_ota.measured_figures(outcome)
    assert measured["ss_1v62_85"]["ugb_sigma_mhz"] == pytest.approx(math.sqrt(2.0), rel=1e-12)
    assert measured["ff_1v98_m40"]["ugb_sigma_mhz"] == pytest.approx(1.0, rel=1e-12)
    assert measured["ss_1v62_85"]["supply_sigma_ua"] == 0.0
    assert measured["tt"]["offset_sigma_mv"] == pytest.approx(math.sqrt(2.0), rel=1e-12)
    assert "offset_sigma_mv" not in measured["ss_1v62_85"]


def test_a_prediction_without_a_corners_sigma_fails_when_its_samples_are_run(tmp_path):
    path = tmp_path / "prediction.json"
    predicted = {"ss_1v62_85": {name: 1.0 for name in bench_ota.AC_FIGURES} | {"ugb_sigma_mhz": 0.4}}
    with pytest.raises(judge.BenchError, match=r"corners.ss_1v62_85.supply_sigma_ua missing"):
        bench_ota.check_prediction(predicted, path, ["ss_1v62_85"], "tt", 30,
                               {"ss_1v62_85": bench_ota.AC_FIGURES})


def test_a_run_of_a_broken_netlist_fails_naming_the_run(tmp_path):
    decks = _decks(tmp_path)
    broken = tmp_path / "ota.spice"
    broken.write_text("* an OTA that ngspice can't read\n.subckt ota vdd vss inp inn out ibias\n"
                      "R1 out vss not_a_value\n.ends\n")
    items = judge.plan_runs(broken, decks, (TT,), TT, 0, tmp_path / "runs", op=False)
    failed = r"1 of 1 runs failed: .*ac_tt: dunrake\.spice\.SpiceError: .*ac_tt\.log:\d+: Error"
    with pytest.raises(judge.BenchError, match=failed):
        judge.run_benches(items, workers=1)


def test_a_run_whose_netlist_is_missing_fails(tmp_path):
    items = judge.plan_runs(tmp_path / "absent.spice", _decks(tmp_path), (TT,), TT, 2, tmp_path / "runs")
    with pytest.raises(judge.BenchError, match=r"absent\.spice: not built yet"):
        judge.run_benches(items, workers=1)


def test_the_bode_lines_go_into_the_one_control_block_of_the_run_alone(tmp_path):
    decks = _decks(tmp_path)
    [run] = judge.plan_runs(tmp_path / "ota.spice", decks, (TT,), TT, 0, tmp_path / "runs", op=False)
    text = judge.deck_text(run)
    assert text.count(".control") == 1 and text.index("wrdata bode.txt") < text.index(".endc")
    assert "wrdata" not in decks["ac"].read_text()
    sample = judge.plan_runs(tmp_path / "ota.spice", decks, (), TT, 3, tmp_path / "runs")[-1]
    text = judge.deck_text(sample)
    assert (sample.bench, sample.sample) == ("offset", 3)
    assert ".option seed = 3" in text and "section tt_mm" in text and "wrdata" not in text


# THE COMMAND

def _dunrake(args, cwd):
    env = dict(os.environ, PYTHONPATH=str(cwd))
    return subprocess.run([sys.executable, "-m", "dunrake", *args], cwd=cwd, env=env, capture_output=True, text=True)


def _project(folder: Path) -> Path:
    for name in ("dunrake", "cfg", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", folder / "tests" / "faults")
    (folder / "build").mkdir()
    os.symlink(LUT, folder / "build" / "lut")
    return folder


@pytest.mark.parametrize("block", ["ota", "dcv"])
@pytest.mark.parametrize("args, says", [
    (["--corners", "tt,ss_1v80_27"], "--corners tt,ss_1v80_27: signoff/ota.limits.toml, signoff/crossings.toml: corner = ss_1v80_27: not a corner of either"),
    (["--mc", "-1"], "--mc -1: 0, or 2 or more"),
    (["--mc", "1"], "--mc 1: 0, or 2 or more"),
])
def test_bad_input_exits_2(tmp_path, block, args, says):
    run = _dunrake(["bench", block, "--cfg", "cfg/wrist.toml", *args], _project(tmp_path))
    assert run.returncode == 2, run.stderr
    assert says in run.stderr
    assert not (tmp_path / "build" / "runs").exists()


def test_a_missing_and_a_garbled_prediction_exit_1(tmp_path):
    project = _project(tmp_path)
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml", "--mc", "0"], project)
    assert run.returncode == 1 and "build/wrist/ota/prediction.json: no prediction" in run.stderr
    figures = {name: 1.0 for name in bench_ota.AC_FIGURES}
    netlist.write(project / "build/wrist/ota/prediction.json", json.dumps({"corners": {"tt": figures}}))
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "2",
                    "--netlist", "extracted"], project)
    assert run.returncode == 1
    assert ("prediction.json: garbled prediction: corners.tt.ugb_sigma_mhz, corners.tt.supply_sigma_ua, "
            "corners.tt.offset_sigma_mv missing") in run.stderr
    assert not (project / "build/runs").exists()


def test_a_failed_run_exits_1_and_writes_no_table(tmp_path):
    project = _project(tmp_path)
    _decks(project / "build/wrist/benches")
    netlist.write(project / "build/wrist/ota/ota.spice",
                  ".subckt ota vdd vss inp inn out ibias\nR1 out vss not_a_value\n.ends\n")
    netlist.write(project / "build/wrist/ota/prediction.json",
                  json.dumps({"corners": {"tt": {name: 1.0 for name in bench_ota.AC_FIGURES}}}))
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "0"], project)
    assert run.returncode == 1
    assert "3 of 3 runs failed" in run.stderr and "ac_tt" in run.stderr and "startup_tt" in run.stderr
    assert not (project / "build/wrist/ota/bench.md").exists()


@pytest.fixture(scope="module")
def sized(tmp_path_factory, sized_wrist_ota):
    """A copy of the project with wrist's OTA sized (the session's one `dunrake size ota --cfg
    cfg/wrist.toml`, conftest's sized_wrist_ota, copied in), run from the copy."""
    project = _project(tmp_path_factory.mktemp("sized"))
    shutil.copytree(sized_wrist_ota, project / "build" / "wrist")
    return project


def _csv(path: Path) -> list[dict[str, str]]:
    with open(path) as f:
        return list(csv.DictReader(f))


def test_bench_with_samples_writes_its_tables_csv_and_plots(sized):
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "2"], sized)
    assert run.returncode == 0, run.stderr
    out = sized / "build/wrist/ota"
    text = (out / "bench.md").read_text()
    assert text.startswith("<!-- generated by `dunrake bench ota --cfg cfg/wrist.toml --corners tt --mc 2")
    assert "Not a sign-off" in text and "## offset_mv (mV)" in text and "| offset | tt, 2 samples" in text
    rows = _csv(out / "bench.csv")
    assert len(rows) == 9 + 2 * 5       # ac, op and startup at tt, then ac and offset of two samples
    assert [r["figure"] for r in rows if r["sample"] == "" and r["figure"].startswith("startup")] == [
        "startup_ramp_us", "startup_release_us"]
    assert "| startup_ramp | tt |" in text and "| startup_release | tt |" in text
    assert {(r["corner"], r["sample"]) for r in rows} == {("tt", ""), ("tt", "1"), ("tt", "2")}
    offsets = [float(r["value"]) for r in rows if r["figure"] == "offset_mv"]
    assert len(offsets) == 2 and offsets[0] != offsets[1]      # mismatch acts, and each seed differs
    for name in ("bode.png", "offset_hist.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 100_000
    deck = next((sized / "build/runs/wrist/bench_ota/ac_tt_sample_2").glob("*.sp")).read_text()
    assert ".option seed = 2" in deck and "section tt_mm" in deck


def test_extracted_without_a_layout_and_with_a_broken_one_exits_1(sized):
    args = ["bench", "ota", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "0", "--netlist", "extracted"]
    run = _dunrake(args, sized)
    assert run.returncode == 1 and "build/wrist/ota/ota.gds: no layout to extract" in run.stderr
    layout = sized / "build/wrist/ota/ota.gds"
    layout.write_text("not a GDS file\n")
    try:
        run = _dunrake(args, sized)
    finally:
        layout.unlink()
    assert run.returncode == 1 and "`signoff extract signoff/ota.toml -D cfg=wrist" in run.stderr
    assert not (sized / "build/wrist/extracted/ota.spice").exists()


def test_ugb_at_the_slow_corner_equals_signoff_sim(sized):
    """The same schematic and deck through dunrake's runs and through `signoff sim`: the UGB at
    ss_1v62_85 within 0.1 %."""
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml", "--corners", "ss_1v62_85", "--mc", "0"], sized)
    assert run.returncode == 0, run.stderr
    ours = [float(r["value"]) for r in _csv(sized / "build/wrist/ota/bench.csv")
            if (r["corner"], r["sample"], r["figure"]) == ("ss_1v62_85", "", "ugb_mhz")]
    assert shutil.which("signoff"), "signoff is not on PATH"
    sim = subprocess.run(["signoff", "sim", "signoff/ota.toml", "ac", "--corner", "ss_1v62_85", "--schematic",
                          "--samples", "0", "-D", "cfg=wrist", "--out", "build/signoff_sim"],
                         cwd=sized, capture_output=True, text=True)
    # exit 1 would be a row missed, which this comparison does not judge; the figure must be there
    assert sim.returncode in (0, 1), sim.stdout + sim.stderr
    theirs = [float(r["value"]) for r in _csv(sized / "build/signoff_sim/spec/values.csv")
              if (r["row"], r["where"]) == ("ugb", "ss_1v62_85")]
    assert len(ours) == 1 and len(theirs) == 1, (ours, theirs, sim.stdout)
    assert ours[0] == pytest.approx(theirs[0], rel=1e-3)


# THE DCV BENCH

DCV_LIMITS = {"dcv_gain_error": ("gain_error_pct", None, 0.5), "dcv_swing": ("swing_v", 1.0, None),
              "dcv_sample_rate": ("sample_rate_khz", 5.0, None), "dcv_nonlinearity": ("nonlinearity_pct", None, 0.2)}


def _dcv_figures(**given) -> dict[str, float]:
    """A run's figures, each well inside its row, with the given ones replaced."""
    figures = {"rest_v": 0.9, "gain_error_pct": 0.01, "nonlinearity_pct": 0.01, "swing_v": 1.05,
               "sample_rate_khz": 10.0, **{name: 0.01 for name in bench_dcv.DCV_LEVEL_ERRORS}}
    return {**figures, **given}


def test_the_dcv_rows_are_the_stated_ones():
    found = {row.name: (row.measure, row.min, row.max) for row in bench_dcv.dcv_rows(SPEC)}
    assert found == DCV_LIMITS
    assert SPEC.row("dcv_nonlinearity").stretch and not SPEC.row("dcv_gain_error").stretch


@pytest.mark.parametrize("name", DCV_LIMITS)
def test_each_dcv_row_just_inside_and_just_past_its_limit(name):
    figure, low, high = DCV_LIMITS[name]
    edge, sign = (low, -1) if low is not None else (high, +1)
    for value, met in ((edge - sign * EPS, True), (edge, True), (edge + sign * EPS, False)):
        outcome = judge.Outcome({"tt": _dcv_figures(**{figure: value})}, {}, {}, "tt")
        judged, left = bench_dcv.judge_dcv_rows(SPEC, outcome)
        assert left == []
        verdicts = {(j.row.name, j.where): j.met for j in judged}
        assert verdicts == {(row, "tt"): row != name or met for row in DCV_LIMITS}, value
        line = next(line for line in judge.figure_tables(judged).splitlines() if line.startswith(f"| {name} | tt |"))
        assert line.split("|")[-2].strip().split(",")[0] == ("met" if met else "missed"), line


def test_the_dcv_rows_over_samples_name_the_worst_sample():
    samples = {name: (value,) * 3 for name, value in _dcv_figures().items()}
    samples["gain_error_pct"] = (0.1, 0.5 + EPS, 0.2)
    outcome = judge.Outcome({"tt": _dcv_figures()}, samples, {}, "tt")
    judged, _ = bench_dcv.judge_dcv_rows(SPEC, outcome)
    [over] = [j for j in judged if j.row.name == "dcv_gain_error" and "samples" in j.where]
    assert not over.met and over.worst == (0.5 + EPS, "sample 2")
    assert over.where == "tt, 3 samples (mismatch; the row asks nominal runs)"


def test_a_dcv_run_missing_a_figure_fails_naming_it(tmp_path):
    ota = netlist.write(tmp_path / "ota.spice", ".subckt ota vdd vss inp inn out ibias\nR1 out vss 1k\n.ends\n")
    printed = [name for name in figures.names("dcv") if name != "error_pct_p4"]
    deck = netlist.write(tmp_path / "ota_dcv.sp", "\n".join(
        ["* a DCV deck that leaves out one figure", "Vdd vdd 0 {vdd}", "Xdut vdd 0 vdd vdd out vdd ota",
         ".control", "set num_threads=1", "op"] + [f"let {name} = 1" for name in printed]
        + ["print " + " ".join(printed), ".endc", ".end"]) + "\n")
    items = judge.plan_runs(ota, {"dcv": deck}, (TT,), TT, 0, tmp_path / "runs", nominal=("dcv",), sampled=("dcv",))
    assert [(item.bench, item.folder.name, item.bode) for item in items] == [("dcv", "dcv_tt", False)]
    with pytest.raises(judge.BenchError, match=r"1 of 1 runs failed: .*dcv_tt: .*no value error_pct_p4 in the log"):
        judge.run_benches(items, workers=1)


def test_a_failed_dcv_run_exits_1_and_writes_no_table(tmp_path):
    project = _project(tmp_path)
    args = ["bench", "dcv", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "0"]
    run = _dunrake(args, project)
    assert run.returncode == 1 and "build/wrist/benches/ota_dcv.sp: not built yet" in run.stderr
    chip = load_chip(project / "cfg/wrist.toml")
    netlist.write(project / "build/wrist/benches/ota_dcv.sp", bench_dcv.render_ota_dcv("generated by test_bench", chip, 1.0))
    netlist.write(project / "build/wrist/ota/ota.spice",
                  ".subckt ota vdd vss inp inn out ibias\nR1 out vss not_a_value\n.ends\n")
    run = _dunrake(args, project)
    assert run.returncode == 1, run.stderr
    assert "1 of 1 runs failed" in run.stderr and "dcv_tt" in run.stderr
    assert not any((project / "build/wrist/ota" / name).exists() for name in bench_dcv.OUTPUTS)


def test_the_gain_error_plot_is_a_small_png():
    errors = {corner: tuple(0.001 * k * (1 + n) for k in bench_dcv.DCV_JUDGED)
              for n, corner in enumerate(("tt", "ss_1v62_85", "ff_1v98_m40"))}
    for limit in (0.5, 0.005):      # off the scale, and drawn
        data = bench_dcv.gain_error_png(errors, 0.13125, limit, "DCV gain error against output")
        assert data.startswith(b"\x89PNG") and len(data) < 100_000
    with pytest.raises(judge.BenchError, match="tt: 7 level errors, 8 expected"):
        bench_dcv.gain_error_png({"tt": (0.0,) * 7}, 0.13125, 0.5, "short")


def test_bench_dcv_at_tt_on_the_schematic(sized):
    run = _dunrake(["bench", "dcv", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "0"], sized)
    assert run.returncode == 0, run.stderr
    out = sized / "build/wrist/ota"
    text = (out / "bench_dcv.md").read_text()
    assert text.startswith("<!-- generated by `dunrake bench dcv --cfg cfg/wrist.toml --corners tt --mc 0")
    assert "Not a sign-off" in text and "| dcv_gain_error | tt |" in text
    rows = {r["figure"]: float(r["value"]) for r in _csv(out / "bench_dcv.csv") if (r["corner"], r["sample"]) == ("tt", "")}
    assert set(rows) == set(figures.names("dcv"))
    assert rows["gain_error_pct"] < 0.5 and rows["swing_v"] >= 1.0
    assert rows["gain_error_pct"] == pytest.approx(max(abs(rows[name]) for name in bench_dcv.DCV_LEVEL_ERRORS))
    data = (out / "dcv_gain_error.png").read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < 100_000


def test_a_crossing_corner_is_judged_by_the_rows_that_hold_at_every_corner():
    """A row of all three specification corners applies at a crossing corner; a row the
    specification holds at fewer corners does not."""
    from dataclasses import replace

    from dunrake.bench.judge import Outcome, judge_at_corners
    from dunrake.spec import load_spec
    every = ("tt", "ss_1v62_85", "ff_1v98_m40")
    outcome = Outcome(nominal={"tt": {"ugb_mhz": 25.0}, "ff_1v62_85": {"ugb_mhz": 19.0}}, samples={},
                      bode={}, typical="tt")
    everywhere = load_spec(ROOT / "signoff" / "ota.limits.toml").row("ugb")
    found, left = judge_at_corners(everywhere, outcome, every)
    assert [j.where for j in found] == ["tt", "ff_1v62_85"] and not left
    assert [j.met for j in found] == [True, False]
    only_tt = replace(everywhere, corners=("tt",))
    found, _ = judge_at_corners(only_tt, outcome, every)
    assert [j.where for j in found] == ["tt"]


def test_the_prediction_is_held_at_the_specification_corners_alone():
    """The sizing predicts the specification's corners; a crossing corner asked beside them needs no
    prediction, while a specification corner missing from it is a garbled prediction."""
    from dunrake.bench.ota import check_prediction
    predicted = {"tt": {name: 1.0 for name in ("dc_gain_db", "ugb_mhz", "phase_margin_deg", "supply_current_ua")}}
    check_prediction(predicted, Path("prediction.json"), ["tt"], "tt", 0)
    with pytest.raises(judge.BenchError, match="corners.ss_1v62_85.dc_gain_db"):
        check_prediction(predicted, Path("prediction.json"), ["tt", "ss_1v62_85"], "tt", 0)
