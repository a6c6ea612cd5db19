"""`dunrake views BLOCK`: what it is asked without a design, which views signoff's rebuilt check
compares, and how a failed transistor run is reported. The whole command (a fresh extraction, the
benches at tt, the model's runs) runs in `make test` through `dunrake signoff`, not here."""
import tomllib
from pathlib import Path

import pytest

from dunrake.blocks import BLOCK_NAMES, block
from dunrake.cli import main
from dunrake.config import load_chip
from dunrake.step import Request
from dunrake.views.runs import transistor_run as _transistor_run
from dunrake.views.osdi import ModelError

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", BLOCK_NAMES)
def test_views_without_a_design_exit_2_naming_it(name, tmp_path, monkeypatch, capsys):
    cfg = (ROOT / "cfg" / "wrist.toml").resolve()
    monkeypatch.chdir(tmp_path)
    assert main(["views", name, "--cfg", str(cfg)]) == 2
    assert f"build/wrist/{name}/design.json" in capsys.readouterr().err


@pytest.mark.parametrize("name", BLOCK_NAMES)
def test_symbol_and_model_are_rebuilt_views_and_the_datasheet_is_not(name):
    blk = block(name)
    rebuilt = {entry["committed"].replace("$cfg", "NAME")
               for entry in tomllib.loads((ROOT / blk.config).read_text())["rebuilt"]}
    committed = {f"designs/NAME/{name}/{c}" for _, c in blk.views}
    for view in (f"views/{name}.sym", f"views/{name}_model.va", f"views/{name}.lef"):
        assert f"designs/NAME/{name}/{view}" in rebuilt and f"designs/NAME/{name}/{view}" in committed
    assert not any("datasheet" in path for path in rebuilt | committed)


def test_a_failed_transistor_run_is_a_model_error_naming_the_command(tmp_path):
    request = Request(cfg=ROOT / "cfg" / "wrist.toml", chip=load_chip(ROOT / "cfg" / "wrist.toml"))
    with pytest.raises(ModelError, match=r"`dunrake bench pump --cfg .*--corners tt --netlist extracted`: exit 1"):
        _transistor_run(lambda blk, req: 1, block("pump"), request, tmp_path, ("bench.csv",))


def test_a_bench_that_wrote_nothing_is_a_model_error(tmp_path):
    request = Request(cfg=ROOT / "cfg" / "wrist.toml", chip=load_chip(ROOT / "cfg" / "wrist.toml"))
    with pytest.raises(ModelError, match=r"bench\.csv: the bench wrote no bench\.csv"):
        _transistor_run(lambda blk, req: 0, block("pump"), request, tmp_path, ("bench.csv",))
