"""Layout of the excitation charge pump (VCR paper, Section III-A): its NMOS "isolated by deep
N-well", a p-well hole a stage, stage 1's PMOS in an n-well of their own outside it, in rows routed
by the shared row router (rows.plan_rows)."""
from __future__ import annotations

import json
import shutil
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from dunrake.design import Design, Device, write_whole
from dunrake.layout import LayoutError
from dunrake.layout import tech as T
from dunrake.layout.magic import install, run_magic, write_top
from dunrake.layout.primitives import Box, make_primitives, primitive_key, read_mag_rects
from dunrake.layout.rows import (Floorplan, Macro, RowSpacing, draw, net_weights, order_rows, part_bbox, part_info,
                                 plan_rows, port_boxes)

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
# rows by role, top to bottom:
#   0  output switch and stage-2 bulk switches (5 V): n-well over the deep n-well, on the node well
#   1  stage-1 NMOS (5 V): p-well hole 1, body vss
#   2  stage-2 NMOS and their p-well switches (5 V): p-well hole 2, body pwell2
#   3  stage-1 PMOS and their well switches (5 V): own n-well on well1 with its n+ ring, clear of
#      the deep n-well (nwell.7)
#   4  clock inverter and driver PMOS (1.8 V): own n-well on vdd
#   5  clock inverter and driver NMOS (1.8 V): substrate, vss
#   6  pumping capacitors: MIM arrays, top plate (met4) on the boost node, bottom (met3) on the phase
ROWS = (("bulk_switch", "stage2_pmos"), ("stage1_nmos",), ("stage2_nmos", "pwell2_switch"),
        ("stage1_pmos", "well1_switch"), ("clock_inverter:p", "clock_driver:p"), ("clock_inverter:n", "clock_driver:n"),
        ("c_cp",))
DEEP_ROWS = (0, 1, 2)       # rows inside the deep n-well
HOLE_ROWS = (1, 2)          # rows in their own p-well hole
WELL1_ROW = 3               # the row in stage 1's own n-well
PROBED = ("a1", "b1", "mid", "a2", "b2", "well", "well1", "pwell2", "clkb", "pha", "phb")   # inner nets the bench reads


@dataclass(frozen=True)
class PumpWells:
    """The wells and rings round the routed rows, in internal units of the top cell: the deep n-well
    over rows 0 to 2 with its n-well ring and n+ taps (the kit's mvdeep_nwell_draw), n-well fill less
    a p-well hole a stage, and in each hole a closed p+ ring (mvsubconn_guard_draw) round its NMOS,
    tied by li to their own rings, so each stage's p-well sits on its NMOS' body net; and round
    row 3 stage 1's own n-well with its closed n+ ring (mvnwell_draw), tied by li to a PMOS ring."""
    dnwell: Box                  # the deep n-well (mvdeep_nwell_draw's box)
    nwell_fill: Box              # n-well over the deep n-well, less the holes
    holes: tuple[Box, ...]       # p-well holes, one a stage
    stage_rings: tuple[Box, ...]  # centre lines of the stages' p+ rings
    well1_ring: Box              # centre line of stage 1's n+ ring; its n-well reaches WELL1_NWELL past it
    bridges: tuple[Box, ...]     # li from each stage ring, stage 1's n-well ring and the deep n-well's ring
                                 # to a device ring


@dataclass(frozen=True)
class PumpPlan:
    floorplan: Floorplan
    wells: PumpWells
    mim_area_um2: float
    size_um: tuple[float, float]


def _grow(b: Box, d: int) -> Box:
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def _union(boxes) -> Box:
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# THE MIM ARRAYS

