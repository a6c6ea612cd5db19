"""The OTA's prediction, written twice: a markdown table for the designer and a JSON file of the
figures under the names the benches print, which `dunrake bench` reads back."""
from __future__ import annotations

import json
import math
from pathlib import Path

from ..design import Design, write_whole
from .ota import Prediction


def _db(ratio: float) -> str:
    return f"{20 * math.log10(ratio):.1f}" if ratio > 0 else "-"


def prediction_table(pred: Prediction, design: Design, head: str) -> str:
    c = pred.choice
    lines = [f"<!-- {head} -->", "# OTA prediction table", "",
             "Figures predicted by `dunrake size ota` from the gm/ID tables (not a simulation): DC gain "
             "from gm and gds, UGB and phase margin from the output pole, the folding-node pole and the "
             f"mirror's doublet; wiring capacitance from the {pred.wiring_source} "
             "(" + ", ".join(f"{node} {cap * 1e15:.1f} fF" for node, cap in pred.wiring) + ").", "",
             f"Chosen: input pair {c.input_nf} x {c.input_w:g} um / {c.input_l:g} um each side, tail "
             f"{c.m_tail} fingers, folding sources {c.m_fold} fingers each from a reference of "
             f"{c.m_sink_p} sink fingers, cascode_n {c.cascode_n[2]} x {c.cascode_n[0]:g} um / "
             f"{c.cascode_n[1]:g} um. beta = {pred.beta:.5f}, "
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
    lines += ["", "Over mismatch (each device's gm/ID times its sigma(VT) from the kit's mismatch, summed "
              "where it acts): the cascode branches' current and its 3-sigma low, the supply current and its "
              "3-sigma high, and, at the typical corner, the UGB and phase margin with the cascode branches "
              "3 sigma low. The *_mismatch rows hold every one of 30 samples.", "",
              "| corner | tail uA | cascode uA | cascode 3-sigma low uA | supply uA | supply 3-sigma high uA | "
              "UGB MHz, cascodes 3 sigma low | phase margin deg, cascodes 3 sigma low |",
              "|---|---|---|---|---|---|---|---|"]
    for p in pred.corners:
        starved = ("- | -" if p.starved is None else f"{p.starved[0]:.2f} | {p.starved[1]:.1f}")
        lines.append(f"| {p.corner} | {p.tail_ua:.2f} | {p.cascode_ua:.2f} | "
                     f"{p.cascode_ua - 3 * p.cascode_sigma_ua:.2f} | {p.supply_current_ua:.2f} | "
                     f"{p.supply_current_ua + 3 * p.supply_sigma_ua:.2f} | {starved} |")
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
                          "cascode_3sigma_low_ua": p.cascode_ua - 3 * p.cascode_sigma_ua,
                          "supply_3sigma_high_ua": p.supply_current_ua + 3 * p.supply_sigma_ua}
               for p in pred.corners}
    write_whole(path, json.dumps({"generated": head, "corners": corners}, indent=1) + "\n")
