"""Corners, limits and planted faults, read from signoff/*.limits.toml and nowhere else.

dunrake's benches judge what `signoff run` judges: the same corners, the same rows, and the same
model lines, with a corner's res and cap swapped into its process section as signoff swaps them.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from dunrake.config import MISSING, read_toml, refuse


class SpecError(Exception):
    """A limits file dunrake refuses; the message is one line naming file, key and value."""


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
LUT_PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str            # tt ss ff sf fs
    vdd: float              # V
    temp: float             # C
    res: str = "typical"    # typical low high
    cap: str = "typical"


@dataclass(frozen=True)
class Row:
    """One [[spec]] row. figure = bench.measure; corners holds every corner the row is judged at."""
    name: str
    figure: str
    bench: str
    measure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool
    corners: tuple[str, ...]
    samples: int | None         # mismatch samples, or None for a nominal run
    statistic: str | None       # over the samples; None: every sample must hold
    about: str = ""
    reason: str = ""


@dataclass(frozen=True)
class Fault:
    name: str
    patch: str
    build: str | None       # rebuild after the patch, then judge `fails`
    command: str | None     # run after the patch; must exit non-zero and print `says`
    fails: str | None       # lvs, or spec:ROW
    says: str | None


@dataclass(frozen=True)
class Spec:
    block: str              # ota, pump: from the file name BLOCK.limits.toml
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    faults: tuple[Fault, ...]
    source: str = ""

    def corner(self, name: str) -> Corner:
        return next(corner for corner in self.corners if corner.name == name)

    def row(self, name: str) -> Row:
        return next(row for row in self.rows if row.name == name)


_TOP = ("kind", "kit", "corner", "spec", "fault")
_CORNER = ("name", "process", "vdd", "temp", "res", "cap")
_ROW = ("name", "figure", "min", "max", "unit", "stretch", "corners", "samples", "statistic", "about", "reason")
_FAULT = ("name", "patch", "build", "command", "fails", "says")


def _keys(path, table, where: str, wanted: tuple[str, ...], needed: tuple[str, ...]) -> None:
    prefix = f"{where}." if where else ""
    for key, value in table.items():
        if key not in wanted:
            raise refuse(SpecError, path, prefix + key, value, f"unknown key (allowed: {', '.join(wanted)})")
    for key in needed:
        if key not in table:
            raise refuse(SpecError, path, prefix + key, MISSING, "missing key")


def _text(path, key, value) -> str:
    if not isinstance(value, str) or not value.strip():
        raise refuse(SpecError, path, key, value, "not a non-empty string")
    return value


def _name(path, key, value) -> str:
    if not isinstance(value, str) or not re.fullmatch(r"\w[\w.+-]*", value):
        raise refuse(SpecError, path, key, value, "not a name of letters, digits and _ . + -")
    return value


def _number(path, key, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise refuse(SpecError, path, key, value, "not a finite number")
    return float(value)


def _array(path, data, key) -> list[dict]:
    entries = data.get(key, MISSING)
    if entries is MISSING:
        raise refuse(SpecError, path, key, entries, f"missing: no [[{key}]] entries")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise refuse(SpecError, path, key, entries, f"not a list of [[{key}]] tables")
    return entries


def _where(kind: str, index: int, entry: dict) -> str:
    """corner.tt when the entry has a usable name, else corner[2] (1-based)."""
    name = entry.get("name")
    return f"{kind}.{name}" if isinstance(name, str) and re.fullmatch(r"\w[\w.+-]*", name) else f"{kind}[{index}]"


def _corner(path, where: str, entry: dict) -> Corner:
    _keys(path, entry, where, _CORNER, ("name", "process", "vdd", "temp"))
    name = _name(path, f"{where}.name", entry["name"])
    process = entry["process"]
    if process not in PROCESSES:
        raise refuse(SpecError, path, f"{where}.process", process, f"not a process ({' '.join(PROCESSES)})")
    vdd = _number(path, f"{where}.vdd", entry["vdd"])
    if vdd <= 0:
        raise refuse(SpecError, path, f"{where}.vdd", entry["vdd"], "not a positive supply")
    temp = _number(path, f"{where}.temp", entry["temp"])
    passives = {}
    for part in ("res", "cap"):
        value = entry.get(part, "typical")
        if value not in PASSIVES:
            raise refuse(SpecError, path, f"{where}.{part}", value, f"not a passive corner ({' '.join(PASSIVES)})")
        passives[part] = value
    if (passives["res"] == "typical") != (passives["cap"] == "typical"):
        # sky130 gives res and cap files only in pairs: typical-typical or low/high each.
        part = "res" if passives["res"] == "typical" else "cap"
        raise refuse(SpecError, path, f"{where}.{part}", passives[part],
                     "the kit moves res and cap together: give both as low or high, or neither")
    return Corner(name, process, vdd, temp, passives["res"], passives["cap"])


def _row(path, where: str, entry: dict, corner_names: tuple[str, ...]) -> Row:
    _keys(path, entry, where, _ROW, ("name", "figure", "unit"))
    name = _name(path, f"{where}.name", entry["name"])
    figure = _text(path, f"{where}.figure", entry["figure"])
    split = re.fullmatch(r"(\w+)\.(\w+)", figure)
    if not split:
        raise refuse(SpecError, path, f"{where}.figure", figure, "not BENCH.MEASURE")
    if "min" not in entry and "max" not in entry:
        raise refuse(SpecError, path, f"{where}.min", MISSING, "missing key: a row needs a min, a max or both")
    low = _number(path, f"{where}.min", entry["min"]) if "min" in entry else None
    high = _number(path, f"{where}.max", entry["max"]) if "max" in entry else None
    if low is not None and high is not None and low > high:
        raise refuse(SpecError, path, f"{where}.max", entry["max"], f"below min {entry['min']!r}")
    unit = _text(path, f"{where}.unit", entry["unit"])
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise refuse(SpecError, path, f"{where}.stretch", stretch, "not true or false")
    corners = entry.get("corners", MISSING)
    if corners is MISSING:
        corners = corner_names
    else:
        if not isinstance(corners, list) or not corners:
            raise refuse(SpecError, path, f"{where}.corners", corners, "not a list of corner names")
        for corner in corners:
            if corner not in corner_names:
                raise refuse(SpecError, path, f"{where}.corners", corners,
                             f"{corner!r} is not a [[corner]] ({', '.join(corner_names)})")
        if "reason" not in entry:
            raise refuse(SpecError, path, f"{where}.reason", MISSING,
                         "missing key: a row with fewer corners says why")
        corners = tuple(corners)
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise refuse(SpecError, path, f"{where}.samples", samples, "not a whole number of samples, 1 or more")
    statistic = entry.get("statistic")
    if statistic is not None:
        if statistic not in STATISTICS:
            raise refuse(SpecError, path, f"{where}.statistic", statistic, f"not one of {', '.join(STATISTICS)}")
        if samples is None:
            raise refuse(SpecError, path, f"{where}.samples", MISSING, "missing key: a statistic needs samples")
    about = _text(path, f"{where}.about", entry["about"]) if "about" in entry else ""
    reason = _text(path, f"{where}.reason", entry["reason"]) if "reason" in entry else ""
    return Row(name, figure, split[1], split[2], low, high, unit, stretch, corners, samples, statistic, about, reason)


def _fault(path, where: str, entry: dict, row_names: tuple[str, ...]) -> Fault:
    _keys(path, entry, where, _FAULT, ("name", "patch"))
    name = _name(path, f"{where}.name", entry["name"])
    patch = _text(path, f"{where}.patch", entry["patch"])
    found = {key: _text(path, f"{where}.{key}", entry[key]) if key in entry else None
             for key in ("build", "command", "fails", "says")}
    if found["fails"] is None and found["says"] is None:
        raise refuse(SpecError, path, f"{where}.fails", MISSING, "missing key: a fault needs fails or says")
    if found["says"] is not None and found["command"] is None:
        raise refuse(SpecError, path, f"{where}.command", MISSING, "missing key: says needs a command")
    fails = found["fails"]
    if fails is not None and fails.startswith("spec:") and fails[5:] not in row_names:
        raise refuse(SpecError, path, f"{where}.fails", fails, "names no [[spec]] row of this file")
    return Fault(name, patch, found["build"], found["command"], fails, found["says"])


def _unique(path, kind: str, names: list[str]) -> None:
    for index, name in enumerate(names):
        if name in names[:index]:
            raise refuse(SpecError, path, f"{kind}.{name}.name", name, f"a second [[{kind}]] of this name")


def load_spec(path) -> Spec:
    """signoff/BLOCK.limits.toml as a Spec; refuses with SpecError naming file, key and value."""
    path = Path(path)
    data = read_toml(path, SpecError)
    _keys(path, data, "", _TOP, ("kind", "kit", "corner", "spec"))
    kind = _text(path, "kind", data["kind"])
    kit = _text(path, "kit", data["kit"])
    corners = [_corner(path, _where("corner", index, entry), entry)
               for index, entry in enumerate(_array(path, data, "corner"), 1)]
    _unique(path, "corner", [corner.name for corner in corners])
    corner_names = tuple(corner.name for corner in corners)
    rows = [_row(path, _where("spec", index, entry), entry, corner_names)
            for index, entry in enumerate(_array(path, data, "spec"), 1)]
    _unique(path, "spec", [row.name for row in rows])
    row_names = tuple(row.name for row in rows)
    faults = [_fault(path, _where("fault", index, entry), entry, row_names)
              for index, entry in enumerate(_array(path, data, "fault") if "fault" in data else [], 1)]
    _unique(path, "fault", [fault.name for fault in faults])
    block = path.name.split(".")[0]
    return Spec(block, kind, kit, tuple(corners), tuple(rows), tuple(faults), str(path))


def lut_corner(spec: Spec, process: str) -> Corner:
    """The specification corner of process tt, ss or ff: gm/ID tables are built at its temperature."""
    if process not in LUT_PROCESSES:
        raise refuse(SpecError, spec.source, "corner.process", process, f"not a table corner ({' '.join(LUT_PROCESSES)})")
    found = [corner for corner in spec.corners if corner.process == process]
    if len(found) != 1:
        names = ", ".join(corner.name for corner in found) or "none"
        raise refuse(SpecError, spec.source, "corner.process", process,
                     f"needs exactly one specification corner of this process, found {names}")
    return found[0]


def combined_library(pdk: str = "sky130A") -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpecError(f"PDK_ROOT = '': not set, so the model library {pdk}/libs.tech/combined can't be found")
    library = Path(root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise SpecError(f"{library}: no such file (PDK_ROOT = {root!r}, pdk = {pdk!r})")
    return library


def model_lines(corner: Corner, mismatch: bool = False, pdk: str = "sky130A") -> str:
    """The ngspice lines that load the models for a corner, ending in a newline.

    They are the cards of `.lib sky130.lib.spice SECTION` (SECTION = process, or process_mm) written
    out with whole paths, as signoff writes them, and for a res/cap corner with the nominal passive
    files swapped for the corner's, as the library builds hl and lh (the kit pairs its passive
    corners with tt transistors only). Written out, they also load in 0.2 s where the .lib line
    takes about 9 s (one nfet_01v8 deck at ss, same drain current from both).
    """
    library = combined_library(pdk)
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section_cards(library, section))
    if (corner.res, corner.cap) != ("typical", "typical"):
        for nominal in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"):
            if nominal not in text:
                raise refuse(SpecError, library, f".lib {section}", nominal,
                             "the section names no such passive file to replace")
        text = (text.replace("parameters_res_nom", f"parameters_res_{corner.res}")
                    .replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
                    .replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"))
    for line in text.split("\n"):
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise refuse(SpecError, library, f".lib {section}", line, f"no such file for corner {corner.name}")
    return f"* models: {library} section {section}, res {corner.res}, cap {corner.cap}\n{text}\n"


def _section_cards(library: Path, section: str):
    """The cards of a library section with whole paths; a nested .lib is written out too."""
    found = re.search(rf"^\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise refuse(SpecError, library, ".lib", section, "no such section")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section_cards(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith((".", "+")):
            yield line.rstrip()
