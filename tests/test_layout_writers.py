"""The fallback writer (dunrake.layout.klayout_writer) against Magic's GDS, compared by
dunrake.layout.compare: the same library written by both must give the same layers, and a 5 nm
move or one missing cut must show.

These tests run Magic and KLayout (klayout.db); a missing tool fails them.
"""
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design as LayDesign
from laygo2.object.database import Library
from laygo2.object.physical import Instance, Rect

from dunrake.design import read_design
from dunrake.layout import LayoutError
from dunrake.layout import tech as T
from dunrake.layout.compare import COUNT_LAYERS, XOR_LAYERS, compare_gds
from dunrake.layout.tech import GDS_LAYERS
from dunrake.layout.klayout_writer import NM_PER_UNIT, write_klayout
from dunrake.layout.magic import export_tcl, run_magic
from dunrake.layout.ota import build_layout, klayout_from_magic_build, library_of_magic_build

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    """The first-cut OTA drawn by Magic, and the same library written by KLayout next to it."""
    out = tmp_path_factory.mktemp("first_cut") / "ota"
    design = read_design(CASES / "ota_first_cut_design.json")
    magic = build_layout(design, out)
    klay = klayout_from_magic_build(design, out)
    return design, out, magic, klay


def xor(c, name):
    return next(x.xor_nm2 for x in c.xors if x.name == name)


def count(c, name):
    return next(k for k in c.counts if k.name == name)


def test_klayout_gds_matches_magic_gds(first_cut):
    design, out, magic, klay = first_cut
    assert klay == out / "ota_klayout.gds"
    c = compare_gds(magic, klay, "ota")
    assert c.passed, c.report()
    assert all(x.xor_nm2 == 0 for x in c.xors)
    # not a pass of two empty files: the top cell's cuts and the primitives' are there
    for name in ("licon", "mcon", "via1", "via2", "nsdm", "psdm", "npc"):
        k = count(c, name)
        assert k.count_a == k.count_b > 0 and k.area_a_nm2 == k.area_b_nm2 > 0, name
    assert sorted(t for t, *_ in c.labels.b) == sorted(design.ports)
    lines = c.report().splitlines()
    for name in XOR_LAYERS + COUNT_LAYERS:
        assert sum(ln.startswith(name + " ") for ln in lines) == 1, name
    assert lines[-1] == "passed = yes"
    ly = kdb.Layout()
    ly.read(str(klay))
    assert [t.name for t in ly.top_cells()] == ["ota"]


def test_met2_rect_moved_one_unit_fails_on_met2(first_cut, tmp_path):
    design, out, magic, _ = first_cut
    lib, ports = library_of_magic_build(design, out)
    # the longest m2 rect of the plan (a channel track) one unit (5 nm) up
    m2 = [o for _, o in lib[design.cell].items() if isinstance(o, Rect) and o.layer[0] == "M2"]
    track = max(m2, key=lambda r: abs(r.xy[1][0] - r.xy[0][0]))
    track.xy = np.asarray(track.xy) + np.array([0, 1])
    moved = write_klayout(lib, design.cell, magic, ports, (), tmp_path / "moved.gds")
    c = compare_gds(magic, moved, "ota")
    assert not c.passed
    assert xor(c, "met2") > 0
    assert all(x.xor_nm2 == 0 for x in c.xors if x.name != "met2"), c.report()
    assert all(k.count_a == k.count_b and k.xor_nm2 == 0 for k in c.counts), c.report()
    assert "passed = no" in c.report()


def test_dropped_via1_cut_fails_the_via1_count(first_cut, tmp_path):
    _, _, magic, klay = first_cut
    ly = kdb.Layout()
    ly.read(str(klay))
    shapes = ly.cell("ota").shapes(ly.find_layer(kdb.LayerInfo(*GDS_LAYERS["via1"])))
    shapes.erase(next(iter(shapes.each())))
    dropped = tmp_path / "dropped.gds"
    ly.write(str(dropped))
    c = compare_gds(magic, dropped, "ota")
    assert not c.passed
    k = count(c, "via1")
    assert k.count_b == k.count_a - 1 and k.area_b_nm2 == k.area_a_nm2 - 150 * 150
    assert k.xor_nm2 == 150 * 150
    assert all(x.xor_nm2 == 0 for x in c.xors), c.report()
    assert all(k.count_a == k.count_b and k.xor_nm2 == 0 for k in c.counts if k.name != "via1")


