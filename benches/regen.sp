* regen.sp    sense_pair regeneration at the 150 mV margin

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
* Each line keeps the capacitance of its sixteen cells, so the kickback of
* the latch into the line stays in the run.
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
save v(xsense.out0) v(xsense.outb0) v(xsense.out1) v(xsense.outb1)
+ v(xsense.done0) v(xsense.done1) v(sae) v(vdd)

* -----------------------------------------------------------------------------
* trip point of each line by bisection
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
  destroy all
end

setplot const
let trip0 = 0.5*(low0 + high0)
let trip1 = 0.5*(low1 + high1)
echo "trip0_v = $&trip0"
echo "trip1_v = $&trip1"

* -----------------------------------------------------------------------------
* both lines 150 mV below their trip points
* -----------------------------------------------------------------------------
let below0 = trip0 - 0.15
let below1 = trip1 - 0.15
alter vml0 dc = $&below0
alter vml1 dc = $&below1
tran 2p 3n
let half = 0.5*v(vdd)[0]
meas tran edge  when v(sae)=half rise=1
meas tran done0 when v(xsense.done0)=half rise=1 td=1.4n
meas tran done1 when v(xsense.done1)=half rise=1 td=1.4n
let resolve = 1e9*(max(done0, done1) - edge)
echo "sae_to_done_ns = $&resolve"
.endc

.end
