"""The OTA layout generator: Magic draws, laygo2 places and routes, KLayout reads the GDS back.

These tests run Magic and KLayout; a missing tool fails them. They do not judge DRC or LVS (that
is signoff's: signoff run signoff/ota.toml -D cfg=... --only drc,lvs).
"""
import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dunrake.design import read_design
from dunrake.layout import LayoutError
from dunrake.layout.magic import run_magic
from dunrake.layout.ota import build_layout

CASES = Path(__file__).parent / "cases"

READ_GDS = """
import json
import klayout.db as db
ly = db.Layout()
ly.read(gds)
labels = []
for li in ly.layer_indexes():
    for s in ly.top_cell().shapes(li).each():
        if s.is_text():
            labels.append(s.text_string)
print("GDS " + json.dumps({"tops": [c.name for c in ly.top_cells()], "labels": labels}))
"""


def read_gds(gds: Path, tmp_path: Path) -> dict:
    """Top cells and top-cell labels of a GDS, read by KLayout in batch (klayout.db)."""
    exe = shutil.which("klayout")
    assert exe, "klayout is not on PATH: the GDS can't be read back"
    script = tmp_path / "read_gds.py"
    script.write_text(READ_GDS)
    proc = subprocess.run([exe, "-b", "-r", str(script), "-rd", f"gds={gds}"],
                          capture_output=True, text=True, timeout=120)
    line = next((ln for ln in proc.stdout.splitlines() if ln.startswith("GDS ")), None)
    assert proc.returncode == 0 and line, f"klayout could not read {gds}:\n{proc.stdout}\n{proc.stderr}"
    return json.loads(line[4:])


def test_first_cut_layout_has_top_cell_and_ports(tmp_path):
    design = read_design(CASES / "ota_first_cut_design.json")
    gds = build_layout(design, tmp_path / "ota")
    assert gds == tmp_path / "ota" / "ota.gds" and gds.is_file()
    assert (tmp_path / "ota" / "ota.mag").is_file()
    got = read_gds(gds, tmp_path)
    assert got["tops"] == ["ota"]
    assert sorted(got["labels"]) == sorted(design.ports)   # each port labelled once, nothing else


def test_magic_failure_names_log_and_keeps_previous_layout(tmp_path):
    design = read_design(CASES / "ota_first_cut_design.json")
    out = tmp_path / "ota"
    gds = build_layout(design, out)
    before = gds.read_bytes()
    # a device outside the matched pair, so that Magic itself is what fails
    first = next(d for d in design.devices if d.role != "input_pair")
    bogus = dataclasses.replace(design, devices=tuple(dataclasses.replace(d, model="sky130_fd_pr__nfet_bogus")
                                                      if d is first else d for d in design.devices))
    with pytest.raises(LayoutError) as err:
        build_layout(bogus, out)
    m = re.search(r"log (\S+)$", str(err.value))
    assert m, f"no log named in: {err.value}"
    log = Path(m.group(1))
    assert log.is_file() and "nfet_bogus" in log.read_text()
    assert gds.read_bytes() == before
    assert not list(out.glob(".build-*")), "scratch folder left behind"


def test_magic_not_on_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        run_magic("puts hello\n", tmp_path / "x.tcl", tmp_path / "x.log", cwd=tmp_path)


@pytest.fixture(scope="module")
def first_cut_plan(tmp_path_factory):
    from dunrake.layout.ota import layout_design, plan_layout
    from dunrake.layout.primitives import make_primitives
    folder = tmp_path_factory.mktemp("first_cut")
    design = read_design(CASES / "ota_first_cut_design.json")
    drawn, groups = layout_design(design)
    prims = make_primitives(drawn, "ota", folder / "prim", folder / "prim.log")
    return design, drawn, groups, plan_layout(drawn, prims), prims


def _names(groups):
    return [[d.name for d in g] for g in groups]


