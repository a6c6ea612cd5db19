"""Closed-form theory: the DCV transfer functions of VCR paper Table I (dcv.py)."""
