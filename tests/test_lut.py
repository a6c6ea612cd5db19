"""gm/ID tables: `dunrake lut`, the table reader and its lookups (sky130's models are binned in W,
so every finger width is its own table).

One real table (nfet_01v8 at tt, the standard grid, built by the command into a tmp folder) is held
to a second ngspice simulation of the device and to a hand calculation of gm/ID. The machinery
(edges, signs, headers, failures, determinism) runs on tables over small grids. ngspice must be on
PATH: a missing tool fails these tests.
"""
import argparse
import json
from pathlib import Path

import numpy as np
import pytest

from dunrake import spice
from dunrake.lut import sweep
from dunrake.lut.cli import add_lut_parser, run_lut
from dunrake.lut.table import OffGrid, Table, TableError, load_table
from dunrake.spec import load_spec, lut_corner

ROOT = Path(__file__).resolve().parent.parent
LIMITS = f"{ROOT}/signoff/ota.limits.toml,{ROOT}/signoff/pump.limits.toml"
TT = lut_corner(load_spec(ROOT / "signoff" / "ota.limits.toml"), "tt")
SMALL_1V8 = sweep.Grid((1.0, 2.0), (0.18, 0.5), (0.0, 1.8, 0.1), (0.0, 1.8, 0.3), (0.0, 0.4))
SMALL_5V = sweep.Grid((1.0,), (0.5,), (0.0, 5.0, 0.25), (0.0, 5.0, 0.5), (0.0, 1.0))
POINT = dict(w=1.0, l=0.5, vgs=0.6, vds=0.9, vsb=0.2)     # on the grid of 5.4


def small_grid(dev):
    return SMALL_1V8 if dev.rating == 1.8 else SMALL_5V


def lut_args(out: Path, **kw) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="dunrake")
    add_lut_parser(parser.add_subparsers(dest="command"))
    argv = ["lut", "--devices", kw.pop("devices", "nfet_01v8"), "--corners", kw.pop("corners", "tt"),
            "--out", str(out / "lut"), "--runs", str(out / "runs"), "--limits", LIMITS, *kw.pop("extra", [])]
    return parser.parse_args(argv)


def build_small(folder: Path, names=("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5")) -> sweep.Built:
    built = sweep.build_tables([sweep.device(name) for name in names], [TT], folder / "lut", folder / "runs",
                               limits={}, command="pytest tests/test_lut.py", grid_of=small_grid,
                               progress=False)
    assert not built.failures, built.failures
    return built


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """nfet_01v8 at tt on the grid of 5.4, built by `dunrake lut` itself."""
    folder = tmp_path_factory.mktemp("real")
    assert run_lut(lut_args(folder)) == 0
    return folder, load_table(folder / "lut" / "nfet_01v8_tt.npz")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    build_small(folder)
    return folder / "lut"


def small_table(small, name="nfet_01v8") -> Table:
    dev = sweep.device(name)
    return load_table(small / f"{name}_tt.npz", grid=small_grid(dev))


def second_simulation(tmp_path, model: str, polarity: str, point: dict, step: float = 0.002) -> dict:
    """An ngspice op of one device at the point, and at VGS +- step for a hand gm: a deck of its own."""
    sense = 1 if polarity == "n" else -1
    inner = f"@m.xm1.m{model}"
    vg = lambda vgs: f"{sense * vgs:.6f}"
    deck = spice.header(f"{model} at one point: a second simulation for the gm/ID table", TT) + "\n".join([
        f"vg g 0 {vg(point['vgs'])}", f"vd d 0 {sense * point['vds']}", f"vb b 0 {-sense * point['vsb']}",
        f"xm1 d g 0 b {model} w={point['w']} l={point['l']} nf=1",
        spice.control([
            "op", f"let id_m1 = {inner}[id]", f"let gm_m1 = {inner}[gm]", f"let gds_m1 = {inner}[gds]",
            f"let i_drain = {-sense}*i(vd)", "print id_m1 gm_m1 gds_m1 i_drain",
            f"alter vg = {vg(point['vgs'] + step)}", "op", f"let i_up = {-sense}*i(vd)", "print i_up",
            f"alter vg = {vg(point['vgs'] - step)}", "op", f"let i_down = {-sense}*i(vd)", "print i_down",
        ]).rstrip("\n"), ".end"]) + "\n"
    names = ("id_m1", "gm_m1", "gds_m1", "i_drain", "i_up", "i_down")
    return spice.run(spice.Job("one_point", deck, tmp_path / "one_point", 10.0, values=names)).values


