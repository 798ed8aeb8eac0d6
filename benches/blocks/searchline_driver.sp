searchline_driver block bench
* ------------------------------------------------------------------------
* searchline_driver.sp    Search-line drive time into a full column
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

* sp high 1..3.5, 6..8.5 and 11..13.5 ns
vsp    sps    0  pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+                  11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0)
rsp    sps    spr  1k
xsp1   spb    spr  vbench 0  sg13g2_buf_2
xsp2   sp     spb  vbench 0  sg13g2_buf_8

* key 1, then 0, then masked
vkey   keys   0  pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
rkey   keys   keyr 1k
xkey   key    keyr vbench 0  sg13g2_buf_1
vmask  masks  0  pwl(0 0 9.5n 0 9.55n {vdd})
rmask  masks  maskr 1k
xmask  mask   maskr vbench 0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdut   key mask sp sl slb vvdd 0  searchline_driver

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* each line: 16 compare gates and 9.6 fF of wire
xcsl0   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl1   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl2   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl3   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl4   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl5   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl6   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl7   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl8   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl9   0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl10  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl11  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl12  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl13  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl14  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl15  0 sl 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_sl sl 0 9.6f
xcslb0   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb1   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb2   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb3   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb4   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb5   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb6   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb7   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb8   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb9   0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb10  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb11  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb12  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb13  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb14  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcslb15  0 slb 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_slb slb 0 9.6f

* sp net: gates of the other 15 drivers and 13 fF of wire
xspn0   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp0   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn1   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp1   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn2   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp2   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn3   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp3   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn4   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp4   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn5   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp5   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn6   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp6   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn7   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp7   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn8   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp8   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn9   0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp9   vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn10  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp10  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn11  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp11  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn12  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp12  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn13  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp13  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn14  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp14  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn15  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp15  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn16  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp16  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn17  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp17  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn18  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp18  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn19  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp19  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn20  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp20  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn21  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp21  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn22  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp22  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn23  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp23  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn24  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp24  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn25  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp25  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn26  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp26  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn27  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp27  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn28  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp28  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xspn29  0 sp 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xspp29  vvdd sp vvdd vvdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_sp sp 0 13f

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
meas tran t_sl   trig v(sp) val=$&vh rise=1 targ v(sl)  val=$&v90 rise=1
meas tran t_slb  trig v(sp) val=$&vh rise=2 targ v(slb) val=$&v90 rise=1
meas tran t_slf  trig v(sp) val=$&vh fall=1 targ v(sl)  val=$&v10 fall=1
meas tran v_slb1 max v(slb) from=0.5n to=4.5n
meas tran v_sl2  max v(sl)  from=5.5n to=9.5n
meas tran v_sl3  max v(sl)  from=10.5n to=15n
meas tran v_slb3 max v(slb) from=10.5n to=15n
let idle = max(max(v_slb1, v_sl2), max(v_sl3, v_slb3))
let sl_ns = t_sl*1e9
let slb_ns = t_slb*1e9
let slf_ns = t_slf*1e9
echo "searchline.sl_rise_ns = $&sl_ns"
echo "searchline.slb_rise_ns = $&slb_ns"
echo "searchline.sl_fall_ns = $&slf_ns"
echo "searchline.idle_line_max_v = $&idle"
.endc

.end
