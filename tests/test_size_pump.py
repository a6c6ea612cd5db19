"""The pump's sizing: the kit's MIM parameters at each corner, the least pumping capacitor that
meets both V_EXE rows by eq. 8 with its margin, the schematic it writes."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from dunrake.config import load_chip
from dunrake.size import pump as sizing
from dunrake.spec import load_spec
from dunrake.theory import pump as theory

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "signoff" / "pump.limits.toml")


def targets() -> sizing.PumpTargets:
    return sizing.targets_of(load_chip(ROOT / "cfg" / "wrist.toml"), SPEC)


def with_least(row: str, least: float) -> sizing.PumpTargets:
    """The targets with one V_EXE row's least value changed."""
    t = targets()
    return replace(t, vexe_rows=tuple((name, corner, least if name == row else value)
                                      for name, corner, value in t.vexe_rows))


def test_the_targets_are_the_specification_rows():
    t = targets()
    assert t.vexe_rows == (("vexe_typical", "tt", 4.3), ("vexe_slow", "ss_1v62_85", 3.9))
    assert (t.c_load, t.clock, t.typical) == (0.6e-12, 5e3, "tt")


def test_mim_parameters_of_each_corner_from_the_kit():
    """2.0, 1.78 and 2.23 fF/um2 with a width offset of 0.15, 0.055 and 0.245 um (tt, ss, ff)."""
    found = {m.corner: (m.ca, m.dw) for m in (sizing.mim_corner(c) for c in SPEC.corners)}
    assert found["tt"] == pytest.approx((2.0e-15, 0.15))
    assert found["ss_1v62_85"] == pytest.approx((1.78e-15, 0.055))
    assert found["ff_1v98_m40"] == pytest.approx((2.23e-15, 0.245))


def test_the_least_capacitor_meets_both_rows_and_one_unit_less_misses(monkeypatch):
    """The rows' own edge, with the floor of RATIO_MIN C_L taken away (it binds at 17 units)."""
    monkeypatch.setattr(sizing, "RATIO_MIN", 0.0)
    corners = tuple(sizing.mim_corner(c) for c in SPEC.corners)
    pred = sizing.size_units(targets(), corners)
    assert not sizing.shortfalls(pred, targets())
    assert sizing.shortfalls(sizing.predict(pred.units - 1, corners, targets()), targets())
    # a hand calculation at the slow corner: C = units x 1.78 fF x (15 + 0.055)^2, eq. 8 at 1.62 V
    c_ss = pred.units * 1.78e-15 * (15.055 ** 2)
    ss = next(p for p in pred.corners if p.corner == "ss_1v62_85")
    assert ss.c_cp_pf == pytest.approx(c_ss * 1e12, rel=1e-9)
    assert ss.vexe_v == pytest.approx(3 * 1.62 / (1 + 2 * 0.6e-12 / c_ss), rel=1e-9)
    assert pred.mim_area_um2 == 4 * pred.units * 225


@pytest.mark.parametrize("row, least, named", [("vexe_typical", 5.3, "vexe_typical at tt"),
                                               ("vexe_slow", 4.8, "vexe_slow at ss_1v62_85")])
def test_a_level_no_capacitor_reaches_names_its_row(row, least, named):
    corners = tuple(sizing.mim_corner(c) for c in SPEC.corners)
    with pytest.raises(sizing.SizingError, match=f"meets {named}"):
        sizing.size_units(with_least(row, least), corners)


def test_the_capacitor_stays_at_ratio_min_loads_or_more():
    """With rows any capacitor meets, the least one is the first at RATIO_MIN (13) C_L at tt."""
    corners = tuple(sizing.mim_corner(c) for c in SPEC.corners)
    pred = sizing.size_units(with_least("vexe_slow", 1.0), corners)
    assert pred.c_cp_nominal_pf >= sizing.RATIO_MIN * 0.6
    assert sizing.predict(pred.units - 1, corners, targets()).c_cp_nominal_pf < sizing.RATIO_MIN * 0.6


