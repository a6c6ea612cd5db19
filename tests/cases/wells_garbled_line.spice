* Case netlist for tests/test_check_wells.py: the clean case's netlist with one garbled device line:
* X5 has lost its body node, so its model stands where the body should.
.subckt pump vdd vss clk vexe
X0 a1 b1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X1 a1 b1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X2 b1 a1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X3 b1 a1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X4 a2 b2 mid mid sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X5 a2 b2 mid sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X6 b2 a2 mid mid sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X7 b2 a2 mid mid sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
.ends pump
