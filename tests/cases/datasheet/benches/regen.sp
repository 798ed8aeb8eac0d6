* regen.sp    datasheet test deck of the drawn cell
xsense ml0 ml1 vdd vss sense_pair
vdd vdd 0 {vdd}
.end
