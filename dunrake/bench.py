"""`dunrake bench ota`: the OTA's own decks at the specification corners on the sized schematic,
printed against the sizing's prediction. Not a sign-off: signoff runs the same AC deck after
extraction."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import pool, spice
from .design import write_whole
from .spec import Corner

AC_FIGURES = ("dc_gain_db", "ugb_mhz", "phase_margin_deg", "supply_current_ua")
OP_FIGURES = ("vgs_input_v", "gm_input_us", "id_input_ua")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: Corner
    deck: Path          # bench deck in the signoff form (title line, {vdd}, the cell by name)
    netlist: Path
    folder: Path
    names: tuple[str, ...]


def deck_text(run: Run) -> str:
    """signoff's form made whole: the corner's models, .temp, vdd, the netlist, the bench body."""
    body = run.deck.read_text().splitlines()
    title = body[0].lstrip("* ").strip() or run.deck.name
    head = spice.header(f"* {title} ({run.corner.name})", run.corner, {"vdd": run.corner.vdd})
    return head + f".include {run.netlist.resolve()}\n" + "\n".join(body[1:]) + "\n"


def simulate(run: Run) -> dict[str, float]:
    job = spice.Job(f"{run.deck.stem}_{run.corner.name}", deck_text(run), run.folder, 10.0, run.names)
    return spice.run(job).values


def bench_ota(netlist: Path, ac_deck: Path, op_deck: Path, corners: tuple[Corner, ...], runs: Path,
              workers: int | None = None) -> dict[str, dict[str, float]]:
    """Figures of the AC and the operating-point decks at each corner: {corner: {name: value}}."""
    for path in (netlist, ac_deck, op_deck):
        if not Path(path).is_file():
            raise BenchError(f"{path}: not built yet; run `dunrake size ota` first")
    items = []
    for corner in corners:
        items.append(Run(corner, Path(ac_deck), Path(netlist), runs / f"ac_{corner.name}", AC_FIGURES))
        items.append(Run(corner, Path(op_deck), Path(netlist), runs / f"op_{corner.name}", OP_FIGURES))
    done = pool.run_jobs(simulate, items, workers=workers, label="OTA benches", progress=False)
    failed = [f"{item.deck.name} at {item.corner.name}: {result.error}" for item, result in zip(items, done)
              if result.error]
    if failed:
        raise BenchError("; ".join(failed))
    out: dict[str, dict[str, float]] = {c.name: {} for c in corners}
    for item, result in zip(items, done):
        out[item.corner.name].update(result.value)
    return out


def compare_table(predicted: dict[str, dict[str, float]], simulated: dict[str, dict[str, float]],
                  head: str) -> str:
    """Predicted against simulated for the four AC rows and the input pair, each corner."""
    names = AC_FIGURES + ("vgs_input_v", "gm_input_us")
    lines = [f"<!-- {head} -->", "# OTA: predicted against simulated (schematic, no mismatch)", "",
             "Not a sign-off: the schematic has no wiring or junction geometry; signoff judges the extracted netlist.",
             "", "| corner | figure | predicted | simulated | difference |", "|---|---|---|---|---|"]
    for corner, sim in simulated.items():
        for name in names:
            p, s = predicted[corner][name], sim[name]
            diff = (f"{1e3 * (s - p):+.1f} mV" if name.endswith("_v") else f"{s - p:+.2f}"
                    if name.endswith(("_db", "_deg", "_v")) else f"{100 * (s / p - 1):+.1f} %")
            lines.append(f"| {corner} | {name} | {p:.4g} | {s:.4g} | {diff} |")
    return "\n".join(lines) + "\n"


def read_prediction(path: Path) -> dict[str, dict[str, float]]:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no prediction; run `dunrake size ota` first")
    try:
        data = json.loads(path.read_text())
        return {c: {k: float(v) for k, v in figs.items()} for c, figs in data["corners"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"{path}: prediction not read: {exc}") from None


def bench_command(block, request) -> int:
    """`dunrake bench ota`: the AC and operating-point decks on the sized schematic at the named
    corners, against the prediction; writes build/NAME/ota/compare.md. Mismatch samples and the
    extracted netlist are not built yet."""
    import sys

    from . import netlist
    from .sources import file_sha, sources_sha
    from .spec import load_spec

    if request.mc != 0 or request.netlist != "schematic":
        print(f"dunrake bench ota --mc {request.mc} --netlist {request.netlist}: not built yet (listed in "
              f"signoff/pending as cli:bench); built: bench ota --mc 0 --netlist schematic", file=sys.stderr)
        return 2
    spec = load_spec(block.limits)
    names = [name.strip() for name in request.corners.split(",") if name.strip()]
    unknown = [name for name in names if name not in {c.name for c in spec.corners}]
    if unknown or not names:
        print(f"dunrake bench: --corners {request.corners}: not corners of {block.limits} "
              f"({', '.join(c.name for c in spec.corners)})", file=sys.stderr)
        return 2
    corners = tuple(spec.corner(name) for name in names)
    out = Path("build") / request.chip.name
    try:
        predicted = read_prediction(out / "ota" / "prediction.json")
        simulated = bench_ota(out / "ota" / "ota.spice", out / "benches" / "ota_ac.sp",
                              out / "benches" / "ota_op.sp", corners,
                              Path("build/runs") / request.chip.name / "bench_ota")
    except BenchError as exc:
        print(f"dunrake bench ota: {exc}", file=sys.stderr)
        return 1
    head = netlist.header(f"dunrake bench ota --cfg {request.cfg} --corners {request.corners} --mc 0",
                          {str(out / "ota" / "ota.spice"): file_sha(out / "ota" / "ota.spice")}, sources_sha())
    table = compare_table(predicted, simulated, head)
    write_whole(out / "ota" / "compare.md", table)
    print(table)
    return 0
