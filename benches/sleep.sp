Demkey sleep current bench, whole macro asleep

* macro and its netlists
.include $ROOT/spice/demkey.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/tcam_row.spice
.include $ROOT/build/controller/demkey_controller.spice

* supplies; bench cells have their own so that vmacro reads the macro alone
vmacro vdd 0 {vdd}
vbench vddb 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* bench clock
vclk ck_src 0 pwl(0.000n {vdd} 0.450n {vdd} 0.550n 0 0.950n 0 1.050n {vdd} 3.450n {vdd} 3.550n 0 5.950n 0 6.050n {vdd} 8.450n {vdd} 8.550n 0 10.950n 0 11.050n {vdd} 13.450n {vdd} 13.550n 0 10015.950n 0 10016.050n {vdd} 10018.450n {vdd} 10018.550n 0 10020.950n 0 10021.050n {vdd} 10023.450n {vdd} 10023.550n 0 10025.950n 0 10026.050n {vdd} 10028.450n {vdd} 10028.550n 0 10030.950n 0 10031.050n {vdd} 10033.450n {vdd} 10033.550n 0 10035.950n 0 10036.050n {vdd} 10038.450n {vdd} 10038.550n 0 10040.950n 0 10041.050n {vdd} 10043.450n {vdd} 10043.550n 0 10045.950n 0 10046.050n {vdd} 10048.450n {vdd} 10048.550n 0 10050.950n 0 10051.050n {vdd} 10053.450n {vdd} 10053.550n 0 10055.950n 0 10056.050n {vdd} 10058.450n {vdd} 10058.550n 0 10060.950n 0 10061.050n {vdd} 10063.450n {vdd} 10063.550n 0 10065.950n 0 10066.050n {vdd} 10068.450n {vdd} 10068.550n 0 10070.950n 0 10071.050n {vdd} 10073.450n {vdd} 10073.550n 0)
rclk ck_src ck_in 1k
xclkpin clk ck_in vddb 0 sg13g2_buf_8

* pins
vp_key0 p_key0_src 0 pwl(0.000n 0)
rp_key0 p_key0_src key0 1k
vp_key1 p_key1_src 0 pwl(0.000n 0)
rp_key1 p_key1_src key1 1k
vp_key2 p_key2_src 0 pwl(0.000n 0)
rp_key2 p_key2_src key2 1k
vp_key3 p_key3_src 0 pwl(0.000n 0)
rp_key3 p_key3_src key3 1k
vp_key4 p_key4_src 0 pwl(0.000n 0)
rp_key4 p_key4_src key4 1k
vp_key5 p_key5_src 0 pwl(0.000n 0)
rp_key5 p_key5_src key5 1k
vp_key6 p_key6_src 0 pwl(0.000n 0)
rp_key6 p_key6_src key6 1k
vp_key7 p_key7_src 0 pwl(0.000n 0)
rp_key7 p_key7_src key7 1k
vp_key8 p_key8_src 0 pwl(0.000n 0)
rp_key8 p_key8_src key8 1k
vp_key9 p_key9_src 0 pwl(0.000n 0)
rp_key9 p_key9_src key9 1k
vp_key10 p_key10_src 0 pwl(0.000n 0)
rp_key10 p_key10_src key10 1k
vp_key11 p_key11_src 0 pwl(0.000n 0)
rp_key11 p_key11_src key11 1k
vp_key12 p_key12_src 0 pwl(0.000n 0)
rp_key12 p_key12_src key12 1k
vp_key13 p_key13_src 0 pwl(0.000n 0)
rp_key13 p_key13_src key13 1k
vp_key14 p_key14_src 0 pwl(0.000n 0)
rp_key14 p_key14_src key14 1k
vp_key15 p_key15_src 0 pwl(0.000n 0)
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
vp_wvalue0 p_wvalue0_src 0 pwl(0.000n 0)
rp_wvalue0 p_wvalue0_src wvalue0 1k
vp_wvalue1 p_wvalue1_src 0 pwl(0.000n 0)
rp_wvalue1 p_wvalue1_src wvalue1 1k
vp_wvalue2 p_wvalue2_src 0 pwl(0.000n 0)
rp_wvalue2 p_wvalue2_src wvalue2 1k
vp_wvalue3 p_wvalue3_src 0 pwl(0.000n 0)
rp_wvalue3 p_wvalue3_src wvalue3 1k
vp_wvalue4 p_wvalue4_src 0 pwl(0.000n 0)
rp_wvalue4 p_wvalue4_src wvalue4 1k
vp_wvalue5 p_wvalue5_src 0 pwl(0.000n 0)
rp_wvalue5 p_wvalue5_src wvalue5 1k
vp_wvalue6 p_wvalue6_src 0 pwl(0.000n 0)
rp_wvalue6 p_wvalue6_src wvalue6 1k
vp_wvalue7 p_wvalue7_src 0 pwl(0.000n 0)
rp_wvalue7 p_wvalue7_src wvalue7 1k
vp_wvalue8 p_wvalue8_src 0 pwl(0.000n 0)
rp_wvalue8 p_wvalue8_src wvalue8 1k
vp_wvalue9 p_wvalue9_src 0 pwl(0.000n 0)
rp_wvalue9 p_wvalue9_src wvalue9 1k
vp_wvalue10 p_wvalue10_src 0 pwl(0.000n 0)
rp_wvalue10 p_wvalue10_src wvalue10 1k
vp_wvalue11 p_wvalue11_src 0 pwl(0.000n 0)
rp_wvalue11 p_wvalue11_src wvalue11 1k
vp_wvalue12 p_wvalue12_src 0 pwl(0.000n 0)
rp_wvalue12 p_wvalue12_src wvalue12 1k
vp_wvalue13 p_wvalue13_src 0 pwl(0.000n 0)
rp_wvalue13 p_wvalue13_src wvalue13 1k
vp_wvalue14 p_wvalue14_src 0 pwl(0.000n 0)
rp_wvalue14 p_wvalue14_src wvalue14 1k
vp_wvalue15 p_wvalue15_src 0 pwl(0.000n 0)
rp_wvalue15 p_wvalue15_src wvalue15 1k
vp_wcare0 p_wcare0_src 0 pwl(0.000n 0)
rp_wcare0 p_wcare0_src wcare0 1k
vp_wcare1 p_wcare1_src 0 pwl(0.000n 0)
rp_wcare1 p_wcare1_src wcare1 1k
vp_wcare2 p_wcare2_src 0 pwl(0.000n 0)
rp_wcare2 p_wcare2_src wcare2 1k
vp_wcare3 p_wcare3_src 0 pwl(0.000n 0)
rp_wcare3 p_wcare3_src wcare3 1k
vp_wcare4 p_wcare4_src 0 pwl(0.000n 0)
rp_wcare4 p_wcare4_src wcare4 1k
vp_wcare5 p_wcare5_src 0 pwl(0.000n 0)
rp_wcare5 p_wcare5_src wcare5 1k
vp_wcare6 p_wcare6_src 0 pwl(0.000n 0)
rp_wcare6 p_wcare6_src wcare6 1k
vp_wcare7 p_wcare7_src 0 pwl(0.000n 0)
rp_wcare7 p_wcare7_src wcare7 1k
vp_wcare8 p_wcare8_src 0 pwl(0.000n 0)
rp_wcare8 p_wcare8_src wcare8 1k
vp_wcare9 p_wcare9_src 0 pwl(0.000n 0)
rp_wcare9 p_wcare9_src wcare9 1k
vp_wcare10 p_wcare10_src 0 pwl(0.000n 0)
rp_wcare10 p_wcare10_src wcare10 1k
vp_wcare11 p_wcare11_src 0 pwl(0.000n 0)
rp_wcare11 p_wcare11_src wcare11 1k
vp_wcare12 p_wcare12_src 0 pwl(0.000n 0)
rp_wcare12 p_wcare12_src wcare12 1k
vp_wcare13 p_wcare13_src 0 pwl(0.000n 0)
rp_wcare13 p_wcare13_src wcare13 1k
vp_wcare14 p_wcare14_src 0 pwl(0.000n 0)
rp_wcare14 p_wcare14_src wcare14 1k
vp_wcare15 p_wcare15_src 0 pwl(0.000n 0)
rp_wcare15 p_wcare15_src wcare15 1k
vp_waddr0 p_waddr0_src 0 pwl(0.000n 0)
rp_waddr0 p_waddr0_src waddr0 1k
vp_waddr1 p_waddr1_src 0 pwl(0.000n 0)
rp_waddr1 p_waddr1_src waddr1 1k
vp_waddr2 p_waddr2_src 0 pwl(0.000n 0)
rp_waddr2 p_waddr2_src waddr2 1k
vp_waddr3 p_waddr3_src 0 pwl(0.000n 0)
rp_waddr3 p_waddr3_src waddr3 1k
vp_we p_we_src 0 pwl(0.000n 0)
rp_we p_we_src we 1k
vp_se p_se_src 0 pwl(0.000n 0)
rp_se p_se_src se 1k
vp_sleep p_sleep_src 0 pwl(0.000n {vdd})
rp_sleep p_sleep_src sleep 1k

