# Study: the transistor pump against eq. 8

Reference: "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and
Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (the VCR paper), Section III-A, eq. 8:
V_EXE(FL) = 3 VDD / (1 + 2 C_L / C_CP).

Runs: `dunrake study pump --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml`, ngspice-45, on the sources
of the issue 13 commit (the study, the pump's sizing and its load bench as committed there); every
figure below is from those runs, whose tables are also written to `build/NAME/study_pump.txt`.
Both chips have the same pump configuration (C_L 0.6 pF, VDD 1.8 V, 5 kHz), so their figures are
the same.

## What is compared

The pump that `dunrake size pump` draws: two cross-coupled stages of 5 V devices (NMOS 16 um and
PMOS 32 um a stage, L 0.5 um), each stage's NMOS in a p-well at its input, every PMOS n-well and the
deep n-well on a node held at the higher stage-2 boost node by 8 um bulk switches, no capacitor on
vexe, the 1.8 V clock drivers. For the study each pumping capacitor is one MIM square of
C_CP = 20 C_L (12 pF) and then 5 C_L (3 pF) at the kit's tt density. The load bench is the pump's
own (`benches/pump_load.sp`): a supply ramp, 30 periods of the 0.6 pF load switched in step with the
clock, V_EXE read at the end of the last charging half once a period moves it by under 0.1 %. The
study holds V_EXE within 3 % of eq. 8 at both ratios, as the pump study is specified, and sweeps the
switch widths at ratio 5 (printed, not judged).

## The two points

| C_CP / C_L | eq. 8 V | simulated V | deviation | verdict |
|---|---|---|---|---|
| 20 | 4.9091 | 4.8765 | -0.66 % | agrees |
| 5 | 3.8571 | 3.3409 | -13.38 % | listed miss |

## Switch widths at ratio 5

| NMOS / PMOS um, a stage | simulated V | deviation |
|---|---|---|
| 2 / 4 | 3.1785 | -17.59 % |
| 4 / 8 | 3.1700 | -17.81 % |
| 8 / 16 | 3.2223 | -16.46 % |
| 16 / 32 (the design's) | 3.3409 | -13.38 % |
| 32 / 64 | 3.5440 | -8.12 % |

No swept width holds eq. 8 within 3 % at ratio 5: the window is empty with switched wells.

## Why ratio 5 misses

Eq. 8 assumes switches that conduct without loss and wells that stay out of the way. At ratio 20
the pumping capacitor is large against everything else on the boost nodes and the pump reads
within 0.7 % of eq. 8. At ratio 5 (3 pF) the boost nodes' own capacitance (the switches' gates and
junctions, the bulk switches, the wiring to come) and the bulk switches' lag behind the boost nodes
take a larger share of each clock step, and V_EXE falls 8 to 18 % under eq. 8 across the swept
widths, less the wider the switches. The design review's probes with the wells tied to vexe read
+2.2 % at 16/32 um, but there the discharged load forward-biases the stage-2 PMOS junctions by 0.75
to 1.18 V each period, which the locked row junction_forward (0.5 V) forbids; the switched wells
are what that row asks. So with a design that meets every pump row, the ratio-5 point stays a
listed miss: `misses:study-pump:wrist:5` and `misses:study-pump:tilt:5` in signoff/pending hold its
simulated V_EXE and eq. 8's, and the study fails when either moves by more than 0.5 %. What was not
done: the boost nodes' capacitance was not separated from the bulk switches' lag by a run of its
own, and no wider bulk switch was swept.

The pump as sized (C_CP 6.89 pF, ratio 11.5) meets both V_EXE rows on its schematic
(`dunrake bench pump`: 4.558 V at tt, 4.020 V at ss_1v62_85), because its capacitor was chosen
with 3 % over eq. 8 at each corner and the loss at ratio 11.5 is about 1 %.

## The planted fault

tests/faults/pump_equation_drops_two.patch drops the factor 2 of eq. 8's load term. On a patched
copy the study exits 1 with PUMP PREDICTION OFF: at ratio 20 eq. 8 reads 5.1429 V against the
simulated 4.8765 V (-5.18 %), and at ratio 5 the listed point fails because eq. 8 moved from the
3.8571 V its row holds to 4.5000 V (run while writing this report, wrist). signoff judges the fault
on both chips in each `signoff run signoff/pump.toml`.

Run time: 6 ngspice runs (the design's widths at ratio 5 serve the sweep too), about 29 CPU-s and 6 s on
8 workers, a chip.

## Eq. 8's terms, as dunrake/theory/pump.py computes them

Two stages each add VDD, so the unloaded output is 3 VDD. The load C_L, discharged in one half of the
clock period and connected in the other, takes C_L V_EXE each period through both stages, which is
where the factor 2 of the load term comes from. `c_cp_for` inverts eq. 8 for C_CP and refuses a
level at or above the unloaded 3 VDD. The pump sizing's constants, RATIO_MIN among them, and the
figures behind them are in doc/studies/sizing.md.
