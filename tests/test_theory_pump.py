"""Eq. 8 of the VCR paper (Section III-A) and its inverse, against hand calculations."""
import pytest

from dunrake.theory import pump


def test_eq_8_against_hand_calculations():
    """3 x 1.8 V / (1 + 2/20) = 5.4 / 1.1 = 4.909 V; at ratio 5, 5.4 / 1.4 = 3.857 V."""
    assert pump.vexe_full_load(1.8, 0.6e-12, 12e-12) == pytest.approx(4.909, abs=5e-4)
    assert pump.vexe_full_load(1.8, 0.6e-12, 3e-12) == pytest.approx(3.857, abs=5e-4)
    # the slow corner's supply: 3 x 1.62 V / (1 + 2/10) = 4.05 V
    assert pump.vexe_full_load(1.62, 0.6e-12, 6e-12) == pytest.approx(4.05, rel=1e-12)


@pytest.mark.parametrize("ratio", [5, 20])
def test_the_inverse_returns_the_capacitor(ratio):
    c_l = 0.6e-12
    vexe = pump.vexe_full_load(1.8, c_l, ratio * c_l)
    assert pump.c_cp_for(vexe, 1.8, c_l) == pytest.approx(ratio * c_l, rel=1e-12)
    # 3.9 V at 1.62 V: 2 x 0.6 pF / (4.86 / 3.9 - 1) = 4.875 pF
    assert pump.c_cp_for(3.9, 1.62, c_l) == pytest.approx(4.875e-12, rel=1e-9)


@pytest.mark.parametrize("vexe", [5.4, 5.41])
def test_a_level_at_or_above_3_vdd_is_out_of_reach(vexe):
    with pytest.raises(ValueError, match="at or above the unloaded output 5.4 V"):
        pump.c_cp_for(vexe, 1.8, 0.6e-12)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_a_bad_value_is_refused(bad):
    with pytest.raises(ValueError, match="not a positive finite number"):
        pump.vexe_full_load(1.8, bad, 6e-12)
