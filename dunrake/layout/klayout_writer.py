"""The fallback writer: the laygo2 Library that draw() makes, written to GDS with klayout.db instead
of Magic, its paint turned into GDS layers by tech.MAGIC_PAINT as Magic's sky130A cifoutput does."""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import laygo2.util.transform as tf
import numpy as np

from dunrake.design import Design
from dunrake.layout import LayoutError
from dunrake.layout import tech as T
from dunrake.layout.gds import read_gds
from dunrake.layout.tech import CUT_GRID_NM, GDS_LAYERS, MAGIC_PAINT, MET2_LABEL, Cuts

DBU_UM = 0.001
NM_PER_UNIT = round(T.UNIT_UM / DBU_UM)   # 5: one Magic internal unit in GDS database units

# laygo2 layer -> Magic layer; any other name is painted as given
LAYGO_TO_MAGIC = {"M1": "metal1", "M2": "metal2", "M3": "metal3", "M4": "metal4", "M5": "metal5"}
# size of export_tcl's inner labels (`label NAME FreeSans 16 ...`)
INNER_LABEL_SIZE = 16


def magic_layer(layer) -> str:
    """The Magic layer laygo2's export paints for a Rect's layer [name, purpose]."""
    return LAYGO_TO_MAGIC.get(layer[0], layer[0])


def squares(box: kdb.Box, cuts: Cuts) -> list[kdb.Box]:
    """Magic's squares-grid (cif/CIFgen.c, cifSquareGridFunc) in one rectangular contact area, nm:
    as many cuts as fit inside the border, the array centred on the CUT_GRID_NM grid."""
    def axis(lo_: int, hi_: int) -> list[int]:
        lo_, hi_ = lo_ + cuts.border, hi_ - cuts.border
        if lo_ % CUT_GRID_NM or hi_ % CUT_GRID_NM:
            raise LayoutError(f"{cuts.layer} area edge {lo_ - cuts.border} or {hi_ + cuts.border} nm "
                              f"is off the {CUT_GRID_NM} nm grid")
        pitch = cuts.size + cuts.space
        n = (hi_ - lo_ + cuts.space) // pitch if hi_ > lo_ else 0
        if n <= 0:
            return []
        margin = ((hi_ - lo_) - (n * pitch - cuts.space)) // (2 * CUT_GRID_NM) * CUT_GRID_NM
        return [lo_ + margin + i * pitch for i in range(n)]

    return [kdb.Box(x, y, x + cuts.size, y + cuts.size)
            for x in axis(box.left, box.right) for y in axis(box.bottom, box.top)]


def _rect_nm(obj, master=None) -> tuple[int, int, int, int]:
    """A Rect's box in nm, as laygo2's Magic export computes it: corners sorted, the extensions
    added, then placed by its VirtualInstance (master) if it has one."""
    mxy = np.array([0, 0]) if master is None else np.asarray(master.xy)
    mtf = "R0" if master is None else master.transform
    xy = np.sort(np.asarray(obj.xy), axis=0)
    xy = mxy + np.dot(xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]]),
                      tf.Mt(mtf).T)
    xy = np.sort(xy, axis=0)
    vals = [float(v) for v in xy.flatten()]
    if any(v != int(v) for v in vals):
        raise LayoutError(f"rect {getattr(obj, 'name', '?')}: corner {vals} is off the internal grid")
    x0, y0, x1, y1 = (int(v) * NM_PER_UNIT for v in vals)
    return x0, y0, x1, y1


@dataclass(frozen=True)
class TopPaint:
    """The top cell's own paint, by Magic layer, in nm (before the ports)."""
    boxes: dict[str, list[tuple[int, int, int, int]]]
    instances: tuple[tuple[str, str, int, int], ...]   # instance name, Magic cell, x, y in nm


