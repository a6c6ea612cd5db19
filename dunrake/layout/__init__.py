"""Layout of the OTA: Magic-generated devices (primitives.py) placed in rows and routed in channels
with laygo2 (ota.py, entry point build_layout), sky130 numbers in tech.py, Magic run by magic.py."""


class LayoutError(Exception):
    """The layout could not be built; the message names the file (a tool's log) or value at fault."""
