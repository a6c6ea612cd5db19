"""The listed misses of signoff/pending that the studies hold their points to: the rows under one
key prefix, and the two figures a row's reason starts with."""
from __future__ import annotations

import re
from pathlib import Path

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def miss_rows(path, prefix: str, error: type[Exception]) -> list[tuple[int, str, list[str], str]]:
    """(line number, key, the key's fields after prefix, reason) of each row whose key starts with
    prefix; a file that can't be read raises error."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise error(f"{path}: can't be read ({exc.strerror}); the study needs its listed misses") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        key, _, reason = line.split("#")[0].strip().partition(" ")
        if key.startswith(prefix):
            rows.append((number, key, key[len(prefix):].split(":"), reason))
    return rows


def held_pair(reason: str, first: str, second: str) -> tuple[float, float] | None:
    """The figures of a reason starting 'FIRST = NUMBER, SECOND NUMBER', or None."""
    found = re.search(rf"(?:^|\s){re.escape(first)} = {NUMBER}, {re.escape(second)} {NUMBER}(?:[\s:;,)]|$)",
                      reason)
    return (float(found[1]), float(found[2])) if found else None
