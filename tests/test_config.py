"""The chip configuration reader: both chips load, and every bad input is refused in one line
naming file, key and value."""
import dataclasses
import os
import shutil
from pathlib import Path

import pytest

from dunrake.config import Chip, ConfigError, has_device, load_chip

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_wrist_loads():
    chip = load_chip(ROOT / "cfg" / "wrist.toml")
    assert isinstance(chip, Chip)
    assert (chip.name, chip.pdk) == ("wrist", "sky130A")
    assert chip.dcv.c_p == 4e-12
    assert chip.dcv.c_osa == 4e-12 and chip.dcv.c_ls == 2e-12 and chip.dcv.c_h == 0.5e-12
    assert chip.dcv.c_cm == 1e-12 and chip.dcv.c_s == 0.3e-12 and chip.dcv.c_ft == 0.2e-12
    assert chip.dcv.c_d == 20e-15 and chip.dcv.v_r == 4.3
    assert (chip.dcv.gain_error_max, chip.dcv.swing, chip.dcv.sample_rate) == (0.005, 1.0, 5e3)
    assert (chip.ota.vdd, chip.ota.c_load, chip.ota.dc_gain_min_db) == (1.8, 1e-12, 60.0)
    assert (chip.ota.ugb_min, chip.ota.phase_margin_min_deg, chip.ota.supply_current_max) == (20e6, 60.0, 25e-6)
    assert (chip.pump.vdd, chip.pump.c_load, chip.pump.vexe_min) == (1.8, 0.6e-12, 4.3)
    assert (chip.pump.vdd_slow, chip.pump.vexe_min_slow, chip.pump.mos_stress_max) == (1.62, 3.9, 5.5)
    assert (chip.pump.clock_min, chip.pump.supply_current_max) == (5e3, 5e-6)
    assert chip.pump.capacitor == "sky130_fd_pr__cap_mim_m3_1"
    assert chip.source.endswith("wrist.toml")


def test_tilt_loads():
    chip = load_chip(ROOT / "cfg" / "tilt.toml")
    assert (chip.name, chip.pdk) == ("tilt", "sky130A")
    assert chip.dcv.c_p == 1e-12
    assert chip.dcv.c_osa == 4e-12 and chip.dcv.c_d == 20e-15
    assert chip.ota == load_chip(ROOT / "cfg" / "wrist.toml").ota


def test_numbers_are_floats_and_chip_is_frozen():
    chip = load_chip(ROOT / "cfg" / "wrist.toml")
    assert isinstance(chip.ota.dc_gain_min_db, float)   # written 60 in the file
    with pytest.raises(dataclasses.FrozenInstanceError):
        chip.dcv.c_p = 1e-12


# case file, dotted key, value as the message shows it
BAD = [
    ("cfg_garbled.toml", "dcv.c_p", "4.0e-12 pF"),
    ("cfg_missing_key.toml", "dcv.c_p", "<missing>"),
    ("cfg_unknown_key.toml", "dcv.c_q", "4e-12"),
    ("cfg_c_zero.toml", "dcv.c_d", "0.0"),
    ("cfg_c_below_zero.toml", "ota.c_load", "-1e-18"),
    ("cfg_wrong_type.toml", "ota.vdd", "true"),
    ("cfg_string_number.toml", "pump.clock_min", '"5e3"'),
    ("cfg_nokit.toml", "chip.pdk", '"nokit"'),
    ("cfg_unknown_capacitor.toml", "pump.capacitor", '"sky130_fd_pr__cap_mim_m9_1"'),
]


@pytest.mark.parametrize("case, key, value", BAD, ids=[case for case, _, _ in BAD])
def test_bad_configuration_refused(case, key, value):
    path = CASES / case
    with pytest.raises(ConfigError) as refused:
        load_chip(path)
    message = str(refused.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: {key} = {value}: "), message


def test_missing_file_refused(tmp_path):
    path = tmp_path / "cfg" / "nochip.toml"
    with pytest.raises(ConfigError) as refused:
        load_chip(path)
    assert str(refused.value) == f"{path}: no such file"


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = ROOT / "cfg" / "wrist.toml"
    with pytest.raises(ConfigError) as refused:
        load_chip(path)
    message = str(refused.value)
    assert message.startswith(f'{path}: chip.pdk = "sky130A": ') and "PDK_ROOT" in message
    assert "\n" not in message


def test_refusal_writes_nothing(tmp_path, monkeypatch):
    for case, _, _ in BAD:
        shutil.copy(CASES / case, tmp_path / case)
    before = sorted(os.listdir(tmp_path))
    monkeypatch.chdir(tmp_path)
    for case, _, _ in BAD:
        with pytest.raises(ConfigError):
            load_chip(case)
    load_chip(ROOT / "cfg" / "wrist.toml")
    assert sorted(os.listdir(tmp_path)) == before


def test_kit_devices_found():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    assert has_device(kit, "sky130_fd_pr__cap_mim_m3_1")
    assert has_device(kit, "sky130_fd_pr__nfet_g5v0d10v5")
    assert not has_device(kit, "sky130_fd_pr__cap_mim_m9_1")
    assert not has_device(kit, "sky130_fd_pr__cap_mim_m3_*")
