* A cut-down extracted OTA netlist (tests/cases): three devices and the capacitor lines that
* `dunrake size ota --extracted` sums for out, fold_l, fold_r, casc_l, mir_l and mir_r.
.subckt ota vdd vss inp inn out ibias
X0 fold_r vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 fold_l inp tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 out vbpc fold_r vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
C0 out vss 4.0e-15
C1 out fold_r 1.0e-15
C2 fold_l vdd 9.0e-15
C3 fold_l tail 3.0e-15
C4 fold_r vdd 7.0e-15
C5 casc_l vss 8.0e-15
C6 casc_l vbnc 2.5e-15
C7 mir_l vss 3.0e-15
C8 mir_r vss 5.5e-15
C9 mir_r casc_l 1.0e-15
.ends
