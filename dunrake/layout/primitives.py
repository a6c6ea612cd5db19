"""One Magic-generated device cell for each distinct (model, w, l, m) of a Design, and its terminals
read back from the cell's .mag."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from dunrake.design import Design, Device, write_whole
from dunrake.layout import LayoutError
from dunrake.layout.magic import run_magic

Box = tuple[int, int, int, int]   # x0, y0, x1, y1 in internal units


# role suffix: drawn without its own ring, inside its row's shared one
SHARED_RING = "@row_ring"


@dataclass(frozen=True)
class PrimitiveKey:
    model: str
    w: float
    l: float
    nf: int
    guard: bool = True        # drawn with its own guard ring


@dataclass(frozen=True)
class Primitive:
    key: PrimitiveKey
    cell: str                 # Magic cell name, LIB_CELL
    polarity: str             # "n" or "p", read from the gate layer drawn
    bbox: Box                 # all drawn geometry
    strips: tuple[Box, ...]   # m1 over each source/drain contact, left to right: d, s, d, s, ...
    gates_top: tuple[Box, ...]     # m1 pads of the top gate contacts, left to right
    gates_bottom: tuple[Box, ...]
    ring_bottom: Box          # contact stripe of the guard ring's bottom side (li on top)
    ring: Box                 # outer box of the guard ring's tap diffusion
    nwell: Box | None         # n-well of a pfet
    ring_line: Box = (0, 0, 0, 0)   # centre lines of the ring's contact stripes: left x, bottom y, right x, top y


def _num(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


def primitive_key(dev: Device) -> PrimitiveKey:
    return PrimitiveKey(dev.model, float(dev.w), float(dev.l), int(dev.m), not dev.role.endswith(SHARED_RING))


def cell_name(key: PrimitiveKey) -> str:
    """Cell name without the library prefix: e.g. nfet_01v8_w2_l0p5_nf4 (nf4_ng without its ring)."""
    short = key.model.removeprefix("sky130_fd_pr__")
    return f"{short}_w{_num(key.w)}_l{_num(key.l)}_nf{key.nf}" + ("" if key.guard else "_ng")


def primitive_keys(design: Design) -> list[PrimitiveKey]:
    keys: list[PrimitiveKey] = []
    for dev in design.devices:
        if dev.m < 1:
            raise LayoutError(f"device {dev.name}: m = {dev.m}; need at least one finger")
        k = primitive_key(dev)
        if k not in keys:
            keys.append(k)
    return keys


def gencell_tcl(lib: str, keys: list[PrimitiveKey], prim_dir: Path) -> str:
    """Magic Tcl that draws every primitive with magic::gencell and saves it as prim_dir/LIB_CELL.mag,
    where laygo2's Magic export finds it: nf fingers of width w, the guard ring (the substrate or
    well tie) where key.guard, full li/m1 on every contact."""
    lines = [
        "# dunrake primitives: one magic::gencell per distinct (model, w, l, m)",
        "units internal",
        "snap internal",
        "cellname create dunrake_scratch",
        "load dunrake_scratch",
    ]
    for i, k in enumerate(keys):
        name = f"{lib}_{cell_name(k)}"
        # m is Magic's row count; our m parallel copies are drawn as nf fingers
        lines += [
            "box values 0 0 0 0",
            f"magic::gencell sky130::{k.model} P{i} w {k.w} l {k.l} nf {k.nf} m 1 guard {int(k.guard)} full_metal 1",
            f"set gc [instance list celldef P{i}]",
            f'if {{$gc eq ""}} {{ error "gencell drew nothing for {k.model}" }}',
            f"cellname rename $gc {name}",
            f"cellname filepath {name} {{{prim_dir}}}",
        ]
    for k in keys:
        name = f"{lib}_{cell_name(k)}"
        lines += [f"load {name}", "save"]
    return "\n".join(lines) + "\n"


# READING A .MAG BACK

def read_mag_rects(path: Path) -> dict[str, list[Box]]:
    rects: dict[str, list[Box]] = {}
    layer = None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            if layer in ("properties", "end", "labels"):
                layer = None
        elif line.startswith("use "):
            layer = None
        elif layer and line.startswith("rect "):
            x0, y0, x1, y1 = (int(v) for v in line.split()[1:5])
            rects.setdefault(layer, []).append((x0, y0, x1, y1))
    return rects


def _touch(a: Box, b: Box) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _union(boxes: list[Box]) -> Box:
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def components(boxes: list[Box]) -> list[Box]:
    """Bounding boxes of the connected groups of rects (touching counts)."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(boxes)), key=lambda i: boxes[i][0])
    for a_i, a in enumerate(order):
        for b in order[a_i + 1:]:
            if boxes[b][0] > boxes[a][2]:
                break
            if _touch(boxes[a], boxes[b]):
                parent[find(a)] = find(b)
    groups: dict[int, list[Box]] = {}
    for i, b in enumerate(boxes):
        groups.setdefault(find(i), []).append(b)
    return [_union(g) for g in groups.values()]


