"""`dunrake study pump --budget`: the pump's charge a clock period on the study's deck, from each
switch's channel current (ngspice's @m...[id], its direction from the nodes on either side), and
the output switch's gate drive at the end of the transfer; then the same deck with the switch's
gate moved back to b2 (the pump before issue 24) and with stage 1's PMOS moved back onto stage 2's
well, one knock-in at a time."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from dunrake import pool, spice
from dunrake.bench.pump_deck import PUMP_CYCLES, render_pump_load
from dunrake.config import Chip
from dunrake.design import Design
from dunrake.size import pump as sizing
from dunrake.size.pump import render_pump
from dunrake.study.pump import study_design
from dunrake.theory import pump as theory

PROBED_ROLES = ("stage1_nmos", "stage1_pmos", "stage2_nmos", "stage2_pmos", "bulk_switch", "well1_switch")
GROUPS = (                          # (name, roles): charge a period through each group of switches
    ("stage-1 input, from vdd", ("stage1_nmos",)),
    ("stage-1 output, into mid", ("stage1_pmos",)),
    ("stage-2 input, from mid", ("stage2_nmos",)),
    ("output switch, into vexe", ("stage2_pmos",)),
    ("stage-2 well switches, into well", ("bulk_switch",)),
    ("stage-1 well switches, into well1", ("well1_switch",)),
)
VTH = "@m.xdut.x{name}.m{model}[vth]"
READ_BEFORE_END_US = 1.5            # as the deck's vexe_v: the end of the transfer


@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    old_gate: bool = False          # the output switch gated by b2, and MP2B from b2 to vexe
    shared_well: bool = False       # stage 1's PMOS on well, no well1 switches


VARIANTS = (
    Variant("design", "the pump as drawn (issue 24)"),
    Variant("old gate", "the output switch gated by b2, as before issue 24, with MP2B", old_gate=True),
    Variant("old gate and wells", "and stage 1's PMOS on stage 2's well: the pump before issue 24 but for "
            "its switch widths, bulk switches and p-wells", old_gate=True, shared_well=True),
)


def variant_design(design: Design, variant: Variant) -> Design:
    """The design with the variant's old parts knocked back in."""
    devices = list(design.devices)
    if variant.old_gate:
        devices = [e for d in devices for e in ((replace(d, g="b2"), replace(d, name="MP2B", g="a2", s="b2"))
                                                if d.role == "stage2_pmos" else (d,))]
    if variant.shared_well:
        devices = [replace(d, b="well") if d.role == "stage1_pmos" else d
                   for d in devices if d.role != "well1_switch"]
    return replace(design, devices=tuple(devices))


def probes_of(design: Design) -> tuple[tuple[str, str, str, str, str], ...]:
    """(device, role, drain net, source net, model) of each switch the budget reads."""
    return tuple((d.name, d.role, d.d, d.s, d.model) for d in design.devices if d.role in PROBED_ROLES)


def device_current(name: str, model: str) -> str:
    """ngspice's channel current of a kit device inside Xdut: a magnitude, without its direction."""
    return f"@m.xdut.x{name.lower()}.m{model}[id]"


def budget_lines(probes, period_us: float, stop_us: float, gate: str) -> list[str]:
    """Charge a period through each switch's channel, forward (from its source's node to its drain's,
    while the source's node is the higher) and backward; the supply's; the output switch's source,
    gate and threshold at the end of the transfer. Printed in pC and V."""
    from dunrake.bench.pump_deck import _probe
    t0, t1 = stop_us - period_us, stop_us
    at = stop_us - READ_BEFORE_END_US
    lines = ["* ---- BUDGET: charge over the last period, pC, forward and backward a switch"]
    for name, _, drain, source, model in probes:
        lines += [f"let ich = {device_current(name, model)}",
                  f"let ifwd = ich * ({_probe(source)} gt {_probe(drain)})",
                  f"let irev = ich * ({_probe(drain)} gt {_probe(source)})",
                  f"meas tran qf integ ifwd from={t0:g}u to={t1:g}u",
                  f"meas tran qr integ irev from={t0:g}u to={t1:g}u",
                  f"let q_{name.lower()}_fwd = qf*1e12", f"let q_{name.lower()}_rev = -qr*1e12"]
    lines += [f"meas tran qvdd integ i(Vdd) from={t0:g}u to={t1:g}u", "let q_supply = -qvdd*1e12",
              "* ---- the output switch at the end of the transfer",
              f"meas tran a2_end find v(xdut.a2) at={at:g}u", f"meas tran gate_end find v(xdut.{gate}) at={at:g}u",
              f"meas tran mid_end find v(xdut.mid) at={at:g}u",
              f"meas tran vth_end find {VTH.format(name='mp2a', model=sizing.PFET_5V)} at={at:g}u",
              "let vth_mp2a = abs(vth_end)", "let vsg_over_vth = a2_end - gate_end - vth_mp2a"]
    names = [f"q_{p[0].lower()}_{way}" for p in probes for way in ("fwd", "rev")]
    return lines + ["print " + " ".join(names + ["q_supply", "a2_end", "gate_end", "mid_end", "vth_mp2a",
                                                  "vsg_over_vth"])]


