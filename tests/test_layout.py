"""The OTA layout generator: Magic draws, laygo2 places and routes, KLayout reads the GDS back.

These tests run Magic and KLayout; a missing tool fails them. They do not judge DRC or LVS (that
is signoff's: signoff run signoff/ota.toml -D cfg=... --only drc,lvs).
"""
import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dunrake.design import read_design
from dunrake.layout import LayoutError
from dunrake.layout.magic import run_magic
from dunrake.layout.ota import build_layout

CASES = Path(__file__).parent / "cases"

READ_GDS = """
import json
import klayout.db as db
ly = db.Layout()
ly.read(gds)
labels = []
for li in ly.layer_indexes():
    for s in ly.top_cell().shapes(li).each():
        if s.is_text():
            labels.append(s.text_string)
print("GDS " + json.dumps({"tops": [c.name for c in ly.top_cells()], "labels": labels}))
"""


def read_gds(gds: Path, tmp_path: Path) -> dict:
    """Top cells and top-cell labels of a GDS, read by KLayout in batch (klayout.db)."""
    exe = shutil.which("klayout")
    assert exe, "klayout is not on PATH: the GDS can't be read back"
    script = tmp_path / "read_gds.py"
    script.write_text(READ_GDS)
    proc = subprocess.run([exe, "-b", "-r", str(script), "-rd", f"gds={gds}"],
                          capture_output=True, text=True, timeout=120)
    line = next((ln for ln in proc.stdout.splitlines() if ln.startswith("GDS ")), None)
    assert proc.returncode == 0 and line, f"klayout could not read {gds}:\n{proc.stdout}\n{proc.stderr}"
    return json.loads(line[4:])


def test_first_cut_layout_has_top_cell_and_ports(tmp_path):
    design = read_design(CASES / "ota_first_cut_design.json")
    gds = build_layout(design, tmp_path / "ota")
    assert gds == tmp_path / "ota" / "ota.gds" and gds.is_file()
    assert (tmp_path / "ota" / "ota.mag").is_file()
    got = read_gds(gds, tmp_path)
    assert got["tops"] == ["ota"]
    assert sorted(got["labels"]) == sorted(design.ports)   # each port labelled once, nothing else


def test_magic_failure_names_log_and_keeps_previous_layout(tmp_path):
    design = read_design(CASES / "ota_first_cut_design.json")
    out = tmp_path / "ota"
    gds = build_layout(design, out)
    before = gds.read_bytes()
    # a device outside the matched pair, so that Magic itself is what fails
    first = next(d for d in design.devices if d.role != "input_pair")
    bogus = dataclasses.replace(design, devices=tuple(dataclasses.replace(d, model="sky130_fd_pr__nfet_bogus")
                                                      if d is first else d for d in design.devices))
    with pytest.raises(LayoutError) as err:
        build_layout(bogus, out)
    m = re.search(r"log (\S+)$", str(err.value))
    assert m, f"no log named in: {err.value}"
    log = Path(m.group(1))
    assert log.is_file() and "nfet_bogus" in log.read_text()
    assert gds.read_bytes() == before
    assert not list(out.glob(".build-*")), "scratch folder left behind"


def test_magic_not_on_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        run_magic("puts hello\n", tmp_path / "x.tcl", tmp_path / "x.log", cwd=tmp_path)


def test_the_input_pair_is_drawn_abba_between_dummies_in_one_ring(tmp_path):
    from dunrake.layout.ota import fixed_row, layout_design, plan_layout
    from dunrake.layout.primitives import make_primitives
    design = read_design(CASES / "ota_first_cut_design.json")      # M1 (inp), M2 (inn), 4 fingers each
    drawn, rows = layout_design(design)
    assert [[d.name for d in row] for row in rows] == [
        ["MDUM_input_pair_1", "M1_1", "M2_1", "M2_2", "M1_2", "MDUM_input_pair_2"]]
    units = {d.name: d for d in rows[0]}
    assert units["M1_1"].m == units["M2_2"].m == 2 and units["M1_1"].g == "inp" and units["M2_1"].g == "inn"
    assert {(d.d, d.g, d.s, d.b) for d in rows[0] if d.name.startswith("MDUM")} == {("vss",) * 4}
    assert not any(d.role == "input_pair" for d in drawn.devices)
    plan = plan_layout(drawn, make_primitives(drawn, "ota", tmp_path / "prim", tmp_path / "prim.log"))
    matched = [row for row in plan.rows if fixed_row([d.device for d in row])]
    assert [[d.device.name for d in row] for row in matched] == [[d.name for d in rows[0]]]
    xs = [d.origin[0] for d in matched[0]]
    assert xs == sorted(xs)                                    # left to right as drawn, never reordered
    assert len(plan.rings) == 1 and plan.rings[0][0] == "n"


def test_a_pair_whose_fingers_do_not_split_in_two_is_refused():
    from dunrake.layout.ota import layout_design
    design = read_design(CASES / "ota_first_cut_design.json")
    odd = tuple(dataclasses.replace(d, m=3) if d.role == "input_pair" else d for d in design.devices)
    with pytest.raises(LayoutError, match="don't split into two units a side"):
        layout_design(dataclasses.replace(design, devices=odd))
