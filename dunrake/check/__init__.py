"""The project's own layout rule checks, run on a block's GDS after it is drawn: wells.py holds the
pump's 5 V NMOS each to its own isolated p-well (`dunrake check wells pump`), cli.py is the command.

The checks read the GDS with klayout.db; cli.py imports them only when a check is run, so the rest
of dunrake runs where klayout.db is not installed."""
