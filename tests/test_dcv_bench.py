"""The DCV bench deck (templates/benches/ota_dcv.sp.j2) held to a second simulation: the same deck with
an ideal amplifier in place of the OTA. At a gain of 1e9 every level reads under 1e-4 % of gain
error; at a gain of 1000 each reads the OSA-CLS error of the study's charge equations
(theory.dcv.as_drawn_error) within 2 %, tight enough to catch a factor of 2 in the level step or a
swapped sign. The deck's figures over the levels (gain_error_pct, the greatest |error|;
nonlinearity_pct, the greatest minus the least signed error) are held on unequal errors: the deck's own
.control block run on a source that puts each level where a chosen error puts it, the worst level first,
last and in the middle. ngspice must be on PATH: a missing tool fails these tests."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from dunrake import spice
from dunrake.bench import dcv as bench_dcv
from dunrake.config import load_chip
from dunrake.spec import load_spec
from dunrake.theory import dcv as theory

ROOT = Path(__file__).resolve().parent.parent
CHIP = load_chip(ROOT / "cfg" / "wrist.toml")
LEVEL_ERRORS = tuple(f"error_pct_{name}" for name in ("m4", "m3", "m2", "m1", "p1", "p2", "p3", "p4"))

# An ideal amplifier with the OTA's ports: out = inp + a0 (inp - inn); the bias pin takes the
# reference current into a resistor.
IDEAL_OTA = """* ideal amplifier with the OTA's ports
.subckt ota vdd vss inp inn out ibias
Eamp out inp inp inn {a0}
Rbias ibias vss 100k
.ends ota
"""


def run_ideal(tmp_path: Path, a0: float) -> dict[str, float]:
    """The bench deck at tt with the ideal amplifier. vdd = 0 puts the deck's common mode at ground,
    as in the study's decks: at 0.9 V a gain of 1e6 or more stops on "Timestep too small" while the
    amplifier is open loop at the start of a conversion."""
    deck = bench_dcv.render_ota_dcv("test deck", CHIP, 1.0).splitlines()
    (tmp_path / "ideal.spice").write_text(IDEAL_OTA)
    tt = load_spec(ROOT / "signoff" / "ota.limits.toml").corner("tt")
    text = (spice.header(f"* dcv bench, ideal amplifier of gain {a0:g}", tt, {"vdd": 0.0, "a0": a0})
            + f".include {tmp_path / 'ideal.spice'}\n" + "\n".join(deck[1:]) + "\n")
    job = spice.Job(f"dcv_ideal_{a0:g}", text, tmp_path / "run", 30.0, bench_dcv.DCV_FIGURES + LEVEL_ERRORS)
    return spice.run(job).values


def test_the_deck_judges_eight_levels_against_the_rest_level():
    """No level at dC = 0 is judged (its error would be 0/0): it is the rest level V_0; the swing is
    measured as V_4 - V_-4, not set."""
    deck = bench_dcv.render_ota_dcv("test deck", CHIP, 1.0)
    assert deck.splitlines()[0].startswith("* OSA-CLS DCV bench") and "ngspice switches" in deck.splitlines()[0]
    assert "charge injection" in deck and "not judged" in deck
    assert [int(k) for k in re.findall(r"alterparam level = (-?\d+)", deck)] == list(range(-4, 5))
    judged = re.findall(r"let (error_pct_\w+) = ", deck)
    assert judged == list(LEVEL_ERRORS)
    assert "let rest_v = dcv_out[4]" in deck and "let swing_v = dcv_out[8] - dcv_out[0]" in deck
    assert f"tran 1u {bench_dcv.DCV_CONVERSIONS * 200}u" in deck and deck.count("tran ") == 9
    assert "Xdut vdd vss vcm g2 a ibias ota" in deck and "roff=1e18" in deck


def test_an_amplifier_of_gain_1e9_reads_under_1e_4_percent(tmp_path):
    values = run_ideal(tmp_path, 1e9)
    assert all(abs(values[name]) < 1e-4 for name in LEVEL_ERRORS), values
    assert values["gain_error_pct"] < 1e-4
    assert values["swing_v"] == pytest.approx(1.05, rel=1e-6)
    assert values["sample_rate_khz"] == pytest.approx(5.0)


def test_an_amplifier_of_gain_1000_reads_the_charge_equations(tmp_path):
    """OSA-CLS as drawn at A0 = 1000 (wrist): e = 4.652e-5, 0.004652 %, the same at every level."""
    expected = 100 * theory.as_drawn_error("osa_cls", 1000, CHIP.dcv)
    assert expected == pytest.approx(4.652e-3, rel=1e-3)
    values = run_ideal(tmp_path, 1000)
    for name in LEVEL_ERRORS:
        assert values[name] == pytest.approx(expected, rel=0.02), name
    assert values["gain_error_pct"] == pytest.approx(expected, rel=0.02)
    assert values["swing_v"] == pytest.approx(1.05 * (1 - expected / 100), rel=1e-6)


# UNEQUAL ERRORS: the deck's .control block on a source standing for the DCV's output

def run_levels(tmp_path: Path, errors: tuple[float, ...]) -> dict[str, float]:
    """The bench deck's own .control block (nine transients, the figures) on one source whose value
    at each level k is V_0 + k V_unit (1 - e_k / 100), e_k the signed error in % of errors (levels -4
    .. -1, 1 .. 4), V_0 = 0.9 V. No kit models: the source is the whole circuit."""
    deck = bench_dcv.render_ota_dcv("test deck", CHIP, 1.0).splitlines()
    control = deck[deck.index(".control"):deck.index(".endc") + 1]
    unit = bench_dcv.dcv_unit_v(CHIP.dcv)
    level_v = {k: 0.9 + k * unit * (1 - e / 100) for k, e in zip(bench_dcv.DCV_JUDGED, errors)}
    choice = " : ".join(f"level == {k} ? {v!r}" for k, v in level_v.items()) + " : 0.9"
    text = "\n".join(["* dcv bench .control block on a source of chosen level errors", "",
                      "* ---- LEVELS: out at each level", ".param level = 0", f"Vout out 0 {{{choice}}}",
                      "Rout out 0 1k", "", *control, ".end"]) + "\n"
    job = spice.Job("dcv_levels", text, tmp_path / "run", 5.0, bench_dcv.DCV_FIGURES + LEVEL_ERRORS)
    return spice.run(job).values


@pytest.mark.parametrize("errors, gain_error, nonlinearity", [
    # worst |error| first (negative), greatest signed error in the middle, last 0.10: 0.30 and 0.12 + 0.30
    ((-0.30, 0.02, 0.12, 0.01, 0.03, 0.04, 0.02, 0.10), 0.30, 0.42),
    # the same reversed: worst last
    ((0.10, 0.02, 0.04, 0.03, 0.01, 0.12, 0.02, -0.30), 0.30, 0.42),
    # worst |error| in the middle, negative, where the greatest signed error is 0.06: 0.25 and 0.31
    ((0.05, 0.02, 0.04, -0.25, 0.01, 0.03, 0.02, 0.06), 0.25, 0.31),
    # worst positive and first, least in the middle: 0.40 and 0.40 + 0.05
    ((0.40, 0.02, 0.04, 0.01, -0.05, 0.03, 0.02, 0.06), 0.40, 0.45),
], ids=("worst_first", "worst_last", "worst_middle_negative", "worst_first_positive"))
def test_unequal_level_errors_take_the_worst_level(tmp_path, errors, gain_error, nonlinearity):
    values = run_levels(tmp_path, errors)
    assert [values[name] for name in LEVEL_ERRORS] == pytest.approx(errors, abs=1e-9)
    assert values["rest_v"] == pytest.approx(0.9, abs=1e-12)
    assert values["gain_error_pct"] == pytest.approx(gain_error, abs=1e-9)
    assert values["nonlinearity_pct"] == pytest.approx(nonlinearity, abs=1e-9)