# ---- the real table against a second simulation and a hand calculation

def test_table_value_against_a_second_simulation(real, tmp_path):
    _, table = real
    op = second_simulation(tmp_path, "sky130_fd_pr__nfet_01v8", "n", POINT)
    for quantity, name in (("id", "id_m1"), ("gm", "gm_m1"), ("gds", "gds_m1")):
        assert table.value(quantity, **POINT) == pytest.approx(op[name], rel=0.005), quantity
    assert table.value("id", **POINT) == pytest.approx(op["i_drain"], rel=0.005)


def test_gm_id_against_a_hand_calculation(real, tmp_path):
    _, table = real
    op = second_simulation(tmp_path, "sky130_fd_pr__nfet_01v8", "n", POINT)
    gm_hand = (op["i_up"] - op["i_down"]) / 0.004          # central difference over VGS +- 2 mV
    assert table.gm_id(**POINT) == pytest.approx(gm_hand / op["i_drain"], rel=0.005)


def test_real_table_header(real):
    _, table = real
    head = table.header
    assert head["generated"].startswith("by `dunrake lut --devices nfet_01v8 --corners tt`")
    assert (head["kit"], head["section"], head["corner"], head["temp_c"]) == ("sky130A", "tt", "tt", 27.0)
    assert head["widths_um"] == [1.0, 2.0, 5.0] and head["ngspice"].startswith("ngspice-")
    assert head["library"].endswith("sky130A/libs.tech/combined/sky130.lib.spice")
    assert table.axes["vgs"][-1] == 1.8 and len(table.axes["vgs"]) == 73 and len(table.axes["vds"]) == 73
    assert table.data["id"].shape == (3, 11, 4, 73, 73)


def test_a_second_run_is_up_to_date(real, capsys):
    folder, _ = real
    path = folder / "lut" / "nfet_01v8_tt.npz"
    before = path.stat().st_mtime_ns
    assert run_lut(lut_args(folder)) == 0
    assert "nfet_01v8_tt.npz  up to date" in capsys.readouterr().out
    assert path.stat().st_mtime_ns == before


def test_figures_at_one_point(real):
    _, table = real
    gm, current, gds, cgg = (table.value(q, **POINT) for q in ("gm", "id", "gds", "cgg"))
    assert table.gm_id(**POINT) == pytest.approx(gm / current)
    assert table.id_w(**POINT) == pytest.approx(current / 1.0)
    assert table.gm_gds(**POINT) == pytest.approx(gm / gds)
    assert table.ft(**POINT) == pytest.approx(gm / (2 * np.pi * cgg))
    assert table.cgg_w(**POINT) == pytest.approx(cgg)
    assert 0 < table.vdsat(**POINT) < POINT["vgs"]


@pytest.mark.parametrize("gm_id", [5.0, 10.0, 20.0])
def test_vgs_for_gm_id_round_trip(real, gm_id):
    _, table = real
    at = dict(w=2.0, l=0.7, vds=0.9, vsb=0.0)
    vgs = table.vgs_for_gm_id(gm_id, **at)
    assert table.gm_id(vgs=vgs, **at) == pytest.approx(gm_id, rel=1e-9)


def test_each_width_is_its_own_simulation(real):
    """Per-um current differs between finger widths; a table never rescales one from another."""
    _, table = real
    at = dict(l=0.5, vgs=0.6, vds=0.9, vsb=0.0)
    per_um = [table.id_w(w=w, **at) for w in (1.0, 2.0, 5.0)]
    assert len({round(x, 12) for x in per_um}) == 3


