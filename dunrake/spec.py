"""Corners and limits, read from signoff/*.limits.toml, and the rows a block's sign-off
configuration adds to them.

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
    """A limits file dunrake cannot read; the message is one line naming file, key and value."""


LUT_PROCESSES = ("tt", "ss", "ff")
KITS = ("sky130",)      # kit families whose models the project runs (sky130A under PDK_ROOT)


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


@dataclass(frozen=True)
class Spec:
    block: str              # ota, pump: from the file name BLOCK.limits.toml
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    source: str = ""
    kit: str = "sky130"     # the kit family the limits are written for

    def corner(self, name: str) -> Corner:
        found = [corner for corner in self.corners if corner.name == name]
        if not found:
            raise refuse(SpecError, self.source, "corner", name,
                         f"no such corner ({', '.join(c.name for c in self.corners)})")
        return found[0]

    def row(self, name: str) -> Row:
        found = [row for row in self.rows if row.name == name]
        if not found:
            raise refuse(SpecError, self.source, "spec", name, "no such row")
        return found[0]


# signoff validates the limits files (signoff validate); dunrake reads the keys it uses and no
# others, so a key that signoff allows and dunrake does not use never stops a command.

def _get(path, table: dict, where: str, key: str, kind, default=MISSING):
    """table[key] of the given kind (float: a finite number); a missing key takes default, or fails."""
    value = table.get(key, default)
    if value is MISSING:
        raise refuse(SpecError, path, f"{where}.{key}", MISSING, "missing key")
    if value is default and default is not MISSING:
        return value
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise refuse(SpecError, path, f"{where}.{key}", value, "not a finite number")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise refuse(SpecError, path, f"{where}.{key}", value, "not a whole number")
        return value
    if not isinstance(value, kind):
        raise refuse(SpecError, path, f"{where}.{key}", value, f"not a {kind.__name__}")
    return value


def _tables(path, data: dict, key: str) -> list[dict]:
    entries = data.get(key, MISSING)
    if entries is MISSING:
        raise refuse(SpecError, path, key, entries, f"missing: no [[{key}]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise refuse(SpecError, path, key, entries, f"not a list of [[{key}]] tables")
    return entries


def _where(kind: str, index: int, entry: dict) -> str:
    """corner.tt when the entry has a name, else corner[2] (1-based)."""
    name = entry.get("name")
    return f"{kind}.{name}" if isinstance(name, str) and name else f"{kind}[{index}]"


def _corner(path, where: str, entry: dict) -> Corner:
    return Corner(_get(path, entry, where, "name", str), _get(path, entry, where, "process", str),
                  _get(path, entry, where, "vdd", float), _get(path, entry, where, "temp", float),
                  _get(path, entry, where, "res", str, "typical"), _get(path, entry, where, "cap", str, "typical"))


def _row(path, where: str, entry: dict, corner_names: tuple[str, ...], typical: str | None = None) -> Row:
    name = _get(path, entry, where, "name", str)
    figure = _get(path, entry, where, "figure", str)
    bench, dot, measure = figure.partition(".")
    if not (bench and dot and measure):
        raise refuse(SpecError, path, f"{where}.figure", figure, "not BENCH.MEASURE")
    samples = _get(path, entry, where, "samples", int, None)
    # a row over mismatch samples runs them at the typical corner unless it names its corners, as
    # signoff reads it; a nominal row holds at every corner unless it names its own
    default = [typical] if samples is not None and typical is not None else list(corner_names)
    corners = _get(path, entry, where, "corners", list, default)
    if not all(isinstance(corner, str) and corner in corner_names for corner in corners):
        raise refuse(SpecError, path, f"{where}.corners", corners,
                     f"not a list of the file's corner names ({', '.join(corner_names)})")
    low, high = _get(path, entry, where, "min", float, None), _get(path, entry, where, "max", float, None)
    if low is None and high is None:
        # a row dunrake judges needs a bound: without one every value would be met
        raise refuse(SpecError, path, f"{where}.min", MISSING, "missing key: the row has neither min nor max")
    if low is not None and high is not None and low > high:
        # a window with min above max can't be met by any value: a swapped or mistyped bound
        raise refuse(SpecError, path, f"{where}.min", low, f"above the row's max ({high:g})")
    return Row(name, figure, bench, measure, low, high, _get(path, entry, where, "unit", str, ""),
               _get(path, entry, where, "stretch", bool, False), tuple(corners), samples,
               _get(path, entry, where, "statistic", str, None))


def load_spec(path) -> Spec:
    """signoff/BLOCK.limits.toml as a Spec: its corners and rows; SpecError naming file, key and
    value for a file that can't be read or a used key that is missing or of the wrong type."""
    path = Path(path)
    data = read_toml(path, SpecError)
    kit = data.get("kit", MISSING)
    if kit not in KITS:
        raise refuse(SpecError, path, "kit", kit, f"not a kit whose models dunrake runs ({', '.join(KITS)})")
    corners = tuple(_corner(path, _where("corner", index, entry), entry)
                    for index, entry in enumerate(_tables(path, data, "corner"), 1))
    rows = _rows(path, _tables(path, data, "spec"), corners)
    return Spec(path.name.split(".")[0], corners, rows, str(path), kit)


