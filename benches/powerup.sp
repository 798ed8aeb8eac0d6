Demkey controller power-up and first wake
* ============================================================================
* powerup.sp         Controller from power-up in sleep to first search
* ============================================================================

.include $ROOT/build/controller/demkey_controller.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vmacro vdd      0 {vdd}
vbench vddb     0 {vdd}

vclk   ck_src   0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 0.95n 0 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd}) r=1.05n
rclk   ck_src   ck_in 1k
xclk   clk      ck_in vddb 0 sg13g2_buf_8
xbclk  bclk     ck_in vddb 0 sg13g2_buf_8

vrst   rst_src  0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst   rst_src  rstb  1k

* ----------------------------------------------------------------------------
* Pin launch flops
* ----------------------------------------------------------------------------

* se is requested in every cycle and we in the two cycles before ready, so an
* early admission of either shows. sleep is the Q_N of its flop, high from reset.
vd_se    d_se_src    0 pwl(0 {vdd})
rd_se    d_se_src    d_se    1k
xf_se    se    q_se_n    bclk d_se    rstb vddb 0 sg13g2_dfrbp_1
vd_we    d_we_src    0 pwl(0 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0)
rd_we    d_we_src    d_we    1k
xf_we    we    q_we_n    bclk d_we    rstb vddb 0 sg13g2_dfrbp_1
vd_sleep d_sleep_src 0 pwl(0 0 9n 0 9.1n {vdd})
rd_sleep d_sleep_src d_sleep 1k
xf_sleep q_sleep sleep   bclk d_sleep rstb vddb 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Controllers under test
* ----------------------------------------------------------------------------

* Both start with ready, waited and capture at 1. xlow starts with sleep_q at
* 0 and xhigh with sleep_q at 1, where clk | sleep_q is stuck high and gives
* no edge.
xlow  clk se we sleep hdr_l rdy_l sp_l wp_l cap_l clp_l awk_l vdd 0 demkey_controller
xhigh clk se we sleep hdr_h rdy_h sp_h wp_h cap_h clp_h awk_h vdd 0 demkey_controller

.ic v(xlow.xsleep_flop.net5)=0      v(xlow.xsleep_flop.net4)=0      v(xlow.xsleep_flop.net6)={vdd} v(xlow.xsleep_flop.net2)={vdd}
.ic v(xhigh.xsleep_flop.net5)={vdd} v(xhigh.xsleep_flop.net4)={vdd} v(xhigh.xsleep_flop.net6)=0    v(xhigh.xsleep_flop.net2)=0
.ic v(xlow.xwait_stage_1__waited_flop.net5)={vdd}  v(xlow.xwait_stage_1__waited_flop.net4)={vdd}  v(xlow.xwait_stage_1__waited_flop.net6)=0  v(xlow.xwait_stage_1__waited_flop.net2)=0
.ic v(xlow.xready_flop.net5)={vdd}  v(xlow.xready_flop.net4)={vdd}  v(xlow.xready_flop.net6)=0  v(xlow.xready_flop.net2)=0
.ic v(xlow.xcapture_latch.qint)={vdd} v(xlow.xcapture_latch.qint_b)=0
.ic v(xhigh.xwait_stage_1__waited_flop.net5)={vdd} v(xhigh.xwait_stage_1__waited_flop.net4)={vdd} v(xhigh.xwait_stage_1__waited_flop.net6)=0 v(xhigh.xwait_stage_1__waited_flop.net2)=0
.ic v(xhigh.xready_flop.net5)={vdd} v(xhigh.xready_flop.net4)={vdd} v(xhigh.xready_flop.net6)=0 v(xhigh.xready_flop.net2)=0
.ic v(xhigh.xcapture_latch.qint)={vdd} v(xhigh.xcapture_latch.qint_b)=0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Estimated input and wire loads of the next stages in the macro.
csp_l sp_l  0 60f
cwp_l wp_l  0 40f
chd_l hdr_l 0 20f
crd_l rdy_l 0 10f
cca_l cap_l 0 10f
ccl_l clp_l 0 40f
caw_l awk_l 0 10f
csp_h sp_h  0 60f
cwp_h wp_h  0 40f
chd_h hdr_h 0 20f
crd_h rdy_h 0 10f
cca_h cap_h 0 10f
ccl_h clp_h 0 40f
caw_h awk_h 0 10f