def read_primitive(key: PrimitiveKey, cell: str, mag: Path) -> Primitive:
    """The terminals of one cell, read from its .mag text: the m1 strip over each source/drain
    contact (left to right drain, source, drain, ...; the generator puts the first drain on the
    left), the m1 pads of the gate contacts, the guard ring's contact stripes, and a pfet's n-well."""
    if not mag.is_file():
        raise LayoutError(f"{mag}: Magic did not write the primitive {cell}")
    r = read_mag_rects(mag)
    # the 5 V devices (g5v0d10v5) are drawn in Magic's mv* layers
    gate_layer = next((g for g in ("nmos", "pmos", "mvnmos", "mvpmos") if g in r), None)
    if gate_layer is None:
        raise LayoutError(f"{mag}: no nmos or pmos gate drawn for {key.model}")
    mv = "mv" if gate_layer.startswith("mv") else ""
    polarity = gate_layer.removeprefix("mv")[0]
    tap, tapc = (f"{mv}psubdiff", f"{mv}psubdiffcont") if polarity == "n" else (f"{mv}nsubdiff", f"{mv}nsubdiffcont")
    if tapc not in r:
        raise LayoutError(f"{mag}: no guard ring ({tapc}) in {cell}")
    gates = r[gate_layer]
    gy0, gy1 = min(b[1] for b in gates), max(b[3] for b in gates)
    m1 = components(r.get("metal1", []) + r.get("viali", []))
    strips = sorted((b for b in m1 if b[1] < gy1 and b[3] > gy0), key=lambda b: b[0])
    top = sorted((b for b in m1 if b[1] >= gy1), key=lambda b: b[0])
    bottom = sorted((b for b in m1 if b[3] <= gy0), key=lambda b: b[0])
    # short gates get their contacts alternately on top and bottom, so count both
    if len(strips) != key.nf + 1 or not top or len(top) + len(bottom) < key.nf:
        raise LayoutError(f"{mag}: expected {key.nf + 1} source/drain strips and {key.nf} gates contacted, "
                          f"read {len(strips)} strips, {len(top)} top and {len(bottom)} bottom gate pads")
    ring_bottom = min(r[tapc], key=lambda b: (b[1], -(b[2] - b[0])))
    everything = [b for layer, boxes in r.items() if layer != "checkpaint" for b in boxes]
    nwell = _union(r["nwell"]) if r.get("nwell") else None
    stripes = _union(r[tapc])
    half = (ring_bottom[3] - ring_bottom[1]) // 2
    line = (stripes[0] + half, stripes[1] + half, stripes[2] - half, stripes[3] - half)
    return Primitive(key=key, cell=cell, polarity=polarity, bbox=_union(everything), strips=tuple(strips),
                     gates_top=tuple(top), gates_bottom=tuple(bottom), ring_bottom=ring_bottom,
                     ring=_union(r.get(tap, []) + r[tapc]), nwell=nwell, ring_line=line)


def make_primitives(design: Design, lib: str, prim_dir: Path, log: Path) -> dict[PrimitiveKey, Primitive]:
    """Draw every primitive of the design with Magic into prim_dir, and read their terminals back.

    Writes prim_dir/LIB_CELL.mag and prim_dir/LIB_CELL.json (bbox and terminal rectangles); Magic's
    script and output go next to `log`."""
    keys = primitive_keys(design)
    # a ringless cell is read through its ringed twin
    twins = [replace(k, guard=True) for k in keys if not k.guard and replace(k, guard=True) not in keys]
    prim_dir.mkdir(parents=True, exist_ok=True)
    run_magic(gencell_tcl(lib, keys + twins, prim_dir.resolve()), log.with_suffix(".tcl"), log,
              cwd=prim_dir.parent)
    prims: dict[PrimitiveKey, Primitive] = {}
    for k in keys:
        ringed = replace(k, guard=True)
        cell = f"{lib}_{cell_name(ringed)}"
        p = read_primitive(ringed, cell, prim_dir / f"{cell}.mag")
        if not k.guard:
            p = replace(p, key=k, cell=f"{lib}_{cell_name(k)}")
        write_whole(prim_dir / f"{p.cell}.json", json.dumps(asdict(p), indent=1) + "\n")
        prims[k] = p
    for k in twins:     # read only; no instance of them is placed
        (prim_dir / f"{lib}_{cell_name(k)}.mag").unlink()
    return prims


def load_primitives(design: Design, lib: str, prim_dir: Path) -> dict[PrimitiveKey, Primitive]:
    """The primitives make_primitives drew for the design, read back from their JSON under prim_dir
    (a cell drawn without its ring holds its twin's ring geometry there), without running Magic."""
    prims: dict[PrimitiveKey, Primitive] = {}
    for k in primitive_keys(design):
        path = Path(prim_dir) / f"{lib}_{cell_name(k)}.json"
        if not path.is_file():
            raise LayoutError(f"{path}: no primitive {cell_name(k)}; draw the layout first")
        box = lambda b: tuple(int(v) for v in b)
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
            prim = Primitive(
                key=PrimitiveKey(**data["key"]), cell=data["cell"], polarity=data["polarity"], bbox=box(data["bbox"]),
                strips=tuple(box(b) for b in data["strips"]), gates_top=tuple(box(b) for b in data["gates_top"]),
                gates_bottom=tuple(box(b) for b in data["gates_bottom"]), ring_bottom=box(data["ring_bottom"]),
                ring=box(data["ring"]), nwell=box(data["nwell"]) if data["nwell"] else None,
                ring_line=box(data["ring_line"]))
        except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
            raise LayoutError(f"{path}: not a primitive record: {exc!r}") from None
        # make_primitives' checks, again
        if prim.key != k:
            raise LayoutError(f"{path}: key = {data['key']}: not the design's {k}")
        if len(prim.strips) != k.nf + 1 or not prim.gates_top or len(prim.gates_top) + len(prim.gates_bottom) < k.nf:
            raise LayoutError(f"{path}: strips = {len(prim.strips)}, gate pads = {len(prim.gates_top)} top and "
                              f"{len(prim.gates_bottom)} bottom: expected {k.nf + 1} strips and {k.nf} gates contacted")
        prims[k] = prim
    return prims
