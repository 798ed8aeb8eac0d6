* ------------------------------------------------------------------------
* wordline_driver.spice    Word-line buffer with main-rail clamp
* ------------------------------------------------------------------------

.subckt wordline_driver in clamp wl vvdd vss

* input stage, small to keep the decoder load light
xpin   wln  in     vvdd  vvdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnin   wln  in     vss   vss   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* line driver for about 32 fF, taper near 3.5
xpwl   wl   wln    vvdd  vvdd  sg13_lv_pmos  w=3.60u  l=0.13u  ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u
xnwl   wl   wln    vss   vss   sg13_lv_nmos  w=1.60u  l=0.13u  ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* clamp, gate on the main rail; it only has to hold a line that is already low
xncl   wl   clamp  vss   vss   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
