"""The specification's studies: behavioural DCVs in ngspice against Table I (dcv.py, cli.py)."""
