"""The OTA's layout: its matched groups and rows, placed and routed by the shared row placer and
written out by Magic."""
from __future__ import annotations

import os
import shutil
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from dunrake.design import Design, Device
from dunrake.layout import LayoutError
from dunrake.layout.klayout_writer import write_klayout
from dunrake.layout.magic import install, write_top
from dunrake.layout.primitives import (SHARED_RING, Primitive, PrimitiveKey, load_primitives, make_primitives,
                                       primitive_key, read_mag_rects)
from dunrake.layout.rows import (ROW_SPLIT, Block, ChannelCrossing, Floorplan, _slot_width, draw, make_rings,
                                 net_weights, order_rows, pack_rows, part_info, plan_shifted, port_boxes,
                                 ring_cell, stack_orders)


# FLOORPLAN

# nfet roles for the row under the pfets (drains on the folding nodes), in order of preference
NEAR_ROLES = ("input_pair", "tail_source")


def _rows(design: Design, prims: dict[PrimitiveKey, Primitive]) -> list[list[Device]]:
    """One row of pfets for each body net, and the nfets in one row, or in two of about equal width
    (the NEAR_ROLES first) when one would be more than ROW_SPLIT times the widest pfet row."""
    pfets: dict[str, list[Device]] = {}
    nfets: list[Device] = []
    for dev in design.devices:
        p = prims[primitive_key(dev)]
        if p.polarity == "p":
            pfets.setdefault(dev.b, []).append(dev)
        else:
            nfets.append(dev)
    bodies = sorted({d.b for d in nfets})
    if len(bodies) > 1:
        raise LayoutError(f"nfet bodies {bodies}: all nfets share the substrate, so they need one body net")
    rows = list(pfets.values())
    if nfets:
        width = {d.name: _slot_width(d, prims[primitive_key(d)]) for d in design.devices}
        widest_p = max((sum(width[d.name] for d in r) for r in rows), default=0)
        total_n = sum(width[d.name] for d in nfets)
        if widest_p and total_n > ROW_SPLIT * widest_p:
            # two nfet rows of about equal width, NEAR_ROLES first
            rank = {r: k for k, r in enumerate(NEAR_ROLES)}
            nfets = sorted(nfets, key=lambda d: rank.get(d.role, len(NEAR_ROLES)))
            half, acc, split = total_n / 2, 0, len(nfets)
            for i, d in enumerate(nfets):
                if acc + width[d.name] / 2 > half:
                    split = max(i, 1)
                    break
                acc += width[d.name]
            rows += [nfets[:split], nfets[split:]]
        else:
            rows.append(nfets)
    return [r for r in rows if r]


# MATCHED GROUPS: interdigitated between dummies, each one block in its row

@dataclass(frozen=True)
class Match:
    """A group drawn interdigitated: the devices of role `pair` (two, A and B, drawn A B .. B A, or
    one split in halves) with the references of roles `centre` whole between the halves. `exact`
    asks an even finger count a side, so that A's and B's centroids fall together."""
    pair: str
    centre: tuple[str, ...] = ()
    exact: bool = False
    fold: bool = False          # one device that may fold into two rows (see layout_design)


MATCHES = (
    Match("input_pair", exact=True),
    Match("fold_source", centre=("bias_p_diode", "bias_nc_source")),    # MB3 mirrors into them and MB6
    Match("tail_source", centre=("bias_p_sink", "bias_n_ref", "bias_n_diode", "bias_pc_sink"), fold=True),
    Match("mirror"),
    Match("cascode_p"),                                      # the cascodes: A B B A, so symmetric
    Match("cascode_n"),
)
DUMMY_FINGERS = 1
FINGER_OVERHEAD_UM = 0.5        # a finger's width beyond its gate length, about (contacted source or drain)
DUMMY = "_dummy"                # a dummy's role: its group's role with this after it
GROUP = "/"                     # a grouped device's role: its own, GROUP, the group's pair role


def _halves(m: int) -> tuple[int, int]:
    return (m + 1) // 2, m // 2


