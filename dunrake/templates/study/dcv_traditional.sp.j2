{{ title }}
{% import "study/dcv_common.sp.j2" as common with context %}
* Traditional DCV (VCR paper, Table I row 1, after [9]): a charge amplifier whose feedback capacitor
* C_D is shorted in phase 1 and integrates the sensing charge in phase 2.
*   phase 1 (0 to {{ half }} us): reset, g1 and out tied, C_D empty; the excitation returns.
*   phase 2 ({{ half }} to {{ period_us }} us): reset open, excitation steps; out is read at the phase's end.
* Charge equation at g1 in phase 2: V_R (C_S1 - C_S2) - V_G C_in = V_O C_D with V_G = V_O / A0
* (the form of Appendix eq. 6 without OSA), so T = 1 - 1/(1 + beta A0). The deck also holds the
* charge C_D V_G that the paper's equation leaves out: its exact T is 1 - (1 + beta)/(1 + beta + beta A0).

{{ common.parameters() }}

{{ common.simulator() }}

{{ switch_model }}

{{ common.sensing(half + 2, 2) }}

* ---- charge amplifier: VCVS of gain a0, inverting input g1, output out; feedback C_D
Eamp out 0 0 g1 {a0}
Cd g1 out {c_d}
Srst g1 out c_rst 0 bench_switch

* ---- clock: reset on from 1 us to 1 us into phase 2; the excitation moves only while the reset holds
*      (return) or after it has opened (step)
{{ common.clock("c_rst", 1, half + 1) }}

{{ control }}
.end
