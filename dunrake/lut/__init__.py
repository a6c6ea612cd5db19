"""gm/ID tables: sweep.py builds them from batch ngspice sweeps, table.py reads and looks them up."""
