# Sizing notes: the constants of the OTA and pump sizings and the runs behind them

The figures and histories that the source comments of `dunrake/size/ota.py`, `dunrake/size/pump.py`
and `dunrake/lut/sweep.py` carried until commit cb76084, moved here so that the code keeps bare
labels. Each entry gives the constant's value as the code holds it, what it holds, and the figures
in the words of the old comment, each with the run the comment named; where it named none, the
entry says so. "Came in with" names the commit that first holds the figure (`git log -S`); it is
where the comment was written, not a run. Nothing below was run again for these notes; the START_UP
entry, written with the device it holds, names its own runs.

The reference paper is "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range
and Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (the VCR paper); eq. 8 is in its
Section III-A. What eq. 8's terms are, and the pump study against it, are in
doc/studies/pump.md.

## dunrake/size/ota.py

### PM_MARGIN_DEG = 3.0 and GAIN_MARGIN_DB = 3.0

What they hold: the phase margin (deg) and DC gain (dB) each prediction must clear over its row, at
every corner. The comments read "5 % of the 60 deg row" and "5 % of the 60 dB row". Not a run: the
rows of the specification. Came in with commit 6909424.

### UGB_MISMATCH_MARGIN = 0.01

What it holds: the UGB less 3 sigma over mismatch must be at least 1.01 times the row at every
corner. The comment: "the model reads the UGB 1.6 to 2.6 % under a simulation of its schematic with
the drawn junctions and wiring", so the model errs on the side of the row. Run not named in the
source comment. Came in with commit b0fce49.

### WIRE_ESTIMATE = out 14.7 fF, fold 39.7 fF, casc_l 25.6 fF, mir 13.2 fF

What it holds: the wiring capacitance of each signal node that the sizing uses before an extracted
netlist is given (`dunrake size ota` without `--extracted`); fold is the greater of the two folding
nodes. The comment: "the drawn layout's, from `signoff extract` of the interdigitated OTA (wrist,
commit 864132f; the greater folding node): the first layout's 10, 15 and 12 fF read low". Run:
`signoff extract` on wrist at commit 864132f, as the comment names it. Came in with commit b0fce49.

### PM_LAYOUT_DEG = 3.0

