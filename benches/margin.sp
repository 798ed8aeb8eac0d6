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

* pins
vp_key0 p_key0_src 0 pwl(0.000n {vdd})
rp_key0 p_key0_src key0 1k
vp_key1 p_key1_src 0 pwl(0.000n {vdd})
rp_key1 p_key1_src key1 1k
vp_key2 p_key2_src 0 pwl(0.000n 0)
rp_key2 p_key2_src key2 1k
vp_key3 p_key3_src 0 pwl(0.000n 0)
rp_key3 p_key3_src key3 1k
vp_key4 p_key4_src 0 pwl(0.000n 0)
rp_key4 p_key4_src key4 1k
vp_key5 p_key5_src 0 pwl(0.000n 0)
rp_key5 p_key5_src key5 1k
vp_key6 p_key6_src 0 pwl(0.000n {vdd})
rp_key6 p_key6_src key6 1k
vp_key7 p_key7_src 0 pwl(0.000n {vdd})
rp_key7 p_key7_src key7 1k
vp_key8 p_key8_src 0 pwl(0.000n 0)
rp_key8 p_key8_src key8 1k
vp_key9 p_key9_src 0 pwl(0.000n {vdd})
rp_key9 p_key9_src key9 1k
vp_key10 p_key10_src 0 pwl(0.000n {vdd})
rp_key10 p_key10_src key10 1k
vp_key11 p_key11_src 0 pwl(0.000n 0)
rp_key11 p_key11_src key11 1k
vp_key12 p_key12_src 0 pwl(0.000n {vdd})
rp_key12 p_key12_src key12 1k
vp_key13 p_key13_src 0 pwl(0.000n 0)
rp_key13 p_key13_src key13 1k
vp_key14 p_key14_src 0 pwl(0.000n 0)
rp_key14 p_key14_src key14 1k
vp_key15 p_key15_src 0 pwl(0.000n {vdd} 1.200n {vdd} 1.280n 0)
rp_key15 p_key15_src key15 1k
vp_mask0 p_mask0_src 0 pwl(0.000n 0)
rp_mask0 p_mask0_src mask0 1k
vp_mask1 p_mask1_src 0 pwl(0.000n 0)
rp_mask1 p_mask1_src mask1 1k
vp_mask2 p_mask2_src 0 pwl(0.000n 0)
rp_mask2 p_mask2_src mask2 1k
vp_mask3 p_mask3_src 0 pwl(0.000n 0)
rp_mask3 p_mask3_src mask3 1k
vp_mask4 p_mask4_src 0 pwl(0.000n 0)
rp_mask4 p_mask4_src mask4 1k
vp_mask5 p_mask5_src 0 pwl(0.000n 0)
rp_mask5 p_mask5_src mask5 1k
vp_mask6 p_mask6_src 0 pwl(0.000n 0)
rp_mask6 p_mask6_src mask6 1k
vp_mask7 p_mask7_src 0 pwl(0.000n 0)
rp_mask7 p_mask7_src mask7 1k
vp_mask8 p_mask8_src 0 pwl(0.000n 0)
rp_mask8 p_mask8_src mask8 1k
vp_mask9 p_mask9_src 0 pwl(0.000n 0)
rp_mask9 p_mask9_src mask9 1k
vp_mask10 p_mask10_src 0 pwl(0.000n 0)
rp_mask10 p_mask10_src mask10 1k
vp_mask11 p_mask11_src 0 pwl(0.000n 0)
rp_mask11 p_mask11_src mask11 1k
vp_mask12 p_mask12_src 0 pwl(0.000n 0)
rp_mask12 p_mask12_src mask12 1k
vp_mask13 p_mask13_src 0 pwl(0.000n 0)
rp_mask13 p_mask13_src mask13 1k
vp_mask14 p_mask14_src 0 pwl(0.000n 0)
rp_mask14 p_mask14_src mask14 1k
vp_mask15 p_mask15_src 0 pwl(0.000n 0)
rp_mask15 p_mask15_src mask15 1k
vp_we p_we_src 0 pwl(0.000n 0)
rp_we p_we_src we 1k
vp_se p_se_src 0 pwl(0.000n {vdd})
rp_se p_se_src se 1k
vp_sleep p_sleep_src 0 pwl(0.000n 0)
rp_sleep p_sleep_src sleep 1k

