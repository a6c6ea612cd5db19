"""`dunrake bench pump`: each load row just inside and just past its limit, the stretch rows printed
and gating nothing, a run that has not settled, a figure missing from a run, bad input, the plot,
the extracted netlist with a stand-in for `signoff extract` (no Magic), one run of the real deck at
tt, and the deck's stress and junction figures against a second reading of the same waveform.

ngspice must be on PATH and PDK_ROOT set: a missing tool or kit fails these tests, it does not skip
them."""
from __future__ import annotations

import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dunrake import netlist, spice
from dunrake.bench import judge, pump_deck
from dunrake.bench import pump as bench_pump
from dunrake.config import load_chip
from dunrake.design import read_design
from dunrake.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "signoff" / "pump.limits.toml")
TT = SPEC.corner("tt")
EPS = 1e-6

# row -> (figure, corner it is judged at here, min, max)
GATING = {"vexe_typical": ("vexe_v", "tt", 4.3, None), "vexe_slow": ("vexe_v", "ss_1v62_85", 3.9, None),
          "mos_stress": ("mos_stress_v", "tt", None, 5.5), "junction_forward": ("junction_forward_v", "tt", None, 0.5),
          "load_capacitance": ("load_pf", "tt", 0.6, None), "clock": ("clock_khz", "tt", 5.0, None)}
STRETCH = {"junction_forward_startup": ("junction_forward_startup_v", None, 0.5),
           "pump_current": ("supply_current_ua", None, 5.0)}


def _figures(**given) -> dict[str, float]:
    """A run's figures, each well inside its row and settled, with the given ones replaced."""
    figures = {"vexe_v": 4.5, "vexe_change_pct": 1e-4, "load_pf": 0.8, "clock_khz": 10.0, "supply_current_ua": 0.05,
               "mos_stress_v": 4.0, "junction_forward_v": 0.2, "junction_forward_startup_v": 0.3}
    return {**figures, **given}


def _outcome(corner: str = "tt", **given) -> judge.Outcome:
    nominal = {name: _figures() for name in ("tt", "ss_1v62_85", "ff_1v98_m40")}
    nominal[corner] = _figures(**given)
    return judge.Outcome(nominal, {}, {}, "tt")


# JUDGING

def test_the_load_rows_are_the_stated_ones():
    found = {row.name: (row.measure, row.min, row.max, row.stretch) for row in bench_pump.load_rows(SPEC)}
    stated = {name: (figure, low, high, False) for name, (figure, _, low, high) in GATING.items()}
    stated |= {name: (figure, low, high, True) for name, (figure, low, high) in STRETCH.items()}
    assert found == stated
    assert SPEC.row("vexe_typical").corners == ("tt",) and SPEC.row("vexe_slow").corners == ("ss_1v62_85",)


@pytest.mark.parametrize("name", GATING)
def test_each_row_just_inside_and_just_past_its_limit(name):
    figure, corner, low, high = GATING[name]
    edge, sign = (low, -1) if low is not None else (high, +1)
    for value, met in ((edge - sign * EPS, True), (edge, True), (edge + sign * EPS, False)):
        judged, left = bench_pump.judge_load_rows(SPEC, _outcome(corner, **{figure: value}))
        assert left == ["nmos_isolated (wells.unisolated_nmos): no wells bench in `dunrake bench pump`"]
        missed = [(j.row.name, j.where) for j in judged if not j.met]
        assert missed == ([] if met else [(name, corner)]), value
        line = next(line for line in judge.figure_tables(judged).splitlines()
                    if line.startswith(f"| {name} | {corner} |"))
        assert line.split("|")[-2].strip() == ("met" if met else "missed"), line
        assert bench_pump.verdict_line(judged).startswith("All 14 judgements met" if met else
                                                          f"1 of 14 judgements missed: {name} at {corner}.")


