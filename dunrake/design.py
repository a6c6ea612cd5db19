"""The Design: a sized cell as plain data, handed from the sizing to the netlist and the layout.

A Design is written to build/NAME/BLOCK/design.json by the sizing and read back by the layout, so
that each stage reads only what the stage before it wrote.
"""
from __future__ import annotations

import json
import os
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path


@dataclass(frozen=True)
class Device:
    name: str      # instance name in the netlist, e.g. "M1"
    role: str      # what it is in the circuit, e.g. "input_pair", "fold_source"
    model: str     # kit device, e.g. "sky130_fd_pr__nfet_01v8"
    w: float       # width of one device in um (one finger)
    l: float       # length in um
    m: int         # parallel copies (netlist m=, drawn as m fingers)
    d: str         # drain net
    g: str         # gate net
    s: str         # source net
    b: str         # body net


@dataclass(frozen=True)
class Design:
    cell: str                  # subcircuit and top layout cell name
    ports: tuple[str, ...]     # subcircuit port order
    devices: tuple[Device, ...]


class DesignError(Exception):
    pass


def design_to_json(design: Design) -> str:
    data = {"cell": design.cell, "ports": list(design.ports),
            "devices": [asdict(d) for d in design.devices]}
    return json.dumps(data, indent=1) + "\n"


def design_from_json(text: str, source: str = "<string>") -> Design:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise DesignError(f"{source}: not JSON: {exc}") from None
    try:
        devices = tuple(Device(**d) for d in data["devices"])
        return Design(cell=data["cell"], ports=tuple(data["ports"]), devices=devices)
    except (KeyError, TypeError) as exc:
        raise DesignError(f"{source}: bad design record: {exc}") from None


def write_whole(path: Path, text: str | bytes) -> None:
    """Write a file whole or not at all: a temporary name in the same folder, then a rename.
    Text is written as text, bytes (a PNG) as they are."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", dir=path.parent)
    try:
        with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def read_design(path: Path) -> Design:
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design; run the sizing first")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise DesignError(f"{path}: not UTF-8 text: byte {exc.object[exc.start]:#04x} at {exc.start}") from None
    return design_from_json(text, str(path))
