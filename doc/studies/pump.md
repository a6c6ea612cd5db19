# Study: the transistor pump against eq. 8

Reference: "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and
Power-efficiency for Open-loop MEMS Capacitive Accelerometer" (the VCR paper), Section III-A, eq. 8:
V_EXE(FL) = 3 VDD / (1 + 2 C_L / C_CP).

Runs: `dunrake study pump --cfg cfg/wrist.toml` and `--cfg cfg/tilt.toml`, and the same with
`--budget`, ngspice-45, on the sources of commit 39248ee (the pump's netlist as commit 6f2222b
draws it); their tables are written to `build/NAME/study_pump.txt` and
`build/NAME/study_pump_budget.txt`. Both chips have the same pump configuration (C_L 0.6 pF, VDD
1.8 V, 5 kHz), and their figures are the same to the last digit printed. Sign-off figures are from
`signoff run signoff/pump.toml -D cfg=wrist` and `-D cfg=tilt` on commit 80c7a8e, and again on
a6a54f1 (the final sources, the views rebuilt), which read every figure the same. Issue 24 redrew
the pump; the figures of the pump before it (commit 4bc87e2) are quoted where they are compared.

## What is compared

The pump that `dunrake size pump` draws since issue 24: two cross-coupled stages of 5 V devices,
NMOS 8 um a stage, stage 1's PMOS 16 um, L 0.5 um. Stage 2 has one output switch, MP2A, 16 um from
a2 to vexe with its gate on b1: the load is charged while pha is high, and b1 then sits at vdd, so
the switch ends the transfer a volt over threshold. The second output switch of the pump before
issue 24 (MP2B, from b2, in the unloaded half) only charged vexe's own capacitance and is gone.
Stage 2's PMOS n-well and the deep n-well sit on well, held at the higher of a2 and b2 by 32 um bulk
switches; stage 1's PMOS sit in an n-well of their own, well1, outside the deep n-well, held at the
higher of a1 and b1 by two 12 um switches and tied to mid by a 2 um PMOS whose gate is on vdd.
Stage 1's p-well is on vss and stage 2's on pwell2, held at the lower of a2 and b2 by two 4 um
NMOS. No capacitor on vexe; the 1.8 V clock drivers as before. For the study each pumping capacitor
is one MIM square of C_CP = 20 C_L (12 pF) and then 5 C_L (3 pF) at the corner's density. The load
bench is the pump's own (`benches/pump_load.sp`): a supply ramp, 30 periods of the 0.6 pF load
switched in step with the clock, V_EXE read at the end of the last charging half once a period
moves it by under 0.1 %. The study holds V_EXE within 3 % of eq. 8 at both ratios at tt, prints the
same two points at ss_1v62_85 and ff_1v98_m40 with eq. 8 at each corner's supply (not judged), and
sweeps the switch widths at ratio 5 (printed, not judged).

## The two points

| corner | C_CP / C_L | eq. 8 V | simulated V | deviation | verdict |
|---|---|---|---|---|---|
| tt | 20 | 4.9091 | 4.8688 | -0.82 % | agrees |
| tt | 5 | 3.8571 | 3.7799 | -2.00 % | agrees |
| ss_1v62_85 | 20 | 4.4182 | 4.3845 | -0.76 % | printed |
| ss_1v62_85 | 5 | 3.4714 | 3.4121 | -1.71 % | printed |
| ff_1v98_m40 | 20 | 5.4000 | 5.3507 | -0.91 % | printed |
| ff_1v98_m40 | 5 | 4.2429 | 4.1458 | -2.29 % | printed |

Both points agree on both chips, so `misses:study-pump:wrist:5`, `misses:study-pump:tilt:5` and
`study:pump-prediction` left signoff/pending. Before issue 24 the pump read 3.3409 V at ratio 5
(-13.38 %) and 4.8765 V at ratio 20 (-0.66 %).

## Switch widths at ratio 5