def test_a_margin_just_inside_and_just_past():
    corners = tuple(sizing.mim_corner(c) for c in SPEC.corners)
    pred = sizing.size_units(targets(), corners)
    tt = next(p for p in pred.corners if p.corner == "tt").vexe_v
    assert not [m for m in sizing.shortfalls(pred, with_least("vexe_typical", tt / (1 + sizing.MARGIN) - 1e-6))
                if "typical" in m[0]]
    assert [m for m in sizing.shortfalls(pred, with_least("vexe_typical", tt / (1 + sizing.MARGIN) + 1e-6))
            if "typical" in m[0]]


def _with_figures(tt_v: float, ss_v: float) -> sizing.Prediction:
    """A prediction of V_EXE tt_v at tt and ss_v at ss_1v62_85, the rest of it left at zero."""
    return sizing.Prediction(17, 0.0, 0.0, (sizing.CornerPrediction("tt", 1.8, 0.0, tt_v, 0.0),
                                            sizing.CornerPrediction("ss_1v62_85", 1.62, 0.0, ss_v, 0.0)))


@pytest.mark.parametrize("margin, ratio", [(sizing.MARGIN, None), (sizing.EXTRACTED_MARGIN, 0.95)])
def test_a_figure_over_its_row_but_under_the_margin_is_a_miss(margin, ratio):
    """vexe_typical, 4.3 V at tt: with 3 % (eq. 8 alone) a figure must reach 4.3 x 1.03 = 4.429 V; with 2 %
    and a ratio of 0.95, 4.3 x 1.02 / 0.95 = 4.61684 V of eq. 8. A figure a thousandth over the row is a
    miss naming the row with margin; at the row with margin it is met, a millionth over it too. The slow
    row, 3.9 V, is met by 5 V in each case. A margin taken off the row (least x (1 - margin)) fails this."""
    ratios = None if ratio is None else {"tt": ratio, SS: ratio}
    scale = 1.0 if ratio is None else ratio
    bound = 4.3 * (1 + margin)
    over_row = _with_figures(4.3 * 1.001 / scale, 5.0)
    [miss] = sizing.shortfalls(over_row, targets(), ratios, margin)
    assert miss == ("vexe_typical at tt", pytest.approx(4.3043), pytest.approx(bound))
    for figure in (bound, bound * (1 + 1e-6)):
        assert not sizing.shortfalls(_with_figures(figure / scale, 5.0), targets(), ratios, margin), figure


def test_a_garbled_cap_file_fails_naming_it(tmp_path, monkeypatch):
    from dunrake import spec as spec_module
    bad = tmp_path / "parameters_cap_nom.spice"
    bad.write_text(".param sw_cap_mim_ca = 2e-15\n")
    real = spec_module.model_lines

    def lines(corner, mismatch=False, pdk="sky130A"):
        return "\n".join(f".include {bad}" if "parameters_cap_" in line else line
                         for line in real(corner, mismatch, pdk).splitlines()) + "\n"
    monkeypatch.setattr(spec_module, "model_lines", lines)
    with pytest.raises(sizing.MimError, match=r"parameters_cap_nom.spice: sw_cap_mim_ca: no `.param"):
        sizing.mim_corner(SPEC.corner("tt"))


