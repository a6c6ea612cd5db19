"""The excitation charge pump's output under its switched load: eq. 8 of "Voltage Control Ratiometric
Readout Technique with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive
Accelerometer" (Section III-A), V_EXE(FL) = 3 VDD / (1 + 2 C_L / C_CP), and its inverse for C_CP."""
from __future__ import annotations

import math

STAGES = 2


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r}: not a positive finite number")


def vexe_full_load(vdd: float, c_load: float, c_cp: float) -> float:
    """V_EXE(FL) in V: eq. 8."""
    _positive(vdd=vdd, c_load=c_load, c_cp=c_cp)
    return (STAGES + 1) * vdd / (1 + STAGES * c_load / c_cp)


def c_cp_for(vexe: float, vdd: float, c_load: float) -> float:
    """The pumping capacitor (F) at which eq. 8 gives vexe; a level at or above the unloaded
    3 VDD is out of reach."""
    _positive(vexe=vexe, vdd=vdd, c_load=c_load)
    unloaded = (STAGES + 1) * vdd
    if vexe >= unloaded:
        raise ValueError(f"vexe = {vexe!r} V: at or above the unloaded output {unloaded:g} V, which no "
                         f"capacitor reaches")
    return STAGES * c_load / (unloaded / vexe - 1)
