"""The chip configuration: cfg/NAME.toml read into frozen dataclasses.

SI units unless a key names its unit (_db, _deg). The reader refuses anything it does not
understand with one line naming the file, the key and the value; it writes nothing.
"""
from __future__ import annotations

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path


class ConfigError(Exception):
    """A configuration dunrake refuses; the message is one line naming file, key and value."""


@dataclass(frozen=True)
class Dcv:
    """Differential charge-to-voltage converter, OSA-CLS scheme."""
    c_p: float              # parasitic capacitance at the amplifier input, F
    c_osa: float            # OSA error-storage capacitor, F
    c_ls: float             # CLS level-shifting capacitor, F
    c_h: float              # holding capacitor, F
    c_cm: float             # common-mode capacitor, F
    c_s: float              # sensing capacitance at rest, F
    c_ft: float             # feedthrough capacitance between the stator electrodes, F
    c_d: float              # feedback capacitor, F
    v_r: float              # excitation of the sensing capacitors, V
    gain_error_max: float   # |gain error| at every output level over the swing, fraction
    swing: float            # output span, peak to peak, centred on vdd/2, V
    sample_rate: float      # conversions per second, Hz


@dataclass(frozen=True)
class Ota:
    """Folded-cascode OTA of the DCV."""
    vdd: float                    # V
    c_load: float                 # F
    dc_gain_min_db: float         # dB
    ugb_min: float                # Hz
    phase_margin_min_deg: float   # deg
    supply_current_max: float     # supply pin plus the reference current into the bias pin, A


@dataclass(frozen=True)
class Pump:
    """Open-loop cross-coupled excitation charge pump."""
    vdd: float                  # V
    c_load: float               # switched load, F
    vexe_min: float             # at the typical corner, V
    vdd_slow: float             # supply at the slow corner, V
    vexe_min_slow: float        # at the slow corner with vdd_slow, V
    mos_stress_max: float       # across any two terminals of a pump MOS device, V
    clock_min: float            # Hz
    supply_current_max: float   # stretch, A
    capacitor: str              # kit device of the pump capacitors


@dataclass(frozen=True)
class Chip:
    name: str
    pdk: str          # folder of the process kit under $PDK_ROOT
    dcv: Dcv
    ota: Ota
    pump: Pump
    source: str = ""  # the file it was read from


SECTIONS = {"dcv": Dcv, "ota": Ota, "pump": Pump}


MISSING = object()   # a key the file does not have


def refuse(error: type[Exception], path, key: str, value, why: str) -> Exception:
    """One line: file, key = value, and why; the value as TOML spells it, or <missing>."""
    shown = "<missing>" if value is MISSING else json.dumps(value, default=str)
    line = f"{path}: {key} = {shown}: {why}"
    return error(" ".join(line.split()))


