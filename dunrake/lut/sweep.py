"""gm/ID sweeps: one ngspice process a device, corner and finger width, parsed into the tables of
`dunrake lut`. sky130's models are binned in W, so each finger width is simulated as itself, never
rescaled."""
from __future__ import annotations

import hashlib
import json
import os
import re
import tempfile
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from dunrake import pool, spice
from dunrake.config import has_device
from dunrake.sources import sources_sha
from dunrake.spec import Corner, combined_library, model_lines

KIT = "sky130A"
PREFIX = "sky130_fd_pr__"
FORMAT = "dunrake gm/ID table 1"
AXES = ("w", "l", "vsb", "vds", "vgs")
DTYPE = "float32"

# BSIM4 operating-point values saved for each instance (ngspice names).
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "cgso", "cgdo", "cgbo", "capbd")
# What a table holds, its unit, and how it is made from the saved values.
QUANTITIES = {
    "id": ("A", "id: channel current, drain to source (PMOS: source to drain)"),
    "gm": ("S", "gm"),
    "gds": ("S", "gds"),
    "gmb": ("S", "gmbs"),
    "vth": ("V", "vth"),
    "vdsat": ("V", "vdsat"),
    "cgg": ("F", "cgg + cgso + cgdo + cgbo: gate to all, intrinsic and overlap"),
    "cgs": ("F", "-cgs + cgso: gate to source, intrinsic and overlap"),
    "cgd": ("F", "-cgd + cgdo: gate to drain, intrinsic and overlap"),
    "cdb": ("F", "capbd - cdb: drain to body, junction and intrinsic"),
}
SIGN = ("magnitudes for both polarities: vgs, vds, vsb, vth and vdsat in V and id in A are positive "
        "for a PMOS that conducts (vsg, vsd, vbs, current source to drain); gm, gds, gmb and the "
        "capacitances are positive")
NOISE = ("not tabulated: ngspice gives device noise only from a .noise analysis at one bias point, "
         "not as an operating-point value of a DC sweep")
INSTANCE = "nf = 1; ad, as, pd, ps not given, so the model's defaults from W"
US_PER_POINT = 25e-6    # s of ngspice a device and sweep point: job order and hang guard


class LutError(Exception):
    """A device, corner or grid dunrake lut refuses; the message names it."""


@dataclass(frozen=True)
class Device:
    name: str           # short name on the command line: nfet_01v8
    model: str          # the kit's subcircuit: sky130_fd_pr__nfet_01v8
    polarity: str       # n or p
    rating: float       # V: 1.8 or 5.0


@dataclass(frozen=True)
class Grid:
    widths: tuple[float, ...]           # finger widths, um
    lengths: tuple[float, ...]          # um
    vgs: tuple[float, float, float]     # start, stop, step in V
    vds: tuple[float, float, float]
    vsb: tuple[float, ...]              # V

    def axis(self, name: str) -> np.ndarray:
        if name in ("vgs", "vds"):
            start, stop, step = getattr(self, name)
            count = int(round((stop - start) / step)) + 1
            return np.round(start + step * np.arange(count), 9)
        return np.array({"w": self.widths, "l": self.lengths, "vsb": self.vsb}[name], dtype=float)

    def shape(self) -> tuple[int, ...]:
        return tuple(len(self.axis(name)) for name in AXES)

    def as_dict(self) -> dict:
        return {key: list(value) for key, value in asdict(self).items()}


def grid_from_dict(data: dict) -> Grid:
    return Grid(**{key: tuple(float(x) for x in value) for key, value in data.items()})


# GRIDS: L through the kit's bin edges; VGS and VDS in 25 mV steps, fine enough for a stacked
# source's device at the rail (see the sizing notes, GRID_1V8)
WIDTHS = (1.0, 2.0, 5.0)
GRID_1V8 = Grid(WIDTHS, (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0),
                (0.0, 1.8, 0.025), (0.0, 1.8, 0.025), (0.0, 0.2, 0.4, 0.6))
GRID_5V = Grid(WIDTHS, (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0),
               (0.0, 5.0, 0.025), (0.0, 5.0, 0.05), (0.0, 0.5, 1.0, 2.0))