def budget_names(probes) -> tuple[str, ...]:
    names = [f"q_{p[0].lower()}_{way}" for p in probes for way in ("fwd", "rev")]
    return tuple(names) + ("q_supply", "a2_end", "gate_end", "mid_end", "vth_mp2a", "vsg_over_vth", "vexe_v",
                           "vexe_change_pct")


@dataclass(frozen=True)
class Job:
    name: str
    variant: Variant
    ratio: float
    deck: str
    folder: Path
    names: tuple[str, ...]
    probes: tuple


def job(chip: Chip, corner, variant: Variant, ratio: float, runs: Path, command: str) -> Job:
    design = variant_design(study_design(ratio * chip.pump.c_load, sizing.mim_corner(corner)), variant)
    probes = probes_of(design)
    head = f"generated by `{command}`; not edited by hand"
    model = render_pump(design, head)
    bench = render_pump_load(design, head, chip).splitlines()
    period_us = 1e6 / chip.pump.clock_min
    gate = next(d.g for d in design.devices if d.name == "MP2A")
    extra = budget_lines(probes, period_us, PUMP_CYCLES * period_us, gate)
    text = "\n".join(bench[1:])
    saved = [VTH.format(name="mp2a", model=sizing.PFET_5V)] + [device_current(p[0], p[4]) for p in probes]
    text = text.replace("tran 0.1u", f"save all {' '.join(saved)}\ntran 0.1u", 1)
    text = text.replace("\nprint vexe_v", "\n" + "\n".join(extra) + "\nprint vexe_v", 1)
    name = f"budget_ratio{ratio:g}_{variant.name.replace(' ', '_')}"
    deck = (spice.header(f"* pump budget: C_CP = {ratio:g} C_L, {variant.name}", corner, {"vdd": corner.vdd})
            + model + text + "\n")
    return Job(name, variant, ratio, deck, Path(runs) / name, budget_names(probes), probes)


def run_job(item: Job) -> dict[str, float]:
    return spice.run(spice.Job(item.name, item.deck, item.folder, 30.0, item.names)).values


@dataclass(frozen=True)
class Budget:
    variant: Variant
    ratio: float
    vexe_v: float
    eq8_v: float
    q_load: float                   # pC, C_L V_EXE
    q_supply: float                 # pC from vdd, the clock drivers included
    forward: dict[str, float]       # group -> pC
    backward: dict[str, float]      # group -> pC (negative)
    a2_end: float
    gate_end: float
    mid_end: float
    vth: float
    vsg_over_vth: float
    settled: float


def budgets(chip: Chip, corner, command: str, runs: Path, ratios=(5.0, 20.0), workers: int | None = None,
            progress: bool = True) -> tuple[list[Budget], float]:
    jobs = [job(chip, corner, VARIANTS[0], ratio, runs, command) for ratio in ratios]
    jobs += [job(chip, corner, v, ratios[0], runs, command) for v in VARIANTS[1:]]
    done = pool.run_jobs(run_job, jobs, workers=workers, label="study pump budget", progress=progress)
    out = []
    for item, result in zip(jobs, done):
        if result.error is not None:
            raise spice.SpiceError(f"{item.name}: {result.error}")
        v = result.value
        roles = {p[0]: p[1] for p in item.probes}
        forward = {g: sum(v[f"q_{n.lower()}_fwd"] for n, r in roles.items() if r in rs) for g, rs in GROUPS}
        backward = {g: sum(v[f"q_{n.lower()}_rev"] for n, r in roles.items() if r in rs) for g, rs in GROUPS}
        out.append(Budget(item.variant, item.ratio, v["vexe_v"],
                          theory.vexe_full_load(chip.pump.vdd, chip.pump.c_load, item.ratio * chip.pump.c_load),
                          chip.pump.c_load * v["vexe_v"] * 1e12, v["q_supply"], forward, backward, v["a2_end"],
                          v["gate_end"], v["mid_end"], v["vth_mp2a"], v["vsg_over_vth"], v["vexe_change_pct"]))
    return out, sum(r.cpu_s for r in done)


def with_switch_drop(vdd: float, c_load: float, c_cp: float, drop: float) -> float:
    """Eq. 8 with the output switch's drop at the end of the transfer: in eq. 8's charge flow the
    boost node a2 ends at 3 VDD - 2 (C_L / C_CP) V_EXE, so a drop a2 - V_EXE = drop gives
    V_EXE = (3 VDD - drop) / (1 + 2 C_L / C_CP)."""
    return ((theory.STAGES + 1) * vdd - drop) / (1 + theory.STAGES * c_load / c_cp)


