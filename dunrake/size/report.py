"""The OTA's prediction, written twice: a markdown table for the designer and a JSON file of the
figures under the names the benches print, which `dunrake bench` reads back."""
from __future__ import annotations

import json
import math
from pathlib import Path

from ..design import Design, write_whole
from .ota import PM_LAYOUT_DEG, Prediction


def _db(ratio: float) -> str:
    return f"{20 * math.log10(ratio):.1f}" if ratio > 0 else "-"


def prediction_table(pred: Prediction, design: Design, head: str) -> str:
    c = pred.choice
    lines = [f"<!-- {head} -->", "# OTA prediction table", "",
             "Figures predicted by `dunrake size ota` from the gm/ID tables (not a simulation): DC gain "
             "from gm and gds, UGB and phase margin from the output pole, the folding-node pole and the "
             "mirror's path (its diode closed through its cascode), less what the drawn layout takes off "
             f"the phase margin ({PM_LAYOUT_DEG:g} deg); wiring capacitance from the {pred.wiring_source} "
             "(" + ", ".join(f"{node} {cap * 1e15:.1f} fF" for node, cap in pred.wiring) + ").", "",
             f"Chosen: input pair {c.input_nf} x {c.input_w:g} um / {c.input_l:g} um each side, tail "
             f"{c.m_tail} fingers, folding sources {c.m_fold} fingers each from a reference of "
             f"{c.m_sink_p} stacked sink fingers (MB2 over MB2B), cascode_n {c.cascode_n[2]} x "
             f"{c.cascode_n[0]:g} um / {c.cascode_n[1]:g} um, mirror {c.mirror[2]} x {c.mirror[0]:g} um / "
             f"{c.mirror[1]:g} um. beta = {pred.beta:.5f}, "
             f"A0 needed for the DCV's gain error = {pred.a0_needed:g} "
             f"({_db(pred.a0_needed)} dB).",
             "",
             "| corner | dc_gain_db | ugb_mhz | phase_margin_deg | supply_current_ua | gm input uS | "
             "gm/ID input | VGS input V | fold pole MHz | mirror pole MHz | output range V | offset sigma mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        lines.append(f"| {p.corner} | {p.dc_gain_db:.1f} | {p.ugb_mhz:.2f} | {p.phase_margin_deg:.1f} | "
                     f"{p.supply_current_ua:.2f} | {p.gm_input_us:.1f} | {p.gm_over_id_input:.2f} | "
                     f"{p.vgs_input:.3f} | {p.f_fold_mhz:.0f} | {p.f_mirror_mhz:.0f} | "
                     f"{p.out_low:.2f} to {p.out_high:.2f} | {p.offset_sigma_mv:.2f} |")
    lines += ["", "Over mismatch: each device's VT shifted by its own sigma as the kit draws it (A_VT / sqrt(W L "
              "mult)), one device at a time, and the figures' moves summed in power: a matched pair's two devices "
              "together (half the variance of one), the mirror's output device against its diode as its current "
              "gain. Each row is held at every corner with its figure 3 sigma on its losing side: the "
              "*_mismatch rows hold every one of 30 samples at tt, the *_mismatch_corners rows at ss_1v62_85 and "
              "ff_1v98_m40.", "",
              "| corner | UGB MHz | sigma | - 3 sigma | PM deg | sigma | - 3 sigma | DC gain dB | sigma | - 3 sigma | "
              "supply uA | sigma | + 3 sigma | cascode uA | sigma | - 3 sigma |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        cells = []
        for figure, sign, digits in (("ugb_mhz", -1, 2), ("phase_margin_deg", -1, 1), ("dc_gain_db", -1, 1),
                                     ("supply_current_ua", +1, 2), ("cascode_ua", -1, 2)):
            value, sigma = getattr(p, figure), p.sigma(figure)
            cells += [f"{value:.{digits}f}", f"{sigma:.{digits + 1}f}", f"{value + 3 * sign * sigma:.{digits}f}"]
        lines.append(f"| {p.corner} | " + " | ".join(cells) + " |")
    lines += ["", "The greatest shares of each sigma (source, its sigma contribution), at each corner:", "",
              "| corner | figure | shares |", "|---|---|---|"]
    for p in pred.corners:
        for figure, shares in p.spread.shares:
            if figure in ("ugb_mhz", "phase_margin_deg", "supply_current_ua"):
                shown = ", ".join(f"{name} {value:.3g}" for name, value in shares[:4])
                lines.append(f"| {p.corner} | {figure} | {shown} |")
    lines += ["", f"Predicted UGB at the slow corner with the input pair at W/4 (the planted fault's reach): "
              f"{pred.ugb_quarter_ss_mhz:.2f} MHz.", "",
              "| supply current split, uA | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (name, _) in enumerate(pred.corners[0].split_ua):
        lines.append(f"| {name} | " + " | ".join(f"{p.split_ua[k][1]:.2f}" for p in pred.corners) + " |")
    lines.append("| total | " + " | ".join(f"{p.supply_current_ua:.2f}" for p in pred.corners) + " |")
    lines += ["", "| saturation margin VDS - Vdsat, V | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (role, _) in enumerate(pred.corners[0].sat_margin):
        lines.append(f"| {role} | " + " | ".join(f"{p.sat_margin[k][1]:.3f}" for p in pred.corners) + " |")
    lines += ["", "| node at rest, V | " + " | ".join(p.corner for p in pred.corners) + " |",
              "|---|" + "---|" * len(pred.corners)]
    for k, (node, _) in enumerate(pred.corners[0].nodes):
        lines.append(f"| {node} | " + " | ".join(f"{p.nodes[k][1]:.3f}" for p in pred.corners) + " |")
    lines += ["", "| device | role | W um (finger) | L um | m |", "|---|---|---|---|---|"]
    lines += [f"| {d.name} | {d.role} | {d.w:g} | {d.l:g} | {d.m} |" for d in design.devices]
    return "\n".join(lines) + "\n"


def write_prediction_json(path: Path, pred: Prediction, head: str) -> None:
    """The figures of each corner under the names the benches print."""
    corners = {p.corner: {"dc_gain_db": p.dc_gain_db, "ugb_mhz": p.ugb_mhz,
                          "phase_margin_deg": p.phase_margin_deg, "supply_current_ua": p.supply_current_ua,
                          "vgs_input_v": p.vgs_input, "gm_input_us": p.gm_input_us,
                          "offset_sigma_mv": p.offset_sigma_mv, "cascode_ua": p.cascode_ua,
                          "ugb_sigma_mhz": p.sigma("ugb_mhz"), "phase_margin_sigma_deg": p.sigma("phase_margin_deg"),
                          "dc_gain_sigma_db": p.sigma("dc_gain_db"), "supply_sigma_ua": p.sigma("supply_current_ua"),
                          "cascode_sigma_ua": p.sigma("cascode_ua")}
               for p in pred.corners}
    write_whole(path, json.dumps({"generated": head, "corners": corners}, indent=1) + "\n")
