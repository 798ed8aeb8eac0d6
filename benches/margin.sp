Demkey sense margin bench, two-row slice

* macro and its netlists
.include $ROOT/spice/demkey_slice.spice
.include $ROOT/spice/tcam_loadrow.spice
.include $ROOT/spice/tcam_row.spice
.include $ROOT/build/controller/demkey_controller.spice

* supplies; bench cells have their own so that vmacro reads the macro alone
vmacro vdd 0 {vdd}
vbench vddb 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* bench clock
vclk ck_src 0 pwl(0.000n {vdd} 0.450n {vdd} 0.550n 0 0.950n 0 1.050n {vdd} 3.450n {vdd} 3.550n 0 5.950n 0 6.050n {vdd}) r=1.050n
rclk ck_src ck_in 1k
xclkpin clk ck_in vddb 0 sg13g2_buf_8
xclkb0 bclk0 ck_in vddb 0 sg13g2_buf_8
xclkb1 bclk1 ck_in vddb 0 sg13g2_buf_8
xclkb2 bclk2 ck_in vddb 0 sg13g2_buf_8
xclkb3 bclk3 ck_in vddb 0 sg13g2_buf_8

* launch flops, cleared before the first edge so that every pin starts low
vrst rst_src 0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst rst_src rstb 1k
vd_key0 d_key0_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key0 d_key0_src d_key0 1k
xf_key0 key0 qn_key0 bclk0 d_key0 rstb vddb 0 sg13g2_dfrbp_1
vd_key1 d_key1_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key1 d_key1_src d_key1 1k
xf_key1 key1 qn_key1 bclk1 d_key1 rstb vddb 0 sg13g2_dfrbp_1
vd_key2 d_key2_src 0 pwl(0.000n 0)
rd_key2 d_key2_src d_key2 1k
xf_key2 key2 qn_key2 bclk2 d_key2 rstb vddb 0 sg13g2_dfrbp_1
vd_key3 d_key3_src 0 pwl(0.000n 0)
rd_key3 d_key3_src d_key3 1k
xf_key3 key3 qn_key3 bclk3 d_key3 rstb vddb 0 sg13g2_dfrbp_1
vd_key4 d_key4_src 0 pwl(0.000n 0)
rd_key4 d_key4_src d_key4 1k
xf_key4 key4 qn_key4 bclk0 d_key4 rstb vddb 0 sg13g2_dfrbp_1
vd_key5 d_key5_src 0 pwl(0.000n 0)
rd_key5 d_key5_src d_key5 1k
xf_key5 key5 qn_key5 bclk1 d_key5 rstb vddb 0 sg13g2_dfrbp_1
vd_key6 d_key6_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key6 d_key6_src d_key6 1k
xf_key6 key6 qn_key6 bclk2 d_key6 rstb vddb 0 sg13g2_dfrbp_1
vd_key7 d_key7_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key7 d_key7_src d_key7 1k
xf_key7 key7 qn_key7 bclk3 d_key7 rstb vddb 0 sg13g2_dfrbp_1
vd_key8 d_key8_src 0 pwl(0.000n 0)
rd_key8 d_key8_src d_key8 1k
xf_key8 key8 qn_key8 bclk0 d_key8 rstb vddb 0 sg13g2_dfrbp_1
vd_key9 d_key9_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key9 d_key9_src d_key9 1k
xf_key9 key9 qn_key9 bclk1 d_key9 rstb vddb 0 sg13g2_dfrbp_1
vd_key10 d_key10_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key10 d_key10_src d_key10 1k
xf_key10 key10 qn_key10 bclk2 d_key10 rstb vddb 0 sg13g2_dfrbp_1
vd_key11 d_key11_src 0 pwl(0.000n 0)
rd_key11 d_key11_src d_key11 1k
xf_key11 key11 qn_key11 bclk3 d_key11 rstb vddb 0 sg13g2_dfrbp_1
vd_key12 d_key12_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_key12 d_key12_src d_key12 1k
xf_key12 key12 qn_key12 bclk0 d_key12 rstb vddb 0 sg13g2_dfrbp_1
vd_key13 d_key13_src 0 pwl(0.000n 0)
rd_key13 d_key13_src d_key13 1k
xf_key13 key13 qn_key13 bclk1 d_key13 rstb vddb 0 sg13g2_dfrbp_1
vd_key14 d_key14_src 0 pwl(0.000n 0)
rd_key14 d_key14_src d_key14 1k
xf_key14 key14 qn_key14 bclk2 d_key14 rstb vddb 0 sg13g2_dfrbp_1
vd_key15 d_key15_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd} 14.000n {vdd} 14.100n 0)
rd_key15 d_key15_src d_key15 1k
xf_key15 key15 qn_key15 bclk3 d_key15 rstb vddb 0 sg13g2_dfrbp_1
vd_mask0 d_mask0_src 0 pwl(0.000n 0)
rd_mask0 d_mask0_src d_mask0 1k
xf_mask0 mask0 qn_mask0 bclk0 d_mask0 rstb vddb 0 sg13g2_dfrbp_1
vd_mask1 d_mask1_src 0 pwl(0.000n 0)
rd_mask1 d_mask1_src d_mask1 1k
xf_mask1 mask1 qn_mask1 bclk1 d_mask1 rstb vddb 0 sg13g2_dfrbp_1
vd_mask2 d_mask2_src 0 pwl(0.000n 0)
rd_mask2 d_mask2_src d_mask2 1k
xf_mask2 mask2 qn_mask2 bclk2 d_mask2 rstb vddb 0 sg13g2_dfrbp_1
vd_mask3 d_mask3_src 0 pwl(0.000n 0)
rd_mask3 d_mask3_src d_mask3 1k
xf_mask3 mask3 qn_mask3 bclk3 d_mask3 rstb vddb 0 sg13g2_dfrbp_1
vd_mask4 d_mask4_src 0 pwl(0.000n 0)
rd_mask4 d_mask4_src d_mask4 1k
xf_mask4 mask4 qn_mask4 bclk0 d_mask4 rstb vddb 0 sg13g2_dfrbp_1
vd_mask5 d_mask5_src 0 pwl(0.000n 0)
rd_mask5 d_mask5_src d_mask5 1k
xf_mask5 mask5 qn_mask5 bclk1 d_mask5 rstb vddb 0 sg13g2_dfrbp_1
vd_mask6 d_mask6_src 0 pwl(0.000n 0)
rd_mask6 d_mask6_src d_mask6 1k
xf_mask6 mask6 qn_mask6 bclk2 d_mask6 rstb vddb 0 sg13g2_dfrbp_1
vd_mask7 d_mask7_src 0 pwl(0.000n 0)
rd_mask7 d_mask7_src d_mask7 1k
xf_mask7 mask7 qn_mask7 bclk3 d_mask7 rstb vddb 0 sg13g2_dfrbp_1
vd_mask8 d_mask8_src 0 pwl(0.000n 0)
rd_mask8 d_mask8_src d_mask8 1k
xf_mask8 mask8 qn_mask8 bclk0 d_mask8 rstb vddb 0 sg13g2_dfrbp_1
vd_mask9 d_mask9_src 0 pwl(0.000n 0)
rd_mask9 d_mask9_src d_mask9 1k
xf_mask9 mask9 qn_mask9 bclk1 d_mask9 rstb vddb 0 sg13g2_dfrbp_1
vd_mask10 d_mask10_src 0 pwl(0.000n 0)
rd_mask10 d_mask10_src d_mask10 1k
xf_mask10 mask10 qn_mask10 bclk2 d_mask10 rstb vddb 0 sg13g2_dfrbp_1
vd_mask11 d_mask11_src 0 pwl(0.000n 0)
rd_mask11 d_mask11_src d_mask11 1k
xf_mask11 mask11 qn_mask11 bclk3 d_mask11 rstb vddb 0 sg13g2_dfrbp_1
vd_mask12 d_mask12_src 0 pwl(0.000n 0)
rd_mask12 d_mask12_src d_mask12 1k
xf_mask12 mask12 qn_mask12 bclk0 d_mask12 rstb vddb 0 sg13g2_dfrbp_1
vd_mask13 d_mask13_src 0 pwl(0.000n 0)
rd_mask13 d_mask13_src d_mask13 1k
xf_mask13 mask13 qn_mask13 bclk1 d_mask13 rstb vddb 0 sg13g2_dfrbp_1
vd_mask14 d_mask14_src 0 pwl(0.000n 0)
rd_mask14 d_mask14_src d_mask14 1k
xf_mask14 mask14 qn_mask14 bclk2 d_mask14 rstb vddb 0 sg13g2_dfrbp_1
vd_mask15 d_mask15_src 0 pwl(0.000n 0)
rd_mask15 d_mask15_src d_mask15 1k
xf_mask15 mask15 qn_mask15 bclk3 d_mask15 rstb vddb 0 sg13g2_dfrbp_1
vd_we d_we_src 0 pwl(0.000n 0)
rd_we d_we_src d_we 1k
xf_we we qn_we bclk0 d_we rstb vddb 0 sg13g2_dfrbp_1
vd_se d_se_src 0 pwl(0.000n 0 9.000n 0 9.100n {vdd})
rd_se d_se_src d_se 1k
xf_se se qn_se bclk1 d_se rstb vddb 0 sg13g2_dfrbp_1
vd_sleep d_sleep_src 0 pwl(0.000n {vdd})
rd_sleep d_sleep_src d_sleep 1k
xf_sleep q_sleep sleep bclk2 d_sleep rstb vddb 0 sg13g2_dfrbp_1

