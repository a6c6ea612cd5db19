"""OTA sizing from the gm/ID tables: one predicted figure against a hand calculation, the margins'
edges, the targets it cannot reach, the prediction against a simulation of the sized schematic, and
the commands' files. The tables are build/lut's, made by `make lut` before pytest; a missing table
fails these tests."""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from dunrake.config import load_chip
from dunrake import spice
from dunrake.size import ota as sizing
from dunrake.spec import load_spec
from dunrake.theory import dcv as theory

ROOT = Path(__file__).resolve().parent.parent
LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="module")
def corners():
    return sizing.corner_tables(load_spec(ROOT / "signoff" / "ota.limits.toml"), LUT)


def wrist_targets() -> sizing.OtaTargets:
    chip = load_chip(ROOT / "cfg" / "wrist.toml")
    o = chip.ota
    return sizing.OtaTargets(o.vdd, o.c_load, o.ugb_min, o.dc_gain_min_db, o.phase_margin_min_deg,
                             o.supply_current_max, theory.a0_needed(chip.dcv))


@pytest.fixture(scope="module")
def sized(corners):
    return sizing.size_ota(wrist_targets(), corners)


def test_ugb_prediction_against_hand_calculation(sized):
    """UGB = gm / (2 pi C): the sizing's UGB at ss against the input pair's gm over the load."""
    _, pred = sized
    ss = [p for p in pred.corners if p.corner == "ss_1v62_85"][0]
    # the pair's gm less what the folding node's own conductance takes (fold_share, about 0.95);
    # 1 pF load, 14.7 fF wiring estimate, about 15 fF of cascode drains: 1.03 pF
    assert 0.9 < ss.fold_share < 1.0
    gm = ss.gm_input_us * 1e-6 * ss.fold_share
    hand_mhz = gm / (2 * math.pi * 1.03e-12) / 1e6
    # the folding and mirror poles take a few percent off at the crossing; a factor 2 is far outside
    assert ss.ugb_mhz == pytest.approx(hand_mhz, rel=0.06)
    assert ss.ugb_mhz <= hand_mhz


def test_every_target_met_with_margin_at_every_corner(sized):
    _, pred = sized
    for p in pred.corners:
        assert p.ugb_mhz >= 20 * 1.05
        assert p.phase_margin_deg >= 63
        assert p.dc_gain_db >= 63
        assert p.supply_current_ua <= 25
        assert all(margin >= sizing.SAT_MARGIN for _, margin in p.sat_margin), p.sat_margin


def test_sizes_are_whole_fingers_of_tabulated_widths(sized):
    """W = nf x a tabulated finger width, never rescaled."""
    design, _ = sized
    for d in design.devices:
        assert d.w in (1.0, 2.0, 5.0), d
        assert isinstance(d.m, int) and d.m >= 1


def test_power_optimal_the_level_below_misses(sized, corners):
    """The chosen folding current is the least that works: at the level of folding current just
    below it, the same input pair and cascodes miss a target with every cascode current."""
    _, pred = sized
    c = pred.choice
    unit = sizing.I_REF / sizing.M_REF_N
    slow = min(corners, key=lambda ct: ct.vdd)
    fingers = {m: sizing.fold_finger_current(slow, m) for m in sizing.M_SINK_P_CHOICES}
    levels = sorted((m_fold * fingers[m_sink], m_sink, m_fold)
                    for m_sink in sizing.M_SINK_P_CHOICES for m_fold in sizing.M_FOLD_CHOICES)
    chosen = levels.index((c.m_fold * fingers[c.m_sink_p], c.m_sink_p, c.m_fold))
    i_fold, m_sink, m_fold = levels[chosen - 1]
    for i_cascode in sizing.CASCODE_CURRENTS:
        m_tail = 2 * round((i_fold - i_cascode) / unit)
        fewer = replace(c, m_fold=m_fold, m_sink_p=m_sink, m_tail=m_tail)
        _, misses = sizing.evaluate(fewer, tuple(sorted(corners, key=lambda ct: ct.vdd)), wrist_targets(),
                                    sizing.WIRE_ESTIMATE)
        assert misses, fewer


