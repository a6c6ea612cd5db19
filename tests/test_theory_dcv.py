"""VCR paper Table I by sympy (dunrake/theory/dcv.py): beta, A0 needed, each form at one point by hand."""
import dataclasses
import math
from pathlib import Path

import pytest

from dunrake.config import load_chip
from dunrake.theory import dcv as theory

ROOT = Path(__file__).resolve().parent.parent
WRIST = load_chip(ROOT / "cfg" / "wrist.toml").dcv
TILT = load_chip(ROOT / "cfg" / "tilt.toml").dcv


def osa_cls_by_hand(a0, beta):
    return 1 / ((1 + a0) * (1 + beta * a0) ** 2)


@pytest.mark.parametrize("dcv, by_hand", [(WRIST, 20 / (4000 + 300 + 1000)),    # fF: 0.003774
                                          (TILT, 20 / (1000 + 300 + 1000))])    # 0.008696
def test_beta_by_hand(dcv, by_hand):
    assert theory.beta(dcv) == pytest.approx(by_hand, rel=1e-12)
    assert round(theory.beta(dcv), 5) in (0.00377, 0.0087)


@pytest.mark.parametrize("dcv, needed", [(WRIST, 103), (TILT, 74)])
def test_a0_needed_lies_between_its_neighbours(dcv, needed):
    """(1 + A0)(1 + beta A0)^2 >= 200 first at A0 = 103 (wrist: 104 x 1.3887^2 = 200.6, while
    103 x 1.3849^2 = 197.6) and 74 (tilt: 75 x 1.6435^2 = 202.6, 74 x 1.6348^2 = 197.8)."""
    beta = theory.beta(dcv)
    assert theory.a0_needed(dcv) == needed
    assert osa_cls_by_hand(needed, beta) <= dcv.gain_error_max < osa_cls_by_hand(needed - 1, beta)


def test_a0_needed_with_a_target_just_past_either_side():
    beta = theory.beta(WRIST)
    at_103 = osa_cls_by_hand(103, beta)
    exact = dataclasses.replace(WRIST, gain_error_max=at_103)
    assert theory.a0_needed(exact) == 103
    assert theory.a0_needed(dataclasses.replace(WRIST, gain_error_max=at_103 * (1 - 1e-9))) == 104
    assert theory.a0_needed(dataclasses.replace(WRIST, gain_error_max=at_103 * (1 + 1e-9))) == 103
    # a looser target needs less gain, a tighter one more: the least A0 moves the right way
    assert theory.a0_needed(dataclasses.replace(WRIST, gain_error_max=0.01)) < 103
    assert theory.a0_needed(dataclasses.replace(WRIST, gain_error_max=0.001)) > 103


@pytest.mark.parametrize("target", [0.0, 1.0, 2.0, -0.005, 1e-40])
def test_a0_needed_refuses_an_unreachable_or_meaningless_target(target):
    with pytest.raises(theory.TheoryError, match="gain_error_max"):
        theory.a0_needed(dataclasses.replace(WRIST, gain_error_max=target))


def test_each_appendix_derivation_gives_its_printed_form():
    assert theory.check_printed() == {"traditional": True, "osa": True, "cls": True, "osa_cls": True}


def test_a_form_without_one_plus_a0_fails_the_check(monkeypatch):
    wrong = dict(theory.PRINTED, osa_cls=1 - 1 / (1 + theory.BETA * theory.A0) ** 2)
    monkeypatch.setattr(theory, "PRINTED", wrong)
    assert theory.check_printed()["osa_cls"] is False


# beta = 0.01 and A0 = 1000, so beta A0 = 10: each form's gain error by hand
BY_HAND = {"traditional": 1 / 11, "osa": 1 / (1 + 1000 * 1001 * 0.01), "cls": 1 / 121,
           "osa_cls": 1 / (1001 * 121)}


@pytest.mark.parametrize("scheme", theory.SCHEMES)
def test_each_form_at_one_point_by_hand(scheme):
    assert theory.gain_error(scheme, 1000, 0.01) == pytest.approx(BY_HAND[scheme], rel=1e-12)
    assert theory.transfer(scheme, 1000, 0.01) == pytest.approx(1 - BY_HAND[scheme], rel=1e-12)


def test_small_errors_keep_their_digits():
    """At A0 = 1e9 the OSA-CLS error is 7e-23 (wrist); 1 - T in floats would say 0."""
    beta = theory.beta(WRIST)
    assert theory.gain_error("osa_cls", 1e9, beta) == pytest.approx(osa_cls_by_hand(1e9, beta), rel=1e-9)
    assert theory.gain_error("traditional", 1e9, beta) == pytest.approx(2.65e-7, rel=1e-3)


@pytest.mark.parametrize("a0, beta", [(0, 0.01), (-1, 0.01), (math.nan, 0.01), (math.inf, 0.01),
                                      (100, 0), (100, math.nan), ("100", 0.01)])
def test_bad_numbers_are_refused(a0, beta):
    with pytest.raises(ValueError):
        theory.gain_error("osa_cls", a0, beta)


def test_unknown_scheme_is_refused():
    with pytest.raises(ValueError, match="scheme = 'osa-cls'"):
        theory.gain_error("osa-cls", 100, 0.01)


def test_as_drawn_forms_by_hand():
    """The study decks' own charge balances: traditional and OSA carry C_D V_G, so
    k = 1 + 1/beta stands where Table I has 1/beta; CLS also shares C_D's charge with C_LS."""
    beta, lam = theory.beta(WRIST), WRIST.c_d / WRIST.c_ls
    k, a0 = 1 + 1 / beta, 300
    assert theory.as_drawn_error("traditional", a0, WRIST) == pytest.approx(k / (k + a0), rel=1e-12)
    assert theory.as_drawn_error("osa", a0, WRIST) == pytest.approx(k / (k + a0 * (1 + a0)), rel=1e-12)
    c_in_over_c_ls = lam / beta
    cls = k / (k + a0) * (c_in_over_c_ls + k) / (c_in_over_c_ls + k + a0)
    assert theory.as_drawn_error("cls", a0, WRIST) == pytest.approx(cls, rel=1e-12)
    # OSA-CLS and CLS tend to (1 + beta)(1 + beta + C_D/C_LS) times Table I at large A0
    for scheme in ("cls", "osa_cls"):
        ratio = theory.as_drawn_error(scheme, 1e7, WRIST) / theory.gain_error(scheme, 1e7, beta)
        assert ratio == pytest.approx((1 + beta) * (1 + beta + lam), rel=1e-4)
