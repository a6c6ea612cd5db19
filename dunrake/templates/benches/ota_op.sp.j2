* {{ title }}: {{ header }}
* The AC bench's rest point (inputs and output at vdd/2 through the servo), with the input pair's
* operating point printed: vgs_input_v, gm_input_us, id_input_ua of XM1 (the inp side).

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {{ i_ref_ua }}u
Vin inp 0 dc {vdd/2}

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
let vgs_input_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs]
let gm_input_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let id_input_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
print vgs_input_v
print gm_input_us
print id_input_ua
.endc
.end
