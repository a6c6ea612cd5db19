"""First-cut sizing of the folded-cascode OTA by hand calculation (architecture 5.6, design review R1).

Topology: NMOS input pair (input_pair) on a tail source (tail_source), PMOS folding current sources
(fold_source), PMOS cascodes (cascode_p), an NMOS wide-swing cascoded mirror (cascode_n over mirror),
single-ended output. One reference current into the ibias pin sets every current through mirrors of
unit devices; the bias branches make vbp, vbpc and vbnc inside the block.

The input pair is sized from the UGB target by a closed-form gm/ID estimate (the EKV interpolation
gm/ID = 2 / (n U_T (1 + sqrt(1 + 4 IC)))) at the slow corner's temperature, where it binds. The other
roles take unit sizes chosen for headroom; the gm/ID tables of the next issue replace both.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..design import Design, Device

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
K_OVER_Q = 8.617333e-5          # V/K

# ---- closed-form device estimates (fitted once to ngspice op points of nfet_01v8 L 0.5 um and
# pfet_01v8 L 1 um in this first cut; the gm/ID tables replace them)
SLOPE_N = 1.3                   # subthreshold slope factor, both devices
I_SPEC_N = 0.30e-6              # A per square: 2 n mu Cox U_T^2, nfet_01v8
I_SPEC_P = 0.15e-6              # A per square, pfet_01v8
EARLY_N = 6.0                   # V per um of L
EARLY_P = 12.0                  # V per um of L
COX = 8.4e-3                    # F/m2 (8.4 fF/um2), 1.8 V gate oxide
C_JUNCTION_PER_W = 1.0e-9       # F/m (1 fF per um of width), drain junction and overlap

# ---- design choices of the first cut
I_REF = 1.0e-6                  # reference current into the ibias pin, one unit of every mirror
IC_INPUT = 0.4                  # input pair inversion coefficient: moderate inversion
L_INPUT = 0.5                   # um
FINGER_INPUT = 5.0              # um, one finger of the input pair
UGB_MARGIN = 0.10               # over the ugb row, for the layout's parasitics and mismatch
C_OUT_PARASITIC = 0.10e-12      # output node: cascode drains and wiring, before extraction
I_CASCODE_MIN = 1.5e-6          # least current in each cascode branch, for the folding pole
K_TAIL = 0.94                   # tail at its low VDS carries 6 % less than its diode (ngspice, tt)
K_FOLD = 0.973                  # a folding source carries 2.7 % less than its diode (ngspice, tt)
N_BIAS_BRANCHES = 3             # branches making vbp, vbpc and vbnc, one unit current each

# role: (model, finger width um, length um) of the devices sized by headroom in this cut
UNIT_N = (NFET, 2.0, 1.0)       # NMOS mirror unit: reference diode, tail, bias sinks
UNIT_P = (PFET, 2.0, 1.0)       # PMOS mirror unit: vbp diode, folding sources, vbnc source
CASCODE_P = (PFET, 4.0, 0.5)
CASCODE_N = (NFET, 4.0, 0.5)
MIRROR = (NFET, 2.0, 1.0, 2)    # with its finger count
BIAS_PC_DIODE = (PFET, 1.0, 4.0)   # long: drops vbpc a saturation voltage below the cascode's need
BIAS_NC_DIODE = (NFET, 1.0, 8.0)   # long: lifts vbnc so the mirror keeps its VDS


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


@dataclass(frozen=True)
class CornerPrediction:
    corner: str
    temp: float
    gm_over_id_input: float
    gm_input: float             # S
    dc_gain_db: float
    ugb_mhz: float
    phase_margin_deg: float
    supply_current_ua: float


@dataclass(frozen=True)
class Prediction:
    corners: tuple[CornerPrediction, ...]
    split_ua: tuple[tuple[str, float], ...]   # (branch, current in uA), reference current included
    c_total: float                            # F, load plus output parasitic estimate
    i_input: float                            # A, each input device


def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + 273.15)


def gm_over_id(ic: float, temp_c: float, slope: float = SLOPE_N) -> float:
    """EKV interpolation of gm/ID (1/V) at inversion coefficient ic."""
    return 2.0 / (slope * thermal_voltage(temp_c) * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def ugb_hz(gm: float, c_total: float) -> float:
    return gm / (2.0 * math.pi * c_total)


def _dev(name, role, spec, m, d, g, s, b) -> Device:
    model, w, l = spec[:3]
    return Device(name=name, role=role, model=model, w=w, l=l, m=m, d=d, g=g, s=s, b=b)


def size_ota(targets: OtaTargets, corners: tuple[tuple[str, float], ...], slow_temp: float
             ) -> tuple[Design, Prediction]:
    """Size the OTA for the targets. corners: (name, temp C) of the specification corners;
    slow_temp: temperature of the slow corner, where the UGB binds."""
    c_total = targets.c_load + C_OUT_PARASITIC
    gm_target = 2.0 * math.pi * targets.ugb_min * (1.0 + UGB_MARGIN) * c_total
    i_input_needed = gm_target / gm_over_id(IC_INPUT, slow_temp)

    m_tail = math.ceil(2.0 * i_input_needed / (I_REF * K_TAIL))
    i_input = m_tail * I_REF * K_TAIL / 2.0
    m_fold = math.ceil((i_input + I_CASCODE_MIN) / (I_REF * K_FOLD))
    i_fold = m_fold * I_REF * K_FOLD
    w_input = i_input / (I_SPEC_N * IC_INPUT) * L_INPUT
    m_input = math.ceil(w_input / FINGER_INPUT)

    split = (("reference (ibias pin)", I_REF * 1e6),
             ("bias branches vbp, vbpc, vbnc", N_BIAS_BRANCHES * I_REF * 1e6),
             ("folding sources (tail and cascode branches)", 2.0 * i_fold * 1e6))
    supply = sum(i for _, i in split) * 1e-6
    if supply > targets.supply_current_max:
        raise SizingError(
            f"supply_current: {supply * 1e6:.2f} uA needed for ugb {targets.ugb_min / 1e6:g} MHz "
            f"exceeds {targets.supply_current_max * 1e6:g} uA; limiting constraint: input pair gm at "
            f"IC {IC_INPUT} at {slow_temp:g} C")

    input_pair = (NFET, FINGER_INPUT, L_INPUT)
    devices = (
        _dev("M1", "input_pair", input_pair, m_input, "fold_l", "inp", "tail", "vss"),
        _dev("M2", "input_pair", input_pair, m_input, "fold_r", "inn", "tail", "vss"),
        _dev("M0", "tail_source", UNIT_N, m_tail, "tail", "ibias", "vss", "vss"),
        _dev("M3", "fold_source", UNIT_P, m_fold, "fold_l", "vbp", "vdd", "vdd"),
        _dev("M4", "fold_source", UNIT_P, m_fold, "fold_r", "vbp", "vdd", "vdd"),
        _dev("M5", "cascode_p", CASCODE_P, 1, "casc_l", "vbpc", "fold_l", "vdd"),
        _dev("M6", "cascode_p", CASCODE_P, 1, "out", "vbpc", "fold_r", "vdd"),
        _dev("M7", "cascode_n", CASCODE_N, 1, "casc_l", "vbnc", "mir_l", "vss"),
        _dev("M8", "cascode_n", CASCODE_N, 1, "out", "vbnc", "mir_r", "vss"),
        _dev("M9", "mirror", MIRROR, MIRROR[3], "mir_l", "casc_l", "vss", "vss"),
        _dev("M10", "mirror", MIRROR, MIRROR[3], "mir_r", "casc_l", "vss", "vss"),
        _dev("MB1", "bias_n_diode", UNIT_N, 1, "ibias", "ibias", "vss", "vss"),
        _dev("MB2", "bias_p_sink", UNIT_N, 1, "vbp", "ibias", "vss", "vss"),
        _dev("MB3", "bias_p_diode", UNIT_P, 1, "vbp", "vbp", "vdd", "vdd"),
        _dev("MB4", "bias_pc_sink", UNIT_N, 1, "vbpc", "ibias", "vss", "vss"),
        _dev("MB5", "bias_pc_diode", BIAS_PC_DIODE, 1, "vbpc", "vbpc", "vdd", "vdd"),
        _dev("MB6", "bias_nc_source", UNIT_P, 1, "vbnc", "vbp", "vdd", "vdd"),
        _dev("MB7", "bias_nc_diode", BIAS_NC_DIODE, 1, "vbnc", "vbnc", "vss", "vss"),
    )
    design = Design(cell="ota", ports=("vdd", "vss", "inp", "inn", "out", "ibias"), devices=devices)

    w_total_input = m_input * FINGER_INPUT
    ic_input = i_input / (I_SPEC_N * w_total_input / L_INPUT)
    i_casc = i_fold - i_input
    out = []
    for name, temp in corners:
        goi = gm_over_id(ic_input, temp)
        gm_in = goi * i_input
        gm_casc = gm_over_id(1.0, temp) * i_casc          # cascodes near IC 1
        # output resistance: PMOS cascode over (fold source || input drain), NMOS cascode over mirror
        ro = lambda i, early, l: early * l / i
        r_fold = 1.0 / (1.0 / ro(i_fold, EARLY_P, UNIT_P[2]) + 1.0 / ro(i_input, EARLY_N, L_INPUT))
        r_up = gm_casc * ro(i_casc, EARLY_P, CASCODE_P[2]) * r_fold
        r_down = gm_casc * ro(i_casc, EARLY_N, CASCODE_N[2]) * ro(i_casc, EARLY_N, MIRROR[2])
        r_out = r_up * r_down / (r_up + r_down)
        gain = gm_in * r_out
        ugb = ugb_hz(gm_in, c_total)
        # folding node: cascode gate-source plus the junctions of the input and folding devices
        c_fold = (2.0 / 3.0 * COX * CASCODE_P[1] * CASCODE_P[2] * 1e-12
                  + C_JUNCTION_PER_W * (w_total_input + m_fold * UNIT_P[1]) * 1e-6)
        f_fold = gm_casc / (2.0 * math.pi * c_fold)
        pm = 90.0 - math.degrees(math.atan(ugb / f_fold))
        out.append(CornerPrediction(corner=name, temp=temp, gm_over_id_input=goi, gm_input=gm_in,
                                    dc_gain_db=20.0 * math.log10(gain), ugb_mhz=ugb / 1e6,
                                    phase_margin_deg=pm, supply_current_ua=supply * 1e6))
    return design, Prediction(corners=tuple(out), split_ua=split, c_total=c_total, i_input=i_input)