def threshold_bound(vdd: float, c_load: float, c_cp: float, gate: float, vth: float, allowance: float) -> float:
    """The highest V_EXE an output switch allows that conducts strongly only while a2 > gate + |Vth|,
    and below that in subthreshold for what `allowance` adds: a2 ends at gate + |Vth| - allowance,
    and in eq. 8's charge flow V_EXE = (C_CP / 2 C_L) (3 VDD - a2 at the end)."""
    a2_end = gate + vth - allowance
    return c_cp / (theory.STAGES * c_load) * ((theory.STAGES + 1) * vdd - a2_end)


def subthreshold_allowance(i0: float, n_vt: float, c_cp: float, seconds: float) -> float:
    """How far below gate + |Vth| a boost node of C_CP falls in `seconds` through a switch that passes
    i0 at Vsg = |Vth| and n V_T a factor e below it: C dx/dt = -i0 exp(x / n V_T) gives
    x = -n V_T ln(1 + i0 t / (C n V_T))."""
    return n_vt * math.log1p(i0 * seconds / (c_cp * n_vt))


def report(budget_list: list[Budget]) -> str:
    lines = []
    for b in budget_list:
        dev = 100 * (b.vexe_v / b.eq8_v - 1)
        lines += [f"budget: C_CP = {b.ratio:g} C_L, {b.variant.name} ({b.variant.about})",
                  f"  V_EXE = {b.vexe_v:.4f} V, eq. 8 {b.eq8_v:.4f} V ({dev:+.2f} %); the last period moved it "
                  f"{b.settled:.3g} %",
                  f"  charge a period, pC: into the load (C_L V_EXE) {b.q_load:.4f}; "
                  f"from the supply {b.q_supply:.4f} "
                  f"({b.q_supply / b.q_load:.2f} Q_load; eq. 8's flow {theory.STAGES + 1} Q_load)"]
        for g, _ in GROUPS:
            lines.append(f"    {g:<36} forward {b.forward[g]:8.4f}   backward {b.backward[g]:8.4f}")
        stage_in = b.forward[GROUPS[0][0]] + b.backward[GROUPS[0][0]]
        wrong = sum(b.backward[g] for g, _ in GROUPS[:4])
        drivers = b.q_supply - stage_in
        lines += [f"  the supply's {b.q_supply:.4f} pC: {stage_in:.4f} through stage 1's input (net), {drivers:.4f} "
                  f"({drivers / b.q_load:.2f} Q_load; eq. 8's flow 2 Q_load) into the clock drivers and the junctions",
                  f"  backward through the four transfer groups, at the edges: {wrong:.4f} pC "
                  f"({100 * wrong / b.q_load:+.1f} % of Q_load)"]
        lines.append(f"  output switch at the end of the transfer: a2 {b.a2_end:.4f} V, gate {b.gate_end:.4f} V, "
                     f"mid {b.mid_end:.4f} V, |Vth| {b.vth:.4f} V, Vsg - |Vth| = {b.vsg_over_vth:+.4f} V")
        lines.append("")
    return "\n".join(lines)


# THE HAND CALCULATION of the threshold loss, from the tt gm/ID table of the 5 V PMOS
TABLE_W = 2.0                       # um, the tabulated finger width the calculation reads, per um
TABLE_VDS = 0.5                     # V, about the switch's drop late in the transfer
LOAD_ON_US = 98.0                   # the bench connects the load for period/2 - 2 us


@dataclass(frozen=True)
class Hand:
    vth: float                      # |Vth| at VSB = 0, V
    n_vt: float                     # 1 / (gm/ID) at its subthreshold maximum, V
    i0: float                       # A, the output switch's current at Vsg = |Vth|
    allowance: float                # V below gate + |Vth| that subthreshold conduction reaches
    bound_ideal: float              # V_EXE with the gate at 2 VDD (an ideal stage 1)
    bound_deck: float | None        # V_EXE with the deck's gate and |Vth| at the end of the transfer


def hand_bound(table, chip: Chip, ratio: float, width_um: float, gate: float | None = None,
               vth_deck: float | None = None) -> Hand:
    import numpy as np
    vth = table.value("vth", w=TABLE_W, l=sizing.SWITCH_P[1], vgs=1.0, vds=TABLE_VDS)
    gm_id = max(table.gm_id(w=TABLE_W, l=sizing.SWITCH_P[1], vgs=float(v), vds=TABLE_VDS)
                for v in np.arange(0.3, vth, 0.025))
    i0 = table.value("id", w=TABLE_W, l=sizing.SWITCH_P[1], vgs=vth, vds=TABLE_VDS) / TABLE_W * width_um
    c_cp, c_load, vdd = ratio * chip.pump.c_load, chip.pump.c_load, chip.pump.vdd
    allowance = subthreshold_allowance(i0, 1 / gm_id, c_cp, LOAD_ON_US * 1e-6)
    ideal = threshold_bound(vdd, c_load, c_cp, 2 * vdd, vth, allowance)
    deck = None if gate is None else threshold_bound(vdd, c_load, c_cp, gate, vth_deck, allowance)
    return Hand(vth, 1 / gm_id, i0, allowance, ideal, deck)
