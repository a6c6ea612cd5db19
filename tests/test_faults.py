"""The planted faults' builds: each fault's patch applied to a copy of the project
with `patch -p1`, then its build line run from the copy's root, must exit 0 and change the netlist
and the layout, so that signoff judges a rebuilt design and not the one it copied."""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the locked faults of the OTA and the pump: name -> its [[fault]] table (signoff judges what they catch)
FAULTS = {fault["name"]: fault for block in ("ota", "pump") for fault in
          tomllib.loads((ROOT / "signoff" / f"{block}.limits.toml").read_text())["fault"]}


def _copy(tmp_path: Path) -> Path:
    for name in ("dunrake", "cfg", "signoff", "tests"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "build").mkdir()
    os.symlink(ROOT / "build" / "lut", tmp_path / "build" / "lut")
    return tmp_path


def _build(line: str, cfg: str, cwd: Path) -> subprocess.CompletedProcess:
    # the fault's build line as signoff runs it, with this interpreter as python3
    command = line.replace("$cfg", cfg).replace("python3 -m", f"{sys.executable} -m")
    return subprocess.run(command, shell=True, cwd=cwd, capture_output=True, text=True)


def _sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _layout_sha(mag: Path) -> str:
    """The top cell's drawing without Magic's timestamps (a GDS carries dates, so its bytes change
    on every write; this does not)."""
    text = "\n".join(line for line in mag.read_text().splitlines() if not line.startswith("timestamp"))
    return hashlib.sha256(text.encode()).hexdigest()


def _plant(fault, project: Path) -> None:
    """The fault's patch applied with `patch -p1`, then its build line run; both must succeed."""
    patch = (ROOT / fault["patch"]).read_text()
    applied = subprocess.run(["patch", "-p1"], input=patch, cwd=project, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulty = _build(fault["build"], "wrist", project)
    assert faulty.returncode == 0, faulty.stderr


def test_input_pair_quarter_width_rebuilds_netlist_and_layout(tmp_path, sized_wrist_ota):
    fault = FAULTS["input_pair_quarter_width"]
    project = _copy(tmp_path)
    shutil.copytree(sized_wrist_ota, project / "build" / "wrist")     # the clean sizing, up to date
    clean = _build(fault["build"], "wrist", project)
    assert clean.returncode == 0, clean.stderr
    netlist, mag = project / "build/wrist/ota/ota.spice", project / "build/wrist/ota/ota.mag"
    before = (_sha(netlist), _layout_sha(mag))
    clean_pair = [line for line in netlist.read_text().splitlines() if line.startswith(("XM1 ", "XM2 "))]
    _plant(fault, project)
    assert _sha(netlist) != before[0]
    assert _layout_sha(mag) != before[1]
    pair = [line for line in netlist.read_text().splitlines() if line.startswith(("XM1 ", "XM2 "))]
    width = lambda line: float(line.split("W=")[1].split()[0])
    assert [width(l) for l in pair] == pytest.approx([width(l) / 4 for l in clean_pair])


def test_cascode_gate_short_rebuilds_the_layout_alone(tmp_path, sized_wrist_ota):
    fault = FAULTS["cascode_gate_short"]
    project = _copy(tmp_path)
    shutil.copytree(sized_wrist_ota, project / "build" / "wrist")     # the clean sizing, up to date
    size = _build("python3 -m dunrake size ota --cfg cfg/$cfg.toml", "wrist", project)
    assert size.returncode == 0, size.stderr
    clean = _build(fault["build"], "wrist", project)
    assert clean.returncode == 0, clean.stderr
    netlist, mag = project / "build/wrist/ota/ota.spice", project / "build/wrist/ota/ota.mag"
    before = (_sha(netlist), _layout_sha(mag))
    _plant(fault, project)
    assert _sha(netlist) == before[0]          # the schematic stays as sized
    assert _layout_sha(mag) != before[1]       # the layout gains the strap


def _wells(project: Path) -> str:
    done = _build("python3 -m dunrake check wells pump --cfg cfg/$cfg.toml", "wrist", project)
    assert done.returncode == 0, done.stderr
    return next(line for line in done.stdout.splitlines() if line.startswith("unisolated_nmos = "))


def test_pump_guard_ring_removed_leaves_the_stage_2_nmos_unisolated(tmp_path):
    """The clean layout reads 0; with the stage-2 p-well's ring left out, its four NMOS (the stage's
    two and, since issue 24, the two switches of its p-well) keep only the generator's ring round
    each, which the wells check does not take for the p-well's: 4."""
    fault = FAULTS["pump_guard_ring_removed"]
    project = _copy(tmp_path)
    size = _build("python3 -m dunrake size pump --cfg cfg/$cfg.toml", "wrist", project)
    assert size.returncode == 0, size.stderr
    clean = _build(fault["build"], "wrist", project)
    assert clean.returncode == 0, clean.stderr
    mag = project / "build/wrist/pump/pump.mag"
    before = _layout_sha(mag)
    assert _wells(project) == "unisolated_nmos = 0"
    _plant(fault, project)
    assert _layout_sha(mag) != before
    assert _wells(project) == "unisolated_nmos = 4"


def test_pump_capacitor_two_loads_halves_the_units_in_netlist_and_layout(tmp_path):
    fault = FAULTS["pump_capacitor_two_loads"]
    project = _copy(tmp_path)
    clean = _build(fault["build"], "wrist", project)
    assert clean.returncode == 0, clean.stderr
    netlist, mag = project / "build/wrist/pump/pump.spice", project / "build/wrist/pump/pump.mag"
    units = lambda: {line.split()[0]: line.split("m=")[1].split()[0] for line in netlist.read_text().splitlines()
                     if line.startswith("XC")}
    before, layout = units(), _layout_sha(mag)
    _plant(fault, project)
    assert {name: int(m) for name, m in units().items()} == {name: int(m) // 2 for name, m in before.items()}
    assert _layout_sha(mag) != layout
