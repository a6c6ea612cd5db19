{{ title }}
{% import "study/dcv_common.sp.j2" as common with context %}
* OSA-CLS DCV (VCR paper, Fig. 8 and Table I row 4): CLS in phases 2 and 3, OSA in phases 3 and 1;
* the amplifier's input error is sampled on C_OSA in phase 1 and cancelled in phase 3 of the next
* conversion.
*   phase 1 (0 to {{ half }} us), hold: C_H from g2 to a holds the amplifier output, C_LS stays between a
*     and out so out is held too; C_OSA from ground to g2 samples the input error; g1 and C_D reset to
*     ground; the excitation returns.
*   phase 2 ({{ half }} to {{ half + quarter }} us), estimate: C_OSA from g1 to g2, a drives out, C_LS from out to ground
*     and C_H from ground to a sample; C_D from g1 to out; the excitation steps.
*   phase 3 ({{ half + quarter }} to {{ period_us }} us), level shift: out leaves a, C_LS goes between a and out; out is
*     read at the phase's end.
* Charge equations: Appendix eq. 11 (the amplifier's swing in phase 3, taken from the CLS result of
* eq. 9), eq. 12 (V_G1 = swing/(A0 (1 + A0)), the OSA of eq. 5) and eq. 13, which give
* T = 1 - 1/((1 + A0)(1 + beta A0)^2). As drawn, the amplifier's swing in phase 3 is the whole
* estimate error (out is near V_O(ideal), not at the CLS value eq. 11 assumes), out is a floating
* node of C_LS and C_D in phase 3, and g1 holds C_D V_G1 (theory.dcv.as_drawn_error).

{{ common.parameters() }}
.param c_osa = {{ c_osa }}
.param c_h = {{ c_h }}
.param c_ls = {{ c_ls }}

{{ common.simulator() }}

{{ switch_model }}

{{ common.sensing(half + 8, 6) }}

* ---- amplifier: VCVS of gain a0, inverting input g2, output a
Eamp a 0 0 g2 {a0}

* ---- OSA network: C_OSA (plate osa_l switched, plate g2 fixed), C_H (plate h_l switched, plate a
*      fixed), C_D (plate g1 fixed, plate d_r switched)
Cosa osa_l g2 {c_osa}
Ch h_l a {c_h}
Cd g1 d_r {c_d}
Sosa_g1 osa_l g1 c_osa_g1 0 bench_switch
Sosa_gnd osa_l 0 c_osa_gnd 0 bench_switch
Sh_g2 h_l g2 c_h_g2 0 bench_switch
Sh_gnd h_l 0 c_h_gnd 0 bench_switch
Sd_out d_r out c_d_out 0 bench_switch
Sd_gnd d_r 0 c_d_gnd 0 bench_switch
Sg1_rst g1 0 c_g1_rst 0 bench_switch

* ---- level shifting: C_LS from out to ls_b; ls_b to ground (estimate) or to a (level shift, hold)
Cls out ls_b {c_ls}
Sout_a out a c_out_a 0 bench_switch
Sls_gnd ls_b 0 c_ls_gnd 0 bench_switch
Sls_a ls_b a c_ls_a 0 bench_switch

* ---- clock (us within each period): into hold, C_D leaves out (1), C_H leaves ground (2) and closes
*      round g2 (3), g1, C_D and C_OSA's plate go to ground (4), C_OSA leaves g1 (5); into estimate,
*      C_OSA joins g1 (101 in a 200 us period), resets open (102), C_H leaves g2 (103) for ground (104),
*      out joins a (105), ls_b leaves a and C_D leaves ground (106), ls_b goes to ground and C_D to out
*      (107), the excitation steps (108); into level shift, out leaves a (151), ls_b leaves ground
*      (152) for a (153).
{{ common.clock("c_d_out", half + 7, 1) }}
{{ common.clock("c_h_gnd", half + 4, 2) }}
{{ common.clock("c_h_g2", 3, half + 3) }}
{{ common.clock("c_g1_rst", 4, half + 2) }}
{{ common.clock("c_osa_gnd", 4, half + 2) }}
{{ common.clock("c_d_gnd", 4, half + 6) }}
{{ common.clock("c_osa_g1", half + 1, 5) }}
{{ common.clock("c_out_a", half + 5, half + quarter + 1) }}
{{ common.clock("c_ls_a", half + quarter + 3, half + 6) }}
{{ common.clock("c_ls_gnd", half + 7, half + quarter + 2) }}

{{ control }}
.end
