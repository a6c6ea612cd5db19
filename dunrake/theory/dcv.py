"""The DCV's transfer T = V_O / V_O(ideal) and gain error e = 1 - T of each scheme: Table I of
"Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and Power-efficiency for
Open-loop MEMS Capacitive Accelerometer" (the VCR paper), solved by sympy from its Appendix, and the
settled error of each study deck from its own charge equations (as_drawn).

The Appendix approximates charges that the study's decks hold exactly, so as_drawn differs from
Table I; the study's report (doc/studies/dcv.md) gives each difference.
"""
from __future__ import annotations

import functools
import math

import sympy

from dunrake.config import Dcv

SCHEMES = ("traditional", "osa", "cls", "osa_cls")

A0, BETA = sympy.symbols("A0 beta", positive=True)
LAM = sympy.symbols("lambda_ls", positive=True)      # C_D / C_LS, for the circuits as drawn

# Table I of the VCR paper, as printed
PRINTED = {
    "traditional": 1 - 1 / (1 + BETA * A0),
    "osa": 1 - 1 / (1 + A0 * (1 + A0) * BETA),
    "cls": 1 - 1 / (1 + BETA * A0) ** 2,
    "osa_cls": 1 - 1 / ((1 + A0) * (1 + BETA * A0) ** 2),
}


class TheoryError(Exception):
    """A derivation that does not give its printed form, or a target no A0 reaches."""


def _solve(equations, unknowns, wanted):
    found = sympy.solve(equations, unknowns, dict=True)
    if len(found) != 1:
        raise TheoryError(f"{len(found)} solutions for {unknowns}: the equations are not a linear set")
    return sympy.simplify(found[0][wanted])


@functools.cache
def derived() -> dict[str, sympy.Expr]:
    """T of each scheme from the Appendix's charge equations, with V_O(ideal) = 1."""
    v_i = 1   # normalized: V_R dC / C_D
    vo, vg, v1, v2, v3, dv, vg2 = sympy.symbols("V_O V_G V_O1_phi1 V_O_phi2 V_O_phi3 dV_HE V_G2")
    out = {}
    # traditional: eq. 6 without OSA
    out["traditional"] = _solve([sympy.Eq(v_i - vg / BETA, vo), sympy.Eq(vg, vo / A0)], [vo, vg], vo)
    # OSA: holding error (eqs. 1 to 4), virtual ground (eq. 5), V_O (eq. 6)
    hold = _solve([sympy.Eq(dv, vg2), sympy.Eq(v1, v2 - dv), sympy.Eq(vg2, v1 / A0)], [dv, vg2, v1], dv)
    vg1 = hold / A0                                              # eq. 5
    out["osa"] = _solve([sympy.Eq(v_i - vg1 / BETA, v2)], [v2], v2)   # eq. 6
    # CLS: estimate (eq. 8), level shift (eq. 9)
    est = _solve([sympy.Eq(v2, v_i - v2 / (BETA * A0))], [v2], v2)
    cls = _solve([sympy.Eq(v3, v_i - (v3 - est) / (BETA * A0))], [v3], v3)
    out["cls"] = cls
    # OSA-CLS: swing in phase 3 (eq. 11), OSA (eq. 12), V_O (eq. 13)
    swing = sympy.simplify(cls - est)
    vg1 = swing / (A0 * (1 + A0))
    out["osa_cls"] = _solve([sympy.Eq(v_i - vg1 / BETA, vo)], [vo], vo)
    return out


def check_printed() -> dict[str, bool]:
    """For each scheme: does the Appendix's derivation equal Table I's printed form (symbolically)?"""
    return {scheme: sympy.simplify(derived()[scheme] - PRINTED[scheme]) == 0 for scheme in SCHEMES}