@pytest.mark.parametrize("name", STRETCH)
def test_a_stretch_row_past_its_limit_is_printed_and_gates_nothing(name):
    figure, _, high = STRETCH[name]
    judged, _ = bench_pump.judge_load_rows(SPEC, _outcome("ss_1v62_85", **{figure: high + EPS}))
    line = next(line for line in judge.figure_tables(judged).splitlines()
                if line.startswith(f"| {name} | ss_1v62_85 |"))
    assert line.endswith("| missed, stretch: gates nothing |"), line
    assert bench_pump.verdict_line(judged) == ("All 14 judgements met. Stretch rows, printed and gating nothing: "
                                               f"1 of 6 missed: {name} at ss_1v62_85.")


def test_samples_hold_each_row_of_the_typical_corner():
    samples = {name: (value, value) for name, value in _figures().items()}
    samples["vexe_v"] = (4.5, 4.3 - EPS)
    judged, _ = bench_pump.judge_load_rows(SPEC, judge.Outcome(_outcome().nominal, samples, {}, "tt"))
    over = {j.row.name: j for j in judged if "samples" in j.where}
    assert "vexe_slow" not in over          # a row of the slow corner is not held at tt
    assert not over["vexe_typical"].met and over["vexe_typical"].worst == (4.3 - EPS, "sample 2")
    assert over["vexe_typical"].where == "tt, 2 samples (mismatch; the row asks nominal runs)"
    assert "| vexe_v | 4.3 | 4.4 | 4.5 |" in bench_pump.spread_table(judge.Outcome({}, samples, {}, "tt"))


# STEADY STATE

def _runs(corners) -> list[judge.Run]:
    return [judge.Run("load", SPEC.corner(c), Path("pump_load.sp"), Path("pump.spice"), Path(c)) for c in corners]


def test_a_run_that_has_not_settled_is_named():
    assert pump_deck.settled(_figures(vexe_change_pct=0.1 - EPS))
    assert not pump_deck.settled(_figures(vexe_change_pct=0.1))
    items = _runs(("tt", "ss_1v62_85"))
    measured = [judge.Measured(_figures()), judge.Measured(_figures(vexe_change_pct=0.25))]
    assert bench_pump.unsettled(items, measured) == ["ss_1v62_85 (0.25 %)"]
    table = bench_pump.steady_table(items, measured)
    assert "| tt | 4.5 | 0.0001 | settled |" in table and "| ss_1v62_85 | 4.5 | 0.25 | not settled |" in table


# THE PLOT

def test_the_plot_is_a_small_png():
    period = np.arange(1.0, pump_deck.PUMP_CYCLES + 1)
    cycles = {c: (period, v * (1 - np.exp(-period / 3))) for c, v in (("tt", 4.56), ("ss_1v62_85", 4.02))}
    data = bench_pump.cycles_png(cycles, bench_pump.load_rows(SPEC)[:2], "Pump V_EXE by clock period")
    assert data.startswith(b"\x89PNG") and len(data) < judge.PNG_MAX_BYTES


def test_the_cycle_lines_read_each_period_where_the_deck_reads_vexe():
    lines = pump_deck.cycle_lines(200.0, 30)
    reads = [line for line in lines if line.startswith("meas tran vexe_end")]
    assert len(reads) == 30 and reads[0].endswith("at=198.5u") and reads[-1].endswith("at=5998.5u")
    assert lines[-1] == "wrdata vexe_cycles.txt vexe_at_end"


# THE COMMAND, ON A COPY OF THE PROJECT

def _dunrake(args, cwd, env: dict[str, str] | None = None):
    env = dict(os.environ, PYTHONPATH=str(cwd), **(env or {}))
    return subprocess.run([sys.executable, "-m", "dunrake", *args], cwd=cwd, env=env, capture_output=True, text=True)


def _project(folder: Path) -> Path:
    for name in ("dunrake", "cfg", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "build").mkdir()
    return folder


