# A sign-off configuration whose own row takes the name of a locked row (ugb): refused.
include = "signoff/ota.limits.toml"

[[spec]]
name = "ugb"
figure = "startup.startup_ramp_us"
max = 20
unit = "us"