def test_size_pump_writes_the_schematic_and_its_bench(tmp_path):
    for name in ("cfg", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name)
    run = subprocess.run([sys.executable, "-m", "dunrake", "size", "pump", "--cfg", "cfg/tilt.toml"], cwd=tmp_path,
                         capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 0, run.stderr
    netlist = (tmp_path / "build/tilt/pump/pump.spice").read_text()
    assert "generated by `dunrake size pump --cfg cfg/tilt.toml`" in netlist.splitlines()[0]
    assert ".subckt pump vdd vss clk vexe" in netlist
    # stage 1's NMOS in a p-well on vss, stage 2's on pwell2; one output switch, gated by b1, its n-well
    # on well; stage 1's PMOS in their own n-well well1; no output capacitor
    assert "XMN1A a1 b1 vdd vss sky130_fd_pr__nfet_g5v0d10v5" in netlist
    assert "XMN2A a2 b2 mid pwell2 sky130_fd_pr__nfet_g5v0d10v5" in netlist
    assert "XMP2A vexe b1 a2 well sky130_fd_pr__pfet_g5v0d10v5" in netlist
    assert "XMP2B" not in netlist and "XMP1A mid b1 a1 well1 sky130_fd_pr__pfet_g5v0d10v5" in netlist
    assert not [line for line in netlist.splitlines() if line.startswith("XC") and " vexe " in f" {line} "]
    bench = (tmp_path / "build/tilt/benches/pump_load.sp").read_text()
    assert bench.splitlines()[0].startswith("* Pump load bench") and "Xdut vdd vss clk vexe pump" in bench
    assert "roff=1e18" in bench and bench.count(".control") == 1


# AFTER EXTRACTION: the units from the ratios, the record, the command

CASES = ROOT / "tests" / "cases"
SS = "ss_1v62_85"


def mims() -> tuple[sizing.MimCorner, ...]:
    return tuple(sizing.mim_corner(c) for c in SPEC.corners)


def eq8(units: int, corner: str) -> float:
    return next(p.vexe_v for p in sizing.predict(units, mims(), targets()).corners if p.corner == corner)


def test_a_ratio_that_meets_the_margin_by_a_hair_and_one_that_misses_it_by_a_hair():
    """At 20 units, the slow corner's ratio that puts eq. 8 times it exactly at 3.9 V + 2 %: a hair
    over keeps 20 units, a hair under takes 21."""
    edge = 3.9 * (1 + sizing.EXTRACTED_MARGIN) / eq8(20, SS)
    for ratio, units in ((edge * (1 + 1e-9), 20), (edge * (1 - 1e-9), 21)):
        schematic, chosen = sizing.size_with_loss(targets(), mims(), {"tt": 1.0, SS: ratio})
        assert (schematic.units, chosen.units) == (17, units), ratio


def test_unequal_ratios_at_the_two_corners_the_worst_binds_in_either_order():
    """0.92 at tt takes 20 units (tt binds), 0.92 at ss_1v62_85 takes 24 (ss binds); the order in which
    the corners are given changes nothing, and one unit fewer misses the row of the low ratio."""
    for low, units, row in (("tt", 20, "vexe_typical at tt"), (SS, 24, f"vexe_slow at {SS}")):
        high = SS if low == "tt" else "tt"
        for ratios in ({low: 0.92, high: 0.97}, {high: 0.97, low: 0.92}):
            _, chosen = sizing.size_with_loss(targets(), mims(), ratios)
            assert chosen.units == units, ratios
            fewer = sizing.shortfalls(sizing.predict(units - 1, mims(), targets()), targets(), ratios,
                                      sizing.EXTRACTED_MARGIN)
            assert [miss[0] for miss in fewer] == [row], ratios


def test_ratios_that_ask_less_never_go_below_the_schematic_count():
    """At a ratio of 1 the 2 % margin would take 14 units (eq. 8: 4.008 V at ss_1v62_85 against 3.978 V);
    the schematic sizing's 17 (RATIO_MIN C_L) stand."""
    assert not sizing.shortfalls(sizing.predict(14, mims(), targets()), targets(), {"tt": 1.0, SS: 1.0},
                                 sizing.EXTRACTED_MARGIN)
    schematic, chosen = sizing.size_with_loss(targets(), mims(), {"tt": 1.0, SS: 1.0})
    assert schematic.units == chosen.units == 17


def test_a_hand_calculation_of_the_units_from_a_ratio():
    """Worked example: ratio 0.90 at ss_1v62_85, 1.00 at tt, C_L 0.6 pF.
    ss_1v62_85 from the kit's cap file: 1.78 fF/um2 and a width offset of 0.055 um, so a 15 um unit is
    1.78 fF x (15 + 0.055)^2 = 1.78 x 226.653 = 403.44 fF. vexe_slow asks 3.9 V x 1.02 = 3.978 V of
    0.90 x eq. 8 = 0.90 x 3 x 1.62 / (1 + 2 x 0.6 pF / C_CP) = 4.374 V / (1 + 1.2 pF / C_CP), so
    1 + 1.2 pF / C_CP <= 4.374 / 3.978 = 1.09955, C_CP >= 1.2 pF / 0.09955 = 12.055 pF, and
    12.055 pF / 403.44 fF = 29.88: 30 units. Check: 29 units, 11.700 pF, give 3.967 V (missed);
    30 units, 12.103 pF, give 3.9795 V (met). At tt 30 units are 30 x 2.0 fF x 15.15^2 = 13.771 pF,
    eq. 8 5.4 / (1 + 1.2 / 13.771) = 4.967 V, over 4.3 V x 1.02 = 4.386 V."""
    _, chosen = sizing.size_with_loss(targets(), mims(), {"tt": 1.0, SS: 0.90})
    assert chosen.units == 30
    ss = next(p for p in chosen.corners if p.corner == SS)
    assert ss.c_cp_pf == pytest.approx(12.103, abs=1e-3) and 0.90 * ss.vexe_v == pytest.approx(3.9795, abs=1e-4)


def test_ratios_no_capacitor_reaches_name_the_row():
    with pytest.raises(sizing.SizingError, match=f"meets vexe_slow at {SS}: .* by eq. 8 times the extracted ratio"):
        sizing.size_with_loss(targets(), mims(), {"tt": 1.0, SS: 0.80})


def test_the_record_reads_back_as_written(tmp_path):
    loss = sizing.Loss(15, 16, {"tt": 0.987654, SS: 0.975}, {"tt": 4.54, SS: 3.954})
    path = tmp_path / "pump_extracted.toml"
    path.write_text(sizing.loss_text(loss, "generated by `dunrake size pump --extracted --cfg cfg/wrist.toml`"))
    assert path.read_text().startswith("# generated by `dunrake size pump --extracted")
    assert sizing.read_loss(path, ("tt", SS)) == replace(loss, source=str(path))


@pytest.mark.parametrize("case, says", [
    ("pump_extracted_garbled.toml", "ratio.ss_1v62_85 = 92 %: not TOML"),
    ("pump_extracted_missing_key.toml", "ratio.ss_1v62_85 = <missing>: not a number"),
    ("pump_extracted_string_ratio.toml", 'ratio.tt = "0.97": not a number'),
])
def test_a_record_that_is_garbled_misses_a_key_or_holds_a_word_fails_naming_file_and_key(case, says):
    with pytest.raises(sizing.RecordError) as found:
        sizing.read_loss(CASES / case, ("tt", SS))
    assert str(found.value).startswith(f"{CASES / case}: ") and says in str(found.value)


@pytest.mark.parametrize("text, says", [
    ("units_measured = 15\nunits_chosen = 15\nmargin = 0.02\n", "margin = 0.02: not a key of the record"),
    ("units_measured = 0\n", "units_measured = 0: not a whole count of units from 1 to 64"),
    ("units_measured = 15\nunits_chosen = 15\n[ratio]\ntt = 1.2\n", "ratio.tt = 1.2: not a number over 0 and up to 1.1"),
    ("units_measured = 15\nunits_chosen = 15\n[ratio]\ntt = 0.9\nss_1v62_85 = 0.9\nff_1v98_m40 = 0.9\n",
     "ratio.ff_1v98_m40 = 0.9: not a corner of a V_EXE row (tt, ss_1v62_85)"),
])
def test_a_record_with_a_wrong_key_or_value_fails_naming_it(tmp_path, text, says):
    path = tmp_path / "pump_extracted.toml"
    path.write_text(text)
    with pytest.raises(sizing.RecordError, match=re.escape(f"{path}: {says}")):
        sizing.read_loss(path, ("tt", SS))


@pytest.mark.parametrize("ratio", [1.1, 1e-9])
def test_a_record_ratio_at_the_ceiling_or_just_over_zero_is_read(tmp_path, ratio):
    path = tmp_path / "pump_extracted.toml"
    path.write_text(f"units_measured = 15\nunits_chosen = 15\n[ratio]\ntt = {ratio!r}\nss_1v62_85 = 0.97\n"
                    "[vexe_v]\ntt = 4.5\nss_1v62_85 = 3.9\n")
    assert sizing.read_loss(path, ("tt", SS)).ratios == {"tt": ratio, SS: 0.97}
    assert sizing.RATIO_CEILING == 1.1


@pytest.mark.parametrize("ratio", [1.1001, 0.0])
def test_a_record_ratio_just_past_the_ceiling_or_at_zero_fails_naming_it(tmp_path, ratio):
    path = tmp_path / "pump_extracted.toml"
    path.write_text(f"units_measured = 15\nunits_chosen = 15\n[ratio]\ntt = {ratio!r}\nss_1v62_85 = 0.97\n"
                    "[vexe_v]\ntt = 4.5\nss_1v62_85 = 3.9\n")
    with pytest.raises(sizing.RecordError, match=re.escape(f"{path}: ratio.tt = {ratio!r}: not a number over 0 "
                                                           "and up to 1.1")):
        sizing.read_loss(path, ("tt", SS))


def test_a_ratio_that_is_not_its_vexe_over_eq8_fails_naming_the_key():
    """The case's ratios are its V_EXE over eq. 8 with 15 units; with 16 units measured they are not."""
    loss = sizing.read_loss(CASES / "pump_extracted_wrist.toml", ("tt", SS))
    sizing.check_loss(loss, targets(), mims())
    with pytest.raises(sizing.RecordError, match=re.escape(f"{CASES / 'pump_extracted_wrist.toml'}: ratio.tt = 0.97: "
                                                           "not vexe_v.tt over eq. 8 with units_measured = 16")):
        sizing.check_loss(replace(loss, units_measured=16), targets(), mims())


def _project(folder: Path) -> Path:
    for name in ("cfg", "signoff"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def _dunrake(args, cwd, path: Path | None = None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    if path is not None:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "dunrake", *args], cwd=cwd, capture_output=True, text=True, env=env)


def test_size_pump_sizes_with_the_record_and_says_so(tmp_path):
    project = _project(tmp_path)
    (project / "designs/wrist/pump").mkdir(parents=True)
    shutil.copy(CASES / "pump_extracted_wrist.toml", project / "designs/wrist/pump/pump_extracted.toml")
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], project)
    assert run.returncode == 0, run.stderr
    assert "XC1A a1 pha sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=24 mult=24" in (project / "build/wrist/pump/pump.spice").read_text()
    text = (project / "build/wrist/pump/prediction.md").read_text()
    assert "designs/wrist/pump/pump_extracted.toml sha256:" in text.splitlines()[0]
    assert ("Sized after extraction: designs/wrist/pump/pump_extracted.toml records the V_EXE of the load deck on the "
            "extracted netlist over eq. 8, both with 15 units: 0.9700 at tt, 0.9200 at ss_1v62_85.") in text
    assert ("meets every V_EXE row with 2 % is 24 units, never below the schematic sizing's 17 (eq. 8 with 3 %, "
            "C_CP at 13 C_L or more).") in text
    assert "The ratios were measured with 15 units, not 24" in text


