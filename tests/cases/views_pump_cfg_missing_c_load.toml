# Chip configuration "wrist": the front end of a voltage-control ratiometric capacitive accelerometer
# readout on sky130A. The DCV capacitors are those of the transistor-level study in "Voltage Control
# Ratiometric Readout Technique with Improved Dynamic Range and Power-efficiency for Open-loop MEMS
# Capacitive Accelerometer", Section III-C. SI units unless a key names its unit.

[chip]
name = "wrist"
pdk = "sky130A"

[dcv]                         # differential charge-to-voltage converter, OSA-CLS scheme
c_p = 4.0e-12                 # parasitic capacitance at the amplifier input
c_osa = 4.0e-12               # OSA error-storage capacitor
c_ls = 2.0e-12                # CLS level-shifting capacitor
c_h = 0.5e-12                 # holding capacitor
c_cm = 1.0e-12                # common-mode capacitor
c_s = 0.3e-12                 # sensing capacitance at rest
c_ft = 0.2e-12                # feedthrough capacitance between the stator electrodes
c_d = 20e-15                  # feedback capacitor
v_r = 4.3                     # excitation of the sensing capacitors: the pump's guaranteed level
gain_error_max = 0.005        # |gain error| at every output level over the swing
swing = 1.0                   # output span, peak to peak, centred on vdd/2
sample_rate = 5e3             # conversions per second

[ota]                         # folded-cascode OTA of the DCV
vdd = 1.8
c_load = 1e-12
dc_gain_min_db = 60
ugb_min = 20e6
phase_margin_min_deg = 60
supply_current_max = 25e-6    # supply pin plus the reference current into the bias pin

[pump]                        # open-loop cross-coupled excitation charge pump
vdd = 1.8
vexe_min = 4.3                # at the typical corner
vdd_slow = 1.62
vexe_min_slow = 3.9           # at the slow corner with vdd_slow
mos_stress_max = 5.5          # across any two terminals of a pump MOS device: the 5 V rating
clock_min = 5e3
supply_current_max = 5e-6     # stretch
capacitor = "sky130_fd_pr__cap_mim_m3_1"
