"""The layout-matching study: the input pair's systematic offset under a linear threshold gradient,
from the layout plan alone (no layout written, nothing simulated). A measurement, not a gate."""
from __future__ import annotations

from dataclasses import dataclass

from dunrake.design import Design
from dunrake.layout import tech as T
from dunrake.layout.rows import Floorplan

GRADIENT_MV_PER_UM = 0.1        # 1 mV per 10 um
PAIR_ROLE = "input_pair"
LENGTH_TOLERANCE = 0.10         # inp and inn routed as a matched pair: each layer's lengths within 10 %


@dataclass(frozen=True)
class Finger:
    device: str                 # the schematic device it belongs to (M1 or M2)
    x_um: float                 # centre of its gate
    y_um: float


@dataclass(frozen=True)
class PairOffset:
    placement: str
    fingers_a: int
    fingers_b: int
    centroid_a: tuple[float, float]     # um
    centroid_b: tuple[float, float]
    offset_x_mv: float          # with the gradient along x
    offset_y_mv: float          # with the gradient along y


def pair_devices(design: Design) -> tuple[str, str]:
    """The schematic names of the input pair: A on inp, B on inn."""
    pair = [d for d in design.devices if d.role == PAIR_ROLE]
    by_gate = {d.g: d.name for d in pair}
    if len(pair) != 2 or set(by_gate) != {"inp", "inn"}:
        raise ValueError(f"design {design.cell}: input pair {[d.name for d in pair]} is not one device on inp "
                         f"and one on inn")
    return by_gate["inp"], by_gate["inn"]


def fingers(plan: Floorplan, names: tuple[str, str]) -> list[Finger]:
    """Every gate finger of the pair in the plan: a unit M1_1 belongs to M1. A gate lies between two
    neighbouring source/drain strips, at their middle, at the strips' mid-height."""
    out = []
    for row in plan.rows:
        for placed in row:
            owner = placed.device.name.split("_")[0]
            if owner not in names or placed.prim is None:
                continue
            strips = placed.prim.strips
            for left, right in zip(strips, strips[1:]):
                x = (left[0] + left[2] + right[0] + right[2]) / 4
                y = (left[1] + left[3]) / 2
                out.append(Finger(owner, (placed.origin[0] + x) * T.UNIT_UM, (placed.origin[1] + y) * T.UNIT_UM))
    return out


def pair_offset(placement: str, plan: Floorplan, names: tuple[str, str], design: Design,
                gradient: float = GRADIENT_MV_PER_UM) -> PairOffset:
    """The offset of A (names[0]) against B under the gradient, along x and along y: A's mean finger
    threshold less B's (equal fingers in parallel carry equal current to first order), each finger's
    set by its centre. Each must hold in the plan the m fingers the design gives it, or ValueError."""
    found = fingers(plan, names)
    a = [f for f in found if f.device == names[0]]
    b = [f for f in found if f.device == names[1]]
    given = {d.name: d.m for d in design.devices}
    for device, held in zip(names, (a, b)):
        if device not in given:
            raise ValueError(f"{placement}: {device} is not a device of design {design.cell}")
        if len(held) != given[device]:
            raise ValueError(f"{placement}: {device} has {len(held)} gate fingers in the plan, design "
                             f"{design.cell} gives it m = {given[device]}")
    centre = lambda fs: (sum(f.x_um for f in fs) / len(fs), sum(f.y_um for f in fs) / len(fs))
    ca, cb = centre(a), centre(b)
    return PairOffset(placement, len(a), len(b), ca, cb, gradient * (ca[0] - cb[0]), gradient * (ca[1] - cb[1]))


# the other matched groups of the layout: (label, role of A, role of B); one role names a pair of
# two devices, two roles a copy against its reference
OTHER_PAIRS = (("folding sources", "fold_source", "fold_source"), ("mirror", "mirror", "mirror"),
               ("p cascodes", "cascode_p", "cascode_p"), ("n cascodes", "cascode_n", "cascode_n"),
               ("folding source against MB3", "fold_source", "bias_p_diode"),
               ("tail against its reference", "tail_source", "bias_n_ref"))


