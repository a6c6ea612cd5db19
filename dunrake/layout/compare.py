"""Two GDS files of one cell compared layer by layer, flattened: the Magic GDS against the KLayout one."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from dunrake.layout import LayoutError
from dunrake.layout.gds import read_gds
from dunrake.layout.tech import GDS_LAYERS, MET2_LABEL

XOR_LAYERS = ("li", "met1", "met2", "met3", "met4", "nwell", "dnwell", "poly", "diff", "tap")
COUNT_LAYERS = ("licon", "mcon", "via1", "via2", "via3", "nsdm", "psdm", "hvi", "npc")


@dataclass(frozen=True)
class LayerXor:
    name: str
    gds: tuple[int, int]
    xor_nm2: int               # area of the XOR of the two merged, flattened layers


@dataclass(frozen=True)
class LayerCount:
    name: str
    gds: tuple[int, int]
    count_a: int               # merged shapes
    count_b: int
    area_a_nm2: int            # area they cover
    area_b_nm2: int
    xor_nm2: int               # and where: a cut moved keeps its count and area


@dataclass(frozen=True)
class LabelSet:
    gds: tuple[int, int]
    a: tuple[tuple[str, int, int, int, int], ...]   # text, x, y, rotation (x 90 deg), size in nm; sorted
    b: tuple[tuple[str, int, int, int, int], ...]


@dataclass(frozen=True)
class Comparison:
    a: Path
    b: Path
    top: str
    xors: tuple[LayerXor, ...]
    counts: tuple[LayerCount, ...]
    labels: LabelSet

    @property
    def passed(self) -> bool:
        return (all(x.xor_nm2 == 0 for x in self.xors)
                and all(c.count_a == c.count_b and c.area_a_nm2 == c.area_b_nm2 and c.xor_nm2 == 0
                        for c in self.counts)
                and self.labels.a == self.labels.b)

    def report(self) -> str:
        lines = [f"# compare_gds a = {self.a}", f"# compare_gds b = {self.b}", f"# top = {self.top}"]
        for x in self.xors:
            lines.append(f"{x.name} {x.gds[0]}/{x.gds[1]} xor_um2 = {x.xor_nm2 * 1e-6:.6f}")
        for c in self.counts:
            lines.append(f"{c.name} {c.gds[0]}/{c.gds[1]} count = {c.count_a} {c.count_b}  "
                         f"area_um2 = {c.area_a_nm2 * 1e-6:.6f} {c.area_b_nm2 * 1e-6:.6f}  "
                         f"xor_um2 = {c.xor_nm2 * 1e-6:.6f}")
        lb = self.labels
        lines.append(f"met2.label {lb.gds[0]}/{lb.gds[1]} count = {len(lb.a)} {len(lb.b)}  "
                     f"same = {'yes' if lb.a == lb.b else 'no'}")
        lines.append(f"passed = {'yes' if self.passed else 'no'}")
        return "\n".join(lines) + "\n"


def _read(path: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    path = Path(path)
    ly = read_gds(path, LayoutError)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{path}: database unit {ly.dbu} um; the comparison reads 0.001 um")
    cell = ly.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")
    return ly, cell


def _flat(ly: kdb.Layout, cell: kdb.Cell, gds: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(kdb.LayerInfo(*gds))
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def _labels(ly: kdb.Layout, cell: kdb.Cell, gds: tuple[int, int]) -> tuple[tuple[str, int, int, int, int], ...]:
    li = ly.find_layer(kdb.LayerInfo(*gds))
    if li is None:
        return ()
    return tuple(sorted((s.text_string, s.text.x, s.text.y, s.text.trans.rot, s.text.size)
                        for s in cell.shapes(li).each() if s.is_text()))


def compare_gds(a: Path, b: Path, top: str) -> Comparison:
    """Compare cell `top` of GDS files a and b, flattened and merged. XOR_LAYERS pass when their XOR
    has no area; COUNT_LAYERS when their shape counts, areas and XOR agree; the met2 labels when
    name, place, rotation and size agree. Raises LayoutError naming a file that is missing,
    unreadable, has no cell `top` or no shape on the compared layers, or whose database unit is not
    0.001 um (areas and label places are read in nm)."""
    ly_a, top_a = _read(a, top)
    ly_b, top_b = _read(b, top)
    # refuse two empty cells: they would compare equal
    for path, ly, cell in ((a, ly_a, top_a), (b, ly_b, top_b)):
        if all(_flat(ly, cell, GDS_LAYERS[name]).is_empty() for name in XOR_LAYERS + COUNT_LAYERS):
            raise LayoutError(f"{path}: cell {top} holds no shape on the compared layers "
                              f"({', '.join(XOR_LAYERS + COUNT_LAYERS)}): nothing to compare")
    xors = []
    for name in XOR_LAYERS:
        gds = GDS_LAYERS[name]
        ra, rb = _flat(ly_a, top_a, gds), _flat(ly_b, top_b, gds)
        xors.append(LayerXor(name, gds, (ra ^ rb).area()))
    counts = []
    for name in COUNT_LAYERS:
        gds = GDS_LAYERS[name]
        ra, rb = _flat(ly_a, top_a, gds), _flat(ly_b, top_b, gds)
        counts.append(LayerCount(name, gds, ra.count(), rb.count(), ra.area(), rb.area(), (ra ^ rb).area()))
    labels = LabelSet(MET2_LABEL, _labels(ly_a, top_a, MET2_LABEL), _labels(ly_b, top_b, MET2_LABEL))
    return Comparison(a=Path(a), b=Path(b), top=top, xors=tuple(xors), counts=tuple(counts), labels=labels)