* output loads: one kit gate input and 10 fF each
xl_match0 lo_match0 match0 vddb 0 sg13g2_inv_1
cl_match0 match0 0 10f
xl_match1 lo_match1 match1 vddb 0 sg13g2_inv_1
cl_match1 match1 0 10f
xl_ready lo_ready ready vddb 0 sg13g2_inv_1
cl_ready ready 0 10f

* the controller starts awake and ready with no search pending, and the header on
.ic v(xdut.xctrl.xsleep_flop.net5)=0 v(xdut.xctrl.xsleep_flop.net4)=0 v(xdut.xctrl.xsleep_flop.net6)={vdd} v(xdut.xctrl.xsleep_flop.net2)={vdd}
.ic v(xdut.xctrl.xsleep_flop.net1)={vdd} v(xdut.xctrl.xsleep_flop.clkneg)=0 v(xdut.xctrl.xsleep_flop.clkpos)={vdd}
.ic v(xdut.xctrl.xwait_stage_1__waited_flop.net5)={vdd} v(xdut.xctrl.xwait_stage_1__waited_flop.net4)={vdd} v(xdut.xctrl.xwait_stage_1__waited_flop.net6)=0 v(xdut.xctrl.xwait_stage_1__waited_flop.net2)=0
.ic v(xdut.xctrl.xwait_stage_1__waited_flop.net1)=0 v(xdut.xctrl.xwait_stage_1__waited_flop.Db)=0 v(xdut.xctrl.xwait_stage_1__waited_flop.clkneg)=0 v(xdut.xctrl.xwait_stage_1__waited_flop.clkpos)={vdd}
.ic v(xdut.xctrl.xready_flop.net5)={vdd} v(xdut.xctrl.xready_flop.net4)={vdd} v(xdut.xctrl.xready_flop.net6)=0 v(xdut.xctrl.xready_flop.net2)=0
.ic v(xdut.xctrl.xready_flop.net1)=0 v(xdut.xctrl.xready_flop.Db)=0 v(xdut.xctrl.xready_flop.clkneg)=0 v(xdut.xctrl.xready_flop.clkpos)={vdd}
.ic v(xdut.xctrl.xcapture_latch.qint)=0 v(xdut.xctrl.xcapture_latch.qint_b)={vdd} v(xdut.xctrl.xcapture_latch.GATE_B)=0 v(xdut.xctrl.xcapture_latch.GATE_BB)={vdd}
.ic v(xdut.xctrl.xsearch_gate.int_GATE)=0 v(xdut.xctrl.xsearch_gate.net1)={vdd} v(xdut.xctrl.xsearch_gate.net3)={vdd} v(xdut.xctrl.xsearch_gate.CLKB)=0 v(xdut.xctrl.xsearch_gate.CLKBB)={vdd}
.ic v(xdut.xctrl.xwrite_gate.int_GATE)=0 v(xdut.xctrl.xwrite_gate.net1)={vdd} v(xdut.xctrl.xwrite_gate.net3)={vdd} v(xdut.xctrl.xwrite_gate.CLKB)=0 v(xdut.xctrl.xwrite_gate.CLKBB)={vdd}
.ic v(xdut.xctrl.xgate_clock_gate.net4)=0 v(xdut.xctrl.xcapture_gate.B)={vdd}
.ic v(xdut.awake)={vdd} v(xdut.header_on)={vdd} v(ready)={vdd} v(xdut.clamp)=0 v(xdut.capture)=0 v(xdut.sp)=0 v(xdut.wp)=0
.ic v(xdut.xctrl._0_)={vdd} v(xdut.xctrl.flop_clock)={vdd} v(xdut.xctrl.gate_clock)={vdd} v(xdut.xctrl.net1)=0 v(xdut.xctrl.ready_next)={vdd}
.ic v(xdut.xctrl.search_clock)=0 v(xdut.xctrl.search_go)={vdd} v(xdut.xctrl.searched)=0 v(xdut.xctrl.sleep_q)=0 v(xdut.xctrl.wait_stage_1__waited_next)={vdd}
.ic v(xdut.xctrl.waited_1_)={vdd} v(xdut.xctrl.waited_n)=0 v(xdut.xctrl.write_clock)=0 v(xdut.xctrl.write_go)=0 v(xdut.xctrl.x_6_.net1)=0
.ic v(xdut.xctrl.xplace1.net1)={vdd} v(xdut.xctrl.xsearch_drive.net1)={vdd} v(xdut.xctrl.xwrite_drive.net1)={vdd}
.ic v(xdut.xhdr.g1)=0 v(xdut.xhdr.g2)={vdd} v(xdut.xhdr.hg)=0 v(xdut.vvdd)={vdd}
.ic v(vdd)={vdd} v(vddb)={vdd} v(ck_src)={vdd} v(vref_src)={vref}
.ic v(clk)={vdd} v(ck_in)={vdd} v(vref)={vref} v(xdut.xcref.1)={vref}
* output latches cleared; with clamp low they have no unique operating point
.ic v(xdut.xsense0.q0)=0 v(xdut.xsense0.qb0)={vdd} v(xdut.xsense0.q1)=0 v(xdut.xsense0.qb1)={vdd}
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