| NMOS / PMOS um, a stage | simulated V | deviation |
|---|---|---|
| 2 / 4 | 3.8128 | -1.15 % |
| 4 / 8 | 3.8023 | -1.42 % |
| 8 / 16 (the design's) | 3.7799 | -2.00 % |
| 16 / 32 | 3.7367 | -3.12 % |
| 32 / 64 | 3.6560 | -5.21 % |

Eq. 8 holds within 3 % from 2/4 to 8/16 um. The trend is the reverse of the pump before issue 24,
where wider switches did better (2/4 um -17.59 %, 32/64 um -8.12 %): there the output switch ran out
of gate drive and a wider one passed more in subthreshold; now it does not, and what is left is the
boost nodes' own capacitance, which wider switches add to.

## Why ratio 5 missed, and the redraw

The output switch MP2A of the pump before issue 24 had its gate on b2. In the load's half b2 is at
its low level, mid, about 3.55 V, so MP2A conducts strongly only while a2 > mid + |Vth|, about 4.46 V;
below that it runs in subthreshold, and at the end of the transfer a2 stood a volt over the load.
(mid 3.5475 V and |Vth| 0.9169 V at the end of the transfer in the budget's old-gate deck below:
4.464 V.)
Stage 1's PMOS shared the stage-2 well, on the higher of a2 and b2, two volts over their sources,
so their threshold carried body effect too. The redraw takes MP2A's gate from b1 and gives stage 1
its own n-well. `dunrake study pump --budget` knocks the old gate and then the old wells back into
the design, one at a time, at ratio 5 (its switch widths, bulk switches and p-wells as now):

| deck at C_CP = 5 C_L, tt | V_EXE V | deviation | a2 at the end V | gate V | \|Vth\| V | Vsg - \|Vth\| V |
|---|---|---|---|---|---|---|
| the design | 3.7799 | -2.00 % | 3.7799 | 1.8000 (b1) | 0.9718 | +1.0081 |
| the output switch gated by b2, with MP2B | 3.0261 | -21.55 % | 4.0768 | 3.5475 (b2) | 0.9169 | -0.3876 |
| and stage 1's PMOS on stage 2's well | 3.1359 | -18.70 % | 4.0805 | 3.5485 (b2) | 0.9185 | -0.3864 |

The old gate alone costs about 20 points at these widths; the design's output switch has no drop
left at the end of the transfer. With the old gate, stage 1's own well reads 3.5 % lower than the
shared one: its two switches and the tie add to a1's and b1's capacitance and pass 0.20 pC a
period between b1, well1 and mid, which the old gate, already short of drive, feels.

## The loss budget a clock period

From `dunrake study pump --budget`: each switch's channel current as ngspice gives it
(`@m.xdut.xNAME.msky130_fd_pr__...[id]`), forward while the node at the switch's source is the
higher and backward otherwise, integrated over the last of 30 periods; the supply's charge from
i(Vdd). In pC a period, at tt:

| | ratio 5, design | ratio 20, design | ratio 5, old gate |
|---|---|---|---|
| into the load, C_L V_EXE | 2.2679 | 2.9213 | 1.8157 |
| from the supply | 7.8806 (3.47 Q_load) | 9.8514 (3.37) | 6.6054 (3.64) |
| of which through stage 1's input, net | 2.2086 | 2.7165 | 1.7562 |
| of which into the clock drivers and the junctions | 5.6720 (2.50 Q_load) | 7.1348 (2.44) | 4.8492 (2.67) |
| stage-1 input, forward / backward | 2.2698 / -0.0612 | 2.9672 / -0.2506 | 1.8264 / -0.0701 |
| stage-1 output into mid, forward / backward | 2.0740 / -0.0644 | 2.9222 / -0.4157 | 1.6918 / -0.0712 |
| stage-2 input from mid, forward / backward | 2.3077 / -0.0826 | 3.2376 / -0.4668 | 1.8872 / -0.0931 |
| output switch into vexe, forward / backward | 2.2541 / -0.0294 | 2.9102 / -0.0364 | 1.5940 / -0.0210 |
| backward through the four, at the edges | -0.2376 (10.5 % of Q_load) | -1.1695 (40.0 %) | -0.2555 (14.1 %) |
| stage-2 well switches into well, forward / backward | 0.0794 / -0.0762 | 0.0471 / -0.0450 | 0.2612 / -0.0588 |
| stage-1 well switches into well1, forward / backward | 0.2477 / -0.2460 | 0.3693 / -0.3672 | 0.2044 / -0.2027 |
| output switch, Vsg - \|Vth\| at the end of the transfer | +1.0081 V | +2.1356 V | -0.3876 V |

Eq. 8's flow draws 3 Q_load a period from the supply, Q_load through the input and 2 Q_load through
the clock drivers; the design draws 3.47 Q_load at ratio 5, the extra half a Q_load in the drivers,
which charge the boost nodes' own capacitance (gates and junctions of the switches; the probe that
opened issue 24 put it at 5 to 7 % of C_CP) besides C_CP. The backward charge flows while both phases are high or both low at each
edge (the drivers make phb from pha, so the phases overlap by a gate delay): at ratio 20 the
larger C_CP swings more charge in that window. The stage-1 well switches' forward and backward
charges are the same 0.25 pC going from b1 to well1 and on through the tie to mid, a path beside
MP1B, not a loss. In the design the wells' net charge a period is under 4 fC on either well.

