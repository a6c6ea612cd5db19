"""The layout-matching study (dunrake.study.matching) on the first-cut OTA of tests/cases: the
common-centroid plan against the side-by-side one under a linear threshold gradient. Magic draws the
primitives (a missing Magic fails these tests); nothing is simulated."""
import dataclasses
from pathlib import Path

import pytest

from dunrake.cli import main
from dunrake.design import read_design
from dunrake.layout import tech as T
from dunrake.layout.ota import layout_design, plan_layout
from dunrake.layout.rows import Floorplan, PlacedDevice, Stub, Track, Trunk, part_bbox
from dunrake.layout.primitives import make_primitives
from dunrake.study import matching

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = read_design(CASES / "ota_first_cut_design.json")     # input pair M1 (inp), M2 (inn), 4 fingers each


@pytest.fixture(scope="module")
def plans(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matching")
    drawn, _ = layout_design(DESIGN)
    new = plan_layout(drawn, make_primitives(drawn, "ota", folder / "cc", folder / "cc.log"))
    old = plan_layout(DESIGN, make_primitives(DESIGN, "ota", folder / "old", folder / "old.log"))
    return new, old


def test_the_common_centroid_pair_reads_near_zero_in_x_and_y(plans):
    new, _ = plans
    o = matching.pair_offset("cc", new, ("M1", "M2"), DESIGN)
    assert (o.fingers_a, o.fingers_b) == (4, 4)
    assert abs(o.offset_x_mv) < 1e-3 and abs(o.offset_y_mv) < 1e-3


def test_the_side_by_side_pair_reads_its_centroid_distance_times_the_gradient(plans):
    """Hand calculation: each half is one device, its fingers centred in its cell, so its centroid is
    the middle of the device's bounding box in the plan; the offset is 0.1 mV/um times the distance
    between the two middles (sign: A's threshold minus B's)."""
    _, old = plans
    boxes = {d.device.name: part_bbox(d) for row in old.rows for d in row}
    middle = lambda b: (b[0] + b[2]) / 2 * T.UNIT_UM
    by_hand = 0.1 * (middle(boxes["M1"]) - middle(boxes["M2"]))
    o = matching.pair_offset("old", old, ("M1", "M2"), DESIGN)
    assert abs(by_hand) > 0.2                        # the halves sit apart
    assert o.offset_x_mv == pytest.approx(by_hand, rel=0.01)
    flipped = matching.pair_offset("old", old, ("M2", "M1"), DESIGN)
    assert flipped.offset_x_mv == pytest.approx(-o.offset_x_mv)


def test_the_pair_is_found_by_its_gates_in_either_order():
    swapped = dataclasses.replace(DESIGN, devices=tuple(reversed(DESIGN.devices)))
    assert matching.pair_devices(DESIGN) == matching.pair_devices(swapped) == ("M1", "M2")


def test_a_pair_that_is_not_one_device_a_side_is_refused():
    lone = dataclasses.replace(DESIGN, devices=tuple(d for d in DESIGN.devices if d.name != "M2"))
    with pytest.raises(ValueError, match="input pair"):
        matching.pair_devices(lone)


@pytest.mark.parametrize("m3_b, matched", [(9.0, True), (8.99, False)])
def test_m3_lengths_within_ten_percent_of_the_longer_in_either_order(m3_b, matched):
    """m3 of 10 um against 9 um is 10 % of the longer (met); 8.99 um is just past; m2 equal."""
    a, b = matching.NetLength("inp", 5.0, 10.0), matching.NetLength("inn", 5.0, m3_b)
    assert matching.lengths_table(a, b)[1] is matched
    assert matching.lengths_table(b, a)[1] is matched


@pytest.mark.parametrize("m2_b, matched", [(9.0, True), (8.99, False)])
def test_lengths_within_ten_percent_of_the_longer_in_either_order(m2_b, matched):
    """10 um against 9 um is 10 % of the longer (met); 8.99 um is just past."""
    a, b = matching.NetLength("inp", 10.0, 5.0), matching.NetLength("inn", m2_b, 5.0)
    assert matching.lengths_table(a, b)[1] is matched
    assert matching.lengths_table(b, a)[1] is matched


def test_a_net_not_in_the_plan_is_refused(plans):
    with pytest.raises(ValueError, match="net nowhere: not routed"):
        matching.net_length(plans[0], "nowhere")


def test_net_length_adds_tracks_stubs_and_joins():
    """A plan drawn here, internal units of 5 nm, track pitch 0.5 um (100 units). inp: tracks of
    0..2000 (10 um) in channel 0 at n = 10 and 400..1000 (3 um) in channel 1 at n = 40, so m2 = 13 um;
    a stub at y = 1200 to the track at y = 1000 (1 um), one at y = 3600 to y = 4000 (2 um), and a join
    from n = 10 to n = 40 (30 pitches, 15 um), so m3 = 18 um. inn's pieces must not count."""
    stubs = (Stub("M1", "g", "inp", 300, 1200, 0), Stub("M1", "d", "inp", 700, 3600, 1),
             Stub("M2", "g", "inn", 3000, 2000, 0))
    plan = Floorplan(rows=((PlacedDevice(DESIGN.devices[0], None, (0, 0), stubs),),),
                     tracks=(Track(0, "inp", 10, 0, 2000), Track(1, "inp", 40, 400, 1000),
                             Track(0, "inn", 11, 0, 5000)),
                     trunks=(Trunk("inp", 500, 10, 40), Trunk("inn", 600, 11, 30)),
                     nwells=(), ports=(), bbox=(0, 0, 5000, 5000))
    got = matching.net_length(plan, "inp")
    assert (got.m2_um, got.m3_um) == pytest.approx((13.0, 18.0))


def test_other_pairs_name_each_group_the_design_holds():
    assert matching.other_pairs(DESIGN) == [
        ("folding sources", "M3", "M4"), ("mirror", "M9", "M10"), ("p cascodes", "M5", "M6"),
        ("n cascodes", "M7", "M8"), ("folding source against MB3", "M3", "MB3")]   # first cut: MB1 is a diode


def test_the_drawn_mirror_reads_zero_and_side_by_side_does_not(plans):
    """The mirror M9 / M10 of the first cut, 2 fingers a side: A B B A drawn, one device a half before."""
    new, old = plans
    assert abs(matching.pair_offset("cc", new, ("M9", "M10"), DESIGN).offset_x_mv) < 1e-3
    assert abs(matching.pair_offset("old", old, ("M9", "M10"), DESIGN).offset_x_mv) > 0.2


def short_of_one_finger(plan, unit: str):
    """The plan with the primitive of one placed unit read back a source/drain strip short: one
    gate finger fewer."""
    def cut(placed):
        if placed.device.name != unit:
            return placed
        prim = dataclasses.replace(placed.prim, strips=placed.prim.strips[:-1])
        return dataclasses.replace(placed, prim=prim)
    return dataclasses.replace(plan, rows=tuple(tuple(cut(p) for p in row) for row in plan.rows))


@pytest.mark.parametrize("which, unit, device", [(0, "M1_1", "M1"), (0, "M2_2", "M2"), (1, "M1", "M1"),
                                                 (1, "M2", "M2")])
def test_a_plan_one_finger_short_is_refused_naming_the_device(plans, which, unit, device):
    """A primitive read back one strip short (drawn plan: a unit of 2 fingers; side by side: the device
    of 4): 3 of the design's 4 fingers, A's or B's."""
    short = short_of_one_finger(plans[which], unit)
    with pytest.raises(ValueError, match=f"^plan: {device} has 3 gate fingers in the plan, design ota gives it m = 4$"):
        matching.pair_offset("plan", short, ("M1", "M2"), DESIGN)


def test_a_device_absent_from_the_plan_or_the_design_is_refused(plans):
    new, _ = plans
    gone = dataclasses.replace(new, rows=tuple(tuple(p for p in row if not p.device.name.startswith("M10_"))
                                               for row in new.rows))
    with pytest.raises(ValueError, match="M10 has 0 gate fingers in the plan, design ota gives it m = 2"):
        matching.pair_offset("cc", gone, ("M9", "M10"), DESIGN)
    with pytest.raises(ValueError, match="M99 is not a device of design ota"):
        matching.pair_offset("cc", new, ("M9", "M99"), DESIGN)


def test_a_matched_pair_role_held_by_one_device_is_refused():
    lone = dataclasses.replace(DESIGN, devices=tuple(d for d in DESIGN.devices if d.name != "M4"))
    with pytest.raises(ValueError, match=r"folding sources: role fold_source is held by \['M3'\], not by two"):
        matching.other_pairs(lone)


def test_no_sized_design_exits_2_in_one_line(tmp_path, monkeypatch, capsys):
    """A configuration whose chip has no build/NAME/ota/design.json."""
    cfg = tmp_path / "nodesign.toml"
    cfg.write_text((ROOT / "cfg" / "wrist.toml").read_text().replace('name = "wrist"', 'name = "nodesign"', 1))
    monkeypatch.chdir(tmp_path)
    assert main(["study", "matching", "--cfg", str(cfg)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("dunrake study matching: build/nodesign/ota/design.json: no design")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["nodesign.toml"]


@pytest.mark.parametrize("workers", ["0", "-3"])
def test_a_worker_count_under_1_exits_2_naming_it(tmp_path, monkeypatch, capsys, workers):
    monkeypatch.chdir(tmp_path)
    assert main(["study", "matching", "--workers", workers]) == 2
    assert capsys.readouterr().err == f"dunrake study matching: --workers {workers}: at least 1\n"
    assert list(tmp_path.iterdir()) == []
