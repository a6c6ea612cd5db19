"""`dunrake bench ota --characterise` (dunrake.bench.characterise): each figure's measurement just
inside and just past the edges it uses, the checks a figure must pass, the runs and inputs that must
fail, one real run of the decks on the schematic at tt, and the falling slew rate against a hand
calculation.

The step deck's .control lines are run by ngspice on drawn outputs (a PWL source on out), so the
slew rate's 20 % and 80 % points and the 1 mV settling band are tested as the deck takes them.
tests/cases/ota_wrist_schematic.spice is the netlist `dunrake size ota --cfg cfg/wrist.toml` wrote
(designs/wrist/ota.spice, now designs/wrist/ota/ota.spice, of commit 864132f, its first line naming the run); the simulated tests read
it with the kit's tt models (a missing ngspice or kit fails them). tests/cases/characterise_wrist_extracted.csv
is the characterise.csv of `dunrake bench ota --cfg cfg/wrist.toml --characterise --netlist extracted
--corners tt,ss_1v62_85` on the working tree over commit 864132f, as the command wrote it."""
from __future__ import annotations

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dunrake.bench import characterise as bc
from dunrake import spice
from dunrake.bench.judge import BenchError
from dunrake.spec import load_spec, typical_corner
from dunrake.views.datasheet import Datasheet, DatasheetError, RunNote, datasheet_text
from dunrake.views.ota_model import output_range

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "ota_wrist_schematic.spice"
EXTRACTED_CSV = CASES / "characterise_wrist_extracted.csv"
LOW, HIGH = 0.65, 1.15          # the follower's levels at tt: vdd/2 -+ 0.25 V


@pytest.fixture(scope="module")
def tt():
    return typical_corner(load_spec(ROOT / "signoff" / "ota.limits.toml"))


# THE STEP DECK'S MEASUREMENTS on drawn outputs

def _drawn(tmp_path: Path, name: str, points) -> dict[str, float]:
    """The step deck's .control lines run on out drawn as PWL points (us, V); every value the log
    prints (the figures unchecked, so that a drawn case past a check still reads)."""
    pwl = " ".join(f"{t:.6g}u {v:.9g}" for t, v in points)
    text = "* drawn follower output\nVout out 0 PWL(" + pwl + ")\n" + spice.control(bc.step_control()) + ".end\n"
    return spice.run(spice.Job(name, text, tmp_path / name, 5.0, bc.printed("step"))).values


def _steps(rise_us: float, fall_us: float, after_rise=(), after_fall=()) -> list[tuple[float, float]]:
    """LOW until 1 us, a ramp of rise_us to HIGH, HIGH until 3 us, a ramp of fall_us to LOW, LOW until
    5 us; after_rise and after_fall are (us, V above the level) points drawn on the flat parts."""
    points = [(0, LOW), (1, LOW), (1 + rise_us, HIGH)]
    points += [(t, HIGH + dv) for t, dv in after_rise]
    points += [(3, HIGH), (3 + fall_us, LOW)]
    points += [(t, LOW + dv) for t, dv in after_fall]
    return points + [(5, LOW)]


def _bump(at_us: float, height_v: float) -> tuple[tuple[float, float], ...]:
    """A triangle of height_v peaking at at_us, 50 ns each side."""
    return ((at_us - 0.05, 0.0), (at_us, height_v), (at_us + 0.05, 0.0))


@pytest.mark.parametrize("rise_us, fall_us", [(0.1, 0.05), (0.05, 0.1)])
def test_slew_rates_are_each_edges_own_in_either_order(tmp_path, rise_us, fall_us):
    """Straight ramps of 0.5 V: 0.5 V / 100 ns = 5 V/us, 0.5 V / 50 ns = 10 V/us."""
    found = _drawn(tmp_path, "ramps", _steps(rise_us, fall_us))
    assert found["slew_rise_v_per_us"] == pytest.approx(0.5 / rise_us, rel=1e-4)
    assert found["slew_fall_v_per_us"] == pytest.approx(0.5 / fall_us, rel=1e-4)
    assert found["step_rise_v"] == pytest.approx(0.5) and found["step_fall_v"] == pytest.approx(0.5)


def _kinked(knee: float, fast_first: bool) -> list[tuple[float, float]]:
    """A rising edge of 20 V/us up to knee of the step and 5 V/us above it (fast_first), or 5 then 20."""
    first, second = (20.0, 5.0) if fast_first else (5.0, 20.0)
    t_knee = 1 + knee * 0.5 / first
    t_top = t_knee + (1 - knee) * 0.5 / second
    return [(0, LOW), (1, LOW), (t_knee, LOW + knee * 0.5), (t_top, HIGH), (3, HIGH), (3.1, LOW), (5, LOW)]


