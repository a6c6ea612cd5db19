* {{ title }}: {{ header }}
{% import "study/dcv_common.sp.j2" as common with context %}
* The OSA-CLS DCV ("Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and
* Power-efficiency for Open-loop MEMS Capacitive Accelerometer", Section III-C, Fig. 8) with the
* transistor OTA, drawn as the transfer-function study's OSA-CLS deck with every ground of the
* switched network at vcm = vdd/2, the OTA's non-inverting input. ngspice switches (the project's
* one model): charge injection and the floating output's excursion, about vcm +- 2 V_est in
* phase 3, are not judged.
*   phase 1 (0 to {{ half }} us), hold; phase 2 ({{ half }} to {{ half + quarter }} us), estimate;
*   phase 3 ({{ half + quarter }} to {{ period_us }} us), level shift; out is read at the end of phase 3.
* The sensing pair steps by level x dc_unit, level = -4 .. 4; dc_unit puts the ideal outer levels at
* vcm +- {{ outer }} V (1.05 times half the {{ swing }} V swing). Each level runs {{ conversions }} conversions from rest,
* and is judged against the rest level V_0 (level 0):
* gain error = 1 - (V_k - V_0) / (k dc_unit V_R / C_D). Figures: gain_error_pct (greatest |error|
* over the eight levels), nonlinearity_pct (greatest minus least signed error), swing_v (V_4 - V_-4:
* the outer levels' span, set by the steps and shrunk by the gain error, not the OTA's own output
* range), rest_v (V_0), sample_rate_khz (conversions a second).

* ---- PARAMETERS: the chip's DCV capacitors (cfg {{ cfg }}); level is altered per run
.param c_p = {{ c_p }}
.param c_cm = {{ c_cm }}
.param c_s = {{ c_s }}
.param c_d = {{ c_d }}
.param c_osa = {{ c_osa }}
.param c_h = {{ c_h }}
.param c_ls = {{ c_ls }}
.param v_r = {{ v_r }}
.param dc_unit = {{ dc_unit }}
.param level = 0
.param c_s1 = {(c_s + level*dc_unit)/2}
.param c_s2 = {(c_s - level*dc_unit)/2}

* ---- SIMULATOR
.options reltol=1e-6 method=gear

{{ switch_model }}

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {{ i_ref_ua }}u
Vcm vcm 0 {vdd/2}

* ---- SENSING NODE g1: the sensing pair stepped in opposite senses by V_R, C_CM and C_P
Vexe1 exe1 0 PULSE({v_r} 0 {{ half + 8 }}u {{ edge }} {{ edge }} {{ half - 2 }}u {{ period_us }}u)
Vexe2 exe2 0 PULSE(0 {v_r} {{ half + 8 }}u {{ edge }} {{ edge }} {{ half - 2 }}u {{ period_us }}u)
Cs1 exe1 g1 {c_s1}
Cs2 exe2 g1 {c_s2}
Ccm g1 0 {c_cm}
Cp g1 0 {c_p}

* ---- DEVICE UNDER TEST: inverting input g2, output a
Xdut vdd vss vcm g2 a ibias ota

* ---- OSA NETWORK: C_OSA (plate osa_l switched), C_H (plate h_l switched), C_D (plate d_r switched)
Cosa osa_l g2 {c_osa}
Ch h_l a {c_h}
Cd g1 d_r {c_d}
Sosa_g1 osa_l g1 c_osa_g1 0 bench_switch
Sosa_vcm osa_l vcm c_osa_gnd 0 bench_switch
Sh_g2 h_l g2 c_h_g2 0 bench_switch
Sh_vcm h_l vcm c_h_gnd 0 bench_switch
Sd_out d_r out c_d_out 0 bench_switch
Sd_vcm d_r vcm c_d_gnd 0 bench_switch
Sg1_rst g1 vcm c_g1_rst 0 bench_switch

* ---- LEVEL SHIFTING: C_LS from out to ls_b; ls_b to vcm (estimate) or to a (level shift, hold)
Cls out ls_b {c_ls}
Sout_a out a c_out_a 0 bench_switch
Sls_vcm ls_b vcm c_ls_gnd 0 bench_switch
Sls_a ls_b a c_ls_a 0 bench_switch

* ---- CLOCK (us within each period), as the study's OSA-CLS deck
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

* ---- START FROM REST: every node of the switched network at vcm, every capacitor there empty. g2
*      has no DC path (C_OSA and C_H alone), so without this its charge, and the OTA's output,
*      would follow whatever the supply's start left on it.
.ic v(g1)={vdd/2} v(g2)={vdd/2} v(a)={vdd/2} v(out)={vdd/2} v(osa_l)={vdd/2} v(h_l)={vdd/2} v(d_r)={vdd/2} v(ls_b)={vdd/2}

* ---- MEASUREMENTS
{{ control }}
.end
