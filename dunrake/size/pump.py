"""Sizing of the excitation charge pump: two cross-coupled stages of 5 V devices pumped by four MIM
capacitors from 1.8 V clock drivers, with the least pumping capacitor that meets each V_EXE row by
eq. 8, times the pump's loss after extraction once designs/NAME/pump/pump_extracted.toml records it.
The output switch takes its gate from the stage-1 boost node of the other phase, and stage 1's PMOS
sit in an n-well of their own (see the pump study's report, doc/studies/pump.md)."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..design import Design, Device
from ..netlist import template_env
from ..theory import pump as theory

NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# SWITCHES: (finger width um, length um, fingers); wide enough to pass the load's charge early in
# the half period, narrow enough that their junctions and gates take little of each boost
SWITCH_N = (2.0, 0.5, 4)        # 8 um: boost node to stage input
SWITCH_P = (4.0, 0.5, 4)        # 16 um: boost node to stage output
BULK_SWITCH = (16.0, 0.5, 2)    # 32 um: the well to the higher stage-2 boost node
PWELL2_SWITCH = (2.0, 0.5, 2)   # 4 um: stage 2's p-well to the lower stage-2 boost node
WELL1_SWITCH = (6.0, 0.5, 2)    # 12 um: stage 1's n-well to the higher stage-1 boost node
WELL1_TIE = (2.0, 0.5, 1)       # 2 um, gate on vdd: stage 1's n-well to mid through the clock edges

# CLOCK DRIVERS: an inverter for the clock's complement, then one driver a phase
INVERTER_N, INVERTER_P = (1.0, 0.15, 1), (2.0, 0.15, 1)
DRIVER_N, DRIVER_P = (5.0, 0.15, 2), (5.0, 0.15, 4)

# PUMPING CAPACITORS: unit MIM squares, m of them a capacitor (each unit is one array cell)
MIM_UNIT = 15.0                 # um, side of a unit
UNITS_MAX = 64
MARGIN = 0.03                   # V_EXE by eq. 8 at least 3 % over each row's limit
RATIO_MIN = 13.0                # C_CP / C_L at tt, at least: a boost node's droop is gate drive the
                                # switches lose (see the sizing notes, RATIO_MIN)

# AFTER EXTRACTION: the extracted V_EXE carries the switches' and the layout's loss, so the margin
# is only for what the deck does not see (see the sizing notes, EXTRACTED_MARGIN)
EXTRACTED_MARGIN = 0.02
RATIO_CEILING = 1.1             # extracted V_EXE / eq. 8, at most: past it a wrong run or record
RECORD = "pump_extracted.toml"  # under designs/NAME/pump/ (committed) and build/NAME/pump/


class SizingError(Exception):
    """A target no pumping capacitor reaches: names the row, the best figure and the limit."""


class MimError(Exception):
    """The kit's MIM parameters can't be read: names the file and the parameter."""


class RecordError(Exception):
    """A record of the pump after extraction, or an extracted netlist, that can't be used: names the
    file, the key and the value."""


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
        # the load's charge a period, drawn from the input and both clock drivers
        supply = (theory.STAGES + 1) * targets.c_load * vexe * targets.clock
        out.append(CornerPrediction(mim.corner, mim.vdd, c_cp * 1e12, vexe, supply * 1e6))
    typical = next(m for m in corners if m.corner == targets.typical)
    return Prediction(units, typical.capacitance(MIM_UNIT, units) * 1e12, 4 * units * MIM_UNIT ** 2, tuple(out))


def shortfalls(pred: Prediction, targets: PumpTargets, ratios: dict[str, float] | None = None,
               margin: float = MARGIN) -> list[tuple[str, float, float]]:
    """(row at corner, V_EXE by eq. 8 times the corner's ratio, the row's least with margin) of each
    V_EXE row missed; without ratios, eq. 8 alone."""
    by_corner = {p.corner: p for p in pred.corners}
    misses = []
    for row, corner, least in targets.vexe_rows:
        if corner not in by_corner:
            raise SizingError(f"row {row}: corner {corner} has no prediction ({', '.join(by_corner)})")
        if ratios is not None and corner not in ratios:
            raise SizingError(f"row {row}: corner {corner} has no ratio after extraction ({', '.join(ratios)})")
        figure = by_corner[corner].vexe_v * (1.0 if ratios is None else ratios[corner])
        if figure < least * (1 + margin):
            misses.append((f"{row} at {corner}", figure, least * (1 + margin)))
    return misses


def size_units(targets: PumpTargets, corners: tuple[MimCorner, ...], ratios: dict[str, float] | None = None,
               margin: float = MARGIN, floor: int = 1) -> Prediction:
    """The least count of MIM units a pumping capacitor, floor or more, whose eq. 8 V_EXE (times each
    corner's ratio, with ratios) meets every V_EXE row with margin, at C_CP / C_L of RATIO_MIN or more
    at the typical corner."""
    for units in range(max(floor, 1), UNITS_MAX + 1):
        pred = predict(units, corners, targets)
        if pred.c_cp_nominal_pf * 1e-12 < RATIO_MIN * targets.c_load:
            continue
        if not shortfalls(pred, targets, ratios, margin):
            return pred
    misses = shortfalls(predict(UNITS_MAX, corners, targets), targets, ratios, margin)
    if not misses:
        raise SizingError(f"no pumping capacitor from {floor} up to {UNITS_MAX} units of {MIM_UNIT:g} um holds "
                          f"C_CP / C_L at {RATIO_MIN:g} or more at {targets.typical}")
    row, figure, bound = misses[0]
    how = "by eq. 8" if ratios is None else "by eq. 8 times the extracted ratio"
    raise SizingError(f"no pumping capacitor up to {UNITS_MAX} units of {MIM_UNIT:g} um meets {row}: {figure:.4g} V "
                      f"against {bound:.4g} V {how}; binding constraint: the unloaded output 3 VDD")


def size_with_loss(targets: PumpTargets, corners: tuple[MimCorner, ...],
                   ratios: dict[str, float]) -> tuple[Prediction, Prediction]:
    """The schematic sizing (eq. 8, MARGIN) and the least count, never fewer than its, whose eq. 8
    V_EXE times each corner's ratio after extraction meets every V_EXE row with EXTRACTED_MARGIN.
    The ratio measured at one count is taken to hold at the next few: the loop re-measures."""
    schematic = size_units(targets, corners)
    return schematic, size_units(targets, corners, ratios, EXTRACTED_MARGIN, schematic.units)


# THE RECORD AFTER EXTRACTION: designs/NAME/pump/pump_extracted.toml

@dataclass(frozen=True)
class Loss:
    """The pump after extraction: V_EXE of the load deck on the layout's extracted netlist, and its
    ratio to eq. 8 with the layout's units, at each corner of a V_EXE row."""
    units_measured: int             # MIM units a pumping capacitor in the layout extracted
    units_chosen: int               # the count size_with_loss chose from these ratios
    ratios: dict[str, float]        # corner -> extracted V_EXE / eq. 8 at units_measured
    vexe_v: dict[str, float]        # corner -> extracted V_EXE, V
    source: str = ""


RECORD_KEYS = ("units_measured", "units_chosen", "ratio", "vexe_v")


def loss_text(loss: Loss, head: str) -> str:
    """The record as TOML, its first line the generated header; each ratio written as read back."""
    lines = [f"# {head}",
             "# The excitation pump after extraction: V_EXE of the load deck on the extracted netlist of the drawn",
             "# layout, over eq. 8 of \"Voltage Control Ratiometric Readout Technique ...\" (Section III-A) with",
             "# the same units, at each V_EXE row's corner. `dunrake size pump` applies each ratio to eq. 8 and",
             f"# sizes with {100 * EXTRACTED_MARGIN:g} % over each row, never below the schematic sizing's count.",
             f"units_measured = {loss.units_measured}",
             f"units_chosen = {loss.units_chosen}", "",
             "[ratio]     # extracted V_EXE / eq. 8, both with units_measured"]
    lines += [f"{corner} = {ratio!r}" for corner, ratio in loss.ratios.items()]
    lines += ["", "[vexe_v]    # the load deck on the extracted netlist, V"]
    lines += [f"{corner} = {vexe!r}" for corner, vexe in loss.vexe_v.items()]
    return "\n".join(lines) + "\n"


def _whole_units(path, data: dict, key: str) -> int:
    from ..config import MISSING, refuse
    value = data.get(key, MISSING)
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= UNITS_MAX:
        raise refuse(RecordError, path, key, value, f"not a whole count of units from 1 to {UNITS_MAX}")
    return value


def _by_corner(path, data: dict, key: str, corners: tuple[str, ...], low: float, high: float) -> dict[str, float]:
    """data[key], a table of a number in (low, high] for each of the corners and no others."""
    from ..config import MISSING, refuse
    table = data.get(key, MISSING)
    if not isinstance(table, dict):
        raise refuse(RecordError, path, key, table, f"not a [{key}] table of the corners {', '.join(corners)}")
    for name in table:
        if name not in corners:
            raise refuse(RecordError, path, f"{key}.{name}", table[name],
                         f"not a corner of a V_EXE row ({', '.join(corners)})")
    found = {}
    for name in corners:
        value = table.get(name, MISSING)
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or not low < value <= high):
            raise refuse(RecordError, path, f"{key}.{name}", value, f"not a number over {low:g} and up to {high:g}")
        found[name] = float(value)
    return found


