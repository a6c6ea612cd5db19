"""Sizing of the excitation charge pump: two cross-coupled stages of 5 V devices, each adding VDD,
pumped by four MIM capacitors from 1.8 V clock drivers, with the least pumping capacitor that meets
vexe_typical and vexe_slow by eq. 8 at each corner's MIM density, with a stated margin."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..design import Design, Device
from ..theory import pump as theory

NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# SWITCHES: (finger width um, length um, fingers). Wide enough that the load's charge passes in a
# small part of the half period; narrow enough that their junctions and gates take little of each
# boost: probes put eq. 8 within 2.2 % at ratio 5 with 16/32 um, +5.4 % at 2/4 um and -3.2 % at
# 32/64 um (wells on vexe); the bulk switches, 8 um, hold the wells within 0.5 V of the nodes they
# cover in steady state.
SWITCH_N = (4.0, 0.5, 4)        # 16 um: boost node to stage input
SWITCH_P = (8.0, 0.5, 4)        # 32 um: boost node to stage output
BULK_SWITCH = (4.0, 0.5, 2)     # 8 um: the well to the higher stage-2 boost node

# CLOCK DRIVERS: an inverter for the clock's complement, then one driver a phase; each drives two
# pumping capacitors of a few pF in tens of ns, a thousandth of the half period
INVERTER_N, INVERTER_P = (1.0, 0.15, 1), (2.0, 0.15, 1)
DRIVER_N, DRIVER_P = (5.0, 0.15, 2), (5.0, 0.15, 4)

# PUMPING CAPACITORS: unit MIM squares, m of them a capacitor (each unit is one array cell)
MIM_UNIT = 15.0                 # um, side of a unit
UNITS_MAX = 64
MARGIN = 0.03                   # V_EXE by eq. 8 at least 3 % over each row's limit
RATIO_MIN = 10.0                # C_CP / C_L at tt, at least: the transistor pump with its switched
                                # wells reads within 1 % of eq. 8 at 20 C_L and 13 % under it at 5 C_L
                                # (`dunrake study pump`), so the margin holds only at large ratios


class SizingError(Exception):
    """A target no pumping capacitor reaches: names the row, the best figure and the limit."""


class MimError(Exception):
    """The kit's MIM parameters can't be read: names the file and the parameter."""


@dataclass(frozen=True)
class PumpTargets:
    c_load: float               # F
    clock: float                # Hz
    vexe_rows: tuple[tuple[str, str, float], ...]   # (row, corner, least V_EXE in V), the specification's
    typical: str                # the corner of nominal MIM density


def targets_of(chip, spec) -> PumpTargets:
    """The V_EXE rows of the limits, each at its corners, and the chip's load and clock."""
    from ..spec import typical_corner
    rows = tuple((row.name, corner, row.min) for row in spec.rows
                 if row.figure == "load.vexe_v" and row.min is not None for corner in row.corners)
    if not rows:
        raise SizingError(f"{spec.source}: no [[spec]] row of figure load.vexe_v with a min: nothing to size for")
    return PumpTargets(chip.pump.c_load, chip.pump.clock_min, rows, typical_corner(spec).name)


@dataclass(frozen=True)
class MimCorner:
    """A corner's MIM parameters from the kit: capacitance a um2 and the width's offset."""
    corner: str
    vdd: float
    ca: float                   # F/um2
    dw: float                   # um

    def capacitance(self, side: float, units: int) -> float:
        return units * self.ca * (side + self.dw) ** 2


@dataclass(frozen=True)
class CornerPrediction:
    corner: str
    vdd: float
    c_cp_pf: float
    vexe_v: float               # eq. 8
    supply_current_ua: float


@dataclass(frozen=True)
class Prediction:
    units: int
    c_cp_nominal_pf: float
    mim_area_um2: float         # the four pumping capacitors
    corners: tuple[CornerPrediction, ...]


def mim_corner(corner) -> MimCorner:
    """sw_cap_mim_ca and sw_cap_mim_dw of the corner's cap file, as the combined library sets them
    (corner_factor = 1, no process Monte Carlo)."""
    from ..spec import model_lines
    lines = model_lines(corner)
    files = [Path(line.split(None, 1)[1]) for line in lines.splitlines()
             if line.startswith(".include ") and re.search(r"parameters_cap_\w+\.spice$", line)]
    if len(files) != 1:
        raise MimError(f"corner {corner.name}: {len(files)} cap parameter files in its model lines, expected 1")
    text = files[0].read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not match:
            raise MimError(f"{files[0]}: {name}: no `.param {name} = {{A+corner_factor*B}}` line")
        found[name] = float(match[1]) + float(match[2])
    return MimCorner(corner.name, corner.vdd, found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6)


