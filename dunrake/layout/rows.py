"""The row placer and channel router every block uses: devices and matched groups in rows, every
net in m2 channels between them joined by m3 stubs, drawn into a laygo2 library."""
from __future__ import annotations

import itertools
import math
import random
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from laygo2.object.database import Design as LayDesign
from laygo2.object.database import Library
from laygo2.object.physical import Rect

from dunrake.design import Design, Device
from dunrake.layout import LayoutError
from dunrake.layout import tech as T
from dunrake.layout.magic import run_magic
from dunrake.layout.primitives import Box, Primitive, PrimitiveKey, primitive_key


ROW_SPLIT = 1.3   # nfets go into two rows when their row would be this many times the widest pfet row


@dataclass(frozen=True)
class Stub:
    device: str
    terminal: str      # g, d, s or b
    net: str
    x: int             # absolute, in internal units
    y: int             # centre of the via stack at the terminal
    channel: int       # the channel its stub runs to: its row's (below) or the one above


@dataclass(frozen=True)
class Macro:
    """A drawn cell placed as it is (a MIM capacitor array) in a row of devices: its m3 pin points,
    from which the stubs leave upwards to the channel above, and the straps drawn with it."""
    name: str
    cell: str                                       # Magic cell, LIB_CELL
    bbox: Box                                       # in the cell's own units
    pins: tuple[tuple[str, str, int, int], ...]     # terminal, net, x, y of an m3 point
    rects: tuple[tuple[tuple[str, str], Box], ...]  # Magic layer and box, own units


@dataclass(frozen=True)
class PlacedDevice:
    device: Device | Macro
    prim: Primitive | None    # None for a Macro
    origin: tuple[int, int]   # where the primitive's (0, 0) goes
    stubs: tuple[Stub, ...]


@dataclass(frozen=True)
class RowSpacing:
    """Room a block asks around its rows beyond the routing's own: x before a part (a well's edge
    between two groups), and per row extra height below and above (rings, deep n-well edges)."""
    gap_before: tuple[tuple[str, int], ...] = ()     # part name, internal units
    margins: tuple[tuple[int, int], ...] = ()        # row index order: (below, above)
    # (row, net, x): a drain or source stub of another net in that row keeps an m3 width plus space
    # from x, where a stub of the net comes from across the channel (see plan_shifted)
    avoid: tuple[tuple[int, str, int], ...] = ()
    matched: tuple[tuple[str, str], ...] = ()       # net pairs whose tracks span the two's extent
    separated: tuple[tuple[str, str], ...] = ()     # net pairs whose tracks never lie next to each other


def part_nets(part) -> tuple[str, ...]:
    if isinstance(part, Macro):
        return tuple(net for _, net, _, _ in part.pins)
    if isinstance(part, Block):
        return tuple(net for d in part.devices for net in part_nets(d))
    return (part.g, part.d, part.s, part.b)


def part_bbox(d: PlacedDevice) -> Box:
    b = d.device.bbox if isinstance(d.device, Macro) else d.prim.bbox
    return (d.origin[0] + b[0], d.origin[1] + b[1], d.origin[0] + b[2], d.origin[1] + b[3])


@dataclass(frozen=True)
class Track:
    channel: int
    net: str
    n: int             # index on the m2_m3 grid's horizontal (TRACK_PITCH) grid
    x0: int
    x1: int


@dataclass(frozen=True)
class Trunk:
    net: str
    x: int
    n0: int
    n1: int


@dataclass(frozen=True)
class Floorplan:
    rows: tuple[tuple[PlacedDevice, ...], ...]   # top to bottom; row i's channel is channel i
    tracks: tuple[Track, ...]
    trunks: tuple[Trunk, ...]
    nwells: tuple[Box, ...]
    ports: tuple[tuple[str, Track], ...]         # in the Design's port order
    bbox: Box
    rings: tuple[tuple[str, Box], ...] = ()      # one shared guard ring a matched row: polarity, centre lines


@dataclass(frozen=True)
class Columns:
    g: int
    b: int
    d: int
    s: int
    y_d: int           # centre of the drain strap
    y_s: int           # centre of the source strap
    y_v1: int | None   # narrow fingers: centre of the via1 row on the strips (straps above and below)
    y_g: int           # centre of the gate strap
    y_b: int           # centre of the guard ring's bottom stripe
    keep: tuple[int, int]   # x range no neighbour may enter


