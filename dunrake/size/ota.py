"""Sizing of the folded-cascode OTA from the gm/ID tables: the least supply current that meets every
binding AC row at every corner with small stated margins, every device saturated, and holds each AC
row at every corner with its own predicted 3-sigma spread over the kit's mismatch."""
from __future__ import annotations

import cmath
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..design import Design, Device, write_whole
from ..netlist import template_env

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# MARGINS over the specification rows: small, so that a pair at a quarter of its width misses the UGB
UGB_MARGIN = 0.05               # UGB at least 1.05 x the row at every corner
PM_MARGIN_DEG = 3.0             # deg over the phase margin row
GAIN_MARGIN_DB = 3.0            # dB over the DC gain row
SAT_MARGIN = 0.05               # V: every device's VDS at least its Vdsat plus this, every corner
START_UP_VGS_MAX = 0.0          # V: MS1's VGS (ibias less vbnc) under this at rest, every corner, so it is off
SUPPLY_MARGIN = 0.0             # the supply row is what the search minimises
# and over mismatch, each figure SIGMAS sigma on its losing side at every corner
UGB_MISMATCH_MARGIN = 0.01      # UGB - 3 sigma at least 1.01 x the row; the model reads the UGB low
                                # (see the sizing notes, UGB_MISMATCH_MARGIN)
PM_MISMATCH_MARGIN_DEG = 1.0
GAIN_MISMATCH_MARGIN_DB = 1.0
CASCODE_FLOOR = 0.25            # the cascode branches' current - 3 sigma at least a quarter of its own

# WIRING before extraction (F): the drawn layout's extraction; fold, the greater folding node
WIRE_ESTIMATE = {"out": 14.7e-15, "fold": 39.7e-15, "casc_l": 25.6e-15, "mir": 13.2e-15}
# phase margin the drawn layout takes beyond these lumped capacitances, deg (see the sizing notes)
PM_LAYOUT_DEG = 3.0

# REFERENCE AND UNITS: (finger width um, length um). Long fingers in every mirror: the *_mismatch
# rows judge the spread of the mirrored currents.
I_REF = 1.0e-6                  # A into the ibias pin
UNIT_N = (2.0, 4.0)             # reference MB1, tail source, sinks MB2 (stacked) and MB4: 0.25 uA a finger
UNIT_P = (2.0, 4.0)             # folding sources and their reference MB3 over MB3B, a stack of two: a
                                # source finger carries about twice the stack's current
M_REF_N = 4                     # MB1's fingers: the reference current's own spread, before any ratio
M_REF_P = 1                     # MB3's fingers (each over its MB3B finger)
M_SINK_PC = 2                   # MB4 into the vbpc diode, 0.5 uA
SOURCE_NC = (1.0, 4.0, 1)       # MB6 over MB6B, in series, into the vbnc diode: half the MB3 stack's W/L
REF_CASCODE = (5.0, 0.5, 2)     # MB1C: holds MB1's drain near the tail's VDS, so the two match
SINK_P_CASCODE = (5.0, 0.5, 1)  # MB2C: holds MB2's drain where MB1C holds MB1's, so the folding
                                # sources' reference does not move with vdd
BIAS_PC_DIODE = (1.0, 4.0)      # MB5 over MB5B, in series: vbpc low enough that the folding sources
                                # keep their VDS over Vdsat
BIAS_NC_DIODE = (1.0, 4.0)      # MB7 over MB7B over MB7C, in series: vbnc high enough, at MB6's small
                                # current, that the mirror and the reference keep their VDS
START_UP = (1.0, 4.0, 1)        # MS1, vdd into vbnc, gate on ibias: on only while ibias sits above vbnc
CASCODE_P = (2.0, 0.25, 4)      # with its finger count: short, so the folding pole sits far out
MIRROR = (2.0, 1.0, 2)

# SEARCH SPACE
INPUT_L = (0.25, 0.5)
INPUT_WIDTHS = (1.0, 2.0, 5.0)
INPUT_NF = tuple(range(2, 25, 2))           # even, for a common-centroid pair
INPUT_WIDTH_MAX_UM = 80.0                   # a side: past it the folding node's load outgrows the gm
CASCODE_N_CHOICES = ((2.0, 0.5, 2), (5.0, 0.5, 2), (5.0, 0.35, 2), (5.0, 0.35, 4))
M_SINK_P_CHOICES = (3, 4, 5, 6, 7, 8)       # MB2's stacked fingers (MB2 over MB2B), each about an
                                            # eighth of the reference: the folding sources' reference
M_FOLD_CHOICES = tuple(range(3, 17))        # folding-source fingers
CASCODE_CURRENTS = (1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 3.5e-6)   # A in each cascode branch

# JUNCTIONS (F a um of width at 0 V, built-in V, grading): a finger's capbd as the layout draws it,
# which the gm/ID tables leave out (the fit: see the sizing notes, JUNCTION)
JUNCTION = {NFET: (0.442e-15, 0.7, 0.545), PFET: (0.368e-15, 0.7, 0.509)}

# KIT MISMATCH: sigma(VT) = A / sqrt(W L mult), um, times the nfet's geometry factor; VT alone varies
A_VT = {NFET: 3.356e-3, PFET: 5.856e-3}
SIGMAS = 3.0                    # sigmas on each figure's losing side

FOLD_VDS = 0.4                  # V: a folding source's VDS for the search's levels (the solve finds its own)
PASSES = 12                     # fixed-point passes of the operating point (a count) ...
SETTLED_V = 1e-7                # ... fewer once no node moves by this much (V)
BODY_SLOPE = 0.27               # a cascode's dVGS/dVSB (gmb/gm) in the tables
STACK_ITERATIONS = 60           # Brent's method on a stacked diode's middle node (a count)


class SizingError(Exception):
    """A target that this sizing cannot reach: names the target, the best figure and the limit."""


@dataclass(frozen=True)
class OtaTargets:
    vdd: float
    c_load: float
    ugb_min: float
    dc_gain_min_db: float
    phase_margin_min_deg: float
    supply_current_max: float
    a0_needed: float = 0.0      # the DCV's gain need (theory.dcv), as a ratio


@dataclass(frozen=True)
class CornerTables:
    """The name, supply and tables of one specification corner."""
    name: str
    vdd: float
    temp: float
    nfet: object                # dunrake.lut.table.Table
    pfet: object
    typical: bool = False       # the corner of the mismatch samples


@dataclass(frozen=True)
class Choice:
    """What the search chooses; the rest of the Design follows from it."""
    input_w: float
    input_l: float
    input_nf: int
    m_tail: int
    m_fold: int
    cascode_n: tuple[float, float, int]
    m_sink_p: int = 4           # MB2's fingers, the folding sources' reference current
    mirror: tuple[float, float, int] = MIRROR   # M9 and M10: finger width um, length um, fingers


@dataclass(frozen=True)
class Op:
    """One device at its operating point: currents in A, voltages in V (magnitudes), S and F."""
    i: float
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float


@dataclass(frozen=True)
class CornerPrediction:
    corner: str
    dc_gain_db: float
    ugb_mhz: float
    phase_margin_deg: float
    supply_current_ua: float
    split_ua: tuple[tuple[str, float], ...]
    gm_input_us: float
    gm_over_id_input: float
    vgs_input: float
    f_fold_mhz: float
    f_mirror_mhz: float
    out_low: float              # output range with every device saturated, V
    out_high: float
    offset_sigma_mv: float
    sat_margin: tuple[tuple[str, float], ...]   # role -> VDS - Vdsat, V
    nodes: tuple[tuple[str, float], ...]        # node voltages, V
    tail_ua: float = 0.0
    cascode_ua: float = 0.0                     # each cascode branch at rest
    fold_share: float = 1.0                     # of the pair's signal current, what the cascode takes
    start_up_vgs: float = math.nan              # MS1's VGS at rest, V: ibias less vbnc
    spread: "Spread | None" = None              # predicted sigma over mismatch (mismatch_spread)

    def sigma(self, figure: str) -> float:
        if self.spread is None:
            raise SizingError(f"{self.corner}: no predicted spread of {figure}")
        return self.spread.of(figure)


@dataclass(frozen=True)
class Prediction:
    corners: tuple[CornerPrediction, ...]
    choice: Choice
    wiring: tuple[tuple[str, float], ...]      # node -> wiring capacitance used, F
    wiring_source: str
    ugb_quarter_ss_mhz: float                  # predicted UGB at the slow corner, input pair at W/4
    a0_needed: float
    beta: float


# TABLE LOOKUPS

QUANTITIES = ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cgd", "cdb")
_STACKS: dict[int, np.ndarray] = {}


def _stack(table) -> np.ndarray:
    """The table's quantities side by side, (W, L, VSB, VDS, VGS, quantity): one interpolation
    gives them all."""
    key = id(table)
    if key not in _STACKS:
        _STACKS[key] = np.stack([np.asarray(table.data[q], float) for q in QUANTITIES], axis=-1)
    return _STACKS[key]


