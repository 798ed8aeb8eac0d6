clock_driver block bench
* ------------------------------------------------------------------------
* clock_driver.sp    Clock driver timing with its real loads
* ------------------------------------------------------------------------

.options method=gear reltol=1e-4
.param tper=5n

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

vvdd   vvdd  0  {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* clock, rising at 2, 7 and 12 ns: idle, search and write cycles
vclk   clks  0  pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0
+                12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0)
rclk   clks  clkr 1k
xclk1  clkb  clkr  vbench 0  sg13g2_buf_2
xclk2  clk   clkb  vbench 0  sg13g2_buf_8
cwire_clk clk 0 10f

* enables sampled by the clock gates: search at 7 ns, write at 12 ns
vse    ses   0  pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0)
rse    ses   ser  1k
xse    seb   ser  vbench 0  sg13g2_buf_1
vwe    wes   0  pwl(0 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
rwe    wes   wer  1k
xwe    web   wer  vbench 0  sg13g2_buf_1
vawk   awks  0  {vdd}
rawk   awks  awkr 1k
xawk   awake awkr vbench 0  sg13g2_buf_1

* clock gates as in the controller; sp needs a buffer for its 16 drivers
xgsp   spg   clk  seb  vbench 0  sg13g2_lgcp_1
xbsp   sp    spg  vbench 0  sg13g2_buf_8
xgwp   wp    clk  web  vbench 0  sg13g2_lgcp_1

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdut   clk awake sp wp sae len blen vvdd 0  clock_driver

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* sae: 16 latch clock inputs of about 2 fF and 40 fF of wire
xsan0   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap0   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan1   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap1   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan2   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap2   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan3   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap3   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan4   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap4   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan5   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap5   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan6   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap6   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan7   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap7   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan8   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap8   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan9   0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap9   vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan10  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap10  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan11  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap11  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan12  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap12  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan13  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap13  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan14  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap14  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsan15  0 sae 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsap15  vvdd sae vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_sae sae 0 40f

* len: 68 input latches and 60 fF of wire
xlat0   0 len q0 vvdd 0 input_latch
xlat1   0 len q1 vvdd 0 input_latch
xlat2   0 len q2 vvdd 0 input_latch
xlat3   0 len q3 vvdd 0 input_latch
xlat4   0 len q4 vvdd 0 input_latch
xlat5   0 len q5 vvdd 0 input_latch
xlat6   0 len q6 vvdd 0 input_latch
xlat7   0 len q7 vvdd 0 input_latch
xlat8   0 len q8 vvdd 0 input_latch
xlat9   0 len q9 vvdd 0 input_latch
xlat10  0 len q10 vvdd 0 input_latch
xlat11  0 len q11 vvdd 0 input_latch
xlat12  0 len q12 vvdd 0 input_latch
xlat13  0 len q13 vvdd 0 input_latch
xlat14  0 len q14 vvdd 0 input_latch
xlat15  0 len q15 vvdd 0 input_latch
xlat16  0 len q16 vvdd 0 input_latch
xlat17  0 len q17 vvdd 0 input_latch
xlat18  0 len q18 vvdd 0 input_latch
xlat19  0 len q19 vvdd 0 input_latch
xlat20  0 len q20 vvdd 0 input_latch
xlat21  0 len q21 vvdd 0 input_latch
xlat22  0 len q22 vvdd 0 input_latch
xlat23  0 len q23 vvdd 0 input_latch
xlat24  0 len q24 vvdd 0 input_latch
xlat25  0 len q25 vvdd 0 input_latch
xlat26  0 len q26 vvdd 0 input_latch
xlat27  0 len q27 vvdd 0 input_latch
xlat28  0 len q28 vvdd 0 input_latch
xlat29  0 len q29 vvdd 0 input_latch
xlat30  0 len q30 vvdd 0 input_latch
xlat31  0 len q31 vvdd 0 input_latch
xlat32  0 len q32 vvdd 0 input_latch
xlat33  0 len q33 vvdd 0 input_latch
xlat34  0 len q34 vvdd 0 input_latch
xlat35  0 len q35 vvdd 0 input_latch
xlat36  0 len q36 vvdd 0 input_latch
xlat37  0 len q37 vvdd 0 input_latch
xlat38  0 len q38 vvdd 0 input_latch
xlat39  0 len q39 vvdd 0 input_latch
xlat40  0 len q40 vvdd 0 input_latch
xlat41  0 len q41 vvdd 0 input_latch
xlat42  0 len q42 vvdd 0 input_latch
xlat43  0 len q43 vvdd 0 input_latch
xlat44  0 len q44 vvdd 0 input_latch
xlat45  0 len q45 vvdd 0 input_latch
xlat46  0 len q46 vvdd 0 input_latch
xlat47  0 len q47 vvdd 0 input_latch
xlat48  0 len q48 vvdd 0 input_latch
xlat49  0 len q49 vvdd 0 input_latch
xlat50  0 len q50 vvdd 0 input_latch
xlat51  0 len q51 vvdd 0 input_latch
xlat52  0 len q52 vvdd 0 input_latch
xlat53  0 len q53 vvdd 0 input_latch
xlat54  0 len q54 vvdd 0 input_latch
xlat55  0 len q55 vvdd 0 input_latch
xlat56  0 len q56 vvdd 0 input_latch
xlat57  0 len q57 vvdd 0 input_latch
xlat58  0 len q58 vvdd 0 input_latch
xlat59  0 len q59 vvdd 0 input_latch
xlat60  0 len q60 vvdd 0 input_latch
xlat61  0 len q61 vvdd 0 input_latch
xlat62  0 len q62 vvdd 0 input_latch
xlat63  0 len q63 vvdd 0 input_latch
xlat64  0 len q64 vvdd 0 input_latch
xlat65  0 len q65 vvdd 0 input_latch
xlat66  0 len q66 vvdd 0 input_latch
xlat67  0 len q67 vvdd 0 input_latch
cwire_len len 0 60f

* blen: 16 bitline drivers, bitlines as wire
xbld0   0 vvdd blen b0_0 b0b_0 b1_0 b1b_0 vvdd 0 bitline_driver
cwire_bl0 b0_0 0 15f
cwire_blb0 b0b_0 0 15f
cwire_bm0 b1_0 0 15f
cwire_bmb0 b1b_0 0 15f
xbld1   0 vvdd blen b0_1 b0b_1 b1_1 b1b_1 vvdd 0 bitline_driver
cwire_bl1 b0_1 0 15f
cwire_blb1 b0b_1 0 15f
cwire_bm1 b1_1 0 15f
cwire_bmb1 b1b_1 0 15f
xbld2   0 vvdd blen b0_2 b0b_2 b1_2 b1b_2 vvdd 0 bitline_driver
cwire_bl2 b0_2 0 15f
cwire_blb2 b0b_2 0 15f
cwire_bm2 b1_2 0 15f
cwire_bmb2 b1b_2 0 15f
xbld3   0 vvdd blen b0_3 b0b_3 b1_3 b1b_3 vvdd 0 bitline_driver
cwire_bl3 b0_3 0 15f
cwire_blb3 b0b_3 0 15f
cwire_bm3 b1_3 0 15f
cwire_bmb3 b1b_3 0 15f
xbld4   0 vvdd blen b0_4 b0b_4 b1_4 b1b_4 vvdd 0 bitline_driver
cwire_bl4 b0_4 0 15f
cwire_blb4 b0b_4 0 15f
cwire_bm4 b1_4 0 15f
cwire_bmb4 b1b_4 0 15f
xbld5   0 vvdd blen b0_5 b0b_5 b1_5 b1b_5 vvdd 0 bitline_driver
cwire_bl5 b0_5 0 15f
cwire_blb5 b0b_5 0 15f
cwire_bm5 b1_5 0 15f
cwire_bmb5 b1b_5 0 15f
xbld6   0 vvdd blen b0_6 b0b_6 b1_6 b1b_6 vvdd 0 bitline_driver
cwire_bl6 b0_6 0 15f
cwire_blb6 b0b_6 0 15f
cwire_bm6 b1_6 0 15f
cwire_bmb6 b1b_6 0 15f
xbld7   0 vvdd blen b0_7 b0b_7 b1_7 b1b_7 vvdd 0 bitline_driver
cwire_bl7 b0_7 0 15f
cwire_blb7 b0b_7 0 15f
cwire_bm7 b1_7 0 15f
cwire_bmb7 b1b_7 0 15f
xbld8   0 vvdd blen b0_8 b0b_8 b1_8 b1b_8 vvdd 0 bitline_driver
cwire_bl8 b0_8 0 15f
cwire_blb8 b0b_8 0 15f
cwire_bm8 b1_8 0 15f
cwire_bmb8 b1b_8 0 15f
xbld9   0 vvdd blen b0_9 b0b_9 b1_9 b1b_9 vvdd 0 bitline_driver
cwire_bl9 b0_9 0 15f
cwire_blb9 b0b_9 0 15f
cwire_bm9 b1_9 0 15f
cwire_bmb9 b1b_9 0 15f
xbld10  0 vvdd blen b0_10 b0b_10 b1_10 b1b_10 vvdd 0 bitline_driver
cwire_bl10 b0_10 0 15f
cwire_blb10 b0b_10 0 15f
cwire_bm10 b1_10 0 15f
cwire_bmb10 b1b_10 0 15f
xbld11  0 vvdd blen b0_11 b0b_11 b1_11 b1b_11 vvdd 0 bitline_driver
cwire_bl11 b0_11 0 15f
cwire_blb11 b0b_11 0 15f
cwire_bm11 b1_11 0 15f
cwire_bmb11 b1b_11 0 15f
xbld12  0 vvdd blen b0_12 b0b_12 b1_12 b1b_12 vvdd 0 bitline_driver
cwire_bl12 b0_12 0 15f
cwire_blb12 b0b_12 0 15f
cwire_bm12 b1_12 0 15f
cwire_bmb12 b1b_12 0 15f
xbld13  0 vvdd blen b0_13 b0b_13 b1_13 b1b_13 vvdd 0 bitline_driver
cwire_bl13 b0_13 0 15f
cwire_blb13 b0b_13 0 15f
cwire_bm13 b1_13 0 15f
cwire_bmb13 b1b_13 0 15f
xbld14  0 vvdd blen b0_14 b0b_14 b1_14 b1b_14 vvdd 0 bitline_driver
cwire_bl14 b0_14 0 15f
cwire_blb14 b0b_14 0 15f
cwire_bm14 b1_14 0 15f
cwire_bmb14 b1b_14 0 15f
xbld15  0 vvdd blen b0_15 b0b_15 b1_15 b1b_15 vvdd 0 bitline_driver
cwire_bl15 b0_15 0 15f
cwire_blb15 b0b_15 0 15f
cwire_bm15 b1_15 0 15f
cwire_bmb15 b1b_15 0 15f

* sp: 16 search-line drivers, one with its column load as the tracked line
xsld0  vvdd 0 sp sl0 slb0 vvdd 0 searchline_driver
xcsl0   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl1   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl2   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl3   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl4   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl5   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl6   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl7   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl8   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl9   0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl10  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl11  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl12  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl13  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl14  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl15  0 sl0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_sl0 sl0 0 9.6f
cwire_slb0 slb0 0 25f
xsld1  vvdd 0 sp sl1 slb1 vvdd 0 searchline_driver
cwire_sl1 sl1 0 25f
cwire_slb1 slb1 0 25f
xsld2  vvdd 0 sp sl2 slb2 vvdd 0 searchline_driver
cwire_sl2 sl2 0 25f
cwire_slb2 slb2 0 25f
xsld3  vvdd 0 sp sl3 slb3 vvdd 0 searchline_driver
cwire_sl3 sl3 0 25f
cwire_slb3 slb3 0 25f
xsld4  vvdd 0 sp sl4 slb4 vvdd 0 searchline_driver
cwire_sl4 sl4 0 25f
cwire_slb4 slb4 0 25f
xsld5  vvdd 0 sp sl5 slb5 vvdd 0 searchline_driver
cwire_sl5 sl5 0 25f
cwire_slb5 slb5 0 25f
xsld6  vvdd 0 sp sl6 slb6 vvdd 0 searchline_driver
cwire_sl6 sl6 0 25f
cwire_slb6 slb6 0 25f
xsld7  vvdd 0 sp sl7 slb7 vvdd 0 searchline_driver
cwire_sl7 sl7 0 25f
cwire_slb7 slb7 0 25f
xsld8  vvdd 0 sp sl8 slb8 vvdd 0 searchline_driver
cwire_sl8 sl8 0 25f
cwire_slb8 slb8 0 25f
xsld9  vvdd 0 sp sl9 slb9 vvdd 0 searchline_driver
cwire_sl9 sl9 0 25f
cwire_slb9 slb9 0 25f
xsld10 vvdd 0 sp sl10 slb10 vvdd 0 searchline_driver
cwire_sl10 sl10 0 25f
cwire_slb10 slb10 0 25f
xsld11 vvdd 0 sp sl11 slb11 vvdd 0 searchline_driver
cwire_sl11 sl11 0 25f
cwire_slb11 slb11 0 25f
xsld12 vvdd 0 sp sl12 slb12 vvdd 0 searchline_driver
cwire_sl12 sl12 0 25f
cwire_slb12 slb12 0 25f
xsld13 vvdd 0 sp sl13 slb13 vvdd 0 searchline_driver
cwire_sl13 sl13 0 25f
cwire_slb13 slb13 0 25f
xsld14 vvdd 0 sp sl14 slb14 vvdd 0 searchline_driver
cwire_sl14 sl14 0 25f
cwire_slb14 slb14 0 25f
xsld15 vvdd 0 sp sl15 slb15 vvdd 0 searchline_driver
cwire_sl15 sl15 0 25f
cwire_slb15 slb15 0 25f
cwire_sp sp 0 13f

* wp: four predecode gates of the row decoder
xwpl0  wpl0 wp vbench vbench vbench 0 sg13g2_nand3_1
xwpl1  wpl1 wp vbench vbench vbench 0 sg13g2_nand3_1
xwpl2  wpl2 wp vbench vbench vbench 0 sg13g2_nand3_1
xwpl3  wpl3 wp vbench vbench vbench 0 sg13g2_nand3_1
cwire_wp wp 0 10f

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------

.tran 2p 16.5n

.control
run
let vd = v(vvdd)[0]
let vh = vd/2
let v90 = 0.9*vd

* closing and sense edges
meas tran t_close   trig v(clk) val=$&vh rise=2 targ v(len)  val=$&vh fall=2
meas tran t_closew  trig v(clk) val=$&vh rise=3 targ v(len)  val=$&vh fall=3
meas tran t_sae     trig v(clk) val=$&vh fall=2 targ v(sae)  val=$&vh rise=2

* search cycle
meas tran t_sp      trig v(clk) val=$&vh rise=2 targ v(sp)   val=$&vh rise=1
meas tran t_sl      trig v(sp)  val=$&vh rise=1 targ v(sl0)  val=$&v90 rise=1
meas tran t_clksl   trig v(clk) val=$&vh rise=2 targ v(sl0)  val=$&v90 rise=1
meas tran t_rsl     trig v(sp)  val=$&vh rise=1 targ v(xdut.rsl) val=$&v90 rise=1
meas tran t_open_i  trig v(clk) val=$&vh fall=1 targ v(len)  val=$&vh rise=1
meas tran t_open_s  trig v(clk) val=$&vh fall=2 targ v(len)  val=$&vh rise=2
meas tran v_sl_open find v(sl0) when v(len)=$&vh rise=2

* write cycle
meas tran t_rwl     trig v(wp)  val=$&vh rise=1 targ v(xdut.rwl) val=$&v90 rise=1
meas tran t_open_w  trig v(clk) val=$&vh fall=3 targ v(len)  val=$&vh rise=3
meas tran v_wl_open find v(xdut.rwl) when v(len)=$&vh rise=3
meas tran t_blen_on trig v(clk) val=$&vh rise=3 targ v(blen) val=$&vh rise=1
meas tran t_blen_off trig v(clk) val=$&vh fall=3 targ v(blen) val=$&vh fall=1
meas tran v_wl_blen find v(xdut.rwl) when v(blen)=$&vh fall=1

let close_ns = t_close*1e9
let closew_ns = t_closew*1e9
let sae_ns = t_sae*1e9
let sp_ns = t_sp*1e9
let sl_ns = t_sl*1e9
let clksl_ns = t_clksl*1e9
let rsl_ns = t_rsl*1e9
let open_i_ns = t_open_i*1e9
let open_s_ns = t_open_s*1e9
let sl_open_mv = v_sl_open*1e3
let rwl_ns = t_rwl*1e9
let open_w_ns = t_open_w*1e9
let wl_open_mv = v_wl_open*1e3
let blen_on_ns = t_blen_on*1e9
let blen_off_ns = t_blen_off*1e9
let wl_blen_mv = v_wl_blen*1e3
echo "clock.len_close_ns = $&close_ns"
echo "clock.len_close_write_ns = $&closew_ns"
echo "clock.sae_ns = $&sae_ns"
echo "clock.sp_ns = $&sp_ns"
echo "clock.sl_ns = $&sl_ns"
echo "clock.clk_to_sl_ns = $&clksl_ns"
echo "clock.replica_sl_ns = $&rsl_ns"
echo "clock.len_open_idle_ns = $&open_i_ns"
echo "clock.len_open_search_ns = $&open_s_ns"
echo "clock.sl_at_open_mv = $&sl_open_mv"
echo "clock.replica_wl_ns = $&rwl_ns"
echo "clock.len_open_write_ns = $&open_w_ns"
echo "clock.wl_at_open_mv = $&wl_open_mv"
echo "clock.blen_on_ns = $&blen_on_ns"
echo "clock.blen_off_ns = $&blen_off_ns"
echo "clock.wl_at_blen_off_mv = $&wl_blen_mv"
.endc

.end