def read_loss(path: Path, corners: tuple[str, ...]) -> Loss:
    """designs/NAME/pump/pump_extracted.toml as a Loss with a ratio and a V_EXE for each of the corners
    (those of the V_EXE rows); RecordError naming file, key and value for anything else."""
    from ..config import read_toml, refuse
    data = read_toml(path, RecordError)
    for key in data:
        if key not in RECORD_KEYS:
            raise refuse(RecordError, path, key, data[key], f"not a key of the record ({', '.join(RECORD_KEYS)})")
    measured, chosen = _whole_units(path, data, "units_measured"), _whole_units(path, data, "units_chosen")
    ratios = _by_corner(path, data, "ratio", corners, 0.0, RATIO_CEILING)
    vexe = _by_corner(path, data, "vexe_v", corners, 0.0, math.inf)
    return Loss(measured, chosen, ratios, vexe, str(path))


def check_loss(loss: Loss, targets: PumpTargets, corners: tuple[MimCorner, ...]) -> None:
    """Each ratio of the record must be its V_EXE over eq. 8 with units_measured, as written (to the
    record's six decimals): else the record was edited, or the kit's MIM parameters have changed
    since it was measured, and RecordError names the key."""
    eq8 = {p.corner: p.vexe_v for p in predict(loss.units_measured, corners, targets).corners}
    for corner, ratio in loss.ratios.items():
        found = loss.vexe_v[corner] / eq8[corner]
        if abs(found - ratio) > 1e-6:
            raise RecordError(f"{loss.source}: ratio.{corner} = {ratio!r}: not vexe_v.{corner} over eq. 8 with "
                              f"units_measured = {loss.units_measured} ({loss.vexe_v[corner]:.6g} V / "
                              f"{eq8[corner]:.6g} V = {found:.6f}); measure again with `dunrake size pump --extracted`")


