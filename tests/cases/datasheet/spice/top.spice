* top.spice   datasheet test top level
.subckt top in out vdd vss
xdrv in mid vdd vss driver
xcore mid out
+ vdd vss sense_pair w=1u
.ends
