* {{ title }}: {{ header }}
* Unity-gain follower: the output drives inn through a 0 V source and inp rests at vdd/2, so the
* output's distance from vdd/2 is the input-referred offset (to within 1/A0 of it). Load
* {{ c_load_pf }} pF. One value a run, in mV: offset_mv; a mismatch sample gives one offset.

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {{ i_ref_ua }}u
Vin inp 0 dc {vdd/2}

* ---- FEEDBACK AND LOAD
Vfb out inn 0
Cload out 0 {{ c_load_pf }}p

* ---- DEVICE UNDER TEST
Xdut vdd vss inp inn out ibias ota

* ---- MEASUREMENTS
.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv
.endc
.end
