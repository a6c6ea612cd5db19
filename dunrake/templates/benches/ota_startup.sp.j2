* {{ title }}: {{ header }}
* Start-up of the OTA from a reference that cannot rise above vdd: a PMOS mirror from vdd (pfet_01v8,
* W {{ mirror_w }} um, L {{ mirror_l }} um) whose diode side takes {{ i_ref_ua }} uA. Two copies of the bench in one run:
*   ramp:    supply 0 to vdd and reference 0 to {{ i_ref_ua }} uA together in {{ t_ramp_us }} us;
*   release: supply and reference up, the bias loop held in its zero-current state (vbnc at 0 V,
*            vbp and vbpc at vdd) for the operating point, then let go at 0 s.
* Each copy is a unity-gain follower, inp at vdd/2, {{ c_load_pf }} pF on out. A copy is up once out stays
* within {{ band_mv }} mV of inp to the end of the {{ stop_us }} us run; startup_ramp_us and startup_release_us
* are the last time out was outside that band, from the start of the ramp and from the release.
* A copy still outside the band at the end prints no figure and an error line.

* ---- RAMP: SUPPLY AND REFERENCE FROM ZERO
Vdd_ramp vdd_ramp 0 pwl(0 0 {{ t_ramp_us }}u {vdd})
Iref_ramp ref_ramp 0 pwl(0 0 {{ t_ramp_us }}u {{ i_ref_ua }}u)
XMref_ramp ref_ramp ref_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W={{ mirror_w }} L={{ mirror_l }} m=1 mult=1
XMout_ramp ibias_ramp ref_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W={{ mirror_w }} L={{ mirror_l }} m=1 mult=1
Vin_ramp inp_ramp 0 pwl(0 0 {{ t_ramp_us }}u {vdd/2})
Vfb_ramp out_ramp inn_ramp 0
Cload_ramp out_ramp 0 {{ c_load_pf }}p
Xramp vdd_ramp vss inp_ramp inn_ramp out_ramp ibias_ramp ota

* ---- RELEASE: BIAS LOOP HELD OFF FOR THE OPERATING POINT
Vdd vdd 0 {vdd}
Iref ref 0 {{ i_ref_ua }}u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 W={{ mirror_w }} L={{ mirror_l }} m=1 mult=1
XMout ibias ref vdd vdd sky130_fd_pr__pfet_01v8 W={{ mirror_w }} L={{ mirror_l }} m=1 mult=1
Vin inp 0 dc {vdd/2}
Vfb out inn 0
Cload out 0 {{ c_load_pf }}p
Xrelease vdd vss inp inn out ibias ota
.ic v(xrelease.vbnc)=0 v(xrelease.vbp)={vdd} v(xrelease.vbpc)={vdd}

* ---- GROUND
Vss vss 0 0

* ---- MEASUREMENTS
{{ control }}
.end
