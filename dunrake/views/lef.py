"""LEF abstract of a block, written by Magic from the layout that `dunrake layout` drew."""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..design import write_whole


class LefError(Exception):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set: no Magic technology for the LEF")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def write_lef(mag: Path, cell: str, prim_dir: Path, out: Path, first_line: str) -> Path:
    """Write out (a LEF of cell from mag) whole; first_line is its generated header (a LEF comment).

    `lef write -hide` keeps each port's own metal as its PIN and covers the rest with obstructions:
    the abstract a level above places and routes against."""
    mag, prim_dir, out = Path(mag).resolve(), Path(prim_dir).resolve(), Path(out)
    if not mag.is_file():
        raise LefError(f"{mag}: no layout; run `dunrake layout` first")
    if shutil.which("magic") is None:
        raise LefError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix="lef.") as tmp:
        work = Path(tmp)
        shutil.copy(mag, work / mag.name)
        script = work / "lef.tcl"
        script.write_text(f"addpath {prim_dir}\nload {cell}\nlef write {cell}.lef -hide\n"
                          "puts \"LEF WRITTEN\"\nquit -noprompt\n")
        log = out.parent / "log" / f"lef_{cell}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                             cwd=work, capture_output=True, text=True, timeout=600)
        log.write_text(run.stdout + run.stderr)
        lef = work / f"{cell}.lef"
        if run.returncode != 0 or "LEF WRITTEN" not in run.stdout or not lef.is_file():
            raise LefError(f"magic lef write failed for {cell}; see {log}")
        write_whole(out, f"# {first_line}\n" + lef.read_text())
    return out