def vexe_corners(targets: PumpTargets) -> tuple[str, ...]:
    """The corners of the V_EXE rows, each once, in the rows' order."""
    return tuple(dict.fromkeys(corner for _, corner, _ in targets.vexe_rows))


# THE EXTRACTED NETLIST

_MIM_LINE = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+{MIM}\b(.*)$", re.I)


def mim_units(path: Path, design: Design) -> dict[str, int]:
    """Units of MIM_UNIT x MIM_UNIT a pumping capacitor of the design in an extracted netlist: its MIM
    instances from the capacitor's top plate (d) to its bottom plate (s). A MIM of another size, or
    between nets no capacitor of the design joins, is RecordError naming the line."""
    path = Path(path)
    plates = {(d.d, d.s): d.name for d in design.devices if d.role == "c_cp"}
    found = dict.fromkeys(plates.values(), 0)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = _MIM_LINE.match(line.strip())
        if not match:
            continue
        params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match[3])}
        try:
            w, l, m = float(params["w"]), float(params["l"]), int(float(params.get("m", 1)))
        except (KeyError, ValueError):
            raise RecordError(f"{path}:{number}: MIM instance without numbers w and l: {line.strip()!r}") from None
        if (w, l) != (MIM_UNIT, MIM_UNIT) or (match[1], match[2]) not in plates:
            raise RecordError(f"{path}:{number}: {line.strip()!r}: not a {MIM_UNIT:g} um unit of a pumping capacitor "
                              f"({', '.join(f'{d} to {s}' for d, s in plates)})")
        found[plates[(match[1], match[2])]] += m
    return found