def top_paint(lib, top: str) -> TopPaint:
    """Walk the Library's one Design as laygo2's Magic export does."""
    if len(lib.keys()) != 1:
        raise LayoutError(f"library {lib.name}: {len(lib.keys())} cells {list(lib.keys())}; "
                          f"the writer takes one (the top cell {top})")
    dsn = lib[list(lib.keys())[0]]
    boxes: dict[str, list[tuple[int, int, int, int]]] = {}
    instances = []

    def paint(name: str, obj, master=None):
        layer = magic_layer(obj.layer)
        if layer not in MAGIC_PAINT:
            raise LayoutError(f"rect {name}: Magic layer {layer!r} (laygo2 layer {list(obj.layer)}) is not in "
                              f"the writer's layer map ({', '.join(MAGIC_PAINT)})")
        boxes.setdefault(layer, []).append(_rect_nm(obj, master))

    for name, obj in dsn.items():
        if isinstance(obj, lo.VirtualInstance):
            if obj.shape is not None:
                raise LayoutError(f"via instance {name}: an array (shape {list(obj.shape)}); the writer "
                                  f"places single instances only")
            for ename, elem in obj.native_elements.items():
                if not isinstance(elem, lo.Rect):
                    raise LayoutError(f"via instance {name}: element {ename} is a {type(elem).__name__}; "
                                      f"the writer paints Rects only")
                paint(f"{name}_{ename}", elem, master=obj)
        elif isinstance(obj, lo.Instance):
            if obj.transform != "R0":
                raise LayoutError(f"instance {name} of {obj.libname}_{obj.cellname}: transform {obj.transform}; "
                                  f"the writer places primitives at R0 only")
            if obj.shape is not None and tuple(np.asarray(obj.shape).tolist()) != (1, 1):
                raise LayoutError(f"instance {name} of {obj.libname}_{obj.cellname}: an array "
                                  f"(shape {list(obj.shape)}); the writer places single instances only")
            x, y = (float(v) for v in np.asarray(obj.xy))
            if x != int(x) or y != int(y):
                raise LayoutError(f"instance {name}: origin {x}, {y} is off the internal grid")
            instances.append((name, f"{obj.libname}_{obj.cellname}", int(x) * NM_PER_UNIT, int(y) * NM_PER_UNIT))
        elif isinstance(obj, lo.Rect):
            paint(name, obj)
        else:
            raise LayoutError(f"object {name} is a {type(obj).__name__}; the writer draws instances, "
                              f"via instances and Rects only")
    return TopPaint(boxes=boxes, instances=tuple(instances))


def _has_met2_at(boxes: dict[str, list[tuple[int, int, int, int]]], x: int, y: int) -> bool:
    """Magic keeps a label on metal2 only where the cell's own paint has metal2 (touching counts)."""
    return any(b[0] <= x <= b[2] and b[1] <= y <= b[3]
               for layer, bs in boxes.items() if "met2" in MAGIC_PAINT[layer].over for b in bs)


