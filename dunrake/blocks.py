"""The blocks dunrake builds, one row each: its limits and sign-off configuration, the steps that
size, draw, simulate and document it, and the small views committed under designs/NAME/BLOCK/.

A step left as None is not built yet, and the row names the signoff/pending row that lists it.
Every command reaches a block through this table, so a new block is one more row. Each step loads
its module only when it runs, so reading the table costs nothing.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from .step import Block, Request


# THE OTA'S STEPS

def _ota_size(blk: Block, request: Request) -> int:
    from .size.ota import size_command
    return size_command(blk, request)


def _ota_layout(blk: Block, request: Request) -> int:
    from .layout.ota import layout_command
    return layout_command(blk, request)


def _ota_bench(blk: Block, request: Request) -> int:
    from .bench.ota import bench_command
    return bench_command(blk, request)


def _ota_dcv(blk: Block, request: Request) -> int:
    from .bench.dcv import dcv_command
    return dcv_command(blk, request)


def _ota_characterise(blk: Block, request: Request) -> int:
    from .bench.characterise import CORNERS, characterise_command
    return characterise_command(blk, request if request.corners else replace(request, corners=CORNERS))


def _ota_model(blk: Block, request: Request, out: Path) -> bool:
    from .views.ota_model import ota_model_views
    return ota_model_views(blk, request, out)


def _ota_sheet(blk: Block, request: Request, signed):
    from .views.ota_sheet import ota_sheet
    return ota_sheet(blk, request, signed)


# THE PUMP'S STEPS

def _pump_size(blk: Block, request: Request) -> int:
    from .size.pump import size_command
    return size_command(blk, request)


def _pump_layout(blk: Block, request: Request) -> int:
    from .layout.pump import layout_command
    return layout_command(blk, request)


def _pump_bench(blk: Block, request: Request) -> int:
    from .bench.pump import pump_bench_command
    return pump_bench_command(blk, request)


def _pump_model(blk: Block, request: Request, out: Path) -> bool:
    from .views.pump_model import pump_model_views
    return pump_model_views(blk, request, out)


def _pump_sheet(blk: Block, request: Request, signed):
    from .views.pump_sheet import pump_sheet
    return pump_sheet(blk, request, signed)


# THE ROWS

BLOCKS = (
    Block(name="ota", limits="signoff/ota.limits.toml", config="signoff/ota.toml",
          size=_ota_size, layout=_ota_layout, bench=_ota_bench, model=_ota_model, sheet=_ota_sheet,
          views=(("ota/ota.spice", "ota.spice"), ("ota/prediction.md", "prediction.md"),
                 ("benches/ota_ac.sp", "benches/ota_ac.sp"), ("benches/ota_offset.sp", "benches/ota_offset.sp"),
                 ("benches/ota_startup.sp", "benches/ota_startup.sp"), ("benches/ota_dcv.sp", "benches/ota_dcv.sp"),
                 ("ota/ota.lef", "views/ota.lef"),
                 ("ota/ota.sym", "views/ota.sym"), ("ota/ota_model.va", "views/ota_model.va")),
          pending={}, benches={"dcv": _ota_dcv}, characterise=_ota_characterise),
    Block(name="pump", limits="signoff/pump.limits.toml", config="signoff/pump.toml",
          size=_pump_size, layout=_pump_layout, bench=_pump_bench, model=_pump_model, sheet=_pump_sheet,
          views=(("pump/pump.spice", "pump.spice"), ("pump/prediction.md", "prediction.md"),
                 ("benches/pump_load.sp", "benches/pump_load.sp"), ("pump/pump.lef", "views/pump.lef"),
                 ("pump/pump.sym", "views/pump.sym"), ("pump/pump_model.va", "views/pump_model.va")),
          pending={}),
)

BLOCK_NAMES = tuple(blk.name for blk in BLOCKS)
DRAWN = tuple(blk.name for blk in BLOCKS if blk.layout is not None)


def block(name: str) -> Block:
    """The row of a block."""
    found = [blk for blk in BLOCKS if blk.name == name]
    if not found:
        raise KeyError(f"block {name!r}: one of {', '.join(BLOCK_NAMES)}")
    return found[0]


def other_benches() -> dict[str, Block]:
    """Each row's other benches (`dunrake bench WORD`): word -> the row that carries it."""
    return {word: blk for blk in BLOCKS for word in blk.benches}
