* ==============================================================================
* fixture.sp  Pins, supplies and loads around zantrel_core
* ==============================================================================
* Each transient deck sets ripple_vdda and ripple_dvdd (volts peak to peak at
* 10 MHz), holds its code pattern on nodes pattern0..pattern7, and includes
* this file. Bench drivers run from their own supply, so power counts only
* VDDA and DVDD.

.include circuit/zantrel_core.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdda  vdda        0 dc {vdd}  sin({vdd} {ripple_vdda/2} 10meg 0 0 0)
vdvdd  dvdd        0 dc {dvdd} sin({dvdd} {ripple_dvdd/2} 10meg 0 0 0)
vbench bench_dvdd  0 dc {dvdd}

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

* 10 uA with 100 Mohm and 1 pF of source impedance, 0.05% low at the bias
* diode. Without the capacitance the pin is a node of rppd parasitics alone,
* and the tester transients stopped there with a time step too small.
iiref  0 iref 10u
riref  iref 0 100meg
ciref  iref 0 1p

* ------------------------------------------------------------------------------
* Clock, reset and data through stdcell buffers
* ------------------------------------------------------------------------------

vclock  clock_source 0 pulse(0 {dvdd} 0.5n 50p 50p 0.45n 1n)
rclock  clock_source clock_drive 100
xclock  clk clock_drive bench_dvdd 0 sg13g2_buf_8

vreset  reset_source 0 pwl(0 0 2n 0 2.05n {dvdd})
xreset  rst_n reset_source bench_dvdd 0 sg13g2_buf_2
rdata0 pattern0 data_drive0 100
rdata1 pattern1 data_drive1 100
rdata2 pattern2 data_drive2 100
rdata3 pattern3 data_drive3 100
rdata4 pattern4 data_drive4 100
rdata5 pattern5 data_drive5 100
rdata6 pattern6 data_drive6 100
rdata7 pattern7 data_drive7 100
xdata0 d0 data_drive0 bench_dvdd 0 sg13g2_buf_2
xdata1 d1 data_drive1 bench_dvdd 0 sg13g2_buf_2
xdata2 d2 data_drive2 bench_dvdd 0 sg13g2_buf_2
xdata3 d3 data_drive3 bench_dvdd 0 sg13g2_buf_2
xdata4 d4 data_drive4 bench_dvdd 0 sg13g2_buf_2
xdata5 d5 data_drive5 bench_dvdd 0 sg13g2_buf_2
xdata6 d6 data_drive6 bench_dvdd 0 sg13g2_buf_2
xdata7 d7 data_drive7 bench_dvdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Trim pins at code 16, sequencer idle
* ------------------------------------------------------------------------------

vtrim  trim_high 0 dc {dvdd}

* ------------------------------------------------------------------------------
* Core and output pads
* ------------------------------------------------------------------------------

xcore vdda 0 dvdd 0 iref clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 outp outn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp_q
+ 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0
+ 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high
+ zantrel_core

cpadp outp 0 0.5p
cpadn outn 0 0.5p

* ------------------------------------------------------------------------------
* Latch drivers at code 0
* ------------------------------------------------------------------------------
* clk is low at the start, so every slave holds and the operating point would
* leave it halfway. Both switches of each cell then start half on, and the
* common-source nodes kick vbc when the drivers resolve. Code 0 sets s low.

.ic v(xcore.xanalog.xdriver0.s)=0 v(xcore.xanalog.xdriver0.sb)={vdd}
.ic v(xcore.xanalog.xdriver1.s)=0 v(xcore.xanalog.xdriver1.sb)={vdd}
.ic v(xcore.xanalog.xdriver2.s)=0 v(xcore.xanalog.xdriver2.sb)={vdd}
.ic v(xcore.xanalog.xdriver3.s)=0 v(xcore.xanalog.xdriver3.sb)={vdd}
.ic v(xcore.xanalog.xdriver4.s)=0 v(xcore.xanalog.xdriver4.sb)={vdd}
.ic v(xcore.xanalog.xdriver5.s)=0 v(xcore.xanalog.xdriver5.sb)={vdd}
.ic v(xcore.xanalog.xdriver6.s)=0 v(xcore.xanalog.xdriver6.sb)={vdd}
.ic v(xcore.xanalog.xdriver7.s)=0 v(xcore.xanalog.xdriver7.sb)={vdd}
.ic v(xcore.xanalog.xdriver8.s)=0 v(xcore.xanalog.xdriver8.sb)={vdd}
.ic v(xcore.xanalog.xdriver9.s)=0 v(xcore.xanalog.xdriver9.sb)={vdd}
.ic v(xcore.xanalog.xdriver10.s)=0 v(xcore.xanalog.xdriver10.sb)={vdd}
.ic v(xcore.xanalog.xdriver11.s)=0 v(xcore.xanalog.xdriver11.sb)={vdd}
.ic v(xcore.xanalog.xdriver12.s)=0 v(xcore.xanalog.xdriver12.sb)={vdd}
.ic v(xcore.xanalog.xdriver13.s)=0 v(xcore.xanalog.xdriver13.sb)={vdd}
.ic v(xcore.xanalog.xdriver14.s)=0 v(xcore.xanalog.xdriver14.sb)={vdd}
.ic v(xcore.xanalog.xdriver15.s)=0 v(xcore.xanalog.xdriver15.sb)={vdd}
.ic v(xcore.xanalog.xdriver16.s)=0 v(xcore.xanalog.xdriver16.sb)={vdd}
.ic v(xcore.xanalog.xdriver17.s)=0 v(xcore.xanalog.xdriver17.sb)={vdd}
.ic v(xcore.xanalog.xdriver18.s)=0 v(xcore.xanalog.xdriver18.sb)={vdd}
.ic v(xcore.xanalog.xdriver19.s)=0 v(xcore.xanalog.xdriver19.sb)={vdd}