@pytest.mark.parametrize("case", ["pump_extracted_garbled.toml", "pump_extracted_missing_key.toml",
                                  "pump_extracted_string_ratio.toml"])
def test_size_pump_with_a_bad_record_exits_2_naming_file_and_key(tmp_path, case):
    project = _project(tmp_path)
    (project / "designs/wrist/pump").mkdir(parents=True)
    shutil.copy(CASES / case, project / "designs/wrist/pump/pump_extracted.toml")
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], project)
    assert run.returncode == 2, run.stderr
    assert run.stderr.startswith("dunrake size pump: designs/wrist/pump/pump_extracted.toml: ratio.")
    assert not (project / "build").exists()


def test_size_pump_extracted_without_a_layout_exits_2_naming_it(tmp_path):
    project = _project(tmp_path)
    assert _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], project).returncode == 0
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml", "--extracted"], project)
    assert run.returncode == 2
    assert ("build/wrist/pump/pump.gds: not built yet; run `dunrake layout pump --cfg cfg/wrist.toml` first"
            in run.stderr)
    assert not (project / "build/runs").exists() and not (project / "designs").exists()


# THE COMMAND WITH A STAND-IN FOR `signoff extract`: no Magic; the stand-in writes a given netlist

def _fake_signoff(folder: Path, netlist: str) -> Path:
    """A `signoff` on PATH that writes netlist as pump.spice into its --to folder, as extraction does."""
    (folder / "bin").mkdir()
    (folder / "extracted.spice").write_text(netlist)
    script = folder / "bin/signoff"
    script.write_text(f"#!{sys.executable}\nimport pathlib, shutil, sys\n"
                      "to = pathlib.Path(sys.argv[sys.argv.index('--to') + 1])\nto.mkdir(parents=True, exist_ok=True)\n"
                      f"shutil.copy({str(folder / 'extracted.spice')!r}, to / 'pump.spice')\n")
    script.chmod(0o755)
    return folder / "bin"