def test_vt_sigma_against_the_kits_formula():
    """sigma(VT) of one nfet finger of the tail's unit as the kit's models_fet.spice writes it (the
    nfet's geometry factor, the pfet's none), against numbers worked out here."""
    w, l = sizing.UNIT_N
    hand = 3.356e-3 / (w * l) ** 0.5 * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert sizing.vt_sigma(sizing.NFET, w, l, 1) == pytest.approx(hand, rel=1e-12)
    assert sizing.vt_sigma(sizing.PFET, 2.0, 4.0, 4) == pytest.approx(5.856e-3 / 32 ** 0.5, rel=1e-12)


def test_the_folding_sources_share_of_the_supply_spread_against_a_hand_calculation(sized, corners):
    """Both folding sources shifted by one's sigma(VT) move the supply current by 2 I_fold gm/ID
    sigma(VT), nothing else moving with them; as a pair they count half that variance, so their share
    of the supply current's sigma is that move over sqrt(2). gm/ID from the tables at the folding
    source's operating point; a factor of 2 in the weights or the sense of a shift falls outside."""
    _, pred = sized
    c = pred.choice
    tt = next(p for p in pred.corners if p.corner == "tt")
    table = next(ct for ct in corners if ct.name == "tt")
    nodes = dict(tt.nodes)
    vdd = table.vdd
    point = sizing._point(table.pfet, *sizing.UNIT_P, vdd - nodes["vbp"], vdd - nodes["fold"], 0.0)
    i_fold = dict(tt.split_ua)["folding sources (tail and cascode branches)"] / 2 * 1e-6
    sigma_vt = sizing.vt_sigma(sizing.PFET, *sizing.UNIT_P, c.m_fold)
    hand_ua = 2 * i_fold * point["gm"] / point["id"] * sigma_vt / 2 ** 0.5 * 1e6
    share = dict(dict(tt.spread.shares)["supply_current_ua"])["M3"]
    assert share == pytest.approx(hand_ua, rel=0.10)


def test_a_sources_weight_is_its_variance_against_one_devices():
    """A single device counts its own variance; a matched pair's common shift, the mean of two
    devices, half of it; the mirror's output against its diode, a difference of two, twice it."""
    weights = {kind: sizing.Source("M", kind, 1e-3).weight for kind in ("device", "pair", "mirror_gain")}
    assert weights == {"device": 1.0, "pair": 0.5, "mirror_gain": 2.0}
    kinds = {(src.name, src.kind) for src in sizing.mismatch_sources(sizing.Choice(2.0, 0.25, 6, 60, 10, (5.0, 0.5, 2), 4))}
    assert {(name, "pair") for name in ("M1", "M3", "M5", "M7", "M9")} | {("M9", "mirror_gain")} <= kinds
    assert not {name for name, _ in kinds} & {"M2", "M4", "M6", "M8", "M10"}
    assert ("MB1", "device") in kinds and ("M0", "device") in kinds


def test_the_spread_of_every_ac_row_is_held_at_every_corner(sized):
    """The prediction carries each corner's sigma, and the chosen sizing holds each AC row 3 sigma on
    its losing side there, with the stated margins."""
    _, pred = sized
    t = wrist_targets()
    for p in pred.corners:
        assert p.ugb_mhz - 3 * p.sigma("ugb_mhz") >= 20 * (1 + sizing.UGB_MISMATCH_MARGIN)
        assert p.phase_margin_deg - 3 * p.sigma("phase_margin_deg") >= 60 + sizing.PM_MISMATCH_MARGIN_DEG
        assert p.supply_current_ua + 3 * p.sigma("supply_current_ua") <= 25
        assert p.dc_gain_db - 3 * p.sigma("dc_gain_db") >= 60 + sizing.GAIN_MISMATCH_MARGIN_DB
        assert sizing.shortfalls(p, t) == []


