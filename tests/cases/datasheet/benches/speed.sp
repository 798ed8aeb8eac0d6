* speed.sp    datasheet test deck
.include $ROOT/spice/top.spice
xtop in out vdd vss top
vdd vdd 0 {vdd}
.end