def _fake_pump(project: Path, **given) -> None:
    """A resistor for a pump and a deck of a tenth of a second's work that prints the given figures
    (None leaves one out) over a load waveform for the plot's lines to read."""
    figures = {name: value for name, value in _figures(**given).items() if value is not None}
    netlist.write(project / "build/wrist/pump/pump.spice", ".subckt pump vdd vss clk vexe\nR1 vdd vexe 1k\n.ends\n")
    netlist.write(project / "build/wrist/benches/pump_load.sp", "\n".join(
        ["* a pump load deck for the tests", ".param period = 200u", "Vdd vdd 0 {vdd}", "Xdut vdd 0 0 vexe pump",
         "Rload vexe load 1k", "Cload load 0 1n", ".control", "set num_threads=1", "tran 10u 6000u"]
        + [f"let {name} = {value!r}" for name, value in figures.items()]
        + ["print " + " ".join(figures), ".endc", ".end"]) + "\n")


ARGS = ["bench", "pump", "--cfg", "cfg/wrist.toml", "--corners", "tt", "--mc", "0"]


def test_a_run_that_has_not_settled_exits_1_saying_so(tmp_path):
    project = _project(tmp_path)
    _fake_pump(project, vexe_change_pct=0.5)
    run = _dunrake(ARGS, project)
    assert run.returncode == 1, run.stderr
    assert "dunrake bench pump: not settled: tt (0.5 %)" in run.stderr
    text = (project / "build/wrist/pump/bench.md").read_text()
    assert "| tt | 4.5 | 0.5 | not settled |" in text and "Not settled: tt (0.5 %)" in text


def test_a_run_missing_a_figure_exits_1_naming_it_and_writes_no_table(tmp_path):
    project = _project(tmp_path)
    _fake_pump(project, junction_forward_v=None)
    run = _dunrake(ARGS, project)
    assert run.returncode == 1, run.stderr
    assert "1 of 1 runs failed" in run.stderr and "no value junction_forward_v in the log" in run.stderr
    assert not any((project / "build/wrist/pump" / name).exists() for name in bench_pump.OUTPUTS)


@pytest.mark.parametrize("args, says", [
    (["--corners", "tt,ss_1v80_27"], "--corners tt,ss_1v80_27: signoff/pump.limits.toml, signoff/crossings.toml: "
                                     "corner = ss_1v80_27: not a corner of either"),
    (["--mc", "1"], "--mc 1: 0, or 2 or more"),
    (["--netlist", "extracted"], "dunrake bench pump: --netlist extracted: build/wrist/pump/pump.gds: no layout to "
                                 "extract; run `dunrake layout pump --cfg cfg/wrist.toml` first"),
])
def test_bad_input_exits_2(tmp_path, args, says):
    project = _project(tmp_path)
    run = _dunrake(["bench", "pump", "--cfg", "cfg/wrist.toml", *args], project)
    assert run.returncode == 2, run.stderr
    assert says in run.stderr
    assert not (project / "build/runs").exists()


# THE EXTRACTED NETLIST, with a stand-in for `signoff extract`: no Magic

def _fake_signoff(folder: Path, netlist_text: str | None) -> dict[str, str]:
    """The environment of a `signoff` on PATH that writes netlist_text as pump.spice into its --to
    folder, as extraction does; None: one that fails as a broken extraction would."""
    (folder / "bin").mkdir()
    script = folder / "bin/signoff"
    body = ("print('extract: magic: no such layout', file=sys.stderr)\nsys.exit(1)\n" if netlist_text is None else
            "to = pathlib.Path(sys.argv[sys.argv.index('--to') + 1])\nto.mkdir(parents=True, exist_ok=True)\n"
            f"(to / 'pump.spice').write_text({netlist_text!r})\n")
    script.write_text(f"#!{sys.executable}\nimport pathlib, sys\n{body}")
    script.chmod(0o755)
    return {"PATH": f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}"}


def _extracted(units: int) -> str:
    """The resistor pump with its four pumping capacitors drawn as units, as Magic writes them."""
    lines = ["* pump, a stand-in for an extracted netlist", ".subckt pump vdd vss clk vexe", "R1 vdd vexe 1k"]
    for k, (top, bottom) in enumerate((("a1", "pha"), ("b1", "phb"), ("a2", "pha"), ("b2", "phb"))):
        lines += [f"X{k}_{u} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=15 w=15" for u in range(units)]
        lines.append(f"R{top} {top} vss 1k")
    return "\n".join(lines + ["Rpha pha vss 1k", "Rphb phb vss 1k", ".ends pump"]) + "\n"


