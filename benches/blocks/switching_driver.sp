* switching_driver.sp  Latch driver at 1 GHz through the clock buffer

.param period=1n edge=40p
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
* Clock and data on DVDD
* ------------------------------------------------------------------------------
vclk     clksrc 0 pulse(0 {dvdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk     clksrc clkin 1k
xclkbuf  clk   clkin dvdd 0 sg13g2_buf_4
* Pattern 0 1 1 0 1 0 0 1, one bit per period, changing after each clock edge
vdat     datsrc 0 pwl(0 0 1.2n 0 1.25n {dvdd} 3.2n {dvdd} 3.25n 0 4.2n 0 4.25n {dvdd}
+                     5.2n {dvdd} 5.25n 0 7.2n 0 7.25n {dvdd})
rdat     datsrc datin 1k
xflop    d db  clk datin rstn dvdd 0 sg13g2_dfrbp_1
vrstn    rstn  0 {dvdd}
cwired   d     0 8f  ; estimated wire load, 50 um
cwiredb  db    0 8f  ; estimated wire load, 50 um

* ------------------------------------------------------------------------------
* Analog clock, the driver under test and 19 footer loads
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
* Unary cell as the load, outputs held at VDDA through ammeters
* ------------------------------------------------------------------------------
vioutp   vdda  outp 0
vioutn   vdda  outn 0
vtrim    trimlo 0 0
vtrimhi  trimhi 0 {dvdd}
xcell    outp outn vdda swp swn cal trimlo trimlo trimlo trimlo trimhi vbn vbc vdda 0 unary_cell
cwiresw  swp   0 5f  ; estimated wire load, 30 um
cwiresn  swn   0 5f  ; estimated wire load, 30 um

.control
tran 2p 9n
let half_a = v(vdda)[10]/2
let half_d = v(dvdd)[10]/2
meas tran t_clk    when v(clk)=$&half_d rise=3
meas tran t_ck     when v(ck)=$&half_a  rise=3
meas tran t_ckb    when v(ckb)=$&half_a fall=3
meas tran t_clkf   when v(clk)=$&half_d fall=3
meas tran t_ckf    when v(ck)=$&half_a  fall=3
meas tran t_ckbr   when v(ckb)=$&half_a rise=3
meas tran t_cross  when v(swp)=v(swn) cross=1 td=2.5n
meas tran v_cross  find v(swp) when v(swp)=v(swn) cross=1 td=2.5n
meas tran t_cross2 when v(swp)=v(swn) cross=1 td=3.5n
meas tran v_cross2 find v(swp) when v(swp)=v(swn) cross=1 td=3.5n
meas tran vl_avg   avg v(vl) from=1n to=9n
let insertion_ps = (t_ck-t_clk)*1e12
let insertion_ckb_ps = (t_ckb-t_clk)*1e12
let fall_ck_ps = (t_ckf-t_clkf)*1e12
let fall_ckb_ps = (t_ckbr-t_clkf)*1e12
let delay_up_ps = (t_cross-t_clk)*1e12
let delay_down_ps = (t_cross2-t_clk-2e-9)*1e12
let ck_to_switch_ps = (t_cross-t_ck)*1e12
echo "insertion_ps = $&insertion_ps"
echo "insertion_ckb_ps = $&insertion_ckb_ps"
echo "fall_ck_ps = $&fall_ck_ps"
echo "fall_ckb_ps = $&fall_ckb_ps"
echo "delay_up_ps = $&delay_up_ps"
echo "delay_down_ps = $&delay_down_ps"
echo "ck_to_switch_ps = $&ck_to_switch_ps"
write sw_driver.raw v(clk) v(ck) v(ckb) v(swp) v(swn) v(d) v(db) v(cal) v(vl) i(vioutp) i(vioutn) v(xdut.m) v(xdut.s) v(xdut.sb) v(xdut.mb) v(xclock.inn)
.endc
.end
