"""The one table of bench figures (figures.toml): name, bench, unit, digits and what each is, read by
the benches, the views and the datasheet."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..config import MISSING, read_toml, refuse

TABLE = Path(__file__).resolve().parent / "figures.toml"


class FigureError(Exception):
    """The table can't be read, or a figure it lacks was asked for."""


@dataclass(frozen=True)
class Figure:
    name: str       # as the deck prints it
    bench: str      # the deck that prints it (ac, op, offset, startup, dcv, load, noise, step, rejection, range), or sigma
    unit: str
    digits: int     # places after the point where a document prints it
    what: str
    row: str = ""   # the specification's nominal row that judges it, where one does


def read_table(path: Path = TABLE) -> tuple[Figure, ...]:
    """Every [[figure]] of the table, in its order; a missing key, a wrong type or a name printed
    twice by one bench fails naming the file, key and value."""
    data = read_toml(path, FigureError)
    entries = data.get("figure", MISSING)
    if not isinstance(entries, list) or not entries:
        raise refuse(FigureError, path, "figure", entries, "not a list of [[figure]] tables")
    found, seen = [], set()
    for index, entry in enumerate(entries, 1):
        where = f"figure[{index}]"
        values = {}
        for key, kind in (("name", str), ("bench", str), ("unit", str), ("digits", int), ("what", str)):
            value = entry.get(key, MISSING)
            if not isinstance(value, kind) or isinstance(value, bool) or value == "":
                raise refuse(FigureError, path, f"{where}.{key}", value, f"not a {'whole number' if kind is int else 'name'}")
            values[key] = value
        if not 0 <= values["digits"] <= 9:
            raise refuse(FigureError, path, f"{where}.digits", values["digits"], "not 0 to 9")
        row = entry.get("row", "")
        if not isinstance(row, str):
            raise refuse(FigureError, path, f"{where}.row", row, "not a row's name")
        if (values["bench"], values["name"]) in seen:
            raise refuse(FigureError, path, f"{where}.name", values["name"], f"twice in bench {values['bench']}")
        seen.add((values["bench"], values["name"]))
        found.append(Figure(**values, row=row))
    return tuple(found)


FIGURES = read_table()


def names(bench: str) -> tuple[str, ...]:
    """The figures a bench's deck prints, in its order; a bench the table lacks fails."""
    found = tuple(f.name for f in FIGURES if f.bench == bench)
    if not found:
        raise FigureError(f"{TABLE}: no figure of bench {bench!r}")
    return found


def benches() -> tuple[str, ...]:
    return tuple(dict.fromkeys(f.bench for f in FIGURES))


def figure(name: str, bench: str | None = None) -> Figure:
    """The figure of that name (in that bench, where two benches print one name)."""
    found = [f for f in FIGURES if f.name == name and (bench is None or f.bench == bench)]
    if len(found) != 1:
        where = f" of bench {bench}" if bench else ""
        raise FigureError(f"{TABLE}: figure {name!r}{where}: {len(found)} entries, expected one")
    return found[0]


def shown(value: float | None, name: str, bench: str | None = None) -> str:
    """value to the figure's digits; '-' for none."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return f"{value:.{figure(name, bench).digits}f}"