def _drawn(project: Path, units: int = 2) -> None:
    """The fake pump with a design of the given units and a file standing for its layout."""
    from dunrake.design import design_to_json
    from dunrake.size.pump import design_of
    _fake_pump(project)
    netlist.write(project / "build/wrist/pump/design.json", design_to_json(design_of(units)))
    (project / "build/wrist/pump/pump.gds").write_bytes(b"a stand-in: the fake signoff does not read it")


EXTRACTED = [*ARGS, "--netlist", "extracted"]


def test_the_extracted_netlist_is_run_and_the_report_says_so(tmp_path):
    project = _project(tmp_path / "project")
    _drawn(project)
    run = _dunrake(EXTRACTED, project, _fake_signoff(tmp_path, _extracted(2)))
    assert run.returncode == 0, run.stderr
    assert "$ signoff extract signoff/pump.toml -D cfg=wrist --to build/wrist/extracted" in run.stdout
    text = (project / "build/wrist/pump/bench.md").read_text()
    assert "build/wrist/pump/pump.gds sha256:" in text.splitlines()[0]
    assert "# Pump load bench on the extracted netlist: tt;" in text
    assert "Not a sign-off: the extracted netlist of `signoff extract`, run by dunrake's own decks" in text
    assert ("Run: netlist build/wrist/extracted/pump.spice, from a fresh `signoff extract signoff/pump.toml -D "
            "cfg=wrist` of build/wrist/pump/pump.gds (2 MIM units a pumping capacitor)") in text
    assert "Not run: the wells check" in text and "| tt | 4.5 | 0.0001 | settled |" in text


def test_a_failed_extraction_exits_1_and_an_earlier_netlist_never_stands_in(tmp_path):
    project = _project(tmp_path / "project")
    _drawn(project)
    netlist.write(project / "build/wrist/extracted/pump.spice", _extracted(2))     # left by an earlier run
    run = _dunrake(EXTRACTED, project, _fake_signoff(tmp_path, None))
    assert run.returncode == 1, run.stderr
    assert "exit 1: extract: magic: no such layout" in run.stderr
    assert not (project / "build/wrist/extracted/pump.spice").exists()
    assert not any((project / "build/wrist/pump" / name).exists() for name in bench_pump.OUTPUTS)


def test_a_layout_older_than_the_sizing_exits_2_naming_both(tmp_path):
    project = _project(tmp_path / "project")
    _drawn(project, units=3)
    run = _dunrake(EXTRACTED, project, _fake_signoff(tmp_path, _extracted(2)))
    assert run.returncode == 2, run.stderr
    assert ("build/wrist/extracted/pump.spice: pumping capacitors of C1A 2, C1B 2, C2A 2, C2B 2 units, where "
            "build/wrist/pump/design.json has 3: the layout is not the sizing's; run `dunrake layout pump --cfg "
            "cfg/wrist.toml` first") in run.stderr
    assert not (project / "build/wrist/pump/bench.md").exists()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """A copy of the project with wrist's pump sized, run from the copy."""
    project = _project(tmp_path_factory.mktemp("sized_pump"))
    run = _dunrake(["size", "pump", "--cfg", "cfg/wrist.toml"], project)
    assert run.returncode == 0, run.stderr
    return project