@functools.cache
def as_drawn() -> dict[str, sympy.Expr]:
    """The settled gain error e of each study deck: scheme -> expression in A0, beta and
    lambda_ls = C_D / C_LS, with V_O(ideal) = 1. C_OSA and C_H drop out once settled."""
    k = 1 + 1 / BETA                        # g1 to the output through C_D: V_O = 1 + k V_G1
    c_d, c_ls = 1, 1 / LAM                   # in units of C_D
    out2, out3, g1_2, g1_3, g2_1 = sympy.symbols("out2 out3 g1_2 g1_3 g2_1")
    e = {}
    # traditional
    o = _solve([sympy.Eq(out2, 1 + k * (-out2 / A0))], [out2], out2)
    e["traditional"] = sympy.simplify(1 - o)
    # OSA: C_H holds out2 in phase 1
    o = _solve([sympy.Eq(g2_1 * (1 + A0), -out2), sympy.Eq(out2, 1 + k * (-out2 / A0 - g2_1))],
               [out2, g2_1], out2)
    e["osa"] = sympy.simplify(1 - o)
    # CLS: out in phase 3 floats between C_LS and C_D
    o2 = _solve([sympy.Eq(out2, 1 + k * (-out2 / A0))], [out2], out2)
    eqs = [sympy.Eq(out3, 1 + k * g1_3),
           sympy.Eq(c_ls * (out3 + A0 * g1_3) + c_d * (out3 - g1_3), c_ls * o2 + c_d * (o2 + o2 / A0))]
    e["cls"] = sympy.simplify(1 - _solve(eqs, [out3, g1_3], out3))
    # OSA-CLS: C_H holds the amplifier's phase-3 output a3 in phase 1; out in phase 3 floats
    # between C_LS and C_D
    a3 = -A0 * (g1_3 + g2_1)
    eqs = [sympy.Eq(g2_1 * (1 + A0), -a3),
           sympy.Eq(g1_2, -out2 / A0 - g2_1),
           sympy.Eq(out2, 1 + k * g1_2),
           sympy.Eq(out3, 1 + k * g1_3),
           sympy.Eq(c_ls * (out3 - a3) + c_d * (out3 - g1_3), c_ls * out2 + c_d * (out2 - g1_2))]
    e["osa_cls"] = sympy.simplify(1 - _solve(eqs, [out2, out3, g1_2, g1_3, g2_1], out3))
    return e


@functools.cache
def _error_function(scheme: str):
    if scheme not in SCHEMES:
        raise ValueError(f"scheme = {scheme!r}: one of {', '.join(SCHEMES)}")
    # 1 - T simplified: in floats a small error would lose its digits
    return sympy.lambdify((A0, BETA), sympy.simplify(1 - PRINTED[scheme]), "math")


@functools.cache
def _as_drawn_function(scheme: str):
    if scheme not in SCHEMES:
        raise ValueError(f"scheme = {scheme!r}: one of {', '.join(SCHEMES)}")
    return sympy.lambdify((A0, BETA, LAM), as_drawn()[scheme], "math")


def _check(a0: float, beta_value: float) -> None:
    for name, value in (("a0", a0), ("beta", beta_value)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r}: not a positive finite number")


def gain_error(scheme: str, a0: float, beta_value: float) -> float:
    """e = 1 - T of Table I's printed form."""
    _check(a0, beta_value)
    return float(_error_function(scheme)(a0, beta_value))


def transfer(scheme: str, a0: float, beta_value: float) -> float:
    """T = V_O / V_O(ideal), Table I's printed form."""
    return 1.0 - gain_error(scheme, a0, beta_value)


def as_drawn_error(scheme: str, a0: float, dcv: Dcv) -> float:
    """e of the study's deck of `scheme` once settled, every charge held (see as_drawn)."""
    _check(a0, beta(dcv))
    return float(_as_drawn_function(scheme)(a0, beta(dcv), dcv.c_d / dcv.c_ls))


def beta(dcv: Dcv) -> float:
    """Feedback factor C_D / (C_P + C_S + C_CM), VCR paper Appendix eq. 7."""
    return dcv.c_d / (dcv.c_p + dcv.c_s + dcv.c_cm)


A0_LIMIT = 1e12   # no amplifier a search needs to look past


def a0_needed(dcv: Dcv, scheme: str = "osa_cls") -> int:
    """The least whole A0 whose printed gain error meets dcv.gain_error_max (A0 - 1 misses it)."""
    b, target = beta(dcv), dcv.gain_error_max
    if not (0 < target < 1):
        raise TheoryError(f"gain_error_max = {target!r}: not between 0 and 1")
    if gain_error(scheme, A0_LIMIT, b) > target:
        raise TheoryError(f"gain_error_max = {target:g}: {scheme} misses it even at A0 = {A0_LIMIT:g} "
                          f"(beta {b:.5g})")
    if gain_error(scheme, 1, b) <= target:
        return 1
    low, high = 1, int(A0_LIMIT)     # e(low) > target >= e(high); e falls as A0 rises
    while high - low > 1:            # bisection on whole numbers: at most 40 halvings
        middle = (low + high) // 2
        if gain_error(scheme, middle, b) <= target:
            high = middle
        else:
            low = middle
    return high
