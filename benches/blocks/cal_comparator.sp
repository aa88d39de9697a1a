cal_comparator  StrongARM offset, hysteresis and delay from input ramps

* ==============================================================================
* cal_comparator.sp  StrongARM offset and hysteresis from input ramps
* ==============================================================================

vdda    vdda     0        {vdd}
vdvdd   dvdd     0        {dvdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* inp ramps from -16 mV to +16 mV and back, 128 clock periods of 8 ns each way,
* around the 0 V common mode that the offset-storage clamps give. One period is
* one decision and 0.25 mV. The offset is the mean of the two thresholds and
* the hysteresis their difference. The 4 ns reset is needed at slow, where the
* decision takes over 2 ns.

vramp   ramp     0        pwl(0 -16m 1024n 16m 2048n -16m)
rinp    ramp     inp      1k
rinn    0        inn      1k
vclk    clk_src  0        pulse(0 {dvdd} 4n 50p 50p 3.95n 8n)
rclk    clk_src  clk      1k

xdut    inp      inn      clk      q        qb       vdda     0     comparator
cq      q        0        5f       ; estimated wire load
cqb     qb       0        5f       ; estimated wire load

.control
let period = 8n
let span = 16m
let steps = 128
let turn = steps * period
let stop = 2 * turn
tran 10p $&stop
let half_vdda = v(vdda)[0] / 2
let half_dvdd = v(dvdd)[0] / 2

* Rising threshold
meas tran t_rise when v(q)=$&half_vdda rise=1
let k = floor((t_rise - period / 2) / period)
let t_edge = period / 2 + k * period
let up = -span + 2 * span * t_edge / turn
meas tran t_q when v(q)=$&half_vdda cross=1 from=$&t_edge
meas tran t_clk when v(clk)=$&half_dvdd cross=1 from=$&t_edge
let delay = (t_q - t_clk) * 1e9

* Falling threshold
meas tran t_fall when v(q)=$&half_vdda fall=1 from=$&turn
let k = floor((t_fall - period / 2) / period)
let t_edge = period / 2 + k * period
let down = span - 2 * span * (t_edge - turn) / turn

let offset = (up + down) / 2 * 1000
let hysteresis = (up - down) * 1000
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "clk_to_q_ns = $&delay"
.endc
.end
