# A sign-off configuration whose own row has neither min nor max: refused.
include = "signoff/ota.limits.toml"

[[spec]]
name = "startup_ramp"
figure = "startup.startup_ramp_us"
unit = "us"