The -2.00 % left at ratio 5 is not the output switch's: in eq. 8's charge flow a2 ends the transfer
at 3 VDD - 2 (C_L / C_CP) V_EXE, so a drop a2 - V_EXE of the switch enters eq. 8 as
V_EXE = (3 VDD - drop) / (1 + 2 C_L / C_CP). The design's drop is 0.0000 V, which is eq. 8 itself,
3.8571 V; the 0.077 V short of it are the boost nodes' capacitance (each clock step lifts a boost node
by less than VDD) and the backward charge at the edges. With the old gate the drop is 1.0507 V,
which gives 3.1066 V against the deck's 3.0261 V: the switch's drop is 0.7505 V of the 0.8310 V
shortfall, 90 %.

## The threshold loss by hand

A switch that conducts strongly only while a2 > gate + |Vth| leaves a2 there, less what
subthreshold conduction takes in the rest of the load's half: with i0 its current at Vsg = |Vth|
and n V_T its subthreshold slope, C_CP da2/dt = -i0 exp((a2 - gate - |Vth|) / n V_T), so after T
a2 stands s = n V_T ln(1 + i0 T / (C_CP n V_T)) under gate + |Vth|. In eq. 8's flow that bounds
V_EXE by (C_CP / 2 C_L) (3 VDD - gate - |Vth| + s). From the tt table of the 5 V PMOS
(build/lut/pfet_g5v0d10v5_tt.npz, L 0.5 um, VDS 0.5 V, VSB 0): |Vth| 0.9030 V, n V_T 44.61 mV (the
greatest gm/ID under threshold, 22.4 /V), and 16 um pass 2.699 uA at Vsg = |Vth|; with C_CP 3 pF and
the load connected for 98 us, s = 0.3386 V. With the gate at 2 VDD (an ideal stage 1) the bound is
(3 / 1.2) (5.4 - 3.6 - 0.903 + 0.3386) = 3.0889 V, 19.9 % under eq. 8; with the deck's gate 3.5475 V
and |Vth| 0.9169 V it is 3.1853 V. The deck reads 3.0261 V, 5 % under the hand bound, which leaves out
the boost nodes' capacitance and the edges, as the design's own 2 % shows. The probe that opened
issue 24 put the bound near 3.50 V (-9 %) with an ideal stage 1 and the 32 um output switch of
then; the same hand formula for 32 um (i0 5.398 uA, s 0.3695 V) gives 3.1661 V, -17.9 %, so the
hand calculation does not reach that probe's figure: its ideal stage 1 was not this formula's
(whose gate sits at 2 VDD all through the transfer), and it was not rerun here.

For the design the same calculation has the gate at vdd: at the end of the transfer
Vsg - |Vth| = V_EXE - VDD - |Vth| = 3.7799 - 1.8 - 0.9718 = +1.0081 V, the deck's figure, and the
switch stays in strong inversion while V_EXE > VDD + |Vth|, about 2.8 V, far under every V_EXE row.

## Start-up: junction_forward_startup

