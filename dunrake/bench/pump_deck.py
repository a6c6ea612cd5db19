"""The pump's load deck (pump_load.sp): its periods, probes and figures, its rendering, and one run of
it with V_EXE read by clock period; the bench and the sizing after extraction both run it."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spice
from ..design import Design
from ..netlist import template_env, whole
from . import figures
from .judge import EXPECTED_S, BenchError, Measured, Run, deck_text, read_columns


# THE DECK: periods, probes and the figures it prints
PUMP_CYCLES = 30                    # clock periods from the supply ramp
PUMP_WINDOW = 5                     # the last periods, the steady state the junction row judges
PUMP_SETTLED_PCT = 0.1              # steady state: the last period moves V_EXE by less than this
PUMP_RAMP_US = 20                   # supply ramp, us
PUMP_FIGURES = figures.names("load")


def _probe(net: str) -> str:
    """A net of the pump as the load bench reads it: ports by their bench node, inner nets inside Xdut."""
    return f"v({net})" if net in ("vdd", "vss", "clk", "vexe") else f"v(xdut.{net})"


def pump_junctions(design: Design) -> tuple[tuple[str, str], ...]:
    """(anode, cathode) of every junction of the pump's MOS devices: an nfet's body to its source and
    drain, a pfet's source and drain to its body, and each 5 V nfet's p-well to the deep n-well
    (on the node of the pfets' n-wells, well)."""
    found = []
    for d in design.devices:
        if d.role == "c_cp":
            continue
        if "nfet" in d.model:
            found += [(d.b, d.d), (d.b, d.s)]
            if "g5v0d10v5" in d.model:
                found.append((d.b, "well"))
        else:
            found += [(d.d, d.b), (d.s, d.b)]
    return tuple(sorted({(a, c) for a, c in found if a != c}))


def pump_terminal_pairs(design: Design) -> tuple[tuple[str, str], ...]:
    """Every pair of different nets across which a pump MOS device stands."""
    import itertools
    pairs = set()
    for d in design.devices:
        if d.role != "c_cp":
            pairs |= {tuple(sorted(p)) for p in itertools.combinations({d.d, d.g, d.s, d.b}, 2)}
    return tuple(sorted(pairs))


def pump_control(design: Design, period_us: float) -> list[str]:
    stop = PUMP_CYCLES * period_us
    window = stop - PUMP_WINDOW * period_us
    lines = ["set numdgt=8", f"tran 0.1u {stop:g}u 0 0.5u uic",
             f"meas tran vexe_v find v(load) at={stop - 1.5:g}u",
             f"meas tran vexe_prev find v(load) at={stop - period_us - 1.5:g}u",
             "let vexe_change_pct = 100*abs(vexe_v - vexe_prev)/vexe_v",
             f"meas tran supply_average avg i(Vdd) from={window:g}u to={stop:g}u",
             "let supply_current_ua = -supply_average*1e6",
             "let load_pf = @cload[capacitance]*1e12",
             f"let clock_khz = {1e3 / period_us!r}",
             "* greatest voltage across any two terminals of a MOS device, the whole run",
             "let mos_stress_v = 0"]
    for a, b in pump_terminal_pairs(design):
        lines += [f"let across = vecmax(abs({_probe(a)} - {_probe(b)}))",
                  "if across > mos_stress_v", "let mos_stress_v = across", "end"]
    lines += ["* greatest forward bias of a junction: the last periods, and the whole run",
              "let n_last = length(time) - 1", f"let before = time lt {window:g}u",
              "let n_window = floor(mean(before)*length(before) + 0.5)",
              "let junction_forward_v = -10", "let junction_forward_startup_v = -10"]
    for anode, cathode in pump_junctions(design):
        lines += [f"let forward = {_probe(anode)} - {_probe(cathode)}",
                  "let whole = vecmax(forward)", "let steady = vecmax(forward[n_window, n_last])",
                  "if whole > junction_forward_startup_v", "let junction_forward_startup_v = whole", "end",
                  "if steady > junction_forward_v", "let junction_forward_v = steady", "end"]
    lines.append("print " + " ".join(PUMP_FIGURES))
    return lines


def render_pump_load(design: Design, head: str, chip) -> str:
    from ..study.dcv import switch_model
    period_us = 1e6 / chip.pump.clock_min
    return template_env().get_template("benches/pump_load.sp.j2").render(
        title="Pump load bench (vexe_v, load_pf, clock_khz, supply_current_ua, mos_stress_v, junction_forward_v, "
              "junction_forward_startup_v)",
        header=head, ramp_us=PUMP_RAMP_US, cycles=PUMP_CYCLES, period_us=whole(period_us),
        c_load_pf=f"{chip.pump.c_load * 1e12:g}", window=PUMP_WINDOW, switch_model=switch_model(),
        control=spice.control(pump_control(design, period_us)).rstrip("\n"))


BENCH = "load"                          # the deck pump_load.sp and the rows load.FIGURE


# V_EXE BY CLOCK PERIOD: lines added at the end of a nominal run's .control block, so that the plot
# reads the waveform the deck measured; the deck file itself stays as built
CYCLE_FILE = "vexe_cycles.txt"
CYCLE_COLUMNS = ("clock_period", "vexe_at_end")
READ_BEFORE_END_US = 1.5                # as the deck's vexe_v: inside the charging half, which ends
                                        # 1 us before the period does


def cycle_lines(period_us: float, cycles: int = PUMP_CYCLES) -> tuple[str, ...]:
    """The load's voltage at the end of the charging half of each clock period, 1 .. cycles, written
    by wrdata against the period's number."""
    lines = ["* V_EXE at the end of each charging half, for the plot", f"let vexe_by_period = vector({cycles})"]
    for k in range(1, cycles + 1):
        lines += [f"meas tran vexe_end find v(load) at={k * period_us - READ_BEFORE_END_US:g}u",
                  f"let vexe_by_period[{k - 1}] = vexe_end"]
    return tuple(lines) + ("set load_plot = $curplot", "setplot new",
                           f"let {CYCLE_COLUMNS[0]} = vector({cycles}) + 1",
                           f"let {CYCLE_COLUMNS[1]} = {{$load_plot}}.vexe_by_period",
                           f"setscale {CYCLE_COLUMNS[0]}", "set wr_singlescale", "set wr_vecnames",
                           f"wrdata {CYCLE_FILE} {CYCLE_COLUMNS[1]}")


_PERIOD = re.compile(r"^\.param\s+period\s*=\s*([-+0-9.eE]+)u\s*$", re.M | re.I)


def deck_period_us(deck: Path) -> float:
    """The clock period the load deck runs, from its `.param period = Nu` line."""
    found = _PERIOD.findall(Path(deck).read_text())
    if len(found) != 1:
        raise BenchError(f"{deck}: .param period: {len(found)} `.param period = NUMBERu` lines, expected 1")
    period = float(found[0])
    if not period > 0:
        raise BenchError(f"{deck}: .param period = {found[0]}u: not a positive time")
    return period


def simulate_load(run: Run) -> Measured:
    """One run of the load deck; a nominal run also writes and reads V_EXE by clock period."""
    plot = run.sample is None
    added = cycle_lines(deck_period_us(run.deck)) if plot else ()
    job = spice.Job(run.folder.name, deck_text(run, added), run.folder, EXPECTED_S[run.bench], run.names)
    result = spice.run(job)
    cycles = read_columns(run.folder / CYCLE_FILE, result.deck, CYCLE_COLUMNS, "V_EXE by period") if plot else None
    if cycles is not None and len(cycles[0]) != PUMP_CYCLES:
        raise BenchError(f"{run.folder / CYCLE_FILE}: {len(cycles[0])} periods, {PUMP_CYCLES} expected")
    return Measured({name: result.values[name] for name in run.names}, cycles=cycles)


def run_label(item: Run) -> str:
    return item.corner.name + (f", sample {item.sample}" if item.sample is not None else "")


def settled(figures: dict[str, float]) -> bool:
    """Steady state: the last clock period moved V_EXE by less than PUMP_SETTLED_PCT."""
    return figures["vexe_change_pct"] < PUMP_SETTLED_PCT
