"""Reading a GDS file with klayout.db, for the wells check, the writers' comparison and the
klayout.db writer."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb


def read_gds(path, error: type[Exception]) -> kdb.Layout:
    """The layout in the GDS file path; a missing file or one KLayout can't read raises error naming it."""
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no such file")
    if not path.is_file():
        raise error(f"{path}: not a file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise error(f"{path}: not a layout KLayout can read: {' '.join(str(exc).split())}") from None
    return layout
