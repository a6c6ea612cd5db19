"""The OTA's start-up deck (ota_startup.sp): its measurement on stand-in OTAs whose start is known,
and the sized OTA's start from a reference that cannot rise above vdd at the specification's
corners and the slow-and-cold crossing."""
from __future__ import annotations

from pathlib import Path

import pytest

from dunrake import spice
from dunrake.bench.judge import Run, deck_text
from dunrake.bench.ota import STARTUP_STEP_NS, render_ota_startup
from dunrake.blocks import block
from dunrake.spec import bench_corners, load_spec, with_own_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "startup"
FIGURES = ("startup_ramp_us", "startup_release_us")
STEP_US = STARTUP_STEP_NS * 1e-3


def _spec():
    ota = block("ota")
    return with_own_rows(load_spec(ROOT / ota.limits), ROOT / ota.config)


def _run(tmp_path: Path, netlist: Path, corner_name: str = "tt") -> dict[str, float]:
    deck = tmp_path / "ota_startup.sp"
    deck.write_text(render_ota_startup("test deck", 1e-12, 1.0))
    corner = bench_corners(_spec(), [corner_name], ROOT / "signoff" / "crossings.toml")[0]
    run = Run("startup", corner, deck, netlist, tmp_path / f"run_{corner_name}")
    result = spice.run(spice.Job(run.folder.name, deck_text(run), run.folder, 30.0, FIGURES))
    return {name: result.values[name] for name in FIGURES}


# ---- the measurement, on stand-in OTAs

def test_a_stand_in_up_at_8_us_reads_8_us_in_both_copies(tmp_path):
    found = _run(tmp_path, CASES / "up_at_8us.spice")
    for name in FIGURES:
        assert 8.0 - STEP_US <= found[name] <= 8.0 + STEP_US, (name, found)


def test_the_last_time_outside_the_band_is_read_not_the_first_time_inside(tmp_path):
    found = _run(tmp_path, CASES / "up_at_3us_down_at_8us_up_at_12us.spice")
    for name in FIGURES:
        assert 12.0 - STEP_US <= found[name] <= 12.0 + STEP_US, (name, found)


def test_an_output_just_inside_the_band_is_up(tmp_path):
    found = _run(tmp_path, CASES / "up_at_8us_4p9mv_off.spice")
    for name in FIGURES:
        assert 8.0 - STEP_US <= found[name] <= 8.0 + STEP_US, (name, found)


@pytest.mark.parametrize("case", ["up_at_8us_5p1mv_off.spice", "up_at_8us_5p1mv_under.spice", "never_up.spice"])
def test_an_output_outside_the_band_at_the_end_prints_no_figure_and_fails(tmp_path, case):
    with pytest.raises(spice.SpiceError, match="startup_ramp_us: out still"):
        _run(tmp_path, CASES / case)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, tmp_path / "absent.spice")


# ---- the sized OTA, on its schematic

CORNERS = ("tt", "ss_1v62_85", "ff_1v98_m40", "ss_1v62_m40")


@pytest.mark.pending_row("ota-startup")
def test_the_sized_ota_starts_from_a_reference_from_vdd(tmp_path, sized_wrist_ota):
    """Both starts at the three corners and the slow-and-cold crossing, each within its row of the
    sign-off configuration."""
    rows = {row.measure: row for row in _spec().rows if row.bench == "startup"}
    assert set(rows) == set(FIGURES)
    missed = []
    for corner in CORNERS:
        try:
            found = _run(tmp_path, sized_wrist_ota / "ota" / "ota.spice", corner)
        except spice.SpiceError as exc:
            missed.append(f"{corner}: {exc}")
            continue
        missed += [f"{corner}: {name} = {value:g} us, over {rows[name].max:g}" for name, value in found.items()
                   if not value <= rows[name].max]
    assert not missed, "; ".join(missed)


def test_the_sized_ota_without_its_start_up_path_stays_off(tmp_path, sized_wrist_ota):
    """The same deck on a copy of the sized netlist with MS1 left out: the bias loop keeps its
    zero-current state and the deck prints no figure (the fault the start-up path mends)."""
    lines = (sized_wrist_ota / "ota" / "ota.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XMS1 ")]
    assert len(kept) == len(lines) - 1
    netlist = tmp_path / "ota_without_ms1.spice"
    netlist.write_text("\n".join(kept) + "\n")
    with pytest.raises(spice.SpiceError, match="startup_ramp_us: out still"):
        _run(tmp_path, netlist, "tt")
