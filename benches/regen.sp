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
* released match lines and the sense pair
* -----------------------------------------------------------------------------
* Each line is held at its level and let go 0.2 ns before sae, so that the
* keeper and the kickback of sae act on a free line, as in a search. The
* first run lets go at 1.355 ns; later runs 0.2 ns before the sae of the run
* before. Each line keeps the capacitance of its sixteen cells.
vml0    force0  0  0.66
vml1    force1  0  0.66
vrelease release 0 pwl(0 1 1.35n 1 1.36n 0)
sml0    force0  ml0  release  0  forcing
sml1    force1  ml1  release  0  forcing
.model  forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13
cwml0   ml0     vss  13f
cwml1   ml1     vss  13f

xsense  ml0 ml1 vref sae capture clamp match0 match1 vvdd vdd vss sense_pair

xload0  lq0 lqn0 vss match0 vbench vbench vss sg13g2_dfrbp_1
xload1  lq1 lqn1 vss match1 vbench vbench vss sg13g2_dfrbp_1
cwmatch0  match0  vss  10f
cwmatch1  match1  vss  10f

.control
save v(xsense.out0) v(xsense.outb0) v(xsense.out1) v(xsense.outb1)
+ v(xsense.done0) v(xsense.done1) v(sae) v(vdd) v(ml0) v(ml1) v(release)

* -----------------------------------------------------------------------------
* trip point of each line by bisection on the released level
* -----------------------------------------------------------------------------
setplot const
let low0 = 0.3
let high0 = 1.0
let low1 = 0.3
let high1 = 1.0
let sensedlow0 = 0.3
let sensedhigh0 = 1.0
let sensedlow1 = 0.3
let sensedhigh1 = 1.0
let step = 0
while step < 14
  setplot const
  let mid0 = 0.5*(low0 + high0)
  let mid1 = 0.5*(low1 + high1)
  alter vml0 dc = $&mid0
  alter vml1 dc = $&mid1
  if step > 0
    alter @vrelease[pwl] = [ 0 1 $letgo 1 $letgo_off 0 ]
  end
  tran 2p 2.6n
  let half = 0.5*v(vdd)[0]
  meas tran tsae when v(sae)=half rise=1
  meas tran atsae0 find v(ml0) at=tsae
  meas tran atsae1 find v(ml1) at=tsae
  let gap0 = v(xsense.out0) - v(xsense.outb0)
  let gap1 = v(xsense.out1) - v(xsense.outb1)
  let final0 = gap0[length(gap0) - 1]
  let final1 = gap1[length(gap1) - 1]
  set decision0 = "$&final0"
  set decision1 = "$&final1"
  set sensed0 = "$&atsae0"
  set sensed1 = "$&atsae1"
  let letgo = tsae - 0.2e-9
  let letgo_off = letgo + 10e-12
  set letgo = "$&letgo"
  set letgo_off = "$&letgo_off"
  setplot const
  if $decision0 > 0
    let high0 = mid0
    let sensedhigh0 = $sensed0
  else
    let low0 = mid0
    let sensedlow0 = $sensed0
  end
  if $decision1 > 0
    let high1 = mid1
    let sensedhigh1 = $sensed1
  else
    let low1 = mid1
    let sensedlow1 = $sensed1
  end
  let step = step + 1
  destroy all
end

* the trip is the line's level at sae; the run below uses the released level
setplot const
let trip0 = 0.5*(sensedlow0 + sensedhigh0)
let trip1 = 0.5*(sensedlow1 + sensedhigh1)
let release0 = 0.5*(low0 + high0)
let release1 = 0.5*(low1 + high1)
echo "trip0_v = $&trip0"
echo "trip1_v = $&trip1"

* -----------------------------------------------------------------------------
* both lines released 150 mV below their trip points
* -----------------------------------------------------------------------------
let below0 = release0 - 0.15
let below1 = release1 - 0.15
alter vml0 dc = $&below0
alter vml1 dc = $&below1
tran 2p 3n
let half = 0.5*v(vdd)[0]
meas tran edge  when v(sae)=half rise=1
meas tran done0 when v(xsense.done0)=half rise=1 td=1.4n
meas tran done1 when v(xsense.done1)=half rise=1 td=1.4n
meas tran letgo when v(release)=0.5 fall=1
let resolve = 1e9*(max(done0, done1) - edge)
let lead = 1e12*(edge - letgo)
echo "sae_to_done_ns = $&resolve"
echo "release_lead_ps = $&lead"
.endc

.end