def _rows(path, entries: list[dict], corners: tuple[Corner, ...]) -> tuple[Row, ...]:
    """The [[spec]] entries of a file as rows judged at its corners (a sampled row at the typical one)."""
    names = tuple(corner.name for corner in corners)
    typical = [c.name for c in corners if (c.process, c.res, c.cap) == ("tt", "typical", "typical")]
    return tuple(_row(path, _where("spec", index, entry), entry, names, typical[0] if typical else None)
                 for index, entry in enumerate(entries, 1))


def with_own_rows(spec: Spec, config) -> Spec:
    """The specification with the [[spec]] rows a block's sign-off configuration adds to the locked
    file it includes (signoff adds them up); SpecError naming the file for an unreadable one or a
    row whose name the locked file already has."""
    path = Path(config)
    data = read_toml(path, SpecError)
    own = _rows(path, _tables(path, data, "spec") if "spec" in data else [], spec.corners)
    taken = {row.name for row in spec.rows}
    for row in own:
        if row.name in taken:
            raise refuse(SpecError, path, f"spec.{row.name}", row.name, f"a row of {spec.source} already")
    return Spec(spec.block, spec.corners, spec.rows + own, spec.source, spec.kit)


def typical_corner(spec: Spec) -> Corner:
    """The corner of the mismatch samples: process tt with typical resistors and capacitors."""
    found = [c for c in spec.corners if (c.process, c.res, c.cap) == ("tt", "typical", "typical")]
    if not found:
        raise SpecError(f"{spec.source}: corner: no corner of process tt with typical res and cap, where "
                        f"the mismatch samples run")
    return found[0]


CROSSINGS = Path("signoff/crossings.toml")


def load_corners(path) -> tuple[Corner, ...]:
    """The [[corner]] entries of a corners file (the crossing corners), as load_spec reads them."""
    path = Path(path)
    data = read_toml(path, SpecError)
    return tuple(_corner(path, _where("corner", index, entry), entry)
                 for index, entry in enumerate(_tables(path, data, "corner"), 1))


def bench_corners(spec: Spec, names: list[str], crossings=CROSSINGS) -> tuple[Corner, ...]:
    """The named corners: the specification's first, then the crossing corners; an unknown name
    raises SpecError naming both files."""
    known = {corner.name: corner for corner in spec.corners}
    extra = {corner.name: corner for corner in load_corners(crossings)} if Path(crossings).is_file() else {}
    unknown = [name for name in names if name not in known and name not in extra]
    if unknown or not names:
        raise SpecError(f"{spec.source}, {crossings}: corner = {', '.join(unknown) or '(none)'}: not a corner of "
                        f"either ({', '.join([*known, *extra])})")
    return tuple(known.get(name) or extra[name] for name in names)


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
    corners with tt transistors only). SpecError naming the library for a section or file it lacks.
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
