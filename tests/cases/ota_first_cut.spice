* OTA first cut: a hand-written netlist used as a layout and LVS test input (tests/cases)
.subckt ota vdd vss inp inn out ibias
XM1 fold_l inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=4
XM2 fold_r inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=4
XM0 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=17
XM3 fold_l vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=10
XM4 fold_r vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=10
XM5 casc_l vbpc fold_l vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XM6 out vbpc fold_r vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XM7 casc_l vbnc mir_l vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=1
XM8 out vbnc mir_r vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=1
XM9 mir_l casc_l vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XM10 mir_r casc_l vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XMB4 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XMB5 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XMB6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XMB7 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=1
.ends
