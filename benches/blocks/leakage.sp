* leakage.sp    off-state leakage of array, flop and output gate

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* tcam_cell holding 0, 1 and X, sleep biasing
* -----------------------------------------------------------------------------
vdd0   vdd0   0  {vdd}
vdd1   vdd1   0  {vdd}
vddx   vddx   0  {vdd}
vml0   ml0    0  {vdd}
vml1   ml1    0  {vdd}
vmlx   mlx    0  {vdd}
vlow   low    0  0

xcell0 ml0 low low low low low low low vdd0 0 tcam_cell
xcell1 ml1 low low low low low low low vdd1 0 tcam_cell
xcellx mlx low low low low low low low vddx 0 tcam_cell
.ic v(xcell0.d0)={vdd} v(xcell0.d0b)=0 v(xcell0.d1)=0 v(xcell0.d1b)={vdd}
.ic v(xcell1.d0)=0 v(xcell1.d0b)={vdd} v(xcell1.d1)={vdd} v(xcell1.d1b)=0
.ic v(xcellx.d0)=0 v(xcellx.d0b)={vdd} v(xcellx.d1)=0 v(xcellx.d1b)={vdd}

* -----------------------------------------------------------------------------
* sg13g2_dfrbp_1 storing 0 and 1, clock held high
* -----------------------------------------------------------------------------
vffs   vffs   0  {vdd}
vff0   vff0   0  {vdd}
vff1   vff1   0  {vdd}
vclk   clks   0  pwl(0 0 5n 0 5.05n {vdd})
rclk   clks   clkb 1k
xclk   clkn   clkb vffs 0 sg13g2_inv_1
xclk2  clk    clkn vffs 0 sg13g2_inv_1
xff0   q0 qn0 clk low  vffs vff0 0 sg13g2_dfrbp_1
xff1   q1 qn1 clk vffs vffs vff1 0 sg13g2_dfrbp_1

* -----------------------------------------------------------------------------
* sense pair asleep, two vdd output gates
* -----------------------------------------------------------------------------
* vvdd is off, so qb, sae and capture sit at 0 V and clamp holds both outputs low.
vgate   vgate   0  {vdd}
vclamp  clamp   0  {vdd}
vref    vref    0  {vref}
xsense  low low vref low low clamp gm0 gm1 low vgate 0 sense_pair

* -----------------------------------------------------------------------------
* off current against length, W = 0.15 um
* -----------------------------------------------------------------------------
vdn    dn     0  {vdd}
vdp    dp     0  0
vsp    sp     0  {vdd}
xn013  dn 0 s013 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn015  dn 0 s015 0 sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn020  dn 0 s020 0 sg13_lv_nmos w=0.15u l=0.20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn025  dn 0 s025 0 sg13_lv_nmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn030  dn 0 s030 0 sg13_lv_nmos w=0.15u l=0.30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn040  dn 0 s040 0 sg13_lv_nmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn050  dn 0 s050 0 sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
vn013  s013 0 0
vn015  s015 0 0
vn020  s020 0 0
vn025  s025 0 0
vn030  s030 0 0
vn040  s040 0 0
vn050  s050 0 0
xp013  dp sp t013 sp sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp015  dp sp t015 sp sg13_lv_pmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp020  dp sp t020 sp sg13_lv_pmos w=0.15u l=0.20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp025  dp sp t025 sp sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp030  dp sp t030 sp sg13_lv_pmos w=0.15u l=0.30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp040  dp sp t040 sp sg13_lv_pmos w=0.15u l=0.40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp050  dp sp t050 sp sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
vp013  sp t013 0
vp015  sp t015 0
vp020  sp t020 0
vp025  sp t025 0
vp030  sp t030 0
vp040  sp t040 0
vp050  sp t050 0

.control
tran 0.1n 100n

* -----------------------------------------------------------------------------
* supply currents averaged over the settled half
* -----------------------------------------------------------------------------
meas tran icell0 avg i(vdd0) from=60n to=100n
meas tran icell1 avg i(vdd1) from=60n to=100n
meas tran icellx avg i(vddx) from=60n to=100n
meas tran iml0 avg i(vml0) from=60n to=100n
meas tran iml1 avg i(vml1) from=60n to=100n
meas tran imlx avg i(vmlx) from=60n to=100n
meas tran iff0 avg i(vff0) from=60n to=100n
meas tran iff1 avg i(vff1) from=60n to=100n
meas tran qff0 find v(q0) at=100n
meas tran qff1 find v(q1) at=100n
meas tran igate avg i(vgate) from=60n to=100n
meas tran vmatch find v(gm0) at=100n

* -----------------------------------------------------------------------------
* single devices
* -----------------------------------------------------------------------------
meas tran in013 find i(vn013) at=100n
meas tran in015 find i(vn015) at=100n
meas tran in020 find i(vn020) at=100n
meas tran in025 find i(vn025) at=100n
meas tran in030 find i(vn030) at=100n
meas tran in040 find i(vn040) at=100n
meas tran in050 find i(vn050) at=100n
meas tran ip013 find i(vp013) at=100n
meas tran ip015 find i(vp015) at=100n
meas tran ip020 find i(vp020) at=100n
meas tran ip025 find i(vp025) at=100n
meas tran ip030 find i(vp030) at=100n
meas tran ip040 find i(vp040) at=100n
meas tran ip050 find i(vp050) at=100n

let cell0 = -1e9*icell0
let cell1 = -1e9*icell1
let cellx = -1e9*icellx
let ml0 = -1e9*iml0
let ml1 = -1e9*iml1
let mlx = -1e9*imlx
let flop0 = -1e9*iff0
let flop1 = -1e9*iff1
let gate = -0.5e9*igate
let n013 = 1e9*in013
let n015 = 1e9*in015
let n020 = 1e9*in020
let n025 = 1e9*in025
let n030 = 1e9*in030
let n040 = 1e9*in040
let n050 = 1e9*in050
let p013 = 1e9*ip013
let p015 = 1e9*ip015
let p020 = 1e9*ip020
let p025 = 1e9*ip025
let p030 = 1e9*ip030
let p040 = 1e9*ip040
let p050 = 1e9*ip050
echo "cell_0_na = $&cell0"
echo "cell_1_na = $&cell1"
echo "cell_x_na = $&cellx"
echo "ml_0_na = $&ml0"
echo "ml_1_na = $&ml1"
echo "ml_x_na = $&mlx"
echo "flop_q0_na = $&flop0"
echo "flop_q1_na = $&flop1"
echo "flop_q0_v = $&qff0"
echo "flop_q1_v = $&qff1"
echo "output_gate_na = $&gate"
echo "output_match_v = $&vmatch"
echo "nmos_l013_na = $&n013"
echo "nmos_l015_na = $&n015"
echo "nmos_l020_na = $&n020"
echo "nmos_l025_na = $&n025"
echo "nmos_l030_na = $&n030"
echo "nmos_l040_na = $&n040"
echo "nmos_l050_na = $&n050"
echo "pmos_l013_na = $&p013"
echo "pmos_l015_na = $&p015"
echo "pmos_l020_na = $&p020"
echo "pmos_l025_na = $&p025"
echo "pmos_l030_na = $&p030"
echo "pmos_l040_na = $&p040"
echo "pmos_l050_na = $&p050"
.endc

.end
