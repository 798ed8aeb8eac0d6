* sense_row.sp    two match lines on one sense pair

.options method=gear reltol=1e-4
.include $ROOT/spice/tcam_row.spice

* -----------------------------------------------------------------------------
* supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vvdd    vvdd    0  {vdd}
vbench  vbench  0  {vdd}
vss     vss     0  0

vvref   nvref   0  {vref}
rvref   nvref   vref  1k
xcref   vref    vss   cap_cmim w=25.8u l=25.8u

* -----------------------------------------------------------------------------
* clock, sense enable, capture and clamp
* -----------------------------------------------------------------------------
* nclkn is clk inverted, so sae is the clk low phase with edges at 2.5, 5, 7.5 ...
vclkn   nclkn   0  pwl(0 0 2.475n 0 2.525n {vdd} 4.975n {vdd} 5.025n 0
+                      7.475n 0 7.525n {vdd} 9.975n {vdd} 10.025n 0
+                      12.475n 0 12.525n {vdd} 14.975n {vdd} 15.025n 0)
rsae    nclkn   isae  1k
xsae    sae     isae  vvdd vss sg13g2_buf_4

vcap    ncap    0  {vdd}
rcap    ncap    icap  1k
xcap    capture icap  vvdd vss sg13g2_buf_1

vclamp  nclamp  0  pwl(0 {vdd} 5.2n {vdd} 5.25n 0)
rclamp  nclamp  iclamp  1k
xclamp  clamp   iclamp  vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* search-line drivers
* -----------------------------------------------------------------------------
* Inputs are active low. The edges lag the clock by 0.15 ns, as the search-line
* driver will, so the precharge is off before the lines move.
vsp     nsp     0  pwl(0 {vdd} 5.125n {vdd} 5.175n 0 7.625n 0 7.675n {vdd}
+                      10.125n {vdd} 10.175n 0 12.625n 0 12.675n {vdd})
vsp1    nsp1    0  pwl(0 {vdd} 5.125n {vdd} 5.175n 0 7.625n 0 7.675n {vdd})
vsp2    nsp2    0  pwl(0 {vdd} 10.125n {vdd} 10.175n 0 12.625n 0 12.675n {vdd})
vidle   nidle   0  {vdd}

rsl0   nidle  isl0   1k
xsl0   sl0    isl0   vvdd vss sg13g2_inv_4
rslb0  nsp    islb0  1k
xslb0  slb0   islb0  vvdd vss sg13g2_inv_4
rsl1   nsp    isl1   1k
xsl1   sl1    isl1   vvdd vss sg13g2_inv_4
rslb1  nidle  islb1  1k
xslb1  slb1   islb1  vvdd vss sg13g2_inv_4
rsl2   nsp    isl2   1k
xsl2   sl2    isl2   vvdd vss sg13g2_inv_4
rslb2  nidle  islb2  1k
xslb2  slb2   islb2  vvdd vss sg13g2_inv_4
rsl3   nidle  isl3   1k
xsl3   sl3    isl3   vvdd vss sg13g2_inv_4
rslb3  nsp    islb3  1k
xslb3  slb3   islb3  vvdd vss sg13g2_inv_4
rsl4   nidle  isl4   1k
xsl4   sl4    isl4   vvdd vss sg13g2_inv_4
rslb4  nidle  islb4  1k
xslb4  slb4   islb4  vvdd vss sg13g2_inv_4
rsl5   nsp    isl5   1k
xsl5   sl5    isl5   vvdd vss sg13g2_inv_4
rslb5  nidle  islb5  1k
xslb5  slb5   islb5  vvdd vss sg13g2_inv_4
rsl6   nidle  isl6   1k
xsl6   sl6    isl6   vvdd vss sg13g2_inv_4
rslb6  nsp    islb6  1k
xslb6  slb6   islb6  vvdd vss sg13g2_inv_4
rsl7   nidle  isl7   1k
xsl7   sl7    isl7   vvdd vss sg13g2_inv_4
rslb7  nsp    islb7  1k
xslb7  slb7   islb7  vvdd vss sg13g2_inv_4
rsl8   nidle  isl8   1k
xsl8   sl8    isl8   vvdd vss sg13g2_inv_4
rslb8  nsp    islb8  1k
xslb8  slb8   islb8  vvdd vss sg13g2_inv_4
rsl9   nsp    isl9   1k
xsl9   sl9    isl9   vvdd vss sg13g2_inv_4
rslb9  nidle  islb9  1k
xslb9  slb9   islb9  vvdd vss sg13g2_inv_4
rsl10  nsp    isl10  1k
xsl10  sl10   isl10  vvdd vss sg13g2_inv_4
rslb10 nidle  islb10 1k
xslb10 slb10  islb10 vvdd vss sg13g2_inv_4
rsl11  nsp    isl11  1k
xsl11  sl11   isl11  vvdd vss sg13g2_inv_4
rslb11 nidle  islb11 1k
xslb11 slb11  islb11 vvdd vss sg13g2_inv_4
rsl12  nidle  isl12  1k
xsl12  sl12   isl12  vvdd vss sg13g2_inv_4
rslb12 nsp    islb12 1k
xslb12 slb12  islb12 vvdd vss sg13g2_inv_4
rsl13  nidle  isl13  1k
xsl13  sl13   isl13  vvdd vss sg13g2_inv_4
rslb13 nsp    islb13 1k
xslb13 slb13  islb13 vvdd vss sg13g2_inv_4
rsl14  nsp    isl14  1k
xsl14  sl14   isl14  vvdd vss sg13g2_inv_4
rslb14 nidle  islb14 1k
xslb14 slb14  islb14 vvdd vss sg13g2_inv_4
rsl15  nsp2   isl15  1k
xsl15  sl15   isl15  vvdd vss sg13g2_inv_4
rslb15 nsp1   islb15 1k
xslb15 slb15  islb15 vvdd vss sg13g2_inv_4