def _pump_netlist(units: int) -> str:
    """A pump of resistors with the four pumping capacitors drawn as units, as Magic writes them."""
    lines = ["* pump, a stand-in for an extracted netlist", ".subckt pump vdd vss clk vexe", "R1 vdd vexe 1k"]
    for k, (top, bottom) in enumerate((("a1", "pha"), ("b1", "phb"), ("a2", "pha"), ("b2", "phb"))):
        lines += [f"X{k}_{u} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=15 w=15" for u in range(units)]
        lines.append(f"R{top} {top} vss 1k")
    return "\n".join(lines + ["Rpha pha vss 1k", "Rphb phb vss 1k", ".ends pump"]) + "\n"


def _fake_deck(project: Path, vexe_per_vdd: float) -> None:
    """A load deck of a tenth of a second's work whose V_EXE is vexe_per_vdd times the corner's vdd."""
    figures = {"vexe_change_pct": 1e-4, "load_pf": 0.6, "clock_khz": 5.0, "supply_current_ua": 0.05,
               "mos_stress_v": 4.0, "junction_forward_v": 0.2, "junction_forward_startup_v": 0.3}
    (project / "build/wrist/benches/pump_load.sp").write_text("\n".join(
        ["* a pump load deck for the tests", ".param period = 200u", "Vdd vdd 0 {vdd}", "Xdut vdd 0 0 vexe pump",
         "Rload vexe load 1k", "Cload load 0 1n", ".control", "set num_threads=1", "tran 10u 6000u",
         f"let vexe_v = {vexe_per_vdd!r}*v(vdd)[length(time) - 1]"]
        + [f"let {name} = {value!r}" for name, value in figures.items()]
        + ["print vexe_v " + " ".join(figures), ".endc", ".end"]) + "\n")


