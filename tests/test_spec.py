"""The limits reader (it reads what dunrake uses; signoff validates), the LUT corners, and the model
lines of each corner, checked in ngspice."""
import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dunrake.spec import SpecError, load_spec, lut_corner, model_lines, with_own_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OTA = ROOT / "signoff" / "ota.limits.toml"
PUMP = ROOT / "signoff" / "pump.limits.toml"


@pytest.mark.parametrize("path", [OTA, PUMP], ids=["ota", "pump"])
def test_corners(path):
    spec = load_spec(path)
    assert [corner.name for corner in spec.corners] == ["tt", "ss_1v62_85", "ff_1v98_m40"]
    tt, ss, ff = spec.corners
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 1.8, 27, "typical", "typical")
    assert (ss.process, ss.vdd, ss.temp, ss.res, ss.cap) == ("ss", 1.62, 85, "high", "low")
    assert (ff.process, ff.vdd, ff.temp, ff.res, ff.cap) == ("ff", 1.98, -40, "low", "high")


def test_ota_rows():
    spec = load_spec(OTA)
    assert spec.block == "ota"
    assert [row.name for row in spec.rows] == [
        "dc_gain", "ugb", "phase_margin", "supply_current", "dc_gain_mismatch", "ugb_mismatch",
        "phase_margin_mismatch", "supply_current_mismatch", "dc_gain_mismatch_corners", "ugb_mismatch_corners",
        "phase_margin_mismatch_corners", "supply_current_mismatch_corners", "dcv_gain_error", "dcv_swing",
        "dcv_sample_rate", "dcv_nonlinearity", "offset"]
    ugb = spec.row("ugb")
    assert (ugb.figure, ugb.bench, ugb.measure, ugb.min, ugb.max, ugb.unit) == ("ac.ugb_mhz", "ac", "ugb_mhz", 20, None, "MHz")
    assert ugb.corners == ("tt", "ss_1v62_85", "ff_1v98_m40") and not ugb.stretch
    assert ugb.samples is None and ugb.statistic is None
    assert spec.row("ugb_mismatch").samples == 30 and spec.row("ugb_mismatch").statistic is None
    # a sampled row runs at the typical corner unless it names its own, as signoff reads it
    assert spec.row("ugb_mismatch").corners == ("tt",) and spec.row("offset").corners == ("tt",)
    corners = spec.row("ugb_mismatch_corners")
    assert corners.samples == 30 and corners.corners == ("ss_1v62_85", "ff_1v98_m40")
    offset = spec.row("offset")
    assert (offset.min, offset.max, offset.unit, offset.samples, offset.statistic, offset.stretch) == (-10, 10, "mV", 30, "3sigma", True)
    assert spec.row("supply_current").max == 25 and spec.row("supply_current").min is None


def test_pump_rows():
    spec = load_spec(PUMP)
    assert spec.block == "pump"
    assert len(spec.rows) == 9
    assert spec.row("vexe_typical").corners == ("tt",) and spec.row("vexe_typical").min == 4.3
    assert spec.row("vexe_slow").corners == ("ss_1v62_85",) and spec.row("vexe_slow").min == 3.9
    assert spec.row("vexe_slow").bench == "load" and spec.row("vexe_slow").measure == "vexe_v"
    assert spec.row("mos_stress").max == 5.5 and spec.row("mos_stress").corners == ("tt", "ss_1v62_85", "ff_1v98_m40")
    assert spec.row("junction_forward").max == 0.5 and not spec.row("junction_forward").stretch
    assert spec.row("junction_forward_startup").stretch
    assert (spec.row("nmos_isolated").bench, spec.row("nmos_isolated").max) == ("wells", 0)
    assert spec.row("pump_current").stretch


def test_keys_signoff_allows_and_dunrake_does_not_use_are_read_past(tmp_path):
    """A fault that runs only at a release and a row with out_of_reach records are valid for signoff;
    dunrake reads the rows and corners and leaves the rest to `signoff validate`."""
    path = tmp_path / "ota.limits.toml"
    path.write_text(OTA.read_text() + '''
[[spec]]
name = "offset_tt"
figure = "offset.offset_mv"
max = 5
unit = "mV"
corners = ["tt"]
reason = "the bench runs at the typical corner"
out_of_reach = ["first attempt", "second attempt", "third attempt"]

[[fault]]
name = "late_fault"
patch = "tests/faults/late.patch"
command = "true"
says = "caught"
release = false
''')
    spec = load_spec(path)
    assert spec.row("offset_tt").corners == ("tt",) and spec.row("offset_tt").max == 5
    assert [row.name for row in spec.rows][:4] == ["dc_gain", "ugb", "phase_margin", "supply_current"]


