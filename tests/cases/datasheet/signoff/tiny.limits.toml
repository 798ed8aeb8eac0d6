# -----------------------------------------------------------------------------
# tiny.limits.toml   limits of the datasheet test configuration
# -----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = 85

[[spec]]
name   = "delay"
figure = "speed.delay_ns"
max    = 4.5
unit   = "ns"

[[spec]]
name    = "margin"
figure  = "speed.margin_mv"
min     = 150
unit    = "mV"
samples = 2

[[spec]]
name    = "margin_stretch"
figure  = "speed.margin_mv"
min     = 400
unit    = "mV"
samples = 2
stretch = true

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "RTL simulation has no process corner"
