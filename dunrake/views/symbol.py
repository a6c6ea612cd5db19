"""xschem symbol of a block, drawn from its Design: a box with the subcircuit's pins in its order.

The symbol is a black box for the block's own subcircuit (type=primitive, as the kit's standard
cells are): xschem writes the instance line and does not look for a schematic under it, so it
writes no empty `.subckt` that would hide the block's netlist. The instance line names each pin
(`@@pin`) in the subcircuit's port order, so the nets follow the ports whatever the pin order in
the file; a pin named wrong puts its net in the wrong place, and netlist_instance shows it.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..design import Design, write_whole

_XSCHEM_VERSION = "3.4.7"        # the xschem on this machine; written in the version record

# Direction of each port a block may have, as xschem's ERC reads it.
PIN_DIRECTIONS: dict[str, str] = {
    "vdd": "inout", "vss": "inout",
    "inp": "in", "inn": "in", "ibias": "in", "clk": "in",
    "out": "out", "vexe": "out",
}

# Drawing, in xschem units (its snap is 10): pins 20 apart, 20 long, the box 120 wide at least.
_PIN_PITCH = 20
_PIN_LENGTH = 20
_BOX_HALF_WIDTH = 60
_PIN_HALF_BOX = 2.5              # pin rectangle round the connection point
_PIN_TEXT_SIZE = 0.2
_CELL_TEXT_SIZE = 0.4

_TIMEOUT_S = 120.0              # one netlist of one small schematic takes well under a second


class SymbolError(Exception):
    pass


def _sides(design: Design) -> dict[str, list[str]]:
    """Ports by side: in on the left, out on the right, inout on top and bottom by turns
    (vdd up, vss down), each side in the subcircuit's order."""
    if not design.ports:
        raise SymbolError(f"{design.cell}: design has no ports")
    seen: set[str] = set()
    sides: dict[str, list[str]] = {"left": [], "right": [], "top": [], "bottom": []}
    for port in design.ports:
        if port in seen:
            raise SymbolError(f"{design.cell}: port {port!r} twice in ports {list(design.ports)}")
        seen.add(port)
        direction = PIN_DIRECTIONS.get(port)
        if direction is None:
            raise SymbolError(f"{design.cell}: port {port!r} has no direction in PIN_DIRECTIONS "
                              f"({', '.join(PIN_DIRECTIONS)})")
        if direction == "in":
            sides["left"].append(port)
        elif direction == "out":
            sides["right"].append(port)
        else:
            n_inout = len(sides["top"]) + len(sides["bottom"])
            sides["bottom" if n_inout % 2 else "top"].append(port)
    return sides


def _spread(n: int) -> list[float]:
    """n positions _PIN_PITCH apart, centred on 0."""
    return [_PIN_PITCH * (i - (n - 1) / 2) for i in range(n)]


def _num(x: float) -> str:
    return f"{x:g}"


