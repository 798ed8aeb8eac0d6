* -----------------------------------------------------------------------------
* tcam_cell.spice    16T NOR ternary CAM cell
* -----------------------------------------------------------------------------

.subckt tcam_cell ml sl slb wl bl0 bl0b bl1 bl1b vdd vss

* d0 storage
xpu0   d0   d0b  vdd  vdd  sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, 6x less off current
xpd0   d0   d0b  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NMOS leaks least at minimum L
xpu0b  d0b  d0   vdd  vdd  sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd0b  d0b  d0   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xax0   bl0  wl   d0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ no read, so only the write sets it
xax0b  bl0b wl   d0b  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* d1 storage
xpu1   d1   d1b  vdd  vdd  sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd1   d1   d1b  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpu1b  d1b  d1   vdd  vdd  sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd1b  d1b  d1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xax1   bl1  wl   d1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xax1b  bl1b wl   d1b  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* compare stacks, stored-bit device at the match line
xcd0   ml   d0   m0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ one stack takes ml to 0.04 V at ss
xcs0   m0   sl   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcd1   ml   d1   m1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs1   m1   slb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire loads
cwml   ml   vss  0.8f
cwwl   wl   vss  0.8f
cwsl   sl   vss  0.6f
cwslb  slb  vss  0.6f
cwbl0  bl0  vss  0.6f
cwbl0b bl0b vss  0.6f
cwbl1  bl1  vss  0.6f
cwbl1b bl1b vss  0.6f

.ends tcam_cell