def test_via1_cut_moved_one_unit_fails_on_its_xor(first_cut, tmp_path):
    _, _, magic, klay = first_cut
    ly = kdb.Layout()
    ly.read(str(klay))
    shapes = ly.cell("ota").shapes(ly.find_layer(kdb.LayerInfo(*GDS_LAYERS["via1"])))
    cut = next(iter(shapes.each()))
    shapes.transform(cut, kdb.Trans(NM_PER_UNIT, 0))
    moved = tmp_path / "moved_cut.gds"
    ly.write(str(moved))
    c = compare_gds(magic, moved, "ota")
    k = count(c, "via1")
    assert (k.count_a, k.area_a_nm2) == (k.count_b, k.area_b_nm2)
    assert k.xor_nm2 == 2 * NM_PER_UNIT * 150 and not c.passed


def test_wrist_design_matches(tmp_path):
    """wrist's sized OTA (build/wrist/ota/design.json of 92179c0, copied to tests/cases)."""
    design = read_design(CASES / "ota_wrist_design.json")
    out = tmp_path / "ota"
    magic = build_layout(design, out)
    c = compare_gds(magic, klayout_from_magic_build(design, out), "ota")
    assert c.passed, c.report()


# THE CONTACT RULE AGAINST MAGIC ITSELF

def _scratch_library():
    """Every Magic layer the writer knows, single-cut contact areas at odd and negative places,
    cut arrays, two via1 areas that merge, a via stack and a route with extensions (units)."""
    dsn = LayDesign(name="meas", libname="meas")
    k = 0

    def rect(x0, y0, x1, y1, layer, **ext):
        nonlocal k
        r = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], **ext)
        r.name = f"r{k}"
        k += 1
        dsn.append(r)

    rect(0, 0, 34, 34, "viali")
    rect(201, -399, 253, -347, "via1")
    rect(-401, 3, -345, 59, "via2")
    rect(601, 1, 665, 65, "via3")
    rect(0, 400, 200, 520, "via1")             # 3 x 2 cuts
    rect(1200, 400, 1400, 500, "viali")        # 3 x 1
    rect(400, 400, 600, 600, "via2")           # 2 x 2
    rect(800, 400, 1000, 600, "via3")          # 2 x 2
    rect(0, 800, 119, 852, "via1")             # 2 cuts, centred on the 5 nm grid
    rect(0, 1000, 52, 1052, "via1")            # two areas merging into one rectangle: one cut
    rect(26, 1000, 78, 1052, "via1")
    rect(1600, 400, 1700, 500, "locali")
    rect(1800, 400, 1900, 500, "M1")
    rect(2000, 400, 2100, 500, "nwell")
    rect(2200, 400, 2300, 500, "dnwell")
    rect(2400, 400, 2500, 500, "M4")
    rect(3000, 0, 3300, 0, "M2", vextension=32)     # a route: a line with its half width
    rect(3000, -300, 3000, 100, "M3", hextension=33, vextension=10)
    via = T.VIA_LI_M3.generate(name="v0")
    via.xy = np.array([-1001, -1003])
    dsn.append(via)
    lib = Library(name="meas")
    lib.append(dsn)
    ports = [("vdd", 1, [[3000, -32], [3120, 32]]), ("vss", 2, [[2600, 0], [2664, 201]])]
    labels = (("inner", (3201, 0)),)
    return lib, ports, labels