.control
save clk sleep rdy_l sp_l wp_l cap_l hdr_l rdy_h sp_h wp_h cap_h hdr_h
tran 5p 30n 0 50p

let half   = 0.5 * v(clk)[0]
let errors = 0

* Edges: E0 is the first rising edge after sleep falls, E1 raises ready and
* the first search is admitted at E2. Before the first falling edge the state
* of the clock-gate latches is that of power-up, so admission is judged from
* half a nanosecond after that edge, when the gated clocks have fallen, and an
* earlier pulse is printed apart.
meas tran t_fall1 when v(clk)=$&half fall=1
let t_settle = t_fall1 + 0.5n
meas tran t_sleep when v(sleep)=$&half fall=1
meas tran t_e0    when v(clk)=$&half rise=4
meas tran t_e1    when v(clk)=$&half rise=5
meas tran t_e2    when v(clk)=$&half rise=6
if t_sleep ge t_e0
  echo "FAIL sleep does not fall before E0"
  let errors = errors + 1
end

* Both controllers, one after the other
foreach side l h
  let ready_v  = v(rdy_$side)
  let search_v = v(sp_$side)
  let write_v  = v(wp_$side)
  let cap_v    = v(cap_$side)
  let hdr_v    = v(hdr_$side)

  meas tran asleep_ready   max ready_v  from=2n to=$&t_e1
  meas tran asleep_capture max cap_v    from=2n to=$&t_e1
  meas tran early_search   max search_v from=$&t_settle to=$&t_e2
  meas tran any_write      max write_v  from=$&t_settle to=30n
  meas tran power_pulse    max search_v from=0 to=$&t_settle
  meas tran hdr_asleep     max hdr_v    from=2n to=$&t_sleep
  meas tran hdr_awake      find hdr_v   at=$&t_e0
  meas tran t_ready        when ready_v=$&half rise=last
  meas tran t_search       when search_v=$&half rise=1
  meas tran cap_after      find cap_v   at=29n

  if asleep_ready gt half
    echo "FAIL $side: ready high before E1"
    let errors = errors + 1
  end
  if asleep_capture gt half
    echo "FAIL $side: capture high before E1"
    let errors = errors + 1
  end
  if early_search gt half
    echo "FAIL $side: search admitted before E2"
    let errors = errors + 1
  end
  if any_write gt half
    echo "FAIL $side: write admitted before ready"
    let errors = errors + 1
  end
  if hdr_asleep gt half
    echo "FAIL $side: header on while asleep"
    let errors = errors + 1
  end
  if hdr_awake lt half
    echo "FAIL $side: header still off at E0"
    let errors = errors + 1
  end
  if (t_ready lt t_e1) or (t_ready gt t_e1 + 1n)
    echo "FAIL $side: ready does not rise just after E1"
    let errors = errors + 1
  end
  if (t_search lt t_e2) or (t_search gt t_e2 + 1n)
    echo "FAIL $side: first search not admitted at E2"
    let errors = errors + 1
  end
  if cap_after lt half
    echo "FAIL $side: capture low after the first search"
    let errors = errors + 1
  end

  let pulse_$side     = power_pulse gt half
  let ready_ns_$side  = (t_ready - t_e1) * 1e9
  let search_ns_$side = (t_search - t_e2) * 1e9
end

echo "errors = $&errors"
echo "ready_after_e1_ns = $&ready_ns_h"
echo "search_after_e2_ns = $&search_ns_h"
echo "ready_after_e1_sleepq0_ns = $&ready_ns_l"
echo "powerup_pulse_sleepq0 = $&pulse_l"
echo "powerup_pulse_sleepq1 = $&pulse_h"
.endc

.end
