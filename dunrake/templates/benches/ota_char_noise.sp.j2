* {{ title }}: {{ header }}
* The AC bench's rest point: open loop through a DC servo (Lfb closes the loop at DC, so the output
* rests at the input common mode vdd/2; Cfb grounds inn above a few microhertz), load {{ c_load_pf }} pF,
* {{ i_ref_ua }} uA into ibias from vdd. Noise referred to the input source Vin: the output noise over the gain
* from Vin. The densities are single-point noise runs at 1 kHz and 100 kHz; the total is the
* input-referred density integrated from 1 kHz to 20 MHz ({{ points }} points a decade). Iref is ideal and
* adds no noise. Figures: noise_1khz_nv, noise_100khz_nv (nV/rtHz), noise_total_uv (uV rms).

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

* ---- MEASUREMENTS: each noise run keeps its own spectra and totals, nothing else
.control
set num_threads=1
setplot const
let found = vector(3)*0 - 1
noise v(out) Vin lin 1 1k 1k
let const.found[0] = mean(inoise_spectrum)*1e9
noise v(out) Vin lin 1 100k 100k
let const.found[1] = mean(inoise_spectrum)*1e9
noise v(out) Vin dec {{ points }} 1k 20meg
let const.found[2] = inoise_total*1e6
setplot const
let noise_1khz_nv = found[0]
let noise_100khz_nv = found[1]
let noise_total_uv = found[2]
print noise_1khz_nv noise_100khz_nv noise_total_uv
.endc
.end