* output loads: one flop D pin and 10 fF each
xl_match0 lq_match0 lqn_match0 bclk0 match0 rstb vddb 0 sg13g2_dfrbp_1
cl_match0 match0 0 10f
xl_match1 lq_match1 lqn_match1 bclk1 match1 rstb vddb 0 sg13g2_dfrbp_1
cl_match1 match1 0 10f
xl_ready lq_ready lqn_ready bclk2 ready rstb vddb 0 sg13g2_dfrbp_1
cl_ready ready 0 10f

* the controller starts in its sleep state, as after a long sleep: master and
* slave of the sleep flop hold 1, which clears every other flop
.ic v(xdut.xctrl.xsleep_flop.net6)=0 v(xdut.xctrl.xsleep_flop.net4)={vdd} v(xdut.xctrl.xsleep_flop.net5)={vdd} v(xdut.xctrl.xsleep_flop.net2)=0
* idle lines as a starting point for the operating point
.nodeset v(xdut.ml0)={vdd} v(xdut.ml1)={vdd} v(xdut.sl0)=0 v(xdut.sl1)=0 v(xdut.sl2)=0 v(xdut.sl3)=0 v(xdut.sl4)=0 v(xdut.sl5)=0
.nodeset v(xdut.sl6)=0 v(xdut.sl7)=0 v(xdut.sl8)=0 v(xdut.sl9)=0 v(xdut.sl10)=0 v(xdut.sl11)=0 v(xdut.sl12)=0 v(xdut.sl13)=0
.nodeset v(xdut.sl14)=0 v(xdut.sl15)=0 v(xdut.slb0)=0 v(xdut.slb1)=0 v(xdut.slb2)=0 v(xdut.slb3)=0 v(xdut.slb4)=0 v(xdut.slb5)=0
.nodeset v(xdut.slb6)=0 v(xdut.slb7)=0 v(xdut.slb8)=0 v(xdut.slb9)=0 v(xdut.slb10)=0 v(xdut.slb11)=0 v(xdut.slb12)=0 v(xdut.slb13)=0
.nodeset v(xdut.slb14)=0 v(xdut.slb15)=0