* output loads: one kit gate input and 10 fF each
xl_match0 lo_match0 match0 vddb 0 sg13g2_inv_1
cl_match0 match0 0 10f
xl_match1 lo_match1 match1 vddb 0 sg13g2_inv_1
cl_match1 match1 0 10f
xl_match2 lo_match2 match2 vddb 0 sg13g2_inv_1
cl_match2 match2 0 10f
xl_match3 lo_match3 match3 vddb 0 sg13g2_inv_1
cl_match3 match3 0 10f
xl_match4 lo_match4 match4 vddb 0 sg13g2_inv_1
cl_match4 match4 0 10f
xl_match5 lo_match5 match5 vddb 0 sg13g2_inv_1
cl_match5 match5 0 10f
xl_match6 lo_match6 match6 vddb 0 sg13g2_inv_1
cl_match6 match6 0 10f
xl_match7 lo_match7 match7 vddb 0 sg13g2_inv_1
cl_match7 match7 0 10f
xl_match8 lo_match8 match8 vddb 0 sg13g2_inv_1
cl_match8 match8 0 10f
xl_match9 lo_match9 match9 vddb 0 sg13g2_inv_1
cl_match9 match9 0 10f
xl_match10 lo_match10 match10 vddb 0 sg13g2_inv_1
cl_match10 match10 0 10f
xl_match11 lo_match11 match11 vddb 0 sg13g2_inv_1
cl_match11 match11 0 10f
xl_match12 lo_match12 match12 vddb 0 sg13g2_inv_1
cl_match12 match12 0 10f
xl_match13 lo_match13 match13 vddb 0 sg13g2_inv_1
cl_match13 match13 0 10f
xl_match14 lo_match14 match14 vddb 0 sg13g2_inv_1
cl_match14 match14 0 10f
xl_match15 lo_match15 match15 vddb 0 sg13g2_inv_1
cl_match15 match15 0 10f
xl_ready lo_ready ready vddb 0 sg13g2_inv_1
cl_ready ready 0 10f

* the controller starts in its sleep state, as after a long sleep: master and
* slave of the sleep flop hold 1, which clears every other flop
.ic v(xdut.xctrl.xsleep_flop.net6)=0 v(xdut.xctrl.xsleep_flop.net4)={vdd} v(xdut.xctrl.xsleep_flop.net5)={vdd} v(xdut.xctrl.xsleep_flop.net2)=0
* idle lines as a starting point for the operating point
.nodeset v(xdut.ml0)={vdd} v(xdut.ml1)={vdd} v(xdut.ml2)={vdd} v(xdut.ml3)={vdd} v(xdut.ml4)={vdd} v(xdut.ml5)={vdd} v(xdut.ml6)={vdd} v(xdut.ml7)={vdd}
.nodeset v(xdut.ml8)={vdd} v(xdut.ml9)={vdd} v(xdut.ml10)={vdd} v(xdut.ml11)={vdd} v(xdut.ml12)={vdd} v(xdut.ml13)={vdd} v(xdut.ml14)={vdd} v(xdut.ml15)={vdd}
.nodeset v(xdut.sl0)=0 v(xdut.sl1)=0 v(xdut.sl2)=0 v(xdut.sl3)=0 v(xdut.sl4)=0 v(xdut.sl5)=0 v(xdut.sl6)=0 v(xdut.sl7)=0
.nodeset v(xdut.sl8)=0 v(xdut.sl9)=0 v(xdut.sl10)=0 v(xdut.sl11)=0 v(xdut.sl12)=0 v(xdut.sl13)=0 v(xdut.sl14)=0 v(xdut.sl15)=0
.nodeset v(xdut.slb0)=0 v(xdut.slb1)=0 v(xdut.slb2)=0 v(xdut.slb3)=0 v(xdut.slb4)=0 v(xdut.slb5)=0 v(xdut.slb6)=0 v(xdut.slb7)=0
.nodeset v(xdut.slb8)=0 v(xdut.slb9)=0 v(xdut.slb10)=0 v(xdut.slb11)=0 v(xdut.slb12)=0 v(xdut.slb13)=0 v(xdut.slb14)=0 v(xdut.slb15)=0
.nodeset v(xdut.wl0)=0 v(xdut.wl1)=0 v(xdut.wl2)=0 v(xdut.wl3)=0 v(xdut.wl4)=0 v(xdut.wl5)=0 v(xdut.wl6)=0 v(xdut.wl7)=0
.nodeset v(xdut.wl8)=0 v(xdut.wl9)=0 v(xdut.wl10)=0 v(xdut.wl11)=0 v(xdut.wl12)=0 v(xdut.wl13)=0 v(xdut.wl14)=0 v(xdut.wl15)=0
.nodeset v(xdut.bl0_0)=0 v(xdut.bl0b_0)=0 v(xdut.bl1_0)=0 v(xdut.bl1b_0)=0 v(xdut.bl0_1)=0 v(xdut.bl0b_1)=0 v(xdut.bl1_1)=0 v(xdut.bl1b_1)=0
.nodeset v(xdut.bl0_2)=0 v(xdut.bl0b_2)=0 v(xdut.bl1_2)=0 v(xdut.bl1b_2)=0 v(xdut.bl0_3)=0 v(xdut.bl0b_3)=0 v(xdut.bl1_3)=0 v(xdut.bl1b_3)=0
.nodeset v(xdut.bl0_4)=0 v(xdut.bl0b_4)=0 v(xdut.bl1_4)=0 v(xdut.bl1b_4)=0 v(xdut.bl0_5)=0 v(xdut.bl0b_5)=0 v(xdut.bl1_5)=0 v(xdut.bl1b_5)=0
.nodeset v(xdut.bl0_6)=0 v(xdut.bl0b_6)=0 v(xdut.bl1_6)=0 v(xdut.bl1b_6)=0 v(xdut.bl0_7)=0 v(xdut.bl0b_7)=0 v(xdut.bl1_7)=0 v(xdut.bl1b_7)=0
.nodeset v(xdut.bl0_8)=0 v(xdut.bl0b_8)=0 v(xdut.bl1_8)=0 v(xdut.bl1b_8)=0 v(xdut.bl0_9)=0 v(xdut.bl0b_9)=0 v(xdut.bl1_9)=0 v(xdut.bl1b_9)=0
.nodeset v(xdut.bl0_10)=0 v(xdut.bl0b_10)=0 v(xdut.bl1_10)=0 v(xdut.bl1b_10)=0 v(xdut.bl0_11)=0 v(xdut.bl0b_11)=0 v(xdut.bl1_11)=0 v(xdut.bl1b_11)=0
.nodeset v(xdut.bl0_12)=0 v(xdut.bl0b_12)=0 v(xdut.bl1_12)=0 v(xdut.bl1b_12)=0 v(xdut.bl0_13)=0 v(xdut.bl0b_13)=0 v(xdut.bl1_13)=0 v(xdut.bl1b_13)=0
.nodeset v(xdut.bl0_14)=0 v(xdut.bl0b_14)=0 v(xdut.bl1_14)=0 v(xdut.bl1b_14)=0 v(xdut.bl0_15)=0 v(xdut.bl0b_15)=0 v(xdut.bl1_15)=0 v(xdut.bl1b_15)=0

* macro
xdut clk key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14
+ mask15 wvalue0 wvalue1 wvalue2 wvalue3 wvalue4 wvalue5 wvalue6 wvalue7 wvalue8 wvalue9 wvalue10
+ wvalue11 wvalue12 wvalue13 wvalue14 wvalue15 wcare0 wcare1 wcare2 wcare3 wcare4 wcare5 wcare6
+ wcare7 wcare8 wcare9 wcare10 wcare11 wcare12 wcare13 wcare14 wcare15 waddr0 waddr1 waddr2 waddr3
+ we se sleep vref match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10
+ match11 match12 match13 match14 match15 ready vdd 0 demkey