def predict(units: int, corners: tuple[MimCorner, ...], targets: PumpTargets) -> Prediction:
    out = []
    for mim in corners:
        c_cp = mim.capacitance(MIM_UNIT, units)
        vexe = theory.vexe_full_load(mim.vdd, targets.c_load, c_cp)
        # each period the load takes C_L V_EXE through both stages, drawn three times from the
        # supply (the input and the two clock drivers)
        supply = (theory.STAGES + 1) * targets.c_load * vexe * targets.clock
        out.append(CornerPrediction(mim.corner, mim.vdd, c_cp * 1e12, vexe, supply * 1e6))
    typical = next(m for m in corners if m.corner == targets.typical)
    return Prediction(units, typical.capacitance(MIM_UNIT, units) * 1e12, 4 * units * MIM_UNIT ** 2, tuple(out))


def shortfalls(pred: Prediction, targets: PumpTargets) -> list[tuple[str, float, float]]:
    """(row at corner, V_EXE by eq. 8, the row's least with MARGIN) of each V_EXE row missed."""
    by_corner = {p.corner: p for p in pred.corners}
    misses = []
    for row, corner, least in targets.vexe_rows:
        if corner not in by_corner:
            raise SizingError(f"row {row}: corner {corner} has no prediction ({', '.join(by_corner)})")
        if by_corner[corner].vexe_v < least * (1 + MARGIN):
            misses.append((f"{row} at {corner}", by_corner[corner].vexe_v, least * (1 + MARGIN)))
    return misses


def size_units(targets: PumpTargets, corners: tuple[MimCorner, ...]) -> Prediction:
    """The least count of MIM units a pumping capacitor that meets every V_EXE row with MARGIN, at
    C_CP / C_L of RATIO_MIN or more at the typical corner."""
    for units in range(1, UNITS_MAX + 1):
        pred = predict(units, corners, targets)
        if pred.c_cp_nominal_pf * 1e-12 < RATIO_MIN * targets.c_load:
            continue
        if not shortfalls(pred, targets):
            return pred
    row, figure, bound = shortfalls(predict(UNITS_MAX, corners, targets), targets)[0]
    raise SizingError(f"no pumping capacitor up to {UNITS_MAX} units of {MIM_UNIT:g} um meets {row}: {figure:.4g} V "
                      f"against {bound:.4g} V by eq. 8; binding constraint: the unloaded output 3 VDD")


def _dev(name, role, model, size, d, g, s, b) -> Device:
    w, l, m = size
    return Device(name=name, role=role, model=model, w=w, l=l, m=m, d=d, g=g, s=s, b=b)


def design_of(units: int) -> Design:
    """Stage 1 pumps vdd to mid, stage 2 mid to vexe; each stage's NMOS sit in a p-well at the
    stage's input; every PMOS n-well and the deep n-well sit on the node well, which the bulk
    switches hold at the higher of the stage-2 boost nodes. A capacitor's d is its top plate (c0),
    on a boost node, and its s its bottom plate (c1), on a driven phase."""
    cap = (MIM_UNIT, MIM_UNIT, units)
    devices = (
        _dev("MD1N", "clock_inverter", NFET, INVERTER_N, "clkb", "clk", "vss", "vss"),
        _dev("MD1P", "clock_inverter", PFET, INVERTER_P, "clkb", "clk", "vdd", "vdd"),
        _dev("MD2N", "clock_driver", NFET, DRIVER_N, "pha", "clkb", "vss", "vss"),
        _dev("MD2P", "clock_driver", PFET, DRIVER_P, "pha", "clkb", "vdd", "vdd"),
        _dev("MD3N", "clock_driver", NFET, DRIVER_N, "phb", "pha", "vss", "vss"),
        _dev("MD3P", "clock_driver", PFET, DRIVER_P, "phb", "pha", "vdd", "vdd"),
        _dev("MN1A", "stage1_nmos", NFET_5V, SWITCH_N, "a1", "b1", "vdd", "vdd"),
        _dev("MN1B", "stage1_nmos", NFET_5V, SWITCH_N, "b1", "a1", "vdd", "vdd"),
        _dev("MP1A", "stage1_pmos", PFET_5V, SWITCH_P, "mid", "b1", "a1", "well"),
        _dev("MP1B", "stage1_pmos", PFET_5V, SWITCH_P, "mid", "a1", "b1", "well"),
        _dev("MN2A", "stage2_nmos", NFET_5V, SWITCH_N, "a2", "b2", "mid", "mid"),
        _dev("MN2B", "stage2_nmos", NFET_5V, SWITCH_N, "b2", "a2", "mid", "mid"),
        _dev("MP2A", "stage2_pmos", PFET_5V, SWITCH_P, "vexe", "b2", "a2", "well"),
        _dev("MP2B", "stage2_pmos", PFET_5V, SWITCH_P, "vexe", "a2", "b2", "well"),
        _dev("MW1", "bulk_switch", PFET_5V, BULK_SWITCH, "well", "b2", "a2", "well"),
        _dev("MW2", "bulk_switch", PFET_5V, BULK_SWITCH, "well", "a2", "b2", "well"),
        Device("C1A", "c_cp", MIM, *cap, d="a1", g="", s="pha", b=""),
        Device("C1B", "c_cp", MIM, *cap, d="b1", g="", s="phb", b=""),
        Device("C2A", "c_cp", MIM, *cap, d="a2", g="", s="pha", b=""),
        Device("C2B", "c_cp", MIM, *cap, d="b2", g="", s="phb", b=""),
    )
    return Design(cell="pump", ports=("vdd", "vss", "clk", "vexe"), devices=devices)


