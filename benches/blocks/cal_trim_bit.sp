cal_trim_bit  Turn-off of the largest trim bit

* ==============================================================================
* cal_trim_bit.sp  Turn-off of the largest trim bit
* ==============================================================================
* Bit 4 (16 fingers) is set, then cleared at 40 ns. The figure is the time
* from the trim pin's edge until the bit's current is within 1% of its on
* level of the final off level (leakage of the off fingers stays, 0.27 uA at
* fast), which the search must beat between turning a bit off and its next
* comparison (four cal_clk cycles, 32 ns).

vdda     vdda     0        {vdd}
iref     vdda     iref     10u
xbias    iref     vbn      vbc      vdda     0        bias

* tail held at 0.3 V, near its level under the cascode (an estimate, not read
* from the whole circuit); the source is the ammeter
vtail    tail     0        0.3

vbit     bit_src  0        pwl(0 {dvdd} 40n {dvdd} 40.05n 0)
rbit     bit_src  t4       1k
xdut     tail     0        0        0        0        t4       vbn      vdda     0     trim_dac

.control
tran 50p 120n
let itail = abs(i(vtail))
meas tran on_level find itail at=39n
meas tran off_level find itail at=119n
let limit = off_level + (on_level - off_level) / 100
let pin = 40.025n
meas tran t_off when itail=$&limit fall=1 from=40n
let off_ns = (t_off - pin) * 1e9
let on_ua = on_level * 1e6
echo "bit4_on_ua = $&on_ua"
echo "bit4_off_ns = $&off_ns"
.endc
.end
