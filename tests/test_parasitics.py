"""The extracted wiring that `dunrake size ota --extracted` reads."""
from __future__ import annotations

from pathlib import Path

import pytest

from dunrake.size.parasitics import ParasiticsError, node_capacitance, ota_wiring

CASE = Path(__file__).resolve().parent / "cases" / "extracted_ota.spice"


def test_node_totals_by_hand():
    caps = node_capacitance(CASE)
    assert caps["out"] == pytest.approx(5.0e-15)          # 4 + 1
    assert caps["fold_l"] == pytest.approx(12.0e-15)      # 9 + 3
    assert caps["fold_r"] == pytest.approx(8.0e-15)       # 7 + 1
    assert caps["casc_l"] == pytest.approx(11.5e-15)      # 8 + 2.5 + 1
    assert caps["mir_l"] == pytest.approx(3.0e-15) and caps["mir_r"] == pytest.approx(6.5e-15)   # 5.5 + 1


def test_the_greater_folding_node_in_both_orders(tmp_path):
    assert ota_wiring(CASE)["fold"] == pytest.approx(12.0e-15)     # fold_l the greater
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(CASE.read_text().replace("fold_l", "FOLD").replace("fold_r", "fold_l")
                       .replace("FOLD", "fold_r"))
    assert ota_wiring(swapped)["fold"] == pytest.approx(12.0e-15)  # fold_r the greater


def test_the_greater_mirror_drain_in_both_orders(tmp_path):
    assert ota_wiring(CASE)["mir"] == pytest.approx(6.5e-15)       # mir_r the greater
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(CASE.read_text().replace("mir_l", "MIR").replace("mir_r", "mir_l").replace("MIR", "mir_r"))
    assert ota_wiring(swapped)["mir"] == pytest.approx(6.5e-15)    # mir_l the greater


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no extracted netlist"):
        node_capacitance(tmp_path / "absent.spice")


def test_garbled_capacitor_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("C5 casc_l vss 8.0e-15", "C5 casc_l vss eight"))
    with pytest.raises(ParasiticsError, match=r"bad.spice:\d+: capacitor line not read"):
        node_capacitance(bad)


def test_netlist_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(l for l in CASE.read_text().splitlines() if not l.startswith("C")))
    with pytest.raises(ParasiticsError, match="no capacitor lines"):
        node_capacitance(bare)


def test_missing_signal_net_fails(tmp_path):
    part = tmp_path / "part.spice"
    part.write_text(CASE.read_text().replace("casc_l", "other"))
    with pytest.raises(ParasiticsError, match="casc_l"):
        ota_wiring(part)
