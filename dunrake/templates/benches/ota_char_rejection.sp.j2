* {{ title }}: {{ header }}
* The AC bench's rest point: open loop through a DC servo (Lfb closes the loop at DC, so the output
* rests at the input common mode vdd/2; Cfb holds inn to the common-mode node cm above a few
* microhertz), load {{ c_load_pf }} pF, {{ i_ref_ua }} uA into ibias from vdd. Four AC runs, one source driven at a
* time: Vin (the differential input, inp against cm), Vcm (both inputs), Vdd, Vss. Each ratio is the
* differential gain over the gain from that source, in dB, at 10 Hz (DC: where the AC bench reads
* its DC gain, far above the servo's corner) and at 1 MHz. Figures: cmrr_dc_db, cmrr_1mhz_db,
* psrr_vdd_dc_db, psrr_vdd_1mhz_db, psrr_vss_dc_db, psrr_vss_1mhz_db.

* ---- SOURCES: one AC source at a time, set in the .control block
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Iref vdd ibias {{ i_ref_ua }}u
Vcm cm 0 dc 0 ac 0
Vin inp cm dc {vdd/2} ac 0

* ---- SERVO AND LOAD
Lfb out inn 1e9
Cfb inn cm 1
Cload out 0 {{ c_load_pf }}p

* ---- DEVICE UNDER TEST
Xdut vdd vss inp inn out ibias ota

* ---- MEASUREMENTS: gain to out in dB from each source, at 10 Hz and 1 MHz
.control
set num_threads=1
save out
setplot const
let gain_db = vector(8)
{% for source in sources %}
* from {{ source }}
alter @{{ source }}[acmag] = 1
ac dec 10 10 1meg
meas ac gain_dc find vdb(out) at=10
meas ac gain_1mhz find vdb(out) at=1meg
let const.gain_db[{{ 2 * loop.index0 }}] = gain_dc
let const.gain_db[{{ 2 * loop.index0 + 1 }}] = gain_1mhz
alter @{{ source }}[acmag] = 0
{% endfor %}
setplot const
let cmrr_dc_db = gain_db[0] - gain_db[2]
let cmrr_1mhz_db = gain_db[1] - gain_db[3]
let psrr_vdd_dc_db = gain_db[0] - gain_db[4]
let psrr_vdd_1mhz_db = gain_db[1] - gain_db[5]
let psrr_vss_dc_db = gain_db[0] - gain_db[6]
let psrr_vss_1mhz_db = gain_db[1] - gain_db[7]
print cmrr_dc_db cmrr_1mhz_db psrr_vdd_dc_db psrr_vdd_1mhz_db psrr_vss_dc_db psrr_vss_1mhz_db
.endc
.end