def columns(dev: Device, p: Primitive) -> Columns:
    col = T.u(T.COLUMN_PITCH)
    rb = p.ring_bottom
    if rb[2] - rb[0] < T.u(T.M1_PAD_V1X_W):
        raise LayoutError(f"device {dev.name}: guard ring of {p.cell} too short for a body contact")
    x_b = rb[0] + T.u(T.M1_PAD_V1X_W) // 2
    x_g, x_d, x_s = x_b - col, x_b + col, x_b + 2 * col
    sy0 = max(s[1] for s in p.strips)
    sy1 = min(s[3] for s in p.strips)
    half_pad = T.u(T.M1_PAD_V1_H) // 2
    y_d, y_s, y_v1 = sy1 - half_pad, sy0 + half_pad, None
    g = p.gates_top
    y_g = (g[0][1] + g[0][3]) // 2
    hstrap, m2_space = T.u(T.M2_STRAP_H) // 2, T.u(T.M2_SPACE)
    if y_d - y_s < 2 * hstrap + m2_space:
        # fingers too narrow for two straps over them: one via1 row mid-finger, drains taken up to
        # a strap over the top gate contacts, sources down to one over the bottom gate contacts
        if not p.gates_bottom:
            raise LayoutError(f"device {dev.name}: w = {dev.w} um is too narrow for straps over its fingers, "
                              f"and {p.cell} has no bottom gate contacts to run a source strap over")
        y_v1 = (sy0 + sy1) // 2
        y_d = y_g
        y_s = (p.gates_bottom[0][1] + p.gates_bottom[0][3]) // 2
        if y_d - hstrap - (y_v1 + half_pad) < m2_space or (y_v1 - half_pad) - (y_s + hstrap) < m2_space:
            raise LayoutError(f"device {dev.name}: w = {dev.w} um leaves no room between the via1 row "
                              f"and the drain and source straps of {p.cell}")
    y_b = (rb[1] + rb[3]) // 2
    half_m2 = T.u(T.M2_PAD_W) // 2
    keep = (min(x_g - half_m2, p.bbox[0]), max(x_s + half_m2, p.bbox[2]))
    return Columns(g=x_g, b=x_b, d=x_d, s=x_s, y_d=y_d, y_s=y_s, y_v1=y_v1, y_g=y_g, y_b=y_b, keep=keep)