def layout_units(path: Path, design: Design, design_path: Path, cfg) -> int:
    """The units a pumping capacitor of the extracted netlist at path, which must be the design's for
    each of the four: else the layout is older than the sizing, and RecordError says so."""
    counts = sorted({d.m for d in design.devices if d.role == "c_cp"})
    if len(counts) != 1:
        raise RecordError(f"{design_path}: c_cp m = {counts}: not one count of units for the pumping capacitors")
    drawn = mim_units(path, design)
    if set(drawn.values()) != set(counts):
        raise RecordError(f"{path}: pumping capacitors of " + ", ".join(f"{c} {n}" for c, n in drawn.items())
                          + f" units, where {design_path} has {counts[0]}: the layout is not the sizing's; run "
                          f"`dunrake layout pump --cfg {cfg}` first")
    return counts[0]


def without_plate_overlap(path: Path, design: Design, out: Path) -> tuple[Path, tuple[str, ...]]:
    """A copy of the extracted netlist at out without the wiring capacitors that join a pumping
    capacitor's top and bottom plate nets, which Magic's sky130A rules count besides the MIM device
    over the same area. Returns the copy and the lines dropped."""
    plates = {frozenset((d.d, d.s)) for d in design.devices if d.role == "c_cp"}
    kept, dropped = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "cC" and frozenset(words[1:3]) in plates:
            dropped.append(line.strip())
            continue
        kept.append(line)
    from ..design import write_whole
    write_whole(out, "\n".join(kept) + "\n")
    return out, tuple(dropped)


# AFTER EXTRACTION: one row a V_EXE row

@dataclass(frozen=True)
class ExtractedRow:
    row: str
    corner: str
    least: float                # the row's min, V
    eq8_v: float                # eq. 8 with the layout's units at the corner
    vexe_v: float               # the load deck on the extracted netlist

    @property
    def ratio(self) -> float:
        return round(self.vexe_v / self.eq8_v, 6)   # as the record holds it

    @property
    def margin(self) -> float:
        return self.vexe_v / self.least - 1


def extracted_rows(targets: PumpTargets, corners: tuple[MimCorner, ...], units: int,
                   vexe: dict[str, float]) -> tuple[ExtractedRow, ...]:
    """Each V_EXE row with eq. 8 at the layout's units and the extracted V_EXE at its corner."""
    eq8 = {p.corner: p.vexe_v for p in predict(units, corners, targets).corners}
    return tuple(ExtractedRow(row, corner, least, eq8[corner], vexe[corner]) for row, corner, least in targets.vexe_rows)


def _dev(name, role, model, size, d, g, s, b) -> Device:
    w, l, m = size
    return Device(name=name, role=role, model=model, w=w, l=l, m=m, d=d, g=g, s=s, b=b)


