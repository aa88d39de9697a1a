Zantrel macro: reset, trim search of cell 7, scan and codes at 1 GS/s
* ==============================================================================
* top.sp  Whole macro with the standard-cell sequencer
* ==============================================================================
* cal_clk rises at 2 ns and every 8 ns after, and the bench changes its
* inputs at falling edges. The search starts at the rising edge at 18 ns and
* its last decision ends 24 cycles later, at 210 ns (E(0) of the scan).
* cal_busy falls at E(75), 810 ns, and the scan receiver drives the code it
* took for cell 7 onto that cell's trim pins. rst_n is pulsed low at 812 ns,
* so the cells take their codes from the pins again. The data clock then
* starts, rising at 816.5 ns, and each code is held for four cycles from
* 816 ns.

.include circuit/zantrel.sp
.option method=gear

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vvdda    vdda        0  {vdd}
vdvdd    dvdd        0  {dvdd}
vbench   bench_dvdd  0  {dvdd}
iiref    0           iref  10u
riref    iref        0  100meg
ciref    iref        0  1p

* ------------------------------------------------------------------------------
* Clocks, reset and controls through stdcell buffers
* ------------------------------------------------------------------------------

vcal     cal_source    0  pulse(0 {dvdd} 2n 50p 50p 3.95n 8n)
rcal     cal_source    cal_drive  100
xcalbuf  cal_clk       cal_drive  bench_dvdd 0 sg13g2_buf_2

vclock   clock_source  0  pulse(0 {dvdd} 816.5n 50p 50p 0.45n 1n)
rclock   clock_source  clock_drive  100
xclkbuf  clk           clock_drive  bench_dvdd 0 sg13g2_buf_8

vreset   reset_source  0  pwl(0 0 6n 0 6.05n {dvdd} 812n {dvdd} 812.05n 0 813n 0 813.05n {dvdd})
xreset   rst_n         reset_source  bench_dvdd 0 sg13g2_buf_2
vstart   start_source  0  pwl(0 0 14n 0 14.05n {dvdd} 30n {dvdd} 30.05n 0)
xstart   cal_start     start_source  bench_dvdd 0 sg13g2_buf_2

* Cell 7 alone
rone     bench_dvdd    cal_one    1k
rcell0   bench_dvdd    cal_cell0  1k
rcell1   bench_dvdd    cal_cell1  1k
rcell2   bench_dvdd    cal_cell2  1k
rcell3   0             cal_cell3  1k

* Trim pins at code 16 on every cell
vtrim    trim_high     0  {dvdd}

* ------------------------------------------------------------------------------
* Codes 0, 255, 128 and 64, four cycles each from 816 ns
* ------------------------------------------------------------------------------
* d0 to d5 are high only for code 255, d6 for 255 and 64, d7 for 255 and 128.

vcode0   code_low      0  pwl(0 0 820n 0 820.05n {dvdd} 824n {dvdd} 824.05n 0)
vcode6   code_six      0  pwl(0 0 820n 0 820.05n {dvdd} 824n {dvdd} 824.05n 0 828n 0 828.05n {dvdd})
vcode7   code_seven    0  pwl(0 0 820n 0 820.05n {dvdd} 828n {dvdd} 828.05n 0)
rdata0   code_low      data_drive0  100
rdata6   code_six      data_drive6  100
rdata7   code_seven    data_drive7  100
xdata0   d0            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata1   d1            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata2   d2            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata3   d3            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata4   d4            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata5   d5            data_drive0  bench_dvdd 0 sg13g2_buf_2
xdata6   d6            data_drive6  bench_dvdd 0 sg13g2_buf_2
xdata7   d7            data_drive7  bench_dvdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Scan receiver and the pins of cell 7
* ------------------------------------------------------------------------------
* A fuse programmer's capture of the scan in d_cosim (build/gen/scan_receiver.vvp,
* make top). Its pins reach the macro through stdcell buffers, as the other
* bench inputs do.

.model receiver_input  adc_bridge in_low=0.54 in_high=0.54 rise_delay=1p fall_delay=1p
.model receiver_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p input_load=1f
.model receiver_model  d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/scan_receiver.vvp"]
+ delay=100p

areceive_in  [cal_clk cal_busy scan_out] [d_cal_clk d_cal_busy d_scan_out] receiver_input
areceiver    [d_cal_clk d_cal_busy d_scan_out] [d_pin39 d_pin38 d_pin37 d_pin36 d_pin35]
+ receiver_model
areceive_out [d_pin35 d_pin36 d_pin37 d_pin38 d_pin39]
+ [pin_drive35 pin_drive36 pin_drive37 pin_drive38 pin_drive39] receiver_output
xpin35   pin35  pin_drive35  bench_dvdd 0 sg13g2_buf_2
xpin36   pin36  pin_drive36  bench_dvdd 0 sg13g2_buf_2
xpin37   pin37  pin_drive37  bench_dvdd 0 sg13g2_buf_2
xpin38   pin38  pin_drive38  bench_dvdd 0 sg13g2_buf_2
xpin39   pin39  pin_drive39  bench_dvdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro and pads
* ------------------------------------------------------------------------------

xtop vdda 0 dvdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn
+ 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high pin35 pin36 pin37 pin38 pin39 0 0 0
+ 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high
+ rst_n cal_clk cal_start cal_one cal_cell0 cal_cell1 cal_cell2 cal_cell3 cal_busy scan_out
+ zantrel

cpadp    outp  0  0.5p
cpadn    outn  0  0.5p
cbusy    cal_busy  0  20f
cscan    scan_out  0  20f

