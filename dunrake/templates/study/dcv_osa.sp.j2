{{ title }}
{% import "study/dcv_common.sp.j2" as common with context %}
* OSA DCV (VCR paper, Fig. 6 and Table I row 2, after [13]): C_OSA, in series between the sensing
* node g1 and the amplifier input g2, carries the amplifier's input error from one conversion to the
* next; C_H holds the output while the sensing node is reset.
*   phase 1 (0 to {{ half }} us), hold: C_H from g2 to out holds the output (holding error
*     V_O/(1 + A0), Appendix eq. 1 to 4); C_OSA from ground to g2 samples the input error V_G2 = -V_O/A0;
*     g1 and C_D reset to ground; the excitation returns.
*   phase 2 ({{ half }} to {{ period_us }} us), sense: C_OSA from g1 to g2, C_D from g1 to out, C_H from ground
*     to out samples the output; the excitation steps; out is read at the phase's end.
* Charge equation at g1 in phase 2: Appendix eq. 6, with V_G1 = V_O/(A0 (1 + A0)) (eq. 5) once the
* conversions have settled: T = 1 - 1/(1 + A0 (1 + A0) beta). The deck also holds the charge C_D V_G1
* that eq. 6 leaves out: its exact T is 1 - (1 + beta)/(1 + beta + beta A0 (1 + A0)).
* Sub-steps 1 us apart break each path before the next is made and never leave the amplifier input
* g2 on capacitors that connect to nothing else.

{{ common.parameters() }}
.param c_osa = {{ c_osa }}
.param c_h = {{ c_h }}

{{ common.simulator() }}

{{ switch_model }}

{{ common.sensing(half + 7, 6) }}

* ---- amplifier: VCVS of gain a0, inverting input g2, output out
Eamp out 0 0 g2 {a0}

* ---- OSA network: C_OSA (plate osa_l switched, plate g2 fixed), C_H (plate h_l switched, plate out
*      fixed), C_D (plate g1 fixed, plate d_r switched)
Cosa osa_l g2 {c_osa}
Ch h_l out {c_h}
Cd g1 d_r {c_d}
Sosa_g1 osa_l g1 c_osa_g1 0 bench_switch
Sosa_gnd osa_l 0 c_osa_gnd 0 bench_switch
Sh_g2 h_l g2 c_h_g2 0 bench_switch
Sh_gnd h_l 0 c_h_gnd 0 bench_switch
Sd_out d_r out c_d_out 0 bench_switch
Sd_gnd d_r 0 c_d_gnd 0 bench_switch
Sg1_rst g1 0 c_g1_rst 0 bench_switch

* ---- clock (us within each period): into hold, C_D leaves out (1), C_H leaves ground (2) and closes
*      round g2 (3), g1, C_D and C_OSA's plate go to ground (4), C_OSA leaves g1 (5); into sense,
*      C_OSA joins g1 (101 in a 200 us period), resets open (102), C_H leaves g2 (103) for ground
*      (104), C_D leaves ground (105) for out (106); the excitation steps at 107.
{{ common.clock("c_d_out", half + 6, 1) }}
{{ common.clock("c_h_gnd", half + 4, 2) }}
{{ common.clock("c_h_g2", 3, half + 3) }}
{{ common.clock("c_g1_rst", 4, half + 2) }}
{{ common.clock("c_osa_gnd", 4, half + 2) }}
{{ common.clock("c_d_gnd", 4, half + 5) }}
{{ common.clock("c_osa_g1", half + 1, 5) }}

{{ control }}
.end