# ---- grid edges, widths, the gm/ID search

EDGES = {"l": (0.18, 0.5), "vsb": (0.0, 0.4), "vds": (0.0, 1.8), "vgs": (0.0, 1.8)}
MIDDLE = dict(w=1.0, l=0.3, vsb=0.2, vds=0.9, vgs=0.9)


@pytest.mark.parametrize("axis", EDGES)
def test_a_lookup_past_each_edge_is_refused_and_just_inside_is_not(small, axis):
    table = small_table(small)
    low, high = EDGES[axis]
    for outside in (low - 1e-6, high + 1e-6):
        with pytest.raises(OffGrid, match=rf"{axis} = .* is off the grid .*not extrapolated"):
            table.value("gm", **{**MIDDLE, axis: outside})
    for inside in (low + 1e-6, low, high, high - 1e-6):
        assert np.isfinite(table.value("gm", **{**MIDDLE, axis: inside}))


def test_only_a_tabulated_width(small):
    table = small_table(small)
    for w in (1.0, 2.0):
        assert table.value("id", **{**MIDDLE, "w": w}) > 0
    for w in (1.5, 5.0, 0.999):
        with pytest.raises(OffGrid, match=r"not a tabulated finger width \(1, 2 um\); use W = nf x"):
            table.value("id", **{**MIDDLE, "w": w})


def test_interpolation_linear_in_vgs_and_log_l(small):
    table = small_table(small)
    at = dict(w=1.0, vsb=0.0, vds=0.9)
    low, high = (table.value("gm", l=0.18, vgs=v, **at) for v in (0.6, 0.7))
    assert table.value("gm", l=0.18, vgs=0.65, **at) == pytest.approx((low + high) / 2, rel=1e-6)
    short, long = (table.value("gm", l=l, vgs=0.6, **at) for l in (0.18, 0.5))
    assert table.value("gm", l=(0.18 * 0.5) ** 0.5, vgs=0.6, **at) == pytest.approx((short + long) / 2, rel=1e-6)


def synthetic(ratio_along_vgs) -> Table:
    """A table of one point but VGS, with gm/ID as given along VGS (id 1 A everywhere, so exact)."""
    vgs = np.linspace(0.0, 1.0, len(ratio_along_vgs))
    shape = (1, 1, 1, 1, len(vgs))
    data = {q: np.ones(shape, dtype="float32") for q in sweep.QUANTITIES}
    data["gm"] = np.asarray(ratio_along_vgs, dtype="float32").reshape(shape)
    axes = {"w": np.array([1.0]), "l": np.array([1.0]), "vsb": np.array([0.0]), "vds": np.array([1.0]), "vgs": vgs}
    return Table(Path("synthetic.npz"), {}, axes, data)


@pytest.mark.parametrize("curve,peak_vgs", [([20, 30, 25, 10, 5], 0.25), ([30, 20, 25, 10, 5], 0.0)])
def test_gm_id_search_takes_the_greatest_and_its_falling_side(curve, peak_vgs):
    table = synthetic(curve)
    at = dict(w=1.0, l=1.0, vds=1.0, vsb=0.0)
    assert table.vgs_for_gm_id(30.0, **at) == pytest.approx(peak_vgs)
    assert table.vgs_for_gm_id(10.0, **at) == pytest.approx(0.75)
    assert table.vgs_for_gm_id(29.999, **at) > peak_vgs
    for outside in (30.001, 4.999):
        with pytest.raises(OffGrid, match=r"gm/ID = .* is off the table"):
            table.vgs_for_gm_id(outside, **at)


# ---- PMOS sign, 5 V reach