def _group(match: Match, design: Design, rows: int = 1) -> tuple[tuple[Device, ...], ...]:
    """The group's rows of devices in drawn order (none when the design has no device of the role)."""
    pair = [d for d in design.devices if d.role == match.pair]
    centre = [d for role in match.centre for d in design.devices if d.role == role]
    if not pair:
        return ()
    if len(pair) > 2:
        raise LayoutError(f"role {match.pair}: {len(pair)} devices; a matched group holds one or two")
    a = pair[0]
    if len(pair) == 2:
        b = pair[1]
        if (a.model, a.w, a.l, a.m, a.b) != (b.model, b.w, b.l, b.m, b.b) or (match.exact and a.m % 2):
            raise LayoutError(f"role {match.pair}: {a.name} and {b.name} differ in model, size or body, or their "
                              f"{a.m} fingers don't split into two units a side")
    polarity = lambda d: "p" if "pfet" in d.model else "n"
    for d in centre:
        if (polarity(d), d.b) != (polarity(a), a.b):
            raise LayoutError(f"device {d.name}: body {d.b} or polarity differs from {a.name}'s, so it can't share "
                              f"the ring of group {match.pair}")
    key = lambda r: match.pair if r == 0 else f"{match.pair}.{r + 1}"
    role = lambda own, r: own + GROUP + key(r) + SHARED_RING
    unit = lambda d, k, m, r: replace(d, name=f"{d.name}_{k}", m=m, role=role(d.role, r))
    whole = lambda d, r: replace(d, role=role(d.role, r))
    dummy = lambda k, r: Device(name=f"MDUM_{match.pair}_{k}", role=role(match.pair + DUMMY, r), model=a.model,
                                w=a.w, l=a.l, m=DUMMY_FINGERS, d=a.b, g=a.b, s=a.b, b=a.b)
    hi, lo = _halves(a.m)
    if rows == 2:
        # one device folded into two rows, each half round its share of the references: the quarters
        # cross (more fingers left above, right below), a split reference's halves one a row
        if len(pair) != 1 or a.m < 4:
            raise LayoutError(f"role {match.pair}: only one device of four fingers or more folds into two rows")
        share = [[], []]
        for k, d in enumerate(centre):
            if d.m == 1:
                share[k % 2].append(whole(d, k % 2))
            else:
                share[0].append(unit(d, 1, _halves(d.m)[0], 0))
                share[1].append(unit(d, 2, _halves(d.m)[1], 1))
        q = (_halves(hi), _halves(lo)[::-1])
        return tuple((dummy(2 * r + 1, r), unit(a, 2 * r + 1, q[r][0], r), *share[r], unit(a, 2 * r + 2, q[r][1], r),
                      dummy(2 * r + 2, r)) for r in range(2))
    mid = [whole(d, 0) for d in centre]
    if len(pair) == 2:
        units = ([whole(a, 0)] + mid + [whole(b, 0)] if a.m == 1 else
                 [unit(a, 1, hi, 0), unit(b, 1, lo, 0)] + mid + [unit(b, 2, hi, 0), unit(a, 2, lo, 0)])
    else:
        units = [whole(a, 0)] + mid if a.m == 1 else [unit(a, 1, hi, 0)] + mid + [unit(a, 2, lo, 0)]
    return ((dummy(1, 0), *units, dummy(2, 0)),)


def _gate_span(group: tuple[Device, ...]) -> float:
    """A row's width estimated from its gates alone (um): what decides a fold before anything is drawn."""
    return sum(d.m * (d.l + FINGER_OVERHEAD_UM) for d in group)


def layout_design(design: Design) -> tuple[Design, tuple[tuple[Device, ...], ...]]:
    """The devices as drawn and the matched groups among them (MATCHES), each in its drawn order.

    A pair is drawn A B [references] B A, each device in units of (m + 1) / 2 and m / 2 fingers (one
    finger a side: A [references] B), a single device in halves round its references, folded into
    two rows of quarters when wider than ROW_SPLIT times any other group; a dummy finger at each end,
    every terminal on the body. Units are parallel copies that LVS merges back into the schematic's
    devices. Every device is drawn without a ring of its own, one shared ring a row. LayoutError for
    a group that can't be drawn so."""
    present = [m for m in MATCHES if any(d.role == m.pair for d in design.devices)]
    single = {m: _group(m, design) for m in present}
    groups = []
    for m in present:
        others = [_gate_span(g[0]) for k, g in single.items() if k is not m]
        wide = m.fold and others and _gate_span(single[m][0]) > ROW_SPLIT * max(others)
        groups += _group(m, design, rows=2) if wide else single[m]
    taken = {d.name for m in present for d in design.devices if d.role in (m.pair, *m.centre)}
    rest = tuple(replace(d, role=d.role + SHARED_RING) for d in design.devices if d.name not in taken)
    return replace(design, devices=rest + tuple(d for g in groups for d in g)), tuple(groups)


def plan_layout(design: Design, prims: dict[PrimitiveKey, Primitive]) -> Floorplan:
    """Place the devices and route every net, as a Floorplan that draw() paints.

    A drawn design (layout_design's) is packed into rows by pack_rows, a design with a ring a device
    into the rows of _rows. Stackings are tried fewest crossings first, up to STACK_TRIES; the last
    ChannelCrossing is raised when none routes."""
    weights = net_weights(design)
    blocks = [Block(group[0].role.split(GROUP)[1].removesuffix(SHARED_RING), group) for group in matched_rows(design)]
    in_block = {d.name for b in blocks for d in b.devices}
    rest = [d for d in design.devices if d.name not in in_block]
    if all(d.role.endswith(SHARED_RING) for d in design.devices):
        rows = pack_rows(blocks + rest, prims)
    else:
        if blocks:
            raise LayoutError(f"design {design.cell}: matched groups drawn beside devices with rings of their own")
        rows = _rows(design, prims)
    info = part_info([d for row in rows for d in row], prims)
    # stackings, fewest crossings first
    last = None
    for stack in stack_orders(rows, weights)[:STACK_TRIES]:
        ordered = order_rows(stack, info, weights)
        flat = [[d for part in row for d in (part.devices if isinstance(part, Block) else (part,))] for row in ordered]
        try:
            return plan_shifted(design, prims, flat, MATCHED_NETS, SEPARATED_NETS)
        except ChannelCrossing as exc:
            last = exc
    raise last


