"""The pump's wells check: each 5 V NMOS in its own stage's isolated p-well, read from the GDS
(`dunrake check wells pump`; the design review, R18; the architecture of the first release,
section 5.14). The stage-2 NMOS have their body on the lower stage-2 boost node, above ground, so
each stage's NMOS need a p-well of their own, isolated from the substrate by deep n-well."""
from __future__ import annotations

from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from dunrake.design import Design
from dunrake.layout.gds import read_gds

# sky130 GDS layers, (layer, datatype)
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
HVI = (75, 20)       # thick-oxide marker of the 5 V devices
NSDM = (93, 44)
PSDM = (94, 20)

NMOS_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
EDGE_BAND_UM = 0.1   # half-width of the band over the deep n-well's edge that n-well must cover


class WellsError(Exception):
    """The check can't run; the message names the file and what is wrong with it."""


@dataclass(frozen=True)
class Nmos:
    """One 5 V NMOS as drawn: an n diffusion polygon with its gate fingers."""
    x_um: float                 # centre of the diffusion's bounding box
    y_um: float
    gates: int                  # gate fingers on it
    reasons: tuple[str, ...]    # why it is not isolated; empty when it is


@dataclass(frozen=True)
class Wells:
    gds: str
    cell: str
    nmos: tuple[Nmos, ...]      # lower left first (x, then y)
    stages: int                 # NMOS stages of the design (body nets)
    limit: int                  # NMOS devices one p-well may hold: the largest stage's count
    p_wells: int                # isolated p-wells that hold NMOS
    notes: tuple[str, ...]      # findings about the layout as a whole
    unisolated_nmos: int


@dataclass(frozen=True)
class Ring:
    """A closed tap ring: the ring and each of its holes."""
    ring: kdb.Region
    holes: tuple[kdb.Region, ...]


@dataclass(frozen=True)
class DeepNwell:
    region: kdb.Region
    at: str                     # where it is, for the reasons
    nwell_ring: kdb.Region      # the n-well over its edge; empty when the edge is not covered all round


def nmos_stages(design: Design, source) -> dict[str, tuple[str, ...]]:
    """The design's 5 V NMOS grouped by body net, in the design's order."""
    stages: dict[str, tuple[str, ...]] = {}
    for device in design.devices:
        if device.model == NMOS_MODEL:
            stages[device.b] = stages.get(device.b, ()) + (device.name,)
    if not stages:
        raise WellsError(f"{source}: devices: no device of model {NMOS_MODEL}, so no stages to judge the wells by")
    return stages


def netlist_fingers(path) -> dict[str, int]:
    """5 V NMOS fingers of an extracted netlist by body net: each `X... d g s b MODEL ...` line is one
    finger (Magic extracts a finger a device). Lines continued with `+` are read as one, numbered by
    their first line. A file that is not UTF-8 text or a device line of another shape raises
    WellsError naming the file, the line and its text."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as exc:
        raise WellsError(f"{path}: can't read the netlist: {exc.strerror}") from None
    except UnicodeDecodeError as exc:
        raise WellsError(f"{path}: not a text netlist: byte {exc.object[exc.start]:#04x} at offset {exc.start} "
                         f"is not UTF-8") from None
    cards: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    fingers: dict[str, int] = {}
    for number, line in cards:
        words = line.split()
        if words and words[0][:1] in "xX" and NMOS_MODEL in words:
            at = words.index(NMOS_MODEL)
            if at != 5:
                raise WellsError(f"{path}: line {number}: {' '.join(words)!r}: expected X d g s b {NMOS_MODEL}")
            fingers[words[4]] = fingers.get(words[4], 0) + 1
    if not fingers:
        raise WellsError(f"{path}: no {NMOS_MODEL} in the netlist")
    return fingers


def same_circuit(result: "Wells", fingers: Mapping[str, int], stages: Mapping[str, Sequence[str]], netlist) -> None:
    """The GDS judged is the circuit the netlist was extracted from: as many 5 V NMOS gates, and the
    stages' body nets. Raises WellsError naming the netlist when not."""
    gates = sum(n.gates for n in result.nmos)
    if sum(fingers.values()) != gates:
        raise WellsError(f"{netlist}: {sum(fingers.values())} {NMOS_MODEL} fingers extracted, {gates} gates in "
                         f"{result.gds}: the layout judged is not the circuit extracted")
    if set(fingers) != set(stages):
        raise WellsError(f"{netlist}: NMOS body nets {sorted(fingers)} extracted, the design's stages "
                         f"{sorted(stages)}: the layout judged is not the circuit sized")