def device(name: str, kit_root: Path | None = None) -> Device:
    """The kit's device for a short name; LutError naming it if the kit has none or no grid fits."""
    if not re.fullmatch(r"\w+", name):
        raise LutError(f"--devices {name!r}: not a device name")
    if kit_root is None and not os.environ.get("PDK_ROOT"):
        raise LutError(f"--devices {name}: PDK_ROOT is not set, so kit {KIT} can't be found")
    kit = Path(kit_root) if kit_root else Path(os.environ["PDK_ROOT"]) / KIT
    model = PREFIX + name
    if not has_device(kit, model):
        raise LutError(f"--devices {name}: kit {KIT} has no device {model} "
                       f"(no .subckt or .model of that name in {kit}/libs.tech/combined)")
    polarity = {"nfet": "n", "pfet": "p"}.get(name[:4])
    rating = 1.8 if "_01v8" in name else 5.0 if "g5v0d10v5" in name else None
    if polarity is None or rating is None:
        raise LutError(f"--devices {name}: no grid for it; dunrake lut tabulates nfet and pfet "
                       f"devices rated 1.8 V (_01v8) or 5 V (g5v0d10v5)")
    return Device(name, model, polarity, rating)


def standard_grid(dev: Device) -> Grid:
    return GRID_1V8 if dev.rating == 1.8 else GRID_5V


def library_sha(corner: Corner) -> str:
    """Hash of the model cards of the corner and of every file they include."""
    lines = model_lines(corner)
    digest = hashlib.sha256(lines.encode())
    for line in lines.splitlines():
        if line.startswith(".include "):
            digest.update(Path(line.split(None, 1)[1]).read_bytes())
    return digest.hexdigest()[:12]


def _tag(value: float) -> str:
    return f"{value:g}".replace(".", "p").replace("-", "m")


def instance(l: float, vsb: float) -> str:
    return f"xl{_tag(l)}_b{_tag(vsb)}"


def inner(dev: Device, l: float, vsb: float) -> str:
    """The BSIM4 device inside the kit's subcircuit, as ngspice names it."""
    return f"m.{instance(l, vsb)}.m{dev.model}"