def test_quarter_width_pair_is_predicted_below_the_ugb_row(sized):
    """The planted fault's reach, predicted at the slow corner."""
    _, pred = sized
    assert pred.ugb_quarter_ss_mhz < 20.0


def _corner_prediction(**changes) -> sizing.CornerPrediction:
    base = sizing.CornerPrediction(
        corner="tt", dc_gain_db=70.0, ugb_mhz=25.0, phase_margin_deg=70.0, supply_current_ua=20.0,
        split_ua=(), gm_input_us=150.0, gm_over_id_input=20.0, vgs_input=0.6, f_fold_mhz=90,
        f_mirror_mhz=70, out_low=0.2, out_high=1.4, offset_sigma_mv=2.0,
        sat_margin=(("tail_source", 0.2), ("mirror", 0.2)), nodes=(), start_up_vgs=-0.15)
    return replace(base, **changes)


@pytest.mark.parametrize("field, inside, past", [
    ("ugb_mhz", 21.0 + 1e-6, 21.0 - 1e-6),
    ("phase_margin_deg", 63.0 + 1e-6, 63.0 - 1e-6),
    ("dc_gain_db", 63.0 + 1e-6, 63.0 - 1e-6),
    ("supply_current_ua", 25.0 - 1e-6, 25.0 + 1e-6),
])
def test_each_margin_just_inside_and_just_past(field, inside, past):
    t = wrist_targets()
    assert sizing.shortfalls(_corner_prediction(**{field: inside}), t) == []
    assert [m[0] for m in sizing.shortfalls(_corner_prediction(**{field: past}), t)] == [field]


def _spread(**sigmas) -> sizing.Spread:
    figures = {"ugb_mhz": 0.5, "phase_margin_deg": 1.0, "dc_gain_db": 1.0, "supply_current_ua": 0.4,
               "cascode_ua": 0.1} | sigmas
    return sizing.Spread(tuple(figures.items()), tuple((f, (("MB1", v),)) for f, v in figures.items()))


# each row over mismatch: (its figure, its sigma, the nominal value that puts it just at its bound)
MISMATCH_EDGES = [
    ("ugb_mhz", 0.5, 20.2 + 1.5),                 # UGB - 3 sigma against 20 MHz x 1.01
    ("phase_margin_deg", 1.0, 61.0 + 3.0),        # PM - 3 sigma against 60 + 1 deg
    ("dc_gain_db", 1.0, 61.0 + 3.0),              # DC gain - 3 sigma against 60 + 1 dB
    ("supply_current_ua", 0.4, 25.0 - 1.2),       # supply + 3 sigma against 25 uA
]


@pytest.mark.parametrize("figure, sigma, edge", MISMATCH_EDGES, ids=[m[0] for m in MISMATCH_EDGES])
def test_each_row_over_mismatch_just_inside_and_just_past(figure, sigma, edge):
    t = wrist_targets()
    sign = +1 if figure == "supply_current_ua" else -1
    base = dict(ugb_mhz=25.0, phase_margin_deg=70.0, dc_gain_db=70.0, supply_current_ua=20.0, cascode_ua=2.0)
    for nudge, missed in ((-sign * 1e-6, False), (sign * 1e-6, True)):
        pred = _corner_prediction(**(base | {figure: edge + nudge}), spread=_spread())
        rows = [m[0] for m in sizing.shortfalls(pred, t)]
        assert rows == ([f"{figure} over mismatch"] if missed else []), (figure, nudge, rows)


def test_the_cascode_branch_three_sigma_low_just_inside_and_just_past():
    """c - 3 sigma at least c / 4 with sigma 0.1 uA: c at least 0.4 uA."""
    t = wrist_targets()
    for cascode, missed in ((0.4 + 1e-6, False), (0.4 - 1e-6, True)):
        pred = _corner_prediction(cascode_ua=cascode, spread=_spread())
        rows = [m[0] for m in sizing.shortfalls(pred, t)]
        assert rows == (["cascode_ua over mismatch"] if missed else [])