* macro
xdut clk key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14
+ mask15 we se sleep vref match0 match1 ready vdd 0 demkey_slice

.ic v(xdut.xrow0.xcell0.d0)=0 v(xdut.xrow0.xcell0.d0b)={vdd} v(xdut.xrow0.xcell0.d1)={vdd} v(xdut.xrow0.xcell0.d1b)=0
.ic v(xdut.xrow0.xcell1.d0)=0 v(xdut.xrow0.xcell1.d0b)={vdd} v(xdut.xrow0.xcell1.d1)={vdd} v(xdut.xrow0.xcell1.d1b)=0
.ic v(xdut.xrow0.xcell2.d0)={vdd} v(xdut.xrow0.xcell2.d0b)=0 v(xdut.xrow0.xcell2.d1)=0 v(xdut.xrow0.xcell2.d1b)={vdd}
.ic v(xdut.xrow0.xcell3.d0)={vdd} v(xdut.xrow0.xcell3.d0b)=0 v(xdut.xrow0.xcell3.d1)=0 v(xdut.xrow0.xcell3.d1b)={vdd}
.ic v(xdut.xrow0.xcell4.d0)={vdd} v(xdut.xrow0.xcell4.d0b)=0 v(xdut.xrow0.xcell4.d1)=0 v(xdut.xrow0.xcell4.d1b)={vdd}
.ic v(xdut.xrow0.xcell5.d0)={vdd} v(xdut.xrow0.xcell5.d0b)=0 v(xdut.xrow0.xcell5.d1)=0 v(xdut.xrow0.xcell5.d1b)={vdd}
.ic v(xdut.xrow0.xcell6.d0)=0 v(xdut.xrow0.xcell6.d0b)={vdd} v(xdut.xrow0.xcell6.d1)={vdd} v(xdut.xrow0.xcell6.d1b)=0
.ic v(xdut.xrow0.xcell7.d0)=0 v(xdut.xrow0.xcell7.d0b)={vdd} v(xdut.xrow0.xcell7.d1)={vdd} v(xdut.xrow0.xcell7.d1b)=0
.ic v(xdut.xrow0.xcell8.d0)={vdd} v(xdut.xrow0.xcell8.d0b)=0 v(xdut.xrow0.xcell8.d1)=0 v(xdut.xrow0.xcell8.d1b)={vdd}
.ic v(xdut.xrow0.xcell9.d0)=0 v(xdut.xrow0.xcell9.d0b)={vdd} v(xdut.xrow0.xcell9.d1)={vdd} v(xdut.xrow0.xcell9.d1b)=0
.ic v(xdut.xrow0.xcell10.d0)=0 v(xdut.xrow0.xcell10.d0b)={vdd} v(xdut.xrow0.xcell10.d1)={vdd} v(xdut.xrow0.xcell10.d1b)=0
.ic v(xdut.xrow0.xcell11.d0)={vdd} v(xdut.xrow0.xcell11.d0b)=0 v(xdut.xrow0.xcell11.d1)=0 v(xdut.xrow0.xcell11.d1b)={vdd}
.ic v(xdut.xrow0.xcell12.d0)=0 v(xdut.xrow0.xcell12.d0b)={vdd} v(xdut.xrow0.xcell12.d1)={vdd} v(xdut.xrow0.xcell12.d1b)=0
.ic v(xdut.xrow0.xcell13.d0)={vdd} v(xdut.xrow0.xcell13.d0b)=0 v(xdut.xrow0.xcell13.d1)=0 v(xdut.xrow0.xcell13.d1b)={vdd}
.ic v(xdut.xrow0.xcell14.d0)={vdd} v(xdut.xrow0.xcell14.d0b)=0 v(xdut.xrow0.xcell14.d1)=0 v(xdut.xrow0.xcell14.d1b)={vdd}
.ic v(xdut.xrow0.xcell15.d0)=0 v(xdut.xrow0.xcell15.d0b)={vdd} v(xdut.xrow0.xcell15.d1)={vdd} v(xdut.xrow0.xcell15.d1b)=0
.ic v(xdut.xrow1.xcell0.d0)=0 v(xdut.xrow1.xcell0.d0b)={vdd} v(xdut.xrow1.xcell0.d1)={vdd} v(xdut.xrow1.xcell0.d1b)=0
.ic v(xdut.xrow1.xcell1.d0)=0 v(xdut.xrow1.xcell1.d0b)={vdd} v(xdut.xrow1.xcell1.d1)={vdd} v(xdut.xrow1.xcell1.d1b)=0
.ic v(xdut.xrow1.xcell2.d0)={vdd} v(xdut.xrow1.xcell2.d0b)=0 v(xdut.xrow1.xcell2.d1)=0 v(xdut.xrow1.xcell2.d1b)={vdd}
.ic v(xdut.xrow1.xcell3.d0)={vdd} v(xdut.xrow1.xcell3.d0b)=0 v(xdut.xrow1.xcell3.d1)=0 v(xdut.xrow1.xcell3.d1b)={vdd}
.ic v(xdut.xrow1.xcell4.d0)={vdd} v(xdut.xrow1.xcell4.d0b)=0 v(xdut.xrow1.xcell4.d1)=0 v(xdut.xrow1.xcell4.d1b)={vdd}
.ic v(xdut.xrow1.xcell5.d0)={vdd} v(xdut.xrow1.xcell5.d0b)=0 v(xdut.xrow1.xcell5.d1)=0 v(xdut.xrow1.xcell5.d1b)={vdd}
.ic v(xdut.xrow1.xcell6.d0)=0 v(xdut.xrow1.xcell6.d0b)={vdd} v(xdut.xrow1.xcell6.d1)={vdd} v(xdut.xrow1.xcell6.d1b)=0
.ic v(xdut.xrow1.xcell7.d0)=0 v(xdut.xrow1.xcell7.d0b)={vdd} v(xdut.xrow1.xcell7.d1)={vdd} v(xdut.xrow1.xcell7.d1b)=0
.ic v(xdut.xrow1.xcell8.d0)={vdd} v(xdut.xrow1.xcell8.d0b)=0 v(xdut.xrow1.xcell8.d1)=0 v(xdut.xrow1.xcell8.d1b)={vdd}
.ic v(xdut.xrow1.xcell9.d0)=0 v(xdut.xrow1.xcell9.d0b)={vdd} v(xdut.xrow1.xcell9.d1)={vdd} v(xdut.xrow1.xcell9.d1b)=0
.ic v(xdut.xrow1.xcell10.d0)=0 v(xdut.xrow1.xcell10.d0b)={vdd} v(xdut.xrow1.xcell10.d1)={vdd} v(xdut.xrow1.xcell10.d1b)=0
.ic v(xdut.xrow1.xcell11.d0)={vdd} v(xdut.xrow1.xcell11.d0b)=0 v(xdut.xrow1.xcell11.d1)=0 v(xdut.xrow1.xcell11.d1b)={vdd}
.ic v(xdut.xrow1.xcell12.d0)=0 v(xdut.xrow1.xcell12.d0b)={vdd} v(xdut.xrow1.xcell12.d1)={vdd} v(xdut.xrow1.xcell12.d1b)=0
.ic v(xdut.xrow1.xcell13.d0)={vdd} v(xdut.xrow1.xcell13.d0b)=0 v(xdut.xrow1.xcell13.d1)=0 v(xdut.xrow1.xcell13.d1b)={vdd}
.ic v(xdut.xrow1.xcell14.d0)={vdd} v(xdut.xrow1.xcell14.d0b)=0 v(xdut.xrow1.xcell14.d1)=0 v(xdut.xrow1.xcell14.d1b)={vdd}
.ic v(xdut.xrow1.xcell15.d0)={vdd} v(xdut.xrow1.xcell15.d0b)=0 v(xdut.xrow1.xcell15.d1)=0 v(xdut.xrow1.xcell15.d1b)={vdd}
.ic v(xdut.vvdd)={vdd}

