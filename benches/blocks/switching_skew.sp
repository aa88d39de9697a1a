* switching_skew.sp  Switching instant against data-to-clock skew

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
xflop    d db  lclk datin rstn dvdd 0 sg13g2_dfrbp_1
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
* Fixed sweep of the launch skew
* ------------------------------------------------------------------------------
* Each row gives the data arrival at d against the clk pin edge that should
* capture it, and the crossing delay from that edge. A capture that slips to
* the next edge is marked late.
set skew_now = -0.9e-9
set skew_step = 0.05e-9
echo "skew_row   arrival_rise_ps   delay_rise_ps   arrival_fall_ps   delay_fall_ps"
repeat 21
  alterparam skew = $skew_now
  reset
  tran 2p 5.7n

  let half_d = v(dvdd)[10]/2
  meas tran t_a when v(clk)=$&half_d rise=3
  meas tran t_c when v(clk)=$&half_d rise=5
  meas tran t_rise when v(d)=$&half_d rise=1 td=1n
  meas tran t_fall when v(d)=$&half_d fall=1 td=1n
  let x_rise = (t_rise - t_a)*1e12
  let x_fall = (t_fall - t_c)*1e12
  let probe_a = t_a + 0.9n
  let probe_c = t_c + 0.9n
  meas tran swp_pa find v(swp) at=$&probe_a
  meas tran swn_pa find v(swn) at=$&probe_a
  meas tran swp_pc find v(swp) at=$&probe_c
  meas tran swn_pc find v(swn) at=$&probe_c

  set delay_rise = late
  set delay_fall = late
  if swp_pa gt swn_pa
    meas tran t_cross_a when v(swp)=v(swn) cross=1 td=$&t_a
    let delay = (t_cross_a - t_a)*1e12
    set delay_rise = $&delay
  end
  if swn_pc gt swp_pc
    meas tran t_cross_c when v(swp)=v(swn) cross=1 td=$&t_c
    let delay = (t_cross_c - t_c)*1e12
    set delay_fall = $&delay
  end
  echo "skew_row   $&x_rise   $delay_rise   $&x_fall   $delay_fall"

  let next = $skew_now + $skew_step
  set skew_now = $&next
end
.endc
.end
