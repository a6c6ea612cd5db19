"""Closed-form theory of the VCR paper: the DCV transfer functions of Table I (dcv.py) and the pump's
eq. 8 (pump.py)."""
