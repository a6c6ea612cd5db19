"""The pump's layout generator (rows of the OTA's router, the deep n-well, the two p-wells and the
MIM arrays): Magic draws, KLayout reads the GDS back, and the project's wells check judges it.

These tests run Magic and KLayout; a missing tool fails them. DRC and LVS are signoff's
(signoff run signoff/pump.toml -D cfg=... --only drc,lvs), not judged here.
"""
import dataclasses
import json
from pathlib import Path

import pytest

from dunrake.check import wells
from dunrake.design import read_design
from dunrake.layout import LayoutError
from dunrake.layout.pump import PROBED, build_layout, mim_shape
from test_layout import read_gds

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "pump_design.json"     # `design_of(15)` of dunrake.size.pump, the sizing's wrist design


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("pump")
    design = read_design(DESIGN)
    return design, build_layout(design, out), out


def test_the_pump_has_its_top_cell_ports_and_probed_nets(drawn, tmp_path):
    design, plan, out = drawn
    got = read_gds(out / "pump.gds", tmp_path)
    assert got["tops"] == ["pump"]
    assert sorted(got["labels"]) == sorted(design.ports + PROBED)


def test_the_wells_are_two_holes_inside_the_deep_nwell_each_round_its_ring(drawn):
    _, plan, out = drawn
    w = plan.wells
    inside = lambda a, b: a[0] >= b[0] and a[1] >= b[1] and a[2] <= b[2] and a[3] <= b[3]
    assert len(w.holes) == 2 and len(w.stage_rings) == 2
    assert all(inside(h, w.dnwell) for h in w.holes)
    assert all(inside(r, h) for r, h in zip(w.stage_rings, w.holes))
    assert w.holes[0][1] > w.holes[1][3]            # stage 1 above stage 2, apart
    assert json.loads((out / "plan.json").read_text())["mim_area_um2"] == 4 * 15 * 15 * 15


def test_the_wells_check_reads_0_on_the_drawn_pump(drawn):
    design, _, out = drawn
    result = wells.check_wells(out / "pump.gds", "pump", wells.nmos_stages(design, DESIGN))
    assert result.unisolated_nmos == 0 and len(result.nmos) == 6 and result.p_wells == 2


@pytest.mark.parametrize("units, width_um, shape", [
    (15, 70.0, (1, 15)),     # four single columns, 71 um, nearest 70
    (15, 220.0, (3, 5)),     # four arrays of three columns, 214 um
    (13, 70.0, (1, 13)),     # a prime count has only the single column or the single row
    (13, 1000.0, (13, 1)),
])
def test_mim_shape_picks_the_array_nearest_the_rows_width(units, width_um, shape):
    nx, ny = mim_shape(units, width_um)
    assert (nx, ny) == shape and nx * ny == units


def test_pumping_capacitors_of_two_sizes_are_refused(tmp_path):
    design = read_design(DESIGN)
    caps = [d for d in design.devices if d.model.endswith("cap_mim_m3_1")]
    other = dataclasses.replace(caps[-1], m=caps[-1].m + 1)
    bad = dataclasses.replace(design, devices=tuple(other if d is caps[-1] else d for d in design.devices))
    with pytest.raises(LayoutError, match="pumping capacitors differ in size"):
        build_layout(bad, tmp_path / "pump")


def test_a_device_with_no_row_is_refused(tmp_path):
    design = read_design(DESIGN)
    odd = dataclasses.replace(design.devices[0], role="level_shifter")
    bad = dataclasses.replace(design, devices=(odd,) + design.devices[1:])
    with pytest.raises(LayoutError, match="role level_shifter has no row"):
        build_layout(bad, tmp_path / "pump")


def test_stage_1_has_its_own_nwell_and_ring_clear_of_the_deep_nwell(drawn):
    """Issue 24: stage 1's PMOS and their well switches in row 3, inside an n+ ring (mvnwell_draw) whose
    n-well keeps nwell.7's 4.5 um from the deep n-well, and in the GDS that n-well is a piece of its own."""
    import klayout.db as kdb
    from dunrake.layout import tech as T
    from dunrake.layout.pump import WELL1_ROW
    design, plan, out = drawn
    w, u = plan.wells, T.u
    row = plan.floorplan.rows[WELL1_ROW]
    assert {d.device.role for d in row} == {"stage1_pmos", "well1_switch"}
    ring = w.well1_ring
    for d in row:
        r = d.prim.ring
        assert ring[0] < d.origin[0] + r[0] and ring[2] > d.origin[0] + r[2]
        assert ring[1] < d.origin[1] + r[1] and ring[3] > d.origin[1] + r[3]
    nwell_top = ring[3] + u(T.WELL1_NWELL)
    assert w.dnwell[1] - nwell_top >= u(T.DNWELL_NWELL_SPACE)
    layout = kdb.Layout()
    layout.read(str(out / "pump.gds"))
    top = layout.cell("pump")
    region = lambda n: kdb.Region(top.begin_shapes_rec(layout.find_layer(*n))).merged()
    nwell, dnwell = region((64, 20)), region((64, 18))
    scale = T.UNIT_UM / layout.dbu
    centre = kdb.Point(round((ring[0] + ring[2]) / 2 * scale), round((ring[1] + ring[3]) / 2 * scale))
    own = [p for p in nwell.each() if p.inside(centre)]
    assert len(own) == 1 and kdb.Region(own[0]).separation_check(dnwell, round(4.5 / layout.dbu)).is_empty()