def test_bench_pump_at_tt_on_the_schematic(sized):
    run = _dunrake(ARGS, sized)
    assert run.returncode == 0, run.stderr
    out = sized / "build/wrist/pump"
    text = (out / "bench.md").read_text()
    assert text.startswith("<!-- generated by `dunrake bench pump --cfg cfg/wrist.toml --corners tt --mc 0")
    assert "Not a sign-off" in text and "| tt | " in text and "| settled |" in text
    with open(out / "bench.csv") as f:
        rows = {r["figure"]: float(r["value"]) for r in csv.DictReader(f)}
    assert set(rows) == set(pump_deck.PUMP_FIGURES)
    assert rows["vexe_v"] >= 4.3 and rows["vexe_change_pct"] < pump_deck.PUMP_SETTLED_PCT
    data = (out / "vexe_cycles.png").read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < judge.PNG_MAX_BYTES
    period, vexe = judge.read_columns(sized / "build/runs/wrist/bench_pump/load_tt" / pump_deck.CYCLE_FILE, "load_tt",
                                      pump_deck.CYCLE_COLUMNS, "V_EXE by period")
    assert list(period) == list(range(1, pump_deck.PUMP_CYCLES + 1))
    assert vexe[-1] == pytest.approx(rows["vexe_v"], abs=1e-6)    # the deck's own vexe_v is the last period's
    assert "wrdata" not in (sized / "build/wrist/benches/pump_load.sp").read_text()


# THE STRESS FIGURES AGAINST A SECOND READING OF THE SAME WAVEFORM

def test_stress_and_junction_figures_equal_a_reading_of_the_raw_waveform(sized, tmp_path):
    """The deck once at tt, writing every node it probes; mos_stress_v, junction_forward_v and
    junction_forward_startup_v computed here from the waveforms must equal the deck's within 1 mV."""
    design = read_design(sized / "build/wrist/pump/design.json")
    pairs, junctions = pump_deck.pump_terminal_pairs(design), pump_deck.pump_junctions(design)
    nets = sorted({net for pair in pairs + junctions for net in pair} | {"vdd", "vss", "clk", "vexe"})
    probes = [pump_deck._probe(net) for net in nets] + ["v(load)"]
    run = judge.Run("load", TT, sized / "build/wrist/benches/pump_load.sp", sized / "build/wrist/pump/pump.spice",
                    tmp_path / "probes")
    job = spice.Job("probes", judge.deck_text(run, ("write probes.raw " + " ".join(probes),)), run.folder,
                    judge.EXPECTED_S["load"], pump_deck.PUMP_FIGURES, raw="probes.raw")
    result = spice.run(job)
    wave = result.raw
    assert set(probes) <= set(wave), sorted(set(probes) - set(wave))
    period_us = 1e6 / load_chip(sized / "cfg/wrist.toml").pump.clock_min
    last = wave["time"] >= (pump_deck.PUMP_CYCLES - pump_deck.PUMP_WINDOW) * period_us * 1e-6
    assert wave["time"][-1] == pytest.approx(pump_deck.PUMP_CYCLES * period_us * 1e-6) and 100 < last.sum() < len(last)
    v = lambda net: wave[pump_deck._probe(net)]
    stress = max(np.max(np.abs(v(a) - v(b))) for a, b in pairs)
    forward = max(np.max((v(a) - v(c))[last]) for a, c in junctions)
    forward_startup = max(np.max(v(a) - v(c)) for a, c in junctions)
    printed = result.values
    assert stress == pytest.approx(printed["mos_stress_v"], abs=1e-3)
    assert forward == pytest.approx(printed["junction_forward_v"], abs=1e-3)
    assert forward_startup == pytest.approx(printed["junction_forward_startup_v"], abs=1e-3)


def test_the_junctions_read_follow_the_redrawn_wells():
    """Issue 24: stage 1's PMOS on well1, stage 1's p-well on vss, stage 2's on pwell2; each 5 V
    NMOS p-well to the deep n-well on well; no junction to vdd or mid as a p-well any more."""
    from dunrake.size import pump as sizing
    junctions = set(pump_deck.pump_junctions(sizing.design_of(17)))
    assert {("a1", "well1"), ("mid", "well1"), ("vss", "a1"), ("vss", "well"), ("pwell2", "mid"),
            ("pwell2", "a2"), ("pwell2", "well"), ("a2", "well"), ("vexe", "well")} <= junctions
    assert not {(a, c) for a, c in junctions if a in ("vdd", "mid") and c in ("a1", "b1", "a2", "b2")}
