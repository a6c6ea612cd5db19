"""dunrake: sizes, lays out and signs off the front end of a voltage-control ratiometric
capacitive accelerometer readout on sky130A."""

__version__ = "0.1.0"