.ic v(xdut.xarray.xrow0.xcell0.d0)={vdd} v(xdut.xarray.xrow0.xcell0.d0b)=0 v(xdut.xarray.xrow0.xcell0.d1)=0 v(xdut.xarray.xrow0.xcell0.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell1.d0)=0 v(xdut.xarray.xrow0.xcell1.d0b)={vdd} v(xdut.xarray.xrow0.xcell1.d1)=0 v(xdut.xarray.xrow0.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell2.d0)=0 v(xdut.xarray.xrow0.xcell2.d0b)={vdd} v(xdut.xarray.xrow0.xcell2.d1)={vdd} v(xdut.xarray.xrow0.xcell2.d1b)=0
.ic v(xdut.xarray.xrow0.xcell3.d0)={vdd} v(xdut.xarray.xrow0.xcell3.d0b)=0 v(xdut.xarray.xrow0.xcell3.d1)=0 v(xdut.xarray.xrow0.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell4.d0)={vdd} v(xdut.xarray.xrow0.xcell4.d0b)=0 v(xdut.xarray.xrow0.xcell4.d1)=0 v(xdut.xarray.xrow0.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell5.d0)=0 v(xdut.xarray.xrow0.xcell5.d0b)={vdd} v(xdut.xarray.xrow0.xcell5.d1)={vdd} v(xdut.xarray.xrow0.xcell5.d1b)=0
.ic v(xdut.xarray.xrow0.xcell6.d0)={vdd} v(xdut.xarray.xrow0.xcell6.d0b)=0 v(xdut.xarray.xrow0.xcell6.d1)=0 v(xdut.xarray.xrow0.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell7.d0)=0 v(xdut.xarray.xrow0.xcell7.d0b)={vdd} v(xdut.xarray.xrow0.xcell7.d1)={vdd} v(xdut.xarray.xrow0.xcell7.d1b)=0
.ic v(xdut.xarray.xrow0.xcell8.d0)=0 v(xdut.xarray.xrow0.xcell8.d0b)={vdd} v(xdut.xarray.xrow0.xcell8.d1)={vdd} v(xdut.xarray.xrow0.xcell8.d1b)=0
.ic v(xdut.xarray.xrow0.xcell9.d0)=0 v(xdut.xarray.xrow0.xcell9.d0b)={vdd} v(xdut.xarray.xrow0.xcell9.d1)={vdd} v(xdut.xarray.xrow0.xcell9.d1b)=0
.ic v(xdut.xarray.xrow0.xcell10.d0)={vdd} v(xdut.xarray.xrow0.xcell10.d0b)=0 v(xdut.xarray.xrow0.xcell10.d1)=0 v(xdut.xarray.xrow0.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell11.d0)={vdd} v(xdut.xarray.xrow0.xcell11.d0b)=0 v(xdut.xarray.xrow0.xcell11.d1)=0 v(xdut.xarray.xrow0.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell12.d0)={vdd} v(xdut.xarray.xrow0.xcell12.d0b)=0 v(xdut.xarray.xrow0.xcell12.d1)=0 v(xdut.xarray.xrow0.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell13.d0)={vdd} v(xdut.xarray.xrow0.xcell13.d0b)=0 v(xdut.xarray.xrow0.xcell13.d1)=0 v(xdut.xarray.xrow0.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow0.xcell14.d0)=0 v(xdut.xarray.xrow0.xcell14.d0b)={vdd} v(xdut.xarray.xrow0.xcell14.d1)={vdd} v(xdut.xarray.xrow0.xcell14.d1b)=0
.ic v(xdut.xarray.xrow0.xcell15.d0)=0 v(xdut.xarray.xrow0.xcell15.d0b)={vdd} v(xdut.xarray.xrow0.xcell15.d1)={vdd} v(xdut.xarray.xrow0.xcell15.d1b)=0
.ic v(xdut.xarray.xrow1.xcell0.d0)=0 v(xdut.xarray.xrow1.xcell0.d0b)={vdd} v(xdut.xarray.xrow1.xcell0.d1)={vdd} v(xdut.xarray.xrow1.xcell0.d1b)=0
.ic v(xdut.xarray.xrow1.xcell1.d0)=0 v(xdut.xarray.xrow1.xcell1.d0b)={vdd} v(xdut.xarray.xrow1.xcell1.d1)={vdd} v(xdut.xarray.xrow1.xcell1.d1b)=0
.ic v(xdut.xarray.xrow1.xcell2.d0)=0 v(xdut.xarray.xrow1.xcell2.d0b)={vdd} v(xdut.xarray.xrow1.xcell2.d1)=0 v(xdut.xarray.xrow1.xcell2.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell3.d0)={vdd} v(xdut.xarray.xrow1.xcell3.d0b)=0 v(xdut.xarray.xrow1.xcell3.d1)=0 v(xdut.xarray.xrow1.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell4.d0)={vdd} v(xdut.xarray.xrow1.xcell4.d0b)=0 v(xdut.xarray.xrow1.xcell4.d1)=0 v(xdut.xarray.xrow1.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell5.d0)=0 v(xdut.xarray.xrow1.xcell5.d0b)={vdd} v(xdut.xarray.xrow1.xcell5.d1)={vdd} v(xdut.xarray.xrow1.xcell5.d1b)=0
.ic v(xdut.xarray.xrow1.xcell6.d0)={vdd} v(xdut.xarray.xrow1.xcell6.d0b)=0 v(xdut.xarray.xrow1.xcell6.d1)=0 v(xdut.xarray.xrow1.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell7.d0)=0 v(xdut.xarray.xrow1.xcell7.d0b)={vdd} v(xdut.xarray.xrow1.xcell7.d1)={vdd} v(xdut.xarray.xrow1.xcell7.d1b)=0
.ic v(xdut.xarray.xrow1.xcell8.d0)=0 v(xdut.xarray.xrow1.xcell8.d0b)={vdd} v(xdut.xarray.xrow1.xcell8.d1)={vdd} v(xdut.xarray.xrow1.xcell8.d1b)=0
.ic v(xdut.xarray.xrow1.xcell9.d0)=0 v(xdut.xarray.xrow1.xcell9.d0b)={vdd} v(xdut.xarray.xrow1.xcell9.d1)={vdd} v(xdut.xarray.xrow1.xcell9.d1b)=0
.ic v(xdut.xarray.xrow1.xcell10.d0)={vdd} v(xdut.xarray.xrow1.xcell10.d0b)=0 v(xdut.xarray.xrow1.xcell10.d1)=0 v(xdut.xarray.xrow1.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell11.d0)={vdd} v(xdut.xarray.xrow1.xcell11.d0b)=0 v(xdut.xarray.xrow1.xcell11.d1)=0 v(xdut.xarray.xrow1.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell12.d0)={vdd} v(xdut.xarray.xrow1.xcell12.d0b)=0 v(xdut.xarray.xrow1.xcell12.d1)=0 v(xdut.xarray.xrow1.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell13.d0)={vdd} v(xdut.xarray.xrow1.xcell13.d0b)=0 v(xdut.xarray.xrow1.xcell13.d1)=0 v(xdut.xarray.xrow1.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow1.xcell14.d0)=0 v(xdut.xarray.xrow1.xcell14.d0b)={vdd} v(xdut.xarray.xrow1.xcell14.d1)={vdd} v(xdut.xarray.xrow1.xcell14.d1b)=0
.ic v(xdut.xarray.xrow1.xcell15.d0)=0 v(xdut.xarray.xrow1.xcell15.d0b)={vdd} v(xdut.xarray.xrow1.xcell15.d1)={vdd} v(xdut.xarray.xrow1.xcell15.d1b)=0
.ic v(xdut.xarray.xrow2.xcell0.d0)=0 v(xdut.xarray.xrow2.xcell0.d0b)={vdd} v(xdut.xarray.xrow2.xcell0.d1)={vdd} v(xdut.xarray.xrow2.xcell0.d1b)=0
.ic v(xdut.xarray.xrow2.xcell1.d0)={vdd} v(xdut.xarray.xrow2.xcell1.d0b)=0 v(xdut.xarray.xrow2.xcell1.d1)=0 v(xdut.xarray.xrow2.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell2.d0)={vdd} v(xdut.xarray.xrow2.xcell2.d0b)=0 v(xdut.xarray.xrow2.xcell2.d1)=0 v(xdut.xarray.xrow2.xcell2.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell3.d0)=0 v(xdut.xarray.xrow2.xcell3.d0b)={vdd} v(xdut.xarray.xrow2.xcell3.d1)=0 v(xdut.xarray.xrow2.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell4.d0)={vdd} v(xdut.xarray.xrow2.xcell4.d0b)=0 v(xdut.xarray.xrow2.xcell4.d1)=0 v(xdut.xarray.xrow2.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell5.d0)=0 v(xdut.xarray.xrow2.xcell5.d0b)={vdd} v(xdut.xarray.xrow2.xcell5.d1)={vdd} v(xdut.xarray.xrow2.xcell5.d1b)=0
.ic v(xdut.xarray.xrow2.xcell6.d0)={vdd} v(xdut.xarray.xrow2.xcell6.d0b)=0 v(xdut.xarray.xrow2.xcell6.d1)=0 v(xdut.xarray.xrow2.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell7.d0)=0 v(xdut.xarray.xrow2.xcell7.d0b)={vdd} v(xdut.xarray.xrow2.xcell7.d1)={vdd} v(xdut.xarray.xrow2.xcell7.d1b)=0
.ic v(xdut.xarray.xrow2.xcell8.d0)=0 v(xdut.xarray.xrow2.xcell8.d0b)={vdd} v(xdut.xarray.xrow2.xcell8.d1)={vdd} v(xdut.xarray.xrow2.xcell8.d1b)=0
.ic v(xdut.xarray.xrow2.xcell9.d0)=0 v(xdut.xarray.xrow2.xcell9.d0b)={vdd} v(xdut.xarray.xrow2.xcell9.d1)={vdd} v(xdut.xarray.xrow2.xcell9.d1b)=0
.ic v(xdut.xarray.xrow2.xcell10.d0)={vdd} v(xdut.xarray.xrow2.xcell10.d0b)=0 v(xdut.xarray.xrow2.xcell10.d1)=0 v(xdut.xarray.xrow2.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell11.d0)={vdd} v(xdut.xarray.xrow2.xcell11.d0b)=0 v(xdut.xarray.xrow2.xcell11.d1)=0 v(xdut.xarray.xrow2.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell12.d0)={vdd} v(xdut.xarray.xrow2.xcell12.d0b)=0 v(xdut.xarray.xrow2.xcell12.d1)=0 v(xdut.xarray.xrow2.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell13.d0)={vdd} v(xdut.xarray.xrow2.xcell13.d0b)=0 v(xdut.xarray.xrow2.xcell13.d1)=0 v(xdut.xarray.xrow2.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow2.xcell14.d0)=0 v(xdut.xarray.xrow2.xcell14.d0b)={vdd} v(xdut.xarray.xrow2.xcell14.d1)={vdd} v(xdut.xarray.xrow2.xcell14.d1b)=0
.ic v(xdut.xarray.xrow2.xcell15.d0)=0 v(xdut.xarray.xrow2.xcell15.d0b)={vdd} v(xdut.xarray.xrow2.xcell15.d1)={vdd} v(xdut.xarray.xrow2.xcell15.d1b)=0
.ic v(xdut.xarray.xrow3.xcell0.d0)=0 v(xdut.xarray.xrow3.xcell0.d0b)={vdd} v(xdut.xarray.xrow3.xcell0.d1)={vdd} v(xdut.xarray.xrow3.xcell0.d1b)=0
.ic v(xdut.xarray.xrow3.xcell1.d0)={vdd} v(xdut.xarray.xrow3.xcell1.d0b)=0 v(xdut.xarray.xrow3.xcell1.d1)=0 v(xdut.xarray.xrow3.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell2.d0)=0 v(xdut.xarray.xrow3.xcell2.d0b)={vdd} v(xdut.xarray.xrow3.xcell2.d1)={vdd} v(xdut.xarray.xrow3.xcell2.d1b)=0
.ic v(xdut.xarray.xrow3.xcell3.d0)=0 v(xdut.xarray.xrow3.xcell3.d0b)={vdd} v(xdut.xarray.xrow3.xcell3.d1)={vdd} v(xdut.xarray.xrow3.xcell3.d1b)=0
.ic v(xdut.xarray.xrow3.xcell4.d0)=0 v(xdut.xarray.xrow3.xcell4.d0b)={vdd} v(xdut.xarray.xrow3.xcell4.d1)=0 v(xdut.xarray.xrow3.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell5.d0)=0 v(xdut.xarray.xrow3.xcell5.d0b)={vdd} v(xdut.xarray.xrow3.xcell5.d1)={vdd} v(xdut.xarray.xrow3.xcell5.d1b)=0
.ic v(xdut.xarray.xrow3.xcell6.d0)={vdd} v(xdut.xarray.xrow3.xcell6.d0b)=0 v(xdut.xarray.xrow3.xcell6.d1)=0 v(xdut.xarray.xrow3.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell7.d0)=0 v(xdut.xarray.xrow3.xcell7.d0b)={vdd} v(xdut.xarray.xrow3.xcell7.d1)={vdd} v(xdut.xarray.xrow3.xcell7.d1b)=0
.ic v(xdut.xarray.xrow3.xcell8.d0)=0 v(xdut.xarray.xrow3.xcell8.d0b)={vdd} v(xdut.xarray.xrow3.xcell8.d1)={vdd} v(xdut.xarray.xrow3.xcell8.d1b)=0
.ic v(xdut.xarray.xrow3.xcell9.d0)=0 v(xdut.xarray.xrow3.xcell9.d0b)={vdd} v(xdut.xarray.xrow3.xcell9.d1)={vdd} v(xdut.xarray.xrow3.xcell9.d1b)=0
.ic v(xdut.xarray.xrow3.xcell10.d0)={vdd} v(xdut.xarray.xrow3.xcell10.d0b)=0 v(xdut.xarray.xrow3.xcell10.d1)=0 v(xdut.xarray.xrow3.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell11.d0)={vdd} v(xdut.xarray.xrow3.xcell11.d0b)=0 v(xdut.xarray.xrow3.xcell11.d1)=0 v(xdut.xarray.xrow3.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell12.d0)={vdd} v(xdut.xarray.xrow3.xcell12.d0b)=0 v(xdut.xarray.xrow3.xcell12.d1)=0 v(xdut.xarray.xrow3.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell13.d0)={vdd} v(xdut.xarray.xrow3.xcell13.d0b)=0 v(xdut.xarray.xrow3.xcell13.d1)=0 v(xdut.xarray.xrow3.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow3.xcell14.d0)=0 v(xdut.xarray.xrow3.xcell14.d0b)={vdd} v(xdut.xarray.xrow3.xcell14.d1)={vdd} v(xdut.xarray.xrow3.xcell14.d1b)=0
.ic v(xdut.xarray.xrow3.xcell15.d0)=0 v(xdut.xarray.xrow3.xcell15.d0b)={vdd} v(xdut.xarray.xrow3.xcell15.d1)={vdd} v(xdut.xarray.xrow3.xcell15.d1b)=0
.ic v(xdut.xarray.xrow4.xcell0.d0)=0 v(xdut.xarray.xrow4.xcell0.d0b)={vdd} v(xdut.xarray.xrow4.xcell0.d1)={vdd} v(xdut.xarray.xrow4.xcell0.d1b)=0
.ic v(xdut.xarray.xrow4.xcell1.d0)={vdd} v(xdut.xarray.xrow4.xcell1.d0b)=0 v(xdut.xarray.xrow4.xcell1.d1)=0 v(xdut.xarray.xrow4.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell2.d0)=0 v(xdut.xarray.xrow4.xcell2.d0b)={vdd} v(xdut.xarray.xrow4.xcell2.d1)={vdd} v(xdut.xarray.xrow4.xcell2.d1b)=0
.ic v(xdut.xarray.xrow4.xcell3.d0)={vdd} v(xdut.xarray.xrow4.xcell3.d0b)=0 v(xdut.xarray.xrow4.xcell3.d1)=0 v(xdut.xarray.xrow4.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell4.d0)=0 v(xdut.xarray.xrow4.xcell4.d0b)={vdd} v(xdut.xarray.xrow4.xcell4.d1)={vdd} v(xdut.xarray.xrow4.xcell4.d1b)=0
.ic v(xdut.xarray.xrow4.xcell5.d0)=0 v(xdut.xarray.xrow4.xcell5.d0b)={vdd} v(xdut.xarray.xrow4.xcell5.d1)=0 v(xdut.xarray.xrow4.xcell5.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell6.d0)={vdd} v(xdut.xarray.xrow4.xcell6.d0b)=0 v(xdut.xarray.xrow4.xcell6.d1)=0 v(xdut.xarray.xrow4.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell7.d0)=0 v(xdut.xarray.xrow4.xcell7.d0b)={vdd} v(xdut.xarray.xrow4.xcell7.d1)={vdd} v(xdut.xarray.xrow4.xcell7.d1b)=0
.ic v(xdut.xarray.xrow4.xcell8.d0)=0 v(xdut.xarray.xrow4.xcell8.d0b)={vdd} v(xdut.xarray.xrow4.xcell8.d1)={vdd} v(xdut.xarray.xrow4.xcell8.d1b)=0
.ic v(xdut.xarray.xrow4.xcell9.d0)=0 v(xdut.xarray.xrow4.xcell9.d0b)={vdd} v(xdut.xarray.xrow4.xcell9.d1)={vdd} v(xdut.xarray.xrow4.xcell9.d1b)=0
.ic v(xdut.xarray.xrow4.xcell10.d0)={vdd} v(xdut.xarray.xrow4.xcell10.d0b)=0 v(xdut.xarray.xrow4.xcell10.d1)=0 v(xdut.xarray.xrow4.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell11.d0)={vdd} v(xdut.xarray.xrow4.xcell11.d0b)=0 v(xdut.xarray.xrow4.xcell11.d1)=0 v(xdut.xarray.xrow4.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell12.d0)={vdd} v(xdut.xarray.xrow4.xcell12.d0b)=0 v(xdut.xarray.xrow4.xcell12.d1)=0 v(xdut.xarray.xrow4.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell13.d0)={vdd} v(xdut.xarray.xrow4.xcell13.d0b)=0 v(xdut.xarray.xrow4.xcell13.d1)=0 v(xdut.xarray.xrow4.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow4.xcell14.d0)=0 v(xdut.xarray.xrow4.xcell14.d0b)={vdd} v(xdut.xarray.xrow4.xcell14.d1)={vdd} v(xdut.xarray.xrow4.xcell14.d1b)=0
.ic v(xdut.xarray.xrow4.xcell15.d0)=0 v(xdut.xarray.xrow4.xcell15.d0b)={vdd} v(xdut.xarray.xrow4.xcell15.d1)={vdd} v(xdut.xarray.xrow4.xcell15.d1b)=0
.ic v(xdut.xarray.xrow5.xcell0.d0)=0 v(xdut.xarray.xrow5.xcell0.d0b)={vdd} v(xdut.xarray.xrow5.xcell0.d1)={vdd} v(xdut.xarray.xrow5.xcell0.d1b)=0
.ic v(xdut.xarray.xrow5.xcell1.d0)={vdd} v(xdut.xarray.xrow5.xcell1.d0b)=0 v(xdut.xarray.xrow5.xcell1.d1)=0 v(xdut.xarray.xrow5.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell2.d0)=0 v(xdut.xarray.xrow5.xcell2.d0b)={vdd} v(xdut.xarray.xrow5.xcell2.d1)={vdd} v(xdut.xarray.xrow5.xcell2.d1b)=0
.ic v(xdut.xarray.xrow5.xcell3.d0)={vdd} v(xdut.xarray.xrow5.xcell3.d0b)=0 v(xdut.xarray.xrow5.xcell3.d1)=0 v(xdut.xarray.xrow5.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell4.d0)={vdd} v(xdut.xarray.xrow5.xcell4.d0b)=0 v(xdut.xarray.xrow5.xcell4.d1)=0 v(xdut.xarray.xrow5.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell5.d0)={vdd} v(xdut.xarray.xrow5.xcell5.d0b)=0 v(xdut.xarray.xrow5.xcell5.d1)=0 v(xdut.xarray.xrow5.xcell5.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell6.d0)=0 v(xdut.xarray.xrow5.xcell6.d0b)={vdd} v(xdut.xarray.xrow5.xcell6.d1)=0 v(xdut.xarray.xrow5.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell7.d0)=0 v(xdut.xarray.xrow5.xcell7.d0b)={vdd} v(xdut.xarray.xrow5.xcell7.d1)={vdd} v(xdut.xarray.xrow5.xcell7.d1b)=0
.ic v(xdut.xarray.xrow5.xcell8.d0)=0 v(xdut.xarray.xrow5.xcell8.d0b)={vdd} v(xdut.xarray.xrow5.xcell8.d1)={vdd} v(xdut.xarray.xrow5.xcell8.d1b)=0
.ic v(xdut.xarray.xrow5.xcell9.d0)=0 v(xdut.xarray.xrow5.xcell9.d0b)={vdd} v(xdut.xarray.xrow5.xcell9.d1)={vdd} v(xdut.xarray.xrow5.xcell9.d1b)=0
.ic v(xdut.xarray.xrow5.xcell10.d0)={vdd} v(xdut.xarray.xrow5.xcell10.d0b)=0 v(xdut.xarray.xrow5.xcell10.d1)=0 v(xdut.xarray.xrow5.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell11.d0)={vdd} v(xdut.xarray.xrow5.xcell11.d0b)=0 v(xdut.xarray.xrow5.xcell11.d1)=0 v(xdut.xarray.xrow5.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell12.d0)={vdd} v(xdut.xarray.xrow5.xcell12.d0b)=0 v(xdut.xarray.xrow5.xcell12.d1)=0 v(xdut.xarray.xrow5.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell13.d0)={vdd} v(xdut.xarray.xrow5.xcell13.d0b)=0 v(xdut.xarray.xrow5.xcell13.d1)=0 v(xdut.xarray.xrow5.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow5.xcell14.d0)=0 v(xdut.xarray.xrow5.xcell14.d0b)={vdd} v(xdut.xarray.xrow5.xcell14.d1)={vdd} v(xdut.xarray.xrow5.xcell14.d1b)=0
.ic v(xdut.xarray.xrow5.xcell15.d0)=0 v(xdut.xarray.xrow5.xcell15.d0b)={vdd} v(xdut.xarray.xrow5.xcell15.d1)={vdd} v(xdut.xarray.xrow5.xcell15.d1b)=0
.ic v(xdut.xarray.xrow6.xcell0.d0)=0 v(xdut.xarray.xrow6.xcell0.d0b)={vdd} v(xdut.xarray.xrow6.xcell0.d1)={vdd} v(xdut.xarray.xrow6.xcell0.d1b)=0
.ic v(xdut.xarray.xrow6.xcell1.d0)={vdd} v(xdut.xarray.xrow6.xcell1.d0b)=0 v(xdut.xarray.xrow6.xcell1.d1)=0 v(xdut.xarray.xrow6.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell2.d0)=0 v(xdut.xarray.xrow6.xcell2.d0b)={vdd} v(xdut.xarray.xrow6.xcell2.d1)={vdd} v(xdut.xarray.xrow6.xcell2.d1b)=0
.ic v(xdut.xarray.xrow6.xcell3.d0)={vdd} v(xdut.xarray.xrow6.xcell3.d0b)=0 v(xdut.xarray.xrow6.xcell3.d1)=0 v(xdut.xarray.xrow6.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell4.d0)={vdd} v(xdut.xarray.xrow6.xcell4.d0b)=0 v(xdut.xarray.xrow6.xcell4.d1)=0 v(xdut.xarray.xrow6.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell5.d0)=0 v(xdut.xarray.xrow6.xcell5.d0b)={vdd} v(xdut.xarray.xrow6.xcell5.d1)={vdd} v(xdut.xarray.xrow6.xcell5.d1b)=0
.ic v(xdut.xarray.xrow6.xcell6.d0)=0 v(xdut.xarray.xrow6.xcell6.d0b)={vdd} v(xdut.xarray.xrow6.xcell6.d1)={vdd} v(xdut.xarray.xrow6.xcell6.d1b)=0
.ic v(xdut.xarray.xrow6.xcell7.d0)=0 v(xdut.xarray.xrow6.xcell7.d0b)={vdd} v(xdut.xarray.xrow6.xcell7.d1)=0 v(xdut.xarray.xrow6.xcell7.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell8.d0)=0 v(xdut.xarray.xrow6.xcell8.d0b)={vdd} v(xdut.xarray.xrow6.xcell8.d1)={vdd} v(xdut.xarray.xrow6.xcell8.d1b)=0
.ic v(xdut.xarray.xrow6.xcell9.d0)=0 v(xdut.xarray.xrow6.xcell9.d0b)={vdd} v(xdut.xarray.xrow6.xcell9.d1)={vdd} v(xdut.xarray.xrow6.xcell9.d1b)=0
.ic v(xdut.xarray.xrow6.xcell10.d0)={vdd} v(xdut.xarray.xrow6.xcell10.d0b)=0 v(xdut.xarray.xrow6.xcell10.d1)=0 v(xdut.xarray.xrow6.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell11.d0)={vdd} v(xdut.xarray.xrow6.xcell11.d0b)=0 v(xdut.xarray.xrow6.xcell11.d1)=0 v(xdut.xarray.xrow6.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell12.d0)={vdd} v(xdut.xarray.xrow6.xcell12.d0b)=0 v(xdut.xarray.xrow6.xcell12.d1)=0 v(xdut.xarray.xrow6.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell13.d0)={vdd} v(xdut.xarray.xrow6.xcell13.d0b)=0 v(xdut.xarray.xrow6.xcell13.d1)=0 v(xdut.xarray.xrow6.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow6.xcell14.d0)=0 v(xdut.xarray.xrow6.xcell14.d0b)={vdd} v(xdut.xarray.xrow6.xcell14.d1)={vdd} v(xdut.xarray.xrow6.xcell14.d1b)=0
.ic v(xdut.xarray.xrow6.xcell15.d0)=0 v(xdut.xarray.xrow6.xcell15.d0b)={vdd} v(xdut.xarray.xrow6.xcell15.d1)={vdd} v(xdut.xarray.xrow6.xcell15.d1b)=0
.ic v(xdut.xarray.xrow7.xcell0.d0)=0 v(xdut.xarray.xrow7.xcell0.d0b)={vdd} v(xdut.xarray.xrow7.xcell0.d1)={vdd} v(xdut.xarray.xrow7.xcell0.d1b)=0
.ic v(xdut.xarray.xrow7.xcell1.d0)={vdd} v(xdut.xarray.xrow7.xcell1.d0b)=0 v(xdut.xarray.xrow7.xcell1.d1)=0 v(xdut.xarray.xrow7.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell2.d0)=0 v(xdut.xarray.xrow7.xcell2.d0b)={vdd} v(xdut.xarray.xrow7.xcell2.d1)={vdd} v(xdut.xarray.xrow7.xcell2.d1b)=0
.ic v(xdut.xarray.xrow7.xcell3.d0)={vdd} v(xdut.xarray.xrow7.xcell3.d0b)=0 v(xdut.xarray.xrow7.xcell3.d1)=0 v(xdut.xarray.xrow7.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell4.d0)={vdd} v(xdut.xarray.xrow7.xcell4.d0b)=0 v(xdut.xarray.xrow7.xcell4.d1)=0 v(xdut.xarray.xrow7.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell5.d0)=0 v(xdut.xarray.xrow7.xcell5.d0b)={vdd} v(xdut.xarray.xrow7.xcell5.d1)={vdd} v(xdut.xarray.xrow7.xcell5.d1b)=0
.ic v(xdut.xarray.xrow7.xcell6.d0)={vdd} v(xdut.xarray.xrow7.xcell6.d0b)=0 v(xdut.xarray.xrow7.xcell6.d1)=0 v(xdut.xarray.xrow7.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell7.d0)={vdd} v(xdut.xarray.xrow7.xcell7.d0b)=0 v(xdut.xarray.xrow7.xcell7.d1)=0 v(xdut.xarray.xrow7.xcell7.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell8.d0)=0 v(xdut.xarray.xrow7.xcell8.d0b)={vdd} v(xdut.xarray.xrow7.xcell8.d1)=0 v(xdut.xarray.xrow7.xcell8.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell9.d0)=0 v(xdut.xarray.xrow7.xcell9.d0b)={vdd} v(xdut.xarray.xrow7.xcell9.d1)={vdd} v(xdut.xarray.xrow7.xcell9.d1b)=0
.ic v(xdut.xarray.xrow7.xcell10.d0)={vdd} v(xdut.xarray.xrow7.xcell10.d0b)=0 v(xdut.xarray.xrow7.xcell10.d1)=0 v(xdut.xarray.xrow7.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell11.d0)={vdd} v(xdut.xarray.xrow7.xcell11.d0b)=0 v(xdut.xarray.xrow7.xcell11.d1)=0 v(xdut.xarray.xrow7.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell12.d0)={vdd} v(xdut.xarray.xrow7.xcell12.d0b)=0 v(xdut.xarray.xrow7.xcell12.d1)=0 v(xdut.xarray.xrow7.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell13.d0)={vdd} v(xdut.xarray.xrow7.xcell13.d0b)=0 v(xdut.xarray.xrow7.xcell13.d1)=0 v(xdut.xarray.xrow7.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow7.xcell14.d0)=0 v(xdut.xarray.xrow7.xcell14.d0b)={vdd} v(xdut.xarray.xrow7.xcell14.d1)={vdd} v(xdut.xarray.xrow7.xcell14.d1b)=0
.ic v(xdut.xarray.xrow7.xcell15.d0)=0 v(xdut.xarray.xrow7.xcell15.d0b)={vdd} v(xdut.xarray.xrow7.xcell15.d1)={vdd} v(xdut.xarray.xrow7.xcell15.d1b)=0
.ic v(xdut.xarray.xrow8.xcell0.d0)=0 v(xdut.xarray.xrow8.xcell0.d0b)={vdd} v(xdut.xarray.xrow8.xcell0.d1)={vdd} v(xdut.xarray.xrow8.xcell0.d1b)=0
.ic v(xdut.xarray.xrow8.xcell1.d0)={vdd} v(xdut.xarray.xrow8.xcell1.d0b)=0 v(xdut.xarray.xrow8.xcell1.d1)=0 v(xdut.xarray.xrow8.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell2.d0)=0 v(xdut.xarray.xrow8.xcell2.d0b)={vdd} v(xdut.xarray.xrow8.xcell2.d1)={vdd} v(xdut.xarray.xrow8.xcell2.d1b)=0
.ic v(xdut.xarray.xrow8.xcell3.d0)={vdd} v(xdut.xarray.xrow8.xcell3.d0b)=0 v(xdut.xarray.xrow8.xcell3.d1)=0 v(xdut.xarray.xrow8.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell4.d0)={vdd} v(xdut.xarray.xrow8.xcell4.d0b)=0 v(xdut.xarray.xrow8.xcell4.d1)=0 v(xdut.xarray.xrow8.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell5.d0)=0 v(xdut.xarray.xrow8.xcell5.d0b)={vdd} v(xdut.xarray.xrow8.xcell5.d1)={vdd} v(xdut.xarray.xrow8.xcell5.d1b)=0
.ic v(xdut.xarray.xrow8.xcell6.d0)={vdd} v(xdut.xarray.xrow8.xcell6.d0b)=0 v(xdut.xarray.xrow8.xcell6.d1)=0 v(xdut.xarray.xrow8.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell7.d0)=0 v(xdut.xarray.xrow8.xcell7.d0b)={vdd} v(xdut.xarray.xrow8.xcell7.d1)={vdd} v(xdut.xarray.xrow8.xcell7.d1b)=0
.ic v(xdut.xarray.xrow8.xcell8.d0)={vdd} v(xdut.xarray.xrow8.xcell8.d0b)=0 v(xdut.xarray.xrow8.xcell8.d1)=0 v(xdut.xarray.xrow8.xcell8.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell9.d0)=0 v(xdut.xarray.xrow8.xcell9.d0b)={vdd} v(xdut.xarray.xrow8.xcell9.d1)=0 v(xdut.xarray.xrow8.xcell9.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell10.d0)={vdd} v(xdut.xarray.xrow8.xcell10.d0b)=0 v(xdut.xarray.xrow8.xcell10.d1)=0 v(xdut.xarray.xrow8.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell11.d0)={vdd} v(xdut.xarray.xrow8.xcell11.d0b)=0 v(xdut.xarray.xrow8.xcell11.d1)=0 v(xdut.xarray.xrow8.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell12.d0)={vdd} v(xdut.xarray.xrow8.xcell12.d0b)=0 v(xdut.xarray.xrow8.xcell12.d1)=0 v(xdut.xarray.xrow8.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell13.d0)={vdd} v(xdut.xarray.xrow8.xcell13.d0b)=0 v(xdut.xarray.xrow8.xcell13.d1)=0 v(xdut.xarray.xrow8.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow8.xcell14.d0)=0 v(xdut.xarray.xrow8.xcell14.d0b)={vdd} v(xdut.xarray.xrow8.xcell14.d1)={vdd} v(xdut.xarray.xrow8.xcell14.d1b)=0
.ic v(xdut.xarray.xrow8.xcell15.d0)=0 v(xdut.xarray.xrow8.xcell15.d0b)={vdd} v(xdut.xarray.xrow8.xcell15.d1)={vdd} v(xdut.xarray.xrow8.xcell15.d1b)=0
.ic v(xdut.xarray.xrow9.xcell0.d0)=0 v(xdut.xarray.xrow9.xcell0.d0b)={vdd} v(xdut.xarray.xrow9.xcell0.d1)={vdd} v(xdut.xarray.xrow9.xcell0.d1b)=0
.ic v(xdut.xarray.xrow9.xcell1.d0)={vdd} v(xdut.xarray.xrow9.xcell1.d0b)=0 v(xdut.xarray.xrow9.xcell1.d1)=0 v(xdut.xarray.xrow9.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell2.d0)=0 v(xdut.xarray.xrow9.xcell2.d0b)={vdd} v(xdut.xarray.xrow9.xcell2.d1)={vdd} v(xdut.xarray.xrow9.xcell2.d1b)=0
.ic v(xdut.xarray.xrow9.xcell3.d0)={vdd} v(xdut.xarray.xrow9.xcell3.d0b)=0 v(xdut.xarray.xrow9.xcell3.d1)=0 v(xdut.xarray.xrow9.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell4.d0)={vdd} v(xdut.xarray.xrow9.xcell4.d0b)=0 v(xdut.xarray.xrow9.xcell4.d1)=0 v(xdut.xarray.xrow9.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell5.d0)=0 v(xdut.xarray.xrow9.xcell5.d0b)={vdd} v(xdut.xarray.xrow9.xcell5.d1)={vdd} v(xdut.xarray.xrow9.xcell5.d1b)=0
.ic v(xdut.xarray.xrow9.xcell6.d0)={vdd} v(xdut.xarray.xrow9.xcell6.d0b)=0 v(xdut.xarray.xrow9.xcell6.d1)=0 v(xdut.xarray.xrow9.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell7.d0)=0 v(xdut.xarray.xrow9.xcell7.d0b)={vdd} v(xdut.xarray.xrow9.xcell7.d1)={vdd} v(xdut.xarray.xrow9.xcell7.d1b)=0
.ic v(xdut.xarray.xrow9.xcell8.d0)=0 v(xdut.xarray.xrow9.xcell8.d0b)={vdd} v(xdut.xarray.xrow9.xcell8.d1)={vdd} v(xdut.xarray.xrow9.xcell8.d1b)=0
.ic v(xdut.xarray.xrow9.xcell9.d0)={vdd} v(xdut.xarray.xrow9.xcell9.d0b)=0 v(xdut.xarray.xrow9.xcell9.d1)=0 v(xdut.xarray.xrow9.xcell9.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell10.d0)=0 v(xdut.xarray.xrow9.xcell10.d0b)={vdd} v(xdut.xarray.xrow9.xcell10.d1)=0 v(xdut.xarray.xrow9.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell11.d0)={vdd} v(xdut.xarray.xrow9.xcell11.d0b)=0 v(xdut.xarray.xrow9.xcell11.d1)=0 v(xdut.xarray.xrow9.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell12.d0)={vdd} v(xdut.xarray.xrow9.xcell12.d0b)=0 v(xdut.xarray.xrow9.xcell12.d1)=0 v(xdut.xarray.xrow9.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell13.d0)={vdd} v(xdut.xarray.xrow9.xcell13.d0b)=0 v(xdut.xarray.xrow9.xcell13.d1)=0 v(xdut.xarray.xrow9.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow9.xcell14.d0)=0 v(xdut.xarray.xrow9.xcell14.d0b)={vdd} v(xdut.xarray.xrow9.xcell14.d1)={vdd} v(xdut.xarray.xrow9.xcell14.d1b)=0
.ic v(xdut.xarray.xrow9.xcell15.d0)=0 v(xdut.xarray.xrow9.xcell15.d0b)={vdd} v(xdut.xarray.xrow9.xcell15.d1)={vdd} v(xdut.xarray.xrow9.xcell15.d1b)=0
.ic v(xdut.xarray.xrow10.xcell0.d0)=0 v(xdut.xarray.xrow10.xcell0.d0b)={vdd} v(xdut.xarray.xrow10.xcell0.d1)={vdd} v(xdut.xarray.xrow10.xcell0.d1b)=0
.ic v(xdut.xarray.xrow10.xcell1.d0)={vdd} v(xdut.xarray.xrow10.xcell1.d0b)=0 v(xdut.xarray.xrow10.xcell1.d1)=0 v(xdut.xarray.xrow10.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell2.d0)=0 v(xdut.xarray.xrow10.xcell2.d0b)={vdd} v(xdut.xarray.xrow10.xcell2.d1)={vdd} v(xdut.xarray.xrow10.xcell2.d1b)=0
.ic v(xdut.xarray.xrow10.xcell3.d0)={vdd} v(xdut.xarray.xrow10.xcell3.d0b)=0 v(xdut.xarray.xrow10.xcell3.d1)=0 v(xdut.xarray.xrow10.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell4.d0)={vdd} v(xdut.xarray.xrow10.xcell4.d0b)=0 v(xdut.xarray.xrow10.xcell4.d1)=0 v(xdut.xarray.xrow10.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell5.d0)=0 v(xdut.xarray.xrow10.xcell5.d0b)={vdd} v(xdut.xarray.xrow10.xcell5.d1)={vdd} v(xdut.xarray.xrow10.xcell5.d1b)=0
.ic v(xdut.xarray.xrow10.xcell6.d0)={vdd} v(xdut.xarray.xrow10.xcell6.d0b)=0 v(xdut.xarray.xrow10.xcell6.d1)=0 v(xdut.xarray.xrow10.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell7.d0)=0 v(xdut.xarray.xrow10.xcell7.d0b)={vdd} v(xdut.xarray.xrow10.xcell7.d1)={vdd} v(xdut.xarray.xrow10.xcell7.d1b)=0
.ic v(xdut.xarray.xrow10.xcell8.d0)=0 v(xdut.xarray.xrow10.xcell8.d0b)={vdd} v(xdut.xarray.xrow10.xcell8.d1)={vdd} v(xdut.xarray.xrow10.xcell8.d1b)=0
.ic v(xdut.xarray.xrow10.xcell9.d0)=0 v(xdut.xarray.xrow10.xcell9.d0b)={vdd} v(xdut.xarray.xrow10.xcell9.d1)={vdd} v(xdut.xarray.xrow10.xcell9.d1b)=0
.ic v(xdut.xarray.xrow10.xcell10.d0)=0 v(xdut.xarray.xrow10.xcell10.d0b)={vdd} v(xdut.xarray.xrow10.xcell10.d1)={vdd} v(xdut.xarray.xrow10.xcell10.d1b)=0
.ic v(xdut.xarray.xrow10.xcell11.d0)=0 v(xdut.xarray.xrow10.xcell11.d0b)={vdd} v(xdut.xarray.xrow10.xcell11.d1)=0 v(xdut.xarray.xrow10.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell12.d0)={vdd} v(xdut.xarray.xrow10.xcell12.d0b)=0 v(xdut.xarray.xrow10.xcell12.d1)=0 v(xdut.xarray.xrow10.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell13.d0)={vdd} v(xdut.xarray.xrow10.xcell13.d0b)=0 v(xdut.xarray.xrow10.xcell13.d1)=0 v(xdut.xarray.xrow10.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow10.xcell14.d0)=0 v(xdut.xarray.xrow10.xcell14.d0b)={vdd} v(xdut.xarray.xrow10.xcell14.d1)={vdd} v(xdut.xarray.xrow10.xcell14.d1b)=0
.ic v(xdut.xarray.xrow10.xcell15.d0)=0 v(xdut.xarray.xrow10.xcell15.d0b)={vdd} v(xdut.xarray.xrow10.xcell15.d1)={vdd} v(xdut.xarray.xrow10.xcell15.d1b)=0
.ic v(xdut.xarray.xrow11.xcell0.d0)=0 v(xdut.xarray.xrow11.xcell0.d0b)={vdd} v(xdut.xarray.xrow11.xcell0.d1)={vdd} v(xdut.xarray.xrow11.xcell0.d1b)=0
.ic v(xdut.xarray.xrow11.xcell1.d0)={vdd} v(xdut.xarray.xrow11.xcell1.d0b)=0 v(xdut.xarray.xrow11.xcell1.d1)=0 v(xdut.xarray.xrow11.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell2.d0)=0 v(xdut.xarray.xrow11.xcell2.d0b)={vdd} v(xdut.xarray.xrow11.xcell2.d1)={vdd} v(xdut.xarray.xrow11.xcell2.d1b)=0
.ic v(xdut.xarray.xrow11.xcell3.d0)={vdd} v(xdut.xarray.xrow11.xcell3.d0b)=0 v(xdut.xarray.xrow11.xcell3.d1)=0 v(xdut.xarray.xrow11.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell4.d0)={vdd} v(xdut.xarray.xrow11.xcell4.d0b)=0 v(xdut.xarray.xrow11.xcell4.d1)=0 v(xdut.xarray.xrow11.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell5.d0)=0 v(xdut.xarray.xrow11.xcell5.d0b)={vdd} v(xdut.xarray.xrow11.xcell5.d1)={vdd} v(xdut.xarray.xrow11.xcell5.d1b)=0
.ic v(xdut.xarray.xrow11.xcell6.d0)={vdd} v(xdut.xarray.xrow11.xcell6.d0b)=0 v(xdut.xarray.xrow11.xcell6.d1)=0 v(xdut.xarray.xrow11.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell7.d0)=0 v(xdut.xarray.xrow11.xcell7.d0b)={vdd} v(xdut.xarray.xrow11.xcell7.d1)={vdd} v(xdut.xarray.xrow11.xcell7.d1b)=0
.ic v(xdut.xarray.xrow11.xcell8.d0)=0 v(xdut.xarray.xrow11.xcell8.d0b)={vdd} v(xdut.xarray.xrow11.xcell8.d1)={vdd} v(xdut.xarray.xrow11.xcell8.d1b)=0
.ic v(xdut.xarray.xrow11.xcell9.d0)=0 v(xdut.xarray.xrow11.xcell9.d0b)={vdd} v(xdut.xarray.xrow11.xcell9.d1)={vdd} v(xdut.xarray.xrow11.xcell9.d1b)=0
.ic v(xdut.xarray.xrow11.xcell10.d0)={vdd} v(xdut.xarray.xrow11.xcell10.d0b)=0 v(xdut.xarray.xrow11.xcell10.d1)=0 v(xdut.xarray.xrow11.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell11.d0)=0 v(xdut.xarray.xrow11.xcell11.d0b)={vdd} v(xdut.xarray.xrow11.xcell11.d1)={vdd} v(xdut.xarray.xrow11.xcell11.d1b)=0
.ic v(xdut.xarray.xrow11.xcell12.d0)=0 v(xdut.xarray.xrow11.xcell12.d0b)={vdd} v(xdut.xarray.xrow11.xcell12.d1)=0 v(xdut.xarray.xrow11.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell13.d0)={vdd} v(xdut.xarray.xrow11.xcell13.d0b)=0 v(xdut.xarray.xrow11.xcell13.d1)=0 v(xdut.xarray.xrow11.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow11.xcell14.d0)=0 v(xdut.xarray.xrow11.xcell14.d0b)={vdd} v(xdut.xarray.xrow11.xcell14.d1)={vdd} v(xdut.xarray.xrow11.xcell14.d1b)=0
.ic v(xdut.xarray.xrow11.xcell15.d0)=0 v(xdut.xarray.xrow11.xcell15.d0b)={vdd} v(xdut.xarray.xrow11.xcell15.d1)={vdd} v(xdut.xarray.xrow11.xcell15.d1b)=0
.ic v(xdut.xarray.xrow12.xcell0.d0)=0 v(xdut.xarray.xrow12.xcell0.d0b)={vdd} v(xdut.xarray.xrow12.xcell0.d1)={vdd} v(xdut.xarray.xrow12.xcell0.d1b)=0
.ic v(xdut.xarray.xrow12.xcell1.d0)={vdd} v(xdut.xarray.xrow12.xcell1.d0b)=0 v(xdut.xarray.xrow12.xcell1.d1)=0 v(xdut.xarray.xrow12.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell2.d0)=0 v(xdut.xarray.xrow12.xcell2.d0b)={vdd} v(xdut.xarray.xrow12.xcell2.d1)={vdd} v(xdut.xarray.xrow12.xcell2.d1b)=0
.ic v(xdut.xarray.xrow12.xcell3.d0)={vdd} v(xdut.xarray.xrow12.xcell3.d0b)=0 v(xdut.xarray.xrow12.xcell3.d1)=0 v(xdut.xarray.xrow12.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell4.d0)={vdd} v(xdut.xarray.xrow12.xcell4.d0b)=0 v(xdut.xarray.xrow12.xcell4.d1)=0 v(xdut.xarray.xrow12.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell5.d0)=0 v(xdut.xarray.xrow12.xcell5.d0b)={vdd} v(xdut.xarray.xrow12.xcell5.d1)={vdd} v(xdut.xarray.xrow12.xcell5.d1b)=0
.ic v(xdut.xarray.xrow12.xcell6.d0)={vdd} v(xdut.xarray.xrow12.xcell6.d0b)=0 v(xdut.xarray.xrow12.xcell6.d1)=0 v(xdut.xarray.xrow12.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell7.d0)=0 v(xdut.xarray.xrow12.xcell7.d0b)={vdd} v(xdut.xarray.xrow12.xcell7.d1)={vdd} v(xdut.xarray.xrow12.xcell7.d1b)=0
.ic v(xdut.xarray.xrow12.xcell8.d0)=0 v(xdut.xarray.xrow12.xcell8.d0b)={vdd} v(xdut.xarray.xrow12.xcell8.d1)={vdd} v(xdut.xarray.xrow12.xcell8.d1b)=0
.ic v(xdut.xarray.xrow12.xcell9.d0)=0 v(xdut.xarray.xrow12.xcell9.d0b)={vdd} v(xdut.xarray.xrow12.xcell9.d1)={vdd} v(xdut.xarray.xrow12.xcell9.d1b)=0
.ic v(xdut.xarray.xrow12.xcell10.d0)={vdd} v(xdut.xarray.xrow12.xcell10.d0b)=0 v(xdut.xarray.xrow12.xcell10.d1)=0 v(xdut.xarray.xrow12.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell11.d0)={vdd} v(xdut.xarray.xrow12.xcell11.d0b)=0 v(xdut.xarray.xrow12.xcell11.d1)=0 v(xdut.xarray.xrow12.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell12.d0)=0 v(xdut.xarray.xrow12.xcell12.d0b)={vdd} v(xdut.xarray.xrow12.xcell12.d1)={vdd} v(xdut.xarray.xrow12.xcell12.d1b)=0
.ic v(xdut.xarray.xrow12.xcell13.d0)=0 v(xdut.xarray.xrow12.xcell13.d0b)={vdd} v(xdut.xarray.xrow12.xcell13.d1)=0 v(xdut.xarray.xrow12.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow12.xcell14.d0)=0 v(xdut.xarray.xrow12.xcell14.d0b)={vdd} v(xdut.xarray.xrow12.xcell14.d1)={vdd} v(xdut.xarray.xrow12.xcell14.d1b)=0
.ic v(xdut.xarray.xrow12.xcell15.d0)=0 v(xdut.xarray.xrow12.xcell15.d0b)={vdd} v(xdut.xarray.xrow12.xcell15.d1)={vdd} v(xdut.xarray.xrow12.xcell15.d1b)=0
.ic v(xdut.xarray.xrow13.xcell0.d0)=0 v(xdut.xarray.xrow13.xcell0.d0b)={vdd} v(xdut.xarray.xrow13.xcell0.d1)={vdd} v(xdut.xarray.xrow13.xcell0.d1b)=0
.ic v(xdut.xarray.xrow13.xcell1.d0)={vdd} v(xdut.xarray.xrow13.xcell1.d0b)=0 v(xdut.xarray.xrow13.xcell1.d1)=0 v(xdut.xarray.xrow13.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell2.d0)=0 v(xdut.xarray.xrow13.xcell2.d0b)={vdd} v(xdut.xarray.xrow13.xcell2.d1)={vdd} v(xdut.xarray.xrow13.xcell2.d1b)=0
.ic v(xdut.xarray.xrow13.xcell3.d0)={vdd} v(xdut.xarray.xrow13.xcell3.d0b)=0 v(xdut.xarray.xrow13.xcell3.d1)=0 v(xdut.xarray.xrow13.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell4.d0)={vdd} v(xdut.xarray.xrow13.xcell4.d0b)=0 v(xdut.xarray.xrow13.xcell4.d1)=0 v(xdut.xarray.xrow13.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell5.d0)=0 v(xdut.xarray.xrow13.xcell5.d0b)={vdd} v(xdut.xarray.xrow13.xcell5.d1)={vdd} v(xdut.xarray.xrow13.xcell5.d1b)=0
.ic v(xdut.xarray.xrow13.xcell6.d0)={vdd} v(xdut.xarray.xrow13.xcell6.d0b)=0 v(xdut.xarray.xrow13.xcell6.d1)=0 v(xdut.xarray.xrow13.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell7.d0)=0 v(xdut.xarray.xrow13.xcell7.d0b)={vdd} v(xdut.xarray.xrow13.xcell7.d1)={vdd} v(xdut.xarray.xrow13.xcell7.d1b)=0
.ic v(xdut.xarray.xrow13.xcell8.d0)=0 v(xdut.xarray.xrow13.xcell8.d0b)={vdd} v(xdut.xarray.xrow13.xcell8.d1)={vdd} v(xdut.xarray.xrow13.xcell8.d1b)=0
.ic v(xdut.xarray.xrow13.xcell9.d0)=0 v(xdut.xarray.xrow13.xcell9.d0b)={vdd} v(xdut.xarray.xrow13.xcell9.d1)={vdd} v(xdut.xarray.xrow13.xcell9.d1b)=0
.ic v(xdut.xarray.xrow13.xcell10.d0)={vdd} v(xdut.xarray.xrow13.xcell10.d0b)=0 v(xdut.xarray.xrow13.xcell10.d1)=0 v(xdut.xarray.xrow13.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell11.d0)={vdd} v(xdut.xarray.xrow13.xcell11.d0b)=0 v(xdut.xarray.xrow13.xcell11.d1)=0 v(xdut.xarray.xrow13.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell12.d0)={vdd} v(xdut.xarray.xrow13.xcell12.d0b)=0 v(xdut.xarray.xrow13.xcell12.d1)=0 v(xdut.xarray.xrow13.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell13.d0)=0 v(xdut.xarray.xrow13.xcell13.d0b)={vdd} v(xdut.xarray.xrow13.xcell13.d1)={vdd} v(xdut.xarray.xrow13.xcell13.d1b)=0
.ic v(xdut.xarray.xrow13.xcell14.d0)=0 v(xdut.xarray.xrow13.xcell14.d0b)={vdd} v(xdut.xarray.xrow13.xcell14.d1)=0 v(xdut.xarray.xrow13.xcell14.d1b)={vdd}
.ic v(xdut.xarray.xrow13.xcell15.d0)=0 v(xdut.xarray.xrow13.xcell15.d0b)={vdd} v(xdut.xarray.xrow13.xcell15.d1)={vdd} v(xdut.xarray.xrow13.xcell15.d1b)=0
.ic v(xdut.xarray.xrow14.xcell0.d0)=0 v(xdut.xarray.xrow14.xcell0.d0b)={vdd} v(xdut.xarray.xrow14.xcell0.d1)={vdd} v(xdut.xarray.xrow14.xcell0.d1b)=0
.ic v(xdut.xarray.xrow14.xcell1.d0)={vdd} v(xdut.xarray.xrow14.xcell1.d0b)=0 v(xdut.xarray.xrow14.xcell1.d1)=0 v(xdut.xarray.xrow14.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell2.d0)=0 v(xdut.xarray.xrow14.xcell2.d0b)={vdd} v(xdut.xarray.xrow14.xcell2.d1)={vdd} v(xdut.xarray.xrow14.xcell2.d1b)=0
.ic v(xdut.xarray.xrow14.xcell3.d0)={vdd} v(xdut.xarray.xrow14.xcell3.d0b)=0 v(xdut.xarray.xrow14.xcell3.d1)=0 v(xdut.xarray.xrow14.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell4.d0)={vdd} v(xdut.xarray.xrow14.xcell4.d0b)=0 v(xdut.xarray.xrow14.xcell4.d1)=0 v(xdut.xarray.xrow14.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell5.d0)=0 v(xdut.xarray.xrow14.xcell5.d0b)={vdd} v(xdut.xarray.xrow14.xcell5.d1)={vdd} v(xdut.xarray.xrow14.xcell5.d1b)=0
.ic v(xdut.xarray.xrow14.xcell6.d0)={vdd} v(xdut.xarray.xrow14.xcell6.d0b)=0 v(xdut.xarray.xrow14.xcell6.d1)=0 v(xdut.xarray.xrow14.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell7.d0)=0 v(xdut.xarray.xrow14.xcell7.d0b)={vdd} v(xdut.xarray.xrow14.xcell7.d1)={vdd} v(xdut.xarray.xrow14.xcell7.d1b)=0
.ic v(xdut.xarray.xrow14.xcell8.d0)=0 v(xdut.xarray.xrow14.xcell8.d0b)={vdd} v(xdut.xarray.xrow14.xcell8.d1)={vdd} v(xdut.xarray.xrow14.xcell8.d1b)=0
.ic v(xdut.xarray.xrow14.xcell9.d0)=0 v(xdut.xarray.xrow14.xcell9.d0b)={vdd} v(xdut.xarray.xrow14.xcell9.d1)={vdd} v(xdut.xarray.xrow14.xcell9.d1b)=0
.ic v(xdut.xarray.xrow14.xcell10.d0)={vdd} v(xdut.xarray.xrow14.xcell10.d0b)=0 v(xdut.xarray.xrow14.xcell10.d1)=0 v(xdut.xarray.xrow14.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell11.d0)={vdd} v(xdut.xarray.xrow14.xcell11.d0b)=0 v(xdut.xarray.xrow14.xcell11.d1)=0 v(xdut.xarray.xrow14.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell12.d0)={vdd} v(xdut.xarray.xrow14.xcell12.d0b)=0 v(xdut.xarray.xrow14.xcell12.d1)=0 v(xdut.xarray.xrow14.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell13.d0)={vdd} v(xdut.xarray.xrow14.xcell13.d0b)=0 v(xdut.xarray.xrow14.xcell13.d1)=0 v(xdut.xarray.xrow14.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell14.d0)={vdd} v(xdut.xarray.xrow14.xcell14.d0b)=0 v(xdut.xarray.xrow14.xcell14.d1)=0 v(xdut.xarray.xrow14.xcell14.d1b)={vdd}
.ic v(xdut.xarray.xrow14.xcell15.d0)=0 v(xdut.xarray.xrow14.xcell15.d0b)={vdd} v(xdut.xarray.xrow14.xcell15.d1)=0 v(xdut.xarray.xrow14.xcell15.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell0.d0)=0 v(xdut.xarray.xrow15.xcell0.d0b)={vdd} v(xdut.xarray.xrow15.xcell0.d1)=0 v(xdut.xarray.xrow15.xcell0.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell1.d0)={vdd} v(xdut.xarray.xrow15.xcell1.d0b)=0 v(xdut.xarray.xrow15.xcell1.d1)=0 v(xdut.xarray.xrow15.xcell1.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell2.d0)=0 v(xdut.xarray.xrow15.xcell2.d0b)={vdd} v(xdut.xarray.xrow15.xcell2.d1)={vdd} v(xdut.xarray.xrow15.xcell2.d1b)=0
.ic v(xdut.xarray.xrow15.xcell3.d0)={vdd} v(xdut.xarray.xrow15.xcell3.d0b)=0 v(xdut.xarray.xrow15.xcell3.d1)=0 v(xdut.xarray.xrow15.xcell3.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell4.d0)={vdd} v(xdut.xarray.xrow15.xcell4.d0b)=0 v(xdut.xarray.xrow15.xcell4.d1)=0 v(xdut.xarray.xrow15.xcell4.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell5.d0)=0 v(xdut.xarray.xrow15.xcell5.d0b)={vdd} v(xdut.xarray.xrow15.xcell5.d1)={vdd} v(xdut.xarray.xrow15.xcell5.d1b)=0
.ic v(xdut.xarray.xrow15.xcell6.d0)={vdd} v(xdut.xarray.xrow15.xcell6.d0b)=0 v(xdut.xarray.xrow15.xcell6.d1)=0 v(xdut.xarray.xrow15.xcell6.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell7.d0)=0 v(xdut.xarray.xrow15.xcell7.d0b)={vdd} v(xdut.xarray.xrow15.xcell7.d1)={vdd} v(xdut.xarray.xrow15.xcell7.d1b)=0
.ic v(xdut.xarray.xrow15.xcell8.d0)=0 v(xdut.xarray.xrow15.xcell8.d0b)={vdd} v(xdut.xarray.xrow15.xcell8.d1)={vdd} v(xdut.xarray.xrow15.xcell8.d1b)=0
.ic v(xdut.xarray.xrow15.xcell9.d0)=0 v(xdut.xarray.xrow15.xcell9.d0b)={vdd} v(xdut.xarray.xrow15.xcell9.d1)={vdd} v(xdut.xarray.xrow15.xcell9.d1b)=0
.ic v(xdut.xarray.xrow15.xcell10.d0)={vdd} v(xdut.xarray.xrow15.xcell10.d0b)=0 v(xdut.xarray.xrow15.xcell10.d1)=0 v(xdut.xarray.xrow15.xcell10.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell11.d0)={vdd} v(xdut.xarray.xrow15.xcell11.d0b)=0 v(xdut.xarray.xrow15.xcell11.d1)=0 v(xdut.xarray.xrow15.xcell11.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell12.d0)={vdd} v(xdut.xarray.xrow15.xcell12.d0b)=0 v(xdut.xarray.xrow15.xcell12.d1)=0 v(xdut.xarray.xrow15.xcell12.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell13.d0)={vdd} v(xdut.xarray.xrow15.xcell13.d0b)=0 v(xdut.xarray.xrow15.xcell13.d1)=0 v(xdut.xarray.xrow15.xcell13.d1b)={vdd}
.ic v(xdut.xarray.xrow15.xcell14.d0)=0 v(xdut.xarray.xrow15.xcell14.d0b)={vdd} v(xdut.xarray.xrow15.xcell14.d1)={vdd} v(xdut.xarray.xrow15.xcell14.d1b)=0
.ic v(xdut.xarray.xrow15.xcell15.d0)={vdd} v(xdut.xarray.xrow15.xcell15.d0b)=0 v(xdut.xarray.xrow15.xcell15.d1)=0 v(xdut.xarray.xrow15.xcell15.d1b)={vdd}
* settled sleep state: vvdd starts drained and settles during the hold
.ic v(xdut.vvdd)=0
.tran 0.05n 10076.000n 0 20n

.control
save v(vdd) v(xdut.vvdd) i(vmacro) v(ready)
run
meas tran charge integ i(vmacro) from=10026.000n to=10076.000n
meas tran vvdd_start find v(xdut.vvdd) at=10026.000n
meas tran vvdd_end find v(xdut.vvdd) at=10075.900n
let idd_ua = -charge / (50.000e-9) * 1e6
echo "idd_ua = $&idd_ua"
echo "vvdd_start_v = $&vvdd_start"
echo "vvdd_end_v = $&vvdd_end"
.endc
.end