The stretch row junction_forward_startup (0.5 V over the whole run from the supply ramp) read 0.840,
0.731 and 0.959 V at tt, ss_1v62_85 and ff_1v98_m40 after extraction with the redrawn output switch
and n-wells and the p-wells still at each stage's input (`signoff run signoff/pump.toml -D
cfg=wrist` on commit b0811ed, and tilt on ab99a78, the same). The junctions past 0.5 V were the
stage-1 p-well on vdd over b1 and a1, and the stage-2 p-well on mid over b2 and a2, at the first
rising and falling clock edges (100 and 200 us): a boost node starts the first edge near vdd, not
2 vdd, and the falling phase takes it about a volt under its stage's input before the cross-coupled
NMOS can pull it back. Each attempt below was run as the load deck of the project
(`build/wrist/benches/pump_load.sp` with its junctions read one by one) on a fresh `signoff extract
signoff/pump.toml -D cfg=wrist` of the attempt drawn by `dunrake layout pump`, in a scratch copy of
commit 63eff28 with `design_of` edited; one ngspice process a run. tt, ss_1v62_85, ff_1v98_m40:

| attempt | start-up V | steady junction_forward V | V_EXE tt / ss V | kept |
|---|---|---|---|---|
| 0: p-wells at the stage inputs (signoff, b0811ed) | 0.840, 0.731, 0.959 | 0.343, 0.333, 0.351 | 4.6569 / 4.1252 | - |
| 1: stage 1's p-well on vss | 0.771, 0.666, 0.885 (mid over b2) | 0.348, 0.338, 0.357 | 4.6579 / 4.1269 | no |
| 2: both p-wells held at the lower boost node of their stage by two NMOS (schematic) | 0.560, 0.555, 0.547 | 0.552, 0.555, 0.463 (the stage-1 p-well over vdd) | 4.6303 / 4.0912 | no: steady row past 0.5 V |
| 3: stage 1's p-well on vss, stage 2's held at the lower of a2 and b2, bulk switches 16 um | 0.431, 0.454, 0.496 | 0.353, 0.348, 0.376 | 4.6603 / 4.1304 | |
| 3 with 24 um bulk switches | 0.430, 0.452, 0.486 | 0.351, 0.327, 0.370 | 4.6588 / 4.1294 | |
| 3 with 32 um bulk switches | 0.429, 0.451, 0.479 | 0.351, 0.327, 0.367 | 4.6573 / 4.1283 | yes |

Attempt 2 is on the schematic (the load deck with the netlist varied, commit 63eff28's sources),
not drawn, since its steady figure already fails the locked row. A PMOS from vexe to well, tried
on attempt 3 on the schematic, read 0.529, 0.450 and 0.540 V but lifted V_EXE to 5.09 V at tt, 8.7 %
over eq. 8: the well became a second path from b2 to vexe. Attempt 3 with 32 um bulk switches is
the design (commit 6f2222b); signoff reads its start-up at 0.429, 0.451 and 0.479 V on both chips
(commit 80c7a8e), so `stretch:pump:junction_forward_startup` left signoff/pending. Its margin at
ff_1v98_m40 is 21 mV: the stage-2 well under b2 at the first edges, the largest of the junctions
left.

## The pump as signed off

`signoff run signoff/pump.toml -D cfg=wrist` and `-D cfg=tilt` on commits 80c7a8e and a6a54f1:
SIGNOFF PASS on both, each time, with rebuilt, lef, pex, lvs (24 devices and 4 ports match), spec, drc and faults passing. 17
units of 15 um a pumping capacitor (C_CP 7.804 pF at tt, 13.0 C_L), 15300 um2 of MIM; the
extracted record reads 0.9892 of eq. 8 at tt and 0.9908 at ss_1v62_85 (`dunrake size pump
--extracted`). After extraction, each chip:

| row | limit | tt | ss_1v62_85 | ff_1v98_m40 |
|---|---|---|---|---|
| vexe_typical, V | >= 4.3 | 4.6573 | - | - |
| vexe_slow, V | >= 3.9 | - | 4.1283 | - |
| mos_stress, V | <= 5.5 | 3.5830 | 3.2634 | 3.9161 |
| junction_forward, V | <= 0.5 | 0.3506 | 0.3273 | 0.3671 |
| junction_forward_startup, V (stretch) | <= 0.5 | 0.4290 | 0.4510 | 0.4789 |
| load_capacitance, pF | >= 0.6 | 0.6 | 0.6 | 0.6 |
| clock, kHz | >= 5 | 5 | 5 | 5 |
| nmos_isolated, devices | <= 0 | 0 | 0 | 0 |
| pump_current, uA (stretch) | <= 5 | 0.0542 | 0.0497 | 0.0607 |

## The planted faults

On commits 80c7a8e and a6a54f1 signoff's faults check caught all three on both chips: pump_capacitor_two_loads
by vexe_typical (4.1018 V at tt), pump_guard_ring_removed by nmos_isolated (4 devices: stage 2's
p-well now holds its two switches besides its two NMOS), and pump_equation_drops_two by the study,
which exits 1 with PUMP PREDICTION OFF: eq. 8 without its factor 2 reads 5.1429 V at ratio 20 and
4.5000 V at ratio 5, and the simulated 4.8688 and 3.7799 V lie 5.3 % and 16.0 % under those (by
arithmetic on this report's figures; signoff prints only the verdict). No row is listed any more,
so both points catch the fault rather than a listed row moving.

Run time: 10 ngspice runs for the study (the design's widths at ratio 5 serve the sweep too, and two
runs at each of ss and ff), about 60 CPU-s and 26 s on 3 workers; 4 for `--budget`, 27 CPU-s.

## Eq. 8's terms, as dunrake/theory/pump.py computes them

Two stages each add VDD, so the unloaded output is 3 VDD. The load C_L, discharged in one half of the
clock period and connected in the other, takes C_L V_EXE each period through both stages, which is
where the factor 2 of the load term comes from: in the redrawn pump the load's charge leaves a2 in
pha's half and is made up from b1 through mid in phb's, each drooping by C_L V_EXE / C_CP. `c_cp_for`
inverts eq. 8 for C_CP and refuses a level at or above the unloaded 3 VDD. The pump sizing's
constants, RATIO_MIN among them, and the figures behind them are in doc/studies/sizing.md.
