# A chip that asks the OTA for 89 deg of phase margin: the folding and mirror poles keep any sizing short of it.
[chip]
name = "pm89"
pdk = "sky130A"

[dcv]
c_p = 4.0e-12
c_osa = 4.0e-12
c_ls = 2.0e-12
c_h = 0.5e-12
c_cm = 1.0e-12
c_s = 0.3e-12
c_ft = 0.2e-12
c_d = 20e-15
v_r = 4.3
gain_error_max = 0.005
swing = 1.0
sample_rate = 5e3

[ota]
vdd = 1.8
c_load = 1e-12
dc_gain_min_db = 60
ugb_min = 20e6
phase_margin_min_deg = 89
supply_current_max = 25e-6

[pump]
vdd = 1.8
c_load = 0.6e-12
vexe_min = 4.3
vdd_slow = 1.62
vexe_min_slow = 3.9
mos_stress_max = 5.5
clock_min = 5e3
supply_current_max = 5e-6
capacitor = "sky130_fd_pr__cap_mim_m3_1"
