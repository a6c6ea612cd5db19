# dunrake

dunrake sizes, lays out and signs off, on sky130A, the analog front end of a voltage-control
ratiometric (VCR) readout for an open-loop MEMS capacitive accelerometer: the blocks of "Voltage
Control Ratiometric Readout Technique with Improved Dynamic Range and Power-efficiency for Open-loop
MEMS Capacitive Accelerometer" (the VCR paper), Sections III-A and III-C for the blocks built so far.
A chip is one configuration file (`cfg/wrist.toml`, `cfg/tilt.toml`); each block's limits are the
locked specification in `signoff/BLOCK.limits.toml`.

| block | chip | what it is | signoff verdict | datasheet |
|---|---|---|---|---|
| `ota` | wrist | folded-cascode OTA of the OSA-CLS charge-to-voltage converter (DCV), VCR paper Section III-C | SIGNOFF PASS | designs/wrist/ota/datasheet.md |
| `pump` | wrist | 5 V excitation charge pump, VCR paper Section III-A | SIGNOFF PASS | designs/wrist/pump/datasheet.md |
| `ota` | tilt | the same OTA, sized for tilt | SIGNOFF PASS | designs/tilt/ota/datasheet.md |
| `pump` | tilt | the same pump, sized for tilt | SIGNOFF PASS | designs/tilt/pump/datasheet.md |
| `cmcv` (next release) | wrist, tilt | common-mode converter with its feedthrough-cancelling C_FTC bank, VCR paper Sections II and III-B | not built yet | none yet |
| SAR loop (next release) | — | 10-bit SAR ADC referenced to the CMCV output, VCR paper Section IV | planned, not locked | none yet |