def test_a_prediction_without_its_spread_fails_naming_the_figure():
    with pytest.raises(sizing.SizingError, match="tt: no predicted spread of ugb_mhz"):
        _corner_prediction().sigma("ugb_mhz")


@pytest.mark.parametrize("order", [+1, -1])
def test_the_spreads_shares_come_greatest_first_in_either_order(order, corners):
    """mismatch_spread lists each figure's shares greatest first, whichever source comes first."""
    c = sizing.Choice(2.0, 0.25, 6, 60, 10, (5.0, 0.5, 2), 4)
    tt = next(ct for ct in corners if ct.name == "tt")
    nominal = sizing.solve(c, tt, sizing.WIRE_ESTIMATE, 1e-12)
    sources = sizing.mismatch_sources(c)[::order]
    original = sizing.mismatch_sources
    try:
        sizing.mismatch_sources = lambda choice: sources
        spread = sizing.mismatch_spread(c, tt, sizing.WIRE_ESTIMATE, 1e-12, nominal)
    finally:
        sizing.mismatch_sources = original
    for figure, shares in spread.shares:
        values = [v for _, v in shares]
        assert values == sorted(values, reverse=True), figure
        assert spread.of(figure) == pytest.approx(sum(v * v for v in values) ** 0.5, rel=1e-12)


def test_saturation_margin_just_inside_and_just_past_in_both_orders():
    t = wrist_targets()
    ok = sizing.SAT_MARGIN + 1e-6
    bad = sizing.SAT_MARGIN - 1e-6
    for sat in ((("tail_source", ok), ("mirror", bad)), (("tail_source", bad), ("mirror", ok))):
        misses = sizing.shortfalls(_corner_prediction(sat_margin=sat), t)
        worst = [role for role, m in sat if m < sizing.SAT_MARGIN][0]
        assert [m[0] for m in misses] == [f"saturation of {worst}"]


@pytest.mark.parametrize("vgs, off", [(-1e-6, True), (0.0, False), (1e-6, False), (math.nan, False)])
def test_the_start_up_device_off_at_rest_just_under_zero_and_not_at_or_past_it(vgs, off):
    misses = sizing.shortfalls(_corner_prediction(start_up_vgs=vgs), wrist_targets())
    assert [m[0] for m in misses] == ([] if off else ["start-up MS1 off at rest (VGS)"])


def test_the_start_up_device_sits_between_vdd_and_vbnc_gated_by_ibias(sized):
    design, _ = sized
    ms1 = [d for d in design.devices if d.role == "start_up"]
    assert [(d.name, d.d, d.g, d.s, d.b) for d in ms1] == [("MS1", "vdd", "ibias", "vbnc", "vss")]


def test_the_start_up_devices_vgs_at_rest_against_ngspice(sized, tmp_path):
    """The predicted VGS of MS1 (ibias less vbnc) at tt against the operating point of the sized
    schematic: within 15 mV, where a swapped sense would be off by 0.3 V."""
    design, pred = sized
    tt = [p for p in pred.corners if p.corner == "tt"][0]
    corner = load_spec(ROOT / "signoff" / "ota.limits.toml").corner("tt")
    netlist = sizing.render_ota(design, "test netlist", 1.0)
    deck = (spice.header("MS1 at rest", corner, {"vdd": corner.vdd}) + netlist
            + "Vdd vdd 0 {vdd}\nVss vss 0 0\nIref vdd ibias 1u\nVin inp 0 dc {vdd/2}\nVfb out inn 0\n"
              "Xdut vdd vss inp inn out ibias ota\n"
            + spice.control(["op", "let start_up_vgs_v = v(ibias) - v(xdut.vbnc)", "print start_up_vgs_v"])
            + ".end\n")
    result = spice.run(spice.Job("ms1_at_rest", deck, tmp_path / "op", 10.0, ("start_up_vgs_v",)))
    assert result.values["start_up_vgs_v"] == pytest.approx(tt.start_up_vgs, abs=0.015)
    assert tt.start_up_vgs < 0


