power_header block bench
* ------------------------------------------------------------------------
* power_header.sp    Rail ramp, droop and off-state leakage
* ------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}
vddoff vddoff 0  {vdd}
vvddoff vvddoff 0 0

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* header on at 1 ns from the drained state
von    ons    0  pwl(0 0 1n 0 1.05n {vdd})
ron    ons    onr  1k
xon    header_on onr vbench 0  sg13g2_buf_1

* periphery draw at 15 ns: a tapped buffer line fires 16 inverters on vvdd
vfire  fires  0  pwl(0 {vdd} 15n {vdd} 15.05n 0)
rfire  fires  firer 1k
xfire  tap0   firer vbench 0  sg13g2_buf_1
xtap1   tap1 tap0 vbench 0  sg13g2_buf_1
xtap2   tap2 tap1 vbench 0  sg13g2_buf_1
xtap3   tap3 tap2 vbench 0  sg13g2_buf_1
xtap4   tap4 tap3 vbench 0  sg13g2_buf_1
xtap5   tap5 tap4 vbench 0  sg13g2_buf_1
xtap6   tap6 tap5 vbench 0  sg13g2_buf_1
xtap7   tap7 tap6 vbench 0  sg13g2_buf_1
xtap8   tap8 tap7 vbench 0  sg13g2_buf_1
xtap9   tap9 tap8 vbench 0  sg13g2_buf_1
xtap10  tap10 tap9 vbench 0  sg13g2_buf_1
xtap11  tap11 tap10 vbench 0  sg13g2_buf_1
xtap12  tap12 tap11 vbench 0  sg13g2_buf_1
xtap13  tap13 tap12 vbench 0  sg13g2_buf_1
xtap14  tap14 tap13 vbench 0  sg13g2_buf_1
xtap15  tap15 tap14 vbench 0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------

xdut   header_on vvdd vdd 0  power_header
.ic v(vvdd)=0

* header held off with its rail drained, for leakage
voff   offs   0  0
roff   offs   offr 1k
xoff   offon  offr vbench 0  sg13g2_buf_1
xhoff  offon vvddoff vddoff 0  power_header

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* switching load, 16 inverters into 22 fF of wire each; the ammeter reads the charge
vdraw  vvdd   vdraw  0
xld0   out0 tap0 vdraw 0  sg13g2_inv_4
cwire_out0 out0 0 22f
xld1   out1 tap1 vdraw 0  sg13g2_inv_4
cwire_out1 out1 0 22f
xld2   out2 tap2 vdraw 0  sg13g2_inv_4
cwire_out2 out2 0 22f
xld3   out3 tap3 vdraw 0  sg13g2_inv_4
cwire_out3 out3 0 22f
xld4   out4 tap4 vdraw 0  sg13g2_inv_4
cwire_out4 out4 0 22f
xld5   out5 tap5 vdraw 0  sg13g2_inv_4
cwire_out5 out5 0 22f
xld6   out6 tap6 vdraw 0  sg13g2_inv_4
cwire_out6 out6 0 22f
xld7   out7 tap7 vdraw 0  sg13g2_inv_4
cwire_out7 out7 0 22f
xld8   out8 tap8 vdraw 0  sg13g2_inv_4
cwire_out8 out8 0 22f
xld9   out9 tap9 vdraw 0  sg13g2_inv_4
cwire_out9 out9 0 22f
xld10  out10 tap10 vdraw 0  sg13g2_inv_4
cwire_out10 out10 0 22f
xld11  out11 tap11 vdraw 0  sg13g2_inv_4
cwire_out11 out11 0 22f
xld12  out12 tap12 vdraw 0  sg13g2_inv_4
cwire_out12 out12 0 22f
xld13  out13 tap13 vdraw 0  sg13g2_inv_4
cwire_out13 out13 0 22f
xld14  out14 tap14 vdraw 0  sg13g2_inv_4
cwire_out14 out14 0 22f
xld15  out15 tap15 vdraw 0  sg13g2_inv_4
cwire_out15 out15 0 22f

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------

.tran 5p 20n

.control
run
let vd = v(vdd)[0]
let vh = vd/2
let v95 = 0.95*vd
meas tran t_ramp trig v(header_on) val=$&vh rise=1 targ v(vvdd) val=$&v95 rise=1
meas tran v_pre  find v(vvdd) at=14.9n
meas tran v_min  min v(vvdd) from=15n to=18n
meas tran q_draw integ i(vdraw) from=15n to=18n
meas tran i_peak min i(vdd) from=1n to=10n
meas tran i_off  avg i(vvddoff) from=15n to=20n
meas tran i_blk  avg i(vddoff) from=15n to=20n
let ramp_ns = t_ramp*1e9
let droop_mv = (v_pre - v_min)*1e3
let rail_mv = (vd - v_min)*1e3
let draw_pc = q_draw*1e12
let peak_ma = -i_peak*1e3
let off_ua = i_off*1e6
let blk_ua = -i_blk*1e6
echo "header.ramp_ns = $&ramp_ns"
echo "header.droop_mv = $&droop_mv"
echo "header.rail_drop_mv = $&rail_mv"
echo "header.draw_pc = $&draw_pc"
echo "header.inrush_ma = $&peak_ma"
echo "header.off_leak_ua = $&off_ua"
echo "header.block_leak_ua = $&blk_ua"
.endc

.end
