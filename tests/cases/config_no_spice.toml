# A sign-off configuration with no [spice] options
include = "signoff/subcell.limits.toml"

[library]
cells = ["subcell__inv_1"]
