# Sizing notes: the constants of the OTA and pump sizings and the runs behind them

The figures and histories that the source comments of `dunrake/size/ota.py`, `dunrake/size/pump.py`
and `dunrake/lut/sweep.py` carried until commit cb76084, moved here so that the code keeps bare
labels. Each entry gives the constant's value as the code holds it, what it holds, and the figures
in the words of the old comment, each with the run the comment named; where it named none, the
entry says so. "Came in with" names the commit that first holds the figure (`git log -S`); it is
where the comment was written, not a run. Nothing below was run again for these notes.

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

### SWITCH_N = (4.0, 0.5, 4), SWITCH_P = (8.0, 0.5, 4), BULK_SWITCH = (4.0, 0.5, 2)

What they hold: the stage switches, 16 um NMOS and 32 um PMOS a stage, and the 8 um bulk switches,
all L 0.5 um. The comment: "probes put eq. 8 within 2.2 % at ratio 5 with 16/32 um, +5.4 % at 2/4
um and -3.2 % at 32/64 um (wells on vexe); the bulk switches, 8 um, hold the wells within 0.5 V of
the nodes they cover in steady state." Run not named in the source comment. Came in with commit
3de2bf3. The probes had the wells on vexe; the pump study (doc/studies/pump.md) sweeps the same
widths with the wells switched.

### DRIVER_N = (5.0, 0.15, 2), DRIVER_P = (5.0, 0.15, 4)

What they hold: the clock drivers, one a phase, each into two pumping capacitors. The comment: each
drives "two pumping capacitors of a few pF in tens of ns, a thousandth of the half period". Run not
named in the source comment. Came in with commit 3de2bf3.

### RATIO_MIN = 13.0

What it holds: the least C_CP / C_L at tt; `size_units` passes over any count of units below it.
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