def test_first_cut_groups_are_drawn_in_their_matched_orders(first_cut_plan):
    """First cut: pairs of 4 and 2 fingers a side split A B B A; the cascodes, one finger a side,
    A B; the folding sources round MB3, their reference, and MB6, its other copy; the tail round
    its three."""
    design, drawn, groups, _, _ = first_cut_plan
    assert _names(groups) == [
        ["MDUM_input_pair_1", "M1_1", "M2_1", "M2_2", "M1_2", "MDUM_input_pair_2"],
        ["MDUM_fold_source_1", "M3_1", "M4_1", "MB3", "MB6", "M4_2", "M3_2", "MDUM_fold_source_2"],
        ["MDUM_tail_source_1", "M0_1", "MB2", "MB1", "MB4", "M0_2", "MDUM_tail_source_2"],
        ["MDUM_mirror_1", "M9_1", "M10_1", "M10_2", "M9_2", "MDUM_mirror_2"],
        ["MDUM_cascode_p_1", "M5", "M6", "MDUM_cascode_p_2"],
        ["MDUM_cascode_n_1", "M7", "M8", "MDUM_cascode_n_2"]]
    units = {d.name: d for d in drawn.devices}
    assert units["M1_1"].m == units["M2_2"].m == 2 and units["M1_1"].g == "inp" and units["M2_1"].g == "inn"
    assert (units["M0_1"].m, units["M0_2"].m) == (9, 8)                 # 17 fingers: 9 left, 8 right
    assert {(d.d, d.g, d.s, d.b) for g in groups for d in g if d.name.startswith("MDUM")} <= {("vss",) * 4, ("vdd",) * 4}


def test_every_schematic_finger_is_drawn_once(first_cut_plan):
    design, drawn, _, _, _ = first_cut_plan
    drawn_m: dict[str, int] = {}
    for d in drawn.devices:
        if not d.name.startswith("MDUM"):
            owner = d.name if d.name in {x.name for x in design.devices} else d.name.rsplit("_", 1)[0]
            drawn_m[owner] = drawn_m.get(owner, 0) + d.m
    assert drawn_m == {d.name: d.m for d in design.devices}


def test_every_row_has_one_shared_ring_and_groups_stay_whole(first_cut_plan):
    from dunrake.layout.primitives import SHARED_RING
    _, drawn, groups, plan, _ = first_cut_plan
    assert all(d.role.endswith(SHARED_RING) for d in drawn.devices)       # no device brings a ring
    assert len(plan.rings) == len(plan.rows)
    polarity = {"vss": "n", "vdd": "p"}
    assert [r[0] for r in plan.rings] == [polarity[row[0].device.b] for row in plan.rows]
    order = {d.device.name: (i, k) for i, row in enumerate(plan.rows) for k, d in enumerate(row)}
    for g in groups:
        where = [order[d.name] for d in g]
        assert len({i for i, _ in where}) == 1, f"group {g[0].name} spread over rows"
        ks = [k for _, k in where]
        assert ks == list(range(ks[0], ks[0] + len(ks))), f"group {g[0].name} not whole, or reordered"


def test_inp_and_inn_tracks_span_the_same_extent(first_cut_plan):
    plan = first_cut_plan[3]
    tracks = {t.net: t for t in plan.tracks if t.net in ("inp", "inn")}
    assert tracks["inp"].channel == tracks["inn"].channel
    assert (tracks["inp"].x0, tracks["inp"].x1) == (tracks["inn"].x0, tracks["inn"].x1)


def test_rows_are_packed_alike_from_either_order(first_cut_plan):
    """First fit, widest first: the parts given in reverse give the same rows; each row is of one
    polarity and body, and its blocks stay within the widest part's width."""
    from dunrake.layout.ota import matched_rows
    from dunrake.layout.rows import ROW_SPLIT, Block, pack_rows, part_info
    _, drawn, _, _, prims = first_cut_plan
    blocks = [Block(g[0].name, g) for g in matched_rows(drawn)]
    singles = [d for d in drawn.devices if not any(d in b.devices for b in blocks)]
    parts = blocks + singles
    rows = pack_rows(parts, prims)
    again = pack_rows(list(reversed(parts)), prims)
    key = lambda rows: sorted(sorted(p.name for p in row) for row in rows)
    assert key(rows) == key(again)
    info = part_info(parts, prims)
    cap = max(info[p.name][0] for p in parts)
    for row in rows:
        assert len({d.b for p in row for d in (p.devices if isinstance(p, Block) else (p,))}) == 1
        assert sum(info[p.name][0] for p in row if isinstance(p, Block)) <= cap
        assert sum(info[p.name][0] for p in row) <= ROW_SPLIT * cap