def test_gain_target_follows_a0_needed_when_it_is_the_larger():
    t = replace(wrist_targets(), a0_needed=10 ** (70 / 20))     # 70 dB needed by the DCV
    assert [m[0] for m in sizing.shortfalls(_corner_prediction(dc_gain_db=72.0), t)] == ["dc_gain_db"]
    assert sizing.shortfalls(_corner_prediction(dc_gain_db=73.1), t) == []


def _dunrake(args, cwd):
    return subprocess.run([sys.executable, "-m", "dunrake", *args], cwd=cwd, env=dict(os.environ),
                          capture_output=True, text=True)


def _project(root: Path) -> Path:
    for name in ("cfg", "signoff"):
        shutil.copytree(ROOT / name, root / name)
    shutil.copytree(ROOT / "tests" / "cases", root / "tests" / "cases")
    (root / "build").mkdir()
    os.symlink(LUT, root / "build" / "lut")
    return root


@pytest.fixture()
def project_copy(tmp_path):
    return _project(tmp_path)


@pytest.fixture()
def sized_copy(tmp_path, sized_wrist_ota):
    """A copy of the project with what `dunrake size ota --cfg cfg/wrist.toml` wrote (the session's
    one run of it, conftest's sized_wrist_ota), for a test that reads what the command wrote and may
    write into it; the table folder is the same link."""
    root = _project(tmp_path / "project")
    shutil.copytree(sized_wrist_ota, root / "build" / "wrist")
    return root


