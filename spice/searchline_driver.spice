* ------------------------------------------------------------------------
* searchline_driver.spice    Gated search-line pair driver
* ------------------------------------------------------------------------

.subckt searchline_driver key mask sp sl slb vvdd vss

* key inversion
xpkey  keyn  key   vvdd  vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnkey  keyn  key   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* select: key & ~mask, ~key & ~mask
xpsa   sela  keyn  vvdd  vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpsb   sel   mask  sela  vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnsa   sel   keyn  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnsb   sel   mask  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpsba  selba key   vvdd  vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpsbb  selb  mask  selba vvdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnsba  selb  key   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnsbb  selb  mask  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* gating with sp; sp sits next to the output because it arrives last
xpga   sln   sel   vvdd  vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgb   sln   sp    vvdd  vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnga   sln   sp    slg   vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ sln only drives 3 um of gate
xngb   slg   sel   vss   vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgba  slbn  selb  vvdd  vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgbb  slbn  sp    vvdd  vvdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xngba  slbn  sp    slbg  vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xngbb  slbg  selb  vss   vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* line drivers
xpsl   sl    sln   vvdd  vvdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ the discharge has until the falling edge, so the rise is not timed closely
xnsl   sl    sln   vss   vss   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ a line still high when its precharge opens draws current through the cells
xpslb  slb   slbn  vvdd  vvdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnslb  slb   slbn  vss   vss   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends
