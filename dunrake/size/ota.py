"""Sizing of the folded-cascode OTA from the gm/ID tables (architecture 5.6; design review R1, R2, R7).

Topology: NMOS input pair (input_pair) on a tail source (tail_source), PMOS folding current sources
(fold_source), PMOS cascodes (cascode_p), an NMOS wide-swing cascoded mirror (cascode_n over mirror),
single-ended output. One reference current into the ibias pin sets every current through mirrors of
unit devices; the bias branches make vbp, vbpc and vbnc inside the block.

For each candidate the operating point is solved at every specification corner from the tables of
that corner's process (nested fixed-point passes, a count), then the small-signal figures follow:
DC gain from gm and gds, UGB and phase margin from the output pole, the folding-node pole and the
mirror's pole-zero doublet, all capacitances from the tables plus the wiring estimates (or, with
--extracted, the wiring of the last extracted netlist). The sizing is power-optimal: it walks the
candidates in order of supply current and keeps the first that meets every binding AC row at every
corner with the stated margins, every device saturated. W is always nf x a tabulated finger width.
"""
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..design import Design, Device

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# ---- margins over the specification rows (R2: small, so the W/4 fault is caught)
UGB_MARGIN = 0.05               # UGB at least 1.05 x the row at every corner
PM_MARGIN_DEG = 3.0             # 5 % of the 60 deg row
GAIN_MARGIN_DB = 3.0            # 5 % of the 60 dB row
SAT_MARGIN = 0.05               # V: every device's VDS at least its Vdsat plus this, every corner
SUPPLY_MARGIN = 0.0             # the supply row is what the search minimises

# ---- wiring estimates before extraction (F), from the first-cut layout's extraction
WIRE_ESTIMATE = {"out": 10e-15, "fold": 15e-15, "casc_l": 12e-15}

# ---- the reference and the unit devices of the mirrors: (finger width um, length um)
I_REF = 1.0e-6                  # A into the ibias pin; one unit of every mirror
UNIT_N = (2.0, 1.0)             # reference diode, tail, bias sinks
UNIT_P = (2.0, 1.0)             # vbp diode, folding sources, vbnc source
CASCODE_P = (2.0, 0.5, 2)       # with its finger count
MIRROR = (2.0, 1.0, 2)
BIAS_PC_DIODE = (1.0, 4.0)      # long: vbpc a saturation voltage below the cascode's need
BIAS_NC_DIODE = (1.0, 4.0)      # long: lifts vbnc so the mirror keeps its VDS

# ---- the search space
INPUT_L = (0.5,)
INPUT_WIDTHS = (1.0, 2.0, 5.0)
INPUT_NF = tuple(range(2, 25, 2))           # even, for a common-centroid pair later
CASCODE_N_CHOICES = ((2.0, 0.5, 2), (5.0, 0.5, 2), (5.0, 0.35, 2), (5.0, 0.35, 4))
CASC_UNITS = (1, 2, 3, 4)                   # fold-source fingers above the input's half tail
M_FOLD_MAX = 14

# ---- kit mismatch (combined library, models_global.spice): sigma(VT) = A / sqrt(W L m), um
A_VT = {NFET: 3.356e-3, PFET: 5.856e-3}

PASSES = 12                     # fixed-point passes of the operating point (a count)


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


@dataclass(frozen=True)
class Choice:
    """What the search chooses; the rest of the Design follows from it."""
    input_w: float
    input_l: float
    input_nf: int
    m_tail: int
    m_fold: int
    cascode_n: tuple[float, float, int]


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


@dataclass(frozen=True)
class Prediction:
    corners: tuple[CornerPrediction, ...]
    choice: Choice
    wiring: tuple[tuple[str, float], ...]      # node -> wiring capacitance used, F
    wiring_source: str
    ugb_quarter_ss_mhz: float                  # predicted UGB at the slow corner, input pair at W/4
    a0_needed: float
    beta: float


# ------------------------------------------------------------------------------------------------
# table helpers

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
        ids = np.array([table.value("id", w=w, l=l, vgs=v, vds=v, vsb=vsb) for v in vgs_axis])
    else:
        ids = np.asarray(table._interpolate(table.data["id"], w, {"l": l, "vsb": vsb, "vds": vds}), float)
    if not ids[0] < i_finger < ids[-1]:
        raise SizingError(f"{table.device}: {i_finger:.3g} A a finger is off the table at w {w} l {l} "
                          f"vds {vds} vsb {vsb:.3f}")
    k = int(np.searchsorted(ids, i_finger))
    t = (i_finger - ids[k - 1]) / (ids[k] - ids[k - 1])
    return float(vgs_axis[k - 1] + t * (vgs_axis[k] - vgs_axis[k - 1]))


# ------------------------------------------------------------------------------------------------
# operating point and figures of one candidate at one corner

@dataclass(frozen=True)
class Bias:
    """The bias branches at one corner: they depend on the corner alone, not on the choice."""
    vgs_b: float        # reference diode MB1, the gate of the tail and the sinks
    vsg_b3: float       # PMOS diode MB3, the gate of the folding sources
    vbpc: float
    vbnc: float
    i_b2: float
    i_b4: float
    i_b6: float


_BIAS: dict[tuple, Bias] = {}


def bias_point(ct: CornerTables) -> Bias:
    """Solved once a corner (kept by the identity of its tables)."""
    key = (id(ct.nfet), id(ct.pfet), ct.name, ct.vdd)
    if key not in _BIAS:
        _BIAS[key] = _solve_bias(ct)
    return _BIAS[key]


def _solve_bias(ct: CornerTables) -> Bias:
    n, p, vdd = ct.nfet, ct.pfet, ct.vdd
    vgs_b = vgs_for_current(n, I_REF / 1, *UNIT_N, None, 0.0)
    # vbp: MB2 sinks from the PMOS diode MB3
    vsg_b3 = vgs_for_current(p, I_REF, *UNIT_P, None, 0.0)
    for _ in range(PASSES):
        i_b2 = n.value("id", w=UNIT_N[0], l=UNIT_N[1], vgs=vgs_b, vds=vdd - vsg_b3, vsb=0)
        vsg_b3 = vgs_for_current(p, i_b2, *UNIT_P, None, 0.0)
    # vbpc: MB4 sinks from the long PMOS diode MB5
    vsg_b5 = vgs_for_current(p, I_REF, *BIAS_PC_DIODE, None, 0.0)
    for _ in range(PASSES):
        i_b4 = n.value("id", w=UNIT_N[0], l=UNIT_N[1], vgs=vgs_b, vds=vdd - vsg_b5, vsb=0)
        vsg_b5 = vgs_for_current(p, i_b4, *BIAS_PC_DIODE, None, 0.0)
    vbpc = vdd - vsg_b5
    # vbnc: MB6 sources into the long NMOS diode MB7
    vgs_b7 = vgs_for_current(n, I_REF, *BIAS_NC_DIODE, None, 0.0)
    for _ in range(PASSES):
        i_b6 = p.value("id", w=UNIT_P[0], l=UNIT_P[1], vgs=vsg_b3, vds=vdd - vgs_b7, vsb=0)
        vgs_b7 = vgs_for_current(n, i_b6, *BIAS_NC_DIODE, None, 0.0)
    vbnc = vgs_b7

    return Bias(vgs_b, vsg_b3, vbpc, vbnc, i_b2, i_b4, i_b6)


def solve(choice: Choice, ct: CornerTables, wiring: dict[str, float], c_load: float,
          input_scale: float = 1.0) -> CornerPrediction:
    """Operating point and figures at one corner. input_scale shrinks the input pair's width (the
    planted fault's reach: 0.25)."""
    n, p, vdd = ct.nfet, ct.pfet, ct.vdd
    vcm = vdd / 2.0
    in_w, in_l, in_nf = choice.input_w, choice.input_l, choice.input_nf
    cn_w, cn_l, cn_nf = choice.cascode_n

    bias = bias_point(ct)
    vgs_b, vsg_b3, vbpc, vbnc = bias.vgs_b, bias.vsg_b3, bias.vbpc, bias.vbnc
    i_b2, i_b4, i_b6 = bias.i_b2, bias.i_b4, bias.i_b6

    # signal path, at rest: inputs at vcm, output at vcm (the AC bench's servo)
    v_tail, v_fold, v_mir, v_casc = 0.25, vdd - 0.3, 0.15, 0.6
    in_nf_eff = in_nf * input_scale
    for _ in range(PASSES):
        i_tail = choice.m_tail * _point(n, *UNIT_N, vgs_b, v_tail, 0.0)["id"]
        i_in = i_tail / 2.0
        vgs_in = vgs_for_current(n, i_in / in_nf_eff, in_w, in_l, v_fold - v_tail,
                                 v_tail)
        v_tail = vcm - vgs_in
        i_fold = choice.m_fold * _point(p, *UNIT_P, vsg_b3, vdd - v_fold, 0.0)["id"]
        i_c = i_fold - i_in
        if i_c <= 0:
            raise SizingError(f"cascode branch: no current left ({i_c * 1e6:.2f} uA) at {ct.name}")
        vsg_5 = vgs_for_current(p, i_c / CASCODE_P[2], CASCODE_P[0], CASCODE_P[1],
                                v_fold - vcm, vdd - v_fold)
        v_fold = vbpc + vsg_5
        vgs_9 = vgs_for_current(n, i_c / MIRROR[2], MIRROR[0], MIRROR[1], v_mir, 0.0)
        v_casc = vgs_9
        vgs_7 = vgs_for_current(n, i_c / cn_nf, cn_w, cn_l, vcm - v_mir, v_mir)
        v_mir = vbnc - vgs_7
        if v_mir <= 0 or v_tail <= 0 or v_fold >= vdd:
            raise SizingError(f"no operating point at {ct.name}: tail {v_tail:.3f} V, fold {v_fold:.3f} V, "
                              f"mirror {v_mir:.3f} V")

    # devices at the operating point (right side carries the output; left side mirrors it)
    m_in = _op(n, in_w, in_l, vgs_in, v_fold - v_tail, v_tail, in_nf_eff)
    m_tail = _op(n, *UNIT_N, vgs_b, v_tail, 0.0, choice.m_tail)
    m_fold = _op(p, *UNIT_P, vsg_b3, vdd - v_fold, 0.0, choice.m_fold)
    m_cp_r = _op(p, CASCODE_P[0], CASCODE_P[1], vsg_5, v_fold - vcm,
                 vdd - v_fold, CASCODE_P[2])
    m_cp_l = _op(p, CASCODE_P[0], CASCODE_P[1], vsg_5, v_fold - v_casc,
                 vdd - v_fold, CASCODE_P[2])
    m_cn = _op(n, cn_w, cn_l, vgs_7, vcm - v_mir, v_mir, cn_nf)
    m_cn_l = _op(n, cn_w, cn_l, vgs_7, v_casc - v_mir, v_mir, cn_nf)
    m_mir = _op(n, MIRROR[0], MIRROR[1], vgs_9, v_mir, 0.0, MIRROR[2])

    # DC gain: cascoded up and down impedances at the output
    r_fold = 1.0 / (m_in.gds + m_fold.gds)
    r_up = r_fold + (1.0 + (m_cp_r.gm + m_cp_r.gmb) * r_fold) / m_cp_r.gds
    r_mir = 1.0 / m_mir.gds
    r_down = r_mir + (1.0 + (m_cn.gm + m_cn.gmb) * r_mir) / m_cn.gds
    r_out = r_up * r_down / (r_up + r_down)
    gain = m_in.gm * r_out

    # poles: output (dominant), folding nodes, mirror node (its doublet on the left path)
    c_out = c_load + m_cp_r.cdb + m_cp_r.cgd + m_cn.cdb + m_cn.cgd + wiring["out"]
    c_fold = (m_cp_r.cgg - m_cp_r.cgd) + m_in.cdb + m_in.cgd + m_fold.cdb + m_fold.cgd + wiring["fold"]
    c_mirror = 2 * m_mir.cgg + m_cn_l.cdb + m_cn_l.cgd + m_cp_l.cdb + m_cp_l.cgd + wiring["casc_l"]
    w_fold = (m_cp_r.gm + m_cp_r.gmb + m_cp_r.gds) / c_fold
    w_mir = m_mir.gm / c_mirror

    def response(f: float) -> complex:
        s = 2j * math.pi * f
        z_out = r_out / (1 + s * r_out * c_out)
        fold = 1.0 / (1 + s / w_fold)
        return m_in.gm * z_out * fold * 0.5 * (1.0 + 1.0 / (1 + s / w_mir))

    lo, hi = 1e3, 1e10
    if abs(response(lo)) < 1.0:
        ugb, pm = 0.0, 0.0
    else:
        for _ in range(80):         # bisection on log f, a count
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if abs(response(mid)) > 1.0 else (lo, mid)
        ugb = math.sqrt(lo * hi)
        # phase unwrapped from the output pole plus the non-dominant terms
        s = 2j * math.pi * ugb
        phase = (-math.degrees(math.atan(2 * math.pi * ugb * r_out * c_out))
                 - math.degrees(math.atan(2 * math.pi * ugb / w_fold))
                 + math.degrees(cmath.phase(0.5 * (1.0 + 1.0 / (1 + s / w_mir)))))
        pm = 180.0 + phase

    # supply: the reference, the three bias branches, the two folding sources
    split = (("reference (ibias pin)", I_REF * 1e6), ("bias branch vbp (MB2, MB3)", i_b2 * 1e6),
             ("bias branch vbpc (MB4, MB5)", i_b4 * 1e6), ("bias branch vbnc (MB6, MB7)", i_b6 * 1e6),
             ("folding sources (tail and cascode branches)", 2 * i_fold * 1e6))
    supply = sum(i for _, i in split)

    sat = (("tail_source", m_tail.vds - m_tail.vdsat), ("input_pair", m_in.vds - m_in.vdsat),
           ("fold_source", m_fold.vds - m_fold.vdsat), ("cascode_p", min(m_cp_r.vds - m_cp_r.vdsat,
                                                                         m_cp_l.vds - m_cp_l.vdsat)),
           ("cascode_n", min(m_cn.vds - m_cn.vdsat, m_cn_l.vds - m_cn_l.vdsat)),
           ("mirror", m_mir.vds - m_mir.vdsat))
    out_low = v_mir + m_cn.vdsat
    out_high = v_fold - m_cp_r.vdsat

    # input-referred offset: pair, folding sources and mirror, each a pair of devices
    s_in = A_VT[NFET] / math.sqrt(in_w * in_l * in_nf_eff)
    s_fold = A_VT[PFET] / math.sqrt(UNIT_P[0] * UNIT_P[1] * choice.m_fold) * m_fold.gm / m_in.gm
    s_mir = A_VT[NFET] / math.sqrt(MIRROR[0] * MIRROR[1] * MIRROR[2]) * m_mir.gm / m_in.gm
    offset = math.sqrt(2.0) * math.sqrt(s_in ** 2 + s_fold ** 2 + s_mir ** 2)

    nodes = (("tail", v_tail), ("fold", v_fold), ("casc_l", v_casc), ("mir", v_mir), ("vbpc", vbpc),
             ("vbnc", vbnc), ("vbp", vdd - vsg_b3), ("ibias", vgs_b))
    return CornerPrediction(
        corner=ct.name, dc_gain_db=20 * math.log10(gain), ugb_mhz=ugb / 1e6, phase_margin_deg=pm,
        supply_current_ua=supply, split_ua=split, gm_input_us=m_in.gm * 1e6,
        gm_over_id_input=m_in.gm / m_in.i, vgs_input=vgs_in, f_fold_mhz=w_fold / 2 / math.pi / 1e6,
        f_mirror_mhz=w_mir / 2 / math.pi / 1e6, out_low=out_low, out_high=out_high,
        offset_sigma_mv=offset * 1e3, sat_margin=sat, nodes=nodes)


def shortfalls(pred: CornerPrediction, targets: OtaTargets) -> list[tuple[str, float, float]]:
    """(row, figure, bound) of each target this corner misses, margins included."""
    gain_min = max(targets.dc_gain_min_db, 20 * math.log10(max(targets.a0_needed, 1.0))) + GAIN_MARGIN_DB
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
    return misses


# ------------------------------------------------------------------------------------------------
# the search and the Design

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
    """Predictions corner by corner, stopping at the first corner with a shortfall. A point off
    the tables' grid is a miss with the tables' own message; it is never read at another bias."""
    from ..lut.table import OffGrid
    preds: list[CornerPrediction] = []
    for ct in corners:
        try:
            pred = solve(choice, ct, wiring, targets.c_load)
        except (SizingError, OffGrid) as exc:
            return tuple(preds), [Miss("operating point", ct.name, math.nan, math.nan, None, str(exc))]
        preds.append(pred)
        misses = [Miss(row, ct.name, fig, bound, pred) for row, fig, bound in shortfalls(pred, targets)]
        if misses:
            return tuple(preds), misses
    return tuple(preds), []


def gm_over_id_ceiling(ct: CornerTables, w: float, l: float) -> float:
    """The greatest gm/ID of the input device along VGS (its weak-inversion peak), at a typical
    VDS and VSB of the pair, plus 5 %: no operating point of the pair does better."""
    at = {"l": l, "vsb": 0.2, "vds": 0.9}
    gm = np.asarray(ct.nfet._interpolate(ct.nfet.data["gm"], w, at), float)
    current = np.asarray(ct.nfet._interpolate(ct.nfet.data["id"], w, at), float)
    ok = current > 1e-12
    return 1.05 * float(np.max(gm[ok] / current[ok]))


def _only_mirror(misses: list[Miss]) -> bool:
    """Shortfalls that another cascode_n choice may mend: the mirror's and cascode_n's headroom."""
    return all(m.row.startswith(("saturation of cascode_n", "saturation of mirror")) for m in misses)


def binding_constraint(miss: Miss, targets: OtaTargets) -> str:
    """What stands in the way of the row a search ends on, in the circuit's terms."""
    budget = f"the supply current budget of {targets.supply_current_max * 1e6:g} uA"
    p = miss.pred
    if miss.row == "ugb_mhz":
        return (f"{budget}, which bounds the input pair's gm (ugb target {targets.ugb_min / 1e6:g} MHz "
                f"into {targets.c_load * 1e12:g} pF)")
    if miss.row == "phase_margin_deg" and p is not None:
        return (f"the non-dominant poles, folding node {p.f_fold_mhz:.0f} MHz and mirror {p.f_mirror_mhz:.0f} MHz, "
                f"against a UGB of {p.ugb_mhz:.1f} MHz (one pole alone gives at most 90 deg)")
    if miss.row == "dc_gain_db":
        return "the output resistance of the cascoded branches at the lengths the search holds"
    if miss.row == "supply_current_ua":
        return f"{budget} against the current the other rows need"
    if miss.row.startswith("saturation of "):
        return f"the headroom of {miss.row[len('saturation of '):]} inside the supply of {miss.corner}"
    return f"no operating point: {miss.why}"


def size_choice(targets: OtaTargets, corners: tuple[CornerTables, ...], wiring: dict[str, float]
                ) -> tuple[Choice, tuple[CornerPrediction, ...]]:
    """The choice of least supply current that meets every target at every corner; among the
    choices of that current, the one of least input-pair area. Choices are walked in order of
    folding-source fingers (the supply current); a tail that cannot reach the UGB even at the
    pair's gm/ID ceiling is skipped without solving. When none meets every target, SizingError
    names the row the search ends on (MissRecord.ending), its corner, best figure and bound, and
    the constraint that binds it."""
    order = tuple(sorted(corners, key=lambda ct: ct.vdd))      # slow corner first: it binds
    slow = order[0]
    ugb_need = targets.ugb_min * (1 + UGB_MARGIN)
    record = MissRecord()
    for m_fold in range(2, M_FOLD_MAX + 1):
        found = []
        for casc in CASC_UNITS:
            m_tail = 2 * (m_fold - casc)
            if m_tail < 2:
                continue
            for l in INPUT_L:
                for w in INPUT_WIDTHS:
                    ceiling = gm_over_id_ceiling(slow, w, l) * m_tail * I_REF / 2
                    if ceiling / (2 * math.pi * targets.c_load) < ugb_need:
                        # no solve: the UGB into the bare load at the pair's gm/ID ceiling
                        record.bounded(Miss("ugb_mhz", slow.name, ceiling / (2 * math.pi * targets.c_load) / 1e6,
                                            ugb_need / 1e6))
                        continue
                    for nf in INPUT_NF:
                        for cascode_n in CASCODE_N_CHOICES:
                            choice = Choice(w, l, nf, m_tail, m_fold, cascode_n)
                            preds, misses = evaluate(choice, order, targets, wiring)
                            if not misses:
                                found.append((w * l * nf, choice, preds))
                                break
                            record.add(misses)
                            if not _only_mirror(misses):
                                break
        if found:
            _, choice, preds = min(found, key=lambda item: item[0])
            by_name = {p.corner: p for p in preds}
            return choice, tuple(by_name[ct.name] for ct in corners)
    miss, every = record.ending()
    which = "every candidate misses" if every else "the closest candidate misses"
    raise SizingError(f"no sizing up to {M_FOLD_MAX} folding-source fingers meets every target; {which} "
                      f"{miss.row}, at best {miss.figure:.4g} against {miss.bound:.4g} at {miss.corner} "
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
    cn_w, cn_l, cn_nf = choice.cascode_n
    pair = (choice.input_w, choice.input_l)
    devices = (
        _dev("M1", "input_pair", NFET, *pair, choice.input_nf, "fold_l", "inp", "tail", "vss"),
        _dev("M2", "input_pair", NFET, *pair, choice.input_nf, "fold_r", "inn", "tail", "vss"),
        _dev("M0", "tail_source", NFET, *UNIT_N, choice.m_tail, "tail", "ibias", "vss", "vss"),
        _dev("M3", "fold_source", PFET, *UNIT_P, choice.m_fold, "fold_l", "vbp", "vdd", "vdd"),
        _dev("M4", "fold_source", PFET, *UNIT_P, choice.m_fold, "fold_r", "vbp", "vdd", "vdd"),
        _dev("M5", "cascode_p", PFET, *CASCODE_P, "casc_l", "vbpc", "fold_l", "vdd"),
        _dev("M6", "cascode_p", PFET, *CASCODE_P, "out", "vbpc", "fold_r", "vdd"),
        _dev("M7", "cascode_n", NFET, cn_w, cn_l, cn_nf, "casc_l", "vbnc", "mir_l", "vss"),
        _dev("M8", "cascode_n", NFET, cn_w, cn_l, cn_nf, "out", "vbnc", "mir_r", "vss"),
        _dev("M9", "mirror", NFET, *MIRROR, "mir_l", "casc_l", "vss", "vss"),
        _dev("M10", "mirror", NFET, *MIRROR, "mir_r", "casc_l", "vss", "vss"),
        _dev("MB1", "bias_n_diode", NFET, *UNIT_N, 1, "ibias", "ibias", "vss", "vss"),
        _dev("MB2", "bias_p_sink", NFET, *UNIT_N, 1, "vbp", "ibias", "vss", "vss"),
        _dev("MB3", "bias_p_diode", PFET, *UNIT_P, 1, "vbp", "vbp", "vdd", "vdd"),
        _dev("MB4", "bias_pc_sink", NFET, *UNIT_N, 1, "vbpc", "ibias", "vss", "vss"),
        _dev("MB5", "bias_pc_diode", PFET, *BIAS_PC_DIODE, 1, "vbpc", "vbpc", "vdd", "vdd"),
        _dev("MB6", "bias_nc_source", PFET, *UNIT_P, 1, "vbnc", "vbp", "vdd", "vdd"),
        _dev("MB7", "bias_nc_diode", NFET, *BIAS_NC_DIODE, 1, "vbnc", "vbnc", "vss", "vss"),
    )
    return Design(cell="ota", ports=("vdd", "vss", "inp", "inn", "out", "ibias"), devices=devices)


def corner_tables(spec, lut_dir) -> tuple[CornerTables, ...]:
    """The nfet_01v8 and pfet_01v8 tables of each specification corner's process, checked to be at
    that corner's temperature; TableError names the table and the command that rebuilds it."""
    from ..lut.table import TableError, load_table
    from ..spec import lut_corner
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
        out.append(CornerTables(corner.name, corner.vdd, corner.temp, tables["nfet_01v8"], tables["pfet_01v8"]))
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