def test_contact_rule_matches_magic(tmp_path):
    lib, ports, labels = _scratch_library()
    work = tmp_path / "work"
    (work / "meas").mkdir(parents=True)
    (tmp_path / "prim").mkdir()
    magic_gds = work / "meas_top.gds"
    tcl = export_tcl(lib, "meas", "meas", "meas_top", tmp_path / "prim", work, ports, magic_gds, work,
                     labels=labels)
    run_magic(tcl, tmp_path / "meas.tcl", tmp_path / "meas.log", cwd=work)
    klay = write_klayout(lib, "meas_top", magic_gds, ports, labels, tmp_path / "meas_klayout.gds")
    c = compare_gds(magic_gds, klay, "meas_top")
    assert c.passed, c.report()
    # the numbers Magic wrote, as the writer's table has them
    assert (count(c, "mcon").count_a, count(c, "via1").count_a, count(c, "via2").count_a,
            count(c, "via3").count_a) == (1 + 3 + 1, 1 + 6 + 2 + 1 + 1, 1 + 4 + 1, 1 + 4)
    assert count(c, "via1").area_a_nm2 == 11 * 150 * 150
    assert count(c, "mcon").area_a_nm2 == 5 * 170 * 170
    assert count(c, "via2").area_a_nm2 == count(c, "via3").area_a_nm2 + 200 * 200
    # a port's label at the Tcl integer centre of its box, its short side the size, turned on a
    # tall box; an inner label 16 units
    u = NM_PER_UNIT
    assert c.labels.a == (("inner", 3201 * u, 0, 0, 16 * u), ("vdd", 3060 * u, 0, 0, 64 * u),
                          ("vss", 2632 * u, 100 * u, 1, 64 * u))


# ERRORS

def _tiny_gds(path: Path, cells=("lib_prim",)) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name in cells:
        ly.create_cell(name).shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 500, 500))
    ly.write(str(path))
    return path


def _library(*objs) -> Library:
    dsn = LayDesign(name="top", libname="lib")
    for i, o in enumerate(objs):
        o.name = f"o{i}"
        dsn.append(o)
    lib = Library(name="lib")
    lib.append(dsn)
    return lib


def test_unknown_layer_is_named_and_nothing_written(tmp_path):
    gds = _tiny_gds(tmp_path / "magic.gds")
    out = tmp_path / "out.gds"
    out.write_bytes(b"previous")
    lib = _library(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["metal9", "drawing"]))
    with pytest.raises(LayoutError, match="'metal9'"):
        write_klayout(lib, "top", gds, [], (), out)
    assert out.read_bytes() == b"previous"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["magic.gds", "out.gds"]


def test_primitive_missing_from_magic_gds_is_named(tmp_path):
    gds = _tiny_gds(tmp_path / "magic.gds")
    lib = _library(Instance(xy=np.array([0, 0]), libname="lib", cellname="absent"))
    with pytest.raises(LayoutError, match=r"magic\.gds: no cell lib_absent"):
        write_klayout(lib, "top", gds, [], (), tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_primitive_placed_at_its_origin(tmp_path):
    gds = _tiny_gds(tmp_path / "magic.gds")
    lib = _library(Instance(xy=np.array([7, -3]), libname="lib", cellname="prim"))
    out = write_klayout(lib, "top", gds, [], (), tmp_path / "out.gds")
    ly = kdb.Layout()
    ly.read(str(out))
    (inst,) = ly.cell("top").each_inst()
    assert inst.cell.name == "lib_prim" and inst.trans == kdb.Trans(7 * NM_PER_UNIT, -3 * NM_PER_UNIT)


def test_transform_other_than_r0_names_the_instance(tmp_path):
    gds = _tiny_gds(tmp_path / "magic.gds")
    inst = Instance(xy=np.array([0, 0]), libname="lib", cellname="prim", transform="MX")
    lib = _library(inst)
    with pytest.raises(LayoutError, match="instance o0 of lib_prim: transform MX"):
        write_klayout(lib, "top", gds, [], (), tmp_path / "out.gds")


def test_missing_magic_gds_is_named(tmp_path):
    lib = _library(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["M1", "drawing"]))
    with pytest.raises(LayoutError, match="nothere.gds"):
        write_klayout(lib, "top", tmp_path / "nothere.gds", [], (), tmp_path / "out.gds")


def test_label_off_metal2_is_an_error(tmp_path):
    gds = _tiny_gds(tmp_path / "magic.gds")
    lib = _library(Rect(xy=np.array([[0, 0], [100, 64]]), layer=["M2", "drawing"]))
    with pytest.raises(LayoutError, match="label far at 200, 32"):
        write_klayout(lib, "top", gds, [], (("far", (200, 32)),), tmp_path / "out.gds")