def p_well_limit(stages: Mapping[str, Sequence[str]]) -> int:
    """NMOS devices one p-well may hold: as many as the largest stage has."""
    return max(len(names) for names in stages.values())


def read_layout(gds, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    path = Path(gds)
    layout = read_gds(path, WellsError)
    if not layout.has_cell(cell):
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise WellsError(f"{path}: top cell {cell!r}: no such cell (top cells: {tops})")
    return layout, layout.cell(cell)


def check_wells(gds, cell: str, stages: Mapping[str, Sequence[str]]) -> Wells:
    """Judge every 5 V NMOS of `cell` in the GDS file `gds`; stages maps body net to device names.

    Read from the GDS flattened under the cell, each layer merged: an NMOS gate is poly AND diff
    inside hvi, not in n-well; an NMOS device is one n diffusion polygon (diff NOT n-well,
    overlapping nsdm) holding such gates, so a device of nf fingers counts once; an isolated p-well
    is one piece of deep n-well NOT n-well; a closed ring is a tap AND psdm (p+) or tap AND nsdm (n+)
    polygon with a hole, enclosing what lies inside a hole.

    A device is isolated when all its gates lie
    1. inside one deep n-well whose edge lies under n-well all the way round (a band of EDGE_BAND_UM
       each side of the outer edge: the n-well ring),
    2. inside one isolated p-well,
    3. and that p-well inside a hole of a closed n+ tap ring which lies in the n-well ring,
    4. inside a hole of a closed p+ tap ring which lies inside that p-well and whose hole holds
       every NMOS gate of the p-well (a device's own ring does not count when its p-well holds
       other NMOS too).

    One p-well a stage: a p-well may hold as many NMOS devices as the largest stage has; those
    beyond, taken from the lower left (x, then y, of the diffusion's centre), are unisolated, so
    two stages of two in one merged p-well with one ring read 2. Fewer p-wells holding NMOS than
    stages is noted in the result's notes.

    A missing or unreadable file, an absent cell and a layout with no 5 V NMOS raise WellsError
    naming the file and what is wrong: a check that can't run gives no count."""
    if not stages or not all(stages.values()):
        raise WellsError(f"{gds}: no NMOS stages to judge the wells by (stages = {dict(stages)})")
    layout, top = read_layout(gds, cell)
    dbu = layout.dbu

    def layer(number: tuple[int, int]) -> kdb.Region:
        index = layout.find_layer(*number)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    dnwell, nwell, diff, tap, poly, hvi, nsdm, psdm = (
        layer(n) for n in (DNWELL, NWELL, DIFF, TAP, POLY, HVI, NSDM, PSDM))
    n_diff = (diff - nwell).overlapping(nsdm)
    gates = (poly & n_diff).inside(hvi)
    devices = [(p, (gates & kdb.Region(p)).merged()) for p in n_diff.each()]
    devices = sorted(((p, g) for p, g in devices if not g.is_empty()),
                     key=lambda d: (d[0].bbox().center().x, d[0].bbox().center().y))
    if not devices:
        raise WellsError(f"{gds}: cell {cell}: no 5 V NMOS found (no poly {POLY[0]}/{POLY[1]} over n diffusion "
                         f"{DIFF[0]}/{DIFF[1]} with nsdm {NSDM[0]}/{NSDM[1]} outside n-well, under hvi "
                         f"{HVI[0]}/{HVI[1]})")

    band = round(EDGE_BAND_UM / dbu)
    deep_nwells = [deep_nwell(p, nwell, band, dbu) for p in dnwell.each()]
    p_wells = [kdb.Region(p) for p in (dnwell - nwell).each()]
    n_rings = closed_rings(tap & nsdm)
    p_rings = closed_rings(tap & psdm)

    well_gates = [gates & w for w in p_wells]
    reasons, held = [], []
    for _, fingers in devices:
        why, p_well = judge(fingers, deep_nwells, p_wells, well_gates, n_rings, p_rings)
        reasons.append(why)
        held.append(p_well)

    limit = p_well_limit(stages)
    for index, region in enumerate(p_wells):
        inside = [i for i, p_well in enumerate(held) if p_well == index]
        for i in inside[limit:]:
            reasons[i] = reasons[i] + (f"its p-well at {where(region.bbox(), dbu)} holds {len(inside)} NMOS, "
                                       f"more than the largest stage's {limit}: one p-well a stage",)

    holding = len({p_well for p_well in held if p_well is not None})
    notes = ()
    if holding < len(stages):
        notes = (f"{holding} isolated p-well(s) hold NMOS for {len(stages)} stages (body nets "
                 f"{', '.join(stages)}): one p-well a stage",)
    nmos = tuple(Nmos(x_um=round(p.bbox().center().x * dbu, 3), y_um=round(p.bbox().center().y * dbu, 3),
                      gates=fingers.count(), reasons=why)
                 for (p, fingers), why in zip(devices, reasons))
    return Wells(gds=str(gds), cell=cell, nmos=nmos, stages=len(stages), limit=limit, p_wells=holding,
                 notes=notes, unisolated_nmos=sum(1 for n in nmos if n.reasons))


def judge(fingers: kdb.Region, deep_nwells: list[DeepNwell], p_wells: list[kdb.Region],
          well_gates: list[kdb.Region], n_rings: list[Ring],
          p_rings: list[Ring]) -> tuple[tuple[str, ...], int | None]:
    """Why a device's gates are not isolated (empty when they are), and the index of the p-well
    that holds them all, or None."""
    dnwell = next((w for w in deep_nwells if covers(w.region, fingers)), None)
    if dnwell is None:
        return ("not inside one deep n-well",), None
    why = []
    if dnwell.nwell_ring.is_empty():
        why.append(f"the deep n-well at {dnwell.at} has no closed n-well ring: its edge is not under n-well "
                   f"all the way round")
    p_well = next((i for i, w in enumerate(p_wells) if covers(w, fingers)), None)
    if p_well is None:
        return tuple(why) + ("not inside one isolated p-well (deep n-well not n-well)",), None
    region = p_wells[p_well]
    if not dnwell.nwell_ring.is_empty() and not any(
            covers(dnwell.nwell_ring, r.ring) and any(covers(h, region) for h in r.holes) for r in n_rings):
        why.append("its p-well is not enclosed by a closed n+ tap ring in the n-well ring")
    if not any(covers(region, r.ring) and any(covers(h, well_gates[p_well]) for h in r.holes) for r in p_rings):
        why.append("its p-well has no closed p+ tap ring round all its NMOS")
    return tuple(why), p_well


def deep_nwell(polygon: kdb.Polygon, nwell: kdb.Region, band: int, dbu: float) -> DeepNwell:
    hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
    edge = hull.sized(band) - hull.sized(-band)
    ring = nwell.interacting(edge) if covers(nwell, edge) else kdb.Region()
    return DeepNwell(region=kdb.Region(polygon), at=where(polygon.bbox(), dbu), nwell_ring=ring)


def closed_rings(taps: kdb.Region) -> list[Ring]:
    """The tap polygons that have a hole: a ring with a gap has none."""
    return [Ring(ring=kdb.Region(p),
                 holes=tuple(kdb.Region(kdb.Polygon(list(p.each_point_hole(i)))) for i in range(p.holes())))
            for p in taps.each() if p.holes()]


def covers(outer: kdb.Region, inner: kdb.Region) -> bool:
    return (inner - outer).is_empty()


def where(box: kdb.Box, dbu: float) -> str:
    return f"({round(box.center().x * dbu, 3):g}, {round(box.center().y * dbu, 3):g}) um"
