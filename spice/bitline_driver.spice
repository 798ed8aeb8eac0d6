* ------------------------------------------------------------------------
* bitline_driver.spice    Write encoder and bitline drivers
* ------------------------------------------------------------------------

.subckt bitline_driver wvalue wcare blen bl0 bl0b bl1 bl1b vvdd vss

* value inversion
xpwv   wvn   wvalue vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnwv   wvn   wvalue vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* encoding, d0 = wcare & ~wvalue, d1 = wcare & wvalue
xpd0a  d0n   wcare  vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd0b  d0n   wvn    vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd0a  d0n   wvn    d0s  vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd0b  d0s   wcare  vss  vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd1a  d1n   wcare  vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd1b  d1n   wvalue vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd1a  d1n   wvalue d1s  vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd1b  d1s   wcare  vss  vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd0   d0    d0n    vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd0   d0    d0n    vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd1   d1    d1n    vvdd vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd1   d1    d1n    vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* enable gates, blen next to the output
xpe0a  e0    d0     vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpe0b  e0    blen   vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xne0a  e0    blen   e0s  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xne0b  e0s   d0     vss  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpe1a  e0b   d0n    vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpe1b  e0b   blen   vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xne1a  e0b   blen   e0bs vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xne1b  e0bs  d0n    vss  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpe2a  e1    d1     vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpe2b  e1    blen   vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xne2a  e1    blen   e1s  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xne2b  e1s   d1     vss  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpe3a  e1b   d1n    vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpe3b  e1b   blen   vvdd vvdd  sg13_lv_pmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xne3a  e1b   blen   e1bs vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xne3b  e1bs  d1n    vss  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bitline drivers; the pull-down must win a write against the cell pull-up
xpbl0  bl0   e0     vvdd vvdd  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbl0  bl0   e0     vss  vss   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbl0b bl0b  e0b    vvdd vvdd  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbl0b bl0b  e0b    vss  vss   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbl1  bl1   e1     vvdd vvdd  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbl1  bl1   e1     vss  vss   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbl1b bl1b  e1b    vvdd vvdd  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbl1b bl1b  e1b    vss  vss   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
