* ------------------------------------------------------------------------
* clock_driver.spice    Sense, latch and bitline enables with replicas
* ------------------------------------------------------------------------

.subckt clock_driver clk awake sp wp sae len blen vvdd vss

* ------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------

* awake inversion
xpawk  awkn   awake  vvdd   vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnawk  awkn   awake  vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sae = ~clk & awake; wide series pull-up because the falling clock edge is the timed one
xpsa1  saea   clk    vvdd   vvdd  sg13_lv_pmos  w=6.00u  l=0.13u  ng=2 ad=1.14p as=2.04p pd=7.14u ps=14.04u  $ sae share at ss, 85 C was 0.258 ns at 3 um
xpsa2  saep   awkn   saea   vvdd  sg13_lv_pmos  w=6.00u  l=0.13u  ng=2 ad=1.14p as=2.04p pd=7.14u ps=14.04u
xnsa1  saep   clk    vss    vss   sg13_lv_nmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xnsa2  saep   awkn   vss    vss   sg13_lv_nmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* buffer to 16 latches and 40 fF of wire, skewed for the rising edge
xpsb1  saen   saep   vvdd   vvdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsb1  saen   saep   vss    vss   sg13_lv_nmos  w=2.40u  l=0.13u  ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  $ sae share at ss, 85 C was 0.255 ns at 1.6 um and 8 um
xpsb2  sae    saen   vvdd   vvdd  sg13_lv_pmos  w=12.0u  l=0.13u  ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xnsb2  sae    saen   vss    vss   sg13_lv_nmos  w=2.40u  l=0.13u  ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u

* ------------------------------------------------------------------------
* Replica search line
* ------------------------------------------------------------------------

* gate and driver copied from the search-line driver, select tied high
xprg1  rsln   vvdd   vvdd   vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprg2  rsln   sp     vvdd   vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnrg1  rsln   sp     rslg   vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnrg2  rslg   vvdd   vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprsl  rsl    rsln   vvdd   vvdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnrsl  rsl    rsln   vss    vss   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* line load: 16 compare gates and wire
xcsl0  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl1  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl2  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl3  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl4  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl5  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl6  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl7  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl8  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl9  vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl10 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl11 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl12 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl13 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl14 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcsl15 vss    rsl    vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire_rsl rsl vss 9.6f

* skewed detector, static trip near 0.35 V; the line is below 0.2 V before its output crosses
xpdsl  dsl    rsl    vvdd   vvdd  sg13_lv_pmos  w=0.15u  l=0.25u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xndsl  dsl    rsl    vss    vss   sg13_lv_nmos  w=1.00u  l=0.50u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------
* Replica word line
* ------------------------------------------------------------------------

* decoder path with the address inputs tied active
xrhi   rhin   wp     vvdd   vvdd  vvdd  vss  sg13g2_nand3_1
xrhii  rhi    rhin   vvdd   vss   sg13g2_inv_2
xrdn   rdecn  rhi    vvdd   vvdd  vss   sg13g2_nand2_1
xrdi   rdec   rdecn  vvdd   vss   sg13g2_inv_1

* predecode line load: three more row gates and wire
xrhl1  rhl1   rhi    vss    vvdd  vss   sg13g2_nand2_1
xrhl2  rhl2   rhi    vss    vvdd  vss   sg13g2_nand2_1
xrhl3  rhl3   rhi    vss    vvdd  vss   sg13g2_nand2_1
cwire_rhi rhi vss 9.6f

* word-line driver copy with its clamp held off
xprw1  rwln   rdec   vvdd   vvdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnrw1  rwln   rdec   vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprw2  rwl    rwln   vvdd   vvdd  sg13_lv_pmos  w=3.60u  l=0.13u  ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u
xnrw2  rwl    rwln   vss    vss   sg13_lv_nmos  w=1.60u  l=0.13u  ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xnrwc  rwl    vss    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* line load: 32 access gates and wire
xcwl0   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl1   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl2   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl3   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl4   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl5   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl6   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl7   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl8   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl9   vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl10  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl11  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl12  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl13  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl14  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl15  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl16  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl17  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl18  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl19  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl20  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl21  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl22  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl23  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl24  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl25  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl26  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl27  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl28  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl29  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl30  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcwl31  vss    rwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwire_rwl rwl vss 12.8f

* skewed detector
xpdwl  dwl    rwl    vvdd   vvdd  sg13_lv_pmos  w=0.15u  l=0.25u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xndwl  dwl    rwl    vss    vss   sg13_lv_nmos  w=1.00u  l=0.50u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------
* Input-latch enable
* ------------------------------------------------------------------------

* busy while either replica line is above its detector trip
xpby1  busy   dsl    vvdd   vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpby2  busy   dwl    vvdd   vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnby1  busy   dsl    bys    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnby2  bys    dwl    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* len = ~clk & ~busy; the rising clock edge closes the latches, so the pull-down path is the fast one
xple1  lena   busy   vvdd   vvdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xple2  lenp   clk    lena   vvdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnle1  lenp   clk    vss    vss   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnle2  lenp   busy   vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* buffer to 68 latches and 60 fF of wire
xplb1  lenn   lenp   vvdd   vvdd  sg13_lv_pmos  w=4.00u  l=0.13u  ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xnlb1  lenn   lenp   vss    vss   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xplb2  len    lenn   vvdd   vvdd  sg13_lv_pmos  w=6.00u  l=0.13u  ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xnlb2  len    lenn   vss    vss   sg13_lv_nmos  w=6.00u  l=0.13u  ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u

* ------------------------------------------------------------------------
* Bitline enable
* ------------------------------------------------------------------------

* blen = wp | ~dwl, held until the replica word line has closed
xpwpn  wpn    wp     vvdd   vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnwpn  wpn    wp     vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpbe1  blenp  wpn    vvdd   vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpbe2  blenp  dwl    vvdd   vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnbe1  blenp  wpn    bes    vss   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnbe2  bes    dwl    vss    vss   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* buffer to 16 bitline drivers
xpbb1  blenn  blenp  vvdd   vvdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnbb1  blenn  blenp  vss    vss   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpbb2  blen   blenn  vvdd   vvdd  sg13_lv_pmos  w=5.00u  l=0.13u  ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
xnbb2  blen   blenn  vss    vss   sg13_lv_nmos  w=2.40u  l=0.13u  ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u

.ends
