"""Wiring capacitance of the OTA's signal nodes from an extracted netlist (`signoff extract`), for
the sizing's second pass (`dunrake size ota --extracted`)."""
from __future__ import annotations

from pathlib import Path


class ParasiticsError(Exception):
    pass


def node_capacitance(path: Path) -> dict[str, float]:
    """Total capacitance (F) from each net to every other in the netlist's C lines."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no extracted netlist; run `signoff extract` first")
    totals: dict[str, float] = {}
    seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise ParasiticsError(f"{path}:{number}: capacitor line not read: {line.strip()!r}") from None
        seen = True
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not seen:
        raise ParasiticsError(f"{path}: no capacitor lines: not an extracted netlist with parasitics")
    return totals


def ota_wiring(path: Path) -> dict[str, float]:
    """The four wiring terms of the OTA's sizing: out, the greater folding node, casc_l, and the
    greater of the mirror's drains (mir_l, mir_r)."""
    caps = node_capacitance(path)
    missing = [net for net in ("out", "fold_l", "fold_r", "casc_l", "mir_l", "mir_r") if net not in caps]
    if missing:
        raise ParasiticsError(f"{path}: no capacitance on nets {', '.join(missing)}")
    return {"out": caps["out"], "fold": max(caps["fold_l"], caps["fold_r"]), "casc_l": caps["casc_l"],
            "mir": max(caps["mir_l"], caps["mir_r"])}