def other_pairs(design: Design) -> list[tuple[str, str, str]]:
    """(label, A, B) of each OTHER_PAIRS entry the design holds, by schematic name; a pair role's
    first device is A. A pair role held by one device, or by more than two, is refused."""
    out = []
    for label, role_a, role_b in OTHER_PAIRS:
        a = [d.name for d in design.devices if d.role == role_a]
        b = [d.name for d in design.devices if d.role == role_b]
        if role_a == role_b and len(a) not in (0, 2):
            raise ValueError(f"design {design.cell}: {label}: role {role_a} is held by {a}, not by two devices")
        if role_a == role_b and len(a) == 2:
            out.append((label, a[0], a[1]))
        elif role_a != role_b and a and b:
            out.append((label, a[0], b[0]))
    return out


def others_table(rows: list[tuple[str, PairOffset, PairOffset]]) -> str:
    """Threshold difference A - B of the other groups under the gradient, drawn and side by side."""
    lines = ["| group | A / B | drawn, x mV | drawn, y mV | side by side, x mV | side by side, y mV |",
             "|---|---|---|---|---|---|"]
    for label, new, old in rows:
        lines.append(f"| {label} | {new.placement} | {new.offset_x_mv:.4f} | {new.offset_y_mv:.4f} "
                     f"| {old.offset_x_mv:.4f} | {old.offset_y_mv:.4f} |")
    return "\n".join(lines) + "\n"


def table(offsets: list[PairOffset]) -> str:
    lines = ["| placement | fingers A / B | centroid A (x, y) um | centroid B (x, y) um | offset, gradient in x, mV "
             "| offset, gradient in y, mV |", "|---|---|---|---|---|---|"]
    for o in offsets:
        lines.append(f"| {o.placement} | {o.fingers_a} / {o.fingers_b} | ({o.centroid_a[0]:.3f}, {o.centroid_a[1]:.3f}) "
                     f"| ({o.centroid_b[0]:.3f}, {o.centroid_b[1]:.3f}) | {o.offset_x_mv:.4f} | {o.offset_y_mv:.4f} |")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class NetLength:
    net: str
    m2_um: float                # horizontal tracks
    m3_um: float                # stubs from each pin to its track, and vertical joins


def net_length(plan: Floorplan, net: str) -> NetLength:
    """Routed length of a net in the plan, by layer: its m2 tracks, and its m3 stubs (each pin's via
    stack to its track) and joins between channels."""
    pitch = T.u(T.TRACK_PITCH)
    tracks = [t for t in plan.tracks if t.net == net]
    if not tracks:
        raise ValueError(f"net {net}: not routed in the plan")
    track_y = {t.channel: t.n * pitch for t in tracks}
    m2 = sum(t.x1 - t.x0 for t in tracks)
    m3 = sum(abs(track_y[s.channel] - s.y) for row in plan.rows for d in row for s in d.stubs if s.net == net)
    m3 += sum((tr.n1 - tr.n0) * pitch for tr in plan.trunks if tr.net == net)
    return NetLength(net, m2 * T.UNIT_UM, m3 * T.UNIT_UM)


def lengths_table(a: NetLength, b: NetLength) -> tuple[str, bool]:
    """The two inputs' routed lengths by layer, and whether each layer's agree within LENGTH_TOLERANCE
    of the longer."""
    within = lambda x, y: abs(x - y) <= LENGTH_TOLERANCE * max(x, y)
    matched = within(a.m2_um, b.m2_um) and within(a.m3_um, b.m3_um)
    lines = ["| net | m2 um | m3 um |", "|---|---|---|",
             f"| {a.net} | {a.m2_um:.3f} | {a.m3_um:.3f} |", f"| {b.net} | {b.m2_um:.3f} | {b.m3_um:.3f} |"]
    return "\n".join(lines) + "\n", matched