def test_a_crossing_channel_first_moves_stubs_then_the_row_below(monkeypatch):
    """plan_shifted: the first crossing asks the stubs to stand clear; the same crossing again moves
    the row below the channel right by one step; a plan that routes is returned."""
    from dunrake.layout import rows as ota
    rows = [[dataclasses.replace(read_design(CASES / "ota_first_cut_design.json").devices[0], name=f"R{i}")]
            for i in range(3)]
    seen, crossing = [], ota.ChannelCrossing(0, "channel 0 crosses", (("a", 100, "b", 110),))

    def fake(design, prims, rows_dev, spacing):
        seen.append(spacing)
        if len(seen) < 3:
            raise crossing
        return "routed"
    monkeypatch.setattr(ota, "plan_rows", fake)
    assert ota.plan_shifted(None, {}, rows) == "routed"
    assert seen[0].avoid == () and seen[0].gap_before == ()
    assert seen[1].avoid == ((0, "a", 100), (1, "b", 110)) and seen[1].gap_before == ()
    assert seen[2].gap_before == (("R1", ota.T.u(ota.SHIFT_STEP)),)


def test_a_channel_that_never_routes_raises_its_crossing_after_the_tries(monkeypatch):
    from dunrake.layout import rows as ota
    rows = [[dataclasses.replace(read_design(CASES / "ota_first_cut_design.json").devices[0], name=f"R{i}")]
            for i in range(2)]
    calls = []

    def fake(design, prims, rows_dev, spacing):
        calls.append(spacing)
        raise ota.ChannelCrossing(0, "channel 0 crosses", (("a", 100, "b", 110),))
    monkeypatch.setattr(ota, "plan_rows", fake)
    with pytest.raises(ota.ChannelCrossing, match="channel 0 crosses"):
        ota.plan_shifted(None, {}, rows)
    assert len(calls) == ota.SHIFT_TRIES


def test_wrist_folding_sources_split_seven_six_round_their_reference():
    """13 fingers a side, odd: (m + 1) / 2 outside, m / 2 inside, MB3 and MB6 whole between."""
    from dunrake.layout.ota import layout_design
    _, groups = layout_design(read_design(CASES / "ota_wrist_design.json"))
    fold = next(g for g in groups if g[0].name == "MDUM_fold_source_1")
    assert [(d.name, d.m) for d in fold] == [("MDUM_fold_source_1", 1), ("M3_1", 7), ("M4_1", 6), ("MB3", 1), ("MB6", 1),
                                            ("M4_2", 7), ("M3_2", 6), ("MDUM_fold_source_2", 1)]


def test_wrist_tail_folds_into_two_rows_of_crossed_quarters():
    """M0's 58 fingers are more than ROW_SPLIT times the folding sources' row: two rows, 15 then 14
    above and 14 then 15 below, each reference split between them (MB2 3 as 2 and 1)."""
    from dunrake.layout.ota import layout_design
    _, groups = layout_design(read_design(CASES / "ota_wrist_design.json"))
    tail = [[(d.name, d.m) for d in g] for g in groups if g[0].name.startswith("MDUM_tail_source")]
    assert tail == [
        [("MDUM_tail_source_1", 1), ("M0_1", 15), ("MB2_1", 2), ("MB1_1", 2), ("MB4_1", 1), ("M0_2", 14),
         ("MDUM_tail_source_2", 1)],
        [("MDUM_tail_source_3", 1), ("M0_3", 14), ("MB2_2", 1), ("MB1_2", 2), ("MB4_2", 1), ("M0_4", 15),
         ("MDUM_tail_source_4", 1)]]


