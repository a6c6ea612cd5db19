"""The layout-matching study (dunrake.study.matching) on the first-cut OTA of tests/cases: the
common-centroid plan against the side-by-side one under a linear threshold gradient. Magic draws the
primitives (a missing Magic fails these tests); nothing is simulated."""
import dataclasses
from pathlib import Path

import pytest

from dunrake.design import read_design
from dunrake.layout import tech as T
from dunrake.layout.ota import layout_design, part_bbox, plan_layout
from dunrake.layout.primitives import make_primitives
from dunrake.study import matching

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
    o = matching.pair_offset("cc", new, ("M1", "M2"))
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
    o = matching.pair_offset("old", old, ("M1", "M2"))
    assert abs(by_hand) > 0.2                        # the halves sit apart
    assert o.offset_x_mv == pytest.approx(by_hand, rel=0.01)
    flipped = matching.pair_offset("old", old, ("M2", "M1"))
    assert flipped.offset_x_mv == pytest.approx(-o.offset_x_mv)


def test_the_pair_is_found_by_its_gates_in_either_order():
    swapped = dataclasses.replace(DESIGN, devices=tuple(reversed(DESIGN.devices)))
    assert matching.pair_devices(DESIGN) == matching.pair_devices(swapped) == ("M1", "M2")


def test_a_pair_that_is_not_one_device_a_side_is_refused():
    lone = dataclasses.replace(DESIGN, devices=tuple(d for d in DESIGN.devices if d.name != "M2"))
    with pytest.raises(ValueError, match="input pair"):
        matching.pair_devices(lone)


@pytest.mark.parametrize("m2_b, matched", [(9.0, True), (8.99, False)])
def test_lengths_within_ten_percent_of_the_longer_in_either_order(m2_b, matched):
    """10 um against 9 um is 10 % of the longer (met); 8.99 um is just past."""
    a, b = matching.NetLength("inp", 10.0, 5.0), matching.NetLength("inn", m2_b, 5.0)
    assert matching.lengths_table(a, b)[1] is matched
    assert matching.lengths_table(b, a)[1] is matched


def test_a_net_not_in_the_plan_is_refused(plans):
    with pytest.raises(ValueError, match="net nowhere: not routed"):
        matching.net_length(plans[0], "nowhere")


def test_net_length_adds_tracks_stubs_and_joins(plans):
    """inp of the drawn first cut: its tracks' spans and each stub from its pin to its track, read
    here straight from the plan's records."""
    new, _ = plans
    pitch = T.u(T.TRACK_PITCH)
    tracks = {t.channel: t for t in new.tracks if t.net == "inp"}
    m2 = sum(t.x1 - t.x0 for t in tracks.values()) * T.UNIT_UM
    stubs = [s for row in new.rows for d in row for s in d.stubs if s.net == "inp"]
    m3 = sum(abs(tracks[s.channel].n * pitch - s.y) for s in stubs) * T.UNIT_UM
    m3 += sum((tr.n1 - tr.n0) * pitch for tr in new.trunks if tr.net == "inp") * T.UNIT_UM
    got = matching.net_length(new, "inp")
    assert len(stubs) == 2 and (got.m2_um, got.m3_um) == pytest.approx((m2, m3))


def test_other_pairs_name_each_group_the_design_holds():
    assert matching.other_pairs(DESIGN) == [
        ("folding sources", "M3", "M4"), ("mirror", "M9", "M10"), ("p cascodes", "M5", "M6"),
        ("n cascodes", "M7", "M8"), ("folding source against MB3", "M3", "MB3")]   # first cut: MB1 is a diode


def test_the_drawn_mirror_reads_zero_and_side_by_side_does_not(plans):
    """The mirror M9 / M10 of the first cut, 2 fingers a side: A B B A drawn, one device a half before."""
    new, old = plans
    assert abs(matching.pair_offset("cc", new, ("M9", "M10")).offset_x_mv) < 1e-3
    assert abs(matching.pair_offset("old", old, ("M9", "M10")).offset_x_mv) > 0.2