@pytest.fixture
def drawn(tmp_path):
    """A copy of the project with wrist's pump sized (17 units) and a file standing for its layout."""
    project = _project(tmp_path / "project")
    assert _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], project).returncode == 0
    (project / "build/wrist/pump/pump.gds").write_bytes(b"a stand-in: the fake signoff does not read it")
    return project


def test_size_pump_extracted_refuses_a_layout_older_than_the_sizing(drawn, tmp_path):
    (drawn / "build/wrist/extracted").mkdir(parents=True)
    (drawn / "build/wrist/extracted/pump.spice").write_text(_pump_netlist(17))     # left by an earlier run
    bin_path = _fake_signoff(tmp_path, _pump_netlist(14))
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml", "--extracted"], drawn, bin_path)
    assert run.returncode == 2, run.stderr
    assert ("build/wrist/extracted/pump.spice: pumping capacitors of C1A 14, C1B 14, C2A 14, C2B 14 units, where "
            "build/wrist/pump/design.json has 17: the layout is not the sizing's; run `dunrake layout pump "
            "--cfg cfg/wrist.toml` first") in run.stderr
    assert not (drawn / "designs").exists()


@pytest.mark.parametrize("vexe_per_vdd, chosen", [(2.5, 17), (2.4, 21)])
def test_size_pump_extracted_records_the_ratios_and_the_units(drawn, tmp_path, vexe_per_vdd, chosen):
    """V_EXE 2.5 vdd: 4.5 V at tt and 4.05 V at ss_1v62_85, ratios 0.9615 and 0.9791 to eq. 8 with 17
    units (4.680 and 4.136 V); 17 hold. 2.4 vdd: 3.888 V at ss_1v62_85, ratio 0.9400, asks eq. 8 of
    3.978 / 0.9400 = 4.232 V there, C_CP 8.09 pF: 21 units; the plain sizing then reads the record
    and sizes 21."""
    _fake_deck(drawn, vexe_per_vdd)
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml", "--extracted"], drawn,
                   _fake_signoff(tmp_path, _pump_netlist(17)))
    assert run.returncode == 0, run.stderr
    record = (drawn / "designs/wrist/pump/pump_extracted.toml").read_text()
    assert record == (drawn / "build/wrist/pump/pump_extracted.toml").read_text()
    assert record.startswith("# generated by `dunrake size pump --extracted --cfg cfg/wrist.toml` from "
                             "build/wrist/pump/pump.gds sha256:")
    loss = sizing.read_loss(drawn / "designs/wrist/pump/pump_extracted.toml", ("tt", SS))
    assert (loss.units_measured, loss.units_chosen) == (17, chosen)
    assert loss.vexe_v == pytest.approx({"tt": vexe_per_vdd * 1.8, SS: vexe_per_vdd * 1.62})
    assert loss.ratios == pytest.approx({"tt": vexe_per_vdd * 1.8 / eq8(17, "tt"),
                                         SS: vexe_per_vdd * 1.62 / eq8(17, SS)}, abs=1e-6)
    line = next(line for line in run.stdout.splitlines() if line.startswith(f"| vexe_slow | {SS} | 3.9 |"))
    assert line.endswith(f"| {loss.ratios[SS]:.4f} | {100 * (vexe_per_vdd * 1.62 / 3.9 - 1):+.2f} % |"), line
    assert (f"C_CP holds: 17 units measured, 17 chosen." if chosen == 17 else
            f"C_CP changes from 17 to {chosen} units") in run.stdout
    again = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], drawn)
    assert again.returncode == 0, again.stderr
    assert f"m={chosen}" in (drawn / "build/wrist/pump/pump.spice").read_text().split("XC1A", 1)[1].splitlines()[0]