* trip forcing: open through the search run; in a trip run it holds the
* line until 0.2 ns before sae, so that the latch decides on a free line
vlevel0 level0 0 0
vlevel1 level1 0 0
vrelease release 0 pwl(0 0 1n 0)
sforce0 level0 xdut.ml0 release 0 forcing
sforce1 level1 xdut.ml1 release 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e13
.tran 0.01n 9.550n 0 0.2n

.control
save v(vdd) v(clk) v(xdut.ml0) v(xdut.ml1) v(xdut.sae) v(xdut.sl0) v(xdut.xsense0.out0) v(xdut.xsense0.outb0) v(xdut.xsense0.out1) v(xdut.xsense0.outb1)
run
let supply = mean(v(vdd))
let half = 0.5 * supply
let sense0 = 1e30
meas tran sense0 when v(xdut.sae)=0.5*supply rise=1 from=1.000n
let high0 = 1e30
meas tran high0 find v(xdut.ml0) at=$&sense0
let low0 = 1e30
meas tran low0 find v(xdut.ml1) at=$&sense0
let slfall0 = 1e30
meas tran slfall0 when v(xdut.sl0)=0.9*supply fall=1 from=1.000n
let s0out0 = 1e30
meas tran s0out0 find v(xdut.xsense0.out0) at=4.500n
let s0outb0 = 1e30
meas tran s0outb0 find v(xdut.xsense0.outb0) at=4.500n
let s0out1 = 1e30
meas tran s0out1 find v(xdut.xsense0.out1) at=4.500n
let s0outb1 = 1e30
meas tran s0outb1 find v(xdut.xsense0.outb1) at=4.500n
let sense1 = 1e30
meas tran sense1 when v(xdut.sae)=0.5*supply rise=1 from=6.000n
let high1 = 1e30
meas tran high1 find v(xdut.ml1) at=$&sense1
let low1 = 1e30
meas tran low1 find v(xdut.ml0) at=$&sense1
let slfall1 = 1e30
meas tran slfall1 when v(xdut.sl0)=0.9*supply fall=1 from=6.000n
let s1out0 = 1e30
meas tran s1out0 find v(xdut.xsense0.out0) at=9.500n
let s1outb0 = 1e30
meas tran s1outb0 find v(xdut.xsense0.outb0) at=9.500n
let s1out1 = 1e30
meas tran s1out1 find v(xdut.xsense0.out1) at=9.500n
let s1outb1 = 1e30
meas tran s1outb1 find v(xdut.xsense0.outb1) at=9.500n
let measured = 1
if sense0 ge 1e29
  echo "margin: measure sense0 failed"
  let measured = 0
  let void = no_such_vector