* fourteen more rows of compare gates and wire on every search line
xglsl0   vss  sl0   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl0   sl0   vss  8.4f
xglslb0  vss  slb0  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb0  slb0  vss  8.4f
xglsl1   vss  sl1   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl1   sl1   vss  8.4f
xglslb1  vss  slb1  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb1  slb1  vss  8.4f
xglsl2   vss  sl2   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl2   sl2   vss  8.4f
xglslb2  vss  slb2  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb2  slb2  vss  8.4f
xglsl3   vss  sl3   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl3   sl3   vss  8.4f
xglslb3  vss  slb3  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb3  slb3  vss  8.4f
xglsl4   vss  sl4   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl4   sl4   vss  8.4f
xglslb4  vss  slb4  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb4  slb4  vss  8.4f
xglsl5   vss  sl5   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl5   sl5   vss  8.4f
xglslb5  vss  slb5  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb5  slb5  vss  8.4f
xglsl6   vss  sl6   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl6   sl6   vss  8.4f
xglslb6  vss  slb6  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb6  slb6  vss  8.4f
xglsl7   vss  sl7   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl7   sl7   vss  8.4f
xglslb7  vss  slb7  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb7  slb7  vss  8.4f
xglsl8   vss  sl8   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl8   sl8   vss  8.4f
xglslb8  vss  slb8  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb8  slb8  vss  8.4f
xglsl9   vss  sl9   vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl9   sl9   vss  8.4f
xglslb9  vss  slb9  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb9  slb9  vss  8.4f
xglsl10  vss  sl10  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl10  sl10  vss  8.4f
xglslb10 vss  slb10 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb10 slb10 vss  8.4f
xglsl11  vss  sl11  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl11  sl11  vss  8.4f
xglslb11 vss  slb11 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb11 slb11 vss  8.4f
xglsl12  vss  sl12  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl12  sl12  vss  8.4f
xglslb12 vss  slb12 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb12 slb12 vss  8.4f
xglsl13  vss  sl13  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl13  sl13  vss  8.4f
xglslb13 vss  slb13 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb13 slb13 vss  8.4f
xglsl14  vss  sl14  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl14  sl14  vss  8.4f
xglslb14 vss  slb14 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb14 slb14 vss  8.4f
xglsl15  vss  sl15  vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlsl15  sl15  vss  8.4f
xglslb15 vss  slb15 vss  vss  sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
cwlslb15 slb15 vss  8.4f

