* ------------------------------------------------------------------------
* power_header.spice    Periphery power switch and rail decoupling
* ------------------------------------------------------------------------

.subckt power_header header_on vvdd vdd vss

* gate driver on the main rail, three stages so header_on high turns the header on
xpd1   g1    header_on  vdd   vdd   sg13_lv_pmos  w=0.30u  l=0.13u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnd1   g1    header_on  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd2   g2    g1         vdd   vdd   sg13_lv_pmos  w=0.80u  l=0.13u  ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xnd2   g2    g1         vss   vss   sg13_lv_nmos  w=0.40u  l=0.13u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpd3   hg    g2         vdd   vdd   sg13_lv_pmos  w=2.00u  l=0.13u  ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xnd3   hg    g2         vss   vss   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* header, 100 um in forty fingers; L of 0.15 um trims the off leakage
xphd   vvdd  hg         vdd   vdd   sg13_lv_pmos  w=100.u  l=0.15u  ng=40 ad=19.0p as=21.25p pd=115.2u ps=132.0u  $ 77 mV of droop in sense at ff, 85 C with 75 um and 16 pF

* decoupling, 2560 um2 of inverted gate for about 32 pF; 2 um length keeps the channel resistance low
xdc0   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc1   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc2   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc3   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc4   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc5   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc6   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc7   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc8   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc9   vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc10  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc11  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc12  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc13  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc14  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xdc15  vss   vvdd       vss   vss   sg13_lv_nmos  w=80.0u  l=2.00u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

.ends
