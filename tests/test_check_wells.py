"""`dunrake check wells pump`: the case layouts of tests/cases/wells_layouts.py written to GDS in
tmp_path and judged against the stages of tests/cases/wells_design.json (body nets vdd and mid, two
nfet_g5v0d10v5 each, beside a 1.8 V clock nfet and a PMOS that are no stage); the edge band just
short of, at and past its limit on both sides; empty stages; the command on a missing and a garbled
GDS, a missing design, a design with no 5 V NMOS, a garbled and a binary netlist. Needs klayout.db:
without it these tests fail."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from dunrake.check import wells
from dunrake.cli import main
from dunrake.design import read_design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "wells_design.json"
CFG = ROOT / "cfg" / "wrist.toml"

_spec = importlib.util.spec_from_file_location("wells_layouts", CASES / "wells_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)


def gds(tmp_path: Path, case: str, *args) -> Path:
    path = tmp_path / f"{'_'.join([case, *map(str, args)])}.gds"
    getattr(layouts, case)(*args).write(str(path))
    return path


def stages() -> dict:
    return wells.nmos_stages(read_design(DESIGN), DESIGN)


def check(tmp_path, case: str, stages_=None, args=()) -> wells.Wells:
    return wells.check_wells(gds(tmp_path, case, *args), "pump", stages_ or stages())


def command(tmp_path, capsys, gds_path, design=DESIGN, netlist=None):
    argv = ["check", "wells", "pump", "--cfg", str(CFG), "--gds", str(gds_path), "--design", str(design)]
    status = main(argv + (["--netlist", str(netlist)] if netlist else []))
    out, err = capsys.readouterr()
    return status, out, err


def test_the_stages_are_the_5v_nmos_by_body_net():
    assert stages() == {"vdd": ("MN1A", "MN1B"), "mid": ("MN2A", "MN2B")}


def test_the_clean_layout_reads_0_and_counts_devices_not_fingers(tmp_path):
    result = check(tmp_path, "clean")
    assert result.unisolated_nmos == 0 and result.notes == ()
    assert [(n.x_um, n.y_um, n.gates) for n in result.nmos] == [(7.5, 10, 2), (12.5, 10, 2), (26.5, 10, 2),
                                                                 (31.5, 10, 2)]
    assert (result.p_wells, result.limit) == (2, 2)


# the p+ ring with a gap holds one NMOS alone, so the figure is 1: one per device inside it
@pytest.mark.parametrize("case, unisolated, reason", [
    ("nmos_out_of_dnwell", 1, "not inside one deep n-well"),
    ("p_ring_gap", 1, "no closed p+ tap ring round all its NMOS"),
    ("device_rings_only", 4, "no closed p+ tap ring round all its NMOS"),
    ("merged_p_wells", 2, "holds 4 NMOS, more than the largest stage's 2: one p-well a stage"),
    ("nwell_ring_open", 4, "has no closed n-well ring"),
    ("n_ring_open", 4, "not enclosed by a closed n+ tap ring in the n-well ring"),
])
def test_a_fault_reads_one_per_device_it_leaves_unisolated(tmp_path, case, unisolated, reason):
    result = check(tmp_path, case)
    assert result.unisolated_nmos == unisolated
    assert all(reason in "; ".join(n.reasons) for n in result.nmos if n.reasons)


# the n-well must cover EDGE_BAND_UM (0.1 um) each side of the deep n-well's edge: past it outside
# (the n-well's outer edge), inside it (the n-well's hole for a p-well); short of it by 0.01 um fails
@pytest.mark.parametrize("case", ["nwell_past_edge_by", "p_well_near_edge"])
@pytest.mark.parametrize("um, unisolated", [(0.09, 4), (0.10, 0), (0.11, 0)])
def test_the_nwell_edge_band_reads_short_by_0_01_um_and_not_at_or_past_it(tmp_path, case, um, unisolated):
    assert wells.EDGE_BAND_UM == 0.1
    result = check(tmp_path, case, args=(um,))
    assert result.unisolated_nmos == unisolated
    assert all("has no closed n-well ring" in "; ".join(n.reasons) for n in result.nmos if n.reasons)


def test_merged_p_wells_flag_the_devices_past_the_limit_and_say_one_p_well_holds_two_stages(tmp_path):
    result = check(tmp_path, "merged_p_wells")
    assert [n.x_um for n in result.nmos if n.reasons] == [26.5, 31.5]
    assert result.notes == ("1 isolated p-well(s) hold NMOS for 2 stages (body nets vdd, mid): one p-well a stage",)


def test_two_nmos_outside_the_well_read_2_by_hand_count(tmp_path):
    # counted by reading the case's rectangles: the deep n-well spans x 0 to 40 um and the n-well
    # 1.5 um past it; the diffusions at x 50 to 53 and 56 to 59 lie right of both, the two at
    # x 6 to 9 and 25 to 28 inside the stage p-wells' closed p+ rings: 2 unisolated
    result = check(tmp_path, "two_nmos_outside")
    assert result.unisolated_nmos == 2
    assert [(n.x_um, n.reasons) for n in result.nmos if n.reasons] == [
        (51.5, ("not inside one deep n-well",)), (57.5, ("not inside one deep n-well",))]


@pytest.mark.parametrize("sizes", [(2, 3), (3, 2)])
def test_the_p_well_limit_is_the_largest_stage_in_either_order(tmp_path, sizes):
    names = iter(f"MN{i}" for i in range(5))
    unequal = {net: tuple(next(names) for _ in range(size)) for net, size in zip(("vdd", "mid"), sizes)}
    assert wells.p_well_limit(unequal) == 3
    result = check(tmp_path, "merged_p_wells", unequal)
    assert (result.limit, result.unisolated_nmos) == (3, 1)


def test_an_absent_top_cell_or_no_nmos_raises_naming_the_file(tmp_path):
    path = gds(tmp_path, "clean")
    with pytest.raises(wells.WellsError, match=rf"{path}: top cell 'nokit': no such cell \(top cells: pump\)"):
        wells.check_wells(path, "nokit", stages())
    empty = gds(tmp_path, "no_nmos")
    with pytest.raises(wells.WellsError, match=rf"{empty}: cell pump: no 5 V NMOS found"):
        wells.check_wells(empty, "pump", stages())


# no stages to judge by: none given, a stage of no device, a design with no 5 V NMOS
@pytest.mark.parametrize("empty", [{}, {"vdd": (), "mid": ("MN2A", "MN2B")}])
def test_empty_stages_raise_naming_the_file_and_the_stages(tmp_path, empty):
    path = gds(tmp_path, "clean")
    with pytest.raises(wells.WellsError, match=rf"{path}: no NMOS stages to judge the wells by \(stages = "):
        wells.check_wells(path, "pump", empty)


def test_a_design_with_no_5v_nmos_exits_2_naming_the_design(tmp_path, capsys):
    no_nmos = CASES / "wells_design_no_nmos.json"
    with pytest.raises(wells.WellsError, match=rf"{no_nmos}: devices: no device of model {wells.NMOS_MODEL}"):
        wells.nmos_stages(read_design(no_nmos), no_nmos)
    status, out, err = command(tmp_path, capsys, gds(tmp_path, "clean"), design=no_nmos)
    assert status == 2 and "unisolated_nmos" not in out
    assert len(err.splitlines()) == 1 and f"{no_nmos}: devices: no device of model" in err


@pytest.mark.parametrize("case, unisolated", [("clean", 0), ("merged_p_wells", 2)])
def test_the_command_ends_on_one_count_line_and_exits_0_whatever_the_count(tmp_path, capsys, case, unisolated):
    status, out, err = command(tmp_path, capsys, gds(tmp_path, case))
    lines = out.splitlines()
    assert (status, err) == (0, "")
    assert lines[-1] == f"unisolated_nmos = {unisolated}"
    assert sum(line.startswith("unisolated_nmos") for line in lines) == 1
    assert sum(line.startswith("unisolated NMOS at") for line in lines) == unisolated


def test_a_missing_or_garbled_gds_or_a_missing_design_exits_2_with_no_count(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(7, 256, 3)) * 8)
    clean = gds(tmp_path, "clean")
    for gds_path, design, why in ((tmp_path / "missing.gds", DESIGN, "no such file"),
                                  (garbled, DESIGN, "not a layout KLayout can read"),
                                  (clean, tmp_path / "missing.json", "no design")):
        status, out, err = command(tmp_path, capsys, gds_path, design)
        named = design if why == "no design" else gds_path
        assert status == 2 and "unisolated_nmos" not in out
        assert len(err.splitlines()) == 1 and f"{named}: {why}" in err


# the netlist signoff extracts from the same layout: its 5 V NMOS fingers and body nets must be the
# layout's gates and the design's stages, or the figure would not belong to the circuit signed off
def test_a_netlist_of_the_same_circuit_is_accepted(tmp_path, capsys):
    status, out, err = command(tmp_path, capsys, gds(tmp_path, "clean"), netlist=CASES / "wells_clean_extracted.spice")
    assert status == 0 and "unisolated_nmos = 0" in out and "the same 5 V NMOS gates and stages" in out


@pytest.mark.parametrize("netlist, says", [
    ("wells_one_finger_short.spice", "7 sky130_fd_pr__nfet_g5v0d10v5 fingers extracted, 8 gates"),
    ("extracted_ota.spice", "no sky130_fd_pr__nfet_g5v0d10v5 in the netlist"),
    ("no_such_netlist.spice", "can't read the netlist"),
])
def test_a_netlist_of_another_circuit_gives_no_count(tmp_path, capsys, netlist, says):
    status, out, err = command(tmp_path, capsys, gds(tmp_path, "clean"), netlist=CASES / netlist)
    assert status == 2 and "unisolated_nmos" not in out and says in err


def test_body_nets_other_than_the_stages_give_no_count(tmp_path, capsys):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text((CASES / "wells_clean_extracted.spice").read_text().replace(" mid mid ", " vss vss "))
    status, out, err = command(tmp_path, capsys, gds(tmp_path, "clean"), netlist=swapped)
    assert status == 2 and "unisolated_nmos" not in out and "not the circuit sized" in err


def test_a_garbled_netlist_line_or_a_binary_netlist_exits_2_naming_file_and_line(tmp_path, capsys):
    garbled = CASES / "wells_garbled_line.spice"
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(128, 256)) * 4)
    for netlist, says in ((garbled, f"{garbled}: line 9: 'X5 a2 b2 mid {wells.NMOS_MODEL} w=6 l=0.5': "
                                    f"expected X d g s b {wells.NMOS_MODEL}"),
                          (binary, f"{binary}: not a text netlist: byte 0x80 at offset 0 is not UTF-8")):
        status, out, err = command(tmp_path, capsys, gds(tmp_path, "clean"), netlist=netlist)
        assert status == 2 and "unisolated_nmos" not in out
        assert err.splitlines() == [f"dunrake check wells pump: {says}"]


def test_a_line_continued_with_plus_is_one_finger_and_errors_give_its_first_line(tmp_path):
    clean = (CASES / "wells_clean_extracted.spice").read_text()
    continued = tmp_path / "continued.spice"
    continued.write_text(clean.replace("X5 a2 b2 mid mid ", "X5 a2 b2\n+ mid mid\n+ "))
    assert wells.netlist_fingers(continued) == {"vdd": 4, "mid": 4}
    continued.write_text(clean.replace("X5 a2 b2 mid mid ", "X5 a2 b2\n+ mid\n+ "))
    with pytest.raises(wells.WellsError, match=rf"{continued}: line 9: 'X5 a2 b2 mid {wells.NMOS_MODEL}"):
        wells.netlist_fingers(continued)


def test_the_redrawn_pump_groups_its_p_well_switches_with_stage_2(tmp_path):
    """Issue 24: stage 1's NMOS on vss, stage 2's and the two switches of its p-well on pwell2, so a
    p-well may hold 4 NMOS; the case's merged p-well of 4 reads 0 at that limit and 1 at 3."""
    from dunrake.size.pump import design_of
    stages = wells.nmos_stages(design_of(17), "design_of(17)")
    assert stages == {"vss": ("MN1A", "MN1B"), "pwell2": ("MN2A", "MN2B", "MB1", "MB2")}
    assert wells.p_well_limit(stages) == 4
    four = {"vss": ("MN0",), "pwell2": ("MN1", "MN2", "MN3", "MN4")}
    assert check(tmp_path, "merged_p_wells", four).unisolated_nmos == 0
    three = {"vss": ("MN0", "MN1"), "pwell2": ("MN2", "MN3", "MN4")}
    assert check(tmp_path, "merged_p_wells", three).unisolated_nmos == 1