@pytest.mark.parametrize("vexe_ss, code", [(4.549923, 0), (4.550337, 1), (0.0, 1)])
def test_size_pump_extracted_takes_a_ratio_at_the_ceiling_and_refuses_one_past_it_or_at_zero(drawn, tmp_path,
                                                                                            vexe_ss, code):
    """Eq. 8 at ss_1v62_85 with 17 units is 4.136294 V: 4.549923 V over it is 1.1 to the record's six
    decimals, recorded (tt's ratio, 1.08, is lower, as 1.8 / 4.680301 is under 1.62 / 4.136294);
    4.550337 V is 1.1001, refused with exit 1 and no record; 0 V likewise."""
    _fake_deck(drawn, vexe_ss / 1.62)
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml", "--extracted"], drawn,
                   _fake_signoff(tmp_path, _pump_netlist(17)))
    assert run.returncode == code, run.stderr
    if code == 0:
        loss = sizing.read_loss(drawn / "designs/wrist/pump/pump_extracted.toml", ("tt", SS))
        assert loss.ratios[SS] == sizing.RATIO_CEILING
    else:
        assert (f"{SS}: ratio {round(vexe_ss / eq8(17, SS), 6):g}: not over 0 and up to 1.1; a run to look at"
                in run.stderr)
        assert not (drawn / "designs").exists()


def test_wiring_across_a_pumping_capacitor_is_dropped_in_either_order(tmp_path):
    """Magic's met4-over-met3 capacitance between a capacitor's plates goes, whichever plate it names
    first; capacitance from a plate to anything else stays."""
    extracted = tmp_path / "pump.spice"
    extracted.write_text("* a stand-in\nX0 a1 pha sky130_fd_pr__cap_mim_m3_1 l=15 w=15\nCw5 a1 pha 3.13e-13\n"
                         "C7 phb b2 3.1e-13\nC8 a1 vss 2e-15\nC9 a1 phb 1e-15\n")
    design = sizing.design_of(17)
    out, dropped = sizing.without_plate_overlap(extracted, design, tmp_path / "once.spice")
    assert dropped == ("Cw5 a1 pha 3.13e-13", "C7 phb b2 3.1e-13")
    assert out.read_text() == ("* a stand-in\nX0 a1 pha sky130_fd_pr__cap_mim_m3_1 l=15 w=15\nC8 a1 vss 2e-15\n"
                               "C9 a1 phb 1e-15\n")
