"""Layout of the OTA: Magic-generated devices, placed in rows and routed in channels with laygo2.

primitives.py draws the devices, tech.py holds the sky130 numbers, grids and templates, ota.py
places and routes, magic.py runs Magic. The entry point is dunrake.layout.ota.build_layout.
"""


class LayoutError(Exception):
    """The layout could not be built; the message names the file (a tool's log) or value at fault."""