def test_unknown_corner_or_row_is_refused_by_name():
    spec = load_spec(OTA)
    with pytest.raises(SpecError, match=r'corner = "ss_1v60_125": no such corner'):
        spec.corner("ss_1v60_125")
    with pytest.raises(SpecError, match=r'spec = "gain": no such row'):
        spec.row("gain")


@pytest.mark.parametrize("path", [OTA, PUMP], ids=["ota", "pump"])
def test_lut_corners(path):
    spec = load_spec(path)
    found = {process: lut_corner(spec, process) for process in ("tt", "ss", "ff")}
    assert {process: corner.temp for process, corner in found.items()} == {"tt": 27, "ss": 85, "ff": -40}
    assert {process: corner.name for process, corner in found.items()} == {"tt": "tt", "ss": "ss_1v62_85", "ff": "ff_1v98_m40"}


def test_lut_corner_refuses_other_process():
    spec = load_spec(OTA)
    with pytest.raises(SpecError) as refused:
        lut_corner(spec, "sf")
    assert str(refused.value).startswith(f'{OTA}: corner.process = "sf": ')


# case file, dotted key, value as the message shows it: a file that is not TOML, a used key missing,
# a used key of the wrong type, a row with no bound (every value would be met), at a corner the
# file does not have, or with min above max (no value would be met)
BAD = [
    ("limits_garbled.toml", "spec.ugb.min", ">= 20"),
    ("limits_missing_key.toml", "corner.ss_1v62_85.temp", "<missing>"),
    ("limits_wrong_type.toml", "corner.tt.vdd", '"1.8"'),
    ("limits_figure_without_bench.toml", "spec.ugb.figure", '"ugb_mhz"'),
    ("limits_row_without_limit.toml", "spec.ugb.min", "<missing>"),
    ("limits_unknown_corner.toml", "spec.offset.corners", '["ss_1v60_125"]'),
    ("limits_min_above_max.toml", "spec.offset.min", "10.001"),
    ("limits_nokit.toml", "kit", '"nokit"'),
    ("limits_no_kit.toml", "kit", "<missing>"),
]


def test_row_with_min_equal_to_max_loads():
    # the edge just inside the min-above-max refusal: one value meets it
    row = next(r for r in load_spec(CASES / "limits_min_equals_max.toml").rows if r.name == "offset")
    assert (row.min, row.max) == (10.0, 10.0)