def design_of(units: int) -> Design:
    """Stage 1 pumps vdd to mid, stage 2 mid to vexe; each stage's NMOS sit in an isolated p-well of
    their own: stage 1's on vss, stage 2's on pwell2, which two NMOS switches hold at the lower of a2
    and b2, so that no boost node falls below its p-well at the first clock edges, when it starts a
    volt low (the start-up row; tied to the stage input, the p-well forward-biased its drains by 0.7
    to 0.96 V after extraction, the pump study's report). The output switch MP2A passes a2 to vexe
    in the load's half (pha high) with its gate on b1, which is then at vdd, so it ends the transfer
    a volt or more over threshold; a switch from b2 would only charge vexe's own capacitance in the
    unloaded half, and there is none.
    Stage 2's PMOS n-well and the deep n-well sit on the node well, which the bulk switches hold at
    the higher of a2 and b2; stage 1's PMOS sit in an n-well of their own, well1, held at the
    higher of a1 and b1 and tied to mid through the clock edges, so their threshold carries no
    body effect from stage 2. A capacitor's d is its top plate (c0), on a boost node, and its s its
    bottom plate (c1), on a driven phase."""
    cap = (MIM_UNIT, MIM_UNIT, units)
    devices = (
        _dev("MD1N", "clock_inverter", NFET, INVERTER_N, "clkb", "clk", "vss", "vss"),
        _dev("MD1P", "clock_inverter", PFET, INVERTER_P, "clkb", "clk", "vdd", "vdd"),
        _dev("MD2N", "clock_driver", NFET, DRIVER_N, "pha", "clkb", "vss", "vss"),
        _dev("MD2P", "clock_driver", PFET, DRIVER_P, "pha", "clkb", "vdd", "vdd"),
        _dev("MD3N", "clock_driver", NFET, DRIVER_N, "phb", "pha", "vss", "vss"),
        _dev("MD3P", "clock_driver", PFET, DRIVER_P, "phb", "pha", "vdd", "vdd"),
        _dev("MN1A", "stage1_nmos", NFET_5V, SWITCH_N, "a1", "b1", "vdd", "vss"),
        _dev("MN1B", "stage1_nmos", NFET_5V, SWITCH_N, "b1", "a1", "vdd", "vss"),
        _dev("MP1A", "stage1_pmos", PFET_5V, SWITCH_P, "mid", "b1", "a1", "well1"),
        _dev("MP1B", "stage1_pmos", PFET_5V, SWITCH_P, "mid", "a1", "b1", "well1"),
        _dev("MW3", "well1_switch", PFET_5V, WELL1_SWITCH, "well1", "b1", "a1", "well1"),
        _dev("MW4", "well1_switch", PFET_5V, WELL1_SWITCH, "well1", "a1", "b1", "well1"),
        _dev("MW5", "well1_switch", PFET_5V, WELL1_TIE, "well1", "vdd", "mid", "well1"),
        _dev("MN2A", "stage2_nmos", NFET_5V, SWITCH_N, "a2", "b2", "mid", "pwell2"),
        _dev("MN2B", "stage2_nmos", NFET_5V, SWITCH_N, "b2", "a2", "mid", "pwell2"),
        _dev("MB1", "pwell2_switch", NFET_5V, PWELL2_SWITCH, "pwell2", "b2", "a2", "pwell2"),
        _dev("MB2", "pwell2_switch", NFET_5V, PWELL2_SWITCH, "pwell2", "a2", "b2", "pwell2"),
        _dev("MP2A", "stage2_pmos", PFET_5V, SWITCH_P, "vexe", "b1", "a2", "well"),
        _dev("MW1", "bulk_switch", PFET_5V, BULK_SWITCH, "well", "b2", "a2", "well"),
        _dev("MW2", "bulk_switch", PFET_5V, BULK_SWITCH, "well", "a2", "b2", "well"),
        Device("C1A", "c_cp", MIM, *cap, d="a1", g="", s="pha", b=""),
        Device("C1B", "c_cp", MIM, *cap, d="b1", g="", s="phb", b=""),
        Device("C2A", "c_cp", MIM, *cap, d="a2", g="", s="pha", b=""),
        Device("C2B", "c_cp", MIM, *cap, d="b2", g="", s="phb", b=""),
    )
    return Design(cell="pump", ports=("vdd", "vss", "clk", "vexe"), devices=devices)