def test_pmos_lookup_has_the_stated_sign(small, tmp_path):
    table = small_table(small, "pfet_01v8")
    assert table.header["polarity"] == "p" and table.header["sign"].startswith("magnitudes for both polarities")
    point = dict(w=1.0, l=0.5, vgs=1.2, vds=0.9, vsb=0.4)
    assert table.value("id", **point) > 0 and table.gm_id(**point) > 0 and table.value("vth", **point) > 0
    op = second_simulation(tmp_path, "sky130_fd_pr__pfet_01v8", "p", point)
    assert op["i_drain"] > 0        # current out of the drain: a conducting PMOS, gate at -1.2 V
    assert table.value("id", **point) == pytest.approx(op["i_drain"], rel=0.005)
    assert 0 < table.vgs_for_gm_id(8.0, w=1.0, l=0.5, vds=0.9, vsb=0.4) < 1.8


def test_5v_tables_reach_5v(small):
    for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        grid = sweep.standard_grid(sweep.device(name))
        assert grid.axis("vgs")[-1] == 5.0 and grid.axis("vds")[-1] == 5.0 and len(grid.axis("vgs")) == 201
        assert grid.lengths[0] == 0.5 and grid.vsb == (0.0, 0.5, 1.0, 2.0)
    for name in ("nfet_01v8", "pfet_01v8"):
        grid = sweep.standard_grid(sweep.device(name))
        assert grid.axis("vgs")[-1] == 1.8 and grid.lengths[0] == 0.15 and grid.vsb == (0.0, 0.2, 0.4, 0.6)
    table = small_table(small, "nfet_g5v0d10v5")
    at = dict(w=1.0, l=0.5, vds=5.0, vsb=0.0)
    assert table.value("id", vgs=5.0, **at) > table.value("id", vgs=4.75, **at) > 0


# ---- refused tables, each with its own message

def rewrite(source: Path, target: Path, change) -> Path:
    with np.load(source) as npz:
        arrays = {name: npz[name] for name in npz.files}
    header = json.loads(str(arrays["header"]))
    change(header, arrays)
    arrays["header"] = np.array(json.dumps(header))
    with open(target, "wb") as f:
        np.savez(f, **arrays)
    return target


def test_refused_tables(small, tmp_path):
    source = small / "nfet_01v8_tt.npz"
    grid = SMALL_1V8
    rebuild = r"rebuild with `dunrake lut --devices nfet_01v8 --corners tt`"
    cut = tmp_path / "nfet_01v8_tt.npz"
    cut.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(TableError, match=r"unreadable, cut short or not an npz .*" + rebuild):
        load_table(cut, grid=grid)
    kit = rewrite(source, tmp_path / "kit.npz", lambda h, a: h.update(kit="nokit"))
    with pytest.raises(TableError, match=r"built for kit 'nokit', this machine's is 'sky130A'; " + rebuild):
        load_table(kit, grid=grid)
    with pytest.raises(TableError, match=r"built on another grid \(widths, lengths, vgs, vds, vsb differ.*" + rebuild):
        load_table(source)      # the small grid is not the grid of 5.4
    library = rewrite(source, tmp_path / "lib.npz", lambda h, a: h.update(library_sha="000000000000"))
    with pytest.raises(TableError, match=r"built from model library sha 000000000000, the kit's files now give"):
        load_table(library, grid=grid)
    missing = rewrite(source, tmp_path / "gm.npz", lambda h, a: a.pop("gm"))
    with pytest.raises(TableError, match=r"quantity gm missing"):
        load_table(missing, grid=grid)
    garbled = tmp_path / "garbled.npz"
    with open(garbled, "wb") as f:
        np.savez(f, header=np.array("{not json"))
    with pytest.raises(TableError, match=r"header is not JSON"):
        load_table(garbled, grid=grid)
    with pytest.raises(TableError, match=r"pfet_01v8_ss\.npz: no such table; build it with "
                                         r"`dunrake lut --devices pfet_01v8 --corners ss`"):
        load_table(tmp_path / "pfet_01v8_ss.npz")
    assert load_table(source, grid=grid).device == "nfet_01v8"