* trip forcing, open during the search run
.param force0=1e12 force1=1e12 level0=0 level1=0
vlevel0 level0 0 {level0}
vlevel1 level1 0 {level1}
rforce0 level0 xdut.ml0 {force0}
rforce1 level1 xdut.ml1 {force1}
.tran 0.01n 24.500n 0 0.2n

.control
save v(vdd) v(xdut.ml0) v(xdut.ml1) v(xdut.sae) v(match0) v(match1)
run
meas tran sense3 when v(xdut.sae)=0.5*{vdd} rise=1 from=16.000n
meas tran high3 find v(xdut.ml0) at=$&sense3
meas tran low3 find v(xdut.ml1) at=$&sense3
meas tran sense4 when v(xdut.sae)=0.5*{vdd} rise=1 from=21.000n
meas tran high4 find v(xdut.ml1) at=$&sense4
meas tran low4 find v(xdut.ml0) at=$&sense4
* every figure is kept in a variable, because each trip run opens a new plot
set high3 = "$&high3"
set low3 = "$&low3"
set high4 = "$&high4"
set low4 = "$&low4"
let half = v(vdd)[1] / 2
set half = "$&half"

* trip point of each latch by bisection, both latches in the same runs
alterparam force0 = 1
alterparam force1 = 1
set lo0 = 0.45
set hi0 = 0.85
set lo1 = 0.45
set hi1 = 0.85
repeat 6
  let mid0 = ($lo0 + $hi0) / 2
  set mid0 = "$&mid0"
  alterparam level0 = $mid0
  let mid1 = ($lo1 + $hi1) / 2
  set mid1 = "$&mid1"
  alterparam level1 = $mid1
  reset
  tran 0.01n 5.0n 0 0.2n
  meas tran decided0 find v(xdut.xsense0.out0) at=4.8n
  if decided0 gt $half
    set hi0 = "$mid0"
  else
    set lo0 = "$mid0"
  end
  meas tran decided1 find v(xdut.xsense0.out1) at=4.8n
  if decided1 gt $half
    set hi1 = "$mid1"
  else
    set lo1 = "$mid1"
  end
end
let trip0 = ($lo0 + $hi0) / 2
set trip0 = "$&trip0"
let trip1 = ($lo1 + $hi1) / 2
set trip1 = "$&trip1"
* a trip at either end of the search range was never bracketed
if ($lo0 le 0.4501) or ($hi0 ge 0.8499)
  echo "margin: the trip of line 0 lies outside 0.45 V to 0.85 V"
  let void = no_such_vector
end
if ($lo1 le 0.4501) or ($hi1 ge 0.8499)
  echo "margin: the trip of line 1 lies outside 0.45 V to 0.85 V"
  let void = no_such_vector
end
let a = $trip1 - $low3
let b = $trip0 - $low4
let mismatch_mv = ((a lt b) ? a : b) * 1e3
let a = $high3 - $trip0
let b = $high4 - $trip1
let match_mv = ((a lt b) ? a : b) * 1e3
let trip0_mv = $trip0 * 1e3
let trip1_mv = $trip1 * 1e3
echo "mismatch_mv = $&mismatch_mv"
echo "match_mv = $&match_mv"
echo "trip0_mv = $&trip0_mv"
echo "trip1_mv = $&trip1_mv"
.endc
.end