def symbol_text(design: Design, head: str) -> str:
    """The .sym text of design's cell; head is its generated-by line (netlist.header's form)."""
    if not head or any(c in head for c in "{}\\\n\r"):
        raise SymbolError(f"{design.cell}: head {head!r} is empty or holds a brace, backslash or "
                          "line break, which would end xschem's version record")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", design.cell):
        raise SymbolError(f"{design.cell!r}: cell name is not a SPICE subcircuit name")
    sides = _sides(design)
    half_w = max(_BOX_HALF_WIDTH, _PIN_PITCH * (max(len(sides["top"]), len(sides["bottom"])) + 1))
    n_side = max(len(sides["left"]), len(sides["right"]))
    half_h = max(2 * _PIN_PITCH, _PIN_PITCH * (n_side + 1) / 2)
    # where each pin connects, and the end of its stub on the box
    where: dict[str, tuple[float, float, float, float]] = {}
    for y, port in zip(_spread(len(sides["left"])), sides["left"]):
        where[port] = (-half_w - _PIN_LENGTH, y, -half_w, y)
    for y, port in zip(_spread(len(sides["right"])), sides["right"]):
        where[port] = (half_w + _PIN_LENGTH, y, half_w, y)
    for x, port in zip(_spread(len(sides["top"])), sides["top"]):
        where[port] = (x, -half_h - _PIN_LENGTH, x, -half_h)
    for x, port in zip(_spread(len(sides["bottom"])), sides["bottom"]):
        where[port] = (x, half_h + _PIN_LENGTH, x, half_h)

    pins_by_name = " ".join(f"@@{port}" for port in design.ports)
    lines = [
        # The version record must come first; xschem keeps free text after its first line (the
        # devices library carries its licence there), so the generated note goes there.
        f"v {{xschem version={_XSCHEM_VERSION} file_version=1.2",
        f"* {head}",
        "* do not edit: write it again with that command",
        "}",
        "G {}",
        "K {type=primitive",
        f'format="@name {pins_by_name} {design.cell}"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    w, h = _num(half_w), _num(half_h)
    lines += [f"L 4 -{w} -{h} {w} -{h} {{}}", f"L 4 {w} -{h} {w} {h} {{}}",
              f"L 4 {w} {h} -{w} {h} {{}}", f"L 4 -{w} {h} -{w} -{h} {{}}"]
    for port in design.ports:            # pin records in port order: @pinlist would agree
        x, y, bx, by = where[port]
        lines.append(f"L 4 {_num(x)} {_num(y)} {_num(bx)} {_num(by)} {{}}")
        lines.append(f"B 5 {_num(x - _PIN_HALF_BOX)} {_num(y - _PIN_HALF_BOX)} "
                     f"{_num(x + _PIN_HALF_BOX)} {_num(y + _PIN_HALF_BOX)} "
                     f"{{name={port} dir={PIN_DIRECTIONS[port]}}}")
    size = f"{_PIN_TEXT_SIZE} {_PIN_TEXT_SIZE}"
    for port in sides["left"]:
        _, y, bx, _ = where[port]
        lines.append(f"T {{{port}}} {_num(bx + 5)} {_num(y)} 0 0 {size} {{vcenter=true}}")
    for port in sides["right"]:
        _, y, bx, _ = where[port]
        lines.append(f"T {{{port}}} {_num(bx - 5)} {_num(y)} 0 1 {size} {{vcenter=true}}")
    for port in sides["top"]:
        x, _, _, by = where[port]
        lines.append(f"T {{{port}}} {_num(x)} {_num(by + 5)} 0 0 {size} {{hcenter=true}}")
    for port in sides["bottom"]:
        x, _, _, by = where[port]
        lines.append(f"T {{{port}}} {_num(x)} {_num(by - 5)} 0 0 {size} "
                     "{hcenter=true vcenter=true}")
    lines.append(f"T {{{design.cell}}} 0 0 0 0 {_CELL_TEXT_SIZE} {_CELL_TEXT_SIZE} "
                 "{hcenter=true vcenter=true}")
    lines.append(f"T {{@name}} -{_num(half_w - 5)} -{_num(half_h + 15)} 0 0 {size} {{}}")
    return "\n".join(lines) + "\n"


def write_symbol(design: Design, path: Path, head: str) -> Path:
    """Write design's symbol to path whole; xschem finds a symbol by its file name: CELL.sym."""
    path = Path(path)
    write_whole(path, symbol_text(design, head))
    return path


def _kit_xschemrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SymbolError("PDK_ROOT is not set: no xschemrc of the kit")
    rc = Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SymbolError(f"{rc}: no xschemrc in the kit")
    return rc


def netlist_instance(schematic: Path, symbol_dir: Path, out_dir: Path) -> tuple[str, ...]:
    """Netlist schematic as SPICE with xschem in batch, symbol_dir on its library path, and return
    the nets of the one instance line of a block whose symbol is in symbol_dir (a line ending in the
    stem of a .sym there, which is the cell: write_symbol's file is CELL.sym)."""
    schematic, symbol_dir = Path(schematic).resolve(), Path(symbol_dir).resolve()
    if not schematic.is_file():
        raise SymbolError(f"{schematic}: no schematic")
    cells = {p.stem for p in symbol_dir.glob("*.sym")} if symbol_dir.is_dir() else set()
    if not cells:
        raise SymbolError(f"{symbol_dir}: no .sym file: no block to find in {schematic}")
    if any(c in str(symbol_dir) for c in ":{}\\"):
        raise SymbolError(f"{symbol_dir}: a colon, brace or backslash in the path breaks "
                          "xschem's library path")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SymbolError(f"{schematic}: xschem is not on PATH: can't netlist")
    rc = _kit_xschemrc()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{schematic.stem}.spice"
    log = out_dir / f"{schematic.stem}.xschem.log"
    if netlist.exists():
        netlist.unlink()                 # never read a netlist an earlier run left
    # after the kit's xschemrc: symbol_dir on the library path, no TCP listener for a wave viewer
    tcl = f"append XSCHEM_LIBRARY_PATH {{:{symbol_dir}}}; set bespice_listen_port {{}}"
    cmd = [xschem, "-q", "-x", "-r", "-n", "-s", "-o", str(out_dir), "-N", netlist.name,
           "--rcfile", str(rc), "--tcl", tcl, str(schematic)]
    with tempfile.TemporaryDirectory(prefix="xschem_home.") as home:
        env = dict(os.environ, HOME=home)    # no user xschemrc or recent-files list in the way
        try:
            run = subprocess.run(cmd, capture_output=True, text=True, timeout=_TIMEOUT_S,
                                 stdin=subprocess.DEVNULL, cwd=out_dir, env=env)
        except subprocess.TimeoutExpired:
            raise SymbolError(f"{schematic}: xschem did not finish within {_TIMEOUT_S:g} s"
                              ) from None
    write_whole(log, " ".join(cmd) + "\n" + run.stdout + run.stderr)
    # xschem exits 10 when its ERC printed an Error: line (an undriven node, a short), but 0 after
    # skipping a line it could not read or a brace left open: those fail here too
    output = (run.stdout + run.stderr).splitlines()
    trouble = []
    for k, line in enumerate(output):
        if line.startswith("Error") or "malformed" in line or "unable to open" in line:
            trouble.append(line.strip())
        elif line.startswith("SKIP RECORD"):
            skipped = output[k + 1].strip() if k + 1 < len(output) else ""
            trouble.append(f"unread line {skipped!r}")
    # a symbol xschem did not find leaves a comment in the netlist, and its pins' nets undriven
    missing = [line.strip("* ") for line in
               (netlist.read_text().splitlines() if netlist.is_file() else []) if "IS MISSING" in line]
    if missing:
        raise SymbolError(f"{schematic}: symbol not found on xschem's library path: "
                          f"{'; '.join(missing)}; see {log}")
    if run.returncode != 0 or trouble:
        raise SymbolError(f"{schematic}: xschem netlist failed (exit {run.returncode}): "
                          f"{'; '.join(trouble) or 'no message'}; see {log}")
    if not netlist.is_file():
        raise SymbolError(f"{schematic}: xschem wrote no netlist {netlist}; see {log}")
    text = netlist.read_text()
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and not line.startswith(("*", ".", "+")) and words[-1] in cells:
            found.append(words)
    if len(found) != 1:
        raise SymbolError(f"{schematic}: {len(found)} instance lines of {', '.join(sorted(cells))} "
                          f"in {netlist}, not one: "
                          f"{' | '.join(' '.join(w) for w in found) or 'none'}")
    return tuple(found[0][1:-1])
