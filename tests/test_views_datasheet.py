"""The datasheet writer (dunrake.views.datasheet): signoff's report read back, the bench figures, the
predicted-against-schematic-against-extracted table, and the text. The signoff report in
tests/fixtures/signoff_ota_wrist is the folder `signoff run signoff/ota.toml -D cfg=wrist` wrote on
commit f1d2acc (report.json, spec/table.md, spec/values.csv), copied as it was. Nothing is simulated."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dunrake.bench.figures import figure
from dunrake.views import datasheet as ds

FIXTURE = Path(__file__).parent / "fixtures" / "signoff_ota_wrist"
PUMP_PREDICTION = Path(__file__).parent.parent / "designs" / "wrist" / "pump" / "prediction.md"


def test_signoff_report_is_read_back():
    report = ds.read_signoff(FIXTURE)
    assert (report.name, report.version, report.verdict) == ("ota-wrist", "1.6c", "PASS")
    assert report.table.startswith("| Row | Limit | Worst |")
    found = {(row, where): value for row, where, value, _ in report.values}
    assert found[("ugb", "ss_1v62_85")] == pytest.approx(20.44851)
    assert len([v for v in report.values if v[0] == "ugb_mismatch"]) == 30


def _copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


def test_a_missing_report_names_the_file(tmp_path):
    with pytest.raises(ds.DatasheetError, match=r"report\.json: no signoff report"):
        ds.read_signoff(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda f: (f / "report.json").write_text("{not json"), r"report\.json: not JSON"),
    (lambda f: (f / "report.json").write_text(json.dumps({"name": "ota-wrist", "version": "1.6c"})),
     r"key verdict missing"),
    (lambda f: (f / "spec" / "table.md").write_text("| Limit | Row |\n"), r"table\.md: first line"),
    (lambda f: (f / "spec" / "table.md").unlink(), r"table\.md: no specification table"),
    (lambda f: (f / "spec" / "values.csv").write_text("row,where,value,unit\nugb,tt,fast,MHz\n"),
     r"values\.csv: line 2: value 'fast' is not a number"),
    (lambda f: (f / "spec" / "values.csv").write_text("row,where,value,unit\nugb,tt,nan,MHz\n"),
     r"values\.csv: line 2: value 'nan' is not finite"),
])
def test_a_garbled_signoff_run_fails_naming_file_and_key(tmp_path, edit, message):
    folder = _copy(tmp_path)
    edit(folder)
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_signoff(folder)


def test_bench_csv_is_read_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "bench.csv"
    good.write_text("corner,sample,figure,value\ntt,,ugb_mhz,23.9\ntt,3,offset_mv,-1.5\n")
    figures = ds.read_bench_csv(good)
    assert figures[("tt", "")]["ugb_mhz"] == 23.9 and figures[("tt", "3")]["offset_mv"] == -1.5
    bad = tmp_path / "bad.csv"
    bad.write_text("corner,sample,figure,value\ntt,,ugb_mhz,fast\n")
    with pytest.raises(ds.DatasheetError, match=r"bad\.csv: line 2: ugb_mhz = 'fast' is not a number"):
        ds.read_bench_csv(bad)
    with pytest.raises(ds.DatasheetError, match="no bench figures"):
        ds.read_bench_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("predicted, extracted, shown", [(66.0, 65.5, "-0.50 dB"), (65.5, 66.0, "+0.50 dB")])
def test_three_way_gives_extracted_minus_predicted_in_either_order(predicted, extracted, shown):
    table = ds.three_way((figure("dc_gain_db", "ac"),), ("tt",), {"tt": {"dc_gain_db": predicted}},
                         {"tt": {"dc_gain_db": 66.2}}, {"tt": {"dc_gain_db": extracted}})
    assert f"| {shown} |" in table


def test_three_way_percent_is_against_the_prediction():
    """Hand calculation: 20.449 MHz extracted against 21.095 predicted is -3.06 %."""
    table = ds.three_way((figure("ugb_mhz", "ac"),), ("ss_1v62_85",), {"ss_1v62_85": {"ugb_mhz": 21.095}},
                         {}, {"ss_1v62_85": {"ugb_mhz": 20.449}})
    assert "| -3.06 % |" in table and "| - | 20.449 |" in table      # no schematic figure: a dash


def test_per_corner_table_reads_signoff_values():
    table = ds.per_corner(ds.read_signoff(FIXTURE), ("ugb", "no_such_row"), ("tt", "ss_1v62_85", "ff_1v98_m40"))
    assert "| ugb | MHz | 23.949 | 20.449 | 28.896 |" in table and "no_such_row" not in table


def test_pump_prediction_is_read_from_the_sizing_table(tmp_path):
    found = ds.read_pump_prediction(PUMP_PREDICTION)
    assert found["tt"]["vexe_v"] == pytest.approx(4.680) and set(found) == {"tt", "ss_1v62_85", "ff_1v98_m40"}
    garbled = tmp_path / "prediction.md"
    garbled.write_text(ds.PUMP_PREDICTION_HEAD + " x |\n|---|---|---|---|\n| tt | 1.8 | 7.8 | high |\n")
    with pytest.raises(ds.DatasheetError, match="V_EXE is not a number"):
        ds.read_pump_prediction(garbled)
    garbled.write_text("no table\n")
    with pytest.raises(ds.DatasheetError, match="no table whose head"):
        ds.read_pump_prediction(garbled)


def test_the_text_names_every_run_and_keeps_signoffs_verdict():
    report = ds.read_signoff(FIXTURE)
    note = lambda cmd: ds.RunNote(cmd, "f1d2acc")
    sheet = ds.Datasheet(
        block="ota", chip="wrist", title="OTA", made_by=note("dunrake views ota --cfg cfg/wrist.toml --datasheet"),
        signoff_run=note("signoff run signoff/ota.toml -D cfg=wrist"), report=report,
        pins=ds.pins_of(("vdd", "vss", "inp", "inn", "out", "ibias"),
                        {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "out": "out", "ibias": "in"}),
        conditions="Load 1 pF.", corners=("tt", "ss_1v62_85", "ff_1v98_m40"), nominal_rows=("ugb",),
        comparison="(table)", comparison_runs=(note("dunrake bench ota --netlist schematic"),),
        extracted_from="signoff's run above", model="(model)",
        plots=(ds.Plot("bode.png", "Bode", note("dunrake bench ota --netlist extracted")),), not_run=("noise",))
    text = ds.datasheet_text(sheet)
    assert text.splitlines()[0].startswith("<!-- generated by `dunrake views ota --cfg cfg/wrist.toml --datasheet`")
    assert "verdict PASS for ota-wrist" in text and "| inp | in | non-inverting input |" in text
    assert "![Bode](datasheet/bode.png)" in text
    assert "The extracted column: signoff's run above." in text
    assert "Bode: `dunrake bench ota --netlist extracted` on commit f1d2acc." in text
    assert report.table.splitlines()[2] in text


def test_a_port_without_a_description_is_refused():
    with pytest.raises(ds.DatasheetError, match=r"ports \['vref'\]"):
        ds.pins_of(("vdd", "vref"), {"vdd": "inout", "vref": "in"})


def _git(folder, *args):
    return subprocess.run(["git", *args], cwd=folder, capture_output=True, text=True, check=True)


def test_the_datasheet_names_a_commit_only_on_a_clean_tree(tmp_path, monkeypatch):
    from dunrake.views.runs import git_commit
    _git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    _git(tmp_path, "add", "a.txt")
    _git(tmp_path, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "a")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "x.log").write_text("runs write here\n")          # build/ never counts
    (tmp_path / "designs" / "wrist" / "ota" / "datasheet").mkdir(parents=True)   # nor a datasheet just written
    (tmp_path / "designs" / "wrist" / "ota" / "datasheet.md").write_text("# OTA\n")
    (tmp_path / "designs" / "wrist" / "ota" / "datasheet" / "bode.png").write_bytes(b"png")
    assert re.fullmatch(r"[0-9a-f]{7,40}", git_commit())
    (tmp_path / "designs" / "wrist" / "ota" / "views").mkdir()
    (tmp_path / "designs" / "wrist" / "ota" / "views" / "ota.sym").write_text("v {}\n")   # a view is a change
    with pytest.raises(ValueError, match=r"designs/wrist/ota/views/ota\.sym"):
        git_commit()
    (tmp_path / "designs" / "wrist" / "ota" / "views" / "ota.sym").unlink()
    (tmp_path / "a.txt").write_text("changed\n")
    with pytest.raises(ValueError, match=r"the tree has changes \(a\.txt"):
        git_commit()


def test_the_model_check_is_embedded_without_its_own_head(tmp_path):
    from dunrake.views.sheets import model_section as _model_section
    (tmp_path / "model_check.md").write_text("<!-- generated by `dunrake views ota` -->\n# OTA model\n\n| a |\n")
    text = _model_section(tmp_path, ds.RunNote("dunrake views ota --cfg cfg/wrist.toml", "f1d2acc"))
    assert "# OTA model" not in text and "<!--" not in text and text.endswith("| a |\n")
    (tmp_path / "model_check.md").write_text("| a |\n")
    with pytest.raises(ds.DatasheetError, match="not the model check"):
        _model_section(tmp_path, ds.RunNote("x", "f1d2acc"))


# SPREAD OVER MISMATCH

def _spread_figures(ugb_ss, supply_ss):
    figures = {("ss_1v62_85", ""): {"ugb_mhz": 21.8, "supply_current_ua": 22.9}}
    for k, (u, s) in enumerate(zip(ugb_ss, supply_ss), 1):
        figures[("ss_1v62_85", str(k))] = {"ugb_mhz": u, "supply_current_ua": s, "phase_margin_deg": 67.0,
                                          "dc_gain_db": 65.0}
    return figures


PREDICTED = {"ss_1v62_85": {"ugb_mhz": 21.5, "ugb_sigma_mhz": 1.0, "supply_current_ua": 23.0,
                            "supply_sigma_ua": 1.0, "phase_margin_deg": 67.0, "phase_margin_sigma_deg": 1.0,
                            "dc_gain_db": 65.0, "dc_gain_sigma_db": 0.2}}


@pytest.mark.parametrize("order", [+1, -1])
def test_the_spread_table_holds_the_samples_sigma_within_30_percent(order):
    """Samples 20 and 22 MHz: sigma sqrt(2), 41 % over a predicted 1.0 (outside); 22 and 23.6 uA:
    sigma 1.131, 13 % over (inside); the least, greatest and mean + 3 sigma of the supply by hand."""
    from dunrake.views.datasheet import spread_table
    table = spread_table(PREDICTED, _spread_figures((20.0, 22.0)[::order], (22.0, 23.6)[::order]), ("ss_1v62_85",))
    rows = {cells[0]: cells for cells in ([c.strip() for c in line.strip("|").split("|")]
                                          for line in table.splitlines()[2:])}
    ugb, supply = rows["ugb_mhz"], rows["supply_current_ua"]
    assert ugb[-2] == "+41.4 %" and ugb[-1] == "outside" and ugb[8] == "20.000" and ugb[9] == "22.000"
    assert supply[-2] == "+13.1 %" and supply[-1] == "inside"
    assert float(supply[10]) == pytest.approx(22.8 + 3 * 1.6 / 2 ** 0.5, abs=1e-3)     # the mean + 3 sigma
    assert float(ugb[10]) == pytest.approx(21.0 - 3 * 2 ** 0.5, abs=1e-3)               # the mean - 3 sigma
    assert rows["phase_margin_deg"][-1] == "not held"


def test_the_spread_table_just_inside_and_just_past_the_tolerance():
    from dunrake.views.datasheet import spread_table
    for sigma, verdict in ((1.3 - 1e-6, "inside"), (1.3 + 1e-6, "outside")):
        half = sigma / 2 ** 0.5
        table = spread_table(PREDICTED, _spread_figures((21.0 - half, 21.0 + half), (22.0, 23.0)), ("ss_1v62_85",))
        assert f"| {verdict} |" in [line for line in table.splitlines() if line.startswith("| ugb_mhz")][0]


def test_the_spread_table_refuses_a_prediction_without_the_corners_sigma():
    from dunrake.views.datasheet import DatasheetError, spread_table
    predicted = {"ss_1v62_85": {k: v for k, v in PREDICTED["ss_1v62_85"].items() if k != "supply_sigma_ua"}}
    with pytest.raises(DatasheetError, match=r"corners.ss_1v62_85.supply_sigma_ua missing where 2 samples ran"):
        spread_table(predicted, _spread_figures((20.0, 22.0), (22.0, 23.0)), ("ss_1v62_85",))
    # a corner without samples is left out, not a zero
    assert spread_table(PREDICTED, {("tt", ""): {"ugb_mhz": 25.0}}, ("tt",)).count("\n") == 2


# DIGITS: THE TABLE OF FIGURES'

def test_each_figure_is_printed_to_the_digits_of_the_table_of_figures():
    """dunrake/bench/figures.toml gives ugb_mhz and supply_current_ua of the ac deck three places and
    dc_gain_db two: the comparison prints each value to its own figure's places, and signoff's ugb row
    to those of ugb_mhz, the figure it judges."""
    from dunrake.bench.figures import figure
    gain, ugb = figure("dc_gain_db", "ac"), figure("ugb_mhz", "ac")
    table = ds.three_way((gain, ugb), ("tt",), {"tt": {"dc_gain_db": 66.3314, "ugb_mhz": 23.65}},
                         {"tt": {"dc_gain_db": 66.0, "ugb_mhz": 0.0031319}}, {})
    lines = {line.split("|")[1].strip(): line for line in table.splitlines()[2:]}
    assert f"| {66.3314:.{gain.digits}f} | {66.0:.{gain.digits}f} | - |" in lines["dc_gain_db"]
    assert f"| {23.65:.{ugb.digits}f} | {0.0031319:.{ugb.digits}f} | - |" in lines["ugb_mhz"]
    assert (gain.digits, ugb.digits) == (2, 3) and "| 66.33 | 66.00 |" in lines["dc_gain_db"]
    per_corner = ds.per_corner(ds.read_signoff(FIXTURE), ("ugb",), ("ss_1v62_85",))
    assert f"| ugb | MHz | {20.44851:.{ugb.digits}f} |" in per_corner


# ---- the OTA's start-up sentence in its operating conditions

CORNERS = ("tt", "ss_1v62_85", "ff_1v98_m40")


def _startup_report(ramp: tuple, release: tuple) -> ds.SignoffReport:
    values = tuple((row, corner, value, "us") for row, figures in (("startup_ramp", ramp), ("startup_release", release))
                   for corner, value in zip(CORNERS, figures) if value is not None)
    return ds.SignoffReport(Path("."), "ota-wrist", "1.6c", "PASS", "| Row |\n", values)


@pytest.mark.parametrize("ramp, release, says", [
    ((6.11, 5.89, 6.62), (0.21, 0.33, 0.15), ("from 6.62 us after the start", "from 0.33 us after a release")),
    ((6.62, 6.11, 5.89), (0.33, 0.15, 0.21), ("from 6.62 us after the start", "from 0.33 us after a release"))])
def test_the_start_up_sentence_takes_the_greatest_over_the_corners_in_either_order(ramp, release, says):
    from dunrake.views.ota_sheet import start_up_sentence
    text = start_up_sentence(_startup_report(ramp, release), CORNERS)
    assert all(part in text for part in says), text
    assert "reference from vdd" in text and "5 mV" in text and "1 us supply ramp" in text


def test_the_start_up_sentence_fails_without_a_row_at_a_corner():
    from dunrake.views.ota_sheet import start_up_sentence
    with pytest.raises(ds.DatasheetError, match="row startup_release not at every corner"):
        start_up_sentence(_startup_report((6.1, 5.9, 6.6), (0.2, None, 0.1)), CORNERS)


def test_the_ota_conditions_say_the_figures_hold_at_exactly_1_ua_and_no_tolerance():
    from dunrake.config import load_chip
    from dunrake.views.ota_sheet import ota_conditions
    chip = load_chip(Path(__file__).resolve().parent.parent / "cfg" / "wrist.toml")
    text = ota_conditions(chip, _startup_report((6.1, 5.9, 6.6), (0.2, 0.3, 0.1)), CORNERS)
    assert "Every figure is taken with exactly 1 uA into ibias; no tolerance of the reference current is covered." in text
    assert "from 6.60 us after the start of a 1 us supply ramp" in text
