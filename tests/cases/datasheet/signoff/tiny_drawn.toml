# -----------------------------------------------------------------------------
# tiny_drawn.toml    datasheet test configuration of a drawn cell
# -----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["sense_pair"]
layout    = "layout/{cell}.gds"
schematic = "spice/{cell}.spice"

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

[[bench]]
name = "regen"
deck = "benches/regen.sp"

[[spec]]
name   = "regeneration"
figure = "regen.sae_to_done_ns"
max    = 0.45
unit   = "ns"
