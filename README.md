# dunrake

dunrake sizes, lays out and signs off the analog front end of a voltage-control ratiometric (VCR)
capacitive accelerometer readout on sky130A: the folded-cascode OTA of the OSA-CLS charge-to-voltage
converter (DCV) and the 5 V excitation charge pump of "Voltage Control Ratiometric Readout Technique
with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer"
(Sections III-A and III-C). A chip is one configuration file (`cfg/wrist.toml`, `cfg/tilt.toml`);
its limits are the locked specification in `signoff/ota.limits.toml` and `signoff/pump.limits.toml`.

What is built so far: gm/ID tables of the kit's four MOS devices at tt, ss and ff (`dunrake lut`).
The OTA of each chip, sized from those tables for the least supply current that meets every AC row
at every corner with a stated margin and holds each of them at every corner with its own predicted
3-sigma spread over mismatch (each device's VT shifted by its kit sigma, one at a time; the UGB,
phase margin and DC gain 3 sigma low, the supply current 3 sigma high; the prediction table prints
the spread and its greatest shares a corner), with the drawn layout's wiring in its estimate (`dunrake
size ota`, which also derives beta and the A0 the DCV needs from the transfer functions of the
paper's Table I; a second run with the same configuration, tables and sources keeps its outputs);
simulated on its schematic or its extracted netlist at the corners and over mismatch samples at the
corners their rows name (tt, and ss_1v62_85 and ff_1v98_m40 for the `*_mismatch_corners` rows),
against the specification's rows and the prediction, the samples' sigma of the UGB and supply
current against the predicted sigma within 30 % (`dunrake bench ota --mc N --netlist
schematic|extracted`), with its OSA-CLS DCV deck run the same way against the dcv rows, the signed
gain error of each output level plotted as the paper's Fig. 9 (`dunrake bench dcv`; neither is a
sign-off), and characterised beyond the specification, noise, slew rate, settling, output range,
CMRR and PSRR (`dunrake bench ota --characterise`, printed in the datasheet); drawn from Magic's device generators through laygo2 (`dunrake layout ota`): its input
pair in common centroid (A B B A between dummies), the folding sources A B B A round their
reference, the tail source round its references (folded into two rows of crossed quarters when its
row would be far the widest), the mirror and both cascode pairs A B B A, every group between dummy
fingers, every row under one shared guard ring, inp and inn on tracks of one length (the offset a
linear threshold gradient gives the pair against the side-by-side pair, and the inputs' routed
lengths, `dunrake study matching`, report in `doc/studies/layout_matching.md`), and judged by
`signoff` (`dunrake signoff ota`). The excitation charge pump of each chip (Section III-A): its
pumping capacitor sized by eq. 8 at each corner's MIM density (`dunrake size pump`), its schematic
and its load bench, run from a supply ramp to steady state with V_EXE plotted by clock period
(`dunrake bench pump`; not a sign-off); drawn with its stage NMOS in two isolated p-wells of a
deep n-well, each with its own closed p+ ring, and its pumping capacitors as MIM unit arrays
(`dunrake layout pump`), checked by the project's own wells check (`dunrake check wells pump`),
its C_CP set again from the extracted netlist (`dunrake size pump --extracted`) and judged by
`signoff` after extraction (`dunrake signoff pump`); the transistor pump against eq. 8 at C_CP = 20 C_L and 5 C_L with its
switch widths swept (`dunrake study pump`, report in `doc/studies/pump.md`). Each block's views
(`dunrake views`: xschem symbol, LEF, a Verilog-A model run against the extracted transistors) and
its datasheet (`designs/NAME/datasheet_BLOCK.md`). Everything not built yet is listed, a row each, in
`signoff/pending`.

## The two commands

    make run     # the main job for one chip (CFG=wrist by default): size, lay out and sign off each block
    make test    # gm/ID tables, unit tests, then for tilt and wrist: the study, and for each block:
                 # size it, simulate its benches, lay it out where it has a layout, sign it off;
                 # prints signoff/pending

Each sets up what it needs first: a virtual environment in `.venv` with the package installed in
editable mode (`pip install -e .`). `.ci/run` is what CI runs: it installs the Debian packages it
calls, builds the virtual environment, puts it first on PATH, sets HOME to an empty folder and runs
`make test`.

Other entry points: `make lut` (the gm/ID tables, `dunrake lut --devices
nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff`; tables whose key is unchanged
are kept), `make size`, `make layout`, `make signoff` (each for `CFG=NAME`, over every block built),
`make designs` (copies the small views of every chip and block from `build/NAME/` to `designs/NAME/`
for committing; run it and commit after a change that moves a netlist or bench, or `signoff run`
fails its rebuilt check), `python3 -m dunrake --help`. The Makefile's `BLOCKS` and `CHIPS` are the
one list of each; a command not built yet answers "not built yet" and the signoff/pending row that
lists it (a block table's step left empty exits 2 naming its row).

Views: `dunrake views ota|pump --cfg cfg/NAME.toml` writes, under `build/NAME/BLOCK/`, the block's
xschem symbol (`BLOCK.sym`, pins in the subcircuit's order), checks its LEF (drawn by `dunrake
layout`) and builds its behavioural model: the extracted netlist's figures at tt, from a fresh
`dunrake bench ... --netlist extracted --corners tt`, filled into a Verilog-A module
(`BLOCK_model.va`), compiled by openvaf and run by ngspice as OSDI in the block's own benches in place
of the transistors (`model_check.md`: the OTA's DC gain within 1 dB, UGB within 10 %, phase margin
within 5 deg and DCV gain error within 0.05 % of the extracted OTA's; the pump's V_EXE within 2 %).
It exits 1 when the model misses. `dunrake signoff` runs it before `signoff run`, whose rebuilt check
compares the symbol, LEF and model with `designs/NAME/views/`. `dunrake views BLOCK --datasheet`, on a
clean tree, runs `dunrake signoff BLOCK` and the block's benches and writes
`designs/NAME/datasheet_BLOCK.md` with its plots in `designs/NAME/datasheet_BLOCK/`: pins, operating
conditions, signoff's specification table, each row at each corner, predicted against schematic
against extracted, the model's check, and the plots, each naming its command and commit. The
datasheet names a run, so it is not a rebuilt view.

Crossing corners: `signoff/crossings.toml` holds corners that cross what the specification's three
hold together (slow and cold; fast and hot at the low supply; the passives against the devices).
`dunrake bench ota|dcv|pump --netlist extracted --corners NAME,...` takes them beside the
specification's corners; they are run once outside
CI before a block's corners count as closed, with the figures in `doc/crossings.md`. signoff never
judges them.

## Tools it needs

Used where they lie on the machine, none copied into the repository:

- Python 3.11 with the packages of `pyproject.toml` (numpy, scipy, Jinja2, sympy, laygo2 with the
  PyYAML and matplotlib it imports, klayout for the wells check, rich, pytest);
- ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and its Python module, xschem 3.4 (the symbols'
  test netlists, with the kit's `xschemrc`) and openvaf (the Verilog-A models, loaded by ngspice as OSDI);
- the sky130A process kit under `$PDK_ROOT` (models from `libs.tech/combined/sky130.lib.spice`);
- `signoff`, the project's sign-off command (`signoff help`). It runs DRC (KLayout and Magic), LVS
  (Magic and netgen), extraction, the specification's benches after extraction at every corner, the
  rebuilt views and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off: `SIGNOFF OPEN` means everything that failed is listed in `signoff/pending` (exit 0),
  `SIGNOFF FAIL` (exit 1) that something failed that is not listed, `SIGNOFF ERROR` (exit 2) a
  configuration it could not read.

## Layout of the repository

    cfg/                  chip configurations (locked copies)
    dunrake/              the package: blocks (the table of blocks every command goes through),
                          config, spec, size/, netlist, templates/, layout/, study/, cli
    designs/NAME/         generated and committed small views of each block: netlist, benches,
                          prediction, LEF, xschem symbol, Verilog-A model; and each block's
                          datasheet (datasheet_BLOCK.md and its plots), which names its run
    signoff/              ota.toml and pump.toml (what signoff judges), *.limits.toml (locked),
                          crossings.toml (the crossing corners), pending (open items)
    tests/                pytest; cases/ (inputs the project writes), fixtures/, faults/ (planted patches)
    doc/design_review.rst the design review's findings: failing case, severity, fix, and what covers each
    doc/studies/          the specification's studies: each report names the command and commit behind it
    doc/crossings.md      the blocks' figures at the crossing corners, with the runs behind them

## Budget

Wall time of `.ci/run` on a clean clone, run as `bash .ci/run` with `CI=true` and
the machine's tool variables (PATH, PDK_ROOT) in a clone with no `../shared` beside it, so signoff's
lock check was N/A there; each line names the commit it was measured on. The two-core line ran
under `taskset -c 0,1` while other jobs of the session ran on the remaining cores.

| run | cores | wall time | CPU (user + sys) | commit |
|---|---|---|---|---|
| `.ci/run` (pytest, size, layout and `signoff run` of the OTA for tilt and wrist) | 8 | 2 min 53 s | 169 s + 44 s | 3b32982 |
| the same | 2 (`taskset -c 0,1`) | 2 min 48 s | 158 s + 28 s | 3b32982 |
| `.ci/run` (tables, pytest, then for tilt and wrist the study, the bench against the prediction, size, layout and `signoff run` with its three planted faults) | 8 | 9 min 6 s | 906 s + 103 s | dd4efc4 |
| the same | 2 (`taskset -c 0,1`) | 10 min 59 s | 822 s + 86 s | c5da19f |
| `.ci/run` (as above, plus the mismatch and offset benches, the DCV bench, the pump's size and bench, the pump study and `signoff run` of the pump) | 2 (`taskset -c 0,1`; ../shared beside the clone, so the lock check ran) | 30 min 22 s | 2470 s + 120 s | 67074e8 |
| the same, with the limits reader's min-above-max check | 8 (../shared beside the clone) | 23 min 27 s | 2606 s + 131 s | d5b65b3 |
| `.ci/run` (as above, plus the pump's layout, its wells check and its two layout faults in `signoff run`; `make test` runs the unit tests and the two chips' steps side by side) | 8 (a 28 s bench of the session ran beside it) | 16 min 28 s | 3767 s + 197 s | 4a32ce0 |
| the same, with the OTA's input pair in common centroid, the klayout.db writer's tests and the matching study's | 8 (about a minute of the session's layout and study runs beside it) | 19 min 7 s | 4070 s + 205 s | e086e0e |
| the same, with every OTA group interdigitated, one ring a row | 8 (two helpers' ngspice and openvaf runs beside it, about 2 cores) | 8 min 53 s | 2001 s + 143 s | d031290 |
| the same, with `dunrake views` (symbol, model and its runs against the extracted transistors) before each `signoff run` | 8 | 10 min 52 s | 2655 s + 173 s | 133d30c |
| the same, with the OTA sized for its spread at every corner (a search of about 30 to 50 s a sizing), the 60 samples of the `*_mismatch_corners` rows in each OTA `signoff run`, the 1.8 V tables at 25 mV of VDS; pytest alone took 17 min 12 s of it | 8 | 18 min 49 s | 4050 s + 204 s | 8dbc0da |

The pump's MIM area is over the architecture's budget (about 11,000 um2, four capacitors of 5.5 pF):
four capacitors of 17 units of 15 um, 15,300 um2 and 7.80 pF each at tt, because C_CP is held at 13
C_L or more so that V_EXE holds slow and cold (design review R23). Its layout is 78.67 x 358.18 um
(`dunrake layout pump --cfg cfg/wrist.toml`, commit 4a32ce0; tilt the same).

`dunrake lut --devices nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff --force`
(36 ngspice jobs: four devices, three corners, three finger widths), measured on commit 2f228cd with
`/usr/bin/time`; the CPU column is the process tree's user + sys time. Budget: 5 min on 8 cores, 2 GB
for build/.

| run | workers | wall time | CPU (user + sys) | tables on disk |
|---|---|---|---|---|
| all cores | 8 | 46 s | 289 s + 23 s | 473 MB (14.3 MB a 1.8 V table, 68.2 MB a 5 V table) |
| `taskset -c 0,1` | 2 | 146 s | 264 s + 21 s | the same |
| `make lut` in `.ci/run`'s clean clone, VDS of the 1.8 V tables in 25 mV steps (commit 8dbc0da) | 8 | 50.1 s | 330.5 s summed over the jobs | 578 MB (28.2 MB a 1.8 V table, 68.2 MB a 5 V table) |