end
if high0 ge 1e29
  echo "margin: measure high0 failed"
  let measured = 0
  let void = no_such_vector
end
if low0 ge 1e29
  echo "margin: measure low0 failed"
  let measured = 0
  let void = no_such_vector
end
if slfall0 ge 1e29
  echo "margin: measure slfall0 failed"
  let measured = 0
  let void = no_such_vector
end
if s0out0 ge 1e29
  echo "margin: measure s0out0 failed"
  let measured = 0
  let void = no_such_vector
end
if s0outb0 ge 1e29
  echo "margin: measure s0outb0 failed"
  let measured = 0
  let void = no_such_vector
end
if s0out1 ge 1e29
  echo "margin: measure s0out1 failed"
  let measured = 0
  let void = no_such_vector
end
if s0outb1 ge 1e29
  echo "margin: measure s0outb1 failed"
  let measured = 0
  let void = no_such_vector
end
if sense1 ge 1e29
  echo "margin: measure sense1 failed"
  let measured = 0
  let void = no_such_vector
end
if high1 ge 1e29
  echo "margin: measure high1 failed"
  let measured = 0
  let void = no_such_vector
end
if low1 ge 1e29
  echo "margin: measure low1 failed"
  let measured = 0
  let void = no_such_vector
end
if slfall1 ge 1e29
  echo "margin: measure slfall1 failed"
  let measured = 0
  let void = no_such_vector
end
if s1out0 ge 1e29
  echo "margin: measure s1out0 failed"
  let measured = 0
  let void = no_such_vector
end
if s1outb0 ge 1e29
  echo "margin: measure s1outb0 failed"
  let measured = 0
  let void = no_such_vector
end
if s1out1 ge 1e29
  echo "margin: measure s1out1 failed"
  let measured = 0
  let void = no_such_vector
end
if s1outb1 ge 1e29
  echo "margin: measure s1outb1 failed"
  let measured = 0
  let void = no_such_vector
end

* decisions of the real searches: the matching line must read high
let decision_errors = 0
let decision_errors = decision_errors + ((s0out0 - s0outb0) lt 0.5 * supply)
let decision_errors = decision_errors + ((s0outb1 - s0out1) lt 0.5 * supply)
let decision_errors = decision_errors + ((s1out1 - s1outb1) lt 0.5 * supply)
let decision_errors = decision_errors + ((s1outb0 - s1out0) lt 0.5 * supply)

* first release from the sae of the search at E0, which a trip run shares;
* later ones from the sae of the trip run before
let release = sense0 - 0.2e-9
let release_off = release + 10e-12
* the search lines fall this long after sae
let searchline_lag_ps = ((slfall0 - sense0) + (slfall1 - sense1)) / 2 * 1e12
* every figure is kept in a variable, because each trip run opens a new plot
set high0 = "$&high0"
set low0 = "$&low0"
set high1 = "$&high1"
set low1 = "$&low1"
set half = "$&half"
set measured = "$&measured"
set supply = "$&supply"
set release = "$&release"
set release_off = "$&release_off"
set decision_errors = "$&decision_errors"
set searchline_lag_ps = "$&searchline_lag_ps"