* -----------------------------------------------------------------------------
* two entries, sense pair and output loads
* -----------------------------------------------------------------------------
xrow0 ml0 vss sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 
+ sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 
+ slb13 slb14 slb15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vdd vss tcam_row
xrow1 ml1 vss sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 
+ sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 
+ slb13 slb14 slb15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss 
+ vss vss vss vss vss vss vss vss vss vss vss vdd vss tcam_row

xsense  ml0 ml1 vref sae capture clamp match0 match1 vvdd vdd vss sense_pair

xload0  lq0 lqn0 vss match0 vbench vbench vss sg13g2_dfrbp_1
xload1  lq1 lqn1 vss match1 vbench vbench vss sg13g2_dfrbp_1
cwmatch0  match0  vss  10f
cwmatch1  match1  vss  10f

* trip fixture, open in the main run
vforce  force   0  0.66
rforce  force   ml0  1e12

* -----------------------------------------------------------------------------
* stored words, lines start at 0 V
* -----------------------------------------------------------------------------
* row 0 holds 0 1 X 0 1 1 X 0 0 1 X 1 0 0 1 0 (column 0 first), row 1 differs
* in column 15 only
.ic v(ml0)=0 v(ml1)=0
.ic v(xrow0.xcell0.d0)={vdd} v(xrow0.xcell0.d0b)=0     v(xrow0.xcell0.d1)=0     v(xrow0.xcell0.d1b)={vdd}
.ic v(xrow0.xcell1.d0)=0     v(xrow0.xcell1.d0b)={vdd} v(xrow0.xcell1.d1)={vdd} v(xrow0.xcell1.d1b)=0
.ic v(xrow0.xcell2.d0)=0     v(xrow0.xcell2.d0b)={vdd} v(xrow0.xcell2.d1)=0     v(xrow0.xcell2.d1b)={vdd}
.ic v(xrow0.xcell3.d0)={vdd} v(xrow0.xcell3.d0b)=0     v(xrow0.xcell3.d1)=0     v(xrow0.xcell3.d1b)={vdd}
.ic v(xrow0.xcell4.d0)=0     v(xrow0.xcell4.d0b)={vdd} v(xrow0.xcell4.d1)={vdd} v(xrow0.xcell4.d1b)=0
.ic v(xrow0.xcell5.d0)=0     v(xrow0.xcell5.d0b)={vdd} v(xrow0.xcell5.d1)={vdd} v(xrow0.xcell5.d1b)=0
.ic v(xrow0.xcell6.d0)=0     v(xrow0.xcell6.d0b)={vdd} v(xrow0.xcell6.d1)=0     v(xrow0.xcell6.d1b)={vdd}
.ic v(xrow0.xcell7.d0)={vdd} v(xrow0.xcell7.d0b)=0     v(xrow0.xcell7.d1)=0     v(xrow0.xcell7.d1b)={vdd}
.ic v(xrow0.xcell8.d0)={vdd} v(xrow0.xcell8.d0b)=0     v(xrow0.xcell8.d1)=0     v(xrow0.xcell8.d1b)={vdd}
.ic v(xrow0.xcell9.d0)=0     v(xrow0.xcell9.d0b)={vdd} v(xrow0.xcell9.d1)={vdd} v(xrow0.xcell9.d1b)=0
.ic v(xrow0.xcell10.d0)=0     v(xrow0.xcell10.d0b)={vdd} v(xrow0.xcell10.d1)=0     v(xrow0.xcell10.d1b)={vdd}
.ic v(xrow0.xcell11.d0)=0     v(xrow0.xcell11.d0b)={vdd} v(xrow0.xcell11.d1)={vdd} v(xrow0.xcell11.d1b)=0
.ic v(xrow0.xcell12.d0)={vdd} v(xrow0.xcell12.d0b)=0     v(xrow0.xcell12.d1)=0     v(xrow0.xcell12.d1b)={vdd}
.ic v(xrow0.xcell13.d0)={vdd} v(xrow0.xcell13.d0b)=0     v(xrow0.xcell13.d1)=0     v(xrow0.xcell13.d1b)={vdd}
.ic v(xrow0.xcell14.d0)=0     v(xrow0.xcell14.d0b)={vdd} v(xrow0.xcell14.d1)={vdd} v(xrow0.xcell14.d1b)=0
.ic v(xrow0.xcell15.d0)={vdd} v(xrow0.xcell15.d0b)=0     v(xrow0.xcell15.d1)=0     v(xrow0.xcell15.d1b)={vdd}
.ic v(xrow1.xcell0.d0)={vdd} v(xrow1.xcell0.d0b)=0     v(xrow1.xcell0.d1)=0     v(xrow1.xcell0.d1b)={vdd}
.ic v(xrow1.xcell1.d0)=0     v(xrow1.xcell1.d0b)={vdd} v(xrow1.xcell1.d1)={vdd} v(xrow1.xcell1.d1b)=0
.ic v(xrow1.xcell2.d0)=0     v(xrow1.xcell2.d0b)={vdd} v(xrow1.xcell2.d1)=0     v(xrow1.xcell2.d1b)={vdd}
.ic v(xrow1.xcell3.d0)={vdd} v(xrow1.xcell3.d0b)=0     v(xrow1.xcell3.d1)=0     v(xrow1.xcell3.d1b)={vdd}
.ic v(xrow1.xcell4.d0)=0     v(xrow1.xcell4.d0b)={vdd} v(xrow1.xcell4.d1)={vdd} v(xrow1.xcell4.d1b)=0
.ic v(xrow1.xcell5.d0)=0     v(xrow1.xcell5.d0b)={vdd} v(xrow1.xcell5.d1)={vdd} v(xrow1.xcell5.d1b)=0
.ic v(xrow1.xcell6.d0)=0     v(xrow1.xcell6.d0b)={vdd} v(xrow1.xcell6.d1)=0     v(xrow1.xcell6.d1b)={vdd}
.ic v(xrow1.xcell7.d0)={vdd} v(xrow1.xcell7.d0b)=0     v(xrow1.xcell7.d1)=0     v(xrow1.xcell7.d1b)={vdd}
.ic v(xrow1.xcell8.d0)={vdd} v(xrow1.xcell8.d0b)=0     v(xrow1.xcell8.d1)=0     v(xrow1.xcell8.d1b)={vdd}
.ic v(xrow1.xcell9.d0)=0     v(xrow1.xcell9.d0b)={vdd} v(xrow1.xcell9.d1)={vdd} v(xrow1.xcell9.d1b)=0
.ic v(xrow1.xcell10.d0)=0     v(xrow1.xcell10.d0b)={vdd} v(xrow1.xcell10.d1)=0     v(xrow1.xcell10.d1b)={vdd}
.ic v(xrow1.xcell11.d0)=0     v(xrow1.xcell11.d0b)={vdd} v(xrow1.xcell11.d1)={vdd} v(xrow1.xcell11.d1b)=0
.ic v(xrow1.xcell12.d0)={vdd} v(xrow1.xcell12.d0b)=0     v(xrow1.xcell12.d1)=0     v(xrow1.xcell12.d1b)={vdd}
.ic v(xrow1.xcell13.d0)={vdd} v(xrow1.xcell13.d0b)=0     v(xrow1.xcell13.d1)=0     v(xrow1.xcell13.d1b)={vdd}
.ic v(xrow1.xcell14.d0)=0     v(xrow1.xcell14.d0b)={vdd} v(xrow1.xcell14.d1)={vdd} v(xrow1.xcell14.d1b)=0
.ic v(xrow1.xcell15.d0)=0     v(xrow1.xcell15.d0b)={vdd} v(xrow1.xcell15.d1)={vdd} v(xrow1.xcell15.d1b)=0

