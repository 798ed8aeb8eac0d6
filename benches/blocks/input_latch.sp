input_latch block bench
* ------------------------------------------------------------------------
* input_latch.sp    Latch transparency, hold and delays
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

* en high 0..2, 4.5..7 and 9.5..12 ns
ven    ens    0  pwl(0 {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd} 7n {vdd} 7.05n 0 9.5n 0 9.55n {vdd}
+                  12n {vdd} 12.05n 0)
ren    ens    enr  1k
xen    en     enr  vbench 0  sg13g2_buf_2

* d rises while open, falls with the closing edge (zero hold), rises while closed
vd     ds     0  pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0 8n 0 8.05n {vdd})
rd     ds     dr   1k
xd     d      dr   vbench 0  sg13g2_buf_2

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdut   d en q vvdd 0  input_latch

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* q: a driver gating input and 3 fF of wire
xqn    0    q  0    0    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xqp    vvdd q  vvdd vvdd sg13_lv_pmos  w=1.20u  l=0.13u  ng=1  ad=0.408p as=0.408p pd=3.08u ps=3.08u
cwire_q q 0 3f

* en: the rest of the latch row
cwire_en en 0 20f

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------

.tran 2p 13n

.control
run
let vd = v(vvdd)[0]
let vh = vd/2
meas tran t_dq  trig v(d)  val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran t_eq  trig v(en) val=$&vh rise=1 targ v(q) val=$&vh fall=1
meas tran t_eq2 trig v(en) val=$&vh rise=2 targ v(q) val=$&vh rise=2
meas tran q_hold min v(q) from=2.1n to=4.4n
meas tran q_shut max v(q) from=5.5n to=9.4n
meas tran q_end  find v(q) at=12.9n
let errors = 0
if q_hold < 0.9*vd
  let errors = errors + 1
end
if q_shut > 0.1*vd
  let errors = errors + 1
end
if q_end < 0.9*vd
  let errors = errors + 1
end
let dq_ns = t_dq*1e9
let eq_ns = t_eq*1e9
let eq2_ns = t_eq2*1e9
let droop_mv = (vd - q_hold)*1e3
echo "latch.d_to_q_ns = $&dq_ns"
echo "latch.en_to_q_fall_ns = $&eq_ns"
echo "latch.en_to_q_rise_ns = $&eq2_ns"
echo "latch.hold_droop_mv = $&droop_mv"
echo "latch.errors = $&errors"
.endc

.end