* ------------------------------------------------------------------------------
* Latch drivers holding code 0
* ------------------------------------------------------------------------------
* The data clock is stopped low, so every slave latch holds and the operating
* point alone would leave it halfway. The decoder in reset gives code 0.

.ic v(xtop.xcore.xanalog.xdriver0.s)=0 v(xtop.xcore.xanalog.xdriver0.sb)={vdd} v(xtop.xcore.xanalog.xdriver0.m)=0 v(xtop.xcore.xanalog.xdriver0.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver1.s)=0 v(xtop.xcore.xanalog.xdriver1.sb)={vdd} v(xtop.xcore.xanalog.xdriver1.m)=0 v(xtop.xcore.xanalog.xdriver1.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver2.s)=0 v(xtop.xcore.xanalog.xdriver2.sb)={vdd} v(xtop.xcore.xanalog.xdriver2.m)=0 v(xtop.xcore.xanalog.xdriver2.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver3.s)=0 v(xtop.xcore.xanalog.xdriver3.sb)={vdd} v(xtop.xcore.xanalog.xdriver3.m)=0 v(xtop.xcore.xanalog.xdriver3.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver4.s)=0 v(xtop.xcore.xanalog.xdriver4.sb)={vdd} v(xtop.xcore.xanalog.xdriver4.m)=0 v(xtop.xcore.xanalog.xdriver4.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver5.s)=0 v(xtop.xcore.xanalog.xdriver5.sb)={vdd} v(xtop.xcore.xanalog.xdriver5.m)=0 v(xtop.xcore.xanalog.xdriver5.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver6.s)=0 v(xtop.xcore.xanalog.xdriver6.sb)={vdd} v(xtop.xcore.xanalog.xdriver6.m)=0 v(xtop.xcore.xanalog.xdriver6.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver7.s)=0 v(xtop.xcore.xanalog.xdriver7.sb)={vdd} v(xtop.xcore.xanalog.xdriver7.m)=0 v(xtop.xcore.xanalog.xdriver7.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver8.s)=0 v(xtop.xcore.xanalog.xdriver8.sb)={vdd} v(xtop.xcore.xanalog.xdriver8.m)=0 v(xtop.xcore.xanalog.xdriver8.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver9.s)=0 v(xtop.xcore.xanalog.xdriver9.sb)={vdd} v(xtop.xcore.xanalog.xdriver9.m)=0 v(xtop.xcore.xanalog.xdriver9.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver10.s)=0 v(xtop.xcore.xanalog.xdriver10.sb)={vdd} v(xtop.xcore.xanalog.xdriver10.m)=0 v(xtop.xcore.xanalog.xdriver10.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver11.s)=0 v(xtop.xcore.xanalog.xdriver11.sb)={vdd} v(xtop.xcore.xanalog.xdriver11.m)=0 v(xtop.xcore.xanalog.xdriver11.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver12.s)=0 v(xtop.xcore.xanalog.xdriver12.sb)={vdd} v(xtop.xcore.xanalog.xdriver12.m)=0 v(xtop.xcore.xanalog.xdriver12.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver13.s)=0 v(xtop.xcore.xanalog.xdriver13.sb)={vdd} v(xtop.xcore.xanalog.xdriver13.m)=0 v(xtop.xcore.xanalog.xdriver13.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver14.s)=0 v(xtop.xcore.xanalog.xdriver14.sb)={vdd} v(xtop.xcore.xanalog.xdriver14.m)=0 v(xtop.xcore.xanalog.xdriver14.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver15.s)=0 v(xtop.xcore.xanalog.xdriver15.sb)={vdd} v(xtop.xcore.xanalog.xdriver15.m)=0 v(xtop.xcore.xanalog.xdriver15.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver16.s)=0 v(xtop.xcore.xanalog.xdriver16.sb)={vdd} v(xtop.xcore.xanalog.xdriver16.m)=0 v(xtop.xcore.xanalog.xdriver16.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver17.s)=0 v(xtop.xcore.xanalog.xdriver17.sb)={vdd} v(xtop.xcore.xanalog.xdriver17.m)=0 v(xtop.xcore.xanalog.xdriver17.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver18.s)=0 v(xtop.xcore.xanalog.xdriver18.sb)={vdd} v(xtop.xcore.xanalog.xdriver18.m)=0 v(xtop.xcore.xanalog.xdriver18.mb)={vdd}
.ic v(xtop.xcore.xanalog.xdriver19.s)=0 v(xtop.xcore.xanalog.xdriver19.sb)={vdd} v(xtop.xcore.xanalog.xdriver19.m)=0 v(xtop.xcore.xanalog.xdriver19.mb)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(cal_clk) v(clk) v(cal_busy) v(scan_out) v(outp) v(outn)
+ v(xtop.cmp_clk) v(xtop.cmp_q) v(xtop.park7) v(xtop.code35) v(xtop.code36)
+ v(xtop.code37) v(xtop.code38) v(xtop.code39) v(pin35) v(pin36) v(pin37)
+ v(pin38) v(pin39) v(rst_n)

.control
tran 100p 835n 0 1n
wrdata top.dat v(cal_clk) v(clk) v(cal_busy) v(scan_out) v(outp) v(outn)
+ v(xtop.cmp_clk) v(xtop.cmp_q) v(xtop.park7) v(xtop.code35) v(xtop.code36)
+ v(xtop.code37) v(xtop.code38) v(xtop.code39) v(pin35) v(pin36) v(pin37)
+ v(pin38) v(pin39) v(rst_n)
rusage all
.endc
.end