def sweep_deck(dev: Device, corner: Corner, width: float, grid: Grid, command: str) -> str:
    """The deck of one job: one instance a (L, VSB) of the grid at one finger width, all on the same
    gate and drain, and a nested DC sweep (VGS inner, VDS outer) that saves the BSIM4 operating
    point of each instance to a binary raw file."""
    n = dev.polarity == "n"
    gate, drain = ("vgs", "vds") if n else ("vsg", "vsd")
    title = (f"gm/ID sweep of {dev.model}, W {width:g} um, corner {corner.name} at {corner.temp:g} C "
             f"(generated by {command}; not edited by hand)")
    lines = [spice.header(title, corner).rstrip("\n"), "",
             "* ---- sources: source at ground; gate and drain swept; one body node a VSB",
             f"{gate} {'g 0' if n else '0 g'} 0",
             f"{drain} {'d 0' if n else '0 d'} 0"]
    for j, vsb in enumerate(grid.vsb):
        # NMOS body below the source, PMOS body above it
        lines.append(f"vsb{j} 0 b{j} {vsb:g}" if n else f"vbs{j} b{j} 0 {vsb:g}")
    lines += ["", f"* ---- devices under test: W {width:g} um, nf 1, one a (L, VSB); ports d g s b"]
    for vsb_index, vsb in enumerate(grid.vsb):
        for l in grid.lengths:
            lines.append(f"{instance(l, vsb)} d g 0 b{vsb_index} {dev.model} w={width:g} l={l:g} nf=1")
    control = ["save v(g) v(d)"]
    for vsb in grid.vsb:
        for l in grid.lengths:
            control.append("save " + " ".join(f"@{inner(dev, l, vsb)}[{q}]" for q in SAVED))
    (g0, g1, gs), (d0, d1, ds) = grid.vgs, grid.vds
    control += [f"dc {gate} {g0:g} {g1:g} {gs:g} {drain} {d0:g} {d1:g} {ds:g}",
                "set filetype=binary", "write sweep.raw"]
    lines += ["", "* ---- control: nested DC sweep, operating point of every device saved",
              spice.control(control).rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Task:
    """One job of the pool: a device, corner and finger width."""
    device: Device
    corner: Corner
    width: float
    grid: Grid
    folder: Path
    command: str

    @property
    def name(self) -> str:
        return f"{self.device.name}_{self.corner.process}_w{_tag(self.width)}"


@dataclass(frozen=True)
class WidthSweep:
    name: str
    deck: str                       # path of the deck that made it
    ngspice: str                    # the version the raw file names
    data: dict                      # quantity -> float32 array (L, VSB, VDS, VGS)
    ngspice_cpu_s: float


def expected_seconds(grid: Grid) -> float:
    _, lengths, vsbs, vdss, vgss = grid.shape()
    return 1.0 + US_PER_POINT * lengths * vsbs * vdss * vgss


def run_sweep(task: Task) -> WidthSweep:
    """Run one job and parse its raw file into arrays; SpiceError naming deck and line on failure."""
    dev, grid = task.device, task.grid
    deck = sweep_deck(dev, task.corner, task.width, grid, task.command)
    job = spice.Job(task.name, deck, Path(task.folder), expected_seconds(grid), raw="sweep.raw")
    result = spice.run(job)
    data = parse_sweep(result.raw, dev, grid, result.deck)
    found = re.search(r"ngspice-\S+?(?=,|$)", result.raw_header.get("Command", ""))
    (Path(task.folder) / "sweep.raw").unlink()     # parsed; the deck and log stay
    return WidthSweep(task.name, str(result.deck), found[0] if found else "unknown", data, result.cpu_s)


def parse_sweep(raw: dict[str, np.ndarray], dev: Device, grid: Grid, deck) -> dict[str, np.ndarray]:
    """The saved vectors as arrays (L, VSB, VDS, VGS), checked against the grid they should hold."""
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    points = len(vgs) * len(vds)
    sense = 1.0 if dev.polarity == "n" else -1.0
    for node, want in (("v(g)", np.tile(vgs, len(vds))), ("v(d)", np.repeat(vds, len(vgs)))):
        if node not in raw:
            raise spice.SpiceError(f"{deck}: no vector {node} in its raw file")
        got = sense * raw[node]
        if got.shape != want.shape:
            raise spice.SpiceError(f"{deck}: {node} has {got.size} points, the grid {points}")
        worst = int(np.argmax(abs(got - want)))
        if abs(got[worst] - want[worst]) > 1e-6:
            raise spice.SpiceError(f"{deck}: {node} = {raw[node][worst]} at point {worst}, the grid says "
                                   f"{sense * want[worst]}")
    shape = (len(grid.lengths), len(grid.vsb), len(vds), len(vgs))
    saved = {q: np.empty(shape) for q in SAVED}
    for j, vsb in enumerate(grid.vsb):
        for i, l in enumerate(grid.lengths):
            for q in SAVED:
                name = f"@{inner(dev, l, vsb)}[{q}]"
                if name not in raw:
                    raise spice.SpiceError(f"{deck}: no vector {name} in its raw file")
                saved[q][i, j] = raw[name].reshape(len(vds), len(vgs))
    data = {"id": saved["id"], "gm": saved["gm"], "gds": saved["gds"], "gmb": saved["gmbs"],
            "vth": saved["vth"], "vdsat": saved["vdsat"],
            "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"],
            "cgs": -saved["cgs"] + saved["cgso"], "cgd": -saved["cgd"] + saved["cgdo"],
            "cdb": saved["capbd"] - saved["cdb"]}
    # The sign convention holds only if ngspice gives a conducting device's current as positive.
    on = data["id"][:, 0, -1, -1]
    if not (on > 0).all():
        raise spice.SpiceError(f"{deck}: id = {on.min()} A at the greatest VGS and VDS, VSB 0: "
                               f"not positive, so the sign convention of the table does not hold")
    return {q: data[q].astype(DTYPE) for q in QUANTITIES}


def table_path(out: Path, dev: Device, process: str) -> Path:
    return Path(out) / f"{dev.name}_{process}.npz"


def rebuild_command(device_name: str, process: str) -> str:
    return f"dunrake lut --devices {device_name} --corners {process}"