@pytest.mark.parametrize("knee, fast_first, inside", [
    (0.19, True, True), (0.21, True, False),       # the 20 % point
    (0.81, False, True), (0.79, False, False),     # the 80 % point
])
def test_slew_rate_is_taken_between_20_and_80_percent(tmp_path, knee, fast_first, inside):
    """A knee just outside 20 % to 80 % leaves the slow slope of 5 V/us whole; just inside, the fast
    part adds: 0.3 V over 0.5 ns at 20 V/us and 59 ns at 5 V/us, 5.063 V/us."""
    found = _drawn(tmp_path, "kinked", _kinked(knee, fast_first))
    if inside:
        assert found["slew_rise_v_per_us"] == pytest.approx(5.0, rel=1e-4)
    else:
        assert found["slew_rise_v_per_us"] == pytest.approx(0.3 / (0.01 * 0.5 / 20 + 0.59 * 0.5 / 5), rel=1e-4)


@pytest.mark.parametrize("height_mv, settle_ns", [
    (1.05, 500 + 50 * 0.05 / 1.05),     # the bump leaves the band at 1.5 us and comes back on its way down
    (0.95, 100 * 0.499 / 0.5),          # inside the band: the ramp's own arrival within 1 mV of 1.15 V
])
def test_rising_settling_just_past_and_just_inside_the_1_mv_band(tmp_path, height_mv, settle_ns):
    found = _drawn(tmp_path, "band", _steps(0.1, 0.05, after_rise=_bump(1.5, height_mv * 1e-3)))
    assert found["settle_rise_ns"] == pytest.approx(settle_ns, abs=0.01)


@pytest.mark.parametrize("height_mv, settle_ns", [(-1.05, 500 + 50 * 0.05 / 1.05), (-0.95, 50 * 0.499 / 0.5)])
def test_falling_settling_just_past_and_just_inside_the_1_mv_band(tmp_path, height_mv, settle_ns):
    found = _drawn(tmp_path, "band", _steps(0.1, 0.05, after_fall=_bump(3.5, height_mv * 1e-3)))
    assert found["settle_fall_ns"] == pytest.approx(settle_ns, abs=0.01)


@pytest.mark.parametrize("over_us, under_us", [(1.4, 1.7), (1.7, 1.4)])
def test_settling_is_the_last_excursion_above_or_below_in_either_order(tmp_path, over_us, under_us):
    """An overshoot of +1.5 mV and an undershoot of -1.5 mV: the later one sets the time, back
    inside the band a third of the way down its last 50 ns, whichever side it is on."""
    wave = _steps(0.1, 0.05, after_rise=sorted(_bump(over_us, 1.5e-3) + _bump(under_us, -1.5e-3)))
    found = _drawn(tmp_path, "both", wave)
    assert found["settle_rise_ns"] == pytest.approx(700 + 50 / 3, abs=0.01)


def test_an_output_still_moving_at_the_end_of_its_phase_fails(tmp_path):
    """0.15 mV of drift over the last 0.5 us before the fall: past the 0.1 mV the check allows."""
    wave = [(0, LOW), (1, LOW), (1.1, HIGH), (2.5, HIGH), (3, HIGH + 0.15e-3), (3.05, LOW), (5, LOW)]
    name = "moving"
    text = "* drawn\nVout out 0 PWL(" + " ".join(f"{t:g}u {v:.9g}" for t, v in wave) + ")\n" + \
           spice.control(bc.step_control()) + ".end\n"
    result = spice.run(spice.Job(name, text, tmp_path / name, 5.0, bc.printed("step")))
    with pytest.raises(bc.CharacteriseError, match=r"moving\.sp: drift_rise_mv = 0\.15 mV: out still moving"):
        bc.log_values("step", result.log.read_text(), result.deck, result.log)


# THE CHECKS A FIGURE MUST PASS

def _step_values(**given) -> dict[str, float]:
    values = {"slew_rise_v_per_us": 2.6, "slew_fall_v_per_us": 9.1, "settle_rise_ns": 182.0, "settle_fall_ns": 88.0,
              "step_rise_v": 0.4997, "step_fall_v": 0.4997, "drift_rise_mv": 0.0, "drift_fall_mv": 0.0}
    return {**values, **given}


