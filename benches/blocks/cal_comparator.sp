cal_comparator  StrongARM offset and delay from a slow input ramp

* ==============================================================================
* cal_comparator.sp  StrongARM offset and delay from a slow input ramp
* ==============================================================================

vdda    vdda     0        {vdd}
vdvdd   dvdd     0        {dvdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* inp ramps from -20 mV to +20 mV over 80 clock periods of 4 ns, around the
* 0 V common mode that the offset-storage clamps give, so one period is one
* decision and 0.5 mV.

vramp   ramp     0        pwl(0 -20m 320n 20m)
rinp    ramp     inp      10k
rinn    0        inn      10k
vclk    clk_src  0        pulse(0 {dvdd} 2n 50p 50p 1.95n 4n)
rclk    clk_src  clk      1k

xdut    inp      inn      clk      q        qb       vdda     0     comparator
cq      q        0        5f       ; estimated wire load
cqb     qb       0        5f       ; estimated wire load

.control
let period = 4n
let span = 20m
let steps = 80
let stop = steps * period
tran 10p $&stop
let half_vdda = v(vdda)[0] / 2
let half_dvdd = v(dvdd)[0] / 2
meas tran t_flip when v(q)=$&half_vdda rise=1
let k = floor((t_flip - period / 2) / period)
let t_edge = period / 2 + k * period
let offset = (-span + 2 * span * t_edge / stop) * 1000
let t_late = t_edge + 10 * period
meas tran t_q when v(q)=$&half_vdda cross=1 from=$&t_edge
meas tran t_clk when v(clk)=$&half_dvdd cross=1 from=$&t_edge
let delay = (t_q - t_clk) * 1e9
echo "offset_mv = $&offset"
echo "clk_to_q_ns = $&delay"
.endc
.end
