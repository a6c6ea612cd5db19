{{ title }}
{% import "study/dcv_common.sp.j2" as common with context %}
* CLS DCV (VCR paper, Fig. 7 and Table I row 3, after [44]): the estimate is stored on C_LS, which
* is then put in series with the amplifier's output, so that the amplifier only supplies the
* remaining error.
*   phase 1 (0 to {{ half }} us), reset: g1 tied to out, out to the amplifier output a, C_LS from out to
*     ground: every capacitor empties; the excitation returns.
*   phase 2 ({{ half }} to {{ half + quarter }} us), estimate: reset open, the excitation steps, a drives out, C_LS
*     samples it (Appendix eq. 8).
*   phase 3 ({{ half + quarter }} to {{ period_us }} us), level shift: out leaves a; C_LS goes from ground to a, between
*     a and out (eq. 9); out is read at the phase's end.
* Charge equations 8 and 9 give T = 1 - 1/(1 + beta A0)^2. As drawn, out in phase 3 is a floating
* node of C_LS and C_D, whose charges share, and g1 holds C_D V_G; its exact T is
* 1 - e2 (C_in + k C_LS)/(C_in + (k + A0) C_LS) with e2 = k/(k + A0), k = 1 + 1/beta.

{{ common.parameters() }}
.param c_ls = {{ c_ls }}

{{ common.simulator() }}

{{ switch_model }}

{{ common.sensing(half + 2, 4) }}

* ---- amplifier: VCVS of gain a0, inverting input g1, output a; C_D from g1 to out
Eamp a 0 0 g1 {a0}
Cd g1 out {c_d}

* ---- level shifting: C_LS from out to ls_b; ls_b to ground (estimate) or to a (level shift)
Cls out ls_b {c_ls}
Sout_a out a c_out_a 0 bench_switch
Sls_gnd ls_b 0 c_ls_gnd 0 bench_switch
Sls_a ls_b a c_ls_a 0 bench_switch
Srst g1 out c_rst 0 bench_switch

* ---- clock (us within each period): into reset, ls_b leaves a (1), goes to ground while out joins a
*      (2), reset closes (3); into estimate, reset opens (101 in a 200 us period), the excitation steps
*      (102); into level shift, out leaves a (151), ls_b leaves ground (152) for a (153).
{{ common.clock("c_ls_a", half + quarter + 3, 1) }}
{{ common.clock("c_ls_gnd", 2, half + quarter + 2) }}
{{ common.clock("c_out_a", 2, half + quarter + 1) }}
{{ common.clock("c_rst", 3, half + 1) }}

{{ control }}
.end