# nets routed as a matched pair: the OTA's inputs
MATCHED_NETS = (("inp", "inn"),)
# nets never on adjacent tracks: the folding nodes, high impedance and in antiphase, so their
# coupling would count twice (Miller)
SEPARATED_NETS = (("fold_l", "fold_r"),)


STACK_TRIES = 24                # stackings tried, fewest crossings first, before the last crossing is raised


def matched_rows(design: Design) -> tuple[tuple[Device, ...], ...]:
    """The matched groups of a drawn design (layout_design's), each in its drawn order, grouped by
    the pair role their devices' roles name after GROUP."""
    rows: dict[str, list[Device]] = {}
    for d in design.devices:
        if GROUP in d.role:
            rows.setdefault(d.role.split(GROUP)[1], []).append(d)
    return tuple(tuple(r) for r in rows.values())


# THE ENTRY POINT

def build_layout(design: Design, out_dir: Path) -> Path:
    """Write out_dir/ota.gds and out_dir/ota.mag (top cell design.cell) and return the GDS path.

    Primitives go to out_dir/prim, Magic's scripts and logs to out_dir/log. Everything is built in a
    scratch folder first and moved into place only when Magic has written it all, so a failure
    (LayoutError, naming the log) leaves the previous layout as it was."""
    out_dir = Path(out_dir).resolve()
    log_dir = out_dir / "log"
    log_dir.mkdir(parents=True, exist_ok=True)
    lib_name = design.cell
    work = Path(tempfile.mkdtemp(prefix=".build-", dir=out_dir))
    try:
        prim_dir = work / "prim"
        drawn, _ = layout_design(design)
        prims = make_primitives(drawn, lib_name, prim_dir, log_dir / "primitives.log")
        plan = plan_layout(drawn, prims)
        rings = make_rings(plan, lib_name, prim_dir, log_dir / "rings.log")
        lib = draw(drawn, plan, lib_name, rings)
        gds, mag = write_top(lib, design.cell, prim_dir, work, port_boxes(plan), log_dir)
        install(out_dir, prim_dir, (mag, gds))
        return out_dir / gds.name
    finally:
        shutil.rmtree(work, ignore_errors=True)


# A MAGIC BUILD WRITTEN AGAIN

def library_of_magic_build(design: Design, out_dir: Path):
    """The Library and port boxes of the OTA that build_layout drew under out_dir: the primitives and
    ring cells read back from out_dir/prim, planned and drawn again (plan_layout is deterministic)."""
    out_dir = Path(out_dir)
    lib_name = design.cell
    drawn, _ = layout_design(design)
    plan = plan_layout(drawn, load_primitives(drawn, lib_name, out_dir / "prim"))
    rings = []
    for i in range(len(plan.rings)):
        mag = out_dir / "prim" / f"{ring_cell(lib_name, i)}.mag"
        if not mag.is_file():
            raise LayoutError(f"{mag}: no ring cell; draw the layout first")
        rects = [b for layer, bs in read_mag_rects(mag).items() if layer != "checkpaint" for b in bs]
        rings.append((min(b[0] for b in rects), min(b[1] for b in rects), max(b[2] for b in rects),
                      max(b[3] for b in rects)))
    return draw(drawn, plan, lib_name, tuple(rings)), port_boxes(plan)


def klayout_from_magic_build(design: Design, out_dir: Path) -> Path:
    """Write out_dir/CELL_klayout.gds with KLayout from the Magic build under out_dir (its prim/ and
    CELL.gds, which gives the primitives), and return its path."""
    out_dir = Path(out_dir)
    lib, ports = library_of_magic_build(design, out_dir)
    return write_klayout(lib, design.cell, out_dir / f"{design.cell}.gds", ports, (),
                         out_dir / f"{design.cell}_klayout.gds")


def layout_command(block, request) -> int:
    """`dunrake layout ota`: draws build/NAME/ota/ota.gds and .mag from the sized design, and the
    LEF from them. 0 done, 1 Magic failed (the previous layout stays), 2 no design yet."""
    import sys

    from .. import netlist
    from ..design import read_design
    from ..sources import file_sha, sources_sha
    from ..views.lef import LefError, write_lef

    out = Path("build") / request.chip.name / "ota"
    design = read_design(out / "design.json")
    head = netlist.header(f"dunrake layout ota --cfg {request.cfg}",
                          {str(out / "design.json"): file_sha(out / "design.json")}, sources_sha())
    try:
        gds = build_layout(design, out)
        if request.writer == "klayout":     # the fallback: the same plan written by klayout.db
            os.replace(klayout_from_magic_build(design, out), gds)
        lef = write_lef(out / "ota.mag", design.cell, out / "prim", out / "ota.lef", head)
    except (LayoutError, LefError) as exc:
        print(f"dunrake layout ota: {exc}", file=sys.stderr)
        return 1
    print(f"layout written ({request.writer}): {gds}, {lef}")
    return 0
