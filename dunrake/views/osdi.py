"""Verilog-A models compiled by openvaf into OSDI libraries that ngspice loads (`pre_osdi PATH` in
a deck's .control block; ngspice runs pre_ commands before it reads the circuit, wherever they
stand in the block)."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

OPENVAF_TIMEOUT_S = 120        # a small module compiles in well under a second


class ModelError(Exception):
    """A behavioural model could not be built or run; the message names the file and the cause."""


def compile_osdi(va: Path, osdi: Path) -> Path:
    """Compile va with openvaf into osdi (written whole: into a scratch name, then moved)."""
    va, osdi = Path(va), Path(osdi)
    if not va.is_file():
        raise ModelError(f"{va}: no Verilog-A source")
    exe = shutil.which("openvaf")
    if exe is None:
        raise ModelError("openvaf is not on PATH: the Verilog-A model can't be compiled")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    scratch = osdi.with_name(osdi.name + ".part")
    scratch.unlink(missing_ok=True)
    try:
        proc = subprocess.run([exe, str(va), "-o", str(scratch)], capture_output=True, text=True,
                              timeout=OPENVAF_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{va}: openvaf did not finish within {OPENVAF_TIMEOUT_S} s") from None
    if proc.returncode != 0 or not scratch.is_file():
        scratch.unlink(missing_ok=True)
        lines = [ln for ln in (proc.stderr + proc.stdout).splitlines() if ln.strip()]
        raise ModelError(f"{va}: openvaf exit {proc.returncode}: {lines[-1] if lines else 'no output'}")
    scratch.replace(osdi)
    return osdi


def one_line(head: str) -> str:
    """A generated file's head: one line saying what generated it."""
    if not head or "\n" in head:
        raise ValueError(f"head = {head!r}: one line, saying what generated the file")
    return head


def load_line(osdi: Path) -> str:
    """The .control line that loads the library into ngspice."""
    return f"pre_osdi {Path(osdi).resolve()}"
