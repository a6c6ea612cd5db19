"""Magic in batch, and the Tcl that turns a laygo2 library into ota.mag and ota.gds."""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import laygo2.interface.magic

from dunrake.design import write_whole
from dunrake.layout import LayoutError
from dunrake.layout.tech import TECH

MAGIC_TIMEOUT_S = 600
DONE = "DUNRAKE_MAGIC_DONE"
FAILED = "DUNRAKE_MAGIC_ERROR"


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; Magic needs $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"{rc}: no Magic startup file for sky130A")
    return rc


def run_magic(body: str, script: Path, log: Path, cwd: Path) -> None:
    """Run Tcl `body` in batch Magic. The body is written to `script`, Magic's output to `log`.

    Raises LayoutError naming the log unless the body ran to its end without a Tcl error."""
    script = Path(script).resolve()
    log = Path(log).resolve()
    write_whole(script, body)
    driver = script.with_name(script.stem + "_run.tcl")
    write_whole(driver, (
        f"if {{[catch {{source {{{script}}}}} err]}} {{\n"
        f"    puts \"{FAILED}: $err\"\n"
        f"    puts $::errorInfo\n"
        f"    quit -noprompt\n"
        f"}}\n"
        f"puts \"{DONE}\"\n"
        f"quit -noprompt\n"))
    exe = shutil.which("magic")
    if exe is None:
        raise LayoutError("magic is not on PATH; the layout needs Magic")
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver)]
    try:
        proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        write_whole(log, " ".join(cmd) + "\n" + (exc.stdout or b"").decode(errors="replace")
                    + f"\ntimed out after {MAGIC_TIMEOUT_S} s\n")
        raise LayoutError(f"Magic timed out after {MAGIC_TIMEOUT_S} s running {script}; log {log}") from None
    out, rc = proc.stdout.decode(errors="replace"), proc.returncode
    write_whole(log, " ".join(cmd) + "\n" + out)
    if FAILED in out or DONE not in out or rc != 0:
        why = next((ln for ln in out.splitlines() if ln.startswith(FAILED)), f"exit status {rc}")
        raise LayoutError(f"Magic failed running {script}: {why}; log {log}")


def export_tcl(lib, cell: str, libname: str, top: str, prim_dir: Path, work_dir: Path,
               ports: list[tuple[str, int, list[list[int]]]], gds: Path, mag_dir: Path,
               labels: tuple[tuple[str, tuple[int, int]], ...] = (), prelude: str = "") -> str:
    """Tcl that writes laygo2 library `lib`'s cell `cell` as top cell `top`: mag_dir/TOP.mag and the
    GDS file gds, the primitives' .mag files found in prim_dir.

    ports: (name, port index from 1, [[x0, y0], [x1, y1]]) of a metal2 rect in the top cell, in the
    Design's port order. labels: inner nets named on metal2 at a point (not ports), so the
    extracted netlist keeps the names a bench probes. prelude: Tcl run in the top cell before the
    ports (wells and rings drawn with the kit's toolkit procs)."""
    body = laygo2.interface.magic.export(lib, cellname=cell, libpath=str(work_dir), scale=1,
                                         tech_library=TECH)
    # laygo2's own save into libpath: a scratch copy in work_dir
    lines = [
        "# dunrake top cell: laygo2 export, ports, rename, save, GDS",
        "units internal",
        "snap internal",
        f"addpath {{{prim_dir}}}",
        body,
        f"load {libname}_{cell}",
        prelude,
    ]
    for name, (x, y) in labels:
        lines += [f"box values {x} {y} {x} {y}", f"label {name} FreeSans 16 0 0 0 center metal2"]
    for name, index, xy in ports:
        (x0, y0), (x1, y1) = xy
        lines.append(f"_laygo2_generate_pin {name} M2 {{ {{ {x0} {y0} }} {{ {x1} {y1} }} }} {index}")
    lines += [
        f"cellname rename {libname}_{cell} {top}",
        f"cellname filepath {top} {{{mag_dir}}}",
        "select top cell",
        "save",
        f"gds write {{{gds}}}",
    ]
    return "\n".join(lines) + "\n"


def write_top(lib, cell: str, prim_dir: Path, work: Path, ports, log_dir: Path,
              labels: tuple = (), prelude: str = "") -> tuple[Path, Path]:
    """Magic writes the top cell `cell` of the laygo2 library (named as the cell) into the scratch
    folder work: work/CELL.gds and work/CELL.mag, returned; LayoutError naming the log otherwise."""
    (work / cell).mkdir()
    gds = work / f"{cell}.gds"
    tcl = export_tcl(lib, cell, cell, cell, prim_dir, work, ports, gds, work, labels=labels, prelude=prelude)
    log = log_dir / f"{cell}.log"
    run_magic(tcl, log_dir / f"{cell}.tcl", log, cwd=work)
    mag = work / f"{cell}.mag"
    for f in (gds, mag):
        if not f.is_file() or f.stat().st_size == 0:
            raise LayoutError(f"{f}: Magic did not write it; log {log}")
    return gds, mag


def install(out_dir: Path, prim_dir: Path, files: tuple[Path, ...]) -> None:
    """Move a finished build into out_dir: prim first (the .mag refers to it), then files in the
    order given (the GDS last), so an interrupted install leaves no GDS without its cells."""
    old = out_dir / "prim"
    trash = None
    if old.exists():
        trash = Path(tempfile.mkdtemp(prefix=".old-", dir=out_dir))
        os.replace(old, trash / "prim")
    os.replace(prim_dir, old)
    for f in files:
        os.replace(f, out_dir / f.name)
    if trash:
        shutil.rmtree(trash, ignore_errors=True)
