"""Layout of the OTA and the pump: Magic-generated devices placed in rows and routed in m2/m3
channels with laygo2 (rows.py), sky130 numbers in tech.py, written by Magic (magic.py)."""


class LayoutError(Exception):
    """The layout could not be built; the message names the file (a tool's log) or value at fault."""