def prediction_table(pred: Prediction, targets: PumpTargets, design: Design, head: str) -> str:
    lines = [f"<!-- {head} -->", "# Pump prediction table", "",
             "V_EXE predicted by eq. 8 of the VCR paper (Section III-A), V_EXE(FL) = 3 VDD / (1 + 2 C_L / C_CP), "
             "with each corner's supply and MIM capacitance (the kit's sw_cap_mim_ca and sw_cap_mim_dw); not a "
             "simulation. The supply current is three times the load's charge a period (the input and the two "
             "clock drivers each supply it), the clock drivers' own switching left out.", "",
             f"Pumping capacitor: {pred.units} units of {MIM_UNIT:g} x {MIM_UNIT:g} um (cap_mim_m3_1), "
             f"{pred.c_cp_nominal_pf:.3f} pF at the nominal density; four capacitors, {pred.mim_area_um2:.0f} um2 of MIM. "
             f"Load {targets.c_load * 1e12:g} pF at {targets.clock / 1e3:g} kHz, ratio C_CP/C_L "
             f"{pred.c_cp_nominal_pf / (targets.c_load * 1e12):.2f} at tt. Margin: eq. 8 at least "
             f"{100 * MARGIN:g} % over each V_EXE row.", "",
             "Switches: NMOS 16 um / 0.5 um and PMOS 32 um / 0.5 um a stage, bulk switches 8 um / 0.5 um. "
             f"C_CP is held at {RATIO_MIN:g} C_L or more at tt: with the wells switched, `dunrake study pump` "
             "finds eq. 8 holding at 20 C_L and missing by about 13 % at 5 C_L.", "",
             "| corner | vdd V | C_CP pF | V_EXE V | row | supply current uA |", "|---|---|---|---|---|---|"]
    for p in pred.corners:
        row = ", ".join(f"{name} >= {least:g}" for name, corner, least in targets.vexe_rows if corner == p.corner) or "-"
        lines.append(f"| {p.corner} | {p.vdd:g} | {p.c_cp_pf:.3f} | {p.vexe_v:.3f} | {row} | {p.supply_current_ua:.4f} |")
    lines += ["", "| device | role | W um (finger) | L um | m |", "|---|---|---|---|---|"]
    lines += [f"| {d.name} | {d.role} | {d.w:g} | {d.l:g} | {d.m} |" for d in design.devices]
    return "\n".join(lines) + "\n"


def size_command(block, request) -> int:
    """`dunrake size pump`: sizes the pump of request.chip and writes, under build/NAME/, its design,
    netlist, prediction and load bench. 0 done, 1 a target no capacitor reaches, 2 input it can't
    use (the kit's MIM parameters, or --extracted before the pump has a layout)."""
    from .. import netlist
    from ..design import design_to_json, write_whole
    from ..sources import file_sha, sources_sha
    from ..spec import load_spec

    chip = request.chip
    if request.extracted:
        print("dunrake size pump --extracted: not built yet: no pump layout, so no extracted netlist (listed in "
              "signoff/pending as cli:layout-pump)", file=sys.stderr)
        return 2
    spec = load_spec(block.limits)
    try:
        mims = tuple(mim_corner(corner) for corner in spec.corners)
    except MimError as exc:
        print(f"dunrake size pump: {exc}", file=sys.stderr)
        return 2
    try:
        targets = targets_of(chip, spec)
        pred = size_units(targets, mims)
    except SizingError as exc:
        print(f"dunrake size pump: {exc}", file=sys.stderr)
        return 1
    design = design_of(pred.units)
    out = Path("build") / chip.name
    head = netlist.header(f"dunrake size pump --cfg {request.cfg}", {str(request.cfg): file_sha(request.cfg)},
                          sources_sha())
    table = prediction_table(pred, targets, design, head)
    write_whole(out / "pump" / "design.json", design_to_json(design))
    netlist.write(out / "pump" / "pump.spice", netlist.render_pump(design, head))
    netlist.write(out / "pump" / "prediction.md", table)
    netlist.write(out / "benches" / "pump_load.sp", netlist.render_pump_load(design, head, chip))
    print(table)
    return 0