.control
save v(ml0) v(ml1) v(sae) v(sl1) v(slb15) v(sl15) v(xsense.out0) v(xsense.outb0) v(xsense.out1) v(xsense.outb1)
+ v(xsense.done0) v(xsense.done1) v(xsense.pren0) v(xsense.pren1) v(match0) v(match1) v(vvdd)
tran 5p 16n

* -----------------------------------------------------------------------------
* levels
* -----------------------------------------------------------------------------
meas tran supply find v(vvdd) at=1n
let half = 0.5*supply
let slhigh = 0.9*supply
let sllow = 0.1*supply
let restored = supply - 0.05
meas tran sl_ns when v(sl1)=$&slhigh rise=1
meas tran sl10_ns when v(sl1)=$&sllow rise=1
meas tran pren_ns when v(xsense.pren0)=$&half rise=1 td=4n
meas tran ml0_c1 find v(ml0) when v(sae)=$&half rise=2
meas tran ml1_c1 find v(ml1) when v(sae)=$&half rise=2
meas tran ml0_c2 find v(ml0) when v(sae)=$&half rise=3
meas tran ml1_c2 find v(ml1) when v(sae)=$&half rise=3

* -----------------------------------------------------------------------------
* resolution, output and restore
* -----------------------------------------------------------------------------
meas tran done0_c0 when v(xsense.done0)=$&half rise=1
meas tran done1_c0 when v(xsense.done1)=$&half rise=1
meas tran done0_c1 when v(xsense.done0)=$&half rise=2
meas tran done1_c1 when v(xsense.done1)=$&half rise=2
meas tran done0_c2 when v(xsense.done0)=$&half rise=3
meas tran done1_c2 when v(xsense.done1)=$&half rise=3
meas tran match0_c1 when v(match0)=$&half rise=1 td=5n
meas tran match0_c2 when v(match0)=$&half fall=1 td=10n
meas tran match1_c2 when v(match1)=$&half rise=1 td=10n
meas tran back0_c0 when v(ml0)=$&restored rise=1
meas tran back1_c0 when v(ml1)=$&restored rise=1
meas tran back1_c1 when v(ml1)=$&restored rise=1 td=7.5n
meas tran back0_c2 when v(ml0)=$&restored rise=1 td=12.5n

