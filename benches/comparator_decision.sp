comparator_decision  Sign of a 20 mV input over four decisions

* ==============================================================================
* comparator_decision.sp  The trim comparator decides the input's sign
* ==============================================================================
* Four decisions on cal_clk's 8 ns period with the input alternating +20 and
* -20 mV around a common mode one PMOS diode drop below VDDA, where the
* preamp's offset-storage clamps leave the inputs. 20 mV is ten times the
* comparator's systematic offset plus hysteresis at every corner, so every
* decision must follow the input. The input changes while the latch resets,
* and q is read at the end of each reset, where the set-reset latch holds the
* last decision. The figure is the number of wrong decisions; the delay is
* read at the third decision, where q rises.

vdda    vdda     0        {vdd}
vcm     cm       0        {vdd - 0.65}
vdiff   diff     0        pwl(0 20m 8n 20m 8.05n -20m 16n -20m 16.05n 20m 24n 20m 24.05n -20m)
einp    inp      cm       diff     0     0.5
einn    inn      cm       diff     0     -0.5

* cal_clk level from DVDD through a real edge and source resistance
vclk    clk_src  0        pulse(0 {dvdd} 4n 50p 50p 3.95n 8n)
rclk    clk_src  clk      1k

xdut    inp      inn      clk      q        qb       vdda     0     comparator
cq      q        0        5f       ; estimated wire load to the sequencer
cqb     qb       0        5f       ; estimated wire load

.control
tran 10p 36n
let half = v(vdda)[0] / 2
meas tran q1 find v(q) at=11.5n
meas tran q2 find v(q) at=19.5n
meas tran q3 find v(q) at=27.5n
meas tran q4 find v(q) at=35.5n
meas tran t_clk when v(clk)=$&half rise=1 from=19n
meas tran t_q when v(q)=$&half rise=1 from=20n
let wrong = (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half)
let delay = (t_q - t_clk) * 1e9
echo "wrong_decisions = $&wrong"
echo "clk_to_q_ns = $&delay"
rusage time
.endc
.end
