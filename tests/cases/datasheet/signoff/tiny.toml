# -----------------------------------------------------------------------------
# tiny.toml          datasheet test configuration
# -----------------------------------------------------------------------------

include = "signoff/tiny.limits.toml"

[library]
cells     = ["sense_pair", "driver"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "speed"
deck = "benches/speed.sp"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "RTL simulation"

[[fault]]
name  = "slow_driver"
patch = "tests/faults/slow_driver.patch"
fails = "spec:delay"