@pytest.mark.parametrize("name", ["drift_rise_mv", "drift_fall_mv"])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_inside_and_just_past_a_tenth_of_the_band(name, sign):
    bc.check_values("step", _step_values(**{name: sign * 0.099}), "deck.sp")
    with pytest.raises(bc.CharacteriseError, match=rf"deck\.sp: {name} = {'-' if sign < 0 else ''}0\.101 mV"):
        bc.check_values("step", _step_values(**{name: sign * 0.101}), "deck.sp")


@pytest.mark.parametrize("name", ["step_rise_v", "step_fall_v"])
@pytest.mark.parametrize("sign", [1, -1])
def test_output_step_just_inside_and_just_past_2_percent_of_the_input_step(name, sign):
    bc.check_values("step", _step_values(**{name: 0.5 * (1 + sign * 0.019)}), "deck.sp")
    with pytest.raises(bc.CharacteriseError, match=rf"{name} = .* V: not within 2 % of the input's 0.5 V"):
        bc.check_values("step", _step_values(**{name: 0.5 * (1 + sign * 0.021)}), "deck.sp")


@pytest.mark.parametrize("bench, name", [("step", "slew_rise_v_per_us"), ("step", "settle_fall_ns"),
                                         ("noise", "noise_total_uv")])
def test_a_zero_or_negative_figure_fails(bench, name):
    values = _step_values() if bench == "step" else {"noise_1khz_nv": 465.0, "noise_100khz_nv": 70.5,
                                                     "noise_total_uv": 124.0}
    for bad in (0.0, -1.0):
        with pytest.raises(bc.CharacteriseError, match=rf"deck\.sp: {name} = -?[01]: not positive"):
            bc.check_values(bench, {**values, name: bad}, "deck.sp")


def test_a_range_whose_ends_cross_fails():
    values = {"v_out_low_v": 1.2, "v_out_high_v": 0.3, "range_peak_gain": 2000.0}
    with pytest.raises(bc.CharacteriseError, match="v_out_high_v = 0.3: not above v_out_low_v = 1.2"):
        bc.check_values("range", values, "range_tt")


# THE OUTPUT RANGE at 6 dB, by the behavioural model's method

def _curve(gains, width=1e-3, points=1001):
    """out against vid: gains[k] over the k-th span of width, out from 0."""
    vid = np.linspace(0, width * len(gains), (points - 1) * len(gains) + 1)
    gain = np.select([vid < width * (k + 1) for k in range(len(gains) - 1)], list(gains[:-1]), gains[-1])
    return vid, np.concatenate(([0.0], np.cumsum(gain[1:] * np.diff(vid))))


@pytest.mark.parametrize("edge, inside", [(510.0, True), (490.0, False)])
def test_range_ends_just_past_and_just_inside_half_the_peak_gain(edge, inside):
    """Spans of gain 100, edge, 1000, edge, 100 (1 mV of vid each): an edge of 510, over half the
    peak, lies inside the range (low at out = 0.1 V, high at 0.1 + 2 x 0.51 + 1.0 = 2.12 V); one of
    490 lies outside (low at 0.1 + 0.49 = 0.59 V, high at 1.59 V), each to within a grid step."""
    vid, vout = _curve((100.0, edge, 1000.0, edge, 100.0))
    low, high, peak = output_range(vid, vout, bc.RANGE_FALL)
    assert peak == pytest.approx(1000.0)
    if inside:
        assert low == pytest.approx(0.1, abs=1e-3) and high == pytest.approx(0.1 + 2 * 0.51 + 1.0, abs=1e-3)
    else:
        assert low == pytest.approx(0.59, abs=1e-3) and high == pytest.approx(1.59, abs=1e-3)


@pytest.mark.parametrize("gains", [(100.0, 600.0, 1000.0, 100.0), (100.0, 1000.0, 600.0, 100.0)])
def test_range_takes_half_the_greater_peak_in_either_order(gains):
    """Plateaus of 600 and 1000: half the greater is 500, so both lie inside, whichever comes first."""
    vid, vout = _curve(gains)
    low, high, peak = output_range(vid, vout, bc.RANGE_FALL)
    assert peak == pytest.approx(1000.0)
    assert low == pytest.approx(0.1, abs=1e-3) and high == pytest.approx(1.7, abs=1e-3)


# LOGS: a missing or garbled value fails, never a zero

