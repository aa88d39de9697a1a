* switching_setup.sp  Master setup and hold against the clk pin

.param period=1n edge=40p skew=-0.9n
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdda    vdda  0  {vdd}
vvdvdd   dvdd  0  {dvdd}
iiref    vdda  iref 10u
xbias    iref  vbn vbc vdda 0 bias
xrail    vl    vbn vdda 0 driver_rail

* ------------------------------------------------------------------------------
* clk pin and the shifted launch clock on DVDD
* ------------------------------------------------------------------------------
* Capture edges A, B, C and D leave the pin source at 2.5, 3.5, 4.5 and 5.5 ns.
* The launch flop fires at 2.5 ns plus skew with d rising, and two periods
* later with d falling.
vclk     clksrc 0 pulse(0 {dvdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk     clksrc clkin 1k
xclkbuf  clk   clkin dvdd 0 sg13g2_buf_4
vlaunch  lsrc  0 pulse(0 {dvdd} {1.5n+skew} {edge} {edge} {period/2-edge} {period})
rlaunch  lsrc  lin 1k
xlbuf    lclk  lin dvdd 0 sg13g2_buf_4
vdat     datsrc 0 pwl(0 0 {2n+skew} 0 {2.05n+skew} {dvdd} {4n+skew} {dvdd} {4.05n+skew} 0)
rdat     datsrc datin 1k
vrstn    rstn  0 pwl(0 0 0.3n 0 0.35n {dvdd})
* d and db leave Q and Q_N of one flop, as every u and ub pair of the decoder
xflop    d db lclk datin rstn dvdd 0 sg13g2_dfrbp_1
cwired   d     0 8f  ; estimated wire load, 50 um
cwiredb  db    0 8f  ; estimated wire load, 50 um

* ------------------------------------------------------------------------------
* Clock tree, driver under test and 19 footer loads
* ------------------------------------------------------------------------------
xclock   clk   ck ckb vdda 0 clock_buffer
vpark    park  0 0
xdut     d db ck ckb park swp swn cal vl vdda 0 latch_driver
.subckt footer_load ck ckb vssa
xmaster  n1 ckb vssa vssa sg13_lv_nmos w=1.5u l=0.13u
xslave   n2 ck  vssa vssa sg13_lv_nmos w=1.5u l=0.13u
.ends footer_load
xload1   ck ckb 0 footer_load
xload2   ck ckb 0 footer_load
xload3   ck ckb 0 footer_load
xload4   ck ckb 0 footer_load
xload5   ck ckb 0 footer_load
xload6   ck ckb 0 footer_load
xload7   ck ckb 0 footer_load
xload8   ck ckb 0 footer_load
xload9   ck ckb 0 footer_load
xload10  ck ckb 0 footer_load
xload11  ck ckb 0 footer_load
xload12  ck ckb 0 footer_load
xload13  ck ckb 0 footer_load
xload14  ck ckb 0 footer_load
xload15  ck ckb 0 footer_load
xload16  ck ckb 0 footer_load
xload17  ck ckb 0 footer_load
xload18  ck ckb 0 footer_load
xload19  ck ckb 0 footer_load

* ------------------------------------------------------------------------------
* Unary cell load
* ------------------------------------------------------------------------------
vtrimhi  trimhi 0 {dvdd}
xcell    vdda vdda vdda swp swn cal 0 0 0 0 trimhi vbn vbc vdda 0 unary_cell
cwiresw  swp   0 5f  ; estimated wire load, 30 um
cwiresn  swn   0 5f  ; estimated wire load, 30 um

.control
* ------------------------------------------------------------------------------
* Bisection on skew
* ------------------------------------------------------------------------------
* The reference run launches 0.7 ns early. Setup passes when the edge after
* the data captures it with the crossing within 2 ps of the reference. Hold
* passes when that edge leaves both outputs within 50 mV of where they were.
* State is kept in variables, because vectors stay behind in the plot of each
* transient.
set setup_lo = -0.9e-9
set setup_hi = 0.2e-9
set hold_lo = -0.5e-9
set hold_hi = 0.2e-9
set skew_now = -0.9e-9
set phase = 0
set count = 0
set steps = 7

repeat 15
  alterparam skew = $skew_now
  reset
  tran 2p 5.7n

  * Edges and arrivals
  let half_d = v(dvdd)[10]/2
  meas tran t_a when v(clk)=$&half_d rise=3
  meas tran t_b when v(clk)=$&half_d rise=4
  meas tran t_c when v(clk)=$&half_d rise=5
  meas tran t_d when v(clk)=$&half_d rise=6
  meas tran t_rise when v(d)=$&half_d rise=1 td=1n
  meas tran t_fall when v(d)=$&half_d fall=1 td=1n
  let x_rise = (t_rise - t_a)*1e12
  let x_fall = (t_fall - t_c)*1e12

  * Capture at A and C
  let probe_a = t_a + 0.9n
  let probe_c = t_c + 0.9n
  meas tran swp_pa find v(swp) at=$&probe_a
  meas tran swn_pa find v(swn) at=$&probe_a
  meas tran swp_pc find v(swp) at=$&probe_c
  meas tran swn_pc find v(swn) at=$&probe_c
  let caught_a = swp_pa gt swn_pa
  let caught_c = swn_pc gt swp_pc
  let delay_rise = 1e6
  let delay_fall = 1e6
  if caught_a
    meas tran t_cross_a when v(swp)=v(swn) cross=1 td=$&t_a
    let delay_rise = (t_cross_a - t_a)*1e12
  end
  if caught_c
    meas tran t_cross_c when v(swp)=v(swn) cross=1 td=$&t_c
    let delay_fall = (t_cross_c - t_c)*1e12
  end

  * Disturbance of the held outputs
  meas tran swp_a find v(swp) at=$&t_a
  meas tran swn_a find v(swn) at=$&t_a
  meas tran swp_a_max max v(swp) from=$&t_a to=$&t_b
  meas tran swn_a_min min v(swn) from=$&t_a to=$&t_b
  meas tran swp_c find v(swp) at=$&t_c
  meas tran swn_c find v(swn) at=$&t_c
  meas tran swp_c_min min v(swp) from=$&t_c to=$&t_d
  meas tran swn_c_max max v(swn) from=$&t_c to=$&t_d
  let bump = vector(4)
  let bump[0] = swp_a_max - swp_a
  let bump[1] = swn_a - swn_a_min
  let bump[2] = swp_c - swp_c_min
  let bump[3] = swn_c_max - swn_c
  let bump_max = vecmax(bump)

  * Next skew
  let phase = $phase
  if phase eq 0
    let half_a = v(vdda)[10]/2
    meas tran t_launch_rise when v(lclk)=$&half_d rise=2
    meas tran t_launch_fall when v(lclk)=$&half_d rise=4
    meas tran t_d_rise when v(d)=$&half_d rise=1 td=1n
    meas tran t_db_fall when v(db)=$&half_d fall=1 td=1n
    meas tran t_d_fall when v(d)=$&half_d fall=1 td=1n
    meas tran t_db_rise when v(db)=$&half_d rise=1 td=1n
    meas tran t_a_fall when v(clk)=$&half_d fall=3
    meas tran t_close when v(ckb)=$&half_a fall=1 td=$&t_a
    meas tran t_open when v(ckb)=$&half_a rise=1 td=$&t_a_fall
    let arrival = vector(4)
    let arrival[0] = t_d_rise - t_launch_rise
    let arrival[1] = t_db_fall - t_launch_rise
    let arrival[2] = t_d_fall - t_launch_fall
    let arrival[3] = t_db_rise - t_launch_fall
    let arrival_low = vecmin(arrival)
    let arrival_high = vecmax(arrival)
    set arrival_min = $&arrival_low
    set arrival_max = $&arrival_high
    set close_at = $&t_close
    set close_from = $&t_a
    set open_at = $&t_open
    set open_from = $&t_a_fall
    set ref_rise = $&delay_rise
    set ref_fall = $&delay_fall
    set setup_x_rise = $&x_rise
    set setup_x_fall = $&x_fall
    echo "reference: x_rise $&x_rise ps, x_fall $&x_fall ps, delay_rise $&delay_rise ps, delay_fall $&delay_fall ps"
    let next = (($setup_lo) + ($setup_hi))/2
    set phase = 1
  end
  if phase eq 1
    let good = (delay_rise le $ref_rise + 2) and (delay_fall le $ref_fall + 2)
    echo "setup: x_rise $&x_rise ps, x_fall $&x_fall ps, delay_rise $&delay_rise ps, delay_fall $&delay_fall ps, pass $&good"
    if good
      set setup_lo = $skew_now
      set setup_x_rise = $&x_rise
      set setup_x_fall = $&x_fall
    else
      set setup_hi = $skew_now
    end
    let next = (($setup_lo) + ($setup_hi))/2
    let count = $count + 1
    set count = $&count
    if count ge $steps
      set phase = 2
      set hold_lo = $setup_lo
      let next = (($hold_lo) + ($hold_hi))/2
    end
  end
  if phase eq 2
    let good = (caught_a eq 0) and (caught_c eq 0) and (bump_max lt 0.05)
    echo "hold: x_rise $&x_rise ps, x_fall $&x_fall ps, bump $&bump_max V, pass $&good"
    if good
      set hold_hi = $skew_now
      set hold_x_rise = $&x_rise
      set hold_x_fall = $&x_fall
    else
      set hold_lo = $skew_now
    end
    let next = (($hold_lo) + ($hold_hi))/2
  end
  set skew_now = $&next
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* Positive setup means the data must reach d that long before the clk pin
* edge. Positive hold means it must stay that long after the edge.
let setup_rise_ps = -($setup_x_rise)
let setup_fall_ps = -($setup_x_fall)
let hold_rise_ps = $hold_x_rise
let hold_fall_ps = $hold_x_fall
let delay_rise_ps = $ref_rise
let delay_fall_ps = $ref_fall
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
let setup_ps = setup_rise_ps
if setup_fall_ps gt setup_rise_ps
  let setup_ps = setup_fall_ps
end
let hold_ps = hold_rise_ps
if hold_fall_ps gt hold_rise_ps
  let hold_ps = hold_fall_ps
end
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

* Data arrival at d and db from the launch edge, master closing after the
* rising edge of the clk pin and opening after its falling edge
let arrival_min_ps = $arrival_min*1e12
let arrival_max_ps = $arrival_max*1e12
let close_ps = ($close_at - $close_from)*1e12
let open_ps = ($open_at - $open_from)*1e12
let setup_margin_ps = 1000 - setup_ps - arrival_max_ps
let hold_margin_ps = arrival_min_ps - hold_ps
echo "arrival_min_ps = $&arrival_min_ps"
echo "arrival_max_ps = $&arrival_max_ps"
echo "close_ps = $&close_ps"
echo "open_ps = $&open_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
