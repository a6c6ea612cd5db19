# Test input for tests/test_spec.py: the OTA limits with no kit key, so no kit says whose models the rows hold for.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_85"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "low"

[[corner]]
name = "ff_1v98_m40"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "high"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain, 1 pF load, input common mode at vdd/2"

[[spec]]
name = "ugb"
figure = "ac.ugb_mhz"
min = 20
unit = "MHz"
about = "unity-gain bandwidth, 1 pF load"

[[spec]]
name = "phase_margin"
figure = "ac.phase_margin_deg"
min = 60
unit = "deg"
about = "phase margin at the unity-gain frequency, 1 pF load"

[[spec]]
name = "supply_current"
figure = "ac.supply_current_ua"
max = 25
unit = "uA"
about = "current from the supply pin plus the reference current fed to the bias pin"

[[spec]]
name = "dc_gain_mismatch"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"
samples = 30
about = "open-loop DC gain in every one of 30 mismatch samples at the typical corner"

[[spec]]
name = "ugb_mismatch"
figure = "ac.ugb_mhz"
min = 20
unit = "MHz"
samples = 30
about = "unity-gain bandwidth in every one of 30 mismatch samples at the typical corner"

[[spec]]
name = "phase_margin_mismatch"
figure = "ac.phase_margin_deg"
min = 60
unit = "deg"
samples = 30
about = "phase margin in every one of 30 mismatch samples at the typical corner"

[[spec]]
name = "supply_current_mismatch"
figure = "ac.supply_current_ua"
max = 25
unit = "uA"
samples = 30
about = "supply current in every one of 30 mismatch samples at the typical corner"

[[spec]]
name = "dcv_gain_error"
figure = "dcv.gain_error_pct"
max = 0.5
unit = "%"
about = "|gain error| of the OSA-CLS DCV at each output level across its swing; transistor OTA, ngspice switches"

[[spec]]
name = "dcv_swing"
figure = "dcv.swing_v"
min = 1.0
unit = "V"
about = "output span, centred on vdd/2, over which the DCV gain error is measured"

[[spec]]
name = "dcv_sample_rate"
figure = "dcv.sample_rate_khz"
min = 5
unit = "kHz"
about = "conversion rate of the DCV bench"

[[spec]]
name = "dcv_nonlinearity"
figure = "dcv.nonlinearity_pct"
max = 0.2
unit = "%"
stretch = true
about = "greatest minus least DCV gain error over the swing"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = 10
max = 10
unit = "mV"
samples = 30
statistic = "3sigma"
stretch = true
about = "input-referred offset, mean and 3 sigma over 30 mismatch samples"

[[fault]]
name = "input_pair_quarter_width"
patch = "tests/faults/input_pair_quarter_width.patch"
build = "python3 -m dunrake size ota --cfg cfg/$cfg.toml && python3 -m dunrake layout ota --cfg cfg/$cfg.toml"
fails = "spec:ugb"

[[fault]]
name = "cascode_gate_short"
patch = "tests/faults/cascode_gate_short.patch"
build = "python3 -m dunrake layout ota --cfg cfg/$cfg.toml"
fails = "lvs"

[[fault]]
name = "transfer_drops_one_plus_a0"
patch = "tests/faults/transfer_drops_one_plus_a0.patch"
command = "python3 -m dunrake study dcv --cfg cfg/$cfg.toml"
says = "TRANSFER FUNCTION MISMATCH"