def write_klayout(lib, top: str, magic_gds: Path, ports, labels, out_gds: Path) -> Path:
    """Write the Library's top cell, named `top`, to out_gds with klayout.db as export_tcl has Magic
    write it, the primitives copied from magic_gds; returns out_gds. ports: (name, index,
    [[x0, y0], [x1, y1]]) painted on metal2 and labelled at the centre; labels: (name, (x, y)) on
    metal2. Coordinates in Magic internal units. The file is written whole or not at all.

    Raises LayoutError naming the layer, cell, instance or file at fault."""
    magic_gds, out_gds = Path(magic_gds), Path(out_gds)
    paint = top_paint(lib, top)
    src = read_gds(magic_gds, LayoutError)
    if abs(src.dbu - DBU_UM) > 1e-12:
        raise LayoutError(f"{magic_gds}: database unit {src.dbu} um; the writer copies cells at {DBU_UM} um")

    ly = kdb.Layout()
    ly.dbu = DBU_UM
    topcell = ly.create_cell(top)

    # primitives, copied from Magic's GDS
    cells = sorted({cell for _, cell, _, _ in paint.instances})
    missing = [c for c in cells if src.cell(c) is None]
    if missing:
        raise LayoutError(f"{magic_gds}: no cell {', '.join(missing)} (a primitive the layout places)")
    if top in cells:
        raise LayoutError(f"{magic_gds}: primitive {top} has the top cell's name")
    if cells:
        targets = [ly.create_cell(c) for c in cells]
        cm = kdb.CellMapping()
        cm.for_multi_cells_full(targets, [src.cell(c) for c in cells])
        ly.copy_tree_shapes(src, cm)
        want = {top}
        for c in cells:
            want |= {c} | {src.cell(ci).name for ci in src.cell(c).called_cells()}
        got = {c.name for c in ly.each_cell()}
        if got != want:
            raise LayoutError(f"{magic_gds}: copying the primitives renamed cells: {sorted(got ^ want)}")
    for name, cell, x, y in paint.instances:
        topcell.insert(kdb.CellInstArray(ly.cell(cell).cell_index(), kdb.Trans(x, y)))

    # the top cell's paint, merged per GDS layer
    regions: dict[str, kdb.Region] = {}

    def region(name: str) -> kdb.Region:
        return regions.setdefault(name, kdb.Region())

    for layer, boxes in paint.boxes.items():
        rule = MAGIC_PAINT[layer]
        area = kdb.Region()
        for b in boxes:
            area.insert(kdb.Box(*b))
        for over in rule.over:
            region(over).insert(area)
        if rule.cuts:
            for poly in area.merged().each():
                if not poly.is_box():
                    raise LayoutError(f"{layer} areas merge into a non-rectangular shape at {poly.bbox()} nm; "
                                      f"the writer knows Magic's cuts for rectangles only")
                for cut in squares(poly.bbox(), rule.cuts):
                    region(rule.cuts.layer).insert(cut)

    texts: list[kdb.Text] = []
    for name, (x, y) in labels:
        if not _has_met2_at(paint.boxes, int(x) * NM_PER_UNIT, int(y) * NM_PER_UNIT):
            raise LayoutError(f"label {name} at {x}, {y}: no metal2 of the top cell there (Magic would "
                              f"move it off metal2)")
        texts.append(_text(name, int(x), int(y), INNER_LABEL_SIZE, 0))
    for name, index, xy in ports:
        (x0, y0), (x1, y1) = ((int(v) for v in p) for p in xy)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"port {name} ({index}): box {xy} has no area")
        region("met2").insert(kdb.Box(x0 * NM_PER_UNIT, y0 * NM_PER_UNIT, x1 * NM_PER_UNIT, y1 * NM_PER_UNIT))
        # as magic_export.tcl's _laygo2_generate_pin: Tcl integer centre, the short side as size
        w, h = x1 - x0, y1 - y0
        texts.append(_text(name, (x0 + x1) // 2, (y0 + y1) // 2, h if w >= h else w, 0 if w >= h else 1))

    for name, reg in regions.items():
        topcell.shapes(ly.layer(*GDS_LAYERS[name])).insert(reg.merged())
    label_layer = ly.layer(*MET2_LABEL)
    for t in texts:
        topcell.shapes(label_layer).insert(t)

    _write_whole_gds(ly, out_gds)
    return out_gds


def _text(name: str, x: int, y: int, size: int, rot: int) -> kdb.Text:
    t = kdb.Text(name, kdb.Trans(rot, False, x * NM_PER_UNIT, y * NM_PER_UNIT))
    t.size = size * NM_PER_UNIT
    t.halign = kdb.HAlign.HAlignCenter
    t.valign = kdb.VAlign.VAlignCenter
    return t


def _write_whole_gds(ly: kdb.Layout, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        opts = kdb.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.gds2_write_timestamps = False   # the same library gives the same bytes
        ly.write(tmp, opts)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
