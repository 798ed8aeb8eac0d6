* sense_trip.sp    trip point and regeneration of one sense pair

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* supplies, reference and controls
* -----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vvdd    vvdd    0  {vdd}
vbench  vbench  0  {vdd}
vss     vss     0  0

vvref   nvref   0  {vref}
rvref   nvref   vref  1k
xcref   vref    vss   cap_cmim w=25.8u l=25.8u

vclkn   nclkn   0  pwl(0 0 1.475n 0 1.525n {vdd})
rsae    nclkn   isae  1k
xsae    sae     isae  vvdd vss sg13g2_buf_4

vcap    ncap    0  {vdd}
rcap    ncap    icap  1k
xcap    capture icap  vvdd vss sg13g2_buf_1

vclamp  nclamp  0  0
rclamp  nclamp  iclamp  1k
xclamp  clamp   iclamp  vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* forced match lines and the sense pair
* -----------------------------------------------------------------------------
* The line capacitance of sixteen cells stays on each input so kickback into
* a real line is represented.
vml0    force0  0  0.66
vml1    force1  0  0.66
rml0    force0  ml0  10
rml1    force1  ml1  10
cwml0   ml0     vss  13f
cwml1   ml1     vss  13f

xsense  ml0 ml1 vref sae capture clamp match0 match1 vvdd vdd vss sense_pair

xload0  lq0 lqn0 vss match0 vbench vbench vss sg13g2_dfrbp_1
xload1  lq1 lqn1 vss match1 vbench vbench vss sg13g2_dfrbp_1
cwmatch0  match0  vss  10f
cwmatch1  match1  vss  10f

.control
save v(xsense.out0) v(xsense.outb0) v(xsense.out1) v(xsense.outb1) v(sae)

* -----------------------------------------------------------------------------
* bisection on both lines at once
* -----------------------------------------------------------------------------
setplot const
let low0 = 0.3
let high0 = 1.0
let low1 = 0.3
let high1 = 1.0
let step = 0
while step < 14
  setplot const
  let mid0 = 0.5*(low0 + high0)
  let mid1 = 0.5*(low1 + high1)
  alter vml0 dc = $&mid0
  alter vml1 dc = $&mid1
  tran 2p 2.6n
  let gap0 = v(xsense.out0) - v(xsense.outb0)
  let gap1 = v(xsense.out1) - v(xsense.outb1)
  let final0 = gap0[length(gap0) - 1]
  let final1 = gap1[length(gap1) - 1]
  set decision0 = "$&final0"
  set decision1 = "$&final1"
  set lastplot = $curplot
  setplot const
  if $decision0 > 0
    let high0 = mid0
  else
    let low0 = mid0
  end
  if $decision1 > 0
    let high1 = mid1
  else
    let low1 = mid1
  end
  let step = step + 1
  if step < 14
    destroy all
  end
end

* -----------------------------------------------------------------------------
* regeneration time constant, 2 mV either side of the trip
* -----------------------------------------------------------------------------
setplot const
let trip0 = 0.5*(low0 + high0)
let trip1 = 0.5*(low1 + high1)
let offset = 1000*(trip1 - trip0)
echo "trip0_v = $&trip0"
echo "trip1_v = $&trip1"
echo "pair_offset_mv = $&offset"
let above = trip0 + 0.002
let below = trip1 - 0.002
alter vml0 dc = $&above
alter vml1 dc = $&below
tran 2p 3.5n
let spread0 = abs(v(xsense.out0) - v(xsense.outb0))
let spread1 = abs(v(xsense.out1) - v(xsense.outb1))
meas tran small0 when spread0=0.02 rise=1 td=1.5n
meas tran large0 when spread0=0.2 rise=1 td=1.5n
meas tran small1 when spread1=0.02 rise=1 td=1.5n
meas tran large1 when spread1=0.2 rise=1 td=1.5n
meas tran edge when v(sae)=0.5 rise=1
meas tran settle0 when spread0=0.5 rise=1 td=1.5n
meas tran settle1 when spread1=0.5 rise=1 td=1.5n
let tau = 1e12*max(large0 - small0, large1 - small1)/ln(10)
let resolve = 1e9*(max(settle0, settle1) - edge)
echo "tau_ps = $&tau"
echo "resolve_2mv_ns = $&resolve"

* -----------------------------------------------------------------------------
* resolution at the 150 mV margin
* -----------------------------------------------------------------------------
setplot const
let above = trip0 + 0.15
let below = trip1 - 0.15
alter vml0 dc = $&above
alter vml1 dc = $&below
tran 2p 3n
let spread0 = abs(v(xsense.out0) - v(xsense.outb0))
let spread1 = abs(v(xsense.out1) - v(xsense.outb1))
meas tran edge when v(sae)=0.5 rise=1
meas tran settle0 when spread0=0.5 rise=1 td=1.5n
meas tran settle1 when spread1=0.5 rise=1 td=1.5n
let resolve = 1e9*(max(settle0, settle1) - edge)
echo "resolve_150mv_ns = $&resolve"
.endc

.end
