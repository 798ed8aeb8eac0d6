* ------------------------------------------------------------------------
* input_latch.spice    Transparent-high input latch
* ------------------------------------------------------------------------

.subckt input_latch d en q vvdd vss

* enable inverter
xpen  enb  en   vvdd  vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnen  enb  en   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* input inverter keeps the pin off the storage node
xpin  dn   d    vvdd  vvdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnin  dn   d    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* transmission gate
xntg  dn   en   x     vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xptg  dn   enb  x     vvdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, because enb toggles in all 68 latches every cycle

* output inverter
xpout q    x    vvdd  vvdd  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnout q    x    vss   vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clocked feedback, on while en is low
xpfb1 fbp  q    vvdd  vvdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpfb2 x    en   fbp   vvdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnfb2 x    enb  fbn   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnfb1 fbn  q    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends
