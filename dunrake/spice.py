"""One ngspice run: header (models, .temp, .param, seed), deck, one thread, its own run folder."""
from __future__ import annotations

import functools
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dunrake.spec import Corner, model_lines

# a run is killed as hung at this many times its expected time: the only wall-clock limit, as
# everything else is bounded by counts in the deck
HANG_FACTOR = 10
ONE_THREAD = "set num_threads=1"
# every run's start-up file: the kit's models read in HSPICE compatibility mode (ngbehavior=hsa),
# as signoff reads them, so that dunrake's figures equal signoff's on the same deck
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
_FAILURE = re.compile(r"\berror\b|timestep too small", re.I)
_VALUE = re.compile(r"^\s*([\w.@\[\]()#:-]+)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """A run that failed; the message names the deck and the log's line."""


@dataclass(frozen=True)
class Job:
    """One ngspice process: a whole deck, run in its own folder (never shared between workers)."""
    name: str
    deck: str                       # the deck text, title line first
    folder: Path                    # the run folder; cleared before the run
    expected_s: float               # expected wall time; the hang guard is HANG_FACTOR times it
    values: tuple[str, ...] = ()    # `name = number` lines the log must hold
    raw: str | None = None          # raw file the deck writes, relative to folder


@dataclass(frozen=True)
class Result:
    deck: Path
    log: Path
    values: dict[str, float]
    raw: dict[str, np.ndarray] = field(default_factory=dict)
    raw_header: dict[str, str] = field(default_factory=dict)
    cpu_s: float = 0.0              # ngspice's user plus system time
    wall_s: float = 0.0


def header(title: str, corner: Corner, params: dict[str, float] | None = None, seed: int | None = None,
           mismatch: bool = False) -> str:
    """Title line, the corner's models written out, .temp, parameters and the seed, as deck text."""
    if "\n" in title:
        raise ValueError(f"title = {title!r}: one line")
    lines = [title, "", "* ---- models and temperature: corner " + corner.name,
             model_lines(corner, mismatch).rstrip("\n"), f".temp {corner.temp:g}"]
    if params:
        lines += ["", "* ---- parameters"] + [f".param {name} = {value:g}" for name, value in params.items()]
    if seed is not None:
        lines.append(f".option seed = {int(seed)}")
    return "\n".join(lines) + "\n"


def control(lines: list[str]) -> str:
    """The deck's one .control block, one thread first."""
    return "\n".join([".control", ONE_THREAD, *lines, ".endc"]) + "\n"


@functools.cache
def ngspice_version() -> str:
    """`ngspice-45` as `ngspice --version` prints it."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice: not on PATH")
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    found = re.search(r"ngspice-\S+", out)
    if not found:
        raise SpiceError(f"ngspice --version: no version in its output {out[:200]!r}")
    return found[0]


def run(job: Job) -> Result:
    """Run one job; SpiceError naming the deck and the log's line on a non-zero exit, an `Error` or
    `Timestep too small` in the log, a value asked for and not printed or not finite, or a hang.
    Values come from the log's `name = number` lines and from the raw file the deck writes."""
    if ONE_THREAD not in job.deck:
        raise ValueError(f"{job.name}: the deck has no '{ONE_THREAD}' in its .control block")
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{job.name}: ngspice is not on PATH")
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / f"{job.name}.sp"
    log = folder / f"{job.name}.log"
    deck.write_text(job.deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    guard = HANG_FACTOR * job.expected_s
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    with open(log, "w") as out:
        # its own process group, so that the guard ends what the deck started (a `shell` line) too
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=guard)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SpiceError(f"{deck}: hung, killed after {guard:.0f} s (ten times the expected "
                             f"{job.expected_s:.1f} s); last log line: {_last_line(log)!r}") from None
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    check_log(text, deck, log, code)
    values = parse_values(text, deck, log, job.values)
    raw, raw_header = {}, {}
    if job.raw is not None:
        raw_header, raw = read_raw(folder / job.raw, deck)
    return Result(deck, log, values, raw, raw_header, cpu, wall)


def check_log(text: str, deck, log, code: int = 0) -> None:
    """Fail on the first `Error` or `Timestep too small` line, then on a non-zero exit."""
    for number, line in enumerate(text.splitlines(), 1):
        if _FAILURE.search(line):
            raise SpiceError(f"{deck}: failed; {log}:{number}: {line.strip()}")
    if code != 0:
        raise SpiceError(f"{deck}: ngspice exit {code}; last log line ({log}): {_last_line_of(text)!r}")


def parse_values(text: str, deck, log, names=()) -> dict[str, float]:
    """Every `name = number` line of the log; each of names must be there and finite."""
    values, where = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        found = _VALUE.match(line)
        if not found:
            continue
        name, word = found[1].lower(), found[2]
        try:
            value = float(word)
        except ValueError:
            if name in names:
                raise SpiceError(f"{deck}: {name} = {word!r} is not a number; {log}:{number}: {line.strip()}") from None
            continue
        values[name], where[name] = value, (number, line.strip())
    for name in names:
        if name not in values:
            raise SpiceError(f"{deck}: no value {name} in the log; last log line ({log}): {_last_line_of(text)!r}")
        if not math.isfinite(values[name]):
            number, line = where[name]
            raise SpiceError(f"{deck}: {name} = {values[name]} is not finite; {log}:{number}: {line}")
    return values


def read_raw(path, deck) -> tuple[dict[str, str], dict[str, np.ndarray]]:
    """An ngspice raw file (binary or ascii, real values): its header lines and one array a vector.

    A missing, cut-short or garbled file, or a value that is not finite, fails naming the file.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{deck}: the raw file {path} was not written")
    data = path.read_bytes()
    head, names, offset = {}, [], 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise SpiceError(f"{path}: cut short in its header (deck {deck})")
        line = data[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        if line.strip() in ("Binary:", "Values:"):
            kind = line.strip()[:-1]
            break
        if line.startswith("\t") and "Variables" in head:
            parts = line.split()
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no 'No. Variables' or 'No. Points' line (deck {deck})") from None
    if head.get("Flags", "").split()[:1] != ["real"]:
        raise SpiceError(f"{path}: Flags = {head.get('Flags')!r}, expected real (deck {deck})")
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variables listed, header says {count} (deck {deck})")
    if kind == "Binary":
        body = data[offset:]
        if len(body) != 8 * count * points:
            raise SpiceError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected "
                             f"({points} points x {count} vectors; deck {deck})")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[offset:].split()
        if len(words) != (count + 1) * points:
            raise SpiceError(f"{path}: {len(words)} words of values, {(count + 1) * points} expected (deck {deck})")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as exc:
            raise SpiceError(f"{path}: a value is not a number: {exc} (deck {deck})") from None
    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise SpiceError(f"{path}: {names[column]} = {table[point, column]} at point {point} is not finite (deck {deck})")
    return head, {_vector_name(name): table[:, index].copy() for index, name in enumerate(names)}


def _vector_name(name: str) -> str:
    """The name as the deck saved it: ngspice writes a saved device current as i(@m.x[id])."""
    name = name.lower()
    found = re.fullmatch(r"[iv]\((@.*)\)", name)
    return found[1] if found else name


def _last_line(log: Path) -> str:
    try:
        return _last_line_of(log.read_text(errors="replace"))
    except OSError:
        return ""


def _last_line_of(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "(empty log)"
