# A sign-off configuration that is not TOML (an unclosed table header): refused.
include = "signoff/ota.limits.toml"
[[spec]
name = "x"
