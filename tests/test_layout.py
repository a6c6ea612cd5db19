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
    first = design.devices[0]
    bogus = dataclasses.replace(design, devices=(dataclasses.replace(first, model="sky130_fd_pr__nfet_bogus"),)
                                + design.devices[1:])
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
