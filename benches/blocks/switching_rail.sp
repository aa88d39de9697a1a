* switching_rail.sp  Driver rail with 19 drivers toggling at 1 GHz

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
vivl     vl    vlbus 0

* ------------------------------------------------------------------------------
* Clock and toggling data on DVDD
* ------------------------------------------------------------------------------
vclk     clksrc 0 pulse(0 {dvdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk     clksrc clkin 1k
xclkbuf  clk   clkin dvdd 0 sg13g2_buf_4
vrstn    rstn  0 pwl(0 0 0.2n 0 0.25n {dvdd})
xflop1   d1 db1 clk db1 rstn dvdd 0 sg13g2_dfrbp_1
xflop2   d2 db2 clk db2 rstn dvdd 0 sg13g2_dfrbp_1
xflop3   d3 db3 clk db3 rstn dvdd 0 sg13g2_dfrbp_1
xflop4   d4 db4 clk db4 rstn dvdd 0 sg13g2_dfrbp_1
vzero    zero  0 0
vone     one   0 {dvdd}

* ------------------------------------------------------------------------------
* Clock tree and 20 drivers, each but the dummy with a unary cell
* ------------------------------------------------------------------------------
xclock   clk   ck ckb vdda 0 clock_buffer
vpark    park  0 0
.subckt driven_cell d db ck ckb park vl vbn vbc vdda vssa
xdriver  d db ck ckb park swp swn cal vl vdda vssa latch_driver
xcell    vdda vdda vdda swp swn cal vssa vssa vssa vssa vdda vbn vbc vdda vssa unary_cell
cwiresw  swp   vssa 5f  ; estimated wire load, 30 um
cwiresn  swn   vssa 5f  ; estimated wire load, 30 um
.ends driven_cell
xcell0   d1 db1 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell1   d1 db1 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell2   d1 db1 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell3   d1 db1 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell4   d1 db1 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell5   d2 db2 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell6   d2 db2 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell7   d2 db2 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell8   d2 db2 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell9   d2 db2 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell10  d3 db3 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell11  d3 db3 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell12  d3 db3 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell13  d3 db3 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell14  d3 db3 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell15  d4 db4 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell16  d4 db4 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell17  d4 db4 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xcell18  d4 db4 ck ckb park vlbus vbn vbc vdda 0 driven_cell
xdummy   zero one ck ckb park dswp dswn dcal vlbus vdda 0 latch_driver

.control
tran 2p 8n
meas tran vl_idle   find v(vl) at=1.9n
meas tran vl_avg    avg v(vl) from=4n to=8n
meas tran vl_max    max v(vl) from=4n to=8n
meas tran vl_min    min v(vl) from=4n to=8n
meas tran ivl_avg   avg i(vivl) from=4n to=8n
let ivl_per_driver_ua = ivl_avg/19*1e6
echo "ivl_per_driver_ua = $&ivl_per_driver_ua"
meas tran swp_low   min v(xcell0.swp) from=5n to=7n
meas tran swp_high  max v(xcell0.swp) from=5n to=7n
.endc
.end
