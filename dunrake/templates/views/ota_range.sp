* OTA output range: a slow ramp of the output's target through a loop of gain 1/100 (v_ibias_v)
* The input is driven as vid = (vset - out) / 100 at the common mode vdd/2, so the loop holds the OTA
* in its high-gain region and walks it slowly into each rail: out against vid is its DC transfer
* curve, traced once, at 0.28 V/ms. The slope leaves the quasi-static curve by dout/dt / (2 pi UGB),
* about 2 uV of vid, against the 0.1 mV or so over which the gain falls at each end (wrist, tt: the
* same ramp run down, in a scratch run, gave each end within 0.3 mV of the ramp up). DC sweeps, open
* loop and through this loop, were tried first: ngspice fell back on gmin stepping at every point,
* about 0.3 s a point on the extracted netlist.
* Figures: v_ibias_v (ibias at the operating point of the ramp's start, V); the curve is written to
* range.txt (time, vid, vout), from which dunrake.views.ota_model takes the range.

* ---- SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 1u
Vcm inn 0 {vdd/2}
Vset vset 0 PWL(0 -0.5 10m {vdd + 0.5})
Eloop inp inn vset out 0.01

* ---- DEVICE UNDER TEST
Xdut vdd vss inp inn out ibias ota

* ---- MEASUREMENTS
.control
set num_threads=1
tran 2u 10m 0 2u
let v_ibias_v = v(ibias)[0]
print v_ibias_v
let vid = v(inp) - v(inn)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata range.txt vid vout
.endc
.end