Verdicts: `.ci/run` on a clean clone of 2acc3a6 (8 cores, empty HOME), exit 0 in 5 min 16 s, 717
tests passed, SIGNOFF PASS for ota-wrist, pump-wrist, ota-tilt and pump-tilt (the OTA with its
start-up path and the project's two start-up rows). signoff's lock check was N/A in that run: no
`../shared` beside the clone. Everything not built yet is a row of `signoff/pending`.

## The two commands

    make run     # the main job, for one chip (CFG=wrist by default)
    make test    # the test command CI runs

- `make run` builds the gm/ID tables, then sizes, lays out and signs off every block built
  (`dunrake signoff BLOCK --cfg cfg/$(CFG).toml` for `ota` and `pump`), and stops at the first block
  whose command fails. `dunrake run`, its single command, is not built yet.
- `make test` builds the gm/ID tables, then runs side by side the unit tests and, for each chip, the
  DCV and pump studies and, for every block, its sizing, its benches and its sign-off; it ends by
  printing `signoff/pending`, the open items.
- `.ci/run` is what CI runs: it installs make and patch from Debian when missing, fails when a tool
  below is not on PATH or sky130A is not under PDK_ROOT, builds `.venv`, puts it first on PATH, sets
  HOME to an empty folder and runs `make test`.

Both commands set up `.venv` first, with the package installed in editable mode (`pip install -e .`).

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` (exit 0) means
everything that failed is listed in `signoff/pending`; `SIGNOFF FAIL` (exit 1) that something failed
that is not listed; `SIGNOFF ERROR` (exit 2) a configuration it could not read. `signoff` is a tool
the project needs, on PATH (`signoff help`): it builds nothing, and runs DRC (KLayout and Magic), LVS
(Magic and netgen), extraction, the specification's benches after extraction at every corner, the
rebuilt views and the planted faults.

## Tools it needs

Used where they lie on the machine, none copied into the repository:

- Python 3.11, and the virtual environment `.venv` with the packages of `pyproject.toml` (numpy,
  scipy, Jinja2, sympy, laygo2 with the PyYAML and matplotlib it imports, klayout for the wells
  check, rich, pytest, pytest-xdist), made by `make run`, `make test` and `.ci/run`;
- ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and its Python module, xschem 3.4 (the symbols'
  test netlists, with the kit's `xschemrc`), openvaf (the Verilog-A models, loaded by ngspice as OSDI);
- the sky130A process kit under `$PDK_ROOT` (models from `libs.tech/combined/sky130.lib.spice`);
- `signoff`, on PATH (`signoff help`).

`make help` lists every entry point.

## Budget

The newest measured line of each kind of run. The budgets, the figures over them and every earlier
line are in doc/budget.md.

| run | commit | cores | wall time | CPU (user + sys) | budget |
|---|---|---|---|---|---|
| `bash .ci/run`, `CI=true`, clean clone with no `../shared` beside it, the machine otherwise idle: all of `make test`, each block of each chip a job of its own, pytest on four xdist workers | 2acc3a6 | 8 (AMD EPYC) | 5 min 16 s (`make test` 4 min 44 s: `make test: cpu = 32.8 CPU-minutes summed over 8 jobs`) | 1858 s + 144 s | 30 min on 8 cores (the architecture), 10 min (issue 23's target); 200 CPU-minutes for `make test` |
| `make lut` in `.ci/run`'s clean clone, VDS of the 1.8 V tables in 25 mV steps | 8dbc0da | 8 workers | 50.1 s | 330.5 s, summed over the jobs | 5 min on 8 cores |

The `make lut` run above left 578 MB of tables in build/lut/ (28.2 MB a 1.8 V table, 68.2 MB a 5 V
table) against build/'s 2 GB.

## Commands

Each `dunrake` command takes `--cfg cfg/NAME.toml` (default `cfg/wrist.toml`). `make run`, `make
study`, `make size`, `make layout` and `make signoff` take `CFG=NAME` (default wrist); size and
signoff go over every block built, layout over every block drawn. The blocks come from their rows
in `dunrake/blocks.py` (the Makefile asks `python3 -m dunrake blocks`), the chips from the
Makefile's `CHIPS`. A command not built yet answers "not built yet" and the
`signoff/pending` row that lists it; a block table's step left empty exits 2 naming its row.

| command | what it does | what it writes |
|---|---|---|
| `make lut`: `dunrake lut --devices nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff` | gm/ID tables of the kit's four MOS devices at tt, ss and ff; a table whose key is unchanged is kept (`--force` rebuilds it) | build/lut/, a run folder a job under build/runs/lut/ |
| `make study`: `dunrake study dcv`, `dunrake study pump` | the behavioural DCVs in ngspice against the sympy forms of Table I (VCR paper, Section III-C and Appendix); the transistor pump at C_CP = 20 C_L and 5 C_L against eq. 8 (Section III-A), its switch widths swept, the two points printed at ss and ff; `dunrake study pump --budget`: the charge a clock period through each switch and the output switch's gate drive | build/NAME/study_dcv.txt, build/NAME/study_pump.txt, build/NAME/study_pump_budget.txt; reports in doc/studies/dcv.md and doc/studies/pump.md |
| `dunrake study matching` | the OTA input pair's offset under a linear threshold gradient, common centroid against side by side, and the inputs' routed lengths; needs `dunrake layout ota` first | build/NAME/study_matching.txt; report in doc/studies/layout_matching.md |
| `make size`: `dunrake size ota` | sizes the OTA from the tables for the least supply current that meets every AC row at every corner with a stated margin, and holds each row under its predicted 3-sigma mismatch spread, the drawn layout's wiring in its estimate; derives beta and the A0 the DCV needs from the VCR paper's Table I; a second run on the same configuration, tables and sources keeps its outputs | build/NAME/ota/ (ota.spice, design.json, prediction.md: the spread and its greatest shares a corner), build/NAME/benches/ |
| `make size`: `dunrake size pump` | C_CP by eq. 8 at each corner's MIM density; `--extracted` runs the load deck on a fresh extraction of the drawn pump and records C_CP's loss, which the plain sizing then reads | build/NAME/pump/ (pump.spice, design.json, plan.json, prediction.md), build/NAME/benches/pump_load.sp; with `--extracted` a committed record, designs/NAME/pump/pump_extracted.toml |
| `dunrake bench ota --mc N --netlist schematic\|extracted [--corners A,B]` | the OTA's decks at the corners, and over N mismatch samples at the corners their rows name (tt; ss_1v62_85 and ff_1v98_m40 for the `*_mismatch_corners` rows), against the specification's rows and the prediction; the samples' sigma of UGB and supply current against the predicted sigma within 30 %; not a sign-off | build/NAME/ota/bench.md, bench.csv, bode.png; offset_hist.png with `--mc`; compare.md on the schematic |
| `dunrake bench dcv` (same options) | the OTA's OSA-CLS DCV deck against the dcv rows; the signed gain error of each output level plotted as the VCR paper's Fig. 9; not a sign-off | build/NAME/ota/bench_dcv.md, bench_dcv.csv, dcv_gain_error.png |
| `dunrake bench ota --characterise` | noise, slew rate, settling, output range, CMRR and PSRR at its corners, beyond the specification; gates nothing; printed in the datasheet | build/NAME/ota/characterise.md, characterise.csv |
| `dunrake bench pump` | the load deck from a supply ramp to steady state, V_EXE plotted by clock period; not a sign-off | build/NAME/pump/bench.md, bench.csv, vexe_cycles.png |
| `make layout`: `dunrake layout ota\|pump [--writer magic\|klayout]` | draws from Magic's device generators through laygo2: the OTA's input pair and every other matched group in common centroid between dummy fingers, each row under one shared guard ring, inp and inn on tracks of one length; the pump's stage NMOS in two isolated p-wells of a deep n-well, each with its own closed p+ ring, stage 1's PMOS in an n-well of their own with its closed n+ ring, C_CP as MIM unit arrays | build/NAME/BLOCK/BLOCK.gds, BLOCK.mag, BLOCK.lef |
| `dunrake check wells pump` | the project's wells check: each 5 V NMOS in an isolated p-well of its stage inside deep n-well, with closed rings; prints `unisolated_nmos = N`, which signoff judges | nothing |
| `dunrake views ota\|pump` | the xschem symbol (pins in the subcircuit's order); checks the LEF; fills the extracted netlist's figures at tt (a fresh `dunrake bench ... --netlist extracted --corners tt`) into a Verilog-A model, compiled by openvaf and run by ngspice as OSDI in the block's own benches in place of the transistors; exits 1 when the model misses (OTA: DC gain within 1 dB, UGB within 10 %, phase margin within 5 deg, DCV gain error within 0.05 %; pump: V_EXE within 2 %) | build/NAME/BLOCK/BLOCK.sym, BLOCK_model.va, model_check.md |
| `make signoff`: `dunrake signoff ota\|pump` | sizes, draws, runs `dunrake views`, then `signoff run signoff/BLOCK.toml -D cfg=NAME`; the rebuilt check compares the netlist, benches, prediction, symbol, LEF and model with the committed copies under designs/NAME/BLOCK/ | build/signoff/BLOCK-NAME/: report.json (verdict, figures, checks) and each tool's script, command line and log |
| `dunrake views ota\|pump --datasheet` | on a clean tree: `dunrake signoff BLOCK` and the block's benches, then the datasheet: pins, operating conditions, signoff's specification table, each row at each corner predicted against schematic against extracted, the model's check, the plots, each naming its command and commit (so it is not a rebuilt view) | designs/NAME/BLOCK/datasheet.md and its plots |
| `make designs` | copies the small views of every chip and block from build/NAME/ to designs/ for committing; run it and commit after a change that moves a netlist or bench, or when `signoff run` fails its rebuilt check | designs/NAME/BLOCK/ |
| `make pytest` | the tables (as `make lut`), then the unit tests alone | build/lut/ |
| `make pending` | prints the open items | nothing |
| `make clean` | removes build/ | nothing |

Crossing corners: `signoff/crossings.toml` holds corners that cross what the specification's three
hold together (slow and cold; fast and hot at the low supply; the passives against the devices).
`dunrake bench ota|dcv|pump --netlist extracted --corners NAME,...` takes them beside the
specification's corners. They are run once outside CI before a block's corners count as closed, with
the figures in doc/crossings.md; signoff never judges them.

## Where things are

| path | what it holds |
|---|---|
| cfg/ | chip configurations (locked copies) |
| signoff/ | BLOCK.toml (what signoff judges), BLOCK.limits.toml (the locked specification), crossings.toml, pending (open items, a row each) |
| build/ | everything a run writes; build/signoff/BLOCK-NAME/ for signoff's reports |
| designs/NAME/BLOCK/ | the committed small views of each block: netlist, benches, prediction, LEF, xschem symbol, Verilog-A model, and its datasheet, which names its run |
| tests/ | pytest; cases/ (inputs the project writes), fixtures/, faults/ (planted patches) |
| doc/design_review.rst | the design review: each finding's failing case, severity, fix and what covers it |
| doc/studies/ | the specification's studies, each report naming the command and commit behind it |
| doc/crossings.md | the blocks' figures at the crossing corners, with the runs behind them |
| doc/budget.md | the budgets and every measured run time |

## Adding a block

A block is one module a step, its templates and one row of `dunrake/blocks.py`:

| what | where |
|---|---|
| its sizing: Design, netlist, prediction and the benches' decks it writes | `dunrake/size/BLOCK.py` (`size_command`) |
| its layout, on the shared row placer and router | `dunrake/layout/BLOCK.py` (`layout_command`), `dunrake/layout/rows.py` shared |
| its benches, on the shared runs and row judging | `dunrake/bench/BLOCK.py`, `dunrake/bench/judge.py` shared; its figures as rows of `dunrake/bench/figures.toml` (name, bench, unit, digits, what) |
| its behavioural model and datasheet section | `dunrake/views/BLOCK_model.py`, `dunrake/views/BLOCK_sheet.py` |
| its netlist and deck templates | `dunrake/templates/BLOCK.spice.j2`, `dunrake/templates/benches/` |
| its row: limits, signoff configuration, steps, committed views | `dunrake/blocks.py`, one `Block(...)` |
| what signoff judges | `signoff/BLOCK.toml` beside the locked `signoff/BLOCK.limits.toml` |
| its committed views | `designs/NAME/BLOCK/`, written by `make designs` |

No command, Makefile target or view names a block: each reads the rows (`dunrake bench`,
`dunrake signoff`, `dunrake views`, `make size`, `make layout`, `make signoff`, `make test`). A step
a row leaves as None answers "not built yet" with the `signoff/pending` row that lists it.