def read_toml(path, error: type[Exception]) -> dict:
    """The parsed file; a missing file or bad TOML raises error naming the line's key and value."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise error(f"{path}: can't be read: {exc}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise _toml_error(path, text, exc, error) from None


def _toml_error(path, text: str, exc: tomllib.TOMLDecodeError, error: type[Exception]) -> Exception:
    why = " ".join(str(exc).split())
    found = re.search(r"line (\d+)", why)
    if not found:
        return error(f"{path}: not TOML: {why}")
    number = int(found[1])
    lines = text.split("\n")
    line = lines[number - 1].split("#")[0].strip() if number <= len(lines) else ""
    table, entry = "", ""
    for above in reversed(lines[:number - 1]):   # the table the bad line sits in, and its name if any
        named = re.match(r"\s*name\s*=\s*\"([\w.+-]+)\"", above)
        if named and not entry:
            entry = named[1] + "."
        header = re.match(r"\s*(\[\[?)\s*([\w.\-\"]+)\s*\]\]?", above)
        if header:
            table = header[2] + "." + (entry if header[1] == "[[" else "")
            break
    pair = re.match(r"([\w.\-\"]+)\s*=\s*(.*)", line)
    if pair:
        return error(f"{path}: {table}{pair[1]} = {pair[2]}: not TOML ({why})")
    return error(f"{path}: line {number} {line!r}: not TOML ({why})")


def _number(path, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise refuse(ConfigError, path, key, value, "not a number")
    if not math.isfinite(value):
        raise refuse(ConfigError, path, key, value, "not a finite number")
    name = key.rsplit(".", 1)[-1]
    if value <= 0:
        what = "capacitance" if name.startswith("c_") else "quantity"
        raise refuse(ConfigError, path, key, value, f"not a positive {what}")
    return float(value)


def _text(path, key: str, value) -> str:
    if not isinstance(value, str) or not value.strip():
        raise refuse(ConfigError, path, key, value, "not a name (a quoted string)")
    return value


def _table(path, data: dict, name: str, wanted: tuple[str, ...]) -> dict:
    """The table `name`, with exactly the keys `wanted`."""
    table = data.get(name, MISSING)
    if table is MISSING:
        raise refuse(ConfigError, path, name, table, f"missing table [{name}]")
    if not isinstance(table, dict):
        raise refuse(ConfigError, path, name, table, f"not a table [{name}]")
    for key, value in table.items():
        if key not in wanted:
            raise refuse(ConfigError, path, f"{name}.{key}", value,
                         f"unknown key (the keys of [{name}] are {', '.join(wanted)})")
    for key in wanted:
        if key not in table:
            raise refuse(ConfigError, path, f"{name}.{key}", MISSING, "missing key")
    return table


def load_chip(path) -> Chip:
    """cfg/NAME.toml as a Chip; refuses with ConfigError naming file, key and value."""
    path = Path(path)
    data = read_toml(path, ConfigError)
    wanted = ("chip", *SECTIONS)
    for name, value in data.items():
        if name not in wanted:
            raise refuse(ConfigError, path, name, value,
                         f"unknown key (the tables are {', '.join(wanted)})")
    chip = _table(path, data, "chip", ("name", "pdk"))
    name = _text(path, "chip.name", chip["name"])
    pdk = _text(path, "chip.pdk", chip["pdk"])
    sections = {}
    for section, kind in SECTIONS.items():
        keys = tuple(field.name for field in fields(kind))
        table = _table(path, data, section, keys)
        values = {}
        for field in fields(kind):
            key, value = f"{section}.{field.name}", table[field.name]
            values[field.name] = _text(path, key, value) if field.type == "str" else _number(path, key, value)
        sections[section] = kind(**values)
    kit = kit_folder(path, pdk)
    device = sections["pump"].capacitor
    if not has_device(kit, device):
        raise refuse(ConfigError, path, "pump.capacitor", device,
                     f"kit {pdk} has no such device (no .subckt or .model of that name in {kit}/libs.tech/combined)")
    return Chip(name=name, pdk=pdk, source=str(path), **sections)


def kit_folder(path, pdk: str) -> Path:
    """$PDK_ROOT/pdk, which must be a folder."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise refuse(ConfigError, path, "chip.pdk", pdk, "PDK_ROOT is not set, so no kit can be found")
    if not re.fullmatch(r"[\w.+-]+", pdk) or pdk in (".", ".."):
        raise refuse(ConfigError, path, "chip.pdk", pdk, "not a kit folder name")
    folder = Path(root) / pdk
    if not folder.is_dir():
        raise refuse(ConfigError, path, "chip.pdk", pdk, f"no such kit: {folder} is not a folder (PDK_ROOT={root})")
    return folder


def has_device(kit: Path, device: str) -> bool:
    """True if the kit's combined model library, which the benches load, defines the device."""
    if not re.fullmatch(r"\w+", device):
        return False
    card = re.compile(rf"^[ \t]*\.(?:subckt|model)[ \t]+{re.escape(device)}\b", re.I | re.M)
    library = kit / "libs.tech" / "combined"
    for file in sorted(library.rglob("*.spice")) if library.is_dir() else ():
        try:
            text = file.read_text(encoding="utf-8", errors="replace")
        except OSError:
            continue
        if device.lower() in text.lower() and card.search(text):
            return True
    return False