def device_rects(p: Primitive, c: Columns, ox: int, oy: int) -> list:
    """Straps and via stacks of one device, at absolute positions (origin ox, oy), that take each
    terminal to the foot of its vertical m3 stub:

        gate    m1 straps over the top and bottom gate contacts, joined left of the guard ring, m1-m3 via stack
        body    li-m3 via stack on the guard ring's bottom side (the substrate or well tie)
        drain   m2 strap over the drain strips (via1 on each), via2 to the stub anywhere along the strap
        source  m2 strap over the source strips, likewise

    Fingers too narrow for two straps over them (Columns.y_v1) get one via1 row mid-finger, with m2
    from it to straps over the top and bottom gate contacts."""
    out: list = []

    def rect(x0, y0, x1, y1, layer):
        out.append(Rect(xy=np.array([[ox + x0, oy + y0], [ox + x1, oy + y1]]), layer=layer))

    def via(template, x, y):
        v = template.generate()
        v.xy = np.array([ox + x, oy + y])
        out.append(v)

    hv1 = T.u(T.VIA1) // 2
    hpad = T.u(T.M1_PAD_V1_H) // 2
    hstrap = T.u(T.M2_STRAP_H) // 2
    reach = T.u(T.VIA2) // 2 + T.u(T.VIA2_M2_ENC_DIR)
    for strips, x_col, y in ((p.strips[0::2], c.d, c.y_d), (p.strips[1::2], c.s, c.y_s)):
        xs = [(s[0] + s[2]) // 2 for s in strips]
        yv = y if c.y_v1 is None else c.y_v1
        for x in xs:
            rect(x - hv1, yv - hpad, x + hv1, yv + hpad, T.L_M1)     # m1 pad on the 0.23 um strip
            rect(x - hv1, yv - hv1, x + hv1, yv + hv1, T.L_VIA1)
            if c.y_v1 is not None:                                  # m2 from the via1 to the strap
                rect(x - hv1, min(yv - hpad, y - hstrap), x + hv1, max(yv + hpad, y + hstrap), T.L_M2)
        rect(min(min(xs) - hv1, x_col - reach), y - hstrap, max(max(xs) + hv1, x_col + reach), y + hstrap, T.L_M2)
        via(T.VIA_M2_M3, x_col, y)
    # short gates alternate their contacts top and bottom, so both rows get a strap
    top, bot = p.gates_top, p.gates_bottom
    hw1 = T.u(T.M1_PAD_V1X_W) // 2
    rect(c.g - hw1, top[0][1], top[-1][2], top[0][3], T.L_M1)
    if bot:
        rect(c.g - hw1, bot[0][1], bot[-1][2], bot[0][3], T.L_M1)
        rect(c.g - hw1, bot[0][1], c.g + hw1, top[0][3], T.L_M1)
    via(T.VIA_M1_M3, c.g, c.y_g)
    via(T.VIA_LI_M3, c.b, c.y_b)
    return out


# wire-length weights while ordering: supplies (body nets) and bias nodes (diode gates) carry no
# signal, so the signal nets get the short tracks
W_SUPPLY, W_BIAS, W_SIGNAL = 0.05, 0.3, 1.0
ORDER_STARTS, ORDER_SEED = 24, 1


def _slot_width(dev: Device, p: Primitive) -> int:
    c = columns(dev, p)
    return c.keep[1] - c.keep[0] + T.u(T.DEVICE_GAP)


def net_weights(design: Design) -> dict[str, float]:
    bodies = {d.b for d in design.devices}
    bias = {d.g for d in design.devices if d.g == d.d}
    return {net: W_SUPPLY if net in bodies else W_BIAS if net in bias else W_SIGNAL
            for net in _net_order(design)}


@dataclass(frozen=True)
class PinRange:
    terminal: str
    net: str
    lo: int            # where the stub may stand, relative to the device origin
    hi: int


def pin_ranges(dev: Device, p: Primitive, c: Columns) -> tuple[PinRange, ...]:
    """Gate and body stubs stand in their columns left of the device; a drain or source stub may
    stand anywhere along its m2 strap right of the body column, so it can face the net's other pins."""
    col, half_m2 = T.u(T.COLUMN_PITCH), T.u(T.M2_PAD_W) // 2
    first, last = c.b + col, c.keep[1] - half_m2
    out = [PinRange("g", dev.g, c.g, c.g), PinRange("b", dev.b, c.b, c.b)]
    for t, net, strips, x in (("d", dev.d, p.strips[0::2], c.d), ("s", dev.s, p.strips[1::2], c.s)):
        hi = min(max(x, max((s[0] + s[2]) // 2 for s in strips)), last)
        out.append(PinRange(t, net, first, max(first, hi)))
    return tuple(out)


def _place_x(row: list[Device], info, gaps: dict[str, int] | None = None) -> list[int]:
    """Origins of a row's devices packed left to right from x = 0, with any gap asked before one."""
    x, oxs = 0, []
    for dev in row:
        width, keep0, _ = info[dev.name]
        x += (gaps or {}).get(dev.name, 0)
        oxs.append(x - keep0)
        x += width
    return oxs


def stub_channels(rows: list[list[Device]]) -> dict[tuple[int, str], int]:
    """(row, net) -> channel of its stubs. A net's pins in its lowest row go up to the channel
    above that row, the others down to their own row's channel: a net on two neighbouring rows
    then needs one channel and no join. Channel i runs below row i."""
    where: dict[str, set[int]] = {}
    for i, row in enumerate(rows):
        for dev in row:
            for net in part_nets(dev):
                where.setdefault(net, set()).add(i)
    return {(r, net): r - 1 if r == max(rs) and r > min(rs) else r for net, rs in where.items() for r in rs}


def _order_cost(rows: list[list[Device]], info, weights: dict[str, float],
                chans: dict[tuple[int, str], int]) -> float:
    """Weighted wire length of a row order: per channel the shortest span that meets every pin's
    range, plus the span over all channels (where the joining wire goes)."""
    per: dict[str, dict[int, list[tuple[int, int]]]] = {}
    for i, row in enumerate(rows):
        for dev, ox in zip(row, _place_x(row, info)):
            for pr in info[dev.name][2]:
                per.setdefault(pr.net, {}).setdefault(chans[(i, pr.net)], []).append((ox + pr.lo, ox + pr.hi))
    cost = 0.0
    for net, chans in per.items():
        span = lambda rs: max(0, max(r[0] for r in rs) - min(r[1] for r in rs))
        cost += weights[net] * (sum(span(rs) for rs in chans.values())
                                + span([r for rs in chans.values() for r in rs]))
    return cost


def _improve(rows: list[list[Device]], info, weights: dict[str, float]) -> tuple[float, list[list[Device]]]:
    """Swaps and moves inside each row while one lowers _order_cost."""
    rows = [list(r) for r in rows]
    chans = stub_channels(rows)
    best = _order_cost(rows, info, weights, chans)
    improved = True
    while improved:
        improved = False
        for i in range(len(rows)):
            n = len(rows[i])
            for a in range(n):
                for b in range(n):
                    if a == b:
                        continue
                    for kind in ("swap", "move"):
                        r = list(rows[i])
                        if kind == "swap":
                            r[a], r[b] = r[b], r[a]
                        else:
                            r.insert(b, r.pop(a))
                        trial = rows[:i] + [r] + rows[i + 1:]
                        c = _order_cost(trial, info, weights, chans)
                        if c < best - 1e-9:
                            rows, best, improved = trial, c, True
    return best, rows


@dataclass(frozen=True)
class Block:
    """A matched group as one part of a row while rows are ordered: its devices in their fixed order."""
    name: str
    devices: tuple[Device, ...]


def stack_orders(rows: list[list], weights: dict[str, float]) -> list[list[list]]:
    """Every stacking of the rows (top to bottom), fewest weighted channel crossings first: a net on
    two neighbouring rows needs one channel and no vertical join. Ties keep the order found first,
    so the rows' own order leads when nothing is gained."""
    def crossings(order):
        chans = stub_channels(order)
        span: dict[str, list[int]] = {}
        for (r, net), k in chans.items():
            span.setdefault(net, []).append(k)
        return sum(weights[net] * (max(ks) - min(ks)) for net, ks in span.items())
    return [list(order) for order in sorted(itertools.permutations(rows), key=crossings)]


def order_rows(rows: list[list[Device]], info, weights: dict[str, float]) -> list[list[Device]]:
    """Order the devices inside each row: local search on _order_cost from the design's order and
    from ORDER_STARTS seeded shuffles (one row's swap alone can't trade, say, two fold sources and
    their input pair at once), the best kept. Deterministic; it sees devices only through their pins."""
    rng = random.Random(ORDER_SEED)
    starts = [rows] + [[rng.sample(r, len(r)) for r in rows] for _ in range(ORDER_STARTS)]
    return min((_improve(s, info, weights) for s in starts), key=lambda t: t[0])[1]


class ChannelCrossing(LayoutError):
    """Two nets' stubs meet from both sides of a channel, each above the other somewhere. `close`
    holds the pairs of stubs that stand too near: (up net, its x, down net, its x)."""
    def __init__(self, channel: int, message: str, close: tuple[tuple[str, int, str, int], ...] = ()):
        super().__init__(message)
        self.channel = channel
        self.close = close


def track_slots(nets: list[str], downs: list[tuple[str, int]], ups: list[tuple[str, int]],
                channel: int) -> dict[str, int]:
    """Tracks of one channel, slot 0 at the top, in the order of `nets` where the stubs allow.

    downs come from the row above, ups from the row below, as (net, x). Where an up and a down
    stub of two nets stand closer than an m3 width plus space, the down's track must lie at least
    TRACK_SKIP slots above the up's, or the two stubs would overlap; a slot is left empty when
    only that distance is missing."""
    clear = T.u(T.M3_STUB_W) + T.u(T.M3_SPACE)
    skip = math.ceil((T.u(T.M3_PAD) + T.u(T.M3_SPACE)) / T.u(T.TRACK_PITCH))
    above: dict[str, set[str]] = {net: set() for net in nets}
    close = []
    for un, ux in ups:
        for dn, dx in downs:
            if un != dn and abs(ux - dx) < clear:
                above[un].add(dn)
                close.append((un, ux, dn, dx))
    slot_of: dict[str, int] = {}
    left, slot = list(nets), 0
    while left:
        ready = [n for n in left if all(a in slot_of and slot - slot_of[a] >= skip for a in above[n])]
        if ready:
            slot_of[ready[0]] = slot
            left.remove(ready[0])
        elif not any(all(a in slot_of for a in above[n]) for n in left):
            raise ChannelCrossing(channel, f"channel {channel}: the stubs of nets {sorted(left)} cross each other "
                                           f"both ways, so no order of their tracks keeps them apart",
                                  tuple(c for c in close if c[0] in left and c[2] in left))
        slot += 1
    return slot_of


def _target(ranges: list[tuple[int, int]]) -> int:
    """The x that the pins of a net gather at: the middle of the span that meets all their ranges."""
    a, b = max(r[0] for r in ranges), min(r[1] for r in ranges)
    return (a + b) // 2


def apart(slots: dict[str, int], pairs: tuple[tuple[str, str], ...]) -> dict[str, int]:
    """The channel's slots with one left empty between the two nets of a pair where they lie next
    to each other; every slot below moves down one, so no other distance shrinks."""
    out = dict(slots)
    for a, b in pairs:
        if a in out and b in out and abs(out[a] - out[b]) == 1:
            lower = max(out[a], out[b])
            out = {net: k + 1 if k >= lower else k for net, k in out.items()}
    return out


SHIFT_STEP, SHIFT_TRIES = T.COLUMN_PITCH / 2, 12


def plan_shifted(design: Design, prims: dict[PrimitiveKey, Primitive], rows: list[list[Device]],
                 matched: tuple[tuple[str, str], ...] = (), separated: tuple[tuple[str, str], ...] = ()) -> Floorplan:
    """plan_rows, tried again while a channel's stubs cross both ways: with the drain and source
    stubs told to stand clear of the stubs found too near across the channel (RowSpacing.avoid), and
    when that adds nothing, with the row below the channel moved right by SHIFT_STEP. At most
    SHIFT_TRIES tries; the last ChannelCrossing is raised."""
    shift = [0] * len(rows)
    avoid: set[tuple[int, str, int]] = set()
    last: ChannelCrossing | None = None
    for _ in range(SHIFT_TRIES):
        spacing = RowSpacing(gap_before=tuple((row[0].name, k * T.u(SHIFT_STEP)) for row, k in zip(rows, shift) if k),
                             avoid=tuple(sorted(avoid)), matched=matched, separated=separated)
        try:
            return plan_rows(design, prims, rows, spacing)
        except ChannelCrossing as exc:
            last = exc
            below = min(exc.channel + 1, len(rows) - 1)
            more = {(below, dn, dx) for _, _, dn, dx in exc.close} | {(exc.channel, un, ux) for un, ux, _, _ in exc.close}
            if more <= avoid:
                shift[below] += 1
                avoid = {a for a in avoid if a[0] != below}     # its stubs moved with it
            avoid |= more
    if last is None:
        raise LayoutError(f"design {design.cell}: SHIFT_TRIES = {SHIFT_TRIES} leaves no try to plan it")
    raise last


def pack_rows(parts: list, prims: dict[PrimitiveKey, Primitive]) -> list[list]:
    """Rows of one polarity and body each, every row under one shared ring: the parts (blocks and
    devices) taken widest first into the first row of their kind with room (first fit decreasing).
    Blocks fill a row up to the widest part's width; a single device may take it to ROW_SPLIT times
    that, rather than open a row of its own. Deterministic: ties keep the design's order."""
    def kind(part):
        d = part.devices[0] if isinstance(part, Block) else part
        return prims[primitive_key(d)].polarity, d.b
    info = part_info(parts, prims)
    cap = max(info[p.name][0] for p in parts)
    rows: list[tuple[tuple, list, int]] = []
    for part in sorted(parts, key=lambda p: -info[p.name][0]):
        width = info[part.name][0]
        room = cap if isinstance(part, Block) else ROW_SPLIT * cap
        row = next((r for r in rows if r[0] == kind(part) and r[2] + width <= room), None)
        if row is None:
            rows.append((kind(part), [part], width))
        else:
            rows[rows.index(row)] = (row[0], row[1] + [part], row[2] + width)
    return [r[1] for r in rows]


def part_info(parts: list[Device | Macro], prims: dict[PrimitiveKey, Primitive]) -> dict:
    """name -> (slot width, left end of its keep-out, pin ranges) of each device or macro."""
    info = {}
    for dev in parts:
        if isinstance(dev, Block):
            inner = part_info(list(dev.devices), prims)
            oxs = _place_x(list(dev.devices), inner)
            pins = tuple(replace(pr, lo=pr.lo + ox, hi=pr.hi + ox)
                         for d, ox in zip(dev.devices, oxs) for pr in inner[d.name][2])
            info[dev.name] = (sum(inner[d.name][0] for d in dev.devices), 0, pins)
            continue
        if isinstance(dev, Macro):
            info[dev.name] = (dev.bbox[2] - dev.bbox[0] + T.u(T.DEVICE_GAP), dev.bbox[0],
                              tuple(PinRange(t, net, x, x) for t, net, x, _ in dev.pins))
            continue
        p = prims[primitive_key(dev)]
        c = columns(dev, p)
        info[dev.name] = (_slot_width(dev, p), c.keep[0], pin_ranges(dev, p, c))
    return info


def _stub_points(dev: Device | Macro, c: Columns | None) -> list[tuple[str, str, int, int]]:
    """terminal, net, x, y of each stub's foot relative to the part's origin."""
    if isinstance(dev, Macro):
        return list(dev.pins)
    return [("g", dev.g, c.g, c.y_g), ("b", dev.b, c.b, c.y_b), ("d", dev.d, c.d, c.y_d), ("s", dev.s, c.s, c.y_s)]


def plan_rows(design: Design, prims: dict[PrimitiveKey, Primitive], rows_dev: list[list[Device | Macro]],
              spacing: RowSpacing) -> Floorplan:
    """Route rows whose parts are already chosen and ordered, top to bottom (see plan_layout)."""
    pitch = T.u(T.TRACK_PITCH)
    hstrap = T.u(T.M2_STRAP_H) // 2
    hpad3 = T.u(T.M3_PAD) // 2
    col = T.u(T.COLUMN_PITCH)
    reach = T.u(T.VIA2) // 2 + T.u(T.VIA2_M2_ENC_DIR)
    weights = net_weights(design)
    info = part_info([d for row in rows_dev for d in row], prims)
    gaps = dict(spacing.gap_before)
    margins = list(spacing.margins) + [(0, 0)] * (len(rows_dev) - len(spacing.margins))

    # x placement: packed rows, d and s stubs near their net's target
    ranges: dict[str, list[tuple[int, int]]] = {}
    row_ox = [_place_x(row, info, gaps) for row in rows_dev]
    for row, oxs in zip(rows_dev, row_ox):
        for dev, ox in zip(row, oxs):
            for pr in info[dev.name][2]:
                ranges.setdefault(pr.net, []).append((ox + pr.lo, ox + pr.hi))
    target = {net: _target(rs) for net, rs in ranges.items()}
    stub_x: dict[tuple[str, str], int] = {}
    clear = T.u(T.M3_STUB_W) + T.u(T.M3_SPACE)
    for row_i, (row, oxs) in enumerate(zip(rows_dev, row_ox)):
        for dev, ox in zip(row, oxs):
            if isinstance(dev, Macro):
                continue
            prs = {pr.terminal: pr for pr in info[dev.name][2]}
            taken = [ox + prs["g"].lo, ox + prs["b"].lo]
            # heavier net first, leaving the other a column a pitch away
            first, second = sorted("ds", key=lambda t: -weights[prs[t].net])

            def free_columns(t, taken):
                lo, hi = ox + prs[t].lo, ox + prs[t].hi
                want = min(max(target[prs[t].net], lo), hi)
                shun = [ax for r, n, ax in spacing.avoid if r == row_i and n != prs[t].net]
                # a column near a stub across the channel only when nothing else is left
                return sorted((x for x in range(lo, hi + 1) if all(abs(x - o) >= col for o in taken)),
                              key=lambda x: (any(abs(x - ax) < clear for ax in shun), abs(x - want), x))

            for x1 in free_columns(first, taken):
                rest = free_columns(second, taken + [x1])
                if rest:
                    stub_x[(dev.name, first)], stub_x[(dev.name, second)] = x1, rest[0]
                    break
            else:
                raise LayoutError(f"device {dev.name}: no columns for its d and s stubs a pitch apart "
                                  f"(d {ox + prs['d'].lo}..{ox + prs['d'].hi}, s {ox + prs['s'].lo}..{ox + prs['s'].hi})")

    # each row's extent about its baseline (ring bottoms at 0)
    chans = stub_channels(rows_dev)
    rows_x = []
    for r, (row, oxs) in enumerate(zip(rows_dev, row_ox)):
        placed, lo, hi = [], -margins[r][0], margins[r][1]
        for dev, ox in zip(row, oxs):
            if isinstance(dev, Macro):
                placed.append((dev, None, None, ox))
                hi = max(hi, dev.bbox[3] - dev.bbox[1] + margins[r][1])
                continue
            p = prims[primitive_key(dev)]
            c = columns(dev, p)
            c = replace(c, d=stub_x[(dev.name, "d")] - ox, s=stub_x[(dev.name, "s")] - ox)
            # drain strap on the side its stub leaves by: the high-impedance stub stays short
            if chans[(r, dev.d)] == r and c.y_d > c.y_s:
                c = replace(c, y_d=c.y_s, y_s=c.y_d)
            placed.append((dev, p, c, ox))
            base = -p.ring[1]
            lo = min(lo, base + p.bbox[1] - margins[r][0])
            hi = max(hi, base + p.bbox[3] + margins[r][1], base + c.y_g + T.u(T.M2_PAD_H) // 2)
        rows_x.append((placed, lo, hi))

    chan_nets: list[set[str]] = [set() for _ in rows_x]
    for (r, net), k in chans.items():
        chan_nets[k].add(net)

    # y placement, bottom up: a channel, then its row
    baselines: list[int] = [0] * len(rows_x)
    chan_n: list[dict[str, int]] = [{}] * len(rows_x)
    floor, prev_top = 0, None
    for i in reversed(range(len(rows_x))):
        placed, lo, hi = rows_x[i]
        first_x: dict[str, int] = {}
        ends: dict[int, list[tuple[str, int]]] = {i: [], i + 1: []}   # stubs into this channel by row
        for r in (i, i + 1):
            for dev, p, c, ox in (rows_x[r][0] if r < len(rows_x) else []):
                for _, net, x, _ in _stub_points(dev, c):
                    if chans[(r, net)] == i:
                        first_x[net] = min(first_x.get(net, x + ox), x + ox)
                        ends[r].append((net, x + ox))
        up = lambda net: any(net in ch for ch in chan_nets[:i])
        down = lambda net: any(net in ch for ch in chan_nets[i + 1:])
        # track order: nets going on up at the top, down at the bottom, then by stubs from above
        frac_up = {net: sum(n == net for n, _ in ends[i + 1]) / sum(n == net for r in ends for n, _ in ends[r])
                   for net in first_x}
        slots = track_slots(sorted(first_x, key=lambda net: (int(down(net)) - int(up(net)), frac_up[net],
                                                             first_x[net])), ends[i], ends[i + 1], i)
        slots = apart(slots, spacing.separated)
        n0 = math.ceil((floor + hstrap) / pitch)
        nslots = max(slots.values(), default=-1) + 1
        chan_n[i] = {net: n0 + nslots - 1 - k for net, k in slots.items()}
        top = (n0 + nslots - 1) * pitch + hstrap if slots else floor
        base = top + T.u(T.CHANNEL_MARGIN) - lo
        if prev_top is not None:
            base = max(base, prev_top + T.u(T.CHANNEL_MIN) - lo)
        baselines[i] = base
        prev_top = base + hi
        floor = prev_top + T.u(T.CHANNEL_MARGIN)

    rows: list[tuple[PlacedDevice, ...]] = []
    nwells: list[Box] = []
    for i, (placed, lo, hi) in enumerate(rows_x):
        out = []
        for dev, p, c, ox in placed:
            oy = baselines[i] - (dev.bbox[1] if isinstance(dev, Macro) else p.ring[1])
            stubs = tuple(Stub(dev.name, t, net, ox + x, oy + y, chans[(i, net)])
                          for t, net, x, y in _stub_points(dev, c))
            out.append(PlacedDevice(dev, p, (ox, oy), stubs))
        rows.append(tuple(out))
        wells = [(d.origin[0] + d.prim.nwell[0], d.origin[1] + d.prim.nwell[1],
                  d.origin[0] + d.prim.nwell[2], d.origin[1] + d.prim.nwell[3]) for d in out if d.prim and d.prim.nwell]
        if wells:
            nwells.append((min(w[0] for w in wells), min(w[1] for w in wells),
                           max(w[2] for w in wells), max(w[3] for w in wells)))

    # vertical m3 joins, signal nets first
    m3: list[tuple[str, int, int, int]] = []      # net, x, y0, y1 of every vertical m3 wire
    for i, row in enumerate(rows):
        for d in row:
            for s in d.stubs:
                y = chan_n[s.channel][s.net] * pitch
                m3.append((s.net, s.x, min(y, s.y) - hpad3, max(y, s.y) + hpad3))
    clear, space = T.u(T.M3_STUB_W) + T.u(T.M3_SPACE), T.u(T.M3_SPACE)
    trunks: list[Trunk] = []
    multi = [net for net in _net_order(design) if sum(net in ch for ch in chan_n) > 1]
    for net in sorted(multi, key=lambda net: -weights[net]):
        ns = [ch[net] for ch in chan_n if net in ch]
        n0, n1 = min(ns), max(ns)
        y0, y1 = n0 * pitch - hpad3, n1 * pitch + hpad3
        near = [(w, x) for w, x, a, b in m3 if a < y1 + space and b > y0 - space]
        cands = {target[net]} | {x + k for w, x, *_ in near for k in (-clear, clear)}
        cands |= {x for w, x in near if w == net}

        def free(x):
            return all(abs(x - ox) >= clear or (w == net and x == ox) for w, ox in near)

        ok = sorted((x for x in cands if free(x)), key=lambda x: (abs(x - target[net]), x))
        trunks.append(Trunk(net, ok[0], n0, n1))
        m3.append((net, ok[0], y0, y1))
    trunk_x = {tr.net: tr.x for tr in trunks}

    tracks: list[Track] = []
    for i, row in enumerate(rows):
        for net, n in chan_n[i].items():
            xs = [s.x for r in rows for d in r for s in d.stubs if s.net == net and s.channel == i]
            if net in trunk_x:
                xs.append(trunk_x[net])
            tracks.append(Track(i, net, n, min(xs) - reach, max(xs) + reach))
    # matched pairs: both tracks span the two's extent
    for a, b in spacing.matched:
        pair = [t for t in tracks if t.net in (a, b)]
        for ch in {t.channel for t in pair}:
            same = [t for t in pair if t.channel == ch]
            if len(same) == 2:
                x0, x1 = min(t.x0 for t in same), max(t.x1 for t in same)
                tracks = [replace(t, x0=x0, x1=x1) if t in same else t for t in tracks]

    ports = []
    for port in design.ports:
        t = next((t for t in tracks if t.net == port), None)
        if t is None:
            raise LayoutError(f"port {port}: no device of cell {design.cell} connects to it")
        ports.append((port, t))

    xs = [t.x0 for t in tracks] + [t.x1 for t in tracks] + [tr.x + hpad3 for tr in trunks]
    xs += [t.x0 - T.u(T.PORT_STUB) for _, t in ports]
    ys = [t.n * pitch - hstrap for t in tracks]
    for row in rows:
        for d in row:
            b = part_bbox(d)
            xs += [b[0], b[2]]
            ys += [b[3], b[1]]
    for w in nwells:
        xs += [w[0], w[2]]
        ys += [w[1], w[3]]
    rings = []
    for row in rows:
        shared = [d for d in row if d.prim is not None and not d.prim.key.guard]
        if not shared:
            continue
        if len(shared) != len(row):
            raise LayoutError(f"row of {', '.join(d.device.name for d in row)}: some devices share a ring and "
                              f"some have their own")
        lines = [(d.origin[0] + d.prim.ring_line[0], d.origin[1] + d.prim.ring_line[1],
                  d.origin[0] + d.prim.ring_line[2], d.origin[1] + d.prim.ring_line[3]) for d in shared]
        ring = (min(b[0] for b in lines), min(b[1] for b in lines), max(b[2] for b in lines), max(b[3] for b in lines))
        rings.append((shared[0].prim.polarity, ring))
    return Floorplan(rows=tuple(rows), tracks=tuple(tracks), trunks=trunks, nwells=tuple(nwells),
                     ports=tuple(ports), bbox=(min(xs), min(ys), max(xs), max(ys)), rings=tuple(rings))


def ring_cell(lib: str, index: int) -> str:
    return f"{lib}_row_ring_{index}"


def rings_tcl(plan: Floorplan, lib: str, prim_dir: Path) -> str:
    """Magic Tcl that draws each shared guard ring as a cell of its own in prim_dir, from the kit's
    toolkit (a p+ ring, the substrate tie, round an nfet row; an n-well with its n+ ring round a pfet
    row), its centre lines from (0, 0): the plan places it like a primitive, so both writers do."""
    draw_proc = {"n": "sky130::subconn_guard_draw", "p": "sky130::nwell_draw"}
    lines = ["# one shared guard ring a matched row, each a cell", "units internal", "snap internal"]
    for i, (polarity, b) in enumerate(plan.rings):
        cell = ring_cell(lib, i)
        lines += [f"cellname create {cell}", f"load {cell}", f"box values 0 0 {b[2] - b[0]} {b[3] - b[1]}",
                  draw_proc[polarity], f"cellname filepath {cell} {{{prim_dir}}}", "save"]
    return "\n".join(lines) + "\n"


def make_rings(plan: Floorplan, lib: str, prim_dir: Path, log: Path) -> tuple[Box, ...]:
    """Draw the plan's ring cells into prim_dir with Magic; their bounding boxes, read back."""
    from dunrake.layout.primitives import read_mag_rects
    if not plan.rings:
        return ()
    run_magic(rings_tcl(plan, lib, Path(prim_dir).resolve()), log.with_suffix(".tcl"), log, cwd=Path(prim_dir).parent)
    boxes = []
    for i in range(len(plan.rings)):
        mag = Path(prim_dir) / f"{ring_cell(lib, i)}.mag"
        rects = [b for layer, bs in read_mag_rects(mag).items() if layer != "checkpaint" for b in bs] \
            if mag.is_file() else []
        if not rects:
            raise LayoutError(f"{mag}: Magic drew no ring; log {log}")
        boxes.append((min(b[0] for b in rects), min(b[1] for b in rects), max(b[2] for b in rects),
                      max(b[3] for b in rects)))
    return tuple(boxes)


def _net_order(design: Design) -> list[str]:
    nets = list(design.ports)
    for d in design.devices:
        for net in (d.d, d.g, d.s, d.b):
            if net not in nets:
                nets.append(net)
    return nets


def draw(design: Design, plan: Floorplan, lib_name: str, ring_boxes: tuple[Box, ...] = ()) -> Library:
    grids = T.routing_grids()
    ch = grids["m2_m3"]
    place = T.placement_grid()
    pitch = T.u(T.TRACK_PITCH)
    hpad3 = T.u(T.M3_PAD) // 2
    hstub = T.u(T.M3_STUB_W) // 2
    dsn = LayDesign(name=design.cell, libname=lib_name)
    count = 0

    def add(obj):
        nonlocal count
        obj.name = f"o{count}"
        count += 1
        dsn.append(obj)

    track_of = {(t.channel, t.net): t for t in plan.tracks}
    for i, row in enumerate(plan.rows):
        for d in row:
            if isinstance(d.device, Macro):
                m = d.device
                tmpl = T.primitive_template(lib_name, m.cell.removeprefix(lib_name + "_"),
                                            [list(m.bbox[:2]), list(m.bbox[2:])], {})
                inst = tmpl.generate(name=f"X{m.name}")
                place.place(inst, list(d.origin))
                dsn.append(inst)
                for layer, b in m.rects:
                    add(Rect(xy=np.array([[d.origin[0] + b[0], d.origin[1] + b[1]],
                                          [d.origin[0] + b[2], d.origin[1] + b[3]]]), layer=list(layer)))
                for s in d.stubs:
                    t = track_of[(s.channel, s.net)]
                    y0, y1 = sorted((t.n * pitch, s.y))
                    add(Rect(xy=np.array([[s.x - hstub, y0 - hpad3], [s.x + hstub, y1 + hpad3]]), layer=T.L_M3))
                continue
            p = d.prim
            bbox = [[p.bbox[0], p.bbox[1]], [p.bbox[2], p.bbox[3]]]
            tmpl = T.primitive_template(lib_name, p.cell.removeprefix(lib_name + "_"), bbox, {
                "G": (T.L_M1, [list(p.gates_top[0][:2]), list(p.gates_top[0][2:])]),
                "D": (T.L_M1, [list(p.strips[0][:2]), list(p.strips[0][2:])]),
                "S": (T.L_M1, [list(p.strips[1][:2]), list(p.strips[1][2:])]),
                "B": (T.L_LI, [list(p.ring_bottom[:2]), list(p.ring_bottom[2:])]),
            })
            inst = tmpl.generate(name=f"X{d.device.name}")
            place.place(inst, list(d.origin))
            dsn.append(inst)
            at = {s.terminal: (s.x - d.origin[0], s.y - d.origin[1]) for s in d.stubs}
            c = replace(columns(d.device, p), d=at["d"][0], s=at["s"][0], y_d=at["d"][1], y_s=at["s"][1])
            for obj in device_rects(p, c, *d.origin):
                add(obj)
            for s in d.stubs:
                t = track_of[(s.channel, s.net)]
                y0, y1 = sorted((t.n * pitch, s.y))
                add(Rect(xy=np.array([[s.x - hstub, y0 - hpad3], [s.x + hstub, y1 + hpad3]]), layer=T.L_M3))
    clear = T.u(T.M3_STUB_W) + T.u(T.M3_SPACE)
    via_gap = T.u(T.VIA2) + T.u(T.VIA2_SPACE)
    for t in plan.tracks:
        add(ch.route(mn=[[t.x0, t.n], [t.x1, t.n]]))
        # a via2 at each stub's foot; stubs too near for two vias share one through the m3 bridge
        kept = []
        for x in sorted({s.x for row in plan.rows for d in row for s in d.stubs
                         if s.net == t.net and s.channel == t.channel}):
            if not kept or x - kept[-1] >= via_gap:
                add(ch.via(mn=[x, t.n]))
                kept.append(x)
        # m3 bridge between stubs closer than m3 spacing
        xs = sorted({s.x for row in plan.rows for d in row for s in d.stubs
                     if s.net == t.net and s.channel == t.channel})
        for a, b in zip(xs, xs[1:]):
            if b - a < clear:
                add(Rect(xy=np.array([[a - hpad3, t.n * pitch - hpad3], [b + hpad3, t.n * pitch + hpad3]]),
                         layer=T.L_M3))
    for tr in plan.trunks:
        wire = ch.route(mn=[[tr.x, tr.n0], [tr.x, tr.n1]], direction="vertical")
        wire.vextension = hpad3
        add(wire)
        for t in plan.tracks:
            if t.net == tr.net:
                add(ch.via(mn=[tr.x, t.n]))
    for w in plan.nwells:
        add(Rect(xy=np.array([[w[0], w[1]], [w[2], w[3]]]), layer=T.L_NWELL))
    if len(ring_boxes) != len(plan.rings):
        raise LayoutError(f"{len(plan.rings)} shared rings in the plan, {len(ring_boxes)} ring cells drawn")
    for i, ((_, b), box) in enumerate(zip(plan.rings, ring_boxes)):
        tmpl = T.primitive_template(lib_name, ring_cell(lib_name, i).removeprefix(lib_name + "_"),
                                    [list(box[:2]), list(box[2:])], {})
        inst = tmpl.generate(name=f"XRING{i}")
        place.place(inst, [b[0], b[1]])
        dsn.append(inst)
    lib = Library(name=lib_name)
    lib.append(dsn)
    return lib


def port_boxes(plan: Floorplan) -> list[tuple[str, int, list[list[int]]]]:
    """Each port's label sits on a stub that extends its track to the left, clear of the vias."""
    pitch, hstrap, stub = T.u(T.TRACK_PITCH), T.u(T.M2_STRAP_H) // 2, T.u(T.PORT_STUB)
    return [(name, i + 1, [[t.x0 - stub, t.n * pitch - hstrap], [t.x0, t.n * pitch + hstrap]])
            for i, (name, t) in enumerate(plan.ports)]


def layout_size_um(plan: Floorplan) -> tuple[float, float]:
    b = plan.bbox
    return ((b[2] - b[0]) * T.UNIT_UM, (b[3] - b[1]) * T.UNIT_UM)