NOISE_LOG = "noise_1khz_nv = 4.653250e+02\nnoise_100khz_nv = 7.050081e+01\nnoise_total_uv = 1.241367e+02\n"


def test_a_log_is_read_into_its_figures():
    found = bc.log_values("noise", NOISE_LOG, "noise_tt.sp", "noise_tt.log")
    assert found == {"noise_1khz_nv": 465.325, "noise_100khz_nv": 70.50081, "noise_total_uv": 124.1367}


def test_a_missing_value_fails_naming_deck_and_value():
    text = NOISE_LOG.replace("noise_total_uv = 1.241367e+02\n", "")
    with pytest.raises(spice.SpiceError, match=r"noise_tt\.sp: no value noise_total_uv in the log"):
        bc.log_values("noise", text, "noise_tt.sp", "noise_tt.log")


def test_a_garbled_value_fails_naming_deck_line_and_value():
    text = NOISE_LOG.replace("1.241367e+02", "1.24.1e+02")
    with pytest.raises(spice.SpiceError, match=r"noise_tt\.sp: noise_total_uv = '1\.24\.1e\+02' is not a number; "
                                               r"noise_tt\.log:3"):
        bc.log_values("noise", text, "noise_tt.sp", "noise_tt.log")


# RUNS AND INPUTS THAT FAIL

def _char_run(tmp_path, tt, deck: Path, netlist: Path, bench="noise") -> bc.CharRun:
    return bc.CharRun(bench, tt, deck, netlist, tmp_path / "runs" / f"{bench}_tt")


def test_a_missing_deck_or_netlist_fails_naming_it(tmp_path, tt):
    deck = tmp_path / "ota_char_noise.sp"
    deck.write_text(bc.render_decks("generated by test_bench_characterise", 1e-12)["noise"])
    with pytest.raises(BenchError, match=r"absent_deck\.sp: no such deck \(noise, corner tt\)"):
        bc.run_all([_char_run(tmp_path, tt, tmp_path / "absent_deck.sp", SCHEMATIC)], workers=1)
    with pytest.raises(BenchError, match=r"absent\.spice: no OTA netlist"):
        bc.run_all([_char_run(tmp_path, tt, deck, tmp_path / "absent.spice")], workers=1)
    assert not (tmp_path / "runs").exists()


def test_a_failed_ngspice_run_fails_naming_the_run_and_the_log_line(tmp_path, tt):
    deck = tmp_path / "ota_char_noise.sp"
    deck.write_text(bc.render_decks("generated by test_bench_characterise", 1e-12)["noise"])
    broken = tmp_path / "ota.spice"
    broken.write_text(".subckt ota vdd vss inp inn out ibias\nR1 out vss not_a_value\n.ends\n")
    with pytest.raises(BenchError, match=r"1 of 1 runs failed: .*noise_tt: dunrake\.spice\.SpiceError: "
                                         r".*noise_tt\.log:\d+: .*[Ee]rror"):
        bc.run_all([_char_run(tmp_path, tt, deck, broken)], workers=1)


# THE COMMAND

def _dunrake(args, cwd):
    env = dict(os.environ, PYTHONPATH=str(cwd))
    return subprocess.run([sys.executable, "-m", "dunrake", *args], cwd=cwd, env=env, capture_output=True, text=True)


def _project(folder: Path, netlist: Path | None = SCHEMATIC) -> Path:
    """A copy of the project's package, chips and limits, with netlist as wrist's sized schematic."""
    for name in ("dunrake", "cfg", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "build" / "wrist" / "ota").mkdir(parents=True)
    if netlist is not None:
        shutil.copy(netlist, folder / "build" / "wrist" / "ota" / "ota.spice")
    return folder


def _error_lines(run) -> list[str]:
    return [line for line in run.stderr.splitlines() if line.startswith("dunrake")]


CHARACTERISE = ["bench", "ota", "--cfg", "cfg/wrist.toml", "--characterise", "--corners", "tt"]


@pytest.mark.parametrize("args, says", [
    (["bench", "pump", "--characterise"], "dunrake bench pump: --characterise is the OTA's alone"),
    (["bench", "dcv", "--characterise"], "dunrake bench dcv: --characterise is the OTA's alone"),
    (CHARACTERISE + ["--mc", "2"], "--mc 2: the characterisation runs no mismatch samples"),
    (["bench", "ota", "--characterise", "--corners", "tt,ss_1v80_27"],
     "--corners tt,ss_1v80_27: signoff/ota.limits.toml, signoff/crossings.toml: corner = ss_1v80_27"),
])
def test_bad_input_exits_2_with_one_line(tmp_path, args, says):
    run = _dunrake(args, _project(tmp_path))
    assert run.returncode == 2, run.stderr
    assert len(_error_lines(run)) == 1 and says in _error_lines(run)[0], run.stderr
    assert not (tmp_path / "build" / "runs").exists()


