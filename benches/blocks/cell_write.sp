* cell_write.sp    writes one tcam_cell through its bitlines

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vvdd    vvdd    0  {vdd}
vss     vss     0  0

* -----------------------------------------------------------------------------
* drivers
* -----------------------------------------------------------------------------
* Every input is active low into a kit inverter on vvdd. The word line opens in
* the 2.5 ns high phase of cycles at 5, 10 and 15 ns and writes 1, X and 0.
vwl     nwl     0  pwl(0 {vdd} 5.15n {vdd} 5.2n 0 7.65n 0 7.7n {vdd}
+                      10.15n {vdd} 10.2n 0 12.65n 0 12.7n {vdd}
+                      15.15n {vdd} 15.2n 0 17.65n 0 17.7n {vdd})
vbl0    nbl0    0  pwl(0 {vdd} 14.9n {vdd} 14.95n 0 17.9n 0 17.95n {vdd})
vbl0b   nbl0b   0  pwl(0 {vdd} 4.9n {vdd} 4.95n 0 12.9n 0 12.95n {vdd})
vbl1    nbl1    0  pwl(0 {vdd} 4.9n {vdd} 4.95n 0 7.9n 0 7.95n {vdd})
vbl1b   nbl1b   0  pwl(0 {vdd} 9.9n {vdd} 9.95n 0 12.9n 0 12.95n {vdd}
+                      14.9n {vdd} 14.95n 0 17.9n 0 17.95n {vdd})
vslx    nidle   0  {vdd}

rwl     nwl     iwl    1k
xwl     wl      iwl    vvdd vss sg13g2_inv_4
rbl0    nbl0    ibl0   1k
xbl0    bl0     ibl0   vvdd vss sg13g2_inv_2
rbl0b   nbl0b   ibl0b  1k
xbl0b   bl0b    ibl0b  vvdd vss sg13g2_inv_2
rbl1    nbl1    ibl1   1k
xbl1    bl1     ibl1   vvdd vss sg13g2_inv_2
rbl1b   nbl1b   ibl1b  1k
xbl1b   bl1b    ibl1b  vvdd vss sg13g2_inv_2
rsl     nidle   isl    1k
xsl     sl      isl    vvdd vss sg13g2_inv_1
rslb    nidle   islb   1k
xslb    slb     islb   vvdd vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* cell under write and the rest of its row and column
* -----------------------------------------------------------------------------
vml     ml      0  {vdd}
xcell   ml sl slb wl bl0 bl0b bl1 bl1b vdd vss tcam_cell

* fifteen more cells on the word line (60 access gates) and on each bitline
xgwl    vss     wl     vss  vss  sg13_lv_nmos w=9.00u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
cwwl    wl      vss    12f
xjbl0   bl0     vss    vss  vss  sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xjbl0b  bl0b    vss    vss  vss  sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xjbl1   bl1     vss    vss  vss  sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xjbl1b  bl1b    vss    vss  vss  sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
cwbl0   bl0     vss    9f
cwbl0b  bl0b    vss    9f
cwbl1   bl1     vss    9f
cwbl1b  bl1b    vss    9f

* stored 0 before the first write
.ic v(xcell.d0)={vdd} v(xcell.d0b)=0 v(xcell.d1)=0 v(xcell.d1b)={vdd}

.control
save v(vdd) v(wl) v(xcell.d0) v(xcell.d0b) v(xcell.d1) v(xcell.d1b) v(bl0) v(bl1)
tran 5p 20n
meas tran supply find v(vdd) at=1n
let half = 0.5*supply

* -----------------------------------------------------------------------------
* stored levels after each write, and flip times from the word-line edge
* -----------------------------------------------------------------------------
meas tran d0_one find v(xcell.d0) at=9.5n
meas tran d1_one find v(xcell.d1) at=9.5n
meas tran d0_x find v(xcell.d0) at=14.5n
meas tran d1_x find v(xcell.d1) at=14.5n
meas tran d0_zero find v(xcell.d0) at=19.5n
meas tran d1_zero find v(xcell.d1) at=19.5n
meas tran wl_up when v(wl)=$&half rise=1
meas tran d0_fall when v(xcell.d0)=$&half fall=1
meas tran d1_rise when v(xcell.d1)=$&half rise=1
meas tran d1b_fall when v(xcell.d1b)=$&half fall=1
let flip0 = 1e9*(d0_fall - wl_up)
let flip1 = 1e9*(max(d1_rise, d1b_fall) - wl_up)
echo "d0_after_one_v = $&d0_one"
echo "d1_after_one_v = $&d1_one"
echo "d0_after_x_v = $&d0_x"
echo "d1_after_x_v = $&d1_x"
echo "d0_after_zero_v = $&d0_zero"
echo "d1_after_zero_v = $&d1_zero"
echo "d0_flip_ns = $&flip0"
echo "d1_flip_ns = $&flip1"
.endc

.end