def mim_shape(units: int, width_um: float) -> tuple[int, int]:
    """Columns and rows of a unit array: nx * ny = units, four arrays side by side about as wide as
    the widest transistor row (width_um), so the block comes out about square."""
    pitch = 17.8                        # um, a unit's pitch in the generator's array
    shapes = [(nx, units // nx) for nx in range(1, units + 1) if units % nx == 0]
    return min(shapes, key=lambda s: (abs(4 * s[0] * pitch - width_um), s[0]))


def mim_tcl(lib: str, w: float, l: float, nx: int, ny: int, prim_dir: Path) -> tuple[str, str]:
    cell = f"{lib}_cap_mim_m3_1_w{w:g}_l{l:g}_{nx}x{ny}".replace(".", "p")
    return cell, "\n".join([
        "# dunrake: one MIM unit array (cap_mim_m3_1), plates joined down each column by the generator",
        "units internal", "snap internal",
        "cellname create dunrake_mim_scratch", "load dunrake_mim_scratch", "box values 0 0 0 0",
        f"magic::gencell sky130::{MIM_MODEL} CM w {w} l {l} nx {nx} ny {ny}",
        "set gc [instance list celldef CM]",
        f'if {{$gc eq ""}} {{ error "gencell drew no {MIM_MODEL}" }}',
        f"cellname rename $gc {cell}", f"cellname filepath {cell} {{{prim_dir}}}",
        f"load {cell}", "save"]) + "\n"


def mim_macro(name: str, cell: str, mag: Path, top_net: str, bottom_net: str) -> Macro:
    """The array as a Macro: its bottom plates (met3) joined by a strap along the top edge, its top
    plates (the generator's met4 strips over each column) carried up to a met4 strap above that;
    one pin on each strap, where the router's m3 stub leaves for the channel above."""
    r = read_mag_rects(mag)
    for layer in ("metal3", "metal4", "mimcap"):
        if not r.get(layer):
            raise LayoutError(f"{mag}: no {layer} in the MIM array {cell}")
    m3, m4, caps = r["metal3"], r["metal4"], r["mimcap"]
    y3 = max(b[3] for b in m3)
    y4 = max(b[3] for b in m4)
    x3 = (min(b[0] for b in m3), max(b[2] for b in m3))
    # the top-plate strips run over the capacitors' centres; the bottom-plate strips beside them
    cols = sorted({(b[0], b[2]) for b in caps})
    top_strips = [b for b in m4 if b[3] == y4 and any(c0 < (b[0] + b[2]) // 2 < c1 for c0, c1 in cols)]
    if not top_strips:
        raise LayoutError(f"{mag}: no met4 strip over the capacitors reaches the array's top edge")
    u = T.u
    bot = (x3[0], y3 - u(0.1), x3[1], y3 + u(T.M3_STRAP) - u(0.1))
    # the top plate's via3 pad keeps capm.2b's distance from the bottom-plate strap
    hv, hp = u(T.VIA3) // 2, u(T.M3_PAD_V3) // 2
    s0 = max(y4 + u(T.M4_SPACE), bot[3] + u(T.M3_BOT_PLATE_SPACE) + u(0.1) + hp - u(T.M4_STRAP) // 2)
    top = (x3[0], s0, x3[1], s0 + u(T.M4_STRAP))
    rects = [(tuple(T.L_M3), bot), (tuple(T.L_M4), top)]
    rects += [(tuple(T.L_M4), (b[0], y4 - u(0.1), b[2], s0)) for b in top_strips]
    # pins: bottom plate left of centre, top plate right of it, far apart
    cx = (x3[0] + x3[1]) // 2
    span = (x3[1] - x3[0]) // 4
    xb, xt = cx - span, cx + span
    yb = (bot[1] + bot[3]) // 2
    yt = (top[1] + top[3]) // 2
    rects += [(tuple(T.L_VIA3), (xt - hv, yt - hv, xt + hv, yt + hv)),
              (tuple(T.L_M3), (xt - hp, yt - hp, xt + hp, yt + hp))]
    if (yt - hp) - bot[3] < u(T.M3_BOT_PLATE_SPACE):
        raise LayoutError(f"{cell}: the top plate's via3 pad is too near the bottom-plate strap")
    everything = [b for layer, boxes in r.items() if layer != "checkpaint" for b in boxes] + [b for _, b in rects]
    return Macro(name=name, cell=cell, bbox=_union(everything),
                 pins=(("d", top_net, xt, yt), ("s", bottom_net, xb, yb)), rects=tuple(rects))


# PLACEMENT

def _row_of(dev: Device) -> int:
    for i, roles in enumerate(ROWS):
        for role in roles:
            name, _, pol = role.partition(":")
            if dev.role == name and (not pol or dev.model.split("__")[-1].startswith(pol)):
                return i
    raise LayoutError(f"device {dev.name}: role {dev.role} has no row in the pump's floorplan")


def pump_rows(design: Design, macros: dict[str, Macro]) -> list[list]:
    rows: list[list] = [[] for _ in ROWS]
    for dev in design.devices:
        rows[_row_of(dev)].append(macros.get(dev.name, dev))
    for i, row in enumerate(rows):
        if not row:
            raise LayoutError(f"row {i} ({', '.join(ROWS[i])}) of the pump has no device")
    return rows


def spacing(mim_names: tuple[str, ...]) -> RowSpacing:
    """Room round the rows: the deep n-well's edges, the p-well holes, stage 1's n-well with its
    ring and nwell.7 to the deep n-well, nwell.2a to the clock PMOS, and capm.11 between two MIM
    arrays (asked before every array; the first one's is spare)."""
    u = T.u
    hole = u(T.STAGE_RING_GAP + T.PWELL_HOLE_MARGIN)
    edge = u(T.DNWELL_MARGIN)
    well1 = u(T.STAGE_RING_GAP + T.WELL1_NWELL)
    return RowSpacing(
        gap_before=tuple((name, u(T.MIM_TO_M3)) for name in mim_names),
        margins=((0, edge + u(T.NWELL_RING_OUT)),              # PMOS: the deep n-well's top edge
                 (hole, hole),                                  # stage 1: its hole
                 (hole + edge, hole),                           # stage 2: its hole, the deep n-well's bottom
                 (well1 + u(T.NWELL_SPACE),                     # stage-1 PMOS: their n-well and ring, clear
                  well1 + u(T.DNWELL_NWELL_SPACE) + u(0.5)),    # of the clock PMOS and the deep n-well
                 (0, 0), (0, 0), (0, 0)))


def wells_of(plan: Floorplan) -> PumpWells:
    u = T.u
    rows = [_union(part_bbox(d) for d in row) for row in plan.rows]
    devs = {d.device.name: d for row in plan.rows for d in row}
    rings, holes, bridges = [], [], []
    half_li = u(T.L_LI_STRAP) // 2
    for i in HOLE_ROWS:
        ring_boxes = [(d.origin[0] + d.prim.ring[0], d.origin[1] + d.prim.ring[1],
                       d.origin[0] + d.prim.ring[2], d.origin[1] + d.prim.ring[3]) for d in plan.rows[i]]
        ring = _grow(_union(ring_boxes), u(T.STAGE_RING_GAP))
        rings.append(ring)
        holes.append(_grow(ring, u(T.PWELL_HOLE_MARGIN)))
        # li from the stage ring's left side to the first device's ring, at that ring's mid-height
        first = min(ring_boxes, key=lambda b: b[0])
        y = (first[1] + first[3]) // 2
        bridges.append((ring[0] - half_li, y - half_li, first[0] + u(0.3), y + half_li))
    # stage 1's n+ ring round its row, li from its left side to the first device's ring
    ring_boxes = [(d.origin[0] + d.prim.ring[0], d.origin[1] + d.prim.ring[1],
                   d.origin[0] + d.prim.ring[2], d.origin[1] + d.prim.ring[3]) for d in plan.rows[WELL1_ROW]]
    well1_ring = _grow(_union(ring_boxes), u(T.STAGE_RING_GAP))
    first = min(ring_boxes, key=lambda b: b[0])
    y = (first[1] + first[3]) // 2
    bridges.append((well1_ring[0] - half_li, y - half_li, first[0] + u(0.3), y + half_li))
    deep = _union([rows[i] for i in DEEP_ROWS[:1]] + holes)
    dnwell = _grow(deep, u(T.DNWELL_MARGIN))
    # li from the deep n-well's top n+ ring down to the first PMOS's ring (both on the node well)
    pmos = min(plan.rows[DEEP_ROWS[0]], key=lambda d: d.origin[0])
    ring = pmos.prim.ring
    x = pmos.origin[0] + ring[0] + u(0.5)
    bridges.append((x - half_li, pmos.origin[1] + ring[3] - u(0.3), x + half_li, dnwell[3] + u(0.03) + half_li))
    return PumpWells(dnwell=dnwell, nwell_fill=dnwell, holes=tuple(holes), stage_rings=tuple(rings),
                     well1_ring=well1_ring, bridges=tuple(bridges))


def wells_tcl(w: PumpWells) -> str:
    """Magic Tcl for the wells and rings, run in the top cell after the routed rows are painted."""
    def box(b):
        return f"box values {b[0]} {b[1]} {b[2]} {b[3]}"
    lines = ["# deep n-well with its n-well ring and n+ taps (kit toolkit), n-well fill, p-well holes",
             box(w.dnwell), "sky130::mvdeep_nwell_draw", box(w.nwell_fill), "paint nwell"]
    lines += ["# stage 1's own n-well with its closed n+ ring, outside the deep n-well", box(w.well1_ring),
              "sky130::mvnwell_draw"]
    for h in w.holes:
        lines += [box(h), "erase nwell"]
    lines.append("# one closed p+ ring a stage, round its p-well's NMOS")
    for r in w.stage_rings:
        lines += [box(r), "sky130::mvsubconn_guard_draw"]
    for b in w.bridges:
        lines += [box(b), "paint locali"]
    return "\n".join(lines) + "\n"


def plan_pump(design: Design, prims, macros: dict[str, Macro]) -> PumpPlan:
    # devices ordered within their fixed rows
    rows = pump_rows(design, macros)
    rows = order_rows(rows, part_info([d for row in rows for d in row], prims), net_weights(design))
    plan = plan_rows(design, prims, rows, spacing(tuple(macros)))
    wells = wells_of(plan)
    bbox = _union([plan.bbox, _grow(wells.dnwell, T.u(T.NWELL_RING_OUT)),
                   _grow(wells.well1_ring, T.u(T.WELL1_NWELL))])
    plan = Floorplan(rows=plan.rows, tracks=plan.tracks, trunks=plan.trunks, nwells=plan.nwells,
                     ports=plan.ports, bbox=bbox)
    mim = sum(d.w * d.l * d.m for d in design.devices if d.model == MIM_MODEL)
    return PumpPlan(plan, wells, mim, ((bbox[2] - bbox[0]) * T.UNIT_UM, (bbox[3] - bbox[1]) * T.UNIT_UM))


def inner_labels(plan: Floorplan) -> tuple[tuple[str, tuple[int, int]], ...]:
    """One label on each probed net's first track, at its middle."""
    pitch = T.u(T.TRACK_PITCH)
    out = []
    for net in PROBED:
        t = next((t for t in plan.tracks if t.net == net), None)
        if t is None:
            raise LayoutError(f"net {net}: no track to label; the load bench probes it")
        out.append((net, ((t.x0 + t.x1) // 2, t.n * pitch)))
    return tuple(out)


# THE ENTRY POINT

def build_layout(design: Design, out_dir: Path) -> PumpPlan:
    """Write out_dir/pump.gds and pump.mag (top cell design.cell); primitives to out_dir/prim, Magic's
    scripts and logs to out_dir/log. Built in a scratch folder and moved into place only when Magic
    has written it all, so a failure (LayoutError, naming the log) keeps the previous layout."""
    out_dir = Path(out_dir).resolve()
    log_dir = out_dir / "log"
    log_dir.mkdir(parents=True, exist_ok=True)
    lib = design.cell
    work = Path(tempfile.mkdtemp(prefix=".build-", dir=out_dir))
    try:
        prim_dir = work / "prim"
        mos = Design(cell=design.cell, ports=design.ports,
                     devices=tuple(d for d in design.devices if d.model != MIM_MODEL))
        prims = make_primitives(mos, lib, prim_dir, log_dir / "primitives.log")
        caps = [d for d in design.devices if d.model == MIM_MODEL]
        if not caps:
            raise LayoutError(f"design {design.cell}: no {MIM_MODEL}; the pump needs its pumping capacitors")
        if len({(c.w, c.l, c.m) for c in caps}) != 1:
            raise LayoutError(f"design {design.cell}: pumping capacitors differ in size; one array cell is drawn")
        c0 = caps[0]
        widest = max(sum(prims[primitive_key(d)].bbox[2] - prims[primitive_key(d)].bbox[0]
                         for d in mos.devices if _row_of(d) == r) for r in (0, 3, 4)) * T.UNIT_UM
        nx, ny = mim_shape(c0.m, widest)
        cell, tcl = mim_tcl(lib, c0.w, c0.l, nx, ny, prim_dir.resolve())
        run_magic(tcl, log_dir / "mim.tcl", log_dir / "mim.log", cwd=work)
        macros = {c.name: mim_macro(c.name, cell, prim_dir / f"{cell}.mag", c.d, c.s) for c in caps}
        pplan = plan_pump(design, prims, macros)
        write_whole(work / "plan.json", json.dumps({"wells": asdict(pplan.wells), "mim_area_um2": pplan.mim_area_um2,
                                                    "size_um": pplan.size_um, "mim_array": [nx, ny]}, indent=1) + "\n")
        laylib = draw(design, pplan.floorplan, lib)
        gds, mag = write_top(laylib, design.cell, prim_dir, work, port_boxes(pplan.floorplan), log_dir,
                             labels=inner_labels(pplan.floorplan), prelude=wells_tcl(pplan.wells))
        install(out_dir, prim_dir, (work / "plan.json", mag, gds))
        return pplan
    finally:
        shutil.rmtree(work, ignore_errors=True)


def layout_command(block, request) -> int:
    """`dunrake layout pump`: draws build/NAME/pump/pump.gds and .mag from the sized design, and the
    LEF from them. 0 done, 1 Magic failed (the previous layout stays), 2 no design yet."""
    import sys

    from .. import netlist
    from ..design import read_design
    from ..sources import file_sha, sources_sha
    from ..views.lef import LefError, write_lef

    if request.writer != "magic":
        print(f"dunrake layout pump: --writer {request.writer}: the pump's wells and rings are drawn by the kit's "
              "Magic toolkit in its top cell, which the klayout.db writer does not draw; Magic only", file=sys.stderr)
        return 2
    out = Path("build") / request.chip.name / "pump"
    design = read_design(out / "design.json")
    head = netlist.header(f"dunrake layout pump --cfg {request.cfg}",
                          {str(out / "design.json"): file_sha(out / "design.json")}, sources_sha())
    try:
        pplan = build_layout(design, out)
        lef = write_lef(out / "pump.mag", design.cell, out / "prim", out / "pump.lef", head)
    except (LayoutError, LefError) as exc:
        print(f"dunrake layout pump: {exc}", file=sys.stderr)
        return 1
    w, h = pplan.size_um
    print(f"layout written: {out / 'pump.gds'}, {lef}")
    print(f"layout_size = {w:.2f} x {h:.2f} um")
    print(f"mim_area_um2 = {pplan.mim_area_um2:.0f}")
    return 0
