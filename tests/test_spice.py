"""One ngspice run (spice.py) and the job pool (pool.py): values, raw files, and every way a run fails.

ngspice must be on PATH: a missing tool fails these tests, it does not skip them.
"""
import math
import time
from pathlib import Path

import numpy as np
import pytest

from dunrake import pool, spice
from dunrake.spec import load_spec, lut_corner

ROOT = Path(__file__).resolve().parent.parent
TT = lut_corner(load_spec(ROOT / "signoff" / "ota.limits.toml"), "tt")


def divider(extra: list[str] = (), title: str = "resistor divider") -> str:
    """1 V over 1k and 3k: v(mid) = 0.75 V, 0.25 mA."""
    return "\n".join([title, "v1 top 0 1", "r1 top mid 1k", "r2 mid 0 3k",
                      spice.control(["op", "let v_mid = v(mid)", "let i_supply = -i(v1)",
                                     "print v_mid", "print i_supply", *extra]).rstrip("\n"), ".end"]) + "\n"


def job(tmp_path, deck: str, **kw) -> spice.Job:
    return spice.Job("bench", deck, tmp_path / "run", kw.pop("expected_s", 5.0), **kw)


def test_values_from_the_log(tmp_path):
    result = spice.run(job(tmp_path, divider(), values=("v_mid", "i_supply")))
    assert result.values["v_mid"] == pytest.approx(0.75, rel=1e-6)
    assert result.values["i_supply"] == pytest.approx(0.25e-3, rel=1e-6)
    assert result.deck.is_file() and result.log.is_file() and result.deck.parent == tmp_path / "run"
    assert result.cpu_s > 0 and result.wall_s > 0


def test_header_writes_models_temperature_parameters_and_seed():
    text = spice.header("title line", TT, {"vdd": 1.8}, seed=11)
    assert text.splitlines()[0] == "title line"
    assert ".temp 27" in text and ".param vdd = 1.8" in text and ".option seed = 11" in text
    assert "combined/continuous/models_fet.spice" in text and "parameters_fet_tt.spice" in text
    with pytest.raises(ValueError):
        spice.header("two\nlines", TT)


def test_a_deck_without_one_thread_is_refused(tmp_path):
    deck = divider().replace(spice.ONE_THREAD + "\n", "")
    with pytest.raises(ValueError, match="num_threads=1"):
        spice.run(job(tmp_path, deck))


def test_missing_value_names_deck_and_log(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"bench\.sp: no value gain_db in the log; last log line"):
        spice.run(job(tmp_path, divider(), values=("v_mid", "gain_db")))


def test_error_line_fails_with_its_line_number(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"bench\.sp: failed; .*bench\.log:\d+: Error"):
        spice.run(job(tmp_path, divider(["let broken = 1/0", "print broken"]), values=("v_mid",)))


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"bench\.sp: ngspice exit 3"):
        spice.run(job(tmp_path, divider(["quit 3"]), values=("v_mid",)))


def test_timestep_too_small_fails():
    log = "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21\n"
    with pytest.raises(spice.SpiceError, match=r"deck\.sp: failed; run\.log:2: doAnalyses: TRAN:  Timestep too small"):
        spice.check_log(log, "deck.sp", "run.log")
    spice.check_log("Circuit: x\nNo. of Data Rows : 1\n", "deck.sp", "run.log")   # a clean log passes


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(word):
    with pytest.raises(spice.SpiceError, match=rf"gm = .* is not finite; run\.log:2: gm = {word}"):
        spice.parse_values(f"x\ngm = {word}\n", "deck.sp", "run.log", ("gm",))


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(spice.SpiceError, match=r"gm = 'abc' is not a number"):
        spice.parse_values("gm = abc\n", "deck.sp", "run.log", ("gm",))


def test_hung_run_is_killed_and_reported(tmp_path):
    start = time.perf_counter()
    with pytest.raises(spice.SpiceError, match=r"bench\.sp: hung, killed after 2 s \(ten times the expected 0\.2 s\)"):
        spice.run(job(tmp_path, divider(["shell sleep 30"]), expected_s=0.2))
    assert time.perf_counter() - start < 10


def raw_deck(kind: str) -> str:
    return "\n".join(["raw writer", "vin in 0 0", "r1 in 0 2k",
                      spice.control(["dc vin 0 1 0.25", f"set filetype={kind}", "write out.raw"]).rstrip("\n"),
                      ".end"]) + "\n"


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_file_both_kinds(tmp_path, kind):
    result = spice.run(job(tmp_path, raw_deck(kind), raw="out.raw"))
    np.testing.assert_allclose(result.raw["v(in)"], [0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(result.raw["i(vin)"], -np.array([0, 0.25, 0.5, 0.75, 1.0]) / 2e3)
    assert result.raw_header["Command"].startswith("ngspice-")


def test_raw_file_missing_cut_short_or_not_finite(tmp_path):
    result = spice.run(job(tmp_path, raw_deck("binary"), raw="out.raw"))
    raw = tmp_path / "run" / "out.raw"
    data = raw.read_bytes()
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.read_raw(tmp_path / "none.raw", "deck.sp")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match=r"cut\.raw: \d+ bytes of values, \d+ expected"):
        spice.read_raw(cut, "deck.sp")
    cut.write_bytes(data[:40])
    with pytest.raises(spice.SpiceError, match="cut short in its header"):
        spice.read_raw(cut, "deck.sp")
    bad = bytearray(data)
    bad[-8:] = np.array([math.nan]).tobytes()
    cut.write_bytes(bytes(bad))
    with pytest.raises(spice.SpiceError, match=r"i\(vin\) = nan at point 4 is not finite"):
        spice.read_raw(cut, "deck.sp")
    assert result.raw["v(in)"].size == 5


def test_version():
    assert spice.ngspice_version().startswith("ngspice-")


# ---- pool.py

def square(x):
    if x == 3:
        raise spice.SpiceError("deck3.sp: failed; run.log:7: Error: the third job")
    return x * x


def test_pool_keeps_order_and_reports_the_failed_job():
    done = pool.run_jobs(square, [1, 2, 3, 4], workers=2, progress=False)
    assert [d.value for d in done] == [1, 4, None, 16]
    assert [d.error for d in done] == [None, None, "dunrake.spice.SpiceError: deck3.sp: failed; run.log:7: "
                                                   "Error: the third job", None]
    assert all(d.cpu_s >= 0 for d in done)


def test_pool_sums_the_cpu_of_child_processes(tmp_path):
    done = pool.run_jobs(spice.run, [job(tmp_path, divider(), values=("v_mid",))], workers=1, progress=False)
    assert done[0].error is None and done[0].cpu_s >= done[0].value.cpu_s > 0


def test_pool_workers():
    assert pool.cores() >= 1
    with pytest.raises(ValueError, match="workers = 0"):
        pool.run_jobs(square, [1], workers=0, progress=False)
    assert pool.run_jobs(square, [], progress=False) == []


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(job(tmp_path, divider(), values=("v_mid",)))