What it holds: the phase margin (deg) that the drawn layout takes off beyond the lumped wiring
capacitances (the folding nodes' coupling to each other and to the output, the tail's and the mirror
drains' own poles); `solve` subtracts it from every predicted phase margin. The comment: "the
extracted OTA read 2.85, 3.14 and 2.99 deg under the prediction at tt, ss_1v62_85 and ff_1v98_m40
(wrist, its layout of this sizing, `dunrake bench ota --netlist extracted`)". Run: `dunrake bench
ota --netlist extracted` on wrist, as the comment names it; its commit not named in the source
comment. Came in with commit b0fce49.

### UNIT_N = (2.0, 4.0), UNIT_P = (2.0, 4.0): the long fingers of the mirrors

What they hold: the finger (width um, length um) of every n and p device that copies the reference
current. The comment: "Every mirror copies the reference current through long fingers: long L keeps
both a finger's VT spread and its gm/ID small, and the mirrored currents' spread is what the
*_mismatch rows judge (supply current, a starved cascode branch)." No figure; no run. Came in with
commit cf174e8.

### SINK_P_CASCODE = (5.0, 0.5, 1)

What it holds: MB2C, the cascode that holds MB2's drain where MB1C holds MB1's, so that the folding
sources' reference does not move with vdd. The comment: "without it MB2 sat at 1.2 to 1.4 V of VDS
against MB1's 0.15 V: 4 % more current at ff". Run not named in the source comment. Came in with
commit b0fce49.

### START_UP = (1.0, 4.0, 1) and START_UP_VGS_MAX = 0.0

What they hold: MS1, the start-up path, an nfet of one 1 um by 4 um finger from vdd into vbnc with
its gate on ibias, and the bound the sizing holds its VGS (ibias less vbnc) under at rest, at every
corner. While the bias loop carries no current a reference from vdd holds ibias at vdd and vbnc sits
at 0 V, so MS1 lifts vbnc until MB1C passes the reference; at rest vbnc sits over ibias and MS1 is
off. Predicted VGS at rest -0.160, -0.182 and -0.135 V at tt, ss_1v62_85 and ff_1v98_m40
(`dunrake size ota --cfg cfg/wrist.toml` on commit b479e70, prediction.md);
`tests/test_size_ota.py::test_the_start_up_devices_vgs_at_rest_against_ngspice` holds tt within
15 mV of ngspice's operating point of the sized schematic. The start times are the start-up rows'
(signoff/ota.toml); the runs behind them are named in commit b479e70's message. Came in with commit
b479e70.

### JUNCTION: nfet (0.442 fF, 0.7 V, 0.545), pfet (0.368 fF, 0.7 V, 0.509)

What it holds: the drain and source junction capacitance a um of width at 0 V, the built-in voltage
and the grading coefficient, for the diffusions that the gm/ID tables do not draw; `junction()`
applies them to a total width at a reverse bias. The comment: "capbd of one 2 um finger with the
layout's AD 0.29 um2 and PD 2.29 um, fitted at 0.2, 0.6, 1.0 and 1.4 V of reverse bias (ngspice op,
tt, 27 C; nfet 0.77 to 0.49 fF, pfet 0.65 to 0.42 fF)". The docstring of `junction()` gave the same
drawing a um of width: "AD 0.145 um2 and PD 1.145 um a um of width". Run: ngspice operating points
at tt, 27 C, as the comment states; the command and commit not named in the source comment. Came in
with commit b0fce49.

### A_VT = nfet 3.356e-3, pfet 5.856e-3 (V um)

What it holds: the kit's mismatch coefficient, sigma(VT) = A / sqrt(W L mult) with W and L in um,
times the nfet's geometry factor in `vt_sigma()`. The comment named its source: "combined library,
models_global.spice and models_fet.spice", and that VT is the only parameter that varies. Read from
the kit, not a run. Came in with commit cf174e8.

### SIGMAS = 3.0

What it holds: how many sigma each AC figure is held on its losing side over mismatch. The comment:
"the *_mismatch rows hold every one of 30 samples, at tt and at the two extreme corners". Not a run:
the specification's rows. Came in with commits cf174e8 (the 30 samples) and b0fce49 (the two
extreme corners).

### BODY_SLOPE = 0.27

What it holds: a cascode's dVGS/dVSB (gmb/gm) as the tables give it, by which each fixed-point step
of the operating point is shrunk. The comment: "0.2 to 0.35" in the tables. Run not named in the
source comment (read from the gm/ID tables). Came in with commit b0fce49.

### The folding node's share of the signal current (`solve`)

Not a constant: the DC gain shares the input pair's signal current at the folding node between the
cascode and the node's own conductance. The comment gave that conductance (the pair's and the
folding source's gds) as "5.6 % of gm at ss in a simulation with the output held". Run not named in
the source comment. Came in with commit b0fce49.

### The tables' cdb left out of the node capacitances (`solve`)

Not a constant: a node's capacitance in `solve` takes the tables' cgd, cgs and cgg and the junctions
as drawn, not the tables' cdb, which is the drain charge's pull from the body (a transcapacitance).
The comment: cdb "read 54 fF on the folding sources where a simulation of the folding node's
impedance found 25 fF in all". Run not named in the source comment. Came in with commit b0fce49.

## dunrake/size/pump.py

### SWITCH_N = (2.0, 0.5, 4), SWITCH_P = (4.0, 0.5, 4)

What they hold: the stage switches, 8 um NMOS a stage, 16 um for stage 1's PMOS and for the one
output switch MP2A, all L 0.5 um (issue 24; 16 um and 32 um before). With the output switch gated
by b1, which sits at vdd while the load charges, the switches no longer run out of gate drive, and
what is left of the loss at ratio 5 is the boost nodes' own capacitance, which narrower switches
lower: `dunrake study pump --cfg cfg/wrist.toml` on the sources of commit 5404c3a (the switches
still 16/32 um) read at C_CP = 5 C_L -0.78 % at 2/4 um, -1.03 % at 4/8, -1.58 % at 8/16, -2.59 % at
16/32 and -4.39 % at 32/64 um (NMOS/PMOS a stage). 8/16 um sits inside that window with room on
both sides; at the design's 17 units a probe deck on the schematic (outside the project: the pump's
load deck as the sources of commit 4bc87e2 render it, on a netlist varied by hand) read V_EXE 4.636 V at tt, 4.097 V at ss_1v62_85 and 4.104 V at the
cold crossing corner ss_1v62_m40 against 4.600, 4.068 and 4.082 V at 16/32 um, and the steady
forward bias under 0.32 V at the three corners. The sweep of the study is printed on every run
(doc/studies/pump.md).

### BULK_SWITCH = (16.0, 0.5, 2), WELL1_SWITCH = (6.0, 0.5, 2), WELL1_TIE = (2.0, 0.5, 1), PWELL2_SWITCH = (2.0, 0.5, 2)

What they hold (issue 24): stage 2's n-well and the deep n-well, on well, held at the higher of a2
and b2 by two 32 um bulk switches; stage 1's own n-well, well1, held at the higher of a1 and b1 by
two 12 um switches and tied to mid by a 2 um PMOS with its gate on vdd; stage 2's p-well, pwell2,
held at the lower of a2 and b2 by two 4 um NMOS; all L 0.5 um. The runs, probe decks on the
schematic outside the project (the pump's load deck as the sources of commit 4bc87e2 render it, on
netlists varied by hand, the switches then 16/32 um) at ff_1v98_m40 with 15 units: with well1 held by the two switches
alone, mid rose over well1 by 0.507 V at the clock's rising edge (the stage-2 NMOS pass charge from
both boost nodes into mid while both phases are high), and b2 over well by 0.500 V with 8 um bulk
switches; a 10 x 10 um PMOS capacitor holding well1 made it 0.592 V (well1 must follow mid up, not
hold), a capacitor on mid 0.517 to 0.530 V, 24 um well1 switches 0.516 V; the 2 um tie to mid
brought mid - well1 to 0.332 V, and 16 um, then 32 um, bulk switches b2 - well to 0.372 and 0.266 V.
After extraction the bulk switches went from 16 to 32 um with the switched p-wells: the start-up
forward bias at ff_1v98_m40 read 0.496 V at 16 um, 0.486 V at 24 um and 0.479 V at 32 um (probe runs
of the load deck on `signoff extract` netlists of the drawn attempts), and the study at ratio 5 moved
from -1.87 % to -2.00 % (24 and 32 um). The p-well switches and stage 1's p-well on vss are the
start-up row's, recorded with their attempts in doc/studies/pump.md. `signoff run signoff/pump.toml
-D cfg=wrist` on commit 80c7a8e: junction_forward 0.351, 0.327 and 0.367 V at tt, ss_1v62_85 and
ff_1v98_m40 after extraction.

### DRIVER_N = (5.0, 0.15, 2), DRIVER_P = (5.0, 0.15, 4)

What they hold: the clock drivers, one a phase, each into two pumping capacitors. The comment: each
drives "two pumping capacitors of a few pF in tens of ns, a thousandth of the half period". Run not
named in the source comment. Came in with commit 3de2bf3.

### RATIO_MIN = 13.0

What it holds: the least C_CP / C_L at tt; `size_units` passes over any count of units below it.
Its runs below were made on the pump before issue 24, whose output switch lost its gate drive as
C_CP fell. With the output switch gated by b1 the loss it guards against is gone: a probe deck on
the schematic (outside the project, as above: 15 units, 11.5 C_L, the switches then 16/32 um) read
3.999 V at ss_1v62_m40, against 3.669 V before. RATIO_MIN is kept, and with it the 17 units drawn; 15 or
16 units would save 900 to 1800 um2 of MIM, after the crossing corners are run again on their
extraction.
The comment: "Each transfer droops a boost node by about C_L V_EXE / C_CP, which the cross-coupled
5 V switches lose from their gate drive (about vdd). Slow and cold (ss, 1.62 V, -40 C, a crossing
corner) the schematic reads 3.669 V at 11.5 C_L (15 units), 3.883 V at 12.2 and 4.059 V at 13.0 (17
units), within 2 % of eq. 8 from there on (4.136 V at 13.8); at 20 C_L the pump holds eq. 8 within
1 % at tt (`dunrake study pump`), so the margin holds only at large ratios."

| C_CP / C_L | units | V_EXE at ss, 1.62 V, -40 C | run |
|---|---|---|---|
| 11.5 | 15 | 3.669 V | not named in the source comment |
| 12.2 | - | 3.883 V | not named in the source comment |
| 13.0 | 17 | 4.059 V | not named in the source comment |
| 13.8 | - | 4.136 V | not named in the source comment |

The 20 C_L figure (within 1 % of eq. 8 at tt) is from `dunrake study pump`, as the comment names it;
the study's runs and its -0.66 % at ratio 20 are in doc/studies/pump.md. Came in with commit
4a32ce0.

### EXTRACTED_MARGIN = 0.02

What it holds: the margin over each V_EXE row once eq. 8 is multiplied by the ratio recorded after
extraction. The comment (design review R19): "The slow corner's 3 % over eq. 8 is spent partly by
the switches' loss: wrist's schematic reads 4.020 V at ss_1v62_85 where eq. 8 gives 4.056 V with
its 15 units, 0.9 % lost. The extracted V_EXE carries that loss and the layout's (MIM bottom plate,
wells, routing) itself, so what is left over each row is held at 2 %: room for what the deck does
not see (mismatch, the MIM's spread past its corner files)." Run not named in the source comment;
doc/studies/pump.md gives 4.020 V at ss_1v62_85 from `dunrake bench pump`. Came in with commit
4a32ce0.

### RATIO_CEILING = 1.1

What it holds: the greatest extracted V_EXE / eq. 8 that a record may hold; past it, a wrong run or
a wrong record. The comment: "eq. 8 takes ideal switches and no parasitics, and only wiring across a
pumping capacitor lifts a real pump over it, by a few %". No run. Came in with commit 4a32ce0.

### The plate overlap dropped from the extracted netlist (`without_plate_overlap`)

Not a constant: the wiring capacitors between a pumping capacitor's top and bottom plate nets are
dropped before the load deck runs on the extracted netlist. The docstring: "Magic's sky130A rules
count the met4 top-plate strips over the met3 bottom plate as met4-to-met3 overlap (about 0.31 pF a
capacitor of 15 units) besides the MIM device, which already holds that area: kept, C_CP would read
about 4 % high." Run not named in the source comment. Came in with commit 4a32ce0.

## dunrake/lut/sweep.py

### US_PER_POINT = 25e-6

What it holds: the ngspice time (s) a device and sweep point, from which `expected_seconds` orders
the jobs and sets the hang guard. The comment: "measured on nfet_01v8 (24 us)". Run not named in the
source comment. Came in with commit 2f228cd.

### GRID_1V8 and GRID_5V

What they hold: the tables' grids. L 0.15 um (1.8 V) or 0.5 um (5 V) to 4 um; VGS and VDS from 0 to
the rating in 25 mV steps, but VDS of the 5 V devices in 50 mV steps; VSB 0, 0.2, 0.4 and 0.6 V
(1.8 V) or 0, 0.5, 1 and 2 V (5 V); finger widths 1, 2 and 5 um. The comment: L "in steps of about
sqrt(2), on the kit's bin edges (0.15, 0.18, 0.25, 0.5, 1, 2, 4)" (came in with commits 2f228cd and
178be15), and the 25 mV step because "a stacked current source's device at the rail works at 20 to
90 mV of VDS, where a 50 mV step read its current up to 29 % low between the grid points". Run not
named in the source comment. That reason came in with commit b0fce49.