@pytest.mark.parametrize("case, key, value", BAD, ids=[case for case, _, _ in BAD])
def test_bad_limits_refused(case, key, value):
    path = CASES / case
    with pytest.raises(SpecError) as refused:
        load_spec(path)
    message = str(refused.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: {key} = {value}: "), message


def test_missing_limits_file_refused(tmp_path):
    path = tmp_path / "signoff" / "none.limits.toml"
    with pytest.raises(SpecError) as refused:
        load_spec(path)
    assert str(refused.value) == f"{path}: no such file"


def _includes(lines):
    return [Path(line.split(None, 1)[1]) for line in lines.splitlines() if line.startswith(".include ")]


def test_model_lines_slow_corner_names_high_res_low_cap():
    lines = model_lines(load_spec(OTA).corner("ss_1v62_85"))
    names = [path.name for path in _includes(lines)]
    assert "parameters_fet_ss.spice" in names
    assert "parameters_res_high.spice" in names and "parameters_cap_low.spice" in names
    assert "res_high__cap_low.spice" in names and "res_high__cap_low__lin.spice" in names
    assert not re.search(r"_nom|typical", "\n".join(names))
    assert ".param MC_MM_SWITCH=0" in lines
    assert all(path.is_file() for path in _includes(lines))


def test_model_lines_fast_and_typical_and_mismatch():
    spec = load_spec(OTA)
    fast = [path.name for path in _includes(model_lines(spec.corner("ff_1v98_m40")))]
    assert "parameters_fet_ff.spice" in fast and "parameters_res_low.spice" in fast and "parameters_cap_high.spice" in fast
    assert "res_low__cap_high.spice" in fast
    typical = [path.name for path in _includes(model_lines(spec.corner("tt")))]
    assert "parameters_res_nom.spice" in typical and "parameters_cap_nom.spice" in typical
    assert "res_typical__cap_typical.spice" in typical
    mismatch = model_lines(spec.corner("ss_1v62_85"), mismatch=True)
    assert "section ss_mm" in mismatch and ".param MC_MM_SWITCH=1" in mismatch
    assert "parameters_cap_low.spice" in mismatch


# --- ngspice: the lines load, and the MIM density moves with the corner's cap ---

def _ngspice(tmp_path, name, deck):
    """Runs a deck as signoff does (num_threads 1, hsa); a missing ngspice fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: this check can't run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?mi)^\s*error|unable to open|undefined parameter", log), log[-2000:]
    return log


def _value(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"{name} not printed"
    return float(found[1])


@pytest.mark.parametrize("corner, density", [("tt", 2.0), ("ss_1v62_85", 1.78), ("ff_1v98_m40", 2.23)])
def test_mim_density_in_ngspice(tmp_path, corner, density):
    found = load_spec(OTA).corner(corner)
    deck = f"""* cap_mim_m3_1 density at {found.name}
{model_lines(found)}.temp {found.temp}
* 100 um by 100 um, so the edge term shifts the density by 0.2 % at most
xc_mim top 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
v_top top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_mim = -imag(i(v_top)) / (2 * pi * 1e6)
let mim_density = c_mim * 1e15 / 1e4
print mim_density
.endc
.end
"""
    assert _value(_ngspice(tmp_path, "mim", deck), "mim_density") == pytest.approx(density, rel=0.01)


def test_written_out_section_equals_library_section(tmp_path):
    """The written-out ss cards give the same nfet current as the library's own `.lib ... ss` line."""
    ss = load_spec(OTA).corner("ss_1v62_85")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    currents = []
    for name, lines in (("written", model_lines(dataclasses.replace(ss, res="typical", cap="typical"))),
                        ("library", f".lib {library} ss\n")):
        deck = f"""* nfet_01v8 drain current at ss, models by {name}
{lines}.temp 85
xm_n d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
v_d d 0 0.9
v_g g 0 0.5
.control
op
let id_ua = -i(v_d) * 1e6
print id_ua
.endc
.end
"""
        currents.append(_value(_ngspice(tmp_path, name, deck), "id_ua"))
    assert currents[0] > 0
    assert currents[0] == pytest.approx(currents[1], rel=1e-9)


def test_crossing_corners_are_read_beside_the_limits():
    from dunrake.spec import CROSSINGS, bench_corners, load_corners
    crossings = load_corners(ROOT / CROSSINGS)
    assert [(c.name, c.process, c.vdd, c.temp, c.res, c.cap) for c in crossings] == [
        ("ss_1v62_m40", "ss", 1.62, -40, "high", "low"), ("ff_1v62_85", "ff", 1.62, 85, "low", "high"),
        ("ss_1v62_85_rlch", "ss", 1.62, 85, "low", "high"), ("ff_1v98_m40_rhcl", "ff", 1.98, -40, "high", "low")]
    spec = load_spec(OTA)
    found = bench_corners(spec, ["ff_1v62_85", "tt"], ROOT / CROSSINGS)
    assert [c.name for c in found] == ["ff_1v62_85", "tt"]
    # never in the locked limits, so signoff never judges them
    assert not {c.name for c in crossings} & {c.name for c in spec.corners}


@pytest.mark.parametrize("names", [["ss_1v60_125"], []])
def test_an_unknown_bench_corner_is_refused(names):
    from dunrake.spec import CROSSINGS, bench_corners
    with pytest.raises(SpecError, match="not a corner of either"):
        bench_corners(load_spec(OTA), names, ROOT / CROSSINGS)


def test_a_garbled_corners_file_is_refused(tmp_path):
    from dunrake.spec import load_corners
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = "1.98"\ntemp = 85\n')
    with pytest.raises(SpecError, match=r'corner.hot.vdd = "1.98": not a finite number'):
        load_corners(path)


# ---- the rows a sign-off configuration adds to the locked ones

def test_the_ota_configuration_adds_its_start_up_rows_after_the_locked_ones():
    spec = with_own_rows(load_spec(OTA), ROOT / "signoff" / "ota.toml")
    locked = load_spec(OTA)
    assert spec.rows[:len(locked.rows)] == locked.rows
    added = spec.rows[len(locked.rows):]
    assert [(row.name, row.figure, row.max, row.unit) for row in added] == [
        ("startup_ramp", "startup.startup_ramp_us", 20, "us"), ("startup_release", "startup.startup_release_us", 20, "us")]
    assert all(row.corners == ("tt", "ss_1v62_85", "ff_1v98_m40") and row.samples is None for row in added)


def test_a_configuration_without_rows_adds_none():
    assert with_own_rows(load_spec(PUMP), ROOT / "signoff" / "pump.toml").rows == load_spec(PUMP).rows


@pytest.mark.parametrize("case, says", [
    ("config_own_row_taken.toml", "spec.ugb"), ("config_own_row_no_limit.toml", "neither min nor max"),
    ("config_garbled.toml", "config_garbled.toml"), ("absent.toml", "absent.toml")])
def test_a_bad_configuration_row_is_refused_naming_it(case, says):
    with pytest.raises(SpecError, match=re.escape(says)):
        with_own_rows(load_spec(OTA), CASES / case)