def table_key(dev: Device, corner: Corner, grid: Grid, library: str, limits: dict[str, str], ngspice: str) -> str:
    text = json.dumps([dev.model, corner.process, corner.temp, grid.as_dict(), library, limits, ngspice,
                       sources_sha()], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def write_table(path: Path, header: dict, grid: Grid, data: dict[str, np.ndarray]) -> None:
    """The npz whole or not at all: a temporary name in the same folder, then a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {"header": np.array(json.dumps(header, indent=1))}
    arrays.update({f"axis_{name}": grid.axis(name) for name in AXES})
    arrays.update(data)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            np.savez(f, **arrays)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


@dataclass(frozen=True)
class Built:
    written: tuple[Path, ...]
    up_to_date: tuple[Path, ...]
    failures: tuple[str, ...]       # one line each: the deck and the log's line
    jobs: int
    cpu_s: float                    # summed over the jobs: ngspice and parsing
    wall_s: float


def read_key(path: Path) -> str | None:
    try:
        with np.load(path, allow_pickle=False) as npz:
            return json.loads(str(npz["header"])).get("key")
    except Exception:       # a table that can't be read is rebuilt
        return None


def build_tables(devices: list[Device], corners: list[Corner], out: Path, runs: Path, *,
                 limits: dict[str, str], command: str, grid_of=standard_grid, workers: int | None = None,
                 force: bool = False, progress: bool = True) -> Built:
    """One table a device and corner, from one job a finger width; a table whose jobs all
    succeeded is written whole, one with a failed job is not written."""
    start = time.perf_counter()
    ngspice = spice.ngspice_version()
    plans, fresh = [], []
    for dev in devices:
        grid = grid_of(dev)
        for corner in corners:
            library = library_sha(corner)
            key = table_key(dev, corner, grid, library, limits, ngspice)
            path = table_path(out, dev, corner.process)
            if not force and path.is_file() and read_key(path) == key:
                fresh.append(path)
                continue
            tasks = [Task(dev, corner, width, grid, Path(runs) / f"{dev.name}_{corner.process}_w{_tag(width)}",
                          command) for width in grid.widths]
            plans.append((dev, corner, grid, library, key, path, tasks))
    # longest jobs first, so that the short ones fill in at the end
    tasks = sorted((task for plan in plans for task in plan[-1]), key=lambda task: -expected_seconds(task.grid))
    done = pool.run_jobs(run_sweep, tasks, workers=workers, label="gm/ID sweeps", progress=progress)
    by_name = {task.name: result for task, result in zip(tasks, done)}
    written, failures = [], []
    for dev, corner, grid, library, key, path, plan_tasks in plans:
        results = [by_name[task.name] for task in plan_tasks]
        errors = [f"{task.name}: {result.error}" for task, result in zip(plan_tasks, results) if result.error]
        if errors:
            failures += errors + [f"{path}: not written"]
            continue
        sweeps = [result.value for result in results]
        versions = {sweep.ngspice for sweep in sweeps}
        header = {
            "generated": f"by `{command}`; not edited by hand",
            "format": FORMAT, "kit": KIT, "device": dev.name, "model": dev.model,
            "polarity": dev.polarity, "rating_v": dev.rating,
            "library": str(combined_library(KIT)), "library_sha": library, "section": corner.process,
            "corner": corner.name, "temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
            "limits": limits, "ngspice": ", ".join(sorted(versions)), "widths_um": list(grid.widths),
            "grid": grid.as_dict(), "axes": list(AXES), "sign": SIGN,
            "quantities": {q: {"unit": unit, "from": how} for q, (unit, how) in QUANTITIES.items()},
            "noise": NOISE, "instance": INSTANCE, "dtype": DTYPE,
            "decks": [sweep.deck for sweep in sweeps], "sources_sha": sources_sha(), "key": key,
        }
        data = {q: np.stack([sweep.data[q] for sweep in sweeps]) for q in QUANTITIES}
        write_table(path, header, grid, data)
        written.append(path)
    cpu = sum(result.cpu_s for result in done)
    return Built(tuple(written), tuple(fresh), tuple(failures), len(tasks), cpu, time.perf_counter() - start)