def test_device_nokit_exits_2_naming_it(tmp_path, capsys):
    assert run_lut(lut_args(tmp_path, devices="nfet_01v8,nokit")) == 2
    err = capsys.readouterr().err
    assert "--devices nokit: kit sky130A has no device sky130_fd_pr__nokit" in err
    assert not (tmp_path / "lut").exists()


def test_no_pdk_root_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert run_lut(lut_args(tmp_path)) == 2
    assert "--devices nfet_01v8: PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("kw,says", [
    (dict(corners="tt,sf"), "not a table corner"),
    (dict(corners="tt,"), "an empty name"),
    (dict(extra=["--workers", "0"]), "--workers 0: at least 1"),
])
def test_bad_input_exits_2(tmp_path, capsys, kw, says):
    assert run_lut(lut_args(tmp_path, **kw)) == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


def test_an_unknown_corner_is_blamed_on_the_command_line(tmp_path, capsys):
    assert run_lut(lut_args(tmp_path, corners="zz")) == 2
    err = capsys.readouterr().err
    assert err == "dunrake lut: --corners zz: zz is not a table corner (tt, ss, ff)\n"


def test_a_limits_file_of_another_kit_exits_2_naming_it(tmp_path, capsys):
    limits = tmp_path / "ota.limits.toml"
    text = (ROOT / "signoff" / "ota.limits.toml").read_text()
    limits.write_text(text.replace('kit = "sky130"', 'kit = "nokit"', 1))
    parser = argparse.ArgumentParser(prog="dunrake")
    add_lut_parser(parser.add_subparsers(dest="command"))
    args = parser.parse_args(["lut", "--devices", "nfet_01v8", "--corners", "tt", "--out", str(tmp_path / "lut"),
                              "--runs", str(tmp_path / "runs"), "--limits", str(limits)])
    assert run_lut(args) == 2
    assert f'{limits}: kit = "nokit": not a kit whose models dunrake runs (sky130)' in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


def test_a_failed_run_leaves_no_table_and_names_deck_and_line(tmp_path):
    bad = sweep.Grid((1.0,), (0.01,), (0.0, 1.8, 0.3), (0.0, 1.8, 0.9), (0.0,))   # L below the kit's bins
    built = sweep.build_tables([sweep.device("nfet_01v8")], [TT], tmp_path / "lut", tmp_path / "runs", limits={},
                               command="pytest", grid_of=lambda dev: bad, progress=False)
    assert built.written == ()
    assert built.failures[0].startswith("nfet_01v8_tt_w1: ")
    assert "nfet_01v8_tt_w1.sp: failed; " in built.failures[0]
    assert "nfet_01v8_tt_w1.log:" in built.failures[0] and "Error" in built.failures[0]
    assert built.failures[-1].endswith("nfet_01v8_tt.npz: not written")
    assert list((tmp_path / "lut").glob("*")) == []


def test_deck_reads_as_spice(small):
    deck = sweep.sweep_deck(sweep.device("pfet_01v8"), TT, 2.0, SMALL_1V8, "dunrake lut --devices pfet_01v8")
    lines = deck.splitlines()
    assert lines[0].startswith("gm/ID sweep of sky130_fd_pr__pfet_01v8, W 2 um, corner tt at 27 C (generated by")
    assert "vsg 0 g 0" in lines and "vsd 0 d 0" in lines and "vbs1 b1 0 0.4" in lines
    assert "xl0p18_b0p4 d g 0 b1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1" in lines
    assert "dc vsg 0 1.8 0.1 vsd 0 1.8 0.3" in lines and lines[-1] == ".end"
    assert deck.count(".control") == 1 and spice.ONE_THREAD in deck


def test_two_builds_give_equal_arrays(small, tmp_path):
    build_small(tmp_path, names=("nfet_01v8", "pfet_01v8"))
    for name in ("nfet_01v8", "pfet_01v8"):
        first, second = small_table(small, name), small_table(tmp_path / "lut", name)
        for quantity in sweep.QUANTITIES:
            assert np.array_equal(first.data[quantity], second.data[quantity]), (name, quantity)