def _point(table, w: float, l: float, vgs: float, vds: float, vsb: float) -> dict[str, float]:
    """Every quantity at one point, multilinear as the table's own lookups (off the grid refused)."""
    block = _stack(table)[table._width(w)]
    places = [table._locate(name, x) for name, x in (("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs))]
    total = np.zeros(len(QUANTITIES))
    for corner in ((a, b, c, d) for a in (0, 1) for b in (0, 1) for c in (0, 1) for d in (0, 1)):
        weight = 1.0
        for (i, t), c in zip(places, corner):
            weight *= t if c else 1.0 - t
        if weight:
            total += weight * block[tuple(i + c for (i, _), c in zip(places, corner))]
    return dict(zip(QUANTITIES, total))


def _op(table, w: float, l: float, vgs: float, vds: float, vsb: float, m: float) -> Op:
    v = _point(table, w, l, vgs, vds, vsb)
    return Op(i=m * v["id"], vgs=vgs, vds=vds, vsb=vsb, vdsat=v["vdsat"], gm=m * v["gm"],
              gds=m * v["gds"], gmb=m * v["gmb"], cgg=m * v["cgg"], cgs=m * v["cgs"],
              cgd=m * v["cgd"], cdb=m * v["cdb"])


def vgs_for_current(table, i_finger: float, w: float, l: float, vds: float | None, vsb: float) -> float:
    """The VGS (magnitude) at which one finger carries i_finger; vds None: diode (VDS = VGS).
    The current rises with VGS, so this interpolates the tabulated curve; off the table: SizingError."""
    vgs_axis = table.axes["vgs"]
    if vds is None:
        ids = _diode_curve(table, w, l, vsb)
    else:
        ids = np.asarray(table._interpolate(table.data["id"], w, {"l": l, "vsb": vsb, "vds": vds}), float)
    if not ids[0] < i_finger < ids[-1]:
        raise SizingError(f"{table.device}: {i_finger:.3g} A a finger is off the table at w {w} l {l} "
                          f"vds {vds} vsb {vsb:.3f}")
    k = int(np.searchsorted(ids, i_finger))
    t = (i_finger - ids[k - 1]) / (ids[k] - ids[k - 1])
    return float(vgs_axis[k - 1] + t * (vgs_axis[k] - vgs_axis[k - 1]))


def _diode_curve(table, w: float, l: float, vsb: float) -> np.ndarray:
    """The drain current along the VGS axis with VDS = VGS, interpolated in VDS as table.value does."""
    plane = np.asarray(table._interpolate(table.data["id"], w, {"l": l, "vsb": vsb}), float)  # (VDS, VGS)
    vds_axis, vgs_axis = np.asarray(table.axes["vds"], float), np.asarray(table.axes["vgs"], float)
    # linear in VDS at VDS = VGS, held at the axis' ends as np.interp holds them
    x = np.clip(vgs_axis, vds_axis[0], vds_axis[-1])
    j = np.clip(np.searchsorted(vds_axis, x, side="right") - 1, 0, len(vds_axis) - 2)
    t = (x - vds_axis[j]) / (vds_axis[j + 1] - vds_axis[j])
    k = np.arange(len(vgs_axis))
    return (1.0 - t) * plane[j, k] + t * plane[j + 1, k]


def stack_vgs(table, i: float, w: float, l: float, shift_bottom: float = 0.0,
              shift_top: float = 0.0) -> tuple[float, float]:
    """Two equal fingers in series with their gates tied to the top drain (a diode of twice the
    length): the gate voltage over the bottom source and the middle node's voltage, both magnitudes.
    A finger's shift is its VT shift (V, positive where it conducts more). SizingError when no
    middle node carries i."""
    def gap(mid: float) -> float:
        try:
            bottom = vgs_for_current(table, i, w, l, mid, 0.0) - shift_bottom
        except SizingError:         # so little VDS that no VGS of the table carries i
            return 1.0
        return bottom - (mid + vgs_for_current(table, i, w, l, None, mid) - shift_top)
    low, high = 0.02, 0.6
    if gap(low) < 0 or gap(high) > 0:
        raise SizingError(f"{table.device}: no operating point of a stacked diode at {i:.3g} A, w {w} l {l}")
    mid = brentq(gap, low, high, xtol=1e-10, maxiter=STACK_ITERATIONS)
    return vgs_for_current(table, i, w, l, mid, 0.0) - shift_bottom, mid


def diode_stack(table, i: float, w: float, l: float, shifts: tuple[float, ...]) -> tuple[float, tuple[float, ...]]:
    """Equal fingers in series, shifts[0] at the rail, their gates tied to the top finger's drain (a
    diode len(shifts) times as long): the gate voltage and the inner nodes, magnitudes over the rail.
    A finger's shift is its VT shift. SizingError when no gate voltage carries i."""
    vsb_max = float(table.axes["vsb"][-1])

    def chain(vg: float) -> tuple[float, tuple[float, ...]]:
        nodes, v = [], 0.0
        for shift in shifts[:-1]:
            def short(vd: float, v=v, shift=shift) -> float:
                return table.value("id", w=w, l=l, vgs=vg - v + shift, vds=vd - v, vsb=v) - i
            top = min(vg, v + 1.0, vsb_max)
            if top <= v + 1e-4 or short(top) < 0:      # this finger can't carry i below the gate
                return -i, tuple(nodes)
            v = brentq(short, v + 1e-6, top, xtol=1e-10, maxiter=STACK_ITERATIONS)
            nodes.append(v)
        return table.value("id", w=w, l=l, vgs=vg - v + shifts[-1], vds=vg - v, vsb=v) - i, tuple(nodes)

    low, high = 0.05, 1.6
    if chain(low)[0] > 0 or chain(high)[0] < 0:
        raise SizingError(f"{table.device}: no operating point of a {len(shifts)}-finger stacked diode at "
                          f"{i:.3g} A, w {w} l {l}")
    vg = brentq(lambda x: chain(x)[0], low, high, xtol=1e-10, maxiter=STACK_ITERATIONS)
    return vg, chain(vg)[1]


def junction(model: str, width_um: float, v_reverse: float) -> float:
    """Drain or source junction capacitance (F) of diffusions of this total width, drawn as the layout
    draws a finger, at a reverse bias in V."""
    c0, pb, mj = JUNCTION[model]
    return width_um * c0 / (1.0 + max(v_reverse, 0.0) / pb) ** mj


def stack_source(table, vgs: float, w: float, l: float, vds: float, shift_rail: float = 0.0,
                 shift_far: float = 0.0) -> tuple[float, float]:
    """Two equal fingers in series, both gates at vgs over the rail (a current source of twice the
    length), VDS across the pair: the current of one such stack and its middle node over the rail.
    Magnitudes; a finger's shift is its VT shift (positive: it conducts more). SizingError when the
    two fingers carry no common current."""
    def gap(mid: float) -> float:
        near = table.value("id", w=w, l=l, vgs=vgs + shift_rail, vds=mid, vsb=0.0)
        far = table.value("id", w=w, l=l, vgs=vgs - mid + shift_far, vds=vds - mid, vsb=mid)
        return near - far
    low, high = 1e-4, min(vgs, vds, float(table.axes["vsb"][-1])) - 1e-4
    if not high > low or gap(low) > 0 or gap(high) < 0:
        raise SizingError(f"{table.device}: no operating point of a stacked source at vgs {vgs:.3f} V, "
                          f"vds {vds:.3f} V, w {w} l {l}")
    mid = brentq(gap, low, high, xtol=1e-10, maxiter=STACK_ITERATIONS)
    return table.value("id", w=w, l=l, vgs=vgs + shift_rail, vds=mid, vsb=0.0), mid


def vt_sigma(model: str, w: float, l: float, m: float) -> float:
    """sigma of a device's VT in V over mismatch, as the kit draws it."""
    sigma = A_VT[model] / math.sqrt(w * l * m)
    if model == NFET:
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# OPERATING POINT AND FIGURES of one candidate at one corner

BIAS_DEVICES = ("MB1", "MB1C", "MB2", "MB2B", "MB2C", "MB3", "MB3B", "MB4", "MB5", "MB5B", "MB6", "MB6B", "MB7",
                "MB7B", "MB7C")


@dataclass(frozen=True)
class Skew:
    """VT shifts of one solve, V, positive where a device conducts more: by device name, a matched
    pair's two devices together under the pair's first name (M1 for the input pair), and mirror,
    the shift of the mirror's output device (M10) against its diode (M9), which moves the mirror's
    small-signal gain."""
    vt: tuple[tuple[str, float], ...] = ()
    mirror: float = 0.0

    def of(self, name: str) -> float:
        return dict(self.vt).get(name, 0.0)

    def bias_key(self) -> tuple[tuple[str, float], ...]:
        return tuple((name, shift) for name, shift in self.vt if name in BIAS_DEVICES)


NO_SKEW = Skew()

@dataclass(frozen=True)
class Bias:
    """The bias network at one corner and folding reference current (m_sink_p), not on the rest of
    the choice. Voltages are magnitudes from the device's own supply rail (vsg for the pfets)."""
    vgs_reference: float    # MB1, the gate of the tail and the sinks (node ibias)
    ref_x: float            # MB1's drain, held by MB1C
    vsg_bias_p: float       # MB3, the gate of the folding sources (node vbp)
    vbpc: float
    vbnc: float
    i_bias_p: float         # MB2 into MB3
    i_bias_pc: float        # MB4 into MB5
    i_bias_nc: float        # MB6 into MB7
    sink_x: float           # MB2's drain, held by MB2C
    reference: Op           # MB1
    sink_p: Op              # MB2
    diode_p: Op             # MB3
    ref_cascode: Op         # MB1C
    sink_cascode: Op        # MB2C
    sink_pc: Op             # MB4
    source_nc: Op           # MB6


_BIAS: dict[tuple, Bias] = {}


def bias_point(ct: CornerTables, m_sink_p: int, skew: "Skew | None" = None) -> Bias:
    """Solved once a corner, reference current and skew (kept by the identity of its tables)."""
    skew = skew or NO_SKEW
    key = (id(ct.nfet), id(ct.pfet), ct.name, ct.vdd, m_sink_p, skew.bias_key())
    if key not in _BIAS:
        _BIAS[key] = _solve_bias(ct, m_sink_p, skew)
    return _BIAS[key]


def _solve_bias(ct: CornerTables, m_sink_p: int, skew: "Skew | None" = None) -> Bias:
    n, p, vdd = ct.nfet, ct.pfet, ct.vdd
    d = (skew or NO_SKEW).of
    i_unit = I_REF / M_REF_N
    w_c, l_c, m_c = REF_CASCODE
    w_s, l_s, m_s = SINK_P_CASCODE
    # vbnc and the reference set each other: fixed-point passes
    vgs_ref = vgs_for_current(n, i_unit, *UNIT_N, None, 0.0) - d("MB1")
    vsg_p, _ = stack_vgs(p, m_sink_p * i_unit / M_REF_P, *UNIT_P, shift_bottom=d("MB3B"), shift_top=d("MB3"))
    vbnc, ref_x, sink_x = 0.8, 0.15, 0.15
    for _ in range(PASSES):
        before = (vbnc, ref_x, sink_x, vgs_ref)
        i_sink, sink_drop = stack_source(n, vgs_ref, *UNIT_N, sink_x, shift_rail=d("MB2B"), shift_far=d("MB2"))
        i_bias_p = m_sink_p * i_sink
        vsg_p, diode_mid = stack_vgs(p, i_bias_p / M_REF_P, *UNIT_P, shift_bottom=d("MB3B"), shift_top=d("MB3"))
        i_nc, nc_drop = stack_source(p, vsg_p, *SOURCE_NC[:2], vdd - vbnc, shift_rail=d("MB6"), shift_far=d("MB6B"))
        i_bias_nc = SOURCE_NC[2] * i_nc
        vbnc, _ = diode_stack(n, i_bias_nc, *BIAS_NC_DIODE, (d("MB7C"), d("MB7B"), d("MB7")))
        # reference cascodes MB1C and MB2C: their sources ref_x and sink_x
        for _ in range(PASSES):
            inner = (ref_x, sink_x)
            vgs_c = vgs_for_current(n, I_REF / m_c, w_c, l_c, max(vgs_ref - ref_x, 0.0), ref_x) - d("MB1C")
            ref_x += (vbnc - vgs_c - ref_x) / (1.0 + BODY_SLOPE)     # step less the body effect
            vgs_s = vgs_for_current(n, i_bias_p / m_s, w_s, l_s, max(vdd - vsg_p - sink_x, 0.0), sink_x) - d("MB2C")
            sink_x += (vbnc - vgs_s - sink_x) / (1.0 + BODY_SLOPE)
            if min(ref_x, sink_x) <= 0:
                raise SizingError(f"no operating point at {ct.name}: the reference's cascodes leave their sources "
                                  f"at {ref_x:.3f} and {sink_x:.3f} V (vbnc {vbnc:.3f} V)")
            vgs_ref = vgs_for_current(n, i_unit, *UNIT_N, ref_x, 0.0) - d("MB1")
            if max(abs(x - y) for x, y in zip(inner, (ref_x, sink_x))) < SETTLED_V:
                break
        if max(abs(x - y) for x, y in zip(before, (vbnc, ref_x, sink_x, vgs_ref))) < SETTLED_V:
            break
    i_bias_pc = M_SINK_PC * n.value("id", w=UNIT_N[0], l=UNIT_N[1], vgs=vgs_ref + d("MB4"), vds=vdd / 2, vsb=0)
    for _ in range(PASSES):
        before_pc = i_bias_pc
        vsg_pc, _ = stack_vgs(p, i_bias_pc, *BIAS_PC_DIODE, shift_bottom=d("MB5B"), shift_top=d("MB5"))
        i_bias_pc = M_SINK_PC * n.value("id", w=UNIT_N[0], l=UNIT_N[1], vgs=vgs_ref + d("MB4"), vds=vdd - vsg_pc,
                                        vsb=0)
        if abs(i_bias_pc - before_pc) < SETTLED_V * 1e-6:       # A: a thousandth of a picoampere
            break
    vbpc = vdd - vsg_pc
    # each device at its own operating point: the table read at VGS plus its shift
    reference = _op(n, *UNIT_N, vgs_ref + d("MB1"), ref_x, 0.0, M_REF_N)
    sink_p = _op(n, *UNIT_N, vgs_ref - sink_drop + d("MB2"), sink_x - sink_drop, sink_drop, m_sink_p)  # the upper
    diode_p = _op(p, *UNIT_P, vsg_p + d("MB3B"), diode_mid, 0.0, M_REF_P)    # MB3B, at the supply
    ref_cascode = _op(n, w_c, l_c, vbnc - ref_x + d("MB1C"), vgs_ref - ref_x, ref_x, m_c)
    sink_cascode = _op(n, w_s, l_s, vbnc - sink_x + d("MB2C"), vdd - vsg_p - sink_x, sink_x, m_s)
    sink_pc = _op(n, *UNIT_N, vgs_ref + d("MB4"), vbpc, 0.0, M_SINK_PC)
    source_nc = _op(p, SOURCE_NC[0], SOURCE_NC[1], vsg_p - nc_drop + d("MB6B"), vdd - vbnc - nc_drop, nc_drop,
                    SOURCE_NC[2])       # MB6B, the far one, whose VDS holds vbnc
    return Bias(vgs_ref, ref_x, vsg_p, vbpc, vbnc, i_bias_p, i_bias_pc, i_bias_nc, sink_x, reference, sink_p,
                diode_p, ref_cascode, sink_cascode, sink_pc, source_nc)


_LAST_NODES: dict[str, tuple[float, float, float]] = {}


def solve(choice: Choice, ct: CornerTables, wiring: dict[str, float], c_load: float,
          input_scale: float = 1.0, skew: Skew | None = None) -> CornerPrediction:
    """Operating point and figures at one corner. input_scale shrinks the input pair's width (the
    planted fault's reach: 0.25); skew shifts devices' VT (a mismatch sample's deviation, one
    source at a time in mismatch_spread)."""
    n, p, vdd = ct.nfet, ct.pfet, ct.vdd
    skew = skew or NO_SKEW
    d = skew.of
    vcm = vdd / 2.0
    input_w, input_l, input_nf = choice.input_w, choice.input_l, choice.input_nf
    cascode_n_w, cascode_n_l, cascode_n_nf = choice.cascode_n
    mirror_w, mirror_l, mirror_nf = choice.mirror
    bias = bias_point(ct, choice.m_sink_p, skew)
    vgs_reference, vsg_bias_p, vbpc, vbnc = bias.vgs_reference, bias.vsg_bias_p, bias.vbpc, bias.vbnc

    # signal path at rest, inputs and output at vcm: from the corner's last solution
    v_tail, v_fold, v_mirror = _LAST_NODES.get(ct.name, (0.25, vdd - 0.35, 0.15))
    input_fingers = input_nf * input_scale
    for _ in range(PASSES):
        before = (v_tail, v_fold, v_mirror)
        i_tail = choice.m_tail * _point(n, *UNIT_N, vgs_reference + d("M0"), v_tail, 0.0)["id"]
        i_input = i_tail / 2.0
        vgs_input = vgs_for_current(n, i_input / input_fingers, input_w, input_l, v_fold - v_tail, v_tail) - d("M1")
        # each step less the body effect, so that the passes settle in a few
        v_tail += (vcm - vgs_input - v_tail) / (1.0 + BODY_SLOPE)
        i_fold = choice.m_fold * _point(p, *UNIT_P, vsg_bias_p + d("M3"), vdd - v_fold, 0.0)["id"]
        i_cascode = i_fold - i_input
        if i_cascode <= 0 or v_tail <= 0:
            raise SizingError(f"cascode branch: no current left ({i_cascode * 1e6:.2f} uA) or no tail "
                              f"voltage ({v_tail:.3f} V) at {ct.name}")
        vsg_cascode_p = vgs_for_current(p, i_cascode / CASCODE_P[2], CASCODE_P[0], CASCODE_P[1],
                                        v_fold - vcm, vdd - v_fold) - d("M5")
        v_fold += (vbpc + vsg_cascode_p - v_fold) / (1.0 + BODY_SLOPE)
        vgs_mirror = vgs_for_current(n, i_cascode / mirror_nf, mirror_w, mirror_l, v_mirror, 0.0) - d("M9")
        v_casc_l = vgs_mirror
        vgs_cascode_n = vgs_for_current(n, i_cascode / cascode_n_nf, cascode_n_w, cascode_n_l, vcm - v_mirror,
                                        v_mirror) - d("M7")
        v_mirror += (vbnc - vgs_cascode_n - v_mirror) / (1.0 + BODY_SLOPE)
        if v_mirror <= 0 or v_fold >= vdd:
            raise SizingError(f"no operating point at {ct.name}: tail {v_tail:.3f} V, fold {v_fold:.3f} V, "
                              f"mirror {v_mirror:.3f} V")
        if max(abs(x - y) for x, y in zip(before, (v_tail, v_fold, v_mirror))) < SETTLED_V:
            break
    if input_scale == 1.0 and skew is NO_SKEW:
        _LAST_NODES[ct.name] = (v_tail, v_fold, v_mirror)

    # devices at the operating point, each at its VGS plus its shift
    input_pair = _op(n, input_w, input_l, vgs_input + d("M1"), v_fold - v_tail, v_tail, input_fingers)
    tail_source = _op(n, *UNIT_N, vgs_reference + d("M0"), v_tail, 0.0, choice.m_tail)
    fold_source = _op(p, *UNIT_P, vsg_bias_p + d("M3"), vdd - v_fold, 0.0, choice.m_fold)
    vsg_p_on = vsg_cascode_p + d("M5")
    cascode_p_out = _op(p, CASCODE_P[0], CASCODE_P[1], vsg_p_on, v_fold - vcm, vdd - v_fold, CASCODE_P[2])
    cascode_p_left = _op(p, CASCODE_P[0], CASCODE_P[1], vsg_p_on, v_fold - v_casc_l, vdd - v_fold, CASCODE_P[2])
    vgs_n_on = vgs_cascode_n + d("M7")
    cascode_n_out = _op(n, cascode_n_w, cascode_n_l, vgs_n_on, vcm - v_mirror, v_mirror, cascode_n_nf)
    cascode_n_left = _op(n, cascode_n_w, cascode_n_l, vgs_n_on, v_casc_l - v_mirror, v_mirror, cascode_n_nf)
    mirror = _op(n, mirror_w, mirror_l, vgs_mirror + d("M9"), v_mirror, 0.0, mirror_nf)
    # the mirror's small-signal gain: its output device's gm over its diode's, at the output's own shift
    mirror_gain = _point(n, mirror_w, mirror_l, vgs_mirror + d("M9") + skew.mirror, v_mirror, 0.0)["gm"] \
        * mirror_nf / mirror.gm

    # DC gain: cascoded impedances up and down; the pair's signal current shared at the folding
    # node with the node's own gds; half of it through the mirror
    r_fold = 1.0 / (input_pair.gds + fold_source.gds)
    y_cascode = cascode_p_out.gm + cascode_p_out.gmb + cascode_p_out.gds
    gm_eff = input_pair.gm * y_cascode / (y_cascode + input_pair.gds + fold_source.gds)
    r_up = r_fold + (1.0 + (cascode_p_out.gm + cascode_p_out.gmb) * r_fold) / cascode_p_out.gds
    r_mirror = 1.0 / mirror.gds
    r_down = r_mirror + (1.0 + (cascode_n_out.gm + cascode_n_out.gmb) * r_mirror) / cascode_n_out.gds
    r_out = r_up * r_down / (r_up + r_down)
    gain = gm_eff * r_out * 0.5 * (1.0 + mirror_gain)

    # poles: output (dominant), folding nodes, mirror node. A node's capacitance is the tables'
    # cgd, cgs and cgg and the junctions as drawn; the tables' cdb, a transcapacitance, is left out.
    w_cp, w_cn = CASCODE_P[0] * CASCODE_P[2], cascode_n_w * cascode_n_nf
    c_out = (c_load + cascode_p_out.cgd + junction(PFET, w_cp, vdd - vcm) + cascode_n_out.cgd
             + junction(NFET, w_cn, vcm) + wiring["out"])
    c_fold = (cascode_p_out.cgs + junction(PFET, w_cp, vdd - v_fold) + input_pair.cgd
              + junction(NFET, input_w * input_fingers, v_fold) + fold_source.cgd
              + junction(PFET, UNIT_P[0] * choice.m_fold, vdd - v_fold) + wiring["fold"])
    c_mirror = (2 * mirror.cgg + cascode_n_left.cgd + junction(NFET, w_cn, v_casc_l) + cascode_p_left.cgd
                + junction(PFET, w_cp, vdd - v_casc_l) + wiring["casc_l"])
    # the mirror's drains under the n cascodes: each cascode's source and the mirror's drain
    c_mir = (cascode_n_out.cgs + junction(NFET, w_cn, v_mirror) + mirror.cgd
             + junction(NFET, mirror_w * mirror_nf, v_mirror) + wiring["mir"])
    w_fold = (cascode_p_out.gm + cascode_p_out.gmb + cascode_p_out.gds) / c_fold
    w_mirror = mirror.gm / c_mirror
    w_mir = (cascode_n_out.gm + cascode_n_out.gmb + cascode_n_out.gds) / c_mir
    ugb, pm = _crossing(gm_eff, r_out, c_out, w_fold, (w_mirror, w_mir), mirror_gain)
    pm -= PM_LAYOUT_DEG

    # supply: the reference, the three bias branches, the two folding sources
    split = (("reference (ibias pin)", I_REF * 1e6), ("bias branch vbp (MB2, MB3)", bias.i_bias_p * 1e6),
             ("bias branch vbpc (MB4, MB5)", bias.i_bias_pc * 1e6),
             ("bias branch vbnc (MB6, MB7)", bias.i_bias_nc * 1e6),
             ("folding sources (tail and cascode branches)", 2 * i_fold * 1e6))
    supply = sum(i for _, i in split)

    sat = (("tail_source", tail_source.vds - tail_source.vdsat), ("input_pair", input_pair.vds - input_pair.vdsat),
           ("fold_source", fold_source.vds - fold_source.vdsat),
           ("cascode_p", min(cascode_p_out.vds - cascode_p_out.vdsat, cascode_p_left.vds - cascode_p_left.vdsat)),
           ("cascode_n", min(cascode_n_out.vds - cascode_n_out.vdsat, cascode_n_left.vds - cascode_n_left.vdsat)),
           ("mirror", mirror.vds - mirror.vdsat),
           ("bias_n_ref", bias.reference.vds - bias.reference.vdsat),
           ("bias_n_ref_cascode", bias.ref_cascode.vds - bias.ref_cascode.vdsat),
           ("bias_p_sink", bias.sink_p.vds - bias.sink_p.vdsat),
           ("bias_p_sink_cascode", bias.sink_cascode.vds - bias.sink_cascode.vdsat),
           ("bias_pc_sink", bias.sink_pc.vds - bias.sink_pc.vdsat),
           ("bias_nc_source", bias.source_nc.vds - bias.source_nc.vdsat))
    out_low = v_mirror + cascode_n_out.vdsat
    out_high = v_fold - cascode_p_out.vdsat

    # input-referred offset: pair, folding sources and mirror, each a pair of devices
    sigma_input = vt_sigma(NFET, input_w, input_l, input_fingers)
    sigma_fold = vt_sigma(PFET, *UNIT_P, choice.m_fold) * fold_source.gm / input_pair.gm
    sigma_mirror = vt_sigma(NFET, mirror_w, mirror_l, mirror_nf) * mirror.gm / input_pair.gm
    offset = math.sqrt(2.0) * math.sqrt(sigma_input ** 2 + sigma_fold ** 2 + sigma_mirror ** 2)

    nodes = (("tail", v_tail), ("fold", v_fold), ("casc_l", v_casc_l), ("mir", v_mirror), ("vbpc", vbpc),
             ("vbnc", vbnc), ("vbp", vdd - vsg_bias_p), ("ibias", vgs_reference), ("ref_x", bias.ref_x),
             ("sink_x", bias.sink_x))
    return CornerPrediction(
        corner=ct.name, dc_gain_db=20 * math.log10(gain), ugb_mhz=ugb / 1e6, phase_margin_deg=pm,
        supply_current_ua=supply, split_ua=split, gm_input_us=input_pair.gm * 1e6,
        gm_over_id_input=input_pair.gm / input_pair.i, vgs_input=vgs_input, f_fold_mhz=w_fold / 2 / math.pi / 1e6,
        f_mirror_mhz=w_mirror / 2 / math.pi / 1e6, out_low=out_low, out_high=out_high,
        offset_sigma_mv=offset * 1e3, sat_margin=sat, nodes=nodes, tail_ua=i_tail * 1e6,
        cascode_ua=i_cascode * 1e6, fold_share=gm_eff / input_pair.gm, start_up_vgs=vgs_reference - vbnc)


def _crossing(gm: float, r_out: float, c_out: float, w_fold: float, w_mirror: tuple[float, float],
              mirror_gain: float = 1.0) -> tuple[float, float]:
    """UGB (Hz) and phase margin (deg) of the output pole, the folding pole and the mirror's path;
    (0, 0) when the gain is under 1 at 1 kHz. w_mirror: the diode node's pole w_d and the pole w_c
    of the drains under the n cascodes (rad/s); mirror_gain: the mirror's low-frequency current
    gain (1 when its two devices match)."""
    w_diode, w_cascode = w_mirror

    # the diode closed through its cascode: gain / (1 + s/w_d + s^2/(w_d w_c))
    def through_mirror(s: complex) -> complex:
        mirrored = mirror_gain / (1 + s / w_diode + s * s / (w_diode * w_cascode))
        return 0.5 * (1.0 + mirrored)

    def response(f: float) -> complex:
        s = 2j * math.pi * f
        z_out = r_out / (1 + s * r_out * c_out)
        return gm * z_out / (1 + s / w_fold) * through_mirror(s)

    low, high = 1e3, 1e10
    if abs(response(low)) < 1.0:
        return 0.0, 0.0
    for _ in range(80):         # bisection on log f, a count
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > 1.0 else (low, middle)
    ugb = math.sqrt(low * high)
    s = 2j * math.pi * ugb
    # phase unwrapped from the output pole plus the non-dominant terms
    phase = (-math.degrees(math.atan(2 * math.pi * ugb * r_out * c_out))
             - math.degrees(math.atan(2 * math.pi * ugb / w_fold))
             + math.degrees(cmath.phase(through_mirror(s))))
    return ugb, 180.0 + phase


# SPREAD OVER MISMATCH: each source's VT shifted by its kit sigma, one at a time, summed in power

@dataclass(frozen=True)
class Source:
    """One mismatch source: a single device, a matched pair's common shift (its two devices'
    mean: variance sigma^2 / 2), or the mirror's gain (its output against its diode: variance
    2 sigma^2). A pair's difference moves the offset, and the AC figures only in second order."""
    name: str
    kind: str               # "device", "pair" or "mirror_gain"
    sigma_vt: float         # one device's sigma(VT), V

    @property
    def weight(self) -> float:
        return {"device": 1.0, "pair": 0.5, "mirror_gain": 2.0}[self.kind]


SPREAD_FIGURES = ("ugb_mhz", "phase_margin_deg", "dc_gain_db", "supply_current_ua", "cascode_ua")
PAIRED_ROLES = ("input_pair", "fold_source", "cascode_p", "cascode_n", "mirror")


def mismatch_sources(choice: Choice) -> tuple[Source, ...]:
    """Every device's mismatch as the kit draws it: sigma(VT) = A / sqrt(W L mult), one entry a
    single device, one a matched pair (under its first device's name), and the mirror's gain."""
    sources, seen = [], set()
    for dev in design_of(choice).devices:
        sigma = vt_sigma(dev.model, dev.w, dev.l, dev.m)
        if dev.role in PAIRED_ROLES:
            if dev.role not in seen:
                seen.add(dev.role)
                sources.append(Source(dev.name, "pair", sigma))
                if dev.role == "mirror":
                    sources.append(Source(dev.name, "mirror_gain", sigma))
        else:
            sources.append(Source(dev.name, "device", sigma))
    return tuple(sources)


@dataclass(frozen=True)
class Spread:
    """The predicted sigma of each SPREAD_FIGURES figure at one corner, and each source's share
    (figure -> ((source, its sigma contribution), ...), greatest first)."""
    sigma: tuple[tuple[str, float], ...]
    shares: tuple[tuple[str, tuple[tuple[str, float], ...]], ...]

    def of(self, figure: str) -> float:
        return dict(self.sigma)[figure]


def mismatch_spread(choice: Choice, ct: CornerTables, wiring: dict[str, float], c_load: float,
                    nominal: CornerPrediction) -> Spread:
    """Each source shifted by its own sigma(VT), the figures' changes summed in power with the
    source's weight. Linear: a sample's figure moves by the sum of its sources' moves."""
    moves: dict[str, list[tuple[str, float]]] = {f: [] for f in SPREAD_FIGURES}
    for src in mismatch_sources(choice):
        if src.kind == "mirror_gain":
            skew = Skew(mirror=src.sigma_vt)
        else:
            skew = Skew(vt=((src.name, src.sigma_vt),))
        moved = solve(choice, ct, wiring, c_load, skew=skew)
        label = src.name + (" gain" if src.kind == "mirror_gain" else "")
        for f in SPREAD_FIGURES:
            delta = getattr(moved, f) - getattr(nominal, f)
            moves[f].append((label, math.sqrt(src.weight) * abs(delta)))
    sigma = tuple((f, math.sqrt(sum(v * v for _, v in moves[f]))) for f in SPREAD_FIGURES)
    shares = tuple((f, tuple(sorted(moves[f], key=lambda item: -item[1]))) for f in SPREAD_FIGURES)
    return Spread(sigma, shares)


def with_spread(choice: Choice, ct: CornerTables, wiring: dict[str, float], c_load: float,
                pred: CornerPrediction) -> CornerPrediction:
    """The prediction with its predicted spread over mismatch."""
    from dataclasses import replace
    return replace(pred, spread=mismatch_spread(choice, ct, wiring, c_load, pred))


def shortfalls(pred: CornerPrediction, targets: OtaTargets) -> list[tuple[str, float, float]]:
    """(row, figure, bound) of each target this corner misses, margins included; with its predicted
    spread, each AC row SIGMAS sigma on its losing side (the UGB, phase margin and DC gain low, the
    supply current high) and the cascode branches SIGMAS sigma low."""
    gain_row = max(targets.dc_gain_min_db, 20 * math.log10(max(targets.a0_needed, 1.0)))
    gain_min = gain_row + GAIN_MARGIN_DB
    misses = []
    if pred.ugb_mhz < targets.ugb_min * (1 + UGB_MARGIN) / 1e6:
        misses.append(("ugb_mhz", pred.ugb_mhz, targets.ugb_min * (1 + UGB_MARGIN) / 1e6))
    if pred.phase_margin_deg < targets.phase_margin_min_deg + PM_MARGIN_DEG:
        misses.append(("phase_margin_deg", pred.phase_margin_deg, targets.phase_margin_min_deg + PM_MARGIN_DEG))
    if pred.dc_gain_db < gain_min:
        misses.append(("dc_gain_db", pred.dc_gain_db, gain_min))
    if pred.supply_current_ua > targets.supply_current_max * (1 - SUPPLY_MARGIN) * 1e6:
        misses.append(("supply_current_ua", pred.supply_current_ua, targets.supply_current_max * 1e6))
    for role, margin in pred.sat_margin:
        if margin < SAT_MARGIN:
            misses.append((f"saturation of {role}", margin, SAT_MARGIN))
    if not pred.start_up_vgs < START_UP_VGS_MAX:
        misses.append(("start-up MS1 off at rest (VGS)", pred.start_up_vgs, START_UP_VGS_MAX))
    if pred.spread is not None:
        for row, sign, bound in (
                ("ugb_mhz", -1, targets.ugb_min * (1 + UGB_MISMATCH_MARGIN) / 1e6),
                ("phase_margin_deg", -1, targets.phase_margin_min_deg + PM_MISMATCH_MARGIN_DEG),
                ("dc_gain_db", -1, gain_row + GAIN_MISMATCH_MARGIN_DB),
                ("supply_current_ua", +1, targets.supply_current_max * 1e6),
                ("cascode_ua", -1, CASCODE_FLOOR * pred.cascode_ua)):
            held = getattr(pred, row) + sign * SIGMAS * pred.sigma(row)
            if (held > bound) if sign > 0 else (held < bound):
                misses.append((f"{row} over mismatch", held, bound))
    return misses


# THE SEARCH AND THE DESIGN

@dataclass(frozen=True)
class Miss:
    """One target a candidate misses: the row's figure at a corner, its predicted value and the bound
    with its margin; pred is that corner's prediction (None when no operating point was found)."""
    row: str
    corner: str
    figure: float
    bound: float
    pred: CornerPrediction | None = None
    why: str = ""               # the solver's or the tables' message, when there is no figure

    def shortfall(self) -> float:
        """How far past its bound, as a share of the bound: candidates are compared by it."""
        if math.isnan(self.figure):
            return math.inf
        return abs(self.figure - self.bound) / max(abs(self.bound), 1e-12)


def evaluate(choice: Choice, corners: tuple[CornerTables, ...], targets: OtaTargets,
             wiring: dict[str, float]) -> tuple[tuple[CornerPrediction, ...], list[Miss]]:
    """Nominal predictions corner by corner, then each corner's spread over mismatch, stopping at
    the first corner with a shortfall. A point off the tables' grid is a miss with the tables' own
    message; it is never read at another bias."""
    from ..lut.table import OffGrid
    preds: list[CornerPrediction] = []
    for spread in (False, True):
        done: list[CornerPrediction] = []
        for k, ct in enumerate(corners):
            try:
                pred = with_spread(choice, ct, wiring, targets.c_load, preds[k]) if spread else \
                    solve(choice, ct, wiring, targets.c_load)
            except (SizingError, OffGrid) as exc:
                return tuple(done if spread else preds), [Miss("operating point", ct.name, math.nan, math.nan,
                                                              None, str(exc))]
            (done if spread else preds).append(pred)
            misses = [Miss(row, ct.name, fig, bound, pred) for row, fig, bound in shortfalls(pred, targets)]
            if misses:
                return tuple(done if spread else preds), misses
        if spread:
            preds = done
    return tuple(preds), []


def gm_over_id_ceiling(ct: CornerTables, w: float, l: float) -> float:
    """The greatest gm/ID of the input device along VGS (its weak-inversion peak), at a typical
    VDS and VSB of the pair, plus 5 %: no operating point of the pair does better."""
    at = {"l": l, "vsb": 0.2, "vds": 0.9}
    gm = np.asarray(ct.nfet._interpolate(ct.nfet.data["gm"], w, at), float)
    current = np.asarray(ct.nfet._interpolate(ct.nfet.data["id"], w, at), float)
    ok = current > 1e-12
    return 1.05 * float(np.max(gm[ok] / current[ok]))


def fold_finger_current(ct: CornerTables, m_sink_p: int) -> float:
    """One folding-source finger's current at the bias of m_sink_p (A), at a VDS of FOLD_VDS."""
    bias = bias_point(ct, m_sink_p)
    return ct.pfet.value("id", w=UNIT_P[0], l=UNIT_P[1], vgs=bias.vsg_bias_p, vds=FOLD_VDS, vsb=0.0)


def _wider_cannot_help(misses: list[Miss], slow: CornerPrediction, last_ugb: float | None, corner: str) -> bool:
    """Whether more input-pair fingers cannot mend a candidate's misses at the slow corner: its phase
    margin falls as the folding node grows, and once the UGB falls with width too (the folding
    node's load outgrowing the pair's gm/ID), a UGB short stays short."""
    rows = {m.row for m in misses if m.corner == corner}
    if "phase_margin_deg" in rows:
        return True
    return "ugb_mhz" in rows and last_ugb is not None and slow.ugb_mhz < last_ugb


def _only_mirror(misses: list[Miss]) -> bool:
    """Shortfalls that another cascode_n choice may mend: the mirror's and cascode_n's headroom."""
    return all(m.row.startswith(("saturation of cascode_n", "saturation of mirror")) for m in misses)


def binding_constraint(miss: Miss, targets: OtaTargets) -> str:
    """What stands in the way of the row a search ends on, in the circuit's terms."""
    budget = f"the supply current budget of {targets.supply_current_max * 1e6:g} uA"
    p = miss.pred
    if miss.row.endswith(" over mismatch"):
        row = miss.row[:-len(" over mismatch")]
        return {"supply_current_ua": f"{budget} against the spread of the mirrored currents, 3 sigma high",
                "ugb_mhz": "the cascode branches' current 3 sigma low, which lowers the folding pole and the UGB",
                "phase_margin_deg": "the cascode branches' current 3 sigma low, which lowers the folding pole"}.get(
                    row, f"the spread of the mirrored currents ({row})")
    if miss.row == "ugb_mhz":
        return (f"{budget}, which bounds the input pair's gm (ugb target {targets.ugb_min / 1e6:g} MHz "
                f"into {targets.c_load * 1e12:g} pF)")
    if miss.row == "phase_margin_deg" and p is not None:
        return (f"the non-dominant poles, folding node {p.f_fold_mhz:.0f} MHz and mirror "
                f"{p.f_mirror_mhz:.0f} MHz, against a UGB of {p.ugb_mhz:.1f} MHz "
                f"(one pole alone gives at most 90 deg)")
    if miss.row == "dc_gain_db":
        return "the output resistance of the cascoded branches at the lengths the search holds"
    if miss.row == "supply_current_ua":
        return f"{budget} against the current the other rows need"
    if miss.row.startswith("saturation of "):
        return f"the headroom of {miss.row[len('saturation of '):]} inside the supply of {miss.corner}"
    return f"no operating point: {miss.why}"


def size_choice(targets: OtaTargets, corners: tuple[CornerTables, ...], wiring: dict[str, float]
                ) -> tuple[Choice, tuple[CornerPrediction, ...]]:
    """The choice of least supply current that meets every target at every corner (of least
    input-pair area among those), with its predictions in the order of corners. When none meets
    every target, SizingError names the row the search ends on (MissRecord.ending), its corner,
    best figure and bound, and the constraint that binds it."""
    from ..lut.table import OffGrid
    order = tuple(sorted(corners, key=lambda ct: ct.vdd))      # slow corner first: it binds
    slow = order[0]
    ugb_need = targets.ugb_min * (1 + UGB_MARGIN)
    i_unit = I_REF / M_REF_N
    record = MissRecord()
    # levels of nominal folding current at the slow corner, least first: the supply current is
    # twice it plus the bias
    fingers = {}
    for m_sink in M_SINK_P_CHOICES:
        try:
            fingers[m_sink] = fold_finger_current(slow, m_sink)
        except (SizingError, OffGrid) as exc:    # no bias point at this reference current
            record.add([Miss("operating point", slow.name, math.nan, math.nan, None, str(exc))])
    levels = sorted((m_fold * finger, m_sink, m_fold) for m_sink, finger in fingers.items()
                    for m_fold in M_FOLD_CHOICES)
    tried = 0.0
    for i_fold, m_sink, m_fold in levels:
        if 2 * i_fold > targets.supply_current_max * (1 - SUPPLY_MARGIN):
            break       # the folding sources alone draw more than the row allows, and every later level more
        tried = i_fold
        found = []
        for i_cascode in CASCODE_CURRENTS:
            m_tail = 2 * round((i_fold - i_cascode) / i_unit)
            if m_tail < 2:
                continue
            for l in INPUT_L:
                for w in INPUT_WIDTHS:
                    ceiling = gm_over_id_ceiling(slow, w, l) * m_tail * i_unit / 2
                    if ceiling / (2 * math.pi * targets.c_load) < ugb_need:
                        # no solve: the UGB into the bare load at the pair's gm/ID ceiling
                        record.bounded(Miss("ugb_mhz", slow.name, ceiling / (2 * math.pi * targets.c_load) / 1e6,
                                            ugb_need / 1e6))
                        continue
                    last_ugb = None
                    for nf in INPUT_NF:
                        if w * nf > INPUT_WIDTH_MAX_UM:
                            break
                        for cascode_n in CASCODE_N_CHOICES:
                            choice = Choice(w, l, nf, m_tail, m_fold, cascode_n, m_sink)
                            preds, misses = evaluate(choice, order, targets, wiring)
                            if not misses:
                                found.append((w * l * nf, choice, preds))
                                break
                            record.add(misses)
                            if not _only_mirror(misses):
                                break
                        if not misses:
                            break       # a wider pair has more area
                        if preds and _wider_cannot_help(misses, preds[0], last_ugb, slow.name):
                            break       # nor can a wider pair mend what this one misses
                        last_ugb = preds[0].ugb_mhz if preds else None
        if found:
            _, choice, preds = min(found, key=lambda item: item[0])
            by_name = {p.corner: p for p in preds}
            return choice, tuple(by_name[ct.name] for ct in corners)
    miss, every = record.ending()
    which = "every candidate misses" if every else "the closest candidate misses"
    raise SizingError(f"no sizing up to {tried * 1e6:.4g} uA of folding current meets every target; "
                      f"{which} {miss.row}, at best {miss.figure:.4g} against {miss.bound:.4g} at {miss.corner} "
                      f"(the row with its margin); binding constraint: {binding_constraint(miss, targets)}")


class MissRecord:
    """The misses of a search: the rows that every solved candidate missed, each with its least
    shortfall, and the closest candidate's worst miss."""

    def __init__(self) -> None:
        self.common: set[str] | None = None       # rows missed by every solved candidate
        self.least: dict[str, Miss] = {}          # row -> its miss of least shortfall
        self.closest: Miss | None = None          # the worst miss of the closest candidate
        self.ceiling: Miss | None = None          # the best UGB bound of the candidates not solved

    def add(self, misses: list[Miss]) -> None:
        rows = {m.row for m in misses}
        if rows != {"operating point"}:        # a candidate with no operating point has no figures
            self.common = rows if self.common is None else self.common & rows
        for m in misses:
            if m.row not in self.least or m.shortfall() < self.least[m.row].shortfall():
                self.least[m.row] = m
        worst = max(misses, key=Miss.shortfall)
        if self.closest is None or worst.shortfall() < self.closest.shortfall():
            self.closest = worst

    def bounded(self, miss: Miss) -> None:
        if self.ceiling is None or miss.shortfall() < self.ceiling.shortfall():
            self.ceiling = miss

    def ending(self) -> tuple[Miss, bool]:
        """The miss a failed search ends on, and whether every candidate shares it: a row every
        solved candidate missed (the hardest of them), else the closest candidate's worst row."""
        if self.common is None:
            return (self.ceiling, True) if self.ceiling is not None else (self.closest, False)
        shared = [self.least[row] for row in self.common]
        if shared:
            return max(shared, key=Miss.shortfall), True
        return self.closest, False


def _dev(name, role, model, w, l, m, d, g, s, b) -> Device:
    return Device(name=name, role=role, model=model, w=w, l=l, m=m, d=d, g=g, s=s, b=b)


def design_of(choice: Choice) -> Design:
    cascode_n_w, cascode_n_l, cascode_n_nf = choice.cascode_n
    pair = (choice.input_w, choice.input_l)
    devices = (
        _dev("M1", "input_pair", NFET, *pair, choice.input_nf, "fold_l", "inp", "tail", "vss"),
        _dev("M2", "input_pair", NFET, *pair, choice.input_nf, "fold_r", "inn", "tail", "vss"),
        _dev("M0", "tail_source", NFET, *UNIT_N, choice.m_tail, "tail", "ibias", "vss", "vss"),
        _dev("M3", "fold_source", PFET, *UNIT_P, choice.m_fold, "fold_l", "vbp", "vdd", "vdd"),
        _dev("M4", "fold_source", PFET, *UNIT_P, choice.m_fold, "fold_r", "vbp", "vdd", "vdd"),
        _dev("M5", "cascode_p", PFET, *CASCODE_P, "casc_l", "vbpc", "fold_l", "vdd"),
        _dev("M6", "cascode_p", PFET, *CASCODE_P, "out", "vbpc", "fold_r", "vdd"),
        _dev("M7", "cascode_n", NFET, cascode_n_w, cascode_n_l, cascode_n_nf, "casc_l", "vbnc", "mir_l", "vss"),
        _dev("M8", "cascode_n", NFET, cascode_n_w, cascode_n_l, cascode_n_nf, "out", "vbnc", "mir_r", "vss"),
        _dev("M9", "mirror", NFET, *choice.mirror, "mir_l", "casc_l", "vss", "vss"),
        _dev("M10", "mirror", NFET, *choice.mirror, "mir_r", "casc_l", "vss", "vss"),
        _dev("MB1", "bias_n_ref", NFET, *UNIT_N, M_REF_N, "ref_x", "ibias", "vss", "vss"),
        _dev("MB1C", "bias_n_ref_cascode", NFET, *REF_CASCODE, "ibias", "vbnc", "ref_x", "vss"),
        _dev("MB2", "bias_p_sink", NFET, *UNIT_N, choice.m_sink_p, "sink_x", "ibias", "sink_mid", "vss"),
        _dev("MB2B", "bias_p_sink", NFET, *UNIT_N, choice.m_sink_p, "sink_mid", "ibias", "vss", "vss"),
        _dev("MB2C", "bias_p_sink_cascode", NFET, *SINK_P_CASCODE, "vbp", "vbnc", "sink_x", "vss"),
        _dev("MB3", "bias_p_diode", PFET, *UNIT_P, M_REF_P, "vbp", "vbp", "p_mid", "vdd"),
        _dev("MB3B", "bias_p_diode", PFET, *UNIT_P, M_REF_P, "p_mid", "vbp", "vdd", "vdd"),
        _dev("MB4", "bias_pc_sink", NFET, *UNIT_N, M_SINK_PC, "vbpc", "ibias", "vss", "vss"),
        _dev("MB5", "bias_pc_diode", PFET, *BIAS_PC_DIODE, 1, "vbpc", "vbpc", "pc_mid", "vdd"),
        _dev("MB5B", "bias_pc_diode", PFET, *BIAS_PC_DIODE, 1, "pc_mid", "vbpc", "vdd", "vdd"),
        _dev("MB6", "bias_nc_source", PFET, *SOURCE_NC, "nc_src", "vbp", "vdd", "vdd"),
        _dev("MB6B", "bias_nc_source", PFET, *SOURCE_NC, "vbnc", "vbp", "nc_src", "vdd"),
        _dev("MB7", "bias_nc_diode", NFET, *BIAS_NC_DIODE, 1, "vbnc", "vbnc", "nc_mid", "vss"),
        _dev("MB7B", "bias_nc_diode", NFET, *BIAS_NC_DIODE, 1, "nc_mid", "vbnc", "nc_low", "vss"),
        _dev("MB7C", "bias_nc_diode", NFET, *BIAS_NC_DIODE, 1, "nc_low", "vbnc", "vss", "vss"),
        _dev("MS1", "start_up", NFET, *START_UP, "vdd", "ibias", "vbnc", "vss"),
    )
    return Design(cell="ota", ports=("vdd", "vss", "inp", "inn", "out", "ibias"), devices=devices)


def corner_tables(spec, lut_dir) -> tuple[CornerTables, ...]:
    """The nfet_01v8 and pfet_01v8 tables of each specification corner's process, checked to be at
    that corner's temperature; TableError names the table and the command that rebuilds it."""
    from ..lut.table import TableError, load_table
    from ..spec import lut_corner, typical_corner
    typical = typical_corner(spec)
    out = []
    for corner in spec.corners:
        tables = {}
        for device in ("nfet_01v8", "pfet_01v8"):
            path = Path(lut_dir) / f"{device}_{corner.process}.npz"
            table = load_table(path, corner=lut_corner(spec, corner.process))
            if abs(table.header["temp_c"] - corner.temp) > 1e-9:
                raise TableError(f"{path}: built at {table.header['temp_c']} C, corner {corner.name} is at "
                                 f"{corner.temp:g} C; rebuild with `dunrake lut --devices {device} "
                                 f"--corners {corner.process}`")
            tables[device] = table
        out.append(CornerTables(corner.name, corner.vdd, corner.temp, tables["nfet_01v8"], tables["pfet_01v8"],
                                typical=corner.name == typical.name))
    return tuple(out)


def size_ota(targets: OtaTargets, corners: tuple[CornerTables, ...], wiring: dict[str, float] | None = None,
             wiring_source: str = "estimate", beta: float = 0.0) -> tuple[Design, Prediction]:
    wiring = dict(WIRE_ESTIMATE if wiring is None else wiring)
    choice, preds = size_choice(targets, corners, wiring)
    slow = min(corners, key=lambda ct: ct.vdd)
    quarter = solve(choice, slow, wiring, targets.c_load, input_scale=0.25)
    pred = Prediction(corners=preds, choice=choice, wiring=tuple(sorted(wiring.items())),
                      wiring_source=wiring_source, ugb_quarter_ss_mhz=quarter.ugb_mhz,
                      a0_needed=targets.a0_needed, beta=beta)
    return design_of(choice), pred


# THE PREDICTION, written twice: a markdown table for the designer and a JSON file of the
# figures under the names the benches print, which `dunrake bench` reads back

def _db(ratio: float) -> str:
    return f"{20 * math.log10(ratio):.1f}" if ratio > 0 else "-"


def prediction_table(pred: Prediction, design: Design, head: str) -> str:
    c = pred.choice
    lines = [f"<!-- {head} -->", "# OTA prediction table", "",
             "Figures predicted by `dunrake size ota` from the gm/ID tables (not a simulation): DC gain "
             "from gm and gds, UGB and phase margin from the output pole, the folding-node pole and the "
             "mirror's path (its diode closed through its cascode), less what the drawn layout takes off "
             f"the phase margin ({PM_LAYOUT_DEG:g} deg); wiring capacitance from the {pred.wiring_source} "
             "(" + ", ".join(f"{node} {cap * 1e15:.1f} fF" for node, cap in pred.wiring) + ").", "",
             f"Chosen: input pair {c.input_nf} x {c.input_w:g} um / {c.input_l:g} um each side, tail "
             f"{c.m_tail} fingers, folding sources {c.m_fold} fingers each from a reference of "
             f"{c.m_sink_p} stacked sink fingers (MB2 over MB2B), cascode_n {c.cascode_n[2]} x "
             f"{c.cascode_n[0]:g} um / {c.cascode_n[1]:g} um, mirror {c.mirror[2]} x {c.mirror[0]:g} um / "
             f"{c.mirror[1]:g} um. beta = {pred.beta:.5f}, "
             f"A0 needed for the DCV's gain error = {pred.a0_needed:g} "
             f"({_db(pred.a0_needed)} dB).",
             "",
             "| corner | dc_gain_db | ugb_mhz | phase_margin_deg | supply_current_ua | gm input uS | "
             "gm/ID input | VGS input V | fold pole MHz | mirror pole MHz | output range V | offset sigma mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        lines.append(f"| {p.corner} | {p.dc_gain_db:.1f} | {p.ugb_mhz:.2f} | {p.phase_margin_deg:.1f} | "
                     f"{p.supply_current_ua:.2f} | {p.gm_input_us:.1f} | {p.gm_over_id_input:.2f} | "
                     f"{p.vgs_input:.3f} | {p.f_fold_mhz:.0f} | {p.f_mirror_mhz:.0f} | "
                     f"{p.out_low:.2f} to {p.out_high:.2f} | {p.offset_sigma_mv:.2f} |")
    lines += ["", "Over mismatch: each device's VT shifted by its own sigma as the kit draws it (A_VT / sqrt(W L "
              "mult)), one device at a time, and the figures' moves summed in power: a matched pair's two devices "
              "together (half the variance of one), the mirror's output device against its diode as its current "
              "gain. Each row is held at every corner with its figure 3 sigma on its losing side: the "
              "*_mismatch rows hold every one of 30 samples at tt, the *_mismatch_corners rows at ss_1v62_85 and "
              "ff_1v98_m40.", "",
              "| corner | UGB MHz | sigma | - 3 sigma | PM deg | sigma | - 3 sigma | DC gain dB | sigma | - 3 sigma | "
              "supply uA | sigma | + 3 sigma | cascode uA | sigma | - 3 sigma |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        cells = []
        for figure, sign, digits in (("ugb_mhz", -1, 2), ("phase_margin_deg", -1, 1), ("dc_gain_db", -1, 1),
                                     ("supply_current_ua", +1, 2), ("cascode_ua", -1, 2)):
            value, sigma = getattr(p, figure), p.sigma(figure)
            cells += [f"{value:.{digits}f}", f"{sigma:.{digits + 1}f}", f"{value + 3 * sign * sigma:.{digits}f}"]
        lines.append(f"| {p.corner} | " + " | ".join(cells) + " |")
    lines += ["", "The greatest shares of each sigma (source, its sigma contribution), at each corner:", "",
              "| corner | figure | shares |", "|---|---|---|"]
    for p in pred.corners:
        for figure, shares in p.spread.shares:
            if figure in ("ugb_mhz", "phase_margin_deg", "supply_current_ua"):
                shown = ", ".join(f"{name} {value:.3g}" for name, value in shares[:4])
                lines.append(f"| {p.corner} | {figure} | {shown} |")
    lines += ["", f"Predicted UGB at the slow corner with the input pair at W/4 (the planted fault's reach): "
              f"{pred.ugb_quarter_ss_mhz:.2f} MHz.", "",
              "| supply current split, uA | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (name, _) in enumerate(pred.corners[0].split_ua):
        lines.append(f"| {name} | " + " | ".join(f"{p.split_ua[k][1]:.2f}" for p in pred.corners) + " |")
    lines.append("| total | " + " | ".join(f"{p.supply_current_ua:.2f}" for p in pred.corners) + " |")
    lines += ["", "| saturation margin VDS - Vdsat, V | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (role, _) in enumerate(pred.corners[0].sat_margin):
        lines.append(f"| {role} | " + " | ".join(f"{p.sat_margin[k][1]:.3f}" for p in pred.corners) + " |")
    lines += ["", "| node at rest, V | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (node, _) in enumerate(pred.corners[0].nodes):
        lines.append(f"| {node} | " + " | ".join(f"{p.nodes[k][1]:.3f}" for p in pred.corners) + " |")
    lines.append(f"| start-up MS1 VGS (ibias less vbnc), under {START_UP_VGS_MAX:g} V | "
                 + " | ".join(f"{p.start_up_vgs:.3f}" for p in pred.corners) + " |")
    lines += ["", "| device | role | W um (finger) | L um | m |", "|---|---|---|---|---|"]
    lines += [f"| {d.name} | {d.role} | {d.w:g} | {d.l:g} | {d.m} |" for d in design.devices]
    return "\n".join(lines) + "\n"


def write_prediction_json(path: Path, pred: Prediction, head: str) -> None:
    """The figures of each corner under the names the benches print."""
    corners = {p.corner: {"dc_gain_db": p.dc_gain_db, "ugb_mhz": p.ugb_mhz,
                          "phase_margin_deg": p.phase_margin_deg, "supply_current_ua": p.supply_current_ua,
                          "vgs_input_v": p.vgs_input, "gm_input_us": p.gm_input_us,
                          "offset_sigma_mv": p.offset_sigma_mv, "cascode_ua": p.cascode_ua,
                          "ugb_sigma_mhz": p.sigma("ugb_mhz"), "phase_margin_sigma_deg": p.sigma("phase_margin_deg"),
                          "dc_gain_sigma_db": p.sigma("dc_gain_db"), "supply_sigma_ua": p.sigma("supply_current_ua"),
                          "cascode_sigma_ua": p.sigma("cascode_ua")}
               for p in pred.corners}
    write_whole(path, json.dumps({"generated": head, "corners": corners}, indent=1) + "\n")


# THE NETLIST, its sections in the order a designer reads it
OTA_SECTIONS = (
    ("input pair and tail", ("input_pair", "tail_source")),
    ("folding sources and cascodes", ("fold_source", "cascode_p")),
    ("cascoded mirror load", ("cascode_n", "mirror")),
    ("bias from the reference current", ("bias_n_ref", "bias_n_ref_cascode", "bias_p_sink",
                                         "bias_p_sink_cascode", "bias_p_diode",
                                         "bias_pc_sink", "bias_pc_diode", "bias_nc_source",
                                         "bias_nc_diode")),
    ("start-up path", ("start_up",)),
)


def render_ota(design: Design, head: str, i_ref_ua: float) -> str:
    roles = {role for _, rs in OTA_SECTIONS for role in rs}
    unknown = [d.name for d in design.devices if d.role not in roles]
    if unknown:
        raise ValueError(f"devices with a role no netlist section holds: {unknown}")
    sections = [(title, [d for d in design.devices if d.role in rs]) for title, rs in OTA_SECTIONS]
    return template_env().get_template("ota.spice.j2").render(header=head, sections=sections,
                                                       i_ref_ua=f"{i_ref_ua:g}")


def size_command(block, request) -> int:
    """`dunrake size ota`: sizes the OTA of request.chip and writes, under build/NAME/, its design,
    netlist, prediction (markdown and JSON) and benches. 0 done, 1 a target no sizing reaches,
    2 input it can't use (a table or an extracted netlist)."""
    import sys

    from .. import netlist
    from ..bench.dcv import render_ota_dcv
    from ..bench.ota import render_ota_ac, render_ota_offset, render_ota_op, render_ota_startup
    from ..design import design_to_json
    from ..lut.table import TableError
    from ..sources import file_sha, sources_sha
    from ..spec import load_spec
    from ..theory import dcv as theory
    from .parasitics import ParasiticsError, ota_wiring

    chip = request.chip
    spec = load_spec(block.limits)
    out = Path("build") / chip.name
    inputs = {str(request.cfg): file_sha(request.cfg)}
    wiring, source = None, "estimate of the drawn layout's extraction (WIRE_ESTIMATE)"
    try:
        if request.extracted:
            extracted = out / "extracted" / "ota.spice"
            wiring = ota_wiring(extracted)
            source = f"extracted netlist {extracted}"
            inputs[str(extracted)] = file_sha(extracted)
        corners = corner_tables(spec, request.lut)
    except (TableError, ParasiticsError) as exc:
        print(f"dunrake size ota: {exc}", file=sys.stderr)
        return 2
    command = f"dunrake size ota --cfg {request.cfg}" + (" --extracted" if request.extracted else "")
    outputs = [out / "ota" / name for name in ("design.json", "ota.spice", "prediction.md", "prediction.json")]
    outputs += [out / "benches" / f"ota_{bench}.sp" for bench in ("ac", "op", "offset", "startup", "dcv")]
    key = stage_key(command, inputs, corners)
    stamp = out / "ota" / KEY_FILE
    if stamp.is_file() and stamp.read_text().strip() == key and all(path.is_file() for path in outputs):
        # the same configuration, tables and sources as the last run: its outputs stand
        print((out / "ota" / "prediction.md").read_text(), end="")
        print(f"dunrake size ota: up to date (key {key} in {stamp}); outputs kept")
        return 0
    targets = OtaTargets(
        vdd=chip.ota.vdd, c_load=chip.ota.c_load, ugb_min=chip.ota.ugb_min,
        dc_gain_min_db=chip.ota.dc_gain_min_db, phase_margin_min_deg=chip.ota.phase_margin_min_deg,
        supply_current_max=chip.ota.supply_current_max, a0_needed=theory.a0_needed(chip.dcv))
    try:
        design, pred = size_ota(targets, corners, wiring, source, theory.beta(chip.dcv))
    except SizingError as exc:
        print(f"dunrake size ota: {exc}", file=sys.stderr)
        return 1
    head = netlist.header(command, inputs, sources_sha())
    i_ref_ua = I_REF * 1e6
    table = prediction_table(pred, design, head)
    write_whole(out / "ota" / "design.json", design_to_json(design))
    netlist.write(out / "ota" / "ota.spice", render_ota(design, head, i_ref_ua))
    netlist.write(out / "ota" / "prediction.md", table)
    netlist.write(out / "benches" / "ota_ac.sp", render_ota_ac(head, chip.ota.c_load, i_ref_ua))
    netlist.write(out / "benches" / "ota_op.sp", render_ota_op(head, chip.ota.c_load, i_ref_ua))
    netlist.write(out / "benches" / "ota_offset.sp", render_ota_offset(head, chip.ota.c_load, i_ref_ua))
    netlist.write(out / "benches" / "ota_startup.sp", render_ota_startup(head, chip.ota.c_load, i_ref_ua))
    netlist.write(out / "benches" / "ota_dcv.sp", render_ota_dcv(head, chip, i_ref_ua))
    write_prediction_json(out / "ota" / "prediction.json", pred, head)
    write_whole(stamp, key + "\n")         # last: a run stopped before here leaves no key
    print(table)
    return 0


KEY_FILE = "size.key"


def stage_key(command: str, inputs: dict[str, str], corners: tuple[CornerTables, ...]) -> str:
    """The sizing's up-to-date key: its command, its input files' hashes, the dunrake sources' hash
    and the gm/ID tables' files, so that a change of any (a planted patch included) sizes again."""
    import hashlib

    from ..sources import file_sha, sources_sha
    tables = {str(t.path): file_sha(t.path) for ct in corners for t in (ct.nfet, ct.pfet)}
    text = json.dumps({"command": command, "inputs": inputs, "sources": sources_sha(), "tables": tables},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]
