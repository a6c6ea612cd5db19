* {{ title }}: {{ header }}
* Open loop through a DC servo: Lfb closes the loop at DC, so the output rests at the input common
* mode vdd/2; Cfb grounds inn above a few microhertz. Load {{ c_load_pf }} pF. Figures in the units of
* the specification rows: dB, MHz, deg, uA (supply pin plus the reference current into ibias).

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {{ i_ref_ua }}u
Vin inp 0 dc {vdd/2} ac 1

* ---- SERVO AND LOAD
Lfb out inn 1e9
Cfb inn 0 1
Cload out 0 {{ c_load_pf }}p

* ---- DEVICE UNDER TEST
Xdut vdd vss inp inn out ibias ota

* ---- MEASUREMENTS
.control
set num_threads=1
op
let supply_current_ua = -i(Vdd)*1e6
print supply_current_ua
ac dec 40 1 1e9
meas ac dc_gain_db find vdb(out) at=10
meas ac ugb_hz when vdb(out)=0
let phase_deg = 180/pi*cph(v(out))
meas ac phase_at_ugb find phase_deg when vdb(out)=0
let ugb_mhz = ugb_hz/1e6
let phase_margin_deg = 180 + phase_at_ugb
print ugb_mhz
print phase_margin_deg
.endc
.end