def test_a_reference_of_the_other_polarity_is_refused():
    from dunrake.layout.ota import layout_design
    design = read_design(CASES / "ota_first_cut_design.json")
    flipped = tuple(dataclasses.replace(d, model="sky130_fd_pr__nfet_01v8", b="vss") if d.name == "MB3" else d
                    for d in design.devices)
    with pytest.raises(LayoutError, match="device MB3: body vss or polarity differs from M3's"):
        layout_design(dataclasses.replace(design, devices=flipped))


def test_a_pair_whose_fingers_do_not_split_in_two_is_refused():
    from dunrake.layout.ota import layout_design
    design = read_design(CASES / "ota_first_cut_design.json")
    odd = tuple(dataclasses.replace(d, m=3) if d.role == "input_pair" else d for d in design.devices)
    with pytest.raises(LayoutError, match="don't split into two units a side"):
        layout_design(dataclasses.replace(design, devices=odd))


@pytest.mark.parametrize("slots", [{"fold_l": 3, "fold_r": 4, "vbpc": 5, "out": 1},
                                   {"fold_r": 3, "fold_l": 4, "vbpc": 5, "out": 1}])
def test_the_folding_nodes_get_an_empty_slot_between_them_in_either_order(slots):
    from dunrake.layout.rows import apart
    got = apart(slots, (("fold_l", "fold_r"),))
    assert abs(got["fold_l"] - got["fold_r"]) == 2
    assert got["out"] == 1 and got["vbpc"] == 6                  # what lay below moves down one


def test_folding_nodes_already_apart_or_absent_keep_their_slots():
    from dunrake.layout.rows import apart
    assert apart({"fold_l": 1, "vbpc": 2, "fold_r": 3}, (("fold_l", "fold_r"),)) == {"fold_l": 1, "vbpc": 2, "fold_r": 3}
    assert apart({"fold_l": 1, "out": 2}, (("fold_l", "fold_r"),)) == {"fold_l": 1, "out": 2}


# a primitive as make_primitives writes it back: 2 fingers, 3 strips, both gates contacted on top
def _primitive_record(strips: int) -> dict:
    return {"key": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 0.5, "nf": 2, "guard": True},
            "cell": "lib_nfet_01v8_w2_l0p5_nf2", "polarity": "n", "bbox": [0, 0, 3000, 2000],
            "strips": [[i * 1000, 0, i * 1000 + 170, 2000] for i in range(strips)],
            "gates_top": [[500, 2100, 800, 2400], [1500, 2100, 1800, 2400]], "gates_bottom": [],
            "ring_bottom": [0, -500, 3000, -300], "ring": [-500, -500, 3500, 2500], "nwell": None,
            "ring_line": [0, -500, 3000, -300]}


@pytest.mark.parametrize("strips, refused", [(3, False), (2, True), (4, True)])
def test_a_primitive_read_back_with_other_than_one_strip_more_than_its_fingers_is_refused(tmp_path, strips, refused):
    from dunrake.design import Design, Device
    from dunrake.layout.primitives import load_primitives
    design = Design("ota", ("vss",), (Device("M1", "input_pair", "sky130_fd_pr__nfet_01v8", 2, 0.5, 2,
                                             "d", "g", "vss", "vss"),))
    path = tmp_path / "lib_nfet_01v8_w2_l0p5_nf2.json"
    path.write_text(json.dumps(_primitive_record(strips)))
    if refused:
        with pytest.raises(LayoutError, match=re.escape(f"{path}: strips = {strips}, ") + ".*expected 3 strips"):
            load_primitives(design, "lib", tmp_path)
    else:
        assert len(next(iter(load_primitives(design, "lib", tmp_path).values())).strips) == 3


def test_a_garbled_primitive_record_is_refused_naming_the_file(tmp_path):
    from dunrake.design import Design, Device
    from dunrake.layout.primitives import load_primitives
    design = Design("ota", ("vss",), (Device("M1", "input_pair", "sky130_fd_pr__nfet_01v8", 2, 0.5, 2,
                                             "d", "g", "vss", "vss"),))
    path = tmp_path / "lib_nfet_01v8_w2_l0p5_nf2.json"
    path.write_text('{"key": {"model": ')
    with pytest.raises(LayoutError, match=re.escape(f"{path}: not a primitive record")):
        load_primitives(design, "lib", tmp_path)
