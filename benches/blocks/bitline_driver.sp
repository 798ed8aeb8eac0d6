bitline_driver block bench
* ------------------------------------------------------------------------
* bitline_driver.sp    Write encoding and bitline drive
* ------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

vvdd   vvdd   0  {vdd}
vbench vbench 0  {vdd}

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* blen high 1..3.5, 6..8.5 and 11..13.5 ns
vblen  blens  0  pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+                  11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0)
rblen  blens  blenr 1k
xblen1 blenb  blenr vbench 0  sg13g2_buf_2
xblen2 blen   blenb vbench 0  sg13g2_buf_8

* writes of 0, 1 and don't care
vwv    wvs    0  pwl(0 0 4.5n 0 4.55n {vdd})
rwv    wvs    wvr  1k
xwv    wvalue wvr  vbench 0  sg13g2_buf_1
vwc    wcs    0  pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
rwc    wcs    wcr  1k
xwc    wcare  wcr  vbench 0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdut   wvalue wcare blen bl0 bl0b bl1 bl1b vvdd 0  bitline_driver

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* each bitline: 16 access-device drains and 9.6 fF of wire
xabl00   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl01   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl02   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl03   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl04   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl05   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl06   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl07   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl08   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl09   bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl010  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl011  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl012  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl013  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl014  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl015  bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwire_bl0 bl0 0 9.6f
xabl0b0   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b1   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b2   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b3   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b4   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b5   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b6   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b7   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b8   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b9   bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b10  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b11  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b12  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b13  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b14  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl0b15  bl0b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwire_bl0b bl0b 0 9.6f
xabl10   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl11   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl12   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl13   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl14   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl15   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl16   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl17   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl18   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl19   bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl110  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl111  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl112  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl113  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl114  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl115  bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwire_bl1 bl1 0 9.6f
xabl1b0   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b1   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b2   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b3   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b4   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b5   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b6   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b7   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b8   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b9   bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b10  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b11  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b12  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b13  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b14  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xabl1b15  bl1b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwire_bl1b bl1b 0 9.6f

* blen net: gates of the other 15 drivers
xben0   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep0   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben1   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep1   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben2   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep2   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben3   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep3   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben4   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep4   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben5   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep5   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben6   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep6   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben7   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep7   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben8   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep8   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben9   0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep9   vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben10  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep10  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben11  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep11  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben12  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep12  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben13  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep13  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben14  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep14  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben15  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep15  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben16  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep16  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben17  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep17  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben18  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep18  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben19  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep19  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben20  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep20  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben21  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep21  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben22  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep22  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben23  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep23  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben24  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep24  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben25  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep25  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben26  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep26  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben27  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep27  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben28  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep28  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben29  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep29  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben30  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep30  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben31  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep31  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben32  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep32  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben33  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep33  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben34  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep34  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben35  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep35  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben36  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep36  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben37  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep37  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben38  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep38  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben39  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep39  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben40  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep40  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben41  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep41  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben42  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep42  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben43  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep43  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben44  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep44  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben45  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep45  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben46  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep46  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben47  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep47  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben48  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep48  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben49  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep49  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben50  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep50  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben51  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep51  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben52  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep52  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben53  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep53  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben54  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep54  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben55  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep55  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben56  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep56  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben57  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep57  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben58  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep58  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xben59  0 blen 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbep59  vvdd blen vvdd vvdd sg13_lv_pmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
cwire_blen blen 0 13f

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------

.tran 2p 15n

.control
run
let vd = v(vvdd)[0]
let vh = vd/2
let v90 = 0.9*vd
let v10 = 0.1*vd
meas tran t_rise trig v(blen) val=$&vh rise=1 targ v(bl0) val=$&v90 rise=1
meas tran t_fall trig v(blen) val=$&vh fall=1 targ v(bl0) val=$&v10 fall=1

* expected levels at the end of each enable and each gap
let errors = 0
let ok = 0
foreach t 3.4e-9 8.4e-9 13.4e-9 5.9e-9 10.9e-9
  meas tran b0 find v(bl0) at=$t
  meas tran b0b find v(bl0b) at=$t
  meas tran b1 find v(bl1) at=$t
  meas tran b1b find v(bl1b) at=$t
  let e0 = 0
  let e0b = 0
  let e1 = 0
  let e1b = 0
  if $t = 3.4e-9
    let e0 = vd
    let e1b = vd
  end
  if $t = 8.4e-9
    let e0b = vd
    let e1 = vd
  end
  if $t = 13.4e-9
    let e0b = vd
    let e1b = vd
  end
  if abs(b0 - e0) > 0.05
    let errors = errors + 1
  end
  if abs(b0b - e0b) > 0.05
    let errors = errors + 1
  end
  if abs(b1 - e1) > 0.05
    let errors = errors + 1
  end
  if abs(b1b - e1b) > 0.05
    let errors = errors + 1
  end
  let ok = ok + 4
end
let rise_ns = t_rise*1e9
let fall_ns = t_fall*1e9
echo "bitline.rise_ns = $&rise_ns"
echo "bitline.fall_ns = $&fall_ns"
echo "bitline.errors = $&errors"
echo "bitline.checked = $&ok"
.endc

.end