let resolve_c1 = 1e9*(max(done0_c1, done1_c1) - 7.5e-9)
let resolve_c2 = 1e9*(max(done0_c2, done1_c2) - 12.5e-9)
let match_c1 = 1e9*(match0_c1 - 5e-9)
let match_c2 = 1e9*(max(match0_c2, match1_c2) - 10e-9)
let restore_c0 = 1e9*max(back0_c0 - done0_c0, back1_c0 - done1_c0)
let restore_c1 = 1e9*(back1_c1 - done1_c1)
let restore_c2 = 1e9*(back0_c2 - done0_c2)
let sl90 = 1e9*(sl_ns - 5e-9)
let sl10 = 1e9*(sl10_ns - 5e-9)
let pren_off = 1e9*(pren_ns - 5e-9)

echo "sl10_ns = $&sl10"
echo "sl90_ns = $&sl90"
echo "pren_off_ns = $&pren_off"
echo "ml0_c1_v = $&ml0_c1"
echo "ml1_c1_v = $&ml1_c1"
echo "ml0_c2_v = $&ml0_c2"
echo "ml1_c2_v = $&ml1_c2"
echo "resolve_c1_ns = $&resolve_c1"
echo "resolve_c2_ns = $&resolve_c2"
echo "match_c1_ns = $&match_c1"
echo "match_c2_ns = $&match_c2"
echo "restore_c0_ns = $&restore_c0"
echo "restore_c1_ns = $&restore_c1"
echo "restore_c2_ns = $&restore_c2"

* -----------------------------------------------------------------------------
* trip point by bisection on line 0
* -----------------------------------------------------------------------------
* ml0 is forced through 10 ohm and the cycle-0 decision is read. The precharge
* stays off until the latch resolves, so the latch sees the forced level. The
* search state lives in the const plot because every tran opens a new plot.
alter rforce = 10
setplot const
let low = 0.3
let high = 1.0
let step = 0
while step < 12
  setplot const
  let mid = 0.5*(low + high)
  alter vforce dc = $&mid
  tran 5p 3.4n
  let decision = v(xsense.out0) - v(xsense.outb0)
  let final = decision[length(decision) - 1]
  if final > 0
    setplot const
    let high = mid
  else
    setplot const
    let low = mid
  end
  let step = step + 1
  destroy all
end
let trip = 0.5*(low + high)
echo "trip_v = $&trip"
.endc

.end
