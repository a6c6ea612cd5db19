# The package reorganised by block and step, and its outputs before and after

The reorganisation of issue 23 moved code between modules and committed views between folders; it
meant to change no output. This page says what moved where and which outputs were compared.

## What moved where

| before | after |
|---|---|
| `dunrake/layout/ota.py`: the row placer and channel router (rows, matched groups as parts, channels, tracks, stubs, rings, the laygo2 drawing, port boxes) | `dunrake/layout/rows.py`, shared by the OTA's and the pump's layouts; a block's matched and separated net pairs are fields of its `RowSpacing` |
| `dunrake/layout/klayout_writer.py`: the OTA's Magic build drawn again (`library_of_magic_build`, `klayout_from_magic_build`) | `dunrake/layout/ota.py`; the writer no longer imports the OTA's layout |
| `dunrake/bench.py` | `dunrake/bench/judge.py` (runs, corners, samples, row judging, tables, extraction) and `dunrake/bench/ota.py` (bench ota, its decks, its prediction) |
| `dunrake/bench_dcv.py`, `bench_pump.py`, `bench_characterise.py` | `dunrake/bench/dcv.py`, `bench/pump.py` with `bench/pump_deck.py` (the load deck and its runs, which the pump's sizing after extraction runs too), `bench/characterise.py` |
| bench figures' names in `bench.py` FIGURES, `views/sheets.py` OTA_FIGURES and SIGNOFF_OF_FIGURE, `views/datasheet.py` SPREAD_FIGURES | one table, `dunrake/bench/figures.toml` (name, bench, unit, digits, what, row), read by `dunrake/bench/figures.py` |
| `dunrake/netlist.py`: render_ota, render_ota_ac/op/offset, render_ota_dcv, render_pump, render_pump_load and their constants | `size/ota.py` (the OTA netlist), `bench/ota.py` (its ac, op and offset decks), `bench/dcv.py` (the DCV deck), `size/pump.py` (the pump netlist), `bench/pump_deck.py` (the load deck); `netlist.py` keeps the template environment, the header and the writer |
| `dunrake/size/report.py` (the OTA's prediction table and JSON) | `dunrake/size/ota.py` (the two imported each other) |
| `dunrake/blocks.py`: Request, Block, not_built, run_step, signoff_command, designs_command; `cli._request` | `dunrake/step.py` (Request, Block, request_of, not_built, run_step), `dunrake/flow.py` (views_command, signoff_command, designs_command); `blocks.py` holds the rows alone |
| `views/models.py`: ota_model_views, pump_model_views | `views/ota_model.py`, `views/pump_model.py` |
| `views/sheets.py`: _ota_sheet, _pump_sheet | `views/ota_sheet.py`, `views/pump_sheet.py`; `views/sheets.py` keeps the shared datasheet command |
| `views/cli.py`: head_for, git_commit, bench_line, run_bench | `views/runs.py` |
| `designs/NAME/` flat: ota.spice, prediction.md, prediction_pump.md, benches/, views/, datasheet_BLOCK.md, datasheet_BLOCK/, pump_extracted.toml | `designs/NAME/BLOCK/`: BLOCK.spice, prediction.md, benches/, views/, datasheet.md, datasheet/, and the pump's pump_extracted.toml |

Commands, `make size`, `make layout`, `make signoff`, `make designs` and `make test` read the rows:
`dunrake bench dcv` and `dunrake bench ota --characterise` are the OTA row's own benches, and a step
a row lacks answers "not built yet". `tests/test_packaging.py::test_no_module_imports_itself_round_a_cycle`
walks the package's imports, function-level ones included, and fails on a cycle.

## The outputs before and after

Compared file by file with the generated header line (which holds the dunrake sources' hash) left
out, and the GDS by `dunrake.layout.compare.compare_gds` (XOR of the conductor and well layers, count,
area and XOR of the cut and implant layers, the met2 labels):

- wrist, OTA: `make test-chip-wrist` on a clean clone of 4bc87e2 (the reorganisation, before the
  pump's redraw of issue 24) against `.ci/run` on a clean clone of 7af0ea3: ota.spice, the ac, op,
  offset and dcv decks, prediction.md, prediction.json, design.json, ota.lef, ota.sym and
  ota_model.va equal; ota.gds passed (zero XOR on every layer).
- wrist, pump: `dunrake size pump` and `dunrake layout pump --cfg cfg/wrist.toml` in the working tree
  of 4bc87e2 against the same 7af0ea3 run: pump.spice, pump_load.sp, pump.lef and design.json equal,
  pump.gds passed; prediction.md differs in one path only (designs/wrist/pump_extracted.toml is now
  designs/wrist/pump/pump_extracted.toml).
- tilt, both blocks: `dunrake size`, `dunrake layout` and `dunrake views` of each block with
  `--cfg cfg/tilt.toml` in a clean clone of 4bc87e2 against the same 7af0ea3 run: ota.spice, the
  four OTA decks, prediction.md, prediction.json, design.json, ota.lef, ota.sym, ota_model.va,
  pump.spice, pump_load.sp, pump.lef, pump.sym, pump_model.va and the pump's design.json equal; both
  GDS passed; the pump's prediction.md differs in the same path alone.
- Not compared: the pump's symbol and model on wrist (the pump's chain of that run stopped at the
  OTA's rebuilt check, which failed on the committed views' old headers before `make designs`); the
  pump of issue 24, merged after, changes the pump's outputs on purpose.

The planted faults: the patches of `tests/faults/` were moved to the lines they now hit
(cascode_gate_short now patches `dunrake/layout/rows.py`), each applies with no offset
(`patch --dry-run -p1`), and `tests/test_faults.py` and signoff's faults check run them.