def test_size_then_bench_prediction_against_simulation(sized_copy):
    """The sized schematic simulated at the three corners; at tt the UGB
    within 10 % and the DC gain within 3 dB of the prediction, at ss the input pair's VGS within
    10 mV and its gm within 5 %."""
    project_copy = sized_copy
    netlist = (project_copy / "build/wrist/ota/ota.spice").read_text()
    assert "generated by `dunrake size ota --cfg cfg/wrist.toml`" in netlist.splitlines()[0]
    assert ".subckt ota vdd vss inp inn out ibias" in netlist
    bench = (project_copy / "build/wrist/benches/ota_ac.sp").read_text()
    for name in ("dc_gain_db", "ugb_mhz", "phase_margin_deg", "supply_current_ua"):
        assert name in bench
    run = _dunrake(["bench", "ota", "--cfg", "cfg/wrist.toml"], project_copy)
    assert run.returncode == 0, run.stderr
    from dunrake.bench.ota import read_prediction
    pred = read_prediction(project_copy / "build/wrist/ota/prediction.json")
    rows = {}
    for line in (project_copy / "build/wrist/ota/compare.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] in pred:
            rows[(cells[0], cells[1])] = float(cells[3])
    assert rows[("tt", "ugb_mhz")] == pytest.approx(pred["tt"]["ugb_mhz"], rel=0.10)
    assert abs(rows[("tt", "dc_gain_db")] - pred["tt"]["dc_gain_db"]) <= 3.0
    assert abs(rows[("ss_1v62_85", "vgs_input_v")] - pred["ss_1v62_85"]["vgs_input_v"]) <= 0.010
    assert rows[("ss_1v62_85", "gm_input_us")] == pytest.approx(pred["ss_1v62_85"]["gm_input_us"], rel=0.05)


def test_unreachable_target_exits_1_naming_it(project_copy):
    run = _dunrake(["size", "ota", "--cfg", "tests/cases/ota_unreachable.toml"], project_copy)
    assert run.returncode == 1, run.stderr
    assert "every candidate misses ugb_mhz" in run.stderr and "against 420 at ss_1v62_85" in run.stderr
    assert "binding constraint: the supply current budget of 25 uA" in run.stderr and "400 MHz" in run.stderr
    assert not (project_copy / "build/unreachable").exists()


def test_phase_margin_target_exits_1_naming_it(project_copy):
    """89 deg (92 with the margin) lies past what one dominant pole leaves: the message names the
    phase margin row and the non-dominant poles, not the supply budget."""
    run = _dunrake(["size", "ota", "--cfg", "tests/cases/ota_pm89.toml"], project_copy)
    assert run.returncode == 1, run.stderr
    assert "every candidate misses phase_margin_deg" in run.stderr and "against 92 at" in run.stderr
    assert "binding constraint: the non-dominant poles" in run.stderr
    assert "supply current budget" not in run.stderr
    assert not (project_copy / "build/pm89").exists()


@pytest.mark.parametrize("order", [+1, -1])
def test_the_search_ends_on_the_row_every_candidate_misses_in_either_order(order):
    pm_far = sizing.Miss("phase_margin_deg", "tt", 70.0, 92.0, _corner_prediction())
    pm_near = sizing.Miss("phase_margin_deg", "ss_1v62_85", 85.0, 92.0, _corner_prediction())
    ugb = sizing.Miss("ugb_mhz", "ss_1v62_85", 20.9, 21.0, _corner_prediction())
    no_point = sizing.Miss("operating point", "tt", math.nan, math.nan, None, "no operating point at tt")
    record = sizing.MissRecord()
    for misses in [[pm_far, ugb], [pm_near], [no_point]][::order]:
        record.add(misses)
    assert record.ending() == (pm_near, True)
    # no row shared: the closest candidate's worst miss, in either order
    record = sizing.MissRecord()
    for misses in [[ugb], [pm_near]][::order]:
        record.add(misses)
    assert record.ending() == (ugb, False)


def test_an_operating_point_off_the_tables_fails_with_their_error(corners):
    """At a supply of 2.5 V a bias sink's drain sits past the 1.8 V of the tables' VDS axis: the
    lookup refuses it, and the search records the tables' own message; the point is never read at
    the edge of the grid."""
    from dunrake.lut.table import OffGrid
    tt = next(ct for ct in corners if ct.name == "tt")
    high = replace(tt, name="tt_2v5", vdd=2.5)
    choice = sizing.Choice(2.0, 0.5, 6, 18, 10, (5.0, 0.5, 2))
    with pytest.raises(OffGrid, match=r"vds = (1\.(8\d*[1-9]\d*|9\d*)|2\.\d*) V is off the grid \(0 to 1\.8 V\); not extrapolated"):
        sizing.solve(choice, high, sizing.WIRE_ESTIMATE, 1e-12)
    _, misses = sizing.evaluate(choice, (high,), wrist_targets(), sizing.WIRE_ESTIMATE)
    assert [m.row for m in misses] == ["operating point"] and "off the grid" in misses[0].why


def test_missing_table_exits_2_naming_the_command(project_copy):
    os.unlink(project_copy / "build" / "lut")
    run = _dunrake(["size", "ota", "--cfg", "cfg/wrist.toml"], project_copy)
    assert run.returncode == 2
    assert "nfet_01v8_tt.npz" in run.stderr and "dunrake lut" in run.stderr
    assert not (project_copy / "build/wrist").exists()


def test_bad_configuration_exits_2_and_writes_nothing(project_copy):
    run = _dunrake(["size", "ota", "--cfg", "cfg/absent.toml"], project_copy)
    assert run.returncode == 2
    assert "cfg/absent.toml" in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert not (project_copy / "build/absent").exists()


def test_a_second_size_with_the_same_inputs_keeps_the_outputs(sized_copy):
    """The sizing's key (command, configuration, tables, sources) unchanged: the search does not run
    again and every output stays as it was; a changed input sizes again."""
    out = sized_copy / "build/wrist"
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    run = _dunrake(["size", "ota", "--cfg", "cfg/wrist.toml"], sized_copy)
    assert run.returncode == 0, run.stderr
    assert "up to date" in run.stdout and "# OTA prediction table" in run.stdout
    assert {path: path.read_bytes() for path in out.rglob("*") if path.is_file()} == before
    # a garbled key is no key: the search runs and writes the key again
    (out / "ota/size.key").write_text("garbled\n")
    (out / "ota/prediction.md").unlink()
    run = _dunrake(["size", "ota", "--cfg", "cfg/wrist.toml"], sized_copy)
    assert run.returncode == 0 and "up to date" not in run.stdout
    assert (out / "ota/prediction.md").read_bytes() == before[out / "ota/prediction.md"]
    assert (out / "ota/size.key").read_bytes() == before[out / "ota/size.key"]


def test_the_key_moves_with_each_input(corners):
    inputs = {"cfg/wrist.toml": "a" * 12}
    key = sizing.stage_key("dunrake size ota --cfg cfg/wrist.toml", inputs, corners)
    assert key == sizing.stage_key("dunrake size ota --cfg cfg/wrist.toml", dict(inputs), corners)
    assert key != sizing.stage_key("dunrake size ota --cfg cfg/wrist.toml", {"cfg/wrist.toml": "b" * 12}, corners)
    assert key != sizing.stage_key("dunrake size ota --cfg cfg/wrist.toml --extracted", inputs, corners)
    assert key != sizing.stage_key("dunrake size ota --cfg cfg/wrist.toml", inputs, corners[:2])


def test_generators_write_only_under_build(sized_copy):
    """designs/ is written by `dunrake designs` alone, never by a generator."""
    project_copy = sized_copy
    for step in ("size", "layout"):
        run = _dunrake([step, "ota", "--cfg", "cfg/wrist.toml"], project_copy)
        assert run.returncode == 0, run.stderr
    assert not (project_copy / "designs").exists()
    # the symbol and model come from `dunrake views` (minutes: a fresh extraction and its benches);
    # without them designs copies nothing, and names them
    run = _dunrake(["designs", "ota", "--cfg", "cfg/wrist.toml"], project_copy)
    assert run.returncode == 1 and "ota/ota.sym, ota/ota_model.va" in run.stderr
    assert not (project_copy / "designs").exists()
    for view in ("ota.sym", "ota_model.va"):        # stand-ins for the views' files
        (project_copy / "build/wrist/ota" / view).write_text(f"stand-in {view}\n")
    run = _dunrake(["designs", "ota", "--cfg", "cfg/wrist.toml"], project_copy)
    assert run.returncode == 0, run.stderr
    for built, committed in (("ota/ota.spice", "ota.spice"), ("ota/ota.lef", "views/ota.lef")):
        assert ((project_copy / "designs/wrist/ota" / committed).read_text()
                == (project_copy / "build/wrist" / built).read_text())


def test_designs_refuses_when_nothing_is_built(project_copy):
    run = _dunrake(["designs", "--cfg", "cfg/wrist.toml"], project_copy)
    assert run.returncode == 1
    assert "not built yet" in run.stderr


def test_size_extracted_takes_the_wiring_of_the_extracted_netlist(project_copy):
    """`--extracted` reads build/NAME/extracted/ota.spice; without it the
    command refuses and writes nothing."""
    run = _dunrake(["size", "ota", "--cfg", "cfg/wrist.toml", "--extracted"], project_copy)
    assert run.returncode == 2
    assert "build/wrist/extracted/ota.spice" in run.stderr and "signoff extract" in run.stderr
    assert not (project_copy / "build/wrist/ota").exists()
    extracted = project_copy / "build/wrist/extracted/ota.spice"
    extracted.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/extracted_ota.spice", extracted)
    run = _dunrake(["size", "ota", "--cfg", "cfg/wrist.toml", "--extracted"], project_copy)
    assert run.returncode == 0, run.stderr
    table = (project_copy / "build/wrist/ota/prediction.md").read_text()
    # the case's wiring by hand: out 4 + 1 fF, the greater folding node 9 + 3 fF, casc_l 8 + 2.5 + 1 fF,
    # the greater mirror drain 5.5 + 1 fF
    assert "extracted netlist build/wrist/extracted/ota.spice" in table
    assert "casc_l 11.5 fF, fold 12.0 fF, mir 6.5 fF, out 5.0 fF" in table
    assert "--extracted" in (project_copy / "build/wrist/ota/ota.spice").read_text().splitlines()[0]


def test_mult_moves_no_nominal_figure(sized_copy):
    """Every multi-finger line carries mult = m, which scales the kit's mismatch to all the fingers;
    at nominal models (no mismatch) the AC figures with and without mult are the same."""
    import re

    from dunrake import spice
    from dunrake.spec import load_spec
    project_copy = sized_copy
    netlist = (project_copy / "build/wrist/ota/ota.spice").read_text()
    devices = [line for line in netlist.splitlines() if line.startswith("X")]
    assert devices and all(re.search(r" m=(\d+) mult=\1$", line) for line in devices)
    plain = re.sub(r" mult=\d+$", "", netlist, flags=re.M)
    assert "mult=" not in plain
    tt = load_spec(ROOT / "signoff" / "ota.limits.toml").corner("tt")
    bench = (project_copy / "build/wrist/benches/ota_ac.sp").read_text().splitlines()
    figures = {}
    for name, text in (("with", netlist), ("without", plain)):
        path = project_copy / f"ota_{name}.spice"
        path.write_text(text)
        deck = (spice.header(f"* mult {name}", tt, {"vdd": tt.vdd}) + f".include {path}\n" + "\n".join(bench[1:]) + "\n")
        figures[name] = spice.run(spice.Job(f"ac_{name}", deck, project_copy / "runs" / name, 20.0,
                                            ("dc_gain_db", "ugb_mhz", "phase_margin_deg", "supply_current_ua"))).values
    for figure, value in figures["with"].items():
        assert figures["without"][figure] == pytest.approx(value, rel=1e-9, abs=1e-9), figure


def test_junction_capacitance_against_the_kits_capbd(tmp_path):
    """A second simulation: capbd of one 2 um finger with the layout's AD and PD (0.29 um2, 2.29 um)
    at reverse biases between the fit's points, nfet and pfet, against `junction`; a factor of 2 or
    the bias's sense swapped (rising with reverse bias) falls outside."""
    from dunrake import spice
    from dunrake.spec import load_spec
    tt = load_spec(ROOT / "signoff" / "ota.limits.toml").corner("tt")
    deck = spice.header("* junction capacitance of one drain finger", tt) + "\n".join([
        "Vd dn 0 0.4", "Vg gn 0 0.6", "Vdd vd 0 1.8", "Vdp dp 0 1.4", "Vgp gp 0 0.9",
        "XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29",
        "XP dp gp vd vd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.29 pd=2.29 as=0.29 ps=2.29",
        ".control", "set num_threads=1", "op",
        "let n_04 = @m.xn.msky130_fd_pr__nfet_01v8[capbd]*1e15", "print n_04",
        "let p_04 = @m.xp.msky130_fd_pr__pfet_01v8[capbd]*1e15", "print p_04",
        "alter vd 1.2", "alter vdp 0.6", "op",
        "let n_12 = @m.xn.msky130_fd_pr__nfet_01v8[capbd]*1e15", "print n_12",
        "let p_12 = @m.xp.msky130_fd_pr__pfet_01v8[capbd]*1e15", "print p_12", ".endc", ".end"]) + "\n"
    found = spice.run(spice.Job("junction", deck, tmp_path / "junction", 20.0, ("n_04", "p_04", "n_12", "p_12"))).values
    assert sizing.junction(sizing.NFET, 2.0, 0.4) * 1e15 == pytest.approx(found["n_04"], rel=0.03)
    assert sizing.junction(sizing.NFET, 2.0, 1.2) * 1e15 == pytest.approx(found["n_12"], rel=0.03)
    assert sizing.junction(sizing.PFET, 2.0, 0.4) * 1e15 == pytest.approx(found["p_04"], rel=0.03)
    assert sizing.junction(sizing.PFET, 2.0, 1.2) * 1e15 == pytest.approx(found["p_12"], rel=0.03)
    assert found["n_04"] > found["n_12"] and found["p_04"] > found["p_12"]