* trip point of each latch by bisection on the released level, both
* latches in the same runs; se low, so that E0 is an idle cycle. They sense
* at the falling edge after E0, as the search run does, because a trip run
* cut to sense 0.8 ns after E0 tripped about 140 mV high.
alter @vp_se[pwl] = [ 0 0 1n 0 ]
set lo0 = 0.45
set hi0 = 0.85
set losense0 = 0.45
set hisense0 = 0.85
set lo1 = 0.45
set hi1 = 0.85
set losense1 = 0.45
set hisense1 = 0.85
repeat 5
  alter @vrelease[pwl] = [ 0 1 $release 1 $release_off 0 ]
  let mid0 = ($lo0 + $hi0) / 2
  set mid0 = "$&mid0"
  alter vlevel0 dc = $mid0
  let mid1 = ($lo1 + $hi1) / 2
  set mid1 = "$&mid1"
  alter vlevel1 dc = $mid1
  tran 0.01n 4.550n 0 0.2n uic
  let tsense = 1e30
  meas tran tsense when v(xdut.sae)=$half rise=1 from=3.300n
  if tsense ge 1e29
    echo "margin: no sae in a trip run"
    set measured = 0
    let void = no_such_vector
  end
  let lead = tsense - $release
  set release_lead_ps = "$&lead"
  let release = tsense - 0.2e-9
  let release_off = release + 10e-12
  set release = "$&release"
  set release_off = "$&release_off"
  let atsense0 = 1e30
  meas tran atsense0 find v(xdut.ml0) at=$&tsense
  let out0 = 1e30
  meas tran out0 find v(xdut.xsense0.out0) at=4.500n
  let outb0 = 1e30
  meas tran outb0 find v(xdut.xsense0.outb0) at=4.500n
  let atsense1 = 1e30
  meas tran atsense1 find v(xdut.ml1) at=$&tsense
  let out1 = 1e30
  meas tran out1 find v(xdut.xsense0.out1) at=4.500n
  let outb1 = 1e30
  meas tran outb1 find v(xdut.xsense0.outb1) at=4.500n
  let decided0 = out0 - outb0
  if (out0 ge 1e29) or (outb0 ge 1e29) or (atsense0 ge 1e29)
    echo "margin: latch 0 not measured in a trip run"
    set measured = 0
    let void = no_such_vector
  else
    set sensed0 = "$&atsense0"
    if decided0 gt 0
      set hi0 = "$mid0"
      set hisense0 = "$sensed0"
    else
      set lo0 = "$mid0"
      set losense0 = "$sensed0"
    end
  end
  let decided1 = out1 - outb1
  if (out1 ge 1e29) or (outb1 ge 1e29) or (atsense1 ge 1e29)
    echo "margin: latch 1 not measured in a trip run"
    set measured = 0
    let void = no_such_vector
  else
    set sensed1 = "$&atsense1"
    if decided1 gt 0
      set hi1 = "$mid1"
      set hisense1 = "$sensed1"
    else
      set lo1 = "$mid1"
      set losense1 = "$sensed1"
    end
  end
end
* the trip is the line's level at sense enable, as the margins read it
let trip0 = ($losense0 + $hisense0) / 2
set trip0 = "$&trip0"
let trip1 = ($losense1 + $hisense1) / 2
set trip1 = "$&trip1"
* a trip at either end of the search range was never bracketed
if ($lo0 le 0.4501) or ($hi0 ge 0.8499)
  echo "margin: the trip of line 0 lies outside 0.45 V to 0.85 V"
  set measured = 0
  let void = no_such_vector
end
if ($lo1 le 0.4501) or ($hi1 ge 0.8499)
  echo "margin: the trip of line 1 lies outside 0.45 V to 0.85 V"
  set measured = 0
  let void = no_such_vector
end
let a = $trip1 - $low0
let b = $trip0 - $low1
let mismatch_mv = ((a lt b) ? a : b) * 1e3
let a = $high0 - $trip0
let b = $high1 - $trip1
let match_mv = ((a lt b) ? a : b) * 1e3
let trip0_mv = $trip0 * 1e3
let trip1_mv = $trip1 * 1e3
let decision_errors = $decision_errors
let release_lead_ps = $release_lead_ps * 1e12
let searchline_lag_ps = $searchline_lag_ps
let measured = $measured
if measured gt 0
  echo "mismatch_mv = $&mismatch_mv"
  echo "match_mv = $&match_mv"
  echo "trip0_mv = $&trip0_mv"
  echo "trip1_mv = $&trip1_mv"
  echo "decision_errors = $&decision_errors"
  echo "release_lead_ps = $&release_lead_ps"
  echo "searchline_lag_ps = $&searchline_lag_ps"
end
.endc
.end