def prediction_table(pred: Prediction, targets: PumpTargets, design: Design, head: str, loss: Loss | None = None,
                     schematic_units: int | None = None) -> str:
    """The prediction document; with a record after extraction, what it holds and how it sized."""
    if loss is None:
        sizing = (f"Margin: eq. 8 at least {100 * MARGIN:g} % over each V_EXE row. No record after extraction "
                  f"(designs/NAME/pump/{RECORD}, `dunrake size pump --extracted`): sized by eq. 8 alone.")
    else:
        ratios = ", ".join(f"{ratio:.4f} at {corner}" for corner, ratio in loss.ratios.items())
        sizing = (f"Sized after extraction: {loss.source} records the V_EXE of the load deck on the extracted netlist "
                  f"over eq. 8, both with {loss.units_measured} units: {ratios}. With each ratio applied to eq. 8, "
                  f"the least count that meets every V_EXE row with {100 * EXTRACTED_MARGIN:g} % is {pred.units} units, "
                  f"never below the schematic sizing's {schematic_units} (eq. 8 with {100 * MARGIN:g} %, C_CP at "
                  f"{RATIO_MIN:g} C_L or more).")
        if pred.units != loss.units_chosen:
            sizing += f" The record chose {loss.units_chosen} units: its inputs have changed since."
        if pred.units != loss.units_measured:
            sizing += (f" The ratios were measured with {loss.units_measured} units, not {pred.units}: draw the layout "
                       "and measure again (`dunrake size pump --extracted`).")
    lines = [f"<!-- {head} -->", "# Pump prediction table", "",
             "V_EXE predicted by eq. 8 of the VCR paper (Section III-A), V_EXE(FL) = 3 VDD / (1 + 2 C_L / C_CP), "
             "with each corner's supply and MIM capacitance (the kit's sw_cap_mim_ca and sw_cap_mim_dw); not a "
             "simulation. The supply current is three times the load's charge a period (the input and the two "
             "clock drivers each supply it), the clock drivers' own switching left out.", "",
             f"Pumping capacitor: {pred.units} units of {MIM_UNIT:g} x {MIM_UNIT:g} um (cap_mim_m3_1), "
             f"{pred.c_cp_nominal_pf:.3f} pF at the nominal density; four capacitors, {pred.mim_area_um2:.0f} um2 of MIM. "
             f"Load {targets.c_load * 1e12:g} pF at {targets.clock / 1e3:g} kHz, ratio C_CP/C_L "
             f"{pred.c_cp_nominal_pf / (targets.c_load * 1e12):.2f} at tt. {sizing}", "",
             "Switches, L 0.5 um: NMOS 8 um a stage, stage 1's PMOS 16 um, and one output switch of 16 um "
             "from a2 with its gate on b1; stage 2's n-well on the higher of a2 and b2 through 32 um bulk "
             "switches, stage 1's own n-well on the higher of a1 and b1 through 12 um switches and tied to mid "
             "by 2 um; stage 1's p-well on vss, stage 2's on the lower of a2 and b2 through 4 um NMOS. "
             f"C_CP is held at {RATIO_MIN:g} C_L or more at tt (the sizing notes, RATIO_MIN); "
             "`dunrake study pump` holds this pump within 3 % of eq. 8 at 20 C_L and at 5 C_L.", ""]
    if loss is None:
        lines += ["| corner | vdd V | C_CP pF | V_EXE V | row | supply current uA |", "|---|---|---|---|---|---|"]
    else:
        lines += ["| corner | vdd V | C_CP pF | V_EXE V | ratio after extraction | V_EXE x ratio V | row | "
                  "supply current uA |", "|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        row = ", ".join(f"{name} >= {least:g}" for name, corner, least in targets.vexe_rows if corner == p.corner) or "-"
        ratio = "" if loss is None else (f"{loss.ratios[p.corner]:.4f} | {p.vexe_v * loss.ratios[p.corner]:.3f} | "
                                         if p.corner in loss.ratios else "- | - | ")
        lines.append(f"| {p.corner} | {p.vdd:g} | {p.c_cp_pf:.3f} | {p.vexe_v:.3f} | {ratio}{row} | "
                     f"{p.supply_current_ua:.4f} |")
    lines += ["", "| device | role | W um (finger) | L um | m |", "|---|---|---|---|---|"]
    lines += [f"| {d.name} | {d.role} | {d.w:g} | {d.l:g} | {d.m} |" for d in design.devices]
    return "\n".join(lines) + "\n"


def extracted_table(rows: tuple[ExtractedRow, ...], units: int) -> str:
    lines = [f"| row | corner | limit V | eq. 8 V ({units} units) | extracted V_EXE V | ratio | margin over the limit |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {r.row} | {r.corner} | {r.least:g} | {r.eq8_v:.4f} | {r.vexe_v:.4f} | {r.ratio:.4f} | "
              f"{100 * r.margin:+.2f} % |" for r in rows]
    return "\n".join(lines) + "\n"


# THE NETLIST, its sections in the order a designer reads it
PUMP_SECTIONS = (
    ("clock drivers", ("clock_inverter", "clock_driver")),
    ("stage 1: vdd to mid", ("stage1_nmos", "stage1_pmos")),
    ("stage 1's n-well well1: the higher of a1 and b1, tied to mid", ("well1_switch",)),
    ("stage 2: mid to vexe, the output switch gated by b1", ("stage2_nmos", "stage2_pmos")),
    ("stage 2's p-well pwell2: the lower of a2 and b2", ("pwell2_switch",)),
    ("stage 2's n-well and the deep n-well, well: the higher of a2 and b2", ("bulk_switch",)),
    ("pumping capacitors: top plate on the boost node, bottom plate on the phase", ("c_cp",)),
)


def render_pump(design: Design, head: str) -> str:
    roles = {role for _, rs in PUMP_SECTIONS for role in rs}
    unknown = [d.name for d in design.devices if d.role not in roles]
    if unknown:
        raise ValueError(f"devices with a role no netlist section holds: {unknown}")
    sections = [(title, [d for d in design.devices if d.role in rs]) for title, rs in PUMP_SECTIONS]
    return template_env().get_template("pump.spice.j2").render(header=head, sections=sections)


def size_command(block, request) -> int:
    """`dunrake size pump`: sizes the pump of request.chip and writes, under build/NAME/, its design,
    netlist, prediction and load bench; with designs/NAME/pump/pump_extracted.toml, by eq. 8 times its
    ratios with EXTRACTED_MARGIN, never below eq. 8 alone. 0 done, 1 a target no capacitor reaches,
    2 input it can't use (the kit's MIM parameters, the record). --extracted: measure_extracted."""
    from .. import netlist
    from ..bench.pump_deck import render_pump_load
    from ..design import design_to_json, write_whole
    from ..sources import file_sha, sources_sha
    from ..spec import load_spec

    if request.extracted:
        return measure_extracted(block, request)
    chip = request.chip
    spec = load_spec(block.limits)
    try:
        mims = tuple(mim_corner(corner) for corner in spec.corners)
    except MimError as exc:
        print(f"dunrake size pump: {exc}", file=sys.stderr)
        return 2
    record = Path("designs") / chip.name / "pump" / RECORD
    try:
        targets = targets_of(chip, spec)
        loss = read_loss(record, vexe_corners(targets)) if record.exists() else None
        if loss is not None:
            check_loss(loss, targets, mims)
        if loss is None:
            pred = size_units(targets, mims)
            schematic_units = pred.units
        else:
            schematic, pred = size_with_loss(targets, mims, loss.ratios)
            schematic_units = schematic.units
    except RecordError as exc:
        print(f"dunrake size pump: {exc}", file=sys.stderr)
        return 2
    except SizingError as exc:
        print(f"dunrake size pump: {exc}", file=sys.stderr)
        return 1
    design = design_of(pred.units)
    out = Path("build") / chip.name
    inputs = {str(request.cfg): file_sha(request.cfg)} | ({str(record): file_sha(record)} if loss else {})
    head = netlist.header(f"dunrake size pump --cfg {request.cfg}", inputs, sources_sha())
    table = prediction_table(pred, targets, design, head, loss, schematic_units)
    write_whole(out / "pump" / "design.json", design_to_json(design))
    netlist.write(out / "pump" / "pump.spice", render_pump(design, head))
    netlist.write(out / "pump" / "prediction.md", table)
    netlist.write(out / "benches" / "pump_load.sp", render_pump_load(design, head, chip))
    print(table)
    return 0


def measure_extracted(block, request) -> int:
    """`dunrake size pump --extracted`: the load deck at the V_EXE rows' corners on the extracted
    netlist of a fresh `signoff extract` of build/NAME/pump/pump.gds; each row's V_EXE, its ratio to
    eq. 8 with the layout's units and its margin over the limit; the least count whose eq. 8 times
    the ratios meets every row with EXTRACTED_MARGIN, never below eq. 8 alone. Writes the record to
    build/NAME/pump/pump_extracted.toml and designs/NAME/pump/pump_extracted.toml. 0 done, 1 no count up
    to UNITS_MAX meets the rows (or an extraction or run that failed), 2 bad input (no design, deck
    or layout, a layout older than the sizing, the kit's MIM parameters)."""
    from .. import netlist
    from ..bench.judge import BenchError, extract, plan_runs, run_benches
    from ..bench.pump_deck import BENCH, deck_period_us, run_label, settled, simulate_load
    from ..design import read_design, write_whole
    from ..sources import file_sha, sources_sha
    from ..spec import load_spec, typical_corner

    name = "dunrake size pump --extracted"
    chip = request.chip
    out = Path("build") / chip.name
    runs = Path("build/runs") / chip.name / "size_pump"
    design_path, deck, layout = out / "pump" / "design.json", out / "benches" / "pump_load.sp", out / "pump" / "pump.gds"
    spec = load_spec(block.limits)
    try:
        mims = tuple(mim_corner(corner) for corner in spec.corners)
    except MimError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 2
    try:
        targets = targets_of(chip, spec)
    except SizingError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    for path, step in ((design_path, "size"), (deck, "size"), (layout, "layout")):
        if not path.is_file():
            print(f"{name}: {path}: not built yet; run `dunrake {step} pump --cfg {request.cfg}` first", file=sys.stderr)
            return 2
    design = read_design(design_path)
    try:
        deck_period_us(deck)
    except BenchError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 2
    try:
        extracted = extract(block.config, chip.name, out, runs, request.cfg, "pump")
    except BenchError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    try:
        units = layout_units(extracted, design, design_path, request.cfg)
    except RecordError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 2
    extracted, dropped = without_plate_overlap(extracted, design, extracted.with_name("pump_mim_once.spice"))
    corners = tuple(spec.corner(corner) for corner in vexe_corners(targets))
    items = plan_runs(extracted, {BENCH: deck}, corners, typical_corner(spec), 0, runs, nominal=(BENCH,),
                      sampled=(BENCH,))
    try:
        measured = run_benches(items, label="pump load bench, extracted", simulate_run=simulate_load, block="pump")
    except BenchError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    restless = [f"{run_label(item)} ({result.values['vexe_change_pct']:.4g} %)"
                for item, result in zip(items, measured) if not settled(result.values)]
    if restless:
        print(f"{name}: not settled: {', '.join(restless)}: V_EXE is not steady state", file=sys.stderr)
        return 1
    rows = extracted_rows(targets, mims, units, {item.corner.name: result.values["vexe_v"]
                                                 for item, result in zip(items, measured)})
    text = [f"# Pump after extraction: {chip.name}", "",
            f"Netlist {extracted}, from a fresh `signoff extract {block.config} -D cfg={chip.name}` of {layout}: "
            f"{units} units of {MIM_UNIT:g} um a pumping capacitor. The load deck {deck} at each V_EXE row's corner, "
            "one ngspice process a run; eq. 8 of the VCR paper (Section III-A) with the same units at the corner's "
            "supply and MIM density. Not a sign-off.", "",
            f"Dropped from the netlist before the runs ({extracted}): {len(dropped)} wiring capacitors between a "
            "pumping capacitor's top and bottom plates, which Magic counts as met4 over met3 besides the MIM "
            "device itself: " + ("; ".join(dropped) or "none") + ".", "", extracted_table(rows, units)]
    print("\n".join(text))
    odd = [r for r in rows if not 0 < r.ratio <= RATIO_CEILING]
    if odd:
        print(f"{name}: " + ", ".join(f"{r.corner}: ratio {r.ratio:g}" for r in odd)
              + f": not over 0 and up to {RATIO_CEILING:g}; a run to look at, not a loss to record", file=sys.stderr)
        return 1
    ratios = {r.corner: r.ratio for r in rows}
    try:
        schematic, chosen = size_with_loss(targets, mims, ratios)
    except SizingError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    loss = Loss(units, chosen.units, ratios, {r.corner: r.vexe_v for r in rows})
    command = f"dunrake size pump --extracted --cfg {request.cfg}"
    inputs = {str(path): file_sha(path) for path in (layout, extracted, deck, request.cfg)}
    record_text = loss_text(loss, netlist.header(command, inputs, sources_sha()))
    built, committed = out / "pump" / RECORD, Path("designs") / chip.name / "pump" / RECORD
    write_whole(built, record_text)
    if replace(read_loss(built, vexe_corners(targets)), source="") != loss:    # what the sizing will read
        built.unlink()
        print(f"{name}: {built}: the record reads back other than written; not copied to {committed}",
              file=sys.stderr)
        return 1
    write_whole(committed, record_text)
    print(f"Units chosen: {chosen.units}, the least count, never below the schematic sizing's {schematic.units}, whose "
          f"eq. 8 times each ratio meets every V_EXE row with {100 * EXTRACTED_MARGIN:g} %. Record: {built}, copied "
          f"to {committed}.")
    if chosen.units == units:
        print(f"C_CP holds: {units} units measured, {chosen.units} chosen.")
    else:
        print(f"C_CP changes from {units} to {chosen.units} units: run `dunrake size pump --cfg {request.cfg}` and "
              f"`dunrake layout pump --cfg {request.cfg}`, then `{command}` again.")
    return 0
