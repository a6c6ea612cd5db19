* {{ title }}: {{ header }}
* Unity-gain follower: out drives inn through a 0 V source; load {{ c_load_pf }} pF; {{ i_ref_ua }} uA into ibias
* from vdd. inp steps by {{ step_v }} V centred on vdd/2, from v_step_low up at {{ t_rise_us }} us and back down at
* {{ t_fall_us }} us, each edge {{ edge_ns }} ns; the run ends at {{ t_stop_us }} us. Each output step runs between out at
* the start of its edge and out at the end of its phase (the final value). Slew rate: {{ slew_from_pct }} % to
* {{ slew_to_pct }} % of the output step, over the time between the two crossings. Settling: from the start of the
* input's edge to where out last leaves the band of {{ band_mv }} mV about the final value, linearly between
* the points either side. drift_*_mv: how far out moved over the last {{ drift_us }} us of each phase; the
* final value holds only when out had stopped. Figures: slew_rise_v_per_us, slew_fall_v_per_us
* (V/us), settle_rise_ns, settle_fall_ns (ns), step_rise_v, step_fall_v (V), drift_rise_mv,
* drift_fall_mv (mV).

* ---- PARAMETERS
.param v_step_low = {vdd/2 - {{ step_v / 2 }}}
.param v_step_high = {vdd/2 + {{ step_v / 2 }}}

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {{ i_ref_ua }}u
Vin inp 0 PULSE({v_step_low} {v_step_high} {{ t_rise_us }}u {{ edge_ns }}n {{ edge_ns }}n {{ high_ns }}n {{ period_us }}u)

* ---- FEEDBACK AND LOAD
Vfb out inn 0
Cload out 0 {{ c_load_pf }}p

* ---- DEVICE UNDER TEST
Xdut vdd vss inp inn out ibias ota

* ---- MEASUREMENTS
{{ control }}
.end