def test_a_missing_netlist_exits_1_naming_it(tmp_path):
    run = _dunrake(CHARACTERISE, _project(tmp_path, netlist=None))
    assert run.returncode == 1
    assert _error_lines(run) == ["dunrake bench ota --characterise: build/wrist/ota/ota.spice: no OTA netlist; "
                                 "run `dunrake size ota` first"]


@pytest.mark.parametrize("template, says", [
    ("templates/benches/ota_char_step.sp.j2", "dunrake/templates/benches/ota_char_step.sp.j2: no such deck template"),
    ("templates/views/ota_range.sp", "ota_range.sp: no such deck (range, corner tt)"),
])
def test_a_missing_deck_exits_1_naming_it(tmp_path, template, says):
    project = _project(tmp_path)
    (project / "dunrake" / template).unlink()
    run = _dunrake(CHARACTERISE, project)
    assert run.returncode == 1
    assert len(_error_lines(run)) == 1 and says in _error_lines(run)[0], run.stderr
    assert not (project / "build/wrist/ota/characterise.md").exists()


def test_a_failed_run_exits_1_and_writes_no_table(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt ota vdd vss inp inn out ibias\nR1 out vss not_a_value\n.ends\n")
    project = _project(tmp_path / "project", broken)
    out = project / "build/wrist/ota"
    (out / "characterise.md").write_text("an earlier run's table\n")
    run = _dunrake(CHARACTERISE, project)
    assert run.returncode == 1
    [line] = _error_lines(run)
    assert "4 of 4 runs failed" in line and "noise_tt" in line and "noise_tt.log:" in line
    assert not (out / "characterise.md").exists() and not (out / "characterise.csv").exists()


def _csv(path: Path) -> dict[str, float]:
    with open(path) as f:
        return {row["figure"]: float(row["value"]) for row in csv.DictReader(f) if row["corner"] == "tt"}


def test_characterise_on_the_schematic_at_tt(tmp_path):
    """The four decks on wrist's schematic at tt: every figure in the csv and the table; the values
    this netlist gave when the decks were written (tt, ngspice 45), to 1 %."""
    project = _project(tmp_path)
    run = _dunrake(CHARACTERISE + ["--netlist", "schematic"], project)
    assert run.returncode == 0, run.stderr
    out = project / "build/wrist/ota"
    text = (out / "characterise.md").read_text()
    assert text.startswith("<!-- generated by `dunrake bench ota --characterise --cfg cfg/wrist.toml --corners tt "
                           "--netlist schematic` from build/wrist/ota/ota.spice sha256:")
    assert "| slew_rise_v_per_us | V/us | 2.609 |" in text
    assert "- the corners not asked: ss_1v62_85, ff_1v98_m40" in text
    found = _csv(out / "characterise.csv")
    assert [f.name for f in bc.FIGURES] == [name for name in found if name in {f.name for f in bc.FIGURES}]
    expected = {"noise_1khz_nv": 465.3, "noise_100khz_nv": 70.50, "noise_total_uv": 124.1,
                "slew_rise_v_per_us": 2.609, "slew_fall_v_per_us": 9.144, "settle_rise_ns": 182.3,
                "settle_fall_ns": 88.17, "v_out_low_v": 0.2465, "v_out_high_v": 1.294, "cmrr_dc_db": 106.2,
                "psrr_vdd_dc_db": 87.07, "psrr_vss_dc_db": 67.07}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    for deck in ("noise", "step", "rejection"):
        deck_text = (project / f"build/wrist/benches/ota_char_{deck}.sp").read_text()
        assert "Xdut vdd vss inp inn out ibias ota" in deck_text and deck_text.count("set num_threads=1") == 1
    assert sorted(p.name for p in (project / "build/runs/wrist/characterise").iterdir()) == [
        "noise_tt", "range_tt", "rejection_tt", "step_tt"]


# THE HAND CALCULATION: the falling slew rate

def test_falling_slew_rate_against_the_folding_current_over_the_load(tmp_path, tt):
    """On a falling step the input on inn (at out) takes the tail, the other input is off, the
    right cascode cuts off and the mirror sinks the left folding source's whole current, so
    slew = I_fold / (C_L + C_out). I_fold is M3's drain current and C_out M2's gate (out is tied to
    inn; the schematic's drains carry no junction area), printed by an operating point at the
    step's low level in the same run: 10.13 uA / (1 pF + 28.8 fF) = 9.85 V/us. The run gave 9.14,
    7 % under: M1 comes on as the tail follows out down (0.6 uA of the folding current on average
    over 20 % to 80 %). 15 % catches a factor of 2 either way, and the rising edge's 2.6 V/us in its
    place."""
    deck = tmp_path / "ota_char_step.sp"
    deck.write_text(bc.render_decks("generated by test_bench_characterise", 1e-12)["step"])
    added = ("op", "let i_fold_ua = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]*1e6",
             "let c_out_ff = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgg]*1e15", "print i_fold_ua c_out_ff")
    run = bc.CharRun("step", tt, deck, SCHEMATIC, tmp_path / "step_tt", added, ("i_fold_ua", "c_out_ff"))
    [found] = bc.run_all([run], workers=1)
    assert 5 < found["i_fold_ua"] < 20 and 0 < found["c_out_ff"] < 200      # the print read the devices
    hand = found["i_fold_ua"] * 1e-6 / (1e-12 + found["c_out_ff"] * 1e-15) / 1e6
    assert found["slew_fall_v_per_us"] == pytest.approx(hand, rel=0.15)


# THE DATASHEET'S SECTION

def test_the_datasheet_section_names_its_run_and_tables_both_corners(tmp_path):
    from dunrake.views.ota_sheet import characterisation_section as _characterisation_section
    note = RunNote("dunrake bench ota --characterise --cfg cfg/wrist.toml --corners tt,ss_1v62_85 --netlist extracted",
                   "864132f")
    text = _characterisation_section(EXTRACTED_CSV, note, 1e-12)
    assert text.startswith("From `dunrake bench ota --characterise --cfg cfg/wrist.toml --corners tt,ss_1v62_85 "
                           "--netlist extracted` on commit 864132f")
    assert "| figure | unit | tt | ss_1v62_85 | what |" in text and "| cmrr_dc_db | dB |" in text


@pytest.mark.parametrize("edit, says", [
    (lambda rows: rows[:1] + rows[2:], "corner tt: noise_1khz_nv missing"),
    (lambda rows: rows[:1] + ["tt,noise_1khz_nv,loud"] + rows[2:],
     "line 2: noise_1khz_nv = 'loud' at tt is not a number"),
    (lambda rows: rows[:1] + ["tt,noise_1khz_nv,nan"] + rows[2:], "line 2: noise_1khz_nv = 'nan' at tt is not finite"),
    (lambda rows: rows + [rows[1]], "noise_1khz_nv at tt twice"),
    (lambda rows: ["corner,sample,figure,value"] + rows[1:], "is not corner,figure,value"),
])
def test_a_garbled_characterisation_csv_fails_the_datasheet_naming_file_and_line(tmp_path, edit, says):
    from dunrake.views.ota_sheet import characterisation_section as _characterisation_section
    rows = EXTRACTED_CSV.read_text().splitlines()
    garbled = tmp_path / "characterise.csv"
    garbled.write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(DatasheetError, match=re.escape(str(garbled)) + ": .*" + re.escape(says)):
        _characterisation_section(garbled, RunNote("x", "864132f"), 1e-12)
    with pytest.raises(DatasheetError, match="absent.csv: no characterisation figures"):
        _characterisation_section(tmp_path / "absent.csv", RunNote("x", "864132f"), 1e-12)


def test_the_datasheet_text_holds_the_section_only_when_given():
    from dunrake.views.datasheet import SignoffReport
    report = SignoffReport(Path("."), "ota-wrist", "1.6c", "PASS", "| Row | Limit | Worst |\n", ())
    sheet = Datasheet(block="ota", chip="wrist", title="OTA", made_by=RunNote("a", "c"), signoff_run=RunNote("b", "c"),
                      report=report, pins=(), conditions="", corners=("tt",), nominal_rows=(), comparison="",
                      comparison_runs=(), extracted_from="", model="", plots=(), not_run=())
    assert "## Characterisation" not in datasheet_text(sheet)
    from dataclasses import replace
    text = datasheet_text(replace(sheet, characterisation="From the run.\n"))
    assert "## Characterisation (figures the specification does not hold)\n\nFrom the run.\n" in text