def test_missing_and_garbled_files_are_named(tmp_path):
    good = _tiny_gds(tmp_path / "good.gds", cells=("top",))
    missing = tmp_path / "missing.gds"
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n" + bytes(range(256)))
    for a, b, bad in ((missing, good, missing), (good, missing, missing), (garbled, good, garbled),
                      (good, garbled, garbled)):
        with pytest.raises(LayoutError) as err:
            compare_gds(a, b, "top")
        assert str(bad) in str(err.value)
    with pytest.raises(LayoutError, match=r"good\.gds: no cell absent"):
        compare_gds(good, good, "absent")


def _met2_gds(path: Path, dbu: float, label=("vdd", 1.0, 0.25)) -> Path:
    """One met2 box (0, 0)-(2, 0.5) um and one met2 label in cell top, drawn in um at database unit dbu."""
    ly = kdb.Layout()
    ly.dbu = dbu
    top = ly.create_cell("top")
    top.shapes(ly.layer(*GDS_LAYERS["met2"])).insert(kdb.DBox(0, 0, 2.0, 0.5))
    text, x, y = label
    top.shapes(ly.layer(*T.MET2_LABEL)).insert(kdb.DText(text, x, y))
    ly.write(str(path))
    return path


# the comparison reads areas and label places in nm: another database unit is refused, in either file
@pytest.mark.parametrize("dbu_a, dbu_b", [(0.001, 0.0005), (0.0005, 0.001)])
def test_another_database_unit_is_refused_naming_the_file_and_unit(tmp_path, dbu_a, dbu_b):
    a, b = _met2_gds(tmp_path / "a.gds", dbu_a), _met2_gds(tmp_path / "b.gds", dbu_b)
    odd = a if dbu_a == 0.0005 else b
    with pytest.raises(LayoutError, match=re.escape(f"{odd}: database unit 0.0005 um; the comparison reads 0.001 um")):
        compare_gds(a, b, "top")


# the same met2 box, the label's text or place changed; the same label passes
@pytest.mark.parametrize("label_b, passed", [(("vss", 1.0, 0.25), False), (("vdd", 1.005, 0.25), False),
                                             (("vdd", 1.0, 0.25), True)])
def test_a_label_of_other_text_or_place_fails(tmp_path, label_b, passed):
    a, b = _met2_gds(tmp_path / "a.gds", 0.001), _met2_gds(tmp_path / "b.gds", 0.001, label_b)
    c = compare_gds(a, b, "top")
    assert all(x.xor_nm2 == 0 for x in c.xors) and all(k.xor_nm2 == 0 for k in c.counts)
    assert c.passed is passed
    assert c.report().splitlines()[-2:] == [f"met2.label 69/5 count = 1 1  same = {'yes' if passed else 'no'}",
                                            f"passed = {'yes' if passed else 'no'}"]


# two empty cells would read equal on every layer: a comparison of nothing is refused, in either file
@pytest.mark.parametrize("empty_first", [True, False])
def test_an_empty_cell_is_refused_naming_the_file(tmp_path, empty_first):
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("top")
    empty = tmp_path / "empty.gds"
    ly.write(str(empty))
    full = _met2_gds(tmp_path / "full.gds", 0.001)
    a, b = (empty, full) if empty_first else (full, empty)
    with pytest.raises(LayoutError, match=re.escape(f"{empty}: cell top holds no shape on the compared layers")):
        compare_gds(a, b, "top")


def test_same_file_passes_and_report_is_one_line_a_layer(tmp_path):
    good = _tiny_gds(tmp_path / "good.gds", cells=("top",))
    c = compare_gds(good, good, "top")
    assert c.passed
    lines = c.report().splitlines()
    assert [ln for ln in lines if ln.startswith("met1 ")] == ["met1 68/20 xor_um2 = 0.000000"]
    assert lines[-1] == "passed = yes"


def test_layout_command_takes_writer(capsys):
    from dunrake.cli import main
    with pytest.raises(SystemExit) as done:
        main(["layout", "--help"])
    assert done.value.code == 0
    assert "--writer {magic,klayout}" in capsys.readouterr().out
    with pytest.raises(SystemExit) as done:
        main(["layout", "ota", "--writer", "nokit"])
    assert done.value.code == 2
